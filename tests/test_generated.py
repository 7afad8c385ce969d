"""The committed schematics are what their generators draw (each .sch says which script draws it)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["scripts/draw_sc.py", "scripts/draw_buf.py", "scripts/draw_clk.py"]


@pytest.fixture(scope="module")
def redrawn(tmp_path_factory):
    copy = tmp_path_factory.mktemp("redraw")
    for part in ("scripts", "cunbiq"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    for sch in (copy / "xschem").glob("*.sch"):
        sch.unlink()
    for script in SCRIPTS:
        done = subprocess.run([sys.executable, script], cwd=copy, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, f"{script}: {done.stdout}{done.stderr}"
    return copy


@pytest.mark.parametrize("path", sorted(p.name for p in (ROOT / "xschem").glob("*.sch")))
def test_schematic_is_its_generators(redrawn, path):
    assert (redrawn / "xschem" / path).exists(), f"no generator drew {path}"
    assert (redrawn / "xschem" / path).read_text() == (ROOT / "xschem" / path).read_text(), f"{path} differs from what its script draws"
