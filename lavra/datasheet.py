"""Writes doc/datasheet.md and its plots from the last sign-off runs and the template beside
this file (make datasheet)."""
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

from lavra.model import BURST_COUNTS, T_BURST, V_SPAN, dynamic_range_db

CONFIG = "signoff/lavra-scan.toml"
CORE_CONFIG = "signoff/core.toml"
OUTPUT = Path("doc/datasheet.md")
PLOT_DIR = Path("doc/plots")
# each plot is drawn at the corner of its row's worst figure
PLOTS = {"settle": "settle", "inl": "inl", "pm": "pm", "droop": "droop", "typ": "function_typ"}
MC_SAMPLES = 20
TEMPLATE = Path(__file__).with_name("datasheet_template.md")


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


# ---- the template ----

PLACEHOLDER = re.compile(r"\$\{([a-z_][a-z0-9_]*)\}")
FRAGMENT = re.compile(r"^<!-- ([a-z_]+) -->\n", re.MULTILINE)


class Template:
    """The datasheet's prose: named fragments, each with ${name} fields for figures and tables.

    The file is a list of fragments, each opened by a line `<!-- name -->`; "datasheet" is the
    document and the others are sentences that only some runs need."""

    def __init__(self, fragments, source="template"):
        self.fragments = fragments
        self.source = source

    @classmethod
    def load(cls, path=TEMPLATE):
        try:
            text = Path(path).read_text()
        except OSError as exc:
            raise DatasheetError(f"{path}: not readable ({exc})") from exc
        return cls.parse(text, str(path))

    @classmethod
    def parse(cls, text, source="template"):
        parts = FRAGMENT.split(text)
        if parts[0].strip():
            raise DatasheetError(f"{source}: text before the first <!-- name --> line")
        fragments = {}
        for name, body in zip(parts[1::2], parts[2::2]):
            if name in fragments:
                raise DatasheetError(f"{source}: fragment {name} given twice")
            body = body.strip("\n")
            if "${" in PLACEHOLDER.sub("", body):
                raise DatasheetError(f"{source}: fragment {name} has a malformed ${{...}} field")
            fragments[name] = body
        if "datasheet" not in fragments:
            raise DatasheetError(f"{source}: no datasheet fragment")
        return cls(fragments, source)

    def fields(self, fragment):
        return set(PLACEHOLDER.findall(self.fragments[fragment]))

    def fill(self, fragment, /, **values):
        """The fragment with every field replaced; a field left over, a value that no field
        takes, or an empty value stops the generator."""
        if fragment not in self.fragments:
            raise DatasheetError(f"{self.source}: no fragment {fragment}")
        wanted = self.fields(fragment)
        if wanted - values.keys():
            raise DatasheetError(f"{self.source}: {fragment}: no value for "
                                 + ", ".join(sorted(wanted - values.keys())))
        if values.keys() - wanted:
            raise DatasheetError(f"{self.source}: {fragment}: no field for "
                                 + ", ".join(sorted(values.keys() - wanted)))
        for key, value in values.items():
            if not isinstance(value, str) or not value.strip():
                raise DatasheetError(f"{self.source}: {fragment}: {key} is empty ({value!r})")
        return PLACEHOLDER.sub(lambda m: values[m.group(1)], self.fragments[fragment])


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


