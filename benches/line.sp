Aegdel line bench: coarse range and fine sweep at 800 MHz
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/circuits/tap_select.spice
.include $ROOT/circuits/fine_stage.spice
.include $ROOT/circuits/aegdel_analog.spice
.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period     = 1.25n
.param edge       = 30p
.param step       = {4*period}   $ one fine code a step: capture takes up to three periods, a fourth keeps the next change clear of it
.param launch     = 1.25n        $ code bus and load toggle phase, any phase being safe with four periods a step
.param move       = 26.25n       $ trees from taps 62 and 63 to taps 0 and 1, odd to even
.param sweep      = 36.25n       $ code 32 until sweep + step

* ------------------------------------------------------------------------------
* Supplies, clock source, IP and clock tree
* ------------------------------------------------------------------------------
* The line runs behind the input receiver, whose duty cycle sets the window
* in which both trees are low.
Vdd     vdd     0 {vdd}
Vfix    vdd_fix 0 {vdd}
Vss     vss     0 0
Vgen    gen     0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Xsource gen clk_in vdd_fix vss clock_source
Xtree   clk_out clk_fb vdd_fix vss clock_tree

Xip clk_in clk_fb clk_out gate_en pd_clear
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5
+ lead lag clk_div closed vdd vss
+ aegdel_analog

* The gate opens before the first edge. Its flops' master nodes float while
* clk_in is low, so they start at the level the high enable writes.
.ic v(xip.xgate_in.xsync1.master)={vdd} v(xip.xgate_in.xsync2.master)={vdd}
.ic v(xip.xgate_fb.xsync1.master)={vdd} v(xip.xgate_fb.xsync2.master)={vdd}

* logic pins, through the logic's kit buffers
Xd_gate_en  vdd_fix 0 0 vdd_fix vdd_fix gate_en  sky130_fd_sc_hd__buf_2
Xd_pd_clear 0       0 0 vdd_fix vdd_fix pd_clear sky130_fd_sc_hd__buf_2
Xload_lead  lead    0 0 vdd_fix vdd_fix lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     0 0 vdd_fix vdd_fix lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div 0 0 vdd_fix vdd_fix clock_load sky130_fd_sc_hd__clkbuf_2
Cwire_lead  lead    0  5f
Cwire_lag   lag     0  5f
Cwire_clock clk_div 0  10f

