Aegdel line bench: coarse range, fine sweep and one-tap moves at 800 MHz
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period     = 1.25n
.param edge       = 30p
.param sweep      = 5.6n      $ thermometer register starts emptying, on tap 0
.param swap_time  = 47.45n    $ use_odd to the odd tree, tap 0 to tap 63
.param moves      = 51.2n     $ one-tap moves with fine code 0

* ------------------------------------------------------------------------------
* Supplies and clock source
* ------------------------------------------------------------------------------
Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0
Vgen  gen     0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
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
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd line_out
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer
Xtree clk_out clk_fb vdd_fix vss clock_tree

* ------------------------------------------------------------------------------
* Tap codes, through kit buffers as the logic drives them
* ------------------------------------------------------------------------------
* Tap 0 is selected first and carries the fine sweep, then tap 63. The one-tap
* moves cross the group boundaries at 47-48, 31-32 and 15-16, with a jump
* ahead of each. Each move sets the idle tree first and flips use_odd later,
* at uneven points of the cycle.
Veven0  even_source0  0 pwl(0 0)
Veven1  even_source1  0 pwl(0 0)
Veven2  even_source2  0 pwl(0 0)
Veven3  even_source3  0 pwl(0 0 {moves+0.00*period} 0 {moves+0.00*period+edge} {vdd} {moves+3.35*period} {vdd} {moves+3.35*period+edge} 0 {moves+6.80*period} 0 {moves+6.80*period+edge} {vdd})
Veven4  even_source4  0 pwl(0 0 {moves+0.00*period} 0 {moves+0.00*period+edge} {vdd} {moves+6.80*period} {vdd} {moves+6.80*period+edge} 0)
Vodd0  odd_source0  0 pwl(0 {vdd})
Vodd1  odd_source1  0 pwl(0 {vdd})
Vodd2  odd_source2  0 pwl(0 {vdd})
Vodd3  odd_source3  0 pwl(0 {vdd} {moves+1.60*period} {vdd} {moves+1.60*period+edge} 0 {moves+5.05*period} 0 {moves+5.05*period+edge} {vdd} {moves+8.52*period} {vdd} {moves+8.52*period+edge} 0)
Vodd4  odd_source4  0 pwl(0 {vdd} {moves+5.05*period} {vdd} {moves+5.05*period+edge} 0)
Xeven0  even_source0  vss vss vdd vdd even0  sky130_fd_sc_hd__buf_2
Xeven1  even_source1  vss vss vdd vdd even1  sky130_fd_sc_hd__buf_2
Xeven2  even_source2  vss vss vdd vdd even2  sky130_fd_sc_hd__buf_2
Xeven3  even_source3  vss vss vdd vdd even3  sky130_fd_sc_hd__buf_2
Xeven4  even_source4  vss vss vdd vdd even4  sky130_fd_sc_hd__buf_2
Xodd0  odd_source0  vss vss vdd vdd odd0  sky130_fd_sc_hd__buf_2
Xodd1  odd_source1  vss vss vdd vdd odd1  sky130_fd_sc_hd__buf_2
Xodd2  odd_source2  vss vss vdd vdd odd2  sky130_fd_sc_hd__buf_2
Xodd3  odd_source3  vss vss vdd vdd odd3  sky130_fd_sc_hd__buf_2
Xodd4  odd_source4  vss vss vdd vdd odd4  sky130_fd_sc_hd__buf_2
Vuse_odd use_source 0 pwl(0 0 {swap_time} 0 {swap_time+edge} {vdd} {moves+1.12*period} {vdd} {moves+1.12*period+edge} 0 {moves+2.87*period} 0 {moves+2.87*period+edge} {vdd} {moves+4.58*period} {vdd} {moves+4.58*period+edge} 0 {moves+6.33*period} 0 {moves+6.33*period+edge} {vdd} {moves+8.04*period} {vdd} {moves+8.04*period+edge} 0 {moves+9.79*period} 0 {moves+9.79*period+edge} {vdd})
Xuse_odd use_source vss vss vdd vdd use_odd sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Fine code, every code from 32 down to 0
* ------------------------------------------------------------------------------
* A register clocked by clk_out stands in for the logic. Each code lands
* 0.1 ns after a rise, while the fine node is still low at every corner, and
* the next rise sees it settled. The sweep runs downwards because an open
* unit floats: opened while grounded, it swings up from 0 V at once, but one
* that floats from the operating point is pumped below ground and drifts for
* many cycles. The sweep waits two more periods after the first clk_out edges,
* whose timing still moves by up to 4 ps with the solver's time steps.
Vsweep sweep_level 0 pwl(0 {vdd} {sweep} {vdd} {sweep+edge} 0)
Asense [clk_out sweep_level] [out_digital sweep_digital] sense
Afill31  sweep_digital out_digital null null fill31 null shift
Afill30  fill31        out_digital null null fill30 null shift
Afill29  fill30        out_digital null null fill29 null shift
Afill28  fill29        out_digital null null fill28 null shift
Afill27  fill28        out_digital null null fill27 null shift
Afill26  fill27        out_digital null null fill26 null shift
Afill25  fill26        out_digital null null fill25 null shift
Afill24  fill25        out_digital null null fill24 null shift
Afill23  fill24        out_digital null null fill23 null shift
Afill22  fill23        out_digital null null fill22 null shift
Afill21  fill22        out_digital null null fill21 null shift
Afill20  fill21        out_digital null null fill20 null shift
Afill19  fill20        out_digital null null fill19 null shift
Afill18  fill19        out_digital null null fill18 null shift
Afill17  fill18        out_digital null null fill17 null shift
Afill16  fill17        out_digital null null fill16 null shift
Afill15  fill16        out_digital null null fill15 null shift
Afill14  fill15        out_digital null null fill14 null shift
Afill13  fill14        out_digital null null fill13 null shift
Afill12  fill13        out_digital null null fill12 null shift
Afill11  fill12        out_digital null null fill11 null shift
Afill10  fill11        out_digital null null fill10 null shift
Afill9   fill10        out_digital null null fill9  null shift
Afill8   fill9         out_digital null null fill8  null shift
Afill7   fill8         out_digital null null fill7  null shift
Afill6   fill7         out_digital null null fill6  null shift
Afill5   fill6         out_digital null null fill5  null shift
Afill4   fill5         out_digital null null fill4  null shift
Afill3   fill4         out_digital null null fill3  null shift
Afill2   fill3         out_digital null null fill2  null shift
Afill1   fill2         out_digital null null fill1  null shift
Afill0   fill1         out_digital null null fill0  null shift
Adrive [fill0 fill1 fill2 fill3 fill4 fill5 fill6 fill7 fill8 fill9 fill10 fill11 fill12 fill13 fill14 fill15
+ fill16 fill17 fill18 fill19 fill20 fill21 fill22 fill23 fill24 fill25 fill26 fill27 fill28 fill29 fill30 fill31]
+ [fine_source0 fine_source1 fine_source2 fine_source3 fine_source4 fine_source5 fine_source6 fine_source7 fine_source8 fine_source9 fine_source10 fine_source11 fine_source12 fine_source13 fine_source14 fine_source15
+ fine_source16 fine_source17 fine_source18 fine_source19 fine_source20 fine_source21 fine_source22 fine_source23 fine_source24 fine_source25 fine_source26 fine_source27 fine_source28 fine_source29 fine_source30 fine_source31] drive
Xfine0  fine_source0  vss vss vdd vdd fine0  sky130_fd_sc_hd__buf_2
Xfine1  fine_source1  vss vss vdd vdd fine1  sky130_fd_sc_hd__buf_2
Xfine2  fine_source2  vss vss vdd vdd fine2  sky130_fd_sc_hd__buf_2
Xfine3  fine_source3  vss vss vdd vdd fine3  sky130_fd_sc_hd__buf_2
Xfine4  fine_source4  vss vss vdd vdd fine4  sky130_fd_sc_hd__buf_2
Xfine5  fine_source5  vss vss vdd vdd fine5  sky130_fd_sc_hd__buf_2
Xfine6  fine_source6  vss vss vdd vdd fine6  sky130_fd_sc_hd__buf_2
Xfine7  fine_source7  vss vss vdd vdd fine7  sky130_fd_sc_hd__buf_2
Xfine8  fine_source8  vss vss vdd vdd fine8  sky130_fd_sc_hd__buf_2
Xfine9  fine_source9  vss vss vdd vdd fine9  sky130_fd_sc_hd__buf_2
Xfine10 fine_source10 vss vss vdd vdd fine10 sky130_fd_sc_hd__buf_2
Xfine11 fine_source11 vss vss vdd vdd fine11 sky130_fd_sc_hd__buf_2
Xfine12 fine_source12 vss vss vdd vdd fine12 sky130_fd_sc_hd__buf_2
Xfine13 fine_source13 vss vss vdd vdd fine13 sky130_fd_sc_hd__buf_2
Xfine14 fine_source14 vss vss vdd vdd fine14 sky130_fd_sc_hd__buf_2
Xfine15 fine_source15 vss vss vdd vdd fine15 sky130_fd_sc_hd__buf_2
Xfine16 fine_source16 vss vss vdd vdd fine16 sky130_fd_sc_hd__buf_2
Xfine17 fine_source17 vss vss vdd vdd fine17 sky130_fd_sc_hd__buf_2
Xfine18 fine_source18 vss vss vdd vdd fine18 sky130_fd_sc_hd__buf_2
Xfine19 fine_source19 vss vss vdd vdd fine19 sky130_fd_sc_hd__buf_2
Xfine20 fine_source20 vss vss vdd vdd fine20 sky130_fd_sc_hd__buf_2
Xfine21 fine_source21 vss vss vdd vdd fine21 sky130_fd_sc_hd__buf_2
Xfine22 fine_source22 vss vss vdd vdd fine22 sky130_fd_sc_hd__buf_2
Xfine23 fine_source23 vss vss vdd vdd fine23 sky130_fd_sc_hd__buf_2
Xfine24 fine_source24 vss vss vdd vdd fine24 sky130_fd_sc_hd__buf_2
Xfine25 fine_source25 vss vss vdd vdd fine25 sky130_fd_sc_hd__buf_2
Xfine26 fine_source26 vss vss vdd vdd fine26 sky130_fd_sc_hd__buf_2
Xfine27 fine_source27 vss vss vdd vdd fine27 sky130_fd_sc_hd__buf_2
Xfine28 fine_source28 vss vss vdd vdd fine28 sky130_fd_sc_hd__buf_2
Xfine29 fine_source29 vss vss vdd vdd fine29 sky130_fd_sc_hd__buf_2
Xfine30 fine_source30 vss vss vdd vdd fine30 sky130_fd_sc_hd__buf_2
Xfine31 fine_source31 vss vss vdd vdd fine31 sky130_fd_sc_hd__buf_2
.model sense adc_bridge(in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1p fall_delay=1p)
.model shift d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* KLU takes half the run time of the default solver on this deck.
.control
set num_threads=1
option klu
tran 25p 68.1n

