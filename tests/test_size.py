"""Sizing model and sizing tool"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ometra import design, enc, gmid, model, size, spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
KIT_LIBS = ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"


def need_tables():
    if not (TABLES / "tt_nmos.npz").is_file():
        pytest.fail("no gm/ID tables in build/gmid: run python3 -m ometra.cli gmid before pytest")


def committed():
    return design.load(ROOT / "design" / "channel.toml")


def channel(corner="tt", data=None, **options):
    need_tables()
    return model.Channel(data or committed(), corner, TABLES, **options)


def schematic_channel(corner="tt"):
    """The model as the schematic stands: no wiring, the tail node's own devices, and no coupling from OUT to the
    tail node. The three factors are fitted to the extracted channel, whose tail node carries about 11 fF of
    wiring; the model counts the pair's gate capacitance at its gates."""
    return channel(corner, data=dict(committed(), wiring={}), tail_factor=1.0, wiring_factor=1.0, coupling_factor=0.0)


def schematic_bench(title, cell="channel"):
    """Title, models, netlists and sources of a bench on the schematic channel at tt, or on its CSA alone,
    which draws only what the sizing model counts from VDDA."""
    build = ROOT / "build" / "netlist"
    if not (build / "channel.spice").is_file():
        pytest.fail("no netlists in build/netlist: run make build before pytest")
    references = committed()["reference"]
    return [
        f"* {title}",
        KIT_LIBS,
        f".include {build / 'column_bias.spice'}",
        f".include {build / 'channel.spice'}",
        ".temp 27",
        "Vdda VDDA 0 1.2", "Vcol VCOL 0 1.2", "Vref VREF 0 0.30",
        f"Ifold VCOL IREF_FOLD {references['fold']}n", f"Icas VCOL IREF_CAS {references['cascode']}n",
        f"Iout IREF_OUT 0 {references['output']}n", f"Ikrum VCOL IREF_KRUM {references['krummenacher']}n",
        f"Isink IREF_SINK 0 {references['sink']}n",
        f"Idisc VCOL IREF_DISC {references['discriminator']}n", f"Itrim VCOL IREF_TRIM {references['trim']}n",
        "Xbias VCOL 0 IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK IREF_DISC IREF_TRIM VBP_FOLD VBP_CAS VBN_OUT "
        "VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM column_bias",
        "Xdut VDDA 0 IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN "
        "TRIM3 TRIM2 TRIM1 TRIM0 HIT channel" if cell == "channel" else
        "Xdut VDDA 0 IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK csa",
        # Hold the discriminator at its operating threshold, the injection off and the trim code at 8
        "Vth VTH VREF 16.6m", "Vcal VCAL 0 0", "Vinj INJ_EN 0 0",
        "Vtrim3 TRIM3 0 1.2", "Vtrim2 TRIM2 0 0", "Vtrim1 TRIM1 0 0", "Vtrim0 TRIM0 0 0",
        "Cdet IN 0 100f",
    ]


