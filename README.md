# Aegdel

Aegdel is a digital delay-locked loop IP on SKY130 at 1.8 V. It deskews the fabric clock of a
network-on-chip switch against the switch's own clock tree for any input from 400 to 800 MHz. The
loop compares the input clock with the tree's returning clock and settles where the total delay is
a whole number of periods. Its phase detector is the precharge type with an isolated reset and
slowed output falls, which shrink the dead zone (A Design of Phase-Frequency Detector for Low Jitter
and Fast Locking Time of PLL, 2.1.1). A standby state gates the line and holds the codes.

## 1. Block diagram

The forward path runs from clk_in through the line to clk_out, and the tree's leaf returns as clk_fb.

```
            +------------+   +--------------+   +------------+   +------------+   +----------+
 clk_in --->| clock gate |-->| coarse line  |-->| tap select |-->| fine stage |-->| output   |--> clk_out
            | (receiver) |   | 64 NAND cells|   | even/odd   |   | 32 MOS caps|   | buffer   |      |
            +------------+   +--------------+   | trees, 2:1 |   +------------+   +----------+      |
               |     |                           +------------+         ^                          |
               |     v                                 ^                |              clock tree  |
               |  +---------+                          |                |        (four clkbuf_16)  |
               |  | divider |--> clk_div --+           |                |                          |
               |  | TSPC /8 |              v           |                |                          |
               |  +---------+        +-----------+ even, odd,           |                          |
               |                     |  logic    |---use_odd------------+--- fine                  |
               v                     | (SV, on   |                                               |
            +----------+  lead, lag  |  clk_div) |                                               |
            | detector |------------>|           |<-- registers, stby_req                        |
            +----------+             +-----------+                                               |
               ^                          |  pd_clear                                            |
               +--------------------------+                                                      |
               |                                                                                 |
            +------------+                                                                       |
 clk_fb --->| clock gate |<----------------------------------------------------------------------+
            | (always on)|
            +------------+
```

## 2. Results

The table below gives the specification's rows as measured on the present design. "Schematic"
figures come from the transistor schematics with junction areas and estimated wire loads; no block
is drawn yet. "Model" figures come from the real-number model with its parameters from block runs of
the schematics at the same corner. A run named `ci3:BENCH` is the bench inside `signoff run
signoff/aegdel.toml` at every corner in a clean-clone .ci/run of commit 1fb211e, which ended SIGNOFF
OPEN with every fault caught (57 minutes on 8 cores). Other runs named in the design notes are
`signoff sim` runs of one bench at one corner in a scratch copy.

