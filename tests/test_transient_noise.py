"""Transient noise sources and their benches' post scripts"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ometra import measure, noise_fit, spice
from test_benches import BENCHES, CASES, ROOT, run_post

RECORDED = CASES / "noise_fit_tt"
SUPPLY = 1.2
DETECTOR = 100e-15
FIT_BAND = (10e3, 250e6)
LOW_TIME = 5e-9

# Hold each script's BLAS to one thread: starting a pool of threads takes longer than these runs' arithmetic,
# and several scripts run at once in the refusal tests
ONE_THREAD = {"OPENBLAS_NUM_THREADS": "1"}


def log_grid(start=1e3, stop=1e11, per_decade=40):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def pulses(time, spans, supply=SUPPLY, ramp=1e-9):
    """HIT high over each (rise, fall) span, with linear edges of ramp seconds that cross half the supply
    at the given times."""
    hit = np.zeros_like(time)
    for rise, fall in spans:
        level = np.minimum((time - rise) / ramp + 0.5, (fall - time) / ramp + 0.5)
        hit = np.maximum(hit, supply * np.clip(level, 0, 1))
    return hit


def triangle(time, start, peak, stop, height):
    """A pulse that rises linearly from start to height at peak and falls linearly back to zero at stop."""
    return height * np.clip(np.minimum((time - start) / (peak - start), (stop - time) / (stop - peak)), 0, 1)


def write_wave(path, time, hit, out):
    """A waveform as the transient benches' wrdata writes it: time, HIT, time, OUT."""
    np.savetxt(path, np.column_stack([time, hit, time, out]))


def post(script, folder):
    return run_post(script, folder, **ONE_THREAD)


