"""Channel sizing"""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import gmid, model, response

# Currents kept for the blocks that follow the CSA, and the room for mirror error at ff
DISCRIMINATOR_CURRENT = 1.4e-6
TRIM_CURRENT = 0.2e-6
MIRROR_MARGIN = 0.05

# Bounds that the chosen channel must hold: baseline shift, and the fold pole for 45 degrees of phase margin
BASELINE_LIMIT = 20.0
FOLD_POLE_LEAST = 1.0

# The specification's linearity row, and the fold line's filter corner row, both held at every corner
LINEARITY_LIMIT = 5.0
FILTER_CORNER_LIMIT = 30.0

# The compensation source's standing current over half the Krummenacher tail, at least, at every corner. The
# committed design stands at 0.20 in the model and holds its baseline at fast devices, 85 C and 1.08 V; the CSA
# noise study's doubled tail and halved sink, below zero, lost the baseline
LOOP_MARGIN_LEAST = 0.2

# Candidates of the search
INPUT_LENGTHS = (0.13, 0.2, 0.3, 0.5)
INPUT_WIDTHS = (2.0, 4.0, 6.0, 8.0, 12.0, 16.0)
INPUT_FINGER = 1.0
OUTPUT_REFERENCES = (150.0, 200.0, 250.0)
FOLD_REFERENCES = tuple(float(value) for value in range(300, 1001, 25))
DETAILED = 12

# Krummenacher and sink references (nA) that the search tries, each pair measured on the extracted channel at
# fast devices, 85 C and 1.08 V with the baseline inside the row's 20 mV (README, Sizing tool), and the fold
# line's filter: strings of 40 um units and capacitor lengths at 11 um width. The strings stop at three units,
# because the gate current of eight offset the line by up to 30 mV in the CSA noise study
LOOP_REFERENCES = ((7.5, 10.0), (7.5, 15.0), (7.5, 30.0), (10.0, 15.0), (10.0, 30.0), (20.0, 30.0), (30.0, 45.0),
                   (30.0, 60.0), (40.0, 45.0), (40.0, 60.0))
DEFAULT_LOOP = (10.0, 15.0)
FOLD_FILTER_SERIES = (1, 2, 3)
FOLD_FILTER_LENGTHS = (60.0, 90.0, 120.0)
DEFAULT_FILTER = (3, 90.0)

# Input candidates that the loop references are tried on, and the worst-ENC difference under which two candidates
# count as equal in noise: the model's ENC lies 2 to 6 % from the noise bench, with most of that shared by every
# candidate, so 1 % between two candidates is below what it resolves. Among candidates that equal the best that
# holds every bound, the one with the most peaking-time margin is chosen
INPUT_SHORTLIST = 24
ENC_TIE = 0.01

# Candidates whose small-signal peaking time at ss, from the linearised network, lies more than this share over
# the asked peaking time are left out before the bounds are checked; the slowest charge of the committed design
# peaks within 1 % of the small-signal figure in the model
PEAKING_SCREEN = 0.1

