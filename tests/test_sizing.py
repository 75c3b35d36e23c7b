# ----------------------------------------------------------------------
# test_sizing.py  Measurement code of the sizing table generator
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import make_tables as tables  # noqa: E402

SUPPLY = 1.8
KEY = "inv_w042_c20"
FIRST_EDGE = 0.5e-9
HALF_PERIOD = 2.5e-9


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

def ramp_crossing(start, stop, rising, level, supply=SUPPLY):
    """Time at which a full-swing linear ramp crosses a level."""
    fraction = level / supply
    return start + (stop - start) * (fraction if rising else 1 - fraction)


def crossing_values(key, rise_in, rise_out, fall_in, fall_out, supply=SUPPLY):
    """Crossing times of a gate whose input and output are linear ramps."""
    values = {}
    for edge, (in_ramp, in_rising), (out_ramp, out_rising) in (
            ("rise", (rise_in, False), (rise_out, True)),
            ("fall", (fall_in, True), (fall_out, False))):
        for percent in (20, 50, 80):
            level = supply * percent / 100
            values[f"{edge}_in{percent}_{key}"] = ramp_crossing(*in_ramp, in_rising, level, supply)
            values[f"{edge}_out{percent}_{key}"] = ramp_crossing(*out_ramp, out_rising, level, supply)
    values[f"rise_end_{key}"] = supply
    values[f"fall_end_{key}"] = 0.0
    return values


def printed(values):
    """Format results the way ngspice prints them in batch mode."""
    return "\n".join(f"{name}=   {value:.5e}" for name, value in values.items())


# Output rises 50 ps after the falling input and falls 30 ps after the
# rising input, with unequal slews on every edge.
RISE_IN = (1.00e-9, 1.02e-9)
RISE_OUT = (1.03e-9, 1.09e-9)
FALL_IN = (3.50e-9, 3.53e-9)
FALL_OUT = (3.525e-9, 3.565e-9)


def synthetic():
    return crossing_values(KEY, RISE_IN, RISE_OUT, FALL_IN, FALL_OUT)


def figures(values):
    return tables.edge_figures(values, KEY, SUPPLY, FIRST_EDGE, HALF_PERIOD)


# ----------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------

def test_delays_of_synthetic_ramps():
    result = figures(synthetic())
    assert result["delay_rise"] == pytest.approx(50e-12, abs=0.05e-12)
    assert result["delay_fall"] == pytest.approx(30e-12, abs=0.05e-12)
    assert result["delay_avg"] == pytest.approx(40e-12, abs=0.05e-12)


def test_slews_of_synthetic_ramps():
    result = figures(synthetic())
    assert result["slew_rise"] == pytest.approx(0.6 * 60e-12, abs=0.05e-12)
    assert result["slew_fall"] == pytest.approx(0.6 * 40e-12, abs=0.05e-12)
    assert result["input_slew_fall"] == pytest.approx(0.6 * 20e-12, abs=0.05e-12)
    assert result["input_slew_rise"] == pytest.approx(0.6 * 30e-12, abs=0.05e-12)


def test_delays_survive_printing_and_parsing():
    values = synthetic()
    parsed = tables.parse_measures(printed(values), tables.measure_names(KEY))
    result = figures(parsed)
    assert result["delay_rise"] == pytest.approx(50e-12, abs=0.05e-12)
    assert result["delay_fall"] == pytest.approx(30e-12, abs=0.05e-12)


def test_swapped_edges_are_rejected():
    values = synthetic()
    swapped = {}
    for name, value in values.items():
        edge, rest = name.split("_", 1)
        swapped[("fall" if edge == "rise" else "rise") + "_" + rest] = value
    with pytest.raises(tables.MeasureError, match="window"):
        figures(swapped)


def test_crossings_out_of_order_are_rejected():
    values = synthetic()
    values[f"rise_out20_{KEY}"], values[f"rise_out80_{KEY}"] = (
        values[f"rise_out80_{KEY}"], values[f"rise_out20_{KEY}"])
    with pytest.raises(tables.MeasureError, match="out of order"):
        figures(values)


@pytest.mark.parametrize("edge, level", [("rise", 0.5 * SUPPLY), ("fall", 0.1 * SUPPLY)])
def test_unsettled_output_is_rejected(edge, level):
    values = synthetic()
    values[f"{edge}_end_{KEY}"] = level
    with pytest.raises(tables.MeasureError, match="settled"):
        figures(values)


def test_measure_cards_pair_edges_and_levels():
    cards = "\n".join(tables.measure_lines(KEY, SUPPLY))
    assert f"rise_in50_{KEY} when v(in_{KEY})=0.9 fall=1" in cards
    assert f"rise_out80_{KEY} when v(out_{KEY})=1.44 rise=1" in cards
    assert f"fall_in20_{KEY} when v(in_{KEY})=0.36 rise=1" in cards
    assert f"fall_out50_{KEY} when v(out_{KEY})=0.9 fall=1" in cards
    assert len(tables.measure_lines(KEY, SUPPLY)) == len(tables.measure_names(KEY))


