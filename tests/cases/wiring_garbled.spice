* detector, extracted by Magic
.subckt detector ref fb vdd vss
Cw0 ref vss 1.2f
Cw1 fb vss one
.ends detector
