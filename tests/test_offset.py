"""Known-answer tests of the offset_frame bench's post (lavra.offset)."""
import numpy as np
import pytest

from lavra import measure, offset

LIGHT = offset.LIGHT
# a light curve that bends, with its own INL, and sixteen pixel offsets
CURVE = 1.22 - 0.6 * LIGHT + 0.05 * LIGHT**2
PIXEL = np.random.default_rng(7).normal(0.0, 4e-3, 16)


def test_exact_subtraction_leaves_the_curve_alone():
    lit = CURVE + PIXEL
    got = offset.figures(PIXEL + 0.2, PIXEL + 0.2, lit)
    own, _, _ = measure.inl_percent(LIGHT, CURVE)
    assert got["inl_sub_pct"] == pytest.approx(own, rel=1e-9)
    assert got["inl_raw_pct"] > own
    assert got["dmo_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert got["dmo_mean_mv"] == pytest.approx(0.0, abs=1e-9)


def test_dark_minus_offset_of_a_common_shift():
    dark = PIXEL + 0.5
    got = offset.figures(PIXEL + 0.4983, dark, CURVE + PIXEL)
    assert got["dmo_mean_mv"] == pytest.approx(1.7, rel=1e-6)
    assert got["dmo_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert got["dark_spread_mv"] == pytest.approx(got["offset_spread_mv"], rel=1e-9)


def test_spreads_are_sample_sigmas():
    # +-a on alternate pixels: mean 0, sample sigma a sqrt(16 / 15)
    a = 2e-3
    alternate = a * (-1.0) ** np.arange(16)
    got = offset.figures(alternate, 2 * alternate, CURVE)
    assert got["offset_spread_mv"] == pytest.approx(2.0 * np.sqrt(16 / 15), rel=1e-9)
    assert got["dark_spread_mv"] == pytest.approx(4.0 * np.sqrt(16 / 15), rel=1e-9)
    assert got["dmo_spread_mv"] == pytest.approx(2.0 * np.sqrt(16 / 15), rel=1e-9)


def test_raw_inl_of_offsets_that_leave_the_fit_alone():
    # offsets with zero sum and zero light moment leave the line's fit as it is, so the raw INL
    # is the largest offset over the 0.6 V span, and subtraction brings it to zero
    delta = 3e-3
    pattern = np.zeros(16)
    pattern[:4] = delta * np.array([1.0, -1.0, -1.0, 1.0])
    line = 1.22 - 0.6 * LIGHT
    got = offset.figures(pattern, pattern, line + pattern)
    assert got["inl_raw_pct"] == pytest.approx(delta / 0.6 * 100, rel=1e-9)
    assert got["inl_sub_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_read_stops_the_figures():
    dark = PIXEL.copy()
    dark[5] = np.nan
    with pytest.raises(ValueError):
        offset.figures(PIXEL, dark, CURVE)
    with pytest.raises(ValueError):
        offset.figures(PIXEL[:15], PIXEL, CURVE)


def _windows(levels, starts=(2e-6, 7e-6, 12e-6)):
    """CSEL and OUT of the windows on a 1 ns grid: OUT steps to each row's level 50 ns into its
    slot and holds it until the next row's step."""
    t = np.arange(0.0, 16e-6, 1e-9)
    csel = np.zeros_like(t)
    out = np.full_like(t, 1.3)
    for start, rows in zip(starts, levels):
        csel[(t >= start) & (t < start + 16 * offset.ROW_S)] = 3.3
        for k, v in enumerate(rows):
            out[t >= start + k * offset.ROW_S + 50e-9] = v
    return t, out, csel


def test_window_reads_take_each_slot_end():
    levels = [PIXEL + 1.22, PIXEL + 1.2205, CURVE + PIXEL]
    t, out, csel = _windows(levels)
    reads = offset.window_reads(t, out, csel)
    for got, want in zip(reads, levels):
        assert got == pytest.approx(want, abs=1e-12)


def test_window_reads_count_the_windows():
    t, out, csel = _windows([PIXEL, PIXEL], starts=(2e-6, 7e-6))
    with pytest.raises(ValueError, match="3 windows"):
        offset.window_reads(t, out, csel)


def test_post_without_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        offset.main()
    assert stop.value.code == 1
    assert " = " not in capsys.readouterr().out
