"""Threshold bench search tests

The threshold bench's control section chooses the trim code and bisects the charge. These tests
run that control section unchanged on a stub channel whose trip point and threshold are known:
OUT follows the charge on the detector capacitance with a fixed gain, and HIT is a fast
comparator whose trip point moves by a fixed step a code.
"""

import re
from pathlib import Path

import pytest

from ometra import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "threshold.sp"
Q_E = 1.602e-19
C_DET = 100e-15
STUB_GAIN = 10.0
# OUT per electron of the stub, in mV
MV_PER_E = STUB_GAIN * Q_E / C_DET * 1e3
# Bracket after the top run and nine halvings of 0 to 3000 e-
RESOLUTION_E = 3000 / 2 ** 9

STUB = """
* Stub cells: the column base holds every line on a resistor; the channel's OUT follows the charge
* drawn from IN, and HIT is a comparator whose trip point falls by one step a code
.subckt column_bias VDDA VSS IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK IREF_DISC IREF_TRIM VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM
R1 IREF_FOLD VSS 1k
R2 IREF_CAS VSS 1k
R3 IREF_OUT VSS 1k
R4 IREF_KRUM VSS 1k
R5 IREF_SINK VSS 1k
R6 IREF_DISC VSS 1k
R7 IREF_TRIM VSS 1k
R8 VBP_FOLD VSS 1k
R9 VBP_CAS VSS 1k
R10 VBN_OUT VSS 1k
R11 VBP_KRUM VSS 1k
R12 VBN_SINK VSS 1k
R13 VBP_DISC VSS 1k
R14 VBP_TRIM VSS 1k
.ends column_bias
.subckt channel VDDA VSS IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN TRIM3 TRIM2 TRIM1 TRIM0 HIT
Rin IN VSS 100G
Bout OUT VSS v = v(VREF) - {gain} * v(IN)
Btrip TRIP VSS v = {base} - {stepv} * (8 * v(TRIM3) + 4 * v(TRIM2) + 2 * v(TRIM1) + v(TRIM0)) / v(VDDA)
Rtrip TRIP VSS 1k
Bhit HIT VSS v = HITLAW
.ends channel
"""
COMPARATOR = "v(VDDA) / 2 * (1 + tanh((v(OUT) - v(VTH) + v(TRIP)) / 0.2m))"


def stub_deck(base_mv, step_mv, vstep_mv, hit=COMPARATOR):
    """The bench with the stub cells in place of the drawn ones."""
    text = DECK.read_text()
    text = re.sub(r"^\.param vstep=\S+", f".param vstep={vstep_mv}m", text, count=1, flags=re.M)
    stub = STUB.replace("HITLAW", hit)
    params = f".param vdd=1.2 gain={STUB_GAIN} base={base_mv}m stepv={step_mv}m\n"
    return text.replace("\n.control", "\n" + params + stub + "\n.control", 1)


def run_deck(tmp_path, text):
    """Figures, printed text and the transient list of one run of a threshold deck."""
    output = spice.run(text, tmp_path)
    runs = (tmp_path / "threshold_runs.txt").read_text().splitlines()[1:]
    return spice.figures(output), output, [line.split() for line in runs]


def run_stub(tmp_path, *args, **kwargs):
    return run_deck(tmp_path, stub_deck(*args, **kwargs))


def expected_threshold(base_mv, step_mv, vstep_mv, code):
    """Charge at which the stub's OUT rises from its baseline to VTH less the code's trip point."""
    trip_mv = base_mv - step_mv * code
    return (vstep_mv - trip_mv) / MV_PER_E


@pytest.mark.parametrize("base_mv, nearest", [(24.4, 8), (26.0, 9)])
def test_code_nearest_trip_in_both_orders(tmp_path, base_mv, nearest):
    print(f"trip points of codes 8 and 9 on either side of VREF, the nearer at code {nearest}")
    found, _, _ = run_stub(tmp_path, base_mv, 3.0, 16.6)

    # The servo finds every code's trip point, and the nearer of the two codes is chosen
    for code in range(16):
        assert found[f"trip_code_{code}"] == pytest.approx(base_mv - 3.0 * code, abs=0.01)
    assert found["code"] == nearest
    assert found["threshold_e"] == pytest.approx(expected_threshold(base_mv, 3.0, 16.6, nearest),
                                                 abs=RESOLUTION_E)


def test_untrimmed_search_at_middle_code(tmp_path):
    print("a sample that trims to code 3 is searched again at code 8 for the untrimmed figure")
    found, _, runs = run_stub(tmp_path, 9.1, 3.0, 16.6)
    assert found["code"] == 3
    assert found["threshold_untrimmed_e"] == pytest.approx(expected_threshold(9.1, 3.0, 16.6, 8),
                                                           abs=RESOLUTION_E)

    # Each search runs the top of the range and nine halvings
    assert [int(row[1]) for row in runs] == [3] * 10 + [8] * 10


