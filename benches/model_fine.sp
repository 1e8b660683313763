Aegdel model bench: fine curve at one tap
* ------------------------------------------------------------------------------
* model_fine.sp    Fine curve at one tap, one code every two periods
* ------------------------------------------------------------------------------
* model.py fills in the fields in double braces: file names, the line head,
* the select's pins, the time of the first code change and the temperatures
* of the runs. The divider is the real one, so its delay comes from the same
* runs. The line is placed up to the cell after the timed tap. Only the timed
* tap and the idle tree's tap below it reach the select, and its other tap
* inputs sit low, as a disabled group leaves them. At tap 0 the idle tree
* points at tap 63, which then carries no edge.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/tap_select.spice
.include {{root}}/circuits/fine_stage.spice
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param edge   = 40p
.param ramp   = 40p

Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0

* ------------------------------------------------------------------------------
* Source, receiver, line head, select, fine stage, buffer and tree
* ------------------------------------------------------------------------------
Vgen    gen 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xsource gen clk_in vdd_fix vss clock_source

Xgate    clk_in vdd clk_gated closed vdd vss clock_gate
Xdivider    clk_gated closed clk_div vdd vss divider
Xload_clock clk_div vss vss vdd_fix vdd_fix clock_load sky130_fd_sc_hd__buf_2
Cwire_clock clk_div vss 10f

{{line_head}}

{{select}}
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer

* The tree's input wire and first two stages load clk_out. The stages after
* them only set clk_fb, which this deck does not measure, and are left out.
Cnear   clk_out vss 120f
Rwire   clk_out root 40
Cfar    root vss 120f
Xstage1 root  node1 vdd_fix vss tree_stage
Xstage2 node1 node2 vdd_fix vss tree_stage

* ------------------------------------------------------------------------------
* Fine code
* ------------------------------------------------------------------------------
* The code changes every second period from start, half a period before a
* retiming edge, and load toggles every period. Capture then stays high and
* the tap select latches each code on the next retiming edge. Vstart and
* Vsweep are altered between runs: sweep 1 steps codes 32 down to 0, sweep 0
* gives codes 32, 16 and 0. The bits and load reach the pins through the
* logic's kit buffers.
Vstart start 0 1
Vsweep sweep 0 1
{{fine_drivers}}
Xd_load  load_src  0 0 vdd_fix vdd_fix load  sky130_fd_sc_hd__buf_2
Xd_fine0 fine0_src 0 0 vdd_fix vdd_fix fine0 sky130_fd_sc_hd__buf_2
Xd_fine1 fine1_src 0 0 vdd_fix vdd_fix fine1 sky130_fd_sc_hd__buf_2
Xd_fine2 fine2_src 0 0 vdd_fix vdd_fix fine2 sky130_fd_sc_hd__buf_2
Xd_fine3 fine3_src 0 0 vdd_fix vdd_fix fine3 sky130_fd_sc_hd__buf_2
Xd_fine4 fine4_src 0 0 vdd_fix vdd_fix fine4 sky130_fd_sc_hd__buf_2
Xd_fine5 fine5_src 0 0 vdd_fix vdd_fix fine5 sky130_fd_sc_hd__buf_2

* The time step is set by the bench (STEP_PS). At tt (schematic) the
* divider's delay moved by 4.5 ps and the fine curve by up to 2.1 ps when
* only the tree stages after clk_out were left out.
.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
{{runs}}
echo "fine_done = 1"
.endc

.end
