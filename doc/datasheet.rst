=====================================
Aegdel datasheet
=====================================

1. Description
==============

Aegdel is a digital delay-locked loop on SKY130 at 1.8 V. It deskews the
fabric clock of a network-on-chip switch against the switch's clock tree for
any input from 400 to 800 MHz. The input clock passes a receiver and clock
gate, a coarse line of 64 NAND delay cells with even and odd tap trees, one
fine stage loaded by 32 switched MOS capacitor units and a tapered output
buffer, and then enters the tree. The tree's returning clock passes an
identical receiver and meets the input at a precharge phase detector with an
isolated reset. An extra NMOS on each precharge node, driven through an
inverter, keeps the feedback level from resetting Up, and slowed fall times
of the output inverters shrink the dead zone (A Design of Phase-Frequency
Detector for Low Jitter and Fast Locking Time of PLL, 2.1.1). Logic clocked at one eighth of the input, from a TSPC
divider, turns the detector's decisions into coarse and fine codes. The loop
settles where the delay from clk_in to the tree leaf is a whole number of
periods, so the tree's own delay need not be known. A standby state closes
the clock gate and holds both codes.

2. Pins
=======

The IP is the analog top (circuits/aegdel_analog.spice) and the logic
(rtl/aegdel_logic.sv). The pins that the fabric connects are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk_in
     - in
     - 1
     - input clock, 400 to 800 MHz
   * - clk_out
     - out
     - 1
     - deskewed clock into the tree, 250 fF
   * - clk_fb
     - in
     - 1
     - clock returning from the tree's leaf
   * - rst_n
     - in
     - 1
     - reset, asserted low, asynchronous
   * - stby_req
     - in
     - 1
     - standby request, asynchronous
   * - stby_ack
     - out
     - 1
     - standby entered, codes held
   * - locked
     - out
     - 1
     - clk_out is in lock and may be used
   * - cal_fail
     - out
     - 1
     - the cold start or a learned K failed
   * - reg_req, reg_we
     - in
     - 1 each
     - register request and write, four-phase handshake
   * - reg_addr, reg_wdata
     - in
     - 3, 8
     - register address and write data
   * - reg_ack, reg_rdata
     - out
     - 1, 8
     - register acknowledge and read data
   * - vdd, vss
     - supply
     -
     - 1.8 V +-5 %

The analog top and the logic are joined by the nets below. Buses are
separate nodes in the analog top, least significant bit first.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - Width
     - Function
   * - gate_en
     - logic
     - 1
     - opens the clock gate, synchronised inside on clk_in's falling edge
   * - pd_clear
     - logic
     - 1
     - every toggle clears the detector's decision latches
   * - even, odd, use_odd
     - logic
     - 5, 5, 1
     - tap code, tap 2*even, or 2*odd+1 when use_odd is high
   * - load
     - logic
     - 1
     - toggles with every change of use_odd or fine, which are captured
       together on the second or third retiming edge after it
   * - fine
     - logic
     - 6
     - fine code, bits 0 to 4 switch 1, 2, 4, 8 and 16 capacitor units and
       bit 5 one more, so codes 0 to 31 are binary and code 32 sets all six
   * - lead, lag
     - analog top
     - 1 each
     - detector decisions (clk_fb late, clk_fb early)
   * - clk_div
     - analog top
     - 1
     - clk_in divided by 8, the logic's clock
   * - closed
     - analog top
     - 1
     - high while the clock gate is closed

3. Registers
============

The registers sit behind a four-phase handshake from the host's own clock
domain and are listed below. A write to a read-only address is ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - control
     - bit 0 run, bit 1 code override
     - run 1, override 0
     - read and write
   * - 1
     - coarse override
     - 5:0, tap
     - 0
     - read and write
   * - 2
     - fine override
     - 5:0, count 0 to 32
     - 16
     - read and write
   * - 3
     - K, fine steps in one coarse step
     - 7:0
     - 21
     - read and write
   * - 4
     - vote threshold
     - 3:0, of a window of 8
     - 6
     - read and write
   * - 5
     - status
     - bit 0 locked, bit 1 cal_fail, bit 2 stby_ack
     - 0
     - read
   * - 6
     - coarse code
     - 5:0, tap
     - 0
     - read
   * - 7
     - fine count
     - 5:0
     - 0
     - read

A write of 3 to the control register loads the override codes and starts
tracking with the K register taken as measured. A write of 1 restarts a
stopped or failed loop from the cold start, and a write of 0 stops the loop
and holds its codes. Calibration and the first handoff write K, and a host
write of K counts as a measured value for handoffs but not for the park
rule.

