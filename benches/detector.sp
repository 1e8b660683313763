Aegdel detector bench: dead zone, pin offset and decision chart at 800 MHz
* ------------------------------------------------------------------------------
* detector.sp    Dead zone, pin offset and decision chart
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Set-up a drives both pins through identical clock sources. Set-up b drives
* clk_fb through the tree's last stage and leaf, so its offset is referred to
* the pins. A hold of one period on either input makes its partner's lone first
* edge prime the latches before the clear. The clear comes after the first
* edges in every run, because the operating point can leave both dynamic
* nodes half low and both pulses high.
.param period     = 1.25n
.param edge       = 40p
.param start      = 0.6n
.param a_error    = 0
.param b_error    = 0
.param b_trim     = 0
.param ref_hold   = 0
.param fb_hold    = 0
.param clear_at   = 1.6n

Vfix   vdd_fix 0 {vdd}
Vdd    vdd     0 {vdd}

Va_ref  a_gen_ref 0 PULSE(0 {vdd} {start+ref_hold*period}                 {edge} {edge} {period/2-edge} {period})
Va_fb   a_gen_fb  0 PULSE(0 {vdd} {start+fb_hold*period+a_error}          {edge} {edge} {period/2-edge} {period})
Vb_ref  b_gen_ref 0 PULSE(0 {vdd} {start+ref_hold*period}                 {edge} {edge} {period/2-edge} {period})
Vb_fb   b_gen_fb  0 PULSE(0 {vdd} {start+fb_hold*period+b_trim+b_error}   {edge} {edge} {period/2-edge} {period})
Vclear  gen_clear 0 PULSE(0 {vdd} {clear_at} {edge} {edge} 1 2)

* ------------------------------------------------------------------------------
* Set-up a: symmetric pins
* ------------------------------------------------------------------------------
Xa_src_ref  a_gen_ref a_clk_in vdd_fix 0 clock_source
Xa_src_fb   a_gen_fb  a_clk_fb vdd_fix 0 clock_source

Xa_gate_ref a_clk_in vdd a_ref a_ref_closed vdd 0 clock_gate
Xa_gate_fb  a_clk_fb vdd a_fb  a_fb_closed  vdd 0 clock_gate

* receiver loads as in the analog top
Xa_line        a_ref vdd a_tap0      vdd 0 delay_cell
Xa_line_dummy  a_fb  0   a_dummy_tap vdd 0 delay_cell
Ca_tap0        a_tap0      0 3f
Ca_dummy_tap   a_dummy_tap 0 3f
Ca_divider     a_ref       0 3f
Ca_div_dummy   a_fb        0 3f

Xa_clear gen_clear 0 0 vdd_fix vdd_fix a_clear sky130_fd_sc_hd__buf_2
Xa_det   a_ref a_fb a_clear a_lead a_lag vdd 0 detector
Ca_lead  a_lead 0 2f
Ca_lag   a_lag  0 2f

* ------------------------------------------------------------------------------
* Set-up b: clk_fb from the tree leaf
* ------------------------------------------------------------------------------
Xb_src_ref  b_gen_ref b_clk_in  vdd_fix 0 clock_source
Xb_src_fb   b_gen_fb  b_leaf_in vdd_fix 0 clock_source
Xb_leaf     b_leaf_in b_clk_fb  vdd_fix 0 tree_leaf

Xb_gate_ref b_clk_in vdd b_ref b_ref_closed vdd 0 clock_gate
Xb_gate_fb  b_clk_fb vdd b_fb  b_fb_closed  vdd 0 clock_gate

* receiver loads as in the analog top
Xb_line        b_ref vdd b_tap0      vdd 0 delay_cell
Xb_line_dummy  b_fb  0   b_dummy_tap vdd 0 delay_cell
Cb_tap0        b_tap0      0 3f
Cb_dummy_tap   b_dummy_tap 0 3f
Cb_divider     b_ref       0 3f
Cb_div_dummy   b_fb        0 3f

Xb_clear gen_clear 0 0 vdd_fix vdd_fix b_clear sky130_fd_sc_hd__buf_2
Xb_det   b_ref b_fb b_clear b_lead b_lag vdd 0 detector
Cb_lead  b_lead 0 2f
Cb_lag   b_lag  0 2f

