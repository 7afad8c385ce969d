#!/usr/bin/env python3
"""Writes doc/results/ from the run folders of `make crossings`, `make corners` and `make mc`.

Every run folder that signoff made is read: a run that stopped, printed an error or lacks a figure
is listed as such, never left out. Verdicts are signoff's own (spec/table.md); this script only
gathers values.
"""

import argparse
import datetime
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|traceback|fatal)\b|timestep too small|simulation interrupted|run aborted", re.I)


class ResultsError(Exception):
    pass


class Run:
    def __init__(self, bench, folder, corner, params, sample):
        self.bench, self.folder, self.corner, self.params, self.sample = bench, folder, corner, params, sample
        self.figures, self.errors, self.notes = {}, [], []
        self.made = None

    def value(self, name):
        """The figure when the run printed it exactly once, else None."""
        values = self.figures.get(name, [])
        return values[0] if len(values) == 1 else None


def split_point(name, corners):
    """(corner, {parameter: value}, sample) from a run folder's name such as ss_hot_spd_0.0_sample_3."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise ResultsError(f"run folder {name} belongs to none of the corners {', '.join(corners)}")
    rest = name[len(corner):]
    sample = None
    match = re.search(r"_sample_(\d+)$", rest)
    if match:
        sample = int(match[1])
        rest = rest[:match.start()]
    params = {}
    while rest:
        match = re.match(r"_([a-z]\w*?)_(-?[\d.]+(?:e[-+]?\d+)?)(?=_[a-z]|$)", rest, re.I)
        if not match:
            raise ResultsError(f"run folder {name}: can't read {rest!r} as parameters")
        params[match[1]] = float(match[2])
        rest = rest[match.end():]
    return corner, params, sample


def read_figures(text):
    """{name: [values]} of every 'name = number' line, and the lines that report a failure."""
    figures, errors = {}, []
    for line in text.splitlines():
        if FAILURE.search(line):
            errors.append(line.strip())
            continue
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                continue
    return figures, errors


def read_run(bench, folder, corners):
    corner, params, sample = split_point(folder.name, corners)
    run = Run(bench, folder, corner, params, sample)
    logs = [("run.log", folder / "run.log")]
    if (folder / "post.log.cmd").exists():
        logs.append(("post.log", folder / "post.log"))
    for label, path in logs:
        if not path.exists():
            run.errors.append(f"no {label}: the run did not finish")
            continue
        figures, errors = read_figures(path.read_text(errors="replace"))
        for name, values in figures.items():
            run.figures.setdefault(name, []).extend(values)
        run.errors += errors
        if label == "post.log":
            run.notes += [line.strip() for line in path.read_text(errors="replace").splitlines() if line.startswith("worst ")]
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        run.made = max(run.made, stamp) if run.made else stamp
    return run


def collect(spec, corners):
    """Every run under spec/BENCH/POINT/, as Run objects."""
    if not spec.is_dir():
        raise ResultsError(f"{spec} does not exist: the runs were not made")
    runs = [read_run(bench.name, folder, corners) for bench in sorted(spec.iterdir()) if bench.is_dir()
            for folder in sorted(bench.iterdir()) if folder.is_dir()]
    if not runs:
        raise ResultsError(f"{spec} holds no run folder")
    return runs


def signoff_table(spec):
    """signoff's own table of rows (spec/table.md), as it wrote it."""
    path = spec / "table.md"
    if not path.exists():
        raise ResultsError(f"{path} does not exist: signoff wrote no table of rows")
    return path.read_text().strip()


def provenance(runs, stamp=None):
    """The commit that the runs were made on (from the file the make target wrote before them) and
    the span of the runs' times, UTC."""
    if stamp is None:
        raise ResultsError("no commit file: the make target records the commit before the runs")
    try:
        commit = Path(stamp).read_text().strip()
    except OSError as error:
        raise ResultsError(f"{stamp}: {error.strerror}: the commit of the runs is unknown") from None
    if not commit:
        raise ResultsError(f"{stamp} is empty: the commit of the runs is unknown")
    times = sorted(run.made for run in runs if run.made)
    span = "no run finished" if not times else (f"{times[0]:%Y-%m-%d %H:%M} to {times[-1]:%Y-%m-%d %H:%M} UTC")
    dirty = commit.endswith("-dirty")
    return f"commit {commit.removesuffix('-dirty')}" + (" with local changes" if dirty else ""), span


