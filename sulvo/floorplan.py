"""Horizontal positions of the columns, the diffusions and the gate stripes of one placement."""

from dataclasses import dataclass, field

from . import SulvoError
from .geometry import Rect, RulesNm, nm

RAIL_NETS = ("VSS", "VDD")


@dataclass
class DiffTerminal:
    net: str
    row: str                 # "n" or "p"
    x: int                   # contact column centre
    cut_low: int             # lowest and highest centre of a cut in this diffusion
    cut_high: int
    activ: Rect


@dataclass
class Stripe:
    net: str
    x: int
    rect: Rect               # poly, end cap to end cap
    low_activ: int           # the part over Activ, kept clear of new poly
    high_activ: int
    poly: list = field(default_factory=list)   # more poly of a split gate: the strap and the contact pad
    cut: Rect = None                           # the split gate's own contact
    landing: Rect = None                       # and its Metal1


def length(column):
    """Drawn gate length (nm) of a gate column."""
    return max(nm(finger.l) for finger in (column.n, column.p) if finger is not None)


def split(column):
    """A gate column whose two rows have different gate nets, so its poly is cut between them."""
    return column.kind == "gate" and column.n is not None and column.p is not None and column.n.gate != column.p.gate


def stagger(rules, gate_length):
    """Distance (nm) from a split column to the centre of each of its two gate contacts.

    The band between the rows cannot hold two poly pads one above the other with the cut
    between them, so the NMOS contact sits to the left and the PMOS contact to the right, each
    pad Gat.b clear of the other half's poly.
    """
    pad = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    return gate_length // 2 + rules["Gat.b"] + pad // 2


def reach(column, rules):
    """How far (nm) the column's poly reaches each side of its centre in the band between the rows."""
    half = length(column) // 2
    if not split(column):
        return half
    pad = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    return stagger(rules, length(column)) + pad // 2


