<!-- ---------------------------------------------------------------------------
     README.md: GUASM supply monitor overview
---------------------------------------------------------------------------- -->

# GUASM supply monitor

GUASM is a self-calibrating local supply monitor for the digital baseband
domains of a SKY130 radio transceiver. A ring oscillator powered from the
sensed rails (VDD1 minus VSS1) runs faster as their difference rises. A
counter in the clean 1.8 V domain counts it over windows of the 100 MHz
system clock, and the logic calibrates at 1.62, 1.80 and 1.98 V at start-up
and reports the supply in 1/8 mV by piecewise-linear interpolation. The
technique follows Y. Kanno et al., "In-Situ Measurement of Supply-Noise Maps
With Millivolt Accuracy and Nanosecond-Order Time Resolution", IEEE Journal of
Solid-State Circuits, vol. 42, no. 4, April 2007.

```
 VDD1 ─┤PA├─┐                        clean 1.8 V domain (vdd, vss)
 VCAL ─┤PB├─┴─ VR ─┬─ NAND+ring ─ tap ─┬─ level   ─ Schmitt ─ ring_clk ─► counter ─► sync ─► window ─► convert ─► reading
        │          │  (VR / VSS1)      │  shifter   shaper                 (Gray)     (clk)   (clk)     (divider)
   up-shifters   up-shifter          in, inb                                     ▲
   (own rail)    (VR)                                     clk 100 MHz ───────────┘
        ▲            ▲
 sel_vdd1, sel_cal   ring_en  ◄────────────── sequencer (calibrate, measure) ─────► cal_req to the calibration source
```

## 1. Results

The table below is the specification table of the `signoff run
signoff/guasm.toml` made by `.ci/run` on a clean clone (SIGNOFF PASS,
2026-12-25, 8 cores). The core (headers, ring and level shifter), the shaper
and the kit cells of the benches (the control buffers and the counter's two
clock roots) are all simulated from their extracted layouts, with Magic's
capacitance-only extraction. The one estimated load left is 1.5 fF on the
wire that joins the core to the shaper (guasm_afe), because no layout joins
them. The whole-circuit rows run the logic in d_cosim through Verilator.
The model rows come from the model bench, which fits a real-number
SystemVerilog model to the extracted blocks' own runs at the corner (and at
each mismatch sample) and runs the logic against it in Icarus. In this
configuration of kind models signoff labels a row that runs on no
schematic "configured" rather than "extracted", and no row of the table
runs on a schematic.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| function_typical: 1.70 V read after calibration, 0.5 us windows | at most 45 mV | 4 mV | tt | extracted blocks and logic |
| function_corners: the same at every corner | at most 45 mV | 4 mV | tt (ss_cold 0.875, ff_hot 1.0) | extracted blocks and logic |
| ring_frequency: 1.62 and 1.98 V, -40 and 105 C | 220 to 650 MHz | 236.3 to 595.8 MHz | ss_cold, ff_hot | extracted blocks |
| dc_accuracy: 1.65 to 1.95 V, 4 us windows, 30 samples, 3 sigma | at most 8 mV | 3.05 mV | ff_hot | model of each sample's extracted core |
| dc_accuracy_stretch: the same at tt without samples | at most 4 mV | 1.625 mV | tt | model |
| droop: second 500 ns window after a 100 mV step | at most 25 mV | 3.125 mV | tt | model |
| droop_stretch: second 250 ns window | at most 25 mV | 4.75 mV | tt | model |
| noise: estimate from .noise at a 4 us window, jitter and slow part in root-sum-square | at most 0.5 mV rms | 0.069 mV rms | tt | extracted ring, schematic held stage |
| active_current: from VDD1, tt, 1.80 V | at most 150 uA | 108.0 uA | tt | extracted blocks |
| disabled_current: from VDD1, ff, 1.98 V, 105 C | at most 2 uA | 0.0003 uA | ff_hot | extracted blocks |
| startup: sel_cal and ring_en raised together from every control low, VCAL at 1.62 V behind the source, to the first full-swing shaper edge | at most 20 ns | 4.63 ns | ss_cold (every corner in startup_corners) | extracted blocks |
| calibration_time: 8 us windows, settle 50 | at most 30 us | 26.31 us | every corner | logic against the model |
| model_agreement: steady extracted runs at 1.62, 1.80, 1.98 V, both headers | at most 1% | 0.0019% | ff_hot | model and extracted blocks |
| drift: reading shift per degree after calibration at 27 C | reported | -0.90 to -0.74 mV/C | ff_hot, ss_cold (tt -0.82) | model |
| logic_bench: failed checks of 30 | 0 | 0 | | logic around the model |
| reset_test: outputs unknown after reset | 0 | 0 | | logic |
| setup_slack_slow, hold_slack_slow | at least 0 ns | +0.018, +0.059 ns | ss_n40C_1v60, ring_clk 1.871 ns, maximum extraction | routed logic |
| setup_slack_fast, hold_slack_fast | at least 0 ns | +0.409, +0.050 ns | ff_n40C_1v76 (hold ff_n40C_1v95), ring_clk 1.538 ns, minimum extraction | routed logic |
| route_violations | 0 | 0 | | routed logic |
| powerup: VDD1 current with the clean domain at 0 V | at most 2 uA | 0.54 uA | ss_cold | extracted blocks |
| powerup_cross: VCAL current with both rails up | at most 0.1 uA | 0.0037 uA | ff_hot | extracted blocks |
| powerup_headers_off: largest Vsg of PA and PB | at most 0.3 V | 0.074 V | ss_cold | extracted blocks |
| ring_dfdv: df/dV of the ring | at least 300 MHz/V | 333.1 MHz/V | ss_cold, 105 C, 1.98 V | extracted blocks |
| vss1_shift: VSS1 at 0 against 100 mV, as a reading shift | at most 0.95 mV | 0.0049 mV | ff_hot, 105 C, 1.98 V | extracted blocks |
| header_offset: PA against PB on one core, 30 samples, 3 sigma | -0.7 to 0.7 mV | -0.052 to 0.049 mV | ff_hot | extracted blocks |
| header_offset_nominal: PA against PB without mismatch | -0.7 to 0.7 mV | -0.00016 to 0.0019 mV | every corner | extracted blocks |
| dc_nominal: the DC figure at tt without samples | at most 8 mV | 1.625 mV | tt | model |
| model_shape: held-out points of the stepped runs, both headers | at most 0.02% | 0.0033% | ss_cold | model and extracted blocks |
| vss1_cross: calibrated at one VSS1, read at the other | at most 8 mV | 2.0 mV | ff_hot | model |
| header_offset_model: fitted PA to PB offset | -0.7 to 0.7 mV | -0.013 mV | tt | model |
| gray_skew: latest late less earliest early arrival, every Gray bit, both edges | at most 0.2 ns | 0.176 ns | slow library | routed logic |
| logic_flops: flip-flops of the logic after synthesis | at most 600 | 566 | typical library | synthesised logic |

