"""Known-answer tests of the measurement code (lavra.measure, lavra.raw)."""
import math

import numpy as np
import pytest

from lavra import measure
from lavra.raw import RawError, read_columns, read_traces


def test_inl_of_known_quadratic():
    # y = x + a x^2 on [0, S]: the least-squares line of a parabola over a dense uniform grid has
    # slope 1 + a S and largest residual a S^2 / 6 (at both ends), so
    # INL = (a S^2 / 6) / ((1 + a S) S) * 100 % of span.
    a, s = 0.05, 0.6
    x = np.linspace(0.0, s, 20001)
    y = x + a * x**2
    inl, gain, _ = measure.inl_percent(x, y)
    expected = (a * s**2 / 6) / ((1 + a * s) * s) * 100
    assert gain == pytest.approx(1 + a * s, rel=1e-6)
    assert inl == pytest.approx(expected, rel=1e-3)


def test_inl_of_line_is_zero_and_gain_free():
    x = np.linspace(1.4, 2.0, 25)
    inl, gain, offset = measure.inl_percent(x, -0.87 * x + 0.31)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(-0.87)
    assert offset == pytest.approx(0.31)


def test_line_plus_pixel_offsets_gives_per_pixel_inl_zero():
    # Design review R5: 16 pixel paths share one gain but each has its own offset; taken path by
    # path (as the inl bench does) every INL is 0, while one fit through all of them is not.
    rng = np.random.default_rng(5)
    offsets = rng.normal(0.0, 0.007, 16)
    gain = 0.83
    x_all, y_all = [], []
    for k, off in enumerate(offsets):
        x = np.linspace(2.0 - 0.6, 2.0, 17)
        y = gain * x + off
        inl, g, _ = measure.inl_percent(x, y)
        assert inl == pytest.approx(0.0, abs=1e-9), k
        assert g == pytest.approx(gain)
        x_all.append(x[k % 17])
        y_all.append(y[k % 17])
    inl_mixed, _, _ = measure.inl_percent(np.array(x_all), np.array(y_all))
    assert inl_mixed > 0.5


def test_settling_of_known_exponential():
    # v = vf (1 - exp(-(t - t0)/tau)) reaches a band b about vf at t0 + tau ln(vf / b)
    t0, tau, vf, band = 100e-9, 10e-9, 1.5, 2e-3
    t = np.linspace(0, 600e-9, 600001)
    v = np.where(t < t0, 0.0, vf * (1 - np.exp(-(t - t0) / tau)))
    got = measure.settling_time(t, v, t0, band, final=vf)
    assert got == pytest.approx(tau * math.log(vf / band), rel=1e-4)


def test_settling_of_ringing_takes_last_exit():
    t0, tau, w = 0.0, 20e-9, 2 * math.pi * 50e6
    t = np.linspace(0, 1e-6, 200001)
    v = 1.0 - np.exp(-t / tau) * np.cos(w * t)
    got = measure.settling_time(t, v, t0, 1e-3, final=1.0)
    # the envelope exp(-t/tau) falls to 1e-3 at tau ln 1000; the last exit lies just before it
    assert tau * math.log(1000) - 1 / (50e6) <= got <= tau * math.log(1000)


def test_settling_refuses_an_unsettled_wave():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure.settling_time(t, t * 1e6, 0.0, 1e-3, final=0.0)


def test_spread_and_value_at():
    assert measure.spread([1.0, 1.0004, 0.9999]) == pytest.approx(0.0005)
    assert measure.value_at([0, 1, 2], [0, 10, 20], 1.5) == pytest.approx(15)
    with pytest.raises(ValueError):
        measure.value_at([0, 1], [0, 1], 2.0)
    with pytest.raises(ValueError):
        measure.spread([1.0])


def _trapezoid():
    # 0 V to 1 V from 10 to 20 ns, back to 0 V from 50 to 60 ns; 1 ns samples, so both ramps
    # are sampled at their corners and linear interpolation is exact on them
    t = np.arange(0.0, 81.0) * 1e-9
    v = np.interp(t, [0, 10e-9, 20e-9, 50e-9, 60e-9, 80e-9], [0, 0, 1, 1, 0, 0])
    return t, v


def test_edges_of_known_trapezoid():
    # 0.23 V lies 0.3 ns past a sample on the rise and 0.7 ns past one on the fall, so neither
    # the sample before, the sample after nor the mid-point between them passes
    t, v = _trapezoid()
    rises = measure.rising_edges(t, v, 0.23)
    falls = measure.falling_edges(t, v, 0.23)
    assert rises == pytest.approx([12.3e-9], rel=0, abs=1e-18)
    assert falls == pytest.approx([57.7e-9], rel=0, abs=1e-18)


