#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain4.py                        four-adder chain swings over 4*nn*UT
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.fa import analysis_rows, read_counted, read_counted_sweep        # noqa: E402
from characterise.nfit import (SWEEP_FILE, MeasurementError, check_time,           # noqa: E402
                               corner_number, fit_slope, run_folder)
from characterise.swing import swing_ratio                                         # noqa: E402
from characterise.timing import agree, crossings, deck_figures                     # noqa: E402

# -------------------------------------------------------------- constants ---

TD_FILE       = "td_wave.txt"
TD_NAMES      = ("time", "v(tci)", "v(tcin)", "v(tco)", "v(tcon)")
WAVE_FILE     = "chain_wave.txt"
CHAINS        = {"equalised": "e", "plain": "p"}
STAGES        = 4
WAVE_NAMES    = (("time", "v(ck)", "v(ckb)", "v(ci0)", "v(ci0_n)")
                 + tuple(f"v(ec{k}{n})" for k in range(1, STAGES + 1) for n in ("", "_n"))
                 + tuple(f"v(es{k}{n})" for k in range(STAGES) for n in ("", "_n"))
                 + ("v(xe1.eqn)",)
                 + tuple(f"v(pc{k}{n})" for k in range(1, STAGES + 1) for n in ("", "_n"))
                 + tuple(f"v(ps{k}{n})" for k in range(STAGES) for n in ("", "_n")))
ANALYSES      = (TD_FILE, WAVE_FILE, SWEEP_FILE)
DECK_FIGURES  = ("td_ns", "period_ns")

# The data period must lie within this share of 3*td.
PERIOD_RATIO  = 3.0
PERIOD_SLACK  = 0.05

# The deck prints td to 7 digits and the waveform gives it to a step.
TD_AGREEMENT  = 5e-3

# The chains start from their operating point with CI0 low, so the phases
# before CI0 first toggles evaluate without a change and are left out.
FIRST_WINDOW  = 1

# The swing at the end of an evaluation is read this share of a phase before
# the clock edge that ends it, clear of the edge itself.
END_MARGIN    = 0.01

# The stage whose equaliser pulse is written, and its carry output.
PULSE_STAGE   = 1


@dataclass
class Window:
    stage:     int
    start:     float               # s, clock edge that starts the evaluation
    end:       float               # s, clock edge that starts the hold
    hold_end:  float               # s, clock edge that ends the hold
    bit:       int                 # the carry that the stage must evaluate


@dataclass
class Swing:
    chain:     str
    output:    str                 # "co" or "s"
    stage:     int
    bit:       int                 # logic value of the true output
    start:     float               # s, start of its evaluation
    evaluated: float               # V, in the logic sense at the end of evaluation
    held:      float               # V, least in the logic sense over the hold

    @property
    def name(self):
        return f"{self.output.upper()} of stage {self.stage} at {self.bit}, evaluated from {self.start * 1e6:.4f} us"


# ------------------------------------------------------------------ input ---

def read_wave(path, names, rows):
    table = read_counted(path, names, rows)
    check_time(path, table, 3)
    return table


def column(table, name):
    return table[:, WAVE_NAMES.index(f"v({name})")]


# -------------------------------------------------------------------- td ---

def held_delay(table):
    """td of the held adder: mean of the first rising and falling CI to CO delays."""
    time = table[:, 0]
    inputs = crossings(time, table[:, 1] - table[:, 2])
    outputs = crossings(time, table[:, 3] - table[:, 4])
    delays = []
    for rising in (True, False):
        start = next((moment for moment, sense in inputs if sense == rising), None)
        if start is None:
            raise MeasurementError(f"the held adder's CI never {'rises' if rising else 'falls'}")
        end = next((moment for moment, sense in outputs if sense == rising and moment > start), None)
        if end is None:
            raise MeasurementError(f"the held adder's CO does not follow the {'rising' if rising else 'falling'} CI")
        delays.append(end - start)
    return sum(delays) / 2


# ------------------------------------------------------------------ clock ---