Every row is met. The drawn shaper's row, shaper_duty (40 to 60%), is
judged by `signoff run signoff/guasm_shaper.toml` at every corner on the
extracted shaper, which also passes DRC in the kit's KLayout deck and
Magic's full rules, LVS and extraction (SIGNOFF PASS in the same CI run).

The slow library's ring_clk period is the fastest ring of the slow process
plus 10%: the ring bench on the extracted core at ss, 1.98 V, -40 C with
res and cap low (crossing run ss_fast_ring, GUASM crossing runs, section 7)
gives 485.66 MHz, so 534.2 MHz, taken as 1.871 ns. The fast libraries are
timed at 650 MHz (1.538 ns). At those periods the routed logic of the
flow bench has these slacks: setup +0.0181 ns, hold +0.0593 ns and pulse
width +0.0554 ns at ss_n40C_1v60 (maximum extraction); setup +0.8978 ns,
hold +0.0554 ns and pulse width +0.4091 ns at ff_n40C_1v76; setup
+0.9884 ns, hold +0.0501 ns and pulse width +0.4361 ns at ff_n40C_1v95
(minimum extraction). A setup row takes the worse of setup and pulse width.
The Gray bus skew is 0.1756 ns at the slow library (0.0610 and 0.0512 ns at
the fast ones), and the detailed router leaves no violation. The project's
goal of 0.1 ns of slow setup slack is not reached: each ring counter path
from a reset flop through one gate leaves 0.02 to 0.06 ns, and it stands on
the open list (GUASM design failures, section 21). Every clk path keeps
0.44 ns or more.

The logic is 566 flip-flops after synthesis (logic_flops, at most 600),
against 998 before the settling adders became plain adders under multicycle
paths, and 54,669.9 um2 of cells after routing, against 64,581 um2 (GUASM
design failures, sections 23 and 24). These figures are those of the CI
run of section 1 and of a flow bench run alone on an idle 8-core machine
(run of 2026-12-25 at 03:21), which gave the same value for every figure.
That run took 4 min 52 s of wall time on 8 threads (16.9 min of CPU), within
the 5 minutes aimed at. In the CI run, whose machine also ran other work,
the flow bench took 18.5 min.

