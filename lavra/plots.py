"""Plots of the datasheet, drawn from the raw files of a signoff run folder."""
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lavra import host, measure  # noqa: E402
from lavra.raw import RawError, read_traces  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
BAND_V = 2e-3


class PlotError(RuntimeError):
    """A plot could not be drawn from what the run left."""


@dataclass
class Plot:
    name: str
    path: Path
    corner: str
    figure: float = None


def _figure(rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                             squeeze=False)
    return fig, [a[0] for a in axes]


def _save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def _traces(path, names):
    try:
        return read_traces(path, names)
    except RawError as exc:
        raise PlotError(str(exc)) from exc


# settling of the worst read

def settle(run_dir, corner, out_path):
    tr = _traces(run_dir / "spec" / "settle" / corner / "settle.raw", ["v(out)", "v(l_csel)"])
    t, out, csel = tr["axis"], tr["v(out)"], tr["v(l_csel)"]
    level = 0.5 * csel.max()
    rises = measure.rising_edges(t, csel, level)
    falls = measure.falling_edges(t, csel, level)
    if not rises or len(rises) != len(falls):
        raise PlotError(f"settle {corner}: {len(rises)} CSEL rises and {len(falls)} falls")

    # each read as the settle post script takes it: final value 1 ns before CSEL falls
    reads = []
    for t_on, t_off in zip(rises, falls):
        keep = (t >= t_on) & (t <= t_off - 1e-9)
        final = measure.value_at(t, out, t_off - 1e-9)
        ts = measure.settling_time(t[keep], out[keep], t_on, BAND_V, final=final)
        reads.append((ts, t_on, t_off, final))
    ts, t_on, t_off, final = max(reads)

    keep = (t >= t_on - 20e-9) & (t <= t_off)
    x = (t[keep] - t_on) * 1e9
    fig, (top, bottom) = _figure(2)
    top.plot(x, out[keep], label="OUT")
    top.plot(x, csel[keep], label="CSEL (logic input)")
    top.set_ylabel("V")
    top.legend(loc="center right")
    top.set_title(f"Slowest read at {corner}: {ts * 1e9:.1f} ns to within 2 mV")
    bottom.plot(x, (out[keep] - final) * 1e3)
    bottom.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="0.85", label="2 mV band")
    bottom.axvline(ts * 1e9, color="0.4", linestyle="--", label="settled")
    bottom.legend(loc="upper right")
    bottom.set_ylim(-10, 10)
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel("time from the CSEL edge (ns)")
    _save(fig, out_path)
    return Plot("settle", out_path, corner, ts * 1e9)


# INL residual

def inl(run_dir, corner, out_path):
    folder = run_dir / "spec" / "inl" / corner
    steps = folder / "inl_steps.txt"
    if not steps.is_file():
        raise PlotError(f"{steps}: missing")
    t_sweep, t_step = (float(x) for x in steps.read_text().split())
    tr = _traces(folder / "inl.raw", ["v(out)", "v(hf)"])
    t = tr["axis"]
    at = [t_sweep + (k + 1) * t_step - 5e-9 for k in range(25)]
    hold = np.array([measure.value_at(t, tr["v(hf)"], x) for x in at])
    out = np.array([measure.value_at(t, tr["v(out)"], x) for x in at])
    inl_pct, gain, offset = measure.inl_percent(hold, out)
    resid_mv = (out - (gain * hold + offset)) * 1e3

    fig, (ax,) = _figure(1)
    ax.plot(hold, resid_mv, marker="o", markersize=3)
    ax.axhline(0.0, color="0.6")
    ax.set_xlabel("hold (V)")
    ax.set_ylabel("OUT - best-fit line (mV)")
    ax.set_title(f"INL at {corner}: {inl_pct:.3f} % of span, gain {gain:.4f}")
    _save(fig, out_path)
    return Plot("inl", out_path, corner, inl_pct)


# loop gain of the buffer

