"""Small writer for xschem leaf schematics drawn with a net label on every device pin.

Used by scripts/draw_buf.py. Python standard library only. A schematic is a list of kit devices,
each placed on a grid with lab_pin labels at its pins and a comment text beside it giving the reason
for its size; ports are ipin/opin/iopin symbols, whose order of placement is the .subckt order.
"""

HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Pin offsets of the kit symbols, relative to the symbol origin.
PINOFF = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "iso": {"isosub": (0, -60), "nwell": (0, 0), "sub!": (0, 60)},
    "res": {"P": (0, -30), "M": (0, 30)},
}
SYM = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "iso": "sg13g2_pr/isolbox.sym",
    "res": "sg13g2_pr/rhigh.sym",
}


def um(x):
    """A length in um as an xschem value: 2.5 -> '2.5u'."""
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


class Sch:
    """One leaf schematic: header texts, ports, devices."""

    def __init__(self, *texts):
        self.lines = []
        self.n = 0
        for i, t in enumerate(texts):
            self.text(t, 0, -300 + 45 * i, 0.35 if i == 1 else 0.3)

    def text(self, s, x, y, size=0.25):
        s = s.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, net, x, y):
        self.n += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")

    def _lab(self, x, y, net, left):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} "
                          f"{{name=l{self.n} sig_type=std_logic lab={net}}}")

    def dev(self, kind, name, pins, par, note, x, y):
        """kind: nmos, pmos, cap, iso, res (rhigh, body on VSS); pins: pin -> net; par: w, l (strings), ng, m."""
        if kind in ("nmos", "pmos"):
            model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
            attrs = (f"name={name}\nl={par['l']}\nw={par['w']}\nng={par.get('ng', 1)}\n"
                     f"m={par.get('m', 1)}\nmodel={model}\nspiceprefix=X\n")
        elif kind == "cap":
            attrs = (f"name={name}\nmodel=cap_cmim\nw={par['w']}\nl={par['l']}\n"
                     f"m={par.get('m', 1)}\nspiceprefix=X\n")
        elif kind == "res":
            attrs = (f"name={name}\nw={par['w']}\nl={par['l']}\nmodel=rhigh\nbody=VSS\nspiceprefix=X\n"
                     f"b=0\nm=1\n")
        else:
            attrs = f"name={name}\nmodel=isolbox\nl={par['l']}\nw={par['w']}\nspiceprefix=X\n"
        self.lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for p, net in pins.items():
            dx, dy = PINOFF[kind][p]
            self._lab(x + dx, y + dy, net, left=(dx < 0))
        self.text(f"{name}: {note}", x + 70, y - 40, 0.2)

    def write(self, path):
        with open(path, "w") as f:
            f.write(HDR + "\n".join(self.lines) + "\n")


def sym(path, ports, dirs):
    """Box symbol with one pin a row on the left, in .subckt order."""
    h = 20 * (len(ports) + 1)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -100 -{h} 100 -{h} {{}}", f"L 4 -100 {h} 100 {h} {{}}",
           f"L 4 -100 -{h} -100 {h} {{}}", f"L 4 100 -{h} 100 {h} {{}}"]
    for i, (p, d) in enumerate(zip(ports, dirs)):
        y = -h + 40 * i + 20
        out.append(f"L 4 -120 {y} -100 {y} {{}}")
        out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={p} dir={d}}}")
        out.append(f"T {{{p}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -60 -{h + 30} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} 105 -{h + 10} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
