"""Tests of the noise breakdown by schematic role"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ometra import noise_sources, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KT = 1.380649e-23 * 300.15

# The hand-written case: a cell top that places the subcell amp, and a cell ref
SMALL_INSTANCES = {"xdut": "top", "xref": "ref"}
SMALL_GROUPS = {
    "input": ("top.input",),
    "load and bias": ("top.load", "ref.diode"),
    "cascode": ("top.cascode",),
    "capacitor": ("top.cf",),
}
GAIN = 20e-6


def small_roles(schematic=None):
    text = schematic if schematic is not None else (CASES / "noise_small_schematic.spice").read_text()
    return noise_sources.schematic_roles({"top": text, "ref": text})


def small_case(tmp_path, cells=None, sources=None):
    """Write the hand-written pair into tmp_path, edited by the given functions of their text."""
    cells_text = (CASES / "noise_small_cells.spice").read_text()
    sources_text = (CASES / "noise_small_sources.txt").read_text()
    (tmp_path / "cells.spice").write_text(cells(cells_text) if cells else cells_text)
    (tmp_path / "noise_sources.txt").write_text(sources(sources_text) if sources else sources_text)
    return tmp_path


def small_breakdown(folder, roles=None):
    return noise_sources.run_breakdown(folder, GAIN, roles=roles or small_roles(), instances=SMALL_INSTANCES,
                                       groups=SMALL_GROUPS)


def set_total(text, factor):
    """The summary with onoise_total scaled so that its power is factor times the devices'."""
    lines = []
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name == "onoise_total":
            line = f"{name} = {float(value) * math.sqrt(factor):.10e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def add_device(text, name, value):
    """The summary with one more device, and onoise_total grown to hold it."""
    text = set_total(text, 1.0)
    total = next(float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith("onoise_total ="))
    text = text.replace(f"onoise_total = {total:.10e}", f"onoise_total = {math.hypot(total, value):.10e}")
    return text + f"onoise_total_{name} = {value:.10e}\nonoise_total_{name}_idid = {value:.10e}\n"


def test_small_case_by_hand(tmp_path):
    print("split the hand-written summary of seven devices into five roles and four groups")
    result = small_breakdown(small_case(tmp_path))
    total = math.sqrt(66e-8 + 1e-12)
    assert result.total == pytest.approx(total, rel=1e-9)
    assert result.enc == pytest.approx(total / GAIN, rel=1e-9)

    # Two fingers of the input, two series units of the load, one diode in the other cell
    expected = {"top.input": (5e-4, 2), "top.load": (2e-4, 2), "top.cascode": (1e-4, 1), "top.cf": (1e-6, 1),
                "ref.diode": (6e-4, 1)}
    assert set(result.roles) == set(expected)
    for role, (rms, count) in expected.items():
        part = result.roles[role]
        print(f"{role}: {part.rms * 1e6:.4g} uV, {part.enc:.4g} e-, {part.share * 100:.4g} %, {part.devices}")
        assert part.rms == pytest.approx(rms, rel=1e-9)
        assert part.enc == pytest.approx(rms / GAIN, rel=1e-9)
        assert part.share == pytest.approx(rms ** 2 / total ** 2, rel=1e-9)
        assert len(part.devices) == count

    # The input's terms: flicker stands twice on one finger and adds in quadrature
    terms = result.roles["top.input"].terms
    assert terms["flicker"] == pytest.approx(math.hypot(1.2e-4, 0.6e-4), rel=1e-9)
    assert terms["idid"] == pytest.approx(math.hypot(2.4e-4, 4e-4), rel=1e-9)
    assert terms["igig"] == pytest.approx(1.2e-4, rel=1e-9)
    assert result.roles["top.cf"].terms == pytest.approx({"thermal": 1e-6, "1overf": 0.0})

    # Groups add their roles in quadrature
    assert result.groups["load and bias"].rms == pytest.approx(math.hypot(2e-4, 6e-4), rel=1e-9)
    assert sum(part.share for part in result.groups.values()) == pytest.approx(1, rel=1e-9)
    table = noise_sources.format_table(result)
    print(table)
    assert "ref.diode" in table and "load and bias" in table


