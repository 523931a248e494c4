"""ENC model tests"""

import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import minimize_scalar

from ometra import enc

Q_E, K_B = enc.Q_E, enc.K_B

# Values quoted in the lecture's section "Noise - 2"
LECTURE = {"scale": 17.36, "series": 1.45, "parallel": 40.0, "resistor": 2070.0}
LECTURE_PER_PF = 6.0

# A small pixel front end, in SI units
CF = 10e-15
CTOTAL = 160e-15
SOURCES = {
    "series_white": 4 * K_B * 300 * 0.7 / 1e-3,
    "series_flicker": 1e-11,
    "parallel_white": 2 * Q_E * 1e-9,
    "parallel_flicker": 1e-24,
}


def pulse(time, tau1, tau2):
    """Output for a unit charge at the input of a unit feedback capacitor."""
    if tau1 == tau2:
        return time / tau2 * math.exp(-time / tau2)
    return tau2 / (tau2 - tau1) * (math.exp(-time / tau2) - math.exp(-time / tau1))


def numeric_peak(tau1, tau2):
    """Time and height of the pulse maximum, found by search in units of the slower pole."""
    slow = max(tau1, tau2)
    found = minimize_scalar(lambda t: -pulse(t * slow, tau1, tau2), bounds=(0, 20), method="bounded",
                            options={"xatol": 1e-10})
    assert found.success
    return found.x * slow, -found.fun


def numeric_enc(term, tau1, tau2, f_low, density, c_feedback=CF, c_total=CTOTAL, temperature=300.15,
                resistance=None, pole=0.0):
    """ENC of one source from its output spectrum integrated over log frequency."""
    if term == "feedback_resistor":
        density = 4 * K_B * temperature / (tau2 / c_feedback if resistance is None else resistance)

    def power(log_f):
        f = math.exp(log_f)
        s = 2j * math.pi * f
        poles = (1 + s * tau1) * (1 + s * tau2)
        if term.startswith("series"):
            gain = c_total / c_feedback * s * tau2 / poles
        else:
            gain = tau2 / (c_feedback * poles)
        spectrum = density / f if term.endswith("flicker") else density
        return spectrum * abs(gain) ** 2 * f / abs(1 + s * pole) ** 2

    # Integrate from nine decades under the slow pole, or f_low, to nine decades over the fast pole
    corners = [1 / (2 * math.pi * tau) for tau in (tau1, tau2, pole) if tau > 0]
    low = f_low if f_low > 0 else 1e-9 * min(corners)
    high = 1e9 * max(corners)
    edges = [math.log(low)] + sorted(math.log(c) for c in corners) + [math.log(high)]
    total = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        value, error = quad(power, start, stop, limit=400, epsabs=0, epsrel=1e-11)
        assert error <= 1e-8 * abs(value) + 1e-300
        total += value
    _, height = numeric_peak(tau1, tau2)
    return math.sqrt(total) / (Q_E * height / c_feedback)


def first_principles_lecture_enc(constants, c_total_pf, gm_ms, tau_us, current_na, r_bias_mohm,
                                 r_feedback_mohm):
    series = constants["series"] * c_total_pf ** 2 / (gm_ms * tau_us)
    parallel = (constants["parallel"] * current_na
                + constants["resistor"] * (1 / r_bias_mohm + 1 / r_feedback_mohm)) * tau_us
    return constants["scale"] * math.sqrt(series + parallel)


# Lecture checks

def test_simplified_per_picofarad():
    value = enc.simplified_enc(c_detector_pf=1.0, c_input_pf=0.0, gm_ms=10.0, tau_us=1.0)
    print(f"simplified ENC at 1 us and 10 mS: {value:.3f} e-/pF, 21/sqrt(10) = {21 / math.sqrt(10):.3f}, "
          f"lecture quotes about {LECTURE_PER_PF:.0f} e-/pF")
    assert value == pytest.approx(6.64, abs=0.01)
    assert enc.simplified_enc(c_detector_pf=0.7, c_input_pf=0.3, gm_ms=10.0, tau_us=1.0) == pytest.approx(value)


