import collections
import math
import sys

import pytest

from sulvo import ROOT, SulvoError, kit_root, library, liberty
from sulvo import characterise as chars

sys.path.insert(0, str(ROOT / "benches"))
import between  # noqa: E402
from test_driven import TWO_ARCS  # noqa: E402

DELAY_CASE = ROOT / "tests" / "cases" / "driven"
DELAY_SPEC = library.CellSpec("DELAY", "line delay", ["A"], ["X"], {"X": library.parse("A")}, {})

PROBE = between.Probe("first", 0.1, 0.01)


def tables(corners=((0.1, 0.1), (0.1, 0.1)), slew=0.05):
    """2x2 tables over 0.01 to 1 ns and 0.001 to 0.1 pF: the delays at the four corners, one slew."""
    text = ""
    for kind in ("cell_rise", "cell_fall"):
        rows = ", ".join(f'"{row[0]}, {row[1]}"' for row in corners)
        text += f'{kind} (t) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ({rows}); }}\n'
    for kind in ("rise_transition", "fall_transition"):
        text += (f'{kind} (t) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); '
                 f'values ("{slew}, {slew}", "{slew}, {slew}"); }}\n')
    return text


def two_cell(**values):
    return liberty.parse(TWO_ARCS % {"tables": tables(**values)}).child("cell", "TWO")


def arc(pin_rising, output_rising, b, delay, slew=0.05):
    return chars.Arc("A", "X", pin_rising, output_rising, (("B", b),), delay, slew, 0.0)


def every_state(b_low=0.1, b_high=0.1, slew=0.05):
    """A's four edges in TWO: X follows A while B is low and opposes it while B is high."""
    return [arc(True, True, False, b_low, slew), arc(False, False, False, b_low, slew),
            arc(True, False, True, b_high, slew), arc(False, True, True, b_high, slew)]


def reading(simulated, table):
    return between.Reading("C", "typ", PROBE, "A to X rise", "delay", simulated, table)


# where the tables are read

def test_probes_are_the_geometric_middles_of_the_first_and_middle_cells():
    first, inner = between.probes((0.0186, 0.174, 0.6408, 1.263, 2.5074), (0.001, 0.0234, 0.0648, 0.18, 0.3))
    assert first.slew == pytest.approx(0.05689, abs=1e-5) and first.load == pytest.approx(0.004837, abs=1e-6)
    assert inner.slew == pytest.approx(math.sqrt(0.6408 * 1.263)) and inner.load == pytest.approx(math.sqrt(0.0648 * 0.18))


def test_a_three_point_grid_reads_its_first_and_last_cells():
    first, inner = between.probes((0.0186, 0.6408, 2.5074), (0.001, 0.0648, 0.3))
    assert first.slew == pytest.approx(0.1092, abs=1e-4) and first.load == pytest.approx(0.00805, abs=1e-5)
    assert inner.slew == pytest.approx(math.sqrt(0.6408 * 2.5074)) and inner.load == pytest.approx(math.sqrt(0.0648 * 0.3))


def test_a_two_point_grid_has_only_its_first_cell():
    assert [probe.name for probe in between.probes((0.01, 1.0), (0.001, 0.1))] == ["first"]


@pytest.mark.parametrize("slews, loads", [((0.01,), (0.001, 0.1)), ((0.0, 1.0), (0.001, 0.1))], ids=["one", "zero"])
def test_a_grid_without_a_cell_or_with_a_zero_fails(slews, loads):
    with pytest.raises(between.BenchError):
        between.probes(slews, loads)


def test_dense_probes_leave_out_only_the_grid_points():
    slews, loads = (0.0186, 0.174, 2.5074), (0.001, 0.0234, 0.3)
    found = {(probe.slew, probe.load) for probe in between.dense_probes(slews, loads)}
    assert len(found) == len(between.DENSE_SLEWS) * len(between.DENSE_LOADS) - 9
    assert (0.174, 0.0234) not in found
    assert (0.174, 0.01) in found and (0.035, 0.0234) in found


def test_the_geometric_middle_is_read_as_opensta_reads_it():
    # bilinear by hand: a quarter of the way in slew and half-way in load
    cell = two_cell(corners=((0.1, 0.3), (0.5, 0.7)))
    timing = cell.child("pin", "X").children("timing")[0]
    value = liberty.interpolate(timing, "cell_rise", 0.01 + 0.99 / 4, 0.0505)
    assert value == pytest.approx(0.1 + 0.4 / 4 + 0.2 / 2)


