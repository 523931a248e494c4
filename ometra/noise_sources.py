"""Output noise of the noise bench by schematic role and by group of roles

ngspice's noise summary (the `noise` command with a points-per-summary argument, then `print all` in the
noise2 plot) gives the output noise of every device of the flattened deck, in rms volts over the band.
The extracted cells renumber their devices, so each extracted device is matched to the role that the
schematic gives it, by its model and its nets: gate, bulk and the unordered pair of drain and source.
"""

import dataclasses
import math
import re
from pathlib import Path

from . import design, measure, netlist

# Cells that the noise bench simulates, and the instance through which the bench places each
CELLS = ("channel", "column_bias")
BENCH_INSTANCES = {"xbias": "column_bias", "xdut": "channel"}

# Share of the noise power by which the device totals may differ from ngspice's total
TOTAL_TOLERANCE = 1e-3

# Groups of schematic roles, in the order of the printed table; every role of the netlister stands in
# exactly one group, and a device added to the netlister must be placed in one
GROUPS = {
    "input transistor": ("channel.input",),
    "fold source": ("channel.fold",),
    "cascode": ("channel.cascode",),
    "output sink": ("channel.output_sink",),
    "column fold line": ("column_bias.fold_ref", "column_bias.fold_mirror", "column_bias.fold_diode"),
    "column cascode line": ("column_bias.cascode_ref", "column_bias.cascode_mirror", "column_bias.cascode_upper",
                            "column_bias.cascode_lower"),
    "column output line": ("column_bias.output_ref", "column_bias.output_mirror", "column_bias.output_diode"),
    "column fold filter": ("column_bias.fold_filter", "column_bias.fold_filter_cap"),
    "column cascode filter": ("column_bias.cascode_filter", "column_bias.cascode_filter_cap"),
    "column output filter": ("column_bias.output_filter", "column_bias.output_filter_cap"),
    "fixed sink at IN": ("channel.input_sink",),
    "column sink line": ("column_bias.sink_ref", "column_bias.sink_mirror", "column_bias.sink_diode"),
    "compensation source": ("channel.comp_source", "channel.comp_diode", "channel.comp_drive", "channel.comp_degen"),
    "Krummenacher pair": ("channel.krummenacher_ref", "channel.krummenacher_out"),
    "Krummenacher tail": ("channel.krummenacher_tail",),
    "loop": ("channel.loop_diode_upper", "channel.loop_diode_lower", "channel.loop_mirror_upper",
             "channel.loop_mirror_lower", "channel.loop_source"),
    "column Krummenacher line": ("column_bias.krummenacher_ref", "column_bias.krummenacher_mirror",
                                 "column_bias.krummenacher_diode"),
    "discriminator": ("channel.disc_tail", "channel.disc_tail_cap", "channel.disc_pair_out", "channel.disc_pair_vth", "channel.disc_load_diode",
                      "channel.disc_load_mirror", "channel.disc_gain", "channel.disc_gain_load",
                      "channel.hit_pull_down", "channel.hit_pull_up", "channel.hit_limit"),
    "trim DAC": ("channel.trim_source0", "channel.trim_source1", "channel.trim_source2", "channel.trim_source3",
                 "channel.trim_offset", "channel.trim_switch0", "channel.trim_switch1", "channel.trim_switch2",
                 "channel.trim_switch3", "channel.trim_offset_switch"),
    "injection": ("channel.inj_switch_n", "channel.inj_switch_p", "channel.inj_hold", "channel.inj_enable_n",
                  "channel.inj_enable_p", "channel.inj_cap"),
    "column discriminator line": ("column_bias.disc_ref", "column_bias.disc_mirror", "column_bias.disc_diode"),
    "column trim line": ("column_bias.trim_ref", "column_bias.trim_mirror", "column_bias.trim_diode"),
    # The kit's MIM capacitor holds a 55 mOhm series resistor, whose thermal noise ngspice reports
    "MIM capacitors": ("channel.feedback_cap", "channel.loop_cap"),
}

_SERIES_UNIT = re.compile(r"__s\d+$", re.IGNORECASE)
_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


class NoiseSourceError(measure.MeasureError):
    pass


