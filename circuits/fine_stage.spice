* ------------------------------------------------------------------------------
* fine_stage.spice    Inverter with 32 switched MOS capacitor loads
* ------------------------------------------------------------------------------
.subckt fine_stage in
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ out vdd vss

* driver
XMP     out       in      vdd       vdd       sky130_fd_pr__pfet_01v8       w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ finishes the rise at code 32 at the slow corner, so the duty cycle holds
XMN     out       in      vss       vss       sky130_fd_pr__nfet_01v8       w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ single device, so the loaded edge completes well inside a half period

* switched capacitors
* Each capacitor is a pfet in accumulation, gate on the node and its own
* well tied to source and drain, grounded through the switch. Its load is
* nearly flat over the whole swing, so the unit step follows the driver
* across corners much as the coarse step does. An inversion-mode capacitor
* loads only above its threshold and loses range at the slow, cold corner.
XMC0    unit0     out     unit0     unit0     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ gate area sets the unit step, 4.5 ps at the typical corner
XMS0    unit0     fine0   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum width, its time constant with the unit is a few ps
XMC1    unit1     out     unit1     unit1     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS1    unit1     fine1   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC2    unit2     out     unit2     unit2     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS2    unit2     fine2   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC3    unit3     out     unit3     unit3     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS3    unit3     fine3   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC4    unit4     out     unit4     unit4     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS4    unit4     fine4   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC5    unit5     out     unit5     unit5     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS5    unit5     fine5   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC6    unit6     out     unit6     unit6     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS6    unit6     fine6   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC7    unit7     out     unit7     unit7     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS7    unit7     fine7   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC8    unit8     out     unit8     unit8     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS8    unit8     fine8   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC9    unit9     out     unit9     unit9     sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS9    unit9     fine9   vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC10   unit10    out     unit10    unit10    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS10   unit10    fine10  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC11   unit11    out     unit11    unit11    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS11   unit11    fine11  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC12   unit12    out     unit12    unit12    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS12   unit12    fine12  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC13   unit13    out     unit13    unit13    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS13   unit13    fine13  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC14   unit14    out     unit14    unit14    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS14   unit14    fine14  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC15   unit15    out     unit15    unit15    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS15   unit15    fine15  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC16   unit16    out     unit16    unit16    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS16   unit16    fine16  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC17   unit17    out     unit17    unit17    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS17   unit17    fine17  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC18   unit18    out     unit18    unit18    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS18   unit18    fine18  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC19   unit19    out     unit19    unit19    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS19   unit19    fine19  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC20   unit20    out     unit20    unit20    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS20   unit20    fine20  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC21   unit21    out     unit21    unit21    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS21   unit21    fine21  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC22   unit22    out     unit22    unit22    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS22   unit22    fine22  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC23   unit23    out     unit23    unit23    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS23   unit23    fine23  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC24   unit24    out     unit24    unit24    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS24   unit24    fine24  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC25   unit25    out     unit25    unit25    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS25   unit25    fine25  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC26   unit26    out     unit26    unit26    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS26   unit26    fine26  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC27   unit27    out     unit27    unit27    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS27   unit27    fine27  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC28   unit28    out     unit28    unit28    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS28   unit28    fine28  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC29   unit29    out     unit29    unit29    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS29   unit29    fine29  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC30   unit30    out     unit30    unit30    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS30   unit30    fine30  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC31   unit31    out     unit31    unit31    sky130_fd_pr__pfet_01v8       w=0.84 l=0.72 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS31   unit31    fine31  vss       vss       sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_out  out  vss  3f    $ node strap along the capacitor row
.ends fine_stage