def run_together(script, folders):
    """Run a post script on several folders at once, so that the refusal cases stay quick."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders)) as pool:
        return list(pool.map(lambda folder: post(script, folder), folders))


# Fit of the white sources

@pytest.mark.parametrize("ratio, passes", [(1.14, True), (0.86, True), (1.16, False), (0.84, False)])
def test_decade_error_just_past_limit(ratio, passes):
    print(f"a decade of 5 % of the power fitted at {ratio} times its power must {'pass' if passes else 'fail'}")
    rows = [(1e4, 1e5, 0.05, ratio), (1e5, 1e6, 0.95, 1.0)]
    if passes:
        noise_fit.check_decades(rows)
    else:
        with pytest.raises(noise_fit.FitError, match=r"from 1e\+04 to 1e\+05 Hz"):
            noise_fit.check_decades(rows)


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_small_decade_is_not_held(ratio):
    print(f"a decade of 4.9 % of the power passes at {ratio} times, and fails at 5 %")
    noise_fit.check_decades([(1e4, 1e5, 0.049, ratio), (1e5, 1e6, 0.951, 1.0)])
    with pytest.raises(noise_fit.FitError):
        noise_fit.check_decades([(1e4, 1e5, 0.05, ratio), (1e5, 1e6, 0.95, 1.0)])


@pytest.mark.parametrize("reverse", [False, True])
def test_two_bad_decades_in_both_orders(reverse):
    print(f"two bad decades, {'high' if reverse else 'low'} one listed first, and one bad decade at either end")
    good = (1e6, 1e7, 0.4, 1.02)
    bad = [(1e5, 1e6, 0.3, 1.3), (1e7, 1e8, 0.3, 0.6)]
    rows = [bad[0], good, bad[1]]
    if reverse:
        rows = rows[::-1]
    first = rows[0]
    words = f"{first[3]:.3f} times the output power from {first[0]:.3g}"
    with pytest.raises(noise_fit.FitError, match=re.escape(words)):
        noise_fit.check_decades(rows)

    # Catch a lone bad decade whether it comes first or last
    for rows in ([bad[0], good], [good, bad[1]]):
        with pytest.raises(noise_fit.FitError):
            noise_fit.check_decades(rows)


def test_step_sigma_by_hand():
    print("hold 23 nV/rtHz for 2 ns: sigma is sqrt(S / 2 TS) = 363.7 uV")
    density = (23e-9) ** 2
    assert noise_fit.step_sigma(density, 2e-9) == pytest.approx(math.sqrt(density / 4e-9), rel=1e-12)
    assert noise_fit.step_sigma(density, 2e-9) == pytest.approx(363.65e-6, rel=1e-4)
    assert noise_fit.step_sigma(4e-27, 1e-9) == pytest.approx(math.sqrt(2e-18), rel=1e-12)

    # Refuse densities and steps that give no sigma
    for density, step in ((0.0, 2e-9), (-1e-16, 2e-9), (math.nan, 2e-9), (math.inf, 2e-9), (1e-16, 0.0),
                          (1e-16, -2e-9), (1e-16, math.nan)):
        with pytest.raises(noise_fit.FitError):
            noise_fit.step_sigma(density, step)


def test_include_round_trip(tmp_path):
    print("write an include file for 23 nV/rtHz and 54 fA/rtHz, then read its parameters back")
    sources = noise_fit.Sources(series=(23e-9) ** 2, parallel=(54e-15) ** 2)
    path = tmp_path / "noise_sources.inc"
    path.write_text(noise_fit.include_text(sources, 2e-9, FIT_BAND, "a synthetic spectrum"))
    values = noise_fit.read_include(path)
    assert values["noise_step"] == pytest.approx(2e-9, rel=1e-9)
    assert values["noise_vser"] == pytest.approx(noise_fit.step_sigma(sources.series, 2e-9), rel=1e-5)
    assert values["noise_ipar"] == pytest.approx(noise_fit.step_sigma(sources.parallel, 2e-9), rel=1e-5)

    # Refuse a missing file, a missing parameter and a garbled value
    with pytest.raises(noise_fit.FitError, match="no noise source file"):
        noise_fit.read_include(tmp_path / "absent.inc")
    path.write_text(".param noise_step=2e-09 noise_vser=0.000363\n")
    with pytest.raises(noise_fit.FitError, match="noise_ipar"):
        noise_fit.read_include(path)
    path.write_text(".param noise_step=2e-09 noise_vser=garbled noise_ipar=8.6e-10\n")
    with pytest.raises(noise_fit.FitError, match="not a number"):
        noise_fit.read_include(path)


def csa_spectra(sources, detector=DETECTOR):
    """Frequencies, output and input-referred densities of a transimpedance of 20 MOhm with poles at
    2 MHz and 20 MHz, driven by the two white sources."""
    freq = log_grid()
    referred = np.sqrt(noise_fit.model_density(freq, sources, detector))
    gain = 2e7 / np.abs(1 + 1j * freq / 2e6) / np.abs(1 + 1j * freq / 2e7)
    return freq, referred * gain, referred


def test_fit_recovers_known_sources():
    print("fit 23 nV/rtHz in series and 54 fA/rtHz in parallel behind a two-pole transimpedance")
    known = noise_fit.Sources(series=(23e-9) ** 2, parallel=(54e-15) ** 2)
    freq, output, referred = csa_spectra(known)
    fitted = noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)
    print(f"series {math.sqrt(fitted.series) * 1e9:.6g} nV/rtHz, "
          f"parallel {math.sqrt(fitted.parallel) * 1e15:.6g} fA/rtHz")
    assert fitted.series == pytest.approx(known.series, rel=1e-6)
    assert fitted.parallel == pytest.approx(known.parallel, rel=1e-6)

    # Match every decade exactly
    rows = noise_fit.decade_ratios(freq, output, referred, fitted, DETECTOR, *FIT_BAND)
    edges = [edge for start, stop, _, _ in rows for edge in (start, stop)]
    assert edges == pytest.approx([1e4, 1e5, 1e5, 1e6, 1e6, 1e7, 1e7, 1e8, 1e8, 2.5e8], rel=1e-9)
    assert sum(share for _, _, share, _ in rows) == pytest.approx(1, rel=1e-9)
    assert [ratio for _, _, _, ratio in rows] == pytest.approx([1] * 5, rel=1e-6)
    noise_fit.check_decades(rows)


def test_fit_refuses_bad_spectra():
    print("refuse a spectrum of series noise alone, a bad capacitance and a band of too few points")
    freq, output, referred = csa_spectra(noise_fit.Sources(series=(23e-9) ** 2, parallel=0.0))
    with pytest.raises(noise_fit.FitError, match="to the parallel source"):
        noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)
    freq, output, referred = csa_spectra(noise_fit.Sources(series=(23e-9) ** 2, parallel=(54e-15) ** 2))
    with pytest.raises(noise_fit.FitError, match="capacitance"):
        noise_fit.fit_white(freq, output, referred, 0.0, *FIT_BAND)
    with pytest.raises(noise_fit.FitError, match="too few"):
        noise_fit.fit_white(freq, output, referred, DETECTOR, 1e6, 1.2e6)


def test_fit_refuses_parallel_noise_alone():
    print("refuse a spectrum of parallel noise alone, which leaves no series noise")
    freq, output, referred = csa_spectra(noise_fit.Sources(series=0.0, parallel=(54e-15) ** 2))
    with pytest.raises(noise_fit.FitError, match="to the series source"):
        noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)


def source_share(source, share):
    """Sources that put the given share of the output power from FIT_BAND on the named source, with the
    other at 54 fA/rtHz in parallel or 23 nV/rtHz in series, as fit_white weighs that power."""
    freq = log_grid()
    inside = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    freq = freq[inside]
    gain = 2e7 / np.abs(1 + 1j * freq / 2e6) / np.abs(1 + 1j * freq / 2e7)
    parallel = float(np.sum(gain ** 2 * freq))
    series = float(np.sum(gain ** 2 * freq * (2 * math.pi * freq * DETECTOR) ** 2))

    # Solve the share for the named source's level
    if source == "series":
        sources = noise_fit.Sources(series=share / (1 - share) * parallel / series * (54e-15) ** 2,
                                    parallel=(54e-15) ** 2)
    else:
        sources = noise_fit.Sources(series=(23e-9) ** 2,
                                    parallel=share / (1 - share) * series / parallel * (23e-9) ** 2)
    built = sources.series * series / (sources.series * series + sources.parallel * parallel)
    return sources, built if source == "series" else 1 - built


@pytest.mark.parametrize("source", ["series", "parallel"])
@pytest.mark.parametrize("share, passes", [(0.012, True), (0.008, False)])
def test_fit_source_share_just_past_limit(source, share, passes):
    sources, built = source_share(source, share)
    level = (f"{math.sqrt(sources.series) * 1e9:.4g} nV/rtHz" if source == "series"
             else f"{math.sqrt(sources.parallel) * 1e15:.4g} fA/rtHz")
    print(f"a {source} source of {level} carries {built * 100:.3f} % of the output power, so the fit must "
          f"{'pass' if passes else 'fail'}")
    assert built == pytest.approx(share, rel=1e-9)
    freq, output, referred = csa_spectra(sources)
    if passes:
        fitted = noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)
        assert getattr(fitted, source) == pytest.approx(getattr(sources, source), rel=1e-6)
    else:
        with pytest.raises(noise_fit.FitError, match=rf"leaves 0\.8 % of the output power to the {source} source"):
            noise_fit.fit_white(freq, output, referred, DETECTOR, *FIT_BAND)


def write_spectra(folder, freq, output, referred):
    np.savetxt(folder / "noise_spectrum.txt", np.column_stack([freq, output]))
    np.savetxt(folder / "noise_input.txt", np.column_stack([freq, referred]))
    return folder


def test_read_spectra_by_hand(tmp_path):
    print("read back the spectra of a synthetic noise bench run")
    freq, output, referred = csa_spectra(noise_fit.Sources(series=(23e-9) ** 2, parallel=(54e-15) ** 2))
    found = noise_fit.read_spectra(write_spectra(tmp_path, freq, output, referred))
    for read, written in zip(found, (freq, output, referred)):
        assert read == pytest.approx(written, rel=1e-12)


def shift_grid(folder):
    spectrum = np.loadtxt(folder / "noise_input.txt")
    spectrum[40, 0] *= 1.001
    np.savetxt(folder / "noise_input.txt", spectrum)


def drop_point(folder):
    spectrum = np.loadtxt(folder / "noise_input.txt")
    np.savetxt(folder / "noise_input.txt", spectrum[:-1])


def zero_density(folder):
    spectrum = np.loadtxt(folder / "noise_spectrum.txt")
    spectrum[100, 1] = 0.0
    np.savetxt(folder / "noise_spectrum.txt", spectrum)


def garble(folder):
    lines = (folder / "noise_spectrum.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + " garbled"
    (folder / "noise_spectrum.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, words", [
    (shift_grid, "one frequency grid"),
    (drop_point, "one frequency grid"),
    (zero_density, "zero or negative"),
    (lambda folder: (folder / "noise_input.txt").unlink(), "no data file"),
    (garble, "not a number"),
], ids=["shifted-grid", "short-grid", "zero-density", "missing-input", "garbled-line"])
def test_read_spectra_refuses_bad_runs(tmp_path, spoil, words):
    print(f"read_spectra must fail with: {words}")
    freq, output, referred = csa_spectra(noise_fit.Sources(series=(23e-9) ** 2, parallel=(54e-15) ** 2))
    spoil(write_spectra(tmp_path, freq, output, referred))
    with pytest.raises(measure.MeasureError, match=words):
        noise_fit.read_spectra(tmp_path)


# Band rms

def test_band_rms_of_flat_density():
    print("integrate 100 nV/rtHz from 123.4 kHz to 56.78 MHz, edges between points")
    freq = log_grid(1e3, 1e9)
    density = np.full_like(freq, 100e-9)
    expected = 100e-9 * math.sqrt(56.78e6 - 123.4e3)
    assert measure.band_rms(freq, density, 123.4e3, 56.78e6) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slope", [-0.7, -0.5, 0.3])
def test_band_rms_of_power_law(slope):
    print(f"integrate a density of slope {slope} on the log-log plot from 2.5 kHz to 7.7 MHz")
    freq = log_grid(1e3, 1e8, per_decade=10)
    density = 1e-6 * (freq / 1e3) ** slope
    low, high = 2.5e3, 7.7e6

    # Integrate the power in closed form
    exponent = 2 * slope + 1
    if abs(exponent) < 1e-12:
        power = 1e-12 * 1e3 * math.log(high / low)
    else:
        power = 1e-12 * 1e3 / exponent * ((high / 1e3) ** exponent - (low / 1e3) ** exponent)
    assert measure.band_rms(freq, density, low, high) == pytest.approx(math.sqrt(power), rel=1e-9)


def test_band_edge_just_outside_spectrum():
    print("accept band edges 1e-10 outside the spectrum and refuse them 1e-8 outside")
    freq = log_grid(1e3, 1e9)
    density = np.full_like(freq, 100e-9)
    measure.band_rms(freq, density, 1e3 * (1 - 1e-10), 1e9 * (1 + 1e-10))
    with pytest.raises(measure.MeasureError, match="not inside the spectrum"):
        measure.band_rms(freq, density, 1e3 * (1 - 1e-8), 1e6)
    with pytest.raises(measure.MeasureError, match="not inside the spectrum"):
        measure.band_rms(freq, density, 1e6, 1e9 * (1 + 1e-8))


# Waveform rms

def test_waveform_rms_needs_a_hundred_points():
    print("refuse 99 points after the window's start and accept 100")
    time = np.arange(200) * 1e-9
    volts = 0.3 + 1e-3 * np.sin(time / 7e-9)
    with pytest.raises(measure.MeasureError, match="99 points"):
        measure.waveform_rms(time, volts, time[100])
    measure.waveform_rms(time, volts, time[99])

    # Refuse a start outside the waveform
    for start in (-1e-9, time[-1]):
        with pytest.raises(measure.MeasureError, match="must start inside"):
            measure.waveform_rms(time, volts, start)


def test_waveform_rms_of_sine_on_uneven_grid():
    print("take the rms of 5 mV at 1 MHz on 0.3 V over ten periods, time steps 0.2 to 0.8 ns")
    rng = np.random.default_rng(7)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.2, 0.8, 24000))])
    time *= 12e-6 / time[-1]
    volts = 0.3 + 5e-3 * np.sin(2 * math.pi * 1e6 * time)

    # Spoil the start-up before the window
    volts[time < 1e-6] += 0.2
    rms, mean = measure.waveform_rms(time, volts, 2e-6)
    assert rms == pytest.approx(5e-3 / math.sqrt(2), rel=1e-5)
    assert mean == pytest.approx(0.3, abs=1e-8)


def test_waveform_rms_of_white_noise():
    print("take the rms of 40000 Gaussian samples of sigma 2 mV on 0.3 V")
    rng = np.random.default_rng(11)
    time = np.arange(40001) * 0.5e-9
    volts = 0.3 + rng.normal(0, 2e-3, len(time))
    rms, mean = measure.waveform_rms(time, volts, 0.0)
    print(f"rms {rms * 1e3:.5f} mV, mean {mean * 1e3:.5f} mV")

    # The rms of N samples scatters by 1/sqrt(2N), 0.35 % here, and the mean by sigma/sqrt(N), 10 uV; allow
    # four times each
    assert rms == pytest.approx(2e-3, rel=0.014)
    assert mean == pytest.approx(0.3, abs=40e-6)


# Crossings and the second hit

@pytest.mark.parametrize("spans", [
    [(105e-9, 110e-9), (140e-9, 200e-9)],
    [(105e-9, 135e-9), (140e-9, 142e-9)],
], ids=["narrow-then-wide", "wide-then-narrow"])
def test_crossings_in_time_order(spans):
    print(f"find the edges of HIT pulses {spans} in time order, the first as the first charge's")
    time = np.linspace(0, 300e-9, 3001)
    hit = pulses(time, spans)
    found = measure.crossings(time, hit, 100e-9, SUPPLY)
    assert [when for when, rising in found if rising] == pytest.approx([105e-9, 140e-9], abs=1e-15)
    assert [when for when, rising in found if not rising] == pytest.approx([span[1] for span in spans], abs=1e-15)
    later = measure.crossings(time, hit, 120e-9, SUPPLY)
    assert [when for when, rising in later if rising] == pytest.approx([140e-9], abs=1e-15)

    # Hold the low time under the 5 ns gap of the wide-then-narrow pulses, which would sit on the limit
    again, edge = measure.second_hit(time, hit, 100e-9, 125e-9, 25e-9, SUPPLY, 4e-9)
    assert (again, edge) == (1, pytest.approx(105e-9, abs=1e-15))


@pytest.mark.parametrize("delay, again", [(24e-9, 1), (26e-9, 0)])
def test_second_hit_just_past_window(delay, again):
    print(f"HIT rising {delay * 1e9:.0f} ns after the second charge gives second_hit {again}")
    time = np.linspace(0, 300e-9, 3001)
    hit = pulses(time, [(105e-9, 120e-9), (125e-9 + delay, 200e-9)])
    found = measure.second_hit(time, hit, 100e-9, 125e-9, 25e-9, SUPPLY, LOW_TIME)
    assert found == (again, pytest.approx(105e-9, abs=1e-15))


@pytest.mark.parametrize("low, again", [(4.9e-9, 0), (5.1e-9, 1)])
def test_second_hit_just_past_low_time(low, again):
    print(f"HIT low for {low * 1e9:.1f} ns before rising inside the window gives second_hit {again}")
    time = np.linspace(0, 300e-9, 3001)
    hit = pulses(time, [(105e-9, 130e-9), (130e-9 + low, 200e-9)])
    found = measure.second_hit(time, hit, 100e-9, 125e-9, 25e-9, SUPPLY, LOW_TIME)
    assert found == (again, pytest.approx(105e-9, abs=1e-15))

    # Refuse a low time that is not positive
    for low_time in (0.0, -1e-9):
        with pytest.raises(measure.MeasureError, match="must be positive"):
            measure.second_hit(time, hit, 100e-9, 125e-9, 25e-9, SUPPLY, low_time)


def test_second_hit_refuses_bad_cases():
    print("refuse HIT high at the first charge, HIT that never rises and a transient short of the window")
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError, match="already high"):
        measure.second_hit(time, pulses(time, [(90e-9, 200e-9)]), 100e-9, 125e-9, 25e-9, SUPPLY, LOW_TIME)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.second_hit(time, np.zeros_like(time), 100e-9, 125e-9, 25e-9, SUPPLY, LOW_TIME)
    with pytest.raises(measure.MeasureError, match="before the detection window closes"):
        measure.second_hit(time, pulses(time, [(105e-9, 200e-9)]), 100e-9, 290e-9, 25e-9, SUPPLY, LOW_TIME)


# Recovery after a large charge

def test_recovery_just_before_the_end():
    print("an output back in the 10 mV band at 1082 ns passes in a waveform to 1085 ns and fails in one to 1080 ns")
    time = np.linspace(0, 1085e-9, 1086)
    out = 0.3 + triangle(time, 100e-9, 200e-9, 1100e-9, 0.5)
    recovery, level, peak = measure.recovery_time(time, out, 100e-9, 10e-3)
    assert recovery == pytest.approx(982e-9, abs=1e-15)
    assert (level, peak) == (pytest.approx(0.3), pytest.approx(0.8))
    with pytest.raises(measure.MeasureError, match="not back within 10 mV"):
        measure.recovery_time(time[:-5], out[:-5], 100e-9, 10e-3)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)], ids=["larger-first", "larger-second"])
def test_recovery_after_the_greatest_level(first, second):
    print(f"take the greatest of peaks {first} and {second} V above 0.3 V, then the return after both")
    time = np.linspace(0, 1200e-9, 1201)
    out = 0.3 + np.maximum(triangle(time, 100e-9, 200e-9, 700e-9, first),
                           triangle(time, 300e-9, 400e-9, 900e-9, second))
    recovery, level, peak = measure.recovery_time(time, out, 100e-9, 10e-3)
    assert peak == pytest.approx(0.8)
    assert level == pytest.approx(0.3)
    assert recovery == pytest.approx(900e-9 - 500e-9 * 0.01 / second - 100e-9, abs=1e-15)


def test_recovery_band_is_two_sided():
    print("an output that falls 50 mV under its level and stays there has not recovered")
    time = np.linspace(0, 2000e-9, 2001)
    out = 0.3 + triangle(time, 100e-9, 200e-9, 600e-9, 0.2) - 0.05 * np.clip((time - 200e-9) / 200e-9, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, out, 100e-9, 10e-3)


def test_recovery_waits_until_the_output_stays_in_band():
    print("an output that leaves the band again after its first return has recovered only at its last return")
    time = np.linspace(0, 2000e-9, 2001)
    out = 0.3 + triangle(time, 100e-9, 200e-9, 700e-9, 0.5) + triangle(time, 900e-9, 1000e-9, 1200e-9, 0.04)
    recovery, _, _ = measure.recovery_time(time, out, 100e-9, 10e-3)
    assert recovery == pytest.approx(1050e-9, abs=1e-12)


@pytest.mark.parametrize("bump", [0.0, 5e-3], ids=["flat", "bump-inside-band"])
def test_recovery_needs_an_excursion(bump):
    print(f"an output that rises {bump * 1e3:g} mV, inside its 10 mV band, has nothing to recover from")
    time = np.linspace(0, 2000e-9, 2001)
    out = 0.3 + triangle(time, 100e-9, 200e-9, 700e-9, bump)
    with pytest.raises(measure.MeasureError, match="never leaves the band"):
        measure.recovery_time(time, out, 100e-9, 10e-3)


# Noise check post script

NOISE_STEP, NOISE_SETTLE, NOISE_STOP = 2e-9, 1e-6, 11e-6
NOISE_DENSITY = 100e-9


def noise_check_run(folder, factor=1.03, stop=NOISE_STOP):
    """A noise check run: a flat 100 nV/rtHz spectrum and a 1 MHz sine on 0.3 V whose rms over the window
    is factor times the spectrum's rms in the band."""
    (folder / "noise_check_setup.txt").write_text(f"step_s settle_s stop_s\n{NOISE_STEP} {NOISE_SETTLE} {NOISE_STOP}\n")
    freq = log_grid()
    np.savetxt(folder / "noise_check_spectrum.txt", np.column_stack([freq, np.full_like(freq, NOISE_DENSITY)]))
    reference = NOISE_DENSITY * math.sqrt(1 / (2 * NOISE_STEP) - 1 / (NOISE_STOP - NOISE_SETTLE))
    time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    volts = 0.3 + factor * reference * math.sqrt(2) * np.sin(2 * math.pi * 1e6 * time)
    volts[time < 0.5e-6] += 0.1
    np.savetxt(folder / "noise_check_out.txt", np.column_stack([time, volts]))
    return folder


