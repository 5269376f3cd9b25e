#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain.py                         8-bit chain words, holds and currents
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import chain_words as words                                     # noqa: E402
from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.chain4 import least                                              # noqa: E402
from characterise.deck import deck_lines, instance_nodes                           # noqa: E402
from characterise.fa import analysis_rows, read_counted, read_counted_sweep, sensed  # noqa: E402
from characterise.nfit import (SWEEP_FILE, MeasurementError, check_time,           # noqa: E402
                               corner_number, fit_slope, run_folder, thermal_voltage)
from characterise.swing import swing_ratio                                         # noqa: E402
from characterise.timing import agree, crossings, deck_figures                     # noqa: E402

# -------------------------------------------------------------- constants ---

DECK_FILE     = "run.sp"
TD_FILE       = "td_wave.txt"
WAVE_FILE     = "chain_wave.txt"
TD_NAMES      = ("time",) + tuple(words.td_vectors())
WAVE_NAMES    = ("time",) + tuple(words.wave_vectors())
ANALYSES      = (TD_FILE, WAVE_FILE, SWEEP_FILE)
DECK_FIGURES  = ("td_ns", "period_ns")
BIAS_LINES    = ("vbn", "vbn0", "vbp", "vbpl")

# The data period must lie within this share of PERIOD_RATIO*td.
PERIOD_RATIO  = 3.0
PERIOD_SLACK  = 0.05

# The deck prints td and the period to 7 digits, and the waveform gives
# each crossing to within a step.
TD_AGREEMENT  = 5e-3
PERIOD_AGREEMENT = 1e-3

# Clock edges lie where the schedule puts them, within this share of a phase.
EDGE_SLACK    = 0.02

# A register's output changes only this share of a phase after the rise of
# its own clock.
CLOCK_TO_Q    = 0.05

# The swing at the end of an evaluation is read this share of a phase
# before the edge that ends it.
END_MARGIN    = words.END_MARGIN

# Z's transition time is taken between these shares of VDD, the slew
# thresholds of the kit's Liberty files, as in the converter bench.
LOW_SHARE     = 0.2
HIGH_SHARE    = 0.8

# The copies stand for one of the eight bits each.
COPIES        = words.BITS

# The converters draw at least this share of the macro's current, so that a
# share lost in rounding is not taken for one.
LEAST_SHARE   = 1e-3


@dataclass
class Output:
    name:      str                 # "S3", "C4" or "CO"
    bit:       int                 # logic value of the true output
    word:      int
    evaluated: float               # V, in the logic sense at the end of evaluation
    held:      float               # V, least in the logic sense over the hold

    @property
    def label(self):
        return f"{self.name} of word {self.word} at {self.bit}"


@dataclass
class Word:
    index:     int
    expected:  int                 # sum, with the carry out as bit 8
    read:      int
    undecided: list

    @property
    def wrong(self):
        return self.read != self.expected or bool(self.undecided)


@dataclass
class Step:
    line:      str
    reference: float               # V, quiet value with the chain's clocks still
    deviation: float               # V, the largest after any edge, from the value at the edge
    time:      float               # s, where it lies

    @property
    def percent(self):
        return 100 * abs(self.deviation) / self.reference


# ------------------------------------------------------------------ input ---

class Wave:
    """A wrdata table with its column names."""

    def __init__(self, table, names):
        self.table = table
        self.names = tuple(names)

    @property
    def time(self):
        return self.table[:, 0]

    def column(self, name):
        if name not in self.names:
            raise MeasurementError(f"the waveform has no column {name}")
        return self.table[:, self.names.index(name)]

    def v(self, net):
        return self.column(f"v({net})")


def read_wave(path, names, rows):
    table = read_counted(path, names, rows)
    check_time(path, table, 3)
    return Wave(table, names)


# ------------------------------------------------------------------- deck ---

