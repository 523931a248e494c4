"""Threshold bench search probes"""

import pytest

from tests.test_threshold import (COMPARATOR, MV_PER_E, RESOLUTION_E, expected_threshold, run_deck, run_stub,
                                  stub_deck)


def inside_channel(text, cards):
    return text.replace(".ends channel", cards + "\n.ends channel", 1)


def notes(output):
    return [line[len("threshold: "):] for line in output.splitlines() if line.startswith("threshold: ")]


def test_tie_goes_to_the_lower_code(tmp_path):
    print("codes 8 and 9 trip 1.5 mV either side of VREF, so the lower code must be chosen")
    found, _, _ = run_stub(tmp_path, 25.5, 3.0, 16.6)
    print(f"trip points {found['trip_code_8']} and {found['trip_code_9']} mV, code {found['code']:.0f}")

    # Check the tie, then the choice
    assert abs(found["trip_code_8"]) == pytest.approx(abs(found["trip_code_9"]), abs=1e-3)
    assert found["code"] == 8


def test_untrimmed_search_after_the_trimmed_one_fires_at_zero(tmp_path):
    print("code 7 trips 18 mV above VREF and fires at zero charge, code 8 trips 19 mV below it")
    found, output, runs = run_stub(tmp_path, 277.0, 37.0, 16.6)
    print(f"code {found['code']:.0f}, notes {notes(output)}, untrimmed {found.get('threshold_untrimmed_e')} e-")
    assert found["code"] == 7
    assert "threshold_e" not in found
    assert "search 0 fires at zero charge" in notes(output)

    # Expect the break to leave the bisection only, so the middle code still runs its ten transients
    assert found["threshold_untrimmed_e"] == pytest.approx(expected_threshold(277.0, 37.0, 16.6, 8),
                                                           abs=RESOLUTION_E)
    assert [int(row[1]) for row in runs] == [7] + [8] * 10


def test_untrimmed_fires_at_zero_leaves_no_figure(tmp_path):
    print("a sample that trims to code 14 and fires at zero charge at code 8")
    found, output, runs = run_stub(tmp_path, 42.0, 3.0, 16.6)
    print(f"code {found['code']:.0f}, trimmed {found.get('threshold_e')} e-, notes {notes(output)}")
    assert found["code"] == 14
    assert found["threshold_e"] == pytest.approx(expected_threshold(42.0, 3.0, 16.6, 14), abs=RESOLUTION_E)

    # Check that the trimmed figure does not carry over into the untrimmed one
    assert "threshold_untrimmed_e" not in found
    assert "search 1 fires at zero charge" in notes(output)
    assert [int(row[1]) for row in runs] == [14] * 10 + [8]


def test_fixed_code_given_after_the_deck(tmp_path):
    print("fixed_code=3 as the last .param, as signoff sim --at places it, on a sample that chooses code 8")
    text = stub_deck(24.4, 3.0, 16.6).replace("\n.control", "\n.param fixed_code=3\n.control", 1)
    found, output, runs = run_deck(tmp_path, text)
    print(f"code {found['code']:.0f}, threshold {found.get('threshold_e')} e-, untrimmed "
          f"{found.get('threshold_untrimmed_e')} e-")
    assert found["code"] == 3
    assert "searching at the fixed code, not the chosen one" in notes(output)
    assert found["threshold_e"] == pytest.approx(expected_threshold(24.4, 3.0, 16.6, 3), abs=RESOLUTION_E)
    assert found["threshold_untrimmed_e"] == pytest.approx(expected_threshold(24.4, 3.0, 16.6, 8),
                                                           abs=RESOLUTION_E)
    assert [int(row[1]) for row in runs] == [3] * 10 + [8] * 10


# A servo trip point can reach 600 mV either side of VREF before HIT meets a rail, so a code that
# trips at 101 mV has balanced as well as one at 99 mV.
@pytest.mark.parametrize("base_mv", [
    114.0,
    116.0,
])
def test_trip_points_near_the_bound(tmp_path, base_mv):
    print(f"every code balances, from {base_mv:.0f} mV down to {base_mv - 15:.0f} mV above VREF")
    found, output, runs = run_stub(tmp_path, base_mv, 1.0, 16.6)
    print(f"code {found['code']:.0f}, notes {notes(output)}")
    assert found["code"] == 15
    assert "threshold_e" not in found
    assert "search 0 fires at zero charge" in notes(output)


def test_late_rise_near_threshold(tmp_path):
    print("HIT follows the comparator through a 200 ns lag: 220 ns late at 1.5 times the threshold, "
          "later still nearer to it")
    lag = "Bdrive DRIVE VSS v = v(OUT) - v(VTH) + v(TRIP)\nRlag DRIVE LAG 1k\nClag LAG VSS 200p"
    hit = "v(VDDA) / 2 * (1 + tanh(v(LAG) / 0.2m))"
    found, output, _ = run_deck(tmp_path, inside_channel(stub_deck(24.4, 3.0, 16.6, hit=hit), lag))

    # Compare with the charge that fires at last, from the static threshold that the bench printed
    eventual = found["static_threshold_mv"] / MV_PER_E
    print(f"threshold {found.get('threshold_e')} e-, fires at last from {eventual:.1f} e-, notes {notes(output)}")
    assert found["code"] == 8
    late = any("window" in note or "late" in note for note in notes(output))
    assert late or found["threshold_e"] == pytest.approx(eventual, abs=RESOLUTION_E)


def test_fire_without_charge_after_the_charge_time(tmp_path):
    print("the comparator's input steps up by 30 mV at 60 ns whatever the charge")
    hit = COMPARATOR.replace("v(TRIP))", "v(TRIP) + v(DRIFT))")
    step = "Vdrift DRIFT VSS pulse(0 30m 60n 1n 1n 1 2)"
    found, output, runs = run_deck(tmp_path, inside_channel(stub_deck(24.4, 3.0, 16.6, hit=hit), step))
    print(f"code {found['code']:.0f}, threshold {found.get('threshold_e')} e-, notes {notes(output)}, "
          f"every run fired: {all(row[3] == '1' for row in runs)}")
    assert found["code"] == 8
    assert "threshold_e" not in found
    assert any("fires" in note for note in notes(output))
