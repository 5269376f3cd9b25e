#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# keep.py                          keeper held swing and supply current
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                              # noqa: E402
from characterise.fa import analysis_rows, read_counted, read_counted_sweep        # noqa: E402
from characterise.nfit import check_time, run_folder, SWEEP_FILE, MeasurementError, corner_number, fit_slope  # noqa: E402
from characterise.supply import HELD_SHARE, check_supply, greatest, held_current, positive  # noqa: E402
from characterise.swing import swing_ratio                                         # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE     = "keep_wave.txt"
WAVE_NAMES    = ("time", "v(qhi)", "v(qhi_n)", "v(qlo)", "v(qlo_n)", "ihi", "ilo")
ANALYSES      = (WAVE_FILE, SWEEP_FILE)
DECK_FILE     = "run.sp"
CELL          = "stscl_keep"
KEEPERS       = ("hi", "lo")

HOLD_TIME     = 100e-6             # s
TIME_SLACK    = 1e-6               # of the hold time


@dataclass
class Keeper:
    name:   str
    high:   bool                   # the state that the deck forces on Q
    start:  float                  # V, Q - Q_N in that sense at time 0
    held:   float                  # V, the same after the hold time


# ------------------------------------------------------------------ input ---

def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    check_time(path, table, 2)
    time = table[:, 0]
    if time[-1] < HOLD_TIME * (1 - TIME_SLACK):
        raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e6:.6g} us, "
                               f"before the hold time of {HOLD_TIME * 1e6:g} us")
    return table


# ---------------------------------------------------------------- figures ---

def keepers(table):
    """Both keepers, each with its swing in the sense that the deck forces at the start."""
    time = table[:, 0]
    found = []
    for name, high, true, complement in (("Q high", True, 1, 2), ("Q low", False, 3, 4)):
        difference = table[:, true] - table[:, complement]
        if not high:
            difference = -difference
        held = float(np.interp(HOLD_TIME, time, difference))
        found.append(Keeper(name, high, float(difference[0]), held))

    for keeper in found:
        if not keeper.start > 0:
            raise MeasurementError(f"the keeper set to {keeper.name} starts at {keeper.start * 1e3:.2f} mV in "
                                   f"that sense, so its forced state did not take")
    return found


def least_held(found):
    return min(found, key=lambda keeper: keeper.held)


# ----------------------------------------------------------------- supply ---

def check_supplies(path):
    """Each keeper has its own supply, and the wave holds its current."""
    for keeper in KEEPERS:
        check_supply(path, f"vdd{keeper}", f"vvdd{keeper}", f"x{keeper}", CELL, f"i{keeper}")


def held_supplies(table):
    """{keeper: supply current} averaged over the last part of the hold."""
    time = table[:, 0]
    end = min(HOLD_TIME, float(time[-1]))
    return {keeper: positive(f"x{keeper}", held_current(f"x{keeper}", time, table[:, WAVE_NAMES.index(f"i{keeper}")],
                                                        end, HOLD_TIME))
            for keeper in KEEPERS}


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp  = corner_number("SIGNOFF_TEMP")
        vdd   = corner_number("SIGNOFF_VDD")
        rows  = analysis_rows(folder / LOG_FILE, ANALYSES)
        check_supplies(folder / DECK_FILE)
        table = read_wave(folder / WAVE_FILE, rows[WAVE_FILE])
        found = keepers(table)
        supplies = held_supplies(table)
        fit   = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
    except MeasurementError as error:
        print(f"keep.py: {error}", file=sys.stderr)
        return 1

    for keeper in found:
        print(f"keeper {keeper.name}: {keeper.start * 1e3:.2f} mV at the start, "
              f"{keeper.held * 1e3:.2f} mV after {HOLD_TIME * 1e6:g} us")
    for keeper, current in supplies.items():
        print(f"x{keeper} supply current {current * 1e12:.2f} pA over the last "
              f"{HELD_SHARE * HOLD_TIME * 1e6:g} us of the hold")
    least = least_held(found)
    largest, supply = greatest(supplies)
    print(f"largest supply current: x{largest}")
    print(f"hold_ratio = {swing_ratio(least.held, fit.nn, temp):.4f}")
    print(f"held_mV_q_high = {found[0].held * 1e3:.2f}")
    print(f"held_mV_q_low = {found[1].held * 1e3:.2f}")
    print(f"nn = {fit.nn:.4f}")
    print(f"supply_nA = {supply * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