4. Operation
============

4.1 Cold start
--------------

The loop starts by itself when reset is released. A coarse search from tap 0
moves in strides of two taps, one fresh decision each, until the decision
turns from lag to lead after at least one lag. It steps back one stride and
repeats in single taps. A bracket below tap 8 is passed over for the next
one, a period later, and strides stop at tap 60, so both codes the loop may
park on keep four taps to either end of the line. A two-tap stride moves both
tree indices, so the idle tree stays one tap from the active one and the
2:1 select never joins taps half a period apart.

A fine binary search then finds the lock point at the coarse code below the
bracket, and a second one at the next lower tap measures K when the first
lock point plus K fits in the fine range. The loop parks at whichever of the
two lock points puts the fine code nearer 16, a tie going to the higher fine
code because the loop delay grows as the die warms, and starts tracking.

4.2 Tracking
------------

The logic samples the decision latches through two flops once a divided
cycle and toggles pd_clear right after each sample. Tracking moves the fine
code one step when at least 6 of a window of 8 fresh decisions agree, so the
fastest correction is one step per 12 divided cycles. Four decisions after a
code move are dropped, because the move reaches the line three input
periods after the divided edge and the detector a whole loop (up to 12.5 ns
at ss) and the detector's latency later.

At either end of the fine range the tap moves by one and the fine code by K
the other way. The idle tap tree is set one cycle ahead, and use_odd and the
fine code are captured together inside the tap select and the fine stage on
a retiming edge, when both tree outputs are low, so no output pulse is
shortened. The lock flag watches the combined code (tap times K plus fine).
It rises after three windows within one step and falls after four
consecutive windows that each move the code the same way. A loss of lock
starts the wake search from the present codes, and a handoff that would
reach either end of the line restarts the cold start.

4.3 Standby and wake
--------------------

On a standby request the logic finishes the present vote window and any
register handshake, raises stby_ack, drops run and holds both codes, and the
gate closes. A request before the first lock stops the start-up, which
begins again on wake.

On wake the gate reopens and the logic searches the combined code from the
held codes with a step of 16 fine steps that halves at each reversal, one
fresh decision at a time. At a step of 8 or more a decision of neither side
keeps the direction and halves the step. A clean reversal is taken from the
window just before the first fresh one, since that window can only add
decisions on the new code to decisions that repeat the last move. At a step
of 4 or less a decision of neither side, or a reversal at a step of 2 or
less, ends the search, and the lock flag rises as tracking resumes.

4.4 Calibration cases
---------------------

A fine search that ends at either end of the range with every decision the
same has measured nothing. Where no K was measured, the cold start writes an
estimate halfway between 30 and the lower bound its decisions give, and K
counts as unmeasured. The first handoff uses the estimate, and the logic
then walks the new tap one fine step a decision to the same edge of the dead
zone that tracking left on the old tap, which gives K without the zone's
width. Every estimate counts as wide, so the lock flag falls at that
handoff, before the new code reaches the line, and rises three or four
windows after the walk.

cal_fail is raised when the search runs off the top of the line or when the
fine range is below one coarse step. Where the lower bound of K alone reaches
30, cal_fail is raised at calibration and the lock flag never rises. A lock
point near fine 5 gives the
same decisions for a fine range that spans one coarse step as for one that
doesn't, so a range that is too short is found by the walk, which runs off
the range and raises cal_fail. A learned K outside 12 to 30 raises cal_fail
as status, with tracking running and the lock flag low.

4.5 Sequence times
------------------

The sequences take the divided cycles listed below, from the logic bench
(RTL around the model on its fifteen lines).

.. list-table::
   :header-rows: 1

   * - Sequence
     - Divided cycles
   * - first code move after reset release
     - 4
   * - two-tap stride, with its fresh decision
     - 5
   * - fine search decision
     - 5, at most 5 a search
   * - lock flag after parking
     - about 36 (three windows)
   * - cold lock, logic bench at 800 MHz
     - 76 to 143
   * - cold lock, logic bench at 400 MHz
     - 106 to 216
   * - learning walk after a handoff with an estimated K
     - 10 to 45
   * - standby entry to stby_ack
     - 2 for the synchroniser, then up to one window (8, or 13 with a handoff)
   * - wake to first decision
     - 3 to leave standby, then 5
   * - wake search decision
     - 5, or 6 when it crosses a tap

5. Interface timing
===================

