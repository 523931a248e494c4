"""Guard ring rule tests"""

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ometra import layout, netlist, pixel, rules

ROOT = Path(__file__).resolve().parent.parent

# Drawn layers of the test cases, as GDS layer and datatype
ACTIV, GATPOLY, CONT, METAL1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0)
PSD, NWELL, VIA1, METAL2_TEXT = (14, 0), (31, 0), (19, 0), (10, 25)

# Ring of the test cases: centre line from (-1160, -1640) to (3160, 2320) nm, 360 nm wide,
# so the sides measure 12 and 11 contact pitches of 360 nm
RING_X0, RING_Y0, RING_X1, RING_Y1 = -1160, -1640, 3160, 2320
RING_WIDTH = 360
PITCH = 360
CONTACT = 160
GRID = 5


@dataclasses.dataclass
class Ring:
    """One drawn ring, with the edits that a case makes to it."""
    dx: int = 0
    layers: tuple = ("Activ", "pSD", "Metal1", "Cont")
    cut: tuple = ()
    cut_width: int = GRID
    dropped: tuple = ()
    shifted: dict = dataclasses.field(default_factory=dict)
    well: bool = False
    grow: int = 0

    def corners(self):
        return (RING_X0 + self.dx - self.grow, RING_Y0 - self.grow, RING_X1 + self.dx + self.grow,
                RING_Y1 + self.grow)


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*spec)).insert(kdb.Box(x0, y0, x1, y1))


def transistor(cell, dx=0, gate="IN", label=True):
    """An NMOS with its gate tied up to a labelled Metal2 pad below the channel, shifted by dx."""
    box(cell, ACTIV, dx, 0, dx + 2000, 1000)
    box(cell, GATPOLY, dx + 935, -800, dx + 1065, 1180)
    box(cell, GATPOLY, dx + 800, -800, dx + 1200, -400)
    box(cell, CONT, dx + 920, -680, dx + 1080, -520)
    box(cell, METAL1, dx + 850, -750, dx + 1150, -450)
    box(cell, VIA1, dx + 905, -695, dx + 1095, -505)
    box(cell, METAL2, dx + 800, -800, dx + 1200, -400)
    for x in (300, 1540):
        box(cell, CONT, dx + x, 420, dx + x + CONTACT, 580)
        box(cell, METAL1, dx + x - 50, 370, dx + x + CONTACT + 50, 630)
    if label:
        cell.shapes(cell.layout().layer(*METAL2_TEXT)).insert(kdb.Text(gate, kdb.Trans(dx + 1000, -600)))


