import math
import random
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from sulvo import ROOT, library, routing
from sulvo._maze import Conflicts, Maze, fill_costs, near
from sulvo.floorplan import build as floorplan
from sulvo.geometry import Rect
from sulvo.groups import groups
from sulvo.netlist import read
from sulvo.placement import candidates

sys.path.insert(0, str(Path(__file__).parent))
from reference_search import ReferenceMaze  # noqa: E402
from test_placement import template  # noqa: E402,F401


def lattice(columns, rows, pitch=100, links=()):
    """A router's lists for a grid of nodes, each its own resource, with edges as resources after them.

    links: one list of (column, row, resource) for each virtual node.
    """
    def number(i, j):
        return i * rows + j

    count = columns * rows
    next_to = [[] for _ in range(count)]
    for i in range(columns):
        for j in range(rows):
            for di, dj in ((1, 0), (0, 1)):
                if i + di < columns and j + dj < rows:
                    next_to[number(i, j)].append((number(i + di, j + dj), count))
                    next_to[number(i + di, j + dj)].append((number(i, j), count))
                    count += 1
    router = SimpleNamespace(
        first_virtual=columns * rows,
        column=[i for i in range(columns) for _ in range(rows)],
        at_x=[i * pitch for i in range(columns) for _ in range(rows)],
        at_y=[j * pitch for _ in range(columns) for j in range(rows)],
        node_resource=list(range(columns * rows)),
        next_to=next_to,
        links=[[(number(i, j), resource) for i, j, resource in group] for group in links],
        count=count + len(links),
        _index=lambda: None,
    )
    return router


def both(router):
    return Maze(**maze_lists(router)), ReferenceMaze(router)


def path_cost(router, costs, found):
    target, steps = found
    return sum(costs[resource] for _, resources in steps for resource in resources if resource >= 0)


# the compiled search against the reference

def test_equal_path_costs_on_random_costs():
    router = lattice(8, 6, links=[[(0, 0, -1), (0, 5, -1)], [(7, 2, -1)], [(4, 5, -1), (5, 5, -1)]])
    compiled, reference = both(router)
    draw = random.Random(3)
    first = router.first_virtual
    for _ in range(200):
        costs = numpy.array([draw.choice((1.0, 2.0, 5.0, 50.0, math.inf)) for _ in range(router.count)])
        for sources, targets in (([first], [first + 1, first + 2]), ([first + 1], [first]), ([first + 2], [first + 1])):
            ours = compiled.search(costs, [], sources, targets, 0, 7)
            theirs = reference.search(costs, [], sources, targets, 0, 7)
            assert ours == theirs
            if ours is not None:
                assert path_cost(router, costs, ours) == path_cost(router, costs, theirs)


def test_same_path_on_ties():
    """Every step costs the same, so many paths tie; the heap's order decides, and must decide alike."""
    router = lattice(6, 6, links=[[(0, 0, -1)], [(5, 5, -1)], [(0, 5, -1), (5, 0, -1)]])
    compiled, reference = both(router)
    costs = numpy.ones(router.count)
    first = router.first_virtual
    ours = compiled.search(costs, [], [first], [first + 1, first + 2], 0, 5)
    assert ours == reference.search(costs, [], [first], [first + 1, first + 2], 0, 5)
    assert ours[0] == first + 2
    # from a tree of nodes already joined, and with ties between the two ends of the target
    tree = [7, 8, 14]
    ours = compiled.search(costs, tree, [], [first + 2], 0, 5)
    assert ours == reference.search(costs, tree, [], [first + 2], 0, 5)


def test_window_cuts_the_search():
    router = lattice(6, 3, links=[[(0, 1, -1)], [(5, 1, -1)], [(2, 0, -1)]])
    compiled, reference = both(router)
    costs = numpy.ones(router.count)
    first = router.first_virtual
    assert compiled.search(costs, [], [first], [first + 1], 0, 5) is not None
    for search in (compiled.search, reference.search):
        assert search(costs, [], [first], [first + 1, first + 2], 0, 3)[0] == first + 2
    assert compiled.reaching([first, first + 1, first + 2], 0, 3) == [first, first + 2]


