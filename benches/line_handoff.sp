Aegdel line handoff bench: handoffs across the launch phase at 800 MHz
.include $ROOT/circuits/coarse_line.spice
.include $ROOT/benches/fixtures.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period  = 1.25n
.param edge    = 30p

* launch times of the code bus and load toggle
.param start    = 0.85n     $ two toggles after power-up, 0.85n and 4.6n
.param event0   = 9.6n
.param event1   = 14.6n
.param event2   = 19.6n
.param event3   = 24.6n
.param event4   = 29.6n
.param up0      = 34.6n
.param up1      = 44.756n
.param up2      = 54.913n
.param up3      = 65.069n
.param up4      = 75.225n
.param up5      = 85.381n
.param up6      = 95.537n
.param up7      = 105.69n
.param back0    = 39.6n
.param back1    = 49.756n
.param back2    = 59.913n
.param back3    = 70.069n
.param back4    = 80.225n
.param back5    = 90.381n
.param back6    = 100.54n
.param back7    = 110.69n
.param idle0    = 115.69n
.param idle1    = 121.63n
.param idle2    = 127.57n
.param idle3    = 133.51n
.param idle4    = 139.44n
.param move0    = 117.57n
.param move1    = 123.51n
.param move2    = 129.44n
.param move3    = 135.38n
.param move4    = 141.32n

* handoff codes, set from the probe run
.param up_bit0 = 0
.param up_bit1 = 0
.param up_bit2 = 0
.param up_bit3 = 0
.param up_bit4 = 0
.param down_bit0 = 0
.param down_bit1 = 0
.param down_bit2 = 0
.param down_bit3 = 0
.param down_bit4 = 0

