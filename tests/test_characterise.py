import dataclasses
import io
import itertools
import math
import re
from pathlib import Path

import numpy
import pytest

from sulvo import SulvoError, kit_root, liberty, library, spice, views
from sulvo import characterise as ch
from sulvo import waveform as wave

CASES = Path(__file__).parent / "cases" / "characterise"
LIBRARY = CASES / "library.toml"
TYPICAL = ch.corners(names=["typ_1p20V_27C"])[0]
SMALL = ch.Grid((0.0186, 2.5074), (0.001, 0.3))


def cell(name):
    return library.cell(name, LIBRARY)


@pytest.fixture(scope="module")
def kit():
    return kit_root()


# measurements on known waveforms

def trapezoid(rise_start, rise_time, fall_start, fall_time, vdd=1.2, stop=10e-9):
    time = numpy.array([0, rise_start, rise_start + rise_time, fall_start, fall_start + fall_time, stop])
    return time, numpy.array([0, 0, vdd, vdd, 0, 0])


def test_edge_of_a_ramp():
    # a 0.1 ns rise from 1 ns and a 0.3 ns fall from 5 ns: 50 % at 1.05 and 5.15 ns, 20-80 % in 0.06 and 0.18 ns
    time, values = trapezoid(1e-9, 0.1e-9, 5e-9, 0.3e-9)
    middle, slew = wave.edge(time, values, 1.2, True, 0, 4e-9)
    assert middle == pytest.approx(1.05e-9, abs=1e-15)
    assert slew == pytest.approx(0.06e-9, abs=1e-15)
    middle, slew = wave.edge(time, values, 1.2, False, 4e-9, 10e-9)
    assert middle == pytest.approx(5.15e-9, abs=1e-15)
    assert slew == pytest.approx(0.18e-9, abs=1e-15)


def test_edge_direction():
    time, values = trapezoid(1e-9, 0.1e-9, 5e-9, 0.3e-9)
    assert wave.edge(time, values, 1.2, False, 0, 4e-9) is None
    assert wave.edge(time, values, 1.2, True, 4e-9, 10e-9) is None


def test_edge_after_a_glitch():
    # a pulse to 0.7 V at 1 ns, then the real rise at 3 ns; the last edge is taken
    time = numpy.array([0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 3e-9, 3.2e-9, 5e-9])
    values = numpy.array([0, 0, 0.7, 0.7, 0, 0, 1.2, 1.2])
    middle, slew = wave.edge(time, values, 1.2, True, 0, 5e-9)
    assert middle == pytest.approx(3.1e-9, abs=1e-15)
    assert slew == pytest.approx(0.12e-9, abs=1e-15)


def test_cubic_crossing_on_a_curve():
    # samples of a sine 100 ps apart: the crossing of 0.5 lies at asin(0.5) / omega, within 0.2 ps
    omega = 2 * math.pi * 1e9
    time = numpy.arange(0, 0.25e-9, 0.05e-9)
    found = wave.crossings(time, numpy.sin(omega * time), 0.5, True, cubic=True)
    assert found[0] == pytest.approx(math.asin(0.5) / omega, abs=0.2e-12)


def test_integral_of_a_ramp():
    time, values = trapezoid(1e-9, 0.1e-9, 5e-9, 0.3e-9)
    # area: 1.2 V over the flat top of 3.9 ns and half of it over both ramps
    assert wave.integral(time, values, 0, 10e-9) == pytest.approx(1.2 * (3.9e-9 + 0.2e-9), rel=1e-12)


def test_window_outside_the_run_fails():
    time, values = trapezoid(1e-9, 0.1e-9, 5e-9, 0.3e-9)
    with pytest.raises(wave.MeasureError):
        wave.integral(time, values, 0, 11e-9)
    with pytest.raises(wave.MeasureError):
        wave.crossings(time, values[:-1], 0.6, True)


# the energy of an arc, from a made-up run

def made_up_run(spec, supply_charge, vdd=1.2, load=0.01):
    """A one-edge plan of INVT_1 whose supply delivers supply_charge (C) during a falling input."""
    run_plan = ch.plan(spec, "A", 0.1e-9, 1e-9, 0.03e-9)
    fall = run_plan.events[1]
    time = numpy.arange(0, run_plan.stop + 1e-12, 0.1e-12)
    start, end = fall.start, fall.end
    ramp = numpy.clip((time - fall.start) / fall.ramp, 0, 1)
    rise = run_plan.events[0]
    rising = numpy.clip((time - rise.start) / rise.ramp, 0, 1)
    data = {"time": time, "v(a)": vdd * (rising - ramp), "v(y)": vdd * (1 - numpy.clip((time - rise.start - 0.1e-9) / 0.1e-9, 0, 1)
                                                               + numpy.clip((time - fall.start - 0.1e-9) / 0.1e-9, 0, 1)),
            "i(vin_a)": numpy.zeros_like(time)}
    current = numpy.zeros_like(time)
    pulse = (time > start + 0.1e-9) & (time < start + 0.3e-9)
    current[pulse] = supply_charge / 0.2e-9
    data["i(vsupply)"] = -current
    return run_plan, data


