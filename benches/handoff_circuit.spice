* ------------------------------------------------------------------------------
* handoff_circuit.spice    Circuit of the two line handoff benches
* ------------------------------------------------------------------------------
* The whole line at 800 MHz with tap select, fine stage, output buffer and
* clock tree, and the logic's kit buffers on every code pin. Each deck gives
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
* Line, select, fine stage, buffer and clock tree
* ------------------------------------------------------------------------------
Xline clk_in group0 group1 group2 group3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vss coarse_line
Xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load line_out retime capture
+ group0 group1 group2 group3 vdd vss tap_select
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer
Xtree clk_out clk_fb vdd_fix vss clock_tree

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
.ic v(xfine.plate0)=0 v(xfine.plate1)=0 v(xfine.plate2)=0 v(xfine.plate3)=0 v(xfine.plate4)=0 v(xfine.plate5)=0 v(xfine.plate6)=0 v(xfine.plate7)=0 v(xfine.plate8)=0 v(xfine.plate9)=0 v(xfine.plate10)=0 v(xfine.plate11)=0 v(xfine.plate12)=0 v(xfine.plate13)=0 v(xfine.plate14)=0 v(xfine.plate15)=0
.ic v(xfine.plate16)=0 v(xfine.plate17)=0 v(xfine.plate18)=0 v(xfine.plate19)=0 v(xfine.plate20)=0 v(xfine.plate21)=0 v(xfine.plate22)=0 v(xfine.plate23)=0 v(xfine.plate24)=0 v(xfine.plate25)=0 v(xfine.plate26)=0 v(xfine.plate27)=0 v(xfine.plate28)=0 v(xfine.plate29)=0 v(xfine.plate30)=0 v(xfine.plate31)=0
