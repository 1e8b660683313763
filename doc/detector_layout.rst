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

The following table gives the drawn cell as checked in run both_phys
(``signoff run --only drc,lvs,pex signoff/detector.toml``, the resized
devices of the schematic drawn by the final placement).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    124.7 um x 17.7 um, 2227 um2, 82 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely, 86 devices, 7 ports
Extraction              Magic, capacitance only, 293.3 fF of wiring
======================  ==============================================

A placement fault is kept in tests/faults/crossover_via_shifted.patch. It
moves the via that returns each crossing up net to met2 by 0.3 um off its
met1 landing, and the match then fails on ref_n, fb_n and the other
crossing nets (runs lay4_fault and both_fault, ``signoff run --only
faults``, with the GDS rebuilt from the patched script by ``make gds``).

2. Wiring capacitance
=====================

The following table gives the extracted wiring capacitance of each twin
net, ground and coupling summed over every capacitor on the net (run
both_phys, extracted layout).

================  =======  ================  =======
Net               fF       Twin              fF
================  =======  ================  =======
ref               16.3     fb                16.3
ref_n             7.8      fb_n              7.8
up_pc             7.4      dn_pc             7.4
up_b              9.0      dn_b              9.0
up                18.4     dn                18.4
up_sharp          8.2      dn_sharp          8.2
up_long           22.3     dn_long           22.3
up_long_b         13.8     dn_long_b         13.8
lead_raw          8.4      lag_raw           8.4
lead_b            4.7      lag_b             4.7
up_eval_mid       4.1      dn_eval_mid       4.1
up_reset_mid      5.0      dn_reset_mid      5.0
================  =======  ================  =======

Every twin pair agrees within 0.2 %, and up_pc and dn_pc no longer couple
to each other. Each crossing pair runs on adjacent tracks, so the twins of
a pair couple by 5.5 fF (ref and fb, up and dn), which loads both sides
alike.

The schematic carried four estimated wire loads until the extraction came
back into the benches. The following table compares them with the extracted
wiring of the same nets (run both_phys).

==========  ================  ===============
Net         Estimated (fF)    Extracted (fF)
==========  ================  ===============
ref         1.0               16.3
fb          1.0               16.3
up          0.5               18.4
dn          0.5               18.4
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
corner a run, the final placement with the resized devices, the same netlist
as run both_phys). Edges are at the pins.

=============  ===========  ==========  ==========  ==========  ======  ======
Corner         Run          Dead zone   Lead edge   Lag edge    Chart   CPU s
=============  ===========  ==========  ==========  ==========  ======  ======
tt_025C_1v80   both_det_tt  2.0 ps      -2.0 ps     -4.1 ps     0       59
ss_n40C_1v71   both_det_ss  9.0 ps      +1.8 ps     -13.1 ps    2       51
ff_125C_1v89   both_det_ff  14.8 ps     +10.8 ps    -18.0 ps    0       70
=============  ===========  ==========  ==========  ==========  ======  ======

The chart column counts misread chart points. At ss the 325 ps lead of the
symmetric set-up reads lag and the -175 ps lag of the leaf set-up reads
lead, while the wrapped errors of 480 and -480 ps read right. The same
sizes drawn with the earlier placement (layout of commit 0ab3e68, before the
clear chain moved in beside the crossovers) gave 1.0, 11.9 and 13.8 ps
with one misread point at tt and three at ss (runs x2_det_tt, x2_det_ss and
x2_det_ff). A transient at a 325 ps lead at ss (scratch run probe, schematic
with the extracted capacitors) shows up held high through every cycle, so it
blocks the precharge of dn_pc and the long latch sets slowly. The
large-error chart at ss is not mended, and ff keeps 0.2 ps of margin to the
limit of 15 ps.

With the precharge pair at 1.68 um the chart was clean at tt and ff, but the
zone was 17.9 ps at ss (x1_det_tt 4.9 ps, x1_det_ss 17.9 ps with three chart
errors, x1_det_ff 10.8 ps, layout of commit 5242f5e). Wider precharge
devices speed the lagging side's evaluation too, so at ff both outputs are
set over a wider band of small errors. At 2.5 um (scratch run probe,
schematic with the extracted capacitors) both outputs were set at 8 ps of
error at ff.

The mismatch samples of aegdel.toml run the same extraction at tt (run
both_agl_mc, ten samples, 45 to 62 CPU s a sample). The widest zone is
6.86 ps (sample 3), and the decision edges at the pins stay within
-11.50 ps and +7.76 ps (lead) and -16.63 ps and +2.62 ps (lag) at three
sigma. The earlier placement gave 8.85 ps, -12.2 to +8.7 ps and -11.9 to
+0.8 ps (run x2_agl_mc).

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