def test_drain_and_source_swapped(tmp_path):
    print("swap drain and source of every extracted transistor; each must keep its role")

    def swap(text):
        lines = []
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("X") and "sg13_lv" in line:
                fields[1], fields[3] = fields[3], fields[1]
            lines.append(" ".join(fields))
        return "\n".join(lines) + "\n"

    folder = small_case(tmp_path, cells=swap)
    assert "X0 VSS IN xamp_mid VSS" in (folder / "cells.spice").read_text()
    result = small_breakdown(folder)
    assert result.roles["top.input"].rms == pytest.approx(5e-4, rel=1e-9)
    assert result.roles["ref.diode"].rms == pytest.approx(6e-4, rel=1e-9)


def test_extracted_device_without_role(tmp_path):
    print("an extracted transistor whose gate lies on another net maps to no role")
    folder = small_case(tmp_path, cells=lambda text: text.replace("X4 xamp_mid VSS OUT", "X4 xamp_mid IN OUT"))
    with pytest.raises(noise_sources.NoiseSourceError, match=r"xdut\.x4 .*maps to no role"):
        small_breakdown(folder)


def test_noise_device_without_role(tmp_path):
    print("a device in the noise summary that no extracted device holds maps to no role")
    folder = small_case(tmp_path, sources=lambda text: add_device(text, "n.xdut.x9.nsg13_lv_nmos", 1e-5))
    with pytest.raises(noise_sources.NoiseSourceError, match=r"n\.xdut\.x9\.nsg13_lv_nmos maps to no role"):
        small_breakdown(folder)

    # A resistor of an RC extraction is a device of its own, which no role holds
    folder = small_case(tmp_path, cells=lambda text: text.replace("Cw1 OUT", "R1 OUT"))
    with pytest.raises(noise_sources.NoiseSourceError, match="maps to no role"):
        small_breakdown(folder)


def test_two_roles_with_one_signature(tmp_path):
    print("a second schematic device on the input's nets makes the input's fingers ambiguous")
    schematic = (CASES / "noise_small_schematic.spice").read_text()
    schematic = schematic.replace("Xcf OUT IN", "Xinput_twin VSS IN MID VSS sg13_lv_nmos w=1u l=0.13u ng=1\nXcf OUT IN")
    with pytest.raises(noise_sources.NoiseSourceError, match="share the signature"):
        small_breakdown(small_case(tmp_path), roles=small_roles(schematic))


def test_role_without_device(tmp_path):
    print("drop one series unit of the load, then the diode of the other cell, from the extracted cells")
    folder = small_case(tmp_path, cells=lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("X3 ")) + "\n")
    with pytest.raises(noise_sources.NoiseSourceError, match="no top device for top.load"):
        small_breakdown(folder)
    folder = small_case(tmp_path, cells=lambda text: text.replace("X0 VDDA BIAS BIAS", "* X0 VDDA BIAS BIAS"))
    with pytest.raises(noise_sources.NoiseSourceError, match="no ref device for ref.diode"):
        small_breakdown(folder)


@pytest.mark.parametrize("factor, passes", [(1.002, False), (0.998, False), (1.0005, True), (0.9995, True)])
def test_totals_must_add_up(tmp_path, factor, passes):
    print(f"set onoise_total to {(factor - 1) * 100:+.2f} % of the devices' power")
    folder = small_case(tmp_path, sources=lambda text: set_total(text, factor))
    if passes:
        assert small_breakdown(folder).roles["top.input"].rms == pytest.approx(5e-4, rel=1e-9)
    else:
        with pytest.raises(noise_sources.NoiseSourceError, match="add in quadrature"):
            small_breakdown(folder)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("onoise_total_n.xdut.x1.nsg13_lv_nmos = 4.0000000000e-04",
                               "onoise_total_n.xdut.x1.nsg13_lv_nmos = garbled"), "not a number"),
    (lambda text: text.replace("onoise_total_r.xdut.x5.r1_thermal = ", "onoise_total_r.xdut.x5.r1_thermal "),
     "not a 'name = value' line"),
    (lambda text: text.replace("= 6.0000000000e-04", "= nan", 1), "not a finite rms value"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total =")),
     "no onoise_total"),
    (lambda text: text.replace("onoise_total_n.xdut.x2.nsg13_lv_pmos_idid = 1.2000000000e-04",
                               "onoise_total_n.xdut.x2.nsg13_lv_pmos_idid = 1.1000000000e-04"),
     "terms of n.xdut.x2.nsg13_lv_pmos add to"),
], ids=["garbled-value", "no-equals", "nan", "no-total", "terms-off"])
def test_garbled_summary(tmp_path, edit, message):
    print(f"a garbled summary must fail with: {message}")
    folder = small_case(tmp_path, sources=edit)
    with pytest.raises(noise_sources.NoiseSourceError, match=message):
        small_breakdown(folder)


