import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from shwind import netlist, place, rules
from shwind.generate import generate
from shwind.solve import Budget, SolveError

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "tiny_inverter.spice"


def test_too_few_columns_names_the_cell():
    table = rules.table()
    cell = netlist.read_cell(Path(__file__).parents[1] / "cells" / "cmos_nor2_x1.spice")
    fingers = place.fold(cell, table)
    assert len(place.place(cell, fingers, Budget(10_000_000)).rows["n"]) == 2
    with pytest.raises(SolveError, match="cmos_nor2_x1"):
        place.place(cell, fingers, Budget(10_000_000), columns=1)


def test_exhausted_rlimit_is_an_error():
    with pytest.raises(SolveError, match="tiny_inverter.*rlimit"):
        generate(INVERTER, rules.table(), rlimit=50)


def layers(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        texts = sorted(str(shape.text) for shape in top.shapes(index).each() if shape.is_text())
        result[info.layer, info.datatype] = (region, texts)
    return result


def test_same_cell_twice_gives_the_same_layout(tmp_path):
    outputs = []
    for hash_seed in ("0", "1"):
        out = tmp_path / hash_seed
        subprocess.run([sys.executable, "-m", "shwind.cli", "cells", "tiny_inverter",
                        "--schematics", str(CASES), "--out", str(out)],
                       check=True, env={**os.environ, "PYTHONHASHSEED": hash_seed})
        outputs.append(layers(out / "gds" / "tiny_inverter.gds"))
    first, second = outputs
    assert first.keys() == second.keys()
    for key in first:
        assert (first[key][0] ^ second[key][0]).is_empty(), key
        assert first[key][1] == second[key][1], key
