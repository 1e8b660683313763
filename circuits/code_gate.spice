* ------------------------------------------------------------------------------
* code_gate.spice    Latch-and-gate clock enable of the code registers
* ------------------------------------------------------------------------------
.subckt code_gate clk enable gclk vdd vss

* local clock for the latch
XMck1n  clk_b    clk      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck1p  clk_b    clk      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable latch, open while clk is low
XMt1n   held     clk_b    enable vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1p   held     clk      enable vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh1n   held_b   held     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh1p   held_b   held     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMk1p   keep_p   held_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2p   held     clk_b    keep_p vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2n   held     clk      keep_n vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1n   keep_n   held_b   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* and of clk with the held enable
* The latch closes one inverter after clk rises while the nand sees clk at
* once, so enable must stay put for that long after the edge; capture moves
* a whole flop delay after it.
XMa1p   gate_b   clk      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa2p   gate_b   held     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa1n   gate_b   clk      gate_n vss sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clk on top, so the stack is settled before the edge
XMa2n   gate_n   held     vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo1n   gclk     gate_b   vss   vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ clocks up to six flops and their wire
XMo1p   gclk     gate_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_held    held     vss  0.2f
Cw_gate_b  gate_b   vss  0.3f
.ends code_gate
