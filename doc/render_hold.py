#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_hold.py                   held-output picture of a hold bench run
# ----------------------------------------------------------------------------
# usage: render_hold.py CELL RUN_FOLDER -o OUT.png [--width W] [--height H]

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import hold, keep                                   # noqa: E402
from characterise.datasheet import DatasheetError, read_run           # noqa: E402
from characterise.fa import analysis_rows, logic, sensed              # noqa: E402
from characterise.nfit import MeasurementError, thermal_voltage       # noqa: E402
from doc.render_layout import label_png                               # noqa: E402

# -------------------------------------------------------------- constants ---

BENCHES      = {"stscl_fa": "hold", "stscl_keep": "keep"}
LOG_FILE     = "run.log"

SIZE         = (960, 480)          # px
MOST_PIXELS  = 4000                # px, on either side
LEFT         = 70                  # px, beside the plot: tick labels and axis title
BOTTOM       = 50
TOP          = 40
LEGEND       = 275
HEADROOM     = 1.15                # of the largest value shown

# One layout unit is drawn as one pixel. Text is drawn in KLayout's stroke
# font (TEXT_FONT) rather than as polygons of its text generator, because
# those have no lower case and would print mV as MV.
DBU          = 0.01                # um, one hundredth of a pixel
TEXT_FONT    = 2
TEXT_SIZE    = 12                  # px
TEXT_LAYER   = 100
LINE_WIDTH   = 1.5                 # px
DASH         = (6.0, 4.0)          # px, drawn and left out

WHITE        = 0xffffff
BLACK        = 0x000000
GRID         = 0xdddddd
BOUND        = 0xd62728
MARK         = 0x7f7f7f
PALETTE      = (0x1f77b4, 0xff7f0e, 0x2ca02c, 0x9467bd, 0x8c564b, 0xe377c2,
                0x17becf, 0xbcbd22, 0xaec7e8, 0xffbb78, 0x98df8a, 0xc5b0d5)


class PictureError(Exception):
    pass


@dataclass
class Trace:
    label:  str
    time:   np.ndarray             # us
    swing:  np.ndarray             # mV, in the sense that the cell holds


@dataclass
class Plot:
    title:  str
    traces: list
    bound:  float                  # mV, 4*nn*UT
    marks:  list = field(default_factory=list)     # (time in us, label)


# ------------------------------------------------------------------ input ---

def adder_traces(folder, vdd):
    """Both outputs of every adder of a hold run, and the time in us at which CK leaves its high level."""
    rows = analysis_rows(folder / LOG_FILE, hold.ANALYSES)
    table = hold.read_wave(folder / hold.WAVE_FILE, rows[hold.WAVE_FILE])
    start, _, _ = hold.held_outputs(table, vdd)
    column = {name: index for index, name in enumerate(hold.WAVE_NAMES)}
    time = table[:, 0] * 1e6
    traces = []
    for adder, bits in hold.ADDERS.items():
        for output in hold.OUTPUTS:
            true, complement = (table[:, column[f"v({output}{adder}{suffix})"]] for suffix in ("", "_n"))
            name = hold.Held(adder, bits, output, 0.0, 0.0).label
            traces.append(Trace(name, time, sensed(true, complement, logic(output, bits)) * 1e3))
    return traces, [(start * 1e6, "CK falls")]


def keeper_traces(folder):
    """Q - Q_N of the keeper set high and Q_N - Q of the one set low."""
    rows = analysis_rows(folder / LOG_FILE, keep.ANALYSES)
    table = keep.read_wave(folder / keep.WAVE_FILE, rows[keep.WAVE_FILE])
    keep.keepers(table)
    column = {name: index for index, name in enumerate(keep.WAVE_NAMES)}
    time = table[:, 0] * 1e6
    high = table[:, column["v(qhi)"]] - table[:, column["v(qhi_n)"]]
    low = table[:, column["v(qlo_n)"]] - table[:, column["v(qlo)"]]
    return [Trace("keeper set to Q high", time, high * 1e3), Trace("keeper set to Q low", time, low * 1e3)], []


