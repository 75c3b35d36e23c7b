GUASM start-up testbench
* ------------------------------------------------------------------------------
* startup.sp: ring enable to the first full-swing ring_clk edge
* ------------------------------------------------------------------------------
* PA is on from the start, so VR has settled when ring_en rises at 20 ns.
* A stopped ring leaves ring_clk high, so the first full-swing edge is the
* first fall to 10% of the clean supply.

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param half      = {vdd_clean / 2}
.param full_low  = {0.1 * vdd_clean}

* Supplies
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 {vdd}
vcal   vcal vss1 1.80

* Controls through kit buffers
vsel   sel_src 0 {vdd_clean}
voff   off_src 0 0
ven    en_src  0 pwl 0 0 20n 0 20.1n {vdd_clean}
xbsel  sel_src vss vss vdd vdd sel     sky130_fd_sc_hd__buf_2
xboff  off_src vss vss vdd vdd off     sky130_fd_sc_hd__buf_2
xben   en_src  vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2

* Analog top and its load
xdut   vdd1 vcal vss1 vdd vss sel off ring_en ring_clk guasm_afe
xload  ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

.tran 2p 60n
.meas tran t_enable when v(ring_en)=half rise=1
.meas tran t_edge   when v(ring_clk)=full_low fall=1
.meas tran edge_ns  param='(t_edge - t_enable) * 1e9'
.end
