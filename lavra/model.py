"""Read-chain model of lavra-scan: gain, follower nonlinearity, kT/C and read noise, dynamic range."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lavra import measure, netlist

K_BOLTZMANN = 1.380649e-23
V_SPAN = 0.6            # the specification's hold span
N_READS = 10            # reads of one pixel in the read_spread row
T_READ = 360e-9         # one read of the spread bench, RSEL to RSEL
F_LOW = 1.0             # .noise band; below 1 Hz is beyond any frame
F_HIGH = 10e9           # the path's noise falls 20 dB a decade above 100 MHz
BURST_COUNTS = (1, 2, 4, 8)
T_BURST = 80e-9         # sample spacing of a burst read (SPACE_CYC, four 20 ns cycles)
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"


class NoiseError(ValueError):
    """A .noise output that cannot be read or integrated."""


# charge sharing and kT/C, referred to the hold node

def share_ratio(c_pd, c_hold):
    """alpha: the share of a PD voltage step that reaches hold when SMP joins the two."""
    return c_pd / (c_pd + c_hold)


def ktc_pd(temp_k, c_pd, c_hold):
    """PD reset noise on hold: alpha sqrt(kT/C_pd). A soft reset leaves about half of this."""
    return share_ratio(c_pd, c_hold) * math.sqrt(K_BOLTZMANN * temp_k / c_pd)


def ktc_hold(temp_k, c_pd, c_hold):
    """Hold reset noise after the share: (1 - alpha) sqrt(kT/C_hold)."""
    return (1 - share_ratio(c_pd, c_hold)) * math.sqrt(K_BOLTZMANN * temp_k / c_hold)


def ktc_smp(temp_k, c_pd, c_hold):
    """Noise that SMP leaves when it opens: the PD-hold charge mode, sqrt(alpha kT/C_hold).

    SMP is on for 200 ns, many time constants, so this mode is in equilibrium when it opens; the
    three terms then add up to kT/C_hold."""
    return math.sqrt(share_ratio(c_pd, c_hold) * K_BOLTZMANN * temp_k / c_hold)


# transfer: quadratic follower, quadratic amplifier

def quadratic_fit(x, y):
    """(c0, c1, c2) of y ~ c0 + c1 x + c2 x^2, least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < 5 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("quadratic fit: needs five or more finite points of equal count")
    c2, c1, c0 = np.polyfit(x, y, 2)
    return float(c0), float(c1), float(c2)


def slope(c, x):
    return c[1] + 2 * c[2] * x


def chain_gain(sf, amp, v_hold):
    """d OUT / d hold at v_hold: follower slope times amplifier slope."""
    v_col = sf[0] + sf[1] * v_hold + sf[2] * v_hold ** 2
    return slope(sf, v_hold) * slope(amp, v_col)


def chain_curvature(sf, amp, v_hold):
    """Half the second derivative of OUT(hold): amp slope x follower curvature + amp curvature x
    follower slope squared."""
    v_col = sf[0] + sf[1] * v_hold + sf[2] * v_hold ** 2
    return slope(amp, v_col) * sf[2] + amp[2] * slope(sf, v_hold) ** 2


def quadratic_inl_pct(gain, curvature, v_span):
    """Best-fit INL of a parabola over a span, in % of span: |c2| S^2/6 over |gain| S."""
    return 100.0 * abs(curvature) * v_span / (6.0 * abs(gain))


# noise

