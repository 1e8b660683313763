Aegdel model bench: tap nodes, output and tree at static codes
* ------------------------------------------------------------------------------
* model_line.sp    Forward path delays at tap 0 and every tap node
* ------------------------------------------------------------------------------
* model.py fills in the fields in double braces: file names and the
* temperature of the run, one deck a temperature. The even tree selects tap
* 32 and the idle odd tree sits on tap 31, as in operation, so every group of
* the line runs, each tap node carries the edge and the retiming clock is
* clean.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/coarse_line.spice
.include {{root}}/circuits/tap_select.spice
.include {{root}}/circuits/fine_stage.spice
.include {{root}}/circuits/aegdel_analog.spice
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param edge   = 40p

Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0

* ------------------------------------------------------------------------------
* Source, IP and tree
* ------------------------------------------------------------------------------
Vgen    gen 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xsource gen clk_in vdd_fix vss clock_source
Xtree   clk_out clk_fb vdd_fix vss clock_tree

Xip clk_in clk_fb clk_out gate_en pd_clear
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5
+ lead lag clk_div closed vdd vss
+ aegdel_analog

* static codes: even tree tap 32, odd tree tap 31, fine code 32
Vgate_en gate_en  0 {vdd}
Vclear   pd_clear 0 0
Vhigh    high     0 {vdd}
Vuse_odd use_odd  0 0
Reven0 vss  even0 1
Reven1 vss  even1 1
Reven2 vss  even2 1
Reven3 vss  even3 1
Reven4 high even4 1
Rodd0  high odd0  1
Rodd1  high odd1  1
Rodd2  high odd2  1
Rodd3  high odd3  1
Rodd4  vss  odd4  1

* The fine bus and load come through the logic's kit buffers. The tap
* select's flops have no reset and its retiming clock starts only when the
* edges reach tap 31, so load toggles and the fine stage is timed at least
* four periods after the second edge's retiming edge. Load toggles every one
* and a half periods, because a toggle on every period edge met the retiming
* edge itself at tt and -15 C and was never seen; every second toggle now
* falls half a period from the first.
Bload    load_src 0 V = {vdd} / 2 * (1 + tanh(20 * sin(pi * time / (1.5 * {period}))))
Xd_load  load_src 0 0 vdd_fix vdd_fix load  sky130_fd_sc_hd__buf_2
Xd_fine0 vdd_fix  0 0 vdd_fix vdd_fix fine0 sky130_fd_sc_hd__buf_2
Xd_fine1 vdd_fix  0 0 vdd_fix vdd_fix fine1 sky130_fd_sc_hd__buf_2
Xd_fine2 vdd_fix  0 0 vdd_fix vdd_fix fine2 sky130_fd_sc_hd__buf_2
Xd_fine3 vdd_fix  0 0 vdd_fix vdd_fix fine3 sky130_fd_sc_hd__buf_2
Xd_fine4 vdd_fix  0 0 vdd_fix vdd_fix fine4 sky130_fd_sc_hd__buf_2
Xd_fine5 vdd_fix  0 0 vdd_fix vdd_fix fine5 sky130_fd_sc_hd__buf_2

* logic inputs as loads
Xload_lead  lead    vss vss vdd_fix vdd_fix lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     vss vss vdd_fix vdd_fix lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div vss vss vdd_fix vdd_fix clock_load sky130_fd_sc_hd__buf_2
Cwire_clock clk_div vss 10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The second gated edge is followed down the line, and the run lasts until
* it has reached tap 63 and an edge at tap 32 four periods after its
* retiming edge has reached clk_fb. The run pauses at 8 ns to find that
* edge, because the gate's flops start from an arbitrary state and at the
* slow corner the second gated edge came after 4 ns. The run length is scaled
* from tap 3, 4 cells in, because at the slow corner the first edge still
* reaches tap 8 after the second has entered the line.
.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
{{runs}}
echo "line_done = 1"
.endc

.end
