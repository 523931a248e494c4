"""Bench measurements"""

import math
from pathlib import Path

import numpy as np

# Share of the noise power that each end decade of a spectrum may hold
END_DECADE_LIMIT = 0.01

# Least distance of an output maximum from the end of its transient
PEAK_GUARD = 1e-9


class MeasureError(ValueError):
    pass


def read_table(path, columns, header=False):
    """Rows of numbers from a file that a deck wrote, as a 2-D array with the given column count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file at {path}")
    rows = []
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        if header and number == 1:
            continue
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {columns}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def _check_spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise MeasureError("the spectrum's frequencies and densities differ in length")
    if len(freq) < 3:
        raise MeasureError(f"a spectrum of {len(freq)} points is too short to integrate")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the spectrum's frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("the spectrum holds a negative noise density")
    if freq[-1] / freq[0] < 100 * (1 - 1e-9):
        raise MeasureError("the spectrum spans less than two decades")
    return freq, density


def _segment_power(freq, density):
    """Noise power of each interval between points, with the density taken as a power law across it,
    which is exact on a straight line of the log-log plot."""
    power = density ** 2
    f0, f1, p0, p1 = freq[:-1], freq[1:], power[:-1], power[1:]
    result = np.empty(len(f0))
    for index in range(len(f0)):
        if p0[index] == 0 or p1[index] == 0:
            result[index] = 0.5 * (p0[index] + p1[index]) * (f1[index] - f0[index])
            continue
        slope = math.log(p1[index] / p0[index]) / math.log(f1[index] / f0[index])
        if abs(slope + 1) < 1e-9:
            result[index] = p0[index] * f0[index] * math.log(f1[index] / f0[index])
        else:
            result[index] = p0[index] * f0[index] / (slope + 1) * ((f1[index] / f0[index]) ** (slope + 1) - 1)
    return result


def integrate_noise(freq, density):
    """Rms value of a noise density (per root hertz) over the whole spectrum."""
    freq, density = _check_spectrum(freq, density)
    return math.sqrt(float(np.sum(_segment_power(freq, density))))


def band_rms(freq, density, low, high):
    """Rms value of a noise density from low to high, with the density taken as a power law between points
    and up to the band's edges, which may lie between points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise MeasureError("the spectrum's frequencies and densities differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasureError("the spectrum holds a noise density that is not positive")
    if not freq[0] * (1 - 1e-9) <= low < high <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the spectrum, "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")

    # Add the edges, interpolated on the log-log plot
    def at(edge):
        return float(np.exp(np.interp(math.log(edge), np.log(freq), np.log(density))))

    inside = (freq > low) & (freq < high)
    edges = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([[at(low)], density[inside], [at(high)]])
    return math.sqrt(float(np.sum(_segment_power(edges, values))))


def waveform_rms(time, volts, start):
    """Rms value of a waveform about its mean from start to its end, integrated over time, so that the
    time points need not be evenly spaced: (rms, mean)."""
    time, volts = _waveform(time, volts)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the rms window must start inside the waveform, {time[0]:g} to {time[-1]:g} s, "
                           f"not at {start:g} s")
    if np.count_nonzero(time > start) < 100:
        raise MeasureError(f"the waveform holds {np.count_nonzero(time > start)} points after {start:g} s, "
                           "too few for an rms value")

    # Integrate the mean and the square about it with the trapezoid rule, from the window's start
    inside = time > start
    level = float(np.interp(start, time, volts))
    time = np.concatenate([[start], time[inside]])
    volts = np.concatenate([[level], volts[inside]])
    span = time[-1] - time[0]
    mean = float(np.trapezoid(volts, time)) / span
    square = float(np.trapezoid((volts - mean) ** 2, time)) / span
    return math.sqrt(square), mean


