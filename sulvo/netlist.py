"""Reading a cell's SPICE netlist in the kit's form, flattened."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import SulvoError
from .rules import Rules

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS = {"n": "VSS", "p": "VDD"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}
INCLUDES = (".include", ".inc", ".lib")

# metres; a bare W or L above this has lost its unit
BARE_LIMIT = 1e-3


class NetlistError(SulvoError):
    def __init__(self, path, line, message):
        self.path, self.line = path, line
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    m: int = 1
    line: int = 0
    hint: str = ""

    @property
    def model(self):
        return next(model for model, kind in MODELS.items() if kind == self.kind)

    @property
    def finger_width(self):
        return round(self.w / self.ng, 6)

    def channel(self):
        return (self.drain, self.source)

    def fingers_in(self, widest):
        """Fingers of one copy when no finger may be wider than widest (um): ng, or more if it must fold."""
        return max(self.ng, math.ceil(round(self.w / widest, 6)))


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: Path = None

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return names


@dataclass
class _Subckt:
    name: str
    ports: list
    line: int
    body: list = field(default_factory=list)


def parse_value(text):
    """A number as the kit's netlists write it (640.00n, 1.000u, 2.176e-13); a bare number is in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";")[0].split(" $ ")[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:].strip()
        else:
            lines.append([number, stripped])
    return lines


