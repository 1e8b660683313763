Aegdel line handoff bench: handoffs up and down and coarse moves at 800 MHz
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/circuits/tap_select.spice
.include $ROOT/circuits/fine_stage.spice
.include $ROOT/circuits/aegdel_analog.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/handoff_circuit.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period  = 1.25n
.param edge    = 30p

* launch times of the code bus and load toggle
.param start   = 0.85n     $ two toggles after power-up, 0.85n and 4.6n
.param event0  = 9.6n      $ tap 16, code 32
.param event1  = 14.6n     $ tap 17, code 0; K is measured by 22.1n
.param event2  = 24.6n     $ tap 16, code 32
.param event3  = 29.6n     $ up handoff: tap 17, code 32 - K
.param event4  = 34.6n     $ tap 17, code 0
.param event5  = 39.6n     $ down handoff: tap 16, code K
.param event6  = 44.6n     $ tap 16, code 32
.param idle0   = 49.6n     $ odd tree to tap 15
.param move0   = 51.475n   $ move 16 to 15
.param repos1  = 59.6n     $ both trees moved: odd (selected) to 33, even to 32
.param move1   = 63.35n    $ move 33 to 32
.param repos2  = 71.475n   $ both trees moved: even (selected) to 48, odd to 47
.param move2   = 75.225n   $ move 48 to 47

* ------------------------------------------------------------------------------
* Tap codes, fine code selectors and load toggle
* ------------------------------------------------------------------------------
* Taps 16 (even tree) and 17 (odd tree) carry the handoffs. Three one-tap
* moves to the earlier tap follow, 16 to 15, 33 to 32 and 48 to 47, each with
* its idle tree set at least one and a half periods before its select and
* fine code 32 throughout. Between them both trees are moved at once, so the
* output jumps through the selected tree alone (not timed) and the two trees
* never stand far apart: the retiming clock rises only while both tree
* outputs are low, and with the trees 17 taps apart at tt, about half a
* period, it stops and no code is captured.
Veven0  even_source0  0 0
Veven1  even_source1  0 0
Veven2  even_source2  0 0
Veven3  even_source3  0 pwl(0 {vdd} {repos1} {vdd} {repos1+edge} 0 {repos2} 0 {repos2+edge} {vdd})
Veven4  even_source4  0 pwl(0 0 {repos1} 0 {repos1+edge} {vdd})
Vodd0   odd_source0   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd} {repos1} {vdd} {repos1+edge} 0 {repos2} 0 {repos2+edge} {vdd})
Vodd1   odd_source1   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd} {repos1} {vdd} {repos1+edge} 0 {repos2} 0 {repos2+edge} {vdd})
Vodd2   odd_source2   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd} {repos1} {vdd} {repos1+edge} 0 {repos2} 0 {repos2+edge} {vdd})
Vodd3   odd_source3   0 pwl(0 {vdd} {idle0} {vdd} {idle0+edge} 0)
Vodd4   odd_source4   0 pwl(0 0 {repos1} 0 {repos1+edge} {vdd})
Vuse    use_source    0 pwl(0 0 {event1} 0 {event1+edge} {vdd} {event2} {vdd} {event2+edge} 0 {event3} 0 {event3+edge} {vdd} {event5} {vdd} {event5+edge} 0 {move0} 0 {move0+edge} {vdd} {move1} {vdd} {move1+edge} 0 {move2} 0 {move2+edge} {vdd})
Vsel32     sel32     0 pwl(0 0 {event0} 0 {event0+edge} 1 {event1} 1 {event1+edge} 0 {event2} 0 {event2+edge} 1 {event3} 1 {event3+edge} 0 {event6} 0 {event6+edge} 1)
Vsel_up    sel_up    0 pwl(0 0 {event3} 0 {event3+edge} 1 {event4} 1 {event4+edge} 0)
Vsel_down  sel_down  0 pwl(0 0 {event5} 0 {event5+edge} 1 {event6} 1 {event6+edge} 0)
Vload   load_source   0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*period} {vdd} {start+3*period+edge} 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd} {event5} {vdd} {event5+edge} 0 {event6} 0 {event6+edge} {vdd} {move0} {vdd} {move0+edge} 0 {move1} 0 {move1+edge} {vdd} {move2} {vdd} {move2+edge} 0)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* One transient. It stops after 22.1 ns for the probe, which sets the bits of
* the handoff codes from K, and resumes. The up and down handoffs are then
* timed, and every event gives its narrowest pulse.
* The step is capped at 10 ps with ngspice's default trtol of 7. The figures
* are differences of edges in one run, which move by under 0.5 ps when the
* step is halved (design notes, time-step convergence).
.control
set num_threads=1
option klu
stop when time > 22.1n
tran 10p 85.3n 0 10p
source $ROOT/benches/handoff_probe.ngs
delete all
resume

let events = vector(5)
let events[0] = 29.6e-9      $ up handoff
let events[1] = 39.6e-9      $ down handoff
let events[2] = 51.475e-9    $ move 16 to 15
let events[3] = 63.35e-9     $ move 33 to 32
let events[4] = 75.225e-9    $ move 48 to 47
source $ROOT/benches/handoff_events.ngs
let hand_worst = vecmax(worst_period[0,1])/unit
let pulse_ps = vecmin(narrowest)*1e12
echo "handoff_error_steps = $&hand_worst"
echo "min_pulse_ps = $&pulse_ps"
* each one-tap move shifts one period by about K fine steps
let move_least = vecmin(worst_period[2,4])/unit
echo "move_least_steps = $&move_least"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
