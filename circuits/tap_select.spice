* ------------------------------------------------------------------------------
* tap_select.spice    Even and odd NAND trees with a retimed 2:1
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates of the trees
* ------------------------------------------------------------------------------
* Each input of a merge gate has a branch of its own, cut by a decoded enable
* next to the output, so every tap index passes the same devices and stack
* nodes. Only the selected tap toggles, and the other inputs rest.
.subckt select_nand3 a b c y vdd vss
XMP1   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ tap gate matches the copy on the delay cell's mid node
XMP2   y     b     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMP3   y     c     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN1   y     a     s1    vss  sky130_fd_pr__nfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86   $ tap on the top device, the stack below is already settled
XMN2   s1    b     s2    vss  sky130_fd_pr__nfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMN3   s2    c     vss   vss  sky130_fd_pr__nfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
.ends select_nand3

* Inputs rest high. Branch i conducts when e_i is high.
.subckt select_merge_high8 a0 a1 a2 a3 a4 a5 a6 a7 e0 e1 e2 e3 e4 e5 e6 e7 y vdd vss
XMP0   y     a0    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86   $ one pull-up per input, 1.5x the stack so rise and fall match
XMP1   y     a1    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP2   y     a2    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP3   y     a3    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP4   y     a4    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP5   y     a5    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP6   y     a6    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP7   y     a7    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XME0   y     e0    m0    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width keeps the sixteen drains on the output small
XMD0   m0    a0    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME1   y     e1    m1    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD1   m1    a1    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME2   y     e2    m2    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD2   m2    a2    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME3   y     e3    m3    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD3   m3    a3    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME4   y     e4    m4    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD4   m4    a4    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME5   y     e5    m5    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD5   m5    a5    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME6   y     e6    m6    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD6   m6    a6    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME7   y     e7    m7    vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMD7   m7    a7    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends select_merge_high8

* Inputs rest low. Branch 0 conducts when s is low, branch 1 when s_n is low.
.subckt select_merge_low2 a0 a1 s s_n y vdd vss
XMN0   y     a0    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ single pull-down, minimum width is enough
XMN1   y     a1    vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XME0   y     s     m0    vdd  sky130_fd_pr__pfet_01v8    w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ two-high pmos stack, 3x the nmos for an even rise and fall
XMD0   m0    a0    vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XME1   y     s_n   m1    vdd  sky130_fd_pr__pfet_01v8    w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XMD1   m1    a1    vdd   vdd  sky130_fd_pr__pfet_01v8    w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
.ends select_merge_low2

* Inputs rest high. Branch 0 conducts when s_n is high, branch 1 when s is high.
.subckt select_merge_high2 a0 a1 s s_n y vdd vss
XMP0   y     a0    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the 2:1, the retiming clock and the output wire
XMP1   y     a1    vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XME0   y     s_n   m0    vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ two-high stack as strong as the pull-up
XMD0   m0    a0    vss   vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XME1   y     s     m1    vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMD1   m1    a1    vss   vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends select_merge_high2

.subckt select_nand2 a b y vdd vss
XMP1   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP2   y     b     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN1   y     a     s1    vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN2   s1    b     vss   vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends select_nand2

* The pull-down is split into two stacks with the inputs in opposite order,
* so the even and odd sides reach the fine stage with the same delay.
.subckt select_join a b y vdd vss
XMP1   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8    w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ drives the fine stage input (11 um of gate) with a short edge
XMP2   y     b     vdd   vdd  sky130_fd_pr__pfet_01v8    w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
XMN1   y     a     s1    vss  sky130_fd_pr__nfet_01v8    w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08  ps=4.08   $ each stack half of the 3.5 um pull-down
XMN2   s1    b     vss   vss  sky130_fd_pr__nfet_01v8    w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08  ps=4.08
XMN3   y     b     s2    vss  sky130_fd_pr__nfet_01v8    w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08  ps=4.08
XMN4   s2    a     vss   vss  sky130_fd_pr__nfet_01v8    w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08  ps=4.08
.ends select_join

.subckt select_inv a y vdd vss
XMP1   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8    w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN1   y     a     vss   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long channel sets the hold delay ahead of the 2:1
.ends select_inv

* ------------------------------------------------------------------------------
* Retiming clock and capture
* ------------------------------------------------------------------------------
* Muller C-element. The core rises when both inputs are low and falls when
* both are high, and holds through its own small stacks in between, so the
* retiming clock stays high for the later tree's whole low phase.
.subckt select_retime a b y vdd vss
XMup1   up       a        vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1    $ rising edge is the retiming edge, twice the nmos for the stack of two
XMup2   core     b        up    vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMdn1   core     a        dn    vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMdn2   dn       b        vss   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMhp1   hold_p   a        vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp2   hold_p   b        vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp3   core     core_b   hold_p vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn1   hold_n   a        vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn2   hold_n   b        vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn3   core     core_b   hold_n vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1n   core_b   core     vss   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMi1p   core_b   core     vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMo1n   y        core_b   vss   vss  sky130_fd_pr__nfet_01v8  w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18   $ drives five register clocks and the wire to the fine stage
XMo1p   y        core_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
.ends select_retime

