v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf: follower with no pfet and no feedback, so nothing latches
400 um charges the clamp's gate and ch within the tlp edge (notes/driver-3v3.md)} -420 -120 0 0 0.2 0.2 {}
T {rpd: 39.5 um, about 40 kohm, tau_g about 0.9 us on the clamp's gate and ch
holds the hbm tail at res low and lets go within 3 us at res high (notes/driver-3v3.md)} 190 90 0 0 0.2 0.2 {}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=GATE}
N -100 0 -20 0 {lab=TRIG}
N 260 0 260 -30 {lab=GATE}
N 260 60 260 80 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mf
W=400
L=0.5
nf=20
mult=1
ad=60.9
as=60.9
pd=428.0
ps=428.0
nrd=0.000967 nrs=0.000967
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 30 0 0 {name=Rpd
L=39.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 -30 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 30 0 1 {name=p3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -100 0 0 0 {name=p4 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 260 -30 0 0 {name=p5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 260 80 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 30 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {iopin.sym} -420 -20 0 0 {name=p10 lab=VDD}
C {iopin.sym} -420 10 0 0 {name=p11 lab=VSS}
C {iopin.sym} -420 40 0 0 {name=p12 lab=TRIG}
C {iopin.sym} -420 70 0 0 {name=p13 lab=GATE}
T {md: enhancement diode from gate back to trig (vth 0.70 v at ff, 105 c), off while the clamp fires
2 x 10 um takes gate down with trig after a powered spike, middle strip on trig to keep its junction small} 420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=Md
W=20
L=0.5
nf=2
mult=1
ad=5.8
as=2.9
pd=41.16
ps=20.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=p14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 480 0 0 0 {name=p15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 30 0 1 {name=p16 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 520 0 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {ch: 2 x 195.2/6 um accumulation cap, gate on gate, well on vss, about 6.7 pf
shunts the clamp's gate-drain charge in the wake ramp and in the tester's step (notes/driver-3v3.md)} 190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=Ch
L=6
W=195.2
nf=8
mult=2
ad=28.3
pd=197.52
as=42.46
ps=296.2
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=p20 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 280 170 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 230 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=p23 sig_type=std_logic lab=VSS}
