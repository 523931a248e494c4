"""Drawing primitives"""

import dataclasses

import klayout.db as kdb

from .. import kit

# GDS layer and datatype of every drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "Passiv": (9, 0),
    "prBoundary": (189, 4),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal2": (134, 25)}

# Metal stack from the bottom, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# Rule values in nm, from the kit's DRC deck
CONT = 160
CONT_SPACE = 180
ACTIV_CONT = 70
POLY_CONT = 70
CONT_POLY_ACTIV = 140
POLY_ACTIV = 70
POLY_SPACE = 180
M1_SPACE = 180
M1_ENDCAP = 50
VIA = 190
VIA_SPACE = 220
VIA_SIDE = 10
VIA_ENDCAP = 50
METAL_SPACE = 210
PSD_ACTIV = 30
TOPVIA = 420
TOPVIA_M5 = 100
TOPVIA_TM1 = 420
TM1_WIDTH = 1640
GRID = 5

DBU = 0.001


class LayoutError(RuntimeError):
    pass


def nm(value_um):
    """Micrometres to database units, snapped to the manufacturing grid."""
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


def new_layout():
    kit.pcell_library()
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box = kdb.Box(snap(x0), snap(y0), snap(x1), snap(y1))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, x, y):
    number, datatype = TEXT[metal]
    index = cell.layout().layer(number, datatype)
    cell.shapes(index).insert(kdb.Text(text, kdb.Trans(snap(x), snap(y))))


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def even_positions(start, stop, size, pitch):
    """Centres of as many items of size as fit evenly between start and stop."""
    room = stop - start
    if room < size:
        return []
    count = int((room - size) // pitch) + 1
    used = (count - 1) * pitch + size
    first = start + (room - used) // 2 + size // 2
    return [snap(first + i * pitch) for i in range(count)]


def via(cell, name, x, y, size=VIA):
    half = size // 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top, vertical=True):
    """Vias from metal bottom up to metal top at one point, with a landing pad on every metal between."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low > high:
        low, high = high, low
    for index in range(low, high):
        metal = METALS[index]
        via(cell, VIA_ABOVE[metal], x, y, TOPVIA if metal == "Metal5" else VIA)
        if low < index:
            landing_pad(cell, metal, x, y, vertical)


def landing_pad(cell, metal, x, y, vertical=True):
    """A pad of minimum area around one via, drawn long in one direction for the endcap rule."""
    across, along = 220, 720
    if not vertical:
        across, along = along, across
    return rect(cell, metal, x - across // 2, y - along // 2, x + across // 2, y + along // 2)


# Taps and rings

def tap_strip(cell, x0, x1, y0, kind, height=360, strap=True):
    """A p+ (kind "p") or n+ (kind "n") tap of Activ, Cont and Metal1, with a Metal2 strap along it."""
    y1 = y0 + height
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "Metal1", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "pSD", x0 - PSD_ACTIV, y0 - PSD_ACTIV, x1 + PSD_ACTIV, y1 + PSD_ACTIV)
    middle = (y0 + y1) // 2
    for x in even_positions(x0 + 100, x1 - 100, CONT, 360):
        via(cell, "Cont", x, middle, CONT)
    if strap:
        return metal_strap(cell, x0, x1, middle)
    return None


def metal_strap(cell, x0, x1, y, height=260, vias=True):
    """A Metal2 strap over Metal1 between x0 and x1, joined to it by Via1 along its length."""
    rect(cell, "Metal2", x0, y - height // 2, x1, y + height // 2)
    if vias:
        for x in even_positions(x0 + 60, x1 - 60, VIA, 500):
            via(cell, "Via1", x, y)
    return kdb.Box(x0, y - height // 2, x1, y + height // 2)


def ptap_ring(cell, inner, width=360):
    """A closed ring of p+ substrate contact around the box inner: Activ, pSD, Cont and Metal1 without a gap."""
    outer = inner.enlarged(width, width)
    ring = kdb.Region(outer) - kdb.Region(inner)
    for name in ("Activ", "Metal1"):
        cell.shapes(layer(cell.layout(), name)).insert(ring)
    implant = kdb.Region(outer.enlarged(PSD_ACTIV, PSD_ACTIV)) - kdb.Region(inner.enlarged(-PSD_ACTIV, -PSD_ACTIV))
    cell.shapes(layer(cell.layout(), "pSD")).insert(implant)

    # Walk the centre line corner to corner, spacing contacts evenly so no side has a wider gap
    half = width // 2
    corners = [(outer.left + half, outer.bottom + half), (outer.right - half, outer.bottom + half),
               (outer.right - half, outer.top - half), (outer.left + half, outer.top - half)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        steps = max(1, length // 350)
        for step in range(steps):
            via(cell, "Cont", snap(x0 + (x1 - x0) * step / steps), snap(y0 + (y1 - y0) * step / steps), CONT)
    return outer


# Devices

@dataclasses.dataclass
class Pin:
    """A place where the router may reach a net: a horizontal strip on metal from x0 to x1 at height y."""
    net: str
    metal: str
    x0: int
    x1: int
    y: int
    owner: str = ""

    def moved(self, trans):
        a = trans * kdb.Point(self.x0, self.y)
        b = trans * kdb.Point(self.x1, self.y)
        return Pin(self.net, self.metal, min(a.x, b.x), max(a.x, b.x), a.y, self.owner)


@dataclasses.dataclass
class Block:
    """A drawn cell with its footprint and pins in its own coordinates; straps face +y."""
    cell: kdb.Cell
    box: kdb.Box
    pins: list
    name: str = ""


def _param(value):
    return f"{round(value, 4):g}u"


def mos(layout, name, device, drain, gate, source, short=(), full=False):
    """One transistor: sources on the even strips, drains on the odd ones."""
    nets = [source if index % 2 == 0 else drain for index in range(device.ng + 1)]
    return fingers(layout, name, device, gate, nets, short, full)


def mirror_pair(layout, name, first, second, first_drain, second_drain, gate, source, short=(), full=False,
                second_gate=None):
    """Two transistors of one source, interdigitated in one PCell. Drains sit on the even strips, dealt so
    that each device gets its own finger count and the two centroids lie closest. The second device takes
    second_gate where it has a gate of its own."""
    if first.kind != second.kind or abs(first.l - second.l) > 1e-9 or abs(first.finger_w - second.finger_w) > 1e-9:
        raise LayoutError(f"{name}: only devices of one kind, length and finger width interdigitate")
    total = first.ng + second.ng
    even = list(range(0, total + 1, 2))
    count = {index: 1 if index in (0, total) else 2 for index in even}

    # Pick the drain strips of the first device
    best = None
    for mask in range(1 << len(even)):
        chosen = [index for bit, index in enumerate(even) if mask >> bit & 1]
        if sum(count[i] for i in chosen) != first.ng:
            continue
        others = [i for i in even if i not in chosen]
        if not others:
            continue
        centre = lambda strips: sum(i * count[i] for i in strips) / sum(count[i] for i in strips)
        score = (round(abs(centre(chosen) - centre(others)), 6), chosen)
        best = min(best, score) if best else score
    if best is None:
        raise LayoutError(f"{name}: {first.ng} and {second.ng} fingers cannot share drain strips evenly")
    chosen = best[1]
    nets = [source if index % 2 else (first_drain if index in chosen else second_drain) for index in range(total + 1)]
    merged = dataclasses.replace(first, name=name, w=round(first.w + second.w, 6), ng=total)

    # Give each finger the gate of the device whose drain strip it touches
    gates = gate
    if second_gate is not None and second_gate != gate:
        drains = [index + index % 2 for index in range(total)]
        gates = [gate if strip in chosen else second_gate for strip in drains]
    return fingers(layout, name, merged, gates, nets, short, full)


def fingers(layout, name, device, gate, nets, short=(), full=False):
    """Draw a PCell transistor with a contacted poly gate bar below and one Metal2 strap above for
    every net on its source and drain strips, nets[i] being the net of strip i from the left. A strap
    reaches at least to the device centre, to leave the router room, except for the nets in short.
    With full, every strap runs the whole width of the device. A list of two nets for gate gives each
    finger its own gate, drawn as a second bar below the first."""
    finger = device.w / device.ng
    if finger < 0.3 and round(finger * 1000) % 10:
        raise LayoutError(f"{name}: fingers of {finger:g} um are no multiple of 10 nm, so the kit's PCell draws no contacts")
    gates = [gate] * device.ng if isinstance(gate, str) else list(gate)
    if len(gates) != device.ng or len(set(gates)) > 2:
        raise LayoutError(f"{name}: {len(gates)} finger gates on {len(set(gates))} nets for ng={device.ng}; "
                          f"one or two gate nets, one per finger, can be drawn")
    if len(set(gates)) == 2 and device.l * 1000 < CONT + 2 * POLY_CONT:
        raise LayoutError(f"{name}: fingers of {device.l:g} um length are too short for a gate contact each")
    cell = layout.create_cell(name)
    pcell = layout.create_cell(device.kind, "SG13_dev", {"w": _param(device.w), "l": _param(device.l), "ng": str(device.ng)})
    if pcell is None:
        raise LayoutError(f"{name}: the kit has no {device.kind} PCell")
    cell.insert(kdb.CellInstArray(pcell.cell_index(), kdb.Trans()))

    # Read back what the PCell drew
    activ = region(pcell, "Activ").bbox()
    poly = sorted(region(pcell, "GatPoly").each(), key=lambda p: p.bbox().left)
    strips = sorted(region(pcell, "Metal1").each(), key=lambda p: p.bbox().left)
    if len(poly) != device.ng or len(strips) != device.ng + 1:
        raise LayoutError(f"{name}: the PCell drew {len(poly)} gates and {len(strips)} strips for ng={device.ng}")
    poly_box = region(pcell, "GatPoly").bbox()
    strip_bottom = min(s.bbox().bottom for s in strips)
    strip_top = max(s.bbox().top for s in strips)

    # Draw the gate bar under the fingers
    cont_top = min(activ.bottom - CONT_POLY_ACTIV, poly_box.bottom - POLY_CONT, strip_bottom - M1_SPACE - 70)
    cont_bottom = cont_top - CONT
    bar_x0, bar_x1 = min(activ.left, poly_box.left), max(activ.right, poly_box.right)
    gate_y = cont_bottom + CONT // 2
    if len(set(gates)) == 1:
        rect(cell, "GatPoly", bar_x0, cont_bottom - POLY_CONT, bar_x1, poly_box.bottom)
        for p in poly:
            box = p.bbox()
            rect(cell, "GatPoly", box.left, poly_box.bottom, box.right, box.bottom)
        for x in even_positions(bar_x0 + POLY_CONT, bar_x1 - POLY_CONT, CONT, 360):
            via(cell, "Cont", x, gate_y, CONT)
        rect(cell, "Metal1", bar_x0, gate_y - 150, bar_x1, gate_y + 150)
        for x in even_positions(bar_x0 + 60, bar_x1 - 60, VIA, 500):
            via(cell, "Via1", x, gate_y)
        pins = [_strap_pin(cell, gates[0], bar_x0, bar_x1, gate_y, "g")]
    else:
        pins = _split_gates(cell, poly, gates, poly_box.bottom, cont_bottom, gate_y)

    # Extend the strips up to one strap per net, drains first
    order = list(dict.fromkeys(nets[1::2] + nets[0::2]))
    for level, net in enumerate(order):
        y = strip_top + 200 + level * 480
        chosen = [s.bbox() for s, owner in zip(strips, nets) if owner == net]
        for box in chosen:
            centre = box.center().x
            rect(cell, "Metal1", box.left, box.bottom, box.right, y + 145)
            rect(cell, "Metal1", centre - 105, y - 145, centre + 105, y + 145)
            via(cell, "Via1", centre, y)
        x0 = chosen[0].center().x - 145
        x1 = chosen[-1].center().x + 145
        if full and net not in short:
            x0, x1 = min(x0, strips[0].bbox().center().x - 145), max(x1, strips[-1].bbox().center().x + 145)
        elif net not in short:
            x0, x1 = min(x0, activ.center().x), max(x1, activ.center().x)
        pins.append(_strap_pin(cell, net, x0, x1, y, f"sd{level}"))

    box = kdb.Box()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != LAYERS["NWell"][0]:
            box += cell.bbox(index)
    return Block(cell, box, pins, name)


def _split_gates(cell, poly, gates, poly_bottom, cont_bottom, gate_y):
    """Two gate bars under the fingers. The net of the middle finger takes a contact on each of its
    fingers and a Metal1 bar; the other net's fingers run on under that bar to a poly bar of their own."""
    near = gates[len(gates) // 2]
    far = next(net for net in gates if net != near)
    boxes = [p.bbox() for p in poly]
    head = cont_bottom - POLY_CONT

    # Contact the near fingers one by one and join them on Metal1
    chosen = [box for box, net in zip(boxes, gates) if net == near]
    for box in chosen:
        rect(cell, "GatPoly", box.left, head, box.right, poly_bottom)
        via(cell, "Cont", box.center().x, gate_y, CONT)
    pins = [_gate_bar(cell, near, chosen[0].left, chosen[-1].right, gate_y, "g")]

    # Run the far fingers down to their own bar, clear of the near heads
    chosen = [box for box, net in zip(boxes, gates) if net == far]
    bar_top = head - POLY_SPACE
    far_y = bar_top - POLY_CONT - CONT // 2
    x0, x1 = chosen[0].left, chosen[-1].right
    for box in chosen:
        rect(cell, "GatPoly", box.left, bar_top, box.right, poly_bottom)
    rect(cell, "GatPoly", x0, far_y - CONT // 2 - POLY_CONT, x1, bar_top)
    for x in even_positions(x0 + POLY_CONT, x1 - POLY_CONT, CONT, 360):
        via(cell, "Cont", x, far_y, CONT)
    pins.append(_gate_bar(cell, far, x0, x1, far_y, "g2"))
    return pins


def _gate_bar(cell, net, x0, x1, y, role):
    """A Metal1 bar over gate contacts, grown to hold at least one via up to its Metal2 strap."""
    grow = max(0, VIA + 120 - (x1 - x0))
    x0, x1 = x0 - snap(grow / 2), x1 + snap(grow / 2)
    rect(cell, "Metal1", x0, y - 150, x1, y + 150)
    for x in even_positions(x0 + 60, x1 - 60, VIA, 500):
        via(cell, "Via1", x, y)
    return _strap_pin(cell, net, x0, x1, y, role)


def _strap_pin(cell, net, x0, x1, y, role, least=1700):
    """A Metal2 strap, grown at both ends to `least` so that a few columns can reach it."""
    if x1 - x0 < least:
        grow = least - (x1 - x0)
        x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
    rect(cell, "Metal2", x0, y - 130, x1, y + 130)
    return Pin(net, "Metal2", snap(x0), snap(x1), y, f"{cell.name}.{role}")


def ringed(layout, block, name, net, clearance=450, width=360):
    """Wrap a block in a closed ptap ring tied to net, with a strap on the side facing +y."""
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans()))
    inner = block.box.enlarged(clearance, clearance)
    outer = ptap_ring(cell, inner, width)
    y = outer.top - width // 2
    strap = metal_strap(cell, outer.left, outer.right, y)
    pins = block.pins + [Pin(net, "Metal2", strap.left, strap.right, y, f"{name}.ring")]
    return Block(cell, outer.enlarged(PSD_ACTIV, PSD_ACTIV), pins, name)


def mim(layout, name, device, top_net, bottom_net, quiet=False):
    """A MIM capacitor from the kit's PCell. The top plate leaves on TopMetal1 for a Metal5 island at the
    right, outside the bottom plate; both plates are offered as Metal5 pins level with the centre. A quiet
    top plate gets a smaller island further off the bottom plate."""
    cell = layout.create_cell(name)
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": _param(device.w), "l": _param(device.l)})
    if pcell is None:
        raise LayoutError(f"{name}: the kit has no cmim PCell")
    cell.insert(kdb.CellInstArray(pcell.cell_index(), kdb.Trans()))
    plate = region(pcell, "Metal5").bbox()
    top_plate = region(pcell, "TopMetal1").bbox()
    y = snap(top_plate.center().y)

    # Draw the island and the top plate's exit to it. A quiet island is kept to what one column needs and
    # stands 1.2 um off, because its edge adds to the coupling that the exit brings across the plate's margin.
    if quiet:
        island = kdb.Box(plate.right + 1200, y - 350, plate.right + 2300, y + 350)
    else:
        island = kdb.Box(plate.right + 600, y - 600, plate.right + 1800, y + 600)
    rect(cell, "Metal5", island.left, island.bottom, island.right, island.top)
    x = island.center().x
    via(cell, "TopVia1", x, y, TOPVIA)
    rect(cell, "TopMetal1", top_plate.left, y - TM1_WIDTH // 2, x + TM1_WIDTH // 2, y + TM1_WIDTH // 2)

    pins = [
        Pin(top_net, "Metal5", island.left + 150, island.right - 150, y, f"{name}.top"),
        Pin(bottom_net, "Metal5", plate.left + 400, plate.right - 400, y, f"{name}.bottom"),
    ]
    return Block(cell, cell.bbox(), pins, name)
