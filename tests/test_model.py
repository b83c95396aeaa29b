"""Known-answer tests of the read-chain model (lavra.model)."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lavra import measure, model

CASES = Path(__file__).parent / "cases" / "model"
KT_300 = model.K_BOLTZMANN * 300.15


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """ngspice's .noise of 100 kOhm on 1 pF at 27 C, as an ASCII raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_noise.spice", run)
    done = subprocess.run(["ngspice", "-b", "rc_noise.spice"], cwd=run, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return run / "rc_noise.raw"


# noise of an RC

def test_rc_integrates_to_kt_over_c(rc_raw):
    freq, names, data = model.read_noise_raw(rc_raw)
    devices, total = model.device_noise(freq, names, data, 1.0, 10e9)
    assert total == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=0.01)
    assert devices == {"r1": pytest.approx(total, rel=1e-9)}


def test_rc_band_below_the_pole_is_small(rc_raw):
    freq, names, data = model.read_noise_raw(rc_raw)
    _, low = model.device_noise(freq, names, data, 1.0, 10e3)
    # 4kTR over 10 kHz: far below kT/C with the pole at 1.6 MHz
    assert low == pytest.approx(math.sqrt(4 * KT_300 * 100e3 * 10e3), rel=0.01)


def _rewrite(raw, tmp_path, edit):
    text = raw.read_text()
    out = tmp_path / "edited.raw"
    out.write_text(edit(text))
    return out


def _values_start(text):
    return text.index("Values:\n") + len("Values:\n")