def offset_samples(mc, names, bench="offset"):
    """Each figure of a bench over make mc's samples, and the samples that printed none."""
    folders = sorted((mc.folder / "spec" / bench).glob("tt_sample_*"),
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


OFFSET_FRAME_FIGURES = [
    # name, what, unit and scale of mean, min and max, unit and scale of sigma
    ("offset_spread_mv", "Offset reads, sigma over the 16 pixels", "mV", 1.0, "mV", 1.0),
    ("dmo_spread_mv", "Dark read minus offset read, sigma over the 16 pixels", "mV", 1.0, "mV", 1.0),
    ("inl_raw_pct", "Best-fit INL of 16 lit pixels against light", "%", 1.0, "%", 1.0),
    ("inl_sub_pct", "The same after subtracting each offset read", "%", 1.0, "%", 1.0),
]


def offset_frame_lines(mc):
    """The offset_frame bench over make mc's samples: a line a figure, the pooled dark minus
    offset of every pixel of every sample, and the samples that printed none."""
    names = [f[0] for f in OFFSET_FRAME_FIGURES] + [f"dmo{k}_mv" for k in range(16)]
    samples, silent = {}, []
    if (mc.folder / "spec" / "offset_frame").is_dir():
        samples, silent = offset_samples(mc, names, bench="offset_frame")
    lines = [_stat_line(name, what, samples.get(name, []), unit, scale, s_unit, s_scale)
             for name, what, unit, scale, s_unit, s_scale in OFFSET_FRAME_FIGURES]
    pooled = [v for k in range(16) for v in samples.get(f"dmo{k}_mv", [])]
    lines.append(_stat_line("dmo_mv", "Dark read minus offset read, every pixel of every sample",
                            pooled, "mV", 1.0, "mV", 1.0))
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


# ---- read noise by device ----

# the read chain's noise budget at hold, by group, at the worst corner
NOISE_BUDGET_UV = {"follower": 60, "sink": 50, "buffer": 70, "select": 30}
READ_CHAIN_BUDGET_UV = 110
NOISE_GROUPS = [
    ("follower", "Source follower"),
    ("sink", "Column sink and its bias diode"),
    ("buffer", "Buffer"),
    ("select", "Column select"),
    ("rest", "Rest"),
]
NOISE_HEADER = re.compile(r"^read chain \.noise, ([0-9.e+-]+) Hz to ([0-9.e+-]+) Hz, "
                          r"at hold \(uV\), by schematic device:$")
NOISE_COLUMNS = ["group", "cell", "device", "thermal", "flicker", "total"]
NOISE_LINE = re.compile(r"^  (\w+) +(\w+) +(\w+) +(\d+\.\d+) +(\d+\.\d+) +(\d+\.\d+)$")
NOISE_END = "  (devices under 0.5 uV are left out of the lines, not the sums)"
ROUNDING_UV = 0.015   # three figures printed to 0.01 uV


@dataclass
class NoiseLine:
    group: str
    cell: str
    device: str
    thermal: float
    flicker: float
    total: float


def noise_table(log):
    """The model bench's read-chain noise at hold by schematic device: ((f_low, f_high), lines).

    A missing, doubled or garbled table, a group outside the plan's, a device given twice or a
    total that is not the rms sum of its thermal and flicker parts stops the generator."""
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    starts = [i for i, line in enumerate(lines) if line.startswith("read chain .noise")]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} read-noise tables, expected one")
    start = starts[0]
    header = NOISE_HEADER.match(lines[start])
    if not header:
        raise DatasheetError(f"{path}: unreadable title {lines[start]!r}")
    try:
        band = (float(header.group(1)), float(header.group(2)))
    except ValueError as exc:
        raise DatasheetError(f"{path}: unreadable band in {lines[start]!r}") from exc
    if start + 1 >= len(lines) or lines[start + 1].split() != NOISE_COLUMNS:
        raise DatasheetError(f"{path}: the read-noise table has no column line")
    groups = [name for name, _ in NOISE_GROUPS]
    out, seen = [], set()
    for line in lines[start + 2:]:
        if line == NOISE_END:
            break
        match = NOISE_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: unreadable line {line!r} in the read-noise table")
        group, cell, device = match.group(1, 2, 3)
        thermal, flicker, total = (float(x) for x in match.group(4, 5, 6))
        if group not in groups:
            raise DatasheetError(f"{path}: group {group} of {cell} {device} is none of the plan's")
        if (cell, device) in seen:
            raise DatasheetError(f"{path}: {cell} {device} given twice")
        seen.add((cell, device))
        if abs(math.hypot(thermal, flicker) - total) > ROUNDING_UV:
            raise DatasheetError(f"{path}: {cell} {device}: total {total} is not the rms sum of "
                                 f"{thermal} and {flicker}")
        out.append(NoiseLine(group, cell, device, thermal, flicker, total))
    else:
        raise DatasheetError(f"{path}: the read-noise table has no end line")
    if not out:
        raise DatasheetError(f"{path}: the read-noise table has no device")
    return band, out


def hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


def read_noise_fields(root, run):
    """The read-noise section's fields, from the model bench's log at the corner of the worst dr;
    None when row dr has no figure at all, which the Results table already shows."""
    rows = {row["name"]: row for row in spec_rows(root)}
    for name in ("dr", "dr_stretch", "ktc"):
        if name not in rows:
            raise DatasheetError(f"no row {name}")
    found = worst(rows["dr"], run.values)
    if found is None:
        return None
    dr_worst, corner = found
    folder = run_folder(run, "model", corner)
    log = folder / "command.log"
    band, lines = noise_table(log)
    figures = bench_figures(folder)
    groups = [name for name, _ in NOISE_GROUPS]
    need = ([f"noise_{g}_uv" for g in groups] + ["read_noise_uv", "ktc_uv", "noise_uv", "dr_db"]
            + [f"burst_{n}_{part}_uv" for n in BURST_COUNTS for part in ("thermal", "flicker")]
            + [f"dr_avg_{n}_db" for n in BURST_COUNTS])
    missing = [name for name in need if name not in figures]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")

    # the lines, the groups and the figures must tell the same story
    for group in groups:
        listed = math.sqrt(sum(line.total ** 2 for line in lines if line.group == group))
        if listed > figures[f"noise_{group}_uv"] + ROUNDING_UV:
            raise DatasheetError(f"{log}: the {group} lines add up to {listed:.2f} uV, more than "
                                 f"noise_{group}_uv")
    summed = math.sqrt(sum(figures[f"noise_{g}_uv"] ** 2 for g in groups))
    if abs(summed - figures["read_noise_uv"]) > 0.011 * figures["read_noise_uv"]:
        raise DatasheetError(f"{log}: the groups add up to {summed:.2f} uV, read_noise_uv is "
                             f"{figures['read_noise_uv']}")
    single = math.hypot(figures["burst_1_thermal_uv"], figures["burst_1_flicker_uv"])
    if abs(single - figures["read_noise_uv"]) > 0.03 * figures["read_noise_uv"]:
        raise DatasheetError(f"{log}: a burst of one gives {single:.2f} uV, a read "
                             f"{figures['read_noise_uv']} uV")
    if abs(figures["dr_db"] - dr_worst) > 0.006:
        raise DatasheetError(f"{log}: dr_db = {figures['dr_db']}, run {run.key}'s values.csv "
                             f"has {dr_worst} at {corner}")

    device_lines = [[line.group, line.cell, line.device, f"{line.thermal:.2f}",
                     f"{line.flicker:.2f}", f"{line.total:.2f}"] for line in lines]
    ktc_budget = rows["ktc"]["max"]
    total_budget = math.hypot(READ_CHAIN_BUDGET_UV, ktc_budget)

    def share(value, budget):
        return f"{100 * value / budget:.0f} %"

    group_lines = []
    for group, label in NOISE_GROUPS:
        value = figures[f"noise_{group}_uv"]
        devices, cell = [], None
        for line in (line for line in lines if line.group == group):
            devices.append(line.device if line.cell == cell else f"{line.cell} {line.device}")
            cell = line.cell
        budget = NOISE_BUDGET_UV.get(group)
        group_lines.append([label, ", ".join(devices) or "-", with_unit(value, "uV"),
                            with_unit(budget, "uV") if budget else "-",
                            share(value, budget) if budget else "-"])
    group_lines += [
        ["Read chain", "every group above", with_unit(figures["read_noise_uv"], "uV"),
         with_unit(READ_CHAIN_BUDGET_UV, "uV"),
         share(figures["read_noise_uv"], READ_CHAIN_BUDGET_UV)],
        ["kT/C", "photodiode reset, hold reset, sample switch", with_unit(figures["ktc_uv"], "uV"),
         with_unit(ktc_budget, "uV"), share(figures["ktc_uv"], ktc_budget)],
        ["Total at hold", "read chain and kT/C", with_unit(figures["noise_uv"], "uV"),
         with_unit(total_budget, "uV"), share(figures["noise_uv"], total_budget)],
    ]
    burst_lines = []
    for count in BURST_COUNTS:
        thermal = figures[f"burst_{count}_thermal_uv"]
        flicker = figures[f"burst_{count}_flicker_uv"]
        burst_lines.append([str(count), with_unit(thermal, "uV"), with_unit(flicker, "uV"),
                            with_unit(math.hypot(thermal, flicker), "uV"),
                            with_unit(figures[f"dr_avg_{count}_db"], "dB")])
    return {
        "noise_corner": corner,
        "noise_band": f"{hertz(band[0])} to {hertz(band[1])}",
        "noise_device_table": table(["Group", "Cell", "Device", "Thermal (uV)", "Flicker (uV)",
                                     "Total (uV)"], device_lines),
        "noise_group_table": table(["Group", "Devices", "At hold", "Budget", "Of budget"],
                                   group_lines),
        "noise_dr": with_unit(figures["dr_db"], "dB"),
        "dr_limit": with_unit(rows["dr"]["min"], rows["dr"].get("unit", "")),
        "noise_budget_total": with_unit(total_budget, "uV"),
        "noise_budget_dr": with_unit(dynamic_range_db(V_SPAN, total_budget * 1e-6), "dB"),
        "dr_stretch_limit": with_unit(rows["dr_stretch"]["min"],
                                      rows["dr_stretch"].get("unit", "")),
        "burst_spacing": f"{T_BURST * 1e9:.3g} ns",
        "burst_flicker_corner": hertz(1 / (max(BURST_COUNTS) * T_BURST)),
        "burst_largest": str(max(BURST_COUNTS)),
        "burst_table": table(["Samples", "Thermal at hold", "Flicker at hold", "Read chain at hold",
                              "DR"], burst_lines),
    }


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


