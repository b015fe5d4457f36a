#!/usr/bin/env python3
"""Lowest supply at which a cell is functional at 10 MHz, per corner and temperature."""

import argparse
import functools
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from sulvo import SulvoError, kit_root  # noqa: E402
from sulvo.library import ExpressionError, parse  # noqa: E402
from sulvo.library import cell as library_cell  # noqa: E402
from sulvo.netlist import read  # noqa: E402
from sulvo.rules import Rules  # noqa: E402
from sulvo.spice import environment, spiceinit  # noqa: E402
from sulvo.template import Template  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 125]
PERIOD_NS = 100
RAMP_NS = 0.1
SAMPLE_NS = 0.5
SETTLE = 0.1

# supplies in mV
TOP, FLOOR, COARSE, FINE = 1320, 150, 50, 10

# device groups that --width may name besides single devices
ROLES = {
    "XX2_1": {"pass_p": ["XP0", "XP1"], "series_n": ["XN0", "XN1"], "pass_n": ["XN2", "XN3"],
              "series_p": ["XP2", "XP3"], "feedback_p": ["XP4"], "feedback_n": ["XN4"],
              "input_n": ["XN7", "XN8"], "input_p": ["XP7", "XP8"]},
    "MUX2T_1": {"select_n": ["XN0"], "select_p": ["XP0"], "input_n": ["XN1", "XN2"], "input_p": ["XP1", "XP2"],
                "gate_n": ["XN3", "XN4"], "gate_p": ["XP3", "XP4"]},
    "CMPR42_1": {"input_n": ["XNI1", "XNI2", "XNI3", "XNI4", "XNI5"], "input_p": ["XPI1", "XPI2", "XPI3", "XPI4", "XPI5"],
                 "pass_p": ["XPA0", "XPA1", "XPB0", "XPB1", "XPC0", "XPC1"],
                 "series_n": ["XNA0", "XNA1", "XNB0", "XNB1", "XNC0", "XNC1"],
                 "pass_n": ["XNA2", "XNA3", "XNB2", "XNB3", "XNC2", "XNC3"],
                 "series_p": ["XPA2", "XPA3", "XPB2", "XPB3", "XPC2", "XPC3"],
                 "feedback_p": ["XPA4", "XPB4", "XPC4"], "feedback_n": ["XNA4", "XNB4", "XNC4"],
                 "level_n": ["XNQ0", "XNQ1"], "level_p": ["XPQ0", "XPQ1"],
                 "gate_n": ["XNM0", "XNM1", "XNK0", "XNK1", "XNS0", "XNS1"],
                 "gate_p": ["XPM0", "XPM1", "XPK0", "XPK1", "XPS0", "XPS1"]},
}

# inner nodes judged like outputs, with their functions
NODES = {
    "XX2_1": {"xor": "A^B", "xnor": "!(A^B)", "a_n": "!A", "b_n": "!B"},
    "MUX2T_1": {"s_n": "!S", "a0_n": "!A0", "a1_n": "!A1", "m_n": "!((S&A1)|(!S&A0))"},
    "CMPR42_1": {"p12": "X1^X2", "p12_n": "!(X1^X2)", "p34": "X3^X4", "p34_n": "!(X3^X4)", "q12": "X1^X2",
                 "q34": "X3^X4", "p": "X1^X2^X3^X4", "p_n": "!(X1^X2^X3^X4)", "cin_p": "CIN"},
}

# ngspice can stop on "Timestep too small" at a sharp corner of the walk; the run is then repeated once
# with a tighter relative tolerance, which takes smaller steps through it
STALL = "Timestep too small"
RETRY_OPTION = ".option reltol=1e-4"

MEASURE = re.compile(r"^\s*(s_\w+)\s*=\s*([-+]?nan|[-+0-9.eE]+)", re.MULTILINE)


