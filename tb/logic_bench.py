#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py: Icarus logic bench around the ring model
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "guasm_logic_tb.sv"
MODEL = ROOT / "model" / "guasm_ring_model.sv"
RTL = ROOT / "rtl"
EXCLUDED = {"guasm_cosim.sv"}
IMAGE = "guasm_logic_tb.vvp"
TIMEOUT_S = 600

CHECKS = (
    "idle_until_enable",
    "calibration_time",
    "calibration_count_ratio",
    "readings_within_8mv",
    "reading_dither",
    "read_window_change",
    "one_reading_per_window",
    "read_window_0_clamped",
    "read_window_1_clamped",
    "read_window_2_clamped",
    "recalibrate",
    "reset_in_measurement",
    "enable_dropped",
    "stuck_source",
    "dead_ring_from_reset",
    "ring_dies_in_calibration",
    "ring_stall_in_calibration",
    "dead_ring_at_cal_done",
    "ring_dies_in_measurement",
    "readings_resume_after_ring_restart",
    "ring_stall_in_window",
    "unused_state_to_fault",
    "clamp_at_zero",
    "gray_one_bit_per_edge",
    "window_counts_match_ring",
    "cal_req_parked",
    "headers_never_both_on",
    "header_change_break",
    "ring_en_with_one_header",
    "reading_matches_formula",
)

CHECK_LINE = re.compile(r"(PASS|FAIL)  ([a-z0-9_]+)(?:  (\S.*))?")
FIGURE_LINE = re.compile(r"failures = (\d+)")


class LogicBenchError(Exception):
    """The bench did not run to a complete, well-formed report."""


# ------------------------------------------------------------------------------
# Bench report
# ------------------------------------------------------------------------------

def parse_report(text):
    """Return (failures, checks, notes) from the bench output, or raise LogicBenchError.

    checks maps each name, in the order printed, to (passed, detail).
    """
    checks = {}
    notes = []
    figures = []
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith(("note", "PASS", "FAIL")) and "=" in line:
            raise LogicBenchError(f"a line other than the failures line holds '=': {line!r}")
        if line.startswith("note  "):
            notes.append(line)
        elif line.startswith(("PASS", "FAIL")):
            match = CHECK_LINE.fullmatch(line)
            if not match:
                raise LogicBenchError(f"garbled check line: {line!r}")
            word, name, detail = match.groups()
            if (word == "FAIL") != (detail is not None):
                raise LogicBenchError(f"garbled check line: {line!r}")
            if figures:
                raise LogicBenchError(f"check {name} printed after the failures line")
            if name in checks:
                raise LogicBenchError(f"check {name} reported twice")
            checks[name] = (word == "PASS", detail or "")
        elif line.startswith("failures"):
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                raise LogicBenchError(f"garbled failures line: {line!r}")
            figures.append(int(match.group(1)))

    if not figures:
        raise LogicBenchError("the bench ended without its failures line")
    if len(figures) != 1:
        raise LogicBenchError(f"expected one failures line, found {len(figures)}")
    missing = [name for name in CHECKS if name not in checks]
    if missing:
        raise LogicBenchError(f"checks missing from the report: {', '.join(missing)}")
    unknown = [name for name in checks if name not in CHECKS]
    if unknown:
        raise LogicBenchError(f"checks not known to the runner: {', '.join(unknown)}")
    failed = sum(not passed for passed, _ in checks.values())
    if figures[0] != failed:
        raise LogicBenchError(f"the failures line says {figures[0]} but {failed} checks failed")
    return failed, checks, notes


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def sources():
    rtl = [str(path) for path in sorted(RTL.glob("guasm_*.sv")) if path.name not in EXCLUDED]
    return [str(BENCH), str(MODEL), *rtl]


def run(folder):
    """Compile and simulate in folder; return what parse_report gives."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_log = folder / "logic_compile.log"
    run_log = folder / "logic_run.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", IMAGE, *sources()],
                              cwd=folder, capture_output=True, text=True)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed ({compiled.returncode}), see {compile_log}")

    try:
        done = subprocess.run(["vvp", "-n", IMAGE], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as timeout:
        raise LogicBenchError(f"vvp ran over {TIMEOUT_S} s") from timeout
    run_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicBenchError(f"vvp failed ({done.returncode}), see {run_log}")

    return parse_report(done.stdout)


# The build goes to $SIGNOFF_DIR when sign-off sets it. A failure prints its
# reason to stderr and no figure.
def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            failed, checks, notes = run(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="guasm_logic_") as folder:
                failed, checks, notes = run(folder)
    except (LogicBenchError, OSError) as failure:
        print(f"logic_bench: {failure}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, (passed, detail) in checks.items():
        print(f"PASS  {name}" if passed else f"FAIL  {name}  {detail}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
