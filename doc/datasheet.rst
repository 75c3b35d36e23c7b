.. ------------------------------------------------------------------------------
.. datasheet.rst: GUASM supply monitor datasheet
.. ------------------------------------------------------------------------------

=============================
GUASM supply monitor, SKY130
=============================

1. Description
==============

GUASM reports the local supply difference of a digital domain, VDD1 minus
VSS1, in 1/8 mV. An inverter ring powered from the sensed rails through a
PMOS header runs faster as the difference rises. A counter in the clean
1.8 V domain counts the ring over a window of the 100 MHz system clock. At
start-up the logic asks a calibration source for 1.62, 1.80 and 1.98 V,
counts the ring at each through a second, matched header, and then converts
every later count to millivolts by piecewise-linear interpolation between
those points. The sensed range is 1.62 to 1.98 V, the clean domain 1.71 to
1.89 V, VSS1 0 to 100 mV above the clean ground and the temperature range
-40 to 105 C.

The IP holds one drawn and extracted core (headers, ring and level shifter,
1056 um2), a drawn and extracted Schmitt-trigger shaper (34.8 um2), and
synthesisable logic (counter,
synchroniser, window, sequencer, divider and converter).

2. Pins
=======

The analog top has the pins below.

============== ================ ==========================================================
Pin            Kind             Function
============== ================ ==========================================================
vdd1, vss1     supply           Sensed rails, 1.62 to 1.98 V apart; vss1 sits 0 to 100 mV above vss
vcal           supply           Calibration rail, 1.62 to 1.98 V above vss1 whenever vdd1 is up
vdd, vss       supply           Clean domain, 1.71 to 1.89 V
sel_vdd1       input, clean     Turns on header PA (VDD1 to the ring)
sel_cal        input, clean     Turns on header PB (VCAL to the ring)
ring_en        input, clean     Ring enable
ring_clk       output, clean    Shaped ring clock to the counter, up to 650 MHz
============== ================ ==========================================================

The logic (guasm_logic) has the ports below.

=============== ========= =================================================================
Port            Direction Function
=============== ========= =================================================================
clk             input     100 MHz system clock
rst_n           input     Reset, asserted asynchronously and released synchronously
ring_clk        input     Shaped ring clock
enable          input     Starts calibration, then measurement
recalibrate     input     A rising edge starts a new calibration
cal_window      input 13  Calibration window in clk cycles (800 is 8 us), at least 1 (0 is taken as 1)
read_window     input 13  Read window in clk cycles (400 is 4 us, 50 is 0.5 us), at least 17 (a smaller setting is taken as 17)
settle          input 10  Cycles waited after every level or header change
sel_vdd1        output    To the analog top
sel_cal         output    To the analog top
ring_en         output    To the analog top
cal_req         output 2  Level asked of the calibration source: 1 is 1.62 V, 2 is 1.80 V, 3 is 1.98 V, 0 parks it at 1.80 V
cal_done        output    Calibration valid
cal_error       output    A stopped ring (a zero count, or a calibration or read window in which the ring stood still for a cycle), calibration counts not rising by C_k/25 a level, or an unused sequencer state
reading         output 15 VDD1 - VSS1 in 1/8 mV
reading_valid   output    One-cycle strobe, once a read window
count           output 16 Ring cycles in the last window
=============== ========= =================================================================

3. Operation
============

3.1 Calibration and measurement
-------------------------------

After reset release with enable high, the sequencer clears the ring
counter, selects PB with cal_req at 1.62 V and releases the ring at the
start of the settle time. The ring then runs without a stop through all
three levels, and every count is the difference of two synchronised samples
of the free-running Gray counter. After each window the sequencer steps
cal_req, waits the settle time and counts again. The lower segment's slope
and offset are divided while the 1.98 V window is counted, and the upper
segment's after it. The ring is then stopped for two cycles with both
headers off, PA is selected, and after the settle time a reading is given
at the end of every read window. The first read window after a header
change is discarded. A header change always passes through a state with
both headers off, so VDD1 and VCAL are never joined.

A reading is V = V_k + (N W_c / W_r - C_k) 180 mV / (C_(k+1) - C_k), with N
the window count, W_c and W_r the calibration and read windows and C_k the
calibration count of the segment that holds N. Readings outside 1.62 to
1.98 V extend the nearest segment and are clamped at zero. cal_error is set,
and no reading is given, when a count is zero or a calibration step is
smaller than C_k/25. read_window may be changed during measurement, and the
slopes are then divided again from the stored counts before the next
reading.

