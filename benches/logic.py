"""logic: clkctl's testbench around the model and its reset test, in Icarus, on the RTL and on the
Yosys netlist with the kit's cell models."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/clkctl.sv"
NETLIST = ROOT / "build/clkctl/clkctl.v"
BENCH = ROOT / "tb/clkctl_tb.sv"
RESET_TEST = ROOT / "tb/clkctl_reset_tb.sv"
MODEL_DIR = ROOT / "model"
SEED = 1

# Icarus reports the cell models' conditional edge paths (ifnone) as unsupported and skips them;
# they hold no function, and Icarus ignores specify blocks anyway.
IGNORED_WARNING = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


class BenchError(Exception):
    pass


def read_count(text, name):
    """The one value printed as 'name = N' (a whole number), else BenchError."""
    values = []
    for line in text.splitlines():
        if re.match(rf"\s*{re.escape(name)}\s*=", line):
            found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
            if not found:
                raise BenchError(f"unreadable line: {line.strip()!r}")
            values.append(int(found.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N', expected exactly one")
    if "$finish called" not in text:
        raise BenchError("the simulation did not reach $finish")
    return values[0]


def cell_models():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for f in files:
        if not f.is_file():
            raise BenchError(f"no cell model {f}")
    return files


def model_sources():
    files = sorted(MODEL_DIR.glob("*.sv"))
    if not (MODEL_DIR / "cunbiq_model.sv").is_file():
        raise BenchError(f"no model {MODEL_DIR / 'cunbiq_model.sv'}")
    return files


def netlist():
    if not NETLIST.is_file():
        raise BenchError(f"no netlist {NETLIST}: run make clkctl")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}: run make clkctl")
    return NETLIST


def simulate(work, name, top, sources, figure, flags=()):
    vvp = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_cmd = ["iverilog", "-g2012", *flags, "-s", top, "-o", str(vvp), *map(str, sources)]
    done = subprocess.run(compile_cmd, capture_output=True, text=True)
    messages = [m for m in (done.stdout + done.stderr).splitlines() if not IGNORED_WARNING.search(m)]
    (work / f"{name}.compile.log").write_text(" ".join(compile_cmd) + "\n" + "\n".join(messages) + "\n")
    if done.returncode != 0:
        raise BenchError(f"{name}: iverilog failed:\n" + "\n".join(messages[-20:]))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+seed={SEED}"], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode} (log {log})")
    for line in done.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}", file=sys.stderr)
    return read_count(done.stdout, figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        model = model_sources()
        gates = [netlist(), *cell_models()]
        failures_rtl = simulate(work, "bench_rtl", "clkctl_tb", [BENCH, *model, RTL], "failures", ["-Wall"])
        failures_gates = simulate(work, "bench_gates", "clkctl_tb", [BENCH, *model, *gates], "failures")
        unknowns_rtl = simulate(work, "reset_rtl", "clkctl_reset_tb", [RESET_TEST, RTL], "unknowns", ["-Wall"])
        unknowns_gates = simulate(work, "reset_gates", "clkctl_reset_tb", [RESET_TEST, *gates], "unknowns")
    except (BenchError, OSError) as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    print(f"failures_rtl = {failures_rtl}")
    print(f"failures_gates = {failures_gates}")
    print(f"unknowns_rtl = {unknowns_rtl}")
    print(f"unknowns_gates = {unknowns_gates}")
    print(f"failures = {failures_rtl + failures_gates}")
    print(f"unknowns = {unknowns_rtl + unknowns_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
