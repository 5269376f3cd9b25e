#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py                        supply current of one cell on its own source
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.deck import control_lines, deck_lines, instance_nodes           # noqa: E402
from characterise.nfit import MeasurementError                                     # noqa: E402

# -------------------------------------------------------------- constants ---

# A held current is averaged over the last part of the hold, where the
# keepers carry the state alone. Its mean over the part before must agree
# within HELD_DRIFT, or the current has not settled.
HELD_SHARE    = 0.1
HELD_DRIFT    = 0.05


# ------------------------------------------------------------------- deck ---

def check_supply(path, net, source, instance, cell, column):
    """The net is fed by one voltage source to ground and feeds exactly one cell, the instance named.

    The wave column must be the negated current of that source, so that a
    current drawn from the supply is positive.
    """
    lines = deck_lines(path)
    sources = [words for words in lines if words[0].lower() == source]
    if len(sources) != 1 or len(sources[0]) < 4 or [word.lower() for word in sources[0][1:3]] != [net, "0"]:
        raise MeasurementError(f"{path}: {source} is not one voltage source from {net} to 0")

    reached = [words for words in lines if words[0].lower() != source
               and net in (word.lower() for word in words[1:] if "=" not in word)]
    cells = [words[0].lower() for words in reached
             if words[0].lower().startswith("x") and instance_nodes(words)[1].lower() == cell]
    others = [words[0] for words in reached if words[0].lower() not in cells]
    if others:
        raise MeasurementError(f"{path}: {', '.join(others)} on {net}, which feeds only {cell}")
    if cells != [instance]:
        found = ", ".join(cells) or "none"
        raise MeasurementError(f"{path}: {net} feeds the {cell} instances {found}, not {instance} alone")

    wanted = ["let", column, "=", f"-i({source})"]
    if not any([word.lower() for word in words] == wanted for words in control_lines(path)):
        raise MeasurementError(f"{path}: the control block has no line '{' '.join(wanted)}'")


# ---------------------------------------------------------------- figures ---

def window_mean(time, current, start, end):
    """The current averaged over a window by the trapezoid rule, its ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the window {start * 1e6:.6g} to {end * 1e6:.6g} us does not lie inside the "
                               f"run, {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")
    within = (time > start) & (time < end)
    points = np.concatenate([[start], time[within], [end]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - start))


def held_current(name, time, current, end, hold):
    """The current averaged over the last HELD_SHARE of a hold that ends at end."""
    window = HELD_SHARE * hold
    last = window_mean(time, current, end - window, end)
    before = window_mean(time, current, end - 2 * window, end - window)
    if abs(last - before) > HELD_DRIFT * abs(last):
        raise MeasurementError(f"the supply current of {name} moves from {before * 1e9:.6g} to {last * 1e9:.6g} nA "
                               f"over the last {2 * window * 1e6:g} us of the hold, so it has not settled")
    return last


def positive(name, current):
    if not current > 0:
        raise MeasurementError(f"the supply current of {name} is {current * 1e9:.6g} nA, "
                               f"not a current drawn from the supply")
    return current


def greatest(currents):
    """(name, current) of the largest of {name: current}."""
    return max(currents.items(), key=lambda item: item[1])