def run_size(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "ometra.cli", "size", "--tables", str(TABLES),
                           "--out", str(tmp_path / "channel.toml"), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# Committed sizing

def test_fresh_sizing_equals_committed():
    need_tables()
    print("size the channel again into build/size and compare with design/channel.toml")
    out = ROOT / "build" / "size"
    out.mkdir(parents=True, exist_ok=True)
    (out / "channel.toml").unlink(missing_ok=True)
    done = run_size(out, "--cd", "100f", "--tp", "50n", "--current", "5u")
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr
    fresh = (out / "channel.toml").read_text()
    kept = (ROOT / "design" / "channel.toml").read_text()
    assert fresh.splitlines()[0].startswith("# Written by ometra size")
    assert fresh == kept, "design/channel.toml is stale: run make size and commit it"

    # Check that every size left to the template is named with its reason
    hand = [line for line in done.stdout.splitlines() if line.startswith("size: set by hand: ")]
    for name in ("filters", "Krummenacher pair and tail devices", "fixed sink unit", "fold-source unit"):
        assert any(name in line for line in hand), f"ometra size does not name {name} as set by hand"

    # Check that the search printed the margin of every bound
    margins = [line for line in done.stdout.splitlines() if ", margin " in line]
    assert len(margins) == 6, margins


def bench_parameters(text):
    """The .param assignments of a deck, the last one of each name winning."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[7:]):
                found[name.lower()] = value
    return found


def test_benches_feed_the_committed_references():
    print("compare the reference currents and the detector of every bench with the sizing file")
    data = committed()
    references = data["reference"]
    sources = {"fold": "Ifold", "cascode": "Icas", "output": "Iout", "krummenacher": "Ikrum", "sink": "Isink",
               "discriminator": "Idisc", "trim": "Itrim"}
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        parameters = bench_parameters(text)
        lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
        for name, source in sources.items():
            if source not in lines:
                continue
            value = lines[source][3]
            named = re.fullmatch(r"\{(\w+)\}", value)
            assert named, f"{deck.name}: {source} is {value}, not a parameter that --at can set"
            value = parameters.get(named.group(1), "")
            assert value.endswith("n"), f"{deck.name}: {source} is not given in nA"
            print(f"{deck.name}: {source} {value} against {references[name]} nA")
            assert float(value[:-1]) == pytest.approx(references[name]), f"{deck.name}: {source}"
        if "Cdet" in lines:
            assert lines["Cdet"][3] == "{cdet}", f"{deck.name}: Cdet is not the parameter cdet"
            value = parameters["cdet"]
            assert value.endswith("f") and float(value[:-1]) == pytest.approx(
                data["operating"]["detector_capacitance"]), f"{deck.name}: cdet {value}"


# Bias against an operating-point simulation

def test_bias_against_operating_point(tmp_path):
    ours = channel("tt")
    print("compare the model's branch currents with an operating point of the schematic at tt")
    deck = "\n".join([
        *schematic_bench("operating point of the CSA", cell="csa"),
        ".control", "op",
        "let supply = -i(vdda)",
        "echo \"supply = $&supply\"",
        "let fold = @n.xdut.xfold.nsg13_lv_pmos[ids]",
        "echo \"fold = $&fold\"",
        "let input = @n.xdut.xinput.nsg13_lv_nmos[ids]",
        "echo \"input = $&input\"",
        "let tail = @n.xdut.xkrummenacher_tail.nsg13_lv_pmos[ids]",
        "echo \"tail = $&tail\"",
        ".endc", ".end"])
    found = spice.figures(spice.run(deck, tmp_path))
    pairs = {"supply": ours.supply_current(), "fold": ours.op["fold"].current, "input": ours.op["input"].current,
             "tail": ours.tail}
    for name, value in pairs.items():
        print(f"{name}: model {value * 1e9:.1f} nA, operating point {abs(found[name]) * 1e9:.1f} nA")
    for name in ("supply", "fold", "input"):
        assert pairs[name] == pytest.approx(abs(found[name]), rel=0.03)
    assert pairs["tail"] == pytest.approx(abs(found["tail"]), rel=0.15)


def test_shaping_against_schematic_transient(tmp_path):
    ours = schematic_channel("tt")
    peak, peak_time = ours.pulses([200])
    print(f"model: gain {peak[0] / 200 * 1e6:.2f} uV/e-, peak {peak_time[0] * 1e9:.1f} ns after the charge")

    # Run the schematic with the same 200 e- pulse
    deck = "\n".join([
        *schematic_bench("200 e- pulse through the schematic"),
        f"Isig IN 0 dc 0 pulse(0 {200 * model.Q_E / 1e-9} 20n 0.1n 0.1n 0.9n)",
        ".control", "tran 0.1n 400n",
        "meas tran base AVG v(out) from=5n to=19n",
        "meas tran top MAX v(out) from=20n to=400n",
        "meas tran when MAX_AT v(out) from=20n to=400n",
        "let gain = (top - base) / 200",
        "let delay = when - 20n",
        "echo \"gain = $&gain\"",
        "echo \"delay = $&delay\"",
        ".endc", ".end"])
    found = spice.figures(spice.run(deck, tmp_path))
    print(f"schematic: gain {found['gain'] * 1e6:.2f} uV/e-, peak {found['delay'] * 1e9:.1f} ns after the charge")

    # Hold the gain within 5 % and the small-charge peaking time within 20 %
    assert peak[0] / 200 == pytest.approx(found["gain"], rel=0.05)
    assert peak_time[0] == pytest.approx(found["delay"], rel=0.2)


# Pulse integration against a second calculation

def test_small_pulse_matches_eigen_solution():
    ours = channel("tt")
    peak, peak_time = ours.pulses([10])
    top, when = ours.network.linear_pulse(10, model.PULSE_LENGTH, 200e-9, points=20001)
    print(f"10 e-: integrated {peak[0] * 1e6:.3f} uV at {peak_time[0] * 1e9:.2f} ns, eigen solution of the "
          f"linearised network {top * 1e6:.3f} uV at {when * 1e9:.2f} ns")

    # Hold the fixed-step integration of the nonlinear network to the linear solution, where 10 e- is linear
    assert peak[0] == pytest.approx(top, rel=0.005)
    assert peak_time[0] == pytest.approx(when, abs=0.3e-9)


def test_small_pulse_gain_against_feedback_capacitor():
    ours = channel("tt")
    peak, _ = ours.pulses([10])
    ideal = model.Q_E / ours.feedback_capacitance()
    print(f"10 e-: {peak[0] / 10 * 1e6:.2f} uV/e- against Q/Cf {ideal * 1e6:.2f} uV/e-")

    # The discharge and the open-loop gain take a few percent, never half or more
    assert 0.8 * ideal < peak[0] / 10 < ideal


def test_large_pulse_stays_within_the_tail():
    ours = channel("tt")
    cf = ours.feedback_capacitance()
    peak, peak_time = ours.pulses([10, 40000])
    linear = peak[0] / 10 * 40000
    apart = (peak[1] - linear) * cf
    bound = ours.tail * peak_time[1]
    print(f"40000 e-: {peak[1] * 1e3:.1f} mV against {linear * 1e3:.1f} mV scaled from 10 e-, "
          f"{apart / model.Q_E:+.0f} e- apart; the whole tail over the peaking time is {bound / model.Q_E:.0f} e-")

    # The pair's discharge departs from its small-signal law by no more than its whole tail carries until the
    # peak, and the output stays below the charge over the feedback capacitor
    assert abs(apart) <= bound
    assert peak[1] < 40000 * model.Q_E / cf


def test_peak_loss_orders_by_charge():
    figures = channel("tt").figures()
    print(f"peak loss {figures['peak_loss_threshold_pct']:.2f} % at 1000 e-, {figures['peak_loss_10000_pct']:.2f} % at "
          "10000 e-")
    assert figures["peak_loss_10000_pct"] < figures["peak_loss_threshold_pct"]


# Compensation loop

def test_leakage_just_past_the_loop_range():
    ours = channel("ss")
    reach = ours.loop_range()
    inside = abs(ours.baseline_shift(15e-9)) * 1e3
    outside = abs(ours.baseline_shift(1.05 * reach)) * 1e3
    print(f"loop range {reach * 1e9:.1f} nA at ss: shift {inside:.2f} mV at 15 nA, {outside:.1f} mV at 105 % "
          "of the range")
    assert reach > 15e-9
    assert inside < size.BASELINE_LIMIT < outside


def test_sizing_refuses_leakage_past_the_range(tmp_path):
    need_tables()
    reach = channel("ss").loop_range()
    done = run_size(tmp_path, "--leakage", f"{reach * 1.05 * 1e9:.2f}n")
    print(done.stderr)
    assert done.returncode == 1
    assert "baseline shift" in done.stderr
    assert "best reachable" in done.stderr


# Mirror fault

def test_mirror_fault_raises_enc_and_peaking():
    need_tables()
    data = committed()
    predicted = data["predicted"]
    for corner in ("tt", "ss"):
        clean = predicted[corner]
        faulted = predicted[f"mirror_quarter_{corner}"]
        print(f"{corner}: ENC {clean['enc_e']} to {faulted['enc_e']} e-, peaking {clean['peaking_time_ns']} to "
              f"{faulted['peaking_time_ns']} ns")
        assert faulted["enc_e"] > clean["enc_e"]
        assert faulted["peaking_time_ns"] > clean["peaking_time_ns"]


# Bad specifications

@pytest.mark.parametrize("arguments, figure", [
    (["--current", "0.5u"], "analog current"),
    (["--tp", "1n"], "peaking time"),
])
def test_unreachable_specification(tmp_path, arguments, figure):
    need_tables()
    done = run_size(tmp_path, *arguments)
    print(done.stderr)
    assert done.returncode == 1
    assert figure in done.stderr and "best reachable" in done.stderr
    assert not (tmp_path / "channel.toml").exists()


@pytest.mark.parametrize("arguments, words", [
    (["--cd", "abc"], "--cd"),
    (["--tp", "-5n"], "--tp"),
    (["--current", "5x"], "--current"),
    (["--current", "nan"], "--current"),
    (["--cd", ""], "--cd"),
])
def test_garbled_arguments(tmp_path, arguments, words):
    done = run_size(tmp_path, *arguments)
    print(done.stderr)
    assert done.returncode == 2
    assert words in done.stderr


def test_missing_tables(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ometra.cli", "size", "--tables", str(tmp_path / "none"),
                           "--out", str(tmp_path / "channel.toml")], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 2
    assert "none" in done.stderr


def test_specification_outside_the_tables(tmp_path):
    need_tables()
    data = committed()
    data["csa"]["input"]["l"] = 0.1
    with pytest.raises(gmid.TableError):
        model.Channel(data, "tt", TABLES)


def test_no_headroom_is_refused():
    need_tables()
    data = committed()
    data["operating"]["vref"] = 0.85
    with pytest.raises(model.ModelError, match="cascode has"):
        model.Channel(data, "tt", TABLES)


def test_unknown_corner():
    need_tables()
    with pytest.raises(model.ModelError):
        model.Channel(committed(), "nokit", TABLES)


# Quantities

@pytest.mark.parametrize("text, unit, value", [
    ("100f", "F", 100e-15), ("50n", "s", 50e-9), ("5u", "A", 5e-6), ("5uA", "A", 5e-6), ("1000", "", 1000.0),
    ("2.5e-6", "A", 2.5e-6),
])
def test_quantity(text, unit, value):
    assert size.quantity(text, unit, "x") == pytest.approx(value)


def test_enc_terms_add_in_quadrature():
    terms = channel("tt").enc_terms()
    total = math.sqrt(sum(value ** 2 for name, value in terms.items() if name != "total"))
    print(f"total {terms['total']:.1f} e- from {len(terms) - 1} sources")
    assert terms["total"] == pytest.approx(total)
    assert np.all(np.isfinite(list(terms.values())))


# Listed misses: the model's pulse and loop estimates against the schematic

@pytest.mark.xfail(reason="listed miss: the model without the fitted factors gains 3.87 % from 1000 to 10000 e- "
                          "and the schematic 1.53 % at tt", strict=True)
def test_gain_growth_against_schematic(tmp_path):
    ours = schematic_channel("tt")
    peak, _ = ours.pulses([1000, 10000])
    predicted = (peak[1] / 10000) / (peak[0] / 1000) - 1

    # Run both charges through the schematic
    deck = "\n".join([
        *schematic_bench("1000 and 10000 e- through the schematic"),
        ".param electrons=1000",
        f"Isig IN 0 dc 0 pulse(0 {{electrons*{model.Q_E}/1n}} 20n 0.1n 0.1n 0.9n)",
        ".control",
        "foreach charge 1000 10000",
        "alterparam electrons = $charge", "reset", "tran 0.1n 300n",
        "meas tran base AVG v(out) from=5n to=19n",
        "meas tran top MAX v(out) from=20n to=300n",
        "let gain = (top - base) / $charge",
        "echo \"gain_$charge = $&gain\"",
        "end",
        ".endc", ".end"])
    found = spice.figures(spice.run(deck, tmp_path))
    measured = found["gain_10000"] / found["gain_1000"] - 1
    print(f"gain growth from 1000 to 10000 e-: model {predicted * 100:.2f} %, schematic {measured * 100:.2f} %")
    assert predicted == pytest.approx(measured, rel=1.0, abs=0.005)


@pytest.mark.xfail(reason="listed miss: the model gives 2.56 mV at 10 nA and the schematic 1.32 mV at tt; the "
                          "tables give the loop mirror's upper device 0.65 nS where ngspice gives 0.2 to 0.3 nS",
                   strict=True)
def test_baseline_shift_against_schematic(tmp_path):
    ours = schematic_channel("tt")
    predicted = abs(ours.baseline_shift(10e-9))
    deck = "\n".join([
        *schematic_bench("baseline with 10 nA of leakage on the schematic"),
        "Ileak IN 0 dc 0",
        ".control", "dc Ileak 0 10n 10n",
        "let shift = abs(v(out)[1] - v(out)[0])",
        "echo \"shift = $&shift\"",
        ".endc", ".end"])
    found = spice.figures(spice.run(deck, tmp_path))
    print(f"baseline shift at 10 nA and tt: model {predicted * 1e3:.2f} mV, schematic {found['shift'] * 1e3:.2f} mV")
    assert predicted == pytest.approx(found["shift"], rel=0.5)