def band_rms(freq, density, f_low, f_high):
    """rms of a noise density (V/sqrt(Hz)) over [f_low, f_high], trapezoids in frequency."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    keep = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if keep.sum() < 2:
        raise NoiseError(f"fewer than two noise points in {f_low:g}..{f_high:g} Hz")
    return math.sqrt(np.trapezoid(density[keep] ** 2, freq[keep]))


def total_rms(*terms):
    return math.sqrt(sum(t * t for t in terms))


def dynamic_range_db(v_span, noise_rms):
    return 20.0 * math.log10(v_span / noise_rms)


def expected_range(sigma, n):
    """Mean of max - min of n independent normal reads of rms sigma:
    sigma * integral of 1 - Phi(x)^n - (1 - Phi(x))^n over x."""
    x = np.linspace(-10, 10, 20001)
    phi = 0.5 * (1 + np.vectorize(math.erf)(x / math.sqrt(2)))
    return sigma * float(np.trapezoid(1 - phi ** n - (1 - phi) ** n, x))


# ngspice's .noise output (noise1 plot, ASCII raw)

def read_noise_raw(path):
    """Spectra of an ASCII raw file of a noise1 plot: (freq, names, densities[point, vector]).

    Names may repeat (OSDI devices give two `flicker` sources), so vectors are kept by index."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NoiseError(f"{path}: {err}") from None
    lines = text.split("\n")
    head = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    try:
        n_vars, n_points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII raw file with variables and values") from None
    if "Noise Spectral Density" not in head.get("Plotname", ""):
        raise NoiseError(f"{path}: plot is {head.get('Plotname')!r}, not noise spectra")
    names = []
    for line in lines[start:start + n_vars]:
        fields = [f for f in line.split("\t") if f]
        if len(fields) != 3 or not fields[0].isdigit():
            raise NoiseError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if len(names) != n_vars or names[0] != "frequency":
        raise NoiseError(f"{path}: {len(names)} variables read of {n_vars}, first {names[:1]}")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != n_points * (n_vars + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {n_points} points of {n_vars} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(n_points, n_vars + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(n_points)):
        raise NoiseError(f"{path}: point indices out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        bad = sorted({names[j] for j in np.nonzero(~np.isfinite(data))[1]})
        raise NoiseError(f"{path}: nan or inf noise in {', '.join(bad[:5])}")
    if np.any(data < 0):
        bad = sorted({names[j] for j in np.nonzero(data < 0)[1]})
        raise NoiseError(f"{path}: negative noise in {', '.join(bad[:5])}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency is not increasing")
    return data[:, 0], names, data


def device_noise(freq, names, data, f_low, f_high):
    """Output noise of each device over the band, and the total: ({device: rms}, total rms).

    A device is a vector whose name heads its generators' names (onoise_X and onoise_X_*); the
    devices' powers must add up to onoise_spectrum's, or the output is not trusted."""
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum in the noise output")
    total = band_rms(freq, data[:, names.index("onoise_spectrum")], f_low, f_high)
    outputs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = {}
    for j, name in enumerate(names):
        if name in devices or not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(other.startswith(name + "_") for other in outputs):
            devices[name] = band_rms(freq, data[:, j], f_low, f_high)
    if not devices:
        raise NoiseError("no device contributions in the noise output")
    summed = math.sqrt(sum(v * v for v in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise NoiseError(f"device contributions add up to {summed:.4g} V, total is {total:.4g} V")
    return {name[len("onoise_"):]: v for name, v in devices.items()}, total


def generators(names):
    """(index, kit instance, is flicker) of each noise generator of a .noise output.

    An element's generators are onoise_<letter>.<instance>.<element>_<source>, under its own
    total onoise_<letter>.<instance>.<element>; a kit instance may hold several elements (a
    dantenna holds three diodes). A source named flicker or 1overf is flicker noise, any other
    thermal or shot noise."""
    outputs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    heads = {n for n in outputs if any(o.startswith(n + "_") for o in outputs)}
    found = []
    for j, name in enumerate(names):
        head = max((h for h in heads if name.startswith(h + "_")), key=len, default=None)
        if head is None:
            continue
        instance = re.match(r"^onoise_[a-z]\.(.+)\.[^.]+$", head)
        if not instance:
            raise NoiseError(f"noise generator {name}: no instance in its name")
        found.append((j, instance.group(1), name[len(head) + 1:] in ("flicker", "1overf")))
    if not found:
        raise NoiseError("no noise generators under a device in the noise output")
    return found


def noise_parts(freq, names, data, f_low, f_high):
    """Thermal and flicker noise at the output of each kit instance, over the band:
    {instance: (thermal rms, flicker rms)}."""
    powers = {}
    for j, instance, flicker in generators(names):
        parts = powers.setdefault(instance, [0.0, 0.0])
        parts[int(flicker)] += band_rms(freq, data[:, j], f_low, f_high) ** 2
    return {k: (math.sqrt(v[0]), math.sqrt(v[1])) for k, v in powers.items()}


def spectra(names, data):
    """Output power densities (V^2/Hz) of all thermal and of all flicker sources."""
    thermal, flicker = np.zeros(data.shape[0]), np.zeros(data.shape[0])
    for j, _, is_flicker in generators(names):
        (flicker if is_flicker else thermal)[:] += data[:, j] ** 2
    return thermal, flicker


# burst reads: the mean of N samples of one settled OUT

def burst_rms(freq, psd, f_low, f_high, count, spacing):
    """rms of the mean of count samples, spacing apart, of a noise of power density psd:
    the integral of psd |H|^2 with |H(f)|^2 = sin^2(pi f N T) / (N sin(pi f T))^2.

    White noise falls as 1/N once T is past its correlation time; flicker below 1/(N T) passes
    as it is. The density is interpolated log-log on a fine grid, and above 100/T, where |H|^2
    swings faster than the density changes, |H|^2 is taken at its mean 1/N."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    f_cut = min(f_high, 100.0 / spacing)
    grid = np.geomspace(f_low, f_cut, int(4000 * math.log10(f_cut / f_low)) + 2)
    dense = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-60))))
    x = np.pi * grid * spacing
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = np.where(np.abs(np.sin(x)) < 1e-12, 1.0,
                        (np.sin(count * x) / (count * np.sin(x))) ** 2)
    power = np.trapezoid(dense * gain, grid)
    if f_high > f_cut:
        keep = freq >= f_cut
        above = np.concatenate(([f_cut], freq[keep & (freq <= f_high)]))
        tail = np.exp(np.interp(np.log(above), np.log(freq), np.log(np.maximum(psd, 1e-60))))
        power += np.trapezoid(tail, above) / count
    return math.sqrt(power)


# the plan's groups of the read chain, by schematic cell and device
NOISE_GROUPS = (
    ("follower", lambda cell, device: cell == "pixel" and device == "Msf"),
    ("sink", lambda cell, device: cell == "colsrc" or (cell == "core" and device == "Mb")),
    ("buffer", lambda cell, device: cell == "amp"),
    ("select", lambda cell, device: cell == "colsel"),
)


def noise_group(cell, device):
    for group, member in NOISE_GROUPS:
        if member(cell, device):
            return group
    return "rest"


def by_schematic_device(parts, names):
    """Noise parts summed over each schematic device ({(cell, device): (thermal, flicker)}),
    with names = {instance: (cell, device)}; an instance with no name raises."""
    out = {}
    for instance, (thermal, flicker) in parts.items():
        if instance not in names:
            raise NoiseError(f"noise of {instance}, which names no schematic device")
        power = out.setdefault(names[instance], [0.0, 0.0])
        power[0] += thermal ** 2
        power[1] += flicker ** 2
    return {k: (math.sqrt(v[0]), math.sqrt(v[1])) for k, v in out.items()}


# the bench: block runs at the corner, fit, figures

def _environment():
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set (run it through signoff)")
    return {k: os.environ[k] for k in need}


def _spiceinit(run):
    """The kit's start-up lines with resolved paths, and the project on ngspice's sourcepath."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = [f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models {ROOT} )"]
    lines += [f"osdi '{osdi / name}'" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append("set num_threads=1")
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(run, env, name, params):
    """Run benches/model/NAME.spice with the corner's header and cells; returns its log."""
    title, _, body = (DECKS / f"{name}.spice").read_text().partition("\n")
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".param {k}={v:.6f}" for k, v in params.items()]
    (run / f"{name}.sp").write_text("\n".join(lines) + "\n" + body)
    log = run / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^Error", text, re.M):
        raise SystemExit(f"model: ngspice failed on {name} (see {log})")
    return text


def _echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"model: {name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise SystemExit(f"model: {name} is {value}")
    return value


def _columns(path, count):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != count + 1 or table.shape[0] < 5:
        raise SystemExit(f"model: {path} has shape {table.shape}, expected {count + 1} columns")
    return [table[:, k + 1] for k in range(count)]


def print_noise_table(run, freq, names, data, out_noise, gain):
    """Read-chain noise referred to hold by schematic device, thermal and flicker apart, and by
    the plan's groups; each adds up to the .noise total, or the bench stops."""
    try:
        deck = netlist.read_deck(run / "path.sp", base=ROOT)
        table = by_schematic_device(noise_parts(freq, names, data, F_LOW, F_HIGH),
                                    netlist.instance_names(deck, ROOT))
    except (netlist.NetlistError, NoiseError) as err:
        raise SystemExit(f"model: noise by schematic device: {err}") from None
    summed = math.sqrt(sum(t * t + f * f for t, f in table.values()))
    if abs(summed - out_noise) > 0.01 * out_noise:
        raise SystemExit(f"model: schematic devices add up to {summed:.4g} V, .noise to {out_noise:.4g} V")
    scale = 1e6 / abs(gain)
    print(f"read chain .noise, {F_LOW:g} Hz to {F_HIGH:g} Hz, at hold (uV), by schematic device:")
    print(f"  {'group':8s} {'cell':7s} {'device':9s} {'thermal':>8s} {'flicker':>8s} {'total':>8s}")
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups["rest"] = 0.0
    rows = sorted(table.items(), key=lambda item: -(item[1][0] ** 2 + item[1][1] ** 2))
    for (cell, device), (thermal, flicker) in rows:
        group = noise_group(cell, device)
        groups[group] += thermal ** 2 + flicker ** 2
        total = math.hypot(thermal, flicker)
        if total * scale >= 0.5:
            print(f"  {group:8s} {cell:7s} {device:9s} {thermal * scale:8.2f} {flicker * scale:8.2f} "
                  f"{total * scale:8.2f}")
    print("  (devices under 0.5 uV are left out of the lines, not the sums)")
    for group, power in groups.items():
        print(f"noise_{group}_uv = {math.sqrt(power) * scale:.2f}")


def main():
    env = _environment()
    run = Path(env["SIGNOFF_DIR"])
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    _spiceinit(run)

    # span the pixel gives after a real frame
    frame = run_deck(run, env, "frame", {})
    v_top = _echoed(frame, "frame_dark_v")
    span = v_top - _echoed(frame, "frame_over_v")
    print(f"dark_v = {v_top:.4f}")
    print(f"span_v = {span:.4f}")

    # block runs
    params = {"v_top": v_top}
    run_deck(run, env, "follower", params)
    run_deck(run, env, "amp", params)
    caps = run_deck(run, env, "caps", params)
    path = run_deck(run, env, "path", params)
    hold_f, col_f = _columns(run / "follower.txt", 2)
    inp_a, out_a = _columns(run / "amp.txt", 2)
    hold_p, col_p, _, out_p = _columns(run / "path.txt", 4)
    # a forced node that names no net of the column leaves COL where it is
    if np.ptp(col_p) < 0.5 * np.ptp(hold_p):
        raise SystemExit("model: the path sweep does not move COL; is the forced hold a net of the column?")
    c_hold, c_pd = _echoed(caps, "c_hold"), _echoed(caps, "c_pd")

    # fit
    sf = quadratic_fit(hold_f, col_f)
    used = (inp_a >= col_f.min() - 0.05) & (inp_a <= col_f.max() + 0.05)
    amp = quadratic_fit(inp_a[used], out_a[used])
    v_mid = v_top - V_SPAN / 2
    gain = chain_gain(sf, amp, v_mid)
    inl_model = quadratic_inl_pct(gain, chain_curvature(sf, amp, v_mid), V_SPAN)
    inl_transistor, _, _ = measure.inl_percent(hold_p, out_p)
    print(f"sf_gain = {slope(sf, v_mid):.5f}")
    print(f"amp_gain = {slope(amp, sf[0] + sf[1] * v_mid + sf[2] * v_mid ** 2):.5f}")
    print(f"gain = {gain:.5f}")
    print(f"inl_model_pct = {inl_model:.4f}")
    print(f"inl_transistor_pct = {inl_transistor:.4f}")
    print(f"inl_gap_pct = {abs(inl_model - inl_transistor):.4f}")

    # noise, referred to hold
    freq, names, data = read_noise_raw(run / "noise1.raw")
    devices, out_noise = device_noise(freq, names, data, F_LOW, F_HIGH)
    ngspice_total = _echoed(path, "onoise_total")
    if abs(ngspice_total - out_noise) > 0.03 * out_noise:
        raise SystemExit(f"model: .noise integrates to {out_noise:.4g} V here, {ngspice_total:.4g} V in ngspice")
    read_hold = out_noise / abs(gain)
    print_noise_table(run, freq, names, data, out_noise, gain)
    terms = {"ktc_pd": ktc_pd(temp_k, c_pd, c_hold), "ktc_hold": ktc_hold(temp_k, c_pd, c_hold),
             "ktc_smp": ktc_smp(temp_k, c_pd, c_hold)}
    noise = total_rms(read_hold, *terms.values())
    print(f"c_hold_ff = {c_hold * 1e15:.2f}")
    print(f"c_pd_ff = {c_pd * 1e15:.2f}")
    print(f"share_ratio = {share_ratio(c_pd, c_hold):.4f}")
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"ktc_uv = {total_rms(*terms.values()) * 1e6:.2f}")
    print(f"read_noise_uv = {read_hold * 1e6:.2f}")
    print(f"noise_uv = {noise * 1e6:.2f}")

    # ten reads of one hold: noise below 1/(ten reads) is common to all of them
    f_reads = 1.0 / (N_READS * T_READ)
    _, out_reads = device_noise(freq, names, data, f_reads, F_HIGH)
    print(f"read_range_mv = {expected_range(out_reads, N_READS) * 1e3:.4f}")

    # burst reads: kT/C is frozen on hold at SMP, so every sample of a burst carries the same
    thermal_psd, flicker_psd = spectra(names, data)
    burst = {}
    for count in BURST_COUNTS:
        thermal = burst_rms(freq, thermal_psd, F_LOW, F_HIGH, count, T_BURST) / abs(gain)
        flicker = burst_rms(freq, flicker_psd, F_LOW, F_HIGH, count, T_BURST) / abs(gain)
        burst[count] = total_rms(thermal, flicker, *terms.values())
        print(f"burst_{count}_thermal_uv = {thermal * 1e6:.2f}")
        print(f"burst_{count}_flicker_uv = {flicker * 1e6:.2f}")

    if span < V_SPAN:
        print(f"model: span_v = {span:.4f} is below the 0.6 V span; dr_db is not printed",
              file=sys.stderr)
        return 1
    print(f"dr_db = {dynamic_range_db(V_SPAN, noise):.2f}")
    for count, rms in burst.items():
        print(f"dr_avg_{count}_db = {dynamic_range_db(V_SPAN, rms):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
