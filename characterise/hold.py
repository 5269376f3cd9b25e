#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold.py                          full adder held swing, unloaded and loaded, and held supply current
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE, current_setting                            # noqa: E402
from characterise.deck import deck_lines, instance_nodes                           # noqa: E402
from characterise.delay import DECK_FILE                                           # noqa: E402
from characterise.fa import (INPUTS, OUTPUTS, analysis_rows, input_bit, logic,     # noqa: E402
                             read_counted, read_counted_sweep, sensed)
from characterise.nfit import check_time, run_folder, SWEEP_FILE, MeasurementError, corner_number, fit_slope  # noqa: E402
from characterise.supply import HELD_SHARE, check_supply, greatest, held_current, positive  # noqa: E402
from characterise.swing import INPUT_STEP, LEVEL_SLACK, swing_ratio                # noqa: E402
from characterise.timing import crossings                                          # noqa: E402

# -------------------------------------------------------------- constants ---

# Each adder is meant to evaluate its state in ADDERS and to hold it against
# the opposite one. The nets at its pins are read from its instance line in
# the run's deck, and the bits from the levels of those nets. hi and lo hold
# with nothing on their outputs. The others are loaded as the chain loads
# them: S drives A and CO drives CI of one load adder, whose clock runs on the
# phase in LOADS, opposite (it starts to evaluate at the hold edge) or same
# (it stops with the adder under test). Only hi and lo have supplies of their
# own.
ADDERS        = {"hi": (1, 1, 1), "lo": (0, 0, 0), "hio": (1, 1, 1), "loo": (0, 0, 0),
                 "his": (1, 1, 1), "los": (0, 0, 0)}
LOADS         = {"hi": None, "lo": None, "hio": "opposite", "loo": "opposite", "his": "same", "los": "same"}
SUPPLIED      = ("hi", "lo")
CELL          = "stscl_fa"

WAVE_FILE     = "hold_wave.txt"
WAVE_NAMES    = (("time", "v(ck)", "v(ckb)")
                 + tuple(f"v({output}{adder}{suffix})" for adder in ADDERS
                         for output in ("s", "co") for suffix in ("", "_n"))
                 + ("v(up)", "v(dn)", "v(vbn)", "v(vbp)", "v(vbpl)")
                 + tuple(f"i{adder}" for adder in SUPPLIED))
ANALYSES      = (WAVE_FILE, SWEEP_FILE)
BIAS_LINES    = ("vbn", "vbp", "vbpl")
PINS          = ("a", "a_n", "b", "b_n", "ci", "ci_n", "s", "s_n", "co", "co_n",
                 "vbp", "vbpl", "vbn", "vbn0", "ck", "ckb", "vdd", "vss")

HOLD_TIME     = 100e-6             # s
TIME_SLACK    = 1e-6               # of the hold time
CLOCK_HIGH    = 1e-3               # V, below vdd, while CK is still high

# The inputs must read the opposite state from this share of the hold on,
# so the held state meets the leakage of the flipped trees for most of it.
FLIP_SHARE    = 0.1

# The deck evaluates for EVALUATION and the bias window spans the edge by
# WINDOW_BEFORE and WINDOW_AFTER, all at ISS = SCALE_CURRENT and scaled with
# SCALE_CURRENT/ISS like the bias loops that settle the lines.
SCALE_CURRENT = 10e-9              # A
EVALUATION    = 1e-6               # s
WINDOW_BEFORE = 1e-6               # s
WINDOW_AFTER  = 10e-6              # s
EDGE_SLACK    = 0.01               # of the evaluation time


@dataclass
class Held:
    adder:     str
    bits:      tuple
    output:    str
    evaluated: float               # V, in the logic sense as the hold starts
    held:      float               # V, the same after the hold time
    least:     float = None        # V, the least over the hold
    jump:      float = None        # V, the largest common-mode move from the hold edge, with its sign

    @property
    def load(self):
        return LOADS[self.adder]

    @property
    def name(self):
        loaded = f", loaded on the {self.load} phase" if self.load else ", unloaded"
        return f"{self.output.upper()} of A B CI = {' '.join(map(str, self.bits))}{loaded}"

    @property
    def label(self):
        """A short name for a picture's legend."""
        loaded = f", {self.load} load" if self.load else ""
        return f"{self.output.upper()}, {''.join(map(str, self.bits))}{loaded}"


@dataclass
class Step:
    line:      str
    before:    float               # V, at the last sample before the edge
    deviation: float               # V, the largest from before, with its sign
    time:      float               # s, where it lies

    @property
    def percent(self):
        return 100 * abs(self.deviation) / self.before


