"""The sizing study's arithmetic, schematics and measurements (shwind/bench/sizing.py)."""

from pathlib import Path

import numpy
import pytest

from shwind.bench import sizing
from shwind.bench.sizing import SizingError
from shwind.characterise import measure, run
from shwind.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# KNEE

def test_knee_just_inside_and_just_past_the_rule():
    # 4 -> 8 buys 4.9% (a knee at 4), or 5.1% (no knee yet)
    assert sizing.knee([(1, 100.0), (2, 60.0), (4, 40.0), (8, 40.0 * (1 - 0.049))]) == 4
    assert sizing.knee([(1, 100.0), (2, 60.0), (4, 40.0), (8, 40.0 * (1 - 0.051))]) is None


def test_knee_takes_the_first_flat_step_in_either_order():
    points = [(1, 100.0), (2, 97.0), (4, 60.0), (8, 59.0)]
    assert sizing.knee(points) == 1
    assert sizing.knee(list(reversed(points))) == 1


@pytest.mark.parametrize("points", [
    [(1, 100.0)],                                   # one point is no sweep
    [(1, 100.0), (2, None)],                        # a missing point
    [(1, 100.0), (2, float("nan"))],                # a garbled point
    [(1, 100.0), (2, -3.0)],
    [(1, 100.0), (1, 90.0)],                        # a step twice
    [(1, 100.0), ("2", 90.0)],
])
def test_knee_refuses_a_bad_sweep(points):
    with pytest.raises(SizingError):
        sizing.knee(points)


def test_cell_knee_is_the_greatest_over_its_curves_in_either_order():
    early = [(1, 100.0), (2, 98.0), (4, 97.0)]
    late = [(1, 100.0), (2, 50.0), (4, 49.0)]
    assert sizing.cell_knee({"rise": early, "fall": late}) == 2
    assert sizing.cell_knee({"fall": late, "rise": early}) == 2
    assert sizing.cell_knee({"rise": early, "fall": [(1, 100.0), (2, 50.0), (4, 25.0)]}) is None


# BALANCE

def test_balance_finds_the_crossing_and_the_best_point():
    points = [(1.0, 100.0, 80.0), (1.2, 93.0, 90.0), (1.4, 93.0, 100.0)]
    found = sizing.balance(points)
    assert found["width"] == 1.2
    assert found["crossing"] == pytest.approx(1.2 + 0.2 * 3 / 10)
    assert found["within"]
    # the same points in the other order
    assert sizing.balance(list(reversed(points))) == found


def test_balance_agreement_just_inside_and_just_past_five_percent():
    assert sizing.balance([(1.0, 104.9, 100.0), (2.0, 130.0, 100.0)])["within"]
    assert not sizing.balance([(1.0, 105.1, 100.0), (2.0, 130.0, 100.0)])["within"]
    # fall slower than rise counts the same
    assert not sizing.balance([(1.0, 100.0, 105.1), (2.0, 100.0, 130.0)])["within"]
    assert sizing.balance([(1.0, 100.0, 104.9), (2.0, 100.0, 130.0)])["within"]


def test_balance_with_no_crossing_says_so():
    assert sizing.balance([(1.0, 120.0, 100.0), (2.0, 110.0, 100.0)])["crossing"] is None


@pytest.mark.parametrize("points", [
    [(1.0, 100.0, 90.0)],
    [(1.0, 100.0, 90.0), (1.0, 95.0, 95.0)],
    [(1.0, 100.0, 90.0), (1.2, None, 95.0)],
    [(1.0, 100.0, 90.0), (1.2, 95.0, float("inf"))],
])
def test_balance_refuses_a_bad_sweep(points):
    with pytest.raises(SizingError):
        sizing.balance(points)


# HAND RATIO, DUTY, SECOND CHECK

def test_hand_ratio_is_twice_the_current_ratio_and_tells_a_factor_of_two():
    assert sizing.hand_ratio(500e-6, 250e-6) == pytest.approx(4.0)
    assert sizing.hand_ratio(250e-6, 500e-6) == pytest.approx(1.0)
    # a simulated 3.7 against a hand 3.8 agrees; against half of it, it does not
    assert 1 / sizing.HAND_FACTOR <= 3.7 / 3.8 <= sizing.HAND_FACTOR
    assert not 1 / sizing.HAND_FACTOR <= 3.7 / 1.9 <= sizing.HAND_FACTOR
    with pytest.raises(SizingError):
        sizing.hand_ratio(0.0, 1e-4)


