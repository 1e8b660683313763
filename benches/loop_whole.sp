Aegdel loop bench: whole IP on transistors in closed loop with the logic in d_cosim
* ------------------------------------------------------------------------------
* loop_whole.sp    Whole IP closed loop from the settling preset
* ------------------------------------------------------------------------------
* loop.py --whole fills in the fields in double braces from a loop run: the
* kit files, the supply, the settling run's tree trim, the compiled logic
* with that run's preset codes and K, the step, trtol and the stop time.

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
* Logic in d_cosim
* ------------------------------------------------------------------------------
Vreset   rst_a  0 pwl(0 0 {{reset}} 0 {{released}} {vdd})
Vstandby stby_a 0 0

Aadc [stby_a lag lead rst_a clk_div] [stby_d lag_d lead_d rst_d clk_div_d] adc
.model adc adc_bridge(in_low={{half}} in_high={{half}} rise_delay=1p fall_delay=1p)

Alogic [stby_d lag_d lead_d rst_d clk_div_d]
+ [
+ stby_ack_d cal_fail_d locked_d gate_en_d use_odd_d odd4_d odd3_d odd2_d odd1_d odd0_d even4_d even3_d
+ even2_d even1_d even0_d pd_clear_d load_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d
+ ] logic
.model logic d_cosim simulation="ivlng" sim_args=["{{vvp}}"] delay=1p

Adac [
+ stby_ack_d cal_fail_d locked_d gate_en_d use_odd_d odd4_d odd3_d odd2_d odd1_d odd0_d even4_d even3_d
+ even2_d even1_d even0_d pd_clear_d load_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d
+ ] [
+ stby_ack_a cal_fail_a locked_a gate_en_src use_odd_src odd4_src odd3_src odd2_src odd1_src odd0_src
+ even4_src even3_src even2_src even1_src even0_src pd_clear_src load_src fine5_src fine4_src fine3_src
+ fine2_src fine1_src fine0_src
+ code17_a code16_a code15_a code14_a code13_a code12_a code11_a code10_a code9_a code8_a code7_a code6_a
+ code5_a code4_a code3_a code2_a code1_a code0_a
+ ] dac
.model dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{half}} input_load=1f t_rise=50p t_fall=50p)

* code monitors, combined code and tap
Bcode code_mon 0 V = (1*v(code6_a) + 2*v(code7_a) + 4*v(code8_a) + 8*v(code9_a) + 16*v(code10_a) + 32*v(code11_a) + 64*v(code12_a) + 128*v(code13_a) + 256*v(code14_a) + 512*v(code15_a) + 1024*v(code16_a) + 2048*v(code17_a)) / {vdd}
Btap  tap_mon  0 V = (1*v(code0_a) + 2*v(code1_a) + 4*v(code2_a) + 8*v(code3_a) + 16*v(code4_a) + 32*v(code5_a)) / {vdd}

.tran {{step}} {{stop}} 0 {{step}} uic

* As in the settling run, the transient stops one vote window after the
* lock flag rises, or at the stop time. It pauses every 100 ns to write the
* waveforms so far, because the run takes hours and a run cut short must
* still show where it went.
.control
set num_threads=1
set xtrtol={{trtol}}
option klu
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_fb) v(code_mon) v(tap_mon) v(locked_a) v(clk_div) i(vdd)
let t_chunk = 100e-9
let t_next = t_chunk
let t_end = {{stop}}
let seen = 0
stop when v(locked_a) > {{half}}
stop when time > $&t_next
run
while 1
  let t_now = time[length(time) - 1]
  let level = v(locked_a)[length(time) - 1]
  echo "progress_s = $&t_now"
  wrdata {{waves}} v(clk_in) v(clk_fb) v(code_mon) v(tap_mon) v(locked_a) v(clk_div) i(vdd)
  delete all
  if t_now ge t_end - 1e-12
    break
  end
  if (seen eq 0) and (level gt {{half}})
    let seen = 1
    echo "flag_s = $&t_now"
    let t_end = t_now + {{window}}
  end
  let t_next = t_now + t_chunk
  if t_next gt t_end
    let t_next = t_end
  end
  if seen eq 0
    stop when v(locked_a) > {{half}}
  end
  stop when time > $&t_next
  resume
end
echo "whole_done = 1"
.endc

.end
