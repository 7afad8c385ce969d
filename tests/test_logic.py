"""The readers of benches/logic.py and benches/flow.py on logs and reports with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
import logic  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def text(name):
    return (CASES / name).read_text()


def test_bench_count():
    assert logic.read_count(text("bench_three_failures.log"), "failures") == 3


def test_reset_count():
    assert logic.read_count(text("reset_clean.log"), "unknowns") == 0


def test_the_other_name_is_not_read():
    with pytest.raises(logic.BenchError):
        logic.read_count(text("reset_clean.log"), "failures")


@pytest.mark.parametrize("name", ["bench_no_count.log", "bench_garbled.log", "bench_twice.log",
                                  "bench_no_finish.log"])
def test_bad_bench_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_count(text(name), "failures")


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.read_count("", "failures")


def test_route_log_takes_the_last_count():
    assert flow.route_log_violations(text("route_clean.log")) == 0
    assert flow.route_log_violations(text("route_dirty.log")) == 2


def test_antennas_of_the_last_check():
    assert flow.antenna_violations(text("route_clean.log")) == 0
    assert flow.antenna_violations(text("route_dirty.log")) == 1


def test_cut_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_log_violations(text("route_cut.log"))
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text("route_cut.log"))


def test_route_report():
    assert flow.route_report_violations(text("route_drc_clean.rpt")) == 0
    assert flow.route_report_violations(text("route_drc_two.rpt")) == 2
    with pytest.raises(flow.FlowError):
        flow.route_report_violations(text("route_drc_garbled.rpt"))


def test_klayout_reports():
    assert flow.drc_violations(text("drc_clean.lyrdb")) == 0
    assert flow.drc_violations(text("drc_density.lyrdb")) == 15
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text("drc_truncated.lyrdb"))
    with pytest.raises(flow.FlowError):
        flow.drc_violations("")


def test_slack():
    figures = flow.sta_figures(text("sta_slow.log"))
    assert figures["setup_ns"] == pytest.approx(8.6189)
    assert figures["hold_ns"] == pytest.approx(0.3863)
    negative = flow.sta_figures(text("sta_negative.log"))
    assert negative["setup_ns"] == pytest.approx(-0.2150)
    assert negative["hold_ns"] == pytest.approx(0.0412)


@pytest.mark.parametrize("name", ["sta_no_clock.log", "sta_no_hold.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text(name))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_text(CASES / "no_such_report.rpt")
