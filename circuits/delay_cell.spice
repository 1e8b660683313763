* ------------------------------------------------------------------------------
* delay_cell.spice    Non-inverting NAND2 pair of the coarse line
* ------------------------------------------------------------------------------
.subckt delay_cell in enable out vdd vss

* first nand, gated by enable
XMP1  mid  in      vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ 2x the nmos width balances rise and fall with the lvt stack
XMP2  mid  enable  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMN1  mid  in      n1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ lvt keeps the slow-corner step near the fast one
XMN2  n1   enable  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* second nand, one input tied high
XMP3  out  mid     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP4  out  vdd     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ off, kept so both nands carry the same drain load
XMN3  out  mid     n2   vss  sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN4  n2   vdd     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* tap select input copy on mid
XMD1  vss  mid     vss  vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ same gate as the tap select input on out
XMD2  vdd  mid     vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_mid  mid  vss  1.5f    $ local wire plus the dummy route, equal to the tap wire
Cw_out  out  vss  1.5f    $ about 10 um of met1 and met2 to the next cell and the tree
.ends delay_cell
