"""Layout tests"""

import dataclasses
import re

import klayout.db as kdb
import pytest

from ometra import design, kit, layout, netlist
from ometra.layout import cells, primitives, route
from ometra.layout.primitives import LAYERS, TEXT, LayoutError, Pin, mirror_pair, new_layout

CELLS = ["csa", "discriminator", "trim_dac", "injection", "column_bias", "channel"]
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


@pytest.mark.parametrize("cell", CELLS)
def test_device_count(built, cell):
    data = design.load()
    sizes = {}
    for name in [sub for sub, _ in netlist.SUBCELLS.get(cell, [])] or [cell]:
        found = design.devices(data, name)
        assert set(found) == set(layout.DEVICES[name])
        sizes.update({f"{name}.{device}": size for device, size in found.items()})
    fingers = sum(d.ng * d.series for d in sizes.values() if d.kind != "cmim")
    caps = sum(1 for d in sizes.values() if d.kind == "cmim")

    gds, top = read(built, cell)
    gates = flat_region(gds, top, "GatPoly") & flat_region(gds, top, "Activ")
    mims = flat_region(gds, top, "MIM")
    print(f"{cell}: {len(sizes)} devices, {gates.count()} gate fingers of {fingers}, {mims.count()} MIM of {caps}")
    assert gates.count() == fingers
    assert mims.count() == caps


@pytest.mark.parametrize("cell", CELLS)
def test_fits_the_column_pitch(built, cell):
    gds, top = read(built, cell)
    box = top.dbbox()
    print(f"{cell}: {box.width():.2f} um wide, {box.height():.2f} um high, pitch {PITCH_UM:g} um")
    assert box.width() <= PITCH_UM
    if cell == "csa":
        assert box.height() <= PITCH_UM


def test_channel_places_each_cell_once_without_overlap(built):
    gds, top = read(built, "channel")
    boxes = {}
    for instance in top.each_inst():
        assert instance.cell.name not in boxes, f"{instance.cell.name} is placed twice"
        boxes[instance.cell.name] = instance.bbox()
    print(f"channel: places {sorted(boxes)}")
    assert sorted(boxes) == sorted(sub for sub, _ in netlist.SUBCELLS["channel"])

    # Compare every pair of placed cells
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            assert not boxes[first].overlaps(boxes[second]), f"{first} and {second} overlap"


def test_shared_columns():
    pins = [Pin("A", "Metal2", 0, 3000, 0, "a0"), Pin("A", "Metal2", 0, 3000, 5000, "a1"),
            Pin("B", "Metal2", 0, 3000, 2500, "b0")]
    alone = route.assign_columns(pins, 0)
    shared = route.assign_columns(pins, 0, share=True)
    print(f"columns: own {alone}, shared {shared}")
    assert len(set(alone.values())) == 3
    assert shared[0] == shared[1] != shared[2]


