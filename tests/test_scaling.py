import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sulvo import ROOT, library
from sulvo import placement, routing
from sulvo.groups import groups
from sulvo.netlist import read
from sulvo.placement import _arrange, candidates

sys.path.insert(0, str(Path(__file__).parent))
from test_placement import check_columns, template  # noqa: E402,F401

SCALING = ROOT / "tests" / "cases" / "scaling"


def case(name, template):
    spec = library.cell(name, SCALING / "library.toml")
    return read(SCALING / f"{name}.spice", name, template.rules, spec.ports)


def trail(start, end):
    """A one-gate trail from the diffusion pair start to end."""
    return [([start[0], end[0]], [start[1], end[1]], [])]


# trail choice for a fixed group order: fewest breaks, then the first option

def test_arrange_joins_shared_ends():
    classes = [
        [trail(("A", "A"), ("X", "X")), trail(("A", "A"), ("Y", "Y"))],
        [trail(("Z", "Z"), ("B", "B")), trail(("Y", "Y"), ("B", "B"))],
    ]
    breaks, chosen = _arrange([0, 1], classes)
    assert breaks == 0
    assert chosen == [classes[0][1], classes[1][1]]
    # the reverse order has no shared end
    breaks, chosen = _arrange([1, 0], classes)
    assert breaks == 1
    assert chosen == [classes[1][0], classes[0][0]]


def test_arrange_tie_takes_first_option():
    classes = [[trail(("A", "A"), ("X", "X"))], [trail(("P", "P"), ("B", "B")), trail(("Q", "Q"), ("B", "B"))]]
    assert _arrange([0, 1], classes) == (1, [classes[0][0], classes[1][0]])


# a cell of many groups is ordered by the bounded search, with valid columns

@pytest.mark.parametrize("name", ["SCALE42", "SCALE56"])
def test_many_groups(name, template):
    cell = case(name, template)
    stacks = groups(cell)
    combinations = 1
    for count in range(2, len(stacks) + 1):
        combinations *= count
    assert combinations > placement.ENUMERATION_LIMIT
    options = candidates(stacks, template.widest_finger("n"), template.widest_finger("p"), template.rules.grid)
    assert len(options) == placement.CANDIDATE_LIMIT
    for columns in options:
        check_columns(columns, cell, template)
    breaks = [sum(column.kind == "break" for column in columns) for columns in options]
    assert breaks == sorted(breaks)


# candidates of a searched cell differ in the groups they put side by side

BEST = (0, 10, (0, 1, 2, 3, 4, 5))
END_SWAPPED = (0, 11, (0, 1, 2, 3, 5, 4))     # one new pair of neighbours, 3-5
THREE_NEW = (0, 12, (0, 1, 4, 2, 3, 5))       # 1-4, 4-2 and 3-5 are new against BEST
SHUFFLED = (0, 13, (0, 2, 4, 1, 3, 5))        # five new against BEST, but only 0-2 and 1-3 against THREE_NEW


def test_varied_candidates():
    ranked = [BEST, END_SWAPPED, THREE_NEW, SHUFFLED]
    assert placement._varied(ranked, 24) == [BEST, THREE_NEW, END_SWAPPED, SHUFFLED]


def test_varied_candidates_just_short():
    # two new pairs are not enough, so the close one waits until the varied ones are taken
    two_new = (0, 11, (1, 0, 2, 3, 5, 4))
    assert placement._varied([BEST, two_new, SHUFFLED], 24) == [BEST, SHUFFLED, two_new]


def test_varied_candidates_limit():
    ranked = [BEST, END_SWAPPED, SHUFFLED, THREE_NEW]
    assert placement._varied(ranked, 2) == [BEST, SHUFFLED, END_SWAPPED, THREE_NEW]


def test_pass_dense_candidates_vary(template):
    spec = library.cell("PASS58", SCALING / "library.toml")
    found = groups(case("PASS58", template), spec.inputs)
    options = candidates(found, template.widest_finger("n"), template.widest_finger("p"), template.rules.grid)
    assert len(options) == placement.CANDIDATE_LIMIT
    orders = []
    for columns in options[:8]:
        devices = [column.n.device if column.n else column.p.device for column in columns if column.kind == "gate"]
        group_of = {device.name: number for number, group in enumerate(found) for device in group.devices}
        order = []
        for device in devices:
            if not order or order[-1] != group_of[device]:
                order.append(group_of[device])
        orders.append({frozenset(pair) for pair in zip(order, order[1:])})
    for number, pairs in enumerate(orders):
        assert all(len(pairs - earlier) >= placement.VARIETY for earlier in orders[:number])


