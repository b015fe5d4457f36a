import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sulvo import magic
from sulvo.artwork import Artwork
from sulvo.geometry import Rect
from sulvo.magic import MagicError
from sulvo.routing import M1

CLEAN = (Path(__file__).parent / "cases" / "magic_clean.txt").read_text()
WHY = "Metal2 spacing < 0.21um (M2.b)\n----------------------------------------\n"

FAKE = """#!/bin/sh
echo "$*" > magic.args
pwd >> magic.args
if [ -n "$FAKE_MAGIC_SLEEP" ]; then exec sleep "$FAKE_MAGIC_SLEEP"; fi
cat "$FAKE_MAGIC_OUT"
cat "$FAKE_MAGIC_ERR" >&2
exit "$FAKE_MAGIC_EXIT"
"""


# runs with a stand-in magic first on PATH

@pytest.fixture
def run_magic(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text(FAKE)
    (tools / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    pdk_root = tmp_path / "pdk"
    (pdk_root / "ihp-sg13g2").mkdir(parents=True)
    folder = tmp_path / "try00"
    folder.mkdir()
    tcl = folder / "TINY_1.tcl"
    tcl.write_text("quit -noprompt\n")

    def run(stdout, stderr="", code=0, sleep=""):
        (tmp_path / "out.txt").write_text(stdout)
        (tmp_path / "err.txt").write_text(stderr)
        monkeypatch.setenv("FAKE_MAGIC_OUT", str(tmp_path / "out.txt"))
        monkeypatch.setenv("FAKE_MAGIC_ERR", str(tmp_path / "err.txt"))
        monkeypatch.setenv("FAKE_MAGIC_EXIT", str(code))
        monkeypatch.setenv("FAKE_MAGIC_SLEEP", sleep)
        return magic.run(tcl, folder, pdk_root)

    run.folder, run.pdk_root = folder, pdk_root
    return run


def test_clean_log_gives_zero(run_magic):
    count, log = run_magic(CLEAN)
    assert count == 0 and log == CLEAN
    assert (run_magic.folder / "TINY_1.magic.log").read_text() == CLEAN
    args, cwd = (run_magic.folder / "magic.args").read_text().splitlines()
    rcfile = run_magic.pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert args == f"-dnull -noconsole -rcfile {rcfile} TINY_1.tcl"
    assert Path(cwd) == run_magic.folder


def test_count_is_read(run_magic):
    count, _ = run_magic(CLEAN.replace("SULVO DRC 0\n", "SULVO DRC 3\n" + WHY * 3))
    assert count == 3


@pytest.mark.parametrize("line", ["", "SULVO DRC\n", "SULVO DRC many\n", "  SULVO DRC 0\n"])
def test_no_count_fails(run_magic, line):
    with pytest.raises(MagicError, match="no DRC count"):
        run_magic(CLEAN.replace("SULVO DRC 0\n", line))


@pytest.mark.parametrize("where", ["before", "after", "stderr"])
def test_error_line_fails(run_magic, where):
    error = "Error while reading cell \"TINY_1\" (byte position 0): Bad tile type.\n"
    if where == "stderr":
        stdout, stderr = CLEAN, error
    else:
        anchor = "SULVO DRC 0\n"
        stdout = CLEAN.replace(anchor, error + anchor if where == "before" else anchor + error)
        stderr = ""
    with pytest.raises(MagicError, match="log has errors: Error while reading cell"):
        run_magic(stdout, stderr)


def test_non_zero_exit_fails(run_magic):
    with pytest.raises(MagicError, match="exited with 1"):
        run_magic(CLEAN, code=1)
    assert (run_magic.folder / "TINY_1.magic.log").read_text() == CLEAN


def test_timeout_fails(run_magic, monkeypatch):
    monkeypatch.setattr(magic, "TIMEOUT", 0.3)
    with pytest.raises(MagicError, match="did not finish"):
        run_magic(CLEAN, sleep="5")


def test_magic_missing_fails(run_magic, tmp_path, monkeypatch):
    empty = tmp_path / "nothing"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MagicError, match="not on PATH"):
        run_magic(CLEAN)


# port labels in the script

def tiny_artwork():
    art = Artwork("TINY_1", 1440, 3780)
    art.nwell = Rect(-240, 1750, 1680, 4170)
    art.psd = [Rect(-240, -390, 1680, 360)]
    art.rails = {"VDD": Rect(0, 3560, 1440, 4000), "VSS": Rect(0, -220, 1440, 220)}
    art.pins = {"A": Rect(335, 735, 625, 1365), "Y": Rect(815, 735, 1105, 1785)}
    art.add(M1, "A", art.pins["A"])
    art.add(M1, "Y", art.pins["Y"])
    art.add(M1, "Y", Rect(815, 1785, 1105, 2900))
    return art


PORTS = {"A": ("input", "signal"), "Y": ("output", "signal"), "VDD": ("inout", "power"), "VSS": ("inout", "ground")}
LABEL = re.compile(r"^(box .*)\nlabel (\w+) c metal1\nport make (\d+)\nport class (\w+)\nport use (\w+)$", re.M)


def test_every_port_is_labelled():
    art = tiny_artwork()
    text = magic.script(art, PORTS, SimpleNamespace(site="CoreSite"))
    labels = LABEL.findall(text)
    assert len(re.findall(r"^label ", text, re.M)) == len(labels)

    shapes = {net: [art.rails[net]] if net in art.rails else art.pin_shapes(net) for net in PORTS}
    assert len(shapes["Y"]) == 2
    wanted = [(magic._box(rect), net, str(order), direction, use)
              for order, (net, (direction, use)) in enumerate(PORTS.items(), 1) for rect in shapes[net]]
    assert labels == wanted


def test_port_without_metal_fails():
    ports = dict(PORTS, B=("input", "signal"))
    with pytest.raises(MagicError, match=r"\bport B\b"):
        magic.script(tiny_artwork(), ports, SimpleNamespace(site="CoreSite"))