def figure_key(name):
    """A group's name as it stands in a figure: lower case, words joined by underscores."""
    key = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    if not key:
        raise NoiseSourceError(f"the group name {name!r} gives no figure name")
    return key


# ---------------------------------------------------------------- netlists

@dataclasses.dataclass(frozen=True)
class Device:
    """One leaf device of a flattened cell: its instance path in lower case, its model and its nets."""
    path: str
    model: str
    nets: tuple

    @property
    def signature(self):
        if len(self.nets) == 4:
            drain, gate, source, bulk = self.nets
            return (self.model, "g", gate, "b", bulk, frozenset((drain, source)))
        if len(self.nets) == 2:
            return (self.model, frozenset(self.nets))
        return (self.model, tuple(self.nets))

    def describe(self):
        if len(self.nets) == 4:
            drain, gate, source, bulk = self.nets
            return f"{self.path} ({self.model}, gate {gate}, bulk {bulk}, drain/source {drain}/{source})"
        return f"{self.path} ({self.model}, nets {' '.join(self.nets)})"


def _logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # An inline comment starts at a dollar sign after white space
        stripped = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseSourceError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def parse_subckts(text, where="netlist"):
    """Subcircuits of a SPICE text: name -> (ports, elements), all in lower case; an element is
    (name, nets, model), with model None for a primitive."""
    subckts, current = {}, None
    for number, line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NoiseSourceError(f"{where}:{number}: .subckt inside .subckt {current[0]}")
            if len(fields) < 2:
                raise NoiseSourceError(f"{where}:{number}: .subckt without a name")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise NoiseSourceError(f"{where}:{number}: .ends without .subckt")
            name, ports, elements = current
            if name in subckts:
                raise NoiseSourceError(f"{where}: subcircuit {name} is defined twice")
            subckts[name] = (ports, elements)
            current = None
            continue
        if head.startswith(".") or current is None:
            continue
        if head.startswith("x"):
            positional = []
            for field in fields[1:]:
                if "=" in field or field.lower() == "params:":
                    break
                positional.append(field.lower())
            if len(positional) < 2:
                raise NoiseSourceError(f"{where}:{number}: an instance without nets and model: {line!r}")
            current[2].append((head, tuple(positional[:-1]), positional[-1]))
        elif head.startswith("c"):
            # Capacitors make no noise
            continue
        else:
            # Any other primitive (a resistor of an RC extraction, say) is a device of its own
            current[2].append((head, tuple(field.lower() for field in fields[1:3]), None))
    if current is not None:
        raise NoiseSourceError(f"{where}: subcircuit {current[0]} has no .ends")
    return subckts


def flatten(subckts, cell, where="netlist"):
    """Leaf devices of a cell with its subcircuit instances expanded: ports by position, internal nets
    as <instance>_<net>."""
    cell = cell.lower()
    if cell not in subckts:
        raise NoiseSourceError(f"{where} holds no subcircuit {cell}")
    devices = []

    def walk(name, mapping, prefix, path):
        ports, elements = subckts[name]
        for element, nets, model in elements:
            local = tuple(mapping.get(net, f"{prefix}_{net}" if prefix else net) for net in nets)
            if model is not None and model in subckts:
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(local):
                    raise NoiseSourceError(f"{where}: {element} gives {len(local)} nets to {model}, "
                                           f"which has {len(inner_ports)} ports")
                if model == cell or model in (placed for _, placed in path):
                    raise NoiseSourceError(f"{where}: subcircuit {model} places itself")
                walk(model, dict(zip(inner_ports, local)), f"{prefix}_{element}" if prefix else element,
                     path + [(element, model)])
                continue
            full = ".".join([instance for instance, _ in path] + [element])
            devices.append(Device(full, model or f"<{element[0]} element>", local))

    ports = subckts[cell][0]
    walk(cell, {port: port for port in ports}, "", [])
    return devices


@dataclasses.dataclass(frozen=True)
class RoleDevice:
    role: str
    device: Device


