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

The table below gives the specification's rows as last measured. "Schematic" figures come from the
transistor schematics with junction areas and estimated wire loads; no block is drawn yet. A run
named `BENCH/CORNER` is `signoff sim signoff/aegdel.toml BENCH --corner CORNER`, and
`make test` runs all of them through `signoff run`.

| Row (the specification's limit) | Figure | Worst of the corners | Run | From |
|---|---|---|---|---|
| Line range, at least 2.5 ns | line.range_ns | 5.68 ns at ff | line/all corners | schematic |
| Fine range over the largest coarse step, at least 1.0 | line.fine_overlap | 1.185 at ss | line/all corners | schematic |
| Fine step, at most 15 ps | line.fine_step_ps | 7.15 ps at ss | line/all corners | schematic |
| Dead zone, at most 15 ps | detector.dead_zone_ps | 9.1 ps at ss | detector/all corners | schematic |
| Dead zone under mismatch, at most 15 ps | detector.dead_zone_ps | 20.2 ps in sample 4 (3 of 10 over) | detector/tt, 10 samples | schematic, missed |
| Divide ratio 8 at 400 and 800 MHz | divider.ratio | 8.000 | divider/all corners | schematic |
| Lock at the typical corner | loop.locked | 0: settling run locked, check run inconclusive (see below) | loop/tt_025C_1v80 | schematic, two runs, missed |
| Lock at every corner | loop.locked | no finished run recorded yet | loop/all corners | schematic, two runs |
| Static phase error, at most 25 ps | loop.static_phase_error_ps | 4.6 ps at tt (fb early) | loop/tt_025C_1v80, settling run | schematic, line and divider modelled |
| Power at 800 MHz, at most 8 mW | loop.power_mw | 3.1 to 3.2 mW, IP supply, 59 to 99 ps off lock (see below) | check run at tt | schematic |
| Standby current, at most 20 uA | standby.current_ua | 13.2 uA | standby/tt_025C_1v80 | schematic |
| Logic bench failures, none | logic.failed_cases | 0 of 8 cases | logic | RTL |
| Unknown outputs after reset, none | logic.unknown_outputs | 0 | logic | RTL |
| Relock, cold lock, model agreement | model.* | not built | none | pending |
| Logic flow slack, routing, logic power | flow.* | not built | none | pending |
| Random jitter, at most 3 ps (stretch) | jitter.rj_ps | not built | none | pending |

The loop bench makes two runs at each corner, as the specification allows where a whole closed
loop on transistors would take over 30 minutes. The settling run keeps the receivers, the detector
and the tree on transistors, models the forward line and the divider from the bench's own open-loop
runs of the transistor line, and runs the real logic in d_cosim until the lock flag has risen. The
check run puts every block on transistors at static codes three fine steps early and six late of
the settling run's lock code, and shows that every edge passes, that clk_div is one eighth of the
input and that each decision has the right sign. The lock transient of the settling run of
loop/tt_025C_1v80 is doc/lock_transient.png (made by `scripts/plot_lock.py` from that run's
wrdata).

The 1.2 us settling run of loop/tt_025C_1v80 started at tap 5, fine 6, moved the fine code up five
steps to 11, raised the lock flag at about 1.0 us and held the code for the last 16 divided cycles,
with -4.6 ps at the pins.

The other loop figures come from bring-up runs of the loop bench's script. A settling run at tt
(0.9 us, made before the detector's last change) moved five fine steps from -27 ps to
-4.5 ps at the pins and stopped there, but ended before the lock flag had time to rise, so the run
is now 1.2 us long. The check run at tt (present circuits, tap 15, errors of -99 and -59 ps at the
pins) passed every edge, divided by 8.000 and decided lag in every divided cycle, with 3.1 and 3.2 mW
from the IP supply. The check run of loop/tt_025C_1v80 then held the codes three fine steps below the settling run's lock
code. On transistors that code read +0.9 ps at the pins, inside the dead zone, so the detector
decided neither and the bench reports locked = 0. The fitted line differs from the transistor line
by about 19 ps at that code, so the check codes must be placed from the transistor line's own
phase; until then lock_typical and lock stand in signoff/pending. That case gave 2.96 mW from the
IP supply and an exact divide-by-8. The loop runs at ss and ff had not finished with the present
bench when this table was written.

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
| `make loop-full` | the whole closed loop on transistors at tt_025C_1v80 (over an hour of CPU) |
| `make plots` | doc/lock_transient.png from the last `make loop` |

.ci/run installs the Python packages, checks that the tools are present, prints signoff/pending and
calls `make test`.

## 4. Documents

The datasheet is doc/datasheet.rst, the design notes with every failure and its fix are
doc/design_notes.rst, and the plan review is doc/design_review.rst.
