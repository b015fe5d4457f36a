import math
import random
from collections import Counter
from pathlib import Path

import networkx
import pytest

from sulvo import ROOT
from sulvo.floorplan import build as floorplan
from sulvo.groups import groups
from sulvo.netlist import Device, read
from sulvo.library import cell as library_cell
from sulvo.placement import candidates, dual_trails, fingers, pass_orders
from sulvo.rules import Rules
from sulvo.template import Template

CASES = Path(__file__).parent / "cases"
SEED = 7

# netlist, subcircuit, devices of the stack under test, breaks of the best placement
STACKS = {
    "maj3_mirror": (ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1", ["XN0", "XN1", "XN2", "XN3", "XN4"], 0),
    # The pull-up is C, then the parallel pair A and B, then D, so its nets VDD, PAB, PC and Y
    # all have odd degree. A graph with more than two odd nodes has no single Euler trail, so
    # no gate sequence can serve both rows and the stack needs one diffusion break.
    "aoi211": (CASES / "placement_aoi211.spice", "placement_aoi211", ["XN0", "XN1", "XN2", "XN3"], 1),
}
ALL_CASES = {**{name: (path, cell) for name, (path, cell, _, _) in STACKS.items()},
             "inv_folded": (CASES / "placement_inv_folded.spice", "placement_inv_folded")}


@pytest.fixture(scope="module")
def template():
    return Template(Rules())


def widest(template):
    return template.widest_finger("n"), template.widest_finger("p"), template.rules.grid


def shuffled(path, tmp_path):
    """The netlist with its device lines in a seeded random order."""
    lines = Path(path).read_text().splitlines()
    slots = [index for index, line in enumerate(lines) if line.startswith("X")]
    devices = [lines[index] for index in slots]
    order = list(devices)
    random.Random(SEED).shuffle(order)
    assert order != devices
    for index, line in zip(slots, order):
        lines[index] = line
    target = tmp_path / Path(path).name
    target.write_text("\n".join(lines) + "\n")
    return target


def stack_of(cell, names):
    found = [group for group in groups(cell) if {device.name for device in group.devices} >= set(names)]
    assert len(found) == 1 and found[0].kind == "stack"
    return found[0]


def row_fingers(group, kind, width, grid):
    return [finger for device in group.row(kind) for finger in fingers(device, width, grid)]


def best(cell, template):
    columns = candidates(groups(cell), *widest(template))[0]
    breaks = sum(column.kind == "break" for column in columns)
    return breaks, floorplan(columns, template, cell.ports).width


# same result whatever the device order

@pytest.mark.parametrize("case", STACKS)
def test_device_order(case, template, tmp_path):
    path, name, stack_devices, breaks = STACKS[case]
    results = []
    for source in (path, shuffled(path, tmp_path)):
        cell = read(source, name, template.rules)
        stack = stack_of(cell, stack_devices)
        widest_n, widest_p, grid = widest(template)
        trails = dual_trails(row_fingers(stack, "n", widest_n, grid), row_fingers(stack, "p", widest_p, grid), breaks_allowed=0)
        assert bool(trails) == (breaks == 0)
        results.append(best(cell, template))
    assert results[0] == results[1]
    assert results[0][0] == breaks


def test_aoi211_pull_up_has_four_odd_nets(template):
    cell = read(CASES / "placement_aoi211.spice", "placement_aoi211", template.rules)
    graph = networkx.MultiGraph()
    for device in cell.devices:
        if device.kind == "p":
            graph.add_edge(device.drain, device.source)
    assert sorted(node for node in graph if graph.degree(node) % 2) == ["PAB", "PC", "VDD", "Y"]


# column structure of every candidate

def check_columns(columns, cell, template):
    assert columns[0].kind == "diff" and columns[-1].kind == "diff"
    for index, column in enumerate(columns):
        if column.kind == "diff":
            for other in (index - 1, index + 1):
                if 0 <= other < len(columns):
                    assert columns[other].kind in ("gate", "break"), f"two diffusions at {index}"
            continue
        assert column.kind in ("gate", "break")
        left, right = columns[index - 1], columns[index + 1]
        assert left.kind == "diff" and right.kind == "diff", f"{column.kind} at {index} not between diffusions"
        if column.kind == "gate":
            for row in ("n", "p"):
                finger = getattr(column, row)
                assert {getattr(left, row), getattr(right, row)} == {finger.drain, finger.source}
            assert column.n.gate == column.p.gate

    widest_n, widest_p, grid = widest(template)
    placed = {row: Counter(getattr(column, row) for column in columns if column.kind == "gate") for row in ("n", "p")}
    expected = {
        "n": Counter(finger for device in cell.devices if device.kind == "n" for finger in fingers(device, widest_n, grid)),
        "p": Counter(finger for device in cell.devices if device.kind == "p" for finger in fingers(device, widest_p, grid)),
    }
    assert placed == expected


@pytest.mark.parametrize("case", ALL_CASES)
def test_candidate_columns(case, template):
    path, name = ALL_CASES[case]
    cell = read(path, name, template.rules)
    options = candidates(groups(cell), *widest(template))
    assert options
    for columns in options:
        check_columns(columns, cell, template)


def test_folded_fingers(template):
    cell = read(CASES / "placement_inv_folded.spice", "placement_inv_folded", template.rules)
    widest_n, widest_p, grid = widest(template)
    nmos, pmos = sorted(cell.devices, key=lambda device: device.kind)
    assert [finger.w for finger in fingers(nmos, widest_n, grid)] == [0.74, 0.74]
    assert [finger.w for finger in fingers(pmos, widest_p, grid)] == [1.12, 1.12]


def test_fold_just_past_the_widest(template):
    widest_n = template.widest_finger("n")
    grid = template.rules.grid
    assert len(fingers(single_nmos(widest_n), widest_n, grid)) == 1
    folded = fingers(single_nmos(round(widest_n + grid, 3)), widest_n, grid)
    # equal but for one grid step, and the total kept
    assert len(folded) == 2 and abs(folded[0].w - folded[1].w) <= grid + 1e-9
    assert round(sum(finger.w for finger in folded), 6) == round(widest_n + grid, 6)


def test_folded_fingers_on_grid(template):
    widest_n = template.widest_finger("n")
    grid = round(template.rules.grid * 1000)
    folded = fingers(single_nmos(round(widest_n + template.rules.grid, 3)), widest_n, template.rules.grid)
    assert all(round(finger.w * 1000) % grid == 0 for finger in folded), [finger.w for finger in folded]


def single_nmos(width):
    return Device("XN0", "n", "Y", "A", "VSS", "VSS", width, 0.13)


# transmission gates, pass groups and split gate columns

def gate(device, kind, gate_net, drain="D", source="S", w=0.74):
    from sulvo.placement import Finger
    return Finger(device, kind, gate_net, drain, source, w, 0.13)


def three_gates(middle_p_gate):
    """Plain gate, middle gate, plain gate, with a contacted diffusion between each pair."""
    from sulvo.placement import Column
    return [
        Column("diff", "VSS", "VDD"),
        Column("gate", gate("XN0", "n", "A"), gate("XP0", "p", "A", w=1.12)),
        Column("diff", "Y", "Y"),
        Column("gate", gate("XN1", "n", "B"), gate("XP1", "p", middle_p_gate, w=1.12)),
        Column("diff", "VSS", "VDD"),
        Column("gate", gate("XN2", "n", "C"), gate("XP2", "p", "C", w=1.12)),
        Column("diff", "Z", "Z"),
    ]


def test_split_column_wider_by_the_rules(template):
    rules = template.rules
    ports = ["A", "B", "C", "B_N", "Y", "Z", "VDD", "VSS"]
    plain = floorplan(three_gates("B"), template, ports)
    split = floorplan(three_gates("B_N"), template, ports)
    # a pad on each neighbour's column keeps Gat.b from a contact pad that sits Gat.b beside the split poly
    length, pad = rules.value("Gat.a"), rules.value("Cnt.a") + 2 * rules.value("Cnt.d")
    needed = pad / 2 + 2 * rules.value("Gat.b") + length / 2 + pad
    contacted = length + 2 * rules.value("Cnt.f") + rules.value("Cnt.a")
    # the push is taken in two grid steps, so that the diffusion between moves by whole steps
    step = 2 * rules.grid
    extra = round(math.ceil(round((needed - contacted) / step, 6)) * step, 6)
    assert extra == pytest.approx(0.37)
    for left, right in ((1, 3), (3, 5)):
        grown = (split.xs[right] - split.xs[left]) - (plain.xs[right] - plain.xs[left])
        assert grown == round(extra * 1000)


def test_split_contacts_staggered(template):
    rules = template.rules
    plan = floorplan(three_gates("B_N"), template, ["A", "B", "C", "B_N", "Y", "Z", "VDD", "VSS"])
    n_half, p_half = [stripe for stripe in plan.stripes if stripe.x == plan.xs[3]]
    assert (n_half.net, p_half.net) == ("B", "B_N")
    # NMOS contact to the left and low, PMOS contact to the right and high, neither above the other
    assert n_half.cut.x2 < plan.xs[3] < p_half.cut.x1
    assert n_half.cut.y1 < p_half.cut.y1
    n_activ = max(rect.y2 for rect in plan.activ["n"])
    p_activ = min(rect.y1 for rect in plan.activ["p"])
    assert n_half.cut.y1 - n_activ == round(rules.value("Cnt.e") * 1000)
    assert p_activ - p_half.cut.y2 == round(rules.value("Cnt.e") * 1000)
    # the two halves' poly keep Gat.b, and each end cap keeps Gat.c
    space = round(rules.value("Gat.b") * 1000)
    for one in [n_half.rect] + n_half.poly:
        for other in [p_half.rect] + p_half.poly:
            dx, dy = one.gap(other)
            assert dx * dx + dy * dy >= space * space
    assert n_half.rect.y2 - n_activ >= round(rules.value("Gat.c") * 1000)
    assert p_activ - p_half.rect.y1 >= round(rules.value("Gat.c") * 1000)


def mux2t(template):
    spec = library_cell("MUX2T_1")
    cell = read(ROOT / "cells" / "MUX2T_1.spice", ports=spec.ports)
    return spec, cell


def test_transmission_gates_share_diffusion(template):
    spec, cell = mux2t(template)
    found = groups(cell, spec.inputs)
    for columns in candidates(found, *widest(template)):
        at_m = [index for index, column in enumerate(columns) if column.kind == "diff" and "M_N" in (column.n, column.p)]
        assert len(at_m) == 1
        middle = columns[at_m[0]]
        assert (middle.n, middle.p) == ("M_N", "M_N")
        beside = [columns[at_m[0] - 1], columns[at_m[0] + 1]]
        assert {column.n.device for column in beside} == {"XN3", "XN4"}
        assert {column.p.device for column in beside} == {"XP3", "XP4"}
    # and the two NMOS and two PMOS Activ meet over M_N
    columns = candidates(found, *widest(template))[0]
    plan = floorplan(columns, template, spec.ports)
    activ = {finger.device: rect for finger, rect in plan.devices}
    for one, other in (("XN3", "XN4"), ("XP3", "XP4")):
        assert activ[one].touches(activ[other])


def test_pass_rows_aligned_on_gate_nets(template):
    spec = library_cell("XX2_1")
    cell = read(ROOT / "cells" / "XX2_1.spice", ports=spec.ports)
    found = groups(cell, spec.inputs)
    xor = next(group for group in found if {"XN4", "XP0"} <= {device.name for device in group.devices})
    for segments in pass_orders(xor, *widest(template)):
        pairs = [(n, p) for _, _, gates in segments for n, p in gates]
        # three NMOS and two PMOS: one column holds the feedback NMOS alone, the others share a gate net
        assert len(pairs) == 3
        assert sum(n is not None and p is not None and n.gate != p.gate for n, p in pairs) == 0
        assert [(n.device if n else None, p.device if p else None) for n, p in pairs if p is None] == [("XN4", None)]


def test_multiplexer_pair_crosses_in_the_diffusion(template):
    # the PMOS row runs the other way, so both gate columns are whole and A0_N and A1_N cross
    spec, cell = mux2t(template)
    for columns in candidates(groups(cell, spec.inputs), *widest(template)):
        gates = [column for column in columns if column.kind == "gate" and column.n and column.n.device in ("XN3", "XN4")]
        assert len(gates) == 2 and all(column.n.gate == column.p.gate for column in gates)
        ends = [(column.n, column.p) for column in columns
                if column.kind == "diff" and column.n != column.p and {column.n, column.p} <= {"A0_N", "A1_N"}]
        assert sorted(ends) == [("A0_N", "A1_N"), ("A1_N", "A0_N")]


# a split gate's contact pad and the contact of a narrow diffusion beside it

def test_split_pad_beside_a_narrow_contact(template):
    from types import SimpleNamespace

    from sulvo.floorplan import _pad_crowds
    from sulvo.geometry import RulesNm

    rules = RulesNm(template.rules)
    gate = SimpleNamespace(kind="gate", n=SimpleNamespace(gate="X", l=0.13, w=0.32),
                           p=SimpleNamespace(gate="Y", l=0.13, w=0.84))
    # a 0.32 um device keeps its cut 130 nm below the pad's Metal1, so the pad must sit 125 nm
    # clear sideways: the columns 680 nm apart, not 675
    for row in ("n", "p"):
        assert _pad_crowds(*((0, 675) if row == "n" else (675, 0)), row, 0.32, gate, template, rules)
        assert not _pad_crowds(*((0, 680) if row == "n" else (680, 0)), row, 0.32, gate, template, rules)
    # a wide device lets its cut move away from the pad
    assert not _pad_crowds(0, 440, "n", 0.96, gate, template, rules)


def test_every_contact_has_room_beside_split_gates(template):
    """PASS18 puts a 0.32 um NMOS beside split gates; every placement gets a contact on each diffusion."""
    from sulvo import routing

    spec = library_cell("PASS18", ROOT / "tests" / "cases" / "scaling" / "library.toml")
    cell = read(ROOT / "tests" / "cases" / "scaling" / "PASS18.spice", "PASS18", template.rules, spec.ports)
    options = candidates(groups(cell, spec.inputs), template.widest_finger("n"), template.widest_finger("p"),
                         template.rules.grid)
    ports = list(spec.ports)
    for columns in options[:8]:
        grid = routing.Grid(floorplan(columns, template, ports), template, ports)
        assert all(grid.virtual[("diff", number)] for number in range(len(grid.plan.terminals)))