def end_decades(freq, density):
    """Shares of the total noise power in the lowest and the highest decade of the spectrum."""
    freq, density = _check_spectrum(freq, density)
    segments = _segment_power(freq, density)
    total = float(np.sum(segments))
    if total <= 0:
        raise MeasureError("the spectrum holds no noise power")
    middle = np.sqrt(freq[:-1] * freq[1:])
    low = float(np.sum(segments[middle < freq[0] * 10])) / total
    high = float(np.sum(segments[middle > freq[-1] / 10])) / total
    return low, high


def check_end_decades(freq, density, limit=END_DECADE_LIMIT):
    """Raise unless each end decade holds under limit of the total noise power."""
    low, high = end_decades(freq, density)
    for name, share in (("lowest", low), ("highest", high)):
        if share >= limit:
            raise MeasureError(f"the {name} decade holds {share * 100:.2f} % of the noise power, "
                               f"not under {limit * 100:g} %, so the band is too narrow")
    return low, high


def pulse_gain(baseline, peak, electrons):
    """Charge gain in volts per electron from one pulse; the CSA output must rise."""
    if electrons <= 0:
        raise MeasureError(f"the gain pulse must carry a positive charge, not {electrons} e-")
    step = peak - baseline
    if step <= 0:
        raise MeasureError(f"the output fell by {-step * 1e3:.3g} mV instead of rising, so the charge has the wrong sign")
    return step / electrons


def enc(rms_volts, gain_volts_per_electron):
    """Equivalent noise charge in electrons from the output rms and the charge gain."""
    if rms_volts < 0 or not math.isfinite(rms_volts):
        raise MeasureError(f"the output noise must be a finite rms value, not {rms_volts}")
    if gain_volts_per_electron <= 0:
        raise MeasureError(f"the charge gain must be positive, not {gain_volts_per_electron}")
    return rms_volts / gain_volts_per_electron


def linear_fit(charges, amplitudes):
    """Least-squares line through the peak amplitudes: (slope, intercept)."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.shape != amplitudes.shape or charges.ndim != 1:
        raise MeasureError("charges and amplitudes differ in length")
    if len(charges) < 3:
        raise MeasureError(f"a linearity fit needs at least 3 charges, not {len(charges)}")
    if len(set(charges.tolist())) != len(charges):
        raise MeasureError("a charge appears twice in the linearity sweep")
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    return float(slope), float(intercept)


def linearity_error(charges, amplitudes):
    """Greatest deviation of the amplitudes from their least-squares line, in percent of the line at
    that charge: (percent, charge where it occurs, slope, intercept)."""
    slope, intercept = linear_fit(charges, amplitudes)
    line = slope * np.asarray(charges, dtype=float) + intercept
    if np.any(line <= 0):
        raise MeasureError("the fitted line is not positive over the sweep, so the output does not rise with charge")
    deviation = np.abs(np.asarray(amplitudes, dtype=float) - line) / line * 100
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(charges[worst]), slope, intercept


def peaking_time(start, peak_times, charges, stop=None):
    """Greatest time from the start of the charge to the output maximum: (seconds, charge). A maximum
    within 1 ns of the window's stop is still rising, so it fails."""
    peak_times = np.asarray(peak_times, dtype=float)
    if len(peak_times) == 0 or len(peak_times) != len(charges):
        raise MeasureError("every charge needs one peak time")
    delays = peak_times - start
    if np.any(delays <= 0):
        raise MeasureError("an output maximum lies at or before the start of its charge")
    if stop is not None and np.any(peak_times >= stop - PEAK_GUARD):
        late = float(np.asarray(charges, dtype=float)[int(np.argmax(peak_times))])
        raise MeasureError(f"the output is still rising at the end of the window for {late:.0f} e-, "
                           "so its peak was not seen")
    worst = int(np.argmax(delays))
    return float(delays[worst]), float(charges[worst])


