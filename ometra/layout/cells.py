"""Cell recipes"""

import collections
import dataclasses
import functools
import itertools
from pathlib import Path

import klayout.db as kdb

from .. import design
from . import outline, route
from .primitives import (METAL_SPACE, VIA, VIA_ENDCAP, LayoutError, Pin, label, mim, mirror_pair, mos, new_layout,
                         rect, ringed, snap, tap_strip, via, via_stack)

# Device terminals as drawn: drain gate source bulk, or a MIM capacitor's top and bottom plate
DEVICES = {
    "csa": {
        "input": ("X", "IN", "VSS", "VSS"),
        "fold": ("X", "VBP_FOLD", "VDDA", "VDDA"),
        "cascode": ("OUT", "VBP_CAS", "X", "VDDA"),
        "output_sink": ("OUT", "VBN_OUT", "VSS", "VSS"),
        "krummenacher_tail": ("KT", "VBP_KRUM", "VDDA", "VDDA"),
        "krummenacher_out": ("LD", "OUT", "KT", "VDDA"),
        "krummenacher_ref": ("IN", "VREF", "KT", "VDDA"),
        "loop_diode_upper": ("LD", "LD", "LDM", "VSS"),
        "loop_diode_lower": ("LDM", "LD", "VSS", "VSS"),
        "loop_mirror_upper": ("LG", "LD", "LGM", "VSS"),
        "loop_mirror_lower": ("LGM", "LD", "VSS", "VSS"),
        "loop_source": ("LG", "VBP_KRUM", "VDDA", "VDDA"),
        "input_sink": ("IN", "VBN_SINK", "VSS", "VSS"),
        "comp_drive": ("PD", "LG", "ND", "VSS"),
        "comp_degen": ("ND", "ND", "VSS", "VSS"),
        "comp_diode": ("PD", "PD", "VDDA", "VDDA"),
        "comp_source": ("IN", "PD", "VDDA", "VDDA"),
        "feedback_cap": ("OUT", "IN"),
        "loop_cap": ("LG", "VSS"),
    },
    "column_bias": {
        "fold_ref": ("IREF_FOLD", "IREF_FOLD", "VSS", "VSS"),
        "fold_mirror": ("FOLD_DIODE", "IREF_FOLD", "VSS", "VSS"),
        "fold_diode": ("FOLD_DIODE", "FOLD_DIODE", "VDDA", "VDDA"),
        "fold_filter": ("VBP_FOLD", "VDDA", "FOLD_DIODE", "VSS"),
        "fold_filter_cap": ("VBP_FOLD", "VDDA"),
        "cascode_ref": ("IREF_CAS", "IREF_CAS", "VSS", "VSS"),
        "cascode_mirror": ("CAS_DIODE", "IREF_CAS", "VSS", "VSS"),
        "cascode_upper": ("CASM", "CASM", "VDDA", "VDDA"),
        "cascode_lower": ("CAS_DIODE", "CAS_DIODE", "CASM", "VDDA"),
        "cascode_filter": ("VBP_CAS", "VDDA", "CAS_DIODE", "VSS"),
        "cascode_filter_cap": ("VBP_CAS", "VDDA"),
        "output_ref": ("IREF_OUT", "IREF_OUT", "VDDA", "VDDA"),
        "output_mirror": ("OUT_DIODE", "IREF_OUT", "VDDA", "VDDA"),
        "output_diode": ("OUT_DIODE", "OUT_DIODE", "VSS", "VSS"),
        "output_filter": ("VBN_OUT", "VDDA", "OUT_DIODE", "VSS"),
        "output_filter_cap": ("VBN_OUT", "VSS"),
        "krummenacher_ref": ("IREF_KRUM", "IREF_KRUM", "VSS", "VSS"),
        "krummenacher_mirror": ("VBP_KRUM", "IREF_KRUM", "VSS", "VSS"),
        "krummenacher_diode": ("VBP_KRUM", "VBP_KRUM", "VDDA", "VDDA"),
        "sink_ref": ("IREF_SINK", "IREF_SINK", "VDDA", "VDDA"),
        "sink_mirror": ("VBN_SINK", "IREF_SINK", "VDDA", "VDDA"),
        "sink_diode": ("VBN_SINK", "VBN_SINK", "VSS", "VSS"),
        "disc_ref": ("IREF_DISC", "IREF_DISC", "VSS", "VSS"),
        "disc_mirror": ("VBP_DISC", "IREF_DISC", "VSS", "VSS"),
        "disc_diode": ("VBP_DISC", "VBP_DISC", "VDDA", "VDDA"),
        "trim_ref": ("IREF_TRIM", "IREF_TRIM", "VSS", "VSS"),
        "trim_mirror": ("VBP_TRIM", "IREF_TRIM", "VSS", "VSS"),
        "trim_diode": ("VBP_TRIM", "VBP_TRIM", "VDDA", "VDDA"),
    },
    "discriminator": {
        "disc_tail": ("DT", "VBP_DISC", "VDDA", "VDDA"),
        "disc_tail_cap": ("VSS", "DT", "VSS", "VSS"),
        "disc_pair_out": ("PRE_OUT", "OUT", "DT", "VDDA"),
        "disc_pair_vth": ("PRE_VTH", "VTH", "DT", "VDDA"),
        "disc_load_diode": ("PRE_OUT", "PRE_OUT", "VSS", "VSS"),
        "disc_load_mirror": ("PRE_VTH", "PRE_OUT", "VSS", "VSS"),
        "disc_gain": ("GAIN", "PRE_VTH", "VSS", "VSS"),
        "disc_gain_load": ("GAIN", "VBP_DISC", "VDDA", "VDDA"),
        "hit_pull_down": ("HIT", "GAIN", "VSS", "VSS"),
        "hit_pull_up": ("HIT", "GAIN", "HIT_LIMIT", "VDDA"),
        "hit_limit": ("HIT_LIMIT", "VBP_DISC", "VDDA", "VDDA"),
    },
    "trim_dac": {
        "trim_source0": ("TRIM_S0", "VBP_TRIM", "VDDA", "VDDA"),
        "trim_source1": ("TRIM_S1", "VBP_TRIM", "VDDA", "VDDA"),
        "trim_source2": ("TRIM_S2", "VBP_TRIM", "VDDA", "VDDA"),
        "trim_source3": ("TRIM_S3", "VBP_TRIM", "VDDA", "VDDA"),
        "trim_offset": ("TRIM_SO", "VBP_TRIM", "VDDA", "VDDA"),
        "trim_switch0": ("TRIM_S0", "TRIM0", "PRE_OUT", "VSS"),
        "trim_switch1": ("TRIM_S1", "TRIM1", "PRE_OUT", "VSS"),
        "trim_switch2": ("TRIM_S2", "TRIM2", "PRE_OUT", "VSS"),
        "trim_switch3": ("TRIM_S3", "TRIM3", "PRE_OUT", "VSS"),
        "trim_offset_switch": ("TRIM_SO", "VDDA", "PRE_VTH", "VSS"),
    },
    "injection": {
        "inj_cap": ("IN", "INJ_PLATE"),
        "inj_switch_n": ("INJ_PLATE", "INJ_EN", "VCAL", "VSS"),
        "inj_switch_p": ("INJ_PLATE", "INJ_EN_B", "VCAL", "VDDA"),
        "inj_hold": ("INJ_PLATE", "INJ_EN_B", "VSS", "VSS"),
        "inj_enable_n": ("INJ_EN_B", "INJ_EN", "VSS", "VSS"),
        "inj_enable_p": ("INJ_EN_B", "INJ_EN", "VDDA", "VDDA"),
    },
}