def room(column, rules):
    """How far (nm) a gate column needs the band each side of its centre beside a split column.

    A whole gate keeps room for a contact pad of its own on its column. Without it the split
    column's pad can leave the gate no place for a contact at all.
    """
    if split(column):
        return reach(column, rules)
    return max(length(column) // 2, (rules["Cnt.a"] + 2 * rules["Cnt.d"]) // 2)


@dataclass
class Floorplan:
    width: int
    columns: list
    xs: list                                   # x of each column
    activ: dict = field(default_factory=dict)  # row -> list of Rect
    stripes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    devices: list = field(default_factory=list)  # (finger, activ rect) pairs

    def activ_rects(self):
        return self.activ["n"] + self.activ["p"]


def _needs_contact(columns, index, row, ports):
    net = getattr(columns[index], row)
    if net is None:
        return False
    if net in RAIL_NETS or net in ports:
        return True
    for other_index, column in enumerate(columns):
        if column.kind == "diff":
            for other_row in ("n", "p"):
                if (other_index, other_row) != (index, row) and getattr(column, other_row) == net:
                    return True
        elif column.kind == "gate" and net in (finger.gate for finger in (column.n, column.p) if finger):
            return True
    return False


def build(columns, template, ports, offset=0, spread=None):
    """Place the columns from the left side; offset (nm) shifts them right within the slack.

    spread maps a gate column's index to extra space (nm) on each side of it, so that a wire
    can pass over the gate between two contacts.
    """
    spread = spread or {}
    rules = RulesNm(template.rules)
    cut = rules["Cnt.a"]
    cnt_f, cnt_c = rules["Cnt.f"], rules["Cnt.c"]
    act_c, act_b, gat_b = rules["Act.c"], rules["Act.b"], rules["Gat.b"]
    step = nm(template.rules.grid)

    contacted = [
        column.kind == "diff" and (_needs_contact(columns, index, "n", ports) or _needs_contact(columns, index, "p", ports))
        for index, column in enumerate(columns)
    ]

    # x of every column, walking left to right from the first Activ edge
    xs = [0] * len(columns)
    edges = []          # Activ left and right edge of each strip
    cursor = 0          # x of the last Activ edge or the right edge of the last gate
    strip_start = 0
    band_right = None   # right end of the last gate's poly between the rows, and whether it was split
    last_split = False
    for index, column in enumerate(columns):
        if column.kind == "diff":
            at_start = index == 0 or columns[index - 1].kind == "break"
            if at_start:
                strip_start = cursor
                if contacted[index]:
                    xs[index] = cursor + cnt_c + cut // 2
                else:
                    xs[index] = cursor + act_c // 2
            else:
                gate = columns[index - 1]
                half = length(gate) // 2
                left = xs[index - 1] + half + spread.get(index - 1, 0)
                if contacted[index]:
                    xs[index] = left + cnt_f + cut // 2
                    # and its PMOS pad from the contact of the diffusion on its right
                    if split(gate) and _needs_contact(columns, index, "p", ports) and column.p != gate.p.gate:
                        widths = [finger.w for finger in (gate.p, _finger(columns, index + 1, "p")) if finger is not None]
                        while _pad_crowds(xs[index], xs[index - 1], "p", min(widths), gate, template, rules):
                            xs[index] += step
                else:
                    following = columns[index + 1] if index + 1 < len(columns) else None
                    if following is not None and following.kind == "gate":
                        xs[index] = left + _series_gap(gate, following, rules) // 2
                    else:
                        xs[index] = left + act_c // 2
            at_end = index == len(columns) - 1 or columns[index + 1].kind == "break"
            if at_end:
                if contacted[index]:
                    right = xs[index] + cut // 2 + cnt_c
                else:
                    right = xs[index] + act_c // 2
                edges.append((strip_start, right))
                cursor = right
        elif column.kind == "gate":
            half = length(column) // 2 + spread.get(index, 0)
            previous = xs[index - 1]
            if contacted[index - 1]:
                xs[index] = previous + cut // 2 + cnt_f + half
            else:
                prior_gate = columns[index - 2] if index >= 2 and columns[index - 2].kind == "gate" else None
                if prior_gate is None:
                    xs[index] = previous + act_c // 2 + half
                else:
                    span = _series_gap(prior_gate, column, rules)
                    xs[index] = previous + span - span // 2 + half
            # a split gate's contact pads keep Gat.b from the gates beside it, and from a pad on each of them
            if band_right is not None and (split(column) or last_split):
                push = band_right + gat_b + room(column, rules) - xs[index]
                if push > 0:
                    push += (-push) % (2 * step)
                    xs[index] += push
                    if index >= 2 and columns[index - 2].kind != "break":
                        xs[index - 1] += push // 2
            # a split gate's NMOS pad keeps M1.b from the contact of the diffusion on its left
            if split(column) and contacted[index - 1] and _needs_contact(columns, index - 1, "n", ports) \
                    and columns[index - 1].n != column.n.gate:
                widths = [finger.w for finger in (_finger(columns, index - 2, "n"), column.n) if finger is not None]
                while _pad_crowds(xs[index - 1], xs[index], "n", min(widths), column, template, rules):
                    xs[index] += 2 * step
            band_right = xs[index] + room(column, rules)
            last_split = split(column)
        else:
            cursor += act_b
            xs[index] = cursor

    # cell width: whole sites, Activ half a space from each side, poly half a space
    margin = act_b - act_b // 2
    poly_margin = gat_b - gat_b // 2
    gates = [index for index, column in enumerate(columns) if column.kind == "gate"]
    lead = max([margin] + [poly_margin - (xs[index] - reach(columns[index], rules)) for index in gates])
    lead += (-lead) % step
    tail = max([edges[-1][1] + margin] + [xs[index] + reach(columns[index], rules) + poly_margin for index in gates])
    width = nm(template.cell_width((lead + tail) / 1000))
    slack = width - lead - tail
    shift = lead + min(max(offset, 0), slack)
    shift -= shift % step
    xs = [x + shift for x in xs]
    edges = [(left + shift, right + shift) for left, right in edges]

    plan = Floorplan(width, columns, xs, {"n": [], "p": []})

    # one Activ rectangle per device, aligned to the inner edge of its band
    strip_of = []
    strip = 0
    for index, column in enumerate(columns):
        if column.kind == "break":
            strip += 1
        strip_of.append(strip)
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        rects = {}
        for row, finger in (("n", column.n), ("p", column.p)):
            if finger is None:
                continue
            rect = _device_activ(columns, xs, edges, strip_of, contacted, index, row, finger, template, rules)
            plan.activ[row].append(rect)
            plan.devices.append((finger, rect))
            rects[row] = rect
        plan.stripes += _stripes(column, xs[index], rects, rules)

    # diffusion terminals where a contact is needed
    for index, column in enumerate(columns):
        if column.kind != "diff":
            continue
        for row in ("n", "p"):
            if not _needs_contact(columns, index, row, ports):
                continue
            x = xs[index]
            # cuts only where every device at this contact has its Activ
            spans = [rect for rect in plan.activ[row] if rect.x1 < x + cut // 2 and x - cut // 2 < rect.x2]
            low = max(rect.y1 for rect in spans)
            high = min(rect.y2 for rect in spans)
            activ = Rect(x - cut // 2 - cnt_c, low, x + cut // 2 + cnt_c, high)
            plan.terminals.append(DiffTerminal(
                getattr(column, row), row, x, low + cnt_c + cut // 2, high - cnt_c - cut // 2, activ))
    return plan


def _device_activ(columns, xs, edges, strip_of, contacted, index, row, finger, template, rules):
    w = nm(finger.w)
    left_edge = _diff_far_edge(columns, xs, edges, strip_of, contacted, index - 1, -1, row, w, rules)
    right_edge = _diff_far_edge(columns, xs, edges, strip_of, contacted, index + 1, +1, row, w, rules)
    if row == "n":
        top = nm(template.nmos_band().top)
        return Rect(left_edge, top - w, right_edge, top)
    bottom = nm(template.pmos_band().bottom)
    return Rect(left_edge, bottom, right_edge, bottom + w)


def _stripes(column, x, rects, rules):
    """Poly of one gate column: one stripe through both rows, or one for each row of a split gate."""
    gat_c = rules["Gat.c"]
    half = length(column) // 2
    if not split(column):
        low = min(rect.y1 for rect in rects.values())
        high = max(rect.y2 for rect in rects.values())
        net = next(finger.gate for finger in (column.n, column.p) if finger is not None)
        return [Stripe(net, x, Rect(x - half, low - gat_c, x + half, high + gat_c), low, high)]

    # the NMOS contact left of the column and low in the band, the PMOS contact right and high
    cut, pad = rules["Cnt.a"], rules["Cnt.a"] + 2 * rules["Cnt.d"]
    gat_a, gat_b, cnt_e = rules["Gat.a"], rules["Gat.b"], rules["Cnt.e"]
    n_rect, p_rect = rects["n"], rects["p"]
    offset = stagger(rules, 2 * half)
    n_y = n_rect.y2 + cnt_e + cut // 2
    p_y = p_rect.y1 - cnt_e - cut // 2
    n_top = n_y - pad // 2 + gat_a
    p_bottom = p_y + pad // 2 - gat_a
    if n_top < n_rect.y2 + gat_c or p_bottom > p_rect.y1 - gat_c or p_bottom - n_top < gat_b:
        raise SulvoError(f"no room between the rows for the split gate at x = {x / 1000:g} um")
    landing = landing_size(rules)
    stripes = []
    for net, side, y, stripe, strap in (
        (column.n.gate, -1, n_y, Rect(x - half, n_rect.y1 - gat_c, x + half, n_top),
         Rect(x - offset, n_y - pad // 2, x + half, n_top)),
        (column.p.gate, +1, p_y, Rect(x - half, p_bottom, x + half, p_rect.y2 + gat_c),
         Rect(x - half, p_bottom, x + offset, p_y + pad // 2)),
    ):
        centre = x + side * offset
        stripes.append(Stripe(
            net, x, stripe, stripe.y1 + gat_c, stripe.y2 - gat_c,
            poly=[strap, Rect.centred(centre, y, pad, pad)],
            cut=Rect.centred(centre, y, cut, cut),
            landing=Rect.centred(centre, y, *landing)))
    stripes[0].high_activ = n_rect.y2
    stripes[1].low_activ = p_rect.y1
    return stripes


def landing_size(rules):
    """Width and height of the Metal1 over a poly contact's cut."""
    return rules["Cnt.a"] + 2 * rules["M1.c"], rules["Cnt.a"] + 2 * rules["M1.c1"]


def _finger(columns, index, row):
    """The device of a row in a gate column, or None where there is no such gate."""
    if 0 <= index < len(columns) and columns[index].kind == "gate":
        return getattr(columns[index], row)
    return None


def _pad_crowds(diff_x, gate_x, row, width, gate, template, rules):
    """Whether a split gate's contact pad on the side of this row comes closer than M1.b to the
    Metal1 of a diffusion contact beside it, with the contact's cut as far from the pad as the
    diffusion allows. A narrow device leaves its contact no room to move away."""
    cut = rules["Cnt.a"]
    landing = landing_size(rules)
    if row == "n":
        edge = nm(template.nmos_band().top)
        pad_y = edge + rules["Cnt.e"] + cut // 2
        cut_y = edge - nm(width) + rules["Cnt.c"] + cut // 2
        pad_x = gate_x - stagger(rules, length(gate))
    else:
        edge = nm(template.pmos_band().bottom)
        pad_y = edge - rules["Cnt.e"] - cut // 2
        cut_y = edge + nm(width) - rules["Cnt.c"] - cut // 2
        pad_x = gate_x + stagger(rules, length(gate))
    pad = Rect.centred(pad_x, pad_y, *landing)
    contact = Rect.centred(diff_x, cut_y, *landing)
    return pad.touches(contact) or pad.closer_than(contact, rules["M1.b"])


def _series_gap(left, right, rules):
    """Poly to poly across a diffusion without a contact."""
    pc_pad = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    gap = max(rules["Gat.b"], (pc_pad - length(left)) // 2 + rules["Gat.b"])
    for row in ("n", "p"):
        one, other = getattr(left, row), getattr(right, row)
        if one is not None and other is not None and nm(one.w) != nm(other.w):
            # the wider device's Activ stops Gat.d short of the narrower one's end cap
            gap = max(gap, rules["Act.c"] + rules["Gat.d"])
    return gap


def _diff_far_edge(columns, xs, edges, strip_of, contacted, index, direction, row, width, rules):
    """Far edge of one device's diffusion beside its gate.

    A shared diffusion reaches the next gate, except that a wider device stops Gat.d short of
    a narrower neighbour's poly, whose end cap would otherwise sit against it. A row that has no
    device beyond ends at the contact, or half an Act.c past the column.
    """
    beyond = index + direction
    if 0 <= beyond < len(columns) and columns[beyond].kind == "gate":
        other = columns[beyond]
        finger = getattr(other, row)
        if finger is None:
            reach = rules["Cnt.a"] // 2 + rules["Cnt.c"] if contacted[index] else rules["Act.c"] // 2
            return xs[index] + direction * reach
        other_half = length(other) // 2
        edge = xs[beyond] - direction * other_half
        if nm(finger.w) < width:
            edge -= direction * rules["Gat.d"]
        return edge
    left, right = edges[strip_of[index]]
    return right if direction > 0 else left
