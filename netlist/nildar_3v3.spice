* top cell of the 3.3 V variant
.subckt nildar_3v3 VDD VSS TRIM2 TRIM1 TRIM0
Xdet VDD VSS TRIG TRIM2 TRIM1 TRIM0 rc_detector_3v3
Xdrv VDD VSS TRIG GATE driver_3v3
Xcl VDD VSS GATE clamp_3v3
.ends nildar_3v3