def set_terms(text, idid, igig):
    """The summary with the input device's drain and induced gate noise set, its total kept."""
    text = text.replace("onoise_total_n.xdut.x1.nsg13_lv_nmos_idid = 4.0000000000e-04",
                        f"onoise_total_n.xdut.x1.nsg13_lv_nmos_idid = {idid:.10e}")
    return text.replace("onoise_total_n.xdut.x1.nsg13_lv_nmos_igig = 0.0000000000e+00",
                        f"onoise_total_n.xdut.x1.nsg13_lv_nmos_igig = {igig:.10e}")


@pytest.mark.parametrize("igig, passes", [(2.0e-4, True), (0.4e-4, False)])
def test_correlated_gate_noise(tmp_path, igig, passes):
    # A total of 4e-4 V over 3e-4 V of drain noise needs a cross term of 7e-8 V2, which 2e-4 V of gate
    # noise can give (up to 1.2e-7 V2) and 0.4e-4 V cannot (2.4e-8 V2)
    print(f"drain noise 3e-4 V with gate noise {igig:g} V under a device total of 4e-4 V")
    folder = small_case(tmp_path, sources=lambda text: set_terms(text, 3.0e-4, igig))
    if passes:
        assert small_breakdown(folder).roles["top.input"].rms == pytest.approx(5e-4, rel=1e-9)
    else:
        with pytest.raises(noise_sources.NoiseSourceError, match="terms of n.xdut.x1.nsg13_lv_nmos add to"):
            small_breakdown(folder)


