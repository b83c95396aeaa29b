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