def step_excursion(time, volts, start, stop):
    """Signed greatest deviation of a waveform from its level at start, within start to stop:
    (volts, time where it occurs). A greatest deviation within 1 ns of stop is still growing, so it fails."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise MeasureError("the waveform's times and values differ in length")
    if len(time) < 3:
        raise MeasureError(f"a waveform of {len(time)} points is too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's times must be rising")
    if not stop > start:
        raise MeasureError(f"the window must end after it starts, not at {stop:g} s for a start at {start:g} s")
    if not time[0] < start:
        raise MeasureError(f"the waveform starts at {time[0]:g} s, so it holds no level before the step at {start:g} s")
    if time[-1] < stop:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before the window's end at {stop:g} s")

    # Take the deviation from the level at the step
    level = float(np.interp(start, time, volts))
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"the waveform holds no point from {start:g} to {stop:g} s")
    deviation = volts[inside] - level
    worst = int(np.argmax(np.abs(deviation)))
    when = float(time[inside][worst])
    if when >= stop - PEAK_GUARD:
        raise MeasureError(f"the greatest deviation ({deviation[worst] * 1e3:.4g} mV) lies at the end of the window "
                           f"({stop * 1e9:.4g} ns), so the response is still growing there")
    return float(deviation[worst]), when


# Firing and trim code

TRIM_CODES = 16


def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("a waveform needs at least two points, with one voltage a time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time points must rise")
    return time, volts


def firing_levels(time, hit, opening, charge, closing):
    """HIT at the window's opening, its greatest level from the opening to the charge, and its greatest
    level from the charge to the window's closing."""
    time, hit = _waveform(time, hit)
    if not opening < charge < closing:
        raise MeasureError(f"the window must open before the charge and close after it, not at "
                           f"{opening:g}, {charge:g} and {closing:g} s")
    if opening < time[0] or closing > time[-1]:
        raise MeasureError(f"the window {opening:g} to {closing:g} s is not inside the transient "
                           f"{time[0]:g} to {time[-1]:g} s")

    def greatest(start, stop):
        inside = (time > start) & (time < stop)
        ends = np.interp([start, stop], time, hit)
        return float(max(ends.max(), hit[inside].max(initial=-math.inf)))

    return float(np.interp(opening, time, hit)), greatest(opening, charge), greatest(charge, closing)


def fired(opening_level, before_level, after_level, supply, charged):
    """Whether a pixel fired in its window, judged by level against half the supply. A charged pixel
    counts only if HIT was low from the opening until the charge and rose after it; any other pixel has
    fired if HIT was high at any time in the window, the opening included."""
    levels = (opening_level, before_level, after_level, supply)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in levels):
        raise MeasureError(f"firing levels must be finite numbers, not {levels}")
    if supply <= 0:
        raise MeasureError(f"the supply must be positive, not {supply:g} V")
    half = supply / 2
    if charged:
        return opening_level < half and before_level < half and after_level > half
    return max(opening_level, before_level, after_level) > half


def first_rise(time, hit, start, supply):
    """Time after start at which HIT first rises through half the supply, and the time it falls back
    after that; either is None when it does not happen within the waveform."""
    time, hit = _waveform(time, hit)
    half = supply / 2
    above = hit > half
    later = time >= start
    rise = fall = None
    for index in range(1, len(time)):
        if not later[index]:
            continue
        if rise is None and above[index] and not above[index - 1]:
            rise = float(np.interp(half, hit[index - 1:index + 1], time[index - 1:index + 1]))
        elif rise is not None and not above[index] and above[index - 1]:
            fall = float(np.interp(half, hit[index - 1:index + 1][::-1], time[index - 1:index + 1][::-1]))
            break
    return rise, fall


def crossings(time, hit, start, supply):
    """Every time after start at which HIT crosses half the supply, in order, as (time, rising) pairs."""
    time, hit = _waveform(time, hit)
    if supply <= 0:
        raise MeasureError(f"the supply must be positive, not {supply:g} V")
    half = supply / 2
    found = []
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        pair = slice(index - 1, index + 1)
        if hit[index] > half >= hit[index - 1]:
            found.append((float(np.interp(half, hit[pair], time[pair])), True))
        elif hit[index] <= half < hit[index - 1]:
            found.append((float(np.interp(half, hit[pair][::-1], time[pair][::-1])), False))
    return found


