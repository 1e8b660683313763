====================
Detector layout
====================

1. Floorplan
============

The detector is drawn by layout/detector.py, a klayout.db script that writes
build/gds/detector.gds (``make gds``). The up half lies left of the centre
line and the dn half right of it, drawn as its mirror image, so every device
stands opposite its twin and every twin net has the same shape and length.
Sizes and nets are read from the schematic, and the script stops if a device
of the dn half is not the twin of its up-half partner, net for net. A twin
pair takes the larger finger count and gate length of its two devices, so
the mirror holds even when the two are sized apart.

In each half the NMOS devices sit in a row along the bottom, inside a p+ tap
ring on the vss rail, and the PMOS devices in a row along the top, in an
nwell with an n+ tap ring on the vdd rail. Nets run on met2 tracks between
the rows and drop to the devices on met1. The lead output and its raw latch
lie at the outer edge, then the race core, and the long latch, the reset
inverter and the reset device it drives lie beside the centre line, so that
ref_n and fb_n stay short. The clear pulse chain and the kit's xor2_1 sit on
the centre line, d1 and d2 left of the kit cell and d3 and d4 in the mirrored
places right of it.

Four pairs of twins reach into the other half (ref and fb, ref_n and fb_n,
up and dn, up_long and dn_long). Each pair holds two tracks and the two nets
swap tracks under the kit cell, the up net stepping across on met1 and its
twin on met3, so each net has the same track length on both sides. The kit
cell's A pin drops to its track on met2 and its B and X pins on met3. Every
port is labelled in the top cell, the signals on met2 and the supplies on
their met1 rails.

The following table gives the drawn cell as checked in run x2_phys
(``signoff run --only drc,lvs,pex signoff/detector.toml``, commit 0ab3e68).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    127.3 um x 17.7 um, 2274 um2, 82 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely, 93 devices, 7 ports
Extraction              Magic, capacitance only, 298.1 fF of wiring
======================  ==============================================

A placement fault is kept in tests/faults/crossover_via_shifted.patch. It
moves the via that returns each crossing up net to met2 by 0.3 um off its
met1 landing, and the match then fails on ref_n, fb_n and the other
crossing nets (run lay_fault, ``signoff run --only faults``, with the GDS
rebuilt from the patched script by ``make gds``).

2. Wiring capacitance
=====================

The following table gives the extracted wiring capacitance of each twin
net, ground and coupling summed over every capacitor on the net (run
lay2_phys, extracted layout).

================  =======  ================  =======
Net               fF       Twin              fF
================  =======  ================  =======
ref               17.8     fb                17.8
ref_n             8.8      fb_n              8.8
up_pc             8.3      dn_pc             8.3
up_b              9.0      dn_b              9.0
up                18.6     dn                18.6
up_sharp          8.7      dn_sharp          8.7
up_long           24.3     dn_long           24.2
up_long_b         15.0     dn_long_b         15.0
lead_raw          10.0     lag_raw           10.0
lead_b            5.7      lag_b             5.7
up_eval_mid       4.1      dn_eval_mid       4.1
up_reset_mid      5.0      dn_reset_mid      5.0
================  =======  ================  =======

Every twin pair agrees within 0.2 %, and up_pc and dn_pc no longer couple
to each other. Each crossing pair runs on adjacent tracks, so the twins of
a pair couple by 5.5 fF (ref and fb, up and dn), which loads both sides
alike.

The schematic carried four estimated wire loads until the extraction came
back into the benches. The following table compares them with the extracted
wiring of the same nets (run lay2_phys).

==========  ================  ===============
Net         Estimated (fF)    Extracted (fF)
==========  ================  ===============
ref         1.0               17.8
fb          1.0               17.8
up          0.5               18.6
dn          0.5               18.6
==========  ================  ===============

3. Extracted detector
=====================

The devices that charge the longest nets are sized for the drawn wiring.
The reset inverter's pull-up is 1 um by 0.15 um, so ref_n and fb_n return
to the rail within the low half-period, while its long pull-down still sets
the reset window. The precharge pair is 2 um wide, so up_pc and dn_pc are
precharged through their wiring at ss, and the output pull-up is 3 um wide,
so a short pulse still charges the 19 fF of up and dn. The weak pull-down of
the output keeps its slowed fall.