def read_plot(cell, folder):
    """The traces, bound and title of one run folder of the cell's hold bench."""
    if cell not in BENCHES:
        raise PictureError(f"{cell} has no hold picture; the cells with one are {', '.join(BENCHES)}")
    folder = Path(folder)
    if not folder.is_dir():
        raise PictureError(f"{folder}: no such run folder")
    try:
        run = read_run(folder)
        if run.bench != BENCHES[cell]:
            raise PictureError(f"{folder}: a run of bench {run.bench}, not of {BENCHES[cell]}")
        nn = run.figures.get("nn")
        if nn is None or not math.isfinite(nn) or nn <= 0:
            raise PictureError(f"{folder}: the run printed no valid nn, so the bound 4*nn*UT is unknown")
        traces, marks = adder_traces(folder, run.vdd) if cell == "stscl_fa" else keeper_traces(folder)
    except (DatasheetError, MeasurementError) as error:
        raise PictureError(str(error)) from None

    current = f", ISS = {run.iss * 1e9:g} nA" if run.iss else ""
    title = f"{cell}, {run.bench} bench at {run.corner}, {run.vdd:g} V, {run.temp:g} C{current}"
    return Plot(title, traces, 4 * nn * thermal_voltage(run.temp) * 1e3, marks)


# ------------------------------------------------------------------- axes ---

def ticks(low, high, cover=True):
    """Tick values at a step of 1, 2 or 5 times a power of ten, reaching out to low and high or lying inside them."""
    span = high - low
    if not span > 0:
        raise PictureError(f"an axis from {low:g} to {high:g} has no extent")
    power = 10 ** math.floor(math.log10(span / 6))
    step = next(power * factor for factor in (1, 2, 5, 10) if span / (power * factor) <= 7)
    if cover:
        first, last = math.floor(low / step), math.ceil(high / step)
    else:
        first, last = math.ceil(low / step), math.floor(high / step)
    return [round(index * step, 12) for index in range(first, last + 1)]


def plot_ranges(plot):
    """((start, end, ticks) of time, (low, high, ticks) of swing); time spans the run exactly."""
    times = np.concatenate([trace.time for trace in plot.traces])
    swings = np.concatenate([trace.swing for trace in plot.traces])
    if not np.all(np.isfinite(swings)):
        raise PictureError("a held output is not a finite number")
    start, end = float(times.min()), float(times.max())
    levels = ticks(min(0.0, float(swings.min())), HEADROOM * max(float(swings.max()), plot.bound))
    return (start, end, ticks(start, end, cover=False)), (levels[0], levels[-1], levels)


# ---------------------------------------------------------------- drawing ---

class Canvas:
    """A layout in pixel units, with one layer for each line colour and one for text."""

    def __init__(self, width, height):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("plot")
        self.width, self.height = width, height
        self.colours = []
        self.words = self.layout.layer(TEXT_LAYER, 0)

    def layer(self, colour):
        if colour not in self.colours:
            self.colours.append(colour)
        return self.layout.layer(self.colours.index(colour) + 1, 0)

    def line(self, points, colour, width=LINE_WIDTH):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        self.cell.shapes(self.layer(colour)).insert(path)

    def dashed(self, start, end, colour):
        (x0, y0), (x1, y1) = start, end
        length = math.hypot(x1 - x0, y1 - y0)
        at = 0.0
        while at < length:
            upto = min(at + DASH[0], length)
            self.line([(x0 + (x1 - x0) * at / length, y0 + (y1 - y0) * at / length),
                       (x0 + (x1 - x0) * upto / length, y0 + (y1 - y0) * upto / length)], colour)
            at = upto + DASH[1]

    def text(self, words, x, y, align="left", turned=False):
        """Text with its baseline at y, starting, centred or ending at x; turned runs it upwards."""
        placed = db.DText(words, db.DTrans(db.DTrans.R90 if turned else db.DTrans.R0, db.DVector(x, y)))
        placed.size = TEXT_SIZE
        placed.halign = {"left": db.HAlign.HAlignLeft, "centre": db.HAlign.HAlignCenter,
                         "right": db.HAlign.HAlignRight}[align]
        self.cell.shapes(self.words).insert(placed)

    def save(self, out):
        view = lay.LayoutView()
        view.set_config("grid-visible", "false")
        view.set_config("background-color", "#ffffff")
        view.set_config("text-font", str(TEXT_FONT))
        view.set_config("text-lazy-rendering", "false")
        view.set_config("text-color", f"#{BLACK:06x}")
        index = view.show_layout(self.layout, False)
        view.active_cellview().cell = self.cell

        # KLayout marks each text's origin with a dot in the layer's frame
        # colour, so the text layer takes a white frame to hide it.
        layers = [(number, colour, colour) for number, colour in enumerate(self.colours, 1)]
        for number, fill, frame in layers + [(TEXT_LAYER, BLACK, WHITE)]:
            properties = lay.LayerProperties()
            properties.source = f"{number}/0@{index + 1}"
            properties.fill_color = fill
            properties.frame_color = frame
            properties.dither_pattern = 0
            view.insert_layer(view.end_layers(), properties)
        view.max_hier()
        target = db.DBox(0, 0, self.width, self.height)
        view.save_image_with_options(str(out), self.width, self.height, 0, 2, 0, target, False)