def clock_edges(table, vdd):
    """(rises, falls) of CK, checked against CKB, which must be its complement."""
    time = table[:, 0]
    clock, inverse = table[:, 1], table[:, 2]
    edges = crossings(time, clock - vdd / 2)
    rises = [moment for moment, sense in edges if sense]
    falls = [moment for moment, sense in edges if not sense]
    inverse_edges = crossings(time, inverse - vdd / 2)
    if len(inverse_edges) != len(edges) or any(sense == other for (_, sense), (_, other) in zip(edges, inverse_edges)):
        raise MeasurementError("CKB does not switch opposite to CK at every edge")
    if len(rises) < 3:
        raise MeasurementError(f"CK rises {len(rises)} times, fewer than 3")
    return rises, falls


def data_period(rises):
    """The clock period, which must not change over the run."""
    steps = np.diff(rises)
    period = float(np.mean(steps))
    if np.any(np.abs(steps - period) > 1e-3 * period):
        raise MeasurementError(f"the clock period ranges from {steps.min() * 1e9:.4f} to {steps.max() * 1e9:.4f} ns")
    return period


def check_period(period, td):
    """The data period against PERIOD_RATIO*td."""
    ratio = period / td
    if abs(ratio / PERIOD_RATIO - 1) > PERIOD_SLACK:
        raise MeasurementError(f"the data period is {period * 1e9:.4f} ns, {ratio:.4f} times td = {td * 1e9:.4f} ns, "
                               f"outside {PERIOD_RATIO:g}*td +- {PERIOD_SLACK:.0%}")
    return ratio


# ---------------------------------------------------------------- windows ---

def carry_bit(table, start, end, vdd):
    """The value of CI0 over one evaluation of stage 0, which must not change inside it."""
    time = table[:, 0]
    inside = (time >= start) & (time <= end)
    difference = column(table, "ci0")[inside] - column(table, "ci0_n")[inside]
    if not len(difference):
        raise MeasurementError(f"no sample lies in the evaluation from {start * 1e6:.4f} us")
    if np.all(difference > 0):
        return 1
    if np.all(difference < 0):
        return 0
    raise MeasurementError(f"CI0 changes inside the evaluation of stage 0 from {start * 1e6:.4f} us")


def windows(table, vdd):
    """Each evaluation with its hold, of every stage, with the carry it must give.

    Stages 0 and 2 evaluate while CK is high, stages 1 and 3 while it is low,
    each half a period after the stage before it and on the carry that stage 0
    took from CI0 then.
    """
    rises, falls = clock_edges(table, vdd)
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    found = []
    stage_zero = [(index, moment) for index, (moment, rising) in enumerate(edges) if rising]
    for count, (index, start) in enumerate(stage_zero):
        if count < FIRST_WINDOW or index + 1 >= len(edges):
            continue
        bit = carry_bit(table, start, edges[index + 1][0], vdd)
        for stage in range(STAGES):
            first = index + stage
            if first + 2 >= len(edges):
                break
            found.append(Window(stage, edges[first][0], edges[first + 1][0], edges[first + 2][0], bit))
    if not found:
        raise MeasurementError("no evaluation after CI0's first change is followed by a whole hold")
    return found


# ---------------------------------------------------------------- swings ---

def sensed(true, complement, bit):
    return true - complement if bit else complement - true


def swings(table, found, prefix, chain):
    """The evaluated and held swing of every carry and sum output in each window."""
    time = table[:, 0]
    result = []
    for window in found:
        phase = window.end - window.start
        for output, net, bit in (("co", f"{prefix}c{window.stage + 1}", window.bit),
                                 ("s", f"{prefix}s{window.stage}", 1 - window.bit)):
            difference = sensed(column(table, net), column(table, net + "_n"), bit)
            evaluated = float(np.interp(window.end - END_MARGIN * phase, time, difference))
            inside = (time >= window.end) & (time <= window.hold_end)
            if not inside.any():
                raise MeasurementError(f"no sample lies in the hold of stage {window.stage} "
                                       f"from {window.end * 1e6:.4f} us")
            held = float(difference[inside].min())
            result.append(Swing(chain, output, window.stage, bit, window.start, evaluated, held))
    return result


def least(found, attribute, bit=None):
    chosen = [one for one in found if bit is None or one.bit == bit]
    if not chosen:
        raise MeasurementError(f"no output evaluated to {bit}")
    return min(chosen, key=lambda one: getattr(one, attribute))


