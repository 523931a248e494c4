"""Supply step bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402

# Share of the step by which a supply may miss its intended move
STEP_TOLERANCE = 0.01

# Steps of VDDA and VCOL in each transient, in units of the bench's step
RUNS = {"gain": (0, 0), "whole": (1, 1), "pixel": (1, 0)}


def excursion(run, name, event, stop, step):
    """Signed greatest deviation of OUT in one transient and its time, once each supply is seen to have
    moved as the transient intends."""
    time, out, vdda, vcol = measure.read_table(run / f"supply_step_{name}.txt", 4).T
    deviation, when = measure.step_excursion(time, out, event, stop)
    for supply, volts, units in (("VDDA", vdda, RUNS[name][0]), ("VCOL", vcol, RUNS[name][1])):
        before, after = np.interp([event, stop], time, volts)
        if abs(after - before - units * step) > STEP_TOLERANCE * step:
            raise measure.MeasureError(f"the {name} run moved {supply} by {(after - before) * 1e3:.4g} mV, "
                                       f"not {units * step * 1e3:g} mV")
    return deviation, when


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"supply_step_post: reading {run}")
    setup = measure.read_table(run / "supply_step_setup.txt", 4, header=True)
    if len(setup) != 1:
        raise measure.MeasureError(f"supply_step_setup.txt holds {len(setup)} rows, not 1")
    event, stop, charge, step = (float(value) for value in setup[0])
    if step <= 0:
        raise measure.MeasureError(f"the supply step must be positive, not {step:g} V")

    # Find the charge gain from the pulse
    deviation, when = excursion(run, "gain", event, stop, step)
    gain = measure.pulse_gain(0.0, deviation, charge)
    figures = [("gain_uv_per_e", f"{gain * 1e6:.5g}"), ("gain_peak_ns", f"{(when - event) * 1e9:.4g}")]

    # Refer each step's excursion to the input, per mV of step
    for name, label in (("whole", "supply_step"), ("pixel", "pixel_step")):
        deviation, when = excursion(run, name, event, stop, step)
        per_mv = deviation / gain / (step * 1e3)
        figures += [(f"{label}_peak_ns", f"{(when - event) * 1e9:.4g}"),
                    (f"{label}_signed_e_per_mv", f"{per_mv:.5g}"),
                    (f"{label}_e_per_mv", f"{abs(per_mv):.5g}")]

    # Print only once every run has been read
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"supply_step_post: {error}", file=sys.stderr)
        sys.exit(1)
