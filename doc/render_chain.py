#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_chain.py                  carries of one word through the chain bench
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import chain, chain_words as words                              # noqa: E402
from characterise.datasheet import RUN_ERROR, TITLE                               # noqa: E402
from characterise.fa import analysis_rows, read_counted_sweep                     # noqa: E402
from characterise.nfit import SWEEP_FILE, MeasurementError, fit_slope             # noqa: E402
from characterise.swing_load import spice_number                                  # noqa: E402
from doc.render_hold import (BLACK, BOTTOM, BOUND, GRID, LEFT, LEGEND, LINE_WIDTH,  # noqa: E402
                             PALETTE, TEXT_SIZE, Canvas, PictureError, Plot, Trace, picture_size,
                             plot_ranges, save)

# -------------------------------------------------------------- constants ---

BENCH        = "chain"
DECK_FILE    = "run.sp"
LOG_FILE     = "run.log"

# Word 2 carries from CI through all eight bits.
WORD         = 2

TOP          = 76                  # px, above the plot: title and phase rows
ROW          = 16                  # px, between the phase rows
SHADE        = 0xeeeeee

# The deck sets its default ISS after signoff's first line. The value is
# taken from the lines that signoff writes, the last of which holds.
ISS_LINE     = re.compile(r"(?m)^\.param iss=(\S+)\s*$")


@dataclass
class Phase:
    start:     float               # us
    end:       float               # us
    clock:     str                 # the clock that is high
    evaluates: str                 # the carry of the word that evaluates, or ""
    holds:     str                 # the carry of the word that holds, or ""


@dataclass
class ChainPlot(Plot):
    phases: list = field(default_factory=list)


# ------------------------------------------------------------------ input ---