@pytest.mark.parametrize("factor", [1.03, 0.95])
def test_noise_check_post_on_synthetic_run(tmp_path, factor):
    print(f"a transient of {factor} times the band rms of a flat spectrum is {(factor - 1) * 100:+.0f} % off")
    done = post("noise_check_post.py", noise_check_run(tmp_path, factor))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    band = 1 / (2 * NOISE_STEP) - 1 / (NOISE_STOP - NOISE_SETTLE)
    reference = NOISE_DENSITY * math.sqrt(band)
    assert found["band_low_khz"] == pytest.approx(100)
    assert found["band_high_mhz"] == pytest.approx(250)
    assert found["noise_rms_mv"] == pytest.approx(reference * 1e3, rel=1e-4)
    assert found["transient_rms_mv"] == pytest.approx(factor * reference * 1e3, rel=1e-4)
    assert found["trnoise_error_signed_pct"] == pytest.approx((factor - 1) * 100, abs=2e-3)
    assert found["trnoise_error_pct"] == pytest.approx(abs(factor - 1) * 100, abs=2e-3)

    # Expect half of sqrt(B / T) over B for a flat spectrum, with B between the grid points inside the band
    freq = log_grid()
    inside = freq[(freq >= 1e5) & (freq <= 2.5e8)]
    scatter = 0.5 * math.sqrt((inside[-1] - inside[0]) / (NOISE_STOP - NOISE_SETTLE)) / band
    assert found["window_scatter_pct"] == pytest.approx(scatter * 100, rel=1e-3)


