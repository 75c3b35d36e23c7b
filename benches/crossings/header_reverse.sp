GUASM header reverse conduction testbench
* ------------------------------------------------------------------------------
* header_reverse.sp: off header pulled backwards by a lower own rail
* ------------------------------------------------------------------------------
* PB counts at {vdd} with VDD1 equal, then with VDD1 0.36 V lower, so that
* the off PA sees VR above its source and well. PA then counts the same way
* with VCAL dropped. Each shift is the count lost by the on header, as a
* reading in mV. df/dV comes from a 20 mV step of the on header's rail.
* Periods are timed on the ring node n5, as in header_offset.sp, because
* ring_clk's sharp edges add time-step noise of a few hundredths of a mV.

.include ../../spice/guasm_core.spice
.include ../../spice/guasm_shaper.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param step      = 0.02
.param drop      = 0.36
.param half      = {vss1 + vdd / 2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* 0 to 305 ns PB on: VDD1 drops at 105 ns, VCAL steps up at 205 ns
* 310 to 610 ns PA on: VCAL drops at 410 ns, VDD1 steps up at 510 ns
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 pwl 0 {vdd} 105n {vdd} 106n {vdd - drop} 305n {vdd - drop} 306n {vdd}
+                    510n {vdd} 511n {vdd + step}
vcal   vcal vss1 pwl 0 {vdd} 205n {vdd} 206n {vdd + step} 305n {vdd + step} 306n {vdd}
+                    410n {vdd} 411n {vdd - drop}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
vsela  sela_src 0 pwl 0 0 309n 0 309.1n {vdd_clean}
vselb  selb_src 0 pwl 0 {vdd_clean} 305n {vdd_clean} 305.1n 0
ven    en_src   0 pwl 0 0 5n 0 5.1n {vdd_clean} 305n {vdd_clean} 305.1n 0 310n 0 310.1n {vdd_clean}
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

.options reltol=1e-4
.save v(xcore.xring.n5) i(vsense) i(vcal)
.tran 20p 610n

* ------------------------------------------------------------------------------
* Frequencies over 16 periods, each window 25 ns after its change
* ------------------------------------------------------------------------------
.meas tran cal_t1      when v(xcore.xring.n5)=half rise=1  td=30n
.meas tran cal_t2      when v(xcore.xring.n5)=half rise=17 td=30n
.meas tran cal_low_t1  when v(xcore.xring.n5)=half rise=1  td=130n
.meas tran cal_low_t2  when v(xcore.xring.n5)=half rise=17 td=130n
.meas tran cal_step_t1 when v(xcore.xring.n5)=half rise=1  td=230n
.meas tran cal_step_t2 when v(xcore.xring.n5)=half rise=17 td=230n
.meas tran read_t1       when v(xcore.xring.n5)=half rise=1  td=335n
.meas tran read_t2       when v(xcore.xring.n5)=half rise=17 td=335n
.meas tran read_low_t1   when v(xcore.xring.n5)=half rise=1  td=435n
.meas tran read_low_t2   when v(xcore.xring.n5)=half rise=17 td=435n
.meas tran read_step_t1  when v(xcore.xring.n5)=half rise=1  td=535n
.meas tran read_step_t2  when v(xcore.xring.n5)=half rise=17 td=535n

* Current into the lowered rail, positive when it flows backwards
.meas tran iback_pa avg i(vsense) from=150n to=200n
.meas tran iback_pb avg i(vcal)   from=455n to=505n

.meas tran freq_cal_mhz      param='16e-6 / (cal_t2 - cal_t1)'
.meas tran freq_cal_low_mhz  param='16e-6 / (cal_low_t2 - cal_low_t1)'
.meas tran freq_cal_step_mhz param='16e-6 / (cal_step_t2 - cal_step_t1)'
.meas tran freq_read_mhz       param='16e-6 / (read_t2 - read_t1)'
.meas tran freq_read_low_mhz   param='16e-6 / (read_low_t2 - read_low_t1)'
.meas tran freq_read_step_mhz  param='16e-6 / (read_step_t2 - read_step_t1)'
.meas tran dfdv_cal_mhz_per_v param='(freq_cal_step_mhz - freq_cal_low_mhz) / step'
.meas tran dfdv_read_mhz_per_v  param='(freq_read_step_mhz - freq_read_low_mhz) / step'
.meas tran cal_shift_mv  param='(freq_cal_mhz - freq_cal_low_mhz) / dfdv_cal_mhz_per_v * 1e3'
.meas tran read_shift_mv param='(freq_read_mhz - freq_read_low_mhz) / dfdv_read_mhz_per_v * 1e3'
.meas tran iback_pa_ua   param='iback_pa * 1e6'
.meas tran iback_pb_ua   param='iback_pb * 1e6'
.end
