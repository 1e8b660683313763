Known-answer clocks for the convergence figures
* ------------------------------------------------------------------------------
* convergence_clocks.sp    Known-answer clocks for the convergence figures
* ------------------------------------------------------------------------------
* Run in this folder with ngspice -b to remake convergence_clocks.txt.

* clk_in rises through 0.9 V at 125 ps and every 1.25 ns after
vref  clk_in 0 pulse(0 1.8 100p 50p 50p 575p 1.25n)

* clk_fb 58 ps early on even cycles and 55 ps early on odd ones, 500 ps high
vfb   clk_fb 0 pwl(0 0 42p 0 92p 1.8 592p 1.8 642p 0 1295p 0 1345p 1.8 1845p 1.8 1895p 0
+ 2542p 0 2592p 1.8 3092p 1.8 3142p 0 3795p 0 3845p 1.8 4345p 1.8 4395p 0
+ 5042p 0 5092p 1.8 5592p 1.8 5642p 0 6295p 0 6345p 1.8 6845p 1.8 6895p 0)

.tran 20p 7.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata convergence_clocks.txt v(clk_in) v(clk_fb)
.endc
.end
