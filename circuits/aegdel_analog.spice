* ------------------------------------------------------------------------------
* aegdel_analog.spice    Analog top: wiring of the Aegdel blocks
* ------------------------------------------------------------------------------

.subckt aegdel_analog
+ clk_in clk_fb clk_out gate_en pd_clear
+ even0 even1 even2 even3 even4
+ odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5
+ lead lag clk_div closed vdd vss

* input and feedback receivers
Xgate_in clk_in gate_en clk_gated closed    vdd vss clock_gate
Xgate_fb clk_fb vdd     fb_gated  fb_closed vdd vss clock_gate

* coarse line and tap select
Xline clk_gated group0 group1 group2 group3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vss coarse_line
Xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load line_out retime capture
+ group0 group1 group2 group3 vdd vss tap_select

* fine stage, latched on the tap select's retiming clock, and output buffer
Xfine line_out fine0 fine1 fine2 fine3 fine4 fine5 retime capture fine_out vdd vss fine_stage
Xbuffer fine_out clk_out vdd vss output_buffer

* detector and divider
Xdetector clk_gated fb_gated pd_clear closed lead lag vdd vss detector
Xdivider  clk_gated closed clk_div vdd vss divider

* feedback receiver dummies
* The feedback gate carries a copy of the line's first cell and of the
* divider's input, so both receivers see the same load and delay.
Xline_dummy    fb_gated vss dummy_line vdd vss delay_cell
Xdivider_dummy fb_gated vdd dummy_div  vdd vss divider
.ends aegdel_analog