def noise_check_spoils():
    def short_transient(folder):
        noise_check_run(folder, stop=10.9e-6)

    def missing_spectrum(folder):
        (folder / "noise_check_spectrum.txt").unlink()

    def garbled_transient(folder):
        lines = (folder / "noise_check_out.txt").read_text().splitlines()
        lines[5000] = lines[5000].split()[0] + " nan(ind)"
        (folder / "noise_check_out.txt").write_text("\n".join(lines) + "\n")

    def closed_window(folder):
        (folder / "noise_check_setup.txt").write_text("step_s settle_s stop_s\n2e-9 11e-6 11e-6\n")

    def two_transients(folder):
        (folder / "noise_check_setup.txt").write_text("step_s settle_s stop_s\n2e-9 1e-6 11e-6\n2e-9 1e-6 11e-6\n")

    def narrow_spectrum(folder):
        freq = log_grid(1e3, 1e8)
        np.savetxt(folder / "noise_check_spectrum.txt", np.column_stack([freq, np.full_like(freq, NOISE_DENSITY)]))

    return [(short_transient, "before 1.1e-05 s"), (missing_spectrum, "no data file"),
            (garbled_transient, "not a number"), (closed_window, "do not leave a window"),
            (two_transients, "exactly one transient"), (narrow_spectrum, "not inside the spectrum")]


