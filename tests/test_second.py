import os
from pathlib import Path

import pytest

from shwind.characterise import compare, functions, liberty, run, second, verilog
from shwind.characterise.run import CharacteriseError

ROOT = Path(__file__).parents[1]
TYPICAL = ROOT / "lib" / "shwind_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def cells():
    return functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")


# SECOND SIMULATIONS OF THE COMMITTED LIBERTY
# They need the netlists of signoff extract: make check extracts before pytest runs.

@pytest.fixture(scope="module")
def checks(cells, tmp_path_factory):
    netlists = ROOT / "build" / "extracted"
    for name in ("cmos_nor2_x1", "cmos_tinv_x1"):
        assert (netlists / f"{name}.spice").is_file(), "run make extract first"
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    return second.checks(cells["cmos_nor2_x1"], cells["cmos_tinv_x1"], corner, netlists, TYPICAL,
                         tmp_path_factory.mktemp("second"), os.environ["PDK_ROOT"])


@pytest.fixture(scope="module")
def two_stack_checks(cells, tmp_path_factory):
    netlists = ROOT / "build" / "extracted"
    assert (netlists / "cmos_tinv_x2.spice").is_file(), "run make extract first"
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    return second.checks(cells["cmos_nor2_x1"], cells["cmos_tinv_x2"], corner, netlists, TYPICAL,
                         tmp_path_factory.mktemp("second_x2"), os.environ["PDK_ROOT"])


def test_two_stack_tristate_output_capacitance_and_disable_delay_agree_with_the_liberty(two_stack_checks):
    found = [check for check in two_stack_checks if check.cell == "cmos_tinv_x2"]
    assert {check.figure for check in found} == {"capacitance with the driver off", "disable delay"}
    failed = [f"{check.what}: {check.liberty:.4g} against {check.second:.4g} {check.unit}"
              for check in found if not check.passed]
    assert not failed


@pytest.fixture(scope="module")
def latch_checks(cells, tmp_path_factory):
    netlists = ROOT / "build" / "extracted"
    assert (netlists / "cmos_wmunit_x1.spice").is_file(), "run make extract first"
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    return second.latch_checks(cells["cmos_wmunit_x1"], corner, netlists, TYPICAL,
                               tmp_path_factory.mktemp("second_latch"), os.environ["PDK_ROOT"])


def test_latch_energy_of_a_preset_and_a_clear_arc_agrees_with_the_liberty(latch_checks):
    assert [check.what for check in latch_checks] == ["rise_power of Q from R", "fall_power of Q from S"]
    failed = [f"{check.what}: {check.liberty:.4g} against {check.second:.4g} {check.unit}"
              for check in latch_checks if not check.passed]
    assert not failed
    # The two edges differ by more than twice the bound, so a swapped edge would fail
    rise, fall = (check.second for check in latch_checks)
    assert abs(rise - fall) > 2 * 0.03 * max(rise, fall)


def test_latch_checks_refuse_a_cell_with_no_latch(cells, tmp_path):
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    with pytest.raises(CharacteriseError, match="no latch"):
        second.latch_checks(cells["cmos_nor2_x1"], corner, ROOT / "build" / "extracted", TYPICAL, tmp_path,
                            os.environ["PDK_ROOT"])


def test_every_kind_of_figure_has_a_second_simulation(checks):
    kinds = {check.figure for check in checks}
    assert kinds == {"energy", "hidden energy", "leakage", "pin capacitance", "capacitance with the driver off",
                     "disable delay"}


def test_second_simulations_agree_with_the_liberty(checks):
    failed = [f"{check.cell} {check.what}: {check.liberty:.4g} against {check.second:.4g} {check.unit}"
              for check in checks if not check.passed]
    assert not failed


def test_second_simulations_tell_the_edges_apart(checks):
    # A swapped edge moves a figure by more than its bound wherever rise and fall differ
    for figure in ("energy", "hidden energy", "disable delay"):
        pair = [check for check in checks if check.figure == figure][:2]
        scale = pair[0].scale or abs(pair[0].second)
        assert abs(pair[0].second - pair[1].second) > 2 * pair[0].tolerance * scale


def test_a_factor_of_two_fails():
    check = second.Check("energy", "cell", "rise_power", 2.0, 1.0, "fJ", 0.03)
    assert not check.passed
    assert not second.Check("leakage", "cell", "!A", 0.5, 1.0, "pW", 0.01).passed
    assert second.Check("leakage", "cell", "!A", 1.0099, 1.0, "pW", 0.01).passed
    assert not second.Check("leakage", "cell", "!A", 1.0101, 1.0, "pW", 0.01).passed


# COMMITTED VIEWS

def test_verilog_models_carry_the_delays_of_the_committed_liberty(cells):
    for name, cell in cells.items():
        expected = verilog.text(cell, TYPICAL.relative_to(ROOT), Path("cells/functions.toml"))
        assert (ROOT / "cells" / f"{name}.v").read_text() == expected, name


def test_liberty_holds_every_cell_of_the_functions_file(cells):
    for corner in run.corners(ROOT / "signoff" / "shwind.limits.toml"):
        library = liberty.read(ROOT / "lib" / f"shwind_{corner.name}.lib")
        assert sorted(group.args[0] for group in library.all("cell")) == sorted(cells)


