* detector, extracted by Magic
.subckt detector ref fb vdd vss
X0 vss ref fb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends detector