CSA_LINES = ["VBP_FOLD", "VBP_CAS", "VBN_OUT", "VBP_KRUM", "VBN_SINK"]
BIAS_LINES = [*CSA_LINES, "VBP_DISC", "VBP_TRIM"]
TRIM = ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]
PORTS = {
    "csa": ["VDDA", "VSS", "IN", "OUT", "VREF", *CSA_LINES],
    "discriminator": ["VDDA", "VSS", "OUT", "VTH", "HIT", "VBP_DISC", "PRE_OUT", "PRE_VTH"],
    "trim_dac": ["VDDA", "VSS", "PRE_OUT", "PRE_VTH", "VBP_TRIM", *TRIM],
    "injection": ["VDDA", "VSS", "IN", "VCAL", "INJ_EN"],
    "column_bias": ["VDDA", "VSS", "IREF_FOLD", "IREF_CAS", "IREF_OUT", "IREF_KRUM", "IREF_SINK", "IREF_DISC",
                    "IREF_TRIM", *BIAS_LINES],
    "channel": ["VDDA", "VSS", "IN", "OUT", "VREF", *BIAS_LINES, "VTH", "VCAL", "INJ_EN", *TRIM, "HIT"],
}
SUPPLY, GROUND = "VDDA", "VSS"


@dataclasses.dataclass
class Recipe:
    """Floorplan of a cell: NMOS groups below the channel, PMOS groups above it, caps over both.
    A group is placed side by side in one orientation; a matched pair is one group, or one group per
    interdigitated unit when it is wider than width allows. A narrow, tall cell such as the column
    base sets share (pins of one net may share a stub), full_straps (every strap spans its device, so
    the router can reach it anywhere) and tap_span (the tallest run of rows, in um, between tap strips).
    A pair listed in paired is interdigitated although its gates differ. The tracks of the nets in
    leave_left and leave_right run on to that edge of the cell, where the channel joins its cells. A net in
    exits leaves through the top or bottom of the cell instead, on a Metal4 wire that the channel runs
    straight up or down from one of its columns; an exit net with a single pin has no track. The wires
    and columns of a net in quiet keep 1 um clear of every other net where the pins leave room. The rows
    of a zone in flush ("lower" or "upper") start at the left edge instead of being centred."""
    lower: list
    upper: list
    lower_rows: int = 1
    upper_rows: int = 1
    caps: list = dataclasses.field(default_factory=list)
    width: float = 0.0
    ringed: tuple = ()
    near: tuple = ()
    alone: tuple = ()
    first: tuple = ()
    last: tuple = ()
    share: bool = False
    full_straps: bool = False
    tap_span: float = 0.0
    paired: tuple = ()
    leave_left: tuple = ()
    leave_right: tuple = ()
    quiet: tuple = ()
    exits: tuple = ()
    flush: tuple = ()


@dataclasses.dataclass
class Wiring:
    """The vertical Metal3 and Metal4 of a cell's nets, as (net, x, bottom, top), its Metal2 tracks
    {net: (x0, x1, y)}, and the bare pins of its exit nets {net: (x, y, metal)}, in the cell's own
    coordinates. Columns lie at origin plus a whole number of pitches."""
    origin: int
    metal3: list = dataclasses.field(default_factory=list)
    metal4: list = dataclasses.field(default_factory=list)
    tracks: dict = dataclasses.field(default_factory=dict)
    bare: dict = dataclasses.field(default_factory=dict)


