=====================================
Aegdel design review
=====================================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table below keeps each serious finding, its
severity, the fix taken into the plan, and the bench case or run that covers
it. A run named "pending" is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Different input edges at clk_in (about 45 ps) and at the tree leaf
       (170 to 330 ps) give the two receivers different delays, so the
       static phase error reaches 50 ps at tt and 105 ps at ss.
     - misses static phase error
     - Identical, lightly loaded receivers that switch at mid-supply on both
       pins. Static error budget: dead zone 8, edge offset 10, mismatch 3,
       half fine step 3 ps.
     - detector bench, offset_ps with clk_fb driven through the tree's last
       stage and leaf; loop bench, static_phase_error_ps
   * - 2
     - The path from a tap to the detector is longer than one period at
       800 MHz, so a decision taken right after a code move mixes old and
       new codes and the search brackets at the wrong tap.
     - blocks lock
     - Decision latches cleared right after each sample, the decision of
       the cycle after a move discarded, first fresh decision three cycles
       after the move.
     - logic bench, every closed-loop case (its line reaches the detector
       3 ns after a code move); loop bench settling run at every corner
   * - 3
     - A wake search that ends only on a reversal at step 1 never ends
       inside a dead zone several fine steps wide.
     - misses relock
     - Step 16 halving at each reversal, ending on a no-vote at step 4 or
       less or a reversal at step 2 or less.
     - logic bench, wake_no_drift_400 and wake_drift_sweep_400; pending:
       model relock case at ff and 400 MHz
   * - 4
     - Drift budgeted in typical steps (5 % of 2.5 ns is 39 fine steps at
       ff, up to three handoffs).
     - misses relock
     - Budget in fast-corner steps, at most 11 decisions.
     - logic bench, wake_drift_plus_400, wake_drift_minus_400 and
       wake_drift_800 (125 ps); pending: model relock case
   * - 5
     - NMOS switches on the capacitors' top plates barely load the locked
       edge at ss, so the fine range falls below one coarse step.
     - misses fine overlap
     - Capacitor gate on the fine node, switch in the ground leg with the
       full supply on its gate.
     - line bench, fine_overlap at every corner
   * - 6
     - A fine range of 2.2 coarse steps on one node makes an edge longer
       than the half period at ss and 800 MHz, so the range folds back.
     - misses fine overlap
     - Fine range 1.5 coarse steps (1.2 to 1.8 at every corner) on one
       stage, calibration of K.
     - line bench at 800 MHz on clk_out's rising edge, fine_step_ps over
       all 33 codes at every corner
   * - 7
     - Coarse moves through a three-level tree make runt pulses, and the
       fine jump lands one or two edges before the coarse move.
     - degrades margin
     - Even and odd 32:1 trees joined by a 2:1 NAND whose select is
       retimed when both tree outputs are low, one-tap moves only while
       locked.
     - line bench, min_pulse_ps across one-tap moves at group boundaries
   * - 8
     - The lock flag drops at every handoff when it watches the fine code.
     - degrades margin
     - Lock detector on the combined code, loop parks with the fine code
       near 16.
     - logic bench, cold_start_800 (parks at the lower tap, fine 26),
       drift_across_handoffs, handoff_top and handoff_bottom
   * - 9
     - The clock gate's enable is not timed to clk_in, so the last pulse
       before standby can be cut short.
     - degrades margin
     - Two flops on clk_in's falling edge inside the gate.
     - standby bench, min_pulse_ps as the enable edge is swept across a
       period, and current_ua
   * - 10
     - The register bus hangs in standby: clk_div is stopped, so a request
       is never acknowledged.
     - degrades margin
     - gate_en includes reg_req (and reg_ack, see case 2.4 below).
     - logic bench, standby_access and standby_at_access, with clk_div gated
       by gate_en
   * - 11
     - The model agreement figure depends on which edge of the dead zone
       is crossed.
     - misses model agreement
     - The model gets each side of the dead zone, the loop starts 4 fine
       steps outside it.
     - loop bench, model_error_pct on the settling run's phase step, with
       both measured pin edges in the model; pending until it is met
   * - 12
     - The CI time budget did not add up once the kit's internal nodes are
       counted.
     - breaks the CI budget
     - Loop bench at 50 time steps a cycle with its minutes set, CPU times
       recorded for each bench.
     - loop bench CPU and wall time in the design notes, section on run
       times

