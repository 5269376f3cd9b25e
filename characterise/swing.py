#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swing.py                         buffer output swing over 4*nn*UT
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import (run_folder, SWEEP_FILE, MeasurementError, corner_number, fit_slope,  # noqa: E402
                               read_sweep, read_table, thermal_voltage)

# -------------------------------------------------------------- constants ---

STATES_FILE     = "buf_states.txt"
STATES_NAMES    = ("v-sweep", "v(a)", "v(a_n)", "v(y)", "v(y_n)", "v(vbp)")
INPUT_STEP      = 0.3              # V, low level below vdd
LEVEL_SLACK     = 1e-3             # V
SELECT_SLACK    = 1e-6


@dataclass
class State:
    select: int
    a:      float
    a_n:    float
    y:      float
    y_n:    float
    vbp:    float

    @property
    def name(self):
        return "A high" if self.a > self.a_n else "A low"

    @property
    def swing(self):
        """Y - Y_N in the sense that the input sets; an inverting gate gives a negative swing."""
        return self.y - self.y_n if self.a > self.a_n else self.y_n - self.y


# ------------------------------------------------------------------ input ---

def read_states(path, vdd):
    """Both input states of the buffer, each at the STSCL input levels."""
    states = {}
    for row in read_table(path, STATES_NAMES):
        select = round(row[0])
        if abs(row[0] - select) > SELECT_SLACK or select not in (0, 1):
            raise MeasurementError(f"{path}: sel is {row[0]:.6g}, not 0 or 1")
        if select in states:
            raise MeasurementError(f"{path}: the state at sel {select} appears twice")

        state = State(select, *row[1:])
        high, low = max(state.a, state.a_n), min(state.a, state.a_n)
        if abs(high - vdd) > LEVEL_SLACK or abs(low - (vdd - INPUT_STEP)) > LEVEL_SLACK:
            raise MeasurementError(f"{path}: the inputs at sel {select} are {state.a:.4f} and {state.a_n:.4f} V, "
                                   f"not the STSCL levels {vdd:g} and {vdd - INPUT_STEP:g} V")
        if (state.a > state.a_n) != bool(select):
            raise MeasurementError(f"{path}: A is {'high' if state.a > state.a_n else 'low'} at sel {select}")
        states[select] = state

    if missing := sorted({0, 1} - states.keys()):
        raise MeasurementError(f"{path}: the state at sel {missing[0]} is missing")
    return [states[0], states[1]]


# ---------------------------------------------------------------- figures ---

def least_swing(states):
    return min(states, key=lambda state: state.swing)


def swing_ratio(swing, nn, temp):
    return swing / (4 * nn * thermal_voltage(temp))


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp = corner_number("SIGNOFF_TEMP")
        vdd  = corner_number("SIGNOFF_VDD")
        states = read_states(Path(folder) / STATES_FILE, vdd)
        fit = fit_slope(*read_sweep(Path(folder) / SWEEP_FILE, vdd), temp)
    except MeasurementError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1

    for state in states:
        print(f"state {state.name}: Y {state.y:.5f} V, Y_N {state.y_n:.5f} V, swing {state.swing * 1e3:.2f} mV")
    least = least_swing(states)
    print(f"swing_ratio = {swing_ratio(least.swing, fit.nn, temp):.4f}")
    print(f"swing_mV = {least.swing * 1e3:.2f}")
    print(f"nn = {fit.nn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
