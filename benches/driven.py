#!/usr/bin/env python3
"""Library cells with kit gates on their pins: delay and slew from the pin against the cell's own Liberty."""

import argparse
import concurrent.futures
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from sulvo import SulvoError, kit_root, liberty, library, spice  # noqa: E402
from sulvo import characterise as chars  # noqa: E402
from sulvo import waveform as wave  # noqa: E402

KIT_CELLS = "libs.ref/sg13g2_stdcell"
KIT_NETLIST = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"
LOADS = (("sg13g2_buf_1", 1), ("sg13g2_inv_1", 4))
REFERENCES = ("sg13g2_xor2_1", "sg13g2_mux2_1")
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "miss:driven_input:"

# the limit: 10 % of the Liberty figure or 5 ps, whichever is larger
SHARE = 0.10
FLOOR = 5e-3                 # ns

RAMP = 20e-12                # ideal ramp into each driver, rail to rail
SETTLE = 2e-9                # after a ramp, before the next edge
# the runs take the characteriser's step control (chars.STEP and chars.OPTIONS); --accuracy holds them
# to runs at the 2 ps ceiling that the bench had before, within 2 ps or 1 %
REFERENCE_STEP = 2e-12
ACCURACY_FLOOR = 2e-3        # ns
ACCURACY_SHARE = 0.01
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class BenchError(SulvoError):
    pass


# the cells under test

@dataclass
class Subject:
    spec: object          # library.CellSpec
    netlist: Path
    liberty: Path         # the Liberty its tables are read from
    reference: bool       # a kit cell, judged against the kit's Liberty


def subckt_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {name}")
    return match.group(1).split()


def instance(name, cell, ports, nets):
    """An instance line whose nets follow the subcircuit's own port order; nets maps ports by name."""
    upper = {port.upper(): net for port, net in nets.items()}
    missing = [port for port in ports if port.upper() not in upper]
    if missing:
        raise BenchError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} {' '.join(upper[port.upper()] for port in ports)} {cell}"


def expression(text):
    """A Liberty function or when, in which * and + may stand for & and |."""
    return library.parse(text.replace("*", "&").replace("+", "|"))


def kit_spec(cell_group):
    """Inputs, outputs and functions of a kit cell, from its Liberty."""
    inputs, outputs, functions, text = [], [], {}, {}
    for pin in cell_group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            if "function" not in pin.attributes:
                raise BenchError(f"{cell_group.name}: output {pin.name} has no function")
            outputs.append(pin.name)
            text[pin.name] = pin.attributes["function"]
            try:
                functions[pin.name] = expression(text[pin.name])
            except library.ExpressionError as error:
                raise BenchError(f"{cell_group.name}: {pin.name}: {error}") from None
    if not inputs or not outputs:
        raise BenchError(f"{cell_group.name}: no input or no output pin in its Liberty")
    return library.CellSpec(cell_group.name, "kit reference", inputs, outputs, functions, text)


def kit_liberty(corner, kit):
    """The kit's Liberty of the same process and supply as a corner."""
    kind = PROCESS_NAMES.get(corner.process)
    if kind is None:
        raise BenchError(f"{corner.name}: the kit has no Liberty of process {corner.process}")
    supply = f"{corner.vdd:.2f}".replace(".", "p")
    folder = Path(kit) / KIT_CELLS / "lib"
    found = sorted(folder.glob(f"sg13g2_stdcell_{kind}_{supply}V_*C.lib"))
    if len(found) != 1:
        raise BenchError(f"{folder}: {len(found)} Liberty files of {kind} at {corner.vdd:g} V, one expected")
    return found[0]


