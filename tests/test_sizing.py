import os
import re
import sys
from pathlib import Path

import pytest

from sulvo import ROOT, SulvoError, library
from sulvo.netlist import read

sys.path.insert(0, str(ROOT / "benches"))
import lowvdd  # noqa: E402

XX2 = library.cell("XX2_1")
MUX = library.cell("MUX2T_1")
XX2_NETLIST = ROOT / "cells" / "XX2_1.spice"
XX2_ROLES = lowvdd.ROLES["XX2_1"]
WALK = lowvdd.sequence(2 ** len(XX2.inputs))
NODES = lowvdd.inner_nodes(XX2, lowvdd.NODES["XX2_1"])
VDD = 0.5


def xx2_cell():
    return read(XX2_NETLIST, "XX2_1", ports=XX2.ports)


def widths(*named, nmos=None, pmos=None):
    return lowvdd.device_widths(xx2_cell(), XX2, XX2_ROLES, nmos, pmos, named)


def ideal(vdd=VDD):
    """Ngspice's lines for every sample of XX2_1 at its rail, and the values by sample name."""
    values = {}
    for step, vector in enumerate(WALK):
        inputs = dict(zip(XX2.inputs, lowvdd.bits(vector, len(XX2.inputs))))
        for _, prefix, _, function in lowvdd.probes(XX2, NODES):
            values[f"{prefix}_{step:03d}"] = vdd if function.evaluate(inputs) else 0.0
    return values


def text(values):
    return "".join(f"{name:<20}=  {value:e}\n" for name, value in values.items())


# widths on the grid and as the kit writes them

@pytest.mark.parametrize("width, nm", [(0.64, 640), (0.645, 645), (0.15, 150), (1.24, 1240)])
def test_width_on_the_grid(width, nm):
    assert lowvdd.nanometres(width) == nm


@pytest.mark.parametrize("width", [0.6425, 0.642, float("nan")])
def test_width_off_the_grid_fails(width):
    with pytest.raises(SulvoError, match="not a multiple of 5 nm"):
        lowvdd.nanometres(width)


@pytest.mark.parametrize("nm, written", [(640, "640.00n"), (995, "995.00n"), (1000, "1.00u"), (1120, "1.12u"), (1005, "1.005u")])
def test_width_text_as_the_kit(nm, written):
    assert lowvdd.width_text(nm) == written


def test_assignment():
    assert lowvdd.assignment("pass_p=0.84") == ("pass_p", 840)


@pytest.mark.parametrize("given, message", [("pass_p", "not NAME=UM"), ("=0.84", "not NAME=UM"),
                                            ("pass_p=wide", "no number"), ("pass_p=", "no number"),
                                            ("pass_p=0.8425", "multiple of 5 nm")])
def test_garbled_assignment_fails(given, message):
    with pytest.raises(SulvoError, match=message):
        lowvdd.assignment(given)


# widths by role

def test_roles_set_their_devices_only():
    assert widths(("pass_p", 1240), ("series_n", 960), ("feedback_p", 420)) == {
        "XP0": 1240, "XP1": 1240, "XN0": 960, "XN1": 960, "XP4": 420}
    assert widths(("pass_n", 420), ("series_p", 1000), ("feedback_n", 300)) == {
        "XN2": 420, "XN3": 420, "XP2": 1000, "XP3": 1000, "XN4": 300}


def test_every_role_names_devices_of_the_cell():
    for name, table in lowvdd.ROLES.items():
        devices = {device.name for device in read(ROOT / "cells" / f"{name}.spice", name).devices}
        members = [member for group in table.values() for member in group]
        assert len(members) == len(set(members)) and set(members) <= devices


def test_nmos_and_pmos_leave_the_output_stages():
    assert widths(nmos=960, pmos=1240) == {
        "XP0": 1240, "XP1": 1240, "XN0": 960, "XN1": 960, "XN2": 960, "XN3": 960,
        "XP2": 1240, "XP3": 1240, "XP4": 1240, "XN4": 960, "XN7": 960, "XN8": 960, "XP7": 1240, "XP8": 1240}


def test_a_role_after_nmos_wins():
    assert widths(("feedback_n", 300), nmos=960)["XN4"] == 300


def test_single_device_by_name():
    assert widths(("XP4", 300)) == {"XP4": 300}


@pytest.mark.parametrize("role, nm", [("feedback_n", 960), ("feedback_p", 1240), ("feedback_n", 150), ("feedback_p", 150)])
def test_width_at_a_limit_passes(role, nm):
    assert set(widths((role, nm)).values()) == {nm}


