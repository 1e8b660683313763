====================
Detector layout
====================

1. Floorplan
============

The detector is drawn by layout/detector.py, a klayout.db script that writes
build/gds/detector.gds (``make gds``). Sizes and nets are read from the
schematic, and devices wider than 1.5 um are folded into fingers. The script
stops if a device of the dn half is not the twin of its up-half partner, net
for net, or if a shared diffusion of the up half has no twin in the dn half.

Two row pairs share one vdd rail and one nwell. Row pair A lies below the
rail and holds the race cores, the lead_raw and lag_raw latches and, in the
central column, the hold inverter and both reset inverters. Row pair B lies
above it and holds the long latches, the output gates and, in the central
column, the clear chain (d1 and d2 left, d3 and d4 right) around the kit's
sky130_fd_sc_hd__xor2_1, which is placed from the kit GDS, flipped so that
its VPWR lies on the vdd rail. In each row pair the NMOS row faces the PMOS
row across a channel of met2 tracks, with a p+ tap strip on the vss rail
outside the NMOS row.

The up half lies left of the centre line and the dn half right of it as its
mirror image. Each half lists its devices from the column outward: the race
core next to the column and the latches and output gates outside it.
Neighbours share diffusion wherever their nets allow (Xup_eval with
Xup_clock, interleaved as two fingers each, Xup_pre with Xup_block,
Xup_reset with Xup_reset_n, Xup_long_set0 with Xup_long_set1, Xlead_a1_n
with Xlead_a2_n, Xlead_b_p with Xlead_a1_p and Xlead_a2_p). An NMOS and a
PMOS device of the same gate (Xname_n and Xname_p) take one pitch, so their
drops line up.

Each gate and each signal diffusion column drops on met1 to its track, and
supply columns reach their rail on li1. A net and its mirrored twin share a
track. The pairs that reach into the other half (ref and fb, ref_n and fb_n,
up and dn in pair A, up_long and dn_long in pair B) swap tracks on the
centre line, the up net stepping over on met1 and its twin on met3, so each
net has the same length on both sides. Nets used in both row pairs climb
between the channels on met3, and the kit cell's pins reach their tracks on
met3. Tracks are packed from the edge of the channel, with a net whose NMOS
drop stands at the place of another net's PMOS drop kept nearer the NMOS
row. If no such order exists, the PMOS rows are moved outward in 50 nm
steps, and the script stops when none clears.

Every port is labelled in the top cell, the signals on met2 and the
supplies on their met1 rails. The two vss rails are joined at both cell
edges on met2.

The following table gives the drawn cell at the schematic's sizes as
checked in run lay2_phys (``signoff run --only drc,lvs,pex
signoff/detector.toml``, on a copy of the schematic without its estimated
wire loads, which the match refuses as ideal elements).

======================  ==============================================
Item                    Result
======================  ==============================================
Size                    31.7 um x 18.0 um, 571 um2, 84 fingers
Tracks                  10 in pair A, 9 in pair B
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: 90 devices and 8 ports match uniquely
Extraction              Magic, capacitance only, 127.8 fF of wiring
======================  ==============================================

With the wire loads in the schematic the match fails, so signoff/detector.toml
reports its LVS as open. A placement fault is kept in
tests/faults/crossover_via_shifted.patch. It moves the via that lands each
crossing up net on its track right of the centre line 0.3 um off the end of
its met1 jog. The match then fails on ref, ref_n, up and up_long, and the
kit's KLayout deck and Magic both report the via without its met1
enclosure (run lay2_fault, ``signoff run --only drc,lvs`` on the schematic
without wire loads).

