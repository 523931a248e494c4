"""gm/ID table tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from ometra import gmid, spice

BUILT = Path(__file__).resolve().parents[1] / "build" / "gmid"
BOLTZMANN = 1.380649e-23
ROOM = 300.15


def built(kind, corner="tt"):
    path = BUILT / f"{corner}_{kind}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run python3 -m ometra.cli gmid before pytest")
    return gmid.load(kind, corner, BUILT)


# Hand-made table

# Node values along each axis. The logarithmic quantities are products of one factor per axis
# and the linear ones are sums, so every interpolated value splits into one hand calculation per axis.
HAND_L = [1.0, 4.0, 16.0]
HAND_VDS = [0.1, 0.3, 0.4]
HAND_VGS = [0.0, 0.1, 0.3]
RISING = {"l": [1.0, 4.0, 64.0], "vds": [1.0, 16.0, 32.0], "vgs": [1e-6, 2e-6, 32e-6]}
STEPS = {"l": [1.0, 2.0, 5.0], "vds": [0.0, 1.0, 3.0], "vgs": [0.0, 2.0, 4.0]}

# Expected factors off the grid, worked out by hand
# L = 2 is halfway between 1 and 4 in log(L), L = 8 halfway between 4 and 16
# VDS = 0.2 is halfway in [0.1, 0.3], VDS = 0.325 a quarter into [0.3, 0.4]
# VGS = 0.05 is halfway in [0, 0.1], VGS = 0.15 a quarter into [0.1, 0.3]
RISING_AT = {
    "l": {2.0: math.sqrt(1 * 4), 8.0: math.sqrt(4 * 64)},
    "vds": {0.2: math.sqrt(1 * 16), 0.325: 16 * 2 ** 0.25},
    "vgs": {0.05: math.sqrt(1e-6 * 2e-6), 0.15: 2e-6 * 16 ** 0.25},
}
FALLING_AT = {
    "l": {2.0: math.sqrt(64 * 4), 8.0: math.sqrt(4 * 1)},
    "vds": {0.2: math.sqrt(32 * 16), 0.325: 16 * (1 / 16) ** 0.25},
    "vgs": {0.05: math.sqrt(32e-6 * 2e-6), 0.15: 2e-6 * (1 / 2) ** 0.25},
}
STEPS_AT = {
    "l": {2.0: 1.5, 8.0: 3.5},
    "vds": {0.2: 0.5, 0.325: 1.5},
    "vgs": {0.05: 1.0, 0.15: 2.5},
}
STEPS_DOWN_AT = {
    "l": {2.0: 3.5, 8.0: 1.5},
    "vds": {0.2: 2.0, 0.325: 0.75},
    "vgs": {0.05: 3.0, 0.15: 1.5},
}


def product(factors, reverse=False):
    axes = [np.array(factors[name][::-1] if reverse else factors[name]) for name in ("l", "vds", "vgs")]
    return axes[0][:, None, None] * axes[1][None, :, None] * axes[2][None, None, :]


def total(steps, reverse=False):
    axes = [np.array(steps[name][::-1] if reverse else steps[name]) for name in ("l", "vds", "vgs")]
    return axes[0][:, None, None] + axes[1][None, :, None] + axes[2][None, None, :]


def hand_arrays(kind="nmos", corner="tt"):
    current = product(RISING)
    gm = 10 * current
    arrays = {
        "l": np.array(HAND_L), "vds": np.array(HAND_VDS), "vgs": np.array(HAND_VGS),
        "id_w": current,
        "gm_w": gm,
        "gds_w": product(RISING, reverse=True),
        "cgg_w": total(STEPS) * 1e-15,
        "cgd_w": total(STEPS, reverse=True) * 1e-15,
        "cjd_w": np.full(current.shape, 0.3e-15),
        "sid_w": 4 * BOLTZMANN * ROOM * 0.8 * gm,
        "sfl_w": product(RISING, reverse=True) * 1e-12,
        "vth": total(STEPS) * 0.1,
        "metadata": np.array(json.dumps({"kit": "ihp-sg13g2", "kind": kind, "corner": corner,
                                         "section": f"mos_{corner}", "temperature": 27.0,
                                         "generator": "tests/test_gmid.py"})),
    }
    return arrays


def write_hand(folder, arrays=None, name="tt_nmos.npz"):
    path = Path(folder) / name
    with open(path, "wb") as handle:
        np.savez(handle, **(hand_arrays() if arrays is None else arrays))
    return path


OFF_GRID = [(2.0, 0.2, 0.05), (8.0, 0.325, 0.15), (2.0, 0.325, 0.15), (8.0, 0.2, 0.05)]


@pytest.mark.parametrize("l, vds, vgs", OFF_GRID)
def test_interpolation_by_hand(tmp_path, l, vds, vgs):
    print(f"interpolate the hand-made table at L = {l} um, VDS = {vds} V, VGS = {vgs} V")
    write_hand(tmp_path)
    found = gmid.load("nmos", "tt", tmp_path).point(l, vgs, vds)
    rising = RISING_AT["l"][l] * RISING_AT["vds"][vds] * RISING_AT["vgs"][vgs]
    falling = FALLING_AT["l"][l] * FALLING_AT["vds"][vds] * FALLING_AT["vgs"][vgs]
    steps = STEPS_AT["l"][l] + STEPS_AT["vds"][vds] + STEPS_AT["vgs"][vgs]
    steps_down = STEPS_DOWN_AT["l"][l] + STEPS_DOWN_AT["vds"][vds] + STEPS_DOWN_AT["vgs"][vgs]

    # Check log interpolation, rising and falling
    assert found["id_w"] == pytest.approx(rising, rel=1e-12)
    assert found["gm_w"] == pytest.approx(10 * rising, rel=1e-12)
    assert found["gds_w"] == pytest.approx(falling, rel=1e-12)
    assert found["sfl_w"] == pytest.approx(falling * 1e-12, rel=1e-12)

    # Check linear interpolation, rising and falling
    assert found["cgg_w"] == pytest.approx(steps * 1e-15, rel=1e-12)
    assert found["cgd_w"] == pytest.approx(steps_down * 1e-15, rel=1e-12)
    assert found["vth"] == pytest.approx(steps * 0.1, rel=1e-12)
    assert found["cjd_w"] == pytest.approx(0.3e-15, rel=1e-12)

    # Check the derived figures
    assert found["gm_id"] == pytest.approx(10.0, rel=1e-12)
    assert found["gm_gds"] == pytest.approx(10 * rising / falling, rel=1e-12)
    assert found["ft"] == pytest.approx(10 * rising / (2 * math.pi * steps * 1e-15), rel=1e-12)
    assert found["gamma"] == pytest.approx(0.8, rel=1e-12)
    assert (found["l"], found["vds"], found["vgs"]) == (l, vds, vgs)


def test_grid_points_return_stored_values(tmp_path):
    print("read every node of a hand-made table of random values, which must come back exactly")
    arrays = hand_arrays()
    generator = np.random.default_rng(7)
    for name in gmid.QUANTITIES:
        arrays[name] = arrays[name] * generator.uniform(0.5, 2.0, arrays[name].shape)
    write_hand(tmp_path, arrays)
    table = gmid.load("nmos", "tt", tmp_path)
    for i, l in enumerate(HAND_L):
        for j, vds in enumerate(HAND_VDS):
            for k, vgs in enumerate(HAND_VGS):
                found = table.point(l, vgs, vds)
                for name in gmid.QUANTITIES:
                    assert found[name] == arrays[name][i, j, k], (name, l, vds, vgs)


def test_grid_points_of_the_built_table():
    print("read nodes of the built tt nmos table, first, inner and last, which must come back exactly")
    table = built("nmos")
    stored = np.load(BUILT / "tt_nmos.npz")
    for i, j, k in [(0, 0, 0), (2, 10, 45), (5, 13, 77), (9, 26, 135)]:
        found = table.point(stored["l"][i], stored["vgs"][k], stored["vds"][j])
        for name in gmid.QUANTITIES:
            assert found[name] == stored[name][i, j, k], (name, i, j, k)


@pytest.mark.parametrize("l, vds, target, vgs", [
    (1.0, 0.1, 4e-6, 0.15),
    (1.0, 0.1, 1.5e-6, 0.1 * math.log(1.5) / math.log(2)),
    (1.0, 0.1, 2e-6, 0.1),
    (1.0, 0.1, 1e-6, 0.0),
    (1.0, 0.1, 32e-6, 0.3),
    (2.0, 0.2, 32e-6, 0.15),
])
def test_at_current_by_hand(tmp_path, l, vds, target, vgs):
    print(f"solve VGS for {target:g} A/um at L = {l} um, VDS = {vds} V on the hand-made table, expect {vgs:.6f} V")
    write_hand(tmp_path)
    found = gmid.load("nmos", "tt", tmp_path).at_current(l, target, vds)
    assert found["vgs"] == pytest.approx(vgs, abs=1e-12)
    assert found["id_w"] == pytest.approx(target, rel=1e-9)


# Built tables

def test_built_tables_cover_every_corner():
    print("load all ten built tables and check their grids and temperatures")
    for corner, (section, temperature) in gmid.CORNERS.items():
        for kind in gmid.KINDS:
            table = built(kind, corner)
            assert (table.kind, table.corner, table.temperature) == (kind, corner, temperature)
            assert table.values.shape[1:] == (len(gmid.LENGTHS), 27, 136)
            assert list(table.l) == list(gmid.LENGTHS)
            assert table.vgs[0] == 0 and table.vgs[-1] == 1.35
            assert table.vds[0] == 0.05 and table.vds[-1] == 1.35
            metadata = json.loads(str(np.load(table.source)["metadata"]))
            assert metadata["kit"] == "ihp-sg13g2" and metadata["section"] == section


REFERENCE = """* {kind} reference at one bias
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 {vg} ac 1
Vd d 0 {vd}
Xm d g 0 0 sg13_lv_{kind} w=1u l=0.3u ng=1
Hsense out 0 Vd 1
.control
save all {device}[ids] {device}[gm] {device}[sid] {device}[sfl]
op
let ids = abs({device}[ids])
let gm = abs({device}[gm])
let sid = {device}[sid]
let sfl = {device}[sfl]
echo "ids = $&ids"
echo "gm = $&gm"
echo "sid = $&sid"
echo "sfl = $&sfl"
noise v(out) Vg lin 1 1000 1000
setplot noise1
let drain_noise = onoise_spectrum^2
echo "drain_noise = $&drain_noise"
ac lin 1 1meg 1meg
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
echo "cgg = $&cgg"
alter Vg ac 0
alter Vd ac 1
ac lin 1 1meg 1meg
let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)
echo "cgd = $&cgd"
.endc
.end
"""


@pytest.mark.parametrize("kind", gmid.KINDS)
def test_point_matches_simulation(tmp_path, kind):
    vgs, vds = 0.455, 0.575
    print(f"compare the tt {kind} table at L = 0.3 um, VGS = {vgs} V, VDS = {vds} V with op, noise and ac runs")
    table = built(kind)
    sign = -1 if kind == "pmos" else 1
    deck = REFERENCE.format(kind=kind, vg=sign * vgs, vd=sign * vds, device=f"@n.xm.nsg13_lv_{kind}")
    figures = spice.figures(spice.run(deck, tmp_path))
    found = table.point(0.3, vgs, vds)

    # Take the flicker PSD at 1 Hz from the drain noise at 1 kHz, with ef = 1
    flicker = (figures["drain_noise"] - figures["sid"]) * 1000
    gamma = figures["sid"] / (4 * BOLTZMANN * ROOM * figures["gm"])
    print(f"  gm/ID  table {found['gm_id']:.4f} 1/V, op {figures['gm'] / figures['ids']:.4f} 1/V")
    print(f"  id_w   table {found['id_w']:.5g} A/um, op {figures['ids']:.5g} A")
    print(f"  gamma  table {found['gamma']:.4f}, op {gamma:.4f}")
    print(f"  sfl_w  table {found['sfl_w']:.4g}, op {figures['sfl']:.4g}, noise {flicker:.4g} A^2/Hz at 1 Hz")
    print(f"  cgg_w  table {found['cgg_w']:.4g}, ac {figures['cgg']:.4g} F")
    print(f"  cgd_w  table {found['cgd_w']:.4g}, ac {figures['cgd']:.4g} F")
    assert found["gm_id"] == pytest.approx(figures["gm"] / figures["ids"], rel=0.02)
    assert found["id_w"] == pytest.approx(figures["ids"], rel=0.03)
    assert found["gamma"] == pytest.approx(gamma, rel=0.03)
    assert found["sfl_w"] == pytest.approx(figures["sfl"], rel=0.05)
    assert found["sfl_w"] == pytest.approx(flicker, rel=0.05)
    assert found["cgg_w"] == pytest.approx(figures["cgg"], rel=0.03)
    assert found["cgd_w"] == pytest.approx(figures["cgd"], rel=0.03)


@pytest.mark.parametrize("kind, l, vgs, vds", [
    ("nmos", 0.3, 0.455, 0.575),
    ("nmos", 0.7, 0.155, 1.02),
    ("nmos", 27.0, 1.205, 0.075),
    ("pmos", 0.3, 0.455, 0.575),
    ("pmos", 3.3, 0.612, 0.333),
])
def test_at_current_inverts_point(kind, l, vgs, vds):
    print(f"solve {kind} VGS back from the current at L = {l} um, VGS = {vgs} V, VDS = {vds} V")
    table = built(kind)
    forward = table.point(l, vgs, vds)
    back = table.at_current(l, forward["id_w"], vds)
    assert back["vgs"] == pytest.approx(vgs, abs=1e-9)
    for name in gmid.QUANTITIES:
        assert back[name] == pytest.approx(forward[name], rel=1e-6), name


# Limits

EDGES = [
    ("L", (0.13, 0.6, 0.6), (0.1299, 0.6, 0.6)),
    ("L", (40.0, 0.6, 0.6), (40.01, 0.6, 0.6)),
    ("VGS", (0.3, 0.0, 0.6), (0.3, -0.001, 0.6)),
    ("VGS", (0.3, 1.35, 0.6), (0.3, 1.351, 0.6)),
    ("VDS", (0.3, 0.6, 0.05), (0.3, 0.6, 0.0499)),
    ("VDS", (0.3, 0.6, 1.35), (0.3, 0.6, 1.351)),
]


@pytest.mark.parametrize("name, inside, outside", EDGES, ids=[f"{e[0]}-{e[2]}" for e in EDGES])
def test_bias_limits(name, inside, outside):
    print(f"accept {name} at the edge of the table {inside} and refuse it just past {outside}")
    table = built("nmos")
    table.point(*inside)
    with pytest.raises(gmid.TableError, match=rf"{name} = .* outside the table"):
        table.point(*outside)


@pytest.mark.parametrize("l, vds", [(0.3, 0.6), (0.7, 1.02), (0.13, 0.05), (40.0, 1.35)])
def test_current_limits(l, vds):
    print(f"accept the smallest and largest current per um at L = {l} um, VDS = {vds} V, refuse 0.1 % past them")
    table = built("nmos")
    low = table.point(l, 0.0, vds)["id_w"]
    high = table.point(l, 1.35, vds)["id_w"]
    assert table.at_current(l, low, vds)["vgs"] == pytest.approx(0.0, abs=1e-9)
    assert table.at_current(l, high, vds)["vgs"] == pytest.approx(1.35, abs=1e-9)
    for current in (low * 0.999, high * 1.001):
        with pytest.raises(gmid.TableError, match=r"id_per_w = .* outside the table .* A/um"):
            table.at_current(l, current, vds)
    with pytest.raises(gmid.TableError, match="L = "):
        table.at_current(0.1, low, vds)
    with pytest.raises(gmid.TableError, match="VDS = "):
        table.at_current(l, low, 1.4)


# Bad table files

def missing_array(arrays):
    del arrays["cgd_w"]
    return arrays


def nan_array(arrays):
    arrays["sfl_w"][1, 2, 1] = np.nan
    return arrays


def short_array(arrays):
    arrays["gm_w"] = arrays["gm_w"][:, :2, :]
    return arrays


def zero_current(arrays):
    arrays["id_w"][0, 0, 0] = 0.0
    return arrays


def other_corner(arrays):
    arrays["metadata"] = np.array(json.dumps({"kind": "nmos", "corner": "ss", "temperature": 85.0}))
    return arrays


@pytest.mark.parametrize("damage, words", [
    (missing_array, "lacks the arrays cgd_w"),
    (nan_array, "sfl_w holds non-finite values"),
    (short_array, "gm_w has shape"),
    (zero_current, "id_w holds values that are not positive"),
    (other_corner, "holds the ss nmos table"),
], ids=["missing-array", "nan", "wrong-shape", "zero-current", "wrong-corner"])
def test_damaged_arrays_fail(tmp_path, damage, words):
    print(f"refuse a table whose arrays are damaged ({words})")
    path = write_hand(tmp_path, damage(hand_arrays()))
    with pytest.raises(gmid.TableError, match=words) as caught:
        gmid.load("nmos", "tt", tmp_path)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    print("refuse a folder without the table, and name the command that builds it")
    with pytest.raises(gmid.TableError, match=r"tt_nmos\.npz; run python3 -m ometra.cli gmid"):
        gmid.load("nmos", "tt", tmp_path)


def test_random_bytes_fail(tmp_path):
    print("refuse a table file of random bytes")
    path = tmp_path / "tt_nmos.npz"
    path.write_bytes(np.random.default_rng(3).bytes(4000))
    with pytest.raises(gmid.TableError, match=f"{path} is not a readable npz"):
        gmid.load("nmos", "tt", tmp_path)


@pytest.mark.parametrize("keep", [0.3, 0.9])
def test_truncated_file_fails(tmp_path, keep):
    print(f"refuse a table file cut to {keep:.0%} of its length")
    path = write_hand(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(gmid.TableError, match=f"{path} is not a readable npz"):
        gmid.load("nmos", "tt", tmp_path)


def test_unknown_kind_and_corner_fail(tmp_path):
    print("refuse a kind or corner that has no table")
    write_hand(tmp_path)
    with pytest.raises(gmid.TableError, match="kind 'jfet'"):
        gmid.load("jfet", "tt", tmp_path)
    with pytest.raises(gmid.TableError, match="corner 'xx'"):
        gmid.load("nmos", "xx", tmp_path)


# Sweep decks and output

def test_decks_name_section_and_temperature():
    print("write the sweep deck of every corner with its model section and temperature")
    for corner, (section, temperature) in gmid.CORNERS.items():
        text = gmid.deck("pmos", corner, 20.0)
        assert f".lib cornerMOSlv.lib {section}\n" in text
        assert f".temp {temperature:g}\n" in text
        assert "sg13_lv_pmos w=1u l=20u ng=1" in text
        assert "dc Vg 0 -1.35 -0.01 Vd -0.05 -1.35 -0.05" in text


def test_garbled_sweep_output_fails(tmp_path):
    print("refuse sweep output with a garbled line or missing rows")

    # Sweep one length again, because the build drops its raw sweeps once they are read
    spice.run(gmid.deck("nmos", "tt", 0.3), tmp_path / "run")
    source = tmp_path / "run" / "sweep.txt"
    lines = source.read_text().splitlines()
    assert gmid.read_sweep(source, "nmos")["id_w"].shape == (27, 136)

    # Garble one number, then drop the last row
    garbled = lines[:]
    garbled[100] = garbled[100].replace("e-", "x-", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    with pytest.raises(spice.SpiceError, match="not all numbers"):
        gmid.read_sweep(tmp_path / "garbled.txt", "nmos")
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SpiceError, match="3671 sweep points"):
        gmid.read_sweep(tmp_path / "short.txt", "nmos")
