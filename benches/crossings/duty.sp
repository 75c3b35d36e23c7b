GUASM ring clock duty testbench
* ------------------------------------------------------------------------------
* duty.sp: ring_clk duty cycle and the edges that reach it
* ------------------------------------------------------------------------------
* PA is on from the start and the ring runs from 2 ns. The shifter and the
* shaper pass every edge when ring_clk runs at exactly the ring tap's
* frequency over the same 16 periods. The supplies are printed as the
* circuit sees them, so a parameter that did not reach the deck shows.

.include ../../spice/guasm_core.spice
.include ../../spice/guasm_afe.spice

.param vdd_clean = 1.8
.param vss1      = 0

* Supplies
vvss   vss  0    0
vclean vdd  0    {vdd_clean}
vvss1  vss1 0    {vss1}
vsense vdd1 vss1 {vdd}
vcal   vcal vss1 1.80

* Thresholds, half of each swing
vclkh  clk_half_level 0 {vdd_clean / 2}
vtaph  tap_half_level 0 {vss1 + vdd / 2}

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

.options reltol=1e-4
.save v(ring_clk) v(xdut.xcore.tap) v(clk_half_level) v(tap_half_level) v(vdd) v(vdd1) v(vss1)
.control
tran 5p 130n

* Supplies as simulated
let vdd_clean_v = v(vdd)[0]
let vss1_v      = v(vss1)[0]
let vdd1_v      = v(vdd1)[0] - v(vss1)[0]
let clk_half    = v(clk_half_level)[0]
let tap_half    = v(tap_half_level)[0]

* Frequencies over rises 5 to 21
meas tran clk_t1 when v(ring_clk)=$&clk_half rise=5
meas tran clk_t2 when v(ring_clk)=$&clk_half rise=21
meas tran tap_t1 when v(xdut.xcore.tap)=$&tap_half rise=5
meas tran tap_t2 when v(xdut.xcore.tap)=$&tap_half rise=21
let freq_mhz   = 16e-6 / (clk_t2 - clk_t1)
let tap_mhz    = 16e-6 / (tap_t2 - tap_t1)
let edge_ratio = freq_mhz / tap_mhz

* Duty of the period after rise 20, and the swing over the window
meas tran clk_r20 when v(ring_clk)=$&clk_half rise=20
meas tran clk_f20 when v(ring_clk)=$&clk_half fall=1 td=$&clk_r20
meas tran clk_high_v max v(ring_clk) from=$&clk_t1 to=$&clk_t2
meas tran clk_low_v  min v(ring_clk) from=$&clk_t1 to=$&clk_t2
let duty_pct = (clk_f20 - clk_r20) / (clk_t2 - clk_r20) * 100
print vdd_clean_v vss1_v vdd1_v freq_mhz tap_mhz edge_ratio duty_pct
.endc
.end
