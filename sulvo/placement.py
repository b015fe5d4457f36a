"""Dual Euler paths for static stacks, and the left-to-right order of the groups."""

import itertools
import math
import random
from dataclasses import dataclass

import networkx

from . import SulvoError

SEED = 1
TRAIL_LIMIT = 64
CANDIDATE_LIMIT = 24
# orders times trail choices that are still tried one by one, and the local search's bounds
ENUMERATION_LIMIT = 5000
SEARCH_STARTS = 4
SEARCH_MOVES = 4000
# pairs of neighbouring groups by which each searched candidate differs from the better ones
VARIETY = 3
RAILS = {"VDD", "VSS"}


@dataclass(frozen=True)
class Finger:
    device: str       # device name in the netlist
    kind: str
    gate: str
    drain: str
    source: str
    w: float
    l: float


@dataclass
class Column:
    """One slot of the row pair: a diffusion, a gate or a diffusion break."""
    kind: str                 # "diff", "gate" or "break"
    n: object = None          # net name (diff) or Finger (gate)
    p: object = None


def fingers(device, widest, grid):
    """Fingers of equal width on the manufacturing grid (um), the remainder spread one grid step at a time."""
    count = device.fingers_in(widest)
    steps = int(round(device.w / grid))
    base, extra = divmod(steps, count)
    result = []
    for copy in range(device.m):
        for index in range(count):
            width = round((base + (1 if index < extra else 0)) * grid, 6)
            drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
            result.append(Finger(device.name, device.kind, device.gate, drain, source, width, device.l))
    return result


def _graph(finger_list):
    graph = networkx.MultiGraph()
    for index, finger in enumerate(finger_list):
        graph.add_edge(finger.drain, finger.source, key=index, finger=finger)
    return graph


def _neighbours(graph, node, used):
    for _, other, key, data in graph.edges(node, keys=True, data=True):
        if key not in used:
            yield other, key, data["finger"]


def dual_trails(nmos, pmos, breaks_allowed=0, limit=TRAIL_LIMIT):
    """Pairs of trails (with up to breaks_allowed breaks) over both networks with one gate sequence.

    Each result is a list of segments; a segment is (n_nets, p_nets, gate_fingers) where
    gate_fingers is a list of (n finger, p finger).
    """
    gn, gp = _graph(nmos), _graph(pmos)
    total = len(nmos)
    if total != len(pmos):
        return []
    results, seen = [], set()

    def starts(graph):
        odd = [node for node in graph.nodes if graph.degree(node) % 2]
        return sorted(graph.nodes, key=lambda node: (node not in odd, str(node)))

    def walk(n_node, p_node, used_n, used_p, segments, breaks):
        if len(results) >= limit:
            return
        if len(used_n) == total:
            key = tuple((tuple(s[0]), tuple(s[1]), tuple(f[0].gate for f in s[2])) for s in segments)
            if key not in seen:
                seen.add(key)
                results.append([(list(s[0]), list(s[1]), list(s[2])) for s in segments])
            return
        for n_next, n_key, n_finger in _neighbours(gn, n_node, used_n):
            for p_next, p_key, p_finger in _neighbours(gp, p_node, used_p):
                if n_finger.gate != p_finger.gate:
                    continue
                segment = segments[-1]
                segment[0].append(n_next)
                segment[1].append(p_next)
                segment[2].append((n_finger, p_finger))
                walk(n_next, p_next, used_n | {n_key}, used_p | {p_key}, segments, breaks)
                segment[0].pop()
                segment[1].pop()
                segment[2].pop()
        if breaks < breaks_allowed:
            for n_start in starts(gn):
                if not any(True for _ in _neighbours(gn, n_start, used_n)):
                    continue
                for p_start in starts(gp):
                    if not any(True for _ in _neighbours(gp, p_start, used_p)):
                        continue
                    segments.append(([n_start], [p_start], []))
                    walk(n_start, p_start, used_n, used_p, segments, breaks + 1)
                    segments.pop()

    for n_start in starts(gn):
        for p_start in starts(gp):
            walk(n_start, p_start, frozenset(), frozenset(), [([n_start], [p_start], [])], 0)
    return results


