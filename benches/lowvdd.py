#!/usr/bin/env python3
"""Lowest supply at which a cell is functional at 10 MHz, per corner and temperature."""

import argparse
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
from sulvo.library import cell as library_cell  # noqa: E402
from sulvo.netlist import read  # noqa: E402
from sulvo.spice import environment, spiceinit  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 125]
PERIOD_NS = 100
RAMP_NS = 0.1
SAMPLE_NS = 0.5
SETTLE = 0.1

# supplies in mV
TOP, FLOOR, COARSE, FINE = 1320, 150, 50, 10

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


def stimulus(spec, walk, vdd):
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

    # one sample of every output just before each next vector
    for step in range(len(walk)):
        time = (step + 1) * PERIOD_NS - SAMPLE_NS
        for output in spec.outputs:
            lines.append(f".meas tran s_{output.lower()}_{step:03d} find v({output}) at={time:g}n")
    return "\n".join(lines) + "\n"


def sized_netlist(path, spec, nmos, pmos, target):
    """Copy of the cell netlist with every device that does not drive an output set to the given widths."""
    cell = read(path, ports=spec.ports)
    widths = {}
    for device in cell.devices:
        if device.drain in spec.outputs or device.source in spec.outputs:
            continue
        width = nmos if device.kind == "n" else pmos
        if width is not None:
            widths[device.name] = width
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in widths:
            line = re.sub(r"\bw=\S+", f"w={widths[words[0]]:.2f}u", line)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


class Bench:
    def __init__(self, spec, deck, netlist, folder, kit):
        self.spec, self.deck, self.netlist, self.folder, self.kit = spec, deck, netlist, folder, kit
        self.walk = sequence(2 ** len(spec.inputs))
        self.env = environment(kit)

    def run(self, corner, temperature, millivolts):
        """Run one transient; return (passed, first failure or None)."""
        vdd = millivolts / 1000
        folder = self.folder / f"{corner}_{temperature}C" / f"{millivolts}mV"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.kit))
        lib = self.kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        (folder / "run.spice").write_text(
            f".lib {lib} mos_{corner}\n"
            f".temp {temperature}\n"
            f".param vdd={vdd:g}\n"
            f".param tstop={len(self.walk) * PERIOD_NS}n\n"
            f".include {self.netlist}\n")
        (folder / "stimulus.spice").write_text(stimulus(self.spec, self.walk, vdd))

        # the deck finds run.spice and stimulus.spice in the working folder
        command = ["ngspice", "-b", str(self.deck)]
        result = subprocess.run(command, cwd=folder, env=self.env, capture_output=True, text=True, timeout=900)
        log = folder / "ngspice.log"
        log.write_text(result.stdout + result.stderr)
        samples = read_samples(result.stdout)
        expected = len(self.walk) * len(self.spec.outputs)
        if result.returncode != 0 or len(samples) != expected:
            raise SulvoError(f"{log}: ngspice exit {result.returncode}, {len(samples)} of {expected} samples")
        try:
            return judge(self.spec, self.walk, vdd, samples)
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


def judge(spec, walk, vdd, samples):
    """Every sample against its output's function, within SETTLE of the rail; (passed, first failure or None)."""
    width = len(spec.inputs)
    for step, vector in enumerate(walk):
        values = dict(zip(spec.inputs, bits(vector, width)))
        for output, level in spec.outputs_for(values).items():
            name = f"s_{output.lower()}_{step:03d}"
            if name not in samples:
                raise SulvoError(f"no sample {name}")
            value = samples[name]
            if math.isnan(value):
                raise SulvoError(f"sample {name} is not a number")
            settled = value >= (1 - SETTLE) * vdd if level else value <= SETTLE * vdd
            if not settled:
                where = f"{walk[step - 1]:0{width}b} to {vector:0{width}b}" if step else "the first vector"
                return False, f"{output} at {value:.3f} V for {where}"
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="MAJ3_1")
    parser.add_argument("--nmos", type=float, help="width of the inner NMOS devices in um (default: as in the netlist)")
    parser.add_argument("--pmos", type=float, help="width of the inner PMOS devices in um (default: as in the netlist)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--temperatures", nargs="+", type=int, default=TEMPERATURES)
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "benches" / "lowvdd")
    args = parser.parse_args()

    try:
        spec = library_cell(args.cell)
        kit = kit_root()
        deck = BENCHES / f"lowvdd_{args.cell}.spice"
        if not deck.is_file():
            raise SulvoError(f"no bench {deck}")
        label = "_".join(f"{kind}{width:.2f}" for kind, width in (("n", args.nmos), ("p", args.pmos)) if width) or "netlist"
        folder = (args.out / args.cell / label).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = sized_netlist(ROOT / "cells" / f"{args.cell}.spice", spec, args.nmos, args.pmos, folder / f"{args.cell}.spice")
        bench = Bench(spec, deck, netlist, folder, kit)

        pairs = [(corner, temperature) for corner in args.corners for temperature in args.temperatures]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(pairs, pool.map(lambda pair: bench.search(*pair), pairs)))
    except (SulvoError, subprocess.TimeoutExpired) as error:
        print(f"lowvdd: {error}", file=sys.stderr)
        return 1

    (folder / "results.json").write_text(json.dumps({f"{corner} {temperature}": result for (corner, temperature), result in results.items()}, indent=1) + "\n")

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


if __name__ == "__main__":
    sys.exit(main())
