"""The drawn cell: every shape by layer and net, finished for the rules."""

from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from . import SulvoError
from ._maze import near
from .geometry import Rect, nm
from .routing import CONT, M1, M2, POLY

FIX_PASSES = 8
# how far (nm) a small landing may grow across as well as along to reach its minimum area
GROW_LIMIT = 200


class ArtworkError(SulvoError):
    def __init__(self, message, hot=()):
        super().__init__(message)
        self.hot = list(hot)        # x of each place where the wiring has no room


@dataclass
class Artwork:
    name: str
    width: int
    height: int
    wires: dict = field(default_factory=dict)      # (layer, net) -> list of Rect
    ndiff: list = field(default_factory=list)
    pdiff: list = field(default_factory=list)
    diff_contacts: list = field(default_factory=list)   # (row, net, Rect of the contact area)
    poly_contacts: list = field(default_factory=list)   # (net, Rect of the contact area)
    vias: list = field(default_factory=list)            # (net, Rect)
    pins: dict = field(default_factory=dict)            # net -> Rect
    pin_sides: dict = field(default_factory=dict)       # net -> "up" or "down", the edge kept free of Metal2
    rails: dict = field(default_factory=dict)           # net -> Rect
    ties: dict = field(default_factory=dict)            # net -> (Activ Rect, list of cut Rect)
    nwell: Rect = None
    psd: list = field(default_factory=list)

    changes: int = 0                                    # wires added, so that tables of them can be made again

    def add(self, layer, net, rect):
        self.wires.setdefault((layer, net), []).append(rect)
        self.changes += 1

    def pin_shapes(self, net):
        """The pin rectangle, then the rest of the net's Metal1 as rectangles that do not overlap it."""
        pin = self.pins[net]
        rest = as_region(self.wires.get((M1, net), [])).merged() - as_region([pin])
        return [pin] + sorted(tiles(rest), key=lambda rect: (rect.y1, rect.x1))

    def pin_metal2(self, net):
        """The net's Metal2 as rectangles that do not overlap, which the pin's port holds too."""
        return sorted(tiles(as_region(self.wires.get((M2, net), []))), key=lambda rect: (rect.y1, rect.x1))

    def layer_nets(self, layer):
        return {net: rects for (each, net), rects in self.wires.items() if each == layer}


def contact_height(cuts, rules):
    """Height of a diffusion contact area that Magic fills with `cuts` cuts and end caps M1.c1."""
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    return cuts * pitch - rules["Cnt.b"] + 2 * rules["M1.c1"]