def test_duty_from_the_gap_by_hand():
    # 25% less 10 ps over twice a 333 ps period: 25 - 1.5 = 23.5%
    assert sizing.gap_duty(10e-12, 3e9) == pytest.approx(23.5)
    assert sizing.gap_duty(-10e-12, 3e9) == pytest.approx(26.5)


def test_second_check_just_inside_and_past_its_share():
    table = {"rise": 100e-12, "fall": 50e-12}
    found = sizing.second_check({"rise": 104.9e-12, "fall": 47.6e-12}, table)
    assert found["rise"]["agrees"] and found["fall"]["agrees"]
    found = sizing.second_check({"rise": 105.1e-12, "fall": 50e-12}, table)
    assert not found["rise"]["agrees"]
    # rise and fall swapped is caught
    found = sizing.second_check({"rise": 50e-12, "fall": 100e-12}, table)
    assert not found["rise"]["agrees"] and not found["fall"]["agrees"]
    with pytest.raises(SizingError):
        sizing.second_check({"rise": 100e-12}, table)


def test_liberty_edges_reads_our_nor2(tmp_path):
    found = sizing.liberty_edges(ROOT / "lib" / "shwind_typ_1p20V_25C.lib", "cmos_nor2_x1", "Y", "A", 40e-12, 10e-15)
    assert 20e-12 < found["fall"] < 400e-12 and 20e-12 < found["rise"] < 400e-12
    with pytest.raises(Exception):
        sizing.liberty_edges(tmp_path / "none.lib", "cmos_nor2_x1", "Y", "A", 40e-12, 10e-15)


# SCHEMATICS

def test_study_cells_scale_the_library_sizes():
    cells = sizing.study_cells(ROOT / "cells")
    x1 = {d.name: d for d in sizing.devices(ROOT / "cells" / "cmos_nor2_x1.spice")}
    f4 = cells["sz_nor2_f4"][0]
    assert f"w={4 * x1['XN0'].width_um:.2f}u" in f4 and f"w={4 * x1['XP0'].width_um:.2f}u" in f4
    s2 = cells["sz_tinv_s2"][0]
    assert s2.count("ENB EN VSS") == 2 and "mn0" in s2 and "mn1" in s2 and "Z A mn1" in s2
    assert {cells[name][1] for name in cells} == {"ratio_x1", "ratio_x4", "scaling_nor2", "scaling_tinv", "gap"}


def test_study_cells_match_their_signoff_configuration():
    import tomllib
    listed = tomllib.loads((ROOT / "signoff" / "sizing.toml").read_text())["library"]["cells"]
    assert sorted(listed) == sorted(sizing.study_cells(ROOT / "cells"))


def test_devices_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.35u\n.ends\n")
    with pytest.raises(SizingError):
        sizing.devices(path)
    with pytest.raises(SizingError):
        sizing.devices(tmp_path / "missing.spice")


# MEASUREMENTS ON WAVEFORMS WRITTEN HERE

def _ramp(time, start, length, low, high):
    return numpy.clip(low + (high - low) * (time - start) / length, min(low, high), max(low, high))


def test_fo4_figures_by_hand():
    time = numpy.linspace(0, 2e-9, 20001)
    # a falls at 0.2 ns (50% at 0.25 ns) and rises at 1.2 ns (50% at 1.25 ns); y answers 30 ps and 20 ps later
    a = numpy.where(time < 1e-9, _ramp(time, 0.2e-9, 0.1e-9, 1.2, 0.0), _ramp(time, 1.2e-9, 0.1e-9, 0.0, 1.2))
    y = numpy.where(time < 1e-9, _ramp(time, 0.23e-9, 0.1e-9, 0.0, 1.2), _ramp(time, 1.22e-9, 0.1e-9, 1.2, 0.0))
    waves = measure.Waveforms(time, {"a": a, "y": y})
    found = sizing.fo4_figures(waves, 1.2, {"rise": (0, 1e-9), "fall": (1e-9, 2e-9)})
    assert found["rise"] == pytest.approx(30e-12, abs=0.2e-12)
    assert found["fall"] == pytest.approx(20e-12, abs=0.2e-12)