def test_constants_from_first_principles():
    constants = enc.lecture_constants(temperature=300.0)
    for name, quoted in LECTURE.items():
        ratio = constants[name] / quoted
        print(f"{name}: {constants[name]:.4g} here, {quoted:g} in the lecture, ratio {ratio:.4f}")
        assert ratio == pytest.approx(1, abs=0.10)

    # Compare whole terms, the scale squared times each constant
    for name in ("series", "parallel", "resistor"):
        ratio = constants["scale"] ** 2 * constants[name] / (LECTURE["scale"] ** 2 * LECTURE[name])
        print(f"{name} term, scale^2 x constant: ratio {ratio:.4f} to the lecture's product")

    # Check the lecture's simplified 21 against its own full form
    print(f"17.36 sqrt(1.45) = {17.36 * math.sqrt(1.45):.2f} against 21 in the lecture; "
          f"first principles give {constants['scale'] * math.sqrt(constants['series']):.2f}")
    assert 17.36 * math.sqrt(1.45) == pytest.approx(21, rel=0.01)


@pytest.mark.parametrize("case", [
    dict(cd=1.0, ci=0.5, cf=0.1, gm=10.0, tau=1.0, current=1.0, rd=math.inf, rf=100.0),
    dict(cd=0.1, ci=0.05, cf=0.01, gm=0.5, tau=0.2, current=0.011, rd=1000.0, rf=50.0),
    dict(cd=5.0, ci=2.0, cf=0.5, gm=30.0, tau=2.0, current=20.0, rd=10.0, rf=math.inf),
], ids=["pad", "pixel", "strip"])
def test_equal_tau_matches_lecture(case):
    constants = enc.lecture_constants(temperature=300.0)
    c_total_pf = case["cd"] + case["ci"] + case["cf"]
    kt = K_B * 300.0
    terms = enc.enc_terms(
        tau1=case["tau"] * 1e-6, tau2=case["tau"] * 1e-6, c_feedback=case["cf"] * 1e-12,
        c_total=c_total_pf * 1e-12, series_white=4 * kt * 0.7 / (case["gm"] * 1e-3),
        parallel_white=2 * Q_E * case["current"] * 1e-9 + 4 * kt / (case["rd"] * 1e6),
        feedback_resistance=case["rf"] * 1e6, temperature=300.0)
    expected = first_principles_lecture_enc(constants, c_total_pf, case["gm"], case["tau"], case["current"],
                                            case["rd"], case["rf"])
    quoted = enc.lecture_enc(c_detector_pf=case["cd"], c_input_pf=case["ci"], c_feedback_pf=case["cf"],
                             gm_ms=case["gm"], tau_us=case["tau"], leakage_na=case["current"],
                             r_bias_mohm=case["rd"], r_feedback_mohm=case["rf"])
    total = float(terms["total"])
    print(f"ENC {total:.2f} e-, lecture form with first-principles constants {expected:.2f} e- "
          f"(ratio {total / expected:.6f}), with the lecture's constants {quoted:.2f} e- "
          f"(ratio {total / quoted:.4f})")
    assert total == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(quoted, rel=0.05)