let half = v(vdd)[0]/2
let period = 1.25e-9
let sweep = 5.6e-9
let swap_time = 47.45e-9
let moves = 51.2e-9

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
* Both tree outputs are timed on the second clk_in edge, as the taps are. Tap 0
* is also taken at clk_out, the next rise after its tree edge, with code 32.
* The range is taken between the two identical trees, because a jump from
* tap 0 to a running tap 63 can leave the 2:1 on tap 0 (at the fast corner the
* two trees are never low together).
let even_at = -1
let odd_at = -1
let out0_at = -1
meas tran even_at when v(xselect.even_out)=$&half rise=2
meas tran odd_at when v(xselect.odd_out)=$&half rise=2
if even_at gt 0
  meas tran out0_at when v(clk_out)=$&half rise=1 td=$&even_at
end
let delay0_full = out0_at - clk_at
let tree_range = odd_at - even_at

* fine sweep on tap 0
* Rise k + 1 after the register starts carries code 32 - k.
let fine_at = vector(33)
let fine_failed = 0
let k = 0
while k lt 33
  let edge_at = -1
  let rise = k + 1
  meas tran edge_at when v(clk_out)=$&half rise=$&rise td=$&sweep
  if edge_at lt 0
    let fine_failed = fine_failed + 1
  end
  let fine_at[k] = edge_at - k*period
  let k = k + 1
