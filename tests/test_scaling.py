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