A ring that stops during measurement is reported, not read. A running ring
moves the synchronised sample by two counts or more every system clock
cycle, so the window in which the ring stops closes on a sample that stands
still, and it gives no reading. The window after it is discarded, and its
zero count sets cal_error, in discarded windows too. A ring dead from the
header change therefore sets cal_error within the settle time and one read
window after cal_done. cal_error clears, and readings resume, at the first
kept window that counts again.

3.2 Calibration source
----------------------

The calibration source drives VCAL to the level that cal_req asks for, and
parks at 1.80 V when cal_req is 0. The benches use an ideal level with 20 ns
edges behind 5 ohm and 1 nH. VCAL must stay 1.62 to 1.98 V above VSS1
whenever VDD1 is up, because PB's well and gate driver sit on VCAL and a
missing rail would turn PB on backwards.

3.3 Calibration time and settle
-------------------------------

The calibration time, from reset release to cal_done, is given below for
cal_window = 800. The benches use settle = 50 (0.5 us). The source settles
within its 20 ns edge and the ring restarts in under 7 ns, so 0.5 us leaves
a wide margin.

=========== ================= ============================================
settle      Calibration time  Source
=========== ================= ============================================
50 cycles   26.31 us          model bench, every corner (calibration_time)
100 cycles  27.84 us          RTL testbench
=========== ================= ============================================

3.4 Power-up
------------

Every up-shifter powers up in its off state, so with the clean domain absent
both headers stay off and the ring stays stopped (powerup rows). With the
clean domain absent while VDD1 is at 1.98 V and VSS1 is 100 mV above vss,
each up-shifter's power-up pull PMOS (gate at vdd) holds 2.08 V across its
oxide. With the clean domain up and VSS1 100 mV above vss, devices that join
a sensed rail to the clean domain hold up to 2.08 V in every state. A header
that turns off lifts VR above its rail, and VR floats there while the ring is
stopped, so devices on VR can then hold more.

4. Specification
================

4.1 Rows and results
--------------------

