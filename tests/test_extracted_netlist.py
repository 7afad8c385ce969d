"""scripts/extracted_netlist.py on the hand-written cell of tests/cases/extracted: the isolbox put
back on the extracted nets, fingers merged with their areas summed in the right orientation, and a
clear refusal of a missing, foreign or garbled input."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
SCRIPT = ROOT / "scripts" / "extracted_netlist.py"


def run(magic, schematic, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(magic), str(schematic), str(out)],
                          capture_output=True, text=True)


def lines_of(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines()
            if line and not line.startswith("*") and not line.startswith(".")}


def test_isolbox_and_merged_fingers(tmp_path):
    out = tmp_path / "cell.spice"
    result = run(CASES / "cell_magic.spice", CASES / "cell_schematic.spice", out)
    assert result.returncode == 0, result.stderr
    assert "XDISO xbuf_ns VDD VSS isolbox l=4u w=5u" in result.stdout
    assert "2 transistors" in result.stdout
    elements = lines_of(out)
    # the box's NS is the buffer's inner net, named as Magic names it (xbuf/NS -> xbuf_ns)
    assert elements["XDISO"][1:4] == ["xbuf_ns", "VDD", "VSS"]
    # the last line before .ends is the box, inside the subcircuit
    body = out.read_text().splitlines()
    assert body[-1] == ".ends cell" and body[-2].startswith("XDISO")
    nmos = elements["XM0"]
    values = dict(word.split("=") for word in nmos[6:])
    assert nmos[1:6] == ["VDD", "IN", "xbuf_ns", "xbuf_ns", "sg13_hv_nmos"]
    assert values["w"] == "10u" and values["ng"] == "2" and values["l"] == "0.75u"
    # the second finger runs the other way: its as is the first's ad side. Right sums: ad 1p + 5p,
    # as 2p + 3p, pd 5u + 9u, ps 6u + 7u (unswapped they would be 4p, 7p, 12u, 15u)
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(14e-6)
    assert float(values["ps"]) == pytest.approx(13e-6)
    # a finger alone keeps its values; capacitors stay as they are
    pmos = dict(word.split("=") for word in elements["XM1"][6:])
    assert pmos["w"] == "5u" and pmos["ng"] == "1" and float(pmos["ad"]) == pytest.approx(0.5e-12)
    assert elements["X3"] == ["X3", "OUT", "VSS", "cap_cmim", "w=3u", "l=3u"]
    assert elements["Cw0"] == ["Cw0", "xbuf_ns", "VSS", "2.5e-15"]


@pytest.mark.parametrize("magic, schematic, says", [
    ("cell_not_extracted.spice", "cell_schematic.spice", "is not a netlist written by signoff extract"),
    ("cell_magic.spice", "cell_no_isolbox.spice", "0 isolbox elements"),
    ("cell_bad_value.spice", "cell_schematic.spice", "cannot read the value three"),
    ("missing.spice", "cell_schematic.spice", "cannot read or write"),
    ("cell_magic.spice", "missing.spice", "cannot read or write"),
])
def test_refuses_bad_input(tmp_path, magic, schematic, says):
    out = tmp_path / "cell.spice"
    result = run(CASES / magic, CASES / schematic, out)
    assert result.returncode != 0
    assert says in result.stderr
    assert not out.exists()
