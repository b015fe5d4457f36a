"""ngspice runs with the kit's models: run folders, decks and raw files."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import SulvoError, kit_root

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MOS_LIB = "cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT = 3600

# a line of ngspice's output that voids a run
FATAL = re.compile(r"^\s*(Error|ERROR)\b|could not find|Unable to find|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small",
                   re.MULTILINE)


class SpiceError(SulvoError):
    pass


def spiceinit(kit):
    """The kit's .spiceinit with absolute paths, so neither $PDK nor the working folder matters."""
    ngspice = Path(kit) / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} )"]
    lines += [f"osdi '{ngspice / 'osdi' / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def model_line(kit, process):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}'")
    return f".lib {Path(kit) / 'libs.tech' / 'ngspice' / 'models' / MOS_LIB} mos_{process}"


def environment(kit):
    """Every ngspice process runs with PDK naming our kit and one thread."""
    env = dict(os.environ)
    env.update(PDK="ihp-sg13g2", PDK_ROOT=str(Path(kit).parent), OMP_NUM_THREADS="1")
    return env


@dataclass
class Result:
    folder: Path
    log: str
    raw: Path = None


def run(deck, folder, kit=None, raw=None, timeout=TIMEOUT):
    """Run one deck in batch mode in its own folder; any sign of failure raises SpiceError."""
    kit = Path(kit or kit_root())
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    if raw:
        (folder / raw).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(kit),
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    fatal = FATAL.search(log)
    if fatal or result.returncode != 0:
        line = log[fatal.start():].splitlines()[0].strip() if fatal else "no error line"
        raise SpiceError(f"{folder}/ngspice.log: ngspice exit {result.returncode}: {line}")
    output = Result(folder, log)
    if raw:
        output.raw = folder / raw
        if not output.raw.is_file():
            raise SpiceError(f"{folder}: ngspice wrote no {raw}")
    return output


def read_raw(path):
    """The vectors of a binary or ASCII ngspice raw file with one real plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    ascii_marker = data.find(b"Values:\n")
    if marker < 0 and ascii_marker < 0:
        raise SpiceError(f"{path}: no Binary: or Values: section")
    header = data[:marker if marker >= 0 else ascii_marker].decode("ascii", "replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data, a transient was expected")
    parts = re.split(r"^Variables:[ \t]*$", header, maxsplit=1, flags=re.MULTILINE)
    listing = parts[1].strip().splitlines() if len(parts) == 2 else []
    names = []
    for line in listing[:count]:
        words = line.split()
        if len(words) < 3:
            raise SpiceError(f"{path}: cannot read variable line '{line.strip()}'")
        names.append(words[1].lower())
    if len(names) != count or points < 2:
        raise SpiceError(f"{path}: {len(names)} of {count} variables, {points} points")

    if marker >= 0:
        body = data[marker + len(b"Binary:\n"):]
        if len(body) < 8 * count * points:
            raise SpiceError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        table = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = data[ascii_marker + len(b"Values:\n"):].decode("ascii", "replace").split()
        try:
            numbers = [float(word) for position, word in enumerate(words) if position % (count + 1)]
        except ValueError:
            raise SpiceError(f"{path}: a value that is not a number") from None
        if len(numbers) != count * points:
            raise SpiceError(f"{path}: {len(numbers)} values, {count * points} expected")
        table = numpy.array(numbers).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise SpiceError(f"{path}: a value is not finite")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    time = vectors.get("time")
    if time is None or numpy.any(numpy.diff(time) < 0):
        raise SpiceError(f"{path}: no rising time vector")
    return vectors
