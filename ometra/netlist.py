"""Schematic netlister"""

from pathlib import Path

from . import design

# Bias lines from the column base to the pixel, in port order
CSA_LINES = ["VBP_FOLD", "VBP_CAS", "VBN_OUT", "VBP_KRUM", "VBN_SINK"]
BIAS_LINES = [*CSA_LINES, "VBP_DISC", "VBP_TRIM"]
REFERENCES = ["IREF_FOLD", "IREF_CAS", "IREF_OUT", "IREF_KRUM", "IREF_SINK", "IREF_DISC", "IREF_TRIM"]

# The trim bus TRIM[3:0] is written TRIM3 to TRIM0, MSB first
TRIM = ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]

PORTS = {
    "csa": ["VDDA", "VSS", "IN", "OUT", "VREF", *CSA_LINES],
    "discriminator": ["VDDA", "VSS", "OUT", "VTH", "HIT", "VBP_DISC", "PRE_OUT", "PRE_VTH"],
    "trim_dac": ["VDDA", "VSS", "PRE_OUT", "PRE_VTH", "VBP_TRIM", *TRIM],
    "injection": ["VDDA", "VSS", "IN", "VCAL", "INJ_EN"],
    "column_bias": ["VDDA", "VSS", *REFERENCES, *BIAS_LINES],
    "channel": ["VDDA", "VSS", "IN", "OUT", "VREF", *BIAS_LINES, "VTH", "VCAL", "INJ_EN", *TRIM, "HIT"],
}

# Terminals of each device: drain gate source bulk, or a MIM capacitor's top and bottom plate
CONNECTIONS = {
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
}

# Cells placed inside other cells
SUBCELLS = {"channel": [("csa", "xcsa"), ("discriminator", "xdisc"), ("trim_dac", "xtrim"),
                        ("injection", "xinj")]}


def _fmt(value):
    return f"{value:.4g}u"


def device_line(dev, nets):
    # Check the terminal count against the device kind
    wanted = 2 if dev.kind == "cmim" else 4
    if len(nets) != wanted:
        raise design.DesignError(f"{dev.name} is a {dev.kind} with {len(nets)} terminals, not {wanted}")
    if dev.kind == "cmim":
        return f"X{dev.name} {' '.join(nets)} {dev.model} w={_fmt(dev.w)} l={_fmt(dev.l)}"
    if dev.series == 1:
        return f"X{dev.name} {' '.join(nets)} {dev.model} w={_fmt(dev.w)} l={_fmt(dev.l)} ng={dev.ng}"

    # Write a series string unit by unit, as the layout draws it
    drain, gate, source, bulk = nets
    return "\n".join(f"X{dev.name}__s{index} {unit_drain} {gate} {unit_source} {bulk} {dev.model} "
                     f"w={_fmt(dev.w)} l={_fmt(dev.l)} ng={dev.ng}"
                     for index, (unit_drain, unit_source) in enumerate(dev.units(drain, source), start=1))


def subckt(data, cell):
    lines = [f".subckt {cell} {' '.join(PORTS[cell])}"]
    for sub, instance in SUBCELLS.get(cell, []):
        lines.append(f"{instance.upper()} {' '.join(PORTS[sub])} {sub}")
    if cell in CONNECTIONS:
        sizes = design.devices(data, cell)
        if set(sizes) != set(CONNECTIONS[cell]):
            missing = sorted(set(CONNECTIONS[cell]) - set(sizes))
            extra = sorted(set(sizes) - set(CONNECTIONS[cell]))
            raise design.DesignError(f"{cell}: devices without sizes {missing}, sizes without devices {extra}")
        for name, nets in CONNECTIONS[cell].items():
            lines.append(device_line(sizes[name], nets))
    lines.append(".ends")
    return "\n".join(lines)


def cell_netlist(data, cell):
    """A cell's subcircuit with every subcircuit it places, leaves first."""
    parts, seen = [], set()

    def add(name):
        for sub, _ in SUBCELLS.get(name, []):
            add(sub)
        if name not in seen:
            seen.add(name)
            parts.append(subckt(data, name))

    add(cell)
    return f"* {cell}, written by ometra netlist from design/channel.toml\n" + "\n\n".join(parts) + "\n"


def write_all(out_dir, sizing=design.DEFAULT):
    data = design.load(sizing)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    texts = {cell: cell_netlist(data, cell) for cell in PORTS}

    # Add the pixel's logic cells and the pixel itself
    from . import pixel
    texts.update(pixel.netlists(texts["channel"]))
    written = []
    for cell, text in texts.items():
        path = out_dir / f"{cell}.spice"
        path.write_text(text)
        print(f"netlist: wrote {path}")
        written.append(path)
    return written
