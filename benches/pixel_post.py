"""Pixel bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from ometra import measure  # noqa: E402

# Runs of the bench by charge and mask, with the name that their figures carry
CASES = {(1500, 0): "fire", (500, 0): "quiet", (1500, 1): "masked"}
FIGURES = {"fire": "fires_1500", "quiet": "fires_500", "masked": "masked_fires_1500"}

# Columns of a waveform file
COLUMNS = ["time", "hit_out", "out", "hit", "trim3", "trim2", "trim1", "trim0", "inj_en", "mask", "d_inj_en", "vcal"]
TRIM = ["trim3", "trim2", "trim1", "trim0"]

# A latch output must lie within this share of the supply from a rail to count as a logic level
RAIL_SHARE = 0.1

# Span before the VCAL step over which the drift of OUT is fitted
DRIFT_SPAN = 200e-9

# Elementary charge, as in the deck
QE = 1.602e-19

# Time after the VCAL step before OUT is read. The step's edge reaches OUT directly through device
# capacitance and has gone within a few ns, while a charge on IN peaks with the CSA's peaking time.
EDGE_SKIP = 5e-9


def read_wave(run, charge, mask):
    table = measure.read_table(run / f"pixel_{charge}_{mask}", len(COLUMNS))
    return dict(zip(COLUMNS, table.T))


def level(wave, name, when):
    return float(np.interp(when, wave["time"], wave[name]))


def logic(volts, supply):
    """A latch level as a bit, or None if it is not within reach of a rail."""
    if volts < RAIL_SHARE * supply:
        return 0
    if volts > (1 - RAIL_SHARE) * supply:
        return 1
    return None


def read_back(wave, when, supply):
    """Trim code, injection bit and mask bit held by the latches at a time; None for a bit at no logic level."""
    bits = {name: logic(level(wave, name, when), supply) for name in [*TRIM, "inj_en", "mask"]}
    trim = [bits[name] for name in TRIM]
    code = None if None in trim else sum(bit << (3 - index) for index, bit in enumerate(trim))
    return code, bits["inj_en"], bits["mask"]


def excursion_from_start(time, volts, stop):
    """Signed greatest deviation of a waveform from its first point up to stop, and its level at stop
    against the first point."""
    inside = time <= stop
    deviation = volts[inside] - volts[0]
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(np.interp(stop, time, volts)) - float(volts[0])


def drift(time, volts, step):
    """The drift of a waveform fitted over DRIFT_SPAN before step, as a function of time. The drift is
    taken as a constant plus one exponential, whose time constant is chosen from a grid, or a line."""
    before = (time >= step - DRIFT_SPAN) & (time <= step)
    if np.count_nonzero(before) < 3:
        raise measure.MeasureError(f"OUT holds {np.count_nonzero(before)} points in the {DRIFT_SPAN * 1e9:g} ns "
                                   "before the VCAL step, too few to fit its drift")

    # Use the basis (exp(-x/tau) - 1) * tau, which tends to -x for a long tau, to keep the fit well conditioned
    def basis(offset, tau):
        return -offset if tau is None else np.expm1(-offset / tau) * tau

    best = None
    for tau in [None, *np.geomspace(10e-9, 100e-6, 300)]:
        matrix = np.column_stack([np.ones(np.count_nonzero(before)), basis(time[before] - step, tau)])
        coefficients = np.linalg.lstsq(matrix, volts[before], rcond=None)[0]
        residual = float(np.sum((matrix @ coefficients - volts[before]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (constant, slope) = best
    return lambda at: constant + slope * basis(at - step, tau)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"pixel_post: reading {run}")

    # Check that the setup names each case once
    setup = measure.read_table(run / "pixel_setup.txt", 8, header=True)
    found = sorted((int(row[0]), int(row[3])) for row in setup)
    if found != sorted(CASES):
        raise measure.MeasureError(f"the pixel bench must run {sorted(CASES)} as (charge, mask), not {found}")
    rows = {CASES[int(row[0]), int(row[3])]: row for row in setup}

    figures, errors, waves, write_fired = [], 0, {}, 0
    for name, (charge, code, inj_en, mask, supply, opening, arrival, closing) in rows.items():
        charge, mask = int(charge), int(mask)
        if supply <= 0:
            raise measure.MeasureError(f"VDDD must be positive, not {supply:g} V")
        wave = waves[name] = read_wave(run, charge, mask)

        # Note a HIT_OUT that rose during the first write, before the window
        writing = wave["time"] <= opening
        write_fired |= int(wave["hit_out"][writing].max() > supply / 2)

        # Judge HIT_OUT, the unmasked 1500 e- case by the stricter rule of a charged pixel
        levels = measure.firing_levels(wave["time"], wave["hit_out"], opening, arrival, closing)
        figures.append((FIGURES[name], int(measure.fired(*levels, supply, charged=name == "fire"))))
        figures.append((f"hit_out_at_opening_{name}_v", f"{levels[0]:.4g}"))
        if name == "fire":
            rise, fall = measure.first_rise(wave["time"], wave["hit_out"], arrival, supply)
            if rise is not None:
                figures.append(("fire_delay_1500_ns", f"{(rise - arrival) * 1e9:.4g}"))
            if rise is not None and fall is not None:
                figures.append(("tot_1500_ns", f"{(fall - rise) * 1e9:.4g}"))
        # Show that the discriminator fired under the mask. HIT runs on VDDA, which the deck holds at VDDD.
        if name == "masked":
            hit = measure.firing_levels(wave["time"], wave["hit"], opening, arrival, closing)
            figures.append(("masked_hit_fired", int(measure.fired(*hit, supply, charged=True))))

        # Read the configuration back from the latches at the opening
        written = read_back(wave, opening, supply)
        for label, value, wanted in zip(("code", "inj_en", "mask"), written, (code, inj_en, mask)):
            figures.append((f"{name}_{label}_written", -1 if value is None else value))
            errors += int(value is None or value != int(wanted))

    # Find the charge gain from the quiet case
    quiet = waves["quiet"]
    opening, arrival, closing = rows["quiet"][5:8]
    baseline = level(quiet, "out", arrival)
    after = (quiet["time"] >= arrival) & (quiet["time"] <= closing)
    gain = measure.pulse_gain(baseline, float(quiet["out"][after].max()), rows["quiet"][0])
    figures.append(("gain_uv_per_e", f"{gain * 1e6:.5g}"))

    # Refer the first write's disturbance of OUT to the input
    swing, shift = excursion_from_start(quiet["time"], quiet["out"], opening)
    figures.append(("latch_write_excursion_e", f"{swing / gain:.4g}"))
    figures.append(("latch_write_shift_e", f"{shift / gain:.4g}"))
    figures.append(("opening_drift_e", f"{(baseline - level(quiet, 'out', opening)) / gain:.4g}"))

    # Compare OUT with and without the mask, which differ only in HIT_OUT
    fire, masked = waves["fire"], waves["masked"]
    opening, _, closing = rows["fire"][5:8]
    inside = (fire["time"] >= opening) & (fire["time"] <= closing)
    difference = fire["out"] - np.interp(fire["time"], masked["time"], masked["out"])
    difference = difference[inside] - (level(fire, "out", opening) - level(masked, "out", opening))
    figures.append(("hit_kick_mv", f"{difference[int(np.argmax(np.abs(difference)))] * 1e3:.4g}"))

    # Read the second write and the VCAL step that follows it
    steps = measure.read_table(run / "pixel_vcal.txt", 4, header=True)
    if len(steps) != 1:
        raise measure.MeasureError(f"pixel_vcal.txt holds {len(steps)} rows, not 1")
    second, closed, step_time, stop = steps[0]
    if not rows["quiet"][7] <= second < closed < step_time - DRIFT_SPAN < step_time < stop <= quiet["time"][-1]:
        raise measure.MeasureError(f"the second write at {second:g} s, its strobe closing at {closed:g} s, the VCAL "
                                   f"step at {step_time:g} s and the end at {stop:g} s are out of order or outside "
                                   "the quiet case's transient")
    supply = rows["quiet"][4]
    wanted = logic(level(quiet, "d_inj_en", closed), supply)
    held = logic(level(quiet, "inj_en", step_time), supply)
    figures.append(("vcal_inj_en_written", -1 if held is None else held))

    # Refer the second write's disturbance of OUT to the input, and note whether it raised HIT_OUT
    writing = (quiet["time"] >= second) & (quiet["time"] <= step_time)
    deviation = quiet["out"][writing] - level(quiet, "out", second)
    figures.append(("second_write_excursion_e", f"{deviation[int(np.argmax(np.abs(deviation)))] / gain:.4g}"))
    write_fired |= int(quiet["hit_out"][writing].max() > supply / 2)
    figures.append(("write_fired", write_fired))
    errors += int(held is None or held != wanted)
    figures.append(("config_errors", errors))

    # Refer the OUT step to the charge on IN per volt of VCAL, positive for a capacitor
    step = level(quiet, "vcal", stop) - level(quiet, "vcal", step_time)
    if abs(step) < 1e-3:
        raise measure.MeasureError(f"VCAL stepped by {step * 1e3:.3g} mV, too little to measure its coupling")
    baseline = drift(quiet["time"], quiet["out"], step_time)
    after = (quiet["time"] >= step_time + EDGE_SKIP) & (quiet["time"] <= stop)
    deviation = quiet["out"][after] - baseline(quiet["time"][after])
    worst = int(np.argmax(np.abs(deviation)))
    deviation, when = float(deviation[worst]), float(quiet["time"][after][worst])
    per_volt = -deviation / gain / step
    figures += [("vcal_step_v", f"{step:.4g}"), ("vcal_in_signed_e_per_v", f"{per_volt:.4g}"),
                ("vcal_in_e_per_v", f"{abs(per_volt):.4g}"), ("vcal_coupling_af", f"{per_volt * QE * 1e18:.4g}"),
                ("vcal_peak_ns", f"{(when - step_time) * 1e9:.4g}")]

    # Print only once every run has been read
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"pixel_post: {error}", file=sys.stderr)
        sys.exit(1)
