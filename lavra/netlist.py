"""Flattening of a SPICE deck into its leaf devices, with nodes named as ngspice names them."""
import re
from pathlib import Path


class NetlistError(ValueError):
    """A deck that cannot be read or flattened."""


GROUND = {"0", "gnd"}
# elements that are devices of the circuit; sources and XSPICE models are the bench's
DEVICE_LETTERS = set("cdmqrl")


def logical_lines(text):
    """Lines of a deck with continuations joined, comments and blank lines dropped (title kept out)."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the deck")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tokens(line):
    """Split on white space, keeping {...} expressions and name={...} whole."""
    out, depth, word = [], 0, ""
    for ch in line:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced braces: {line!r}")
        if ch.isspace() and depth == 0:
            if word:
                out.append(word)
            word = ""
        else:
            word += ch
    if depth:
        raise NetlistError(f"unbalanced braces: {line!r}")
    if word:
        out.append(word)
    # 'w = 1u' is one parameter
    joined = []
    for tok in out:
        if joined and (tok.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += tok
        else:
            joined.append(tok)
    return joined


def read_deck(path, base=None):
    """Logical lines of a deck and of every file it .includes (paths relative to base, or to
    the deck's folder)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such deck")
    out = []
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".include"):
            name = tokens(line)[1].strip("'\"")
            inc = Path(name) if Path(name).is_absolute() else Path(base or path.parent) / name
            out.extend(logical_lines("title\n" + inc.read_text()) if inc.is_file() else _missing(inc))
        else:
            out.append(line)
    return out


def _missing(inc):
    raise NetlistError(f"{inc}: included file is missing")


def parse(lines):
    """Split lines into subcircuits {name: (ports, body)} and the top level's body."""
    subckts, top, current = {}, [], None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"nested .subckt: {line!r}")
            toks = [t for t in tokens(line)[1:] if "=" not in t]
            if not toks:
                raise NetlistError(f"a .subckt without a name: {line!r}")
            current = (toks[0].lower(), [t.lower() for t in toks[1:]], [])
        elif low.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            # ngspice keeps a subcircuit's first definition, so an extracted cell ahead of its
            # schematic in a deck is the one simulated
            subckts.setdefault(current[0], (current[1], current[2]))
            current = None
        elif low.startswith("."):
            continue
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts, top


def flatten(lines, parents=None):
    """Leaf devices as (name, kind, [nodes]): kit subcircuits not defined in the deck, and C, D,
    M, Q, R, L elements. Names and nodes follow ngspice's expansion (x1.x2.node, lower case).
    A dict given as parents receives each instance path with its subcircuit's name."""
    subckts, top = parse(lines)
    devices = []
    _expand(top, "", {}, subckts, devices, depth=0, parents=parents)
    if not devices:
        raise NetlistError("the deck has no device")
    return [(name, kind, nodes) for name, kind, nodes, _ in devices]


def _expand(body, path, portmap, subckts, devices, depth, parents=None):
    if depth > 20:
        raise NetlistError("subcircuits nest deeper than 20 (a loop?)")

    def node(n):
        n = n.lower()
        if n in GROUND:
            return "0"
        if n in portmap:
            return portmap[n]
        return f"{path}.{n}" if path else n

    for line in body:
        toks = [t for t in tokens(line) if "=" not in t]
        name = toks[0].lower()
        letter = name[0]
        full = f"{path}.{name}" if path else name
        if letter == "x":
            if len(toks) < 3:
                raise NetlistError(f"an instance without nodes: {line!r}")
            sub, nodes = toks[-1].lower(), [node(n) for n in toks[1:-1]]
            if sub in subckts:
                ports, inner = subckts[sub]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{full}: {len(nodes)} nodes for {sub}'s {len(ports)} ports")
                if parents is not None:
                    parents[full] = sub
                _expand(inner, full, dict(zip(ports, nodes)), subckts, devices, depth + 1, parents)
            else:
                devices.append((full, sub, nodes, _params(line)))
        elif letter in DEVICE_LETTERS:
            count = {"m": 4, "q": 3}.get(letter, 2)
            if len(toks) < count + 1:
                raise NetlistError(f"an element without its nodes: {line!r}")
            devices.append((full, letter, [node(n) for n in toks[1:count + 1]], _params(line)))


