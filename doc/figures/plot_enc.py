"""ENC against detector capacitance for the user guide"""

import copy
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from ometra import design, model  # noqa: E402

CAPACITANCES = np.arange(20.0, 401.0, 20.0)


def split(channel):
    """Total, series and parallel ENC of one channel, in electrons."""
    terms = channel.enc_terms()
    groups = {source.name: source.group for source in channel.sources()}
    series = math.sqrt(sum(value ** 2 for name, value in terms.items() if groups.get(name) == "series"))
    parallel = math.sqrt(sum(value ** 2 for name, value in terms.items() if groups.get(name) == "parallel"))
    return terms["total"], series, parallel


def main():
    out = Path(__file__).resolve().parent / "enc_cd.png"
    sizing = design.load(ROOT / "design" / "channel.toml")
    curves = {}

    # Evaluate the committed sizing over the detector capacitance
    for corner in ("tt", "ss"):
        rows = []
        for capacitance in CAPACITANCES:
            data = copy.deepcopy(sizing)
            data["operating"]["detector_capacitance"] = float(capacitance)
            rows.append(split(model.Channel(data, corner, ROOT / "build" / "gmid")))
        curves[corner] = np.array(rows)
        print(f"plot_enc: {corner} done, {rows[4][0]:.1f} e- at {CAPACITANCES[4]:g} fF")

    # Draw the total at both corners and the two groups at tt
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(CAPACITANCES, curves["tt"][:, 0], "k-", label="total, tt")
    axis.plot(CAPACITANCES, curves["ss"][:, 0], "k--", label="total, ss")
    axis.plot(CAPACITANCES, curves["tt"][:, 1], "C0-", label="series sources, tt")
    axis.plot(CAPACITANCES, curves["tt"][:, 2], "C1-", label="parallel sources, tt")
    axis.axhline(150, color="C3", lw=0.8, ls=":", label="ENC limit at 100 fF")
    axis.axvline(100, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("Sizing model, committed design/channel.toml")
    axis.set_xlim(0, CAPACITANCES[-1])
    axis.set_ylim(0, None)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_enc: wrote {out}")


if __name__ == "__main__":
    main()
