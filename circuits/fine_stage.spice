* ------------------------------------------------------------------------------
* fine_stage.spice    Inverter with 32 switched MOS capacitor loads
* ------------------------------------------------------------------------------
.subckt fine_stage in fine0 fine1 fine2 fine3 fine4 fine5 retime capture out vdd vss

* driver
XMP     out      in       vdd    vdd   sky130_fd_pr__pfet_01v8      w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ brings the node to the rail within a half period at code 32, slow corner
XMN     out      in       vss    vss   sky130_fd_pr__nfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ single device, so the loaded edge completes well inside a half period

* code register
Xgate   retime  capture  clock  vdd vss  code_gate
Xhold0  clock  fine0  held0  held0_n  vdd vss  code_flop
Xhold1  clock  fine1  held1  held1_n  vdd vss  code_flop
Xhold2  clock  fine2  held2  held2_n  vdd vss  code_flop
Xhold3  clock  fine3  held3  held3_n  vdd vss  code_flop
Xhold4  clock  fine4  held4  held4_n  vdd vss  code_flop
Xhold5  clock  fine5  held5  held5_n  vdd vss  code_flop

* gate drivers
* The gate devices couple the node into their gate lines, and a line that
* gives way shrinks its units. Each group's lines are therefore driven in
* proportion to its units, since with one inv_2 a line the 16-unit group
* came out weaker than the 15 units below it. The two large groups take a
* predriver to spare the register's outputs.
XMon0n   on0    held0_n   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMon0p   on0    held0_n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMoff0n  off0   held0     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMoff0p  off0   held0     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMon1n   on1    held1_n   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMon1p   on1    held1_n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMoff1n  off1   held1     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMoff1p  off1   held1     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMon2n   on2    held2_n   vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMon2p   on2    held2_n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMoff2n  off2   held2     vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMoff2p  off2   held2     vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMpre3n  pre3   held3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMpre3p  pre3   held3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMpren3n pre3_n held3_n  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMpren3p pre3_n held3_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMon3n   on3    pre3      vss  vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMon3p   on3    pre3      vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMoff3n  off3   pre3_n    vss  vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMoff3p  off3   pre3_n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMpre4n  pre4   held4    vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMpre4p  pre4   held4    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMpren4n pre4_n held4_n  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMpren4p pre4_n held4_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMon4n   on4    pre4      vss  vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMon4p   on4    pre4      vdd  vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMoff4n  off4   pre4_n    vss  vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMoff4p  off4   pre4_n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMon5n   on5    held5_n   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMon5p   on5    held5_n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMoff5n  off5   held5     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMoff5p  off5   held5     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Capacitor units
* ------------------------------------------------------------------------------
* Each unit is a transmission gate from the node to the gate of a pfet in
* accumulation whose source, drain and n-well are tied to ground, so no well
* junction swings. Both gate devices are lvt: at the slow corner the
* regular-threshold pair leaves the middle of the swing nearly unswitched.
* An off unit's plate is held at the supply by a pfet on its on line. Units
* switch while the node is high, so a plate joins or leaves the node at the
* node's own level and no edge depends on the code before or on how long
* the plate was off.

* group 0, 1 unit
XMN0   out  on0      plate0   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86   $ passes the low half of the swing
XMP0   out  off0     plate0   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ passes the high half, 0.35 um is the lvt pfet's shortest
XMC0   vss  plate0   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ gate area sets the unit step with the gate's channel
XMH0   plate0   on0      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum size, it only holds the plate against leakage