# ---- stress ----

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
        "leak_worst": _worst_text("leak", root, runs),
        "lag_worst": _worst_text("lag", root, runs),
        "drift_worst": _worst_text("drift", root, runs),
        "pm_worst": _worst_text("pm", root, runs),
        "vab": spice_unit(bench_params(root)["vab"], "V"),
        "pd_min": f"{min(pd_levels):.2f} V" if pd_levels else "(not run in this report)",
    }


READ_MODE_FIGURES = [
    ("window_row_ns", "Window row cycle (ns)"),
    ("window_settle_ns", "Window read settled to 2 mV (ns)"),
    ("window_settle_mv", "Worst window read at valid (mV)"),
    ("window_vs_single_mv", "Window against single read (mV)"),
    ("burst_spacing_ns", "Burst spacing (ns)"),
    ("burst_spread_mv", "Burst spread (mV)"),
]


def read_mode_lines(run, corner_names):
    """The typ bench's read-mode figures a corner, and the corners that printed none."""
    lines, missing = [], []
    for corner in corner_names:
        folder = run_folder(run, "typ", corner)
        try:
            figures = bench_figures(folder)
        except DatasheetError:
            figures = {}
        if not all(name in figures for name, _ in READ_MODE_FIGURES):
            missing.append(corner)
            lines.append([corner] + ["-"] * len(READ_MODE_FIGURES))
            continue
        lines.append([corner] + [number(figures[name]) for name, _ in READ_MODE_FIGURES])
    return lines, missing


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


