=====================================
Aegdel range crossings
=====================================

1. Cases
========

CI runs every block bench at three corners, where slow transistors go with
low supply and cold and fast ones with high supply and heat. The supply range
(1.71 to 1.89 V) and the temperature range (-40 to 125 C) also allow the
crossings below, which were run once outside CI. Each case is a corner of
benches/crossings.toml, which includes signoff/aegdel.toml and adds only
corners, so the benches, cells and rows are the ones CI uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_125C_1v71
     - ss
     - 1.71
     - 125
     - typical
   * - ff_n40C_1v89
     - ff
     - 1.89
     - -40
     - typical
   * - ff_125C_1v71
     - ff
     - 1.71
     - 125
     - typical
   * - ss_n40C_1v71_rclow
     - ss
     - 1.71
     - -40
     - low
   * - ff_125C_1v89_rchigh
     - ff
     - 1.89
     - 125
     - high

A run named ``BENCH/CORNER`` is
``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --samples 0``
from the project's root, one ngspice thread each. Every figure below comes
from the schematics with junction areas and estimated wire loads. The
mismatch rows were left out, because they are taken at the typical corner.

The res and cap settings select the kit's parameters for its resistors and
capacitors and for the drift resistance of its high-voltage devices. The IP
uses none of these (its capacitors are pfet_01v8 devices in accumulation and
the fixture wires are plain R and C elements), so the two passive cases
nearly repeat CI's slow and fast corners. The line figures of the two
passive cases equal those of the line bench at CI's slow and fast corners
(scratch runs fix/line_ss and fix/line_ff): range 8.608 and 5.574 ns, fine
overlap 1.328 and 1.824, and largest fine step 6.2 and 5.5 ps.

The figures of the line, the divider and standby are from the run
retime_crossings, on the present design (the line behind the input
receiver, the C-element retiming clock and the regular-threshold code
registers), ``make crossings``'s benches and cases run five at a time.
The detector figures are from the run mend_crossings, with the long
test's own input inverters, which repeated the standby figures. Earlier
sets, on the designs before, are kept in the project's history.

2. Delay line
=============

The line figures are given below for each case (run retime_crossings,
``signoff sim benches/crossings.toml line detector divider standby`` with
the five cases, five runs at a time, schematic with the tap select's kit
cells extracted). The line bench drives the analog top behind the input
receiver and times every fine code from 32 down to 0 at tap 0; the output
pulses across handoffs and one-tap moves belong to the line handoff
benches, which were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
     - Limit
   * - Line range, ns
     - 9.29
     - 5.08
     - 6.29
     - 8.61
     - 5.57
     - at least 2.5
   * - Fine range over the largest coarse step
     - 1.472
     - 1.748
     - 1.752
     - 1.328
     - 1.824
     - at least 1.0
   * - Largest fine step, ps
     - 7.5
     - 4.8
     - 6.0
     - 6.2
     - 5.5
     - at most 15
   * - Fine steps the wrong way
     - 0
     - 0
     - 0
     - 0
     - 0
     - none (own row)
   * - Capture ahead of the retiming edge, ps
     - 874.4
     - 1,046.8
     - 1,006.7
     - 859.1
     - 1,041.0
     - at least 300 (own row)
   * - Gated register clocks' peak, % of supply
     - 102.5
     - 102.3
     - 102.4
     - 103.3
     - 102.0
     - at least 95 (own row)
   * - Smallest fine step, ps
     - 5.70
     - 4.28
     - 5.13
     - 4.85
     - 4.86
     -
   * - Steps at the carries into bits 4 and 5, ps
     - 7.20 and 5.71
     - 4.80 and 4.47
     - 5.70 and 5.13
     - 6.00 and 4.85
     - 5.10 and 4.88
     -
   * - Fine range, ps
     - 220.6
     - 145.2
     - 178.9
     - 185.5
     - 165.5
     -
   * - Coarse step, ps
     - 147.1 to 149.9
     - 80.6 to 83.1
     - 99.8 to 102.1
     - 136.4 to 139.6
     - 88.6 to 90.7
     -
   * - Select after and before its window at the 2:1, ps
     - 245.3 and 87.0
     - 145.0 and 329.1
     - 154.0 and 282.6
     - 278.2 and 104.7
     - 135.7 and 328.5
     -
   * - Bit 0's gate line after the node rises and before it falls, least, ps
     - 135.3 and 276.8
     - 63.4 and 430.4
     - 62.8 and 426.5
     - 125.3 and 270.8
     - 56.3 and 455.0
     -
   * - Retiming pulse, tap 0 with tap 1 idle, ps
     - 500
     - 550
     - 561
     - 499
     - 570
     -
   * - Fine stage input high time at tap 0, ps
     - 756
     - 696
     - 700
     - 730
     - 688
     -
   * - clk_out high time at tap 0 and code 32, ps
     - 599
     - 584
     - 574
     - 613
     - 568
     -