# ------------------------------------------------------------------ input ---

def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    check_time(path, table, 3)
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

def held_outputs(table, vdd, jump_window=None):
    """Both outputs of every adder, each in the sense of the state that it evaluated before the hold.

    Each output also gets its least swing over the hold and, when a jump
    window (s) is given, the largest move of its common mode from its value
    at the hold edge within that window after it.
    """
    start, end = hold_window(table, vdd)
    time = table[:, 0]
    column = {name[2:-1]: index for index, name in enumerate(WAVE_NAMES)}
    inside = (time > start) & (time < end)
    found = []
    for adder, bits in ADDERS.items():
        for output in OUTPUTS:
            bit = logic(output, bits)
            true, complement = table[:, column[output + adder]], table[:, column[output + adder + "_n"]]
            difference = sensed(true, complement, bit)
            evaluated, held = np.interp([start, end], time, difference)
            least = min(float(evaluated), float(held), float(difference[inside].min(initial=np.inf)))
            one = Held(adder, bits, output, float(evaluated), float(held), least)
            if jump_window is not None:
                one.jump = common_mode_jump(time, (true + complement) / 2, start, min(start + jump_window, end))
            found.append(one)
    return start, end, found


def common_mode_jump(time, common, start, end):
    """The largest move of the common mode from its value at start, within start to end, with its sign."""
    window = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    move = np.interp(window, time, common) - np.interp(start, time, common)
    return float(move[int(np.argmax(np.abs(move)))])


def least_held(found):
    return min(found, key=lambda one: one.held)


def least_during(found):
    return min(found, key=lambda one: one.least)


def largest_jump(found):
    return max(found, key=lambda one: abs(one.jump))


def of_kind(found, loaded):
    """The outputs of the loaded adders, or of the unloaded ones."""
    chosen = [one for one in found if (one.load is not None) == loaded]
    if not chosen:
        raise MeasurementError(f"no {'loaded' if loaded else 'unloaded'} adder was read")
    return chosen


# ----------------------------------------------------------------- inputs ---

def deck_pins(path):
    """{adder: {pin: net}} from the instance lines of the adders in the run's deck."""
    lines = deck_lines(path)
    found = {}
    for adder in ADDERS:
        placed = [words for words in lines if words[0].lower() == f"x{adder}"]
        if len(placed) != 1:
            raise MeasurementError(f"{path}: {len(placed)} instance lines of x{adder}, not one")
        words = [word.lower() for word in placed[0]]
        if words[-1] != CELL or len(words) != len(PINS) + 2:
            raise MeasurementError(f"{path}: x{adder} is not an instance of {CELL} with {len(PINS)} pins")
        found[adder] = dict(zip(PINS, words[1:-1]))
    return found


def check_pins(pins):
    """The wave holds the nets at the adders' inputs, and its outputs and bias lines are those of the adders."""
    for adder, nets in pins.items():
        for name in INPUTS:
            for pin in (name, name + "_n"):
                if f"v({nets[pin]})" not in WAVE_NAMES:
                    raise MeasurementError(f"{pin.upper()} of x{adder} is on {nets[pin]}, which the wave does not hold")
        for output in OUTPUTS:
            for pin, column in ((output, output + adder), (output + "_n", output + adder + "_n")):
                if nets[pin] != column:
                    raise MeasurementError(f"{pin.upper()} of x{adder} is on {nets[pin]}, not on {column}")
        for line in BIAS_LINES:
            if nets[line] != line:
                raise MeasurementError(f"{line.upper()} of x{adder} is on {nets[line]}, not on the line {line}")


