import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sulvo import ROOT, library
from sulvo.build import port_table
from sulvo.floorplan import build as floorplan
from sulvo.geometry import Rect
from sulvo.groups import groups
from sulvo.netlist import read
from sulvo.placement import candidates
from sulvo.routing import M1, M2, VIA1, Grid
from sulvo.rules import Rules
from sulvo.template import Template

sys.path.insert(0, str(Path(__file__).parent))
import edge_case  # noqa: E402


@pytest.fixture(scope="module")
def grid():
    rules = Rules()
    template = Template(rules)
    spec = library.cell("MAJ3_1")
    cell = read(ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1", rules, spec.ports)
    columns = candidates(groups(cell), template.widest_finger("n"), template.widest_finger("p"), rules.grid)[0]
    ports = port_table(spec)
    plan = floorplan(columns, template, ports)
    return Grid(plan, template, ports)


# half the spacing rule, rounded up to the manufacturing grid

def test_margins(grid):
    rules = grid.rules
    assert grid.margin(M2) == rules["M2.b"] // 2 == 105
    assert grid.margin(VIA1) == rules["V1.b"] // 2 == 110
    assert grid.margin(M1) == rules["M1.b"] // 2 == 90


class RulesNm(dict):
    grid = 5


def test_margin_rounded_up_to_grid():
    fake = SimpleNamespace(rules=RulesNm({"M1.b": 180, "M2.b": 215, "V1.b": 225}))
    assert Grid.margin(fake, M2) == 110
    assert Grid.margin(fake, VIA1) == 115
    assert Grid.margin(fake, M1) == 90


# each edge, at the margin and one grid step past it

@pytest.mark.parametrize("layer", [M2, VIA1])
@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_edge_margin(grid, layer, edge):
    margin, step, size = grid.margin(layer), grid.rules.grid, 200
    middle_x, middle_y = grid.width // 2, grid.height // 2

    def square(offset):
        if edge == "left":
            return Rect(offset, middle_y, offset + size, middle_y + size)
        if edge == "right":
            return Rect(grid.width - offset - size, middle_y, grid.width - offset, middle_y + size)
        if edge == "bottom":
            return Rect(middle_x, offset, middle_x + size, offset + size)
        return Rect(middle_x, grid.height - offset - size, middle_x + size, grid.height - offset)

    assert grid.inside(layer, square(margin))
    assert not grid.inside(layer, square(margin - step))


def test_metal2_clears_a_landing_on_each_rail(grid):
    # a landing as tall as the rail (0.44 um) on its centre, and M2.b (0.21 um) beside it
    assert grid.rail_keep == grid.rules["M2.b"] + 220 == 430
    assert grid.rail_keep > grid.margin(M2)


def test_metal1_meets_the_rails(grid):
    """Metal1 keeps its margin from the sides only; the rails run along the top and bottom."""
    margin = grid.margin(M1)
    assert grid.inside(M1, Rect(margin, 0, margin + 200, 200))
    assert not grid.inside(M1, Rect(margin - grid.rules.grid, 1000, margin + 200, 1200))


# no resource of a real grid reaches into the margins

def test_grid_resources_keep_the_margins(grid):
    # a pin's Metal2 shapes are its access columns, kept free and never drawn
    metal2 = [rect for resource in grid.resources if resource.name[0] != "pin"
              for layer, rect in resource.shapes if layer == M2]
    assert metal2
    assert all(grid.inside(M2, rect) for rect in metal2)
    vias = [grid.resources[index] for name, index in grid.index.items() if name[0] == "via1"]
    assert vias
    cut = grid.rules["V1.a"]
    for via in vias:
        (_, landing), = [(layer, rect) for layer, rect in via.shapes if layer == M2]
        centre = ((landing.x1 + landing.x2) // 2, (landing.y1 + landing.y2) // 2)
        assert grid.inside(VIA1, Rect.centred(*centre, cut, cut))
    lowest = min(rect.y1 for rect in metal2)
    highest = max(rect.y2 for rect in metal2)
    # the closest Metal2 lies within 0.2 um of each margin, so the check above is not empty
    assert grid.margin(M2) <= lowest < grid.margin(M2) + 200
    assert grid.height - grid.margin(M2) - 200 < highest <= grid.height - grid.margin(M2)


# the mirrored-row case's own check that its Metal2 came to the rails' keep-out on both sides

def script(tmp_path, *boxes):
    lines = []
    for y1, y2 in boxes:
        lines += [f"box 1.4um {y1}um 1.6um {y2}um", "paint m2"]
    lines += ["box 0um 0um 1um 1um", "paint m1"]
    path = tmp_path / "case.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def template():
    return Template(Rules())


# the keep is 0.43 um from each rail's centre and a grid row a quarter of the Metal1 pitch, 0.085 um:
# Metal2 must start below 0.515 um and end above 3.265 um
@pytest.mark.parametrize("boxes, reaches", [
    (((0.43, 0.63), (3.15, 3.35)), True),
    (((0.51, 0.71), (3.15, 3.35)), True),
    (((0.515, 0.715), (3.15, 3.35)), False),
    (((0.43, 0.63), (3.07, 3.27)), True),
    (((0.43, 0.63), (3.065, 3.265)), False),
    (((3.15, 3.35), (0.43, 0.63)), True),
    (((1.0, 2.0),), False),
])
def test_at_both_keeps(tmp_path, template, boxes, reaches):
    assert edge_case.at_both_keeps(script(tmp_path, *boxes), template) is reaches


def test_no_metal2(tmp_path):
    with pytest.raises(ValueError, match="paints no Metal2"):
        edge_case.metal2_span(script(tmp_path))
