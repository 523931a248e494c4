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
    recipe = dataclasses.replace(cells.RECIPES["injection"], leave_right=("VDDA", "VSS", "NOWHERE"))
    monkeypatch.setitem(cells.RECIPES, "injection", recipe)
    with pytest.raises(LayoutError, match="NOWHERE") as error:
        cells.build(new_layout(), "injection", design.load())
    print(f"leaving net without a pin: {error.value}")


@pytest.mark.parametrize("change, reason", [
    (dict(exits=("IN", "X")), "no port"),
    (dict(leave_right=("IN",)), "both at an edge"),
])
def test_exit_net_must_be_a_port_that_leaves_one_way(monkeypatch, change, reason):
    recipe = dataclasses.replace(cells.RECIPES["injection"], **change)
    monkeypatch.setitem(cells.RECIPES, "injection", recipe)
    with pytest.raises(LayoutError, match=reason) as error:
        cells.build(new_layout(), "injection", design.load())
    print(f"{change}: {error.value}")


@pytest.mark.parametrize("change, reason", [
    ("joined", "only"),
    ("edge", "neither edge"),
    ("beside", "does not fit beside"),
    ("swapped", "would cross"),
    ("flipped", "mixes flipped"),
    ("width", "within 42 um"),
])
def test_channel_refuses_what_it_cannot_join(monkeypatch, change, reason):
    # Break one thing that the channel relies on
    if change == "joined":
        monkeypatch.setattr(cells, "JOINED", [*cells.JOINED, "VTH"])
        recipe = cells.RECIPES["discriminator"]
        recipe = dataclasses.replace(recipe, leave_left=(*recipe.leave_left, "VTH"))
        monkeypatch.setitem(cells.RECIPES, "discriminator", recipe)
    elif change == "edge":
        recipe = dataclasses.replace(cells.RECIPES["csa"], exits=("OUT",))
        monkeypatch.setitem(cells.RECIPES, "csa", recipe)
    elif change == "beside":
        monkeypatch.setattr(cells, "STACK", [[("csa", False)], [("trim_dac", True), ("injection", True)],
                                             [("discriminator", True)]])
    elif change == "swapped":
        recipe = dataclasses.replace(cells.RECIPES["discriminator"], leave_right=("VDDA", "VSS"))
        monkeypatch.setitem(cells.RECIPES, "discriminator", recipe)
    elif change == "flipped":
        monkeypatch.setattr(cells, "STACK", [[("csa", False)], [("discriminator", False), ("injection", True)],
                                             [("trim_dac", True)]])
    else:
        monkeypatch.setattr(cells, "WIDTH", 42000)

    # Expect the channel to refuse it
    with pytest.raises(LayoutError, match=reason) as error:
        cells.channel(new_layout(), design.load())
    print(f"{change}: {error.value}")


def edge_joins(monkeypatch):
    """Join every net of the channel beside the cells, as before the exit wires."""
    leaving = {"csa": (("VDDA", "VSS", "OUT"), ("IN",)),
               "discriminator": (("VDDA", "VSS", "OUT", "PRE_OUT", "PRE_VTH"), ()),
               "trim_dac": (("VDDA", "VSS", "PRE_OUT", "PRE_VTH"), ()),
               "injection": ((), ("IN",))}
    for name, (left, right) in leaving.items():
        recipe = dataclasses.replace(cells.RECIPES[name], leave_left=left, leave_right=right, exits=())
        monkeypatch.setitem(cells.RECIPES, name, recipe)


@pytest.mark.parametrize("stack", [
    [[("injection", False)], [("csa", False)], [("discriminator", False)], [("trim_dac", True)]],
    [[("csa", False)], [("injection", False)], [("discriminator", False)], [("trim_dac", True)]],
])
def test_channel_wires_clear_the_cells(monkeypatch, stack):
    # Stack the injection on its own, so that its supplies leave on the right with the CSA's
    edge_joins(monkeypatch)
    monkeypatch.setattr(cells, "STACK", stack)
    for name in ("csa", "injection"):
        recipe = dataclasses.replace(cells.RECIPES[name], leave_right=("VDDA", "VSS", "IN"))
        monkeypatch.setitem(cells.RECIPES, name, recipe)
    # Leave out the pixel's lines, which cross the cells on purpose
    monkeypatch.setattr(cells.outline, "draw", lambda top, ports, wires, switching: None)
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