def _read_subckts(path, text):
    subckts, current = {}, None
    for number, line in _logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(path, number, f".subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(path, number, ".subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = _Subckt(words[1], ports, number)
            if current.name in subckts:
                raise NetlistError(path, number, f"subcircuit {current.name} defined twice")
        elif keyword == ".ends":
            if not current:
                raise NetlistError(path, number, ".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif keyword in INCLUDES:
            named = _included(line)
            what = f"of {named}" if named else "with no file"
            raise NetlistError(path, number, f"{words[0]} {what} is refused: "
                               "a cell netlist must hold the whole cell, so includes are not read")
        elif keyword.startswith("."):
            if keyword in (".end", ".global", ".param"):
                continue
            raise NetlistError(path, number, f"unexpected control line {words[0]}")
        elif current is None:
            raise NetlistError(path, number, "element outside a .subckt")
        else:
            current.body.append((number, words))
    if current:
        raise NetlistError(path, current.line, f"subcircuit {current.name} has no .ends")
    return subckts


def _included(line):
    """The file an .include or .lib line names, quoted or not; empty if none."""
    rest = line.split(None, 1)[1:]
    if not rest:
        return ""
    rest = rest[0]
    if rest[0] in "\"'":
        return rest[1:].split(rest[0])[0]
    return rest.split()[0]


def _device(path, number, words, nets, prefix, rules):
    name = words[0]
    terminals = [word for word in words[1:] if "=" not in word][:-1]
    if len(terminals) != 4:
        raise NetlistError(path, number, f"device {name} has {len(terminals)} nets, not four (drain, gate, source, bulk)")
    if any("=" in word for word in words[1:6]):
        raise NetlistError(path, number, f"device {name} has a parameter among its nets")
    model = words[5]
    params, written = {}, {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(path, number, f"cannot read '{word}' on {name}")
        key, _, value = word.partition("=")
        try:
            params[key.lower()] = parse_value(value)
        except ValueError:
            raise NetlistError(path, number, f"cannot read {key}={value} on {name}") from None
        written[key.lower()] = key, value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(path, number, f"device {name} has no {key}")
        as_written, value = written[key]
        if re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)", value) and abs(params[key]) > BARE_LIMIT:
            raise NetlistError(path, number, f"device {name}: {as_written}={value} has no unit, so SPICE reads it as {value} m; "
                               f"write {value}n for nanometres or {value}u for micrometres")
    ng = params.get("ng", 1)
    m = params.get("m", 1)
    if ng != int(ng) or ng < 1 or m != int(m) or m < 1:
        raise NetlistError(path, number, f"device {name} has a fractional or zero ng or m")
    w_um = round(params["w"] * 1e6, 6)
    l_um = round(params["l"] * 1e6, 6)
    if w_um / ng < rules.value("Act.a") - 1e-9:
        raise NetlistError(path, number, f"device {name} finger width {w_um / ng:g} um is below Act.a ({rules.value('Act.a'):g} um)")
    if l_um < rules.value("Gat.a") - 1e-9:
        raise NetlistError(path, number, f"device {name} length {l_um:g} um is below Gat.a ({rules.value('Gat.a'):g} um)")
    drain, gate, source, bulk = (nets(word) for word in words[1:5])
    return Device(prefix + name, MODELS[model], drain, gate, source, bulk, w_um, l_um, int(ng), int(m), number, prefix.rstrip("/"))


def _flatten(path, subckts, subckt, mapping, prefix, rules, depth=0):
    if depth > 20:
        raise NetlistError(path, subckt.line, f"hierarchy through {subckt.name} is too deep")

    def net(name):
        return mapping.get(name, prefix + name if prefix else name)

    devices = []
    seen = {}
    for number, words in subckt.body:
        if words[0] in seen:
            raise NetlistError(path, number, f"name {words[0]} used twice in {subckt.name} (first on line {seen[words[0]]})")
        seen[words[0]] = number
        kind = words[0][0].upper()
        if kind != "X":
            raise NetlistError(path, number, f"element {words[0]} is not a subcircuit instance")
        args = [word for word in words[1:] if "=" not in word]
        if args and args[-1] in MODELS:
            devices.append(_device(path, number, words, net, prefix, rules))
            continue
        if not args:
            raise NetlistError(path, number, f"instance {words[0]} names no subcircuit")
        target = args[-1]
        if target not in subckts:
            raise NetlistError(path, number, f"unknown model or subcircuit {target} on {words[0]}")
        child = subckts[target]
        actuals = args[:-1]
        if len(actuals) != len(child.ports):
            raise NetlistError(path, number, f"instance {words[0]} has {len(actuals)} nets, {target} has {len(child.ports)} ports")
        inner = {port: net(actual) for port, actual in zip(child.ports, actuals)}
        devices += _flatten(path, subckts, child, inner, f"{prefix}{words[0]}/", rules, depth + 1)
    return devices


def read(path, cell=None, rules=None, ports=None):
    """Read subcircuit `cell` (default: the file's stem) from path, flatten it and check it.

    Sizes are checked against `rules`, the kit's own rules when none are given.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NetlistError(path, 0, f"cannot read: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise NetlistError(path, line, "unreadable text (not UTF-8)") from None
    if rules is None:
        rules = Rules()
    subckts = _read_subckts(path, text)
    name = cell or path.stem
    if name not in subckts:
        raise NetlistError(path, 0, f"no subcircuit {name}")
    top = subckts[name]
    devices = _flatten(path, subckts, top, {port: port for port in top.ports}, "", rules)
    result = Cell(name, list(top.ports), devices, path)
    _check(result, top, ports)
    return result


def check_fit(cell, template):
    """Every device must fold into the template's diffusion band in at most its finger limit."""
    limit = template.max_fingers
    for device in cell.devices:
        widest = template.widest_finger(device.kind)
        fingers = device.fingers_in(widest)
        if fingers > limit:
            raise NetlistError(cell.path, device.line, f"device {device.name} (w = {device.w:g} um) needs {fingers} fingers "
                               f"of at most {widest:g} um, more than the template's {limit}")


def _check(cell, top, ports):
    path = cell.path
    seen = {}
    for device in cell.devices:
        if device.name in seen:
            raise NetlistError(path, device.line, f"device name {device.name} used twice (first on line {seen[device.name]})")
        seen[device.name] = device.line
    if not cell.devices:
        raise NetlistError(path, top.line, f"{cell.name} has no devices")
    for rail in ("VDD", "VSS"):
        if rail not in cell.ports:
            raise NetlistError(path, top.line, f"{cell.name} has no {rail} port")
    if ports is not None and list(ports) != cell.ports:
        # benches and sign-off decks connect the subcircuit by position
        what = "are not in" if sorted(ports) == sorted(cell.ports) else "differ from"
        raise NetlistError(path, top.line, f"ports {' '.join(cell.ports)} {what} the library's order "
                           f"{' '.join(ports)} (inputs, outputs, VDD, VSS)")
    terminals = set()
    channels = set()
    for device in cell.devices:
        terminals.update((device.drain, device.gate, device.source, device.bulk))
        channels.update(device.channel())
        if device.drain == device.source:
            raise NetlistError(path, device.line, f"drain and source of {device.name} are both {device.drain}")
        if device.bulk != RAILS[device.kind]:
            raise NetlistError(path, device.line, f"bulk of {device.name} is {device.bulk}, not {RAILS[device.kind]}")
    for port in cell.ports:
        if port not in terminals:
            raise NetlistError(path, top.line, f"port {port} is on no device")
    for device in cell.devices:
        if device.gate not in cell.ports and device.gate not in channels:
            raise NetlistError(path, device.line, f"gate net {device.gate} of {device.name} is driven by no port or device")