2. Second review
================

A second reading of the plan found the cases below. Each held for the plan
as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Slow drift while locked makes many one-way moves, so a rule that
       drops the lock flag on any four steps one way drops it although
       tracking works, and the wake search then moves a live clock by 16
       steps.
     - degrades margin
     - The flag falls only after four consecutive vote windows that each
       move the code the same way.
     - logic bench, slow-drift case across three handoffs
   * - 2.2
     - At the fast corner and 400 MHz a bracket two taps from tap 0 cannot
       absorb 57 fine steps of drift, so wake runs into tap 0 and restarts
       from reset.
     - misses relock
     - At least four taps of headroom at both ends from drift and search
       overshoot; the loop bench presets with four.
     - logic bench, lock points near each end of the line; pending: model
       relock cases locking nearest each end
   * - 2.3
     - The fine code reaches the fine stage at the divided clock's edge
       while use_odd is retimed inside the tap select, so a handoff can
       shorten one period by a coarse step.
     - degrades margin
     - Retime the fine code with use_odd on the later tap's falling edge.
     - pending: handoff-retime
   * - 2.4
     - A register access in standby closes the gate before the logic sees
       reg_req fall, so reg_ack stays high.
     - degrades margin
     - reg_ack joins the OR that forms gate_en.
     - logic bench, standby_access and standby_at_access, with clk_div gated
       by gate_en
   * - 2.5
     - The static phase error row can pass from the favourable side of the
       dead zone.
     - misses static phase error
     - The loop run starts on the side where the pin offset adds to the
       dead zone.
     - loop bench, start_side chosen from its own sweep of the dead zone at
       every corner
   * - 2.6
     - The model agreement figure compares the logic with itself, since
       the third move comes in the same cycle in both.
     - misses model agreement
     - Also compare the phase change at the pins up to the third move, and
       report the larger error.
     - loop bench, model_time_error_pct and model_phase_error_pct

3. Review of the first loop
===========================