def plot_section(runs, root, plot_dir, draw, template):
    """Draw each plot from run A's raw files at the corner its row names; say which could not be."""
    from lavra import plots
    rows = {row["name"]: row for row in spec_rows(root)}
    a = runs["A"]
    out, gaps = [], []
    for name, row_name in PLOTS.items():
        caption = template.fill(f"caption_{name}")
        found = worst(rows[row_name], a.values)
        path = plot_dir / f"{name}.png"
        if found is None:
            gaps.append(f"{name}: row {row_name} has no figure in run A")
            out.append(template.fill("plot_no_figure", caption=caption, row=row_name))
            continue
        corner = found[1]
        try:
            plot = draw(name, a.folder, corner, path) if draw else plots.DRAW[name](
                a.folder, corner, path)
        except (plots.PlotError, ValueError) as exc:
            gaps.append(f"{name}: {exc}")
            out.append(template.fill("plot_failed", caption=caption, corner=corner,
                                     error=str(exc)))
            continue
        # the plot measures again what the row's figure says; a disagreement is a fault
        tolerance = {"settle": 0.02, "inl": 0.0006}.get(name)
        if tolerance is not None and abs(plot.figure - found[0]) > tolerance:
            raise DatasheetError(f"plot {name}: {plot.figure:.4f} from the raw file, "
                                 f"{found[0]} in run A's values.csv at {corner}")
        out.append(template.fill("plot_drawn", name=name, file=path.name, caption=caption,
                                 corner=corner, row=row_name,
                                 figure=with_unit(found[0], rows[row_name].get("unit", ""))))
    return "\n\n".join(out), gaps


