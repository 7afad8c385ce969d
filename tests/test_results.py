"""The summaries of `make crossings`, `make corners` and `make mc` on hand-written run folders
(tests/cases/results/), with no simulation."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def write(kind, tmp_path, *extra):
    out = tmp_path / f"{kind}.md"
    args = [kind, "--out", str(CASES / kind), "--write", str(out), "--commit", str(CASES / "commit"), *extra]
    try:
        results.main(args)
        code = None
    except SystemExit as stop:
        code = stop.code
    return out.read_text(), code


def table_row(text, first):
    rows = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    assert len(rows) == 1, f"no single row {first!r}"
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# ---- run folders

def test_point_names():
    corners = ["tt", "ss_hot", "ss"]
    assert results.split_point("ss_hot_fclk_100000000.0_spd_0.0_sample_3", corners) == ("ss_hot", {"fclk": 1e8, "spd": 0.0}, 3)
    assert results.split_point("ss_spd_1", corners) == ("ss", {"spd": 1.0}, None)
    assert results.split_point("tt", corners) == ("tt", {}, None)


@pytest.mark.parametrize("name", ["ff_cold_spd_0", "tt_spd_fast", "tt_sample_x"])
def test_unreadable_point_names_fail(name):
    with pytest.raises(results.ResultsError):
        results.split_point(name, ["tt"])


def test_figures_and_failures_of_a_log():
    figures, errors = results.read_figures("gain_1mhz = 0.9495\nf3db_rel = nan\nError: no CKOUT\nnot = a figure\n"
                                           "peak_db = 0.1\npeak_db = 0.2\n")
    assert figures["gain_1mhz"] == [0.9495] and math.isnan(figures["f3db_rel"][0])
    assert figures["peak_db"] == [0.1, 0.2]
    assert errors == ["Error: no CKOUT"]
    assert "not" not in figures


def test_a_figure_printed_twice_is_a_failure_where_one_is_due():
    run = results.Run("resp", Path("tt_spd_0.0"), "tt", {"spd": 0.0}, None)
    run.figures = {"gain_1mhz": [0.95, 0.96]}
    assert run.value("gain_1mhz") is None
    assert "printed more than once" in results.failures([run], {"resp": ["gain_1mhz"]})[-1]
    assert results.failures([run], {"resp": ["gain_1mhz"]}, single=False) == ["Every run finished and printed its figures."]


def test_runs_of_no_known_commit_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        results.main(["corners", "--out", str(CASES / "corners"), "--write", str(tmp_path / "x.md"),
                      "--commit", str(tmp_path / "none.commit")])
    assert "commit of the runs is unknown" in str(stop.value.code)
    assert not (tmp_path / "x.md").exists()


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        results.main(["corners", "--out", str(tmp_path / "none"), "--write", str(tmp_path / "x.md")])
    assert "not made" in str(stop.value.code)
    assert not (tmp_path / "x.md").exists()


# ---- worst of a set

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_is_the_least_margin_in_either_order(order):
    values = {1: 0.93, 2: 0.975}
    values = {k: values[k] for k in order}
    assert results.worst(values, (0.92, 0.98)) == (0.975, 2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_one_sided_limit(order):
    values = {1: -60.0, 2: -52.0}
    values = {k: values[k] for k in order}
    assert results.worst(values, (None, -50)) == (-52.0, 2)


def test_nan_is_the_worst():
    assert results.worst({1: 0.95, 2: float("nan")}, (0.92, 0.98))[1] == 2


def test_limits_come_from_the_rows():
    bounds = results.limits(ROOT / "signoff" / "cunbiq.limits.toml")
    assert bounds["resp.gain_1mhz"] == (0.92, 0.98)
    assert bounds["thd.thd_dbc"] == (None, -50)
    assert bounds["resp.f3db_rel"] == (0.1224, 0.1496)


# ---- the documents

def test_corners_lists_values_and_every_failed_run(tmp_path):
    text, code = write("corners", tmp_path)
    assert text.splitlines()[0].startswith("Written by `make corners`")
    assert "on commit abc1234 with local changes" in text
    assert table_row(text, "Gain at 1 MHz")[3:] == ["0.9495", "0.9409", "nan", "missing"]
    assert table_row(text, "THD, 1 Vpp differential")[3:] == ["-61.8", "-69.4", "missing", "-65.3"]
    assert table_row(text, "resp")[1] == "ff_cold_fclk_100000000.0_spd_0.0"
    assert "Timestep too small" in table_row(text, "resp")[2]
    assert "the clock did not run" in table_row(text, "thd")[2]
    assert code and "2 failed or incomplete runs" in code


def test_mc_statistics_and_worst(tmp_path):
    text, code = write("mc", tmp_path, "--samples", "3")
    gain = table_row(text, "Gain at 1 MHz")
    assert gain[3] == "0.95" and gain[4] == "3 of 3" and gain[8] == "none"
    assert float(gain[5]) == pytest.approx(0.946, abs=1e-4)
    assert float(gain[6]) == pytest.approx(0.02651, abs=1e-4)
    assert gain[7] == "0.923 (3)"
    thd = table_row(text, "THD, 1 Vpp differential")
    assert thd[7] == "-52 (2)"
    droop = table_row(text, "Gain at fs/10 less the DC gain")
    assert droop[7] == "0.4 (1)"
    offset = table_row(text, "Output offset before the impulse")
    assert offset[7] == "-6 (1)"
    assert table_row(text, "2")[1] == "2"
    assert code is None


def test_mc_gives_no_mean_over_samples_that_lack_a_figure(tmp_path):
    out = tmp_path / "mc.md"
    results.main(["mc", "--out", str(CASES / "mc_nan"), "--write", str(out), "--commit", str(CASES / "commit"), "--samples", "3"])
    text = out.read_text()
    gain = table_row(text, "Gain at 1 MHz")
    assert gain[4:7] == ["2 of 3", "not given", "not given"]
    assert gain[7] == "nan (2)" and gain[8] == "2"
    offset = table_row(text, "Output offset before the impulse")
    assert offset[4] == "3 of 3" and offset[5] != "not given" and offset[8] == "none"
    assert "from the extracted layout of int_a and the schematics of the other blocks" in text


def test_mc_with_samples_lost_fails(tmp_path):
    text, code = write("mc", tmp_path, "--samples", "30")
    assert table_row(text, "resp")[1:] == ["samples", "3 of 30 samples have a run folder"]
    assert code and "2 failed or incomplete runs" in code


def test_corners_with_a_bench_not_run_fails(tmp_path):
    text, code = write("corners", tmp_path, "--corners", "tt,ss_hot,ss_cold,ff_cold,ff_hot")
    assert table_row(text, "Gain at 1 MHz")[-1] == "not run"
    assert "| resp | ff_hot | no run folder: the run was not made |" in text
    assert code and "4 failed or incomplete runs" in code


def test_crossings_keeps_failures(tmp_path):
    case = CASES / "crossings"
    text, code = write("crossings", tmp_path, "--config", str(case / "config.toml"), "--log", str(case / "signoff.log"))
    assert "The verdict of the run was SIGNOFF FAIL." in text
    assert table_row(text, "shift_a")[2:] == ["35.1", "-78.2"]
    assert table_row(text, "ckout_margin")[2:] == ["0.31", "missing"]
    assert table_row(text, "vgs_rating")[2:] == ["3.755", ""]
    device = [line for line in text.splitlines() if "xdut.xlrst.xmnxa" in line]
    assert device == ["| ss_cold_3v0 | lshift | 3.7548 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |"]
    assert table_row(text, "loop_peaking")[2:] == ["0.00041 / 0.0139", ""]
    assert "ERROR: ckout margin measure failed" in table_row(text, "clkgen")[2]
    assert code and "1 failed or incomplete runs" in code