def test_edges_of_known_square_wave_on_an_uneven_grid():
    # 50 MHz, 0 to 1.2 V, 0.2 ns edges starting at 10 ns + k 20 ns (rise) and 20 ns + k 20 ns
    # (fall); the grid holds every corner plus points placed unevenly between them
    corners_t, corners_v = [0.0], [0.0]
    for k in range(4):
        t_up, t_dn = 10e-9 + k * 20e-9, 20e-9 + k * 20e-9
        corners_t += [t_up, t_up + 0.2e-9, t_dn, t_dn + 0.2e-9]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    corners_t.append(90e-9)
    corners_v.append(0.0)
    extra = np.random.default_rng(3).uniform(0.0, 90e-9, 400)
    t = np.unique(np.concatenate([corners_t, extra]))
    v = np.interp(t, corners_t, corners_v)
    level = 0.3  # a quarter of the swing: 0.05 ns into each edge
    rises = measure.rising_edges(t, v, level)
    falls = measure.falling_edges(t, v, level)
    assert rises == pytest.approx([10.05e-9 + k * 20e-9 for k in range(4)], rel=0, abs=1e-18)
    assert falls == pytest.approx([20.15e-9 + k * 20e-9 for k in range(4)], rel=0, abs=1e-18)


def test_edge_directions_are_not_swapped():
    t = np.linspace(0.0, 10e-9, 11)
    up = t * 1e8  # 0 V to 1 V
    assert measure.rising_edges(t, up, 0.35) == pytest.approx([3.5e-9], rel=0, abs=1e-18)
    assert measure.falling_edges(t, up, 0.35) == []
    down = 1.0 - up
    assert measure.falling_edges(t, down, 0.35) == pytest.approx([6.5e-9], rel=0, abs=1e-18)
    assert measure.rising_edges(t, down, 0.35) == []


def test_edge_on_a_sample_and_edges_of_a_flat_wave():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.rising_edges(t, np.array([0.0, 0.5, 1.0, 1.0]), 0.5) == [1.0]
    assert measure.falling_edges(t, np.array([1.0, 0.5, 0.0, 0.0]), 0.5) == [1.0]
    assert measure.rising_edges(t, np.full(4, 0.7), 0.5) == []


@pytest.mark.parametrize("edges", [measure.rising_edges, measure.falling_edges])
def test_edges_refuse_bad_inputs(edges):
    t = np.linspace(0.0, 1.0, 5)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    with pytest.raises(ValueError):
        edges(t[:4], v, 0.5)                      # unequal lengths
    with pytest.raises(ValueError):
        edges(t[::-1], v, 0.5)                    # time runs backwards
    with pytest.raises(ValueError):
        edges(np.array([0.0, 0.5, 0.4, 0.75, 1.0]), v, 0.5)
    with pytest.raises(ValueError):
        edges(t, np.array([0.0, 1.0, np.nan, 1.0, 0.0]), 0.5)
    with pytest.raises(ValueError):
        edges(np.array([0.0, 0.25, np.inf, 0.75, 1.0]), v, 0.5)
    with pytest.raises(ValueError):
        edges(t, v, float("nan"))
    with pytest.raises(ValueError):
        edges(t[:1], v[:1], 0.5)                  # one point
    with pytest.raises(ValueError):
        edges(t.reshape(5, 1), v.reshape(5, 1), 0.5)


def _ascii_raw(path, t, v):
    lines = [
        "Title: known",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: 2",
        f"No. Points: {len(t)}",
        "Variables:",
        "\t0\ttime\ttime",
        "\t1\tv(out)\tvoltage",
        "Values:",
    ]
    for i, (a, b) in enumerate(zip(t, v)):
        lines.append(f" {i}\t{a:.15e}")
        lines.append(f"\t{b:.15e}")
    path.write_text("\n".join(lines) + "\n")


