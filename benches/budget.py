#!/usr/bin/env python3
"""Core-seconds of each part of `make check`, and whether the characterisation budget holds."""

import argparse
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from sulvo import characterise, revision  # noqa: E402

SCALING = ROOT / "tests" / "cases" / "scaling"
SCALING_CASES = ["SCALE14", "SCALE28", "SCALE42", "SCALE56", "PASS18", "PASS20", "PASS20S", "PASS26", "PASS58"]
WORK = ROOT / "build" / "bench"
PYTHON = sys.executable
SULVO = str(Path(PYTHON).parent / "sulvo")

# the architecture's budget on two cores, minutes
CHARACTERISATION_BUDGET = 25
CHECK_BUDGET = 50
CELLS_IN_RELEASE = 10
COMPRESSORS = 2

# cell build targets on two cores: seconds, and width as sites or as a multiple of the lower bound;
# a cell without targets of its own takes the architecture's minute and the scaling cases' ratio
BUILD_SECONDS = {"MAJ3_1": 10, "XX2_1": 30, "PASS58": 240}
BUILD_SITES = {"MAJ3_1": 8}
SCALING_SECONDS = 60
SCALING_RATIO = 1.3
# no case may be wider than the make bench run at f58f97d made it (sites), before the router was compiled
TODAY = {"XX2_1": 14, "MUX2T_1": 11, "SCALE14": 11, "SCALE28": 20, "SCALE42": 34, "SCALE56": 44, "PASS20": 20,
         "PASS20S": 24, "PASS26": 21, "PASS58": 55}
# the static cases may also be no slower and no wider than in the make bench run at b7abf50 (s, sites)
EARLIER = {"SCALE14": (10, 11), "SCALE28": (51, 20), "SCALE42": (184, 34), "SCALE56": (339, 44)}


@dataclass
class Part:
    name: str
    command: str
    wall: float
    core: float