def test_a_net_that_cannot_be_joined():
    router = lattice(5, 4, links=[[(0, 0, -1)], [(4, 3, -1)]])
    compiled, reference = both(router)
    costs = numpy.ones(router.count)
    # a wall of blocked nodes down column 2
    for j in range(4):
        costs[2 * 4 + j] = math.inf
    first = router.first_virtual
    assert compiled.search(costs, [], [first], [first + 1], 0, 4) is None
    assert reference.search(costs, [], [first], [first + 1], 0, 4) is None


def test_no_target_in_the_window_fails():
    router = lattice(5, 2, links=[[(0, 0, -1)], [(4, 1, -1)]])
    compiled, reference = both(router)
    costs = numpy.ones(router.count)
    first = router.first_virtual
    for search in (compiled.search, reference.search):
        with pytest.raises(ValueError, match="no target"):
            search(costs, [], [first], [first + 1], 0, 2)


def maze_lists(router):
    return routing.Router.flat_lists(router)


@pytest.mark.parametrize("change, message", [
    (dict(next_start=[0], next_other=[], next_edge=[], node_resource=[], column=[], at_x=[], at_y=[]), "no nodes"),
    (dict(resources=0), "no resources"),
    (dict(next_other="garbled"), "not an integer"),
    (dict(column=[0]), "differ in length"),
    (dict(next_start=[0, 1, 1, 2, 3]), "does not span"),
    (dict(link_start=[0, 2, 1, 2]), "goes backwards"),
    (dict(link_node=[0, 99]), "link_node"),
    (dict(next_edge=[-1, 5]), "next_edge"),
])
def test_garbled_or_empty_grid_fails(change, message):
    router = lattice(2, 2, links=[[(0, 0, -1)], [(1, 1, -1)]])
    lists = maze_lists(router)
    lists["next_start"], lists["next_other"], lists["next_edge"] = [0, 1, 1, 2, 2], [2, 0], [4, 4]
    Maze(**lists)
    lists.update(change)
    with pytest.raises((ValueError, TypeError), match=message):
        Maze(**lists)


def test_garbled_search_input_fails():
    router = lattice(3, 3, links=[[(0, 0, -1)], [(2, 2, -1)]])
    compiled = Maze(**maze_lists(router))
    first = router.first_virtual
    with pytest.raises(ValueError, match="float64"):
        compiled.search(numpy.ones(router.count, dtype=numpy.float32), [], [first], [first + 1], 0, 2)
    with pytest.raises(ValueError, match="float64"):
        compiled.search(numpy.ones(3), [], [first], [first + 1], 0, 2)
    with pytest.raises(ValueError, match="out of range"):
        compiled.search(numpy.ones(router.count), [], [0], [first + 1], 0, 2)
    with pytest.raises(ValueError, match="out of range"):
        compiled.search(numpy.ones(router.count), [first + 5], [], [first + 1], 0, 2)


# a real cell: every search of a whole negotiation alike

class Checked:
    def __init__(self, router):
        self.compiled = router.maze
        self.reference = ReferenceMaze(router)
        self.searches = 0

    def search(self, *arguments):
        ours = self.compiled.search(*arguments)
        assert ours == self.reference.search(*arguments)
        self.searches += 1
        return ours

    def reaching(self, *arguments):
        return self.compiled.reaching(*arguments)


