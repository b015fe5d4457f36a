import itertools

import pytest

from sulvo import SulvoError
from sulvo.library import LIBRARY, ExpressionError, LibraryError, load, parse, ports
from sulvo.netlist import read

CELLS = ["XX2_1", "MUX2T_1", "MAJ3_1", "CMPR42_1", "XOR2O_1", "XOR2O_2", "MUXI2T_1", "MAJI3_1", "FA_1", "CMPR42_2", "XX2NF_1"]


@pytest.fixture(scope="module")
def library():
    return load()


def vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def majority(a, b, c):
    return a + b + c >= 2


def mux(s, a0, a1):
    return a1 if s else a0


REFERENCES = {
    "MAJ3_1": lambda v: {"X": majority(v["A"], v["B"], v["C"])},
    "MAJI3_1": lambda v: {"Y": not majority(v["A"], v["B"], v["C"])},
    "XX2_1": lambda v: {"X": v["A"] != v["B"], "XN": v["A"] == v["B"]},
    "XX2NF_1": lambda v: {"X": v["A"] != v["B"], "XN": v["A"] == v["B"]},
    "MUX2T_1": lambda v: {"X": bool(mux(v["S"], v["A0"], v["A1"]))},
    "MUXI2T_1": lambda v: {"Y": not mux(v["S"], v["A0"], v["A1"])},
    "FA_1": lambda v: {"SUM": (v["A"] + v["B"] + v["CIN"]) % 2 == 1, "COUT": v["A"] + v["B"] + v["CIN"] >= 2},
    "XOR2O_1": lambda v: {"X": v["A"] != v["B"]},
    "XOR2O_2": lambda v: {"X": v["A"] != v["B"]},
}


# library contents

def test_every_cell_is_listed(library):
    assert list(library) == CELLS
    assert [name for name, spec in library.items() if not spec.library] == ["XX2NF_1"]


@pytest.mark.parametrize("name", ["CMPR42_1", "CMPR42_2"])
def test_compressor_identity(library, name):
    spec = library[name]
    assert spec.inputs == ["X1", "X2", "X3", "X4", "CIN"]
    count = 0
    for vector in vectors(spec.inputs):
        out = spec.outputs_for(vector)
        assert sum(vector.values()) == out["SUM"] + 2 * (out["CARRY"] + out["COUT"]), vector
        count += 1
    assert count == 32


@pytest.mark.parametrize("name", ["CMPR42_1", "CMPR42_2"])
def test_cout_ignores_cin(library, name):
    spec = library[name]
    assert "CIN" not in spec.functions["COUT"].names()
    for vector in vectors(["X1", "X2", "X3", "X4"]):
        low = spec.outputs_for({**vector, "CIN": 0})["COUT"]
        high = spec.outputs_for({**vector, "CIN": 1})["COUT"]
        assert low == high, vector


@pytest.mark.parametrize("name", sorted(REFERENCES))
def test_function_against_reference(library, name):
    spec = library[name]
    for vector in vectors(spec.inputs):
        expected = {output: bool(value) for output, value in REFERENCES[name](vector).items()}
        assert spec.outputs_for(vector) == expected, vector


def test_ports_in_subcircuit_order():
    table = ports()
    assert table["FA_1"] == ["A", "B", "CIN", "SUM", "COUT", "VDD", "VSS"]
    assert table["CMPR42_1"] == ["X1", "X2", "X3", "X4", "CIN", "SUM", "CARRY", "COUT", "VDD", "VSS"]


def test_maj3_netlist_ports_match(library):
    cell = read(LIBRARY.parent / "MAJ3_1.spice", ports=library["MAJ3_1"].ports)
    assert cell.ports == library["MAJ3_1"].ports
    assert len(cell.devices) == 12


# evaluator

@pytest.mark.parametrize("text, values, expected", [
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, True),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, False),
    ("A&B^C", {"A": 1, "B": 1, "C": 0}, True),
    ("!A^B", {"A": 1, "B": 1}, True),
    ("!(A^B)", {"A": 1, "B": 0}, False),
    ("A^1", {"A": 1}, False),
    ("0|A", {"A": 1}, True),
])
def test_precedence(text, values, expected):
    assert parse(text).evaluate(values) is expected


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A B", "A+B", "", "   ", "!", "A&&B", "2", "A'"])
def test_garbled_expression(text):
    with pytest.raises(ExpressionError):
        parse(text)


def test_missing_value():
    with pytest.raises(ExpressionError, match="no value for C"):
        parse("A&C").evaluate({"A": 1})