end
let fine_steps = fine_at[0,31] - fine_at[1,32]

* tree-side and output high times, tap 0 at code 32 and tap 63 at code 0
let line_rise = -1
let line_fall = -1
let out_fall = -1
let late_rise = -1
let late_fall = -1
meas tran line_rise when v(line_out)=$&half rise=1 td=$&sweep
if line_rise gt 0
  meas tran line_fall when v(line_out)=$&half fall=1 td=$&line_rise
end
let first_at = fine_at[0]
if first_at gt 0
  meas tran out_fall when v(clk_out)=$&half fall=1 td=$&first_at
end
let settled = swap_time + 1.5*period
meas tran late_rise when v(line_out)=$&half rise=1 td=$&settled
if late_rise gt 0
  meas tran late_fall when v(line_out)=$&half fall=1 td=$&late_rise
end

* narrowest clk_out pulse over the moves, jumps left out
let jump_a = moves + 1.12*period
let jump_b = moves + 4.58*period
let jump_c = moves + 8.04*period
let pulse_failed = 0
let narrowest = 1
let last_at = -1
let k = 1
while k le 24
  let edge_at = -1
  meas tran edge_at when v(clk_out)=$&half cross=$&k td=$&moves
  if edge_at lt 0
    let pulse_failed = pulse_failed + 1
  end
  let keep = 1
  if last_at lt 0
    let keep = 0
  end
  if last_at ge jump_a and last_at lt jump_a + 1.75*period
    let keep = 0
  end
  if last_at ge jump_b and last_at lt jump_b + 1.75*period
    let keep = 0
  end
  if last_at ge jump_c and last_at lt jump_c + 1.75*period
    let keep = 0
  end
  if keep gt 0 and edge_at - last_at lt narrowest
    let narrowest = edge_at - last_at
  end
  let last_at = edge_at
  let k = k + 1
