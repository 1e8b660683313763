Aegdel loop bench: settling run with the logic in d_cosim
* ------------------------------------------------------------------------------
* loop_settling.sp    Settling run, receivers and detector on transistors
* ------------------------------------------------------------------------------
* The loop bench fills in the fields in double braces. The compiled logic
* (settling_cosim) carries its preset codes, the line fitted at the corner
* and the divider model, which counts on the bridged clk_gated.

.include {{header}}
.include {{netlist}}
.include {{root}}/circuits/coarse_line.spice
.include {{root}}/circuits/aegdel_analog.spice
.include {{root}}/benches/fixtures.spice

.param vdd    = {{vdd}}
.param period = 1.25n
.param rise   = 40p

* ------------------------------------------------------------------------------
* Supplies, clock source and tree
* ------------------------------------------------------------------------------
Vdd     vdd       0 {vdd}
Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

Vgen    gen 0 pulse(0 {vdd} 0 {rise} {rise} {period/2-rise} {period})
Xsource gen clk_in vdd_fix vss clock_source
Xtree   clk_out clk_fb vdd_fix vss clock_tree trim={{trim}}

* ------------------------------------------------------------------------------
* Receivers, detector and their first loads
* ------------------------------------------------------------------------------
Xgate_in    clk_in gate_en clk_gated closed    vdd vss clock_gate
Xgate_fb    clk_fb vdd     fb_gated  fb_closed vdd vss clock_gate
Xdetector   clk_gated fb_gated pd_clear closed lead lag vdd vss detector

Xline_load  clk_gated vdd load_line  vdd vss delay_cell
Xline_dummy fb_gated  vss dummy_line vdd vss delay_cell
Xdiv_load   clk_gated vdd vss divider_input
Xdiv_dummy  fb_gated  vdd vss divider_input
Cline_load  load_line vss 3f

Xdrive_pd_clear pd_clear_l vss vss vdd_logic vdd_logic pd_clear sky130_fd_sc_hd__buf_2
Xdrive_gate_en  gate_en_l  vss vss vdd_logic vdd_logic gate_en  sky130_fd_sc_hd__buf_2
Xload_lead      lead       vss vss vdd_logic vdd_logic lead_load sky130_fd_sc_hd__buf_2
Xload_lag       lag        vss vss vdd_logic vdd_logic lag_load  sky130_fd_sc_hd__buf_2
Cwire_lead      lead vss 5f
Cwire_lag       lag  vss 5f

* modelled line into the tree through a real edge
Xedge clk_out_model_a vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
Vreset   rst_a  0 pwl(0 0 {{reset}} 0 {{released}} {vdd})
Vstandby stby_a 0 0

Aadc [stby_a lag lead rst_a clk_gated] [stby_a_d lag_d lead_d rst_a_d clk_gated_d] adc
.model adc adc_bridge(in_low={{half}} in_high={{half}} rise_delay=1p fall_delay=1p)

Alogic [stby_a_d lag_d lead_d rst_a_d clk_gated_d]
+ [
+ stby_ack_d cal_fail_d locked_d gate_en_d use_odd_d odd4_d odd3_d odd2_d odd1_d odd0_d even4_d even3_d
+ even2_d even1_d even0_d pd_clear_d load_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d clk_div_d clk_out_model_d
+ ] logic
.model logic d_cosim simulation="ivlng" sim_args=["{{vvp}}"] delay=1p

Adac [
+ stby_ack_d cal_fail_d locked_d gate_en_d use_odd_d odd4_d odd3_d odd2_d odd1_d odd0_d even4_d even3_d
+ even2_d even1_d even0_d pd_clear_d load_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d clk_div_d clk_out_model_d
+ ] [
+ stby_ack_a cal_fail_a locked_a gate_en_l use_odd_a odd4_a odd3_a odd2_a odd1_a odd0_a even4_a even3_a
+ even2_a even1_a even0_a pd_clear_l load_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a
+ code17_a code16_a code15_a code14_a code13_a code12_a code11_a code10_a code9_a code8_a code7_a code6_a
+ code5_a code4_a code3_a code2_a code1_a code0_a clk_div clk_out_model_a
+ ] dac
.model dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{half}} input_load=1f t_rise=50p t_fall=50p)

* code monitors, combined code and tap
Bcode code_mon 0 V = (1*v(code6_a) + 2*v(code7_a) + 4*v(code8_a) + 8*v(code9_a) + 16*v(code10_a) + 32*v(code11_a) + 64*v(code12_a) + 128*v(code13_a) + 256*v(code14_a) + 512*v(code15_a) + 1024*v(code16_a) + 2048*v(code17_a)) / {vdd}
Btap  tap_mon  0 V = (1*v(code0_a) + 2*v(code1_a) + 4*v(code2_a) + 8*v(code3_a) + 16*v(code4_a) + 32*v(code5_a)) / {vdd}

.tran {{step}} {{stop}} 0 {{step}} uic

* The run stops once the lock flag rises and then goes on for one vote
* window, or ends at the stop time if the flag never rises. A resume after
* the stop time would start the transient again.
.control
set num_threads=1
* ngspice cuts trtol to 1 for any deck with XSPICE devices unless xtrtol is
* set, so the open-loop runs' trtol is given here as xtrtol.
set xtrtol={{trtol}}
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_fb) v(code_mon) v(tap_mon) v(locked_a) v(clk_div) i(vdd)
stop when v(locked_a) > {{half}}
run
let t_flag = time[length(time) - 1]
echo "flag_ns = $&t_flag"
if t_flag lt {{stop}} - 1e-12
  delete all
  let t_end = t_flag + {{window}}
  stop when time > $&t_end
  resume
end
wrdata {{waves}} v(clk_in) v(clk_fb) v(code_mon) v(tap_mon) v(locked_a) v(clk_div) i(vdd)
echo "settling_done = 1"
.endc

.end
