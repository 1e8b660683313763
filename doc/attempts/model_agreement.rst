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
