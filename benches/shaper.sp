GUASM shaper duty testbench
* ------------------------------------------------------------------------------
* shaper.sp: shaper output duty at 650 MHz
* ------------------------------------------------------------------------------
* The shaper runs from the clean domain alone, so vdd_clean supplies the
* driver, the shaper and the load. The driving inverter turns the source's
* 50% duty into its own rise and fall, as the level shifter's buffer would.

.include ../spice/guasm_shaper.spice

.param vdd_clean = 1.8
.param period    = {1 / 650e6}
.param edge      = 80p

* Supplies
vvss   vss 0 0
vclean vdd 0 {vdd_clean}

* Threshold, half the clean supply
vhalf  half_level 0 {vdd_clean / 2}

* 650 MHz, 50% duty between the 50% points
vin    src 0 pulse 0 {vdd_clean} 1n {edge} {edge} {period / 2 - edge} {period}

* Kit inverter driver, shaper, the counter's clock root and the Gray root behind it as load
xdrv   src vss vss vdd vdd in  sky130_fd_sc_hd__inv_2
xdut   in  out vdd vss guasm_shaper
xload  out vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16
xloadg clk_out vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8

.options reltol=1e-4
.save v(out) v(half_level)
.control
tran 2p 20n
let half = v(half_level)[0]

* High time over one period, after ten periods
meas tran t_rise when v(out)=$&half rise=10
meas tran t_fall when v(out)=$&half fall=1 td=$&t_rise
meas tran t_next when v(out)=$&half rise=11
let duty_pct = (t_fall - t_rise) / (t_next - t_rise) * 100
print duty_pct
.endc
.end
