"""Layout tests"""

import re

import klayout.db as kdb
import pytest

from ometra import design, kit, layout, netlist
from ometra.layout import route
from ometra.layout.primitives import LAYERS, Pin

CELLS = ["csa", "column_bias", "channel"]
PITCH_UM = 50.0


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    layout.write_all(out)
    return out


def read(built, cell):
    result = kdb.Layout()
    result.read(str(built / f"{cell}.gds"))
    return result, result.cell(cell)


def flat_region(gds, cell, name):
    number, datatype = LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(gds.layer(number, datatype))).merged()


def test_pcell_library():
    library = kit.pcell_library()
    print(f"PCell library: {library.name()}")
    assert library.name() == "SG13_dev"


@pytest.mark.parametrize("cell", CELLS)
def test_labels_are_the_ports(built, cell):
    gds, top = read(built, cell)
    texts = set()
    for index in gds.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    print(f"{cell}: labels {sorted(texts)}")
    assert texts == set(netlist.PORTS[cell])


def test_input_inside_closed_ptap_ring(built):
    gds, top = read(built, "csa")

    # Find the input transistor's gate area in top coordinates
    gate = None
    for instance in top.each_inst():
        found = list(instance.cell.each_inst()) + [instance]
        for inner in found:
            if inner.cell.name == "csa_input":
                trans = instance.trans if inner is instance else instance.trans * inner.trans
                channel = flat_region(gds, inner.cell, "GatPoly") & flat_region(gds, inner.cell, "Activ")
                gate = channel.transformed(trans)
    assert gate is not None and not gate.is_empty(), "no csa_input cell"

    # Check every ring layer closes around it
    tap = flat_region(gds, top, "Activ") & flat_region(gds, top, "pSD")
    # Bridge contacts at most 0.24 um apart, so a row of them counts as closed
    contacts = flat_region(gds, top, "Cont").sized(120).merged()
    layers = {"Activ+pSD": tap, "pSD": flat_region(gds, top, "pSD"), "Metal1": flat_region(gds, top, "Metal1"),
              "Cont": contacts}
    for name, shapes in layers.items():
        rings = 0
        for polygon in shapes.each():
            for hole in range(polygon.holes()):
                opening = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
                if (gate - opening).is_empty():
                    rings += 1
        print(f"csa input: {name} rings around the gate: {rings}")
        assert rings == 1, f"no single closed {name} ring around the input transistor"


def test_bad_sizing_files(tmp_path):
    missing = tmp_path / "missing.toml"
    with pytest.raises(design.DesignError) as error:
        layout.write_all(tmp_path / "out", missing)
    print(f"missing file: {error.value}")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[csa.input\nkind = nmos\n")
    with pytest.raises(design.DesignError) as error:
        layout.write_all(tmp_path / "out", garbled)
    print(f"garbled file: {error.value}")

    wrong = tmp_path / "wrong.toml"
    wrong.write_text(re.sub(r"^w = .*$", 'w = "wide"', design.DEFAULT.read_text(), count=1, flags=re.M))
    with pytest.raises(design.DesignError) as error:
        layout.write_all(tmp_path / "out", wrong)
    print(f"wrong value: {error.value}")


@pytest.mark.parametrize("cell", ["csa", "column_bias"])
def test_device_count(built, cell):
    sizes = design.devices(design.load(), cell)
    assert set(sizes) == set(layout.DEVICES[cell])
    fingers = sum(d.ng * d.series for d in sizes.values() if d.kind != "cmim")
    caps = sum(1 for d in sizes.values() if d.kind == "cmim")

    gds, top = read(built, cell)
    gates = flat_region(gds, top, "GatPoly") & flat_region(gds, top, "Activ")
    mims = flat_region(gds, top, "MIM")
    print(f"{cell}: {len(sizes)} devices, {gates.count()} gate fingers of {fingers}, {mims.count()} MIM of {caps}")
    assert gates.count() == fingers
    assert mims.count() == caps


@pytest.mark.parametrize("cell", ["csa", "column_bias"])
def test_fits_the_column_pitch(built, cell):
    gds, top = read(built, cell)
    box = top.dbbox()
    print(f"{cell}: {box.width():.2f} um wide, {box.height():.2f} um high, pitch {PITCH_UM:g} um")
    assert box.width() <= PITCH_UM
    if cell == "csa":
        assert box.height() <= PITCH_UM


def test_shared_columns():
    pins = [Pin("A", "Metal2", 0, 3000, 0, "a0"), Pin("A", "Metal2", 0, 3000, 5000, "a1"),
            Pin("B", "Metal2", 0, 3000, 2500, "b0")]
    alone = route.assign_columns(pins, 0)
    shared = route.assign_columns(pins, 0, share=True)
    print(f"columns: own {alone}, shared {shared}")
    assert len(set(alone.values())) == 3
    assert shared[0] == shared[1] != shared[2]
