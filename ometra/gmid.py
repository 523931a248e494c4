"""gm/ID tables"""

import json
import math
import os
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit, spice

DEFAULT_DIR = Path("build/gmid")
GENERATOR = "ometra.gmid"

# Model section and temperature (C) of every corner
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss": ("mos_ss", 85.0),
    "ff": ("mos_ff", -40.0),
    "sf": ("mos_sf", 27.0),
    "fs": ("mos_fs", 27.0),
}
KINDS = ("nmos", "pmos")
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0, 40.0)
WIDTH = 1.0
VGS = np.round(np.arange(136) * 0.01, 2)
VDS = np.round(np.arange(1, 28) * 0.05, 2)

QUANTITIES = ("id_w", "gm_w", "gds_w", "cgg_w", "cgd_w", "cjd_w", "sid_w", "sfl_w", "vth")
LOGARITHMIC = ("id_w", "gm_w", "gds_w", "sid_w", "sfl_w")
GRIDS = ("l", "vds", "vgs")
MODEL_VALUES = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "cjd", "sid", "sfl", "vth")
BISECTIONS = 50
BOLTZMANN = 1.380649e-23


class TableError(ValueError):
    pass


# Sweep

def deck(kind, corner, length):
    """The DC sweep deck of one device at one corner and length."""
    section, temperature = CORNERS[corner]
    sign = -1 if kind == "pmos" else 1
    device = f"@n.xm.nsg13_lv_{kind}"
    vectors = " ".join(f"{device}[{name}]" for name in MODEL_VALUES)
    return f"""* gm/ID sweep of sg13_lv_{kind} at {corner}, L = {length:g} um
.lib cornerMOSlv.lib {section}
.temp {temperature:g}
Vg g 0 0
Vd d 0 {sign * VDS[0]:g}
Xm d g 0 0 sg13_lv_{kind} w={WIDTH:g}u l={length:g}u ng=1
.control
save v(g) v(d) {vectors}
dc Vg 0 {sign * VGS[-1]:g} {sign * 0.01:g} Vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * 0.05:g}
option numdgt=10
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(g) v(d) {vectors}
.endc
.end
"""


