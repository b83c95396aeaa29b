"""Post of the offset_frame bench: `python3 -m lavra.offset` in the run folder ($SIGNOFF_DIR)."""
import os
import sys
from pathlib import Path

import numpy as np

from lavra import measure
from lavra.raw import RawError, read_traces

ROWS = 16
ROW_S = 200e-9  # window row cycle
# Each row is read 2 ns before its slot ends, because RSEL starts to fall at the end of the slot.
EARLY_S = 2e-9
WINDOWS = ("offset", "dark", "lit")
LIGHT = np.arange(ROWS) / (ROWS - 1)  # pixel k lit at k/15 of i_bot


def window_reads(t, out, csel):
    """OUT at the end of each row's slot, one array of sixteen for each CSEL window."""
    level = 0.5 * csel.max()
    rises = measure.rising_edges(t, csel, level)
    falls = measure.falling_edges(t, csel, level)
    if len(rises) != len(WINDOWS) or len(falls) != len(WINDOWS):
        raise ValueError(f"offset_frame: expected {len(WINDOWS)} windows, found {len(rises)} CSEL "
                         f"rises and {len(falls)} falls")
    reads = []
    for rise, fall in zip(rises, falls):
        if abs((fall - rise) - ROWS * ROW_S) > 2e-9:
            raise ValueError(f"offset_frame: a window of {(fall - rise) * 1e9:.1f} ns, not "
                             f"{ROWS} rows of {ROW_S * 1e9:.0f} ns")
        reads.append(np.array([measure.value_at(t, out, rise + (k + 1) * ROW_S - EARLY_S)
                               for k in range(ROWS)]))
    return reads


def sigma(values):
    """Sample standard deviation over the pixels."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("sigma: needs two or more finite values")
    return float(np.std(values, ddof=1))


def figures(offset, dark, lit, light=LIGHT):
    """The bench's figures from the three windows' reads (V), in mV and %."""
    offset, dark, lit = (np.asarray(x, dtype=float) for x in (offset, dark, lit))
    if not offset.shape == dark.shape == lit.shape == np.shape(light):
        raise ValueError("figures: the windows and the light ladder differ in length")
    inl_raw, _, _ = measure.inl_percent(light, lit)
    inl_sub, _, _ = measure.inl_percent(light, lit - offset)
    return {
        "offset_spread_mv": sigma(offset) * 1e3,
        "dark_spread_mv": sigma(dark) * 1e3,
        "dmo_spread_mv": sigma(dark - offset) * 1e3,
        "dmo_mean_mv": float(np.mean(dark - offset)) * 1e3,
        "inl_raw_pct": inl_raw,
        "inl_sub_pct": inl_sub,
    }


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    try:
        tr = read_traces(Path(run) / "offset_frame.raw", ["v(out)", "v(l_csel)"])
        offset, dark, lit = window_reads(tr["axis"], tr["v(out)"], tr["v(l_csel)"])
        result = figures(offset, dark, lit)
    except (RawError, ValueError) as exc:
        print(f"post: {exc}", file=sys.stderr)
        raise SystemExit(1)
    # each pixel's residual, for the spread over every sample's pixels
    for k, v in enumerate(dark - offset):
        print(f"dmo{k}_mv = {v * 1e3:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
