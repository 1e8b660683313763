* ------------------------------------------------------------------------------
* handoff_circuit.spice    Circuit of the two line handoff benches
* ------------------------------------------------------------------------------
* The analog top at 800 MHz with the clock tree, so the line runs behind the
* input receiver, and the logic's kit buffers on every code pin. Each deck gives
* the tap sources (even_source0-4, odd_source0-4, use_source), the load toggle
* (load_source) and three selectors of the fine code, 0 or 1 V: sel32 for code
* 32, sel_up for the up handoff's code 32 - K and sel_down for the down
* handoff's code K; with none of them high the code is 0. The bits of the two
* handoff codes are DC sources at 0 V (Vup_bit0-4, Vdown_bit0-4) that the
* probe script alters once K is measured.

Vdd   vdd     0 {vdd}
Vfix  vdd_fix 0 {vdd}
Vss   vss     0 0
Vgen  gen     0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Xsource gen clk_in vdd_fix vss clock_source

* ------------------------------------------------------------------------------
* Analog top and clock tree
* ------------------------------------------------------------------------------
Xip clk_in clk_fb clk_out gate_en pd_clear
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5
+ lead lag clk_div closed vdd vss
+ aegdel_analog
Xtree clk_out clk_fb vdd_fix vss clock_tree

* The gate opens before the first edge. Its flops' master nodes float while
* clk_in is low, so they start at the level the high enable writes.
.ic v(xip.xgate_in.xsync1.master)={vdd} v(xip.xgate_in.xsync2.master)={vdd}
.ic v(xip.xgate_fb.xsync1.master)={vdd} v(xip.xgate_fb.xsync2.master)={vdd}

* logic pins, through the logic's kit buffers
Xd_gate_en  vdd_fix 0 0 vdd_fix vdd_fix gate_en  sky130_fd_sc_hd__buf_2
Xd_pd_clear 0       0 0 vdd_fix vdd_fix pd_clear sky130_fd_sc_hd__buf_2
Xload_lead  lead    0 0 vdd_fix vdd_fix lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     0 0 vdd_fix vdd_fix lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div 0 0 vdd_fix vdd_fix clock_load sky130_fd_sc_hd__clkbuf_2
Cwire_lead  lead    0  5f
Cwire_lag   lag     0  5f
Cwire_clock clk_div 0  10f

* ------------------------------------------------------------------------------
* Tap codes, through kit buffers as the logic drives them
* ------------------------------------------------------------------------------
Xeven0  even_source0  vss vss vdd vdd even0    sky130_fd_sc_hd__buf_2
Xeven1  even_source1  vss vss vdd vdd even1    sky130_fd_sc_hd__buf_2
Xeven2  even_source2  vss vss vdd vdd even2    sky130_fd_sc_hd__buf_2
Xeven3  even_source3  vss vss vdd vdd even3    sky130_fd_sc_hd__buf_2
Xeven4  even_source4  vss vss vdd vdd even4    sky130_fd_sc_hd__buf_2
Xodd0   odd_source0   vss vss vdd vdd odd0     sky130_fd_sc_hd__buf_2
Xodd1   odd_source1   vss vss vdd vdd odd1     sky130_fd_sc_hd__buf_2
Xodd2   odd_source2   vss vss vdd vdd odd2     sky130_fd_sc_hd__buf_2
Xodd3   odd_source3   vss vss vdd vdd odd3     sky130_fd_sc_hd__buf_2
Xodd4   odd_source4   vss vss vdd vdd odd4     sky130_fd_sc_hd__buf_2
Xuse    use_source    vss vss vdd vdd use_odd  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Fine code and load toggle
* ------------------------------------------------------------------------------
Vup_bit0    up_bit0    0 0
Vup_bit1    up_bit1    0 0
Vup_bit2    up_bit2    0 0
Vup_bit3    up_bit3    0 0
Vup_bit4    up_bit4    0 0
Vdown_bit0  down_bit0  0 0
Vdown_bit1  down_bit1  0 0
Vdown_bit2  down_bit2  0 0
Vdown_bit3  down_bit3  0 0
Vdown_bit4  down_bit4  0 0
Bfine0  fine_source0  0 V = {vdd} * (v(sel32) + v(sel_up) * v(up_bit0) + v(sel_down) * v(down_bit0))
Bfine1  fine_source1  0 V = {vdd} * (v(sel32) + v(sel_up) * v(up_bit1) + v(sel_down) * v(down_bit1))
Bfine2  fine_source2  0 V = {vdd} * (v(sel32) + v(sel_up) * v(up_bit2) + v(sel_down) * v(down_bit2))
Bfine3  fine_source3  0 V = {vdd} * (v(sel32) + v(sel_up) * v(up_bit3) + v(sel_down) * v(down_bit3))
Bfine4  fine_source4  0 V = {vdd} * (v(sel32) + v(sel_up) * v(up_bit4) + v(sel_down) * v(down_bit4))
Bfine5  fine_source5  0 V = {vdd} * v(sel32)
Xfine0  fine_source0  vss vss vdd vdd fine0    sky130_fd_sc_hd__buf_2
Xfine1  fine_source1  vss vss vdd vdd fine1    sky130_fd_sc_hd__buf_2
Xfine2  fine_source2  vss vss vdd vdd fine2    sky130_fd_sc_hd__buf_2
Xfine3  fine_source3  vss vss vdd vdd fine3    sky130_fd_sc_hd__buf_2
Xfine4  fine_source4  vss vss vdd vdd fine4    sky130_fd_sc_hd__buf_2
Xfine5  fine_source5  vss vss vdd vdd fine5    sky130_fd_sc_hd__buf_2
Xload   load_source   vss vss vdd vdd load     sky130_fd_sc_hd__buf_2

* Code 0 from power-up. Every plate starts at ground, and the hold pfets
* take the off plates to the supply long before the first change.
.ic v(xip.xfine.plate0)=0 v(xip.xfine.plate1)=0 v(xip.xfine.plate2)=0 v(xip.xfine.plate3)=0 v(xip.xfine.plate4)=0 v(xip.xfine.plate5)=0 v(xip.xfine.plate6)=0 v(xip.xfine.plate7)=0 v(xip.xfine.plate8)=0 v(xip.xfine.plate9)=0 v(xip.xfine.plate10)=0 v(xip.xfine.plate11)=0 v(xip.xfine.plate12)=0 v(xip.xfine.plate13)=0 v(xip.xfine.plate14)=0 v(xip.xfine.plate15)=0
.ic v(xip.xfine.plate16)=0 v(xip.xfine.plate17)=0 v(xip.xfine.plate18)=0 v(xip.xfine.plate19)=0 v(xip.xfine.plate20)=0 v(xip.xfine.plate21)=0 v(xip.xfine.plate22)=0 v(xip.xfine.plate23)=0 v(xip.xfine.plate24)=0 v(xip.xfine.plate25)=0 v(xip.xfine.plate26)=0 v(xip.xfine.plate27)=0 v(xip.xfine.plate28)=0 v(xip.xfine.plate29)=0 v(xip.xfine.plate30)=0 v(xip.xfine.plate31)=0
