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
ref_n and fb_n stay short. The clear pulse chain sits in the rows on the
centre line, d1 and d2 left of it and d3 and d4 in the mirrored places
right of it.

The kit's xor2_1 and a tapvpwrvgnd_1 stand above the p ring on the centre
line, flipped so that their VPWR rail faces the ring and strapped to it in
met1. Their implants must clear the ring's n+ tap, so the kit cell stands
3.05 um above the ring. Its VGND reaches the vss rail through a met3 strap
left of the crossovers. The A pin drops to its track on met2 and the B and
X pins on met3, so the channel between the rows holds tracks alone.

Four pairs of twins reach into the other half (ref and fb, ref_n and fb_n,
up and dn, up_long and dn_long). Each pair holds two tracks, and the two
nets swap tracks on the centre line, the up net stepping across on met1 and
its twin on met3, so each net has the same track length on both sides.
Every port is labelled in the top cell, the signals on met2 and the
supplies on their met1 rails.

The following table gives the drawn cell as checked in run lay4_phys
(``signoff run --only drc,lvs,pex signoff/detector.toml``, commit 0b57abc).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    121.0 um x 16.7 um, 2041 um2, 80 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely, 86 devices, 7 ports
Extraction              Magic, capacitance only, 270 fF of wiring
======================  ==============================================

A placement fault is kept in tests/faults/crossover_via_shifted.patch. It
moves the via that returns each crossing up net to met2 by 0.3 um off its
met1 landing, and the match then fails on ref_n, fb_n and the other
crossing nets (run lay4_fault, ``signoff run --only faults``, with the GDS
rebuilt from the patched script by ``make gds``).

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
lead_b            4.8      lag_b             4.8
up_eval_mid       4.1      dn_eval_mid       4.1
up_reset_mid      5.0      dn_reset_mid      5.0
================  =======  ================  =======

Every twin pair agrees within 0.2 %, and up_pc and dn_pc no longer couple
to each other. Each crossing pair runs on adjacent tracks, so the twins of
a pair couple by 5.2 fF (ref and fb) and 5.3 fF (up and dn), which loads
both sides alike.

The schematic carried four estimated wire loads until the extraction came
back into the benches. The following table compares them with the extracted
wiring of the same nets (run lay4_phys).

==========  ================  ===============
Net         Estimated (fF)    Extracted (fF)
==========  ================  ===============
ref         1.0               16.3
fb          1.0               16.3
up          0.5               16.8
dn          0.5               16.9
==========  ================  ===============

3. Extracted detector
=====================

The following table gives the detector bench on the extracted detector with
schematic receivers (``signoff sim signoff/detector.toml detector``, one
corner a run, layout of commit 0b57abc).

=============  ============  ============  ===========  ===========  ======
Corner         Run           Dead zone     Lead edge    Lag edge     CPU s
=============  ============  ============  ===========  ===========  ======
tt_025C_1v80   lay4_det_tt   no figure     none         none         84
ss_n40C_1v71   lay4_det_ss   no figure     none         none         85
ff_125C_1v89   lay4_det_ff   5.9 ps        +5.9 ps      -7.9 ps      41
=============  ============  ============  ===========  ===========  ======

At tt neither decision turns within 31 ps of the symmetric set-up, and the
chart gives no decision at 20 ps either way. At ss every chart point reads
lag. At ff the edges are found, but the chart misreads both wrapped errors
of the leaf set-up (480 ps and -480 ps), so chart_errors is 2. The detector
bench of aegdel.toml, which now simulates the same extraction, gives the tt
result again (run agl4_det_tt, 83 CPU s).

A transient of the tt deck at a 20 ps lead (scratch run probe4_tt, the deck
of run lay4_det_tt) shows the cause. The reset inverter's pull-up (0.42 um
by 0.5 um) takes 550 ps after ref falls to raise ref_n to 1 V through its
7.7 fF of wiring, so ref_n is near 1 V at the next rising edge. The reset
window then leaves up_pc at about 1 V, the evaluation never ends, and up
and dn stay high and block each other's precharge. Copies of the same
extraction with every capacitor scaled to 0.7 or 0.5 of its value decide
correctly at 20 ps (scratch runs probe4_tt), so the wiring is about a third
too heavy for the present sizes. The race core and the reset inverters must
be sized for wiring of this order, because the floorplan leaves little more
to gain.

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
   8.8 fF but raised ref and up, and the bench still found no decision at tt
   (run lay2_det_tt).

Kit cell in the channel
   With the xor2_1 placed between the rows, the channel grew by 3.6 um and
   every PMOS drop with it (up_pc 8.3 fF, up_b 9.0 fF). The kit cell was
   moved above the p ring and the clear chain closed in on the crossovers,
   which brought up_pc to 7.2 fF and up_b to 7.5 fF, and the bench still
   finds no decision at tt (run lay4_det_tt).

Twin tracks apart
   Each crossing pair was given a free track between its two nets (run
   lay5_phys). The coupling from ref to fb fell from 5.2 to 1.3 fF, but the
   channel grew by four tracks, which raised up_pc to 7.6 fF and up_b to
   8.5 fF and the cell to 2244 um2. The pairs were put back on adjacent
   tracks.
