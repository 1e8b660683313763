Aegdel convergence: whole IP at a static code
* ------------------------------------------------------------------------------
* convergence_path.sp    Whole IP at a static code, one time step
* ------------------------------------------------------------------------------
* convergence.py fills in the fields in double braces. The even tree selects
* tap 14 and the idle odd tree sits on tap 15. The fine code is loaded by one
* toggle six periods in, once the line runs, and then held.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/coarse_line.spice
.include {{root}}/circuits/tap_select.spice
.include {{root}}/circuits/fine_stage.spice
.include {{root}}/circuits/aegdel_analog.spice
.include {{root}}/benches/fixtures.spice
.include {{root}}/benches/loop_ip.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param rise   = 40p
.param ramp   = 50p

Vdd     vdd       0 {vdd}
Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

Vgen    gen 0 pulse(0 {vdd} 0 {rise} {rise} {period/2-rise} {period})
Xsource gen clk_in vdd_fix vss clock_source
Xtree   clk_out clk_fb vdd_fix vss clock_tree

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------
Vcode_gate_en  gate_en_src  0 {vdd}
Vcode_pd_clear pd_clear_src 0 0
Vcode_use_odd  use_odd_src  0 0
Vcode_even0    even0_src    0 {vdd}
Vcode_even1    even1_src    0 {vdd}
Vcode_even2    even2_src    0 {vdd}
Vcode_even3    even3_src    0 0
Vcode_even4    even4_src    0 0
Vcode_odd0     odd0_src     0 {vdd}
Vcode_odd1     odd1_src     0 {vdd}
Vcode_odd2     odd2_src     0 {vdd}
Vcode_odd3     odd3_src     0 0
Vcode_odd4     odd4_src     0 0
Vcode_fine0    fine0_src    0 {{fine0}}
Vcode_fine1    fine1_src    0 {{fine1}}
Vcode_fine2    fine2_src    0 {{fine2}}
Vcode_fine3    fine3_src    0 {{fine3}}
Vcode_fine4    fine4_src    0 {{fine4}}
Vcode_fine5    fine5_src    0 {{fine5}}
Vcode_load     load_src     0 pwl(0 0 {6*period} 0 {6*period+ramp} {vdd})

.option trtol={{trtol}}
.tran {{step}} {{stop}} 0 {{step}} uic

.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_fb)
run
wrdata {{waves}} v(clk_in) v(clk_fb)
echo "path_done = 1"
.endc

.end
