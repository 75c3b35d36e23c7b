.. ------------------------------------------------------------------------------
.. failures.rst: design failures met and their fixes
.. ------------------------------------------------------------------------------

=====================
GUASM design failures
=====================

Each entry gives what failed, the cause and the fix. Figures come from
schematic simulations (ngspice, SKY130 models) of the run named.

1. Ring spread too wide with MIM loads
======================================

A first ring of one NAND and four minimum inverters (L = 0.15 um) loaded by a
3 x 3 um MIM capacitor on every node ran at 446 MHz at tt, 233 MHz at ss_cold
and 727 MHz at ff_hot, a spread of 3.12 against the 2.95 that 220 to 650 MHz
allows (scratch ring sweep before the ring bench existed).

*Cause.* The kit moves the MIM capacitance with the corner (res and cap high
at ss_cold, low at ff_hot), by about 25% between the two, and by more on a
small capacitor because of the edge term. The load then slows exactly where
the transistors are slow.

*Fix.* The ring devices were lengthened to L = 0.4 um and the MIM shrunk to
1.96 x 1.96 um, so about half of each node's charge is the kit's linear
capacitor and half is the devices' own. The sweep gave a spread of 2.55 with
the same centre. The ring bench now measures the spread with the header in
place (ring_frequency).

2. Up-shifter woke up on at ss, -40 C
=====================================

The first up-shifter held its off state at power-up with an always-on
long-channel PMOS (gate at VSS1) from the rail to outb. At ss, -40 C the pull
was too weak, the latch resolved the wrong way near 1.1 V of rail, and the
header it drives conducted during the ramp (block simulation of the
up-shifter).

*Fix.* The skew device is now a PMOS from the rail to outb with its gate at
the clean supply (W 0.84 um, L 0.5 um). It is strong while the clean supply is
absent and sees at most 0.37 V of drive once it is up. The powerup rows hold
the result at every corner.

3. Header leakage at L = 0.15 um
================================

The PMOS off-leakage at ff, 105 C is about 114 nA/um at L = 0.15 um, so
headers sized for a small drop would have leaked several microamperes.

*Fix.* PA and PB use L = 0.25 um (about 13 pA/um), eight fingers of 8 um
each. The disabled bench gives well under a nanoampere at ff_hot.

4. d_cosim corrupted bits above 31
==================================

The Verilator shim that ngspice's vlnggen compiles packs port bits with a
32-bit shift, so every bit above 31 of the logic's 41-bit input and 39-bit
output vectors came out wrong (bits 37, 31 and 6 failed in a test block).

*Fix.* rtl/Makefile copies the installed shim into the build folder, widens
the shift to 64 bits and puts the copy first on ngspice's search path. The
build fails if the original shift is still present.

5. Whole-circuit run ended before the first reading
===================================================

The first whole-circuit run at tt stopped at 6.5 us with no reading. The
divider runs four divisions of about 53 cycles each, 212 cycles in all, where
the calibration time budget allows 0.6 us.

*Fix.* The testbench runs to 6 us with settle shortened to 10 cycles, which
the calibration source's 20 ns edges allow. The divider time is recorded
against the calibration_time budget, which the model row will judge.

6. Wrong reading after a ring restart
=====================================

In the RTL testbench a ring that stopped during measurement and then started
again gave one reading of 1287.5 mV with reading_valid and no cal_error at
1.70 V, because the window in which it restarted held only part of the
cycles.

*Fix.* The sequencer drops the window that follows a zero count, as it does
the first window after a header change. The testbench now requires the first
reading after a restart to be right.

7. Rule faults in the first drawn core
======================================

The first GDS from layout/guasm_core.py failed the kit's KLayout deck and
Magic's rules in several places (``signoff run signoff/guasm_core.toml``).

*Causes and fixes.*

* Contact centres off the 5 nm grid gave 0.175 um mcons and 0.165 um licon
  gaps (ct.1_b, licon.2). Centres are now snapped before the half sizes are
  added.
* A gate pad offset from a 0.15 um finger and joined by a thin link left a
  0.09 um poly notch (poly.2). The bridge is now drawn at the pad's height.
* via2's met2 enclosure did not fit between met2 tracks at a 0.40 um pitch
  (m2.2), so those tracks moved to 0.42 um.
