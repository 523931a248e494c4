"""Pixel netlist and layout"""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ometra import design, netlist, pixel
from ometra.layout import pixel as pixel_layout
from ometra.layout.primitives import LAYERS, TEXT, new_layout
from test_netlist import subckt_body

ROOT = Path(__file__).resolve().parent.parent

# Devices of each logic cell as planned: the latch with its strobe inverter, the driver with its NOR
PLANNED = {"latch": 12, "hit_driver": 6}

# Ports that leave at the bottom edge only, and the one on the bump pad
BOTTOM_ONLY = {"HIT_OUT"}
PAD = "IN"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    return {path.stem: path.read_text() for path in netlist.write_all(out)}


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    yield pixel_layout.pixel_cell(layout, design.load())


# Netlists

@pytest.mark.parametrize("cell", sorted(PLANNED))
def test_logic_cell_netlist(written, cell):
    ports, body = subckt_body(written[cell], cell)
    print(f"{cell}: ports {ports}, {len(body)} devices")
    assert ports == pixel.PORTS[cell]
    assert len(body) == PLANNED[cell]
    for line in body:
        words = line.split()
        assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert not re.search(r"\bm=", line), f"{cell}: a multiplier in {line}"
        assert "ng=1" in words

    # Check that every PMOS sits in the digital supply's well
    for line in body:
        words = line.split()
        assert words[4] == ("VDDD" if words[5] == "sg13_lv_pmos" else "VSS")


def test_pixel_places_the_channel_the_latches_and_the_driver(written):
    ports, body = subckt_body(written["pixel"], "pixel")
    print(f"pixel: {len(body)} instances")
    assert ports == pixel.PORTS["pixel"]
    assert body[0] == "XCHANNEL " + " ".join(netlist.PORTS["channel"]) + " channel"
    latches = [line.split() for line in body if line.endswith(" latch")]
    assert [words[3] for words in latches] == pixel.DATA
    assert [words[5] for words in latches] == pixel.BITS
    assert all(words[1:3] == ["VDDD", "VSS"] and words[4] == "STROBE" for words in latches)
    assert body[-1] == "XDRIVER VDDD VSS HIT MASK HIT_OUT hit_driver"

    # Keep the channel off the digital supply
    assert "VDDD" not in body[0].split()


def readme_ports(text):
    """The pixel's ports in the order of the README's table."""
    found = re.search(r"^### Pixel ports\n(.*?)(?=^#)", text, re.S | re.M)
    if not found:
        raise ValueError("the README has no section 'Pixel ports'")
    ports = re.findall(r"^\| `([A-Z0-9_]+)` \|", found.group(1), re.M)
    if not ports:
        raise ValueError("the section 'Pixel ports' holds no table of ports")
    return ports


def test_port_order_matches_the_readme():
    ports = readme_ports((ROOT / "README.md").read_text())
    print(f"README: {ports}")
    assert ports == pixel.PORTS["pixel"]


def test_readme_port_check_sees_a_swap_and_a_missing_table():
    text = (ROOT / "README.md").read_text()
    swapped = text.replace("| `D_TRIM3` |", "| `SWAP` |").replace("| `D_TRIM2` |", "| `D_TRIM3` |")
    swapped = swapped.replace("| `SWAP` |", "| `D_TRIM2` |")
    assert readme_ports(swapped) != pixel.PORTS["pixel"]
    with pytest.raises(ValueError):
        readme_ports(text.replace("### Pixel ports", "### Ports of the pixel"))


# Layout

def port_shapes(cell):
    """{port: (label point, box of the metal polygon under it)} of the labels in the top cell."""
    layout = cell.layout()
    found = {}
    for metal in ("Metal4", "TopMetal2"):
        shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        for shape in cell.shapes(layout.layer(*TEXT[metal])).each():
            point = kdb.Point(shape.text.x, shape.text.y)
            under = [polygon.bbox() for polygon in shapes.each() if polygon.inside(point)]
            if not under:
                raise ValueError(f"the label {shape.text.string} is on no {metal}")
            found[shape.text.string] = (point, under[0])
    return found


def edge_faults(cell):
    """What keeps the tiler from abutting the pixel: a port missing, a line that stops short of an edge it must
    reach, or a bottom label away from the bottom edge."""
    box = cell.bbox()
    shapes = port_shapes(cell)
    faults = [f"{port} has no label" for port in pixel.PORTS["pixel"] if port not in shapes]
    for port, (point, line) in shapes.items():
        if port == PAD:
            continue
        if line.bottom != box.bottom or point.y - box.bottom > 1000:
            faults.append(f"{port} does not reach the bottom edge")
        if port not in BOTTOM_ONLY and line.top != box.top:
            faults.append(f"{port} does not reach the top edge")
        if port in BOTTOM_ONLY and line.top == box.top:
            faults.append(f"{port} runs on to the top edge")
    return faults


def test_ports_on_the_edges_the_tiler_abuts(drawn):
    shapes = port_shapes(drawn)
    print(f"pixel {drawn.dbbox()}: {len(shapes)} port labels")
    assert sorted(shapes) == sorted(pixel.PORTS["pixel"])
    assert edge_faults(drawn) == []


def test_edge_check_sees_a_short_line_and_a_lost_label(drawn):
    layout = drawn.layout()
    copy = layout.create_cell("pixel_short")
    copy.copy_shapes(drawn)
    for instance in drawn.each_inst():
        copy.insert(instance)

    # Cut the D_MASK line 5 nm short of the top edge, and drop the STROBE label
    _, line = port_shapes(drawn)["D_MASK"]
    metal4 = copy.shapes(layout.layer(*LAYERS["Metal4"]))
    metal4.insert(kdb.Box(line.left, drawn.bbox().top - 5, line.right, drawn.bbox().top))
    cut = kdb.Region(metal4) - kdb.Region(kdb.Box(line.left, drawn.bbox().top - 5, line.right, drawn.bbox().top))
    metal4.clear()
    metal4.insert(cut)
    texts = copy.shapes(layout.layer(*TEXT["Metal4"]))
    for shape in list(texts.each()):
        if shape.text.string == "STROBE":
            texts.erase(shape)
    faults = edge_faults(copy)
    print(f"faults: {faults}")
    assert "D_MASK does not reach the top edge" in faults
    assert "STROBE has no label" in faults


def test_bump_pads_keep_one_grid_in_every_orientation(drawn):
    point, _ = port_shapes(drawn)[PAD]
    openings = kdb.Region(drawn.begin_shapes_rec(drawn.layout().layer(*LAYERS["Passiv"])))
    pad = next(polygon.bbox() for polygon in openings.each() if polygon.inside(point))
    box = drawn.bbox()
    print(f"pad at {pad.center()}, pixel centre {box.center()}")
    assert abs(pad.center().x - box.center().x) <= 5 and abs(pad.center().y - box.center().y) <= 5

    # Mirror the four pixels of a group about its centre lines and find every pad on the pitch grid
    width, height = box.width(), box.height()
    for column, row, trans in ((0, 0, kdb.Trans()), (1, 0, kdb.Trans(kdb.Trans.M90, 2 * width, 0)),
                               (0, 1, kdb.Trans(kdb.Trans.M0, 0, 2 * height)),
                               (1, 1, kdb.Trans(kdb.Trans.R180, 2 * width, 2 * height))):
        centre = trans.trans(pad.center())
        assert (centre.x, centre.y) == (column * width + width // 2, row * height + height // 2)
