"""The raw-file reader on files that ngspice writes, and on empty, truncated and garbled ones."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cunbiq import rawfile

CASE = Path(__file__).parent / "cases" / "rc_raw.sp"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the reader can't be tested on its files")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_ngspice_files(raws, name):
    table = rawfile.read(raws / name)
    t, out = rawfile.vector(table, "time"), rawfile.vector(table, "out")
    assert t[-1] == pytest.approx(20e-9, rel=1e-6)
    # 1 k and 1 p: tau = 1 ns; 9 ns after the edge at 1.1 ns the output has settled to 1 V.
    assert np.interp(10.1e-9, t, out) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(2.1e-9, t, out) == pytest.approx(1 - np.exp(-1.0), abs=0.02)


def test_both_formats_agree(raws):
    a, b = rawfile.read(raws / "rc_binary.raw"), rawfile.read(raws / "rc_ascii.raw")
    assert np.allclose(a["v(out)"], b["v(out)"], atol=1e-6)


def test_empty_file_fails(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read(tmp_path / "e.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_truncated_file_fails(raws, tmp_path, name):
    data = (raws / name).read_bytes()
    (tmp_path / name).write_bytes(data[: len(data) - len(data) // 5])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / name)


def test_garbled_value_fails(raws, tmp_path):
    text = (raws / "rc_ascii.raw").read_text()
    head, _, body = text.partition("Values:\n")
    body = body.replace("e-", "x-", 1)
    (tmp_path / "g.raw").write_text(head + "Values:\n" + body)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "g.raw")


def test_unknown_vector_fails(raws):
    with pytest.raises(rawfile.RawError, match="no vector"):
        rawfile.vector(rawfile.read(raws / "rc_ascii.raw"), "v(nothere)")
