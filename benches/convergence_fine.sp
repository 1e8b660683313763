Aegdel convergence: fine stage at tap 0 and a static code
* ------------------------------------------------------------------------------
* convergence_fine.sp    Fine stage at tap 0, one time step
* ------------------------------------------------------------------------------
* convergence.py fills in the fields in double braces. The path is the model
* bench's fine deck with the code held: receiver, the line's first two cells,
* tap select on tap 0, fine stage, output buffer and the tree's first two
* stages. The fine code is loaded by one toggle six periods in.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/tap_select.spice
.include {{root}}/circuits/fine_stage.spice
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param edge   = 40p
.param ramp   = 50p

Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0

Vgen    gen 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xsource gen clk_in vdd_fix vss clock_source

Xgate       clk_in vdd clk_gated closed vdd vss clock_gate
Xdivider    clk_gated closed clk_div vdd vss divider
Xload_clock clk_div vss vss vdd_fix vdd_fix clock_load sky130_fd_sc_hd__buf_2
Cwire_clock clk_div vss 10f

Xcell0 clk_gated group0 tap0 vdd vss delay_cell
Xcell1 tap0      group0 tap1 vdd vss delay_cell

Xselect tap0 tap1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vdd vdd vdd vdd vdd vss load line_out retime capture
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer

Cnear   clk_out vss 120f
Rwire   clk_out root 40
Cfar    root vss 120f
Xstage1 root  node1 vdd_fix vss tree_stage
Xstage2 node1 node2 vdd_fix vss tree_stage

* ------------------------------------------------------------------------------
* Static fine code through the logic's kit buffers
* ------------------------------------------------------------------------------
Vfine0  fine0_src 0 {{fine0}}
Vfine1  fine1_src 0 {{fine1}}
Vfine2  fine2_src 0 {{fine2}}
Vfine3  fine3_src 0 {{fine3}}
Vfine4  fine4_src 0 {{fine4}}
Vfine5  fine5_src 0 {{fine5}}
Vload   load_src  0 pwl(0 0 {6*period} 0 {6*period+ramp} {vdd})
Xd_load  load_src  0 0 vdd_fix vdd_fix load  sky130_fd_sc_hd__buf_2
Xd_fine0 fine0_src 0 0 vdd_fix vdd_fix fine0 sky130_fd_sc_hd__buf_2
Xd_fine1 fine1_src 0 0 vdd_fix vdd_fix fine1 sky130_fd_sc_hd__buf_2
Xd_fine2 fine2_src 0 0 vdd_fix vdd_fix fine2 sky130_fd_sc_hd__buf_2
Xd_fine3 fine3_src 0 0 vdd_fix vdd_fix fine3 sky130_fd_sc_hd__buf_2
Xd_fine4 fine4_src 0 0 vdd_fix vdd_fix fine4 sky130_fd_sc_hd__buf_2
Xd_fine5 fine5_src 0 0 vdd_fix vdd_fix fine5 sky130_fd_sc_hd__buf_2

.option trtol={{trtol}}
.tran {{step}} {{stop}} 0 {{step}} uic

.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk_in) v(line_out) v(fine_out) v(clk_out)
run
wrdata {{waves}} v(clk_in) v(line_out) v(fine_out) v(clk_out)
echo "fine_done = 1"
.endc

.end