def errors(found):
    """Evaluations whose output ends in the wrong sense, counted by window and output."""
    return sum(1 for one in found if one.evaluated <= 0)


# -------------------------------------------------------------- equaliser ---

def pulses(table, vdd):
    """(start, end) of every low pulse of the written equaliser net."""
    time = table[:, 0]
    edges = crossings(time, column(table, "xe1.eqn") - vdd / 2)
    found = []
    for (moment, rising), (after, again) in zip(edges, edges[1:]):
        if not rising and again:
            found.append((moment, after))
    if not found:
        raise MeasurementError("the equaliser net of stage 1 never pulses low")
    return found


def check_pulses(found, window_list):
    """Each pulse within the checked windows lies inside an evaluation of its stage, never in a hold."""
    own = [window for window in window_list if window.stage == PULSE_STAGE]
    if not own:
        raise MeasurementError(f"stage {PULSE_STAGE} has no evaluation to check its pulses against")
    for start, end in found:
        if start < own[0].start or start > own[-1].hold_end:
            continue
        if not any(window.start <= start and end <= window.end for window in own):
            raise MeasurementError(f"the equaliser of stage {PULSE_STAGE} is low from {start * 1e6:.4f} us to "
                                   f"{end * 1e6:.4f} us, outside its evaluation")


def joined(table, found):
    """The largest difference of stage 1's carry outputs as its pulses end, in volts."""
    time = table[:, 0]
    difference = column(table, "ec2") - column(table, "ec2_n")
    return max(abs(float(np.interp(end, time, difference))) for _, end in found)


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp   = corner_number("SIGNOFF_TEMP")
        vdd    = corner_number("SIGNOFF_VDD")
        rows   = analysis_rows(folder / LOG_FILE, ANALYSES)
        printed = deck_figures(folder / LOG_FILE, DECK_FIGURES)
        held   = read_wave(folder / TD_FILE, TD_NAMES, rows[TD_FILE])
        table  = read_wave(folder / WAVE_FILE, WAVE_NAMES, rows[WAVE_FILE])
        fit    = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)

        td = held_delay(held)
        agree("td_ns", td * 1e9, printed["td_ns"], TD_AGREEMENT)
        rises, _ = clock_edges(table, vdd)
        period = data_period(rises)
        ratio = check_period(period, td)
        found = windows(table, vdd)
        results = {chain: swings(table, found, prefix, chain) for chain, prefix in CHAINS.items()}
        equaliser = pulses(table, vdd)
        check_pulses(equaliser, found)
        join = joined(table, equaliser)
        width = max(end - start for start, end in equaliser)
    except MeasurementError as error:
        print(f"chain4.py: {error}", file=sys.stderr)
        return 1

    ratio_of = lambda swing: swing_ratio(swing, fit.nn, temp)
    print(f"td {td * 1e9:.4f} ns, data period {period * 1e9:.4f} ns")
    print(f"{len(found)} evaluations in each chain")
    for chain, found_swings in results.items():
        for attribute in ("evaluated", "held"):
            for bit in (1, 0):
                one = least(found_swings, attribute, bit)
                print(f"{chain} chain, least {attribute} swing at {bit}: {getattr(one, attribute) * 1e3:.2f} mV, "
                      f"{one.name}")
    print(f"td_ns = {td * 1e9:.4f}")
    print(f"period_ratio = {ratio:.4f}")
    print(f"nn = {fit.nn:.4f}")
    print(f"teq_ns = {width * 1e9:.4f}")
    print(f"join_mV = {join * 1e3:.3f}")
    for chain, found_swings in results.items():
        tag = "" if chain == "equalised" else "plain_"
        print(f"{tag}errors = {errors(found_swings)}")
        for attribute, figure in (("evaluated", "eval_ratio"), ("held", "hold_ratio")):
            print(f"{tag}{figure} = {ratio_of(getattr(least(found_swings, attribute), attribute)):.4f}")
            for bit, sense in ((1, "high"), (0, "low")):
                swing = getattr(least(found_swings, attribute, bit), attribute)
                print(f"{tag}{figure}_{sense} = {ratio_of(swing):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