The following table gives the detector bench on the extracted detector with
schematic receivers (``signoff sim signoff/detector.toml detector``, one
corner a run, layout of commit 0ab3e68). Edges are at the pins.

=============  ==========  ==========  ==========  ==========  ======  ======
Corner         Run         Dead zone   Lead edge   Lag edge    Chart   CPU s
=============  ==========  ==========  ==========  ==========  ======  ======
tt_025C_1v80   x2_det_tt   1.0 ps      -3.1 ps     -4.1 ps     1       59
ss_n40C_1v71   x2_det_ss   11.9 ps     -2.1 ps     -18.2 ps    3       42
ff_125C_1v89   x2_det_ff   13.8 ps     +9.8 ps     -18.0 ps    0       53
=============  ==========  ==========  ==========  ==========  ======  ======

The chart column counts misread chart points. At tt the leaf set-up at
-175 ps gives no decision. At ss both wrapped errors read lag and the 325 ps
and -175 ps points give no decision. A transient at a 325 ps lead at ss
(scratch run probe, schematic with the extracted capacitors) shows up held
high through every cycle, so it blocks the precharge of dn_pc and the long
latch sets slowly. The large-error chart is still to be mended at ss.

With the precharge pair at 1.68 um the chart was clean at tt and ff, but the
zone was 17.9 ps at ss (x1_det_tt 4.9 ps, x1_det_ss 17.9 ps with three chart
errors, x1_det_ff 10.8 ps, layout of commit 5242f5e). Wider precharge
devices speed the lagging side's evaluation too, so at ff both outputs are
set over a wider band of small errors. At 2.5 um (scratch run probe,
schematic with the extracted capacitors) both outputs were set at 8 ps of
error at ff.

The mismatch samples of aegdel.toml run the same extraction at tt (run
x2_agl_mc, ten samples, 609 CPU s in all). The widest zone is 8.85 ps, and
the decision edges at the pins stay within -12.2 ps and +8.7 ps (lead) and
-11.9 ps and +0.8 ps (lag) at three sigma.

4. Design failures
==================

Poly contact to the tap ring
   Magic reported licon.9 and psdm.5a, because a poly contact must stand
   0.235 um from P diffusion, the p+ tap ring included. The gate contacts
   were moved 0.33 um from the diffusion, with 0.45 um more before the ring.

Shared channel for both halves
   Routing every net in one channel over the whole cell gave the twins
   unequal and large wiring loads (ref_n 23.6 fF against 7.1 fF on fb_n,
   4.5 fF from up_pc to dn_pc), so the extracted detector lost its symmetry.
   The halves are now mirrored about the centre line.

Kit cell's nets in the wrong track order
   The first mirrored layout matched in LVS with clear and clear_late as one
   net, because the A pin's met2 drop crossed the clear_late track. The
   kit cell's nets now take their tracks in a fixed order with clear on top,
   and no other track runs above it under the cell.

Reset inverter far from the centre line
   With the long latch outside the race core, ref_n and fb_n carried
   12.9 fF each and the bench found no decision at tt (run lay_det_tt) or ss
   (run lay_det_ss). The long latch, the reset inverter and the reset device
   it drives were moved beside the centre line, which brought ref_n to
   8.8 fF but raised ref and up, and the bench still found no decision at tt.

Reset inverter too weak for its wiring
   With the 0.42 um by 0.5 um pull-up the reset inverter raised ref_n to
   only 1 V through 8.8 fF before the next edge, the reset window left up_pc
   at about 1 V, and up and dn blocked each other (runs lay2_det_tt and
   lay2_det_ss gave no figure). The pull-up was shortened to 0.15 um and
   widened to 1 um, and the output and precharge devices were widened.

Clear pulse chain shortened
   The drawn wiring stretches the clear pulse from 634 ps to 1.41 ns at tt
   (scratch run probe). Inverters of 0.3 um length restore 600 ps, but the
   long latches, which regenerate through 23 fF and 14 fF, then settle in
   the wrong state at every corner, so the chain was left at 0.5 um.
