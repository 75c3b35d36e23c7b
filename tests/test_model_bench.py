# ------------------------------------------------------------------------------
# test_model_bench.py: model bench steady runs and logic-run figures
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import decks  # noqa: E402
import fit    # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"

# Runs of the steady case, each with a rough frequency to size it
RUNS = [("pa", 1.62, 3.0e8), ("pa", 1.80, 3.9e8), ("pa", 1.98, 4.8e8),
        ("pb", 1.62, 3.0e8), ("pb", 1.80, 3.9e8), ("pb", 1.98, 4.8e8)]


def case(name):
    return (CASES / name).read_text()


def point(mode, level, hertz, temp=27.0, vss1=0.0):
    return fit.Point(mode, level, temp, vss1, hertz, 1.7, level, 1e-4)


# ------------------------------------------------------------------------------
# Steady runs
# ------------------------------------------------------------------------------

def test_steady_known_answer():
    points = bench.parse_steady(case("steady_good.txt"), RUNS)
    assert [(item.mode, item.level) for item in points] == [(mode, level) for mode, level, _ in RUNS]

    # Run 1 printed its rises 5 and 21 at 15.72680 and 56.58363 ns (the earlier
    # timing over 16 rises; the parser reads only the printed frequency)
    assert points[1].freq == pytest.approx(16 / (5.658363e-08 - 1.572680e-08), rel=1e-5)
    assert points[5].freq == pytest.approx(4.8002e8, rel=1e-9)
    assert points[3].temp == 27.0 and points[3].vss1 == 0.0
    assert math.isnan(points[0].current)


@pytest.mark.parametrize("name", ["steady_missing.txt", "steady_garbled.txt", "steady_failed.txt"])
def test_steady_missing_garbled_or_failed(name):
    with pytest.raises(bench.BenchError):
        bench.parse_steady(case(name), RUNS)


def test_steady_wrong_run_fails():
    swapped = RUNS[3:] + RUNS[:3]
    with pytest.raises(bench.BenchError):
        bench.parse_steady(case("steady_good.txt"), swapped)
    with pytest.raises(bench.BenchError):
        bench.parse_steady(case("steady_good.txt"), RUNS[:5])


def test_steady_runs_take_the_held_frequency():
    held = [point(mode, level, 1e8 * (index + 1)) for index, (mode, level) in
            enumerate((mode, level) for mode in fit.MODES for level in bench.HELD)]
    runs = bench.steady_runs(held)
    assert [(mode, level) for mode, level, _ in runs] == [(mode, level) for mode in fit.MODES for level in bench.CAL_LEVELS]
    assert runs[0][2] == 1e8 and runs[2][2] == 7e8 and runs[3][2] == 8e8
    with pytest.raises(bench.BenchError):
        bench.steady_runs([item for item in held if not (item.mode == "pb" and item.level == 1.80)])


def test_steady_stop_covers_the_last_crossing():
    # Crossings 3 and 4, and 19 and 20 eight periods on; crossing 20 comes
    # 9.5 periods after the first, and the stop allows 10.5 of a ring 3%
    # slower after the enable and the start
    assert decks.steady_crossings() == (3, 4, 19, 20)
    stop = decks.steady_stop(4e8)
    assert stop == pytest.approx(0.5e-9 + 6e-9 + 10.5 / (0.97 * 4e8))
    assert decks.steady_stop(2e8) > stop


def test_steady_deck_runs_each_point_from_its_own_operating_point():
    text = decks.steady_deck(Path("h.spice"), "n.spice", RUNS[:2], 27.0, 1.8, 0.0, 1.8)
    assert text.count("\ntran 5e-12 ") == 2
    assert "reltol=0.0001" in text
    assert "alter vsense dc = 1.62" in text and "alter vsela dc = 1.8" in text
    assert "ven    en_src   0 pwl 0 0 5e-10 0 6e-10 1.8" in text
    for cross in (3, 4, 19, 20):
        assert f"when v(lvl_out)=0.9 cross={cross}\n" in text
    assert "16 / (s3_1 - s1_1 + s4_1 - s2_1)" in text


