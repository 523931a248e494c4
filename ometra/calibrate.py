"""Pulse model calibration against the pulse bench"""

import math
import sys

import numpy as np

from . import design, gmid, measure, model, response

# The charges of the bench that the model is fitted to: the gain, peaking time and late output of the first,
# and the peaking time of the second; the late output is read this long after the charge
FIT_CHARGE = 1000
LARGE_CHARGE = 10000
LATE = 150e-9
TARGETS = ("gain at 1000 e-", "peaking time at 1000 e-", "peaking time at 10000 e-", "output 150 ns after 1000 e-")

# Start and bounds of the three factors: tail node, wiring, OUT to tail node
START = (10.0, 0.4, 0.3)
LOWEST = (0.25, 0.0, 0.0)
HIGHEST = (100.0, 2.0, 1.5)

# Iterations of the fit, the relative step of its derivatives, the residual at which it stops, and the largest
# error of any figure that it accepts
ITERATIONS = 30
DERIVATIVE_STEP = 0.02
TOLERANCE = 1e-4
FIT_LIMIT = 0.05


class CalibrationError(ValueError):
    pass


def bench_point(points_file, charge=FIT_CHARGE):
    """Gain in V per electron and peaking time in s of one charge of a pulse bench run (pulse_points.txt)."""
    points = measure.read_table(points_file, 6, header=True)
    rows = [row for row in points if row[0] == charge]
    if len(rows) != 1:
        raise CalibrationError(f"{points_file} holds {len(rows)} rows of {charge} e-, not one")
    _, start, _, baseline, peak, peak_time = rows[0]
    if not peak > baseline:
        raise CalibrationError(f"{points_file}: the {charge} e- peak does not rise above the baseline")
    return (peak - baseline) / charge, peak_time - start


def bench_late(late_file, charge=FIT_CHARGE, baseline=None):
    """Output change per electron at the late time of one charge (pulse_late.txt), over the run's baseline."""
    rows = [row for row in measure.read_table(late_file, 3, header=True) if row[0] == charge]
    if len(rows) != 1:
        raise CalibrationError(f"{late_file} holds {len(rows)} rows of {charge} e-, not one")
    return (rows[0][2] - baseline) / charge, rows[0][1]


def bench_targets(points_file, late_file):
    """The four figures of the fit from a pulse bench run: gain and peaking time at 1000 e-, peaking time at
    10000 e-, and the output per electron 150 ns after 1000 e-."""
    gain, peaking = bench_point(points_file, FIT_CHARGE)
    large = bench_point(points_file, LARGE_CHARGE)[1]
    points = measure.read_table(points_file, 6, header=True)
    start, baseline = points[0][1], points[0][3]
    late, when = bench_late(late_file, FIT_CHARGE, baseline)
    if abs(when - start - LATE) > 1e-12:
        raise CalibrationError(f"{late_file} reads the output {(when - start) * 1e9:.1f} ns after the charge, not "
                               f"{LATE * 1e9:.0f} ns")
    return gain, peaking, large, late


def model_point(data, corner, factors, tables=gmid.DEFAULT_DIR):
    """The four figures of the fit from the model, for (tail, wiring, coupling) factors; None stands for the
    committed factor."""
    tail, wiring, coupling = factors
    channel = model.Channel(data, corner, tables, tail_factor=tail, wiring_factor=wiring, coupling_factor=coupling)
    trace = []
    peak, peak_time = channel.network.pulses([FIT_CHARGE, LARGE_CHARGE], model.PULSE_LENGTH, LATE, trace=trace)
    late = trace[-1][1][response.OUT][0] / FIT_CHARGE
    return float(peak[0]) / FIT_CHARGE, float(peak_time[0]), float(peak_time[1]), float(late)


def residual(found, wanted):
    return np.array([found[index] / wanted[index] - 1 for index in range(len(wanted))])


def fit(data, points_file, late_file, corner="tt", tables=gmid.DEFAULT_DIR, report=print):
    """Factors at which the model's pulse comes closest to the bench's four figures in the least-squares sense
    of their relative errors, by damped Gauss-Newton steps in the logarithm of the tail factor and in the other
    two. Four figures and three factors: the fit is a compromise, and it reports each figure's error."""
    wanted = bench_targets(points_file, late_file)
    report(f"calibrate: bench {wanted[0] * 1e6:.3f} uV/e- and {wanted[1] * 1e9:.2f} ns at {FIT_CHARGE} e-, "
           f"{wanted[2] * 1e9:.2f} ns at {LARGE_CHARGE} e-, {wanted[3] * 1e6:.3f} uV/e- {LATE * 1e9:.0f} ns after "
           f"{FIT_CHARGE} e-, {corner}")

    def factors(x):
        return (math.exp(x[0]), x[1], x[2])

    def clip(x):
        return np.array([min(max(x[0], math.log(LOWEST[0])), math.log(HIGHEST[0])),
                         min(max(x[1], LOWEST[1]), HIGHEST[1]), min(max(x[2], LOWEST[2]), HIGHEST[2])])

    x = np.array([math.log(START[0]), START[1], START[2]])
    error = residual(model_point(data, corner, factors(x), tables), wanted)
    for step in range(ITERATIONS):
        if np.max(np.abs(error)) < TOLERANCE:
            break
        before = np.sum(error ** 2)

        # Take the derivatives by finite steps, then the least-squares step, halved until it helps
        jacobian = np.zeros((len(wanted), 3))
        for index in range(3):
            moved = x.copy()
            moved[index] += DERIVATIVE_STEP
            jacobian[:, index] = (residual(model_point(data, corner, factors(moved), tables), wanted) - error) \
                / DERIVATIVE_STEP
        change = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        for _ in range(8):
            trial = clip(x + change)
            found = residual(model_point(data, corner, factors(trial), tables), wanted)
            if np.sum(found ** 2) < np.sum(error ** 2):
                x, error = trial, found
                break
            change /= 2
        else:
            break
        tail, wiring, coupling = factors(x)
        report(f"calibrate: step {step + 1}: tail {tail:.3f}, wiring {wiring:.4f}, coupling {coupling:.4f}, "
               f"largest error {np.max(np.abs(error)) * 100:.3f} %")
        if before - np.sum(error ** 2) < TOLERANCE ** 2:
            break
    for name, value in zip(TARGETS, error):
        report(f"calibrate: {name}: {value * 100:+.2f} %")
    if np.max(np.abs(error)) >= FIT_LIMIT:
        raise CalibrationError(f"the fit stopped {np.max(np.abs(error)) * 100:.2f} % from the bench at factors "
                               + ", ".join(f"{value:.4g}" for value in factors(x)))
    return factors(x)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ometra.calibrate PULSE_POINTS_TT PULSE_LATE_TT", file=sys.stderr)
        return 2
    try:
        tail, wiring, coupling = fit(design.load(), argv[0], argv[1])
    except (CalibrationError, measure.MeasureError, model.ModelError, gmid.TableError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print(f"TAIL_NODE_FACTOR = {tail:.4g}")
    print(f"WIRING_FACTOR = {wiring:.4g}")
    print(f"OUT_TAIL_FACTOR = {coupling:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
