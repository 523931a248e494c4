"""Bench measurement tests"""

import math

import numpy as np
import pytest

from ometra import measure

KT = 1.380649e-23 * 300.15


def white(level, start=1e3, stop=1e10, per_decade=40):
    freq = np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)
    return freq, np.full_like(freq, level)


def test_white_noise_rms_by_hand():
    print("integrate 1 uV/rtHz from 1 kHz to 10 GHz")
    freq, density = white(1e-6)
    expected = 1e-6 * math.sqrt(1e10 - 1e3)
    assert measure.integrate_noise(freq, density) == pytest.approx(expected, rel=1e-9)


def test_single_pole_rms_by_hand():
    print("integrate a 1 MHz single pole, whose noise bandwidth is pi/2 times the pole")
    pole = 1e6
    freq = np.logspace(0, 12, 1201)
    density = 1e-6 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 1e-6 * math.sqrt(pole * (math.atan(1e12 / pole) - math.atan(1 / pole)))
    assert measure.integrate_noise(freq, density) == pytest.approx(expected, rel=2e-3)
    assert measure.integrate_noise(freq, density) != pytest.approx(expected * math.sqrt(2), rel=0.1)


def test_one_over_f_segment_is_exact():
    print("integrate 1/f power over one decade, which is ln(10) times the level")
    freq = np.array([1e3, 1e4, 1e5])
    density = np.sqrt(1e-12 * 1e3 / freq)
    power = measure.integrate_noise(freq, density) ** 2
    assert power == pytest.approx(2 * 1e-12 * 1e3 * math.log(10), rel=1e-9)


def _stepped(share, low_end):
    """Unit density from 10 kHz to 1 GHz, with one end decade at a level that holds share of the power
    and the other at zero. Each step lies between points 1e-9 apart, so the power of each part is its
    level times its width."""
    inner = np.logspace(4, 9, 201)
    inner[0], inner[-1] = 1e4 * (1 + 1e-9), 1e9 * (1 - 1e-9)
    freq = np.concatenate([[1e3, 1e4], inner, [1e9, 1e10]])
    middle = inner[-1] - inner[0]
    end_width = 9e3 if low_end else 9e9
    level = math.sqrt(share * middle / ((1 - share) * end_width))
    density = np.ones_like(freq)
    density[:2] = level if low_end else 0.0
    density[-2:] = 0.0 if low_end else level
    return freq, density


@pytest.mark.parametrize("low_end", [True, False])
def test_end_decade_just_past_limit(low_end):
    name = "lowest" if low_end else "highest"
    print(f"{name} decade at 0.95 % passes and at 1.05 % fails")
    freq, density = _stepped(0.0095, low_end)
    low, high = measure.check_end_decades(freq, density)
    assert (low if low_end else high) == pytest.approx(0.0095, rel=1e-6)
    freq, density = _stepped(0.0105, low_end)
    with pytest.raises(measure.MeasureError, match=name):
        measure.check_end_decades(freq, density)


def test_end_decades_both_orders():
    print("tell the lowest decade from the highest, in both orders")
    freq, density = white(1.0)
    low, high = measure.end_decades(freq, density * 1e3 / freq)
    assert low == pytest.approx(0.9, rel=1e-3) and high < 1e-5
    low, high = measure.end_decades(freq, density)
    assert high == pytest.approx(0.9, rel=1e-3) and low < 1e-5


@pytest.mark.parametrize("freq, density, words", [
    ([1e3, 1e4], [1e-6, 1e-6], "too short"),
    ([1e3, 1e4, 5e4], [1e-6] * 3, "less than two decades"),
    ([1e3, 1e5, 1e4, 1e6], [1e-6] * 4, "rising"),
    ([1e3, 1e4, 1e5, 1e6], [1e-6, -1e-6, 1e-6, 1e-6], "negative"),
    ([1e3, 1e4, 1e5, 1e6], [1e-6, float("nan"), 1e-6, 1e-6], "not finite"),
    ([1e3, 1e4, 1e5, 1e6], [1e-6, 1e-6, 1e-6], "differ"),
])
def test_bad_spectra_fail(freq, density, words):
    print(f"refuse a spectrum that is {words}")
    with pytest.raises(measure.MeasureError, match=words):
        measure.integrate_noise(freq, density)