@pytest.mark.parametrize("role, nm", [("feedback_n", 965), ("feedback_p", 1245), ("feedback_n", 145), ("feedback_p", 145)])
def test_width_past_a_limit_fails(role, nm):
    with pytest.raises(SulvoError, match="is outside"):
        widths((role, nm))


def test_nmos_past_its_limit_fails():
    with pytest.raises(SulvoError, match="XN7 at 0.965 um is outside 0.15 to 0.96 um"):
        widths(nmos=965)


def test_unknown_role_fails():
    with pytest.raises(SulvoError, match="no role or device pass"):
        widths(("pass", 640))


def test_output_stage_fails():
    with pytest.raises(SulvoError, match="XP5 drives an output"):
        widths(("XP5", 1240))


def test_role_of_a_missing_device_fails():
    with pytest.raises(SulvoError, match="role keeper names XP9"):
        lowvdd.device_widths(xx2_cell(), XX2, {"keeper": ["XP4", "XP9"]}, None, None, [("keeper", 300)])


@pytest.mark.parametrize("order", [1, -1])
def test_device_named_twice_fails(order):
    named = [("feedback_p", 300), ("XP4", 420)][::order]
    with pytest.raises(SulvoError, match="XP4 is given a width by both"):
        widths(*named)


# sized netlist

def test_sized_netlist_changes_only_w(tmp_path):
    target = lowvdd.sized_netlist(XX2_NETLIST, XX2, {"XP0": 1240, "XN4": 645}, tmp_path / "XX2_1.spice")
    before, after = XX2_NETLIST.read_text().splitlines(), target.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 2
    assert changed[0][1] == "XP0 XOR A_N B_N VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1"
    assert changed[1][1] == "XN4 XOR XNOR VSS VSS sg13_lv_nmos w=645.00n l=130.00n ng=1 m=1"


