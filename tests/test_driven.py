import math
import shutil
import sys

import pytest

from sulvo import ROOT, SulvoError, kit_root, library, liberty
from sulvo import characterise as chars

sys.path.insert(0, str(ROOT / "benches"))
import driven  # noqa: E402

CASE = ROOT / "tests" / "cases" / "driven"
DELAY_SPEC = library.CellSpec("DELAY", "line delay", ["A"], ["X"], {"X": library.parse("A")}, {})
LOAD = 0.01373

TWO_ARCS = """library (two) {
  cell (TWO) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        %(tables)s
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        %(tables)s
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        %(tables)s
      }
    }
  }
}
"""


def tables(rise=0.1, fall=0.1, slew=0.05):
    text = ""
    for kind, value in (("cell_rise", rise), ("cell_fall", fall), ("rise_transition", slew),
                        ("fall_transition", slew)):
        text += (f'{kind} (t) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.3"); '
                 f'values ("{value}, {value}", "{value}, {value}"); }}\n')
    return text


def two_cell(**values):
    return driven.cell_group(liberty.parse(TWO_ARCS % {"tables": tables(**values)}), "TWO")


def transition(pin_rising, output_rising, side, delay, slew=0.05, pin_slew=0.03):
    return driven.Transition("A", "X", pin_rising, output_rising, side, pin_slew, delay, slew)


def every_state(delay_b_low=0.1, delay_b_high=0.1):
    """A's four edges in TWO: X follows A while B is low and opposes it while B is high."""
    return [transition(True, True, {"B": False}, delay_b_low), transition(False, False, {"B": False}, delay_b_low),
            transition(True, False, {"B": True}, delay_b_high), transition(False, True, {"B": True}, delay_b_high)]


def reading(delay, table_delay, slew=0.05, table_slew=0.05):
    return driven.Reading("C", "A", "X", True, "", 0.03, delay, table_delay, 0.03, slew, table_slew)


# the limit

def test_delay_just_inside_and_just_past_ten_percent():
    assert reading(0.1099, 0.1).excess < 1
    assert reading(0.1101, 0.1).excess > 1
    assert reading(0.0901, 0.1).excess < 1
    assert reading(0.0899, 0.1).excess > 1


def test_five_picoseconds_hold_below_fifty():
    assert reading(0.0349, 0.030).excess < 1
    assert reading(0.0351, 0.030).excess > 1


