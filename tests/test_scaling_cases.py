import math
import re
import shutil
from pathlib import Path

import pytest

from sulvo import SulvoError, kit_root, library, spice
from sulvo.groups import groups
from sulvo.netlist import read
from sulvo.rules import Rules

CASES = Path(__file__).parent / "cases" / "scaling"
LIBRARY = CASES / "library.toml"
STATIC = ["SCALE14", "SCALE28", "SCALE42", "SCALE56"]
PASS = ["PASS18", "PASS20", "PASS20S", "PASS26", "PASS58"]
NAMES = STATIC + PASS
VDD = 1.2
LEVEL = re.compile(r"^level (\d+)(.*)$", re.MULTILINE)


class LevelError(SulvoError):
    pass


@pytest.fixture(scope="module")
def kit():
    return kit_root()


# one ngspice run per case, an operating point per input vector

def deck(spec, netlist, kit):
    lines = [f"* {spec.name} at every input vector", spice.model_line(kit, "tt"), ".temp 27", f".include {netlist}",
             f"vsupply VDD 0 {VDD}", "vground VSS 0 0"]
    lines += [f"vin_{port} {port} 0 0" for port in spec.inputs]
    lines += [f"xdut {' '.join(spec.ports)} {spec.name}", ".control"]
    probes = " ".join(f"$&v({output})" for output in spec.outputs)
    for index, values in enumerate(spec.vectors()):
        lines += [f"alter vin_{port} dc = {VDD if values[port] else 0}" for port in spec.inputs]
        lines += ["op", f"echo level {index} {probes}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_levels(spec, log):
    """Output voltages per input vector from the level lines of an ngspice log."""
    count = 2 ** len(spec.inputs)
    found = {}
    for match in LEVEL.finditer(log):
        index, words = int(match.group(1)), match.group(2).split()
        if index in found or index >= count:
            raise LevelError(f"{spec.name}: level line {index} is repeated or out of range")
        try:
            voltages = [float(word) for word in words]
        except ValueError:
            raise LevelError(f"{spec.name}: level line {index} is not a list of numbers: '{match.group(2).strip()}'") from None
        if len(voltages) != len(spec.outputs) or not all(math.isfinite(voltage) for voltage in voltages):
            raise LevelError(f"{spec.name}: level line {index} has {words}, one value per output {spec.outputs} expected")
        found[index] = dict(zip(spec.outputs, voltages))
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise LevelError(f"{spec.name}: no level line for vector {', '.join(map(str, missing))}")
    return [found[index] for index in range(count)]


def simulate(spec, netlist, kit, folder):
    result = spice.run(deck(spec, netlist, kit), folder, kit)
    return read_levels(spec, result.log)


def mismatches(spec, levels):
    """Every output that is not above 90 % of VDD when its function is 1, or below 10 % when it is 0."""
    wrong = []
    for values, voltages in zip(spec.vectors(), levels, strict=True):
        expected = spec.outputs_for(values)
        for output in spec.outputs:
            voltage = voltages[output]
            high, low = voltage > 0.9 * VDD, voltage < 0.1 * VDD
            if (high, low) != (expected[output], not expected[output]):
                inputs = " ".join(f"{port}={int(values[port])}" for port in spec.inputs)
                wrong.append(f"{output} = {voltage:.3f} V at {inputs}, {int(expected[output])} expected")
    return wrong


# the cases themselves

def read_case(name):
    spec = library.cell(name, LIBRARY)
    path = CASES / f"{name}.spice"
    cell = read(path, name, Rules(), spec.ports)
    stated = re.match(rf"\* {name}: (\d+) devices", path.read_text())
    assert stated, f"{path} does not state its device count on its first line"
    assert len(cell.devices) == int(stated.group(1))
    return spec, cell


@pytest.mark.parametrize("name", STATIC)
def test_stages_are_static_stacks(name):
    _, cell = read_case(name)
    assert [group.kind for group in groups(cell) if group.kind != "stack"] == []


@pytest.mark.parametrize("name", PASS)
def test_pass_cases_are_mostly_pass_devices(name):
    spec, cell = read_case(name)
    found = groups(cell, spec.inputs)
    in_pass = sum(len(group.devices) for group in found if group.kind != "stack")
    assert in_pass >= len(cell.devices) / 2


@pytest.mark.parametrize("name", NAMES)
def test_schematic_follows_function(name, kit, tmp_path):
    spec = library.cell(name, LIBRARY)
    levels = simulate(spec, CASES / f"{name}.spice", kit, tmp_path)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert mismatches(spec, levels) == []


# failures must be reported

def test_changed_function_is_reported(kit, tmp_path):
    # X of SCALE14 changed from the majority to a three-input AND: three vectors differ
    shutil.copy(CASES / "SCALE14.spice", tmp_path)
    text = LIBRARY.read_text()
    changed = text.replace('X = "(A&B)|(B&C)|(C&A)"', 'X = "A&B&C"')
    assert changed != text
    (tmp_path / "library.toml").write_text(changed)
    spec = library.cell("SCALE14", tmp_path / "library.toml")
    wrong = mismatches(spec, simulate(spec, tmp_path / "SCALE14.spice", kit, tmp_path / "run"))
    assert len(wrong) == 3 and all(line.startswith("X = ") for line in wrong)


def test_bad_level_lines_raise():
    spec = library.cell("SCALE14", LIBRARY)
    good = "".join(f"level {index} 1.2 0.0\n" for index in range(8))
    assert len(read_levels(spec, good)) == 8
    broken = [
        "",
        good.replace("level 5 1.2 0.0\n", ""),
        good.replace("level 5 1.2 0.0", "level 5 1.2"),
        good.replace("level 5 1.2 0.0", "level 5 1.2 v(xn)"),
        good.replace("level 5 1.2 0.0", "level 5 nan 0.0"),
        good + "level 5 1.2 0.0\n",
    ]
    for log in broken:
        with pytest.raises(LevelError):
            read_levels(spec, log)
    with pytest.raises(ValueError):
        mismatches(spec, read_levels(spec, good)[:7])


def test_failed_run_raises(kit, tmp_path):
    spec = library.cell("SCALE14", LIBRARY)
    with pytest.raises(spice.SpiceError):
        simulate(spec, tmp_path / "missing.spice", kit, tmp_path)