def schematic_roles(netlists):
    """Schematic devices of each cell with their roles, from SPICE texts as the netlister writes them
    (cell -> text): {cell: [RoleDevice]}. A role is the device's instance name without its X, with a
    series unit's __s<k> left off, prefixed by the cell."""
    result = {}
    for cell, text in netlists.items():
        devices = flatten(parse_subckts(text, f"schematic of {cell}"), cell, f"schematic of {cell}")
        if not devices:
            raise NoiseSourceError(f"the schematic of {cell} holds no device")
        roles = []
        for device in devices:
            leaf = device.path.rsplit(".", 1)[-1]
            name = _SERIES_UNIT.sub("", leaf[1:] if leaf.startswith("x") else leaf)
            roles.append(RoleDevice(f"{cell}.{name}", device))

        # Roles placed in two subcells under one name would merge silently
        owners = {}
        for entry in roles:
            instance = entry.device.path.rsplit(".", 1)[0] if "." in entry.device.path else ""
            owners.setdefault(entry.role, set()).add(instance)
        clashing = sorted(role for role, places in owners.items() if len(places) > 1)
        if clashing:
            raise NoiseSourceError(f"{cell}: roles {clashing} stand in more than one subcell")
        result[cell] = roles
    return result


def project_roles(data=None):
    """Schematic roles of the cells that the noise bench simulates, from the project's netlister."""
    try:
        if data is None:
            data = design.load()
        texts = {cell: netlist.cell_netlist(data, cell) for cell in CELLS}
    except design.DesignError as error:
        raise NoiseSourceError(f"the netlister cannot write the schematic: {error}") from None
    return schematic_roles(texts)


def _signature_table(cell, roles):
    table = {}
    for entry in roles:
        signature = entry.device.signature
        other = table.get(signature)
        if other is not None and other.role != entry.role:
            raise NoiseSourceError(f"{cell}: roles {other.role} and {entry.role} share the signature of "
                                   f"{entry.device.describe()}, so their devices cannot be told apart")
        table.setdefault(signature, entry)
    return table


# ---------------------------------------------------------------- noise summary

@dataclasses.dataclass
class NoiseDevice:
    name: str
    total: float
    terms: dict


@dataclasses.dataclass
class Sources:
    total: float
    devices: dict


def read_sources(path):
    """ngspice's noise summary as written by `print all` in the noise2 plot: the output total and each
    device's output total with its terms (duplicated term names summed in quadrature). A device's terms
    must add in quadrature to its total within TOTAL_TOLERANCE of the power, give or take the cross
    product of its correlated drain and induced gate noise, and the device totals to the output total
    within TOTAL_TOLERANCE."""
    path = Path(path)
    if not path.is_file():
        raise NoiseSourceError(f"no noise summary at {path}")
    values, total = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        match = _LINE.match(line)
        if not match:
            raise NoiseSourceError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseSourceError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseSourceError(f"{path}:{number}: not a finite rms value: {line!r}")
        lowered = name.lower()
        if lowered.startswith("inoise_total"):
            continue
        if lowered == "onoise_total":
            if total is not None:
                raise NoiseSourceError(f"{path}:{number}: onoise_total stands twice")
            total = value
            continue
        if not lowered.startswith("onoise_total_"):
            raise NoiseSourceError(f"{path}:{number}: not an output noise total: {line!r}")
        values.setdefault(lowered[len("onoise_total_"):], []).append(value)
    if total is None:
        raise NoiseSourceError(f"{path} holds no onoise_total")
    if not values:
        raise NoiseSourceError(f"{path} holds no device")

    # A device's total heads its terms (<device>_<term>); a name that heads others is a device
    names = set(values)

    def heads(name):
        return [name[:index] for index, char in enumerate(name) if char == "_" and name[:index] in names]

    is_head = set()
    for name in names:
        is_head.update(heads(name))
    devices = {}
    for name in sorted(names):
        if name in is_head or not heads(name):
            if len(values[name]) != 1:
                raise NoiseSourceError(f"{path}: the device total {name} stands {len(values[name])} times")
            devices[name] = NoiseDevice(name, values[name][0], {})
    for name in sorted(names - set(devices)):
        owner = max((head for head in heads(name) if head in devices), key=len)
        term = name[len(owner) + 1:]
        power = sum(value ** 2 for value in values[name])
        terms = devices[owner].terms
        terms[term] = math.sqrt(terms.get(term, 0.0) ** 2 + power)

    # Each device's terms must add to its total, and the devices to the output total. PSP correlates
    # the induced gate noise with the drain noise, which matters in a switch held on hard, so the
    # two may add or cancel up to their full cross product.
    for device in devices.values():
        if not device.terms:
            continue
        power = sum(value ** 2 for value in device.terms.values())
        correlated = 2 * device.terms.get("idid", 0.0) * device.terms.get("igig", 0.0)
        if abs(power - device.total ** 2) > TOTAL_TOLERANCE * device.total ** 2 + correlated + 1e-9 * total ** 2:
            raise NoiseSourceError(f"{path}: the terms of {device.name} add to {math.sqrt(power):.6g} V, "
                                   f"not to its total {device.total:.6g} V")
    power = sum(device.total ** 2 for device in devices.values())
    if total <= 0:
        raise NoiseSourceError(f"{path}: onoise_total is zero")
    if abs(power - total ** 2) > TOTAL_TOLERANCE * total ** 2:
        raise NoiseSourceError(f"{path}: the device totals add in quadrature to {math.sqrt(power):.6g} V "
                               f"against onoise_total {total:.6g} V, a power {(power / total ** 2 - 1) * 100:+.3f} % "
                               f"off, beyond {TOTAL_TOLERANCE * 100:g} %")
    return Sources(total, devices)


