"""Channel sizing model"""

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import design, enc, gmid, measure, response

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# Supply, temperature and MIM area factor of each corner
CORNERS = {
    "tt": (1.20, 27.0, 1.0),
    "ss": (1.08, 85.0, 1.1),
    "ff": (1.32, -40.0, 0.9),
    "sf": (1.20, 27.0, 1.0),
    "fs": (1.20, 27.0, 1.0),
}

# MIM capacitor of the kit, per um2 of area and per um of edge
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18

# Charges of the pulse bench, and its pulse
PULSE_CHARGES = tuple(range(1000, 10001, 1000))
PULSE_LENGTH = 1e-9
NOISE_PULSE = 200

# The noise bench integrates from 1 kHz
NOISE_F_LOW = 1e3

# Calibration of the pulse model, fitted by ometra.calibrate to the extracted pulse bench at tt (README, Sizing a
# channel: the pulse model): the Krummenacher tail node's capacitance is TAIL_NODE_FACTOR times its devices' own,
# the wiring on IN, OUT and the fold node is WIRING_FACTOR times the [wiring] table, and OUT reaches the tail node
# through OUT_TAIL_FACTOR times the gate capacitance of the pair device on OUT
TAIL_NODE_FACTOR = 11.19
WIRING_FACTOR = 0.4116
OUT_TAIL_FACTOR = 0.2656

# The discriminator pair's drain voltage, where its gate capacitance on OUT is read
DISC_PAIR_VDS = 0.4

# Iterations of every fixed-point bias solve, and of every diode's bisection
BIAS_ITERATIONS = 6
DIODE_BISECTIONS = 44

# Tables and operating points already found, shared by every channel that one process builds
_TABLES = {}
_FOUND = {}


class ModelError(ValueError):
    pass


def _table(kind, corner, folder):
    key = (str(Path(folder).resolve()), kind, corner)
    if key not in _TABLES:
        _TABLES[key] = gmid.load(kind, corner, folder)
    return _TABLES[key]


@dataclasses.dataclass
class Operating:
    """One device at its operating point."""
    device: design.Device
    current: float
    vgs: float
    vds: float
    values: dict

    def per_width(self, key):
        return self.values[key] * self.device.w

    @property
    def gm(self):
        return self.per_width("gm_w")

    @property
    def gds(self):
        return self.per_width("gds_w")

    @property
    def thermal(self):
        return self.per_width("sid_w")

    @property
    def flicker(self):
        return self.per_width("sfl_w")

    @property
    def cgg(self):
        return self.per_width("cgg_w")

    @property
    def drain_cap(self):
        return self.per_width("cgd_w") + self.per_width("cjd_w")


@dataclasses.dataclass
class Source:
    """One noise contributor: a current noise density, white and 1/f at 1 Hz, low-passed by a pole's time
    constant, injected into the CSA network as a node vector of ometra.response (+1 where it enters, -1 where
    it leaves). Series sources add at the fold node or OUT, parallel sources at IN or the pair's tail."""
    name: str
    group: str
    white: float
    flicker: float
    pole: float = 0.0
    nodes: dict = dataclasses.field(default_factory=dict)

    def vector(self):
        nodes = self.nodes or ({"fold": 1} if self.group == "series" else {"in": 1})
        return response.node_vector(**nodes)


