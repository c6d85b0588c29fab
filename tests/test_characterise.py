import itertools
import math
from pathlib import Path

import numpy
import pytest

from shwind.characterise import functions, measure, run
from shwind.characterise.functions import Expression, FunctionError
from shwind.characterise.measure import MeasureError, Waveforms
from shwind.characterise.run import DONE, CharacteriseError, Job

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NS = 1e-9
PC = 1e-12


def waves(time, **vectors):
    return Waveforms(time, vectors)


def ramps(time, corners):
    """A piecewise linear vector through (time, value) corners, held flat outside them."""
    return numpy.interp(time, [point[0] for point in corners], [point[1] for point in corners])


# CROSSINGS

@pytest.mark.parametrize("edge, extreme, found", [
    ("rise", 0.6001, True),
    ("rise", 0.5999, False),
    ("fall", 0.5999, True),
    ("fall", 0.6001, False),
])
def test_crossing_at_threshold(edge, extreme, found):
    rest = 0.0 if edge == "rise" else VDD
    wave = waves([0, NS, 2 * NS], y=[rest, extreme, rest])
    if not found:
        with pytest.raises(MeasureError, match="does not"):
            measure.crossing(wave, "y", 0.6, edge)
        return
    assert measure.crossing(wave, "y", 0.6, edge) / NS == pytest.approx((0.6 - rest) / (extreme - rest))


