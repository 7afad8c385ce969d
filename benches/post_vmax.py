"""vmax's post script: the highest terminal voltages of every MOS, the worst device of each block."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from post_common import env, load, measure, rawfile, run  # noqa: E402

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# kit elements with no MOS inside, which the flattening passes over
PASSIVE = ("cap_cmim", "cap_rfcmim", "cparasitic", "isolbox", "rppd", "rhigh", "rsil", "ntap1", "ptap1",
           "dantenna", "dpantenna", "schottky_nbl1", "sg13g2_bondpad")
# The process specification's VGS rating of the hv MOS (sections 2.4 and 2.5), at 27 C and for
# L >= 0.6 um (NMOS) or 0.5 um (PMOS); the shorter devices are counted against it too.
RATING_VGS = 3.3
# gate to either channel end, drain to source, gate to bulk, either junction
FIGURES = ("vgs_max_v", "vds_max_v", "vgb_max_v", "vjb_max_v")


class Device:
    def __init__(self, name, model, block, nodes, length):
        self.name, self.model, self.block, self.nodes, self.length = name, model, block, nodes, length


def statements(text):
    """The netlist's lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """(top-level statements, {subckt: (ports, statements)}), skipping .control blocks."""
    top, cells = [], {}
    current = None
    control = False
    for line in statements(text):
        word = line.split()[0]
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
        elif word == ".subckt":
            if current is not None:
                raise measure.MeasureError(f"nested .subckt in {current[0]}")
            words = [w for w in line.split()[1:] if "=" not in w and w != "params:"]
            current = (words[0], words[1:], [])
        elif word == ".ends":
            if current is None:
                raise measure.MeasureError(".ends with no .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise measure.MeasureError(f".subckt {current[0]} has no .ends")
    return top, cells


def instance(line):
    """(name, nodes, subckt, {parameter: text}) of an X line."""
    words = line.split()
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise measure.MeasureError(f"an instance with no nodes: {line!r}")
    return plain[0], plain[1:-1], plain[-1], params


def length_um(text):
    """A MOS length as written (0.45u, 4.5e-07) in um, or nan when it is an expression."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unm]?)", text or "")
    if not match:
        return float("nan")
    value = float(match[1])
    return value * scale[match[2]] if match[2] else value * 1e6


def flatten(text):
    """Every MOS of the netlist with its terminals (d g s b) as ngspice names them in a raw file."""
    top, cells = parse(text)
    devices = []

    def walk(lines, prefix, nodes, block, depth):
        if depth > 20:
            raise measure.MeasureError(f"instances nested deeper than 20 levels at {prefix}")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, pins, cell, params = instance(line)
            path = prefix + name
            mapped = [nodes.get(p, p if p == "0" else prefix + p) for p in pins]
            if cell in MOS:
                if len(mapped) != 4:
                    raise measure.MeasureError(f"{path}: {cell} with {len(mapped)} terminals, not 4")
                devices.append(Device(path, cell, block, mapped, length_um(params.get("l"))))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(mapped):
                    raise measure.MeasureError(f"{path}: {len(mapped)} nodes for {cell}'s {len(ports)} ports")
                inner = block if cell.startswith("sg13g2_") else cell
                walk(body, path + ".", dict(zip(ports, mapped)), inner, depth + 1)
            elif cell not in PASSIVE:
                raise measure.MeasureError(f"{path}: no subcircuit {cell} in the netlist")

    walk(top, "", {}, "bench", 0)
    if not devices:
        raise measure.MeasureError("the netlist holds no MOS")
    return devices


def extremes(devices, table):
    """{figure: (value, device, time)} of each device, from the raw file's node voltages."""
    t = rawfile.vector(table, "time")
    cache = {}

    def volts(node):
        if node == "0":
            return np.zeros_like(t)
        if node not in cache:
            cache[node] = rawfile.vector(table, node)
        return cache[node]

    out = []
    for device in devices:
        d, g, s, b = (volts(n) for n in device.nodes)
        waves = {"vgs_max_v": np.maximum(abs(g - s), abs(g - d)), "vds_max_v": abs(d - s),
                 "vgb_max_v": abs(g - b), "vjb_max_v": np.maximum(abs(d - b), abs(s - b))}
        peaks = {}
        for figure, wave in waves.items():
            k = int(np.argmax(wave))
            peaks[figure] = (float(wave[k]), float(t[k]))
        out.append((device, peaks))
    return out


def worst(results, rating):
    """Figures to print: the worst of all and of each block, their devices, and the count over the rating."""
    figures, notes = {}, []
    blocks = sorted({device.block for device, _ in results})
    for figure in FIGURES:
        for scope in [None] + blocks:
            chosen = [(peaks[figure], device) for device, peaks in results if scope in (None, device.block)]
            (value, when), device = max(chosen, key=lambda item: item[0][0])
            figures[figure if scope is None else f"{figure}_{scope}"] = value
            if scope is not None:
                notes.append(f"worst {figure} in {scope}: {value:.4f} V at {device.name} ({device.model}, "
                             f"L {device.length:g} um) at {when * 1e9:.2f} ns")
    figures["vgs_over_rating_count"] = sum(1 for _, peaks in results if peaks["vgs_max_v"][0] > rating)
    return figures, notes


def main():
    folder = Path(env("dir"))
    text = ""
    for name in ("run.sp", "cells.spice"):
        try:
            text += (folder / name).read_text() + "\n"
        except OSError as error:
            raise measure.MeasureError(f"{folder / name}: {error.strerror}") from None
    # run.sp includes cells.spice: its statements are read once, from the file itself
    text = re.sub(r"(?im)^\s*\.include\s+\S*cells\.spice\s*$", "", text)
    devices = flatten(text)
    figures, notes = worst(extremes(devices, load("vmax.raw")), RATING_VGS)
    for note in notes:
        print(note)
    figures["mos_count"] = len(devices)
    return figures


if __name__ == "__main__":
    run(main)
