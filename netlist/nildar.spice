* top cell
.subckt nildar VDD VSS TRIM2 TRIM1 TRIM0
Xdet VDD VSS TRIG TRIM2 TRIM1 TRIM0 rc_detector
Xdrv VDD VSS TRIG GATE driver
Xcl VDD VSS GATE clamp
.ends nildar
