import json
import os
import shutil

import pytest

from shwind.layout import rules
from shwind.layout.rules import KitError, RuleTable

KIT = "ihp-sg13g2"


def fake_kit(tmp_path, values):
    folder = tmp_path / KIT / os.path.dirname(rules.RULE_VALUES)
    folder.mkdir(parents=True)
    (tmp_path / KIT / rules.RULE_VALUES).write_text(values)
    return tmp_path


def real_values():
    return json.loads((rules.table().root / rules.RULE_VALUES).read_text())


def test_derived_values_of_the_kit():
    table = rules.table()
    assert table.track_pitch == 420
    assert table.site_width == 480
    assert table.row_height == 3780
    assert table.rail_width == 440


def test_nokit_stops():
    with pytest.raises(KitError, match="nokit"):
        RuleTable("nokit")


def test_missing_rule_file_stops(tmp_path):
    (tmp_path / KIT).mkdir()
    with pytest.raises(KitError, match="missing"):
        RuleTable(KIT, pdk_root=tmp_path)


def test_garbled_rule_file_stops(tmp_path):
    root = fake_kit(tmp_path, '{"drc_rules": {"grid": 0.005, "M1_a": ')
    with pytest.raises(KitError, match="cannot read"):
        RuleTable(KIT, pdk_root=root)


def test_garbled_value_stops(tmp_path):
    values = real_values()
    values["drc_rules"]["M1_a"] = "wide"
    root = fake_kit(tmp_path, json.dumps(values))
    with pytest.raises(KitError, match="M1.a"):
        RuleTable(KIT, pdk_root=root).rule("M1.a")


def test_value_off_grid_stops(tmp_path):
    values = real_values()
    values["drc_rules"]["M1_a"] = 0.161
    root = fake_kit(tmp_path, json.dumps(values))
    with pytest.raises(KitError, match="grid"):
        RuleTable(KIT, pdk_root=root).rule("M1.a")


def test_unknown_rule_stops():
    with pytest.raises(KitError, match="unknown rule"):
        rules.table().rule("M1.zz")


def test_error_is_one_line(tmp_path):
    with pytest.raises(KitError) as caught:
        RuleTable("nokit")
    assert "\n" not in str(caught.value)


def test_template_without_boundary_stops(tmp_path):
    import klayout.db as kdb

    real = rules.table()
    for relative in (rules.RULE_VALUES, rules.LAYER_MAP, rules.TECH_LEF, rules.CELL_LEF):
        target = tmp_path / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real.root / relative, target)

    # The kit's template cell, less its prBoundary
    layout = kdb.Layout()
    layout.read(str(real.root / rules.CELL_GDS))
    source = layout.cell(rules.TEMPLATE_CELL)
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    cell = copy.create_cell(rules.TEMPLATE_CELL)
    cell.copy_tree(source)
    boundary = copy.find_layer(*real.layer("prBoundary.boundary"))
    if boundary is not None:
        cell.shapes(boundary).clear()
    target = tmp_path / KIT / rules.CELL_GDS
    target.parent.mkdir(parents=True, exist_ok=True)
    copy.write(str(target))

    table = RuleTable(KIT, pdk_root=tmp_path)
    with pytest.raises(KitError, match="prBoundary") as caught:
        table.nwell
    assert "\n" not in str(caught.value)


def test_drawn_sizes_come_from_the_rules():
    table = rules.table()
    assert table.contact_reach == table.rule("Cnt.a") // 2 + table.rule("Cnt.c")
    assert table.contact_cap == table.rule("Cnt.a") // 2 + table.rule("M1.c1")
    assert table.head_half == table.rule("Cnt.a") // 2 + table.rule("Cnt.d")
    assert table.channel + table.contact_reach == table.half_pitch
    assert table.gate_length == 130


@pytest.mark.parametrize("side", ["n", "p"])
@pytest.mark.parametrize("past, refused", [(0, False), (1, True)])
def test_gate_heads_against_one_band_at_and_past_gat_d(side, past, refused):
    """Either band alone coming closer than Gat.d to the gate contact heads stops the template."""
    table = RuleTable(KIT)
    k, n_band, p_band = table._split
    low, high = table.middle_tracks
    head, least, step = table.head_half, table.rule("Gat.d"), table.grid
    if side == "n":
        n_band = rules.Span(n_band.lo, low - head - least + past * step)
    else:
        p_band = rules.Span(high + head + least - past * step, p_band.hi)
    table.__dict__["_split"] = (k, n_band, p_band)
    if refused:
        with pytest.raises(KitError, match="too close to the diffusion"):
            table.check_row()
    else:
        assert table.check_row()


# LANDING SITES: a position whose wire would come closer than M1.b to the Via1 pad must stay clear

class _Frame:
    def __init__(self, xs, width):
        self.xs, self.width, self.positions = xs, width, len(xs)

    def x(self, i):
        return self.xs[i]


def test_landing_site_clearance_at_and_one_step_inside_m1_b():
    from shwind.layout.frame import landing_sites
    table = rules.table()
    # worked from the rule values: pad half width 145, M1.b 180 and half a wire 80 give 405 nm from the
    # Metal2 track at 960
    reach = table.via_pad[0] // 2 + table.rule("M1.b") + table.half_wire
    assert reach == 405
    sites = landing_sites(table, _Frame([960 - reach, 960 - reach + table.grid, 960], 1920))
    assert [(site.x, site.nearest, site.clear) for site in sites] == [(480, 0, (0, 1)), (960, 2, (1, 2))]


# TRACKS: a contact on a track keeps M1.b from each rail

@pytest.mark.parametrize("rail", ["VSS", "VDD"])
@pytest.mark.parametrize("past, usable", [(0, True), (1, False)])
def test_track_contact_keeps_m1_b_from_each_rail_at_and_one_step_past(rail, past, usable):
    table = RuleTable(KIT)
    # worked from the rule values: half the rail 220, M1.b 180 and the contact cap 130 give 530 nm
    assert (table.rail_width // 2, table.rule("M1.b"), table.contact_cap) == (220, 180, 130)
    y = 530 - past * table.grid if rail == "VSS" else table.row_height - 530 + past * table.grid
    table.__dict__["router_grid"] = {**table.router_grid, "y_offset": y}
    assert (y in table.tracks) == usable
