=====================================
Aegdel design notes
=====================================

These notes record how the first loop was built, the failures met on the way
with their cause and fix, and the run times. Every figure names the run that
made it. All circuit figures are from schematics (no layout is drawn yet),
simulated with junction areas and estimated wire loads. A run named
``BENCH/CORNER`` is ``signoff sim signoff/aegdel.toml BENCH --corner CORNER``.

1. Loop bring-up
================

The loop was closed first on behavioural blocks and the blocks were then
swapped for transistors. The behavioural blocks were the models in model/
(line_model, detector_model, divider_model), co-simulated with the real logic
in d_cosim through a wrapper of their own, and each step was a mode of the
loop bench (``--step NAME``). The modes and the wrapper were removed when
the bench's runs became plain decks, and the steps below are not repeated in
CI.

.. list-table:: Bring-up steps at tt_025C_1v80, 800 MHz
   :header-rows: 1

   * - Step
     - Transistors
     - Models
     - Result
   * - 1, behavioural
     - tree
     - line_model, detector_model, divider_model, receivers left out
     - locked = 1, static phase error 2.3 ps at the pins, 845 CPU s
       (``--step behavioural``, model)
   * - 2, settling run
     - tree, both receivers, detector
     - line and divider fitted to the open-loop runs of the transistor line
     - 5 moves from -27 ps to -4.5 ps at the pins in 0.9 us; the lock flag
       had not risen yet, so the run was lengthened to 1.2 us
       (``loop.py`` settling run, schematic). With the present detector and
       the measured fine curve in the fitted line, loop/tt_025C_1v80 moved
       from fine 2 to 6, raised the lock flag at 724 ns and held -7.4 ps at
       the pins.
   * - 3, check run
     - every block, codes static
     - none (the logic's clear from a source)
     - every input edge reached clk_out and the leaf, clk_div at 8.000
       periods, lag decided in every divided cycle at -99 ps and -59 ps
       (scratch run at tap 15, schematic); in loop/tt_025C_1v80, lag at
       -28.7 ps and lead at +29.3 ps in every divided cycle
   * - 4, whole loop
     - every block, with the logic in d_cosim
     - none
     - stopped after 75 ns of simulated time in 17 CPU minutes with the
       machine loaded, so the two runs stand in its place

2. Closed-loop runs
===================

A whole closed loop on transistors (about 2,200 FETs and 12,500 circuit
equations at the kit's models) simulates at about 5 CPU seconds per
nanosecond, so the 0.9 us that the loop needs to settle and raise its lock
flag costs over an hour a corner. The loop bench therefore uses the two runs
that the specification allows in its place, and prepares them with two
open-loop transients of the whole transistor path.

Every run of the loop bench is a plain ngspice deck in benches/ (loop_codes.sp,
loop_sides.sp, loop_tree.sp and loop_settling.sp), in which the script fills
in only the kit files, the supply, the codes, the times and the file names,
so each can be run by hand.

The first open-loop transient of the whole IP steps the code through taps
0, 4 and 16 at fine 0 and tap 0 at fine 32, and a piecewise-linear fit of
those phases gives the tap at which the first whole period with four taps
of headroom lies. The second steps the fine code through 0, 8, 16, 24 and
32 at that tap and at its neighbour on the side the lock point leans to.
These fine curves, not the fit, place everything that follows. K for the
settling run is the phase between the two taps at fine 0 over the mean fine
step of the lower one.

Beside the first open-loop run, one sweep measures the two sides of the dead
zone at the pins, with the receivers loaded by the first stages of their
next blocks and clk_fb driven through the tree's last stage and leaf. The
error at the pins steps by 1 ps from +22 to -22 ps, three periods each, with
the decision latches cleared as each error starts and read as it ends. The
lead edge is the innermost error of the run of lead decisions from the late
end, the lag edge that of the run of lag decisions from the early end.

The settling run starts on the side where the offset widens the zone, so
that the loop comes to rest at the wider side. Its code is the one, at
either tap, that lies 2 to 3 fine steps beyond that side's edge, so that
the loop makes exactly three moves, and of those the one nearest 2.75 steps.
The check run holds two codes whose measured phase lies at least two fine
steps beyond each edge, both in one transient. A check case counts as right
when every edge reaches clk_out and the leaf, clk_div runs at 8 periods, its
measured error lies beyond the edge it was placed by, and every decision is
the one that edge calls for.

The settling run keeps the receivers, the detector and the tree on
transistors, models the forward line and the divider from the open-loop
runs, and runs the real logic in d_cosim. It ends one vote window (11
divided cycles) after the lock flag rises, and its static phase error is
the mean at the pins over that window.

The failures met while bringing the loop up are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first behavioural loop started 48 ps from lock instead of about
       21 ps
     - Its preset ignored the delay of the edge that drives the tree.
     - The tree's delay is measured from the start of that edge, and the
       preset uses it.
   * - The waveform reader refused a closed-loop record
     - wrdata printed eight digits, so two time points 10 fs apart read as
       equal.
     - The loop decks set numdgt to 12.
   * - An open-loop run of the whole IP took 3 to 4 minutes per code
     - The operating point failed gmin stepping at every run.
     - Every loop transient starts with uic, and the first divided cycles
       are discarded.
   * - The preset cost 23 divided cycles of the transistor run
     - Four register writes through the four-phase handshake.
     - The co-simulation wrapper deposits the override registers once the
       logic's reset is released and writes only the control register.
   * - At ss and ff the settling run started at fine 0 and handed off at
       once
     - The lock point fell two fine steps above 0, so the early start was
       clamped, and the handoff uses the nominal K of 21 where the line has
       27.6 fine steps a tap at ss, which moved the line by 32 ps.
     - A lock point within the start margin of fine 0 is taken one tap
       lower, where the fine code has room on both sides (open-loop data of
       loop/ss_n40C_1v71: tap 7, fine 29.7).
   * - The check run of loop/tt_025C_1v80 decided neither at its early
       case, so the bench reported locked = 0
     - The case sits three fine steps below the settling run's lock code,
       which comes from the fitted line; on transistors it read +0.9 ps,
       inside the dead zone, since the fit is about 19 ps off at that code.
     - The bench measures fine curves of the transistor path at the lock
       tap and its neighbour and places both check codes from them. The
       fit's lock point was 3.8, 12.8 and 2.0 fine steps off the measured
       one at tt, ss and ff (loop/tt_025C_1v80, loop/ss_n40C_1v71,
       loop/ff_125C_1v89).
   * - The late check case of loop/ss_n40C_1v71 was reported wrong although
       it decided lead in every divided cycle
     - The bench required the measured error to clear the placement bound
       of 29.8 ps, which holds two fine steps of margin, and the case read
       29.5 ps on transistors against 30.6 ps in the open-loop curve.
     - The measured error must clear the dead-zone side (20 ps); the margin
       belongs to the placement only. The same records then give right
       decisions in both cases.
   * - The whole transistor loop would take hours a corner
     - About 2,200 FETs at the kit's models simulate at 5 to 14 CPU seconds
       a nanosecond, more with the machine loaded.
     - The two runs that the specification allows stand in its place.

3. Block notes
==============

3.1 Delay line
--------------

The delay cell is two NAND2 gates with nfet_01v8_lvt pull-downs, since a
regular 0.42 um nfet gave 135, 193 and 100 ps steps (tt, ss, ff) in a bare
chain, too slow at the slow corner. The coarse step in the full line bench is
about 105 ps at tt, above the plan's 70 ps, because of the tap wire and the
tree inputs. The range has a wide margin (line/ff_125C_1v89 gave 5.67 ns
against 2.5 ns), so the step was not tuned down.

The kit's dfxtp_1 takes 217, 325 and 163 ps from clock to Q (tt, ss, ff). The
window in which both tree outputs are low is about 450 ps at ss, too tight
for the NOR, the flop and an inverter. Two slow inverters between each tree
and the 2:1 NAND move the select change into the middle of that window.

A fine stage with one lvt pull-down gave a fine range of only 0.85, 0.50 and
1.08 coarse steps (tt, ss, ff), because the fine range hardly moves with the
corner while the coarse step grows by half at ss. Two regular nfets in series
gave 1.53, 1.03 and 1.75 coarse steps. That spread is wider than the plan's
window of 1.2 to 1.8 at every corner, so the slow corner sits low.

The first fine stage lost clk_out edges at ss from code 15 on, because its
loaded edge did not finish inside the half period. The driver is now a pfet
of 8 um and a single nfet of 3 um, and each unit is a pfet_01v8 of 0.84/0.72
um in accumulation (gate on the node, well, source and drain on the switched
node). Its capacitance stays nearly flat over the swing, so the fine range
grows at ss as the coarse step does, where the earlier lvt nfet unit loaded
the edge only above its threshold. The join NAND of the tap select was
widened to 3.5 um to drive the larger fine-stage input at ss. The line bench
steps the fine code with an XSPICE register clocked 100 ps after clk_out
rises, since at 250 ps the code landed on the fine node's edge at ss and left
units part-charged. ngspice read the comparison operators of a ``let`` in
the bench as file redirection, so the first bench printed no figure.

A jump between taps about half a period apart can stall the 2:1 select: at
ff, taps 0 and 63 are never low together, so the retiming flop gets no
clock. One-tap moves are not affected. The cold-start search keeps the idle
tree one tap from the active one in its two-tap strides, so it never asks
for such a jump.

The tap select's delay depends on where the selected tap enters the stacks
of its NAND and NOR gates. A whole-IP open-loop run at ss stepping taps 4 to
12 at fine 0 (scratch run on the kit files of loop/ss_n40C_1v71, schematic,
448 CPU s) gave single steps of 161, 137, 165, 48, 159, 147, 155 and 144 ps,
so the step from tap 7 (odd tree, index 3) to tap 8 (even tree, index 4) is
90 ps short and the steps on either side are up to 25 ps longer than the
line bench's largest. The line bench times only its group-boundary moves
and the whole range, which do not show it. K therefore differs from one pair
of taps to the next (10 fine steps for taps 7 and 8 at ss against about 30
elsewhere), and the fine range of 167 ps covers a 165 ps step with little to
spare. It stands in signoff/pending as tap-select-position until the trees
are balanced.

The line figures are listed below (line/tt_025C_1v80, line/ss_n40C_1v71 and
line/ff_125C_1v89, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range_ns
     - 6.771
     - 8.789
     - 5.682
   * - coarse step, ps
     - 104.6 to 107.5
     - 135.8 to 139.9
     - 88.1 to 90.9
   * - fine_range_ps
     - 145.5
     - 165.8
     - 124.7
   * - fine_overlap
     - 1.353
     - 1.185
     - 1.373
   * - fine_step_ps (largest)
     - 6.92
     - 7.15
     - 4.28
   * - line_delay0_ns
     - 0.962
     - 1.299
     - 0.786
   * - min_pulse_ps across one-tap moves
     - 529
     - 436
     - 568

3.2 Detector
------------

The detector is the precharge type with an isolated reset (A Design of
Phase-Frequency Detector for Low Jitter and Fast Locking Time of PLL, 2.1.1).
Each precharge node is emptied only by a two-NMOS stack driven by the other
input and by that input through a long inverter, so the reset lasts only for
that inverter's delay and the feedback level never resets Up. The inverters
that form Up and Dn have a weak 0.42/0.6 pull-down, so short pulses are
stretched. Four latches follow, two of which record a pulse that outlasts its
own input's high phase and count it for the other side.

The failures met while sizing it are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Neither decision within 20 ps at first
     - The reset stack was far faster than the evaluation.
     - Stacks sized against each other, receivers in front.
   * - Up stuck high and the sign inverted by the long latch
     - A short reset window left the precharge node at 0.95 V.
     - Reset inverters lengthened to 0.5 um, reset stack widened to 1 um.
   * - A "both" side at 6 ps
     - Evaluation slightly slow against the reset.
     - Evaluation stack widened to 3 um.
   * - Neither decision at 31 ps in every ss run
     - The operating point leaves both pulses at mid-rail, so the early clear
       was overridden.
     - The bench clears after the first edges.
   * - A decision measure flagged as failed
     - A low output sits at -5 uV and the sentinel test was "below 0".
     - Sentinel -1, test "below -0.5".

The first chart of decisions over a period had errors at tt and ss in runs
that began with a lone edge. The long latches tested the stretched Up and
Dn, whose slow fall reached ref's falling edge at ss. They now test plain
inverters on the unstretched nodes, and the lead and lag latches were given
a strong pull-up so that one pulse sets them within its cycle (a weak one
made the decision depend on the time step).

The detector figures are listed below (detector/tt_025C_1v80 with its ten
mismatch samples, detector/ss_n40C_1v71, detector/ff_125C_1v89, schematic).
The pin figures are taken with clk_fb driven through the tree's last stage
and leaf.

.. list-table::
   :header-rows: 1

   * - Run
     - dead_zone_ps
     - lead side
     - lag side
     - offset_ps
     - pin lead / lag, ps
     - chart_errors
   * - tt_025C_1v80
     - 6.6
     - 6.6
     - 5.5
     - -2.3
     - 4.0 / -8.5
     - 0
   * - ss_n40C_1v71
     - 9.1
     - 9.1
     - 8.0
     - -8.8
     - -1.2 / -16.3
     - 0
   * - ff_125C_1v89
     - 3.0
     - 3.0
     - 1.8
     - -2.8
     - -0.5 / -5.1
     - 0
   * - tt sample 1
     - 18.4
     - 6.1
     - 18.4
     - -4.9
     - 2.9 / -12.7
     - 0
   * - tt sample 2
     - 12.4
     - 12.4
     - 1.9
     - 6.3
     - 12.1 / 0.5
     - 0
   * - tt sample 3
     - 15.8
     - 15.8
     - 3.3
     - 11.6
     - 18.3 / 4.8
     - 0
   * - tt sample 4
     - 20.2
     - 3.8
     - 20.2
     - 9.1
     - 13.9 / 4.3
     - 0
   * - tt sample 5
     - 13.2
     - 13.2
     - 1.2
     - -1.5
     - 3.8 / -6.7
     - 0
   * - tt sample 6
     - 10.4
     - 2.4
     - 10.4
     - -4.7
     - 0.2 / -9.6
     - 0
   * - tt sample 7
     - 11.8
     - 4.0
     - 11.8
     - -11.7
     - -5.6 / -17.8
     - 0
   * - tt sample 8
     - 7.3
     - 7.3
     - 5.7
     - -3.4
     - 1.7 / -8.5
     - 0
   * - tt sample 9
     - 6.5
     - 6.5
     - 3.8
     - -1.7
     - 5.3 / -8.7
     - 0
   * - tt sample 10
     - 6.2
     - 6.2
     - 5.8
     - -2.9
     - 1.9 / -7.7
     - 0

The mismatch samples miss the specification's 15 ps in samples 1, 3 and 4 (18.4, 15.8 and 20.2 ps). The nominal
zone is about 12 ps wide at tt, so a centre offset above about 9 ps from the
detector and the two receivers pushes one side past the limit. Longer and
wider race devices (reset and evaluation stacks and the reset inverters) are
the next step; the row stays in signoff/pending until then.

3.3 Clock gate and divider
--------------------------

The failures met on the gate and the divider are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The gate never opened at ss_n40C_1v71
     - One receiver inverter drove both flops and a NOR, and the flop's
       keeper beat its pull-up at the slow corner.
     - Receiver of two inverters, the first loaded only by the second.
   * - Edge offset between the pins of 11.7 ps (tt) and 25.5 ps (ss)
     - A plain 0.42 um receiver switches late on the slow tree-leaf edge.
     - First inverter nfet_01v8_lvt 0.65 um and pfet 1.5 um: 3.1, 9.8 and
       3.4 ps (tt, ss, ff, scratch deck).
   * - closed pulsed every cycle while the gate was open
     - Precharged TSPC flops glitch after every falling edge.
     - Flops of two non-precharged TSPC latches.
   * - The first standby bench took over 15 CPU minutes
     - About 1,500 measures on every saved node.
     - Only the needed vectors saved, three pulses timed after each enable
       edge.

The pin edges from the fixtures are slower than the plan assumed: 174 ps at
clk_in and 269 ps at the tree leaf (10 to 90 %, tt), 243 and 373 ps at ss.
The divider was checked outside the benches for hold and wake at every
corner, at 400 and 800 MHz: the divided phase that holds standby keeps
exactly four input edges, every stage sits at a rail during hold, and the
first period after wake is full length.

3.4 Logic
---------

The lock detector first dropped the flag on any four steps one way. Slow
temperature drift, which tracking follows correctly, then dropped the flag
and started a search on the live clock. The flag now falls only after four
consecutive vote windows that each move the code the same way. The logic
bench's slow-drift case (58 steps and three handoffs with the flag held)
covers it. A register access in standby could leave reg_ack high because the
gate closed before the logic saw reg_req fall, so gate_en also includes
reg_ack. The logic bench's standby case makes two accesses with clk_div
gated by gate_en.

The cold start, calibration and wake search were added on the same bench
(27 cases, none failing; logic bench in Icarus, RTL around the bench's own
behavioural line and detector). The lock flag must clear on the edge that
enters standby, because clk_div stops right after it and a flag left high
would read as locked through the whole wake. The bench's standby cases first
waited a fixed count of divided cycles for stby_ack, which never came once
the gate had stopped clk_div, so they now wait in time. A case with the first
wake step planted at 4 instead of 16 was not caught by the wake cases, and
the rule that a no-vote at a step of 8 or more keeps the direction is built
but no case tells it apart from ending the search, because the bench's
detector gives no-votes only inside the dead zone and beyond 0.4 T. K found
by the searches can be off by up to the dead zone's width, because a search
stops anywhere inside it: after a learned K of 25 at ss, the next handoff
moved the phase by about 15 ps and the lock flag held.

3.5 Tools
---------

The kit's FET models are subcircuits that carry their own binned models, so
ngspice's subcircuit expansion grows with the square of the FET count: about
8 s for 640 FETs, 86 s for 1,900 and 335 s for 3,800 (scratch decks). The
operating point of the whole line failed gmin stepping and cost minutes at
each run, so the loop bench starts its transients with uic. The Icarus shim
of d_cosim reports a time reversal whenever ngspice steps back after a
rejected time point. The loop bench counts those lines and prints the count
rather than failing on them.

4. Run times
============

The CPU time of each bench run is listed below, from the runs named in
the sections above (one ngspice thread a run). Wall time equals CPU time when
a run has a core to itself. CI runs every bench at every corner side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in CI
   * - line
     - 503 to 676 s
     - 3 corners
   * - detector
     - 214 to 289 s a corner, about 190 s a sample
     - 3 corners and 10 samples
   * - divider
     - 23 to 29 s a corner, both frequencies
     - 3 corners
   * - standby
     - 337 s
     - 1
   * - logic
     - under 1 s
     - 1
   * - loop
     - 4,720 s at tt, 4,429 s at ss, 5,290 s at ff (table below)
     - 3 corners

The loop bench's runs are listed below. The first three columns are
ci:loop/tt_025C_1v80, ci:loop/ss_n40C_1v71 and ci:loop/ff_125C_1v89, the
bench inside ``signoff run`` in a clean-clone CI run, with CPU seconds from
the operating system. The last column is loop/ff_125C_1v89 of the bench
before its last change (start four fine steps beyond an 8 ps dead-zone
side, check run after the settling run), in wall seconds of a run that had
a core to itself.

.. list-table::
   :header-rows: 1

   * - Run of the loop bench
     - tt
     - ss
     - ff
     - ff, earlier bench
   * - open loop, five codes stepped, 48.8 ns
     - 533 s
     - 515 s
     - 538 s
     - 553 s
   * - fine curves, ten codes stepped, 60 ns
     - 601 s
     - 574 s
     - 595 s
     - 657 s
   * - settling run
     - 2,611 s, 804 ns
     - 2,434 s, 834 ns
     - 3,207 s, 1,054 ns
     - 3,968 s, 1,200 ns
   * - check run, two codes, 90 ns (beside the settling run)
     - 975 s
     - 906 s
     - 950 s
     - 813 s
   * - serial chain
     - 3,745 s
     - 3,523 s
     - 4,340 s
     - 5,991 s

The settling run rejects about 3,000 time points in its co-simulation
(2,992, 2,939 and 2,585 time reversals reported by the Icarus shim) and
costs 2.9 to 3.3 CPU seconds a simulated nanosecond. With the earlier start,
ff made seven moves, because its dead-zone side at the pins is only 5.1 ps
and its fine step 3.5 ps, and the lock flag rose at 1,134 ns of the 1.2 us
run. The bench now starts three steps beyond the 8 ps side, which saves one
move at every corner, and runs the check run beside the settling run, since
it needs only the fine curves. The ff chain of 72 minutes sets the wall
time, and the bench's minutes stay at 110.

The whole .ci/run of that CI run took 4,571 s of wall time on 8 cores, of
which ``signoff run`` took 4,548 s. The loop bench took 14,439 CPU seconds
at the three corners, and with the block benches of the table above the
sign-off comes to about 19,000 CPU seconds, over the budget of about
12,000 s in the architecture's section on budgets. It stands in
signoff/pending as ci-budget.

4.1 Cost of the co-simulation
-----------------------------

Most of the settling run's cost came from one ngspice setting, not from
the event coupling. ngspice lowers trtol from 7 to 1 in every deck that
holds an XSPICE device (its log says "Reducing trtol to 1 for xspice 'A'
devices") unless ``xtrtol`` is set, so the earlier comparison with static
sources ran at trtol 7 against trtol 1. At equal trtol the coupling costs
about 2 % more iterations. The settling deck now sets ``xtrtol=3``. The
pieces below are 100 ns of the settling deck at tt with a line fit written
by hand, preset tap 5 fine 3 (scratch runs, schematic, CPU from the
operating system on a loaded machine, about 20 % apart from run to run).

.. list-table::
   :header-rows: 1

   * - Setting
     - Accepted
     - Rejected
     - Iterations
     - CPU s
     - Phase at the pins against trtol 1
   * - trtol 1, forced
     - 8,994
     - 2,086
     - 41,728
     - 239
     - 0
   * - xtrtol=7
     - 6,144
     - 103
     - 25,548
     - 154
     - +1.20 ps
   * - xtrtol=5
     - 6,390
     - 431
     - 27,240
     - 165
     - +1.49 ps
   * - xtrtol=3
     - 6,869
     - 824
     - 30,487
     - 169
     - +0.07 ps
   * - xtrtol=2
     - 7,472
     - 1,423
     - 34,552
     - 196
     - -0.36 ps

A whole settling run at tt with xtrtol=3 took 1,385 CPU s for 804 ns
(1.72 CPU s a nanosecond, scratch run with the same hand-made fit), against
2.9 to 3.3 before. At ss a piece went from 220 to 149 CPU s and its phase
moved by 0.25 ps.

The time reversals that the Icarus shim reports are a smaller effect. After
each accepted step ngspice runs the hybrid devices, and d_cosim advances
Icarus to the new time. When Icarus changes an output inside that step
(clk_out_model every 625 ps, clk_div, pd_clear), d_cosim sets a breakpoint
a third of its delay later and ngspice backs up, which costs 3 to 10 %. A
d_cosim delay of 25 ps removed every reversal but was not taken, because the
logic would then sample lead and lag 24 ps early against the analog edges.

The whole-IP decks are bound by their 25 ps maximum step (about 19 of every
25 ps of simulated time) and by the expansion of the kit's subcircuits,
about 170 s a deck before the transient starts. KLU cut a 28 ns open-loop
piece from 387 to 292 CPU s with the phases equal to 0.001 ps, so the
open-loop, check and sweep decks use it. bypass, gear integration, a looser
reltol and a 50 ps maximum step each moved the tree's delay by 0.14 to
8.1 ps and were not taken. Against a run with a 5 ps maximum step, the
25 ps step puts the phase at the pins about 2 ps late at tt and ss, and the
tree's delay 1.8 ps long; the static phase error carries that bias.
