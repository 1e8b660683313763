Aegdel convergence: tree delay from a kit buffer's input ramp
* ------------------------------------------------------------------------------
* convergence_tree.sp    Tree delay at one time step
* ------------------------------------------------------------------------------
* convergence.py fills in the fields in double braces. The ramp into the
* tree's driver starts on every period edge, as in the loop bench's tree run.

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param ramp   = 50p

Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

Vevent  event 0 pulse(0 {vdd} 0 {ramp} {ramp} {period/2-ramp} {period})
Xedge   event vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
Xtree   clk_out clk_fb vdd_fix vss clock_tree

.option trtol={{trtol}}
.tran {{step}} {{stop}} 0 {{step}}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(event) v(clk_fb)
run
wrdata {{waves}} v(event) v(clk_fb)
echo "tree_done = 1"
.endc

.end
