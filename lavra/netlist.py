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


def read_deck(path):
    """Logical lines of a deck and of every file it .includes (paths relative to the deck)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such deck")
    out = []
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".include"):
            name = tokens(line)[1].strip("'\"")
            inc = Path(name) if Path(name).is_absolute() else path.parent / name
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
            subckts[current[0]] = (current[1], current[2])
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
    return devices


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
                devices.append((full, sub, nodes))
        elif letter in DEVICE_LETTERS:
            count = {"m": 4, "q": 3}.get(letter, 2)
            if len(toks) < count + 1:
                raise NetlistError(f"an element without its nodes: {line!r}")
            devices.append((full, letter, [node(n) for n in toks[1:count + 1]]))


def cell_devices(lines, cell):
    """A cell's leaf devices, flattened inside it: {name: (kind, [nodes])}, nodes with '.' as '_'
    (as an extraction names a subcell's nets) and the cell's ports by their own names."""
    subckts, _ = parse(lines)
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    devices = []
    _expand(body, "", {p: p for p in ports}, subckts, devices, depth=1)
    return {name: (kind, [n.replace(".", "_") for n in nodes]) for name, kind, nodes in devices}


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
