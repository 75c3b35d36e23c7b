#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: model bench, fit and logic runs
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import fit    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CAL_LEVELS  = (1.62, 1.80, 1.98)
READ_LEVELS = (1.65, 1.70, 1.90, 1.95)
HELD        = (1.62, 1.65, 1.70, 1.80, 1.90, 1.95, 1.98)
GRID        = {"pa": (1.58, 1.67, 1.74, 1.84, 1.92, 2.02), "pb": (1.60, 1.68, 1.75, 1.85, 1.93, 2.00)}
DRIFT_TEMPS = (-40.0, 27.0, 105.0)
R_SOURCE    = 5.0

# One point held out of the temperature fit at each of the corner's two other
# temperatures, coldest first, one through each header
TEMP_HELD = (("pa", 1.70), ("pb", 1.90))

# Droop steps of 100 mV inside the sensed range, touching each corner's supply
DROOP = {"tt": (1.80, 1.70), "ss_cold": (1.72, 1.62), "ff_hot": (1.98, 1.88)}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def nominal_steps(vss1, other_vss1):
    steps = []
    for mode in fit.MODES:
        levels = sorted(set(GRID[mode]) | set(HELD))
        steps += [decks.Step("grid" if level in GRID[mode] else "held", mode, level, vss1) for level in levels]
        steps.append(decks.Step("vss1", mode, 1.70 if mode == "pa" else 1.80, other_vss1))
    return steps


def sample_steps(vss1):
    return ([decks.Step("sample", "pa", level, vss1) for level in READ_LEVELS]
            + [decks.Step("sample", "pb", level, vss1) for level in CAL_LEVELS])


def temperature_steps(vss1, held):
    return [decks.Step("held" if (mode, level) == held else "temp", mode, level, vss1)
            for mode in fit.MODES for level in HELD]


def steady_runs(held):
    """Each header at each calibration level, with the stepped transient's frequency there to size the run."""
    runs = []
    for mode in fit.MODES:
        for level in CAL_LEVELS:
            match = [point.freq for point in held if point.mode == mode and abs(point.level - level) < 1e-6]
            if len(match) != 1:
                raise BenchError(f"no single held point through {mode} at {level:g} V")
            runs.append((mode, level, match[0]))
    return runs


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, header, text):
    (folder / f"{name}.header.spice").write_text(header)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name}; see {log}")
    return done.stdout, log


def simulate(folder, name, header, netlist, steps, process, temp, vdd, vss1, vdd_clean):
    text, _ = decks.deck(folder / f"{name}.header.spice", netlist, steps, process, temp, vdd, vss1, vdd_clean)
    output, log = ngspice(folder, name, header, text)
    return parse_run(output, steps, log)


def simulate_steady(folder, name, header, netlist, runs, temp, vdd, vss1, vdd_clean):
    text = decks.steady_deck(folder / f"{name}.header.spice", netlist, runs, temp, vdd, vss1, vdd_clean)
    output, log = ngspice(folder, name, header, text)
    return parse_steady(output, runs, log)


def check_clean(text, where):
    if re.search(r"(?im)^\s*(error|fatal)\b|failed!|timestep too small", text):
        raise BenchError(f"ngspice reported an error in {where}")


def parse_run(text, steps, where="the run"):
    """Points of one run, with each timed window checked against its own step."""
    check_clean(text, where)
    closes = {int(number): (float(end), float(limit)) for number, end, limit in re.findall(r"(?m)^window (\d+) (\S+) (\S+)$", text)}
    points = fit.read_points(text)
    if len(points) != len(steps) or len(closes) != len(steps):
        raise BenchError(f"{where} gave {len(points)} points for {len(steps)} steps")
    for number, (point, step) in enumerate(zip(points, steps)):
        end, limit = closes[number]
        if not end < limit:
            raise BenchError(f"the window of point {number} in {where} closed at {end:g} s, after its step ended at {limit:g} s")
        if point.mode != step.mode or abs(point.level - step.level) > 1e-6:
            raise BenchError(f"point {number} in {where} is not the step asked for")
    return points


