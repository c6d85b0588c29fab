import re

import klayout.db as kdb
import pytest

from shwind.layout import rules
from shwind.layout.lef import LefError, write_lef

WIDTH, HEIGHT, RAIL = 1920, 3780, 220
PIN_A = kdb.Box(400, 1500, 700, 1850)
STRAP = kdb.Box(1200, 1000, 1400, 2500)


@pytest.fixture(scope="module")
def kit():
    return rules.table()


def make_gds(path, kit, skip=(), labels=(("A", 550, 1650),), rails_pinned=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    layer = {name: layout.layer(*kit.layer(name)) for name in ("Metal1.drawing", "Metal1.pin", "Metal1.text", "prBoundary.boundary")}

    # RAILS, PIN AND STRAP
    metal = [kdb.Box(0, -RAIL, WIDTH, RAIL), kdb.Box(0, HEIGHT - RAIL, WIDTH, HEIGHT + RAIL), PIN_A, STRAP]
    shapes = {
        "Metal1.drawing": metal,
        "Metal1.pin": [PIN_A] + (metal[:2] if rails_pinned else []),
        "prBoundary.boundary": [kdb.Box(0, 0, WIDTH, HEIGHT)],
    }
    for name, boxes in shapes.items():
        if name not in skip:
            for box in boxes:
                cell.shapes(layer[name]).insert(box)
    for net, x, y in labels:
        cell.shapes(layer["Metal1.text"]).insert(kdb.Text(net, kdb.Trans(x, y)))

    layout.write(str(path))
    return path


def rects(block):
    return [tuple(float(v) for v in line.split()[1:5]) for line in block.splitlines() if line.strip().startswith("RECT")]


def test_good_cell(tmp_path, kit):
    out = tmp_path / "cell.lef"
    text = write_lef(make_gds(tmp_path / "cell.gds", kit), "cell", out, kit, {"A": "INPUT"})
    assert out.read_text() == text
    assert "SIZE 1.920 BY 3.780 ;" in text
    assert "SITE CoreSite ;" in text

    pin = re.search(r"PIN A\n(.*?)END A\n", text, re.S).group(1)
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin
    assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal1"]
    assert rects(pin) == [(0.4, 1.5, 0.7, 1.85)]

    obstruction = re.search(r"  OBS\n(.*?)  END\n", text, re.S).group(1)
    found = rects(obstruction)
    assert (1.2, 1.0, 1.4, 2.5) in found
    assert not any(x1 < 0.7 and x2 > 0.4 and y1 < 1.85 and y2 > 1.5 for x1, y1, x2, y2 in found)


def test_supplies_are_power_and_ground_on_the_rails(tmp_path, kit):
    labels = (("A", 550, 1650), ("VDD", WIDTH // 2, HEIGHT), ("VSS", WIDTH // 2, 0))
    gds = make_gds(tmp_path / "cell.gds", kit, labels=labels, rails_pinned=True)
    text = write_lef(gds, "cell", tmp_path / "cell.lef", kit, {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"})
    for net, use, rail in (("VDD", "POWER", HEIGHT), ("VSS", "GROUND", 0)):
        pin = re.search(rf"PIN {net}\n(.*?)END {net}\n", text, re.S).group(1)
        assert f"USE {use} ;" in pin and "SHAPE ABUTMENT ;" in pin and "DIRECTION INOUT ;" in pin
        assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal1"]
        assert rects(pin) == [(0.0, (rail - RAIL) / 1000, WIDTH / 1000, (rail + RAIL) / 1000)]


def test_output_is_repeatable(tmp_path, kit):
    gds = make_gds(tmp_path / "cell.gds", kit)
    first = write_lef(gds, "cell", tmp_path / "one.lef", kit, {"A": "INPUT"})
    assert write_lef(gds, "cell", tmp_path / "two.lef", kit, {"A": "INPUT"}) == first


@pytest.mark.parametrize("case, skip, labels, directions, message", [
    ("no pin layer", ("Metal1.pin",), (("A", 550, 1650),), {"A": "INPUT"}, "Metal1.pin"),
    ("no boundary", ("prBoundary.boundary",), (("A", 550, 1650),), {"A": "INPUT"}, "prBoundary"),
    ("stray label", (), (("A", 550, 1650), ("Z", 1300, 1500)), {"A": "INPUT"}, "'Z'"),
    ("missing label", (), (("A", 550, 1650),), {"A": "INPUT", "B": "INPUT"}, "port B"),
    ("label off pin", (), (("A", 1300, 1500),), {"A": "INPUT"}, "no Metal1.pin"),
])
def test_bad_cell(tmp_path, kit, case, skip, labels, directions, message):
    gds = make_gds(tmp_path / "cell.gds", kit, skip=skip, labels=labels)
    with pytest.raises(LefError, match=message):
        write_lef(gds, "cell", tmp_path / "cell.lef", kit, directions)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.gds"]