def test_rising_output_energy_is_net_of_its_load():
    spec = cell("INVT_1")
    load = 0.01
    charge = load * 1e-12 * 1.2 + 2e-15      # the load's charge and 2 fC more
    run_plan, data = made_up_run(spec, charge, load=load)
    measured = ch.measure(spec, run_plan, data, 1.2, load, lambda values: 0.0)
    rise = [arc for arc in measured.arcs if arc.output_rising]
    fall = [arc for arc in measured.arcs if not arc.output_rising]
    assert len(rise) == len(fall) == 1
    # the rising output: 1.2 V x 2 fC = 2.4 fJ once the load's CV2 is taken off
    assert rise[0].energy == pytest.approx(2.4e-3, rel=1e-2)
    assert fall[0].energy == pytest.approx(0, abs=1e-9)


def test_leakage_is_taken_off_energy():
    spec = cell("INVT_1")
    run_plan, data = made_up_run(spec, 0.012e-12)
    with_leak = ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 1e-6)
    without = ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 0.0)
    window = run_plan.events[1].end - run_plan.events[1].start
    change = [(a.energy - b.energy) for a, b in zip(with_leak.arcs, without.arcs) if a.output_rising]
    assert change[0] == pytest.approx(-1e-6 * window * 1e12, rel=1e-6)


def test_output_off_its_rail_is_unsettled():
    spec = cell("INVT_1")
    run_plan, data = made_up_run(spec, 0.0)
    data["v(y)"] = data["v(y)"] * 0.9
    with pytest.raises(ch.Unsettled):
        ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 0.0)


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_settling_band_edge(share, settled):
    # the rising output ends its window 1.9 % or 2.1 % of the supply short of its rail
    spec = cell("INVT_1")
    run_plan, data = made_up_run(spec, 0.0)
    fall = run_plan.events[1]
    data["v(y)"] = numpy.where(data["time"] > fall.start + 0.2e-9, 1.2 * (1 - share), data["v(y)"])
    if settled:
        ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 0.0)
    else:
        with pytest.raises(ch.Unsettled):
            ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 0.0)


def test_missing_vector_fails():
    spec = cell("INVT_1")
    run_plan, data = made_up_run(spec, 0.0)
    del data["i(vin_a)"]
    with pytest.raises(ch.CharacteriseError, match="i\\(vin_a\\)"):
        ch.measure(spec, run_plan, data, 1.2, 0.01, lambda values: 0.0)


# tables: the slowest side state at every point

def synthetic(spec, grid, delays, pin="A"):
    """Run results for a cell whose pin reaches its output in the side states of delays (state -> table)."""
    results = {}
    for point in grid.points():
        found = ch.Measured(charge=[(True, 0.002), (False, 0.002)])
        for state, table in delays.items():
            for output_rising in (True, False):
                value = table[point[0]][point[1]]
                found.arcs.append(ch.Arc(pin, spec.outputs[0], output_rising, output_rising, state, value, value / 2, 0.001))
        results[(pin, point)] = found
        for other in spec.inputs:
            if other != pin:
                results[(other, point)] = ch.Measured(charge=[(True, 0.002), (False, 0.002)])
    return results


CROSSING_GRID = ch.Grid((0.02, 0.2, 2.0), (0.001, 0.01, 0.1))
STEEP = [[0.05, 0.06, 0.10], [0.09, 0.10, 0.14], [0.40, 0.41, 0.45]]
FLAT = [[0.08, 0.09, 0.13], [0.10, 0.11, 0.15], [0.20, 0.21, 0.25]]


@pytest.mark.parametrize("order", [0, 1])
def test_table_is_the_slowest_state_at_every_point(order):
    spec = library.cell("MAJ3_1")
    states = [(("B", False), ("C", True)), (("B", True), ("C", False))]
    tables = [STEEP, FLAT] if order == 0 else [FLAT, STEEP]
    results = synthetic(spec, CROSSING_GRID, dict(zip(states, tables)))
    leaks = [(values, spec.outputs_for(values), 1.0) for values in spec.vectors()]
    model = ch.assemble(spec, TYPICAL, CROSSING_GRID, results, leaks, 14.5)
    arc, = [arc for arc in model.timing if arc.pin == "A"]
    expected = [[max(s, f) for s, f in zip(steep, flat)] for steep, flat in zip(STEEP, FLAT)]
    assert arc.cell_rise.values == expected
    assert arc.cell_fall.values == expected
    assert arc.when == [] and arc.sense == "positive_unate"


