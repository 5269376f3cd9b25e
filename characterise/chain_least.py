#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_least.py                   least error-free period of the 8-bit chain
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import chain_words as words                                     # noqa: E402
from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.chain import (TD_AGREEMENT, TD_FILE, TD_NAMES, agree,          # noqa: E402
                                errors, stray_changes, held_delay, phase_length, read_wave, read_words)
from characterise.fa import analysis_rows                                          # noqa: E402
from characterise.nfit import MeasurementError, corner_number, run_folder         # noqa: E402
from characterise.timing import NUMBER, deck_figures                               # noqa: E402

# -------------------------------------------------------------- constants ---

LEAST_NAMES   = ("time",) + tuple(words.least_vectors())
RUN_FILES     = tuple(f"least_wave_{run}" for run in range(words.RUNS))
ANALYSES      = (TD_FILE,) + RUN_FILES

# The deck keeps each ratio to 6 digits in a shell variable and runs with
# that value, and prints td to 7.
RATIO_AGREEMENT  = 1e-5
PERIOD_AGREEMENT = 1e-3

# The least period over 2*td that the 32-bit chain of 'Improving the
# power-delay performance of subthreshold source-coupled logic circuits by
# two-phase pipelining' reached (section 4, 14 of the ideal 16).
PAPER_RATIO   = 1.14


@dataclass
class Run:
    number:    int
    ratio:     float               # data period over td, as the deck set it
    errors:    int                 # words in error, as the deck counted them
    period:    float = 0.0         # s, from the clock
    td:        float = 0.0         # s, of the held slice in this run
    counted:   int = -1            # words in error, as counted here
    strays:    int = 0             # register output changes off their own clock

    @property
    def period_ratio(self):
        return self.period / (2 * self.td)


# ------------------------------------------------------------------ input ---

def printed_runs(path):
    """(ratio, errors) of every run, each printed once by the deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*run_(ratio|errors)_(\d+)\s*=\s*(\S+)\s*", line)
        if match:
            found.setdefault((match[1], int(match[2])), []).append(match[3])
    runs = []
    for number in range(words.RUNS):
        values = {}
        for kind in ("ratio", "errors"):
            texts = found.get((kind, number), [])
            if len(texts) != 1:
                raise MeasurementError(f"{path}: 'run_{kind}_{number} = number' appears {len(texts)} times, not once")
            if not NUMBER.fullmatch(texts[0]) or not math.isfinite(float(texts[0])):
                raise MeasurementError(f"{path}: run_{kind}_{number} is '{texts[0]}', not a finite number")
            values[kind] = float(texts[0])
        if values["errors"] != int(values["errors"]) or values["errors"] < 0:
            raise MeasurementError(f"{path}: run {number} gives {values['errors']:g} errors, not a count")
        runs.append(Run(number, values["ratio"], int(values["errors"])))
    extra = sorted(number for _, number in found if number >= words.RUNS)
    if extra:
        raise MeasurementError(f"{path}: run {extra[0]} is printed, but the bisection has {words.RUNS} runs")
    return runs


# -------------------------------------------------------------- bisection ---

def next_ratio(ratio, low, high):
    """The ratio after a run, from the greatest failing and least passing ratios so far (None where none)."""
    if high is None:
        return ratio * words.GROWTH
    return ((low if low is not None else words.FLOOR) + high) / 2


def check_sequence(runs):
    """Each run's ratio is the one the bisection gives after the runs before it, as counted here."""
    ratio, low, high = float(words.FIRST_RATIO), None, None
    for run in runs:
        if abs(run.ratio - ratio) > RATIO_AGREEMENT * ratio:
            raise MeasurementError(f"run {run.number} ran at {run.ratio:.6g}*td, but the bisection gives "
                                   f"{ratio:.6g}*td")
        if run.counted == 0:
            high = run.ratio if high is None else min(high, run.ratio)
        else:
            low = run.ratio if low is None else max(low, run.ratio)
        ratio = next_ratio(run.ratio, low, high)


def least_passing(runs):
    """The run of least ratio that is error-free, with every run of a greater ratio error-free too."""
    passing = [run for run in runs if run.counted == 0]
    if not passing:
        greatest = max(runs, key=lambda run: run.ratio)
        raise MeasurementError(f"no run was error-free, up to a data period of {greatest.ratio:.4g}*td")
    best = min(passing, key=lambda run: run.ratio)
    failing = [run for run in runs if run.counted != 0 and run.ratio > best.ratio]
    if failing:
        worse = min(failing, key=lambda run: run.ratio)
        raise MeasurementError(f"run {worse.number} at {worse.ratio:.4g}*td has {worse.counted} words in error, "
                               f"but run {best.number} at the shorter {best.ratio:.4g}*td has none")
    return best


# ------------------------------------------------------------------- main ---

def measure(folder, vdd):
    folder = Path(folder)
    rows = analysis_rows(folder / LOG_FILE, ANALYSES)
    printed = deck_figures(folder / LOG_FILE, ("td_ns",))
    held = read_wave(folder / TD_FILE, TD_NAMES, rows[TD_FILE])
    still = held_delay(held.time, *(held.v(name) for name in ("ha", "ha_n", "hco", "hco_n")))
    agree("td_ns", still * 1e9, printed["td_ns"], TD_AGREEMENT)

    runs = printed_runs(folder / LOG_FILE)
    for run, name in zip(runs, RUN_FILES):
        table = read_wave(folder / name, LEAST_NAMES, rows[name])
        half = phase_length(table, vdd)
        run.period = 2 * half
        agree(f"period of run {run.number} in ns", run.period * 1e9, run.ratio * printed["td_ns"], PERIOD_AGREEMENT)
        run.td = held_delay(table.time, *(table.v(net) for net in ("ha", "ha_n", "hco", "hco_n")))
        run.strays = len(stray_changes(table, vdd, half))
        run.counted = errors(read_words(table, vdd, half))
        if run.counted != run.errors:
            raise MeasurementError(f"run {run.number}: the deck counted {run.errors} words in error, "
                                   f"and the waveform gives {run.counted}")
    check_sequence(runs)
    return still, runs, least_passing(runs)


def main():
    try:
        folder = run_folder()
        vdd = corner_number("SIGNOFF_VDD")
        still, runs, best = measure(folder, vdd)
    except MeasurementError as error:
        print(f"chain_least.py: {error}", file=sys.stderr)
        return 1

    print(f"td {still * 1e9:.4f} ns with the chain's clocks still")
    for run in runs:
        print(f"run {run.number}: period {run.period * 1e9:.4f} ns ({run.ratio:.5g}*td as set), held slice td "
              f"{run.td * 1e9:.4f} ns, {run.counted} words in error, {run.strays} stray register changes")
    print(f"least error-free period: run {best.number}, {best.period_ratio:.4f} times 2*td; "
          f"the two-phase pipelining paper's 32-bit chain reached {PAPER_RATIO}")
    print(f"period_ratio = {best.period_ratio:.4f}")
    print(f"period_ns = {best.period * 1e9:.5g}")
    print(f"td_ns = {best.td * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