def sequence(count):
    """An Euler circuit of the complete digraph: every ordered pair of distinct vectors once."""
    remaining = {vector: [other for other in range(count) if other != vector] for vector in range(count)}
    stack, walk = [0], []
    while stack:
        vector = stack[-1]
        if remaining[vector]:
            stack.append(remaining[vector].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    pairs = set(zip(walk, walk[1:]))
    assert len(pairs) == count * (count - 1) == len(walk) - 1
    return walk


def bits(vector, width):
    return [(vector >> (width - 1 - position)) & 1 for position in range(width)]


def inner_nodes(spec, table):
    """The function of each inner node to judge, parsed and checked against the cell's inputs."""
    nodes = {}
    for node, text in table.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", node):
            raise SulvoError(f"{spec.name}: inner node '{node}' is not a lower-case net name")
        try:
            tree = parse(text)
        except ExpressionError as error:
            raise SulvoError(f"{spec.name}: node {node}: {error}") from None
        unknown = sorted(tree.names() - set(spec.inputs))
        if unknown:
            raise SulvoError(f"{spec.name}: node {node}: {' '.join(unknown)} is not an input")
        nodes[node] = tree
    return nodes


def probes(spec, nodes=None):
    """(name, sample prefix, vector, function) of every output, then of every inner node."""
    found = [(output, f"s_{output.lower()}", f"v({output})", spec.functions[output]) for output in spec.outputs]
    found += [(f"xdut.{node}", f"s_xdut_{node}", f"v(xdut.{node})", tree) for node, tree in (nodes or {}).items()]
    prefixes = [prefix for _, prefix, _, _ in found]
    repeated = sorted({prefix for prefix in prefixes if prefixes.count(prefix) > 1})
    if repeated:
        raise SulvoError(f"{spec.name}: two probes share the sample name {', '.join(repeated)}")
    return found


def stimulus(spec, walk, vdd, nodes=None):
    width = len(spec.inputs)
    lines = []

    # one PWL source per input, ramps of RAMP_NS at each change
    for position, name in enumerate(spec.inputs):
        levels = [bits(vector, width)[position] for vector in walk]
        points = [(0.0, levels[0])]
        for step in range(1, len(levels)):
            if levels[step] != levels[step - 1]:
                start = step * PERIOD_NS
                points += [(start, levels[step - 1]), (start + RAMP_NS, levels[step])]
        text = " ".join(f"{time:g}n {level * vdd:g}" for time, level in points)
        lines.append(f"V{name} {name} 0 PWL({text})")

    # one sample of every output and inner node just before each next vector
    for step in range(len(walk)):
        time = (step + 1) * PERIOD_NS - SAMPLE_NS
        for _, prefix, vector, _ in probes(spec, nodes):
            lines.append(f".meas tran {prefix}_{step:03d} find {vector} at={time:g}n")
    return "\n".join(lines) + "\n"


@functools.cache
def limits():
    """Widest single finger of each row, narrowest device (Act.a) and grid, in nm, from the template and the kit's rules."""
    rules = Rules()
    template = Template(rules)
    widest = {kind: round(template.widest_finger(kind) * 1000) for kind in ("n", "p")}
    return widest, round(rules.value("Act.a") * 1000), round(rules.grid * 1000)


def nanometres(width):
    """A width in um as whole nm on the manufacturing grid."""
    grid = limits()[2]
    nm = round(width * 1000, 6)
    if not math.isfinite(nm) or nm != int(nm) or int(nm) % grid:
        raise SulvoError(f"width {width:g} um is not a multiple of {grid} nm")
    return int(nm)


def microns(nm):
    return f"{nm / 1000:.2f}" if nm % 10 == 0 else f"{nm / 1000:.3f}"


def width_text(nm):
    """The width as the kit writes it (640.00n, 1.12u)."""
    return f"{nm:.2f}n" if nm < 1000 else f"{microns(nm)}u"


def assignment(text):
    """NAME=UM from the command line, as (NAME, nm)."""
    name, equals, value = text.partition("=")
    if not equals or not name:
        raise SulvoError(f"width '{text}' is not NAME=UM")
    try:
        width = float(value)
    except ValueError:
        raise SulvoError(f"width '{text}' has no number after =") from None
    return name, nanometres(width)


def device_widths(cell, spec, roles, nmos=None, pmos=None, named=()):
    """New width in nm by device: nmos and pmos for every inner device, then each (role or device, nm) of named."""
    devices = {device.name: device for device in cell.devices}
    drives = {device.name for device in cell.devices if device.drain in spec.outputs or device.source in spec.outputs}
    widths = {}
    for name, device in devices.items():
        width = nmos if device.kind == "n" else pmos
        if name not in drives and width is not None:
            widths[name] = width

    given = {}
    for name, width in named:
        if name in roles:
            members = roles[name]
        elif name in devices:
            members = [name]
        else:
            raise SulvoError(f"{cell.name} has no role or device {name}; its roles are {' '.join(roles) or 'none'}")
        for member in members:
            if member not in devices:
                raise SulvoError(f"{cell.name}: role {name} names {member}, which is not a device of the cell")
            if member in drives:
                raise SulvoError(f"{cell.name}: {member} drives an output, whose stage keeps its netlist width")
            if member in given:
                raise SulvoError(f"{cell.name}: {member} is given a width by both {given[member]} and {name}")
            given[member] = name
            widths[member] = width

    widest_of, narrowest, _ = limits()
    for name, width in widths.items():
        widest = widest_of[devices[name].kind]
        if not narrowest <= width <= widest:
            raise SulvoError(f"{cell.name}: {name} at {microns(width)} um is outside "
                             f"{microns(narrowest)} to {microns(widest)} um")
    return widths


def sized_netlist(path, spec, widths, target):
    """Copy of the cell netlist with the given device widths (nm), read back to check every one."""
    read(path, spec.name, ports=spec.ports)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in widths:
            line = re.sub(r"\bw=\S+", f"w={width_text(widths[words[0]])}", line)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")

    written = {device.name: device for device in read(target, spec.name, ports=spec.ports).devices}
    for name, width in widths.items():
        if name not in written or round(written[name].w * 1000, 3) != width:
            found = f"{written[name].w:g} um" if name in written else "missing"
            raise SulvoError(f"{target}: {name} reads back as {found}, not {microns(width)} um")
    return target


class Bench:
    def __init__(self, spec, deck, netlist, folder, kit, nodes=None):
        self.spec, self.deck, self.netlist, self.folder, self.kit = spec, deck, netlist, folder, kit
        self.nodes = nodes or {}
        self.walk = sequence(2 ** len(spec.inputs))
        self.env = environment(kit)

    def run(self, corner, temperature, millivolts):
        """Run one transient; return (passed, first failure or None)."""
        vdd = millivolts / 1000
        folder = self.folder / f"{corner}_{temperature}C" / f"{millivolts}mV"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.kit))
        lib = self.kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        run_text = (f".lib {lib} mos_{corner}\n"
                    f".temp {temperature}\n"
                    f".param vdd={vdd:g}\n"
                    f".param tstop={len(self.walk) * PERIOD_NS}n\n"
                    f".include {self.netlist}\n")
        (folder / "run.spice").write_text(run_text)
        (folder / "stimulus.spice").write_text(stimulus(self.spec, self.walk, vdd, self.nodes))

        # the deck finds run.spice and stimulus.spice in the working folder
        command = ["ngspice", "-b", str(self.deck)]
        result = subprocess.run(command, cwd=folder, env=self.env, capture_output=True, text=True, timeout=900)
        log = folder / "ngspice.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 and STALL in result.stdout + result.stderr:
            log.rename(folder / "ngspice_stalled.log")
            (folder / "run.spice").write_text(run_text + RETRY_OPTION + "\n")
            result = subprocess.run(command, cwd=folder, env=self.env, capture_output=True, text=True, timeout=900)
            log.write_text(result.stdout + result.stderr)
            # a supply that ngspice cannot walk through twice is not shown to work, so it counts as failed
            if result.returncode != 0 and STALL in result.stdout + result.stderr:
                return False, f"ngspice stopped twice ({STALL}), see {log}"
        samples = read_samples(result.stdout)
        expected = len(self.walk) * len(probes(self.spec, self.nodes))
        if result.returncode != 0 or len(samples) != expected:
            raise SulvoError(f"{log}: ngspice exit {result.returncode}, {len(samples)} of {expected} samples")
        try:
            return judge(self.spec, self.walk, vdd, samples, self.nodes)
        except SulvoError as error:
            raise SulvoError(f"{log}: {error}") from None

    def search(self, corner, temperature):
        steps = []

        def attempt(millivolts):
            passed, failure = self.run(corner, temperature, millivolts)
            steps.append({"mV": millivolts, "pass": passed, "failure": failure})
            return passed

        minimum = lowest_supply(attempt)
        if minimum is None:
            return {"minimum": None, "steps": steps}
        return {"minimum": minimum, "floor": minimum == FLOOR, "steps": steps}


