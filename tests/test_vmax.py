"""vmax's post script: the netlist flattened to device terminals, and the highest voltages found."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_vmax  # noqa: E402
from cunbiq import measure, rawfile  # noqa: E402

NETLIST = """* two inverters in a cell, the cell in a bench
.subckt inv a y vdd vss
xmn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp y a vdd vdd
+ sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends inv
.subckt pair in out vdd
xi1 in mid vdd 0 inv
xi2 mid out vdd 0 inv
xc out 0 cap_cmim w=1u l=1u m=1
.ends pair
vdd vdd 0 3.6
xdut in out vdd pair
xload out 0 0 0 sg13_hv_nmos w=1u l=0.6u
.control
xnot a b c d nothing
.endc
.end
"""


def test_flatten_names_every_terminal():
    devices = {d.name: d for d in post_vmax.flatten(NETLIST)}
    assert sorted(devices) == ["xdut.xi1.xmn", "xdut.xi1.xmp", "xdut.xi2.xmn", "xdut.xi2.xmp", "xload"]
    assert devices["xdut.xi1.xmn"].nodes == ["xdut.mid", "in", "0", "0"]
    assert devices["xdut.xi2.xmp"].nodes == ["out", "xdut.mid", "vdd", "vdd"]
    assert devices["xdut.xi2.xmp"].model == "sg13_hv_pmos" and devices["xdut.xi2.xmp"].length == pytest.approx(0.4)
    assert devices["xdut.xi1.xmn"].block == "inv" and devices["xload"].block == "bench"


@pytest.mark.parametrize("text, words", [
    ("xdut a b c missing\n", "no subcircuit missing"),
    (".subckt inv a y\nxm y a 0 sg13_hv_nmos l=1u\n.ends\nxi a b inv\n", "not 4"),
    (".subckt inv a y\n.ends\nxi a inv\n", "1 nodes"),
    (".subckt inv a y\nxm y a 0 0 sg13_hv_nmos\n", "no .ends"),
    ("vdd vdd 0 1\n", "no MOS"),
])
def test_flatten_refuses_a_broken_netlist(text, words):
    with pytest.raises(measure.MeasureError, match=words):
        post_vmax.flatten(text)


def table(mid, out):
    t = np.linspace(0, 1e-9, len(mid))
    return {"time": t, "v(in)": np.full_like(t, 0.0), "v(vdd)": np.full_like(t, 3.6),
            "v(xdut.mid)": np.array(mid), "v(out)": np.array(out)}


def peaks(vgs):
    return {"vgs_max_v": (vgs, 1e-9), "vds_max_v": (1.0, 0.0), "vgb_max_v": (1.0, 0.0), "vjb_max_v": (1.0, 0.0)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(order):
    low = post_vmax.Device("xa.xm1", "sg13_hv_nmos", "ncgen", ["a", "b", "0", "0"], 0.45)
    high = post_vmax.Device("xa.xm2", "sg13_hv_pmos", "ncgen", ["a", "b", "c", "c"], 0.4)
    other = post_vmax.Device("xb.xm1", "sg13_hv_nmos", "bias", ["a", "b", "0", "0"], 1.0)
    pair = [(low, peaks(3.5)), (high, peaks(3.8))]
    results = [pair[i] for i in order] + [(other, peaks(2.0))]
    figures, notes = post_vmax.worst(results, 3.3)
    assert figures["vgs_max_v"] == 3.8 and figures["vgs_max_v_ncgen"] == 3.8 and figures["vgs_max_v_bias"] == 2.0
    assert figures["vgs_over_rating_count"] == 2
    assert "worst vgs_max_v in ncgen: 3.8000 V at xa.xm2 (sg13_hv_pmos, L 0.4 um) at 1.00 ns" in notes


def test_overshoot_reaches_the_figures():
    """mid overshoots the 3.6 V rail to 3.9 V: the first inverter's NMOS sees it from gate to drain."""
    results = dict((d.name, p) for d, p in post_vmax.extremes(post_vmax.flatten(NETLIST), table([3.6, 3.9, 3.6], [0.0, 0.0, 0.0])))
    assert results["xdut.xi1.xmn"]["vgs_max_v"] == pytest.approx((3.9, 0.5e-9))
    assert results["xdut.xi1.xmn"]["vds_max_v"][0] == pytest.approx(3.9)
    assert results["xdut.xi1.xmp"]["vds_max_v"][0] == pytest.approx(0.3)


def test_figures_of_a_known_inverter():
    results = dict((d.name, p) for d, p in post_vmax.extremes(post_vmax.flatten(NETLIST), table([3.6, 3.6], [0.0, 0.0])))
    # xi2: gate at 3.6, output at 0, so its PMOS has 3.6 V across drain to source and gate to drain 3.6
    assert results["xdut.xi2.xmp"]["vds_max_v"][0] == pytest.approx(3.6)
    assert results["xdut.xi2.xmn"]["vgs_max_v"][0] == pytest.approx(3.6)
    assert results["xdut.xi1.xmn"]["vjb_max_v"][0] == pytest.approx(3.6)
    assert results["xdut.xi1.xmp"]["vgb_max_v"][0] == pytest.approx(3.6)
    assert results["xload"]["vds_max_v"][0] == pytest.approx(0.0)
    figures, _ = post_vmax.worst(list(zip(post_vmax.flatten(NETLIST), results.values())), 3.3)
    assert figures["vgs_over_rating_count"] == 4


def test_a_node_missing_from_the_raw_file_fails():
    data = table([3.6, 3.6], [0.0, 0.0])
    del data["v(xdut.mid)"]
    with pytest.raises(rawfile.RawError):
        post_vmax.extremes(post_vmax.flatten(NETLIST), data)
