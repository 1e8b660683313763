Aegdel divider bench: clock source, clock gate and divider into the logic clock
* ------------------------------------------------------------------------------
* divider.sp    Divide ratio of the TSPC divider behind the gate
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Supplies and clock source
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vfix     vdd_fix  0  {vdd}
Vgen     gen      0  PULSE(0 {vdd} 0 40p 40p {0.5/fin-40p} {1/fin})
Xsource  gen clk_in vdd_fix 0 clock_source

* enable from the logic, high from the start
Xenable  vdd_fix 0 0 vdd_fix vdd_fix enable sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Gate, divider and the logic clock buffer
* ------------------------------------------------------------------------------
Xgate    clk_in enable clk_gated closed vdd 0 clock_gate
Xdivider clk_gated closed clk_div vdd 0 divider
Xlogic   clk_div 0 0 vdd vdd logic_clk sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cline    clk_gated  0  8f     $ first delay cell and detector input, estimated
Cwire    clk_div    0  10f    $ route to the logic clock buffer
Ctree    logic_clk  0  20f    $ first level of the logic clock tree

.tran {0.02/fin} {60/fin}

.control
set num_threads=1
run

* The gate opens on the second falling edge of clk_in and the divider starts
* in any state, so the count starts at the second divided rising edge.
let half = 0.5*v(vdd)[1]
let input_span = -1
let divided_span = -1
meas tran input_span trig v(clk_gated) val=$&half rise=10 targ v(clk_gated) val=$&half rise=42
meas tran divided_span trig v(clk_div) val=$&half rise=2 targ v(clk_div) val=$&half rise=6
if input_span > 0 and divided_span > 0
  let ratio = (divided_span/4)/(input_span/32)
  echo "ratio = $&ratio"
else
  echo "ratio measure failed"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
