# ------------------------------------------------------------------------------
# test_rtl.py: logic testbench run in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("guasm_*.sv"))


def test_logic_testbench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "guasm_rtl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "guasm_rtl_tb.sv"), *SOURCES],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    checks = re.findall(r"(?m)^(PASS|FAIL)  (.*)$", done.stdout)
    failed = [name for word, name in checks if word == "FAIL"]
    assert len(checks) >= 25, done.stdout[-2000:]
    assert not failed, failed
    assert re.search(r"(?m)^ALL PASS: 0 failures$", done.stdout)