def cell_devices(lines, cell, sizes=False):
    """A cell's leaf devices, flattened inside it: {name: (kind, [nodes])}, nodes with '.' as '_'
    (as an extraction names a subcell's nets) and the cell's ports by their own names. With
    sizes, each also carries its parameters: (kind, [nodes], {name: text})."""
    subckts, _ = parse(lines)
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    devices = []
    _expand(body, "", {p: p for p in ports}, subckts, devices, depth=1)
    out = {}
    for name, kind, nodes, params in devices:
        nodes = [n.replace(".", "_") for n in nodes]
        out[name] = (kind, nodes, params) if sizes else (kind, nodes)
    return out


def _params(line):
    return {k.lower(): v for k, _, v in (t.partition("=") for t in tokens(line) if "=" in t)}


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def number(text):
    """A SPICE number (2u, 20e-6, 1.5meg); None for an expression or a word."""
    found = _NUMBER.match(str(text).strip().lower())
    if not found:
        return None
    return float(found.group(1)) * _SCALE.get(found.group(2) or "", 1.0)


def _mos_key(kind, nodes):
    drain, gate, source = nodes[:3]
    return kind, gate, frozenset((drain, source))


def schematic_names(extracted, schematic, only=None):
    """Each extracted MOS (or those named in only) named by the schematic MOS with the same
    model, gate and channel nets (both as cell_devices gives them); several schematic devices on
    the same nets are joined with '/'. An extracted MOS that matches none raises."""
    by_key = {}
    for name, (kind, nodes) in schematic.items():
        if kind.endswith("mos"):
            by_key.setdefault(_mos_key(kind, nodes), []).append(name)
    names = {}
    for name, (kind, nodes) in extracted.items():
        if not kind.endswith("mos") or (only is not None and name not in only):
            continue
        found = by_key.get(_mos_key(kind, nodes))
        if not found:
            raise NetlistError(f"extracted {name} ({kind} on {nodes[:3]}) matches no schematic device")
        names[name] = "/".join(sorted(found))
    return names


def node_vector(node):
    """The raw file's name of a node's voltage."""
    return f"v({node})"


_INTERNAL = re.compile(r"#")


def is_internal(name):
    """A device model's own node (ngspice marks them with #), no net of the circuit."""
    return bool(_INTERNAL.search(name))


# every kit device of an extracted cell named by its schematic device, sizes checked

def _kit_key(kind, nodes):
    """What a drawn device keeps of its schematic: model and nets (drain and source, and the
    two ends of a resistor or capacitor, in either order)."""
    if kind.endswith("mos"):
        return _mos_key(kind, nodes)
    return kind, frozenset(nodes[:2]), tuple(nodes[2:])


def _drawn_size(kind, params):
    """(total, fixed): what fingers add up to (W x m, or area x m), and what each keeps (L, or
    a resistor's W, L and bends)."""
    value = {k: number(v) for k, v in params.items()}
    m = value.get("m") or 1.0
    w, l = value.get("w"), value.get("l")
    if w is None or l is None:
        raise NetlistError(f"a {kind} without a numeric w and l: {params}")
    if kind.endswith("mos"):
        return w * m, (round(l * 1e9),)
    if kind.startswith("r"):
        return m, (round(w * 1e9), round(l * 1e9), value.get("b") or 0)
    return w * l * m, ()


def kit_devices(devices):
    """The kit's devices of a cell_devices(..., sizes=True) map: its parasitic R and C go."""
    return {name: dev for name, dev in devices.items() if len(dev[0]) > 1}


DUMMY = "dummy"
PARASITIC_R = "parasitic R"


