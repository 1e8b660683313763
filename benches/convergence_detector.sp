Aegdel convergence: detector decision edges at the pins
* ------------------------------------------------------------------------------
* convergence_detector.sp    Lead and lag edges at the pins, one time step
* ------------------------------------------------------------------------------
* convergence.py fills in the fields in double braces. The circuit is the
* model bench's detector deck. Both copies bisect their shift down to the
* resolution field, in ps, and each edge is the mean of the pin errors at the
* bracket's two ends.

.include {{header}}
.include {{netlist}}
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n

Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Smooth square waves with edges near 40 ps. trim delays the reference by the
* leaf's delay, so each copy's shift is close to its error at the pins.
Vtrim       trim       0 0
Vshift_lead shift_lead 0 0
Vshift_lag  shift_lag  0 0
Bref        gen_ref      0 V = {vdd} / 2 * (1 + tanh(10 * sin(2 * pi * (time - v(trim) * 1e-12) / period)))
Bfb_lead    gen_fb_lead  0 V = {vdd} / 2 * (1 + tanh(10 * sin(2 * pi * (time - v(shift_lead) * 1e-12) / period)))
Bfb_lag     gen_fb_lag   0 V = {vdd} / 2 * (1 + tanh(10 * sin(2 * pi * (time - v(shift_lag) * 1e-12) / period)))

Vclear  gen_clear 0 pulse(0 {vdd} 2.6n 50p 50p 1 2)
Xclear  gen_clear vss vss vdd_fix vdd_fix clear sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* One copy: sources, leaf, receivers with their first loads, detector
* ------------------------------------------------------------------------------
.subckt detector_copy gen_ref gen_fb clear clk_in clk_fb lead lag vdd vdd_fix vss
Xsrc_ref gen_ref clk_in  vdd_fix vss clock_source
Xsrc_fb  gen_fb  leaf_in vdd_fix vss clock_source
Xleaf    leaf_in clk_fb  vdd_fix vss tree_leaf
Xgate_in clk_in vdd clk_gated closed    vdd vss clock_gate
Xgate_fb clk_fb vdd fb_gated  fb_closed vdd vss clock_gate
Xline_load  clk_gated vdd load_line  vdd vss delay_cell
Xline_dummy fb_gated  vss dummy_line vdd vss delay_cell
Xdiv_load   clk_gated vdd vss divider_input
Xdiv_dummy  fb_gated  vdd vss divider_input
Cline_load  load_line vss 3f
Xdetector clk_gated fb_gated clear closed lead lag vdd vss detector
Xload_lead lead vss vss vdd_fix vdd_fix lead_load sky130_fd_sc_hd__buf_2
Xload_lag  lag  vss vss vdd_fix vdd_fix lag_load  sky130_fd_sc_hd__buf_2
Cwire_lead lead vss 5f
Cwire_lag  lag  vss 5f
.ends detector_copy

Xlead gen_ref gen_fb_lead clear in_lead fb_lead lead_lead lag_lead vdd vdd_fix vss detector_copy
Xlag  gen_ref gen_fb_lag  clear in_lag  fb_lag  lead_lag  lag_lag  vdd vdd_fix vss detector_copy

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
.option trtol={{trtol}}

.control
set num_threads=1
option klu
set half = {{half}}
set high = {{high}}
set low = {{low}}

* leaf delay with no shift
tran {{step}} 5n 0 {{step}} uic
let t_in = -1
let t_fb = -1
meas tran t_in when v(in_lead)=$half rise=3
meas tran t_fb when v(fb_lead)=$half rise=3
if (t_in lt 0) or (t_fb lt 0)
  echo "leaf measure failed"
  quit 1
end
let trim_ps = floor((t_fb - t_in) * 1e12 + 0.5)
echo "trim_ps = $&trim_ps"
alter vtrim dc = $&trim_ps
destroy all

