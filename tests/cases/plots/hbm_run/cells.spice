* The cells of bench hbm
* driver, extracted by Magic
.subckt driver VDD VSS TRIG GATE
.ends driver
* clamp, extracted by Magic
.subckt clamp VDD VSS GATE
.ends clamp
* rc_detector
.subckt rc_detector VDD VSS TRIG TRIM2 TRIM1 TRIM0
.ends
