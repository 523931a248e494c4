"""Noise bench post script"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import design, gmid, measure, model, noise_sources  # noqa: E402


def model_enc():
    """ENC that the sizing model predicts for the committed sizing at this run's corner, or None at a corner
    crossing, where the model has no tables."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER is not set, so the sizing model has no corner")
    if corner not in model.CORNERS:
        print(f"noise_post: {corner} is not a corner of the sizing model, so enc_model_error_pct is not printed")
        return None
    vdd, temp, _ = model.CORNERS[corner]

    # Refuse a run whose supply or temperature differs from the tables'
    for name, wanted in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp)):
        value = os.environ.get(name)
        try:
            given = float(value)
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{name} is {value!r}, not a number") from None
        if abs(given - wanted) > 1e-6:
            raise measure.MeasureError(f"{name} is {given:g}, but the model's {corner} corner is at {wanted:g}")
    try:
        channel = model.Channel(design.load(), corner)
        return channel.enc_terms()["total"]
    except (design.DesignError, gmid.TableError, model.ModelError) as error:
        raise measure.MeasureError(f"the sizing model cannot run: {error}") from None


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
    measured = measure.enc(rms, gain)
    print(f"enc_e = {measured:.5g}")

    # Split the output noise by schematic role, and print each group's share of the ENC
    parts = noise_sources.run_breakdown(run, gain)
    for group, part in parts.groups.items():
        print(f"enc_part_{noise_sources.figure_key(group)}_e = {part.enc:.4g}")
    corner = os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"
    table = run / "noise_sources_table.txt"
    table.write_text(noise_sources.format_table(parts, f"noise bench at {corner}, {run}"))
    print(f"noise_post: wrote {table}")

    # Compare the sizing model with the integrated spectrum
    predicted = model_enc()
    if predicted is None:
        return
    print(f"enc_model_e = {predicted:.5g}")
    print(f"enc_model_error_pct = {abs(predicted - measured) / measured * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
