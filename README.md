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
signoff/guasm.toml` made by `.ci/run` on a clean clone (SIGNOFF OPEN,
2026-12-23, 8 cores). Every figure comes
from the schematic: the analog top in transistors on the SKY130 models with
junction areas and estimated wire loads, and for the whole-circuit rows the
logic in d_cosim through Verilator. No layout is drawn yet, so no figure
comes from an extracted layout, and no model figure exists yet.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| function_typical: 1.70 V read after calibration, 0.5 us windows | at most 45 mV | 2.25 mV | tt | schematic and logic |
| function_corners: the same at every corner | at most 45 mV | 2.5 mV | ss_cold | schematic and logic |
| ring_frequency: 1.62 and 1.98 V, -40 and 105 C | 220 to 650 MHz | 237.0 to 602.1 MHz | ss_cold, ff_hot | schematic |
| noise: estimate from .noise at a 4 us window | at most 0.5 mV rms | 0.039 mV rms | tt | schematic |
| active_current: from VDD1, tt, 1.80 V | at most 150 uA | 84.1 uA | tt | schematic |
| disabled_current: from VDD1, ff, 1.98 V, 105 C | at most 2 uA | 0.0004 uA | ff_hot | schematic |
| startup: enable to first full-swing shaper edge | at most 20 ns | 3.01 ns | ss_cold | schematic (the row asks for extracted) |
| powerup: VDD1 current with the clean domain at 0 V | at most 2 uA | 0.26 uA | tt | schematic |
| powerup_cross: VCAL current with both rails up | at most 0.1 uA | 0.0062 uA | ff_hot | schematic |
| powerup_headers_off: largest Vsg of PA and PB | at most 0.3 V | 0.040 V | ss_cold | schematic |
| ring_dfdv: df/dV of the ring | at least 300 MHz/V | 305 MHz/V | ss_cold, 105 C, 1.98 V | schematic |
| vss1_shift: VSS1 at 0 against 100 mV, as a reading shift | at most 0.95 mV | 0.0018 mV | tt, -40 C, 1.62 V | schematic |
| dc_accuracy, droop, calibration_time, model_agreement | see the limits file | not measured | | model not built yet |
| logic_bench, reset_test, slack and routing rows | see the limits file | not measured | | not built yet |

The ring centre at tt, 1.80 V, 27 C is 383 MHz (active bench), which leaves
margins of 7.7% to 220 MHz and 8.0% to 650 MHz at the extremes. Every open
item, with its reason, is in signoff/pending, which CI prints.

## 2. Sign-off

The project needs the `signoff` command installed on the machine. It judges
every row of the specification on the project's benches, and only a run that
ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed only items that stand on the open list.

## 3. Set-up and use

On a fresh machine with the EDA tools of the image (ngspice 45, Verilator,
Icarus, Yosys, signoff and the SKY130 kit under `$PDK_ROOT`), two commands do
all the set-up.

| Command | What it does |
| --- | --- |
| `make sim` | Builds the d_cosim library of the logic and runs the whole circuit at tt, printing the calibrated reading (reading_mv) and its error (read_error_mv) |
| `make test` | Installs numpy and pytest, runs the project's tests, then `signoff run` on each configuration in signoff/ |

`make sim CORNER=ff_hot` runs another corner, `make tables` regenerates the
sizing tables, and `bash .ci/run` is the CI job.

## 4. Run times

The times below were measured on this machine (8 cores, one thread for each
ngspice run) in the CI run of section 1, except the one run alone.

| Run | Time |
| --- | --- |
| Whole circuit, tt (6 us transient) | 9.4 min |
| Whole circuit, ss_cold | 9.2 min |
| Whole circuit, ff_hot | 9.7 min |
| Whole circuit, ff_hot, run alone | 8.9 min |
| Whole `.ci/run`, with `signoff run` and no planted faults yet | 10.0 min (47 min of CPU) |

The job was not timed on 2 cores. Its 47 minutes of CPU time put it near
25 minutes there.

## 5. Repository

| Folder | Holds |
| --- | --- |
| spice/ | One analog block a file |
| rtl/ | The logic and its d_cosim wrapper |
| benches/ | ngspice testbenches and the noise post script |
| tb/ | Logic testbench with a behavioural ring |
| sizing/ | gm/ID and delay tables made in ngspice, with their generator |
| signoff/ | Configuration, the locked limits copy and the open list |
| tests/ | pytest for the project's own measurement code, and its cases |
| doc/ | Design review and failure notes |