The timing at the IP's pins is listed below. Edges at clk_in and clk_fb are
those of the bench fixtures. clk_in is driven by a sky130_fd_sc_hd__clkbuf_8
through a pi wire of 50 ohm and 2 x 40 fF, and the tree is four
sky130_fd_sc_hd__clkbuf_16 with pi wires of 60 ohm and 2 x 50 fF and a
150 fF leaf. Edge times are from scratch decks of the gate design
(schematic), and cycle counts follow from the RTL.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition
     - From
   * - clk_in frequency
     - 400 to 800 MHz
     - any duty cycle the receiver passes, 50 % in every bench
     - specification
   * - clk_in edge at the pin, 10 to 90 %
     - 174 ps at tt, 243 ps at ss
     - bench fixture
     - schematic
   * - clk_fb edge at the pin, 10 to 90 %
     - 269 ps at tt, 373 ps at ss
     - tree of the benches
     - schematic
   * - clk_out load
     - 250 fF
     - every bench
     - specification
   * - rst_n release to the first code move
     - 4 divided cycles
     - clk_in running and stby_req low, release synchronised by two flops
     - logic bench
   * - reg_req rise to reg_ack rise
     - third rising edge of clk_div
     - reg_we, reg_addr and reg_wdata held from reg_req rise to reg_ack rise
     - RTL
   * - reg_rdata valid
     - from reg_ack rise to the next access
     - read
     - RTL
   * - reg_req fall to reg_ack fall
     - third rising edge of clk_div
     -
     - RTL
   * - stby_req rise to stby_ack rise
     - 2 divided cycles, then up to one window (8, or 13 with a handoff)
     - stby_req held high
     - RTL, logic bench
   * - stby_ack rise to gate closed
     - second falling edge of clk_in
     - no register access open
     - clock gate design
   * - stby_req fall to gate open
     - second falling edge of clk_in
     - gate_en rises without clk_div
     - clock gate design
   * - wake to the first decision
     - 3 divided cycles, then 5
     -
     - RTL, logic bench
   * - locked, cal_fail, stby_ack
     - change on rising edges of clk_div
     - asynchronous to the fabric
     - RTL

6. Results by corner
====================

The results are listed by block, each with the run that made it and whether
it comes from the model, the schematic or an extracted layout. The
schematics are simulated with junction areas and estimated wire loads, with
the kit cells inside the tap select and the fine stage taken from the kit's
layout, extracted (C only), at 800 MHz unless stated. A run named
``ciM:BENCH`` is that bench inside ``signoff run signoff/aegdel.toml`` at the
corner of its column, in the clean-clone CI run of commit bb8f941 at the
converged time steps; ``ciL:BENCH`` and ``ciB:BENCH`` are the same in the
clean-clone CI runs of commits 31e21ba and 6e08f87.

6.1 Delay line
--------------

The delay line results are listed below. The line bench drives the line
through the input receiver, as the top does.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
     - Run
     - From
   * - Line range, ns
     - 6.64
     - 8.61
     - 5.57
     - at least 2.5
     - ciM:line
     - schematic
   * - Coarse step, ps
     - 105.3 to 107.9
     - 136.4 to 139.6
     - 88.6 to 90.7
     -
     - ciM:line
     - schematic
   * - Delay at tap 0 and fine code 0, ns
     - 1.377
     - 1.824
     - 1.140
     -
     - ciM:line
     - schematic
   * - Fine range over the largest coarse step
     - 1.670
     - 1.332
     - 1.822
     - at least 1.0
     - ciM:line
     - schematic
   * - Largest fine step, codes 32 down to 0, ps
     - 5.9
     - 6.4
     - 5.5
     - at most 15
     - ciM:line
     - schematic
   * - Fine steps the wrong way
     - 0
     - 0
     - 0
     - none (own row)
     - ciM:line
     - schematic
   * - Capture ahead of the retiming edge that uses it, least over the fine sweep, ps
     - 976.0
     - 858.8
     - 1040.6
     - at least 300 (own row)
     - ciM:line
     - schematic
   * - Peak of the gated register clocks, % of the supply
     - 102.6
     - 103.3
     - 102.0
     - at least 95 (own row)
     - ciM:line
     - schematic
   * - First edge after a fine change against its settled delay, fine steps
     -
     - 0.354
     - 0.016
     - at most 1 (own row)
     - ciM:fine_first_edge
     - schematic
   * - Narrowest output pulse across handoffs and one-tap moves, ps
     - 527.0
     - 479.0
     - 514.3
     -
     - ciM:line_handoff
     - schematic
   * - Largest period error across a handoff, fine steps
     - 0.44
     - 0.89
     - 0.58
     - at most 1 (own row)
     - ciM:line_handoff
     - schematic
   * - The same, code launch swept across one period, fine steps
     -
     - 0.39
     -
     - at most 1 (own row)
     - ciM:line_handoff_sweep
     - schematic

