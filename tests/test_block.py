import importlib.util
import re
from pathlib import Path

import pytest

from sulvo import ROOT, library

BLOCK = ROOT / "block" / "mult6x6"
# the kit cells that the reference netlist draws, by their Liberty functions
KIT = {"sg13g2_xor2_1": {"X": "A^B"}, "sg13g2_mux2_1": {"X": "(!S&A0)|(S&A1)"}}


def generator():
    spec = importlib.util.spec_from_file_location("generate", BLOCK / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def functions():
    """Each cell's outputs as parsed Liberty functions: ours from cells/library.toml, the kit's above."""
    found = {name: {output: spec.functions[output] for output in spec.outputs} for name, spec in library.load().items()}
    found.update({name: {pin: library.parse(text) for pin, text in pins.items()} for name, pins in KIT.items()})
    return found


def evaluate(text, a, b, cells):
    """The product the netlist gives for a and b, evaluated in netlist order (it is written in that order)."""
    values = {f"a[{bit}]": bool(a >> bit & 1) for bit in range(6)}
    values.update({f"b[{bit}]": bool(b >> bit & 1) for bit in range(6)})
    values["1'b0"] = False

    def value(net):
        if net not in values:
            raise AssertionError(f"{net} is read before it is driven")
        return values[net]

    for line in text.splitlines():
        line = line.strip()
        assign = re.fullmatch(r"assign (\S+) = (\S+)(?: & (\S+))?;", line)
        instance = re.fullmatch(r"(\w+) u\d+ \((.*)\);", line)
        if assign:
            target, left, right = assign.groups()
            values[target] = value(left) and (value(right) if right else True)
        elif instance:
            cell, pins = instance.groups()
            nets = dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))
            inputs = {pin: value(net) for pin, net in nets.items() if net and pin not in cells[cell]}
            for output, function in cells[cell].items():
                if nets.get(output):
                    values[nets[output]] = function.evaluate(inputs)
        elif line.startswith(("//", "module", "input", "output", "wire", "endmodule")) or not line:
            continue
        else:
            raise AssertionError(f"unread line: {line}")
    return sum(int(values[f"p[{bit}]"]) << bit for bit in range(12))


@pytest.mark.parametrize("module", ["mult6x6", "mult6x6_kit"])
def test_committed_netlist_is_the_generators(module, tmp_path):
    generator().main(["--out", str(tmp_path)])
    assert (BLOCK / f"{module}.v").read_text() == (tmp_path / f"{module}.v").read_text()


@pytest.mark.parametrize("module", ["mult6x6", "mult6x6_kit"])
def test_every_pair_multiplies(module):
    text = (BLOCK / f"{module}.v").read_text()
    cells = functions()
    wrong = [(a, b) for a in range(64) for b in range(64) if evaluate(text, a, b, cells) != a * b]
    assert wrong == []


def test_every_row_cell_is_used():
    text = (BLOCK / "mult6x6.v").read_text()
    used = set(re.findall(r"^\s*(\w+) u\d+ ", text, re.M))
    built = {name for name, spec in library.load().items() if spec.library and (ROOT / "lef" / f"{name}.lef").exists()}
    assert built and built <= used


def test_a_swapped_multiplexer_is_caught():
    # the evaluation must see a wrong netlist: the first carry multiplexer with its data inputs swapped
    text = (BLOCK / "mult6x6.v").read_text()
    line = next(line for line in text.splitlines() if re.match(r"\s*MUX2T_1 u\d+ ", line))
    nets = dict(re.findall(r"\.(\w+)\(([^)]*)\)", line))
    swapped = line.replace(f".A0({nets['A0']})", "@").replace(f".A1({nets['A1']})", f".A0({nets['A1']})") \
        .replace("@", f".A1({nets['A0']})")
    bad = text.replace(line, swapped)
    cells = functions()
    assert any(evaluate(bad, a, b, cells) != a * b for a in range(64) for b in range(64))


def test_a_net_read_before_it_is_driven_fails():
    text = (BLOCK / "mult6x6.v").read_text()
    first = next(line for line in text.splitlines() if line.strip().startswith("assign pp"))
    with pytest.raises(AssertionError, match="read before it is driven"):
        evaluate(text.replace(first, ""), 1, 1, functions())


