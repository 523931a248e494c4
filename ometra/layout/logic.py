"""Configuration logic layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import pixel
from .primitives import (ACTIV_CONT, CONT, CONT_POLY_ACTIV, CONT_SPACE, LAYERS, M1_SPACE, METAL_SPACE, TEXT, VIA,
                         VIA_ENDCAP, LayoutError, even_positions, label, new_layout, nm, rect, via)

# Rows and rails in nm, shared by both cells so that they stack at one pitch. Every shape lies inside the
# outline, so a cell alone is clean and two cells that share a rail edge merge their wells and implants.
HEIGHT = 4580
VSS_RAIL = 390
VDDD_RAIL = 500
N_BOTTOM = 735
P_TOP = 3710

# Taps. The p+ tap stands 105 nm off the edge so that two abutting taps keep the 210 nm Activ space;
# the n+ tap stands 240 nm off it because the well alone must enclose it by that much.
TAP = 300
TAP_INSET = 240
VSS_TAP = 105

# Columns and tracks. Contact and gate columns alternate every 255 nm, the closest that the contact to
# gate space allows, and the outer columns stay 605 nm in so that their M2 pins keep 500 nm off the sides.
STEP = 255
FIRST = 605
MARGIN = 605
TRACK = 400
GATE = 130
GATE_ENDCAP = 180
ACTIV_EXTENSION = 230
HEAD = 300
WIRE = 210
PIN_LENGTH = 690
ACTIV_END = ACTIV_CONT + CONT // 2
VIA_REACH = VIA // 2 + VIA_ENDCAP

# A pad that carries only a contact and a via is grown to a little over the 0.09 um2 Metal1 minimum
PAD_AREA = 92_400

# Implant and well clearances
PSD_GATE = 300
PSD_TIE = 30
PSD_N_TIE = 30
WELL_ACTIV = 310

CELLS = ["latch", "hit_driver"]
RAILS = ("VDDD", "VSS")


def column(k):
    return FIRST + k * STEP


def cell_width(last):
    return column(last) + MARGIN


def tracks(n_pads, p_pads, n_top, p_bottom, count):
    """count M1 track centres between the rows, clear of the diffusion pads (low, high) below and
    above, and far enough from Activ for a gate contact on every track."""
    low = max(max(high for _, high in n_pads) + M1_SPACE + WIRE // 2, n_top + CONT_POLY_ACTIV + CONT // 2)
    high = min(min(low for low, _ in p_pads) - M1_SPACE - WIRE // 2, p_bottom - CONT_POLY_ACTIV - CONT // 2)
    spare = high - low - (count - 1) * TRACK
    if spare < 0:
        raise LayoutError(f"{count} tracks need {-spare} nm more between the rows")

    # Centre the tracks on the 5 nm grid
    start = low + spare // 10 * 5
    return [start + index * TRACK for index in range(count)]


# Frame

def frame(cell, width):
    """Both rails with their taps and the tap's p+ implant."""
    n_tap = HEIGHT - TAP_INSET - TAP
    rect(cell, "Activ", TAP_INSET, VSS_TAP, width - TAP_INSET, VSS_TAP + TAP)
    rect(cell, "Activ", TAP_INSET, n_tap, width - TAP_INSET, n_tap + TAP)
    for x in even_positions(TAP_INSET + ACTIV_CONT, width - TAP_INSET - ACTIV_CONT, CONT, 360):
        via(cell, "Cont", x, VSS_TAP + TAP // 2, CONT)
        via(cell, "Cont", x, n_tap + TAP // 2, CONT)
    rect(cell, "pSD", 0, 0, width, VSS_TAP + TAP + PSD_TIE)
    rect(cell, "Metal1", 0, 0, width, VSS_RAIL)
    rect(cell, "Metal1", 0, HEIGHT - VDDD_RAIL, width, HEIGHT)
    label(cell, "Metal1", "VSS", width // 2, VSS_RAIL // 2)
    label(cell, "Metal1", "VDDD", width // 2, HEIGHT - VDDD_RAIL // 2)


def p_row(cell, width, bottom):
    """pSD and NWell for a p-channel row whose lowest Activ edge is at bottom."""
    top = HEIGHT - TAP_INSET - TAP - PSD_N_TIE
    if top < P_TOP + PSD_GATE:
        raise LayoutError("the p-channel implant does not clear the well tap")
    rect(cell, "pSD", 0, bottom - PSD_GATE, width, top)
    rect(cell, "NWell", 0, bottom - WELL_ACTIV, width, HEIGHT)


# Devices

def activ(cell, first, last, y0, y1, left=None):
    """Diffusion from contact column first to last, or from x=left when it joins a narrower run."""
    x0 = column(first) - ACTIV_END if left is None else left
    rect(cell, "Activ", x0, y0, column(last) + ACTIV_END, y1)


def gate(cell, k, y0, y1):
    x = column(k)
    rect(cell, "GatPoly", x - GATE // 2, y0, x + GATE // 2, y1)


def head(cell, k, y):
    """A contacted poly head on gate column k at track y."""
    x = column(k)
    rect(cell, "GatPoly", x - HEAD // 2, y - HEAD // 2, x + HEAD // 2, y + HEAD // 2)
    via(cell, "Cont", x, y, CONT)


def wire(cell, y, first, last):
    """An M1 track between the centres of columns first and last, with end caps past both."""
    rect(cell, "Metal1", column(first) - HEAD // 2, y - WIRE // 2, column(last) + HEAD // 2, y + WIRE // 2)


def via1(cell, k, y):
    via(cell, "Via1", column(k), y, VIA)


def contact(cell, k, ys, rail=None, toward=0):
    """Diffusion contacts at ys on column k with their M1 pad. A rail net runs its pad into the rail;
    any other pad grows away from the middle (toward -1 below, +1 above) to the M1 area minimum."""
    x = column(k)
    for y in ys:
        via(cell, "Cont", x, y, CONT)
    low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
    if rail == "VSS":
        low = 0
    elif rail == "VDDD":
        high = HEIGHT
    else:
        grow = max(0, -(-PAD_AREA // WIRE) - (high - low))
        if toward < 0:
            low -= grow
        else:
            high += grow
    rect(cell, "Metal1", x - WIRE // 2, low, x + WIRE // 2, high)
    return low, high


def strap(cell, k, y0, y1):
    """A vertical M2 strap on column k between two Via1 centres."""
    x = column(k)
    y0, y1 = sorted((y0, y1))
    rect(cell, "Metal2", x - WIRE // 2, y0 - VIA_REACH, x + WIRE // 2, y1 + VIA_REACH)
    via1(cell, k, y0)
    via1(cell, k, y1)


def pin(cell, pins, port, x, y):
    """Label a port on M2 at (x, y) and offer that point for a Via2 from above."""
    label(cell, "Metal2", port, x, y)
    pins[port] = (x, y)


def pin_pad(cell, pins, port, k, y, via_y):
    """A vertical M2 pin pad on column k centred at y, reached by a Via1 at via_y."""
    x = column(k)
    rect(cell, "Metal2", x - WIRE // 2, y - PIN_LENGTH // 2, x + WIRE // 2, y + PIN_LENGTH // 2)
    via1(cell, k, via_y)
    pin(cell, pins, port, x, y)


# Latch

def latch(layout):
    """Strobe inverter, pass gate, store inverter, clocked hold inverter and output inverter.

    Columns from the left: D, pass, STORE, clocked hold, HOLD, hold data, rails, strobe, STROBE_B,
    a break, STORE_B, store, rails, output, Q. The pass and clocked gates swap their STROBE and STROBE_B
    halves, so STROBE crosses between them in poly and STROBE_B on two M1 tracks."""
    cell = layout.create_cell("latch")
    width = cell_width(14)
    frame(cell, width)
    devices = sizes("latch").values()
    widths = {kind: {nm(device.w) for device in devices if device.kind == kind} for kind in ("nmos", "pmos")}
    if any(len(found) != 1 for found in widths.values()):
        raise LayoutError(f"latch: one width per row can be drawn, the schematic has {widths}")
    n_top, p_bottom = N_BOTTOM + widths["nmos"].pop(), P_TOP - widths["pmos"].pop()
    p_row(cell, width, p_bottom)
    n_bottom_poly, p_top_poly = N_BOTTOM - GATE_ENDCAP, P_TOP + GATE_ENDCAP

    # Draw both diffusion rows with a break after STROBE_B
    for first, last in ((0, 8), (10, 14)):
        activ(cell, first, last, N_BOTTOM, n_top)
        activ(cell, first, last, p_bottom, P_TOP)

    # Contact the diffusion
    n_ys, p_ys = contact_rows(N_BOTTOM, n_top), contact_rows(p_bottom, P_TOP)
    n_y, p_y = middle(n_ys), middle(p_ys)
    n_pads = {k: contact(cell, k, n_ys, toward=-1) for k in (0, 2, 8, 10, 14)}
    p_pads = {k: contact(cell, k, p_ys, toward=1) for k in (0, 2, 8, 10, 14)}
    for k in (6, 12):
        contact(cell, k, n_ys, "VSS")
        contact(cell, k, p_ys, "VDDD")
    t1, t2, t3, t4, t5 = tracks(n_pads.values(), p_pads.values(), n_top, p_bottom, 5)

    # Draw the plain gates: hold data, strobe, store and output
    for k, y in ((5, t4), (7, t2), (11, t3), (13, t4)):
        gate(cell, k, n_bottom_poly, p_top_poly)
        head(cell, k, y)

    # Cross STROBE in poly from the pass gate's n half to the clocked gate's p half
    gate(cell, 1, n_bottom_poly, t4 + GATE // 2)
    rect(cell, "GatPoly", column(1) - GATE // 2, t4 - GATE // 2, column(3) + GATE // 2, t4 + GATE // 2)
    gate(cell, 3, t4 - GATE // 2, p_top_poly)
    head(cell, 1, t2)

    # Give the STROBE_B halves their own heads, below and above the crossing
    gate(cell, 3, n_bottom_poly, t1)
    head(cell, 3, t1)
    gate(cell, 1, t5, p_top_poly)
    head(cell, 1, t5)

    # Route the tracks
    wire(cell, t1, 3, 8)
    wire(cell, t2, 1, 7)
    wire(cell, t3, 2, 11)
    wire(cell, t4, 5, 13)
    wire(cell, t5, 1, 8)

    # Join each diffusion net's rows on M2 and drop to its track
    for k in (0, 2, 8, 10, 14):
        strap(cell, k, n_y, p_y)
    via1(cell, 8, t1)
    via1(cell, 8, t5)
    via1(cell, 2, t3)
    via1(cell, 10, t4)

    # Offer D and Q on their straps level with the middle track, STROBE on a pad of its own
    pins = {}
    pin(cell, pins, "D", column(0), t3)
    pin_pad(cell, pins, "STROBE", 5, t2, t2)
    pin(cell, pins, "Q", column(14), t3)
    return cell, pins


# Hit driver

def hit_driver(layout):
    """Input inverter and NOR2. Columns from the left: HIT_B, sense, rails, mask, HIT_OUT or MASK_P,
    drive, VSS or HIT_OUT. The sense pair is narrower than the NOR, so both rows widen at the rail column."""
    cell = layout.create_cell("hit_driver")
    width = cell_width(6)
    frame(cell, width)
    found = sizes("hit_driver")
    narrow_n, wide_n = nm(found["sense_n"].w), nm(found["drive_n"].w)
    narrow_p, wide_p = nm(found["sense_p"].w), nm(found["drive_p"].w)
    if (nm(found["mask_n"].w), nm(found["mask_p"].w)) != (wide_n, wide_p) or narrow_n > wide_n or narrow_p > wide_p:
        raise LayoutError("hit_driver: the NOR's devices must share one width per row, no narrower than the inverter's")
    p_row(cell, width, P_TOP - wide_p)
    n_bottom_poly, p_top_poly = N_BOTTOM - GATE_ENDCAP, P_TOP + GATE_ENDCAP

    # Widen the rows past the rail column, 230 nm clear of the mask gate
    step = column(3) - GATE // 2 - ACTIV_EXTENSION
    activ(cell, 0, 2, N_BOTTOM, N_BOTTOM + narrow_n)
    activ(cell, 2, 6, N_BOTTOM, N_BOTTOM + wide_n, left=step)
    activ(cell, 0, 2, P_TOP - narrow_p, P_TOP)
    activ(cell, 2, 6, P_TOP - wide_p, P_TOP, left=step)

    # Contact the diffusion
    n_narrow, n_wide = contact_rows(N_BOTTOM, N_BOTTOM + narrow_n), contact_rows(N_BOTTOM, N_BOTTOM + wide_n)
    p_narrow, p_wide = contact_rows(P_TOP - narrow_p, P_TOP), contact_rows(P_TOP - wide_p, P_TOP)
    n_pads = [contact(cell, 0, n_narrow, toward=-1), contact(cell, 4, n_wide, toward=-1)]
    p_pads = [contact(cell, 0, p_narrow, toward=1), contact(cell, 6, p_wide, toward=1)]
    contact(cell, 2, n_narrow, "VSS")
    contact(cell, 6, n_wide, "VSS")
    contact(cell, 2, p_narrow, "VDDD")
    t1, t2, t3 = tracks(n_pads, p_pads, N_BOTTOM + wide_n, P_TOP - wide_p, 3)

    # Draw the gates: sense, mask and drive
    for k, y in ((1, t2), (3, t3), (5, t1)):
        gate(cell, k, n_bottom_poly, p_top_poly)
        head(cell, k, y)

    # Route HIT_B on M1, and HIT_OUT on M2 from the n row's drain to the p row's
    strap(cell, 0, middle(n_narrow), middle(p_narrow))
    via1(cell, 0, t1)
    wire(cell, t1, 0, 5)
    x4, x6 = column(4), column(6)
    n_via, p_via = middle(n_wide), middle(p_wide)
    rect(cell, "Metal2", x4 - WIRE // 2, n_via - VIA_REACH, x4 + WIRE // 2, t1 + WIRE // 2)
    rect(cell, "Metal2", x4 - WIRE // 2, t1 - WIRE // 2, x6 + WIRE // 2, t1 + WIRE // 2)
    rect(cell, "Metal2", x6 - WIRE // 2, t1 - WIRE // 2, x6 + WIRE // 2, p_via + VIA_REACH)
    via1(cell, 4, n_via)
    via1(cell, 6, p_via)

    # Bring HIT and MASK out to pin pads clear of the HIT_OUT strap
    pins = {}
    wire(cell, t2, 1, 2)
    pin_pad(cell, pins, "HIT", 2, t2, t2)
    wire(cell, t3, 3, 4)
    mask_y = t1 + WIRE // 2 + METAL_SPACE + PIN_LENGTH // 2
    if mask_y + PIN_LENGTH // 2 < t3 + VIA_REACH:
        raise LayoutError("the MASK pin pad does not reach its via")
    pin_pad(cell, pins, "MASK", 4, mask_y, t3)
    pin(cell, pins, "HIT_OUT", x6, (t1 + p_via) // 2)
    return cell, pins


def sizes(name):
    """The schematic's devices of a cell, refused unless they are single minimum-length fingers."""
    found = pixel.devices(name)
    for device in found.values():
        if nm(device.l) != GATE or device.ng != 1:
            raise LayoutError(f"{name}: {device.name} has l={device.l:g} um and ng={device.ng}; "
                              f"the cell draws one finger of {GATE} nm")
    return found


def contact_rows(y0, y1):
    """Contact centres at the densest pitch that fits between Activ edges y0 and y1."""
    first, last = y0 + ACTIV_END, y1 - ACTIV_END
    count = (last - first) // (CONT + CONT_SPACE) + 1
    if count == 1:
        return [(first + last) // 2]
    pitch = (last - first) // (count - 1)
    return [first + index * pitch for index in range(count)]


def middle(values):
    return values[len(values) // 2]


DRAWERS = {"latch": latch, "hit_driver": hit_driver}


def draw(layout, name):
    """Draw a logic cell into layout: (cell, {port: (x, y) nm of its M2 pin}) for every port but the rails."""
    if name not in DRAWERS:
        raise LayoutError(f"no logic cell named {name}; known: {', '.join(DRAWERS)}")
    cell, pins = DRAWERS[name](layout)
    expected = [port for port in pixel.PORTS[name] if port not in RAILS]
    if sorted(pins) != sorted(expected):
        raise LayoutError(f"{name}: pins {sorted(pins)} differ from the ports {expected}")
    return cell, pins


# Checks

def labels(cell, metal):
    """{text: [(x, y)]} of the labels on one metal's text layer."""
    found = {}
    index = cell.layout().layer(*TEXT[metal])
    for shape in cell.each_shape(index):
        if shape.is_text():
            text = shape.text
            found.setdefault(text.string, []).append((text.x, text.y))
    return found


def pin_shape(cell, port, point):
    """The M2 polygon under a pin point that also holds the port's label; raises if there is none."""
    metal = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS["Metal2"]))).merged()
    places = labels(cell, "Metal2").get(port)
    if not places:
        raise LayoutError(f"{cell.name}: no Metal2 label {port}")
    x, y = point
    for polygon in metal.each():
        if polygon.inside(kdb.Point(x, y)) and any(polygon.inside(kdb.Point(*place)) for place in places):
            return polygon
    raise LayoutError(f"{cell.name}: pin {port} at {point} is on no Metal2 shape labelled {port}")


def write_all(out_dir):
    """Write latch.gds and hit_driver.gds into out_dir; returns the paths."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        layout = new_layout()
        cell, _ = draw(layout, name)
        path = out_dir / f"{name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"layout: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ometra.layout.logic", description="Draw the pixel's logic cells as GDS.")
    parser.add_argument("out_dir", help="folder for latch.gds and hit_driver.gds")
    args = parser.parse_args(argv)
    try:
        write_all(args.out_dir)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
