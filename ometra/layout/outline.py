"""Pixel outline of the channel"""

import dataclasses

import klayout.db as kdb

from .primitives import (LAYERS, METAL_SPACE, TEXT, TOPVIA, VIA, VIA_SPACE, LayoutError, label, layer, rect, region, snap, via,
                         via_stack)

# Room that the pixel keeps left of the channel for its logic cells and their lines, and the margin at its
# other three edges, in nm
LOGIC_WIDTH = 14300
EDGE = 500

# Ports led out on Metal5 to the channel's left edge, where the pixel's lines reach them: the ports that the
# logic drives or that switch first, then the bias lines and supplies. No line runs over the channel, because
# a line there crosses the Krummenacher loop's long devices and its bump pad, and at ss the CSA's slow peak
# moved past 50 ns with them.
LED = ["TRIM3", "TRIM2", "TRIM1", "TRIM0", "INJ_EN", "HIT", "VCAL", "VREF", "VBP_FOLD", "VBP_CAS", "VBN_OUT",
       "VBP_KRUM", "VBN_SINK", "VTH", "VBP_DISC", "VBP_TRIM", "VDDA", "VSS"]
LEAD = 300
LEAD_SPACE = 600

# Bump pad on TopMetal2 with its passivation opening, and the stack that joins it to IN
PAD = 8000
OPENING = 3800
PAD_CLEAR = 1000
TM1_PAD = 1900
TOPVIA2 = 900
TM2_STRAP = 2000
TM1_SPACE = 1640
SHIELD_OVERHANG = 5000
SHIELD_BELOW = 2000
OUT_CLEAR = 2000
GUARD = 2000
GUARD_GAP = 2000
GUARD_REACH = 3000

# Metal5 space beside a wide line with a long parallel run (M5.e)
M5_SPACE = 240

# Nets whose Metal4 and Metal5 the rises and leads keep SHORT_SPACE from, and the shield's drop QUIET_SPACE,
# because a run beside them couples along its whole length: a bias line at the least space beside OUT took 2 fF
# and moved the discriminator's kick into the CSA's peak.
QUIET = ("IN", "OUT")
QUIET_SPACE = 1500
SHORT_SPACE = 500

# Candidate steps along a track or wire
STEP = 50

# Farthest a lead rises or falls on Metal4 from its track before it runs out on Metal5
SHIFT = 16000


def pixel_box(box):
    """The pixel's outline around a channel whose own box is box, widened to whole 10 nm so that its centre,
    where the bump pad goes, lies on the grid."""
    odd_x = (box.width() + LOGIC_WIDTH + EDGE) % 10
    odd_y = (box.height() + 2 * EDGE) % 10
    return kdb.Box(box.left - LOGIC_WIDTH - odd_x, box.bottom - EDGE - odd_y, box.right + EDGE, box.top + EDGE)


class Room:
    """The metal already drawn in the channel on every layer the outline uses, with the outline's own, and
    which of it belongs to each labelled net, so that a drop may land on its own net's metal."""

    METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    VIAS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"]

    def __init__(self, cell):
        self.taken = {name: region(cell, name) for name in ("Metal3", "Metal4", "Metal5", "TopMetal1")}
        self.vias = region(cell, "Via2")
        self.own = self._nets(cell)
        self.pad = kdb.Region()
        self.keep = kdb.Region()
        self.strips = {}
        self.quiet = {}
        for name in ("Metal4", "Metal5"):
            self.quiet[name] = kdb.Region()
            for other in QUIET:
                self.quiet[name] += self.own.get(other, {}).get(name, kdb.Region())

    def _nets(self, cell):
        """{net: {layer: Region}} of every net labelled on Metal2, traced from the gates through the vias."""
        layout = cell.layout()
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        metals = {name: l2n.make_layer(layer(layout, name), name) for name in self.METALS}
        vias = [l2n.make_layer(layer(layout, name), name) for name in self.VIAS]
        text = l2n.make_text_layer(layout.layer(*TEXT["Metal2"]), "Metal2_text")
        for metal in metals.values():
            l2n.connect(metal)
        for below, via_layer, above in zip(self.METALS, vias, self.METALS[1:]):
            l2n.connect(metals[below], via_layer)
            l2n.connect(via_layer, metals[above])
        l2n.connect(metals["Metal2"], text)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(cell.name)
        found = {}
        for net in circuit.each_net():
            if net.name:
                found[net.name] = {name: l2n.shapes_of_net(net, metals[name], True) for name in self.METALS}
        return found

    def free(self, name, box, space=None, net=None, quiet_space=QUIET_SPACE):
        space = space or (M5_SPACE if name == "Metal5" else METAL_SPACE)
        near = kdb.Region(box.enlarged(space - 1, space - 1))
        hits = self.taken[name].interacting(near)
        if not hits.is_empty():
            own = self.own.get(net, {}).get(name, kdb.Region())
            if name == "Metal5" and net in self.strips:
                own = own + kdb.Region(self.strips[net])
            if not (hits - own).is_empty():
                return False

        # Keep away from the quiet nets on the same metal
        if name in ("Metal4", "Metal5") and net not in QUIET:
            return self.quiet[name].interacting(kdb.Region(box.enlarged(quiet_space - 1, quiet_space - 1))).is_empty()
        return True

    def landing(self, x, y, net):
        """Whether a Via2 and its Metal3 pad fit at (x, y) on a track of net: on a Via2 already there, where
        the net's own stub lands, or else clear of every other via and of all Metal3."""
        box = kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        near = self.vias.interacting(kdb.Region(box.enlarged(VIA_SPACE - 1, VIA_SPACE - 1)))
        if near.count() == 1 and near.bbox() == box:
            return self.free("Metal3", _pad3(x, y), net=net)
        return not near.count() and self.free("Metal3", _pad3(x, y))

    def take(self, name, box):
        self.taken[name].insert(box)