def test_crrc_peak_by_hand():
    tau, cf = 1e-6, 100e-15
    peak = enc.peak_per_charge(tau, tau, cf)
    hand = 1 / (cf * math.e)
    print(f"equal poles: peak {peak:.6e} V/C against 1/(Cf e) = {hand:.6e} V/C, "
          f"peaking time {enc.peaking_time(tau, tau) * 1e6:.6f} us against 1 us")
    assert peak == pytest.approx(hand, rel=1e-12)
    assert enc.peaking_time(tau, tau) == pytest.approx(tau, rel=1e-12)

    # Search the peak of unequal and near-equal poles
    for tau1, tau2 in [(20e-9, 200e-9), (200e-9, 20e-9), (100e-9, 100.001e-9), (100.001e-9, 100e-9),
                       (100e-9, 100.05e-9)]:
        when, height = numeric_peak(tau1, tau2)
        peak = enc.peak_per_charge(tau1, tau2, 1.0)
        print(f"tau1 {tau1 * 1e9:.3f} ns, tau2 {tau2 * 1e9:.3f} ns: peak {peak:.8f} against {height:.8f} "
              f"by search, at {enc.peaking_time(tau1, tau2) * 1e9:.4f} ns against {when * 1e9:.4f} ns")
        assert peak == pytest.approx(height, rel=1e-9)
        assert enc.peaking_time(tau1, tau2) == pytest.approx(when, rel=1e-4)


# Closed forms against quadrature

CASES = [
    (30e-9, 240e-9, 0.0), (30e-9, 240e-9, 1e3),
    (240e-9, 30e-9, 0.0), (240e-9, 30e-9, 1e3),
    (100e-9, 100e-9, 1e3), (2e-6, 0.5e-6, 1e3),
]


# Leave out the parallel flicker from f_low = 0, which diverges and is refused below
QUADRATURE = [(term, *case) for case in CASES for term in enc.TERMS
              if not (term == "parallel_flicker" and case[2] == 0)]


@pytest.mark.parametrize("term, tau1, tau2, f_low", QUADRATURE,
                         ids=[f"{t}-{a * 1e9:g}ns-{b * 1e9:g}ns-{f:g}Hz" for t, a, b, f in QUADRATURE])
def test_closed_form_against_quadrature(term, tau1, tau2, f_low):
    density = SOURCES.get(term, 0.0)
    sources = {term: density} if term in SOURCES else {}
    resistance = None if term == "feedback_resistor" else math.inf
    terms = enc.enc_terms(tau1=tau1, tau2=tau2, c_feedback=CF, c_total=CTOTAL, f_low=f_low,
                          feedback_resistance=resistance, **sources)
    expected = numeric_enc(term, tau1, tau2, f_low, density)
    value = float(terms[term])
    print(f"{term}, tau1 {tau1 * 1e9:g} ns, tau2 {tau2 * 1e9:g} ns, from {f_low:g} Hz: {value:.5f} e- "
          f"closed form, {expected:.5f} e- by quadrature, ratio - 1 = {value / expected - 1:.1e}")
    assert value == pytest.approx(expected, rel=0.005)
    assert float(terms["total"]) == pytest.approx(value, rel=1e-12)


# A bias line's pole below, between and above the CSA's, and one on the rise pole itself
POLED = [(term, pole) for pole in (3e-9, 80e-9, 2e-6, 30e-9) for term in enc.TERMS]


@pytest.mark.parametrize("term, pole", POLED, ids=[f"{t}-{p * 1e9:g}ns" for t, p in POLED])
def test_extra_pole_against_quadrature(term, pole):
    density = SOURCES.get(term, 0.0)
    sources = {term: density} if term in SOURCES else {}
    resistance = None if term == "feedback_resistor" else math.inf
    terms = enc.enc_terms(tau1=30e-9, tau2=240e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3,
                          feedback_resistance=resistance, pole=pole, **sources)
    expected = numeric_enc(term, 30e-9, 240e-9, 1e3, density, resistance=resistance, pole=pole)
    value = float(terms[term])
    print(f"{term} through a {pole * 1e9:g} ns pole: {value:.5f} e- closed form, {expected:.5f} e- by quadrature")
    assert value == pytest.approx(expected, rel=0.005)

    # Check that the pole only ever removes noise
    free = enc.enc_terms(tau1=30e-9, tau2=240e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3,
                         feedback_resistance=resistance, **sources)
    assert value < float(free[term])