def check_registers(path):
    """Each Z drives the D pin of one register, clocked by its bit's own clock, reset off."""
    found = {}
    for line in deck_lines(path):
        if not line[0].lower().startswith("x"):
            continue
        nodes, cell = instance_nodes(line)
        if cell.lower() != "sg13g2_dfrbp_1":
            continue
        if len(nodes) != 7:
            raise MeasurementError(f"{line[0]}: {len(nodes)} nodes on a sg13g2_dfrbp_1, not 7")
        data = nodes[3].lower()
        if data in found:
            raise MeasurementError(f"{data.upper()} drives two registers")
        found[data] = (line[0], nodes)
    for bit in range(words.BITS):
        name = f"z{bit}"
        if name not in found:
            raise MeasurementError(f"no register takes {name.upper()} on its D pin")
        instance, nodes = found[name]
        clock = "ck" if bit % 2 == 0 else "ckb"
        if nodes[2].lower() != clock:
            raise MeasurementError(f"{instance} samples {name.upper()} on {nodes[2].upper()}, not on {clock.upper()}, "
                                   f"the clock that ends the hold of bit {bit}")
        if nodes[0].lower() != f"q{bit}":
            raise MeasurementError(f"{instance} drives {nodes[0].upper()}, not Q{bit}")
        if nodes[4].lower() != nodes[5].lower():
            raise MeasurementError(f"{instance} has its reset on {nodes[4].upper()}, not on its supply")
    return found


def check_held_slice(path):
    """The held slice is an fa_slice on the macro's own bias lines, held in evaluation."""
    held = [line for line in deck_lines(path) if line[0].lower() == "xheld"]
    if len(held) != 1:
        raise MeasurementError(f"{len(held)} instances named xheld, not one")
    nodes, cell = instance_nodes(held[0])
    if cell.lower() != "fa_slice" or len(nodes) != 17:
        raise MeasurementError(f"xheld is a {cell} with {len(nodes)} nodes, not an fa_slice")
    bias = [node.lower() for node in nodes[9:13]]
    if bias != [f"xadd.{line}" for line in ("vbp", "vbpl", "vbn", "vbn0")]:
        raise MeasurementError(f"xheld takes its bias from {', '.join(bias)}, not from the macro's own lines")
    sources = {}
    for line in deck_lines(path):
        if line[0].lower().startswith("v") and len(line) == 4 and line[2] == "0":
            sources.setdefault(line[1].lower(), []).append(line[3].lower())
    for node, level in ((nodes[13], "{vdd}"), (nodes[14], "0")):
        if sources.get(node.lower()) != [level]:
            raise MeasurementError(f"xheld's clock {node.upper()} is not held at {level} by a source of its own")


# --------------------------------------------------------------------- td ---

def held_delays(time, a, a_n, co, co_n):
    """Each A to CO delay of the held slice, as (rising, delay) pairs.

    The last A edge is left out where the run ends before CO follows it,
    because the held slice toggles on its own period, not the chain's.
    """
    inputs = crossings(time, a - a_n)
    outputs = crossings(time, co - co_n)
    found = []
    for number, (start, rising) in enumerate(inputs):
        last = number + 1 == len(inputs)
        end = float(time[-1]) if last else inputs[number + 1][0]
        inside = [(moment, sense) for moment, sense in outputs if start <= moment < end]
        if last and not inside:
            break
        if len(inside) != 1 or inside[0][1] != rising:
            raise MeasurementError(f"the held slice's CO does not follow its {'rising' if rising else 'falling'} "
                                   f"A at {start * 1e6:.4f} us with one crossing of the same sense")
        found.append((rising, inside[0][0] - start))
    return found


def held_delay(time, a, a_n, co, co_n):
    """td: the mean of the mean rising and the mean falling A to CO delay."""
    found = held_delays(time, a, a_n, co, co_n)
    means = []
    for rising in (True, False):
        delays = [delay for sense, delay in found if sense == rising]
        if not delays:
            raise MeasurementError(f"the held slice's A never {'rises' if rising else 'falls'}")
        means.append(sum(delays) / len(delays))
    return sum(means) / 2


def check_period(period, td, wanted=PERIOD_RATIO):
    """The data period against wanted*td of the same run."""
    ratio = period / td
    if not abs(ratio / wanted - 1) <= PERIOD_SLACK:
        raise MeasurementError(f"the data period is {period * 1e9:.4f} ns, {ratio:.4f} times td = {td * 1e9:.4f} ns, "
                               f"outside {wanted:g}*td +- {PERIOD_SLACK:.0%}")
    return ratio


