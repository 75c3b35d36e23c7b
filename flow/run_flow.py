#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py: the kit's stock OpenROAD flow on guasm_logic, and its figures
# ------------------------------------------------------------------------------
# Runs OpenROAD-flow-scripts ($FLOW_HOME) with flow/config.mk in its own work
# folder, then times the routed design in each library alone with
# flow/guasm_timing.tcl, on parasitics extracted with the kit's maximum rules
# for the slow library and its minimum rules for the fast ones. It prints
#
#   setup_slack_slow_ns  hold_slack_slow_ns  setup_slack_fast_ns
#   hold_slack_fast_ns   route_violations    gray_skew_ns
#
# and the flip-flops of the synthesised netlist (flops_after_synthesis),
# and the figures of each library. A setup figure is the worse of the worst
# setup slack and the worst pulse width or period slack. The fast figures
# are the worse of the two fast libraries. The Gray skew is the latest late
# arrival less the earliest early arrival over the 16 gray_meta D pins and
# both edges, in the library where it is largest. A net or pin left over
# the kit's antenna ratio after the flow's last repair fails the run.
# Anything that fails or can't be read ends the run with no figure printed.

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib"
RCX_RULES = "libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Library, its Liberty file and its extraction rules. ff_n40C_1v76 lies
# inside the clean domain's 1.71 to 1.89 V. ff_n40C_1v95 lies above it and
# is kept, because no fast library lies between the two, so it bounds the
# hold time of a fast die at 1.89 V.
LIBRARIES = {
    "slow":      ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "max"),
    "fast":      ("sky130_fd_sc_hd__ff_n40C_1v76.lib", "min"),
    "fast_high": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
CORNERS = {"slow": ("slow",), "fast": ("fast", "fast_high")}
GRAY_BITS = 16
# The flow took 12 to 21 minutes on 3 threads in CI runs on 8 cores, the
# longer while the mismatch runs shared the cores.
FLOW_TIMEOUT_S = 3000
# The flow runs one thread for each core that this process may use, up to 8.
# Its figures were the same on 3 and on 8 threads (flow bench runs of
# 2026-12-25 on one configuration). Idle threads sleep rather than spin, so
# that a flow sharing its cores with other benches does not slow them.
MAX_THREADS = 8
TIMING_TIMEOUT_S = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report that is missing, garbled or out of place."""


class FlowError(Exception):
    """A flow step that failed."""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def sections(text):
    """Split guasm_timing.tcl's output at its '### name' headings."""
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.match(r"^### (.+?)\s*$", line)
        if heading:
            name = heading.group(1)
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{word}' is not a finite number")
    return value


def worst_slack(found, name, side):
    if name not in found:
        raise ReportError(f"no {name} section in the timing report")
    values = []
    for line in found[name]:
        words = line.split()
        if words[:3] == ["worst", "slack", side]:
            if len(words) != 4:
                raise ReportError(f"{name}: garbled line '{line}'")
            values.append(finite(words[3], name))
    if len(values) != 1:
        raise ReportError(f"{name}: {len(values)} worst slack lines, one expected")
    return values[0]


def pulse_width_slack(found):
    if "pulse_width" not in found:
        raise ReportError("no pulse width section in the timing report")
    slacks = []
    for line in found["pulse_width"]:
        check = re.search(rf"({NUMBER}|\S+)\s+\((MET|VIOLATED)\)\s*$", line)
        if check:
            slacks.append(finite(check.group(1), "pulse width"))
    if not slacks:
        raise ReportError("no pulse width check in the timing report")
    return min(slacks)


def gray_skew(found):
    """Latest late arrival less earliest early arrival, every bit and edge."""
    if "gray_arrival" not in found:
        raise ReportError("no gray_arrival section in the timing report")
    arrivals = {}
    for line in found["gray_arrival"]:
        if not line.strip():
            continue
        match = re.match(rf"^count_window\.gray_meta\[(\d+)\]\S*/D((?:\s+{NUMBER}){{4}})\s*$", line)
        if not match:
            raise ReportError(f"gray_arrival: garbled line '{line}'")
        bit = int(match.group(1))
        if bit in arrivals:
            raise ReportError(f"gray_arrival: bit {bit} twice")
        late_rise, late_fall, early_rise, early_fall = (
            finite(word, "gray_arrival") for word in match.group(2).split())
        if early_rise > late_rise or early_fall > late_fall:
            raise ReportError(f"gray_arrival: bit {bit} has an early arrival after its late one")
        arrivals[bit] = (late_rise, late_fall, early_rise, early_fall)
    if sorted(arrivals) != list(range(GRAY_BITS)):
        raise ReportError(f"gray_arrival: {len(arrivals)} bits, {GRAY_BITS} expected")
    latest = max(max(times[:2]) for times in arrivals.values())
    earliest = min(min(times[2:]) for times in arrivals.values())
    return latest - earliest


def parse_timing_report(text, library):
    """Figures of one library's report: setup, hold, pulse width and Gray skew (ns)."""
    found = sections(text)
    heading = f"library {library}"
    if heading not in found:
        named = [name for name in found if name.startswith("library ")]
        raise ReportError(f"report of {named or 'no library'}, library {library} expected")
    rules = f"parasitics {Path(RCX_RULES.format(LIBRARIES[library][1])).name}"
    if rules not in found:
        named = [name for name in found if name.startswith("parasitics ")]
        raise ReportError(f"{library} library timed with {named or 'no parasitics'}, {rules} expected")
    return {
        "setup_slack_ns": worst_slack(found, "setup", "max"),
        "hold_slack_ns": worst_slack(found, "hold", "min"),
        "pulse_width_slack_ns": pulse_width_slack(found),
        "gray_skew_ns": gray_skew(found),
    }