# the units and thresholds that the bench's figures are in
LIBRARY_ATTRIBUTES = {"time_unit": "1ns", "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                      "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                      "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                      "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                      "slew_derate_from_library": 1}
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def check_library(top, names):
    """Fail unless the Liberty is in ns and pF with the kit's thresholds, and every table of the named
    cells is indexed by input slew, then load."""
    for key, wanted in LIBRARY_ATTRIBUTES.items():
        found = top.attributes.get(key)
        if isinstance(wanted, str):
            same = found == wanted
        else:
            try:
                same = float(found) == wanted
            except (TypeError, ValueError):
                same = False
        if not same:
            raise BenchError(f"{top.name}: {key} is {found}, {wanted} expected")
    unit = [item.strip().lower() for item in top.lists.get("capacitive_load_unit", [])]
    if unit not in (["1", "pf"], ["1.0", "pf"]):
        raise BenchError(f"{top.name}: capacitive_load_unit is {unit}, (1, pf) expected")
    templates = {template.name: template for template in top.children("lu_table_template")}
    for name in names:
        for pin in cell_group(top, name).children("pin"):
            for timing in pin.children("timing"):
                for kind in TABLES:
                    for found in timing.children(kind):
                        template = templates.get(found.name)
                        variables = template and (template.attributes.get("variable_1"),
                                                  template.attributes.get("variable_2"))
                        if variables != TABLE_VARIABLES:
                            raise BenchError(f"{name}: {kind} uses template {found.name} with variables "
                                             f"{variables}, {' and '.join(TABLE_VARIABLES)} expected")


def cell_group(top, name):
    found = top.children("cell", name)
    if len(found) != 1:
        raise BenchError(f"{top.name}: {len(found)} cells named {name}, one expected")
    return found[0]


def load_capacitance(kit_top):
    """The pF on each output: the input pins of the kit load cells."""
    total = 0.0
    for name, count in LOADS:
        pin = cell_group(kit_top, name).child("pin", "A")
        try:
            total += count * float(pin.attributes["capacitance"])
        except (KeyError, ValueError):
            raise BenchError(f"{name}: pin A has no readable capacitance") from None
    return total


def nominal(top, key):
    try:
        return float(top.attributes[key])
    except (KeyError, ValueError):
        raise BenchError(f"{top.name}: no readable {key}") from None


# one transient

