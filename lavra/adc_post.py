"""Post scripts of the column ADC's benches: `python3 -m lavra.adc_post BENCH` in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np

from lavra import measure
from lavra.raw import read_traces

CLOCK_S = 4e-9  # the counter at 250 MHz
WINDOW_V = 0.70  # 4096 codes at COL at typical
CODE_V = WINDOW_V / 4096


def _run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("adc_post: SIGNOFF_DIR is not set")
    return Path(d)


def _edges(t, v, level, rising, count, name):
    found = (measure.rising_edges if rising else measure.falling_edges)(t, v, level)
    if len(found) != count:
        raise ValueError(f"{name}: expected {count} edges, found {len(found)}")
    return found


def _mean(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise ValueError("mean: fewer than two samples in the interval")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def _ramp_fit(t, v, start, stop):
    """The ramp at each count of the window, its best-fit line, the worst deviation over the
    window and over its first 16 counts (what is left of the start)."""
    counts = int(round((stop - start) / CLOCK_S))
    k = np.arange(counts)
    at = start + k * CLOCK_S
    if at[-1] > t[-1]:
        raise ValueError("ramp fit: the window runs past the end of the run")
    level = np.interp(at, t, v)
    gain, offset = measure.best_fit_line(k, level)
    deviation = np.abs(level - (gain * k + offset))
    return counts, gain / CLOCK_S, float(deviation.max()), float(deviation[:16].max())


def adc_ramp(run):
    """Start level, step, slope and slope error of a 12-bit and a 10-bit ramp, settling, current."""
    names = ["v(ramp)", "v(vdd)", "i(vdd)", "i(vbias)", "v(rst)", "v(step)", "v(count)"]
    tr = read_traces(run / "adc_ramp.raw", names)
    t, ramp = tr["axis"], tr["v(ramp)"]
    high = tr["v(rst)"].max()
    reset = _edges(t, tr["v(rst)"], high / 2, True, 1, "RST rising")[0]
    release = _edges(t, tr["v(rst)"], high / 2, False, 2, "RST falling")
    step = _edges(t, tr["v(step)"], high / 2, True, 2, "STEP rising")
    count_on = _edges(t, tr["v(count)"], 0.5, True, 2, "count start")
    count_off = _edges(t, tr["v(count)"], 0.5, False, 2, "count end")
    band = 0.1 * CODE_V

    # start level, settled from the top of the 12-bit ramp before AZ ends
    keep = (t >= reset) & (t <= step[1] - 1e-9)
    start = measure.value_at(t, ramp, step[1] - 1e-9)
    start_settle = measure.settling_time(t[keep], ramp[keep], reset, band, final=start)
    print(f"ramp_start_v = {measure.value_at(t, ramp, step[0] - 1e-9):.5f}")
    print(f"start_settle_ns = {start_settle * 1e9:.1f}")

    # step, settled before the release
    settle = []
    for mode, t_step, t_release in zip(("", "_fast"), step, release):
        keep = (t >= t_step) & (t <= t_release - 1e-9)
        before = measure.value_at(t, ramp, t_step - 1e-9)
        stepped = measure.value_at(t, ramp, t_release - 1e-9)
        settle.append(measure.settling_time(t[keep], ramp[keep], t_step, band, final=stepped))
        print(f"step{mode}_mv = {(before - stepped) * 1e3:.3f}")
    print(f"step_settle_ns = {max(settle) * 1e9:.1f}")

    # the step that is left when the count starts, after the lead-in
    for mode, t_step, on in zip(("", "_fast"), step, count_on):
        before = measure.value_at(t, ramp, t_step - 1e-9)
        print(f"step_at_count{mode}_mv = {(before - measure.value_at(t, ramp, on)) * 1e3:.3f}")

    # slope and its error over each count window, and the supply with IRAMP
    power = tr["v(vdd)"] * -(tr["i(vdd)"] + tr["i(vbias)"])
    for mode, bits, on, off in zip(("", "_fast"), (12, 10), count_on, count_off):
        counts, slope, worst, lead = _ramp_fit(t, ramp, on, off)
        if counts != 2 ** bits:
            raise ValueError(f"adc_ramp: the {bits}-bit window holds {counts} counts")
        print(f"slope{mode}_v_per_us = {slope * 1e-6:.5f}")
        print(f"window{mode}_v = {slope * counts * CLOCK_S:.4f}")
        print(f"slope_error{mode}_pct = {worst / WINDOW_V * 100:.4f}")
        print(f"slope_error{mode}_codes = {worst / CODE_V:.3f}")
        print(f"lead_error{mode}_uv = {lead * 1e6:.2f}")
        current = -_mean(t, tr["i(vdd)"], on, off)
        print(f"supply{mode}_ua = {current * 1e6:.2f}")
        print(f"power{mode}_mw = {_mean(t, power, on, off) * 1e3:.4f}")


def _first(times, name):
    if len(times) == 0:
        raise ValueError(f"adc_comparator: no {name}")
    return float(times[0])


def adc_comparator(run):
    """Offset and delay from the ideal crossing to OUT, the delay's spread, kickback, supply, OUT."""
    names = ["v(vdd)", "v(vddd)", "v(az)", "v(conv)", "v(pix)", "v(col)", "v(ramp)", "v(out)",
             "i(vdd)", "i(vddd)"]
    for mode, bits in (("", 12), ("_fast", 10)):
        tr = read_traces(run / f"adc_comparator_{bits}.raw", names)
        t, col, out = tr["axis"], tr["v(col)"], tr["v(out)"]
        vdd, vddd = tr["v(vdd)"].max(), tr["v(vddd)"].max()
        # the first of five conversions starts from the operating point and only primes
        az_open = _edges(t, tr["v(az)"], vdd / 2, False, 5, "AZ falling")[1:]
        conv_open = _edges(t, tr["v(conv)"], vdd / 2, False, 5, "CONV falling")[1:]

        # an ideal comparator flips where RAMP has risen from its AZ level by what COL fell
        balance = tr["v(ramp)"] + tr["v(pix)"]
        delay, offset, level, slope, kick, low, high, power = [], [], [], [], [], [], [], []
        for k, (opened, closed) in enumerate(zip(az_open, conv_open)):
            zero = measure.value_at(t, balance, opened - 1e-9)
            # OUT is the comparator's from 100 ns after AZ opens
            keep = (t > opened + 100e-9) & (t < closed)
            ideal = _first(measure.rising_edges(t[keep], balance[keep] - zero, 0.0), "ideal crossing")
            flip = _first(measure.rising_edges(t[keep], out[keep], vddd / 2), "OUT rising")
            delay.append(flip - ideal)
            # RAMP at the flip past the ideal crossing, the delay included
            offset.append(measure.value_at(t, balance, flip) - zero)
            level.append(measure.value_at(t, tr["v(pix)"], opened - 1e-9)
                         - measure.value_at(t, tr["v(pix)"], flip))
            slope.append((measure.value_at(t, tr["v(ramp)"], flip)
                          - measure.value_at(t, tr["v(ramp)"], flip - 50e-9)) / 50e-9)

            # 100 ns either side of the flip, which must end before the ramp stops
            ramp = tr["v(ramp)"][keep]
            top = _first(measure.rising_edges(t[keep], ramp, ramp.max() - 1e-4), "top of the ramp")
            if flip + 100e-9 > top:
                raise ValueError("adc_comparator: OUT flips within 100 ns of the end of the ramp")
            base = measure.value_at(t, col, flip - 100e-9)
            near = (t >= flip - 100e-9) & (t <= flip + 100e-9)
            kick.append(np.max(np.abs(col[near] - base)))
            low.append(out[keep & (t < flip - 10e-9)].max())
            high.append(out[(t > flip + 20e-9) & (t < closed)].min())

            stop = az_open[k + 1] if k + 1 < len(az_open) else t[-1]
            power.append((-vdd * _mean(t, tr["i(vdd)"], opened, stop),
                          -vddd * _mean(t, tr["i(vddd)"], opened, stop)))

        delay, offset, level = np.array(delay), np.array(offset), np.array(level)
        # a delay that moves in proportion to the level is a gain error (C1 against C2 under
        # mismatch), the rest bends the transfer
        per_volt, at_zero = measure.best_fit_line(level, delay)
        bend = delay - (per_volt * level + at_zero)
        print(f"offset{mode}_mv = {offset.mean() * 1e3:.3f}")
        print(f"delay{mode}_ns = {delay.mean() * 1e9:.2f}")
        print(f"delay_spread{mode}_ns = {np.ptp(delay) * 1e9:.3f}")
        print(f"delay_bend{mode}_ns = {np.max(np.abs(bend)) * 1e9:.3f}")
        print(f"gain_error{mode}_pct = {per_volt * np.mean(slope) * 100:.4f}")
        print(f"kickback{mode}_mv = {max(kick) * 1e3:.3f}")
        print(f"out_low{mode}_v = {max(low):.4f}")
        print(f"out_high{mode}_v = {min(high):.4f}")
        worst = max(power, key=sum)
        print(f"supply{mode}_ua = {worst[0] / vdd * 1e6:.2f}")
        print(f"supply_vddd{mode}_ua = {worst[1] / vddd * 1e6:.3f}")
        print(f"power{mode}_uw = {sum(worst) * 1e6:.2f}")


