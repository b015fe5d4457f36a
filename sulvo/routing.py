"""Grid router on poly, Metal1 and Metal2 with negotiated congestion."""

import bisect
import math
import random
from dataclasses import dataclass

import numpy

from . import SulvoError
from ._maze import Conflicts, Maze, fill_costs, near
from .geometry import Rect, RulesNm, nm

POLY, M1, M2, CONT, VIA1 = "GatPoly", "Metal1", "Metal2", "Cont", "Via1"
LAYERS = (POLY, M1, M2)

# cost per nm of wire, and per via
WIRE_COST = {POLY: 2.0, M1: 1.0, M2: 20.0}
M2_ACROSS = 2.0
PC_COST = 500.0
VIA1_COST = 4000.0
# Metal2 and Via1 in the every-gate rounds that open them, where a pass-dense cell needs its crossings
OPEN_METAL2 = 5.0
OPEN_VIA1 = 1000.0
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
# added to every resource's cost, so that a path of fewer steps is cheaper
NODE_COST = 50.0
# grid columns each side of a net's terminals, and the conflicted rounds before a window grows
WINDOW = 3
WINDOW_STRIKES = 2
# the edge of the cell from which the block router may reach a pin on Metal2
SIDES = ("down", "up")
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
    def __init__(self, plan, template, ports, power=("VDD", "VSS"), metal2=WIRE_COST[M2], via1=VIA1_COST,
                 clear_rails=False):
        self.plan = plan
        self.clear_rails = clear_rails
        self.wire_cost = {**WIRE_COST, M2: metal2}
        self.via1_cost = via1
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
        """Columns of the placement, and rows on a quarter of the Metal1 pitch from the middle of the gate band."""
        landings = [stripe.landing for stripe in self.plan.stripes if stripe.landing is not None]
        self.xs = sorted(set(self.plan.xs) | {(rect.x1 + rect.x2) // 2 for rect in landings})
        n_band, p_band = self.template.nmos_band(), self.template.pmos_band()
        middle = (nm(n_band.top) + nm(p_band.bottom)) // 2
        middle -= middle % nm(self.template.rules.grid)
        step = nm(self.template.rules.pitch("Metal1")) // ROW_DIVISION
        ys = {0, self.height}
        ys.update(range(middle % step, self.height, step))
        for terminal in self.plan.terminals:
            ys.update((terminal.cut_low, terminal.cut_high))
        ys.update((rect.y1 + rect.y2) // 2 for rect in landings)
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
            for rect in [stripe.rect] + stripe.poly:
                self.fixed.append((POLY, rect, stripe.net))
            if stripe.landing is not None:
                self.fixed.append((M1, stripe.landing, stripe.net))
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
                if self._near_activ(rect, rules["Gat.d"]):
                    return False
            elif layer == CONT:
                if self._near_activ(rect, rules["Cnt.e"]):
                    return False
            elif layer in (M1, M2, VIA1) and not self.inside(layer, rect):
                return False
        return True

    def _near_activ(self, rect, space):
        """Whether the shape overlaps Activ or comes closer to it than space (a positive rule)."""
        if getattr(self, "_activ_rows", None) is None:
            self._activ_rows = numpy.array([(0, activ.x1, activ.y1, activ.x2, activ.y2, 0) for activ in self.activ],
                                           dtype=numpy.int64).reshape(-1, 6)
        return bool(near(self._activ_rows, 0, rect.x1, rect.y1, rect.x2, rect.y2, space))

    def margin(self, layer):
        """Half the layer's spacing, on the grid, kept from a cell edge that another cell may abut."""
        margins = self.__dict__.setdefault("_margins", {})
        if layer not in margins:
            space = {M1: self.rules["M1.b"], M2: self.rules["M2.b"], VIA1: self.rules["V1.b"]}[layer]
            half = space - space // 2
            margins[layer] = half + (-half) % self.rules.grid
        return margins[layer]

    def inside(self, layer, rect):
        """Whether a shape keeps its margin from the cell's sides, and for Metal2 and Via1 from the
        top and bottom too, where a mirrored row draws the same layers. Metal1 meets the rails there.
        A grid that clears the rails keeps Metal2 out of the rails' landings too (rail_keep)."""
        margin = self.margin(layer)
        if rect.x1 < margin or rect.x2 > self.width - margin:
            return False
        if layer != M1 and (rect.y1 < margin or rect.y2 > self.height - margin):
            return False
        if self.clear_rails and layer == M2 and (rect.y1 < self.rail_keep or rect.y2 > self.height - self.rail_keep):
            return False
        return True

    @property
    def rail_keep(self):
        """Lowest Metal2 edge above the VSS rail's centre (and below VDD's) that clears a rail-tall landing.

        A block's power grid drops via stacks onto the rails wherever a stripe crosses a row, and
        their Metal2 lies there, as tall as the rail; a finished cell keeps its own Metal2 M2.b away.
        """
        return nm(self.template.rail_width) // 2 + self.rules["M2.b"]

    def _owner(self, shapes, net=None):
        """The one net allowed to use these shapes, None for any, False for none."""
        if getattr(self, "_fixed_rows", None) is None:
            self._fixed_rows = numpy.array([(LAYERS.index(layer), rect.x1, rect.y1, rect.x2, rect.y2,
                                             self.clearance(layer, rect)) for layer, rect, _ in self.fixed],
                                           dtype=numpy.int64).reshape(-1, 6)
        owner = net
        for layer, rect in shapes:
            if layer not in LAYERS:
                continue
            for index in near(self._fixed_rows, LAYERS.index(layer), rect.x1, rect.y1, rect.x2, rect.y2, -1):
                fixed_net = self.fixed[index][2]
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
                cost = self.wire_cost[layer] * (abs(x2 - x1) + abs(y2 - y1))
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
                        via = self._add(("via1", i, j), shapes, self.via1_cost)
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
        j_of = {y: j for j, y in enumerate(self.ys)}
        for number, stripe in enumerate(self.plan.stripes):
            virtual = ("gate", number)
            if stripe.landing is not None:
                # a split gate's contact is drawn with the stripe; the net joins its Metal1
                node = (M1, i_of[(stripe.landing.x1 + stripe.landing.x2) // 2], j_of[(stripe.landing.y1 + stripe.landing.y2) // 2])
                if node not in self.nodes:
                    raise RouteError(f"gate {stripe.net} at x = {stripe.x / 1000:g} um has no Metal1 on its contact")
                self.virtual[virtual] = [(node, None)]
                self.joins[virtual] = [node]
                self.groups.setdefault(stripe.net, []).append([virtual])
                continue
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
        # each pin rectangle's Metal1 nodes and access bands, the same for every net
        wire = self.wire(M1)
        half = wire // 2
        pins = []
        for rect in self.pin_rects():
            links = []
            for i in range(bisect.bisect_right(self.xs, rect.x1 - half), bisect.bisect_left(self.xs, rect.x2 + half)):
                x = self.xs[i]
                for j in range(bisect.bisect_right(self.ys, rect.y1 - half), bisect.bisect_left(self.ys, rect.y2 + half)):
                    if (M1, i, j) not in self.nodes:
                        continue
                    foot = Rect.centred(x, self.ys[j], wire, wire)
                    common = foot.intersection(rect)
                    if common and (common.width >= foot.width or common.height >= foot.height) and common.area:
                        links.append((M1, i, j))
            pins.append((rect, links, {side: self.access_bands(rect, side) for side in SIDES}))
        for net in self.ports:
            if net in self.power:
                continue
            candidates = []
            for number, (rect, links, bands) in enumerate(pins):
                # the block router reaches the pin on Metal2 from above or from below, whichever is kept free
                for side in SIDES:
                    virtual = ("pin", net, number, side)
                    shapes = [(M1, rect)] + [(M2, band) for band in bands[side]]
                    resource = self._add(virtual, shapes, PIN_COST, net)
                    if resource is not None and links:
                        self.virtual[virtual] = [(node, resource) for node in links]
                        self.joins[virtual] = list(links)
                        candidates.append(virtual)
            if not candidates:
                raise RouteError(f"no room for pin {net}")
            self.groups.setdefault(net, []).append(candidates)
        missing = [net for net in self.ports if net not in self.groups]
        if missing:
            raise RouteError("ports on no device: " + " ".join(missing))

    def access_bands(self, pin, side=None):
        """Metal2 track columns on which the block router may reach a pin: from the pin to the top
        edge (side "up"), to the bottom edge ("down"), or the full cell height (None)."""
        pitch_x = nm(self.template.tracks["x_pitch"])
        land_x = nm(self.template.rules.via1_pad()[0])
        bands = []
        for k in range(pin.x1 // pitch_x, pin.x2 // pitch_x + 1):
            x = k * pitch_x
            if pin.x1 <= x - land_x // 2 and x + land_x // 2 <= pin.x2:
                # the track's wire over the whole cell, and the Via1's Metal2 over the pin
                half = self.wire(M2) // 2
                low = pin.y1 if side == "up" else 0
                high = pin.y2 if side == "down" else self.height
                bands.append(Rect(x - half, low, x + half, high))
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

    def _conflicts(self):
        """Every shape in one table, sorted by layer and left edge; each resource's conflicts are found
        when first asked for. Resources that only one and the same net may use never conflict."""
        layers = sorted({layer for resource in self.resources for layer, _ in resource.shapes})
        code = {layer: number for number, layer in enumerate(layers)}
        rows = [(code[layer], rect.x1, rect.y1, rect.x2, rect.y2, index)
                for index, resource in enumerate(self.resources) for layer, rect in resource.shapes]
        shapes = numpy.array(rows, dtype=numpy.int64).reshape(-1, 6)
        spaces = numpy.array([self.space(layer) for layer in layers], dtype=numpy.int64)
        nets = {net: number for number, net in enumerate(sorted({resource.allowed for resource in self.resources
                                                                  if resource.allowed is not None}), 1)}
        owners = numpy.array([nets.get(resource.allowed, 0) for resource in self.resources], dtype=numpy.int64)
        self.table = Conflicts(shapes, spaces, owners)

    def conflicts(self, index):
        """Resources whose shapes come closer than the layer's space to this one's."""
        return self.table.of(index)


class Router:
    """Negotiated congestion over the grid's resources.

    Every round reroutes every net, each inside a window of grid columns around its fixed terminals.
    A net that is still in conflict after WINDOW_STRIKES rounds gets a window twice as wide, and then
    the whole cell.
    """

    def __init__(self, grid, own_columns=False):
        """own_columns lets a net's Metal2 cross its own pin's access column, where it is part of the pin."""
        self.grid = grid
        self.own_columns = own_columns
        count = len(grid.resources)
        self.count = count
        self.base = numpy.array([resource.base + NODE_COST for resource in grid.resources])
        owners = sorted({resource.allowed for resource in grid.resources if resource.allowed is not None})
        self.owner_code = {net: code for code, net in enumerate(owners, 1)}
        self.owners = numpy.array([self.owner_code.get(resource.allowed, 0) for resource in grid.resources],
                                  dtype=numpy.int64)
        self.is_pin = [resource.name[0] == "pin" for resource in grid.resources]
        self.history = numpy.zeros(count)
        # uses of each resource and of its conflicting neighbours, in all and by net
        self.load = numpy.zeros(count, dtype=numpy.int64)
        self.own = {}
        # Metal2 inside the access columns of the pins in use, in all and by the pin's net
        self.keep = numpy.zeros(count, dtype=numpy.int64)
        self.keep_own = {}
        self.routes = {}
        self.order = sorted(grid.groups, key=lambda net: (-len(grid.groups[net]), net))
        self.reach = {}
        self.strikes = {}
        self._kept = {}
        self._spans = {}
        self._windows = {}

    # windows

    def _span(self, net):
        """Lowest and highest grid column of the net's diffusion contacts and gate stripes."""
        if net not in self._spans:
            columns = [node[1] for group in self.grid.groups[net] for virtual in group
                       if virtual[0] in ("diff", "gate") for node, _ in self.grid.virtual[virtual]]
            self._spans[net] = (min(columns), max(columns)) if columns else None
        return self._spans[net]

    def window(self, net):
        """Grid columns the net is searched in: its span widened by its reach, or the whole cell."""
        last = len(self.grid.xs) - 1
        span = self._span(net)
        reach = self.reach.get(net, WINDOW)
        if span is None or reach is None:
            return 0, last
        return max(0, span[0] - reach), min(last, span[1] + reach)

    def _grow(self, net):
        reach = self.reach.get(net, WINDOW)
        if reach is None:
            return
        low, high = self.window(net)
        self.reach[net] = None if (low, high) == (0, len(self.grid.xs) - 1) or reach >= 2 * WINDOW else 2 * reach

    # occupancy

    def _kept_metal2(self, resource):
        found = self._kept.get(resource)
        if found is None:
            grid = self.grid
            found = numpy.array([other for other in grid.conflicts(resource)
                                 if any(layer == M2 for layer, _ in grid.resources[other].shapes)], dtype=numpy.int64)
            self._kept[resource] = found
        return found

    def _take(self, net, resources, sign):
        if not resources:
            return
        own = self.own.get(net)
        if own is None:
            own = self.own[net] = numpy.zeros(self.count, dtype=numpy.int64)
        self.grid.table.add((self.load, own), resources, sign)
        pins = [resource for resource in resources if self.is_pin[resource]]
        if pins:
            kept = numpy.concatenate([self._kept_metal2(pin) for pin in pins])
            numpy.add.at(self.keep, kept, sign)
            if self.own_columns:
                own_keep = self.keep_own.get(net)
                if own_keep is None:
                    own_keep = self.keep_own[net] = numpy.zeros(self.count, dtype=numpy.int64)
                numpy.add.at(own_keep, kept, sign)

    def _costs(self, net, factor, history=True):
        """Cost of every resource for this net; infinite where another net owns it."""
        costs = numpy.empty(self.count)
        fill_costs(costs, self.base, self.history, self.load, self.keep, self.own.get(net), self.keep_own.get(net),
                   self.owners, self.owner_code.get(net, -1), factor, history)
        return costs

    # search

    def _index(self):
        """Integer ids for the grid's nodes and virtual nodes, made when first routed.

        A subclass may still change the grid's adjacency and groups after building it, so the
        ids are taken here and not in the grid.
        """
        if getattr(self, "ids", None) is not None:
            return
        grid = self.grid
        # ids follow the nodes' names as text, so that ties in the search break as they always have
        real = sorted(grid.nodes, key=str)
        virtual = sorted(grid.virtual, key=str)
        self.ids = {node: number for number, node in enumerate(real + virtual)}
        self.names = real + virtual
        self.first_virtual = len(real)
        self.column = [node[1] for node in real]
        self.at_x = [grid.xs[node[1]] for node in real]
        self.at_y = [grid.ys[node[2]] for node in real]
        self.node_resource = [grid.nodes[node] for node in real]
        self.next_to = [[(self.ids[other], edge) for other, edge in grid.adjacency.get(node, ())] for node in real]
        self.links = [[(self.ids[node], -1 if resource is None else resource) for node, resource in grid.virtual[name]]
                      for name in virtual]
        self.joined = [[self.ids[node] for node in grid.joins[name]] for name in virtual]
        self.maze = self._maze()

    def _maze(self):
        return Maze(**self.flat_lists())

    def flat_lists(self):
        """The grid as the flat lists of the compiled search: each real node's neighbours and edges,
        each virtual node's links, and the count of resources."""
        next_start, next_other, next_edge = [0], [], []
        for links in self.next_to:
            next_other.extend(other for other, _ in links)
            next_edge.extend(edge for _, edge in links)
            next_start.append(len(next_other))
        link_start, link_node, link_resource = [0], [], []
        for links in self.links:
            link_node.extend(node for node, _ in links)
            link_resource.extend(resource for _, resource in links)
            link_start.append(len(link_node))
        return dict(next_start=next_start, next_other=next_other, next_edge=next_edge,
                    node_resource=self.node_resource, column=self.column, at_x=self.at_x, at_y=self.at_y,
                    link_start=link_start, link_node=link_node, link_resource=link_resource, resources=self.count)

    def _route_net(self, net, factor, window=None, history=True):
        self._index()
        low, high = window or self.window(net)
        groups = self._reaching(net, low, high)
        if groups is None:
            return None
        groups = list(groups)
        costs = self._costs(net, factor, history)
        # start from a group with one choice, pins last
        groups.sort(key=lambda group: (len(group) > 1, group[0]))
        sources = set(groups.pop(0))
        tree = set()
        used = []
        while groups:
            targets = [virtual for group in groups for virtual in group]
            found = self.maze.search(costs, tree, sources, targets, low, high)
            if found is None:
                return None
            target, steps = found
            for node, resources in steps:
                used.extend(resource for resource in resources if resource >= 0)
                if node >= self.first_virtual:
                    tree.update(other for other in self.joined[node - self.first_virtual]
                                if low <= self.column[other] <= high)
                else:
                    tree.add(node)
            groups = [group for group in groups if target not in group]
            sources = set()
        return used

    def _reaching(self, net, low, high):
        """The net's terminal groups as ids, each cut to the choices with a link inside the window;
        None when a group has none."""
        key = (net, low, high)
        if key not in self._windows:
            groups = []
            for group in self.grid.groups[net]:
                inside = self.maze.reaching([self.ids[virtual] for virtual in group], low, high)
                if not inside:
                    groups = None
                    break
                groups.append(inside)
            self._windows[key] = groups
        return self._windows[key]

    # negotiation

    def run(self, restarts=RESTARTS, progress=None):
        """Negotiate until no two nets conflict; restart from a shuffled net order when it stalls.

        progress, if given, is called as each start ends with the start's number, the number of
        starts, the negotiation rounds it ran and the fewest conflicts it reached (0 when routed).
        """
        shuffle = random.Random(SEED)
        first_order = list(self.order)
        for restart in range(restarts + 1):
            if restart:
                self._reset()
                self.order = list(first_order)
                shuffle.shuffle(self.order)
            routed = self._negotiate()
            if progress is not None:
                progress(restart + 1, restarts + 1, self.iterations, 0 if routed else self.fewest)
            if routed:
                self._polish()
                return self.routes
        clashes, _ = self.clashes()
        clashes = sorted(clashes)
        hot = []
        for resource in clashes:
            shapes = self.grid.resources[resource].shapes
            if shapes:
                rect = shapes[0][1]
                hot.append((rect.x1 + rect.x2) // 2)
        raise RouteError(f"congestion left after {restarts + 1} starts at " + ", ".join(
            str(self.grid.resources[resource].name) for resource in clashes[:6]), hot)

    def _reset(self):
        for net, resources in self.routes.items():
            self._take(net, resources, -1)
        self.routes = {}
        self.history[:] = 0.0
        self.strikes = {}

    def _reroute(self, net, factor):
        self._take(net, self.routes.get(net, ()), -1)
        used = self._route_net(net, factor)
        while used is None and self.reach.get(net, WINDOW) is not None:
            # nothing joins inside the window: widen it for good
            self._grow(net)
            used = self._route_net(net, factor)
        if used is None:
            raise RouteError(f"net {net} cannot be routed")
        self.routes[net] = sorted(set(used))
        self._take(net, self.routes[net], +1)

    def _negotiate(self):
        best, since = float("inf"), 0
        self.fewest = self.iterations = 0
        for iteration in range(ITERATIONS):
            self.iterations = iteration + 1
            factor = GROWTH_START * (GROWTH ** iteration)
            for net in self.order:
                self._reroute(net, factor)
            clashes, nets = self.clashes()
            if not clashes:
                return True
            self.history[numpy.array(sorted(clashes), dtype=numpy.int64)] += HISTORY_STEP
            # a net still in conflict after a few rounds looks further afield
            for net in sorted(nets):
                self.strikes[net] = self.strikes.get(net, 0) + 1
                if self.strikes[net] % WINDOW_STRIKES == 0:
                    self._grow(net)
            # stop when the conflicts stop shrinking
            if len(clashes) < best:
                best, since = len(clashes), iteration
                self.fewest = best
            elif iteration - since >= STALL:
                return False
        return False

    def _polish(self):
        """Reroute each net alone over the whole cell, without the history, where that is cheaper."""
        whole = (0, len(self.grid.xs) - 1)
        for _ in range(POLISH_PASSES):
            for net in self.order:
                old = self.routes[net]
                self._take(net, old, -1)
                used = self._route_net(net, 1e6, whole, history=False)
                fresh = sorted(set(used)) if used is not None else None
                keep = old
                if fresh is not None and self._cost_of(fresh) < self._cost_of(old):
                    self.routes[net] = fresh
                    self._take(net, fresh, +1)
                    clean = not self.clashes()[0]
                    self._take(net, fresh, -1)
                    if clean:
                        keep = fresh
                self.routes[net] = keep
                self._take(net, keep, +1)

    def _cost_of(self, resources):
        return float(self.base[numpy.array(resources, dtype=numpy.int64)].sum()) if resources else 0.0

    def clashes(self):
        """Resources in conflict, and the nets that hold them."""
        found, nets = set(), set()
        for net, resources in self.routes.items():
            if not resources:
                continue
            used = numpy.array(resources, dtype=numpy.int64)
            pressure = self.load[used] - self.own[net][used] + self.keep[used]
            if net in self.keep_own:
                pressure -= self.keep_own[net][used]
            bad = used[pressure > 0]
            if len(bad):
                found.update(bad.tolist())
                nets.add(net)
        return found, nets
