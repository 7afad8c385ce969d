#!/usr/bin/env python3
"""Core-minutes of a whole sign-off run, per bench, from its logs' times (the README's table)."""

import sys
from collections import defaultdict
from pathlib import Path

LIMIT_MIN = 10.0


def runs(folder):
    """(group, seconds) for every command that signoff logged: its .cmd file is written at the
    start, the log it names last at the end."""
    for cmd in sorted(folder.rglob("*.log.cmd")):
        log = cmd.with_suffix("")
        if not log.exists():
            raise SystemExit(f"ci_cost: {cmd} has no {log.name}: a run did not finish")
        # a fault's whole run wraps the bench runs logged below it: count those once
        if cmd.name == "run.log.cmd" and any((cmd.parent / "run").rglob("*.log.cmd")):
            continue
        parts = cmd.relative_to(folder).parts
        if parts[0] == "spec" and len(parts) > 2:
            group = parts[1]
        elif parts[0] == "faults" and len(parts) > 2:
            group = f"fault {parts[1]}"
        else:
            group = "/".join(parts[:-1]) or parts[0]
        yield group, log.stat().st_mtime - cmd.stat().st_mtime, cmd.parent


def main():
    folders = [Path(p) for p in sys.argv[1:]] or sorted(Path("build/signoff").glob("*"))
    table = defaultdict(list)
    for folder in folders:
        if not folder.is_dir():
            raise SystemExit(f"ci_cost: no folder {folder}")
        for group, seconds, where in runs(folder):
            table[(folder.name, group)].append((seconds, where))
    if not table:
        raise SystemExit("ci_cost: no run logs found")
    total = 0.0
    print("| Configuration | Bench | Logged steps (runs and post scripts) | Core-minutes | Longest step (min) |")
    print("|---|---|---|---|---|")
    for (cfg, group), items in sorted(table.items()):
        minutes = sum(s for s, _ in items) / 60
        longest = max(s for s, _ in items) / 60
        total += minutes
        print(f"| {cfg} | {group} | {len(items)} | {minutes:.1f} | {longest:.1f} |")
    print(f"| all | | {sum(len(v) for v in table.values())} | {total:.1f} | |")
    over = [(s / 60, w) for items in table.values() for s, w in items if s / 60 > LIMIT_MIN]
    for minutes, where in over:
        print(f"ci_cost: {where} took {minutes:.1f} min, over {LIMIT_MIN:g}", file=sys.stderr)
    return 1 if over else 0


sys.exit(main())
