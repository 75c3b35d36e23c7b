# ------------------------------------------------------------------------------
# test_model_fit.py: ring model fit and model bench parsing
# ------------------------------------------------------------------------------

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

KNOWN = fit.Model(f0_a=400e6, a1_a=1.30, a2_a=-0.12, a3_a=-0.15, a4_a=0.08,
                  f0_b=399e6, a1_b=1.32, a2_b=-0.10, a3_b=-0.17, a4_b=0.05,
                  vtp=0.56, rho_a=100.0, rho_b=120.0, i0=110e-6, i1=1.9, i2=0.8, r_source=5.0, t_fit=27.0)


def points_of(model, levels, temp=27.0, vss1=0.0):
    made = []
    for mode in fit.MODES:
        for level in levels:
            pin = float(model.pin(mode, level))
            made.append(fit.Point(mode, level, temp, vss1, float(model.frequency(mode, level, temp, vss1)),
                                  float(model.ring_volts(mode, level)), pin, float(model.current(pin))))
    return made


def line(point, index=0):
    return (f"point {index} {point.mode} {point.level} {point.temp} {point.vss1} {point.freq} "
            f"{point.rail} {point.pin} {point.current} nan")


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_ring():
    model = fit.fit(points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02)), 5.0, 27.0, 0.0)
    assert model.f0_a == pytest.approx(KNOWN.f0_a, rel=1e-6)
    assert model.f0_b == pytest.approx(KNOWN.f0_b, rel=1e-6)
    assert model.a1_a == pytest.approx(KNOWN.a1_a, rel=1e-5)
    assert model.a4_b == pytest.approx(KNOWN.a4_b, rel=1e-3)
    assert model.rho_a == pytest.approx(100.0, rel=1e-4)
    assert model.rho_b == pytest.approx(120.0, rel=1e-4)
    assert model.vtp == pytest.approx(0.56, abs=1e-5)
    assert fit.error_pct(model, points_of(KNOWN, (1.62, 1.65, 1.98))) < 1e-6


def test_header_offset_sign_and_size():
    # PB with 20% more resistance drops more, so PA reads high against PB
    current = float(KNOWN.current(1.80))
    expected = current * 20.0 / (1.80 - 0.56) * 1e3
    assert KNOWN.header_offset_mv() == pytest.approx(expected, rel=1e-9)
    assert expected > 0.3
    swapped = fit.Model(**{**KNOWN.__dict__, "rho_a": 120.0, "rho_b": 100.0})
    assert swapped.header_offset_mv() == pytest.approx(-expected, rel=1e-9)


def test_source_drop_only_on_pb():
    assert float(KNOWN.pin("pa", 1.80)) == 1.80
    assert float(KNOWN.pin("pb", 1.80)) == pytest.approx(1.80 - 5.0 * float(KNOWN.current(1.80)))


WARM = {"k10": -2e-4, "k11": -4e-3, "k12": 3e-3, "k13": -2e-3, "k14": 4e-3,
        "k20": 1e-6, "k21": 9e-6, "k22": -8e-6, "k23": 5e-6, "k24": -6e-6}
READS = (1.62, 1.65, 1.70, 1.80, 1.90, 1.95, 1.98)


def test_temperature_terms_recovered_on_both_headers():
    warm = fit.Model(**{**KNOWN.__dict__, **WARM})
    points = points_of(warm, READS, temp=105.0) + points_of(warm, READS, temp=-40.0)
    model = fit.fit(points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02)), 5.0, 27.0, 0.0, temperature_points=points)
    for name, value in WARM.items():
        assert getattr(model, name) == pytest.approx(value, rel=1e-4), name
    for mode in fit.MODES:
        assert float(model.frequency(mode, 1.70, 105.0)) == pytest.approx(float(warm.frequency(mode, 1.70, 105.0)), rel=1e-8)
        assert float(model.frequency(mode, 1.80, 60.0)) == pytest.approx(float(warm.frequency(mode, 1.80, 60.0)), rel=1e-8)


