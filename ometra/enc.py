"""Equivalent noise charge"""

import functools
import math

import numpy as np

Q_E = 1.602176634e-19
K_B = 1.380649e-23

# Constants of the lecture "Introduction to Radiation Sensors Readout ICs and Measurements"
# (G. W. Deptuch, S. Mandal, EDIT 2023), section "Noise - 2"
LECTURE_SCALE = 17.36
LECTURE_SERIES = 1.45
LECTURE_PARALLEL = 40.0
LECTURE_RESISTOR = 2070.0
LECTURE_SIMPLIFIED = 21.0

# Channel thermal noise 4kT * 0.7 / gm at the gate, as in the same section
CHANNEL_NOISE_FACTOR = 0.7

# Units of the lecture's expression (C in pF, gm in mS, tau in us, I in nA, R in MOhm)
PICO, NANO, MICRO, MILLI, MEGA = 1e-12, 1e-9, 1e-6, 1e-3, 1e6

# Relative distance of tau1 from tau2 under which the series about tau1 = tau2 is used.
# The closed forms divide by tau2 - tau1; at this distance the cancellation and the
# truncation of the quadratic series both stay near 1e-12.
NEAR_EQUAL = 1e-4

# Closeness at which an extra pole is moved off another; it shifts the ENC by about 1e-3 at most
POLE_APART = 1e-3

TERMS = ("series_white", "series_flicker", "parallel_white", "parallel_flicker", "feedback_resistor")