def parse_steady(text, runs, where="the steady runs"):
    """One point a steady run, in the order asked for; frequency only."""
    check_clean(text, where)
    found = re.findall(r"(?m)^steady (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text)
    if len(found) != len(runs):
        raise BenchError(f"{where} gave {len(found)} frequencies for {len(runs)} runs")
    points = []
    for number, (index, mode, level, celsius, vss1, hertz) in enumerate(found):
        try:
            values = [float(word) for word in (level, celsius, vss1, hertz)]
        except ValueError as error:
            raise BenchError(f"steady run {index} in {where} printed a non-number") from error
        if int(index) != number or mode != runs[number][0] or abs(values[0] - runs[number][1]) > 1e-6:
            raise BenchError(f"steady run {index} in {where} is not the run asked for")
        if not math.isfinite(values[3]) or values[3] <= 0:
            raise BenchError(f"steady run {index} in {where} has no ring running")
        points.append(fit.Point(mode, values[0], values[1], values[2], values[3], math.nan, math.nan, math.nan))
    return points


def stepped_error_pct(stepped, steady):
    """Largest gap between a stepped-transient point and the steady run at the same header and level."""
    worst = None
    for run in steady:
        match = [point for point in stepped if point.mode == run.mode and abs(point.level - run.level) < 1e-6
                 and abs(point.temp - run.temp) < 1e-6 and abs(point.vss1 - run.vss1) < 1e-9]
        if len(match) != 1:
            raise BenchError(f"no single stepped point matches the steady run through {run.mode} at {run.level:g} V")
        gap = abs(match[0].freq / run.freq - 1) * 100
        worst = gap if worst is None else max(worst, gap)
    if worst is None:
        raise BenchError("no steady runs to compare")
    return worst


# ------------------------------------------------------------------------------
# Logic runs
# ------------------------------------------------------------------------------

def run_logic(folder, model, arguments):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("guasm_*.sv") if path.name != "guasm_cosim.sv")
    image = folder / "model_tb.vvp"
    define = f"-DGUASM_FIT={model.verilog()}"
    compiled = subprocess.run(["iverilog", "-g2012", define, "-o", str(image), str(ROOT / "model" / "guasm_model_tb.sv"),
                               str(ROOT / "model" / "guasm_ring_model.sv"), *rtl], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=1200)
    name = "_".join(word.strip("+").replace("=", "") for word in arguments if "=" not in word or word.startswith("+droop"))
    (folder / f"logic_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not re.search(r"(?m)^done$", done.stdout):
        raise BenchError(f"the logic run {' '.join(arguments)} did not finish")
    if "calibration failed" in done.stdout:
        raise BenchError(f"calibration failed in the logic run {' '.join(arguments)}")
    return done.stdout


def _numbers(words, what):
    try:
        return [float(word) for word in words]
    except ValueError as error:
        raise BenchError(f"{what} printed a non-number: {' '.join(words)}") from error


def dc_figures(text):
    readings = [_numbers(words, "the DC run") for words in re.findall(r"(?m)^dc (\S+) (\S+)$", text)]
    if len(readings) != len(READ_LEVELS):
        raise BenchError("the DC run gave no reading at every read voltage")
    found = re.findall(r"(?m)^cal_time_us (\S+)$", text)
    if len(found) != 1:
        raise BenchError("the DC run gave no calibration time")
    return max(abs(millivolts - volts * 1e3) for volts, millivolts in readings), _numbers(found, "the DC run")[0]


def cross_error(text):
    """Largest reading error with calibration and reading at opposite ends of VSS1, both ways."""
    readings = {}
    for order, volts, millivolts in re.findall(r"(?m)^cross (\S+) (\S+) (\S+)$", text):
        key = (order, *_numbers([volts], "the VSS1 run"))
        if key in readings:
            raise BenchError(f"the VSS1 run read {volts} V twice in order {order}")
        readings[key] = _numbers([millivolts], "the VSS1 run")[0]
    wanted = [(order, volts) for order in ("0", "1") for volts in READ_LEVELS]
    if sorted(readings) != sorted(wanted):
        raise BenchError("the VSS1 run gave no reading at every read voltage both ways")
    return max(abs(readings[key] - key[1] * 1e3) for key in wanted)


def drift_figure(text):
    readings = {}
    for words in re.findall(r"(?m)^drift (\S+) (\S+) (\S+)$", text):
        volts, celsius, millivolts = _numbers(words, "the drift run")
        readings[(volts, celsius)] = millivolts
    worst = None
    for volts in READ_LEVELS:
        if any((volts, celsius) not in readings for celsius in DRIFT_TEMPS):
            raise BenchError("the drift run gave no reading at every voltage and temperature")
        for celsius in (-40.0, 105.0):
            rate = (readings[(volts, celsius)] - readings[(volts, 27.0)]) / (celsius - 27.0)
            worst = rate if worst is None or abs(rate) > abs(worst) else worst
    return worst


def droop_error(text, window):
    found = re.findall(rf"(?m)^droop {window} \S+ (\S+) (\S+)$", text)
    readings = [_numbers(words, f"the droop run at {window} cycles") for words in found]
    if len(readings) < 8:
        raise BenchError(f"the droop run at {window} cycles gave {len(readings)} readings, not 8")
    return max(abs(millivolts - to * 1e3) for to, millivolts in readings)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "VDD_CLEAN", "VSS1", "HEADER", "NETLIST")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    values["seed"] = os.environ.get("SIGNOFF_SEED", "")
    values["dir"] = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="guasm_model_")
    for name in ("vdd", "temp", "vdd_clean", "vss1"):
        values[name] = float(values[name])
    return values


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main():
    corner = environment()
    folder = Path(corner["dir"])
    header = Path(corner["header"]).read_text()
    netlist = corner["netlist"]
    process, temp, vss1 = corner["process"], corner["temp"], corner["vss1"]
    other_vss1 = 0.1 if vss1 < 0.05 else 0.0
    settings = dict(process=process, vdd=corner["vdd"], vss1=vss1, vdd_clean=corner["vdd_clean"])
    started = time.time()

    # Sampled run: only what mismatch moves
    if corner["seed"]:
        points = simulate(folder, "sample", header, netlist, sample_steps(vss1), temp=temp, **settings)
        spice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice_wall = time.time() - started
        model = fit.fit(points, R_SOURCE, temp, vss1)
        dc, _ = dc_figures(run_logic(folder, model, ["+dc", f"+idle={corner['vdd']}", f"+temp={temp}", f"+vss1={vss1}"]))
        figure("dc_error_mv", dc)
        figure("header_offset_mv", model.header_offset_mv())
        figure("fit_residual_pct", fit.error_pct(model, points))
        figure("spice_cpu_s", spice_cpu)
        figure("spice_wall_s", spice_wall)
        figure("run_wall_s", time.time() - started)
        return

    # Nominal run: fit grid, held-out and VSS1 points at the corner
    steps = nominal_steps(vss1, other_vss1)
    points = simulate(folder, "nominal", header, netlist, steps, temp=temp, **settings)
    grid = [point for point, step in zip(points, steps) if step.role == "grid"]
    held = [point for point, step in zip(points, steps) if step.role == "held"]
    shifted = [point for point, step in zip(points, steps) if step.role == "vss1"]

    # Both headers at every calibration and read voltage at the other temperatures
    others = [value for value in DRIFT_TEMPS if value != temp]
    if len(others) != len(TEMP_HELD):
        raise BenchError(f"the corner's {temp:g} C is none of {', '.join(f'{value:g}' for value in DRIFT_TEMPS)} C")
    warm, warm_held = [], []
    for celsius, kept_out in zip(others, TEMP_HELD):
        steps = temperature_steps(vss1, kept_out)
        found = simulate(folder, f"temp_{celsius:g}", decks.header_at(header, celsius), netlist, steps, temp=celsius, **settings)
        warm += [point for point, step in zip(found, steps) if step.role == "temp"]
        warm_held += [point for point, step in zip(found, steps) if step.role == "held"]

    # Steady runs, one a header and calibration level, for model_agreement
    steady = simulate_steady(folder, "steady", header, netlist, steady_runs(held), temp=temp, vdd=corner["vdd"],
                             vss1=vss1, vdd_clean=corner["vdd_clean"])
    spice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice_wall = time.time() - started

    model = fit.fit(grid, R_SOURCE, temp, vss1, temperature_points=warm, vss1_points=shifted)
    (folder / "fit.txt").write_text(model.verilog() + "\n")

    # Logic against the model
    common = [f"+idle={corner['vdd']}", f"+temp={temp}", f"+vss1={vss1}", f"+other_vss1={other_vss1}"]
    text = run_logic(folder, model, ["+dc", "+cross", "+drift", *common])
    dc, cal_time = dc_figures(text)
    start, end = DROOP.get(corner["corner"], (corner["vdd"], corner["vdd"] - 0.1))
    droop = droop_error(run_logic(folder, model, ["+droop=50", f"+from={start}", f"+to={end}", *common]), 50)
    droop250 = droop_error(run_logic(folder, model, ["+droop=25", f"+from={start}", f"+to={end}", *common]), 25)

    figure("dc_error_mv", dc)
    figure("droop_error_mv", droop)
    figure("droop250_error_mv", droop250)
    figure("cal_time_us", cal_time)
    figure("freq_error_pct", fit.error_pct(model, steady))
    figure("shape_error_pct", fit.error_pct(model, held))
    figure("fit_residual_pct", fit.error_pct(model, grid))
    figure("stepped_error_pct", stepped_error_pct(held, steady))
    figure("temp_shape_error_pct", fit.error_pct(model, warm_held))
    figure("temp_residual_pct", fit.error_pct(model, warm))
    figure("drift_mv_per_c", drift_figure(text))
    figure("vss1_cross_mv", cross_error(text))
    figure("header_offset_mv", model.header_offset_mv())
    figure("start_pa_ns", model.t_start_a * 1e9)
    figure("start_pb_ns", model.t_start_b * 1e9)
    figure("spice_cpu_s", spice_cpu)
    figure("spice_wall_s", spice_wall)
    figure("run_wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
