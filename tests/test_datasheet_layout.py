"""doc/results/layout.md from a hand-written int_a run folder (tests/cases/datasheet/int_a/)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import layout_results  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


def write(tmp_path, folder=CASE / "int_a", log=CASE / "int_a/run.log"):
    out = tmp_path / "layout.md"
    layout_results.main(["--out", str(folder), "--limits", str(CASE / "limits.toml"), "--log", str(log),
                         "--commit", str(CASE / "commit"), "--write", str(out)])
    return out.read_text()


def test_page(tmp_path):
    text = write(tmp_path)
    assert "on commit 227361c with local changes, from the extracted layout" in text
    assert "The verdict of the run was SIGNOFF OPEN." in text
    assert "| drc | pass | int_a (pass) | no violation |" in text
    assert "stops at the isolbox (open item of signoff/pending)" in text
    assert "| int_a.area_um2 | 1234.5 | um2 |" in text
    assert "| settle | at most 0.1 | % | 0.03 | 0.09 | 0.09 | ss_hot spd=0 | met |" in text


@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv"])
def test_a_missing_record_fails(tmp_path, name):
    shutil.copytree(CASE / "int_a", tmp_path / "int_a")
    (tmp_path / "int_a" / name).unlink()
    with pytest.raises(SystemExit):
        write(tmp_path, folder=tmp_path / "int_a")
    assert not (tmp_path / "layout.md").exists()


@pytest.mark.parametrize("log", ["signoff: int_a\n", "SIGNOFF PASS\n", ""])
def test_a_log_without_the_same_verdict_fails(tmp_path, log):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(SystemExit):
        write(tmp_path, log=path)


def test_a_garbled_report_fails(tmp_path):
    shutil.copytree(CASE / "int_a", tmp_path / "int_a")
    report = tmp_path / "int_a" / "report.json"
    report.write_text(report.read_text()[:-20])
    with pytest.raises(SystemExit):
        write(tmp_path, folder=tmp_path / "int_a")
