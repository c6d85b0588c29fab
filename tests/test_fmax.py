import time

import numpy
import pytest

from shwind.bench import fmax
from shwind.bench.fmax import FmaxError, TriState, WaveformError
from shwind.characterise.run import Corner

VDD = 1.2
PERIOD = 500e-12
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)


def trapezoid(level):
    return [(0.0, 0.0), (0.2, 0.0), (0.25, level), (0.65, level), (0.7, 0.0)]


def triangle(flat_top):
    """A pulse whose share of time above 90% in its time above 50% is the given one."""
    peak = (fmax.HIGH - fmax.MIDDLE * flat_top) / (1 - flat_top)
    return [(0.0, 0.0), (0.2, 0.0), (0.4, peak), (0.6, 0.0)]


CLEAN = trapezoid(1.0)


def wave(*shapes, lead=2):
    """Clean cycles, then one cycle a shape, each shape the (share of the period, share of VDD) corners
    of one piecewise linear cycle from its start."""
    cycles = [CLEAN] * lead + list(shapes)
    corners = [(index + share, level) for index, shape in enumerate(cycles) for share, level in shape]
    corners.append((len(cycles), cycles[0][0][1]))
    return numpy.array([PERIOD * share for share, _ in corners]), numpy.array([VDD * level for _, level in corners])


def judged(*shapes):
    times, volts = wave(*shapes)
    return fmax.judge(times, volts, VDD, PERIOD, len(shapes))


# CRITERION

def test_clean_square_wave_passes():
    verdict = judged(CLEAN, CLEAN, CLEAN, CLEAN)
    assert verdict.passed and verdict.reason == ""
    assert len(verdict.cycles) == 4
    assert verdict.least_high == pytest.approx(1.0) and verdict.greatest_low == pytest.approx(0.0)
    assert verdict.least_flat_top == pytest.approx(0.41 / 0.45)
    assert verdict.cycles[0].high_time == pytest.approx(0.45 * PERIOD)


@pytest.mark.parametrize("level, passed", [(fmax.HIGH - 1e-4 / VDD, False), (fmax.HIGH + 1e-4 / VDD, True)])
def test_high_level_at_ninety_percent(level, passed):
    verdict = judged(CLEAN, CLEAN, trapezoid(level), CLEAN)
    assert verdict.passed is passed
    if not passed:
        assert verdict.reason.startswith("cycle 3 of 4") and "high level 89.99%" in verdict.reason


@pytest.mark.parametrize("flat_top, passed", [(0.2 - 1e-6, False), (0.2, True), (0.2 + 1e-6, True)])
def test_flat_top_at_twenty_percent(flat_top, passed):
    verdict = judged(CLEAN, triangle(flat_top), CLEAN, CLEAN)
    assert verdict.least_flat_top == pytest.approx(flat_top, abs=1e-9)
    assert verdict.passed is passed
    if not passed:
        assert verdict.reason.startswith("cycle 2 of 4") and "flat top" in verdict.reason


@pytest.mark.parametrize("shares, least, failing", [
    ((0.3, 0.25), 0.25, None),
    ((0.25, 0.3), 0.25, None),
    ((0.3, 0.15), 0.15, 2),
    ((0.15, 0.3), 0.15, 1),
    ((0.1, 0.15), 0.1, 1),
    ((0.15, 0.1), 0.1, 1),
])
def test_worst_cycle_is_reported(shares, least, failing):
    verdict = judged(*(triangle(share) for share in shares))
    assert verdict.least_flat_top == pytest.approx(least)
    assert verdict.passed is (failing is None)
    if failing:
        assert verdict.reason.startswith(f"cycle {failing} of 2")