def test_noise_check_post_refuses_bad_runs(tmp_path):
    print("the noise check post script must fail on a short transient, missing or garbled files and bad setups")
    spoils = noise_check_spoils()
    folders = []
    for index, (spoil, _) in enumerate(spoils):
        folder = tmp_path / f"case{index}"
        folder.mkdir()
        spoil(noise_check_run(folder))
        folders.append(folder)
    for (spoil, words), done in zip(spoils, run_together("noise_check_post.py", folders)):
        print(f"  {spoil.__name__}: {done.stderr.strip()}")
        assert done.returncode == 1, spoil.__name__
        assert words in done.stderr, spoil.__name__
        assert "trnoise_error_pct" not in done.stdout, spoil.__name__


# Time-walk post script

# Sine on OUT for each charge, peak volts, eight periods of 10 ns between the lead and the charge
LEAD_SINE = {1500: 2e-3, 10000: 3e-3}


def timewalk_run(folder, rises=None, reverse=False, lead=20e-9):
    """A time-walk run whose HIT rises 12.5 ns after the 1500 e- charge and 4 ns after the 10000 e- one,
    unless rises gives other (rise, fall) spans. OUT carries a 100 MHz sine of LEAD_SINE on 0.3 V, with a
    start-up 0.1 V higher until 1 ns before the lead and a 0.5 V pulse after the charge, both of which the
    lead rms must leave out."""
    rises = {1500: [(112.5e-9, 300e-9)], 10000: [(104e-9, 400e-9)], **(rises or {})}
    rows = [f"{charge} {SUPPLY} {lead} 50e-9 100e-9 450e-9\n" for charge in (1500, 10000)]
    (folder / "timewalk_setup.txt").write_text("charge_e supply_v lead_s opening_s charge_s closing_s\n"
                                               + "".join(rows[::-1] if reverse else rows))
    time = np.linspace(0, 450e-9, 4501)
    for charge, spans in rises.items():
        out = 0.3 + LEAD_SINE[charge] * np.sin(2 * math.pi * 100e6 * time)
        out += triangle(time, 100e-9, 150e-9, 400e-9, 0.5) + 0.1 * (time < lead - 1e-9)
        write_wave(folder / f"timewalk_{charge}", time, pulses(time, spans), out)
    return folder


