from pathlib import Path

import pytest

from sulvo import ROOT
from sulvo.groups import groups
from sulvo.library import cell as library_cell
from sulvo.netlist import read

CASES = Path(__file__).parent / "cases"
MIXED = CASES / "groups_mixed.spice"
MIXED_PORTS = ["A", "B", "S", "S_N", "Y", "P", "Z", "VDD", "VSS"]
MIXED_INPUTS = ["A", "B", "S", "S_N"]


def reversed_devices(path, tmp_path):
    lines = path.read_text().splitlines()
    slots = [index for index, line in enumerate(lines) if line.startswith("X")]
    devices = [lines[index] for index in slots]
    for index, line in zip(slots, reversed(devices)):
        lines[index] = line
    target = tmp_path / path.name
    target.write_text("\n".join(lines) + "\n")
    return target


def kinds(cell, inputs):
    return {frozenset(device.name for device in group.devices): group.kind for group in groups(cell, inputs)}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_mixed_groups_told_apart(order, tmp_path):
    path = MIXED if order == "as written" else reversed_devices(MIXED, tmp_path)
    cell = read(path, ports=MIXED_PORTS)
    assert kinds(cell, MIXED_INPUTS) == {
        frozenset({"XN0", "XP0"}): "tgate",
        frozenset({"XN1", "XN2"}): "pass",
        frozenset({"XN3", "XP3"}): "stack",
    }


def test_inputs_part_pass_groups():
    # the two halves of the module meet only at A and B, so they are one group when inputs are not boundaries
    ports = ["A", "B", "X", "XN", "VDD", "VSS"]
    cell = read(CASES / "groups_xx2m.spice", ports=ports)
    halves = {frozenset({"XP0", "XP1", "XN0", "XN1", "XN4"}), frozenset({"XN2", "XN3", "XP2", "XP3", "XP4"})}
    joined = kinds(cell, [])
    assert joined[frozenset().union(*halves)] == "pass"
    assert len(joined) == 3
    parted = kinds(cell, ["A", "B"])
    assert all(parted[half] == "pass" for half in halves) and len(parted) == 4


def test_xx2_groups():
    # the input inverters drive the module's pass sources, so A_N and B_N part the halves as A and B did
    spec = library_cell("XX2_1")
    cell = read(ROOT / "cells" / "XX2_1.spice", ports=spec.ports)
    expected = {
        frozenset({"XN7", "XP7"}): "stack",
        frozenset({"XN8", "XP8"}): "stack",
        frozenset({"XP0", "XP1", "XN0", "XN1", "XN4"}): "pass",
        frozenset({"XN2", "XN3", "XP2", "XP3", "XP4"}): "pass",
        frozenset({"XN5", "XP5"}): "stack",
        frozenset({"XN6", "XP6"}): "stack",
    }
    assert kinds(cell, spec.inputs) == expected
    assert kinds(cell, []) == expected


def test_mux2t_groups():
    # the two gates into M_N make a 2:1 multiplexer, so they are placed as one group
    spec = library_cell("MUX2T_1")
    cell = read(ROOT / "cells" / "MUX2T_1.spice", ports=spec.ports)
    assert kinds(cell, spec.inputs) == {
        frozenset({"XN0", "XP0"}): "stack",
        frozenset({"XN1", "XP1"}): "stack",
        frozenset({"XN2", "XP2"}): "stack",
        frozenset({"XN3", "XP3", "XN4", "XP4"}): "pass",
        frozenset({"XN5", "XP5"}): "stack",
    }


INVERTER_AND_PAIR = """* inverter into an NMOS pass pair, and a feedback pair
.subckt peel A B Y VDD VSS
XN0 A_N A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 A_N A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Y A_N B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN2 Y B A_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN3 Y Z VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP3 Z Y VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN4 Z Y B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
.ends
"""


def test_an_inverter_pmos_is_taken_once(tmp_path):
    # two NMOS in parallel under one PMOS: one of them pairs with it, the other stays with the pass devices
    path = tmp_path / "peel.spice"
    path.write_text(INVERTER_AND_PAIR.replace(
        "XP0 A_N A VDD VDD", "XN5 A_N A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\nXP0 A_N A VDD VDD"))
    found = kinds(read(path, ports=["A", "B", "Y", "VDD", "VSS"]), ["A", "B"])
    members = [name for group in found for name in group]
    assert sorted(members) == sorted(set(members))
    assert frozenset({"XN0", "XP0"}) in found


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_inverter_inside_a_pass_component_is_a_stack(tmp_path, order):
    path = tmp_path / "peel.spice"
    path.write_text(INVERTER_AND_PAIR)
    if order == "reversed":
        (tmp_path / "reversed").mkdir()
        path = reversed_devices(path, tmp_path / "reversed")
    found = kinds(read(path, ports=["A", "B", "Y", "VDD", "VSS"]), ["A", "B"])
    # XN3 and XP3 sit on the rails with crossed gates and drains, so they are no inverter
    assert found == {frozenset({"XN0", "XP0"}): "stack",
                     frozenset({"XN1", "XN2", "XN3"}): "pass",
                     frozenset({"XP3", "XN4"}): "pass"}


