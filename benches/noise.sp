GUASM ring stage noise testbench
* ------------------------------------------------------------------------------
* noise.sp: ring stage noise at its trip point, edge rates, df/dV
* ------------------------------------------------------------------------------
* One ring inverter is held at its trip point behind PA, loaded as in the
* ring (next stage, MIM load, tap inverter and wire). Its output noise, the
* ring's edge rates at that level and its df/dV are printed for
* benches/noise_post.py, which turns them into a reading noise. The held
* stage is the schematic's, because no stage of the drawn ring can be held.

.include ../spice/guasm_core.spice
.include ../spice/guasm_shaper.spice
.include ../spice/guasm_header.spice
.include ../spice/guasm_upshift.spice
.include ../spice/guasm_ring.spice

.param vdd_clean = 1.8
.param vss1      = 0
.param step      = 0.02
.param half      = {vdd_clean / 2}

* Supplies
vhalf  half_level 0 {half}
vvss   vss   0    0
vclean vdd   0    {vdd_clean}
vvss1  vss1  0    {vss1}
vsense vdd1  vss1 {vdd}
vstep  vdd1s vss1 {vdd + step}
vcal   vcal  vss1 1.80

* Controls
vsel   sel 0 {vdd_clean}
voff   off 0 0
ven    ring_en 0 pwl 0 0 2n 0 2.1n {vdd_clean}

* Running rings for edge rate and df/dV
xmain  vdd1  vcal vss1 vdd vss sel off ring_en lvl_main guasm_core
xstep  vdd1s vcal vss1 vdd vss sel off ring_en lvl_step guasm_core
xsmain lvl_main clk_main vdd vss guasm_shaper
xsstep lvl_step clk_step vdd vss guasm_shaper
xlmain clk_main vss vss vdd vdd load_main sky130_fd_sc_hd__clkbuf_16
xgmain load_main vss vss vdd vdd gray_main sky130_fd_sc_hd__clkbuf_8
xlstep clk_step vss vss vdd vdd load_step sky130_fd_sc_hd__clkbuf_16
xgstep load_step vss vss vdd vdd gray_step sky130_fd_sc_hd__clkbuf_8

* Held stage behind its own header
xhead  vdd1 vcal vr vss1 sel off vdd vss guasm_header
vtrip  trip_in vss1 dc 0.9 ac 1
xstage trip_in trip_out vr vss1 guasm_ring_inverter
xnext  trip_out next_out vr vss1 guasm_ring_inverter
xtap   trip_out tap_out  vr vss1 guasm_ring_tap
* The MIM is the ring's, and 2.9 fF is the extracted wiring of a ring node.
xmim   trip_out vss1 sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
cw_out trip_out vss1 2.9f
cw_nx  next_out vss1 2.9f
cw_tap tap_out  vss1 0.2f

* Stop 24 periods of the slowest corner's ring after the enable (236 MHz at
* 1.62 V, 387 MHz at 1.98 V), about 10% past rise 21, so that a slower ring
* fails its measures.
.param fslow = {236e6 + (vdd - 1.62) * 420e6}
.param tstop = {2n + 24 / fslow}
.options sparse
.tran 10p {tstop}
.control
save v(clk_main) v(clk_step) v(xmain.xring.n3) v(vss1) v(half_level)
run
delete all

* Frequency and df/dV
let half = v(half_level)[0]
meas tran main_t1 when v(clk_main)=$&half rise=5
meas tran main_t2 when v(clk_main)=$&half rise=21
meas tran step_t1 when v(clk_step)=$&half rise=5
meas tran step_t2 when v(clk_step)=$&half rise=21
let freq_hz = 16 / (main_t2 - main_t1)
let dfdv_hz_per_v = (16 / (step_t2 - step_t1) - freq_hz) / 0.02
print freq_hz dfdv_hz_per_v

* Trip point of the held stage
dc vtrip 0.3 1.5 0.002
meas dc vm when v(trip_out)=v(trip_in)
alter vtrip dc = $&vm
op
let trip_v = v(trip_in) - v(vss1)
let supply_v = v(vr) - v(vss1)
print trip_v supply_v

* Edge rates of a ring node at that level, over 5% of its supply
let edge_low = trip_v - 0.025 * supply_v
let edge_high = trip_v + 0.025 * supply_v
set edge_low = $&edge_low
set edge_high = $&edge_high
setplot tran1
let node = v(xmain.xring.n3) - v(vss1)
meas tran rise_low  when node=$edge_low  rise=6
meas tran rise_high when node=$edge_high rise=6
meas tran fall_high when node=$edge_high fall=6
meas tran fall_low  when node=$edge_low  fall=6
let slew_rise_v_per_s = ($edge_high - $edge_low) / (rise_high - rise_low)
let slew_fall_v_per_s = ($edge_low - $edge_high) / (fall_low - fall_high)
print slew_rise_v_per_s slew_fall_v_per_s

* Output noise of the held stage
noise v(trip_out) vtrip dec 20 1k 100g
setplot noise2
let stage_noise_v = onoise_total
print stage_noise_v
echo "stages = 5"

* Slow noise below 1/T of a 4 us window
* Noise under 250 kHz is no edge jitter. Referred to the stage's input it
* shifts the stage delay as a supply change does, so it is printed as an
* equivalent supply error of one stage, counted one to one.
noise v(trip_out) vtrip dec 20 1k 250k
setplot noise4
let slow_noise_mv_rms = inoise_total * 1e3
let slow_stage_noise_v = onoise_total
print slow_noise_mv_rms slow_stage_noise_v
.endc
.end