def _along(x0, x1):
    """Candidate centres along a track, from the middle outwards, so a drop stays clear of the track's ends."""
    low, high = x0 + 200, x1 - 200
    if low > high:
        return []
    middle = snap((low + high) / 2)
    found = [middle]
    for step in range(STEP, max(middle - low, high - middle) + STEP, STEP):
        found += [x for x in (middle - step, middle + step) if low <= x <= high]
    return found


def _pad3(x, y):
    return kdb.Box(x - 110, y - 360, x + 110, y + 360)


def _run_span(room, net, x, height):
    """The span of a Metal5 lead at height through x that stays clear of other metal, of the quiet nets, of the
    ground under the bump pad and of the room kept beside other leads. A lead that starts blocked gets (x, x)."""
    half = LEAD // 2
    band = kdb.Region(kdb.Box(-10**7, height - half - M5_SPACE + 1, 10**7, height + half + M5_SPACE - 1))

    # Clip the metal to the band first, because a merged wire's box can span far more than it covers
    others = (room.taken["Metal5"] & band) - (room.own.get(net, {}).get("Metal5", kdb.Region()) & band)
    edges = [polygon.bbox().enlarged(M5_SPACE, 0) for polygon in others.each()]
    edges += [polygon.bbox() for polygon in ((room.keep + room.pad.sized(PAD_CLEAR)) & band).each()]
    quiet_band = kdb.Region(kdb.Box(-10**7, height - half - SHORT_SPACE + 1, 10**7, height + half + SHORT_SPACE - 1))
    edges += [polygon.bbox().enlarged(SHORT_SPACE, 0) for polygon in (room.quiet["Metal5"] & quiet_band).each()]
    if any(box.left < x < box.right for box in edges):
        return x, x
    low = max((box.right for box in edges if box.right <= x), default=-10**7)
    high = min((box.left for box in edges if box.left >= x), default=10**7)
    return low, high


def _stub_spots(room, net):
    """Points along the net's own vertical Metal3 stubs where a Via3 and its pad fit."""
    found = []
    own = room.own.get(net, {}).get("Metal3", kdb.Region())
    for polygon in own.each():
        box = polygon.bbox()
        if box.width() > 300:
            continue
        x = box.center().x
        for y in range(snap(box.bottom + 400), snap(box.top - 400), STEP):
            if room.free("Metal3", _pad3(x, y), net=net):
                found.append((x, y))
    return found