The first closed loop was reviewed as built, and the plan's changes were
then read by one reviewer who had only the specification and the plan. The
table below keeps each finding and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A clean-clone CI run took 76 minutes on 8 cores, and the loop bench
       about 80 minutes a corner, most of it in a settling run whose
       co-simulation rejects about 3,000 time points per 100 ns.
     - breaks CI
     - The loop rows run first. The settling run ends one vote window
       after the lock flag rises and starts a step closer, the check run
       runs beside it, and the open-loop phases come from stepped
       transients.
     - CPU table and the wall time of a clean-clone .ci/run in the design
       notes. The coupling's cost was found in ngspice's trtol of 1 for
       XSPICE decks (design notes, section 4.1), and the settling run sets
       xtrtol=3; the budget stays open while the sign-off's CPU exceeds it
       (pending: ci-budget)
   * - L2
     - The check run's codes came from the fitted line, so at tt the early
       case read +0.9 ps on transistors, inside the dead zone, and lock read
       0 at every corner.
     - blocks lock
     - The bench measures fine curves of the transistor path at the lock
       tap and its neighbour, places both check codes 20 ps plus two fine
       steps beyond lock from them, and reads the expected sign from each
       case's measured error. The fitted line takes the measured fine curve.
     - loop bench at every corner, lock_typical and lock
   * - L3
     - The settling run hands off with the nominal K at ss and ff.
     - blocks lock
     - Preset K from the line at the corner until calibration is built.
     - loop bench at every corner, preset_k from the two measured taps
   * - L4
     - The fine code reaches the fine stage at the divided clock's edge.
     - degrades margin
     - The fine stage latches its code on the select's retiming clock
       (section 4, R1).
     - line_handoff bench, handoff_error at every corner (scratch hand2_tt,
       hand2_ss, hand2_ff: 0.56, 1.41, 0.44 fine steps; over one step at ss,
       pending with its figure)
   * - L5
     - The start side is chosen outside the bench.
     - degrades margin
     - The bench measures both sides at the pins itself.
     - loop bench at every corner, side_lead_ps and side_lag_ps from one
       sweep of the error at the pins, start_side
   * - L6
     - Three of ten mismatch samples miss the dead-zone limit.
     - misses dead_zone_mismatch
     - Offset analysis by device pair, then sizing.
     - Offset analysis by device pair (design notes, offset under
       mismatch; scratch run sens_tt): the receivers' rising-edge devices
       set the zone's centre, the detector's pairs 0.34 ps at most. The
       receivers were resized, identical on both pins. dead_zone_mismatch:
       10.39 ps in the widest of ten samples (scratch run mend3_mc,
       schematic)
   * - L7
     - The fine capacitors' wells are not simulated.
     - minor as found; misses fine_overlap once measured
     - The kit's junction model gives about 3.5 fF a unit, mostly along the
       well's edge, and with it fine_overlap fell to 0.70 to 0.78. The
       switch moved to the signal side as a transmission gate and the
       capacitor's well is tied to ground (section 4, R2).
     - line bench, fine_overlap at every corner (ci:line), every swinging
       junction in the netlist
   * - L8
     - Only codes 32 and 8 down to 0 of the fine curve are timed.
     - may miss fine_step
     - Time every code at every corner.
     - line bench, fine_step_ps and fine_wrong_steps (row fine_monotonic)
       with every code from 32 down to 0 at every corner
   * - L9
     - A start on a whole step from the dead-zone edge can give two moves
       in one run and three in the other.
     - misses model_agreement
     - Start 2.5 to 3 fine steps beyond the measured edge.
     - loop bench, start_steps at every corner: the code within one fine
       step short of 2.75 steps is brought there by trimming the settling
       run's tree (tree_trim_ps, start_steps_untrimmed)
   * - L10
     - The first CPU budget did not add up at the measured rates.
     - breaks CI
     - Budget rewritten at about 12,000 CPU seconds.
     - CPU table in the design notes, measured at every corner
   * - L11
     - The fine latch can capture a bus that is still changing.
     - degrades margin
     - Load toggle launched with the bus, sampled by three flops on the
       retiming clock, capture from the last two (section 4, R1).
     - line_handoff_sweep bench, the launch swept over eight points of one
       retiming period at ss (row handoff_sweep_error; scratch sweep_ss:
       1.57 fine steps, pending with its figure)
   * - L12
     - Calibration can take a fine search that hit the range end as a
       lock point.
     - degrades margin
     - Such a search has measured nothing; K is estimated from the bounds
       the decisions give and learned at the first handoff by a walk to the
       same zone edge (section 4, R3).
     - logic bench, calibration_k28_f10 (K 28 learned against 27.85) and the
       cases listed under R3
   * - L13
     - Under mismatch the decision edges at the pins spread with a sigma of
       about 7 ps, so the static phase error misses on a die at three sigma.
     - misses static phase error
     - Same cure as L6, aimed at the centre offset too.
     - detector bench, phase_error_mismatch_lead and _lag at three sigma
       over ten samples: -6.56 to 10.49 ps and -18.56 to -4.95 ps after the
       receivers' resizing (scratch run mend3_mc, schematic), against
       -19.8 and -30.4 ps before (ci:detector/tt_025C_1v80)


4. Reviews of changes to the plan
=================================

