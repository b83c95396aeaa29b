"""Measures of the benches, each raising ValueError on what it cannot measure."""
import numpy as np


def best_fit_line(x, y):
    """Least-squares line y ~ gain * x + offset. Returns (gain, offset)."""
    x, y = _pair(x, y, least=3)
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def inl_percent(x, y):
    """Best-fit INL in % of span: max |y - (gain x + offset)| / (|gain| * (max x - min x)) * 100.

    x is the input (the hold node), y the output. The span is the fitted line's output span over
    the input range, so the figure does not depend on the chain's gain.
    Returns (inl_pct, gain, offset).
    """
    x, y = _pair(x, y, least=3)
    gain, offset = best_fit_line(x, y)
    span = abs(gain) * (x.max() - x.min())
    if span <= 0:
        raise ValueError("INL: the fitted line has no span")
    resid = y - (gain * x + offset)
    return float(np.max(np.abs(resid)) / span * 100.0), gain, offset


def settling_time(t, v, t_edge, band, final=None):
    """Time from t_edge until v stays within +-band of its final value.

    final defaults to the last sample of v. The answer is the last instant (linearly
    interpolated between samples) at which |v - final| > band, less t_edge; 0 if v never leaves
    the band after t_edge. Raises ValueError if v is outside the band at its last sample or if
    there is no sample after t_edge.
    """
    t, v = _pair(t, v, least=2)
    if np.any(np.diff(t) < 0):
        raise ValueError("settling: time is not monotonic")
    keep = t >= t_edge
    if keep.sum() < 2:
        raise ValueError("settling: fewer than two samples after the edge")
    t, v = t[keep], v[keep]
    if final is None:
        final = v[-1]
    err = np.abs(v - final) - band
    if err[-1] > 0:
        raise ValueError("settling: the last sample is outside the band (no final value)")
    out = np.nonzero(err > 0)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    # interpolate the crossing between sample i (outside) and i+1 (inside)
    t_cross = t[i] + (t[i + 1] - t[i]) * err[i] / (err[i] - err[i + 1])
    return float(t_cross - t_edge)


def rising_edges(t, v, level):
    """Times at which v crosses level upwards, linearly interpolated between samples."""
    t, v = _trace(t, v, level, "rising_edges")
    return _upward_crossings(t, v, level)


def falling_edges(t, v, level):
    """Times at which v crosses level downwards, linearly interpolated between samples."""
    t, v = _trace(t, v, level, "falling_edges")
    return _upward_crossings(t, -v, -level)


def value_at(t, v, t_at):
    """v at time t_at, linearly interpolated; raises if t_at lies outside t."""
    t, v = _pair(t, v, least=2)
    if not (t[0] <= t_at <= t[-1]):
        raise ValueError(f"value_at: {t_at} outside [{t[0]}, {t[-1]}]")
    return float(np.interp(t_at, t, v))


def spread(values):
    """Spread (max - min) of a set of reads."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("spread: needs two or more finite reads")
    return float(values.max() - values.min())


def clamp_knee(x, y, n_fit=3):
    """Knee of a curve that rises along one line and then along a much flatter one (a clamp).

    The first n_fit points fit the lower line and the last n_fit the upper one; the knee is
    where the two lines meet. Returns (x_knee, y_at_knee), y taken from the measured curve
    (linear between points) at x_knee, so a rounded corner gives the lower, true value.
    Raises ValueError unless x rises, the upper slope is at most a quarter of the lower one and
    the knee lies between the two fitted groups.
    """
    x, y = _pair(x, y, least=2 * n_fit)
    if np.any(np.diff(x) <= 0):
        raise ValueError("knee: x does not rise")
    lo_slope, lo_offset = np.polyfit(x[:n_fit], y[:n_fit], 1)
    hi_slope, hi_offset = np.polyfit(x[-n_fit:], y[-n_fit:], 1)
    if lo_slope <= 0 or abs(hi_slope) > lo_slope / 4:
        raise ValueError(f"knee: no clamp in the curve (slopes {lo_slope:.4g} and {hi_slope:.4g})")
    x_knee = (hi_offset - lo_offset) / (lo_slope - hi_slope)
    if not x[n_fit - 1] < x_knee < x[-n_fit]:
        raise ValueError(f"knee: at {x_knee:.4g}, outside the points between the fitted groups")
    return float(x_knee), float(np.interp(x_knee, x, y))


def _upward_crossings(t, v, level):
    # a crossing ends at the first sample above level after one at or below it
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return [float(t[i - 1] + (t[i] - t[i - 1]) * (level - v[i - 1]) / (v[i] - v[i - 1]))
            for i in idx]


def _trace(t, v, level, name):
    t, v = _pair(t, v, least=2)
    if not np.isfinite(level):
        raise ValueError(f"{name}: the level is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time is not monotonic")
    return t, v


def _pair(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be 1-D and of one length")
    if x.size < least:
        raise ValueError(f"needs at least {least} points, has {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    return x, y