def sources(config):
    """What the runs simulated, as "from the ...": the cells that a configuration takes from their
    extracted layout ([[cell]] with `extracted`), and the schematic for the rest."""
    cells = [c["name"] for c in tomllib.loads(Path(config).read_text()).get("cell", []) if c.get("extracted")]
    if not cells:
        return "from the schematic"
    return f"from the extracted layout of {', '.join(cells)} and the schematics of the other blocks"


def number(value, digits=4):
    if value is None:
        return "missing"
    if math.isnan(value):
        return "nan"
    return f"{value:.{digits}g}"


def several(values):
    return " / ".join(number(v) for v in values) if values else "missing"


def failures(runs, wanted, expected=(), extra=(), single=True):
    """Table lines for every run that reported an error or lacks a wanted figure, and for every
    expected (bench, corner) that has no run at all."""
    lines = list(extra) + [f"| {bench} | {corner} | no run folder: the run was not made |" for bench, corner in expected
                           if not any(r.bench == bench and r.corner == corner for r in runs)]
    for run in runs:
        missing = [name for name in wanted.get(run.bench, ()) if name not in run.figures]
        repeated = [name for name in wanted.get(run.bench, ()) if single and len(run.figures.get(name, [])) > 1]
        if run.errors or missing or repeated:
            why = "; ".join(run.errors[:2] + ([f"no {', '.join(missing)}"] if missing else [])
                            + ([f"{', '.join(repeated)} printed more than once"] if repeated else []))
            lines.append(f"| {run.bench} | {run.folder.name} | {why.replace('|', '/')} |")
    if not lines:
        return ["Every run finished and printed its figures."]
    return ["| Bench | Run | Failure |", "|---|---|---|"] + lines


# ---- crossings ----

def crossings(args):
    config = tomllib.loads(Path(args.config).read_text())
    corners = [c["name"] for c in config["corner"]]
    spec = Path(args.out) / "spec"
    runs = collect(spec, corners)
    verdict = [line for line in Path(args.log).read_text(errors="replace").splitlines() if line.startswith("SIGNOFF ")] if Path(args.log).exists() else []
    commit, span = provenance(runs, args.commit)
    wanted = {}
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        wanted.setdefault(bench, []).append(name)

    out = [f"Written by `make crossings` (scripts/results.py crossings) from `signoff run {args.config}`.", "",
           "# Crossings", "",
           f"Runs made {span}, on {commit}, {sources(args.config)}. The verdict of the run was "
           f"{verdict[-1] if verdict else 'not printed (the run stopped before its verdict)'}.", "",
           "## Conditions", "", "| Corner | MOS | AVDD (V) | DVDD (V) | Temperature (C) | Resistors | Capacitors |",
           "|---|---|---|---|---|---|---|"]
    for c in config["corner"]:
        out.append(f"| {c['name']} | mos_{c['process']} | {c['vdd']} | {c['params']['dvdd']} | {c['temp']} | "
                   f"{c.get('res', 'typ')} | {c.get('cap', 'typ')} |")
    out += ["", "## Rows", "", "signoff's table of the rows (worst value and where):", "", signoff_table(spec), "",
            "Each row's figure at each corner (spd 0 unless named):", ""]
    used = [c for c in corners if any(c in row.get("corners", corners) for row in config.get("spec", []))]
    out += ["| Row | Limit | " + " | ".join(used) + " |", "|---|---|" + "---|" * len(used)]
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        limit = " to ".join(str(row[k]) for k in ("min", "max") if k in row)
        limit = f"{'>= ' if 'max' not in row else '<= ' if 'min' not in row else ''}{limit} {row.get('unit', '')}".strip()
        cells = []
        for corner in used:
            if corner not in row.get("corners", corners):
                cells.append("")
                continue
            values = [(r.params.get("spd"), r.figures.get(name, [])) for r in runs if r.bench == bench and r.corner == corner and r.sample is None]
            if not values:
                cells.append("not run")
                continue
            shown = [several(v) + (f" (spd {s:g})" if s and s > 0.5 else "") for s, v in sorted(values, key=lambda x: x[0] or 0)]
            cells.append(", ".join(shown))
        out.append(f"| {row['name']} | {limit} | " + " | ".join(cells) + " |")
    out += ["", "## Other printed figures", "", "Printed by the benches and judged by no row:", ""]
    extra = [("clkgen", "lsh_delay_ns"), ("clkgen", "lsh_rise_delay_ns"), ("clkgen", "lsh_fall_delay_ns"),
             ("clkgen", "ckout_delay_ns"), ("buf", "i_a_ma"), ("buf", "i_b_ma"), ("buf", "su_a_ns"), ("buf", "su_b_ns"),
             ("vmax", "vgb_max_v"), ("vmax", "vjb_max_v"), ("vmax", "vgs_over_rating_count")]
    out += ["| Figure | " + " | ".join(used) + " |", "|---|" + "---|" * len(used)]
    for bench, name in extra:
        cells = []
        for corner in used:
            values = [r.figures.get(name, []) for r in runs if r.bench == bench and r.corner == corner and r.sample is None]
            cells.append(", ".join(several(v) for v in values) if values else "")
        if any(cells):
            out.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    notes = [(r.corner, note) for r in runs if r.bench == "vmax" for note in r.notes if note.startswith("worst vgs_max_v")]
    if notes:
        out += ["", "## Device voltages", "", "The device with the highest gate to source or drain voltage in each block (bench vmax). The kit's "
                "process specification rates the hv MOS at VGS of at most 3.3 V (at 27 C, for L of at least 0.6 um "
                "NMOS and 0.5 um PMOS, sections 2.4 and 2.5) and gives no drain to source rating but the breakdown "
                "BVDSS of at least 5.3 V.", "",
                "| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |", "|---|---|---|---|---|---|---|"]
        for corner, note in notes:
            match = re.match(r"worst vgs_max_v in (\S+): ([\d.]+) V at (\S+) \((\S+), L (\S+) um\) at ([\d.]+) ns", note)
            if not match:
                raise ResultsError(f"vmax at {corner}: can't read the line {note!r}")
            out.append(f"| {corner} | " + " | ".join(match.groups()) + " |")
    expected = {(row["figure"].split(".")[0], corner) for row in config.get("spec", []) for corner in row.get("corners", corners)}
    out += ["", "## Failed runs", ""] + failures(runs, wanted, sorted(expected), single=False)
    return "\n".join(out) + "\n"