Each change below was read before it was built by one reviewer who had only
the specification and the plan. The table keeps the verdict, what was built
and the case or run that covers each condition.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Change
     - Verdict
     - As built
     - Covered by
   * - R1
     - Handoff retiming with a small latch bank: the fine code as six bits
       with unit weights 1, 2, 4, 8, 16 and 1, a load toggle, and use_odd
       and the code captured together on a retiming edge.
     - accepted with conditions: three synchroniser flops with capture from
       the last two, capture inside the window where both trees are low, a
       latency the discard rule covers, bus assertions, a toggle after reset
       and on wake, the added devices measured
     - As proposed, with enabled flops clocked from a buffered retiming
       clock. The toggle is launched with the code, which the reviewer
       allowed where the bus skew is under a retiming period; the code
       reaches the line within three clk_in periods, inside the discarded
       cycle. 390 FETs added.
     - logic assertions in rtl/aegdel_logic.sv (counted by the model), the
       model's three-period latency, line_handoff at every corner and
       line_handoff_sweep at ss (handoff_error and handoff_sweep_error
       pending at ss), opposite-rail test in both, line bench
       fine_wrong_steps and carry steps
   * - R2
     - Fine units with the switch on the signal side and the capacitor's
       source, drain and well on a static node.
     - accepted with conditions: a transmission gate, R_on times C_unit
       under a tenth of the edge at ss, accumulation pfet from the C-V
       curve, no extra edge when floating plates turn on, full swing at
       code 32, power and the off-state load reported
     - A transmission gate of lvt devices and a pfet_01v8 in accumulation
       with its well at ground. R_on times C_unit is 7 ps at ground and
       134 ps at mid-supply at ss, so the condition holds near the rails
       only; the plate trails the node by 50 ps at ss. The fine stage draws
       0.6 mW at code 32, over the plan's 0.3 mW.
     - line bench (fine_overlap, swing at code 32, stage power), line_handoff
       opposite-rail case (narrowest pulse 488 ps at ss), scratch C-V runs
       (design notes, section 3.1)
   * - R3
     - A park tie goes to the higher fine code, because the loop delay grows
       as the die warms.
     - accepted with conditions: an exact tie, one code either side, a K
       written by the host, drift direction at every corner
     - Only lock points that calibration measured enter the rule; a
       written K does not. The delay grows with warming at tt, ss and ff
       (40.5, 21.1 and 57.8 ps over 40 C, model parameters).
     - logic bench, park_tie (parks at 13/30, no handoff over +40 C, one
       with the flag held over -40 C), park_off_tie_f1, park_off_tie_f3
   * - R4
     - K learned at the first handoff by running the new tap from the far
       end of the range, with the lock flag low.
     - rejected: after the first lock it drops the flag in most dies, steps
       clk_out by up to 36 ps and takes about 1.4 us, longer than the
       relock limit
     - Revised: an estimate where calibration measured no K, the flag held
       at the handoff unless the estimate can be more than four codes off,
       a walk to the same zone edge, cal_fail as status after lock, a new
       lock reference whenever K changes. The reviewer's correction by a
       zone width counted at f1 was not built, because the fine steps vary
       too much from code to code for a width in codes to carry over.
     - logic bench, ramp_learn_k at tt, ss and ff with f1 of 9 to 16,
       learn_ss_k29 to _k31, relock_unmeasured at ss and ff and 400 and
       800 MHz, standby_during_learning, learn_k_impossible,
       k_write_rereference (design notes, section 3.4)


5. Review of logic, model and corners
=====================================