def _checked(name, value, *, positive=False, infinite=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if np.any(np.isnan(array)):
        raise ValueError(f"{name} is NaN")
    if not infinite and np.any(np.isinf(array)):
        raise ValueError(f"{name} must be finite")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be positive, not {value!r}")
    if np.any(array < 0):
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return array


def _scalar(array):
    return array[()] if np.ndim(array) == 0 else array


def _log_ratio(d):
    """log(1 + d) / d, with its series near d = 0."""
    small = np.abs(d) < NEAR_EQUAL
    safe = np.where(small, 1.0, d)
    return np.where(small, 1 - d / 2 + d * d / 3, np.log1p(safe) / safe)


@functools.cache
def _kernels():
    """Noise integrals in units of tau2, as numpy functions of r = tau1/tau2 and x0 = 2 pi f_low tau2.

    Each entry is a pair: the closed form for r != 1, and its quadratic series in r - 1."""
    import sympy as sp
    from sympy.integrals.manualintegrate import manualintegrate
    from sympy.integrals.rationaltools import ratint

    ratio, x, x_low = sp.symbols("r x x0", positive=True)
    poles = (1 + ratio ** 2 * x ** 2) * (1 + x ** 2)

    # Integrands over x = omega tau2; white terms over df = dx/(2 pi tau2), flicker terms over df/f = dx/x
    integrands = {
        "series_white": (x ** 2 / poles, 1 / (2 * sp.pi)),
        "parallel_white": (1 / poles, 1 / (2 * sp.pi)),
        "series_flicker": (x / poles, 1),
        "parallel_flicker": (1 / (x * poles), 1),
    }

    def above(integrand):
        # Integrate each partial fraction alone. ratint takes seconds when r is in a pole and
        # manualintegrate when a pole is repeated, so each gets the terms it is quick with.
        antiderivative = 0
        for term in sp.Add.make_args(sp.apart(sp.cancel(integrand), x)):
            antiderivative += manualintegrate(term, x) if term.has(ratio) else ratint(term, x)

        # Take the limit of each piece alone, but of the logarithms together because only their sum converges
        top, logs = 0, 0
        for piece in sp.Add.make_args(sp.expand(antiderivative)):
            if piece.has(sp.log):
                logs += piece
            else:
                top += sp.limit(piece, x, sp.oo)
        top += sp.limit(logs, x, sp.oo)
        return top - antiderivative.subs(x, x_low)

    kernels = {}
    for name, (integrand, factor) in integrands.items():
        closed = factor * above(integrand)

        # Expand about r = 1 under the integral
        series = 0
        for order in range(3):
            coefficient = sp.diff(integrand, ratio, order).subs(ratio, 1) / math.factorial(order)
            series += factor * above(coefficient) * (ratio - 1) ** order

        kernels[name] = (sp.lambdify((ratio, x_low), closed, "numpy"),
                         sp.lambdify((ratio, x_low), series, "numpy"))
    return kernels


@functools.cache
def _pole_kernels():
    """The same integrals with one more pole, as numpy functions of r, p = tau3/tau2 and x0."""
    import sympy as sp
    from sympy.integrals.rationaltools import ratint

    ratio, pole, x, x_low = sp.symbols("r p x x0", positive=True)
    poles = (1 + ratio ** 2 * x ** 2) * (1 + x ** 2) * (1 + pole ** 2 * x ** 2)
    integrands = {
        "series_white": (x ** 2 / poles, 1 / (2 * sp.pi)),
        "parallel_white": (1 / poles, 1 / (2 * sp.pi)),
        "series_flicker": (x / poles, 1),
        "parallel_flicker": (1 / (x * poles), 1),
    }
    kernels = {}
    for name, (integrand, factor) in integrands.items():
        terms = sp.Add.make_args(sp.apart(sp.cancel(integrand), x))
        antiderivative = sum(ratint(term, x) for term in terms)
        closed = factor * (sp.limit(antiderivative, x, sp.oo) - antiderivative.subs(x, x_low))
        kernels[name] = sp.lambdify((ratio, pole, x_low), closed, "numpy")
    return kernels


def _apart(value, others):
    """Move a time constant ratio 0.1 % away from any it nearly equals, where the closed forms divide by zero."""
    for other in others:
        value = np.where(np.abs(value / other - 1) < POLE_APART, other * (1 + POLE_APART), value)
    return value


def _kernel(name, ratio, x_low, pole=None):
    if pole is not None:
        ratio = _apart(ratio, (1.0,))
        pole = _apart(_apart(pole, (1.0,)), (ratio,))
        return _pole_kernels()[name](ratio, pole, x_low)
    closed, series = _kernels()[name]
    near = np.abs(ratio - 1) < NEAR_EQUAL
    with np.errstate(divide="ignore", invalid="ignore"):
        far_value = closed(np.where(near, 2.0, ratio), x_low)
        near_value = series(ratio, x_low)
    shape = np.broadcast(ratio, x_low).shape
    return np.broadcast_to(np.where(near, near_value, far_value), shape)


def peaking_time(tau1, tau2):
    """Time of the output maximum after an input charge impulse."""
    tau1 = _checked("tau1", tau1, positive=True)
    tau2 = _checked("tau2", tau2, positive=True)
    return _scalar(tau1 * _log_ratio(tau1 / tau2 - 1))


def peak_per_charge(tau1, tau2, c_feedback):
    """Maximum of the output over the input charge, in V/C."""
    tau1 = _checked("tau1", tau1, positive=True)
    tau2 = _checked("tau2", tau2, positive=True)
    c_feedback = _checked("c_feedback", c_feedback, positive=True)

    # At the peak exp(-t/tau1) = (tau1/tau2) exp(-t/tau2), so v = (Q/Cf) exp(-t/tau2)
    ratio = tau1 / tau2
    return _scalar(np.exp(-ratio * _log_ratio(ratio - 1)) / c_feedback)


def enc_terms(*, tau1, tau2, c_feedback, c_total, series_white=0.0, series_flicker=0.0,
              parallel_white=0.0, parallel_flicker=0.0, feedback_resistance=None,
              temperature=300.15, f_low=0.0, pole=0.0):
    """ENC of each noise source and their quadrature sum, in electrons rms. A pole time constant above zero
    low-passes every source once more before the CSA, as a bias line's capacitance does."""
    tau1 = _checked("tau1", tau1, positive=True)
    tau2 = _checked("tau2", tau2, positive=True)
    c_feedback = _checked("c_feedback", c_feedback, positive=True)
    c_total = _checked("c_total", c_total, positive=True)
    series_white = _checked("series_white", series_white)
    series_flicker = _checked("series_flicker", series_flicker)
    parallel_white = _checked("parallel_white", parallel_white)
    parallel_flicker = _checked("parallel_flicker", parallel_flicker)
    temperature = _checked("temperature", temperature, positive=True)
    f_low = _checked("f_low", f_low)
    pole = _checked("pole", pole)
    if np.ndim(pole) != 0:
        raise ValueError("pole must be one time constant")
    if np.any(c_total < c_feedback):
        raise ValueError("c_total must include c_feedback")
    if np.any((parallel_flicker > 0) & (f_low == 0)):
        raise ValueError("the parallel flicker integral diverges at f_low = 0; give f_low > 0")
    if feedback_resistance is None:
        feedback_resistance = tau2 / c_feedback
    else:
        feedback_resistance = _checked("feedback_resistance", feedback_resistance, positive=True, infinite=True)

    # Normalize to tau2
    ratio = tau1 / tau2
    x_low = 2 * np.pi * f_low * tau2
    gain = c_total / c_feedback
    extra = pole / tau2 if pole > 0 else None

    # Output noise power of each source
    white_parallel = _kernel("parallel_white", ratio, x_low, extra) * tau2 / c_feedback ** 2
    power = {
        "series_white": series_white * gain ** 2 * _kernel("series_white", ratio, x_low, extra) / tau2,
        "series_flicker": series_flicker * gain ** 2 * _kernel("series_flicker", ratio, x_low, extra),
        "parallel_white": parallel_white * white_parallel,
        "feedback_resistor": 4 * K_B * temperature / feedback_resistance * white_parallel,
    }

    # Evaluate the parallel flicker only where it is asked for, because it is infinite at f_low = 0
    flicker_low = np.where(parallel_flicker > 0, x_low, 1.0)
    power["parallel_flicker"] = parallel_flicker * _kernel("parallel_flicker", ratio, flicker_low, extra) \
        * tau2 ** 2 / c_feedback ** 2

    # Refer to the input
    electron_peak = Q_E * np.asarray(peak_per_charge(tau1, tau2, c_feedback))
    result = {name: np.sqrt(power[name]) / electron_peak for name in TERMS}
    result["total"] = np.sqrt(sum(result[name] ** 2 for name in TERMS))
    shape = np.broadcast(*result.values()).shape
    return {name: _scalar(np.broadcast_to(value, shape).copy()) for name, value in result.items()}


def lecture_enc(*, c_detector_pf, c_input_pf, c_feedback_pf, gm_ms, tau_us, leakage_na, gate_na=0.0,
                r_bias_mohm=math.inf, r_feedback_mohm=math.inf):
    """The lecture's ENC of a CSA with CR-RC shaping, in electrons rms."""
    c_detector = _checked("c_detector_pf", c_detector_pf)
    c_input = _checked("c_input_pf", c_input_pf)
    c_feedback = _checked("c_feedback_pf", c_feedback_pf)
    gm = _checked("gm_ms", gm_ms, positive=True)
    tau = _checked("tau_us", tau_us, positive=True)
    leakage = _checked("leakage_na", leakage_na)
    gate = _checked("gate_na", gate_na)
    r_bias = _checked("r_bias_mohm", r_bias_mohm, positive=True, infinite=True)
    r_feedback = _checked("r_feedback_mohm", r_feedback_mohm, positive=True, infinite=True)

    series = LECTURE_SERIES * (c_input + c_detector + c_feedback) ** 2 / gm / tau
    parallel = (LECTURE_PARALLEL * (leakage + gate) + LECTURE_RESISTOR * (1 / r_bias + 1 / r_feedback)) * tau
    return _scalar(LECTURE_SCALE * np.sqrt(series + parallel))


def simplified_enc(*, c_detector_pf, c_input_pf, gm_ms, tau_us):
    """The lecture's ENC with parallel noise and Cf neglected, in electrons rms."""
    c_detector = _checked("c_detector_pf", c_detector_pf)
    c_input = _checked("c_input_pf", c_input_pf)
    gm = _checked("gm_ms", gm_ms, positive=True)
    tau = _checked("tau_us", tau_us, positive=True)
    return _scalar(LECTURE_SIMPLIFIED * (c_detector + c_input) / np.sqrt(gm * tau))


def lecture_constants(temperature=300.0):
    """The lecture's four constants recomputed for the equal-tau CR-RC."""
    temperature = float(_checked("temperature", temperature, positive=True))
    kt = K_B * temperature

    # ENC^2 = e^2/(8 q^2) [4kT 0.7 Ctot^2/(gm tau) + (2qI + 4kT/R) tau], with 2kT 1e-15 taken out
    unit = PICO ** 2 / (MILLI * MICRO)
    scale = math.sqrt(math.e ** 2 / (8 * Q_E ** 2) * 2 * kt * unit)
    return {
        "scale": scale,
        "series": 4 * kt * CHANNEL_NOISE_FACTOR / (2 * kt),
        "parallel": 2 * Q_E * NANO * MICRO / (2 * kt * unit),
        "resistor": 4 * kt * MICRO / MEGA / (2 * kt * unit),
    }
