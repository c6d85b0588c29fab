import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shwind import benchmark, rules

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
    found = benchmark.rows(ran)
    assert sorted((row[0], row[1]) for row in found) == [("tiny_inverter", "cpsat"), ("tiny_inverter", "z3")]
    missed = benchmark.misses(ran)
    assert [(row[0], row[1]) for row in missed] == [("unfoldable", "cpsat"), ("unfoldable", "z3")]
    assert all("unfoldable" in row[3] and "\n" not in row[3] for row in missed)


def test_misses_are_tabulated(ran):
    text = benchmark.table(benchmark.rows(ran), [], benchmark.misses(ran))
    assert text.count("   * - unfoldable") == 2 and "     - error" in text


def test_no_schematics_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no schematics"):
        benchmark.schematics(tmp_path, "no_drafts_here_*.spice")


def test_a_cell_with_no_kit_partner_is_refused(tmp_path):
    (tmp_path / "z3" / "cells").mkdir(parents=True)
    (tmp_path / "z3" / "cells" / "lonely.json").write_text(json.dumps({"cell": "lonely", "solver": "z3",
                                                                       "area_um2": 1.0}))
    with pytest.raises(SystemExit, match="no kit cell named beside lonely"):
        benchmark.areas(tmp_path, rules.table())


@pytest.mark.parametrize("first, second", [("z3", "cpsat"), ("cpsat", "z3")])
def test_area_is_the_z3_cell_where_both_drew_it(tmp_path, first, second):
    for backend, area in ((first, 7.0), (second, 9.0)):
        (tmp_path / backend / "cells").mkdir(parents=True)
        (tmp_path / backend / "cells" / "cmos_nor2_x1.json").write_text(
            json.dumps({"cell": "cmos_nor2_x1", "solver": backend, "area_um2": area}))
    (row,) = benchmark.areas(tmp_path, rules.table())
    expected = 7.0 if first == "z3" else 9.0
    assert row[:3] == ("cmos_nor2_x1", "z3", f"{expected:.2f}")


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "z3" / "cells").mkdir(parents=True)
    (tmp_path / "z3" / "cells" / "cmos_nor2_x1.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        benchmark.areas(tmp_path, rules.table())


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
