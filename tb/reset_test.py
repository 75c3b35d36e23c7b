#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset_test.py: Icarus reset test of the logic
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "guasm_reset_tb.sv"
RTL = ROOT / "rtl"
EXCLUDED = {"guasm_cosim.sv"}
IMAGE = "guasm_reset_tb.vvp"
SNAPSHOT = "guasm_reset_snapshot.vcd"
TIMEOUT_S = 600

PASSES = ("power_up", "unknown_enabled", "pattern", "inverted_enabled")
DEPOSIT_FINISHED = "deposit check finished"

PASS_LINE = re.compile(r"pass (\w+): (\d+) edges, (\d+) readings, (\d+) unknown output bits")
COUNT_LINE = re.compile(r"unknown_outputs = (\d+)")
FINISHED = "reset test finished"


class ResetTestError(Exception):
    """The bench did not run to a complete, well-formed report."""


# ------------------------------------------------------------------------------
# Bench report
# ------------------------------------------------------------------------------

def parse_report(text):
    """Return (total, passes, notes) from the bench output, or raise ResetTestError."""
    lines = [line.strip() for line in text.splitlines()]
    passes = {}
    counts = []
    notes = []
    for line in lines:
        if line.startswith("unknown "):
            notes.append(line)
        elif line.startswith("pass "):
            match = PASS_LINE.fullmatch(line)
            if not match:
                raise ResetTestError(f"garbled pass line: {line!r}")
            name, edges, readings, unknown = match.group(1), *map(int, match.groups()[1:])
            if name in passes:
                raise ResetTestError(f"pass {name} reported twice")
            if edges == 0:
                raise ResetTestError(f"pass {name} saw no clock edge")
            if readings == 0:
                raise ResetTestError(f"pass {name} gave no reading, so the logic never reached measurement")
            passes[name] = (edges, readings, unknown)
        elif line.startswith("unknown_outputs"):
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise ResetTestError(f"garbled count line: {line!r}")
            counts.append(int(match.group(1)))

    if FINISHED not in lines:
        raise ResetTestError("the bench ended before its last pass")
    if len(counts) != 1:
        raise ResetTestError(f"expected one unknown_outputs line, found {len(counts)}")
    if tuple(passes) != PASSES:
        raise ResetTestError(f"passes {tuple(passes)} differ from {PASSES}")
    total = counts[0]
    if total != sum(unknown for _, _, unknown in passes.values()):
        raise ResetTestError("unknown_outputs differs from the sum of the passes")
    return total, passes, notes


# ------------------------------------------------------------------------------
# Deposit snapshots
# ------------------------------------------------------------------------------

def unknown_after_deposit(text):
    """Names of design variables unknown in the deposit snapshot.

    The snapshot runs from $dumpvars to $dumpoff, whose own block of x values
    is skipped. Values changed inside it are applied, so the state judged is
    the one just before $dumpoff.
    """
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise ResetTestError("the deposit snapshot has no VCD header")

    names = {}
    scopes = []
    for line in header.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            scopes.append(words[2])
        elif words[:1] == ["$upscope"]:
            scopes.pop()
        elif words[:1] == ["$var"]:
            names.setdefault(words[3], []).append(".".join(scopes + [words[4]]))

    values = {}
    unknown = set()
    snapshots = 0
    skipping = False
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if skipping:
            skipping = keyword != "$end"
        elif keyword == "$dumpoff":
            missing = set(names) - set(values)
            if missing:
                raise ResetTestError(f"a snapshot lacks {len(missing)} variables")
            unknown |= {" / ".join(names[key]) for key in names if re.search("[xXzZ]", values[key])}
            snapshots += 1
            skipping = True
        elif keyword.startswith(("$", "#")):
            continue
        elif keyword[0] in "bBrR":
            if len(words) != 2 or words[1] not in names:
                raise ResetTestError(f"garbled VCD line: {line!r}")
            values[words[1]] = keyword[1:]
        elif keyword[0] in "01xXzZ" and keyword[1:] in names:
            values[keyword[1:]] = keyword[0]
        else:
            raise ResetTestError(f"garbled VCD line: {line!r}")

    if snapshots != 1:
        raise ResetTestError(f"expected one deposit snapshot, found {snapshots}")
    return sorted(unknown)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def sources():
    return [str(path) for path in sorted(RTL.glob("guasm_*.sv")) if path.name not in EXCLUDED]


def simulate(folder, *arguments):
    """Run the compiled bench in folder and return its output."""
    log = folder / ("reset_deposit.log" if arguments else "reset_run.log")
    try:
        done = subprocess.run(["vvp", "-n", IMAGE, *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as timeout:
        raise ResetTestError(f"vvp ran over {TIMEOUT_S} s") from timeout
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetTestError(f"vvp failed ({done.returncode}), see {log}")
    return done.stdout


def run(folder):
    """Compile and simulate in folder; return what parse_report gives."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", IMAGE, str(BENCH), *sources()],
                              cwd=folder, capture_output=True, text=True)
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed ({compiled.returncode}), see {folder / 'reset_compile.log'}")

    # Deposit list against the whole design
    snapshot = folder / SNAPSHOT
    snapshot.unlink(missing_ok=True)
    if DEPOSIT_FINISHED not in simulate(folder, "+deposit_check").splitlines():
        raise ResetTestError("the deposit check ended early")
    if not snapshot.is_file():
        raise ResetTestError("the bench wrote no deposit snapshot")
    missed = unknown_after_deposit(snapshot.read_text())
    if missed:
        raise ResetTestError(f"{len(missed)} variables unknown after the deposit, so the deposit "
                             f"list misses a register: {', '.join(missed[:8])}")

    return parse_report(simulate(folder))


# The build goes to $SIGNOFF_DIR when sign-off sets it. A failure prints its
# reason to stderr and no figure.
def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            total, passes, notes = run(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="guasm_reset_") as folder:
                total, passes, notes = run(folder)
    except (ResetTestError, OSError) as failure:
        print(f"reset_test: {failure}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, (edges, readings, unknown) in passes.items():
        print(f"pass {name}: {edges} edges, {readings} readings, {unknown} unknown output bits")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
