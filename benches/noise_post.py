#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_post.py: ring stage noise to reading noise at 4 us
# ------------------------------------------------------------------------------
"""Turns the noise bench's figures into the rms reading noise of one window.

Each of the 2N transitions of a ring period is late by the stage's output
noise over its edge rate. The errors add as a random walk over the window, and
the count error, over T times df/dV, is the reading error. The stage's noise
below 1/T, which the deck refers to its input as a supply error of one stage,
is added in root-sum-square.
"""

import math
import os
import re
import sys
from pathlib import Path

WINDOW_S = 4e-6
NAMES = ("freq_hz", "dfdv_hz_per_v", "slew_rise_v_per_s", "slew_fall_v_per_s", "stage_noise_v", "stages",
         "slow_noise_mv_rms")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text):
    """The last value printed under each name; any name missing or not a number is an error."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"{name} was not printed")
        if not re.fullmatch(NUMBER, values[-1]):
            raise ValueError(f"{name} is not a number: {values[-1]}")
        found[name] = float(values[-1])
    for name in NAMES:
        if not math.isfinite(found[name]) or (name != "slew_fall_v_per_s" and found[name] <= 0):
            raise ValueError(f"{name} = {found[name]} is out of range")
    if found["slew_fall_v_per_s"] >= 0:
        raise ValueError(f"slew_fall_v_per_s = {found['slew_fall_v_per_s']} is not a falling edge")
    return found


def reading_noise_v(freq_hz, dfdv_hz_per_v, slew_rise_v_per_s, slew_fall_v_per_s, stage_noise_v, stages, window_s=WINDOW_S):
    """Rms reading error in volts for one window."""
    jitter_rise = stage_noise_v / abs(slew_rise_v_per_s)
    jitter_fall = stage_noise_v / abs(slew_fall_v_per_s)
    period_variance = stages * (jitter_rise ** 2 + jitter_fall ** 2)
    window_jitter = math.sqrt(freq_hz * window_s * period_variance)
    count_error = freq_hz * window_jitter
    return count_error / (window_s * dfdv_hz_per_v)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"noise_post: {log} is missing")
    try:
        figures = read_figures(log.read_text(errors="replace"))
    except ValueError as error:
        sys.exit(f"noise_post: {error}")
    slow_mv = figures.pop("slow_noise_mv_rms")
    jitter = reading_noise_v(**figures)
    window_jitter_s = jitter * WINDOW_S * figures["dfdv_hz_per_v"] / figures["freq_hz"]
    print(f"window_jitter_ps = {window_jitter_s * 1e12:.6g}")
    print(f"jitter_noise_mv_rms = {jitter * 1e3:.6g}")
    print(f"vn_mv_rms = {math.hypot(jitter * 1e3, slow_mv):.6g}")


if __name__ == "__main__":
    main()
