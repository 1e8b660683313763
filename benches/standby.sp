Aegdel standby bench: supply current in standby and gate pulses over an enable sweep
* ------------------------------------------------------------------------------
* standby.sp    Standby current and gate runt sweep at 800 MHz
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/circuits/tap_select.spice
.include $ROOT/circuits/fine_stage.spice
.include $ROOT/circuits/aegdel_analog.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vfix     vdd_fix  0  {vdd}
Vsweep   vdd_sweep 0 {vdd}
Vgen     gen      0  PULSE(0 {vdd} 0 40p 40p 585p 1.25n)
Xsource  gen clk_in vdd_fix 0 clock_source
Xtree    clk_out clk_fb vdd_fix 0 clock_tree

* ------------------------------------------------------------------------------
* Logic outputs into the IP
* ------------------------------------------------------------------------------
* gate_en is low from the start, so the gate holds the line and divider
Vgate_en gate_en_src 0 0
Xd_gate_en  gate_en_src 0 0 vdd_fix vdd_fix gate_en  sky130_fd_sc_hd__buf_2
Xd_pd_clear 0           0 0 vdd_fix vdd_fix pd_clear sky130_fd_sc_hd__buf_2

* Held codes: tap 20 on the even tree and fine code 16. The line never runs,
* so load stays low and the latches keep the state of the operating point.
Xd_even0    0       0 0 vdd_fix vdd_fix even0    sky130_fd_sc_hd__buf_2
Xd_odd0     0       0 0 vdd_fix vdd_fix odd0     sky130_fd_sc_hd__buf_2
Xd_even1    vdd_fix 0 0 vdd_fix vdd_fix even1    sky130_fd_sc_hd__buf_2
Xd_odd1     vdd_fix 0 0 vdd_fix vdd_fix odd1     sky130_fd_sc_hd__buf_2
Xd_even2    0       0 0 vdd_fix vdd_fix even2    sky130_fd_sc_hd__buf_2
Xd_odd2     0       0 0 vdd_fix vdd_fix odd2     sky130_fd_sc_hd__buf_2
Xd_even3    vdd_fix 0 0 vdd_fix vdd_fix even3    sky130_fd_sc_hd__buf_2
Xd_odd3     vdd_fix 0 0 vdd_fix vdd_fix odd3     sky130_fd_sc_hd__buf_2
Xd_even4    0       0 0 vdd_fix vdd_fix even4    sky130_fd_sc_hd__buf_2
Xd_odd4     0       0 0 vdd_fix vdd_fix odd4     sky130_fd_sc_hd__buf_2
Xd_use_odd  0       0 0 vdd_fix vdd_fix use_odd  sky130_fd_sc_hd__buf_2
Xd_load     0       0 0 vdd_fix vdd_fix load     sky130_fd_sc_hd__buf_2
Xd_fine0    0       0 0 vdd_fix vdd_fix fine0    sky130_fd_sc_hd__buf_2
Xd_fine1    0       0 0 vdd_fix vdd_fix fine1    sky130_fd_sc_hd__buf_2
Xd_fine2    0       0 0 vdd_fix vdd_fix fine2    sky130_fd_sc_hd__buf_2
Xd_fine3    0       0 0 vdd_fix vdd_fix fine3    sky130_fd_sc_hd__buf_2
Xd_fine4    vdd_fix 0 0 vdd_fix vdd_fix fine4    sky130_fd_sc_hd__buf_2
Xd_fine5    0       0 0 vdd_fix vdd_fix fine5    sky130_fd_sc_hd__buf_2

* start of the input gate
* The operating point is taken with clk_in low, where the master node of each
* synchroniser flop has neither pull-up nor pull-down, so closed and the
* divider's hold rest on leakage alone. At ff and -40 C that left the
* operating point unsolved. The nodes start at 0 V, which the low enable
* writes on every high phase of clk_in.
.ic v(xip.xgate_in.xsync1.master)=0 v(xip.xgate_in.xsync2.master)=0

* ------------------------------------------------------------------------------
* IP and its loads
* ------------------------------------------------------------------------------
Xip clk_in clk_fb clk_out gate_en pd_clear even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5 lead lag clk_div closed vdd 0 aegdel_analog
Xload_lead  lead    0 0 vdd_fix vdd_fix lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     0 0 vdd_fix vdd_fix lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div 0 0 vdd_fix vdd_fix clock_load sky130_fd_sc_hd__clkbuf_2
Cwire_lead  lead    0  5f
Cwire_lag   lag     0  5f
Cwire_clock clk_div 0  10f

