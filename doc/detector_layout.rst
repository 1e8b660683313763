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

The following table gives the drawn cell at the schematic's sizes as
checked in run lay4_phys (``signoff run --only drc,lvs,pex
signoff/detector.toml``, on a copy of the schematic without its four
estimated wire loads, which the match refuses as ideal elements).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    121.0 um x 16.7 um, 2041 um2, 80 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely, 86 devices, 7 ports
Extraction              Magic, capacitance only, 270 fF of wiring
======================  ==============================================

With the wire loads in the schematic the match fails, so signoff/detector.toml
reports its LVS as open. A placement fault is kept in
tests/faults/crossover_via_shifted.patch. It moves the via that returns each
crossing up net to met2 by 0.3 um off its met1 landing, and the match then
fails on ref_n, fb_n and the other crossing nets (runs lay4_fault and
both_fault, ``signoff run --only faults`` on the schematic without wire
loads, with the GDS rebuilt from the patched script by ``make gds``). It is
not yet listed as a fault of the configuration, because the match already
fails without it.

2. Wiring capacitance
=====================

The following table gives the extracted wiring capacitance of each twin
net, ground and coupling summed over every capacitor on the net (run
lay4_phys, extracted layout).

================  =======  ================  =======
Net               fF       Twin              fF
================  =======  ================  =======
ref               16.3     fb                16.3
ref_n             7.7      fb_n              7.7
up_pc             7.2      dn_pc             7.2
up_b              7.5      dn_b              7.5
up                16.8     dn                16.9
up_sharp          8.2      dn_sharp          8.2
up_long           22.0     dn_long           22.0
up_long_b         13.6     dn_long_b         13.6
lead_raw          8.5      lag_raw           8.5
================  =======  ================  =======

Every twin pair agrees within 1 %, and up_pc and dn_pc do not couple to each
other. Each crossing pair runs on adjacent tracks, so the twins of a pair
couple by about 5.2 fF (ref and fb, up and dn), which loads both sides
alike.

The following table compares the schematic's estimated wire loads with the
extracted wiring of the same nets (run lay4_phys).

==========  ================  ===============
Net         Estimated (fF)    Extracted (fF)
==========  ================  ===============
ref         1.0               16.3
fb          1.0               16.3
up          0.5               16.8
dn          0.5               16.9
==========  ================  ===============

The drawn wiring is 15 to 30 times the estimate, and the nets the estimate
leaves out (ref_n, up_pc, up_b and the latches) carry 7 to 22 fF each.

3. Extracted detector
=====================

The following table gives the detector bench on the extracted detector with
schematic receivers (``signoff sim signoff/detector.toml detector``, one
corner a run). The first three runs are of the schematic's sizes. Edges are
at the pins, and the chart column counts misread chart points.

=============  ===========  ==========  ==========  ==========  ======  ======
Corner         Run          Dead zone   Lead edge   Lag edge    Chart   CPU s
=============  ===========  ==========  ==========  ==========  ======  ======
tt_025C_1v80   lay4_det_tt  none        none        none        -       84
ss_n40C_1v71   lay4_det_ss  none        none        none        -       85
ff_125C_1v89   lay4_det_ff  5.9 ps      +5.9 ps     -7.9 ps     2       41
tt_025C_1v80   both_det_tt  2.0 ps      -2.0 ps     -4.1 ps     0       59
ss_n40C_1v71   both_det_ss  9.0 ps      +1.8 ps     -13.1 ps    2       51
ff_125C_1v89   both_det_ff  14.8 ps     +10.8 ps    -18.0 ps    0       70
=============  ===========  ==========  ==========  ==========  ======  ======

At the schematic's sizes no decision turns within 31 ps at tt and ss. A
transient of the tt deck (scratch run probe4_tt) shows the cause. The reset
inverter's pull-up (0.42 um by 0.5 um) takes 550 ps after ref falls to lift
ref_n to 1 V through its 7.7 fF of wiring, so the next reset window leaves
up_pc at about 1 V, and up and dn both stay high and block each other's
precharge.

The runs named both_det are of the devices resized for the wiring, with the
same placement: the reset inverter's pull-up 1 um by 0.15 um, the precharge
pair 2 um wide and the output pull-up 3 um wide. These sizes meet the dead
zone at every corner, and ten mismatch samples at tt gave 6.86 ps in the
widest zone with the decision edges at the pins within -11.50 and +7.76 ps
(lead) and -16.63 and +2.62 ps (lag) at three sigma (scratch run
both_agl_mc). At ss a 325 ps lead reads lag and a -175 ps lag reads lead,
because up is held high through every cycle and blocks the precharge of
dn_pc.

With those sizes in every bench of aegdel.toml (clean-clone run ciE), the
loop bench at ss_n40C_1v71 found no decision at an end of its dead-zone
sweep (+22.0 or -22.1 ps), the standby current read 21.5 uA at tt against
the limit of 20 uA, and the loop's power rose from 3.32 to 3.88 mW at tt.
In standby up_b and dn_b float at 1.31 V and the wider output pull-ups
conduct. A weak keeper on up_b and dn_b (0.42 um by 4 um, gated by the
output) brought the standby current to 18.8 uA (scratch run hold_sby_tt)
but widened the zone to 10.8 ps at tt and moved the lead edge to +26.7 ps
at ss (scratch runs hold_det_tt and hold_det_ss), since it restores the
small discharges of up_b that decide the small errors. The schematic
therefore keeps the sizes that the loop was signed off with, and the drawn
detector is not back in the loop.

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
   lay2_det_ss gave no figure). Shortened to 0.15 um and widened to 1 um,
   with the output and precharge devices widened, it met the zone on the
   extraction but failed in the loop at ss and in standby (section 3), so
   the schematic keeps the 0.42 um by 0.5 um pull-up for now.

Clear pulse chain shortened
   The drawn wiring stretches the clear pulse from 634 ps to 1.41 ns at tt
   (scratch run probe). Inverters of 0.3 um length restore 600 ps, but the
   long latches, which regenerate through 23 fF and 14 fF, then settle in
   the wrong state at every corner, so the chain was left at 0.5 um.