The table gives every row of the specification and of the project, its
limit and its worst figure over the corners that the row names. The
figures come from the ``signoff run signoff/guasm.toml`` of section 9 unless
the row says otherwise. The source says whether a figure comes from the
model, from the extracted blocks (core, shaper and kit cells, all from
their extracted layouts) or from the logic alone.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 30

   * - Row
     - Limit
     - Worst (where)
     - Source
   * - function_typical: 1.70 V read after calibration, 0.5 us windows
     - at most 45 mV
     - 4 mV (tt)
     - extracted blocks, logic in d_cosim (whole bench)
   * - function_corners: the same at every corner
     - at most 45 mV
     - 4 mV (tt); ss_cold 0.875, ff_hot 1.0
     - extracted blocks, logic in d_cosim (whole bench)
   * - ring_frequency: 1.62 and 1.98 V, -40 and 105 C
     - 220 to 650 MHz
     - 236.3 to 595.8 MHz (ss_cold, ff_hot)
     - extracted blocks (ring bench)
   * - dc_accuracy: 1.65, 1.70, 1.90, 1.95 V, 4 us windows, 30 samples,
       mean plus and minus 3 sigma
     - at most 8 mV
     - 3.05 mV (ff_hot)
     - model fitted to each sample's extracted core (model bench)
   * - dc_accuracy_stretch: the same at tt without samples
     - at most 4 mV
     - 1.625 mV (tt)
     - model (model bench)
   * - droop: second 500 ns window after a 100 mV step with a 5 ns edge
     - at most 25 mV
     - 3.125 mV (tt)
     - model (model bench)
   * - droop_stretch: second 250 ns window, tt
     - at most 25 mV
     - 4.75 mV (tt)
     - model (model bench)
   * - noise: estimate at a 4 us window
     - at most 0.5 mV rms
     - 0.069 mV rms (tt); ss_cold 0.066
     - extracted ring, schematic held stage (noise bench)
   * - active_current: from VDD1, tt, 1.80 V
     - at most 150 uA
     - 108.0 uA (tt)
     - extracted blocks (active bench)
   * - disabled_current: from VDD1, ff, 1.98 V, 105 C
     - at most 2 uA
     - 0.0003 uA (ff_hot)
     - extracted blocks (disabled bench)
   * - startup: sel_cal and ring_en raised together from every control
       low, VCAL at 1.62 V behind the source, to the first full-swing
       shaper edge
     - at most 20 ns
     - 4.63 ns (ss_cold; 3.31 at tt and 3.36 at ff_hot, startup_corners)
     - extracted blocks (startup bench)
   * - calibration_time: reset release to cal_done, 8 us windows, settle 50
     - at most 30 us
     - 26.31 us (every corner)
     - logic against the model (model bench)
   * - model_agreement: model against steady extracted runs at 1.62, 1.80
       and 1.98 V through each header
     - at most 1%
     - 0.0019% (ff_hot)
     - model and extracted core (model bench)
   * - drift: reading shift per degree after calibration at 27 C
     - reported
     - -0.82 mV/C (tt), -0.74 (ss_cold), -0.90 (ff_hot)
     - model with temperature terms fitted to the extracted core
   * - logic_bench: failed checks of the self-checking bench
     - 0
     - 0 of 30 checks
     - logic (RTL) around the model, Icarus
   * - reset_test: outputs unknown after reset
     - 0
     - 0
     - logic (RTL), Icarus
   * - setup_slack_slow, hold_slack_slow: ss_n40C_1v60, ring_clk 1.871 ns,
       maximum extraction, 5% derate
     - at least 0 ns
     - +0.018 ns, +0.059 ns
     - routed logic (flow bench)
   * - setup_slack_fast, hold_slack_fast: ff_n40C_1v76 (hold also
       ff_n40C_1v95), ring_clk 1.538 ns, minimum extraction, 5% derate
     - at least 0 ns
     - +0.409 ns, +0.050 ns
     - routed logic (flow bench)
   * - route_violations: left after detailed routing
     - 0
     - 0
     - routed logic (flow bench)
   * - powerup: VDD1 current with the clean domain at 0 V (project)
     - at most 2 uA
     - 0.54 uA (ss_cold)
     - extracted blocks (powerup bench)
   * - powerup_cross: VCAL current with both rails up (project)
     - at most 0.1 uA
     - 0.0037 uA (ff_hot)
     - extracted blocks (powerup bench)
   * - powerup_headers_off: largest Vsg of PA and PB (project)
     - at most 0.3 V
     - 0.074 V (ss_cold)
     - extracted blocks (powerup bench)
   * - ring_dfdv: ring df/dV (project)
     - at least 300 MHz/V
     - 333.1 MHz/V (ss_cold, 105 C, 1.98 V)
     - extracted blocks (ring bench)
   * - vss1_shift: VSS1 at 0 against 100 mV, as a reading shift (project)
     - at most 0.95 mV
     - 0.0049 mV (ff_hot, 105 C, 1.98 V)
     - extracted blocks (ring bench)
   * - header_offset: PA against PB on one core, 30 samples, 3 sigma
       (project)
     - -0.7 to 0.7 mV
     - -0.052 to 0.049 mV (ff_hot)
     - extracted blocks (header offset bench)
   * - header_offset_nominal: PA against PB without mismatch (project)
     - -0.7 to 0.7 mV
     - -0.00016 to 0.0019 mV (every corner)
     - extracted blocks (header offset bench)
   * - dc_nominal: the DC figure at tt without samples (project)
     - at most 8 mV
     - 1.625 mV (tt)
     - model (model bench)
   * - model_shape: model against held-out extracted runs, both headers
       (project)
     - at most 0.02%
     - 0.0033% (ss_cold)
     - model and extracted blocks (model bench)
   * - vss1_cross: calibrated at one VSS1, read at the other (project)
     - at most 8 mV
     - 2.0 mV (ff_hot)
     - model (model bench)
   * - header_offset_model: fitted PA to PB offset at 1.80 V (project)
     - -0.7 to 0.7 mV
     - -0.013 mV (tt)
     - model (model bench)
   * - gray_skew: Gray bus skew at the first synchroniser flops (project)
     - at most 0.2 ns
     - 0.176 ns (slow library)
     - routed logic (flow bench)
   * - logic_flops: flip-flops of the logic after synthesis (project)
     - at most 600
     - 566
     - synthesised logic (flow bench)

One figure is printed beside these rows without a limit: the held stage's
input-referred noise from 1 kHz to 250 kHz (noise_slow, 0.062 mV rms at tt
and 0.063 at ss_cold, schematic held stage). signoff labels every row that
simulates transistors "configured", its word in a configuration of kind
models for a run on no schematic, because every block and kit cell of those
runs comes from its extracted layout. The drawn shaper's own row,
shaper_duty (40 to 60% at 650 MHz), is judged at every corner on the
extracted shaper by ``signoff run signoff/guasm_shaper.toml`` (section 9).