@pytest.mark.parametrize("reverse", [False, True], ids=["row-charge-first", "large-charge-first"])
def test_timewalk_post_on_synthetic_run(tmp_path, reverse):
    print("1500 e- fires 12.5 ns and 10000 e- 4 ns after the charge, a walk of 8.5 ns")
    done = post("timewalk_post.py", timewalk_run(tmp_path, reverse=reverse))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["fired_1500"] == 1 and found["fired_10000"] == 1
    assert found["fire_delay_ns"] == pytest.approx(12.5, abs=1e-3)
    assert found["fire_delay_10000_ns"] == pytest.approx(4, abs=1e-3)
    assert found["time_walk_ns"] == pytest.approx(8.5, abs=1e-3)

    # Expect the sine's rms alone, with the start-up and the pulse after the charge left out
    for charge, peak in LEAD_SINE.items():
        print(f"  lead_rms_{charge}_mv = {found[f'lead_rms_{charge}_mv']:g}, "
              f"sine {peak / math.sqrt(2) * 1e3:.5g} mV rms")
        assert found[f"lead_rms_{charge}_mv"] == pytest.approx(peak / math.sqrt(2) * 1e3, abs=1e-3)


@pytest.mark.parametrize("held, fired, delay", [
    (1500, "fire_delay_10000_ns", "fire_delay_ns"),
    (10000, "fire_delay_ns", "fire_delay_10000_ns"),
], ids=["row-charge-held", "large-charge-held"])
def test_timewalk_post_with_hit_high_at_opening(tmp_path, held, fired, delay):
    print(f"HIT high from 10 ns for {held} e- gives fired_{held} = 0 and no {delay}")
    done = post("timewalk_post.py", timewalk_run(tmp_path, {held: [(10e-9, 300e-9)]}))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found[f"fired_{held}"] == 0
    assert delay not in found and "time_walk_ns" not in found
    assert fired in found


def test_timewalk_post_refuses_bad_runs(tmp_path):
    print("the time-walk post script must fail on missing or garbled waveforms, other charges, a setup without "
          "the lead column and a lead of too few points")

    def other_charges(folder):
        (folder / "timewalk_setup.txt").write_text("h\n1500 1.2 20e-9 50e-9 100e-9 450e-9\n"
                                                   "5000 1.2 20e-9 50e-9 100e-9 450e-9\n")

    def garbled_wave(folder):
        (folder / "timewalk_1500").write_text("0 0 0 0.3\n1e-10 garbled 1e-10 0.3\n")

    def short_wave(folder):
        (folder / "timewalk_10000").write_text("0 0 0 0.3\n1e-10 0 1e-10\n")

    def late_closing(folder):
        (folder / "timewalk_setup.txt").write_text("h\n1500 1.2 20e-9 50e-9 100e-9 500e-9\n"
                                                   "10000 1.2 20e-9 50e-9 100e-9 500e-9\n")

    def old_setup(folder):
        (folder / "timewalk_setup.txt").write_text("h\n1500 1.2 50e-9 100e-9 450e-9\n10000 1.2 50e-9 100e-9 450e-9\n")

    def short_lead(folder):
        timewalk_run(folder, lead=95e-9)

    spoils = [(lambda folder: (folder / "timewalk_10000").unlink(), "no data file"),
              (garbled_wave, "not a number"), (short_wave, "3 fields, not 4"),
              (other_charges, "must run 1500 and 10000"), (late_closing, "not inside the transient"),
              (old_setup, "5 fields, not 6"), (short_lead, "too few for an rms value")]
    folders = []
    for index, (spoil, _) in enumerate(spoils):
        folder = tmp_path / f"case{index}"
        folder.mkdir()
        timewalk_run(folder)
        spoil(folder)
        folders.append(folder)
    for (_, words), done in zip(spoils, run_together("timewalk_post.py", folders)):
        print(f"  {done.stderr.strip()}")
        assert done.returncode == 1, words
        assert words in done.stderr
        assert "fired_" not in done.stdout and "time_walk_ns" not in done.stdout
        assert "lead_rms_" not in done.stdout


# Pile-up post script

# Peak of the 100 MHz sine on the pair's OUT, eight periods between the lead and the first charge
PAIR_SINE = 1.5e-3


