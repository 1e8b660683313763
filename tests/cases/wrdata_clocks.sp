Known-answer clocks for the waveform reader
* ------------------------------------------------------------------------------
* wrdata_clocks.sp    Known-answer clocks for the waveform reader
* ------------------------------------------------------------------------------
* Run in this folder with ngspice -b to remake wrdata_clocks.txt.

* supply with a fixed load
vdd    vdd     0  1.8
iload  vdd     0  dc 2m                                   $ 3.6 mW at 1.8 V

* clocks at 800 MHz
vref   clk_in  0  pulse(0 1.8 100p 50p 50p 575p 1.25n)
vfb    clk_fb  0  pulse(0 1.8 117p 50p 50p 450p 1.25n)    $ 17 ps late, 500 ps high

.tran 20p 3n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_clocks.txt v(clk_in) v(clk_fb) vdd#branch
.endc
.end