def contact_centres(ring):
    """Contacts every PITCH along the ring's centre line, corners included, after the case's edits."""
    x0, y0, x1, y1 = ring.corners()
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    centres = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        steps = (abs(bx - ax) + abs(by - ay)) // PITCH
        for step in range(steps):
            centres.append((ax + (bx - ax) * step // steps, ay + (by - ay) * step // steps))
    placed = []
    for index, (x, y) in enumerate(centres):
        if index in ring.dropped:
            continue
        shift = ring.shifted.get(index, 0)
        placed.append((x + shift, y) if y in (y0, y1) and x not in (x0, x1) else (x, y + shift))
    return placed


def draw_ring(cell, ring):
    """A p+ substrate contact ring, open where the case cuts it."""
    half = RING_WIDTH // 2
    x0, y0, x1, y1 = ring.corners()
    outer = kdb.Region(kdb.Box(x0 - half, y0 - half, x1 + half, y1 + half))
    inner = kdb.Region(kdb.Box(x0 + half, y0 + half, x1 - half, y1 - half))
    shapes = {
        "Activ": (ACTIV, outer - inner),
        "Metal1": (METAL1, outer - inner),
        "pSD": (PSD, outer.sized(30) - inner.sized(-30)),
    }

    # Cut the named layers across the right side, between two contacts
    y = y0 + 5 * PITCH + 150
    slot = kdb.Region(kdb.Box(x1 - 1000, y, x1 + 1000, y + ring.cut_width))
    for name, (spec, region) in shapes.items():
        if name in ring.layers:
            cell.shapes(cell.layout().layer(*spec)).insert(region - slot if name in ring.cut else region)
    if "Cont" in ring.layers:
        for x, y in contact_centres(ring):
            box(cell, CONT, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    if ring.well:
        box(cell, NWELL, x0 - 1000, y0 - 1000, x1 + 1000, y1 + 1000)


def write(path, devices, rings):
    """Write one case: devices as (dx, gate net, labelled), rings as Ring."""
    gds = kdb.Layout()
    gds.dbu = 0.001
    top = gds.create_cell("case")
    for dx, gate, labelled in devices:
        transistor(top, dx, gate, labelled)
    for ring in rings:
        draw_ring(top, ring)
    gds.write(str(path))
    return path


def judge(path):
    """Run the rule as the command line does, and return its exit status and output."""
    result = subprocess.run([sys.executable, "-m", "ometra.rules", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output.strip())
    return result.returncode, output


def assert_fails(path, *words):
    status, output = judge(path)
    assert status != 0
    assert f"rules: FAIL: {rules.RULE}" in output
    for word in words:
        assert word in output


def test_closed_ring_passes(tmp_path):
    print("check a closed ring at the kit's contact pitch")
    status, output = judge(write(tmp_path / "closed.gds", [(0, "IN", True)], [Ring()]))
    assert status == 0
    assert "rules: PASS" in output
    assert "guard ring" not in output

    # Compare the reported contact gap with the drawn pitch less one contact
    print(f"hand calculation: {PITCH} - {CONTACT} = {PITCH - CONTACT} nm between contacts")
    assert f"contacts at most {PITCH - CONTACT} nm apart" in output


@pytest.mark.parametrize("layers", [("Activ", "pSD", "Metal1"), ("Metal1",), ("Activ",), ("pSD",)])
def test_ring_with_one_grid_gap_fails(tmp_path, layers):
    print(f"cut {'+'.join(layers)} by one grid step of {GRID} nm, the narrowest gap that can be drawn")
    ring = Ring(cut=layers, cut_width=GRID)
    assert_fails(write(tmp_path / "cut.gds", [(0, "IN", True)], [ring]), "no closed ring")


def test_ring_cut_at_activ_spacing_fails(tmp_path):
    print("cut every ring layer by 210 nm, the smallest Activ spacing")
    ring = Ring(cut=("Activ", "pSD", "Metal1"), cut_width=210)
    assert_fails(write(tmp_path / "cut.gds", [(0, "IN", True)], [ring]), "no closed ring")


@pytest.mark.parametrize("missing", ["Metal1", "pSD", "Activ", "Cont"])
def test_ring_without_one_layer_fails(tmp_path, missing):
    print(f"draw the ring without {missing}")
    ring = Ring(layers=tuple(name for name in Ring().layers if name != missing))
    assert_fails(write(tmp_path / "layer.gds", [(0, "IN", True)], [ring]))


def test_one_contact_left_out_fails(tmp_path):
    print("leave one contact out of the bottom side")
    ring = Ring(dropped=(5,))
    assert_fails(write(tmp_path / "dropped.gds", [(0, "IN", True)], [ring]), f"more than {rules.MAX_CONT_GAP} nm")


def test_contact_gap_at_the_limit_passes(tmp_path):
    shift = rules.MAX_CONT_GAP - (PITCH - CONTACT)
    print(f"move one contact by {shift} nm, so that it lies {rules.MAX_CONT_GAP} nm from its neighbour")
    status, output = judge(write(tmp_path / "limit.gds", [(0, "IN", True)], [Ring(shifted={5: shift})]))
    assert status == 0
    assert f"contacts at most {rules.MAX_CONT_GAP} nm apart" in output


def test_contact_gap_past_the_limit_fails(tmp_path):
    shift = rules.MAX_CONT_GAP - (PITCH - CONTACT) + GRID
    print(f"move one contact by {shift} nm, one grid step past the limit")
    ring = Ring(shifted={5: shift})
    assert_fails(write(tmp_path / "past.gds", [(0, "IN", True)], [ring]), f"more than {rules.MAX_CONT_GAP} nm")


@pytest.mark.parametrize("bottom, top", [(100, 60), (60, 100)])
def test_widest_contact_gap_is_reported(tmp_path, bottom, top):
    print(f"widen one gap on the bottom side by {bottom} nm and one on the top side by {top} nm")
    ring = Ring(shifted={5: bottom, 30: top})
    status, output = judge(write(tmp_path / "gaps.gds", [(0, "IN", True)], [ring]))
    widest = PITCH - CONTACT + max(bottom, top)
    assert status == 0
    assert f"contacts at most {widest} nm apart" in output


@pytest.mark.parametrize("inner, outer", [((), (5,)), ((5,), ())])
def test_one_good_ring_of_two_passes(tmp_path, inner, outer):
    print(f"draw two nested rings, contacts left out at {inner or 'none'} inside and {outer or 'none'} outside")
    rings = [Ring(dropped=inner), Ring(dropped=outer, grow=2 * PITCH)]
    status, output = judge(write(tmp_path / "nested.gds", [(0, "IN", True)], rings))
    assert status == 0
    assert f"contacts at most {PITCH - CONTACT} nm apart" in output


def test_ring_in_nwell_fails(tmp_path):
    print("draw the ring inside an n-well, where it is no substrate contact")
    assert_fails(write(tmp_path / "well.gds", [(0, "IN", True)], [Ring(well=True)]), "no closed ring")


def test_ring_round_another_device_fails(tmp_path):
    print("ring the transistor on VB and leave the one on IN bare")
    devices = [(0, "IN", True), (6000, "VB", True)]
    assert_fails(write(tmp_path / "other.gds", devices, [Ring(dx=6000)]), "no closed ring")


@pytest.mark.parametrize("ringed", [0, 6000])
def test_every_input_device_needs_a_ring(tmp_path, ringed):
    print(f"draw two transistors on IN and ring only the one at dx = {ringed} nm")
    devices = [(0, "IN", True), (6000, "IN", True)]
    assert_fails(write(tmp_path / "two.gds", devices, [Ring(dx=ringed)]), "no closed ring")


def test_two_ringed_input_devices_pass(tmp_path):
    devices = [(0, "IN", True), (6000, "IN", True)]
    status, output = judge(write(tmp_path / "both.gds", devices, [Ring(), Ring(dx=6000)]))
    assert status == 0
    assert output.count("closed ring") == 2


def test_no_in_label_fails(tmp_path):
    print("label the gate net VB instead of IN")
    assert_fails(write(tmp_path / "unlabelled.gds", [(0, "VB", True)], [Ring()]), "no IN label")


def test_label_off_metal_fails(tmp_path):
    print("put the IN label where no metal lies")
    path = write(tmp_path / "off.gds", [(0, "VB", False)], [Ring()])
    gds = kdb.Layout()
    gds.read(str(path))
    gds.top_cell().shapes(gds.layer(*METAL2_TEXT)).insert(kdb.Text("IN", kdb.Trans(-5000, -5000)))
    gds.write(str(path))
    assert_fails(path, "lies on no metal")


def test_label_on_a_drain_fails(tmp_path):
    print("label a drain IN, so that no gate is on the net")
    path = write(tmp_path / "drain.gds", [(0, "VB", False)], [Ring()])
    gds = kdb.Layout()
    gds.read(str(path))
    gds.top_cell().shapes(gds.layer(8, 25)).insert(kdb.Text("IN", kdb.Trans(380, 500)))
    gds.write(str(path))
    assert_fails(path, "no transistor")


def test_hierarchy_is_followed(tmp_path):
    print("put the transistor in a child cell and the ring in the top cell")
    gds = kdb.Layout()
    gds.dbu = 0.001
    child = gds.create_cell("device")
    transistor(child, 0, "IN", True)
    top = gds.create_cell("case")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Trans.R180, 2000, 360)))
    draw_ring(top, Ring())
    path = tmp_path / "hierarchy.gds"
    gds.write(str(path))
    status, output = judge(path)
    assert status == 0


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.gds", "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(path, "empty")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(path, "cannot be read")


def test_truncated_file_fails(tmp_path):
    print("cut a good case off in the middle")
    whole = write(tmp_path / "whole.gds", [(0, "IN", True)], [Ring()]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(path)


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocells.gds"
    gds = kdb.Layout()
    gds.write(str(path))
    assert_fails(path, "0 top cells")


def test_no_argument_fails():
    status = rules.main([])
    assert status != 0


def test_one_bad_file_fails_the_run(tmp_path):
    good = write(tmp_path / "good.gds", [(0, "IN", True)], [Ring()])
    bad = write(tmp_path / "bad.gds", [(0, "IN", True)], [Ring(dropped=(5,))])
    for order in ([good, bad], [bad, good]):
        status = rules.main([str(path) for path in order])
        print(f"{[path.name for path in order]}: exit {status}")
        assert status == 1


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    layout.write_all(out)
    return out


@pytest.mark.parametrize("cell", ["csa", "channel"])
def test_generator_layouts_pass(drawn, cell):
    status, output = judge(drawn / f"{cell}.gds")
    assert status == 0

    # Work out the widest contact gap from the ring's size, as the generator deals its contacts
    gds = kdb.Layout()
    gds.read(str(drawn / f"{cell}.gds"))
    ring = kdb.Region(gds.cell("csa_input_ring").shapes(gds.layer(*ACTIV))).bbox()
    widest = 0
    for side in (ring.width(), ring.height()):
        length = side - RING_WIDTH
        pitch = length / (length // 350)
        widest = max(widest, math.ceil(pitch / GRID) * GRID - CONTACT)
    print(f"hand calculation: ring {ring.width()} by {ring.height()} nm, widest contact gap {widest} nm")
    assert f"contacts at most {widest} nm apart" in output


def placed_in(cell):
    """The cells that a cell places, the pixel's read from its written subcircuit."""
    if cell == "pixel":
        return [line.split()[-1] for line in pixel.pixel_subckt().splitlines() if line.startswith("X")]
    return [sub for sub, _ in netlist.SUBCELLS.get(cell, [])]


def gate_on_in(cell):
    """Whether a cell, or a cell it places, has a transistor whose gate is on IN."""
    own = any(len(nets) == 4 and nets[1] == "IN" for nets in netlist.CONNECTIONS.get(cell, {}).values())
    return own or any(gate_on_in(sub) for sub in placed_in(cell))


def test_make_rules_covers_every_cell_with_an_input():
    print("compare the Makefile's list with the cells that have a transistor gate on IN")
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^RINGED\s*:?=\s*(.*)$", text, re.M)
    assert found, "no RINGED list in the Makefile"
    listed = set(found.group(1).split())
    wanted = {cell for cell in [*netlist.PORTS, *pixel.PORTS] if gate_on_in(cell)}
    print(f"listed {sorted(listed)}, with a gate on IN {sorted(wanted)}")
    assert listed == wanted

    # The injection cell has an IN port but only a capacitor plate on it
    assert "IN" in netlist.PORTS["injection"] and not gate_on_in("injection")


def test_exit_status_tells_input_from_violation(tmp_path, monkeypatch, capsys):
    bad = write(tmp_path / "open.gds", [(0, "IN", True)], [Ring(cut=("Metal1",))])
    assert rules.main([str(bad)]) == 1
    assert rules.main([str(tmp_path / "absent.gds")]) == 2

    # Make the check itself crash, which must fail too
    def crash(path):
        raise ValueError("broken check")
    monkeypatch.setattr(rules, "check_file", crash)
    assert rules.main([str(bad)]) == 2
    output = capsys.readouterr().out
    print(output)
    assert "the check crashed" in output