# ---------------------------------------------------------------- attribution

@dataclasses.dataclass
class Part:
    """Output noise of one role or group: rms volts, ENC in electrons, share of the output power, the
    split into the model's terms (rms volts), the noise summary's devices it holds and, for a group,
    its roles."""
    name: str
    rms: float
    enc: float
    share: float
    terms: dict
    devices: list
    roles: tuple = ()


@dataclasses.dataclass
class Breakdown:
    total: float
    gain: float
    enc: float
    roles: dict
    groups: dict


def _part(name, devices, total, gain, roles=()):
    power = sum(device.total ** 2 for device in devices)
    terms = {}
    for device in devices:
        for term, value in device.terms.items():
            terms[term] = terms.get(term, 0.0) + value ** 2
    rms = math.sqrt(power)
    return Part(name, rms, rms / gain, power / total ** 2, {term: math.sqrt(value) for term, value in terms.items()},
                [device.name for device in devices], tuple(roles))


def _owner(noise_name, leaves):
    """The extracted device that a noise name belongs to: the longest device path that heads the name's
    instance path."""
    parts = noise_name.split(".")
    inner = parts[1:] if len(parts) > 1 else parts
    for length in range(len(inner), 0, -1):
        path = ".".join(inner[:length])
        if path in leaves:
            return path
    return None