The tree after the logic, model and corners work was reviewed as built. Its
netlists, benches, logic, model, tests and pending list were read, CI was
repeated on a clean clone, and a whole-IP closed loop on transistors and
static decks of the same IP at several time steps were run. The table below
keeps each finding and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The CPU seconds test asked a small deck for more than 1 CPU second.
       On an idle machine it used 0.975 s, and CI stopped before the
       sign-off.
     - blocks landing
     - The deck runs a fixed count of time points, and the test compares
       the printed figure with the process's own time, with no floor.
     - tests/test_cpu_seconds.py; the clean-clone CI run of this tree
   * - M2
     - An off fine unit left its capacitor's gate floating, so the first
       edge after a code change read 4 to 14 ps away from the settled delay
       of the same code at ss.
     - degrades margin
     - Each off plate is held at the supply by a minimum pfet gated by its
       group's on line, so a plate joins the node at the node's own level.
       The code and select registers are plain flops behind kit clock gates,
       which also closes the capture margin. The node strap is estimated at
       7 fF from its length.
     - fine_first_edge bench (own row fine_first_edge at ss and ff);
       line_handoff at every corner and line_handoff_sweep at ss, both met;
       line bench at every corner
   * - M3
     - Between the five codes measured at the lock tap, the settling run's
       line followed the model's own fine curve, so model_error_pct compared
       the model partly with itself. The divider model had no delay and
       switched on the ideal source, and a failed model block run fell back
       to a straight curve.
     - weakens model agreement
     - The open-loop runs time the transistor path at the codes the phase
       step visits, and the settling run's line takes those phases alone.
       The divider model counts on clk_gated with its measured delay, a
       failed block run fails the bench, and the model carries a fine curve
       by tap (taps 4 and 20, interpolated).
     - loop bench at three corners (model_error_pct, pending at ss with
       three attempts recorded); tests/test_loop_measure.py
   * - M4
     - The tree trim placed the loop's rest 0.25 step inside the wider edge,
       so the static phase error was placed, not bounded.
     - understates static phase error
     - static_phase_error_ps is the larger of the settled error and the
       wider dead-zone edge at the pins from the same bench's sweep. The
       trim stays for the model's three-move comparison.
     - loop bench at three corners, static_phase_error_ps with its parts
       static_error_settled_ps and static_error_edge_ps
   * - M5
     - A fine range shorter than one coarse step locked with cal_fail low
       and the flag high, and its first handoff moved the edge by about
       30 ps with the flag held.
     - wrong flag, cal_fail late
     - Every K that calibration estimates counts as wide, so the flag falls
       at the handoff that uses it and rises after the walk. cal_fail rises
       at calibration where the lower bound alone reaches 30. A lock point
       near fine 5 gives the same decisions for a range that spans one step
       (K 28) as for one that doesn't, so there cal_fail rises when the walk
       runs off the range, with the flag already down.
     - logic bench cases short_range_f5, short_range_high,
       short_range_low and calibration_k28_f5
   * - M6
     - The discard after a move covered loops of up to 3 ns, while a loop at
       ss reaches about 11 ns and the decision latency is 3.0 to 3.3 ns, so
       the lock flag rose at -21 ps where the lag edge is -16 ps.
     - degrades margin on relock
     - Four decisions are dropped after each move, so the first window
       opens 16 input periods after it. A no-vote at a step of 8 or more
       halves the step, and a clean reversal is taken from the window just
       before the first fresh one, which keeps relock inside 1 us.
     - logic bench line ss_corner (wake at +40 and -40 C on loops of 4
       and 9 periods at 800 MHz and 12.5 ns at 400 MHz); model bench,
       relock_ns at three corners
   * - M7
     - The code-range assertion checked a code already mapped into range,
       and the one-tap assertion, armed by the first lock, fired on a
       restart.
     - assertions can't catch what they name
     - The code-range check reads the logic's own code and the bus between
       clk_div edges. The one-tap check is disarmed at each cold start and
       armed again by the next lock.
     - tests/test_model_assertions.py with the planted bugs
       model_preset_unclamped.patch and model_wake_two_taps.patch; the
       model's restart case
   * - M8
     - The fitted line's code in the loop bench had no known-answer tests.
     - hides bench faults
     - Known-answer tests with a synthetic line, the generated include
       evaluated against expected delays, unequal values in both orders and
       garbled inputs.
     - tests/test_loop_measure.py (the generated line include compiled
       with Icarus and read against expected delays)
   * - M9
     - The absolute phase at the pins of the whole-IP decks moved by 33 ps
       between a 25 ps and a 2 ps step, and the cycle-to-cycle spread at
       25 ps made both handoff rows miss.
     - made both handoff rows miss
     - Each deck runs at the step where halving it moves its figure by
       under 0.5 ps: 2.5 ps for the whole IP's absolute phases, 10 ps for
       differences of edges in one run, the tree, the detector and the
       settling run, with trtol 7 in every deck.
     - design notes, time-step convergence (make convergence); loop,
       model, handoff, first-edge and detector benches at those steps

6. Review of the drawn detector and the release
===============================================