def test_exit_wires_run_straight_between_their_cells():
    data = design.load()
    gds = new_layout()
    placed = cells.stack(gds, data)
    top = cells.channel(gds, data)
    metal4 = kdb.Region(top.shapes(gds.layer(*LAYERS["Metal4"])))
    vias = {name: kdb.Region(top.shapes(gds.layer(*LAYERS[name]))) for name in ("Via2", "Via3", "Via4")}
    landing = {"Metal2": ("Via2", "Via3"), "Metal3": ("Via3",), "Metal5": ("Via4",)}

    # Find one minimum-width wire from end to end of every link, with the vias its ends need
    links = [link for p in placed.values() for link in p.links]
    print(f"exit wires: {[(net, x / 1000, (top_y - bottom) / 1000) for net, x, bottom, _, top_y, _ in links]}")
    assert sorted(net for net, *_ in links) == ["IN", "OUT", "PRE_OUT", "PRE_VTH"]
    for net, x, bottom, bottom_metal, top_y, top_metal in links:
        span = kdb.Region(kdb.Box(x - 100, bottom, x + 100, top_y))
        wires = [p for p in metal4.each() if (span - kdb.Region(p)).is_empty()]
        assert len(wires) == 1, f"{net}: no single Metal4 wire from {bottom} to {top_y} at {x}"
        assert wires[0].bbox().width() == route.WIRE
        for y, metal in ((bottom, bottom_metal), (top_y, top_metal)):
            for name in landing[metal]:
                assert vias[name].interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, \
                    f"{net}: no {name} at ({x}, {y})"


@pytest.mark.parametrize("cell", ["csa", "discriminator", "trim_dac", "injection"])
def test_quiet_tracks_keep_clear(cell):
    wiring = cells.build(new_layout(), cell, design.load())[3]
    recipe = cells.RECIPES[cell]
    spacing = cells._spacing(recipe)

    # Compare every quiet track with every other track that it runs beside
    checked = 0
    for net in recipe.quiet:
        if net not in wiring.tracks:
            continue
        x0, x1, y = wiring.tracks[net]
        for other, (a, b, level) in wiring.tracks.items():
            if other == net or b <= x0 - route.KEEP or a >= x1 + route.KEEP:
                continue
            gap = abs(level - y) - route.WIRE
            least = spacing.between(net, other) * route.PITCH + route.PITCH - route.WIRE
            checked += 1
            assert gap >= least, f"{cell}: {other} runs {gap} nm from {net}, less than {least} nm"
            if other in (cells.GROUND, cells.SUPPLY):
                assert gap >= 1000
    print(f"{cell}: {checked} tracks beside {[n for n in recipe.quiet if n in wiring.tracks]} keep clear")


@pytest.mark.parametrize("order", ["quiet first", "quiet last"])
@pytest.mark.parametrize("other, least", [("A", 2), ("VSS", 3)])
def test_quiet_column_keeps_clear(order, other, least):
    pins = [Pin("Q", "Metal2", 0, 2400, 0, "q"), Pin(other, "Metal2", 0, 2400, 0, "a")]
    if order == "quiet last":
        pins.reverse()
    spacing = route.Spacing(("Q",), 1, ("VSS",), 2)
    columns = route.assign_columns(pins, 0, spacing=spacing)
    found = {pin.net: columns[index] for index, pin in enumerate(pins)}
    apart = abs(found["Q"] - found[other]) // route.PITCH
    print(f"{order}, {other}: columns {found}, {apart} pitches apart")
    assert apart == least


def test_quiet_column_gives_way_where_pins_leave_no_room():
    # Q reaches columns 0 and 1 only, A column 0 only: Q may sit next to A
    pins = [Pin("A", "Metal2", -150, 150, 0, "a"), Pin("Q", "Metal2", -150, 570, 0, "q")]
    columns = route.assign_columns(pins, 0, spacing=route.Spacing(("Q",), 1))
    print(f"no room: columns {columns}")
    assert columns == {0: 0, 1: route.PITCH}

    # One more pin on column 1 leaves Q without a column
    pins.append(Pin("B", "Metal2", 270, 570, 0, "b"))
    with pytest.raises(LayoutError, match="no free column") as error:
        route.assign_columns(pins, 0, spacing=route.Spacing(("Q",), 1))
    print(f"no column: {error.value}")


