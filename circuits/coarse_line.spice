* ------------------------------------------------------------------------------
* coarse_line.spice    Sixty-four delay cells in four enable groups
* ------------------------------------------------------------------------------
.subckt coarse_line in group0 group1 group2 group3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vss

* group 0
Xcell0   in     group0 tap0   vdd vss delay_cell
Xcell1   tap0   group0 tap1   vdd vss delay_cell
Xcell2   tap1   group0 tap2   vdd vss delay_cell
Xcell3   tap2   group0 tap3   vdd vss delay_cell
Xcell4   tap3   group0 tap4   vdd vss delay_cell
Xcell5   tap4   group0 tap5   vdd vss delay_cell
Xcell6   tap5   group0 tap6   vdd vss delay_cell
Xcell7   tap6   group0 tap7   vdd vss delay_cell
Xcell8   tap7   group0 tap8   vdd vss delay_cell
Xcell9   tap8   group0 tap9   vdd vss delay_cell
Xcell10  tap9   group0 tap10  vdd vss delay_cell
Xcell11  tap10  group0 tap11  vdd vss delay_cell
Xcell12  tap11  group0 tap12  vdd vss delay_cell
Xcell13  tap12  group0 tap13  vdd vss delay_cell
Xcell14  tap13  group0 tap14  vdd vss delay_cell
Xcell15  tap14  group0 tap15  vdd vss delay_cell

* group 1
Xcell16  tap15  group1 tap16  vdd vss delay_cell
Xcell17  tap16  group1 tap17  vdd vss delay_cell
Xcell18  tap17  group1 tap18  vdd vss delay_cell
Xcell19  tap18  group1 tap19  vdd vss delay_cell
Xcell20  tap19  group1 tap20  vdd vss delay_cell
Xcell21  tap20  group1 tap21  vdd vss delay_cell
Xcell22  tap21  group1 tap22  vdd vss delay_cell
Xcell23  tap22  group1 tap23  vdd vss delay_cell
Xcell24  tap23  group1 tap24  vdd vss delay_cell
Xcell25  tap24  group1 tap25  vdd vss delay_cell
Xcell26  tap25  group1 tap26  vdd vss delay_cell
Xcell27  tap26  group1 tap27  vdd vss delay_cell
Xcell28  tap27  group1 tap28  vdd vss delay_cell
Xcell29  tap28  group1 tap29  vdd vss delay_cell
Xcell30  tap29  group1 tap30  vdd vss delay_cell
Xcell31  tap30  group1 tap31  vdd vss delay_cell

* group 2
Xcell32  tap31  group2 tap32  vdd vss delay_cell
Xcell33  tap32  group2 tap33  vdd vss delay_cell
Xcell34  tap33  group2 tap34  vdd vss delay_cell
Xcell35  tap34  group2 tap35  vdd vss delay_cell
Xcell36  tap35  group2 tap36  vdd vss delay_cell
Xcell37  tap36  group2 tap37  vdd vss delay_cell
Xcell38  tap37  group2 tap38  vdd vss delay_cell
Xcell39  tap38  group2 tap39  vdd vss delay_cell
Xcell40  tap39  group2 tap40  vdd vss delay_cell
Xcell41  tap40  group2 tap41  vdd vss delay_cell
Xcell42  tap41  group2 tap42  vdd vss delay_cell
Xcell43  tap42  group2 tap43  vdd vss delay_cell
Xcell44  tap43  group2 tap44  vdd vss delay_cell
Xcell45  tap44  group2 tap45  vdd vss delay_cell
Xcell46  tap45  group2 tap46  vdd vss delay_cell
Xcell47  tap46  group2 tap47  vdd vss delay_cell

* group 3
Xcell48  tap47  group3 tap48  vdd vss delay_cell
Xcell49  tap48  group3 tap49  vdd vss delay_cell
Xcell50  tap49  group3 tap50  vdd vss delay_cell
Xcell51  tap50  group3 tap51  vdd vss delay_cell
Xcell52  tap51  group3 tap52  vdd vss delay_cell
Xcell53  tap52  group3 tap53  vdd vss delay_cell
Xcell54  tap53  group3 tap54  vdd vss delay_cell
Xcell55  tap54  group3 tap55  vdd vss delay_cell
Xcell56  tap55  group3 tap56  vdd vss delay_cell
Xcell57  tap56  group3 tap57  vdd vss delay_cell
Xcell58  tap57  group3 tap58  vdd vss delay_cell
Xcell59  tap58  group3 tap59  vdd vss delay_cell
Xcell60  tap59  group3 tap60  vdd vss delay_cell
Xcell61  tap60  group3 tap61  vdd vss delay_cell
Xcell62  tap61  group3 tap62  vdd vss delay_cell
Xcell63  tap62  group3 tap63  vdd vss delay_cell

* end load on the last tap
* The last cell gets the input of a following cell as its load, so its step
* matches the others.
XMend_p  vdd  tap63  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMend_n  vss  tap63  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends coarse_line
