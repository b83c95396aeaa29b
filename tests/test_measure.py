"""Known-answer tests of the measurement code (lavra.measure, lavra.raw)."""
import math

import numpy as np
import pytest

from lavra import measure
from lavra.raw import RawError, read_traces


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