COLUMNS = 16
FULL_SCALE = 4095


def adc_transfer(run):
    """Codes of sixteen columns converted at once on one ramp, the transfer's gain, offset and
    best-fit INL against the COL difference, and the column's and the ramp's power.

    The counter and the latches are the logic's, tested in its own Icarus bench. Here each code
    is what they would hold: the counts of 4 ns from the count's start to the comparator's first
    OUT rise, and full scale for a comparator that never flips. The run makes two conversions,
    and only the second, 12-bit one is read."""
    names = (["v(ramp)", "v(count)", "v(conv)", "v(az)", "v(vdd)", "v(vddd)", "i(vdd_ramp)",
              "i(vbias)", "v(xdark.hold)", "v(xref0.hold)"]
             + [f"v(out{k})" for k in range(COLUMNS)] + [f"v(col{k})" for k in range(COLUMNS)]
             + [f"i(vdd_c{k})" for k in range(COLUMNS)] + [f"i(vddd_c{k})" for k in range(COLUMNS)])
    tr = read_traces(run / "adc_transfer.raw", names)
    t = tr["axis"]
    vdd, vddd = tr["v(vdd)"].max(), tr["v(vddd)"].max()
    start = _edges(t, tr["v(conv)"], vdd / 2, True, 2, "CONV rising")[1]
    az_off = _edges(t, tr["v(az)"], vdd / 2, False, 3, "AZ falling")[2]
    count_on = _edges(t, tr["v(count)"], 0.5, True, 1, "count start")[0]
    count_off = _edges(t, tr["v(count)"], 0.5, False, 1, "count end")[0]
    counts = int(round((count_off - count_on) / CLOCK_S))
    if counts != FULL_SCALE + 1:
        raise ValueError(f"adc_transfer: the count window holds {counts} counts")

    # each column's code, and the COL difference it converts: the reference as AZ opens, the
    # pixel as the count starts
    fine, codes, difference, ref_settle, pixel_settle, kick = [], [], [], [], [], []
    for k in range(COLUMNS):
        out, col = tr[f"v(out{k})"], tr[f"v(col{k})"]
        if measure.value_at(t, out, count_on) > vddd / 2:
            raise ValueError(f"adc_transfer: column {k} has flipped before the count")
        flips = [x for x in measure.rising_edges(t, out, vddd / 2) if count_on < x < count_off]
        reference = measure.value_at(t, col, az_off - 1e-9)
        pixel = measure.value_at(t, col, count_on)
        difference.append((reference - pixel) * 1e3)
        ref_settle.append(abs(measure.value_at(t, col, az_off - 100e-9) - reference))
        if flips:
            fine.append((flips[0] - count_on) / CLOCK_S)
            codes.append(int(np.floor(fine[-1])))
            # the preamplifier pulls COL through C1 as it nears its trip point, so COL is judged
            # for settling over the count's first microsecond only, and for kickback after that
            settled = measure.value_at(t, col, count_on + 1e-6)
            pixel_settle.append(abs(settled - pixel))
            near = (t >= count_on + 1e-6) & (t <= flips[0] + 100e-9)
            kick.append(np.max(np.abs(col[near] - settled)))
        else:
            fine.append(np.nan)
            codes.append(FULL_SCALE)
        print(f"code{k} = {codes[k]}")
    fine, codes, difference = np.array(fine), np.array(codes), np.array(difference)
    for k in range(COLUMNS):
        print(f"col_difference{k}_mv = {difference[k]:.3f}")

    # best-fit line over the columns that flipped inside the window
    inside = ~np.isnan(fine)
    if inside.sum() < COLUMNS - 2:
        raise ValueError(f"adc_transfer: only {inside.sum()} columns flipped inside the window")
    gain, offset = measure.best_fit_line(difference[inside], codes[inside])
    inl = codes[inside] - (gain * difference[inside] + offset)
    fine_gain, fine_offset = measure.best_fit_line(difference[inside], fine[inside])
    fine_inl = fine[inside] - (fine_gain * difference[inside] + fine_offset)
    print(f"gain_codes_per_mv = {gain:.4f}")
    print(f"lsb_uv = {1e3 / gain:.2f}")
    print(f"offset_codes = {offset:.2f}")
    print(f"inl_codes = {np.max(np.abs(inl)):.3f}")
    print(f"inl_fine_codes = {np.max(np.abs(fine_inl)):.3f}")
    print(f"in_window = {int(inside.sum())}")
    print(f"beyond_code = {codes[-1]}")
    print(f"beyond_fit_code = {gain * difference[-1] + offset:.1f}")

    # settling: COL over the last 100 ns of AZ, the ramp there, COL over the count's first
    # microsecond, and the kickback after that
    ramp = tr["v(ramp)"]
    ramp_move = abs(measure.value_at(t, ramp, az_off - 1e-9)
                    - measure.value_at(t, ramp, az_off - 100e-9))
    dark = measure.value_at(t, tr["v(xdark.hold)"], start)
    print(f"dark_hold_v = {dark:.4f}")
    print(f"ref_hold_mv = {(measure.value_at(t, tr['v(xref0.hold)'], start) - dark) * 1e3:.2f}")
    print(f"ref_settle_codes = {max(ref_settle) * gain * 1e3:.3f}")
    print(f"ramp_az_settle_codes = {ramp_move * gain * 1e3:.3f}")
    print(f"pixel_settle_codes = {max(pixel_settle) * gain * 1e3:.3f}")
    print(f"kickback_mv = {max(kick) * 1e3:.3f}")
    print(f"conversion_us = {(count_off - start) * 1e6:.3f}")

    # power over the conversion, CONV rising to the count's end
    columns = [-_mean(t, vdd * tr[f"i(vdd_c{k})"] + vddd * tr[f"i(vddd_c{k})"], start, count_off)
               for k in range(COLUMNS)]
    shared = -vdd * _mean(t, tr["i(vdd_ramp)"] + tr["i(vbias)"], start, count_off)
    print(f"column_power_uw = {max(columns) * 1e6:.2f}")
    print(f"column_power_mean_uw = {np.mean(columns) * 1e6:.2f}")
    print(f"ramp_supply_ua = {-_mean(t, tr['i(vdd_ramp)'], start, count_off) * 1e6:.2f}")
    print(f"shared_power_mw = {shared * 1e3:.4f}")


BENCHES = {"adc_ramp": adc_ramp, "adc_comparator": adc_comparator, "adc_transfer": adc_transfer}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m lavra.adc_post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](_run_dir())


if __name__ == "__main__":
    main(sys.argv)