# energy: split by when where a pin's side states switch different numbers of outputs

def two_output_results(grid, shares):
    """A of X = A and Y = A & B: with B low only X switches, with B high both do; shares by state."""
    results = {}
    for point in grid.points():
        found = ch.Measured(charge=[(True, 0.002), (False, 0.002)])
        for state, outputs in (((("B", False),), ["X"]), ((("B", True),), ["X", "Y"])):
            for output in outputs:
                for rising in (True, False):
                    found.arcs.append(ch.Arc("A", output, rising, rising, state, 0.1, 0.05, shares[state[0][1]]))
        results[("A", point)] = found
        results[("B", point)] = ch.Measured(charge=[(True, 0.002), (False, 0.002)])
    return results


@pytest.mark.parametrize("order", [0, 1])
def test_energy_is_split_by_the_outputs_that_switch(order):
    spec = library.CellSpec("TWO_1", "two outputs", ["A", "B"], ["X", "Y"],
                            {"X": library.parse("A"), "Y": library.parse("A&B")}, {"X": "A", "Y": "A&B"})
    shares = {False: 0.004, True: 0.003} if order == 0 else {False: 0.003, True: 0.004}
    leaks = [(values, spec.outputs_for(values), 1.0) for values in spec.vectors()]
    model = ch.assemble(spec, TYPICAL, CROSSING_GRID, two_output_results(CROSSING_GRID, shares), leaks, 10.0)
    found = {(arc.output, liberty.liberty_when(arc.when) if arc.when else ""): arc for arc in model.power}
    assert sorted(found) == [("X", "!B"), ("X", "B"), ("Y", "")]
    for key, share in ((("X", "!B"), shares[False]), (("X", "B"), shares[True]), (("Y", ""), shares[True])):
        assert found[key].rise.values == [[share] * 3] * 3
        assert found[key].fall.values == [[share] * 3] * 3


def test_energy_of_one_output_count_has_no_when(xor_model):
    # XORT_1's one output switches on every edge of either input, so its energy needs no when,
    # though its timing arcs are split
    assert all(arc.when == [] for arc in xor_model.power)
    assert any(arc.when for arc in xor_model.timing)


def test_worst_of_no_table_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.worst({})


def test_missing_grid_point_fails():
    spec = library.cell("MAJ3_1")
    states = [(("B", False), ("C", True)), (("B", True), ("C", False))]
    results = synthetic(spec, CROSSING_GRID, dict(zip(states, [STEEP, FLAT])))
    results[("A", (2, 2))].arcs = [arc for arc in results[("A", (2, 2))].arcs if arc.side != states[1]]
    leaks = [(values, spec.outputs_for(values), 1.0) for values in spec.vectors()]
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.assemble(spec, TYPICAL, CROSSING_GRID, results, leaks, 14.5)


def test_when_of_side_states():
    assert ch.when_terms({(("B", False),)}) == [(("B", False),)]
    terms = ch.when_terms({(("B", False), ("C", True)), (("B", True), ("C", False))})
    assert liberty.liberty_when(terms) == "(B&!C)|(!B&C)"
    assert liberty.verilog_when(terms) == "((B == 1'b1) && (C == 1'b0)) || ((B == 1'b0) && (C == 1'b1))"
    # four states of three inputs that C alone decides
    states = {(("A", a), ("B", b), ("C", True)) for a in (False, True) for b in (False, True)}
    assert liberty.liberty_when(ch.when_terms(states)) == "C"


def test_gray_order():
    order = ch.gray(3)
    assert sorted(order) == list(range(8))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(order, order[1:]))


def test_plan_walks_every_side_state():
    spec = library.cell("MAJ3_1")
    run_plan = ch.plan(spec, "B", 0.1e-9, 0.5e-9, 0.03e-9)
    measured = [event for event in run_plan.events if event.measured]
    states = {tuple((name, event.after[name]) for name in ("A", "C")) for event in measured}
    assert len(states) == 4 and len(measured) == 8
    assert all(event.pin == "B" for event in measured)
    assert [event.rising for event in measured] == [True, False] * 4
    # edges that switch no output get a quarter of the settling time
    quiet = [event for event in measured if not event.switching]
    assert quiet and all(event.end - event.start == pytest.approx(0.1e-9 + 0.5e-9 / 4) for event in quiet)


