=====================================
Aegdel design notes
=====================================

These notes record how the first loop was built, the failures met on the way
with their cause and fix, and the run times. Every figure names the run that
made it. Circuit figures are from schematics, simulated with junction areas
and estimated wire loads, except where a run is said to be extracted: the
detector is drawn (Detector layout), and from the runs that say so every
bench simulates its extraction. A run named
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
that the specification allows in its place, and prepares them with
open-loop runs of the whole transistor path.

Every run of the loop bench is a plain ngspice deck in benches/ (loop_codes.sp,
loop_sides.sp, loop_tree.sp and loop_settling.sp), in which the script fills
in only the kit files, the supply, the codes, the times, the time step and
the file names, so each can be run by hand. Each run takes the step that
its figure needs (STEPS in loop.py, section 4.2). The fit, which needs the
lock tap within one code, runs at 10 ps. The fine curves, from which K, the
start estimate and the check codes come as differences and as placements
with a code of slack, run at 5 ps. The step codes, whose phases the
settling run carries, run at 10 ps and are anchored at one code that the
curves ran at 5 ps. The check run, which needs signs only, runs at 5 ps
with its bounds widened by the curves' own step error. The settling, tree
and dead-zone decks, whose line is modelled or absent, run at 10 ps, and
the whole IP in closed loop (outside CI) at 2.5 ps. Every deck runs at
trtol 7, and the decks with XSPICE devices set it as xtrtol, because
ngspice otherwise cuts it to 1 (TRTOL in loop.py).

The bench admits each ngspice run, the model's block runs included, only
while fewer ngspice processes run on the machine than it has cores and the
peaks still to come of its own runs fit beside the new run's peak in the
available memory less 1 GB (benches/ngspice_run.py): 2.0 GB for a
whole-path run, 2.1 GB for the model's line run, 1.6 GB for a fine sweep
and 0.5 GB for the settling, tree, dead-zone and detector runs, from the
peaks that the bench prints (run new_loop_ss). A run's peak counts from its
admission until its resident memory reaches it, because free memory read
as a run starts misses runs that have not grown yet. The serial chain (fit,
curves, step codes, tree, settling, and the dead-zone sweep that the start
needs) goes ahead of the bench's other runs, and those leave one core free
for a chain run on a machine of three cores or more. The sign-off runs as
many benches at a time as the machine has cores, and no more than its
memory less the margin holds at two whole-line runs a bench (5 on this
machine of 8 cores and 24 GB, 2 on two cores), since a deck bench such as
the line bench (2.26 GB at its peak, run line_ss2) is not admitted by
memory.

The open-loop runs of the whole IP step the code through a list of codes
and read the phase at the pins at the end of each hold. Each list is split
into two transients run side by side, because these runs lie on the bench's
critical path. The first list holds taps 0, 4 and 16 at fine 0 and tap 0 at
fine 32, and a piecewise-linear fit of those phases gives the tap at which
the first whole period with four taps of headroom lies. The second steps the
fine code through 0, 8, 16, 24 and 32 at that tap and at its neighbour on
the side the lock point leans to.
These fine curves give K for the settling run (the phase between the two
taps at fine 0 over the mean fine step of the lower one), the check codes
and an estimate of the start.

Beside the first open-loop run, one sweep measures the two sides of the dead
zone at the pins, with the receivers loaded by the first stages of their
next blocks and clk_fb driven through the tree's last stage and leaf. The
error at the pins steps by 1 ps from +22 to -22 ps, three periods each, with
the decision latches cleared as each error starts and read as it ends. The
lead edge is the innermost error of the run of lead decisions from the late
end, the lag edge that of the run of lag decisions from the early end.

The settling run starts on the side where the offset widens the zone, so
that the loop comes to rest at the wider side, and it must make exactly
three moves. A third open-loop list times the codes of the phase step on
transistors: the estimated start, one code before it and five codes
after it, with the flip code of a handoff where the step would leave the
fine range. From these phases alone the bench takes the start, at the code
from which three moves stay on one tap and the least tree trim puts the
edge 2.75 moves out, counted along the measured phases of the codes the
loop visits. An odd step at a carry therefore counts as what it is. The trim
is extra wire capacitance on the tree's first branch. One tree run gives
the delay against a 20 fF probe, a second the delay at the chosen trim, and
the start distance printed (start_steps) is the one the trimmed tree gives
on the measured phases. The open-loop and check runs keep the untrimmed
tree.

The check run holds two codes whose measured phase lies at least two fine
steps beyond each edge, both in one transient. A check case counts as right
when every edge reaches clk_out and the leaf, clk_div runs at 8 periods, its
measured error lies beyond the edge it was placed by, and every decision is
the one that edge calls for.

The settling run keeps the receivers, the detector and the tree on
transistors and runs the real logic in d_cosim. Its line model takes the
delay at each code of the phase step from the third open-loop run, less the
untrimmed tree, so no part of its reference comes from the model. At any
other code (before the preset is loaded, or past the measured codes) the
line follows the first fit and the straight segments of the fine curve at
the estimated start's tap, and the bench prints how many such codes the loop visited
after the load (settling_unmeasured_codes). The divider model counts on
clk_gated, bridged from the transistor gate, and sets clk_div after the
delay that the model's block run at the corner measures, on the clk_gated
edge that run found. The settling run therefore waits for the block runs,
and a failed block run fails the bench. The run ends one vote window (11
divided cycles) after the lock flag rises.

The bench's static phase error is the larger of the settled error (the mean
of clk_fb minus clk_in at the pins over the settling run's last window, as
an absolute value) and the wider edge of the dead zone at the pins from the
bench's own sweep, because the loop can rest anywhere inside the zone
whatever the tree delay. Both parts are printed (static_error_settled_ps
and static_error_edge_ps). The tree trim is kept, since it makes the
transistors and the model take exactly three moves for model_error_pct.

The whole IP in closed loop on transistors is run outside CI by ``make
loop-whole`` (benches/loop_whole.sp, ``loop.py --whole RUN``). It starts
from the settling run's preset codes, K and tree trim, which the loop bench
leaves in its run folder (settling_start.json), runs the real logic in
d_cosim on the transistor divider, and prints the settling run's figures
(moves, flag time, rest error at the pins).

The loop bench at these steps gave the figures below (signoff sim runs
loop_tt and loop_ss, schematic; settling run with the line and divider
modelled from transistor runs, the model with its block runs at the
corner). The run at ff (loop_ff, one ngspice process beside loop_ss on a
loaded machine) was stopped after its fine curves to leave a process for
the whole-IP run, so its row gives only what its dead-zone sweep measured,
and the static phase error there is at least its edge part.

.. list-table:: Loop bench at the converged steps
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
   * - locked
     - 1
     - 1
     - not measured
   * - static_phase_error_ps (settled, edge)
     - 8.1 (6.5, 8.1)
     - 17.0 (16.0, 17.0)
     - at least 4.1 (edge)
   * - dead-zone edges at the pins, lead and lag
     - +3.1, -8.1 ps
     - -1.0, -17.0 ps
     - -1.0, -4.1 ps
   * - power_mw (check run)
     - 3.28
     - 3.04
     - not measured
   * - model_error_pct (time, phase)
     - 14.8 (0.0, 14.8)
     - 24.3 (0.0, 24.3)
     - not measured
   * - phase change to the third move, settling run and model
     - 16.7, 14.3 ps
     - 19.0, 14.4 ps
     - not measured
   * - preset, K, start distance (untrimmed)
     - tap 14 fine 25, K 20, 2.75 (2.87) moves
     - tap 5 fine 20, K 24, 2.75 (3.10) moves
     - not reached
   * - moves, flag, rest code
     - 3, 675 ns, fine 28
     - 3, 677 ns, fine 23
     - not measured
   * - divider delay after clk_gated (model block run)
     - 645 ps after the rise
     - 186 ps after the fall
     - not reached
   * - CPU s of all runs (wall time, ngspice processes)
     - 4,724 (38 min, 3)
     - 4,804 (46 min, 2)
     - stopped

The settling run sat 0.8 to 1.4 ps later than the open-loop phases at the
four codes it visited, at tt (-21.3, -16.3, -11.3 and -5.4 ps against
-22.7, -17.4, -12.1 and -6.8 ps with the trim) and at ss (-31.3, -25.7,
-20.6 and -14.2 ps against -32.5, -26.9, -21.2 and -15.6 ps). The model's
tree was moved by -34.3 ps at tt and -13.8 ps at ss to meet the settling
run's phase at the preset, because the model's block runs still ran at a
25 ps step. The CPU seconds of loop_tt by run were: dead-zone sweep 47,
model block runs 261 (detector 25, line 54, fine 182), open loop 329 and
382, fine curves 657 and 665, phase step codes 530 and 421, tree 3, check
run 1,009 and settling run 420. At ss the check run (1,041 s) and the two
fine-curve transients (665 and 656 s) were again the largest.

The whole IP in closed loop at tt (scratch run loop_whole, ``loop.py
--whole`` from loop_tt's preset, schematic, 2.5 ps step, trtol 7) could not
finish in the time there was. It reached 100 ns of simulated time in about
1,500 CPU seconds (about 15 CPU s per ns with the machine loaded), so the
785 ns that the settling run needed to raise its flag and hold it one
window would take about 11,800 CPU seconds, over three hours. It was
stopped after 1,920 CPU seconds. By then the preset had loaded (82.3 ns,
against 74.8 ns in the settling run, whose divider model starts at once)
and the phase at the pins at tap 14 fine 25 had settled at -25.0 ps. The
settling run read -22.4 ps on the same code over its first cycles and the
open-loop run -22.7 ps with the trim, so the whole IP sat 2.6 ps earlier
than the settling run at the preset. The reviewed runs at a 25 ps step had
the whole IP 7 to 11 ps earlier at every code. The moves, flag time and
rest error of the whole IP are not measured yet.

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
   * - The first dead-zone sweep at ss stopped with "a decision inside the
       zone"
     - One error next to the lead edge (+0.1 ps) decided lead where the one
       outside it (+1.1 ps) decided neither, because a decision at the edge
       can flip from cycle to cycle.
     - Each edge is the innermost error of the run of decisions from its
       own end of the sweep, and decisions between the runs are counted
       (side_stray_decisions).
   * - The first sweep swept each side from +20 or -20 ps to 2 ps, and at ss
       every point of the lead side decided lead
     - The whole zone lies on the early side at ss (lead edge near 0 ps,
       lag edge near -17 ps, as the detector bench also shows).
     - One sweep runs from +22 to -22 ps across the whole zone.
   * - The first settling deck restarted its transient when the lock flag
       never rose
     - After a run that reached its stop time, ``resume`` started the
       transient again.
     - The deck resumes only when the run stopped early on the flag.
   * - Every check case was reported wrong in the first runs of the stepped
       check deck, with clk_div at 5.9 periods
     - The divide ratio took clk_div edges from one divided cycle before
       the window, which held the divider's start from uic.
     - Only edges inside the window count.
   * - The preset K at ss was 10 where the handoff check allowed 12 to 40
     - The step from tap 7 to tap 8 is 48 ps at ss, where its neighbours
       are 137 to 165 ps (delay line notes).
     - The bench takes the K of the two measured taps and checks it only
       against 4 to 60, so a wrong tap pair still fails.
   * - At ff the settling run made four moves from a start placed 2.75
       steps beyond the edge
     - The start sat at the carry from fine 15 to 16, whose step is larger
       than the mean step of the fine curve's segment, and the distance
       was counted in that mean step.
     - The codes of the phase step are timed on transistors and the start
       distance is counted along their measured phases.
   * - The settling run's fitted line copied the model's fine curve between
       the five codes measured at the lock tap, so model_error_pct compared
       the model partly with itself
     - The fitted line took its shape between measured codes from the
       model's every-code curve at tap 0.
     - The line takes the measured phase at every code of the phase step
       and nothing from the model.
   * - The divider model switched on the ideal source with no delay
     - The settling run clocked it from a Verilog copy of the source.
     - It counts on the bridged clk_gated and adds the delay that the
       model's block run measures at the corner.
   * - A failed model block run left a straight fitted line and the lock
       figures in place
     - The bench caught the failure and went on.
     - A failed block run fails the bench, since the divider model needs
       its delay.
   * - The model agreement gave no figure when the model's third move came
       more than 22 ns after the transistors'
     - The model ran only to 22 ns past the transistors' third move. A
       known-answer test with the model's third move 10 % late found it.
     - The model runs to twice the time of the transistors' third move.
   * - ``loop.py --whole`` with a relative run folder stopped at once
     - ngspice runs in the run folder and was given the deck's relative
       path.
     - The run folder is made absolute.
   * - A scratch whole-IP deck outside signoff spent 161 s expanding its
       subcircuits for 49 s of transient (scratch run whole_smoke,
       schematic, 20 ns)
     - ngspice read the kit without signoff's own settings (set
       skywaterpdk).
     - The loop bench records signoff's init folder in settling_start.json
       and ``--whole`` passes it on.
   * - At a 25 ps step every deck, the settling run made four moves at tt
       and at ff (scratch runs dev_tt and dev_ff, signoff sim, schematic)
     - At tt the settling run sat 1.5 to 3.4 ps later than the open-loop
       phases at every code, and its clk_fb spread by 0.95 ps from cycle
       to cycle, so the rest code 1.3 ps inside the lag edge still decided
       lag in enough cycles of a window to move.
     - Each deck runs at its converged step (2.5 ps with the forward path,
       10 ps without). loop_tt then made exactly three moves and sat
       within 1.4 ps of the open-loop phases.
   * - The lock plot at ss took its edges at 0.9 V on a 1.71 V supply
     - The threshold was fixed.
     - It is half the run's supply, from the loop run's record or --vdd.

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
for the NOR, the flop and an inverter. Slow inverters between each tree and
the 2:1 NAND move the select change into the middle of that window (two at
first, four once the select register moved behind a clock buffer, six since
the registers moved behind clock gates).

A fine stage with one lvt pull-down gave a fine range of only 0.85, 0.50 and
1.08 coarse steps (tt, ss, ff), because the fine range hardly moves with the
corner while the coarse step grows by half at ss. Two regular nfets in series
gave 1.53, 1.03 and 1.75 coarse steps. That spread is wider than the plan's
window of 1.2 to 1.8 at every corner, so the slow corner sits low.

The first fine stage lost clk_out edges at ss from code 15 on, because its
loaded edge did not finish inside the half period. The driver became a pfet
of 8 um and a single nfet of 3 um, and each unit a pfet_01v8 of 0.84/0.72 um
in accumulation (gate on the node, well, source and drain on the switched
node), whose capacitance stays nearly flat over the swing, so the fine range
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

The tap select's delay depended on where the selected tap entered the
stacks of its NAND4 and NOR2 gates, because a gate whose switching input sits
low in a stack must also empty the stack's inner nodes. At ss the select's
rising delay ran from 809 to 1,006 ps across the 64 taps, and single coarse
steps from 45 ps (47 to 48) to 162 ps (62 to 63), so K differed from one
pair of taps to the next and the line bench, which times only its
group-boundary moves, did not see the largest step. Levels 2 to 4 of each
tree are now merge gates in which every input has its own two-transistor
branch, cut off by a decoded enable next to the output, so the signal passes
the same devices and the same inner node whichever tap is selected. The
join's pull-down is split into two stacks with the inputs in opposite
order, because one stack made the odd side 14 ps slower. A scratch deck of
the coarse line, the tap select, the fine stage and the buffer, timing every
tap (schematic), gave the results below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Select delay over the 64 taps, before
     - After
     - Coarse steps, before
     - After
   * - tt_025C_1v80
     - 589 to 724 ps
     - 659.8 to 662.3 ps
     - 39 to 123 ps
     - 106.3 to 109.9 ps
   * - ss_n40C_1v71
     - 809 to 1,006 ps
     - 909.5 to 913.0 ps
     - 45 to 162 ps
     - 137.7 to 142.5 ps
   * - ff_125C_1v89
     - 469 to 568 ps
     - 522.7 to 525.0 ps
     - 38 to 103 ps
     - 89.4 to 92.9 ps

The trees grew by 26 FETs each and the tap select by 54 (834 in all), the
select's supply stayed near 0.37 mW at tt, and the shortest window in which
both tree outputs are low grew from 495 to 509 ps at ss. The line bench's
fine_overlap divides the fine range by the largest step it times at the tap
nodes; with the select flat to 3.6 ps, that step is within a few ps of the
largest step at the output. Against the scratch deck's largest steps the
fine range covered 1.04 coarse steps at ss before the change and 1.16 after
(units of the earlier fine stage). The decoder now settles about 1.15 ns
after a code edge at ss, 50 to 80 ps later than before, because the merge
enables load the low decode lines.

The first units, pfets in accumulation with their own n-wells on the
switched node, left the wells out of the simulation. The kit's junction model
for an n-well (area 0.092 fF/um2 and edge 0.58 fF/um) puts about 3.5 fF on
such a well over the node's swing, where Magic's extraction rules count the
area alone (0.3 fF), and with 3.5 fF at each unit node the fine range fell to
84, 97 and 71 ps and fine_overlap to 0.78, 0.70 and 0.78 at tt, ss and ff
(scratch line runs, schematic). The well was the plate that the switch
grounded, so the switch moved to the signal side, a change read by one
reviewer first (doc/design_review.rst, section 4, R2).