# ------------------------------------------------------------------ clock ---

def clock_edges(table, vdd):
    """(rises, falls) of CK, checked against CKB, which must be its complement."""
    time = table.time
    edges = crossings(time, table.v("ck") - vdd / 2)
    inverse = crossings(time, table.v("ckb") - vdd / 2)
    if len(inverse) != len(edges) or any(sense == other for (_, sense), (_, other) in zip(edges, inverse)):
        raise MeasurementError("CKB does not switch opposite to CK at every edge")
    rises = [moment for moment, sense in edges if sense]
    falls = [moment for moment, sense in edges if not sense]
    if len(rises) < 3:
        raise MeasurementError(f"CK rises {len(rises)} times, fewer than 3")
    return rises, falls


def phase_length(table, vdd, judged=words.WORDS, lead=words.LEAD):
    """Half the clock period, which must not change, with CK's edges where the schedule puts them."""
    rises, falls = clock_edges(table, vdd)
    steps = np.diff(rises)
    period = float(np.mean(steps))
    if np.any(np.abs(steps - period) > 1e-3 * period):
        raise MeasurementError(f"the clock period ranges from {steps.min() * 1e9:.4f} to {steps.max() * 1e9:.4f} ns")
    half = period / 2
    for number, moment in enumerate(sorted(rises + falls)):
        expected = words.phase_start(number, half)
        if abs(moment - expected) > EDGE_SLACK * half:
            raise MeasurementError(f"clock edge {number} lies at {moment * 1e6:.4f} us, not at the start of "
                                   f"phase {number}, {expected * 1e6:.4f} us")
    last = max(words.read_time(bit, len(judged) - 1, lead) for bit in range(words.BITS)) * half
    if table.time[-1] < last:
        raise MeasurementError(f"the run ends at {table.time[-1] * 1e6:.4f} us, before the last word is read "
                               f"at {last * 1e6:.4f} us")
    return half


def window(table, number, half):
    """The samples of one phase, its edges included."""
    time = table.time
    start, end = words.phase_start(number, half), words.phase_start(number + 1, half)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasurementError(f"no sample lies in phase {number}, from {start * 1e6:.4f} us")
    return inside


# --------------------------------------------------------------- operands ---

def check_operands(table, half, judged=words.WORDS, lead=words.LEAD):
    """Every operand holds its word's value over the whole evaluation of its bit."""
    for index, word in enumerate(judged):
        a, b, ci = word
        for bit in range(words.BITS):
            inside = window(table, words.phase(bit, index, lead), half)
            pins = [(f"a{bit}", f"a_n{bit}", (a >> bit) & 1), (f"b{bit}", f"b_n{bit}", (b >> bit) & 1)]
            if bit == 0:
                pins.append(("ci", "ci_n", ci))
            for true, complement, value in pins:
                difference = table.v(true)[inside] - table.v(complement)[inside]
                if not (np.all(difference > 0) if value else np.all(difference < 0)):
                    raise MeasurementError(f"{true.upper()} is not {value} over the whole evaluation of word "
                                           f"{index} in bit {bit}")


# ------------------------------------------------------------ registers ---

def stray_changes(table, vdd, half):
    """(bit, time) of every register output change that does not follow a rise of its own bit's clock.

    A register whose clock is low cannot change its output, and a lone
    sg13g2_dfrbp_1 in ngspice does not. In the whole chain ngspice has
    flipped a held register at a converter edge of another bit, so such
    changes are listed and counted rather than taken for samples. Each word
    is read just after its own sample, before the next Z edge, so a stray
    change later in the phase does not enter the count.
    """
    time = table.time
    rises, falls = clock_edges(table, vdd)
    found = []
    for bit in range(words.BITS):
        own = rises if bit % 2 == 0 else falls
        for moment, _ in crossings(time, table.v(f"q{bit}") - vdd / 2):
            if not any(0 <= moment - edge <= CLOCK_TO_Q * half for edge in own):
                found.append((bit, moment))
    return found


