"""Testbench tests"""

import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ometra import design, measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ROOT / "build" / "gmid"
KT = 1.380649e-23 * 300.15
Q_E = 1.602176634e-19


def source_lines(deck):
    """The charge parameters and the signal source of a bench, as the deck writes them."""
    text = (BENCHES / deck).read_text()
    params = [line for line in text.splitlines() if line.startswith(".param") and "electrons" in line]
    sources = [line for line in text.splitlines() if line.startswith("Isig ")]
    assert len(params) == 1 and len(sources) == 1, f"{deck}: expected one charge .param line and one Isig"
    return params[0], sources[0]


@pytest.mark.parametrize("deck, electrons", [("pulse.sp", 1000), ("pulse.sp", 10000), ("noise.sp", 200),
                                             ("fire.sp", 500), ("fire.sp", 1500)])
def test_injected_charge_by_hand(tmp_path, deck, electrons):
    print(f"integrate the signal current of {deck} at {electrons} e-")
    param, source = source_lines(deck)

    # Run the deck's own source into a 0 V probe and integrate what flows
    text = "\n".join([
        "* charge of the bench's signal source",
        param,
        source.replace("Isig DET 0", "Isig PROBE 0"),
        "Vprobe PROBE 0 dc 0",
        ".control",
        f"alterparam electrons = {electrons}",
        "reset",
        "tran 0.01n 160n",
        "let flow = integ(-i(vprobe))",
        "let charge_e = flow[length(flow) - 1] / 1.602e-19",
        "let direction = mean(-i(vprobe))",
        'echo "charge_e = $&charge_e"',
        'echo "direction = $&direction"',
        ".endc",
        ".end",
    ])
    found = spice.figures(spice.run(text, tmp_path))

    # Electrons leave the detector node, so the source pushes current from DET to ground
    assert found["charge_e"] == pytest.approx(electrons, rel=2e-3)
    assert found["direction"] > 0


def test_noise_integration_against_ngspice(tmp_path):
    print("integrate the .noise spectrum of 1 kOhm on 1 pF and compare with ngspice's total and kT/C")
    text = "\n".join([
        "* thermal noise of an RC low-pass",
        "Vin IN 0 dc 0 ac 1",
        "R1 IN OUT 1k",
        "C1 OUT 0 1p",
        ".control",
        "noise v(out) Vin dec 40 1 1T",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        "setplot noise2",
        'echo "total_v = $&onoise_total"',
        ".endc",
        ".end",
    ])
    found = spice.figures(spice.run(text, tmp_path))
    spectrum = measure.read_table(tmp_path / "spectrum.txt", 2)
    ours = measure.integrate_noise(spectrum[:, 0], spectrum[:, 1])
    print(f"ours {ours * 1e6:.3f} uV, ngspice {found['total_v'] * 1e6:.3f} uV, kT/C {math.sqrt(KT / 1e-12) * 1e6:.3f} uV")
    assert ours == pytest.approx(found["total_v"], rel=2e-3)
    assert ours == pytest.approx(math.sqrt(KT / 1e-12), rel=5e-3)


