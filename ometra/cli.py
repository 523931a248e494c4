"""Ometra command line"""

import argparse
import sys
from pathlib import Path

from . import design


def _netlist(args):
    from . import netlist

    netlist.write_all(args.out, args.sizing)


def _layout(args):
    from . import layout

    layout.write_all(args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ometra", description="Size, draw and tile a hybrid-pixel readout channel")
    commands = parser.add_subparsers(dest="command", required=True)

    # Netlists of every cell
    command = commands.add_parser("netlist", help="write the schematic netlists of every cell")
    command.add_argument("--out", type=Path, default=Path("build/netlist"))
    command.add_argument("--sizing", type=Path, default=design.DEFAULT)
    command.set_defaults(run=_netlist)

    # Layouts of every cell
    command = commands.add_parser("layout", help="draw every cell into GDS")
    command.add_argument("--out", type=Path, default=Path("build/gds"))
    command.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design.DesignError as error:
        print(f"ometra {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
