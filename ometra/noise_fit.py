"""Transient noise sources fitted to .noise"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import measure

# A decade that holds at least this share of the band's output power must be matched by the fit
DECADE_SHARE = 0.05

# Greatest error of the fitted output power in such a decade, as a ratio
DECADE_ERROR = 0.15

# Least share of the fitted output power that each source must carry for the spectrum to be a CSA's
TERM_SHARE = 0.01


class FitError(measure.MeasureError):
    pass


@dataclass(frozen=True)
class Sources:
    """White densities of the two sources at the CSA input, one-sided: the series voltage between the
    detector node and IN (V^2/Hz) and the parallel current from IN to ground (A^2/Hz)."""

    series: float
    parallel: float


def read_spectra(run):
    """Frequencies, output density (V/rtHz) and density referred to the charge source (A/rtHz) that the
    noise bench wrote into a run folder."""
    run = Path(run)
    output = measure.read_table(run / "noise_spectrum.txt", 2)
    referred = measure.read_table(run / "noise_input.txt", 2)
    if output.shape != referred.shape or not np.allclose(output[:, 0], referred[:, 0], rtol=1e-9, atol=0):
        raise FitError(f"{run}: the output and the input-referred spectra are not on one frequency grid")
    if np.any(referred[:, 1] <= 0) or np.any(output[:, 1] <= 0):
        raise FitError(f"{run}: a noise density is zero or negative")
    return output[:, 0], output[:, 1], referred[:, 1]


def _band(freq, low, high):
    if not 0 < low < high:
        raise FitError(f"the fit band must run upwards from a positive frequency, not {low:g} to {high:g} Hz")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"the spectrum holds {np.count_nonzero(inside)} points from {low:g} to {high:g} Hz, too few to fit")
    return inside


def model_density(freq, sources, detector_cap):
    """Input-referred current density (A^2/Hz) that the two sources give. The series source drives the
    detector capacitance, so it acts as a current of 2 pi f C times its voltage."""
    return sources.parallel + (2 * math.pi * np.asarray(freq) * detector_cap) ** 2 * sources.series


def fit_white(freq, output, referred, detector_cap, low, high):
    """White series and parallel densities whose input-referred sum best matches the spectrum from low to
    high, each point weighted by its share of the output power per unit of log frequency."""
    freq, output, referred = (np.asarray(values, dtype=float) for values in (freq, output, referred))
    if detector_cap <= 0:
        raise FitError(f"the detector capacitance must be positive, not {detector_cap:g} F")
    inside = _band(freq, low, high)

    # Solve for relative errors, so that every point counts by its output power alone
    target = referred[inside] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(inside)),
                             (2 * math.pi * freq[inside] * detector_cap) ** 2]) / target[:, None]
    weight = output[inside] ** 2 * freq[inside]
    root = np.sqrt(weight / weight.sum())
    (parallel, series), _ = nnls(basis * root[:, None], root)

    # Refuse a fit in which one source carries next to none of the output power, round-off included
    shares = basis * np.array([parallel, series]) * (weight / weight.sum())[:, None]
    shares = shares.sum(axis=0) / max(shares.sum(), np.finfo(float).tiny)
    for name, share in (("parallel", shares[0]), ("series", shares[1])):
        if not share >= TERM_SHARE:
            raise FitError(f"the fit leaves {share * 100:.3g} % of the output power to the {name} source, "
                           f"under {TERM_SHARE * 100:g} %, so the spectrum is not that of a CSA input")
    return Sources(series=float(series), parallel=float(parallel))


def decade_ratios(freq, output, referred, sources, detector_cap, low, high):
    """For each decade from low to high: (start, stop, share of the band's output power, fitted over
    measured output power)."""
    freq, output, referred = (np.asarray(values, dtype=float) for values in (freq, output, referred))
    _band(freq, low, high)
    gain = output ** 2 / referred ** 2
    fitted = np.sqrt(model_density(freq, sources, detector_cap) * gain)
    total = measure.band_rms(freq, output, low, high) ** 2
    rows = []
    start = low
    while start < high * (1 - 1e-9):
        stop = min(start * 10, high)
        measured = measure.band_rms(freq, output, start, stop) ** 2
        rows.append((start, stop, measured / total, measure.band_rms(freq, fitted, start, stop) ** 2 / measured))
        start = stop
    return rows


def check_decades(rows, share=DECADE_SHARE, error=DECADE_ERROR):
    """Raise when a decade that holds at least share of the output power is off by more than error."""
    for start, stop, part, ratio in rows:
        if part >= share and abs(ratio - 1) > error:
            raise FitError(f"the fitted sources give {ratio:.3f} times the output power from {start:.3g} to "
                           f"{stop:.3g} Hz, which holds {part * 100:.1f} % of the band's power; two white "
                           "levels do not describe this spectrum, so the sources need a 1/f corner or another term")


def step_sigma(density, step):
    """Standard deviation of a Gaussian value held for step seconds whose one-sided density at low
    frequency is the given one (2 sigma^2 step)."""
    if not (density > 0 and math.isfinite(density)):
        raise FitError(f"a noise density must be positive and finite, not {density!r}")
    if not step > 0:
        raise FitError(f"the noise time step must be positive, not {step!r}")
    return math.sqrt(density / (2 * step))


def include_text(sources, step, band, origin):
    """The include file of the transient benches, with the source parameters in ngspice's units."""
    series = step_sigma(sources.series, step)
    parallel = step_sigma(sources.parallel, step)
    return "\n".join([
        "* Transient noise sources, written by benches/fit_noise_sources.py; run it again rather than edit this file",
        f"* Fitted to {origin}, from {band[0]:.4g} to {band[1]:.4g} Hz",
        f"* Series {math.sqrt(sources.series) * 1e9:.4g} nV/rtHz between the detector and IN, "
        f"parallel {math.sqrt(sources.parallel) * 1e15:.4g} fA/rtHz from IN to ground",
        "* Each source holds a Gaussian value for noise_step, so its one-sided density is 2 sigma^2 noise_step",
        f".param noise_step={step:.6g} noise_vser={series:.6g} noise_ipar={parallel:.6g}",
        "",
    ])


def read_include(path):
    """The parameters noise_step, noise_vser and noise_ipar of an include file, as floats."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no noise source file at {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for word in line.split()[1:]:
            name, _, value = word.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise FitError(f"{path}: {word!r} is not a number") from None
    missing = sorted({"noise_step", "noise_vser", "noise_ipar"} - set(values))
    if missing:
        raise FitError(f"{path} does not set {', '.join(missing)}")
    return values
