import random
from collections import Counter
from pathlib import Path

import networkx
import pytest

from sulvo import ROOT
from sulvo.floorplan import build as floorplan
from sulvo.groups import groups
from sulvo.netlist import Device, read
from sulvo.placement import candidates, dual_trails, fingers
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