* ------------------------------------------------------------------------------
* Codes, through kit buffers as the logic drives them
* ------------------------------------------------------------------------------
* The odd tree starts on tap 63 and is selected, with the even tree idle on
* tap 62, so the far end is timed at clk_out. At move both trees step to
* taps 0 and 1, adjacent as every move leaves them, and the even tree is
* selected; tap 0 then carries the fine sweep with the odd tree idle on tap 1.
Veven0  even_source0  0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Veven1  even_source1  0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Veven2  even_source2  0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Veven3  even_source3  0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Veven4  even_source4  0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vodd0   odd_source0   0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vodd1   odd_source1   0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vodd2   odd_source2   0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vodd3   odd_source3   0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vodd4   odd_source4   0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Vuse    use_source    0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
Xeven0  even_source0  vss vss vdd vdd even0    sky130_fd_sc_hd__buf_2
Xeven1  even_source1  vss vss vdd vdd even1    sky130_fd_sc_hd__buf_2
Xeven2  even_source2  vss vss vdd vdd even2    sky130_fd_sc_hd__buf_2
Xeven3  even_source3  vss vss vdd vdd even3    sky130_fd_sc_hd__buf_2
Xeven4  even_source4  vss vss vdd vdd even4    sky130_fd_sc_hd__buf_2
Xodd0   odd_source0   vss vss vdd vdd odd0     sky130_fd_sc_hd__buf_2
Xodd1   odd_source1   vss vss vdd vdd odd1     sky130_fd_sc_hd__buf_2
Xodd2   odd_source2   vss vss vdd vdd odd2     sky130_fd_sc_hd__buf_2
Xodd3   odd_source3   vss vss vdd vdd odd3     sky130_fd_sc_hd__buf_2
Xodd4   odd_source4   vss vss vdd vdd odd4     sky130_fd_sc_hd__buf_2
Xuse    use_source    vss vss vdd vdd use_odd  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Fine code, every code from 32 down to 0
* ------------------------------------------------------------------------------
* Code 31 - n holds from sweep + (n + 1)*step, a plain binary count down on
* bits 0 to 4, and bit 5 is set for code 32 alone. The load toggle flips with
* every step from launch on, so the synchroniser leaves its power-up state,
* the select is captured at both ends of the line and every code is captured
* once. Bit 4 would restart the count at sweep + 33*step, after the last edge
* timed.
Vfine0  fine_source0  0 pulse({vdd} 0 {sweep+2*step}  {edge} {edge} {step-edge}    {2*step})
Vfine1  fine_source1  0 pulse({vdd} 0 {sweep+3*step}  {edge} {edge} {2*step-edge}  {4*step})
Vfine2  fine_source2  0 pulse({vdd} 0 {sweep+5*step}  {edge} {edge} {4*step-edge}  {8*step})
Vfine3  fine_source3  0 pulse({vdd} 0 {sweep+9*step}  {edge} {edge} {8*step-edge}  {16*step})
Vfine4  fine_source4  0 pulse({vdd} 0 {sweep+17*step} {edge} {edge} {16*step-edge} {32*step})
Vfine5  fine_source5  0 pwl(0 {vdd} {sweep+step} {vdd} {sweep+step+edge} 0)
Vload   load_source   0 pulse(0 {vdd} {launch} {edge} {edge} {step-edge} {2*step})
Xfine0  fine_source0  vss vss vdd vdd fine0    sky130_fd_sc_hd__buf_2
Xfine1  fine_source1  vss vss vdd vdd fine1    sky130_fd_sc_hd__buf_2
Xfine2  fine_source2  vss vss vdd vdd fine2    sky130_fd_sc_hd__buf_2
Xfine3  fine_source3  vss vss vdd vdd fine3    sky130_fd_sc_hd__buf_2
Xfine4  fine_source4  vss vss vdd vdd fine4    sky130_fd_sc_hd__buf_2
Xfine5  fine_source5  vss vss vdd vdd fine5    sky130_fd_sc_hd__buf_2
Xload   load_source   vss vss vdd vdd load     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* KLU takes half the run time of the default solver on this deck. At 12.5 ps
* the coarse and fine steps move by under 0.5 ps when the step is halved, and
* at 25 ps the fine step at ss does not. Delays summed over many cells (the
* range, the delay at each tap over tap 0 and the tap-0 delay) still move at
* 12.5 ps, so the second clk_in edge through all 64 taps is also run at
* 6.25 ps, and those sums are taken as d12 + 4/3 (d6 - d12): the trapezoidal
* rule's error goes as the step squared (design notes, time-step
* convergence). The paths from a tap node to clk_out are short and are timed
* at 12.5 ps alone.
.control
set num_threads=1
option klu

* sums over many cells at 6.25 ps, up to 12.6 ns
tran 6.25p 12.6n
set short_plot = $curplot
let half = v(vdd)[0]/2
let short_clk = -1
meas tran short_clk when v(clk_in)=$&half rise=2
let short_tap = vector(64)
let k = 0
while k lt 64
  let edge_at = -1
  meas tran edge_at when v(xip.tap$&k)=$&half rise=2
  let short_tap[k] = edge_at
  let k = k + 1
end

* everything at 12.5 ps, with the 6.25 ps measures copied into its plot
tran 12.5p 205.5n
let short_taps = {$short_plot}.short_tap
let short_clk_at = {$short_plot}.short_clk

