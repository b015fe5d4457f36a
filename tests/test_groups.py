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
    # the two halves of XX2_1 meet only at A and B, so they are one group when inputs are not boundaries
    spec = library_cell("XX2_1")
    cell = read(ROOT / "cells" / "XX2_1.spice", ports=spec.ports)
    joined = kinds(cell, [])
    assert joined[frozenset({"XP0", "XP1", "XN0", "XN1", "XN4", "XN2", "XN3", "XP2", "XP3", "XP4"})] == "pass"
    assert len(joined) == 3


def test_xx2_groups():
    spec = library_cell("XX2_1")
    cell = read(ROOT / "cells" / "XX2_1.spice", ports=spec.ports)
    assert kinds(cell, spec.inputs) == {
        frozenset({"XP0", "XP1", "XN0", "XN1", "XN4"}): "pass",
        frozenset({"XN2", "XN3", "XP2", "XP3", "XP4"}): "pass",
        frozenset({"XN5", "XP5"}): "stack",
        frozenset({"XN6", "XP6"}): "stack",
    }


def test_mux2t_groups():
    spec = library_cell("MUX2T_1")
    cell = read(ROOT / "cells" / "MUX2T_1.spice", ports=spec.ports)
    assert kinds(cell, spec.inputs) == {
        frozenset({"XN0", "XP0"}): "stack",
        frozenset({"XN1", "XP1"}): "tgate",
        frozenset({"XN2", "XP2"}): "tgate",
        frozenset({"XN3", "XP3"}): "stack",
        frozenset({"XN4", "XP4"}): "stack",
    }
