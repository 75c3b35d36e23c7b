.. ------------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ------------------------------------------------------------------------------

===================
GUASM design review
===================

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and then changed. A second review of the plan
added three cases (R1 to R3). A third review, of the well plan that moves
every NMOS body outside the ring onto the substrate and of the plan for the
drawn core and the model, added five more (W1 to W5). A review of the
signed-off monitor added B1 to B8, and a review of the plan's three steps
beyond the specification (every block drawn, background calibration and the
multi-probe map) added M1 to M8. A review of the repaired monitor, with
every analog block drawn, added B9 to B14. Each finding is
listed below with its failing case, severity, fix and the test or run that
covers it. Every covering test runs in ``signoff run signoff/guasm.toml``
unless the entry names a run outside CI.

1. Findings
===========

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The ring is slowest at ss, 1.62 V, -40 C. A centre of 380 MHz put that
       corner near 205 MHz, below 220 MHz.
     - Serious
     - Centre set from the ring bench's own extremes on the extracted core,
       header drop included, for equal margins. MIM loads and L = 0.4 um keep
       the spread near 2.5.
     - ring_frequency at every corner, vdd 1.62 and 1.98 V, -40 and 105 C
   * - DR2
     - Calibration windows opened on a stopped ring, so calibration counts
       missed the start-up and the synchroniser latency (55 to 110 mV at
       0.5 us windows).
     - Serious
     - The ring runs without a stop through all three levels. Every count is
       the difference of two synchronised samples. The first read window
       after a header change is discarded.
     - function_typical and function_corners (whole bench), calibration_time
       (model bench), and the logic bench's calibration_count_ratio check,
       which holds C_k W_r / W_c within one count of N at equal ring periods
   * - DR3
     - With the calibration source at 0 V during measurement, PB conducts
       backwards and VR sits near 0.9 V.
     - Serious
     - cal_req 0 parks the source at 1.80 V. VCAL must stay 1.62 to 1.98 V
       above VSS1 whenever VDD1 is up.
     - Whole bench, which prints the parked level (park_level_v), and the
       header reverse bench at ff_hot in the GUASM crossing runs, section 5
   * - DR4
     - A 100 mV droop from 1.62 V left the sensed range at ss_cold.
     - Serious
     - The step falls inside 1.62 to 1.98 V and touches the corner's supply.
     - droop at every corner (model bench), with the step of each corner
       (1.80 to 1.70 V, 1.72 to 1.62 V, 1.98 to 1.88 V) at eight phases of
       the read window
   * - DR5
     - A carry registered between nibbles makes the Gray copy change several
       bits at once.
     - Serious
     - The binary count is exact on every cycle, with carries precomputed one
       count early.
     - The logic bench's gray_one_bit_per_edge and window_counts_match_ring
       checks on every ring edge, through two 16-bit wraps, and the planted
       Gray decode fault, which the logic bench catches. The RTL testbench
       makes the same edge checks with a behavioural ring.
   * - DR6
     - Gray bus skew of one ring period moved each sample by up to 0.7
       period (4.2 mV at ff_hot).
     - Serious
     - Skew into the first synchroniser flops held within 0.2 ns, budgeted
       at 0.3 mV. The crossing carries a maximum delay of one ring_clk
       period and a minimum of 0. Every bit leaves its own reset flop with
       one load: Gray bit 15 is stored inverted, so that no bit needs a flop
       that sets on clear, and bit 0 toggles on its own rather than share
       binary[1]'s flop.
     - gray_skew, a project row printed by the flow bench: 0.074 ns at the
       slow library in the CI run recorded in the README
   * - DR7
     - With the clean domain absent, up-shifters power up at random: both
       headers on (about 0.9 mA), or the ring running while disabled.
     - Serious
     - Every up-shifter powers up off through a skew device gated by the
       clean supply.
     - powerup, powerup_cross and powerup_headers_off at every corner
   * - DR8
     - The slow library cannot meet 650 MHz, and an ss die cannot run its
       ring that fast.
     - Serious
     - ring_clk is constrained at the ring's own maximum for each library,
       with the shaper's worst duty in the waveform.
     - setup_slack_slow, hold_slack_slow, setup_slack_fast and
       hold_slack_fast (flow bench), each library timed with its own ring_clk
       period: +0.020 and +0.299 ns (slow), +0.599 and +0.118 ns (fast) in
       the CI run recorded in the README. The ring bench gives the ss maximum (432.6 MHz
       at ss, 1.98 V, -40 C on the extracted core).
   * - DR9
     - A header fault aimed at the 90-run mismatch row would add about 45
       minutes to CI.
     - Serious
     - The header fault is aimed at the offset without mismatch,
       header_offset_nominal (see W2), one header offset run a corner,
       never at the mismatch row.
     - The header_width fault in ``signoff run`` (three header offset runs,
       6.3 to 12.5 mV against at most 0.7), and the CI time recorded in the
       README
   * - DR10
     - The DC budget used the typical current, and left out the model fit.
     - Serious
     - Every term at its worst corner, the fit residual held to 0.02%, df/dV
       of at least 300 MHz/V.
     - dc_accuracy (30 samples at each corner), dc_nominal and
       model_agreement (model bench), the fit residual that the model bench
       prints (fit_residual_pct), and ring_dfdv on transistors
   * - DR11
     - Model agreement judged the model on its own training points.
     - Serious
     - Fit on a grid that leaves out 1.62, 1.80 and 1.98 V, and print the
       largest held-out error at the read voltages.
     - model_agreement (fresh runs at 1.62, 1.80 and 1.98 V) and model_shape
       (held-out runs at every calibration and read voltage, both headers)
   * - DR12
     - At 171 MHz/V one count at 4 us is 1.46 mV, so count dither alone
       exceeds the noise limit.
     - Minor
     - df/dV of at least 300 MHz/V at every corner, with the dither stated
       beside the noise row.
     - ring_dfdv at every corner and condition of the ring bench, and the
       logic bench's reading_dither check (16 readings of a steady input)
   * - DR13
     - The tap's high level is 2.08 V above vss at ff_hot, above what the
       rest of the design respects.
     - Minor
     - The level shifter's input NMOS have their sources at VSS1, so the
       channel sees at most the sensed difference (1.98 V). Their bodies are
       at vss, so the gate stands 2.08 V above the body at ff_hot, but the
       gate-to-source voltage bounds the oxide field while the channel is on.
     - Ring bench at ff_hot (1.98 V, -40 and 105 C, VSS1 100 mV high) and
       whole bench at ff_hot, both in ``signoff run signoff/guasm.toml``
   * - DR14
     - A dead ring during measurement wraps the reading to 3794 mV with
       reading_valid strobing.
     - Minor
     - Readings clamp at zero, and a zero count sets cal_error.
     - The logic bench's dead_ring_from_reset, ring_dies_in_calibration,
       ring_dies_in_measurement and clamp_at_zero checks, and the RTL
       testbench
   * - DR15
     - A stuck calibration source passes C1 < C2 < C3 with counts one apart.
     - Minor
     - Each step must be at least C_k/25.
     - The logic bench's stuck_source check (a source stuck at 1.80 V and one
       creeping 1 mV a level), and the RTL testbench
   * - DR16
     - At ff, 105 C with VDD1 at 1.62 V and VCAL at 1.98 V the off header can
       conduct backwards and lower C3.
     - Minor
     - Measure it.
     - Header reverse bench at ff, 105 C, run once outside CI by ``make
       crossings`` (GUASM crossing runs, section 5, extracted core): about 1.1 uA flows
       backwards and the count shifts by 0.08 mV (PB) and 0.10 mV (PA) as a
       reading. The whole bench calibrates with VDD1 at the corner's supply, so
       at ss_cold VCAL reaches 1.98 V against 1.62 V.
   * - R1
     - After calibrating with cal_window 800 and read_window 400, a change of
       read_window to 50 read 1.70 V as 1.63 V, because 1/W_r sat in slopes
       computed only at calibration.
     - Serious
     - read_window is latched at every window start. A change reruns the
       slope divisions from the stored counts and withholds reading_valid
       until they match.
     - The logic bench's read_window_change check (400 to 50 cycles without
       recalibration), and the RTL testbench (400 to 50 and 25 cycles)
   * - R2
     - No row limits the model's shape error, so a fit 0.5% off at 1.70 V can
       hide 3.7 mV of curvature while dc_accuracy and model_agreement pass.
     - Serious
     - A project row at every corner: the model's frequency error against
       held-out extracted runs, at all calibration and read voltages and in
       both header modes, at most 0.02%.
     - model_shape at every corner (model bench)
   * - R3
     - No bench moves VSS1 between calibration and reading, so an error from
       ground shift is calibrated out.
     - Serious
     - Ring NMOS bodies at VSS1 in the isolated p-well. On the schematic the
       ring moves by at most 0.004 mV between VSS1 at 0 and 100 mV, which is
       the resolution of the ring bench. A model
       row calibrates at one VSS1 and reads at the other.
     - vss1_shift (ring bench, every corner and condition, at most 0.95 mV,
       the margin left in the DC budget), and vss1_cross (model bench, every
       corner, calibration at one end of VSS1 and readings at the other, both
       ways)
   * - W1
     - Each of the 93 model runs behind dc_accuracy made its own fit grid,
       held-out, drift and VSS1 points, 150 to 200 s of CPU a run, about
       33 minutes on 8 cores for one row.
     - Serious
     - Only the three nominal runs simulate the fit grid and the held-out,
       drift and VSS1 points. Each sampled run simulates PB at the three
       calibration levels and PA at the four read voltages in one stepped
       transient of one core.
     - The model bench's own CPU time (spice_cpu_s, printed by every run) and
       the CI time in the README
   * - W2
     - With every bench on the extracted core, a header fault in the netlist
       alone only trips LVS, and a one-finger slip moves dc_nominal by about
       1 mV, well inside 8 mV.
     - Serious
     - The planted fault halves PB's finger width in both the layout script
       and the netlist, and is aimed at header_offset_nominal (PA against PB
       on one extracted core without mismatch, -0.7 to 0.7 mV at every
       corner).
     - The header_width fault in ``signoff run``, caught by
       header_offset_nominal at every corner
   * - W3
     - With the clean domain absent at ff_hot, each up-shifter's power-up
       pull PMOS (gate at vdd) holds VDD1 over vss, 2.08 V, across its
       oxide.
     - Minor
     - The condition (clean domain absent while VDD1 is at 1.98 V and VSS1
       100 mV high) is stated in the datasheet (section 3.4) and the README.
       No circuit change.
     - powerup, powerup_cross and powerup_headers_off at ff_hot show that the
       headers stay off. No check limits the oxide voltage itself.
   * - W4
     - The header up-shifters and the ring's enable up-shifter share one
       subcircuit, so moving the header ones to vss would move the enable
       latch out of the tub too.
     - Minor
     - guasm_upshift has a body pin for its NMOS, wired to vss in the header
       and to VSS1 in the ring.
     - The core's LVS (``signoff run signoff/guasm_core.toml``)
   * - W5
     - DR13's recorded fix (input NMOS in the VSS1 well) no longer holds with
       their bodies at vss.
     - Minor
     - DR13's entry now says that the gate-to-source voltage bounds the oxide
       field while the channel is on.
     - Ring and whole benches at ff_hot, as for DR13
   * - B1
     - A ring dead when measurement starts never set cal_error. Every read
       window after the header change was discarded, and cal_error was
       updated only on kept windows, so 40 us after the ring stopped at
       cal_done cal_error was 0 with no reading.
     - Serious
     - A zero count sets cal_error in discarded windows too, and only the
       reading is dropped. A window whose ring stopped before its end gives
       no reading, and the window after it is discarded.
     - The logic bench's dead_ring_at_cal_done check (ring_clk forced low at
       cal_done, cal_error within two read windows, no reading), which failed
       on the RTL before the fix (design failure notes, section 16), and
       ring_dies_in_measurement (no reading after the ring stops)
   * - B2
     - With reltol 2e-4 and a 20 ps step, PB's frequency in the model bench's
       stepped transient lay up to 0.037% off a steady run, about +0.34 mV of
       reading, and the held points of the same transient could not show it.
     - Serious
     - The stepped transient runs at reltol 1e-4 with a 5 ps maximum step.
       model_agreement compares the model with steady runs of the extracted
       core at 1.62, 1.80 and 1.98 V through each header, each a run of its
       own in the same bench run.
     - model_agreement and model_shape (model bench, every corner)
   * - B3
     - gray_skew took the spread of each kind of arrival apart (0.074 ns),
       while the latest late arrival less the earliest early one over every
       Gray bit was 0.286 ns.
     - Medium
     - The row measures the latest late arrival less the earliest early one
       over every bit and both edges. The Gray launch flops have no reset
       and hang from a clock root of their own beside the ring_clk pin, and
       face their first synchroniser flops across a tap column, placed by
       flow/gray_crossing.tcl before global placement.
     - gray_skew (flow bench)
   * - B4
     - Timing used the flow's nominal parasitics, carried only the worst high
       time in the ring_clk waveform, timed the fast corner at 1.95 V, and
       left +0.020 ns of slow setup slack.
     - Minor
     - Each library is timed on its own extraction (the kit's maximum rules
       for the slow library, minimum for the fast ones). ring_clk carries
       40% and 60% duty waveforms, so both pulse widths are checked. The fast
       corner is timed at ff_n40C_1v76, inside the clean domain, with hold
       also at ff_n40C_1v95. The nibble flags are built one gate deep from
       registered pair flags, and setup is repaired to 0.12 ns.
     - setup_slack_slow, hold_slack_slow, setup_slack_fast and hold_slack_fast
       (flow bench)
   * - B5
     - The ring nodes' extracted wiring spanned 2.69 fF (n3) to 3.30 fF (n1),
       against the plan's equal load on every node.
     - Minor
     - Each node's track is trimmed, and n2 and n5 get a short second-metal
       stub, so the nodes carry 3.03 to 3.12 fF (3.1% spread).
     - The core's extraction (``signoff extract signoff/guasm_core.toml``,
       every capacitor on each node summed), recorded in the datasheet
   * - B6
     - The substrate was tied at three small strips. A header driver NMOS sat
       several microns from the nearest substrate tap.
     - Minor
     - vss p-tap rows along the top of the tub, under both header arrays and
       over the header rows. No substrate NMOS lies more than 2.6 um from a
       tap.
     - The core's drc and lvs (``signoff run signoff/guasm_core.toml``)
   * - B7
     - Smaller slips: temperature terms fitted on PA only, one start time for
       two headers, no unit test of cross_error, a reset test that passed
       without a reading, a datasheet that named the wrong synthesis library,
       a CI script that did not check for every tool, and stale comments.
     - Minor
     - The temperature terms are fitted on both headers at every
       calibration and read voltage, each header keeps its own start time
       (start_pa_ns, start_pb_ns), and cross_error has unit tests with a
       known answer, a missing and a repeated line. The reset test fails a pass that gives no reading.
       .ci/run checks for OpenROAD, the flow tree, KLayout, Magic and netgen
       as well. The datasheet and the comments were corrected.
     - The model bench and its tests, the reset test and its tests
       (tests/test_reset_test.py), and .ci/run
   * - B8
     - A calibration source still settling when a window opens is not
       detected (1 us time constant against 0.5 us of settle reads 1.95 V as
       1965.1 mV).
     - Medium
     - Each calibration window will compare the counts of its two halves and
       count again after another settle. Not built yet: it comes with
       background calibration.
     - Logic bench checks with a slow source, to come with background
       calibration (architecture section 11.2)
   * - B9
     - A ring that stalls inside a read window and recovers is read as a
       low supply (held still for 1 us from 1.5 us into a 4 us window at
       1.80 V, read as 1611.0 mV with reading_valid high and cal_error 0).
     - Medium
     - The count window flags a sample that stands still from one cycle to
       the next, anywhere from the window's base to its end. A read window
       with the flag set gives no reading, the next is discarded and
       cal_error is set. A calibration window with the flag set goes to
       FAULT.
     - The logic bench's ring_stall_in_window and ring_stall_in_calibration
       checks, each failing on the RTL before the fix
   * - B10
     - The slow library timed the counter against 432.6 MHz plus 10%, the
       ring at ss with the passives high, while a slow die with its
       passives low runs at 485.7 MHz.
     - Serious
     - The slow library's ring_clk is the fastest ring of the slow process
       (ss, 1.98 V, -40 C, res and cap low, 485.66 MHz on the extracted
       core) plus 10%, 1.871 ns. The counter is retimed at that period with
       its clock root at the pin and the Gray launch flops' root behind it,
       drive 2 reset flops, and flags each one gate from a flop. Every slack
       row is met; the project's goal of 0.1 ns of slow setup slack is not
       (design failure notes, section 21).
     - The crossing run ss_fast_ring (GUASM crossing runs, section 7) and the
       slack and pulse width rows of the flow bench
   * - B11
     - The start-up bench starts with the header already on.
     - Medium
     - The bench starts from every control low and raises sel_cal and
       ring_en together, with VCAL at 1.62 V behind the source's 5 ohm and
       1 nH, and times start-up from that edge. It gave 4.63 ns at ss_cold,
       3.31 ns at tt and 3.36 ns at ff_hot (signoff sim of 2026-12-25),
       against 20 ns.
     - startup (ss_cold) and startup_corners (every corner)
   * - B12
     - Read windows of 0 to 2 cycles give wrong readings marked valid
       (read_window = 1 saturates both slopes, read_window = 0 divides by
       zero).
     - Minor
     - cal_window has a minimum of 1 and read_window a minimum of 17 cycles,
       and a smaller setting counts the minimum. The minimum keeps every
       slope within 28 bits for counts that pass the calibration check and
       gives the converter its 16 cycles a reading.
     - The logic bench's read_window_0_clamped, read_window_1_clamped and
       read_window_2_clamped checks, each failing on the RTL before the fix
   * - B13
     - The sequencer's unused state codes held forever, so an upset left
       cal_done and cal_error stale. The records carried stale figures.
     - Minor
     - Every unused code goes to FAULT (cal_done 0, cal_error 1, headers
       off, ring stopped). Synthesis keeps the state's binary code, because
       FSM extraction would drop the unused codes. This table, the failure
       notes and the SDC's comments carry the current skew, slacks and Gray
       maximum delay. The header offset bench checks that each window
       closes before the next header change and prints an offset of
       1000 mV otherwise. The core configuration runs the drawn shaper and
       the kit cells from their extracted layouts. The noise row adds the
       slow part (noise_slow) to the jitter part in root-sum-square, and the
       bench prints both.
     - The logic bench's unused_state_to_fault check, which deposits each of
       the six unused codes during measurement; header_offset and
       header_offset_nominal; ``signoff run signoff/guasm_core.toml``; noise
       and noise_slow
   * - B14
     - The job no longer fits a two-core machine.
     - Serious
     - In part. The logic is halved to 566 flops after synthesis, and the
       flow bench took 4.9 min on an idle 8-core machine. The faults are
       aimed at the drawn core's frequency row and at header_offset_nominal,
       the transients stop at 24 periods of the slowest ring and save only
       the measured nodes, the model bench's runs are shorter, and the three
       configurations run side by side (GUASM design failures, sections 23
       to 25). The job still took 60.6 min on two cores and 19.4 min on 8,
       against 25 and 15, and stands on the open list.
     - The run-time table of the README, with the CPU of the whole job
   * - M1
     - Probes on VSS1 levels 100 mV apart cannot share one calibration
       reference (one reads 1.95 V as 2.05 V).
     - Serious
     - Probes calibrate one at a time, cal_probe names the probe, and the
       source follows that probe's VSS1. Not built yet: it comes with the
       multi-probe map.
     - The two- and four-probe whole-circuit runs, outside CI, to come with
       the map (architecture section 11.3)
   * - M2
     - One converter holding its lanes for 16 cycles a reading cannot keep up
       with four probes at 0.5 us windows.
     - Serious
     - A pipelined converter issuing a reading every 8 cycles or fewer. Not
       built yet: it comes with the multi-probe map.
     - map_keepup in the logic bench, to come with the map
   * - M3
     - A background slot that loses cal_allow part-way would still commit a
       count 151 counts low, which passes the C_k/25 check.
     - Serious
     - A slot needs cal_allow high from its cal_req change to the end of its
       window, or it is abandoned. Not built yet: it comes with background
       calibration.
     - A logic bench check that drops cal_allow mid-window, to come with
       background calibration
   * - M4
     - A slot followed by a discarded read window leaves 17.1 us between
       valid readings.
     - Serious
     - The first read window after a slot starts from a fresh sample and is
       kept, and track_blind holds 14 us. Not built yet: it comes with
       background calibration.
     - track_blind (model bench), to come with background calibration
   * - M5
     - Two drawn probes in the whole circuit would take 23 to 27 min a corner
       and push CI past its time.
     - Serious
     - The two- and four-probe whole-circuit runs are make targets outside
       CI, and the map's rows in CI run on the model and the logic bench. Not
       built yet: it comes with the multi-probe map.
     - The recorded runs and the CI time, to come with the map
   * - M6
     - A rotation of 231 us under a die heating at 5 to 10 C/ms leaves 1 to
       2 mV of stale-table error outside the DC budget.
     - Minor
     - The tracked rows carry it, and track_ramp shows it. Not built yet: it
       comes with background calibration.
     - track_ramp (model bench), to come with background calibration
   * - M7
     - Four probes calibrate in about 105 us against calibration_time's
       30 us.
     - Minor
     - Every locked row runs the monitor as specified, with one probe and
       tracking off.
     - The locked rows as they run today. The map's own rows come with the
       map.
   * - M8
     - Both headers at seven voltages at -40 and 105 C grow the model bench's
       nominal run past 60 s of CPU.
     - Minor
     - The model bench's budget is 150 s of CPU for a nominal run and 30 s
       for a sampled one. The nominal run misses it, because the six steady
       runs of B2 hold half of its time steps, and it stands on the open list
       with its measured time.
     - The model bench's own CPU time (spice_cpu_s) and the times in the
       README
