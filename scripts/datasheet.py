#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from recorded runs only."""

import argparse
import csv
import datetime
import fnmatch
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cunbiq import charge, measure, rawfile  # noqa: E402
import post_settle  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Ports of the top cell, as the architecture gives them
PORTS = {
    "AVDD": ("supply", "3.0 to 3.6 V", "buffers, switches, clock generators, bias"),
    "DVDD": ("supply", "1.08 to 1.32 V", "clkctl (kit standard cells), level shifter inputs and CKOUT"),
    "VSS": ("ground", "0 V", "the one ground, both domains tap the same substrate"),
    "INP": ("in", "VCM +-0.27 V", "differential input, 1.05 Vpp for 1 Vpp out at fs/64"),
    "INN": ("in", "VCM +-0.27 V", "differential input, the other half"),
    "OUTP": ("out", None, "differential output, load 0.5 pF (the ADC's sampling capacitor)"),
    "OUTN": ("out", None, "differential output, the other half"),
    "VCM": ("in", "1.80 V", "preset level and vref's input (the plate references follow it), decoupled on chip"),
    "IREF": ("in", "about AVDD - 1 V", "20 uA drawn out of the pin, the only bias reference"),
    "CLK": ("in", "DVDD", "master clock, 100 MHz"),
    "SPD": ("in", "DVDD, asynchronous", "low: fs = CLK/2 (50 MS/s), high: fs = CLK/8 (12.5 MS/s) at a quarter of the bias"),
    "RST_N": ("in", "DVDD, asynchronous", "low: sample clock stopped in p1, X1 and X2 preset to VCM"),
    "CKOUT": ("out", "DVDD", "p1 of half P shifted down, OUT is valid at its falling edge"),
}


class DatasheetError(Exception):
    pass


def need(path, made_by):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        state = "is empty" if path.is_file() else "does not exist"
        raise DatasheetError(f"{path} {state}: {made_by} writes it")
    return path


def number(value, digits=4):
    if value is None:
        return ""
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    return f"{value:.{digits}g}"