* ------------------------------------------------------------------------------
* Enable sweep
* ------------------------------------------------------------------------------
* Sixteen gate copies on their own supply, each with its own source, see the
* enable fall and rise 1/16 of a period apart, so one run covers every phase.
Ven0   en_src0   0 PWL(0 {vdd} 3n {vdd} 3.05n 0 11n 0 11.05n {vdd})
Ven1   en_src1   0 PWL(0 {vdd} 3.07812n {vdd} 3.12812n 0 11.0781n 0 11.1281n {vdd})
Ven2   en_src2   0 PWL(0 {vdd} 3.15625n {vdd} 3.20625n 0 11.1562n 0 11.2063n {vdd})
Ven3   en_src3   0 PWL(0 {vdd} 3.23438n {vdd} 3.28437n 0 11.2344n 0 11.2844n {vdd})
Ven4   en_src4   0 PWL(0 {vdd} 3.3125n {vdd} 3.3625n 0 11.3125n 0 11.3625n {vdd})
Ven5   en_src5   0 PWL(0 {vdd} 3.39062n {vdd} 3.44062n 0 11.3906n 0 11.4406n {vdd})
Ven6   en_src6   0 PWL(0 {vdd} 3.46875n {vdd} 3.51875n 0 11.4688n 0 11.5188n {vdd})
Ven7   en_src7   0 PWL(0 {vdd} 3.54688n {vdd} 3.59687n 0 11.5469n 0 11.5969n {vdd})
Ven8   en_src8   0 PWL(0 {vdd} 3.625n {vdd} 3.675n 0 11.625n 0 11.675n {vdd})
Ven9   en_src9   0 PWL(0 {vdd} 3.70312n {vdd} 3.75312n 0 11.7031n 0 11.7531n {vdd})
Ven10  en_src10  0 PWL(0 {vdd} 3.78125n {vdd} 3.83125n 0 11.7812n 0 11.8313n {vdd})
Ven11  en_src11  0 PWL(0 {vdd} 3.85938n {vdd} 3.90937n 0 11.8594n 0 11.9094n {vdd})
Ven12  en_src12  0 PWL(0 {vdd} 3.9375n {vdd} 3.9875n 0 11.9375n 0 11.9875n {vdd})
Ven13  en_src13  0 PWL(0 {vdd} 4.01562n {vdd} 4.06562n 0 12.0156n 0 12.0656n {vdd})
Ven14  en_src14  0 PWL(0 {vdd} 4.09375n {vdd} 4.14375n 0 12.0938n 0 12.1438n {vdd})
Ven15  en_src15  0 PWL(0 {vdd} 4.17188n {vdd} 4.22187n 0 12.1719n 0 12.2219n {vdd})
Xsrc0   gen clk0   vdd_fix 0 clock_source
Xsrc1   gen clk1   vdd_fix 0 clock_source
Xsrc2   gen clk2   vdd_fix 0 clock_source
Xsrc3   gen clk3   vdd_fix 0 clock_source
Xsrc4   gen clk4   vdd_fix 0 clock_source
Xsrc5   gen clk5   vdd_fix 0 clock_source
Xsrc6   gen clk6   vdd_fix 0 clock_source
Xsrc7   gen clk7   vdd_fix 0 clock_source
Xsrc8   gen clk8   vdd_fix 0 clock_source
Xsrc9   gen clk9   vdd_fix 0 clock_source
Xsrc10  gen clk10  vdd_fix 0 clock_source
Xsrc11  gen clk11  vdd_fix 0 clock_source
Xsrc12  gen clk12  vdd_fix 0 clock_source
Xsrc13  gen clk13  vdd_fix 0 clock_source
Xsrc14  gen clk14  vdd_fix 0 clock_source
Xsrc15  gen clk15  vdd_fix 0 clock_source
Xen0    en_src0   0 0 vdd_fix vdd_fix en0   sky130_fd_sc_hd__buf_2
Xen1    en_src1   0 0 vdd_fix vdd_fix en1   sky130_fd_sc_hd__buf_2
Xen2    en_src2   0 0 vdd_fix vdd_fix en2   sky130_fd_sc_hd__buf_2
Xen3    en_src3   0 0 vdd_fix vdd_fix en3   sky130_fd_sc_hd__buf_2
Xen4    en_src4   0 0 vdd_fix vdd_fix en4   sky130_fd_sc_hd__buf_2
Xen5    en_src5   0 0 vdd_fix vdd_fix en5   sky130_fd_sc_hd__buf_2
Xen6    en_src6   0 0 vdd_fix vdd_fix en6   sky130_fd_sc_hd__buf_2
Xen7    en_src7   0 0 vdd_fix vdd_fix en7   sky130_fd_sc_hd__buf_2
Xen8    en_src8   0 0 vdd_fix vdd_fix en8   sky130_fd_sc_hd__buf_2
Xen9    en_src9   0 0 vdd_fix vdd_fix en9   sky130_fd_sc_hd__buf_2
Xen10   en_src10  0 0 vdd_fix vdd_fix en10  sky130_fd_sc_hd__buf_2
Xen11   en_src11  0 0 vdd_fix vdd_fix en11  sky130_fd_sc_hd__buf_2
Xen12   en_src12  0 0 vdd_fix vdd_fix en12  sky130_fd_sc_hd__buf_2
Xen13   en_src13  0 0 vdd_fix vdd_fix en13  sky130_fd_sc_hd__buf_2
Xen14   en_src14  0 0 vdd_fix vdd_fix en14  sky130_fd_sc_hd__buf_2
Xen15   en_src15  0 0 vdd_fix vdd_fix en15  sky130_fd_sc_hd__buf_2
Xgate0   clk0   en0   gated0   closed0   vdd_sweep 0 clock_gate
Xgate1   clk1   en1   gated1   closed1   vdd_sweep 0 clock_gate
Xgate2   clk2   en2   gated2   closed2   vdd_sweep 0 clock_gate
Xgate3   clk3   en3   gated3   closed3   vdd_sweep 0 clock_gate
Xgate4   clk4   en4   gated4   closed4   vdd_sweep 0 clock_gate
Xgate5   clk5   en5   gated5   closed5   vdd_sweep 0 clock_gate
Xgate6   clk6   en6   gated6   closed6   vdd_sweep 0 clock_gate
Xgate7   clk7   en7   gated7   closed7   vdd_sweep 0 clock_gate
Xgate8   clk8   en8   gated8   closed8   vdd_sweep 0 clock_gate
Xgate9   clk9   en9   gated9   closed9   vdd_sweep 0 clock_gate
Xgate10  clk10  en10  gated10  closed10  vdd_sweep 0 clock_gate
Xgate11  clk11  en11  gated11  closed11  vdd_sweep 0 clock_gate
Xgate12  clk12  en12  gated12  closed12  vdd_sweep 0 clock_gate
Xgate13  clk13  en13  gated13  closed13  vdd_sweep 0 clock_gate
Xgate14  clk14  en14  gated14  closed14  vdd_sweep 0 clock_gate
Xgate15  clk15  en15  gated15  closed15  vdd_sweep 0 clock_gate

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cgated0   gated0   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated1   gated1   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated2   gated2   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated3   gated3   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated4   gated4   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated5   gated5   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated6   gated6   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated7   gated7   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated8   gated8   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated9   gated9   0  10f   $ delay cell, detector and divider inputs, estimated
Cgated10  gated10  0  10f   $ delay cell, detector and divider inputs, estimated
Cgated11  gated11  0  10f   $ delay cell, detector and divider inputs, estimated
Cgated12  gated12  0  10f   $ delay cell, detector and divider inputs, estimated
Cgated13  gated13  0  10f   $ delay cell, detector and divider inputs, estimated
Cgated14  gated14  0  10f   $ delay cell, detector and divider inputs, estimated
Cgated15  gated15  0  10f   $ delay cell, detector and divider inputs, estimated