class Lookups:
    """Device lookups in the gm/ID tables of one corner, remembered across channels."""

    def __init__(self, corner, tables):
        self.corner = corner
        self.source = str(Path(tables).resolve())
        self.tables = {kind: _table(kind, corner, tables) for kind in ("nmos", "pmos")}

    def across(self, name, vds):
        """A drain-source voltage, refused where it leaves the device out of saturation and off the tables."""
        least = float(self.tables["nmos"].vds[0])
        if not vds >= least:
            raise ModelError(f"{name} has {vds * 1e3:.0f} mV across it at {self.corner}, under the "
                             f"{least * 1e3:.0f} mV that the gm/ID tables start at")
        return vds

    def _remember(self, key, compute):
        key = (self.source, self.corner) + key
        if key not in _FOUND:
            _FOUND[key] = compute()
        return _FOUND[key]

    def point(self, device, vgs, vds):
        def compute():
            values = self.tables[device.kind].point(device.l, vgs, vds)
            return Operating(device, values["id_w"] * device.w, vgs, vds, values)
        return self._remember(("point", device, vgs, vds), compute)

    def at(self, device, current, vds):
        def compute():
            values = self.tables[device.kind].at_current(device.l, current / device.w, vds)
            return Operating(device, current, values["vgs"], vds, values)
        return self._remember(("at", device, current, vds), compute)

    def diode(self, device, current):
        """A diode-connected device: bisect its gate voltage, which is also its drain voltage."""
        def compute():
            table = self.tables[device.kind]
            low, high = float(table.vds[0]), float(table.vgs[-1])
            target = current / device.w
            if not table.point(device.l, low, low)["id_w"] < target < table.point(device.l, high, high)["id_w"]:
                raise ModelError(f"{device.name} carries {current * 1e9:.3g} nA as a diode, outside the gm/ID "
                                 f"table at {self.corner}")
            for _ in range(DIODE_BISECTIONS):
                middle = (low + high) / 2
                low, high = (middle, high) if table.point(device.l, middle, middle)["id_w"] < target else (low, middle)
            return self.at(device, current, (low + high) / 2)
        return self._remember(("diode", device, current), compute)


