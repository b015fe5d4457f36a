import re
import sys

import pytest

from sulvo import ROOT, SulvoError, library

sys.path.insert(0, str(ROOT / "benches"))
import lowvdd  # noqa: E402

SPEC = library.cell("MAJ3_1")
WALK = lowvdd.sequence(2 ** len(SPEC.inputs))
VDD = 0.49


def fake_attempt(passes):
    """A supply runner that answers from passes(millivolts) and keeps the supplies it was asked for."""
    asked = []

    def attempt(millivolts):
        asked.append(millivolts)
        return passes(millivolts)

    return attempt, asked


def levels():
    """The expected level of X at every step of the walk."""
    width = len(SPEC.inputs)
    return [SPEC.outputs_for(dict(zip(SPEC.inputs, lowvdd.bits(vector, width))))["X"] for vector in WALK]


def ngspice_text(values):
    return "".join(f"s_x_{step:03d}             =  {value:e}\n" for step, value in enumerate(values))


def ideal(vdd=VDD):
    return [vdd if level else 0.0 for level in levels()]


# supply search

def test_search_steps_coarse_then_fine():
    attempt, asked = fake_attempt(lambda millivolts: millivolts >= 490)
    assert lowvdd.lowest_supply(attempt) == 490
    assert asked == list(range(1320, 469, -50)) + [510, 500, 490, 480]


def test_search_minimum_on_a_coarse_step():
    attempt, asked = fake_attempt(lambda millivolts: millivolts >= 470)
    assert lowvdd.lowest_supply(attempt) == 470
    assert asked[-3:] == [470, 420, 460]


def test_search_fails_at_top():
    attempt, asked = fake_attempt(lambda millivolts: millivolts > 1320)
    assert lowvdd.lowest_supply(attempt) is None
    assert asked == [1320]


def test_search_passes_only_at_top():
    attempt, asked = fake_attempt(lambda millivolts: millivolts >= 1320)
    assert lowvdd.lowest_supply(attempt) == 1320
    assert asked == [1320, 1270, 1310]


def test_search_passes_everywhere():
    attempt, asked = fake_attempt(lambda millivolts: True)
    assert lowvdd.lowest_supply(attempt) == 150
    assert min(asked) == 150
    assert asked[-3:] == [170, 160, 150]


def test_search_fails_at_floor():
    attempt, asked = fake_attempt(lambda millivolts: millivolts >= 160)
    assert lowvdd.lowest_supply(attempt) == 160
    assert asked[-3:] == [170, 160, 150]


def test_search_stops_at_a_coarse_failure_above_passes():
    # fails at 1.02 V only, above a range that passes down to 0.50 V
    attempt, asked = fake_attempt(lambda millivolts: millivolts != 1020 and millivolts >= 500)
    assert lowvdd.lowest_supply(attempt) == 1030
    assert 970 not in asked


def test_search_stops_at_a_fine_failure_above_passes():
    # 0.97 V fails, so the fine steps run 1.01 and 1.00 V, and 1.00 V fails while 0.95 V would pass
    attempt, asked = fake_attempt(lambda millivolts: millivolts not in (1000, 970))
    assert lowvdd.lowest_supply(attempt) == 1010
    assert asked[-3:] == [970, 1010, 1000]


@pytest.mark.xfail(strict=True, reason="the coarse steps from 1.32 V are 1.02 and 0.97 V, so a failure at "
                   "1.00 V alone is never run and the search reports a minimum below it")
def test_search_minimum_above_a_failure_between_coarse_steps():
    attempt, asked = fake_attempt(lambda millivolts: millivolts != 1000 and millivolts >= 500)
    assert lowvdd.lowest_supply(attempt) > 1000


def test_search_result_and_description():
    def run(corner, temperature, millivolts):
        passed = millivolts >= 490
        return passed, None if passed else "X at 0.300 V for 000 to 011"

    bench = object.__new__(lowvdd.Bench)
    bench.run = run
    result = bench.search("ss", -40)
    assert result["minimum"] == 490 and result["floor"] is False
    assert result["steps"][-1] == {"mV": 480, "pass": False, "failure": "X at 0.300 V for 000 to 011"}
    assert lowvdd.describe(result) == "0.49 V"

    bench.run = lambda corner, temperature, millivolts: (True, None)
    assert lowvdd.describe(bench.search("ff", 125)) == "0.15 V or less"

    bench.run = lambda corner, temperature, millivolts: (False, "X at 0.000 V for the first vector")
    result = bench.search("ss", -40)
    assert result["minimum"] is None and len(result["steps"]) == 1
    assert lowvdd.describe(result) == "none up to 1.32 V"


# highest minimum over corners

@pytest.mark.parametrize("order", [1, -1])
def test_highest_minimum_in_either_order(order):
    minima = dict(list({("ff", 125): 160, ("ss", -40): 490, ("tt", 27): 420}.items())[::order])
    assert lowvdd.highest(minima) == ("ss", -40)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_none_when_a_corner_has_no_minimum(order):
    minima = dict(list({("ss", -40): None, ("ff", 125): 160}.items())[::order])
    assert lowvdd.highest(minima) is None