The following limitation applies to resizing. With the reset inverters'
pull-down at 1 um length (the schematic's present sizes), Xup_eval and
Xup_clock or Xup_reset and Xup_reset_n at twice their width, or Xlead_drive_p
at 2 um, the cell is rebuilt clean in both decks and the match holds
(scratch run lay_sizes). Doubling
Xup_out_p or the precharge pair Xup_pre and Xup_block to two fingers leaves
no track order in pair A for any shift of the PMOS row, and the script
stops with that message.

2. Wiring capacitance
=====================

The wiring of a net is every capacitor of Magic's capacitance-only
extraction that touches the net, to ground and to other nets, so a coupling
capacitor counts on both of its nets. Device junction and gate capacitance
stays in the transistor models and is not counted. The report is printed by
``python3 scripts/net_wiring.py build/extracted/detector.spice``, against the
budget of the architecture, section 3.

The following table gives each twin pair's budget, the schematic's estimated
wire load (Cw) and the extracted wiring (run lay2_phys, extracted layout).

================  ================  ======  ======  =========  =========
Net               Twin              Budget  Cw      Net        Twin
                                    (fF)    (fF)    (fF)       (fF)
================  ================  ======  ======  =========  =========
ref               fb                2.5     2.5     8.37       8.31
up                dn                2.5     2.5     7.43       7.38
up_long           dn_long           2.5     2.5     9.04       9.08
up_sharp          dn_sharp          1.5     1.5     5.65       5.65
up_long_b         dn_long_b         1.5     1.5     6.21       6.21
lead_raw          lag_raw           1.5     1.5     7.95       7.95
ref_n             fb_n              1.0     1.0     6.78       6.66
up_pc             dn_pc             1.0     1.0     4.51       4.51
up_b              dn_b              1.0     1.0     6.46       6.46
up_pre_mid        dn_pre_mid        0.8     0.8     0.14       0.14
up_reset_mid      dn_reset_mid      0.8     0.8     0.16       0.16
up_eval_mid       dn_eval_mid       0.8     0.8     1.52       1.52
up_long_set_mid   dn_long_set_mid   0.8     0.8     0.13       0.13
lead_raw_b        lag_raw_b         0.8     0.8     2.98       2.98
lead_mid          lag_mid           0.8     0.8     2.69       2.70
lead_and          lag_and           0.8     0.8     0.07       0.07
lead_b            lag_b             0.8     0.8     4.08       4.08
lead              lag               0.8     0.8     1.89       1.89
================  ================  ======  ======  =========  =========

Every twin pair agrees within 2 %. The following table gives the nets of the
central column, which have no twin (run lay2_phys, extracted layout).

================  ======  ======  =========
Net               Budget  Cw      Extracted
                  (fF)    (fF)    (fF)
================  ======  ======  =========
clear_pulse       3.0     3.0     13.50
clear             0.8     0.8     3.06
clear_d1          0.8     0.8     3.19
clear_d2          0.8     0.8     3.88
clear_d3          0.8     0.8     3.01
clear_late        0.8     0.8     3.29
hold              0.8     0.8     1.68
hold_b            0.8     0.8     5.06
================  ======  ======  =========

Thirty-six of the 44 nets are over budget, and the cell carries 127.8 fF of
wiring against about 40 fF in the budget. The common cause is the channel.
Every gate and every signal diffusion reaches its net on a met1 drop of up
to 4.6 um (pair A) or 4.1 um (pair B), beside other drops 0.4 um away, so a
net with both NMOS and PMOS pins pays about one channel height a pin
whatever its track. Only the nets that stay in one shared diffusion column
(up_pre_mid, up_reset_mid, up_long_set_mid, lead_and) are within budget.
The nets over budget are explained below, each with its twin.

ref, fb
   Five gates (Xup_pre, both Xup_clock fingers, the reset inverter) and the
   dn half's Xdn_reset, on 10 um of track left of the centre and 6 um right.

up, dn
   The output drains, Xdn_block in the other core and Xlead_raw_set at the
   far edge of the latch, 13 um of track left and 6 um right.

up_long, dn_long
   The latch in pair B to Xlag_b in the other half's output gate, 8.5 um and
   10 um of track across the centre.

up_sharp, dn_sharp
   Four drops in the core, a met3 riser up to pair B and 6 um of track there
   to Xup_long_set0.

up_long_b, dn_long_b
   Both ends of the five-finger latch strip, the two PMOS gates and the
   output gate Xlead_a2, 7 um of track.

lead_raw, lag_raw
   The latch in pair A at the cell edge and the output gates in pair B,
   5 um and 3 um of track joined by a met3 riser.

ref_n, fb_n
   The reset inverter drives Xdn_reset_n in the other core and
   Xup_long_set1 in pair B, 6 um and 5 um of track crossing in pair A and a
   met3 riser.

up_pc, dn_pc
   Five drops (Xup_reset, Xup_block, both Xup_eval gates, Xup_load) on 3 um
   of track.

up_b, dn_b
   Eight drops (both Xup_eval drains, Xup_load and Xup_hold, four gates) on
   7 um of track.

up_eval_mid, dn_eval_mid
   The folded series stack leaves two columns of the middle node, joined
   over the channel.

lead_raw_b, lead_mid, lead_b, lead and their twins
   Local nets of a latch or gate whose NMOS and PMOS pins meet only across
   the channel.

clear_pulse
   All four latches' clear devices, two at the outer edges of pair A, on
   24 um of track in pair A, 16 um in pair B and a riser.

clear, clear_d1, clear_d2, clear_d3, clear_late
   Each inverter's NMOS and PMOS halves meet across channel B, clear_d2
   crosses the kit cell, and clear and clear_late reach its pins on met3.

hold, hold_b
   hold_b runs from the column to the Xup_hold and Xdn_hold gates of both
   cores, 17 um of track, and hold has two gate drops.

The floorplan of the architecture (about 35 by 12 um) is not met. The cell
is 18.0 um high because both channels carry every net of their row pair,
and meeting the budget needs most local nets on li1 or met1 inside the row
pair, with NMOS and PMOS gates on one poly line, so that only the nets
listed in the first table reach a channel.

3. Extracted detector
=====================

The runs of this section are of the earlier one-row layout (121 by 16.7 um,
270 fF of wiring), which held the same devices without the hold inverter.
The detector bench has not been run on the present cell's extraction.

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