@pytest.mark.parametrize("large", [False, True])
def test_first_guess_is_the_fixed_one_until_the_first_input_outlasts_it(large):
    guess = ch.SETTLE_GUESS[large]
    edge = (guess - ch.SETTLE_FLOOR) / ch.SETTLE_MARGIN
    assert ch.first_guess(large, edge - 1e-12) == guess
    longer = ch.first_guess(large, edge + 1e-12)
    assert longer > guess
    assert longer == pytest.approx(ch.SETTLE_MARGIN * (edge + 1e-12) + ch.SETTLE_FLOOR)


@pytest.mark.parametrize("first_settle", [1e-9, 0.1e-9])
def test_other_inputs_start_from_the_first_inputs_settling(monkeypatch, tmp_path, first_settle):
    spec = cell("XORT_1")
    tried = []

    def fake_simulate(job, kit):
        tried.append((job.pin, job.load, job.settle))
        return ch.Measured(settle=first_settle if job.pin == spec.inputs[0] else 5e-9)

    monkeypatch.setattr(ch, "simulate", fake_simulate)
    monkeypatch.setattr(ch, "leakage", lambda spec, *args: [({name: False for name in spec.inputs}, 0, 0.0)])
    monkeypatch.setattr(ch, "assemble", lambda *args: None)
    ch.characterise([spec], [TYPICAL], tmp_path, {spec.name: CASES / "XORT_1.spice"}, {spec.name: 1.0},
                    grid=SMALL, jobs=1, log=io.StringIO())
    assert len(tried) == 2 * len(SMALL.points())
    for pin, load, settle in tried:
        large = load > SMALL.loads[0]
        if pin == spec.inputs[0]:
            assert settle == ch.SETTLE_GUESS[large]
        else:
            assert settle == pytest.approx(ch.first_guess(large, first_settle))
    # 1 ns outlasts the small load's guess, 0.1 ns does not
    small = [settle for _, load, settle in tried if load == SMALL.loads[0]]
    assert (max(small) > ch.SETTLE_GUESS[False]) == (first_settle > ch.SETTLE_GUESS[False])


# ngspice runs

INVERTER_DECK = """* inverter
{model}
.include {netlist}
vsupply VDD 0 1.2
vground VSS 0 0
vin_a A 0 PWL(0 0 1n 0 1.05n 1.2)
xdut A Y VDD VSS INVT_1
cload Y 0 5f
.control
tran 2p 3n
write run.raw v(a) v(y) i(vsupply)
.endc
.end
"""


def inverter_deck(kit):
    return INVERTER_DECK.format(model=spice.model_line(kit, "tt"), netlist=CASES / "INVT_1.spice")


@pytest.mark.parametrize("pdk", ["sky130A", None])
def test_inverter_runs_whatever_pdk_says(kit, tmp_path, monkeypatch, pdk):
    if pdk:
        monkeypatch.setenv("PDK", pdk)
    else:
        monkeypatch.delenv("PDK", raising=False)
    result = spice.run(inverter_deck(kit), tmp_path, kit, raw="run.raw")
    data = spice.read_raw(result.raw)
    assert data["v(y)"][0] == pytest.approx(1.2, abs=0.01)
    assert data["v(y)"][-1] == pytest.approx(0, abs=0.01)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_failed_run_fails(kit, tmp_path):
    text = inverter_deck(kit).replace("INVT_1\n", "NOSUCH_1\n")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, kit, raw="run.raw")


def test_run_without_its_raw_file_fails(kit, tmp_path):
    text = inverter_deck(kit).replace("write run.raw", "write other.raw")
    with pytest.raises(spice.SpiceError, match="run.raw"):
        spice.run(text, tmp_path, kit, raw="run.raw")


def test_garbled_raw_fails(kit, tmp_path):
    result = spice.run(inverter_deck(kit), tmp_path, kit, raw="run.raw")
    data = result.raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    with pytest.raises(spice.SpiceError, match="bytes"):
        spice.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_bytes(b"not a raw file\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(text)
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "nothing.raw")


def test_capacitor_energy_is_cv2(kit, tmp_path):
    # a 1.2 V supply charges 100 fF through 1 kohm from 0 V: it delivers C V^2 = 144 fJ
    text = f"""* RC charge
vsupply top 0 1.2
r1 top out 1k
c1 out 0 100f ic=0
.control
tran 1p 2n uic
write run.raw v(out) i(vsupply)
.endc
.end
"""
    data = spice.read_raw(spice.run(text, tmp_path, kit, raw="run.raw").raw)
    energy = 1.2 * wave.integral(data["time"], -data["i(vsupply)"], data["time"][0], 2e-9)
    assert energy == pytest.approx(100e-15 * 1.2 ** 2, rel=1e-3)


