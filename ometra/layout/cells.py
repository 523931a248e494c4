"""Cell recipes"""

import dataclasses
from pathlib import Path

import klayout.db as kdb

from .. import design
from . import route
from .primitives import (VIA, VIA_ENDCAP, LayoutError, Pin, label, mim, mirror_pair, mos, new_layout, rect, ringed,
                         snap, tap_strip, via_stack)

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
        "inj_hold": ("INJ_PLATE", "INJ_EN", "VDDA", "VDDA"),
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
    leave_left and leave_right run on to that edge of the cell, where the channel joins its cells."""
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
        leave_left=("VDDA", "VSS", "OUT"),
        leave_right=("IN",),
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
        lower=[["disc_load_diode", "disc_load_mirror"], ["disc_gain"], ["hit_pull_down"]],
        upper=[["disc_tail"], ["disc_pair_vth", "disc_pair_out"], ["disc_gain_load"], ["hit_pull_up"], ["hit_limit"]],
        upper_rows=2,
        width=46.0,
        paired=("disc_pair_vth", "disc_pair_out"),
        first=("OUT",),
        last=("PRE_OUT", "PRE_VTH"),
        leave_left=("VDDA", "VSS", "OUT", "PRE_OUT", "PRE_VTH"),
    ),
    "trim_dac": Recipe(
        lower=[["trim_offset_switch"], ["trim_switch3"], ["trim_switch2"], ["trim_switch1"], ["trim_switch0"]],
        upper=[["trim_source3", "trim_offset"], ["trim_source2"], ["trim_source1"], ["trim_source0"]],
        upper_rows=2,
        width=46.0,
        last=("PRE_OUT", "PRE_VTH"),
        leave_left=("VDDA", "VSS", "PRE_OUT", "PRE_VTH"),
    ),
    "injection": Recipe(
        lower=[["inj_switch_n"], ["inj_enable_n"]],
        upper=[["inj_switch_p"], ["inj_hold"], ["inj_enable_p"]],
        caps=["inj_cap"],
        width=46.0,
        alone=("IN",),
        leave_right=("IN",),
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

# Rows of the channel from the bottom up, each cell flipped or not. The trim DAC is flipped so that its
# tracks face the discriminator's, and the injection sits beside the discriminator to save a row.
STACK = [[("csa", False)], [("discriminator", False), ("injection", False)], [("trim_dac", True)]]

# Cells in the order in which they carry the labels of the channel's ports
LABELLED = ["csa", "discriminator", "trim_dac", "injection"]

# Nets that the channel joins between its cells
JOINED = ["VSS", "VDDA", "IN", "OUT", "PRE_OUT", "PRE_VTH"]

# Columns nearest the cells, in this order, so that ground lies between the CSA's nets and the supply
NEAREST = ("IN", "OUT", "VSS")

# Cell spacing and the Metal4 columns beside the cells, in nm. CELL_GAP keeps a tap clear of a facing
# well (NW.f) and two facing pSD strips apart (pSD.b).
CELL_GAP = 400
BUS_MARGIN = 600
BUS_PITCH = 500
BUS_WIRE = 260

# Half the Metal3 landing pad of a stack, which wires sharing a column keep clear of
BUS_PAD = 360

# Width of the Metal2 straps on the tap strips
STRAP = 260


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


def _pack(rows, blocks, gap):
    """x offsets of every block, each row centred on the widest."""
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
        shift = snap((full - width) / 2)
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

    # Pack each zone and centre it on the wider one
    packed = {side: _pack(zones[side], blocks, gap) for side in zones}
    width = max(full for _, full in packed.values())
    offsets = {}
    for found, full in packed.values():
        for name, x in found.items():
            offsets[name] = x + snap((width - full) / 2)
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
    columns = route.assign_columns(flat, snap(left), recipe.share)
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
    {net: (x0, x1, y)} of the Metal2 straps on its outer tap strips)."""
    recipe = RECIPES[cell_name]
    sizes = design.devices(data, cell_name)
    _check_sizes(cell_name, sizes)
    table = DEVICES[cell_name]
    placed = [n for side in (recipe.lower, recipe.upper) for g in side for n in g] + list(recipe.caps)
    if sorted(placed) != sorted(table):
        raise LayoutError(f"{cell_name}: the recipe places {sorted(placed)}, the table has {sorted(table)}")

    # Draw the caps, then every group of transistors
    blocks, members = {}, {}
    for name in recipe.caps:
        blocks[name] = mim(layout, f"{cell_name}_{name}", sizes[name], *table[name])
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

    # Run the tracks of the leaving nets on to their edges
    spans = route.net_spans(flat, columns)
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
    tracks = route.assign_tracks(spans, recipe.alone + leaving, recipe.first, recipe.last)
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

    # Route the pins of every column to their track and label the ports
    stubs = {}
    for index, (name, pin) in enumerate(pins):
        if name is None:
            moved = Pin(pin.net, pin.metal, left, right, tap_y[pin.owner] + 180, pin.owner)
        else:
            moved = pin.moved(trans[name])
        stubs.setdefault(columns[index], []).append(moved)
    for x, found in stubs.items():
        route.draw_stub(top, found, x, track_y[found[0].net])
    placed_tracks = route.draw_tracks(top, tracks)
    ports = route.label_ports(top, placed_tracks, PORTS[cell_name])
    straps = {GROUND: (left, right, tap_y["ptap"] + 180), SUPPLY: (left, right, tap_y["ntap"] + 180)}
    return top, ports, straps


