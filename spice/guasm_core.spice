* ------------------------------------------------------------------------------
* guasm_core.spice: headers, ring and level shifter
* ------------------------------------------------------------------------------

.subckt guasm_core vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en lvl_out
xheader  vdd1 vcal vr vss1 sel_vdd1 sel_cal vdd vss guasm_header
xring    vr vss1 ring_en vdd vss tap tapb          guasm_ring
xshifter tap tapb lvl_out vdd vss vss1             guasm_lvlshift

.ends guasm_core