def test_leakage_of_one_device(kit, tmp_path):
    # INVT_1 with A high leaks through its PMOS alone: compare with that device at the same bias
    spec = cell("INVT_1")
    states = ch.leakage(spec, CASES / "INVT_1.spice", TYPICAL, kit, tmp_path / "cell")
    high = next(power for values, _, power in states if values["A"])
    text = f"""* one PMOS, gate and source at 1.2 V, drain at 0 V
{spice.model_line(kit, "tt")}
.temp 27
vsupply s 0 1.2
vdrain d 0 0
xp d s s s sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.control
op
echo leak $&i(vsupply)
.endc
.end
"""
    result = spice.run(text, tmp_path / "device", kit)
    current = float(result.log.split("leak ")[1].split()[0])
    assert high == pytest.approx(-current * 1.2 * 1e12, rel=0.02)
    assert 1 < high < 1e4


def test_wrong_function_fails(kit, tmp_path):
    spec = cell("WRONGT_1")
    with pytest.raises(ch.CharacteriseError, match="Y at"):
        ch.leakage(spec, CASES / "WRONGT_1.spice", TYPICAL, kit, tmp_path)
    job = ch.Job(spec, CASES / "WRONGT_1.spice", TYPICAL, "A", 0.0186, 0.001, tmp_path / "run", 0.2e-9, 0.03e-9,
                 {(False,): 0.0, (True,): 0.0})
    with pytest.raises(ch.CharacteriseError, match="reruns"):
        ch.simulate(job, kit)


def inverter_job(folder, settle, slew=0.0186, load=0.001, **settings):
    return ch.Job(cell("INVT_1"), CASES / "INVT_1.spice", TYPICAL, "A", slew, load, folder, settle, 0.03e-9,
                  {(False,): 0.0, (True,): 0.0}, **settings)


def test_short_window_is_lengthened(kit, tmp_path):
    # 0.3 ns cannot hold the settling of 300 fF; the run doubles it until the output settles
    measured = ch.simulate(inverter_job(tmp_path, 0.3e-9, load=0.3), kit)
    first = ch.plan(cell("INVT_1"), "A", 0.0186e-9 / 0.6, 0.3e-9, 0.03e-9).stop
    stop = float((tmp_path / "deck.sp").read_text().split("\ntran ")[1].split()[1])
    assert stop > 2 * first
    assert len(measured.arcs) == 2 and measured.settle > 0.5e-9