# KIT POINTS

KIT_TEXT = """library (kit) {
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.02");
  }
  cell (buffer) {
    pin (Z) {
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_2 ("0.005, 0.024");
          values ("1, 2", "3, 4");
        }
        cell_fall (delay) {
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
"""


def test_kit_point_takes_the_pin_capacitance_off_a_shifted_load_index():
    library = liberty.parse(KIT_TEXT)
    timing = library.one("cell", "buffer").one("pin", "Z").one("timing")
    slew, load, value = compare.kit_point(library, timing, "cell_rise")
    assert (slew, value) == (0.1, 4.0) and load == pytest.approx(0.02)
    slew, load, value = compare.kit_point(library, timing, "cell_fall")
    assert (slew, value) == (0.1, 8.0) and load == pytest.approx(0.02)


def test_conditions_are_compared_by_their_truth_tables():
    same = compare.same_condition
    assert same(functions.Expression("(!A0 * A1)"), functions.Expression("!A0 & A1"))
    assert not same(functions.Expression("A0 & !A1"), functions.Expression("!A0 & A1"))


# BETWEEN GRID POINTS

def test_score_is_one_at_five_percent_or_two_ps():
    assert compare.score(1.05, 1.0) == pytest.approx(1.0)
    assert compare.score(1.051, 1.0) > 1 and compare.score(1.049, 1.0) < 1
    assert compare.score(0.0100, 0.0120) == pytest.approx(1.0)
    assert compare.score(0.0100, 0.0121) > 1 and compare.score(0.0100, 0.0119) < 1
    assert compare.score(0.1021, 0.1) < 1


def test_worst_takes_the_greatest_score_in_either_order():
    assert compare.worst([(0.2, "a"), (0.9, "b")]) == (0.9, "b")
    assert compare.worst([(0.9, "b"), (0.2, "a")]) == (0.9, "b")
    with pytest.raises(compare.CharacteriseError):
        compare.worst([])


def test_middles_lie_between_neighbours():
    assert compare.middles((0.01, 0.04, 0.16)) == (0.02, 0.08)


def test_a_preset_arc_is_judged_between_grid_points_on_its_rise_tables(cells, monkeypatch):
    library = liberty.read(TYPICAL)
    arc = next(item for item in functions.arcs(cells["cmos_srlatch_x1"])
               if (item.output, item.pin, item.kind) == ("Q", "S", "preset"))
    timing = next(item for item in library.one("cell", arc.cell).one("pin", "Q").all("timing")
                  if item.attributes.get("related_pin") == "S")
    grid = (compare.middles(run.SLEWS_NS), compare.middles(run.LOADS_PF))

    def simulated(name, share):
        return [[liberty.lookup(library, timing.one(name), slew, load) * share for load in grid[1]]
                for slew in grid[0]]
    # the asserting edge only, its transitions 3% off the Liberty
    tables = {arc: {"cell_rise": simulated("cell_rise", 1.0),
                    "rise_transition": simulated("rise_transition", 1.03),
                    "rise_power": [[0.0] * len(grid[1]) for _ in grid[0]]}}
    monkeypatch.setattr(compare, "run_arcs", lambda *args: tables)
    [(found, value, (table, *_))] = compare.between_points([], None, None, TYPICAL, None, None, 1)
    assert found == arc and table == "rise_transition"
    assert 0.5 < value < 0.6


# KIT GROUPS AND THE ARCS SIMULATED BESIDE THEM

KIT_TWO_PINS = """library (kit) {
  cell (and2) {
    pin (X) {
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
"""


@pytest.mark.parametrize("pin", ["A", "B"])
def test_kit_group_is_the_one_of_the_arcs_own_pin(pin):
    group = liberty.parse(KIT_TWO_PINS).one("cell", "and2")
    arc = functions.Arc("and2", "X", pin, "combinational", "positive_unate", ())
    assert [timing.attributes["related_pin"] for timing in compare.kit_group(group, arc)] == [pin]


def test_compare_simulates_every_arc_but_the_disable_arc(cells, tmp_path, monkeypatch):
    cell = cells["cmos_tinv_x1"]
    monkeypatch.setattr(run, "run_all", lambda jobs, processes, report=print: jobs)
    monkeypatch.setattr(run, "arc_tables", lambda job, vdd: {"cell_rise": [[0.01]]})
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    found = compare.run_arcs([cell], corner, ROOT / "cells", tmp_path, os.environ["PDK_ROOT"],
                             lambda item, arc: ((0.05,), (0.01,)), 1)
    kinds = sorted(arc.kind for arc in functions.arcs(cell))
    assert "three_state_disable" in kinds
    assert sorted(arc.kind for arc in found) == [kind for kind in kinds if kind != "three_state_disable"]


def test_compare_without_an_extracted_netlist_fails(cells, tmp_path):
    corner = run.corners(ROOT / "signoff" / "shwind.limits.toml")[0]
    with pytest.raises(compare.CharacteriseError, match="no extracted netlist .*cmos_tinv_x1.spice"):
        compare.run_arcs([cells["cmos_tinv_x1"]], corner, tmp_path, tmp_path, os.environ["PDK_ROOT"],
                         lambda item, arc: ((0.05,), (0.01,)), 1)
