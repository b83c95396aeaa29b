"""Known-answer tests of the flow's figure reading (flow/figures.py)."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_known_log():
    assert figures.read_slacks(case("timing.log")) == (7.246, -0.031)


@pytest.mark.parametrize("name", ["timing_truncated.log", "timing_garbled.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(ValueError):
        figures.read_slacks(case(name))


def test_slack_printed_twice_fails():
    with pytest.raises(ValueError):
        figures.read_slacks(case("timing.log") + "hold_slack_ns = 0.500\n")


def test_violations_of_known_report():
    assert figures.count_violations(case("drc.rpt")) == 2
    assert figures.count_violations("") == 0


@pytest.mark.parametrize("name", ["drc_truncated.rpt", "drc_garbled.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(ValueError):
        figures.count_violations(case(name))


def run_folder(tmp_path, drc_errors):
    design = Path("ihp-sg13g2/sequencer/base")
    (tmp_path / "reports" / design).mkdir(parents=True)
    (tmp_path / "logs" / design).mkdir(parents=True)
    (tmp_path / "reports" / design / "5_route_drc.rpt").write_text(case("drc.rpt"))
    metrics = {"detailedroute__route__drc_errors": drc_errors}
    (tmp_path / "logs" / design / "5_2_route.json").write_text(json.dumps(metrics))
    (tmp_path / "timing_slow.log").write_text(case("timing.log"))
    (tmp_path / "timing_fast.log").write_text("setup_slack_ns = 8.100\nhold_slack_ns = 0.120\n")
    return tmp_path


def test_figures_are_the_worst_corner(tmp_path, capsys):
    figures.main(run_folder(tmp_path, 2))
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 7.246" in lines
    assert "hold_slack_ns = -0.031" in lines
    assert "route_violations = 2" in lines


def test_report_and_metrics_apart_prints_nothing(tmp_path, capsys):
    with pytest.raises(ValueError):
        figures.main(run_folder(tmp_path, 0))
    assert capsys.readouterr().out == ""
