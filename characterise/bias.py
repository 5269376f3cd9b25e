#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py                          stscl_bias currents, swings and start-up
# ----------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError, check_time, read_table, run_folder  # noqa: E402
from characterise.supply import check_supply                        # noqa: E402
from characterise.swing_load import spice_number                    # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE      = "bias_wave.txt"
WAVE_NAMES     = ("time", "v(vdd)", "v(vbn)", "v(vbn0)", "v(vbp)", "v(vbpl)",
                  "v(xbias.repg)", "v(xbias.repk)", "i(vbuf)", "i(vkeep)", "icell")
LINES          = ("vbn", "vbn0", "vbp", "vbpl")

# The bias cell's own supply: net, source, instance, cell and wave column.
DECK_FILE      = "run.sp"
OWN_SUPPLY     = ("vddcell", "vcell", "xbias", "stscl_bias", "icell")

# A waveform file cut at the end of a line still reads cleanly, so its row
# count is held against the one that ngspice reports in the run's log.
LOG_FILE       = "run.log"
DATA_ROWS      = re.compile(r"(?m)^No\. of Data Rows\s*:\s*(\d+)\s*$")

SWING_SET      = 0.3               # V, VSW in the bench
SETTLE_BAND    = 0.02              # of each line's final value

# A settle time is only decided when every line has stayed inside its band
# for this share of the run, so a line still drifting at the end fails.
SETTLED_SHARE  = 0.1


class Wave:
    """The bench's transient, one array per column of the waveform file."""

    def __init__(self, table):
        self.time  = table[:, 0]
        self.vdd   = table[:, 1]
        self.lines = dict(zip(LINES, table[:, 2:6].T))
        self.repg  = table[:, 6]
        self.repk  = table[:, 7]
        self.ibuf  = table[:, 8]
        self.ikeep = table[:, 9]
        self.icell = table[:, 10]


@dataclass
class Figures:
    tail_error_pct:  float
    keeper_ratio:    float
    swing_error_pct: float
    settle_us:       float
    supply_na:       float
    finals:          dict
    swings:          dict
    settles:         dict


# ------------------------------------------------------------------ input ---

def current_setting():
    """ISS from the environment, which signoff gives as written in the limits."""
    text = os.environ.get("SIGNOFF_ISS")
    if text is None:
        raise MeasurementError("SIGNOFF_ISS is not set")
    try:
        iss = spice_number(text)
    except MeasurementError:
        raise MeasurementError(f"SIGNOFF_ISS is '{text}', not a SPICE number") from None
    if not iss > 0:
        raise MeasurementError(f"SIGNOFF_ISS is '{text}', not a positive current")
    return iss


def logged_rows(path):
    """The number of time points that ngspice reports in the run's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    counts = DATA_ROWS.findall(path.read_text(errors="replace"))
    if len(counts) != 1:
        raise MeasurementError(f"{path}: {len(counts)} lines give the number of data rows, not 1")
    return int(counts[0])


def read_wave(path, rows):
    """The transient, checked against the row count of the log."""
    table = read_table(path, WAVE_NAMES)
    if len(table) != rows:
        raise MeasurementError(f"{path}: {len(table)} time points, but the log reports {rows}")
    check_time(path, table, 2)
    return Wave(table)


# ---------------------------------------------------------------- figures ---

def last_outside(time, values):
    """The last time a line lies outside its band around its final value, 0 if never."""
    final = values[-1]
    outside = np.abs(values - final) > SETTLE_BAND * abs(final)
    return float(time[outside].max()) if outside.any() else 0.0


def measure(wave, iss):
    ibuf, ikeep, icell = wave.ibuf[-1], wave.ikeep[-1], wave.icell[-1]
    if not ibuf > 0:
        raise MeasurementError(f"the buffer supply current ends at {ibuf:.6g} A, not a current into the buffer")
    if not ikeep > 0:
        raise MeasurementError(f"the keeper tail current ends at {ikeep:.6g} A, not a current into the keeper")
    if not icell > 0:
        raise MeasurementError(f"the bias cell supply current ends at {icell:.6g} A, not a current into the cell")

    finals = {name: float(values[-1]) for name, values in wave.lines.items()}
    for name, final in finals.items():
        if not final > 0:
            raise MeasurementError(f"{name} ends at {final:.6g} V, so its settling band is empty")

    # replica swings
    swings = {"gate":   float(wave.vdd[-1] - wave.repg[-1]),
              "keeper": float(wave.vdd[-1] - wave.repk[-1])}
    swing_error = max(abs(swing - SWING_SET) for swing in swings.values())

    # start-up
    settles = {name: last_outside(wave.time, values) for name, values in wave.lines.items()}
    settle = max(settles.values())
    start, end = wave.time[0], wave.time[-1]
    if end - settle < SETTLED_SHARE * (end - start):
        latest = max(settles, key=settles.get)
        raise MeasurementError(f"{latest} leaves its {SETTLE_BAND:.0%} band at {settle * 1e6:.6g} us, "
                               f"less than {SETTLED_SHARE:.0%} of the run before its end at {end * 1e6:.6g} us, "
                               f"so the settle time is undecided")

    return Figures(tail_error_pct  = 100 * abs(ibuf - iss) / iss,
                   keeper_ratio    = iss / ikeep,
                   swing_error_pct = 100 * swing_error / SWING_SET,
                   settle_us       = 1e6 * settle,
                   supply_na       = 1e9 * float(icell),
                   finals          = finals,
                   swings          = swings,
                   settles         = settles)


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        iss = current_setting()
        check_supply(Path(folder) / DECK_FILE, *OWN_SUPPLY)
        rows = logged_rows(Path(folder) / LOG_FILE)
        wave = read_wave(Path(folder) / WAVE_FILE, rows)
        figures = measure(wave, iss)
    except MeasurementError as error:
        print(f"bias.py: {error}", file=sys.stderr)
        return 1

    print(f"replica swings: gate {figures.swings['gate']:.5f} V, keeper {figures.swings['keeper']:.5f} V")
    print("last outside band: " + ", ".join(f"{name} {time * 1e6:.4g} us" for name, time in figures.settles.items()))
    print(f"tail_error_pct = {figures.tail_error_pct:.6g}")
    print(f"keeper_ratio = {figures.keeper_ratio:.6g}")
    print(f"swing_error_pct = {figures.swing_error_pct:.6g}")
    print(f"settle_us = {figures.settle_us:.6g}")
    print(f"supply_nA = {figures.supply_na:.6g}")
    for name, final in figures.finals.items():
        print(f"{name}_v = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
