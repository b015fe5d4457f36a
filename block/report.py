"""Compare the routed multiplier of our cells with the kit-only reference: area, instances, wire, worst path."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sulvo import liberty, revision  # noqa: E402
WORK = ROOT / "build" / "block"
DESIGNS = ("mult6x6", "mult6x6_kit")
OURS = ("XX2_1", "MUX2T_1", "MAJ3_1", "CMPR42_1")
# each corner: the kit's Liberty and ours
CORNERS = {
    "typical": ("sg13g2_stdcell_typ_1p20V_25C.lib", "sulvo_typ_1p20V_27C.lib"),
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "sulvo_slow_1p08V_125C.lib"),
}
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class ReportError(Exception):
    pass


@dataclass
class Block:
    name: str
    instances: int
    area: float            # um2, standard cells without fill
    wire: float            # um, detailed route
    ours: dict             # instances of each of our cells
    worst: dict            # corner: (arrival in ns, startpoint, endpoint)


def results(name):
    return WORK / "results" / "ihp-sg13g2" / name / "base"


def metric(path, key):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if key not in data:
        raise ReportError(f"{path} has no {key}")
    return float(data[key])


def worst_path(text):
    """(arrival, startpoint, endpoint) of the first path in a report_checks listing."""
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time$", text, re.M)
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    if not (arrival and start and end):
        raise ReportError("the timing report holds no whole path")
    return float(arrival.group(1)), start.group(1), end.group(1)


# a second reckoning of each arc of the worst path from the Liberty tables, by the slew and load that
# the report gives; the report's delay must lie among the arc's tables within this share
ARC_SHARE = 0.05
STEP = re.compile(r"^\s*(?:(?P<cap>\d[\d.]*)\s+)?(?P<slew>\d[\d.]*)\s+(?P<delay>-?\d[\d.]*)\s+(?P<time>\d[\d.]*)"
                  r"\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)$")


def check_arcs(text, libraries):
    """Every cell arc of the first path in a report_checks listing, against the Liberty tables.

    Returns the number of arcs checked; a delay outside the range of the arc's tables (every
    timing group from that input to that output of the sense that the two edges give, at the
    output's edge) fails.
    """
    cells = {cell.name: cell for library in libraries for cell in library.children("cell")}
    path = text[text.index("Startpoint:"):text.index("data arrival time")] if "Startpoint:" in text else ""
    steps = [match.groupdict() for match in map(STEP.match, path.splitlines()) if match]
    if not steps:
        raise ReportError("the timing report holds no path to check")
    checked = 0
    for before, after in zip(steps, steps[1:]):
        if before["cell"] in ("in", "out") or before["cap"] or not after["cap"]:
            continue
        instance, pin = before["pin"].rsplit("/", 1)
        other, output = after["pin"].rsplit("/", 1)
        if other != instance or after["cell"] != before["cell"]:
            raise ReportError(f"the path steps from {before['pin']} to {after['pin']}, which is no arc of one cell")
        if before["cell"] not in cells:
            raise ReportError(f"no Liberty cell {before['cell']}")
        kind = "cell_rise" if after["edge"] == "^" else "cell_fall"
        sense = "positive_unate" if after["edge"] == before["edge"] else "negative_unate"
        groups = [group for group in cells[before["cell"]].child("pin", output).children("timing")
                  if group.attributes.get("related_pin") == pin
                  and group.attributes.get("timing_sense", "non_unate") in (sense, "non_unate")]
        if not groups:
            raise ReportError(f"{before['cell']} has no {sense} arc from {pin} to {output}")
        values = [liberty.interpolate(group, kind, float(before["slew"]), float(after["cap"])) for group in groups]
        delay = float(after["delay"])
        if not min(values) * (1 - ARC_SHARE) <= delay <= max(values) * (1 + ARC_SHARE):
            raise ReportError(f"{after['pin']} ({before['cell']}): the report gives {delay:.4f} ns, its tables "
                              f"{min(values):.4f} to {max(values):.4f} ns")
        checked += 1
    if not checked:
        raise ReportError("the worst path holds no cell arc")
    return checked


def timing(name, corner):
    folder = results(name)
    kit_lib, our_lib = CORNERS[corner]
    libraries = [Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY / kit_lib]
    if name == "mult6x6":
        libraries.append(ROOT / "lib" / our_lib)
    env = dict(os.environ, STA_LIBERTY=" ".join(str(path) for path in libraries), STA_NETLIST=str(folder / "6_final.v"),
               STA_DESIGN=name, STA_SPEF=str(folder / "6_final.spef"), STA_SDC=str(folder / "6_final.sdc"))
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], env=env,
                          capture_output=True, text=True, timeout=600)
    log = WORK / f"sta_{name}_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise ReportError(f"sta failed on {name} at the {corner} corner; see {log}")
    try:
        check_arcs(done.stdout, [liberty.read(path) for path in libraries])
    except (ReportError, liberty.LibertyError) as error:
        raise ReportError(f"{name} at the {corner} corner: {error}; see {log}") from None
    return worst_path(done.stdout)


def sizes(paths):
    """Area of each macro of LEF files, um2."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        for name, width, height in re.findall(r"^MACRO (\S+)\n(?:(?!^END \1$).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;",
                                               text, re.M):
            found[name] = float(width) * float(height)
    return found


