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
figures come from the transistor schematics with junction areas and estimated wire loads, and with
the kit cells inside the tap select and the fine stage taken from the kit's layout, extracted (C
only). "Extracted" figures come from a drawn layout: the detector is drawn by layout/detector.py,
and every bench that holds it, in aegdel.toml and in signoff/detector.toml, simulates its
extraction; its own figures are also in doc/detector_layout.rst. "Model" figures come from the real-number model with
its parameters from block runs of the schematics at the same corner. The loop bench's settling run
keeps the receivers, the detector and the tree on transistors and models the forward line and the
divider from transistor runs at the corner, so its figures are "schematic, line and divider
modelled". A run named `ciM:BENCH` is the bench inside `signoff run signoff/aegdel.toml` at every
corner in the clean-clone .ci/run of commit bb8f941 on an 8-core machine with nothing else
running; `ciL:BENCH` and `ciB:BENCH` are the same in the clean-clone runs of commits 31e21ba and
6e08f87. Other runs named in the
design notes are `signoff sim` runs of one bench at one corner in a scratch copy.

| Row (the specification's limit) | Figure | Worst of the corners | Run | From |
|---|---|---|---|---|
| Line range, at least 2.5 ns | line.range_ns | 5.57 ns at ff (6.64 at tt, 8.61 at ss), from the 12.5 and 6.25 ps runs extrapolated | ciM:line | schematic |
| Fine range over the largest coarse step, at least 1.0 | line.fine_overlap | 1.332 at ss (1.670 at tt, 1.822 at ff) | ciM:line | schematic |
| Fine step, at most 15 ps | line.fine_step_ps | 6.4 ps at ss (5.9 at tt, 5.5 at ff), at the line bench's 12.5 ps step | ciM:line | schematic |
| Fine steps the wrong way, none (own row) | line.fine_wrong_steps | 0 | ciM:line | schematic |
| Capture ahead of the retiming edge that uses it, at least 300 ps (own row) | line.capture_lead_ps | 858.8 ps at ss (976.0 at tt, 1040.6 at ff) | ciM:line | schematic |
| Peak of the gated register clocks, at least 95 % of the supply (own row) | line.register_clock_peak_pct | 102.0 % at ff (102.6 at tt, 103.3 at ss) | ciM:line | schematic |
| First edge after a fine change against its settled delay, at most one fine step (own row) | fine_first_edge.first_edge_error_steps | 0.354 steps at ss (0.016 at ff) | ciM:fine_first_edge | schematic |
| Period error across a handoff, at most one fine step (own row) | line_handoff.handoff_error_steps | 0.89 steps at ss (0.44 at tt, 0.58 at ff) | ciM:line_handoff | schematic |
| The same with the code launch swept across one period, at ss (own row) | line_handoff_sweep.handoff_sweep_error_steps | 0.39 steps | ciM:line_handoff_sweep | schematic |
| Dead zone, at most 15 ps | detector.dead_zone_ps | 9.02 ps at ss (4.02 at tt, 3.84 at ff), read at three divided-clock edges as the logic reads | ciM:detector | extracted detector, schematic receivers and divider |
| Dead zone under mismatch, at most 15 ps | detector.dead_zone_ps | 8.33 ps in sample 2 | ciM:detector, 10 samples at tt | extracted detector, schematic receivers and divider |
| Lead decision edge at the pins under mismatch, within 25 ps at three sigma | detector.pin_lead_ps | -9.5 ps (+6.8 at the other end) | ciM:detector, 10 samples at tt | extracted detector, schematic receivers and divider |
| Lag decision edge at the pins under mismatch, within 25 ps at three sigma | detector.pin_lag_ps | -15.6 ps (-0.5 at the other end) | ciM:detector, 10 samples at tt | extracted detector, schematic receivers and divider |
| Divide ratio 8 at 400 and 800 MHz | divider.ratio | 8.000 | ciM:divider | schematic |
| Lock at the typical corner and at every corner | loop.locked | 1 at tt, ss and ff | ciM:loop | schematic with the detector extracted, line and divider modelled in the settling run |
| Static phase error, at most 25 ps | loop.static_phase_error_ps | 15.97 ps at ss (7.11 at tt, 8.07 at ff) | ciM:loop | schematic with the detector extracted, line and divider modelled in the settling run |
| Power at 800 MHz, at most 8 mW | loop.power_mw | 3.68 mW at tt (3.24 at ss, 4.30 at ff) | ciM:loop, check runs | schematic with the detector extracted |
| Model against transistors on a phase step, within 20 % | loop.model_error_pct | 18.75 % at ff (16.61 at tt, 6.91 at ss) | ciM:loop | model and schematic |
| Relock after wake with 40 C of drift, at most 1 us | model.relock_ns | 860 ns at ss and ff (680 at tt) | ciM:model | model |
| Cold lock at 400 MHz, at most 20 us | model.cold_lock_400_us | 3.31 us at tt (2.07 at ss, 1.93 at ff); the same at tt for the project's own row cold_lock_400_typical | ciM:model | model |
| Cold lock at 800 MHz, at most 20 us | model.cold_lock_800_us | 1.22 us at ss (1.04 at tt, 0.97 at ff) | ciM:model | model |
| Standby current, at most 20 uA | standby.current_ua | 18.8 uA | ciM:standby | schematic, extracted detector |
| Logic bench failures, none | logic.failed_cases | 0 of 60 cases, with ramp_learn_k_tt_f10 a listed miss (signoff/pending) | ciM:logic | RTL around the model |
| Unknown outputs after reset, none | logic.unknown_outputs | 0 | ciM:logic | RTL |
| Logic clock period in the flow, at most 10 ns | flow.clock_period_ns | 10 ns | ciM:flow | extracted layout |
| Derate in the flow, at least 5 % | flow.derate_pct | 5 % | ciM:flow | extracted layout |
| Setup slack at the flow's slow and fast corners, none negative | flow.setup_slack_slow_ns, flow.setup_slack_fast_ns | 0.415 ns slow, 5.62 ns fast | ciM:flow | extracted layout |
| Hold slack at the flow's slow and fast corners, none negative | flow.hold_slack_slow_ns, flow.hold_slack_fast_ns | 0.143 ns slow, 0.101 ns fast | ciM:flow | extracted layout |
| Routing violations, none | flow.route_violations | 0 | ciM:flow | extracted layout |
| Logic power at 100 MHz, at most 8 mW | flow.power_mw | 4.05 mW at tt | ciM:flow | extracted layout, activity of the reset bench on the netlist |
| Random jitter, at most 3 ps (stretch) | jitter.rj_ps | 3.18 ps at ss, missed (2.47 at tt, 1.70 at ff) | ciM:jitter | estimate from .noise and schematic slopes |

The static phase error is the larger of the settled error at the pins and the wider edge of the
dead zone at the pins (settled 6.2, 9.6 and 1.7 ps at tt, ss and ff, ciM:loop).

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
up to it. Each run takes the time step its figure needs (design notes section 4.2): the fit that
finds the lock tap and the step codes run at 10 ps, the fine curves and the check run at 5 ps, and
the step codes' phases, which the settling run carries, are anchored at one code that the curves
ran at 5 ps (p = p10 + 4/3 (p5 - p10), since the trapezoidal rule's error goes as the step squared).
The check codes' bounds are widened by the curves' own 5 ps error. The bench starts its serial
chain (fit, curves, step codes, tree, settling) ahead of its other runs, and admits each ngspice
run only while fewer run on the machine than it has cores and the peaks still to come fit in
memory (benches/ngspice_run.py).
Every run is a plain ngspice deck in benches/ with only kit files, codes, times and file names
filled in. `make loop-whole` runs the whole IP on transistors in closed loop from the settling
run's preset, outside CI. The lock transient of the settling run at tt (ciB:loop/tt_025C_1v80) is doc/lock_transient.png
(made by `make plots`). The line's delay against its coarse and fine codes at tt, ss and ff is
doc/tuning_curves.png (ciL:line at tt, ss and ff, schematic, plotted by scripts/plot_tuning.py).
`make tuning` remakes the three runs and the plot.

The loop runs listed below are those of ciM:loop (schematic with the detector extracted; settling
run with the line and divider modelled, check run on transistors alone). Each settling run started
2.75 fine steps beyond the sweep's edge, made three moves at tt and four at ss and ff, rested inside
the zone, and its lock flag rose.

| Run | Edges at the pins | Settling run | Static phase error (settled, edge) | Check codes (error at the pins in the check run, whose 5 ps step is for signs only) | locked | Power |
|---|---|---|---|---|---|---|
| ciM:loop/tt_025C_1v80 | +0.1, -7.1 ps | tap 15, fine 9 to 12, K 18, flag at 715 ns | 7.1 ps (6.2, 7.1) | tap 14 fine 28 (-21.1 ps), tap 15 fine 16 (+16.0 ps) | 1 | 3.68 mW |
| ciM:loop/ss_n40C_1v71 | +2.1, -16.0 ps | tap 6, fine 6 to 10, K 23, flag at 756 ns | 16.0 ps (9.6, 16.0) | tap 5 fine 30 (-29.8 ps), tap 6 fine 14 (+17.0 ps) | 1 | 3.24 mW |
| ciM:loop/ff_125C_1v89 | +0.0, -8.1 ps | tap 7, fine 21 to 25, K 17, flag at 755 ns | 8.1 ps (1.7, 8.1) | tap 7 fine 21 (-23.9 ps), tap 8 fine 11 (+12.6 ps) | 1 | 4.30 mW |

Rows not met, and parts of the specification not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## 3. Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to
the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list. ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys with
read_slang, Magic, Netgen, OpenROAD, a Python with the klayout module (python3 or $PYTHON_EXE) and
the SKY130 kit under $PDK_ROOT are also needed. Two commands, `make loop` and `make test`, do all the
set-up. Each first runs `make setup`, which names every missing tool or kit (scripts/check_tools.sh)
and installs pytest, numpy and matplotlib with pip when one of them does not import.

| Command | What it does |
|---|---|
| `make setup` | tool and kit check, and the Python packages (run by the targets that need them) |
| `make loop` | closed-loop bench at tt_025C_1v80 (the settling run and the transistor check run) |
| `make test` | lint, unit tests, logic bench, the detector's GDS, then `signoff run` on signoff/aegdel.toml and signoff/detector.toml, as CI does, with as many benches at a time as the machine has cores and memory for two whole-line runs of about 2 GB a bench (`python3 benches/ngspice_run.py` prints the count) |
| `make gds` | build/gds/detector.gds from layout/detector.py (klayout.db, from $PYTHON_EXE or python3) |
| `make layout-plot` | doc/detector_layout.png from the detector's GDS |
| `make sim BENCH=line CORNER=ss_n40C_1v71` | one bench at one corner |
| `make flow` | the logic through the stock ORFS flow into build/flow, and the flow bench's figures |
| `make plots` | doc/lock_transient.png from the last `make loop` |
| `make tuning` | the line bench at tt, ss and ff one run at a time, then doc/tuning_curves.png (`make tuning-plot TUNING_RUNS="..."` plots other runs) |
| `make crossings` | the block benches once at the range crossings, outside CI (doc/crossings.rst) |
| `make convergence` | the time-step convergence decks at one corner, outside CI (design notes, section 4.2) |
| `make loop-whole` | the whole IP on transistors in closed loop from the last `make loop`'s preset, outside CI (hours of CPU) |

.ci/run installs make and rsync with apt, prints signoff/pending and calls `make test`. The
clean-clone run ciM took 89 minutes 59 s of wall time on 8 cores with nothing else running
(27,519 CPU s of user and 251 of system time); its benches printed 26,437 CPU s, over the budget of
about 12,000 (signoff/pending, ci-budget; design notes, run times).

## 4. Documents

The datasheet is doc/datasheet.rst, the design notes with every failure and its fix are
doc/design_notes.rst, the plan review is doc/design_review.rst, and the runs at the range
crossings are doc/crossings.rst.