def carries(word):
    """(name, true net, complement net, logic value) of each carry output of a word, from bit 0."""
    a, b, carry = word
    found = []
    for bit in range(words.BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        carry = (x & y) | (carry & (x ^ y))
        name = "CO" if bit == words.BITS - 1 else f"C{bit + 1}"
        found.append((name, *chain.carry_nets(bit), carry))
    return found


def read_setting(folder):
    """(corner, vdd, temp, iss) of a run, from the title and signoff's ISS line of its deck."""
    deck = folder / DECK_FILE
    if not deck.is_file():
        raise PictureError(f"{deck}: no such file")
    text = deck.read_text(errors="replace")
    title = TITLE.match(text.split("\n", 1)[0])
    if not title:
        raise PictureError(f"{deck}: the title line does not name the corner")
    currents = ISS_LINE.findall(text)
    if not currents:
        raise PictureError(f"{deck}: no line .param iss= from signoff, so the title cannot name ISS")
    return title[1], float(title[2]), float(title[3]), spice_number(currents[-1])


def around_word(half, time, values):
    """One column over the phases of the word's carries, both ends interpolated."""
    start = words.phase_start(words.phase(0, WORD), half)
    end = words.phase_start(words.phase(words.BITS - 1, WORD) + 2, half)
    inside = (time > start) & (time < end)
    moments = np.concatenate([[start], time[inside], [end]])
    return moments * 1e6, np.interp(moments, time, values) * 1e3


def phases(half, found):
    """Every phase from the evaluation of C1 to the hold of CO, with the carries in each."""
    first = words.phase(0, WORD)
    listed = []
    for bit in range(words.BITS + 1):
        number = first + bit
        listed.append(Phase(words.phase_start(number, half) * 1e6, words.phase_start(number + 1, half) * 1e6,
                            "CK" if number % 2 == 0 else "CKB",
                            found[bit][0] if bit < words.BITS else "",
                            found[bit - 1][0] if bit > 0 else ""))
    return listed


def read_plot(folder):
    """The carries, bound, phases and title of one run folder of the chain bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PictureError(f"{folder}: no such run folder")
    if folder.parent.name != BENCH:
        raise PictureError(f"{folder}: a run of bench {folder.parent.name}, not of {BENCH}")
    try:
        corner, vdd, temp, iss = read_setting(folder)
        log = folder / LOG_FILE
        if not log.is_file():
            raise PictureError(f"{log}: no such file")
        if error := RUN_ERROR.search(log.read_text(errors="replace")):
            raise PictureError(f"{log}: the simulation failed ({error[0].strip()})")
        rows = analysis_rows(log, chain.ANALYSES)
        table = chain.read_wave(folder / chain.WAVE_FILE, chain.WAVE_NAMES, rows[chain.WAVE_FILE])
        fit = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
        half = chain.phase_length(table, vdd)
        for number in range(words.phase(0, WORD), words.phase(words.BITS - 1, WORD) + 2):
            chain.window(table, number, half)
    except MeasurementError as error:
        raise PictureError(str(error)) from None

    found = carries(words.WORDS[WORD])
    traces = []
    for name, true, complement, value in found:
        swing = chain.sensed(table.v(true), table.v(complement), value)
        traces.append(Trace(f"{name} at {value}", *around_word(half, table.time, swing)))

    a, b, ci = words.WORDS[WORD]
    title = (f"stscl_add8, {BENCH} bench at {corner}, {vdd:g} V, {temp:g} C, ISS = {iss * 1e9:g} nA, "
             f"carries of word {WORD} ({a:02X} + {b:02X} + {ci})")
    return ChainPlot(title, traces, 4 * fit.nn * fit.ut * 1e3, phases=phases(half, found))


# ---------------------------------------------------------------- drawing ---

def draw(plot, width, height):
    (start, end, times), (low, high, swings) = plot_ranges(plot)
    left, right = LEFT, width - LEGEND
    bottom, top = BOTTOM, height - TOP
    if right - left < 100 or top - bottom < 100:
        raise PictureError(f"a picture of {width} x {height} px leaves too little room for the plot")
    x = lambda value: left + (value - start) / (end - start) * (right - left)        # noqa: E731
    y = lambda value: bottom + (value - low) / (high - low) * (top - bottom)         # noqa: E731
    canvas = Canvas(width, height)

    # The shading takes the first layer, because KLayout draws later layers on top.
    shading = canvas.layer(SHADE)
    for phase in plot.phases:
        if phase.clock == "CK":
            canvas.cell.shapes(shading).insert(db.DBox(x(phase.start), bottom, x(phase.end), top))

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
    canvas.text("carry in its logic sense (mV)", 4 + TEXT_SIZE, (bottom + top) / 2, align="centre", turned=True)
    canvas.text(plot.title, left, height - 8 - TEXT_SIZE)

    # phase rows
    evaluates, holds = top + 12 + ROW, top + 12
    canvas.text("eval", left - 6, evaluates, align="right")
    canvas.text("hold", left - 6, holds, align="right")
    for phase in plot.phases:
        middle = (x(phase.start) + x(phase.end)) / 2
        canvas.text(phase.evaluates, middle, evaluates, align="centre")
        canvas.text(phase.holds, middle, holds, align="centre")

    # bound and traces
    canvas.dashed((left, y(plot.bound)), (right, y(plot.bound)), BOUND)
    for trace, colour in zip(plot.traces, PALETTE):
        canvas.line(zip(map(x, trace.time), map(y, trace.swing)), colour)

    # legend
    entries = [(trace.label, colour) for trace, colour in zip(plot.traces, PALETTE)]
    entries.append((f"4*nn*UT = {plot.bound:.1f} mV", BOUND))
    for number, (label, colour) in enumerate(entries):
        row = top - 12 - number * 2 * TEXT_SIZE
        canvas.line([(right + 12, row), (right + 32, row)], colour, 2 * LINE_WIDTH)
        canvas.text(label, right + 38, row - TEXT_SIZE / 2)
    row = top - 12 - len(entries) * 2 * TEXT_SIZE
    canvas.cell.shapes(shading).insert(db.DBox(right + 12, row - TEXT_SIZE / 2, right + 32, row + TEXT_SIZE / 2))
    canvas.text("CK high", right + 38, row - TEXT_SIZE / 2)
    return canvas


def render(folder, out, width=None, height=None):
    width, height = picture_size(width, height)
    plot = read_plot(folder)
    save(draw(plot, width, height), out, "doc/render_chain.py",
         f"carries of word {WORD} of stscl_add8 from the run in {folder}")
    return plot


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Carries of one word through the chain bench, phase by phase.")
    parser.add_argument("folder", help="one run folder of the chain bench, as signoff sim writes it")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--width", type=int)
    parser.add_argument("--height", type=int)
    args = parser.parse_args(argv)

    try:
        plot = render(args.folder, args.out, args.width, args.height)
    except PictureError as error:
        print(f"render_chain.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} ({len(plot.traces)} carries, bound {plot.bound:.2f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