def test_order_search_is_the_same_under_any_hash_seed():
    script = ("from sulvo import library; from sulvo.netlist import read; from sulvo.groups import groups;"
              "from sulvo.placement import candidates; from sulvo.rules import Rules; from sulvo.template import Template;"
              f"spec = library.cell('SCALE56', '{SCALING / 'library.toml'}'); rules = Rules(); template = Template(rules);"
              f"cell = read('{SCALING / 'SCALE56.spice'}', 'SCALE56', rules, spec.ports);"
              "options = candidates(groups(cell), template.widest_finger('n'), template.widest_finger('p'), rules.grid);"
              "print([[(c.kind, c.n if c.kind == 'diff' else getattr(c.n, 'device', None)) for c in o] for o in options[:3]])")
    printed = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONHASHSEED=seed))
        assert done.returncode == 0, done.stderr
        printed.append(done.stdout)
    assert printed[0] == printed[1]


# windows grow for good, twice as wide and then the whole cell

def router_with(span, columns=40):
    router = routing.Router.__new__(routing.Router)
    router.grid = SimpleNamespace(xs=list(range(columns)))
    router.reach = {}
    router._spans = {"N": span}
    return router


def test_window_growth():
    router = router_with((10, 12))
    assert router.window("N") == (10 - routing.WINDOW, 12 + routing.WINDOW)
    router._grow("N")
    assert router.window("N") == (10 - 2 * routing.WINDOW, 12 + 2 * routing.WINDOW)
    router._grow("N")
    assert router.window("N") == (0, 39)
    router._grow("N")
    assert router.window("N") == (0, 39)


def test_window_clipped_to_the_cell():
    router = router_with((1, 38))
    assert router.window("N") == (0, 39)
    router._grow("N")
    assert router.reach["N"] is None


def test_unjoined_net_searched_over_the_whole_cell():
    """A net that cannot be joined inside its window is searched again with wider windows."""
    router = router_with((10, 12))
    router.routes, asked = {}, []

    def route(net, factor):
        asked.append(router.window(net))
        return [7] if router.window(net) == (0, 39) else None

    router._route_net = route
    router._take = lambda net, resources, sign: None
    router._reroute("N", 1.0)
    assert asked == [(7, 15), (4, 18), (0, 39)]
    assert router.routes["N"] == [7]


def test_unroutable_net_fails():
    router = router_with((10, 12))
    router.routes = {}
    router._route_net = lambda net, factor: None
    router._take = lambda net, resources, sign: None
    with pytest.raises(routing.RouteError, match="net N cannot be routed"):
        router._reroute("N", 1.0)


# a net's own Metal2 may cross its own pin's access column in the rounds that allow it

@pytest.mark.parametrize("own_columns", [False, True])
def test_own_pin_column(template, own_columns):
    from sulvo.floorplan import build as floorplan
    spec = library.cell("MAJ3_1")
    cell = read(ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1", template.rules, spec.ports)
    columns = candidates(groups(cell, spec.inputs), template.widest_finger("n"), template.widest_finger("p"), template.rules.grid)[0]
    grid = routing.Grid(floorplan(columns, template, list(spec.ports)), template, list(spec.ports))
    router = routing.Router(grid, own_columns=own_columns)
    pin = next(index for index, resource in enumerate(grid.resources) if resource.name[:2] == ("pin", "A"))
    router._take("A", [pin], +1)
    inside = next(other for other in router._kept_metal2(pin) if grid.resources[other].allowed is None)
    base = router.base[inside] * (1.0 + router.history[inside])
    # B always pays for A's column; A pays only when its own Metal2 may not cross it
    assert router._costs("B", 1.0)[inside] > base
    assert (router._costs("A", 1.0)[inside] > base) is not own_columns


# the routing should follow the floorplan, not the nets' names

@pytest.mark.xfail(strict=True, reason="listed miss miss:route_names: nets of as many terminal groups are "
                                       "routed in name order, so a renamed netlist routes differently")
def test_renamed_nets_route_alike(template):
    from dataclasses import replace

    from sulvo.floorplan import build as floorplan
    spec = library.cell("MAJ3_1")
    cell = read(ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1", template.rules, spec.ports)
    columns = candidates(groups(cell, spec.inputs), template.widest_finger("n"), template.widest_finger("p"),
                         template.rules.grid)[0]
    ports = list(spec.ports)
    plan = floorplan(columns, template, ports, 0, {index: 240 for index in range(len(columns))})
    # two inputs swapped at their gates, as in a planted fault, and the inner nets named so that
    # their order by name turns round
    names = {"A": "C", "C": "A", "MAJ_N": "AA_N", "PD_AB": "ZZ_AB", "PU_AB": "PD_AB", "PD_C": "Q_C", "PU_C": "B_C"}
    renamed = replace(plan, terminals=[replace(terminal, net=names.get(terminal.net, terminal.net))
                                       for terminal in plan.terminals],
                      stripes=[replace(stripe, net=names.get(stripe.net, stripe.net)) for stripe in plan.stripes])

    def routed(each, rename):
        grid = routing.Grid(each, template, ports)
        router = routing.Router(grid)
        found = router.run(1)
        label = lambda name: tuple(rename.get(part, part) if isinstance(part, str) else part for part in name)  # noqa: E731
        return [rename.get(net, net) for net in router.order], \
            {rename.get(net, net): sorted(label(grid.resources[resource].name) for resource in used)
             for net, used in found.items()}

    assert routed(plan, names) == routed(renamed, {})
