"""Sizing model against the measured noise sources"""

import math
from pathlib import Path

import pytest

from ometra import design, gmid, measure, model, noise_sources

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "noise_run_tt"
TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"

# Model terms and measured groups that describe the same sources, and the largest error allowed
LIMIT_PCT = 10.0
PAIR = ("Krummenacher reference", "Krummenacher output")
PAIRS = {
    "input transistor": (("input",), ("input transistor",)),
    "fold source": (("fold",), ("fold source",)),
    "cascode": (("cascode",), ("cascode",)),
    "output sink": (("output_sink",), ("output sink",)),
    "filtered fold line": (("fold bias line", "fold_filter string"), ("column fold line", "column fold filter")),
    "fixed sink at IN": (("input_sink",), ("fixed sink at IN",)),
    "column sink line": (("sink bias line",), ("column sink line",)),
    "compensation source": (("comp_source", "compensation gate"), ("compensation source",)),
    "Krummenacher pair": (PAIR, ("Krummenacher pair",)),
    "Krummenacher tail": (("Krummenacher tail",), ("Krummenacher tail",)),
    "column Krummenacher line": (("Krummenacher bias line",), ("column Krummenacher line",)),
    "every source at IN": (("input_sink", "sink bias line", "comp_source", "compensation gate", *PAIR,
                            "Krummenacher tail", "Krummenacher bias line"),
                           ("fixed sink at IN", "column sink line", "compensation source", "Krummenacher pair",
                            "Krummenacher tail", "column Krummenacher line")),
}

# Sources of more than 30 e- in the recorded run, which the sizing issue holds within 10 %
LARGE = ("input transistor", "fold source", "fixed sink at IN", "compensation source", "Krummenacher pair",
         "Krummenacher tail")

# Comparisons that the model misses, with the figures of the recorded run; each source is under 30 e-
MISSES = {
    "cascode": "model 21.54 e- against 19.17 e- measured (+12.4 %): the model takes the cascode's channel noise "
               "from the tables; why it lies high was not found",
    "filtered fold line": "model 2.31 e- against 3.00 e- measured (-23.0 %): the model counts the string's thermal "
                          "noise alone, and the measured string also carries induced gate noise",
    "column sink line": "model 36.19 e- against 16.32 e- measured (+121.7 %): the line's noise is referred through "
                        "the sink's gm over the diode's, with the diode's own pole only",
    "column Krummenacher line": "model 24.51 e- against 14.28 e- measured (+71.6 %): as the sink line",
}

def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


@pytest.fixture(scope="module")
def measured():
    print(f"split the recorded noise run {RUN.name} by source")
    row = measure.read_table(RUN / "noise_gain.txt", 3)[0]
    gain = measure.pulse_gain(row[1], row[2], row[0])
    return noise_sources.breakdown(RUN / "noise_sources.txt", RUN / "cells.spice", gain)


@pytest.fixture(scope="module")
def predicted():
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run make gmid before pytest")
    return model.Channel(design.load(), "tt", tables=TABLES).enc_terms()


def test_recorded_run_is_the_committed_design(measured):
    print("check that the recorded run holds the committed devices")
    sizes = {**{f"channel.{name}": d for name, d in design.devices(design.load(), "csa").items()},
             **{f"column_bias.{name}": d for name, d in design.devices(design.load(), "column_bias").items()}}
    cells = (RUN / "cells.spice").read_text()
    for role in ("channel.input", "channel.fold", "channel.input_sink", "channel.krummenacher_tail",
                 "column_bias.fold_filter", "column_bias.sink_diode"):
        device = sizes[role]
        fingers = [name for name in measured.roles[role].devices]
        print(f"{role}: {len(fingers)} extracted fingers, {device.ng * device.series} in the sizing")
        assert len(fingers) == device.ng * device.series
        assert f"l={device.l:g}u" in cells


@pytest.mark.parametrize("name", list(PAIRS))
def test_model_term_against_measured_source(measured, predicted, name, request):
    if name in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[name]))
    terms, groups = PAIRS[name]
    ours = quadrature(predicted[term] for term in terms)
    theirs = quadrature(measured.groups[group].enc for group in groups)
    error = (ours - theirs) / theirs * 100
    print(f"{name}: model {ours:.2f} e-, measured {theirs:.2f} e-, error {error:+.1f} %")
    assert abs(error) <= LIMIT_PCT


def test_every_term_is_compared_or_named(predicted):
    print("list the model's terms that no comparison holds")
    compared = {term for terms, _ in PAIRS.values() for term in terms}
    series = {"output bias line", "output_filter string", "total"}
    assert set(predicted) - compared == series
