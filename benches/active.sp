GUASM active current testbench
* ------------------------------------------------------------------------------
* active.sp: VDD1 current with the ring running
* ------------------------------------------------------------------------------

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param half      = {vdd_clean / 2}

* Supplies
vhalf  half_level 0 {half}
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 {vdd}
vcal   vcal vss1 1.80

* Controls through kit buffers
vsel   sel_src 0 {vdd_clean}
voff   off_src 0 0
ven    en_src  0 pwl 0 0 2n 0 2.1n {vdd_clean}
xbsel  sel_src vss vss vdd vdd sel     sky130_fd_sc_hd__buf_2
xboff  off_src vss vss vdd vdd off     sky130_fd_sc_hd__buf_2
xben   en_src  vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2

* Analog top and its load
xdut   vdd1 vcal vss1 vdd vss sel off ring_en ring_clk guasm_afe
xload  ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

* Stop 24 periods of the slowest corner's ring after the enable (236 MHz at
* 1.62 V, 387 MHz at 1.98 V), about 10% past rise 21, so that a slower ring
* fails its measures.
.param fslow = {236e6 + (vdd - 1.62) * 420e6}
.param tstop = {2n + 24 / fslow}
.options reltol=1e-4
.tran 5p {tstop}
.control
save v(ring_clk) v(half_level) i(vsense)
run

* Average over 16 whole ring periods
let half = v(half_level)[0]
meas tran t_start when v(ring_clk)=$&half rise=5
meas tran t_stop  when v(ring_clk)=$&half rise=21
meas tran ivdd1   avg i(vsense) from=$&t_start to=$&t_stop
let ivdd1_ua = -ivdd1 * 1e6
let freq_mhz = 16e-6 / (t_stop - t_start)
print ivdd1_ua freq_mhz
.endc
.end
