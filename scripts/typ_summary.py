#!/usr/bin/env python3
"""Prints the four figures of `make typ` from the logs of `signoff sim ... resp` and `... thd`."""

import re
import sys

spd, resp, thd = sys.argv[1], sys.argv[2], sys.argv[3]
text = open(resp).read() + open(thd).read()
want = [("gain_1mhz", "gain at 1 MHz", "V/V"), ("droop_fs10_db", "gain at fs/10 less the DC gain", "dB"),
        ("f3db_rel", "-3 dB frequency", "x fs"), ("thd_dbc", "THD, 1 Vpp differential", "dBc")]
fs = 50e6 if spd == "0" else 12.5e6
print(f"cunbiq at typical, SPD={spd} (fs = {fs / 1e6:g} MS/s), whole filter on transistors (schematic):")
missing = []
for name, words, unit in want:
    found = re.findall(rf"\b{name}=(\S+?)(?:,|\s|$)", text)
    if not found:
        missing.append(name)
        continue
    value = float(found[-1])
    extra = f"  ({value * fs / 1e6:.3f} MHz)" if name == "f3db_rel" else ""
    print(f"  {words:32s} {value:10.4g} {unit}{extra}")
if missing:
    sys.exit(f"typ: no figure {', '.join(missing)} in the runs' output")