The planted faults are each caught by the check they aim at, in the same
CI run: the header width by header_offset_nominal at every corner, the Gray
decode by the logic bench, and in the drawn core's configuration the
contact spacing by DRC and the ring load unit by core_frequency. The ring
load fault is caught at tt and ss_cold only, because at ff_hot the loaded
ring still runs at 227 to 400 MHz, inside the row.

The ring spans 236.3 to 595.8 MHz at the extremes, margins of 7.4% to
220 MHz and 9.1% to 650 MHz.

Figures printed beside these rows, gating nothing, are listed below.

| Figure | Value | Where | Source |
| --- | --- | --- | --- |
| model_temperature_shape: held-out points at the corner's other temperatures | 0.0078 to 0.0167% | every corner | model and extracted blocks |
| noise_slow: held stage's input-referred noise, 1 kHz to 250 kHz | 0.062 mV rms (tt), 0.063 (ss_cold) | tt, ss_cold | schematic held stage |

The noise row follows the specification's method. The held stage's output
noise over its edge rate is taken as edge jitter that adds from edge to edge
over the window. Much of the stage's output noise lies below 1/T of the
window (4.1 of 6.5 mV rms between 1 kHz and 250 kHz at tt, 5.2 of 5.6 mV
rms at ss_cold, printed by the noise bench as slow_stage_noise_v and
stage_noise_v). There a slow offset on a node moves its rising and falling
crossings in opposite directions and cancels over a period, so the jitter
part overstates it. A slow offset at a stage's input shifts its delay as a
supply change does, so noise_slow counts the stage's input-referred noise
from 1 kHz to 1/T one to one as a supply error of one stage, and the noise
row adds it to the jitter part in root-sum-square (0.030 and 0.062 mV rms at
tt, the post script printing the first as jitter_noise_mv_rms). The held
stage is the schematic's,
because no stage of the drawn ring can be held at its trip point, while the
edge rates and df/dV come from the extracted ring.

The drawn core passes `signoff run signoff/guasm_core.toml` (SIGNOFF PASS):
zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS
match in netgen, and core_frequency from 236.3 to 595.9 MHz at the level
shifter output on the extracted netlist. Its area (guasm_core.area_um2) is
1056 um2, and its extracted wiring 156 fF. The five ring nodes carry 3.03 to
3.12 fF each (3.1% spread), and p-tap rows tie the substrate along the tub
and under and over the header arrays. The drawn shaper measures 34.8 um2
with 6.6 fF of wiring. The
crossing corners of the specification were run once on the extracted core,
and the document GUASM crossing runs records them.

![Drawn core](doc/guasm_core_layout.png)

![Drawn shaper](doc/guasm_shaper_layout.png)

The picture is made by `make plot`. PA and PB sit in the middle, mirrored
about the core's axis with a dummy finger at each end, below their
up-shifters and gate drivers. The ring row lies at the bottom in its deep
n-well tub, with the five MIM loads over it.

## 2. Operating conditions

VCAL must stay 1.62 to 1.98 V above VSS1 whenever VDD1 is up, because PB's
well and gate driver are on VCAL. With the clean domain absent while VDD1
is at 1.98 V and VSS1 is 100 mV above vss, each up-shifter's power-up pull
PMOS (gate at vdd) holds 2.08 V across its oxide. The headers stay off in
that case (powerup rows at ff_hot). With the clean domain up and VSS1
100 mV above vss, devices that join a sensed rail to the clean domain hold
up to 2.08 V in every state. A header that turns off lifts VR above its
rail, and VR floats there while the ring is stopped, so devices on VR can
then hold more.

## 3. Sign-off

The project needs the `signoff` command installed on the machine. It judges
every row of the specification on the project's benches, and only a run that
ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed only items that stand on the open list.

## 4. Set-up and use

On a fresh machine with the EDA tools of the image (ngspice 45, Verilator,
Icarus, Yosys, Magic, netgen, KLayout, signoff and the SKY130 kit under
`$PDK_ROOT`), two commands do all the set-up.

| Command | What it does |
| --- | --- |
| `make sim` | Builds the d_cosim library of the logic and the GDS of the core and the shaper, and runs the whole circuit at tt on the extracted blocks, printing the calibrated reading (reading_mv) and its error (read_error_mv) |
| `make test` | Installs numpy, pytest and gdstk, runs the project's tests, then `signoff run` on each configuration in signoff/ |