# ----------------------------------------------------------------------
# Measure parsing
# ----------------------------------------------------------------------

LOG = """\
No. of Data Rows : 2829
in_inv_w042_c20                           1.62
  Measurements for Transient Analysis
alpha=   1.23450e-10
beta                =   -2.50000e-03 targ=   1.0e-09 trig=   9.0e-10
Total analysis time (seconds) = 3.84
"""


def test_parse_reads_both_printed_forms():
    values = tables.parse_measures(LOG, ["alpha", "beta"])
    assert values == {"alpha": pytest.approx(1.2345e-10), "beta": pytest.approx(-2.5e-3)}


def test_parse_ignores_unrelated_lines():
    values = tables.parse_measures(LOG, ["alpha"])
    assert list(values) == ["alpha"]


def test_parse_missing_measure_fails():
    with pytest.raises(tables.MeasureError, match="gamma missing"):
        tables.parse_measures(LOG, ["alpha", "gamma"])


def test_parse_failed_measure_fails():
    text = LOG + ("Error: measure  gamma  when(WHEN) : out of interval\n"
                  " .meas tran gamma when v(out)=0.9 rise=1 failed!\n")
    with pytest.raises(tables.MeasureError, match="gamma failed"):
        tables.parse_measures(text, ["alpha", "gamma"])


def test_parse_failure_beats_an_older_value():
    text = ("gamma=   4.00000e-10\n"
            " .meas tran gamma when v(out)=0.9 rise=1 failed!\n")
    with pytest.raises(tables.MeasureError, match="gamma failed"):
        tables.parse_measures(text, ["gamma"])


@pytest.mark.parametrize("garbage", ["1.2.3e-9", "4.5e-1x", "nan", "inf", "failed"])
def test_parse_garbled_value_fails(garbage):
    with pytest.raises(tables.MeasureError, match="gamma"):
        tables.parse_measures(LOG + f"gamma=   {garbage}\n", ["gamma"])


def test_parse_duplicate_measure_fails():
    with pytest.raises(tables.MeasureError, match="twice"):
        tables.parse_measures(LOG + "alpha=   2.0e-10\n", ["alpha"])


# ----------------------------------------------------------------------
# gm/ID
# ----------------------------------------------------------------------

def subthreshold(slope_factor=1.3, thermal=0.025852, sign=1):
    vgs = np.linspace(0.1, 0.4, 31)
    current = 1e-9 * np.exp(vgs / (slope_factor * thermal))
    gm = current / (slope_factor * thermal)
    return vgs, sign * current, gm


def test_gm_id_of_exponential_law():
    vgs, current, gm = subthreshold()
    result = tables.gmid_figures(vgs, current, gm, gm / 50, 1e-15, 0, 0, 0, 2.0)
    assert np.allclose(result["gm_id"], 1 / (1.3 * 0.025852), rtol=1e-9)
    assert np.allclose(result["id_w"], np.abs(current) / 2.0, rtol=1e-12)
    assert np.allclose(result["gm_gds"], 50, rtol=1e-12)


def test_gm_id_of_pfet_current_is_positive():
    vgs, current, gm = subthreshold(sign=-1)
    result = tables.gmid_figures(vgs, current, gm, gm / 50, 1e-15, 0, 0, 0, 1.0)
    assert np.all(result["gm_id"] > 0)
    assert np.allclose(result["gm_id"], 1 / (1.3 * 0.025852), rtol=1e-9)


def test_transit_frequency_counts_every_gate_term():
    result = tables.gmid_figures([0.9], [1e-4], [1e-3], [1e-5],
                                 [0.5e-15], [0.25e-15], [0.2e-15], [0.05e-15], 1.0)
    assert result["cgg"][0] == pytest.approx(1e-15, rel=1e-12)
    assert result["ft"][0] == pytest.approx(1e-3 / (2 * math.pi * 1e-15), rel=1e-9)


@pytest.mark.parametrize("field", ["gm", "gds", "id"])
def test_gm_id_rejects_nonpositive_values(field):
    arguments = {"id": [1e-6, 2e-6], "gm": [1e-5, 2e-5], "gds": [1e-7, 2e-7]}
    arguments[field] = [1e-6, 0.0] if field != "gm" else [1e-5, -2e-5]
    with pytest.raises(tables.MeasureError, match=f"^{field} is not positive"):
        tables.gmid_figures([0.5, 0.6], arguments["id"], arguments["gm"],
                            arguments["gds"], [1e-15] * 2, 0, 0, 0, 1.0)


def square_law():
    vgs = np.linspace(0, 1.8, 181)
    overdrive = np.clip(vgs - 0.5, 0, None)
    current = 1e-4 * overdrive ** 2 + 1e-12
    gm = 2e-4 * overdrive + 1e-12
    return vgs, current, gm


