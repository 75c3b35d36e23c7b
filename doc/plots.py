#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet curves from named runs
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit  # noqa: E402

CORNERS = {"tt": "tt, 27 C", "ss_cold": "ss, -40 C", "ff_hot": "ff, 105 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def frequency(run, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for corner, label in CORNERS.items():
        points = fit.read_points((run / "spec" / "model" / corner / "nominal.log").read_text())
        for mode, style in (("pa", "-"), ("pb", "--")):
            chosen = sorted((p.level, p.freq / 1e6) for p in points if p.mode == mode and p.vss1 == points[0].vss1)
            axes.plot(*zip(*chosen), style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{label}, {mode.upper()}")
    axes.set_xlabel("Selected rail over VSS1 (V)")
    axes.set_ylabel("Ring frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def reading_error(path, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    data = rows(path)
    for corner, label in CORNERS.items():
        chosen = [(float(row["volts"]), float(row["error_mv"])) for row in data if row["corner"] == corner]
        axes.plot(*zip(*chosen), marker=".", color=COLOURS[corner], label=label)
    axes.axhline(8, color="grey", linewidth=0.8)
    axes.axhline(-8, color="grey", linewidth=0.8)
    axes.set_xlabel("VDD1 - VSS1 (V)")
    axes.set_ylabel("Reading error (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def droop(path, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    data = rows(path)
    for corner, label in CORNERS.items():
        chosen = [row for row in data if row["corner"] == corner]
        times = [float(row["time_us"]) for row in chosen]
        axes.step(times, [float(row["reading_mv"]) - float(row["to_mv"]) for row in chosen], where="post",
                  color=COLOURS[corner], label=label)
    axes.plot([-1.2, 0, 0.005, 4.6], [100, 100, 0, 0], color="grey", linewidth=0.8, label="VDD1 step")
    axes.axhline(25, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time from the step (us)")
    axes.set_ylabel("Reading above final value (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff output folder holding spec/model/CORNER")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    options = parser.parse_args()
    frequency(options.run, options.doc / "frequency.png")
    reading_error(options.doc / "reading_error.csv", options.doc / "reading_error.png")
    droop(options.doc / "droop_trace.csv", options.doc / "droop.png")


if __name__ == "__main__":
    main()
