* ------------------------------------------------------------------------------
* guasm_afe.spice: analog top, core and shaper
* ------------------------------------------------------------------------------

.subckt guasm_afe vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en ring_clk
xcore   vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en lvl_out guasm_core
xshaper lvl_out ring_clk vdd vss                             guasm_shaper

* Estimated wire loads
cw_lvl_out lvl_out vss 1.5f
.ends guasm_afe