def test_quiet_track_padding():
    spans = {"Q": (0, 5000), "VSS": (0, 5000), "A": (0, 5000)}
    tracks = route.assign_tracks(spans, first=("VSS",), last=("A",), spacing=route.Spacing(("Q",), 1, ("VSS",), 2))
    layout = [track.nets for track in tracks]
    print(f"tracks: {layout}")
    assert layout == [["VSS"], [], [], ["Q"], [], ["A"]]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("short, shared", [(0, True), (5, False)])
def test_net_shares_a_quiet_net_s_empty_track_past_keep(side, short, shared):
    # A stands exactly KEEP off Q's span, or 5 nm less
    quiet = (10000, 15000)
    if side == "left":
        span = (0, quiet[0] - route.KEEP + short)
    else:
        span = (quiet[1] + route.KEEP - short, 25000)
    tracks = route.assign_tracks({"Q": quiet, "A": span}, last=("Q",), spacing=route.Spacing(("Q",), 1, ("VSS",), 2))
    layout = [track.nets for track in tracks]
    print(f"A on the {side}, {short} nm inside KEEP: tracks {layout}")
    assert layout == ([["A"], ["Q"], []] if shared else [["A"], [], ["Q"], []])


@pytest.mark.parametrize("gap, free", [(cells.PAD + primitives.METAL_SPACE, True),
                                       (cells.PAD + primitives.METAL_SPACE - 5, False)])