Off fine units hold their plates at the supply, so no edge depends on the
code before it.

6.2 Detector
------------

The detector is drawn (Detector layout), and every bench that holds it
simulates its extraction. Its results with schematic receivers and divider
are listed below, from the detector bench in ciM at each corner, with its
ten mismatch samples at tt. Each run reads lead and lag at three rising
edges of the divided clock with the clear toggled on each, as the logic
reads them, and counts a decision only when all three reads agree at full
swing. The chart holds errors of -20, +20, +325, -175, +480 and -480 ps and
both wrapped 800 ps errors.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
     - Run
     - From
   * - Dead zone, worse side, ps
     - 4.02
     - 9.02
     - 3.84
     - at most 15
     - ciM:detector
     - extracted
   * - Decision edges at the pins, lead and lag, ps
     - -0.06 and -7.06
     - +1.95 and -16.08
     - -0.21 and -7.92
     -
     - ciM:detector
     - extracted
   * - Chart errors, long and wrapped errors included
     - 0
     - 0
     - 0
     - at most 0
     - ciM:detector
     - extracted
   * - Dead zone over 10 mismatch samples, ps
     - 8.33 in the widest
     -
     -
     - at most 15
     - ciM:detector
     - extracted
   * - Lead decision edge at the pins under mismatch, three sigma, ps
     - -9.47 to 6.81
     -
     -
     - within 25
     - ciM:detector
     - extracted
   * - Lag decision edge at the pins under mismatch, three sigma, ps
     - -15.64 to -0.53
     -
     -
     - within 25
     - ciM:detector
     - extracted

6.3 Loop, divider and standby
-----------------------------

The loop results come from the loop bench's settling run (receivers,
detector and tree on transistors, forward line and divider modelled from
that corner's open-loop runs of the transistor path at the codes the run
visits) and its check run (every block on transistors at static codes).
They are listed below with the divider and standby results.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
     - Run
     - From
   * - Static phase error at the pins (larger of settled error and wider edge), ps
     - 7.1
     - 16.0
     - 8.1
     - at most 25
     - ciM:loop, settling run and sweep
     - schematic, line and divider modelled
   * - Lock (settling run locked, check run right at both codes)
     - 1
     - 1
     - 1
     - 1
     - ciM:loop
     - schematic, line and divider modelled
   * - IP power at 800 MHz with 250 fF, mW
     - 3.68
     - 3.24
     - 4.30
     - at most 8 (tt)
     - ciM:loop, check run
     - schematic
   * - Model against transistors on the settling run's phase step, %
     - 16.6
     - 6.9
     - 18.8
     - at most 20
     - ciM:loop
     - model and schematic
   * - Divide ratio at 400 and 800 MHz
     - 8
     - 8
     - 8
     - 7.99 to 8.01
     - ciM:divider
     - schematic
   * - Standby current with clk_in at 800 MHz, uA
     - 18.8
     -
     -
     - at most 20
     - ciM:standby
     - schematic, extracted detector
   * - Narrowest pulse at clk_gated as the enable edge is swept, ps
     - 584
     -
     -
     -
     - ciM:standby
     - schematic, extracted detector

The static phase error bounds where the loop can rest, since it rests
anywhere inside the dead zone whatever the tree delay. The settled errors
were 6.2, 9.6 and 1.7 ps with clk_fb early at tt, ss and ff. The power is
the IP supply's mean in the check run's early case.

6.4 Model
---------

The model's results come from the model bench (ciM:model), with the model's
parameters from that run's block runs of the schematics at the corner, and
are listed below. The model's fine curve is measured at taps 4 and 20 and
interpolated by tap. Relock is the worst of 400 and 800 MHz, the lock point
near each end of the line, and +40 and -40 C of drift in standby where the
range allows (only +40 C at ss and only -40 C at ff).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
     - Run
     - From
   * - Cold lock from reset at 400 MHz, us
     - 3.31
     - 2.07
     - 1.93
     - at most 20
     - ciM:model
     - model
   * - Cold lock from reset at 800 MHz, us
     - 1.04
     - 1.22
     - 0.97
     - at most 20
     - ciM:model
     - model
   * - Relock after wake with 40 C of drift, ns
     - 680
     - 860
     - 860
     - at most 1000
     - ciM:model
     - model

6.5 Logic, flow and jitter
--------------------------

