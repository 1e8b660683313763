Aegdel model bench: tap nodes, output and tree at static codes
* ------------------------------------------------------------------------------
* model_line.sp    Forward path delays at tap 0 and every tap node
* ------------------------------------------------------------------------------
* model.py fills in the fields in double braces: file names and the
* temperatures of the runs. The even tree selects tap 0 and the odd tree tap
* 63, so every group of the line runs and each tap node carries the edge.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/coarse_line.spice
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
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ lead lag clk_div closed vdd vss
+ aegdel_analog

* static codes: even tree tap 0, odd tree tap 63, fine code 32
Vgate_en gate_en  0 {vdd}
Vclear   pd_clear 0 0
Veven    even_all 0 0
Vodd     odd_all  0 {vdd}
Vuse_odd use_odd  0 0
Vfine    fine_all 0 {vdd}
Reven0 even_all even0 1
Reven1 even_all even1 1
Reven2 even_all even2 1
Reven3 even_all even3 1
Reven4 even_all even4 1
Rodd0  odd_all  odd0  1
Rodd1  odd_all  odd1  1
Rodd2  odd_all  odd2  1
Rodd3  odd_all  odd3  1
Rodd4  odd_all  odd4  1
Rfine0  fine_all fine0  1
Rfine1  fine_all fine1  1
Rfine2  fine_all fine2  1
Rfine3  fine_all fine3  1
Rfine4  fine_all fine4  1
Rfine5  fine_all fine5  1
Rfine6  fine_all fine6  1
Rfine7  fine_all fine7  1
Rfine8  fine_all fine8  1
Rfine9  fine_all fine9  1
Rfine10 fine_all fine10 1
Rfine11 fine_all fine11 1
Rfine12 fine_all fine12 1
Rfine13 fine_all fine13 1
Rfine14 fine_all fine14 1
Rfine15 fine_all fine15 1
Rfine16 fine_all fine16 1
Rfine17 fine_all fine17 1
Rfine18 fine_all fine18 1
Rfine19 fine_all fine19 1
Rfine20 fine_all fine20 1
Rfine21 fine_all fine21 1
Rfine22 fine_all fine22 1
Rfine23 fine_all fine23 1
Rfine24 fine_all fine24 1
Rfine25 fine_all fine25 1
Rfine26 fine_all fine26 1
Rfine27 fine_all fine27 1
Rfine28 fine_all fine28 1
Rfine29 fine_all fine29 1
Rfine30 fine_all fine30 1
Rfine31 fine_all fine31 1

* logic inputs as loads
Xload_lead  lead    vss vss vdd_fix vdd_fix lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     vss vss vdd_fix vdd_fix lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div vss vss vdd_fix vdd_fix clock_load sky130_fd_sc_hd__buf_2
Cwire_clock clk_div vss 10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* One transient a temperature. The second gated edge is followed down the
* line, so the run lasts until it has reached tap 63. Each run pauses at 8 ns
* to find that edge, because the gate's flops start from an arbitrary state
* and at the slow corner the second gated edge came after 4 ns. The run
* length is scaled from tap 3, 4 cells in, because at the slow corner the
* first edge still reaches tap 8 after the second has entered the line.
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
