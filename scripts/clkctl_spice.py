#!/usr/bin/env python3
"""Turn a Yosys-mapped gate-level Verilog netlist into a SPICE subcircuit of kit standard cells.

Reads the flat netlist that `write_verilog -noattr -noexpr` writes (module header, input/output/
wire declarations, `assign a = b;` aliases, cell instances with named pins) and writes one X line
per cell, its pins in the order of the kit's own SPICE .subckt, power pins mapped to the given
supply nets. It stops on anything it does not know: a cell that is not in the kit's SPICE file, a
construct outside that subset, a constant (map constants to tie cells in Yosys), a pin left open,
a net that nothing drives or that two outputs drive. Python 3.11 standard library only.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def read_kit_subckts(path: Path) -> dict[str, list[str]]:
    """Cell name -> pin order, from the .subckt lines of the kit's SPICE file (+ continuations)."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells: dict[str, list[str]] = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def count_kit_mos(path: Path) -> dict[str, int]:
    """Cell name -> number of MOS instances in its kit subcircuit."""
    counts: dict[str, int] = {}
    cell = None
    for line in path.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cell = w[1]
            counts[cell] = 0
        elif w[0].lower().startswith(".ends"):
            cell = None
        elif cell and w[0][0] in "XxMm" and any(t.endswith(("nmos", "pmos")) for t in w[1:]):
            counts[cell] += 1
    return counts


def read_liberty_outputs(path: Path) -> dict[str, set[str]]:
    """Cell name -> its output pins, from the Liberty file (direction : output)."""
    outputs: dict[str, set[str]] = {}
    cell = None
    pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    dir_re = re.compile(r"^\s*direction\s*:\s*\"?(\w+)\"?")
    for line in path.read_text().splitlines():
        if m := cell_re.match(line):
            cell, pin = m.group(1), None
            outputs.setdefault(cell, set())
        elif cell and (m := pin_re.match(line)):
            pin = m.group(1)
        elif cell and pin and (m := dir_re.match(line)):
            if m.group(1) == "output":
                outputs[cell].add(pin)
            pin = None
    if not outputs:
        raise NetlistError(f"{path}: no cell found")
    return outputs


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_RE = re.compile(rf"^({IDENT})(?:\s*\[\s*(\d+)\s*\])?$")
DECL_RE = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
INST_RE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
PIN_RE = re.compile(rf"^\.({IDENT})\s*\((.*)\)$", re.S)


def split_top(text: str, sep: str) -> list[str]:
    """Split on sep outside parentheses."""
    parts, depth, cur = [], 0, []
    for ch in text:
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        if ch == sep and depth == 0:
            parts.append("".join(cur))
            cur = []
        else:
            cur.append(ch)
    parts.append("".join(cur))
    return [p.strip() for p in parts]


