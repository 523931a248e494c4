"""Channel router"""

import dataclasses

from .primitives import LayoutError, label, rect, snap, via, via_stack

PITCH = 420
WIRE = 200
MARGIN = 150
LEAST = 800
GAP = 260


@dataclasses.dataclass
class Track:
    nets: list
    spans: dict
    y: int = 0


def assign_columns(pins, origin, share=False):
    """Give every pin a column, earliest closing range first, so no two nets share an x. With share,
    a pin takes a column that its net already holds where one is in reach, and one stub serves both."""
    ranges = []
    for index, pin in enumerate(pins):
        first = -(-(pin.x0 + MARGIN - origin) // PITCH)
        last = (pin.x1 - MARGIN - origin) // PITCH
        if last < first:
            raise LayoutError(f"pin {pin.owner} ({pin.net}) is too short for a column")
        ranges.append((last, first, pin.owner, index))
    owner, columns = {}, {}
    for last, first, _, index in sorted(ranges):
        net = pins[index].net
        column = None
        if share:
            column = next((c for c in range(first, last + 1) if owner.get(c) == net), None)
        if column is None:
            column = next((c for c in range(first, last + 1) if c not in owner), None)
        if column is None:
            raise LayoutError(f"no free column for pin {pins[index].owner} ({net}) between columns {first} and {last}")
        owner[column] = net
        columns[index] = origin + column * PITCH
    return columns


def assign_tracks(spans, alone=(), first=(), last=()):
    """Left-edge track assignment of net spans. Nets in alone get a track each; the tracks holding the nets
    in first are placed nearest the lower row and those in last nearest the upper row, in that order."""
    tracks = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        home = None
        if net not in alone:
            for track in tracks:
                if any(n in alone for n in track.nets):
                    continue
                if max(s[1] for s in track.spans.values()) + GAP <= x0:
                    home = track
                    break
        if home is None:
            home = Track([], {})
            tracks.append(home)
        home.nets.append(net)
        home.spans[net] = (x0, x1)

    def rank(track):
        for order, net in enumerate(first):
            if net in track.nets:
                return (0, order)
        for order, net in enumerate(last):
            if net in track.nets:
                return (2, order)
        return (1, tracks.index(track))

    return sorted(tracks, key=rank)


def net_spans(pins, columns):
    spans = {}
    for index, pin in enumerate(pins):
        x = columns[index]
        x0, x1 = spans.get(pin.net, (x, x))
        spans[pin.net] = (min(x0, x), max(x1, x))
    for net, (x0, x1) in spans.items():
        x0, x1 = x0 - MARGIN, x1 + MARGIN
        if x1 - x0 < LEAST:
            grow = LEAST - (x1 - x0)
            x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
        spans[net] = (snap(x0), snap(x1))
    return spans


def draw_tracks(cell, tracks):
    """Draw the Metal2 tracks; returns {net: (x0, x1, y)}."""
    placed = {}
    for track in tracks:
        for net, (x0, x1) in track.spans.items():
            rect(cell, "Metal2", x0, track.y - WIRE // 2, x1, track.y + WIRE // 2)
            placed[net] = (x0, x1, track.y)
    return placed


def draw_stub(cell, pins, x, track_y):
    """A vertical Metal3 stub at x from the pins of one net down or up to the net's track."""
    heights = [pin.y for pin in pins] + [track_y]
    low, high = min(heights), max(heights)
    short = max(0, LEAST - (high - low + 290))
    low, high = low - short // 2, high + short - short // 2
    rect(cell, "Metal3", x - WIRE // 2, low - 145, x + WIRE // 2, high + 145)
    via(cell, "Via2", x, track_y)
    for pin in pins:
        if pin.metal == "Metal2":
            via(cell, "Via2", x, pin.y)
        else:
            via_stack(cell, x, pin.y, "Metal3", pin.metal)


def label_ports(cell, placed, ports):
    """Label every port on its track, in the middle of the track's span."""
    where = {}
    for port in ports:
        if port not in placed:
            raise LayoutError(f"port {port} has no track to carry its label")
        x0, x1, y = placed[port]
        label(cell, "Metal2", port, snap((x0 + x1) / 2), y)
        where[port] = (x0, x1, y)
    return where


