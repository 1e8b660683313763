Aegdel fine first-edge bench: first edge after a carry against the settled delay
.include $ROOT/circuits/tap_select.spice
.include $ROOT/circuits/fine_stage.spice
.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period = 1.25n
.param edge   = 30p
.param start  = 0.85n      $ two toggles after power-up, 0.85n and 4.6n
.param hold   = 10n        $ eight periods a code
.param event1 = 9.6n       $ 15 to 16
.param event2 = {event1 + hold}    $ 16 to 15
.param event3 = {event1 + 2*hold}  $ 15 to 16
.param event4 = {event1 + 3*hold}  $ 16 to 31, not timed
.param event5 = {event1 + 4*hold}  $ 31 to 32
.param event6 = {event1 + 5*hold}  $ 32 to 31
.param event7 = {event1 + 6*hold}  $ 31 to 32

* ------------------------------------------------------------------------------
* Supplies, clock source and line head
* ------------------------------------------------------------------------------
Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0
Vgen  gen     0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Xsource gen clk_in vdd_fix vss clock_source

* the input receiver, as the top drives the line, with the divider's input
Xgate   clk_in vdd clk_gated closed vdd vss clock_gate
Xdivide clk_gated vdd vss divider_input
.ic v(xgate.xsync1.master)={vdd} v(xgate.xsync2.master)={vdd}

Xcell0 clk_gated group0 tap0 vdd vss delay_cell
Xcell1 tap0   group0 tap1 vdd vss delay_cell

* ------------------------------------------------------------------------------
* Select, fine stage, buffer and the tree's first stages
* ------------------------------------------------------------------------------
* Even tree on tap 0, odd tree idle on tap 1, so the retiming clock and the
* load synchroniser run as in a line that holds its tap.
Xselect tap0 tap1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss load line_out retime capture
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer

Cnear   clk_out vss 120f
Rwire   clk_out root 40
Cfar    root vss 120f
Xstage1 root  node1 vdd_fix vss tree_stage
Xstage2 node1 node2 vdd_fix vss tree_stage

* ------------------------------------------------------------------------------
* Fine code and load toggle, through the logic's kit buffers
* ------------------------------------------------------------------------------
* Codes 15, 16, 15, 16, 31, 32, 31, 32, one at each event. Every plate
* starts at ground, as at power-up, so a plate that is not held shows on the
* first change that turns its unit on.
Vfine0 fine_source0 0 pwl(0 {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd})
Vfine1 fine_source1 0 pwl(0 {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd})
Vfine2 fine_source2 0 pwl(0 {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd})
Vfine3 fine_source3 0 pwl(0 {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd})
Vfine4 fine_source4 0 pwl(0 0 {event1} 0 {event1+edge} {vdd} {event2} {vdd} {event2+edge} 0 {event3} 0 {event3+edge} {vdd})
Vfine5 fine_source5 0 pwl(0 0 {event5} 0 {event5+edge} {vdd} {event6} {vdd} {event6+edge} 0 {event7} 0 {event7+edge} {vdd})
Vload  load_source  0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*period} {vdd} {start+3*period+edge} 0
+ {event1} 0 {event1+edge} {vdd} {event2} {vdd} {event2+edge} 0 {event3} 0 {event3+edge} {vdd}
+ {event4} {vdd} {event4+edge} 0 {event5} 0 {event5+edge} {vdd} {event6} {vdd} {event6+edge} 0
+ {event7} 0 {event7+edge} {vdd})
Xfine0 fine_source0 vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_2
Xfine1 fine_source1 vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_2
Xfine2 fine_source2 vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_2
Xfine3 fine_source3 vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_2
Xfine4 fine_source4 vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_2
Xfine5 fine_source5 vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_2
Xload  load_source  vss vss vdd vdd load  sky130_fd_sc_hd__buf_2

