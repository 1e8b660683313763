====================
Detector layout
====================

1. Floorplan
============

The detector is drawn by layout/detector.py, a klayout.db script that writes
build/gds/detector.gds. The NMOS devices sit in one row along the bottom,
inside a p+ tap ring on the vss rail, and the PMOS devices in one row along
the top, in an nwell with an n+ tap ring on the vdd rail. Nets run on met2
tracks in the channel between the rows, packed by a left-edge assignment, and
drop to the devices on met1. Each ref-side device and its fb-side twin are
placed side by side (A B), and where half the width is at least 0.42 um they
are split into two fingers placed A B B A. The kit's xor2_1 is read from the
kit's GDS and placed at the right end. Every port is labelled on met1 in the
top cell.

The following table gives the drawn cell as checked in run det_phys
(`signoff run signoff/detector.toml --only drc,lvs,pex`, on a copy of the
schematic without its four estimated wire loads).

======================  ==========================================
Item                    Result
======================  ==========================================
Size                    155.2 um x 13.4 um, 2094 um2, 94 fingers
DRC                     zero errors in the kit's KLayout deck and in Magic
LVS                     netgen: circuits match uniquely
Extraction              Magic, capacitance only
======================  ==========================================

2. Wiring capacitance
=====================

The schematic estimated 1.0 fF on ref and fb and 0.5 fF on up and dn. The
following table gives the extracted wiring capacitance of a few nets, ground
and coupling together (run det_phys, extracted layout).

==========  =======  ==========  =======
Net         fF       Twin        fF
==========  =======  ==========  =======
ref         16.0     fb          12.8
up          20.0     dn          24.8
up_pc       18.9     dn_pc       17.0
up_b        18.9     dn_b        16.0
ref_n       23.6     fb_n        7.1
up_sharp    6.5      dn_sharp    22.5
==========  =======  ==========  =======

The channel's long parallel tracks load every net 15 to 40 times its
estimate, and the twins differ by up to 16 fF, with 4.5 fF of coupling from
up_pc to dn_pc. On this extraction the detector bench finds no dead zone at
any corner (runs ext_det_tt, ext_det_ss and ext_det_ff, signoff sim of
detector.toml, extracted detector with schematic receivers): at tt the lead
edge lies at +24.2 ps in the symmetric set-up, and no lag decision comes down
to -31 ps. A track pitch of 1.2 um in place of 0.4 um (run ext2_det_tt)
moved the lead edge to -17.9 ps and found no lag edge either. The extraction
is therefore not back in the loop, and every bench of the IP still simulates
the schematic with its estimated loads.

3. Design failures
==================

Poly contact to the tap ring
   Magic reported licon.9 and psdm.5a, because a poly contact must stand
   0.235 um from P diffusion, the p+ tap ring included. The gate contacts
   were moved 0.33 um from the diffusion, with 0.45 um more before the ring.

Shared channel for both halves
   Routing every net in one channel over the whole cell gave the twins
   unequal and large wiring loads, so the extracted detector lost its
   symmetry and its dead zone. The fix is a floorplan with the up half and
   the dn half mirrored about the centre line, each with its own short
   tracks, and the reset inverters and latches placed beside the node they
   drive. It is not drawn yet.