def test_steady_runs_stop_at_their_last_crossing():
    # The netlist's one measure ends each run at crossing 20, before the
    # control block's measures read it
    text = decks.steady_deck(Path("h.spice"), "n.spice", RUNS, 27.0, 1.8, 0.0, 1.8)
    netlist = text.split(".control")[0]
    assert ".options autostop" in netlist
    assert netlist.count(".meas ") == 1 and ".meas tran last_crossing when v(lvl_out)=0.9 cross=20" in netlist


def test_steady_runs_parse_beside_the_autostop_measure():
    # Autostop notes and the netlist measure's own line sit between the runs
    found = case("steady_good.txt").splitlines()
    text = []
    for line in found:
        if line.startswith("steady "):
            text += ["Note: Autostop after 3.524036e-08 s, all measurement conditions are fulfilled.",
                     "  Measurements for Transient Analysis", "last_crossing       =  3.52403e-08"]
        text.append(line)
    assert [point.freq for point in bench.parse_steady("\n".join(text), RUNS)] == \
        [point.freq for point in bench.parse_steady(case("steady_good.txt"), RUNS)]


def test_stepped_deck_starts_after_a_short_lead():
    # The first rail step comes 0.5 ns after the operating point, the first
    # header's select 0.5 ns after its edge and the enable 1 ns later; every
    # window opens the same time after its step as before
    steps = bench.sample_steps(0.0)
    text, windows = decks.deck(Path("h.spice"), "n.spice", steps, "tt", 27.0, 1.8, 0.0, 1.8)
    assert "vsense vdd1 vss1 pwl 0 1.8 5e-10 1.8 1e-09 1.65 " in text
    assert "vsela  sela_src 0 pwl 0 0 1.5e-09 0 1.6e-09 1.8 " in text
    assert "ven    en_src   0 pwl 0 0 2.5e-09 0 2.6e-09 1.8 " in text
    assert windows[0][1] == pytest.approx(2.5e-9 + decks.START)
    for (_, opens, _), (_, _, closes) in zip(windows[1:], windows):
        assert opens == pytest.approx(closes + decks.SETTLE) or opens == pytest.approx(closes + decks.GAP + 1e-9 + decks.START)


# ------------------------------------------------------------------------------
# Stepped transient against the steady runs
# ------------------------------------------------------------------------------

def test_stepped_error_takes_the_worst_either_order():
    steady = [point("pa", 1.62, 3.0e8), point("pb", 1.98, 4.8e8)]
    stepped = [point("pa", 1.62, 3.0e8 * 1.0001), point("pb", 1.98, 4.8e8 * 0.9997), point("pa", 1.70, 1e8)]
    assert bench.stepped_error_pct(stepped, steady) == pytest.approx(0.03, rel=1e-6)
    assert bench.stepped_error_pct(list(reversed(stepped)), list(reversed(steady))) == pytest.approx(0.03, rel=1e-6)


def test_stepped_error_needs_a_match():
    steady = [point("pa", 1.62, 3.0e8)]
    with pytest.raises(bench.BenchError):
        bench.stepped_error_pct([point("pb", 1.62, 3.0e8)], steady)
    with pytest.raises(bench.BenchError):
        bench.stepped_error_pct([point("pa", 1.62, 3.0e8, vss1=0.1)], steady)
    with pytest.raises(bench.BenchError):
        bench.stepped_error_pct([point("pa", 1.62, 3.0e8)], [])


# ------------------------------------------------------------------------------
# VSS1 crossing
# ------------------------------------------------------------------------------

def test_cross_error_known_answer():
    # Worst is 1.90 V read as 1896.625 mV after calibration at the other VSS1
    assert bench.cross_error(case("cross_good.txt")) == pytest.approx(3.375)


