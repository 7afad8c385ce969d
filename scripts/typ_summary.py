#!/usr/bin/env python3
"""Prints the four figures of `make typ` from the logs of `signoff sim ... resp` and `... thd`.

Each log holds one line a run, "BENCH tt spd=S: name=value, ...", and resp also runs the 100 MS/s
stretch setting ("... fclk=2e+08 spd=S: ..."); only the line of the default master clock counts.
"""

import re
import sys

spd, resp, thd = sys.argv[1], sys.argv[2], sys.argv[3]
want = [("resp", "gain_1mhz", "gain at 1 MHz", "V/V"), ("resp", "droop_fs10_db", "gain at fs/10 less the DC gain", "dB"),
        ("resp", "f3db_rel", "-3 dB frequency", "x fs"), ("thd", "thd_dbc", "THD, 1 Vpp differential", "dBc")]
runs = {}
for bench, path in (("resp", resp), ("thd", thd)):
    for line in open(path):
        match = re.match(rf"{bench} tt spd=[\d.]+: (.*)$", line.strip())
        if match:
            runs[bench] = dict(re.findall(r"(\w+)=([^,\s]+)", match[1]))
fs = 50e6 if spd == "0" else 12.5e6
print(f"cunbiq at typical, SPD={spd} (fs = {fs / 1e6:g} MS/s), whole filter on transistors (schematic):")
missing = []
for bench, name, words, unit in want:
    try:
        value = float(runs[bench][name])
    except (KeyError, ValueError):
        missing.append(name)
        continue
    extra = f"  ({value * fs / 1e6:.3f} MHz)" if name == "f3db_rel" else ""
    print(f"  {words:32s} {value:10.4g} {unit}{extra}")
if missing:
    sys.exit(f"typ: no figure {', '.join(missing)} in the runs' output (see {resp} and {thd})")
