"""Writes doc/datasheet.md and its plots from the last sign-off runs (make datasheet)."""
import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

CONFIG = "signoff/lavra-scan.toml"
CORE_CONFIG = "signoff/core.toml"
OUTPUT = Path("doc/datasheet.md")
PLOT_DIR = Path("doc/plots")
PLOTS = ["settle", "inl", "pm", "droop", "typ"]
MC_SAMPLES = 20
ORIGINAL = "A Random Access Photodiode Array for Intelligent Image Capture"


class DatasheetError(RuntimeError):
    """A run or a source the datasheet needs could not be read."""


# ---- runs ----

@dataclass
class Run:
    key: str
    command: str
    config: str
    folder: Path
    date: str
    verdict: str
    report: dict = field(default_factory=dict)
    values: list = field(default_factory=list)


def _mtime(path):
    stamp = datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def load_report(folder):
    """report.json of a `signoff run` folder; DatasheetError if it is missing or unreadable."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; `make signoff` writes it")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as exc:
        raise DatasheetError(f"{path}: not a readable report ({exc})") from exc
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: not a signoff report (no verdict or checks)")
    return report


def load_values(folder):
    """spec/values.csv of a run folder: one dict a figure, its value a float."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = []
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
            for line in reader:
                value = float(line["value"])
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: row {line['row']} has value {line['value']}")
                rows.append({**line, "value": value})
    except (OSError, UnicodeDecodeError, ValueError, TypeError, csv.Error) as exc:
        raise DatasheetError(f"{path}: not readable ({exc})") from exc
    return rows


def load_signoff_run(key, config, folder):
    folder = Path(folder)
    report = load_report(folder)
    return Run(key, f"signoff run {config}", config, folder, _mtime(folder / "report.json"),
               f"SIGNOFF {report['verdict']}", report, load_values(folder))


def load_mc_run(key, folder):
    """make mc's folder: signoff sim leaves values.csv and the run folders, and no report."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing; `make mc` writes it")
    values = load_values(folder)
    return Run(key, "make mc", CONFIG, folder, _mtime(folder / "spec" / "values.csv"),
               "none (signoff sim)", {}, values)


def git_commit(root):
    """Short commit of the tree, with ' modified' when anything but this script's output differs."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"],
                                cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"git in {root}: {exc}") from exc
    outputs = {str(OUTPUT)} | {str(PLOT_DIR / f"{name}.png") for name in PLOTS}
    changed = [line[3:].strip() for line in status.splitlines() if line.strip()]
    return head + (" modified" if any(p not in outputs for p in changed) else "")


# ---- configuration, pending list, bench logs ----

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DatasheetError(f"{path}: not readable ({exc})") from exc


def spec_rows(root):
    """Every row: the channel's locked limits, the channel's own rows, then the core's."""
    rows = []
    for path, key in (("signoff/lavra-scan.limits.toml", "A"), (CONFIG, "A"),
                      ("signoff/core.limits.toml", "B")):
        for row in load_toml(root / path).get("spec", []):
            rows.append({**row, "run": key, "own": path == CONFIG})
    if not rows:
        raise DatasheetError("no [[spec]] row in the configurations")
    return rows


def load_pending(path):
    """A pending list (signoff/pending) as (key pattern, reason) pairs."""
    path = Path(path)
    if not path.is_file():
        return []
    out = []
    for line in path.read_text().splitlines():
        if line.strip():
            parts = line.split(None, 1)
            out.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return out


def pending_reason(pending, *keys):
    for key in keys:
        for pattern, reason in pending:
            if fnmatch.fnmatchcase(key, pattern):
                return reason
    return None


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def bench_figures(folder):
    """The `name = number` lines one bench run printed (deck or command, then post)."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "command.log", "post.log")
            if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError as exc:
                raise DatasheetError(f"{log}: {line!r} is not a number") from exc
            if name in figures:
                raise DatasheetError(f"{log}: {name} printed twice")
            figures[name] = value
    return figures


def run_folder(run, bench, where):
    return run.folder / "spec" / bench / where.replace(" ", "_")


def netlist_of(run, bench):
    """'extracted' when the bench's runs took the core from its extraction, else 'schematic'."""
    folders = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"{run.folder}/spec/{bench}: no cells.spice in any run")
    kinds = {"extracted" if "extracted by" in f.read_text() else "schematic" for f in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"{run.folder}/spec/{bench}: runs disagree on the core's netlist")
    return kinds.pop()


# ---- worst figure of a row ----

def worst(row, values):
    """(value, where) of a row's worst figure over its corners and samples, or None.

    A max row's worst is its largest figure and a min row's its smallest; of equal figures
    the first is kept. A row with no bound has no worst."""
    figures = [(v["value"], v["where"]) for v in values if v["row"] == row["name"]]
    if not figures or ("max" not in row and "min" not in row):
        return None
    sign = 1.0 if "max" in row else -1.0
    best = figures[0]
    for figure in figures[1:]:
        if sign * figure[0] > sign * best[0]:
            best = figure
    return best


