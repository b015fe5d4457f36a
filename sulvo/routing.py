"""Grid router on poly, Metal1 and Metal2 with negotiated congestion."""

import heapq
import itertools
import random
from dataclasses import dataclass

from . import SulvoError
from .geometry import Rect, RulesNm, nm

POLY, M1, M2, CONT, VIA1 = "GatPoly", "Metal1", "Metal2", "Cont", "Via1"
LAYERS = (POLY, M1, M2)

# cost per nm of wire, and per via
WIRE_COST = {POLY: 2.0, M1: 1.0, M2: 20.0}
M2_ACROSS = 2.0
PC_COST = 500.0
VIA1_COST = 4000.0
ITERATIONS = 100
GROWTH_START = 0.5
GROWTH = 1.3
HISTORY_STEP = 1.0
POLISH_PASSES = 2
STALL = 12
RESTARTS = 3
SEED = 7
ROW_DIVISION = 4
PIN_COST = 2000.0
CONTACT_COST = 500.0


class RouteError(SulvoError):
    def __init__(self, message, hot=()):
        super().__init__(message)
        self.hot = list(hot)        # x of each place still in conflict


@dataclass
class Resource:
    name: tuple
    shapes: list                      # (layer, Rect)
    base: float = 0.0
    allowed: object = None            # None: any net; else the one net that may use it


