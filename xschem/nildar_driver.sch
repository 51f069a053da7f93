v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf: follower with no pfet and no feedback, so nothing latches (darlington drive, park et al., sec. iii)
80 um charges the clamp gate in about 1 ns (notes/clamp-sizing.md)} -420 -120 0 0 0.2 0.2 {}
T {rpd: 140 kohm untrimmed, tau_g about 1.1 us with about 8 pf of gate (estimated)
holds the hbm tail at res low and lets go within 3 us at res high (notes/tau-g-window.md)} 190 90 0 0 0.2 0.2 {}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=GATE}
N -100 0 -20 0 {lab=TRIG}
N 260 0 260 -30 {lab=GATE}
N 260 60 260 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mf
W=80
L=0.15
nf=8
mult=1
ad=13.2
as=16.1
pd=82.64
ps=103.22
nrd=0.0041 nrs=0.0041
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 30 0 0 {name=Rpd
L=140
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
T {md: lvt diode from gate back to trig, takes gate down with trig after a powered spike
off in the hbm tail, where the rising rail holds trig above gate (notes/spike-level.md)} 420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=Md
W=20
L=0.15
nf=2
mult=1
ad=3.1
as=3.3
pd=20.62
ps=20.66
nrd=0.015 nrs=0.015
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=p14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 480 0 0 0 {name=p15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 30 0 1 {name=p16 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 520 0 0 1 {name=p17 sig_type=std_logic lab=VSS}
