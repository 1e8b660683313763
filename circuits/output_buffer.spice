* ------------------------------------------------------------------------------
* output_buffer.spice    Three tapered inverters into the clock tree
* ------------------------------------------------------------------------------
.subckt output_buffer in clk_out vdd vss

* first stage, light load on the fine node
XMP1  stage1   in      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ small input keeps the fine node's fixed load low
XMN1  stage1   in      vss  vss  sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18

* second stage
XMP2  stage2   stage1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.4  l=0.15 ad=1.856  as=1.856  pd=13.38 ps=13.38  $ taper 4
XMN2  stage2   stage1  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98

* third stage, drives the 250 fF tree input
XMP3  clk_out  stage2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58  $ taper 4, then about 4.3 into the tree's 250 fF
XMN3  clk_out  stage2  vss  vss  sky130_fd_pr__nfet_01v8  w=13   l=0.15 ad=3.77   as=3.77   pd=26.58 ps=26.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_stage1  stage1  vss  1f
Cw_stage2  stage2  vss  2f
.ends output_buffer