def test_raw_reads_a_known_file(tmp_path):
    f = tmp_path / "ok.raw"
    _ascii_raw(f, [0.0, 1e-9, 2e-9], [0.5, 0.75, 1.0])
    got = read_traces(f, ["v(out)"])
    assert got["axis"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert got["v(out)"] == pytest.approx([0.5, 0.75, 1.0])


def test_garbled_raw_fails(tmp_path):
    f = tmp_path / "garbled.raw"
    f.write_bytes(b"Title: x\nPlotname: \x00\xff\x13garbage\nNo. Variables: banana\n\x00\x00\x01")
    with pytest.raises(RawError):
        read_traces(f, ["v(out)"])


def test_truncated_raw_fails(tmp_path):
    f = tmp_path / "cut.raw"
    _ascii_raw(f, [0.0, 1e-9, 2e-9, 3e-9], [0.5, 0.75, 1.0, 1.0])
    text = f.read_text()
    f.write_text(text[: text.index(" 2\t")])
    with pytest.raises(RawError):
        read_traces(f, ["v(out)"])


def test_missing_trace_and_file_fail(tmp_path):
    f = tmp_path / "ok.raw"
    _ascii_raw(f, [0.0, 1e-9], [0.5, 0.75])
    with pytest.raises(RawError):
        read_traces(f, ["v(nowhere)"])
    with pytest.raises(RawError):
        read_traces(tmp_path / "none.raw", ["v(out)"])


def test_clamp_knee_of_known_corner():
    # depth rises 0.5 V per unit of light up to k = 1.3, then 0.02 V per unit: the lines meet at
    # 1.3 with the depth 0.65 there; between the samples 1.26 and 1.38 the chord gives 0.6373
    k = 0.65 * 1.09 ** np.arange(13)
    depth = np.where(k < 1.3, 0.5 * k, 0.65 + 0.02 * (k - 1.3))
    k_knee, d_knee = measure.clamp_knee(k, depth)
    assert k_knee == pytest.approx(1.3, rel=1e-6)
    below, above = k[k < 1.3][-1], k[k > 1.3][0]
    chord = 0.5 * below + (0.65 + 0.02 * (above - 1.3) - 0.5 * below) * (1.3 - below) / (above - below)
    assert d_knee == pytest.approx(chord, rel=1e-6)
    assert d_knee < 0.65


def test_clamp_knee_takes_the_rounded_curve_below_the_lines():
    k = 0.65 * 1.09 ** np.arange(13)
    sharp = np.where(k < 1.3, 0.5 * k, 0.65 + 0.02 * (k - 1.3))
    rounded = sharp - 0.03 * np.exp(-((k - 1.3) / 0.1) ** 2)
    k_knee, d_knee = measure.clamp_knee(k, rounded)
    assert k_knee == pytest.approx(1.3, abs=0.01)
    assert d_knee < 0.65 - 0.01


@pytest.mark.parametrize("case", ["no_clamp", "falling_x", "knee_outside", "too_short"])
def test_clamp_knee_refuses_curves_without_a_clamp(case):
    k = 0.65 * 1.09 ** np.arange(13)
    depth = np.where(k < 1.3, 0.5 * k, 0.65 + 0.02 * (k - 1.3))
    if case == "no_clamp":
        depth = 0.5 * k
    elif case == "falling_x":
        k = k[::-1]
    elif case == "knee_outside":
        depth = np.where(k < 0.75, 0.5 * k, 0.375 + 0.02 * (k - 0.75))
    else:
        k, depth = k[:5], depth[:5]
    with pytest.raises(ValueError):
        measure.clamp_knee(k, depth)


def _binary_raw(path, t, traces):
    """A binary real ngspice raw file with the axis t and the named traces."""
    names = ["time"] + list(traces)
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    data = np.column_stack([t] + [traces[n] for n in traces]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def test_raw_columns_of_a_known_binary_file(tmp_path):
    f = tmp_path / "ok.raw"
    t = np.array([0.0, 1e-9, 2e-9])
    _binary_raw(f, t, {"v(a)": np.array([0.1, 0.2, 0.3]), "v(n.x1#bi)": np.array([9.0, 9.0, 9.0]),
                       "v(b)": np.array([3.0, 2.0, 1.0])})
    got = read_columns(f, lambda n: "#" not in n)
    assert sorted(got) == ["axis", "v(a)", "v(b)"]
    assert got["axis"] == pytest.approx(t)
    assert got["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    assert got["v(b)"] == pytest.approx([3.0, 2.0, 1.0])


def test_raw_columns_refuse_truncated_garbled_and_missing(tmp_path):
    f = tmp_path / "cut.raw"
    _binary_raw(f, np.array([0.0, 1e-9, 2e-9]), {"v(a)": np.array([0.1, 0.2, 0.3])})
    f.write_bytes(f.read_bytes()[:-5])
    with pytest.raises(RawError):
        read_columns(f, lambda n: True)
    g = tmp_path / "garbled.raw"
    g.write_bytes(b"Title: x\nFlags: real\nNo. Variables: banana\nBinary:\n\x00\x01")
    with pytest.raises(RawError):
        read_columns(g, lambda n: True)
    with pytest.raises(RawError):
        read_columns(tmp_path / "none.raw", lambda n: True)