def build(name, plan, grid, routes):
    rules = grid.rules
    template = grid.template
    art = Artwork(name, plan.width, grid.height)

    # rows, stripes, rails, ties, wells
    for finger, rect in plan.devices:
        (art.ndiff if finger.kind == "n" else art.pdiff).append(rect)
    for stripe in plan.stripes:
        for rect in [stripe.rect] + stripe.poly:
            art.add(POLY, stripe.net, rect)
        if stripe.cut is not None:
            art.poly_contacts.append((stripe.net, stripe.cut))
            art.add(M1, stripe.net, stripe.landing)
    art.rails = dict(grid.rails)
    for net, rect in grid.rails.items():
        art.add(M1, net, rect)
    half_tie = nm(template.tie_height) // 2
    cut = rules["Cnt.a"]
    site = nm(template.site_width)
    for net, y in (("VSS", nm(template.vss_y)), ("VDD", nm(template.vdd_y))):
        cuts = [Rect.centred(nm(template.tie_cut_x0) + k * site, y, cut, cut) for k in range(plan.width // site)]
        art.ties[net] = (Rect(0, y - half_tie, plan.width, y + half_tie), cuts)
    overhang = nm(template.nwell["overhang"])
    art.nwell = Rect(-overhang, nm(template.nwell["bottom"]), plan.width + overhang, nm(template.nwell["top"]))
    psd = template.psd
    side = nm(psd["overhang"])
    art.psd = [
        Rect(-side, nm(psd["tie_bottom"]), plan.width + side, nm(psd["tie_top"])),
        Rect(-side, nm(psd["pmos_bottom"]), plan.width + side, nm(psd["pmos_top"])),
    ]

    # routed resources
    contacts = {}
    for net, used in routes.items():
        for index in used:
            resource = grid.resources[index]
            kind = resource.name[0]
            if kind == "contact":
                terminal = plan.terminals[resource.name[1]]
                contacts.setdefault(resource.name[1], []).append(resource.shapes[0][1])
                continue
            if kind == "pin":
                # the rest of a pin's shapes mark its access columns, not metal
                art.pins[net] = resource.shapes[0][1]
                art.pin_sides[net] = resource.name[3]
                art.add(M1, net, resource.shapes[0][1])
                continue
            if kind in ("pc", "pcv"):
                art.poly_contacts.append((net, next(rect for layer, rect in resource.shapes if layer == CONT)))
            if kind == "via1":
                # Magic's via1 area is the cut with the M2.c border; the landings are painted apart
                pad = resource.shapes[0][1]
                x, y = (pad.x1 + pad.x2) // 2, (pad.y1 + pad.y2) // 2
                border = 2 * rules["M2.c"] + nm(template.rules.value("V1.a"))
                art.vias.append((net, Rect.centred(x, y, border, border)))
            for layer, rect in resource.shapes:
                if layer == CONT:
                    continue
                art.add(layer, net, rect)

    # diffusion contacts, grown along their column as far as other nets allow
    for number, pads in contacts.items():
        terminal = plan.terminals[number]
        pad = _grow_contact(art, terminal, pads, grid)
        cap = rules["M1.c1"]
        art.diff_contacts.append((terminal.row, terminal.net, Rect(pad.x1, pad.y1 + cap, pad.x2, pad.y2 - cap)))
        art.add(M1, terminal.net, pad)

    _merge_vias(art, grid)
    _fix_same_net(art, grid)
    _fix_area(art, grid)
    return art


def _merge_vias(art, grid):
    """Join two Via1 of one net that sit closer than V1.b into one via area.

    The router keeps Via1 of different nets apart but may drop two of one net on neighbouring
    grid points. The joined area is covered on Metal1 and Metal2 from one landing to the other,
    so Magic fills it with cuts at its own pitch; where that cover would crowd another net the
    vias are left, and Magic's DRC turns the attempt down.
    """
    rules = grid.rules
    space = rules["V1.b"] - 2 * rules["M2.c"]
    land_x, land_y = (nm(value) for value in grid.template.rules.via1_pad())
    merged = True
    while merged:
        merged = False
        for first, (net, one) in enumerate(art.vias):
            for second in range(first + 1, len(art.vias)):
                other_net, other = art.vias[second]
                if other_net != net or not (one.touches(other) or one.closer_than(other, space)):
                    continue
                if not (one.x1 == other.x1 and one.x2 == other.x2) and not (one.y1 == other.y1 and one.y2 == other.y2):
                    continue
                area = one.union(other)
                cover = Rect.centred(*_centre(one), land_x, land_y).union(Rect.centred(*_centre(other), land_x, land_y))
                if not all(grid.inside(layer, cover) and _others_clear(art, layer, net, cover, grid) for layer in (M1, M2)):
                    continue
                art.add(M1, net, cover)
                art.add(M2, net, cover)
                art.vias[first] = (net, area)
                del art.vias[second]
                merged = True
                break
            if merged:
                break


def _centre(rect):
    return (rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2


def _others_clear(art, layer, net, rect, grid):
    """Whether no other net's shape on the layer touches the rectangle or comes within its clearance."""
    rows, nets = _layer_table(art, layer, grid)
    return all(nets[index] == net for index in near(rows, 0, rect.x1, rect.y1, rect.x2, rect.y2, -1))


def _layer_table(art, layer, grid):
    """Every shape of the layer with its clearance, made again when a wire has been added or a net's list
    has changed; wires are only ever added through Artwork.add."""
    tables = art.__dict__.setdefault("_tables", {})
    keys = (art.changes, tuple(sorted((net, id(rects), len(rects))
                                      for (each, net), rects in art.wires.items() if each == layer)))
    found = tables.get(layer)
    if found is None or found[0] != keys:
        shapes = [(net, shape) for (each, net), rects in art.wires.items() if each == layer for shape in rects]
        rows = numpy.array([(0, shape.x1, shape.y1, shape.x2, shape.y2, grid.clearance(layer, shape))
                            for _, shape in shapes], dtype=numpy.int64).reshape(-1, 6)
        found = tables[layer] = (keys, rows, [net for net, _ in shapes])
    return found[1], found[2]


def _grow_contact(art, terminal, pads, grid):
    """The tallest contact area within the cut range that keeps its space to other nets."""
    rules = grid.rules
    low = min(pad.y1 for pad in pads)
    high = max(pad.y2 for pad in pads)
    cut_half = rules["Cnt.a"] // 2
    cap = rules["M1.c1"]
    floor = terminal.cut_low - cut_half - cap
    ceiling = terminal.cut_high + cut_half + cap
    x1, x2 = pads[0].x1, pads[0].x2
    best = Rect(x1, low, x2, high)
    step = rules.grid
    while True:
        grown = False
        if best.y1 - step >= floor and _others_clear(art, M1, terminal.net, Rect(x1, best.y1 - step, x2, best.y1), grid):
            best = Rect(x1, best.y1 - step, x2, best.y2)
            grown = True
        if best.y2 + step <= ceiling and _others_clear(art, M1, terminal.net, Rect(x1, best.y2, x2, best.y2 + step), grid):
            best = Rect(x1, best.y1, x2, best.y2 + step)
            grown = True
        if not grown:
            break
    # Magic centres its cuts in the area: keep a height whose end caps hold M1.c1
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    cuts = max(1, (best.height + rules["Cnt.b"] - 2 * cap) // pitch)
    height = contact_height(cuts, rules)
    if height > best.height:
        raise ArtworkError(f"contact of {terminal.net} at x = {terminal.x / 1000:g} um has no room for one cut")
    middle = (low + high) // 2
    y1 = min(max(middle - height // 2, best.y1), best.y2 - height)
    y1 -= y1 % rules.grid
    area = Rect(x1, y1, x2, y1 + height)
    # pads placed by the router stay covered
    for pad in pads:
        if not area.contains(pad):
            art.add(M1, terminal.net, pad)
    return area


def as_region(rects):
    region = kdb.Region()
    for rect in rects:
        region.insert(kdb.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    return region


def tiles(region):
    """Rectangles that tile a Manhattan region, without overlaps."""
    return [Rect(box.left, box.bottom, box.right, box.top)
            for polygon in region.merged().each()
            for box in (part.bbox() for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids))]


def _fix_same_net(art, grid):
    """Fill notches and narrow joins inside one net so that each layer keeps its width and space."""
    rules = grid.rules
    for layer in (POLY, M1, M2):
        width, space = grid.wire(layer), grid.space(layer)
        for net in list(art.layer_nets(layer)):
            for _ in range(FIX_PASSES):
                region = as_region(art.wires[(layer, net)]).merged()
                problems = [(pair, False) for pair in region.space_check(space).each()]
                problems += [(pair, False) for pair in region.notch_check(space).each()]
                problems += [(pair, True) for pair in region.width_check(width).each()]
                if not problems:
                    break
                for pair in problems:
                    fill = _bridge(pair, width)
                    if not _others_clear(art, layer, net, fill, grid):
                        raise ArtworkError(f"{layer} of {net} has a gap near {fill.um()} um that cannot be filled")
                    if layer == POLY and not _clear_of_activ(art, fill, rules):
                        raise ArtworkError(f"poly of {net} near {fill.um()} um would reach Activ")
                    art.add(layer, net, fill)
            else:
                raise ArtworkError(f"{layer} of {net} still breaks width or space after {FIX_PASSES} passes")


def _bridge(problem, width):
    """The rectangle that joins the two edges of a space or notch, or widens a neck."""
    pair, neck = problem
    first, second = pair.first, pair.second
    if neck:
        box = pair.bbox()
        fill = Rect(box.left, box.bottom, box.right, box.top)
        dx, dy = max(0, width - fill.width), max(0, width - fill.height)
        return Rect(fill.x1 - dx // 2, fill.y1 - dy // 2, fill.x1 - dx // 2 + max(width, fill.width),
                    fill.y1 - dy // 2 + max(width, fill.height))
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
        high = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
        if low < high:
            return Rect(min(first.p1.x, second.p1.x), low, max(first.p1.x, second.p1.x), high)
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
        high = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x))
        if low < high:
            return Rect(low, min(first.p1.y, second.p1.y), high, max(first.p1.y, second.p1.y))
    # corner to corner: join the nearest two end points
    ends = [(a, b) for a in (first.p1, first.p2) for b in (second.p1, second.p2)]
    a, b = min(ends, key=lambda item: item[0].distance(item[1]))
    return Rect(min(a.x, b.x), min(a.y, b.y), max(a.x, b.x), max(a.y, b.y))


def _clear_of_activ(art, rect, rules):
    gate_poly = [rect for (layer, _), rects in art.wires.items() if layer == POLY for rect in rects]
    for activ in art.ndiff + art.pdiff + [tie for tie, _ in art.ties.values()]:
        if rect.overlaps(activ) or rect.closer_than(activ, rules["Gat.d"]):
            if not any(stripe.contains(rect) for stripe in gate_poly if stripe is not rect):
                return False
    return True


def _fix_area(art, grid):
    rules = grid.rules
    minimum = {POLY: rules.area("Gat.e"), M1: rules.area("M1.d"), M2: rules.area("M2.d")}
    for layer, least in minimum.items():
        for net, rects in list(art.layer_nets(layer).items()):
            region = as_region(rects).merged()
            for polygon in region.each():
                if polygon.area() >= least:
                    continue
                box = polygon.bbox()
                shape = Rect(box.left, box.bottom, box.right, box.top)
                grown = _extend(art, layer, net, shape, least, grid)
                if grown is None:
                    raise ArtworkError(f"{layer} of {net} near {shape.um()} um is below its minimum area",
                                       [(shape.x1 + shape.x2) // 2])
                art.add(layer, net, grown)


def _extend(art, layer, net, shape, least, grid):
    """Lengthen a small shape along its long side until it has the area."""
    for vertical in ((shape.height >= shape.width), not (shape.height >= shape.width)):
        across = shape.width if vertical else shape.height
        need = -(-least // across)
        along = shape.height if vertical else shape.width
        extra = need - along
        step = grid.rules.grid
        for before in range(0, extra + 1, step):
            after = extra - before
            after += (-after) % step
            if vertical:
                grown = Rect(shape.x1, shape.y1 - before, shape.x2, shape.y2 + after)
            else:
                grown = Rect(shape.x1 - before, shape.y1, shape.x2 + after, shape.y2)
            if grown.area < least:
                continue
            if not _others_clear(art, layer, net, grown, grid):
                continue
            if layer == POLY and not _clear_of_activ(art, grown, grid.rules):
                continue
            if layer in (M1, M2) and not grid.inside(layer, grown):
                continue
            if layer == POLY:
                margin = grid.space(layer) - grid.space(layer) // 2
                if grown.x1 < margin or grown.x2 > art.width - margin:
                    continue
            return grown
    # a landing boxed in along both axes may still fit when it grows a little in both
    return _extend_both(art, layer, net, shape, least, grid)


def _extend_both(art, layer, net, shape, least, grid):
    if layer == POLY:
        return None
    step = grid.rules.grid
    trials = []
    for wide in range(0, GROW_LIMIT + 1, step):
        for tall in range(0, GROW_LIMIT + 1, step):
            if (shape.width + wide) * (shape.height + tall) >= least:
                trials.append((wide + tall, wide, tall))
    for _, wide, tall in sorted(trials):
        for left in sorted({0, wide // 2 - (wide // 2) % step, wide}):
            for below in sorted({0, tall // 2 - (tall // 2) % step, tall}):
                grown = Rect(shape.x1 - left, shape.y1 - below, shape.x2 + wide - left, shape.y2 + tall - below)
                if grid.inside(layer, grown) and _others_clear(art, layer, net, grown, grid):
                    return grown
    return None
