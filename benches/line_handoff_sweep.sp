Aegdel line handoff sweep bench: handoffs across the launch phase at 800 MHz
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

* launch times of the code bus and load toggle; each up handoff and its
* reverse come an eighth of a period later in the clock's phase than the last
.param start   = 0.85n     $ two toggles after power-up, 0.85n and 4.6n
.param event0  = 9.6n      $ tap 16, code 32
.param event1  = 14.6n     $ tap 17, code 0; K is measured by 22.1n
.param event2  = 24.6n     $ tap 16, code 32
.param up0     = 29.6n
.param back0   = 34.6n
.param up1     = 39.7563n
.param back1   = 44.7563n
.param up2     = 49.9125n
.param back2   = 54.9125n
.param up3     = 60.0688n
.param back3   = 65.0687n
.param up4     = 70.225n
.param back4   = 75.225n
.param up5     = 80.3812n
.param back5   = 85.3812n
.param up6     = 90.5375n
.param back6   = 95.5375n
.param up7     = 100.694n
.param back7   = 105.694n

* ------------------------------------------------------------------------------
* Tap codes, fine code selectors and load toggle
* ------------------------------------------------------------------------------
* Taps 16 (even tree) and 17 (odd tree) carry the handoffs: up from tap 16 at
* code 32 to tap 17 at 32 - K, and back.
Veven0  even_source0  0 0
Veven1  even_source1  0 0
Veven2  even_source2  0 0
Veven3  even_source3  0 {vdd}
Veven4  even_source4  0 0
Vodd0   odd_source0   0 0
Vodd1   odd_source1   0 0
Vodd2   odd_source2   0 0
Vodd3   odd_source3   0 {vdd}
Vodd4   odd_source4   0 0
Vuse    use_source    0 pwl(0 0 {event1} 0 {event1+edge} {vdd} {event2} {vdd} {event2+edge} 0 {up0} 0 {up0+edge} {vdd} {back0} {vdd} {back0+edge} 0 {up1} 0 {up1+edge} {vdd} {back1} {vdd} {back1+edge} 0 {up2} 0 {up2+edge} {vdd} {back2} {vdd} {back2+edge} 0 {up3} 0 {up3+edge} {vdd} {back3} {vdd} {back3+edge} 0 {up4} 0 {up4+edge} {vdd} {back4} {vdd} {back4+edge} 0 {up5} 0 {up5+edge} {vdd} {back5} {vdd} {back5+edge} 0 {up6} 0 {up6+edge} {vdd} {back6} {vdd} {back6+edge} 0 {up7} 0 {up7+edge} {vdd} {back7} {vdd} {back7+edge} 0)
Vsel32     sel32     0 pwl(0 0 {event0} 0 {event0+edge} 1 {event1} 1 {event1+edge} 0 {event2} 0 {event2+edge} 1 {up0} 1 {up0+edge} 0 {back0} 0 {back0+edge} 1 {up1} 1 {up1+edge} 0 {back1} 0 {back1+edge} 1 {up2} 1 {up2+edge} 0 {back2} 0 {back2+edge} 1 {up3} 1 {up3+edge} 0 {back3} 0 {back3+edge} 1 {up4} 1 {up4+edge} 0 {back4} 0 {back4+edge} 1 {up5} 1 {up5+edge} 0 {back5} 0 {back5+edge} 1 {up6} 1 {up6+edge} 0 {back6} 0 {back6+edge} 1 {up7} 1 {up7+edge} 0 {back7} 0 {back7+edge} 1)
Vsel_up    sel_up    0 pwl(0 0 {up0} 0 {up0+edge} 1 {back0} 1 {back0+edge} 0 {up1} 0 {up1+edge} 1 {back1} 1 {back1+edge} 0 {up2} 0 {up2+edge} 1 {back2} 1 {back2+edge} 0 {up3} 0 {up3+edge} 1 {back3} 1 {back3+edge} 0 {up4} 0 {up4+edge} 1 {back4} 1 {back4+edge} 0 {up5} 0 {up5+edge} 1 {back5} 1 {back5+edge} 0 {up6} 0 {up6+edge} 1 {back6} 1 {back6+edge} 0 {up7} 0 {up7+edge} 1 {back7} 1 {back7+edge} 0)
Vsel_down  sel_down  0 0
Vload   load_source   0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*period} {vdd} {start+3*period+edge} 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {up0} {vdd} {up0+edge} 0 {back0} 0 {back0+edge} {vdd} {up1} {vdd} {up1+edge} 0 {back1} 0 {back1+edge} {vdd} {up2} {vdd} {up2+edge} 0 {back2} 0 {back2+edge} {vdd} {up3} {vdd} {up3+edge} 0 {back3} 0 {back3+edge} {vdd} {up4} {vdd} {up4+edge} 0 {back4} 0 {back4+edge} {vdd} {up5} {vdd} {up5+edge} 0 {back5} 0 {back5+edge} {vdd} {up6} {vdd} {up6+edge} 0 {back6} 0 {back6+edge} {vdd} {up7} {vdd} {up7+edge} 0 {back7} 0 {back7+edge} {vdd})

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* One transient. It stops after 22.1 ns for the probe, which sets the bits of
* the up code from K, and resumes; every handoff of the sweep is then timed.
* The step is capped at 10 ps with ngspice's default trtol of 7. The figures
* are differences of edges in one run, which move by under 0.5 ps when the
* step is halved (design notes, time-step convergence).
.control
set num_threads=1
option klu
stop when time > 22.1n
tran 10p 113.6n 0 10p
source $ROOT/benches/handoff_probe.ngs
delete all
resume

let events = vector(16)
let events[0] = 29.6e-9    $ up, launch 0/8
let events[1] = 34.6e-9    $ back, launch 0/8
let events[2] = 39.7563e-9    $ up, launch 1/8
let events[3] = 44.7563e-9    $ back, launch 1/8
let events[4] = 49.9125e-9    $ up, launch 2/8
let events[5] = 54.9125e-9    $ back, launch 2/8
let events[6] = 60.0688e-9    $ up, launch 3/8
let events[7] = 65.0687e-9    $ back, launch 3/8
let events[8] = 70.225e-9    $ up, launch 4/8
let events[9] = 75.225e-9    $ back, launch 4/8
let events[10] = 80.3812e-9    $ up, launch 5/8
let events[11] = 85.3812e-9    $ back, launch 5/8
let events[12] = 90.5375e-9    $ up, launch 6/8
let events[13] = 95.5375e-9    $ back, launch 6/8
let events[14] = 100.694e-9    $ up, launch 7/8
let events[15] = 105.694e-9    $ back, launch 7/8
source $ROOT/benches/handoff_events.ngs
let sweep_worst = vecmax(worst_period)/unit
let pulse_ps = vecmin(narrowest)*1e12
echo "handoff_sweep_error_steps = $&sweep_worst"
echo "min_pulse_ps = $&pulse_ps"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