def _reach(top, room, net, x0, x1, y, end):
    """Lead net out to end on Metal5: up to Metal4 at a free spot of its track (x0, x1, y) or of its own Metal3
    stubs, a rise on Metal4 to the nearest height where the lead runs free, and the lead. Returns the lead's
    Metal5 strip."""
    spots = [(x, y, True) for x in _along(x0, x1) if room.landing(x, y, net)]
    spots += [(x, height, False) for x, height in _stub_spots(room, net)]
    for shift in sorted(range(-SHIFT, SHIFT + STEP, STEP), key=abs):
        for x, start, on_track in spots:
            height = start + shift
            rise = kdb.Box(x - 110, min(start, height) - 360, x + 110, max(start, height) + 360)
            strip = kdb.Box(min(x, end) - 250, height - LEAD // 2, max(x, end) + 250, height + LEAD // 2)
            low, high = _run_span(room, net, x, height)
            if strip.left < low or strip.right > high or \
                    not room.free("Metal4", rise, net=net, quiet_space=SHORT_SPACE):
                continue

            # Draw the stack, the rise and the lead
            if on_track:
                via_stack(top, x, start, "Metal2", "Metal4")
            else:
                pad = _pad3(x, start)
                rect(top, "Metal3", pad.left, pad.bottom, pad.right, pad.top)
                via(top, "Via3", x, start)
            rect(top, "Metal4", rise.left, rise.bottom, rise.right, rise.top)
            via(top, "Via4", x, height)
            rect(top, "Metal5", strip.left, strip.bottom, strip.right, strip.top)
            for name, part in (("Metal3", _pad3(x, start)), ("Metal4", rise), ("Metal5", strip)):
                room.take(name, part)
            return strip
    raise LayoutError(f"outline: no free way leads the {net} track out on Metal5")


def _lead_ports(top, room, ports, box):
    """Lead each port in LED from its track to the channel's left edge on Metal5, each lead kept further from
    the others than the rules ask, so that leads do not couple along their runs. Returns their heights."""
    leads = {}
    for net in LED:
        x0, x1, y = ports[net]
        strip = room.strips[net] = _reach(top, room, net, x0, x1, y, box.left + 250)
        leads[net] = strip.center().y
        room.keep.insert(kdb.Box(box.left, leads[net] - LEAD_SPACE, box.right, leads[net] + LEAD_SPACE))
    return leads


def _bump(top, room, wires, outline):
    """Draw the bump pad at the pixel's centre and join it to the nearest free point of an IN wire."""
    centre = outline.center()
    best = None
    for x, low, high in wires:
        for y in range(snap(low + 600), snap(high - 600), STEP):
            metal5 = kdb.Box(x - 310, y - 310, x + 310, y + 310)
            metal1 = kdb.Box(x - TM1_PAD // 2, y - TM1_PAD // 2, x + TM1_PAD // 2, y + TM1_PAD // 2)
            if room.free("Metal5", metal5) and room.free("TopMetal1", metal1, TM1_SPACE):
                # Prefer a strap along the pad's lower edge, over the CSA, to one past the discriminator
                distance = abs(x - centre.x) + abs(y - (centre.y - PAD // 2 + TM2_STRAP // 2))
                if best is None or distance < best[0]:
                    best = (distance, x, y, metal5, metal1)
    if best is None:
        raise LayoutError("outline: no point of the IN wires is free for the bump pad's stack")
    _, x, y, metal5, metal1 = best

    # Stack Metal4 to TopMetal2 at that point
    via(top, "Via4", x, y)
    rect(top, "Metal5", metal5.left, metal5.bottom, metal5.right, metal5.top)
    via(top, "TopVia1", x, y, TOPVIA)
    rect(top, "TopMetal1", metal1.left, metal1.bottom, metal1.right, metal1.top)
    via(top, "TopVia2", x, y, TOPVIA2)

    # Run a strap to the pad and draw the pad with its opening
    half = TM2_STRAP // 2
    rect(top, "TopMetal2", min(x, centre.x) - half, y - half, max(x, centre.x) + half, y + half)
    rect(top, "TopMetal2", centre.x - half, min(y, centre.y) - half, centre.x + half, max(y, centre.y) + half)
    rect(top, "TopMetal2", centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2)
    rect(top, "Passiv", centre.x - OPENING // 2, centre.y - OPENING // 2, centre.x + OPENING // 2,
         centre.y + OPENING // 2)
    label(top, "TopMetal2", "IN", centre.x, centre.y)
    footprint = kdb.Region()
    for box in (kdb.Box(min(x, centre.x) - half, y - half, max(x, centre.x) + half, y + half),
                kdb.Box(centre.x - half, min(y, centre.y) - half, centre.x + half, max(y, centre.y) + half),
                kdb.Box(centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2)):
        footprint.insert(box)
    room.take("TopMetal1", metal1)
    return centre, footprint


def _shield(top, room, footprint, ground, switching):
    """Lay a TopMetal1 plate on VSS under the pad and its strap, from a little below the discriminator's row at
    switching upwards, wherever the MIM plates leave room, so that the discriminator couples into the plate
    and not into IN. An arm of TopMetal1 runs from the plate to the
    VSS lead, whose Metal5 strip is ground, and drops onto it."""
    plate = (footprint.sized(SHIELD_OVERHANG) & kdb.Region(room.box)) - room.taken["TopMetal1"].sized(TM1_SPACE)

    # Stand well off OUT's wiring and the feedback capacitor's plate, because every fF on OUT slows the peak
    for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        plate -= room.own.get("OUT", {}).get(name, kdb.Region()).sized(OUT_CLEAR)

    # Shield only what lies over the discriminator, which switches, and no more, because the plate adds to IN
    plate &= kdb.Region(kdb.Box(-10**7, switching - SHIELD_BELOW, 10**7, 10**7))
    plate = plate.sized(-TM1_PAD // 2).sized(TM1_PAD // 2).merged()
    if plate.is_empty():
        raise LayoutError("outline: no room for the shield under the bump pad")
    box = plate.bbox()
    half = TM1_PAD // 2
    y = ground.center().y
    for x in sorted(range(snap(ground.left + 400), snap(ground.right - 400), STEP),
                    key=lambda at: abs(at - box.center().x)):
        arm = kdb.Box(x - half, min(y - half, box.center().y), x + half, max(y + half, box.center().y))
        rest = kdb.Region(arm) - plate.sized(1)
        if not (kdb.Region(arm) & plate).count():
            continue
        drop = kdb.Box(x - 310, y - 310, x + 310, y + 310)
        if not all(room.free("TopMetal1", part.bbox(), TM1_SPACE) for part in rest.each()) or \
                not room.free("Metal5", drop, net="VSS"):
            continue

        # Draw the plate, its arm and the via onto the lead
        shapes = top.shapes(top.layout().layer(*LAYERS["TopMetal1"]))
        shapes.insert((plate + kdb.Region(arm)).merged())
        rect(top, "Metal5", drop.left, drop.bottom, drop.right, drop.top)
        room.take("Metal5", drop)
        via(top, "TopVia1", x, y, TOPVIA)
        _guard(top, plate, footprint)
        return plate
    raise LayoutError("outline: the shield under the bump pad finds no way to the VSS lead")


def _guard(top, plate, footprint):
    """Stand a grounded TopMetal2 bar beyond the pad's upper edge, on vias to the shield, which takes the
    fringe of the pad's edge off the discriminator above it."""
    pad = max((polygon.bbox() for polygon in footprint.each()), key=lambda box: box.height())
    bar = kdb.Box(pad.left - GUARD_REACH, pad.top + GUARD_GAP, pad.right + GUARD_REACH, pad.top + GUARD_GAP + GUARD)
    bar = (kdb.Region(bar) & plate).bbox()
    if bar.height() < GUARD or bar.width() < TOPVIA2 + 2 * 500:
        raise LayoutError("outline: the shield leaves no room for the guard bar above the bump pad")
    rect(top, "TopMetal2", bar.left, bar.bottom, bar.right, bar.top)

    # Drop the bar onto the shield wherever a via keeps its enclosure
    inside = plate.sized(-(TOPVIA2 // 2 + 500))
    y = bar.center().y
    for x in range(bar.left + 950, bar.right - 950 + 1, TOPVIA2 + 1100):
        if kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)).inside(inside).count():
            via(top, "TopVia2", x, y, TOPVIA2)


@dataclasses.dataclass
class Drawn:
    """The pixel's outline, the heights of the leads at the channel's left edge and the bump pad's centre."""
    box: kdb.Box
    leads: dict
    centre: kdb.Point


def draw(top, ports, wires, switching):
    """Draw the pixel's outline over the channel cell top: the leads of its ports and the bump pad with its
    shield. ports holds the track (x0, x1, y) of every port, wires the
    Metal4 wires of IN as (x, bottom, top), switching the lower edge of the discriminator's row. Returns what
    was drawn as a Drawn."""
    box = top.bbox()
    outline = pixel_box(box)
    room = Room(top)
    room.box = box
    centre = outline.center()
    room.pad = kdb.Region(kdb.Box(centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2))
    leads = _lead_ports(top, room, ports, box)
    centre, footprint = _bump(top, room, wires, outline)
    _shield(top, room, footprint, room.strips["VSS"], switching)
    return Drawn(outline, leads, centre)