def check_loads(path, pins):
    """Each loaded adder drives A with S and CI with CO of one load adder on its phase; the others drive nothing.

    The load is found among the deck's other stscl_fa instances, and no
    instance but that load may take an input from the adder's outputs.
    """
    others = {}
    for words in deck_lines(path):
        nodes, cell = instance_nodes(words)
        name = words[0].lower()
        if name.startswith("x") and cell.lower() == CELL and name[1:] not in ADDERS:
            if len(nodes) != len(PINS):
                raise MeasurementError(f"{path}: {name} is not an instance of {CELL} with {len(PINS)} pins")
            others[name] = dict(zip(PINS, (node.lower() for node in nodes)))
    inputs = [pin for name in INPUTS for pin in (name, name + "_n")]
    for adder, load in LOADS.items():
        nets = pins[adder]
        outputs = {nets[pin] for output in OUTPUTS for pin in (output, output + "_n")}
        driven = sorted(name for name, taken in others.items() if outputs & {taken[pin] for pin in inputs})
        if load is None:
            if driven:
                raise MeasurementError(f"x{adder} is to hold unloaded, but its outputs drive {', '.join(driven)}")
            continue
        if len(driven) != 1:
            found = ", ".join(driven) or "none"
            raise MeasurementError(f"x{adder} is to drive one load adder, but its outputs drive {found}")
        name = driven[0]
        taken = others[name]
        wanted = {"a": nets["s"], "a_n": nets["s_n"], "ci": nets["co"], "ci_n": nets["co_n"]}
        for pin, net in wanted.items():
            if taken[pin] != net:
                raise MeasurementError(f"{pin.upper()} of the load {name} is on {taken[pin]}, not on {net}")
        if taken["b"] in outputs or taken["b_n"] in outputs:
            raise MeasurementError(f"B of the load {name} is driven by x{adder}, which is to drive A and CI only")
        clocks = (nets["ck"], nets["ckb"]) if load == "same" else (nets["ckb"], nets["ck"])
        if (taken["ck"], taken["ckb"]) != clocks:
            raise MeasurementError(f"the load {name} has CK and CKB on {taken['ck']} and {taken['ckb']}, "
                                   f"not on the {load} phase of x{adder}, {clocks[0]} and {clocks[1]}")


def input_levels(table, nets):
    """{pin: column} of the levels at the A, B, CI pins of one adder and at their complements."""
    pins = [pin for name in INPUTS for pin in (name, name + "_n")]
    return {pin: table[:, WAVE_NAMES.index(f"v({nets[pin]})")] for pin in pins}


def state_name(bits):
    return " ".join(str(bit) for bit in bits)


def check_inputs(table, start, end, vdd, pins):
    """Each adder evaluated its own state and held it against the opposite one.

    Returns the time from which every input reads the opposite state to the end of the hold.
    """
    time = table[:, 0]
    inside = (time > start) & (time <= end)
    if not inside.any():
        raise MeasurementError("no time point lies inside the hold")
    opposite = np.ones(np.count_nonzero(inside), dtype=bool)
    for adder, bits in ADDERS.items():
        levels = input_levels(table, pins[adder])
        at_start = {name: float(np.interp(start, time, column)) for name, column in levels.items()}
        found = tuple(input_bit(at_start, name, vdd, f"adder {adder} as the hold starts") for name in INPUTS)
        if found != bits:
            raise MeasurementError(f"adder {adder} evaluated A B CI = {state_name(found)}, not {state_name(bits)}")

        for name, bit in zip(INPUTS, bits):
            true, complement = levels[name][inside], levels[name + "_n"][inside]
            high, low = (complement, true) if bit else (true, complement)
            opposite &= (np.abs(high - vdd) <= LEVEL_SLACK) & (np.abs(low - (vdd - INPUT_STEP)) <= LEVEL_SLACK)

    if not opposite[-1]:
        raise MeasurementError(f"the inputs do not read the opposite state at the end of the hold, "
                               f"{time[inside][-1] * 1e6:.6g} us")
    late = np.flatnonzero(~opposite)
    flipped = float(time[inside][late[-1] + 1]) if len(late) else start
    if flipped > start + FLIP_SHARE * HOLD_TIME:
        raise MeasurementError(f"the inputs reach the opposite state at {flipped * 1e6:.6g} us, "
                               f"{(flipped - start) * 1e6:.6g} us into the hold, later than "
                               f"{FLIP_SHARE * HOLD_TIME * 1e6:g} us")
    return flipped


# ------------------------------------------------------------------- bias ---

def evaluation_scale(start, iss):
    """SCALE_CURRENT/ISS, once the edge lies where the deck puts it at this ISS."""
    scale = SCALE_CURRENT / iss
    if abs(start - EVALUATION * scale) > EDGE_SLACK * EVALUATION * scale:
        raise MeasurementError(f"the hold starts at {start * 1e6:.6g} us, but the deck evaluates for "
                               f"{EVALUATION * scale * 1e6:.6g} us at ISS = {iss:.6g} A")
    return scale


