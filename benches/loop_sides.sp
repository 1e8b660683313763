Aegdel loop bench: dead-zone sides at the pins
* ------------------------------------------------------------------------------
* loop_sides.sp    Dead-zone sides at the pins, one sweep
* ------------------------------------------------------------------------------
* The loop bench fills in the fields in double braces, among them the PWL of
* the feedback shift in ps. Each shift is held for three periods and the
* decision latches are cleared after the first, so every decision read
* covers two whole cycles at one error.

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param clear  = {{clear}}

Vdd     vdd       0 {vdd}
Vfix    vdd_fix   0 {vdd}
Vss     vss       0 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Smooth square waves with 40 ps edges, so the feedback phase can follow a
* control node. trim delays the reference by the leaf's delay once the first
* run has measured it, so the shift is close to the error at the pins. The
* shift changes while the feedback source is low.
Vshift  shift 0 pwl({{shifts}})
Vtrim   trim  0 0
Bref    gen_ref 0 V = {vdd} / 2 * (1 + tanh(10 * sin(2 * pi * (time - v(trim) * 1e-12) / period)))
Bfb     gen_fb  0 V = {vdd} / 2 * (1 + tanh(10 * sin(2 * pi * (time - v(shift) * 1e-12) / period)))

Xsrc_ref gen_ref clk_in  vdd_fix vss clock_source
Xsrc_fb  gen_fb  leaf_in vdd_fix vss clock_source
Xleaf    leaf_in clk_fb  vdd_fix vss tree_leaf

* ------------------------------------------------------------------------------
* Receivers, their first loads and the detector
* ------------------------------------------------------------------------------
Xgate_in  clk_in vdd clk_gated closed    vdd vss clock_gate
Xgate_fb  clk_fb vdd fb_gated  fb_closed vdd vss clock_gate

Xline_load  clk_gated vdd load_line  vdd vss delay_cell
Xline_dummy fb_gated  vss dummy_line vdd vss delay_cell
Xdiv_load   clk_gated vdd vss divider_input
Xdiv_dummy  fb_gated  vdd vss divider_input
Cline_load  load_line vss 3f

Vclear    gen_clear 0 pulse(0 {vdd} {clear} 50p 50p {3*period-50p} {6*period})
Xclear    gen_clear vss vss vdd_fix vdd_fix clear sky130_fd_sc_hd__buf_2
Xdetector clk_gated fb_gated clear closed lead lag vdd vss detector

Xload_lead lead vss vss vdd_fix vdd_fix lead_load sky130_fd_sc_hd__buf_2
Xload_lag  lag  vss vss vdd_fix vdd_fix lag_load  sky130_fd_sc_hd__buf_2
Cwire_lead lead vss 5f
Cwire_lag  lag  vss 5f

.options trtol={{trtol}}

.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames

* leaf delay with no shift
tran {{step}} 5n 0 {{step}} uic
let half = {{vdd}} / 2
let t_in = -1
let t_fb = -1
meas tran t_in when v(clk_in)=$&half rise=3
meas tran t_fb when v(clk_fb)=$&half rise=3
if (t_in lt 0) or (t_fb lt 0)
  echo "leaf measure failed"
  quit 1
end
let trim_ps = (t_fb - t_in) * 1e12 - v(shift)[0]
echo "trim_ps = $&trim_ps"
alter vtrim dc = $&trim_ps

* sweep
tran {{step}} {{stop}} 0 {{step}} uic
wrdata {{waves}} v(clk_in) v(clk_fb) v(lead) v(lag) v(clear)
echo "sides_done = 1"
.endc

.end
