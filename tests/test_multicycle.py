# ------------------------------------------------------------------------------
# test_multicycle.py: RTL checks of the multicycle paths, planted bugs caught
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "multicycle"

# Planted bug and the bench check that must catch it
CHECKS = {
    "divider_operands": "divider operands hold still",
    "lane_words":       "merged lane words hold still",
    "slopes":           "slopes hold still",
}


def run_bench(folder):
    """Check results of the RTL bench's multicycle run on the copy in folder."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    sources = sorted(str(path) for path in (folder / "rtl").glob("guasm_*.sv"))
    image = folder / "guasm_rtl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(folder / "tb" / "guasm_rtl_tb.sv"), *sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image), "+multicycle_only"], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^ *(ALL PASS|FAILED): \d+ failures$", done.stdout), done.stdout[-2000:]
    return dict((name, word) for word, name in re.findall(r"(?m)^(PASS|FAIL)  (.*)$", done.stdout))


def copy_design(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "tb", folder / "tb")


def test_every_planted_bug_has_a_patch():
    assert sorted(path.stem for path in CASES.glob("*.patch")) == sorted(CHECKS)


def test_design_passes_multicycle_checks(tmp_path):
    copy_design(tmp_path)
    results = run_bench(tmp_path)
    for check in CHECKS.values():
        assert results.get(check) == "PASS", (check, results)


@pytest.mark.parametrize("bug", sorted(CHECKS))
def test_planted_bug_caught(tmp_path, bug):
    copy_design(tmp_path)
    subprocess.run(["git", "apply", str(CASES / f"{bug}.patch")], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    results = run_bench(tmp_path)
    assert results.get(CHECKS[bug]) == "FAIL", (bug, results)
