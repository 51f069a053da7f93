v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mc: main clamp, VDD to VSS, gate-driven: it conducts as a channel and never relies on snapback.
6000 um in all: 1200 fingers of W = 5 um, each drawn as one device (nf = 1, mult = 1200), so the
kit's models bin on the finger's own width. Width from rail = (1 + T/tau)(V_GATE + Vth_f) at
ss, -40 C with T = 100 ns, tau = 300 ns: 6000 um carries 1.33 A at V_GATE about 1.3-1.4 V, which
keeps the rail under 3.0 V with the follower's Vth_f of about 0.6-0.7 V (notes/clamp-sizing.md).
L = 0.18, not 0.15: with 5 um fingers the off leakage at ff, 105 C, 1.98 V is about 0.24 uA for the
array against about 1.2 uA at 0.15 (notes/clamp-sizing.md), which widens the recovery end of tau_g.
ad/as, pd/ps per finger: half of each shared 0.29 um diffusion strip (W x 0.145, W + 0.29).
The drain junction is part of the rail capacitance and of the reverse diode.
Guard ring: added with the layout.} 140 -60 0 0 0.2 0.2 {}
T {Cw_gate: estimated wire load of the gate bus
across the array (removed when the cell is drawn).} -330 100 0 0 0.2 0.2 {}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=VSS}
N -160 0 -20 0 {lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mc
W=5
L=0.18
nf=1
mult=1200
ad=0.725
as=0.725
pd=5.29
ps=5.29
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} -160 30 0 0 {name=Cw_gate
m=1
value=300f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 80 -30 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 30 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 0 0 0 {name=p4 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -160 60 0 0 {name=p5 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=GATE}