* group 1, 2 units
XMN1   out  on1      plate1   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP1   out  off1     plate1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1   vss  plate1   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH1   plate1   on1      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN2   out  on1      plate2   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP2   out  off1     plate2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2   vss  plate2   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH2   plate2   on1      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* group 2, 4 units
XMN3   out  on2      plate3   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP3   out  off2     plate3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3   vss  plate3   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH3   plate3   on2      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN4   out  on2      plate4   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP4   out  off2     plate4   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC4   vss  plate4   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH4   plate4   on2      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN5   out  on2      plate5   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP5   out  off2     plate5   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC5   vss  plate5   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH5   plate5   on2      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN6   out  on2      plate6   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP6   out  off2     plate6   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC6   vss  plate6   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH6   plate6   on2      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* group 3, 8 units
XMN7   out  on3      plate7   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP7   out  off3     plate7   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC7   vss  plate7   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH7   plate7   on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN8   out  on3      plate8   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP8   out  off3     plate8   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC8   vss  plate8   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH8   plate8   on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN9   out  on3      plate9   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP9   out  off3     plate9   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC9   vss  plate9   vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH9   plate9   on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN10  out  on3      plate10  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP10  out  off3     plate10  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC10  vss  plate10  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH10  plate10  on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN11  out  on3      plate11  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP11  out  off3     plate11  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC11  vss  plate11  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH11  plate11  on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN12  out  on3      plate12  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP12  out  off3     plate12  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC12  vss  plate12  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH12  plate12  on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN13  out  on3      plate13  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP13  out  off3     plate13  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC13  vss  plate13  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH13  plate13  on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN14  out  on3      plate14  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP14  out  off3     plate14  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC14  vss  plate14  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH14  plate14  on3      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* group 4, 16 units
XMN15  out  on4      plate15  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP15  out  off4     plate15  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC15  vss  plate15  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH15  plate15  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN16  out  on4      plate16  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP16  out  off4     plate16  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC16  vss  plate16  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH16  plate16  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN17  out  on4      plate17  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP17  out  off4     plate17  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC17  vss  plate17  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH17  plate17  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN18  out  on4      plate18  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP18  out  off4     plate18  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC18  vss  plate18  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH18  plate18  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN19  out  on4      plate19  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP19  out  off4     plate19  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC19  vss  plate19  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH19  plate19  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN20  out  on4      plate20  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP20  out  off4     plate20  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC20  vss  plate20  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH20  plate20  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN21  out  on4      plate21  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP21  out  off4     plate21  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC21  vss  plate21  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH21  plate21  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN22  out  on4      plate22  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP22  out  off4     plate22  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC22  vss  plate22  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH22  plate22  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN23  out  on4      plate23  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP23  out  off4     plate23  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC23  vss  plate23  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH23  plate23  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN24  out  on4      plate24  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP24  out  off4     plate24  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC24  vss  plate24  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH24  plate24  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN25  out  on4      plate25  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP25  out  off4     plate25  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC25  vss  plate25  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH25  plate25  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN26  out  on4      plate26  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP26  out  off4     plate26  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC26  vss  plate26  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH26  plate26  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN27  out  on4      plate27  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP27  out  off4     plate27  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC27  vss  plate27  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH27  plate27  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN28  out  on4      plate28  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP28  out  off4     plate28  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC28  vss  plate28  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH28  plate28  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN29  out  on4      plate29  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP29  out  off4     plate29  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC29  vss  plate29  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH29  plate29  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN30  out  on4      plate30  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP30  out  off4     plate30  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC30  vss  plate30  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH30  plate30  on4      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* group 5, 1 unit
XMN31  out  on5      plate31  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XMP31  out  off5     plate31  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC31  vss  plate31  vss      vss  sky130_fd_pr__pfet_01v8      w=0.84 l=0.33 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMH31  plate31  on5      vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_out   out    vss  7f      $ strap of about 35 um along the 32 units and to the driver, at 0.2 fF/um as the gate lines
Cw_clock clock  vss  2f      $ gated clock along the six flops
Cw_on0   on0    vss  0.2f    $ gate lines, 1 um of met1 a unit
Cw_off0  off0   vss  0.2f
Cw_on1   on1    vss  0.4f
Cw_off1  off1   vss  0.4f
Cw_on2   on2    vss  0.8f
Cw_off2  off2   vss  0.8f
Cw_on3   on3    vss  1.6f
Cw_off3  off3   vss  1.6f
Cw_on4   on4    vss  3.2f
Cw_off4  off4   vss  3.2f
Cw_on5   on5    vss  0.2f
Cw_off5  off5   vss  0.2f
.ends fine_stage