let half = v(vdd)[0]/2
let period = 1.25e-9
let step = 4*period
let move = 26.25e-9
let sweep = 36.25e-9

* clk_in reference edge
let clk_at = -1
meas tran clk_at when v(clk_in)=$&half rise=2

* coarse steps at the tap nodes
let tap_at = vector(64)
let k = 0
while k lt 64
  let edge_at = -1
  meas tran edge_at when v(xip.tap$&k)=$&half rise=2
  let tap_at[k] = edge_at
  let k = k + 1
end
let steps = tap_at[1,63] - tap_at[0,62]

* tap 63 to clk_out, odd tree selected
* Timed on the first tap-63 edge after two load toggles have been seen,
* well before the move. The tree's edge is sought 0.1 ns after the tap's
* and clk_out's 0.4 ns after the tree's, below each path's delay at every
* corner (the tree takes 0.29 ns at ff).
let far_tap = -1
let far_tree = -1
let far_out = -1
let from = move - 6*period
meas tran far_tap when v(xip.tap63)=$&half rise=1 td=$&from
if far_tap gt 0
  let after = far_tap + 0.1e-9
  meas tran far_tree when v(xip.xselect.odd_out)=$&half rise=1 td=$&after
end
let far_pick = -1
if far_tree gt 0
  let after = far_tree + 0.4e-9
  meas tran far_out when v(clk_out)=$&half rise=1 td=$&after
  meas tran far_pick find v(xip.xselect.pick_odd) at=$&far_tree
end

* tap 0 to its tree output, even tree selected, before the sweep
let near_tap = -1
let near_tree = -1
let near_pick = -1
let from = sweep - 2*period
meas tran near_tap when v(xip.tap0)=$&half rise=1 td=$&from
if near_tap gt 0
  let after = near_tap + 0.1e-9
  meas tran near_tree when v(xip.xselect.even_out)=$&half rise=1 td=$&after
end
if near_tree gt 0
  meas tran near_pick find v(xip.xselect.pick_odd) at=$&near_tree
end

* The select register's power-up state is arbitrary, so both ends count only
* when it held the odd tree at the far end and the even tree at the near one.
let select_taken = 0
if far_pick gt half and near_pick gt -0.5 and near_pick lt half
  let select_taken = 1
else
  echo "line bench: the select register did not take the odd tree and then the even tree"
end

* fine sweep on tap 0
* Code 32 - k is launched at sweep + k*step and captured two or three
* retiming edges later. It is timed from the even tree's rise that follows
* sweep + k*step + 4.5 periods to the clk_out rise it causes. That path is
* longer than a period at ss, so the rise is sought from 0.4 ns after the
* tree's, below the path's delay at every corner. The six held bits must
* show the code at that tree edge, or the code counts as not taken.
let fine_at = vector(33)
let fine_failed = 0
let untaken = 0
let k = 0
while k lt 33
  let tree_at = -1
  let edge_at = -1
  let from = sweep + k*step + 4.5*period
  meas tran tree_at when v(xip.xselect.even_out)=$&half rise=1 td=$&from
  if tree_at gt 0
    let after = tree_at + 0.4e-9
    meas tran edge_at when v(clk_out)=$&half rise=1 td=$&after
    let code = 32 - k
    let b = 0
    let weight = 1
    let wrong = 0
    while b lt 6
      let want = floor(code/weight) - 2*floor(code/(2*weight))
      if code eq 32
        let want = 1
      end
      let level = -1
      meas tran level find v(xip.xfine.held$&b) at=$&tree_at
      if (level gt half and want lt 0.5) or (level lt half and want gt 0.5)
        let wrong = 1
      end
      let b = b + 1
      let weight = 2*weight
    end
    if wrong gt 0
      let untaken = untaken + 1
    end
  end
  if tree_at lt 0 or edge_at lt 0
    let fine_failed = fine_failed + 1
  end
  let fine_at[k] = edge_at - tree_at
  let k = k + 1
