* top cell
.subckt nildar VDD VSS TRIM2 TRIM1 TRIM0
Xdet VDD VSS TRIG TRIM2 TRIM1 TRIM0 nildar_rc_detector
Xdrv VDD VSS TRIG GATE nildar_driver
Xcl VDD VSS GATE nildar_clamp
Xrd VDD VSS nildar_rdiode
.ends nildar