def pileup_run(folder, pair=None, recovery_hit=None, isolated=None, recovery_out=None):
    """A pile-up run: the isolated 800 e- hit fires 15 ns after its charge, unless isolated gives other
    spans; the pair's HIT rises 2 ns after the first charge and stays high, and its OUT carries a sine of
    PAIR_SINE on 0.3 V, 0.1 V higher until 19 ns, and a 0.5 V pulse after the charges; the large charge
    alone holds HIT high from 101 to 1101 ns while OUT rises from 0.3 V to 0.9 V at 200 ns and falls back
    linearly by 5.1 us, unless recovery_out gives OUT as a function of time."""
    (folder / "pileup_setup.txt").write_text(
        "supply_v lead_s opening_s first_s second_s isolated_stop_s pair_stop_s recovery_stop_s\n"
        f"{SUPPLY} 20e-9 50e-9 100e-9 125e-9 600e-9 300e-9 12e-6\n")

    # Write the isolated hit and the pair
    time = np.linspace(0, 600e-9, 6001)
    write_wave(folder / "pileup_isolated", time, pulses(time, [(115e-9, 200e-9)] if isolated is None else isolated),
               np.full_like(time, 0.3))
    time = np.linspace(0, 300e-9, 3001)
    out = 0.3 + PAIR_SINE * np.sin(2 * math.pi * 100e6 * time) + triangle(time, 100e-9, 150e-9, 290e-9, 0.5)
    out += 0.1 * (time < 19e-9)
    write_wave(folder / "pileup_pair", time, pulses(time, pair or [(102e-9, math.inf)]), out)

    # Write the large charge alone on its 1 ns grid
    time = np.linspace(0, 12e-6, 12001)
    out = 0.3 + triangle(time, 100e-9, 200e-9, 5100e-9, 0.6) if recovery_out is None else recovery_out(time)
    write_wave(folder / "pileup_recovery", time, pulses(time, recovery_hit or [(101e-9, 1101e-9)]), out)
    return folder