def parse_route_metrics(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics: {key} is {value!r}, not a count")
    return value


def antenna_violations(text):
    """Nets and pins over the antenna ratio after the last repair, from the
    detailed router's metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins"):
        if not isinstance(metrics, dict) or key not in metrics:
            raise ReportError(f"route metrics have no {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: {key} is {value!r}, not a count")
        total += value
    return total


def flop_count(text):
    """Flip-flops and latches in the synthesised netlist, from Yosys's stat.

    A netlist that keeps a module lists each module's own cells and then the
    whole design's under "design hierarchy", which is the one counted.
    """
    modules = re.findall(r"^=== (.+) ===$", text, re.MULTILINE)
    if "design hierarchy" in modules:
        text = text[text.index("=== design hierarchy ==="):]
    elif len(modules) > 1:
        raise ReportError("synthesis statistics list several modules but no design hierarchy")
    cells = re.search(rf"^\s*(\d+)\s+{NUMBER}\s+cells\s*$", text, re.MULTILINE)
    if not cells:
        raise ReportError("synthesis statistics have no cell total")
    flops = 0
    kinds = 0
    for line in text[cells.end():].lstrip("\n").splitlines():
        # The kept modules are listed after the cells, which include theirs
        if not line.strip() or re.match(rf"^\s*\d+\s+{NUMBER}\s+submodules\s*$", line):
            break
        row = re.match(rf"^\s*(\d+)\s+{NUMBER}\s+(sky130_fd_sc_hd__\w+)\s*$", line)
        if not row:
            raise ReportError(f"synthesis statistics: garbled cell line '{line}'")
        if re.match(r"sky130_fd_sc_hd__(df|edf|sdf|dl)", row.group(2)):
            flops += int(row.group(1))
            kinds += 1
    if kinds == 0:
        raise ReportError("synthesis statistics list no flip-flop")
    return flops


def setup_slack(report):
    return min(report["setup_slack_ns"], report["pulse_width_slack_ns"])


def hold_slack(report):
    return report["hold_slack_ns"]


def figures(reports, violations):
    """The bench's figures in print order, and the library that sets each."""
    values = {}
    sources = {}
    for corner, libraries in CORNERS.items():
        for kind, slack in (("setup", setup_slack), ("hold", hold_slack)):
            name = f"{kind}_slack_{corner}_ns"
            sources[name] = min(libraries, key=lambda library: slack(reports[library]))
            values[name] = slack(reports[sources[name]])
    values["route_violations"] = violations
    sources["gray_skew_ns"] = max(LIBRARIES, key=lambda library: reports[library]["gray_skew_ns"])
    values["gray_skew_ns"] = reports[sources["gray_skew_ns"]]["gray_skew_ns"]
    return values, sources


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, env, timeout):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                  timeout=timeout, cwd=log.parent)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
        except OSError as error:
            raise FlowError(f"{command[0]} can't run: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited {done.returncode}, see {log}")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="guasm_flow_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")

    orfs = work / "orfs"
    env = os.environ | {"WORK_HOME": str(orfs), "PDK_ROOT": str(pdk_root), "FLOW_HOME": str(flow_home),
                        "NUM_CORES": str(threads()), "OMP_WAIT_POLICY": "PASSIVE"}
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={orfs}", "finish"], work / "flow.log", env, FLOW_TIMEOUT_S)

    base = "sky130hd/guasm_logic/base"
    results = orfs / "results" / base
    logs = orfs / "logs" / base
    synth_stat = orfs / "reports" / base / "synth_stat.txt"
    for needed in (results / "6_final.odb", logs / "5_2_route.json", synth_stat):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")

    reports = {}
    for library, (liberty, rules) in LIBRARIES.items():
        log = work / f"timing_{library}.rpt"
        timing_env = env | {
            "GUASM_LIBRARY": library,
            "GUASM_LIBERTY": str(pdk_root / "sky130A" / LIBERTY / liberty),
            "GUASM_RCX_RULES": str(pdk_root / "sky130A" / RCX_RULES.format(rules)),
            "GUASM_ODB": str(results / "6_final.odb"),
            "GUASM_SPEF": str(work / f"{library}.spef"),
            "GUASM_SDC": str(FLOW / "guasm_logic.sdc"),
        }
        run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "guasm_timing.tcl")],
            log, timing_env, TIMING_TIMEOUT_S)
        reports[library] = parse_timing_report(log.read_text(), library)

    route_metrics = (logs / "5_2_route.json").read_text()
    violations = parse_route_metrics(route_metrics)
    antennas = antenna_violations(route_metrics)
    if antennas:
        raise FlowError(f"the routed logic keeps {antennas} antenna violations, "
                        f"see {orfs / 'reports' / base / 'drt_antennas.log'}")
    values, sources = figures(reports, violations)
    area = cell_area(logs / "6_report.json")
    flops = flop_count(synth_stat.read_text())

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for name, library in sources.items():
        print(f"{name.removesuffix('_ns')}_library = {library}")
    for library, report in reports.items():
        for name, value in report.items():
            print(f"{library}_{name} = {value:.4f}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"flops_after_synthesis = {flops}")


def threads():
    return max(1, min(MAX_THREADS, len(os.sched_getaffinity(0))))


def cell_area(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    key = "finish__design__instance__area"
    try:
        metrics = json.loads(path.read_text())
        return finite(str(metrics[key]), key)
    except (json.JSONDecodeError, KeyError) as error:
        raise ReportError(f"{path.name}: no {key} ({error})") from None


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