def test_highest_of_nothing_fails():
    with pytest.raises(SulvoError):
        lowvdd.highest({})


# settle rule

def test_ideal_samples_pass():
    assert lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(ngspice_text(ideal()))) == (True, None)


@pytest.mark.parametrize("fraction, passed", [(0.099, True), (0.101, False)])
def test_low_output_within_ten_percent(fraction, passed):
    step = levels().index(False, 1)
    values = ideal()
    values[step] = fraction * VDD
    result = lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(ngspice_text(values)))
    assert result[0] is passed
    if not passed:
        width = len(SPEC.inputs)
        assert result[1] == f"X at {values[step]:.3f} V for {WALK[step - 1]:0{width}b} to {WALK[step]:0{width}b}"


@pytest.mark.parametrize("fraction, passed", [(0.901, True), (0.899, False)])
def test_high_output_within_ten_percent(fraction, passed):
    step = levels().index(True)
    values = ideal()
    values[step] = fraction * VDD
    result = lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(ngspice_text(values)))
    assert result[0] is passed


def test_first_and_last_samples_are_judged():
    for step in (0, len(WALK) - 1):
        values = ideal()
        values[step] = VDD / 2
        passed, failure = lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(ngspice_text(values)))
        assert not passed
        if step == 0:
            assert failure.endswith("for the first vector")


# missing or garbled output

def test_no_measurement_lines_fail():
    text = "Circuit: * MAJ3_1 at low supply\nError: no such subcircuit MAJ3_1\n"
    with pytest.raises(SulvoError, match="no sample s_x_000"):
        lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(text))


def test_missing_sample_fails():
    lines = ngspice_text(ideal()).splitlines(keepends=True)
    del lines[17]
    with pytest.raises(SulvoError, match="s_x_017"):
        lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples("".join(lines)))


def test_failed_measurement_fails():
    # ngspice prints no value line for a measurement it could not make
    lines = ngspice_text(ideal()).splitlines(keepends=True)
    lines[30] = "Error: measure  s_x_030  find(AT) : out of interval\n .meas tran s_x_030 find v(X) at=3099.5n failed!\n"
    text = "".join(lines)
    with pytest.raises(SulvoError, match="s_x_030"):
        lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(text))


def test_nan_sample_fails():
    text = ngspice_text(ideal()).replace("s_x_000             =  0.000000e+00", "s_x_000             =  nan")
    with pytest.raises(SulvoError, match="sample s_x_000 is not a number"):
        lowvdd.judge(SPEC, WALK, VDD, lowvdd.read_samples(text))


# one run with a stand-in ngspice

@pytest.fixture
def bench(tmp_path, fake_ngspice):
    def make(text, code=0):
        fake_ngspice(text, code)
        return lowvdd.Bench(SPEC, tmp_path / "deck.spice", tmp_path / "MAJ3_1.spice", tmp_path / "runs", tmp_path / "kit")

    return make


def test_run_passes_on_clean_output(bench):
    assert bench(ngspice_text(ideal())).run("ss", -40, 490) == (True, None)


def test_run_fails_without_samples(bench, tmp_path):
    with pytest.raises(SulvoError, match=r"ngspice\.log: ngspice exit 0, 0 of 57 samples"):
        bench("Error: no such subcircuit MAJ3_1\n").run("ss", -40, 490)
    assert (tmp_path / "runs" / "ss_-40C" / "490mV" / "ngspice.log").is_file()


def test_run_fails_on_exit_code(bench):
    with pytest.raises(SulvoError, match="ngspice exit 1, 57 of 57"):
        bench(ngspice_text(ideal()), code=1).run("ss", -40, 490)


def test_negative_nan_sample_fails_with_the_run_named(bench, tmp_path):
    text = ngspice_text(ideal()).replace("s_x_000             =  0.000000e+00", "s_x_000             =  -nan")
    log = tmp_path / "runs" / "ss_-40C" / "490mV" / "ngspice.log"
    with pytest.raises(SulvoError, match=re.escape(f"{log}: sample s_x_000 is not a number")):
        bench(text).run("ss", -40, 490)
    assert log.read_text() == text


def test_a_run_that_stalls_twice_is_a_failed_supply(bench, tmp_path):
    # both the run and its retry stop on the step size: the supply is not shown to work
    stalled = "doAnalyses: TRAN:  Timestep too small; time = 5.1e-06, timestep = 1e-22: trouble with node\n"
    assert bench(stalled, code=1).run("tt", -40, 520) == (
        False, f"ngspice stopped twice (Timestep too small), see {tmp_path / 'runs' / 'tt_-40C' / '520mV' / 'ngspice.log'}")
    assert (tmp_path / "runs" / "tt_-40C" / "520mV" / "ngspice_stalled.log").is_file()


def test_a_run_that_fails_otherwise_still_stops_the_bench(bench):
    with pytest.raises(SulvoError, match="ngspice exit 1"):
        bench("Error: unknown model sg13_lv_nmos\n", code=1).run("tt", -40, 520)
