"""gm/ID plot for the user guide"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from ometra import gmid  # noqa: E402

LENGTHS = (0.13, 0.3, 1.0, 4.0, 40.0)
VDS = 0.6


def main():
    out = Path(__file__).resolve().parent / "gmid_tt.png"
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)

    # Draw gm/ID against current density for each kind and length
    for axis, kind in zip(axes, ("nmos", "pmos")):
        table = gmid.load(kind, "tt", ROOT / "build" / "gmid")
        print(f"plot_gmid: {kind} at tt, VDS = {VDS} V")
        for length in LENGTHS:
            density, efficiency = [], []
            for vgs in np.arange(0.05, 1.2, 0.01):
                point = table.point(length, vgs, VDS)
                density.append(point["id_w"])
                efficiency.append(point["gm_id"])
            axis.semilogx(density, efficiency, label=f"L = {length:g} um")
        axis.set_title(f"sg13_lv_{kind}, tt, 27 C, |VDS| = {VDS} V")
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlim(1e-12, 1e-3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(0, 35)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_gmid: wrote {out}")


if __name__ == "__main__":
    main()
