"""Shared steps of the benches' post scripts: read the run's raw file and take the differential
output at each falling edge of CKOUT (DR-3: the ADC samples OUT there)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cunbiq import measure, rawfile  # noqa: E402


def env(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"post: SIGNOFF_{name.upper()} is not set; run this through signoff")
    return value


def load(name):
    return rawfile.read(Path(env("dir")) / name)


def sampled(table, *nodes):
    """(sample times, {node: values at CKOUT's falls}) for single nodes or 'a-b' differences."""
    t = rawfile.vector(table, "time")
    dvdd = float(env("dvdd"))
    edges = measure.falling_edges(t, rawfile.vector(table, "ckout"), dvdd / 2)
    if len(edges) < 4:
        raise measure.MeasureError(f"CKOUT fell only {len(edges)} times: the clock did not run")
    out = {}
    for node in nodes:
        if "-" in node:
            a, b = node.split("-")
            v = rawfile.vector(table, a) - rawfile.vector(table, b)
        else:
            v = rawfile.vector(table, node)
        out[node] = measure.sample_at(t, v, edges)
    return edges, out


def run(main):
    """Print the figures main() returns as 'name = number'; any error of the measurement is a failure."""
    try:
        figures = main()
    except (measure.MeasureError, rawfile.RawError) as error:
        print(f"Error: {error}")
        raise SystemExit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")       # nan prints as nan: a figure that the circuit did not give
