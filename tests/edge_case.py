"""Build the mirrored-row case EDGE_1 with its inputs forced onto Metal2 beside the top and bottom edges.

The case is a NAND2 (devices XNA, XPA) beside a NOR2 (devices XNO, XPO) on the same two inputs. The
build here is the product's own, except that the routing grid loses every poly and Metal1 edge
across the gap between the two gates and keeps Metal2 across it only on its topmost and bottommost
rows clear of the rails' landings, and that every pin keeps its Metal2 access column free over the
whole cell height. Both inputs must then cross on Metal2, one next to each edge, as close as the
grid allows.
"""

import argparse
import re
import sys
from pathlib import Path

from sulvo import build, routing
from sulvo.geometry import RulesNm, nm
from sulvo.routing import M1, M2, POLY
from sulvo.rules import Rules
from sulvo.template import Template

CASE = Path(__file__).resolve().parent / "cases" / "edge"
NAME = "EDGE_1"


def _group(finger):
    return finger.device[2]


class EdgeGrid(routing.Grid):
    def _build(self):
        super()._build()
        cut = self.cut()
        # the lowest and highest Metal2 rows that a finished cell may use, clear of the rails' landings
        half = self.wire(M2) // 2
        rows = sorted(j for (layer, i, j) in self.nodes if layer == M2 and i == cut and (M2, cut + 1, j) in self.nodes
                      and self.rail_keep <= self.ys[j] - half and self.ys[j] + half <= self.height - self.rail_keep)
        keep = {rows[0], rows[-1]}
        self.edge_rows = sorted(keep)
        for node, links in self.adjacency.items():
            layer, i, j = node
            kept = []
            for other, edge in links:
                across = {i, other[1]} == {cut, cut + 1}
                rail = not self.resources[edge].shapes
                if across and not rail and (layer in (POLY, M1) or (layer == M2 and j not in keep)):
                    continue
                kept.append((other, edge))
            links[:] = kept
        # a pin over the gap would join the two sides on Metal1
        for net, groups in self.groups.items():
            for group in groups:
                group[:] = [virtual for virtual in group if not self._straddles(virtual, cut)]

    def _straddles(self, virtual, cut):
        if virtual[0] != "pin":
            return False
        columns = {node[1] for node, _ in self.virtual[virtual]}
        return min(columns) <= cut < max(columns)

    def cut(self):
        """Grid column just left of the gap between the last NAND2 gate and the first NOR2 gate, or the reverse."""
        gates = [index for index, column in enumerate(self.plan.columns) if column.kind == "gate"]
        for left, right in zip(gates, gates[1:]):
            if _group(self.plan.columns[left].n) != _group(self.plan.columns[right].n):
                return self.xs.index(self.plan.xs[left])
        raise AssertionError("EDGE_1 placed without a gap between its two gates")


def make(build_root, jobs=1):
    """Build EDGE_1 into build_root with the cut grid; jobs stay in this process so the grid applies."""
    original = build.Grid, routing.SIDES
    build.Grid, routing.SIDES = EdgeGrid, (None,)
    try:
        return build.build_cell(NAME, jobs=jobs, build_root=build_root, cells=CASE, library_path=CASE / "library.toml")
    finally:
        build.Grid, routing.SIDES = original


def metal2_span(tcl):
    """Lowest and highest y (nm) of the Metal2 that a Magic script paints."""
    boxes = re.findall(r"^box (\S+)um (\S+)um (\S+)um (\S+)um\npaint m2$", Path(tcl).read_text(), re.M)
    if not boxes:
        raise ValueError(f"{tcl} paints no Metal2")
    return min(nm(float(box[1])) for box in boxes), max(nm(float(box[3])) for box in boxes)


def at_both_keeps(tcl, template):
    """Whether the Metal2 comes within one grid row of the keep-out on each rail, on both sides.

    Metal2 keeps M2.b from a rail-tall landing on each rail (routing.Grid.inside), so that is as
    close to the cell's top and bottom as it may come.
    """
    low, high = metal2_span(tcl)
    rules = RulesNm(template.rules)
    keep = nm(template.rail_width) // 2 + rules["M2.b"]
    step = nm(template.rules.pitch("Metal1")) // routing.ROW_DIVISION
    return low < nm(template.vss_y) + keep + step and high > nm(template.vdd_y) - keep - step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    chosen = make(Path(args.out))
    tcl = Path(args.out) / "cells" / NAME / f"{NAME}.tcl"
    low, high = metal2_span(tcl)
    print(f"{NAME}: built, {chosen.width / 1000:g} um wide, placement {chosen.index} ({chosen.offset}); "
          f"Metal2 from y = {low / 1000:g} to {high / 1000:g} um")
    if not at_both_keeps(tcl, Template(Rules())):
        print(f"{NAME}: its Metal2 does not come to the keep-out of both rails, so the case does not test the edges",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
