"""The divider measurements on waveforms written here (shwind/bench/divider.py)."""

import numpy
import pytest

from shwind.bench import divider
from shwind.bench.divider import DividerError
from shwind.characterise import measure
from shwind.characterise.measure import MeasureError

RATE = 2e9
T = 1 / RATE
VDD = 1.2
RAMP = 20e-12
STEP = 0.5e-12
DELAY = 30e-12


def _pulse_train(time, rises, width):
    values = numpy.zeros_like(time)
    for rise in rises:
        up = numpy.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = numpy.clip((time - rise - width) / RAMP + 0.5, 0, 1)
        values += VDD * (up - down)
    return values


def waves(widths=(0.5 * T,) * 4, order=(0, 1, 2, 3), shifts=(0.0,) * 4, periods=24, spacing=0.5 * T,
          together=False, dead=False):
    """Four phases, each high for its width from its mid crossing, rising every 2T; the phase in slot k
    of the order rises k half periods after Q0's slot."""
    time = numpy.arange(0, periods * T + STEP / 2, STEP)
    vectors = {"lop": VDD * (numpy.sin(2 * numpy.pi * RATE * time) > 0)}
    for slot, phase in enumerate(order):
        offset = (slot % 2) * T / 2 if together else slot * spacing
        rises = [DELAY + offset + shifts[phase] + m * 2 * T for m in range(periods // 2 + 1)]
        vectors[f"q{phase}"] = numpy.zeros_like(time) if dead else _pulse_train(time, rises, widths[phase])
    return measure.Waveforms(time, vectors, "test")


def test_a_correct_rotation():
    width = 0.5 * T - 20e-12
    found = divider.figures(waves(widths=(width,) * 4), VDD, RATE)
    assert found["ratio_error_pct"] == pytest.approx(0, abs=0.01)
    assert found["duty_min_pct"] == pytest.approx(100 * width / (2 * T), abs=0.01)
    assert found["duty_max_pct"] == pytest.approx(100 * width / (2 * T), abs=0.01)
    # 20 ps apart at VDD/2, and a quarter of the ramp less at 0.45 V on each side
    assert found["gap_ps"] == pytest.approx(20 - 2 * (0.6 - 0.45) / VDD * 20, abs=0.05)


def test_the_wrong_mode_leaves_duty_and_gap_out():
    # opposite phases together at 50% duty
    found = divider.figures(waves(widths=(T,) * 4, order=(0, 1, 2, 3), together=True), VDD, RATE)
    assert set(found) == {"ratio_error_pct"}


def test_a_rotation_in_the_wrong_order_leaves_duty_and_gap_out():
    found = divider.figures(waves(widths=(0.45 * T,) * 4, order=(0, 2, 1, 3)), VDD, RATE)
    assert set(found) == {"ratio_error_pct"}


def test_a_dead_divider_fails():
    with pytest.raises(DividerError, match="Q0 has not fired"):
        divider.figures(waves(dead=True), VDD, RATE)


def test_q0_firing_late_fails():
    with pytest.raises(DividerError):
        divider.figures(waves(widths=(0.45 * T,) * 4, shifts=(8 * T,) + (0.0,) * 3), VDD, RATE)


def test_duty_one_sample_short_of_the_limit_and_just_inside():
    limit = 0.20 * 2 * T
    short = divider.figures(waves(widths=(0.45 * T, limit - STEP, 0.45 * T, 0.45 * T)), VDD, RATE)
    inside = divider.figures(waves(widths=(0.45 * T, limit + STEP, 0.45 * T, 0.45 * T)), VDD, RATE)
    assert short["duty_min_pct"] < 20 <= inside["duty_min_pct"]


def test_gap_just_below_and_just_above_zero():
    # at 0.45 V the ramps take a quarter of RAMP off the gap at VDD/2
    zero = 2 * (0.6 - 0.45) / VDD * RAMP
    below = divider.figures(waves(widths=(0.5 * T - zero + 1e-12,) * 4), VDD, RATE)
    above = divider.figures(waves(widths=(0.5 * T - zero - 1e-12,) * 4), VDD, RATE)
    assert below["gap_ps"] < 0 < above["gap_ps"]


def test_unequal_duties_in_both_orders():
    first = divider.figures(waves(widths=(0.45 * T, 0.44 * T, 0.45 * T, 0.48 * T)), VDD, RATE)
    second = divider.figures(waves(widths=(0.45 * T, 0.48 * T, 0.45 * T, 0.44 * T)), VDD, RATE)
    for found in (first, second):
        assert found["duty_min_pct"] == pytest.approx(22.0, abs=0.01)
        assert found["duty_max_pct"] == pytest.approx(24.0, abs=0.01)


def test_a_truncated_run_fails():
    with pytest.raises(DividerError, match="before its"):
        divider.figures(waves(periods=20), VDD, RATE)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        divider.read(tmp_path / "none.txt")
    path = tmp_path / "divider.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 x 1e-12 0 1e-12 0\n")
    with pytest.raises(MeasureError):
        divider.read(path)
    assert divider.main(["--wave", str(tmp_path / "none.txt"), "--rate", "2e9", "--vdd", "1.2"]) == 1


def test_the_command_prints_figures(tmp_path, capsys):
    found = waves(widths=(0.45 * T,) * 4)
    rows = numpy.column_stack([column for name in ("lop",) + divider.PHASES
                               for column in (found.time, found[name])])
    numpy.savetxt(tmp_path / divider.WAVE, rows)
    assert divider.main(["--wave", str(tmp_path / divider.WAVE), "--rate", str(RATE), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "duty_min_pct = 22.5" in printed and "gap_ps = " in printed


# ROTATION AFTER A START

def test_rotation_over_the_last_periods():
    stop = 24 * T
    assert divider.rotates(waves(widths=(0.45 * T,) * 4), VDD, T, stop - 4 * T, stop)
    assert not divider.rotates(waves(widths=(T,) * 4, together=True), VDD, T, stop - 4 * T, stop)
    assert not divider.rotates(waves(widths=(0.45 * T,) * 4, order=(0, 2, 1, 3)), VDD, T, stop - 4 * T, stop)
    assert not divider.rotates(waves(dead=True), VDD, T, stop - 4 * T, stop)
    # a phase at the full LO rate is not a rotation
    assert not divider.rotates(waves(widths=(0.2 * T,) * 4, spacing=0.25 * T), VDD, T, stop - 4 * T, stop)
    with pytest.raises(DividerError):
        divider.rotates(waves(periods=12), VDD, T, 20 * T, 24 * T)
