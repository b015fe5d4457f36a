import re
from pathlib import Path

import pytest

from sulvo import ROOT, SulvoError, kit_root, library
from sulvo.netlist import Cell, Device, NetlistError, check_fit, parse_value, read
from sulvo.rules import Rules
from sulvo.template import Template

CASES = Path(__file__).parent / "cases"

INVERTER = """\
* inverter with a chosen NMOS size
.subckt inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos {size} m=1
.ends
"""


@pytest.fixture(scope="module")
def rules():
    return Rules()


def failure(path, **options):
    with pytest.raises(NetlistError) as caught:
        read(path, **options)
    assert isinstance(caught.value, SulvoError)
    return caught.value


def inverter(tmp_path, size):
    path = tmp_path / "inv.spice"
    path.write_text(INVERTER.format(size=size))
    return path


# good netlists

def test_inverter(rules):
    cell = read(CASES / "netlist_inv.spice", rules=rules)
    assert isinstance(cell, Cell)
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    nmos, pmos = sorted(cell.devices, key=lambda device: device.kind)
    assert isinstance(nmos, Device)
    assert (nmos.name, nmos.model, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("XN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS")
    assert (nmos.w, nmos.l, nmos.ng, nmos.m, nmos.line) == (0.74, 0.13, 1, 1, 3)
    assert (pmos.name, pmos.model, pmos.w, pmos.bulk) == ("XP0", "sg13_lv_pmos", 1.12, "VDD")


def test_nand2(rules):
    cell = read(CASES / "netlist_nand2.spice", rules=rules)
    assert [device.name for device in cell.devices] == ["XP1", "XP0", "XN1", "XN0"]
    stacked = cell.devices[3]
    assert (stacked.drain, stacked.gate, stacked.source, stacked.w, stacked.line) == ("Y", "A", "net1", 0.74, 6)
    assert cell.nets() == {"Y", "A", "B", "VDD", "VSS", "net1"}


def test_kit_rules_by_default():
    assert len(read(CASES / "netlist_nand2.spice").devices) == 4


def test_hierarchy_flattened(rules):
    cell = read(CASES / "netlist_and2_hier.spice", rules=rules)
    names = [device.name for device in cell.devices]
    assert len(names) == len(set(names)) == 8
    assert names[:4] == ["X1/XP1", "X1/XP0", "X1/XN1", "X1/XN0"]
    by_name = {device.name: device for device in cell.devices}
    assert by_name["X1/XN1"].drain == "X1/net1"
    assert by_name["X2/XN1"].drain == "X2/net1"
    assert by_name["X1/XN0"].drain == "mid"
    assert by_name["X2/XN0"].gate == by_name["X2/XN1"].gate == "mid"
    assert by_name["X2/XP0"].drain == "X"
    assert {device.hint for device in cell.devices} == {"X1", "X2"}
    assert by_name["X2/XN0"].line == 6


# limits, each side of the rule

@pytest.mark.parametrize("size, width", [("w=150n l=130n", 0.15), ("w=300n l=130n ng=2", 0.15)])
def test_at_limits(tmp_path, rules, size, width):
    nmos = read(inverter(tmp_path, size), rules=rules).devices[1]
    assert nmos.finger_width == width


@pytest.mark.parametrize("size, rule", [
    ("w=145n l=130n", "Act.a"),
    ("w=290n l=130n ng=2", "Act.a"),
    ("w=-740n l=130n", "Act.a"),
    ("w=740n l=125n", "Gat.a"),
])
def test_past_limits(tmp_path, rules, size, rule):
    error = failure(inverter(tmp_path, size), rules=rules)
    assert "inv.spice:4: device XN0" in str(error)
    assert rule in str(error)


# bad input names the file and line

@pytest.mark.parametrize("case, line, text", [
    ("netlist_unknown_model", 3, "unknown model or subcircuit sg13_hv_nmos on XN0"),
    ("netlist_narrow", 4, "XN0 finger width 0.145 um is below Act.a (0.15 um)"),
    ("netlist_short", 4, "XP0 length 0.125 um is below Gat.a (0.13 um)"),
    ("netlist_unused_port", 2, "port B is on no device"),
    ("netlist_name_twice", 6, "name XN0 used twice in netlist_name_twice (first on line 5)"),
    ("netlist_instance_twice", 8, "name X1 used twice in netlist_instance_twice (first on line 7)"),
    ("netlist_bulk", 4, "bulk of XN0 is Y, not VSS"),
    ("netlist_shorted_channel", 9, "drain and source of XN4 are both PD_C"),
    ("netlist_undriven_gate", 5, "gate net net1 of XN1 is driven by no port or device"),
    ("netlist_bad_width", 4, "cannot read w=abc on XP0"),
    ("netlist_few_fields", 4, "device XN0 has 3 nets, not four"),
])
def test_bad_netlist(rules, case, line, text):
    error = failure(CASES / f"{case}.spice", rules=rules)
    assert str(error).startswith(f"{CASES / case}.spice:{line}: ")
    assert text in str(error)
    assert (error.line, Path(error.path).name) == (line, f"{case}.spice")


def test_library_ports_differ(rules):
    error = failure(CASES / "netlist_inv.spice", rules=rules, ports=["A", "B", "Y", "VDD", "VSS"])
    assert "netlist_inv.spice:2: ports Y A VDD VSS differ from the library's order A B Y VDD VSS" in str(error)


# ports by position, as the benches connect them

def test_library_port_order(rules):
    assert read(CASES / "netlist_inv.spice", rules=rules, ports=["Y", "A", "VDD", "VSS"]).ports == ["Y", "A", "VDD", "VSS"]
    error = failure(CASES / "netlist_inv.spice", rules=rules, ports=["A", "Y", "VDD", "VSS"])
    assert "netlist_inv.spice:2: ports Y A VDD VSS are not in the library's order A Y VDD VSS" in str(error)


def test_maj3_reordered_ports(tmp_path, rules):
    text = (ROOT / "cells" / "MAJ3_1.spice").read_text().replace(".subckt MAJ3_1 A B C X VDD VSS", ".subckt MAJ3_1 X A B C VDD VSS")
    path = tmp_path / "MAJ3_1.spice"
    path.write_text(text)
    error = failure(path, rules=rules, ports=library.cell("MAJ3_1").ports)
    assert "MAJ3_1.spice:2: ports X A B C VDD VSS are not in the library's order A B C X VDD VSS" in str(error)


# values as the kit writes them; a bare number is in metres

@pytest.mark.parametrize("text, value", [
    ("640.00n", 640e-9), ("1.000u", 1e-6), ("2.176e-13", 2.176e-13), ("1.96E-06", 1.96e-6), ("1", 1.0), ("3meg", 3e6),
])
def test_values(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["960.00x", "1.0um", "abc", "", "1e", "n"])
def test_values_refused(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_unknown_suffix(tmp_path, rules):
    error = failure(inverter(tmp_path, "w=960.00x l=130.00n"), rules=rules)
    assert str(error) == f"{tmp_path / 'inv.spice'}:4: cannot read w=960.00x on XN0"


# a bare W or L above 1 mm has lost its unit

def test_unitless_width(tmp_path, rules):
    error = failure(inverter(tmp_path, "w=960 l=130.00n"), rules=rules)
    assert str(error) == (f"{tmp_path / 'inv.spice'}:4: device XN0: w=960 has no unit, so SPICE reads it as 960 m; "
                          "write 960n for nanometres or 960u for micrometres")


@pytest.mark.parametrize("size, written", [
    ("w=740n l=130", "l=130"),
    ("W=740n L=0.13", "L=0.13"),
    ("w=0.0011 l=130n", "w=0.0011"),
    ("w=-960 l=130n", "w=-960"),
    ("w=740n l=130.", "l=130."),
])
def test_unitless_refused(tmp_path, rules, size, written):
    error = failure(inverter(tmp_path, size), rules=rules)
    assert f"inv.spice:4: device XN0: {written} has no unit, so SPICE reads it as {written.split('=')[1]} m" in str(error)


@pytest.mark.parametrize("size, width, length", [
    ("w=0.0009 l=130n", 900, 0.13),
    ("w=0.001 l=0.0009", 1000, 900),
    ("w=0.96e-6 l=130n", 0.96, 0.13),
    ("w=9.6e-7 l=1.3e-7", 0.96, 0.13),
    ("w=960n l=130n", 0.96, 0.13),
    ("w=0.96u l=0.13u", 0.96, 0.13),
    ("w=960.00N l=130.00N", 0.96, 0.13),
])
def test_units_accepted(tmp_path, rules, size, width, length):
    nmos = read(inverter(tmp_path, size), rules=rules).devices[1]
    assert (nmos.w, nmos.l) == (width, length)


# a cell netlist holds the whole cell

@pytest.mark.parametrize("control, named", [
    (".include models.spice", ".include of models.spice"),
    (".include missing/cornerMOSlv.lib", ".include of missing/cornerMOSlv.lib"),
    ('.include "my models.spice"', ".include of my models.spice"),
    (".INC 'models.spice'", ".INC of models.spice"),
    (".lib cornerMOSlv.lib mos_tt", ".lib of cornerMOSlv.lib"),
    (".include", ".include with no file"),
])
def test_include_refused(tmp_path, rules, control, named):
    path = tmp_path / "inv.spice"
    path.write_text(INVERTER.format(size="w=740n l=130n").replace("XP0 ", f"{control}\nXP0 "))
    error = failure(path, rules=rules)
    assert str(error) == f"{path}:3: {named} is refused: a cell netlist must hold the whole cell, so includes are not read"
    assert error.line == 3


# a device must fold into the band within the finger limit

@pytest.fixture(scope="module")
def template(rules):
    return Template(rules)


def fold(tmp_path, rules, template, size):
    cell = read(inverter(tmp_path, size), rules=rules)
    check_fit(cell, template)
    return cell


def test_fold_limit(tmp_path, rules, template):
    widest = template.widest_finger("n")
    limit = template.max_fingers
    at_limit = round(widest * limit, 3)
    cell = fold(tmp_path, rules, template, f"w={at_limit}u l=130.00n")
    assert cell.devices[1].w == at_limit
    past = round(at_limit + rules.grid, 3)
    with pytest.raises(NetlistError, match=f"inv.spice:4: device XN0 .* needs {limit + 1} fingers"):
        fold(tmp_path, rules, template, f"w={past}u l=130.00n")


def test_fold_limit_is_the_kits_widest(template):
    kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    fingers = [int(value) for value in re.findall(r"\bng=(\d+)", kit.read_text())]
    assert max(fingers) == template.max_fingers


def test_not_utf8(tmp_path, rules):
    path = tmp_path / "latin1.spice"
    text = (CASES / "netlist_inv.spice").read_bytes().replace(b"A VSS VSS", b"A VSS VSS \xb5", 1)
    path.write_bytes(text)
    error = failure(path, rules=rules)
    assert f"{path}:3: unreadable text (not UTF-8)" in str(error)


def test_missing_file(tmp_path, rules):
    path = tmp_path / "none.spice"
    error = failure(path, rules=rules)
    assert str(error) == f"{path}: cannot read: No such file or directory"