RECIPES = {
    "csa": Recipe(
        lower=[["input"], ["output_sink"], ["input_sink"],
               ["loop_diode_upper"], ["loop_mirror_upper"], ["loop_mirror_lower"], ["loop_diode_lower"],
               ["comp_drive"], ["comp_degen"]],
        upper=[["fold"], ["cascode"], ["krummenacher_out", "krummenacher_ref"],
               ["krummenacher_tail", "loop_source"], ["comp_diode", "comp_source"]],
        width=46.0,
        caps=["feedback_cap", "loop_cap"],
        ringed=("input",),
        near=("input", "krummenacher_ref", "krummenacher_out", "cascode"),
        alone=("IN",),
        first=("IN", "VSS"),
        last=("OUT",),
        leave_left=("VDDA", "VSS"),
        exits=("IN", "OUT"),
        quiet=("IN", "OUT"),
    ),
    "column_bias": Recipe(
        lower=[["fold_ref", "fold_mirror"], ["cascode_ref", "cascode_mirror"], ["output_diode"],
               ["krummenacher_ref", "krummenacher_mirror"], ["sink_diode"], ["disc_ref", "disc_mirror"],
               ["trim_ref", "trim_mirror"], ["fold_filter"], ["cascode_filter"], ["output_filter"]],
        upper=[["fold_diode"], ["cascode_upper", "cascode_lower"], ["output_ref", "output_mirror"],
               ["krummenacher_diode"], ["sink_ref", "sink_mirror"], ["disc_diode"], ["trim_diode"]],
        caps=["fold_filter_cap", "cascode_filter_cap", "output_filter_cap"],
        lower_rows=3,
        upper_rows=3,
        width=46.0,
        share=True,
        full_straps=True,
        tap_span=16.0,
    ),
    "discriminator": Recipe(
        lower=[["hit_pull_down"], ["disc_gain"], ["disc_load_diode", "disc_load_mirror"], ["disc_tail_cap"]],
        upper=[["disc_tail"], ["disc_pair_vth", "disc_pair_out"], ["disc_gain_load"], ["hit_limit"], ["hit_pull_up"]],
        width=46.0,
        paired=("disc_pair_vth", "disc_pair_out"),
        last=("PRE_OUT", "PRE_VTH"),
        leave_left=("VDDA", "VSS"),
        exits=("OUT", "PRE_OUT", "PRE_VTH"),
        quiet=("OUT", "PRE_VTH"),
    ),
    "trim_dac": Recipe(
        lower=[["trim_switch3"], ["trim_switch2"], ["trim_switch1"], ["trim_switch0"], ["trim_offset_switch"]],
        upper=[["trim_source3", "trim_offset"], ["trim_source2"], ["trim_source1"], ["trim_source0"]],
        upper_rows=2,
        width=46.0,
        first=("PRE_OUT",),
        leave_left=("VDDA", "VSS"),
        exits=("PRE_OUT", "PRE_VTH"),
        quiet=("PRE_VTH",),
        flush=("lower",),
    ),
    "injection": Recipe(
        lower=[["inj_switch_n"], ["inj_hold"], ["inj_enable_n"]],
        upper=[["inj_switch_p"], ["inj_enable_p"]],
        caps=["inj_cap"],
        width=46.0,
        alone=("IN",),
        exits=("IN",),
        quiet=("IN",),
    ),
}

DEVICE_GAP = 500
GROUP_GAP = 800
ROW_GAP = 600
ZONE_GAP = 400
TAP_GAP = 600
CAP_GAP = 2400

# Cells drawn on their own
CELLS = ["csa", "discriminator", "trim_dac", "injection", "column_bias"]

# Rows of the channel from the bottom up, each cell flipped or not. The discriminator is flipped so that
# its input pair sits just over the CSA's output, and the injection beside it to save a row. The trim DAC
# stands upright, so that its switches face the discriminator's load and gain stage.
STACK = [[("csa", False)], [("discriminator", True), ("injection", True)], [("trim_dac", False)]]

# Cells in the order in which they carry the labels of the channel's ports
LABELLED = ["csa", "discriminator", "trim_dac", "injection"]

# Nets that the channel joins between its cells
JOINED = ["VSS", "VDDA", "IN", "OUT", "PRE_OUT", "PRE_VTH"]

# Columns nearest the cells, in this order, so that ground lies between the CSA's nets and the supply
NEAREST = ("IN", "OUT", "VSS")

# Widest channel, the column pitch of the pixel matrix, in nm
WIDTH = 50000

# Placements of a cell, and of a row, that the channel weighs
WAYS = 60

# Cell spacing and the Metal4 columns beside the cells, in nm. CELL_GAP keeps a tap clear of a facing
# well (NW.f) and two facing pSD strips apart (pSD.b).
CELL_GAP = 400
BUS_MARGIN = 600
BUS_PITCH = 500
BUS_WIRE = 260

# Half the Metal3 landing pad of a stack, which wires sharing a column keep clear of
BUS_PAD = 360

# Empty columns and tracks between a quiet net's wire and any other, and a supply's, which keeps 1 um at the
# 420 nm pitch
CLEAR = 1
RAIL_CLEAR = 2

# Half the height of a via stack's landing pad
PAD = 360

# Width of the Metal2 straps on the tap strips
STRAP = 260


def _spacing(recipe):
    return route.Spacing(recipe.quiet, CLEAR, (GROUND, SUPPLY), RAIL_CLEAR)


def _check_sizes(cell, sizes):
    table = DEVICES[cell]
    if set(sizes) != set(table):
        missing = sorted(set(table) - set(sizes))
        extra = sorted(set(sizes) - set(table))
        raise design.DesignError(f"{cell}: the sizing file and the layout disagree: no sizes for {missing}, "
                                 f"no drawing for {extra}")
    for name, device in sizes.items():
        wanted = "cmim" if len(table[name]) == 2 else None
        if (device.kind == "cmim") != (wanted == "cmim"):
            raise design.DesignError(f"{cell}.{name} is drawn as a {'capacitor' if wanted else 'transistor'}, "
                                     f"but sized as {device.kind}")


def _rows(groups, count, widths, near):
    """Deal groups to rows, widest first onto the shortest row; groups holding a near device go to row 0."""
    rows = [[] for _ in range(count)]
    load = [0] * count
    order = sorted(range(len(groups)), key=lambda i: (not any(n in near for n in groups[i]), -widths[i], i))
    for index in order:
        pinned = any(n in near for n in groups[index])
        row = 0 if pinned else min(range(count), key=lambda r: (load[r], r))
        rows[row].append(index)
        load[row] += widths[index] + GROUP_GAP
    return [[groups[i] for i in sorted(row)] for row in rows if row]


def _pack(rows, blocks, gap, flush=False):
    """x offsets of every block, each row centred on the widest, or from the left edge with flush."""
    offsets, widths = {}, []
    for row in rows:
        x = 0
        for group in row:
            for name in group:
                offsets[name] = x - blocks[name].box.left
                x += blocks[name].box.width() + DEVICE_GAP
            x += gap - DEVICE_GAP
        widths.append(x - gap)
    full = max(widths, default=0)
    for row, width in zip(rows, widths):
        shift = 0 if flush else snap((full - width) / 2)
        for group in row:
            for name in group:
                offsets[name] += shift
    return offsets, full


def _tap_breaks(rows, blocks, limit):
    """Indices of the rows that get a tap strip after them, so that no run of rows between taps is
    taller than limit. The latch-up rules allow 20 um from any transistor to its tie."""
    breaks, span = [], 0
    for index, row in enumerate(rows):
        height = max(blocks[n].box.height() for group in row for n in group)
        if limit and span and span + ROW_GAP + height > limit:
            breaks.append(index - 1)
            span = 0
        span = span + ROW_GAP + height if span else height
    return breaks


def _widest(rows, blocks, gap):
    return _pack(rows, blocks, gap)[1]