def test_crossing_window():
    wave = waves([0, NS, 2 * NS], y=[0, VDD, VDD])
    assert measure.crossing(wave, "y", 0.6, "rise", 0.2 * NS, 0.8 * NS) / NS == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.crossing(wave, "y", 0.6, "rise", 0.6 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.crossing(wave, "y", 0.6, "rise", 0, 0.4 * NS)
    with pytest.raises(MeasureError, match="unknown edge"):
        measure.crossing(wave, "y", 0.6, "up")


def test_no_crossing_fails():
    time = numpy.linspace(0, 10 * NS, 21)
    wave = waves(time, a=ramps(time, [(NS, 0), (2 * NS, VDD)]), y=numpy.zeros_like(time))
    with pytest.raises(MeasureError):
        measure.crossing(wave, "y", 0.6, "rise")
    with pytest.raises(MeasureError):
        measure.delay(wave, "a", "rise", "y", "rise", VDD, 0, 10 * NS)
    with pytest.raises(MeasureError):
        measure.slew(wave, "y", "fall", VDD, 0, 10 * NS)


# DELAY AND SLEW
# The input rises over 1 to 2 ns and falls over 11 to 12 ns. The output falls over 2 to 4 ns and
# rises over 13 to 14 ns, so every edge has its own answer.

@pytest.fixture
def edges():
    time = numpy.linspace(0, 20 * NS, 81)
    return waves(time,
                 a=ramps(time, [(NS, 0), (2 * NS, VDD), (11 * NS, VDD), (12 * NS, 0)]),
                 y=ramps(time, [(2 * NS, VDD), (4 * NS, 0), (13 * NS, 0), (14 * NS, VDD)]))


def test_delay_of_both_edges(edges):
    assert measure.delay(edges, "a", "rise", "y", "fall", VDD, 0, 10 * NS) / NS == pytest.approx(1.5)
    assert measure.delay(edges, "a", "fall", "y", "rise", VDD, 10 * NS, 20 * NS) / NS == pytest.approx(2.0)


def test_delay_with_swapped_edge_fails(edges):
    with pytest.raises(MeasureError):
        measure.delay(edges, "a", "rise", "y", "rise", VDD, 0, 10 * NS)
    with pytest.raises(MeasureError):
        measure.delay(edges, "a", "fall", "y", "rise", VDD, 0, 10 * NS)


def test_slew_of_both_edges(edges):
    assert measure.slew(edges, "y", "fall", VDD, 0, 10 * NS) / NS == pytest.approx(1.2)
    assert measure.slew(edges, "y", "rise", VDD, 10 * NS, 20 * NS) / NS == pytest.approx(0.6)
    assert measure.slew(edges, "a", "rise", VDD, 0, 10 * NS) / NS == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        measure.slew(edges, "y", "rise", VDD, 0, 10 * NS)
    with pytest.raises(MeasureError, match="not in order"):
        measure.slew(edges, "y", "fall", VDD, 0, 10 * NS, low=0.8, high=0.2)


# SETTLING, CHARGE AND CHOICE

@pytest.mark.parametrize("tolerance, inside", [(0.0241, True), (0.0239, False)])
def test_settled(tolerance, inside):
    wave = waves([0, NS, 2 * NS], y=[VDD - 0.024] * 3)
    if inside:
        assert measure.settled(wave, "y", VDD, NS, tolerance) == pytest.approx(VDD - 0.024)
    else:
        with pytest.raises(MeasureError, match="not within"):
            measure.settled(wave, "y", VDD, NS, tolerance)


def test_settled_outside_run_fails():
    wave = waves([0, NS], y=[VDD, VDD])
    with pytest.raises(MeasureError, match="outside"):
        measure.settled(wave, "y", VDD, 2 * NS, 0.1)


def test_integral_of_triangle():
    wave = waves([0, NS, 2 * NS], i=[0, 1e-3, 0])
    assert measure.integral(wave, "i", 0, 2 * NS) / PC == pytest.approx(1)
    assert measure.integral(wave, "i", 0.5 * NS, 1.5 * NS) / PC == pytest.approx(0.75)
    assert measure.integral(wave, "i", 0, 0.5 * NS) / PC == pytest.approx(0.125)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(wave, "i", 0, 3 * NS)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(wave, "i", NS, NS)


@pytest.mark.parametrize("candidates", [
    [(1.0, "fast"), (2.0, "slow")],
    [(2.0, "slow"), (1.0, "fast")],
])
def test_slowest(candidates):
    assert measure.slowest(candidates) == (2.0, "slow")


@pytest.mark.parametrize("candidates", [[], [(1.0, "fast"), (None, "lost")], [(math.nan, "lost"), (1.0, "fast")]])
def test_slowest_fails(candidates):
    with pytest.raises(MeasureError):
        measure.slowest(candidates)


# WRDATA FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "point_0.txt"
    path.write_text(" 0.0e+00  0.0  0.0e+00  1.2\n"
                    " 1.0e-10  0.6  1.0e-10  0.9\n"
                    "\n"
                    " 2.0e-10  1.2  2.0e-10  0.0\n")
    wave = measure.read_wrdata(path, ["a", "y"])
    assert list(wave.time) == [0.0, 1e-10, 2e-10]
    assert list(wave["a"]) == [0.0, 0.6, 1.2]
    assert list(wave["y"]) == [1.2, 0.9, 0.0]
    assert wave.origin == str(path)
    with pytest.raises(MeasureError, match="no vector"):
        wave["b"]


def test_read_wrdata_operating_point(tmp_path):
    path = tmp_path / "state_0.txt"
    path.write_text("0 -1.5e-12 0 2e-15\n")
    wave = measure.read_wrdata(path, ["vdd", "level_a"], least=1)
    assert wave["vdd"][0] == -1.5e-12
    with pytest.raises(MeasureError, match="fewer than 2"):
        measure.read_wrdata(path, ["vdd", "level_a"])


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 0 0 1.2\n1e-10 0.6 1e-10 0.9\n2e-10 1.2 2e-10\n", "3 columns, 4 expected"),
    ("0 0 0 1.2\n1e-10 0.6 1e-10 0.9x\n", "not a number"),
    ("0 0 0 1.2\n1e-10 0.6 1.1e-10 0.9\n", "different time points"),
    ("0 0 0 1.2\n1e-10 nan 1e-10 0.9\n", "not finite"),
    ("0 0 0 1.2\n-1e-10 0.6 -1e-10 0.9\n", "backwards"),
])
def test_read_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "point_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["a", "y"])


# DRIVER TURN-OFF
# The enable falls over 1 to 2 ns and crosses 50% at 1.5 ns.

def held(current):
    time = numpy.linspace(0, 10 * NS, 101)
    return waves(time, en=ramps(time, [(NS, VDD), (2 * NS, 0)]), hold=ramps(time, current))


@pytest.mark.parametrize("current, expected", [
    ([(1.6 * NS, -100e-6), (2.6 * NS, 0)], 1.0),
    ([(1.6 * NS, 100e-6), (2.6 * NS, 0)], 1.0),
    ([(1.0 * NS, -100e-6), (1.4 * NS, 0)], -0.14),
])
def test_turn_off(current, expected):
    value = run.turn_off(held(current), "en", "fall", VDD, 0.5 * NS, 10 * NS)
    assert value / NS == pytest.approx(expected)


