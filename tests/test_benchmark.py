import json
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shwind.layout import benchmark, rules

CASES = Path(__file__).parent / "cases"

# a device too wide for one N finger and too narrow for two, which no back end can draw
UNFOLDABLE = """.subckt unfoldable A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.58u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends
"""


@pytest.fixture(scope="module")
def ran(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    shutil.copy(CASES / "tiny_inverter.spice", folder)
    (folder / "unfoldable.spice").write_text(UNFOLDABLE)
    out = tmp_path_factory.mktemp("benchmark")
    benchmark.run(out, benchmark.schematics(folder, "no_drafts_here_*.spice"), jobs=2)
    return out


def test_a_cell_that_does_not_generate_is_a_miss_and_the_others_go_on(ran):
    found = benchmark.rows(benchmark.drafted(ran))
    assert sorted((row[0], row[1]) for row in found) == [("tiny_inverter", "cpsat"), ("tiny_inverter", "z3")]
    missed = benchmark.misses(benchmark.drafted(ran))
    assert [(row[0], row[1]) for row in missed] == [("unfoldable", "cpsat"), ("unfoldable", "z3")]
    assert all("unfoldable" in row[3] and "\n" not in row[3] for row in missed)


def test_misses_are_tabulated(ran):
    text = benchmark.table(benchmark.rows(benchmark.drafted(ran)), [], benchmark.misses(benchmark.drafted(ran)))
    assert text.count("   * - unfoldable") == 2 and "     - error" in text


def test_no_schematics_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no schematics"):
        benchmark.schematics(tmp_path, "no_drafts_here_*.spice")


def test_a_cell_with_no_kit_partner_is_refused(tmp_path):
    (tmp_path / "z3" / "cells").mkdir(parents=True)
    (tmp_path / "z3" / "cells" / "lonely.json").write_text(json.dumps({"cell": "lonely", "solver": "z3",
                                                                       "area_um2": 1.0}))
    with pytest.raises(SystemExit, match="no kit cell named beside lonely"):
        benchmark.areas(benchmark.drafted(tmp_path), rules.table())


@pytest.mark.parametrize("first, second", [("z3", "cpsat"), ("cpsat", "z3")])
def test_area_is_the_z3_cell_where_both_drew_it(tmp_path, first, second):
    for backend, area in ((first, 7.0), (second, 9.0)):
        (tmp_path / backend / "cells").mkdir(parents=True)
        (tmp_path / backend / "cells" / "cmos_nor2_x1.json").write_text(
            json.dumps({"cell": "cmos_nor2_x1", "solver": backend, "area_um2": area}))
    (row,) = benchmark.areas(benchmark.drafted(tmp_path), rules.table())
    expected = 7.0 if first == "z3" else 9.0
    assert row[:3] == ("cmos_nor2_x1", "z3", f"{expected:.2f}")


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "z3" / "cells").mkdir(parents=True)
    (tmp_path / "z3" / "cells" / "cmos_nor2_x1.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        benchmark.areas(benchmark.drafted(tmp_path), rules.table())


def test_cpu_of_a_command_is_its_own():
    """A command that sleeps while another burns CPU beside it is charged its own CPU only."""
    burn = [sys.executable, "-c", "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass"]
    rest = [sys.executable, "-c", "import time; time.sleep(2.5)"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        sleeping = pool.submit(benchmark.timed, rest)
        burning = pool.submit(benchmark.timed, burn)
        assert burning.result()[3] >= 0.9
        assert sleeping.result()[3] < 0.5


def test_exit_code_and_error_of_a_failing_command():
    code, printed, errors, cpu = benchmark.timed([sys.executable, "-c", "import sys; sys.exit('broken')"])
    assert (code, printed, errors.strip()) == (1, "", "broken")


# THE LIBRARY RUN: `make cells`'s own command, held to two cores

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    shutil.copy(CASES / "tiny_inverter.spice", folder)
    (folder / "unfoldable.spice").write_text(UNFOLDABLE)
    out = tmp_path_factory.mktemp("run") / "library"
    return out, benchmark.library(out, folder, jobs=2)


def test_library_run_is_timed_and_its_misses_name_cell_and_back_end(library):
    out, record = library
    assert record["exit"] == 1 and record["cores"] == sorted(os.sched_getaffinity(0))[:2]
    assert record["wall_seconds"] > 0
    assert "--solver both --jobs 2" in record["command"]
    assert [row[0] for row in benchmark.rows(benchmark.built(out))] == ["tiny_inverter", "tiny_inverter"]
    missed = benchmark.misses([out])
    assert [(row[0], row[1]) for row in missed] == [("unfoldable", "cpsat"), ("unfoldable", "z3")]
    assert all(row[3].startswith(f"shwind: {row[1]}: unfoldable: ") for row in missed)


def test_library_run_refuses_cores_that_are_not_there(tmp_path):
    with pytest.raises(SystemExit, match="not 2 cores available"):
        benchmark.library(tmp_path / "library", CASES, cores=(min(os.sched_getaffinity(0)), 100_000))


# GROWTH: steps and CPU against size, misses included

def summary(cell, solver, cpu, proven=True):
    return {"cell": cell, "solver": solver, "routing_proven_least": proven, "unproven_models": [],
            "steps": 10.0, "step_unit": "rlimit steps", "cpu_seconds": cpu}


@pytest.mark.parametrize("order", [("big", "small"), ("small", "big")])
def test_growth_is_ordered_by_devices_whatever_the_order_read(tmp_path, order):
    (tmp_path / "cells").mkdir()
    for name in order:
        (tmp_path / "cells" / f"{name}.json").write_text(json.dumps(summary(name, "z3", 2.0 if name == "big" else 1.0)))
    size = {"big": (30, 40), "small": (2, 2), "lost": (26, 26)}
    found = benchmark.growth([tmp_path], [("lost", "cpsat", "", "shwind: cpsat: lost: undecided")], size)
    assert [(row[0], row[2], row[4]) for row in found] == [("small", 2, "least"), ("lost", 26, "miss"),
                                                           ("big", 30, "least")]
    assert found[1][6] is None


def test_unproven_cell_is_not_called_least(tmp_path):
    (tmp_path / "cells").mkdir()
    data = summary("late", "cpsat", 3.0)
    data["unproven_models"] = ["routing"]
    (tmp_path / "cells" / "late.json").write_text(json.dumps(data))
    (row,) = benchmark.growth([tmp_path], [], {"late": (4, 4)})
    assert row[4] == "not proven least"


def test_plot_is_a_png(tmp_path):
    rows = [("a", "z3", 2, 2, "least", "1", 1.0), ("b", "cpsat", 26, 26, "miss", "", 120.0),
            ("c", "cpsat", 8, 9, "least", "1", None)]
    benchmark.plot(rows, tmp_path / "growth.png")
    assert (tmp_path / "growth.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sizes_of_a_garbled_schematic_fail(tmp_path):
    (tmp_path / "garbled.spice").write_text(".subckt garbled A Y VDD VSS\nXN0 Y A VSS sg13_lv_nmos\n")
    with pytest.raises(Exception, match="garbled"):
        benchmark.sizes([("garbled", tmp_path)], rules.table())


# KIT AREAS AND THE PLOT

class _Kit:
    _cell_lef = """MACRO sg13g2_wide
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_wide
MACRO sg13g2_narrow
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END sg13g2_narrow
"""


def test_kit_area_is_width_by_height_of_each_macro():
    found = benchmark.kit_areas(_Kit())
    assert sorted(found) == ["sg13g2_narrow", "sg13g2_wide"]
    assert found["sg13g2_wide"] == pytest.approx(2.4 * 3.78)
    assert found["sg13g2_narrow"] == pytest.approx(0.48 * 3.78)


def test_plot_draws_a_miss_open_and_a_generated_cell_filled(tmp_path, monkeypatch):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    close, figures = pyplot.close, []
    monkeypatch.setattr(pyplot, "close", figures.append)
    rows = [("a", "z3", 2, 2, "least", "1", 1.0), ("b", "cpsat", 26, 26, "miss", "", 120.0),
            ("c", "z3", 8, 9, "miss", "", 30.0), ("d", "cpsat", 4, 4, "not proven least", "1", 3.0)]
    benchmark.plot(rows, tmp_path / "growth.png")
    (figure,) = figures
    try:
        found = {markers.get_label(): (markers.get_offsets().tolist(), len(markers.get_facecolors()))
                 for markers in figure.axes[0].collections}
    finally:
        close(figure)
    assert {label: points for label, (points, _) in found.items()} == {
        "z3, generated": [[2, 1.0]], "z3, miss": [[9, 30.0]],
        "cpsat, generated": [[4, 3.0]], "cpsat, miss": [[26, 120.0]]}
    assert found["z3, generated"][1] == 1 and found["z3, miss"][1] == 0
