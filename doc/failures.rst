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