class Grid:
    def __init__(self, plan, template, ports, power=("VDD", "VSS")):
        self.plan = plan
        self.template = template
        self.rules = RulesNm(template.rules)
        self.ports = ports
        self.power = power
        self.width = plan.width
        self.height = nm(template.height)
        self._lines()
        self.resources = []
        self.index = {}
        self.adjacency = {}
        self.fixed = []               # (layer, Rect, net or None)
        self._fixed_shapes()
        self._build()
        self._conflicts()

    # grid lines

    def _lines(self):
        """Columns of the placement; rows on half the Metal1 pitch from the middle of the band."""
        self.xs = sorted(set(self.plan.xs))
        n_band, p_band = self.template.nmos_band(), self.template.pmos_band()
        middle = (nm(n_band.top) + nm(p_band.bottom)) // 2
        middle -= middle % nm(self.template.rules.grid)
        step = nm(self.template.rules.pitch("Metal1")) // ROW_DIVISION
        ys = {0, self.height}
        ys.update(range(middle % step, self.height, step))
        for terminal in self.plan.terminals:
            ys.update((terminal.cut_low, terminal.cut_high))
        # poly channels beyond the rows, as close to the tie Activ as Gat.d allows
        rules = self.rules
        half_tie = nm(self.template.tie_height) // 2
        reach = half_tie + rules["Gat.d"] + rules["Gat.a"] - rules["Gat.a"] // 2
        ys.update((nm(self.template.vss_y) + reach, nm(self.template.vdd_y) - reach))
        self.ys = sorted(ys)
        self.rail_rows = {"VSS": 0, "VDD": len(self.ys) - 1}

    def space(self, layer):
        return {POLY: self.rules["Gat.b"], M1: self.rules["M1.b"], M2: self.rules["M2.b"], CONT: self.rules["Cnt.b"]}[layer]

    def clearance(self, layer, shape):
        """Space to keep from another net's shape; Metal1 as wide as M1.e.w (the rails) asks for M1.e."""
        space = self.space(layer)
        if layer == M1 and min(shape.width, shape.height) >= self.rules["M1.e.w"]:
            space = max(space, self.rules["M1.e"])
        return space

    def wire(self, layer):
        return {POLY: self.rules["Gat.a"], M1: self.rules["M1.a"], M2: self.rules["M2.a"]}[layer]

    # fixed shapes: rails, gate stripes, Activ

    def _fixed_shapes(self):
        template = self.template
        half_rail = nm(template.rail_width) // 2
        self.rails = {
            "VSS": Rect(0, nm(template.vss_y) - half_rail, self.width, nm(template.vss_y) + half_rail),
            "VDD": Rect(0, nm(template.vdd_y) - half_rail, self.width, nm(template.vdd_y) + half_rail),
        }
        for net, rect in self.rails.items():
            self.fixed.append((M1, rect, net))
        for stripe in self.plan.stripes:
            self.fixed.append((POLY, stripe.rect, stripe.net))
        half_tie = nm(template.tie_height) // 2
        self.activ = list(self.plan.activ_rects()) + [
            Rect(0, nm(template.vss_y) - half_tie, self.width, nm(template.vss_y) + half_tie),
            Rect(0, nm(template.vdd_y) - half_tie, self.width, nm(template.vdd_y) + half_tie),
        ]

    def _legal(self, shapes):
        """Shapes that keep the rules to Activ and to the cell's sides."""
        rules = self.rules
        for layer, rect in shapes:
            if layer == POLY:
                margin = rules["Gat.b"] - rules["Gat.b"] // 2
                if rect.x1 < margin or rect.x2 > self.width - margin:
                    return False
                if any(rect.overlaps(activ) or rect.closer_than(activ, rules["Gat.d"]) for activ in self.activ):
                    return False
            elif layer == CONT:
                if any(rect.overlaps(activ) or rect.closer_than(activ, rules["Cnt.e"]) for activ in self.activ):
                    return False
            elif layer in (M1, M2, VIA1) and not self.inside(layer, rect):
                return False
        return True

    def margin(self, layer):
        """Half the layer's spacing, on the grid, kept from a cell edge that another cell may abut."""
        space = {M1: self.rules["M1.b"], M2: self.rules["M2.b"], VIA1: self.rules["V1.b"]}[layer]
        half = space - space // 2
        return half + (-half) % self.rules.grid

    def inside(self, layer, rect):
        """Whether a shape keeps its margin from the cell's sides, and for Metal2 and Via1 from the
        top and bottom too, where a mirrored row draws the same layers. Metal1 meets the rails there."""
        margin = self.margin(layer)
        if rect.x1 < margin or rect.x2 > self.width - margin:
            return False
        if layer != M1 and (rect.y1 < margin or rect.y2 > self.height - margin):
            return False
        return True

    def _owner(self, shapes, net=None):
        """The one net allowed to use these shapes, None for any, False for none."""
        owner = net
        for layer, rect in shapes:
            for fixed_layer, fixed_rect, fixed_net in self.fixed:
                if fixed_layer != layer:
                    continue
                space = self.clearance(layer, fixed_rect)
                if fixed_rect.touches(rect) or fixed_rect.closer_than(rect, space):
                    if owner is None:
                        owner = fixed_net
                    elif owner != fixed_net:
                        return False
        return owner

    def _add(self, name, shapes, base, net=None):
        owner = self._owner(shapes, net)
        if owner is False:
            return None
        index = len(self.resources)
        self.resources.append(Resource(name, shapes, base, owner))
        self.index[name] = index
        return index

    # nodes and edges

    def _build(self):
        rules = self.rules
        self.nodes = {}
        for layer in LAYERS:
            width = self.wire(layer)
            for i, x in enumerate(self.xs):
                for j, y in enumerate(self.ys):
                    if layer != M1 and j in (0, len(self.ys) - 1):
                        continue
                    shapes = [(layer, Rect.centred(x, y, width, width))]
                    owner = None
                    if layer == M1 and j in self.rail_rows.values():
                        shapes = []
                        owner = "VSS" if j == 0 else "VDD"
                    if shapes and not self._legal(shapes):
                        continue
                    resource = self._add(("node", layer, i, j), shapes, 0.0, owner)
                    if resource is not None:
                        self.nodes[(layer, i, j)] = resource
        for (layer, i, j), resource in list(self.nodes.items()):
            for di, dj in ((1, 0), (0, 1)):
                other = (layer, i + di, j + dj)
                if other not in self.nodes:
                    continue
                x1, y1 = self.xs[i], self.ys[j]
                x2, y2 = self.xs[i + di], self.ys[j + dj]
                half = self.wire(layer) // 2
                rect = Rect(x1 - half, y1 - half, x2 + half, y2 + half)
                owner = None
                if layer == M1 and j in self.rail_rows.values() and dj == 0:
                    shapes = []
                    owner = "VSS" if j == 0 else "VDD"
                else:
                    shapes = [(layer, rect)]
                if shapes and not self._legal(shapes):
                    continue
                cost = WIRE_COST[layer] * (abs(x2 - x1) + abs(y2 - y1))
                if layer == M2 and di:
                    cost *= M2_ACROSS
                edge = self._add(("edge", layer, i, j, i + di, j + dj), shapes, cost, owner)
                if edge is None:
                    continue
                self.adjacency.setdefault((layer, i, j), []).append(((layer, i + di, j + dj), edge))
                self.adjacency.setdefault((layer, i + di, j + dj), []).append(((layer, i, j), edge))
        # poly contacts and Via1
        cut = rules["Cnt.a"]
        pc_poly = cut + 2 * rules["Cnt.d"]
        pc_m1 = (cut + 2 * rules["M1.c1"], cut + 2 * rules["M1.c"])
        via_m1 = (nm(self.template.rules.via1_pad()[0]), nm(self.template.rules.via1_pad()[1]))
        for i, x in enumerate(self.xs):
            for j, y in enumerate(self.ys):
                if (POLY, i, j) in self.nodes and (M1, i, j) in self.nodes:
                    shapes = [
                        (POLY, Rect.centred(x, y, pc_poly, pc_poly)),
                        (CONT, Rect.centred(x, y, cut, cut)),
                        (M1, Rect.centred(x, y, *pc_m1)),
                    ]
                    # the Metal1 landing lies across or along the column
                    for name, landing in (("pc", pc_m1), ("pcv", pc_m1[::-1])):
                        shapes = shapes[:2] + [(M1, Rect.centred(x, y, *landing))]
                        if self._legal(shapes):
                            via = self._add((name, i, j), shapes, PC_COST)
                            if via is not None:
                                self.adjacency.setdefault((POLY, i, j), []).append(((M1, i, j), via))
                                self.adjacency.setdefault((M1, i, j), []).append(((POLY, i, j), via))
                if (M1, i, j) in self.nodes and (M2, i, j) in self.nodes and 0 < j < len(self.ys) - 1:
                    shapes = [(M1, Rect.centred(x, y, *via_m1)), (M2, Rect.centred(x, y, *via_m1))]
                    via_cut = Rect.centred(x, y, rules["V1.a"], rules["V1.a"])
                    if self._legal(shapes) and self.inside(VIA1, via_cut):
                        via = self._add(("via1", i, j), shapes, VIA1_COST)
                        if via is not None:
                            self.adjacency.setdefault((M1, i, j), []).append(((M2, i, j), via))
                            self.adjacency.setdefault((M2, i, j), []).append(((M1, i, j), via))
        self._terminals()

    def _terminals(self):
        """Virtual nodes: diffusion contacts, gate stripes, rails and pin candidates, by net."""
        rules = self.rules
        self.groups = {}              # net -> list of terminal groups; a group is a list of virtual nodes
        self.virtual = {}             # virtual node -> list of (real node, resource or None)
        self.joins = {}               # virtual node -> real nodes that join the tree with it
        cut = rules["Cnt.a"]
        pad = (cut + 2 * rules["M1.c"], cut + 2 * rules["M1.c1"])
        i_of = {x: i for i, x in enumerate(self.xs)}
        for number, terminal in enumerate(self.plan.terminals):
            virtual = ("diff", number)
            links = []
            i = i_of[terminal.x]
            for j, y in enumerate(self.ys):
                if terminal.cut_low <= y <= terminal.cut_high and (M1, i, j) in self.nodes:
                    shapes = [(M1, Rect.centred(terminal.x, y, *pad))]
                    resource = self._add(("contact", number, j), shapes, CONTACT_COST, terminal.net)
                    if resource is not None:
                        links.append(((M1, i, j), resource))
            if not links:
                raise RouteError(f"no room for a contact on {terminal.net} at x = {terminal.x / 1000:g} um")
            self.virtual[virtual] = links
            self.joins[virtual] = []
            self.groups.setdefault(terminal.net, []).append([virtual])
        for number, stripe in enumerate(self.plan.stripes):
            virtual = ("gate", number)
            i = i_of[stripe.x]
            links = [((POLY, i, j), None) for j, y in enumerate(self.ys)
                     if (POLY, i, j) in self.nodes and stripe.rect.y1 <= y <= stripe.rect.y2]
            joined = [node for node, _ in links]
            # the stripe may be drawn on past its end caps, away from the rows
            half = self.wire(POLY) // 2
            for j, y in enumerate(self.ys):
                if (POLY, i, j) not in self.nodes:
                    continue
                if y < stripe.rect.y1:
                    rect = Rect(stripe.x - half, y - half, stripe.x + half, stripe.rect.y1)
                elif y > stripe.rect.y2:
                    rect = Rect(stripe.x - half, stripe.rect.y2, stripe.x + half, y + half)
                else:
                    continue
                shapes = [(POLY, rect)]
                if not self._legal(shapes):
                    continue
                resource = self._add(("extend", number, j), shapes, WIRE_COST[POLY] * rect.height, stripe.net)
                if resource is not None:
                    links.append(((POLY, i, j), resource))
            if not joined:
                raise RouteError(f"gate {stripe.net} at x = {stripe.x / 1000:g} um has no free poly")
            self.virtual[virtual] = links
            self.joins[virtual] = joined
            self.groups.setdefault(stripe.net, []).append([virtual])
        for net, row in self.rail_rows.items():
            if net not in self.groups:
                continue
            virtual = ("rail", net)
            links = [((M1, i, row), None) for i in range(len(self.xs)) if (M1, i, row) in self.nodes]
            self.virtual[virtual] = links
            self.joins[virtual] = [node for node, _ in links]
            self.groups[net].append([virtual])
        for net in self.ports:
            if net in self.power:
                continue
            candidates = []
            for number, rect in enumerate(self.pin_rects()):
                virtual = ("pin", net, number)
                shapes = [(M1, rect)] + [(M2, band) for band in self.access_bands(rect)]
                resource = self._add(("pin", net, number), shapes, PIN_COST, net)
                if resource is None:
                    continue
                links = []
                wire = self.wire(M1)
                for i, x in enumerate(self.xs):
                    if x + wire // 2 <= rect.x1 or x - wire // 2 >= rect.x2:
                        continue
                    for j, y in enumerate(self.ys):
                        if y + wire // 2 <= rect.y1 or y - wire // 2 >= rect.y2 or (M1, i, j) not in self.nodes:
                            continue
                        foot = Rect.centred(x, y, wire, wire)
                        common = foot.intersection(rect)
                        if common and (common.width >= foot.width or common.height >= foot.height) and common.area:
                            links.append(((M1, i, j), resource))
                if links:
                    self.virtual[virtual] = links
                    self.joins[virtual] = [node for node, _ in links]
                    candidates.append(virtual)
            if not candidates:
                raise RouteError(f"no room for pin {net}")
            self.groups.setdefault(net, []).append(candidates)
        missing = [net for net in self.ports if net not in self.groups]
        if missing:
            raise RouteError("ports on no device: " + " ".join(missing))

    def access_bands(self, pin):
        """Metal2 track columns on which the block router may reach a pin, full cell height."""
        pitch_x = nm(self.template.tracks["x_pitch"])
        land_x = nm(self.template.rules.via1_pad()[0])
        bands = []
        for k in range(pin.x1 // pitch_x, pin.x2 // pitch_x + 1):
            x = k * pitch_x
            if pin.x1 <= x - land_x // 2 and x + land_x // 2 <= pin.x2:
                # the track's wire over the whole cell, and the Via1's Metal2 over the pin
                half = self.wire(M2) // 2
                bands.append(Rect(x - half, 0, x + half, self.height))
                bands.append(Rect(x - land_x // 2, pin.y1, x + land_x // 2, pin.y2))
        return bands

    def pin_rects(self):
        """Metal1 pin rectangles that hold the Via1 landing on two track points."""
        tracks = self.template.tracks
        land_x, land_y = (nm(value) for value in self.template.rules.via1_pad())
        pitch_x, pitch_y = nm(tracks["x_pitch"]), nm(tracks["y_pitch"])
        first, last = tracks["pin_row_first"], tracks["pin_row_last"]
        columns = self.width // pitch_x
        rects = []
        for k in range(1, columns):
            for j in range(first, last):
                rects.append(Rect(k * pitch_x - land_x // 2, j * pitch_y - land_y // 2,
                                  k * pitch_x + land_x // 2, (j + 1) * pitch_y + land_y // 2))
        for k in range(1, columns - 1):
            for j in range(first, last + 1):
                rects.append(Rect(k * pitch_x - land_x // 2, j * pitch_y - land_y // 2,
                                  (k + 1) * pitch_x + land_x // 2, j * pitch_y + land_y // 2))
        return rects

    # conflicts between resources of different nets

    BUCKET = 500

    def _conflicts(self):
        """A bucket table of every shape; each resource's conflicts are found when first asked."""
        bucket = self.BUCKET
        self.table = {}
        self.cache = {}
        for index, resource in enumerate(self.resources):
            for layer, rect in resource.shapes:
                for bx in range(rect.x1 // bucket, rect.x2 // bucket + 1):
                    for by in range(rect.y1 // bucket, rect.y2 // bucket + 1):
                        self.table.setdefault((layer, bx, by), []).append(index)

    def conflicts(self, index):
        """Resources whose shapes come closer than the layer's space to this one's."""
        found = self.cache.get(index)
        if found is not None:
            return found
        bucket = self.BUCKET
        resource = self.resources[index]
        owner = resource.allowed
        result = set()
        for layer, rect in resource.shapes:
            space = self.space(layer)
            seen = set()
            for bx in range((rect.x1 - space) // bucket, (rect.x2 + space) // bucket + 1):
                for by in range((rect.y1 - space) // bucket, (rect.y2 + space) // bucket + 1):
                    for other in self.table.get((layer, bx, by), ()):
                        if other == index or other in result or other in seen:
                            continue
                        seen.add(other)
                        other_resource = self.resources[other]
                        if owner is not None and other_resource.allowed == owner:
                            continue
                        for other_layer, shape in other_resource.shapes:
                            if other_layer != layer:
                                continue
                            dx = max(rect.x1, shape.x1) - min(rect.x2, shape.x2)
                            dy = max(rect.y1, shape.y1) - min(rect.y2, shape.y2)
                            dx, dy = max(dx, 0), max(dy, 0)
                            if dx * dx + dy * dy < space * space or (dx == 0 and dy == 0):
                                result.add(other)
                                break
        found = sorted(result)
        self.cache[index] = found
        return found


class Router:
    def __init__(self, grid):
        self.grid = grid
        count = len(grid.resources)
        self.history = [0.0] * count
        self.users = [set() for _ in range(count)]
        # uses of each resource and of its conflicting neighbours, in all and by net
        self.load = [0] * count
        self.own = {}
        # Metal2 inside the access columns of the pins in use, whatever its net
        self.keep = [0] * count
        self.routes = {}
        nets = sorted(grid.groups, key=lambda net: (-len(grid.groups[net]), net))
        self.order = nets

    def _occupy(self, resource, net, sign):
        own = self.own.setdefault(net, {})
        grid = self.grid
        for touched in (resource, *grid.conflicts(resource)):
            self.load[touched] += sign
            own[touched] = own.get(touched, 0) + sign
        if grid.resources[resource].name[0] == "pin":
            for touched in grid.conflicts(resource):
                if any(layer == M2 for layer, _ in grid.resources[touched].shapes):
                    self.keep[touched] += sign

    def _pressure(self, resource, net):
        return self.load[resource] - self.own.get(net, {}).get(resource, 0) + self.keep[resource]

    def _cost(self, resource, net, factor):
        if resource is None:
            return 0.0
        item = self.grid.resources[resource]
        if item.allowed is not None and item.allowed != net:
            return None
        return (item.base + 50.0) * (1.0 + self.history[resource]) * (1.0 + factor * self._pressure(resource, net))

    def _route_net(self, net, factor):
        grid = self.grid
        groups = [list(group) for group in grid.groups[net]]
        # start from a group with one choice, pins last
        groups.sort(key=lambda group: (len(group) > 1, str(group[0])))
        sources = set(groups.pop(0))
        tree = set()
        used = []
        while groups:
            found = self._search(net, tree, sources, groups, factor)
            if found is None:
                return None
            target, steps = found
            for node, resources in steps:
                used.extend(resources)
                if node in grid.virtual:
                    tree.update(grid.joins[node])
                else:
                    tree.add(node)
            groups = [group for group in groups if target not in group]
            sources = set()
        return used

    def _search(self, net, tree, sources, groups, factor):
        grid = self.grid
        targets = {virtual for group in groups for virtual in group}
        spots = set()
        entry = {}
        for virtual in sorted(targets, key=str):
            for node, resource in grid.virtual[virtual]:
                spots.add((grid.xs[node[1]], grid.ys[node[2]]))
                entry.setdefault(node, []).append((virtual, resource))
        low_x = min(x for x, _ in spots)
        high_x = max(x for x, _ in spots)
        low_y = min(y for _, y in spots)
        high_y = max(y for _, y in spots)

        def estimate(node):
            x, y = grid.xs[node[1]], grid.ys[node[2]]
            return (max(0, low_x - x, x - high_x) + max(0, low_y - y, y - high_y)) * 0.9

        counter = itertools.count()
        best, came, frontier = {}, {}, []

        def push(node, total, link):
            if total < best.get(node, float("inf")):
                best[node] = total
                came[node] = link
                guess = 0.0 if node in grid.virtual else estimate(node)
                heapq.heappush(frontier, (total + guess, next(counter), node))

        for node in sorted(tree, key=str):
            push(node, 0.0, None)
        for virtual in sorted(sources, key=str):
            for node, resource in grid.virtual[virtual]:
                link_cost = self._cost(resource, net, factor)
                node_cost = self._cost(grid.nodes[node], net, factor)
                if link_cost is None or node_cost is None:
                    continue
                push(node, link_cost + node_cost, (virtual, [r for r in (resource, grid.nodes[node]) if r is not None]))
        done = set()
        while frontier:
            _, _, node = heapq.heappop(frontier)
            if node in done:
                continue
            done.add(node)
            if node in targets:
                return node, self._backtrack(came, node)
            if node in grid.virtual:
                continue
            for virtual, resource in entry.get(node, ()):
                cost = self._cost(resource, net, factor)
                if cost is not None:
                    push(virtual, best[node] + cost, (node, [resource] if resource is not None else []))
            for other, edge in grid.adjacency.get(node, ()):
                edge_cost = self._cost(edge, net, factor)
                node_cost = self._cost(grid.nodes[other], net, factor)
                if edge_cost is None or node_cost is None:
                    continue
                push(other, best[node] + edge_cost + node_cost, (node, [edge, grid.nodes[other]]))
        return None

    def _backtrack(self, came, node):
        steps = []
        while True:
            link = came.get(node)
            if link is None:
                steps.append((node, []))
                break
            previous, resources = link
            steps.append((node, resources))
            if previous in self.grid.virtual:
                steps.append((previous, []))
                break
            node = previous
        steps.reverse()
        return steps

    def run(self):
        """Negotiate until no two nets conflict; restart from a shuffled net order when it stalls."""
        shuffle = random.Random(SEED)
        first_order = list(self.order)
        for restart in range(RESTARTS + 1):
            if restart:
                self._reset()
                self.order = list(first_order)
                shuffle.shuffle(self.order)
            if self._negotiate():
                self._polish()
                return self.routes
        clashes = sorted(self.clashes())
        hot = []
        for resource in clashes:
            shapes = self.grid.resources[resource].shapes
            if shapes:
                rect = shapes[0][1]
                hot.append((rect.x1 + rect.x2) // 2)
        raise RouteError(f"congestion left after {RESTARTS + 1} starts at " + ", ".join(
            str(self.grid.resources[resource].name) for resource in clashes[:6]), hot)

    def _reset(self):
        for net, resources in self.routes.items():
            self._take(net, resources, -1)
        self.routes = {}
        self.history = [0.0] * len(self.history)

    def _negotiate(self):
        best, since = float("inf"), 0
        for iteration in range(ITERATIONS):
            factor = GROWTH_START * (GROWTH ** iteration)
            for net in self.order:
                self._take(net, self.routes.get(net, ()), -1)
                used = self._route_net(net, factor)
                if used is None:
                    raise RouteError(f"net {net} cannot be routed")
                self.routes[net] = sorted(set(used))
                self._take(net, self.routes[net], +1)
            clashes = self.clashes()
            if not clashes:
                return True
            for resource in clashes:
                self.history[resource] += HISTORY_STEP
            # stop when the conflicts stop shrinking
            if len(clashes) < best:
                best, since = len(clashes), iteration
            elif iteration - since >= STALL:
                return False
        return False

    def _polish(self):
        """Reroute each net alone against the others, forgetting the history, where that is cheaper."""
        saved = self.history
        self.history = [0.0] * len(saved)
        for _ in range(POLISH_PASSES):
            for net in self.order:
                old = self.routes[net]
                self._take(net, old, -1)
                used = self._route_net(net, 1e6)
                fresh = sorted(set(used)) if used is not None else None
                keep = old
                if fresh is not None and self._cost_of(fresh, net) < self._cost_of(old, net):
                    self._take(net, fresh, +1)
                    clean = not self.clashes()
                    self._take(net, fresh, -1)
                    if clean:
                        keep = fresh
                self.routes[net] = keep
                self._take(net, keep, +1)
        self.history = saved

    def _take(self, net, resources, sign):
        for resource in resources:
            if sign > 0:
                self.users[resource].add(net)
            else:
                self.users[resource].discard(net)
            self._occupy(resource, net, sign)

    def _cost_of(self, resources, net):
        return sum(self.grid.resources[resource].base + 50.0 for resource in resources)

    def clashes(self):
        found = set()
        for resource, users in enumerate(self.users):
            if not users:
                continue
            if len(users) > 1:
                found.add(resource)
                continue
            net = next(iter(users))
            if self.keep[resource]:
                found.add(resource)
                continue
            for neighbour in self.grid.conflicts(resource):
                if any(user != net for user in self.users[neighbour]):
                    found.add(resource)
                    break
        return found
