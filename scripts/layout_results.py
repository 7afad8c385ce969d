#!/usr/bin/env python3
"""Writes doc/results/layout.md from the run folder of `signoff run signoff/int_a.toml`."""

import argparse
import json
import re
import sys
from pathlib import Path

from datasheet import DatasheetError, need, number, read_limits, read_table_md, read_values, stamp

UNITS = {"um2": "um2", "fF": "fF"}


def verdict_line(log):
    lines = [line.strip() for line in need(log, "make layout").read_text().splitlines() if line.strip()]
    if not lines or not re.match(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b", lines[-1]):
        raise DatasheetError(f"{log}: its last line is not signoff's verdict")
    return lines[-1]


def commit_of(path):
    commit = need(path, "make layout").read_text().strip()
    dirty = commit.endswith("-dirty")
    return f"commit {commit.removesuffix('-dirty')}" + (" with local changes" if dirty else "")


def write(args):
    folder = Path(args.out)
    report_path = need(folder / "report.json", f"signoff run {args.config}")
    try:
        report = json.loads(report_path.read_text())
        checks, figures = report["checks"], report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path}: not a signoff report ({error})") from None
    verdict = verdict_line(args.log)
    if not verdict.startswith(f"SIGNOFF {report['verdict']}"):
        raise DatasheetError(f"{args.log} ends {verdict!r}, {report_path} gives the verdict {report['verdict']}")
    for name in ("drc", "lvs", "pex", "spec"):
        if name not in checks:
            raise DatasheetError(f"{report_path}: no check {name}")

    specs, corners = read_limits(args.limits)
    table = read_table_md(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")

    out = [f"Written by `make layout` (scripts/layout_results.py) from `signoff run {args.config}`.", "",
           "# int_a layout", "",
           f"Run made {stamp(report_path)}, on {commit_of(args.commit)}, from the extracted layout of int_a "
           "(Magic's extraction of the drawing with the isolbox put back, `make layout-files`). "
           f"The verdict of the run was {verdict}.", "",
           "## Checks", "",
           "| Check | Status | Item | Result |", "|---|---|---|---|"]
    for name, check in checks.items():
        items = check.get("items", [])
        if not items:
            note = "; ".join(check.get("notes", [])) or "no item"
            out.append(f"| {name} | {check['status']} | | {note} |")
        for item in items:
            text = item["text"].replace("|", "/")
            if item.get("pending"):
                text += " (open item of signoff/pending)"
            out.append(f"| {name} | {check['status']} | {item['name']} ({item['status']}) | {text} |")

    out += ["", "## Figures", "", "| Figure | Value | Unit |", "|---|---|---|"]
    for name, value in figures.items():
        unit = next((u for suffix, u in UNITS.items() if name.endswith("_" + suffix)), "")
        if name.startswith("spec."):
            unit = next((row["Unit"] for row in table for spec in specs
                         if spec["name"] == name[5:] and spec["about"] == row["Row"]), "")
        out.append(f"| {name} | {number(value, 6)} | {unit} |")

    out += ["", "## Rows", "", "The figure of each row at each corner, from the extracted layout:", "",
            "| Row | Limit | Unit | " + " | ".join(corners) + " | Worst | Where | Status |",
            "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in table:
        spec = next((s for s in specs if s["about"] == row["Row"]), None)
        if spec is None:
            raise DatasheetError(f"{folder}/spec/table.md: the row {row['Row']!r} is in no [[spec]] of {args.limits}")
        cells = []
        for corner in corners:
            found = [v["value"] for v in values if v["row"] == spec["name"] and v["corner"] == corner]
            cells.append(" / ".join(number(v) for v in found) or "missing")
        out.append(f"| {spec['name']} | {row['Limit']} | {row['Unit']} | " + " | ".join(cells) +
                   f" | {number(row['Worst'])} | {row['Where']} | {row['Status']} |")

    notes = [note for check in checks.values() for note in check.get("notes", []) if check.get("items")]
    if notes:
        out += ["", "## Notes of the run", "", *[f"- {note}" for note in notes]]
    Path(args.write).write_text("\n".join(out) + "\n")
    print(f"wrote {args.write}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/results/layout.md from signoff's int_a run")
    parser.add_argument("--out", default="build/signoff/int_a")
    parser.add_argument("--config", default="signoff/int_a.toml")
    parser.add_argument("--limits", default="signoff/int_a.limits.toml")
    parser.add_argument("--log", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--write", default="doc/results/layout.md")
    args = parser.parse_args(argv)
    try:
        write(args)
    except DatasheetError as error:
        print(f"layout_results: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