* ------------------------------------------------------------------------------
* Supplies and clock source
* ------------------------------------------------------------------------------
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
* Taps 16 (even tree) and 17 (odd tree) carry the handoffs. The moves that
* follow step to tap 15, jump to 32, step to 31, jump to 48 and step to 47,
* each idle tree set one and a half periods before its select.
Veven0  even_source0  0 pwl(0 0)
Veven1  even_source1  0 pwl(0 0)
Veven2  even_source2  0 pwl(0 0)
Veven3  even_source3  0 pwl(0 {vdd} {idle1} {vdd} {idle1+edge} 0 {idle3} 0 {idle3+edge} {vdd})
Veven4  even_source4  0 pwl(0 0 {idle1} 0 {idle1+edge} {vdd})
Vodd0   odd_source0   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd})
Vodd1   odd_source1   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd})
Vodd2   odd_source2   0 pwl(0 0 {idle0} 0 {idle0+edge} {vdd})
Vodd3   odd_source3   0 pwl(0 {vdd} {idle0} {vdd} {idle0+edge} 0 {idle2} 0 {idle2+edge} {vdd} {idle4} {vdd} {idle4+edge} 0)
Vodd4   odd_source4   0 pwl(0 0 {idle4} 0 {idle4+edge} {vdd})
Vuse    use_source    0 pwl(0 0 {event1} 0 {event1+edge} {vdd} {event3} {vdd} {event3+edge} 0 {up0} 0 {up0+edge} {vdd} {back0} {vdd} {back0+edge} 0 {up1} 0 {up1+edge} {vdd} {back1} {vdd} {back1+edge} 0 {up2} 0 {up2+edge} {vdd} {back2} {vdd} {back2+edge} 0 {up3} 0 {up3+edge} {vdd} {back3} {vdd} {back3+edge} 0 {up4} 0 {up4+edge} {vdd} {back4} {vdd} {back4+edge} 0 {up5} 0 {up5+edge} {vdd} {back5} {vdd} {back5+edge} 0 {up6} 0 {up6+edge} {vdd} {back6} {vdd} {back6+edge} 0 {up7} 0 {up7+edge} {vdd} {back7} {vdd} {back7+edge} 0 {move0} 0 {move0+edge} {vdd} {move1} {vdd} {move1+edge} 0 {move2} 0 {move2+edge} {vdd} {move3} {vdd} {move3+edge} 0 {move4} 0 {move4+edge} {vdd})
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
* Code 0 from power-up, whose plates start at ground by .ic, then code 32
* while the node is high. The up handoff goes from tap 16 at code 32 to tap 17
* at 32 - K and the down handoff from tap 17 at code 0 to tap 16 at K. The
* sweep repeats the up handoff and its reverse with the launch moved by an
* eighth of a period each time.
Vfine0  fine_source0  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} {up_bit0*vdd} {event2} {up_bit0*vdd} {event2+edge} 0 {event3} 0 {event3+edge} {down_bit0*vdd} {event4} {down_bit0*vdd} {event4+edge} {vdd} {up0} {vdd} {up0+edge} {up_bit0*vdd} {back0} {up_bit0*vdd} {back0+edge} {vdd} {up1} {vdd} {up1+edge} {up_bit0*vdd} {back1} {up_bit0*vdd} {back1+edge} {vdd} {up2} {vdd} {up2+edge} {up_bit0*vdd} {back2} {up_bit0*vdd} {back2+edge} {vdd} {up3} {vdd} {up3+edge} {up_bit0*vdd} {back3} {up_bit0*vdd} {back3+edge} {vdd} {up4} {vdd} {up4+edge} {up_bit0*vdd} {back4} {up_bit0*vdd} {back4+edge} {vdd} {up5} {vdd} {up5+edge} {up_bit0*vdd} {back5} {up_bit0*vdd} {back5+edge} {vdd} {up6} {vdd} {up6+edge} {up_bit0*vdd} {back6} {up_bit0*vdd} {back6+edge} {vdd} {up7} {vdd} {up7+edge} {up_bit0*vdd} {back7} {up_bit0*vdd} {back7+edge} {vdd})
Vfine1  fine_source1  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} {up_bit1*vdd} {event2} {up_bit1*vdd} {event2+edge} 0 {event3} 0 {event3+edge} {down_bit1*vdd} {event4} {down_bit1*vdd} {event4+edge} {vdd} {up0} {vdd} {up0+edge} {up_bit1*vdd} {back0} {up_bit1*vdd} {back0+edge} {vdd} {up1} {vdd} {up1+edge} {up_bit1*vdd} {back1} {up_bit1*vdd} {back1+edge} {vdd} {up2} {vdd} {up2+edge} {up_bit1*vdd} {back2} {up_bit1*vdd} {back2+edge} {vdd} {up3} {vdd} {up3+edge} {up_bit1*vdd} {back3} {up_bit1*vdd} {back3+edge} {vdd} {up4} {vdd} {up4+edge} {up_bit1*vdd} {back4} {up_bit1*vdd} {back4+edge} {vdd} {up5} {vdd} {up5+edge} {up_bit1*vdd} {back5} {up_bit1*vdd} {back5+edge} {vdd} {up6} {vdd} {up6+edge} {up_bit1*vdd} {back6} {up_bit1*vdd} {back6+edge} {vdd} {up7} {vdd} {up7+edge} {up_bit1*vdd} {back7} {up_bit1*vdd} {back7+edge} {vdd})
Vfine2  fine_source2  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} {up_bit2*vdd} {event2} {up_bit2*vdd} {event2+edge} 0 {event3} 0 {event3+edge} {down_bit2*vdd} {event4} {down_bit2*vdd} {event4+edge} {vdd} {up0} {vdd} {up0+edge} {up_bit2*vdd} {back0} {up_bit2*vdd} {back0+edge} {vdd} {up1} {vdd} {up1+edge} {up_bit2*vdd} {back1} {up_bit2*vdd} {back1+edge} {vdd} {up2} {vdd} {up2+edge} {up_bit2*vdd} {back2} {up_bit2*vdd} {back2+edge} {vdd} {up3} {vdd} {up3+edge} {up_bit2*vdd} {back3} {up_bit2*vdd} {back3+edge} {vdd} {up4} {vdd} {up4+edge} {up_bit2*vdd} {back4} {up_bit2*vdd} {back4+edge} {vdd} {up5} {vdd} {up5+edge} {up_bit2*vdd} {back5} {up_bit2*vdd} {back5+edge} {vdd} {up6} {vdd} {up6+edge} {up_bit2*vdd} {back6} {up_bit2*vdd} {back6+edge} {vdd} {up7} {vdd} {up7+edge} {up_bit2*vdd} {back7} {up_bit2*vdd} {back7+edge} {vdd})
Vfine3  fine_source3  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} {up_bit3*vdd} {event2} {up_bit3*vdd} {event2+edge} 0 {event3} 0 {event3+edge} {down_bit3*vdd} {event4} {down_bit3*vdd} {event4+edge} {vdd} {up0} {vdd} {up0+edge} {up_bit3*vdd} {back0} {up_bit3*vdd} {back0+edge} {vdd} {up1} {vdd} {up1+edge} {up_bit3*vdd} {back1} {up_bit3*vdd} {back1+edge} {vdd} {up2} {vdd} {up2+edge} {up_bit3*vdd} {back2} {up_bit3*vdd} {back2+edge} {vdd} {up3} {vdd} {up3+edge} {up_bit3*vdd} {back3} {up_bit3*vdd} {back3+edge} {vdd} {up4} {vdd} {up4+edge} {up_bit3*vdd} {back4} {up_bit3*vdd} {back4+edge} {vdd} {up5} {vdd} {up5+edge} {up_bit3*vdd} {back5} {up_bit3*vdd} {back5+edge} {vdd} {up6} {vdd} {up6+edge} {up_bit3*vdd} {back6} {up_bit3*vdd} {back6+edge} {vdd} {up7} {vdd} {up7+edge} {up_bit3*vdd} {back7} {up_bit3*vdd} {back7+edge} {vdd})
Vfine4  fine_source4  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} {up_bit4*vdd} {event2} {up_bit4*vdd} {event2+edge} 0 {event3} 0 {event3+edge} {down_bit4*vdd} {event4} {down_bit4*vdd} {event4+edge} {vdd} {up0} {vdd} {up0+edge} {up_bit4*vdd} {back0} {up_bit4*vdd} {back0+edge} {vdd} {up1} {vdd} {up1+edge} {up_bit4*vdd} {back1} {up_bit4*vdd} {back1+edge} {vdd} {up2} {vdd} {up2+edge} {up_bit4*vdd} {back2} {up_bit4*vdd} {back2+edge} {vdd} {up3} {vdd} {up3+edge} {up_bit4*vdd} {back3} {up_bit4*vdd} {back3+edge} {vdd} {up4} {vdd} {up4+edge} {up_bit4*vdd} {back4} {up_bit4*vdd} {back4+edge} {vdd} {up5} {vdd} {up5+edge} {up_bit4*vdd} {back5} {up_bit4*vdd} {back5+edge} {vdd} {up6} {vdd} {up6+edge} {up_bit4*vdd} {back6} {up_bit4*vdd} {back6+edge} {vdd} {up7} {vdd} {up7+edge} {up_bit4*vdd} {back7} {up_bit4*vdd} {back7+edge} {vdd})
Vfine5  fine_source5  0 pwl(0 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} 0 {event3} 0 {event3+edge} 0 {event4} 0 {event4+edge} {vdd} {up0} {vdd} {up0+edge} 0 {back0} 0 {back0+edge} {vdd} {up1} {vdd} {up1+edge} 0 {back1} 0 {back1+edge} {vdd} {up2} {vdd} {up2+edge} 0 {back2} 0 {back2+edge} {vdd} {up3} {vdd} {up3+edge} 0 {back3} 0 {back3+edge} {vdd} {up4} {vdd} {up4+edge} 0 {back4} 0 {back4+edge} {vdd} {up5} {vdd} {up5+edge} 0 {back5} 0 {back5+edge} {vdd} {up6} {vdd} {up6+edge} 0 {back6} 0 {back6+edge} {vdd} {up7} {vdd} {up7+edge} 0 {back7} 0 {back7+edge} {vdd})
Vload   load_source   0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*period} {vdd} {start+3*period+edge} 0 {event0} 0 {event0+edge} {vdd} {event1} {vdd} {event1+edge} 0 {event2} 0 {event2+edge} {vdd} {event3} {vdd} {event3+edge} 0 {event4} 0 {event4+edge} {vdd} {up0} {vdd} {up0+edge} 0 {back0} 0 {back0+edge} {vdd} {up1} {vdd} {up1+edge} 0 {back1} 0 {back1+edge} {vdd} {up2} {vdd} {up2+edge} 0 {back2} 0 {back2+edge} {vdd} {up3} {vdd} {up3+edge} 0 {back3} 0 {back3+edge} {vdd} {up4} {vdd} {up4+edge} 0 {back4} 0 {back4+edge} {vdd} {up5} {vdd} {up5+edge} 0 {back5} 0 {back5+edge} {vdd} {up6} {vdd} {up6+edge} 0 {back6} 0 {back6+edge} {vdd} {up7} {vdd} {up7+edge} 0 {back7} 0 {back7+edge} {vdd} {move0} {vdd} {move0+edge} 0 {move1} 0 {move1+edge} {vdd} {move2} {vdd} {move2+edge} 0 {move3} 0 {move3+edge} {vdd} {move4} {vdd} {move4+edge} 0)
Xfine0  fine_source0  vss vss vdd vdd fine0    sky130_fd_sc_hd__buf_2
Xfine1  fine_source1  vss vss vdd vdd fine1    sky130_fd_sc_hd__buf_2
Xfine2  fine_source2  vss vss vdd vdd fine2    sky130_fd_sc_hd__buf_2
Xfine3  fine_source3  vss vss vdd vdd fine3    sky130_fd_sc_hd__buf_2
Xfine4  fine_source4  vss vss vdd vdd fine4    sky130_fd_sc_hd__buf_2
Xfine5  fine_source5  vss vss vdd vdd fine5    sky130_fd_sc_hd__buf_2
Xload   load_source   vss vss vdd vdd load     sky130_fd_sc_hd__buf_2