The runs timed the tree's edge 0.4 ns after the tap's, which at the fast
cases is past the right edge, so their delay at tap 0 read a period long
and is not given; the range took the same period at both ends. The
passive cases again nearly repeat CI's slow and fast corners. The ss case
at 125 C has the narrowest select margin, 87 ps before its window closes.
A line run took 1,651 to 1,810 CPU s beside four others.

3. Detector
===========

The drawn detector, with its hold port, the resized reset and output
devices and the long test's own input inverters, was run at the five cases
on its extraction (run mend_crossings, ``signoff sim benches/crossings.toml
detector standby``, four runs at a time, extracted detector with schematic
receivers and divider). The bench reads each run at three edges of the
divided clock with the clear toggled on each, as the logic reads it. Its
figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
     - Limit
   * - Dead zone, worse side, ps
     - 2.0
     - 4.7
     - 1.0
     - 9.0
     - 3.8
     - at most 15
   * - Decision edges at the pins, lead and lag, ps
     - -5.9 and -9.0
     - +3.7 and -4.9
     - -4.1 and -7.1
     - +2.0 and -16.1
     - -0.2 and -7.9
     -
   * - Chart errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - at most 0 (CI corners)

Before the long test took its own inverters, the chart misread long errors
at ss_125C_1v71, ff_n40C_1v89 and ff_125C_1v71 (run retime_crossings; design
notes, section 3.2). The earlier schematic
figures, from before the drawn detector, are given below (detector/CORNER),
where the decision chart was right at every case (chart_errors 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
     - Limit
   * - Dead zone, worse side, ps
     - 3.9
     - 6.7
     - 3.7
     - 8.0
     - 3.0
     - at most 15
   * - Dead zone, lead and lag, ps
     - 3.9 and 2.7
     - 6.7 and 6.7
     - 3.7 and 1.9
     - 8.0 and 8.0
     - 3.0 and 1.8
     -
   * - Decision edges at the pins, lead and lag, ps
     - -5.8 and -12.2
     - +8.3 and -5.5
     - -1.6 and -6.1
     - -1.2 and -17.2
     - -0.5 and -5.1
     -
   * - Chart errors
     - 0
     - 0
     - 0
     - 0
     - 0
     -

4. Divider
==========

The divide ratio was 8 at 400 and at 800 MHz in every case (8.00001 at
ss_125C_1v71), against a limit of 7.99 to 8.01 (divider/CORNER, two runs
each).

5. Standby
==========

With the drawn detector and its hold and the regular-threshold code
registers (run retime_crossings, extracted detector) the standby current is
20.1, 19.4, 57.1, 16.9 and 74.5 uA at ss_125C_1v71, ff_n40C_1v89,
ff_125C_1v71, ss_n40C_1v71_rclow and ff_125C_1v89_rchigh, and the narrowest
pulse 576, 589, 602, 557 and 605 ps; with the long test's inverters the run
mend_crossings read the same to 0.1 uA and 1 ps. Before the registers changed (run
drawn_crossings) it was 19.9, 19.4, 53.4, 16.9 and 69.4 uA; the registers'
leakage adds 4 to 5 uA at 125 C.
The hold removes the floating up_b and dn_b at ff_n40C_1v89 (38.2 uA before,
scratch run mend3_sby_ffcold). The standby figures of the third set, before
the hold, are given below (standby/CORNER). The specification limits the
standby current at the typical corner only, so the limit is shown for
comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
     - Limit
   * - Standby current with clk_in at 800 MHz, uA
     - 14.2
     - 32.6
     - 47.2
     - 11.7
     - 62.3
     - at most 20 (typical corner)
   * - Narrowest pulse at clk_gated as the enable edge is swept, ps
     - 600
     - 618
     - 629
     - 603
     - 627
     -

6. Findings
===========

Every row that binds at each corner was met in all five cases. The figures
that stand out are listed below.

In the second set the standby bench gave no figure at ff_n40C_1v89. Its
operating point failed gmin and source stepping, and ngspice's transient
operating point had not finished when the run was stopped at 30 minutes. The
operating point is taken with clk_in low, where the master node of each
synchroniser flop of the input gate has neither pull-up nor pull-down, so
closed and the divider's hold rest on leakage alone. The deck now starts
those two nodes at 0 V, the level that the low enable writes on every high
phase of clk_in (design notes, section 3.3), and the case took 85 CPU s.
Because the gate was open in the old operating point at the typical corner,
the first clk_in pulse used to run the line, the divider and the detector
before the gate closed, and left them in another held state. With the
defined start the standby current at the typical corner is 13.34 uA against
13.23 uA before, and the narrowest pulse 609.0 ps against 610.2 ps
(standby/tt_025C_1v80 of signoff/aegdel.toml with and without the start,
signoff sim, schematic).

The standby current at ff_n40C_1v89 is 32.6 uA, against 14.1 uA in the
first set. In the operating point the detector's up_b rests on leakage at
0.83 V, because ref and fb stop low in standby and leave the node undriven.
It stays there through the measured window (scratch run ffdet, the bench's
deck with the detector's nodes saved, schematic), so the two inverters on it
(up and up_sharp, which rests at 1.48 V) conduct. The two inverters alone
draw 18.8 uA at 0.83 V (scratch deck of the two inverters at ff_n40C_1v89,
schematic), and the IP draws 25.2 uA at the operating point, before clk_in
moves. The standby row binds at the typical corner alone, where up_b rests
at 1.46 V and the operating point draws 0.22 uA, so the detector was not
changed.

The receivers were later resized for matching (design notes, section 3.2.1).
The standby current then read 19.0 uA at the typical corner and 38.2 uA at
ff_n40C_1v89 (scratch runs candG_sby_tt and mend3_sby_ffcold, schematic).
The other crossing cases in the table above predate the resizing.

A half keeper on each floating node (a pfet of 0.42/0.5 um from vdd to up_b,
gated by up, and its twin on dn_b) held both nodes high in standby and
brought the current at ff_n40C_1v89 to 19.4 uA. It also fights the
evaluation stack and loads up and dn, and the dead zone grew to 19.9 ps at
tt and 21.1 ps at ss, with one chart error at ss (scratch runs
keep_sby_ffcold and keep_det, a copy of the detector, schematic), so it was
not kept. A hold that acts only while the gate is closed needs the closed
signal at the detector.

The standby current at the fast corner and 125 C is 47.2 uA at 1.71 V
(standby/ff_125C_1v71) and 62.3 uA at 1.89 V (standby/ff_125C_1v89_rchigh),
against 14.2 uA in the slow hot case. At 1.89 V the operating point alone
draws 45.3 uA with no gate in the IP driven from between the rails, so
leakage of the fast devices at 125 C is most of it. The second set, from the
deck without the defined start, gave 59.0 and 107.0 uA, and the first set
49.9 and 100.8 uA. A system budget for standby must allow about 65 uA at the
fast hot corner and 35 uA at the fast cold one. Because ``--corner`` takes
the place of the row's own corner, these three runs judge the row and exit
with status 1.

The smallest fine step is 2.80 ps at ff_n40C_1v89 against a largest of
6.10 ps, the widest spread of the five cases; no step goes the wrong way.
No row binds the smallest step.

At ss_125C_1v71 and ss_n40C_1v71_rclow the line bench's code launch comes
293 and 311 ps after a retiming edge. The bench's launch phase is its own
choice; the logic's launch has no fixed phase to that clock, which the load
synchroniser covers (design notes, section 3.1).

7. Run times
============

The CPU seconds that each run printed are given below (cpu_s, from the
ngspice process). The second set ran two runs at a time, beside two loop
bench runs for the first half hour. The standby runs of the third set ran
one at a time on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
   * - line
     - 616
     - 911
     - 697
     - 710
     - 672
   * - detector
     - 140
     - 189
     - 117
     - 114
     - 112
   * - divider, 400 and 800 MHz
     - 26
     - 28
     - 25
     - 26
     - 29
   * - standby
     - 96
     - 85
     - 104
     - 95
     - 88