def read_sweep(path, kind):
    """Parse one wrdata file into arrays of shape (n_VDS, n_VGS), per um of width."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"ngspice wrote no sweep output at {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 1 + VGS.size * VDS.size:
        raise spice.SpiceError(f"{path} holds {len(lines) - 1} sweep points, not {VGS.size * VDS.size}")
    header = lines[0].split()
    device = f"@n.xm.nsg13_lv_{kind}"
    wanted = ["v(g)", "v(d)"] + [f"{device}[{name}]" for name in MODEL_VALUES]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise spice.SpiceError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SpiceError(f"{path} has a line that is not all numbers ({error})") from None
    if values.shape != (VGS.size * VDS.size, len(header)):
        raise spice.SpiceError(f"{path} has rows of unequal length")

    # Check the sweep order (VGS inner, VDS outer) against the grids
    column = {name: values[:, header.index(name)].reshape(VDS.size, VGS.size) for name in wanted}
    if not (np.allclose(np.abs(column["v(g)"]), VGS[None, :], atol=1e-6)
            and np.allclose(np.abs(column["v(d)"]), VDS[:, None], atol=1e-6)):
        raise spice.SpiceError(f"{path} does not follow the VGS and VDS grids")

    # Add the overlaps to the intrinsic capacitances. An AC run (nmos, L = 0.3 um, VGS = 0.5 V,
    # VDS = 0.6 V, tt) gave a gate capacitance of 2.842 fF against cgg = 1.611 fF, cgsol = 0.630 fF and
    # cgdol = 0.601 fF, and a gate-drain capacitance of 0.612 fF against cgd = 0.012 fF. PSP leaves the
    # overlaps out of cgg and cgd, so both sums are needed.
    value = {name: column[f"{device}[{name}]"] for name in MODEL_VALUES}
    values = {
        "id_w": value["ids"],
        "gm_w": value["gm"],
        "gds_w": value["gds"],
        "cgg_w": value["cgg"] + value["cgsol"] + value["cgdol"],
        "cgd_w": value["cgd"] + value["cgdol"],
        "cjd_w": value["cjd"],
        "sid_w": value["sid"],
        "sfl_w": value["sfl"],
    }

    # Store magnitudes, so that both kinds read the same way. Take them after the sums, because the
    # intrinsic cgd turns slightly negative in saturation. PSP's gm belongs to the drain terminal and
    # includes gate leakage and GIDL, while ids is the channel current alone. The PMOS gm changes sign
    # near VGS = 0 (a few pA/um), and at L = 20 and 40 um in triode at high VGS gm falls 10 to 25 %
    # below dIds/dVGS, so gm/ID is not meaningful in those corners of the table.
    tables = {name: np.abs(array) / WIDTH for name, array in values.items()}
    tables["vth"] = np.abs(value["vth"])
    return tables


def sweep_one(kind, corner, length, folder):
    """Run one (corner, kind, L) sweep in its own folder and return its arrays."""
    folder = Path(folder)
    (folder / "sweep.txt").unlink(missing_ok=True)
    spice.run(deck(kind, corner, length), folder)
    arrays = read_sweep(folder / "sweep.txt", kind)

    # Drop the raw sweep once read, because fault copies of the project copy the build folder
    (folder / "sweep.txt").unlink()
    return arrays


def check(arrays, source):
    """Raise TableError unless the arrays form a usable table."""
    missing = [name for name in GRIDS + QUANTITIES + ("metadata",) if name not in arrays]
    if missing:
        raise TableError(f"{source} lacks the arrays {', '.join(missing)}")

    # Check the grids
    for name in GRIDS:
        grid = arrays[name]
        if grid.ndim != 1 or grid.size < 2 or grid.dtype.kind != "f":
            raise TableError(f"{source}: grid {name} must be a float vector of at least two points")
        if not np.all(np.isfinite(grid)) or not np.all(np.diff(grid) > 0):
            raise TableError(f"{source}: grid {name} must be finite and strictly increasing")
    if arrays["l"][0] <= 0:
        raise TableError(f"{source}: grid l must be positive")

    # Check the quantities
    shape = (arrays["l"].size, arrays["vds"].size, arrays["vgs"].size)
    for name in QUANTITIES:
        array = arrays[name]
        if array.shape != shape or array.dtype.kind != "f":
            raise TableError(f"{source}: {name} has shape {array.shape} of {array.dtype}, not {shape} of floats")
        if not np.all(np.isfinite(array)):
            raise TableError(f"{source}: {name} holds non-finite values")
        if name in LOGARITHMIC and not np.all(array > 0):
            raise TableError(f"{source}: {name} holds values that are not positive")


def write_table(path, arrays):
    """Write one table, through a temporary name so that a reader never sees half a file."""
    path = Path(path)
    check(arrays, path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as handle:
            np.savez_compressed(handle, **arrays)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def build(out=DEFAULT_DIR, jobs=4, corners=tuple(CORNERS), kinds=KINDS, lengths=LENGTHS):
    """Sweep every (corner, kind, L) in parallel and write one table per (corner, kind)."""
    out = Path(out)
    kit.spiceinit()
    out.mkdir(parents=True, exist_ok=True)
    runs = [(corner, kind, length) for corner in corners for kind in kinds for length in lengths]
    results = {}

    # Run the sweeps, each in one ngspice process of one thread
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(sweep_one, kind, corner, length,
                               out / "runs" / f"{corner}_{kind}_l{length:g}"): (corner, kind, length)
                   for corner, kind, length in runs}
        for count, future in enumerate(as_completed(futures), 1):
            corner, kind, length = futures[future]
            results[corner, kind, length] = future.result()
            print(f"gmid: {corner} {kind} L={length:g} um done ({count}/{len(runs)})", flush=True)

    # Stack the lengths into one table per corner and kind
    written = []
    for corner in corners:
        section, temperature = CORNERS[corner]
        for kind in kinds:
            arrays = {name: np.stack([results[corner, kind, length][name] for length in lengths])
                      for name in QUANTITIES}
            arrays["l"] = np.array(lengths, dtype=float)
            arrays["vds"] = VDS.copy()
            arrays["vgs"] = VGS.copy()
            metadata = {"kit": kit.KIT, "kind": kind, "corner": corner, "section": section,
                        "temperature": temperature, "width_um": WIDTH, "ng": 1, "generator": GENERATOR}
            arrays["metadata"] = np.array(json.dumps(metadata))
            path = out / f"{corner}_{kind}.npz"
            write_table(path, arrays)
            written.append(path)
    return written


# Lookup

def _bracket(grid, value, name, unit):
    if not grid[0] <= value <= grid[-1]:
        raise TableError(f"{name} = {value:g} {unit} is outside the table, which spans "
                         f"{grid[0]:g} to {grid[-1]:g} {unit}")
    return min(int(np.searchsorted(grid, value, side="right")) - 1, grid.size - 2)


def _mix(low, high, fraction, logarithmic):
    # Return grid values untouched, because exp(log(x)) need not give back x exactly
    if fraction == 0:
        return low
    if fraction == 1:
        return high
    linear = (1 - fraction) * low + fraction * high
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp((1 - fraction) * np.log(low) + fraction * np.log(high))
    return np.where(logarithmic, geometric, linear)


class Table:
    def __init__(self, kind, corner, temperature, arrays, source):
        self.kind = kind
        self.corner = corner
        self.temperature = temperature
        self.source = source
        self.l = arrays["l"]
        self.vds = arrays["vds"]
        self.vgs = arrays["vgs"]
        self.values = np.stack([arrays[name] for name in QUANTITIES])
        self.logarithmic = np.array([name in LOGARITHMIC for name in QUANTITIES])

    def _column(self, l, vds):
        """Every quantity along the VGS grid at one L and VDS, shape (n_quantities, n_VGS)."""
        i = _bracket(self.l, l, "L", "um")
        j = _bracket(self.vds, vds, "VDS", "V")
        block = self.values[:, i:i + 2, j:j + 2, :]
        logarithmic = self.logarithmic[:, None, None]

        # Interpolate in log(L), then in VDS
        fraction = (math.log(l) - math.log(self.l[i])) / (math.log(self.l[i + 1]) - math.log(self.l[i]))
        block = _mix(block[:, 0], block[:, 1], fraction, logarithmic)
        fraction = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        return _mix(block[:, 0], block[:, 1], fraction, self.logarithmic[:, None])

    def _at_vgs(self, column, vgs):
        k = _bracket(self.vgs, vgs, "VGS", "V")
        fraction = (vgs - self.vgs[k]) / (self.vgs[k + 1] - self.vgs[k])
        return _mix(column[:, k], column[:, k + 1], fraction, self.logarithmic)

    def _result(self, l, vgs, vds, values):
        found = {"vgs": float(vgs), "vds": float(vds), "l": float(l)}
        found.update({name: float(value) for name, value in zip(QUANTITIES, values)})
        kelvin = self.temperature + 273.15
        found["gm_id"] = found["gm_w"] / found["id_w"]
        found["gm_gds"] = found["gm_w"] / found["gds_w"]
        found["ft"] = found["gm_w"] / (2 * math.pi * found["cgg_w"])
        found["gamma"] = found["sid_w"] / (4 * BOLTZMANN * kelvin * found["gm_w"])
        return found

    def point(self, l, vgs, vds):
        """Every quantity at one bias, per um of width."""
        _bracket(self.vgs, vgs, "VGS", "V")
        column = self._column(l, vds)
        return self._result(l, vgs, vds, self._at_vgs(column, vgs))

    def at_current(self, l, id_per_w, vds):
        """Solve VGS for a drain current per um of width, then return what point() would."""
        column = self._column(l, vds)
        current = column[QUANTITIES.index("id_w")]
        low, high = float(current.min()), float(current.max())
        if not low <= id_per_w <= high:
            raise TableError(f"id_per_w = {id_per_w:g} A/um is outside the table at L = {l:g} um and "
                             f"VDS = {vds:g} V, which spans {low:g} to {high:g} A/um")

        # Bisect inside the first VGS step that reaches the current
        k = int(np.argmax(current >= id_per_w))
        if k == 0:
            return self.point(l, self.vgs[0], vds)
        below, above = float(self.vgs[k - 1]), float(self.vgs[k])
        for _ in range(BISECTIONS):
            middle = 0.5 * (below + above)
            if self._at_vgs(column, middle)[QUANTITIES.index("id_w")] < id_per_w:
                below = middle
            else:
                above = middle
        return self.point(l, above, vds)


def load(kind, corner, folder=DEFAULT_DIR):
    """Read the table of one kind ("nmos" or "pmos") at one corner."""
    if kind not in KINDS:
        raise TableError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    path = Path(folder) / f"{corner}_{kind}.npz"
    if not path.is_file():
        raise TableError(f"no gm/ID table at {path}; run python3 -m ometra.cli gmid --out {folder}")

    # Read every array now, so that a damaged file fails here and not at the first lookup
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path} is not a readable npz file ({error})") from None
    check(arrays, path)

    # Check that the file is the table that was asked for
    try:
        metadata = json.loads(str(arrays["metadata"]))
        temperature = float(metadata["temperature"])
        labels = (metadata["kind"], metadata["corner"])
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} has unreadable metadata ({error})") from None
    if labels != (kind, corner):
        raise TableError(f"{path} holds the {labels[1]} {labels[0]} table, not {corner} {kind}")
    if not math.isfinite(temperature):
        raise TableError(f"{path} has a non-finite temperature")
    return Table(kind, corner, temperature, arrays, path)
