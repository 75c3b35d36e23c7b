GUASM whole-circuit testbench
* ------------------------------------------------------------------------------
* whole.sp: analog top in transistors, logic in d_cosim
* ------------------------------------------------------------------------------
* The monitor calibrates with 0.5 us windows (cal_window = read_window = 50,
* settle = 10) while VDD1 moves from the corner's supply to 1.70 V, then
* reads VDD1 through PA. The calibration source follows cal_req, parks at
* 1.80 V, and feeds VCAL through 5 ohm and 1 nH.

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param vread     = 1.70
.param half      = {vdd_clean / 2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 pwl 0 {vdd} 1u {vdd} 2u {vread}

* Calibration source: 1 is 1.62 V, 2 is 1.80 V, 3 is 1.98 V, 0 parks at 1.80 V
bsource vcal_level vss1 v = 1.80 + 0.18 * v(req0) * (2 * v(req1) - 1)
rsource vcal_level vcal_mid 5
lsource vcal_mid vcal 1n

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
vclk    clk_a    0 pulse 0 {vdd_clean} 5n 50p 50p 4.95n 10n
vreset  reset_a  0 pwl 0 0 50n 0 50.1n {vdd_clean}
venable enable_a 0 pwl 0 0 100n 0 100.1n {vdd_clean}
aclk    [clk_a reset_a enable_a] [clk rst_n enable] to_digital
aone    one  high
azero   zero low

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Input and output vectors, top bit first (see rtl/guasm_cosim.sv)
alogic [ clk rst_n ring_clk_d enable zero zero zero zero zero zero zero zero
+ one one zero zero one zero zero zero zero zero zero zero zero one one zero
+ zero one zero zero zero zero zero zero zero one zero one zero ]
+ [ sel_vdd1_d sel_cal_d ring_en_d cal_req1 cal_req0 cal_done_d cal_error_d
+ valid_d reading14 reading13 reading12 reading11 reading10 reading9 reading8
+ reading7 reading6 reading5 reading4 reading3 reading2 reading1 reading0
+ count15 count14 count13 count12 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 ] logic

* ------------------------------------------------------------------------------
* Controls to the analog top through kit buffers
* ------------------------------------------------------------------------------
actrl   [sel_vdd1_d sel_cal_d ring_en_d] [sel_vdd1_a sel_cal_a ring_en_a] to_analog
xbsel1  sel_vdd1_a vss vss vdd vdd sel_vdd1 sky130_fd_sc_hd__buf_2
xbsel2  sel_cal_a  vss vss vdd vdd sel_cal  sky130_fd_sc_hd__buf_2
xbring  ring_en_a  vss vss vdd vdd ring_en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog top, ring_clk loaded by the counter's clock root, the Gray root behind it
* ------------------------------------------------------------------------------
xdut    vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en ring_clk guasm_afe
xload   ring_clk vss vss vdd vdd ring_clk_buf sky130_fd_sc_hd__clkbuf_16
xloadg  ring_clk_buf vss vss vdd vdd ring_clk_gray sky130_fd_sc_hd__clkbuf_8
aring   [ring_clk_buf] [ring_clk_d] to_digital

* ------------------------------------------------------------------------------
* Observation
* ------------------------------------------------------------------------------
areq    [cal_req1 cal_req0] [req1 req0] to_level
aflags  [cal_done_d cal_error_d valid_d] [cal_done cal_error valid] to_flag
acode
+ [reading14 reading13 reading12 reading11 reading10 reading9 reading8 reading7 reading6 reading5 reading4 reading3 reading2 reading1 reading0]
+ [ra14 ra13 ra12 ra11 ra10 ra9 ra8 ra7 ra6 ra5 ra4 ra3 ra2 ra1 ra0] to_flag
acount
+ [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0]
+ [ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0] to_flag
bcount count_level 0 v = v(ca0)*1 + v(ca1)*2 + v(ca2)*4 + v(ca3)*8 + v(ca4)*16 + v(ca5)*32 + v(ca6)*64 + v(ca7)*128 + v(ca8)*256 + v(ca9)*512 + v(ca10)*1024 + v(ca11)*2048 + v(ca12)*4096 + v(ca13)*8192 + v(ca14)*16384 + v(ca15)*32768
breading reading_level 0 v = (v(ra0)*1 + v(ra1)*2 + v(ra2)*4 + v(ra3)*8 + v(ra4)*16 + v(ra5)*32 + v(ra6)*64 + v(ra7)*128 + v(ra8)*256 + v(ra9)*512 + v(ra10)*1024 + v(ra11)*2048 + v(ra12)*4096 + v(ra13)*8192 + v(ra14)*16384) / 8

.model to_digital adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd_clean} out_undef={half} input_load=1f t_rise=100p t_fall=100p)
.model to_level   dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20n t_fall=20n)
.model to_flag    dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p)
.model high       d_pullup(load=1f)
.model low        d_pulldown(load=1f)
.model logic      d_cosim simulation="$ROOT/build/cosim/guasm_cosim.so"

.options reltol=2e-3

.control
* The run stops 0.16 us after the first reading, because every extra
* microsecond costs about two minutes a corner. Steps up to 25 ps at twice
* the default relative tolerance give the read counts of a 10 ps run at the
* default at every corner, in just over half its time.
save v(valid) v(cal_error) v(reading_level) v(count_level) v(vcal) v(vss1) v(req0) v(req1)
tran 10p 4.6u 0 25p

* First reading after calibration
meas tran t_first  when v(valid)=0.5 rise=1
let t_code = t_first + 5n
meas tran reading_mv find v(reading_level) at=$&t_code
meas tran read_count find v(count_level) at=$&t_code
let read_error_mv = abs(reading_mv - 1700)
let first_reading_us = t_first * 1e6
print read_error_mv reading_mv read_count first_reading_us

* Calibration source parked outside calibration
meas tran error_flag max v(cal_error) from=1u to=4.6u
meas tran park_v find v(vcal) at=4.58u
meas tran park_vss1 find v(vss1) at=4.58u
let park_level_v = park_v - park_vss1
print error_flag park_level_v
.endc
.end
