* ------------------------------------------------------------------------------
* code_flop.spice    Static rising-edge flop of the code registers
* ------------------------------------------------------------------------------
* Regular-threshold devices throughout. The kit's flops are built on hvt
* pfets, and at ss and -40 C, extracted, a kit clock gate and dfxbp_1 took
* 0.62 to 0.68 ns from the retiming edge to the output.
.subckt code_flop clk d q q_b vdd vss

* local clock
* The latches take clk and one inverter of it, which leaves the slave open a
* gate delay earlier than a second inverter would. Their brief overlap at
* the edge is far shorter than any path into d.
XMck1n  clk_b   clk     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck1p  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while clk is low
XMm1n   master  clk_b   d       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1p   master  clk     d       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2n   master_b master vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2p   master_b master vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm3p   mk_p    master_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4p   master  clk_b   mk_p    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4n   master  clk     mk_n    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3n   mk_n    master_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
XMs1n   slave   clk     master_b vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p   slave   clk_b   master_b vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n   q       slave   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives a group's gate lines, up to 5 um of gate
XMs2p   q       slave   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMs3p   sk_p    q       vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4p   slave   clk     sk_p    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n   slave   clk_b   sk_n    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3n   sk_n    q       vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement
XMo1n   q_b     q       vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo1p   q_b     q       vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_clk_b   clk_b    vss  0.4f  $ to both latches
Cw_master  master   vss  0.2f
Cw_slave   slave    vss  0.2f
.ends code_flop
