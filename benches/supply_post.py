"""Supply bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"supply_post: reading {run}")
    rows = measure.read_table(run / "supply_codes.txt", 3, header=True)

    # Take the code that draws the most
    code, current = measure.largest_current_code(rows[:, :2].tolist())
    offset = {int(row[0]): row[2] for row in rows}[code]
    least = rows[:, 1].min()
    print(f"supply_code = {code}")
    print(f"analog_current_least_ua = {least:.5g}")
    print(f"analog_current_ua = {current:.5g}")
    print(f"baseline_offset_mv = {offset:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        sys.exit(1)
