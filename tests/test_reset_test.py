# ------------------------------------------------------------------------------
# test_reset_test.py: Icarus reset test runner
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import reset_test  # noqa: E402

SCRIPT = ROOT / "tb" / "reset_test.py"
CASES = Path(__file__).resolve().parent / "cases" / "reset"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Bench report
# ------------------------------------------------------------------------------

def test_known_answer():
    total, passes, notes = reset_test.parse_report(case("good.txt"))
    assert total == 3
    assert tuple(passes) == reset_test.PASSES
    assert passes["power_up"] == (2752, 14, 2)
    assert passes["pattern"] == (2752, 14, 1)
    assert len(notes) == 3


@pytest.mark.parametrize("name, reason", [
    ("garbled.txt", "garbled count line"),
    ("missing.txt", "expected one unknown_outputs line"),
    ("early.txt", "ended before its last pass"),
    ("sum.txt", "differs from the sum"),
    ("no_reading.txt", "pass unknown_enabled gave no reading"),
])
def test_bad_report_raises(name, reason):
    with pytest.raises(reset_test.ResetTestError, match=reason):
        reset_test.parse_report(case(name))


def test_second_count_line_raises():
    text = case("good.txt").replace("unknown_outputs = 3\n", "unknown_outputs = 3\nunknown_outputs = 3\n")
    with pytest.raises(reset_test.ResetTestError, match="found 2"):
        reset_test.parse_report(text)


def test_garbled_pass_line_raises():
    text = case("good.txt").replace("14 readings, 1 unknown", "14 readings, one unknown")
    with pytest.raises(reset_test.ResetTestError, match="garbled pass line"):
        reset_test.parse_report(text)


# ------------------------------------------------------------------------------
# Deposit snapshot
# ------------------------------------------------------------------------------

def test_snapshot_known():
    assert reset_test.unknown_after_deposit(case("snapshot_good.vcd")) == []


def test_snapshot_unknown_register_named():
    assert reset_test.unknown_after_deposit(case("snapshot_unknown.vcd")) == \
        ["guasm_reset_tb.dut.sequencer.state"]


def test_snapshot_missing_raises():
    text = case("snapshot_good.vcd").replace("$dumpoff", "$comment none $end")
    with pytest.raises(reset_test.ResetTestError, match="one deposit snapshot"):
        reset_test.unknown_after_deposit(text)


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
    assert [line for line in lines if line.startswith("unknown_outputs")] == ["unknown_outputs = 0"]
    assert not [line for line in lines if line.startswith(("Error", "error:"))]
    assert (tmp_path / "reset_run.log").is_file()


@needs_icarus
def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    monkeypatch.setattr(reset_test, "BENCH", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    assert reset_test.main() != 0
    assert "unknown_outputs" not in capsys.readouterr().out
