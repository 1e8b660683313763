* ------------------------------------------------------------------------------
* divider.spice    TSPC divide-by-8 with a static hold
* ------------------------------------------------------------------------------

.subckt divider clk hold clk_div vdd vss

* hold buffer
XMhold_n1  hold_b    hold      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMhold_p1  hold_b    hold      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMhold_n2  hold_i    hold_b    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMhold_p2  hold_i    hold_b    vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* input clock, forced low while held
XMin_n     clk_b     clk       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ light load on the gated clock
XMin_p     clk_b     clk       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnor_p1   nor_p     hold_i    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnor_p2   clk1      clk_b     nor_p     vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnor_n1   clk1      clk_b     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMnor_n2   clk1      hold_i    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* three divide-by-2 stages
Xstage1 clk1   hold_i hold_b div2 div2_b vdd vss divider_stage
Xstage2 div2   hold_i hold_b div4 div4_b vdd vss divider_stage
Xstage3 div4   hold_i hold_b div8 div8_b vdd vss divider_stage

* output to the logic clock
XMout_n    clk_div   div8_b    vss       vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMout_p    clk_div   div8_b    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58  ps=3.58   $ drives the clock buffer and its wire

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_clk1    clk1     vss  0.5f
Cw_hold    hold_i   vss  1.5f  $ runs past all three stages
Cw_hold_b  hold_b   vss  1.5f  $ runs past all three stages
.ends divider

* ------------------------------------------------------------------------------
* Divide-by-2 stage: positive-edge TSPC, out toggles on each rising clk
* ------------------------------------------------------------------------------
.subckt divider_stage clk hold hold_b out out_b vdd vss

* input stage
XMp1       node_a    out       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMp2       node_x    clk       node_a    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMn1       node_x    out       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* precharge stage
XMp3       node_y    clk       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMn2       node_y    node_x    node_b    vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMn3       node_b    clk       vss       vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88

* output stage
XMp4       out       node_y    vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMn4       out       clk       node_c    vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMn5       node_c    node_y    vss       vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMp5       out_b     out       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMn6       out_b     out       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* hold keepers
* Each keeper drives its node to the value that the stage already holds, with
* clk either high or low, so none fights the stage when hold rises or falls.
XMko_p1    keep_a    out_b     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMko_p2    out       hold_b    keep_a    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMko_n1    out       hold      keep_b    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMko_n2    keep_b    out_b     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMky_p1    keep_c    out       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMky_p2    node_y    hold_b    keep_c    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMky_n1    node_y    hold      keep_d    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMky_n2    keep_d    clk       keep_e    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMky_n3    keep_e    out       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMkx_n1    node_x    hold      keep_f    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMkx_n2    keep_f    clk       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends divider_stage
