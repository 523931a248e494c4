"""Sizing search: loop references, fold filter, ties and bounds"""

import copy
from pathlib import Path

import pytest

from ometra import design, model, size

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
SPEC = size.Specification(cd=100e-15, tp=50e-9, current=5e-6)

# The committed design's choice, as the search writes it
COMMITTED = {"input_w": 6.0, "input_l": 0.2, "input_ng": 6, "output": 200.0, "fold": 650.0, "krummenacher": 10.0,
             "sink": 15.0, "fold_series": 3, "fold_cap_l": 90.0}


def need_tables():
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run make gmid before pytest")


@pytest.fixture(scope="module")
def committed_rows():
    need_tables()
    print("check the committed choice against every bound")
    _, rows = size.check(size.sizing(COMMITTED, SPEC), SPEC, TABLES)
    return rows


# Margins

@pytest.mark.parametrize("value, sense, limit, missed", [
    (50.01, "at most", 50.0, True), (49.99, "at most", 50.0, False),
    (0.1999, "at least", 0.2, True), (0.2001, "at least", 0.2, False),
])
def test_margin_just_past_each_sense(value, sense, limit, missed):
    share = size.margin(("figure", value, sense, limit, "unit"))
    print(f"{value} {sense} {limit}: margin {share * 100:+.3f} %")
    assert (share < 0) == missed


def test_every_bound_is_checked_with_its_margin(committed_rows):
    names = [row[0] for row in committed_rows]
    print("bounds: " + "; ".join(names))
    assert len(names) == 6
    for name, value, sense, limit, unit, share in committed_rows:
        print(f"{name}: {value:.4g} {unit}, {sense} {limit:g}, margin {share * 100:.1f} %")
        assert share == pytest.approx(size.margin((name, value, sense, limit, unit)))
        assert share > 0, name


@pytest.mark.parametrize("past", [True, False])
def test_each_bound_just_past_its_limit(committed_rows, monkeypatch, past):
    print("move every limit of the search just past (or just inside) the committed design's figure")
    figures = {row[0]: row[1] for row in committed_rows}
    step = 1e-3 if past else -1e-3

    # Set each limit a thousandth past the figure, on the side that makes it a miss
    spec = size.Specification(cd=SPEC.cd, tp=figures["peaking time, greatest over the corners"] * (1 - step) * 1e-9,
                              current=SPEC.current)
    monkeypatch.setattr(size, "LINEARITY_LIMIT", figures["linearity error, greatest over the corners"] * (1 - step))
    monkeypatch.setattr(size, "FOLD_POLE_LEAST", figures["fold pole over the closed-loop bandwidth"] * (1 + step))
    monkeypatch.setattr(size, "BASELINE_LIMIT", figures["baseline shift at ss and 85 C"] * (1 - step))
    monkeypatch.setattr(size, "LOOP_MARGIN_LEAST", figures["loop standing current over half the tail"] * (1 + step))
    monkeypatch.setattr(size, "FILTER_CORNER_LIMIT", figures["fold filter corner, highest over the corners"]
                        * (1 - step))
    _, rows = size.check(size.sizing(COMMITTED, spec), spec, TABLES)
    for name, value, sense, limit, unit, share in rows:
        print(f"  {name}: {value:.5g} {sense} {limit:.5g}: margin {share * 100:+.3f} %")
        assert (share < 0) == past, name


# Choices

def test_tie_picks_the_most_peaking_margin_in_both_orders(monkeypatch):
    monkeypatch.setattr(size, "ENC_TIE", 0.01)
    best, faster, outside = (138.0, 0.03, "best"), (139.0, 0.07, "faster"), (140.0, 0.20, "outside")
    for order in ([best, faster, outside], [outside, faster, best]):
        found = size.pick_tied(order)
        print(f"{[item[2] for item in order]}: picks {found[2]}")
        assert found[2] == "faster"


def test_tie_on_equal_margins_picks_the_lower_enc():
    first, second = (138.5, 0.05, "lower"), (139.0, 0.05, "higher")
    for order in ([first, second], [second, first]):
        assert size.pick_tied(order)[2] == "lower"


def test_tie_just_past_the_window(monkeypatch):
    monkeypatch.setattr(size, "ENC_TIE", 0.01)
    best = (100.0, 0.01, "best")
    assert size.pick_tied([best, (101.0, 0.5, "inside")])[2] == "inside"
    assert size.pick_tied([best, (101.01, 0.5, "outside")])[2] == "best"