end
let fine_steps = fine_at[0,31] - fine_at[1,32]

* capture against the retiming edge, every code of the sweep
* The launching edge is the retiming rise that moves the second synchroniser
* flop, and the gated register clocks fire on the next one. Lead is that next
* edge less capture's rise, negative when capture comes after it.
let lead_min = 1
let peak_min = 10
let capture_failed = 0
let k = 0
while k lt 33
  let moved_at = -1
  let launch_at = -1
  let next_at = -1
  let capture_at = -1
  let fine_peak = -1
  let select_peak = -1
  let from = sweep + k*step
  meas tran moved_at when v(xip.xselect.loaded2)=$&half cross=1 td=$&from
  if moved_at gt 0
    let before = moved_at - period
    meas tran launch_at when v(xip.retime)=$&half rise=1 td=$&before
  end
  if launch_at gt 0
    meas tran capture_at when v(xip.capture)=$&half rise=1 td=$&launch_at
    let after = launch_at + period/2
    meas tran next_at when v(xip.retime)=$&half rise=1 td=$&after
  end
  if next_at gt 0
    let from = next_at - 0.1*period
    let until = next_at + 0.6*period
    meas tran fine_peak max v(xip.xfine.clock) from=$&from to=$&until
    meas tran select_peak max v(xip.xselect.select_clock) from=$&from to=$&until
  end
  if capture_at lt 0 or next_at lt 0 or fine_peak lt 0 or select_peak lt 0
    let capture_failed = capture_failed + 1
  else
    let lead = next_at - capture_at
    if lead lt lead_min
      let lead_min = lead
    end
    if fine_peak lt peak_min
      let peak_min = fine_peak
    end
    if select_peak lt peak_min
      let peak_min = select_peak
    end
  end
  let k = k + 1
end

* landing of the select and of the fine gate lines
* The select must change while both delayed tree outputs at the 2:1 are low,
* and the gate lines while the fine node is high. Each is timed from the
* last fall (rise) before it and to the rise (fall) that ends that phase,
* negative when the phase ended before it.
let select_at = -1
meas tran select_at when v(xip.xselect.pick_even)=$&half rise=1 td=$&move
let select_open = -1
let select_close = -1
if select_at gt 0
  let before = select_at - period
  let even_fall = -1
  let odd_fall = -1
  let even_rise = -1
  let odd_rise = -1
  meas tran even_fall when v(xip.xselect.even_late)=$&half fall=1 td=$&before
  meas tran odd_fall when v(xip.xselect.odd_late)=$&half fall=1 td=$&before
  meas tran even_rise when v(xip.xselect.even_late)=$&half rise=1 td=$&even_fall
  meas tran odd_rise when v(xip.xselect.odd_late)=$&half rise=1 td=$&odd_fall
  let opened = even_fall
  if odd_fall gt opened
    let opened = odd_fall
  end
  let closed = even_rise
  if odd_rise lt closed
    let closed = odd_rise
  end
  let select_open = (select_at - opened)*1e12
  let select_close = (closed - select_at)*1e12
end
let line_open = 1
let line_close = 1
let k = 2
while k lt 33
  let from = sweep + k*step
  let lands_at = -1
  meas tran lands_at when v(xip.xfine.on0)=$&half cross=1 td=$&from
  if lands_at gt 0
    let before = lands_at - period
    let node_rise = -1
    let node_fall = -1
    meas tran node_rise when v(xip.fine_out)=$&half rise=1 td=$&before
    meas tran node_fall when v(xip.fine_out)=$&half fall=1 td=$&node_rise
    if lands_at - node_rise lt line_open
      let line_open = lands_at - node_rise
    end
    if node_fall - lands_at lt line_close
      let line_close = node_fall - lands_at
    end
  end
  let k = k + 1
end