4.2 Corners
-----------

Every row holds at the three corners below unless it names fewer. VDD1 is
given over VSS1, and VSS1 and the clean domain over the clean ground. The
ring bench also runs each corner at 1.62 and 1.98 V and at -40 and 105 C.

=========== ======= ========= ======== ========= ========= ==================
Corner      Process VDD1 (V)  T (C)    Clean (V) VSS1 (mV) Passives
=========== ======= ========= ======== ========= ========= ==================
tt          tt      1.80      27       1.80      0         typical
ss_cold     ss      1.62      -40      1.71      0         high R, high C
ff_hot      ff      1.98      105      1.89      100       low R, low C
=========== ======= ========= ======== ========= ========= ==================

4.3 Mismatch
------------

Mismatch is drawn with 30 fixed seeds. The header offset bench measures PA
against PB on one extracted core at ff_hot, where the header current is
largest, and the model bench draws 30 samples at every corner for
dc_accuracy. Each sample of the model bench simulates PB at the three
calibration levels and PA at the four read voltages in one transient of one
extracted core, and its model is a curve through exactly those seven
frequencies, so every sample is read with its own headers and ring. The
rows hold the mean plus and minus three standard deviations.

4.4 Crossings
-------------

The shortest bench of each block was run once, outside CI, on the
extracted core at the crossings of the specification's ranges: slow and
cold with the clean domain high, fast and hot with the ring at 1.62 V, VSS1
at 0 and 100 mV at both extremes, VCAL and VDD1 apart on the header bench,
and each passive corner against the opposite transistor corner. No block
stops working and no figure misses its limit there (runs before the ring
node trim, with the drawn shaper's cases run again after it). The ring spans 237.6 to
532.5 MHz over the crossings, the smallest df/dV is 385 MHz/V, the duty
cycle at ring_clk stays between 47.1 and 49.3%, and the off header
conducting backwards at ff, 105 C shifts a calibration count by 0.08 mV
(PB) and 0.10 mV (PA) as a reading. The GUASM crossing runs document gives
every case.

5. Accuracy
===========

5.1 DC and drift
----------------

The DC accuracy is taken through the model. The model bench fits each
header's frequency against its rail at the corner from extracted-core runs
on a grid that leaves out every calibration and read voltage, then runs the
logic in Icarus against the model. It calibrates with 8 us windows and
settle = 50, and reads 1.65, 1.70, 1.90 and 1.95 V with 4 us windows. The
reading error from 1.62 to 1.98 V in 10 mV steps is shown below for the
nominal model of each corner (``make sweep``, outside CI, results in
doc/reading_error.csv). The error is the piecewise-linear curvature between
the calibration points plus one count of quantisation.

.. image:: reading_error.png

The largest error over the sweep is 2.125 mV at tt, 1.75 mV at ss_cold and
2.875 mV at ff_hot, against 8 mV (``make sweep`` of 2026-12-24, model fitted
to the extracted core at each corner, nominal, no mismatch).

Accuracy holds at the calibration temperature. The drift is the reading's
shift per degree after calibration at 27 C, over -40 to 105 C, from the
model with temperature terms fitted to extracted runs at the three
temperatures on both headers. It is -0.82 mV/C at tt, -0.74 mV/C at ss_cold and -0.90 mV/C at ff_hot
(drift row, model bench), so 10 C of change after calibration moves a
reading by about 8 mV. A system that needs the specification's 8 mV
over temperature must recalibrate when the die temperature moves by more
than a few degrees.

5.2 Droop
---------

A droop of 100 mV with a 5 ns edge is applied inside the sensed range at
each corner (1.80 to 1.70 V at tt, 1.72 to 1.62 V at ss_cold and 1.98 to
1.88 V at ff_hot) at eight phases of a read window. The reading of the
second 500 ns window after the step is compared with the final value. The
trace below shows every reading around a step that starts 40% into a
window (``make sweep``, model, doc/droop_trace.csv). In the model the ring
follows the supply without lag, so the first full window after the step is
already within quantisation of the final value. The model is fitted to
extracted-core periods timed from 1.2 ns after each step of the bench's
stepped transient; the extracted ring's own settling within that 1.2 ns is
not part of the model.

.. image:: droop.png

5.3 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate. The noise bench runs .noise on one
ring stage held at its trip point, takes its output noise over its edge rate
as edge jitter that adds from edge to edge over the window, and converts it
to a reading through df/dV. Much of the stage's output noise lies below
1/T of the window, where a slow offset moves the rising and falling
crossings of a node in opposite directions and largely cancels over a
period, so that part overstates the jitter. The stage's input-referred
noise from 1 kHz to 250 kHz (noise_slow) is therefore also counted one to
one as a supply error of one stage and added in root-sum-square. The noise
row gives 0.069 mV rms at tt (0.030 from jitter, 0.062 slow) and 0.066 mV
rms at ss_cold (0.021 and 0.063), against 0.5 mV rms. The held stage is the schematic's, because no stage of the
drawn ring can be held at its trip point, while the edge rates and df/dV
come from the extracted ring. A steady input read in 4 us windows also
dithers between two codes by count quantisation, 0.165 mV rms in the logic
bench at tt.

6. Frequency and current
========================

The ring frequency through each header is shown below against the selected
rail at each corner, from the model bench's extracted-core runs (fit grid
and held-out points of the ``make sweep`` run). At this scale the PA and PB
curves lie on top of each other.

