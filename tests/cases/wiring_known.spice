* detector, extracted by Magic
.subckt detector ref fb up dn vdd vss
X0 up ref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 ref vss 1.2f
Cw1 ref up 3e-16
Cw2 fb vss 0.9f
Cw3 up vss 2.0e-15
Cw4 dn vdd 2.3f
Cw5 xclear_xor_a_1_2 up 0.05f
.ends detector
