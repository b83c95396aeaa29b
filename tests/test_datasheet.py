"""Known-answer tests of the datasheet generator (lavra.datasheet) on small run folders."""
from pathlib import Path

import pytest

from lavra import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def _run(case):
    return datasheet.load_signoff_run("A", datasheet.CONFIG, CASES / case)


def test_pending_rows_are_unmet_with_their_reason():
    run = _run("pending")
    pending = datasheet.load_pending(CASES / "pending" / "pending")
    rows = {
        "pm": {"name": "pm", "figure": "pm.pm_deg", "min": 60, "run": "A"},
        "dr": {"name": "dr", "figure": "model.dr_db", "min": 66, "run": "A"},
        "model_inl_gap": {"name": "model_inl_gap", "figure": "model.inl_gap_pct", "max": 0.3,
                          "run": "A"},
    }
    status = {name: datasheet.row_status(row, run, datasheet.worst(row, run.values), pending)
              for name, row in rows.items()}
    assert status["pm"] == "met"
    # the report's own pending reason, on a row with a figure
    assert status["dr"] == "unmet (pending: noise estimate under review)"
    # no figure, reason from the pending list
    assert status["model_inl_gap"] == ("unmet, not run in this report "
                                       "(pending: not built yet: the Python model (make model))")


def test_missing_or_garbled_report_fails(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        _run("no_report")
    with pytest.raises(datasheet.DatasheetError, match="not a readable report"):
        _run("garbled")
    assert datasheet.main(["--runs", str(tmp_path), "--root", str(tmp_path)]) == 1
    assert "no report" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("name, bound, expected", [
    ("max_first", {"max": 10}, (5.0, "tt")),
    ("max_last", {"max": 10}, (5.0, "ff_hot")),
    ("min_first", {"min": 0.1}, (0.5, "tt")),
    ("min_last", {"min": 0.1}, (0.5, "ff_hot")),
])
def test_worst_over_corners_in_either_order(name, bound, expected):
    values = datasheet.load_values(CASES / "worst")
    assert datasheet.worst({"name": name, **bound}, values) == expected


def test_row_without_figures_or_bound_has_no_worst():
    values = datasheet.load_values(CASES / "worst")
    assert datasheet.worst({"name": "absent", "max": 1}, values) is None
    assert datasheet.worst({"name": "max_first", "stretch": True}, values) is None


def _stress_run(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "stress" / f"{corner}_vdd_3.6"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return datasheet.Run("A", "signoff run", datasheet.CONFIG, tmp_path, "2026-12-23", "SIGNOFF OPEN")


def test_gate_voltage_list_takes_the_highest_over_corners(tmp_path):
    run = _stress_run(tmp_path, {
        "ss_cold": "post: over 3.3 V: lvlsh mpu_a, 21 devices, up to 3.610 V\n"
                   "post: gate to channel 3.610 V on xch.xdrv_smp.x4\n",
        "ff_hot": "post: over 3.3 V: lvlsh mpu_a, 21 devices, up to 3.650 V\n"
                  "post: over 3.3 V: column msel, 16 devices, up to 3.640 V\n"})
    assert datasheet.gate_voltage_lines(run) == [
        ["column", "msel", "16", "3.64 V", "ff_hot"],
        ["lvlsh", "mpu_a", "21", "3.65 V", "ff_hot, ss_cold"]]


@pytest.mark.parametrize("logs", [
    {},
    {"ff_hot": "post: lowest node col at -0.1 V\n"},
    {"ff_hot": "post: over 3.3 V: lvlsh mpu_a, many devices, up to 3.65 V\n"}])
def test_gate_voltage_list_fails_on_missing_or_garbled_logs(tmp_path, logs):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gate_voltage_lines(_stress_run(tmp_path, logs))
