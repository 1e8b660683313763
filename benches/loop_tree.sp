Aegdel loop bench: tree delay behind a modelled line
* ------------------------------------------------------------------------------
* loop_tree.sp    Tree delay from a kit buffer's input ramp
* ------------------------------------------------------------------------------
* The loop bench fills in the fields in double braces. tree_ps is the delay
* from the start of the 50 ps ramp into the tree's driver to clk_fb, and
* edge0_ps the first clk_in edge at the pin, both as the settling run's
* modelled line sees them. trimmed_ps is the same delay with the tree's trim.

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param rise   = 40p
.param ramp   = 50p

Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

Vgen    gen   0 pulse(0 {vdd} 0 {rise} {rise} {period/2-rise} {period})
Xsource gen   clk_in vdd_fix vss clock_source
Vevent  event 0 pulse(0 {vdd} 0 {ramp} {ramp} {period/2-ramp} {period})
Xedge   event vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
Xtree   clk_out clk_fb vdd_fix vss clock_tree

* the same tree with its trim
Xedge_trim event vss vss vdd_logic vdd_logic clk_out_trim sky130_fd_sc_hd__clkbuf_16
Xtree_trim clk_out_trim clk_fb_trim vdd_fix vss clock_tree trim={{trim}}

.tran {{step}} 7.5n 0 {{step}}

.options trtol={{trtol}}

.control
set num_threads=1
run
let half = {{vdd}} / 2
let t_in = -1
let t_fb = -1
let t_trim = -1
meas tran t_in when v(clk_in)=$&half rise=3
meas tran t_fb when v(clk_fb)=$&half rise=3
meas tran t_trim when v(clk_fb_trim)=$&half rise=3
if (t_in lt 0) or (t_fb lt 0) or (t_trim lt 0)
  echo "tree measure failed"
else
  let tree_ps = (t_fb - 2.5e-9) * 1e12
  let trimmed_ps = (t_trim - 2.5e-9) * 1e12
  let edge0_ps = (t_in - 2.5e-9) * 1e12
  echo "tree_ps = $&tree_ps"
  echo "trimmed_ps = $&trimmed_ps"
  echo "edge0_ps = $&edge0_ps"
end
.endc

.end
