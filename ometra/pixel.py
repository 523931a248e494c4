"""Pixel netlist"""

from . import design
from .netlist import BIAS_LINES, PORTS as CHANNEL_PORTS, TRIM, device_line

# Configuration bits of a pixel, each held by a latch, in the order of the data lines
BITS = [*TRIM, "INJ_EN", "MASK"]
DATA = [f"D_{bit}" for bit in BITS]

# Ports from left to right in the README's table; the hit output leaves at the bottom edge, every other
# port runs through the pixel from its bottom edge to its top edge
PORTS = {
    "latch": ["VDDD", "VSS", "D", "STROBE", "Q"],
    "hit_driver": ["VDDD", "VSS", "HIT", "MASK", "HIT_OUT"],
    "pixel": ["VDDA", "VDDD", "VSS", "IN", "VREF", *BIAS_LINES, "VTH", "VCAL", *DATA, "STROBE", "HIT_OUT"],
}

# Terminals of each device: drain gate source bulk. The latch passes D while STROBE is high and holds
# its value through a clocked inverter while STROBE is low, so writing never fights the feedback.
CONNECTIONS = {
    "latch": {
        "strobe_n": ("STROBE_B", "STROBE", "VSS", "VSS"),
        "strobe_p": ("STROBE_B", "STROBE", "VDDD", "VDDD"),
        "pass_n": ("STORE", "STROBE", "D", "VSS"),
        "pass_p": ("STORE", "STROBE_B", "D", "VDDD"),
        "store_n": ("STORE_B", "STORE", "VSS", "VSS"),
        "store_p": ("STORE_B", "STORE", "VDDD", "VDDD"),
        "hold_n": ("STORE", "STROBE_B", "HOLD_N", "VSS"),
        "hold_n_data": ("HOLD_N", "STORE_B", "VSS", "VSS"),
        "hold_p": ("STORE", "STROBE", "HOLD_P", "VDDD"),
        "hold_p_data": ("HOLD_P", "STORE_B", "VDDD", "VDDD"),
        "out_n": ("Q", "STORE_B", "VSS", "VSS"),
        "out_p": ("Q", "STORE_B", "VDDD", "VDDD"),
    },
    "hit_driver": {
        "sense_n": ("HIT_B", "HIT", "VSS", "VSS"),
        "sense_p": ("HIT_B", "HIT", "VDDD", "VDDD"),
        "drive_n": ("HIT_OUT", "HIT_B", "VSS", "VSS"),
        "mask_n": ("HIT_OUT", "MASK", "VSS", "VSS"),
        "mask_p": ("MASK_P", "MASK", "VDDD", "VDDD"),
        "drive_p": ("HIT_OUT", "HIT_B", "MASK_P", "VDDD"),
    },
}

# Sizes in um. Minimum length throughout; the output NOR's PMOS pair is in series, so it is drawn twice as
# wide to drive the column's hit line at about the speed of the NMOS side.
_N = {"kind": "nmos", "w": 0.3, "l": 0.13, "ng": 1}
_P = {"kind": "pmos", "w": 0.45, "l": 0.13, "ng": 1}
SIZES = {
    "latch": {name: dict(_N if nets[3] == "VSS" else _P) for name, nets in CONNECTIONS["latch"].items()},
    "hit_driver": {
        "sense_n": dict(_N),
        "sense_p": dict(_P),
        "drive_n": {**_N, "w": 0.5},
        "mask_n": {**_N, "w": 0.5},
        "mask_p": {**_P, "w": 1.0},
        "drive_p": {**_P, "w": 1.0},
    },
}

# Latch instances, one a bit, named after the bit they hold
LATCHES = [(f"XLATCH_{bit}", f"D_{bit}", bit) for bit in BITS]


def devices(cell):
    """The sized devices of a logic cell."""
    return design.devices(SIZES, cell)


def subckt(cell):
    lines = [f".subckt {cell} {' '.join(PORTS[cell])}"]
    sizes = devices(cell)
    for name, nets in CONNECTIONS[cell].items():
        lines.append(device_line(sizes[name], nets))
    lines.append(".ends")
    return "\n".join(lines)


def pixel_subckt():
    """The pixel: the channel, a latch for each configuration bit and the hit driver."""
    lines = [f".subckt pixel {' '.join(PORTS['pixel'])}",
             f"XCHANNEL {' '.join(CHANNEL_PORTS['channel'])} channel"]
    for instance, data, bit in LATCHES:
        lines.append(f"{instance} VDDD VSS {data} STROBE {bit} latch")
    lines.append("XDRIVER VDDD VSS HIT MASK HIT_OUT hit_driver")
    lines.append(".ends")
    return "\n".join(lines)


def netlists(channel_text):
    """{cell: netlist text} of the logic cells and the pixel, the pixel's with the channel's cells first."""
    found = {cell: f"* {cell}, written by ometra netlist\n{subckt(cell)}\n" for cell in ("latch", "hit_driver")}
    body = [channel_text.split("\n", 1)[1].strip(), subckt("latch"), subckt("hit_driver"), pixel_subckt()]
    found["pixel"] = "* pixel, written by ometra netlist from design/channel.toml\n" + "\n\n".join(body) + "\n"
    return found
