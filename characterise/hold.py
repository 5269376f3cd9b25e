#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold.py                          full adder held swing over 4*nn*UT
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                              # noqa: E402
from characterise.fa import (OUTPUTS, analysis_rows, logic, read_counted,          # noqa: E402
                             read_counted_sweep, sensed)
from characterise.nfit import SWEEP_FILE, MeasurementError, corner_number, fit_slope  # noqa: E402
from characterise.swing import swing_ratio                                         # noqa: E402
from characterise.timing import crossings                                          # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE     = "hold_wave.txt"
WAVE_NAMES    = ("time", "v(ck)", "v(ckb)",
                 "v(shi)", "v(shi_n)", "v(cohi)", "v(cohi_n)",
                 "v(slo)", "v(slo_n)", "v(colo)", "v(colo_n)")
ANALYSES      = (WAVE_FILE, SWEEP_FILE)

# The deck evaluates A, B, CI = 1 1 1 in one adder and 0 0 0 in the other,
# then drives each to the opposite state once the clock has stopped.
ADDERS        = {"hi": (1, 1, 1), "lo": (0, 0, 0)}

HOLD_TIME     = 100e-6             # s
TIME_SLACK    = 1e-6               # of the hold time
CLOCK_HIGH    = 1e-3               # V, below vdd, while CK is still high


@dataclass
class Held:
    adder:     str
    bits:      tuple
    output:    str
    evaluated: float               # V, in the logic sense as the hold starts
    held:      float               # V, the same after the hold time

    @property
    def name(self):
        return f"{self.output.upper()} of A B CI = {' '.join(map(str, self.bits))}"


# ------------------------------------------------------------------ input ---

def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    if len(table) < 3:
        raise MeasurementError(f"{path}: {len(table)} time points")
    time = table[:, 0]
    if time[0] != 0:
        raise MeasurementError(f"{path}: the time column starts at {time[0]:.6g} s, not at 0")
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 1
        raise MeasurementError(f"{path}: the time column does not rise at row {where + 1}")
    return table


# ------------------------------------------------------------------ clock ---

def hold_window(table, vdd):
    """(start, end) of the hold: from the moment CK leaves its high level to the hold time later."""
    time, clock, inverse = table[:, 0], table[:, 1], table[:, 2]
    falls = crossings(time, clock - vdd / 2)
    rises = crossings(time, inverse - vdd / 2)
    if [sense for _, sense in falls] != [False]:
        raise MeasurementError(f"CK crosses vdd/2 {len(falls)} times, not once falling into the hold")
    if [sense for _, sense in rises] != [True]:
        raise MeasurementError(f"CKB crosses vdd/2 {len(rises)} times, not once rising into the hold")

    crossing = falls[0][0]
    still_high = np.flatnonzero((time <= crossing) & (clock >= vdd - CLOCK_HIGH))
    if not len(still_high):
        raise MeasurementError(f"CK never reaches {vdd:g} V before it falls, so no adder evaluated")
    start = float(time[still_high[-1]])
    end = start + HOLD_TIME
    if time[-1] < end - TIME_SLACK * HOLD_TIME:
        raise MeasurementError(f"the hold runs from {start * 1e6:.6g} us to the end of the run at "
                               f"{time[-1] * 1e6:.6g} us, less than {HOLD_TIME * 1e6:g} us")
    return start, min(end, float(time[-1]))


# ---------------------------------------------------------------- figures ---

def held_outputs(table, vdd):
    """Both outputs of both adders, each in the sense of the state that it evaluated before the hold."""
    start, end = hold_window(table, vdd)
    time = table[:, 0]
    column = {name[2:-1]: index for index, name in enumerate(WAVE_NAMES)}
    found = []
    for adder, bits in ADDERS.items():
        for output in OUTPUTS:
            bit = logic(output, bits)
            difference = sensed(table[:, column[output + adder]], table[:, column[output + adder + "_n"]], bit)
            evaluated, held = np.interp([start, end], time, difference)
            found.append(Held(adder, bits, output, float(evaluated), float(held)))
    return start, end, found


def least_held(found):
    return min(found, key=lambda one: one.held)


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        temp  = corner_number("SIGNOFF_TEMP")
        vdd   = corner_number("SIGNOFF_VDD")
        rows  = analysis_rows(folder / LOG_FILE, ANALYSES)
        start, end, found = held_outputs(read_wave(folder / WAVE_FILE, rows[WAVE_FILE]), vdd)
        fit   = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
    except MeasurementError as error:
        print(f"hold.py: {error}", file=sys.stderr)
        return 1

    print(f"hold from {start * 1e6:.4f} us to {end * 1e6:.4f} us")
    for one in found:
        print(f"{one.name}: {one.evaluated * 1e3:.2f} mV as the hold starts, {one.held * 1e3:.2f} mV at its end")
    least = least_held(found)
    print(f"least held swing: {least.name}")
    print(f"swing_ratio = {swing_ratio(least.held, fit.nn, temp):.4f}")
    print(f"swing_mV = {least.held * 1e3:.2f}")
    print(f"nn = {fit.nn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