# ---- corners and mc ----

FIGURES = [("resp", "gain_1mhz", "Gain at 1 MHz", "V/V"), ("resp", "droop_fs10_db", "Gain at fs/10 less the DC gain", "dB"),
           ("resp", "f3db_rel", "-3 dB frequency", "x fs"), ("thd", "thd_dbc", "THD, 1 Vpp differential", "dBc")]


def limits(path):
    """{'bench.name': (min, max)} of the limits file's rows, for the margin that picks a worst."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    out = {}
    for row in rows:
        if row.get("stretch"):
            continue
        low, high = out.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        out[row["figure"]] = (low, high)
    return out


def margin(value, bounds):
    """Distance inside the nearest limit (negative outside it); nan counts as the worst of all."""
    low, high = bounds
    if low is None and high is None:
        raise ResultsError("a figure with neither limit has no worst")
    if math.isnan(value):
        return -math.inf
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def worst(values, bounds):
    """(value, key) with the least margin, from {key: value}."""
    if not values:
        raise ResultsError("no value to pick a worst from")
    key = min(values, key=lambda k: margin(values[k], bounds))
    return values[key], key


def main_runs(runs, speed=0.0):
    """The runs at the master clock of the corner (the 100 MS/s stretch setting left out) and the given spd."""
    return [r for r in runs if r.params.get("spd", speed) == speed and r.params.get("fclk", 100e6) == 100e6]


def corners_doc(args):
    names = args.corners.split(",")
    runs = main_runs(collect(Path(args.out) / "spec", names))
    bounds = limits(args.limits)
    commit, span = provenance(runs, args.commit)
    out = [f"Written by `make corners` (scripts/results.py corners) from `{args.command}`.", "", "# Corners", "",
           f"Runs made {span}, on {commit}, {sources(args.design)}, at SPD=0 (50 MS/s). The corners are those of the "
           "limits file.", "", "| Figure | Limit | Unit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for bench, name, words, unit in FIGURES:
        low, high = bounds[f"{bench}.{name}"]
        limit = f"{low} to {high}" if low is not None and high is not None else f"<= {high}" if high is not None else f">= {low}"
        cells = []
        for corner in names:
            found = [r for r in runs if r.bench == bench and r.corner == corner and r.sample is None]
            cells.append(number(found[0].value(name)) if found else "not run")
        out.append(f"| {words} | {limit} | {unit} | " + " | ".join(cells) + " |")
    wanted = {"resp": ["gain_1mhz", "droop_fs10_db", "f3db_rel"], "thd": ["thd_dbc"]}
    out += ["", "## Failed runs", ""] + failures(runs, wanted, [(b, c) for b in wanted for c in names])
    return "\n".join(out) + "\n"


def mc_doc(args):
    runs = main_runs(collect(Path(args.out) / "spec", ["tt"]))
    bounds = limits(args.limits)
    commit, span = provenance(runs, args.commit)
    samples = [r for r in runs if r.sample is not None]
    drawn = list(range(1, args.samples + 1))
    out = [f"Written by `make mc` (scripts/results.py mc) from `{args.command}`.", "", "# Mismatch at typical", "",
           f"Runs made {span}, on {commit}, {sources(args.design)}, at tt and SPD=0 (50 MS/s), with {args.samples} "
           "fixed-seed samples. Mean and sigma (the sample standard deviation) are given only where every sample "
           "gave the figure; otherwise the samples that did not are listed. The worst sample is the one nearest to, "
           "or furthest beyond, a limit of the figure's rows.", "",
           "| Figure | Limit | Unit | Nominal | Samples with a figure | Mean | Sigma | Worst (sample) | Samples without |",
           "|---|---|---|---|---|---|---|---|---|"]
    rows = FIGURES + [("resp", "offset_mv", "Output offset before the impulse", "mV")]
    for bench, name, words, unit in rows:
        nominal = [r.value(name) for r in runs if r.bench == bench and r.sample is None]
        values = {r.sample: r.value(name) for r in samples if r.bench == bench and r.value(name) is not None}
        finite = {k: v for k, v in values.items() if not math.isnan(v)}
        without = [k for k in drawn if k not in finite]
        if name == "offset_mv":
            limit, pick = "", (max(finite.items(), key=lambda kv: abs(kv[1]))[::-1] if finite else None)
        else:
            low, high = bounds[f"{bench}.{name}"]
            limit = f"{low} to {high}" if low is not None and high is not None else f"<= {high}" if high is not None else f">= {low}"
            pick = worst(values, bounds[f"{bench}.{name}"]) if values else None
        whole = not without and len(finite) > 1
        mean = number(statistics.fmean(finite.values())) if whole else "not given"
        sigma = number(statistics.stdev(finite.values()), 3) if whole else "not given"
        shown = f"{number(pick[0])} ({pick[1]})" if pick else "missing"
        listed = ", ".join(str(k) for k in without) if without else "none"
        out.append(f"| {words} | {limit} | {unit} | {number(nominal[0]) if nominal else 'not run'} | "
                   f"{len(finite)} of {args.samples} | {mean} | {sigma} | {shown} | {listed} |")
    offsets = sorted((r.sample, r.value("offset_mv")) for r in samples if r.bench == "resp")
    if offsets:
        out += ["", "## Offset per sample", "",
                "The mean differential output over the three samples before the impulse (bench resp, offset_mv):", "",
                "| Sample | Offset (mV) |", "|---|---|"] + [f"| {s} | {number(v)} |" for s, v in offsets]
    wanted = {"resp": ["gain_1mhz", "droop_fs10_db", "f3db_rel", "offset_mv"], "thd": ["thd_dbc"]}
    lost = [f"| {bench} | samples | {count} of {args.samples} samples have a run folder |" for bench in wanted
            if (count := len({r.sample for r in samples if r.bench == bench})) != args.samples]
    out += ["", "## Failed runs", ""] + failures(runs, wanted, [(b, "tt") for b in wanted], lost)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["crossings", "corners", "mc"])
    parser.add_argument("--out", required=True, help="signoff's output folder (holding spec/)")
    parser.add_argument("--write", required=True, help="the Markdown file to write")
    parser.add_argument("--config", default="signoff/crossings/crossings.toml")
    parser.add_argument("--log", default="build/results/crossings.log", help="signoff run's output (crossings)")
    parser.add_argument("--limits", default="signoff/cunbiq.limits.toml")
    parser.add_argument("--design", default="signoff/cunbiq.toml", help="the configuration of the corners and mc runs")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples that the run made (mc)")
    parser.add_argument("--commit", help="file holding `git describe --always --dirty` as it was before the runs")
    parser.add_argument("--command", default="", help="the signoff command that made the runs")
    args = parser.parse_args(argv)
    try:
        text = {"crossings": crossings, "corners": corners_doc, "mc": mc_doc}[args.kind](args)
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results: {args.kind}: {error}")
    Path(args.write).parent.mkdir(parents=True, exist_ok=True)
    Path(args.write).write_text(text)
    print(f"results: wrote {args.write}")
    incomplete = [line for line in text.split("## Failed runs", 1)[1].splitlines() if line.startswith("| ") and not line.startswith("| Bench")]
    if incomplete:
        sys.exit(f"results: {len(incomplete)} failed or incomplete runs, listed in {args.write}")


if __name__ == "__main__":
    main()