.save i(Vdd) v(vdd) v(closed) v(gated0) v(gated1) v(gated2) v(gated3) v(gated4) v(gated5) v(gated6) v(gated7) v(gated8) v(gated9) v(gated10) v(gated11) v(gated12) v(gated13) v(gated14) v(gated15)
.tran 25p 20n

.control
set num_threads=1
option klu
run

* mean IP current over 8 periods in standby
let supply = 1
let closed_level = 0
meas tran supply avg i(Vdd) from=10n to=20n
meas tran closed_level min v(closed) from=10n to=20n
if supply < 1 and closed_level > 0.9*v(vdd)[1]
  let current_ua = -supply*1e6
  echo "current_ua = $&current_ua"
else
  echo "current_ua measure failed"
end

* narrowest pulse at every gate copy
* High pulses are timed at 20 % and low pulses at 80 % of the supply, so a pulse
* that never reaches full swing still shows up as a narrow one.
let low = 0.2*v(vdd)[1]
let high = 0.8*v(vdd)[1]
let narrowest = 1
let pulses = 0
let closings = 0
let k = 0
while k < 16
  let starts = vector(2)*8n + 1.75n + k*0.078125n
  let edge = 0
  while edge < 2
    let after = starts[edge]
    let longest = 0
    let n = 0
    while n < 3
      let rise_low = -1
      let fall_low = -1
      let fall_high = -1
      let rise_high = -1
      meas tran rise_low when v(gated$&k)=$&low rise=1 td=$&after
      if rise_low > 0
        meas tran fall_low when v(gated$&k)=$&low fall=1 td=$&rise_low
        meas tran fall_high when v(gated$&k)=$&high fall=1 td=$&rise_low
      end
      if fall_high > 0
        meas tran rise_high when v(gated$&k)=$&high rise=1 td=$&fall_high
      end
      if fall_low > 0 and rise_high > 0
        let pulses = pulses + 1
        let width = fall_low - rise_low
        let gap = rise_high - fall_high
        if width < narrowest
          let narrowest = width
        end
        if gap < narrowest
          let narrowest = gap
        end
        if gap > longest
          let longest = gap
        end
        let after = fall_low
      else
        let n = 3
      end
      let n = n + 1
    end
    if edge = 0 and longest > 4n
      let closings = closings + 1
    end
    let edge = edge + 1
  end
  let k = k + 1
end

* every copy must close once and show three pulses after each enable edge
if closings = 16 and pulses = 96
  let min_pulse_ps = narrowest*1e12
  echo "min_pulse_ps = $&min_pulse_ps"
else
  echo "min_pulse_ps measure failed"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