* Values that must outlive a run are kept as variables, because each run
* starts a new plot.
set lo_lead = {{lead_low}}
set hi_lead = {{lead_high}}
set lo_lag = {{lag_low}}
set hi_lag = {{lag_high}}
set pin_lo_lead = 0
set pin_hi_lead = 0
set pin_lo_lag = 0
set pin_hi_lag = 0
set runs = 0
set checked = 0
set busy = 1

* first the two ends of each bracket, then halves
while $busy eq 1
  set shift_lead = $hi_lead
  set shift_lag = $hi_lag
  if $checked eq 1
    set shift_lead = $lo_lead
    set shift_lag = $lo_lag
  end
  if $checked ge 2
    let next_lead = (($lo_lead) + ($hi_lead)) / 2
    let next_lag = (($lo_lag) + ($hi_lag)) / 2
    set shift_lead = "$&next_lead"
    set shift_lag = "$&next_lag"
  end
  alter vshift_lead dc = $shift_lead
  alter vshift_lag dc = $shift_lag
  tran {{step}} 7.5n 0 {{step}} uic
  let runs = $runs + 1
  set runs = "$&runs"

  let lead_a = -1
  let lag_a = -1
  let lead_b = -1
  let lag_b = -1
  let in_a = -1
  let fb_a = -1
  let in_b = -1
  let fb_b = -1
  meas tran lead_a find v(lead_lead) at=7.4n
  meas tran lag_a  find v(lag_lead)  at=7.4n
  meas tran lead_b find v(lead_lag)  at=7.4n
  meas tran lag_b  find v(lag_lag)   at=7.4n
  meas tran in_a when v(in_lead)=$half rise=5
  meas tran fb_a when v(fb_lead)=$half rise=5
  meas tran in_b when v(in_lag)=$half rise=5
  meas tran fb_b when v(fb_lag)=$half rise=5
  if (lead_a lt -0.5) or (lag_a lt -0.5) or (lead_b lt -0.5) or (lag_b lt -0.5)
    echo "decision measure failed"
    quit 1
  end
  if (in_a lt 0) or (fb_a lt 0) or (in_b lt 0) or (fb_b lt 0)
    echo "pin measure failed"
    quit 1
  end
  let error_a = (fb_a - in_a) * 1e12
  let error_b = (fb_b - in_b) * 1e12
  let decision_a = ((lead_a gt $high) and (lag_a lt $low)) - ((lag_a gt $high) and (lead_a lt $low))
  let decision_b = ((lead_b gt $high) and (lag_b lt $low)) - ((lag_b gt $high) and (lead_b lt $low))
  echo "run lead $shift_lead $&error_a $&decision_a"
  echo "run lag $shift_lag $&error_b $&decision_b"

* The ends must hold their side, else the bracket is wrong
  if $checked eq 0
    if (decision_a ne 1) or (decision_b ne -1)
      echo "bracket ends give no decision"
      quit 1
    end
  end
  if $checked eq 1
    if (decision_a eq 1) or (decision_b eq -1)
      echo "bracket starts inside a side"
      quit 1
    end
  end

  if decision_a eq 1
    set hi_lead = $shift_lead
    set pin_hi_lead = "$&error_a"
  else
    set lo_lead = $shift_lead
    set pin_lo_lead = "$&error_a"
  end
  if decision_b eq -1
    set hi_lag = $shift_lag
    set pin_hi_lag = "$&error_b"
  else
    set lo_lag = $shift_lag
    set pin_lo_lag = "$&error_b"
  end
  let checked = $checked + 1
  set checked = "$&checked"
  let gap_lead = ($hi_lead) - ($lo_lead)
  let gap_lag = ($lo_lag) - ($hi_lag)
  if ($checked ge 2) and (gap_lead le {{resolution}}) and (gap_lag le {{resolution}})
    set busy = 0
  end
  destroy all
end

let pin_lead_ps = (($pin_lo_lead) + ($pin_hi_lead)) / 2
let pin_lag_ps = (($pin_lo_lag) + ($pin_hi_lag)) / 2
echo "detector_runs = $runs"
echo "pin_lead_ps = $&pin_lead_ps"
echo "pin_lag_ps = $&pin_lag_ps"
.endc

.end