.ic v(xfine.plate0)=0 v(xfine.plate1)=0 v(xfine.plate2)=0 v(xfine.plate3)=0 v(xfine.plate4)=0 v(xfine.plate5)=0 v(xfine.plate6)=0 v(xfine.plate7)=0 v(xfine.plate8)=0 v(xfine.plate9)=0 v(xfine.plate10)=0 v(xfine.plate11)=0 v(xfine.plate12)=0 v(xfine.plate13)=0 v(xfine.plate14)=0 v(xfine.plate15)=0
.ic v(xfine.plate16)=0 v(xfine.plate17)=0 v(xfine.plate18)=0 v(xfine.plate19)=0 v(xfine.plate20)=0 v(xfine.plate21)=0 v(xfine.plate22)=0 v(xfine.plate23)=0 v(xfine.plate24)=0 v(xfine.plate25)=0 v(xfine.plate26)=0 v(xfine.plate27)=0 v(xfine.plate28)=0 v(xfine.plate29)=0 v(xfine.plate30)=0 v(xfine.plate31)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The probe run holds tap 16 at codes 0 and 32 and tap 17 at code 0, and K is
* the coarse step at code 0 in mean fine steps of tap 16, rounded. The second
* run repeats the deck with the handoff codes set from K. A code launched at
* time L is captured two or three retiming edges later, so each event is read
* from the clk_out edges between L + 0.6 ns and L + 7.8 ns, clear of the events
* on either side.
.control
set num_threads=1
option klu