def second_hit(time, hit, first, second, window, supply, low_time):
    """Whether HIT rises again, after the rising edge of the first charge, within window of the second
    charge: (1 or 0, time of the first charge's edge). An edge counts only after HIT has been below half
    the supply for at least low_time, so that chatter on one edge is not taken for a second hit. A first
    charge that never raises HIT fails."""
    if not first < second:
        raise MeasureError(f"the second charge must follow the first, not arrive at {second:g} s after {first:g} s")
    if not (window > 0 and low_time > 0):
        raise MeasureError(f"the detection window and the low time must be positive, not {window:g} and {low_time:g} s")
    time, hit = _waveform(time, hit)
    if time[-1] < second + window:
        raise MeasureError(f"the transient ends at {time[-1]:g} s, before the detection window closes at "
                           f"{second + window:g} s")
    if float(np.interp(first, time, hit)) > supply / 2:
        raise MeasureError("HIT is already high when the first charge arrives")

    # Count a later rising edge only after a long enough low
    edges, again, fall = [], 0, None
    for when, rising in crossings(time, hit, first, supply):
        if not rising:
            fall = when
            continue
        if edges and fall is not None and when - fall >= low_time and second <= when <= second + window:
            again = 1
        edges.append(when)
    if not edges:
        raise MeasureError("HIT never rises after the first charge, so the pile-up case was not made")
    return again, edges[0]


def recovery_time(time, volts, charge, band):
    """Time from the charge until the output is back within band of its level at the charge for good,
    that is after its last excursion out of the band: (seconds, level at the charge, greatest level
    after the charge). An output that never leaves the band, or is still outside it at the waveform's end,
    fails."""
    time, volts = _waveform(time, volts)
    if not time[0] < charge < time[-1]:
        raise MeasureError(f"the charge at {charge:g} s is not inside the waveform, {time[0]:g} to {time[-1]:g} s")
    if not band > 0:
        raise MeasureError(f"the recovery band must be positive, not {band:g} V")
    level = float(np.interp(charge, time, volts))

    # Find the last point outside the band on either side, then where the output crosses back into it
    after = time >= charge
    outside = np.flatnonzero(after & (np.abs(volts - level) >= band))
    if len(outside) == 0:
        raise MeasureError(f"the output never leaves the band of {band * 1e3:.3g} mV about its level after the "
                           "charge, so there is nothing to recover from")
    last = int(outside[-1])
    if last == len(time) - 1:
        raise MeasureError(f"the output is not back within {band * 1e3:.3g} mV of its level before the charge "
                           f"by the end of the waveform, {time[-1]:g} s")
    edge = level + band if volts[last] > level else level - band
    pair = slice(last, last + 2)
    order = np.argsort(volts[pair])
    crossing = float(np.interp(edge, volts[pair][order], time[pair][order]))
    return crossing - charge, level, float(volts[after].max())


def largest_current_code(rows):
    """The trim code that draws the most supply current, from (code, current) rows that hold each of the
    16 codes once; returns (code, current). Of equal currents the lower code is taken."""
    codes = {}
    for row in rows:
        if len(row) < 2:
            raise MeasureError(f"a supply row needs a code and a current, not {row!r}")
        code, current = row[0], row[1]
        if not (math.isfinite(code) and math.isfinite(current)) or code != int(code):
            raise MeasureError(f"code {code!r} with current {current!r} is not a whole code and a finite current")
        if int(code) in codes:
            raise MeasureError(f"trim code {int(code)} appears twice")
        codes[int(code)] = float(current)
    missing = sorted(set(range(TRIM_CODES)) - set(codes))
    extra = sorted(set(codes) - set(range(TRIM_CODES)))
    if missing or extra:
        raise MeasureError(f"the supply sweep must hold codes 0 to {TRIM_CODES - 1} once each; "
                           f"missing {missing}, outside the range {extra}")
    code = max(sorted(codes), key=lambda c: codes[c])
    return code, codes[code]
