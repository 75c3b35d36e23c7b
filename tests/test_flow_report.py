# ------------------------------------------------------------------------------
# test_flow_report.py: report parsing of the flow script
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def timing(name, library):
    return run_flow.parse_timing_report((CASES / name).read_text(), library)


# Hand values for cases/flow. The slow Gray skew is bit 15's late rise
# against the late rise of the other bits, 2.0200 - 1.4300 ns. The fast one
# is 0.5450 - 0.4400 ns. The fast pulse width check fails by 0.05 ns and is
# worse than its path setup slack, so it sets the fast setup figure.
EXPECTED = {
    "setup_slack_slow_ns": -0.1658,
    "hold_slack_slow_ns": 0.1643,
    "setup_slack_fast_ns": -0.0500,
    "hold_slack_fast_ns": 0.0858,
    "route_violations": 3,
    "gray_skew_ns": 0.5900,
}


def test_known_answer():
    reports = {name: timing(f"timing_{name}.rpt", name) for name in ("slow", "fast")}
    violations = run_flow.parse_route_metrics((CASES / "route.json").read_text())
    values, skew_library = run_flow.figures(reports, violations)
    assert list(values) == list(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=1e-9), name
    assert isinstance(values["route_violations"], int)
    assert skew_library == "slow"
    assert reports["fast"]["gray_skew_ns"] == pytest.approx(0.1050, abs=1e-9)
    assert reports["slow"]["pulse_width_slack_ns"] == pytest.approx(0.0313, abs=1e-9)


def test_wrong_library_fails():
    with pytest.raises(run_flow.ReportError, match="library"):
        timing("timing_slow.rpt", "fast")


@pytest.mark.parametrize("name, message", [
    ("timing_missing.rpt", "hold"),
    ("timing_garbled.rpt", "garbled"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(run_flow.ReportError, match=message):
        timing(name, "slow")


def test_infinite_slack_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace("worst slack max -0.1658", "worst slack max INF")
    with pytest.raises(run_flow.ReportError, match="finite|number"):
        run_flow.parse_timing_report(text, "slow")


def test_missing_gray_bit_fails():
    lines = (CASES / "timing_slow.rpt").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("count_window.gray_meta[9]"))
    with pytest.raises(run_flow.ReportError, match="16"):
        run_flow.parse_timing_report(text, "slow")


def test_missing_pulse_width_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace("0.0313 (MET)", "")
    with pytest.raises(run_flow.ReportError, match="pulse width"):
        run_flow.parse_timing_report(text, "slow")


@pytest.mark.parametrize("name, message", [
    ("route_missing.json", "drc_errors"),
    ("route_garbled.json", "JSON"),
])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(run_flow.ReportError, match=message):
        run_flow.parse_route_metrics((CASES / name).read_text())


def test_failed_run_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")],
                          capture_output=True, text=True, cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path),
                                            "FLOW_HOME": str(tmp_path / "missing")})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "flow failed" in done.stderr