def render(root, runs, commit, plot_dir, draw=None, template=None):
    """The datasheet's text, and the gaps it states (figures or plots that are missing)."""
    template = template or Template.load()
    pending = load_pending(root / "signoff" / "pending")
    corner_rows = corners(root)
    corner_names = [c["name"] for c in corner_rows]
    params = bench_params(root)
    a, b, c = runs["A"], runs["B"], runs["C"]
    gaps = []
    fields = {"run_a_command": a.command, "run_b_command": b.command,
              "run_c_command": c.command}

    # block diagram and layout
    area = b.report.get("figures", {}).get("core.area_um2")
    checks = b.report.get("checks", {})
    fields["core_area"] = f"{area:.0f} um2" if isinstance(area, (int, float)) else "not given"
    fields["core_drc"] = checks.get("drc", {}).get("status", "not run")
    fields["core_lvs"] = checks.get("lvs", {}).get("status", "not run")

    # pins and conditions
    fields["pin_table"] = table(["Pin", "Direction", "Domain", "Function"], pin_lines(root))
    vdd = sorted({cr["vdd"] for cr in corner_rows})
    temps = sorted({cr["temp"] for cr in corner_rows})
    typical = next(cr for cr in corner_rows if cr["name"] == "tt")
    vddd = sorted({(cr["vdd"], cr.get("params", {}).get("vddd")) for cr in corner_rows})
    fields["conditions_table"] = table(["Condition", "Value"], [
        ["VDD", f"{vdd[0]} to {vdd[-1]} V ({typical['vdd']} V typical)"],
        ["VDDD", ", ".join(f"{d} V at VDD {v} V" for v, d in vddd)],
        ["Temperature", f"{temps[0]} to {temps[-1]} C"],
        ["IBIAS", spice_unit(params["ibias"], "A") + " from VDD into IBIAS"],
        ["VAB", spice_unit(params["vab"], "V")],
        ["VIDLE", spice_unit(params["vidle"], "V")],
        ["Load on OUT", spice_unit(load_capacitance(root), "F")],
        ["Integration time in the benches", spice_unit(params["t_int"], "s")],
    ])
    fields["corner_table"] = table(
        ["Corner", "Process", "VDD", "VDDD", "Temperature", "res, cap, hbt"],
        [[cr["name"], cr["process"], f"{cr['vdd']} V", f"{cr.get('params', {}).get('vddd', '-')} V",
          f"{cr['temp']} C", ", ".join(cr.get(k, "typical") for k in ("res", "cap", "hbt"))]
         for cr in corner_rows])

    # results
    fields["results_table"] = table(
        ["Row", "What", "Limit", "Worst", "At", "Source", "Status", "Run"],
        result_lines(root, runs, pending))

    # mismatch
    fields["mc_samples"] = str(MC_SAMPLES)
    lines, silent = mc_lines(c)
    blocks = [table(["Figure", "What", "Mean", "Sigma", "Min", "Max", "Samples"], lines)]
    if silent:
        blocks.append(template.fill("mismatch_silent", samples=", ".join(silent)))
        gaps.append("offset samples without figures: " + ", ".join(silent))
    fields["mismatch_results"] = "\n\n".join(blocks)
    lines, silent = offset_frame_lines(c)
    fields["offset_frame_results"] = table(["Figure", "What", "Mean", "Sigma", "Min", "Max",
                                            "Samples"], lines)
    if silent:
        gaps.append("offset_frame samples without figures: " + ", ".join(silent))
    for line in lines:
        if "not run" in str(line[-1]):
            gaps.append(f"{line[0]}: not run in run C")
    for line in lines:
        if "not run" in str(line[-1]):
            gaps.append(f"{line[0]}: not run in run C")

    # noise and dynamic range
    lines, inl, missing = model_lines(a, corner_names, pending)
    if all(line[1] == missing for line in lines):
        blocks = [template.fill("model_missing", missing=missing)]
        gaps.append("model: not run in run A")
    else:
        blocks = [table(["Corner"] + [label for _, label in MODEL_COLUMNS], lines)]
        if inl and all(v is not None for v in inl.values()):
            blocks.append(template.fill("model_inl", inl_model=f"{inl['inl_model_pct']:.4g}",
                                        inl_transistor=f"{inl['inl_transistor_pct']:.4g}",
                                        inl_gap=f"{inl['inl_gap_pct']:.4g}"))
        else:
            blocks.append(template.fill("model_inl_missing"))
            gaps.append("model INL at tt: not printed in run A")
    fields["model_results"] = "\n\n".join(blocks)
    noise = read_noise_fields(root, a)
    if noise is None:
        fields["read_noise"] = template.fill("model_missing", missing=missing)
    else:
        fields["read_noise"] = template.fill("read_noise", **noise)

    # read modes
    lines, missing = read_mode_lines(a, corner_names)
    fields["read_mode_table"] = table(["Corner"] + [label for _, label in READ_MODE_FIGURES], lines)
    if missing:
        gaps.append("read modes: typ printed no figures at " + ", ".join(missing))

    # lag, plots, gate voltage
    fields["lag_table"] = table(["Corner", "lag", "drift"],
                                per_corner(a, ["lag", "drift"], corner_names))
    fields["plots"], plot_gaps = plot_section(runs, root, plot_dir, draw, template)
    gaps += plot_gaps
    try:
        fields["gate_voltage_results"] = table(
            ["Cell", "Device", "Instances", "Highest", "Corners"], gate_voltage_lines(a))
    except DatasheetError as exc:
        fields["gate_voltage_results"] = template.fill("gate_voltage_missing", error=str(exc))
        gaps.append(f"gate voltage list: {exc}")

    # changes and runs
    fields.update(facts_from_runs(root, runs))
    fields["runs_table"] = table(
        ["Run", "Command", "Configuration", "Folder", "Verdict", "Not applicable", "Date",
         "Commit"],
        [[r.key, f"`{r.command}`", r.config, str(r.folder), r.verdict,
          ", ".join(name for name, check in r.report.get("checks", {}).items()
                    if check.get("status") == "n/a") or "-", r.date, commit]
         for r in (a, b, c)])
    return template.fill("datasheet", **fields) + "\n", gaps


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
