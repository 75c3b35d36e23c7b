#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guasm_shaper.py  GUASM shaper layout, Schmitt trigger and driver
# ------------------------------------------------------------------------------

import gdstk

from guasm_core import (MET1, MID_N, MID_P, N_TOP, NWELL, P_BOT, PAD_N, PAD_SHIFT, RAIL_N, RAIL_P,
                        implants, label, link, mos, pad, rail, rect, track, wire, write)

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Every device has L = 0.15 um. The driver is two fingers about its output so
# that its PMOS fits the row's PMOS band.

STACK_P    = 1.68             # Schmitt PMOS pair
STACK_N    = 0.84             # Schmitt NMOS pair
FEEDBACK   = 0.42             # feedback PMOS and NMOS
DRIVER_P   = 1.00             # driver PMOS finger, two
DRIVER_N   = 0.50             # driver NMOS finger, two
LENGTH     = 0.15

# ------------------------------------------------------------------------------
# Columns, left to right
# ------------------------------------------------------------------------------

X_STACK    = 0.00             # Schmitt pair, in on both fingers
X_FEED_N   = 1.48             # feedback NMOS, source up to vdd in li
X_FEED_P   = 2.30             # feedback PMOS, source down to vss in li
X_DRIVER   = 3.45             # driver, output in the middle
EDGE       = 0.30             # rails and well beyond the outer diffusions


def pair(cell, x, w_n, w_p, inner_n, inner_p):
    """Two fingers through the channel, NMOS below and PMOS above, with the
    outer left column on each rail and a pad left of the first finger.
    inner_n, inner_p: the middle and right columns of each band.
    Returns the pad, the gates and the column centres."""
    n_low = N_TOP - w_n
    gates, centres, right = mos(cell, x, n_low, w_n, LENGTH, [("li", MID_N)] + inner_n, fingers=2,
                                poly=(n_low, P_BOT))
    mos(cell, x, P_BOT, w_p, LENGTH, [("li", MID_P)] + inner_p, fingers=2, poly=(N_TOP, P_BOT + w_p))
    gate_pad = gates[0] - PAD_SHIFT
    pad(cell, gate_pad, PAD_N)
    link(cell, gate_pad, gates[0], PAD_N, 0.33)
    link(cell, gates[0], gates[1], PAD_N)
    return gate_pad, gates, centres, right


def shaper():
    cell = gdstk.Cell("guasm_shaper")
    across_n = (N_TOP - STACK_N, P_BOT + 0.20)
    across_p = (N_TOP - 0.20, P_BOT + STACK_P)

    # Schmitt pair: vss, nmid, sout below and vdd, pmid, sout above
    pad_in, _, stack, _ = pair(cell, X_STACK, STACK_N, STACK_P, [("m1", None), ("m1", across_n)],
                               [("m1", None), ("m1", across_p)])
    sout = stack[2]

    # feedback NMOS, nmid to vdd
    n_low = N_TOP - FEEDBACK
    gates, feed_n, _ = mos(cell, X_FEED_N, n_low, FEEDBACK, LENGTH, [("m1", None), ("li", MID_P)],
                           poly=(n_low, PAD_N + 0.165))
    pad_feed_n = gates[0] - PAD_SHIFT
    pad(cell, pad_feed_n, PAD_N)
    link(cell, pad_feed_n, gates[0], PAD_N, 0.33)

    # feedback PMOS, vss to pmid, its pad over pmid
    gates, feed_p, _ = mos(cell, X_FEED_P, P_BOT, FEEDBACK, LENGTH, [("li", MID_N), ("m1", None)],
                           poly=(PAD_N - 0.165, P_BOT + FEEDBACK))
    pad_feed_p = gates[0] + PAD_SHIFT
    pad(cell, pad_feed_p, PAD_N)
    link(cell, gates[0], pad_feed_p, PAD_N, 0.33)

    # driver: vss, out, vss below and vdd, out, vdd above
    driver_low = N_TOP - DRIVER_N
    pad_driver, _, driver, right = pair(cell, X_DRIVER, DRIVER_N, DRIVER_P,
                                        [("m1", (driver_low, P_BOT + 0.20)), ("li", MID_N)],
                                        [("m1", (N_TOP - 0.20, P_BOT + DRIVER_P)), ("li", MID_P)])

    # sout along the lower pad level, nmid and pmid on met2
    wire(cell, MET1, [(sout, PAD_N), (pad_driver, PAD_N)], 0.26)
    track(cell, N_TOP - FEEDBACK / 2, [stack[1], feed_n[0]])
    track(cell, P_BOT + FEEDBACK / 2, [stack[1], feed_p[1]])

    # rails, well and implants
    left, end = X_STACK - EDGE, right + EDGE
    rail(cell, left, end, *RAIL_N, tap="p")
    rail(cell, left, end, *RAIL_P, tap="n")
    rect(cell, NWELL, left - 0.18, P_BOT - 0.18, end + 0.18, RAIL_P[1] + 0.18)
    implants(cell, left, end, N_TOP - STACK_N, P_BOT + STACK_P)

    # ports
    label(cell, MET1, "in", pad_in, PAD_N)
    label(cell, MET1, "out", driver[1], (N_TOP + P_BOT) / 2)
    label(cell, MET1, "vdd", left + 0.20, MID_P)
    label(cell, MET1, "vss", left + 0.20, MID_N)
    return cell


def main():
    write(shaper(), "build/gds/guasm_shaper.gds")


if __name__ == "__main__":
    main()
