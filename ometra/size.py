"""Channel sizing"""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import gmid, model

# Currents kept for the blocks that follow the CSA, and the room for mirror error at ff
DISCRIMINATOR_CURRENT = 1.4e-6
TRIM_CURRENT = 0.2e-6
MIRROR_MARGIN = 0.05

# Bounds that the chosen channel must hold: baseline shift, and the fold pole for 45 degrees of phase margin
BASELINE_LIMIT = 20.0
FOLD_POLE_LEAST = 1.0

# Candidates of the search
INPUT_LENGTHS = (0.13, 0.2, 0.3, 0.5)
INPUT_WIDTHS = (2.0, 4.0, 6.0, 8.0, 12.0, 16.0)
INPUT_FINGER = 1.0
OUTPUT_REFERENCES = (150.0, 200.0, 250.0)
FOLD_REFERENCES = tuple(float(value) for value in range(300, 1001, 25))
DETAILED = 12

# Wiring on IN, OUT, across the feedback capacitor and on the fold node, in fF, from the extraction of the
# channel drawn from this sizing
WIRING = {"input": 12.6, "output": 8.1, "feedback": 0.52, "fold": 14.8}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Sizes that the template sets by hand, which the search takes as they are, with the reason for each
HAND_SET = {
    "column-base filters (fold, cascode and output lines)": "one to three long NMOS in series and a MIM "
    "capacitor of 1 to 1.5 pF each; the string is short because its gate current offsets the line with the "
    "square of its length",
    "Krummenacher tail (4 nA) and pair": "set for linearity and the loop's range; the faster discharge that the "
    "model would choose is not held to the pulse bench yet",
    "fixed sink at IN (3 nA, one 0.15 um by 10 um unit)": "set above half the tail so that the compensation "
    "source stays on without leakage, in a small unit to keep its induced gate noise low",
    "fold-source unit (1 um by 4 um)": "set long to lower the fold source's gm within the headroom at ss",
    "feedback capacitor, loop capacitor and loop devices": "set by hand with the first layout",
}


class SizingError(ValueError):
    pass


class Unreachable(SizingError):
    """A specification that no candidate meets, with the best figure reached."""


@dataclasses.dataclass(frozen=True)
class Specification:
    cd: float
    tp: float
    current: float
    leakage: float = 10e-9
    threshold: float = 1000.0

    def command(self):
        return (f"ometra size --cd {engineering(self.cd)}F --tp {engineering(self.tp)}s "
                f"--current {engineering(self.current)}A --leakage {engineering(self.leakage)}A "
                f"--threshold {self.threshold:g}")


