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
The line bench of these runs times fine code 32 and codes 8 down to 0.

The res and cap settings select the kit's parameters for its resistors and
capacitors and for the drift resistance of its high-voltage devices. The IP
uses none of these (its capacitors are pfet_01v8 devices in accumulation and
the fixture wires are plain R and C elements), so the two passive cases
nearly repeat CI's slow and fast corners. To show this, the line was also
run at CI's slow corner (line/ss_n40C_1v71, with signoff/aegdel.toml). It
agrees with line/ss_n40C_1v71_rclow in range (8.789 and 8.788 ns), fine
overlap (1.185), coarse step and fine range (165.8 and 165.7 ps). The
figures of the fast passive case match those that the datasheet gives at
CI's fast corner, apart from the largest fine step (4.40 against 4.28 ps)
and the narrowest output pulse (569 against 568 ps).

These runs were made on the design before its fine stage was latched and
given grounded wells, its tap trees balanced and the detector bench's loads
lightened. The line, detector and standby crossings have not been run on the
present design and stand in signoff/pending (crossings); the divider has not
changed.

2. Delay line
=============

The line figures are given below for each case (line/CORNER). The narrowest
output pulse and the high times have no row and are given for comparison
with the half period of 625 ps.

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
     - 9.44
     - 5.19
     - 6.42
     - 8.79
     - 5.68
     - at least 2.5
   * - Fine range over the largest coarse step
     - 1.173
     - 1.411
     - 1.312
     - 1.185
     - 1.373
     - at least 1.0
   * - Largest fine step, ps
     - 6.45
     - 4.38
     - 4.93
     - 6.70
     - 4.40
     - at most 15
   * - Smallest fine step, ps
     - 4.90
     - 3.21
     - 3.91
     - 4.20
     - 3.83
     -
   * - Fine range, ps
     - 175.3
     - 116.6
     - 133.4
     - 165.7
     - 124.8
     -
   * - Coarse step, ps
     - 147.1 to 149.4
     - 80.2 to 82.6
     - 99.3 to 101.7
     - 135.8 to 139.9
     - 88.1 to 90.9
     -
   * - Delay at tap 0 and fine code 0, ns
     - 1.276
     - 0.732
     - 0.897
     - 1.299
     - 0.786
     -
   * - Narrowest output pulse across one-tap moves, ps
     - 383
     - 454
     - 555
     - 434
     - 569
     -
   * - Fine stage input high time at tap 0 and tap 63, ps
     - 694 and 667
     - 662 and 575
     - 687 and 577
     - 643 and 468
     - 670 and 672
     -
   * - clk_out high time at tap 0 and code 32, ps
     - 544
     - 545
     - 562
     - 543
     - 555
     -

3. Detector
===========

The detector figures are given below (detector/CORNER). The decision chart
was right in all three of its runs at every case.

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
     - 9.1
     - 3.0
     - at most 15
   * - Dead zone, lead and lag, ps
     - 3.9 and 2.7
     - 6.7 and 6.7
     - 3.7 and 1.9
     - 9.1 and 8.0
     - 3.0 and 1.8
     -
   * - Decision edges at the pins, lead and lag, ps
     - -5.8 and -12.2
     - +8.3 and -5.5
     - -1.6 and -6.1
     - -1.2 and -16.3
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

The divide ratio was 8 at 400 and at 800 MHz in every case, against a limit
of 7.99 to 8.01 (divider/CORNER, two runs each).

5. Standby
==========

The standby figures are given below (standby/CORNER). The specification
limits the standby current at the typical corner only, so the limit is
shown for comparison.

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
     - 14.1
     - 49.9
     - 11.7
     - 100.8
     - at most 20 (typical corner)
   * - Narrowest pulse at clk_gated as the enable edge is swept, ps
     - 600
     - 617
     - 629
     - 603
     - 627
     -

6. Findings
===========

All rows that bind at each corner were met in all five cases, and no block
stopped working. The figures that stand out are listed below.

The standby current at the fast corner and 125 C is 49.9 uA at 1.71 V
(standby/ff_125C_1v71) and 100.8 uA at 1.89 V (standby/ff_125C_1v89_rchigh),
against 14.2 uA in the slow hot case and 13.2 uA at the typical corner
(standby/tt_025C_1v80, given in the datasheet). The excess is most likely
subthreshold leakage of the fast devices at 125 C, which grows with the
supply. The standby row binds at the typical corner alone, so nothing was
mended, but a system budget for standby must allow about 100 uA at the fast
hot corner. Because ``--corner`` takes the place of
the row's own corner, these two runs judge the row and exit with status 1.

The narrowest output pulse across one-tap moves is 383 ps in the slow hot
case (line/ss_125C_1v71), lower than at any of CI's corners (436 ps in
line/ss_n40C_1v71). No row binds this figure and its cause was not looked
into.

The largest fine step reads 7.15 ps in line/ss_n40C_1v71 and 6.70 ps in
line/ss_n40C_1v71_rclow. The deck of line/ss_n40C_1v71, run again directly
in ngspice, gave the same figures to every digit, so the change comes from
the passive parameter files and not from the simulator. The two operating
points agree to five digits and the transients took 3,329 and 3,328 time
points, so a change that small moves the figure by 0.45 ps. The bench
resolves the largest fine step to about 0.5 ps, well inside its limit.

7. Run times
============

The CPU time of each run is given below in seconds (user and system time of
the whole ``signoff sim`` call, with other jobs loading the machine). The
twenty runs took 8,357 CPU seconds in all. line/ss_n40C_1v71 took 650 s,
and its deck run again took 668 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_125C_1v71
     - ff_n40C_1v89
     - ff_125C_1v71
     - ss_n40C_1v71_rclow
     - ff_125C_1v89_rchigh
   * - line
     - 611
     - 1,038
     - 804
     - 774
     - 861
   * - detector
     - 375
     - 308
     - 416
     - 353
     - 379
   * - divider
     - 29
     - 31
     - 28
     - 32
     - 31
   * - standby
     - 454
     - 704
     - 384
     - 361
     - 384