def _group_width(group, blocks):
    return sum(blocks[n].box.width() for n in group) + DEVICE_GAP * (len(group) - 1)


def _placement(recipe, blocks, gap):
    """Rows, x offsets and columns for one spacing between groups; raises LayoutError when the pins do not fit."""
    zones = {}
    for side, groups, count in (("lower", recipe.lower, recipe.lower_rows), ("upper", recipe.upper, recipe.upper_rows)):
        widths = [_group_width(g, blocks) for g in groups]
        zones[side] = _rows(groups, count, widths, recipe.near)
        while recipe.width and count < len(groups) and _widest(zones[side], blocks, gap) > recipe.width * 1000:
            count += 1
            zones[side] = _rows(groups, count, widths, recipe.near)

    # Pack each zone and centre it on the wider one, unless it is flush left
    packed = {side: _pack(zones[side], blocks, gap, side in recipe.flush) for side in zones}
    width = max(full for _, full in packed.values())
    offsets = {}
    for side, (found, full) in packed.items():
        for name, x in found.items():
            offsets[name] = x + (0 if side in recipe.flush else snap((width - full) / 2))
    left, right = 0, width

    # Place the caps side by side, centred over the rows
    caps = recipe.caps
    cap_width = sum(blocks[n].box.width() for n in caps) + CAP_GAP * max(len(caps) - 1, 0)
    x = snap((width - cap_width) / 2)
    for name in caps:
        offsets[name] = x - blocks[name].box.left
        x += blocks[name].box.width() + CAP_GAP
    if caps:
        left = min(left, min(offsets[n] + blocks[n].box.left for n in caps))
        right = max(right, max(offsets[n] + blocks[n].box.right for n in caps))

    # Give every pin, the tap straps included, a column
    breaks = {side: _tap_breaks(zones[side], blocks, recipe.tap_span * 1000) for side in zones}
    pins = [(name, pin) for name, block in blocks.items() for pin in block.pins]
    pins += [(None, Pin(GROUND, "Metal2", left, right, 0, "ptap")), (None, Pin(SUPPLY, "Metal2", left, right, 0, "ntap"))]
    pins += [(None, Pin(GROUND, "Metal2", left, right, 0, f"ptap{i}")) for i in breaks["lower"]]
    pins += [(None, Pin(SUPPLY, "Metal2", left, right, 0, f"ntap{i}")) for i in breaks["upper"]]
    flat = [Pin(p.net, p.metal, p.x0 + offsets.get(n, 0), p.x1 + offsets.get(n, 0), p.y, p.owner) for n, p in pins]
    columns = route.assign_columns(flat, snap(left), recipe.share, _spacing(recipe))
    return zones, breaks, offsets, (left, right), pins, flat, columns


def _draw_groups(layout, cell_name, recipe, groups, sizes, blocks, members):
    """Draw the transistors of one zone. A pair of one gate and source, or a paired one of one source, is
    interdigitated in as few equal units as fit the recipe's width; any other device wider than that is cut
    into equal units of whole fingers. Every unit is its own group."""
    table = DEVICES[cell_name]
    limit = recipe.width * 1000 if recipe.width else None
    drawn = []
    for group in groups:
        kinds = {sizes[n].kind for n in group}
        if len(kinds) != 1 or kinds & {"cmim"}:
            raise LayoutError(f"{cell_name}: group {group} mixes device kinds")

        # Interdigitate a pair where it fits
        if len(group) == 2:
            first, second = group
            (d1, g1, s1, _), (d2, g2, s2, _) = table[first], table[second]
            shared = g1 == g2 or {first, second} <= set(recipe.paired)
            same = shared and s1 == s2 and sizes[first].l == sizes[second].l
            same = same and abs(sizes[first].finger_w - sizes[second].finger_w) < 1e-9
            units = _pair_units(layout, cell_name, recipe, first, second, sizes, limit) if same else None
            if units:
                for name, block in units:
                    blocks[name], members[name] = block, (first, second)
                    drawn.append([name])
                continue

        # Otherwise draw each device, cut into units if too wide
        together = []
        for device_name in group:
            for name, block in _units(layout, cell_name, recipe, device_name, sizes[device_name], limit):
                blocks[name], members[name] = block, (device_name,)
                together.append(name)
        wide = sum(blocks[n].box.width() + DEVICE_GAP for n in together) - DEVICE_GAP
        if len(together) == len(group) and (limit is None or wide <= limit):
            drawn.append(together)
        else:
            drawn.extend([name] for name in together)
    return drawn


