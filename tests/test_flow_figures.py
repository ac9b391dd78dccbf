import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def figures(reports):
    result = subprocess.run(["tclsh", "flow/witlev_logic.tcl", "-reports", str(reports)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        return None
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def copy_of(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def test_worst_at_slow_setup_and_fast_hold():
    found = figures(CASES / "slow_setup")
    assert found["setup_slack_ns"] == 3.5214
    assert found["hold_slack_ns"] == 0.1054
    assert found["drc_violations"] == 4
    assert found["violations"] == 7


def test_worst_at_fast_setup_and_slow_hold():
    found = figures(CASES / "fast_setup")
    assert found["setup_slack_ns"] == -0.31
    assert found["hold_slack_ns"] == -0.042
    assert found["violations"] == 0


@pytest.mark.parametrize("name", ["hold_slack_fast_ns", "antenna_nets", "unrouted_nets"])
def test_missing_figure_fails(tmp_path, name):
    folder = copy_of("slow_setup", tmp_path)
    report = folder / "witlev_logic_figures.rpt"
    report.write_text("".join(line for line in report.read_text().splitlines(True) if not line.startswith(name)))
    assert figures(folder) is None


def test_missing_drc_report_fails(tmp_path):
    folder = copy_of("fast_setup", tmp_path)
    (folder / "5_route_drc.rpt").unlink()
    assert figures(folder) is None


@pytest.mark.parametrize("line", ["setup_slack_slow_ns = 3.52.14", "hold_slack_fast_ns = nan",
                                  "antenna_nets = ", "setup_slack_slow_ns = 1e+30"])
def test_garbled_figure_fails(tmp_path, line):
    folder = copy_of("fast_setup", tmp_path)
    report = folder / "witlev_logic_figures.rpt"
    report.write_text(report.read_text() + line + "\n")
    assert figures(folder) is None


def test_untimed_slack_fails(tmp_path):
    folder = copy_of("fast_setup", tmp_path)
    report = folder / "witlev_logic_figures.rpt"
    report.write_text(report.read_text().replace("2.2500", "1000000000000000019884624838656.0000"))
    assert figures(folder) is None


def test_garbled_drc_report_fails(tmp_path):
    folder = copy_of("slow_setup", tmp_path)
    report = folder / "5_route_drc.rpt"
    report.write_text(report.read_text().replace("violation type: Short", "violaton type: Short", 1))
    assert figures(folder) is None
