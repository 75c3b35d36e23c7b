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
LIBRARIES = ("slow", "fast", "fast_high")


def text(library):
    return (CASES / f"timing_{library}.rpt").read_text()


def timing(name, library):
    return run_flow.parse_timing_report((CASES / name).read_text(), library)


def reports(**texts):
    return {library: run_flow.parse_timing_report(texts.get(library, text(library)), library)
            for library in LIBRARIES}


# Hand values for cases/flow. The slow Gray skew is bit 6's late fall
# against bit 11's early rise, 1.6100 - 1.2600 ns; the spread of any one
# arrival kind is at most 0.0700 ns there. The fast one is bit 15's late
# rise against bit 0's early fall, 0.6000 - 0.4500 ns, and the fast_high
# one 0.4650 - 0.4000 ns. The fast setup figure is the fast library's pulse
# width slack, and the fast hold figure is the fast_high library's.
EXPECTED = {
    "setup_slack_slow_ns": 0.1342,
    "hold_slack_slow_ns": 0.3011,
    "setup_slack_fast_ns": 0.4526,
    "hold_slack_fast_ns": 0.1164,
    "route_violations": 3,
    "gray_skew_ns": 0.3500,
}
SOURCES = {
    "setup_slack_slow_ns": "slow",
    "hold_slack_slow_ns": "slow",
    "setup_slack_fast_ns": "fast",
    "hold_slack_fast_ns": "fast_high",
    "gray_skew_ns": "slow",
}


def test_known_answer():
    violations = run_flow.parse_route_metrics((CASES / "route.json").read_text())
    values, sources = run_flow.figures(reports(), violations)
    assert list(values) == list(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=1e-9), name
    assert isinstance(values["route_violations"], int)
    assert sources == SOURCES


@pytest.mark.parametrize("library, skew", [("slow", 0.3500), ("fast", 0.1500), ("fast_high", 0.0650)])
def test_gray_skew_each_library(library, skew):
    assert timing(f"timing_{library}.rpt", library)["gray_skew_ns"] == pytest.approx(skew, abs=1e-9)


def swap_bits(report, first, second):
    marker = "count_window.gray_meta[{}]"
    return (report.replace(marker.format(first), "@")
                  .replace(marker.format(second), marker.format(first))
                  .replace("@", marker.format(second)))


def test_gray_skew_bit_order():
    # The latest and earliest bits change places in the listing.
    swapped = swap_bits(text("slow"), 6, 11)
    assert swapped != text("slow")
    skew = run_flow.parse_timing_report(swapped, "slow")["gray_skew_ns"]
    assert skew == pytest.approx(0.3500, abs=1e-9)


def test_gray_skew_latest_in_other_edge():
    # Bit 6's late rise becomes the latest, above its late fall.
    report = text("slow").replace("gray_meta[6]$_DFF_PN0_/D 1.4500 1.6100",
                                  "gray_meta[6]$_DFF_PN0_/D 1.7000 1.6100")
    assert run_flow.parse_timing_report(report, "slow")["gray_skew_ns"] == pytest.approx(0.4400, abs=1e-9)


def test_gray_skew_library_order():
    # The fast library's skew grows above the slow one's, so it sets the row.
    report = text("fast").replace("gray_meta[15]$_DFF_PN0_/D 0.6000", "gray_meta[15]$_DFF_PN0_/D 1.9000")
    values, sources = run_flow.figures(reports(fast=report), 0)
    assert values["gray_skew_ns"] == pytest.approx(1.4500, abs=1e-9)
    assert sources["gray_skew_ns"] == "fast"


def test_fast_figures_other_order():
    # fast_high's setup falls below fast's and fast's hold below fast_high's.
    fast = text("fast").replace("worst slack min 0.1362", "worst slack min 0.0900")
    high = text("fast_high").replace("worst slack max 0.9246", "worst slack max 0.3000")
    values, sources = run_flow.figures(reports(fast=fast, fast_high=high), 0)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.3000, abs=1e-9)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0900, abs=1e-9)
    assert sources["setup_slack_fast_ns"] == "fast_high"
    assert sources["hold_slack_fast_ns"] == "fast"


def test_wrong_library_fails():
    with pytest.raises(run_flow.ReportError, match="library"):
        timing("timing_slow.rpt", "fast")


def test_wrong_parasitics_fail():
    report = text("slow").replace("sky130A.max.calibre", "sky130A.min.calibre")
    with pytest.raises(run_flow.ReportError, match="max"):
        run_flow.parse_timing_report(report, "slow")


def test_missing_parasitics_fail():
    report = text("fast").replace("### parasitics rules.openrcx.sky130A.min.calibre\n", "")
    with pytest.raises(run_flow.ReportError, match="parasitics"):
        run_flow.parse_timing_report(report, "fast")