def test_stalled_step_is_nudged(kit, tmp_path, monkeypatch):
    # the first run stalls as ngspice does on a breakpoint; the second, with another step, goes through
    real = spice.run
    steps = []

    def stalling(deck, folder, kit=None, raw=None):
        steps.append(float(deck.split("\ntran ")[1].split()[0]))
        if len(steps) == 1:
            raise spice.SpiceError("ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return real(deck, folder, kit, raw=raw)

    monkeypatch.setattr(spice, "run", stalling)
    measured = ch.simulate(inverter_job(tmp_path, 0.2e-9), kit)
    assert len(measured.arcs) == 2
    assert steps[1] == pytest.approx(steps[0] * ch.STEP_NUDGE, rel=1e-3)


def test_stall_after_every_nudge_fails(kit, tmp_path, monkeypatch):
    def stalling(deck, folder, kit=None, raw=None):
        raise spice.SpiceError("ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 1e-08")

    monkeypatch.setattr(spice, "run", stalling)
    with pytest.raises(ch.CharacteriseError, match="Timestep too small"):
        ch.simulate(inverter_job(tmp_path, 0.2e-9), kit)


def test_accuracy_against_a_fine_step(kit, tmp_path):
    # the fastest grid point, where the step matters most, against a 0.25 ps fixed step
    ours = ch.simulate(inverter_job(tmp_path / "ours", 0.2e-9), kit)
    fine = ch.simulate(inverter_job(tmp_path / "fine", 0.2e-9, step=0.25e-12, options=""), kit)
    assert len(ours.arcs) == len(fine.arcs) == 2
    for mine, reference in zip(ours.arcs, fine.arcs):
        assert abs(mine.delay - reference.delay) < 2e-3
        assert abs(mine.slew - reference.slew) < 2e-3


# a non-unate cell from netlist to Liberty and Verilog

@pytest.fixture(scope="module")
def xor_run(kit, tmp_path_factory):
    spec = cell("XORT_1")
    folder = tmp_path_factory.mktemp("xor")
    log = io.StringIO()
    models = ch.characterise([spec], [TYPICAL], folder, {"XORT_1": CASES / "XORT_1.spice"}, {"XORT_1": 10.0},
                             grid=SMALL, kit=kit, log=log)
    return models[("XORT_1", TYPICAL.name)], log.getvalue()


@pytest.fixture(scope="module")
def xor_model(xor_run):
    return xor_run[0]


def test_progress_lines(xor_run):
    # leakage, then every grid point for each of the two inputs
    runs = 1 + 2 * len(SMALL.slews) * len(SMALL.loads)
    lines = xor_run[1].splitlines()
    assert len(lines) == 4
    assert lines[0] == f"XORT_1 {TYPICAL.name}: started"
    # a line as each batch ends: leakage, the grid's corners (here the whole 2 x 2 grid), the rest
    assert re.fullmatch(rf"XORT_1 {TYPICAL.name}: leakage done, 1 run in \d+ s", lines[1])
    assert re.fullmatch(rf"XORT_1 {TYPICAL.name}: grid corners done, {runs} runs in \d+ s", lines[2])
    assert re.fullmatch(rf"XORT_1 {TYPICAL.name}: all done, {runs} runs in \d+ s", lines[3])


def test_non_unate_arcs_split_by_when(xor_model):
    found = {(arc.pin, arc.sense): liberty.liberty_when(arc.when) for arc in xor_model.timing}
    assert found == {("A", "positive_unate"): "!B", ("A", "negative_unate"): "B",
                     ("B", "positive_unate"): "!A", ("B", "negative_unate"): "A"}
    for arc in xor_model.timing:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = getattr(arc, name).values
            assert all(0 < value < 3 for row in values for value in row)
            # more load, more delay
            assert all(row[1] > row[0] for row in values)


def test_liberty_round_trip(xor_model, tmp_path):
    path = liberty.write([xor_model], tmp_path / "x.lib", "test")
    assert path.read_text().splitlines()[0] == "/* Generated by `test`; do not edit. */"
    top = liberty.read(path)
    assert top.name == "sulvo_typ_1p20V_27C"
    pin = top.child("cell", "XORT_1").child("pin", "X")
    assert pin.attributes["function"] == "A^B"
    timing = pin.children("timing")
    assert sorted(group.attributes.get("when") for group in timing) == ["!A", "!B", "A", "B"]
    arc = next(arc for arc in xor_model.timing if arc.pin == "A" and arc.sense == "positive_unate")
    group = next(group for group in timing if group.attributes["related_pin"] == "A"
                 and group.attributes["timing_sense"] == "positive_unate")
    assert liberty.lookup(group, "cell_rise", 2.5074, 0.3) == pytest.approx(arc.cell_rise.values[1][1], rel=1e-5)
    assert len(top.child("cell", "XORT_1").children("leakage_power")) == 4


# each cell's own tables, assembled into one library

def renamed(model, name):
    return dataclasses.replace(model, spec=dataclasses.replace(model.spec, name=name))


def test_library_from_tables_equals_one_write(xor_model, tmp_path):
    models = [xor_model, renamed(xor_model, "XORU_1")]
    whole = liberty.write(models, tmp_path / "whole.lib", "test").read_text()
    parts = [liberty.read_part(liberty.write([model], tmp_path / f"{model.spec.name}.lib", "test"), model.spec.name)
             for model in models]
    assembled = liberty.assemble(parts, tmp_path / "assembled.lib", "test").read_text()
    assert assembled == whole
    assert assembled.count("lu_table_template (") == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_assembled_max_transition_is_the_widest(xor_model, tmp_path, order):
    texts = []
    for name, value in (("XORT_1", "2.5074"), ("XORU_1", "3.25")):
        path = liberty.write([renamed(xor_model, name)], tmp_path / f"{name}.lib", "test")
        text = path.read_text()
        assert "  default_max_transition : 2.5074;" in text
        path.write_text(text.replace("  default_max_transition : 2.5074;", f"  default_max_transition : {value};"))
        texts.append(liberty.read_part(path, name))
    assembled = liberty.assemble([texts[index] for index in order], tmp_path / "x.lib", "test").read_text()
    assert "  default_max_transition : 3.25;" in assembled


@pytest.mark.parametrize("garble, said", [
    (lambda text: text.replace("  cell (XORT_1) {", "  cell (XORV_1) {"), r"holds cell \(XORV_1\), not cell XORT_1"),
    (lambda text: text[:-2], "not a one-cell Liberty file"),
    (lambda text: text.replace("  cell (XORT_1) {", "  cell (XORT_1) {\n  }\n  cell (XORT_1) {"), "2 cell groups"),
    (lambda text: text.replace("  default_max_transition", "  other_max_transition"), "no default_max_transition"),
    (lambda text: "", "not a one-cell Liberty file"),
])
def test_garbled_tables_fail(xor_model, tmp_path, garble, said):
    path = liberty.write([xor_model], tmp_path / "XORT_1.lib", "test")
    path.write_text(garble(path.read_text()))
    with pytest.raises(liberty.LibertyError, match=said):
        liberty.read_part(path, "XORT_1")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read_part(tmp_path / "XORT_1.lib", "XORT_1")


def test_clashing_templates_fail(xor_model, tmp_path):
    first = liberty.write([xor_model], tmp_path / "XORT_1.lib", "test")
    second = liberty.write([renamed(xor_model, "XORU_1")], tmp_path / "XORU_1.lib", "test")
    second.write_text(second.read_text().replace('index_1 ("0.0186, 2.5074");', 'index_1 ("0.02, 2.5074");', 1))
    with pytest.raises(liberty.LibertyError, match="template .* differs"):
        liberty.assemble([liberty.read_part(first, "XORT_1"), liberty.read_part(second, "XORU_1")],
                         tmp_path / "x.lib", "test")


def test_library_holds_every_cell_with_tables(xor_model, tmp_path):
    tables = tmp_path / "tables"
    liberty.write([xor_model], liberty.tables_path(tables, TYPICAL.name, "XORT_1"), "test")
    with pytest.raises(ch.CharacteriseError, match=r"not in the library, for want of tables: MAJ3_1 \(no "):
        ch.libraries(["MAJ3_1", "XORT_1"], [TYPICAL.name], tables, tmp_path / "lib")
    text = (tmp_path / "lib" / "sulvo_typ_1p20V_27C.lib").read_text()
    assert "cell (XORT_1)" in text and "MAJ3_1" not in text
    assert text.splitlines()[0] == "/* Generated by `sulvo liberty --corner typ_1p20V_27C XORT_1`; do not edit. */"

    with pytest.raises(ch.CharacteriseError, match="no library was written"):
        ch.libraries(["MAJ3_1"], [TYPICAL.name], tables, tmp_path / "lib")
    assert not (tmp_path / "lib" / "sulvo_typ_1p20V_27C.lib").exists()


def test_verilog_paths_with_conditions(xor_model, tmp_path, monkeypatch):
    # the test grid is 2 x 2, so the paths are read at its far corner
    monkeypatch.setattr(views, "SPECIFY_POINT", (2.5074, 0.3))
    path = liberty.write([xor_model], tmp_path / "x.lib", "test")
    spec = cell("XORT_1")
    slew, load, lines = views.paths(spec, liberty.read(path).child("cell", "XORT_1"))
    assert (slew, load) == (2.5074, 0.3)
    assert sum(line.startswith("if ((B == 1'b0)) (A => X)") for line in lines) == 1
    assert sum(line.startswith("if ((A == 1'b1)) (B => X)") for line in lines) == 1


# Liberty text

def test_garbled_liberty_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  cell (A) {\n    area : 1;\n")
    with pytest.raises(liberty.LibertyError):
        liberty.read(bad)
    bad.write_text("library (x) { area : ; }\n")
    with pytest.raises(liberty.LibertyError):
        liberty.read(bad)
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_lookup_off_the_grid_fails(xor_model, tmp_path):
    path = liberty.write([xor_model], tmp_path / "x.lib", "test")
    timing = liberty.read(path).child("cell", "XORT_1").child("pin", "X").children("timing")[0]
    with pytest.raises(liberty.LibertyError, match="grid point"):
        liberty.lookup(timing, "cell_rise", 0.1, 0.3)


def test_verilog_keeps_liberty_precedence():
    # Liberty binds ^ before &, Verilog the other way round
    tree = library.parse("A^B&C")
    assert views.expression(tree) == "((A ^ B) & C)"
    assert views.expression(library.parse("!(A|B)")) == "~(A | B)"


# corners and grid

def test_corners_of_the_limits():
    names = [corner.name for corner in ch.corners()]
    assert names == ["typ_1p20V_27C", "slow_1p08V_125C"]
    slow = ch.corners(names=["slow_1p08V_125C"])[0]
    assert (slow.process, slow.vdd, slow.temp) == ("ss", 1.08, 125)


def test_unknown_corner_fails():
    with pytest.raises(ch.CharacteriseError, match="nokit_corner"):
        ch.corners(names=["nokit_corner"])


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(ch.CharacteriseError):
        ch.corners(path)
    path.write_text("[[corner]\n")
    with pytest.raises(ch.CharacteriseError):
        ch.corners(path)


@pytest.mark.parametrize("inputs", [ch.SMALL_INPUTS, ch.SMALL_INPUTS + 1])
def test_grid_keeps_the_kit_ends_and_rises(kit, inputs):
    slews, loads = ch.kit_index(kit)
    grid = ch.default_grid(kit, inputs)
    assert (grid.slews[0], grid.slews[-1]) == (slews[0], slews[-1])
    assert (grid.loads[0], grid.loads[-1]) == (loads[0], loads[-1])
    for index in (grid.slews, grid.loads):
        assert all(later > earlier for earlier, later in zip(index, index[1:]))


def test_a_grid_past_the_kit_ends_fails(kit, monkeypatch):
    monkeypatch.setattr(ch, "LARGE_GRID", ((0.0186, 2.5074), (0.001, 0.5)))
    with pytest.raises(ch.CharacteriseError, match="load grid spans 0.001 to 0.5"):
        ch.default_grid(kit, ch.SMALL_INPUTS + 1)


def test_unknown_process_fails(kit):
    with pytest.raises(spice.SpiceError):
        spice.model_line(kit, "nokit")


def test_netlist_port_order_is_checked(tmp_path):
    netlist = tmp_path / "INVT_1.spice"
    netlist.write_text((CASES / "INVT_1.spice").read_text().replace(".subckt INVT_1 A Y", ".subckt INVT_1 Y A"))
    with pytest.raises(ch.CharacteriseError, match="ports"):
        ch.check_ports(cell("INVT_1"), netlist)


def test_characterising_without_extraction_fails(tmp_path):
    with pytest.raises(SulvoError, match="make extract"):
        ch.run(["MAJ3_1"], None, tmp_path / "lib", tmp_path / "work", build=tmp_path / "build")


def test_unknown_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="NOSUCH_1"):
        ch.library_cells(["NOSUCH_1"])


# the energy of an edge that switches several outputs, counted once: the characteriser's shares of one
# edge add up to the energy of a second simulation of that edge alone, integrated here

ONE_EDGE_DECK = """* {name}: one rising edge of {pin}
{model}
.temp {temp:g}
.include {netlist}
vsupply VDD 0 {vdd:g}
vground VSS 0 0
{sources}
xdut {ports} {name}
{loads}
.control
tran 1p {stop:g}n 0 1p
write run.raw v({first}) i(vsupply)
.endc
.end
"""


@pytest.mark.parametrize("name, pin, side", [
    ("XX2_1", "A", {"B": False}),
    ("CMPR42_1", "X2", {"X1": False, "X3": True, "X4": False, "CIN": True}),
])
def test_energy_of_an_edge_is_counted_once(kit, tmp_path, name, pin, side):
    spec = library.cell(name)
    netlist = Path(__file__).parent.parent / "cells" / f"{name}.spice"
    load, slew = 0.0648, 0.0186
    ramp = slew / (ch.HIGH - ch.LOW)
    leak = {values: 0.0 for values in itertools.product((False, True), repeat=len(spec.inputs))}
    job = ch.Job(spec, netlist, TYPICAL, pin, slew, load, tmp_path / "characterise", 1.5e-9, ramp * 1e-9, leak)
    state = tuple(sorted(side.items()))
    arcs = [arc for arc in ch.simulate(job, kit).arcs
            if arc.pin == pin and arc.pin_rising and tuple(sorted(arc.side)) == state]
    before = dict(side, **{pin: False})
    after = dict(side, **{pin: True})
    old, new = spec.outputs_for(before), spec.outputs_for(after)
    switching = [output for output in spec.outputs if old[output] != new[output]]
    assert len(switching) >= 2 and sorted(arc.output for arc in arcs) == sorted(switching)

    vdd = TYPICAL.vdd
    sources = [f"vin_{other.lower()} {other} 0 {vdd if level else 0:g}" for other, level in side.items()]
    sources.append(f"vin_{pin.lower()} {pin} 0 PWL(0 0 1n 0 {1 + ramp:.6g}n {vdd:g})")
    deck = ONE_EDGE_DECK.format(name=name, pin=pin, model=spice.model_line(kit, TYPICAL.process), temp=TYPICAL.temp,
                                netlist=netlist, vdd=vdd, sources="\n".join(sources), ports=" ".join(spec.ports),
                                loads="\n".join(f"c_{output.lower()} {output} 0 {load}p" for output in spec.outputs),
                                stop=4, first=switching[0])
    data = spice.read_raw(spice.run(deck, tmp_path / "edge", kit, raw="run.raw").raw)
    supplied = vdd * wave.integral(data["time"], -data["i(vsupply)"], 0.9e-9, 4e-9)
    # each output that rises took C V^2 from the supply into its load, the rest is the cell's
    internal = supplied - sum(load * 1e-12 * vdd * vdd for output in switching if new[output])
    assert sum(arc.energy for arc in arcs) * 1e-12 == pytest.approx(internal, rel=0.03)
