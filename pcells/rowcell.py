# ----------------------------------------------------------------------------
# rowcell.py                       a whole cell from device rows and wells
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import template
from draw import TAP_ACTIV, WELL_OVER_TAP, Canvas
from rows import Rows, WELL_MARGIN, WELL_SPACE

# ------------------------------------------------------------- distances ---

TAP_STEP      = 12.0          # ptap pitch along the VSS strap, for LU.b
WELL_TAP_STEP = 15.0          # n-tap pitch in a VDD well, for LU.a
TAP_CLEAR     = 1.2           # n-tap centre to the next device
TAP_REACH     = 0.5           # last device edge to the n-tap of a signal well
TAP_HALF      = 0.42          # n-tap centre to its well edge
TAP_DROP      = 0.2           # n-tap centre below the PMOS Activ top
DOGBONE       = 0.30          # Activ height of a PMOS narrower than its contacts


class WidthError(ValueError):
    """A cell that needs more width than it was given, in um."""

    def __init__(self, name, needed, width):
        super().__init__(f"{name} needs {needed:.2f} um of its {width:.2f} um width")
        self.needed = needed


@dataclass
class Geometry:
    nmos_y:   float           # NMOS Activ bottom
    pmos_top: float           # PMOS Activ top, measured down from the cell top
    channel:  tuple           # lowest and highest track
    first_x:  float = 1.30    # devices may sit under the tracks; their stubs may not
    gap:      float = 0.60


def draw(layout, cell, name, nmos, wells, geometry: Geometry, vdd_tie=False, upper=(), rails=(), width=None):
    """Draw a cell of one NMOS row and one PMOS row of wells, and route it.

    wells lists (net, devices) or (net, devices, x) from left to right, x
    being the least left edge of the well's first device; a VDD well gets
    n-taps to the VDD strap, any other well one n-tap tied to its net's drain
    bus.
    With vdd_tie, a channel stub reaches the VDD strap at the end of the
    first VDD well, for gates tied to VDD. Nets in upper run on Metal3.
    Nets in rails run on the template's Metal3 rails instead of the channel,
    with the supply rails of the template drawn as shields beside them.
    width overrides the template's width, for a cell drawn with other
    device sizes. Returns the Rows object, for the caller's checks.
    """
    canvas = Canvas(layout, cell)
    width = canvas.frame(name, width=width)
    height = template.cell_height(name)
    reserved = {c for _, c in template.TRACKS}
    reserved |= {template.pin_place(name, pin)[0] for pin in template.CELLS[name]["pins"]}
    pmos_y = height - geometry.pmos_top
    rows = Rows(canvas, width, height, geometry.nmos_y, pmos_y, geometry.channel, reserved=reserved,
                rails={net: template.rail_y(net) for net in rails})
    low, high = geometry.channel
    for pin in template.CELLS[name]["pins"]:
        c, y = template.pin_place(name, pin)
        if low <= y <= high:
            rows.fix(pin, y)

    # NMOS row
    x = geometry.first_x
    for device in nmos:
        x = rows.place(device, x) + geometry.gap

    # PMOS row, one well after another
    top = height - template.STRAP_INSET - template.STRAP_WIDTH - 0.05
    tap_y = pmos_y - TAP_DROP
    lowest = min([pmos_y - max(d.w / d.ng, DOGBONE) - WELL_MARGIN for _, devices, *_ in wells for d in devices]
                 + [tap_y - TAP_ACTIV / 2 - WELL_OVER_TAP])
    x = geometry.first_x
    drawn = 0.0
    for net, devices, *start in wells:
        if start:
            x = max(x, start[0])
        left = x - WELL_MARGIN
        if net == rows.vdd:
            left -= 0.6
            last_tap = -WELL_TAP_STEP
            for device in devices:
                if x - last_tap > WELL_TAP_STEP - 6.0:
                    canvas.ntap(x, tap_y, well=False)
                    canvas.wire("Metal1", [(x, tap_y), (x, height - 0.33)])
                    last_tap = x
                    x += TAP_CLEAR
                x = rows.place(device, x) + geometry.gap
            right = x - geometry.gap + WELL_MARGIN
            if vdd_tie:
                rows.tie(rows.vdd, right - 1.0, top=True)
                vdd_tie = False
        else:
            for device in devices:
                end = rows.place(device, x)
                x = end + geometry.gap
            owner = [d for d in devices if d.d == net]
            if not owner:
                raise ValueError(f"{name}: no device in the {net} well has its drain on {net}")
            drain_column, drain_y = owner[-1].ports["d"]
            tap = (end + TAP_REACH, tap_y)
            canvas.ntap(*tap, well=False)
            canvas.wire("Metal1", [tap, (tap[0], drain_y), (drain_column * template.GRID_X, drain_y)])
            right = tap[0] + TAP_HALF
        canvas.rect("NWell", left, lowest, right, top)
        drawn = right
        x = right + WELL_SPACE + WELL_MARGIN + 0.1

    # Pins in the channel fix their net's track; a pin at the top or bottom
    # edge reaches its net's track by a Metal2 stub in its own column.
    extra = {track: [c] for track, c in template.TRACKS if track in rows.stubs}
    low, high = geometry.channel
    for pin in template.CELLS[name]["pins"]:
        c, y = template.pin_place(name, pin)
        if low <= y <= high:
            if pin in upper:
                canvas.label("Metal2", pin, *template.pin_box(name, pin))
            else:
                canvas.data_pin(name, pin)
            extra[pin] = [c]
        else:
            canvas.label("Metal2", pin, *template.pin_box(name, pin))
            rows.stubs.setdefault(pin, []).append((c, y))
    rows.route(extra, upper)
    if rails:
        shields(rows, rails)

    drawn = max(drawn, rows.width_used())
    if drawn > width - template.WELL_EDGE_KEEPOUT:
        raise WidthError(name, drawn, width)

    # Substrate taps sit on the VSS strap itself, clear of the source buses.
    strap_y = template.STRAP_INSET + template.STRAP_WIDTH / 2
    tap = 0.7
    while tap < width - 0.7:
        canvas.ptap(tap, strap_y)
        tap += TAP_STEP
    return rows


def shields(rows, rails):
    """The supply rail of the template on each side where a clock rail is in use."""
    spans = {net: [c for c, _ in rows.stubs[net]] for net in rails if net in rows.stubs}
    middle = template.CELL_HEIGHT / 2
    for net, y in template.RAILS:
        if net not in (rows.vdd, rows.vss):
            continue
        side = 1 if y < middle else -1
        on_side = [rail for rail in spans if (template.rail_y(rail) < middle) == (side == 1)]
        if not any(rail in template.CLOCK_TRACKS for rail in on_side):
            continue
        same_side = [c for rail in on_side for c in spans[rail]]
        track = dict(template.TRACKS).get(net)
        left_x = (track * template.GRID_X if track is not None
                  else min(template.track_x(clock) for clock in template.CLOCK_TRACKS) - template.GRID_X / 2)
        rows.shield(net, y, left_x, max(same_side), side, track)


def draw_sized(layout, cell, name, defaults, values, drawer):
    """Draw a cell at the template width, or, for non-default values, as wide as it needs.

    The library cell must fit its template width. A cell with other device
    sizes may not, and is then drawn again at the least width on the grid
    that holds it.
    """
    try:
        return drawer(None)
    except WidthError as error:
        if values == defaults:
            raise
        width = (math.ceil((error.needed + template.WELL_EDGE_KEEPOUT) / template.GRID_X - 1e-9)
                 * template.GRID_X)
        cell.clear()
        return drawer(round(width, 3))