class Bias:
    """Operating points, currents, capacitances and shaping of the CSA and its column base at one corner."""

    def __init__(self, data, corner, tables=gmid.DEFAULT_DIR, leakage=0.0):
        if corner not in CORNERS:
            raise ModelError(f"no corner named {corner!r}; the corners are {', '.join(CORNERS)}")
        self.data = data
        self.corner = corner
        self.vdd, self.temp, self.mim_factor = CORNERS[corner]
        self.kt = K_B * (self.temp + 273.15)
        self.leakage = leakage
        self.lookups = Lookups(corner, tables)
        self.source, self.tables = self.lookups.source, self.lookups.tables
        self.csa = design.devices(data, "csa")
        self.column = design.devices(data, "column_bias")
        operating = data.get("operating", {})
        self.vref = float(operating.get("vref", 0.3))
        self.cd = float(operating.get("detector_capacitance", 100.0)) * 1e-15
        wiring = data.get("wiring", {})
        self.wiring = {node: float(wiring.get(node, 0.0)) * 1e-15 for node in ("input", "output", "feedback", "fold")}
        self.references = {}
        for name, value in data.get("reference", {}).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ModelError(f"the reference current {name} is {value!r}, not a positive number of nA")
            self.references[name] = float(value) * 1e-9
        for name in ("fold", "cascode", "output", "krummenacher", "sink"):
            if name not in self.references:
                raise ModelError(f"the sizing file has no reference current {name}")
        self._solve()

    def _mirror_into_diode(self, reference, mirror, diode, current):
        """A diode fed by the mirror of a reference diode, from the other rail."""
        look = self.lookups
        ref = look.diode(reference, current)
        vds = self.vdd / 2
        for _ in range(BIAS_ITERATIONS):
            out = look.point(mirror, ref.vgs, vds)
            top = look.diode(diode, out.current)
            vds = self.vdd - top.vgs
        return ref, out, top

    def _solve(self):
        csa, col, ref, look = self.csa, self.column, self.references, self.lookups
        op = {}

        # Bias lines of the column base
        op["fold_ref"], op["fold_mirror"], op["fold_diode"] = self._mirror_into_diode(
            col["fold_ref"], col["fold_mirror"], col["fold_diode"], ref["fold"])
        op["output_ref"], op["output_mirror"], op["output_diode"] = self._mirror_into_diode(
            col["output_ref"], col["output_mirror"], col["output_diode"], ref["output"])
        op["krummenacher_ref_col"], op["krummenacher_mirror"], op["krummenacher_diode"] = self._mirror_into_diode(
            col["krummenacher_ref"], col["krummenacher_mirror"], col["krummenacher_diode"], ref["krummenacher"])
        op["sink_ref"], op["sink_mirror"], op["sink_diode"] = self._mirror_into_diode(
            col["sink_ref"], col["sink_mirror"], col["sink_diode"], ref["sink"])

        # Cascode gate, two pmos diodes below the supply; the lower one's body effect is left out
        op["cascode_ref"] = look.diode(col["cascode_ref"], ref["cascode"])
        upper = look.diode(col["cascode_upper"], ref["cascode"])
        lower = look.diode(col["cascode_lower"], ref["cascode"])
        vbp_cas = self.vdd - upper.vgs - lower.vgs
        op["cascode_upper"], op["cascode_lower"] = upper, lower

        # Output branch and fold node
        vout = self.vref
        op["output_sink"] = look.point(csa["output_sink"], op["output_diode"].vgs, vout)
        out_current = op["output_sink"].current
        vx = vbp_cas + 0.4
        for _ in range(BIAS_ITERATIONS):
            op["cascode"] = look.at(csa["cascode"], out_current, look.across("cascode", vx - vout))
            vx = vbp_cas + op["cascode"].vgs
        op["fold"] = look.point(csa["fold"], op["fold_diode"].vgs, self.vdd - vx)

        # Input transistor takes what the output branch leaves of the fold current
        in_current = op["fold"].current - out_current
        if in_current <= 0:
            raise ModelError(f"the fold source ({op['fold'].current * 1e9:.0f} nA) does not cover the output branch "
                             f"({out_current * 1e9:.0f} nA) at {self.corner}")
        op["input"] = look.at(csa["input"], in_current, vx)
        vin = op["input"].vgs

        # Krummenacher pair, balanced by the compensation loop
        vkt = vout + 0.35
        for _ in range(BIAS_ITERATIONS):
            op["krummenacher_tail"] = look.point(csa["krummenacher_tail"], op["krummenacher_diode"].vgs,
                                                 look.across("krummenacher_tail", self.vdd - vkt))
            tail = op["krummenacher_tail"].current
            op["krummenacher_ref"] = look.at(csa["krummenacher_ref"], tail / 2,
                                             look.across("krummenacher_ref", vkt - vin))
            vkt = self.vref + op["krummenacher_ref"].vgs
        loop_diode = look.diode(csa["loop_diode_lower"], tail / 2)
        op["krummenacher_out"] = look.at(csa["krummenacher_out"], tail / 2,
                                         look.across("krummenacher_out", vkt - loop_diode.vgs))

        # Fixed sink and compensation source at IN
        op["input_sink"] = look.point(csa["input_sink"], op["sink_diode"].vgs, vin)
        comp = op["input_sink"].current + self.leakage - tail / 2
        if comp <= 0:
            raise ModelError(f"the fixed sink at IN ({op['input_sink'].current * 1e9:.2f} nA) is below half the "
                             f"Krummenacher tail ({tail / 2 * 1e9:.2f} nA) at {self.corner}, so the compensation "
                             f"source cannot balance the pair")
        op["comp_source"] = look.at(csa["comp_source"], comp, self.vdd - vin)
        op["comp_diode"] = look.diode(csa["comp_diode"], comp)
        op["comp_degen"] = look.diode(csa["comp_degen"], comp)
        pd = self.vdd - op["comp_diode"].vgs
        op["comp_drive"] = look.at(csa["comp_drive"], comp, look.across("comp_drive", pd - op["comp_degen"].vgs))

        self.op = op
        self.vin, self.vx, self.vout, self.vbp_cas = vin, vx, vout, vbp_cas
        self.tail = tail

    # Currents
    def supply_current(self):
        """Quiescent current of the pixel from VDDA."""
        return (self.op["fold"].current + self.op["krummenacher_tail"].current + self.op["comp_source"].current
                + self.op["krummenacher_diode"].current * self.csa["loop_source"].w
                / self.column["krummenacher_diode"].w)

    # Capacitances
    def feedback_capacitance(self):
        cap = self.csa["feedback_cap"]
        return MIM_AREA * self.mim_factor * cap.w * cap.l + MIM_EDGE * 2 * (cap.w + cap.l) + self.wiring["feedback"]

    def mim(self, cell, name):
        """A MIM capacitor of the sizing file with its edge, or zero where the file has no such cell."""
        entry = self.data.get(cell, {}).get(name)
        if entry is None:
            return 0.0
        cap = design.device(self.data, cell, name)
        return MIM_AREA * self.mim_factor * cap.w * cap.l + MIM_EDGE * 2 * (cap.w + cap.l)

    def injection_capacitance(self):
        """The injection capacitor, whose plate is held at VSS or VCAL, so it loads IN."""
        return self.mim("injection", "inj_cap")

    def discriminator_capacitance(self):
        """Gate capacitance of the discriminator's pair device on OUT, at half its tail's current."""
        if "disc_pair_out" not in self.data.get("discriminator", {}):
            return 0.0
        pair = design.device(self.data, "discriminator", "disc_pair_out")
        tail = design.device(self.data, "discriminator", "disc_tail")
        unit = self.column["disc_diode"]
        current = self.references.get("discriminator", 0.0) * tail.w / unit.w
        if current <= 0:
            return 0.0
        return self.lookups.at(pair, current / 2, DISC_PAIR_VDS).cgg

    def input_capacitance(self):
        """Everything from IN to AC ground except the feedback capacitor."""
        op = self.op
        devices = op["input"].cgg + op["krummenacher_ref"].drain_cap + op["input_sink"].drain_cap \
            + op["comp_source"].drain_cap
        return self.cd + devices + self.injection_capacitance() + self.wiring["input"]

    def output_capacitance(self):
        op = self.op
        return op["cascode"].drain_cap + op["output_sink"].drain_cap + op["krummenacher_out"].cgg \
            + self.discriminator_capacitance() + self.wiring["output"]

    def fold_capacitance(self):
        op = self.op
        return op["input"].drain_cap + op["fold"].drain_cap + op["cascode"].cgg + self.wiring["fold"]

    # Shaping
    def feedback_resistance(self):
        """Small-signal resistance of the Krummenacher pair, 2 over one device's gm."""
        return 2.0 / self.op["krummenacher_ref"].gm

    def time_constants(self):
        cf, cin, cl = self.feedback_capacitance(), self.input_capacitance(), self.output_capacitance()
        rise = (cin * cl + cin * cf + cl * cf) / (self.op["input"].gm * cf)
        fall = cf * self.feedback_resistance()
        return rise, fall

    def fold_pole_ratio(self):
        """Fold node pole over the closed-loop bandwidth; under about 2 the step rings."""
        rise, _ = self.time_constants()
        return self.op["cascode"].gm / self.fold_capacitance() * rise


