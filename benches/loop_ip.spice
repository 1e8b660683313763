* ------------------------------------------------------------------------------
* loop_ip.spice    IP with the logic's drivers and input loads
* ------------------------------------------------------------------------------
* Included by the loop bench's whole-IP decks. Each code pin is driven by a
* kit buffer from the node <pin>_src, which a deck drives.

Xip
+ clk_in clk_fb clk_out gate_en pd_clear even0 even1 even2 even3 even4 odd0 odd1 odd2 odd3 odd4 use_odd load
+ fine0 fine1 fine2 fine3 fine4 fine5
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
Xdrive_load      load_src      vss vss vdd_logic vdd_logic load      sky130_fd_sc_hd__buf_2
Xdrive_gate_en   gate_en_src   vss vss vdd_logic vdd_logic gate_en   sky130_fd_sc_hd__buf_2
Xdrive_fine0     fine0_src     vss vss vdd_logic vdd_logic fine0     sky130_fd_sc_hd__buf_2
Xdrive_fine1     fine1_src     vss vss vdd_logic vdd_logic fine1     sky130_fd_sc_hd__buf_2
Xdrive_fine2     fine2_src     vss vss vdd_logic vdd_logic fine2     sky130_fd_sc_hd__buf_2
Xdrive_fine3     fine3_src     vss vss vdd_logic vdd_logic fine3     sky130_fd_sc_hd__buf_2
Xdrive_fine4     fine4_src     vss vss vdd_logic vdd_logic fine4     sky130_fd_sc_hd__buf_2
Xdrive_fine5     fine5_src     vss vss vdd_logic vdd_logic fine5     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Logic inputs as loads
* ------------------------------------------------------------------------------
Xload_lead  lead    vss vss vdd_logic vdd_logic lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     vss vss vdd_logic vdd_logic lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div vss vss vdd_logic vdd_logic clock_load sky130_fd_sc_hd__buf_2
Cwire_lead  lead    vss 5f
Cwire_lag   lag     vss 5f
Cwire_clock clk_div vss 10f
