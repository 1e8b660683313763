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
swapped for transistors. The behavioural blocks are the models in model/
(line_model, detector_model, divider_model), co-simulated with the real logic
in d_cosim through tb/loop_steps_cosim.sv. ``benches/loop.py --step NAME``
repeats each step.

.. list-table:: Bring-up steps at tt_025C_1v80, 800 MHz
   :header-rows: 1

   * - Step
     - Transistors
     - Models
     - Result
   @STEPS@

2. Closed-loop runs
===================

A whole closed loop on transistors (about 2,200 FETs and 12,500 circuit
equations at the kit's models) simulates at about 5 CPU seconds per
nanosecond, so the 0.9 us that the loop needs to settle and raise its lock
flag costs over an hour a corner. The loop bench therefore uses the two runs
that the specification allows in its place. The settling run keeps the
receivers, the detector and the tree on transistors and models the forward
line and the divider with a fit to the bench's own open-loop runs of the
transistor line at that corner. The check run puts every block on
transistors with the logic, starts three fine steps from the settling run's
lock code, and shows the divide count, the sign of the first correction and
the power. The whole transistor loop is kept as ``make loop-full`` and its
run at the typical corner is recorded below.

@FULL@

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

@LINE@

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

@DETECTOR@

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

@TIMES@
