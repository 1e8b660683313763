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

The following table gives the drawn cell as checked in run lay2_phys
(``signoff run --only drc,lvs,pex signoff/detector.toml``, commit fedcacb).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    123.6 um x 17.4 um, 2145 um2, 80 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely, 86 devices, 7 ports
Extraction              Magic, capacitance only, 281.9 fF of wiring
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

The following table gives the detector bench on the extracted detector with
schematic receivers (``signoff sim signoff/detector.toml detector``, one
corner a run, layout of commit fedcacb).

=============  ==========  ============  ===========  ===========  ======
Corner         Run         Dead zone     Lead edge    Lag edge     CPU s
=============  ==========  ============  ===========  ===========  ======
tt_025C_1v80   lay2_det_tt no figure     none         none         85
ss_n40C_1v71   lay2_det_ss no figure     none         none         96
ff_125C_1v89   lay2_det_ff 6.9 ps        +2.9 ps      -5.9 ps      53
=============  ==========  ============  ===========  ===========  ======

At tt neither decision turns within 31 ps of the symmetric set-up, and the
chart gives no decision at 20 ps either way. At ss every chart point reads
lag. At ff the edges are found, but the chart misreads both wrapped errors
of the leaf set-up (480 ps and -480 ps), so chart_errors is 2. The detector
bench of aegdel.toml, which now simulates the same extraction, gives the tt
result again (run agl_det_tt, 85 CPU s).

A transient of the tt deck at a 20 ps lead (scratch run probe_tt, the deck
of run lay2_det_tt) shows the cause. The reset inverter's pull-up (0.42 um
by 0.5 um) takes about 500 ps to raise ref_n to 1 V through its 8.8 fF of
wiring, so ref_n reaches only 1 V by the next rising edge. The reset window then leaves up_pc at about 1 V, the evaluation never
ends, and up and dn stay high and block each other's precharge. Copies of
the same extraction with its capacitors scaled (scratch runs probe_tt)
decide correctly with all wiring at half its value and fail with only
ref_n and fb_n at 0.3 of it, so the sizes of the race core and the reset
inverters must allow for wiring of this size, and the wiring must come down
too.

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
   8.8 fF but raised ref and up, and the bench still finds no decision at tt.
