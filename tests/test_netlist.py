"""Schematic netlister"""

import re

import pytest

from ometra import design, netlist

DEVICE_COUNT = {"csa": 19, "discriminator": 11, "trim_dac": 10, "injection": 6, "column_bias": 31, "channel": 0}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    return {path.stem: path.read_text() for path in netlist.write_all(out)}


def subckt_body(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*?)\n(.*?)^\.ends", text, re.S | re.M)
    assert match, f"no subcircuit {cell}"
    return match.group(1).split(), match.group(2).splitlines()


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNT))
def test_ports_and_devices(written, cell):
    print(f"check the ports and device count of {cell}")
    ports, body = subckt_body(written[cell], cell)
    assert ports == netlist.PORTS[cell]
    devices = [line for line in body if line.split()[-1] not in netlist.PORTS and "=" in line]
    assert len(devices) == DEVICE_COUNT[cell]


def test_only_kit_devices_and_no_multiplier(written):
    print("check that only sg13_lv transistors and cap_cmim are used, without m=")
    for text in written.values():
        for line in text.splitlines():
            if line.startswith("X") and "=" in line:
                model = [word for word in line.split() if "=" not in word][-1]
                assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
                assert not re.search(r"\bm=", line)


def test_channel_places_its_cells(written):
    print("check that channel places csa, discriminator, trim_dac and injection on their own ports")
    ports, body = subckt_body(written["channel"], "channel")
    cells = ["csa", "discriminator", "trim_dac", "injection"]
    assert body == [f"{instance.upper()} " + " ".join(netlist.PORTS[cell]) + f" {cell}"
                    for cell, instance in zip(cells, ["xcsa", "xdisc", "xtrim", "xinj"])]
    for cell in cells:
        assert f".subckt {cell} " in written["channel"]

    # Nets between the cells stay inside the channel, and every channel port reaches a cell
    inner = {net for cell in cells for net in netlist.PORTS[cell]} - set(ports)
    assert inner == {"PRE_OUT", "PRE_VTH"}
    assert set(ports) <= {net for cell in cells for net in netlist.PORTS[cell]}


def test_fold_carries_mirror_ratio(written):
    print("check the fold source against the column-base diode and the mirror ratio")
    data = design.load()
    ratio = data["mirror"]["input_ratio"]
    unit = design.device(data, "column_bias", "fold_diode")
    fold = design.device(data, "csa", "fold")
    assert fold.w == pytest.approx(unit.w * ratio) and fold.l == unit.l
    assert f"w={fold.w:.4g}u l={fold.l:.4g}u ng={fold.ng}" in written["csa"]


def test_missing_size_fails(tmp_path):
    print("refuse a sizing file without one of the devices")
    text = design.DEFAULT.read_text().replace("[csa.cascode]", "[csa.unused]")
    path = tmp_path / "channel.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="without sizes"):
        netlist.write_all(tmp_path / "out", path)


def test_wrong_terminal_count_fails():
    print("refuse a transistor given two terminals")
    dev = design.Device("input", "nmos", 1.0, 0.3, 1)
    with pytest.raises(design.DesignError, match="terminals"):
        netlist.device_line(dev, ("X", "IN"))


def test_series_string_is_chained():
    print("write a string of three units and check that each unit's source is the next one's drain")
    dev = design.Device("fold_filter", "nmos", 0.15, 40.0, 1, 3)
    lines = netlist.device_line(dev, ("VBP_FOLD", "VDDA", "FOLD_DIODE", "VSS")).splitlines()
    print("\n".join(lines))
    nets = [line.split()[1:5] for line in lines]
    assert [line.split()[0] for line in lines] == ["Xfold_filter__s1", "Xfold_filter__s2", "Xfold_filter__s3"]
    assert nets[0][0] == "VBP_FOLD" and nets[-1][2] == "FOLD_DIODE"
    assert [n[2] for n in nets[:-1]] == [n[0] for n in nets[1:]]
    assert all(n[1] == "VDDA" and n[3] == "VSS" for n in nets)
    assert len({n[2] for n in nets}) == 3


def test_written_strings_match_the_sizing(written):
    print("count the units of every series string in the column base's netlist")
    sizes = design.devices(design.load(), "column_bias")
    for name, device in sizes.items():
        if device.series > 1:
            found = [line for line in written["column_bias"].splitlines() if line.startswith(f"X{name}__s")]
            print(f"{name}: {len(found)} units of {device.series}")
            assert len(found) == device.series
