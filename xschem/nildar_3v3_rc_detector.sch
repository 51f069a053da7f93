v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=TRIG}
C {ipin.sym} -680 -260 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -680 -220 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -680 -180 0 0 {name=p6 lab=TRIM0}
T {nildar_3v3_rc_detector: tau = r(code) x c, r(code) = (17 - code) x ru, 300 ns at code 4} -760 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -400 0 0 {name=C1
L=6
W=195.2
nf=8
mult=1
ad=28.3
pd=197.52
as=42.46
ps=296.2
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=lC1g sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -430 2 0 {name=lC1s sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -280 -400 2 0 {name=lC1b sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -280 -370 2 0 {name=lC1d sig_type=std_logic lab=TRIG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -400 0 0 {name=C2
L=6
W=195.2
nf=8
mult=1
ad=28.3
pd=197.52
as=42.46
ps=296.2
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -180 -400 0 0 {name=lC2g sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -430 2 0 {name=lC2s sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -140 -400 2 0 {name=lC2b sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -140 -370 2 0 {name=lC2d sig_type=std_logic lab=TRIG}
T {c1, c2: 195.2/6 um in 8 fingers, 3.36 pf at 3 v each, two draws: tau(4) = 297 ns with the charge the tester's fit needs
gate on vdd, well on trig: vdd above trig accumulates the well, c(0 v) 46 % and c(0.5 v) 94 % of c(3 v)} -340 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 0 2 0 {name=Rt1
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 0 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 80 2 0 {name=Rt2
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 80 2 0 {name=l23 sig_type=std_logic lab=VSS}
N -300 30 -300 50 {lab=t1}
C {lab_pin.sym} -300 50 2 0 {name=l25 sig_type=std_logic lab=t1}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 160 2 0 {name=Rt3
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 160 2 0 {name=l27 sig_type=std_logic lab=VSS}
N -300 110 -300 130 {lab=t2}
C {lab_pin.sym} -300 130 2 0 {name=l29 sig_type=std_logic lab=t2}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 240 2 0 {name=Rt4
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 240 2 0 {name=l31 sig_type=std_logic lab=VSS}
N -300 190 -300 210 {lab=t3}
C {lab_pin.sym} -300 210 2 0 {name=l33 sig_type=std_logic lab=t3}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 320 2 0 {name=Rt5
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 320 2 0 {name=l35 sig_type=std_logic lab=VSS}
N -300 270 -300 290 {lab=t4}
C {lab_pin.sym} -300 290 2 0 {name=l37 sig_type=std_logic lab=t4}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 400 2 0 {name=Rt6
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 400 2 0 {name=l39 sig_type=std_logic lab=VSS}
N -300 350 -300 370 {lab=t5}
C {lab_pin.sym} -300 370 2 0 {name=l41 sig_type=std_logic lab=t5}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 480 2 0 {name=Rt7
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 480 2 0 {name=l43 sig_type=std_logic lab=VSS}
N -300 430 -300 450 {lab=t6}
C {lab_pin.sym} -300 450 2 0 {name=l45 sig_type=std_logic lab=t6}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 560 2 0 {name=Rt8
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 560 2 0 {name=l47 sig_type=std_logic lab=VSS}
N -300 510 -300 530 {lab=t7}
C {lab_pin.sym} -300 530 2 0 {name=l49 sig_type=std_logic lab=t7}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 640 2 0 {name=Rt9
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 640 2 0 {name=l51 sig_type=std_logic lab=VSS}
N -300 590 -300 610 {lab=t8}
C {lab_pin.sym} -300 610 2 0 {name=l53 sig_type=std_logic lab=t8}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 720 2 0 {name=Rt10
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 720 2 0 {name=l55 sig_type=std_logic lab=VSS}
N -300 670 -300 690 {lab=t9}
C {lab_pin.sym} -300 690 2 0 {name=l57 sig_type=std_logic lab=t9}
C {lab_pin.sym} -300 -30 2 0 {name=l58 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} -300 750 2 0 {name=l59 sig_type=std_logic lab=N3}
T {17 equal units of 3.14 kohm (res_high_po 0.69 x 5.55 um) so the ratios match;
step 1/13 = 7.7 % of r(4), codes 0..7 cover x1.31..x0.77} -1000 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 2 0 {name=R4a
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 0 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 80 2 0 {name=R4b
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 80 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 200 30 200 50 {lab=s4a}
C {lab_pin.sym} 200 50 2 0 {name=l66 sig_type=std_logic lab=s4a}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 160 2 0 {name=R4c
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 160 2 0 {name=l68 sig_type=std_logic lab=VSS}
N 200 110 200 130 {lab=s4b}
C {lab_pin.sym} 200 130 2 0 {name=l70 sig_type=std_logic lab=s4b}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 240 2 0 {name=R4d
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 240 2 0 {name=l72 sig_type=std_logic lab=VSS}
N 200 190 200 210 {lab=s4c}
C {lab_pin.sym} 200 210 2 0 {name=l74 sig_type=std_logic lab=s4c}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 320 2 0 {name=R2a
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 320 2 0 {name=l76 sig_type=std_logic lab=VSS}
N 200 270 200 290 {lab=N2}
C {lab_pin.sym} 200 290 2 0 {name=l78 sig_type=std_logic lab=N2}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 2 0 {name=R2b
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 400 2 0 {name=l80 sig_type=std_logic lab=VSS}
N 200 350 200 370 {lab=s2a}
C {lab_pin.sym} 200 370 2 0 {name=l82 sig_type=std_logic lab=s2a}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 480 2 0 {name=R1a
L=5.55
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 480 2 0 {name=l84 sig_type=std_logic lab=VSS}
N 200 430 200 450 {lab=N1}
C {lab_pin.sym} 200 450 2 0 {name=l86 sig_type=std_logic lab=N1}
C {lab_pin.sym} 200 -30 2 0 {name=l87 sig_type=std_logic lab=N3}
C {lab_pin.sym} 200 510 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 130 0 0 {name=S2
L=0.5
W=56
nf=8
mult=1
ad=8.12
pd=58.7
as=12.18
ps=88.06
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 100 2 0 {name=l90 sig_type=std_logic lab=N3}
C {lab_pin.sym} 520 160 2 0 {name=l91 sig_type=std_logic lab=N2}
C {lab_pin.sym} 480 130 0 0 {name=l92 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 520 130 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 410 0 0 {name=S1
L=0.5
W=56
nf=8
mult=1
ad=8.12
pd=58.7
as=12.18
ps=88.06
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 380 2 0 {name=l95 sig_type=std_logic lab=N2}
C {lab_pin.sym} 520 440 2 0 {name=l96 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 410 0 0 {name=l97 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 520 410 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 530 0 0 {name=S0
L=0.5
W=56
nf=8
mult=1
ad=8.12
pd=58.7
as=12.18
ps=88.06
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 500 2 0 {name=l100 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 560 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 530 0 0 {name=l102 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 520 530 2 0 {name=l103 sig_type=std_logic lab=VSS}
T {s2, s1, s0 across 4, 2, 1 ru: 56/0.5 um in 8 fingers, ron 43 ohm at vgs 3.0 v, ss, -40 c (1.7 % of ru at res low)
and 53 ohm at 3.6 v, ff, 105 c (1.9 %), off 0.95 na at 0.1 v, 105 c. trimn strapped to vdd shorts its segment} 640 60 0 0 0.25 0.25 {}