.. image:: frequency.png

The currents of the core are given below, from the extracted core in the
CI run of section 9.

============================================== ============ =========== ==================
Current                                        Value        Corner      Bench
============================================== ============ =========== ==================
From VDD1, ring running, 1.80 V                108.0 uA     tt          active
From VDD1, disabled, 1.98 V, 105 C             0.0003 uA    ff_hot      disabled
From VDD1, rails ramping, clean domain at 0 V  0.53 uA      ss_cold     powerup
From VCAL, both rails up, clean domain at 0 V  0.0038 uA    ff_hot      powerup
============================================== ============ =========== ==================

7. Layout
=========

The core is drawn by layout/guasm_core.py and checked in the kit's KLayout
deck, Magic and netgen. PA and PB sit in the middle, mirrored about the
core's axis with a dummy finger at each end, below their up-shifters and gate
drivers. The ring row lies at the bottom in its deep n-well tub, with the
five MIM loads over it. The core measures 1056 um2 (guasm_core.area_um2 of ``signoff run
signoff/guasm_core.toml``), with 156 fF of extracted wiring.

The five ring nodes carry 3.03 to 3.12 fF of extracted wiring each, within
3.1% of one another, so every stage sees the same load as architecture
section 5 requires. The substrate is tied by vss p-tap rows along the top of
the tub, under both header arrays and over the header rows, so no NMOS in the
substrate lies more than 2.6 um from a tap.

.. image:: guasm_core_layout.png

The shaper is drawn by layout/guasm_shaper.py in one row of the clean
domain, between a vss p-tap rail and a vdd n-tap rail, with its NMOS in the
substrate and its PMOS in one n-well at vdd. It measures 34.8 um2
(guasm_shaper.area_um2) with 6.6 fF of extracted wiring, and passes DRC in
the kit's KLayout deck and Magic's full rules and LVS in netgen (``signoff
run signoff/guasm_shaper.toml``). No layout joins the shaper to the core, so
the monitor's benches keep one estimated load of 1.5 fF on the wire between
them (guasm_afe).

.. image:: guasm_shaper_layout.png

8. Logic
========

The logic is checked by a self-checking bench around the model (30 checks),
by an Icarus reset test that counts unknown outputs after reset with both
clocks running and requires a reading in every pass, and by the kit's stock
OpenROAD flow (sky130hd). The flow (flow/run_flow.py) synthesises the logic
with the kit's typical library (tt_025C_1v80). It then places the logic at
25% utilisation with the slow and fast libraries loaded, places the ring_clk
pin beside the ring counter, builds the clock trees, repairs setup to
0.12 ns and routes, with antenna diodes placed on the global routes at a
40% margin on the kit's ratios and repaired again after detailed routing.
The routed design is timed in each library alone, on
parasitics extracted with the kit's maximum rules for the slow library
(ss_n40C_1v60) and its minimum rules for the fast ones. The fast corner is
timed at ff_n40C_1v76, which lies inside the clean domain's 1.71 to 1.89 V.
Hold is also checked at ff_n40C_1v95, because no kit library lies between
the two and it bounds a fast die at 1.89 V.

clk is constrained at 100 MHz. ring_clk is constrained at the ring's own
maximum in each library: 1.538 ns (650 MHz) in the fast ones, and 1.871 ns
in the slow one, the fastest ring of the slow process plus 10% (485.66 MHz
on the extracted core at ss, 1.98 V, -40 C with res and cap low, crossing
run ss_fast_ring of 2026-12-25, so 534.2 MHz). Both ends of the shaper's 40
to 60% duty window are in the ring_clk waveforms, so both pulse widths are
checked, and a 5% derate applies to cells and nets.