class CompensationLoop:
    """The leakage compensation loop of a biased channel: its range and the baseline shift it leaves."""

    def __init__(self, bias):
        self.bias = bias

    def compensation_gate(self, current):
        """Loop node voltage at which the degenerated driver makes the compensation source carry this current."""
        bias, look = self.bias, self.bias.lookups
        degen = look.diode(bias.csa["comp_degen"], current)
        diode = look.diode(bias.csa["comp_diode"], current)
        drive = look.at(bias.csa["comp_drive"], current,
                        look.across("comp_drive", bias.vdd - diode.vgs - degen.vgs))
        return degen.vgs + drive.vgs

    def loop_range(self, steps=40):
        """Largest sensor leakage that the loop can return, with 100 mV left across the loop source."""
        top = self.bias.vdd - 0.1
        low, high = math.log(1e-11), math.log(2e-6)
        for _ in range(steps):
            middle = (low + high) / 2
            try:
                reached = self.compensation_gate(math.exp(middle)) <= top
            except (gmid.TableError, ModelError):
                reached = False
            low, high = (middle, high) if reached else (low, middle)
        return math.exp(low) + self.bias.tail / 2 - self.bias.op["input_sink"].current

    def baseline_shift(self, leakage):
        """Output shift in volts that a sensor leakage causes, through the loop's finite gain or past its range."""
        bias, look = self.bias, self.bias.lookups
        half = bias.tail / 2
        swing = bias.feedback_resistance() * half
        base = bias.op["input_sink"].current - half
        excess = leakage - self.loop_range()
        if excess > 0:
            return swing * math.atanh(min(excess / half, 1 - 1e-9))

        # Loop node swing times its output conductance is the pair imbalance
        low, high = self.compensation_gate(base), self.compensation_gate(base + leakage)
        imbalance = (high - low) * self.node_conductance((low + high) / 2)
        return swing * math.atanh(min(imbalance / half, 1 - 1e-9))

    def stack_voltage(self):
        """Gate and middle-node voltages of the loop diode: two equal long devices in series, the lower one in
        its linear region, both carrying half the tail. The middle node is bisected from the tables' lowest
        drain voltage; where the lower device carries the current even there, that voltage stands."""
        bias, look = self.bias, self.bias.lookups
        half = bias.tail / 2
        upper, lower = bias.csa["loop_diode_upper"], bias.csa["loop_diode_lower"]
        gate = look.diode(upper, half).vgs
        low = float(look.tables["nmos"].vds[0])
        high = 0.5 * bias.vdd
        if look.point(lower, gate + low, low).current >= half:
            return gate + low, low
        for _ in range(DIODE_BISECTIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if look.point(lower, gate + middle, middle).current < half else (low, middle)
        return gate + low, low

    def node_conductance(self, gate):
        """Conductance at the loop node with the node at this voltage: the loop source and the stacked mirror,
        whose lower device degenerates the upper one as in a cascode."""
        bias, look = self.bias, self.bias.lookups
        source = look.point(bias.csa["loop_source"], bias.op["krummenacher_diode"].vgs,
                            look.across("loop_source", bias.vdd - gate))
        diode_gate, middle = self.stack_voltage()
        lower = look.point(bias.csa["loop_mirror_lower"], diode_gate, middle)
        upper = look.point(bias.csa["loop_mirror_upper"], diode_gate - middle,
                           look.across("loop_mirror_upper", gate - middle))
        stack = upper.gds * lower.gds / (upper.gm + upper.gds + lower.gds)
        return source.gds + stack

    def transconductance(self):
        """Change of the compensation current at IN per volt on the loop node, through the degenerated driver and
        the PMOS mirror."""
        op = self.bias.op
        drive = op["comp_drive"].gm / (1 + op["comp_drive"].gm / op["comp_degen"].gm)
        return drive * op["comp_source"].gm / op["comp_diode"].gm


class CsaNetwork:
    """The biased CSA as the five-node network of ometra.response: the capacitances that the model counts at each
    node, the small-signal conductances and the Krummenacher pair's law."""

    def __init__(self, bias, loop):
        self.bias = bias
        self.loop = loop

    def tail_capacitance(self):
        """Capacitance of the Krummenacher tail node before the fitted factor: the tail device's drain and the
        pair's sources, taken as their drain junctions. In weak inversion the pair's gate capacitance lies
        mostly to the bulk, so it is counted at the gates, not at the tail node."""
        op = self.bias.op
        ref, out, tail = op["krummenacher_ref"], op["krummenacher_out"], op["krummenacher_tail"]
        return tail.drain_cap + ref.per_width("cjd_w") + out.per_width("cjd_w")

    def build(self, tail_factor=None, wiring_factor=None, coupling_factor=None):
        bias, op = self.bias, self.bias.op
        factor = TAIL_NODE_FACTOR if tail_factor is None else tail_factor
        wiring = {node: value * (WIRING_FACTOR if wiring_factor is None else wiring_factor)
                  for node, value in bias.wiring.items() if node != "feedback"}
        n = len(response.NODES)
        cap, g = np.zeros((n, n)), np.zeros((n, n))
        IN, FOLD, OUT, TAIL, LOOP = (response.NODES.index(name) for name in response.NODES)

        def couple(a, b, value):
            cap[a, a] += value
            cap[b, b] += value
            cap[a, b] -= value
            cap[b, a] -= value

        # Input: detector, input gate to source and bulk, drains at IN, injection capacitor and wiring
        gate_drain = op["input"].per_width("cgd_w")
        cap[IN, IN] += (bias.cd + op["input"].cgg - gate_drain + op["krummenacher_ref"].drain_cap
                        + op["input_sink"].drain_cap + op["comp_source"].drain_cap + bias.injection_capacitance()
                        + wiring["input"])
        couple(IN, FOLD, gate_drain)
        couple(IN, OUT, bias.feedback_capacitance())

        # Fold node: input drain junction, fold source drain, cascode source side and wiring
        cascode = op["cascode"]
        cap[FOLD, FOLD] += (op["input"].per_width("cjd_w") + op["fold"].drain_cap + cascode.cgg
                            - cascode.per_width("cgd_w") + cascode.per_width("cjd_w") + wiring["fold"])

        # Output: cascode and sink drains, the pair device's gate to its drain, the discriminator and wiring
        cap[OUT, OUT] += (cascode.drain_cap + op["output_sink"].drain_cap + op["krummenacher_out"].cgg
                          + bias.discriminator_capacitance() + wiring["output"])
        cap[TAIL, TAIL] += factor * self.tail_capacitance()
        couple(OUT, TAIL, (OUT_TAIL_FACTOR if coupling_factor is None else coupling_factor)
               * op["krummenacher_out"].cgg)
        cap[LOOP, LOOP] += bias.mim("csa", "loop_cap")

        # Conductances: the output conductances at the fold node and OUT; the input transistor's and the
        # cascode's gm are their exponential laws
        g[FOLD, FOLD] += op["input"].gds + op["fold"].gds + cascode.gds
        g[FOLD, OUT] -= cascode.gds
        g[OUT, FOLD] -= cascode.gds
        g[OUT, OUT] += cascode.gds + op["output_sink"].gds
        g[IN, IN] += op["krummenacher_ref"].gds + op["input_sink"].gds + op["comp_source"].gds
        g[TAIL, TAIL] += op["krummenacher_tail"].gds

        # Loop node: its own conductance, and the compensation source it drives into IN
        g[LOOP, LOOP] += self.loop.node_conductance(self.loop.compensation_gate(op["comp_source"].current))
        g[IN, LOOP] -= self.loop.transconductance()
        ref = op["krummenacher_ref"]
        law = {name: response.Exponential(op[name].current, op[name].current / op[name].gm)
               for name in ("input", "cascode")}
        return response.Network(cap, g, bias.tail / 2, ref.current / ref.gm, law["input"], law["cascode"])


class LineFilter:
    """A column-base bias-line filter: a string of long transistors held on, and a MIM capacitor."""

    def __init__(self, bias, name, line_voltage):
        self.bias = bias
        self.name = name
        self.resistor = bias.column[name]
        self.capacitor = bias.column[f"{name}_cap"]
        self.line_voltage = line_voltage

    def resistance(self):
        """Channel resistance of the string near zero drain voltage. The gm/ID tables start at 50 mV and
        hold no body effect, so the figure is low by a factor that the filter bench shows."""
        bias, device = self.bias, self.resistor
        vgs = bias.vdd - self.line_voltage if device.kind == "nmos" else self.line_voltage
        unit = bias.lookups.point(device, vgs, float(bias.lookups.tables[device.kind].vds[0]))
        return device.series / unit.gds

    def capacitance(self):
        cap = self.capacitor
        return MIM_AREA * self.bias.mim_factor * cap.w * cap.l + MIM_EDGE * 2 * (cap.w + cap.l)

    def pole(self):
        return self.resistance() * self.capacitance()

    def white(self):
        """Thermal noise of the string as a voltage density on the line, before the low-pass."""
        return 4 * self.bias.kt * self.resistance()


class NoiseReferral:
    """The noise sources of a biased channel, referred to the input, and their ENC."""

    def __init__(self, bias):
        self.bias = bias

    def _line(self, diode, mirror, reference, outputs, gain, line_filter=None):
        """Noise of a column-base bias line, as the current it sets in a pixel device. A filtered line is
        low-passed by the filter, whose pole lies far below the diode's own."""
        op = self.bias.op
        current_gain = op[mirror].gm / op[reference].gm
        white = op[diode].thermal + op[mirror].thermal + current_gain ** 2 * op[reference].thermal
        flicker = op[diode].flicker + op[mirror].flicker + current_gain ** 2 * op[reference].flicker
        cap = op[diode].cgg + op[mirror].drain_cap + sum(op[device].cgg for device in outputs)
        pole = cap / op[diode].gm
        if line_filter is not None:
            pole = max(pole, line_filter.pole())
        scale = gain ** 2
        return white * scale, flicker * scale, pole

    def _filter_source(self, line_filter, output):
        """The filter string's own thermal noise, as the current it sets in the pixel device."""
        gm = self.bias.op[output].gm
        return Source(f"{line_filter.name} string", "series", line_filter.white() * gm ** 2, 0.0,
                      line_filter.pole())

    def sources(self):
        op = self.bias.op
        found = []

        # Drain currents at the fold node, the cascode between it and OUT, the output sink at OUT
        for name in ("input", "fold"):
            found.append(Source(name, "series", op[name].thermal, op[name].flicker))
        found.append(Source("cascode", "series", op["cascode"].thermal, op["cascode"].flicker,
                            nodes={"out": 1, "fold": -1}))
        found.append(Source("output_sink", "series", op["output_sink"].thermal, op["output_sink"].flicker,
                            nodes={"out": 1}))
        bias = self.bias
        fold_filter = LineFilter(bias, "fold_filter", bias.vdd - op["fold_diode"].vgs)
        output_filter = LineFilter(bias, "output_filter", op["output_diode"].vgs)
        white, flicker, pole = self._line("fold_diode", "fold_mirror", "fold_ref", ["fold"],
                                          op["fold"].gm / op["fold_diode"].gm, fold_filter)
        found.append(Source("fold bias line", "series", white, flicker, pole))
        found.append(self._filter_source(fold_filter, "fold"))
        white, flicker, pole = self._line("output_diode", "output_mirror", "output_ref",
                                          ["output_sink"], op["output_sink"].gm / op["output_diode"].gm, output_filter)
        found.append(Source("output bias line", "series", white, flicker, pole, nodes={"out": 1}))
        string = self._filter_source(output_filter, "output_sink")
        string.nodes = {"out": 1}
        found.append(string)

        # Currents into IN
        found.append(Source("input_sink", "parallel", op["input_sink"].thermal, op["input_sink"].flicker))
        white, flicker, pole = self._line("sink_diode", "sink_mirror", "sink_ref", ["input_sink"],
                                          op["input_sink"].gm / op["sink_diode"].gm)
        found.append(Source("sink bias line", "parallel", white, flicker, pole))
        found.append(Source("comp_source", "parallel", op["comp_source"].thermal, op["comp_source"].flicker))

        # Diode and degenerated driver reach the compensation source through its gate
        drive = (op["comp_drive"].thermal + op["comp_degen"].thermal) / 4
        drive_flicker = (op["comp_drive"].flicker + op["comp_degen"].flicker) / 4
        pole = (op["comp_diode"].cgg + op["comp_source"].cgg) / op["comp_diode"].gm
        found.append(Source("compensation gate", "parallel", op["comp_diode"].thermal + drive,
                            op["comp_diode"].flicker + drive_flicker, pole))

        # The pair's devices between the tail node and IN or the loop diode, and the tail into the tail node;
        # the network splits each between IN and the tail node's capacitance
        ref, out, tail = op["krummenacher_ref"], op["krummenacher_out"], op["krummenacher_tail"]
        found.append(Source("Krummenacher reference", "parallel", ref.thermal, ref.flicker,
                            nodes={"in": 1, "tail": -1}))
        found.append(Source("Krummenacher output", "parallel", out.thermal, out.flicker,
                            nodes={"tail": -1, "loop": -1}))
        found.append(Source("Krummenacher tail", "parallel", tail.thermal, tail.flicker, nodes={"tail": 1}))
        white, flicker, pole = self._line("krummenacher_diode", "krummenacher_mirror",
                                          "krummenacher_ref_col", ["krummenacher_tail"],
                                          op["krummenacher_tail"].gm / op["krummenacher_diode"].gm)
        found.append(Source("Krummenacher bias line", "parallel", white, flicker, pole, nodes={"tail": 1}))

        # Sensor leakage
        if self.bias.leakage > 0:
            found.append(Source("leakage", "parallel", 2 * Q_E * self.bias.leakage, 0.0))
        return found

    def enc_terms(self, network, gain):
        """ENC of every source in electrons rms, and the total: the output noise over the noise bench's band
        through the network, over the gain of a small pulse in volts per electron."""
        if not gain > 0:
            raise ModelError(f"the small-pulse gain is {gain:g} V per electron, so no ENC can be referred")
        result = {}
        for source in self.sources():
            power = network.output_noise(source.vector(), source.white, source.flicker, source.pole)
            result[source.name] = math.sqrt(power) / gain
        result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
        return result


class PulseResponse:
    """The pulse response of a biased channel, integrated in time through the CSA network."""

    def __init__(self, network):
        self.network = network

    def pulses(self, charges=PULSE_CHARGES, window=200e-9):
        """Peak amplitude and peaking time of each charge of the bench's 1 ns pulse, with the pair's exponential
        law and its tail node."""
        try:
            return self.network.pulses(charges, PULSE_LENGTH, window)
        except response.NetworkError as error:
            raise ModelError(str(error)) from None


class Channel:
    """The CSA and its column base at one corner, biased from the sizing file and the gm/ID tables."""

    def __init__(self, data, corner, tables=gmid.DEFAULT_DIR, leakage=0.0, tail_factor=None, wiring_factor=None,
                 coupling_factor=None):
        bias = Bias(data, corner, tables, leakage)
        self._bias = bias
        self._loop = CompensationLoop(bias)
        self._noise = NoiseReferral(bias)
        try:
            self.network = CsaNetwork(bias, self._loop).build(tail_factor, wiring_factor, coupling_factor)
        except response.NetworkError as error:
            raise ModelError(f"{error} at {corner}") from None
        self._response = PulseResponse(self.network)
        self._gain = None

        # Expose the bias's settings and operating point
        self.data, self.corner, self.leakage = bias.data, bias.corner, bias.leakage
        self.vdd, self.temp, self.mim, self.kt = bias.vdd, bias.temp, bias.mim_factor, bias.kt
        self.source, self.tables, self.csa, self.column = bias.source, bias.tables, bias.csa, bias.column
        self.vref, self.cd, self.wiring, self.references = bias.vref, bias.cd, bias.wiring, bias.references
        self.op, self.vin, self.vx, self.vout, self.vbp_cas = bias.op, bias.vin, bias.vx, bias.vout, bias.vbp_cas
        self.tail = bias.tail

    # Bias
    def supply_current(self):
        return self._bias.supply_current()

    def feedback_capacitance(self):
        return self._bias.feedback_capacitance()

    def input_capacitance(self):
        return self._bias.input_capacitance()

    def output_capacitance(self):
        return self._bias.output_capacitance()

    def fold_capacitance(self):
        return self._bias.fold_capacitance()

    def feedback_resistance(self):
        return self._bias.feedback_resistance()

    def time_constants(self):
        return self._bias.time_constants()

    def fold_pole_ratio(self):
        return self._bias.fold_pole_ratio()

    # Compensation loop
    def compensation_gate(self, current):
        return self._loop.compensation_gate(current)

    def loop_range(self, steps=40):
        return self._loop.loop_range(steps)

    def baseline_shift(self, leakage):
        return self._loop.baseline_shift(leakage)

    # Noise
    def sources(self):
        return self._noise.sources()

    def small_gain(self):
        """Output peak per electron of the noise bench's 200 e- pulse through the linearised network, in volts;
        the pair is linear at that charge, so this is the gain that the noise bench divides by."""
        if self._gain is None:
            try:
                peak, _ = self.network.linear_pulse(NOISE_PULSE, PULSE_LENGTH, 400e-9)
            except response.NetworkError as error:
                raise ModelError(f"{error} at {self.corner}") from None
            self._gain = peak / NOISE_PULSE
        return self._gain

    def enc_terms(self):
        return self._noise.enc_terms(self.network, self.small_gain())

    # Pulse response
    def pulses(self, charges=PULSE_CHARGES, window=200e-9):
        return self._response.pulses(charges, window)

    def figures(self, threshold=PULSE_CHARGES[0]):
        """Every predicted figure of this corner; the peak loss is taken at the threshold and at 10000 e-."""
        rise, fall = self.time_constants()
        cf = self.feedback_capacitance()
        terms = self.enc_terms()
        charges = np.array((NOISE_PULSE,) + PULSE_CHARGES + (threshold,), dtype=float)
        peak, peak_time = self.pulses(charges)
        gain = peak[0] / NOISE_PULSE
        error, worst, _, _ = measure.linearity_error(charges[1:-1], peak[1:-1])
        ideal = charges * Q_E / cf
        loss = 1 - peak / ideal
        return {
            "enc_e": terms["total"],
            "enc_terms": terms,
            "gain_uv_per_e": gain * 1e6,
            "rise_ns": rise * 1e9,
            "fall_ns": fall * 1e9,
            "small_peaking_ns": float(enc.peaking_time(rise, fall)) * 1e9,
            "peaking_time_ns": float(np.max(peak_time[1:-1])) * 1e9,
            "linearity_error_pct": error,
            "peak_loss_threshold_pct": float(loss[-1]) * 100,
            "peak_loss_10000_pct": float(loss[-2]) * 100,
            "fold_pole_ratio": self.fold_pole_ratio(),
            "input_current_ua": self.op["input"].current * 1e6,
            "output_current_ua": self.op["output_sink"].current * 1e6,
            "tail_current_na": self.tail * 1e9,
            "supply_current_ua": self.supply_current() * 1e6,
            "input_gm_id": self.op["input"].values["gm_id"],
            "feedback_ff": cf * 1e15,
        }
