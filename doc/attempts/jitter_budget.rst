=====================================
Jitter budget: attempts
=====================================

The jitter budget (scripts/jitter_budget.py) biases each gate of the forward
path at its switching point for .noise and times the same gate in a short
transient. The failures met while it was built are listed below with their
cause and fix. Every run was at tt_025C_1v80 on the schematic.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Every .noise analysis stopped with "Too many iterations without
       convergence", even with the input at a rail, while a plain operating
       point of the same deck converged.
     - The input source had no AC value, and ngspice then gives that
       misleading message.
     - The input source carries ``ac 1``.
   * - The first bench run took over 10 minutes before the time-out
       stopped its receiver deck.
     - One deck held the noise copy and the transient copy, whose clock
       source and flops made the operating point fail gmin and source
       stepping at every sweep point, and the whole select tree put its
       decoder's kit cells into every noise analysis (19 MB of output for
       each gate).
     - Noise and transient decks are separate, and the tree is reduced to
       the selected tap's branch with its wire loads and rest levels.
   * - ``meas ... deriv ... when`` failed in every transient deck.
     - ngspice 45 does not support deriv in a control-section measure.
     - The slope is the middle fifth of the swing (0.4 to 0.6 of the supply)
       over the time the edge takes across it.
   * - The bench took 345 CPU s at tt (its first run under signoff sim),
       against 53 CPU s for the same decks run by hand.
     - Under the sign-off's ngspice settings (ngbehavior=hsa) each DC solve
       of these decks costs about ten times as much, and the bias search
       swept about 580 points for each gate.
     - The search is a bisection on two sources in series, 16 steps on each
       (the second source keeps the precision that a control variable's six
       digits would lose). The bench now takes about 60 CPU s at tt.
   * - The fine stage's own gate read zero noise at every frequency, and the
       bench stopped on its check for a non-positive density.
     - The fine bias source's node was named n_fine, the same as the fine
       stage's output in the noise copy.
     - The bias nodes are n_bias1 and n_bias2.
   * - The first runs at ss and ff stopped on the word "failed".
     - The bench shared the loop bench's list of failure lines, which
       counts a failed gmin or source step as a failure even where the
       operating point then converges by a transient, as the join and tree
       decks do at those corners.
     - The budget keeps its own list (errors, aborted analyses, time steps
       too small, missing models), and a measure that fails still fails.