def breakdown(sources, cells, gain, roles=None, instances=None, groups=GROUPS):
    """Output noise and ENC per schematic role and per group. sources is the path of the noise summary or
    a Sources; cells is the path of the bench's cells.spice; gain is the charge gain in V/e-; roles are
    the schematic roles (project_roles() unless given); instances map the bench's instances to cells;
    groups map group names to roles and must hold every role once (None leaves groups out)."""
    if not (gain > 0 and math.isfinite(gain)):
        raise NoiseSourceError(f"the charge gain must be positive, not {gain}")
    if not isinstance(sources, Sources):
        sources = read_sources(sources)
    if roles is None:
        roles = project_roles()
    if instances is None:
        instances = BENCH_INSTANCES
    cells = Path(cells)
    if not cells.is_file():
        raise NoiseSourceError(f"no cells at {cells}")
    subckts = parse_subckts(cells.read_text(), str(cells))

    # Match every extracted device to the role of the schematic device with its signature
    leaf_roles, found = {}, {}
    for instance, cell in instances.items():
        if cell not in roles:
            raise NoiseSourceError(f"the bench places {cell} as {instance}, but the schematic has no such cell")
        table = _signature_table(cell, roles[cell])
        for device in flatten(subckts, cell, str(cells)):
            entry = table.get(device.signature)
            placed = dataclasses.replace(device, path=f"{instance}.{device.path}")
            if entry is None:
                raise NoiseSourceError(f"{cells}: {cell} device {placed.describe()} maps to no role")
            leaf_roles[placed.path] = entry.role
            found.setdefault(cell, set()).add(device.signature)
        missing = [entry for signature, entry in table.items() if signature not in found.get(cell, set())]
        if missing:
            described = "; ".join(f"{entry.role}: {entry.device.describe()}" for entry in missing)
            raise NoiseSourceError(f"{cells}: no {cell} device for {described}")

    # Give every device of the noise summary to its role
    by_role = {entry.role: [] for cell in instances.values() for entry in roles[cell]}
    for name, device in sources.devices.items():
        owner = _owner(name, leaf_roles)
        if owner is None:
            raise NoiseSourceError(f"the noise summary's device {name} maps to no role")
        by_role[leaf_roles[owner]].append(device)

    role_parts = {role: _part(role, devices, sources.total, gain) for role, devices in by_role.items()}
    group_parts = {}
    if groups is not None:
        placed = {}
        for group, members in groups.items():
            for role in members:
                if role in placed:
                    raise NoiseSourceError(f"role {role} stands in groups {placed[role]!r} and {group!r}")
                placed[role] = group
        unplaced = sorted(set(role_parts) - set(placed))
        unknown = sorted(set(placed) - set(role_parts))
        if unplaced or unknown:
            raise NoiseSourceError(f"the group table is out of date: roles in no group {unplaced}, "
                                   f"groups naming no role {unknown}")
        keys = {}
        for group, members in groups.items():
            key = figure_key(group)
            if key in keys:
                raise NoiseSourceError(f"groups {keys[key]!r} and {group!r} give one figure name {key}")
            keys[key] = group
            devices = [device for role in members for device in by_role[role]]
            group_parts[group] = _part(group, devices, sources.total, gain, members)
    return Breakdown(sources.total, gain, sources.total / gain, role_parts, group_parts)


def run_breakdown(folder, gain, **options):
    """The breakdown of one run folder of the noise bench."""
    folder = Path(folder)
    return breakdown(folder / "noise_sources.txt", folder / "cells.spice", gain, **options)


def format_table(result, title=""):
    """The breakdown as a text table: each group with its roles, and each role's terms."""
    lines = []
    if title:
        lines.append(f"# {title}")
    lines.append(f"# output noise {result.total * 1e3:.5g} mV rms, charge gain {result.gain * 1e6:.5g} uV/e-, "
                 f"ENC {result.enc:.5g} e-")
    lines.append("# rms in uV at OUT over the band, ENC in e- rms, share of the output noise power in %;")
    lines.append("# terms are the model's noise terms of the role, in uV rms, largest first, zeros left out")
    lines.append(f"{'group / role':<34} {'devices':>7} {'rms_uv':>10} {'enc_e':>9} {'share_pct':>9}  terms")
    placed = set()

    def role_line(part):
        terms = sorted(((value, term) for term, value in part.terms.items() if value > 0), reverse=True)
        text = " ".join(f"{term}={value * 1e6:.4g}" for value, term in terms)
        return (f"  {part.name:<32} {len(part.devices):>7} {part.rms * 1e6:>10.4g} {part.enc:>9.4g} "
                f"{part.share * 100:>9.4g}  {text}")

    for group, part in result.groups.items():
        lines.append(f"{group:<34} {len(part.devices):>7} {part.rms * 1e6:>10.4g} {part.enc:>9.4g} "
                     f"{part.share * 100:>9.4g}")
        for role in sorted(part.roles, key=lambda role: -result.roles[role].rms):
            placed.add(role)
            lines.append(role_line(result.roles[role]))
    rest = [role for role in result.roles if role not in placed]
    if rest:
        lines.append("roles")
        for role in sorted(rest, key=lambda role: -result.roles[role].rms):
            lines.append(role_line(result.roles[role]))
    share = sum(part.share for part in result.roles.values())
    lines.append(f"{'sum of the roles':<34} {'':>7} {math.sqrt(share) * result.total * 1e6:>10.4g} "
                 f"{math.sqrt(share) * result.enc:>9.4g} {share * 100:>9.4g}")
    return "\n".join(lines) + "\n"