CORNER_ENV = {
    "tt": {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"},
    "ss": {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85"},
}


def copy_noise_sources(folder):
    """The noise summary and the cells of the extracted channel's run at tt, which the noise post script
    splits by role beside the recorded spectrum."""
    for name in ("noise_sources.txt", "cells.spice"):
        shutil.copy(CASES / "noise_run_tt" / name, Path(folder) / name)


def run_post(script, folder, corner="tt", **extra):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin", **CORNER_ENV[corner], **extra}
    return subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, capture_output=True, text=True, env=env)


def test_pulse_post_on_recorded_sweep(tmp_path):
    print("run the pulse post script on the sweep recorded at tt")
    shutil.copy(CASES / "pulse_points_tt.txt", tmp_path / "pulse_points.txt")
    done = run_post("pulse_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)

    # The 1000 e- peak at 74.82 ns sits 54.82 ns after the charge started at 20 ns
    assert found["peaking_time_ns"] == pytest.approx(54.82, abs=1e-6)
    assert found["peaking_slowest_charge_e"] == 1000
    points = np.loadtxt(tmp_path / "pulse_points.txt", skiprows=1)
    amplitude = points[:, 4] - points[:, 3]
    slope, intercept = np.polyfit(points[:, 0], amplitude, 1)
    assert found["gain_mv_per_ke"] == pytest.approx(slope * 1e6, rel=1e-4)
    assert found["linearity_error_pct"] < 1


def test_noise_post_on_recorded_runs(tmp_path):
    print("run the noise post script on the spectra recorded at tt and ss")
    for corner, passes in (("tt", True), ("ss", False)):
        folder = tmp_path / corner
        folder.mkdir()
        shutil.copy(CASES / f"noise_spectrum_{corner}.txt", folder / "noise_spectrum.txt")
        shutil.copy(CASES / f"noise_gain_{corner}.txt", folder / "noise_gain.txt")
        copy_noise_sources(folder)
        done = run_post("noise_post.py", folder, corner)
        if passes:
            assert done.returncode == 0, done.stderr
            found = spice.figures(done.stdout)
            assert found["enc_e"] == pytest.approx(found["output_noise_mv"] * 1e3 / found["gain_uv_per_e"], rel=1e-3)
            assert found["enc_e"] == pytest.approx(196.3, rel=1e-3)

            # The model's error is its distance from the measured ENC, in percent of the latter
            error = abs(found["enc_model_e"] - found["enc_e"]) / found["enc_e"] * 100
            print(f"model {found['enc_model_e']} e- against {found['enc_e']} e-: {found['enc_model_error_pct']} %")
            assert found["enc_model_error_pct"] == pytest.approx(error, rel=1e-3, abs=1e-3)
            assert "enc_part_column_fold_line_e" in found
        else:
            # The slow corner's spectrum holds 1.22 % in its lowest decade, so the bench must fail
            assert done.returncode == 1
            assert "lowest decade holds 1.22 %" in done.stderr


@pytest.mark.parametrize("extra", [
    {"SIGNOFF_CORNER": ""},
    {"SIGNOFF_TEMP": "86"},
    {"SIGNOFF_VDD": "1.3"},
    {"SIGNOFF_VDD": "garbled"},
])
def test_noise_post_refuses_a_mislabelled_corner(tmp_path, extra):
    print(f"run the noise post script at tt with {extra}")
    shutil.copy(CASES / "noise_spectrum_tt.txt", tmp_path / "noise_spectrum.txt")
    shutil.copy(CASES / "noise_gain_tt.txt", tmp_path / "noise_gain.txt")
    copy_noise_sources(tmp_path)
    done = run_post("noise_post.py", tmp_path, "tt", **extra)
    print(done.stderr)
    assert done.returncode == 1
    assert "enc_model_error_pct" not in done.stdout


def test_noise_post_leaves_the_model_out_at_a_crossing(tmp_path):
    print("run the noise post script at a corner crossing, where the sizing model has no tables")
    shutil.copy(CASES / "noise_spectrum_tt.txt", tmp_path / "noise_spectrum.txt")
    shutil.copy(CASES / "noise_gain_tt.txt", tmp_path / "noise_gain.txt")
    copy_noise_sources(tmp_path)
    done = run_post("noise_post.py", tmp_path, "tt", SIGNOFF_CORNER="ss_cold", SIGNOFF_TEMP="-40")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["enc_e"] == pytest.approx(196.3, rel=1e-3)
    assert "enc_model_error_pct" not in found
    assert "ss_cold is not a corner of the sizing model" in done.stdout


def test_noise_post_needs_the_tables(tmp_path):
    print("run the noise post script from a copy of the project without gm/ID tables")
    copy = tmp_path / "project"
    for name in ("ometra", "benches", "design"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(CASES / "noise_spectrum_tt.txt", tmp_path / "noise_spectrum.txt")
    shutil.copy(CASES / "noise_gain_tt.txt", tmp_path / "noise_gain.txt")
    copy_noise_sources(tmp_path)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin", **CORNER_ENV["tt"]}
    done = subprocess.run([sys.executable, str(copy / "benches" / "noise_post.py")], cwd=copy, capture_output=True,
                          text=True, env=env)
    print(done.stderr)
    assert done.returncode == 1
    assert "gmid" in done.stderr


@pytest.mark.parametrize("script, files", [
    ("pulse_post.py", {}),
    ("pulse_post.py", {"pulse_points.txt": "charge_e start_s stop_s baseline_v peak_v peak_time_s\n"}),
    ("pulse_post.py", {"pulse_points.txt": "h\n1000 2E-08 2E-07 0.3 0.33 7E-08\n2000 2E-08 2E-07 0.3 failed 7E-08\n3000 2E-08 2E-07 0.3 0.39 7E-08\n"}),
    ("pulse_post.py", {"pulse_points.txt": "h\n1000 2E-08 2E-07 0.3 0.33 7E-08\n2000 3E-08 2E-07 0.3 0.36 7E-08\n3000 2E-08 2E-07 0.3 0.39 7E-08\n"}),
    ("pulse_post.py", {"pulse_points.txt": "h\n1000 2E-08 2E-07 0.3 0.33 7E-08\n2000 2E-08 2E-07 0.3 0.36 7E-08\n3000 2E-08 2E-07 0.3 0.39 1.995E-07\n"}),
    ("pulse_post.py", {"pulse_points.txt": "h\n1000 2E-08 0.3 0.33 7E-08\n2000 2E-08 0.3 0.36 7E-08\n3000 2E-08 0.3 0.39 7E-08\n"}),
    ("noise_post.py", {"noise_gain.txt": "200 0.3 0.306\n"}),
    ("noise_post.py", {"noise_spectrum.txt": "1e3 1e-6\n1e4 1e-6\n1e5 1e-6\n", "noise_gain.txt": "200 0.3\n"}),
    ("noise_post.py", {"noise_spectrum.txt": "1e3 1e-6\n1e4 1e-6\n1e5 1e-6\n", "noise_gain.txt": "200 0.3 0.29\n"}),
], ids=["pulse-missing", "pulse-empty", "pulse-garbled", "pulse-two-starts", "pulse-still-rising",
        "pulse-old-columns",
        "noise-no-spectrum", "noise-short-gain", "noise-falling-gain"])
def test_post_scripts_refuse_bad_runs(tmp_path, script, files):
    print(f"{script} must fail on {sorted(files) or 'an empty run folder'}")
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    done = run_post(script, tmp_path)
    assert done.returncode == 1
    assert "enc_e" not in done.stdout and "peaking_time_ns" not in done.stdout


def bench_figures(bench):
    """One run of a bench at tt on the extracted netlists through signoff, as the figures it prints."""
    done = subprocess.run(["signoff", "sim", "signoff/channel.toml", bench, "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} tt:")]
    assert len(lines) == 1, f"{bench}: no figures in\n{done.stdout}\n{done.stderr}"
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)", lines[0]))
    assert figures, lines[0]
    return figures


def repeated(bench):
    return bench_figures(bench), bench_figures(bench)


def test_noise_free_benches_repeat():
    print("run noise, pulse and leakage twice each on the extracted channel at tt")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    for built in ("netlist/channel.spice", "gds/channel.gds"):
        if not (ROOT / "build" / built).is_file():
            pytest.fail(f"build/{built} is missing; run make build first")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(["noise", "pulse", "leakage"], pool.map(repeated, ["noise", "pulse", "leakage"])))
    for bench, (first, second) in results.items():
        print(f"{bench}: {first}")
        assert first == second, f"{bench} printed {first} and then {second}"


def supply_step_run(folder):
    """A copy of the synthetic supply step run, whose pulses peak at 5, -16 and 80 mV."""
    for path in sorted((CASES / "supply_step").glob("*.txt")):
        shutil.copy(path, folder / path.name)
    return folder


def test_supply_step_post_on_synthetic_run(tmp_path):
    print("run the supply step post script on pulses of 5 mV for 200 e-, -16 mV and 80 mV for 10 mV steps")
    done = run_post("supply_step_post.py", supply_step_run(tmp_path))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)

    # 5 mV over 200 e- is 25 uV/e-, so 80 mV is 3200 e- and 320 e- per mV of the 10 mV step
    assert found["gain_uv_per_e"] == pytest.approx(25, rel=1e-6)
    assert found["pixel_step_signed_e_per_mv"] == pytest.approx(320, rel=1e-6)
    assert found["pixel_step_e_per_mv"] == pytest.approx(320, rel=1e-6)
    assert found["supply_step_signed_e_per_mv"] == pytest.approx(-64, rel=1e-6)
    assert found["supply_step_e_per_mv"] == pytest.approx(64, rel=1e-6)
    assert (found["gain_peak_ns"], found["supply_step_peak_ns"], found["pixel_step_peak_ns"]) == (36, 50, 56)


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    rows = [line.split()[:3] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def step_vcol(path):
    table = np.loadtxt(path)
    table[:, 3] = table[:, 2]
    np.savetxt(path, table, fmt="% .10e")


def flip(path):
    table = np.loadtxt(path)
    table[:, 1] = 0.6 - table[:, 1]
    np.savetxt(path, table, fmt="% .10e")


@pytest.mark.parametrize("spoil, words", [
    (lambda run: (run / "supply_step_pixel.txt").unlink(), "no data file"),
    (lambda run: (run / "supply_step_setup.txt").unlink(), "no data file"),
    (lambda run: replace_line(run / "supply_step_whole.txt", 60, "1.2E-07 failed 1.21 1.21"), "not a number"),
    (lambda run: (run / "supply_step_gain.txt").write_text(""), "holds no data"),
    (lambda run: drop_column(run / "supply_step_pixel.txt"), "3 fields"),
    (lambda run: step_vcol(run / "supply_step_pixel.txt"), "pixel run moved VCOL by 10 mV, not 0 mV"),
    (lambda run: shutil.copy(run / "supply_step_pixel.txt", run / "supply_step_whole.txt"),
     "whole run moved VCOL by 0 mV, not 10 mV"),
    (lambda run: shutil.copy(run / "supply_step_pixel.txt", run / "supply_step_gain.txt"),
     "gain run moved VDDA by 10 mV, not 0 mV"),
    (lambda run: replace_line(run / "supply_step_setup.txt", 1, "5E-08 8E-08 200 0.01"), "still growing"),
    (lambda run: replace_line(run / "supply_step_setup.txt", 1, "5E-08 3.5E-07 200 0"), "must be positive"),
    (lambda run: flip(run / "supply_step_gain.txt"), "wrong sign"),
    (lambda run: (run / "supply_step_setup.txt").write_text("h\n5E-08 3.5E-07 200 0.01\n5E-08 3.5E-07 200 0.01\n"),
     "2 rows"),
], ids=["no-pixel", "no-setup", "garbled", "empty", "three-columns", "vcol-stepped", "vcol-held", "gain-stepped",
        "window-too-short", "no-step", "falling-gain", "two-setups"])
def test_supply_step_post_refuses_bad_runs(tmp_path, spoil, words):
    print(f"supply_step_post.py must fail with '{words}'")
    run = supply_step_run(tmp_path)
    spoil(run)
    done = run_post("supply_step_post.py", run)
    print(done.stderr)
    assert done.returncode == 1
    assert re.search(words, done.stderr), done.stderr
    assert "e_per_mv" not in done.stdout


def test_pixel_step_against_hand_calculation():
    print("compare the pixel's VDDA step at tt with (gm_fold / gm_in) x C_in / q from the sizing model")
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run make gmid first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    for built in ("netlist/channel.spice", "gds/channel.gds"):
        if not (ROOT / "build" / built).is_file():
            pytest.fail(f"build/{built} is missing; run make build first")

    # Refer the fold current step to the input and charge everything at IN, feedback included
    channel = model.Channel(design.load(ROOT / "design" / "channel.toml"), "tt", TABLES)
    fold, gate = channel.op["fold"].gm, channel.op["input"].gm
    capacitance = channel.input_capacitance() + channel.feedback_capacitance()
    hand = fold / gate * capacitance * 1e-3 / Q_E
    print(f"gm {fold * 1e6:.2f} uS over {gate * 1e6:.2f} uS, {capacitance * 1e15:.1f} fF: {hand:.1f} e- per mV")

    # Allow 25 %, which still catches a factor of 2. The bench came out 7.7 % under the hand value on the
    # sizing before the bias-line filters and 14.1 % under it on the committed one; a few percent of that is
    # traced in README.md ("Supply step"), the rest is not explained.
    figures = bench_figures("supply_step")
    bench = float(figures["pixel_step_e_per_mv"])
    print(f"bench {bench:.1f} e- per mV, {(bench / hand - 1) * 100:+.1f} % from the hand value")
    assert float(figures["pixel_step_signed_e_per_mv"]) > 0, "a rising VDDA must act like collected electrons"
    assert bench == pytest.approx(hand, rel=0.25)


# Fire, injection and supply benches

def write_hit(path, rise=None, fall=None, start_high=False, supply=1.2):
    """A HIT and OUT waveform as the fire bench's wrdata writes it: time, HIT, time, OUT."""
    time = np.arange(0, 700.05e-9, 0.1e-9)
    hit = np.full_like(time, supply if start_high else 0.0)
    if rise is not None:
        hit[time >= rise] = supply
    if fall is not None:
        hit[time >= fall] = 0.0
    np.savetxt(path, np.column_stack([time, hit, time, np.full_like(time, 0.3)]))


def fire_run(folder, firing=None, quiet=None):
    (folder / "fire_setup.txt").write_text("charge_e supply_v opening_s charge_s closing_s\n"
                                           "500 1.2 50e-9 100e-9 700e-9\n1500 1.2 50e-9 100e-9 700e-9\n")
    write_hit(folder / "fire_1500", **(firing if firing is not None else {"rise": 140e-9, "fall": 260e-9}))
    write_hit(folder / "fire_500", **(quiet or {}))
    return folder


def test_fire_post_on_synthetic_run(tmp_path):
    print("1500 e- rises 40 ns after the charge for 120 ns, 500 e- stays low")
    done = run_post("fire_post.py", fire_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["fires_1500"] == 1 and found["fires_500"] == 0
    assert found["fire_delay_1500_ns"] == pytest.approx(40, abs=0.1)
    assert found["tot_1500_ns"] == pytest.approx(120, abs=0.1)


@pytest.mark.parametrize("firing, quiet, figure, value", [
    ({"start_high": True}, None, "fires_1500", 0),
    ({"rise": 80e-9}, None, "fires_1500", 0),
    ({}, None, "fires_1500", 0),
    (None, {"start_high": True}, "fires_500", 1),
    (None, {"rise": 300e-9, "fall": 320e-9}, "fires_500", 1),
], ids=["held-high", "rises-before-charge", "never-rises", "quiet-held-high", "quiet-fires"])
def test_fire_post_judges_each_pixel_by_its_rule(tmp_path, firing, quiet, figure, value):
    print(f"{figure} must read {value} for HIT {firing or quiet}")
    done = run_post("fire_post.py", fire_run(tmp_path, firing, quiet))
    assert done.returncode == 0, done.stderr
    assert spice.figures(done.stdout)[figure] == value


@pytest.mark.parametrize("spoil, words", [
    (lambda folder: (folder / "fire_500").unlink(), "no data file"),
    (lambda folder: (folder / "fire_setup.txt").write_text("h\n1500 1.2 50e-9 100e-9 700e-9\n"), "must run 500 and 1500"),
    (lambda folder: (folder / "fire_setup.txt").write_text("h\n500 1.2 150e-9 100e-9 700e-9\n1500 1.2 50e-9 100e-9 700e-9\n"),
     "open before the charge"),
    (lambda folder: (folder / "fire_1500").write_text("0 0 0 0.3\n1e-9 garbled 1e-9 0.3\n"), "not a number"),
], ids=["missing-wave", "one-charge", "window-after-charge", "garbled-wave"])
def test_fire_post_refuses_bad_runs(tmp_path, spoil, words):
    print(f"the fire post script must fail with: {words}")
    folder = fire_run(tmp_path)
    spoil(folder)
    done = run_post("fire_post.py", folder)
    assert done.returncode == 1
    assert words in done.stderr
    assert "fires_" not in done.stdout


def supply_run(folder, currents):
    rows = "".join(f"{code} {current} {-0.2 - 0.01 * code}\n" for code, current in currents)
    (folder / "supply_codes.txt").write_text("code current_ua baseline_offset_mv\n" + rows)
    return folder


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_supply_post_takes_the_code_of_most_current(tmp_path, order):
    print(f"code 11 draws the most, rows in {order} order")
    currents = [(code, 4.0 + (0.3 if code == 11 else 0.01 * code)) for code in range(16)]
    done = run_post("supply_post.py", supply_run(tmp_path, currents if order == "rising" else currents[::-1]))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["supply_code"] == 11
    assert found["analog_current_ua"] == pytest.approx(4.3)
    assert found["analog_current_least_ua"] == pytest.approx(4.0)
    assert found["baseline_offset_mv"] == pytest.approx(-0.31)


@pytest.mark.parametrize("currents, words", [
    ([(code, 4.0) for code in range(15)], "missing"),
    ([(code, 4.0) for code in range(16)] + [(2, 4.1)], "twice"),
], ids=["fifteen-codes", "repeated-code"])
def test_supply_post_refuses_bad_sweeps(tmp_path, currents, words):
    print(f"the supply post script must fail with: {words}")
    done = run_post("supply_post.py", supply_run(tmp_path, currents))
    assert done.returncode == 1
    assert words in done.stderr
    assert "analog_current_ua" not in done.stdout


def kit_mim(w, l):
    """A cap_cmim's capacitance at the typical corner, from the kit's area and edge coefficients, which the
    kit gives per um2 and per um because its subcircuit scales w and l to um."""
    models = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")
    area = float(re.search(r"^\.LIB cap_typ\n\.param cap_carea = (\S+)", (models / "cornerCAP.lib").read_text(),
                           re.M).group(1))
    edge = float(re.search(r"CJSW=(\S+)\)", (models / "capacitors_mod.lib").read_text()).group(1))
    return area * w * l + edge * 2 * (w + l)


def test_injection_deck_matches_the_drawn_capacitor():
    print("the injection bench's nominal capacitance against the kit's formula for the sized cap_cmim")
    cap = design.device(design.load(), "injection", "inj_cap")
    expected = kit_mim(cap.w, cap.l)
    print(f"cap_cmim {cap.w} um by {cap.l} um: {expected * 1e15:.3f} fF")
    text = (BENCHES / "injection_check.sp").read_text()
    deck = float(re.search(r"^\.param cinj=(\S+)f$", text, re.M).group(1)) * 1e-15
    assert deck == pytest.approx(expected, rel=2e-3)

    # 40000 e- must fit in a 1.2 V step
    assert expected * 1.2 / Q_E >= 40000


def test_injection_step_carries_the_charge(tmp_path):
    print("integrate the current that the bench's VCAL step pushes through the nominal capacitance")
    text = (BENCHES / "injection_check.sp").read_text()
    params = [line for line in text.splitlines() if line.startswith(".param") and ("electrons" in line or "cinj" in line)]
    source = next(line for line in text.splitlines() if line.startswith("Vcal "))
    deck = "\n".join([
        "* charge of the injection step",
        ".param vdd=1.2", *params,
        source, "Cinj VCAL PROBE {cinj}", "Vprobe PROBE 0 dc 0",
        ".control", "tran 0.01n 3.1u",
        "let flow = integ(i(vprobe))",
        "meas tran before FIND flow AT=2.99u",
        "meas tran after FIND flow AT=3.09u",
        "meas tran ramp FIND flow AT=2.9u",
        "let charge_e = -(after - before) / 1.602e-19",
        "let ramp_e = -ramp / 1.602e-19",
        'echo "charge_e = $&charge_e"', 'echo "ramp_e = $&ramp_e"', ".endc", ".end",
    ])
    found = spice.figures(spice.run(deck, tmp_path))

    # Electrons flow into the capacitor's IN side on the fast edge, as the sensor delivers them, after
    # the slow rise has pushed the same charge of the other sign
    assert found["charge_e"] == pytest.approx(3000, rel=2e-3)
    assert found["ramp_e"] == pytest.approx(-3000, rel=2e-3)
