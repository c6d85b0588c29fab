import shutil
from pathlib import Path

import pytest

from shwind import block
from shwind.block import BlockError
from shwind.cli import main

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    """The good excerpts in a folder of their own, as logs and reports at once."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "block", folder)
    return folder


def broken(folder, name, target):
    shutil.copy(CASES / "block_broken" / name, folder / target)


# GOOD RUN

def test_figures_of_a_good_run(run):
    result = block.figures(run, run)
    assert (result.instances, result.fill) == (80, 328)
    assert (result.area_um2, result.utilisation) == (1992.0, 37.0)
    assert result.worst_slack_ns == 0.64
    assert result.drc == 0
    assert result.stage_seconds["route"] == pytest.approx(62.5)
    assert result.total_seconds == pytest.approx(0.36 + 0.65 + 0.68 + 3.76 + 62.5 + 2.14)
    assert block.judge(result) == []


def test_command_passes_a_good_run(tmp_path, capsys):
    folder = tmp_path / "logs" / "kit" / "top" / "base"
    shutil.copytree(CASES / "block", folder)
    shutil.copytree(folder, tmp_path / "reports" / "kit" / "top" / "base")
    assert main(["block", "--work", str(tmp_path), "--platform", "kit", "--design", "top"]) == 0
    assert "detailed-routing DRC      0" in capsys.readouterr().out


# MISSING LINES

def test_missing_design_area_fails(run):
    broken(run, "6_report_no_area.log", "6_report.log")
    with pytest.raises(BlockError, match="no line with 'Design area'"):
        block.figures(run, run)


def test_missing_stage_log_fails(run):
    (run / "4_1_cts.log").unlink()
    with pytest.raises(BlockError, match="no log of stage cts"):
        block.figures(run, run)


# GARBLED LINES

def test_garbled_slack_fails(run):
    broken(run, "6_finish_garbled.rpt", "6_finish.rpt")
    with pytest.raises(BlockError, match="garbled 'worst slack max' line"):
        block.figures(run, run)


def test_garbled_cell_count_fails(run):
    broken(run, "6_report_garbled_total.log", "6_report.log")
    with pytest.raises(BlockError, match="garbled 'Total' line"):
        block.figures(run, run)


# DRC

def test_one_drc_violation_fails(run, tmp_path, capsys):
    broken(run, "5_2_route_one_violation.log", "5_2_route.log")
    result = block.figures(run, run)
    assert result.drc == 1
    assert block.judge(result) == ["1 detailed-routing DRC violation"]

    work = tmp_path / "work"
    for kind in ("logs", "reports"):
        shutil.copytree(run, work / kind / block.PLATFORM / block.DESIGN / block.VARIANT)
    assert main(["block", "--work", str(work)]) == 1
    assert "1 detailed-routing DRC violation" in capsys.readouterr().err


def test_slack_just_below_zero_fails_and_zero_passes(run):
    result = block.figures(run, run)
    result.worst_slack_ns = 0.0
    assert block.judge(result) == []
    result.worst_slack_ns = -0.001
    assert block.judge(result) == ["worst setup slack -0.00 ns"]
    result.drc = 1
    assert len(block.judge(result)) == 2