def stack_orders(group, widest_n, widest_p, grid):
    """Every dual trail of a stack with the fewest breaks."""
    nmos = [f for device in group.row("n") for f in fingers(device, widest_n, grid)]
    pmos = [f for device in group.row("p") for f in fingers(device, widest_p, grid)]
    for breaks in range(len(nmos)):
        trails = dual_trails(nmos, pmos, breaks)
        if trails:
            return trails
    raise SulvoError("no diffusion order found for devices " + " ".join(f.device for f in nmos + pmos))


def row_trails(finger_list, limit=TRAIL_LIMIT):
    """Trails over one row's fingers with the fewest breaks; each a list of (nets, fingers) segments."""
    graph = _graph(finger_list)
    total = len(finger_list)
    nodes = sorted(graph.nodes, key=lambda node: (graph.degree(node) % 2 == 0, str(node)))
    for breaks_allowed in range(total):
        results, seen = [], set()

        def walk(node, used, segments, breaks):
            if len(results) >= limit:
                return
            if len(used) == total:
                key = tuple((tuple(nets), tuple(f.device for f in fingers)) for nets, fingers in segments)
                if key not in seen:
                    seen.add(key)
                    results.append([(list(nets), list(fingers)) for nets, fingers in segments])
                return
            for other, key, finger in _neighbours(graph, node, used):
                segments[-1][0].append(other)
                segments[-1][1].append(finger)
                walk(other, used | {key}, segments, breaks)
                segments[-1][0].pop()
                segments[-1][1].pop()
            if breaks < breaks_allowed:
                for start in nodes:
                    if any(True for _ in _neighbours(graph, start, used)):
                        segments.append(([start], []))
                        walk(start, used, segments, breaks + 1)
                        segments.pop()

        for start in nodes:
            walk(start, frozenset(), [([start], [])], 0)
        if results:
            return results
    raise SulvoError("no diffusion order found for devices " + " ".join(f.device for f in finger_list))


def _aligned(n_segment, p_segment, shift):
    """One segment of columns from an NMOS and a PMOS run, the PMOS run starting shift gates in.

    shift may be negative. Where one run has no device the column holds the other alone.
    """
    n_nets, n_fingers = n_segment
    p_nets, p_fingers = p_segment
    first = min(0, shift)
    last = max(len(n_fingers), shift + len(p_fingers))

    def at(items, position):
        return items[position] if 0 <= position < len(items) else None

    nets_n = [at(n_nets, place) for place in range(first, last + 1)]
    nets_p = [at(p_nets, place - shift) for place in range(first, last + 1)]
    gates = [(at(n_fingers, place), at(p_fingers, place - shift)) for place in range(first, last)]
    return nets_n, nets_p, gates


def _split_count(segments):
    return sum(1 for _, _, gates in segments for n, p in gates if n is not None and p is not None and n.gate != p.gate)


def _shared_nets(segments):
    return sum(1 for n_nets, p_nets, _ in segments for n, p in zip(n_nets, p_nets) if n is not None and n == p)


def pass_orders(group, widest_n, widest_p, grid, limit=TRAIL_LIMIT):
    """Column orders of a transmission gate or a pass group: a trail in each row, the two aligned
    so that as many columns as can share one gate net, and the rest split or left half empty.

    A row of several segments is paired segment by segment with the other row.
    """
    nmos = [f for device in group.row("n") for f in fingers(device, widest_n, grid)]
    pmos = [f for device in group.row("p") for f in fingers(device, widest_p, grid)]
    n_trails = row_trails(nmos) if nmos else [[([None], [])]]
    p_trails = row_trails(pmos) if pmos else [[([None], [])]]
    options = []
    for n_trail in n_trails:
        for p_trail in p_trails:
            for p_choice in (p_trail, [(list(reversed(nets)), list(reversed(fs))) for nets, fs in reversed(p_trail)]):
                count = max(len(n_trail), len(p_choice))
                segments_choices = [[]]
                for place in range(count):
                    n_segment = n_trail[place] if place < len(n_trail) else ([None], [])
                    p_segment = p_choice[place] if place < len(p_choice) else ([None], [])
                    shifts = range(-len(p_segment[1]) + 1 if p_segment[1] else 0,
                                   len(n_segment[1]) if n_segment[1] else 1)
                    # the shifts that leave the fewest columns, then the fewest split gates
                    aligned = [_aligned(n_segment, p_segment, shift) for shift in shifts]
                    aligned.sort(key=lambda one: (len(one[2]), _split_count([one]), -_shared_nets([one])))
                    segments_choices = [choice + [aligned[0]] for choice in segments_choices]
                options.extend(segments_choices)
    options.sort(key=lambda segments: (_split_count(segments), sum(len(g) for _, _, g in segments), -_shared_nets(segments)))
    unique, seen = [], set()
    for segments in options:
        key = tuple((tuple(n), tuple(p), tuple((a.device if a else None, b.device if b else None) for a, b in g))
                    for n, p, g in segments)
        if key not in seen:
            seen.add(key)
            unique.append(segments)
    best = (_split_count(unique[0]), sum(len(g) for _, _, g in unique[0]))
    return [segments for segments in unique
            if (_split_count(segments), sum(len(g) for _, _, g in segments)) == best][:limit]