def bias_steps(table, start, end, scale):
    """The largest deviation of each bias line, from its value before the edge, in the window across it."""
    time = table[:, 0]
    low, high = max(start - WINDOW_BEFORE * scale, 0.0), start + WINDOW_AFTER * scale
    if high > end:
        raise MeasurementError(f"the bias window ends at {high * 1e6:.6g} us, after the hold at {end * 1e6:.6g} us")
    inside = (time >= low) & (time <= high)
    steps = []
    for line in BIAS_LINES:
        values = table[:, WAVE_NAMES.index(f"v({line})")]
        before = float(np.interp(start, time, values))
        if not before > 0:
            raise MeasurementError(f"{line.upper()} is {before:.6g} V before the edge, not a positive bias")
        window = np.concatenate([[low], time[inside], [high]])
        deviation = np.interp(window, time, values) - before
        worst = int(np.argmax(np.abs(deviation)))
        steps.append(Step(line, before, float(deviation[worst]), float(window[worst])))
    return steps


def worst_step(steps):
    return max(steps, key=lambda step: step.percent)


# ----------------------------------------------------------------- supply ---

def check_supplies(path):
    """Each unloaded adder has its own supply, and the wave holds its current."""
    for adder in SUPPLIED:
        check_supply(path, f"vdd{adder}", f"vvdd{adder}", f"x{adder}", CELL, f"i{adder}")


def held_supplies(table, end):
    """{adder: supply current} averaged over the last part of the hold."""
    time = table[:, 0]
    return {adder: positive(f"x{adder}", held_current(f"x{adder}", time, table[:, WAVE_NAMES.index(f"i{adder}")],
                                                      end, HOLD_TIME))
            for adder in SUPPLIED}


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp  = corner_number("SIGNOFF_TEMP")
        vdd   = corner_number("SIGNOFF_VDD")
        iss   = current_setting()
        rows  = analysis_rows(folder / LOG_FILE, ANALYSES)
        table = read_wave(folder / WAVE_FILE, rows[WAVE_FILE])
        pins  = deck_pins(folder / DECK_FILE)
        check_pins(pins)
        check_loads(folder / DECK_FILE, pins)
        check_supplies(folder / DECK_FILE)
        scale = evaluation_scale(hold_window(table, vdd)[0], iss)
        start, end, found = held_outputs(table, vdd, WINDOW_AFTER * scale)
        flipped = check_inputs(table, start, end, vdd, pins)
        steps = bias_steps(table, start, end, scale)
        supplies = held_supplies(table, end)
        fit   = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
        unloaded, loaded = of_kind(found, False), of_kind(found, True)
    except MeasurementError as error:
        print(f"hold.py: {error}", file=sys.stderr)
        return 1

    print(f"hold from {start * 1e6:.4f} us to {end * 1e6:.4f} us")
    print(f"inputs at the opposite state from {flipped * 1e6:.4f} us")
    for one in found:
        print(f"{one.name}: {one.evaluated * 1e3:.2f} mV as the hold starts, {one.held * 1e3:.2f} mV at its end, "
              f"least {one.least * 1e3:.2f} mV, common mode {one.jump * 1e3:+.2f} mV from the edge")
    for step in steps:
        print(f"{step.line.upper()}: {step.before:.4f} V before the edge, largest deviation "
              f"{step.deviation * 1e3:+.3f} mV ({step.percent:.4f}%) at {step.time * 1e6:.4f} us")
    for adder, current in supplies.items():
        print(f"x{adder} held supply current {current * 1e12:.2f} pA over the last "
              f"{HELD_SHARE * HOLD_TIME * 1e6:g} us of the hold")
    least = least_held(found)
    dip = least_during(found)
    jump = largest_jump(found)
    worst = worst_step(steps)
    largest, supply = greatest(supplies)
    print(f"least held swing: {least.name}")
    print(f"least swing during the hold: {dip.name}")
    print(f"largest common-mode jump: {jump.name}")
    print(f"largest bias step: {worst.line.upper()}")
    print(f"largest held supply current: x{largest}")
    print(f"swing_ratio = {swing_ratio(least.held, fit.nn, temp):.4f}")
    print(f"swing_mV = {least.held * 1e3:.2f}")
    print(f"unloaded_ratio = {swing_ratio(least_held(unloaded).held, fit.nn, temp):.4f}")
    print(f"loaded_ratio = {swing_ratio(least_held(loaded).held, fit.nn, temp):.4f}")
    print(f"dip_ratio = {swing_ratio(dip.least, fit.nn, temp):.4f}")
    print(f"cm_jump_mV = {jump.jump * 1e3:+.2f}")
    print(f"nn = {fit.nn:.4f}")
    print(f"bias_step_pct = {worst.percent:.4f}")
    print(f"supply_nA = {supply * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