@pytest.mark.parametrize("name, message", [
    ("timing_missing.rpt", "hold"),
    ("timing_garbled.rpt", "garbled"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(run_flow.ReportError, match=message):
        timing(name, "slow")


def test_infinite_slack_fails():
    report = text("slow").replace("worst slack max 0.1342", "worst slack max INF")
    with pytest.raises(run_flow.ReportError, match="finite|number"):
        run_flow.parse_timing_report(report, "slow")


def test_missing_gray_bit_fails():
    lines = text("slow").splitlines()
    report = "\n".join(line for line in lines if not line.startswith("count_window.gray_meta[9]"))
    with pytest.raises(run_flow.ReportError, match="16"):
        run_flow.parse_timing_report(report, "slow")


def test_missing_gray_section_fails():
    report = text("slow").replace("### gray_arrival", "### arrivals")
    with pytest.raises(run_flow.ReportError, match="gray_arrival"):
        run_flow.parse_timing_report(report, "slow")


def test_early_after_late_fails():
    report = text("slow").replace("gray_meta[3]$_DFF_PN0_/D 1.4500 1.5400 1.3100",
                                  "gray_meta[3]$_DFF_PN0_/D 1.4500 1.5400 1.5100")
    with pytest.raises(run_flow.ReportError, match="bit 3"):
        run_flow.parse_timing_report(report, "slow")


def test_missing_pulse_width_fails():
    report = text("slow").replace("0.1695 (MET)", "")
    with pytest.raises(run_flow.ReportError, match="pulse width"):
        run_flow.parse_timing_report(report, "slow")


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


# Flops of cases/flow/synth_stat.txt, read from its rows: 977 dfrtp_1,
# 3 dfstp_1 and 16 dfxtp_1, among 5624 cells.
def synth_stat():
    return (CASES / "synth_stat.txt").read_text()


# cases/flow/synth_stat_modules.txt lists three kept modules without flops,
# the top module's own cells, then the whole design's: 547 dfrtp_1, 3 dfstp_1
# and 16 dfxtp_1, read from its rows.
def synth_stat_modules():
    return (CASES / "synth_stat_modules.txt").read_text()


def test_flop_count_known_answer():
    assert run_flow.flop_count(synth_stat()) == 996


def test_flop_count_kept_modules_known_answer():
    assert run_flow.flop_count(synth_stat_modules()) == 566


def test_flop_count_takes_whole_design():
    text = synth_stat_modules()
    start = text.index("=== design hierarchy ===")
    whole = text[start:].replace("547 1.37E+04   sky130_fd_sc_hd__dfrtp_1",
                                 "500 1.37E+04   sky130_fd_sc_hd__dfrtp_1")
    assert run_flow.flop_count(text[:start] + whole) == 519
    own = text[:start].replace("547 1.37E+04   sky130_fd_sc_hd__dfrtp_1",
                               "500 1.37E+04   sky130_fd_sc_hd__dfrtp_1")
    assert run_flow.flop_count(own + text[start:]) == 566


def test_flop_count_kept_modules_without_whole_design_fails():
    text = synth_stat_modules()
    text = text[:text.index("=== design hierarchy ===")]
    with pytest.raises(run_flow.ReportError, match="no design hierarchy"):
        run_flow.flop_count(text)


def test_flop_count_each_kind():
    text = synth_stat().replace("sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__nand2_4")
    assert run_flow.flop_count(text) == 993


def test_flop_count_without_total_fails():
    text = synth_stat().replace(" cells\n", " things\n")
    with pytest.raises(run_flow.ReportError, match="cell total"):
        run_flow.flop_count(text)


def test_flop_count_without_flops_fails():
    text = "\n".join(line for line in synth_stat().splitlines()
                     if "__df" not in line)
    with pytest.raises(run_flow.ReportError, match="no flip-flop"):
        run_flow.flop_count(text)


def test_flop_count_garbled_row_fails():
    text = synth_stat().replace("977 2.44E+04   sky130_fd_sc_hd__dfrtp_1", "977 2.44E+04")
    with pytest.raises(run_flow.ReportError, match="garbled"):
        run_flow.flop_count(text)


# cases/flow/route_antenna.json leaves 2 nets and 3 pins over the ratio.
def test_antenna_violations_known_answer():
    text = (CASES / "route_antenna.json").read_text()
    assert run_flow.antenna_violations(text) == 5


def test_antenna_violations_each_kind():
    text = (CASES / "route_antenna.json").read_text()
    assert run_flow.antenna_violations(text.replace('nets": 2', 'nets": 0')) == 3
    assert run_flow.antenna_violations(text.replace('pins": 3', 'pins": 0')) == 2


@pytest.mark.parametrize("name, message", [
    ("route.json", "violating__nets"),
    ("route_garbled.json", "JSON"),
])
def test_bad_antenna_metrics_fail(name, message):
    with pytest.raises(run_flow.ReportError, match=message):
        run_flow.antenna_violations((CASES / name).read_text())


def test_antenna_count_not_a_number_fails():
    text = (CASES / "route_antenna.json").read_text().replace('pins": 3', 'pins": "3"')
    with pytest.raises(run_flow.ReportError, match="not a count"):
        run_flow.antenna_violations(text)