def draw(plot, width, height):
    (start, end, times), (low, high, swings) = plot_ranges(plot)
    left, right = LEFT, width - LEGEND
    bottom, top = BOTTOM, height - TOP
    if right - left < 100 or top - bottom < 100:
        raise PictureError(f"a picture of {width} x {height} px leaves too little room for the plot")
    x = lambda value: left + (value - start) / (end - start) * (right - left)        # noqa: E731
    y = lambda value: bottom + (value - low) / (high - low) * (top - bottom)         # noqa: E731
    canvas = Canvas(width, height)

    # grid and ticks
    for value in times:
        canvas.line([(x(value), bottom), (x(value), top)], GRID, 1.0)
        canvas.text(f"{value:g}", x(value), bottom - 8 - TEXT_SIZE, align="centre")
    for value in swings:
        canvas.line([(left, y(value)), (right, y(value))], GRID, 1.0)
        canvas.text(f"{value:g}", left - 6, y(value) - TEXT_SIZE / 2, align="right")
    canvas.line([(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)], BLACK, 1.0)

    # titles
    canvas.text("time (us)", (left + right) / 2, 8, align="centre")
    canvas.text("held swing (mV)", 4 + TEXT_SIZE, (bottom + top) / 2, align="centre", turned=True)
    canvas.text(plot.title, left, height - TOP + 14)

    # bound and marks
    canvas.dashed((left, y(plot.bound)), (right, y(plot.bound)), BOUND)
    for time, label in plot.marks:
        canvas.dashed((x(time), bottom), (x(time), top), MARK)
        canvas.text(label, x(time) + 4, top - 4 - TEXT_SIZE)

    # traces
    for trace, colour in zip(plot.traces, PALETTE):
        canvas.line(zip(map(x, trace.time), map(y, trace.swing)), colour)

    # legend
    entries = [(trace.label, colour) for trace, colour in zip(plot.traces, PALETTE)]
    entries.append((f"4*nn*UT = {plot.bound:.1f} mV", BOUND))
    for number, (label, colour) in enumerate(entries):
        row = top - 12 - number * 2 * TEXT_SIZE
        canvas.line([(right + 12, row), (right + 32, row)], colour, 2 * LINE_WIDTH)
        canvas.text(label, right + 38, row - TEXT_SIZE / 2)
    return canvas


def picture_size(width, height):
    """(width, height) in px, SIZE where not given, each within MOST_PIXELS."""
    width = SIZE[0] if width is None else width
    height = SIZE[1] if height is None else height
    for side in (width, height):
        if not 0 < side <= MOST_PIXELS:
            raise PictureError(f"a picture side of {side} px is outside 1 to {MOST_PIXELS} px")
    return width, height


def save(canvas, out, generator, description):
    """Write the canvas as a PNG that names its generator."""
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    canvas.save(out)
    if not Path(out).is_file():
        raise PictureError(f"{out}: KLayout wrote no picture")
    label_png(out, generator, description)


def render(cell, folder, out, width=None, height=None):
    width, height = picture_size(width, height)
    plot = read_plot(cell, folder)
    if len(plot.traces) > len(PALETTE):
        raise PictureError(f"{len(plot.traces)} traces, more than the {len(PALETTE)} colours of the legend")
    save(draw(plot, width, height), out, "doc/render_hold.py", f"held swings of {cell} from the run in {folder}")
    return plot


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Held outputs of a hold bench run over time.")
    parser.add_argument("cell", help=", ".join(BENCHES))
    parser.add_argument("folder", help="one run folder of the cell's hold bench, as signoff sim writes it")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--width", type=int)
    parser.add_argument("--height", type=int)
    args = parser.parse_args(argv)

    try:
        plot = render(args.cell, args.folder, args.out, args.width, args.height)
    except PictureError as error:
        print(f"render_hold.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} ({len(plot.traces)} held swings, bound {plot.bound:.2f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
