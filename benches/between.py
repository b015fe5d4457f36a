#!/usr/bin/env python3
"""Liberty tables read between their grid points, against the characteriser's own runs at those points."""

import collections
import concurrent.futures
import math
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

from sulvo import SulvoError, kit_root, liberty  # noqa: E402
from sulvo import characterise as chars  # noqa: E402
import driven  # noqa: E402

PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "miss:between:"

# the limit: 5 % of the simulated figure or 2 ps, whichever is larger
SHARE = 0.05
FLOOR = 2e-3                 # ns

# --dense reads the tables at every point of this grid that is not a point of theirs: the kit's 7x7 index
# with three slews and three loads more at its low end
DENSE_SLEWS = (0.0186, 0.035, 0.0569, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
DENSE_LOADS = (0.001, 0.0025, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

FIGURES = (("delay", True, "cell_rise"), ("delay", False, "cell_fall"),
           ("slew", True, "rise_transition"), ("slew", False, "fall_transition"))


class BenchError(SulvoError):
    pass


# where the tables are read

@dataclass(frozen=True)
class Probe:
    name: str             # "first", "inner", or a point of the dense grid
    slew: float           # ns
    load: float           # pF


def middle(index, cell):
    return math.sqrt(index[cell] * index[cell + 1])


def probes(slews, loads):
    """The geometric middle of the first cell of a grid and of the cell nearest its middle."""
    if len(slews) < 2 or len(loads) < 2:
        raise BenchError(f"a {len(slews)}x{len(loads)} grid has no cell to read between its points")
    if any(value <= 0 for value in slews + loads):
        raise BenchError("a grid's index holds a value that is not positive")
    found = [Probe("first", middle(slews, 0), middle(loads, 0))]
    row, column = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    if row or column:
        found.append(Probe("inner", middle(slews, row), middle(loads, column)))
    return found


def dense_probes(slews, loads):
    """Every point of the dense grid that is not a point of the cell's own grid."""
    return [Probe(f"dense {slew:g} ns {load:g} pF", slew, load) for slew in DENSE_SLEWS for load in DENSE_LOADS
            if not (slew in slews and load in loads)]


def grid_of(cell):
    """The index of a cell's timing tables, which must all share one."""
    found = set()
    for pin_group in cell.children("pin"):
        for timing in pin_group.children("timing"):
            for _, _, kind in FIGURES:
                for group in timing.children(kind):
                    slews, = group.numbers("index_1")
                    loads, = group.numbers("index_2")
                    found.add((tuple(slews), tuple(loads)))
    if len(found) != 1:
        raise BenchError(f"{cell.name}: {len(found)} table grids, one expected")
    return found.pop()


# against the Liberty

@dataclass
class Reading:
    """One table of one Liberty arc at a probe: the slowest of the side states it covers, simulated, against
    the table read there."""
    cell: str
    corner: str
    probe: Probe
    arc: str              # e.g. "X1 to COUT rise when ..."
    figure: str           # delay or slew
    simulated: float      # ns
    table: float          # ns

    @property
    def excess(self):
        """The error as a share of what the limit allows; above 1 is past it, and so is a reading that is
        not a number."""
        value = abs(self.table - self.simulated) / allowed(self.simulated)
        return value if math.isfinite(value) else math.inf


def allowed(simulated):
    return max(SHARE * abs(simulated), FLOOR)


class Edge:
    """A measured arc in the form that driven.applies reads."""

    def __init__(self, arc):
        self.arc = arc
        self.pin_rising = arc.pin_rising
        self.output_rising = arc.output_rising
        self.side = dict(arc.side)


def compare(cell, corner, probe, pin, arcs):
    """Readings of every timing table of the cell's arcs from pin at one probe; arcs are the characteriser's
    measured arcs of that input there.

    A default arc (no when) is left out where arcs with a when cover the same pin and output. An arc that
    covers no measured edge, or a measured edge that no arc covers, fails.
    """
    edges = [Edge(arc) for arc in arcs]
    readings, covered = [], set()
    for pin_group in cell.children("pin"):
        timings = [timing for timing in pin_group.children("timing") if timing.attributes.get("related_pin") == pin]
        conditional = any(timing.attributes.get("when") for timing in timings)
        for timing in timings:
            when = timing.attributes.get("when", "")
            if not when and conditional:
                continue
            for figure, rising, kind in FIGURES:
                if not timing.children(kind):
                    continue
                mine = [number for number, edge in enumerate(edges)
                        if edge.arc.output == pin_group.name and edge.output_rising == rising
                        and driven.applies(timing, edge)]
                if not mine:
                    raise BenchError(f"{cell.name} {corner}: no measured edge for {pin} to {pin_group.name} "
                                     f"{kind} when '{when}'")
                covered.update(mine)
                simulated = max(getattr(edges[number].arc, figure) for number in mine)
                try:
                    table = liberty.interpolate(timing, kind, probe.slew, probe.load)
                except liberty.LibertyError as error:
                    raise BenchError(f"{cell.name} {corner}: {pin} to {pin_group.name}: {error}") from None
                condition = f" when {when}" if when else ""
                name = f"{pin} to {pin_group.name} {'rise' if rising else 'fall'}{condition}"
                readings.append(Reading(cell.name, corner, probe, name, figure, simulated, table))
    left = [edge for number, edge in enumerate(edges) if number not in covered]
    if left:
        first = left[0].arc
        raise BenchError(f"{cell.name} {corner}: no Liberty arc covers {pin} to {first.output} "
                         f"{'rise' if first.output_rising else 'fall'} with {dict(first.side)}")
    return readings


def worst(readings):
    if not readings:
        raise BenchError("no reading to take the worst of")
    return max(readings, key=lambda reading: reading.excess)


# the runs

def settle_guess(load, loads):
    """The characteriser's first guesses, 0.3 ns at the smallest load and 3 ns at the largest, in a line
    between; a run that outlasts it is repeated with twice the time."""
    share = (load - loads[0]) / (loads[-1] - loads[0])
    return chars.interpolate(*chars.SETTLE_GUESS, share)


def run(names, corner_names, work, jobs=None, kit=None, folder=None, extracted=None, pins=None, probe_names=None,
        dense=False):
    """{(cell, corner): readings} of every named cell at every corner, from the Liberty in folder (default
    lib/) and the extractions in extracted (default build/extracted/). pins and probe_names limit the inputs
    and the probes run; dense reads at every point of the dense grid instead."""
    kit = Path(kit or kit_root())
    folder = Path(folder or ROOT / "lib")
    extracted = Path(extracted or ROOT / "build" / "extracted")
    chosen = chars.corners(names=corner_names)
    cells = chars.library_cells(names)
    plans = []
    for corner in chosen:
        top = liberty.read(folder / f"{liberty.library_name(corner)}.lib")
        driven.check_library(top, names)
        for spec in cells:
            netlist = extracted / f"{spec.name}.spice"
            if not netlist.is_file():
                raise BenchError(f"no extraction {netlist}; run `make extract` first")
            cell = driven.cell_group(top, spec.name)
            slews, loads = grid_of(cell)
            for pin in spec.inputs:
                if pins is None or pin in pins:
                    plans.append((spec, corner, cell, netlist, pin, slews, loads))
    if not plans:
        raise BenchError("no input to run")

    def chosen_probes(slews, loads):
        if dense:
            return dense_probes(slews, loads)
        return [probe for probe in probes(slews, loads) if probe_names is None or probe.name in probe_names]

    # energy is not compared, so the leakage that the characteriser takes out of it is left at zero
    no_leakage = collections.defaultdict(float)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=chars.workers(jobs))
    try:
        runs = {}
        began = time.monotonic()
        for spec, corner, cell, netlist, pin, slews, loads in plans:
            for probe in chosen_probes(slews, loads):
                job = chars.Job(spec, netlist, corner, pin, probe.slew, probe.load,
                                Path(work) / corner.name / spec.name / f"{pin}_{probe.name.replace(' ', '_')}",
                                settle_guess(probe.load, loads), slews[0] * 1e-9 / (chars.HIGH - chars.LOW),
                                no_leakage)
                runs[(spec.name, corner.name, pin, probe)] = pool.submit(chars.simulate, job, kit)
        driven.say_done(runs, began, bench="between")
        measured = {key: future.result() for key, future in runs.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    results = {}
    for spec, corner, cell, _, pin, slews, loads in plans:
        for probe in chosen_probes(slews, loads):
            arcs = measured[(spec.name, corner.name, pin, probe)].arcs
            results.setdefault((spec.name, corner.name), []).extend(compare(cell, corner.name, probe, pin, arcs))
    return results


# what is past the limit

def listed_misses(path=PENDING):
    """Cells whose miss between grid points is a row of signoff/pending."""
    return driven.listed_misses(path, MISS_KEY)


def verdict(results, listed):
    """Failures: an unlisted cell past the limit, or a listed cell that meets it at every corner run."""
    failures, past = [], set()
    for (name, corner), readings in results.items():
        reading = worst(readings)
        if not reading.excess <= 1:
            past.add(name)
            if name not in listed:
                failures.append(f"{name} {corner}: {describe(reading)} is past the limit")
    for name in sorted(listed & {name for name, _ in results} - past):
        failures.append(f"{name} meets the limit at every corner run, so its row {MISS_KEY}{name} must go")
    return failures


def describe(reading):
    return (f"{reading.arc} {reading.figure} at the {reading.probe.name} probe ({reading.probe.slew:.4g} ns, "
            f"{reading.probe.load * 1e3:.3g} fF): {reading.simulated * 1e3:.1f} ps simulated against "
            f"{reading.table * 1e3:.1f} ps in the table")


def expected_past(path):
    """The readings that a known bad Liberty must give past the limit: (cell, corner, probe, arc, figure)."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    found = []
    for entry in data.get("past", []):
        try:
            item = tuple(str(entry[key]) for key in ("cell", "corner", "probe", "arc", "figure"))
        except KeyError:
            raise BenchError(f"{path}: a [[past]] needs cell, corner, probe, arc and figure") from None
        if item[4] not in ("delay", "slew") or item[2] not in ("first", "inner"):
            raise BenchError(f"{path}: {item}: the probe is first or inner and the figure delay or slew")
        found.append(item)
    if not found:
        raise BenchError(f"{path}: no [[past]] entry")
    return found


def missed(results, expected):
    """Failures: a reading that should be past the limit and is not, or that the bench did not make."""
    index = {(reading.cell, reading.corner, reading.probe.name, reading.arc, reading.figure): reading
             for readings in results.values() for reading in readings}
    failures = []
    for item in expected:
        reading = index.get(item)
        if reading is None:
            failures.append(f"{' '.join(item)}: no such reading")
        elif reading.excess <= 1:
            failures.append(f"{item[0]} {item[1]}: {describe(reading)}, within the limit, but it was to be past it")
    return failures


def report(results, dense=False):
    """The worst table at each probe, or with dense at the worst probe of each cell and corner."""
    lines = ["| cell | corner | probe | slew (ns) | load (pF) | worst table | simulated / Liberty (ps) | "
             "share of the limit |",
             "|---|---|---|---|---|---|---|---|"]
    for (name, corner), readings in results.items():
        found = {reading.probe for reading in readings}
        groups = [readings] if dense else [[reading for reading in readings if reading.probe == probe]
                                           for probe in sorted(found, key=lambda probe: probe.name)]
        for group in groups:
            reading = worst(group)
            probe = reading.probe
            lines.append(f"| {name} | {corner} | {probe.name} | {probe.slew:.4g} | {probe.load:.4g} | "
                         f"{reading.arc} {reading.figure} | {reading.simulated * 1e3:.1f} / "
                         f"{reading.table * 1e3:.1f} | {reading.excess:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = driven.arguments(__doc__, "between")
    parser.add_argument("--pin", action="append", help="run only these inputs (default: every one)")
    parser.add_argument("--probe", action="append", choices=("first", "inner"),
                        help="read only at these probes (default: both)")
    parser.add_argument("--dense", action="store_true",
                        help="read at every point of a 9x10 grid that is not a grid point, and report the worst "
                        "of each cell and corner")
    parser.add_argument("--past", type=Path,
                        help="a list of readings that must be past the limit, for a Liberty known to be wrong; "
                        "the bench then passes only when every one is")
    args = parser.parse_args(argv)
    try:
        expected = expected_past(args.past) if args.past else None
        results = run(args.cells, args.corner, args.work, args.jobs, folder=args.lib, extracted=args.extracted,
                      pins=args.pin, probe_names=args.probe, dense=args.dense)
        failures = missed(results, expected) if expected else verdict(results, listed_misses())
    except SulvoError as error:
        print(f"between: {error}", file=sys.stderr)
        return 1
    return driven.finish("between", report(results, args.dense), failures, args.out)


if __name__ == "__main__":
    sys.exit(main())