def test_slew_has_the_same_limit():
    assert reading(0.1, 0.1, slew=0.0549, table_slew=0.05).excess < 1
    assert reading(0.1, 0.1, slew=0.0551, table_slew=0.05).excess > 1
    assert reading(0.1, 0.1, slew=0.2201, table_slew=0.2).excess > 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_larger_excess_in_either_order(order):
    small, large = reading(0.105, 0.1), reading(0.13, 0.1)
    assert driven.worst([small, large][::order]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(SulvoError):
        driven.worst([])


# against a Liberty group

def test_each_when_arc_reads_its_own_states_and_the_default_is_left_out():
    readings, skipped = driven.compare(two_cell(), every_state(0.1, 0.2), every_state(0.1, 0.2), LOAD)
    by_name = {item.name: item for item in readings}
    assert set(by_name) == {"A to X rise when !B", "A to X fall when !B", "A to X rise when B", "A to X fall when B"}
    assert by_name["A to X rise when !B"].delay_ratio == pytest.approx(1.0)
    assert by_name["A to X rise when B"].delay_ratio == pytest.approx(2.0)
    assert skipped == ["A to X, non_unate without when"]


@pytest.mark.parametrize("order", [1, -1])
def test_an_arc_takes_its_state_of_greatest_ratio_in_either_order(order):
    text = TWO_ARCS % {"tables": tables()}
    one_arc = text[:text.index("      timing () {\n        related_pin : \"A\";\n        timing_sense : negative")] + "    }\n  }\n}\n"
    cell = driven.cell_group(liberty.parse(one_arc.replace('when : "!B";', "")), "TWO")
    gated = [transition(True, True, {"B": False}, 0.104), transition(True, True, {"B": True}, 0.125)][::order]
    gated += [transition(False, False, {"B": False}, 0.1), transition(False, False, {"B": True}, 0.1)]
    readings, _ = driven.compare(cell, gated, gated, LOAD)
    assert [item.name for item in readings] == ["A to X rise", "A to X fall"]
    assert readings[0].delay == pytest.approx(0.125)


@pytest.mark.parametrize("order", [1, -1])
def test_slew_is_judged_in_its_own_worst_state_in_either_order(order):
    text = TWO_ARCS % {"tables": tables()}
    one_arc = text[:text.index("      timing () {\n        related_pin : \"A\";\n        timing_sense : negative")] + "    }\n  }\n}\n"
    cell = driven.cell_group(liberty.parse(one_arc.replace('when : "!B";', "")), "TWO")
    # B low has the slower delay, B high the far slower slew, past the limit
    gated = [transition(True, True, {"B": False}, 0.104, slew=0.05), transition(True, True, {"B": True}, 0.1)]
    lumped = [transition(True, True, {"B": False}, 0.104, slew=0.05),
              transition(True, True, {"B": True}, 0.1, slew=0.15)][::order]
    tail = [transition(False, False, {"B": False}, 0.1), transition(False, False, {"B": True}, 0.1)]
    readings, _ = driven.compare(cell, gated[::order] + tail, lumped + tail, LOAD)
    rise = readings[0]
    assert rise.delay == pytest.approx(0.104) and rise.slew == pytest.approx(0.15)
    assert rise.excess > 1


def test_a_sense_the_bench_cannot_read_fails():
    cell = driven.cell_group(liberty.parse(TWO_ARCS.replace("timing_sense : positive_unate;", "")
                                           % {"tables": tables()}), "TWO")
    with pytest.raises(driven.BenchError, match="timing_sense None"):
        driven.compare(cell, every_state(), every_state(), LOAD)


def test_a_transition_no_arc_covers_fails():
    extra = every_state() + [driven.Transition("B", "X", True, True, {"A": False}, 0.03, 0.1, 0.05)]
    with pytest.raises(driven.BenchError, match="no Liberty arc covers B to X"):
        driven.compare(two_cell(), extra, extra, LOAD)


def test_an_arc_without_a_transition_fails():
    fewer = every_state()[:3]
    with pytest.raises(driven.BenchError, match="no transition of the bench"):
        driven.compare(two_cell(), fewer, fewer, LOAD)


def test_loadings_that_differ_fail():
    with pytest.raises(driven.BenchError, match="two loadings"):
        driven.compare(two_cell(), every_state(), every_state()[:3], LOAD)


def test_a_garbled_table_fails():
    cell = driven.cell_group(liberty.parse(TWO_ARCS % {"tables": tables().replace('"0.1, 0.1", ', '"0.1", ', 1)}),
                             "TWO")
    with pytest.raises(driven.BenchError, match="do not fill"):
        driven.compare(cell, every_state(), every_state(), LOAD)


def test_a_table_read_past_its_last_load_fails():
    with pytest.raises(driven.BenchError, match="outside the table"):
        driven.compare(two_cell(), every_state(), every_state(), 0.31)


# the verdict

def result(name, delay, reference=False):
    subject = driven.Subject(library.CellSpec(name, "", ["A"], ["X"], {}, {}), None, None, reference)
    return subject, LOAD, [reading(delay, 0.1)], []


def test_an_unlisted_miss_fails_and_a_listed_one_does_not():
    results = {("C", "typ"): result("C", 0.2), ("D", "typ"): result("D", 0.2)}
    failures = driven.verdict(results, {"D"})
    assert len(failures) == 1 and failures[0].startswith("C typ")


@pytest.mark.parametrize("delay, failures", [(0.109, 0), (0.111, 1), (math.nan, 1)])
def test_verdict_just_inside_just_past_and_not_a_number(delay, failures):
    assert len(driven.verdict({("C", "typ"): result("C", delay)}, set())) == failures


def test_a_reading_that_is_not_a_number_is_the_worst():
    bad = reading(math.nan, 0.1)
    assert driven.worst([reading(0.13, 0.1), bad]) is bad and driven.worst([bad, reading(0.13, 0.1)]) is bad


def test_a_listed_cell_that_meets_the_limit_fails():
    failures = driven.verdict({("C", "typ"): result("C", 0.1)}, {"C"})
    assert failures and "must go" in failures[0]


def test_a_kit_reference_past_the_limit_fails_even_if_listed():
    assert driven.verdict({("K", "typ"): result("K", 0.2, reference=True)}, {"K"})


def test_listed_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\nmiss:driven_input:XX2_1   ratio 2.08\nbrief:cell:FA_1  not built\n")
    assert driven.listed_misses(pending) == {"XX2_1"}
    with pytest.raises(driven.BenchError):
        driven.listed_misses(tmp_path / "missing")


# reading the kit

def test_kit_liberty_of_each_corner_and_none_of_a_process_it_lacks():
    kit = kit_root()
    typical, slow = chars.corners()
    assert driven.kit_liberty(typical, kit).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert driven.kit_liberty(slow, kit).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    with pytest.raises(driven.BenchError):
        driven.kit_liberty(chars.Corner("odd", "sf", 1.2, 27), kit)
    with pytest.raises(driven.BenchError):
        driven.kit_liberty(chars.Corner("odd", "tt", 0.9, 27), kit)


def test_load_is_a_buffer_and_four_inverters_of_the_kit():
    top = liberty.read(driven.kit_liberty(chars.corners()[0], kit_root()))
    buffer = float(driven.cell_group(top, "sg13g2_buf_1").child("pin", "A").attributes["capacitance"])
    inverter = float(driven.cell_group(top, "sg13g2_inv_1").child("pin", "A").attributes["capacitance"])
    assert driven.load_capacitance(top) == pytest.approx(buffer + 4 * inverter)


def test_kit_functions_in_liberty_syntax():
    top = liberty.read(driven.kit_liberty(chars.corners()[0], kit_root()))
    spec = driven.kit_spec(driven.cell_group(top, "sg13g2_mux2_1"))
    assert spec.inputs == ["A0", "A1", "S"] and spec.outputs == ["X"]
    assert spec.outputs_for({"A0": True, "A1": False, "S": False}) == {"X": True}
    assert spec.outputs_for({"A0": True, "A1": False, "S": True}) == {"X": False}


def test_instance_follows_the_subcircuit_port_order():
    ports = driven.subckt_ports(kit_root() / driven.KIT_NETLIST, "sg13g2_inv_1")
    assert driven.instance("xi", "sg13g2_inv_1", ports, {"A": "in", "Y": "out", "VDD": "VDD", "VSS": "VSS"}) \
        == "xi out in VDD VSS sg13g2_inv_1"
    with pytest.raises(driven.BenchError, match="no net for port"):
        driven.instance("xi", "sg13g2_inv_1", ports, {"A": "in"})


def test_missing_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(driven.BenchError):
        driven.subckt_ports(tmp_path / "none.spice", "X")
    with pytest.raises(driven.BenchError, match="no subcircuit"):
        driven.subckt_ports(CASE / "DELAY.spice", "OTHER")


# the simulation, against a cell whose delays are known

@pytest.fixture(scope="module")
def delay_runs(tmp_path_factory):
    """DELAY driven through a kit buffer: once with kit gates on X and once with the lumped load."""
    work = tmp_path_factory.mktemp("driven")
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    kit = kit_root()
    gated = driven.simulate(subject, corner, corner.temp, "A", work / "gates", kit)
    lumped = driven.simulate(subject, corner, corner.temp, "A", work / "lumped", kit, LOAD)
    return gated, lumped


def test_delay_line_reads_its_line_delays(delay_runs):
    gated, lumped = delay_runs
    rise = next(item for item in gated if item.output_rising)
    fall = next(item for item in gated if not item.output_rising)
    assert rise.pin_rising and not fall.pin_rising
    assert rise.delay == pytest.approx(0.120, abs=0.001)
    assert fall.delay == pytest.approx(0.080, abs=0.001)
    assert rise.slew == pytest.approx(rise.pin_slew, abs=0.001)


def test_delay_line_meets_a_true_liberty(delay_runs):
    cell = driven.cell_group(liberty.read(CASE / "delay.lib"), "DELAY")
    readings, _ = driven.compare(cell, *delay_runs, LOAD)
    assert len(readings) == 2
    assert max(item.excess for item in readings) < 0.1


@pytest.mark.parametrize("rise, fall", [("0.24", "0.16"), ("0.08", "0.12")], ids=["doubled", "swapped"])
def test_delay_line_fails_a_doubled_or_swapped_liberty(delay_runs, rise, fall):
    text = (CASE / "delay.lib").read_text()
    text = text.replace('"0.12, 0.12", "0.12, 0.12"', f'"{rise}, {rise}", "{rise}, {rise}"')
    text = text.replace('"0.08, 0.08", "0.08, 0.08"', f'"{fall}, {fall}", "{fall}, {fall}"')
    readings, _ = driven.compare(driven.cell_group(liberty.parse(text), "DELAY"), *delay_runs, LOAD)
    assert driven.worst(readings).excess > 1


# runs that cannot be read

@pytest.mark.parametrize("raw", ["", "Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\nBinary:\nabc"],
                         ids=["empty", "short"])
def test_a_garbled_raw_file_fails(fake_ngspice, tmp_path, raw):
    fake_ngspice("done\n", raw=raw)
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    with pytest.raises(SulvoError, match="no Binary: or Values: section|0 of 2 variables"):
        driven.simulate(subject, corner, corner.temp, "A", tmp_path / "run", kit_root())


def test_no_raw_file_fails(fake_ngspice, tmp_path):
    fake_ngspice("done\n")
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    with pytest.raises(SulvoError, match="wrote no run.raw"):
        driven.simulate(subject, corner, corner.temp, "A", tmp_path / "run", kit_root())


def test_our_liberty_and_the_kits_are_read():
    for corner in chars.corners():
        driven.check_library(liberty.read(ROOT / "lib" / f"{liberty.library_name(corner)}.lib"), ["MAJ3_1"])
        driven.check_library(liberty.read(driven.kit_liberty(corner, kit_root())), list(driven.REFERENCES))


@pytest.mark.parametrize("old, new, match", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise"),
    ("slew_derate_from_library : 1;", "", "slew_derate_from_library"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;", "template"),
], ids=["picoseconds", "10 to 90", "no derate", "femtofarads", "swapped index"])
def test_a_liberty_in_other_units_fails(old, new, match):
    text = (CASE / "delay.lib").read_text()
    assert old in text
    with pytest.raises(driven.BenchError, match=match):
        driven.check_library(liberty.parse(text.replace(old, new)), ["DELAY"])


def test_garbled_liberty_fails_the_bench(tmp_path, capsys):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    typical = tmp_path / "lib" / "sulvo_typ_1p20V_27C.lib"
    typical.write_text(typical.read_text()[:-200])
    code = driven.main(["MAJ3_1", "--corner", "typ_1p20V_27C", "--lib", str(tmp_path / "lib"),
                        "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "sulvo_typ_1p20V_27C.lib: ';' expected, found 'the end'" in capsys.readouterr().err


def test_missing_liberty_fails_the_bench(tmp_path, capsys):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    (tmp_path / "lib" / "sulvo_typ_1p20V_27C.lib").unlink()
    code = driven.main(["MAJ3_1", "--corner", "typ_1p20V_27C", "--lib", str(tmp_path / "lib"),
                        "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


# reading a table between its points

GRID = liberty.parse('library (l) { cell (c) { pin (X) { timing () { cell_rise (t) { index_1 ("0.1, 0.3"); '
                     'index_2 ("0.01, 0.05"); values ("1.0, 2.0", "3.0, 6.0"); } } } } }')
TIMING = GRID.child("cell", "c").child("pin", "X").child("timing")


def test_interpolate_at_grid_points_and_between():
    assert liberty.interpolate(TIMING, "cell_rise", 0.3, 0.05) == pytest.approx(6.0)
    # halfway along both axes: mean of 1, 2, 3 and 6
    assert liberty.interpolate(TIMING, "cell_rise", 0.2, 0.03) == pytest.approx(3.0)
    assert liberty.interpolate(TIMING, "cell_rise", 0.1, 0.04) == pytest.approx(1.75)


def test_interpolate_needs_a_rising_index():
    grid = liberty.parse('library (l) { cell (c) { pin (X) { timing () { cell_rise (t) { index_1 ("0.3, 0.1"); '
                         'index_2 ("0.01, 0.05"); values ("1.0, 2.0", "3.0, 6.0"); } } } } }')
    timing = grid.child("cell", "c").child("pin", "X").child("timing")
    with pytest.raises(liberty.LibertyError, match="rise strictly"):
        liberty.interpolate(timing, "cell_rise", 0.2, 0.03)


def test_interpolate_extends_below_the_first_point_and_stops_past_the_last():
    assert liberty.interpolate(TIMING, "cell_rise", 0.0, 0.01) == pytest.approx(0.0)
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.interpolate(TIMING, "cell_rise", 0.31, 0.01)
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.interpolate(TIMING, "cell_rise", 0.2, 0.051)


# a line as each subject's runs at a corner end, once a subject

def test_a_line_as_each_subject_ends():
    import concurrent.futures
    import io
    import threading

    gate = threading.Event()
    keys = [("B_1", "slow", "A", "gates"), ("A_1", "typ", "A", "gates"), ("A_1", "typ", "B", "lumped")]
    log = io.StringIO()
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = {keys[0]: pool.submit(gate.wait), keys[1]: pool.submit(lambda: None), keys[2]: pool.submit(lambda: None)}
        threading.Timer(0.2, gate.set).start()
        driven.say_done(runs, 0.0, log)
    lines = log.getvalue().splitlines()
    assert [line.split(" runs done")[0] for line in lines] == ["driven: A_1 typ: 2", "driven: B_1 slow: 1"]


# the step control against the 2 ps ceiling

def difference(value, reference, figure="delay", loading="gates"):
    return driven.Difference("C", "typ", loading, figure, transition(True, True, {"B": False}, reference),
                             reference, value)


def test_step_limit_of_two_picoseconds_below_two_hundred():
    assert difference(0.10199, 0.1).excess < 1
    assert difference(0.10201, 0.1).excess > 1
    assert difference(0.09801, 0.1).excess < 1
    assert difference(0.09799, 0.1).excess > 1


def test_step_limit_of_one_percent_above_two_hundred():
    assert difference(0.30299, 0.3).excess < 1
    assert difference(0.30301, 0.3).excess > 1


def test_a_step_figure_that_is_not_a_number_is_past_the_limit():
    assert difference(math.nan, 0.1).excess == math.inf


def edges(rise, fall, slew=0.05, pin_slew=0.03):
    """Both edges of A in TWO with B low: X follows A."""
    return [driven.Transition("A", "X", True, True, {"B": False}, pin_slew, rise, slew),
            driven.Transition("A", "X", False, False, {"B": False}, pin_slew, fall, slew)]


def step_failures(ours, reference):
    found = []
    for loading in driven.FIGURES:
        found += driven.differences("C", "typ", loading, ours, reference)
    return driven.accuracy_report(found)[1]


def test_equal_steps_pass_and_every_kind_is_reported():
    text, failures = driven.accuracy_report(
        [item for loading in driven.FIGURES
         for item in driven.differences("C", "typ", loading, edges(0.1201, 0.0799), edges(0.12, 0.08))])
    assert not failures
    assert len([line for line in text.splitlines() if line.startswith("| C | typ |")]) == len(driven.kinds()) == 10
    assert "accuracy C typ: 0.100 ps at most over 10 figures" in text


@pytest.mark.parametrize("ours", [edges(0.24, 0.16), edges(0.08, 0.12), edges(0.12, 0.08, slew=0.1),
                                  edges(0.12, 0.08, pin_slew=0.06)],
                         ids=["doubled delay", "swapped edges", "doubled slew", "doubled pin slew"])
def test_a_doubled_or_swapped_figure_fails_the_step(ours):
    assert step_failures(ours, edges(0.12, 0.08))


def test_steps_that_make_other_transitions_fail():
    with pytest.raises(driven.BenchError, match="did not make the same transitions"):
        step_failures(edges(0.12, 0.08)[:1], edges(0.12, 0.08))
    with pytest.raises(driven.BenchError, match="did not make the same transitions"):
        step_failures([], [])


def test_a_kind_never_compared_fails():
    only_rising = edges(0.12, 0.08)[:1]
    with pytest.raises(driven.BenchError, match="no falling delay under the gates"):
        step_failures(only_rising, only_rising)
    with pytest.raises(driven.BenchError, match="no figure"):
        driven.worst_of_kinds([])


def test_delay_line_holds_at_both_steps(delay_runs, tmp_path):
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    found = []
    for (loading, lumped), ours in zip((("gates", None), ("lumped", LOAD)), delay_runs):
        reference = driven.simulate(subject, corner, corner.temp, "A", tmp_path / loading, kit_root(), lumped,
                                    driven.REFERENCE_STEP)
        found += driven.differences("DELAY", corner.name, loading, ours, reference)
    assert len(found) == 10
    assert max(item.excess for item in found) <= 1


def test_runs_take_the_characterisers_step_and_a_stall_is_nudged(tmp_path, monkeypatch):
    real = driven.spice.run
    steps = []

    def stalling(deck, folder, kit=None, raw=None):
        steps.append(float(deck.split("\ntran ")[1].split()[0]))
        assert chars.OPTIONS in deck.splitlines()
        if len(steps) == 1:
            raise driven.spice.SpiceError("ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return real(deck, folder, kit, raw=raw)

    monkeypatch.setattr(driven.spice, "run", stalling)
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    assert len(driven.simulate(subject, corner, corner.temp, "A", tmp_path, kit_root())) == 2
    assert steps[0] == pytest.approx(chars.STEP, rel=1e-3)
    assert steps[1] == pytest.approx(chars.STEP * chars.STEP_NUDGE, rel=1e-3)


def test_a_stall_after_every_nudge_fails(tmp_path, monkeypatch):
    def stalling(deck, folder, kit=None, raw=None):
        raise driven.spice.SpiceError("ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 1e-08")

    monkeypatch.setattr(driven.spice, "run", stalling)
    subject = driven.Subject(DELAY_SPEC, CASE / "DELAY.spice", CASE / "delay.lib", False)
    corner = chars.corners()[0]
    with pytest.raises(SulvoError, match="Timestep too small"):
        driven.simulate(subject, corner, corner.temp, "A", tmp_path, kit_root())


def test_accuracy_without_an_extraction_fails(tmp_path, capsys):
    code = driven.main(["MAJ3_1", "--accuracy", "--corner", "typ_1p20V_27C", "--extracted", str(tmp_path),
                        "--work", str(tmp_path / "work"), "--out", str(tmp_path / "accuracy.md"), "--jobs", "1"])
    assert code == 1
    assert "no extraction" in capsys.readouterr().err
    assert not (tmp_path / "accuracy.md").exists()


def test_accuracy_with_a_garbled_run_fails(fake_ngspice, tmp_path, capsys):
    fake_ngspice("done\n", raw="")
    (tmp_path / "MAJ3_1.spice").write_text(".subckt MAJ3_1 A B C X VDD VSS\n.ends\n")
    code = driven.main(["MAJ3_1", "--accuracy", "--corner", "typ_1p20V_27C", "--extracted", str(tmp_path),
                        "--work", str(tmp_path / "work"), "--out", str(tmp_path / "accuracy.md"), "--jobs", "1"])
    assert code == 1
    assert "no Binary: or Values: section" in capsys.readouterr().err
    assert not (tmp_path / "accuracy.md").exists()
