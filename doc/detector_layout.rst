====================
Detector layout
====================

1. Floorplan
============

The detector is drawn by layout/detector.py, a klayout.db script that writes
build/gds/detector.gds (``make gds``). Sizes and nets are read from the
schematic, and the script stops if a device of the dn half is not the twin of
its up-half partner, net for net.

The cell is built in the style of the kit's standard cells, in three row
pairs with the NMOS and PMOS diffusion 1.2 um apart. An NMOS and a PMOS
device on one gate net share one vertical poly line across the gap, series
stacks and neighbours share diffusion, and local connections run on li1.
Each net takes a short horizontal met1 track over the devices, and met2 is
used only for nets that join two row pairs and for the crossovers at the
centre line.

The row pairs are listed below from the bottom up. The up half lies left of
the centre line and the dn half right of it as its mirror image, and the
central column runs through all three pairs.

==========  ============================================  =========================================
Row pair    Central column                                Each half, from the column outward
==========  ============================================  =========================================
A           hold inverter, reset inverters                reset stack, precharge pair, evaluation
                                                          stack (single 3.5 um fingers), load and
                                                          hold devices, output inverter, sharp copy
B           none                                          long-test inverter, long latch, raw
                                                          latch, output gate, output driver
C           clear chain around the kit's xor2_1           none
==========  ============================================  =========================================

The four twin pairs that reach into the other half (ref and fb, ref_n and
fb_n, up and dn, up_long and dn_long) swap tracks at the centre line, the up
net stepping over on met1 and its twin on met2, so each net has the same
length on both sides. Every port is labelled on metal in the top cell.

The checks of the drawn cell are listed below (``signoff run
signoff/detector.toml --only drc,lvs,faults``, run lay2).

======================  ==================================================
Check                   Result
======================  ==================================================
Size                    24.57 um x 14.87 um, 365 um2 by the script
                        (detector.area_um2 366.7 in the sign-off)
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: 94 devices and 8 ports match uniquely
Extraction              Magic, capacitance only, 71.0 fF of capacitors,
                        21.7 fF of it between vdd and vss
Layout fault            tests/faults/crossover_via_shifted.patch moves the
                        via that takes each crossover's met2 jog down to its
                        track right of the centre line 0.3 um off its
                        landing; LVS fails (54 nets in the layout against
                        52 in the schematic, fb joined to devices that are
                        not its own)
======================  ==================================================

2. Wiring against the budget
============================

The wiring of a net is every capacitor of Magic's capacitance-only extraction
that touches the net, to ground and to other nets, so a coupling capacitor
counts on both of its nets. Device junction and gate capacitance stay in the
transistor models and are not counted. The report is printed by ``make wiring``
against the budget of the architecture, section 3. Until the cell was drawn
the schematic carried an estimated load equal to the budget on every net,
and those loads have now left it.

The following table gives each net whose wiring exceeds its budget, with its
twin where it has one (``make wiring`` on this layout, extracted).

==========================  ======  =========  =====================================================
Net (twin)                  Budget  Extracted  Cause
                            (fF)    (fF)
==========================  ======  =========  =====================================================
ref (fb)                    2.5     4.67       five gates in both cores, across the centre, and
                                    (4.74)     the long-test inverter in pair B
up (dn)                     2.5     4.13       output at the outer end of the race core, to Xdn_block
                                    (4.24)     across the centre and to Xlead_raw_set in pair B
up_long (dn_long)           2.5     4.14       latch in pair B to Xlag_b in the other half
                                    (4.24)
clear_pulse                 3.0     3.48       all four latches' clear devices, from pair C
up_long_b (dn_long_b)       1.5     2.60       both latch strips and the output gate
                                    (2.66)
up_sharp (dn_sharp)         1.5     2.44       race core in pair A to the long latch in pair B
lead_raw (lag_raw)          1.5     1.88       latch to the output gate
ref_n (fb_n)                1.0     1.48       column to Xdn_reset_n in the other core
                                    (1.54)
up_b (dn_b)                 1.0     1.55       four gates and three drains on one track
up_pc (dn_pc)               1.0     1.12       five pins on one track
hold_b                      0.8     2.68       column to the hold devices of both cores
clear, clear_d1 to d3,      0.8     0.88 to    inverters on both sides of the kit cell in pair C
clear_late                          1.85
lead_b, lead_raw_b (twins)  0.8     1.04,      latch and gate nets whose pins meet across the gap
                                    0.85
==========================  ======  =========  =====================================================

The other seventeen nets, twins counted, are within budget, and every twin
pair agrees within 4 % (ref_n and fb_n, 1.48 and 1.54 fF). The budget of about 40 fF is exceeded by the four nets
that cross the centre line and by the nets that join two row pairs, each of
which pays a met2 link and li1 across a row. hold_b sits at vdd in
operation, so its excess costs no timing.

The effect of each net on the bench was found on the schematic with lumped
loads at ss_n40C_1v71, before the evaluation stack and output pull-up were
widened. The table below gives the detector bench with one group of nets
(and twins) scaled from its budget and the rest at budget, where the budget
alone gives a dead zone of 11.93 ps and no chart error (scratch runs named
in the first column, ``signoff sim signoff/aegdel.toml detector --samples 0``,
schematic).

===========  =================================  ======  ==========  ======
Run          Nets scaled                        Factor  Dead zone   Chart
                                                        (ps)        errors
