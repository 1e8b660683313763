=====================================
CI budget: attempts
=====================================

The architecture's section on budgets gives the whole sign-off about 12,000
CPU seconds, so that CI ends inside its 120 minutes on a 2-core machine. The
figures below are CPU seconds that the benches print (design notes, section
4, names every run).

1. The first loop
=================

The first loop's clean-clone CI run took 16,339 CPU s (user and system from
``time``) on 8 cores. The detector bench took about 5,700 s of it. The
settling run's cost came mostly from ngspice lowering trtol to 1 in any deck
with an XSPICE device; ``xtrtol=3`` brought it from 2.9 to 3.3 CPU s a
simulated nanosecond to 1.2 to 1.3 (design notes, section 4.1). KLU, shorter
holds and a settling run that ends once the lock flag has held one vote
window took the loop bench from 14,439 to 6,439 CPU s in all.

2. The latched fine stage
=========================

The present design added the latched fine stage, the line handoff bench and
the loop bench's copy of the model's block runs. The detector bench's
receivers were loaded with the first stages of their next blocks, decisions
were read after four cycles and the search steps made coarser: 1,376 s in all
against about 5,700. The ci2 run's loop bench took 2,899 s at ss, and the
line handoff bench about 1,250 s a corner.

3. Handoff benches, drift runs and the kit's reading
====================================================

The line handoff bench became two benches of one transient each: the
handoffs up and down and the one-tap moves at every corner (441 to 449 s a
corner) and the launch sweep at ss alone (651 s), against about 1,250 s a
corner for the single deck. The loop bench's copy of the model's block runs
leaves out the runs at 40 C either side of the corner (model block runs 494
to 517 s a corner against 714 s at ss before), and the loop bench took
2,315, 2,427 and 2,497 s at tt, ss and ff (scratch runs). ngspice's
skywaterpdk setting cut the expansion of the whole line's deck from 12 to
8 s. The clean-clone .ci/run of commit 1fb211e (ci3) then took 17,072 CPU s
and 57 minutes of wall time on 8 cores, still over the budget: the loop bench
7,069 s, inside its 7,400, but the line with its two handoff benches
3,883 s against the 1,200 planned for the line, and the model bench, which
the fault fine_unit_length runs again at every corner, 4,111 s against
1,200. The next cuts are the line bench's fine
sweep at two periods a code with a pipelined capture (about 600 s), fewer
codes in the loop's fine curves at the lock tap, and a model fine run that
holds each code one period.

4. Converged time steps
=======================

Every deck whose phases pass into another run now runs at the step where
halving it moves its figure by under 0.5 ps (design notes, section 4.2).
The whole forward path needs 2.5 ps, about five times the CPU of the 25 ps
step, while the decks whose figures are differences of edges in one run
(the handoff, first-edge and model block decks), the tree, the detector and
the settling run hold at 10 ps. The clean-clone .ci/run of commit 6e08f87
(ciB) printed 23,334 CPU s in its spec benches, against 17,072 in ci3 at
25 ps: the loop bench 16,042 s (5,300 s a corner), the model bench 3,237 s,
the line with its handoff and first-edge benches 3,338 s and the detector
582 s. A first run of the same steps ran the machine out of memory, because
every whole-line ngspice run holds about 2 GB with the kit's models, so the
sign-off now runs five benches at a time and the loop bench two ngspice
runs at a time. The budget of about 12,000 CPU s is not met. The largest
remaining items are the loop bench's four whole-IP transients at 2.5 ps
(open loop, lock curves, visited codes and check, about 4,000 s a corner),
which could share one transient, and the model's fine sweeps, whose
two-period hold one period would replace on the stage with held plates.

5. Each run at the step its figure needs
========================================

The loop bench's whole-path runs left the common 2.5 ps step for the step
that each figure needs (design notes, sections 2 and 4.2): the fit and the
step codes at 10 ps, the step codes anchored at one code of the curves as
p10 + 4/3 (p5 - p10), the fine curves and the check at 5 ps with the check's
bounds widened by the curves' own step error. The model's block runs hold
each fine code one period, the open-loop runs four periods. The line bench
takes its sums from 12.5 and 6.25 ps instead of a shorter step. The fine
stage's circuit fault reruns the model at tt alone, on the project's row
cold_lock_400_typical. Each bench admits its ngspice runs by cores and
memory with the serial chain first, and the sign-off runs five benches at a
time on 8 cores and 24 GB, two on 2 cores.

The clean-clone .ci/run of commit 3ea7089 (ciH, 8 cores, nothing else
running) passed aegdel.toml with all 33 items and the three faults in 49
minutes 31 s of wall time. Its benches printed 15,250 CPU s: 14,273 in the
specification's benches (the loop bench 7,779 against 16,042 in ciB, the
model bench 1,973), 714 in the faults and 263 in the detector configuration.
The whole .ci/run took 16,392 CPU s of user and system time. Every figure of
aegdel.toml that was met stays met (design notes, sections 4 and 4.2).

That is inside 60 minutes on 8 cores but still over the budget of about
12,000 CPU s, and on 2 cores the printed CPU alone gives about 137 minutes
against CI's 120. The cuts that remain are those the architecture's section
on budgets names: lock curves at 10 ps anchored like the step codes (about
300 CPU s a corner), a check run of fewer cycles (529 to 546 s a corner
today) and shorter holds per code.
