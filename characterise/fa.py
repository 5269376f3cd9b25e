#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fa.py                            full adder swing over 4*nn*UT
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import DATA_ROWS, LOG_FILE                                         # noqa: E402
from characterise.nfit import (run_folder, SWEEP_FILE, SWEEP_NAMES, MeasurementError, check_sweep,       # noqa: E402
                               corner_number, fit_slope, read_table)
from characterise.swing import INPUT_STEP, LEVEL_SLACK, swing_ratio                         # noqa: E402

# -------------------------------------------------------------- constants ---

STATES_FILE   = "fa_states.txt"
STATES_NAMES  = ("v-sweep", "v(a)", "v(a_n)", "v(b)", "v(b_n)", "v(ci)", "v(ci_n)",
                 "v(s)", "v(s_n)", "v(co)", "v(co_n)")
INPUTS        = ("a", "b", "ci")
OUTPUTS       = ("s", "co")

# The deck runs the state sweep first and the slope sweep second, and the
# log reports the row count of each in that order.
ANALYSES      = (STATES_FILE, SWEEP_FILE)


@dataclass
class State:
    bits:   tuple                  # A, B, CI
    levels: dict                   # V, by lower-case signal name

    @property
    def name(self):
        return "A B CI = " + " ".join(str(bit) for bit in self.bits)

    def expected(self, output):
        return logic(output, self.bits)

    def swing(self, output):
        """The output pair's difference in the sense that the logic sets; a wrong sense is negative."""
        return sensed(self.levels[output], self.levels[output + "_n"], self.expected(output))


# ------------------------------------------------------------------ logic ---

def logic(output, bits):
    a, b, ci = bits
    if output == "s":
        return a ^ b ^ ci
    if output == "co":
        return int(a + b + ci >= 2)
    raise MeasurementError(f"no output {output} in the full adder")


def sensed(true, complement, bit):
    return true - complement if bit else complement - true


def input_bit(levels, name, vdd, where):
    """The logic value of one differential input at the STSCL levels."""
    true, complement = levels[name], levels[name + "_n"]
    high, low = max(true, complement), min(true, complement)
    if abs(high - vdd) > LEVEL_SLACK or abs(low - (vdd - INPUT_STEP)) > LEVEL_SLACK:
        raise MeasurementError(f"{where}: {name.upper()} and {name.upper()}_N are {true:.4f} and {complement:.4f} V, "
                               f"not the STSCL levels {vdd:g} and {vdd - INPUT_STEP:g} V")
    return int(true > complement)


# ------------------------------------------------------------------ input ---

def logged_counts(path):
    """The row count of each analysis that ngspice reports in the run's log, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return [int(count) for count in DATA_ROWS.findall(path.read_text(errors="replace"))]


def analysis_rows(path, analyses):
    """{file: rows} for a deck that runs one analysis for each file, in the given order."""
    for name in analyses:
        if not (Path(path).parent / name).is_file():
            raise MeasurementError(f"{Path(path).parent / name}: no such file")
    counts = logged_counts(path)
    if len(counts) != len(analyses):
        raise MeasurementError(f"{path}: {len(counts)} lines give the number of data rows, "
                               f"not {len(analyses)} (one for each of {', '.join(analyses)})")
    return dict(zip(analyses, counts))


def read_counted(path, names, rows):
    """A wrdata table that must hold as many rows as the log reports for its analysis."""
    table = read_table(path, names)
    if len(table) != rows:
        raise MeasurementError(f"{path}: {len(table)} rows, but the log reports {rows}")
    return table


def read_counted_sweep(path, vdd, rows):
    table = read_counted(path, SWEEP_NAMES, rows)
    gate, current = table[:, 0], table[:, 1]
    check_sweep(gate, current, vdd)
    return gate, current


def read_states(path, vdd, rows):
    """The eight input states, each once and at the STSCL input levels."""
    states = {}
    for number, row in enumerate(read_counted(path, STATES_NAMES, rows), 1):
        levels = {name[2:-1]: value for name, value in zip(STATES_NAMES[1:], row[1:])}
        where = f"{path}: state row {number}"
        bits = tuple(input_bit(levels, name, vdd, where) for name in INPUTS)
        state = State(bits, levels)
        if bits in states:
            raise MeasurementError(f"{path}: the state {state.name} appears twice")
        states[bits] = state

    expected = [(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)]
    if missing := [bits for bits in expected if bits not in states]:
        raise MeasurementError(f"{path}: the state {State(missing[0], {}).name} is missing")
    return [states[bits] for bits in expected]


# ---------------------------------------------------------------- figures ---

def least_swing(states):
    """(swing, state, output) of the least swing over every state and both outputs."""
    return min(((state.swing(output), state, output) for state in states for output in OUTPUTS),
               key=lambda found: found[0])


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp  = corner_number("SIGNOFF_TEMP")
        vdd   = corner_number("SIGNOFF_VDD")
        rows  = analysis_rows(folder / LOG_FILE, ANALYSES)
        states = read_states(folder / STATES_FILE, vdd, rows[STATES_FILE])
        fit = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
    except MeasurementError as error:
        print(f"fa.py: {error}", file=sys.stderr)
        return 1

    for state in states:
        print(f"state {state.name}: S {state.swing('s') * 1e3:.2f} mV, CO {state.swing('co') * 1e3:.2f} mV")
    swing, state, output = least_swing(states)
    print(f"least swing: {output.upper()} at {state.name}")
    print(f"swing_ratio = {swing_ratio(swing, fit.nn, temp):.4f}")
    print(f"swing_mV = {swing * 1e3:.2f}")
    print(f"nn = {fit.nn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
