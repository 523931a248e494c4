"""CSA network: pulse and noise of the biased CSA in five nodes"""

import dataclasses
import math

import numpy as np

Q_E = 1.602176634e-19

# Nodes of the network: the input, the fold node, the output, the Krummenacher tail and the loop node
NODES = ("in", "fold", "out", "tail", "loop")
IN, FOLD, OUT, TAIL, LOOP = range(len(NODES))

# Band of the noise integral, as the noise bench sweeps it, and its points per decade
NOISE_F_LOW = 1e3
NOISE_F_HIGH = 100e9
POINTS_PER_DECADE = 60

# The pair's exponent is clipped here, far past any voltage that the network reaches
EXPONENT_LIMIT = 40.0

# Time step of the pulse integration: a fraction of the fastest time constant, at most this long
STEP_FRACTION = 0.25
LONGEST_STEP = 0.05e-9


class NetworkError(ValueError):
    pass


@dataclasses.dataclass
class Exponential:
    """A transistor of the network whose drain current follows its gate-source voltage as in weak inversion:
    current times exp(change / slope), the slope being its current over its gm."""
    current: float
    slope: float

    def __post_init__(self):
        if not (self.current > 0 and self.slope > 0):
            raise NetworkError(f"a transistor of the network needs a positive current and slope, not "
                               f"{self.current:g} A and {self.slope:g} V")

    @property
    def gm(self):
        return self.current / self.slope

    def change(self, volts):
        """Change of the drain current for a change of the gate-source voltage."""
        return self.current * np.expm1(np.clip(volts / self.slope, -EXPONENT_LIMIT, EXPONENT_LIMIT))


