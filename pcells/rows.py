# ----------------------------------------------------------------------------
# rows.py                          two device rows joined by a channel
# ----------------------------------------------------------------------------
"""Layout of an analog cell as an NMOS row, a PMOS row and a wiring channel.

Every device terminal that is not a supply gets a Via1 and a Metal2 stub to
the channel. Within a row each stub has a column of its own; a column may
carry one stub from each row where the two nets' tracks keep the stubs apart.
Each net runs along one Metal1 track, and tracks are shared by nets whose
column spans do not overlap (the left-edge channel assignment).
"""
import math
from dataclasses import dataclass, field

import template
from draw import M2_WIDTH, M3_WIDTH, POLY_PAD, VIA1_PAD, Canvas

# ------------------------------------------------------------- distances ---

GATE_BUS      = (0.17, 0.40)  # GatPoly bus, from the Activ edge outwards
GATE_CONTACT  = 0.29          # contact centre from the Activ edge
SOURCE_BUS    = 0.75          # Metal1 bus beyond the gate bus
DRAIN_BUS     = 0.35          # Metal1 bus on the channel side
CONTACT_GAP   = 0.35          # last strip edge to the gate contact centre
DEVICE_GAP    = 0.60          # between neighbouring devices
BUS_REACH     = 0.30          # how far a bus may run past its outer strips
TRACK_PITCH   = 0.42
STUB_END      = 0.15          # Metal2 past a Via1 centre, for the M2.c1 endcap
STUB_MIN      = 0.72          # Metal2 stub length for M2.d (0.144 um2 at 0.2 um)
WELL_SPACE    = 1.80          # NW.b1
WELL_MARGIN   = 0.31          # NWell beyond a PMOS Activ, as the PCell draws it


@dataclass
class Device:
    name:  str
    kind:  str                # "nmos" or "pmos"
    d:     str
    g:     str
    s:     str
    b:     str
    w:     float
    l:     float
    ng:    int = 1
    ports: dict = field(default_factory=dict)   # terminal -> (column, y)


def column(x):
    return round(x / template.GRID_X)


