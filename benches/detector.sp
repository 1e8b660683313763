Aegdel detector bench: dead zone, pin offset and decision chart at 800 MHz
* ------------------------------------------------------------------------------
* detector.sp    Dead zone, pin offset and decision chart
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Every run sets its errors and holds by altering these sources, so the deck
* is parsed once. Set-up a drives both pins through identical clock sources.
* Set-up b drives clk_fb through the tree's last stage and leaf, so its
* offset is referred to the pins. The real divider, clocked by set-up a's
* reference receiver, drives a clkbuf_4 as the logic's clock, and a kit flop
* in each set-up toggles the detector's clear on each rising edge, as the
* logic's decision synchroniser does. Lead and lag are read at each rising
* edge of the divided clock. Both set-ups' reference pins carry the same
* edges, so one divider serves both.
.param period     = 1.25n
.param edge       = 40p
.param start      = 0.6n

Vfix   vdd_fix 0 {vdd}
Vdd    vdd     0 {vdd}

Va_ref  a_gen_ref 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Va_fb   a_gen_fb  0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vb_ref  b_gen_ref 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vb_fb   b_gen_fb  0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vreset  reset_b   0 PULSE(0 {vdd} 0.2n {edge} {edge} 1 2)

* mismatch switch of the kit, read by the control block
Vmismatch mismatch_on 0 {MC_MM_SWITCH}

* ------------------------------------------------------------------------------
* Set-up a: symmetric pins
* ------------------------------------------------------------------------------
Xa_src_ref  a_gen_ref a_clk_in vdd_fix 0 clock_source
Xa_src_fb   a_gen_fb  a_clk_fb vdd_fix 0 clock_source

Xa_gate_ref a_clk_in vdd a_ref a_ref_closed vdd 0 clock_gate
Xa_gate_fb  a_clk_fb vdd a_fb  a_fb_closed  vdd 0 clock_gate

* receiver loads: the line's first cell and the divider, each with its dummy;
* the dummy divider is held, so its input stage alone moves
Xa_line        a_ref vdd a_tap0      vdd 0 delay_cell
Xa_line_dummy  a_fb  0   a_dummy_tap vdd 0 delay_cell
Xa_divider     a_ref a_ref_closed clk_div vdd 0 divider
Xa_div_dummy   a_fb  vdd 0 divider_input
Ca_tap0        a_tap0      0 3f
Ca_dummy_tap   a_dummy_tap 0 3f

* logic clock, and the clear toggle of each set-up on its edges
Xclock    clk_div 0 0 vdd_fix vdd_fix clk_logic sky130_fd_sc_hd__clkbuf_4
Cclk_div  clk_div 0 10f
Xa_toggle clk_logic a_clear_b reset_b 0 0 vdd_fix vdd_fix a_clear a_clear_b sky130_fd_sc_hd__dfrbp_1
Xb_toggle clk_logic b_clear_b reset_b 0 0 vdd_fix vdd_fix b_clear b_clear_b sky130_fd_sc_hd__dfrbp_1

Xa_det   a_ref a_fb a_clear a_ref_closed a_lead a_lag vdd 0 detector
Xa_load_lead a_lead 0 0 vdd_fix vdd_fix a_lead_load sky130_fd_sc_hd__buf_2
Xa_load_lag  a_lag  0 0 vdd_fix vdd_fix a_lag_load  sky130_fd_sc_hd__buf_2
Ca_lead  a_lead 0 5f
Ca_lag   a_lag  0 5f

* ------------------------------------------------------------------------------
* Set-up b: clk_fb from the tree leaf
* ------------------------------------------------------------------------------
Xb_src_ref  b_gen_ref b_clk_in  vdd_fix 0 clock_source
Xb_src_fb   b_gen_fb  b_leaf_in vdd_fix 0 clock_source
Xb_leaf     b_leaf_in b_clk_fb  vdd_fix 0 tree_leaf

Xb_gate_ref b_clk_in vdd b_ref b_ref_closed vdd 0 clock_gate
Xb_gate_fb  b_clk_fb vdd b_fb  b_fb_closed  vdd 0 clock_gate

* receiver loads: the line's first cell and the divider's input stage on both
* pins, since set-up a's divider clocks both set-ups
Xb_line        b_ref vdd b_tap0      vdd 0 delay_cell
Xb_line_dummy  b_fb  0   b_dummy_tap vdd 0 delay_cell
Xb_divider     b_ref vdd 0 divider_input
Xb_div_dummy   b_fb  vdd 0 divider_input
Cb_tap0        b_tap0      0 3f
Cb_dummy_tap   b_dummy_tap 0 3f