def gate_centroids(block):
    """{gate net: x of the centroid of its channel area} of a drawn transistor block, traced from the
    Metal2 gate straps through Metal1 and the contacts down to the poly."""
    gds = block.cell.layout()
    flat = kdb.Layout()
    flat.dbu = gds.dbu
    top = flat.create_cell("flat")
    top.copy_tree(block.cell)
    top.flatten(-1, True)

    # Name each gate strap after its pin
    text_layer = flat.layer(*TEXT["Metal2"])
    for pin in block.pins:
        if pin.owner.endswith((".g", ".g2")):
            top.shapes(text_layer).insert(kdb.Text(pin.net, kdb.Trans((pin.x0 + pin.x1) // 2, pin.y)))

    # Trace every gate net from its strap down to the poly
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, top, []))
    poly, cont, metal1, via1, metal2 = (l2n.make_polygon_layer(flat.layer(*LAYERS[name]), name)
                                        for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2"))
    texts = l2n.make_text_layer(text_layer, "texts")
    for layer in (poly, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((poly, cont), (cont, metal1), (metal1, via1), (via1, metal2), (metal2, texts)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    # Weigh the fingers of each net by their channel area
    activ = kdb.Region(top.begin_shapes_rec(flat.layer(*LAYERS["Activ"])))
    found = {}
    for net in l2n.netlist().circuit_by_name("flat").each_net():
        channel = l2n.shapes_of_net(net, poly, True) & activ
        if channel.is_empty():
            continue
        area = sum(p.area() for p in channel.each())
        found[net.name] = sum(p.bbox().center().x * p.area() for p in channel.each()) / area
    return found


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_split_gate_pair_shares_its_centroid(order):
    gds = new_layout()
    device = design.Device("pair", "pmos", 4.0, 2.0, 2)
    first, second = order
    block = mirror_pair(gds, "pair", device, device, f"D{first}", f"D{second}", first, "S", second_gate=second)
    gates = [pin.net for pin in block.pins if pin.owner.endswith((".g", ".g2"))]
    centres = gate_centroids(block)
    print(f"{order}: gate pins {gates}, centroids {centres}")
    assert sorted(gates) == ["A", "B"]
    assert sorted(centres) == ["A", "B"]
    assert abs(centres["A"] - centres["B"]) < 5


@pytest.mark.parametrize("length, drawn", [(0.29, False), (0.3, True)])
def test_split_gates_need_room_for_a_contact(length, drawn):
    gds = new_layout()
    device = design.Device("pair", "nmos", 1.0, length, 1)
    print(f"split gates at l = {length} um, expected {'drawn' if drawn else 'refused'}")
    if drawn:
        block = mirror_pair(gds, "pair", device, device, "DA", "DB", "A", "S", second_gate="B")
        assert sorted(gate_centroids(block)) == ["A", "B"]
    else:
        with pytest.raises(LayoutError, match="too short"):
            mirror_pair(gds, "pair", device, device, "DA", "DB", "A", "S", second_gate="B")


@pytest.mark.parametrize("gates", [["A", "B", "C", "A"], ["A", "B"], []])
def test_finger_gates_must_fit_the_fingers(gates):
    gds = new_layout()
    device = design.Device("quad", "nmos", 2.0, 1.0, 4)
    print(f"finger gates {gates} for ng=4")
    with pytest.raises(LayoutError, match="finger gates"):
        primitives.fingers(gds, "quad", device, gates, ["S", "D", "S", "D", "S"])


def test_leaving_net_needs_a_pin(monkeypatch):
    recipe = dataclasses.replace(cells.RECIPES["injection"], leave_right=("VDDA", "VSS", "IN", "NOWHERE"))
    monkeypatch.setitem(cells.RECIPES, "injection", recipe)
    with pytest.raises(LayoutError, match="NOWHERE") as error:
        cells.build(new_layout(), "injection", design.load())
    print(f"leaving net without a pin: {error.value}")


@pytest.mark.parametrize("change, reason", [
    ("joined", "only"),
    ("edge", "neither edge"),
    ("beside", "does not fit beside"),
    ("swapped", "would cross"),
    ("flipped", "mixes flipped"),
])
def test_channel_refuses_what_it_cannot_join(monkeypatch, change, reason):
    # Break one thing that the channel relies on
    if change == "joined":
        monkeypatch.setattr(cells, "JOINED", [*cells.JOINED, "VTH"])
        recipe = cells.RECIPES["discriminator"]
        recipe = dataclasses.replace(recipe, leave_left=(*recipe.leave_left, "VTH"))
        monkeypatch.setitem(cells.RECIPES, "discriminator", recipe)
    elif change == "edge":
        recipe = dataclasses.replace(cells.RECIPES["injection"], leave_right=("VDDA", "VSS"))
        monkeypatch.setitem(cells.RECIPES, "injection", recipe)
    elif change == "beside":
        monkeypatch.setattr(cells, "STACK", [[("csa", False)], [("trim_dac", True), ("injection", False)],
                                             [("discriminator", False)]])
    elif change == "swapped":
        monkeypatch.setattr(cells, "STACK", [[("csa", False)], [("injection", False), ("discriminator", False)],
                                             [("trim_dac", True)]])
    else:
        monkeypatch.setattr(cells, "STACK", [[("csa", False)], [("discriminator", False), ("injection", True)],
                                             [("trim_dac", True)]])

    # Expect the channel to refuse it
    with pytest.raises(LayoutError, match=reason) as error:
        cells.channel(new_layout(), design.load())
    print(f"{change}: {error.value}")


@pytest.mark.parametrize("stack", [
    [[("injection", False)], [("csa", False)], [("discriminator", False)], [("trim_dac", True)]],
    [[("csa", False)], [("injection", False)], [("discriminator", False)], [("trim_dac", True)]],
])
def test_channel_wires_clear_the_cells(monkeypatch, stack):
    # Stack the injection on its own, so that its supplies leave on the right with the CSA's
    monkeypatch.setattr(cells, "STACK", stack)
    for name in ("csa", "injection"):
        recipe = dataclasses.replace(cells.RECIPES[name], leave_right=("VDDA", "VSS", "IN"))
        monkeypatch.setitem(cells.RECIPES, name, recipe)
    gds = new_layout()
    top = cells.channel(gds, design.load())

    # Check every Metal4 wire of the top cell against every placed cell
    boxes = [instance.bbox() for instance in top.each_inst()]
    wires = list(top.shapes(gds.layer(*LAYERS["Metal4"])).each())
    print(f"{[row[0][0] for row in stack]}: {len(wires)} wires beside {len(boxes)} cells")
    assert wires
    for wire in wires:
        for box in boxes:
            assert not wire.bbox().overlaps(box), f"a wire at {wire.bbox()} runs over the cell at {box}"


def test_row_neighbours_share_their_tap_straps():
    data = design.load()
    gds = new_layout()
    placed = cells.stack(gds, data)
    top = cells.channel(gds, data)
    metal2 = kdb.Region(top.begin_shapes_rec(gds.layer(*LAYERS["Metal2"]))).merged()

    # Find one Metal2 polygon under the inner ends of both straps of each net
    for row in range(len(cells.STACK)):
        names = sorted((n for n, p in placed.items() if p.row == row), key=lambda n: placed[n].box().left)
        for left, right in zip(names, names[1:]):
            for net in (cells.GROUND, cells.SUPPLY):
                _, x1, y1 = placed[left].straps[net]
                x0, _, y0 = placed[right].straps[net]
                ends = kdb.Region([kdb.Box(x1 - 10, y1 - 10, x1, y1 + 10), kdb.Box(x0, y0 - 10, x0 + 10, y0 + 10)])
                joined = [p for p in metal2.each() if (ends - kdb.Region(p)).is_empty()]
                print(f"{left} and {right}: {net} straps on {len(joined)} common Metal2 polygon")
                assert len(joined) == 1