def test_filter_is_the_smallest_that_holds_in_both_orders(monkeypatch):
    need_tables()
    found = []
    for lengths, series in (((60.0, 90.0, 120.0), (1, 2, 3)), ((120.0, 90.0, 60.0), (3, 2, 1))):
        monkeypatch.setattr(size, "FOLD_FILTER_LENGTHS", lengths)
        monkeypatch.setattr(size, "FOLD_FILTER_SERIES", series)
        found.append(size.choose_filter(COMMITTED, SPEC, TABLES))
        print(f"lengths {lengths}, strings {series}: {found[-1]}")
    assert found[0] == found[1]
    assert found[0][:2] == (3, 90.0)


def test_filter_out_of_reach(monkeypatch):
    need_tables()
    monkeypatch.setattr(size, "FILTER_CORNER_LIMIT", 1.0)
    with pytest.raises(size.Unreachable, match="fold filter corner"):
        size.choose_filter(COMMITTED, SPEC, TABLES)


def test_loop_margin_orders_the_references():
    need_tables()
    print("a larger sink for one tail raises the loop's standing current")
    margins = []
    for sink in (15.0, 30.0):
        margins.append(size.loop_margin(size.sizing(dict(COMMITTED, sink=sink), SPEC), TABLES))
    print(f"sink 15 nA: {margins[0]:.3f}, sink 30 nA: {margins[1]:.3f}")
    assert margins[0] < margins[1]


# Garbled sizing values

@pytest.mark.parametrize("value", ["ten", -10.0, 0.0, True])
def test_garbled_reference_fails(value):
    need_tables()
    data = copy.deepcopy(design.load(ROOT / "design" / "channel.toml"))
    data["reference"]["krummenacher"] = value
    with pytest.raises(model.ModelError, match="krummenacher"):
        model.Bias(data, "tt", TABLES)


# The loop references against their measurements

FAST_HOT = ROOT / "tests" / "cases" / "model_run" / "fast_hot_loop.txt"
BASELINE_ROW_MV = 20.0


def fast_hot_table(path):
    """Baseline at the fast-and-hot crossing by (Krummenacher, sink) reference, from the recorded runs."""
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or line.startswith("krummenacher_na") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path.name}: {line!r} does not hold three fields")
        krummenacher, sink, baseline = (float(field) for field in fields)
        found[(krummenacher, sink)] = baseline
    return found


def test_every_loop_reference_was_measured_inside_the_row():
    table = fast_hot_table(FAST_HOT)
    for pair in size.LOOP_REFERENCES:
        print(f"Krummenacher {pair[0]:g} nA, sink {pair[1]:g} nA: {table.get(pair)} mV at the fast-and-hot crossing")
        assert pair in table, f"{pair} was not measured"
        assert abs(table[pair]) <= BASELINE_ROW_MV

    # The pairs that lost the baseline stay out of the search
    lost = [pair for pair, baseline in table.items() if abs(baseline) > BASELINE_ROW_MV]
    print(f"lost the baseline: {lost}")
    assert lost and not set(lost) & set(size.LOOP_REFERENCES)


def test_fast_hot_table_refuses_a_garbled_line(tmp_path):
    lines = FAST_HOT.read_text().splitlines()
    lines[-1] = lines[-1] + " 7"
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        fast_hot_table(tmp_path / "garbled.txt")
    lines[-1] = "40 60 -2.5x"
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        fast_hot_table(tmp_path / "garbled.txt")


# The screen before the bounds

def committed_item():
    return (0.0, COMMITTED["input_l"], COMMITTED["input_w"], COMMITTED["output"], COMMITTED["krummenacher"],
            COMMITTED["sink"], COMMITTED)


@pytest.mark.parametrize("past", [True, False])
def test_screen_just_past_the_peaking_time(past):
    need_tables()
    found = size.small_peaking(size.sizing(COMMITTED, SPEC), TABLES)
    tp = found / (1 + size.PEAKING_SCREEN) * (1 - 1e-3 if past else 1 + 1e-3)
    spec = size.Specification(cd=SPEC.cd, tp=tp, current=SPEC.current)
    print(f"small-signal peaking {found * 1e9:.3f} ns, --tp {tp * 1e9:.3f} ns")
    if past:
        with pytest.raises(size.Unreachable, match="peaking time"):
            size.screen([committed_item()], spec, TABLES, print)
    else:
        assert size.screen([committed_item()], spec, TABLES, print) == [committed_item()]


def test_screen_just_past_the_fold_pole(monkeypatch):
    need_tables()
    pole = size.fold_pole(size.sizing(COMMITTED, SPEC), TABLES)
    monkeypatch.setattr(size, "FOLD_POLE_LEAST", pole * (1 + 1e-3))
    with pytest.raises(size.Unreachable, match="fold pole"):
        size.screen([committed_item()], SPEC, TABLES, print)
    monkeypatch.setattr(size, "FOLD_POLE_LEAST", pole * (1 - 1e-3))
    assert len(size.screen([committed_item()], SPEC, TABLES, print)) == 1
