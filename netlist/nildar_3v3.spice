* top cell of the 3.3 V variant
.subckt nildar_3v3 VDD VSS TRIM2 TRIM1 TRIM0
Xdet VDD VSS TRIG TRIM2 TRIM1 TRIM0 nildar_3v3_rc_detector
Xdrv VDD VSS TRIG GATE nildar_3v3_driver
Xcl VDD VSS GATE nildar_3v3_clamp
Xrd VDD VSS nildar_3v3_rdiode
.ends nildar_3v3
