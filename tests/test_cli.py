import argparse
import json
from pathlib import Path

import pytest

from shwind import cli
from shwind.layout.lef import LefError

CASES = Path(__file__).parent / "cases"


def arguments(out, solver="cpsat"):
    return argparse.Namespace(kit="ihp-sg13g2", solver=solver, steps=cli.STEPS[solver], seed=1,
                              schematics=str(CASES), out=str(out), cells=["tiny_inverter"])


def outputs(out):
    return sorted(str(path.relative_to(out)) for path in Path(out).rglob("*") if path.is_file())


@pytest.mark.parametrize("solver", ["z3", "cpsat"])
def test_cell_writes_gds_lef_and_summary(tmp_path, solver):
    data = cli._build("tiny_inverter", CASES / "tiny_inverter.spice", arguments(tmp_path, solver))
    assert outputs(tmp_path) == ["cells/tiny_inverter.json", "gds/tiny_inverter.gds", "lef/tiny_inverter.lef"]
    assert json.loads((tmp_path / "cells" / "tiny_inverter.json").read_text()) == data
    assert data["solver"] == solver and data["routing_proven_least"]
    assert "MACRO tiny_inverter" in (tmp_path / "lef" / "tiny_inverter.lef").read_text()


def test_failed_lef_leaves_the_old_views(tmp_path, monkeypatch):
    cli._build("tiny_inverter", CASES / "tiny_inverter.spice", arguments(tmp_path))
    before = {name: (tmp_path / name).read_bytes() for name in outputs(tmp_path)}

    def broken(*args):
        raise LefError("tiny_inverter: no Metal1.pin shapes")

    monkeypatch.setattr(cli, "lef_text", broken)
    with pytest.raises(LefError):
        cli._build("tiny_inverter", CASES / "tiny_inverter.spice", arguments(tmp_path))
    assert {name: (tmp_path / name).read_bytes() for name in outputs(tmp_path)} == before


def test_failed_lef_writes_nothing_new(tmp_path, monkeypatch):
    def broken(*args):
        raise LefError("tiny_inverter: no Metal1.pin shapes")

    monkeypatch.setattr(cli, "lef_text", broken)
    with pytest.raises(LefError):
        cli._build("tiny_inverter", CASES / "tiny_inverter.spice", arguments(tmp_path))
    assert outputs(tmp_path) == []


def test_errors_are_one_line(tmp_path, capsys):
    assert cli.main(["cells", "missing_cell", "--schematics", str(CASES), "--out", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert message.startswith("shwind: ") and message.count("\n") == 1


def test_unknown_solver_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["cells", "--solver", "nosolver", "--out", str(tmp_path)])


def test_each_back_end_has_its_own_folder():
    assert cli.OUT["z3"] != cli.OUT["cpsat"]