`make sim CORNER=ff_hot` runs another corner, `make gds` draws the core and the shaper into
build/gds, `make plot` redraws its picture, `make crossings` runs the short
benches at the crossing corners (outside CI), `make tables` regenerates the
sizing tables, and `bash .ci/run` is the CI job. Outside CI, `make sweep`
fits the model at every corner and writes the reading from 1.62 to 1.98 V
in 10 mV steps and a droop trace to doc/, and `make curves` draws the
datasheet's plots from that run. The datasheet (GUASM supply monitor,
SKY130) describes the IP for its user.

## 5. Run times

The times below come from two runs of `.ci/run` on a clean clone with an
empty HOME on this 8-core machine on 2026-12-25, one on all 8 cores (the CI
run of section 1) and one pinned to two of them (`taskset -c 0,1`). The
machine ran nothing else during the first, and only single bench runs on
two of its other cores during the second. Both ended with every configuration in SIGNOFF
PASS. The three configurations run side by side, one thread for each ngspice
run and one for each core for the flow, so a bench's time is the wall time of
one run while the others shared the cores.

| Run | 8 cores | Two cores | Budget, two cores |
| --- | --- | --- | --- |
| Whole circuit, one corner (4.6 us transient, every block extracted) | 9.5 to 11.7 min | 10.1 to 13.4 min | 5 min |
| Ring bench, one run (three analog tops) | 60 to 156 s | 31 to 116 s | 25 s |
| Model bench, nominal run | 183 to 233 s | 145 to 187 s (ngspice CPU 137 to 180 s) | 100 s |
| Model bench, one mismatch sample | 17 to 26 s | 16 to 27 s | 6 s |
| Header offset bench, one run | 25 to 46 s | 22 to 50 s | 8 s |
| Noise bench | 53 s (tt), 160 s (ss_cold) | 49 s (tt), 120 s (ss_cold) | 20 s |
| Start-up bench | 23 to 25 s | 21 to 22 s | 20 s |
| Active current bench | 20 s | 19 s | 20 s |
| Disabled current, power-up, logic bench, reset test | 2 to 20 s | 1 to 18 s | 20 s |
| Flow bench | 6.9 min | 13.2 min | 5 min |
| Drawn core bench, one run | 33 to 81 s | 36 to 100 s | |
| `signoff run signoff/guasm.toml`, spec check | 18.0 min | 58.5 min | |
| `signoff run signoff/guasm.toml`, header-width and Gray-decode faults | 29 s | 70 s | |
| `signoff run signoff/guasm_core.toml`, spec check and faults | 4.3 min | 15.3 min | |
| Whole `.ci/run`, wall | 19.4 min | 60.6 min | 25 min (15 on 8 cores) |
| Whole `.ci/run`, user plus system CPU | 133.9 min | 119.1 min | |

Alone on an idle machine the flow bench took 4 min 52 s on 8 threads
(section 1). Timed one at a time on one core of the same machine, the
repaired benches took a ring run 54 s (71 s before), a header offset run
26 s (35 s), the noise bench at ss_cold 126 s (185 s), the start-up bench
25 s (40 s) and the active current 25 s (41 s), with their figures as
before (GUASM design failures, section 25). The whole-circuit run allows
25 ps steps at a relative tolerance of 2e-3, which gives the read counts of
a 10 ps run at the default tolerance at every corner in just over half its
time (GUASM design failures, section 20). Each bench's time-out is about
three times the longest run seen here.

The job misses its budgets on both machines: it needs about 120 min of
CPU, which two cores cannot finish in 25 minutes. The whole circuit, the
model bench, the flow and the header offset runs hold most of it, and each
run over its budget stands on the open list with its figure.

## 6. Repository

| Folder | Holds |
| --- | --- |
| spice/ | One analog block a file |
| rtl/ | The logic and its d_cosim wrapper |
| layout/ | gdstk scripts of the drawn core and shaper, and their picture script |
| benches/ | ngspice testbenches, the noise post script and the crossing configuration |
| model/ | Real-number SystemVerilog model of the analog top, its numpy fit, the model bench and the sweep script |
| flow/ | The stock OpenROAD flow's settings, constraints and timing script for the logic, and the flow bench |
| tb/ | Self-checking logic bench around the model, Icarus reset test, and the RTL testbench with a behavioural ring |
| sizing/ | gm/ID and delay tables made in ngspice, with their generator |
| signoff/ | Configurations of the monitor, the drawn core and the drawn shaper, the locked limits copies and the open list |
| tests/ | pytest for the project's own measurement code, its cases, and the planted faults |
| doc/ | Datasheet, design review, crossing runs, failure notes, the sweep's CSV files and the plots with their script |
