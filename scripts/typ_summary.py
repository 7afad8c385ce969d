#!/usr/bin/env python3
"""Prints the four figures of `make typ` from the logs of `signoff sim ... resp` and `... thd`.

Each log holds one line a run, "BENCH tt [fclk=F ]spd=S: name=value, ..."; only the line of the
100 MHz master clock and the asked SPD counts.
"""

import re
import sys
import tomllib

spd, resp, thd, config = sys.argv[1:5]
want = [("resp", "gain_1mhz", "gain at 1 MHz", "V/V"), ("resp", "droop_fs10_db", "gain at fs/10 less the DC gain", "dB"),
        ("resp", "f3db_rel", "-3 dB frequency", "x fs"), ("thd", "thd_dbc", "THD, 1 Vpp differential", "dBc")]
runs = {}
for bench, path in (("resp", resp), ("thd", thd)):
    for line in open(path):
        match = re.match(rf"{bench} tt (?:fclk=(\S+) )?spd=([\d.]+): (.*)$", line.strip())
        if match and (match[1] is None or float(match[1]) == 100e6) and float(match[2]) == float(spd):
            runs[bench] = dict(re.findall(r"(\w+)=([^,\s]+)", match[3]))
fs = 50e6 if spd == "0" else 12.5e6
drawn = [c["name"] for c in tomllib.loads(open(config).read()).get("cell", []) if c.get("extracted")]
source = (f"{', '.join(drawn)} from the extracted layout, the other blocks from their schematics" if drawn
          else "every block from its schematic")
print(f"cunbiq at typical, SPD={spd} (fs = {fs / 1e6:g} MS/s), whole filter on transistors ({source}):")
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
