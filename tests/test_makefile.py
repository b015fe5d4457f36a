import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from sulvo import ROOT

# The project's Makefile in a small tree, with a stand-in for sulvo and signoff that records each call
# and writes the file the step would write.
STAND_IN = '''
import sys
from pathlib import Path

args = sys.argv[1:]
with open("calls.txt", "a") as log:
    log.write(" ".join(args) + "\\n")
if args[0] == "entries":
    sys.path.insert(0, {root!r})
    from sulvo import cli
    sys.exit(cli.main(args + (["--library", "cells/library.toml"] if "--library" not in args else [])))
if args[0] == "build":
    name = args[-1]
    Path("build/lef").mkdir(parents=True, exist_ok=True)
    Path(f"build/lef/{{name}}.lef").write_text(name)
elif args[0] == "extract":
    Path("build/extracted").mkdir(parents=True, exist_ok=True)
    Path(f"build/extracted/{{args[-1]}}.spice").write_text(args[-1])
elif args[0] == "liberty":
    Path("build/lib").mkdir(parents=True, exist_ok=True)
    for corner in ("typ_1p20V_27C", "slow_1p08V_125C"):
        Path(f"build/lib/sulvo_{{corner}}.lib").write_text(" ".join(args))
elif args[0] == "views":
    Path(args[2]).mkdir(parents=True, exist_ok=True)
    Path(args[2], f"{{args[-1]}}.v").write_text(args[-1])
'''

LIBRARY = '''# two cells
[A_1]
description = "first"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[B_1]
description = "second"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "A" }
'''


@pytest.fixture
def tree(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    files = {
        "cells/A_1.spice": "a", "cells/B_1.spice": "b", "cells/library.toml": LIBRARY,
        "sulvo/part.py": "", "sulvo/_maze.c": "", "tech/template.toml": "", "pyproject.toml": "", "setup.py": "",
        "signoff/sulvo.limits.toml": "", "lib/sulvo_typ_1p20V_27C.lib": "", "lib/sulvo_slow_1p08V_125C.lib": "",
        "stand_in.py": STAND_IN.format(root=str(ROOT)), ".venv/installed": "",
    }
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        os.utime(path, (1_000_000, 1_000_000))
    os.utime(tmp_path / ".venv/installed", (1_000_100, 1_000_100))
    return tmp_path


def plain_env():
    """The environment without the flags of a make that runs the tests, which would make ours parallel."""
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(tree):
    """Run make all; the calls of the stand-in that this run made."""
    before = (tree / "calls.txt").read_text().splitlines() if (tree / "calls.txt").exists() else []
    stand_in = f"{sys.executable} stand_in.py"
    done = subprocess.run(["make", "all", f"SULVO={stand_in}", f"SIGNOFF={stand_in}", "CELLS=A_1 B_1", "JOBS=1"],
                          cwd=tree, capture_output=True, text=True, timeout=120, env=plain_env())
    assert done.returncode == 0, done.stdout + done.stderr
    return (tree / "calls.txt").read_text().splitlines()[len(before):]


def edit(path, text=None):
    """Change a file, a little later than every file made so far."""
    time.sleep(0.05)
    path.write_text(text if text is not None else path.read_text())


def test_second_make_builds_nothing(tree):
    first = make(tree)
    assert first[0] == "entries --out build/entries"
    for name in ("A_1", "B_1"):
        for call in (f"build --jobs 1 {name}", f"extract signoff/sulvo.toml {name}", f"characterise --jobs 1 {name}",
                     f"views --out build/verilog {name}"):
            assert call in first
    assert first.count("liberty A_1 B_1") == 1
    assert make(tree) == []


def test_a_changed_netlist_rebuilds_its_cell_alone(tree):
    make(tree)
    edit(tree / "cells" / "A_1.spice", "a, changed")
    assert make(tree) == ["build --jobs 1 A_1", "extract signoff/sulvo.toml A_1", "characterise --jobs 1 A_1",
                          "liberty A_1 B_1"]
    assert make(tree) == []


def test_a_changed_entry_rebuilds_its_cell_alone(tree):
    make(tree)
    edit(tree / "cells" / "library.toml", LIBRARY.replace('description = "second"', 'description = "second, edited"'))
    assert make(tree) == ["entries --out build/entries", "build --jobs 1 B_1", "extract signoff/sulvo.toml B_1",
                          "characterise --jobs 1 B_1", "liberty A_1 B_1", "views --out build/verilog B_1"]

    # a comment is no entry
    edit(tree / "cells" / "library.toml", "# the same two cells\n" + LIBRARY.replace("second", "second, edited"))
    assert make(tree) == ["entries --out build/entries"]
    assert make(tree) == []


def test_a_changed_source_rebuilds_every_cell(tree):
    make(tree)
    edit(tree / "sulvo" / "part.py", "# changed\n")
    again = make(tree)
    assert "build --jobs 1 A_1" in again and "build --jobs 1 B_1" in again
    assert again.count("liberty A_1 B_1") == 1


def test_a_changed_cell_list_assembles_the_library_again(tree):
    make(tree)
    stand_in = f"{sys.executable} stand_in.py"
    done = subprocess.run(["make", "lib", f"SULVO={stand_in}", f"SIGNOFF={stand_in}", "CELLS=A_1", "JOBS=1"],
                          cwd=tree, capture_output=True, text=True, timeout=120, env=plain_env())
    assert done.returncode == 0, done.stderr
    assert (tree / "calls.txt").read_text().splitlines()[-1] == "liberty A_1"


def test_a_failed_build_stops_make(tree):
    make(tree)
    (tree / "stand_in.py").write_text(STAND_IN.format(root=str(ROOT)).replace(
        'if args[0] == "build":', 'if args[0] == "build":\n    sys.exit(1)'))
    edit(tree / "cells" / "A_1.spice", "a, broken")
    stand_in = f"{sys.executable} stand_in.py"
    done = subprocess.run(["make", "all", f"SULVO={stand_in}", f"SIGNOFF={stand_in}", "CELLS=A_1 B_1", "JOBS=1"],
                          cwd=tree, capture_output=True, text=True, timeout=120, env=plain_env())
    assert done.returncode != 0
    assert "build/lef/A_1.lef" in done.stderr