# transmission gates from D0, D1 and D2 into Y, with an inverter on Y; the selects come from outside
GATES = """* {name}
.subckt {name} {ports}
{devices}
XN9 Z Y VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP9 Z Y VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""
GATE_INPUTS = ["D0", "D1", "D2", "S", "S_N", "T", "T_N"]


def gate(number, output, data, n_gate, p_gate):
    return (f"XN{number} {output} {n_gate} {data} VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1\n"
            f"XP{number} {output} {p_gate} {data} VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1")


def gate_groups(tmp_path, *gates, order="as written"):
    """Groups of the gates, without the inverter's."""
    devices = "\n".join(gates)
    words = set(devices.split())
    inputs = [net for net in GATE_INPUTS if net in words]
    ports = inputs + [net for net in ("Y", "Z2") if net in words] + ["Z", "VDD", "VSS"]
    path = tmp_path / "gates.spice"
    path.write_text(GATES.format(name="gates", ports=" ".join(ports), devices=devices))
    if order == "reversed":
        (tmp_path / "reversed").mkdir()
        path = reversed_devices(path, tmp_path / "reversed")
    found = kinds(read(path, ports=ports), inputs)
    return {devices: kind for devices, kind in found.items() if "XN9" not in devices}


def pair(first, second):
    return frozenset({f"XN{first}", f"XP{first}", f"XN{second}", f"XP{second}"})


def alone(number):
    return frozenset({f"XN{number}", f"XP{number}"})


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_multiplexer_pair(tmp_path, order):
    found = gate_groups(tmp_path, gate(0, "Y", "D0", "S_N", "S"), gate(1, "Y", "D1", "S", "S_N"), order=order)
    assert found == {pair(0, 1): "pass"}


def test_swapped_selects_are_no_pair(tmp_path):
    # both gates pass while S is high: no multiplexer, so each keeps its own split column
    found = gate_groups(tmp_path, gate(0, "Y", "D0", "S", "S_N"), gate(1, "Y", "D1", "S", "S_N"))
    assert found == {alone(0): "tgate", alone(1): "tgate"}


def test_other_selects_are_no_pair(tmp_path):
    found = gate_groups(tmp_path, gate(0, "Y", "D0", "S_N", "S"), gate(1, "Y", "D1", "T", "T_N"))
    assert found == {alone(0): "tgate", alone(1): "tgate"}


def test_pair_at_an_input_is_no_pair(tmp_path):
    # the two gates meet only at D0, which is driven from outside the cell
    found = gate_groups(tmp_path, gate(0, "Y", "D0", "S_N", "S"), gate(1, "Z2", "D0", "S", "S_N"))
    assert found == {alone(0): "tgate", alone(1): "tgate"}


def test_pair_at_a_driven_net_is_no_pair(tmp_path):
    # an inverter drives D_N, so the gates that meet there are two ends of a wire, not a multiplexer
    inverter = ("XN7 D_N D2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n"
                "XP7 D_N D2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1")
    found = gate_groups(tmp_path, inverter, gate(0, "Y", "D_N", "S_N", "S"), gate(1, "Z2", "D_N", "S", "S_N"))
    assert found[alone(0)] == "tgate" and found[alone(1)] == "tgate"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_third_gate_on_a_pair_stays_alone(tmp_path, order):
    found = gate_groups(tmp_path, gate(0, "Y", "D0", "S_N", "S"), gate(1, "Y", "D1", "S", "S_N"),
                        gate(2, "Y", "D2", "S_N", "S"), order=order)
    # the same pair whatever the order of the netlist's lines
    assert found == {pair(0, 1): "pass", alone(2): "tgate"}


def test_pair_at_a_pass_driven_net_is_no_pair(tmp_path):
    # an NMOS pass pair drives D, so the gates that meet there are two ends of a wire
    passing = ("XN7 D D0 D1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1\n"
               "XN8 D D1 D0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1")
    found = gate_groups(tmp_path, passing, gate(0, "Y", "D", "S", "S_N"), gate(1, "Z2", "D", "S_N", "S"))
    assert found[alone(0)] == "tgate" and found[alone(1)] == "tgate"
