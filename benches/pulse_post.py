"""Pulse bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"pulse_post: reading {run}")
    points = measure.read_table(run / "pulse_points.txt", 6, header=True)
    charges, start, stop, baseline, peak, peak_time = points.T
    if len(set(start.tolist())) != 1 or len(set(stop.tolist())) != 1:
        raise measure.MeasureError("the charges of one sweep have different windows")

    # Fit the peak amplitudes and find the slowest peak
    amplitude = peak - baseline
    error, worst_charge, slope, intercept = measure.linearity_error(charges, amplitude)
    delay, slowest_charge = measure.peaking_time(start[0], peak_time, charges, stop[0])

    print(f"gain_mv_per_ke = {slope * 1e6:.5g}")
    print(f"fit_intercept_mv = {intercept * 1e3:.4g}")
    print(f"linearity_worst_charge_e = {worst_charge:.0f}")
    print(f"peaking_slowest_charge_e = {slowest_charge:.0f}")
    print(f"linearity_error_pct = {error:.4g}")
    print(f"peaking_time_ns = {delay * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        sys.exit(1)