def row_figures(name, values):
    return [v["value"] for v in values if v["row"] == name]


# ---- formatting ----

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(">= " + with_unit(row["min"], unit))
    if "max" in row:
        parts.append("<= " + with_unit(row["max"], unit))
    return ", ".join(parts) if parts else "none"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


# ---- results ----

STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+?)(?: on the \w+)?:")


def stretch_status(run, name):
    for note in run.report.get("checks", {}).get("spec", {}).get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) == name:
            return match.group(2)
    raise DatasheetError(f"stretch row {name}: no note of it in run {run.key}'s report")


def report_item(run, name):
    for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == name:
            return item
    return None


def source_of(row, run, root):
    """model, RTL or the flow by bench; else the netlist of the row's cell, or of the run."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "rtl":
        return "RTL"
    if bench == "flow":
        return "OpenROAD flow"
    if "cell" in row:
        cells = load_toml(root / run.config).get("cell", [])
        drawn = any(c.get("name") == row["cell"] and "layout" in c for c in cells)
        return "extracted" if drawn else "schematic"
    if not (run.folder / "spec" / bench).is_dir():
        return "-"
    return netlist_of(run, bench)


def row_status(row, run, found, pending):
    """Met, unmet or pending, as the run's report has it; a stretch row as its note has it."""
    config_name = "core" if row["run"] == "B" else "lavra-scan"
    item = report_item(run, row["name"])
    reason = (item or {}).get("pending") or pending_reason(
        pending, f"{config_name}:spec:{row['name']}")
    missing = "" if found else "not run in this report"
    if row.get("stretch"):
        status = "stretch: " + stretch_status(run, row["name"])
        return f"{status} (pending: {reason})" if reason and not found else status
    if reason:
        return "unmet" + (f", {missing}" if missing else "") + f" (pending: {reason})"
    if item is None:
        if missing:
            return f"{missing} (run {run.key}'s report has no such row)"
        raise DatasheetError(f"row {row['name']}: figures but no item in run {run.key}'s report")
    status = {"pass": "met", "fail": "unmet"}.get(item["status"], item["status"])
    if missing:
        return f"{status}, {missing} ({item.get('text', '')})"
    return status


def result_lines(root, runs, pending):
    lines = []
    for row in spec_rows(root):
        run = runs[row["run"]]
        found = worst(row, run.values)
        figures = row_figures(row["name"], run.values)
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        if row["own"]:
            name += " (own)"
        if found is None:
            worst_text, at = "-", "-"
        else:
            worst_text = with_unit(found[0], row.get("unit", ""))
            at = found[1]
            if len(figures) > 1 and all(v == found[0] for v in figures):
                at = f"all {len(figures)}"
        lines.append([name, row.get("about", ""), limit_text(row), worst_text, at,
                      source_of(row, run, root), row_status(row, run, found, pending),
                      row["run"]])
    return lines


# ---- mismatch (make mc) ----

def stats(values):
    values = np.asarray(values, dtype=float)
    return {"n": values.size, "mean": values.mean(), "sigma": values.std(ddof=1),
            "min": values.min(), "max": values.max()}