def pm(run_dir, corner, out_path):
    folder = run_dir / "spec" / "pm" / corner
    fig, (mag, phase) = _figure(2)
    for level, label in (("top", "span top"), ("mid", "mid-span"), ("bot", "span bottom")):
        tr = _traces(folder / f"pm_{level}.raw", ["tl_db", "tl_ph"])
        mag.semilogx(tr["axis"], tr["tl_db"], label=label)
        phase.semilogx(tr["axis"], tr["tl_ph"], label=label)
    mag.axhline(0.0, color="0.6")
    mag.set_ylabel("loop gain (dB)")
    mag.legend(loc="lower left")
    mag.set_title(f"Buffer loop gain into 5 pF at {corner}, COL at three levels")
    margin = phase.axhline(-120.0, color="0.6", linestyle="--", label="60 deg margin")
    phase.legend(handles=[margin], loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    _save(fig, out_path)
    return Plot("pm", out_path, corner)


# hold droop at 85 C

DROOP_PIXELS = [
    ("v(xa.hold)", "top, photodiode over-lit"),
    ("v(xb.hold)", "bottom, after a frame"),
    ("v(xc.hold)", "bottom, after a read"),
    ("v(xe.hold)", "bottom, photodiode at reset"),
]


def droop(run_dir, corner, out_path):
    tr = _traces(run_dir / "spec" / "droop" / corner / "droop.raw", [n for n, _ in DROOP_PIXELS])
    t = tr["axis"]
    # the deck stops 100 ns after its 100 us hold
    t1 = t[-1] - 100e-9
    t0 = t1 - 100e-6
    if t0 <= t[0]:
        raise PlotError(f"droop {corner}: the run is shorter than its 100 us hold")
    keep = (t >= t0) & (t <= t1)
    fig, (ax,) = _figure(1)
    for name, label in DROOP_PIXELS:
        v0 = measure.value_at(t, tr[name], t0)
        ax.plot((t[keep] - t0) * 1e6, (tr[name][keep] - v0) * 1e6, label=label)
    ax.set_xlabel("time into the hold (us)")
    ax.set_ylabel("hold change (uV)")
    ax.legend(loc="best")
    ax.set_title(f"Hold over 100 us at {corner}")
    _save(fig, out_path)
    return Plot("droop", out_path, corner)


# reads over two frames with the light changing

LIGHT_CHANGED = sorted(host.PRIMING_LIGHT)

def typ(run_dir, corner, out_path):
    holds = [f"v(xch.xcol.xpix{r}_hold)" for r in range(16)]
    tr = _traces(run_dir / "spec" / "typ" / corner / "typ.raw", ["v(out)", "v(valid)"] + holds)
    t = tr["axis"] * 1e6
    fig, (top, bottom) = _figure(2)
    for r, name in enumerate(holds):
        if r not in LIGHT_CHANGED:
            top.plot(t, tr[name], color="0.7", linewidth=0.6)
    for r in LIGHT_CHANGED:
        top.plot(t, tr[holds[r]], linewidth=1.0, label=f"row {r}")
    # the power-up ramp would squeeze the frames, so the scale starts after it
    after = t > 1.0
    levels = np.concatenate([tr[name][after] for name in holds])
    top.set_ylim(levels.min() - 0.25, levels.max() + 0.1)
    top.set_ylabel("hold (V)")
    top.legend(loc="lower left", bbox_to_anchor=(0.1, 0.0), ncol=4, fontsize=7,
               title="light changed between the frames", title_fontsize=7)
    top.set_title(f"Whole channel through the sequencer at {corner}")
    bottom.plot(t, tr["v(out)"], label="OUT")
    valid = tr["v(valid)"] > 0.5 * tr["v(valid)"].max()
    bottom.fill_between(t, 0, 1, where=valid, transform=bottom.get_xaxis_transform(),
                        color="0.85", label="valid")
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left")
    _save(fig, out_path)
    return Plot("typ", out_path, corner)


DRAW = {"settle": settle, "inl": inl, "pm": pm, "droop": droop, "typ": typ}