* ------------------------------------------------------------------------------
* Searches and chart
* ------------------------------------------------------------------------------
* Every figure comes from a measure that is checked. A measure that fails
* leaves its sentinel in place, so the run is marked failed and the figures
* that depend on it are not printed.
.control
set num_threads=1
set period_ps = 1250
set failed = 0

* calibration of set-up b
tran 50p 3n
let supply = -1
let b_in = -1
let b_leaf = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran b_in   when v(b_clk_in)=$&half rise=2
meas tran b_leaf when v(b_clk_fb)=$&half rise=2
if (supply lt 1) or (b_in lt 0) or (b_leaf lt 0)
  set failed = 1
  echo "calibration measure failed"
end
let trim = b_in - b_leaf
alterparam b_trim = $&trim
let high = 0.8 * supply
let low = 0.2 * supply
set half = "$&half"
set high = "$&high"
set low = "$&low"
set runs = 1

* dead zone searches, side 1 for lead and -1 for lag
* set-up a bisects (0, 32] ps, set-up b (-24, 24] ps around its trim
foreach side 1 -1
  set a_lo = 0
  set a_hi = 32
  set a_test = 32
  set a_done = 0
  set a_ok = 0
  set b_lo = -24
  set b_hi = 24
  set b_test = 24
  set b_done = 0
  set b_ok = 0
  set busy = 2
  while $busy gt 0
    let a_value = $side * $a_test * 1e-12
    let b_value = $side * $b_test * 1e-12
    alterparam a_error = $&a_value
    alterparam b_error = $&b_value
    reset
    tran 50p 11.8n
    let runs = $runs + 1
    set runs = "$&runs"

*   decisions after eight cycles
    let a_lead_v = -1
    let a_lag_v = -1
    let b_lead_v = -1
    let b_lag_v = -1
    meas tran a_lead_v find v(a_lead) at=11.7n
    meas tran a_lag_v  find v(a_lag)  at=11.7n
    meas tran b_lead_v find v(b_lead) at=11.7n
    meas tran b_lag_v  find v(b_lag)  at=11.7n

*   pin errors of the last cycles
    let a_in = -1
    let a_fb = -1
    let b_in = -1
    let b_fb = -1
    meas tran a_in when v(a_clk_in)=$half rise=8
    meas tran a_fb when v(a_clk_fb)=$half rise=8
    meas tran b_in when v(b_clk_in)=$half rise=8
    meas tran b_fb when v(b_clk_fb)=$half rise=8
    if (a_lead_v lt -0.5) or (a_lag_v lt -0.5) or (b_lead_v lt -0.5) or (b_lag_v lt -0.5)
      set failed = 1
      echo "decision measure failed"
    end
    if (a_in lt 0) or (a_fb lt 0) or (b_in lt 0) or (b_fb lt 0)
      set failed = 1
      echo "pin measure failed"
    end
    let a_pin = (a_fb - a_in) * 1e12
    let b_pin = (b_fb - b_in) * 1e12
    let a_dec = ((a_lead_v gt $high) and (a_lag_v lt $low)) - ((a_lag_v gt $high) and (a_lead_v lt $low))
    let b_dec = ((b_lead_v gt $high) and (b_lag_v lt $low)) - ((b_lag_v gt $high) and (b_lead_v lt $low))
    echo "search side $side: a $&a_pin ps gives $&a_dec, b $&b_pin ps gives $&b_dec"
    set a_dec = "$&a_dec"
    set b_dec = "$&b_dec"

*   bisection of set-up a
    if $a_done eq 0
      if $a_dec eq $side
        set a_hi = $a_test
        set a_ok = 1
        set a_edge = "$&a_pin"
      else
        if $a_test eq $a_hi
          set a_done = 1
        else
          set a_lo = $a_test
        end
      end
      if $a_hi - $a_lo le 1
        set a_done = 1
      end
      let mid = floor(($a_lo + $a_hi) / 2)
      set a_test = "$&mid"
    end

