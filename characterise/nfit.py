#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nfit.py                          subthreshold slope fit of the nfit sweep
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# -------------------------------------------------------------- constants ---

BOLTZMANN     = 1.380649e-23       # J/K
CHARGE        = 1.602176634e-19    # C
KELVIN        = 273.15

SWEEP_FILE    = "nfit_sweep.txt"
SWEEP_NAMES   = ("v-sweep", "id")
START_SLACK   = 1e-6               # V
MAX_STEP      = 10e-3              # V
STEP_SPREAD   = 0.01               # of the mean step
NUMBER        = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)[eE][-+]\d{2,3}|[-+]?(nan|inf)", re.I)

# The window lies two decades above the device's current floor, which stays
# below 1 pA in schematic sweeps down to VG = -0.3 V, and a decade below the
# bend into moderate inversion, where the local slope factor has risen by
# about 5% near 100 nA. Both ends hold at tt, 25 C and at ss, 125 C.
WINDOW_LOW    = 100e-12            # A
WINDOW_HIGH   = 10e-9              # A
MIN_POINTS    = 10
MIN_DECADES   = 1.0

# A pure exponential leaves no residual. The slope of the schematic sweeps
# drifts by up to 3% across the window and leaves at most 0.012 in ln(ID),
# so one point off by 3% or a bend out of weak inversion fails here.
MAX_RESIDUAL  = 0.02               # in ln(ID)


class MeasurementError(Exception):
    pass


@dataclass
class Fit:
    nn:        float
    ut:        float
    points:    int
    residual:  float
    gate_low:  float
    gate_high: float


# ------------------------------------------------------------------ input ---

def corner_number(name):
    """A number that signoff passes in the environment."""
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is '{text}', not a finite number")
    return value


def run_folder():
    """The run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_time(path, table, least):
    """A transient of at least `least` points whose time rises from 0."""
    if len(table) < least:
        raise MeasurementError(f"{path}: {len(table)} time points")
    time = table[:, 0]
    if time[0] != 0:
        raise MeasurementError(f"{path}: the time column starts at {time[0]:.6g} s, not at 0")
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 1
        raise MeasurementError(f"{path}: the time column does not rise at row {where + 1} "
                               f"({time[where - 1]:.8g} s to {time[where]:.8g} s)")
    return table


def read_table(path, names):
    """The rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: the file ends inside a line, so it was cut short")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or tuple(lines[0][1]) != tuple(names):
        found = " ".join(lines[0][1]) if lines else "nothing"
        raise MeasurementError(f"{path}: the names line reads '{found}', not '{' '.join(names)}'")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{path}: line {number} holds {len(words)} values, not {len(names)}")
        if not all(NUMBER.fullmatch(word) for word in words):
            raise MeasurementError(f"{path}: line {number} is not numeric: '{' '.join(words)}'")
        rows.append([float(word) for word in words])

    table = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}: row {row + 1} holds a value that is not finite: {table[row].tolist()}")
    return table


def check_sweep(gate, current, vdd):
    """Reject a sweep that is cut short, uneven, or not a rising drain current."""
    if len(gate) < 2:
        raise MeasurementError(f"the sweep holds {len(gate)} points")

    steps = np.diff(gate)
    mean = (gate[-1] - gate[0]) / (len(gate) - 1)
    if abs(gate[0]) > START_SLACK:
        raise MeasurementError(f"the sweep starts at VG = {gate[0]:.6g} V, not at 0")
    if not 0 < mean <= MAX_STEP or np.any(np.abs(steps - mean) > STEP_SPREAD * mean):
        raise MeasurementError(f"the gate steps range from {steps.min():.4g} to {steps.max():.4g} V, "
                               f"not one fixed step of at most {MAX_STEP:g} V")
    if abs(gate[-1] - vdd) > mean / 2:
        raise MeasurementError(f"the sweep ends at VG = {gate[-1]:.6g} V, not at vdd ({vdd:g} V)")

    if np.any(current <= 0):
        where = gate[np.argmax(current <= 0)]
        raise MeasurementError(f"the drain current is not positive at VG = {where:.4g} V")
    if np.any(np.diff(current) <= 0):
        where = gate[1:][np.argmax(np.diff(current) <= 0)]
        raise MeasurementError(f"the drain current does not rise at VG = {where:.4g} V")


def read_sweep(path, vdd):
    table = read_table(path, SWEEP_NAMES)
    gate, current = table[:, 0], table[:, 1]
    check_sweep(gate, current, vdd)
    return gate, current


# -------------------------------------------------------------------- fit ---

def thermal_voltage(temp):
    """kT/q at a temperature in degrees Celsius."""
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def fit_slope(gate, current, temp):
    """nn from a least-squares line of ln(ID) against VG inside the window."""
    ut = thermal_voltage(temp)
    inside = (current >= WINDOW_LOW) & (current <= WINDOW_HIGH)
    points = int(inside.sum())
    if points < MIN_POINTS:
        raise MeasurementError(f"{points} points lie between {WINDOW_LOW:g} and {WINDOW_HIGH:g} A, "
                               f"fewer than {MIN_POINTS}")

    gate, level = gate[inside], np.log(current[inside])
    decades = (level.max() - level.min()) / math.log(10)
    if decades < MIN_DECADES:
        raise MeasurementError(f"the points in the window span {decades:.2f} decades, less than {MIN_DECADES:g}")

    slope, offset = np.polyfit(gate, level, 1)
    if slope <= 0:
        raise MeasurementError(f"ln(ID) falls with VG in the window (slope {slope:.4g} /V)")
    residual = float(np.max(np.abs(level - (slope * gate + offset))))
    if residual > MAX_RESIDUAL:
        raise MeasurementError(f"the fit leaves a residual of {residual:.4f} in ln(ID), "
                               f"more than {MAX_RESIDUAL:g}")

    return Fit(1 / (ut * slope), ut, points, residual, float(gate.min()), float(gate.max()))


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp = corner_number("SIGNOFF_TEMP")
        vdd  = corner_number("SIGNOFF_VDD")
        gate, current = read_sweep(Path(folder) / SWEEP_FILE, vdd)
        fit = fit_slope(gate, current, temp)
    except MeasurementError as error:
        print(f"nfit.py: {error}", file=sys.stderr)
        return 1

    print(f"fit window: {fit.points} points, VG {fit.gate_low:.3f} to {fit.gate_high:.3f} V, "
          f"residual {fit.residual:.4f}, UT {fit.ut * 1e3:.3f} mV")
    print(f"nn = {fit.nn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
