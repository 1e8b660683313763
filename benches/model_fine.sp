Aegdel model bench: fine curve at tap 0
* ------------------------------------------------------------------------------
* model_fine.sp    Fine curve at tap 0, one code a period
* ------------------------------------------------------------------------------
* model.py fills in the fields in double braces: file names, the time of the
* first code change and the temperatures of the runs. The divider is the
* real one, so its delay comes from the same runs. Only the first two
* cells of the line are placed, because the edge is taken from tap 0; the
* other tap inputs of the select sit low, as a disabled group leaves them.

.include {{header}}
.include {{netlist}}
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

Xcell0 clk_gated group0 tap0 vdd vss delay_cell
Xcell1 tap0      group0 tap1 vdd vss delay_cell

Xselect tap0 tap1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vdd vdd vdd vdd vdd vss line_out
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine_out vdd vss fine_stage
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
* Unit i opens at start + slot_i periods, just after a clk_out rise, while
* the fine node is low, so every code holds for whole periods. Vstart and
* Vsweep are altered between runs: sweep 1 opens one unit a period (codes
* 32 down to 0), sweep 0 opens units 16 to 31 and then 0 to 15 (codes 32, 16
* and 0). The sources drive the pins directly. A code has settled for a
* period before its edge is measured, and a held switch gate gives the same
* load whatever drives it.
Vstart start 0 1
Vsweep sweep 0 1
{{fine_drivers}}

* Crossings are interpolated between time points up to 25 ps apart, so each
* delay carries a grid error of a few ps. At tt (schematic) the divider's
* delay moved by 4.5 ps and the fine curve by up to 2.1 ps when only the tree
* stages after clk_out were left out.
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