@pytest.mark.parametrize("shape, passed, reason", [
    (trapezoid(1 + fmax.OVERSHOOT + 1e-4 / VDD), False, "overshoot"),
    (trapezoid(1 + fmax.OVERSHOOT - 1e-4 / VDD), True, ""),
    (CLEAN + [(0.8, -fmax.OVERSHOOT - 1e-4 / VDD), (0.85, 0.0)], False, "undershoot"),
    (CLEAN + [(0.8, -fmax.OVERSHOOT + 1e-4 / VDD), (0.85, 0.0)], True, ""),
])
def test_overshoot_and_undershoot_at_ten_percent(shape, passed, reason):
    verdict = judged(CLEAN, shape)
    assert verdict.passed is passed
    assert reason in verdict.reason


def test_low_level_at_ten_percent():
    times, volts = wave(CLEAN, CLEAN)
    for low, passed in ((fmax.LOW + 1e-4 / VDD, False), (fmax.LOW - 1e-4 / VDD, True)):
        verdict = fmax.judge(times, volts * (1 - low) + low * VDD, VDD, PERIOD, 2)
        assert verdict.passed is passed
        assert verdict.greatest_low == pytest.approx(low)
    assert "low level 10.01%" in fmax.judge(times, volts * 0.9 + 0.1001 * VDD, VDD, PERIOD, 2).reason


def test_late_output_keeps_its_high_part_in_one_cycle():
    late = [(0.0, 1.0), (0.15, 1.0), (0.2, 0.0), (0.7, 0.0), (0.75, 1.0)]
    times, volts = wave(*[late] * 5, lead=0)
    verdict = fmax.judge(times, volts, VDD, PERIOD, 4)
    assert verdict.passed
    assert [cycle.start for cycle in verdict.cycles] == pytest.approx([(index + 0.45) * PERIOD for index in range(4)])
    assert [cycle.high_time for cycle in verdict.cycles] == pytest.approx([0.45 * PERIOD] * 4)


def test_stuck_output_fails():
    times = numpy.linspace(0, 5 * PERIOD, 101)
    verdict = fmax.judge(times, numpy.full_like(times, 0.95 * VDD), VDD, PERIOD, 4)
    assert not verdict.passed and "low level" in verdict.reason
    assert verdict.least_flat_top == pytest.approx(1.0)


def test_short_waveform_fails():
    times, volts = wave(CLEAN, CLEAN, CLEAN, lead=0)
    with pytest.raises(WaveformError, match="fewer than the 4"):
        fmax.judge(times, volts, VDD, PERIOD, 3)


# WAVEFORM FILES

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))


def rows(count=50, stop=1e-9):
    return [(time, 0.6, time, 1.2) for time in numpy.linspace(0, stop, count)]


def test_read_wrdata(tmp_path):
    write_wave(tmp_path / "wave.txt", rows())
    times, vectors = fmax.read_wrdata(tmp_path / "wave.txt", ("z", "lop"), until=1e-9)
    assert len(times) == 50 and times[-1] == pytest.approx(1e-9)
    assert vectors["z"][0] == 0.6 and vectors["lop"][-1] == 1.2


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("\n \n", "empty"),
    ("0 0.1 0 0\n1e-12 0.2 1e-12 0\n2e-12 0.3 2e-12 1.1e-", "not a number"),
    ("0 0.1 0 0\n1e-12 0.2 1e-12 0\n2e-12 0.3", "2 columns, 4 expected"),
    ("0 0.1 0 0\nIndex time v(z)\n2e-12 0.3 2e-12 0\n", "3 columns"),
    ("0 0.1 0 0\n1e-12 nan 1e-12 0\n", "not finite"),
    ("0 0.1 0 0\n1e-12 0.2 2e-12 0\n", "different time points"),
    ("0 0.1 0 0\n2e-12 0.2 2e-12 0\n1e-12 0.2 1e-12 0\n", "backwards"),
])
def test_bad_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        fmax.read_wrdata(path, ("z", "lop"))


def test_wrdata_that_ends_early_fails(tmp_path):
    write_wave(tmp_path / "wave.txt", rows(stop=0.9e-9))
    with pytest.raises(WaveformError, match="before 1e-09 s"):
        fmax.read_wrdata(tmp_path / "wave.txt", ("z", "lop"), until=1e-9)