def stamp(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# ---- signoff's records

def markdown_tables(text):
    """Every table of a Markdown text as (header cells, [row cells]), in order."""
    tables, block = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
            continue
        if block:
            if len(block) < 2 or not all(set(cell) <= set("-: ") for cell in block[1]):
                raise DatasheetError(f"a table starting {'|'.join(block[0])!r} has no separator line")
            tables.append((block[0], block[2:]))
            block = []
    return tables


def find_table(text, first_cells, source):
    for header, rows in markdown_tables(text):
        if header[:len(first_cells)] == first_cells:
            for row in rows:
                if len(row) != len(header):
                    raise DatasheetError(f"{source}: a row of the table {' | '.join(first_cells)} has "
                                         f"{len(row)} cells, not {len(header)}: {' | '.join(row)}")
            return header, rows
    raise DatasheetError(f"{source}: no table whose header starts {' | '.join(first_cells)}")


def read_table_md(path):
    text = need(path, "signoff run").read_text()
    tables = markdown_tables(text)
    if len(tables) != 1 or tables[0][0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not signoff's table of rows (one table headed {' | '.join(TABLE_HEADER)})")
    rows = []
    for cells in tables[0][1]:
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, not {len(TABLE_HEADER)}: {' | '.join(cells)}")
        row = dict(zip(TABLE_HEADER, cells))
        row["Worst"] = parse_number(row["Worst"], path) if row["Worst"] else None
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: the table holds no rows")
    return rows


def parse_number(text, source):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{source}: {text!r} is not a number") from None


def read_values(path):
    text = need(path, "signoff run").read_text()
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: its first line is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line_number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = cells
        if not row or not where:
            raise DatasheetError(f"{path}, line {line_number}: no row or no condition")
        values.append(dict(row=row, where=where, corner=where.split()[0], value=parse_number(value, f"{path}, line {line_number}"),
                           unit=unit, netlist=netlist))
    return values


def parse_limit(text):
    """(least, greatest) of a limit such as 'at least 0.1224, at most 0.1496'; None where open."""
    low = high = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (\S+)\s*", part)
        if not match:
            raise DatasheetError(f"can't read the limit {text!r}")
        value = parse_number(match[2], f"limit {text!r}")
        if match[1] == "least":
            low = value
        else:
            high = value
    if low is None and high is None:
        raise DatasheetError(f"the limit {text!r} sets no bound")
    return low, high


def margin(value, low, high):
    """Distance from value to its nearest limit, positive inside the limits."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def worst(entries, low, high):
    """The entry of a row nearest to, or furthest beyond, its limits (the first of equals); a value
    that is not a number is the worst, as the circuit gave no figure there."""
    if not entries:
        raise DatasheetError("no value to pick a worst from")
    for entry in entries:
        if math.isnan(entry["value"]):
            return entry, math.nan
    pick = min(entries, key=lambda e: margin(e["value"], low, high))
    return pick, margin(pick["value"], low, high)


def own_rows(path):
    """The configuration's own [[spec]] rows (the project's rows beside the locked limits file's)."""
    with open(need(path, "the project"), "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def out_levels(by_name):
    """OUTP and OUTN's level from the row out_cm: VCM with the measured band of the common mode."""
    if "out_cm" not in by_name or not by_name["out_cm"]["values"]:
        raise DatasheetError("the run has no values of the row out_cm, so the output's common mode is unknown")
    cm = [v["value"] for v in by_name["out_cm"]["values"]]
    return f"VCM {min(cm):+.1f} to {max(cm):+.1f} mV (row out_cm, run W), +-0.25 V"


def read_limits(path):
    with open(need(path, "the project"), "rb") as handle:
        limits = tomllib.load(handle)
    specs = limits.get("spec", [])
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not specs or not corners:
        raise DatasheetError(f"{path}: no [[spec]] rows or no [[corner]]")
    return specs, corners


def read_pending(path):
    rows = []
    for line in need(path, "the project").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the row {key} gives no reason")
        rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def judge_rows(table, values, specs, pending, config, source):
    """One line a row: the signoff row joined with its values, its worst, margin and state."""
    by_about = {spec["about"]: spec for spec in specs}
    named = set()
    rows = []
    for entry in table:
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"{source}: the row {entry['Row']!r} is in no [[spec]] of the limits file")
        name = spec["name"]
        named.add(name)
        # a stretch row with no limit (a figure that a goal reads) is printed with its value alone
        low, high = (None, None) if entry["Limit"] == "no limit" else parse_limit(entry["Limit"])
        mine = [v for v in values if v["row"] == name]
        status = entry["Status"]
        open_item = pending_reason(pending, f"{config}:spec:{name}")
        row = dict(name=name, about=entry["Row"], limit=entry["Limit"], unit=entry["Unit"], low=low, high=high,
                   stretch=bool(spec.get("stretch")), values=mine, open=open_item)
        if status.startswith("not measured"):
            if mine:
                raise DatasheetError(f"{source}: row {name} is 'not measured' but has {len(mine)} values")
            if open_item is None and not row["stretch"]:
                raise DatasheetError(f"{source}: row {name} was not measured in this run and is not an open item "
                                     "of signoff/pending, so the datasheet has no figure for it")
            row.update(worst=None, where="", margin=None, state="not measured")
        else:
            if not mine:
                raise DatasheetError(f"{source}: row {name} is {status!r} in table.md but has no values in values.csv")
            if low is None and high is None:
                if len(mine) != 1 or not status.startswith("measured"):
                    raise DatasheetError(f"{source}: row {name} has no limit, {len(mine)} values and status {status!r}")
                row.update(worst=mine[0]["value"], where=mine[0]["where"], margin=None, state="measured")
                rows.append(row)
                continue
            pick, room = worst(mine, low, high)
            listed = entry["Worst"]
            if listed is None or not math.isclose(pick["value"], listed, rel_tol=2e-4, abs_tol=1e-9):
                raise DatasheetError(f"{source}: row {name}: the worst of values.csv is {pick['value']:.6g} at "
                                     f"{pick['where']}, table.md gives {entry['Worst'] if listed is not None else 'none'}")
            state = "met" if room >= 0 else "missed"
            if status.split(" on ")[0].split(" (")[0] != state:
                raise DatasheetError(f"{source}: row {name}: table.md says {status!r}, its margin {room:.4g} says {state}")
            row.update(worst=pick["value"], where=pick["where"], margin=room, state=state)
        rows.append(row)
    missing = [spec["name"] for spec in specs if spec["name"] not in named]
    if missing:
        raise DatasheetError(f"{source}: table.md has no line for the rows {', '.join(missing)}")
    stray = sorted({v["row"] for v in values} - named)
    if stray:
        raise DatasheetError(f"{source}: values.csv holds values of rows that table.md does not list: {', '.join(stray)}")
    return rows


def thd_feature(row):
    """The datasheet's THD feature line: the specification's bound, claimed only where the row is met."""
    if row["state"] == "met":
        return f"- THD better than {row['high']:g} dBc at 1 Vpp differential output at every corner (run W)."
    if row["worst"] is None:
        return f"- THD against the specification's {row['high']:g} dBc: not measured in run W."
    return (f"- THD {row['worst']:.3g} dBc at worst at 1 Vpp differential output, against the specification's "
            f"{row['high']:g} dBc ({row['state']}, run W).")


def report_of(folder, config_path):
    """(verdict, date, names of the cells simulated from their extracted layout) of a signoff run."""
    path = need(Path(folder) / "report.json", f"signoff run {config_path}")
    try:
        report = json.loads(path.read_text())
        verdict, inputs = report["verdict"], report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None
    with open(need(config_path, "the project"), "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    extracted = [cell["name"] for cell in cells if cell.get("extracted") and cell["extracted"] in inputs]
    return f"SIGNOFF {verdict}", stamp(path), extracted


# ---- doc/results pages

def results_page(path, made_by):
    """The text of a page under doc/results/, with its 'Runs made' sentence split into when and on
    what, and the source it names."""
    text = need(path, made_by).read_text()
    match = re.search(r"Runs? made (.+?), on (.+?), from the (schematic|extracted layout(?: of [\w, ]+ and the "
                      r"schematics of the other blocks)?|model)", text)
    if not match:
        raise DatasheetError(f"{path}: no sentence 'Runs made ..., on ..., from the ...'")
    return dict(text=text, made=f"{match[1]}, {match[2]}", source=match[3])


# ---- the kit's ratings

def hv_ratings(pdf):
    """The hv MOS rows of the kit's process specification: VGS maximum with its gate length, and BVDSS."""
    need(pdf, "the PDK")
    try:
        text = subprocess.run(["pdftotext", "-layout", str(pdf), "-"], check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"pdftotext could not read {pdf}: {error}") from None
    return parse_ratings(text, pdf)


def parse_ratings(text, pdf):
    title = re.search(r"(SG13G2 Process Specification Rev\. [\d.]+)", text)
    out = {"title": title[1] if title else None}
    for section, device, bvdss in (("2.4", "HV-NMOS", r"BVDSSNHV\w*\s+V\s+([\d,.]+)"),
                                   ("2.5", "HV-PMOS", r"BVDSSPHV\w*\s+V\s+(-[\d,.]+)\s+(-[\d,.]+)")):
        start = re.search(rf"^\s*{re.escape(section)}\s+{device}\s*$", text, re.M)
        if not start:
            raise DatasheetError(f"{pdf}: no section {section} {device}")
        body = text[start.end():start.end() + 4000]
        vgs = re.search(r"VGS\s*≤\s*([\d,]+)\s*V\s*\(Maximum\)\s*@\s*(\d+)\s*°C\s*for\s*LG\s*≥\s*([\d,]+)\s*µm", body)
        breakdown = re.search(bvdss, body)
        if not vgs or not breakdown:
            raise DatasheetError(f"{pdf}: section {section} {device} gives no VGS maximum or no BVDSS")
        value = lambda s: float(s.replace(",", "."))
        out[device] = dict(section=section, vgs=value(vgs[1]), temp=int(vgs[2]), lg=value(vgs[3]),
                           bvdss=abs(value(breakdown.groups()[-1])))
    if out["title"] is None:
        raise DatasheetError(f"{pdf}: no title line 'SG13G2 Process Specification Rev.'")
    return out


# ---- pins

def top_ports(spice):
    for line in need(spice, "the project").read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "cunbiq":
            return words[2:]
    raise DatasheetError(f"{spice}: no .subckt cunbiq")


def pin_table(spice, out_level):
    ports = top_ports(spice)
    unknown = [p for p in ports if p not in PORTS]
    absent = [p for p in PORTS if p not in ports]
    if unknown or absent:
        raise DatasheetError(f"{spice}: the top cell's ports and the pin table differ: "
                             f"not in the table {unknown}, not in the cell {absent}")
    return ["| Pin | Direction | Level | Function |", "|---|---|---|---|"] + \
        [f"| {p} | {PORTS[p][0]} | {out_level if PORTS[p][1] is None else PORTS[p][1]} | {PORTS[p][2]} |" for p in ports]


# ---- waveforms

def deck_params(deck):
    """The bench's corner parameters (vdd, dvdd, spd, fclk) from signoff's run.sp."""
    found = {}
    for line in need(deck, "signoff run").read_text().splitlines():
        match = re.fullmatch(r"\.param (vdd|dvdd|spd|fclk)=(\S+)", line.strip(), re.I)
        if match:
            value = float(match[2])
            if found.setdefault(match[1].lower(), value) != value:
                raise DatasheetError(f"{deck}: .param {match[1]} is set twice, to different values")
    missing = {"vdd", "dvdd", "spd", "fclk"} - set(found)
    if missing:
        raise DatasheetError(f"{deck}: no .param for {', '.join(sorted(missing))}")
    return found


def impulse_response(folder):
    """(h, fs) of a resp run, sampled at CKOUT's falls as the bench's post script does."""
    params = deck_params(Path(folder) / "run.sp")
    try:
        table = rawfile.read(need(Path(folder) / "resp.raw", "signoff run (bench resp)"))
        t = rawfile.vector(table, "time")
        edges = measure.falling_edges(t, rawfile.vector(table, "ckout"), params["dvdd"] / 2)
        out = measure.sample_at(t, rawfile.vector(table, "outp") - rawfile.vector(table, "outn"), edges)
        vin = measure.sample_at(t, rawfile.vector(table, "inp") - rawfile.vector(table, "inn"), edges)
    except (rawfile.RawError, measure.MeasureError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    fs = params["fclk"] / (8 if params["spd"] > 0.5 else 2)
    hit = np.where(np.abs(vin) > np.max(np.abs(vin)) / 2)[0]
    count = 24      # nimp of benches/resp.sp
    if len(hit) != 1 or hit[0] < 3 or hit[0] + count > len(out):
        raise DatasheetError(f"{folder}: the input pulse is not one sample with three before it and {count} after")
    k = hit[0]
    return (out[k:k + count] - np.mean(out[k - 3:k])) / vin[k], fs


def settling_curves(folder):
    """{integrator: (time from the phase start in ns, error in % of the step, window in ns, error at its
    end)} of the stretched phase that settles worst, as the settle bench's post script picks it."""
    params = deck_params(Path(folder) / "run.sp")
    try:
        table = rawfile.read(need(Path(folder) / "settle.raw", "signoff run (bench settle)"))
        t = rawfile.vector(table, "time")
        phases = post_settle.stretched_phases(t, rawfile.vector(table, "xdut.xhp.p1"), rawfile.vector(table, "xdut.xhp.p1a"),
                                              params["vdd"], params["fclk"] / 2)
        if not phases:
            raise DatasheetError(f"{folder}: no stretched phase")
        curves = {}
        for name, v in (("int1", rawfile.vector(table, "xdut.xhp.v1") - rawfile.vector(table, "xdut.xhn.v1")),
                        ("int2", rawfile.vector(table, "outp") - rawfile.vector(table, "outn"))):
            errors = [post_settle.settling(t, v, phase)[0] for phase in phases]
            start, nominal, end = phases[int(np.argmax(errors))]
            v0, vf = measure.sample_at(t, v, [start - 0.2e-9, end - post_settle.LATE])
            span = (t >= start) & (t <= end - post_settle.LATE)
            curves[name] = ((t[span] - start) * 1e9, 100 * np.abs(v[span] - vf) / abs(vf - v0),
                            (nominal - post_settle.EARLY - start) * 1e9, max(errors))
    except (rawfile.RawError, measure.MeasureError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return curves


def model_page(path):
    """The model's figures from doc/results/model.md: the command line, the magnitude table at both
    speeds and the spectrum's table."""
    text = need(path, "make model").read_text()
    if re.search(r"^## Failures", text, re.M):
        raise DatasheetError(f"{path} records failures of the model's runs")
    command = re.search(r"^Command: (.+)$", text, re.M)
    if not command:
        raise DatasheetError(f"{path}: no line 'Command: ...'")
    header, rows = find_table(text, ["Figure", "Ideal H(z)", "50 MS/s", "12.5 MS/s"], str(path))
    magnitude = {}
    for row in rows:
        magnitude[row[0]] = [parse_number(cell, f"{path}, {row[0]}") for cell in row[1:]]
    for name in ("DC gain", "gain at fs/10 (dB)", "gain at fs/4 less DC (dB)", "-3 dB (f/fs)"):
        if name not in magnitude:
            raise DatasheetError(f"{path}: the magnitude table has no row {name!r}")
    header, rows = find_table(text, ["Figure", "Value"], str(path))
    spectrum = {row[0]: row[1] for row in rows}
    for name in ("THD", "SFDR"):
        if name not in spectrum:
            raise DatasheetError(f"{path}: the spectrum table has no row {name}")
    command = re.sub(r"\.\s*Parameters:\s*", ", parameters ", command[1].strip()).rstrip(".")
    return dict(command=command, magnitude=magnitude, spectrum=spectrum, made=stamp(path))


# ---- plots

def plot_magnitude(responses, model, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(0, 0.5, 501)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ideal = np.abs(charge.response(charge.TARGET_NUM, charge.TARGET_DEN, f))
    for label, h in responses:
        ax.plot(f, 20 * np.log10(np.abs(measure.spectrum(h, f)) + 1e-12), lw=1, label=label)
    ax.plot(f, 20 * np.log10(ideal), "k--", lw=1, label="ideal H(z)")
    for column, (speed, marker) in enumerate((("50 MS/s", "o"), ("12.5 MS/s", "s")), start=1):
        dc = 20 * np.log10(model["DC gain"][column])
        points = [(0.0, dc), (0.1, model["gain at fs/10 (dB)"][column]),
                  (0.25, dc + model["gain at fs/4 less DC (dB)"][column]), (model["-3 dB (f/fs)"][column], dc - 3.0103)]
        ax.plot(*zip(*points), marker, mfc="none", color="k", ms=6 - column, ls="none", label=f"model, tt, {speed}")
    ax.set(xlabel="f / fs", ylabel="gain (dB)", xlim=(0, 0.5), ylim=(-60, 5))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out, dpi=100, metadata={"Software": None})
    plt.close(fig)


def plot_settling(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True)
    for ax, (name, title) in zip(axes, (("int1", "int_a output V1"), ("int2", "int_b output OUT"))):
        for corner, curve in curves.items():
            t, error, window, _ = curve[name]
            line, = ax.semilogy(t, np.maximum(error, 1e-4), lw=0.8, label=corner)
            ax.axvline(window, color=line.get_color(), lw=0.6, ls=":")
        ax.axhline(0.1, color="k", lw=0.8, ls="--")
        ax.set(title=title, xlabel="time from the start of p1 (ns)", ylim=(1e-3, 100),
               xlim=(0, 3 * max(curve[name][2] for curve in curves.values())))
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("error (% of the step)")
    axes[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100, metadata={"Software": None})
    plt.close(fig)


# ---- the document

def rows_table(rows, run):
    lines = ["| Row | Limit | Unit | Worst | Where | Margin | Status | Run |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        state = row["state"] + (" (stretch)" if row["stretch"] else "") + (", open item" if row["open"] else "")
        origin = f"{run}, model against transistors" if row["name"] == "model_agree" else run
        lines.append(f"| {row['about']} ({row['name']}) | {row['limit']} | {row['unit']} | {number(row['worst'])} | "
                     f"{row['where']} | {number(row['margin'])} | {state} | {origin} |")
    return lines


def read_figures(path):
    figures = {}
    for line in need(path, "signoff run").read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = parse_number(match[2], path)
    return figures


def drives_core(deck):
    """Whether the bench instance of a deck is the analog core alone (cunbiq_core), following the
    deck's .if branches with its corner parameters."""
    params = deck_params(deck)
    branch = None
    for line in need(deck, "signoff run").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".if":
            condition = line.strip()[3:].replace("||", " or ").replace("&&", " and ")
            try:
                branch = bool(eval(condition, {"__builtins__": {}}, params))
            except Exception:
                raise DatasheetError(f"{deck}: can't evaluate {line.strip()!r}") from None
        elif words[0].lower() == ".else" and branch is not None:
            branch = not branch
        elif words[0].lower() == ".endif":
            branch = None
        elif words[0].lower() == "xdut" and branch in (None, True):
            return words[-1].lower() == "cunbiq_core"
    raise DatasheetError(f"{deck}: no bench instance xdut")


def power_table(spec_dir, corners, rows):
    """Power at both speeds and every corner, from resp's own printout; the rows judge tt alone."""
    by_name = {row["name"]: row for row in rows}
    lines = ["| Speed | Limit (tt) | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    notes = []
    for spd, name, speed in ((0, "power_50", "50 MS/s (SPD low)"), (1, "power_12", "12.5 MS/s (SPD high)")):
        if name not in by_name:
            raise DatasheetError(f"the limits file has no row {name}")
        cells, core = [], []
        for corner in corners:
            folder = Path(spec_dir) / "resp" / f"{corner}_spd_{spd}"
            figures = read_figures(folder / "post.log")
            if "power_mw" not in figures:
                raise DatasheetError(f"{folder}/post.log prints no power_mw")
            cells.append(number(figures["power_mw"]))
            if corner == "tt" and by_name[name]["worst"] is not None and \
                    not math.isclose(figures["power_mw"], by_name[name]["worst"], rel_tol=1e-4):
                raise DatasheetError(f"{folder}/post.log gives {figures['power_mw']} mW, the row {name} {by_name[name]['worst']}")
            if drives_core(folder / "run.sp"):
                core.append(corner)
        if core:
            notes.append(f"At {speed.split(' (')[0]}, {', '.join(core)}, the bench drives the analog core (cunbiq_core) "
                         "from bench sources at the level shifters' inputs, so the power there leaves out the logic's own.")
        lines.append(f"| {speed} | {by_name[name]['limit']} mW | " + " | ".join(f"{c} mW" for c in cells) + " |")
    return lines, notes


def vgs_section(crossings, ratings, pending):
    header, rows = find_table(crossings["text"], ["Row", "Limit", "Worst"], "doc/results/crossings.md")
    worst_col, where_col = header.index("Worst"), header.index("Where")
    gate = [r for r in rows if r[0].startswith("highest gate to source or drain voltage of any MOS, against")]
    nominal = [r for r in rows if r[0].startswith("highest gate to source or drain voltage of any MOS at the nominal AVDD")]
    drain = [r for r in rows if r[0].startswith("highest drain to source voltage")]
    if len(gate) != 1 or len(drain) != 1 or len(nominal) != 1:
        raise DatasheetError("doc/results/crossings.md: no single row of the highest gate voltage at every supply, "
                             "at the nominal AVDD, and of the highest drain voltage (bench vmax)")
    header, devices = find_table(crossings["text"], ["Corner", "Block", "Volts"], "doc/results/crossings.md")
    rating = min(ratings["HV-NMOS"]["vgs"], ratings["HV-PMOS"]["vgs"])
    over = {}
    for corner, block, volts, *_ in devices:
        if parse_number(volts, "doc/results/crossings.md") > rating:
            over.setdefault(corner, []).append(block)
    gate_v, drain_v = parse_number(gate[0][worst_col], "crossings"), parse_number(drain[0][worst_col], "crossings")
    text = [f"The PDK's process specification ({ratings['title']}, sections {ratings['HV-NMOS']['section']} and "
            f"{ratings['HV-PMOS']['section']}) rates the hv MOS at a VGS of at most {ratings['HV-NMOS']['vgs']:g} V "
            f"at {ratings['HV-NMOS']['temp']} C, for a gate length of at least {ratings['HV-NMOS']['lg']:g} um (NMOS) "
            f"and {ratings['HV-PMOS']['lg']:g} um (PMOS). It gives no drain to source rating but the breakdown BVDSS "
            f"of at least {ratings['HV-NMOS']['bvdss']:g} V (NMOS) and {ratings['HV-PMOS']['bvdss']:g} V (PMOS).", ""]
    nominal_v = parse_number(nominal[0][worst_col], "crossings")
    text.append(f"The crossing run (X, bench vmax) found {gate_v:.4g} V gate to source or drain at {gate[0][where_col]}, "
                f"{nominal_v:.4g} V at the nominal AVDD of 3.3 V (at {nominal[0][where_col]}), "
                f"and {drain_v:.4g} V drain to source at {drain[0][where_col]}.")
    if over:
        header, conditions = find_table(crossings["text"], ["Corner", "MOS", "AVDD (V)"], "doc/results/crossings.md")
        supply = {row[0]: dict(zip(header, row)) for row in conditions}
        if any(corner not in supply for corner in over):
            raise DatasheetError("doc/results/crossings.md: a corner of the device voltages has no conditions")
        listed = "; ".join(f"{corner} ({supply[corner]['MOS']}, AVDD {supply[corner]['AVDD (V)']} V, "
                           f"{supply[corner]['Temperature (C)']} C): {', '.join(blocks)}" for corner, blocks in over.items())
        reason = pending_reason(pending, "crossing_vgs_rating")
        if reason is None:
            raise DatasheetError("hv devices exceed the kit's VGS rating (doc/results/crossings.md) but signoff/pending "
                                 "has no row crossing_vgs_rating")
        text.append(f"The blocks whose devices exceed the {rating:g} V VGS rating are, by corner, {listed}. "
                    "The gate rating is exceeded in normal operation, which is the open item crossing_vgs_rating.")
    if drain_v > min(ratings["HV-NMOS"]["bvdss"], ratings["HV-PMOS"]["bvdss"]):
        text.append("The drain to source voltage exceeds the breakdown voltage.")
    else:
        text.append("The drain to source voltage stays below the breakdown voltage.")
    return text


def conditions_table(limits_path):
    with open(limits_path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    avdd = [c["vdd"] for c in corners]
    dvdd = [c["params"]["dvdd"] for c in corners]
    temp = [c["temp"] for c in corners]
    typical = next(c for c in corners if c["name"] == "tt")
    return ["| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|",
            f"| AVDD | {min(avdd):g} | {typical['vdd']:g} | {max(avdd):g} | V |",
            f"| DVDD | {min(dvdd):g} | {typical['params']['dvdd']:g} | {max(dvdd):g} | V |",
            f"| Temperature | {min(temp):g} | {typical['temp']:g} | {max(temp):g} | C |",
            f"| CLK | | {typical['params']['fclk'] / 1e6:g} | | MHz |",
            "| VCM | | 1.80 | | V |",
            "| IREF, drawn out of the pin | | 20 | | uA |",
            "| Load on OUTP, OUTN each | | 0.5 | | pF |"]


def block_diagram(readme):
    match = re.search(r"^```\n(.*?)^```", need(readme, "the project").read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"{readme}: no block diagram (a ``` block)")
    return ["```", *match[1].rstrip("\n").splitlines(), "```"]


def summaries(pages):
    """One line per recorded results page: what it adds to the datasheet."""
    lines = []
    header, rows = find_table(pages["corners"]["text"], ["Figure", "Limit", "Unit"], "doc/results/corners.md")
    parts = []
    for row in rows:
        values = [parse_number(v, "doc/results/corners.md") for v in row[3:]]
        parts.append(f"{row[0]} {min(values):.4g} to {max(values):.4g} {row[2]}")
    lines.append(("C", "; ".join(parts)))
    header, rows = find_table(pages["mc"]["text"], ["Figure", "Limit", "Unit"], "doc/results/mc.md")
    cells = {row[0]: dict(zip(header, row)) for row in rows}
    thd = cells.get("THD, 1 Vpp differential")
    if thd is None:
        raise DatasheetError("doc/results/mc.md has no THD row")
    if "Samples with a figure" not in thd:
        raise DatasheetError("doc/results/mc.md gives no count of the samples with a figure")
    stats = (f"mean {thd['Mean']} dBc, sigma {thd['Sigma']} dB" if thd["Mean"] != "not given"
             else f"no mean (samples without a figure: {thd['Samples without']})")
    lines.append(("M", f"THD from {thd['Samples with a figure']} samples: {stats}, worst {thd['Worst (sample)']}"))
    header, rows = find_table(pages["crossings"]["text"], ["Row", "Limit", "Worst"], "doc/results/crossings.md")
    missed = [f"{row[0]} ({row[2]} {row[3]} at {row[4]})" for row in rows if row[-1].startswith("missed")]
    lines.append(("X", f"{len(rows)} rows, {len(missed)} missed: " + "; ".join(missed) if missed else f"{len(rows)} rows, all met"))
    header, rows = find_table(pages["layout"]["text"], ["Figure", "Value"], "doc/results/layout.md")
    figures = {row[0]: row for row in rows}
    if "int_a.area_um2" not in figures:
        raise DatasheetError("doc/results/layout.md gives no int_a.area_um2")
    header, checks = find_table(pages["layout"]["text"], ["Check", "Status"], "doc/results/layout.md")
    drc = [row for row in checks if row[0] == "drc"]
    if not drc:
        raise DatasheetError("doc/results/layout.md has no drc line")
    lines.append(("L", f"int_a {figures['int_a.area_um2'][1]} um2, DRC {drc[0][1]} ({drc[0][-1]})"))
    return lines, figures["int_a.area_um2"][1]


def write(args):
    spec_dir = Path(args.run) / "spec"
    int_a_dir = Path(args.int_a)

    # recorded pages, the model's first
    model = model_page(Path(args.results) / "model.md")
    pages = {}
    for kind in ("corners", "mc", "crossings", "layout"):
        pages[kind] = results_page(Path(args.results) / f"{kind}.md", f"make {kind}")
    model_pngs = {name: need(Path(args.model_png_dir) / f"model_{name}.png", "make model") for name in ("spectrum", "sweep")}
    layout_png = need(args.layout_png, "make layout-png")

    # rows of both sign-off runs
    pending = read_pending(args.pending)
    specs, corners = read_limits(args.limits)
    own = own_rows(args.config)
    verdict, made, extracted = report_of(args.run, args.config)
    source = ("transistors, " + ", ".join(extracted) + " from the extracted layout and every other block from the schematic"
              if extracted else "transistors, every block from the schematic")
    rows = judge_rows(read_table_md(spec_dir / "table.md"), read_values(spec_dir / "values.csv"), specs + own, pending,
                      "cunbiq", str(spec_dir))
    int_a_specs, _ = read_limits(args.int_a_limits)
    int_a_verdict, int_a_made, _ = report_of(int_a_dir, args.int_a_config)
    int_a_values = read_values(int_a_dir / "spec" / "values.csv")
    if any(v["netlist"] != "layout" for v in int_a_values):
        raise DatasheetError(f"{int_a_dir}/spec/values.csv: a value of int_a's own bench is not from its layout")
    if not pages["layout"]["made"].startswith(int_a_made + ","):
        raise DatasheetError(f"{args.results}/layout.md was made {pages['layout']['made']}, not from the run in "
                             f"{int_a_dir} (report of {int_a_made}): run make layout")
    int_a_rows = judge_rows(read_table_md(int_a_dir / "spec" / "table.md"), int_a_values, int_a_specs, pending,
                            "int_a", str(int_a_dir / "spec"))
    power, power_notes = power_table(spec_dir, corners, rows)
    by_name = {row["name"]: row for row in rows}

    # curves
    responses = []
    cutoff = {v["where"]: v["value"] for v in by_name["cutoff"]["values"]}
    for corner, spd in [(corner, 0) for corner in corners] + [("tt", 1)]:
        h, fs = impulse_response(spec_dir / "resp" / f"{corner}_spd_{spd}")
        # the curve must be the response that the row judged
        f3db = measure.response_figures(h, fs)["f3db_rel"]
        if not math.isclose(f3db, cutoff.get(f"{corner} spd={spd}", math.nan), rel_tol=1e-4):
            raise DatasheetError(f"resp at {corner} spd={spd}: -3 dB at {f3db:.6g} fs from its raw file, "
                                 f"values.csv gives {cutoff.get(f'{corner} spd={spd}')}")
        responses.append((f"transistors, {corner}, {fs / 1e6:g} MS/s", h))
    settling = {corner: settling_curves(spec_dir / "settle" / f"{corner}_spd_0") for corner in corners}
    for corner, curve in settling.items():
        for name in ("int1", "int2"):
            row = next(r for r in rows if r["name"] == f"settle_{name}")
            value = next(v["value"] for v in row["values"] if v["corner"] == corner)
            if not math.isclose(curve[name][3], value, rel_tol=1e-4):
                raise DatasheetError(f"settle at {corner}: {name} settles to {curve[name][3]:.6g} % in its raw file, "
                                     f"values.csv gives {value}")
    ratings = hv_ratings(args.process_spec)

    out = Path(args.write)
    pngs = {name: out.parent / f"datasheet_{name}.png" for name in ("magnitude", "settling")}

    recorded, area = summaries(pages)
    span = lambda name: (min(v["value"] for v in by_name[name]["values"]), max(v["value"] for v in by_name[name]["values"]))
    link = lambda path: Path(os.path.relpath(Path(path).resolve(), out.parent.resolve())).as_posix()

    text = [
        "Written by `make datasheet` (scripts/datasheet.py) from recorded runs only.", "",
        "# cunbiq datasheet", "",
        "cunbiq is a pseudo-differential switched-capacitor low-pass biquad on IHP SG13G2, for the receive path of a "
        "network PHY ahead of its sideband ADC. Its active elements are unity-gain buffers (complementary source "
        "followers, an NMOS follower in an isolbox driving a PMOS follower) in place of op-amps. It realises "
        f"H(z) = ({charge.TARGET_NUM[0]} z^2 + {charge.TARGET_NUM[1]} z + {charge.TARGET_NUM[2]}) / "
        f"(z^2 - {-charge.TARGET_DEN[1]:g} z + {charge.TARGET_DEN[2]:g}).", "",
        "## Features", "",
        "- Low-pass biquad, flat to fs/10, at 50 MS/s (SPD low) or 12.5 MS/s (SPD high) with the same capacitors "
        "and a quarter of the bias.",
        f"- -3 dB frequency {span('cutoff')[0]:.4g} to {span('cutoff')[1]:.4g} fs over corners and both speeds, "
        f"with no trim (run W).",
        thd_feature(by_name["thd"]),
        f"- Power {by_name['power_50']['worst']:.3g} mW at 50 MS/s and {by_name['power_12']['worst']:.3g} mW at "
        "12.5 MS/s, typical (run W).",
        "- One 20 uA bias reference, one 1.2 V clock and mode interface, a sample strobe (CKOUT) for the ADC.", "",
        "## Block diagram", "",
        *block_diagram(args.readme), "",
        "## Pins", "",
        *pin_table(args.top, out_levels(by_name)), "",
        "## Operating conditions", "",
        "The filter is specified over the corners of its limits file, which span these conditions:", "",
        *conditions_table(args.limits), "",
        *vgs_section(pages["crossings"], ratings, pending), "",
        "## Performance", "",
        "Every figure below comes from one of these recorded runs:", "",
        "| Run | Command | Made | Source |", "|---|---|---|---|",
        f"| W | `signoff run {args.config}` | report of {made}, {verdict} | {source} |",
        f"| L | `signoff run {args.int_a_config}` (`make layout`) | report of {int_a_made}, {int_a_verdict} | "
        "int_a alone, from the extracted layout |",
        f"| C | `make corners` | {pages['corners']['made']} | {pages['corners']['source']} |",
        f"| M | `make mc` | {pages['mc']['made']} | {pages['mc']['source']} |",
        f"| X | `make crossings` | {pages['crossings']['made']} | {pages['crossings']['source']} |",
        f"| D | {model['command']} | page of {model['made']} | model, at tt |", "",
        "The worst value of each row is the one nearest to, or furthest beyond, its limits over the corners "
        f"({', '.join(corners)}) and the row's speeds. The margin is its distance to the nearest limit, in the "
        "row's unit, and negative where the row is missed.", "",
        *rows_table(rows, "W"), "",
        *rows_table(int_a_rows, "L"), "",
        "The noise row is an estimate from .noise of each loaded buffer and the sampled kT/C of each switched "
        "capacitor, because ngspice has no periodic noise analysis and its devices are silent in transient. "
        "The offset row takes 3 sigma of 30 fixed-seed mismatch samples at tt about their mean.", "",
        "The thd bench runs with a 1 ns maximum time step, to which THD at ss_cold is sensitive. With a finer "
        f"step it is worse than -55 dBc there, so only the specification's {by_name['thd']['high']:g} dBc is "
        "claimed.", "",
        "### Power", "",
        "AVDD and DVDD together, averaged over whole periods by the resp bench (run W). The rows judge tt alone.", "",
        *power, "",
        *power_notes, "",
        "## Curves", "",
        f"![Magnitude response]({link(pngs['magnitude'])})", "",
        "Magnitude response from the impulse response of the resp bench at each corner (run W, "
        f"{source}), and the ideal H(z). The markers are the model's gain at DC, fs/10 and fs/4 and its -3 dB "
        f"point at tt (run D), whose whole sweep is [its own plot]({link(model_pngs['sweep'])}).", "",
        f"![Model spectrum]({link(model_pngs['spectrum'])})", "",
        f"The model's 4096-point output spectrum for a coherent fs/64 tone at 1 Vpp differential output and "
        f"50 MS/s (run D): THD {model['spectrum']['THD']}, SFDR {model['spectrum']['SFDR']}.", "",
        f"![Settling]({link(pngs['settling'])})", "",
        "Settling error of int_a's output V1 and of OUT over the stretched transfer phase that settles worst, "
        "from the settle bench at each corner (run W). The dotted lines mark the nominal end of the phase and the "
        "dashed line the 0.1 % limit.", "",
        f"![int_a layout]({link(layout_png)})", "",
        f"int_a as drawn in Magic (`make layout-png`), {area} um2 (run L). Run W simulates it from its extracted "
        "layout.", "",
        "## Other recorded runs", "",
        "| Run | Page | What it adds |", "|---|---|---|",
        *[f"| {run} | doc/results/{page}.md | {what} |" for (run, what), page in
          zip(recorded, ("corners", "mc", "crossings", "layout"))],
        f"| D | doc/results/model.md | -3 dB at {model['magnitude']['-3 dB (f/fs)'][1]:.4g} fs (50 MS/s) and "
        f"{model['magnitude']['-3 dB (f/fs)'][2]:.4g} fs (12.5 MS/s), THD {model['spectrum']['THD']} |", "",
        "## Open items", "",
        "Each row of signoff/pending is a row of the specification or a part that is not met or not built yet.", "",
        "| Item | Reason |", "|---|---|",
        *[f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending], "",
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    plot_magnitude(responses, model["magnitude"], pngs["magnitude"])
    plot_settling(settling, pngs["settling"])
    out.write_text("\n".join(text))
    print(f"wrote {out} and {', '.join(str(p) for p in pngs.values())}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet from recorded runs")
    parser.add_argument("--run", default="build/signoff/cunbiq")
    parser.add_argument("--config", default="signoff/cunbiq.toml")
    parser.add_argument("--limits", default="signoff/cunbiq.limits.toml")
    parser.add_argument("--int-a", default="build/signoff/int_a")
    parser.add_argument("--int-a-config", default="signoff/int_a.toml")
    parser.add_argument("--int-a-limits", default="signoff/int_a.limits.toml")
    parser.add_argument("--results", default="doc/results")
    parser.add_argument("--model-png-dir", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--top", default="spice/cunbiq.spice")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--layout-png", default="doc/int_a_layout.png")
    parser.add_argument("--process-spec", default=None)
    parser.add_argument("--write", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    if args.process_spec is None:
        args.process_spec = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf"
    try:
        write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
