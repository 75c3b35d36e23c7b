GUASM disabled current testbench
* ------------------------------------------------------------------------------
* disabled.sp: VDD1 current with both headers off
* ------------------------------------------------------------------------------
* The transient starts from the operating point with every control low and
* runs 600 ns before the current is averaged, so the figure is a settled one.

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0

* Supplies
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 {vdd}
vcal   vcal vss1 1.80

* Controls through kit buffers
voff   off_src 0 0
xboff  off_src vss vss vdd vdd off sky130_fd_sc_hd__buf_2

* Analog top and its load
xdut   vdd1 vcal vss1 vdd vss off off off ring_clk guasm_afe
xload  ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

.tran 1n 1u
.meas tran ivdd1    avg i(vsense) from=600n to=1u
.meas tran ivdd1_ua param='-ivdd1 * 1e6'
.end