def test_temperature_terms_scale_with_tau():
    # 1% faster at 37 C and 4% at 47 C: 1e-3 per degree plus 5e-5 per degree squared
    model = fit.Model(**{**KNOWN.__dict__, "k10": 5e-4, "k20": 5e-5})
    assert float(model.frequency("pa", 1.80, 37.0) / model.frequency("pa", 1.80)) == pytest.approx(1.01, rel=1e-12)
    assert float(model.frequency("pb", 1.80, 47.0) / model.frequency("pb", 1.80)) == pytest.approx(1.03, rel=1e-12)
    assert float(model.frequency("pa", 1.80, 17.0) / model.frequency("pa", 1.80)) == pytest.approx(1.0, rel=1e-12)


def test_temperature_terms_need_both_headers_and_two_temperatures():
    warm = fit.Model(**{**KNOWN.__dict__, **WARM})
    grid = points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02))
    pa_only = [item for item in points_of(warm, READS, temp=105.0) + points_of(warm, READS, temp=-40.0) if item.mode == "pa"]
    with pytest.raises(fit.FitError):
        fit.fit(grid, 5.0, 27.0, 0.0, temperature_points=pa_only)
    with pytest.raises(fit.FitError):
        fit.fit(grid, 5.0, 27.0, 0.0, temperature_points=points_of(warm, READS, temp=105.0))


def test_start_time_of_each_header():
    made = points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02))
    made[0] = fit.Point(**{**made[0].__dict__, "start": 1.5e-9})
    made[6] = fit.Point(**{**made[6].__dict__, "start": 4.7e-9})
    assert (made[0].mode, made[6].mode) == ("pa", "pb")
    model = fit.fit(made, 5.0, 27.0, 0.0)
    assert model.t_start_a == pytest.approx(1.5e-9)
    assert model.t_start_b == pytest.approx(4.7e-9)


def test_vss1_term_per_header():
    shifted = fit.Model(**{**KNOWN.__dict__, "s_a": 2e-3, "s_b": -1e-3})
    points = [point for point in points_of(shifted, (1.70, 1.80), vss1=0.1)]
    model = fit.fit(points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02)), 5.0, 27.0, 0.0, vss1_points=points)
    assert model.s_a == pytest.approx(2e-3, rel=1e-4)
    assert model.s_b == pytest.approx(-1e-3, rel=1e-4)


def test_error_pct_takes_the_worst_either_order():
    points = points_of(KNOWN, (1.62, 1.98))
    low = fit.Point(**{**points[0].__dict__, "freq": points[0].freq * 1.001})
    high = fit.Point(**{**points[1].__dict__, "freq": points[1].freq * 0.998})
    assert fit.error_pct(KNOWN, [low, high]) == pytest.approx(0.2004, rel=1e-3)
    assert fit.error_pct(KNOWN, [high, low]) == pytest.approx(0.2004, rel=1e-3)


