"""flow: clkctl through the stock OpenROAD flow (ORFS) on ihp-sg13g2, then its routing and DRC
violations and its worst slack at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/clkctl.sdc"
STA = ROOT / "flow/sta.tcl"
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "clkctl"
THREADS = 2
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path).read_text(errors="replace")


# Report readers

def route_log_violations(text):
    """The last 'Number of violations = N' of the detailed router's log."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return int(counts[-1])


def route_report_violations(text):
    """Violations listed in the detailed router's DRC report (empty when there are none)."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise FlowError("the detailed router's DRC report lists no violation in a readable form")
    return count


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from the last check_antennas of the router's log."""
    nets = re.findall(r"Found\s+(\d+)\s+net violations", text)
    pins = re.findall(r"Found\s+(\d+)\s+pin violations", text)
    if not nets or not pins:
        raise FlowError("the detailed router's log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(text):
    """Items of a KLayout report database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as err:
        raise FlowError(f"the KLayout DRC report can't be read: {err}")
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise FlowError("the KLayout DRC report is not a report database with items")
    return len(root.find("items").findall("item"))


def sta_figures(text):
    """clocks, setup_ns and hold_ns printed once each by flow/sta.tcl."""
    figures = {}
    for name in ("clocks", "setup_ns", "hold_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines '{name} = ...' in the timing log, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name}: {found[0]!r}")
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{name} = {found[0]} is no slack (no timed path?)")
        figures[name] = value
    if figures["clocks"] != 1:
        raise FlowError(f"{figures['clocks']:g} clocks in the timing run, expected CLK alone")
    return figures


# Runs

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {home}")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return home


def run_flow(home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    env = dict(os.environ, NUM_CORES=str(THREADS), TMPDIR="/tmp")
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               "finish"]
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError(f"the flow failed (log {log}):\n" + "\n".join(tail))


def run_drc(home, gds, density):
    """The platform's KLayout deck on the final GDS, with or without its global density rules."""
    deck = home / "platforms" / PLATFORM / "drc/sg13g2_minimal.lydrc"
    name = "drc_density" if density else "drc"
    report = WORK / f"{name}.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
               "-rd", f"densityRules={'true' if density else 'false'}", "-r", str(deck)]
    with open(WORK / f"{name}.log", "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    if done.returncode != 0:
        raise FlowError(f"KLayout's DRC failed (log {WORK / (name + '.log')})")
    return drc_violations(read_text(report))


def corner_lib(home, corner):
    """The Liberty that the platform gives the flow for this corner (SLOW_LIB_FILES, FAST_LIB_FILES)."""
    name = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    lib = home / "platforms" / PLATFORM / "lib" / name
    if not lib.is_file():
        raise FlowError(f"no {corner} Liberty {lib}")
    return lib


def run_sta(home, corner):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIB=str(corner_lib(home, corner)),
               FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"))
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                              stdout=out, stderr=subprocess.STDOUT, env=env)
    text = read_text(log)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed (log {log})")
    return sta_figures(text)


def main():
    try:
        home = flow_home()
        run_flow(home)
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        results = WORK / "results" / PLATFORM / DESIGN / "base"
        route_text = read_text(logs / "5_2_route.log")
        route_log = route_log_violations(route_text)
        route_report = route_report_violations(read_text(reports / "5_route_drc.rpt"))
        if route_log != route_report:
            raise FlowError(f"the router's log gives {route_log} violations and its report {route_report}")
        antennas = antenna_violations(route_text)

        # The deck's global density rules (Activ, GatPoly and metal coverage) are judged on the
        # whole chip after fill, which a 100 um block can't stand in for, so the violations
        # leave them out and they are printed apart.
        drc = run_drc(home, results / "6_final.gds", density=False)
        density = run_drc(home, results / "6_final.gds", density=True) - drc

        timing = {corner: run_sta(home, corner) for corner in CORNERS}
    except (FlowError, OSError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    print(f"route_violations = {route_log}")
    print(f"antenna_violations = {antennas}")
    print(f"drc_violations = {drc}")
    print(f"density_violations = {density}")
    print(f"violations = {route_log + antennas + drc}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {timing[corner]['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {timing[corner]['hold_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
