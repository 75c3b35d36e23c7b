GUASM header offset testbench
* ------------------------------------------------------------------------------
* header_offset.sp: PA against PB on one ring, as a reading offset
* ------------------------------------------------------------------------------
* One core counts through PA, then through PB after a break-before-make swap,
* then through PB with VCAL 20 mV higher for df/dV. The same ring serves every
* window, so its own mismatch cancels and only the headers' remains. Each
* window opens 15 ns after the last change and is given 80 ns before the
* next one. 16 periods from the first rise after it opens take at most 17
* periods, 72 ns at the slowest corner's 236 MHz (ss_cold), and 80 ns holds
* 17 periods down to 212 MHz. The run checks that each window closed before
* the next change, and prints window_ok = 0 and offset_mv = 1000 otherwise,
* far outside any bound. Periods are timed on the ring node n5, which the
* counter sees one to one through the shifter and the shaper. Its slow edges
* interpolate well, where ring_clk's sharp ones added about 0.02 mV rms of
* time-step noise to the offset.

.include ../spice/guasm_core.spice
.include ../spice/guasm_shaper.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param step      = 0.02
.param half      = {vss1 + vdd / 2}

* Timeline: PA from t_pa, PB from t_pb, PB at VCAL + step from t_cal, each
* window t_window long and ending at the next change (t_break, t_step, t_stop).
.param t_settle  = 15n
.param t_window  = 80n
.param t_enable  = 5n
.param t_pa      = {t_enable + t_settle}
.param t_break   = {t_pa + t_window}
.param t_make    = {t_break + 4n}
.param t_restart = {t_break + 5n}
.param t_pb      = {t_restart + t_settle}
.param t_step    = {t_pb + t_window}
.param t_cal     = {t_step + t_settle}
.param t_stop    = {t_cal + t_window}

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

* The offset is a difference of two frequencies, so both windows should see
* the same time steps. trtol = 1000 holds every step at the 20 ps limit, and
* the trapezoidal period error, which follows the step, is then alike in each
* window. Under ngspice's own step control the steps shortened differently
* from window to window: on this timeline one mismatch sample at ff_hot lay
* 0.03 mV from a 5 ps run. On one 20 ps grid nine runs lay within 0.008 mV
* of 5 ps runs (rms 0.003 mV, as the 340 ns timeline under step control),
* and a 30 ps grid moved the offset by 0.011 mV. reltol stays at 1e-4. Only
* the timed node is saved.
.options reltol=1e-4 trtol=1000
.save v(xcore.xring.n5)
.tran 20p {t_stop}

* ------------------------------------------------------------------------------
* Frequencies over 16 periods
* ------------------------------------------------------------------------------
.meas tran pa_t1   when v(xcore.xring.n5)=half rise=1  td={t_pa}
.meas tran pa_t2   when v(xcore.xring.n5)=half rise=17 td={t_pa}
.meas tran pb_t1   when v(xcore.xring.n5)=half rise=1  td={t_pb}
.meas tran pb_t2   when v(xcore.xring.n5)=half rise=17 td={t_pb}
.meas tran step_t1 when v(xcore.xring.n5)=half rise=1  td={t_cal}
.meas tran step_t2 when v(xcore.xring.n5)=half rise=17 td={t_cal}

* Each window must close before the next change. A window that overran sets
* window_ok to 0 and offset_mv to 1000 mV. The last window cannot run past
* t_stop: its measure then fails, and the run with it.
.meas tran window_slack_ns param='min(min(t_break - pa_t2, t_step - pb_t2), t_stop - step_t2) * 1e9'
.meas tran window_ok      param='(pa_t2 < t_break) && (pb_t2 < t_step) && (step_t2 < t_stop) ? 1 : 0'

.meas tran freq_pa_mhz    param='16e-6 / (pa_t2 - pa_t1)'
.meas tran freq_pb_mhz    param='16e-6 / (pb_t2 - pb_t1)'
.meas tran freq_step_mhz  param='16e-6 / (step_t2 - step_t1)'
.meas tran dfdv_mhz_per_v param='(freq_step_mhz - freq_pb_mhz) / step'
.meas tran offset_mv      param='window_ok ? (freq_pa_mhz - freq_pb_mhz) / dfdv_mhz_per_v * 1e3 : 1000'
.end
