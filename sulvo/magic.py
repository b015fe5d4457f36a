"""Magic Tcl script for one cell, and the batch run that paints, writes and extracts it."""

import os
import re
import subprocess
from pathlib import Path

from . import SulvoError, kit_root
from .artwork import as_region, tiles
from .geometry import Rect
from .routing import M1, M2, POLY

RCFILE = "libs.tech/magic/ihp-sg13g2.magicrc"
# how far (nm) Magic may move a shape onto its own grid
SNAP = 10
TIMEOUT = 300


class MagicError(SulvoError):
    pass


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}um"


def _box(rect):
    return f"box {_um(rect.x1)} {_um(rect.y1)} {_um(rect.x2)} {_um(rect.y2)}"


def script(art, ports, template, generator="sulvo build"):
    """The Tcl script that paints art; ports maps each port to (direction, use)."""
    lines = [
        f"# Written by {generator}; paints {art.name} for IHP SG13G2",
        "drc off",
        "snap internal",
        f"cellname rename (UNNAMED) {art.name}",
        "",
        "# wells and diffusion",
        _box(art.nwell), "paint nwell",
    ]
    for rect in art.ndiff:
        lines += [_box(rect), "paint ndiff"]
    for rect in art.pdiff:
        lines += [_box(rect), "paint pdiff"]
    tie_types = {"VSS": ("psd", "psc"), "VDD": ("nsd", "nsc")}
    for net, (activ, _) in sorted(art.ties.items()):
        lines += [_box(activ), f"paint {tie_types[net][0]}"]

    lines += ["", "# poly and metal"]
    for layer, magic_type in ((POLY, "poly"), (M1, "m1"), (M2, "m2")):
        for net, rects in sorted(art.layer_nets(layer).items()):
            for rect in rects:
                lines += [_box(rect), f"paint {magic_type}"]

    lines += ["", "# contacts and vias"]
    for row, _, rect in art.diff_contacts:
        lines += [_box(rect), "paint ndc" if row == "n" else "paint pdc"]
    for _, rect in art.poly_contacts:
        lines += [_box(rect), "paint pc"]
    for _, rect in art.vias:
        lines += [_box(rect), "paint via1"]
    for net, (_, cuts) in sorted(art.ties.items()):
        # one cut at a time on the site grid, as the kit's cells have them
        for rect in cuts:
            lines += [_box(rect), f"paint {tie_types[net][1]}"]

    lines += ["", "# ports"]
    # a signal pin is all Metal1 of its net, the rectangle with the Via1 landings first,
    # so that none of the net's own metal is left as obstruction beside the landings
    for order, (net, (direction, use)) in enumerate(ports.items(), 1):
        if net not in art.rails and net not in art.pins:
            raise MagicError(f"{art.name}: port {net} has no pin or rail in the artwork")
        shapes = [art.rails[net]] if net in art.rails else art.pin_shapes(net)
        for rect in shapes:
            lines += [
                _box(rect),
                f"label {net} c metal1",
                f"port make {order}",
                f"port class {direction}",
                f"port use {use}",
            ]

    width, height = art.width, art.height
    psd = " ".join(f"{_um(r.x1)} {_um(r.y1)} {_um(r.x2)} {_um(r.y2)}" for r in art.psd)
    lines += [
        "",
        "# abstract",
        f"property FIXED_BBOX \"0 0 {_um(width)} {_um(height)}\"",
        f"property MASKHINTS_PSD {psd}",
        "property LEFclass CORE",
        f"property LEFsite {template.site}",
        "property LEFsymmetry \"X Y\"",
        "",
        "# design rule screen",
        f"box 0 0 {_um(width)} {_um(height)}",
        "drc on",
        "drc check",
        "drc catchup",
        "set count [drc list count total]",
        "puts \"SULVO DRC $count\"",
        "if {$count > 0} { drc why }",
        "",
        "# outputs",
        f"save {art.name}",
        f"gds write {art.name}.gds",
        f"lef write {art.name}.lef -pinonly",
        "extract all",
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
        f"ext2spice -o {art.name}.pex.spice",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def merge_ports(lef):
    """One PORT a pin: Magic writes one for each label, and routers take each PORT as a pin of its own."""
    out = []
    lines = lef.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.strip() != "PORT":
            out.append(line)
            index += 1
            continue
        body, layer = [], None
        indent = line[:len(line) - len(line.lstrip())]
        # gather the bodies of this PORT and of every PORT that follows it directly
        while index < len(lines) and lines[index].strip() == "PORT":
            index += 1
            while index < len(lines) and lines[index].strip() != "END":
                text = lines[index].strip()
                if text.startswith("LAYER"):
                    if text != layer:
                        body.append(lines[index])
                        layer = text
                else:
                    body.append(lines[index])
                index += 1
            if index == len(lines):
                raise MagicError("LEF has a PORT with no END")
            index += 1
        out += [f"{indent}PORT"] + body + [f"{indent}END"]
    return "\n".join(out) + "\n"


def metal2_into_ports(lef, shapes):
    """Move each pin's own Metal2 from OBS into the pin's PORT; shapes maps a pin to Rects in nm.

    The block router may then meet the net on its Metal2, which can cross the pin's own access column.
    """
    pins = {pin: rects for pin, rects in shapes.items() if rects}
    if not pins:
        return lef
    lines = lef.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "OBS")
        end = next(index for index in range(start + 1, len(lines)) if lines[index].strip() == "END")
    except StopIteration:
        raise MagicError("LEF has Metal2 on a pin but no OBS block to take it from") from None
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]

    # OBS by layer, with the pins' Metal2 taken out
    layers, layer = {}, None
    for line in lines[start + 1:end]:
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
            layers.setdefault(layer, [])
        elif words[:1] == ["RECT"] and len(words) == 5 and layer is not None:
            try:
                layers[layer].append(Rect(*(round(float(word) * 1000) for word in words[1:5])))
            except ValueError:
                raise MagicError(f"cannot read OBS line '{line.strip()}'") from None
        else:
            raise MagicError(f"cannot read OBS line '{line.strip()}'")
    # Magic puts shapes on its own grid, so each pin takes the OBS Metal2 that its net's shapes reach
    # within SNAP; other nets' Metal2 is at least M2.b away
    drawn = as_region(layers.get("Metal2", [])).merged()
    pins = {pin: tiles(drawn & as_region(rects).merged().sized(SNAP)) for pin, rects in pins.items()}
    pins = {pin: rects for pin, rects in pins.items() if rects}
    if "Metal2" in layers:
        layers["Metal2"] = tiles(drawn - as_region([rect for rects in pins.values() for rect in rects]))
    obs = [lines[start]]
    for layer, rects in layers.items():
        if rects:
            obs.append(f"{indent}    LAYER {layer} ;")
            obs += [f"{indent}      RECT {_lef_rect(rect)} ;" for rect in rects]
    obs.append(lines[end])

    # each pin's Metal2 at the end of its PORT
    out, pin = [], None
    for line in lines[:start]:
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif line.strip() == "END" and pin in pins:
            inner = line[:len(line) - len(line.lstrip())]
            out.append(f"{inner}  LAYER Metal2 ;")
            out += [f"{inner}    RECT {_lef_rect(rect)} ;" for rect in pins[pin]]
            pin = None
        out.append(line)
    return "\n".join(out + obs + lines[end + 1:]) + "\n"


