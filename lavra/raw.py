"""Reading ngspice raw files through spicelib, raising RawError on anything it cannot read."""
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file or one of its traces could not be read."""


def read_traces(path, names, dialect="ngspice"):
    """Return {name: real numpy array} for each trace in names, and the axis under the key 'axis'.

    Names are matched without regard to case (ngspice writes them in lower case). A missing
    file, a header spicelib rejects, a missing trace, or one that is empty or not finite raises
    RawError, so no caller gets a partial or default value.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect=dialect, verbose=False)
    except Exception as exc:  # spicelib raises several kinds on a damaged file
        raise RawError(f"{path}: not a readable ngspice raw file ({exc})") from exc
    have = {n.lower(): n for n in raw.get_trace_names()}
    out = {}
    names_in_file = raw.get_trace_names()
    if not names_in_file:
        raise RawError(f"{path}: no traces")
    # ngspice writes the scale (time, frequency or the swept source) as the first variable
    axis = raw.get_trace(names_in_file[0]).get_wave()
    out["axis"] = _checked(path, "axis", np.real(np.asarray(axis, dtype=complex)))
    for name in names:
        key = name.lower()
        if key not in have:
            raise RawError(f"{path}: no trace {name!r} (has {sorted(have)})")
        wave = raw.get_trace(have[key]).get_wave()
        out[name] = _checked(path, name, np.real(np.asarray(wave, dtype=complex)))
        if len(out[name]) != len(out["axis"]):
            raise RawError(f"{path}: trace {name!r} has {len(out[name])} points, axis {len(out['axis'])}")
    return out


def _checked(path, name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RawError(f"{path}: trace {name!r} is empty")
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: trace {name!r} holds a value that is not finite")
    return values


def read_columns(path, keep):
    """Traces of a binary real ngspice raw file whose names keep(name) accepts, read through a
    memory map so that a file of thousands of traces is never loaded whole.
    Returns {name (lower case): array} with the axis under 'axis'."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        head = b""
        while not head.endswith(b"Binary:\n"):
            line = f.readline()
            if not line:
                raise RawError(f"{path}: no binary section")
            head += line
        offset = f.tell()
    text = head.decode("latin-1").splitlines()
    fields = {}
    names = []
    for i, line in enumerate(text):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            n_vars = int(fields.get("No. Variables", "0"))
            for row in text[i + 1:i + 1 + n_vars]:
                parts = row.split()
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line {row!r}")
                names.append(parts[1].lower())
            break
    if "real" not in fields.get("Flags", ""):
        raise RawError(f"{path}: not a real raw file (flags {fields.get('Flags')!r})")
    try:
        n_vars, n_points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise RawError(f"{path}: no variable or point count") from exc
    if len(names) != n_vars or n_vars < 2:
        raise RawError(f"{path}: {len(names)} variables listed for {n_vars}")
    size = path.stat().st_size - offset
    if size != 8 * n_vars * n_points:
        raise RawError(f"{path}: {size} bytes of data for {n_points} points of {n_vars} variables")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(n_points, n_vars))
    out = {"axis": _checked(path, "axis", np.array(data[:, 0]))}
    for k, name in enumerate(names[1:], 1):
        if keep(name):
            out[name] = _checked(path, name, np.array(data[:, k]))
    return out
