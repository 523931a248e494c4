"""Layout writer"""

import argparse
import sys

from .. import design
from . import LayoutError, write_all


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ometra.layout", description="Draw every cell and the channel as GDS.")
    parser.add_argument("out_dir", help="folder for CELL.gds")
    parser.add_argument("--sizing", default=design.DEFAULT, help="sizing file (default: design/channel.toml)")
    args = parser.parse_args(argv)
    try:
        write_all(args.out_dir, args.sizing)
    except (LayoutError, design.DesignError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
