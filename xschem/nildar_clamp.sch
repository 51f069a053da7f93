v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mc: 6000 um carries 1.33 a at a gate of about 1.4 v and keeps the rail under 3 v at ss, -40 c (notes/clamp-sizing.md)
l 0.18 for a fifth of the leakage at 0.15, 20 um fingers for a quarter of the devices, ad/as/pd/ps half of each 0.30 um strip} 140 -60 0 0 0.2 0.2 {}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=VSS}
N -160 0 -20 0 {lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mc
W=20
L=0.18
nf=1
mult=300
ad=3.0
as=3.0
pd=20.3
ps=20.3
nrd=0.015 nrs=0.015
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 -30 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 30 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 0 0 0 {name=p4 sig_type=std_logic lab=GATE}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=GATE}