def test_gain_and_enc_by_hand():
    print("divide 5.116 mV rms by 26.06 uV/e- from a 200 e- pulse")
    gain = measure.pulse_gain(0.300364, 0.300364 + 200 * 26.06e-6, 200)
    assert gain == pytest.approx(26.06e-6, rel=1e-9)
    assert measure.enc(5.1157e-3, gain) == pytest.approx(196.30, rel=1e-4)


def test_gain_of_wrong_sign_fails():
    print("refuse a pulse that moves the output down")
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.pulse_gain(0.30, 0.29, 200)
    with pytest.raises(measure.MeasureError, match="positive charge"):
        measure.pulse_gain(0.30, 0.31, 0)
    with pytest.raises(measure.MeasureError):
        measure.enc(1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.enc(float("nan"), 1e-5)


def test_linearity_five_points_by_hand():
    print("fit 32, 62, 92, 121, 151 mV at 1 to 5 ke-")
    # Hand fit: mean charge 3, mean amplitude 91.6, Sxy 297, Sxx 10, so the line is 29.7 x + 2.5.
    # At 1 ke- it gives 32.2 mV, and 32 mV lies 0.2/32.2 = 0.6211 % below it, the worst point.
    charges = [1000, 2000, 3000, 4000, 5000]
    amplitudes = [32e-3, 62e-3, 92e-3, 121e-3, 151e-3]
    error, worst, slope, intercept = measure.linearity_error(charges, amplitudes)
    assert slope == pytest.approx(29.7e-6, rel=1e-9)
    assert intercept == pytest.approx(2.5e-3, rel=1e-9)
    assert worst == 1000
    assert error == pytest.approx(0.2 / 32.2 * 100, rel=1e-6)


def test_linearity_worst_in_both_orders():
    print("find the worst point at the first and at the last charge")
    charges = np.arange(1000, 11000, 1000)
    # A large intercept keeps the line high at small charges, so a bump at the top stays the worst
    straight = 0.1 + 30e-6 * charges
    first = straight.copy()
    first[0] *= 0.95
    last = straight.copy()
    last[-1] *= 1.05
    assert measure.linearity_error(charges, first)[1] == 1000
    assert measure.linearity_error(charges, last)[1] == 10000
    assert measure.linearity_error(charges[::-1], first[::-1])[1] == 1000


def test_linearity_bad_input_fails():
    print("refuse short, unequal, repeated and falling sweeps")
    with pytest.raises(measure.MeasureError, match="at least 3"):
        measure.linearity_error([1000, 2000], [0.03, 0.06])
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.linearity_error([1000, 2000, 3000], [0.03, 0.06])
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.linearity_error([1000, 1000, 3000], [0.03, 0.03, 0.09])
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.linearity_error([1000, 2000, 3000], [-0.03, -0.06, -0.09])


def test_peaking_time_greatest_in_both_orders():
    print("take the slowest peak wherever it lies")
    charges = [1000, 2000, 3000]
    assert measure.peaking_time(20e-9, [60e-9, 55e-9, 50e-9], charges) == (pytest.approx(40e-9), 1000)
    assert measure.peaking_time(20e-9, [50e-9, 55e-9, 60e-9], charges) == (pytest.approx(40e-9), 3000)


def test_peaking_time_before_start_fails():
    print("refuse a peak at or before the charge")
    with pytest.raises(measure.MeasureError, match="before the start"):
        measure.peaking_time(20e-9, [60e-9, 20e-9], [1000, 2000])
    with pytest.raises(measure.MeasureError, match="one peak time"):
        measure.peaking_time(20e-9, [60e-9], [1000, 2000])


def test_peak_at_window_end_fails():
    print("accept a peak 1.1 ns before the window's end and refuse one 0.9 ns before it")
    charges = [1000, 2000]
    assert measure.peaking_time(20e-9, [60e-9, 198.9e-9], charges, 200e-9)[1] == 2000
    with pytest.raises(measure.MeasureError, match="still rising .* 2000 e-"):
        measure.peaking_time(20e-9, [60e-9, 199.1e-9], charges, 200e-9)


def test_read_table(tmp_path):
    print("read a clean table and refuse missing, empty, short and garbled ones")
    path = tmp_path / "points.txt"
    path.write_text("charge peak\n1000 0.33\n2000 0.36\n")
    assert measure.read_table(path, 2, header=True).tolist() == [[1000, 0.33], [2000, 0.36]]
    with pytest.raises(measure.MeasureError, match="no data file"):
        measure.read_table(tmp_path / "none.txt", 2)
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_table(path, 2)
    path.write_text("1000 0.33\n2000\n")
    with pytest.raises(measure.MeasureError, match="1 fields"):
        measure.read_table(path, 2)
    path.write_text("1000 0.33\n2000 failed\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path, 2)
    path.write_text("1000 nan\n")
    with pytest.raises(measure.MeasureError, match="not a finite"):
        measure.read_table(path, 2)


def test_kt_over_c_by_hand():
    print("integrate the noise of 1 kOhm on 1 pF, which is kT/C")
    resistance, capacitance = 1e3, 1e-12
    freq = np.logspace(0, 13, 2601)
    density = np.sqrt(4 * KT * resistance) / np.sqrt(1 + (2 * math.pi * freq * resistance * capacitance) ** 2)
    assert measure.integrate_noise(freq, density) == pytest.approx(math.sqrt(KT / capacitance), rel=2e-3)


def bump(time, start, peak, rise):
    """A unipolar pulse that reaches peak exactly at start + rise."""
    after = np.clip(time - start, 0, None) / rise
    return peak * after * np.exp(1 - after)


STEP_TIME = np.arange(0, 3501) * 0.1e-9


@pytest.mark.parametrize("peak", [80e-3, -16e-3])
def test_step_excursion_by_hand(peak):
    print(f"find a {peak * 1e3:+g} mV excursion 56 ns after a step at 50 ns, on a 0.3 V baseline")
    volts = 0.3 + bump(STEP_TIME, 50e-9, peak, 56e-9)
    excursion, when = measure.step_excursion(STEP_TIME, volts, 50e-9, 350e-9)
    assert excursion == pytest.approx(peak, rel=1e-9)
    assert when == pytest.approx(106e-9, abs=1e-12)


def test_step_excursion_greatest_in_both_orders():
    print("take the larger lobe, of either sign, whether it comes first or second")
    early, late = 60e-9, 160e-9
    for first, second in ((4e-3, -6e-3), (6e-3, -4e-3), (-6e-3, 4e-3), (-4e-3, 6e-3)):
        volts = 0.3 + bump(STEP_TIME, 50e-9, first, early - 50e-9) + bump(STEP_TIME, 150e-9, second, late - 150e-9)
        excursion, when = measure.step_excursion(STEP_TIME, volts, 50e-9, 350e-9)
        larger, at = (first, early) if abs(first) > abs(second) else (second, late)
        print(f"  lobes {first * 1e3:+g} and {second * 1e3:+g} mV: {excursion * 1e3:+.4f} mV at {when * 1e9:.1f} ns")
        assert when == pytest.approx(at, abs=0.2e-9)
        assert excursion == pytest.approx(larger, rel=2e-2)


def test_step_excursion_from_the_level_at_the_step():
    print("measure from the level at the step, not from the first point")
    volts = 0.29 + 0.01 * np.clip(STEP_TIME / 50e-9, 0, 1) + bump(STEP_TIME, 50e-9, 5e-3, 36e-9)
    excursion, _ = measure.step_excursion(STEP_TIME, volts, 50e-9, 350e-9)
    assert excursion == pytest.approx(5e-3, rel=1e-9)


def test_step_excursion_window_that_misses_the_peak_fails():
    print("accept a peak 1.1 ns before the window's end, refuse one 0.9 ns before it and a window that ends early")
    volts = 0.3 + bump(STEP_TIME, 50e-9, 80e-3, 56e-9)
    assert measure.step_excursion(STEP_TIME, volts, 50e-9, 107.1e-9)[1] == pytest.approx(106e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="still growing"):
        measure.step_excursion(STEP_TIME, volts, 50e-9, 106.9e-9)
    with pytest.raises(measure.MeasureError, match="still growing"):
        measure.step_excursion(STEP_TIME, volts, 50e-9, 80e-9)


@pytest.mark.parametrize("time, volts, start, stop, words", [
    ([0, 1e-9, 2e-9], [0.3, 0.3], 0.5e-9, 1.5e-9, "differ in length"),
    ([0, 1e-9], [0.3, 0.3], 0.5e-9, 0.9e-9, "too short"),
    ([0, 1e-9, 2e-9, 3e-9], [0.3, float("nan"), 0.3, 0.3], 0.5e-9, 2.5e-9, "not finite"),
    ([0, 2e-9, 1e-9, 3e-9], [0.3] * 4, 0.5e-9, 2.5e-9, "rising"),
    ([0, 1e-9, 1e-9, 3e-9], [0.3] * 4, 0.5e-9, 2.5e-9, "rising"),
    ([0, 1e-9, 2e-9, 3e-9], [0.3] * 4, 2e-9, 2e-9, "end after it starts"),
    ([0, 1e-9, 2e-9, 3e-9], [0.3] * 4, 0, 2.5e-9, "no level before"),
    ([0, 1e-9, 2e-9, 3e-9], [0.3] * 4, 0.5e-9, 3.5e-9, "before the window's end"),
    ([0, 1e-9, 2e-9, 5e-9], [0.3] * 4, 2.2e-9, 2.8e-9, "no point"),
], ids=["unequal", "short", "nan", "falling-time", "repeated-time", "empty-window", "no-level", "short-run",
        "no-point"])
def test_step_excursion_bad_input_fails(time, volts, start, stop, words):
    print(f"refuse a waveform or window with {words}")
    with pytest.raises(measure.MeasureError, match=words):
        measure.step_excursion(time, volts, start, stop)


# Firing rule

def hit_wave(rise=None, fall=None, start_high=False, stop=700e-9, supply=1.2):
    """A HIT waveform on a 0.1 ns grid, low or high from the start, rising and falling at the given times."""
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    hit = np.full_like(time, supply if start_high else 0.0)
    if rise is not None:
        hit[time >= rise] = supply
    if fall is not None:
        hit[time >= fall] = 0.0
    return time, hit


def test_firing_levels_of_a_clean_hit():
    print("HIT rises at 130 ns after a charge at 100 ns, in a window from 50 to 700 ns")
    time, hit = hit_wave(rise=130e-9, fall=250e-9)
    opening, before, after = measure.firing_levels(time, hit, 50e-9, 100e-9, 700e-9)
    assert (opening, before, after) == (0.0, 0.0, 1.2)
    assert measure.fired(opening, before, after, 1.2, charged=True)


@pytest.mark.parametrize("after, fires", [(0.601, True), (0.599, False)])
def test_fired_just_past_half_the_supply(after, fires):
    print(f"HIT reaching {after} V after the charge on a 1.2 V supply")
    assert measure.fired(0.0, 0.0, after, 1.2, charged=True) is fires
    assert measure.fired(0.0, 0.0, after, 1.2, charged=False) is fires


@pytest.mark.parametrize("opening, before, charged, fires", [
    (1.2, 1.2, True, False), (1.2, 1.2, False, True),
    (0.0, 0.9, True, False), (0.0, 0.9, False, True),
], ids=["high-at-opening-charged", "high-at-opening-other", "early-charged", "early-other"])
def test_fired_by_the_rule_of_each_pixel(opening, before, charged, fires):
    print(f"HIT {opening} V at the opening, {before} V before the charge, charged pixel {charged}")
    assert measure.fired(opening, before, 1.2, 1.2, charged=charged) is fires


def test_hit_held_high_is_judged_at_the_opening():
    print("a HIT held high from the start: the charged pixel has not fired, any other has")
    time, hit = hit_wave(start_high=True)
    levels = measure.firing_levels(time, hit, 50e-9, 100e-9, 700e-9)
    assert measure.fired(*levels, 1.2, charged=True) is False
    assert measure.fired(*levels, 1.2, charged=False) is True


def test_quiet_pixel_has_not_fired():
    print("a HIT that stays low has fired by neither rule")
    time, hit = hit_wave()
    levels = measure.firing_levels(time, hit, 50e-9, 100e-9, 700e-9)
    assert not measure.fired(*levels, 1.2, charged=True)
    assert not measure.fired(*levels, 1.2, charged=False)


@pytest.mark.parametrize("opening, charge, closing, words", [
    (100e-9, 50e-9, 700e-9, "open before the charge"),
    (50e-9, 100e-9, 800e-9, "not inside the transient"),
    (-1e-9, 100e-9, 700e-9, "not inside the transient"),
])
def test_firing_window_out_of_order_fails(opening, charge, closing, words):
    print(f"a window {opening} / {charge} / {closing} s must fail")
    time, hit = hit_wave(rise=130e-9)
    with pytest.raises(measure.MeasureError, match=words):
        measure.firing_levels(time, hit, opening, charge, closing)


@pytest.mark.parametrize("levels, words", [
    ((float("nan"), 0.0, 1.2, 1.2), "finite"), ((0.0, 0.0, 1.2, 0.0), "positive"), ((0.0, None, 1.2, 1.2), "finite"),
])
def test_fired_garbled_levels_fail(levels, words):
    print(f"firing levels {levels} must fail")
    with pytest.raises(measure.MeasureError, match=words):
        measure.fired(*levels, charged=True)


def test_firing_levels_garbled_waveform_fails():
    print("a waveform whose time runs back, or holds a NaN, must fail")
    time, hit = hit_wave(rise=130e-9)
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.firing_levels(time[::-1], hit, 50e-9, 100e-9, 700e-9)
    hit[10] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.firing_levels(time, hit, 50e-9, 100e-9, 700e-9)


def test_first_rise_by_hand():
    print("HIT rises at 130 ns and falls at 250 ns")
    time, hit = hit_wave(rise=130e-9, fall=250e-9)
    rise, fall = measure.first_rise(time, hit, 100e-9, 1.2)
    assert rise == pytest.approx(129.95e-9, abs=0.06e-9)
    assert fall == pytest.approx(249.95e-9, abs=0.06e-9)
    assert measure.first_rise(*hit_wave(), 100e-9, 1.2) == (None, None)


# Trim code of the largest supply current

@pytest.mark.parametrize("peak_code", [0, 15, 7])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_largest_current_code_in_both_orders(peak_code, order):
    print(f"largest current at code {peak_code}, rows in {order} order")
    rows = [[code, 4.0 + 0.01 * code + (0.5 if code == peak_code else 0.0)] for code in range(16)]
    if order == "falling":
        rows = rows[::-1]
    code, current = measure.largest_current_code(rows)
    assert code == peak_code
    assert current == pytest.approx(4.0 + 0.01 * peak_code + 0.5)


def test_largest_current_tie_takes_the_lower_code():
    print("codes 3 and 12 draw the same current")
    rows = [[code, 5.0 if code in (3, 12) else 4.0] for code in range(16)][::-1]
    assert measure.largest_current_code(rows) == (3, 5.0)


@pytest.mark.parametrize("rows, words", [
    ([[code, 4.0] for code in range(15)], "missing \\[15\\]"),
    ([[code, 4.0] for code in range(16)] + [[3, 4.1]], "twice"),
    ([[code, 4.0] for code in range(16)] + [[16, 4.1]], "outside the range \\[16\\]"),
    ([[code + 0.5, 4.0] for code in range(16)], "whole code"),
    ([[code, float("nan") if code == 4 else 4.0] for code in range(16)], "finite"),
    ([[code] for code in range(16)], "a code and a current"),
], ids=["missing", "duplicate", "out-of-range", "fraction", "nan", "short-row"])
def test_largest_current_code_bad_sweep_fails(rows, words):
    print(f"a garbled supply sweep must fail with: {words}")
    with pytest.raises(measure.MeasureError, match=words):
        measure.largest_current_code(rows)