def deck(subject, corner, temperature, run_plan, kit, lumped=None, step=chars.STEP):
    """The cell with a kit buffer on each input and the kit load on each output, or lumped pF instead."""
    spec = subject.spec
    kit_netlist = Path(kit) / KIT_NETLIST
    driver_ports = subckt_ports(kit_netlist, DRIVER)
    loading = f"{lumped:g} pF on each output" if lumped else "kit gates on each output"
    lines = [f"* {spec.name}: {run_plan.pin} through kit drivers, {loading}, {corner.name}",
             spice.model_line(kit, corner.process),
             f".temp {temperature:g}",
             f".include {kit_netlist}"]
    if Path(subject.netlist).resolve() != kit_netlist.resolve():
        lines.append(f".include {Path(subject.netlist).resolve()}")
    lines += [f"vsupply VDD 0 {corner.vdd:g}",
              "vground VSS 0 0"]
    for name in spec.inputs:
        drive = f"drive_{name.lower()}"
        lines.append(f"{chars.source(name)} {drive} 0 PWL({chars.pwl(run_plan, name, corner.vdd)})")
        lines.append(instance(f"x{drive}", DRIVER, driver_ports, {"A": drive, "X": name, "VDD": "VDD", "VSS": "VSS"}))
    nets = {name: name for name in spec.inputs + spec.outputs}
    nets.update(VDD="VDD", VSS="VSS")
    lines.append(instance("xdut", spec.name, subckt_ports(subject.netlist, spec.name), nets))
    for output in spec.outputs:
        if lumped:
            lines.append(f"cload_{output.lower()} {output} 0 {lumped:g}p")
            continue
        for cell, count in LOADS:
            ports = subckt_ports(kit_netlist, cell)
            for number in range(count):
                load = f"load_{output.lower()}_{cell[7:]}_{number}"
                out_port = next(port for port in ports if port.upper() not in ("A", "VDD", "VSS"))
                lines.append(instance(f"x{load}", cell, ports, {"A": output, out_port: load, "VDD": "VDD", "VSS": "VSS"}))
    saved = " ".join(f"v({name})" for name in spec.inputs + spec.outputs)
    lines += [chars.OPTIONS,
              f".save {saved}",
              ".control",
              f"tran {step:.4g} {run_plan.stop + 4 * step:.9g} 0 {step:.4g}",
              f"write run.raw {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Transition:
    pin: str
    output: str
    pin_rising: bool
    output_rising: bool
    side: dict            # every other input's level
    pin_slew: float       # ns, 20-80 % at the cell's pin
    delay: float          # ns, pin at 50 % to output at 50 %
    slew: float           # ns, 20-80 % at the output


def measure(spec, run_plan, data, vdd):
    """Every output edge that the moving input caused, timed from the cell's own pin."""
    time = chars.vector(data, "time")
    found = []
    for event in run_plan.events:
        expected = spec.outputs_for(event.after)
        for output in spec.outputs:
            final = wave.value_at(time, chars.vector(data, f"v({output})"), event.end)
            target = vdd if expected[output] else 0.0
            if not abs(final - target) <= chars.SETTLED * vdd:
                raise BenchError(f"{output} at {final:.3f} V at {event.end * 1e9:.3f} ns, after {event.pin} "
                                 f"{'rose' if event.rising else 'fell'}; {target:g} V expected")
        if not event.measured or not event.switching:
            continue
        pin = wave.edge(time, chars.vector(data, f"v({event.pin})"), vdd, event.rising, event.start, event.end,
                        cubic=True)
        if pin is None:
            raise BenchError(f"pin {event.pin} does not cross the thresholds after {event.start * 1e9:.3f} ns")
        side = {name: event.after[name] for name in spec.inputs if name != event.pin}
        for output in event.switching:
            edge = wave.edge(time, chars.vector(data, f"v({output})"), vdd, expected[output], event.start, event.end,
                             cubic=True)
            if edge is None:
                raise BenchError(f"{output} does not cross the thresholds after {event.pin} "
                                 f"{'rose' if event.rising else 'fell'} at {event.start * 1e9:.3f} ns")
            found.append(Transition(event.pin, output, event.rising, expected[output], side, pin[1] * 1e9,
                                    (edge[0] - pin[0]) * 1e9, edge[1] * 1e9))
    return found


def simulate(subject, corner, temperature, pin, folder, kit, lumped=None, step=chars.STEP):
    spec = subject.spec
    run_plan = chars.plan(spec, pin, RAMP, SETTLE, RAMP)
    for attempt in range(chars.RERUNS + 1):
        try:
            result = spice.run(deck(subject, corner, temperature, run_plan, kit, lumped, step), folder, kit,
                               raw="run.raw")
            break
        except spice.SpiceError as error:
            # the characteriser's remedy for a stall on a breakpoint a whole number of steps away
            if "Timestep too small" not in str(error) or attempt == chars.RERUNS:
                raise
            step *= chars.STEP_NUDGE
    try:
        return measure(spec, run_plan, spice.read_raw(result.raw), corner.vdd)
    except SulvoError as error:
        raise BenchError(f"{folder}: {error}") from None
    finally:
        result.raw.unlink(missing_ok=True)


# against the Liberty

@dataclass
class Reading:
    """One Liberty arc and output edge against the side states it covers: the delay of the state whose
    delay ratio is greatest, and the slew of the state whose slew ratio is greatest.

    The delay is taken with the kit gates on the output and the slew with the lumped load, each read
    from the tables at the pin slew of its own run.
    """
    cell: str
    pin: str
    output: str
    rising: bool
    when: str
    pin_slew: float
    delay: float
    table_delay: float
    slew_pin_slew: float
    slew: float
    table_slew: float
    gate_slew: float = math.nan       # under the kit gates, reported only

    @property
    def delay_ratio(self):
        return self.delay / self.table_delay

    @property
    def slew_ratio(self):
        return self.slew / self.table_slew

    @property
    def excess(self):
        """The larger error as a share of what the limit allows; above 1 is past it, and so is a reading
        that is not a number."""
        value = max(abs(self.delay - self.table_delay) / allowed(self.table_delay),
                    abs(self.slew - self.table_slew) / allowed(self.table_slew))
        return value if math.isfinite(value) else math.inf

    @property
    def name(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.pin} to {self.output} {'rise' if self.rising else 'fall'}{condition}"


def allowed(table_value):
    return max(SHARE * abs(table_value), FLOOR)


def applies(timing, transition):
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate", "non_unate"):
        raise BenchError(f"timing_sense {sense} is not read")
    if timing.attributes.get("timing_type", "combinational") != "combinational":
        raise BenchError(f"timing_type {timing.attributes['timing_type']} is not read")
    same = transition.pin_rising == transition.output_rising
    if sense == "positive_unate" and not same or sense == "negative_unate" and same:
        return False
    when = timing.attributes.get("when")
    if not when:
        return True
    try:
        return expression(when).evaluate(transition.side)
    except library.ExpressionError as error:
        raise BenchError(f"when '{when}': {error}") from None


def key(transition):
    return (transition.pin, transition.output, transition.pin_rising, tuple(sorted(transition.side.items())))


def table(cell, timing, kind, related, output, pin_slew, load):
    try:
        value = liberty.interpolate(timing, kind, pin_slew, load)
    except liberty.LibertyError as error:
        raise BenchError(f"{cell.name}: {related} to {output}: {error}") from None
    if not value > 0:
        raise BenchError(f"{cell.name}: {related} to {output} {kind} is {value}, not positive")
    return value


def compare(cell, gated, lumped, load):
    """Readings of every timing arc and output edge of a Liberty cell group, and the arcs left out.

    gated and lumped are the transitions of the two loadings. A default arc (no when) is left out
    where arcs with a when cover the same pin and output, since those are the ones that describe each
    state. An arc that covers no transition, or a transition that no arc covers, fails.
    """
    partner = {key(transition): transition for transition in lumped}
    if len(partner) != len(lumped) or {key(transition) for transition in gated} != set(partner):
        raise BenchError(f"{cell.name}: the two loadings did not make the same transitions")
    readings, skipped, covered = [], [], set()
    for pin_group in cell.children("pin"):
        timings = pin_group.children("timing")
        conditional = {timing.attributes.get("related_pin") for timing in timings if timing.attributes.get("when")}
        for timing in timings:
            related = timing.attributes.get("related_pin")
            if related is None:
                raise BenchError(f"{cell.name}: a timing group of {pin_group.name} has no related_pin")
            if not timing.attributes.get("when") and related in conditional:
                skipped.append(f"{related} to {pin_group.name}, {timing.attributes.get('timing_sense')} without when")
                continue
            for rising, delay_kind, slew_kind in ((True, "cell_rise", "rise_transition"),
                                                  (False, "cell_fall", "fall_transition")):
                if not timing.children(delay_kind):
                    continue
                mine = [(number, transition) for number, transition in enumerate(gated)
                        if transition.pin == related and transition.output == pin_group.name
                        and transition.output_rising == rising and applies(timing, transition)]
                if not mine:
                    raise BenchError(f"{cell.name}: no transition of the bench for {related} to {pin_group.name} "
                                     f"{delay_kind} when '{timing.attributes.get('when', '')}'")
                delays, slews = [], []
                for number, transition in mine:
                    covered.add(number)
                    other = partner[key(transition)]
                    delays.append((transition, table(cell, timing, delay_kind, related, pin_group.name,
                                                     transition.pin_slew, load)))
                    slews.append((other, table(cell, timing, slew_kind, related, pin_group.name, other.pin_slew, load),
                                  transition.slew))
                delayed, table_delay = max(delays, key=lambda pair: pair[0].delay / pair[1])
                slewed, table_slew, gate_slew = max(slews, key=lambda triple: triple[0].slew / triple[1])
                readings.append(Reading(cell.name, related, pin_group.name, rising, timing.attributes.get("when", ""),
                                        delayed.pin_slew, delayed.delay, table_delay,
                                        slewed.pin_slew, slewed.slew, table_slew, gate_slew))
    left = [transition for number, transition in enumerate(gated) if number not in covered]
    if left:
        first = left[0]
        raise BenchError(f"{cell.name}: no Liberty arc covers {first.pin} to {first.output} "
                         f"{'rise' if first.output_rising else 'fall'} with {first.side}")
    return readings, skipped


def worst(readings):
    if not readings:
        raise BenchError("no reading to take the worst of")
    return max(readings, key=lambda reading: reading.excess)


# the whole bench

def listed_misses(path=PENDING, key=MISS_KEY):
    """Cells whose miss of a bench is a row of signoff/pending, under key and the cell's name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return {line.split()[0][len(key):] for line in text.splitlines() if line.startswith(key)}


def subjects(names, corner, kit, libraries, extracted):
    """Our cells against our Liberty, then the kit's references against the kit's."""
    found = []
    for spec in chars.library_cells(names):
        netlist = extracted / f"{spec.name}.spice"
        if not netlist.is_file():
            raise BenchError(f"no extraction {netlist}; run `make extract` first")
        found.append(Subject(spec, netlist, libraries[corner.name], False))
    kit_top = liberty.read(kit_liberty(corner, kit))
    for name in REFERENCES:
        found.append(Subject(kit_spec(cell_group(kit_top, name)), Path(kit) / KIT_NETLIST,
                             kit_liberty(corner, kit), True))
    return found


def say_done(runs, began, log=None, bench="driven"):
    """A line as the last run of each subject at a corner ends; runs maps (cell, corner, ...) to a future."""
    left = {}
    for key in runs:
        left[key[:2]] = left.get(key[:2], 0) + 1
    total = dict(left)
    owner = {future: key for key, future in runs.items()}
    for future in concurrent.futures.as_completed(owner):
        group = owner[future][:2]
        left[group] -= 1
        if not left[group]:
            print(f"{bench}: {group[0]} {group[1]}: {total[group]} runs done, {time.monotonic() - began:.0f} s "
                  "from the start", file=log or sys.stderr, flush=True)


def run(names, corner_names, work, jobs=None, kit=None, folder=None, extracted=None):
    """{(cell, corner): (subject, load, readings, arcs left out)} of every subject at every corner.

    folder holds our Liberty (default lib/) and extracted our netlists (default build/extracted/).
    Each input of each subject is run twice, with the kit gates and with the lumped load on every output.
    """
    kit = Path(kit or kit_root())
    folder = Path(folder or ROOT / "lib")
    extracted = Path(extracted or ROOT / "build" / "extracted")
    chosen = chars.corners(names=corner_names)
    libraries = {corner.name: folder / f"{liberty.library_name(corner)}.lib" for corner in chosen}
    for path in libraries.values():
        check_library(liberty.read(path), names)
    plans = []
    for corner in chosen:
        kit_top = liberty.read(kit_liberty(corner, kit))
        load = load_capacitance(kit_top)
        for subject in subjects(names, corner, kit, libraries, extracted):
            temperature = nominal(kit_top, "nom_temperature") if subject.reference else corner.temp
            plans.append((subject, corner, temperature, load))

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=chars.workers(jobs))
    try:
        runs = {}
        began = time.monotonic()
        for subject, corner, temperature, load in plans:
            for pin in subject.spec.inputs:
                for loading, lumped in (("gates", None), ("lumped", load)):
                    runs[(subject.spec.name, corner.name, pin, loading)] = pool.submit(
                        simulate, subject, corner, temperature, pin,
                        Path(work) / corner.name / subject.spec.name / f"{pin}_{loading}", kit, lumped)
        say_done(runs, began)
        transitions = {key: future.result() for key, future in runs.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    results = {}
    for subject, corner, _, load in plans:
        name = subject.spec.name
        found = {loading: [transition for pin in subject.spec.inputs
                           for transition in transitions[(name, corner.name, pin, loading)]]
                 for loading in ("gates", "lumped")}
        top = liberty.read(subject.liberty)
        check_library(top, [name])
        cell = cell_group(top, name)
        results[(name, corner.name)] = (subject, load, *compare(cell, found["gates"], found["lumped"], load))
    return results


def report(results):
    lines = ["| cell | corner | arc | pin slew (ps) | delay, bench / Liberty (ps) | ratio | "
             "output slew, bench / Liberty (ps) | ratio | slew ratio under the gates | share of the limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (name, corner), (_, load, readings, _) in results.items():
        for reading in readings:
            lines.append(f"| {name} | {corner} | {reading.name} | {reading.pin_slew * 1e3:.1f} | "
                         f"{reading.delay * 1e3:.1f} / {reading.table_delay * 1e3:.1f} | {reading.delay_ratio:.3f} | "
                         f"{reading.slew * 1e3:.1f} / {reading.table_slew * 1e3:.1f} | {reading.slew_ratio:.3f} | "
                         f"{reading.gate_slew / reading.table_slew:.3f} | {reading.excess:.2f} |")
    lines += ["", "| cell | corner | load (pF) | worst arc | delay ratio | slew ratio | share of the limit |",
              "|---|---|---|---|---|---|---|"]
    for (name, corner), (_, load, readings, _) in results.items():
        reading = worst(readings)
        lines.append(f"| {name} | {corner} | {load:.5f} | {reading.name} | {reading.delay_ratio:.3f} | "
                     f"{reading.slew_ratio:.3f} | {reading.excess:.2f} |")
    skipped = [f"{name} {corner}: {arc}" for (name, corner), (*_, arcs) in results.items() for arc in arcs]
    if skipped:
        lines += ["", "Default arcs not compared, since arcs with a when cover every state of theirs:", ""]
        lines += [f"- {arc}" for arc in skipped]
    return "\n".join(lines) + "\n"


def verdict(results, listed):
    """Failures: a kit reference or an unlisted cell past the limit, or a listed cell that now meets it."""
    failures = []
    past = {}
    for (name, corner), (subject, _, readings, _) in results.items():
        reading = worst(readings)
        if not reading.excess <= 1:
            past.setdefault(name, []).append(f"{corner} {reading.name}: delay ratio {reading.delay_ratio:.3f}, "
                                             f"slew ratio {reading.slew_ratio:.3f}")
            if subject.reference or name not in listed:
                failures.append(f"{name} {corner}: {reading.name} is past the limit (delay ratio "
                                f"{reading.delay_ratio:.3f}, slew ratio {reading.slew_ratio:.3f})")
    cells = {name for name, _ in results}
    for name in sorted(listed & cells - set(past)):
        failures.append(f"{name} meets the limit at every corner run, so its row {MISS_KEY}{name} must go")
    return failures


def times(names, corner_names, work, jobs=None, kit=None, extracted=None):
    """The bench's own delays of our cells with kit gates on the outputs, no Liberty read: the slowest side
    state of each output edge, as lines of text. For comparing netlists, such as the sizing's copies."""
    kit = Path(kit or kit_root())
    extracted = Path(extracted or ROOT / "build" / "extracted")
    chosen = chars.corners(names=corner_names)
    lines = []
    for corner in chosen:
        for spec in chars.library_cells(names):
            subject = Subject(spec, extracted / f"{spec.name}.spice", None, False)
            if not subject.netlist.is_file():
                raise BenchError(f"no netlist {subject.netlist}")
            slowest = {}
            for pin in spec.inputs:
                folder = Path(work) / "times" / corner.name / spec.name / pin
                for transition in simulate(subject, corner, corner.temp, pin, folder, kit):
                    edge = (transition.output, "rise" if transition.output_rising else "fall")
                    slowest[edge] = max(slowest.get(edge, 0.0), transition.delay)
            lines.append(f"{spec.name} {corner.name}: " + ", ".join(
                f"{output} {edge} {delay * 1e3:.0f} ps" for (output, edge), delay in sorted(slowest.items())))
    return lines


# the step control against the 2 ps ceiling

# the figures of each loading that the bench judges or reports
FIGURES = {"gates": ("delay", "slew", "pin_slew"), "lumped": ("slew", "pin_slew")}


@dataclass
class Difference:
    """One figure of one transition at the bench's step against the same at REFERENCE_STEP."""
    cell: str
    corner: str
    loading: str
    figure: str           # delay, slew or pin_slew
    transition: Transition        # of the reference run
    reference: float      # ns
    value: float          # ns

    @property
    def rising(self):
        """The edge the figure is of: the pin's for the pin slew, the output's otherwise."""
        return self.transition.pin_rising if self.figure == "pin_slew" else self.transition.output_rising

    @property
    def kind(self):
        return (self.loading, self.figure, self.rising)

    @property
    def difference(self):
        return self.value - self.reference

    @property
    def excess(self):
        """The difference as a share of what the accuracy limit allows; a figure that is not a number is past it."""
        value = abs(self.difference) / max(ACCURACY_SHARE * abs(self.reference), ACCURACY_FLOOR)
        return value if math.isfinite(value) else math.inf


def differences(cell, corner, loading, ours, reference):
    """Every figure of a loading's transitions against the reference run's; both runs must make the same ones."""
    mine = {key(transition): transition for transition in ours}
    theirs = {key(transition): transition for transition in reference}
    if not theirs or len(mine) != len(ours) or len(theirs) != len(reference) or set(mine) != set(theirs):
        raise BenchError(f"{cell} {corner} {loading}: the two steps did not make the same transitions")
    found = []
    for name, transition in theirs.items():
        other = mine[name]
        for figure in FIGURES[loading]:
            found.append(Difference(cell, corner, loading, figure, transition, getattr(transition, figure),
                                    getattr(other, figure)))
    return found


def kinds():
    return [(loading, figure, rising) for loading, figures in FIGURES.items() for figure in figures
            for rising in (True, False)]


def worst_of_kinds(found):
    """{(cell, corner): [the difference of greatest excess of each kind]}; a cell without every kind fails."""
    grouped = {}
    for item in found:
        grouped.setdefault((item.cell, item.corner), {}).setdefault(item.kind, []).append(item)
    if not grouped:
        raise BenchError("no figure to compare")
    result = {}
    for (cell, corner), by_kind in grouped.items():
        missing = [kind for kind in kinds() if kind not in by_kind]
        if missing:
            loading, figure, rising = missing[0]
            raise BenchError(f"{cell} {corner}: no {'rising' if rising else 'falling'} {figure.replace('_', ' ')} "
                             f"under the {loading} to compare")
        result[(cell, corner)] = [max(by_kind[kind], key=lambda item: item.excess) for kind in kinds()]
    return result


def accuracy(names, corner_names, work, jobs=None, kit=None, folder=None, extracted=None):
    """Every figure of every subject at the bench's step and at REFERENCE_STEP, each input under both loadings."""
    kit = Path(kit or kit_root())
    folder = Path(folder or ROOT / "lib")
    extracted = Path(extracted or ROOT / "build" / "extracted")
    chosen = chars.corners(names=corner_names)
    libraries = {corner.name: folder / f"{liberty.library_name(corner)}.lib" for corner in chosen}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=chars.workers(jobs))
    try:
        runs = {}
        began = time.monotonic()
        for corner in chosen:
            kit_top = liberty.read(kit_liberty(corner, kit))
            load = load_capacitance(kit_top)
            for subject in subjects(names, corner, kit, libraries, extracted):
                temperature = nominal(kit_top, "nom_temperature") if subject.reference else corner.temp
                for pin in subject.spec.inputs:
                    for loading, lumped in (("gates", None), ("lumped", load)):
                        for label, step in (("reference", REFERENCE_STEP), ("bench", chars.STEP)):
                            runs[(subject.spec.name, corner.name, pin, loading, label)] = pool.submit(
                                simulate, subject, corner, temperature, pin,
                                Path(work) / "accuracy" / corner.name / subject.spec.name / f"{pin}_{loading}_{label}",
                                kit, lumped, step)
        say_done(runs, began)
        transitions = {name: future.result() for name, future in runs.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    found = []
    for (cell, corner, pin, loading, label), reference in transitions.items():
        if label == "reference":
            found += differences(cell, corner, loading, transitions[(cell, corner, pin, loading, "bench")],
                                 reference)
    return found


def accuracy_report(found):
    """A table of the worst difference of each kind, a line of each cell and corner, and the failures."""
    worst_kinds = worst_of_kinds(found)
    lines = [f"Figures at the bench's step ({chars.STEP * 1e12:g} ps ceiling, `{chars.OPTIONS}`) against the same runs "
             f"at a {REFERENCE_STEP * 1e12:g} ps ceiling. The limit is {ACCURACY_FLOOR * 1e3:g} ps or "
             f"{ACCURACY_SHARE:.0%} of the figure, whichever is larger.",
             "",
             "| cell | corner | loading | figure | edge | worst transition | at the ceiling of "
             f"{REFERENCE_STEP * 1e12:g} ps (ps) | at the bench's step (ps) | difference (ps) | share of the limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    summary, failures = [], []
    for (cell, corner), items in worst_kinds.items():
        for item in items:
            transition = item.transition
            where = " ".join([transition.pin, "rise" if transition.pin_rising else "fall", "to", transition.output]
                             + [f"{name}={int(level)}" for name, level in sorted(transition.side.items())])
            lines.append(f"| {cell} | {corner} | {item.loading} | {item.figure.replace('_', ' ')} | "
                         f"{'rise' if item.rising else 'fall'} | {where} | {item.reference * 1e3:.2f} | "
                         f"{item.value * 1e3:.2f} | {item.difference * 1e3:+.2f} | {item.excess:.2f} |")
        count = sum(1 for item in found if (item.cell, item.corner) == (cell, corner))
        largest = max(items, key=lambda item: abs(item.difference) if math.isfinite(item.difference) else math.inf)
        summary.append(f"accuracy {cell} {corner}: {abs(largest.difference) * 1e3:.3f} ps at most over {count} "
                       f"figures against a {REFERENCE_STEP * 1e12:g} ps ceiling, "
                       f"{max(item.excess for item in items):.2f} of the limit at most")
    for item in found:
        if not item.excess <= 1:
            transition = item.transition
            failures.append(f"{item.cell} {item.corner}: {item.figure.replace('_', ' ')} under the {item.loading} of "
                            f"{transition.pin} to {transition.output} with {transition.side} is "
                            f"{item.value * 1e3:.2f} ps against {item.reference * 1e3:.2f} ps, past the limit")
    return "\n".join(lines + [""] + summary) + "\n", failures


def arguments(description, bench):
    """The options that the benches share: cells, corners, jobs, run folder, report, Liberty and extractions."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the sign-off limits (default: every one)")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / bench)
    parser.add_argument("--out", type=Path, help="also write the report here")
    parser.add_argument("--lib", type=Path, help="the folder of our Liberty (default: lib)")
    parser.add_argument("--extracted", type=Path, help="the folder of our extractions (default: build/extracted)")
    return parser


def main(argv=None):
    parser = arguments(__doc__, "driven")
    parser.add_argument("--times", action="store_true",
                        help="print only the slowest delay of each output edge under the kit gates, no Liberty read")
    parser.add_argument("--accuracy", action="store_true",
                        help=f"compare every figure with runs at a {REFERENCE_STEP * 1e12:g} ps ceiling instead of "
                        "the Liberty (report in build/driven/accuracy.md unless --out)")
    args = parser.parse_args(argv)
    if args.accuracy:
        try:
            text, failures = accuracy_report(accuracy(args.cells, args.corner, args.work, args.jobs,
                                                      folder=args.lib, extracted=args.extracted))
        except SulvoError as error:
            print(f"driven: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        out = args.out or ROOT / "build" / "driven" / "accuracy.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        for failure in failures:
            print(f"driven: {failure}", file=sys.stderr)
        print("driven: accuracy FAIL" if failures else "driven: accuracy PASS")
        return 1 if failures else 0
    if args.times:
        try:
            print("\n".join(times(args.cells, args.corner, args.work, args.jobs, extracted=args.extracted)))
        except SulvoError as error:
            print(f"driven: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        results = run(args.cells, args.corner, args.work, args.jobs, folder=args.lib, extracted=args.extracted)
        failures = verdict(results, listed_misses())
    except SulvoError as error:
        print(f"driven: {error}", file=sys.stderr)
        return 1
    return finish("driven", report(results), failures, args.out)


def finish(bench, text, failures, out=None):
    """Print the report, write it to out too, name each failure, and give the exit code."""
    print(text, end="")
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    for failure in failures:
        print(f"{bench}: {failure}", file=sys.stderr)
    print(f"{bench}: FAIL" if failures else f"{bench}: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
