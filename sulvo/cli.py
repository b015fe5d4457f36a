"""The sulvo command."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from . import SulvoError, build, characterise, library, views, write_if_changed


def _entries(path=None):
    """Each cell's table of the library file as canonical text, so that comments and order elsewhere don't count."""
    path = Path(path or library.LIBRARY)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SulvoError(f"cannot read cell library {path}: {error}") from None
    return {name: json.dumps(table, sort_keys=True, indent=1) + "\n" for name, table in data.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sulvo", description="Row cell layout synthesiser for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build cells into build/cells")
    make.add_argument("cells", nargs="+")
    make.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores given)")
    make.add_argument("--cells", dest="source", default=None, help="folder of the netlists (default: cells)")
    make.add_argument("--library", default=None, help="library file (default: cells/library.toml)")
    make.add_argument("--out", default=None, help="build folder (default: build)")
    model = commands.add_parser("views", help="write Verilog models")
    model.add_argument("cells", nargs="+")
    model.add_argument("--out", default="build/verilog")
    model.add_argument("--liberty", default=None, help="typical Liberty (default: lib/sulvo_typ_1p20V_27C.lib)")
    tables = commands.add_parser("characterise", help="write each cell's Liberty tables from its sign-off extraction")
    tables.add_argument("cells", nargs="+")
    tables.add_argument("--corner", action="append", help="a corner of signoff/sulvo.limits.toml (default: every one)")
    tables.add_argument("--tables", default="build/tables", help="the cells' own tables, CORNER/NAME.lib")
    tables.add_argument("--work", default="build/characterise", help="run folders")
    tables.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: the cores given)")
    lib = commands.add_parser("liberty", help="assemble each corner's library from the cells' own tables")
    lib.add_argument("cells", nargs="+")
    lib.add_argument("--corner", action="append", help="a corner of signoff/sulvo.limits.toml (default: every one)")
    lib.add_argument("--tables", default="build/tables")
    lib.add_argument("--out", default="build/lib")
    entries = commands.add_parser("entries", help="write each cell's library entry to a file of its own, where it changed")
    entries.add_argument("--library", default=None, help="library file (default: cells/library.toml)")
    entries.add_argument("--out", default="build/entries")
    misses = commands.add_parser("misses", help="list cells that have no layout; exit 1 if any")
    misses.add_argument("cells", nargs="+")
    misses.add_argument("--out", default=None, help="build folder (default: build)")
    args = parser.parse_args(argv)

    if args.command == "build":
        failed = 0
        for name in args.cells:
            try:
                chosen = build.build_cell(name, args.jobs, args.out, args.source, args.library)
                print(f"{name}: built, {chosen.width / 1000:g} um wide, placement {chosen.index} ({chosen.offset})")
            except library.UnknownCell as error:
                failed += 1
                print(f"sulvo build: {error}", file=sys.stderr)
            except SulvoError as error:
                failed += 1
                print(f"{name}: FAILED: {error}", file=sys.stderr)
        return 1 if failed else 0
    if args.command in ("characterise", "liberty"):
        try:
            if args.command == "characterise":
                written = characterise.run(args.cells, args.corner, Path(args.tables), Path(args.work), args.jobs)
            else:
                written = characterise.libraries(args.cells, args.corner, Path(args.tables), Path(args.out))
        except SulvoError as error:
            print(f"{args.command}: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path}")
        return 0
    if args.command == "entries":
        try:
            entries = _entries(args.library)
        except SulvoError as error:
            print(f"entries: {error}", file=sys.stderr)
            return 1
        for name, text in entries.items():
            write_if_changed(Path(args.out) / f"{name}.json", text)
        return 0
    if args.command == "views":
        try:
            views.write(args.cells, Path(args.out), args.liberty)
        except SulvoError as error:
            print(f"views: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "misses":
        missing = 0
        for name in args.cells:
            record = build.failure(name, args.out)
            if record is not None:
                missing += 1
                print(f"{name}: not built\n  " + record.strip().replace("\n", "\n  "))
        print(f"{len(args.cells) - missing} of {len(args.cells)} cells built")
        return 1 if missing else 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
