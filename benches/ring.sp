GUASM ring frequency testbench
* ------------------------------------------------------------------------------
* ring.sp: ring frequency, df/dV and VSS1 sensitivity
* ------------------------------------------------------------------------------
* Three copies of the analog top run side by side: the main one at {vdd},
* one 20 mV higher for df/dV, and one with VSS1 at the other end of its range.

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param vss1_alt  = {0.1 - vss1}
.param step      = 0.02
.param half      = {vdd_clean / 2}

* Supplies
vvss    vss    0    0
vclean  vdd    0    {vdd_clean}
vvss1   vss1   0    {vss1}
vvss1x  vss1x  0    {vss1_alt}
vsense  vdd1   vss1  {vdd}
vstep   vdd1s  vss1  {vdd + step}
vsensex vdd1x  vss1x {vdd}
vcal    vcal   vss1  1.80
vcalx   vcalx  vss1x 1.80

* Controls through kit buffers
vsel    sel_src  0 {vdd_clean}
voff    off_src  0 0
ven     en_src   0 pwl 0 0 2n 0 2.1n {vdd_clean}
xbsel   sel_src vss vss vdd vdd sel    sky130_fd_sc_hd__buf_2
xboff   off_src vss vss vdd vdd off    sky130_fd_sc_hd__buf_2
xben    en_src  vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2

* Analog tops, each loaded by the counter's clock root, the Gray root behind it
xmain  vdd1  vcal  vss1  vdd vss sel off ring_en clk_main guasm_afe
xstep  vdd1s vcal  vss1  vdd vss sel off ring_en clk_step guasm_afe
xalt   vdd1x vcalx vss1x vdd vss sel off ring_en clk_alt  guasm_afe
xlmain clk_main vss vss vdd vdd load_main sky130_fd_sc_hd__clkbuf_16
xgmain load_main vss vss vdd vdd gray_main sky130_fd_sc_hd__clkbuf_8
xlstep clk_step vss vss vdd vdd load_step sky130_fd_sc_hd__clkbuf_16
xgstep load_step vss vss vdd vdd gray_step sky130_fd_sc_hd__clkbuf_8
xlalt  clk_alt  vss vss vdd vdd load_alt  sky130_fd_sc_hd__clkbuf_16
xgalt  load_alt vss vss vdd vdd gray_alt  sky130_fd_sc_hd__clkbuf_8

* Steps up to 10 ps move the frequency by under 0.03% from 5 ps runs, in
* 60% of their time.

* Stop 24 periods of the slowest corner's ring after the enable (236 MHz at
* 1.62 V, 387 MHz at 1.98 V), about 10% past rise 21, so that a slower ring
* fails its measures.
.param fslow = {236e6 + (vdd - 1.62) * 420e6}
.param tstop = {2n + 24 / fslow}
.options reltol=1e-4
.save v(clk_main) v(clk_step) v(clk_alt)
.tran 5p {tstop} 0 10p

* Frequency over 16 periods after the start
.meas tran main_t1 when v(clk_main)=half rise=5
.meas tran main_t2 when v(clk_main)=half rise=21
.meas tran step_t1 when v(clk_step)=half rise=5
.meas tran step_t2 when v(clk_step)=half rise=21
.meas tran alt_t1  when v(clk_alt)=half  rise=5
.meas tran alt_t2  when v(clk_alt)=half  rise=21
.meas tran freq_mhz       param='16e-6 / (main_t2 - main_t1)'
.meas tran freq_step_mhz  param='16e-6 / (step_t2 - step_t1)'
.meas tran freq_alt_mhz   param='16e-6 / (alt_t2 - alt_t1)'
.meas tran dfdv_mhz_per_v param='(freq_step_mhz - freq_mhz) / step'
.meas tran vss1_shift_mv  param='abs(freq_alt_mhz - freq_mhz) / dfdv_mhz_per_v * 1e3'
.end