def unescape(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


class Module:
    def __init__(self) -> None:
        self.name = ""
        self.ports: list[str] = []
        self.dirs: dict[str, str] = {}
        self.width: dict[str, tuple[int, int] | None] = {}
        self.assigns: list[tuple[str, str]] = []
        self.cells: list[tuple[str, str, dict[str, str]]] = []  # (type, name, pin -> net)

    def bit(self, text: str, where: str) -> str:
        """A one-bit net reference -> a flat net name; anything else is an error."""
        text = text.strip()
        if not text:
            raise NetlistError(f"{where}: pin left unconnected")
        if re.match(r"^\d*'[bhdoBHDO]", text) or text.isdigit():
            raise NetlistError(f"{where}: constant {text} (map constants to tie cells)")
        m = NET_RE.match(text)
        if not m:
            raise NetlistError(f"{where}: unknown net expression '{text}'")
        name, idx = unescape(m.group(1)), m.group(2)
        if name not in self.width:
            raise NetlistError(f"{where}: undeclared net '{name}'")
        rng = self.width[name]
        if idx is None:
            if rng is not None and rng[0] != rng[1]:
                raise NetlistError(f"{where}: whole vector '{name}' on a one-bit pin")
            return name if rng is None else f"{name}_{rng[0]}"
        if rng is None:
            raise NetlistError(f"{where}: bit select on scalar '{name}'")
        lo, hi = min(rng), max(rng)
        if not lo <= int(idx) <= hi:
            raise NetlistError(f"{where}: index {idx} outside '{name}'")
        return f"{name}_{idx}"


def parse_verilog(text: str, top: str) -> Module:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "(*" in text:
        raise NetlistError("attributes in the netlist: write it with -noattr")
    mods: dict[str, Module] = {}
    cur: Module | None = None
    for stmt in (s.strip() for s in text.split(";")):
        while stmt.startswith("endmodule"):
            if cur is None:
                raise NetlistError("endmodule outside a module")
            mods[cur.name] = cur
            cur = None
            stmt = stmt[len("endmodule"):].strip()
        if not stmt:
            continue
        if stmt.startswith("module "):
            if cur is not None:
                raise NetlistError("nested module")
            m = re.match(rf"^module\s+({IDENT})\s*(?:\((.*)\))?$", stmt, re.S)
            if not m:
                raise NetlistError(f"unknown module header: {stmt[:60]}")
            cur = Module()
            cur.name = unescape(m.group(1))
            cur.ports = [unescape(p) for p in split_top(m.group(2) or "", ",") if p]
            continue
        if cur is None:
            raise NetlistError(f"statement outside a module: {stmt[:60]}")
        if m := DECL_RE.match(stmt):
            kind = m.group(1)
            rng = (int(m.group(2)), int(m.group(3))) if m.group(2) is not None else None
            for n in split_top(m.group(4), ","):
                if not re.fullmatch(IDENT, n):
                    raise NetlistError(f"unknown declaration: {stmt[:60]}")
                n = unescape(n)
                if n in cur.width and cur.width[n] != rng:
                    raise NetlistError(f"'{n}' declared twice with different widths")
                cur.width[n] = rng
                if kind != "wire":
                    cur.dirs[n] = kind
            continue
        if stmt.startswith("assign "):
            m = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", stmt, re.S)
            if not m:
                raise NetlistError(f"unknown assign: {stmt[:60]}")
            cur.assigns.append((m.group(1), m.group(2)))
            continue
        if m := INST_RE.match(stmt):
            ctype, cname, body = unescape(m.group(1)), unescape(m.group(2)), m.group(3)
            if ctype in ("module", "reg", "always", "initial", "parameter", "localparam"):
                raise NetlistError(f"unknown construct: {stmt[:60]}")
            pins: dict[str, str] = {}
            for conn in split_top(body, ","):
                pm = PIN_RE.match(conn)
                if not pm:
                    raise NetlistError(f"{cname}: connection by position or unknown form '{conn}'")
                pname = unescape(pm.group(1))
                if pname in pins:
                    raise NetlistError(f"{cname}: pin {pname} connected twice")
                pins[pname] = pm.group(2)
            cur.cells.append((ctype, cname, pins))
            continue
        raise NetlistError(f"unknown construct: {stmt[:60]}")
    if cur is not None:
        raise NetlistError(f"module {cur.name} has no endmodule")
    if top not in mods:
        raise NetlistError(f"no module {top} in the netlist")
    if len(mods) > 1:
        raise NetlistError(f"hierarchy in the netlist ({', '.join(mods)}): flatten it")
    return mods[top]


def build(mod: Module, kit: dict[str, list[str]], outs: dict[str, set[str]],
          ports: list[str], power: dict[str, str]) -> tuple[list[str], dict[str, int]]:
    sig_ports = [p for p in ports if p not in power.values()]
    if sorted(sig_ports) != sorted(mod.ports):
        raise NetlistError(f"ports differ: asked {sig_ports}, netlist has {mod.ports}")
    for p in mod.ports:
        if mod.width.get(p) is not None and mod.width[p][0] != mod.width[p][1]:
            raise NetlistError(f"vector port {p} is not supported")
        if mod.dirs.get(p) not in ("input", "output"):
            raise NetlistError(f"port {p} is {mod.dirs.get(p)}, not input or output")

    # Aliases from assign statements: union-find, a port names its set.
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for lhs, rhs in mod.assigns:
        a, b = find(mod.bit(lhs, "assign")), find(mod.bit(rhs, "assign"))
        if a == b:
            continue
        if a in mod.ports and b in mod.ports:
            raise NetlistError(f"ports {a} and {b} joined by an assign (no element between)")
        if b in mod.ports:
            a, b = b, a
        parent[b] = a

    used = set(ports)
    flat: dict[str, str] = {}

    def net(n: str) -> str:
        r = find(n)
        if r not in flat:
            s = re.sub(r"[^A-Za-z0-9_]", "_", r)
            if s in used and r not in ports:
                s = f"n_{s}"
            if s in used and r not in ports:
                raise NetlistError(f"net name clash on '{s}'")
            used.add(s)
            flat[r] = s
        return flat[r]

    drivers: dict[str, list[str]] = {}
    loads: dict[str, list[str]] = {}
    for p in mod.ports:
        (drivers if mod.dirs[p] == "input" else loads).setdefault(net(p), []).append(f"port {p}")

    lines: list[str] = []
    count: dict[str, int] = {}
    for ctype, cname, pins in mod.cells:
        if ctype not in kit:
            raise NetlistError(f"{cname}: cell {ctype} is not in the kit's SPICE file")
        if ctype not in outs:
            raise NetlistError(f"{cname}: cell {ctype} is not in the Liberty file")
        order = kit[ctype]
        logic = [p for p in order if p not in power]
        extra = set(pins) - set(logic)
        if extra:
            raise NetlistError(f"{cname} ({ctype}): unknown pin(s) {sorted(extra)}")
        missing = [p for p in logic if p not in pins]
        if missing:
            raise NetlistError(f"{cname} ({ctype}): pin(s) {missing} unconnected")
        nodes = []
        for p in order:
            if p in power:
                nodes.append(power[p])
                continue
            n = net(mod.bit(pins[p], f"{cname}.{p}"))
            (drivers if p in outs[ctype] else loads).setdefault(n, []).append(f"{cname}.{p}")
            nodes.append(n)
        for pw in power:
            if pw not in order:
                raise NetlistError(f"{cname} ({ctype}): no power pin {pw} in the kit's cell")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', cname)} {' '.join(nodes)} {ctype}")
        count[ctype] = count.get(ctype, 0) + 1

    for n, who in drivers.items():
        if len(who) > 1:
            raise NetlistError(f"net {n} driven by {', '.join(who)}")
    for n, who in loads.items():
        if n not in drivers:
            raise NetlistError(f"net {n} read by {', '.join(who)} but driven by nothing")
    return lines, count


def check_pairs(mod: Module, pairs: list[tuple[str, str]], kit: dict[str, list[str]]) -> None:
    """Each output and its complement must be the Q and Q_N of one flip-flop."""
    alias: dict[str, str] = {}
    for lhs, rhs in mod.assigns:
        alias[mod.bit(lhs, "assign")] = mod.bit(rhs, "assign")
        alias[mod.bit(rhs, "assign")] = mod.bit(lhs, "assign")

    def names(n: str) -> set[str]:
        return {n, alias.get(n, n)}

    for a, b in pairs:
        ok = False
        for _, cname, pins in mod.cells:
            if "Q" in pins and "Q_N" in pins:
                q, qn = mod.bit(pins["Q"], cname), mod.bit(pins["Q_N"], cname)
                if (names(a) & names(q) and names(b) & names(qn)) or \
                   (names(a) & names(qn) and names(b) & names(q)):
                    ok = True
        if not ok:
            raise NetlistError(f"{a} and {b} are not the Q and Q_N of one flip-flop")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog", type=Path, help="mapped netlist from Yosys write_verilog -noattr")
    ap.add_argument("--top", required=True)
    ap.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE file")
    ap.add_argument("--liberty", type=Path, required=True, help="the kit's Liberty (pin directions)")
    ap.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    ap.add_argument("--power", required=True, help="cell power pin to net, e.g. VDD=DVDD,VSS=VSS")
    ap.add_argument("--pairs", default="", help="Q/Q_N pairs to check, e.g. CKS:CKS_N")
    ap.add_argument("-o", "--output", type=Path, required=True)
    args = ap.parse_args(argv)
    try:
        power = dict(kv.split("=", 1) for kv in args.power.split(","))
        ports = args.ports.split()
        for v in power.values():
            if v not in ports:
                raise NetlistError(f"supply {v} is not among the ports")
        kit = read_kit_subckts(args.cells)
        outs = read_liberty_outputs(args.liberty)
        mod = parse_verilog(args.verilog.read_text(), args.top)
        lines, count = build(mod, kit, outs, ports, power)
        pairs = [tuple(p.split(":", 1)) for p in args.pairs.split()]
        check_pairs(mod, pairs, kit)
    except (NetlistError, OSError, ValueError) as e:
        print(f"clkctl_spice: error: {e}", file=sys.stderr)
        return 1
    mos = count_kit_mos(args.cells)
    nmos = sum(mos.get(c, 0) * n for c, n in count.items())
    head = [
        f"* {args.top}: GENERATED by scripts/clkctl_spice.py from {args.verilog} "
        f"(Yosys mapped netlist) -- do not edit.",
        f"* Kit cells: pin order from {args.cells.name}; power pins "
        + ", ".join(f"{k} -> {v}" for k, v in power.items()) + ".",
        "* Cells: " + ", ".join(f"{n} {c}" for c, n in sorted(count.items()))
        + f"; {nmos} MOS.",
    ]
    body = [f".subckt {args.top} {' '.join(ports)}", *lines, f".ends {args.top}"]
    args.output.write_text("\n".join(head + body) + "\n")
    print(f"clkctl_spice: {args.output}: {sum(count.values())} cells, {nmos} MOS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