* Xor of two flops that give both polarities: the pass gates form the xnor
* and one inverter drives the output.
.subckt select_change a a_b b b_b y vdd vss
XMt1n   same     a        b     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1p   same     a_b      b     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2n   same     a_b      b_b   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2p   same     a        b_b   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1n   y        same     vss   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMo1p   y        same     vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
.ends select_change

* ------------------------------------------------------------------------------
* One 32:1 tree with its decoder
* ------------------------------------------------------------------------------
.subckt select_tree
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ code0 code1 code2 code3 code4 out vdd vss

* code decoder
Xinv0  code0  vss vss vdd vdd code0_n  sky130_fd_sc_hd__inv_1
Xinv1  code1  vss vss vdd vdd code1_n  sky130_fd_sc_hd__inv_1
Xinv2  code2  vss vss vdd vdd code2_n  sky130_fd_sc_hd__inv_1
Xinv3  code3  vss vss vdd vdd code3_n  sky130_fd_sc_hd__inv_1
Xinv4  code4  vss vss vdd vdd code4_n  sky130_fd_sc_hd__inv_1
Xlow0  code0   code1   code2   vss vss vdd vdd low0   sky130_fd_sc_hd__nor3_1
Xlow1  code0_n code1   code2   vss vss vdd vdd low1   sky130_fd_sc_hd__nor3_1
Xlow2  code0   code1_n code2   vss vss vdd vdd low2   sky130_fd_sc_hd__nor3_1
Xlow3  code0_n code1_n code2   vss vss vdd vdd low3   sky130_fd_sc_hd__nor3_1
Xlow4  code0   code1   code2_n vss vss vdd vdd low4   sky130_fd_sc_hd__nor3_1
Xlow5  code0_n code1   code2_n vss vss vdd vdd low5   sky130_fd_sc_hd__nor3_1
Xlow6  code0   code1_n code2_n vss vss vdd vdd low6   sky130_fd_sc_hd__nor3_1
Xlow7  code0_n code1_n code2_n vss vss vdd vdd low7   sky130_fd_sc_hd__nor3_1
Xhigh0 code3   code4   vss vss vdd vdd high0  sky130_fd_sc_hd__nor2_1
Xhigh1 code3_n code4   vss vss vdd vdd high1  sky130_fd_sc_hd__nor2_1
Xhigh2 code3   code4_n vss vss vdd vdd high2  sky130_fd_sc_hd__nor2_1
Xhigh3 code3_n code4_n vss vss vdd vdd high3  sky130_fd_sc_hd__nor2_1

* first level, one gate a tap
* Only the selected tap's gate toggles. The others rest high, which the
* merge gates below rely on.
Xfirst0   t0   low0 high0 first0   vdd vss select_nand3
Xfirst1   t1   low1 high0 first1   vdd vss select_nand3
Xfirst2   t2   low2 high0 first2   vdd vss select_nand3
Xfirst3   t3   low3 high0 first3   vdd vss select_nand3
Xfirst4   t4   low4 high0 first4   vdd vss select_nand3
Xfirst5   t5   low5 high0 first5   vdd vss select_nand3
Xfirst6   t6   low6 high0 first6   vdd vss select_nand3
Xfirst7   t7   low7 high0 first7   vdd vss select_nand3
Xfirst8   t8   low0 high1 first8   vdd vss select_nand3
Xfirst9   t9   low1 high1 first9   vdd vss select_nand3
Xfirst10  t10  low2 high1 first10  vdd vss select_nand3
Xfirst11  t11  low3 high1 first11  vdd vss select_nand3
Xfirst12  t12  low4 high1 first12  vdd vss select_nand3
Xfirst13  t13  low5 high1 first13  vdd vss select_nand3
Xfirst14  t14  low6 high1 first14  vdd vss select_nand3
Xfirst15  t15  low7 high1 first15  vdd vss select_nand3
Xfirst16  t16  low0 high2 first16  vdd vss select_nand3
Xfirst17  t17  low1 high2 first17  vdd vss select_nand3
Xfirst18  t18  low2 high2 first18  vdd vss select_nand3
Xfirst19  t19  low3 high2 first19  vdd vss select_nand3
Xfirst20  t20  low4 high2 first20  vdd vss select_nand3
Xfirst21  t21  low5 high2 first21  vdd vss select_nand3
Xfirst22  t22  low6 high2 first22  vdd vss select_nand3
Xfirst23  t23  low7 high2 first23  vdd vss select_nand3
Xfirst24  t24  low0 high3 first24  vdd vss select_nand3
Xfirst25  t25  low1 high3 first25  vdd vss select_nand3
Xfirst26  t26  low2 high3 first26  vdd vss select_nand3
Xfirst27  t27  low3 high3 first27  vdd vss select_nand3
Xfirst28  t28  low4 high3 first28  vdd vss select_nand3
Xfirst29  t29  low5 high3 first29  vdd vss select_nand3
Xfirst30  t30  low6 high3 first30  vdd vss select_nand3
Xfirst31  t31  low7 high3 first31  vdd vss select_nand3

