* nildar: trimmed, latch-up-free, gate-driven ESD power clamp for the 1.8 V rail (SKY130).
* Hand-written top: three leaf instances and nothing else. The leaves are xschem schematics
* (xschem/*.sch), netlisted by `make netlists` into build/netlist/.
*   Xdet  RC edge detector: C_rc from VDD to TRIG, trimmed res_high_po chain to VSS (tau 300 ns).
*   Xdrv  source-follower driver: TRIG -> GATE, R_pd holds GATE for tau_g after TRIG falls.
*   Xcl   main clamp: gate-driven nfet_01v8 array from VDD to VSS, never in snapback.
* TRIM2..TRIM0 are gate-only strap inputs, each tied by the integrating design to VDD (segment
* shorted) or VSS; the as-drawn mid code is 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS).
.subckt nildar VDD VSS TRIM2 TRIM1 TRIM0
Xdet VDD VSS TRIG TRIM2 TRIM1 TRIM0 rc_detector
Xdrv VDD VSS TRIG GATE driver
Xcl VDD VSS GATE clamp
.ends nildar
