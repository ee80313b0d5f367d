import argparse
import sys
from pathlib import Path

from lynx import __version__, netlist


def netlist_command(arguments: argparse.Namespace) -> int:
    out = Path(arguments.out) if arguments.out else None
    for path in netlist.write(arguments.cell, Path(arguments.root), out=out):
        print(path.as_posix())
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="lynx", description="Analog sizing on IHP SG13G2")
    top.add_argument("--version", action="version", version=f"lynx {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    views = commands.add_parser("netlist", help="write a cell's schematic and benches from its design point")
    views.add_argument("cell", help="cell name, read from designs/CELL.toml")
    views.add_argument("--root", default=".", help="project root (default: the current folder)")
    views.add_argument("--out", help="folder for the views (default: the project root, where they are committed)")
    views.set_defaults(handler=netlist_command)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except netlist.NetlistError as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
