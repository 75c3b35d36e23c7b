GUASM start-up testbench
* ------------------------------------------------------------------------------
* startup.sp: calibration start to the first full-swing ring_clk edge
* ------------------------------------------------------------------------------
* Every control is low until sel_cal and ring_en rise together, as the
* sequencer starts a calibration, with VCAL at 1.62 V behind the source's
* 5 ohm and 1 nH. VR then charges through PB while the enable's up-shifter,
* which runs from VR, comes up. A stopped ring leaves ring_clk high, so the
* first full-swing edge is the first fall to 10% of the clean supply.

.include ../spice/guasm_core.spice
.include ../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param half      = {vdd_clean / 2}
.param full_low  = {0.1 * vdd_clean}

* Supplies
vhalf   half_level 0    {half}
vlow    full_level 0    {full_low}
vvss    vss        0    0
vclean  vdd        0    {vdd_clean}
vvss1   vss1       0    {vss1}
vsense  vdd1       vss1 {vdd}
vsource vcal_level vss1 1.62
rsource vcal_level vcal_mid 5
lsource vcal_mid   vcal 1n

* Controls through kit buffers
vsela  sela_src 0 0
vselb  selb_src 0 pwl 0 0 5n 0 5.1n {vdd_clean}
ven    en_src   0 pwl 0 0 5n 0 5.1n {vdd_clean}
xbsela sela_src vss vss vdd vdd sel_vdd1 sky130_fd_sc_hd__buf_2
xbselb selb_src vss vss vdd vdd sel_cal  sky130_fd_sc_hd__buf_2
xben   en_src   vss vss vdd vdd ring_en  sky130_fd_sc_hd__buf_2

* Analog top and its load
xdut   vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en ring_clk guasm_afe
xload  ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

.control
save v(ring_en) v(ring_clk) v(half_level) v(full_level)
tran 2p 40n

* An edge after the transient's end leaves t_edge unset, and the run fails.
let half = v(half_level)[0]
let low = v(full_level)[0]
meas tran t_enable when v(ring_en)=$&half rise=1
meas tran t_edge   when v(ring_clk)=$&low fall=1
let edge_ns = (t_edge - t_enable) * 1e9
print edge_ns
.endc
.end