The landed tree after the detector's mend and layout, the logic flow and
the jitter budget was reviewed as built, and .ci/run was repeated on a
clean clone. Findings R1 to R13 are those of the Design review of the
Aegdel plan, section "Review of the drawn detector and the release". The
table below
keeps those that the project has covered so far and the test or run that
covers each. R4, R5, R7 to R10, R12 and R13 are not covered yet: the
forward path's jitter (R4), the logic's power (R5, R12), the override while
locked (R7), the documents (R8), the wake's relock margin (R9), the
unmeasured K at the first handoff (R10) and the standby margin (R13) have no
test or run of their own yet. The run ciI is the clean-clone .ci/run of the
commit that put the drawn detector into every bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The drawn detector's floorplan made every net 10 to 20 times too
       long (270 fF of wiring), and its extraction decided nothing within
       31 ps at tt and ss.
     - blocks the drawn detector in the loop
     - A cell in three row pairs in the style of the kit's standard cells,
       mirrored about a central column, 23.1 by 14.9 um with 66.9 fF of
       capacitors; the excess over the budget explained net by net
       (Detector layout, section 2); output pull-up (2 um) and evaluation
       stack (3.5 um) widened for the drawn up and up_b; estimated loads removed from the
       schematic and the layout key in both configurations.
     - ``make wiring`` (each net against its budget); the detector bench on
       the extraction at three corners and ten mismatch samples
       (ciI:detector, drawn_det_corners); the loop bench with the
       extraction at every corner (ciI:loop); lvs:detector and the layout
       fault crossover_via_shifted in signoff/detector.toml
   * - R2
     - The reset window had no margin for wiring at ss, and no row saw a
       misread long error.
     - blocks the ss loop rows on the extraction
     - Reset inverters with a 0.84/0.15 pull-up and a 0.42/1 pull-down; two
       wrapped chart points (800 ps either way); chart_errors, at most 0,
       a row of the project's own in both configurations.
     - the chart_errors row at every corner (ciI:detector); the lumped
       sensitivity runs tol2 to s_rest2 (Detector layout, section 2)
   * - R3
     - The detector floated in standby.
     - misses standby_current once the detector is resized
     - A hold port driven by the gate's closed, with a 0.42/0.15 pfet on
       up_b and dn_b behind one inverter.
     - the standby bench at tt on the extraction (ciI:standby); the
       ff_n40C_1v89 crossing on the extraction (run drawn_crossings)
   * - R6
     - The clean-clone .ci/run of the reviewed tree took over 120 minutes
       of wall time on 8 cores; the loop bench printed 9,500 to 9,800 CPU s
       a corner, with seven whole-path transistor runs at 2.5 ps each, and
       the fine stage's circuit fault reran the model bench at every
       corner.
     - blocks landing
     - Each whole-path run at the step its figure needs: the fit and the
       step codes at 10 ps, the fine curves and the check at 5 ps, the
       step codes anchored at a curve code (p10 + 4/3 (p5 - p10)); fine
       holds of four periods in the open-loop runs and of one period in
       the model's block runs; the line bench's sums from 12.5 and 6.25
       ps; the circuit fault aimed at cold_lock_400_typical, a row of the
       project's own at tt alone.
     - the CPU table and wall times of the clean-clone run ciH (design
       notes, run times); the anchored phases against 2.5 ps runs of the
       same codes (design notes, time-step convergence);
       tests/test_loop_measure.py (the anchor's known answers, the
       widened check bounds)
   * - C1
     - Behind the receiver at ss, capture led the retiming edge by 18 ps
       and no fine code was held.
     - blocks the line rows at ss
     - C-element retiming clock, regular-threshold registers and gate, four
       slow inverters
     - line bench, capture_lead and register_clock_swing
   * - D1
     - At ff, lead fell 420 ps each cycle, where divided edges read it.
     - blocks the ff loop rows
     - Long test on its own fast inverter; bench reads divided edges.
     - detector bench at every corner
   * - R11
     - Admitting runs by free memory alone over-admits: runs that have not
       grown yet are missed, and 23 GB admits eleven whole-line runs on 8
       cores.
     - degrades CI time
     - Each bench admits a run only while fewer ngspice processes run on
       the machine than it has cores and the peaks still to come of its
       own runs fit beside the new run's peak; the serial chain goes
       first and the other runs leave a core for it; the sign-off runs
       as many benches as cores and memory for two whole-line runs a
       bench allow.
     - tests/test_admission.py (core and memory bounds, the growth still
       to come, chain runs first, order within a class, garbled memory
       lines); the wall time of the clean-clone run ciH
