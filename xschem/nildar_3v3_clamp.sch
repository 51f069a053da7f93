v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mc: 12000 um keeps the rail equation at 4.26 v for 1.33 a at ss, -40 c, res low (notes/clamp-3v3-sizing.md)
l 0.5, the thick oxide's shortest, since 1.45 ua of leakage at ff, 105 c, 3.63 v does not force a longer one
50 um fingers, 240 devices, inside the model's 20 to 1010 um bin and under the 1.8 v clamp's 300
ad/as/pd/ps are one finger's half of each shared 0.29 um strip, as drawn} 140 -60 0 0 0.2 0.2 {}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=VSS}
N -160 0 -20 0 {lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mc
W=50
L=0.5
nf=1
mult=240
ad=7.25
as=7.25
pd=50.29
ps=50.29
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -30 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 30 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 0 0 0 {name=p4 sig_type=std_logic lab=GATE}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=GATE}