@pytest.mark.parametrize("target_e", [2990.0, 10.0])
def test_threshold_just_inside_the_range(tmp_path, target_e):
    print(f"a threshold of {target_e} e-, just inside the search range")
    vstep_mv = target_e * MV_PER_E + 0.26
    found, _, runs = run_stub(tmp_path, 0.26 + 3.0 * 8, 3.0, vstep_mv)
    assert found["code"] == 8
    assert found["threshold_e"] == pytest.approx(target_e, abs=RESOLUTION_E)

    # The bracket closes to the resolution within ten transients
    assert len(runs) == 10


def test_threshold_just_past_the_top(tmp_path):
    print("a threshold of 3010 e- never fires inside the range and prints no threshold")
    vstep_mv = 3010 * MV_PER_E + 0.26
    found, output, runs = run_stub(tmp_path, 0.26 + 3.0 * 8, 3.0, vstep_mv)
    assert "threshold_e" not in found and "threshold_untrimmed_e" not in found
    assert "never fires" in output

    # The search stops after the run at the top of the range
    assert len(runs) == 1


def test_threshold_just_past_zero(tmp_path):
    print("a threshold of -10 e- fires before the charge and prints no threshold")
    vstep_mv = -10 * MV_PER_E + 0.26
    found, output, runs = run_stub(tmp_path, 0.26 + 3.0 * 8, 3.0, vstep_mv)
    assert "threshold_e" not in found
    assert "fires at zero charge" in output
    assert len(runs) == 1


def test_sample_that_always_fires(tmp_path):
    print("a trim range that cannot lift the trip point above the step: HIT high from the start")
    # Every code trips above the 16.6 mV step, so the nearest code still fires at zero charge
    found, output, _ = run_stub(tmp_path, 90.0, 1.0, 16.6)
    assert found["code"] == 15
    assert "threshold_e" not in found
    assert "fires at zero charge" in output


def test_sample_that_never_fires(tmp_path):
    print("every code trips 60 mV or more below VREF, so the threshold lies above the range")
    found, output, _ = run_stub(tmp_path, -60.0, 1.0, 16.6)
    assert found["code"] == 0
    assert "threshold_e" not in found
    assert "never fires" in output


def test_garbled_sweep_fails(tmp_path):
    print("a HIT stuck low: the servo finds no trip point at any code, so the run fails")
    with pytest.raises(spice.SpiceError):
        run_stub(tmp_path, 24.4, 3.0, 16.6, hit="0")


def test_stuck_codes_are_not_chosen(tmp_path):
    print("a HIT stuck low at codes 8 and above: the nearest code that balances is chosen")
    stuck = f"v(TRIM3) > 0.6 ? 0 : {COMPARATOR}"
    found, _, _ = run_stub(tmp_path, 24.4, 3.0, 16.6, hit=stuck)
    assert abs(found["trip_code_9"]) > 100
    assert found["code"] == 7


# The user guide's figure script reads the run logs

def figure_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_threshold", ROOT / "doc" / "figures" / "plot_threshold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GOOD_LOG = """baseline_offset_mv = -0.24
code = 8
static_threshold_mv = 15.5
threshold: the chosen code is the middle code, so the untrimmed search would repeat the trimmed one
threshold_e = 958.0
threshold_untrimmed_e = 958.0
"""


def test_figure_script_reads_a_log(tmp_path):
    print("a run log with both thresholds and one whose trimmed search fired at zero charge")
    plot = figure_script()
    (tmp_path / "good.log").write_text(GOOD_LOG)
    figures, _ = plot.read_log(tmp_path / "good.log")
    assert figures["code"] == 8 and figures["threshold_e"] == 958.0
    fired = "code = 3\nthreshold: search 0 fires at zero charge\nthreshold_untrimmed_e = 958.0\n"
    (tmp_path / "fired.log").write_text(fired)
    figures, _ = plot.read_log(tmp_path / "fired.log")
    assert "threshold_e" not in figures and figures["threshold_untrimmed_e"] == 958.0


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    (GOOD_LOG.replace("threshold_e = 958.0", "threshold_e = 9x8"), "cannot read"),
    (GOOD_LOG.replace("threshold_e = 958.0\n", ""), "neither threshold_e"),
    (GOOD_LOG.replace("code = 8\n", ""), "no code"),
])
def test_figure_script_refuses_a_bad_log(tmp_path, text, says):
    print(f"a run log that is {says}")
    plot = figure_script()
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(plot.ThresholdLogError, match=says):
        plot.read_log(tmp_path / "run.log")


def test_figure_spread_by_hand():
    print("mean and spread of 900, 1000 and 1100 e-: 1000 e- and 100 e- with n - 1")
    plot = figure_script()
    assert plot.summary([900.0, 1100.0, 1000.0]) == pytest.approx((1000.0, 100.0))
    with pytest.raises(plot.ThresholdLogError):
        plot.summary([1000.0])
