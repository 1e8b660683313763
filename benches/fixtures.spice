* ------------------------------------------------------------------------------
* fixtures.spice    Clock source and clock tree around the IP
* ------------------------------------------------------------------------------
* Not part of the IP. Both fixtures run from their own supply (vdd_fix), so
* the IP supply current is the IP alone.

* ------------------------------------------------------------------------------
* Clock source: clkbuf_8 and a pi wire into clk_in
* ------------------------------------------------------------------------------
.subckt clock_source gen clk_in vdd_fix vss
Xdrive gen   vss vss vdd_fix vdd_fix drive sky130_fd_sc_hd__clkbuf_8
Cnear  drive vss 40f
Rwire  drive clk_in 50
Cfar   clk_in vss 40f
.ends clock_source

* ------------------------------------------------------------------------------
* One tree stage: clkbuf_16 driving a pi wire of 60 ohm and 2 x 50 fF
* ------------------------------------------------------------------------------
.subckt tree_stage in out vdd_fix vss
Xbuffer in    vss vss vdd_fix vdd_fix drive sky130_fd_sc_hd__clkbuf_16
Cnear   drive vss 50f
Rwire   drive out 60
Cfar    out   vss 50f
.ends tree_stage

* ------------------------------------------------------------------------------
* Last stage and leaf: the tree's fourth buffer into the 150 fF leaf
* ------------------------------------------------------------------------------
.subckt tree_leaf in clk_fb vdd_fix vss
Xstage in clk_fb vdd_fix vss tree_stage
Cleaf  clk_fb vss 150f
.ends tree_leaf

* ------------------------------------------------------------------------------
* Clock tree: 250 fF input wire and four clkbuf_16
* ------------------------------------------------------------------------------
* trim is extra wire on the first branch, which the loop bench uses to set
* its tree delay to a fraction of a fine step.
.subckt clock_tree clk_out clk_fb vdd_fix vss trim=0
Cnear  clk_out vss 120f
Rwire  clk_out root 40
Cfar   root vss 120f
Ctrim  node1 vss {trim}
Xstage1 root   node1  vdd_fix vss tree_stage
Xstage2 node1  node2  vdd_fix vss tree_stage
Xstage3 node2  node3  vdd_fix vss tree_stage
Xleaf   node3  clk_fb vdd_fix vss tree_leaf
.ends clock_tree

* ------------------------------------------------------------------------------
* Divider input: the first stage that a receiver drives
* ------------------------------------------------------------------------------
* Sized as the divider's input inverter, with the gates that its output
* drives, for benches that load a receiver without a whole divider.
.subckt divider_input clk vdd vss
XMn      clk_b clk   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp      clk_b clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnext_n next  clk_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnext_p next  clk_b vdd   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
.ends divider_input