def _reverse(trail):
    return [(list(reversed(n)), list(reversed(p)), list(reversed(g))) for n, p, g in reversed(trail)]


def _columns(segments):
    columns = []
    for n_nets, p_nets, gates in segments:
        if columns:
            last = columns[-1]
            if last.kind == "diff" and _joins(last.n, n_nets[0]) and _joins(last.p, p_nets[0]):
                columns.pop()
                n_first = n_nets[0] if n_nets[0] is not None else last.n
                p_first = p_nets[0] if p_nets[0] is not None else last.p
                columns.append(Column("diff", n_first, p_first))
            else:
                columns.append(Column("break"))
                columns.append(Column("diff", n_nets[0], p_nets[0]))
        else:
            columns.append(Column("diff", n_nets[0], p_nets[0]))
        for index, (n_finger, p_finger) in enumerate(gates):
            columns.append(Column("gate", n_finger, p_finger))
            columns.append(Column("diff", n_nets[index + 1], p_nets[index + 1]))
    return columns


def _joins(one, other):
    """Two ends of a row meet in one diffusion when they carry one net, or one of them has no device."""
    return one == other or one is None or other is None


def _span_cost(columns):
    where = {}
    for index, column in enumerate(columns):
        if column.kind == "diff":
            nets = tuple(net for net in (column.n, column.p) if net is not None)
        elif column.kind == "gate":
            nets = tuple(finger.gate for finger in (column.n, column.p) if finger is not None)
        else:
            continue
        for net in nets:
            if net not in ("VDD", "VSS"):
                where.setdefault(net, []).append(index)
    return sum(max(spots) - min(spots) for spots in where.values())


def candidates(groups, widest_n, widest_p, grid, limit=CANDIDATE_LIMIT):
    """Column orders for the cell, fewest breaks and shortest nets first, in a fixed order.

    Every order of the groups is tried with every trail of each group when that makes at most
    ENUMERATION_LIMIT combinations; a larger cell is ordered by a local search instead.
    """
    per_group = []
    for group in groups:
        if group.kind == "stack":
            trails = stack_orders(group, widest_n, widest_p, grid)
        else:
            trails = pass_orders(group, widest_n, widest_p, grid)
        options = []
        for trail in trails:
            options.append(trail)
            options.append(_reverse(trail))
        per_group.append(options)
    combinations = math.factorial(len(groups)) * math.prod(len(options) for options in per_group)
    if combinations > ENUMERATION_LIMIT:
        return _searched(groups, per_group, limit)
    rng = random.Random(SEED)
    pool = []
    for order in itertools.permutations(range(len(groups))):
        choices = [per_group[index] for index in order]
        for combo in itertools.product(*choices):
            segments = [segment for trail in combo for segment in trail]
            columns = _columns(segments)
            breaks = sum(column.kind == "break" for column in columns)
            pool.append((breaks, _span_cost(columns), rng.random(), columns))
    pool.sort(key=lambda item: item[:3])
    return _distinct([columns for _, _, _, columns in pool], limit)


def _distinct(ordered, limit):
    unique, seen = [], set()
    for columns in ordered:
        key = tuple(
            (c.kind, c.n if c.kind == "diff" else (c.n.device if c.n else None),
             c.p if c.kind == "diff" else (c.p.device if c.p else None))
            for c in columns
        )
        if key not in seen:
            seen.add(key)
            unique.append(columns)
        if len(unique) >= limit:
            break
    return unique