* second level, code bits 0 to 2
Xsecond0 first0 first1 first2 first3 first4 first5 first6 first7 low0 low1 low2 low3 low4 low5 low6 low7 second0 vdd vss select_merge_high8
Xsecond1 first8 first9 first10 first11 first12 first13 first14 first15 low0 low1 low2 low3 low4 low5 low6 low7 second1 vdd vss select_merge_high8
Xsecond2 first16 first17 first18 first19 first20 first21 first22 first23 low0 low1 low2 low3 low4 low5 low6 low7 second2 vdd vss select_merge_high8
Xsecond3 first24 first25 first26 first27 first28 first29 first30 first31 low0 low1 low2 low3 low4 low5 low6 low7 second3 vdd vss select_merge_high8

* third level, code bit 3
Xthird0 second0 second1 code3 code3_n third0 vdd vss select_merge_low2
Xthird1 second2 second3 code3 code3_n third1 vdd vss select_merge_low2

* output, code bit 4
Xfourth third0 third1 code4 code4_n out vdd vss select_merge_high2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_second0 second0 vss 2f     $ a quarter of the tree width
Cw_second1 second1 vss 2f     $ a quarter of the tree width
Cw_second2 second2 vss 2f     $ a quarter of the tree width
Cw_second3 second3 vss 2f     $ a quarter of the tree width
Cw_third0  third0  vss 2f     $ half the tree width in met2
Cw_third1  third1  vss 2f     $ half the tree width in met2
Cw_out     out     vss 4f     $ tree to the 2:1 and the retiming clock
.ends select_tree

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------
.subckt tap_select
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load out retime capture
+ group0 group1 group2 group3 vdd vss

* even and odd trees
Xeven tap0 tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap36 tap38 tap40 tap42 tap44 tap46 tap48 tap50 tap52 tap54 tap56 tap58 tap60 tap62
+ even0 even1 even2 even3 even4 even_out vdd vss select_tree
Xodd  tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63
+ odd0 odd1 odd2 odd3 odd4 odd_out vdd vss select_tree

* retiming clock
* It rises when both tree outputs are low, which is the later tap's falling
* edge, and falls when both are high. A nor of the two gave a pulse only as
* wide as the two lows overlap, 263 ps at ss behind the input receiver, too
* short for the register clocks behind the clock gates.
Xretime    even_out odd_out retime vdd vss select_retime

* load synchroniser
* The code bus and the load toggle leave the logic on the same edge. Capture
* is taken from the second and third flops, never the first, which may be
* metastable, so use_odd and the fine code are sampled at least one retiming
* period after the toggle was first seen. Capture must reach both clock
* gates before the next retiming edge, within one input period.
Xsample1   retime load    loaded1 loaded1_b vdd vss code_flop
Xsample2   retime loaded1 loaded2 loaded2_b vdd vss code_flop
Xsample3   retime loaded2 loaded3 loaded3_b vdd vss code_flop
Xchanged   loaded2 loaded2_b loaded3 loaded3_b capture vdd vss select_change

* select register
Xselect_gate retime capture select_clock vdd vss code_gate
Xselect    select_clock use_odd pick_odd pick_even vdd vss code_flop

* tree outputs to the 2:1
* Four slow inverters place the window in which both inputs of the 2:1 are
* low around the select's change, about 0.6 ns after the later tree's fall
* at ss. With six the change came 0 to 75 ps after the window opened.
Xeven_d1   even_out   even_d1   vdd vss select_inv
Xeven_d2   even_d1    even_d2   vdd vss select_inv
Xeven_d3   even_d2    even_d3   vdd vss select_inv
Xeven_d4   even_d3    even_late vdd vss select_inv
Xodd_d1    odd_out    odd_d1    vdd vss select_inv
Xodd_d2    odd_d1     odd_d2    vdd vss select_inv
Xodd_d3    odd_d2     odd_d3    vdd vss select_inv
Xodd_d4    odd_d3     odd_late  vdd vss select_inv

* 2:1 select
Xpick_even even_late pick_even even_n vdd vss select_nand2
Xpick_odd  odd_late  pick_odd  odd_n  vdd vss select_nand2
Xjoin      even_n    odd_n     out    vdd vss select_join

* group enables
* Runs up to the one after the later selected tap stay enabled. Runs 0 and 1
* are always needed, run 2 from tap 16 and run 3 from tap 32.
Xtie0   vss vss vdd vdd group0 tie0_low sky130_fd_sc_hd__conb_1
Xtie1   vss vss vdd vdd group1 tie1_low sky130_fd_sc_hd__conb_1
Xgroup2 even3 even4 odd3 odd4 vss vss vdd vdd group2 sky130_fd_sc_hd__or4_1
Xgroup3 even4 odd4 vss vss vdd vdd group3 sky130_fd_sc_hd__or2_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_retime  retime     vss 6f     $ to the fine stage's clock gate beside the capacitor row
Cw_capture capture    vss 4f     $ to the fine stage
Cw_out     out        vss 2f     $ 2:1 to the fine stage
Cw_group2  group2     vss 8f     $ enable line along sixteen cells
Cw_group3  group3     vss 8f     $ enable line along sixteen cells
.ends tap_select
