=====================================
Model agreement: attempts
=====================================

The model must agree with the transistors within 20 % on the loop's response
to a phase step. The figure is the larger of the errors in the time of the
third code move and in the phase change at the pins up to it, on the
settling run's own phase step, with the model's tree shifted so that its
phase at the preset equals the settling run's.

1. First measure
================

The model took its parameters from the model bench's block runs at each
corner, made by the loop bench itself. The loop bench in a clean-clone CI
run (ci:loop at each corner, schematic and model) gave the errors below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Third move, settling run / model
     - Phase change up to it, settling run / model
     - model_error_pct
   * - tt_025C_1v80
     - 330.0 / 330.0 ns
     - 13.2 / 15.7 ps
     - 19.4
   * - ss_n40C_1v71
     - 330.0 / 330.0 ns
     - 18.4 / 14.2 ps
     - 22.4
   * - ff_125C_1v89
     - 330.0 / 330.0 ns
     - 11.3 / 12.7 ps
     - 12.4

The moves come at the same cycles in both, because the same logic runs in
both, so the figure is the phase change. The model's fine curve is measured
at tap 0, while the loop locks at taps 5 to 9, and the edge that reaches the
fine stage differs from tap to tap because the tap select's delay depends on
the tap's place in its gates (design notes, delay line). The next attempt
is to measure the model's fine curve on the tap that the loop locks at.

2. Second measure
=================

Three changes bear on the figure. The model now gives use_odd and the fine
code three clk_in periods to reach the line after the divided clock's edge,
as the latched fine stage does. The settling run's fitted line takes the
shape of the model's every-code fine curve between the five codes measured
at the lock tap, in place of straight segments eight codes long, so both
sides see the same local steps near the start. The settling run's tree is
trimmed by under one fine step so that the start lies 2.75 steps beyond the
edge and both sides make exactly three moves. A scratch loop run at tt of an
intermediate design (the latched stage before its final units, without the
shaped fitted curve) gave 3.6 % (loop bench, signoff sim, model and
schematic). The first whole run of the present design lost the loop bench at
ss and the model's block runs at tt to two capture faults, since mended
(design notes, section 3.1). Scratch loop runs of the present design at each
corner (loop_tt, loop_ss and loop_ff, signoff sim, schematic and model, with
the model bench's select timed through the select's output at ss) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Third move, settling run / model
     - Phase change up to it, settling run / model
     - model_error_pct
   * - tt_025C_1v80
     - 330 / 330 ns
     - 16.3 / 13.6 ps
     - 16.7
   * - ss_n40C_1v71
     - 330 / 330 ns
     - 21.5 / 14.0 ps
     - 34.7
   * - ff_125C_1v89
     - 330 / 330 ns
     - 13.1 / 11.2 ps
     - 15.0

The moves again come at the same cycles, and the model's phase change is
short at every corner, most at ss. The settling run moves through the fine
curve measured at its lock tap (tap 5 at ss, where codes 16 to 24 span
48.0 ps), while the model keeps the curve measured at tap 0 for every tap.
The third attempt is a fine curve by tap in the model: the model bench
measures the curve at more than one tap and the model interpolates between
them.


3. Third measure
================

The settling run's reference no longer takes anything from the model. The
open-loop runs time the transistor path at exactly the codes that the
phase step visits, and the fitted line takes its delay at those codes from
the measured phases alone, so the start distance and every step of the
reference are the transistors' own (an odd step at a carry included). The
divider model counts on clk_gated with the delay that the model's block
run measures at the corner, and a failed block run fails the bench. Every
deck runs at its converged step (2.5 ps with the whole forward path, 10 ps
for the settling run, trtol 7 throughout). The model itself was not changed
in this attempt, so it still carries one fine curve, measured at one tap,
for every tap, and its block runs still ran at a 25 ps step. The runs gave
the figures below (signoff sim runs of the loop bench, schematic and
model).

.. list-table::
   :header-rows: 1

   * - Corner and run
     - Third move, settling run / model
     - Phase change up to it, settling run / model
     - model_error_pct
   * - tt_025C_1v80, loop_tt, converged steps
     - 330 / 330 ns
     - 16.7 / 14.3 ps
     - 14.8
   * - ss_n40C_1v71, loop_ss, converged steps
     - 330 / 330 ns
     - 19.0 / 14.4 ps
     - 24.3
   * - ff_125C_1v89, dev_ff, 25 ps step
     - 330 / 330 ns
     - 17.7 / 11.2 ps
     - 37.2

The ff figure comes from a run at a 25 ps step, whose absolute phases are
not converged, and it is kept only because the converged run at ff was not
finished. The figure missed at ss and ff for the reason the second measure
gave: the settling run moves through the codes at its lock tap, while the
model kept the fine curve of its own block run's tap for every tap.

The model then gained its fine curve by tap (measured at taps 4 and 20 and
interpolated), its block runs moved to 10 ps, and the tap select and fine
stage changed (held plates, clock gates and six inverters ahead of the 2:1
select). The clean-clone CI run of commit 6e08f87 (ciB:loop, schematic and
model) gave the figures below, which stand as the third attempt's.

.. list-table::
   :header-rows: 1

   * - Corner and run
     - Third move, settling run / model
     - Phase change up to it, settling run / model
     - model_error_pct
   * - tt_025C_1v80, ciB:loop
     - 360 / 360 ns
     - 18.97 / 14.77 ps
     - 22.1
   * - ss_n40C_1v71, ciB:loop
     - 360 / 360 ns
     - 17.58 / 16.60 ps
     - 5.6
   * - ff_125C_1v89, ciB:loop
     - 360 / 360 ns
     - 15.61 / 14.26 ps
     - 8.6

The fine curve by tap brought ss and ff inside the limit, and tt now
misses. At tt the settling run moves at tap 13 (fine 16 to 19), where the
transistors' steps (about 6.3 ps each over the three moves) are larger than
the model's 4.9 ps, although the model's curves at taps 4 and 20 agree
within 0.5 ps at tt (design notes, section 3.5). The step is therefore not
set by the tap's place between the two measured taps, and a curve measured
at the lock tap itself, or a model of the fine stage's load that follows
the edge at the fine node, is the next step. With three attempts recorded,
the row stays pending with its best figures above until every part of the
specification is built.

With the receivers resized for matching, the row is met at every corner:
7.88 % at tt, 14.19 % at ss and 12.24 % at ff (scratch runs pre_loop_tt,
land_loop_ss and land_loop_ff, ``signoff sim`` of the loop bench, model and
schematic). Which change of the transistors' response brought it there is
not analysed.