def logic_level(level, vdd):
    """1 or 0 for a CMOS level within RAIL_SHARE of VDD of a rail, else None."""
    if level >= (1 - words.RAIL_SHARE) * vdd:
        return 1
    if level <= words.RAIL_SHARE * vdd:
        return 0
    return None


def register_bit(table, bit, index, vdd, half, lead=words.LEAD):
    """The value of one register output for one word, or None where it is not at a logic level."""
    level = float(np.interp(words.read_time(bit, index, lead) * half, table.time, table.v(f"q{bit}")))
    return logic_level(level, vdd)


def carry_out(table, index, half):
    """CO of a word, read at the end of the hold of bit 7."""
    moment = words.carry_time(index) * half
    difference = float(np.interp(moment, table.time, table.v("co") - table.v("co_n")))
    return int(difference > 0)


def read_words(table, vdd, half):
    """Every judged word as the registers and CO give it."""
    found = []
    for index, word in enumerate(words.WORDS):
        total, carry = words.result(word)
        read, undecided = 0, []
        for bit in range(words.BITS):
            value = register_bit(table, bit, index, vdd, half)
            if value is None:
                undecided.append(f"Q{bit}")
            else:
                read |= value << bit
        read |= carry_out(table, index, half) << words.BITS
        found.append(Word(index, total | carry << words.BITS, read, undecided))
    return found


def errors(found):
    return sum(1 for word in found if word.wrong)


# ----------------------------------------------------------------- swings ---

def carry_nets(bit):
    return ("co", "co_n") if bit == words.BITS - 1 else (f"xadd.c{bit + 1}", f"xadd.c_n{bit + 1}")


def swings(table, half):
    """The evaluated and held swing of every sum and carry output for every judged word."""
    time = table.time
    found = []
    for index, word in enumerate(words.WORDS):
        a, b, carry = word
        for bit in range(words.BITS):
            x, y = (a >> bit) & 1, (b >> bit) & 1
            total = x ^ y ^ carry
            carry = (x & y) | (carry & (x ^ y))
            number = words.phase(bit, index)
            end = words.phase_start(number + 1, half)
            hold = window(table, number + 1, half)
            outputs = ((f"S{bit}", (f"xadd.xs{bit}_s", f"xadd.xs{bit}_s_n"), total),
                       ("CO" if bit == words.BITS - 1 else f"C{bit + 1}", carry_nets(bit), carry))
            for name, (true, complement), value in outputs:
                difference = sensed(table.v(true), table.v(complement), value)
                evaluated = float(np.interp(end - END_MARGIN * half, time, difference))
                found.append(Output(name, value, index, evaluated, float(difference[hold].min())))
    return found


def wrong_evaluations(found):
    return sum(1 for one in found if one.evaluated <= 0)


# ---------------------------------------------------------------------- Z ---

def transitions(table, vdd, start):
    """(rising, seconds) of every Z edge after start, between LOW_SHARE and HIGH_SHARE of VDD."""
    time = table.time
    found = []
    for bit in range(words.BITS):
        signal = table.v(f"z{bit}")
        low = crossings(time, signal - LOW_SHARE * vdd)
        high = crossings(time, signal - HIGH_SHARE * vdd)
        for moment, rising in crossings(time, signal - vdd / 2):
            if moment < start:
                continue
            if rising:
                before = [when for when, sense in low if sense and when <= moment]
                after = [when for when, sense in high if sense and when >= moment]
            else:
                before = [when for when, sense in high if not sense and when <= moment]
                after = [when for when, sense in low if not sense and when >= moment]
            if not before or not after:
                raise MeasurementError(f"Z{bit} crosses VDD/2 at {moment * 1e6:.4f} us without a whole edge "
                                       f"from rail to rail")
            found.append((rising, after[0] - before[-1]))
    for rising in (True, False):
        if not any(sense == rising for sense, _ in found):
            raise MeasurementError(f"no Z {'rises' if rising else 'falls'} after {start * 1e6:.4f} us")
    return found


def worst_transition(found, rising):
    return max(seconds for sense, seconds in found if sense == rising)


# ----------------------------------------------------------------- supply ---

def mean_current(table, name, start, end):
    time = table.time
    values = table.column(name)
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    current = np.interp(points, time, values)
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(points)) / (end - start))


