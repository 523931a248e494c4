"""Time-walk bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402

# The charge of the row, and the large charge whose delay is the reference of the walk
ROW_CHARGE = 1500
LARGE_CHARGE = 10000


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"timewalk_post: reading {run}")
    setup = measure.read_table(run / "timewalk_setup.txt", 6, header=True)
    charges = sorted(int(row[0]) for row in setup)
    if charges != [ROW_CHARGE, LARGE_CHARGE]:
        raise measure.MeasureError(f"the timewalk bench must run {ROW_CHARGE} and {LARGE_CHARGE} e-, not {charges}")

    # Judge each charge by the rule of a charged pixel, then take the delay of its rising edge
    delays, figures = {}, []
    for charge, supply, lead, opening, arrival, closing in setup:
        charge = int(charge)
        time, hit, _, out = measure.read_table(run / f"timewalk_{charge}", 4).T

        # Show the noise level at OUT before the charge, with the sources settled
        before = time <= arrival
        rms, _ = measure.waveform_rms(time[before], out[before], lead)
        figures.append((f"lead_rms_{charge}_mv", f"{rms * 1e3:.4g}"))

        levels = measure.firing_levels(time, hit, opening, arrival, closing)
        fired = measure.fired(*levels, supply, charged=True)
        figures.append((f"fired_{charge}", int(fired)))
        if fired:
            rise, _ = measure.first_rise(time, hit, arrival, supply)
            delays[charge] = (rise - arrival) * 1e9

    # Print only once every run has been read
    if ROW_CHARGE in delays:
        figures.append(("fire_delay_ns", f"{delays[ROW_CHARGE]:.4g}"))
    if LARGE_CHARGE in delays:
        figures.append((f"fire_delay_{LARGE_CHARGE}_ns", f"{delays[LARGE_CHARGE]:.4g}"))
    if len(delays) == 2:
        figures.append(("time_walk_ns", f"{delays[ROW_CHARGE] - delays[LARGE_CHARGE]:.4g}"))
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"timewalk_post: {error}", file=sys.stderr)
        sys.exit(1)
