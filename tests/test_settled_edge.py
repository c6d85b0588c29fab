"""An arc's edge from a settled operating point against the committed Liberty. A cell that has rested can be
slower than one that switched a window before, so a table taken from the second history alone is too fast."""

import os
from pathlib import Path

import pytest

from shwind.characterise import functions, liberty, run, second
from test_tristate_timing import within

ROOT = Path(__file__).parents[1]
CORNERS = run.corners(ROOT / "signoff" / "shwind.limits.toml")
SLEW_NS, LOAD_PF = 0.01, 0.0005


@pytest.fixture(scope="module")
def cells():
    return functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")


def table_value(library, cell, output, pin, sense, name):
    pin_group = library.one("cell", cell).one("pin", output)
    found = [timing for timing in pin_group.all("timing")
             if timing.attribute("related_pin") == pin and timing.attribute("timing_sense") == sense]
    assert len(found) == 1, f"{cell}: {len(found)} {sense} arcs from {pin} to {output}"
    return liberty.lookup_external(library, pin_group, found[0], name, SLEW_NS, LOAD_PF) * 1e3


# cmos_mux2_x2 with A0 high and A1 low: S rising turns X off. While S is low the node between the S and A1
# NMOS floats, and after a rest it has leaked to ground, so the edge from rest is the slower one.

@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_mux_select_fall_after_a_rest_is_within_its_table(cells, corner, tmp_path):
    cell = cells["cmos_mux2_x2"]
    netlists = ROOT / "build" / "extracted"
    assert (netlists / f"{cell.name}.spice").is_file(), "run make extract first"
    simulated = second.stage_figures(cell, "S", corner, netlists, tmp_path, os.environ["PDK_ROOT"], SLEW_NS, LOAD_PF,
                                     sense="negative_unate")
    library = liberty.read(ROOT / "lib" / f"shwind_{corner.name}.lib")
    failed = []
    for figure, table in (("fall_delay", "cell_fall"), ("fall_slew", "fall_transition")):
        value = table_value(library, cell.name, "X", "S", "negative_unate", table)
        if not within(value, simulated[figure]):
            failed.append(f"{figure}: Liberty {value:.1f} ps, ngspice from rest {simulated[figure]:.1f} ps")
    assert not failed


def test_stage_figures_refuse_a_sense_that_the_pin_has_not(cells, tmp_path):
    with pytest.raises(second.CharacteriseError, match="no negative_unate arc from A0"):
        second.stage_figures(cells["cmos_mux2_x2"], "A0", CORNERS[0], ROOT / "build" / "extracted", tmp_path,
                             os.environ["PDK_ROOT"], SLEW_NS, LOAD_PF, sense="negative_unate")
