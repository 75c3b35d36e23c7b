# ------------------------------------------------------------------------------
# test_logic_bench.py: logic bench runner and its report parser
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic_bench  # noqa: E402

SCRIPT = ROOT / "tb" / "logic_bench.py"
CASES = Path(__file__).resolve().parent / "cases" / "logic"

GRAY_FAULT_FAILED = {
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
    "dead_ring_at_cal_done",
    "readings_resume_after_ring_restart",
    "ring_stall_in_window",
    "clamp_at_zero",
    "gray_one_bit_per_edge",
    "window_counts_match_ring",
    "cal_req_parked",
    "header_change_break",
    "reading_matches_formula",
}


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_run():
    failed, checks, notes = logic_bench.parse_report(case("good.txt"))
    assert failed == 0
    assert tuple(checks) == logic_bench.CHECKS
    assert all(passed and detail == "" for passed, detail in checks.values())
    assert "note  calibration took 26.325 us from reset release, counts 2395 3131 3840" in notes


def test_failed_checks_counted_and_named():
    failed, checks, _ = logic_bench.parse_report(case("gray_fault.txt"))
    assert failed == 21
    assert {name for name, (passed, _) in checks.items() if not passed} == GRAY_FAULT_FAILED
    assert checks["readings_within_8mv"] == (False, "worst error 1000.000 mV")
    assert checks["ring_stall_in_calibration"] == (True, "")


def test_one_failure():
    text = case("good.txt").replace("PASS  stuck_source\n", "FAIL  stuck_source  cal_error 0\n")
    text = text.replace("failures = 0\n", "failures = 1\n")
    failed, checks, _ = logic_bench.parse_report(text)
    assert failed == 1
    assert checks["stuck_source"] == (False, "cal_error 0")


# ------------------------------------------------------------------------------
# Reports that must raise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "without its failures line"),
    ("garbled.txt", "garbled failures line"),
    ("mismatch.txt", "says 20 but 21 checks failed"),
])
def test_bad_report_raises(name, reason):
    with pytest.raises(logic_bench.LogicBenchError, match=reason):
        logic_bench.parse_report(case(name))


@pytest.mark.parametrize("old, new, reason", [
    ("failures = 0\n", "failures = 1\n", "says 1 but 0 checks failed"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n", "found 2"),
    ("PASS  recalibrate\n", "", "missing from the report: recalibrate"),
    ("PASS  recalibrate\n", "PASS  recalibrate\nPASS  recalibrate\n", "reported twice"),
    ("PASS  recalibrate\n", "PASS  recalibrate\nPASS  recalibration\n", "not known to the runner: recalibration"),
    ("PASS  recalibrate\n", "FAIL  recalibrate\n", "garbled check line"),
    ("PASS  recalibrate\n", "PASS  recalibrate  worst 1 mV\n", "garbled check line"),
    ("PASS  recalibrate\n", "PASS recalibrate\n", "garbled check line"),
    ("failures = 0\n", "failures = 0\nPASS  extra_check\n", "after the failures line"),
    ("note  stand-in counts", "note  counts = ", "holds '='"),
])
def test_edited_report_raises(old, new, reason):
    text = case("good.txt")
    assert old in text
    with pytest.raises(logic_bench.LogicBenchError, match=reason):
        logic_bench.parse_report(text.replace(old, new, 1))


def test_empty_report_raises():
    with pytest.raises(logic_bench.LogicBenchError, match="without its failures line"):
        logic_bench.parse_report("")


# ------------------------------------------------------------------------------
# Whole runner
# ------------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                  reason="Icarus Verilog is missing")


@needs_icarus
def test_runner_on_the_rtl(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    figures = [line for line in lines if line.startswith("failures")]
    assert len(figures) == 1 and lines[-1] == figures[0]
    failed = sum(line.startswith("FAIL  ") for line in lines)
    assert figures[0] == f"failures = {failed}"
    assert not [line for line in lines if line.startswith(("Error", "error:"))]
    assert (tmp_path / "logic_run.log").is_file()


@needs_icarus
def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    assert logic_bench.main() != 0
    assert "failures" not in capsys.readouterr().out


@needs_icarus
def test_bench_that_stops_early_prints_no_figure(tmp_path, monkeypatch, capsys):
    early = tmp_path / "early_tb.sv"
    early.write_text("module early_tb; initial begin $display(\"PASS  idle_until_enable\"); "
                     "$finish(0); end endmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", early)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    assert logic_bench.main() != 0
    assert "failures" not in capsys.readouterr().out