def write(tmp_path, text):
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


GOOD = '[INV]\ndescription = "inverter"\ninputs = ["A"]\noutputs = ["Y"]\nfunction = { Y = "!A" }\n'


def test_small_library_loads(tmp_path):
    spec = load(write(tmp_path, GOOD))["INV"]
    assert spec.ports == ["A", "Y", "VDD", "VSS"]
    assert spec.library is True


@pytest.mark.parametrize("change, line, message", [
    (('"!A"', '"!A&"'), 5, "output Y: '!A&' ends where an operand is expected"),
    (('"!A"', '"!B"'), 5, "output Y: unknown name B"),
    (('"!A"', '"!Y"'), 5, "output Y: unknown name Y"),
    (('{ Y = "!A" }', '{ Z = "!A" }'), 5, "no function for output Y"),
    (('{ Y = "!A" }', '{ Y = "!A", Z = "A" }'), 5, "function for Z, which is not an output"),
    (('function = { Y = "!A" }\n', ''), 1, "no function"),
    (('function = { Y = "!A" }', 'function = "!A"'), 5, "function must be a table of output = expression"),
    (('["A"]', '["A", "A"]'), 3, "port A listed twice"),
    (('["Y"]', '["A"]'), 4, "port A listed twice"),
    (('["A"]', '["VDD"]'), 3, "VDD is a rail, not a signal port"),
    (('["A"]', '[]'), 3, "inputs must be a non-empty list of port names"),
    (('["Y"]', '["Y", "2Y"]'), 4, "outputs has an unusable port name '2Y'"),
    (('description = "inverter"\n', ''), 1, "no description"),
    (('"inverter"', '" "'), 2, "description must be a non-empty string"),
    (('description', 'descripton'), 2, "unknown key descripton"),
    (('inputs =', 'library = 1\ninputs ='), 3, "library must be true or false"),
])
def test_bad_library_names_file_line_and_cell(tmp_path, change, line, message):
    path = write(tmp_path, GOOD.replace(*change))
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:{line}: cell INV: {message}"
    assert (caught.value.path, caught.value.line) == (path, line)
    assert isinstance(caught.value, SulvoError)


def test_garbled_library(tmp_path):
    path = write(tmp_path, GOOD.replace("[INV]", "[INV"))
    with pytest.raises(SulvoError, match="not valid TOML") as caught:
        load(path)
    assert str(path) in str(caught.value)


SECOND = '''
# a buffer, its function table written out
[BUF]  # two stages
description = "buffer"
inputs = ["A"]
outputs = ["X"]

[BUF.function]
X = "A"
'''


def test_line_in_function_table(tmp_path):
    path = write(tmp_path, GOOD + SECOND.replace('X = "A"', 'X = "A&B"'))
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:14: cell BUF: output X: unknown name B"


def test_missing_output_function_in_table(tmp_path):
    path = write(tmp_path, GOOD + SECOND.replace('X = "A"', 'Y = "A"'))
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:13: cell BUF: no function for output X"


def test_missing_key_falls_back_to_header(tmp_path):
    path = write(tmp_path, GOOD + SECOND.replace('inputs = ["A"]\n', ''))
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:8: cell BUF: no inputs"


def test_cell_not_a_table(tmp_path):
    path = write(tmp_path, 'INV = "inverter"\n')
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:1: cell INV is not a table"


def test_cell_without_header(tmp_path):
    text = 'INV.description = "inverter"\nINV.inputs = ["A"]\nINV.outputs = ["Y"]\nINV.function.Z = "!A"\n'
    path = write(tmp_path, text)
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: cell INV: no function for output Y"
    assert caught.value.line == 0


def test_multi_line_string_is_not_scanned(tmp_path):
    text = GOOD.replace('"inverter"', '"""\n[INV]\nfunction = 1\n"""').replace('"!A"', '"!B"')
    path = write(tmp_path, text)
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:8: cell INV: output Y: unknown name B"


def test_library_not_utf8(tmp_path):
    path = tmp_path / "library.toml"
    path.write_bytes(GOOD.encode().replace(b"inverter", b"inverter \xb5"))
    with pytest.raises(LibraryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}:2: unreadable text (not UTF-8)"


def test_missing_library_file(tmp_path):
    path = tmp_path / "nothing.toml"
    with pytest.raises(SulvoError, match="cannot read cell library") as caught:
        load(path)
    assert str(path) in str(caught.value)


def test_empty_library_file(tmp_path):
    with pytest.raises(SulvoError, match="holds no cells"):
        load(write(tmp_path, ""))