def test_gm_check_accepts_matching_gm():
    vgs, current, gm = square_law()
    assert tables.gm_deviation(vgs, current, gm, 1.0) < 0.01
    assert tables.gm_deviation(vgs, -current, gm, 1.0) < 0.01


@pytest.mark.parametrize("factor, expected", [(2.0, 0.5), (0.5, 1.0)])
def test_gm_check_catches_a_factor_of_two(factor, expected):
    vgs, current, gm = square_law()
    deviation = tables.gm_deviation(vgs, current, factor * gm, 1.0)
    assert deviation == pytest.approx(expected, abs=0.02)
    assert deviation > tables.GMID_CHECK_TOLERANCE


# ----------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------

COLUMNS = ["n_id", "n_gm"]


def write_sweep(path, rows, header=("v-sweep", "n_id", "n_gm")):
    lines = [" ".join(header)] + [" ".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows():
    return [[f"{0.01 * index:.8e}", f"{1e-6 * (index + 1):.8e}", f"{1e-5 * (index + 1):.8e}"]
            for index in range(3)]


def test_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, good_rows())
    sweep = tables.read_sweep(path, COLUMNS, 3, 0.01)
    assert np.allclose(sweep["vgs"], [0, 0.01, 0.02])
    assert np.allclose(sweep["n_gm"], [1e-5, 2e-5, 3e-5])


def test_sweep_missing_file_fails(tmp_path):
    with pytest.raises(tables.MeasureError, match="missing"):
        tables.read_sweep(tmp_path / "absent.dat", COLUMNS, 3, 0.01)


def test_sweep_short_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, good_rows()[:2])
    with pytest.raises(tables.MeasureError, match="2 sweep points"):
        tables.read_sweep(path, COLUMNS, 3, 0.01)


def test_sweep_garbled_row_fails(tmp_path):
    rows = good_rows()
    rows[1][2] = "2.0e-5e"
    path = tmp_path / "sweep.dat"
    write_sweep(path, rows)
    with pytest.raises(tables.MeasureError, match="row 2 is garbled"):
        tables.read_sweep(path, COLUMNS, 3, 0.01)


def test_sweep_swapped_columns_fail(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, good_rows(), header=("v-sweep", "n_gm", "n_id"))
    with pytest.raises(tables.MeasureError, match="columns"):
        tables.read_sweep(path, COLUMNS, 3, 0.01)


def test_sweep_wrong_grid_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, good_rows())
    with pytest.raises(tables.MeasureError, match="grid"):
        tables.read_sweep(path, COLUMNS, 3, 0.02)


# ----------------------------------------------------------------------
# Extremes, templates and the command line
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_extremes_in_any_order(order):
    rows = [{"name": "slow", "delay": 3e-10}, {"name": "fast", "delay": 1e-10},
            {"name": "typical", "delay": 2e-10}]
    largest, smallest = tables.extremes([rows[index] for index in order], "delay")
    assert (largest["name"], smallest["name"]) == ("slow", "fast")


def test_extremes_of_nothing_fails():
    with pytest.raises(ValueError):
        tables.extremes([], "delay")


def test_template_fill(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nvdd vdd 0 {{supply}}\n.end\n")
    text = tables.fill_template(template, {"supply": 1.8}, "* generated")
    assert text == "* generated\nvdd vdd 0 1.8\n.end\n"
    with pytest.raises(KeyError):
        tables.fill_template(template, {"supply": 1.8, "temp": 27}, "* generated")
    with pytest.raises(KeyError):
        tables.fill_template(template, {}, "* generated")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        tables.models_path(tmp_path, "nokit")


def test_silent_simulator_makes_the_run_fail(tmp_path, capsys):
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text("* stand-in library\n")
    simulator = tmp_path / "silent"
    simulator.write_text("#!/bin/sh\nexit 0\n")
    simulator.chmod(0o755)
    table_folder = tmp_path / "tables"
    status = tables.main(["--build", str(tmp_path / "build"), "--tables", str(table_folder),
                          "--ngspice", str(simulator), "--pdk-root", str(tmp_path / "pdk"),
                          "--jobs", "2"])
    assert status == 1
    errors = capsys.readouterr().err
    assert "sweep data missing" in errors
    assert "rise_in80_inv_w042_c05 missing" in errors
    assert not list(table_folder.glob("*.csv"))


def fake_simulator(folder, script):
    path = folder / "simulator"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


def test_operating_point_fallback_is_a_fault(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    simulator = fake_simulator(tmp_path, "echo 'Note: Transient op started'\nexit 0\n")
    text, problems = tables.run_deck(simulator, deck)
    assert "Transient op started" in text
    assert problems == ["log reports 'Transient op started'"]


def test_simulator_exit_status_is_a_fault(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    _, problems = tables.run_deck(fake_simulator(tmp_path, "exit 3\n"), deck)
    assert problems == ["ngspice exited with 3"]


def test_absent_simulator_is_a_fault(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    _, problems = tables.run_deck(str(tmp_path / "absent"), deck)
    assert len(problems) == 1 and problems[0].startswith("cannot start")