def test_tables_on_two_grids_fail():
    text = TWO_ARCS % {"tables": tables()}
    text = text.replace('index_2 ("0.001, 0.1")', 'index_2 ("0.001, 0.2")', 1)
    with pytest.raises(between.BenchError, match="2 table grids"):
        between.grid_of(liberty.parse(text).child("cell", "TWO"))


# the limit

@pytest.mark.parametrize("table, past", [(0.10499, False), (0.10501, True), (0.09501, False), (0.09499, True)])
def test_five_percent_of_the_simulated_figure(table, past):
    assert (reading(0.1, table).excess > 1) is past


@pytest.mark.parametrize("table, past", [(0.02199, False), (0.02201, True), (0.01801, False), (0.01799, True)])
def test_two_picoseconds_hold_below_forty(table, past):
    assert (reading(0.02, table).excess > 1) is past


def test_a_reading_that_is_not_a_number_is_past():
    assert reading(math.nan, 0.1).excess == math.inf


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_larger_excess_in_either_order(order):
    readings = [reading(0.1, 0.104), reading(0.1, 0.11)][::order]
    assert between.worst(readings).table == 0.11


def test_worst_of_nothing_fails():
    with pytest.raises(between.BenchError):
        between.worst([])


# against the tables

def test_each_when_arc_reads_its_own_states_and_the_default_is_left_out():
    readings = between.compare(two_cell(), "typ", PROBE, "A", every_state(0.1, 0.2))
    delays = {(item.arc, item.figure): item.simulated for item in readings}
    assert delays[("A to X rise when !B", "delay")] == 0.1
    assert delays[("A to X rise when B", "delay")] == 0.2
    assert len(readings) == 8


@pytest.mark.parametrize("order", [1, -1])
def test_a_table_takes_the_slowest_of_its_states_in_either_order(order):
    cell = liberty.parse(TWO_ARCS.replace('when : "!B";', "").replace('when : "B";', "").replace(
        "timing_sense : negative_unate;", "timing_sense : positive_unate;") % {"tables": tables()}).child("cell", "TWO")
    arcs = [arc(True, True, False, 0.1), arc(True, True, True, 0.3), arc(False, False, False, 0.1),
            arc(False, False, True, 0.2)][::order]
    readings = between.compare(cell, "typ", PROBE, "A", arcs)
    delays = {item.arc: item.simulated for item in readings if item.figure == "delay"}
    assert delays == {"A to X rise": 0.3, "A to X fall": 0.2}


def test_slew_and_delay_are_read_from_their_own_tables():
    readings = between.compare(two_cell(slew=0.05), "typ", PROBE, "A", every_state(0.1, 0.1, slew=0.1))
    slews = [item for item in readings if item.figure == "slew"]
    assert slews and all(item.table == pytest.approx(0.05) and item.excess > 1 for item in slews)
    assert all(item.excess == 0 for item in readings if item.figure == "delay")


def test_a_measured_edge_that_no_arc_covers_fails():
    cell = liberty.parse(TWO_ARCS.replace('when : "B";', 'when : "B&!B";') % {"tables": tables()})
    with pytest.raises(between.BenchError, match="no measured edge|no Liberty arc covers"):
        between.compare(cell.child("cell", "TWO"), "typ", PROBE, "A", every_state())


def test_an_arc_without_a_measured_edge_fails():
    with pytest.raises(between.BenchError, match="no measured edge"):
        between.compare(two_cell(), "typ", PROBE, "A", every_state()[:2])


def test_a_garbled_table_fails():
    text = (TWO_ARCS % {"tables": tables()}).replace('values ("0.1, 0.1", "0.1, 0.1")', 'values ("0.1, x")', 1)
    with pytest.raises(SulvoError):
        between.compare(liberty.parse(text).child("cell", "TWO"), "typ", PROBE, "A", every_state())


def test_a_probe_past_the_last_load_fails():
    with pytest.raises(between.BenchError, match="outside the table"):
        between.compare(two_cell(), "typ", between.Probe("first", 0.1, 0.2), "A", every_state())


# the verdict