* probe run
tran 25p 22.1n
let half = v(vdd)[0]/2
let period = 1.25e-9
let low_at = -1
let top_at = -1
let next_at = -1
meas tran low_at when v(clk_out)=$&half rise=1 td=10.2n
meas tran top_at when v(clk_out)=$&half rise=1 td=15.2n
meas tran next_at when v(clk_out)=$&half rise=1 td=20.2n
if low_at lt 0 or top_at lt 0 or next_at lt 0
  echo "line handoff bench: probe edges missing"
  quit 1
end

* edge differences folded into one period, each far below half of it
let fine_span = top_at - low_at
let fine_span = fine_span - period*floor(fine_span/period + 0.5)
let coarse = next_at - low_at
let coarse = coarse - period*floor(coarse/period + 0.5)
let unit = fine_span/32
let k_steps = floor(coarse/unit + 0.5)
let up_code = 32 - k_steps
let b = 0
let weight = 1
while b lt 5
  let up_bit = floor(up_code/weight) - 2*floor(up_code/(2*weight))
  let down_bit = floor(k_steps/weight) - 2*floor(k_steps/(2*weight))
  alterparam up_bit$&b = $&up_bit
  alterparam down_bit$&b = $&down_bit
  let b = b + 1
  let weight = 2*weight
end
let unit_ps = unit*1e12
let coarse_ps = coarse*1e12
set unit_ps = "$&unit_ps"
set coarse_ps = "$&coarse_ps"
set k_steps = "$&k_steps"

* handoff run
reset
tran 25p 151.32n
let half = v(vdd)[0]/2
let period = 1.25e-9
let unit = $unit_ps*1e-12