*   bisection of set-up b
    if $b_done eq 0
      if $b_dec eq $side
        set b_hi = $b_test
        set b_ok = 1
        set b_edge = "$&b_pin"
      else
        if $b_test eq $b_hi
          set b_done = 1
        else
          set b_lo = $b_test
        end
      end
      if $b_hi - $b_lo le 1
        set b_done = 1
      end
      let mid = floor(($b_lo + $b_hi) / 2)
      set b_test = "$&mid"
    end
    let busy = 2 - $a_done - $b_done
    set busy = "$&busy"
  end

  if ($a_ok eq 1) and ($b_ok eq 1)
    if $side eq 1
      set dead_lead = $a_edge
      set pin_lead = $b_edge
    else
      set dead_lag = $a_edge
      set pin_lag = $b_edge
    end
  else
    set failed = 1
    echo "side $side: edge not found in its range"
  end
end

* decision chart: sixteen errors over the period, some runs primed by a lone
* first edge (ref held primes lead, fb held primes lag). A primed run is
* cleared one cycle later, because a long pulse still in progress when clear
* toggles is latched again.
set chart_a   = ( 20 -20 60 -60 175 -175 325 -325 )
set chart_b   = ( -100 100 -250 250 -400 400 -480 480 )
set chart_ref = ( 0 1 0 1 0 1 0 0 )
set chart_fb  = ( 0 0 1 0 1 0 1 0 )
set wrong = 0
foreach index 1 2 3 4 5 6 7 8
  let a_value = $chart_a[$index] * 1e-12
  let b_value = $chart_b[$index] * 1e-12
  let clear_at = 1.6e-9 + ($chart_ref[$index] + $chart_fb[$index]) * 1.4e-9
  let t_read = clear_at + 5 * $period_ps * 1e-12
  let t_stop = t_read + 20e-12
  alterparam a_error = $&a_value
  alterparam b_error = $&b_value
  alterparam ref_hold = $chart_ref[$index]
  alterparam fb_hold = $chart_fb[$index]
  alterparam clear_at = $&clear_at
  set t_read = "$&t_read"
  set t_stop = "$&t_stop"
  reset
  tran 50p $t_stop
  let runs = $runs + 1
  set runs = "$&runs"
  let a_lead_v = -1
  let a_lag_v = -1
  let b_lead_v = -1
  let b_lag_v = -1
  meas tran a_lead_v find v(a_lead) at=$t_read
  meas tran a_lag_v  find v(a_lag)  at=$t_read
  meas tran b_lead_v find v(b_lead) at=$t_read
  meas tran b_lag_v  find v(b_lag)  at=$t_read
  if (a_lead_v lt -0.5) or (a_lag_v lt -0.5) or (b_lead_v lt -0.5) or (b_lag_v lt -0.5)
    set failed = 1
    echo "chart measure failed"
  end
  let a_dec = ((a_lead_v gt $high) and (a_lag_v lt $low)) - ((a_lag_v gt $high) and (a_lead_v lt $low))
  let b_dec = ((b_lead_v gt $high) and (b_lag_v lt $low)) - ((b_lag_v gt $high) and (b_lead_v lt $low))
  let a_want = ($chart_a[$index] gt 0) - ($chart_a[$index] lt 0)
  let b_want = ($chart_b[$index] gt 0) - ($chart_b[$index] lt 0)
  let wrong = $wrong + (a_dec ne a_want) + (b_dec ne b_want)
  set wrong = "$&wrong"
  echo "chart: a $chart_a[$index] ps gives $&a_dec, b $chart_b[$index] ps gives $&b_dec"
end

* figures
echo "runs $runs"
if $failed eq 0
  let dead_zone_lead_ps = $dead_lead
  let dead_zone_lag_ps = abs($dead_lag)
  let dead_zone_ps = dead_zone_lead_ps
  if dead_zone_lag_ps gt dead_zone_lead_ps
    let dead_zone_ps = dead_zone_lag_ps
  end
  let pin_lead_ps = $pin_lead
  let pin_lag_ps = $pin_lag
  let offset_ps = (pin_lead_ps + pin_lag_ps) / 2
  echo "dead_zone_ps = $&dead_zone_ps"
  echo "dead_zone_lead_ps = $&dead_zone_lead_ps"
  echo "dead_zone_lag_ps = $&dead_zone_lag_ps"
  echo "offset_ps = $&offset_ps"
  echo "pin_lead_ps = $&pin_lead_ps"
  echo "pin_lag_ps = $&pin_lag_ps"
  echo "chart_errors = $wrong"
else
  echo "a measure or search failed, no figures"
end
.endc

.end