def supplies(table, half):
    """Mean currents over the whole periods from the first judged evaluation to the last."""
    start = words.phase_start(words.phase(0, 0), half)
    periods = (words.phase(words.BITS - 1, len(words.WORDS) - 1) - words.phase(0, 0)) // 2 + 1
    end = start + periods * 2 * half
    macro = mean_current(table, "imacro", start, end)
    registers = mean_current(table, "iregs", start, end)
    stscl = mean_current(table, "ibiascopy", start, end) + COPIES * mean_current(table, "icopies", start, end)
    converters = macro - stscl
    if not converters > LEAST_SHARE * macro:
        raise MeasurementError(f"the macro draws {macro * 1e9:.4g} nA, not more than the {stscl * 1e9:.4g} nA of "
                               f"its gates and bias cell, so no converter current is left")
    if not registers > 0:
        raise MeasurementError(f"the registers draw {registers * 1e9:.4g} nA, not a positive current")
    return dict(macro=macro, registers=registers, stscl=stscl, converters=converters)


# ------------------------------------------------------------------- bias ---

def quiet_levels(held):
    """Each bias line at the end of the first step, with the chain's clocks still."""
    return {line: float(held.v(f"xadd.{line}")[-1]) for line in BIAS_LINES}


def edge_times(half):
    first = words.phase(0, 0)
    last = words.phase(words.BITS - 1, len(words.WORDS) - 1) + 1
    return [words.phase_start(number, half) for number in range(first, last + 1)]


def bias_steps(table, quiet, half):
    """The largest deviation of each bias line after any clock edge, from its value at the edge."""
    time = table.time
    steps = []
    for line in BIAS_LINES:
        values = table.v(f"xadd.{line}")
        reference = quiet[line]
        if not reference > 0:
            raise MeasurementError(f"{line.upper()} is {reference:.6g} V with the clocks still, not a positive bias")
        worst = None
        for edge in edge_times(half):
            inside = (time > edge) & (time < edge + half)
            before = float(np.interp(edge, time, values))
            if not inside.any():
                raise MeasurementError(f"no sample lies in the phase after the edge at {edge * 1e6:.4f} us")
            deviation = values[inside] - before
            at = int(np.argmax(np.abs(deviation)))
            if worst is None or abs(deviation[at]) > abs(worst[0]):
                worst = (float(deviation[at]), float(time[inside][at]))
        steps.append(Step(line, reference, *worst))
    return steps


def tail_charge(table, quiet, nn, temp, half):
    """The worst error in tail charge over one phase, in percent, from VBN by the subthreshold law."""
    time = table.time
    values = table.v("xadd.vbn")
    slope = nn * thermal_voltage(temp)
    worst = 0.0
    for edge in edge_times(half)[:-1]:
        inside = (time > edge) & (time < edge + half)
        points = np.concatenate([[edge], time[inside], [edge + half]])
        current = np.exp((np.interp(points, time, values) - quiet["vbn"]) / slope)
        error = 100 * (float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(points))) / half - 1)
        if abs(error) > abs(worst):
            worst = error
    return worst


# ------------------------------------------------------------------- main ---

def measure(folder, temp, vdd, wanted=PERIOD_RATIO):
    folder = Path(folder)
    rows = analysis_rows(folder / LOG_FILE, ANALYSES)
    printed = deck_figures(folder / LOG_FILE, DECK_FIGURES)
    check_registers(folder / DECK_FILE)
    check_held_slice(folder / DECK_FILE)
    held = read_wave(folder / TD_FILE, TD_NAMES, rows[TD_FILE])
    table = read_wave(folder / WAVE_FILE, WAVE_NAMES, rows[WAVE_FILE])
    fit = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)

    first = held_delay(held.time, *(held.v(name) for name in ("ha", "ha_n", "hco", "hco_n")))
    agree("td_ns", first * 1e9, printed["td_ns"], TD_AGREEMENT)
    half = phase_length(table, vdd)
    agree("period_ns", 2 * half * 1e9, printed["period_ns"], PERIOD_AGREEMENT)
    again = held_delay(table.time, *(table.v(name) for name in ("ha", "ha_n", "hco", "hco_n")))
    ratio = check_period(2 * half, again, wanted)

    check_operands(table, half)
    strays = stray_changes(table, vdd, half)
    found = read_words(table, vdd, half)
    outputs = swings(table, half)
    edges = transitions(table, vdd, words.phase_start(words.phase(0, 0), half))
    currents = supplies(table, half)
    quiet = quiet_levels(held)
    steps = bias_steps(table, quiet, half)
    charge = tail_charge(table, quiet, fit.nn, temp, half)
    return dict(first=first, td=again, half=half, ratio=ratio, words=found, strays=strays, outputs=outputs, edges=edges,
                currents=currents, steps=steps, charge=charge, fit=fit)