# FIXTURE

KIT_TEXT = """\
.subckt sg13g2_einvn_2 Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
"""


def test_fixture_ties_the_kit_enable_to_the_other_phase():
    deck = fmax.fixture("sg13g2_einvn_2", KIT_TEXT, fmax.TRISTATES["sg13g2_einvn_2"], SLOW, 2e9).deck
    assert "XP z vss lom vdd vss sg13g2_einvn_2\n" in deck
    assert "XM z vdd lop vdd vss sg13g2_einvn_2\n" in deck
    assert ".lib cornerMOSlv.lib mos_ss\n" in deck and ".temp 125\n" in deck
    assert ".param vdd=1.08 T=5e-10 tr={T/9}\n" in deck and "tran 1e-12 4e-09 0 1e-12\n" in deck
    assert "CL z 0 1e-14\n" in deck and deck.count(".subckt") == 1


@pytest.mark.parametrize("cell, first, second", [
    ("cmos_tinv_x2", ["vss", "lop", "z", "vdd", "vss"], ["vdd", "lom", "z", "vdd", "vss"]),
    ("cmos_tbuf_x4", ["vdd", "lop", "z", "vdd", "vss"], ["vss", "lom", "z", "vdd", "vss"]),
])
def test_copies_of_our_cells(cell, first, second):
    assert fmax.copies(["A", "EN", "Z", "VDD", "VSS"], fmax.TRISTATES[cell]) == [first, second]


@pytest.mark.parametrize("ports, tristate, message", [
    (["A", "EN", "Z", "VDD", "VSS"], TriState("EN", "A", "Z", 1, (1, 1)), "one level"),
    (["A", "EN", "Z", "VDD", "VSS"], TriState("TE_B", "A", "Z", 0, (0, 1)), "TE_B are not ports"),
    (["A", "EN", "Z", "VDD", "VSS", "VNW"], TriState("EN", "A", "Z", 1, (0, 1)), "VNW have no net"),
])
def test_copies_refuse_a_bad_map(ports, tristate, message):
    with pytest.raises(FmaxError, match=message):
        fmax.copies(ports, tristate)


def test_subcircuit_missing():
    with pytest.raises(FmaxError, match="no subcircuit sg13g2_ebufn_2"):
        fmax.subcircuit(KIT_TEXT, "sg13g2_ebufn_2")
    with pytest.raises(FmaxError, match="no .ends"):
        fmax.subcircuit(KIT_TEXT.replace(".ends", ""), "sg13g2_einvn_2")


def test_run_without_ngspice_fails(tmp_path):
    (tmp_path / "deck.cir").write_text("* nothing\n.end\n")
    with pytest.raises(FmaxError, match="not found"):
        fmax.execute(tmp_path, "deck.cir", str(tmp_path / "ngspice"))


# NGSPICE
# An RC node behind a 2 GHz pulse, through wrdata and back. A missing ngspice fails here.

RC_DECK = """\
* fmax reader on an RC node
.param tr={500p/9}
VP lop 0 PULSE(0 1.2 0 {tr} {tr} {250p-tr} 500p)
R1 lop z 1k
C1 z 0 10f
.control
set num_threads=1
tran 1p 4n 0 1p
wrdata wave.txt v(z) v(lop)
echo "fmax: done"
quit
.endc
.end
"""


def test_ngspice_round_trip(tmp_path):
    began = time.monotonic()
    (tmp_path / "deck.cir").write_text(RC_DECK)
    fmax.execute(tmp_path, "deck.cir")
    times, vectors = fmax.read_wrdata(tmp_path / fmax.WAVE, ("z", "lop"), until=4e-9)
    verdict = fmax.judge(times, vectors["z"], VDD, PERIOD, 4)
    assert verdict.passed, verdict.reason
    assert verdict.least_high > 0.99 and verdict.greatest_low < 0.01
    assert verdict.cycles[-1].high_time == pytest.approx(PERIOD / 2, rel=0.02)
    assert time.monotonic() - began < 10
