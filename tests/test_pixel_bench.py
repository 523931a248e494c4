"""Pixel bench post script tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ometra import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pixel_bench"

# Half of VDDD in the cases
HALF = 0.6

# Columns of the waveform files
HIT_OUT, TRIM0, MASK = 1, 7, 9

FIRE, QUIET, MASKED = "pixel_1500_0", "pixel_500_0", "pixel_1500_1"


def pixel_run(folder):
    for path in CASES.iterdir():
        if path.name != "README.md":
            shutil.copy(path, folder / path.name)
    return folder


def reshape(path, column, points):
    """Set one column of a waveform file to a piecewise-linear wave given in ns, adding its corners to the
    time grid of the other columns."""
    table = np.loadtxt(path)
    corners = np.array([time * 1e-9 for time, _ in points])
    inside = corners[(corners >= table[0, 0]) & (corners <= table[-1, 0])]
    time = np.unique(np.round(np.concatenate([table[:, 0], inside]), 15))
    fresh = np.column_stack([np.interp(time, table[:, 0], table[:, index]) for index in range(table.shape[1])])
    fresh[:, column] = np.interp(time, corners, [volts for _, volts in points])
    np.savetxt(path, fresh, fmt="%.10e")


def run_post(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pixel_post.py")], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures_of(folder):
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    return spice.figures(done.stdout)


def test_recorded_cases(tmp_path):
    print("the fixture's masked case is quiet, its unmasked 1500 e- case fires and 500 e- stays quiet")
    found = figures_of(pixel_run(tmp_path))
    assert found["fires_1500"] == 1 and found["fires_500"] == 0 and found["masked_fires_1500"] == 0
    assert found["masked_hit_fired"] == 1
    assert found["fire_delay_1500_ns"] == pytest.approx(39.5)
    assert found["tot_1500_ns"] == pytest.approx(241)

    # Check the configuration read back from the latches
    for case in ("fire", "quiet", "masked"):
        assert found[f"{case}_code_written"] == 8 and found[f"{case}_inj_en_written"] == 1
    assert found["fire_mask_written"] == 0 and found["masked_mask_written"] == 1
    assert found["vcal_inj_en_written"] == 0 and found["config_errors"] == 0

    # 500 e- peaks at 14 mV, the first write moves OUT by 5.6 mV and leaves it 0.14 mV higher, the second
    # moves it by 8.4 mV, the unmasked OUT carries 0.5 mV more at the HIT_OUT edge, and VCAL adds -112 uV
    # to a drift of -0.5 uV per 100 ns
    print(f"gain {found['gain_uv_per_e']} uV/e-, write {found['latch_write_excursion_e']} e-, "
          f"VCAL {found['vcal_in_e_per_v']} e-/V")
    assert found["gain_uv_per_e"] == pytest.approx(28)
    assert found["latch_write_excursion_e"] == pytest.approx(200)
    assert found["latch_write_shift_e"] == pytest.approx(5)
    assert found["second_write_excursion_e"] == pytest.approx(300)
    assert found["write_fired"] == 0
    assert found["hit_kick_mv"] == pytest.approx(0.5)
    assert found["vcal_in_e_per_v"] == pytest.approx(0.112e-3 / 28e-6 / 1.2, rel=1e-3)
    assert found["vcal_in_signed_e_per_v"] > 0
    assert found["vcal_peak_ns"] == pytest.approx(25)
    assert found["opening_drift_e"] == 0


def test_case_order_does_not_matter(tmp_path):
    print("the setup rows in reverse order give the same verdicts")
    folder = pixel_run(tmp_path)
    setup = folder / "pixel_setup.txt"
    header, *rows = setup.read_text().splitlines()
    setup.write_text("\n".join([header, *rows[::-1]]) + "\n")
    found = figures_of(folder)
    assert found["fires_1500"] == 1 and found["fires_500"] == 0 and found["masked_fires_1500"] == 0


def test_swapped_mask_files_swap_the_verdicts(tmp_path):
    print("the masked waveform under the unmasked name fails to fire, the firing one under the masked name fires")
    folder = pixel_run(tmp_path)
    (folder / FIRE).rename(folder / "held")
    (folder / MASKED).rename(folder / FIRE)
    (folder / "held").rename(folder / MASKED)
    found = figures_of(folder)
    assert found["fires_1500"] == 0 and found["masked_fires_1500"] == 1
    assert found["config_errors"] == 2


@pytest.mark.parametrize("name, figure, value", [
    (QUIET, "fires_500", 1),
    (MASKED, "masked_fires_1500", 1),
    (FIRE, "fires_1500", 0),
], ids=["quiet", "masked", "charged"])
def test_hit_out_high_at_the_opening(tmp_path, name, figure, value):
    print(f"HIT_OUT high until 10 ns after the opening: {figure} must read {value}")
    folder = pixel_run(tmp_path)
    points = [(0, 1.2), (910, 1.2), (911, 0)]
    if name == FIRE:
        points += [(1039, 0), (1040, 1.2), (1280, 1.2), (1281, 0)]
    reshape(folder / name, HIT_OUT, points)
    assert figures_of(folder)[figure] == value


@pytest.mark.parametrize("name, figure, offset, value", [
    (FIRE, "fires_1500", 1e-3, 1),
    (FIRE, "fires_1500", -1e-3, 0),
    (QUIET, "fires_500", 1e-3, 1),
    (QUIET, "fires_500", -1e-3, 0),
    (MASKED, "masked_fires_1500", 1e-3, 1),
    (MASKED, "masked_fires_1500", -1e-3, 0),
], ids=["fire-above", "fire-below", "quiet-above", "quiet-below", "masked-above", "masked-below"])
def test_hit_out_just_past_half_the_supply(tmp_path, name, figure, offset, value):
    print(f"HIT_OUT peaking {offset * 1e3:+g} mV from VDDD/2 after the charge: {figure} must read {value}")
    folder = pixel_run(tmp_path)
    reshape(folder / name, HIT_OUT, [(0, 0), (1039, 0), (1040, HALF + offset), (1280, HALF + offset), (1281, 0)])
    assert figures_of(folder)[figure] == value


@pytest.mark.parametrize("name, points", [
    (FIRE, [(0, 0), (101, 0), (102, 1.2), (150, 1.2), (151, 0), (1039, 0), (1040, 1.2), (1280, 1.2), (1281, 0)]),
    (QUIET, [(0, 0), (1660, 0), (1661, 1.2), (1700, 1.2), (1701, 0)]),
], ids=["first-write", "second-write"])
def test_hit_out_during_a_write(tmp_path, name, points):
    print(f"HIT_OUT pulsing during a write in {name} is reported and leaves the window's verdicts alone")
    folder = pixel_run(tmp_path)
    reshape(folder / name, HIT_OUT, points)
    found = figures_of(folder)
    assert found["write_fired"] == 1
    assert found["fires_1500"] == 1 and found["fires_500"] == 0 and found["masked_fires_1500"] == 0


def test_wrong_write_is_counted(tmp_path):
    print("TRIM0 left high in the firing case and MASK at mid-rail in the masked case")
    folder = pixel_run(tmp_path)
    reshape(folder / FIRE, TRIM0, [(0, 1.2), (1600, 1.2)])
    reshape(folder / MASKED, MASK, [(0, 0), (100, 0), (101, 0.6), (1600, 0.6)])
    found = figures_of(folder)
    assert found["fire_code_written"] == 9
    assert found["masked_mask_written"] == -1
    assert found["config_errors"] == 2


@pytest.mark.parametrize("name", ["pixel_setup.txt", "pixel_vcal.txt", FIRE, QUIET, MASKED])
def test_missing_file(tmp_path, name):
    print(f"the post script must fail without {name}")
    folder = pixel_run(tmp_path)
    (folder / name).unlink()
    done = run_post(folder)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "no data file" in done.stderr
    assert "fires_1500" not in done.stdout


@pytest.mark.parametrize("name, spoil, words", [
    (QUIET, lambda text: text.replace("e-07", "e-O7", 1), "not a number"),
    (FIRE, lambda text: text.rsplit(" ", 1)[0] + "\n", "fields, not 12"),
    ("pixel_setup.txt", lambda text: text.replace("\n500 8 1 0", "\n1500 8 1 1"), "must run"),
    ("pixel_setup.txt", lambda text: text.replace("9E-07", "1.1E-06", 1), "open before the charge"),
    ("pixel_vcal.txt", lambda text: text.replace("2.5E-06", "1.65E-06"), "out of order"),
], ids=["garbled-number", "short-row", "case-twice", "window-after-charge", "step-before-strobe"])
def test_garbled_file(tmp_path, name, spoil, words):
    print(f"the post script must fail on a spoiled {name} with: {words}")
    folder = pixel_run(tmp_path)
    path = folder / name
    path.write_text(spoil(path.read_text()))
    done = run_post(folder)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert words in done.stderr
    assert "fires_1500" not in done.stdout