Xb_det   b_ref b_fb b_clear b_ref_closed b_lead b_lag vdd 0 detector
Xb_load_lead b_lead 0 0 vdd_fix vdd_fix b_lead_load sky130_fd_sc_hd__buf_2
Xb_load_lag  b_lag  0 0 vdd_fix vdd_fix b_lag_load  sky130_fd_sc_hd__buf_2
Cb_lead  b_lead 0 5f
Cb_lag   b_lag  0 5f

* ------------------------------------------------------------------------------
* Searches and chart
* ------------------------------------------------------------------------------
* Every figure comes from a checked measure. A failed measure leaves its
* sentinel in place, so the run is marked failed and no figures are printed.
* Each run is read as the logic reads it: lead and lag are sampled at the
* second, third and fourth rising edges of the divided clock, each of which
* holds the decisions of the divided cycle since the toggle of the edge
* before, and the run decides a side only when all three reads are that
* side at full swing. The time step is held to 10 ps, where halving it moves
* each decision edge by under 0.5 ps (20 ps moved them by 1 ps). KLU cuts
* the run time by about a third.
.control
set num_threads=1
option klu
set failed = 0
set unbounded = 0
set per = 1.25e-9
set edg = 40e-12
set width = 5.85e-10
set first = 0.6e-9

* only the nodes that the measures read are kept
save v(vdd) v(mismatch_on) v(clk_div) v(a_lead) v(a_lag) v(b_lead) v(b_lag)
save v(a_clk_in) v(a_clk_fb) v(b_clk_in) v(b_clk_fb) v(a_ref) v(a_fb) v(b_ref) v(b_fb)

* calibration: leaf trim, receiver skews and the divided clock's first edge
tran 10p 13n
let supply = -1
let t_a_in = -1
let t_a_fb = -1
let t_b_in = -1
let t_b_fb = -1
let t_a_ref_int = -1
let t_a_fb_int = -1
let t_b_ref_int = -1
let t_b_fb_int = -1
let t_clock = -1
meas tran supply find v(vdd) at=1n
let mismatch = -1
meas tran mismatch find v(mismatch_on) at=1n
let half = supply / 2
meas tran t_a_in      when v(a_clk_in)=$&half rise=2
meas tran t_a_fb      when v(a_clk_fb)=$&half rise=2
meas tran t_b_in      when v(b_clk_in)=$&half rise=2
meas tran t_b_fb      when v(b_clk_fb)=$&half rise=2
meas tran t_a_ref_int when v(a_ref)=$&half rise=2
meas tran t_a_fb_int  when v(a_fb)=$&half rise=2
meas tran t_b_ref_int when v(b_ref)=$&half rise=2
meas tran t_b_fb_int  when v(b_fb)=$&half rise=2
meas tran t_clock     when v(clk_div)=$&half rise=1
if (supply lt 1) or (mismatch lt 0) or (t_a_in lt 0) or (t_a_fb lt 0) or (t_b_in lt 0) or (t_b_fb lt 0)
  set failed = 1
  echo "calibration measure failed"
end
if (t_a_ref_int lt 0) or (t_a_fb_int lt 0) or (t_b_ref_int lt 0) or (t_b_fb_int lt 0) or (t_clock lt 0)
  set failed = 1
  echo "calibration measure failed"
end
let trim = t_b_in - t_b_fb
let a_skew = (t_a_fb_int - t_a_ref_int) - (t_a_fb - t_a_in)
let b_skew = (t_b_fb_int - t_b_ref_int) - (t_b_fb - t_b_in)
let shift = floor((a_skew - b_skew) * 1e12 + 0.5)
let high = 0.8 * supply
let low = 0.2 * supply
let t_end = t_clock + 24 * $per + 100e-12
echo "calibration: trim $&trim s, set-up b shifted $&shift ps from set-up a, first divided clock edge $&t_clock s"
set supply = "$&supply"
set half = "$&half"
set high = "$&high"
set low = "$&low"
set trim = "$&trim"
set shift = "$&shift"
set mismatch = "$&mismatch"
set t_end = "$&t_end"
set runs = 1
destroy all

