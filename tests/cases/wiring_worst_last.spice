* detector, extracted by Magic
.subckt detector vdd vss
Cw0 up_b vss 1.2f
Cw1 up_pc vss 1.6f
.ends detector