def _pair_units(layout, cell_name, recipe, first, second, sizes, limit):
    """Cut a pair into the fewest equal interdigitated units that fit the width, or return None."""
    (d1, g1, s1, _), (d2, g2, _, _) = DEVICES[cell_name][first], DEVICES[cell_name][second]
    one, two = sizes[first], sizes[second]
    for count in range(1, min(one.ng, two.ng) + 1):
        if one.ng % count or two.ng % count:
            continue
        unit_one = dataclasses.replace(one, w=round(one.w / count, 6), ng=one.ng // count)
        unit_two = dataclasses.replace(two, w=round(two.w / count, 6), ng=two.ng // count)
        stem = f"{cell_name}_{first}_{second}"
        names = [stem] if count == 1 else [f"{stem}_{i}" for i in range(count)]

        def draw(name):
            return mirror_pair(layout, name, unit_one, unit_two, d1, d2, g1, s1, recipe.alone, recipe.full_straps, g2)

        block = draw(names[0])
        if limit is not None and block.box.width() > limit:
            layout.delete_cell(block.cell.cell_index())
            continue
        return [(names[0], block)] + [(name, draw(name)) for name in names[1:]]
    return None


def _units(layout, cell_name, recipe, device_name, device, limit):
    drain, gate, source, bulk = DEVICES[cell_name][device_name]
    well = GROUND if device.kind == "nmos" else SUPPLY
    if bulk != well:
        raise LayoutError(f"{cell_name}.{device_name}: bulk {bulk} is not the {well} of its well or substrate")

    # Draw a series string as one block per unit, chained through its inner nets
    if device.series > 1:
        single = dataclasses.replace(device, series=1)
        found = []
        for index, (unit_drain, unit_source) in enumerate(device.units(drain, source), start=1):
            name = f"{cell_name}_{device_name}_s{index}"
            found.append((name, mos(layout, name, single, unit_drain, gate, unit_source, recipe.alone,
                                    recipe.full_straps)))
        return found
    for count in range(1, device.ng + 1):
        if device.ng % count:
            continue
        unit = dataclasses.replace(device, w=round(device.w / count, 6), ng=device.ng // count)
        names = [f"{cell_name}_{device_name}"] if count == 1 else [f"{cell_name}_{device_name}_{i}" for i in range(count)]

        def draw(name):
            return mos(layout, name, unit, drain, gate, source, recipe.alone, recipe.full_straps)

        block = draw(names[0])
        if limit is not None and block.box.width() > limit and count < device.ng:
            layout.delete_cell(block.cell.cell_index())
            continue
        found = [(names[0], block)] + [(name, draw(name)) for name in names[1:]]
        if device_name in recipe.ringed:
            found = [(f"{n}_ring", ringed(layout, b, f"{n}_ring", GROUND)) for n, b in found]
        return found
    raise LayoutError(f"{cell_name}.{device_name}: no way to draw it")


def build(layout, cell_name, data, tries=12):
    """Draw one cell into layout; returns (cell, {port: (x0, x1, y)} of its labelled Metal2 tracks,
    {net: (x0, x1, y)} of the Metal2 straps on its outer tap strips, its Wiring)."""
    recipe = RECIPES[cell_name]
    sizes = design.devices(data, cell_name)
    _check_sizes(cell_name, sizes)
    table = DEVICES[cell_name]
    placed = [n for side in (recipe.lower, recipe.upper) for g in side for n in g] + list(recipe.caps)
    if sorted(placed) != sorted(table):
        raise LayoutError(f"{cell_name}: the recipe places {sorted(placed)}, the table has {sorted(table)}")
    for net in recipe.exits:
        if net not in PORTS[cell_name]:
            raise LayoutError(f"{cell_name}: {net} should leave the cell, but it is no port of the cell")
        if net in recipe.leave_left + recipe.leave_right:
            raise LayoutError(f"{cell_name}: {net} cannot leave both at an edge and through the top or bottom")

    # Draw the caps, then every group of transistors
    blocks, members = {}, {}
    for name in recipe.caps:
        blocks[name] = mim(layout, f"{cell_name}_{name}", sizes[name], *table[name], quiet=table[name][0] in recipe.quiet)
        members[name] = (name,)
    for side, groups, kind in (("lower", recipe.lower, "nmos"), ("upper", recipe.upper, "pmos")):
        for name in (n for g in groups for n in g):
            if sizes[name].kind != kind:
                raise LayoutError(f"{cell_name}.{name} is a {sizes[name].kind}, which the {side} rows cannot hold")
    lower = _draw_groups(layout, cell_name, recipe, recipe.lower, sizes, blocks, members)
    upper = _draw_groups(layout, cell_name, recipe, recipe.upper, sizes, blocks, members)
    layout_recipe = dataclasses.replace(recipe, lower=lower, upper=upper,
                                        near=tuple(b for b, m in members.items() if set(m) & set(recipe.near)))

    # Widen the gaps between groups until every pin has a column
    for attempt in range(tries):
        try:
            zones, breaks, offsets, (left, right), pins, flat, columns = _placement(
                layout_recipe, blocks, GROUP_GAP + attempt * route.PITCH)
            break
        except LayoutError as error:
            if "no free column" not in str(error) or attempt == tries - 1:
                raise
    top = layout.create_cell(cell_name)

    # Leave the pin of an exit net that has no other pin bare, without a stub or track
    count = collections.Counter(pin.net for pin in flat)
    bare = {index for index, pin in enumerate(flat) if pin.net in recipe.exits and count[pin.net] == 1}
    routed = [index for index in range(len(flat)) if index not in bare]

    # Run the tracks of the leaving nets on to their edges
    spans = route.net_spans([flat[i] for i in routed], dict(enumerate(columns[i] for i in routed)))
    leaving = recipe.leave_left + recipe.leave_right
    for net in leaving:
        if net not in spans:
            raise LayoutError(f"{cell_name}: {net} should leave the cell, but no pin of it is drawn")
        x0, x1 = spans[net]
        if net in recipe.leave_left:
            x0 = snap(left) - route.MARGIN
        if net in recipe.leave_right:
            x1 = max(snap(right), *columns.values()) + route.MARGIN
        spans[net] = (x0, x1)

    # Assign tracks and size the channel
    tracks = route.assign_tracks(spans, recipe.alone + leaving, recipe.first, recipe.last, _spacing(recipe))
    for index, track in enumerate(tracks):
        track.y = ZONE_GAP + route.PITCH // 2 + index * route.PITCH
    height = 2 * ZONE_GAP + len(tracks) * route.PITCH
    track_y = {net: track.y for track in tracks for net in track.nets}

    # Place rows below and above the channel, with a tap strip after every break
    trans, tap_y = {}, {}
    line = 0
    for index, row in enumerate(zones["lower"]):
        names = [n for g in row for n in g]
        for name in names:
            trans[name] = kdb.Trans(offsets[name], line - blocks[name].box.top)
        line = min(trans[n].disp.y + blocks[n].box.bottom for n in names) - ROW_GAP
        if index in breaks["lower"]:
            tap_y[f"ptap{index}"] = line + ROW_GAP - TAP_GAP - 360
            line = tap_y[f"ptap{index}"] - TAP_GAP
    lower_edge = line + ROW_GAP
    line = height
    for index, row in enumerate(zones["upper"]):
        names = [n for g in row for n in g]
        for name in names:
            trans[name] = kdb.Trans(kdb.Trans.M0, offsets[name], line + blocks[name].box.top)
        line = max(trans[n].disp.y - blocks[n].box.bottom for n in names) + ROW_GAP
        if index in breaks["upper"]:
            tap_y[f"ntap{index}"] = line - ROW_GAP + TAP_GAP
            line = tap_y[f"ntap{index}"] + 360 + TAP_GAP
    upper_edge = line - ROW_GAP

    # Place the caps over the middle of the channel
    for name in recipe.caps:
        trans[name] = kdb.Trans(offsets[name], snap(height / 2) - blocks[name].pins[0].y)
    for name, t in trans.items():
        top.insert(kdb.CellInstArray(blocks[name].cell.cell_index(), t))

    # Draw the taps and the well over the PMOS rows
    tap_y["ptap"] = lower_edge - TAP_GAP - 360
    tap_y["ntap"] = upper_edge + TAP_GAP
    for owner, y in tap_y.items():
        tap_strip(top, left, right, y, "p" if owner.startswith("ptap") else "n")
    well = kdb.Box(left, tap_y["ntap"], right, tap_y["ntap"] + 360)
    for row in zones["upper"]:
        for name in (n for g in row for n in g):
            well += blocks[name].box.transformed(trans[name])
    well = well.enlarged(310, 310)
    rect(top, "NWell", well.left, well.bottom, well.right, well.top)

    # Route the pins of every column to their track, and label each bare pin where it lies
    stubs, wiring = {}, Wiring(snap(left))
    for index, (name, pin) in enumerate(pins):
        if name is None:
            moved = Pin(pin.net, pin.metal, left, right, tap_y[pin.owner] + 180, pin.owner)
        else:
            moved = pin.moved(trans[name])
        if index in bare:
            wiring.bare[pin.net] = (columns[index], moved.y, moved.metal)
            label(top, moved.metal, pin.net, columns[index], moved.y)

            # Keep the landing of the channel's wire clear of other nets' pads and wires
            wiring.metal3.append((pin.net, columns[index], moved.y - PAD, moved.y + PAD))
            wiring.metal4.append((pin.net, columns[index], moved.y - PAD, moved.y + PAD))
        else:
            stubs.setdefault(columns[index], []).append(moved)
    for x, found in stubs.items():
        net = found[0].net
        wiring.metal3.append((net, x, *route.draw_stub(top, found, x, track_y[net])))
        wiring.metal4 += [(net, x, pin.y - PAD, pin.y + PAD) for pin in found if pin.metal == "Metal5"]

    # Draw the tracks and label the ports on them
    wiring.tracks = route.draw_tracks(top, tracks)
    ports = route.label_ports(top, wiring.tracks, [p for p in PORTS[cell_name] if p not in wiring.bare])
    straps = {GROUND: (left, right, tap_y["ptap"] + 180), SUPPLY: (left, right, tap_y["ntap"] + 180)}
    return top, ports, straps, wiring


@dataclasses.dataclass
class Placed:
    """A cell of the channel as placed, with its tracks and tap straps in the channel's coordinates, and the
    Metal4 links of its exit nets to the cells below it as (net, x, bottom, bottom metal, top, top metal)."""
    cell: kdb.Cell
    trans: kdb.Trans
    row: int
    flipped: bool
    ports: dict
    straps: dict
    wiring: Wiring = None
    links: list = dataclasses.field(default_factory=list)

    def box(self):
        return self.cell.bbox().transformed(self.trans)


def _moved(trans, x0, x1, y):
    """A horizontal strip (x0, x1, y) of a cell, in the coordinates of the cell that places it with trans."""
    a, b = trans * kdb.Point(x0, y), trans * kdb.Point(x1, y)
    return min(a.x, b.x), max(a.x, b.x), a.y


def _crowded(pieces, net, x, low, high):
    """Whether a vertical piece of another net lies less than a pitch from x between low and high."""
    return any(owner != net and abs(px - x) < route.PITCH and bottom < high and top > low
               for owner, px, bottom, top in pieces)


def reach(wiring, box, net, upward):
    """Points (x, y, metal) where a Metal4 wire that runs straight to the top edge (upward) or the bottom edge
    of a cell can meet net, in the cell's coordinates: its bare pin, the ends of its stubs, and the free
    columns along its track."""
    end = route.WIRE // 2 + VIA_ENDCAP
    found = []
    if net in wiring.bare:
        found.append(wiring.bare[net])
    for owner, x, bottom, top in wiring.metal3:
        if owner == net and net not in wiring.bare:
            found.append((x, top - end if upward else bottom + end, "Metal3"))

    # Take the columns along the track where a landing pad clears the other stubs
    if net in wiring.tracks:
        x0, x1, y = wiring.tracks[net]
        first = -(-(x0 + end - wiring.origin) // route.PITCH)
        last = (x1 - end - wiring.origin) // route.PITCH
        for column in range(first, last + 1):
            x = wiring.origin + column * route.PITCH
            if not _crowded(wiring.metal3, net, x, y - PAD - METAL_SPACE, y + PAD + METAL_SPACE):
                found.append((x, y, "Metal2"))

    # Keep the points with a clear run to the edge
    edge = box.top if upward else box.bottom
    clear = []
    for x, y, metal in found:
        low, high = sorted((y, edge))
        if not _crowded(wiring.metal4, net, x, low - PAD - METAL_SPACE, high + METAL_SPACE):
            clear.append((x, y, metal))
    return clear


def _line_up(placed, row, name, flipped, wiring, box, place):
    """Ways to place a cell of a row over the row below so that the Metal4 wires of their common exit nets
    run straight: [(x offset, links, length of the wires)] that join every such net, the shortest wires
    first. place(x) gives the cell's transformation at x offset."""
    below = [(other, p) for other, p in placed.items() if p.row == row - 1]
    joins = [(net, other, p) for net in RECIPES[name].exits for other, p in below if net in RECIPES[other].exits]
    if not joins:
        return []

    # Pair every point of a net below with every point of it in this cell
    ways = {}
    probe = place(0)
    for net, other, lower in joins:
        starts = []
        for x, y, metal in reach(lower.wiring, lower.cell.bbox(), net, not lower.flipped):
            point = lower.trans * kdb.Point(x, y)
            starts.append((point.x, point.y, metal))
        for x, y, metal in reach(wiring, box, net, flipped):
            point = probe * kdb.Point(x, y)
            for start_x, start_y, start_metal in starts:
                if point.y > start_y:
                    link = (net, start_x, start_y, start_metal, point.y, metal)
                    ways.setdefault(start_x - point.x, {}).setdefault(net, []).append(link)

    # Take the shortest wire of each net that clears the wires already taken
    found = []
    for offset, candidates in ways.items():
        links = []
        for net, _, _ in joins:
            choice = min((link for link in candidates.get(net, []) if not any(_clash(link, l) for l in links)),
                         key=lambda link: link[4] - link[2], default=None)
            if choice is None:
                break
            links.append(choice)
        else:
            found.append((offset, links, sum(link[4] - link[2] for link in links)))
    return sorted(found, key=lambda way: (way[2], abs(way[0])))


def _clash(link, other):
    """Whether two Metal4 links of the channel share a column where their wires or landing pads meet."""
    _, x, bottom, _, top, _ = link
    _, other_x, other_bottom, _, other_top, _ = other
    reach_out = 2 * PAD + METAL_SPACE
    return abs(x - other_x) < route.PITCH and bottom < other_top + reach_out and other_bottom < top + reach_out


def _place(box, flipped, line, x):
    """The transformation of a cell with bounding box box at x, its lower edge on line."""
    if flipped:
        return kdb.Trans(kdb.Trans.M0, x, line + box.top)
    return kdb.Trans(x, line - box.bottom)


def _side_room():
    """Room beside the cells for the Metal4 columns of the nets that leave on the left and on the right."""
    room = []
    for side in ("leave_left", "leave_right"):
        nets = {net for row in STACK for name, _ in row for net in getattr(RECIPES[name], side)}
        room.append(BUS_MARGIN + (len(nets) - 1) * BUS_PITCH + VIA // 2 + VIA_ENDCAP if nets else 0)
    return room


def stack(layout, data):
    """Build the cells of the channel and place them row by row from the bottom up, each row's cells left to
    right in their order. A cell that shares exit nets with the row below goes where their wires run
    straight; any other cell goes at the left edge if it is first in its row, else at the right edge of the
    cells below it. Of the placements that fit the width, the one with the shortest exit wires in all wins.
    Returns {cell: Placed}."""
    levels, line, below = [], 0, None
    for row, names in enumerate(STACK):
        if len({flipped for _, flipped in names}) > 1:
            raise LayoutError(f"channel: row {row} mixes flipped and upright cells, so its taps cannot be joined")
        cells = [(name, flipped, *build(layout, name, data)) for name, flipped in names]

        # Merge facing wells, and keep a tap clear of the well or tap it faces
        facing = {"well" if flipped else "tap" for _, flipped, *_ in cells}
        if below is not None:
            line += 0 if below == facing == {"well"} else CELL_GAP
        below = {"tap" if flipped else "well" for _, flipped, *_ in cells}
        levels.append((line, cells))
        line += max(cell.bbox().height() for _, _, cell, *_ in cells)

    failures = []
    found = _arrange(levels, 0, {}, _side_room(), failures)
    if found is None:
        raise LayoutError(failures[-1])
    return found[1]


def _arrange(levels, row, placed, room, failures):
    """The placement of the rows from row up, over the cells placed so far, with the shortest exit wires in
    all: (length, {cell: Placed}), or None with the reason appended to failures."""
    if row == len(levels):
        return 0, placed
    line, cells = levels[row]

    # List the ways to place each cell of the row
    options = []
    for name, flipped, cell, ports, straps, wiring in cells:
        box = cell.bbox()
        ways = _line_up(placed, row, name, flipped, wiring, box, functools.partial(_place, box, flipped, line))
        shared = any(set(RECIPES[name].exits) & set(RECIPES[other].exits)
                     for other, p in placed.items() if p.row == row - 1)
        if shared and not ways:
            raise LayoutError(f"channel: no place for {name} lines up its exit wires with the cells below it")
        options.append(ways[:WAYS] or [(None, [], 0)])

    # Keep the combinations whose cells lie left to right, clear of each other and within the width
    right = max((p.box().right for p in placed.values()), default=0)
    fitting, beside, apart = [], False, False
    for combo in itertools.product(*options):
        boxes, xs = [], []
        for (name, flipped, cell, *_), (x, _, _) in zip(cells, combo):
            box = cell.bbox()
            if x is None:
                x = -box.left if not boxes else right - box.right
            moved = box.transformed(_place(box, flipped, line, x))
            if boxes and moved.left < boxes[-1].right + CELL_GAP:
                break
            boxes.append(moved)
            xs.append(x)
        else:
            beside = True
            links = [link for way in combo for link in way[1]]
            below = [link for p in placed.values() for link in p.links]
            if any(_clash(a, b) for i, a in enumerate(links) for b in links[i + 1:] + below):
                continue
            apart = True
            every = boxes + [p.box() for p in placed.values()]
            width = max(b.right for b in every) + room[1] - min(b.left for b in every) + room[0]
            if width <= WIDTH:
                fitting.append((sum(way[2] for way in combo), xs, combo))
    if not fitting:
        names = " and ".join(name for name, *_ in cells)
        if not beside:
            failures.append(f"channel: {cells[-1][0]} does not fit beside the cells left of it")
        elif not apart:
            failures.append(f"channel: no place for {names} keeps its exit wires apart from the others")
        else:
            failures.append(f"channel: no place for {names} keeps the channel within {WIDTH / 1000:g} um")
        return None

    # Place the rest on the best of them
    best = None
    for length, xs, combo in sorted(fitting, key=lambda item: item[0])[:WAYS]:
        chosen = dict(placed)
        for (name, flipped, cell, ports, straps, wiring), x, (_, links, _) in zip(cells, xs, combo):
            trans = _place(cell.bbox(), flipped, line, x)
            chosen[name] = Placed(cell, trans, row, flipped, {port: _moved(trans, *t) for port, t in ports.items()},
                                  {net: _moved(trans, *s) for net, s in straps.items()}, wiring, links)
        rest = _arrange(levels, row + 1, chosen, room, failures)
        if rest is not None and (best is None or length + rest[0] < best[0]):
            best = (length + rest[0], rest[1])
    return best


def _bridges(top, placed):
    """Join the tap straps of neighbours in a row on Metal2, through the gap between them. Returns
    {cell: nets that a bridge joins to the cell left of it}."""
    joined = {}
    for row in range(len(STACK)):
        cells = sorted(((n, p) for n, p in placed.items() if p.row == row), key=lambda item: item[1].box().left)
        for (left_name, left), (name, right) in zip(cells, cells[1:]):
            if RECIPES[left_name].leave_right or RECIPES[name].leave_left:
                raise LayoutError(f"channel: {left_name} and {name} lie side by side, where tracks that leave "
                                  f"them would cross the other")
            if left.flipped != right.flipped:
                raise LayoutError(f"channel: row {row} mixes flipped and upright cells, so its taps cannot be joined")
            x = snap((left.box().right + right.box().left) / 2)

            # Run each strap out to the middle of the gap, along it, and into the other strap
            for net in (GROUND, SUPPLY):
                _, x1, y1 = left.straps[net]
                x0, _, y0 = right.straps[net]
                half = STRAP // 2
                rect(top, "Metal2", x1 - route.WIRE, y1 - half, x + half, y1 + half)
                rect(top, "Metal2", x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)
                rect(top, "Metal2", x - half, y0 - half, x0 + route.WIRE, y0 + half)
            joined[name] = {GROUND, SUPPLY}
    return joined


def _sides(placed, joined, net):
    """The cells that carry net to their left edge and to their right edge."""
    found = [name for name, p in placed.items() if net in p.ports and net not in joined.get(name, ())]
    if not found:
        raise LayoutError(f"channel: {net} should join cells, but no cell has a track for it")
    sides = {"left": [n for n in found if net in RECIPES[n].leave_left],
             "right": [n for n in found if net in RECIPES[n].leave_right]}
    for name in found:
        if name not in sides["left"] + sides["right"]:
            raise LayoutError(f"channel: the {net} track of {name} runs to neither edge, so it cannot be joined")
    for side, names in sides.items():
        if len(names) == 1:
            raise LayoutError(f"channel: only {names[0]} carries {net} to its {side} edge, so nothing joins it there")
    return sides


def _land(top, x, y, metal):
    """Join the end of a Metal4 wire at (x, y) to the net's metal there."""
    if metal == "Metal5":
        via(top, "Via4", x, y)
    elif metal == "Metal3":
        via(top, "Via3", x, y)
    else:
        via_stack(top, x, y, metal, "Metal4")


def channel(layout, data):
    """The channel cell alone."""
    return drawn_channel(layout, data)[0]


def drawn_channel(layout, data):
    """The channel: its cells stacked, the exit nets joined on straight Metal4 wires between the rows, the other
    nets between cells on Metal4 wires beside them and on bridges between the tap straps of cells side by
    side, every port labelled on Metal2 in the top cell, and the pixel's outline drawn over it. Returns the
    cell and what outline.draw returns."""
    placed = stack(layout, data)
    metal4 = []
    top = layout.create_cell("channel")
    for p in placed.values():
        top.insert(kdb.CellInstArray(p.cell.cell_index(), p.trans))
    overhang = VIA // 2 + VIA_ENDCAP

    # Draw the exit wires
    linked = set()
    for p in placed.values():
        for net, x, low, low_metal, high, high_metal in p.links:
            rect(top, "Metal4", x - route.WIRE // 2, low - overhang, x + route.WIRE // 2, high + overhang)
            metal4.append((net, x, low - overhang, high + overhang))
            _land(top, x, low, low_metal)
            _land(top, x, high, high_metal)
            linked.add(net)

    # Check that the wires reach every cell of each exit net
    for net in linked:
        holders = [n for n, p in placed.items() if net in p.ports or net in p.wiring.bare]
        if len(holders) > 1 + sum(1 for p in placed.values() for link in p.links if link[0] == net):
            raise LayoutError(f"channel: the exit wires of {net} do not reach all of {sorted(holders)}")

    # Bridge the tap straps of cells side by side
    joined = _bridges(top, placed)

    # Find the cells and heights of every wire on each side
    wires = {"left": {}, "right": {}}
    for net in JOINED:
        if net in linked:
            continue
        for side, names in _sides(placed, joined, net).items():
            if names:
                rows = [placed[name].ports[net][2] for name in names]
                wires[side][net] = (names, min(rows), max(rows))

    # Give each wire a column beside the cells that it passes, sharing one where wires do not overlap
    for side, found in wires.items():
        if not found:
            continue
        spans = {net: (low - BUS_PAD, high + BUS_PAD) for net, (_, low, high) in found.items()}
        low, high = min(s[0] for s in spans.values()), max(s[1] for s in spans.values())
        beside = [p.box() for p in placed.values() if p.box().bottom < high and p.box().top > low]
        if side == "left":
            edge, step = min(box.left for box in beside) - BUS_MARGIN, -BUS_PITCH
        else:
            edge, step = max(box.right for box in beside) + BUS_MARGIN, BUS_PITCH
        for index, column in enumerate(route.assign_tracks(spans, first=NEAREST)):
            x = edge + index * step

            # Draw each wire and its stacks onto the tracks
            for net in column.nets:
                names, low, high = found[net]
                rect(top, "Metal4", x - BUS_WIRE // 2, low - overhang, x + BUS_WIRE // 2, high + overhang)
                metal4.append((net, x, low - overhang, high + overhang))
                for name in names:
                    x0, x1, y = placed[name].ports[net]
                    if side == "left":
                        rect(top, "Metal2", x - overhang, y - route.WIRE // 2, x0 + route.WIRE, y + route.WIRE // 2)
                    else:
                        rect(top, "Metal2", x1 - route.WIRE, y - route.WIRE // 2, x + overhang, y + route.WIRE // 2)
                    via_stack(top, x, y, "Metal2", "Metal4")

    # Label every port once, on the track of the first cell that has it
    tracks = {}
    for port in PORTS["channel"]:
        owner = next((name for name in LABELLED if port in placed[name].ports), None)
        if owner is None:
            raise LayoutError(f"channel: no cell has a track for the port {port}")
        x0, x1, y = tracks[port] = placed[owner].ports[port]
        rect(top, "Metal2", x0, y - route.WIRE // 2, x1, y + route.WIRE // 2)
        label(top, "Metal2", port, snap((x0 + x1) / 2), y)
    width = top.bbox().width()
    if width > WIDTH:
        raise LayoutError(f"channel: {width / 1000:.2f} um wide, more than the {WIDTH / 1000:g} um pitch")

    # Draw the pixel's leads and bump pad over the channel
    drawn = outline.draw(top, tracks, [(x, low, high) for net, x, low, high in metal4 if net == "IN"],
                         placed["discriminator"].box().bottom)
    return top, drawn


def write_all(out_dir, sizing=design.DEFAULT):
    """Write every cell and the channel as GDS into out_dir; returns the paths."""
    data = design.load(sizing)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in (*CELLS, "channel"):
        layout = new_layout()
        if name == "channel":
            cell, drawn = drawn_channel(layout, data)
        else:
            cell = build(layout, name, data)[0]
        path = out_dir / f"{name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"layout: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")
        written.append(path)

    # Draw the pixel's logic cells and the pixel around the channel just drawn
    from . import pixel
    return written + pixel.write(out_dir, layout, cell, drawn)
