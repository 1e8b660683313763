* ------------------------------------------------------------------------------
* clock_gate.spice    Receiver, synchroniser and low-phase clock gate
* ------------------------------------------------------------------------------

.subckt clock_gate clk_in enable clk_gated closed vdd vss

* receiver
XMrx_n     rx_b      clk_in    vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18   $ lvt and wide, so the rising edge trips early and matches between pins
XMrx_p     rx_b      clk_in    vdd       vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58   $ trip point near mid-supply
XMrx2_n    rx        rx_b      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMrx2_p    rx        rx_b      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18   $ rising path, doubled for matching

* synchroniser on the falling edge of clk_in
Xsync1 enable rx open1 vdd vss clock_gate_flop
Xsync2 open1  rx open2 vdd vss clock_gate_flop

* gate
XMgate_n1  gate_b    rx        gate_n    vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18   $ rising path, doubled for matching
XMgate_n2  gate_n    open2     vss       vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
XMgate_p1  gate_b    rx        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ every clk_in edge in standby charges it
XMgate_p2  gate_b    open2     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMout_n    clk_gated gate_b    vss       vss  sky130_fd_pr__nfet_01v8      w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78  ps=5.78
XMout_p    clk_gated gate_b    vdd       vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74    as=1.74    pd=12.58 ps=12.58  $ drives the line, detector and divider, wide for matching

* closed flag
XMcl_n     closed    open2     vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMcl_p     closed    open2     vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_rx      rx       vss  0.8f  $ receiver to both flops and the gate
Cw_rx_b    rx_b     vss  0.2f
.ends clock_gate

* ------------------------------------------------------------------------------
* Synchroniser flop: negative-edge TSPC, non-precharged latches
* ------------------------------------------------------------------------------
.subckt clock_gate_flop in clk out vdd vss

* master, transparent while clk is high
XMm1       master_x  in        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMm2       master_x  clk       master_a  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ minimum clock load for the standby current
XMm3       master_a  in        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMm4       master    master_x  vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMm5       master    clk       master_b  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMm6       master_b  master_x  vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* slave, transparent while clk is low
XMs1       slave_a   master    vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs2       slave_x   clk       slave_a   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs3       slave_x   master    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs4       slave_b   slave_x   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs5       out       clk       slave_b   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs6       out       slave_x   vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends clock_gate_flop
