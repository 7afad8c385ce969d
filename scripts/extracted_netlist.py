#!/usr/bin/env python3
"""Writes int_a's extracted netlist that signoff simulates: Magic's extraction of the drawing (made
by `signoff extract` against the schematic without the isolbox), with the schematic's isolbox
element put back on the extracted nets and each transistor's parallel fingers merged.

    python3 scripts/extracted_netlist.py MAGIC_NETLIST SCHEMATIC OUT

Magic extracts the follower's isolated p-well as its own net but has no isolbox device, so the
box's two junctions (about 50 fF on NS at tt) would be missing. The box's size comes from the
schematic, whose size the drawing follows.

Magic writes one transistor a finger (429 in int_a), and each costs a PSP evaluation. Fingers of
one model, width and length on the same four nets become one instance with w their total, ng their
count and as, ad, ps, pd their sums, which the kit's subcircuit takes as given (it adjusts junctions
for ng only when as is 0). Every capacitor is kept.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def subcircuits(text):
    """{name: (ports, [element words])} of a SPICE file, continuation lines joined. xschem writes a
    top cell's own .subckt and .ends lines as comments (**.subckt), and these count too."""
    text = text.replace("\n+", " ")
    found, name = {}, None
    for line in text.splitlines():
        words = line.removeprefix("**").split() if re.match(r"\*\*\.(subckt|ends)", line, re.I) else line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None and not words[0].startswith("."):
            found[name][1].append(words)
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"extracted_netlist: cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def merged_fingers(lines):
    """The netlist's lines with the parallel fingers of each transistor as one instance."""
    groups, order, out = defaultdict(list), [], []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(hv|lv)_[np]mos", words[5]):
            values = dict(word.split("=", 1) for word in words[6:])
            d, g, s, b = words[1:5]
            if s < d:
                d, s = s, d
                values["as"], values["ad"] = values["ad"], values["as"]
                values["ps"], values["pd"] = values["pd"], values["ps"]
            key = (words[5], d, g, s, b, values["w"], values["l"])
            if key not in groups:
                order.append(key)
                out.append(key)
            groups[key].append(values)
        else:
            out.append(line)
    text = []
    for n, item in enumerate(out):
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, d, g, s, b, w, l = item
        fingers = groups[item]
        sums = {key: sum(number(f[key]) for f in fingers) for key in ("as", "ad", "ps", "pd")}
        text.append(f"XM{order.index(item)} {d} {g} {s} {b} {model} w={number(w) * len(fingers) * 1e6:.6g}u l={l} "
                    f"ng={len(fingers)} as={sums['as']:.6g} ad={sums['ad']:.6g} ps={sums['ps']:.6g} pd={sums['pd']:.6g} pre_layout=0")
    return text


def main(magic_path, schematic_path, out_path):
    magic = Path(magic_path).read_text()
    top = re.search(r"^\.subckt\s+(\S+)", magic, re.M | re.I)
    if not top or not magic.startswith(f"* {top[1]}, extracted by"):
        raise SystemExit(f"extracted_netlist: {magic_path} is not a netlist written by signoff extract")
    name = top[1].lower()
    parts = subcircuits(Path(schematic_path).read_text())
    if name not in parts:
        raise SystemExit(f"extracted_netlist: {schematic_path} has no .subckt {top[1]}")

    # the one isolbox, in the top cell or in a subcircuit that the top cell calls once
    boxes = []
    for words in parts[name][1]:
        if words[0][0] in "Xx" and "isolbox" in map(str.lower, words):
            boxes.append((words, lambda net: net))
        elif words[0][0] in "Xx" and words[-1].lower() in parts:
            ports, elements = parts[words[-1].lower()]
            outer = dict(zip(ports, words[1:1 + len(ports)]))
            for inner in elements:
                if inner[0][0] in "Xx" and "isolbox" in map(str.lower, inner):
                    boxes.append((inner, lambda net, outer=outer, call=words[0]: outer.get(net, f"{call}_{net}")))
    if len(boxes) != 1:
        raise SystemExit(f"extracted_netlist: {len(boxes)} isolbox elements under {top[1]} in {schematic_path}, one expected")
    words, outside = boxes[0]

    extracted = subcircuits(magic)[name]
    known = {net.lower(): net for net in extracted[0]}
    known.update({word.lower(): word for element in extracted[1] for word in element[1:] if "=" not in word})
    mapped = []
    for net in words[1:4]:
        wanted = outside(net)
        if wanted.lower() not in known:
            raise SystemExit(f"extracted_netlist: the extracted netlist has no net {wanted} for the isolbox")
        mapped.append(known[wanted.lower()])
    line = " ".join([words[0], *mapped, *words[4:]])
    body = re.sub(rf"^\.ends {re.escape(top[1])}\b", lambda m: f"{line}\n{m[0]}", magic, count=1, flags=re.M | re.I)
    if body == magic:
        raise SystemExit(f"extracted_netlist: {magic_path} has no .ends {top[1]}")
    lines = merged_fingers(body.replace("\n+", " ").splitlines())
    Path(out_path).write_text(f"* {top[1]}: generated by scripts/extracted_netlist.py from {magic_path} and {schematic_path}\n"
                              + "\n".join(lines) + "\n")
    print(f"extracted_netlist: {line}; {sum(1 for one in lines if one.startswith('XM'))} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except OSError as error:
        raise SystemExit(f"extracted_netlist: cannot read or write {error.filename}: {error.strerror}")