def read_samples(text):
    """The s_ measurements that ngspice printed, by name."""
    return {name: float(value) for name, value in MEASURE.findall(text)}


def judge(spec, walk, vdd, samples, nodes=None):
    """Every sample against its function, within SETTLE of the rail; (passed, first failure or None)."""
    width = len(spec.inputs)
    for step, vector in enumerate(walk):
        values = dict(zip(spec.inputs, bits(vector, width)))
        for name, prefix, _, function in probes(spec, nodes):
            sample = f"{prefix}_{step:03d}"
            if sample not in samples:
                raise SulvoError(f"no sample {sample}")
            value = samples[sample]
            if math.isnan(value):
                raise SulvoError(f"sample {sample} is not a number")
            level = function.evaluate(values)
            settled = value >= (1 - SETTLE) * vdd if level else value <= SETTLE * vdd
            if not settled:
                where = f"{walk[step - 1]:0{width}b} to {vector:0{width}b}" if step else "the first vector"
                return False, f"{name} at {value:.3f} V for {where}"
    return True, None


def lowest_supply(attempt):
    """Step down from TOP by COARSE to the first failure, then by FINE from the last pass.

    attempt(millivolts) runs one supply and says whether it passed. The result is the lowest
    supply at which that step and every step above it passed, or None when TOP fails.
    """
    if not attempt(TOP):
        return None
    passing = TOP
    while passing - COARSE >= FLOOR and attempt(passing - COARSE):
        passing -= COARSE
    if passing - COARSE >= FLOOR:
        failing = passing - COARSE
    else:
        failing = FLOOR - FINE
    while passing - FINE > failing and attempt(passing - FINE):
        passing -= FINE
    return passing


