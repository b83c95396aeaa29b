"""Post scripts of the benches: `python3 -m lavra.post BENCH` in the run folder ($SIGNOFF_DIR)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from lavra import measure
from lavra.raw import read_traces

SPAN_V = 0.6  # the specification's hold span
HOLD = "xch.xcol.xpix{}_hold"  # a pixel's hold node in the extracted column


def _run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(d)


def _number(path):
    text = Path(path).read_text().split()
    if len(text) != 1:
        raise ValueError(f"{path}: expected one number, read {text!r}")
    return float(text[0])


def inl(run):
    """INL of one pixel path, OUT against the forced hold."""
    span = _number(run / "hold_span.txt")
    t_sweep, t_step = (float(x) for x in (run / "inl_steps.txt").read_text().split())
    tr = read_traces(run / "inl.raw", ["v(out)", "v(hf)", "v(xch.col)"])
    t = tr["axis"]
    # 5 ns before the end of each level
    at = [t_sweep + (k + 1) * t_step - 5e-9 for k in range(25)]
    hold = np.array([measure.value_at(t, tr["v(hf)"], x) for x in at])
    out = np.array([measure.value_at(t, tr["v(out)"], x) for x in at])
    col = np.array([measure.value_at(t, tr["v(xch.col)"], x) for x in at])
    for name, k in (("top", 0), ("bottom", -1)):
        print(f"hold_{name}_v = {hold[k]:.4f}")
        print(f"col_{name}_v = {col[k]:.4f}")
        print(f"out_{name}_v = {out[k]:.4f}")
    if hold.max() - hold.min() < SPAN_V - 0.026:
        raise ValueError("inl: the sweep does not cover the 0.6 V span")
    inl_pct, gain, _ = measure.inl_percent(hold, out)
    print(f"gain = {gain:.5f}")
    print(f"offset_v = {out[0] - hold[0]:.5f}")
    if span < SPAN_V:
        print(f"post: hold_span_v = {span:.4f} is below the 0.6 V span; inl_pct is not printed",
              file=sys.stderr)
        raise SystemExit(1)
    print(f"inl_pct = {inl_pct:.4f}")


BAND_V = 2e-3  # the specification's settling band


def settle(run):
    """Settling of each read, from CSEL rising to 2 mV of OUT's value at CSEL's end."""
    tr = read_traces(run / "settle.raw", ["v(out)", "v(l_csel)"])
    t, out, csel = tr["axis"], tr["v(out)"], tr["v(l_csel)"]
    level = 0.5 * csel.max()
    rises, falls = measure.rising_edges(t, csel, level), measure.falling_edges(t, csel, level)
    if len(rises) != 6 or len(falls) != 6:
        raise ValueError(f"settle: expected 6 reads, found {len(rises)} CSEL rises and {len(falls)} falls")
    worst = 0.0
    names = ["first", "dark_to_sat", "sat_to_dark", "in_span_a", "in_span_b", "after_idle"]
    finals = {}
    for name, t_on, t_off in zip(names, rises, falls):
        keep = (t >= t_on) & (t <= t_off - 1e-9)
        final = measure.value_at(t, out, t_off - 1e-9)
        ts = measure.settling_time(t[keep], out[keep], t_on, BAND_V, final=final)
        print(f"settle_{name}_ns = {ts * 1e9:.2f}")
        finals[name] = final
        worst = max(worst, ts)

    # OUT at the end of each pixel's first read: dark, mid-span, span bottom and over-lit
    print(f"out_dark_v = {finals['first']:.5f}")
    print(f"out_mid_v = {finals['in_span_a']:.5f}")
    print(f"out_bottom_v = {finals['in_span_b']:.5f}")
    print(f"out_overlit_v = {finals['dark_to_sat']:.5f}")
    print(f"settle_ns = {worst * 1e9:.2f}")


def spread(run):
    """Ten reads of one pixel, each taken at the host's sample instant (CSEL + 199 ns)."""
    tr = read_traces(run / "spread.raw", ["v(out)", "v(l_csel)", "v(l_smp)", f"v({HOLD.format(2)})",
                                          f"v({HOLD.format(3)})"])
    t, out, csel = tr["axis"], tr["v(out)"], tr["v(l_csel)"]
    rises = measure.rising_edges(t, csel, 0.5 * csel.max())
    if len(rises) != 11:
        raise ValueError(f"spread: expected 11 reads, found {len(rises)}")
    falls = measure.falling_edges(t, csel, 0.5 * csel.max())
    reads = [measure.value_at(t, out, r + 199e-9) for r in rises[1:]]
    for i, v in enumerate(reads, 1):
        print(f"read{i}_v = {v:.6f}")
    # the first dark read after the over-lit one, settled to its value at CSEL's fall
    t_on, t_off = rises[1], falls[1]
    keep = (t >= t_on) & (t <= t_off - 1e-9)
    final = measure.value_at(t, out, t_off - 1e-9)
    ts = measure.settling_time(t[keep], out[keep], t_on, BAND_V, final=final)
    print(f"overlit_read_v = {measure.value_at(t, out, rises[0] + 199e-9):.4f}")
    print(f"settle_after_overlight_ns = {ts * 1e9:.2f}")
    print(f"first_minus_last_mv = {(reads[0] - reads[-1]) * 1e3:.4f}")

    # a read lifts every other hold through its follower's gate; RSEL falls 21 ns after CSEL
    hold2, hold3, smp = tr[f"v({HOLD.format(2)})"], tr[f"v({HOLD.format(3)})"], tr["v(l_smp)"]
    rest = measure.value_at(t, hold3, rises[0] - 110e-9)
    lifted = measure.value_at(t, hold3, rises[1] + 199e-9)
    print(f"read_lift_mv = {(lifted - rest) * 1e3:.4f}")
    back = measure.value_at(t, hold3, falls[-1] + 91e-9)
    print(f"lift_residual_mv = {(back - rest) * 1e3:.4f}")
    smp_fall = measure.falling_edges(t, smp, 0.5 * smp.max())[-1]
    pedestal = measure.value_at(t, hold2, smp_fall + 20e-9) - measure.value_at(t, hold2, smp_fall - 2e-9)
    print(f"smp_pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"spread_mv = {measure.spread(reads) * 1e3:.4f}")


READ_TOL_V = 5e-3   # a read lies within 5 mV of gain x hold + offset of its own row
LEVEL_STEP_V = 0.040  # the typ bench's in-span hold levels are at least 40 mV apart


SPAN_PIXELS = 14  # the dark pixel and the light ladder; pixel 15 is the over-light one


def span(run):
    """Hold span where the photodiode reaches its clamp, over a light ladder; over-light minima."""
    k_step = _number(run / "k_step.txt")
    t_f1, t_end_int = (float(x) for x in (run / "t_end_int.txt").read_text().split())
    t_hold = _number(run / "t_hold.txt")
    names = [f"v(pd{r})" for r in range(16)] + [f"v(xcol.xpix{r}_hold)" for r in range(16)]
    tr = read_traces(run / "span.raw", names)
    t = tr["axis"]
    hold = np.array([measure.value_at(t, tr[f"v(xcol.xpix{r}_hold)"], t_hold) for r in range(16)])
    pd = np.array([measure.value_at(t, tr[f"v(pd{r})"], t_end_int) for r in range(16)])
    light = 0.65 * k_step ** np.arange(SPAN_PIXELS - 1)  # pixels 1..13, in units of i_bot
    depth = hold[0] - hold[1:SPAN_PIXELS]
    k_clamp, span_v = measure.clamp_knee(light, depth)
    print(f"pd_dark_v = {pd[0]:.4f}")
    print(f"pd_clamp_v = {pd[SPAN_PIXELS - 1]:.4f}")
    print(f"hold_dark_v = {hold[0]:.4f}")
    print(f"clamp_light_ibot = {k_clamp:.3f}")
    print(f"clamp_span_margin_v = {span_v - SPAN_V:.4f}")
    print(f"clamp_span_v = {span_v:.4f}")
    # over-light pixel: the lowest PD and hold from the first frame on (the power-up flush
    # comes before it)
    run_on = t >= t_f1
    pd_min = float(tr["v(pd15)"][run_on].min())
    hold_min = float(tr["v(xcol.xpix15_hold)"][run_on].min())
    print(f"pd_min_v = {pd_min:.4f}")
    print(f"hold_min_v = {hold_min:.4f}")
    print(f"overlight_min_v = {min(pd_min, hold_min):.4f}")


VGS_MAX_V = 3.3  # the kit's gate-source maximum for the thick-oxide devices


# the netlists a drawn cell was checked against; the others are build/xschem/CELL.spice
SCHEMATIC_FILES = {"column": ["spice/column.spice", "build/xschem/pixel.spice"]}


def _schematic_groups(run, parents, over):
    """Devices over 3.3 V grouped by cell and schematic device ({(cell, device): [volts]}). An
    extracted cell's devices are named by matching them to its schematic; a pixel's index in
    the column is dropped, so the sixteen pixels make one group."""
    from lavra import netlist
    cells = netlist.read_deck(run / "cells.spice")
    by_parent = {}
    for name, vgs in over:
        parent, _, leaf = name.rpartition(".")
        by_parent.setdefault(parent, []).append((leaf, vgs))
    groups = {}
    for parent, members in by_parent.items():
        cell = parents.get(parent, "top")
        names = {leaf: leaf for leaf, _ in members}
        if not any(leaf.startswith("xm") for leaf, _ in members):
            schematic = []
            for path in SCHEMATIC_FILES.get(cell, [f"build/xschem/{cell}.spice"]):
                schematic += netlist.read_deck(Path(path))
            names = netlist.schematic_names(netlist.cell_devices(cells, cell),
                                            netlist.cell_devices(schematic, cell),
                                            only={leaf for leaf, _ in members})
        for leaf, vgs in members:
            device = re.sub(r"^xpix\d+\.", "", names[leaf])
            device = re.sub(r"(^|/)x(?=m)", r"\1", device)
            groups.setdefault((cell, device), []).append(vgs)
    return groups


def stress(run):
    """Farthest node past either rail, largest voltage across a device, gate-source over 3.3 V."""
    from lavra import netlist
    from lavra.raw import read_columns
    t_start, vdd = (float(x) for x in (run / "stress_window.txt").read_text().split())
    tr = read_columns(run / "stress.raw", lambda n: n.startswith("v(") and not netlist.is_internal(n))
    keep = tr["axis"] >= t_start
    if keep.sum() < 100:
        raise ValueError("stress: fewer than 100 points after the supplies' ramp")
    nodes = {name[2:-1]: wave[keep] for name, wave in tr.items()
             if name.startswith("v(") and not netlist.is_internal(name)}
    nodes["0"] = np.zeros(keep.sum())
    below = {n: -v.min() for n, v in nodes.items()}
    above = {n: v.max() - vdd for n, v in nodes.items()}
    n_below, n_above = max(below, key=below.get), max(above, key=above.get)
    print(f"post: lowest node {n_below} at {-below[n_below]:.3f} V, highest {n_above} at "
          f"{vdd + above[n_above]:.3f} V", file=sys.stderr)
    parents = {}
    devices = netlist.flatten(netlist.read_deck(run / "run.sp"), parents)
    worst, worst_dev, over = 0.0, None, []
    for name, kind, terms in devices:
        missing = [n for n in terms if n not in nodes]
        if missing:
            raise ValueError(f"stress: {name} has nodes with no trace: {missing}")
        waves = np.array([nodes[n] for n in terms])
        across = float((waves.max(axis=0) - waves.min(axis=0)).max())
        if across > worst:
            worst, worst_dev = across, name
        if kind.startswith("sg13_") and kind.endswith("mos"):
            drain, gate, source = waves[0], waves[1], waves[2]
            vgs = float(np.maximum(abs(gate - source), abs(gate - drain)).max())
            if vgs > VGS_MAX_V:
                over.append((name, vgs))
    print(f"post: largest voltage across a device {worst:.3f} V on {worst_dev}", file=sys.stderr)
    for (cell, device), values in sorted(_schematic_groups(run, parents, over).items()):
        print(f"post: over 3.3 V: {cell} {device}, {len(values)} devices, up to {max(values):.3f} V",
              file=sys.stderr)
    for name, vgs in sorted(over):
        print(f"post: gate to channel {vgs:.3f} V on {name}", file=sys.stderr)
    print(f"devices = {len(devices)}")
    print(f"below_vss_v = {max(below.values()):.4f}")
    print(f"above_vdd_v = {max(above.values()):.4f}")
    print(f"excursion_v = {max(0.0, max(below.values()), max(above.values())):.4f}")
    print(f"vmax_dev_v = {worst:.4f}")
    print(f"vmax_over_vdd_v = {worst - vdd:.4f}")
    print(f"vgs_over_3v3 = {len(over)}")


def typ(run):
    """The whole channel through the sequencer: holds against photocurrents, reads against rows."""
    from lavra import host
    names = ["v(out)", "v(valid)"] + [f"v({HOLD.format(r)})" for r in range(16)]
    tr = read_traces(run / "typ.raw", names)
    t = tr["axis"]

    # holds just after the sampling frame and after the offset frame, before any read starts
    hold = [measure.value_at(t, tr[f"v({HOLD.format(r)})"], host.frame_end("sampling") + 10e-9)
            for r in range(16)]
    dark = [measure.value_at(t, tr[f"v({HOLD.format(r)})"], host.frame_end("offset") + 10e-9)
            for r in range(16)]
    frac = {r: host.photocurrent_fraction(r) for r in range(16)}
    in_span = sorted((r for r in range(16) if frac[r] is not None), key=lambda r: frac[r])
    hold_errors = 0
    for lo, hi in zip(in_span, in_span[1:]):  # hi has more light: its hold lies lower
        step = hold[lo] - hold[hi]
        if step < LEVEL_STEP_V:
            hold_errors += 1
            print(f"post: rows {lo} -> {hi}: hold step {step * 1e3:.1f} mV (< 40 mV)", file=sys.stderr)
    dark_row = in_span[0]
    span = hold[dark_row] - hold[host.OVERLIT_ROW]
    # the light is off from the offset frame on, so every hold returns to within 20 mV of the
    # dark row's level, half the light steps' spacing
    for r in range(16):
        if abs(dark[r] - hold[dark_row]) > LEVEL_STEP_V / 2:
            hold_errors += 1
            print(f"post: row {r} after the offset frame: {dark[r]:.4f} V, dark row "
                  f"{hold[dark_row]:.4f} V", file=sys.stderr)

    # reads: OUT 30 ns after each valid rise (valid is high for 40 ns)
    level = 0.5 * tr["v(valid)"].max()
    rises = measure.rising_edges(t, tr["v(valid)"], level)
    falls = measure.falling_edges(t, tr["v(valid)"], level)
    expected = host.valids()
    if len(rises) != len(expected) or len(falls) != len(expected):
        raise ValueError(f"typ: {len(rises)} valid pulses for {len(expected)} reads asked")
    reads = [measure.value_at(t, tr["v(out)"], x + 30e-9) for x in rises]
    first = {}
    for (row, _, label, _), v in zip(expected, reads):
        if label == "signal":
            first.setdefault(row, v)
    xs = np.array([hold[r] for r in in_span])
    ys = np.array([first[r] for r in in_span])
    gain, offset = measure.best_fit_line(xs, ys)
    wrong = 0
    for i, ((row, kind, label, _), v) in enumerate(zip(expected, reads)):
        print(f"read{i + 1}_row{row}_v = {v:.5f}")
        if label == "offset":
            ok = abs(v - (gain * dark[row] + offset)) <= READ_TOL_V
        elif row == host.OVERLIT_ROW:
            ok = v < min(ys) - LEVEL_STEP_V * gain / 2
        else:
            pred = {r: gain * hold[r] + offset for r in in_span}
            nearest = min(pred, key=lambda r: abs(pred[r] - v))
            ok = abs(v - pred[row]) <= READ_TOL_V and nearest == row
        if not ok:
            wrong += 1
            print(f"post: {kind} read {i + 1} of row {row} gave {v:.4f} V", file=sys.stderr)

    # window reads: OUT at valid against its value at the end of the row, and the settling time
    # from the row's own edge (CSEL for the first row, RSEL for the others)
    out = tr["v(out)"]
    settle_mv, settle_ns, dark_after_over = 0.0, 0.0, None
    row_cycle = []
    for i, (row, kind, _, place) in enumerate(expected):
        if kind != "window":
            continue
        later = place > 0
        lead = host.ROW_VALID_CYCLES if later else host.SETTLE_CYCLES
        t_on = rises[i] - lead * host.CLOCK_NS * 1e-9
        final = measure.value_at(t, out, falls[i] - 1e-9)
        keep = (t >= t_on) & (t <= falls[i] - 1e-9)
        ts = measure.settling_time(t[keep], out[keep], t_on, BAND_V, final=final)
        error = abs(measure.value_at(t, out, rises[i]) - final)
        settle_mv, settle_ns = max(settle_mv, error), max(settle_ns, ts)
        if later:
            row_cycle.append(rises[i] - rises[i - 1])
            if expected[i - 1][0] == host.OVERLIT_ROW and dark_after_over is None:
                dark_after_over = (ts, error)
    # the same rows read alone and in the window
    single = {row: v for (row, kind, _, _), v in zip(expected, reads) if kind == "single"}
    in_window = {row: v for (row, kind, label, _), v in zip(expected, reads)
                 if kind == "window" and label == "signal"}
    window_vs_single = max(abs(in_window[r] - single[r]) for r in single)
    burst = [x for x, entry in zip(rises, expected) if entry[1] == "burst"]
    burst_reads = [v for v, entry in zip(reads, expected) if entry[1] == "burst"]

    for r in range(16):
        print(f"hold{r}_v = {hold[r]:.5f}")
    for r in range(16):
        print(f"offset_hold{r}_v = {dark[r]:.5f}")
    print(f"gain = {gain:.5f}")
    print(f"offset_hold_spread_mv = {(max(dark) - min(dark)) * 1e3:.4f}")
    print(f"offset_dark_shift_mv = {(np.mean(dark) - hold[dark_row]) * 1e3:.4f}")
    print(f"burst_spacing_ns = {max(np.diff(burst)) * 1e9:.2f}")
    print(f"burst_spread_mv = {measure.spread(burst_reads) * 1e3:.4f}")
    print(f"window_row_ns = {max(row_cycle) * 1e9:.2f}")
    print(f"window_settle_ns = {settle_ns * 1e9:.2f}")
    print(f"dark_after_overlit_settle_ns = {dark_after_over[0] * 1e9:.2f}")
    print(f"dark_after_overlit_mv = {dark_after_over[1] * 1e3:.4f}")
    print(f"window_vs_single_mv = {window_vs_single * 1e3:.4f}")
    print(f"window_settle_mv = {settle_mv * 1e3:.4f}")
    print(f"hold_errors = {hold_errors}")
    print(f"hold_span_v = {span:.4f}")
    print(f"wrong_reads = {wrong}")


BENCHES = {"inl": inl, "settle": settle, "span": span, "spread": spread, "stress": stress, "typ": typ}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m lavra.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](_run_dir())


if __name__ == "__main__":
    main(sys.argv)
