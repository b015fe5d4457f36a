"""Channel-connected groups of a flat device list."""

from dataclasses import dataclass, field

from . import SulvoError

RAILS = ("VDD", "VSS")


@dataclass
class Group:
    kind: str                      # "stack", "tgate" or "pass"
    devices: list
    outputs: list = field(default_factory=list)

    def row(self, kind):
        return [device for device in self.devices if device.kind == kind]


def channel_components(devices, sources=()):
    """Devices joined through channel nets other than the rails and the given source nets.

    A cell's inputs are driven from outside, so two pass devices that only meet at an input
    are separate groups.
    """
    boundaries = set(RAILS) | set(sources)
    parent = list(range(len(devices)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, device in enumerate(devices):
        for net in device.channel():
            if net not in boundaries:
                by_net.setdefault(net, []).append(index)
    for members in by_net.values():
        for other in members[1:]:
            parent[find(other)] = find(members[0])
    components = {}
    for index in range(len(devices)):
        components.setdefault(find(index), []).append(devices[index])
    return list(components.values())


def _reaches(devices, start, rail):
    nets = {start}
    grown = True
    while grown:
        grown = False
        for device in devices:
            drain, source = device.channel()
            if (drain in nets) != (source in nets):
                nets.update((drain, source))
                grown = True
    return rail in nets


def _static(devices):
    """The output of a static CMOS stack made of these devices, or None."""
    nmos = [device for device in devices if device.kind == "n"]
    pmos = [device for device in devices if device.kind == "p"]
    inner_n = {net for device in nmos for net in device.channel()} - set(RAILS)
    inner_p = {net for device in pmos for net in device.channel()} - set(RAILS)
    shared = inner_n & inner_p
    static = (
        nmos and pmos
        and all("VDD" not in device.channel() for device in nmos)
        and all("VSS" not in device.channel() for device in pmos)
        and sorted(device.gate for device in nmos) == sorted(device.gate for device in pmos)
        and len(shared) == 1
    )
    if static:
        output = next(iter(shared))
        if _reaches(nmos, output, "VSS") and _reaches(pmos, output, "VDD"):
            return output
    return None


def _tgates(devices):
    """Pairs of one NMOS and one PMOS on the same two channel nets, neither a rail, in device order."""
    pairs, used = [], set()
    for nmos in devices:
        if nmos.kind != "n" or set(nmos.channel()) & set(RAILS):
            continue
        for pmos in devices:
            if pmos.kind == "p" and pmos.name not in used and set(pmos.channel()) == set(nmos.channel()):
                pairs.append((nmos, pmos))
                used.update((nmos.name, pmos.name))
                break
    return pairs


def _inverters(devices):
    """Inverters among the devices: an NMOS to VSS and a PMOS to VDD on one gate and one drain."""
    found, used = [], set()
    for nmos in devices:
        if nmos.kind != "n" or "VSS" not in nmos.channel():
            continue
        drain = next((net for net in nmos.channel() if net != "VSS"), None)
        for pmos in devices:
            if pmos.kind == "p" and pmos.name not in used and pmos.gate == nmos.gate \
                    and set(pmos.channel()) == {drain, "VDD"} and drain not in RAILS:
                found.append((nmos, pmos, drain))
                used.add(pmos.name)
                break
    return found


def classify(devices, sources=()):
    """Groups of one channel-connected component: a static stack, or its inverters, its transmission
    gates and what is left of it as stacks and pass groups."""
    output = _static(devices)
    if output is not None:
        return [Group("stack", devices, [output])]
    result = []

    # an inverter that drives pass devices is a stack of its own, and its output parts them like an input
    inverters = _inverters(devices)
    result += [Group("stack", [nmos, pmos], [drain]) for nmos, pmos, drain in inverters]
    sources = set(sources) | {drain for _, _, drain in inverters}
    peeled = {device.name for nmos, pmos, _ in inverters for device in (nmos, pmos)}
    devices = [device for device in devices if device.name not in peeled]

    pairs = _tgates(devices)
    paired = {device.name for pair in pairs for device in pair}
    rest = [device for device in devices if device.name not in paired]
    for component in channel_components(rest, sources):
        output = _static(component)
        if output is not None:
            result.append(Group("stack", component, [output]))
        else:
            result.append(Group("pass", component))
    # a net that a stack or a pass group drives is a wire between the gates on it, not a multiplexer's output
    driven = {net for group in result for net in group.outputs}
    driven |= {net for group in result if group.kind == "pass" for device in group.devices for net in device.channel()}
    for pair in _mux_pairs(pairs, set(sources) | driven):
        devices = [device for gate in pair for device in gate]
        result.append(Group("tgate" if len(pair) == 1 else "pass", devices))
    return result


def _mux_pairs(pairs, boundaries):
    """Transmission gates in twos where two of them make a 2:1 multiplexer, the rest alone.

    Two gates that meet at a net which is no boundary (an input, or a net that a stack or a pass group
    drives), each taking as NMOS gate the other's PMOS gate, are placed as one group. Their rows can
    then run in opposite directions, so that both gate columns are whole and the two data nets cross
    in the diffusion instead.
    """
    # gates in the order of their NMOS names, so that the pairs do not depend on the netlist's order
    ordered = sorted(pairs, key=lambda pair: (pair[0].name, pair[1].name))
    taken, result = set(), []
    for first, (nmos, pmos) in enumerate(ordered):
        if first in taken:
            continue
        taken.add(first)
        group = [(nmos, pmos)]
        for second in range(first + 1, len(ordered)):
            other_n, other_p = ordered[second]
            shared = (set(nmos.channel()) & set(other_n.channel())) - boundaries - set(RAILS)
            if second not in taken and shared and nmos.gate == other_p.gate and pmos.gate == other_n.gate:
                taken.add(second)
                group.append((other_n, other_p))
                break
        result.append(group)
    return result


def groups(cell, sources=()):
    """Groups of the cell in the order of their first device; sources are the nets driven from outside."""
    order = {device.name: index for index, device in enumerate(cell.devices)}
    found = [group for component in channel_components(cell.devices, sources)
             for group in classify(component, sources)]
    return sorted(found, key=lambda group: min(order[device.name] for device in group.devices))