class Rows:
    """Places devices left to right in two rows and routes the channel."""

    def __init__(self, canvas: Canvas, width, height, nmos_y, pmos_y,
                 channel, supplies=("VDD", "VSS"), reserved=(), rails=None):
        self.canvas = canvas
        self.width = width
        self.height = height
        self.nmos_y = nmos_y        # Activ bottom of the NMOS row
        self.pmos_y = pmos_y        # Activ top of the PMOS row
        self.channel = channel      # (lowest, highest) track y
        self.vdd, self.vss = supplies
        self.reserved = set(reserved)
        self.rails = dict(rails or {})      # net -> rail y, for nets kept out of the channel
        self.used = {1: set(), -1: set()}   # stub columns from below and from above
        self.owner = {}             # (column, side) -> net of the stub there
        self.under = set()          # (a, b): net a must run under net b in the channel
        self.stubs = {}             # net -> list of (column, y)
        self.fixed = {}             # net -> track y

    # ----------------------------------------------------------- columns ---

    def take(self, x, side):
        """The first column at or right of x that is free on this side."""
        c = column(x)
        while c in self.used[side] or c in self.used[-side] or c in self.reserved:
            c += 1
        self.claim(c, side, None)
        return c

    # ----------------------------------------------------------- devices ---

    def place(self, device: Device, x):
        """Draw one device with its Activ starting at or right of x.

        Its stub columns lie within the device's own span; where they are
        taken, the device moves right by one column and tries again.
        Returns the right edge of what was drawn.
        """
        canvas = self.canvas
        up = 1 if device.kind == "nmos" else -1
        edge = self.nmos_y if up == 1 else self.pmos_y
        supply = self.vss if up == 1 else self.vdd
        params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": str(device.ng)}
        variant = canvas.variant(device.kind, **params)
        activ = canvas.extent(variant, "Activ")
        strips = sorted({b for b in
                         (tuple(round(v, 3) for v in
                                (s.bbox().left * template.DBU, s.bbox().bottom * template.DBU,
                                 s.bbox().right * template.DBU, s.bbox().top * template.DBU))
                          for s in variant.shapes(canvas.layers["Metal1"]).each())})
        finger = activ[3] - activ[1]
        strips = [b for b in strips if b[3] - b[1] >= min(finger, 0.26) - 1e-6]
        if len(strips) != device.ng + 1:
            raise ValueError(f"{device.name}: {len(strips)} diffusion strips for ng={device.ng}")

        for _ in range(64):
            shift = x - activ[0]
            columns = self.columns(device, supply, [(b[0] + shift, b[2] + shift) for b in strips], up)
            if columns is not None:
                break
            x += template.GRID_X
        else:
            raise ValueError(f"{device.name}: no free stub columns")

        origin_y = edge - activ[1] if up == 1 else edge - activ[3]
        placed = canvas.insert(variant, shift, origin_y)
        strips = sorted(placed.pads(), key=lambda b: b[0])
        strips = [b for b in strips if b[3] - b[1] >= min(finger, 0.26) - 1e-6]
        gates = sorted(placed.gates(), key=lambda b: b[0])
        sources, drains = strips[0::2], strips[1::2]

        # gate bus on the supply side, contact beyond the last strip
        low, high = GATE_BUS
        bus_a, bus_b = (edge - high, edge - low) if up == 1 else (edge + low, edge + high)
        contact_x = columns["g"] * template.GRID_X
        canvas.rect("GatPoly", gates[0][0], bus_a, contact_x, bus_b)
        for gate in gates:
            y0, y1 = (bus_a, gate[1] + 0.01) if up == 1 else (gate[3] - 0.01, bus_b)
            canvas.rect("GatPoly", gate[0], y0, gate[2], y1)
        contact_y = edge - GATE_CONTACT * up
        canvas.poly_contact(contact_x, contact_y)
        canvas.via1(contact_x, contact_y, m2=False)
        self.terminal(device, "g", device.g, columns["g"], contact_y)

        # sources to the strap or a bus on the supply side, drains to the channel side
        outer = edge + finger if up == 1 else edge - finger
        for terminal, net, group, bus_y in (
                ("s", device.s, sources, edge - SOURCE_BUS * up),
                ("d", device.d, drains, outer + DRAIN_BUS * up)):
            if net == supply:
                self.strap(group, up)
            else:
                self.bus(device, terminal, net, group, bus_y, columns[terminal])
        return max(contact_x + POLY_PAD / 2, strips[-1][2])

    def columns(self, device, supply, strips, side):
        """Free stub columns for the gate, source and drain, or None.

        A column may carry one stub from below and one from above; columns
        that the other side has not taken are preferred.
        """
        pending = set()
        free = lambda c, net: (c not in self.used[side] and c not in self.reserved
                               and self.shareable(c, side, net, pending))
        chosen = {}
        last = strips[-1][1]
        gate = math.ceil((last + CONTACT_GAP) / template.GRID_X - 1e-6)
        if not free(gate, device.g):
            return None
        chosen["g"] = gate
        nets = {"g": device.g}
        pending |= self.relation(gate, side, device.g)
        for terminal, net, group in (("s", device.s, strips[0::2]), ("d", device.d, strips[1::2])):
            if net == supply:
                continue
            low = min(a for a, _ in group) - BUS_REACH
            high = max(b for _, b in group) + BUS_REACH
            options = [c for c in range(column(low), column(high) + 1)
                       if low <= c * template.GRID_X <= high and free(c, net) and c not in chosen.values()]
            if not options:
                return None
            options.sort(key=lambda c: (c in self.used[-side], c))
            chosen[terminal] = options[0]
            nets[terminal] = net
            pending |= self.relation(options[0], side, net)
        for terminal, c in chosen.items():
            self.claim(c, side, nets[terminal])
        return chosen

    def relation(self, c, side, net):
        """{(lower, upper)} that a stub of net on this side in column c asks of the channel."""
        other = self.owner.get((c, -side))
        if other is None or other == net or net in self.rails or other in self.rails:
            return set()
        return {(net, other) if side == 1 else (other, net)}

    def shareable(self, c, side, net, pending=()):
        """Whether a stub of net on this side may share column c with the other side's.

        Two stubs in one column put the lower net's track under the upper
        net's; a column that asks the reverse of an order already asked would
        leave no order of tracks, so it is refused. A stub to a rail never
        enters the channel and asks nothing.
        """
        asked = self.under | set(pending)
        for lower, upper in self.relation(c, side, net):
            if (upper, lower) in asked:
                return False
        return self.feasible(asked | self.relation(c, side, net))

    def feasible(self, relations):
        """Whether the relations leave each net a track, given the nets fixed by pins.

        A net under a fixed one must lie two tracks lower, and one over a
        fixed net two tracks higher; a net squeezed out of the channel by two
        such relations cannot be routed.
        """
        lowest, highest = self.channel
        count = int(round((highest - lowest) / TRACK_PITCH)) + 1
        track = {net: int(round((y - lowest) / TRACK_PITCH)) for net, y in self.fixed.items()}
        bounds = {}
        for lower, upper in relations:
            if lower in track and upper in track:
                if track[lower] > track[upper] - 2:
                    return False
            elif upper in track:
                low, high = bounds.get(lower, (0, count - 1))
                bounds[lower] = (low, min(high, track[upper] - 2))
            elif lower in track:
                low, high = bounds.get(upper, (0, count - 1))
                bounds[upper] = (max(low, track[lower] + 2), high)
        return all(low <= high for low, high in bounds.values())

    def claim(self, c, side, net):
        self.under |= self.relation(c, side, net)
        self.used[side].add(c)
        self.owner[(c, side)] = net

    def strap(self, strips, up):
        """Join strips straight to the row's supply strap."""
        strap_y = template.STRAP_INSET + template.STRAP_WIDTH / 2
        if up == -1:
            strap_y = self.height - strap_y
        for strip in strips:
            cx = (strip[0] + strip[2]) / 2
            self.canvas.wire("Metal1", [(cx, (strip[1] + strip[3]) / 2), (cx, strap_y)])

    def bus(self, device, terminal, net, strips, bus_y, c):
        canvas = self.canvas
        xs = [(s[0] + s[2]) / 2 for s in strips]
        for x, strip in zip(xs, strips):
            start = strip[3] if bus_y > strip[3] else strip[1]
            canvas.wire("Metal1", [(x, start), (x, bus_y)])
        cx = c * template.GRID_X
        # as tall as the via pad, so that pad and bus leave no notch
        canvas.wire("Metal1", [(min(xs + [cx]), bus_y), (max(xs + [cx]), bus_y)], width=VIA1_PAD)
        canvas.via1(cx, bus_y, m2=False)
        self.terminal(device, terminal, net, c, bus_y)

    def terminal(self, device, terminal, net, c, y):
        device.ports[terminal] = (c, y)
        self.stubs.setdefault(net, []).append((c, y))

    def width_used(self):
        """Right edge of the rightmost stub column taken."""
        columns = self.used[1] | self.used[-1]
        return max(columns) * template.GRID_X if columns else 0.0

    # ------------------------------------------------------ supply ties ---

    def tie(self, net, x, top):
        """A stub from the channel to the VDD (top) or VSS strap at x."""
        c = self.take(x, -1 if top else 1)
        y = template.STRAP_INSET + template.STRAP_WIDTH / 2
        if top:
            y = self.height - y
        self.canvas.via1(c * template.GRID_X, y, m2=False)
        self.stubs.setdefault(net, []).append((c, y))
        return c

    # ---------------------------------------------------------- channel ---

    def fix(self, net, y):
        """Route net on the track at y, for a pin drawn there."""
        self.fixed[net] = y

    def route(self, extra=None, upper=()):
        """Assign tracks and draw tracks, vias and stubs.

        extra maps a net to columns that its track must reach without a stub
        (bias tracks and data pins that meet the track there). Nets named in
        upper run on Metal3 tracks over the Metal1 ones, on the same grid.
        Tracks are filled from the bottom, left edge first; where a column
        carries a stub from below (net a) and one from above (net b), a must
        lie at least two tracks under b so that the two stubs keep M2.b.
        """
        canvas = self.canvas
        extra = extra or {}
        upper = set(upper)
        spans, below = {}, {}
        for net, points in self.stubs.items():
            columns = [c for c, _ in points] + list(extra.get(net, ()))
            spans[net] = (min(columns), max(columns))
        for net in extra:
            if net not in spans:
                raise ValueError(f"net {net} has no device terminal")
        for net in self.rails:
            if net in spans:
                self.draw_rail(net, self.rails[net], spans[net], extra.get(net, ()))
        channel_nets = {net: points for net, points in self.stubs.items() if net not in self.rails}

        lowest, highest = self.channel
        middle = (lowest + highest) / 2
        self.check_channel()
        sides = {}
        for net, points in channel_nets.items():
            for c, y in points:
                sides.setdefault(c, {}).setdefault(1 if y < middle else -1, set()).add(net)
        for c, by_side in sides.items():
            for a in by_side.get(1, ()):
                for b in by_side.get(-1, ()):
                    if a != b:
                        below.setdefault(b, set()).add(a)

        count = int(round((highest - lowest) / TRACK_PITCH)) + 1
        index = {}
        ends = {layer: [[] for _ in range(count)] for layer in (False, True)}
        for net, y in self.fixed.items():
            t = int(round((y - lowest) / TRACK_PITCH))
            if abs(lowest + t * TRACK_PITCH - y) > 1e-6:
                raise ValueError(f"{net} is fixed off the track grid at {y}")
            index[net] = t
            ends[net in upper][t].append(spans[net])
        order = sorted((n for n in spans if n not in index and n not in self.rails), key=lambda n: (spans[n][0], n))
        for t in range(count):
            for net in order:
                if net in index:
                    continue
                if any(a not in index or index[a] > t - 2 for a in below.get(net, ())):
                    continue
                if self.beside_complement(net, t, index, spans, upper):
                    continue
                left, right = spans[net]
                if all(right < a - 1 or left > b + 1 for a, b in ends[net in upper][t]):
                    index[net] = t
                    ends[net in upper][t].append((left, right))
        missing = [n for n in spans if n not in index and n not in self.rails]
        broken = [(a, b) for b, nets in below.items() for a in nets
                  if a in index and b in index and index[a] > index[b] - 2]
        if missing or broken:
            # The left-edge pass can paint itself into a corner; a search
            # over every order then finds tracks where any exist.
            fixed = {net: index[net] for net in self.fixed}
            nets = [n for n in spans if n not in fixed and n not in self.rails]
            index = self.search(nets, fixed, spans, below, upper, count)
            if index is None:
                if missing:
                    raise ValueError(f"the channel has no track for {', '.join(sorted(missing))}")
                a, b = broken[0]
                raise ValueError(f"{a} must run two tracks under {b}")
        placed = {net: lowest + t * TRACK_PITCH for net, t in index.items()}

        half = VIA1_PAD / 2
        for net, y in placed.items():
            if net in upper:
                self.draw_upper(net, y, spans[net], extra.get(net, ()))
                continue
            left, right = spans[net]
            if left != right:
                canvas.wire("Metal1", [(left * template.GRID_X, y), (right * template.GRID_X, y)])
            for c, terminal_y in self.stubs[net]:
                x = c * template.GRID_X
                canvas.via1(x, y, m2=False)
                low, high = sorted((terminal_y, y))
                canvas.rect("Metal2", x - M2_WIDTH / 2, low - STUB_END, x + M2_WIDTH / 2, high + STUB_END)
            for c in extra.get(net, ()):
                canvas.via1(c * template.GRID_X, y, m2=False)

            # Via pads in neighbouring columns leave a notch under M1.b: fill it.
            columns = sorted({c for c, _ in self.stubs[net]} | set(extra.get(net, ())))
            for a, b in zip(columns, columns[1:]):
                if b - a == 1:
                    canvas.rect("Metal1", a * template.GRID_X, y - half, b * template.GRID_X, y + half)
        return placed

    # ------------------------------------------------------------ rails ---

    def draw_rail(self, net, y, span, extra):
        """A Metal3 rail at y with a Metal2 stub from each terminal and Via2 at each stub and extra column."""
        canvas = self.canvas
        left, right = span
        canvas.rect("Metal3", left * template.GRID_X - STUB_END, y - template.RAIL_WIDTH / 2,
                    right * template.GRID_X + STUB_END, y + template.RAIL_WIDTH / 2)
        for c, terminal_y in self.stubs[net]:
            x = c * template.GRID_X
            low, high = sorted((terminal_y, y))
            low, high = low - STUB_END, high + STUB_END
            # A short stub grows past the rail, where its column is its own, to M2.d.
            short = STUB_MIN - (high - low)
            if short > 0:
                low, high = (low - short, high) if y < terminal_y else (low, high + short)
            canvas.rect("Metal2", x - M2_WIDTH / 2, low, x + M2_WIDTH / 2, high)
            canvas.via2(x, y)
        for c in extra:
            canvas.via2(c * template.GRID_X, y)

    def shield(self, net, y, left_x, right_column, side, track=None):
        """A Metal3 rail of a supply net from left_x to right_column, tied to its strap.

        It is tied by Via2 to the supply's Metal2 track where one is given,
        and at its right end, and at its left end where there is no track,
        by a Metal2 stub and Via1 to the strap in a column that no stub of
        the strap's row takes.
        """
        canvas = self.canvas
        strap_y = template.STRAP_INSET + template.STRAP_WIDTH / 2
        if side == -1:
            strap_y = self.height - strap_y
        ties = []
        start = column(left_x) + 1
        if track is None:
            ties.append(self.free_column(start, side, 1))
        ties.append(self.free_column(right_column + 1, side, 1))
        right_x = max(c for c in ties) * template.GRID_X
        canvas.rect("Metal3", left_x - STUB_END, y - template.RAIL_WIDTH / 2, right_x + STUB_END, y + template.RAIL_WIDTH / 2)
        if track is not None:
            canvas.via2(track * template.GRID_X, y)
        for c in ties:
            x = c * template.GRID_X
            low, high = sorted((strap_y, y))
            canvas.rect("Metal2", x - M2_WIDTH / 2, low - STUB_END, x + M2_WIDTH / 2, high + STUB_END)
            canvas.via2(x, y)
            canvas.via1(x, strap_y, m2=False)
        return ties

    def free_column(self, start, side, step):
        """The first column from start, in the given direction, that no stub of this side takes."""
        c = start
        while c in self.used[side] or c in self.reserved:
            c += step
        self.used[side].add(c)
        return c

    def search(self, nets, fixed, spans, below, upper, count, limit=200000):
        """Tracks for every net by depth-first search, or None.

        The most constrained nets go first. The search gives up after limit
        tries, so that a channel with no solution fails in bounded time.
        """
        above = {}
        for b, lows in below.items():
            for a in lows:
                above.setdefault(a, set()).add(b)
        weight = lambda n: -(len(below.get(n, ())) + len(above.get(n, ())))
        order = sorted(nets, key=lambda n: (weight(n), spans[n][0], n))
        index = dict(fixed)
        tries = [0]

        def fits(net, t):
            left, right = spans[net]
            for other, u in index.items():
                if u == t and (other in upper) == (net in upper):
                    a, b = spans[other]
                    if not (right < a - 1 or left > b + 1):
                        return False
            if any(a in index and index[a] > t - 2 for a in below.get(net, ())):
                return False
            if any(b in index and t > index[b] - 2 for b in above.get(net, ())):
                return False
            return not self.beside_complement(net, t, index, spans, upper)

        def place(position):
            if position == len(order):
                return True
            net = order[position]
            for t in range(count):
                tries[0] += 1
                if tries[0] > limit:
                    return False
                if fits(net, t):
                    index[net] = t
                    if place(position + 1):
                        return True
                    del index[net]
            return False

        for net, t in fixed.items():
            if any(a in fixed and fixed[a] > t - 2 for a in below.get(net, ())):
                return None
        return index if place(0) else None

    def check_channel(self):
        """Every terminal pad keeps M1.b from the channel's outer tracks."""
        lowest, highest = self.channel
        clear = VIA1_PAD + 0.18
        for net, points in self.stubs.items():
            for c, y in points:
                if lowest - clear < y < highest + clear:
                    raise ValueError(f"{net}: a terminal pad at {y:.3f} lies within {clear:.2f} um "
                                     f"of the channel from {lowest} to {highest}")

    @staticmethod
    def beside_complement(net, t, index, spans, upper):
        """Whether the net's complement runs alongside on the next track.

        The two halves of a differential pair swing in opposite senses, so
        their coupling counts twice; they are kept a track apart.
        """
        other = net[:-2] if net.endswith("_N") else net + "_N"
        if other not in index or (other in upper) != (net in upper):
            return False
        if abs(index[other] - t) != 1:
            return False
        (a, b), (c, d) = spans[net], spans[other]
        return not (b < c or d < a)

    def draw_upper(self, net, y, span, extra):
        """A Metal3 track with Via2 at each stub and extra column."""
        canvas = self.canvas
        left, right = span
        canvas.rect("Metal3", left * template.GRID_X - STUB_END, y - M3_WIDTH / 2,
                    right * template.GRID_X + STUB_END, y + M3_WIDTH / 2)
        for c, terminal_y in self.stubs[net]:
            x = c * template.GRID_X
            canvas.via2(x, y)
            low, high = sorted((terminal_y, y))
            canvas.rect("Metal2", x - M2_WIDTH / 2, low - STUB_END, x + M2_WIDTH / 2, high + STUB_END)
        for c in extra:
            canvas.via2(c * template.GRID_X, y)
