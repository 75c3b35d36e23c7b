GUASM power-up testbench
* ------------------------------------------------------------------------------
* powerup.sp: VDD1 and VCAL ramp with the clean domain absent
* ------------------------------------------------------------------------------
* vdd stays at 0 V, so every up-shifter input is low and only the power-up
* skew decides the latches. Both headers must stay off. The VCAL current
* is averaged once both rails are up, so gate charging is left out and a
* path through both headers would show.

.include ../spice/guasm_core.spice
.include ../spice/guasm_shaper.spice

.param vss1 = 0

* Supplies
vvss   vss  0    0
vclean vdd  0    0
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 pwl 0 0 0.2u 0 1.2u {vdd}
vcal   vcal vss1 pwl 0 0 0.2u 0 1.2u 1.80

* Controls, low with the clean domain
voff   off_src 0 0
xboff  off_src vss vss vdd vdd off sky130_fd_sc_hd__buf_2

* Core, shaper and the counter's clock root, the Gray root behind it
xcore   vdd1 vcal vss1 vdd vss off off off lvl_out guasm_core
xshaper lvl_out ring_clk vdd vss guasm_shaper
xload  ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

.tran 1n 2u
.meas tran ivdd1_min  min i(vsense) from=0.1u to=2u
.meas tran ivcal      avg i(vcal)   from=1.5u to=2u
.meas tran vsg_a      max par('v(vdd1) - v(xcore.xheader.gate_a)') from=0.1u to=2u
.meas tran vsg_b      max par('v(vcal) - v(xcore.xheader.gate_b)') from=0.1u to=2u
.meas tran ivdd1_ua     param='-ivdd1_min * 1e6'
.meas tran icross_ua    param='abs(ivcal) * 1e6'
.meas tran header_vsg_v param='max(vsg_a, vsg_b)'
.end
