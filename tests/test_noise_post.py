# ------------------------------------------------------------------------------
# test_noise_post.py: noise bench post script
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_post  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
CASES = Path(__file__).resolve().parent / "cases" / "noise"

# Hand value for the figures in cases/noise/good.txt: per transition
# 1 mV / 1e10 V/s = 0.1 ps, both edges, 5 stages, so a period varies by
# 10 * (0.1 ps)^2. Over 4 us at 400 MHz (1600 periods) the window jitter is
# sqrt(1600 * 10) * 0.1 ps = 12.65 ps, the count error 400e6 * 12.65 ps =
# 5.06e-3, and the reading error 5.06e-3 / (4 us * 400 MHz/V) = 3.162 uV.
# With the slow part of 4 uV the total is sqrt(3.162^2 + 4^2) = 5.099 uV.
JITTER_MV = 3.16228e-3
EXPECTED_MV = 5.09902e-3


def printed(text, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", text).group(1))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_known_answer(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "good.txt").read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "vn_mv_rms") == pytest.approx(EXPECTED_MV, rel=1e-3)
    assert printed(done.stdout, "jitter_noise_mv_rms") == pytest.approx(JITTER_MV, rel=1e-3)


def test_slow_part_adds_in_root_sum_square(tmp_path):
    text = (CASES / "good.txt").read_text().replace("slow_noise_mv_rms = 4.000000e-03", "slow_noise_mv_rms = 8.000000e-03")
    (tmp_path / "run.log").write_text(text)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "vn_mv_rms") == pytest.approx(math.hypot(JITTER_MV, 8e-3), rel=1e-3)


def test_scales_with_noise_and_edge_rate():
    base = dict(freq_hz=4e8, dfdv_hz_per_v=4e8, slew_rise_v_per_s=1e10, slew_fall_v_per_s=-1e10, stage_noise_v=1e-3, stages=5)
    reference = noise_post.reading_noise_v(**base)
    assert noise_post.reading_noise_v(**base | {"stage_noise_v": 2e-3}) == pytest.approx(2 * reference)
    assert noise_post.reading_noise_v(**base | {"slew_rise_v_per_s": 2e10, "slew_fall_v_per_s": -2e10}) == pytest.approx(reference / 2)
    assert noise_post.reading_noise_v(**base | {"dfdv_hz_per_v": 8e8}) == pytest.approx(reference / 2)


def test_unequal_edges_in_both_orders():
    base = dict(freq_hz=4e8, dfdv_hz_per_v=4e8, stage_noise_v=1e-3, stages=5)
    one = noise_post.reading_noise_v(**base, slew_rise_v_per_s=1e10, slew_fall_v_per_s=-3e10)
    other = noise_post.reading_noise_v(**base, slew_rise_v_per_s=3e10, slew_fall_v_per_s=-1e10)
    assert one == pytest.approx(other)
    assert one == pytest.approx(noise_post.reading_noise_v(**base, slew_rise_v_per_s=1e10, slew_fall_v_per_s=-1e10) * math.sqrt(10 / 18))


def test_swapped_fall_sign_fails():
    text = (CASES / "good.txt").read_text().replace("-1e10", "1e10")
    with pytest.raises(ValueError, match="falling"):
        noise_post.read_figures(text)


def test_missing_log_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "no_slow.txt"])
def test_bad_input_fails(tmp_path, case):
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    done = run(tmp_path)
    assert done.returncode != 0
    assert "vn_mv_rms" not in done.stdout
