v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {200 n+ stripes of 31 x 0.6 um, each between p+ taps at 0.3 um: 6200 um of stripe keeps the reverse rail near 1.4 v at ss, -40 c with the well and the kit's rs in (notes/reverse-diode.md)
one instance per drawn stripe, as extracted; area and perim in um2 and um, the unit of the kit's js, jsw, cj and cjsw
rs_int = 981 gives the kit's 981 ohm um2 of series resistance in that unit, where its own 981e-12 would leave 1e-12 ohm and stop the transient} -40 -140 0 0 0.2 0.2 {}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 60 0 1 {name=p2 lab=VSS}
N -160 -60 0 -60 {lab=VDD}
N -160 60 0 60 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D[1:200]
model=diode_pw2nd_05v5
area=18.6
perim=63.2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=981"
spiceprefix=X
}
N 0 -30 0 -60 {lab=VDD}
N 0 30 0 60 {lab=VSS}