def test_an_unlisted_miss_fails_and_a_listed_one_does_not():
    results = {("C", "typ"): [reading(0.1, 0.2)]}
    assert between.verdict(results, set())
    assert not between.verdict(results, {"C"})


def test_a_listed_cell_that_meets_the_limit_fails():
    assert between.verdict({("C", "typ"): [reading(0.1, 0.1)]}, {"C"})


def test_listed_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("brief:cell:X  not built\nmiss:between:C  past it\n")
    assert between.listed_misses(pending) == {"C"}
    with pytest.raises(SulvoError, match="cannot read"):
        between.listed_misses(tmp_path / "none")


# a Liberty known to be wrong

def test_expected_readings_past_the_limit(tmp_path):
    listed = tmp_path / "past.toml"
    listed.write_text('[[past]]\ncell = "C"\ncorner = "typ"\nprobe = "first"\narc = "A to X rise"\nfigure = "delay"\n')
    expected = between.expected_past(listed)
    assert not between.missed({("C", "typ"): [reading(0.1, 0.2)]}, expected)
    assert between.missed({("C", "typ"): [reading(0.1, 0.1)]}, expected)
    assert between.missed({("C", "typ"): []}, expected)


@pytest.mark.parametrize("text", ["", "[[past]\n", '[[past]]\ncell = "C"\n',
                                  '[[past]]\ncell = "C"\ncorner = "t"\nprobe = "last"\narc = "a"\nfigure = "delay"\n'],
                         ids=["empty", "garbled", "short", "probe"])
def test_an_unreadable_list_of_expected_readings_fails(tmp_path, text):
    listed = tmp_path / "past.toml"
    listed.write_text(text)
    with pytest.raises(between.BenchError):
        between.expected_past(listed)


def test_a_missing_list_of_expected_readings_fails(tmp_path):
    with pytest.raises(between.BenchError, match="cannot read"):
        between.expected_past(tmp_path / "none.toml")


# the simulation, against a cell whose delays are known

@pytest.fixture(scope="module")
def delay_arcs(tmp_path_factory):
    """DELAY's arcs at the first probe of its Liberty, under the Liberty's own conditions.

    The step is held to 1 ps, because at the characteriser's step control the line's rising output slew
    reads 41.3 ps against the 44.7 ps of its input.
    """
    cell = liberty.read(DELAY_CASE / "delay.lib").child("cell", "DELAY")
    slews, loads = between.grid_of(cell)
    probe = between.probes(slews, loads)[0]
    corner = chars.corners()[0]
    job = chars.Job(DELAY_SPEC, DELAY_CASE / "DELAY.spice", corner, "A", probe.slew, probe.load,
                    tmp_path_factory.mktemp("between") / "run", between.settle_guess(probe.load, loads),
                    slews[0] * 1e-9 / (chars.HIGH - chars.LOW), collections.defaultdict(float), step=1e-12)
    return probe, chars.simulate(job, kit_root()).arcs


def test_delay_line_meets_its_liberty_between_points(delay_arcs):
    probe, arcs = delay_arcs
    cell = liberty.read(DELAY_CASE / "delay.lib").child("cell", "DELAY")
    readings = between.compare(cell, "typ", probe, "A", arcs)
    figures = {item.arc + " " + item.figure: item.simulated for item in readings}
    assert figures["A to X rise delay"] == pytest.approx(0.120, abs=0.001)
    assert figures["A to X fall delay"] == pytest.approx(0.080, abs=0.001)
    assert figures["A to X rise slew"] == pytest.approx(probe.slew, abs=0.001)
    assert between.worst(readings).excess < 0.2


@pytest.mark.parametrize("rise, fall", [("0.24", "0.16"), ("0.08", "0.12")], ids=["doubled", "swapped"])
def test_delay_line_fails_a_doubled_or_swapped_liberty(delay_arcs, rise, fall):
    probe, arcs = delay_arcs
    text = (DELAY_CASE / "delay.lib").read_text()
    text = text.replace('"0.12, 0.12", "0.12, 0.12"', f'"{rise}, {rise}", "{rise}, {rise}"')
    text = text.replace('"0.08, 0.08", "0.08, 0.08"', f'"{fall}, {fall}", "{fall}, {fall}"')
    readings = between.compare(liberty.parse(text).child("cell", "DELAY"), "typ", probe, "A", arcs)
    assert between.worst(readings).excess > 1