The logic's results and the random-jitter estimate are listed below. The
flow figures are from run sim_power2 (``signoff sim`` of the flow bench),
and the jitter figures from the jitter bench in ciM.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Limit
     - Run
     - From
   * - Logic bench failures
     - 0 of 60 cases, ramp_learn_k_tt_f10 a listed miss
     - none
     - logic_check
     - RTL around the model
   * - Unknown outputs after reset
     - 0
     - none
     - ciM:logic
     - RTL
   * - Setup slack, slow and fast corners, 5 % derate, ns
     - 0.415 and 5.615
     - not negative
     - sim_power2
     - routed logic
   * - Hold slack, slow and fast corners, 5 % derate, ns
     - 0.143 and 0.101
     - not negative
     - sim_power2
     - routed logic
   * - Routing violations
     - 0
     - none
     - sim_power2
     - routed logic
   * - Logic power at 100 MHz, tt, mW
     - 4.05
     - at most 8 with the IP's power (goal)
     - sim_power2
     - routed logic, activity of the reset bench
   * - Random jitter at 800 MHz, ps rms, tt, ss and ff
     - 2.47, 3.18 and 1.70
     - at most 3 (stretch, missed at ss)
     - ciM:jitter
     - estimate from .noise and simulated sensitivities

7. Plots
========

7.1 Tuning curves
-----------------

The delay of the line against its coarse and fine codes is shown below at
the three corners (ciL:line, schematic). The coarse
curve is the delay at each tap node over tap 0, and the fine curve the delay
from the even tree's output to clk_out over fine code 0, on tap 0. The delay
at tap 0 and fine code 0 is given in each label. ``make tuning`` remakes the
three runs and the plot.

.. figure:: tuning_curves.png

   Delay against coarse and fine code at tt, ss and ff (ciL:line,
   schematic).

7.2 Lock transient
------------------

The phase error at the pins and the combined code of the settling run at tt
are shown below from 90 ns (run ciB:loop/tt_025C_1v80, schematic with the
line and divider modelled). The plot is made by ``make plots``.

.. figure:: lock_transient.png

   Lock transient at tt (ciB:loop/tt_025C_1v80).

7.3 Phase noise by source
-------------------------

The phase noise at clk_out is shown below by source. It is an estimate from
.noise at each stage's switching point and simulated delay sensitivities,
because ngspice has no periodic noise analysis and its devices are silent
in transient. The figures are from ciL:jitter at tt, ss and ff (schematic).

.. figure:: phase_noise_by_source.png

   Phase noise by source, estimate from .noise (ciL:jitter).

7.4 Detector layout
-------------------

The drawn detector is shown below, as written by layout/detector.py and
checked in run lay2 (drawn layout). The plot is made by
``make layout-plot``.

.. figure:: detector_layout.png

   Detector layout (lay2).

8. Integration notes
====================

The lock flag is the fabric's sign that clk_out may be used. It is low
through the cold start, which takes about 1 to 3 us on the model, and
through a relock after wake. Strides of two taps move the output edge by up
to two coarse steps at once before the first lock. A handoff while tracking
moves one output period by at most 0.89 fine steps (ciM:line_handoff,
schematic), and a first handoff made with an estimated K can move the edge
by more, with the lock flag low. locked, cal_fail, stby_ack and reg_ack
change on clk_div, so the fabric must synchronise them into its own clock
domain.

The tree's leaf must return to clk_fb with an edge like the bench's
(section 5). The loop settles at a whole number of periods, so the tree may
have any delay, because the line covers more than one period of the slowest
input at every corner (5.57 ns at ff against 2.5 ns, section 6.1).

stby_req is a level. A request that falls before stby_ack rises is dropped,
so the fabric should count on the held codes only once stby_ack is high.
clk_in runs in standby in every bench, and the gate reopens on its falling
edges at wake, so clk_in must keep running through standby. A register
access in standby opens the gate for its own duration, so the
divided clock runs while the handshake is open. A write of 0 to the control
register stops the loop and holds its codes, and a write of 1 restarts it
from the cold start.

The standby current is specified at the typical corner. The block benches
run once at the range crossings (Aegdel range crossings, sections 3 and 5,
run mend_crossings, schematic with the detector extracted) gave 20.1 uA at
ss, 1.71 V and 125 C, 57.1 uA at ff, 1.71 V and 125 C, 74.5 uA at ff,
1.89 V and 125 C with passives opposite the transistors, and 19.4 uA at ff,
1.89 V and -40 C, so a standby power budget for a fast, hot die should allow
about 80 uA; most of it is the devices' leakage at 125 C. Every other block
row held at every crossing, the detector's chart included.