| Row (the specification's limit) | Figure | Worst of the corners | Run | From |
|---|---|---|---|---|
| Line range, at least 2.5 ns | line.range_ns | 5.69 ns at ff | ci3:line | schematic |
| Fine range over the largest coarse step, at least 1.0 | line.fine_overlap | 1.322 at ss | ci3:line | schematic |
| Fine step, at most 15 ps | line.fine_step_ps | 6.45 ps at ss | ci3:line | schematic |
| Fine steps the wrong way, none (own row) | line.fine_wrong_steps | 0 | ci3:line | schematic |
| Period error across a handoff, at most one fine step (own row) | line_handoff.handoff_error_steps | 1.41 steps at ss (0.56 at tt, 0.44 at ff) | ci3:line_handoff | schematic, missed at ss |
| The same with the code launch swept across one period, at ss (own row) | line_handoff_sweep.handoff_sweep_error_steps | 1.57 steps | ci3:line_handoff_sweep | schematic, missed |
| Dead zone, at most 15 ps | detector.dead_zone_ps | 8.0 ps at ss | ci3:detector | schematic |
| Dead zone under mismatch, at most 15 ps | detector.dead_zone_ps | 14.9 ps in sample 9 | ci3:detector, 10 samples at tt | schematic |
| Lead decision edge at the pins under mismatch, within 25 ps at three sigma | detector.pin_lead_ps | -19.8 ps | ci3:detector, 10 samples at tt | schematic |
| Lag decision edge at the pins under mismatch, within 25 ps at three sigma | detector.pin_lag_ps | -30.4 ps | ci3:detector, 10 samples at tt | schematic, missed |
| Divide ratio 8 at 400 and 800 MHz | divider.ratio | 8.000 | ci3:divider | schematic |
| Lock at the typical corner and at every corner | loop.locked | 1 at every corner | ci3:loop | schematic, two runs |
| Static phase error, at most 25 ps | loop.static_phase_error_ps | 16.3 ps at ss (9.6 at tt, 1.6 at ff) | ci3:loop | schematic |
| Power at 800 MHz, at most 8 mW | loop.power_mw | 3.22 mW at tt (3.02 at ss, 4.12 at ff) | ci3:loop | schematic |
| Model against transistors on a phase step, within 20 % | loop.model_error_pct | 34.7 % at ss (16.7 at tt, 15.0 at ff) | ci3:loop | model and schematic, missed at ss |
| Relock after wake with 40 C of drift, at most 1 us | model.relock_ns | 820 ns at ff (640 at tt, 800 at ss) | ci3:model | model |
| Cold lock at 400 MHz, at most 20 us | model.cold_lock_400_us | 2.25 us at ss (2.15 at tt, 1.95 at ff) | ci3:model | model |
| Cold lock at 800 MHz, at most 20 us | model.cold_lock_800_us | 2.18 us at ss (1.09 at tt, 0.98 at ff) | ci3:model | model |
| Standby current, at most 20 uA | standby.current_ua | 13.2 uA | ci3:standby | schematic |
| Logic bench failures, none | logic.failed_cases | 0 of 51 cases | ci3:logic | RTL around the model |
| Unknown outputs after reset, none | logic.unknown_outputs | 0 | ci3:logic | RTL |
| Logic flow slack, routing, logic power | flow.* | not built | none | pending |
| Random jitter, at most 3 ps (stretch) | jitter.rj_ps | not built | none | pending |

The loop bench makes two runs at each corner, as the specification allows where a whole closed
loop on transistors would take over 30 minutes. Open-loop transients of the whole transistor path
come first: one finds the lock tap, one measures the phase at the pins against the fine code at
that tap and its neighbour, and one times exactly the codes that the settling run's phase step will
visit. Beside them, one sweep measures both edges of the dead zone at the pins. The settling run
keeps the receivers, the detector and the tree on transistors, models the forward line (its delay
at the visited codes taken from the open-loop phases alone) and the divider (counting on clk_gated
with the delay the block run measures), and runs the real logic in d_cosim. It starts on the wider
side of the dead zone, 2.75 fine steps beyond its edge by the measured phases (the tree trimmed by
under one fine step to place it), with K from the two measured taps, and ends once the lock flag
has held for one vote window. The check run puts every block on transistors at two static codes
placed two fine steps beyond each measured edge, and shows that every edge passes, that clk_div is
one eighth of the input and that each decision is the one its measured error calls for. The static
phase error is the larger of the settling run's error at the pins over its last window and the
wider edge of the dead zone at the pins, because the loop can rest anywhere inside the zone whatever
the tree delay. The real-number model then runs the settling run's phase step, and model_error_pct
is the larger of its errors in the time of the third code move and in the phase change at the pins
up to it. Every deck whose phases pass into another run runs at the time step where halving it
moves its figure by under 0.5 ps (2.5 ps for the whole forward path, design notes section 4.2).
Every run is a plain ngspice deck in benches/ with only kit files, codes, times and file names
filled in. `make loop-whole` runs the whole IP on transistors in closed loop from the settling
run's preset, outside CI. The lock transient of the settling run at tt is doc/lock_transient.png
(made by `make plots`).

The loop runs listed below are those of ci3:loop (schematic; settling run with the line and divider
modelled, check run on transistors alone); scratch runs loop_tt, loop_ss and loop_ff of the same
design gave the same figures.

| Run | Edges at the pins | Settling run | Static phase error | Check codes (error at the pins) | locked | Power |
|---|---|---|---|---|---|---|
| ci3:loop/tt_025C_1v80 | +3.3, -9.6 ps | tap 14, ends at fine 22, K 19, 784 ns | 9.6 ps | tap 15 fine 0 (-21.4 ps, lag), tap 15 fine 7 (+18.0 ps, lead) | 1 | 3.22 mW |
| ci3:loop/ss_n40C_1v71 | +2.1, -17.0 ps | tap 5, ends at fine 21, K 24, 784 ns | 16.3 ps | tap 5 fine 19 (-29.3 ps, lag), tap 5 fine 27 (+14.1 ps, lead) | 1 | 3.02 mW |
| ci3:loop/ff_125C_1v89 | -1.1, -4.3 ps | tap 7, ends at fine 19, K 18, 814 ns | 1.6 ps | tap 7 fine 16 (-17.1 ps, lag), tap 8 fine 4 (+10.1 ps, lead) | 1 | 4.12 mW |

Rows not met, and parts of the specification not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## 3. Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to
the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list. ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys with
read_slang and the SKY130 kit under $PDK_ROOT are also needed. Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make loop` | closed-loop bench at tt_025C_1v80 (the settling run and the transistor check run) |
| `make test` | lint, unit tests, logic bench, then `signoff run signoff/aegdel.toml`, as CI does |
| `make sim BENCH=line CORNER=ss_n40C_1v71` | one bench at one corner |
| `make plots` | doc/lock_transient.png from the last `make loop` |
| `make crossings` | the block benches once at the range crossings, outside CI (doc/crossings.rst) |
| `make convergence` | the time-step convergence decks at one corner, outside CI (design notes, section 4.2) |
| `make loop-whole` | the whole IP on transistors in closed loop from the last `make loop`'s preset, outside CI (hours of CPU) |

.ci/run installs the Python packages, checks that the tools are present, prints signoff/pending and
calls `make test`.

## 4. Documents

The datasheet is doc/datasheet.rst, the design notes with every failure and its fix are
doc/design_notes.rst, the plan review is doc/design_review.rst, and the runs at the range
crossings are doc/crossings.rst.
