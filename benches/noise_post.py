"""Noise bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"noise_post: reading {run}")

    # Integrate the output spectrum and check its band
    spectrum = measure.read_table(run / "noise_spectrum.txt", 2)
    freq, density = spectrum[:, 0], spectrum[:, 1]
    low, high = measure.check_end_decades(freq, density)
    rms = measure.integrate_noise(freq, density)

    # Divide by the gain of the small pulse
    gain_row = measure.read_table(run / "noise_gain.txt", 3)
    if len(gain_row) != 1:
        raise measure.MeasureError("noise_gain.txt must hold exactly one pulse")
    electrons, baseline, peak = gain_row[0]
    gain = measure.pulse_gain(baseline, peak, electrons)

    print(f"output_noise_mv = {rms * 1e3:.5g}")
    print(f"gain_uv_per_e = {gain * 1e6:.5g}")
    print(f"low_decade_pct = {low * 100:.4g}")
    print(f"high_decade_pct = {high * 100:.4g}")
    print(f"enc_e = {measure.enc(rms, gain):.5g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
