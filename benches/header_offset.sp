GUASM header offset testbench
* ------------------------------------------------------------------------------
* header_offset.sp: PA against PB on one ring, as a reading offset
* ------------------------------------------------------------------------------
* One core counts through PA, then through PB after a break-before-make swap,
* then through PB with VCAL 20 mV higher for df/dV. The same ring serves every
* window, so its own mismatch cancels and only the headers' remains. Each
* window opens 15 ns after the last change and, down to 170 MHz, closes
* before the next one. Periods are timed on the ring node n5, which the
* counter sees one to one through the shifter and the shaper. Its slow edges
* interpolate well, where ring_clk's sharp ones added about 0.02 mV rms of
* time-step noise to the offset.

.include ../spice/guasm_core.spice
.include ../spice/guasm_shaper.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param step      = 0.02
.param half      = {vss1 + vdd / 2}

* Timeline
.param t_enable  = 5n
.param t_break   = 115n
.param t_make    = 119n
.param t_restart = 120n
.param t_step    = 230n
.param t_stop    = 340n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 {vdd}
vcal   vcal vss1 pwl 0 {vdd} {t_step} {vdd} {t_step + 1n} {vdd + step}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* The ring is stopped with both selects low, and restarts once PB is on, as
* the sequencer does at a header change.
vsela  sela_src 0 pwl 0 {vdd_clean} {t_break} {vdd_clean} {t_break + 0.1n} 0
vselb  selb_src 0 pwl 0 0 {t_make} 0 {t_make + 0.1n} {vdd_clean}
ven    en_src   0 pwl 0 0 {t_enable} 0 {t_enable + 0.1n} {vdd_clean}
+                     {t_break} {vdd_clean} {t_break + 0.1n} 0
+                     {t_restart} 0 {t_restart + 0.1n} {vdd_clean}
xbsela sela_src vss vss vdd vdd sel_vdd1 sky130_fd_sc_hd__buf_2
xbselb selb_src vss vss vdd vdd sel_cal  sky130_fd_sc_hd__buf_2
xben   en_src   vss vss vdd vdd ring_en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Core, shaper and the counter's clock root, the Gray root behind it
* ------------------------------------------------------------------------------
xcore   vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en lvl_out guasm_core
xshaper lvl_out ring_clk vdd vss guasm_shaper
xload   ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg  clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

* The 20 ps step limit keeps one run near 20 s of CPU at ff_hot.
.options reltol=1e-4
.save v(xcore.xring.n5)
.tran 20p {t_stop}

* ------------------------------------------------------------------------------
* Frequencies over 16 periods
* ------------------------------------------------------------------------------
.meas tran pa_t1   when v(xcore.xring.n5)=half rise=1  td=20n
.meas tran pa_t2   when v(xcore.xring.n5)=half rise=17 td=20n
.meas tran pb_t1   when v(xcore.xring.n5)=half rise=1  td=135n
.meas tran pb_t2   when v(xcore.xring.n5)=half rise=17 td=135n
.meas tran step_t1 when v(xcore.xring.n5)=half rise=1  td=245n
.meas tran step_t2 when v(xcore.xring.n5)=half rise=17 td=245n

.meas tran freq_pa_mhz    param='16e-6 / (pa_t2 - pa_t1)'
.meas tran freq_pb_mhz    param='16e-6 / (pb_t2 - pb_t1)'
.meas tran freq_step_mhz  param='16e-6 / (step_t2 - step_t1)'
.meas tran dfdv_mhz_per_v param='(freq_step_mhz - freq_pb_mhz) / step'
.meas tran offset_mv      param='(freq_pa_mhz - freq_pb_mhz) / dfdv_mhz_per_v * 1e3'
.end
