"""The kit-cell windmill bench (shwind/bench/windmill.py)."""

from pathlib import Path

import pytest

from shwind.bench import windmill
from shwind.bench.windmill import WindmillError
from shwind.characterise.run import Corner

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = {"ratio_error_pct": (None, 0.5), "duty_min_pct": (20, None), "duty_max_pct": (None, 27), "gap_ps": (0, None)}
GOOD = {"ratio_error_pct": 0.0, "duty_min_pct": 21.0, "duty_max_pct": 22.0, "gap_ps": 5.0}


def test_limits_come_from_the_specification():
    assert windmill.limits(ROOT / "signoff" / "shwind.limits.toml") == BOUNDS


def test_limits_missing_a_figure_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "r"\nfigure = "divider_cmos.ratio_error_pct"\nmax = 0.5\n')
    with pytest.raises(WindmillError):
        windmill.limits(path)


def test_holds_just_inside_and_just_past_each_bound():
    assert windmill.holds(GOOD, BOUNDS)
    assert windmill.holds({**GOOD, "duty_min_pct": 20.0, "gap_ps": 0.0, "ratio_error_pct": 0.5}, BOUNDS)
    assert not windmill.holds({**GOOD, "duty_min_pct": 19.99}, BOUNDS)
    assert not windmill.holds({**GOOD, "gap_ps": -0.01}, BOUNDS)
    assert not windmill.holds({**GOOD, "ratio_error_pct": 0.51}, BOUNDS)
    assert not windmill.holds({**GOOD, "duty_max_pct": 27.01}, BOUNDS)


def test_a_figure_left_out_fails_its_row():
    assert not windmill.holds({"ratio_error_pct": 0.0}, BOUNDS)
    assert not windmill.holds({"error": "Q0 has not fired"}, BOUNDS)


def test_highest_rate_in_either_order_with_its_holes():
    results = [(1.0e9, True), (1.1e9, False), (1.2e9, True), (1.3e9, False)]
    assert windmill.highest(results) == (1.2e9, [1.1e9])
    assert windmill.highest(list(reversed(results))) == (1.2e9, [1.1e9])
    assert windmill.highest([(1.0e9, False)]) == (None, [])


def test_reset_enters_the_lead_on_e_and_the_others_on_en():
    ports = {"sg13g2_nor2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_nor3_1": ["Y", "A", "B", "C", "VDD", "VSS"],
             "sg13g2_nor2_2": ["Y", "A", "B", "VDD", "VSS"]}
    lines = windmill.instances(ports)
    assert "xe0 e0 q3 en0 rst vdd vss sg13g2_nor3_1" in lines
    assert "xen1 en1 q2 e1 rst vdd vss sg13g2_nor3_1" in lines
    assert "xe1 e1 q0 en1 vdd vss sg13g2_nor2_1" in lines
    assert "xq0 q0 lomi e0 vdd vss sg13g2_nor2_2" in lines and "xq1 q1 lopi e1 vdd vss sg13g2_nor2_2" in lines


def test_a_missing_netlist_fails(tmp_path):
    corner = Corner("typ", "tt", 1.2, 25.0)
    with pytest.raises(WindmillError):
        windmill.deck(corner, 2e9, {cell: tmp_path / f"{cell}.spice" for cell in windmill.KIT.values()}, "models")


def test_startup_cases_are_the_plans_twenty_four():
    cases = windmill.startup_cases(2e9)
    assert len(cases) == 24 and all(case["reset"] for case in cases)
    assert {tuple(case["state"]) for case in cases[:16]} == {(a, b, c, d) for a in (0, 1) for b in (0, 1)
                                                            for c in (0, 1) for d in (0, 1)}
    releases = sorted(case["release"] for case in cases[16:])
    assert len(set(releases)) == 8 and releases[-1] - releases[0] == pytest.approx(7 / 8 / 2e9)