def _ends(trail):
    first, last = trail[0], trail[-1]
    return (first[0][0], first[1][0]), (last[0][-1], last[1][-1])


def _arrange(order, classes):
    """The trail of each group, in this group order, with the fewest breaks (first option on a tie)."""
    previous = {None: (0, None)}
    table = []
    for index in order:
        current = {}
        for option, trail in enumerate(classes[index]):
            start, end = _ends(trail)
            best = None
            for key, (breaks, _) in previous.items():
                cost = breaks + (0 if key is None or key[1] == start else 1)
                if best is None or cost < best[0]:
                    best = (cost, key)
            current[(option, end)] = best
        table.append(current)
        previous = current
    # back from the cheapest last choice
    key = min(previous, key=lambda item: (previous[item][0], item[0]))
    breaks = previous[key][0]
    chosen = []
    for index, current in zip(reversed(order), reversed(table)):
        chosen.append(classes[index][key[0]])
        key = current[key][1]
    chosen.reverse()
    return breaks, chosen


def _searched(groups, per_group, limit):
    """Candidates of a cell with many groups: a greedy chain improved by moving and reversing groups."""
    # per group, the first trail of each pair of ends is all that the joins need
    classes = []
    for options in per_group:
        kept = {}
        for trail in options:
            kept.setdefault(_ends(trail), trail)
        classes.append(list(kept.values()))

    nets = [{net for device in group.devices for net in (device.drain, device.source, device.gate)} - RAILS
            for group in groups]
    pool = {}

    def evaluate(order):
        breaks, chosen = _arrange(order, classes)
        columns = _columns([segment for trail in chosen for segment in trail])
        score = (breaks, _span_cost(columns), tuple(order))
        pool.setdefault(score, columns)
        return score

    # greedy chain from each first group, joining the group that shares most signal nets with the last
    starts = []
    for first in range(len(groups)):
        order = [first]
        while len(order) < len(groups):
            last = order[-1]
            order.append(max((index for index in range(len(groups)) if index not in order),
                             key=lambda index: (len(nets[index] & nets[last]), -index)))
        starts.append((evaluate(order), order))
    starts.sort()

    evaluations = len(starts)
    for score, order in starts[:SEARCH_STARTS]:
        improved = True
        while improved and evaluations < SEARCH_MOVES:
            improved = False
            for moved in _moves(order):
                evaluations += 1
                trial = evaluate(moved)
                if trial < score:
                    score, order, improved = trial, moved, True
                    break
                if evaluations >= SEARCH_MOVES:
                    break
    # the best orders again with one group's trail swapped for another of its choices
    for score in sorted(pool)[:limit]:
        order = list(score[2])
        _, chosen = _arrange(order, classes)
        for place, index in enumerate(order):
            for option, trail in enumerate(classes[index]):
                if trail is chosen[place]:
                    continue
                swapped = chosen[:place] + [trail] + chosen[place + 1:]
                columns = _columns([segment for each in swapped for segment in each])
                breaks = sum(column.kind == "break" for column in columns)
                pool.setdefault((breaks, _span_cost(columns), tuple(order), place, option), columns)
    ranked = sorted(pool, key=lambda score: score[:3] + (score[3:],))
    return _distinct([pool[score] for score in _varied(ranked, limit)], limit)


def _varied(ranked, limit):
    """The ranked scores with the best first, then each that places at least VARIETY pairs of groups
    side by side that no earlier choice does, and then the rest in rank order.

    The best orders of a large cell often differ only at their ends, and then meet the same congestion.
    """
    chosen, seen = [], []
    for score in ranked:
        order = score[2]
        pairs = {frozenset(pair) for pair in zip(order, order[1:])}
        if all(len(pairs - other) >= VARIETY for other in seen):
            chosen.append(score)
            seen.append(pairs)
            if len(chosen) >= limit:
                break
    taken = set(chosen)
    return chosen + [score for score in ranked if score not in taken]


def _moves(order):
    """Each group moved to every other place, then each run of groups reversed."""
    count = len(order)
    for source in range(count):
        for target in range(count):
            if target != source:
                moved = order[:source] + order[source + 1:]
                moved.insert(target, order[source])
                yield moved
    for first in range(count):
        for last in range(first + 2, count + 1):
            yield order[:first] + order[first:last][::-1] + order[last:]