end

* figures
* Each figure is printed only when every measure it rests on succeeded.
if vecmin(tap_at) gt 0
  let step_max = vecmax(steps)*1e12
  let step_min = vecmin(steps)*1e12
  echo "coarse_step_max_ps = $&step_max"
  echo "coarse_step_min_ps = $&step_min"
else
  echo "line bench: a tap edge is missing"
end
if fine_failed eq 0
  let fine_range = (fine_at[0] - fine_at[32])*1e12
  let fine_step = vecmax(fine_steps)*1e12
  let fine_step_min = vecmin(fine_steps)*1e12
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
* Tap 0 at code 0 is the code 32 delay less the fine range.
if fine_failed eq 0 and clk_at gt 0 and out0_at gt 0
  let delay0_ns = delay0_full*1e9 - fine_range*1e-3
  echo "line_delay0_ns = $&delay0_ns"
  if even_at gt 0 and odd_at gt 0
    let range_ns = tree_range*1e9
    echo "range_ns = $&range_ns"
  else
    echo "line bench: tap 63 delay not measured"
  end
else
  echo "line bench: tap 0 delay or fine sweep not measured"
end
if pulse_failed eq 0
  let pulse = narrowest*1e12
  echo "min_pulse_ps = $&pulse"
else
  echo "line bench: $&pulse_failed clk_out edges missing over the moves"
end
if line_rise gt 0 and line_fall gt 0 and out_fall gt 0 and late_fall gt 0
  let line_high = (line_fall - line_rise)*1e12
  let late_high = (late_fall - late_rise)*1e12
  let out_high = (out_fall - first_at)*1e12
  echo "fine stage input high time, tap 0, ps: $&line_high"
  echo "fine stage input high time, tap 63, ps: $&late_high"
  echo "clk_out high time, tap 0 at code 32, ps: $&out_high"
end
.endc
.end
