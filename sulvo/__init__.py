"""Sulvo: row cell layout synthesiser for IHP SG13G2."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SulvoError(Exception):
    """An error that stops one cell's build, with a message naming its cause."""


def kit_root(pdk_root=None, kit="ihp-sg13g2"):
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise SulvoError("PDK_ROOT is not set")
    path = Path(base) / kit
    if not path.is_dir():
        raise SulvoError(f"kit {kit} not found under {base}")
    return path


def write_if_changed(path, text):
    """Write a file only when its text changes, so that make sees an unchanged file as up to date."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return path
    except (OSError, UnicodeDecodeError):
        pass
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def revision():
    """The commit of this tree, short, and whether tracked files differ from it: the run a generated report names."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return (head.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty.stdout.strip() else "")
