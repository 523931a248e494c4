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


def _gmid(args):
    from . import gmid, kit, spice

    try:
        gmid.build(args.out, jobs=args.jobs)
    except (gmid.TableError, spice.SpiceError, kit.KitError) as error:
        print(f"ometra gmid: {error}", file=sys.stderr)
        raise SystemExit(2) from None


def _size(args):
    from . import gmid, model, size

    try:
        spec = size.Specification(cd=size.quantity(args.cd, "F", "cd"), tp=size.quantity(args.tp, "s", "tp"),
                                  current=size.quantity(args.current, "A", "current"),
                                  leakage=size.quantity(args.leakage, "A", "leakage"),
                                  threshold=size.quantity(args.threshold, "", "threshold"))
        size.write(spec, args.out, args.tables)
    except size.Unreachable as error:
        print(f"ometra size: cannot meet the specification: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    except (size.SizingError, gmid.TableError, model.ModelError) as error:
        print(f"ometra size: {error}", file=sys.stderr)
        raise SystemExit(2) from None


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

    # gm/ID tables of the low-voltage devices
    command = commands.add_parser("gmid", help="sweep sg13_lv_nmos and sg13_lv_pmos into gm/ID tables")
    command.add_argument("--out", type=Path, default=Path("build/gmid"))
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    command.set_defaults(run=_gmid)

    # Sizing from a specification
    command = commands.add_parser("size", help="choose the input transistor and branch currents")
    command.add_argument("--cd", default="100f", help="detector capacitance (100f)")
    command.add_argument("--tp", default="50n", help="longest peaking time over the corners (50n)")
    command.add_argument("--current", default="5u", help="analog current of one channel (5u)")
    command.add_argument("--leakage", default="10n", help="sensor leakage that the loop returns (10n)")
    command.add_argument("--threshold", default="1000", help="operating threshold in electrons (1000)")
    command.add_argument("--tables", type=Path, default=Path("build/gmid"))
    command.add_argument("--out", type=Path, default=Path("design/channel.toml"))
    command.set_defaults(run=_size)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design.DesignError as error:
        print(f"ometra {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