def offset_samples(mc, names):
    """Each figure of the offset bench over make mc's samples, and the samples that printed none."""
    folders = sorted((mc.folder / "spec" / "offset").glob("tt_sample_*"),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    out = {name: [] for name in names}
    silent = []
    for folder in folders:
        figures = bench_figures(folder)
        if not all(name in figures for name in names):
            silent.append(folder.name)
            continue
        for name in names:
            out[name].append(figures[name])
    return out, silent


MC_FIGURES = [
    # name, what, unit and scale of mean, min and max, unit and scale of sigma
    ("amp_offset_mv", "Buffer input offset, OUT - INP at mid-span", "mV", 1.0, "mV", 1.0),
    ("dark_v", "One pixel's dark level on COL at the sample instant", "V", 1.0, "mV", 1e3),
]
MC_ROWS = [
    ("inl_mc", "Best-fit INL over the 0.6 V span", "% of span"),
    ("settle_mc", "Read settling to 2 mV into 5 pF", "ns"),
]


def _stat_line(label, what, values, unit, scale, sigma_unit, sigma_scale):
    if len(values) < 2:
        return [label, what, "-", "-", "-", "-", f"{len(values)}: not run in this report"]
    s = stats(values)
    return [label, what, with_unit(s["mean"] * scale, unit),
            with_unit(s["sigma"] * sigma_scale, sigma_unit), with_unit(s["min"] * scale, unit),
            with_unit(s["max"] * scale, unit), s["n"]]


def mc_lines(mc):
    silent = []
    samples = {}
    if (mc.folder / "spec" / "offset").is_dir():
        samples, silent = offset_samples(mc, [f[0] for f in MC_FIGURES])
    lines = [_stat_line(name, what, samples.get(name, []), unit, scale, s_unit, s_scale)
             for name, what, unit, scale, s_unit, s_scale in MC_FIGURES]
    lines += [_stat_line(row, what, row_figures(row, mc.values), unit, 1.0, unit, 1.0)
              for row, what, unit in MC_ROWS]
    return lines, silent


# ---- model ----

MODEL_COLUMNS = [
    ("span_v", "Span (V)"),
    ("gain", "Gain"),
    ("ktc_pd_uv", "kT/C PD reset (uV)"),
    ("ktc_hold_uv", "kT/C hold reset (uV)"),
    ("ktc_smp_uv", "kT/C sample (uV)"),
    ("read_noise_uv", "Read chain, .noise (uV)"),
    ("noise_uv", "Total at hold (uV)"),
    ("dr_db", "DR (dB)"),
    ("read_range_mv", "Ten-read range (mV)"),
]


def model_lines(run, corners, pending):
    """Model figures a corner, and the words that say why a corner has none."""
    item = report_item(run, "dr") or {}
    reason = item.get("pending") or pending_reason(pending, "lavra-scan:spec:dr", "model")
    why = f"pending: {reason}" if reason else item.get("text", "")
    missing = "not run in this report" + (f" ({why})" if why else "")
    lines, inl = [], None
    for corner in corners:
        folder = run_folder(run, "model", corner)
        if not folder.is_dir():
            lines.append([corner, missing] + [""] * (len(MODEL_COLUMNS) - 1))
            continue
        figures = bench_figures(folder)
        lines.append([corner] + [number(figures[k]) if k in figures else "not printed"
                                 for k, _ in MODEL_COLUMNS])
        if corner == "tt":
            inl = {k: figures.get(k)
                   for k in ("inl_model_pct", "inl_transistor_pct", "inl_gap_pct")}
    return lines, inl, missing


# ---- pins and conditions, from the sources ----

PINS = [
    (r"VDD", "supply", "3.0-3.6 V",
     "Pixels, drivers' output stages, column select and readout core"),
    (r"VDDD", "supply", "1.08-1.32 V",
     "Input stage of the 21 level shifters (the sequencer's supply)"),
    (r"VSS", "ground", "0 V", "Ground and every NMOS body"),
    (r"VAB", "bias in", "VDD",
     "Anti-blooming level, the off level of DRST and the flush level of VRST"),
    (r"IBIAS", "bias in", "VDD", "Bias current into the core's bias diode, which sets the 5 uA "
                                 "column sink and the buffer's currents"),
    (r"VIDLE", "bias in", "VDD", "Column side of the 15 idle column selects that load the bus"),
    (r"L_FLUSH", "logic in", "VDDD",
     "High pulls VRST to VAB (the flush at the start of each reset)"),
    (r"L_DRST", "logic in", "VDDD", "Photodiode reset"),
    (r"L_CRST", "logic in", "VDDD", "Hold-capacitor reset"),
    (r"L_SMP", "logic in", "VDDD",
     "Sample, shares the photodiode's charge onto the hold capacitor"),
    (r"L_RSEL(\d+)", "logic in", "VDDD", "Row select of pixel n"),
    (r"L_CSEL", "logic in", "VDDD", "Column select onto the output bus"),
    (r"PD(\d+)", "analog", "VDD",
     "Photodiode node of pixel n (the photodiode is outside the channel)"),
    (r"OUT", "analog out", "VDD", "Buffer output, unity gain from the column, into 5 pF"),
]


def channel_ports(root):
    text = (root / "spice" / "channel.spice").read_text()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt channel "):
            words = line.split()[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise DatasheetError("spice/channel.spice: no .subckt channel line")


def pin_lines(root):
    """One line a pin or pin group, in port order; every port must have its description."""
    lines, seen = [], set()
    for port in channel_ports(root):
        for pattern, direction, domain, function in PINS:
            if re.fullmatch(pattern, port):
                break
        else:
            raise DatasheetError(f"spice/channel.spice: port {port} has no description here")
        if pattern in seen:
            continue
        seen.add(pattern)
        name = port
        if "(\\d+)" in pattern:
            group = [p for p in channel_ports(root) if re.fullmatch(pattern, p)]
            name = f"{group[0]}..{group[-1]}"
        lines.append([name, direction, domain, function])
    return lines


def bench_params(root):
    """The .param values of the benches' shared conditions."""
    params = {}
    for line in (root / "benches" / "conditions.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value
    for name in ("vab", "ibias", "vidle", "t_int"):
        if name not in params:
            raise DatasheetError(f"benches/conditions.spice: no .param {name}")
    return params


def load_capacitance(root):
    text = (root / "benches" / "channel_fixture.spice").read_text()
    match = re.search(r"^Cload\s+out\s+0\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError("benches/channel_fixture.spice: no Cload on out")
    return match.group(1)


def corners(root):
    found = load_toml(root / "signoff" / "lavra-scan.limits.toml").get("corner", [])
    if not found:
        raise DatasheetError("signoff/lavra-scan.limits.toml: no [[corner]]")
    return found


def spice_unit(text, unit):
    """'10u' and 'A' -> '10 uA'; '1.2' and 'V' -> '1.2 V'."""
    match = re.fullmatch(r"([0-9.]+)([a-zA-Z]*)", text)
    if not match:
        raise DatasheetError(f"{text!r} is not a plain SPICE value")
    return f"{match.group(1)} {match.group(2)}{unit}"


# ---- the document ----

BLOCK_DIAGRAM = """\
 host --clk rst_n frame rd addr[3:0]--> [sequencer] --ready valid--> host
                                             |  flush drst crst smp rsel[15:0] csel (0/VDDD)
                                             v
                      +-------------- [lvlsh x21] (0/VDD; DRST and VRST low at VAB)
                      |                      |
                      | DRST CRST SMP        | CSEL
                      | RSEL[15:0] VRST      |
                      v                      v
 PD0..15 --> [column, 16 pixels] --COL--> [colsel] --BUS--> [core: amp] --OUT--> 5 pF
                      |                    15 idle colsel on BUS
                      +---- [core: colsrc 5 uA] <--- IBIAS 10 uA"""

HOST_PORTS = [
    ["clk", "in", "50 MHz clock"],
    ["rst_n", "in", "Reset, low active. On release the sequencer flushes DRST and CRST for 400 ns "
                    "(VRST at VAB for the first 160 ns) before it takes any request"],
    ["frame", "in", "Asks for a frame: CRST 200 ns, SMP 200 ns, DRST 400 ns, 40 ns gaps"],
    ["rd, addr[3:0]", "in", "Asks for a read of row addr: RSEL, CSEL 100 ns later for 200 ns"],
    ["ready", "out", "High while the one-request slot is free"],
    ["valid", "out", "High while OUT holds the settled read (from CSEL + 160 ns)"],
]

DESCRIPTION = """\
lavra-scan is a random-access pixel readout channel on IHP SG13G2 for a region-of-interest
machine-vision sensor. It runs from a 3.0 to 3.6 V supply over -20 to 85 C. A column of 16
n-channel sample-and-hold pixels shares one column current sink. Level-shifting drivers run the
pixel gates, a transmission-gate column select puts the column on an output bus, and a
two-stage Miller buffer drives 5 pF at unity gain. A SystemVerilog sequencer runs the frames and
the host's reads.

Sampling is kept apart from reading. In a frame the hold capacitor is reset, the photodiode's
charge is shared onto it through the sample transistor, and the photodiode is reset for the next
integration. A read selects one row, whose source follower drives the column, and the buffer
copies the column to OUT. The host can read a pixel as often as it likes until the next frame
samples it again. For example, `make typ` takes a priming frame and a sampling frame, then reads
row 5, row 2 and row 5 three more times.

The design has no trim, so every offset given here is untrimmed."""

STRUCTURE = """\
Each pixel (xschem/pixel.sch) holds a diode reset, a hold reset, the sample transistor, the
source follower and a row select on the follower's drain, all sg13_hv NMOS, and a 250 fF
cap_cmim hold capacitor, and its photodiode is the kit's dantenna, drawn in the cell. The
readout core (cell core) holds the buffer, the column sink and their bias diode. The core, the
column of sixteen pixels (drawn as one cell and extracted whole), the column select and the
level shifter are drawn in Magic (layout/), and the runs below simulate their extractions
(capacitance only). The column clamp, which keeps an over-lit read off the buffer's floor, is
simulated from its schematic."""

SOURCES = """\
Source names the netlist of the block a row judges. "extracted" is a Magic extraction with
capacitance only: the whole channel's rows run on the extracted core, column, column select and
level shifters with the column clamp as a schematic, and the pixel benches on the extracted
pixel. "model" is the Python read-chain model (lavra/model.py), "RTL" the
sequencer's own testbench. A stretch row gates nothing. A pending row stands in signoff/pending
with its reason and is unmet."""

POWER_UP = """\
VDDD must come up before VDD or together with it, and rst_n must stay low until both supplies
are up.

The level shifters' input stage runs on VDDD. While VDD is up and VDDD is not, the NANDs that
drive the latch's pull-downs are unpowered, so both pull-downs are off and the long PMOS
pull-ups take both latch nodes to VDD. Both outputs of every driver then sit at VDD: the pixels'
resets and sample switches are on, every row and the column are selected, and VRST is at VDD.
The powerup bench (benches/powerup.spice, `signoff sim signoff/lvlsh.toml powerup`, extracted
driver, every corner) ramps VDD over 1 us and VDDD from 0.5 to 1.5 us with IN low. OUT reaches
2.91-3.22 V (VDD less 0.1 V at most) before VDDD is up, and every output is at its off level
once both supplies are. No data is lost, because the sequencer leaves reset with a flush of both resets before it takes
any frame. The first cut's drivers only rose to 0.66-0.93 V there (review of the first cut,
F12)."""


GATE_LINE = re.compile(r"^post: over 3\.3 V: (\S+) (\S+), (\d+) devices, up to ([0-9.]+) V$")


def gate_voltage_lines(run):
    """Devices above 3.3 V between gate and channel, from the stress bench's post logs at
    VDD 3.6 V: one line a cell and schematic device, with the highest figure over the corners."""
    folders = sorted((run.folder / "spec" / "stress").glob("*_vdd_3.6"))
    if not folders:
        raise DatasheetError(f"{run.folder}/spec/stress: no run at vdd 3.6 V")
    found = {}
    for folder in folders:
        log = folder / "post.log"
        if not log.is_file():
            raise DatasheetError(f"{folder}: no post.log")
        lines = [line for line in log.read_text().splitlines() if line.startswith("post: over 3.3 V")]
        if not lines:
            raise DatasheetError(f"{log}: no device list")
        for line in lines:
            match = GATE_LINE.match(line)
            if not match:
                raise DatasheetError(f"{log}: unreadable line {line!r}")
            cell, device, count, volts = match.groups()
            count, volts = int(count), float(volts)
            old = found.get((cell, device), (0, 0.0, []))
            found[(cell, device)] = (max(old[0], count), max(old[1], volts),
                                     old[2] + [folder.name.replace("_vdd_3.6", "")])
    return [[cell, device, str(count), f"{volts:.2f} V", ", ".join(sorted(set(corners)))]
            for (cell, device), (count, volts, corners) in sorted(found.items())]


GATE_VOLTAGE = """\
The kit's process specification (SG13G2 Process Specification, sections 2.4-2.6) gives the
thick-oxide devices 3.3 V at most between gate and source, and no lifetime above it. The
specification's supply reaches 3.6 V. The stress bench runs a frame and reads through the whole
channel at ss_cold and ff_hot with VDD 3.6 V and lists every device whose gate is more than 3.3 V
from its source or drain. The table names them by cell and schematic device (an extracted
device is matched to the schematic by its gate and channel nets), with how many instances in the
channel and the highest figure, from run A. The drivers and the pixel switches must swing their
gates from VSS to VDD, so these devices see the whole supply. Holding them at 3.3 V would need
extra rails or cascoded outputs in every driver for the top 0.3 V of the supply range."""


def changes_lines(facts):
    return [
        ["Hold capacitor",
         "A combination of capacitances, about 30 % of it diffusion, which discharged under "
         "light, faster with stronger light (section 5)",
         "cap_cmim MIM capacitor of 250 fF between metal layers. The only diffusion on hold is "
         "one terminal each of the hold reset and the sample transistor",
         f"Less diffusion area collects fewer stray photocarriers. Hold leakage is at most "
         f"{facts['leak']} at 85 C (leak row, run A)"],
        ["Devices",
         "3 um CMOS, n-channel only in the cell (section 3)",
         "n-channel only in the pixel, all thick-oxide sg13_hv_nmos. The sample transistor is "
         "0.3/2 um",
         "The 3.0-3.6 V supply and a reset level near VDD need thick oxide. The long sample "
         "transistor keeps the hold's leakage at 85 C low (design review R4)"],
        ["Anti-blooming",
         "None in the cell (section 4)",
         f"DRST's off level is VAB = {facts['vab']}, so the diode reset clamps an over-lit "
         f"photodiode at {facts['pd_min']} or above at 85 C (droop bench, run A)",
         "An over-lit photodiode would forward-bias, turn the sample transistor on and drain the "
         "hold (design review R3)"],
        ["Reset",
         "Diode and capacitor reset to a fixed bias, in about 50 ns with minimum-size 3 um "
         "transistors (sections 3 and 4)",
         "Flushed reset: VRST is pulled to VAB at the start of every reset, then returns to VDD "
         "for a soft reset",
         f"A soft reset ends in subthreshold and remembers where it started, 93 mV of image lag "
         f"at tt on the first cut (review of the first cut, F10). With the flush the worst lag "
         f"is {facts['lag']} and the worst drift {facts['drift']} (lag and drift rows, run A)"],
        ["Row select",
         "M9, the row-select transistor of each cell (section 4)",
         "On the follower's drain, so the follower's source is the driven column",
         "An unselected follower's floating source relaxed by 0.4 V in 100 us and moved hold "
         "1.7-2.0 mV through its gate capacitance (review of the first cut, F1)"],
        ["Output amplifier",
         "The output bus feeds an output amplifier, not described further (section 2)",
         "Two-stage Miller buffer at unity gain into 5 pF: hv PMOS input pair, MIM Cc with an "
         "rppd nulling resistor",
         f"A read must settle to 2 mV in 150 ns into 5 pF with INL within 1 % of span. Phase "
         f"margin is at least {facts['pm']} at every corner (pm row, run A)"],
        ["Sequencing",
         "Row and column decoders address the pixel. The timing diagram orders DRST, CRST and "
         "sample, and reads happen while the sample and reset switches are off (sections 2 to 4)",
         "A sequencer (rtl/sequencer.sv) with interlocks: CRST never with SMP, SMP never with "
         "DRST, no read during a frame, one pending request with ready and valid, and a reset "
         "flush on leaving reset",
         "A read during a frame, or a first sample of a photodiode that was never reset, gives a "
         "wrong value that looks valid (design review R1 and S1)"],
        ["Crosstalk",
         "Photocarriers diffusing from lit diodes discharged their neighbours. Guard rings or "
         "separate wells were proposed (sections 5 and 6)",
         "Not addressed yet. The photodiode is a bench model and the pixel has no layout",
         "A guard-ringed pixel layout is later work"],
    ]


def _worst_text(row_name, root, runs, default="-"):
    for row in spec_rows(root):
        if row["name"] == row_name:
            found = worst(row, runs[row["run"]].values)
            return with_unit(found[0], row.get("unit", "")) if found else default
    raise DatasheetError(f"no row {row_name}")


def facts_from_runs(root, runs):
    a = runs["A"]
    pd_levels = []
    for v in a.values:
        if v["row"] == "droop":
            figures = bench_figures(run_folder(a, "droop", v["where"]))
            if "pd_min_v" not in figures:
                raise DatasheetError(f"droop {v['where']}: no pd_min_v in run A")
            pd_levels.append(figures["pd_min_v"])
    return {
        "leak": _worst_text("leak", root, runs),
        "lag": _worst_text("lag", root, runs),
        "drift": _worst_text("drift", root, runs),
        "pm": _worst_text("pm", root, runs),
        "vab": spice_unit(bench_params(root)["vab"], "V"),
        "pd_min": f"{min(pd_levels):.2f} V" if pd_levels else "(not run in this report)",
    }


def per_corner(run, names, corner_names):
    """{corner: [figure of each row, or '-']} for rows judged at every corner."""
    out = []
    for corner in corner_names:
        line = [corner]
        for name in names:
            found = [v for v in run.values if v["row"] == name and v["where"] == corner]
            line.append(with_unit(found[0]["value"], found[0]["unit"]) if found else "-")
        out.append(line)
    return out


def plot_section(runs, root, plot_dir, draw):
    """Draw each plot from run A's raw files at the corner its row names; say which could not be."""
    from lavra import plots
    rows = {row["name"]: row for row in spec_rows(root)}
    a = runs["A"]
    wanted = [
        ("settle", "settle", "Settling of the slowest read at the corner of the worst settle "
                             "row, OUT and CSEL from the CSEL edge"),
        ("inl", "inl", "INL residual, OUT minus its best-fit line against hold, at the corner "
                       "of the worst inl row"),
        ("pm", "pm", "Loop gain and phase of the buffer into 5 pF at the corner of the worst "
                     "pm row, with COL at the span's top, middle and bottom"),
        ("droop", "droop", "Hold over the 100 us hold time at the corner of the worst droop "
                           "row (85 C), one pixel at the top and three at the span bottom"),
        ("typ", "function_typ", "The whole channel through the sequencer: the 16 holds over the "
                                "priming and sampling frames, with the light changed on four "
                                "rows between them, then OUT over the reads"),
    ]
    out, gaps = [], []
    for name, row_name, caption in wanted:
        found = worst(rows[row_name], a.values)
        path = plot_dir / f"{name}.png"
        if found is None:
            gaps.append(f"{name}: row {row_name} has no figure in run A")
            out.append(f"**{caption}.** Not drawn: row {row_name} has no figure in run A.")
            continue
        corner = found[1]
        try:
            plot = draw(name, a.folder, corner, path) if draw else plots.DRAW[name](
                a.folder, corner, path)
        except (plots.PlotError, ValueError) as exc:
            gaps.append(f"{name}: {exc}")
            out.append(f"**{caption}.** Not drawn from run A at {corner}: {exc}.")
            continue
        # the plot measures again what the row's figure says; a disagreement is a fault
        tolerance = {"settle": 0.02, "inl": 0.0006}.get(name)
        if tolerance is not None and abs(plot.figure - found[0]) > tolerance:
            raise DatasheetError(f"plot {name}: {plot.figure:.4f} from the raw file, "
                                 f"{found[0]} in run A's values.csv at {corner}")
        figure = with_unit(found[0], rows[row_name].get("unit", ""))
        out.append(f"![{name}](plots/{path.name})\n\n*{caption}. Run A at {corner}, where "
                   f"row {row_name} is {figure}.*")
    return "\n\n".join(out), gaps


def render(root, runs, commit, plot_dir, draw=None):
    """The datasheet's text, and the gaps it states (figures or plots that are missing)."""
    pending = load_pending(root / "signoff" / "pending")
    corner_rows = corners(root)
    corner_names = [c["name"] for c in corner_rows]
    params = bench_params(root)
    a, b, c = runs["A"], runs["B"], runs["C"]
    gaps = []
    doc = []

    doc.append(f"Generated by `make datasheet` (lavra/datasheet.py) from run A (`{a.command}`), "
               f"run B (`{b.command}`) and run C (`{c.command}`), listed under Runs.")
    doc.append("# lavra-scan datasheet")
    doc.append(DESCRIPTION)

    doc.append("## Block diagram")
    doc.append("```\n" + BLOCK_DIAGRAM + "\n```")
    doc.append(STRUCTURE)
    area = b.report.get("figures", {}).get("core.area_um2")
    checks = b.report.get("checks", {})
    drc = checks.get("drc", {}).get("status", "not run")
    lvs = checks.get("lvs", {}).get("status", "not run")
    area_text = f"{area:.0f} um2" if isinstance(area, (int, float)) else "not given"
    doc.append("![Readout core layout](plots/core_layout.png)\n\n"
               f"*Readout core layout, drawn by `make layout` and plotted by `make layout-plot`. "
               f"Run B gives its area as {area_text}, DRC {drc}, LVS {lvs}.*")

    doc.append("## Pins")
    doc.append("The channel's ports (spice/channel.spice), in order. Logic inputs swing 0 to VDDD "
               "and every other pin sits in the VDD domain.")
    doc.append(table(["Pin", "Direction", "Domain", "Function"], pin_lines(root)))
    doc.append("The sequencer (rtl/sequencer.sv) drives the L_* inputs. Its host side runs on "
               "VDDD too.")
    doc.append(table(["Signal", "Direction", "Function"], HOST_PORTS))

    doc.append("## Operating conditions")
    vdd = sorted({cr["vdd"] for cr in corner_rows})
    temps = sorted({cr["temp"] for cr in corner_rows})
    typical = next(cr for cr in corner_rows if cr["name"] == "tt")
    vddd = sorted({(cr["vdd"], cr.get("params", {}).get("vddd")) for cr in corner_rows})
    doc.append(table(["Condition", "Value"], [
        ["VDD", f"{vdd[0]} to {vdd[-1]} V ({typical['vdd']} V typical)"],
        ["VDDD", ", ".join(f"{d} V at VDD {v} V" for v, d in vddd)],
        ["Temperature", f"{temps[0]} to {temps[-1]} C"],
        ["IBIAS", spice_unit(params["ibias"], "A") + " from VDD into IBIAS"],
        ["VAB", spice_unit(params["vab"], "V")],
        ["VIDLE", spice_unit(params["vidle"], "V")],
        ["Load on OUT", spice_unit(load_capacitance(root), "F")],
        ["Integration time in the benches", spice_unit(params["t_int"], "s")],
    ]))
    doc.append("Each row is judged at the corners below (signoff/lavra-scan.limits.toml), and "
               "mismatch at tt.")
    doc.append(table(["Corner", "Process", "VDD", "VDDD", "Temperature", "res, cap, hbt"], [
        [cr["name"], cr["process"], f"{cr['vdd']} V", f"{cr.get('params', {}).get('vddd', '-')} V",
         f"{cr['temp']} C", ", ".join(cr.get(k, "typical") for k in ("res", "cap", "hbt"))]
        for cr in corner_rows]))

    doc.append("## Results")
    doc.append("Every row of the specification's locked limits and the project's own rows "
               "(marked own), with the worst figure over the corners, or over the samples of a "
               "mismatch row, of the run named in the last column.")
    doc.append(SOURCES)
    doc.append(table(["Row", "What", "Limit", "Worst", "At", "Source", "Status", "Run"],
                     result_lines(root, runs, pending)))

    doc.append("## Untrimmed offsets and mismatch")
    doc.append(f"Run C draws {MC_SAMPLES} mismatch samples at tt. Each sample of the offset "
               "bench (benches/offset.spice) draws a new pixel, column sink and buffer. "
               "amp_offset_mv is OUT minus INP of the buffer at unity gain with INP 0.25 V below "
               "the dark level on COL, from an operating point. dark_v is a dark pixel's level on "
               "COL after a flushed reset and a sample, read by its follower into the core's "
               "5 uA sink at the host's sample instant. Its sigma is the pixel-to-pixel spread of "
               "the dark level. Because each sample draws a new column sink too, it is the "
               "spread between pixels of different columns, a little more than within one "
               "column. The INL and settling rows are those of the Results table, over the same "
               "samples.")
    lines, silent = mc_lines(c)
    doc.append(table(["Figure", "What", "Mean", "Sigma", "Min", "Max", "Samples"], lines))
    if silent:
        doc.append("These samples of the offset bench printed no figure and are left out: "
                   + ", ".join(silent) + ".")
        gaps.append("offset samples without figures: " + ", ".join(silent))
    for line in lines:
        if "not run" in str(line[-1]):
            gaps.append(f"{line[0]}: not run in run C")

    doc.append("## Noise and dynamic range")
    doc.append("Noise figures are estimates. ngspice has no periodic noise analysis and its "
               "devices are silent in transient, so the read chain's noise comes from .noise of "
               "the read path at mid-span, referred to the hold node by the chain gain. The "
               "kT/C terms of the photodiode reset, the hold reset and the sample switch are "
               "weighted by the charge-sharing ratio, and together they make kT/C of the hold "
               "capacitor. DR is the 0.6 V span over the rms sum of all four. The ten-read range "
               "is the expected max - min of ten reads of one hold from the read noise, beside "
               "the read_spread row, whose transistor runs are noiseless. All come from the "
               "model bench of run A.")
    lines, inl, missing = model_lines(a, corner_names, pending)
    if all(line[1] == missing for line in lines):
        doc.append(f"The model bench is {missing}.")
        gaps.append("model: not run in run A")
    else:
        doc.append(table(["Corner"] + [label for _, label in MODEL_COLUMNS], lines))
        if inl and all(v is not None for v in inl.values()):
            doc.append(f"At tt the model gives an INL of {inl['inl_model_pct']:.4g} % of span "
                       f"and its own transistor sweep of the same path "
                       f"{inl['inl_transistor_pct']:.4g} %, a gap of {inl['inl_gap_pct']:.4g} % "
                       f"(row model_inl_gap).")
        else:
            doc.append("The model's INL at tt is not printed in this report.")
            gaps.append("model INL at tt: not printed in run A")

    doc.append("## Image lag and dark-level drift")
    doc.append("A soft reset alone ends in subthreshold, so the level it reaches depends on where "
               "the node started. The flushed reset pulls VRST to VAB at the start of every "
               "reset, and the soft reset to VDD then starts from the same level every frame. "
               "The lag bench (benches/lag.spice) runs 30 frames of three pixels through the "
               "drivers. Lag is the hold one frame after a bright frame (4 x i_bot, and "
               "over-lit) against a pixel that stayed dark. Drift is the dark pixel's max - min "
               "over the 30 frames. With the flush held off, the same bench read 50 mV of lag and "
               "66.8 mV of drift at tt (lag bench on a copy, 2026-12-23, design review F10).")
    doc.append(table(["Corner", "lag", "drift"], per_corner(a, ["lag", "drift"], corner_names)))
    doc.append("Lag and drift at every corner, run A.")

    doc.append("## Plots")
    text, plot_gaps = plot_section(runs, root, plot_dir, draw)
    doc.append(text)
    gaps += plot_gaps

    doc.append("## Gate voltage above 3.3 V at VDD 3.6 V")
    doc.append(GATE_VOLTAGE)
    try:
        doc.append(table(["Cell", "Device", "Instances", "Highest", "Corners"], gate_voltage_lines(a)))
    except DatasheetError as exc:
        doc.append(f"The list is not in this report: {exc}.")
        gaps.append(f"gate voltage list: {exc}")

    doc.append("## Power-up and supply order")
    doc.append(POWER_UP)

    doc.append("## Changes from the 3 um original")
    doc.append(f'lavra-scan brings the random-access photodiode array of "{ORIGINAL}" '
               "(Yadid-Pecht, Ginosar and Shacham-Diamand) to IHP SG13G2. The cell keeps its "
               "structure: a photodiode, a pass transistor that shares its charge onto a memory "
               "capacitor, and a row-selected source follower onto a column with a shared "
               "current source. The table gives what changed and why, with the sections of "
               "that paper that describe the 3 um original.")
    doc.append(table(["Part", "3 um original", "lavra-scan", "Why"],
                     changes_lines(facts_from_runs(root, runs))))

    doc.append("## Runs")
    doc.append("Every figure above names one of these runs. The commit is the tree's at "
               "generation (`git rev-parse --short HEAD`, \"modified\" when the tree differed "
               "from it), and the date is that of the run's report (run C: its values.csv). "
               "Not applicable lists the checks that the run's report gives as N/A.")
    doc.append(table(["Run", "Command", "Configuration", "Folder", "Verdict", "Not applicable",
                      "Date", "Commit"], [
        [r.key, f"`{r.command}`", r.config, str(r.folder), r.verdict,
         ", ".join(name for name, check in r.report.get("checks", {}).items()
                   if check.get("status") == "n/a") or "-", r.date, commit]
        for r in (a, b, c)]))
    return "\n\n".join(doc) + "\n", gaps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last runs.")
    parser.add_argument("--runs", default="build/signoff",
                        help="folder holding lavra-scan/, core/ and mc/ (default build/signoff)")
    parser.add_argument("--mc", help="make mc's folder (default RUNS/mc)")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    runs_dir = Path(args.runs)
    try:
        runs = {"A": load_signoff_run("A", CONFIG, runs_dir / "lavra-scan"),
                "B": load_signoff_run("B", CORE_CONFIG, runs_dir / "core"),
                "C": load_mc_run("C", Path(args.mc) if args.mc else runs_dir / "mc")}
        commit = git_commit(root)
        text, gaps = render(root, runs, commit, root / PLOT_DIR)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    (root / OUTPUT).write_text(text)
    print(f"datasheet: wrote {OUTPUT}")
    for gap in gaps:
        print(f"datasheet: not in this report: {gap}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
