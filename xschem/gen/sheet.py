"""Writer of the generated xschem sheets and symbols (xschem file_version 1.2).

A Sheet collects xschem elements in order and writes them after the file
header. Devices are placed with a lab_pin on every terminal, at the exact pin
points of the sg13g2_pr symbols, so the sheets need no wires. Every device
carries its sizing reason as a text beside it.

symbol() writes a box symbol for a subcircuit and returns the pin points an
instance of it is wired at.
"""

HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PIN_SYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def banner(script):
    """The line that ends every generated sheet's header note."""
    return f"Written by xschem/gen/{script}: edit that and rerun it, not this sheet."


def text(x, y, txt, size=0.2):
    return f"T {{{txt}}} {x} {y} 0 0 {size} {size} {{}}\n"


class Sheet:
    """Elements of one .sch, in the order they are written.

    labels_top_down / note_after_labels only choose the order of a MOS
    instance's elements in the file (not its connections): lvlsh and colsel
    were first written labelling top, gate, bottom, body and then the note;
    amp, colsrc and core write the note, then drain, gate, source, body.
    Kept so the sheets (and their lab_pin numbering) stay as they are.
    """

    def __init__(self, labels_top_down=False, note_after_labels=False):
        self.s = HDR
        self.nl = 1                      # next lab_pin number: l1, l2, ...
        self.labels_top_down = labels_top_down
        self.note_after_labels = note_after_labels

    def text(self, x, y, txt, size=0.2):
        self.s += text(x, y, txt, size)

    def pins(self, ports, x, y0):
        """Port pins p1.. in port order, one every 30 down from (x, y0).
        ports: (name, dir, ...) with dir in / out / inout."""
        for k, (name, d, *_) in enumerate(ports, 1):
            self.s += f"C {{{PIN_SYM[d]}}} {x} {y0 + 30*(k-1)} 0 0 {{name=p{k} lab={name}}}\n"

    def lab(self, x, y, net, right):
        self.s += f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nl} lab={net}}}\n"
        self.nl += 1

    def mos(self, model, x, y, name, d, g, s, b, w, l, ng, why):
        """sg13g2_pr MOS (model e.g. sg13_hv_nmos) at (x, y): gate at x-20,
        body at x+20; nmos drain on top (y-30), pmos drain at the bottom."""
        self.s += (f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                   f"l={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}\n")
        nmos = model.endswith("nmos")
        top, bot = (d, s) if nmos else (s, d)
        if not self.note_after_labels:
            self.text(x + 60, y - 60, why)
        if self.labels_top_down:
            order = [(x + 20, y - 30, top, True), (x - 20, y, g, False),
                     (x + 20, y + 30, bot, True), (x + 20, y, b, True)]
        else:
            dy = -30 if nmos else 30
            order = [(x + 20, y + dy, d, True), (x - 20, y, g, False),
                     (x + 20, y - dy, s, True), (x + 20, y, b, True)]
        for px, py, net, right in order:
            self.lab(px, py, net, right)
        if self.note_after_labels:
            self.text(x + 60, y - 60, why)

    def cap(self, x, y, name, top, bot, w, l, why):
        """cap_cmim, w and l in metres; top plate at y-30."""
        self.s += (f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                   f"w={w}\nl={l}\nm=1\nspiceprefix=X}}\n")
        self.text(x + 60, y - 60, why)
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bot, True)

    def res(self, x, y, name, p, m, body, w, l, why):
        """rppd, w and l in metres; p at y-30, m at y+30."""
        self.s += (f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\n"
                   f"body={body}\nspiceprefix=X\nb=0\nm=1\n}}\n")
        self.text(x + 60, y - 60, why)
        self.lab(x, y - 30, p, True)
        self.lab(x, y + 30, m, True)

    def sub(self, sym, x, y, name, conns, pinxy):
        """Instance of a subcircuit symbol; conns in the order of pinxy
        (the pin points symbol() returned, in port order)."""
        self.s += f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}\n"
        for (px, py, right), net in zip(pinxy, conns):
            self.lab(x + px, y + py, net, right)

    def write(self, path):
        with open(path, "w") as f:
            f.write(self.s)


def symbol(ports, width=80, script=None):
    """Box symbol of a subcircuit. ports: (name, dir, side), side L R T B;
    the pin order is the port order (the .subckt line). Left and right pins
    go down from the top every 30; one T and one B pin sit at x = 0.
    script: names the generator in a text under the box that xschem shows
    only while the symbol itself is edited (hide=instance).
    Returns the symbol text and {name: (x, y, label on the right)}."""
    s = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\n"
         "format=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n")
    left = [p for p in ports if p[2] == "L"]
    right = [p for p in ports if p[2] == "R"]
    h = max(len(left), len(right), 2) * 30 + 40
    h = (h // 20 + 1) * 20
    top, bot = -h // 2, h // 2
    w = width
    s += (f"L 4 {-w} {top} {w} {top} {{}}\nL 4 {w} {top} {w} {bot} {{}}\n"
          f"L 4 {w} {bot} {-w} {bot} {{}}\nL 4 {-w} {bot} {-w} {top} {{}}\n")
    ly = {n: top + 30 + 30*i for i, (n, _, _) in enumerate(left)}
    ry = {n: top + 30 + 30*i for i, (n, _, _) in enumerate(right)}
    pxy = {}
    for name, d, side in ports:
        if side == "T":
            s += (f"B 5 -2.5 {top-22.5} 2.5 {top-17.5} {{name={name} dir={d}}}\n"
                  f"L 7 0 {top-20} 0 {top} {{}}\nT {{{name}}} 5 {top+5} 0 0 0.2 0.2 {{}}\n")
            pxy[name] = (0, top - 20, True)
        elif side == "B":
            s += (f"B 5 -2.5 {bot+17.5} 2.5 {bot+22.5} {{name={name} dir={d}}}\n"
                  f"L 7 0 {bot} 0 {bot+20} {{}}\nT {{{name}}} 5 {bot-20} 0 0 0.2 0.2 {{}}\n")
            pxy[name] = (0, bot + 20, True)
        elif side == "L":
            y = ly[name]
            s += (f"B 5 {-w-22.5} {y-2.5} {-w-17.5} {y+2.5} {{name={name} dir={d}}}\n"
                  f"L 7 {-w-20} {y} {-w} {y} {{}}\nT {{{name}}} {-w+5} {y-6} 0 0 0.2 0.2 {{}}\n")
            pxy[name] = (-w - 20, y, False)
        else:
            y = ry[name]
            s += (f"B 5 {w+17.5} {y-2.5} {w+22.5} {y+2.5} {{name={name} dir={d}}}\n"
                  f"L 7 {w} {y} {w+20} {y} {{}}\nT {{{name}}} {w-5} {y-6} 0 1 0.2 0.2 {{}}\n")
            pxy[name] = (w + 20, y, True)
    s += f"T {{@symname}} {-w+20} {top-30} 0 0 0.25 0.25 {{}}\nT {{@name}} {-w+20} {bot+5} 0 0 0.25 0.25 {{}}\n"
    if script:
        s += (f"T {{Written by xschem/gen/{script}: edit that and rerun it, not this symbol.}} "
              f"{-w} {bot+40} 0 0 0.15 0.15 {{hide=instance}}\n")
    return s, [pxy[p[0]] for p in ports]