def test_few_points_give_a_curve_through_each():
    made = points_of(KNOWN, (1.62, 1.80, 1.98))
    model = fit.fit(made, 5.0, 27.0, 0.0)
    assert fit.error_pct(model, made) < 1e-9
    assert model.a3_a == 0.0 and model.a4_b == 0.0


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.fit(points_of(KNOWN, (1.60,)), 5.0, 27.0, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit([point for point in points_of(KNOWN, (1.6, 1.7, 1.8, 1.9)) if point.mode == "pa"], 5.0, 27.0, 0.0)


def test_points_off_the_fit_temperature_fail():
    with pytest.raises(fit.FitError):
        fit.fit(points_of(KNOWN, (1.58, 1.67, 1.74, 1.84, 1.92, 2.02), temp=105.0), 5.0, 27.0, 0.0)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def test_read_points_round_trip():
    made = points_of(KNOWN, (1.62, 1.98))
    read = fit.read_points("\n".join(line(point, index) for index, point in enumerate(made)))
    assert [(point.mode, point.level) for point in read] == [(point.mode, point.level) for point in made]
    assert read[1].freq == pytest.approx(made[1].freq)


@pytest.mark.parametrize("text", [
    "",
    "no points here\n",
    "point 0 pa 1.62 27 0 3.0E+08 1.61 1.62\n",
    "point 0 pa 1.62 27 0 nan 1.61 1.62 7e-05 nan\n",
    "point 0 pc 1.62 27 0 3.0E+08 1.61 1.62 7e-05 nan\n",
    "point 0 pa 1.62 27 0 3.0E+08 1.61 1.62 garbled nan\n",
    "point 0 pa 1.62 27 0 -3.0E+08 1.61 1.62 7e-05 nan\n",
])
def test_missing_or_garbled_runs_fail(text):
    with pytest.raises(fit.FitError):
        fit.read_points(text)


def test_parse_run_checks_each_window():
    steps = [decks.Step("grid", "pa", 1.62, 0.0), decks.Step("grid", "pb", 1.80, 0.0)]
    made = points_of(KNOWN, (1.62, 1.80))
    body = [line(made[0], 0), line(made[3], 1)]
    good = "\n".join(["window 0 1.0e-08 2.0e-08", body[0], "window 1 3.0e-08 4.0e-08", body[1]])
    assert len(bench.parse_run(good, steps)) == 2
    late = good.replace("window 1 3.0e-08 4.0e-08", "window 1 4.1e-08 4.0e-08")
    with pytest.raises(bench.BenchError):
        bench.parse_run(late, steps)
    with pytest.raises(bench.BenchError):
        bench.parse_run("\n".join(["window 0 1.0e-08 2.0e-08", body[0]]), steps)
    with pytest.raises(bench.BenchError):
        bench.parse_run(good + "\nError: measure t2_1 failed", steps)


def test_header_needs_a_temperature_line():
    assert ".temp 105" in decks.header_at(".temp -40\n.param vdd=1.62\n", 105.0)
    with pytest.raises(ValueError):
        decks.header_at(".param vdd=1.62\n", 105.0)


# ------------------------------------------------------------------------------
# Logic-run figures
# ------------------------------------------------------------------------------

def test_dc_figures_known_answer():
    text = "cal_time_us 26.5000\ndc 1.650 1650.3750\ndc 1.700 1697.0000\ndc 1.900 1901.2500\ndc 1.950 1950.0000\ndone\n"
    error, microseconds = bench.dc_figures(text)
    assert error == pytest.approx(3.0)
    assert microseconds == pytest.approx(26.5)
    with pytest.raises(bench.BenchError):
        bench.dc_figures(text.replace("dc 1.900 1901.2500\n", ""))
    with pytest.raises(bench.BenchError):
        bench.dc_figures(text.replace("cal_time_us 26.5000\n", ""))


def test_drift_takes_the_larger_rate_either_order():
    rows = []
    for volts in bench.READ_LEVELS:
        base = volts * 1e3
        rows += [f"drift {volts:.3f} 27 {base:.4f}", f"drift {volts:.3f} -40 {base + 13.4:.4f}",
                 f"drift {volts:.3f} 105 {base - 7.8:.4f}"]
    # -40 C: 13.4 mV over -67 C is -0.2 mV/C; 105 C: -7.8 mV over 78 C is -0.1 mV/C
    assert bench.drift_figure("\n".join(rows)) == pytest.approx(-0.2)
    swapped = [row.replace(" -40 ", " x ").replace(" 105 ", " -40 ").replace(" x ", " 105 ") for row in rows]
    assert abs(bench.drift_figure("\n".join(swapped))) == pytest.approx(13.4 / 78)
    with pytest.raises(bench.BenchError):
        bench.drift_figure("\n".join(rows[:-1]))


def test_droop_error_takes_the_worst_phase():
    rows = [f"droop 50 {slot / 8:.3f} 1.700 {1700 + delta:.4f}" for slot, delta in enumerate((1, -2, 9, 0, -12.5, 3, 0, 1))]
    assert bench.droop_error("\n".join(rows), 50) == pytest.approx(12.5)
    assert bench.droop_error("\n".join(reversed(rows)), 50) == pytest.approx(12.5)
    with pytest.raises(bench.BenchError):
        bench.droop_error("\n".join(rows[:5]), 50)


# ------------------------------------------------------------------------------
# The Verilog model against its numpy twin
# ------------------------------------------------------------------------------

TWIN_BENCH = """
`timescale 1ps/1fs
module twin;
  real vdd1 = 1.70, vcal_level = 1.90, vss1 = 0.1, temp = 90.0;
  logic sel_vdd1 = 0, sel_cal = 0, ring_en = 0;
  wire ring_clk;
  realtime first;
  realtime powered;
  guasm_ring_model `GUASM_FIT ring (.*);
  initial begin
    #1000 sel_vdd1 = 1; ring_en = 1; powered = $realtime;
    @(posedge ring_clk); $display("start_pa %.6e", ($realtime - powered) * 1e-12);
    repeat (5) @(posedge ring_clk); first = $realtime;
    repeat (100) @(posedge ring_clk);
    $display("pa %.9e", 100.0e12 / ($realtime - first));
    ring_en = 0; sel_vdd1 = 0; #5000 sel_cal = 1; ring_en = 1; powered = $realtime;
    @(posedge ring_clk); $display("start_pb %.6e", ($realtime - powered) * 1e-12);
    repeat (5) @(posedge ring_clk); first = $realtime;
    repeat (100) @(posedge ring_clk);
    $display("pb %.9e", 100.0e12 / ($realtime - first));
    $finish;
  end
endmodule
"""


def test_verilog_model_matches_its_twin(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    model = fit.Model(**{**KNOWN.__dict__, **WARM, "s_a": 2e-3, "s_b": -1e-3, "t_start_a": 1.5e-9, "t_start_b": 4.7e-9})
    (tmp_path / "twin.sv").write_text(TWIN_BENCH)
    image = tmp_path / "twin.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DGUASM_FIT={model.verilog()}", "-o", str(image), str(tmp_path / "twin.sv"),
                    str(ROOT / "model" / "guasm_ring_model.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    measured = dict(line.split() for line in done.stdout.splitlines() if line.split()[0] in ("pa", "pb", "start_pa", "start_pb"))
    assert float(measured["pa"]) == pytest.approx(float(model.frequency("pa", 1.70, 90.0, 0.1)), rel=2e-6)
    assert float(measured["pb"]) == pytest.approx(float(model.frequency("pb", 1.90, 90.0, 0.1)), rel=2e-6)
    assert float(measured["start_pa"]) == pytest.approx(1.5e-9, abs=2e-12)
    assert float(measured["start_pb"]) == pytest.approx(4.7e-9, abs=2e-12)


def test_hold_follows_the_ring_table():
    start, rise = decks.RING["tt"][27.0]
    assert decks.lowest_hz("tt", 27.0, 1.58) == pytest.approx(decks.MARGIN * start * 1e6)
    assert decks.lowest_hz("tt", 27.0, 2.02) == pytest.approx(decks.MARGIN * start * 1e6 * (1 + decks.RISE_MARGIN * rise * 0.44))
    middle = decks.lowest_hz("ss", (27.0 + 105.0) / 2, 1.58)
    assert middle == pytest.approx(decks.MARGIN * (228.6 + 262.2) / 2 * 1e6)
    assert decks.lowest_hz("ff", 150.0, 1.80) == decks.lowest_hz("ff", 105.0, 1.80)
    assert decks.hold_time("ss", -40.0, 1.58) > decks.hold_time("ff", 105.0, 1.58)
