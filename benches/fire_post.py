"""Fire bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402

# The charge that must fire; every other charge of the bench must leave HIT low
FIRING_CHARGE = 1500


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"fire_post: reading {run}")
    setup = measure.read_table(run / "fire_setup.txt", 5, header=True)
    charges = sorted(int(row[0]) for row in setup)
    if charges != [500, FIRING_CHARGE]:
        raise measure.MeasureError(f"the fire bench must run 500 and {FIRING_CHARGE} e-, not {charges}")

    figures = []
    for charge, supply, opening, arrival, closing in setup:
        charge = int(charge)
        time, hit, _, _ = measure.read_table(run / f"fire_{charge}", 4).T

        # Judge the charge that must fire by the stricter rule of a charged pixel
        levels = measure.firing_levels(time, hit, opening, arrival, closing)
        fired = measure.fired(*levels, supply, charged=charge == FIRING_CHARGE)
        figures.append((f"fires_{charge}", int(fired)))
        figures.append((f"hit_at_opening_{charge}_v", f"{levels[0]:.4g}"))
        if charge == FIRING_CHARGE:
            rise, fall = measure.first_rise(time, hit, arrival, supply)
            if rise is not None:
                figures.append((f"fire_delay_{charge}_ns", f"{(rise - arrival) * 1e9:.4g}"))
            if rise is not None and fall is not None:
                figures.append((f"tot_{charge}_ns", f"{(fall - rise) * 1e9:.4g}"))

    # Print only once every run has been read
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"fire_post: {error}", file=sys.stderr)
        sys.exit(1)