* code launch against the retiming edges
let launch_at = sweep + step
let retime_before = -1
let retime_after = -1
let from = launch_at - period
meas tran retime_before when v(xip.retime)=$&half rise=1 td=$&from
meas tran retime_after when v(xip.retime)=$&half rise=1 td=$&launch_at

* retiming pulse width, tap 0 with tap 1 idle
let retime_rise = -1
let retime_fall = -1
let from = sweep
meas tran retime_rise when v(xip.retime)=$&half rise=1 td=$&from
if retime_rise gt 0
  meas tran retime_fall when v(xip.retime)=$&half fall=1 td=$&retime_rise
end

* tree-side and output high times, tap 0 at code 32
let line_rise = -1
let line_fall = -1
let out_rise = -1
let out_fall = -1
let from = sweep + 4.5*period
meas tran line_rise when v(xip.line_out)=$&half rise=1 td=$&from
if line_rise gt 0
  meas tran line_fall when v(xip.line_out)=$&half fall=1 td=$&line_rise
  meas tran out_rise when v(clk_out)=$&half rise=1 td=$&line_rise
end
if out_rise gt 0
  meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
end

* fine node swing and plate lag, code 32
* The node's level as line_out turns shows whether the loaded half period
* completes. Unit 31's plate follows the node through its gate.
let node_top = -1
let node_bottom = -1
let node_at = -1
let plate_at = -1
if line_rise gt 0 and line_fall gt 0
  meas tran node_top find v(xip.fine_out) at=$&line_rise
  meas tran node_bottom find v(xip.fine_out) at=$&line_fall
  meas tran node_at when v(xip.fine_out)=$&half fall=1 td=$&line_rise
  meas tran plate_at when v(xip.xfine.plate31)=$&half fall=1 td=$&line_rise
end

* figures
* Each figure is printed only when every measure it rests on succeeded. A
* sum over many cells is printed extrapolated from 12.5 and 6.25 ps.
let short_ok = 0
if vecmin(short_taps) gt 0 and short_clk_at gt 0
  let short_ok = 1
else
  echo "line bench: an edge of the 6.25 ps run is missing"
end
if vecmin(tap_at) gt 0
  let step_max = vecmax(steps)*1e12
  let step_min = vecmin(steps)*1e12
  echo "coarse_step_max_ps = $&step_max"
  echo "coarse_step_min_ps = $&step_min"

  * coarse curve, delay at each tap over tap 0, extrapolated
  if short_ok gt 0
    let k = 0
    while k lt 64
      let coarse12 = tap_at[k] - tap_at[0]
      let coarse6 = short_taps[k] - short_taps[0]
      let added = (coarse12 + 4/3*(coarse6 - coarse12))*1e12
      echo "coarse_delay_ps_$&k = $&added"
      let k = k + 1
    end
  end
else
  echo "line bench: a tap edge is missing"
end
if untaken gt 0
  echo "line bench: $&untaken of 33 fine codes not held at their timed edge"
end
if fine_failed eq 0 and untaken eq 0
  let fine_range = (fine_at[0] - fine_at[32])*1e12
  let fine_step = vecmax(fine_steps)*1e12
  let fine_step_min = vecmin(fine_steps)*1e12
  let carry16 = fine_steps[16]*1e12
  let carry32 = fine_steps[0]*1e12
  let wrong_steps = 0
  let k = 0
  while k lt 32
    if fine_steps[k] lt 0
      let wrong_steps = wrong_steps + 1
    end
    let k = k + 1
  end
  echo "fine_range_ps = $&fine_range"
  echo "fine_step_ps = $&fine_step"
  echo "fine_wrong_steps = $&wrong_steps"
  echo "fine_carry16_ps = $&carry16"
  echo "fine_carry32_ps = $&carry32"
  echo "smallest fine step, ps: $&fine_step_min"

  * fine curve, delay over code 0
  let k = 0
  while k lt 33
    let code = 32 - k
    let added = (fine_at[k] - fine_at[32])*1e12
    echo "fine_delay_ps_$&code = $&added"
    let k = k + 1
  end
  if vecmin(tap_at) gt 0
    let fine_overlap = fine_range/step_max
    echo "fine_overlap = $&fine_overlap"
  end