def test_gap_figures_by_hand_and_sign():
    time = numpy.linspace(0, 1e-9, 10001)
    # QB falls through 0.45 V at 0.5 ns; QA rises through it 4 ps later: a gap of +4 ps
    qb = _ramp(time, 0.5e-9 - 0.625 * 40e-12, 40e-12, 1.2, 0.0)
    qa = _ramp(time, 0.504e-9 - 0.375 * 40e-12, 40e-12, 0.0, 1.2)
    waves = measure.Waveforms(time, {"lop": qa, "qa": qa, "qb": qb})
    found = sizing.gap_figures(waves, 1.2, {"edge": (0.3e-9, 0.8e-9), "rate": 3e9})
    assert found["gap_045"] == pytest.approx(4e-12, abs=0.2e-12)
    # the phases overlap when QA leads: the gap is negative
    waves = measure.Waveforms(time, {"lop": qa, "qa": _ramp(time, 0.46e-9, 40e-12, 0.0, 1.2), "qb": qb})
    assert sizing.gap_figures(waves, 1.2, {"edge": (0.3e-9, 0.8e-9), "rate": 3e9})["gap_045"] < 0


def test_a_missing_or_truncated_waveform_fails(tmp_path):
    bench = sizing.Bench("edges", "edges", "sz_nor2_f1", run.Corner("typ", "tt", 1.2, 25.0), "", ("in", "y"),
                         {"rise": (0, 1e-9), "fall": (1e-9, 2e-9)})
    with pytest.raises(MeasureError):
        sizing.read(bench, tmp_path)
    (tmp_path / sizing.WAVE).write_text("0 0 0 0\n1e-9 1.2 1e-9\n")
    with pytest.raises(MeasureError):
        sizing.read(bench, tmp_path)


def test_results_refuse_a_missing_bench():
    with pytest.raises(SizingError):
        sizing.results({}, {}, ROOT / "cells")


# PHASE GAP CHOICE

def _row(cell, wp, typ_gap_ps, slow_gap_ps, duty=22.0):
    row = {"cell": cell, "wp": wp}
    for corner, gap in ((sizing.TYPICAL, typ_gap_ps), (sizing.SLOW, slow_gap_ps)):
        data = {"gap_045": gap * 1e-12, "gap_mid": 10e-12, "duty_pct": duty}
        row[corner] = {**data, "meets": sizing.gap_meets(data)}
    row["meets"] = all(row[corner]["meets"] for corner in (sizing.TYPICAL, sizing.SLOW))
    return row


def test_gap_limit_just_inside_and_just_past():
    assert sizing.gap_meets({"gap_045": 3.0e-12, "duty_pct": 22.0})
    assert not sizing.gap_meets({"gap_045": 2.9e-12, "duty_pct": 22.0})
    assert not sizing.gap_meets({"gap_045": 5e-12, "duty_pct": 20.0})
    assert sizing.gap_meets({"gap_045": 5e-12, "duty_pct": 20.1})


def test_strongest_meeting_pull_up_in_either_order():
    rows = [_row("a", 2.38, 1.6, 8.0), _row("b", 2.24, 3.7, 11.6), _row("c", 2.10, 5.9, 15.5)]
    assert sizing.strongest_meeting(rows) == 2.24
    assert sizing.strongest_meeting(list(reversed(rows))) == 2.24
    # the slow corner alone can fail a width
    assert sizing.strongest_meeting([_row("a", 2.38, 8.0, 1.0), _row("b", 2.10, 5.0, 9.0)]) == 2.10
    assert sizing.strongest_meeting([_row("a", 2.38, 1.0, 8.0), {"cell": "x", "wp": 2.0, "not_generated": "e"}]) is None


def test_output_pull_up_is_found_in_the_unit():
    unit = sizing.devices(ROOT / "cells" / "cmos_wmunit_x1.spice")
    found = sizing.output_pull_up(unit)
    assert {d.gate for d in found} == {"LO", "E"}
    text = sizing.unit_variant("u", unit, 2.10, "test")
    assert text.count("w=2.10u") == 2
    with pytest.raises(SizingError):
        sizing.output_pull_up([d for d in unit if "Q" not in (d.drain, d.source)])


def test_failures_name_each_broken_finding():
    found = {"ratio": {"ratio_x1": {"within": True}, "ratio_x4": {"within": False}},
             "hand": {"agrees": False, "ratio": 3.8},
             "second": {"rise": {"agrees": True, "share": 0.01}, "fall": {"agrees": False, "share": 0.2}}}
    failed = sizing.failures(found)
    assert len(failed) == 3 and any("ratio_x4" in line for line in failed) and any("fall" in line for line in failed)
    found = {"ratio": {"ratio_x1": {"within": True}}, "hand": {"agrees": True, "ratio": 3.8}}
    assert sizing.failures(found) == []
