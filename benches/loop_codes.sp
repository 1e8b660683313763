Aegdel loop bench: whole IP on transistors at stepped codes
* ------------------------------------------------------------------------------
* loop_codes.sp    Whole IP at stepped codes, open loop
* ------------------------------------------------------------------------------
* The loop bench fills in the fields in double braces: the kit header and
* cell netlist, the project root, the supply, the file of PWL code sources,
* the first clear toggle, the stop time and the waveform file.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/coarse_line.spice
.include {{root}}/circuits/tap_select.spice
.include {{root}}/circuits/fine_stage.spice
.include {{root}}/circuits/aegdel_analog.spice
.include {{root}}/benches/fixtures.spice
.include {{root}}/benches/loop_ip.spice
.include {{codes}}

.param vdd    = {{vdd}}
.param period = 1.25n
.param rise   = 40p
.param clear  = {{clear}}

* ------------------------------------------------------------------------------
* Supplies, clock source and tree
* ------------------------------------------------------------------------------
* The IP, the fixtures and the logic's drivers have supplies of their own,
* so i(vdd) is the IP alone.
Vdd     vdd       0 {vdd}
Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

Vgen    gen 0 pulse(0 {vdd} 0 {rise} {rise} {period/2-rise} {period})
Xsource gen clk_in vdd_fix vss clock_source
Xtree   clk_out clk_fb vdd_fix vss clock_tree

* decision clear, toggled once a divided cycle as the logic does
Vclear  pd_clear_src 0 pulse(0 {vdd} {clear} 50p 50p {8*period-50p} {16*period})

.tran {{step}} {{stop}} 0 {{step}} uic

.options trtol={{trtol}}

.control
set num_threads=1
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_fb) v(clk_out) v(clk_div) v(lead) v(lag) i(vdd)
run
wrdata {{waves}} v(clk_in) v(clk_fb) v(clk_out) v(clk_div) v(lead) v(lag) i(vdd)
echo "codes_done = 1"
.endc

.end