@pytest.mark.parametrize("pair, again, level", [
    ([(102e-9, math.inf)], 0, SUPPLY),
    ([(102e-9, 120e-9), (140e-9, math.inf)], 1, 0.0),
], ids=["held-through-second", "falls-and-rises"])
def test_pileup_post_on_synthetic_run(tmp_path, pair, again, level):
    print(f"HIT spans {pair} give second_hit {again} in a 65 ns window; the large charge alone gives 1000 ns "
          "over threshold")
    done = post("pileup_post.py", pileup_run(tmp_path, pair))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["isolated_fired"] == 1
    assert found["isolated_delay_ns"] == pytest.approx(15, abs=1e-3)
    assert found["lead_rms_mv"] == pytest.approx(PAIR_SINE / math.sqrt(2) * 1e3, abs=1e-3)
    assert found["second_hit"] == again
    assert found["detect_window_ns"] == pytest.approx(65, abs=1e-3)
    assert found["first_delay_ns"] == pytest.approx(2, abs=1e-3)
    assert found["hit_at_second_v"] == pytest.approx(level, abs=1e-6)

    # Expect OUT back within 10 mV of 0.3 V at 5100 - 4900 / 60 ns
    assert found["tot_40000_ns"] == pytest.approx(1000, abs=1e-2)
    assert found["recovery_ns"] == pytest.approx(5000 - 4900 / 60, abs=0.1)
    assert found["out_baseline_v"] == pytest.approx(0.3)
    assert found["out_peak_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("isolated", [[], [(70e-9, 200e-9)]], ids=["never-rises", "high-before-charge"])
def test_pileup_post_without_isolated_hit(tmp_path, isolated):
    print(f"an isolated 800 e- HIT of spans {isolated} has not fired, so second_hit is not judged")
    done = post("pileup_post.py", pileup_run(tmp_path, [(102e-9, 120e-9), (140e-9, math.inf)], isolated=isolated))
    assert done.returncode == 0, done.stderr
    notes = [line for line in done.stdout.splitlines() if "did not fire" in line]
    print(f"  {notes}")
    assert len(notes) == 1
    found = spice.figures(done.stdout)
    assert found["isolated_fired"] == 0
    for name in ("isolated_delay_ns", "second_hit", "detect_window_ns", "first_delay_ns", "hit_at_second_v"):
        assert name not in found, name

    # Report the lead and the large charge alone all the same
    assert found["lead_rms_mv"] == pytest.approx(PAIR_SINE / math.sqrt(2) * 1e3, abs=1e-3)
    assert found["tot_40000_ns"] == pytest.approx(1000, abs=1e-2)
    assert found["recovery_ns"] == pytest.approx(5000 - 4900 / 60, abs=0.1)


@pytest.mark.parametrize("delay, edge, again", [
    (15e-9, 64.9e-9, 1), (15e-9, 65.1e-9, 0), (15.1e-9, 65e-9, 1), (14.9e-9, 65e-9, 0),
], ids=["edge-just-inside", "edge-just-outside", "window-just-wider", "window-just-narrower"])
def test_pileup_window_follows_isolated_delay(tmp_path, delay, edge, again):
    print(f"an isolated delay of {delay * 1e9:.1f} ns sets a window of {(delay + 50e-9) * 1e9:.1f} ns after the "
          f"second charge; an edge {edge * 1e9:.1f} ns after that charge gives second_hit {again}")
    pair = [(102e-9, 120e-9), (125e-9 + edge, math.inf)]
    done = post("pileup_post.py", pileup_run(tmp_path, pair, isolated=[(100e-9 + delay, 200e-9)]))
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    assert found["isolated_delay_ns"] == pytest.approx(delay * 1e9, abs=1e-3)
    assert found["detect_window_ns"] == pytest.approx((delay + 50e-9) * 1e9, abs=1e-3)
    assert found["second_hit"] == again


def test_pileup_post_refuses_bad_runs(tmp_path):
    print("the pile-up post script must fail on HIT high at the first charge, a HIT that never falls, an OUT "
          "still under its band at the end, a window past the pair's end, a lead of too few points, a setup of "
          "the layout before the lead column, and short, missing or garbled files")
    cases = [
        ({"pair": [(90e-9, math.inf)]}, None, "already high"),
        ({"recovery_hit": [(101e-9, math.inf)]}, None, "does not both rise and fall"),
        ({"recovery_out": lambda time: 0.3 + triangle(time, 100e-9, 200e-9, 5100e-9, 0.6)
          - 0.02 * np.clip((time - 200e-9) / 1e-6, 0, 1)}, None, "not back within 10 mV"),
        ({"isolated": [(300e-9, 500e-9)]}, None, "before the detection window closes"),
        ({}, lambda folder: (folder / "pileup_pair").unlink(), "no data file"),
        ({}, lambda folder: (folder / "pileup_recovery").write_text("0 0 0 0.3\n1e-9 0 1e-9 garbled\n"),
         "not a number"),
        ({}, lambda folder: (folder / "pileup_setup.txt").write_text(
            "h\n1.2 20e-9 50e-9 100e-9 125e-9 600e-9 300e-9\n"), "7 fields, not 8"),
        ({}, lambda folder: (folder / "pileup_setup.txt").write_text(
            "h\n1.2 95e-9 97e-9 100e-9 125e-9 600e-9 300e-9 12e-6\n"), "too few for an rms value"),
        ({}, lambda folder: (folder / "pileup_setup.txt").write_text(
            "h\n1.2 50e-9 100e-9 125e-9 25e-9 600e-9 300e-9 12e-6\n"), "out of order"),
        ({}, lambda folder: (folder / "pileup_pair").write_text(
            "".join(f"{index * 1e-9} 0 {index * 1e-9} 0.3\n" for index in range(250))), "before 3e-07"),
    ]
    folders = []
    for index, (options, spoil, _) in enumerate(cases):
        folder = tmp_path / f"case{index}"
        folder.mkdir()
        pileup_run(folder, **options)
        if spoil:
            spoil(folder)
        folders.append(folder)
    for (_, _, words), done in zip(cases, run_together("pileup_post.py", folders)):
        print(f"  {done.stderr.strip()}")
        assert done.returncode == 1, words
        assert words in done.stderr
        assert "second_hit" not in done.stdout and "recovery_ns" not in done.stdout


# Fit script

def run_fit(run, out):
    return subprocess.run([sys.executable, str(BENCHES / "fit_noise_sources.py"), str(run), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, **ONE_THREAD})


def test_fit_script_repeats_the_committed_sources(tmp_path):
    print("fit the recorded noise bench run at tt and compare with benches/noise_sources.inc")
    out = tmp_path / "noise_sources.inc"
    done = run_fit(RECORDED, out)
    assert done.returncode == 0, done.stderr
    found = noise_fit.read_include(out)
    committed = noise_fit.read_include(BENCHES / "noise_sources.inc")
    print(f"fitted {found}, committed {committed}")
    for name in ("noise_step", "noise_vser", "noise_ipar"):
        assert found[name] == pytest.approx(committed[name], rel=1e-5), name


def test_fit_script_refuses_bad_runs(tmp_path):
    print("the fit script must fail on a garbled input spectrum, a missing output spectrum and a deck without Cdet")

    def garbled_input(run):
        lines = (run / "noise_input.txt").read_text().splitlines()
        lines[50] = lines[50].replace("e-", "x-", 1)
        (run / "noise_input.txt").write_text("\n".join(lines) + "\n")

    def missing_spectrum(run):
        (run / "noise_spectrum.txt").unlink()

    def no_detector(run):
        lines = (run / "run.sp").read_text().splitlines()
        (run / "run.sp").write_text("\n".join(line for line in lines if not line.startswith("Cdet ")) + "\n")

    spoils = [(garbled_input, "not a number"), (missing_spectrum, "no data file"), (no_detector, "Cdet DET 0")]
    runs = []
    for spoil, _ in spoils:
        run = tmp_path / spoil.__name__
        shutil.copytree(RECORDED, run)
        spoil(run)
        runs.append(run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(lambda run: run_fit(run, run / "noise_sources.inc"), runs))
    for (spoil, words), run, done in zip(spoils, runs, results):
        print(f"  {spoil.__name__}: {done.stderr.strip()}")
        assert done.returncode == 1, spoil.__name__
        assert words in done.stderr, spoil.__name__
        assert not (run / "noise_sources.inc").exists(), spoil.__name__


def test_fit_script_reads_the_detector_parameter(tmp_path):
    print("the fit script must read Cdet through its parameter, the last .param winning, and fail without one")
    sys.path.insert(0, str(BENCHES))
    try:
        import fit_noise_sources
    finally:
        sys.path.remove(str(BENCHES))
    deck = tmp_path / "run.sp"
    base = "* noise\nCdet DET 0 {cdet}\n.param qe=1.602e-19 cdet=100f\n"

    # Take the value that signoff appends with --at over the deck's own
    deck.write_text(base + ".param cdet=200f\n")
    assert fit_noise_sources.detector_cap(tmp_path) == pytest.approx(200e-15)
    deck.write_text(base)
    assert fit_noise_sources.detector_cap(tmp_path) == pytest.approx(100e-15)

    # Refuse a parameter that no line sets, and a garbled value
    for text, words in (("* noise\nCdet DET 0 {cdet}\n", "no .param line"),
                        (base + ".param cdet=1x0f\n", "not a number")):
        deck.write_text(text)
        with pytest.raises(noise_fit.FitError, match=words):
            fit_noise_sources.detector_cap(tmp_path)
