* ------------------------------------------------------------------------------
* loop_ip.spice    IP with the logic's drivers and input loads
* ------------------------------------------------------------------------------
* Included by the loop bench's whole-IP decks. Each code pin is driven by a
* kit buffer from the node <pin>_src, which a deck drives.

Xip
+ clk_in clk_fb clk_out gate_en pd_clear even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ lead lag clk_div closed vdd vss
+ aegdel_analog

* ------------------------------------------------------------------------------
* Logic output drivers
* ------------------------------------------------------------------------------
Xdrive_pd_clear  pd_clear_src  vss vss vdd_logic vdd_logic pd_clear  sky130_fd_sc_hd__buf_2
Xdrive_even0     even0_src     vss vss vdd_logic vdd_logic even0     sky130_fd_sc_hd__buf_2
Xdrive_even1     even1_src     vss vss vdd_logic vdd_logic even1     sky130_fd_sc_hd__buf_2
Xdrive_even2     even2_src     vss vss vdd_logic vdd_logic even2     sky130_fd_sc_hd__buf_2
Xdrive_even3     even3_src     vss vss vdd_logic vdd_logic even3     sky130_fd_sc_hd__buf_2
Xdrive_even4     even4_src     vss vss vdd_logic vdd_logic even4     sky130_fd_sc_hd__buf_2
Xdrive_odd0      odd0_src      vss vss vdd_logic vdd_logic odd0      sky130_fd_sc_hd__buf_2
Xdrive_odd1      odd1_src      vss vss vdd_logic vdd_logic odd1      sky130_fd_sc_hd__buf_2
Xdrive_odd2      odd2_src      vss vss vdd_logic vdd_logic odd2      sky130_fd_sc_hd__buf_2
Xdrive_odd3      odd3_src      vss vss vdd_logic vdd_logic odd3      sky130_fd_sc_hd__buf_2
Xdrive_odd4      odd4_src      vss vss vdd_logic vdd_logic odd4      sky130_fd_sc_hd__buf_2
Xdrive_use_odd   use_odd_src   vss vss vdd_logic vdd_logic use_odd   sky130_fd_sc_hd__buf_2
Xdrive_gate_en   gate_en_src   vss vss vdd_logic vdd_logic gate_en   sky130_fd_sc_hd__buf_2
Xdrive_fine0     fine0_src     vss vss vdd_logic vdd_logic fine0     sky130_fd_sc_hd__buf_2
Xdrive_fine1     fine1_src     vss vss vdd_logic vdd_logic fine1     sky130_fd_sc_hd__buf_2
Xdrive_fine2     fine2_src     vss vss vdd_logic vdd_logic fine2     sky130_fd_sc_hd__buf_2
Xdrive_fine3     fine3_src     vss vss vdd_logic vdd_logic fine3     sky130_fd_sc_hd__buf_2
Xdrive_fine4     fine4_src     vss vss vdd_logic vdd_logic fine4     sky130_fd_sc_hd__buf_2
Xdrive_fine5     fine5_src     vss vss vdd_logic vdd_logic fine5     sky130_fd_sc_hd__buf_2
Xdrive_fine6     fine6_src     vss vss vdd_logic vdd_logic fine6     sky130_fd_sc_hd__buf_2
Xdrive_fine7     fine7_src     vss vss vdd_logic vdd_logic fine7     sky130_fd_sc_hd__buf_2
Xdrive_fine8     fine8_src     vss vss vdd_logic vdd_logic fine8     sky130_fd_sc_hd__buf_2
Xdrive_fine9     fine9_src     vss vss vdd_logic vdd_logic fine9     sky130_fd_sc_hd__buf_2
Xdrive_fine10    fine10_src    vss vss vdd_logic vdd_logic fine10    sky130_fd_sc_hd__buf_2
Xdrive_fine11    fine11_src    vss vss vdd_logic vdd_logic fine11    sky130_fd_sc_hd__buf_2
Xdrive_fine12    fine12_src    vss vss vdd_logic vdd_logic fine12    sky130_fd_sc_hd__buf_2
Xdrive_fine13    fine13_src    vss vss vdd_logic vdd_logic fine13    sky130_fd_sc_hd__buf_2
Xdrive_fine14    fine14_src    vss vss vdd_logic vdd_logic fine14    sky130_fd_sc_hd__buf_2
Xdrive_fine15    fine15_src    vss vss vdd_logic vdd_logic fine15    sky130_fd_sc_hd__buf_2
Xdrive_fine16    fine16_src    vss vss vdd_logic vdd_logic fine16    sky130_fd_sc_hd__buf_2
Xdrive_fine17    fine17_src    vss vss vdd_logic vdd_logic fine17    sky130_fd_sc_hd__buf_2
Xdrive_fine18    fine18_src    vss vss vdd_logic vdd_logic fine18    sky130_fd_sc_hd__buf_2
Xdrive_fine19    fine19_src    vss vss vdd_logic vdd_logic fine19    sky130_fd_sc_hd__buf_2
Xdrive_fine20    fine20_src    vss vss vdd_logic vdd_logic fine20    sky130_fd_sc_hd__buf_2
Xdrive_fine21    fine21_src    vss vss vdd_logic vdd_logic fine21    sky130_fd_sc_hd__buf_2
Xdrive_fine22    fine22_src    vss vss vdd_logic vdd_logic fine22    sky130_fd_sc_hd__buf_2
Xdrive_fine23    fine23_src    vss vss vdd_logic vdd_logic fine23    sky130_fd_sc_hd__buf_2
Xdrive_fine24    fine24_src    vss vss vdd_logic vdd_logic fine24    sky130_fd_sc_hd__buf_2
Xdrive_fine25    fine25_src    vss vss vdd_logic vdd_logic fine25    sky130_fd_sc_hd__buf_2
Xdrive_fine26    fine26_src    vss vss vdd_logic vdd_logic fine26    sky130_fd_sc_hd__buf_2
Xdrive_fine27    fine27_src    vss vss vdd_logic vdd_logic fine27    sky130_fd_sc_hd__buf_2
Xdrive_fine28    fine28_src    vss vss vdd_logic vdd_logic fine28    sky130_fd_sc_hd__buf_2
Xdrive_fine29    fine29_src    vss vss vdd_logic vdd_logic fine29    sky130_fd_sc_hd__buf_2
Xdrive_fine30    fine30_src    vss vss vdd_logic vdd_logic fine30    sky130_fd_sc_hd__buf_2
Xdrive_fine31    fine31_src    vss vss vdd_logic vdd_logic fine31    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Logic inputs as loads
* ------------------------------------------------------------------------------
Xload_lead  lead    vss vss vdd_logic vdd_logic lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     vss vss vdd_logic vdd_logic lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div vss vss vdd_logic vdd_logic clock_load sky130_fd_sc_hd__buf_2
Cwire_lead  lead    vss 5f
Cwire_lag   lag     vss 5f
Cwire_clock clk_div vss 10f