def test_truncated_noise_fails(rc_raw, tmp_path):
    bad = _rewrite(rc_raw, tmp_path, lambda t: t[:(len(t) + _values_start(t)) // 2])
    with pytest.raises(model.NoiseError, match="values for"):
        model.read_noise_raw(bad)


def test_garbled_noise_fails(rc_raw, tmp_path):
    def garble(text):
        head, body = text[:_values_start(text)], text[_values_start(text):]
        return head + body.replace("e-", "x-", 1)
    with pytest.raises(model.NoiseError, match="not a number"):
        model.read_noise_raw(_rewrite(rc_raw, tmp_path, garble))


@pytest.mark.parametrize("line, value, message", [
    (2, "-4.0e-08", "negative noise in onoise_r1"),          # onoise_r1 at the first point
    (4, "nan", "nan or inf noise in onoise_r1_thermal"),    # onoise_r1_thermal there
])
def test_negative_or_nan_noise_fails(rc_raw, tmp_path, line, value, message):
    def edit(text):
        head, body = text[:_values_start(text)], text[_values_start(text):]
        lines = body.split("\n")
        lines[line] = "\t" + value
        return head + "\n".join(lines)
    with pytest.raises(model.NoiseError, match=message):
        model.read_noise_raw(_rewrite(rc_raw, tmp_path, edit))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(model.NoiseError):
        model.read_noise_raw(tmp_path / "none.raw")


def test_contributions_that_do_not_add_up_fail():
    freq = np.array([1.0, 10.0, 100.0])
    names = ["frequency", "onoise_m1", "onoise_m1_id", "onoise_spectrum"]
    data = np.column_stack([freq, [1e-6] * 3, [1e-6] * 3, [2e-6] * 3])
    with pytest.raises(model.NoiseError, match="add up"):
        model.device_noise(freq, names, data, 1.0, 100.0)


# kT/C weighted by charge sharing

def test_ktc_terms_add_up_to_kt_over_c_hold():
    for c_pd, c_hold in ((200e-15, 250e-15), (250e-15, 200e-15), (50e-15, 400e-15)):
        terms = [f(300.15, c_pd, c_hold) for f in (model.ktc_pd, model.ktc_hold, model.ktc_smp)]
        assert model.total_rms(*terms) == pytest.approx(math.sqrt(KT_300 / c_hold), rel=1e-9)


def test_ktc_weights_follow_the_share_ratio():
    c_pd, c_hold = 200e-15, 250e-15
    assert model.share_ratio(c_pd, c_hold) == pytest.approx(200 / 450)
    assert model.ktc_pd(300.15, c_pd, c_hold) == pytest.approx(200 / 450 * math.sqrt(KT_300 / c_pd))
    assert model.ktc_hold(300.15, c_pd, c_hold) == pytest.approx(250 / 450 * math.sqrt(KT_300 / c_hold))
    # swapped capacitors give other figures
    assert model.ktc_pd(300.15, c_hold, c_pd) != pytest.approx(model.ktc_pd(300.15, c_pd, c_hold))


# follower nonlinearity

def test_known_quadratic_follower_gives_its_inl():
    c0, c1, c2 = -0.9, 0.85, -0.05
    sf, amp = (c0, c1, c2), (0.0, 1.0, 0.0)
    v_mid, span = 2.0, 0.6
    gain = model.chain_gain(sf, amp, v_mid)
    inl = model.quadratic_inl_pct(gain, model.chain_curvature(sf, amp, v_mid), span)
    assert gain == pytest.approx(0.65)
    assert inl == pytest.approx(100 * 0.05 * 0.6 / (6 * 0.65))
    hold = np.linspace(v_mid - span / 2, v_mid + span / 2, 4001)
    measured, _, _ = measure.inl_percent(hold, c0 + c1 * hold + c2 * hold ** 2)
    assert inl == pytest.approx(measured, rel=0.01)


def test_fit_recovers_a_quadratic_and_amp_gain_cancels():
    hold = np.linspace(1.7, 2.3, 61)
    sf = model.quadratic_fit(hold, -0.9 + 0.85 * hold - 0.05 * hold ** 2)
    assert sf == pytest.approx((-0.9, 0.85, -0.05), abs=1e-9)
    plain = model.quadratic_inl_pct(model.chain_gain(sf, (0, 1, 0), 2.0),
                                    model.chain_curvature(sf, (0, 1, 0), 2.0), 0.6)
    doubled = model.quadratic_inl_pct(model.chain_gain(sf, (0.1, 2, 0), 2.0),
                                      model.chain_curvature(sf, (0.1, 2, 0), 2.0), 0.6)
    assert doubled == pytest.approx(plain)
    with pytest.raises(ValueError):
        model.quadratic_fit(hold[:3], hold[:3])


# dynamic range and ten reads

def test_dynamic_range():
    assert model.dynamic_range_db(0.6, 300e-6) == pytest.approx(20 * math.log10(2000))
    assert model.dynamic_range_db(0.6, 150e-6) - model.dynamic_range_db(0.6, 300e-6) == pytest.approx(
        20 * math.log10(2))


def test_expected_range_of_normal_reads():
    assert model.expected_range(1.0, 2) == pytest.approx(2 / math.sqrt(math.pi), rel=1e-6)
    assert model.expected_range(1e-4, 10) == pytest.approx(3.0775e-4, rel=1e-4)


# noise by kit instance and schematic device

def test_noise_parts_split_flicker_from_thermal_and_join_an_instance_elements():
    freq = np.array([1.0, 2.0])
    names = ["frequency",
             "onoise_n.xa.x1.nsg13_hv_nmos", "onoise_n.xa.x1.nsg13_hv_nmos_flicker",
             "onoise_n.xa.x1.nsg13_hv_nmos_flicker", "onoise_n.xa.x1.nsg13_hv_nmos_idid",
             "onoise_d.xa.x2.d1", "onoise_d.xa.x2.d1_1overf", "onoise_d.xa.x2.d1_id",
             "onoise_d.xa.x2.d2", "onoise_d.xa.x2.d2_id",
             "onoise_spectrum"]
    # densities so that each band power over 1..2 Hz is the square of the column's value
    data = np.column_stack([freq] + [[v, v] for v in (5, 3, 0, 4, 2, 0, 2, 1, 1, 6)])
    parts = model.noise_parts(freq, names, data, 1.0, 2.0)
    assert parts["xa.x1"] == (pytest.approx(4.0), pytest.approx(3.0))
    assert parts["xa.x2"] == (pytest.approx(math.sqrt(5.0)), pytest.approx(0.0))


def test_noise_of_an_unnamed_instance_fails():
    parts = {"xa.x1": (3.0, 4.0), "xa.x2": (1.0, 0.0), "xb.x7": (1.0, 1.0)}
    names = {"xa.x1": ("amp", "Min_p"), "xa.x2": ("amp", "Min_p")}
    with pytest.raises(model.NoiseError, match="xb.x7"):
        model.by_schematic_device(parts, names)
    names["xb.x7"] = ("pixel", "Msf")
    table = model.by_schematic_device(parts, names)
    assert table[("amp", "Min_p")] == (pytest.approx(math.sqrt(10.0)), pytest.approx(4.0))
    assert model.noise_group("pixel", "Msf") == "follower"
    assert model.noise_group("core", "Mb") == "sink"
    assert model.noise_group("pixel", "Msel") == "rest"


# burst reads

FREQ = np.geomspace(1.0, 10e9, 20 * 10 + 1)


def test_burst_of_one_is_the_whole_band():
    psd = 1e-16 / (1 + (FREQ / 10e6) ** 2)
    whole = model.band_rms(FREQ, np.sqrt(psd), 1.0, 10e9)
    assert model.burst_rms(FREQ, psd, 1.0, 10e9, 1, 100e-9) == pytest.approx(whole, rel=0.01)


def test_burst_averages_white_noise_as_one_over_n():
    # a pole at 10 MHz: samples 1 us apart are uncorrelated
    psd = 1e-16 / (1 + (FREQ / 10e6) ** 2)
    whole = model.band_rms(FREQ, np.sqrt(psd), 1.0, 10e9)
    for count in (2, 4, 8):
        got = model.burst_rms(FREQ, psd, 1.0, 10e9, count, 1e-6)
        assert got == pytest.approx(whole / math.sqrt(count), rel=0.03)


def test_burst_leaves_flicker_mostly_in_place():
    psd = 1e-12 / FREQ
    whole = model.band_rms(FREQ, np.sqrt(psd), 1.0, 10e9)
    got = model.burst_rms(FREQ, psd, 1.0, 10e9, 8, 100e-9)
    # 1/f power per decade is equal: the burst removes only the decades above 1/(N T)
    assert got / whole == pytest.approx(math.sqrt(math.log(1 / (8 * 100e-9)) / math.log(10e9)),
                                        rel=0.05)