else
  echo "line bench: the fine sweep is not timed"
end

* delays from the clk_in pin through the receiver to clk_out, tap 0 at code
* 0 and tap 63 at code 32; the range is their difference at code 32
let ends_ok = 0
if short_ok gt 0 and vecmin(tap_at) gt 0 and clk_at gt 0 and near_tree gt 0 and fine_failed eq 0 and untaken eq 0 and select_taken gt 0
  let ends_ok = 1
end
if ends_ok gt 0
  let head12 = tap_at[0] - clk_at
  let head6 = short_taps[0] - short_clk_at
  let head = head12 + 4/3*(head6 - head12)
  let near_path = near_tree - near_tap
  let delay0_ns = (head + near_path + fine_at[32])*1e9
  echo "line_delay0_ns = $&delay0_ns"
  if far_out gt 0
    let span12 = tap_at[63] - tap_at[0]
    let span6 = short_taps[63] - short_taps[0]
    let far_path = far_out - far_tap
    let near_full = near_path + fine_at[0]
    let range_ns = (span12 + 4/3*(span6 - span12) + far_path - near_full)*1e9
    let range12_ns = (span12 + far_path - near_full)*1e9
    let range6_ns = (span6 + far_path - near_full)*1e9
    echo "range_ns = $&range_ns"
    echo "range at 12.5 and 6.25 ps, ns: $&range12_ns $&range6_ns"
  else
    echo "line bench: no clk_out edge from tap 63"
  end
else
  echo "line bench: tap 0 delay, select, fine sweep or the 6.25 ps run not measured"
end

if capture_failed eq 0
  let lead_ps = lead_min*1e12
  let peak_pct = peak_min/v(vdd)[0]*100
  echo "capture_lead_ps = $&lead_ps"
  echo "register_clock_peak_pct = $&peak_pct"
else
  echo "line bench: $&capture_failed captures not timed"
end
if select_at gt 0
  echo "select after the window at the 2:1 opens, ps: $&select_open"
  echo "select before the window at the 2:1 closes, ps: $&select_close"
end
if line_open lt 1
  let open_ps = line_open*1e12
  let close_ps = line_close*1e12
  echo "bit 0 gate line after the fine node rises, least, ps: $&open_ps"
  echo "bit 0 gate line before the fine node falls, least, ps: $&close_ps"
end
if retime_before gt 0 and retime_before lt launch_at and retime_after gt 0
  let launch_late = (launch_at - retime_before)*1e12
  let launch_early = (retime_after - launch_at)*1e12
  echo "code launch after the retiming edge, ps: $&launch_late"
  echo "code launch before the next retiming edge, ps: $&launch_early"
end
if retime_fall gt 0
  let retime_high = (retime_fall - retime_rise)*1e12
  echo "retiming pulse, tap 0 with tap 1 idle, ps: $&retime_high"
end
if node_top gt 0 and plate_at gt 0
  let top_v = node_top
  let bottom_v = node_bottom
  let lag_ps = (plate_at - node_at)*1e12
  echo "fine node at line_out rise, code 32, V: $&top_v"
  echo "fine node at line_out fall, code 32, V: $&bottom_v"
  echo "unit plate behind the node at mid-supply, code 32 fall, ps: $&lag_ps"
end
if line_fall gt 0 and out_fall gt 0
  let line_high = (line_fall - line_rise)*1e12
  let out_high = (out_fall - out_rise)*1e12
  echo "fine stage input high time, tap 0, ps: $&line_high"
  echo "clk_out high time, tap 0 at code 32, ps: $&out_high"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
