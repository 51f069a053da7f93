* The cells of bench ramp
* nildar_driver, extracted by Magic
.subckt nildar_driver VDD VSS TRIG GATE
.ends nildar_driver
* nildar_clamp, extracted by Magic
.subckt nildar_clamp VDD VSS GATE
.ends nildar_clamp
* nildar_rc_detector
.subckt nildar_rc_detector VDD VSS TRIG TRIM2 TRIM1 TRIM0
.ends
