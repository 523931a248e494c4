"""Noise check post script"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"noise_check_post: reading {run}")
    setup = measure.read_table(run / "noise_check_setup.txt", 3, header=True)
    if len(setup) != 1:
        raise measure.MeasureError("noise_check_setup.txt must hold exactly one transient")
    step, settle, stop = setup[0]
    if not (0 < step and 0 < settle < stop):
        raise measure.MeasureError(f"the transient's step {step:g} s, settling {settle:g} s and end {stop:g} s "
                                   "do not leave a window")

    # Take the transient's rms over the window, about its mean
    time, volts = measure.read_table(run / "noise_check_out.txt", 2).T
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the transient ends at {time[-1]:g} s, before {stop:g} s")
    transient, _ = measure.waveform_rms(time, volts, settle)

    # Integrate .noise over the band that the window and the sources' step resolve
    spectrum = measure.read_table(run / "noise_check_spectrum.txt", 2)
    freq, density = spectrum[:, 0], spectrum[:, 1]
    low, high = 1 / (stop - settle), 1 / (2 * step)
    reference = measure.band_rms(freq, density, low, high)

    # Estimate how far a window of this length scatters the rms of Gaussian noise with this spectrum
    inside = (freq >= low) & (freq <= high)
    power = density[inside] ** 2
    scatter = 0.5 * math.sqrt(np.trapezoid(power ** 2, freq[inside]) / (stop - settle)) / reference ** 2

    error = (transient / reference - 1) * 100
    print(f"band_low_khz = {low / 1e3:.4g}")
    print(f"band_high_mhz = {high / 1e6:.4g}")
    print(f"transient_rms_mv = {transient * 1e3:.5g}")
    print(f"noise_rms_mv = {reference * 1e3:.5g}")
    print(f"window_scatter_pct = {scatter * 100:.3g}")
    print(f"trnoise_error_signed_pct = {error:.4g}")
    print(f"trnoise_error_pct = {abs(error):.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"noise_check_post: {error}", file=sys.stderr)
        sys.exit(1)