# Wiring on IN, OUT, across the feedback capacitor and on the fold node, in fF, from the extraction of the
# channel drawn from this sizing
WIRING = {"input": 12.6, "output": 8.1, "feedback": 0.52, "fold": 14.8}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Sizes that the template sets by hand, which the search takes as they are, with the reason for each
HAND_SET = {
    "cascode and output-line filters": "two and one long NMOS and a 1 pF MIM capacitor each; their corners may "
    "lie higher than the fold line's, because an ideal filter moved from 8 to 80 kHz changed the ENC by under "
    "0.3 e-",
    "Krummenacher pair and tail devices (0.45 um by 3.35 um, four 0.3 um by 5 um fingers)": "set for the loop's "
    "range; the search chooses the tail's reference, not its devices",
    "fixed sink unit (one 0.15 um by 10 um unit)": "small, to keep its induced gate noise low; the search chooses "
    "its reference",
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
        krummenacher=choice.get("krummenacher", DEFAULT_LOOP[0]), sink=choice.get("sink", DEFAULT_LOOP[1]),
        fold_series=choice.get("fold_series", DEFAULT_FILTER[0]),
        fold_cap_l=choice.get("fold_cap_l", DEFAULT_FILTER[1]),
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
    pixel = model.Bias(data, "ff", tables).supply_current()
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


def rated(choice, spec, tables):
    """The choice with the largest fold reference that fits the budget, and its worst ENC, or None where no
    fold reference fits or the model refuses the design."""
    fold = largest_fold(choice, spec, tables)
    if fold is None:
        return None
    choice = dict(choice, fold=fold)
    try:
        return choice, worst_enc(sizing(choice, spec), tables)
    except model.ModelError:
        return None


def loop_margin(data, tables):
    """Least standing current of the compensation source over half the Krummenacher tail, over the corners."""
    least = math.inf
    for corner in model.CORNERS:
        bias = model.Bias(data, corner, tables)
        least = min(least, bias.op["comp_source"].current / (bias.tail / 2))
    return least


def filter_corner(data, tables):
    """Highest corner frequency of the fold line's filter over the corners, in kHz. The model's string
    resistance leaves out body effect, so the figure lies above the filter bench's."""
    highest = 0.0
    for corner in model.CORNERS:
        bias = model.Bias(data, corner, tables)
        line = model.LineFilter(bias, "fold_filter", bias.vdd - bias.op["fold_diode"].vgs)
        highest = max(highest, 1 / (2 * math.pi * line.pole()) / 1e3)
    return highest


def choose_filter(choice, spec, tables):
    """The fold line's smallest filter, by capacitor area and then string length, whose corner holds the
    row at every corner, as (series units, capacitor length, corner in kHz); the filter moves the ENC by under
    1 e-, so the ENC does not rank it."""
    tried = []
    for length in FOLD_FILTER_LENGTHS:
        for series in FOLD_FILTER_SERIES:
            found = filter_corner(sizing(dict(choice, fold_series=series, fold_cap_l=length), spec), tables)
            tried.append((length, series, found))
    held = [item for item in tried if item[2] <= FILTER_CORNER_LIMIT]
    if not held:
        _, series, length = min((found, series, length) for length, series, found in tried)
        raise Unreachable(f"fold filter corner: at most {FILTER_CORNER_LIMIT:g} kHz asked, best reachable "
                          f"{min(item[2] for item in tried):.3g} kHz with {series} units and 11 um by {length:g} um")
    length, series, found = min(held)
    return series, length, found


def pick_tied(held):
    """Among candidates (worst ENC, peaking-time margin, ...) that hold every bound, the one with the most
    peaking-time margin of those within ENC_TIE of the least worst ENC, the lower ENC on equal margins."""
    least = min(item[0] for item in held)
    tied = [item for item in held if item[0] <= least * (1 + ENC_TIE)]
    return max(tied, key=lambda item: (item[1], -item[0]))


def check(data, spec, tables):
    """Predicted figures per corner and every bound with its figure, limit and margin; a miss has a negative
    margin."""
    predicted = {corner: channel(data, corner, tables).figures(spec.threshold) for corner in model.CORNERS}
    rows = []
    slowest = max(figures["peaking_time_ns"] for figures in predicted.values())
    rows.append(("peaking time, greatest over the corners", slowest, "at most", spec.tp * 1e9, "ns"))
    linearity = max(figures["linearity_error_pct"] for figures in predicted.values())
    rows.append(("linearity error, greatest over the corners", linearity, "at most", LINEARITY_LIMIT, "%"))
    pole = min(figures["fold_pole_ratio"] for figures in predicted.values())
    rows.append(("fold pole over the closed-loop bandwidth", pole, "at least", FOLD_POLE_LEAST, "times"))
    shift = abs(channel(data, "ss", tables).baseline_shift(spec.leakage)) * 1e3
    predicted["ss"]["baseline_shift_mv"] = shift
    rows.append(("baseline shift at ss and 85 C", shift, "at most", BASELINE_LIMIT, "mV"))
    rows.append(("loop standing current over half the tail", loop_margin(data, tables), "at least",
                 LOOP_MARGIN_LEAST, "times"))
    rows.append(("fold filter corner, highest over the corners", filter_corner(data, tables), "at most",
                 FILTER_CORNER_LIMIT, "kHz"))
    return predicted, [row + (margin(row),) for row in rows]


def margin(row):
    """Margin of a bound's figure as a fraction of its limit, negative when it misses."""
    _, value, sense, limit, _ = row
    return (limit - value) / limit if sense == "at most" else (value - limit) / limit


def rank_inputs(spec, tables, report):
    """Every input transistor and output reference at the default loop, with the largest fold reference that
    fits the budget, ranked by worst ENC."""
    ranked, least_current = [], math.inf
    for length in INPUT_LENGTHS:
        for width in INPUT_WIDTHS:
            for output in OUTPUT_REFERENCES:
                choice = {"input_w": width, "input_l": length, "input_ng": round(width / INPUT_FINGER),
                          "output": output, "fold": FOLD_REFERENCES[0], "krummenacher": DEFAULT_LOOP[0],
                          "sink": DEFAULT_LOOP[1], "fold_series": DEFAULT_FILTER[0], "fold_cap_l": DEFAULT_FILTER[1]}
                try:
                    least_current = min(least_current, budget_used(sizing(choice, spec), tables))
                except model.ModelError:
                    continue
                found = rated(choice, spec, tables)
                if found is not None:
                    ranked.append((found[1], length, width, output, found[0]))
        report(f"size: ranked the input lengths up to {length} um ({len(ranked)} candidates)")
    if not ranked:
        raise Unreachable(f"analog current: at most {engineering(spec.current)}A asked, best reachable "
                          f"{engineering(least_current)}A at ff with the smallest fold reference, including "
                          f"{engineering(DISCRIMINATOR_CURRENT + TRIM_CURRENT)}A for the discriminator and trim DAC")
    ranked.sort(key=lambda item: item[:4])
    return ranked


def rank_loops(ranked, spec, tables, report):
    """The best input candidates again at every Krummenacher and sink reference whose loop keeps its margin,
    each with the largest fold reference that fits, ranked by worst ENC."""
    loops, missed = [], []
    for _, length, width, output, base in ranked[:INPUT_SHORTLIST]:
        for krummenacher, sink in LOOP_REFERENCES:
            choice = dict(base, krummenacher=krummenacher, sink=sink)
            try:
                found = loop_margin(sizing(choice, spec), tables)
            except model.ModelError:
                found = -math.inf
            if found < LOOP_MARGIN_LEAST:
                missed.append(found)
                continue
            found = rated(choice, spec, tables)
            if found is not None:
                loops.append((found[1], length, width, output, krummenacher, sink, found[0]))
    report(f"size: ranked {len(loops)} loop references on the {min(INPUT_SHORTLIST, len(ranked))} best inputs, "
           f"{len(missed)} left out for a loop margin under {LOOP_MARGIN_LEAST:g}")
    if not loops:
        best = max(missed) if missed else -math.inf
        raise Unreachable(f"loop standing current over half the tail: at least {LOOP_MARGIN_LEAST:g} asked, best "
                          f"reachable {best:.3g}")
    loops.sort(key=lambda item: item[:6])
    return loops


def small_peaking(data, tables):
    """Peaking time at ss of the fit charge through the linearised network, in s."""
    channel = model.Channel(data, "ss", tables)
    try:
        return channel.network.linear_pulse(model.PULSE_CHARGES[0], model.PULSE_LENGTH, 400e-9)[1]
    except response.NetworkError as error:
        raise model.ModelError(f"{error} at ss") from None


def fold_pole(data, tables):
    """Least fold-node pole over the closed-loop bandwidth over the corners."""
    return min(model.Bias(data, corner, tables).fold_pole_ratio() for corner in model.CORNERS)


def screen(loops, spec, tables, report):
    """The candidates whose small-signal peaking time lies within the screen of the asked one and whose fold
    pole holds its bound; both are cheap, so the bounds that need the pulse are checked on these alone."""
    kept, fastest, widest = [], math.inf, 0.0
    for item in loops:
        data = sizing(item[-1], spec)
        found, pole = small_peaking(data, tables), fold_pole(data, tables)
        fastest, widest = min(fastest, found), max(widest, pole)
        if found <= spec.tp * (1 + PEAKING_SCREEN) and pole >= FOLD_POLE_LEAST:
            kept.append(item)
    report(f"size: {len(kept)} of {len(loops)} candidates peak within {PEAKING_SCREEN * 100:g} % of "
           f"{spec.tp * 1e9:g} ns at ss in the small-signal network and hold the fold pole")
    if not kept:
        if fastest > spec.tp * (1 + PEAKING_SCREEN):
            raise Unreachable(f"peaking time, greatest over the corners: at most {spec.tp * 1e9:g} ns asked, best "
                              f"reachable {fastest * 1e9:.3g} ns at ss for the small-signal pulse of "
                              f"{model.PULSE_CHARGES[0]} e- over {len(loops)} candidates")
        raise Unreachable(f"fold pole over the closed-loop bandwidth: at least {FOLD_POLE_LEAST:g} times asked, best "
                          f"reachable {widest:.3g} times among the candidates fast enough")
    return kept


def search(spec, tables=gmid.DEFAULT_DIR, report=print):
    """Choose the input transistor, the branch currents, the loop's references and the fold line's filter;
    returns (choice, predicted figures, bounds with their margins)."""
    report(f"size: {spec.command()}")
    if not 1e-15 <= spec.cd <= 10e-12:
        raise SizingError(f"--cd {engineering(spec.cd)}F lies outside 1 fF to 10 pF")
    if not 100 <= spec.threshold < model.PULSE_CHARGES[-1]:
        raise SizingError(f"--threshold {spec.threshold:g} lies outside 100 to {model.PULSE_CHARGES[-1]} e-")

    # Rank the inputs, then the loop references on the best of them
    loops = screen(rank_loops(rank_inputs(spec, tables, report), spec, tables, report), spec, tables, report)

    # Check the bounds on the best candidates, best first, with the smallest filter that holds its row, until the
    # worst ENC leaves the tie with the first candidate that holds them all
    missed, held = {}, []
    for checked, (enc, length, width, output, krummenacher, sink, choice) in enumerate(loops):
        if held and enc > held[0][0] * (1 + ENC_TIE):
            break
        if not held and checked >= DETAILED:
            break
        series, cap_l, corner = choose_filter(choice, spec, tables)
        choice = dict(choice, fold_series=series, fold_cap_l=cap_l)
        predicted, rows = check(sizing(choice, spec), spec, tables)
        misses = [row for row in rows if row[-1] < 0]
        report(f"size: input {width:g}/{length:g} um, fold {choice['fold']:g} nA, output {output:g} nA, Krummenacher "
               f"{krummenacher:g} nA, sink {sink:g} nA: worst ENC {enc:.1f} e-, peaking-time margin "
               f"{rows[0][-1] * 100:.1f} %" + ("" if not misses else f", misses the {misses[0][0]}"))
        if not misses:
            held.append((enc, rows[0][-1], choice, predicted, rows, corner))
            continue
        for name, value, sense, limit, unit, _ in misses:
            count, best = missed.get(name, (0, value))[:2]
            closer = value < best if sense == "at most" else value > best
            missed[name] = (count + 1, value if closer else best, sense, limit, unit)

    # Take the most peaking-time margin among the candidates that tie in ENC
    if held:
        enc, share, choice, predicted, rows, corner = pick_tied(held)
        report(f"size: {len(held)} candidates hold every bound within {ENC_TIE * 100:g} % of the least worst ENC "
               f"({held[0][0]:.1f} e-); chose worst ENC {enc:.1f} e- with {share * 100:.1f} % peaking-time margin")
        report(f"size: fold filter {choice['fold_series']} units and 11 um by {choice['fold_cap_l']:g} um: corner "
               f"{corner:.1f} kHz, at most {FILTER_CORNER_LIMIT:g} kHz")
        return choice, predicted, rows

    # Name the bound that most candidates miss, with the best figure any of them reached
    name = max(missed, key=lambda key: missed[key][0])
    _, best, sense, limit, unit = missed[name]
    raise Unreachable(f"{name}: {sense} {limit:g} {unit} asked, best reachable {best:.3g} {unit} "
                      f"in the {min(DETAILED, len(loops))} candidates of least ENC")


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
    choice, predicted, rows = search(spec, tables, report)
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

    # Print every bound with its margin
    for name, value, sense, limit, unit, share in rows:
        report(f"size: {name}: {value:.4g} {unit}, {sense} {limit:g} {unit}, margin {share * 100:.1f} %")

    # Name what the search left to the template
    for name, reason in HAND_SET.items():
        report(f"size: set by hand: {name}: {reason}")
    return out, choice, predicted