def timed(name, command, env=None, may_fail=False):
    """Run a command to completion; its wall time and the CPU time of it and everything it waited for."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 and may_fail:
        core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return Part(name, " ".join(command), wall, core), None
    if done.returncode != 0:
        raise SystemExit(f"budget: {name} failed ({' '.join(command)}):\n{(done.stdout + done.stderr)[-3000:]}")
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Part(name, " ".join(command), wall, core), done.stdout


def accuracy(cell, corner_name, reference_step=0.25e-12):
    """Largest difference in delay and slew (ps) between our runs and a fixed fine step, at five grid points."""
    import concurrent.futures

    from sulvo import kit_root, library

    kit = kit_root()
    spec = library.cell(cell)
    corner = characterise.corners(names=[corner_name])[0]
    grid = characterise.default_grid(kit, len(spec.inputs))
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    leak = {tuple(values[name] for name in spec.inputs): 0.0 for values in spec.vectors()}
    last = (len(grid.slews) - 1, len(grid.loads) - 1)
    points = [(0, 0), (0, last[1]), (last[0], 0), last, (last[0] // 2, last[1] // 2)]
    pin = spec.inputs[0]

    def job(point, name, **settings):
        settle = 0.5e-9 + 15e-9 * grid.loads[point[1]]
        return characterise.Job(spec, netlist, corner, pin, grid.slews[point[0]], grid.loads[point[1]],
                                WORK / "accuracy" / corner_name / f"{name}_s{point[0]}_l{point[1]}", settle,
                                grid.slews[0] * 1e-9 / 0.6, leak, **settings)

    ours = {point: characterise.simulate(job(point, "ours"), kit) for point in points}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        fine = dict(zip(points, pool.map(
            lambda point: characterise.simulate(job(point, "fine", step=reference_step, options=""), kit), points)))
    worst = 0.0
    for point in points:
        reference = {(arc.side, arc.output, arc.output_rising): arc for arc in fine[point].arcs}
        if len(reference) != len(ours[point].arcs):
            raise SystemExit(f"budget: {len(ours[point].arcs)} arcs against {len(reference)} at {point}")
        for arc in ours[point].arcs:
            other = reference[(arc.side, arc.output, arc.output_rising)]
            worst = max(worst, abs(arc.delay - other.delay) * 1e3, abs(arc.slew - other.slew) * 1e3)
    print(f"accuracy {cell} {pin} {corner_name}: {worst:.3f} ps at most over {len(points)} grid points")


def profile(name, placement=0, level=1, count=8):
    """One routing of a scaling case's placement with every gate spread, as an attempt runs it, under cProfile.

    Prints the wall time without the profiler, then the entries that took the most time of their own.
    """
    import cProfile
    import pstats

    from sulvo import build, library, netlist, routing
    from sulvo.groups import groups
    from sulvo.placement import candidates
    from sulvo.rules import Rules
    from sulvo.template import Template

    spec = library.cell(name, SCALING / "library.toml")
    rules = Rules()
    template = Template(rules)
    cell = netlist.read(SCALING / f"{name}.spice", name, rules, spec.ports)
    columns = candidates(groups(cell, spec.inputs), template.widest_finger("n"), template.widest_finger("p"),
                         rules.grid)[placement]
    ports = [port for port in spec.ports if port not in ("VDD", "VSS")] + ["VDD", "VSS"]
    steps, opened = build.EVERY_GATE[level - 1]
    spread = {index: steps * build._spread_step(template) for index, column in enumerate(columns) if column.kind == "gate"}

    def route():
        try:
            build._route(columns, template, ports, "align", spread, list(spec.outputs), routing.RESTARTS, opened)
            return "routed"
        except routing.RouteError as error:
            return str(error).split(" at ")[0]

    start = time.monotonic()
    ended = route()
    wall = time.monotonic() - start
    profiler = cProfile.Profile()
    profiler.enable()
    route()
    profiler.disable()
    stats = pstats.Stats(profiler)
    total = stats.total_tt
    print(f"profile {name} placement {placement} level {level}: {wall:.1f} s without the profiler, "
          f"{total:.1f} s with it; {ended}")
    rows = sorted(stats.stats.items(), key=lambda item: -item[1][2])[:count]
    for (filename, line, function), (_, calls, own, cumulative, _) in rows:
        where = f"{Path(filename).name}:{line} {function}" if line else function
        print(f"profile | {where} | {calls} | {own:.1f} | {100 * own / total:.0f} % | {cumulative:.1f} |")


@dataclass
class Build:
    name: str
    wall: float
    core: float
    sites: int
    columns: int
    bound: int

    def limits(self):
        """Seconds and sites allowed."""
        sites = BUILD_SITES.get(self.name, math.floor(SCALING_RATIO * self.bound + 1e-9))
        return BUILD_SECONDS.get(self.name, SCALING_SECONDS), sites

    def misses(self):
        seconds, sites = self.limits()
        found = []
        if not self.sites:
            found.append(f"{self.name} did not build in {self.wall:.0f} s")
            return found
        if self.wall > seconds:
            found.append(f"{self.name} took {self.wall:.0f} s, more than {seconds}")
        if self.sites > sites:
            found.append(f"{self.name} is {self.sites} sites wide, more than {sites}")
        if self.name in TODAY and self.sites > TODAY[self.name]:
            found.append(f"{self.name} is {self.sites} sites wide, wider than {TODAY[self.name]} at f58f97d")
        if self.name in EARLIER:
            seconds, sites = EARLIER[self.name]
            # the earlier figures are whole seconds
            if round(self.wall) > seconds:
                found.append(f"{self.name} took {self.wall:.0f} s, slower than {seconds} s at b7abf50")
            if self.sites > sites:
                found.append(f"{self.name} is {self.sites} sites wide, wider than {sites} at b7abf50")
        return found


def lower_bound(netlist_path, name, library_path=None):
    """Gate columns of a static cell, and those columns at the contacted gate pitch in whole sites."""
    from sulvo import library, netlist
    from sulvo.rules import Rules
    from sulvo.template import Template

    rules = Rules()
    template = Template(rules)
    cell = netlist.read(netlist_path, name, rules, library.cell(name, library_path).ports)
    count = {"n": 0, "p": 0}
    for device in cell.devices:
        widest = template.widest_finger(device.kind)
        count[device.kind] += device.m * device.fingers_in(widest)
    columns = max(count.values())
    site = round(template.site_width / rules.grid)
    span = round(columns * rules.contacted_gate_pitch() / rules.grid)
    return columns, -(-span // site)


def lef_sites(path):
    """Width of a LEF macro in sites of the template."""
    from sulvo.rules import Rules
    from sulvo.template import Template

    text = Path(path).read_text()
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;", text, re.M)
    if not found:
        raise SystemExit(f"budget: no SIZE in {path}")
    template = Template(Rules())
    sites = float(found.group(1)) / template.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise SystemExit(f"budget: {path} is {found.group(1)} um wide, not whole sites")
    return round(sites)


def library_cells():
    """Cells of the library file that have a netlist in cells/, in file order."""
    from sulvo import library

    return [name for name, spec in library.load().items()
            if spec.library and (ROOT / "cells" / f"{name}.spice").is_file()]


def build_cells(cores, cells):
    """Build each library cell and each scaling case alone on the cores given, into a folder of the bench."""
    out = WORK / "builds"
    found = []
    for name, folder in [(cell, ROOT / "cells") for cell in cells] + [(case, SCALING) for case in SCALING_CASES]:
        part, printed = timed(f"build {name}", [SULVO, "build", "--jobs", str(cores), "--cells", str(folder),
                                                "--library", str(folder / "library.toml"), "--out", str(out), name],
                              may_fail=True)
        columns, bound = lower_bound(folder / f"{name}.spice", name, folder / "library.toml")
        sites = lef_sites(out / "lef" / f"{name}.lef") if printed is not None else 0
        found.append(Build(name, part.wall, part.core, sites, columns, bound))
        print(f"build {name}: {part.wall:.0f} s, {sites or 'no'} sites", flush=True)
    return found


def build_report(builds):
    lines = [
        "## Cell build",
        "",
        "Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the "
        "contacted gate pitch, rounded up to whole sites.",
        "",
        "| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in builds:
        seconds, sites = item.limits()
        lines.append(f"| {item.name} | {item.wall:.0f} | {item.core:.0f} | {item.sites or 'not built'} | "
                     f"{item.columns} | {item.bound} | {seconds}, {sites} |")
    misses = [miss for item in builds for miss in item.misses()]
    lines += ["", "Every build target is met." if not misses else "Targets missed: " + "; ".join(misses) + ".", ""]
    return lines, misses


def cpus():
    """The CPUs this process may run on, as taskset writes them."""
    return ",".join(str(cpu) for cpu in sorted(os.sched_getaffinity(0)))


def profile_report(printed):
    """The profile section from the lines that --profile prints."""
    heads = [line for line in printed.splitlines() if line.startswith("profile ") and not line.startswith("profile |")]
    rows = [line.removeprefix("profile ") for line in printed.splitlines() if line.startswith("profile |")]
    if len(heads) != 1 or not rows:
        raise SystemExit(f"budget: the profile printed no summary or no entries:\n{printed[-2000:]}")
    return [
        "## Profile",
        "",
        "One routing of PASS58's first placement with every gate spread one step, as an attempt runs it "
        f"(`benches/budget.py --profile PASS58`, one core). {heads[0].removeprefix('profile ')}. "
        "The entries that took the most time of their own under cProfile:",
        "",
        "| entry | calls | own (s) | share of the run | cumulative (s) |",
        "|---|---|---|---|---|",
        *rows,
        "",
    ]


def report(parts, cells, corners, grids, cores, accuracy_lines=(), builds=(), profile_lines=(), driven_lines=()):
    def row(part):
        return f"| {part.name} | {part.wall:.0f} | {part.core:.0f} |"

    def core(name):
        found = [part.core for part in parts if part.name == name]
        if len(found) != 1:
            raise SystemExit(f"budget: {len(found)} runs named {name}, one expected")
        return found[0]

    # the compressors are the cells of more inputs, which take the larger grid
    from sulvo import library

    larger = [cell for cell in cells if len(library.cell(cell).inputs) > characterise.SMALL_INPUTS]
    smaller = [cell for cell in cells if cell not in larger]
    if not larger or not smaller:
        raise SystemExit(f"budget: the projection needs a cell of up to {characterise.SMALL_INPUTS} inputs and "
                         "one of more")
    small = {corner.name: max(core(f"{cell} {corner.name}") for cell in smaller) for corner in corners}
    big = {corner.name: max(core(f"{cell} {corner.name}") for cell in larger) for corner in corners}
    projected = sum((CELLS_IN_RELEASE - COMPRESSORS) * small[name] + COMPRESSORS * big[name] for name in small)
    minutes = projected / 2 / 60
    today = sum(part.wall for part in parts)
    holds = minutes <= CHARACTERISATION_BUDGET
    lines = [
        "# Run-time budget",
        "",
        f"Made by `benches/budget.py` on CPUs {cpus()} (`make bench` runs it on CPUs 0,1) on {datetime.date.today()}, "
        f"at commit {revision()}, with {cores} cores given. Core-seconds are the CPU time of each command and "
        "of every process it waited for.",
        "",
        "| part | wall (s) | core-seconds |",
        "|---|---|---|",
    ]
    lines += [row(part) for part in parts]
    lines += [
        "",
        "The grids span the kit's 7x7 index with both ends kept (Characterisation, section Tables):",
        "",
        "| cells | slews (ns) | loads (pF) |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | {', '.join(f'{value:g}' for value in grid.slews)} | "
              f"{', '.join(f'{value:g}' for value in grid.loads)} |" for label, grid in grids]
    lines += [
        "",
        "## Characterisation of the release",
        "",
        f"The release has {CELLS_IN_RELEASE} cells. The projection counts each of the {COMPRESSORS} compressors "
        f"as the slowest of {', '.join(larger)} and each of the other {CELLS_IN_RELEASE - COMPRESSORS} as the "
        f"slowest of {', '.join(smaller)} at that corner.",
        "",
        "| corner | small cell (core-s) | compressor (core-s) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {small[name]:.0f} | {big[name]:.0f} |" for name in small]
    lines += [
        "",
        f"Projected: {projected:.0f} core-seconds, {minutes:.1f} minutes on two cores, against a budget of "
        f"{CHARACTERISATION_BUDGET} minutes. The budget {'holds' if holds else 'does not hold'}.",
        "",
        f"The parts of today's `make check` above took {today / 60:.1f} minutes of wall time "
        f"together, against {CHECK_BUDGET} for the whole release.",
        "",
    ]
    if builds:
        lines += build_report(builds)[0]
    lines += list(profile_lines)
    if accuracy_lines or driven_lines:
        lines += ["## Time step", ""]
    if accuracy_lines:
        lines += [f"Delays and slews of the first input of {cells[0]} against runs with a 0.25 ps fixed step and "
                  "ngspice's default tolerances, at the four corners and the centre of the grid:",
                  ""]
        lines += [f"- {line}" for line in accuracy_lines]
        lines.append("")
    if driven_lines:
        lines += ["The driven-input bench's delays, output slews and pin slews against the same runs at the ceiling it "
                  "had before, every input under both loadings (`benches/driven.py --accuracy`):",
                  ""]
        lines += [f"- {line}" for line in driven_lines]
        lines.append("")
    return "\n".join(lines), holds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "bench.md")
    parser.add_argument("--cells", nargs="+", help="library cells to build and characterise "
                        "(default: every library cell with a netlist)")
    parser.add_argument("--accuracy", help=argparse.SUPPRESS)
    parser.add_argument("--builds", action="store_true", help="only build and time the cells; print the table")
    parser.add_argument("--profile", help=argparse.SUPPRESS)
    args = parser.parse_args()
    args.cells = args.cells or library_cells()
    if args.builds:
        lines, misses = build_report(build_cells(len(os.sched_getaffinity(0)), args.cells))
        print("\n".join(lines))
        return 1 if misses else 0
    if args.profile:
        profile(args.profile)
        return 0
    if args.accuracy:
        for corner in characterise.corners():
            accuracy(args.accuracy, corner.name)
        return 0

    cores = len(os.sched_getaffinity(0))
    corners = characterise.corners()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    parts = []
    for name, command in [
            ("unit tests", [PYTHON, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"]),
            ("cell build", [SULVO, "build", "--jobs", str(cores)] + args.cells),
            ("sign-off extraction", ["signoff", "extract", "signoff/sulvo.toml"] + args.cells)]:
        part, _ = timed(name, command, env)
        parts.append(part)
        print(f"{part.name}: {part.wall:.0f} s, {part.core:.0f} core-s", flush=True)
    for cell in args.cells:
        for corner in corners:
            part, _ = timed(f"{cell} {corner.name}", [SULVO, "characterise", "--corner", corner.name, "--tables",
                                                      str(WORK / "lib"), "--work", str(WORK / "work"), cell], env)
            parts.append(part)
            print(f"{part.name}: {part.wall:.0f} s, {part.core:.0f} core-s", flush=True)
    for name, command in [
            ("driven-input bench", [PYTHON, str(BENCHES / "driven.py"), "--jobs", str(cores), "--work",
                                    str(WORK / "driven")] + args.cells),
            # the Liberty of tests/cases/between first, then the committed one
            ("between-points bench", ["bash", "-c", f"rm -rf build/between && make between JOBS={cores}"]),
            # both flows from synthesis, the Icarus runs and the report; the cells are built already
            ("block flow", ["bash", "-c", f"rm -rf build/block && make block JOBS={cores}"]),
            ("signoff run", ["signoff", "run", "signoff/sulvo.toml"])]:
        part, _ = timed(name, command, env)
        parts.append(part)
        print(f"{part.name}: {part.wall:.0f} s, {part.core:.0f} core-s", flush=True)
    _, printed = timed("accuracy", [PYTHON, str(Path(__file__).resolve()), "--accuracy", args.cells[0]], env)
    print(printed, end="", flush=True)
    _, driven_printed = timed("driven accuracy", [PYTHON, str(BENCHES / "driven.py"), "--accuracy", "--jobs",
                                                  str(cores), "--work", str(WORK / "driven"), "--out",
                                                  str(WORK / "driven_accuracy.md")] + args.cells, env)
    driven_lines = [line for line in driven_printed.splitlines() if line.startswith("accuracy ")]
    print("\n".join(driven_lines), flush=True)
    builds = build_cells(cores, args.cells)
    _, profiled = timed("profile", [PYTHON, str(Path(__file__).resolve()), "--profile", "PASS58"], env)
    print(profiled, end="", flush=True)

    small = characterise.SMALL_INPUTS
    grids = [(f"up to {small} inputs", characterise.default_grid(inputs=small)),
             (f"more than {small} inputs", characterise.default_grid(inputs=small + 1))]
    text, holds = report(parts, args.cells, corners, grids, cores, printed.splitlines(), builds,
                         profile_report(profiled), driven_lines)
    args.out.write_text(text)
    print(f"wrote {args.out}; the characterisation budget {'holds' if holds else 'does not hold'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