@dataclasses.dataclass
class Placed:
    """A cell of the channel as placed, with its tracks and tap straps in the channel's coordinates."""
    cell: kdb.Cell
    trans: kdb.Trans
    row: int
    flipped: bool
    ports: dict
    straps: dict

    def box(self):
        return self.cell.bbox().transformed(self.trans)


def _moved(trans, x0, x1, y):
    """A horizontal strip (x0, x1, y) of a cell, in the coordinates of the cell that places it with trans."""
    a, b = trans * kdb.Point(x0, y), trans * kdb.Point(x1, y)
    return min(a.x, b.x), max(a.x, b.x), a.y


def stack(layout, data):
    """Build the cells of the channel and place them row by row from the bottom up. The first cell of a row
    is placed at the left edge, any other at the right edge of the cells below it. Returns {cell: Placed}."""
    placed, line, below, right = {}, 0, None, 0
    for row, names in enumerate(STACK):
        cells = [(name, flipped, *build(layout, name, data)) for name, flipped in names]

        # Merge facing wells, and keep a tap clear of the well or tap it faces
        facing = {"well" if flipped else "tap" for _, flipped, *_ in cells}
        if below is not None:
            line += 0 if below == facing == {"well"} else CELL_GAP
        below = {"tap" if flipped else "well" for _, flipped, *_ in cells}

        # Place the cells side by side, clear of each other
        end = None
        for name, flipped, cell, ports, straps in cells:
            box = cell.bbox()
            x = -box.left if end is None else right - box.right
            if end is not None and x + box.left < end + CELL_GAP:
                raise LayoutError(f"channel: {name} does not fit beside the cells left of it")
            if flipped:
                trans = kdb.Trans(kdb.Trans.M0, x, line + box.top)
            else:
                trans = kdb.Trans(x, line - box.bottom)
            end = x + box.right
            tracks = {port: _moved(trans, *track) for port, track in ports.items()}
            placed[name] = Placed(cell, trans, row, flipped, tracks,
                                  {net: _moved(trans, *strap) for net, strap in straps.items()})
        line += max(cell.bbox().height() for _, _, cell, *_ in cells)
        right = max(right, end)
    return placed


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


def channel(layout, data):
    """The channel: its cells stacked, the nets between them joined on Metal4 wires beside them and on
    bridges between the tap straps of cells side by side, and every port labelled on Metal2 in the top cell."""
    placed = stack(layout, data)
    top = layout.create_cell("channel")
    for p in placed.values():
        top.insert(kdb.CellInstArray(p.cell.cell_index(), p.trans))
    overhang = VIA // 2 + VIA_ENDCAP

    # Bridge the tap straps of cells side by side
    joined = _bridges(top, placed)

    # Find the cells and heights of every wire on each side
    wires = {"left": {}, "right": {}}
    for net in JOINED:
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
                for name in names:
                    x0, x1, y = placed[name].ports[net]
                    if side == "left":
                        rect(top, "Metal2", x - overhang, y - route.WIRE // 2, x0 + route.WIRE, y + route.WIRE // 2)
                    else:
                        rect(top, "Metal2", x1 - route.WIRE, y - route.WIRE // 2, x + overhang, y + route.WIRE // 2)
                    via_stack(top, x, y, "Metal2", "Metal4")

    # Label every port once, on the track of the first cell that has it
    for port in PORTS["channel"]:
        owner = next((name for name in LABELLED if port in placed[name].ports), None)
        if owner is None:
            raise LayoutError(f"channel: no cell has a track for the port {port}")
        x0, x1, y = placed[owner].ports[port]
        rect(top, "Metal2", x0, y - route.WIRE // 2, x1, y + route.WIRE // 2)
        label(top, "Metal2", port, snap((x0 + x1) / 2), y)
    return top


def write_all(out_dir, sizing=design.DEFAULT):
    """Write every cell and the channel as GDS into out_dir; returns the paths."""
    data = design.load(sizing)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in (*CELLS, "channel"):
        layout = new_layout()
        if name == "channel":
            cell = channel(layout, data)
        else:
            cell, _, _ = build(layout, name, data)
        path = out_dir / f"{name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"layout: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")
        written.append(path)
    return written
