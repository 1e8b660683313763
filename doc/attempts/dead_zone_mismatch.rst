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

3. Attempt 3
============

A threshold shift of one device at a time showed that the two receivers, not
the detector, set the zone's centre (design notes, section 3.2.1). The four
receiver devices that switch on the rising edge (rx_n, rx2_p, gate_n1 and
out_p) were doubled in width, with gate_n2 to match gate_n1, and the rest of
the receiver kept its size. The ten samples (run mend1_mc, 410 CPU s with
the nominal run) gave 5.9 to 10.4 ps, and the pin edges reached 13.6 and
-13.6 ps at three sigma. The nominal run at tt then had two chart errors:
set-up b decided the wrong side at +480 and -480 ps. The falling path was
left at its old size while its load grew, which moves the receiver's high
phase, and the wrap test compares each pulse with its own input's high
phase. The high phase was not measured, so this cause is inferred from the
fix below.

4. Attempt 4
============

The whole receiver was doubled in width instead (both inverters, the gate
and its output stage, with the flops unchanged), so its two edges keep their
ratio. The detector rows held with no chart error at the three corners
(widest sample 10.40 ps, lead and lag edges 12.52 and -17.43 ps at three
sigma, runs mend2_corners and mend2_mc, schematic, 373 CPU s for the ten
samples and the nominal run). The standby current at tt then read 20.55 uA
against its limit of 20 uA (run mend2_sby_tt, 77 CPU s). In standby clk_in
keeps running, so every femtofarad that the input receiver switches costs
about 1.4 uA at 800 MHz, and the doubled first inverter added its own drain
and crossover current as well.

5. Attempt 5
============

The first inverter went back to its old strength with a longer nfet
(nfet_01v8_lvt 1.3/0.3 um against pfet 1.5/0.15 um), which keeps its trip
point, quadruples the nfet's area and leaves the pfet's drain off rx_b. The
rest of the receiver stays doubled as in attempt 4. All rows hold
(schematic). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
     - CPU s
   * - dead_zone_ps at tt_025C_1v80 and ss_n40C_1v71
     - 6.95 and 8.11
     - candG_corners
     - 39 and 45
   * - dead_zone_ps at ff_125C_1v89
     - 3.84
     - mend3_ff
     - 47
   * - Widest zone of ten samples at tt
     - 10.39 ps (sample 9)
     - mend3_mc
     - 389 with the nominal run
   * - Lead edge at the pins, mean and three sigma
     - 1.97 ps, -6.56 to 10.49 ps
     - mend3_mc
     - the same
   * - Lag edge at the pins, mean and three sigma
     - -11.75 ps, -18.56 to -4.95 ps
     - mend3_mc
     - the same
   * - Standby current at tt
     - 19.00 uA
     - candG_sby_tt
     - 64