* events
let events = vector(21)
let events[0] = 14.6e-9    $ up handoff
let events[1] = 24.6e-9    $ down handoff
let events[2] = 34.6e-9    $ up, launch 0/8
let events[3] = 39.6e-9    $ back, launch 0/8
let events[4] = 44.7563e-9    $ up, launch 1/8
let events[5] = 49.7563e-9    $ back, launch 1/8
let events[6] = 54.9125e-9    $ up, launch 2/8
let events[7] = 59.9125e-9    $ back, launch 2/8
let events[8] = 65.0687e-9    $ up, launch 3/8
let events[9] = 70.0687e-9    $ back, launch 3/8
let events[10] = 75.225e-9    $ up, launch 4/8
let events[11] = 80.225e-9    $ back, launch 4/8
let events[12] = 85.3812e-9    $ up, launch 5/8
let events[13] = 90.3812e-9    $ back, launch 5/8
let events[14] = 95.5375e-9    $ up, launch 6/8
let events[15] = 100.537e-9    $ back, launch 6/8
let events[16] = 105.694e-9    $ up, launch 7/8
let events[17] = 110.694e-9    $ back, launch 7/8
let events[18] = 117.569e-9    $ move 16 to 15
let events[19] = 129.444e-9    $ move 32 to 31
let events[20] = 141.319e-9    $ move 48 to 47
let handoffs = 18

* output periods and pulses around each event
let worst_period = vector(length(events))
let narrowest = vector(length(events))
let missing = 0
let k = 0
while k lt length(events)
  let from = events[k] + 0.6e-9
  let until = events[k] + 7.8e-9
  let worst = 0
  let pulse = 1
  let last_rise = -1
  let last_cross = -1
  let rises = 0
  let c = 1
  let inside = 1
  while c le 14 and inside gt 0
    let at = -1
    meas tran at when v(clk_out)=$&half cross=$&c td=$&from
    if at lt 0 or at ge until
      let inside = 0
    end
    if at gt 0 and at lt until
      if last_cross gt 0 and at - last_cross lt pulse
        let pulse = at - last_cross
      end
      let last_cross = at
    end
    let c = c + 1
  end
  let r = 1
  let inside = 1
  while r le 7 and inside gt 0
    let at = -1
    meas tran at when v(clk_out)=$&half rise=$&r td=$&from
    if at lt 0 or at ge until
      let inside = 0
    end
    if at gt 0 and at lt until
      let rises = rises + 1
      if last_rise gt 0 and abs(at - last_rise - period) gt worst
        let worst = abs(at - last_rise - period)
      end
      let last_rise = at
    end
    let r = r + 1
  end
  if rises lt 5
    let missing = missing + 1
  end
  let worst_period[k] = worst
  let narrowest[k] = pulse
  let k = k + 1
end

* opposite rail: 32 units whose plates start at ground join a high node
let rail_pulse = 1
let last_cross = -1
let c = 1
let inside = 1
while c le 14 and inside gt 0
  let at = -1
  meas tran at when v(clk_out)=$&half cross=$&c td=10.2n
  if at lt 0 or at ge 17.4e-9
    let inside = 0
  end
  if at gt 0 and at lt 17.4e-9
    if last_cross gt 0 and at - last_cross lt rail_pulse
      let rail_pulse = at - last_cross
    end
    let last_cross = at
  end
  let c = c + 1
end

* figures
if missing eq 0 and last_cross gt 0
  echo "handoff_k = $k_steps"
  echo "handoff_unit_ps = $unit_ps"
  echo "handoff_coarse_ps = $coarse_ps"
  let hand_worst = vecmax(worst_period[0,handoffs-1])/unit
  let fixed_worst = vecmax(worst_period[0,1])/unit
  let sweep_worst = vecmax(worst_period[2,handoffs-1])/unit
  let pulse_ps = vecmin(narrowest)*1e12
  let rail_ps = rail_pulse*1e12
  echo "handoff_error_steps = $&hand_worst"
  echo "handoff_error_fixed_steps = $&fixed_worst"
  echo "handoff_error_sweep_steps = $&sweep_worst"
  echo "min_pulse_ps = $&pulse_ps"
  echo "opposite_rail_min_pulse_ps = $&rail_ps"
  let k = 0
  while k lt length(events)
    let steps = worst_period[k]/unit
    let ps = narrowest[k]*1e12
    echo "event $&k: largest period error $&steps fine steps, narrowest pulse $&ps ps"
    let k = k + 1
  end
else
  echo "line handoff bench: $&missing events without their clk_out edges"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