* dead zone searches, side 1 for lead and -1 for lag
* Each side first tries an error of 40 ps on its own side, which must decide
* it, so a zone that opens again beyond its edge has no edge. Each set-up
* then steps 4 ps from its start until the decision turns, and bisects to
* 1 ps. Set-up b starts at the same error inside the detector as set-up a.
* The lag search starts 12 ps, the zone's width at tt, below the lead edge
* found, because mismatch moves the zone's centre far more than its width.
set a_start = 7
let start_b = 7 + $shift
set b_start = "$&start_b"
let outer_b = 40 + $shift
set b_outer = "$&outer_b"
foreach side 1 -1
  set a_test = 40
  set b_test = $b_outer
  set a_first = 1
  set b_first = 1
  set a_lo = -99
  set a_hi = 99
  set b_lo = -99
  set b_hi = 99
  set a_done = 0
  set b_done = 0
  set a_edge = 0
  set b_edge = 0
  set busy = 1
  while $busy eq 1
    let a_delay = $first + $side * $a_test * 1e-12
    let b_delay = $first + $trim + $side * $b_test * 1e-12
    alter @va_ref[pulse] = [ 0 $supply $first $edg $edg $width $per ]
    alter @vb_ref[pulse] = [ 0 $supply $first $edg $edg $width $per ]
    alter @va_fb[pulse]  = [ 0 $supply $&a_delay $edg $edg $width $per ]
    alter @vb_fb[pulse]  = [ 0 $supply $&b_delay $edg $edg $width $per ]
    tran 10p $t_end
    let runs = $runs + 1
    set runs = "$&runs"

*   decisions at the logic clock's edges
    foreach setup a b
      set reads = ""
      set run_dec = 2
      foreach nth 2 3 4
        let t_at = -1
        meas tran t_at when v(clk_div)=$half rise=$nth
        set t_at = "$&t_at"
        let lead_v = -1
        let lag_v = -1
        meas tran lead_v find v({$setup}_lead) at=$t_at
        meas tran lag_v  find v({$setup}_lag)  at=$t_at
        if (lead_v lt -0.5) or (lag_v lt -0.5)
          set failed = 1
          echo "decision measure failed"
        end
        let dec = ((lead_v gt $high) and (lag_v lt $low)) - ((lag_v gt $high) and (lead_v lt $low))
        set reads = "$reads $&dec"
        if $run_dec eq 2
          set run_dec = "$&dec"
        end
        if $run_dec ne $&dec
          set run_dec = 0
        end
      end
      set {$setup}_dec = $run_dec
      set {$setup}_reads = "$reads"
    end

*   pin errors of the last cycles
    let t_a_in = -1
    let t_a_fb = -1
    let t_b_in = -1
    let t_b_fb = -1
    meas tran t_a_in when v(a_clk_in)=$half rise=4
    meas tran t_a_fb when v(a_clk_fb)=$half rise=4
    meas tran t_b_in when v(b_clk_in)=$half rise=4
    meas tran t_b_fb when v(b_clk_fb)=$half rise=4
    if (t_a_in lt 0) or (t_a_fb lt 0) or (t_b_in lt 0) or (t_b_fb lt 0)
      set failed = 1
      echo "pin measure failed"
    end
    let a_pin = (t_a_fb - t_a_in) * 1e12
    let b_pin = (t_b_fb - t_b_in) * 1e12
    echo "search side $side: a $&a_pin ps gives $a_dec (reads$a_reads), b $&b_pin ps gives $b_dec (reads$b_reads)"

*   set-up a
    if $a_done eq 0
      if $a_dec eq $side
        set a_hi = $a_test
        set a_edge = "$&a_pin"
      else
        set a_lo = $a_test
      end
      let next = floor(($a_lo + $a_hi) / 2)
      if $a_lo eq -99
        let next = $a_hi - 4
      end
      if $a_hi eq 99
        let next = $a_lo + 4
      end
      if $a_first eq 1
        set a_first = 0
        let next = $a_start
        if $a_dec ne $side
          set a_done = 3
          echo "side $side: set-up a does not decide its side at its outer error"
        end
      end
      set a_test = "$&next"
      let gap = $a_hi - $a_lo
      if gap le 1
        set a_done = 1
      end
      if abs(next) gt 30
        set a_done = 2
      end
    end

*   set-up b
    if $b_done eq 0
      if $b_dec eq $side
        set b_hi = $b_test
        set b_edge = "$&b_pin"
      else
        set b_lo = $b_test
      end
      let next = floor(($b_lo + $b_hi) / 2)
      if $b_lo eq -99
        let next = $b_hi - 4
      end
      if $b_hi eq 99
        let next = $b_lo + 4
      end
      if $b_first eq 1
        set b_first = 0
        let next = $b_start
        if $b_dec ne $side
          set b_done = 3
          echo "side $side: set-up b does not decide its side at its outer error"
        end
      end
      set b_test = "$&next"
      let gap = $b_hi - $b_lo
      if gap le 1
        set b_done = 1
      end
      if abs(next) gt 40
        set b_done = 2
      end
    end
    if ($a_done ne 0) and ($b_done ne 0)
      set busy = 0
    end
    destroy all
  end

  if ($a_done eq 1) and ($b_done eq 1)
    if $side eq 1
      set dead_lead = $a_edge
      set pin_lead = $b_edge
      let next_a = 12 - $a_hi
      let next_b = 12 - $b_hi
      set a_start = "$&next_a"
      set b_start = "$&next_b"
    else
      set dead_lag = $a_edge
      set pin_lag = $b_edge
    end
  else
    set unbounded = 1
    echo "side $side: edge not found in its range"
  end