def test_reach_keeps_a_landing_pad_clear_of_other_stubs(gap, free):
    # A track of N at y = 1000 and a stub of M on column 5 starting gap above it
    wiring = cells.Wiring(0, metal3=[("M", 5 * route.PITCH, 1000 + gap, 4000)], tracks={"N": (0, 5000, 1000)})
    box = kdb.Box(0, 0, 5000, 5000)
    points = cells.reach(wiring, box, "N", upward=False)
    columns = sorted(x // route.PITCH for x, _, _ in points)
    print(f"stub {gap} nm off the track: landing columns {columns}")
    assert (5 in columns) == free
    assert all(metal == "Metal2" for _, _, metal in points)


@pytest.mark.parametrize("upward", [True, False])
def test_reach_needs_a_clear_run_to_the_edge(upward):
    # Stubs of N on columns 2 and 6, with a Metal4 pad of M above column 2
    wiring = cells.Wiring(0, metal3=[("N", 2 * route.PITCH, 1000, 2000), ("N", 6 * route.PITCH, 1000, 2000)],
                          metal4=[("M", 2 * route.PITCH, 3000, 3720)])
    box = kdb.Box(0, 0, 5000, 5000)
    points = cells.reach(wiring, box, "N", upward)
    print(f"{'up' if upward else 'down'}: {points}")
    columns = sorted(x // route.PITCH for x, _, _ in points)
    assert columns == ([6] if upward else [2, 6])
    end = route.WIRE // 2 + primitives.VIA_ENDCAP
    assert {y for _, y, _ in points} == {2000 - end if upward else 1000 + end}


@pytest.mark.parametrize("reverse", [False, True])
def test_line_up_takes_the_shortest_wire(monkeypatch, reverse):
    # Offer two points below, 2 um and 5 um short of one point above
    gds = new_layout()
    lower_cell, upper_cell = gds.create_cell("lower"), gds.create_cell("upper")
    for cell in (lower_cell, upper_cell):
        primitives.rect(cell, "Metal1", 0, 0, 10000, 4000)
    below = [(1000, 2000, "Metal3"), (3000, -1000, "Metal3")]
    if reverse:
        below.reverse()

    def points(wiring, box, net, upward):
        return below if wiring.origin == 0 else [(500, 0, "Metal2")]

    monkeypatch.setattr(cells, "reach", points)
    monkeypatch.setitem(cells.RECIPES, "lower", dataclasses.replace(cells.RECIPES["csa"], exits=("OUT",)))
    monkeypatch.setitem(cells.RECIPES, "upper", dataclasses.replace(cells.RECIPES["discriminator"], exits=("OUT",)))
    placed = {"lower": cells.Placed(lower_cell, kdb.Trans(), 0, False, {}, {}, cells.Wiring(0))}
    box = upper_cell.bbox()
    ways = cells._line_up(placed, 1, "upper", False, cells.Wiring(1), box,
                          lambda x: kdb.Trans(x, 4000))
    print(f"{below}: ways {[(x, length) for x, _, length in ways]}")
    assert [(x, length) for x, _, length in ways] == [(500, 2000), (2500, 5000)]


@pytest.mark.parametrize("slack", [0, -5])
def test_channel_keeps_within_its_width(monkeypatch, slack):
    # Build once at the full width, then ask for the width it took, or 5 nm less
    data = design.load()
    gds = new_layout()
    width = cells.channel(gds, data).bbox().width()
    monkeypatch.setattr(cells, "WIDTH", width + slack)
    try:
        gds = new_layout()
        found = cells.channel(gds, data).bbox().width()
    except LayoutError as error:
        print(f"{width + slack} nm asked: {error}")
        assert slack < 0 and "within" in str(error)
        return
    print(f"{width + slack} nm asked: {found} nm drawn")
    assert found <= width + slack
    assert slack < 0 or found == width


@pytest.mark.parametrize("apart, clash", [(2 * cells.PAD + primitives.METAL_SPACE, False),
                                          (2 * cells.PAD + primitives.METAL_SPACE - 5, True)])
@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_links_in_one_column_keep_their_pads_apart(apart, clash, order):
    lower = ("A", 4200, 0, "Metal3", 5000, "Metal2")
    upper = ("B", 4200, 5000 + apart, "Metal2", 9000, "Metal3")
    pair = (lower, upper) if order == "lower first" else (upper, lower)
    print(f"{order}, {apart} nm apart: clash {cells._clash(*pair)}")
    assert cells._clash(*pair) == clash
    assert not cells._clash(lower, ("B", 4200 + route.PITCH, 0, "Metal3", 9000, "Metal3"))


@pytest.mark.parametrize("reverse", [False, True])
def test_line_up_moves_a_net_off_a_taken_column(monkeypatch, reverse):
    # Offer both nets the same shortest column, and B a longer one beside it
    gds = new_layout()
    lower_cell, upper_cell = gds.create_cell("lower"), gds.create_cell("upper")
    for cell in (lower_cell, upper_cell):
        primitives.rect(cell, "Metal1", 0, 0, 10000, 4000)
    offers = {"A": [(2100, 3000, "Metal3")], "B": [(2100, 3000, "Metal3"), (2940, 1000, "Metal3")]}
    if reverse:
        offers["B"].reverse()

    def points(wiring, box, net, upward):
        if wiring.origin == 0:
            return offers[net]
        return [(2100, 0, "Metal2")] if net == "A" else [(2100, 0, "Metal2"), (2940, 0, "Metal2")]

    monkeypatch.setattr(cells, "reach", points)
    monkeypatch.setitem(cells.RECIPES, "lower", dataclasses.replace(cells.RECIPES["csa"], exits=("A", "B")))
    monkeypatch.setitem(cells.RECIPES, "upper", dataclasses.replace(cells.RECIPES["discriminator"], exits=("A", "B")))
    placed = {"lower": cells.Placed(lower_cell, kdb.Trans(), 0, False, {}, {}, cells.Wiring(0))}
    ways = cells._line_up(placed, 1, "upper", False, cells.Wiring(1), upper_cell.bbox(), lambda x: kdb.Trans(x, 4000))
    best = ways[0]
    print(f"{offers['B']}: best offset {best[0]}, links {[(l[0], l[1], l[2]) for l in best[1]]}")
    assert best[0] == 0
    assert sorted((l[0], l[1]) for l in best[1]) == [("A", 2100), ("B", 2940)]


def test_quiet_track_without_rails():
    tracks = route.assign_tracks({"Q": (0, 5000), "A": (0, 5000)}, spacing=route.Spacing(("Q",), 1))
    layout = [track.nets for track in tracks]
    print(f"no rails: tracks {layout}")
    assert layout == [["A"], [], ["Q"]]


@pytest.mark.parametrize("quiet, gap", [(False, 600), (True, 1200)])
def test_quiet_mim_island_stands_off_the_plate(quiet, gap):
    gds = new_layout()
    block = primitives.mim(gds, "cap", design.Device("cap", "cmim", 2.0, 2.0, 1), "TOP", "BOTTOM", quiet=quiet)
    metal5 = sorted(primitives.region(block.cell, "Metal5").each(), key=lambda p: p.bbox().left)
    plate, island = metal5[0].bbox(), metal5[-1].bbox()
    top = next(pin for pin in block.pins if pin.net == "TOP")
    print(f"quiet {quiet}: island {island.left - plate.right} nm off the plate, {island.width()} nm wide")
    assert island.left - plate.right == gap
    assert route.assign_columns([top], 0) is not None
