"""Pile-up bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402

# Band about the baseline within which the CSA counts as recovered after the large charge
RECOVERY_BAND = 10e-3

# Time beyond the isolated hit's own delay for which the second charge may still be detected
DETECT_MARGIN = 50e-9

# Least time that HIT must stay low before a rising edge counts as a second hit
LOW_TIME = 5e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"pileup_post: reading {run}")
    setup = measure.read_table(run / "pileup_setup.txt", 8, header=True)
    if len(setup) != 1:
        raise measure.MeasureError("pileup_setup.txt must hold exactly one row")
    supply, lead, opening, first, second, isolated_stop, pair_stop, recovery_stop = setup[0]
    if not (0 < lead < opening < first < second < min(isolated_stop, pair_stop) and first < recovery_stop):
        raise measure.MeasureError(f"pileup_setup.txt holds times out of order: lead {lead:g}, opening {opening:g}, "
                                   f"charges {first:g} and {second:g}, ends {isolated_stop:g}, {pair_stop:g} and "
                                   f"{recovery_stop:g} s")
    figures = []

    # Judge the isolated 800 e- hit by the rule of a charged pixel
    time, hit, _, _ = measure.read_table(run / "pileup_isolated", 4).T
    levels = measure.firing_levels(time, hit, opening, first, isolated_stop)
    isolated = measure.fired(*levels, supply, charged=True)
    figures.append(("isolated_fired", int(isolated)))
    delay = None
    if isolated:
        rise, _ = measure.first_rise(time, hit, first, supply)
        delay = rise - first
        figures.append(("isolated_delay_ns", f"{delay * 1e9:.4g}"))

    # Show the noise level at OUT before the pair, with the sources settled
    time, hit, _, out = measure.read_table(run / "pileup_pair", 4).T
    if time[-1] < pair_stop * (1 - 1e-6):
        raise measure.MeasureError(f"the pile-up transient ends at {time[-1]:g} s, before {pair_stop:g} s")
    before = time <= first
    rms, _ = measure.waveform_rms(time[before], out[before], lead)
    figures.append(("lead_rms_mv", f"{rms * 1e3:.4g}"))

    # Look for a second hit as long after the second charge as the isolated hit took, with a margin
    if delay is None:
        print("pileup_post: the isolated 800 e- charge did not fire, so the second hit is not judged")
    else:
        window = delay + DETECT_MARGIN
        again, edge = measure.second_hit(time, hit, first, second, window, supply, LOW_TIME)
        figures.append(("second_hit", again))
        figures.append(("detect_window_ns", f"{window * 1e9:.4g}"))
        figures.append(("first_delay_ns", f"{(edge - first) * 1e9:.4g}"))
        figures.append(("hit_at_second_v", f"{float(np.interp(second, time, hit)):.4g}"))

    # Take the large hit's time over threshold and the CSA's recovery from the run without noise
    time, hit, _, out = measure.read_table(run / "pileup_recovery", 4).T
    rise, fall = measure.first_rise(time, hit, first, supply)
    if rise is None or fall is None:
        raise measure.MeasureError(f"HIT does not both rise and fall after the large charge within "
                                   f"{recovery_stop * 1e6:.3g} us, so its time over threshold was not seen")
    recovery, baseline, peak = measure.recovery_time(time, out, first, RECOVERY_BAND)
    figures.append(("tot_40000_ns", f"{(fall - rise) * 1e9:.5g}"))
    figures.append(("recovery_ns", f"{recovery * 1e9:.5g}"))
    figures.append(("out_baseline_v", f"{baseline:.4g}"))
    figures.append(("out_peak_v", f"{peak:.4g}"))

    # Print only once every run has been read
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"pileup_post: {error}", file=sys.stderr)
        sys.exit(1)
