"""Logic cell layout tests"""

import klayout.db as kdb
import pytest

from ometra import pixel
from ometra.layout import logic
from ometra.layout.primitives import LAYERS, LayoutError, new_layout

EDGE_CLEARANCE = 500


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Both cells as written to GDS and read back, with the pins that draw returned."""
    out = tmp_path_factory.mktemp("logic")
    logic.write_all(out)
    found, layouts = {}, []
    for name in logic.CELLS:
        _, pins = logic.draw(new_layout(), name)
        layout = kdb.Layout()
        layout.read(str(out / f"{name}.gds"))
        layouts.append(layout)
        found[name] = (layout.cell(name), pins)
    yield found


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("name", logic.CELLS)
def test_port_labels(written, name):
    cell, _ = written[name]
    for port in pixel.PORTS[name]:
        metal = "Metal1" if port in logic.RAILS else "Metal2"
        places = logic.labels(cell, metal).get(port, [])
        print(f"{name}: {port} labelled on {metal} at {places}")
        assert places, f"{name}: no {metal} label {port}"
        shapes = region(cell, metal)
        assert all(any(p.inside(kdb.Point(*place)) for p in shapes.each()) for place in places)


@pytest.mark.parametrize("name", logic.CELLS)
def test_pins_on_metal2(written, name):
    cell, pins = written[name]
    width = cell.bbox().width()
    for port, point in pins.items():
        shape = logic.pin_shape(cell, port, point).bbox()
        print(f"{name}: pin {port} at {point} on Metal2 {shape}")
        assert shape.left >= EDGE_CLEARANCE and shape.right <= width - EDGE_CLEARANCE
        assert 0 <= shape.bottom and shape.top <= logic.HEIGHT

        # Check that a Via2 fits with its end caps in one direction
        x, y = point
        assert shape.contains(kdb.Point(x - 100, y - 145)) and shape.contains(kdb.Point(x + 100, y + 145))


def test_pin_check_refuses(written):
    cell, pins = written["latch"]
    print("latch: pin check on a wrong port name and on a point off the metal")
    with pytest.raises(LayoutError):
        logic.pin_shape(cell, "DATA", pins["D"])
    with pytest.raises(LayoutError):
        logic.pin_shape(cell, "Q", pins["D"])
    with pytest.raises(LayoutError):
        logic.draw(new_layout(), "flip_flop")


def test_outline(written):
    boxes = {name: written[name][0].bbox() for name in logic.CELLS}
    for name, box in boxes.items():
        print(f"{name}: outline {box}")
        assert box.left == 0 and box.bottom == 0
    assert {box.height() for box in boxes.values()} == {logic.HEIGHT}


@pytest.mark.parametrize("name", logic.CELLS)
def test_rails_span_width(written, name):
    cell, _ = written[name]
    width = cell.bbox().width()
    metal = region(cell, "Metal1")
    for rail, box in (("VSS", kdb.Box(0, 0, width, logic.VSS_RAIL)),
                      ("VDDD", kdb.Box(0, logic.HEIGHT - logic.VDDD_RAIL, width, logic.HEIGHT))):
        print(f"{name}: {rail} rail {box}")
        assert (kdb.Region(box) - metal).is_empty()
        place = logic.labels(cell, "Metal1")[rail][0]
        assert box.contains(kdb.Point(*place))


@pytest.mark.parametrize("name", logic.CELLS)
def test_transistor_count(written, name):
    cell, _ = written[name]
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).count()
    print(f"{name}: {gates} gates drawn, {len(pixel.CONNECTIONS[name])} in the schematic")
    assert gates == len(pixel.CONNECTIONS[name])


@pytest.mark.parametrize("name", logic.CELLS)
def test_upper_metals_free(written, name):
    cell, _ = written[name]
    used = [layer for layer in ("Via2", "Metal3", "Via3", "Metal4", "Metal5") if not region(cell, layer).is_empty()]
    print(f"{name}: layers above Metal2 in use: {used or 'none'}")
    assert not used