* Node via stacks near the MIMs broke the capm spacing (capm.2b_a in KLayout,
  1.34 um in Magic's capm.11). capm now sits 1.35 um above the highest stack
  pad, and each VSS1 riser joins the met3 plate over its full height.
* A 0.40 um met4 riser ending in a 0.50 um via pad left a 0.23 um notch
  (m4.2), so risers are drawn at the pad's width.
* The enable inverter's vdd n-well came within 4.5 um of the widened tub
  (Magic's nwell.7). Its place is now computed from the deep n-well edge.
* Overlapping VSS1 rails stacked mcons of two pitches into oversized cuts, so
  the rails abut instead.

8. Opens and shorts in the first drawn core
===========================================

Two LVS faults were found in the first drawn core (``signoff run
signoff/guasm_core.toml``, lvs).

*Causes and fixes.* Two ring tracks at the same height overlapped and shorted
n3 to n4, so LVS saw four MIMs. The script now asserts the clearance between
tracks. A vss riser that missed the level shifter's rail left the enable
inverter's source reaching vss only through the substrate, which netgen
accepts but the sign-off LVS refuses. The rails now extend under every riser.

9. Extracted ring below 220 MHz
===============================

The first extracted core ran at 200 MHz at ss, -40 C, 1.62 V, against 243.6
MHz on the schematic, with about 4.3 fF of wiring on each ring node.

*Cause.* Long node tracks across an unfolded row, and single wide stage
devices with large drains.

*Fix.* The ring is folded (NAND, stage 2, stage 5, stage 3, stage 4), so no
node spans the row, and every MIM sits on its own node's track. The wiring
fell to about 2.9 fF a node (n1 3.4 fF, since the NAND drives it). The stage
devices were split into 0.42 um fingers with shared drains, which ran the
ring about 7% faster than single wide devices. That split cost df/dV, so the
fingers were widened again with a smaller MIM (section 10). The schematic
has the drawn fingers (guasm_ring_inverter, guasm_ring_tap).

10. ring_dfdv missed on the extracted core
==========================================

With the stage devices in 0.42 um fingers, df/dV at ss, 105 C, 1.98 V on the
extracted core was about 0.80 of the frequency per volt. With 3% margin under
650 MHz at ff, -40 C, 1.98 V, the ring could then run at only about 367 MHz
at that point, so df/dV was near 293 MHz/V against the project's row of
300 MHz/V. Meeting both needs the ratio of the fastest frequency to that
df/dV at or under 2.10 V (630.5 MHz over 300 MHz/V). The attempts below were
each run on the extracted core (``signoff sim`` of the core bench at
ss_cold, -40 C, 1.62 V and ff_hot, -40 C, 1.98 V, and of the ring bench at
ss_cold, 105 C, 1.98 V).

.. list-table::
   :header-rows: 1

   * - Stage fingers (PMOS, NMOS)
     - Ring L (um)
     - MIM side (um)
     - Slowest (MHz)
     - Fastest (MHz)
     - df/dV at ss, 105 C, 1.98 V (MHz/V)
     - Fastest over df/dV (V)
   * - 4 x 0.42, 2 x 0.42
     - 0.40
     - 1.78
     - 242.9
     - 617.8
     - 286.9
     - 2.153
   * - 4 x 0.42, 2 x 0.42
     - 0.45
     - 1.50
     - 233.5
     - 583.3
     - 274.8
     - 2.123
   * - 4 x 0.42, 2 x 0.42
     - 0.50
     - 1.20
     - 225.5
     - 550.8
     - 262.3
     - 2.100
   * - 4 x 0.42, 2 x 0.42
     - 0.40
     - 1.62
     - 258.2
     - 648.4
     - 302.9
     - 2.141
   * - 2 x 0.84, 2 x 0.84
     - 0.40
     - 1.76
     - 237.6
     - 599.3
     - 334.7
     - 1.791

*Cause.* A longer channel with a smaller MIM narrows the spread, but slows the
ring faster than the ratio improves. The ratio is set by the fingers. On the
schematic at ff, -40 C and ss, 105 C, both at 1.98 V, 0.42 um fingers gave
2.24 V, 0.84 um PMOS fingers 2.17 V, single 0.84 um NMOS 2.11 V, single wide
devices 1.98 V and 0.84 um fingers on both sides 1.86 V. Fingers of 0.42 um
fall in the kit's narrow-width bins, whose process and temperature spread is
wider.

*Fix.* Every stage is two 0.84 um PMOS and two 0.84 um NMOS fingers, the taps
0.84 um on both sides, and the MIM side 1.76 um, which puts the margins at
8.0% to 220 MHz and 7.8% to 650 MHz and df/dV at 334.7 MHz/V. The NMOS is
twice as wide as before, so the active current at tt rose from 96 to 108 uA.

11. Calibration near its 30 us limit at 8 us windows
====================================================

With 8 us calibration windows the logic took 29.41 us from reset release to
cal_done at settle = 100, which leaves 0.59 us to the 30 us limit (Icarus,
behavioural ring, enable high through reset).

*Cause.* After the 1.98 V window the converter ran all four divisions one
quotient bit a cycle, 214 cycles in all, where the budget allows 0.6 us.

*Fix.* Three changes shorten the converter, and its fixed-point formulas are
unchanged:

- The divider retires two quotient bits a cycle. It tries one, two and three
  times the divisor side by side and keeps the largest that fits, so a cycle
  holds one subtraction and a select. Two chained subtractions made the
  divider the longest path at ss_n40C_1v60 in a trial run of the stock flow.
- Only the quotient bits that are kept are computed (18 for an offset, 28 for
  a slope). The dividend above them is compared with the divisor once, and an
  overflow saturates the result as the unused bits did before.
- The lower segment's offset and slope are solved while the 1.98 V window is
  counted, so only the upper segment's jobs follow it.

The times from reset release to cal_done are given in the following table
(cal_window = 800).

.. list-table::
   :header-rows: 1

   * - settle (cycles)
     - Before (us)
     - After (us)
   * - 50
     - 27.91
     - 26.23
   * - 100
     - 29.41
     - 27.73

The RTL testbench requires at most 3 x (cal_window + settle) + 100 cycles,
28.0 us at settle = 100, and compares every reading with a fixed-point
reference of the converter's formulas, which the readings of the old
converter also matched exactly.

12. Model bench over its CPU budget
===================================

The first model bench timed four ring periods at each of 26 points after a
2 ns settle. Its nominal run took 71 s of CPU at tt against the 60 s that
architecture section 7 allows (model bench run by hand at tt, extracted
core). A stepped transient ran at only about 6 ns of simulated time a
second, against about 20 ns for the header offset bench.

*Cause.* The calibration source's 1 nH rings with the capacitance of the
VCAL pin at several GHz and holds the time step down, even while PB is off.
Without the inductor the same points ran 3.4 times faster, but the PA
frequency moved by up to 0.05%, because the off header's capacitance then
decouples VR to a stiff rail. The inductor is part of the calibration
source that architecture section 8 names, so it stays.

*Fix.* Three periods after a 1.2 ns settle, each point held only as long as
the slowest ring of its process needs, the parser checking that every timed
window closes inside its own point. Three periods agree with eight within
0.003% at ss_cold. The nominal run then took 58 to 60 s of CPU at every
corner and a mismatch sample 15 s (signoff sim, 2026-12-24).

On a later machine the same nominal run at ss_cold took 67 s of ngspice CPU
when run alone. Two periods in place of three brought it to 61 s, but moved
the drift figure from 0.82 to 1.14 mV/C, so three stay. The transient's
relative tolerance was relaxed from 1e-4 to 2e-4 instead: the run alone
then takes 54 s at ss_cold, 48 s at tt and 55 s at ff_hot, a mismatch sample
15 s, and the held-out model error at ss_cold moves from 0.0059% to 0.0060%
(signoff sim of the model bench, one corner at a time, 2026-12-24). With
three corners running at once the nominal runs take 58 to 65 s of CPU
each.

13. Model shape error near 0.02% at ss_cold and ff_hot
======================================================

The first model fitted one cubic in the ring rail for both headers, with
each header's drop as I x rho / (V - VTP). Its largest error against the
held-out extracted runs was 0.0093% at tt, 0.0153% at ss_cold and 0.0199% at
ff_hot, against the 0.02% of the model_shape row (signoff sim of the model
bench, 2026-12-24, extracted core).

*Cause.* Two causes, one at each end. At ff_hot the two headers differ by
about 0.03% at equal rail voltage, because VDD1 is stiff while VCAL comes
through 5 ohm and 1 nH and VR ripples differently. At ss_cold the ring runs
near its threshold and a cubic leaves about 0.01% of curvature (a quartic
through all 22 points fits to 0.002 to 0.007%).

*Fix.* Each header has its own quartic in its rail, fitted by least squares
on six grid points a header (1.58 to 2.02 V, none at a calibration or read
voltage). The held-out error is now 0.0034% at tt, 0.0060% at ss_cold and
0.0024% at ff_hot. A mismatch sample's seven points give a curve through
each of its own points.

14. Logic timing missed at the slow library
===========================================

A trial run of the stock OpenROAD flow up to clock-tree synthesis, at
sky130_fd_sc_hd__ss_n40C_1v60 with a 5% derate, needed about 24.5 ns for the
10 ns clk with the kit's full-adder cells and 15.5 ns without them. The worst
paths were the converter's rounding and limit (about -14 ns), the
sequencer's next state behind the calibration check (-11 to -14 ns) and the
divider's operands (-11.8 ns).

*Cause.* Each of those paths held two or three carry chains of 16 to 30 bits
in one cycle. A reading added 28 bits a multiplier step, then subtracted the
offset, compared the two excesses and added MIDSCALE in its last cycle. The
check formed the count step and 25 times it in front of the next state, and
a divider job formed the count step, 45 x C2 and three times a 29-bit
divisor in front of the divider. At the slow library a carry costs about
0.6 ns a bit without full-adder cells and 1 ns with them, so one 16-bit
subtraction fills most of the period.

*Fix.* No clk path holds a carry chain longer than 17 bits, and most hold 8.

- The multiplier lanes keep floor(N x slope / 2^j) as a sum word and a
  carry word, so a step is a row of full adders. Each cycle takes two
  multiplier bits.
- The slope is formed as floor(floor(1440 x 2^18 x Wc / Wr) / D), which
  equals the old quotient exactly and keeps every divisor within 16 bits.
  The product Wr x D is no longer formed, and the divider is back to one
  quotient bit a cycle on a 17-bit subtraction.
- Count steps, 45 x C2 and 45 x Wc, both levels and their comparison, the
  slope comparison and the calibration check come from settling adders.
  These register 8-bit chunks with their carries, on operands that hold
  still while the chain settles. The check's verdicts are read at the end
  of each half of a longer CHECK state, which the converter's upper jobs
  outlast in any case.
- The read length test and the settle port are registered, convert no
  longer depends on enable, and enable and recalibrate are applied after
  the sequencer's next state and the controls decoded from it.

The figures before and after the change are given in the following table.
Slacks are at sky130_fd_sc_hd__ss_n40C_1v60 and clk at 10 ns, with a 5%
derate. Synthesis is the stock flow with the project's flow settings, timed
with ideal clocks. The clock-tree figures come from the same flow taken
through clock-tree synthesis with its default repair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Worst clk setup slack after synthesis
     - -4.95 ns, multiplier lane 2
     - +1.36 ns, recalibrate port to the window start
   * - Worst clk setup slack between registers after synthesis
     - -4.95 ns
     - +1.96 ns, calibration check
   * - Worst clk setup slack after clock-tree synthesis
     - -5.68 ns, multiplier lane 2
     - +1.41 ns, count window subtraction
   * - Cells after synthesis
     - 5509
     - 5644
   * - Calibration time at settle = 50, RTL testbench
     - 26.21 us
     - 26.32 us
   * - Cycles from window_done to reading_valid
     - 18
     - 16

Every reading of the new converter equals the old one's in about 88,000 random
cases, edge values of counts and lengths included. The RTL testbench now
also requires a reading within 22 cycles of its window. With the kit's
full-adder cells the count window's 16-bit subtraction alone needs about
14 ns, so the flow must not map adders to them.

15. Ring counter and Gray crossing missed at the slow library
=============================================================

The first routed run of the flow bench (flow/run_flow.py by hand,
2026-12-24) gave a setup slack of -0.285 ns at
sky130_fd_sc_hd__ss_n40C_1v60 and a Gray bus skew of 0.61 ns, against 0 ns
and 0.2 ns. The other slack rows and route_violations passed.

*Cause.* Three causes.

- At the slow library a reset flop takes 0.85 to 0.94 ns from clock to
  output and 0.2 to 0.35 ns of setup, which leaves about 0.8 ns of the
  2.101 ns ring_clk period for logic. The counter's carry flags compared
  8 and 12 bits in one cycle (nand4 then nor3, -0.099 ns).
- The Gray copy G(binary - 1) clears to 8000, so its bit 15 was a flop that
  sets on clear (dfstp). That flop is about 0.6 ns slower from clock to
  output, which alone made 0.59 ns of skew.
- G(binary - 1)[0] always equals binary[1], so synthesis kept one flop for
  both. The counter's load on it, and the buffers that repair put on it,
  made Gray bit 0 0.35 ns late. The crossing's max delay of 1.2 ns, with
  the capture flop's setup counted, left a lightly loaded bit about
  0.05 ns (0.80 ns from clock to output and 0.35 ns of setup), so any
  buffer on a bit failed it.

*Fix.*

- The counter registers a flag for each two-bit pair and for each full
  nibble, and the carries one count early from a flag of the low nibble,
  so every flop's input is at most a three-input gate and an XOR.
- Gray bit 15 is stored inverted, so every flop of the counter resets to
  zero. The count window turns it back before the decode. A first try
  that cleared the counter to AAAB, so that an inverted copy cleared to
  zero, put nine flops that set on clear into the counter and missed by
  0.284 ns, with the pulse width of those flops failing too (-0.083 ns).
- Gray bit 0 toggles on its own, on the edges that step binary[1], so it is
  a flop of its own with one load, as the other bits are. With bit 15 fixed
  and bit 0 still shared, the skew was 0.347 ns.
- The crossing's max delay is one ring_clk period of the library, so
  successive Gray changes reach the synchroniser in order, and the skew is
  held by the gray_skew row itself. (The bound was later fixed at 1.5 ns
  from the launching flop's clock pin, section 17.)

16. Dead ring at the start of measurement never set cal_error
=============================================================

A logic bench check that forces ring_clk low at cal_done (dead_ring_at_cal_done,
read windows of 400 cycles) failed on the RTL of the signed-off monitor.
cal_error was still 0 800 cycles after cal_done, and no reading came. The
sequencer discards the first read window after a header change and every
window after a zero count, and it updated cal_error only on kept windows, so
a ring dead from the header change left every window discarded. The same run
showed the window in which a ring stops during measurement still giving one
low reading with reading_valid (1349.1 mV at 1.70 V in
ring_dies_in_measurement).

*Fix.*

- A zero count sets cal_error in every read window, kept or discarded. Only
  the reading of a discarded window is dropped. The bench then sees cal_error
  within one read window and the settle after cal_done.
- The count window compares each sample with the one before it. A running
  ring moves the sample by two counts or more every cycle, and on the cycle
  that closes a window the sample is already one cycle past the window's end,
  so a ring that stopped anywhere inside the window shows as a sample that
  stands still. Such a window gives no reading, and the window after it is
  discarded as after a zero count. ring_dies_in_measurement now requires no
  reading after the ring stops (0 after the fix).
- The clamp check's stand-in ring through PA ran at 20 MHz, which leaves the
  sample still for four cycles in five, so it now runs at 200 MHz, which
  still reads below zero after the stand-in's calibration.

17. Gray bus skew above 0.2 ns by the full measure
==================================================

Measured as the latest late arrival less the earliest early arrival over
every Gray bit and both edges at the first synchroniser flops, the signed-off
layout's skew was 0.289 ns at the slow library (its old figure, 0.074 ns,
took the spread of each kind of arrival apart). Three attempts were made,
each on the routed logic at the slow library with the kit's maximum
extraction rules.

- The Gray nets were held unbuffered (dont_touch) with a 1.5 ns data bound.
  The pin placer put ring_clk 290 um from the counter, so the port wire
  added 0.19 ns to the clock tree and slowed the root buffer's edge to
  0.4 ns. Skew 0.362 ns.
- The ring_clk pin was moved beside the placed counter, and Gray bit 0 became
  a flop of its own with no feedback. Skew 0.274 ns, the best figure, which
  the flow now gives.
- A timing what-if on that layout, not a flow run, put a cell whose rise is
  slower than its fall before each first flop. a21boi_0 gave 0.234 ns,
  nor3b_1 0.242 ns, mux2i_2 0.238 ns and buf_1 0.315 ns, because the added
  delay is derated too.

Of the 0.274 ns, 0.226 ns lies within one bit: the 5% derate on about 1.4 ns
of ring_clk tree and clock to output (about 0.137 ns) and the reset flop's
fall, 0.089 ns slower than its rise. No delay window or placement removes
it with the kit's reset flop. The row stood on the open list with its best
figure until the launch flops lost their reset and the counter was placed
by hand beside the pin (section 21), which met it.

*Failures met on the way.* dont_touch on the launch flops blocked the
buffering of counter_clear (RSZ-3006), so only the nets are held. A second
clock on the ring_clk net stops clock tree synthesis (CTS-0114), so the 60%
duty waveform (ring_clk_wide) exists only in the sign-off timing runs.

18. Model bench temperature term and run time
=============================================

With both headers at seven voltages at -40 and 105 C, the temperature term
linear in the ring voltage, which had been fitted on PA at 1.65 and 1.95 V
alone, left up to 0.65% at tt and 1.57% at ss_cold, about 12 mV of reading.
A cubic left 0.03% at ss_cold. Each power of the temperature now takes a
quartic in the ring voltage, fitted on both headers, and leaves at most
0.018% on the held-out temperature points (ff_hot). The new fit also turned
the ss_cold drift from +0.82 to -0.75 mV/C.

A first plan (three periods a point, the tighter tolerance, steady runs and
28 temperature points) ran into the bench's 10-minute limit at tt on the
loaded machine. Each point is now timed over one period from both edges, and
each steady run stops just after its last rise. The nominal run still takes
about 3.7 times the earlier run's time steps, most of them in the six steady
runs of 16 periods, and misses the 150 s CPU budget of the architecture
(section 7). It stands on the open list with its measured time.

19. Ring node trim and substrate tap rows
=========================================

A first trim of the ring nodes ran n5's stub up from the lower track into
n2's track and shorted three nodes in extraction. The stub now points down.
The first full run of the core then failed its fault check, because with the
mid diffusion shortened n5's growth of 0.26 um left 0.435 um to n4, under the
layout script's 0.46 um assertion, so the planted fault's build stopped. The
growth is now 0.20 um. The first top p-tap row failed DRC (psdm.1 against the
axis tap's implant, m4.2 where the stack met the vss rail), and was moved up
by 0.36 um with the vss risers run up to it.

20. Whole-circuit run stopped by its time-out on a slower machine
=================================================================

The project's CI run of the commit after section 19 ended in SIGNOFF FAIL
for ``signoff/guasm.toml`` after 86 minutes, with the spec check failing and
no row on the open list to account for it. The run on this machine had
ended in SIGNOFF OPEN in 49.9 minutes, so that machine ran the job about
1.7 times as slowly. Only the end of its output was kept, and it does not
name the row.

*Cause.* The likely cause is the whole-circuit run's time-out. It took
16.5 to 18.7 minutes a corner here beside the other benches, against the
bench's 30-minute time-out. At 1.7 times that it passes 30 minutes, and a
run stopped by its time-out fails both function rows. No other bench came within a factor of 1.6 of its
time-out. The transient was held to 10 ps steps by ngspice's default maximum
step (the print step). Over the first 0.8 us a 25 ps and a 50 ps limit took
the same time, so past 25 ps the error control sets the step.

*Fix.* The whole-circuit run now allows steps up to 25 ps and runs at twice
ngspice's default relative tolerance (2e-3). At every corner it gives the
same read count as the 10 ps run at the default (170 at tt, 140 at ss_cold,
201 at ff_hot) and readings within 0.5 mV of it. A run at tt beside two
others took 8.5 minutes, against 15.1 for the 10 ps run alone. The 25 ps
limit alone gave the same counts in 13 minutes at tt. The ring bench's 5 ps
limit was raised to 10 ps, which moves its frequencies by under 0.03% and
nearly halves its runs and the ring load fault's reruns. A
try with 20 ps steps stopped at 125 ns with a time step too small at the
sensed supply's source, as the ring started, and was dropped.

The CI run with these changes (8 cores here) took the whole circuit 10.2 to
13.4 minutes a corner, but the flow 21 minutes against 12 before, because it
now started while the header offset and mismatch runs held the cores, and
the model bench's nominal runs about 8 minutes against their 20-minute
time-out. At 1.7 times the flow would pass its 30-minute time-out. Each
time-out is now about three times the longest run seen in CI here: 40
minutes for the whole circuit, 30 for the model bench and 60 for the flow
bench (50 for the flow inside it). A time-out guards against a hung run
and holds no figure of the specification. The run times stand against the
architecture's budgets on the open list.

21. Ring counter timed at the slow process's fastest ring
=========================================================

The slow library's ring_clk period was taken from the ss_cold ring (432.6 MHz
plus 10%), whose MIM capacitors are high. At ss, 1.98 V, -40 C with res and
cap low the extracted core runs at 485.66 MHz (GUASM crossing runs, section
7), so the period became 1.871 ns. Timed at 1.872 ns in the design review
(finding B10), the routed logic signed off before had -0.024 ns of setup
slack at the slow library (ring counter
carry[2] to binary[15] through a drive-1 reset flop whose clock to output
was 0.924 ns) and 0.036 ns of pulse-width slack, and its Gray skew was
0.272 ns against 0.2 ns (section 17).

*Cause.* At sky130_fd_sc_hd__ss_n40C_1v60 a reset flop (dfrtp_2) takes 0.96
to 0.99 ns from clock to a falling output into the counter's 16 to 25 fF
(Liberty table), a two-input XOR 0.37 to 0.40 ns, the setup of a falling D
0.34 ns, and the clock uncertainty is 0.05 ns. That is 1.76 to 1.83 ns of
the 1.871 ns period on every path from a counter flop through one gate,
including each bit's own increment, which starts and ends at the same flop.
The minimum pulse width of a flop grows with its clock slew (0.415 ns at
0.01 ns of slew up to 4.17 ns at 2.5 ns for dfxtp_1), against the 40% low
pulse of ring_clk.

*Attempts.* Each is a flow bench run by hand (flow/run_flow.py), routed,
timed at the slow library with the kit's maximum extraction rules.

- One clkbuf_4 root at the pin for the whole counter, with the counter's
  flops placed by hand: clock slew 0.43 to 0.71 ns, pulse-width slack
  -0.93 ns and setup slack -0.37 ns. One clkbuf_16 root: slew 0.22 ns and
  pulse-width slack -0.02 ns. Left to the global placer, the counter's
  flops spread over about 100 um.
- Two roots at the pin, a clkbuf_16 for the counter and a clkbuf_8 for the
  16 Gray launch flops, counter flops of drive 2 (about 0.13 ns faster from
  clock to output into their loads than drive 1 on that layout) and no-reset
  dfxtp_4 launch flops (Gray skew 0.19 ns with dfxtp_1, 0.144 ns with
  dfxtp_4). Pulse width +0.083 ns, but setup -0.0998 ns: repair had put a
  0.35 ns buffer on carry[1] before a nand2 and an xnor2 into binary[10],
  and low_e was a two-level compare. dont_touch on the counter's own nets,
  tried against the buffer, stopped repair with ODB-0373, so only the tree,
  the port and leaf nets and the launch flops are held.
- low_e from a registered flag (one), the counter in a band of 16 rows with
  each bit's binary flop, launch flop and first synchroniser flop side by
  side, its flags beside the pin (run of 2026-12-25, 00:26): setup
  -0.026 ns (binary[9] through an and3 into three[2]), Gray skew 0.142 ns,
  pulse width +0.070 ns. Gray bit 1's path had 0.010 ns, because the lighter
  Gray root clocked the launch flops 0.06 ns before the counter.
- The upper nibbles' three and full flags each from the flag below them
  and one count bit (a two-input gate, registered a count later, still
  settled long before the nibble's next carry), and the Gray root driven
  by the counter's root instead of the pin, so the launch flops are clocked
  one buffer after the counter that feeds them (run of 2026-12-25, 00:42):
  setup +0.011 ns (binary[2] through the and3 of low_e), hold +0.126 ns,
  pulse width +0.055 ns, Gray skew 0.175 ns. The skew rose from 0.142 ns
  because the 5% derate acts on 0.34 ns more clock tree. This is the layout
  that the flow now gives.

*Result.* Every slack row and gray_skew are met at the new period. The
project's goal of 0.1 ns of slow setup slack is not: the last run leaves
0.011 ns on low_e, 0.030 ns on pair[2] and 0.049 ns on binary[8]'s own
increment, each a reset flop through one gate. The counter keeps its reset,
because its count must be known after reset (the reset test) and a
synchronous clear would put a gate in every bit's path. The goal stands on
the open list with its best figure.

22. Stalled ring and short windows gave valid wrong readings
============================================================

Three logic bench checks written for the findings of the latest design
review (B9, B12, B13) failed on the RTL before their fixes.

- ring_stall_in_window holds the ring still for 1 us inside a 4 us read
  window and then releases it. The window read 1.80 V as 1611.0 mV with
  reading_valid and no error: a stall that ends before the window's last
  cycle leaves no still sample at its end. ring_stall_in_calibration holds
  the ring still for 1 us in the 1.80 V calibration window, which counted
  2740 against 3131 and calibrated with no error.
- read_window_1_clamped read 1.70 V 310.9 mV off (2403 LSB), because a window
  of one or two cycles counts a few edges, which the slope turns into a
  valid reading. A calibration window of 0 counted one cycle while the
  converter took 0.
- unused_state_to_fault forced an unused sequencer code, which held with
  cal_done high.

*Fix.*

- The count window sets a sticky flag when its sample stands still from
  one cycle to the next, cleared at each window's start. A read window with the
  flag set is treated as a stopped ring (no reading, the next window
  discarded, cal_error set), and a calibration window with it set sends
  the sequencer to FAULT.
- The calibration window is clamped to at least 1 cycle and the read
  window to at least 17. The slope keeps within its 28 bits only when
  45 Wc < 32 D Wr, with D at least C1/25 at 220 MHz, which needs read
  windows of 17 cycles or more, and the converter takes 16 cycles a
  reading. After the fix, read_window 0, 1 and 2 read 1.70 V within 9.75,
  1.75 and 1.75 mV (one count at 17 cycles is 11.5 mV).
- Every unused sequencer code goes to FAULT, and the state register keeps
  its encoding through synthesis (fsm_encoding none).

23. Plain adders under multicycle paths slowed the one-cycle logic
==================================================================

The converter's registered settling adders became plain adders whose
operands hold still for several cycles, timed as multicycle paths in the
SDC. Synthesised flat, the logic then missed the slow library's setup by
1.5 to 2.1 ns on paths of one clk cycle.

*Cause.* The mapper (ABC, with the flow's clock period of 1871 ps) sees no
multicycle path. It maps for the longest path of the flattened logic, which
was now a plain adder of 28 bits under a three-cycle path, and maps every
shorter path for area, with ripple carries, however tight its own cycle.

*Attempts.* Each is a flow bench run by hand (flow/run_flow.py) of
2026-12-25, routed and timed at the slow library with the kit's maximum
extraction rules.

- The logic flattened, with the converter's own remainder and divisor
  registers: setup -1.528 ns at the slow library, the divider's trial
  subtraction mapped as a ripple, 568 flops after synthesis, 55,326.8 um2 of
  cells.
- The divider's trial step kept as a module of its own
  (SYNTH_KEEP_MODULES): setup -2.13 ns, now the count window's subtraction,
  and the sequencer's calibration check and state paths at -1.5 ns. 566
  flops.
- The divider's operands (the adders under the multicycle paths) and the
  level choice of the reading kept as modules too, so that each of the three
  is mapped on its own and the rest of the logic is mapped for its own
  longest path: setup +0.018 ns, hold +0.059 ns, pulse width +0.055 ns at
  the slow library, 566 flops, 54,662.4 um2. The worst paths are the ring
  counter's, as before (section 21); the worst clk path keeps 0.44 ns.

*Fix.* The three modules are kept through synthesis (flow/config.mk) and
the multicycle paths start at the kept operand module's registers. The
flop count went from 998 to 566 and the cell area from 64,581 to about
54,670 um2.

24. Flow bench over its 5 minutes
=================================

With the logic halved, the flow bench still took 11.8 min of wall time on
3 threads (run of 2026-12-25 with the three kept modules, idle machine), of
which the detailed router took 8.4 min.

*Cause.* The router's pin access took a minute on 3 threads (3 min of CPU)
and ran three times: in the global route step, again at the start of
detailed routing, and in each antenna repair round after it. The global
route's own antenna repair had left no violation, but the detailed routes
put 8 nets over the kit's antenna ratio, and the flow's repair took two
rounds, each rerunning pin access and routing (2.9 min together).

*Attempts.* Flow bench runs of 2026-12-25; the first three ran side by
side, as did the next two.

- Diodes with a 20% ratio margin after global routing: one repair round
  instead of two, 9.4 min. The figures were unchanged within 0.001 ns.
- The same at 40% and 50% utilisation instead of 25%: the detailed router
  was no faster at 40% (248 s against 238 s for the first route) and took
  16 min at 50%, and the slow setup slack fell to -0.022 and -0.027 ns.
- A 40% ratio margin (3 nets over the ratio after detailed routing, one
  round), the first detailed route reusing the access points stored by the
  global route's pin access (-no_pin_access, which gave the same violation
  counts in the first two passes as a run that recomputed them), and the
  repair round
  in a script of the project's own that recomputes them for the new
  diodes. On 3 and on 8 threads every figure came out the same: setup
  +0.0181 ns, hold +0.0593 ns, pulse width +0.0554 ns at the slow library,
  Gray skew 0.1756 ns, 54,669.9 um2.

*Fix.* The last set-up, with the flow on one thread for each core that the
run may use, up to 8, and idle threads sleeping. On an idle 8-core machine
the flow bench took 4.9 min (4 min 52 s, with 16.9 min of CPU). It was
not timed on two cores, where its CPU time alone comes to about 8.5 min
against the architecture's 5 minutes; that stands on the open list.

25. Bench runs over their two-core budgets
==========================================

The architecture's budgets for a job on two cores (section 7) were missed
by most of the transistor benches, because their transients ran at fine
steps well past the last edge that they measure, and because two planted
faults reran costly benches at every corner.

*Fixes.* Each was compared, before and after, at one corner with the same
netlists. The runs were made on the 8-core machine while other work ran on
it, so the times are ngspice CPU times of single runs.

- Ring and core benches: the transient stops 24 periods of the slowest
  corner's ring after the enable (236 MHz at 1.62 V, 387 MHz at 1.98 V), so
  that a slower ring fails its measures, and only the measured nodes are
  saved. At tt the four points of the ring bench took 32 to 59 s against 61
  to 79 s, with every frequency, df/dV and VSS1 shift the same to every
  printed digit at all 12 points of every corner.
- Noise, active current and start-up benches: the same stop time, 10 ps
  steps in the noise bench's transient, and only the measured nodes saved.
  The noise figures moved by at most 0.1%, the active current not at all.
- Header offset bench: windows of 80 ns, enough for 17 periods down to
  212 MHz, on a 295 ns timeline instead of 340 ns, every step held at 20 ps.
  Under the simulator's own step control the steps differed from window to
  window and moved mismatch samples by up to 0.03 mV from 5 ps runs; on one
  grid nine runs lay within 0.008 mV of them. 21 to 25 s against 24 to 33 s
  at ss_cold and ff_hot. 28 of the 30 samples moved by under 0.005 mV, and
  the two that moved more (0.0062 and 0.0069 mV) lie on either side of
  their 5 ps runs. The 3 sigma bounds moved from -0.05216 and 0.05008 mV to
  -0.05215 and 0.04950 mV.
- Model bench: each transient starts 0.5 ns after its operating point
  instead of 5 ns, and each steady run is timed over 8 periods from both
  edges from its third crossing and stops there, which agreed with runs of
  30 to 75 periods within 1.3 ppm. A nominal run simulates 71% of its old
  time (182 against 223 s of CPU at tt), with every figure within 0.00011
  percentage points; a sampled run 94%.
- The ring-load fault is aimed at the drawn core's frequency row and the
  header-width fault at header_offset_nominal, which now holds the same
  bounds as header_offset at every corner. The header-width fault is caught
  at every corner (6.3 to 12.5 mV); the ring-load fault is caught at tt and
  ss_cold, where the slow ring fails its measures, and not at ff_hot, where
  the loaded ring still runs at 227 to 400 MHz, as it was not before either.

*Result.* Timed one at a time on one otherwise unused core of the 8-core
machine while the two-core CI job ran on two others, at one corner each: a
ring run at tt, -40 C, 1.62 V took 54 s against 71 s, a header offset run at
ff_hot 26 s against 35 s, the noise bench at ss_cold 126 s against 185 s,
the start-up bench at ss_cold 25 s against 40 s and the active current at
tt 25 s against 41 s, every figure as listed above. The header offset runs
(8 s), the sampled model runs (6 s), the ring runs (25 s) and the noise,
start-up and active current runs (20 s) still miss their budgets. The
header offset and sampled model runs need fewer periods a window or coarser
steps, which would move their figures beyond the bench's accuracy. Of the
noise bench's 128 s at ss_cold, the sweep that finds the held stage's trip
point takes 97 s in signoff's runs, which use ngspice's HSPICE
compatibility mode and step gmin at each of its 601 points, against about a
second in a plain ngspice run of the same deck; a coarse sweep and a fine
one on the same 2 mV grid around the crossing would find the same point in
about a sixth of the points, and has not been tried. They stand on the open
list.
