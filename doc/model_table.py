"""Model table: the sizing model against a recorded sign-off run"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ometra import design, measure, model  # noqa: E402

RUN = ROOT / "tests" / "cases" / "model_run"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def figures_of(path):
    """name = value lines of a recorded log."""
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def measured(corner):
    points = measure.read_table(RUN / f"pulse_points_{corner}.txt", 6, header=True)
    charges, start, _, baseline, peak, peak_time = points.T
    amplitude = peak - baseline
    return {"enc": figures_of(RUN / f"noise_{corner}.txt")["enc_e"],
            "gain_1000": amplitude[0] / charges[0] * 1e6, "gain_10000": amplitude[-1] / charges[-1] * 1e6,
            "peaking": float(np.max(peak_time - start)) * 1e9,
            "linearity": measure.linearity_error(charges, amplitude)[0],
            "shift": figures_of(RUN / f"leakage_{corner}.txt")["baseline_shift_mv"]}


def predicted(corner):
    channel = model.Channel(design.load(ROOT / "design" / "channel.toml"), corner, ROOT / "build" / "gmid")
    charges = np.array(model.PULSE_CHARGES, dtype=float)
    peak, peak_time = channel.pulses(charges)
    return {"enc": channel.enc_terms()["total"], "gain_1000": peak[0] / charges[0] * 1e6,
            "gain_10000": peak[-1] / charges[-1] * 1e6, "peaking": float(np.max(peak_time)) * 1e9,
            "linearity": measure.linearity_error(charges, peak)[0],
            "shift": abs(channel.baseline_shift(10e-9)) * 1e3}


ROWS = (("ENC (e- rms)", "enc", "{:.1f}"), ("gain at 1000 e- (uV/e-)", "gain_1000", "{:.2f}"),
        ("gain at 10000 e- (uV/e-)", "gain_10000", "{:.2f}"),
        ("peaking time, slowest charge (ns)", "peaking", "{:.1f}"),
        ("linearity error (%)", "linearity", "{:.2f}"), ("baseline shift at 10 nA (mV)", "shift", "{:.2f}"))


def main():
    print("model_table: reading the recorded run and evaluating the model", file=sys.stderr)
    ours = {corner: predicted(corner) for corner in CORNERS}
    theirs = {corner: measured(corner) for corner in CORNERS}
    print("| Figure | | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for title, key, form in ROWS:
        print(f"| {title} | model | " + " | ".join(form.format(ours[c][key]) for c in CORNERS) + " |")
        print("| | measured | " + " | ".join(form.format(theirs[c][key]) for c in CORNERS) + " |")


if __name__ == "__main__":
    main()
