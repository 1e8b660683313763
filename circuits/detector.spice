* ------------------------------------------------------------------------------
* detector.spice    Precharge phase detector with isolated reset
* ------------------------------------------------------------------------------
* After A Design of Phase-Frequency Detector for Low Jitter and Fast Locking
* Time of PLL, 2.1.1.

.subckt detector ref fb clear hold lead lag vdd vss

* reset inverters
Xref_n_p         ref_n            ref          vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26                   $ back at the rail before the next edge, through the drawn wiring
Xref_n_n         ref_n            ref          vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ long fall sets a reset window that empties the precharge node at ss
Xfb_n_p          fb_n             fb           vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xfb_n_n          fb_n             fb           vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* up precharge node
Xup_pre          up_pre_mid       ref          vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xup_block        up_pc            dn           up_pre_mid       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26                   $ opposite output holds the node low
Xup_reset        up_pc            fb           up_reset_mid     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58                   $ reset speed, one side of the race
Xup_reset_n      up_reset_mid     fb_n         vss              vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58                   $ driven through the inverter, so only the edge resets

* up evaluation
Xup_load         up_b             up_pc        vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xup_eval         up_b             up_pc        up_eval_mid      vss  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58                   $ on top, so a dead node gives no charge-sharing dip
Xup_clock        up_eval_mid      ref          vss              vss  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58                   $ evaluation speed with the drawn up_b, other side of the race

* up output, slowed fall
Xup_out_p        up               up_b         vdd              vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58                   $ carries the drawn up wiring across the cell
Xup_out_n        up               up_b         vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ weak pull-down stretches short pulses

* up hold in standby
Xup_hold         up_b             hold_b       vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ both clocks stop low with up_pc high, so up_b would float

* up copy with a full-speed fall
Xup_sharp_p      up_sharp         up_b         vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26                   $ unstretched copy for the long test
Xup_sharp_n      up_sharp         up_b         vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dn precharge node
Xdn_pre          dn_pre_mid       fb           vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_block        dn_pc            up           dn_pre_mid       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_reset        dn_pc            ref          dn_reset_mid     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdn_reset_n      dn_reset_mid     ref_n        vss              vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* dn evaluation
Xdn_load         dn_b             dn_pc        vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_eval         dn_b             dn_pc        dn_eval_mid      vss  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
Xdn_clock        dn_eval_mid      fb           vss              vss  sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58

* dn output, slowed fall
Xdn_out_p        dn               dn_b         vdd              vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xdn_out_n        dn               dn_b         vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dn hold in standby
Xdn_hold         dn_b             hold_b       vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dn copy with a full-speed fall
Xdn_sharp_p      dn_sharp         dn_b         vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_sharp_n      dn_sharp         dn_b         vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* lead raw latch
Xlead_raw_p      lead_raw         lead_raw_b   vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ short, so the latch regenerates within one short set pulse
Xlead_raw_n      lead_raw         lead_raw_b   vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlead_raw_fb_p   lead_raw_b       lead_raw     vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ weak, so the set stack wins at once
Xlead_raw_fb_n   lead_raw_b       lead_raw     vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlead_raw_set    lead_raw_b       up           vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlead_raw_clear  lead_raw         clear_pulse  vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* lag raw latch
Xlag_raw_p       lag_raw          lag_raw_b    vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_raw_n       lag_raw          lag_raw_b    vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_raw_fb_p    lag_raw_b        lag_raw      vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_raw_fb_n    lag_raw_b        lag_raw      vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_raw_set     lag_raw_b        dn           vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlag_raw_clear   lag_raw          clear_pulse  vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* A pulse still high after its own input has fallen means the error has
* wrapped past half a period, so it counts for the other side. The test uses
* the unstretched copy, because the slowed fall of Up and Dn reaches the
* falling edge at the slow corner, and its own fast inverter of the input,
* because the reset inverter's slow fall would overlap every pulse's start.

* long-test inverters
Xref_low_p       ref_low          ref          vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ small, so the receiver's load grows little
Xref_low_n       ref_low          ref          vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ falls a stage ahead of up_sharp's rise
Xfb_low_p        fb_low           fb           vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xfb_low_n        fb_low           fb           vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* up long latch
Xup_long_p       up_long          up_long_b    vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ slow, so the brief overlap at each pulse start is ignored
Xup_long_n       up_long          up_long_b    vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xup_long_fb_p    up_long_b        up_long      vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xup_long_fb_n    up_long_b        up_long      vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xup_long_set0    up_long_b        up_sharp     up_long_set_mid  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xup_long_set1    up_long_set_mid  ref_low      vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26                   $ off before up_sharp rises, so a pulse start never dips up_long_b
Xup_long_clear   up_long          clear_pulse  vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* dn long latch
Xdn_long_p       dn_long          dn_long_b    vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdn_long_n       dn_long          dn_long_b    vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdn_long_fb_p    dn_long_b        dn_long      vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdn_long_fb_n    dn_long_b        dn_long      vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdn_long_set0    dn_long_b        dn_sharp     dn_long_set_mid  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_long_set1    dn_long_set_mid  fb_low       vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdn_long_clear   dn_long          clear_pulse  vss              vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* lead output
Xlead_a1_p       lead_mid         lead_raw     vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlead_a2_p       lead_mid         up_long_b    vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlead_b_p        lead_b           dn_long      lead_mid         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlead_a1_n       lead_b           lead_raw     lead_and         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlead_a2_n       lead_and         up_long_b    vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlead_b_n        lead_b           dn_long      vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlead_drive_p    lead             lead_b       vdd              vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xlead_drive_n    lead             lead_b       vss              vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* lag output
Xlag_a1_p        lag_mid          lag_raw      vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlag_a2_p        lag_mid          dn_long_b    vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlag_b_p         lag_b            up_long      lag_mid          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlag_a1_n        lag_b            lag_raw      lag_and          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_a2_n        lag_and          dn_long_b    vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_b_n         lag_b            up_long      vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlag_drive_p     lag              lag_b        vdd              vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xlag_drive_n     lag              lag_b        vss              vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* clear pulse on either edge
Xclear_d1_p      clear_d1         clear        vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42                   $ four long inverters set the pulse width
Xclear_d1_n      clear_d1         clear        vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d2_p      clear_d2         clear_d1     vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d2_n      clear_d2         clear_d1     vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d3_p      clear_d3         clear_d2     vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d3_n      clear_d3         clear_d2     vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d4_p      clear_late       clear_d3     vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_d4_n      clear_late       clear_d3     vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xclear_xor clear clear_late vss vss vdd vdd clear_pulse sky130_fd_sc_hd__xor2_1

* hold inverter
Xhold_b_p        hold_b           hold         vdd              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xhold_b_n        hold_b           hold         vss              vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends detector