@pytest.mark.parametrize("pole", [-1e-9, math.nan, math.inf, np.array([1e-9, 2e-9])])
def test_bad_extra_pole_fails(pole):
    with pytest.raises(ValueError):
        enc.enc_terms(**GOOD, pole=pole)


@pytest.mark.parametrize("tau1, tau2", [(30e-9, 240e-9), (240e-9, 30e-9), (100e-9, 100e-9)])
def test_closed_forms_by_hand(tau1, tau2):
    # Compare with the integrals of |H|^2 from zero, written out by hand
    terms = enc.enc_terms(tau1=tau1, tau2=tau2, c_feedback=CF, c_total=CTOTAL, feedback_resistance=math.inf,
                          series_white=SOURCES["series_white"], series_flicker=SOURCES["series_flicker"],
                          parallel_white=SOURCES["parallel_white"])
    if tau1 == tau2:
        flicker = 0.5
    else:
        flicker = tau2 ** 2 * math.log(tau2 / tau1) / (tau2 ** 2 - tau1 ** 2)
    power = {
        "series_white": SOURCES["series_white"] * (CTOTAL / CF) ** 2 * tau2 / (4 * tau1 * (tau1 + tau2)),
        "series_flicker": SOURCES["series_flicker"] * (CTOTAL / CF) ** 2 * flicker,
        "parallel_white": SOURCES["parallel_white"] * tau2 ** 2 / (4 * CF ** 2 * (tau1 + tau2)),
    }
    _, height = numeric_peak(tau1, tau2)
    for term, value in power.items():
        hand = math.sqrt(value) / (Q_E * height / CF)
        print(f"{term}, tau1 {tau1 * 1e9:g} ns, tau2 {tau2 * 1e9:g} ns: {float(terms[term]):.5f} e- "
              f"against {hand:.5f} e- by hand")
        assert float(terms[term]) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("offset", [-3e-4, -1e-4, -5e-5, -1e-7, 1e-7, 5e-5, 1e-4, 3e-4])
def test_near_equal_poles(offset):
    tau2 = 150e-9
    tau1 = tau2 * (1 + offset)
    terms = enc.enc_terms(tau1=tau1, tau2=tau2, c_feedback=CF, c_total=CTOTAL, f_low=1e3, **SOURCES)
    worst = 0.0
    for term in enc.TERMS:
        ratio = float(terms[term]) / numeric_enc(term, tau1, tau2, 1e3, SOURCES.get(term, 0.0))
        worst = max(worst, abs(ratio - 1))
    print(f"tau1/tau2 - 1 = {offset:+.0e}: worst deviation from quadrature {worst:.1e}")
    assert worst < 1e-6


def test_swapped_poles_give_the_same_enc():
    first = enc.enc_terms(tau1=40e-9, tau2=300e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3,
                          feedback_resistance=2e6, **SOURCES)
    second = enc.enc_terms(tau1=300e-9, tau2=40e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3,
                           feedback_resistance=2e6, **SOURCES)
    for term in enc.TERMS:
        print(f"{term}: {float(first[term]):.4f} e- with the fast rise, {float(second[term]):.4f} e- swapped")
        assert first[term] == pytest.approx(second[term], rel=1e-9)


# Scaling

def scaled_terms(tau1, tau2, gm=1e-3, c_detector=100e-15, time_scale=1.0, resistance=2e6):
    return enc.enc_terms(
        tau1=tau1 * time_scale, tau2=tau2 * time_scale, c_feedback=CF, c_total=c_detector + 50e-15 + CF,
        series_white=4 * K_B * 300.15 * 0.7 / gm, series_flicker=SOURCES["series_flicker"],
        parallel_white=SOURCES["parallel_white"], parallel_flicker=SOURCES["parallel_flicker"],
        feedback_resistance=resistance, f_low=1e3 / time_scale)


