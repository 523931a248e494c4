"""Pixel layout"""

from pathlib import Path

import klayout.db as kdb

from .. import pixel
from . import cells, logic, outline
from .primitives import LayoutError, label, landing_pad, rect, region, snap, via, via_stack

# Lines of the column left of the channel, from the left, the logic's over its cells. Each runs from the pixel's
# bottom edge to its top edge, except the hit output, which runs from the driver down to the bottom edge.
# VCAL runs between the analog supplies, which screen it from the data lines and the hit output, and the
# logic's ground is a line of its own, joined to the channel's at the bottom edge.
LOGIC_LINES = ["VDDD", "VSS_LOGIC", "STROBE", *pixel.DATA, "HIT_OUT", "VDDA", "VCAL", "VSS", "VREF",
               "VBP_FOLD", "VBP_CAS", "VBN_OUT", "VBP_KRUM", "VBN_SINK", "VBP_DISC", "VBP_TRIM", "VTH"]
ANALOG = LOGIC_LINES[LOGIC_LINES.index("VDDA"):]
LINE_PITCH = 550
LINE = 300
LINE_LEFT = 500

# Cells of the logic column from the top down, each latch with the channel port that its output drives
STACK = [("TRIM3", "latch"), ("TRIM2", "latch"), ("TRIM1", "latch"), ("TRIM0", "latch"), ("INJ_EN", "latch"),
         ("MASK", "latch"), ("HIT_OUT", "hit_driver")]
CELL_LEFT = 700

# Metal4 jogs between the cells and the channel's left edge, from the edge leftwards
JOG_PITCH = 550
JOG = 300
JOG_CLEAR = 400
JOG_LEAST = 500

# Least distance between two Metal3 runs of one cell, and a run's width
RUN_PITCH = 450
RUN = 200


def _landings(cell, pins):
    """A landing height on each pin's Metal2, nearest the drawn pin, keeping every two runs of the cell
    RUN_PITCH apart."""
    metal2 = region(cell, "Metal2")
    choices = {}
    for port, (x, y) in pins.items():
        shape = next((kdb.Region(p) for p in metal2.each() if p.inside(kdb.Point(x, y))), None)
        if shape is None:
            raise LayoutError(f"pixel: the {port} pin of {cell.name} is not on Metal2")
        box = shape.bbox()
        heights = [h for h in range(snap(box.bottom), snap(box.top) + 1, 50)
                   if (kdb.Region(kdb.Box(x - 95, h - 145, x + 95, h + 145)) - shape).is_empty()]
        choices[port] = sorted(heights, key=lambda h: abs(h - y))

    # Take the first combination, trying heights nearest the drawn pins first
    ports = list(choices)

    def search(index, chosen):
        if index == len(ports):
            return dict(chosen)
        for height in choices[ports[index]]:
            if all(abs(height - other) >= RUN_PITCH for other in chosen.values()):
                found = search(index + 1, {**chosen, ports[index]: height})
                if found:
                    return found
        return None

    found = search(0, {})
    if found is None:
        raise LayoutError(f"pixel: no landing heights keep the Metal3 runs of {cell.name} apart")
    return {port: (pins[port][0], found[port]) for port in ports}


