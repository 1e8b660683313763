==========================================
Dead zone under mismatch: attempts
==========================================

The specification's limit is 15 ps on the worse side in each of ten
fixed-seed mismatch samples at the typical corner, with no trim. Each attempt
below was run with detector/tt_025C_1v80 and its ten samples (schematic).

1. Attempt 1
============

The first detector balanced the evaluation stacks (3 um) against the reset
stacks (1 um) so that the nominal zone was about 7 ps each side. The ten
samples gave 6.1 to 14.4 ps, all inside the limit, but the decision chart
failed in two samples, so the design was changed before the row could be
taken as met.

2. Attempt 2
============

The long latches were moved to unstretched nodes and the decision latches
made fast, which cleared every chart error. The nominal zone at tt became
6.6 ps (lead) and 5.5 ps (lag), but the ten samples gave 6.2 to 20.2 ps, and
samples 1, 3 and 4 missed the limit (18.4, 15.8 and 20.2 ps). The centre of
the zone moves by up to 12 ps between samples, from the detector's race
devices and the two receivers, so one side passes the limit whenever the
offset exceeds about 9 ps.

A third attempt (longer and wider race devices and reset inverters, and a
narrower nominal zone) has not been made yet.