end

* decision chart over the period
* Every chart run starts with one input held for a period, so its partner's
* lone first edge primes the latches (ref held primes lead, fb held primes
* lag) before the first toggle of the clear. The mismatch samples skip the
* chart, which judges the decision's sign far from the zone, and measure the
* two edges alone. The last run's errors wrap: an edge of clk_fb 800 ps after
* clk_in is 450 ps early and must read lag, and one 800 ps before it must read
* lead. The long latches decide them.
set chart_a      = ( -20 20 325 800 )
set chart_b      = ( 480 -480 -175 -800 )
set chart_a_want = ( -1 1 1 -1 )
set chart_b_want = ( 1 -1 -1 1 )
set chart_ref    = ( 1 0 0 1 )
set chart_fb     = ( 0 1 1 0 )
set wrong = 0
set chart = 1
if $mismatch gt 0.5
  set chart = 0
end
if $chart eq 1
foreach index 1 2 3 4
  let ref_delay = $first + $chart_ref[$index] * $per
  let a_delay = $first + $chart_fb[$index] * $per + $chart_a[$index] * 1e-12
  let b_delay = $first + $chart_fb[$index] * $per + $trim + $chart_b[$index] * 1e-12
  let a_delay = a_delay + (a_delay lt $first - $per / 2) * $per
  let b_delay = b_delay + (b_delay lt $first - $per / 2) * $per
  let t_stop = $t_end + $chart_ref[$index] * $per
  alter @va_ref[pulse] = [ 0 $supply $&ref_delay $edg $edg $width $per ]
  alter @vb_ref[pulse] = [ 0 $supply $&ref_delay $edg $edg $width $per ]
  alter @va_fb[pulse]  = [ 0 $supply $&a_delay $edg $edg $width $per ]
  alter @vb_fb[pulse]  = [ 0 $supply $&b_delay $edg $edg $width $per ]
  tran 10p $&t_stop
  let runs = $runs + 1
  set runs = "$&runs"
  set a_want = $chart_a_want[$index]
  set b_want = $chart_b_want[$index]
  set wants = ( $a_want $b_want )
  set setups = ( a b )
  foreach si 1 2
    set setup = $setups[$si]
    set want = $wants[$si]
    set reads = ""
    set misread = 0
    foreach nth 2 3 4
      let t_at = -1
      meas tran t_at when v(clk_div)=$half rise=$nth
      set t_at = "$&t_at"
      let lead_v = -1
      let lag_v = -1
      meas tran lead_v find v({$setup}_lead) at=$t_at
      meas tran lag_v  find v({$setup}_lag)  at=$t_at
      if (lead_v lt -0.5) or (lag_v lt -0.5)
        set failed = 1
        echo "chart measure failed"
      end
      let dec = ((lead_v gt $high) and (lag_v lt $low)) - ((lag_v gt $high) and (lead_v lt $low))
      set reads = "$reads $&dec"
      if $&dec ne $want
        set misread = 1
      end
    end
    let wrong = $wrong + $misread
    set wrong = "$&wrong"
    set {$setup}_reads = "$reads"
  end
  echo "chart: a $chart_a[$index] ps reads$a_reads (wants $a_want), b $chart_b[$index] ps reads$b_reads (wants $b_want)"
  destroy all
end
end

* figures
* A side without an edge leaves the zone unbounded, so the zone and pin
* figures are not printed and their rows fail; the chart is still printed.
echo "runs $runs"
if ($failed eq 0) and ($unbounded eq 0)
  let dead_zone_lead_ps = abs($dead_lead)
  let dead_zone_lag_ps = abs($dead_lag)
  let dead_zone_ps = dead_zone_lead_ps
  if dead_zone_lag_ps gt dead_zone_ps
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
end
if $unbounded eq 1
  echo "a side has no edge, so the dead zone is unbounded and has no figure"
end
if $failed eq 0
  if $chart eq 1
    echo "chart_errors = $wrong"
  else
    echo "chart not run under mismatch"
  end
else
  echo "a measure failed, no figures"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