def _place_logic(top, layout, base, leads):
    """Stack the latches and the driver beside the channel, every second one mirrored so that neighbours share
    a rail, with the top of the stack level with the highest lead. Returns {bit: {port: (x, y)}} of the pins,
    {y: rail net} of the rails and the right edge of the cells, in the pixel's coordinates."""
    drawn = {}
    for name in ("latch", "hit_driver"):
        cell, pins = logic.draw(layout, name)
        drawn[name] = (cell, _landings(cell, pins))
    height = logic.HEIGHT
    top_y = min(snap(max(leads.values()) + height / 2), base.top)
    x = base.left - outline.LOGIC_WIDTH + CELL_LEFT
    placed, rails = {}, {}
    for index, (bit, name) in enumerate(STACK):
        cell, pins = drawn[name]
        bottom = top_y - (index + 1) * height
        mirrored = index % 2 == 0
        trans = kdb.Trans(kdb.Trans.M0, x, bottom + height) if mirrored else kdb.Trans(x, bottom)
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        placed[bit] = {port: (trans.trans(kdb.Point(*point)).x, trans.trans(kdb.Point(*point)).y)
                       for port, point in pins.items()}

        # Note each rail by its edge, with its centre inside this cell
        low, high = (("VDDD", logic.VDDD_RAIL), ("VSS", logic.VSS_RAIL)) if mirrored else \
            (("VSS", logic.VSS_RAIL), ("VDDD", logic.VDDD_RAIL))
        for edge, (net, width), inward in ((bottom, low, 1), (bottom + height, high, -1)):
            rails.setdefault(edge, []).append((net, edge + inward * width // 2))

    # Land a shared rail on its edge, an outer one at its centre
    centres = {}
    for edge, found in rails.items():
        if len({net for net, _ in found}) != 1:
            raise LayoutError("pixel: two logic cells meet with different rails")
        centres[edge if len(found) == 2 else found[0][1]] = found[0][0]
    return placed, centres, x + max(cell.bbox().width() for cell, _ in drawn.values())


def _run(top, x, y, to):
    """A Metal3 run from a pin's Via2 at (x, y) to a Via3 at (to, y)."""
    via(top, "Via2", x, y)
    landing_pad(top, "Metal3", x, y, vertical=False)
    rect(top, "Metal3", min(x, to) - 360, y - RUN // 2, max(x, to) + 360, y + RUN // 2)
    via(top, "Via3", to, y)


def _jog_columns(jogs, edge):
    """Give each jog a column left of edge, sharing a column where jogs stand JOG_CLEAR apart."""
    columns, found = [], {}
    for net, (low, high) in sorted(jogs.items(), key=lambda item: min(item[1])):
        low, high = min(low, high), max(low, high)
        for index, last in enumerate(columns):
            if low - JOG_CLEAR > last:
                columns[index] = high
                break
        else:
            index = len(columns)
            columns.append(high)
        found[net] = edge - index * JOG_PITCH
    return found


def _wire_logic(top, placed, rails, lines, drawn, cells_right, outline_box):
    """Join the cells to the logic lines, to each other and to the channel's leads."""
    base_left = outline_box.left + outline.LOGIC_WIDTH

    # Land every rail on its line, the rails drawn on to the line on Metal1
    for y, net in rails.items():
        column = lines["VSS_LOGIC" if net == "VSS" else net]
        rect(top, "Metal1", outline_box.left + 100, y - 150, outline_box.left + CELL_LEFT + 100, y + 150)
        via(top, "Via1", column, y)
        landing_pad(top, "Metal2", column, y, vertical=False)
        via_stack(top, column, y, "Metal2", "Metal4", vertical=False)

    # Run data and strobe to their lines, and the hit output to its line
    for bit, pins in placed.items():
        if bit == "HIT_OUT":
            _run(top, *pins["HIT_OUT"], lines["HIT_OUT"])
            continue
        _run(top, *pins["D"], lines[f"D_{bit}"])
        _run(top, *pins["STROBE"], lines["STROBE"])

    # Jog each output to the height of what it drives: a channel lead, or the driver's mask input
    driver = placed["HIT_OUT"]
    jogs = {bit: (placed[bit]["Q"][1], drawn.leads[bit]) for bit in ("TRIM3", "TRIM2", "TRIM1", "TRIM0", "INJ_EN")}
    jogs["MASK"] = (placed["MASK"]["Q"][1], driver["MASK"][1])
    jogs["HIT"] = (drawn.leads["HIT"], driver["HIT"][1])
    columns = _jog_columns(jogs, base_left - JOG_PITCH)
    if min(columns.values()) - JOG // 2 < cells_right + 200 or \
            min(columns.values()) - JOG // 2 < max(lines.values()) + LINE // 2 + 210:
        raise LayoutError("pixel: the jogs between the logic cells and the channel do not fit")
    for net, x in columns.items():
        low, high = sorted(jogs[net])

        # Keep a short jog to the least Metal4 area
        short = max(0, JOG_LEAST - (high - low + 300)) // 2
        rect(top, "Metal4", x - JOG // 2, low - 150 - short, x + JOG // 2, high + 150 + short)
    for bit in ("TRIM3", "TRIM2", "TRIM1", "TRIM0", "INJ_EN", "MASK"):
        _run(top, *placed[bit]["Q"], columns[bit])
    _run(top, *driver["MASK"], columns["MASK"])
    _run(top, *driver["HIT"], columns["HIT"])

    # Meet the channel's leads on Metal5, from the jogs and from the analog lines
    starts = {net: columns[net] for net in ("TRIM3", "TRIM2", "TRIM1", "TRIM0", "INJ_EN", "HIT")}
    starts.update({net: lines[net] for net in ANALOG})
    for net, x in starts.items():
        y = drawn.leads[net]
        via(top, "Via4", x, y)
        rect(top, "Metal5", x - 250, y - outline.LEAD // 2, base_left + 500, y + outline.LEAD // 2)


def pixel_cell(layout, data, channel=None, drawn=None):
    """The pixel: the channel with its outline, and the logic column at its left. channel and drawn are what
    cells.drawn_channel returned into layout, drawn here when not given."""
    if channel is None:
        channel, drawn = cells.drawn_channel(layout, data)
    body = layout.create_cell("pixel_body")
    body.insert(kdb.CellInstArray(channel.cell_index(), kdb.Trans()))
    box = drawn.box
    base = kdb.Box(box.left + outline.LOGIC_WIDTH, box.bottom + outline.EDGE, box.right - outline.EDGE,
                   box.top - outline.EDGE)
    placed, rails, cells_right = _place_logic(body, layout, base, drawn.leads)

    # Draw the logic column's lines
    lines = {net: box.left + LINE_LEFT + index * LINE_PITCH for index, net in enumerate(LOGIC_LINES)}
    for net, x in lines.items():
        high = placed["HIT_OUT"]["HIT_OUT"][1] + 150 if net == "HIT_OUT" else box.top
        rect(body, "Metal4", x - LINE // 2, box.bottom, x + LINE // 2, high)
    _wire_logic(body, placed, rails, lines, drawn, cells_right, box)

    # Join the logic's ground to the channel's at the bottom edge
    y = box.bottom + outline.EDGE // 2
    rect(body, "Metal3", lines["VSS_LOGIC"] - 360, y - RUN // 2, lines["VSS"] + 360, y + RUN // 2)
    for x in (lines["VSS_LOGIC"], lines["VSS"]):
        via(body, "Via3", x, y)

    # Move the pixel's corner to the origin and label every port at the bottom edge
    top = layout.create_cell("pixel")
    top.insert(kdb.CellInstArray(body.cell_index(), kdb.Trans(-box.left, -box.bottom)))
    top.flatten(1, True)
    rect(top, "prBoundary", 0, 0, box.width(), box.height())
    columns = {net: x for net, x in lines.items() if net != "VSS_LOGIC"}
    for port in pixel.PORTS["pixel"]:
        if port == "IN":
            label(top, "TopMetal2", "IN", drawn.centre.x - box.left, drawn.centre.y - box.bottom)
            continue
        if port not in columns:
            raise LayoutError(f"pixel: no line carries the port {port}")
        label(top, "Metal4", port, columns[port] - box.left, 250)
    return top


def write(out_dir, layout, channel, drawn):
    """Write the logic cells and the pixel, placing the channel already drawn into layout, as GDS into out_dir;
    returns the paths."""
    written = logic.write_all(out_dir)
    cell = pixel_cell(layout, None, channel, drawn)
    path = Path(out_dir) / "pixel.gds"
    cell.write(str(path))
    box = cell.dbbox()
    print(f"layout: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")
    return [*written, path]