def test_cross_error_either_order():
    swapped = case("cross_good.txt").replace("cross 0", "cross x").replace("cross 1", "cross 0").replace("cross x", "cross 1")
    assert bench.cross_error(swapped) == pytest.approx(3.375)
    lines = case("cross_good.txt").splitlines()
    assert bench.cross_error("\n".join(reversed(lines))) == pytest.approx(3.375)


@pytest.mark.parametrize("name", ["cross_missing.txt", "cross_garbled.txt", "cross_repeated.txt"])
def test_cross_error_missing_garbled_or_repeated(name):
    with pytest.raises(bench.BenchError):
        bench.cross_error(case(name))


def test_garbled_logic_lines_fail():
    with pytest.raises(bench.BenchError):
        bench.dc_figures("cal_time_us 26.5\ndc 1.650 1650.x\ndc 1.700 1700\ndc 1.900 1900\ndc 1.950 1950\n")
    with pytest.raises(bench.BenchError):
        bench.droop_error("\n".join(["droop 50 0.000 1.700 17o0.0"] * 8), 50)


# ------------------------------------------------------------------------------
# Point measures in ngspice
# ------------------------------------------------------------------------------

def test_point_measures_a_known_ring(tmp_path):
    # A 300 MHz sine about 0.9 V stands for the ring; rail is the same sine,
    # so its average over whole periods is 0.9 V, and the source feeds 2 mA.
    assert shutil.which("ngspice"), "ngspice is missing"
    step = decks.Step("grid", "pa", 1.80, 0.0)
    lines = ["known ring", "vring ring 0 sin(0.9 0.9 300meg 0 0 40)", "vsense sense 0 1.7", "rload sense 0 850",
             ".control", "set num_threads=1", "tran 5p 12n", "let rail = v(ring)", "let pin_pa = v(sense)",
             *decks.point_lines(0, step, 1.37e-9, 8e-9, 27.0), "quit", ".endc", ".end"]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    points = bench.parse_run(done.stdout, [step])
    assert points[0].freq == pytest.approx(300e6, rel=2e-5)
    assert points[0].rail == pytest.approx(0.9, abs=2e-3)
    assert points[0].pin == pytest.approx(1.7, rel=1e-6)
    assert points[0].current == pytest.approx(2e-3, rel=1e-5)


def test_point_that_outlasts_its_step_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    step = decks.Step("grid", "pa", 1.80, 0.0)
    lines = ["slow ring", "vring ring 0 sin(0.9 0.9 300meg 0 0 40)", "vsense sense 0 1.7", "rload sense 0 850",
             ".control", "set num_threads=1", "tran 5p 12n", "let rail = v(ring)", "let pin_pa = v(sense)",
             *decks.point_lines(0, step, 1.37e-9, 4e-9, 27.0), "quit", ".endc", ".end"]
    (tmp_path / "slow.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "slow.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    with pytest.raises(bench.BenchError):
        bench.parse_run(done.stdout, [step])


def test_steady_lines_time_a_known_ring_and_stop_at_its_last_crossing(tmp_path):
    # A 400 MHz sine about 0.9 V stands for the level shifter's output; the
    # run stops just after crossing 20, 9.5 periods after the first at 0.625 ns
    assert shutil.which("ngspice"), "ngspice is missing"
    lines = ["known steady ring", "vout lvl_out 0 sin(0.9 0.9 400meg 0 0 90)", "rload lvl_out 0 1k",
             ".options reltol=1e-4", *decks.steady_autostop("0.9"), ".control", "set num_threads=1", "save v(lvl_out)",
             *decks.steady_lines(0, "pa", 1.80, 4e8, 27.0, 0.0, "0.9"), "print length(time)", "quit", ".endc", ".end"]
    (tmp_path / "steady.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "steady.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "Autostop after" in done.stdout
    points = bench.parse_steady(done.stdout, [("pa", 1.80, 4e8)])
    assert points[0].freq == pytest.approx(4e8, rel=2e-6)
    stopped = float(done.stdout.split("Autostop after ")[1].split()[0])
    assert 0.625e-9 + 9.5 / 4e8 < stopped < 0.625e-9 + 9.5 / 4e8 + 20e-12