===========  =================================  ======  ==========  ======
tol2         every net                          2       15.73       0
tol3         every net                          3       26.30       2
tol4         every net                          4       no figure   -
s_up15       up                                 1.5     14.83       0
s_up2        up                                 2       20.05       0
s_up         up                                 3       no figure   -
s_b2         up_b                               2       14.83       0
s_b          up_b                               3       16.84       0
s_pc         up_pc                              3       6.98        0
s_ref        ref                                3       11.93       0
s_refn       ref_n                              3       11.93       0
s_long       up_sharp, up_long, up_long_b       3       11.93       0
s_latch      lead_raw to lead (latch, gate)     3       12.90       0
s_clear      clear chain, hold, series nodes    3       9.02        0
s_rest2      every net but up and up_b          2       8.12        0
===========  =================================  ======  ==========  ======

Only up and up_b widen the zone. Up must rise far enough within a short
pulse to set the lead latch, and up_b must fall far enough to turn on the
output pull-up. With the drawn wiring on every net, lumped from the
extraction of this layout at the schematic's earlier sizes, the zone at ss
was 16.84 ps (scratch run lB_0, schematic with lumped loads), and the
extraction itself gave 20.0 ps (scratch run xB11, extracted). Up already
carries two gates across the cell, so it can't reach its budget in any
floorplan that keeps the race cores apart. The output pull-up was therefore
widened from 1 to 2 um and the evaluation stack from 3 to 3.5 um.

The evaluation stack can't grow further. The table below gives the
extraction at ss_n40C_1v71, a CI corner, and at the crossing ss_125C_1v71
(slow, hot and at the low supply) for the sizes tried (scratch runs
z_e3_o15, z_e3_o2, z_e35_o15 and z_e35_o2, ``signoff sim
benches/crossings.toml detector``, and for 4 um runs drawn_e4_det_corners
and drawn_e4, all extracted). At 4 um the detector at the hot crossing reported no lag for
any error from -10 to -30 ps (run drawn_e4, crossings), because the
evaluation outruns the reset there. At 3 um the zone at ss_n40C_1v71 comes
within a search step of the limit (15.73 ps in run w3, detector.toml).

=========================  ===============  ===============  =================================
Evaluation, pull-up (um)   Zone at ss (ps)  Zone at ss_125   Chart errors at ss_125
                                            (ps)
=========================  ===============  ===============  =================================
3, 1.5                     14.83            9.89             3 (long and wrapped)
3, 2                       14.83            7.96             4
3.5, 1.5                   11.93            4.04             5 (the primed 20 ps points too)
3.5, 2                     10.93            2.04             5 (the primed 20 ps points too)
4, 1.5                     9.90             no lag decided   -
=========================  ===============  ===============  =================================

These chart errors were read once per run, before the long test took its
own input inverters. With those inverters, and read at the divided clock's
edges, the hot crossing reads every chart point right, with a zone of
2.04 ps (run mend_crossings).

3. Extracted detector
=====================

The following table gives the detector bench on the extracted detector with
schematic receivers and divider (``signoff sim signoff/detector.toml
detector``, one corner a run, runs mend_tt, mend_ss and mend_ff, repeated
to the figure by the detector configuration of the clean-clone run ciM). Each run
is read at three edges of the divided clock with the clear toggled on each,
as the logic reads it. Edges are at the pins.

=============  ==========  ==========  ==========  ======  ======
Corner         Dead zone   Lead edge   Lag edge    Chart   CPU s
                                                   errors
=============  ==========  ==========  ==========  ======  ======
tt_025C_1v80   4.05 ps     +0.01 ps    -7.05 ps    0       525
ss_n40C_1v71   9.91 ps     +2.71 ps    -16.18 ps   0       586
ff_125C_1v89   3.89 ps     -0.06 ps    -7.06 ps    0       512
=============  ==========  ==========  ==========  ======  ======

A run now lasts 33 ns, to the fourth divided edge, where it lasted 6.8 ns
when the bench read once, so a corner takes about eight times the CPU time
of the former bench (61 to 73 CPU s a corner, run drawn_det_corners).

4. Design failures
==================

One row of each polarity
   The first cell placed every device in one NMOS and one PMOS row, 121 um
   by 16.9 um, with 270 fF of wiring. At the schematic's sizes the
   extraction decided nothing within 31 ps at tt and ss. The halves were
   mirrored about a central column and folded into two row pairs.

Channel between the rows
   With two row pairs (31.7 um by 18.0 um) every gate and diffusion still
   dropped on met1 through a channel of nine or ten met2 tracks, and the
   cell carried 127.8 fF with 36 of 44 nets over budget. The channel was
   removed: the NMOS and PMOS rows now face each other 1.2 um apart, gates
   of one net share one poly line and the tracks run over the devices.

Evaluation stack in three fingers
   Folded into fingers, the 3 um evaluation stack split its middle node and
   its clock gate over several columns, which added wiring to up_b and ref.
   Each device of the stack is now one finger.

Race core sized for the budget alone
   At the earlier sizes the compact cell's extraction gave 20.0 ps at ss
   (scratch run xB11), because up and up_b stay over budget. The output
   pull-up and the evaluation stack were widened (section 2).

Evaluation stack at 4 um
   A 4 um stack gave the narrowest zone at the CI corners, but at the hot
   crossing ss_125C_1v71 the extraction reported no lag at all, and wider
   reset stacks did not bring it back (scratch runs z_e4_r13 and z_e4_r15).
   The stack is 3.5 um.

Receivers replaced by kit buffers
   Driven through kit buffers instead of the receivers, the extraction
   misread long and wrapped errors at ff with every driver tried and, with
   slower edges, at tt and ss as well (scratch runs cell_drive_buf2,
   cell_drive_clkbuf4 and cell_drive_clkbuf16, extracted). The reset window
   is the time from an input's rise to the fall of its long-channel reset
   inverter, so it follows the input edge. The detector's bench keeps the
   receivers in front, and its rows in signoff/detector.toml stay open until
   the receivers, the line's first cell and the divider are drawn.
