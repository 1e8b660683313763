Aegdel line bench: coarse range and fine sweep at 800 MHz
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period     = 1.25n
.param edge       = 30p
.param step       = {3*period}   $ one fine code a step, the shortest the load synchroniser takes
.param launch     = 1.25n        $ code bus phase, clear of the retiming edge at every corner
.param idle_time  = 12.6n        $ odd tree from tap 63 to tap 1, after its second edge at ss
.param sweep      = 16.25n       $ code 32 until sweep + step

* ------------------------------------------------------------------------------
* Supplies and clock source
* ------------------------------------------------------------------------------
Vdd          vdd       0 {vdd}
Vfine_supply vdd_fine  0 {vdd}       $ the fine stage alone, for its power
Vfix         vdd_fix   0 {vdd}
Vss          vss       0 0
Vgen         gen       0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Xsource gen clk_in vdd_fix vss clock_source

* ------------------------------------------------------------------------------
* Line, select, fine stage, buffer and clock tree
* ------------------------------------------------------------------------------
Xline clk_in group0 group1 group2 group3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vss coarse_line
Xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load line_out retime capture
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd_fine vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer
Xtree clk_out clk_fb vdd_fix vss clock_tree

* ------------------------------------------------------------------------------
* Codes, through kit buffers as the logic drives them
* ------------------------------------------------------------------------------
* Tap 0 on the even tree carries the fine sweep. The odd tree starts on tap 63
* for the range and then idles on tap 1, the neighbour that a one-tap move
* would take, so the retiming clock runs at every corner.
Veven0  even_source0  0 pwl(0 0)
Veven1  even_source1  0 pwl(0 0)
Veven2  even_source2  0 pwl(0 0)
Veven3  even_source3  0 pwl(0 0)
Veven4  even_source4  0 pwl(0 0)
Vodd0   odd_source0   0 pwl(0 {vdd} {idle_time} {vdd} {idle_time+edge} 0)
Vodd1   odd_source1   0 pwl(0 {vdd} {idle_time} {vdd} {idle_time+edge} 0)
Vodd2   odd_source2   0 pwl(0 {vdd} {idle_time} {vdd} {idle_time+edge} 0)
Vodd3   odd_source3   0 pwl(0 {vdd} {idle_time} {vdd} {idle_time+edge} 0)
Vodd4   odd_source4   0 pwl(0 {vdd} {idle_time} {vdd} {idle_time+edge} 0)
Vuse    use_source    0 pwl(0 0)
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
* every code and also twice before the sweep, so the synchroniser leaves its
* power-up state and takes code 32 and the even tree whatever that state is.
* Bit 4 would restart the count at sweep + 33*step, after the last edge timed.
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
* 6.25 ps, up to the odd tree's move to tap 1, and those sums are taken as
* d12 + 4/3 (d6 - d12): the trapezoidal rule's error goes as the step squared
* (design notes, time-step convergence).
.control
set num_threads=1
option klu

* sums over many cells at 6.25 ps, up to idle_time (12.6 ns)
tran 6.25p 12.6n
set short_plot = $curplot
let half = v(vdd)[0]/2
let short_clk = -1
meas tran short_clk when v(clk_in)=$&half rise=2
let short_tap = vector(64)
let k = 0
while k lt 64
  let edge_at = -1
  meas tran edge_at when v(tap$&k)=$&half rise=2
  let short_tap[k] = edge_at
  let k = k + 1
end
let short_even = -1
let short_odd = -1
meas tran short_even when v(xselect.even_out)=$&half rise=2
meas tran short_odd when v(xselect.odd_out)=$&half rise=2

* everything at 12.5 ps, with the 6.25 ps measures copied into its plot
tran 12.5p 143.5n
let short_taps = {$short_plot}.short_tap
let short_clk_at = {$short_plot}.short_clk
let short_even_at = {$short_plot}.short_even
let short_odd_at = {$short_plot}.short_odd

let half = v(vdd)[0]/2
let period = 1.25e-9
let step = 3*period
let sweep = 16.25e-9

* clk_in reference edge
let clk_at = -1
meas tran clk_at when v(clk_in)=$&half rise=2

* coarse steps at the tap nodes
let tap_at = vector(64)
let k = 0
while k lt 64
  let edge_at = -1
  meas tran edge_at when v(tap$&k)=$&half rise=2
  let tap_at[k] = edge_at
  let k = k + 1
end
let steps = tap_at[1,63] - tap_at[0,62]

* tap 0 and tap 63
* Both tree outputs are timed on the second clk_in edge, as the taps are. The
* range is taken between the two identical trees.
let even_at = -1
let odd_at = -1
meas tran even_at when v(xselect.even_out)=$&half rise=2
meas tran odd_at when v(xselect.odd_out)=$&half rise=2
let tree_range = odd_at - even_at