def test_width_on_a_continuation_line_fails(tmp_path):
    source = tmp_path / "source" / "XX2_1.spice"
    source.parent.mkdir()
    folded = re.sub(r"^(XP4 .*sg13_lv_pmos) (w=\S+)", r"\1\n+ \2", XX2_NETLIST.read_text(), flags=re.MULTILINE)
    assert "\n+ w=" in folded
    source.write_text(folded)
    width = {device.name: device.w for device in xx2_cell().devices}["XP4"]
    with pytest.raises(SulvoError, match=f"XP4 reads back as {width:g} um, not 0.50 um"):
        lowvdd.sized_netlist(source, XX2, {"XP4": 500}, tmp_path / "XX2_1.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SulvoError, match="cannot read"):
        lowvdd.sized_netlist(tmp_path / "XX2_1.spice", XX2, {"XP4": 420}, tmp_path / "out.spice")


def test_garbled_netlist_fails(tmp_path):
    source = tmp_path / "XX2_1.spice"
    garbled = re.sub(r"^(XP4 .*)w=\S+", r"\1w=wide", XX2_NETLIST.read_text(), flags=re.MULTILINE)
    assert "w=wide" in garbled
    source.write_text(garbled)
    with pytest.raises(SulvoError):
        lowvdd.sized_netlist(source, XX2, {"XP4": 420}, tmp_path / "out.spice")


# inner nodes

def test_inner_nodes_are_sampled():
    lines = lowvdd.stimulus(XX2, WALK, VDD, NODES).splitlines()
    assert ".meas tran s_xdut_xor_000 find v(xdut.xor) at=99.5n" in lines
    assert ".meas tran s_xdut_xnor_012 find v(xdut.xnor) at=1299.5n" in lines
    assert sum(line.startswith(".meas") for line in lines) == 6 * len(WALK)


def test_every_node_table_parses():
    for name, table in lowvdd.NODES.items():
        assert set(lowvdd.inner_nodes(library.cell(name), table)) == set(table)


@pytest.mark.parametrize("table, message", [({"xor": "A^"}, "node xor"), ({"xor": "A^C"}, "C is not an input"),
                                            ({"XOR": "A^B"}, "not a lower-case net name"),
                                            ({"x.or": "A^B"}, "not a lower-case net name")])
def test_garbled_node_fails(table, message):
    with pytest.raises(SulvoError, match=message):
        lowvdd.inner_nodes(XX2, table)


def test_node_and_output_sharing_a_sample_name_fails():
    spec = library.CellSpec("T", "", ["A"], ["XDUT_M"], {"XDUT_M": library.parse("A")}, {})
    with pytest.raises(SulvoError, match="s_xdut_m"):
        lowvdd.probes(spec, lowvdd.inner_nodes(spec, {"m": "!A"}))


def test_ideal_nodes_pass():
    assert lowvdd.judge(XX2, WALK, VDD, ideal(), NODES) == (True, None)


@pytest.mark.parametrize("fraction, passed", [(0.099, True), (0.101, False)])
def test_low_node_within_ten_percent(fraction, passed):
    values = ideal()
    step = next(step for step in range(1, len(WALK)) if values[f"s_xdut_xor_{step:03d}"] == 0.0)
    values[f"s_xdut_xor_{step:03d}"] = fraction * VDD
    passed_now, failure = lowvdd.judge(XX2, WALK, VDD, values, NODES)
    assert passed_now is passed
    if not passed:
        assert failure == f"xdut.xor at {fraction * VDD:.3f} V for {WALK[step - 1]:02b} to {WALK[step]:02b}"


@pytest.mark.parametrize("fraction, passed", [(0.901, True), (0.899, False)])
def test_high_node_within_ten_percent(fraction, passed):
    values = ideal()
    step = next(step for step in range(len(WALK)) if values[f"s_xdut_xnor_{step:03d}"] == VDD)
    values[f"s_xdut_xnor_{step:03d}"] = fraction * VDD
    assert lowvdd.judge(XX2, WALK, VDD, values, NODES)[0] is passed


def test_weak_level_on_a_node_fails_with_good_outputs():
    # the XNOR node at VDD - Vtn for 11 is only caught on the node itself when the inverter still switches
    values = ideal()
    step = WALK.index(3)
    values[f"s_xdut_xnor_{step:03d}"] = 0.6 * VDD
    assert lowvdd.judge(XX2, WALK, VDD, values)[0] is True
    assert lowvdd.judge(XX2, WALK, VDD, values, NODES)[0] is False


def test_missing_node_sample_fails():
    values = ideal()
    del values["s_xdut_xnor_005"]
    with pytest.raises(SulvoError, match="no sample s_xdut_xnor_005"):
        lowvdd.judge(XX2, WALK, VDD, lowvdd.read_samples(text(values)), NODES)


def test_nan_node_sample_fails():
    values = ideal()
    values["s_xdut_xor_000"] = float("nan")
    with pytest.raises(SulvoError, match="sample s_xdut_xor_000 is not a number"):
        lowvdd.judge(XX2, WALK, VDD, lowvdd.read_samples(text(values)), NODES)


# supplies from the command line

@pytest.mark.parametrize("volts, mv", [(1.32, 1320), (0.15, 150), (1.08, 1080), (0.485, 485)])
def test_supply_in_range(volts, mv):
    assert lowvdd.millivolts(volts) == mv


@pytest.mark.parametrize("volts", [1.321, 0.149, 0.4855, float("nan")])
def test_supply_out_of_range_fails(volts):
    with pytest.raises(SulvoError, match="is not whole mV from 0.15 to 1.32 V"):
        lowvdd.millivolts(volts)


@pytest.mark.parametrize("given", ["m", "m=", "=A", "m= "])
def test_garbled_node_option_fails(given):
    with pytest.raises(SulvoError, match="not NODE=FUNCTION"):
        lowvdd.node_text(given)


# whole runs with a stand-in ngspice

@pytest.fixture
def ngspice(fake_ngspice):
    def answer(values, code=0):
        fake_ngspice(text(values), code)

    return answer


def main(tmp_path, monkeypatch, *options, cell="XX2_1"):
    monkeypatch.setattr(sys, "argv", ["lowvdd.py", "--cell", cell, "--out", str(tmp_path / "out"), *options])
    return lowvdd.main()


def test_bench_counts_node_samples(ngspice, tmp_path):
    values = ideal()
    del values["s_xdut_xor_012"]
    ngspice(values)
    bench = lowvdd.Bench(XX2, tmp_path / "deck.spice", XX2_NETLIST, tmp_path / "runs", tmp_path / "kit", NODES)
    with pytest.raises(SulvoError, match="ngspice exit 0, 77 of 78 samples"):
        bench.run("ss", -40, 500)


STALLING = """#!/bin/sh
if grep -q reltol run.spice; then cat "$FAKE_NGSPICE_OUT"; exit 0; fi
echo "doAnalyses: TRAN:  Timestep too small; trouble with node xdut.a_n"
exit 1
"""


def test_a_stalled_run_is_repeated_once_with_a_tighter_tolerance(ngspice, tmp_path):
    ngspice(ideal())
    fake = Path(os.environ["PATH"].split(os.pathsep)[0]) / "ngspice"
    fake.write_text(STALLING)
    bench = lowvdd.Bench(XX2, tmp_path / "deck.spice", XX2_NETLIST, tmp_path / "runs", tmp_path / "kit", NODES)
    assert bench.run("ss", -40, 500) == (True, None)
    folder = tmp_path / "runs" / "ss_-40C" / "500mV"
    assert lowvdd.RETRY_OPTION in (folder / "run.spice").read_text()
    assert "Timestep too small" in (folder / "ngspice_stalled.log").read_text()


def test_a_run_that_stalls_twice_fails_its_supply(ngspice, tmp_path):
    # the supply is not shown to work, so the search counts it as failed and says why
    ngspice(ideal())
    fake = Path(os.environ["PATH"].split(os.pathsep)[0]) / "ngspice"
    fake.write_text(STALLING.replace("grep -q reltol run.spice", "false"))
    bench = lowvdd.Bench(XX2, tmp_path / "deck.spice", XX2_NETLIST, tmp_path / "runs", tmp_path / "kit", NODES)
    passed, failure = bench.run("ss", -40, 500)
    assert not passed
    assert failure.startswith("ngspice stopped twice (Timestep too small), see ")


def test_supplies_pass(ngspice, tmp_path, monkeypatch, capsys):
    ngspice(ideal(1.2))
    code = main(tmp_path, monkeypatch, "--supplies", "1.2", "--corners", "ss", "--temperatures", "-40",
                "--width", "feedback_p=0.42")
    assert code == 0
    assert "| ss | pass |" in capsys.readouterr().out
    netlist = tmp_path / "out" / "XX2_1" / "feedback_p0.42" / "XX2_1.spice"
    assert "XP4 XNOR XOR VDD VDD sg13_lv_pmos w=420.00n" in netlist.read_text()


def test_supplies_fail_on_a_node(ngspice, tmp_path, monkeypatch, capsys):
    values = ideal(1.2)
    values["s_xdut_xnor_000"] = 0.9
    ngspice(values)
    assert main(tmp_path, monkeypatch, "--supplies", "1.2", "--corners", "ss", "--temperatures", "-40") == 1
    out = capsys.readouterr().out
    assert "| ss | fail |" in out and "xdut.xnor at 0.900 V for the first vector" in out


def test_supplies_fail_on_an_ngspice_error(ngspice, tmp_path, monkeypatch, capsys):
    ngspice(ideal(1.2), code=1)
    assert main(tmp_path, monkeypatch, "--supplies", "1.2", "--corners", "ss", "--temperatures", "-40") == 1
    assert "ngspice exit 1" in capsys.readouterr().err


def test_garbled_width_stops_before_any_run(ngspice, tmp_path, monkeypatch, capsys):
    ngspice(ideal(1.2))
    assert main(tmp_path, monkeypatch, "--supplies", "1.2", "--width", "feedback_p") == 1
    assert "not NAME=UM" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_supply_out_of_range_stops_before_any_run(ngspice, tmp_path, monkeypatch, capsys):
    ngspice(ideal(1.2))
    assert main(tmp_path, monkeypatch, "--supplies", "1.2", "1.4") == 1
    assert "1.4 V is not whole mV" in capsys.readouterr().err
    assert not list((tmp_path / "out").rglob("ngspice.log"))


def test_search_fails_when_a_corner_has_no_minimum(ngspice, tmp_path, monkeypatch, capsys):
    # every supply gives XX2_1 outputs at 1.0 V rails, so 1.32 V fails
    ngspice(ideal(1.0))
    assert main(tmp_path, monkeypatch, "--corners", "tt", "--temperatures", "27") == 1
    out = capsys.readouterr().out
    assert "| tt | none up to 1.32 V |" in out and "highest minimum: none up to 1.32 V" in out


def test_maj3_sizing_by_type_as_before(ngspice, tmp_path, monkeypatch):
    # no samples, so the run fails once the netlist is written
    ngspice({})
    assert main(tmp_path, monkeypatch, "--nmos", "0.96", "--pmos", "1.0", "--supplies", "1.2", "--corners", "ss",
                "--temperatures", "-40", cell="MAJ3_1") == 1
    lines = (tmp_path / "out" / "MAJ3_1" / "n0.96_p1.00" / "MAJ3_1.spice").read_text().splitlines()
    assert "XP0 MAJ_N A PU_AB VDD sg13_lv_pmos w=1.00u l=130.00n ng=1 m=1" in lines
    assert "XN4 PD_C B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1" in lines
    assert "XP5 X MAJ_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1" in lines


def test_limits_come_from_the_template_and_rules():
    # the widest fingers are the template's bands (0.48 to 1.44 um, 2.06 to 3.30 um), Act.a is 0.15 um, the grid 5 nm
    assert lowvdd.limits() == ({"n": 960, "p": 1240}, 150, 5)
