"""Fit of the transient noise sources to the noise bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from ometra import measure, noise_fit  # noqa: E402

# Run folder of `signoff sim signoff/channel.toml noise --corner tt`
DEFAULT_RUN = "build/signoff/channel.sim.noise/spec/noise/tt"


def detector_cap(run):
    """The detector capacitance of the deck that made the run, read through its parameter when the Cdet line
    names one; the last .param line wins, as in ngspice, so a value that signoff sets with --at counts."""
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise noise_fit.FitError(f"no deck at {deck}, so the detector capacitance is unknown")
    text = deck.read_text()
    found = re.findall(r"(?im)^cdet\s+det\s+0\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise noise_fit.FitError(f"{deck} must hold one line 'Cdet DET 0 value', found {len(found)}")
    value = found[0].lower()

    # Resolve a parameter such as {cdet}
    named = re.fullmatch(r"\{(\w+)\}", value)
    if named:
        given = re.findall(rf"(?im)^\.param\b.*?\b{named.group(1)}\s*=\s*(\S+)", text)
        if not given:
            raise noise_fit.FitError(f"{deck}: the detector capacitance names {value}, which no .param line sets")
        value = given[-1].lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except ValueError:
        raise noise_fit.FitError(f"{deck}: the detector capacitance {value!r} is not a number") from None


def origin(run):
    """Where the spectrum came from: the run's title line and the commit, when there is one."""
    deck = Path(run) / "run.sp"
    title = deck.read_text().splitlines()[0].lstrip("* ").strip()
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = f" on commit {done.stdout.strip()}" if done.returncode == 0 else ""
    return f"the noise bench {title}{commit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="run folder of the noise bench at tt")
    parser.add_argument("--out", default="benches/noise_sources.inc", help="include file to write")
    parser.add_argument("--step", type=float, default=2e-9, help="time for which each noise value is held, s")
    parser.add_argument("--low", type=float, default=10e3, help="lowest frequency of the fit, Hz")
    arguments = parser.parse_args()

    # Read the spectra and the deck's detector
    print(f"fit_noise_sources: reading {arguments.run}")
    freq, output, referred = noise_fit.read_spectra(arguments.run)
    capacitance = detector_cap(arguments.run)
    band = (arguments.low, 1 / (2 * arguments.step))
    print(f"fit_noise_sources: detector {capacitance * 1e15:.4g} fF, band {band[0]:.4g} to {band[1]:.4g} Hz")

    # Fit the white levels and hold every decade of weight to the spectrum
    sources = noise_fit.fit_white(freq, output, referred, capacitance, *band)
    rows = noise_fit.decade_ratios(freq, output, referred, sources, capacitance, *band)
    for start, stop, share, ratio in rows:
        print(f"fit_noise_sources: {start:9.3g} to {stop:9.3g} Hz holds {share * 100:5.1f} % of the output power, "
              f"fitted/measured {ratio:.3f}")
    noise_fit.check_decades(rows)
    measured = measure.band_rms(freq, output, *band)
    fitted = math.sqrt(sum(share * ratio for _, _, share, ratio in rows)) * measured
    print(f"fit_noise_sources: series {math.sqrt(sources.series) * 1e9:.4g} nV/rtHz, "
          f"parallel {math.sqrt(sources.parallel) * 1e15:.4g} fA/rtHz; output rms in the band "
          f"{fitted * 1e3:.4g} mV fitted against {measured * 1e3:.4g} mV")

    # Write the include file of the transient benches
    text = noise_fit.include_text(sources, arguments.step, band, origin(arguments.run))
    Path(arguments.out).write_text(text)
    print(f"fit_noise_sources: wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"fit_noise_sources: {error}", file=sys.stderr)
        sys.exit(1)
