"""Characterisation of extracted cells with ngspice: delay, slew, energy, pin capacitance and leakage."""

import concurrent.futures
import itertools
import math
import os
import re
import shutil
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import ROOT, SulvoError, kit_root, liberty, library, spice
from . import waveform as wave

LIMITS = ROOT / "signoff" / "sulvo.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"

# Our grids span the kit's 7x7 index, both ends kept. Their inner points were chosen from the four cells
# characterised on a 9x10 grid, so that every table held within 5 % or 2 ps at every point of it. The
# cells of up to SMALL_INPUTS inputs bend most along the slew and CMPR42_1 along the load.
SMALL_GRID = ((0.0186, 0.0569, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
              (0.001, 0.005, 0.01, 0.0234, 0.039, 0.108, 0.3))
LARGE_GRID = ((0.0186, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
              (0.001, 0.0025, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.3))
SMALL_INPUTS = 3

LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
SETTLED = 0.02             # share of the supply within which an output counts as settled
LEAD = 50e-12              # quiet time before the first edge
SETTLE_GUESS = (0.3e-9, 3e-9)     # first guesses at the smallest and largest load
SETTLE_MARGIN = 1.3
SETTLE_FLOOR = 30e-12
RERUNS = 4                 # reruns of one transient before it fails

# time step ceiling and tolerances for 2 ps accuracy, checked against a 0.25 ps fixed step
STEP = 100e-12
OPTIONS = ".option trtol=1 chgtol=1e-16"
STEP_NUDGE = 0.93


class CharacteriseError(SulvoError):
    pass


# corners and grid

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=None, names=None):
    """The corners of the sign-off limits, in file order, or those named."""
    path = Path(path or LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read corners from {path}: {error}") from None
    found = []
    for table in data.get("corner", []):
        try:
            found.append(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
    if names:
        unknown = sorted(set(names) - {corner.name for corner in found})
        if unknown:
            raise CharacteriseError(f"{path}: no corner {', '.join(unknown)}")
        found = [corner for corner in found if corner.name in names]
    if not found:
        raise CharacteriseError(f"{path}: no corner")
    return found


@dataclass(frozen=True)
class Grid:
    slews: tuple      # 20-80 % input transition, ns
    loads: tuple      # output load, pF

    def points(self):
        return list(itertools.product(range(len(self.slews)), range(len(self.loads))))


def kit_index(kit=None, template=KIT_TEMPLATE):
    """index_1 (slews) and index_2 (loads) of a table template in the kit's typical Liberty."""
    path = Path(kit or kit_root()) / KIT_LIBERTY
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the kit's Liberty {path}: {error.strerror}") from None
    match = re.search(r"lu_table_template\s*\(\s*" + re.escape(template) + r"\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise CharacteriseError(f"{path}: no lu_table_template {template}")
    indexes = dict(re.findall(r"(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)", match.group(1)))
    try:
        return tuple(tuple(float(value) for value in indexes[key].split(",")) for key in ("index_1", "index_2"))
    except (KeyError, ValueError):
        raise CharacteriseError(f"{path}: {template} has no readable index_1 and index_2") from None


def default_grid(kit=None, inputs=1):
    """The grid of a cell with this many inputs, which must end where the kit's index does."""
    slews, loads = kit_index(kit)
    grid = Grid(*(SMALL_GRID if inputs <= SMALL_INPUTS else LARGE_GRID))
    for name, ours, kits in (("slew", grid.slews, slews), ("load", grid.loads, loads)):
        if (ours[0], ours[-1]) != (kits[0], kits[-1]):
            raise CharacteriseError(f"the {name} grid spans {ours[0]:g} to {ours[-1]:g}, the kit's {KIT_TEMPLATE} "
                                    f"{kits[0]:g} to {kits[-1]:g}")
    return grid


# stimulus

def gray(width):
    """Every state of width bits, one bit changing at a time."""
    return [index ^ (index >> 1) for index in range(2 ** width)]


@dataclass
class Event:
    pin: str
    rising: bool
    start: float
    ramp: float
    end: float
    before: dict
    after: dict
    measured: bool
    switching: tuple = ()


@dataclass
class Plan:
    pin: str
    events: list
    initial: dict

    @property
    def stop(self):
        return self.events[-1].end


def plan(spec, pin, ramp, settle, side_ramp):
    """Edges of one input through every side state in Gray order: rise, fall, then the next side state.

    settle is the time allowed after a ramp ends when an output switches; edges that switch none get a
    quarter of it.
    """
    side = [name for name in spec.inputs if name != pin]
    states = gray(len(side))
    values = {name: False for name in spec.inputs}
    initial = dict(values)
    events = []
    time = LEAD

    def add(name, level, length, measured):
        nonlocal time
        before = dict(values)
        values[name] = level
        after = dict(values)
        old, new = spec.outputs_for(before), spec.outputs_for(after)
        switching = tuple(output for output in spec.outputs if old[output] != new[output])
        end = time + length + (settle if switching else settle / 4)
        events.append(Event(name, level, time, length, end, before, after, measured, switching))
        time = end

    for number, state in enumerate(states):
        if number:
            changed = (state ^ states[number - 1]).bit_length() - 1
            name = side[len(side) - 1 - changed]
            add(name, not values[name], side_ramp, False)
        add(pin, True, ramp, True)
        add(pin, False, ramp, True)
    return Plan(pin, events, initial)


def pwl(plan, name, vdd):
    level = plan.initial[name]
    points = [(0.0, level)]
    for event in plan.events:
        if event.pin == name:
            points += [(event.start, level), (event.start + event.ramp, event.rising)]
            level = event.rising
    return " ".join(f"{time * 1e9:.10g}n {vdd if high else 0:g}" for time, high in points)


def source(name):
    return f"vin_{name.lower()}"


def opening(title, spec, netlist, corner, kit, sources):
    """Title, models, corner, supplies, the input sources given and the cell."""
    lines = [f"* {spec.name}: {title}, {corner.name}",
             spice.model_line(kit, corner.process),
             f".temp {corner.temp:g}",
             f".include {Path(netlist).resolve()}",
             f"vsupply VDD 0 {corner.vdd:g}",
             "vground VSS 0 0"]
    lines += [f"{source(name)} {name} 0 {sources[name]}" for name in spec.inputs]
    lines.append(f"xdut {' '.join(spec.ports)} {spec.name}")
    return lines


def deck(spec, netlist, corner, kit, run_plan, load, step, options=OPTIONS):
    sources = {name: f"PWL({pwl(run_plan, name, corner.vdd)})" for name in spec.inputs}
    lines = opening(f"edges of {run_plan.pin}, {load:g} pF on every output", spec, netlist, corner, kit, sources)
    lines += [f"cload_{name.lower()} {name} 0 {load:g}p" for name in spec.outputs]
    saved = " ".join([f"v({name})" for name in spec.inputs + spec.outputs]
                     + ["i(vsupply)"] + [f"i({source(name)})" for name in spec.inputs])
    lines += [options,
              f".save {saved}",
              ".control",
              f"tran {step:.4g} {run_plan.stop + 4 * step:.9g} 0 {step:.4g}",
              f"write run.raw {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# one transient and what it measures

@dataclass
class Arc:
    pin: str
    output: str
    pin_rising: bool
    output_rising: bool
    side: tuple           # (name, level) of every other input
    delay: float          # ns
    slew: float           # ns
    energy: float         # pJ, internal, this output's share


@dataclass
class Measured:
    arcs: list = field(default_factory=list)
    charge: list = field(default_factory=list)     # (rising, pF) of the moving input, charge over swing
    settle: float = 0.0                           # longest settling after a ramp, s


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise CharacteriseError(f"the run wrote no {name}")
    return data[key]


def measure(spec, run_plan, data, vdd, load, leak):
    """Every switching arc of the moving input, its pin charge, and how long outputs took to settle.

    leak(values) gives the supply leakage (W) of an input state. Raises Unsettled naming the event
    when an output ends a window off its rail.
    """
    time = vector(data, "time")
    supply = -vector(data, "i(vsupply)")
    result = Measured()
    for event in run_plan.events:
        expected = spec.outputs_for(event.after)
        for output in spec.outputs:
            final = wave.value_at(time, vector(data, f"v({output})"), event.end)
            target = vdd if expected[output] else 0.0
            if abs(final - target) > SETTLED * vdd:
                raise Unsettled(f"{output} at {final:.3f} V at {event.end * 1e9:.3f} ns, after {event.pin} "
                                f"{'rose' if event.rising else 'fell'}; {target:g} V expected")
        ramp_end = event.start + event.ramp
        for output in event.switching:
            values = vector(data, f"v({output})")
            result.settle = max(result.settle, settled_after(time, values, vdd * expected[output], SETTLED * vdd,
                                                             event.start, event.end) - ramp_end)
        if not event.measured:
            continue

        # input charge over swing
        moving = vector(data, f"i({source(event.pin)})")
        charge = -wave.integral(time, moving, event.start, event.end)
        result.charge.append((event.rising, (charge if event.rising else -charge) / vdd * 1e12))
        if not event.switching:
            continue

        # the input is an ideal straight ramp
        in_middle = event.start + MIDDLE * event.ramp

        # energy from the supply, less leakage and the charge that a rising load took
        energy = vdd * wave.integral(time, supply, event.start, event.end)
        energy -= leak(event.before) * (in_middle - event.start) + leak(event.after) * (event.end - in_middle)
        for output in event.switching:
            if expected[output]:
                values = vector(data, f"v({output})")
                swing = wave.value_at(time, values, event.end) - wave.value_at(time, values, event.start)
                energy -= load * 1e-12 * vdd * swing
        share = energy / len(event.switching)

        side = tuple((name, event.after[name]) for name in spec.inputs if name != event.pin)
        for output in event.switching:
            found = wave.edge(time, vector(data, f"v({output})"), vdd, expected[output], event.start, event.end,
                              cubic=True)
            if found is None:
                raise CharacteriseError(f"{output} does not cross the thresholds after {event.pin} "
                                        f"{'rose' if event.rising else 'fell'} at {event.start * 1e9:.3f} ns")
            out_middle, slew = found
            result.arcs.append(Arc(event.pin, output, event.rising, expected[output], side,
                                   (out_middle - in_middle) * 1e9, slew * 1e9, share * 1e12))
    return result


class Unsettled(CharacteriseError):
    pass


def settled_after(time, values, target, band, start, end):
    """The last time in [start, end] at which values was outside target +- band (start if never)."""
    span_time, span_values = wave.window(time, values, start, end)
    outside = numpy.nonzero(numpy.abs(span_values - target) > band)[0]
    if not outside.size:
        return start
    last = outside[-1]
    return float(span_time[min(last + 1, span_time.size - 1)])


@dataclass
class Job:
    spec: object
    netlist: Path
    corner: Corner
    pin: str
    slew: float
    load: float
    folder: Path
    settle: float
    side_ramp: float
    leak: dict
    step: float = STEP
    options: str = OPTIONS


def simulate(job, kit):
    """Run one transient, doubling the settling time while an output ends a window off its rail."""
    settle, step = job.settle, job.step
    for attempt in range(RERUNS + 1):
        run_plan = plan(job.spec, job.pin, job.slew * 1e-9 / (HIGH - LOW), settle, job.side_ramp)
        text = deck(job.spec, job.netlist, job.corner, kit, run_plan, job.load, step, job.options)
        try:
            result = spice.run(text, job.folder, kit, raw="run.raw")
        except spice.SpiceError as error:
            # ngspice can stall on a breakpoint that falls a whole number of steps away; another step clears it
            if "Timestep too small" in str(error) and attempt < RERUNS:
                step *= STEP_NUDGE
                continue
            raise CharacteriseError(str(error)) from None
        try:
            data = spice.read_raw(result.raw)
            leak = lambda values: job.leak[tuple(values[name] for name in job.spec.inputs)]  # noqa: E731
            measured = measure(job.spec, run_plan, data, job.corner.vdd, job.load, leak)
        except Unsettled as error:
            if attempt == RERUNS:
                raise CharacteriseError(f"{job.folder}: {error}, after {RERUNS} reruns") from None
            settle *= 2
            continue
        except SulvoError as error:
            raise CharacteriseError(f"{job.folder}: {error}") from None
        finally:
            result.raw.unlink(missing_ok=True)
        return measured
    raise CharacteriseError(f"{job.folder}: no run in {RERUNS + 1} attempts")


# leakage

def leakage(spec, netlist, corner, kit, folder):
    """Supply leakage (pW) for every input vector, from DC operating points."""
    vectors = list(spec.vectors())
    lines = opening("leakage in every input state", spec, netlist, corner, kit, {name: "dc 0" for name in spec.inputs})
    lines.append(".control")
    for number, values in enumerate(vectors):
        for name in spec.inputs:
            lines.append(f"alter {source(name)} dc = {corner.vdd if values[name] else 0:g}")
        lines.append("op")
        lines.append(f"echo leak_{number:03d} $&i(vsupply) {' '.join(f'$&v({name})' for name in spec.outputs)}")
    lines += [".endc", ".end"]
    result = spice.run("\n".join(lines) + "\n", folder, kit)
    found = {int(number): words.split() for number, words in re.findall(r"^leak_(\d{3}) (.*)$", result.log, re.M)}
    states = []
    for number, values in enumerate(vectors):
        words = found.get(number)
        if words is None or len(words) != 1 + len(spec.outputs):
            raise CharacteriseError(f"{folder}/ngspice.log: no reading for input state {number}")
        try:
            current, *levels = (float(word) for word in words)
        except ValueError:
            raise CharacteriseError(f"{folder}/ngspice.log: state {number} reads '{' '.join(words)}'") from None
        expected = spec.outputs_for(values)
        for output, level in zip(spec.outputs, levels):
            if abs(level - (corner.vdd if expected[output] else 0)) > SETTLED * corner.vdd:
                raise CharacteriseError(f"{folder}: {output} at {level:.3f} V in input state {number}")
        if not math.isfinite(current):
            raise CharacteriseError(f"{folder}: leakage of state {number} is not a number")
        states.append((values, expected, -current * corner.vdd * 1e12))
    return states


# tables

@dataclass
class Table:
    values: list          # [slew][load]


@dataclass
class TimingArc:
    pin: str
    output: str
    sense: str                # positive_unate or negative_unate
    when: list                # products of side-input literals; empty for a unate arc
    cell_rise: Table = None
    cell_fall: Table = None
    rise_transition: Table = None
    fall_transition: Table = None


@dataclass
class PowerArc:
    pin: str
    output: str
    rise: Table = None
    fall: Table = None
    when: list = field(default_factory=list)


@dataclass
class CellModel:
    spec: object
    corner: Corner
    grid: Grid
    area: float
    timing: list
    power: list
    capacitance: dict          # pin -> (rise, fall, (rise min, max), (fall min, max))
    leakage: list              # (input values, output values, pW)
    max_capacitance: float
    max_transition: float


def worst(candidates):
    """The largest value at every grid point of several tables given as {key: [[...]]}."""
    tables = list(candidates.values())
    if not tables:
        raise CharacteriseError("no table to take the worst of")
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[max(table[row][column] for table in tables) for column in range(columns)] for row in range(rows)]


def when_terms(states):
    """Products of side-input literals, (name, level) each, true in exactly the given side states."""
    names = [name for name, _ in next(iter(states))]
    minterms = {tuple(int(level) for _, level in state) for state in states}
    return [tuple((name, bool(bit)) for name, bit in zip(names, term) if bit is not None)
            for term in minimise(minterms, len(names))]


def minimise(minterms, width):
    """Prime implicants covering the minterms (Quine-McCluskey with a greedy cover)."""
    current = {tuple(term) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            differ = [position for position in range(width) if first[position] != second[position]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= current - used
        current = merged

    def covers(term, minterm):
        return all(bit is None or bit == value for bit, value in zip(term, minterm))

    chosen, left = [], set(minterms)
    for term in sorted(primes, key=lambda term: (-sum(bit is None for bit in term), str(term))):
        if any(covers(term, minterm) for minterm in left):
            chosen.append(term)
            left = {minterm for minterm in left if not covers(term, minterm)}
    return sorted(chosen, key=lambda term: [(-1 if bit is None else bit) for bit in term], reverse=True)


def assemble(spec, corner, grid, results, leaks, area):
    """Tables from every run's arcs: the slowest side state at every point, non-unate arcs split by when."""
    points = grid.points()
    shape = (len(grid.slews), len(grid.loads))
    timing, power = [], []
    for pin, output in itertools.product(spec.inputs, spec.outputs):
        arcs = [arc for point in points for arc in results[(pin, point)].arcs if arc.output == output]
        if not arcs:
            continue
        senses = {}
        for arc in arcs:
            sense = "positive_unate" if arc.pin_rising == arc.output_rising else "negative_unate"
            senses.setdefault(sense, set()).add(arc.side)
        split = len(senses) > 1
        for sense, states in sorted(senses.items()):
            entry = TimingArc(pin, output, sense, when_terms(states) if split else [])
            for name, output_rising, kind in (("cell_rise", True, "delay"), ("cell_fall", False, "delay"),
                                              ("rise_transition", True, "slew"), ("fall_transition", False, "slew")):
                candidates = {}
                for state in states:
                    table = numpy.full(shape, numpy.nan)
                    for point in points:
                        for arc in results[(pin, point)].arcs:
                            if arc.output == output and arc.side == state and arc.output_rising == output_rising:
                                table[point] = getattr(arc, kind)
                    if numpy.isnan(table).any():
                        raise CharacteriseError(f"{spec.name} {corner.name}: {pin} to {output} in side state "
                                                f"{state} is missing at some grid point")
                    candidates[state] = table.tolist()
                setattr(entry, name, Table(worst(candidates)))
            timing.append(entry)

        # internal energy: each switching output holds an equal share of a transition's energy, so the side
        # states are split by when into groups in which as many outputs switch, and each table is the mean of
        # its group at every point; all are present once the timing tables are
        switching = {}
        for arc in results[(pin, points[0])].arcs:
            switching.setdefault(arc.side, set()).add(arc.output)
        groups = {}
        for state, outputs in switching.items():
            if output in outputs:
                groups.setdefault(len(outputs), set()).add(state)
        for _, states in sorted(groups.items()):
            energy = PowerArc(pin, output, when=when_terms(states) if len(groups) > 1 else [])
            for name, output_rising in (("rise", True), ("fall", False)):
                table = [[0.0] * shape[1] for _ in range(shape[0])]
                for point in points:
                    shares = [arc.energy for arc in results[(pin, point)].arcs
                              if arc.output == output and arc.output_rising == output_rising and arc.side in states]
                    if not shares:
                        raise CharacteriseError(f"{spec.name} {corner.name}: no {name} energy of {pin} to {output} "
                                                f"at some grid point")
                    table[point[0]][point[1]] = sum(shares) / len(shares)
                setattr(energy, name, Table(table))
            power.append(energy)

    capacitance = {}
    for pin in spec.inputs:
        rises = [value for point in points for rising, value in results[(pin, point)].charge if rising]
        falls = [value for point in points for rising, value in results[(pin, point)].charge if not rising]
        if not rises or not falls:
            raise CharacteriseError(f"{spec.name} {corner.name}: no charge reading for pin {pin}")
        capacitance[pin] = (sum(rises) / len(rises), sum(falls) / len(falls),
                            (min(rises), max(rises)), (min(falls), max(falls)))
    return CellModel(spec, corner, grid, area, timing, power, capacitance, leaks,
                     max_capacitance=grid.loads[-1], max_transition=grid.slews[-1])


# the whole run

def lef_area(path):
    """Cell area (um2) from the SIZE of a LEF macro."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def check_ports(spec, netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {netlist}: {error.strerror}") from None
    match = re.search(r"^\.subckt\s+" + re.escape(spec.name) + r"\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist}: no subcircuit {spec.name}")
    ports = match.group(1).split()
    if ports != spec.ports:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(spec.ports)}")


def first_guess(large, settle):
    """Settling time to try first: the fixed guess, or the measured settle with its margin when longer."""
    return max(SETTLE_GUESS[large], SETTLE_MARGIN * settle + SETTLE_FLOOR)


def workers(jobs=None):
    return max(1, jobs or len(os.sched_getaffinity(0)))


def interpolate(low, high, share):
    return low + share * (high - low)


class Progress:
    """A line on the log when a cell's first run at a corner starts, and one when its last has ended."""

    def __init__(self, log=None):
        self.log = log or sys.stderr
        self.lock = threading.Lock()
        self.began = {}
        self.runs = {}

    def tracked(self, key, function):
        def run(*args):
            with self.lock:
                if key not in self.began:
                    self.began[key] = time.monotonic()
                    print(f"{key[0]} {key[1]}: started", file=self.log, flush=True)
            result = function(*args)
            with self.lock:
                self.runs[key] = self.runs.get(key, 0) + 1
            return result
        return run

    def batch(self, key, what):
        runs = self.runs.get(key, 0)
        print(f"{key[0]} {key[1]}: {what} done, {runs} run{'' if runs == 1 else 's'} in "
              f"{time.monotonic() - self.began[key]:.0f} s", file=self.log, flush=True)

    def done(self, key):
        self.batch(key, "all")


def characterise(cells, corner_list, folder, netlists, areas, grid=None, jobs=None, kit=None, log=None):
    """Models of every cell at every corner. netlists and areas map a cell name to its netlist and area.

    Leakage runs first, since the energy of every arc is taken net of it. Then the four corners of each
    cell's grid are run for every input, and their settling times set those of the other points.
    A line for each cell and corner goes to log (default stderr) when it starts and when it ends.
    """
    kit = Path(kit or kit_root())
    progress = Progress(log)
    folder = Path(folder)
    for spec in cells:
        for corner in corner_list:
            shutil.rmtree(folder / corner.name / spec.name, ignore_errors=True)
    grids = {spec.name: grid or default_grid(kit, len(spec.inputs)) for spec in cells}
    for spec in cells:
        check_ports(spec, netlists[spec.name])
    pairs = [(spec, corner) for corner in corner_list for spec in cells]

    def ends(spec):
        last = (len(grids[spec.name].slews) - 1, len(grids[spec.name].loads) - 1)
        return [(0, 0), (0, last[1]), (last[0], 0), last]

    def job(spec, corner, pin, point, settle, leak):
        cell_grid = grids[spec.name]
        return Job(spec, netlists[spec.name], corner, pin, cell_grid.slews[point[0]], cell_grid.loads[point[1]],
                   folder / corner.name / spec.name / f"{pin}_s{point[0]}_l{point[1]}", settle,
                   cell_grid.slews[0] * 1e-9 / (HIGH - LOW), leak)

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers(jobs))
    try:
        leak_runs = {(spec.name, corner.name): pool.submit(
            progress.tracked((spec.name, corner.name), leakage),
            spec, netlists[spec.name], corner, kit, folder / corner.name / spec.name / "leakage")
            for spec, corner in pairs}
        leaks = {key: future.result() for key, future in leak_runs.items()}
        for key in leak_runs:
            progress.batch(key, "leakage")
        watts = {}
        for spec, corner in pairs:
            watts[(spec.name, corner.name)] = {tuple(values[name] for name in spec.inputs): power * 1e-12
                                               for values, _, power in leaks[(spec.name, corner.name)]}

        calibration = {}

        def calibrate(spec, corner, pins, guesses):
            tracked = progress.tracked((spec.name, corner.name), simulate)
            for pin in pins:
                for point in ends(spec):
                    calibration[(spec.name, corner.name, pin, point)] = pool.submit(tracked, job(
                        spec, corner, pin, point, guesses[point], watts[(spec.name, corner.name)]), kit)

        # A slow cell outlasts the fixed guesses, and each window it outlasts is run again at twice the
        # length, so the first input's settling times become the other inputs' first guesses.
        for spec, corner in pairs:
            calibrate(spec, corner, spec.inputs[:1], {point: SETTLE_GUESS[point[1] > 0] for point in ends(spec)})
        for spec, corner in pairs:
            first = {point: calibration[(spec.name, corner.name, spec.inputs[0], point)].result().settle
                     for point in ends(spec)}
            calibrate(spec, corner, spec.inputs[1:], {point: first_guess(point[1] > 0, first[point])
                                                      for point in ends(spec)})
        results = {key: future.result() for key, future in calibration.items()}
        for spec, corner in pairs:
            progress.batch((spec.name, corner.name), "grid corners")

        runs = {}
        for spec, corner in pairs:
            cell_grid = grids[spec.name]
            corners_run = ends(spec)
            last_slew, last_load = corners_run[-1]
            tracked = progress.tracked((spec.name, corner.name), simulate)
            for pin in spec.inputs:
                ran = {point: results[(spec.name, corner.name, pin, point)] for point in corners_run}
                settle = [max(ran[(0, load)].settle, ran[(last_slew, load)].settle) for load in (0, last_load)]
                span = cell_grid.loads[-1] - cell_grid.loads[0]
                for point in cell_grid.points():
                    if point in corners_run:
                        continue
                    share = (cell_grid.loads[point[1]] - cell_grid.loads[0]) / span
                    runs[(spec.name, corner.name, pin, point)] = pool.submit(tracked, job(
                        spec, corner, pin, point, SETTLE_MARGIN * interpolate(settle[0], settle[1], share) + SETTLE_FLOOR,
                        watts[(spec.name, corner.name)]), kit)
        for spec, corner in pairs:
            for key, future in runs.items():
                if key[:2] == (spec.name, corner.name):
                    results[key] = future.result()
            progress.done((spec.name, corner.name))
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    models = {}
    for spec, corner in pairs:
        cell_grid = grids[spec.name]
        mine = {(pin, point): results[(spec.name, corner.name, pin, point)]
                for pin in spec.inputs for point in cell_grid.points()}
        models[(spec.name, corner.name)] = assemble(spec, corner, cell_grid, mine, leaks[(spec.name, corner.name)],
                                                    areas[spec.name])
    return models


def library_cells(names, library_path=None):
    every = library.load(library_path)
    missing = [name for name in names if name not in every]
    if missing:
        raise CharacteriseError(f"no cell {', '.join(missing)} in {library_path or library.LIBRARY}")
    return [every[name] for name in names]


def run(names, corner_names, tables, work, jobs=None, build=None):
    """Characterise the named cells from build/extracted and build/lef into each cell's own tables.

    A cell's tables at a corner are a Liberty file of that cell alone, TABLES/CORNER/NAME.lib;
    `sulvo liberty` assembles the library of each corner from them.
    """
    build = Path(build or ROOT / "build")
    cells = library_cells(names)
    chosen = corners(names=corner_names)
    netlists = {name: build / "extracted" / f"{name}.spice" for name in names}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise CharacteriseError(f"no extraction {', '.join(missing)}; run `make extract` first")
    areas = {name: lef_area(build / "lef" / f"{name}.lef") for name in names}

    # stale tables must not outlive a failed run
    for name in names:
        for corner in chosen:
            liberty.tables_path(tables, corner.name, name).unlink(missing_ok=True)
    models = characterise(cells, chosen, work, netlists, areas, jobs=jobs)
    written = []
    for corner in chosen:
        for name in names:
            command = f"sulvo characterise --corner {corner.name} {name}"
            written.append(liberty.write([models[(name, corner.name)]], liberty.tables_path(tables, corner.name, name),
                                         command))
    return written


def libraries(names, corner_names, tables, out):
    """Each corner's library from the cells' own tables, in the order named.

    A cell without tables is left out; the libraries hold the others, and the error names it.
    """
    chosen = corners(names=corner_names)
    written, missing = [], {}
    for corner in chosen:
        library_path = Path(out) / f"{liberty.library_name(corner)}.lib"
        left_out = liberty.assemble_library(names, corner.name, tables, library_path)
        for name in left_out:
            missing.setdefault(name, []).append(str(liberty.tables_path(tables, corner.name, name)))
        if len(left_out) < len(names):
            written.append(library_path)
    if missing:
        cells = "; ".join(f"{name} (no {', '.join(paths)})" for name, paths in missing.items())
        raise CharacteriseError(f"not in the library, for want of tables: {cells}"
                                + ("" if written else "; no library was written"))
    return written