def quantity(text, unit, name):
    """A number with an SI prefix and an optional unit letter, such as 100f, 50n or 5uA."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)" + unit + r"?\s*", str(text))
    if not match:
        raise SizingError(f"--{name} {text!r} is not a number with an optional prefix (f, p, n, u, m)")
    value = float(match.group(1)) * UNITS[match.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"--{name} must be positive, not {text!r}")
    return value


def engineering(value):
    for prefix in ("m", "u", "n", "p", "f"):
        scaled = value / UNITS[prefix]
        if 1 <= abs(scaled) < 1000:
            return f"{scaled:.4g}{prefix}"
    return f"{value:g}"


def template():
    return (Path(__file__).resolve().parent / "channel_template.toml").read_text()


def render(choice, spec, predicted, fault=None):
    """The sizing file for one choice, with the predicted figures per corner."""
    text = template().format(
        command=spec.command(), cd=spec.cd * 1e15, fold=choice["fold"], output=choice["output"],
        input_w=choice["input_w"], input_l=choice["input_l"], input_ng=choice["input_ng"],
        wiring_input=WIRING["input"], wiring_output=WIRING["output"], wiring_feedback=WIRING["feedback"],
        wiring_fold=WIRING["fold"])
    lines = [text.rstrip("\n"), "", "# Figures that the sizing model predicts for this file, by corner"]
    for corner, figures in predicted.items():
        lines.append(f"[predicted.{corner}]")
        for key in PRINTED:
            lines.append(f"{key} = {figures[key]:.4g}")
        lines.append("")
    for corner, figures in (fault or {}).items():
        lines.append(f"[predicted.mirror_quarter_{corner}]")
        for key, value in figures.items():
            lines.append(f"{key} = {value:.4g}")
        lines.append("")
    return "\n".join(lines)


PRINTED = ("enc_e", "gain_uv_per_e", "rise_ns", "fall_ns", "peaking_time_ns", "linearity_error_pct",
           "peak_loss_threshold_pct", "peak_loss_10000_pct", "input_current_ua", "supply_current_ua")


def sizing(choice, spec):
    """The sizing file of one choice as data, without predictions."""
    return tomllib.loads(render(choice, spec, {}))


def channel(data, corner, tables, leakage=0.0):
    return model.Channel(data, corner, tables, leakage=leakage)


def budget_used(data, tables):
    """Channel current at ff with room for mirror error, plus the blocks that follow the CSA."""
    pixel = channel(data, "ff", tables).supply_current()
    return pixel * (1 + MIRROR_MARGIN) + DISCRIMINATOR_CURRENT + TRIM_CURRENT


def largest_fold(choice, spec, tables):
    """Largest fold reference whose channel stays inside the current budget, or None. The budget grows
    with the reference, so the candidates are bisected."""
    def fits(index):
        try:
            return budget_used(sizing(dict(choice, fold=FOLD_REFERENCES[index]), spec), tables) <= spec.current
        except model.ModelError:
            return False

    low, high = 0, len(FOLD_REFERENCES) - 1
    if not fits(low):
        return None
    if fits(high):
        return FOLD_REFERENCES[high]
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return FOLD_REFERENCES[low]


def worst_enc(data, tables):
    return max(channel(data, corner, tables).enc_terms()["total"] for corner in model.CORNERS)


def check(data, spec, tables):
    """Predicted figures per corner and the first bound that they break, if any."""
    predicted = {corner: channel(data, corner, tables).figures(spec.threshold) for corner in model.CORNERS}
    misses = []
    slowest = predicted["ss"]["peaking_time_ns"]
    if slowest > spec.tp * 1e9:
        misses.append(("peaking time at ss", slowest, "at most", spec.tp * 1e9, "ns"))
    pole = min(figures["fold_pole_ratio"] for figures in predicted.values())
    if pole < FOLD_POLE_LEAST:
        misses.append(("fold pole over the closed-loop bandwidth", pole, "at least", FOLD_POLE_LEAST, "times"))
    shift = abs(channel(data, "ss", tables).baseline_shift(spec.leakage)) * 1e3
    predicted["ss"]["baseline_shift_mv"] = shift
    if shift > BASELINE_LIMIT:
        misses.append(("baseline shift at ss and 85 C", shift, "at most", BASELINE_LIMIT, "mV"))
    return predicted, misses


def search(spec, tables=gmid.DEFAULT_DIR, report=print):
    """Choose the input transistor and the branch currents; returns (choice, predicted figures)."""
    report(f"size: {spec.command()}")
    if not 1e-15 <= spec.cd <= 10e-12:
        raise SizingError(f"--cd {engineering(spec.cd)}F lies outside 1 fF to 10 pF")
    if not 100 <= spec.threshold < model.PULSE_CHARGES[-1]:
        raise SizingError(f"--threshold {spec.threshold:g} lies outside 100 to {model.PULSE_CHARGES[-1]} e-")

    # Rank every candidate by its worst ENC over the corners
    ranked, least_current = [], math.inf
    for length in INPUT_LENGTHS:
        for width in INPUT_WIDTHS:
            for output in OUTPUT_REFERENCES:
                choice = {"input_w": width, "input_l": length, "input_ng": round(width / INPUT_FINGER),
                          "output": output, "fold": FOLD_REFERENCES[0]}
                try:
                    least_current = min(least_current, budget_used(sizing(choice, spec), tables))
                except model.ModelError:
                    continue
                fold = largest_fold(choice, spec, tables)
                if fold is None:
                    continue
                choice["fold"] = fold
                try:
                    enc = worst_enc(sizing(choice, spec), tables)
                except model.ModelError:
                    continue
                ranked.append((enc, length, width, output, choice))
        report(f"size: ranked the input lengths up to {length} um ({len(ranked)} candidates)")
    if not ranked:
        raise Unreachable(f"analog current: at most {engineering(spec.current)}A asked, best reachable "
                          f"{engineering(least_current)}A at ff with the smallest fold reference, including "
                          f"{engineering(DISCRIMINATOR_CURRENT + TRIM_CURRENT)}A for the discriminator and trim DAC")
    ranked.sort(key=lambda item: item[:4])

    # Check the bounds on the best candidates, best first
    missed = {}
    for enc, length, width, output, choice in ranked[:DETAILED]:
        data = sizing(choice, spec)
        predicted, misses = check(data, spec, tables)
        report(f"size: input {width:g}/{length:g} um, fold {choice['fold']:g} nA, output {output:g} nA: "
               f"worst ENC {enc:.1f} e-" + ("" if not misses else f", misses the {misses[0][0]}"))
        if not misses:
            return choice, predicted
        for name, value, sense, limit, unit in misses:
            count, best = missed.get(name, (0, value))[:2]
            closer = value < best if sense == "at most" else value > best
            missed[name] = (count + 1, value if closer else best, sense, limit, unit)

    # Name the bound that most candidates miss, with the best figure any of them reached
    name = max(missed, key=lambda key: missed[key][0])
    _, best, sense, limit, unit = missed[name]
    raise Unreachable(f"{name}: {sense} {limit:g} {unit} asked, best reachable {best:.3g} {unit} "
                      f"in the {min(DETAILED, len(ranked))} candidates of least ENC")


def mirror_fault(choice, spec, tables):
    """ENC and peaking time with the input branch mirror cut to a quarter, as the mirror fault plants it."""
    text = render(choice, spec, {})
    ratio = tomllib.loads(text)["mirror"]["input_ratio"]
    faulted = tomllib.loads(text.replace(f"input_ratio = {ratio}\n", f"input_ratio = {max(ratio // 4, 1)}\n", 1))
    found = {}
    for corner in ("tt", "ss"):
        figures = channel(faulted, corner, tables).figures(spec.threshold)
        found[corner] = {"enc_e": figures["enc_e"], "peaking_time_ns": figures["peaking_time_ns"]}
    return found


def write(spec, out, tables=gmid.DEFAULT_DIR, report=print):
    choice, predicted = search(spec, tables, report)
    fault = mirror_fault(choice, spec, tables)
    text = render(choice, spec, predicted, fault)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    report(f"size: wrote {out}")

    # Print the predicted figures per corner
    report("size: corner  " + "  ".join(f"{key:>10.10s}" for key in PRINTED))
    for corner, figures in predicted.items():
        report(f"size: {corner:6s}  " + "  ".join(f"{figures[key]:10.4g}" for key in PRINTED))
    for corner, figures in fault.items():
        report(f"size: mirror cut to a quarter at {corner}: ENC {figures['enc_e']:.1f} e-, "
               f"peaking time {figures['peaking_time_ns']:.1f} ns")

    # Name what the search left to the template
    for name, reason in HAND_SET.items():
        report(f"size: set by hand: {name}: {reason}")
    return out, choice, predicted
