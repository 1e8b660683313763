* detector, extracted by Magic
.subckt detector lead lag vdd vss
Cw0 lead_b lag_b 5e-16
.ends detector