* fine sweep on tap 0
* Code 32 - k is launched at sweep + k*step and captured two or three
* retiming edges later. It is timed from the even tree's rise that follows
* sweep + k*step + 3.5 periods to the clk_out rise it causes. That path is
* longer than a period at ss, so the rise is sought from 0.4 ns after the
* tree's, below the path's delay at every corner.
let fine_at = vector(33)
let fine_failed = 0
let k = 0
while k lt 33
  let tree_at = -1
  let edge_at = -1
  let from = sweep + k*step + 3.5*period
  meas tran tree_at when v(xselect.even_out)=$&half rise=1 td=$&from
  if tree_at gt 0
    let after = tree_at + 0.4e-9
    meas tran edge_at when v(clk_out)=$&half rise=1 td=$&after
  end
  if tree_at lt 0 or edge_at lt 0
    let fine_failed = fine_failed + 1
  end
  let fine_at[k] = edge_at - tree_at
  let k = k + 1
end
let fine_steps = fine_at[0,31] - fine_at[1,32]

* fine stage supply, code 32 before the sweep and code 0 at its end
let power_top = 0
let power_bottom = 0
let from = sweep - 4*period
let until = sweep
meas tran power_top avg i(vfine_supply) from=$&from to=$&until
let from = sweep + 32*step + 3.5*period
let until = sweep + 32*step + 4.5*period
meas tran power_bottom avg i(vfine_supply) from=$&from to=$&until

* code launch against the retiming edges
let launch_at = sweep + step
let retime_before = -1
let retime_after = -1
let from = launch_at - period
meas tran retime_before when v(retime)=$&half rise=1 td=$&from
meas tran retime_after when v(retime)=$&half rise=1 td=$&launch_at

* tree-side and output high times, tap 0 at code 32
let line_rise = -1
let line_fall = -1
let out_rise = -1
let out_fall = -1
let from = sweep + 3.5*period
meas tran line_rise when v(line_out)=$&half rise=1 td=$&from
if line_rise gt 0
  meas tran line_fall when v(line_out)=$&half fall=1 td=$&line_rise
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
  meas tran node_top find v(fine_out) at=$&line_rise
  meas tran node_bottom find v(fine_out) at=$&line_fall
  meas tran node_at when v(fine_out)=$&half fall=1 td=$&line_rise
  meas tran plate_at when v(xfine.plate31)=$&half fall=1 td=$&line_rise
end

* figures
* Each figure is printed only when every measure it rests on succeeded. A
* sum over many cells is printed extrapolated from 12.5 and 6.25 ps.
let short_ok = 0
if vecmin(short_taps) gt 0 and short_clk_at gt 0 and short_even_at gt 0 and short_odd_at gt 0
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
if fine_failed eq 0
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
  echo "line bench: $&fine_failed fine sweep edges missing"
end
if fine_failed eq 0 and clk_at gt 0 and even_at gt 0 and short_ok gt 0
  let head12 = even_at - clk_at
  let head6 = short_even_at - short_clk_at
  let delay0_ns = (head12 + 4/3*(head6 - head12) + fine_at[32])*1e9
  echo "line_delay0_ns = $&delay0_ns"
  if odd_at gt 0
    let range6 = short_odd_at - short_even_at
    let range_ns = (tree_range + 4/3*(range6 - tree_range))*1e9
    let range12_ns = tree_range*1e9
    let range6_ns = range6*1e9
    echo "range_ns = $&range_ns"
    echo "range at 12.5 and 6.25 ps, ns: $&range12_ns $&range6_ns"
  else
    echo "line bench: tap 63 delay not measured"
  end
else
  echo "line bench: tap 0 delay, fine sweep or the 6.25 ps run not measured"
end
if retime_before gt 0 and retime_before lt launch_at and retime_after gt 0
  let launch_late = (launch_at - retime_before)*1e12
  let launch_early = (retime_after - launch_at)*1e12
  echo "code launch after the retiming edge, ps: $&launch_late"
  echo "code launch before the next retiming edge, ps: $&launch_early"
end
if node_top gt 0 and plate_at gt 0
  let top_v = node_top
  let bottom_v = node_bottom
  let lag_ps = (plate_at - node_at)*1e12
  echo "fine node at line_out rise, code 32, V: $&top_v"
  echo "fine node at line_out fall, code 32, V: $&bottom_v"
  echo "unit plate behind the node at mid-supply, code 32 fall, ps: $&lag_ps"
end
let fine_power_top = -power_top*v(vdd)[0]*1e6
let fine_power_bottom = -power_bottom*v(vdd)[0]*1e6
echo "fine stage power at code 32, uW: $&fine_power_top"
echo "fine stage power at code 0, uW: $&fine_power_bottom"
if line_fall gt 0 and out_fall gt 0
  let line_high = (line_fall - line_rise)*1e12
  let out_high = (out_fall - out_rise)*1e12
  echo "fine stage input high time, tap 0, ps: $&line_high"
  echo "clk_out high time, tap 0 at code 32, ps: $&out_high"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