POLES = {"fast rise": (25e-9, 200e-9), "slow rise": (200e-9, 25e-9)}


def compare(before, after, expected):
    for term, ratio in expected.items():
        found = float(after[term]) / float(before[term])
        print(f"  {term}: ratio {found:.6f}, expected {ratio:.6f}")
        assert found == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("poles", POLES)
def test_scaling_with_gm(poles, factor):
    print(f"{poles}, gm times {factor:g}")
    before = scaled_terms(*POLES[poles])
    after = scaled_terms(*POLES[poles], gm=1e-3 * factor)
    compare(before, after, {"series_white": 1 / math.sqrt(factor), "series_flicker": 1.0,
                            "parallel_white": 1.0, "parallel_flicker": 1.0, "feedback_resistor": 1.0})


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("poles", POLES)
def test_scaling_with_time(poles, factor):
    # Scale f_low with the poles, so the flicker terms keep their shape
    print(f"{poles}, both time constants times {factor:g}")
    before = scaled_terms(*POLES[poles])
    after = scaled_terms(*POLES[poles], time_scale=factor)
    compare(before, after, {"series_white": 1 / math.sqrt(factor), "series_flicker": 1.0,
                            "parallel_white": math.sqrt(factor), "parallel_flicker": factor,
                            "feedback_resistor": math.sqrt(factor)})

    # Keep the default resistor tau2/Cf, whose noise then stays the same at every time scale
    before = scaled_terms(*POLES[poles], resistance=None)
    after = scaled_terms(*POLES[poles], time_scale=factor, resistance=None)
    compare(before, after, {"feedback_resistor": 1.0})


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("poles", POLES)
def test_scaling_with_detector(poles, factor):
    print(f"{poles}, CD times {factor:g}")
    before = scaled_terms(*POLES[poles])
    after = scaled_terms(*POLES[poles], c_detector=100e-15 * factor)
    growth = (100e-15 * factor + 60e-15) / 160e-15
    compare(before, after, {"series_white": growth, "series_flicker": growth, "parallel_white": 1.0,
                            "parallel_flicker": 1.0, "feedback_resistor": 1.0})


def test_scaling_without_f_low():
    # Start from f_low = 0, where the series flicker ignores the time scale
    for tau1, tau2 in POLES.values():
        values = [float(enc.enc_terms(tau1=tau1 * k, tau2=tau2 * k, c_feedback=CF, c_total=CTOTAL,
                                      series_flicker=1e-11)["series_flicker"]) for k in (0.5, 1.0, 2.0)]
        print(f"series flicker at tp x 0.5, 1, 2: {values[0]:.6f}, {values[1]:.6f}, {values[2]:.6f} e-")
        assert values[0] == pytest.approx(values[1], rel=1e-12)
        assert values[2] == pytest.approx(values[1], rel=1e-12)


def test_arrays_broadcast():
    tau1 = np.array([25e-9, 100e-9, 100e-9, 400e-9])
    terms = enc.enc_terms(tau1=tau1, tau2=100e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3, **SOURCES)
    print(f"totals over tau1 {tau1 * 1e9} ns: {np.round(terms['total'], 3)} e-")
    for index, value in enumerate(tau1):
        single = enc.enc_terms(tau1=value, tau2=100e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3, **SOURCES)
        for term in (*enc.TERMS, "total"):
            assert terms[term].shape == tau1.shape
            assert terms[term][index] == pytest.approx(float(single[term]), rel=1e-12)


# Bad inputs