def _lef_rect(rect):
    return " ".join(f"{value / 1000:.3f}" for value in (rect.x1, rect.y1, rect.x2, rect.y2))


ERROR = re.compile(r"^(error|.*\berror:)|could not|can't|cannot|not found|unknown|bad|failed", re.IGNORECASE)
HARMLESS = re.compile(r"RLIMIT_NOFILE|^Loading|^Sourcing|^Using")


def run(tcl_path, folder, pdk_root=None):
    """Run Magic in batch on the script; returns (drc count, log text)."""
    rcfile = kit_root(pdk_root) / RCFILE
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(Path(rcfile).parents[3]))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(tcl_path).name)]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT, env=env)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish within {TIMEOUT} s on {tcl_path}") from None
    log = done.stdout + done.stderr
    Path(folder, Path(tcl_path).stem + ".magic.log").write_text(log)
    if done.returncode != 0:
        raise MagicError(f"magic exited with {done.returncode}; see {Path(tcl_path).stem}.magic.log")
    errors = [line for line in log.splitlines() if ERROR.search(line) and not HARMLESS.search(line)]
    if errors:
        raise MagicError("magic log has errors: " + " | ".join(errors[:5]))
    match = re.search(r"^SULVO DRC (\d+)", log, re.MULTILINE)
    if not match:
        raise MagicError("magic log has no DRC count")
    return int(match.group(1)), log
