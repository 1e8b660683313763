* ------------------------------------------------------------------------------
* fine_stage.spice    Inverter with 32 switched MOS capacitor loads
* ------------------------------------------------------------------------------
.subckt fine_stage in fine0 fine1 fine2 fine3 fine4 fine5 retime capture out vdd vss

* driver
XMP     out       in      vdd       vdd       sky130_fd_pr__pfet_01v8       w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ finishes the rise at code 32 at the slow corner, so the duty cycle holds
XMN     out       in      vss       vss       sky130_fd_pr__nfet_01v8       w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ single device, so the loaded edge completes well inside a half period

* code latches
Xhold0  retime  fine0  capture  vss vss vdd vdd  bit0  bit0_n  sky130_fd_sc_hd__edfxbp_1
Xhold1  retime  fine1  capture  vss vss vdd vdd  bit1  bit1_n  sky130_fd_sc_hd__edfxbp_1
Xhold2  retime  fine2  capture  vss vss vdd vdd  bit2  bit2_n  sky130_fd_sc_hd__edfxbp_1
Xhold3  retime  fine3  capture  vss vss vdd vdd  bit3  bit3_n  sky130_fd_sc_hd__edfxbp_1
Xhold4  retime  fine4  capture  vss vss vdd vdd  bit4  bit4_n  sky130_fd_sc_hd__edfxbp_1
Xhold5  retime  fine5  capture  vss vss vdd vdd  bit5  bit5_n  sky130_fd_sc_hd__edfxbp_1

* switched capacitors
XMC0    unit0     out     unit0     unit0     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS0    unit0     bit0    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC1    unit1     out     unit1     unit1     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS1    unit1     bit1    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC2    unit2     out     unit2     unit2     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS2    unit2     bit1    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC3    unit3     out     unit3     unit3     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS3    unit3     bit2    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC4    unit4     out     unit4     unit4     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS4    unit4     bit2    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC5    unit5     out     unit5     unit5     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS5    unit5     bit2    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC6    unit6     out     unit6     unit6     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS6    unit6     bit2    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC7    unit7     out     unit7     unit7     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS7    unit7     bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC8    unit8     out     unit8     unit8     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS8    unit8     bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC9    unit9     out     unit9     unit9     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS9    unit9     bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC10   unit10    out     unit10    unit10    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS10   unit10    bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC11   unit11    out     unit11    unit11    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS11   unit11    bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC12   unit12    out     unit12    unit12    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS12   unit12    bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC13   unit13    out     unit13    unit13    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS13   unit13    bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC14   unit14    out     unit14    unit14    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS14   unit14    bit3    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC15   unit15    out     unit15    unit15    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS15   unit15    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC16   unit16    out     unit16    unit16    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS16   unit16    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC17   unit17    out     unit17    unit17    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS17   unit17    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC18   unit18    out     unit18    unit18    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS18   unit18    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC19   unit19    out     unit19    unit19    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS19   unit19    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC20   unit20    out     unit20    unit20    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS20   unit20    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC21   unit21    out     unit21    unit21    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS21   unit21    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC22   unit22    out     unit22    unit22    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS22   unit22    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC23   unit23    out     unit23    unit23    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS23   unit23    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC24   unit24    out     unit24    unit24    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS24   unit24    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC25   unit25    out     unit25    unit25    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS25   unit25    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC26   unit26    out     unit26    unit26    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS26   unit26    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC27   unit27    out     unit27    unit27    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS27   unit27    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC28   unit28    out     unit28    unit28    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS28   unit28    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC29   unit29    out     unit29    unit29    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS29   unit29    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC30   unit30    out     unit30    unit30    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS30   unit30    bit4    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC31   unit31    out     unit31    unit31    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS31   unit31    bit5    vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_out  out  vss  3f    $ node strap along the capacitor row
.ends fine_stage