GOOD = dict(tau1=30e-9, tau2=200e-9, c_feedback=CF, c_total=CTOTAL, f_low=1e3, **SOURCES)
BAD = {
    "zero-tau1": dict(tau1=0.0), "negative-tau1": dict(tau1=-1e-9), "zero-tau2": dict(tau2=0.0),
    "negative-tau2": dict(tau2=-1e-9), "infinite-tau2": dict(tau2=math.inf),
    "zero-cf": dict(c_feedback=0.0), "negative-cf": dict(c_feedback=-1e-15),
    "zero-ctotal": dict(c_total=0.0), "ctotal-below-cf": dict(c_total=5e-15),
    "negative-series-white": dict(series_white=-1e-18), "negative-series-flicker": dict(series_flicker=-1e-12),
    "negative-parallel-white": dict(parallel_white=-1e-28), "negative-parallel-flicker": dict(parallel_flicker=-1),
    "nan-tau1": dict(tau1=math.nan), "nan-series-white": dict(series_white=math.nan),
    "nan-f-low": dict(f_low=math.nan), "nan-cf": dict(c_feedback=math.nan),
    "parallel-flicker-from-zero": dict(f_low=0.0), "negative-f-low": dict(f_low=-1.0),
    "zero-resistor": dict(feedback_resistance=0.0), "negative-resistor": dict(feedback_resistance=-1e6),
    "zero-temperature": dict(temperature=0.0), "one-bad-element": dict(tau1=np.array([30e-9, -1e-9])),
    "text": dict(c_total="big"),
}


@pytest.mark.parametrize("change", BAD.values(), ids=BAD.keys())
def test_bad_inputs_fail(change):
    arguments = {**GOOD, **change}
    with pytest.raises(ValueError) as error:
        enc.enc_terms(**arguments)
    print(f"{change} refused: {error.value}")


def test_parallel_flicker_divergence_is_named():
    with pytest.raises(ValueError, match="diverges"):
        enc.enc_terms(**{**GOOD, "f_low": 0.0})
    terms = enc.enc_terms(**{**GOOD, "f_low": 0.0, "parallel_flicker": 0.0})
    print(f"without parallel flicker f_low = 0 is accepted, total {float(terms['total']):.3f} e-")
    assert float(terms["parallel_flicker"]) == 0.0


@pytest.mark.parametrize("call", [
    lambda: enc.peaking_time(0.0, 1e-6),
    lambda: enc.peaking_time(1e-6, math.nan),
    lambda: enc.peak_per_charge(1e-6, 1e-6, 0.0),
    lambda: enc.peak_per_charge(-1e-6, 1e-6, 1e-15),
    lambda: enc.lecture_enc(c_detector_pf=1, c_input_pf=1, c_feedback_pf=0.1, gm_ms=0, tau_us=1, leakage_na=1),
    lambda: enc.lecture_enc(c_detector_pf=1, c_input_pf=1, c_feedback_pf=0.1, gm_ms=1, tau_us=1, leakage_na=-1),
    lambda: enc.simplified_enc(c_detector_pf=-1, c_input_pf=1, gm_ms=1, tau_us=1),
    lambda: enc.lecture_constants(temperature=-1),
], ids=["peaking-zero", "peaking-nan", "peak-zero-cf", "peak-negative", "lecture-zero-gm",
        "lecture-negative-current", "simplified-negative-c", "constants-negative-t"])
def test_bad_inputs_fail_elsewhere(call):
    with pytest.raises(ValueError) as error:
        call()
    print(f"refused: {error.value}")


# Start-up cost

def test_import_leaves_sympy_unloaded():
    # Time is printed, not bounded, because a loaded CI machine would make a bound flaky
    script = (
        "import sys, time\n"
        "start = time.perf_counter()\n"
        "from ometra import enc\n"
        "loaded = time.perf_counter()\n"
        "assert 'sympy' not in sys.modules\n"
        "enc.enc_terms(tau1=3e-8, tau2=2e-7, c_feedback=1e-14, c_total=1.6e-13, series_white=1e-17)\n"
        "print(loaded - start, time.perf_counter() - loaded)\n"
    )
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    loaded, first = (float(word) for word in result.stdout.split())
    print(f"import {loaded:.2f} s, first call with the derivation {first:.2f} s")
