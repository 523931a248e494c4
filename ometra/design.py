"""Sizing file reader"""

import dataclasses
import tomllib
from pathlib import Path

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim"}
DEFAULT = Path(__file__).resolve().parent.parent / "design" / "channel.toml"


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int = 1
    series: int = 1

    @property
    def model(self):
        return KINDS[self.kind]

    @property
    def finger_w(self):
        return self.w / self.ng

    def units(self, drain, source):
        """(drain, source) of each unit of a series string, the inner nets named after the device."""
        nets = [drain] + [f"{self.name.upper()}_S{index}" for index in range(1, self.series)] + [source]
        return list(zip(nets[:-1], nets[1:]))


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no sizing file at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None


def _lookup(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(f"the sizing file has no entry {dotted}")
        node = node[part]
    return node


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where} must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where} must be positive, not {value}")
    return float(value)


def device(data, cell, name):
    """Resolve one device of a cell to its kind and sizes."""
    entry = _lookup(data, f"{cell}.{name}")
    where = f"{cell}.{name}"
    kind = entry.get("kind")
    if kind not in KINDS:
        raise DesignError(f"{where}.kind must be one of {', '.join(KINDS)}, not {kind!r}")

    # Scale a mirror output from its unit device
    if "unit" in entry:
        unit = _lookup(data, entry["unit"])
        ratio = entry.get("ratio", entry.get("fingers"))
        ratio = _lookup(data, ratio) if isinstance(ratio, str) else ratio
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise DesignError(f"{where} must scale its unit by a whole number, not {ratio!r}")
        if unit.get("kind") != kind:
            raise DesignError(f"{where} mirrors {entry['unit']}, which is not a {kind}")
        unit_ng = int(_number(unit.get("ng", 1), f"{entry['unit']}.ng"))
        finger = _number(unit.get("w"), f"{entry['unit']}.w") / unit_ng
        l = _number(unit.get("l"), f"{entry['unit']}.l")

        # Ratio counts whole unit devices, fingers counts single fingers of the unit
        ng = ratio * unit_ng if "ratio" in entry else ratio
        return Device(name, kind, round(finger * ng, 6), l, ng)

    w = _number(entry.get("w"), f"{where}.w")
    l = _number(entry.get("l"), f"{where}.l")
    ng = entry.get("ng", 1)
    if kind != "cmim" and (isinstance(ng, bool) or not isinstance(ng, int) or ng < 1):
        raise DesignError(f"{where}.ng must be a whole number of fingers, not {ng!r}")
    if kind != "cmim" and w / ng < 0.15 - 1e-9:
        raise DesignError(f"{where} has fingers of {w / ng:g} um, under the kit's 0.15 um")

    # Chain equal units in series, drain to source, for a long-channel resistor
    series = entry.get("series", 1)
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise DesignError(f"{where}.series must be a whole number of units, not {series!r}")
    if kind == "cmim" and series != 1:
        raise DesignError(f"{where} is a capacitor, which is never drawn in series")
    return Device(name, kind, w, l, ng if kind != "cmim" else 1, series)


def devices(data, cell):
    block = data.get(cell)
    if not isinstance(block, dict):
        raise DesignError(f"the sizing file has no cell {cell}")
    return {name: device(data, cell, name) for name in block}