def test_turn_off_never_falls():
    with pytest.raises(MeasureError):
        run.turn_off(held([(0, -100e-6)]), "en", "fall", VDD, 0.5 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        run.turn_off(held([(1.6 * NS, -100e-6), (2.6 * NS, -50e-6)]), "en", "fall", VDD, 0.5 * NS, 10 * NS)


def test_turn_off_without_current():
    with pytest.raises(MeasureError, match="no current"):
        run.turn_off(held([(0, 0.0)]), "en", "fall", VDD, 0.5 * NS, 10 * NS)


# EXPRESSIONS

@pytest.mark.parametrize("text, reference", [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A & B", lambda a, b, c: a and b),
    ("A * B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),
    ("A | B", lambda a, b, c: a or b),
    ("A + B", lambda a, b, c: a or b),
    ("A ^ B", lambda a, b, c: a != b),
    ("A B + C", lambda a, b, c: (a and b) or c),
    ("A (B + C)", lambda a, b, c: a and (b or c)),
    ("!(A | B) C", lambda a, b, c: not (a or b) and c),
    ("(A + B)' | C'", lambda a, b, c: not (a or b) or not c),
    ("A' B' + !C", lambda a, b, c: (not a and not b) or not c),
    ("(A ^ B) & !!C", lambda a, b, c: (a != b) and c),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("!A * 1 + 0", lambda a, b, c: not a),
])
def test_expression(text, reference):
    expression = Expression(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert expression({"A": a, "B": b, "C": c}) == int(reference(a, b, c)), (a, b, c)


def test_expression_xor_precedence():
    first, second = Expression("A ^ B & C"), Expression("A & B ^ C")
    for a, b, c in itertools.product((0, 1), repeat=3):
        values = {"A": a, "B": b, "C": c}
        assert first(values) == (a ^ b) & c
        assert second(values) == a & (b ^ c)


def test_expression_pins_and_verilog():
    expression = Expression("(!S & A0) | (S & A1)")
    assert expression.pins() == ["S", "A0", "A1"]
    assert expression.verilog() == "(~S & A0) | (S & A1)"
    assert Expression("(A + B)' C").verilog() == "~(A | B) & C"
    with pytest.raises(FunctionError, match="no value for pin A1"):
        expression({"S": 1, "A0": 0})


@pytest.mark.parametrize("text", ["A $ B", "A - B", "A 2", "(A | B", "A | B)", "((A)", "", "   ", "A |", "!",
                                  "A & & B", "()"])
def test_expression_fails(text):
    with pytest.raises(FunctionError):
        Expression(text)


# CELLS AND ARCS

FUNCTIONS = """
[char_nor2.Y]
function = "!(A | B)"

[char_mux2.X]
function = "(!S & A0) | (S & A1)"

[char_tinv.Z]
function = "!A"
three_state = "!EN"
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "functions.toml"
    path.write_text(FUNCTIONS)
    return functions.read(path, CASES)


def summary(arcs):
    return [(arc.pin, arc.kind, arc.sense, arc.sides, arc.when) for arc in arcs]


def test_subcircuit_ports():
    assert functions.subcircuit_ports(CASES / "char_nor2.spice", "char_nor2") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(FunctionError, match="no .subckt"):
        functions.subcircuit_ports(CASES / "char_nor2.spice", "char_nor3")
    with pytest.raises(FunctionError, match="missing"):
        functions.subcircuit_ports(CASES / "char_nor3.spice", "char_nor3")


def test_read_cells(cells):
    assert sorted(cells) == ["char_mux2", "char_nor2", "char_tinv"]
    assert cells["char_mux2"].inputs == ["A0", "A1", "S"]
    assert cells["char_mux2"].ports == ["A0", "A1", "S", "X", "VDD", "VSS"]
    assert cells["char_tinv"].inputs == ["A", "EN"]
    assert cells["char_tinv"].outputs[0].three_state.text == "!EN"


def test_arcs_nor2(cells):
    assert summary(functions.arcs(cells["char_nor2"])) == [
        ("A", "combinational", "negative_unate", ((("B", 0),),), ""),
        ("B", "combinational", "negative_unate", ((("A", 0),),), ""),
    ]


def test_arcs_mux2(cells):
    found = functions.arcs(cells["char_mux2"])
    assert summary(found) == [
        ("A0", "combinational", "positive_unate", ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))), ""),
        ("A1", "combinational", "positive_unate", ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1))), ""),
        ("S", "combinational", "positive_unate", ((("A0", 0), ("A1", 1)),), "!A0 & A1"),
        ("S", "combinational", "negative_unate", ((("A0", 1), ("A1", 0)),), "A0 & !A1"),
    ]
    assert len({arc.key for arc in found}) == 4


def test_arcs_three_state_inverter(cells):
    assert summary(functions.arcs(cells["char_tinv"])) == [
        ("A", "combinational", "negative_unate", ((("EN", 1),),), ""),
        ("EN", "three_state_enable", "positive_unate", ((("A", 0),), (("A", 1),)), ""),
        ("EN", "three_state_disable", "negative_unate", ((("A", 0),), (("A", 1),)), ""),
    ]


@pytest.mark.parametrize("text, message", [
    ('[char_nor2.Y]\nfunction = "!(A | C)"\n', "reads C, which is no input"),
    ('[char_nor2.Y]\nfunction = "!(A | Y)"\n', "reads Y, which is no input"),
    ('[char_nor2.Y]\nfunction = "!A"\nthree_state = "!EN"\n', "reads EN, which is no input"),
    ('[char_nor2.Z]\nfunction = "!(A | B)"\n', "no port Z"),
    ('[char_nor3.Y]\nfunction = "!(A | B | C)"\n', "netlist missing"),
    ('[char_nor2.Y]\nfunction = "!(A | B)"\nsense = "negative"\n', "unknown key sense"),
    ('[char_nor2.Y]\nthree_state = "A"\n', "no function"),
    ('[char_nor2]\n', "no outputs"),
    ('[char_nor2.Y\n', "char_functions.toml"),
])
def test_read_fails(tmp_path, text, message):
    path = tmp_path / "char_functions.toml"
    path.write_text(text)
    with pytest.raises(FunctionError, match=message):
        functions.read(path, CASES)


# NGSPICE RUNS
# The fake ngspice runs the deck as a shell script in the job's folder.

@pytest.fixture
def ngspice(tmp_path):
    path = tmp_path / "ngspice"
    path.write_text('#!/bin/sh\nexec /bin/sh "$2"\n')
    path.chmod(0o755)
    return str(path)


def job(tmp_path, name, deck, files=("point_0.txt",)):
    return Job(name, tmp_path / name, deck, list(files), "set num_threads=1\n")


GOOD = f'echo "{DONE}"\n: > point_0.txt\n'


def test_execute(tmp_path, ngspice):
    done = run.execute(job(tmp_path, "good", 'test -f .spiceinit || exit 5\n' + GOOD), ngspice)
    assert DONE in done.log
    assert (done.folder / "point_0.txt").is_file()
    assert (done.folder / "ngspice.log").read_text() == done.log
    assert (done.folder / "deck.sp").read_text().endswith(GOOD)


@pytest.mark.parametrize("deck, message", [
    (GOOD + "exit 3\n", "exited with 3"),
    (": > point_0.txt\n", "stopped before the end"),
    (f'echo "{DONE}"\n', "wrote no point_0.txt"),
    ('echo "Error: no such vector v(y)"\n' + GOOD, "no such vector"),
])
def test_execute_fails(tmp_path, ngspice, deck, message):
    with pytest.raises(CharacteriseError, match=message):
        run.execute(job(tmp_path, "bad", deck), ngspice)


def test_execute_clears_old_files(tmp_path, ngspice):
    folder = tmp_path / "stale"
    folder.mkdir()
    (folder / "point_0.txt").write_text("0 0\n1e-10 1.2\n")
    with pytest.raises(CharacteriseError, match="wrote no point_0.txt"):
        run.execute(job(tmp_path, "stale", f'echo "{DONE}"\n'), ngspice)


def test_execute_without_ngspice(tmp_path):
    with pytest.raises(CharacteriseError, match="not found"):
        run.execute(job(tmp_path, "good", GOOD), str(tmp_path / "missing"))


@pytest.mark.parametrize("processes", [1, 3])
def test_run_all_finishes_every_job(tmp_path, ngspice, processes):
    jobs = [job(tmp_path, "first", "exit 2\n"), job(tmp_path, "second", GOOD), job(tmp_path, "third", GOOD),
            job(tmp_path, "fourth", f'echo "{DONE}"\n')]
    reports = []
    with pytest.raises(CharacteriseError) as caught:
        run.run_all(jobs, processes, ngspice, report=reports.append)
    assert "first: ngspice exited with 2" in str(caught.value)
    assert "fourth: ngspice wrote no point_0.txt" in str(caught.value)
    assert sorted(line.split()[1] for line in reports) == ["second", "third"]
    for name in ("second", "third"):
        assert (tmp_path / name / "point_0.txt").is_file()


def test_run_all(tmp_path, ngspice):
    jobs = [job(tmp_path, f"good_{index}", GOOD) for index in range(3)]
    reports = []
    assert run.run_all(jobs, 2, ngspice, report=reports.append) is jobs
    assert len(reports) == 3


def test_delay_is_negative_where_the_output_crosses_first():
    time = [0, 1 * NS, 3 * NS, 4 * NS, 10 * NS]
    trace = waves(time, a=[0, 0, VDD, VDD, VDD], y=[VDD, 0, 0, 0, 0])
    assert measure.delay(trace, "a", "rise", "y", "fall", VDD, 0, 10 * NS) / NS == pytest.approx(-1.5)


def test_sdf_condition_joins_every_side_state():
    from shwind.characterise.library import sdf_condition
    assert sdf_condition(((("A", 0), ("B", 1)),)) == "A == 1'b0 && B == 1'b1"
    assert sdf_condition(((("A", 0),), (("A", 1),))) == "(A == 1'b0) || (A == 1'b1)"


def test_ports_stop_at_parameters(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VDD VSS params: w=1\n.ends\n")
    assert functions.subcircuit_ports(netlist, "cell") == ["A", "Y", "VDD", "VSS"]


def test_crossing_interpolates_within_a_step():
    trace = waves([0, NS, 2 * NS], y=[0, VDD, VDD])
    assert measure.crossing(trace, "y", 0.25 * VDD, "rise") / NS == pytest.approx(0.25)
    trace = waves([0, NS, 2 * NS], y=[VDD, 0, 0])
    assert measure.crossing(trace, "y", 0.25 * VDD, "fall") / NS == pytest.approx(0.75)


# ARC TABLES FROM WRDATA FILES
# Each point's output moves a set time after the input's 50% crossing: a rise 30 ps after it over 100 ps
# rail to rail, a fall 40 ps after it over 50 ps, so every table has its own value.

CORNER = run.Corner("typ", "tt", VDD, 25.0)
ONE_POINT = ((0.04,), (0.01,))
OUTPUT_EDGES = {"rise": (30e-12, 100e-12), "fall": (40e-12, 50e-12)}


def write_point(job, point, reach=1.0, later=(0.0, 0.0), drawn=(0.0, 0.0)):
    """The run's data file. later holds what the first edge of a run and its second edge add to the delay,
    drawn the charge that the supply gives beyond leakage over each, as a triangle of current."""
    arc, start = job.extra["arc"], point["start"]
    t0, t1, stop = point["times"]
    ramp = run.ramp(point["slew"])
    pin = [(0, start), (t0, start), (t0 + ramp, 1 - start), (t1, 1 - start), (t1 + ramp, start)]
    pin = [corner for corner in pin if corner[0] < stop] + [(stop, start if point["edges"] == 2 else 1 - start)]
    rising = (1 - start) if arc.sense == "positive_unate" else start
    output, supply = [(0, 1 - rising)], [(0, 0.0)]
    for begin, level, extra, charge in ((t0, rising, later[0], drawn[0]),
                                        (t1, 1 - rising, later[1], drawn[1]))[:point["edges"]]:
        late, span = OUTPUT_EDGES["rise" if level else "fall"]
        middle = begin + ramp / 2 + late + extra
        output += [(middle - span / 2, output[-1][1]), (middle + span / 2, level * reach)]
        supply += [(middle - span / 2, 0.0), (middle, -2 * charge / span), (middle + span / 2, 0.0)]
    output.append((stop, output[-1][1]))
    supply.append((stop, 0.0))
    time = numpy.unique(numpy.concatenate([numpy.linspace(0, stop, 801), [t for t, _ in pin + output + supply]]))
    columns = [ramps(time, [(t, value * VDD) for t, value in pin]),
               ramps(time, [(t, value * VDD) for t, value in output]), ramps(time, supply) - 1e-6]
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / point["file"]).write_text("".join(
        " ".join(f"{t:.9e} {column[index]:.9e}" for column in columns) + "\n" for index, t in enumerate(time)))


def arc_of(cells, name, pin):
    return next(arc for arc in functions.arcs(cells[name]) if arc.pin == pin and arc.kind == "combinational")


@pytest.mark.parametrize("name, pin", [("char_mux2", "A0"), ("char_nor2", "A")])
def test_arc_tables_time_each_output_edge_of_either_sense(tmp_path, cells, name, pin):
    arc = arc_of(cells, name, pin)
    job = run.arc_job(cells[name], arc, CORNER, CASES / f"{name}.spice", "models.lib", "", tmp_path, ONE_POINT)
    for point in job.extra["points"]:
        write_point(job, point)
    tables = run.arc_tables(job, VDD)
    assert {key: round(rows[0][0], 6) for key, rows in tables.items() if "power" not in key} == {
        "cell_rise": 0.03, "rise_transition": 0.06, "cell_fall": 0.04, "fall_transition": 0.03}


def test_a_combinational_point_runs_from_either_level(tmp_path, cells):
    job = run.arc_job(cells["char_nor2"], arc_of(cells, "char_nor2", "A"), CORNER, CASES / "char_nor2.spice",
                      "models.lib", "", tmp_path, ONE_POINT)
    assert [(point["start"], point["edges"]) for point in job.extra["points"]] == [(1, 2), (0, 1)]
    both, first = (point["times"] for point in job.extra["points"])
    assert first == (both[0], both[1], both[1])
    assert "alterparam vstart=1.2\nalterparam vother=0\n" in job.deck
    assert "alterparam vstart=0\nalterparam vother=1.2\n" in job.deck


# The nor2's input falls first and its output rises from the operating point; the input's rise comes
# second in that run and first in the other, so the fall table is the slower of the two.
# Its energy is the edge's from rest whichever is slower: 2 fC drawn over the first edge of a run, 5 fC over
# the second.
@pytest.mark.parametrize("later, expected", [((10e-12, 0.0), {"cell_rise": 0.04, "cell_fall": 0.05}),
                                             ((0.0, 10e-12), {"cell_rise": 0.03, "cell_fall": 0.05})])
def test_arc_tables_take_the_slower_of_the_edge_from_rest_and_the_second_edge(tmp_path, cells, later, expected):
    arc = arc_of(cells, "char_nor2", "A")
    job = run.arc_job(cells["char_nor2"], arc, CORNER, CASES / "char_nor2.spice", "models.lib", "", tmp_path, ONE_POINT)
    for point in job.extra["points"]:
        write_point(job, point, later=later, drawn=(2e-15, 5e-15))
    tables = run.arc_tables(job, VDD)
    assert {key: round(tables[key][0][0], 6) for key in expected} == expected
    assert tables["fall_power"][0][0] == pytest.approx(2e-15 * VDD * 1e12, rel=1e-3)


def test_arc_tables_refuse_an_output_short_of_its_rail(tmp_path, cells):
    arc = arc_of(cells, "char_nor2", "A")
    job = run.arc_job(cells["char_nor2"], arc, CORNER, CASES / "char_nor2.spice", "models.lib", "", tmp_path,
                      ONE_POINT)
    for point in job.extra["points"]:
        write_point(job, point, reach=0.97)
    with pytest.raises(MeasureError, match="not within"):
        run.arc_tables(job, VDD)


# LIBERTY ENTRIES: two cells whose outputs share a name, with every simulation stood in for

TWO_OUTPUTS_NAMED_Y = """
[char_nor2.Y]
function = "!(A | B)"

[tiny_inverter.Y]
function = "!A"
"""


def test_liberty_pin_holds_the_arcs_of_its_own_cell_only(tmp_path, monkeypatch):
    from shwind.characterise import library
    path = tmp_path / "functions.toml"
    path.write_text(TWO_OUTPUTS_NAMED_Y)
    cells = functions.read(path, CASES)
    monkeypatch.setattr(run, "run_all", lambda jobs, processes, report=print: jobs)
    monkeypatch.setattr(run, "hidden_energy", lambda job, vdd: {})
    monkeypatch.setattr(library, "pin_capacitance", lambda job, vdd: (0.001, 0.002))
    monkeypatch.setattr(library, "leakage", lambda job, vdd: [("", 1.0)])
    monkeypatch.setattr(library, "arc_tables", lambda job, vdd: {"cell_rise": [[0.01]]})
    data, _ = library.characterise_corner(list(cells.values()), CORNER, CASES, dict.fromkeys(cells, 1.0),
                                          "models.lib", "", tmp_path, 1, report=lambda text: None,
                                          grid=ONE_POINT)
    found = {entry["name"]: [(pin["name"], [timing["pin"] for timing in pin["timing"]])
                             for pin in entry["outputs"]] for entry in data["cells"]}
    assert found == {"char_nor2": [("Y", ["A", "B"])], "tiny_inverter": [("Y", ["A"])]}