@pytest.mark.parametrize("missing", ["noise_sources.txt", "cells.spice"])
def test_missing_file(tmp_path, missing):
    print(f"a run folder without {missing} must fail")
    folder = small_case(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(noise_sources.NoiseSourceError, match=f"no .* at .*{missing}"):
        small_breakdown(folder)


def test_groups_cover_the_netlister_roles_once():
    print("every role of the netlister's channel and column_bias stands in exactly one group")
    roles = noise_sources.project_roles()
    names = {entry.role for entries in roles.values() for entry in entries}
    listed = [role for members in noise_sources.GROUPS.values() for role in members]
    doubled = sorted({role for role in listed if listed.count(role) > 1})
    print(f"{len(names)} roles, {len(noise_sources.GROUPS)} groups")
    assert not doubled, f"roles in two groups: {doubled}"
    assert set(listed) == names, (f"roles in no group {sorted(names - set(listed))}, "
                                  f"unknown roles in groups {sorted(set(listed) - names)}")
    keys = [noise_sources.figure_key(group) for group in noise_sources.GROUPS]
    assert len(set(keys)) == len(keys)
    assert "fixed_sink_at_in" in keys and "column_krummenacher_line" in keys


def test_series_units_and_subcells_of_the_netlister():
    print("series units share their role, and the CSA's devices take the channel's name and xcsa_ nets")
    text = "\n".join([
        ".subckt csa VDDA VSS IN OUT",
        "Xinput X IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8",
        "Xsink__s1 IN VB S1 VSS sg13_lv_nmos w=0.15u l=40u ng=1",
        "Xsink__s2 S1 VB VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1",
        ".ends",
        ".subckt channel VDDA VSS IN OUT",
        "XCSA VDDA VSS IN OUT csa",
        ".ends",
    ])
    roles = noise_sources.schematic_roles({"channel": text})["channel"]
    found = {(entry.role, entry.device.path, entry.device.nets) for entry in roles}
    assert found == {
        ("channel.input", "xcsa.xinput", ("xcsa_x", "in", "vss", "vss")),
        ("channel.sink", "xcsa.xsink__s1", ("in", "xcsa_vb", "xcsa_s1", "vss")),
        ("channel.sink", "xcsa.xsink__s2", ("xcsa_s1", "xcsa_vb", "vss", "vss")),
    }


def test_two_resistors_against_hand_calculation(tmp_path):
    print("run 1 kOhm from the source to OUT and 3 kOhm with 1 pF from OUT to ground through ngspice's summary")
    r1, r2, cap, f1, f2 = 1e3, 3e3, 1e-12, 1.0, 1e12
    text = "\n".join([
        "* two resistors on a divider",
        "Vin A 0 dc 0 ac 1",
        f"R1 A OUT {r1:g}",
        f"R2 OUT 0 {r2:g}",
        f"C1 OUT 0 {cap:g}",
        ".control",
        f"noise v(out) Vin dec 40 {f1:g} {f2:g} 1",
        "setplot noise2",
        "print all > noise_sources.txt",
        ".endc",
        ".end",
    ])
    spice.run(text, tmp_path)
    sources = noise_sources.read_sources(tmp_path / "noise_sources.txt")

    # Each resistor's 4kTR reaches OUT through the divider of the other, and both through R1||R2 on C1
    parallel = r1 * r2 / (r1 + r2)
    pole = 1 / (2 * math.pi * parallel * cap)
    band = pole * (math.atan(f2 / pole) - math.atan(f1 / pole))
    hand = {"r1": math.sqrt(4 * KT * r1 * (r2 / (r1 + r2)) ** 2 * band),
            "r2": math.sqrt(4 * KT * r2 * (r1 / (r1 + r2)) ** 2 * band)}
    for name, value in hand.items():
        parsed = sources.devices[name].total
        print(f"{name}: parsed {parsed * 1e6:.4f} uV, by hand {value * 1e6:.4f} uV, "
              f"share {parsed ** 2 / sources.total ** 2:.4f}")
        assert parsed == pytest.approx(value, rel=0.01)
        assert sources.devices[name].terms["thermal"] == pytest.approx(value, rel=0.01)
    assert set(sources.devices) == {"r1", "r2"}
    assert sources.devices["r1"].total ** 2 / sources.total ** 2 == pytest.approx(r2 / (r1 + r2), rel=0.01)
    assert sources.total == pytest.approx(math.sqrt(KT / cap), rel=0.01)


def run_post(folder, corner="tt"):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "27"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def test_noise_post_prints_the_groups(tmp_path):
    print("run the noise post script on the extracted channel's run recorded at tt")
    for path in (CASES / "noise_run_tt").iterdir():
        shutil.copy(path, tmp_path / path.name)
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = spice.figures(done.stdout)
    parts = {name[len("enc_part_"):-2]: value for name, value in found.items() if name.startswith("enc_part_")}
    assert set(parts) == {noise_sources.figure_key(group) for group in noise_sources.GROUPS}

    # The groups add in quadrature to the ENC, the filtered fold line is near nothing, and the largest leads
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(found["enc_e"], rel=1e-3)
    assert found["enc_e"] == pytest.approx(114.9, rel=1e-4)
    assert parts["column_fold_line"] == pytest.approx(0.4087, rel=1e-3)
    assert parts["fixed_sink_at_in"] == pytest.approx(46.54, rel=1e-3)
    assert max(parts, key=parts.get) == "krummenacher_pair"
    table = (tmp_path / "noise_sources_table.txt").read_text()
    assert "column_bias.fold_diode" in table and "idid=" in table


@pytest.mark.parametrize("edit", ["no-sources", "no-cells", "garbled-sources", "foreign-cells"])
def test_noise_post_refuses_a_bad_breakdown(tmp_path, edit):
    print(f"the noise post script must fail on a run folder with {edit}")
    for path in (CASES / "noise_run_tt").iterdir():
        shutil.copy(path, tmp_path / path.name)
    if edit == "no-sources":
        (tmp_path / "noise_sources.txt").unlink()
    elif edit == "no-cells":
        (tmp_path / "cells.spice").unlink()
    elif edit == "garbled-sources":
        text = (tmp_path / "noise_sources.txt").read_text()
        (tmp_path / "noise_sources.txt").write_text(text.replace("onoise_total = ", "onoise_total = x", 1))
    else:
        shutil.copy(CASES / "noise_small_cells.spice", tmp_path / "cells.spice")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith("noise_post: ")
    assert "enc_part_" not in done.stdout
    assert not (tmp_path / "noise_sources_table.txt").exists()


def test_bench_places_the_cells_as_the_breakdown_expects():
    print("the noise bench places column_bias and channel under the instances that the breakdown names")
    placed = {}
    text = (ROOT / "benches" / "noise.sp").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            placed[fields[0].lower()] = fields[-1]
    assert placed == noise_sources.BENCH_INSTANCES
    assert set(noise_sources.BENCH_INSTANCES.values()) == set(noise_sources.CELLS)

    # The summary needs the points-per-summary argument, and the post script reads it from the noise2 plot
    noise = [line.split() for line in text.splitlines() if line.startswith("noise ")]
    assert len(noise) == 1 and len(noise[0]) == 8 and noise[0][-1] == "1"
    assert text.index("setplot noise2") < text.index("print all > noise_sources.txt")
