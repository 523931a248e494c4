"""Sizing file reader"""

import pytest

from ometra import design

BASE = """
[mirror]
input_ratio = 4

[column_bias.fold_diode]
kind = "pmos"
w = 1.0
l = 2.0
ng = 1

[csa.fold]
kind = "pmos"
unit = "column_bias.fold_diode"
ratio = "mirror.input_ratio"

[csa.input]
kind = "nmos"
w = {w}
l = 0.3
ng = {ng}
"""


def write(tmp_path, text):
    path = tmp_path / "channel.toml"
    path.write_text(text)
    return design.load(path)


def test_committed_sizing_resolves():
    print("resolve every device of the committed sizing")
    data = design.load()
    for cell in ("csa", "column_bias"):
        for dev in design.devices(data, cell).values():
            assert dev.model in design.KINDS.values()


def test_mirror_ratio_scales_unit(tmp_path):
    print("scale the fold source from its column-base unit")
    data = write(tmp_path, BASE.format(w=4.0, ng=4))
    fold = design.device(data, "csa", "fold")
    assert (fold.w, fold.l, fold.ng) == (4.0, 2.0, 4)


def test_fingers_count_single_unit_fingers(tmp_path):
    print("take single fingers of a multi-finger unit")
    text = BASE.format(w=4.0, ng=4) + '\n[column_bias.sink_diode]\nkind = "nmos"\nw = 0.75\nl = 40.0\nng = 5\n'
    text += '\n[csa.sink]\nkind = "nmos"\nunit = "column_bias.sink_diode"\nfingers = 3\n'
    sink = design.device(write(tmp_path, text), "csa", "sink")
    assert (sink.w, sink.ng) == (pytest.approx(0.45), 3)


def test_finger_width_limit(tmp_path):
    print("accept 0.15 um fingers and refuse 0.149 um")
    assert design.device(write(tmp_path, BASE.format(w=0.6, ng=4)), "csa", "input").finger_w == pytest.approx(0.15)
    with pytest.raises(design.DesignError, match="under the kit"):
        design.device(write(tmp_path, BASE.format(w=0.596, ng=4)), "csa", "input")


@pytest.mark.parametrize("ng", ["2.5", "0", '"four"', "true"])
def test_bad_finger_count(tmp_path, ng):
    print(f"refuse ng = {ng}")
    with pytest.raises(design.DesignError):
        design.device(write(tmp_path, BASE.format(w=4.0, ng=ng)), "csa", "input")


def test_unit_of_other_kind(tmp_path):
    print("refuse a mirror whose unit is of the other polarity")
    text = BASE.format(w=4.0, ng=4).replace('[csa.fold]\nkind = "pmos"', '[csa.fold]\nkind = "nmos"')
    with pytest.raises(design.DesignError, match="not a nmos"):
        design.device(write(tmp_path, text), "csa", "fold")


def test_missing_and_garbled_files(tmp_path):
    print("refuse a missing, a garbled and an incomplete sizing file")
    with pytest.raises(design.DesignError, match="no sizing file"):
        design.load(tmp_path / "nothing.toml")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        write(tmp_path, "[csa.input\nkind = nmos")
    data = write(tmp_path, BASE.format(w=4.0, ng=4))
    with pytest.raises(design.DesignError, match="no entry csa.cascode"):
        design.device(data, "csa", "cascode")
    with pytest.raises(design.DesignError, match="no cell"):
        design.devices(data, "discriminator")


@pytest.mark.parametrize("value", [0, -2, 1.5, "3", True])
def test_garbled_series_fails(tmp_path, value):
    print(f"refuse a series count of {value!r}")
    text = design.DEFAULT.read_text().replace("series = 3", f"series = {value!r}".replace("'", '"').replace("True", "true"), 1)
    path = tmp_path / "channel.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="series"):
        design.devices(design.load(path), "column_bias")


def test_capacitor_in_series_fails(tmp_path):
    print("refuse a MIM capacitor drawn as a series string")
    text = design.DEFAULT.read_text().replace('[column_bias.fold_filter_cap]\nkind = "cmim"\n',
                                              '[column_bias.fold_filter_cap]\nkind = "cmim"\nseries = 2\n', 1)
    path = tmp_path / "channel.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="capacitor"):
        design.devices(design.load(path), "column_bias")


def test_series_units_chain_through_named_nets():
    print("list the units of a string of two and of a single device")
    two = design.Device("cascode_filter", "nmos", 0.15, 40.0, 1, 2)
    assert two.units("VBP_CAS", "CAS_DIODE") == [("VBP_CAS", "CASCODE_FILTER_S1"), ("CASCODE_FILTER_S1", "CAS_DIODE")]
    one = design.Device("output_filter", "nmos", 0.15, 40.0, 1)
    assert one.units("VBN_OUT", "OUT_DIODE") == [("VBN_OUT", "OUT_DIODE")]
