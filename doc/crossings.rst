.. ------------------------------------------------------------------------------
.. crossings.rst: short benches at the crossing corners
.. ------------------------------------------------------------------------------

===================
GUASM crossing runs
===================

The GUASM core runs from three supplies. The ring sits on VR, fed from VDD1
or VCAL over VSS1, while the level shifter's loads and the shaper sit on the
clean domain. The sign-off corners move these together with process and
temperature, so ss_cold holds every slow condition at one point and ff_hot
every fast one. The crossings pull them apart, so that a block that depends
on one supply against another is seen where the sign-off corners do not
look.

Every figure of sections 3 to 5 comes from the extracted core
(build/gds/guasm_core.gds, Magic's capacitance-only extraction) with the
shaper and the kit cells as schematics, simulated on 2026-12-24. Section 6
repeats the cases that involve the shaper once both the shaper and the kit
cells were drawn and extracted. Each case is one ngspice run on one
thread. No block stops working and no figure misses its limit at any
crossing.

1. Conditions
=============

The crossing corners are set in benches/crossings/guasm_crossings.toml,
which lies outside signoff/ because CI runs every configuration there. The
table gives VDD1 over VSS1 and VSS1 over the clean ground. VCAL stands at
1.80 V over VSS1 in every case except the header runs of section 5.2, which
give it in their own table.

==== =================== ======= ======== ===== ======== ========= =========
Case Corner              Process VDD1 (V) T (C) Passives Clean (V) VSS1 (mV)
==== =================== ======= ======== ===== ======== ========= =========
1    ss_cold_clean_high  ss      1.62     -40   high     1.89      0
2    ff_hot_ring_low     ff      1.62     105   low      1.89      100
3    ss_cold_vss1_0      ss      1.62     -40   high     1.71      0
3    ss_cold_vss1_100    ss      1.62     -40   high     1.71      100
3    ff_hot_vss1_0       ff      1.98     105   low      1.89      0
3    ff_hot_vss1_100     ff      1.98     105   low      1.89      100
4    ff_hot_vss1_100     ff      1.98     105   low      1.89      100
5    ff_hot_passive_high ff      1.98     105   high     1.89      100
5    ss_cold_passive_low ss      1.62     -40   low      1.71      0
6    ss_fast_ring        ss      1.98     -40   low      1.71      0
==== =================== ======= ======== ===== ======== ========= =========

Note that ss_cold_vss1_0 and ff_hot_vss1_100 equal the sign-off corners
ss_cold and ff_hot. They are repeated here as the reference of each VSS1
pair and for the benches that sign-off does not run. In case 4, VDD1 and
VCAL are moved apart inside the run (section 5.2). The duty testbench prints
the clean supply, VSS1 and VDD1 - VSS1 as the circuit sees them, and at
every corner they equal the table, so the corner parameters reach the decks.

2. Testbenches
==============

The shortest bench of each block was run at every crossing corner, and the
header reverse bench at ff_hot_vss1_100 alone. They are listed below.

============== =================================== =====================================================
Bench          Deck                                Figures
============== =================================== =====================================================
ring           benches/ring.sp                     freq_mhz, dfdv_mhz_per_v, vss1_shift_mv
duty           benches/crossings/duty.sp           duty_pct, edge_ratio
active         benches/active.sp                   ivdd1_ua
disabled       benches/disabled.sp                 ivdd1_ua
startup        benches/startup.sp                  edge_ns
powerup        benches/powerup.sp                  ivdd1_ua, icross_ua, header_vsg_v
header_offset  benches/header_offset.sp            offset_mv, without mismatch
header_reverse benches/crossings/header_reverse.sp cal_shift_mv, read_shift_mv, iback_pa_ua, iback_pb_ua
============== =================================== =====================================================

The duty bench times ring_clk and the ring tap over the same 16 periods.
edge_ratio is the ratio of the two frequencies, which is exactly 1 when the
shifter and the shaper pass every edge. duty_pct is the high time of
ring_clk over the period after its twentieth rise.

The figures were made by ``make crossings``, which runs these two commands
from the project's root.

.. code-block:: sh

   signoff sim benches/crossings/guasm_crossings.toml ring duty active disabled startup powerup header_offset -j 3 --out build/signoff/crossings
   signoff sim benches/crossings/guasm_crossings.toml header_reverse --corner ff_hot_vss1_100 -j 1 --out build/signoff/crossings_reverse

One case is run again by naming its bench and corner, for example
``signoff sim benches/crossings/guasm_crossings.toml duty --corner
ss_cold_clean_high --out build/signoff/crossings_duty``.

3. Ring and clock path
======================

The ring and the clock path hold their limits at every crossing, as the
following table shows.

===== =================== ========== =========== ============ ======== ========
Case  Corner              Ring       df/dV       VSS1 shift   Duty     Edge
                          (MHz)      (MHz/V)     (mV)         (%)      ratio
===== =================== ========== =========== ============ ======== ========
1     ss_cold_clean_high  237.6      544         0.0003       47.1     1.000000
2     ff_hot_ring_low     367.4      481         0.0011       47.9     1.000000
3     ss_cold_vss1_0      237.6      544         0.0000       47.7     1.000000
3     ss_cold_vss1_100    237.6      544         0.0001       47.6     1.000000
3     ff_hot_vss1_0       532.5      429         0.0028       49.3     1.000000
3     ff_hot_vss1_100     532.5      429         0.0027       49.0     1.000000
5     ff_hot_passive_high 473.9      385         0.0021       49.1     1.000000
5     ss_cold_passive_low 269.8      612         0.0005       47.9     1.000000
Limit                     220 to 650 300 or more 0.95 or less 35 to 65 1
===== =================== ========== =========== ============ ======== ========

Case 1 is the hard case for the shifter, whose input pair is driven from a
ring at 1.62 V while its cross-coupled loads sit on 1.89 V. It passes every
edge, ring_clk swings from -0.07 to 1.99 V, and the duty cycle is 47.1%.
The ring itself sees only VR and VSS1, so cases 1 and 3 at ss give the same
ring figures. The passive crossings of case 5 give both the largest df/dV
(612 MHz/V) and the smallest (385 MHz/V) of these runs.

4. Currents, start-up and power-up
==================================

The currents, the start-up time and the power-up figures are listed below.

===== =================== ====== ======== ======== ========= ========= =======
Case  Corner              Active Disabled Start-up Power-up  Power-up  Header
                          (uA)   (nA)     (ns)     VDD1 (uA) VCAL (nA) Vsg (V)
===== =================== ====== ======== ======== ========= ========= =======
1     ss_cold_clean_high  59.7   0.012    3.42     0.530     1.56      0.072
2     ff_hot_ring_low     90.6   0.239    2.25     0.119     3.44      0.056
3     ss_cold_vss1_0      59.6   0.012    3.51     0.530     1.56      0.072
3     ss_cold_vss1_100    59.6   0.013    3.58     0.289     2.02      0.118
3     ff_hot_vss1_0       170.4  0.386    1.65     0.309     4.69      0.053
3     ff_hot_vss1_100     170.3  0.288    1.67     0.154     3.82      0.057
5     ff_hot_passive_high 168.2  0.288    1.78     0.154     3.43      0.057
5     ss_cold_passive_low 61.0   0.012    3.29     0.530     3.40      0.072
Limit                     150    2000     20       2         100       0.3
===== =================== ====== ======== ======== ========= ========= =======

The active current limit is quoted at tt and 1.80 V, and is shown here for
reference. The power-up bench holds the clean domain at 0 V, so its figures
in case 1 are those of ss_cold_vss1_0. The largest header source-gate
voltage during power-up, 0.118 V, comes with VSS1 at 100 mV at ss, -40 C.

5. Header crossings
===================

5.1 Offset without mismatch
---------------------------

The header offset bench counts through PA and then through PB on one ring
at the same supply, and gives the difference as a reading offset. Without
mismatch the two paths agree within 4 uV at every crossing, as the table
shows.

==== =================== ========== ============= ===========
Case Corner              Ring (MHz) df/dV (MHz/V) Offset (uV)
==== =================== ========== ============= ===========
1    ss_cold_clean_high  237.60     543           -0.0336
2    ff_hot_ring_low     367.33     480           -0.22
3    ss_cold_vss1_0      237.60     543           0.225
3    ss_cold_vss1_100    237.60     544           0.0501
3    ff_hot_vss1_0       532.20     428           3.8
3    ff_hot_vss1_100     532.20     428           -0.259
5    ff_hot_passive_high 473.64     384           -0.131
5    ss_cold_passive_low 269.77     611           0.0108
==== =================== ========== ============= ===========

5.2 Off header pulled backwards (case 4)
----------------------------------------

The header reverse bench counts through one header at 1.98 V, first with the
other header's rail at the same level and then with it 0.36 V lower, at
ff_hot_vss1_100. The off header then has VR about 0.34 V above its source
and its well, and conducts backwards into its own rail. That current is
drawn through the on header, which lowers VR and the count. The shift is the
lost count as a reading, through the df/dV of the same run. The results are
given in the following table.

======================== ====== ============ =========== =========== =====
Condition                On     Backward     Rails equal Rails apart Shift
                         header current (uA) (MHz)       (MHz)       (mV)
======================== ====== ============ =========== =========== =====
VCAL 1.98 V, VDD1 1.62 V PB     1.107        532.20      532.17      0.077
VDD1 1.98 V, VCAL 1.62 V PA     1.109        532.20      532.16      0.099
======================== ====== ============ =========== =========== =====

A calibration count at 1.98 V taken while VDD1 is at 1.62 V is therefore low
by the equivalent of 0.08 mV, so readings near 1.98 V come out high by about
as much. The reverse case lowers a reading through PA by 0.10 mV, but in
operation VCAL is parked at 1.80 V while PA reads. The DC budget of the
architecture has no term for these shifts. They fit inside the header term
of 0.7 mV, of which the mismatch row uses under 0.05 mV at ff_hot.

6. Drawn shaper
===============

The cases that involve the shaper were run again on 2026-12-24 with the core,
the shaper and the kit cells all simulated from their extracted layouts
(after the ring node trim and the substrate tap rows of the core). Case 1
drives the shifter from a ring at 1.62 V while the shaper and the shifter's
loads sit on 1.89 V at ss, -40 C, and case 2 runs the ring at 1.62 V at ff,
105 C. Each cell of the table below is one ngspice run of the named bench,
made by this command for each corner.

.. code-block:: sh

   signoff sim benches/crossings/guasm_crossings.toml duty startup shaper --corner CORNER --out build/signoff/crossings_shaper

===== =================== ======== ======== =========== ======== ======== ========
Case  Corner              Ring     Edge     ring_clk    Duty     Start-up Shaper
                          (MHz)    ratio    swing (V)   (%)      (ns)     duty (%)
===== =================== ======== ======== =========== ======== ======== ========
1     ss_cold_clean_high  236.31   1.000000 -0.07, 1.99 47.1     3.47     49.2
2     ff_hot_ring_low     365.39   1.000000 -0.02, 1.96 47.8     2.29     48.8
Limit                     220-650  1                    35 to 65 20       40 to 60
===== =================== ======== ======== =========== ======== ======== ========

The duty column is the monitor's own ring_clk (duty bench), and the shaper
duty column is the shaper alone at 650 MHz from a kit inverter (shaper
bench). Both cases pass every edge, and the ring_clk duty stays within 0.1
point of the schematic runs of section 3.

7. Fastest ring of the slow process (case 6)
============================================

An ss die can have its MIM capacitors low, and its ring is then faster than
at ss_cold. The slow library's ring_clk period is set from this case, so
that the counter and the Gray crossing are timed against the fastest ring
that a slow die can make. The ring bench was run on 2026-12-25 on the
extracted core, with the shaper and the kit cells extracted and ring_clk
loaded by the counter's clock root (clkbuf_16) with the Gray launch flops'
root (clkbuf_8) behind it, by this command.

.. code-block:: sh

   signoff sim benches/crossings/guasm_crossings.toml ring --corner ss_fast_ring --out build/signoff/crossings_ssfast

The results are given in the following table.

===== ============= ========== =========== ============
Case  Corner        Ring       df/dV       VSS1 shift
                    (MHz)      (MHz/V)     (mV)
===== ============= ========== =========== ============
6     ss_fast_ring  485.66     586         0.0008
===== ============= ========== =========== ============

The ring runs 12% faster than at ss with the passives high and 1.98 V
(432.6 MHz), which set the slow library's period before. With 10% added
for margin the slow library's ring_clk is 534.2 MHz, taken as 1.871 ns in
the SDC. Runs on 2026-12-24 with a single kit clkbuf_1 as the load, and
with both roots on ring_clk, also gave 485.66 MHz, because the load sits
after the shaper and the ring does not see it.