def test_a_cell_routes_alike(template):
    spec = library.cell("MAJ3_1")
    cell = read(ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1", template.rules, spec.ports)
    columns = candidates(groups(cell, spec.inputs), template.widest_finger("n"), template.widest_finger("p"),
                         template.rules.grid)[0]
    ports = list(spec.ports)
    grid = routing.Grid(floorplan(columns, template, ports, 0, {index: 240 for index in range(len(columns))}),
                        template, ports)
    router = routing.Router(grid)
    router._index()
    router.maze = Checked(router)
    router.run(0)
    assert router.maze.searches > 100


# conflicts, costs and nearness against plain Python

def brute_conflicts(shapes, spaces, owners, resource):
    found = set()
    for layer, x1, y1, x2, y2, index in shapes:
        if index != resource:
            continue
        for other_layer, *box, other in shapes:
            if other_layer != layer or other == resource or (owners[resource] and owners[other] == owners[resource]):
                continue
            dx, dy = Rect(x1, y1, x2, y2).gap(Rect(*box))
            if dx * dx + dy * dy < spaces[layer] ** 2 or (dx == 0 and dy == 0):
                found.add(other)
    return sorted(found)


def test_conflicts_match_a_brute_force():
    draw = random.Random(11)
    shapes = []
    for index in range(120):
        for _ in range(draw.choice((1, 1, 2))):
            x, y = draw.randrange(0, 3000, 5), draw.randrange(0, 3000, 5)
            shapes.append((draw.randrange(2), x, y, x + draw.randrange(0, 900, 5), y + draw.randrange(0, 900, 5), index))
    spaces = [180, 210]
    owners = [draw.choice((0, 0, 1, 2)) for _ in range(120)]
    table = Conflicts(numpy.array(shapes, dtype=numpy.int64), spaces, owners)
    for resource in range(120):
        assert table.of(resource) == brute_conflicts(shapes, spaces, owners, resource)


def test_conflicts_just_inside_and_just_past_the_space():
    shapes = [(0, 0, 0, 100, 100, 0), (0, 280, 0, 380, 100, 1), (0, 100, 285, 200, 385, 2), (0, 100, 100, 200, 200, 3)]
    table = Conflicts(numpy.array(shapes, dtype=numpy.int64), [180], [0, 0, 0, 0])
    # 179 nm away conflicts, 180 does not; a corner touch does
    assert table.of(0) == [3]
    shapes[1] = (0, 279, 0, 379, 100, 1)
    table = Conflicts(numpy.array(shapes, dtype=numpy.int64), [180], [0, 0, 0, 0])
    assert table.of(0) == [1, 3]


def test_conflicts_added_to_occupancy():
    shapes = [(0, 0, 0, 100, 100, 0), (0, 150, 0, 250, 100, 1), (0, 1000, 0, 1100, 100, 2)]
    table = Conflicts(numpy.array(shapes, dtype=numpy.int64), [180], [0, 0, 0])
    load, own = numpy.zeros(3, dtype=numpy.int64), numpy.zeros(3, dtype=numpy.int64)
    table.add((load, own), [0, 2], 1)
    assert load.tolist() == [1, 1, 1] and own.tolist() == [1, 1, 1]
    table.add((load,), [0], -1)
    assert load.tolist() == [0, 0, 1]


@pytest.mark.parametrize("shapes, spaces, owners", [
    ([(0, 10, 0, 5, 10, 0)], [180], [0]),
    ([(1, 0, 0, 5, 10, 0)], [180], [0]),
    ([(0, 0, 0, 5, 10, 3)], [180], [0]),
    ([(0, 0, 0, 5, 10)], [180], [0]),
    ([(0, 0, 0, 5, 10, 0)], [], [0]),
])
def test_garbled_conflict_table_fails(shapes, spaces, owners):
    with pytest.raises(ValueError):
        Conflicts(numpy.array(shapes, dtype=numpy.int64), spaces, owners)


def test_conflict_arrays_of_the_wrong_kind_fail():
    table = Conflicts(numpy.array([(0, 0, 0, 5, 10, 0)], dtype=numpy.int64), [180], [0])
    with pytest.raises(ValueError, match="int64"):
        table.add((numpy.zeros(1),), [0], 1)
    with pytest.raises(ValueError, match="int64"):
        table.add((numpy.zeros(2, dtype=numpy.int64),), [0], 1)
    with pytest.raises(ValueError, match="out of range"):
        table.add((numpy.zeros(1, dtype=numpy.int64),), [1], 1)


def test_costs_as_numpy_computes_them():
    draw = numpy.random.default_rng(5)
    count = 500
    base = draw.uniform(1, 5000, count)
    history = draw.integers(0, 4, count).astype(float)
    load, keep = draw.integers(0, 5, count), draw.integers(0, 2, count)
    own, own_keep = numpy.minimum(load, draw.integers(0, 2, count)), numpy.minimum(keep, draw.integers(0, 2, count))
    owners = draw.integers(0, 3, count)
    for factor, with_history, mine, their_own in ((0.5, True, 1, own), (3.7, False, 2, None), (1e6, True, -1, own)):
        costs = numpy.empty(count)
        fill_costs(costs, base, history, load, keep, their_own, own_keep if their_own is not None else None,
                   owners, mine, factor, with_history)
        pressure = load + keep - (their_own if their_own is not None else 0) \
            - (own_keep if their_own is not None else 0)
        weight = (1.0 + history) if with_history else 1.0
        expected = base * weight * (1.0 + factor * pressure)
        expected[(owners != 0) & (owners != mine)] = math.inf
        assert numpy.array_equal(costs, expected)


def test_costs_refuse_arrays_of_the_wrong_kind():
    ones = numpy.ones(4)
    counts = numpy.zeros(4, dtype=numpy.int64)
    with pytest.raises(ValueError):
        fill_costs(ones, ones, ones, ones, counts, None, None, counts, 0, 1.0, True)
    with pytest.raises(ValueError):
        fill_costs(ones, ones, ones, counts, counts, None, None, numpy.zeros(3, dtype=numpy.int64), 0, 1.0, True)


def test_near_matches_the_rectangles():
    draw = random.Random(2)
    rows = [(draw.randrange(2), x, y, x + draw.randrange(300), y + draw.randrange(300), draw.choice((0, 150, 400)))
            for x, y in ((draw.randrange(2000), draw.randrange(2000)) for _ in range(80))]
    table = numpy.array(rows, dtype=numpy.int64)
    for _ in range(100):
        x, y = draw.randrange(2000), draw.randrange(2000)
        rect = Rect(x, y, x + draw.randrange(300), y + draw.randrange(300))
        for space in (-1, 0, 200):
            expected = [index for index, (layer, *box, own) in enumerate(rows) if layer == 1 and (
                Rect(*box).touches(rect) or Rect(*box).closer_than(rect, own if space < 0 else space))]
            assert near(table, 1, rect.x1, rect.y1, rect.x2, rect.y2, space) == expected


def test_near_refuses_garbled_rows():
    with pytest.raises(ValueError):
        near(numpy.zeros(5, dtype=numpy.int64), 0, 0, 0, 1, 1, 0)
    with pytest.raises(ValueError):
        near(numpy.zeros(6), 0, 0, 0, 1, 1, 0)


def test_a_total_past_the_largest_float_is_no_path():
    router = lattice(3, 1, links=[[(0, 0, -1)], [(2, 0, 6)]])
    router.count = 7
    compiled, reference = both(router)
    costs = numpy.ones(router.count)
    costs[2] = costs[6] = 1.7e308
    first = router.first_virtual
    assert reference.search(costs, [], [first], [first + 1], 0, 2) is None
    assert compiled.search(costs, [], [first], [first + 1], 0, 2) is None


def test_a_maze_whose_set_up_failed_cannot_be_searched():
    router = lattice(2, 2, links=[[(0, 0, -1)], [(1, 1, -1)]])
    lists = maze_lists(router)
    lists["link_node"] = [0, 99]
    maze = Maze.__new__(Maze)
    with pytest.raises(ValueError):
        maze.__init__(**lists)
    with pytest.raises(RuntimeError, match="never set up"):
        maze.search(numpy.ones(router.count), [], [4], [5], 0, 1)
    with pytest.raises(RuntimeError, match="never set up"):
        maze.reaching([4], 0, 1)
    table = Conflicts.__new__(Conflicts)
    with pytest.raises(ValueError):
        table.__init__(numpy.array([(0, 10, 0, 5, 10, 0)], dtype=numpy.int64), [180], [0])
    with pytest.raises(RuntimeError, match="never set up"):
        table.of(0)
