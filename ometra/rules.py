"""Guard ring rule"""

import sys
from pathlib import Path

import klayout.db as kdb

RULE = "guard ring rule"
LABEL = "IN"

# Edge-to-edge gap between neighbouring ring contacts, in nm: twice the
# contact-to-contact spacing, so that one contact left out of a ring drawn at
# the kit's pitch already breaks it
MAX_CONT_GAP = 360

# GDS layer and datatype of every layer that the rule reads
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), TOPMETAL1, (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

# Text purposes that name a net on a metal: text and pin
TEXT_PURPOSES = (25, 2)


class RuleError(Exception):
    """The rule cannot run on this input."""


class Violation(Exception):
    """The rule ran and the layout breaks it."""


def load(path):
    """Read one GDS into a layout with a single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: the file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as a layout: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, where the rule needs one")
    return layout, tops[0]


def _layer(layout, spec):
    """The index of a layer, made empty if the file has none of it."""
    return layout.layer(*spec)


def _region(layout, top, spec):
    return kdb.Region(top.begin_shapes_rec(_layer(layout, spec))).merged()


def _count_labels(layout, top, text):
    """Count the texts that read text on any layer."""
    found = 0
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == text:
                found += 1
            shapes.next()
    return found


def input_gates(layout, top):
    """Return the gate regions (GatPoly over Activ) of the transistors whose gate net carries the label IN,
    one region per net so labelled."""
    if not _count_labels(layout, top, LABEL):
        raise Violation(f"no {LABEL} label in {top.name}, so the input transistor cannot be found")

    # Trace nets flat: the extraction works on a flattened copy of the top cell
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, flat_top, []))

    # Build the conductors: poly, diffusion outside the gates, contacts, metals and vias
    def polygons(spec, name):
        return l2n.make_polygon_layer(flat.layer(*spec), name)

    activ = polygons(ACTIV, "activ")
    poly = polygons(GATPOLY, "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    cont = polygons(CONT, "cont")
    metals = [polygons(spec, f"metal{i}") for i, spec in enumerate(METALS)]
    vias = [polygons(spec, f"via{i}") for i, spec in enumerate(VIAS)]
    mim, vmim = polygons(MIM, "mim"), polygons(VMIM, "vmim")
    for conductor in [poly, diffusion, cont, mim, vmim, *metals, *vias]:
        l2n.connect(conductor)
    l2n.connect(cont, poly)
    l2n.connect(cont, diffusion)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(vmim, mim)
    l2n.connect(vmim, metals[METALS.index(TOPMETAL1)])

    # Attach the texts of each metal to it
    for index, (number, datatype) in enumerate(METALS):
        for purpose in TEXT_PURPOSES:
            texts = l2n.make_text_layer(flat.layer(number, purpose), f"text{index}_{purpose}")
            l2n.connect(metals[index], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RuleError(f"{top.name}: the net extraction gave no circuit")
    nets = [net for net in circuit.each_net() if LABEL in net.name.split(",")]
    if not nets:
        raise Violation(f"the {LABEL} label in {top.name} lies on no metal, so the input transistor cannot be found")

    # Keep the poly of each IN net where it crosses Activ: the input transistor's gates
    activ_region = kdb.Region(flat_top.begin_shapes_rec(flat.layer(*ACTIV)))
    found = []
    for net in nets:
        gates = l2n.shapes_of_net(net, poly, True) & activ_region
        if not gates.is_empty():
            found.append(gates.merged())
    if not found:
        raise Violation(f"no transistor in {top.name} has its gate on the net {LABEL}")
    return found


def _holes(polygon):
    """The area that a polygon's holes cover."""
    hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
    return hull - kdb.Region(polygon)


def _encloses(ring, device):
    """The ring polygons of ring whose holes hold all of device."""
    return [p for p in ring.each() if (device - _holes(p)).is_empty()]


def contact_gap(contacts, device, limit=MAX_CONT_GAP):
    """The smallest even gap, in dbu, at which the contacts close into a ring round device, or None past limit.
    Contacts grown by half the gap on every side close a ring exactly when no two neighbours along it are
    further apart than the gap."""
    def closes(half):
        return bool(_encloses(contacts.sized(half).merged(), device))

    if not closes(limit // 2):
        return None
    low, high = 0, limit // 2
    while low < high:
        middle = (low + high) // 2
        if closes(middle):
            high = middle
        else:
            low = middle + 1
    return 2 * low


def check_layout(layout, top):
    """Check every input transistor of the top cell; returns one line per transistor, or raises Violation."""
    activ = _region(layout, top, ACTIV)
    poly = _region(layout, top, GATPOLY)
    tap = (activ & _region(layout, top, PSD)) - _region(layout, top, NWELL) - poly
    ring = (tap & _region(layout, top, METALS[0])).merged()
    contacts = kdb.Region(top.begin_shapes_rec(_layer(layout, CONT)))
    dbu = layout.dbu

    lines = []
    for gates in input_gates(layout, top):
        for device in activ.interacting(gates).each():
            device = kdb.Region(device)
            box = device.bbox()
            where = f"input transistor at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"

            # Find a closed ring of Activ, pSD and Metal1 round the device
            closed = _encloses(ring, device)
            if not closed:
                raise Violation(f"{where} in {top.name} has no closed ring of p+ substrate contact "
                                f"(Activ, pSD and Metal1, outside NWell) round it")

            # Require contacts all the way round one of those rings
            best = None
            for polygon in closed:
                inside = contacts.inside(kdb.Region(polygon))
                gap = contact_gap(inside, device, round(MAX_CONT_GAP / (1000 * dbu)))
                if gap is not None and (best is None or gap < best):
                    best = gap
            if best is None:
                raise Violation(f"{where} in {top.name}: the ring round it has a gap of more than "
                                f"{MAX_CONT_GAP} nm between neighbouring contacts")
            lines.append(f"{where}: closed ring, contacts at most {best * dbu * 1000:.0f} nm apart")
    return lines


def check_file(path):
    """Check one GDS file; returns the report lines or raises RuleError or Violation."""
    layout, top = load(path)
    return check_layout(layout, top)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print(f"rules: FAIL: {RULE}: no layout given; usage: python -m ometra.rules FILE.gds [FILE.gds ...]")
        return 2
    status = 0
    for path in args:
        # Check each file and report it on its own line
        print(f"rules: checking {path}", flush=True)
        try:
            lines = check_file(path)
        except Violation as error:
            print(f"rules: FAIL: {RULE}: {path}: {error}")
            status = max(status, 1)
            continue
        except Exception as error:
            reason = error if isinstance(error, RuleError) else f"{path}: the check crashed: {error!r}"
            print(f"rules: FAIL: {RULE}: {reason}")
            status = max(status, 2)
            continue
        for line in lines:
            print(f"rules: {path}: {line}")
        print(f"rules: PASS: {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
