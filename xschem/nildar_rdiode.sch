v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 n+ stripes of 310 x 0.6 um, each between p+ taps at 0.3 um: 6200 um of stripe keeps the reverse rail near 1.4 v at ss, -40 c with the well and the kit's rs in (notes/reverse-diode.md)
one instance per stripe, as extracted; area and perim in um2 and um, the unit of the kit's js, jsw, cj and cjsw
rs_int = 981 gives the kit's 981 ohm um2 of series resistance in that unit, where its own 981e-12 would leave 1e-12 ohm and stop the transient} -40 -140 0 0 0.2 0.2 {}
N -40 -60 1240 -60 {lab=VDD}
N -40 60 1240 60 {lab=VSS}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 60 0 1 {name=p2 lab=VSS}
N -160 -60 -40 -60 {lab=VDD}
N -160 60 -40 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 0 -30 0 -60 {lab=VDD}
N 0 30 0 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 60 0 0 0 {name=D2
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 60 -30 60 -60 {lab=VDD}
N 60 30 60 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 120 0 0 0 {name=D3
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 120 -30 120 -60 {lab=VDD}
N 120 30 120 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 180 0 0 0 {name=D4
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 180 -30 180 -60 {lab=VDD}
N 180 30 180 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 240 0 0 0 {name=D5
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 240 -30 240 -60 {lab=VDD}
N 240 30 240 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D6
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 300 -30 300 -60 {lab=VDD}
N 300 30 300 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 360 0 0 0 {name=D7
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 360 -30 360 -60 {lab=VDD}
N 360 30 360 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 420 0 0 0 {name=D8
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 420 -30 420 -60 {lab=VDD}
N 420 30 420 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 480 0 0 0 {name=D9
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 480 -30 480 -60 {lab=VDD}
N 480 30 480 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 540 0 0 0 {name=D10
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 540 -30 540 -60 {lab=VDD}
N 540 30 540 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D11
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 600 -30 600 -60 {lab=VDD}
N 600 30 600 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 660 0 0 0 {name=D12
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 660 -30 660 -60 {lab=VDD}
N 660 30 660 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 720 0 0 0 {name=D13
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 720 -30 720 -60 {lab=VDD}
N 720 30 720 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 780 0 0 0 {name=D14
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 780 -30 780 -60 {lab=VDD}
N 780 30 780 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 840 0 0 0 {name=D15
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 840 -30 840 -60 {lab=VDD}
N 840 30 840 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 900 0 0 0 {name=D16
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 900 -30 900 -60 {lab=VDD}
N 900 30 900 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 960 0 0 0 {name=D17
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 960 -30 960 -60 {lab=VDD}
N 960 30 960 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 1020 0 0 0 {name=D18
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 1020 -30 1020 -60 {lab=VDD}
N 1020 30 1020 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 1080 0 0 0 {name=D19
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 1080 -30 1080 -60 {lab=VDD}
N 1080 30 1080 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 1140 0 0 0 {name=D20
model=diode_pw2nd_05v5
area=186
perim=621.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 1140 -30 1140 -60 {lab=VDD}
N 1140 30 1140 60 {lab=VSS}