# the worst path's arcs reckoned again from the Liberty tables

FIXTURES = Path(__file__).parent / "fixtures" / "block"


def report_module():
    spec = importlib.util.spec_from_file_location("block_report", ROOT / "block" / "report.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def corners():
    from sulvo import liberty
    return {name: liberty.read(FIXTURES / f"sulvo_{name}.lib") for name in ("typ_1p20V_27C", "slow_1p08V_125C")}


def test_arcs_of_the_path_agree_with_their_corner(corners):
    text = (FIXTURES / "sta_path.txt").read_text()
    assert report_module().check_arcs(text, [corners["typ_1p20V_27C"]]) == 5


def test_arcs_against_the_other_corner_fail(corners):
    text = (FIXTURES / "sta_path.txt").read_text()
    module = report_module()
    with pytest.raises(module.ReportError, match=r"u4/X \(XX2_1\): the report gives 0.1796 ns"):
        module.check_arcs(text, [corners["slow_1p08V_125C"]])


@pytest.mark.parametrize("before, after, said", [
    ("0.1014    0.8857 v u9/X", "0.2028    0.8857 v u9/X", "u9/X"),             # a delay doubled
    ("0.1014    0.8857 v u9/X", "0.0507    0.8857 v u9/X", "u9/X"),             # a delay halved
    ("0.1014    0.8857 v u9/X", "0.1014    0.8857 ^ u9/X", "u9/X"),             # an edge swapped
    pytest.param("0.1718    1.0580 ^ u16/X", "0.1718    1.0580 v u16/X", "u16/X",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: XX2_1's falling and rising tables from B "
                                                             "differ by 1 %, within the check's 5 %")),
    ("v u5/A (XX2_1)", "v u6/A (XX2_1)", "no arc of one cell"),
    ("(MUX2T_1)\n   0.0047", "(MUX2T_2)\n   0.0047", "no Liberty cell MUX2T_2|no arc of one cell"),
])
def test_a_wrong_step_fails(corners, before, after, said):
    text = (FIXTURES / "sta_path.txt").read_text()
    assert before in text
    module = report_module()
    with pytest.raises(module.ReportError, match=said):
        module.check_arcs(text.replace(before, after, 1), [corners["typ_1p20V_27C"]])


@pytest.mark.parametrize("text", ["", "Startpoint: a\nno steps\n  1.0   data arrival time\n"])
def test_a_report_without_a_path_fails(text):
    module = report_module()
    with pytest.raises(module.ReportError):
        module.check_arcs(text, [])
    with pytest.raises(module.ReportError):
        module.worst_path(text)


def test_worst_path_is_read():
    text = (FIXTURES / "sta_path.txt").read_text()
    assert report_module().worst_path(text) == (0.8862, "b[3]", "p[10]")


# Icarus on the RTL: every pair passes, and a wrong multiplexer is caught with its first wrong pair

def icarus(tmp_path, netlist):
    import shutil
    import subprocess

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    design = tmp_path / "mult6x6.v"
    design.write_text(netlist)
    compiled = tmp_path / "tb.vvp"
    models = sorted(str(path) for path in (ROOT / "verilog").glob("*.v"))
    subprocess.run(["iverilog", "-g2005", "-DDUT=mult6x6", "-o", str(compiled), str(BLOCK / "tb_mult6x6.v"),
                    str(design), *models], check=True, capture_output=True, text=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120).stdout


def test_icarus_passes_the_rtl(tmp_path):
    assert "PASS: 4096 of 4096 pairs" in icarus(tmp_path, (BLOCK / "mult6x6.v").read_text())


def test_icarus_names_the_first_wrong_pair(tmp_path):
    text = (BLOCK / "mult6x6.v").read_text()
    line = next(line for line in text.splitlines() if re.match(r"\s*MUX2T_1 u\d+ ", line))
    printed = icarus(tmp_path, text.replace(line, line.replace(".A0(", ".B0(").replace(".A1(", ".A0(")
                                            .replace(".B0(", ".A1(")))
    assert re.search(r"^FAIL: first wrong pair a = \d+, b = \d+: p = \d+, expected \d+$", printed, re.M)
    assert "PASS" not in printed