The ring counter and the Gray crossing are placed by a short script that
the flow reads before global placement (flow/gray_crossing.tcl). The
ring_clk pin drives one clkbuf_16 beside it, which clocks the counter's 32
reset flops (drive 2) and a clkbuf_8 that clocks the 16 Gray launch flops,
so the launch flops are clocked one buffer after the counter that feeds
them. The launch flops have no reset: the copy is reloaded from the count on
every ring edge and every window's base is taken after the settle. Each
bit's binary flop, launch flop and first synchroniser flop stand side by
side in one row of a 16-row band, the launch flop facing its synchroniser
flop across a tap column. The Gray nets carry no buffers and a maximum
delay of 1.5 ns, setup included. Their bus skew by the full measure (latest
late arrival less earliest early arrival over every bit and both edges) is
0.176 ns at the slow library, within the gray_skew row's 0.2 ns and so
within the DC budget's skew term (0.3 mV at 0.2 ns, about 0.26 mV here).

The slow library's worst setup figure is +0.018 ns, on the ring counter's
low_e flag: a reset flop's clock to output, one gate and the setup of a
falling D take 1.76 to 1.83 ns of the 1.871 ns period, so the project's goal
of 0.1 ns is missed and stands on the open list. Its pulse width holds
+0.055 ns (ring counter, 60% duty). The worst path in the clk domain keeps
0.44 ns at the slow library. The routed figures are those of the CI run
(section 9).

The converter turns each read count into a reading by a multiply and add
on the calibration's slopes and offsets, and computes those by a restoring
divider twice a calibration. Operands that hold still for several clk
cycles are added by plain adders timed as multicycle paths in the SDC,
each with its reason there, and the RTL testbench checks that each path's
operands hold still for the cycles that the SDC allows. The divider's
quotient shifts through one of the multiplier's lanes. The calibration
check (a zero count, counts that do not rise, or a step below a 25th of
the lower count) reads the segment offsets that the converter computes
anyway, which are exact for every count.
The divider's operands, its one-cycle trial step and the level choice are
each synthesised as a module of their own, because a flattened mapper
relaxes every path shorter than its longest, a multicycle adder, into a
ripple carry (GUASM design failures, section 23). The logic is 566 flip-flops
after synthesis (998 before these changes) and 54,670 um2 of cells after
routing. It calibrates in 26.309 us at 8 us windows with settle = 50
(calibration_time, worst corner) and gives each reading within its window,
so 250 ns windows still keep up (droop_stretch).

9. Sign-off and open items
==========================

The figures of this datasheet come, unless a section names another run,
from ``.ci/run`` on a clean clone with an empty HOME (2026-12-25, 8 cores,
19.4 minutes). It ran the project's tests and ``signoff run`` on the three
configurations side by side, and each ended in SIGNOFF PASS. ``signoff run
signoff/guasm.toml`` met all 32 rows, and the header-width and Gray-decode
faults were each caught by the row it aims at. ``signoff run
signoff/guasm_core.toml`` passed DRC, LVS and extraction of the drawn core
and the drawn shaper, core_frequency at every corner with the shaper and
the kit cells from their extracted layouts, and its planted
contact-spacing and ring-load faults. ``signoff run
signoff/guasm_shaper.toml`` passed DRC, LVS and extraction of the drawn
shaper and shaper_duty at every corner.

The open list (signoff/pending) holds the project's goal of 0.1 ns of slow
setup slack (0.018 ns reached, section 8), the aim of about 500 flops for
the logic (566 reached), and the runs that still exceed the architecture's
run-time budgets for two cores, each with its figure. The following are not
checked, and are stated here so that a user does not read them as checked.

- The logic's routed layout is checked by the flow's own detailed router
  (route_violations) and timed in three libraries, but it is not put through
  a DRC or LVS run of its own, and no layout joins the logic, the core and
  the shaper.
- Noise is an estimate from .noise of one held stage (section 5.3); ngspice
  has no periodic noise analysis.
- The drift figure assumes that the calibration source holds its levels
  over temperature.
- The reading error and frequency plots of sections 5 and 6 come from an
  earlier ``make sweep`` run, before the model's temperature terms were
  fitted on both headers and its tolerance tightened, and were not redrawn.
- The ring-load fault is caught by core_frequency at tt and ss_cold only:
  at ff_hot the loaded ring still runs at 227 to 400 MHz, inside the row.
