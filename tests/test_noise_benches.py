"""Transient noise benches against hand calculations and second simulations"""

import concurrent.futures
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.signal import welch

from ometra import design, model, noise_fit
from test_benches import BENCHES, CASES, KT, Q_E, ROOT, TABLES, bench_figures

RECORDED = CASES / "noise_fit_tt"
DETECTOR = 100e-15
FIT_BAND = (10e3, 250e6)


def recorded_fit():
    """The white densities fitted to the recorded noise bench at tt."""
    freq, output, referred = noise_fit.read_spectra(RECORDED)
    return noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)


def need_built_channel():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    for built in ("netlist/channel.spice", "gds/channel.gds"):
        if not (ROOT / "build" / built).is_file():
            pytest.fail(f"build/{built} is missing; run make build first")


def test_series_level_against_hand_calculation():
    print("compare the fitted series density with 4kT (1/gm_in + gm_fold/gm_in^2) (C_in/C_det)^2 at tt")
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run make gmid first")

    # Take the input transistor and the fold source as the series noise, with a channel noise factor of 1
    channel = model.Channel(design.load(ROOT / "design" / "channel.toml"), "tt", TABLES)
    gate, fold = channel.op["input"].gm, channel.op["fold"].gm
    at_input = channel.input_capacitance() + channel.feedback_capacitance()
    amplifier = 4 * KT * (1 / gate + fold / gate ** 2)

    # Refer it to the bench's source, which drives only the detector and not the amplifier's own input
    hand = math.sqrt(amplifier) * at_input / DETECTOR
    fitted = math.sqrt(recorded_fit().series)
    print(f"gm {gate * 1e6:.2f} and {fold * 1e6:.2f} uS, {at_input * 1e15:.1f} fF at IN: "
          f"hand {hand * 1e9:.2f} nV/rtHz, fit {fitted * 1e9:.2f} nV/rtHz")

    # Allow 25 % of the density, which catches a factor of 2 in the density or in the power. The hand value
    # leaves out the cascode and the output sink and takes the channel noise factor as 1.
    assert fitted == pytest.approx(hand, rel=0.25)


NOISY_DECKS = ("noise_check.sp", "timewalk.sp", "pileup.sp")


def bench_source_lines(deck="noise_check.sp"):
    """The noise sources of a noisy bench, as the deck writes them."""
    text = (BENCHES / deck).read_text()
    lines = [line for line in text.splitlines() if re.match(r"(?i)(vnser|vnpar|gnpar) ", line)]
    assert len(lines) == 3, f"{deck}: expected Vnser, Vnpar and Gnpar, found {lines}"
    return lines


def test_noisy_decks_share_their_sources():
    print(f"compare the noise source lines of {', '.join(NOISY_DECKS)}")
    for deck in NOISY_DECKS[1:]:
        assert bench_source_lines(deck) == bench_source_lines(), f"{deck} draws its noise otherwise than noise_check.sp"


def test_sources_against_ngspice(tmp_path):
    print("run the benches' noise sources alone in ngspice and hold their densities to the fit")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # Load the series source with a resistor and let the parallel one flow into 1 MOhm
    lines = [line.replace(" IN ", " PAR ") if line.startswith("Gnpar") else line.replace("DET IN", "DET 0")
             for line in bench_source_lines()]
    deck = "\n".join([
        "* noise sources of the transient benches",
        ".option seed=1",
        f".include {BENCHES / 'noise_sources.inc'}",
        *lines,
        "Rdet DET 0 1k",
        "Rpar PAR 0 1meg",
        ".control",
        "tran 0.5n 200u 0 2n",
        "linearize v(det) v(par)",
        "wrdata sources.txt v(det) v(par)",
        ".endc",
        ".end",
    ])
    (tmp_path / "sources.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    # Average the densities from 1 to 20 MHz, where the hold of 2 ns costs under 2 %
    data = np.loadtxt(tmp_path / "sources.txt")
    time, series, parallel = data[:, 0], data[:, 1], data[:, 3] / 1e6
    freq, series_power = welch(series, fs=1 / (time[1] - time[0]), nperseg=16384)
    _, parallel_power = welch(parallel, fs=1 / (time[1] - time[0]), nperseg=16384)
    band = (freq > 1e6) & (freq < 20e6)
    fitted = recorded_fit()
    for name, power, wanted in (("series", series_power, fitted.series), ("parallel", parallel_power, fitted.parallel)):
        measured = float(np.mean(power[band]))
        print(f"{name}: ngspice {math.sqrt(measured):.4g}, fit {math.sqrt(wanted):.4g} per rtHz")
        assert measured == pytest.approx(wanted, rel=0.1)


def test_committed_sources_follow_the_recorded_run():
    print("refit the recorded noise bench and compare with benches/noise_sources.inc")
    committed = noise_fit.read_include(BENCHES / "noise_sources.inc")
    fitted = recorded_fit()
    step = committed["noise_step"]
    assert committed["noise_vser"] == pytest.approx(noise_fit.step_sigma(fitted.series, step), rel=1e-5)
    assert committed["noise_ipar"] == pytest.approx(noise_fit.step_sigma(fitted.parallel, step), rel=1e-5)


def test_noisy_bench_repeats():
    print("run timewalk twice on the extracted channel at tt, with its noise sources on")
    need_built_channel()
    # Run one after the other, because both runs use the bench's one run folder
    first = bench_figures("timewalk")
    second = bench_figures("timewalk")
    print(f"timewalk: {first}")
    assert first == second, f"timewalk printed {first} and then {second}"


def test_discharge_from_time_over_threshold():
    print("take the discharge current from the time over threshold of 1500 and 40000 e- at tt, "
          "and hold it to half the Krummenacher tail of the sizing model")
    need_built_channel()
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run make gmid first")

    # Each further electron lengthens the time over threshold by its charge over the discharge current
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fire, pileup = pool.map(bench_figures, ["fire", "pileup"])
    small = float(fire["tot_1500_ns"]) * 1e-9
    large = float(pileup["tot_40000_ns"]) * 1e-9
    discharge = (40000 - 1500) * Q_E / (large - small)
    channel = model.Channel(design.load(ROOT / "design" / "channel.toml"), "tt", TABLES)
    half_tail = channel.op["krummenacher_tail"].current / 2
    print(f"time over threshold {small * 1e9:.1f} and {large * 1e9:.1f} ns: {discharge * 1e9:.3f} nA, "
          f"half the tail {half_tail * 1e9:.3f} nA")

    # Allow 30 %: the model's tail is not the extracted one, and the pair leaves its constant-current
    # regime near the baseline; a factor of 2, such as the whole tail, is still caught
    assert discharge == pytest.approx(half_tail, rel=0.3)