The fine stage is an inverter (pfet 12 um, nfet 3 um) whose node carries 32
identical capacitor units in groups of 1, 2, 4, 8, 16 and 1, one group for
each bit of fine[5:0]. Each unit is a transmission gate (nfet_01v8_lvt
0.64/0.15 um and pfet_01v8_lvt 0.84/0.35 um) from the node to the gate of a
pfet_01v8 of 0.84/0.33 um whose source, drain and n-well are tied to ground.
The capacitor's well is therefore at the substrate's potential and its
junction carries no charge. The gate's pfet sits in the n-well at the supply,
which does not switch either. An off unit's plate is held at the supply by a
minimum pfet (0.42/0.15 um) in the same well, whose gate is the group's on
line. Every diffusion that swings (both sides of each transmission gate, the
hold pfet's drain and the drivers) carries ad, as, pd and ps in the netlist,
so the wells need no estimated load. The node strap is estimated at 7 fF,
about 35 um of met1 along the 32 units and on to the driver at 0.2 fF/um,
the figure the gate lines use for area, fringe and the neighbouring lines.
The earlier 3 fF was about half of what that length gives.

The unit was chosen from the C-V curve over 0 to 1.8 V of a 0.84/0.72 um
device with its source, drain and body grounded (scratch runs, schematic).
The accumulation pfet gives 4.39, 4.59 and 4.08 fF averaged over the swing
at tt, ss and ff and is flat above 0.35 V at ss, where an nfet in inversion
gives 3.93, 3.75 and 4.11 fF and loads only above its threshold. A unit
loads the node with 5.81, 5.57 and 6.04 fF when on and 0.82, 0.87 and
1.09 fF when off (slow ramp of the node, gates at the rails, scratch runs).

Regular-threshold gates were tried first. At ss both devices are near
threshold in the middle of the swing, the plates trailed the node by 0.4 to
0.6 V and the fine range hardly grew with the capacitor (scratch stage
bench, schematic). The lvt pair has an on-resistance at ss of 1.2 kOhm at
ground, 24 kOhm at 0.9 V and 5.9 kOhm at the supply, so R_on times C_unit
is 7, 134 and 33 ps. The unit's plate crosses mid-supply 28 ps (tt) and
50 ps (ss) after the node on the falling edge at code 32 (line runs). Near
ground the gate meets a tenth of the node's edge time, and in the middle of
the swing it does not.

The code is held by six sky130_fd_sc_hd__dfxbp_1 clocked from retime through
a kit clock gate (sky130_fd_sc_hd__dlclkp_2) whose enable is capture, so the
bits load on the same retiming edge as use_odd, whose register sits behind a
dlclkp_1 in the tap select.
Each group's gate lines are driven by an inverter pair whose width follows
the group's size, with a predriver on the 8 and 16-unit groups. The gate
devices couple the node into these lines. With one inv_2 on each line of
the two large groups, the 16-unit group came out about one unit short of
16, so the step from code 16 to 15 was 2.4 ps at tt and 0.2 ps at ff (line
runs, schematic). With proportional drive it is 5.2 and 4.2 ps.

Units switch while the node is high, because the registers load on the
retiming edge, when both trees are low, so a plate held at the supply meets
the node at its own level whether the unit joins or leaves it. Until the
hold was added an off plate floated at the level it had when its gate
opened, and its charge followed the code before and the leakage since. The
line handoff bench starts every plate at ground and turns all 32 units on
together while the node is high, the power-up case. No extra clk_out edge
appeared at any corner with floating plates, and the narrowest clk_out pulse
around that change was 519, 488 and 533 ps at tt, ss and ff (line_handoff
runs, schematic).

In the tap select the retiming nor drives a clock buffer, which drives the
three flops of the load synchroniser and the clock gates of the select
register and the fine stage's registers. Driving the ten clocks directly,
the nor's pulse from adjacent taps peaked at 1.1 V at ss and no code was
captured. Capture is the xor of the second and third synchroniser flops
through a buffer, since the xor alone took 0.57 ns at ss into the seven
enables of the first latched stage and missed their setup. The tree outputs
reach the 2:1 through six slow inverters. With two, a handoff to the earlier
tap at ss put the coarse step on one output edge and the fine jump on the
next, a period error of 25.8 fine steps.

A handoff's fine jump and tap change now reach the line on the same
retiming edge (doc/design_review.rst, section 4, R1). The logic drives fine
as six bits with unit weights 1, 2, 4, 8, 16 and 1 (code 32 sets all six) and
flips load on the divided-clock edge that changes use_odd or the fine code,
once after reset and once on wake. The tap select samples load on the
retiming clock in three flops, and capture, the xor of the last two, enables
the use_odd register and the fine stage's six registers on the next
retiming edge. Launching the toggle with the code is safe because capture
comes at least one retiming period after the toggle is first sampled, and
the bus skew is far below that. The code therefore reaches the line two or
three clk_in periods after the divided clock's edge, which the model and the
settling run's fitted line carry as a fixed three periods. The latch bank,
synchroniser and group drivers added 390 FETs, about 17 % of a whole-IP run.

The line bench drives the six bits and load through kit buffers from pulse
sources, code and toggle on the same edge, holds every code from 32 down to 0
for three periods and times the last. The line figures are listed below
(ci1:line at each corner, the line bench inside the first whole run of this
design, a clean-clone .ci/run of commit f9f4d30 that was stopped before its
end, schematic; the retiming clock's buffer was enlarged after it).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range_ns
     - 6.722
     - 8.657
     - 5.690
   * - fine_range_ps
     - 175.8
     - 184.2
     - 160.2
   * - coarse step, largest and smallest, ps
     - 109.0, 105.0
     - 139.4, 136.3
     - 92.2, 88.6
   * - fine_overlap
     - 1.614
     - 1.322
     - 1.737
   * - fine_step_ps (largest)
     - 5.94
     - 6.46
     - 6.10
   * - carry 16 to 15 and 32 to 31, ps
     - 5.29, 5.27
     - 5.49, 5.32
     - 4.32, 4.82
   * - fine_wrong_steps
     - 0
     - 0
     - 0
   * - line_delay0_ns
     - 1.215
     - 1.626
     - 0.999
   * - CPU s
     - 758
     - 733
     - 746

Two line handoff benches share one circuit (benches/handoff_circuit.spice)
and two control scripts. Each runs one transient that stops after 22.1 ns,
where handoff_probe.ngs measures K between taps 16 and 17 (the coarse step
at code 0 in mean fine steps of tap 16) and sets the bits of the handoff
codes on DC sources that the fine code's B-sources read once the transient
resumes; handoff_events.ngs then times every output period around each
event. benches/line_handoff.sp, at every corner, makes one handoff up (tap
16 at code 32 to tap 17 at 32 - K) and one down (tap 17 at code 0 to tap 16
at K), then the one-tap moves 16 to 15, 32 to 31 and 48 to 47 for their
pulses. benches/line_handoff_sweep.sp, at ss alone (row
handoff_sweep_error), repeats the up handoff and its reverse at eight launch
points across one retiming period. The earlier single deck ran the probe and
the handoffs as two transients of 22.1 and 151.3 ns at every corner, about
1,250 CPU s a corner. The figures below are from scratch runs of the split
benches (signoff sim, schematic): hand2_tt, hand2_ss and hand2_ff for
line_handoff (hand_tt, hand_ss and hand_ff, before the moves were mended as
below, gave the same handoff figures) and sweep_ss for line_handoff_sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - handoff_k
     - 20
     - 25
     - 19
   * - coarse step at taps 16 and 17, ps
     - 108.7
     - 142.9
     - 95.9
   * - handoff_error_steps, up and down
     - 0.56
     - 1.41
     - 0.44
   * - handoff_sweep_error_steps, launch swept
     - 
     - 1.57
     - 
   * - min_pulse_ps, handoffs and one-tap moves
     - 450.8
     - 447.0
     - 457.3
   * - move_least_steps, smallest one-tap move
     - 20.5
     - 24.8
     - 18.0
   * - narrowest pulse, plates from the opposite rail, ps
     - 490.7
     - 477.5
     - 495.7
   * - CPU s
     - 441
     - 449 (sweep 651)
     - 448

The largest period error across a handoff is over one fine step at ss, on
the handoffs to the earlier tap: in the sweep those give 0.99 to 1.57 steps
and the handoffs to the later tap 0.26 to 0.52, so most of it is the units
settling behind the tap change rather than K's rounding, which would be the
same both ways. The solver's own scatter is about 1.4 ps. With two slow
inverters ahead of the 2:1 select, a handoff to the earlier tap at ss put
the coarse step on one output edge and the fine jump on the next, a period
error of 25.8 fine steps; four inverters brought it to 1.23 steps with the
earlier trees and 1.68 with the balanced ones (scratch line_handoff runs at
ss, schematic). The rows handoff_error and handoff_sweep_error of the
project's own configuration stand in signoff/pending with their figures.

The down handoff at ss was followed node by node (scratch probe_ss, the
fixed deck to 47 ns with the select's and fine stage's nodes saved,
schematic). The
retiming edge at 43.13 ns latched the code: the fine registers' outputs
rose 260 to 316 ps later, the gate lines of bits 0, 3 and 4 by 43.57 ns, and
the select's register switched to the even tree at 43.52 ns, inside the
516 ps in which both delayed tree outputs were low (301 ps after the later
one fell, 215 ps before the earlier one rose). The units were therefore
switched some 360 ps before the node's next edge. The output's first period
after the handoff was 8 ps long and the next 4 ps short: the steady change
of about +4 ps (0.7 fine steps) is K's rounding (24.68 steps rounded to 25)
and the fine curve's shape against the mean step, and the other 4 ps is the
select's first edge, whose nand gate switched its other input 215 ps before
the edge passed. Centring the select's switch in its window, or a register
with a shorter clock-to-output on the select, is the next attempt on
handoff_error; the static part stays under one step.

The first handoff deck's one-tap moves at taps 32 and 48 showed no step at
tt: their largest period errors were 1.3 and 0.5 fine steps where a coarse
step is about 20 (ci2:line_handoff/tt_025C_1v80, and the first split deck,
scratch hand_tt), against about K at ss and ff. The deck reached tap 32 and
48 by pointing the idle tree there while the selected tree stood 17 taps
away, about half a period at tt. The retiming clock rises only while both
tree outputs are low, and with the two trees half a period apart it gave no
rising edge from 55.9 to 62.6 ns (scratch probe_tt with the synchroniser's
nodes saved, schematic), so the toggles of those moves were never captured, and the
output instead jumped through the selected tree when its own code changed.
The logic never leaves the trees apart (a one-tap move points the idle tree
next to the selected one, a stride moves both, a preset sets both to one
index), so the fault was the bench's. The deck now moves both trees at once
between the timed moves, and prints the smallest timed move in fine steps
(move_least_steps), which is about K when every move is captured.

Three failures of the latched stage were found in the first whole run of
the sign-off. In the loop bench's open-loop run at ss the fine curve at tap 5
came out flat from code 16 to 24 and twice as steep from 8 to 16: at the
change from 8 to 16 the register of bit 3 missed the capture that bit 4 took,
so the stage held 24 units until the next toggle (scratch rerun of that deck
with the synchroniser's nodes saved, schematic). Capture reached the enables
0.55 ns before the retiming edge, against an enable setup of 0.5 to 0.85 ns
in the kit's ss_n40C_1v76 Liberty. A clkbuf_4 on the retiming clock, an
xor2_2 and a buf_8 on capture put the three steps at 48, 48 and 47 ps in the
same rerun; a clkbuf_8 and an xor2_4 loaded the nor and the xor so that
capture came later and bit 3 missed again. That left a margin of tens of ps
at ss. Both register banks now sit behind kit clock gates, whose enable
setup is 0.15 to 0.24 ns in the same Liberty, so capture, which reaches the
gates no later than it reached the enabled flops, has about 0.3 ns to spare. In the model bench's line run at tt
and -15 C, load toggled on every period edge, which met the retiming edge
itself, and no capture was seen; it now toggles every one and a half
periods, and the run lasts two periods longer, because a capture that comes
a period later left the clk_fb edge it times past the end of the run. The same run times the select at ss from the fine node's fall that
follows tap 32's rise within a period, but the path from tap 32 to the fine
node is now longer than a period there, so select_ps reads one period short
(-162.6 ps at ss in the first whole run) and the model's line delays at ss
are short by a period; the model's rows are measured with those delays.

The first rise after a carry is slow while the newly switched units settle,
by up to 15.8 ps at code 16 to 15 when each code was held one period (scratch
fine runs, milestone stage, schematic), so the model bench's fine run holds
each code two periods and times the second rise, and the line bench holds
three. A tracking step through a carry puts that one-period error on
clk_out; the model leaves it out. The fine stage draws about 0.6 mW at code
32 and 0.19 mW at code 0 at tt (line runs), over the plan's 0.3 mW above
about code 8.

With every off plate held, the clock gates and six slow inverters ahead of
the 2:1, the line figures are listed below (scratch runs line_ss, line_tt and
line_ff, signoff sim, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range_ns
     - 6.721
     - 8.659
     - 5.690
   * - fine_range_ps
     - 182.0
     - 194.4
     - 165.1
   * - coarse step, largest and smallest, ps
     - 108.7, 104.9
     - 139.4, 136.2
     - 92.2, 88.6
   * - fine_overlap
     - 1.674
     - 1.395
     - 1.790
   * - fine_step_ps (largest)
     - 6.04
     - 8.00
     - 6.15
   * - carry 16 to 15 and 32 to 31, ps
     - 5.84, 5.57
     - 6.08, 5.74
     - 5.46, 4.12
   * - fine_wrong_steps
     - 0
     - 0
     - 0
   * - line_delay0_ns
     - 1.364
     - 1.815
     - 1.125
   * - fine stage power at codes 32 and 0, uW
     - 633, 135
     - 537, 135
     - 702, 160
   * - CPU s
     - 371
     - 397
     - 391

Against the first table of this section the fine range grew by 3 to 6 %
with the hold pfets' drains on the plates, and fine_overlap at ff now sits at
the top of the plan's window of 1.2 to 1.8. The fine stage draws less at low
codes because off plates no longer swing. The line's fixed delay grew by 126
to 189 ps (ff to ss) with the two inverters and the larger strap. Off plates
held at the supply leave a leakage path through each off transmission gate
while the node rests low, and the standby current at tt is 13.24 uA (scratch
run standby_tt, signoff sim, schematic, 119 CPU s), as before.

The first-edge bench (row fine_first_edge, at ss and ff, at most one step)
drives the fine stage as the line does: clk_in through two delay cells to
taps 0 and 1, the tap select on tap 0 with the odd tree idle on tap 1, the
output buffer and the tree's first two stages. The code steps 15, 16, 15,
16, 31, 32, 31 and 32 through the logic's kit buffers and the load toggle,
eight periods apart. Every plate starts at ground, as at power-up, so a plate
that is not held shows on the first change that turns its unit on. For each
change the bench times the first clk_out rise after
the register of the changing bit switched, from the line_out rise before it,
against the third rise after that, and prints the worst difference in
settled steps of the same carry (first_edge_error_steps). Its figures on
the stage with floating plates, and with the hold and the clock gates, at a
25 ps step are listed below (scratch runs fe_before_ss, fe_before_ff,
fe_after_ss and fe_after_ff, signoff sim, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, floating
     - ss, held
     - ff, floating
     - ff, held
   * - first_edge_error_steps
     - 0.56
     - 0.07
     - 0.56
     - 0.01
   * - worst change, first and settled edge, ps
     - 16 to 15, 434.25 and 430.75
     - 31 to 32, 543.71 and 543.32
     - 16 to 15, 318.80 and 316.49
     - 16 to 15, 321.94 and 321.89
   * - settled carry steps 15 to 16 and 31 to 32, ps
     - 6.21, 5.64
     - 6.11, 5.77
     - 4.11, 4.72
     - 5.57, 4.58
   * - register switch before the node's fall, ps
     - 496 to 703
     - 561 to 687
     - 642 to 777
     - 675 to 775
   * - CPU s
     - 143
     - 118
     - 135
     - 106

Through the retimed path the units switch half a nanosecond or more ahead
of the node's fall, so even a plate that starts at ground has time to charge
and the floating stage's worst first edge is 3.5 ps at ss. The larger errors
seen on a fine stage alone at ss, with the code captured at mid-period (first
edges 85.26, 105.47 and 98.21 ps against 91.17 ps settled at code 15 and
94.10 ps at 16, Design review of the Aegdel plan, review of logic, model
and corners, finding M2, schematic), need a switch while the node moves, which the retiming edge
does not make. The hazard that remains in operation is the floating charge
itself, which depends on how long a unit was off, and the hold removes it.
The floating stage's 16 to 15 edge was slow because the enabled flop's Q_N
(0.61 to 0.80 ns in the kit's slow Liberty) turned group 4's pfet gates off
late.

The bench now caps its step at 2.5 ps, as the handoff benches do. There the
held stage gives 0.09 steps at ss (15 to 16, 445.30 ps first against
445.88 ps settled) and 0.01 at ff, with settled carry steps of 6.22 and
5.67 ps at ss and 5.21 and 4.90 ps at ff (scratch runs fe_step_ss and
fe_step_ff, signoff sim, schematic). A run takes 743 CPU s at ss and 769 s
at ff, against about 110 s at 25 ps.

The handoff benches were first capped at 2.5 ps with ngspice's default
trtol, the setting at which the forward path's absolute phases converge,
and the figures in
the handoff table above, taken at 25 ps, are not converged. With the held
plates, the clock gates and six inverters, both handoff rows are met (scratch
runs hand_ss, hand_tt, hand_ff and sweep_ss, signoff sim, schematic), as
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - handoff_k
     - 19
     - 23
     - 18
   * - coarse step at taps 16 and 17, ps
     - 108.7
     - 141.3
     - 91.6
   * - handoff_error_steps, up and down
     - 0.15, 0.03
     - 0.34, 0.20
     - 0.09, 0.64
   * - handoff_sweep_error_steps, launch swept
     - 
     - 0.40
     - 
   * - min_pulse_ps, handoffs and one-tap moves
     - 425.8
     - 431.3
     - 437.3
   * - move_least_steps, smallest one-tap move
     - 19.0
     - 24.2
     - 17.4
   * - join_min_pulse_ps, all 32 units joining
     - 487.2
     - 473.1
     - 493.6
   * - CPU s
     - 1,158
     - 1,167 (sweep 1,584)
     - 1,182

The largest error at ff is the down handoff, where K's rounding alone is
0.35 steps (17.65 steps rounded to 18). In the sweep the handoffs to the
later tap give 0.34 to 0.35 steps and those to the earlier tap 0.40.

The failures met while adding the hold and the clock gates are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With the clock gates and four slow inverters the first edge after
       15 to 16 at ss came 9.3 ps early, 1.41 steps (first of the two
       fe_after_ss runs, schematic)
     - The gate added about 0.2 ns before the registers, so group 4's off
       line switched only 222 ps before the node's fall (scratch probe run
       probe_ss, schematic) and its pfets were still turning on as the fall
       began. The select register's switch also came within 120 ps of the end
       of the 2:1's low window
     - Two more slow inverters on each tree's way to the 2:1 moved the node's
       fall 193 ps later, the off line to 415 ps ahead of it and the select
       near the middle of its window (scratch probe run probe2_ss,
       schematic); the first edge is now within 0.07 steps
   * - The line bench read a fine range of -1,054 ps and one wrong step at
       ss (first of the two line_ss runs, schematic)
     - The path from the tree to clk_out grew past a period at ss (about
       1.3 ns at code 32), so code 32 was paired with the previous tree edge
     - Each fine-sweep edge is sought from 0.4 ns after its tree edge, below
       the path's delay at every corner

Retiming behind the input receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The line bench and both handoff benches drive the analog top
(aegdel_analog) from the clock source, so the line runs behind the input
receiver, and the first-edge bench puts a receiver ahead of its two cells.
The kit cells of the tap select are simulated from the kit's layout,
extracted, as every bench does since the tap select and the fine stage are
included levels rather than cells. The line bench times both ends of the
line at clk_out through the select, checks that the select register and
the six held bits took every code, and prints capture's lead over the
retiming edge that uses it and the peak of the gated register clocks (rows
capture_lead and register_clock_swing).

Behind the receiver the high phase at the fine stage's input is 730 ps of
1,250 at ss (fix/line_ss), which shortens the window in which both tree
outputs are low. With the kit's registers and clock gates, extracted, the
retiming nor gave a pulse of 263 ps at ss, capture reached the gates
18.1 ps before the retiming edge, some captures gave no gated pulse, and 32
of 33 fine codes were not held (scratch run rx_kit_ss, schematic with the
kit cells extracted). tt and ff took every code, with capture 598.9 and
735.4 ps ahead (rx_kit_tt, rx_kit_ff). The kit's flops and gates are built
on hvt pfets: in a scratch deck at ss with the kit cells extracted (char),
the kit's path from the retiming edge to capture took 0.94 to 0.96 ns.

The retiming clock is now a Muller C-element of the two tree outputs,
which rises at the later tree's fall, as the nor did, and falls only when
both trees are high, so it stays high for the later tree's whole low phase
(499, 535 and 570 ps at ss, tt and ff, tap 0 with tap 1 idle). The
synchroniser's flops and both registers are code_flop, a static flop of
regular-threshold devices, and the registers sit behind code_gate, a
latch-and-nand clock gate of the same devices. Capture is the xor of the
second and third flops from pass gates and one inverter. The faster registers land the
select earlier, so each tree reaches the 2:1 through four slow inverters
rather than six. The figures of the present design are listed below
(scratch runs fix/line_ss, fix/line_tt, fix/line_ff, fix/hand_ss,
fix/hand_tt, fix/hand_ff, fix/sweep_ss and try_clkb/ffe at ss and ff,
signoff sim, schematic with the kit cells extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - capture ahead of the retiming edge, least, ps
     - 976.4
     - 859.1
     - 1,041.0
   * - gated register clocks' peak, least, % of supply
     - 102.6
     - 103.3
     - 102.0
   * - select after and before the 2:1 window, at the move to tap 0, ps
     - 184.8, 241.7
     - 278.2, 104.7
     - 135.7, 328.5
   * - bit 0's gate line after the node rises and before it falls, least, ps
     - 83.2, 382.2
     - 125.3, 270.8
     - 56.3, 455.0
   * - range_ns
     - 6.636
     - 8.608
     - 5.574
   * - fine_range_ps
     - 180.1
     - 185.5
     - 165.5
   * - fine_overlap
     - 1.670
     - 1.328
     - 1.824
   * - fine_step_ps
     - 5.9
     - 6.2
     - 5.5
   * - fine_wrong_steps
     - 0
     - 0
     - 0
   * - handoff_error_steps, up and down
     - 0.43, 0.15
     - 0.17, 0.89
     - 0.02, 0.57
   * - handoff_sweep_error_steps
     -
     - 0.39
     -
   * - first_edge_error_steps
     -
     - 0.35
     - 0.02

The down handoff at ss is the closest: the move to the earlier tree brings
the node's fall a coarse step nearer to the landing of the new units, and
K's rounding alone is 0.36 steps (24.64 rounded to 25). The fine overlap at
ss fell from 1.397 to 1.328 with the receiver's shorter low phase.

The failures met on the way are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At ss behind the receiver, with the kit cells extracted, capture led
       the retiming edge by 18.1 ps, some captures gave no gated pulse and
       32 of 33 fine codes were not held (rx_kit_ss)
     - The retiming pulse was the overlap of the two lows, 263 ps, and the
       kit's hvt registers took about a period to bring capture to the gates
     - C-element retiming clock, code_flop and code_gate of regular-threshold
       devices, and a pass-gate xor; capture now leads by 859 ps (fix/line_ss)
   * - With the new registers and six slow inverters the select changed 0 to
       75 ps after the 2:1's window opened (scratch runs land6 at ss, tt and
       ff, taps 0 and 1 behind the receiver)
     - The registers land the select about 0.4 ns earlier than the kit's did
     - Four slow inverters on each tree's way to the 2:1
   * - With the fine register clocked through two more inverters, the first
       edge after 15 to 16 at ss came 2.33 steps early and the down handoff
       erred by 3.66 steps (try_delay/ffe and try_delay/hand_ss)
     - Group 4's gate lines switched 150 ps before the fine node began to
       fall
     - The fine register takes the retiming clock directly (0.70 steps,
       try_nodelay/ffe)
   * - A second slave latch for q_b, so that each group's on and off lines
       switch together, left the first edge at 1.13 steps (try_dual/ffe)
     - The off lines did not switch earlier, and the on lines moved
     - One slave, with the latches clocked from clk and one inverter of it
       instead of two, which brought the landing about 50 ps earlier at ss
       (0.35 steps, try_clkb/ffe)
   * - The line bench with a code every three periods left 16 of 33 codes
       not held at ss (try_nodelay/line_ss)
     - The launch fell 16 to 31 ps after a retiming edge, so capture took
       three edges and the gated edge met the next code change
     - A code every four periods, clear of capture at any launch phase; the
       logic changes the code at most once a divided period
   * - The line bench's delay at tap 0 read a period long at tt and ff
       (fix/line_tt, fix/line_ff)
     - The tree's edge was sought 0.4 ns after tap 0's, but the tree takes
       0.29 ns at ff and 0.38 ns at tt, so the next period's edge was timed;
       the range took the same period at both ends and was right
     - The tree's edge is sought 0.1 ns after the tap's

The line bench now holds the whole analog top and runs 205.5 ns. It took
1,580 to 1,664 CPU s a corner beside six other runs. A 20 ns transient of its
deck at ss took 171 s with the detector and dividers and 143 s without them
(rusage all, scratch decks), so the top's other blocks cost about 16 % of
the run; the rest is the whole line at a 12.5 ps step.

3.2 Detector
------------

The detector is the precharge type with an isolated reset (A Design of
Phase-Frequency Detector for Low Jitter and Fast Locking Time of PLL, 2.1.1).
Each precharge node is emptied only by a two-NMOS stack driven by the other
input and by that input through a long inverter, so the reset lasts only for
that inverter's delay and the feedback level never resets Up. The inverters
that form Up and Dn have a weak 0.42/0.6 pull-down, so short pulses are
stretched. Four latches follow, two of which record a pulse that outlasts its
own input's high phase and count it for the other side. That long test reads
its input through a fast inverter of its own (ref_low, fb_low), which falls a
stage ahead of the pulse's unstretched copy, so the test never conducts at a
pulse's start and each decision is a full-swing level from the pulse that
sets it until the next clear.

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
   * - No decision within 31 ps at tt and ss on the extraction
     - The first drawn cells carried 270 and then 128 fF of wiring (8 to
       22 fF a net), so the reset inverter could not restore ref_n within
       the low half period and up_pc stayed near 1 V.
     - A compact cell in three row pairs with 67 fF (Detector layout), the
       output pull-up widened to 2 um and the evaluation stack to 3.5 um for
       the drawn up and up_b; the extraction gives 5.9, 10.9 and 2.0 ps at
       tt, ss and ff with no chart error (run drawn_det_corners).
   * - No decision and every chart point misread at ss with the budget's
       wiring (scratch run r2a_det_ss, schematic)
     - The reset inverters (0.42/0.5 both ways) raised ref_n too late and
       ended the reset window before up_pc was empty, so up was still high
       when ref fell.
     - Reset inverters with a 0.84/0.15 pull-up and a 0.42/1 pull-down, so
       the window is long and ref_n is back before the next edge.
   * - Standby current at ff, -40 C and 1.89 V
     - With both clocks stopped low up_b and dn_b float and the inverters
       they drive conduct.
     - A hold port from the gate's closed, with a pfet on each node; 19.42 uA
       there on the extraction (standby/ff_n40C_1v89 in run drawn_crossings).
   * - No decision at +-40 ps in the model bench's detector run at
       ff_125C_1v89 on the extraction (clean-clone run ciI), so the loop
       and model rows had no figure there, while the detector bench, which
       read once 1.1 ns after a reference edge, met its rows
     - ref_n, with its 0.42/1 pull-down, was still high when up_sharp rose
       at each pulse start, so the long latch's set stack dipped up_long_b
       and lead fell for about 420 ps of every cycle, where the divided
       clock's edges land; read at those edges, 40 ps either way read
       neither side (scratch run fault_ff, extracted)
     - The long test reads its own fast inverter of each input; the
       detector bench reads at three divided edges with the clear toggled
       on each, as the logic does, and first tries 40 ps on each side
       (runs mend_tt, mend_ss, mend_ff and mend_mc)

The first chart of decisions over a period had errors at tt and ss in runs
that began with a lone edge. The long latches tested the stretched Up and
Dn, whose slow fall reached ref's falling edge at ss. They now test plain
inverters on the unstretched nodes, and the lead and lag latches were given
a strong pull-up so that one pulse sets them within its cycle (a weak one
made the decision depend on the time step).

The detector figures are listed below (ci:detector/tt_025C_1v80 with its
ten mismatch samples, ci:detector/ss_n40C_1v71, ci:detector/ff_125C_1v89,
schematic). The pin figures are taken with clk_fb driven through the tree's
last stage and leaf.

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
     - 8.0
     - 8.0
     - 8.0
     - -9.2
     - -1.2 / -17.2
     - 0
   * - ff_125C_1v89
     - 3.0
     - 3.0
     - 1.8
     - -2.8
     - -0.5 / -5.1
     - 0
   * - tt sample 1
     - 11.5
     - 11.5
     - 0.8
     - -9.4
     - -3.1 / -15.8
     - not run
   * - tt sample 2
     - 13.4
     - 3.0
     - 13.4
     - -4.4
     - 2.5 / -11.3
     - not run
   * - tt sample 3
     - 7.5
     - 7.5
     - 4.4
     - -5.2
     - 1.3 / -11.8
     - not run
   * - tt sample 4
     - 7.8
     - 0.8
     - 7.8
     - 4.6
     - 11.4 / -2.2
     - not run
   * - tt sample 5
     - 10.4
     - 10.4
     - 5.7
     - -8.7
     - -1.2 / -16.2
     - not run
   * - tt sample 6
     - 5.9
     - 5.1
     - 5.9
     - -14.1
     - -9.7 / -18.4
     - not run
   * - tt sample 7
     - 5.9
     - 5.9
     - 2.4
     - -9.6
     - -2.7 / -16.6
     - not run
   * - tt sample 8
     - 8.4
     - 8.4
     - 0.8
     - -15.9
     - -10.0 / -21.8
     - not run
   * - tt sample 9
     - 14.9
     - 1.5
     - 14.9
     - -4.7
     - 0.3 / -9.7
     - not run
   * - tt sample 10
     - 8.3
     - 8.3
     - 4.0
     - -1.7
     - 4.3 / -7.6
     - not run

The largest sample zone is 14.9 ps against the specification's 15 ps, and
the lead edge holds at three sigma (mean -0.7 ps, sigma 6.4 ps, so -19.8 ps),
but the lag edge does not (mean -13.1 ps, sigma 5.8 ps, so -30.4 ps). The
sigma of the edges is about twice the 3 ps budgeted in the architecture's
section on budgets. These figures predate the receivers' resizing for
matching in section 3.2.1, which brings both edges inside 25 ps at three
sigma.

The bench was made cheaper in four ways, which together cut its CPU time
from about 5,700 s to 1,376 s (scratch runs of the final deck, CPU seconds
printed by each run). Each receiver is loaded with the first stages of the
line and the divider instead of whole dividers (a profile of one search run
at tt, ``rusage all``, gave 2,786 circuit equations against 4,438 and 13.6 s
of analysis against 23.2 s). The decision is read after four cycles instead
of eight, which left the corner figures at tt the same to 0.001 ps and the
lag edge over the ten samples at -29.6 ps at three sigma (scratch runs with
the lighter loads, eight and four cycles). The search steps 4 ps before it
bisects, and the lag search starts 12 ps below the lead edge it found.
Against steps of 2 ps this moved single sample edges by up to 1.5 ps,
because near an edge the same error can give either decision depending on
the other set-up's activity in the same transient, so an edge is known to
about 1 ps. At ss the zone reads 8.0 ps where the former bench read 9.1 ps
for that reason (the former bench's own log shows 7.96 ps deciding both
ways). The mismatch samples skip the decision chart, which is judged at the
corners. Note that each sample's random draw follows the netlist's devices,
so removing the dividers drew new samples: the former bench's ten samples
gave 20.2 ps as the largest zone and +27.1 and -28.1 ps at three sigma.

3.2.1 Offset under mismatch
...........................

The kit's mismatch is a threshold shift alone, with a sigma of A_vt/sqrt(WL),
where A_vt is 3.356 mV um for nfet_01v8, 5.456 mV um for nfet_01v8_lvt and
5.856 mV um for pfet_01v8. Each device of the detector and of the two
receivers in front of it was weakened by 20 mV, one at a time, through a DC
source in series with its gate. Both decision edges at the pins were then
bisected to 0.1 ps with clk_fb taken through the tree's leaf, at the 10 ps
step of section 4.2, where the edges themselves move by about 0.2 ps against
5 ps. A device's share is its centre shift scaled to one sigma of its own
threshold, and a pair's share is the root sum of squares of its two members.
A weaker device on the ref side delays ref and moves both edges up, and one
on the fb side moves them down.

The table below ranks the pairs by share in the design before the resizing
(scratch run sens_tt, 51 runs in 2,056 CPU s, schematic). The pairs not
listed have shares under 0.05 ps each, at the limit of the search's
resolution.

.. list-table::
   :header-rows: 1

   * - Rank
     - Pair
     - W/L (um)
     - Sigma (mV)
     - Centre shift for 20 mV, ref or up side / fb or dn side (ps)
     - Share, one sigma (ps)
   * - 1
     - Receiver rx_n (nfet_01v8_lvt)
     - 0.65/0.15
     - 17.5
     - +1.97 / -2.69
     - 2.92
   * - 2
     - Receiver rx2_p
     - 0.65/0.15
     - 18.8
     - +1.95 / -1.91
     - 2.56
   * - 3
     - Receiver gate_n1
     - 0.65/0.15
     - 10.7
     - +2.02 / -1.91
     - 1.49
   * - 4
     - Receiver out_p
     - 3/0.15
     - 8.7
     - +1.39 / -1.31
     - 0.83
   * - 5
     - Detector up_reset, dn_reset
     - 1/0.15
     - 8.7
     - -0.52 / +0.59
     - 0.34
   * - 6
     - Receiver rx_p
     - 1.5/0.15
     - 12.3
     - -0.17 / +0.44
     - 0.29
   * - 7
     - Detector up_out_p, dn_out_p
     - 1/0.15
     - 15.1
     - +0.21 / -0.18
     - 0.20
   * - 8
     - Receiver gate_n2
     - 0.65/0.15
     - 10.7
     - +0.24 / -0.21
     - 0.17
   * - 9
     - Detector up_clock, dn_clock
     - 3/0.15
     - 5.0
     - +0.35 / -0.32
     - 0.12
   * - 10
     - Detector up_eval, dn_eval
     - 3/0.15
     - 5.0
     - +0.29 / -0.29
     - 0.10

The pairs add up to 4.3 ps for the centre and for each edge. The ten samples
had given 5.8 and 6.4 ps, but ten draws fix a sigma only to about a quarter.
The receivers carry nearly all of it, in the four devices that switch on the
rising edge (rx_n, rx2_p, gate_n1 and out_p), because the detector decides
on rising edges. The detector's largest pair, the upper reset devices, adds
0.34 ps, so the detector's devices were left as they were.

The receivers' rising path was therefore made larger. Matching area on a
node that switches in standby costs supply current, because clk_in keeps
running and each femtofarad there draws about 1.4 uA at 800 MHz. The first
inverter's nfet is long rather than wide (1.3/0.3 um), which quadruples its
area and keeps its trip point and its drain on rx_b close to the old ones.
The second inverter, the gate and the output stage are doubled in width,
with the falling path, so the receiver's high phase keeps its length. A
doubled rising path alone failed the decision chart, and a doubled first
inverter raised the standby current over its limit (both in "Dead zone
under mismatch: attempts"). The figures of the resized receivers are listed
below (schematic, detector unchanged, scratch runs candG_corners, mend3_ff
and mend3_mc of the detector bench and candG_sby_tt of the standby bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - dead_zone_ps at tt_025C_1v80, ss_n40C_1v71, ff_125C_1v89
     - 6.95, 8.11, 3.84
   * - offset_ps at tt_025C_1v80, ss_n40C_1v71, ff_125C_1v89
     - -3.61, -6.53, -3.64
   * - Widest zone of the ten samples at tt
     - 10.39 ps (sample 9)
   * - Lead edge at the pins over the samples, mean and three sigma
     - 1.97 ps, -6.56 to 10.49 ps
   * - Lag edge at the pins over the samples, mean and three sigma
     - -11.75 ps, -18.56 to -4.95 ps
   * - Standby current at tt
     - 19.00 uA
   * - Chart errors at tt, ss and ff
     - 0, 0, 0

With the resized receivers the largest pairs add up to 2.3 ps (rx_n 1.61,
rx2_p 1.39, gate_n1 0.81, out_p 0.43 and the reset devices 0.23 ps, scratch
run sens_final, 15 runs in 639 CPU s), against 2.8 and 2.3 ps for the lead
and lag edges over the ten samples. The lag edge now has 6.4 ps to its limit
at three sigma and the standby current 1 uA. The receivers are not drawn
yet, and wiring on rx_b and rx will take from both.

With 10 fF on each of the detector's ten inner and input nets (ref, fb,
ref_n, fb_n, up_pc, dn_pc, up, dn, up_b and dn_b), neither decision came
within 31 ps on either side at tt (scratch run mend2_cw10_tt, a copy of the
detector with the receivers of attempt 4). 10 fF on ref_n and fb_n alone,
with every other load as estimated, did the same (scratch run
mend3_inv10_tt). The reset inverters' delay sets the reset window, so the
detector does not yet tolerate the wiring that a drawn layout adds on those
two nets. Reset inverters three times as wide (1.26/0.5 um) gave a 4.9 ps
zone at the estimated loads but three chart errors (scratch run inv_v1nom),
and with 10 fF on every net they decided the wrong side at +31 and -31 ps
(scratch run inv_v1cw). The line bench at tt kept every row with the
resized receivers (scratch run mend3_line_tt, 249 CPU s).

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
   * - The standby bench found no operating point at ff_n40C_1v89, and
       ngspice's transient operating point had not finished after 30
       minutes
     - The operating point is taken with clk_in low. With the enable low,
       the master node of each synchroniser flop of the input gate then has
       neither pull-up nor pull-down, so closed and the divider's hold rest
       on cold leakage. Dynamic gmin stepping failed at its last step
       (scratch runs of the bench's deck, schematic).
     - An .ic of 0 V on the two master nodes, the level that the low enable
       writes on every high phase of clk_in. The operating point then took
       dynamic gmin stepping alone and the run 85 CPU s
       (scratch run standby_ff_cold, signoff sim, schematic).

The node floats only while clk_in is stopped, and in standby clk_in runs, so
the gate itself was not changed. The feedback gate's flops hold a node on
leakage for the whole of standby, because clk_fb stops low. With their input
high, master_x is undriven. It rests at 1.01 V at ff_n40C_1v89 (operating
point of standby_ff_cold), which still keeps the flops' outputs high.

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
wake step planted at 4 instead of 16 was not caught by the wake cases. K
found by the searches can be off by up to the dead zone's width, because a
search stops anywhere inside it: after a learned K of 25 at ss, the next
handoff moved the phase by about 15 ps and the lock flag held.

The logic bench closes its loops around the real-number model on fifteen
lines. Fourteen are made from the tt model parameters by
scripts/logic_lines.py (model). The ss-like and ff-like lines scale every
delay by the ratio of the coarse steps (1.288 and 0.847), set K to 27.2 and
23.9, the detector sides to 8.0 and 1.6 ps and the offset to -7.9 and
-2.4 ps, and move the cold and hot rows so that the loop delay changes by
about 21 and 58 ps over 40 C. Others give K of 10, 28 to 31, 36 and 40, a
narrower dead zone, a faster line and a lock point near the top. The
fifteenth, ss_corner, is the model bench's own include at ss_n40C_1v71,
kept in tests/cases/logic_params_ss.svh (scratch run model_ss_base,
schematic block runs). It has K of 24.2, a 137.5 ps mean coarse step,
8.0 ps detector sides around a -7.9 ps offset and 3.28 ns of decision
latency. A case fails if any model assertion fires unless it says why it
expects one.

Around the model the first version of the bench found two faults that its
own simple line had not shown. In cold_start_800 the fine search stopped at
f1 = 4 inside the model's dead zone, and with K = 24 the two candidate codes
tied (fine 4 at c and fine 28 at c - 1 are both 12 from 16). The rule sent a
tie to c, and a drift of 16 ps then forced a handoff. The loop delay grows as
the die warms at every corner (40.5, 21.1 and 57.8 ps over +40 C at tt, ss
and ff, model parameters), and tracking answers it by lowering the fine
code, so a tie now goes to the higher fine code at c - 1. Only lock points
that calibration measured enter the rule; a K written through the register
does not. The case parks at 13/28 and holds through 16 ps of drift with no
handoff, and park_tie, park_off_tie_f1 and park_off_tie_f3 cover the tie and
one code either side of it.

In calibration_k28_f10 the K learned at the first handoff was 24 against a
local 27.9, because the old tap had been left at the first code inside the
dead zone from one side and tracking at the new tap stopped at the first code
inside it from the other, so K came out short by the zone's width in codes.
A first mend that ran the new tap from the far end of the range was rejected
in review (Aegdel design review, section 4), because after the first lock it
dropped the lock flag, stepped clk_out by up to 36 ps and took about 1.4 us.
As built, where the fine search at c - 1 ends at fine 32 on lags, or does not
run because f1 + K does not fit, the cold start writes an estimate halfway
between 30 and the lower bound its decisions give (f1, or 32 - f1), and K
stays unmeasured. The first handoff uses the estimate. The cold start then
walks the new tap one fine step a decision to the same edge of the dead zone
that tracking left on the old tap, so the zone's width drops out of K. The
walk takes 10 to 45 divided cycles. A learned K outside 12 to 30 is written,
and cal_fail is raised as status with tracking running and the lock flag
low. The lock detector takes a new reference whenever the combined code moves
other than by a tracking step, which covers a K written through the register
and a learned one.

The tt model parameters were remade on the present fine stage, which gives
the tt line a K of 18.3 instead of 23.9 and fine curves at taps 4 and 20.
No logic change was needed, but seven tt cases held codes worked out for the
old line. The testbench now runs the cold start's binary search on the line
a case has placed, and the expected codes follow from it. On this line
cold_start_800 parks at 13/20, lock_near_bottom parks at tap 6 (fine 24 is
nearer 16 than fine 6 at tap 7) and cold_start_400_wrap estimates K as 23
from f1 = 16. ramp_measured_k starts two codes above half of 32 - K, so the
loop parks at tap 14 and the ramp still forces a handoff. coarse_end_restart
no longer expects the one-tap assertion, because the model disarms it at
each cold start. In lock_fast_ramp a lock taken during the ramp can fall
once more while tracking catches up, so the flag is judged after the code
has rested for two windows. ramp_learn_k_tt_f10 misses on this line. With
K near 18 the search at c - 1 from f1 = 10 finds its point, so K is measured
and no f1 gives the bound the case is written for.

3.4.1 Calibration of a short fine range
.......................................

An estimate of K used to hold the lock flag through its handoff when it lay
within four codes of its bound, on the assumption that K is at most 30. On a
line whose fine range is 0.8 of a coarse step (k40) a lock point near fine 5
then locked with cal_fail low and f1 = 4, and the first handoff moved the
edge by 28.4 ps with the flag held. The pins reached -27.0 ps, 32 model
assertions fired, and cal_fail rose only when the walk reached the end of
the range (scratch run short_range_old, the logic of commit 4c2cde0 on the
present bench, model). The assumption cannot be checked at calibration.
Every decision there compares one code with the same lock point, and with
f1 = 5 the codes of taps c - 1, c and c + 1 decide alike for K of 28 and K
of 40, since neither neighbour's lock point lies in range. The rule is now
as follows:

* An estimated K always counts as wide. The lock flag falls at the handoff
  that uses it, before the new code reaches the line, and rises three or
  four windows after the walk.
* Where the lower bound is already 30 or more (f1 of 30 or more, or a search
  at c - 1 that ends at 32 on lags with f1 of 2 or less), K cannot lie inside
  12 to 30 and cal_fail rises at calibration with the flag never high.
* A search at c - 1 that ends at fine 0 on leads contradicts the point at c
  and fails on the K range.

A short range with its lock point between those bounds therefore locks
correctly where the point lies, and cal_fail rises when the first handoff's
walk runs off the range, with the flag already low. Raising cal_fail at
calibration there would also fail the k28 line with the same f1, whose K of
28 is learned at its first handoff (case calibration_k28_f5). The handoffs
made with an estimated K are listed below (scratch run logic_final of
``bash benches/logic.sh`` at commit 0b15768, model).

.. list-table::
   :header-rows: 1

   * - Case
     - Estimate, bound (codes)
     - Line's K
     - Learned K
     - Edge step at the handoff
     - Lock flag
   * - ramp_learn_k_tt (f1 12)
     - 21, 12
     - 23.43
     - 24
     - 9.5 ps
     - falls, up 40 cycles after the walk
   * - ramp_learn_k_tt_f10
     - 26, 22
     - 23.41
     - 24
     - 8.6 ps
     - falls, up 37 cycles after the walk
   * - ramp_learn_k_ff (f1 12)
     - 21, 12
     - 23.33
     - 23
     - 7.7 ps
     - falls, up 48 cycles after the walk
   * - ramp_learn_k_ff_f10
     - 26, 22
     - 23.30
     - 23
     - 7.9 ps
     - falls, up 45 cycles after the walk
   * - ramp_learn_k_ss (f1 10)
     - 26, 22
     - 26.91
     - 28
     - 5.5 ps
     - falls, up 40 cycles after the walk
   * - ramp_learn_k_ss_f16
     - 23, 16
     - 26.95
     - 28
     - 18.3 ps
     - falls, up 40 cycles after the walk
   * - learn_ss_k29 (f1 10)
     - 26, 22
     - 28.77
     - 29
     - 13.8 ps
     - falls, up 36 cycles after the walk
   * - learn_ss_k30 (f1 10)
     - 26, 22
     - 29.60
     - 30
     - 17.9 ps
     - falls, up 36 cycles after the walk
   * - learn_ss_k30_f16
     - 23, 16
     - 29.64
     - 30
     - 29.5 ps
     - falls, up 36 cycles after the walk
   * - learn_ss_k31 (f1 10)
     - 26, 22
     - 31.17
     - 31, cal_fail
     - 21.8 ps
     - falls, stays low
   * - calibration_k28_f10
     - 26, 22
     - 27.85
     - 28
     - 6.9 ps
     - falls, up 40 cycles after the walk
   * - calibration_k28_f5
     - 28, 26
     - 27.85
     - 28
     - 0.4 ps
     - falls, up 28 cycles after the walk
   * - learn_k_up (f1 24)
     - 27, 24
     - 28.08
     - 29
     - 8.4 ps
     - falls, up 40 cycles after the walk
   * - learn_k_impossible (K 36, f1 20)
     - 25, 20
     - 36
     - none, cal_fail
     - 30.6 ps
     - falls, stays low
   * - short_range_f5 (K 40, f1 4)
     - 29, 28
     - 40
     - none, cal_fail
     - 28.4 ps
     - falls, stays low

Eight of these cases expected the flag held under the old rule
(ramp_learn_k_ss, ramp_learn_k_tt_f10, ramp_learn_k_ff_f10, learn_ss_k29 to
learn_ss_k31, calibration_k28_f10 and learn_k_up), and
standby_during_learning expected it high right after its walk. They now
expect one fall and the rise after the walk, and keep their names. On the
k40 line short_range_high (point at fine 30.5, f1 = 30) and short_range_low
(point at fine 0.5) raise cal_fail at calibration in 79 and 78 divided
cycles. The low point needed no new rule:
its zero-code decision at tap 14 falls inside the dead zone, the bracket
closes a tap higher, and the search there finds no point in range. With K
measured or learned, no edge moved by more than the local fine step at a
handoff (at most 9.6, 10.9 and 8.2 ps on the tt, ss and ff lines).

3.4.2 Decisions after a move
............................

A code move reaches the line three input periods after the divided edge that
makes it, and its first decision follows a whole loop and the detector's
latency later. The longest loops come at ss with the lock point at tap 59,
11.25 ns (9 periods) at 800 MHz and 12.5 ns (5 periods) at 400 MHz, and the
latency there is 3.28 ns (scratch run model_ss_base, schematic), so the
first decision on the new code lands 18.3 ns after the move at 800 MHz and
23.3 ns at 400 MHz. The logic dropped three decisions, so its first window
opened 8 input periods after the move (10 and 20 ns), which covers loops of
at most 3.0 ns at 800 MHz and 9.2 ns at 400 MHz. It now drops four, and the
first window opens 16 periods after the move (20 and 40 ns). A tracking step
then takes at least 12 divided cycles instead of 11. With the old discard the
model bench's relock case at ss, 400 MHz and tap 59 raised the flag at
-17.4 ps at the pins, outside the lag edge at -16.0 ps, and with the new one
at -6.5 ps (scratch runs of that case on the parameters of model_ss_base,
model).

Each wake decision then cost five divided cycles, 100 ns at 400 MHz, and
the 400 MHz wake cases with 125 ps of drift took 1,040 ns on the fast line
and up to 1,040 ns in the narrow line's sweep (scratch run logic_s4, model).
A trace showed a no-vote inside the dead zone at step 16, after which the
search went 16 codes past the zone and came back in steps of 8 and 4, ten
decisions in all. Four changes to the wake search were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Result (scratch runs, model)
     - Kept
   * - Any no-vote ends the search
     - Worst 400 MHz relock 940 ns, but lock_fast_ramp failed because the
       search ended inside the zone while the ramp went on, and the flag fell
       again during the hold (logic_nv)
     - no
   * - A no-vote at a step of 8 or more halves the step and keeps the
       direction
     - Worst 400 MHz relock 940 ns, every wake case passing (logic_nvb)
     - yes
   * - The step halves at every decision after the first reversal
     - wake_drift_plus_400 took 1,120 ns, because with K unmeasured a
       tap's end code in the combined code is off by the error of K. The
       bracket was wrong and the search ended at fine 32 in single steps.
       lock_fast_ramp failed as well (logic_c)
     - no
   * - A clean reversal is taken from the window one cycle before the first
       fresh one
     - Worst model relock at ff from 1,000 to 920 ns, worst 400 MHz logic
       bench relock 900 ns (logic_e)
     - yes

The early reversal holds because that window can only mix decisions on the
code before the move, which repeat the vote that made the move, with new
ones, which then show both sides. A clean vote the other way can only come
from the new code. The relock at ff, 400 MHz, tap 59 and -40 C had been
1,000 ns with the old discard as well (scratch run model_ff_base), so it met
the specification's limit with no margin before this work.

On ss_corner the wake cases on loops of 4 and 9 periods at 800 MHz and
5 periods at 400 MHz relocked in 290, 340 to 450 and 580 to 800 ns, and the
flag rose at -7.2 to +5.7 ps from the centre of the 16 ps dead zone. At ss
two fine steps (at most 14.4 ps) are narrower than the zone, so a search on
fresh decisions cannot end on a reversal outside it. At ff the zone is
3.2 ps wide and an end on a reversal at step 2 can leave the phase one fine
step outside it (-8.0 ps at the pins against an edge at -4.0 ps in the
model bench's relock case at 400 MHz and tap 59, scratch run of that case
on the parameters of model_ff_base, model).

3.4.3 Cases and results
.......................

The logic bench runs 60 cases on its fifteen lines, all passing, and the
reset test reports 0 unknown outputs (scratch run logic_final, model, 23 CPU
seconds). The cases are listed below by line.

.. list-table::
   :header-rows: 1

   * - Line
     - Cases
   * - tt
     - cold_start_800, cold_start_400_wrap, lock_near_bottom,
       lock_bottom_passed, standby_during_start, loss_of_lock_relock,
       coarse_end_restart, settle_late, settle_early, handoff_top,
       handoff_bottom, lock_slow_drift, lock_fast_ramp,
       register_round_trip, standby_access, standby_at_access,
       ramp_measured_k_tt, ramp_learn_k_tt, ramp_learn_k_tt_f10,
       k_write_rereference
   * - fast
     - wake_no_drift_400, wake_drift_plus_400, wake_drift_minus_400,
       wake_drift_800
   * - narrow
     - wake_drift_sweep_400
   * - k28
     - calibration_k28_f10, learn_k_up, calibration_k28_f5,
       standby_during_learning, drift_across_handoffs, park_tie
   * - k28_narrow
     - park_off_tie_f1, park_off_tie_f3
   * - k40
     - cal_fail_fine_range, short_range_f5, short_range_high,
       short_range_low
   * - k10
     - cal_fail_k_range
   * - top
     - lock_near_top, cal_fail_off_end
   * - ss, ff
     - ramp_measured_k, ramp_learn_k, relock_unmeasured at 400 and 800 MHz,
       and ramp_learn_k_ss_f16 or ramp_learn_k_ff_f10
   * - ss_k29, ss_k30, ss_k31
     - learn_ss_k29, learn_ss_k30, learn_ss_k30_f16, learn_ss_k31
   * - k36
     - learn_k_impossible
   * - ss_corner
     - cold_start_ss_corner_400, cold_start_ss_corner_800,
       wake_ss_corner_800_tap15, wake_ss_corner_800_tap59,
       wake_ss_corner_400_tap59

Relock after 40 C and 125 ps of drift in standby took at most 900 ns at
400 MHz and 420 ns at 800 MHz, also with K unmeasured when standby began,
and cold lock took 0.86 to 4.12 us (scratch run logic_final, model). The
model bench gave the figures below with the present logic, each from the
model on the schematic block runs of its corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - relock_ns
     - cold_lock_400_us
     - cold_lock_800_us
     - Run
   * - ss_n40C_1v71
     - 660 (800 before)
     - 2.609 (2.249 before)
     - 1.305 (2.175 before)
     - model_ss_final (before: model_ss_base)
   * - tt_025C_1v80
     - 740
     - 2.493
     - 1.257
     - model_tt_final
   * - ff_125C_1v89
     - 920 (1,000 before)
     - 2.233 (2.233 before)
     - 1.117 (1.117 before)
     - model_ff_final (before: model_ff_base)

The runs are ``signoff sim signoff/aegdel.toml model --corner CORNER --out
build/RUN``, the final ones with the logic of commit 2c9f723 and the earlier
ones at 4c2cde0, with no model assertion failing. The worst relock is at 400
MHz and tap 59 at every corner (+40 C at ss and tt, -40 C at ff). Cold lock at
400 MHz at ss is slower because every search decision now takes five divided
cycles, and at 800 MHz the cold start at ss now parks at tap 14, fine 26
instead of tap 15, fine 3. The runs took 336, 449 and 402 CPU seconds at ss,
tt and ff with the present logic (user and system, from ``time``).

The planted slip short_settle (one decision dropped after a move) still
applies and fails 54 of the 60 cases (scratch run of the patched copy of
commit 0b15768, model). Under the circuit fault fine_unit_length the model
bench at tt still prints cold_lock_400_us and cold_lock_800_us of 40 us (no
lock), while relock_ns is now 840 ns with no assertion failing, so the
relock row no longer fails under it (scratch run fault_tt, signoff sim of
the patched copy of commit 98f61d1, schematic block runs, 361 CPU seconds).

3.4.4 Stock flow
................

The logic is taken from rtl/ to a routed layout by the kit's stock
OpenROAD-flow-scripts (ORFS) on platform sky130hd, with flow/run_flow.sh,
flow/config.mk and flow/constraint.sdc (``make flow``, or the flow bench).
Every output of the flow goes to the run folder given to the script. The
run stops at the flow's final report, because the logic needs no LVS and
the flow's own LVS target fails on this installation. ORFS reads the
SystemVerilog through Yosys's built-in read_slang (SYNTH_HDL_FRONTEND set to
slang), and the RTL goes through it unchanged. The settings are listed
below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - clk_div, 10 ns
   * - Port delays
     - 2 ns on every input and output, against clk_div
   * - Derate
     - 0.95 early, 1.05 late (set_timing_derate in the SDC)
   * - Slow corner
     - sky130_fd_sc_hd ss_n40C_1v60
   * - Fast corner
     - sky130_fd_sc_hd ff_n40C_1v95
   * - Setup margin in repair
     - 0.3 ns
   * - Hold margin in repair
     - 0.1 ns
   * - Core utilisation, placement density
     - 40 %, 0.60
   * - Clock gates
     - sky130_fd_sc_hd__dlclkp_1, from the platform's OPENROAD_CLKGATE cell

The kit has no standard-cell Liberty at 1.71 V or 1.89 V, so the flow brackets
the specification's slow corner with the ss view at 1.60 V and -40 C and its
fast corner with the ff view at 1.95 V. At 1.95 V the cold view is the faster
one (dfxtp_1 clock to output 0.166 ns against 0.172 ns hot at the smallest
load in the kit's Liberty), so it serves as the fast corner. The flow
repairs both corners together (CORNERS set to slow and fast). The figures
are then taken from the routed netlist with its OpenRCX parasitics, one
corner to an OpenROAD session with only that corner's Liberty loaded
(flow/corner_report.tcl), since several corners in one session mix their
clock latencies.

Power is taken at tt_025C_1v80 from simulated activity. The routed netlist
runs the reset bench in Icarus with the kit's functional cell models: 400
divided cycles at 100 MHz whose decisions walk the cold start through its
search, then a standby request and a wake. The bench must pass on the
netlist, and its VCD annotates 11,549 pins with one left over. The flow
bench reads every figure from the flow's written SDC, the corner reports and
the detailed router's metrics (scripts/flow_figures.py), and a missing
section or an unreadable line fails it.

At the slow corner a full adder's carry takes about 1 ns, so a divided
cycle holds about eight of them after clock to output and setup. The first
layout missed setup there by 14.3 ns (table of failures below), and the logic
was retimed so that no register-to-register path crosses more than one short
adder. A decision still moves the code on the edge that consumes it, so the
decision timing of section 3.4.2 holds. Every case of the logic bench printed
the same log, line by line, before and after the retiming (scratch runs
logic_base at commit b151411 and step9 at commit 1796ccc, model), so the model
bench was not rerun. The same held for the cold start's change (scratch runs
base_logic at commit e5bd6fe and step1 at commit 8d362da, model). The changes
are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
   * - Vote filter
     - Each count is compared with the threshold for both outcomes of the
       decision, which then selects one.
   * - Code control
     - A move names its tap as a shift of at most two from the present one,
       since every move of the cold start and the wake search stays within
       two taps. The neighbouring taps and tree indices are formed from the
       registers, and the late choice between them is written as gates,
       because Yosys's resource sharing otherwise put one adder behind the
       select.
   * - Wake search
     - The five moves it can make next (a whole or half step either way, and
       the rest of a hop) are worked out over the two cycles before, and a
       decision selects one. A register marks them ready after two cycles
       without a change of the codes, K, the step or the hop. The codes rest
       at least three cycles before a decision, so only a hop (K below 16)
       and a decision right after a write of K wait.
   * - Cold start
     - The fine search's next codes, a step either way, are registered from
       the present code and step, and a decision selects one. The checks of
       each code the search can end on (its room up to fine 32, the range
       end, the K range above the first point and the distance from fine 16)
       are registered from those and from bounds formed from the first point.
       The decision that ends the search stores the chosen set beside the
       result. K is compared with the room only when the search ends,
       because the host can write it at any time. A code move blanks
       decisions for four cycles, so both stages are current at every
       decision.
   * - Register block
     - The handoff step (K clamped to 1 to 32) has a register of its own,
       written with K, with each source clamped before the select.
   * - Combined code
     - It reaches the lock detector three cycles late, over the two half
       products, their sum and the sum with the fine code.
   * - Lock detector
     - The reference is kept as its offset from the combined code, five
       cycles late. While the detector is enabled the offset changes only by
       tracking steps, and while it is disabled it follows the change of the
       code, which the late copies give one cycle ahead. The flag and loss of
       lock stay on time. Windows lie at least eight cycles apart and a wake
       search sets the flag at least eight cycles before the next window, so
       at a window the late offset and count of stable windows are the
       present ones, unless the detector was cleared within five cycles, in
       which case the count is zero and the flag cannot rise.

The twelve-bit sums and differences of the combined code and the offset are
formed in halves, with the upper half ready for both carries. The testbench
case k_write_rereference reads the detector's offset, which must be the same
before and after the write, instead of its anchor.

Nearly all of the logic's power is clock power and does not depend on the
data. In the retimed layout each flip-flop drew about 4.1 uW at tt whether
its data changed or not, the 545 flip-flops 2.26 mW together, the clock tree
2.53 mW and the gates 0.17 mW (run sim_retime3, with the power of each
instance from a scratch STA session on its database). An enable in front of
a flip-flop leaves its clock running, so it saves nothing here, and the
arithmetic that feeds the registers costs little. The wake search's
candidate registers are therefore clocked through a kit clock gate
(rtl/clock_gate.sv). ORFS maps its OPENROAD_CLKGATE cell to
sky130_fd_sc_hd__dlclkp_1 when the define OPENROAD_CLKGATE is set, which
flow/config.mk does, and TritonCTS builds a subtree of 115 sinks behind
it. The enable is the wake state with the ready register clear. The
candidates are read only while ready is set, and then they already hold the
values of their sources, so a stopped clock changes nothing. Outside a wake
they are never read. Without the define, lint and the simulators get a
latch and an AND gate of the same function, which form the gated clock in
the same time step as clk_div, before any register updates. Every case of
the logic bench printed the same log, line by line, with and without the
gate (scratch runs logic_base at commit a3b214f and logic_gate1, model), and
the reset bench passed on the routed netlist.

The results are from the extracted layout of run sim_power2 (``signoff sim
signoff/aegdel.toml flow --corner tt_025C_1v80``, commit 17db134), with
those of the retimed layout before the clock gate in brackets (run
sim_retime3, commit 8d362da). The first layout is that of run sim_flow3
(commit 159155f). Run flow1, the same flow started by hand before that
commit, gave a layout identical to sim_flow3 (the same checksum of the
routed database), and the scratch figures of the first layout come from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Clock period
     - 10 ns
     - 10 ns at most
   * - Derate
     - 5 %
     - 5 % at least
   * - Setup slack, slow corner
     - 0.415 ns (0.227 ns)
     - 0 at least
   * - Setup slack, fast corner
     - 5.62 ns (5.63 ns)
     - 0 at least
   * - Hold slack, slow corner
     - 0.143 ns (0.132 ns)
     - 0 at least
   * - Hold slack, fast corner
     - 0.101 ns (0.102 ns)
     - 0 at least
   * - Routing violations
     - 0 (0)
     - 0
   * - Logic power, tt_025C_1v80
     - 4.05 mW (4.96 mW)
     - 8 mW at most

The retimed layout meets setup at the slow corner, and its worst slack at
tt_025C_1v80 is 5.23 ns (the flow's typical report of run sim_retime3). The
worst path at the slow corner runs from the loop control's mode register
into the load toggle. Power more than doubled with the retiming, which added
registers clocked on every cycle (4.24 mW in run sim_retime2, 4.96 mW in run
sim_retime3, against 2.14 mW in the first layout). The clock gate of the
wake search's candidates brought it to 4.05 mW (1.81 mW in the
flip-flops, 2.08 mW in the clock tree and 0.16 mW in the gates, run
sim_power2). Its worst path at the slow corner runs from the lag
synchroniser through the vote filter into the load toggle.

The first layout (sim_flow3) was 236.2 by 236.2 um (55,783 um2), and its
core was 59.8 % full after repair. It held 4,200 cells besides fill: 218
flip-flops, 2,095 multi-input gates, 222 inverters, 914 buffers added by
timing repair, 54 clock-tree cells and 696 taps. Its power was 1.05 mW in
the clock tree, 0.90 mW in the flip-flops and 0.19 mW in the gates. The
flow bench took 696 s of wall time and 1,228 CPU seconds on the first
layout, 565 s and 988 CPU seconds on run sim_retime2, 676 s and 1,200 CPU
seconds on run sim_retime3, and 511 s and 893 CPU seconds on run sim_power2
(user and system of the whole bench, two cores).

Failures met on the way are listed below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix or state
   * - Setup slack at the slow corner is -14.3 ns, and 124 endpoints fail
       (run sim_flow3)
     - The worst path runs from the K register through the clamp of
       k_step, the product of coarse and K in the combined code and the
       lock detector's anchor arithmetic into anchor_q, about 23 ns at the
       slow corner before repair. Sizing cannot recover that. The failing
       endpoints lie in every module, 92 of the 124 on paths from the
       synchroniser of lead through the vote filter and the sequencers,
       11 to 14 ns short. The same layout misses
       by 7.56 ns with the ss view at 1.76 V and by 0.68 ns at
       tt_025C_1v80 (scratch STA of run flow1).
     - Registering the combined code alone moved the worst path to the
       one from the synchroniser of lead through the vote filter and the
       searches into the product, -20.0 ns after clock-tree repair (scratch
       run exp1, stopped there). The logic was retimed as described above.
   * - Setup slack at the slow corner is -1.78 ns after the first retiming
       (run sim_retime1, commit 242a645, 953 CPU s)
     - The worst path ran from the wake search's step through the select of
       its candidate moves into the tree indices. The candidates were then
       worked out in one cycle and marked ready by comparing copies of the
       codes, and the neighbouring taps were chosen by a multiplexer, behind
       which Yosys's resource sharing had put one adder.
     - The candidates take two cycles and a register marks them ready, and
       the taps are chosen by gates (run sim_retime2, -0.53 ns).
   * - Setup slack at the slow corner is -0.53 ns on 8 endpoints (run
       sim_retime2, commit 1796ccc)
     - The cold start's fine search forms its next code from the decision
       count after the decision, and its K range checks compare the two
       search results on the edge that ends calibration.
     - The next codes of the fine search and the checks of every code it
       can end on are registered a cycle or two ahead, as in the wake search
       (run sim_retime3, commit 8d362da, 0.227 ns, 1,200 CPU s).
   * - Vectorless power read 14.5 mW at tt with OpenSTA's input activity
       of 0.1 and 16.1 mW at 0.2
     - OpenSTA gives every flip-flop output an assumed activity and carries
       it through the code arithmetic, so about 12 mW landed in the gates
       whatever the inputs did (scratch STA of run flow1).
     - Power is read with the activity of the netlist simulation above,
       2.14 mW on the same layout.
   * - Setup slack at the slow corner is -0.054 ns with the wake search's
       clock gate (run sim_power1, 1,008 CPU s)
     - The worst path runs from the lag synchroniser through the vote
       filter into the code control's load toggle. The gate's clock subtree
       changed the placement, and the 0.227 ns of the layout before left
       little room for it. Power was 4.14 mW and hold was met (0.173 ns
       slow, 0.136 ns fast).
     - Timing repair aims at a setup margin of 0.3 ns instead of 0.1 ns
       (run sim_power2, 0.415 ns).

3.5 Model
---------

The model (model/aegdel_model.sv) wraps the real logic unchanged and gives
every analog block as a delay in real numbers: the receiver and gate, the
line as the delay to each tap node plus the tap select, the measured fine
curve and the output buffer, the divider with the edge it switches on, and
the detector as its two edges at the pins with the latches cleared by
pd_clear. Each delay is held at the corner's temperature and 40 C either
side where the range allows, and interpolated in the drift input. The fine
curve is held by tap and interpolated in the tap. Four assertions watch the
range of the code that the logic holds for the line, coarse moves of more
than one tap between a lock and the next cold start, the lock flag outside
25 ps at the pins and a register handshake left open.

The model bench (benches/model.py) measures the blocks on the transistor
netlist at the corner with three plain decks (model_line.sp, model_fine.sp
once a tap swept, model_detector.sp), writes the parameters as an include of
defines, and runs
cold lock at 400 and 800 MHz and relock with the lock point near each end of
the line, +40 and -40 C of drift where the range allows and both
frequencies. A case that never locks prints its run's length, which exceeds
the limit. The loop bench repeats the same block runs beside its open-loop
runs and runs the model on its settling run's phase step.

The first model bench took 842 CPU s at tt against a budget of about 400 s.
KLU in its decks, a fine deck that drops the tree stages it does not
measure and drives the fine code from sources halved it (407 s at tt,
341 s at ss, 331 s at ff, scratch runs). Its first ss runs gave no figure,
because the second gated edge came after the line deck's 4 ns pause and the
run length, sized from tap 8, took the previous edge where tap 8's delay
exceeds a period. The deck now pauses 8 ns and sizes the run from tap 3.
That moved tap times by up to 3 ps and cold_lock_400_us at tt from 2.893 to
2.813 us, so the model's figures follow a few ps of numerical error in the
block decks (their 25 ps step). The model bench's divider measure finds
clk_div following the falling edge of clk_gated at ss and the rising one at
tt and ff; the model takes the edge measured at its corner, and the cause is
not looked into yet.

At ss the path from tap 32 through the select to the fine node is longer
than a period (the select's delay of 1,088 ps and the fine stage's 182 ps at
code 32, against 1.25 ns), and the line run took
the fine node's fall of the edge before, so select_ps read -162.6 ps
(ci1:model/ss_n40C_1v71) and the model's line delays at ss were a period
short. The line run now follows the edge through the select's output, each
part within a period: select_ps reads 1,088 ps at ss, and at ss relock is
800 ns and cold lock 2.25 us at 400 MHz and 2.18 us at 800 MHz, with no model
assertion failing (scratch model_ss, signoff sim, model; CPU 73 s detector,
222 s line, 393 s fine).

A model case whose assertions fail counts as not locked, and its figure is
the length of its wait (40 us for cold lock, 5 us for relock), as for a case
that never raises the lock flag. The bench used to exit with an error
instead, so that under the fault fine_unit_length (fine units drawn with
l=2.0) the cold-lock row gave no value rather than a failing one, and the
fault was judged uncatchable. Under that fault at tt the bench now prints
cold_lock_400_us and cold_lock_800_us of 40 us (no lock) and relock_ns of
5,000 ns (20 model assertion failures in all, which of the four was not
recorded), so all three rows fail (scratch fault2, signoff sim of the
patched copy, model).

The loop bench's copy of the block runs leaves out the runs at 40 C either
side of the corner, since the phase step it compares has no drift; the
model then holds every delay at its corner value.

The loop locks at taps 5 to 17 at every corner, and the fine curve was swept
at tap 0 alone. The fine deck now places the line up to the cell after the
timed tap, with every placed tap node on its select input and the idle tree
on the tap below, and the model bench sweeps every code at taps 4 and 20.
Tap 4 alone is also run at 40 C either side and gives the divider, and each
tap's curve takes the change of range with temperature measured there. The
model interpolates the curve linearly in the tap between taps 4 and 20 and
holds the nearer one outside them. The include keeps MODEL_FINE_NS, now the
curve at tap 4, and adds MODEL_FINE_TAPS and MODEL_FINE_TAP_NS. An include
without them, as the logic bench's lines are, gives MODEL_FINE_NS at every
tap. The select is taken with the fine stage at code 0 through the curve at
tap 32 (that of tap 20), because the line run times it at tap 32 and code 32.
Sweeps at taps 0, 10 and 20 at the old 25 ps step differed from tap 0 by at
most 2 to 5 ps, which could not be told from the grid error of single edges
at that step (scratch model_tt_1 and ss_new2, schematic). Two taps spanning
the lock range were kept, because each sweep costs about 1,000 CPU s at the
2.5 ps step. At that step the two curves agree at tt, while at ss the curve
at tap 20 spans 7.2 ps more than at tap 4, as the table below shows (model
bench on the fine stage that holds every off plate at the supply,
schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - Fine range at tap 4
     - Fine range at tap 20
     - Largest difference at one code
   * - tt_final, tt_025C_1v80
     - 181.3 ps
     - 181.8 ps
     - 0.52 ps
   * - ss_final, ss_n40C_1v71
     - 189.3 ps
     - 196.5 ps
     - 7.21 ps
   * - ff_final, ff_125C_1v89
     - 165.7 ps
     - 166.0 ps
     - 0.30 ps

The line and fine decks now run at a 2.5 ps step and the detector search at
10 ps, where halving the step moves the figures by under 0.5 ps. At tt the
line decks then took about 330 CPU s each, each sweep about 990 s and the runs
of tap 4 at 40 C either side 399 s, about 3,400 CPU s in all against 779 s
with three sweeps at 25 ps (model_tt_1). With the three line runs in one
deck, tt_final outlasted the bench's 30 minutes while the run at 40 C above
was still going; it was finished from its saved decks by the bench's own
functions. The line runs and the fine runs at 40 C either side are now one
deck a temperature, so that two decks run at once from the start. The
line and fine decks were then set to 10 ps, because the model takes only
differences of edges from them (tap and fine steps, the select and divider
delays), which move by under 0.5 ps from 10 to 5 ps, and the loop bench
shifts the model's tree onto the transistor phase (section 4.2). That brings
the bench back to about a third of its cost at 2.5 ps, inside its limit of
45 minutes. The figures of this section are from the 2.5 ps runs.

Every code of the fine runs is still held two periods. On the stage that
holds every off plate at the supply, the first and second rises after each
change differed by at most 1.2 ps at tap 0 and 2.3 ps at taps 10 and 20
(means 0.1 to 0.3 ps) at ss and the 25 ps step (scratch ss_new2, schematic),
which is the spread of single edges at that step. At the 2.5 ps step they
differ by at most 0.13 ps at tap 4 and 0.11 ps at tap 20 at tt (tt_final,
schematic), and by at most 0.45 ps at tap 4 and 0.40 ps at tap 20 at ss
(ss_final, schematic), and 0.03 ps at both taps at ff (ff_final, schematic),
so one period is exact on this stage. The figures here were made with the
two-period hold, which is kept until the bench is rerun with one period; that
would save about 40 % of every sweep.

With six slow inverters ahead of the tap select's 2:1 (section 3.1),
the path from tap 32 to the select's output is longer than a period at ss
(1,292 ps), and the line run took the select output of the edge before.
select_ps read 14.6 ps, the model's line was a period short, and relock at
800 MHz from tap 59 raised the lock flag with -29.5 ps at the pins (20 model
assertion failures; scratch ss_new, 25 ps, schematic). The run now follows
tap 32 through the selected tree's output, and select_ps reads 1,263 ps at
ss (scratch ss_new2, 25 ps, schematic).

The code-range assertion checked the fine bus, on which code_control puts
every code from 33 to 63 as 32, so it could not fire. It now checks between
clk_div edges that the logic's own fine code is at most 32 and that the bus
carries exactly the logic's codes (the fine count and the selected tree's
tap). With the clamp on a preset fine code removed (the deliberate bug in
tests/faults/model_preset_unclamped.patch), a preset of fine 40 gives 96
failures on the tests' linear line, and none without the bug. The one-tap
assertion was armed by the first lock and cleared only by reset, so the cold
start's strides after a restart counted as moves after a lock: a cold lock
followed by run written low and high (the restart case of tb/model_tb.sv)
gave 11 failures on the same line. The check is now disarmed when a cold
start is launched and armed again by the next lock, and the case gives none.
A wake search move past fine 32 that goes up two taps
(tests/faults/model_wake_two_taps.patch) gives one failure in a relock from
tap 10 with 40 C of cooling. tests/test_model_assertions.py applies each
patch to a copy of the tree and runs its case in Icarus, under a second each.
The logic bench's coarse_end_restart case expected the old firing on its
restart, so it reports a missing assertion until it stops expecting one.

The model bench's figures on the same design at the converged steps are
listed below (schematic block runs, model cases in Icarus). The tt and ss
runs took the detector's decision delay from the last run of its search, and
the ff run from its lead end.

.. list-table::
   :header-rows: 1

   * - Run
     - relock_ns
     - cold_lock_400_us
     - cold_lock_800_us
     - Model assertion failures
     - CPU s
   * - tt_final, tt_025C_1v80
     - 640
     - 2.293
     - 1.097
     - 0
     - about 3,400
   * - ss_final, ss_n40C_1v71
     - 960
     - 1.729
     - 0.8648
     - 0
     - 3,107
   * - ff_final, ff_125C_1v89
     - 820
     - 2.013
     - 1.007
     - 0
     - 2,543

relock_ns is still the largest of the relock cases (400 and 800 MHz, taps 4
and 59, +40 and -40 C where the range allows). At tt it is 640 ns, from
400 MHz at tap 59. At ss it is 960 ns, from 400 MHz at tap 59 with +40 C,
where the same case took 1,400 ns at the 25 ps step (scratch ss_new2). At ff
it is 820 ns, from 400 MHz at tap 59 with -40 C.

detector_ns read 3.20 ns at tt at the 20 ps step (model_tt_1) and 1.80 ns at
10 ps (tt_final), and 2.02 ns at ss at 10 ps (ss_final). The deck took it from the last run of the search, 1 ps
from the dead zone's edge, where at 20 ps the latch decided about a period
late (3.04 and 3.20 ns in the last two runs), while every run further
out decided 1.75 to 1.80 ns after the first feedback edge at both steps. It
is now taken from the run at the bracket's lead end (40 ps), a clear
decision, and reads 1.75 ns at tt (scratch det_check, 10 ps, schematic). The earlier figure of 3.0 to 3.3 ns for the latency from a
clk_fb edge to its decision came from the late decisions.

model/model_params.svh is the bench's include at tt, copied by
``benches/model.py --write-params`` as its header states. The copy before it
predated the latched fine stage (a 10.9 ps step from code 4 to 5). The
present one comes from tt_final, on the circuits of 4c2cde0 with the fine
stage and tap select of 6226830. On it the logic bench's tt line has a K of
18.3 codes against 23.9 before, and the cases whose expected codes were set
on the old include (cold_start_800, cold_start_400_wrap, lock_near_bottom,
ramp_measured_k_tt and ramp_learn_k_tt_f10) now take their expected codes
from the line's own parameters (section 3.4), and ramp_learn_k_tt_f10 stays
a listed miss, because its scenario can't occur on this line.

3.6 Tools
---------

The kit's FET models are subcircuits that carry their own binned models.
Without the sign-off's ngspice settings the subcircuit expansion grows with
the square of the FET count: about 8 s for 640 FETs, 86 s for 1,900 and
335 s for 3,800 (scratch decks); with them it is a few seconds (section 4.1).
The
operating point of the whole line failed gmin stepping and cost minutes at
each run, so the loop bench starts its transients with uic. The Icarus shim
of d_cosim reports a time reversal whenever ngspice steps back after a
rejected time point. The loop bench counts those lines and prints the count
rather than failing on them.

3.7 Jitter budget
-----------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter of the forward path is an estimate. Every
figure here comes from scripts/jitter_budget.py on the schematic, run as
the jitter bench of ``signoff run signoff/aegdel.toml`` in the clean-clone
run ciL (ciL:jitter at each corner). No figure is taken from a noiseless transient.

The script places each block of the path at 800 MHz twice, in small decks of
its own. In the noise deck the block's input sits on two DC sources in
series, and a bisection on them puts the output of one gate at half supply
while the gate is loaded by its next stage. A .noise analysis at that point
gives the output noise density of that gate's own devices, which is
integrated from 10 kHz to 100 GHz. The lower end is the inverse of a 100 us
record, below which the noise is wander rather than cycle jitter. The upper
end lies a decade past the slowest roll-off, and the script fails when the
density at 100 GHz is above 1 % of its peak. In the transient deck the block
is driven through the clock source fixture and a copy of its real driver,
and the slope of each gate is the middle fifth of the swing over the time
the edge takes to cross it, the shallower of rise and fall. The rms jitter
of a gate is its noise voltage over that slope, and gates add in quadrature.

The path holds the receiver and gate (four gates), two NAND gates for each
delay cell up to the lock tap, the selected branch of the tap tree (four
gates), the four slow inverters, the 2:1 NAND and join, the fine stage at
code 16, and the three inverters of the output buffer into the tree's first
two stages. The lock tap depends on the user's tree, so the budget takes the
latest tap at which the search can park at 800 MHz: tap 8, one period of
cells and one more for the two-tap stride. The detector sits outside the
forward path, and its decisions move the code only through the vote filter,
so its noise is no cycle jitter of clk_out and is not in rj_ps. The figure
rj_detector_inputs_ps gives the two equally loaded receivers ahead of it.
The detector's precharge nodes are dynamic and have no static switching
point, so .noise can't bias them, and the race inside is not estimated.

Note that the method holds each gate at its switching point for the whole
band, where its static gain raises the noise below the node's own pole. The
real edge passes that point within tens of picoseconds, so the figures are
an upper estimate.

The table below gives the budget by source. Shares are of rj_ps squared.

.. list-table:: Random jitter at 800 MHz, estimate (schematic)
   :header-rows: 1

   * - Source
     - ciL:jitter at tt_025C_1v80
     - ciL:jitter at ss_n40C_1v71
     - ciL:jitter at ff_125C_1v89
   * - receiver and gate
     - 0.46 ps (3.5 %)
     - 0.54 ps (2.9 %)
     - 0.37 ps (4.7 %)
   * - coarse line
     - 0.83 ps (11.2 %)
     - 1.01 ps (10.0 %)
     - 0.85 ps (24.8 %)
   * - tap select
     - 2.25 ps (83.6 %)
     - 2.95 ps (85.9 %)
     - 1.40 ps (67.6 %)
   * - fine stage
     - 0.17 ps (0.5 %)
     - 0.15 ps (0.2 %)
     - 0.14 ps (0.6 %)
   * - output buffer
     - 0.28 ps (1.3 %)
     - 0.32 ps (1.0 %)
     - 0.25 ps (2.2 %)
   * - rj_ps
     - 2.47 ps
     - 3.18 ps
     - 1.70 ps
   * - lock tap (cell delay)
     - 22 (104.1 ps)
     - 19 (134.3 ps)
     - 24 (87.9 ps)
   * - detector inputs
     - 0.65 ps
     - 0.77 ps
     - 0.52 ps
   * - CPU s
     - 67
     - 55
     - 46

The stretch row of 3 ps is met at tt and ff and missed at ss. The tap
select carries over 65 % of the budget at every corner, most of it in the four
long-channel inverters that delay the tree outputs ahead of the 2:1 (0.92 ps
each at tt, 1.15 ps at ss). They are slow by design, to land the select and
the fine code inside the low window, and their shallow edges turn a few
millivolts of noise into a large share of the budget. The eight-way merge of
the tree follows (0.81 ps at tt, 1.18 ps at ss). Each delay cell adds only
0.17 ps at tt, so the line matters only through its length. At ff the
deck with the fine stage needs a transient operating point at every bias
step.

doc/phase_noise_by_source.png, made by scripts/plot_jitter.py (``make
jitter-plot``) from the three runs, shows each source's noise referred to
time at tt and the shares at the three corners.

4. Run times
============

Every bench prints the CPU seconds of its ngspice runs (the command benches
from the operating system for each run, the deck benches through
benches/cpu_seconds.sh). The table below gives them by bench and corner for
the clean-clone .ci/run of commit 3ea7089 (ciH:BENCH, schematic), with each
loop run at the step its figure needs (section 4.2), on the 8-core, 24 GB
machine with nothing else running. The sign-off ran five benches at a time
and the loop and model benches admitted their own runs by cores and memory
(section 2), so up to eight ngspice runs shared the eight cores and every
figure carries that load. The detector's tt column holds its ten mismatch
samples, the divider's columns both frequencies. The flow and the logic
bench print no CPU seconds; their wall times are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - In all
   * - loop
     - 2,555
     - 2,658
     - 2,566
     - 7,779
   * - model
     - 759
     - 592
     - 622
     - 1,973
   * - line
     - 565
     - 549
     - 576
     - 1,690
   * - line_handoff
     - 339
     - 318
     - 337
     - 994
   * - line_handoff_sweep
     -
     - 481
     -
     - 481
   * - fine_first_edge
     -
     - 183
     - 177
     - 360
   * - detector
     - 477
     - 57
     - 53
     - 587
   * - divider
     - 11
     - 10
     - 10
     - 31
   * - standby
     - 79
     -
     -
     - 79
   * - jitter
     - 62
     - 66
     - 171
     - 299
   * - faults: model at tt (fine_unit_length, on cold_lock_400_typical),
       divider at every corner and frequency (divider_stage), logic bench
       (short_settle, no CPU printed)
     -
     -
     -
     - 714
   * - detector configuration: detector bench on the extraction
     - 110
     - 98
     - 55
     - 263

The specification's benches printed 14,273 CPU s, the faults 714 s and the
detector configuration 263 s: 15,250 CPU s in all as printed, against about
12,000 in the architecture's section on budgets and 23,334 for the
specification's benches alone in ciB. The whole .ci/run took 49 minutes 31 s
of wall time (2,971 s) and 16,392 CPU s of user and system time (16,173 user
and 220 system, from ``time``), which holds the flow, the unit tests, the
logic bench and the layout besides the printed figures. Its groups took:

.. list-table::
   :header-rows: 1

   * - Group of the ciH run
     - Wall time
   * - set-up, lint, unit tests, logic bench and the drawn detector's GDS
     - 40 s
   * - aegdel.toml, specification rows (signoff's spec line)
     - 2,458 s
   * - aegdel.toml, faults
     - 361 s
   * - detector.toml (DRC, extraction, LVS, the extracted detector bench)
     - about 116 s
   * - the flow inside the specification group (from its folder's times)
     - 550 s
   * - the logic bench inside the specification group
     - 22 s

The specification group's longest path was the loop bench at ff (1,401 s
from the group's start), then the line bench at ff in the slot it freed
(576 s) and then the handoff sweep (481 s), which ended at 2,458 s. The loop benches took 1,257,
1,433 and 1,401 s of wall time at tt, ss and ff against their 60 minutes.
Their serial chains, from the first run's admission to the end of the
settling run, took 1,200, 1,088 and 1,399 s, against about 1,083 s of CPU in
the chain's runs at ss (sweep 53, the larger fit transient 120, the larger
curve transient 299, the larger step-code transient 145, tree 3, settling
463). At ss the chain waited almost nowhere. At ff the settling run was
admitted five minutes after the tree run ended, because it waits for the
divider's delay from the model's block runs, which are not chain runs and
queued behind them.

On a machine of 2 cores the sign-off runs two benches at a time
(benches/ngspice_run.py). From the printed CPU the run would take at least
16,392 / 2 = 8,196 s, about 137 minutes, against CI's 120, so the budget is
not met there; the loop chain at ss (about 1,100 CPU s) bounds nothing on two
cores.

The loop bench's runs in ciH, in CPU seconds (each pair of transients given
as their sum):

.. list-table::
   :header-rows: 1

   * - Run of the loop bench
     - Step
     - tt
     - ss
     - ff
     - Architecture's plan (ciB scale)
   * - dead-zone sweep
     - 10 ps
     - 53
     - 53
     - 52
     - 550 with tree and settling
   * - fit, two transients
     - 10 ps
     - 233
     - 223
     - 236
     - 270
   * - lock curves, two transients
     - 5 ps
     - 587
     - 579
     - 601
     - 700
   * - step codes with the anchor code, two transients
     - 10 ps
     - 251
     - 289
     - 241
     - 400
   * - tree
     - 10 ps
     - 5
     - 3
     - 4
     - (above)
   * - settling
     - 10 ps
     - 452
     - 463
     - 428
     - (above)
   * - check, two codes in one transient
     - 5 ps
     - 529
     - 529
     - 546
     - 600
   * - model block runs (detector, line, fine at taps 4 and 20)
     - 10 ps
     - 444
     - 516
     - 458
     - 450
   * - in all
     -
     - 2,555
     - 2,658
     - 2,566
     - 2,970

Each whole-path run held 1.78 GB at its peak, the model's line run 1.98 to
1.99 GB, its fine runs 1.40 to 1.53 GB and the settling run 0.33 GB (the
bench's printed peaks, ciH:loop). The earlier tables follow.

The table below gives the printed CPU seconds by bench and corner for the
clean-clone .ci/run of commit 6e08f87 at the converged time steps, every
whole-IP run at 2.5 ps (ciB:BENCH, schematic), with nothing else running on
the 8-core machine. The sign-off ran five benches at a time, so about ten
ngspice runs shared the eight cores and every figure carries that load. The
detector's tt column holds its ten mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - In all
   * - loop
     - 5,332
     - 5,323
     - 5,387
     - 16,042
   * - model
     - 1,244
     - 1,125
     - 868
     - 3,237
   * - line
     - 356
     - 378
     - 384
     - 1,118
   * - line_handoff
     - 447
     - 406
     - 398
     - 1,251
   * - line_handoff_sweep
     -
     - 530
     -
     - 530
   * - fine_first_edge
     -
     - 234
     - 205
     - 439
   * - detector
     - 476
     - 51
     - 55
     - 582
   * - divider
     - 15
     - 12
     - 15
     - 42
   * - standby
     - 93
     -
     -
     - 93

The spec benches printed 23,334 CPU s and took 3,357 s of wall time, and
the faults 1,700 s more. The whole .ci/run took 85 minutes of wall time and
26,811 CPU s of user and system time.
Each loop bench ran about 5,300 CPU s a corner: the open-loop runs about
800 s, the lock curves about 1,200 s, the runs at the codes the phase step
visits about 1,000 s, the check run about 1,050 s and the model's block
runs about 780 s, all with the whole forward path at the 2.5 ps step, and
the settling run at 10 ps only about 450 s.

The drawn detector adds a second configuration. The following table gives
its runs with nothing else on the machine but the three bench runs at once
(runs ext_det_tt, ext_det_ss and ext_det_ff, signoff sim of the detector's
configuration, extracted detector with schematic receivers, and run
det_phys for the checks of the drawn cell).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - In all
   * - detector bench, extracted (CPU s)
     - 118
     - 105
     - 75
     - 298
   * - DRC, LVS and extraction (wall s)
     -
     -
     -
     - 8

The whole sign-off is still over the budget of the architecture's section on
budgets, as the item ci-budget in signoff/pending records.

The earlier table below is of the clean-clone .ci/run of commit 1fb211e
(ci3:BENCH, schematic), at a 25 ps step.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - In all
   * - loop
     - 2,407
     - 2,327
     - 2,335
     - 7,069
   * - model
     - 800
     - 647
     - 631
     - 2,078
   * - line
     - 706
     - 687
     - 681
     - 2,074
   * - line_handoff
     - 436
     - 421
     - 408
     - 1,265
   * - line_handoff_sweep
     - 
     - 544
     - 
     - 544
   * - detector, 3 corners and 10 samples
     - 118
     - 133
     - 122
     - 1,304
   * - divider, 2 frequencies
     - 31
     - 26
     - 26
     - 83
   * - standby
     - 220
     - 
     - 
     - 220
   * - faults: model again at every corner (fine_unit_length), divider
       again at every corner and frequency (divider_stage), logic bench
       (short_settle)
     - 
     - 
     - 
     - 2,114

The whole .ci/run took 57 minutes 29 s of wall time on 8 cores and
17,072 CPU seconds (user and system, from ``time``), of which the
specification's benches took 2,207 s of wall time and the faults 1,174 s.
That is over the budget of about 12,000 CPU s in the architecture's section
on budgets, and on a 2-core machine it would take about 142 minutes against
CI's 120. The loop bench is inside its 7,400 s; the line bench with its two
handoff benches takes 3,883 s against the 1,200 planned for the line, and
the model bench with the fault that reruns it 4,111 s against 1,200. It
stands in signoff/pending as ci-budget, with its attempts in "CI budget:
attempts".

The loop bench's runs at each corner, in CPU seconds (the same run):

.. list-table::
   :header-rows: 1

   * - Run of the loop bench
     - tt
     - ss
     - ff
   * - dead-zone sweep
     - 90
     - 90
     - 91
   * - open loop, four codes stepped
     - 217
     - 205
     - 216
   * - model block runs (detector, line, fine curve), corner temperature only
     - 492
     - 492
     - 476
   * - fine curves at the lock tap and its neighbour, ten codes stepped
     - 385
     - 378
     - 378
   * - tree delay
     - 7
     - 4
     - 6
   * - check run, two codes in one transient
     - 367
     - 342
     - 343
   * - settling run
     - 849
     - 816
     - 825

The earlier figures below are of the first loop's clean-clone CI run, on
the design before the fine stage was latched (ci:BENCH of that run). The
command benches (loop, model) printed the CPU seconds of every ngspice run
from the operating system. The deck benches printed none then, so their
column gives the wall time from deck to log in that run, which equals CPU
time when a run has a core to itself and exceeds it when the machine is
loaded (the detector's samples ran beside the loop bench's three runs a
corner and show it).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU or wall time a run
     - Runs in CI
     - In all
   * - loop
     - 2,238 s at tt, 2,106 s at ss, 2,095 s at ff (CPU, table below)
     - 3 corners
     - 6,439 s CPU
   * - model
     - 396 s at tt, 338 s at ss, 316 s at ff (CPU)
     - 3 corners
     - 1,050 s CPU
   * - line
     - 478 to 542 s (wall)
     - 3 corners
     - 1,550 s
   * - detector
     - 440 to 558 s a corner, 269 to 804 s a sample (wall, loaded)
     - 3 corners and 10 samples
     - 7,000 s wall, about 5,700 s CPU
   * - divider
     - 10 to 14 s (wall)
     - 3 corners, 2 frequencies
     - 73 s
   * - standby
     - 196 s (wall)
     - 1
     - 196 s
   * - logic
     - a few seconds
     - 1
     - 
   * - faults
     - logic bench, divider at every corner and frequency, model at every
       corner
     - 3 faults
     - about 1,130 s

The latched fine stage made the whole-IP runs larger: a line, line handoff
or check run now takes 1.5 to 1.9 GB, and the sign-off starts every bench at
once, so about twelve such runs fill the machine's 24 GB. In the first whole
runs of the present design, ngspice runs were killed for memory (ngspice exit
-9 in the loop bench's model block runs at tt) while runs of a stopped
clean-clone run were still alive beside them. The table below holds the
runs of the design before the fine stage was latched; the present design's
line bench took 733 to 758 CPU s a corner (ci1:line).

The whole .ci/run took 2,744 s of wall time and 16,339 CPU seconds (user
and system, from ``time``) on 8 cores, of which the specification's benches
took 2,255 s of wall time and the faults 462 s. That is over the budget of
about 12,000 CPU s in the architecture's section on budgets. Less the
printed loop and model figures and the run times of the other benches, the
detector bench takes about 5,700 CPU s, against 1,500 in the budget, and the
model bench that the cold-lock fault reruns at every corner about 1,000 s
more. It stands in signoff/pending as ci-budget.

Loading the detector bench's receivers with the first stages of the line
and the divider, instead of two whole dividers a set-up, was tried and not
kept. A profile of one 11.8 ns search run at tt (scratch, ``rusage all``)
gave 2,786 circuit equations against 4,438 and 13.6 s of analysis against
23.2 s, and in a second clean-clone CI run the corner figures moved by
under 0.01 ps and the bench's wall time fell from about 7,000 to 4,100 s.
The mismatch samples changed, though: dead_zone_mismatch and the lead edge
passed and the lag edge moved to -29.6 ps at three sigma, because each
sample's random draw follows the netlist's devices, so removing the
dividers drew new samples. The deck keeps its whole dividers until the
detector is mended, so that the mismatch rows are judged on the same
draws as before.

The loop bench's runs are listed below (ci:loop/tt_025C_1v80,
ci:loop/ss_n40C_1v71 and ci:loop/ff_125C_1v89, CPU seconds). The sweep and
the model's block runs run beside the open-loop runs, and the check run
beside the settling run, so the serial chain is the open loop, the fine
curves, the tree and the settling run.

.. list-table::
   :header-rows: 1

   * - Run of the loop bench
     - tt
     - ss
     - ff
   * - dead-zone sweep, 179 ns
     - 96 s
     - 96 s
     - 96 s
   * - open loop, four codes stepped, 29 ns
     - 154 s
     - 145 s
     - 153 s
   * - model block runs (line, fine curve, detector)
     - 397 s
     - 339 s
     - 312 s
   * - fine curves, ten codes stepped, 56 ns
     - 276 s
     - 275 s
     - 270 s
   * - tree delay
     - 3 s
     - 3 s
     - 3 s
   * - settling run
     - 1,026 s, 784 ns
     - 978 s, 784 ns
     - 982 s, 814 ns
   * - check run, two codes in one transient, 61 ns
     - 286 s
     - 270 s
     - 279 s
   * - serial chain
     - 1,459 s
     - 1,401 s
     - 1,408 s
   * - wall time of the bench in CI
     - 1,813 s
     - 1,743 s
     - 1,762 s

Against the first loop's CI run, the settling run costs 1.2 to 1.3 CPU s a
simulated nanosecond instead of 2.9 to 3.3 (xtrtol=3, section 4.1), the
whole-IP decks run with KLU and shorter holds, and the loop bench's CPU fell
from 14,439 to 6,439 s with the model's block runs added. Its minutes are
set to 60, about 2.5 times the serial chain at ss.

The first clean-clone run at the converged steps (ciA, commit 52a5940) ran
the machine out of memory. Every ngspice run of the whole line or the whole
IP holds 1.5 to 2.6 GB with the kit's models loaded, and signoff's eight
workers, with the three loop benches at three ngspice runs each and the
model bench at two, put fourteen of them on the 24 GB machine. The kernel
killed runs of the model bench at every corner and of line_handoff at ss and
ff, so that run could give no verdict. The sign-off now runs five benches at
a time and the loop bench two ngspice runs at a time, which keeps about ten
runs alive at once.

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
25 ps of simulated time) and by device evaluation: a 20 ns piece of the
model bench's fine deck at tt (about 700 FETs) took 1,025 time points, 4,945
iterations and 79 s, of which 61 s were matrix loading (``rusage all``,
scratch prof_fine), and driving its code from plain sources instead of
B-sources saved 5 %. The expansion of the kit's subcircuits is small under
the sign-off's own ngspice settings (ngbehavior=hsa and ng_nomodcheck): 12 s
for the whole line's deck, and 8 s with skywaterpdk, which the
configuration now sets (scratch prof runs, a 5 ns transient of that deck
bit-identical with and without it). The 147 s (61 s with skywaterpdk)
measured before came from runs without those settings. KLU cut a 28 ns open-loop
piece from 387 to 292 CPU s with the phases equal to 0.001 ps, so the
open-loop, check and sweep decks use it. bypass, gear integration, a looser
reltol and a 50 ps maximum step each moved the tree's delay by 0.14 to
8.1 ps and were not taken. Against a run with a 5 ps maximum step, the
25 ps step puts the phase at the pins about 2 ps late at tt and ss, and the
tree's delay 1.8 ps long; the static phase error carries that bias.

4.2 Time-step convergence
-------------------------

A phase at the pins sums the delays of every stage between clk_in and
clk_fb, and each stage is integrated with a small error at the maximum time
step. An absolute phase can therefore be far from converged while a
difference of two phases in one run is close. A deck whose phases pass into
another run, or whose period errors are judged, runs at the maximum step
where halving it moves its figure by under 0.5 ps. Every such deck runs at
trtol 7, and a deck with an XSPICE device sets ``xtrtol=7`` so that ngspice
keeps that value. The steps are listed below.

.. list-table::
   :header-rows: 1

   * - Deck class
     - Decks
     - Maximum step
   * - Whole IP, the fit's tap and the step codes' phases (anchored, below)
     - loop_codes.sp (open_loop and step_codes runs)
     - 10 ps
   * - Whole IP, fine curves (differences, placement) and check (signs)
     - loop_codes.sp (lock_curves and check runs)
     - 5 ps
   * - Whole IP in closed loop, absolute phases unanchored
     - loop_whole.sp (outside CI)
     - 2.5 ps
   * - Forward path, differences of edges in one run
     - line_handoff.sp, line_handoff_sweep.sp, fine_first_edge.sp,
       model_line.sp, model_fine.sp
     - 10 ps
   * - Tree, and the settling run (line modelled)
     - loop_tree.sp, loop_settling.sp
     - 10 ps
   * - Detector and dead-zone sweeps
     - loop_sides.sp, detector.sp, model_detector.sp
     - 10 ps
   * - Coarse and fine steps in one run; sums over many cells from two
       steps (below)
     - line.sp
     - 12.5 ps, and 6.25 ps for the sums
   * - Gate pulse widths in one run
     - standby.sp
     - 25 ps

The figures behind these steps come from four static decks
(benches/convergence_path.sp, convergence_fine.sp, convergence_tree.sp and
convergence_detector.sp). ``make convergence`` runs them through
benches/convergence.py and prints the rows of the table below. The path deck
is the whole IP at tap 14, fine 19, with the idle tree at tap 15, read as
the mean phase over eight cycles from 17.5 ns. The fine deck is the model
bench's fine deck with the code held at tap 0. The tree deck times the tree
from the start of the 50 ps ramp into its driver. The detector deck is the
model bench's detector deck with both edges bisected to 0.2 ps. The figures
are from scratch runs of convergence.py at tt_025C_1v80 (schematic, trtol 7,
CPU seconds from the operating system on a loaded machine), named by the
pattern in the last column with the step in place of STEP (2p5 for 2.5 ps).
The detector's coarsest run is at its own bench's 20 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - 25 ps
     - 10 ps
     - 5 ps
     - 2.5 ps
     - 2 ps
     - 1.25 ps
     - Scratch runs
   * - Whole IP, phase at the pins (ps)
     - -25.05
     - -52.87
     - -57.23
     - -58.38
     - -58.53
     - -58.68
     - path_STEPps_trtol7_fine19
   * - Whole IP, CPU s
     - 83
     - 149
     - 257
     - 437
     - 501
     - 798
     - the same
   * - Fine deck, clk_out phase at fine 19 (ps)
     - 232.49
     - 224.12
     - 222.76
     - 222.39
     - 222.34
     - 222.29
     - fine_STEPps_trtol7_fine19
   * - Fine step, 19 to 20 (ps)
     - 4.96
     - 5.52
     - 5.50
     - 5.51
     - 5.51
     - 5.51
     - fine_STEPps_trtol7_fine19 and _fine20
   * - Fine stage delay at fine 19, line_out to fine_out (ps)
     - 118.48
     - 117.81
     - 117.68
     - 117.68
     - 117.66
     - 117.66
     - fine_STEPps_trtol7_fine19
   * - Fine deck, CPU s for both codes
     - 71
     - 140
     - 239
     - 448
     - 591
     - 886
     - the same
   * - Tree delay (ps)
     - 963.67
     - 961.94
     - 961.76
     - 961.70
     - 961.70
     - 961.69
     - tree_STEPps_trtol7
   * - Tree, CPU s
     - 1.6
     - 2.5
     - 4.4
     - 8.9
     - 9.3
     - 15.7
     - the same
   * - Detector, lead edge at the pins (ps)
     - 3.51 (20 ps)
     - 2.53
     - 2.32
     - 2.11
     - 2.11
     -
     - detector_STEPps_trtol7
   * - Detector, lag edge at the pins (ps)
     - -8.44 (20 ps)
     - -7.55
     - -7.37
     - -7.19
     - -7.19
     -
     - the same
   * - Detector, CPU s
     - 29 (20 ps)
     - 46
     - 79
     - 160
     - 201
     -
     - the same

The whole IP moves by 1.15 ps from 5 to 2.5 ps and by 0.30 ps from 2.5 to
1.25 ps, which sets the whole IP's 2.5 ps. At ss_n40C_1v71 the same deck
read -68.12 ps at 2.5 ps and -68.31 ps at 1.25 ps (scratch runs
path_2p5ps_trtol7_fine19 and path_1p25ps_trtol7_fine19 at ss, schematic, 457
and 817 CPU s). The model bench takes tap steps, fine steps and block delays
from its decks, and the loop bench shifts the model's tree to the transistor
phase at the preset, so offsets common to the path cancel. The fine step
moved by 0.02 ps from 10 to 5 ps, while the fine deck's clk_out phase, which
no run carries, moved by 1.36 ps.

The handoff benches judge period errors in fine steps, which are differences
of edges one period apart in one run. At ss_n40C_1v71 the handoff bench read
0.589 fine steps at 10 ps and 0.596 at 5 ps, 0.04 ps apart, and its smallest
one-tap move 24.71 and 24.66 fine steps (scratch runs handoff10 and
handoff5, copies of line_handoff.sp with only the step changed, signoff sim,
schematic, 427 and 668 CPU s). The handoff sweep read 0.726 fine steps at 10
ps and 0.721 at 5 ps, 0.03 ps apart, against 1.57 at 25 ps in the Aegdel
design review, finding M9 (scratch runs sweep10 and sweep5, copies of
line_handoff_sweep.sp made the same way, schematic, 531 and 874 CPU s).

The standby bench's narrowest pulse at clk_gated is the width of one pulse
in one run. It read 608.97 ps at the bench's 25 ps step and 608.91 ps at
12.5 ps, 0.06 ps apart, and the standby current 13.34 and 13.30 uA (scratch
runs step_standby_tt_25 and step_standby_tt_12p5 at tt_025C_1v80, copies of
standby.sp with only the step changed, signoff sim, schematic, 72 and 96 CPU
s). The bench prints no other figure in picoseconds and keeps its 25 ps
step.

The line bench times one clk_in edge through all 64 taps and the fine sweep
on tap 0. Its coarse and fine steps are differences of neighbouring edges,
while the delay at a tap over tap 0 sums the error of every cell before it
and the tap-0 delay that of the whole forward path. Copies of line.sp with
only the step changed were run down to 3.125 ps at tt and 6.25 ps at ss
(scratch runs step_line_tt_STEP and step_line_ss_STEP at tt_025C_1v80 and
ss_n40C_1v71, signoff sim, schematic, trtol 7, bench CPU seconds, 12p5 in a
name for 12.5 ps). The figures are listed below, and the moves of the per-
code fine delays are each the largest over the 33 codes against the next
coarser step.

.. list-table::
   :header-rows: 1

   * - Figure
     - 25 ps
     - 12.5 ps
     - 6.25 ps
     - 3.125 ps
   * - tt, largest coarse step (ps)
     - 108.71
     - 106.87
     - 106.61
     - 106.54
   * - tt, delay at tap 63 over tap 0 (ps)
     - 6,726.25
     - 6,657.72
     - 6,638.59
     - 6,633.59
   * - tt, tap-0 delay (ps)
     - 1,363.89
     - 1,357.08
     - 1,355.12
     - 1,354.67
   * - tt, largest fine step (ps)
     - 6.04
     - 5.90
     - 5.90
     - 5.90
   * - tt, largest move of a per-code delay (ps)
     -
     - 0.40
     - 0.16
     - 0.10
   * - tt, CPU s
     - 273
     - 426
     - 719
     - 1,252
   * - ss, largest coarse step (ps)
     - 139.36
     - 138.73
     - 138.54
     -
   * - ss, delay at tap 63 over tap 0 (ps)
     - 8,658.30
     - 8,612.68
     - 8,600.78
     -
   * - ss, tap-0 delay (ps)
     - 1,814.55
     - 1,811.82
     - 1,810.89
     -
   * - ss, largest fine step (ps)
     - 8.00
     - 6.33
     - 6.30
     -
   * - ss, largest move of a per-code delay (ps)
     -
     - 1.80
     - 0.10
     -
   * - ss, CPU s
     - 248
     - 356
     - 773
     -

From 12.5 to 6.25 ps the largest and smallest coarse steps moved by under
0.3 ps and every fine step and per-code delay by 0.2 ps at most at both
corners, while from 25 ps the largest fine step at ss moved by 1.67 ps and a
per-code delay by 1.80 ps. The step of a single tap, which the bench does
not print, moved by up to 0.57 ps at tt (tap 39 to 40) and by 0.11 ps from
6.25 to 3.125 ps. The bench therefore runs at 12.5 ps, which costs 153 CPU s
more at tt and 108 s more at ss than 25 ps. The sums over many cells do not
converge there. The delay at tap 63 over tap 0 moved by 68.5, 19.1 and 5.0
ps at tt on each halving and by 45.6 and 11.9 ps at ss, the tuning range
with it: each halving removes about three quarters of the move, as an error
that goes as the step squared does. The tap-0 delay moved by 6.8, 2.0 and
0.45 ps at tt and by 2.7 and 0.9 ps at ss, and the clk_out high time and
the code launch against the retiming edge by 0.6 and 1.0 ps from 12.5 to
6.25 ps at tt and by 0.04 and 0.28 ps from 6.25 to 3.125 ps.

The sums are therefore taken from two steps rather than at a step near
1.5 ps. The bench first runs the second clk_in edge through all 64 taps at
6.25 ps, up to 12.6 ns where the odd tree leaves tap 63, and then the whole
deck at 12.5 ps. The range, the delay at each tap over tap 0 and the clk_in
to even-tree part of the tap-0 delay are printed as d12 + 4/3 (d6 - d12).
The same extrapolation from 6.25 and 3.125 ps shows whether it holds. Both
were run at tt and ss in one deck of three short transients (scratch runs
line_sums at tt_025C_1v80 and ss_n40C_1v71, a copy of the bench's short
transient at 12.5, 6.25 and 3.125 ps, signoff sim, schematic, 263 and 264
CPU s):

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - 12.5
     - 6.25
     - 3.125
     - from 12.5 and 6.25
     - from 6.25 and 3.125
   * - tt, range (odd tree at tap 63 over even tree at tap 0)
     - 6,652.63
     - 6,633.60
     - 6,628.61
     - 6,627.26
     - 6,626.95
   * - tt, delay at tap 63 over tap 0
     - 6,657.72
     - 6,638.59
     - 6,633.59
     - 6,632.21
     - 6,631.92
   * - tt, clk_in to the even tree at tap 0
     - 494.18
     - 493.52
     - 493.37
     - 493.30
     - 493.17
   * - ss, range
     - 8,612.17
     - 8,600.22
     - 8,597.16
     - 8,596.24
     - 8,596.14
   * - ss, delay at tap 63 over tap 0
     - 8,612.68
     - 8,600.78
     - 8,597.76
     - 8,596.81
     - 8,596.75
   * - ss, clk_in to the even tree at tap 0
     - 708.02
     - 707.59
     - 707.49
     - 707.45
     - 707.45

The two extrapolations agree within 0.31 ps at tt and 0.10 ps at ss, so the
bench's printed sums stand at the 0.5 ps rule. The deck's first version read the
6.25 ps measures inside ``if`` conditions as ``{$short_plot}.name``, which
ngspice expands in ``let`` but not in ``if``; the deck now copies them into
the 12.5 ps plot with ``let`` before any test. The short transient adds
about 65 CPU s a corner. The fine-stage part of the tap-0 delay (even tree
to clk_out at code 32) stays at 12.5 ps, where the per-code delays move by
0.16 ps at most from 12.5 to 6.25 ps at tt. The clk_out high time and the
code launch against the retiming edge are printed as notes, not figures.

The tree moves by 0.18 ps from 10 to 5 ps and the detector's edges by 0.21
and 0.18 ps, and both run at 10 ps. At ss the tree read 1,389.62 ps at 10 ps
and 1,389.61 ps at 5 ps, and the detector's edges -1.36 and -16.19 ps at 10
ps against -1.62 and -15.99 ps at 5 ps (scratch runs tree_10ps_trtol7,
tree_5ps_trtol7, detector_10ps_trtol7 and detector_5ps_trtol7 at ss,
schematic). With the long test's own inverters, the extracted detector's
edges at tt read -0.255 and -7.035 ps at 10 ps against -0.262 and -6.633 ps
at 5 ps, 0.01 and 0.40 ps apart (scratch run conv_det_tt, the detector
jobs of convergence.py alone, extracted, 64 and 112 CPU s). The settling
run takes their step, because it keeps only the source, the receivers, the
detector and the tree on transistors and models the line.

The trtol matters only while the step is free to grow. At 5 ps the whole IP
read -57.23 ps at trtol 1 as at trtol 7, and at 10 ps -53.11 ps at trtol 1
and -53.28 ps with reltol 1e-4 (scratch runs path_5ps_trtol1_fine19,
path_10ps_trtol1_fine19 and path_10ps_reltol4, a copy of the 10 ps deck,
schematic, 222, 147 and 165 CPU s). The error is set by the step limit, and
only a smaller step removes it. A smaller step in the read window alone did
not pay. The 25 ps deck with a breakpoint every 2.5 ps over its last 13.75
ns had used 884 CPU s when it was stopped unfinished, twice the whole run at
2.5 ps, because ngspice shortens the step after each breakpoint (scratch run
path_grid, schematic). The tree and the detector at 10 ps moved by 0.07 and
0.17 ps at most between trtol 7 and 1 (scratch runs tree_10ps_trtol1 and
detector_10ps_trtol1, schematic). The cycle-to-cycle spread of the whole IP
stays between 0.05 and 0.06 ps at every step, because the deck's sources and
every step here repeat with the period. Decks with events off that grid,
such as the handoffs and d_cosim, show the same bias as spread.

Against the 25 ps step, the whole-IP deck costs 5.3 times as much CPU at 2.5
ps, and the fine deck 2.0 times and the tree deck 1.6 times at 10 ps. The
detector deck costs 1.6 times as much at 10 ps as at its 20 ps.

Two faults of the convergence script were met on the way. The phase was
first read over a fixed span, which lost an edge whenever clk_fb fell near
its end. The script now takes the first eight clk_fb edges after the start.
The tree's delay exceeds a period at ss, and timing clk_fb from the last
ramp before it gave 140 ps. The tree run now pairs each ramp with the clk_fb
edge of the same count.

4.2.1 Steps of the loop bench's runs
....................................

Each of the loop bench's whole-path runs takes the step that its figure
needs (section 2). The fit needs the lock tap within one code and runs at
10 ps. The fine curves give K and the start estimate as differences, and the
check codes as placements with a code of slack, and run at 5 ps. The check
needs signs only and runs at 5 ps, its bounds widened by the curves' own
step error. The step codes' phases are carried into the settling run, so
they keep the 0.5 ps rule: they run at 10 ps with one code of the curves
among them, and every phase is moved by that code's extrapolated error. The
trapezoidal rule's error goes as the step squared, so a phase without it is
p0 = p10 + 4/3 (p5 - p10). On the path deck of the table above at tt this
gives -52.87 + 4/3 (-57.23 + 52.87) = -58.68 ps, against -58.68 ps at
1.25 ps. The anchor is the curve code nearest the start estimate.

The step codes of ciH:loop were run again at 2.5 ps, with the deck of the
bench's own run and only the step changed (scratch runs cmp_tt, cmp_ss and
cmp_ff, schematic, 748, 807 and 685 CPU s for the two transients). The
settling run was then run again with the delays of those codes moved to
the 2.5 ps phases and the tree trim scaled to the 2.5 ps start's (scratch
runs settle25_tt, settle25_ss and settle25_ff, the bench's settling deck
and logic otherwise unchanged, 439, 425 and 438 CPU s). Phases are at the
pins in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
   * - anchor code
     - tap 14 fine 8
     - tap 5 fine 0
     - tap 7 fine 0
   * - anchor at 10 ps, 5 ps (ciH:loop)
     - -5.61, -10.28
     - -44.02, -45.48
     - -22.46, -26.83
   * - anchor extrapolated from 10 and 5 ps
     - -11.84
     - -45.97
     - -28.29
   * - anchor at 2.5 ps (cmp runs), and extrapolated from 5 and 2.5 ps
     - -11.44, -11.83
     - -46.26, -46.52
     - -27.94, -28.31
   * - anchored phase less the 2.5 ps phase, over the step codes
     - -0.28 to -0.54 (-0.28 to -0.45 at the codes visited)
     - +0.23 to +0.34
     - -0.35 to -0.49
   * - the curves' 5 ps step error at the anchor (widens the check bounds)
     - +1.56
     - +0.49
     - +1.46
   * - start from the anchored phases: code, trim, distance untrimmed
     - tap 14 fine 5, 3.17 ps, 3.30 moves
     - tap 5 fine 2, 2.14 ps, 3.10 moves
     - tap 7 fine 1, 1.13 ps, 2.97 moves
   * - start from the 2.5 ps phases
     - tap 14 fine 5, 2.80 ps, 3.23 moves
     - tap 5 fine 2, 2.46 ps, 3.15 moves
     - tap 7 fine 1, 0.65 ps, 2.87 moves
   * - settling run from the anchored phases (ciH:loop): moves, rest code,
       settled error, flag
     - 4, fine 9, -3.64 ps, 755 ns
     - 4, fine 6, -8.30 ps, 756 ns
     - 4, fine 5, -2.00 ps, 755 ns
   * - settling run from the 2.5 ps phases (settle25 runs)
     - 3, fine 8, -9.07 ps, 715 ns
     - 3, fine 5, -14.29 ps, 716 ns
     - 4, fine 5, -2.47 ps, 755 ns
   * - static phase error, new steps (ciH:loop) and the present design at
       2.5 ps (pre_loop_tt, land_loop_ss, land_loop_ff)
     - 10.13, 10.13
     - 14.98, 14.98
     - 8.13, 8.13
   * - fit's lock point, and the tap pair of the curves (ciH:loop)
     - tap 14 fine 9.0; taps 14 and 13
     - tap 5 fine 7.9; taps 5 and 4
     - tap 6 fine 21.9; taps 6 and 7
   * - K (ciH:loop)
     - 18
     - 24
     - 17
   * - check codes, error at the pins against the widened bound, decision
       (ciH:loop; the check run's 5 ps step holds the signs, not the
       picoseconds)
     - tap 14 fine 5, -27.6 beyond -23.3; tap 14 fine 13, +18.5 beyond
       +16.2; both right
     - tap 4 fine 26, -27.8 beyond -27.7; tap 5 fine 10, +15.4 beyond
       +14.8; both right
     - tap 7 fine 1, -21.8 beyond -20.0; tap 6 fine 25, +13.7 beyond
       +10.9; both right
   * - power, check run (ciH:loop; 2.5 ps runs)
     - 3.31 mW; 3.32 mW
     - 3.13 mW; 2.87 mW
     - 3.93 mW; 3.93 mW
   * - model agreement (ciH:loop; 2.5 ps runs)
     - 4.51 %; 7.88 %
     - 15.75 %; 14.19 %
     - 6.12 %; 12.24 %

At tt and ff the anchor extrapolated from 10 and 5 ps lies within 0.02 ps
of the same from 5 and 2.5 ps, and the anchored phases lie 0.28 to 0.49 ps
earlier than the 2.5 ps phases at the codes the settling run visits, as
the 2.5 ps step's own error (0.30 ps on the path deck) would put them. At ss
the phases do not move as the step squared (1.46 ps from 10 to 5 ps, 0.78 ps
from 5 to 2.5 ps), and the anchored phases lie 0.23 to 0.34 ps later than the
2.5 ps phases, while the path deck moved by 0.19 ps from 2.5 to 1.25 ps at
ss: the anchored phases at ss are within 0.34 ps of the 2.5 ps phases, whose
step meets the 0.5 ps rule, and perhaps 0.5 ps from the converged value,
which no run here gives. Each start is the same code from both sets of
phases, and the trims differ by 0.32 to 0.48 ps.

The settled error is not a converged figure at that level. With the
anchored phases the settling runs at tt and ss made a fourth move, with the
2.5 ps phases they made three: after the third move the phase at the pins
lay 0.5 to 2.1 ps inside the sweep's edge (-8.6 against -10.1 ps at tt,
-12.9 against -15.0 ps at ss), where the settling run's detector still
decided once more in ciH but not at -8.0 and -12.6 ps in the settle25 runs.
The settling run's lag edge therefore lies 1.5 to 2.5 ps inside the sweep's,
and a move of the carried phases by a few tenths of a picosecond decides
whether the loop rests one fine step further in. The static phase error
takes the wider of the settled error and the sweep's edge, so it reads the
same with either set of phases and at the 2.5 ps step. The model agreement
compares the model's response to the third move and moved with the new
model block runs as well as with the steps; it stays within 20 % at every
corner.

The first 2.5 ps reruns of the step codes were made without the run
folder's ngspice start-up file, so ngspice read the kit's models without
the hsa compatibility mode, and their phases lay 1.3 to 9.5 ps from the
bench's (scratch runs cmp_ss and cmp_ff of that first attempt). The figures
above are from reruns with SPICE_USERINIT_DIR set to the run's spice
folder, as the sign-off sets it.

4.3 Run times with the flow and the jitter budget
-------------------------------------------------

The clean-clone run ciE (commit e5bd6fe) ran the aegdel configuration with
the flow and jitter benches added, on a machine shared with other runs, so
its times read high. The whole .ci/run took 23,537 CPU s (23,319 user and
218 system) and 73 minutes of wall time, and stopped after the aegdel
configuration, which failed. The runs of the loop bench printed 4,922 CPU s
at tt and 4,955 at ff, and those of the model bench 916, 798 and 711 CPU s
at tt, ss and ff. The jitter bench took 94, 86 and 189 CPU s, and the flow
about 1,000 CPU s on two cores (runs sim_retime3 and sim_power2 read 1,200
and 893 CPU s). The total stays about twice the budget in the
architecture's section on budgets (signoff/pending, ci-budget).

4.4 Run times with the drawn detector
-------------------------------------

The clean-clone run ciI (commit 1c97077, 8 cores, nothing else running)
simulated the extracted detector in every bench. It took 12,193 CPU s of
user and 155 of system time and 35 minutes of wall time, and stopped after
the aegdel configuration, which failed at ff_125C_1v89 (section 3.2), so
the detector configuration and the loop and model runs that follow the
failed detector run at ff were not run. On the extraction the detector
bench took 61, 73 and 66 CPU s at tt, ss and ff (run drawn_det_corners),
about 10 to 20 CPU s a corner more than the schematic with its estimated
loads (44 to 55 CPU s, scratch runs sz_CORNER), and the loop bench at ss
2,495 CPU s against 2,148 (scratch runs drawn_w4/loop_ss and sch_loop_ss,
taken with other runs on the machine, so they compare only roughly).

The clean-clone run ciJ (commit ca6579e, 8 cores, nothing else running),
with the six rows at ff_125C_1v89 listed as open, passed. The whole .ci/run
took 13,690 CPU s of user and 187 of system time and 41 minutes 50 s of wall
time. Its aegdel configuration's benches took 2,082 s of wall time and its
faults 310 s, and the detector configuration 82 s. The loop and model runs
at ff_125C_1v89 stop at the failed detector run, so the total is below what a
passing design would take.

4.5 Run times with the retiming behind the receiver
---------------------------------------------------

The clean-clone run ciL (commit 31e21ba, 8 cores, nothing else running)
benches the line behind the input receiver with the kit cells of the tap
select and the fine stage extracted, and the line bench steps its fine code
every four periods (section 3.1, Retiming behind the input receiver). The
whole .ci/run took 3,539 s of wall time (58 minutes 59 s); its user and
system time was not taken. The aegdel configuration's specification group
took 3,040 s of wall time, its faults 380 s, and the detector configuration
about 76 s. Five benches ran at a time, so every figure below carries that
load. The CPU seconds the benches printed are:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - In all
   * - loop
     - 2,759
     - 2,722
     - none printed (stopped at its detector block run)
     - 5,481
   * - model
     - 800
     - 644
     - 577 (stopped at its detector block run)
     - 2,021
   * - line
     - 1,043
     - 997
     - 1,067
     - 3,107
   * - line_handoff
     - 455
     - 470
     - 466
     - 1,391
   * - line_handoff_sweep
     -
     - 615
     -
     - 615
   * - fine_first_edge
     -
     - 204
     - 216
     - 420
   * - detector (tt with its ten mismatch samples)
     - 530
     - 75
     - 77
     - 682
   * - divider (both frequencies)
     - 16
     - 14
     - 13
     - 43
   * - standby
     - 84
     -
     -
     - 84
   * - jitter
     - 67
     - 55
     - 46
     - 169
   * - faults: model at tt (fine_unit_length), divider (divider_stage),
       logic bench (short_settle, no CPU printed)
     -
     -
     -
     - 742
   * - detector configuration: detector bench on the extraction
     - 55
     - 68
     - 60
     - 183

The specification's benches printed 14,013 CPU s, the faults 742 and the
detector configuration 183: 14,938 CPU s in all as printed, against about
12,000 in the architecture's section on budgets, with the loop bench at
ff_125C_1v89 printing none (signoff/pending, ci-budget). Against ciH the
line bench costs 1,417 CPU s more, the handoff benches 531 more, and the
first-edge bench 60 more: the line and handoff benches run the whole analog
top behind the receiver, the first-edge bench puts a receiver ahead of its
line, and the line bench's fine sweep is a third longer.

4.6 Run times with the detector read as the logic reads it
----------------------------------------------------------

The clean-clone run ciM (commit bb8f941, 8 cores, nothing else running)
reads the detector at three edges of the divided clock in every run of the
detector bench (section 3.2), and its loop and model benches run whole at
ff_125C_1v89. The whole .ci/run took 5,399 s of wall time (89 minutes
59 s) with 27,519 CPU s of user and 251 of system time. The aegdel
configuration's specification group took 4,308 s of wall time, its faults
432 s, and the detector configuration's benches 609 s. Five benches ran at
a time, so every figure below carries that load. The CPU seconds the
benches printed are:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - In all
   * - loop
     - 2,945
     - 2,927
     - 3,040
     - 8,912
   * - model
     - 856
     - 756
     - 709
     - 2,321
   * - line
     - 1,121
     - 1,034
     - 1,121
     - 3,276
   * - line_handoff
     - 503
     - 499
     - 486
     - 1,488
   * - line_handoff_sweep
     -
     - 626
     -
     - 626
   * - fine_first_edge
     -
     - 218
     - 201
     - 419
   * - detector (tt with its ten mismatch samples)
     - 5,414
     - 662
     - 544
     - 6,620
   * - divider (both frequencies)
     - 14
     - 11
     - 11
     - 36
   * - standby
     - 79
     -
     -
     - 79
   * - jitter
     - 59
     - 55
     - 54
     - 168
   * - faults: model at tt (fine_unit_length), divider (divider_stage),
       logic bench (short_settle, no CPU printed)
     -
     -
     -
     - 830
   * - detector configuration: detector bench on the extraction
     - 557
     - 605
     - 500
     - 1,662

The specification's benches printed 23,945 CPU s, the faults 830 and the
detector configuration 1,662: 26,437 CPU s in all as printed, against about
12,000 in the architecture's section on budgets (signoff/pending,
ci-budget). Against ciL the detector bench costs 5,938 CPU s more and the
detector configuration 1,479 more, because a run lasts 33 ns, to the fourth
divided edge, where it lasted 6.8 ns; a mismatch sample takes 434 to 551
CPU s. The loop and model benches cost 3,731 more, most of it the loop
bench's first whole run at ff_125C_1v89.