def match_devices(extracted, schematic):
    """{extracted name: schematic name} for every kit device of an extracted cell, both maps
    from cell_devices(..., sizes=True). Devices on the same nets are one group, whose fingers
    must add up to the schematic's size with the same length (1 %); an extracted device that
    matches none, or a group whose sizes differ, raises. A MOS with drain, gate and source on
    one net is a layout dummy, named DUMMY."""
    extracted, schematic = kit_devices(extracted), kit_devices(schematic)
    by_key = {}
    for name, (kind, nodes, params) in schematic.items():
        by_key.setdefault(_kit_key(kind, nodes), []).append(name)
    groups, names = {}, {}
    for name, (kind, nodes, params) in extracted.items():
        if kind.endswith("mos") and len(set(nodes[:3])) == 1:
            names[name] = DUMMY
            continue
        key = _kit_key(kind, nodes)
        if key not in by_key:
            raise NetlistError(f"extracted {name} ({kind} on {nodes}) matches no schematic device")
        groups.setdefault(key, []).append(name)
    for key, members in groups.items():
        drawn = [_drawn_size(extracted[n][0], extracted[n][2]) for n in members]
        wanted = [_drawn_size(schematic[n][0], schematic[n][2]) for n in by_key[key]]
        total, want = sum(d[0] for d in drawn), sum(d[0] for d in wanted)
        fixed = {d[1] for d in drawn} | {d[1] for d in wanted}
        label = "/".join(sorted(by_key[key]))
        if abs(total - want) > 0.01 * want or len(fixed) != 1:
            raise NetlistError(f"extracted {', '.join(sorted(members))} ({key[0]}) do not add up "
                               f"to schematic {label}: {total:.4g} against {want:.4g}, {sorted(fixed)}")
        for name in members:
            names[name] = label
    return names


# the netlists each drawn cell was checked against (LVS); other cells' is build/xschem/CELL.spice
SCHEMATIC_FILES = {"column": ["spice/column.spice", "build/xschem/pixel.spice"]}


def schematic_lines(cell, root="."):
    lines = []
    for path in SCHEMATIC_FILES.get(cell, [f"build/xschem/{cell}.spice"]):
        lines += read_deck(Path(root) / path)
    return lines


def subcell_of(lines, cell):
    """{instance: subcircuit} of a cell's own instances of other subcircuits in the deck."""
    subckts, _ = parse(lines)
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    out = {}
    for line in subckts[cell][1]:
        toks = [t for t in tokens(line) if "=" not in t]
        if toks[0].lower().startswith("x") and toks[-1].lower() in subckts:
            out[toks[0].lower()] = toks[-1].lower()
    return out


def device_labels(lines):
    """{lower-case device name without its X: the name as written} over a deck's lines."""
    out = {}
    for line in lines:
        name = tokens(line)[0]
        if name[:1] in "xX" and len(name) > 1:
            out.setdefault(name[1:].lower(), name[1:])
    return out


def instance_names(deck, root="."):
    """{instance path: (cell, device)} for each kit device of a flattened deck, by schematic
    name: an extracted cell's devices through match_devices, a schematic cell's by their own.
    A pixel's index in the column is dropped. Layout dummies are named (cell, DUMMY)."""
    parents = {}
    devices = flatten(deck, parents)
    by_cell, out = {}, {}
    for name, kind, _ in devices:
        parent, _, leaf = name.rpartition(".")
        cell = parents.get(parent)
        if len(kind) == 1:
            # an extraction's own resistor (a floating net's tie) is named by its cell, where
            # ngspice's noise output puts it
            if kind == "r" and cell is not None:
                out[parent] = (cell, PARASITIC_R)
            continue
        if cell is None:
            out[name] = ("bench", leaf)
            continue
        if cell not in by_cell:
            sch = schematic_lines(cell, root)
            known = cell_devices(sch, cell, sizes=True)
            drawn = cell_devices(deck, cell, sizes=True)
            own = set(drawn) <= set(known)
            by_cell[cell] = ({n: n for n in drawn} if own else match_devices(drawn, known),
                             subcell_of(sch, cell), device_labels(sch))
        names, subcells, labels = by_cell[cell]
        if leaf not in names:
            raise NetlistError(f"{name}: no device {leaf} in {cell}")
        label = names[leaf]
        if label == DUMMY:
            out[name] = (cell, DUMMY)
            continue
        devices_of = []
        for one in label.split("/"):
            head, _, last = one.rpartition(".")
            sub = subcells.get(head.split(".")[-1], cell) if head else cell
            devices_of.append((sub, labels.get(last[1:], last[1:])))
        out[name] = (devices_of[0][0], "/".join(sorted({d for _, d in devices_of})))
    return out