.ic v(xfine.plate0)=0 v(xfine.plate1)=0 v(xfine.plate2)=0 v(xfine.plate3)=0 v(xfine.plate4)=0 v(xfine.plate5)=0 v(xfine.plate6)=0 v(xfine.plate7)=0 v(xfine.plate8)=0 v(xfine.plate9)=0 v(xfine.plate10)=0 v(xfine.plate11)=0 v(xfine.plate12)=0 v(xfine.plate13)=0 v(xfine.plate14)=0 v(xfine.plate15)=0
.ic v(xfine.plate16)=0 v(xfine.plate17)=0 v(xfine.plate18)=0 v(xfine.plate19)=0 v(xfine.plate20)=0 v(xfine.plate21)=0 v(xfine.plate22)=0 v(xfine.plate23)=0 v(xfine.plate24)=0 v(xfine.plate25)=0 v(xfine.plate26)=0 v(xfine.plate27)=0 v(xfine.plate28)=0 v(xfine.plate29)=0 v(xfine.plate30)=0 v(xfine.plate31)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each event's first edge is the first clk_out rise after the register of the
* changing bit switched, and its settled edge the third rise after that. Both
* are timed from the line_out rise one stage delay before, which is shorter
* than a period at every corner.
* The step is capped at 10 ps with ngspice's default trtol of 7. The figures
* are differences of edges in one run, which move by under 0.5 ps when the
* step is halved (design notes, time-step convergence).
.control
set num_threads=1
option klu
tran 10p 80n 0 10p

let half = v(vdd)[0]/2
let period = 1.25e-9
let hold = 10e-9
let events = 0*vector(7)
let bits = 0*vector(7)
let k = 0
while k lt 7
  let events[k] = 9.6e-9 + k*hold
  let k = k + 1
end
let bits[0] = 4
let bits[1] = 4
let bits[2] = 4
let bits[3] = 0
let bits[4] = 5
let bits[5] = 5
let bits[6] = 5

let first = 0*vector(7)
let settled = 0*vector(7)
let lead = 0*vector(7)
let failed = 0
let k = 0
while k lt 7
  let bit = bits[k]
  let from = events[k]
  let switch_at = -1
  let first_at = -1
  let settled_at = -1
  let node_at = -1
  let first_line = -1
  let settled_line = -1
  meas tran switch_at when v(xfine.held$&bit)=$&half cross=1 td=$&from
  if switch_at gt 0 and switch_at lt from + hold
    meas tran node_at when v(fine_out)=$&half fall=1 td=$&switch_at
    meas tran first_at when v(clk_out)=$&half rise=1 td=$&switch_at
    meas tran settled_at when v(clk_out)=$&half rise=4 td=$&switch_at
  end
  if first_at gt 0 and settled_at gt 0 and settled_at lt from + hold
    let before = first_at - period
    meas tran first_line when v(line_out)=$&half rise=1 td=$&before
    let before = settled_at - period
    meas tran settled_line when v(line_out)=$&half rise=1 td=$&before
  end
  if first_line gt 0 and settled_line gt 0 and node_at gt 0
    let first[k] = first_at - first_line
    let settled[k] = settled_at - settled_line
    let lead[k] = node_at - switch_at
  else
    let failed = failed + 1
    echo "fine first-edge bench: event $&k has no switch or edge"
  end
  let k = k + 1
end

* carry steps and the worst first edge
* Each error is counted in the settled step of its own carry.
if failed eq 0
  let step16 = abs(settled[0] - settled[1])
  let step32 = abs(settled[4] - settled[5])
  if step16 lt 0.5e-12 or step32 lt 0.5e-12
    echo "fine first-edge bench: a carry step under 0.5 ps"
    quit 1
  end
  let error = 0*vector(7)
  let k = 0
  while k lt 7
    if k lt 3
      let error[k] = abs(first[k] - settled[k])/step16
    end
    if k gt 3
      let error[k] = abs(first[k] - settled[k])/step32
    end
    let first_ps = first[k]*1e12
    let settled_ps = settled[k]*1e12
    let lead_ps = lead[k]*1e12
    let steps = error[k]
    echo "event $&k: first $&first_ps ps, settled $&settled_ps ps, $&steps steps, switch before the node's fall $&lead_ps ps"
    let k = k + 1
  end
  let step16_ps = step16*1e12
  let step32_ps = step32*1e12
  let worst = vecmax(error)
  echo "carry step 15 to 16, settled, ps: $&step16_ps"
  echo "carry step 31 to 32, settled, ps: $&step32_ps"
  echo "first_edge_error_steps = $&worst"
else
  echo "fine first-edge bench: $&failed events not timed"
  quit 1
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