def report(result, temp):
    ratio_of = lambda swing: swing_ratio(swing, result["fit"].nn, temp)
    lines = [f"td {result['first'] * 1e9:.4f} ns with the chain's clocks still, {result['td'] * 1e9:.4f} ns "
             f"while it runs; data period {2 * result['half'] * 1e9:.4f} ns"]
    for word in result["words"]:
        state = "wrong" if word.wrong else "right"
        extra = f", {', '.join(word.undecided)} not at a logic level" if word.undecided else ""
        lines.append(f"word {word.index}: expected {word.expected:03x}, read {word.read:03x}, {state}{extra}")
    for bit, moment in result["strays"]:
        lines.append(f"Q{bit} changes at {moment * 1e6:.4f} us, not after a rise of its own clock")
    for attribute in ("evaluated", "held"):
        for bit in (1, 0):
            one = least(result["outputs"], attribute, bit)
            lines.append(f"least {attribute} swing at {bit}: {getattr(one, attribute) * 1e3:.2f} mV, {one.label}")
    for step in result["steps"]:
        lines.append(f"{step.line.upper()}: {step.reference:.4f} V with the clocks still, largest step "
                     f"{step.deviation * 1e3:+.3f} mV ({step.percent:.3f}%) at {step.time * 1e6:.4f} us")
    currents = result["currents"]
    rise, fall = worst_transition(result["edges"], True), worst_transition(result["edges"], False)
    lines += [
        f"errors = {errors(result['words'])}",
        f"hold_ratio = {ratio_of(least(result['outputs'], 'held').held):.4f}",
        f"hold_ratio_high = {ratio_of(least(result['outputs'], 'held', 1).held):.4f}",
        f"hold_ratio_low = {ratio_of(least(result['outputs'], 'held', 0).held):.4f}",
        f"eval_ratio = {ratio_of(least(result['outputs'], 'evaluated').evaluated):.4f}",
        f"wrong_evaluations = {wrong_evaluations(result['outputs'])}",
        f"stray_changes = {len(result['strays'])}",
        f"td_still_ns = {result['first'] * 1e9:.4f}",
        f"td_running_ns = {result['td'] * 1e9:.4f}",
        f"period_ratio = {result['ratio']:.4f}",
        f"nn = {result['fit'].nn:.4f}",
        f"z_rise_ns = {rise * 1e9:.4g}",
        f"z_fall_ns = {fall * 1e9:.4g}",
        f"z_transition_ns = {max(rise, fall) * 1e9:.4g}",
        f"macro_nA = {currents['macro'] * 1e9:.5g}",
        f"stscl_nA = {currents['stscl'] * 1e9:.5g}",
        f"converter_nA = {currents['converters'] * 1e9:.5g}",
        f"register_nA = {currents['registers'] * 1e9:.5g}",
        f"converter_register_nA = {(currents['converters'] + currents['registers']) * 1e9:.5g}",
    ]
    for step in result["steps"]:
        lines.append(f"bias_step_pct_{step.line} = {step.percent:.4f}")
    lines.append(f"bias_step_pct = {max(step.percent for step in result['steps']):.4f}")
    lines.append(f"tail_charge_pct = {result['charge']:+.4f}")
    return lines


def main():
    try:
        folder = run_folder()
        temp = corner_number("SIGNOFF_TEMP")
        vdd = corner_number("SIGNOFF_VDD")
        result = measure(folder, temp, vdd)
        lines = report(result, temp)
    except MeasurementError as error:
        print(f"chain.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