@dataclasses.dataclass
class Network:
    """Capacitance and conductance matrices of the CSA around its operating point (output conductances and
    couplings), and the transistors that carry the signal, each with its large-signal law: the input transistor
    from the fold node to ground, the cascode from the fold node to OUT, and the Krummenacher pair, whose
    devices each carry half the tail at balance."""
    cap: np.ndarray
    conductance: np.ndarray
    half_tail: float
    slope: float
    input: Exponential = None
    cascode: Exponential = None

    def __post_init__(self):
        for name in ("cap", "conductance"):
            matrix = getattr(self, name)
            if matrix.shape != (len(NODES), len(NODES)) or not np.all(np.isfinite(matrix)):
                raise NetworkError(f"the network's {name} matrix is not a finite {len(NODES)} by {len(NODES)} matrix")
        if not (self.half_tail > 0 and self.slope > 0):
            raise NetworkError(f"the pair needs a positive current and slope, not {self.half_tail:g} A and "
                               f"{self.slope:g} V")
        if self.input is None or self.cascode is None:
            raise NetworkError("the network needs its input transistor and its cascode")
        self._solve_cap = np.linalg.inv(self.cap)
        self._transfer = None

    @property
    def pair_gm(self):
        return self.half_tail / self.slope

    def linear(self):
        """Conductance matrix with the pair linearised at its balance point."""
        g = self.conductance.copy()
        g[FOLD, IN] += self.input.gm
        g[FOLD, FOLD] += self.cascode.gm
        g[OUT, FOLD] -= self.cascode.gm
        gm = self.pair_gm
        g[IN, TAIL] -= gm
        g[TAIL, TAIL] += 2 * gm
        g[TAIL, OUT] -= gm
        g[LOOP, TAIL] += gm
        g[LOOP, OUT] -= gm
        return g

    def pair_currents(self, volts):
        """Changes of the pair's currents into IN (reference side) and into the loop diode (output side)."""
        tail, out = volts[TAIL], volts[OUT]
        ref = self.half_tail * np.expm1(np.clip(tail / self.slope, -EXPONENT_LIMIT, EXPONENT_LIMIT))
        side = self.half_tail * np.expm1(np.clip((tail - out) / self.slope, -EXPONENT_LIMIT, EXPONENT_LIMIT))
        return ref, side

    def slope_of(self, volts, drive):
        """dV/dt of every node for node voltages (nodes by charges) and a current drawn out of IN."""
        currents = -self.conductance @ volts
        drain = self.input.change(volts[IN])
        cascode = self.cascode.change(volts[FOLD])
        currents[FOLD] -= drain + cascode
        currents[OUT] += cascode
        ref, side = self.pair_currents(volts)
        currents[IN] += ref - drive
        currents[TAIL] -= ref + side
        currents[LOOP] -= side
        return self._solve_cap @ currents

    def fastest(self):
        """Shortest time constant of the linearised network."""
        rates = np.linalg.eigvals(np.linalg.solve(self.cap, self.linear()))
        return 1.0 / float(np.max(np.abs(rates)))

    def pulses(self, charges, length, window, trace=None):
        """Peak output change and its time after the charge's arrival, for a charge drawn out of IN over length;
        a list given as trace receives (time, node voltages) at every step."""
        step = min(LONGEST_STEP, STEP_FRACTION * self.fastest())
        steps = int(math.ceil(window / step))
        step = window / steps
        pulse_steps = max(1, round(length / step))
        charges = np.asarray(charges, dtype=float)
        drive = charges * Q_E / (pulse_steps * step)
        volts = np.zeros((len(NODES), len(charges)))
        peak = np.zeros(len(charges))
        peak_time = np.zeros(len(charges))

        # Integrate with a fixed fourth-order Runge-Kutta step, the charge held for whole steps
        for index in range(steps):
            now = drive if index < pulse_steps else 0.0
            k1 = self.slope_of(volts, now)
            k2 = self.slope_of(volts + step / 2 * k1, now)
            k3 = self.slope_of(volts + step / 2 * k2, now)
            k4 = self.slope_of(volts + step * k3, now)
            volts = volts + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            if not np.all(np.isfinite(volts)):
                raise NetworkError(f"the pulse integration diverged after {(index + 1) * step * 1e9:.2f} ns")
            if trace is not None:
                trace.append(((index + 1) * step, volts.copy()))
            higher = volts[OUT] > peak
            peak = np.where(higher, volts[OUT], peak)
            peak_time = np.where(higher, (index + 1) * step, peak_time)
        return peak, peak_time

    def transfer(self, frequencies):
        """Output voltage per current injected into each node, at each frequency (frequencies by nodes)."""
        omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
        matrices = self.linear()[None, :, :] + 1j * omega[:, None, None] * self.cap[None, :, :]
        unit = np.zeros((len(omega), len(NODES), 1), dtype=complex)
        unit[:, OUT, 0] = 1.0

        # Solve the transposed system once for the output row of the impedance matrix
        return np.linalg.solve(np.transpose(matrices, (0, 2, 1)), unit)[:, :, 0]

    def linear_pulse(self, charge, length, window, points=4001):
        """Peak output and its time for a charge drawn out of IN over length, through the linearised network:
        the step response A^-1 (exp(A t) - 1) B from the eigenvalues, minus the same delayed by the length."""
        rates, vectors = np.linalg.eig(np.linalg.solve(self.cap, -self.linear()))
        if np.any(rates.real >= 0):
            raise NetworkError("the linearised network has a pole that does not decay")
        drive = np.zeros(len(NODES))
        drive[IN] = -charge * Q_E / length
        weights = np.linalg.solve(vectors, np.linalg.solve(self.cap, drive))
        times = np.linspace(0.0, window, points)

        def step(t):
            modes = np.expm1(np.outer(np.clip(t, 0.0, None), rates)) / rates * weights
            return (modes @ vectors.T).real[:, OUT]

        out = step(times) - step(times - length)
        index = int(np.argmax(out))
        return float(out[index]), float(times[index])

    def output_noise(self, vector, white, flicker, pole=0.0):
        """Output noise power over the noise band of a current source injected as the node vector."""
        frequencies = np.logspace(math.log10(NOISE_F_LOW), math.log10(NOISE_F_HIGH),
                                  int(POINTS_PER_DECADE * math.log10(NOISE_F_HIGH / NOISE_F_LOW)) + 1)
        if self._transfer is None:
            self._transfer = self.transfer(frequencies)
        gain = np.abs(self._transfer @ np.asarray(vector, dtype=float)) ** 2
        density = (white + flicker / frequencies) / (1 + (2 * np.pi * frequencies * pole) ** 2)
        spectrum = density * gain
        return float(np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(frequencies)))


def node_vector(**signs):
    """A current source as +1 at the node it enters and -1 at the node it leaves."""
    vector = np.zeros(len(NODES))
    for node, sign in signs.items():
        if node not in NODES:
            raise NetworkError(f"no node named {node!r}; the nodes are {', '.join(NODES)}")
        vector[NODES.index(node)] += sign
    return vector