def highest(minima):
    """The (corner, temperature) with the highest minimum, or None when one of them has none."""
    if not minima:
        raise SulvoError("no minima to compare")
    if any(minimum is None for minimum in minima.values()):
        return None
    return max(minima, key=minima.get)


def describe(result):
    if result["minimum"] is None:
        return "none up to 1.32 V"
    text = f"{result['minimum'] / 1000:.2f} V"
    return text + " or less" if result.get("floor") else text


def millivolts(volts):
    """A supply in V from the command line, as whole mV inside the search range."""
    value = round(volts * 1000, 6)
    if not math.isfinite(value) or value != int(value) or not FLOOR <= value <= TOP:
        raise SulvoError(f"supply {volts:g} V is not whole mV from {FLOOR / 1000:g} to {TOP / 1000:g} V")
    return int(value)


def node_text(text):
    """NODE=FUNCTION from the command line."""
    node, equals, function = text.partition("=")
    if not equals or not node or not function.strip():
        raise SulvoError(f"node '{text}' is not NODE=FUNCTION")
    return node, function


def setup(args):
    """The bench of one cell sizing, with its netlist written into its own folder."""
    spec = library_cell(args.cell)
    kit = kit_root()
    deck = BENCHES / f"lowvdd_{args.cell}.spice"
    if not deck.is_file():
        raise SulvoError(f"no bench {deck}")
    nodes = inner_nodes(spec, NODES.get(args.cell, {}) | dict(node_text(text) for text in args.node))

    source = ROOT / "cells" / f"{args.cell}.spice"
    nmos, pmos = (None if width is None else nanometres(width) for width in (args.nmos, args.pmos))
    named = [assignment(text) for text in args.width]
    widths = device_widths(read(source, spec.name, ports=spec.ports), spec, ROLES.get(args.cell, {}), nmos, pmos, named)

    # the folder is named by what was asked for, so runs of one sizing share it
    asked = [(kind, width) for kind, width in (("n", nmos), ("p", pmos)) if width is not None] + named
    label = "_".join(f"{name}{microns(width)}" for name, width in asked) or "netlist"
    folder = (args.out / args.cell / label).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = sized_netlist(source, spec, widths, folder / f"{args.cell}.spice")
    return Bench(spec, deck, netlist, folder, kit, nodes), label