def masters(netlist):
    """Instances of each master in a flat Verilog netlist."""
    counts = {}
    for master in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist, re.M):
        if master not in ("module", "input", "output", "wire", "assign"):
            counts[master] = counts.get(master, 0) + 1
    return counts


def block(name):
    logs = WORK / "logs" / "ihp-sg13g2" / name / "base"
    netlist = (results(name) / "6_final.v").read_text()
    used = masters(netlist)
    area = metric(logs / "6_report.json", "finish__design__instance__area")

    # the report's area again, as the sum of the instances' LEF sizes
    known = sizes([Path(os.environ["PDK_ROOT"]) / KIT_LEF] + [ROOT / "lef" / f"{cell}.lef" for cell in OURS])
    unknown = sorted(set(used) - set(known))
    if unknown:
        raise ReportError(f"{name}: no LEF size for {', '.join(unknown)}")
    summed = sum(known[master] * count for master, count in used.items())
    if abs(summed - area) > 0.001 * area:
        raise ReportError(f"{name}: ORFS gives {area:.2f} um2, the LEF sizes of its instances {summed:.2f}")
    return Block(name, int(metric(logs / "6_report.json", "finish__design__instance__count")), area,
                 metric(logs / "5_2_route.json", "detailedroute__route__wirelength"),
                 {cell: used.get(cell, 0) for cell in OURS}, {corner: timing(name, corner) for corner in CORNERS})


def report(ours, kit):
    def ratio(mine, theirs):
        return f"{mine / theirs:.2f}" if theirs else "n/a"

    rows = [("cell area (um2, without fill)", f"{ours.area:.1f}", f"{kit.area:.1f}", ratio(ours.area, kit.area)),
            ("instances (without fill)", str(ours.instances), str(kit.instances), ratio(ours.instances, kit.instances)),
            ("routed wire (um)", f"{ours.wire:.0f}", f"{kit.wire:.0f}", ratio(ours.wire, kit.wire))]
    for corner in CORNERS:
        rows.append((f"worst path, {corner} (ns)", f"{ours.worst[corner][0]:.3f}", f"{kit.worst[corner][0]:.3f}",
                     ratio(ours.worst[corner][0], kit.worst[corner][0])))
    counts = ", ".join(f"{count} {cell}" for cell, count in ours.ours.items())
    lines = [f"<!-- Generated by `python3 block/report.py` after `make block` at {revision()}; do not edit. -->",
             "",
             "# The routed 6x6 multiplier",
             "",
             "mult6x6 is a 6x6 unsigned multiplier whose partial products are reduced to two rows by 4-2 "
             "compressors, with full adders where a column has fewer bits, and added by a ripple-carry adder. "
             "Each 4-2 compressor is a CMPR42_1. A full adder is two XX2_1 and a MUX2T_1 carry in the tree and two "
             "XX2_1 and a MAJ3_1 carry in the final adder. The partial products and the half adders' carries are "
             "left to synthesis, which maps them to kit gates. block/mult6x6/generate.py writes the netlist, and "
             "mult6x6_kit, the same tree with each 4-2 compressor as two full adders and sg13g2_xor2_1 and "
             "sg13g2_mux2_1 in every full adder, as the reference.",
             "",
             "`make block` runs both through ORFS on the ihp-sg13g2 platform with sg13g2_stdcell, with the routing "
             "tracks at the technology LEF's pitches (block/make_tracks.tcl), and checks every input pair against "
             "a * b in Icarus on the RTL and on the routed netlist. Our cells are in DONT_USE_CELLS, so only the "
             "instances of the netlist use them. `signoff run signoff/sulvo.toml` judges the routed mult6x6 in its "
             "routed check (DRC and LVS of the whole block).",
             "",
             "## Figures",
             "",
             "The cell area and instance count are ORFS's final report, without fill cells. The wire length is "
             "the detailed router's. The worst path is OpenSTA's (block/sta.tcl) on the final netlist with the "
             "parasitics that ORFS extracted, from an input driven by sg13g2_buf_1 to an output loaded with 12 fF. "
             "The typical corner reads the kit's typ_1p20V_25C Liberty and our typ_1p20V_27C, the slow corner "
             "both libraries' slow_1p08V_125C.",
             "",
             "| figure | mult6x6 (our cells) | mult6x6_kit (kit cells) | ratio |",
             "|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    lines += ["", f"mult6x6 holds {counts}. The worst paths:", ""]
    lines += ["| block | corner | worst path (ns) | from | to |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for item in (ours, kit):
            arrival, start, end = item.worst[corner]
            lines.append(f"| {item.name} | {corner} | {arrival:.3f} | {start} | {end} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=WORK / "report.md")
    args = parser.parse_args(argv)
    try:
        text = report(block("mult6x6"), block("mult6x6_kit"))
    except (ReportError, OSError, KeyError) as error:
        print(f"block report: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
