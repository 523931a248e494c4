"""Channel router"""

import dataclasses

from .primitives import LayoutError, label, rect, snap, via, via_stack

PITCH = 420
WIRE = 200
MARGIN = 150
LEAST = 800
GAP = 260

# Least gap along a track between a quiet net and a net on a track beside it
KEEP = 1000


@dataclasses.dataclass
class Track:
    nets: list
    spans: dict
    y: int = 0


@dataclasses.dataclass(frozen=True)
class Spacing:
    """Empty columns or tracks kept between a net in quiet and any other net: clear of them, or rail_clear
    where the other net is one of rails."""
    quiet: tuple = ()
    clear: int = 0
    rails: tuple = ()
    rail_clear: int = 0

    def between(self, net, other):
        if net == other or (net not in self.quiet and other not in self.quiet):
            return 0
        return self.rail_clear if net in self.rails or other in self.rails else self.clear

    @property
    def widest(self):
        return max(self.clear, self.rail_clear) if self.quiet else 0


def assign_columns(pins, origin, share=False, spacing=Spacing()):
    """Give every pin a column, earliest closing range first, so no two nets share an x. With share,
    a pin takes a column that its net already holds where one is in reach, and one stub serves both.
    A pin keeps the empty columns that spacing asks for where it can, without leaving a later pin
    without a column."""
    ranges = []
    for index, pin in enumerate(pins):
        first = -(-(pin.x0 + MARGIN - origin) // PITCH)
        last = (pin.x1 - MARGIN - origin) // PITCH
        if last < first:
            raise LayoutError(f"pin {pin.owner} ({pin.net}) is too short for a column")
        ranges.append((last, first, pin.owner, index))
    order = sorted(ranges)
    owner, columns = {}, {}

    def shortfall(column, net):
        worst = 0
        for distance in range(1, spacing.widest + 1):
            for near in (column - distance, column + distance):
                if near in owner:
                    worst = max(worst, spacing.between(net, owner[near]) - distance + 1)
        return worst

    def settle(taken, last, first, net):
        if share:
            column = next((c for c in range(first, last + 1) if taken.get(c) == net), None)
            if column is not None:
                return column
        return next((c for c in range(first, last + 1) if c not in taken), None)

    def feasible(rest):
        taken = dict(owner)
        for last, first, _, index in rest:
            column = settle(taken, last, first, pins[index].net)
            if column is None:
                return False
            taken[column] = pins[index].net
        return True

    for position, (last, first, _, index) in enumerate(order):
        net = pins[index].net
        column = settle(owner, last, first, net)

        # Move the pin to the quietest column that still lets every later pin find one
        if spacing.widest and column is not None and owner.get(column) != net:
            free = [c for c in range(first, last + 1) if c not in owner]
            for choice in sorted(free, key=lambda c: (shortfall(c, net), c)):
                if choice == column or shortfall(choice, net) >= shortfall(column, net):
                    break
                owner[choice] = net
                fits = feasible(order[position + 1:])
                del owner[choice]
                if fits:
                    column = choice
                    break
        if column is None:
            raise LayoutError(f"no free column for pin {pins[index].owner} ({net}) between columns {first} and {last}")
        owner[column] = net
        columns[index] = origin + column * PITCH
    return columns


def assign_tracks(spans, alone=(), first=(), last=(), spacing=Spacing()):
    """Left-edge track assignment of net spans. Nets in alone get a track each; the tracks holding the nets
    in first are placed nearest the lower row and those in last nearest the upper row, in that order.
    A quiet net of spacing gets a track of its own with the empty tracks that spacing asks for beside it,
    and rail_clear less one toward a row, which stands a zone gap off already and holds rails. The empty
    tracks come back with no nets, and a net whose span passes the quiet net's by KEEP may sit in one."""
    quiet = spacing.quiet
    tracks = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        home = None
        if net not in alone and net not in quiet:
            for track in tracks:
                if any(n in alone or n in quiet for n in track.nets):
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

    ordered = sorted(tracks, key=rank)
    if not spacing.widest:
        return ordered

    # Pad the tracks of quiet nets with empty ones
    def needed(below, above):
        return max((spacing.between(a, b) for a in below.nets for b in above.nets), default=0)

    edge = Track(list(spacing.rails), {})
    padded = []
    for below, above in zip([edge] + ordered, ordered + [edge]):
        if below is not edge:
            padded.append(below)
        empty = needed(below, above)
        if below is edge or above is edge:
            empty = max(empty - 1, 0)
        padded.extend(Track([], {}) for _ in range(empty))
    return _compact(padded, spacing, fixed=set(alone) | set(first) | set(last))


def _compact(tracks, spacing, fixed):
    """Drop tracks while the layout stays legal: an empty track, or one whose nets all move into other
    tracks, the empty ones beside a quiet track included where they pass the quiet net's span by KEEP."""
    def hushed(track):
        return any(n in spacing.quiet for n in track.nets)

    def legal(trial):
        for index, track in enumerate(trial):
            if not hushed(track):
                continue
            toward_rows = max((spacing.between(n, r) for n in track.nets for r in spacing.rails), default=0) - 1
            if min(index, len(trial) - 1 - index) < toward_rows:
                return False
            x0 = min(span[0] for span in track.spans.values()) - KEEP
            x1 = max(span[1] for span in track.spans.values()) + KEEP
            for other, near in enumerate(trial):
                distance = abs(other - index)
                if not distance or distance > spacing.widest:
                    continue
                for net, (a, b) in near.spans.items():
                    need = max(spacing.between(q, net) for q in track.nets)
                    if distance <= need and a < x1 and b > x0:
                        return False
        return True

    def fits(track, span):
        return all(span[1] + GAP <= a or b + GAP <= span[0] for a, b in track.spans.values())

    changed = True
    while changed:
        changed = False
        for position, track in enumerate(tracks):
            if hushed(track) or any(n in fixed for n in track.nets):
                continue

            # Move the nets of this track one by one into the others, nearest first
            trial = [Track(list(t.nets), dict(t.spans)) for i, t in enumerate(tracks) if i != position]
            moved = True
            for net in track.nets:
                order = sorted(range(len(trial)), key=lambda i: abs(i + (i >= position) - position))
                for index in order:
                    home = trial[index]
                    if hushed(home) or any(n in fixed for n in home.nets) or not fits(home, track.spans[net]):
                        continue
                    home.nets.append(net)
                    home.spans[net] = track.spans[net]
                    if legal(trial):
                        break
                    home.nets.pop()
                    del home.spans[net]
                else:
                    moved = False
                    break
            if moved and legal(trial):
                tracks = trial
                changed = True
                break
    return tracks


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
    """A vertical Metal3 stub at x from the pins of one net down or up to the net's track; returns the
    bottom and top of its Metal3."""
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
    return low - 145, high + 145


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