def report_search(bench, label, args, results):
    print(f"{args.cell} {label}: lowest functional supply, {len(bench.walk) - 1} transitions at {PERIOD_NS} ns")
    print("| corner | " + " | ".join(f"{temperature} C" for temperature in args.temperatures) + " |")
    print("|---|" + "---|" * len(args.temperatures))
    for corner in args.corners:
        print(f"| {corner} | " + " | ".join(describe(results[(corner, temperature)]) for temperature in args.temperatures) + " |")

    for (corner, temperature), result in results.items():
        failures = [step for step in result["steps"] if not step["pass"]]
        if failures:
            last = failures[-1]
            print(f"{corner} {temperature} C fails at {last['mV']} mV: {last['failure']}")

    runs = sum(len(result["steps"]) for result in results.values())
    worst = highest({pair: result["minimum"] for pair, result in results.items()})
    if worst is None:
        print(f"highest minimum: none up to 1.32 V at some corner ({runs} runs)")
        return 1
    print(f"highest minimum: {describe(results[worst])} at {worst[0]} {worst[1]} C ({runs} runs)")
    return 0


def report_supplies(bench, label, args, results):
    columns = [(supply, temperature) for supply in args.supplies for temperature in args.temperatures]
    print(f"{args.cell} {label}: {len(bench.walk) - 1} transitions at {PERIOD_NS} ns, each sample within "
          f"{SETTLE:.0%} of its rail")
    print("| corner | " + " | ".join(f"{supply / 1000:.2f} V {temperature} C" for supply, temperature in columns) + " |")
    print("|---|" + "---|" * len(columns))
    for corner in args.corners:
        cells = ["pass" if results[(corner, temperature, supply)][0] else "fail" for supply, temperature in columns]
        print(f"| {corner} | " + " | ".join(cells) + " |")

    failures = [(key, failure) for key, (passed, failure) in results.items() if not passed]
    for (corner, temperature, supply), failure in failures:
        print(f"{corner} {temperature} C fails at {supply} mV: {failure}")
    print(f"{len(results) - len(failures)} of {len(results)} runs pass")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="MAJ3_1")
    parser.add_argument("--nmos", type=float, help="width of the inner NMOS devices in um (default: as in the netlist)")
    parser.add_argument("--pmos", type=float, help="width of the inner PMOS devices in um (default: as in the netlist)")
    parser.add_argument("--width", action="append", default=[], metavar="NAME=UM",
                        help="width of a role of the cell (see ROLES) or of one device, after --nmos and --pmos")
    parser.add_argument("--node", action="append", default=[], metavar="NODE=FUNCTION",
                        help="an inner node to judge as v(xdut.NODE), besides those in NODES")
    parser.add_argument("--supplies", nargs="+", type=float, metavar="V",
                        help="run these supplies at every corner and temperature instead of the search")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--temperatures", nargs="+", type=int, default=TEMPERATURES)
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "benches" / "lowvdd")
    args = parser.parse_args()

    try:
        args.supplies = [millivolts(volts) for volts in args.supplies or []]
        bench, label = setup(args)
        pairs = [(corner, temperature) for corner in args.corners for temperature in args.temperatures]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            if args.supplies:
                runs = [pair + (supply,) for pair in pairs for supply in args.supplies]
                results = dict(zip(runs, pool.map(lambda run: bench.run(*run), runs)))
            else:
                results = dict(zip(pairs, pool.map(lambda pair: bench.search(*pair), pairs)))
    except (SulvoError, subprocess.TimeoutExpired) as error:
        print(f"lowvdd: {error}", file=sys.stderr)
        return 1

    if args.supplies:
        saved = {f"{corner} {temperature} {supply}": {"pass": passed, "failure": failure}
                 for (corner, temperature, supply), (passed, failure) in results.items()}
        (bench.folder / "supplies.json").write_text(json.dumps(saved, indent=1) + "\n")
        return report_supplies(bench, label, args, results)
    (bench.folder / "results.json").write_text(json.dumps({f"{corner} {temperature}": result for (corner, temperature), result in results.items()}, indent=1) + "\n")
    return report_search(bench, label, args, results)


if __name__ == "__main__":
    sys.exit(main())
