#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swing_load.py                    buffer swing beside the load drop at ISS
# ----------------------------------------------------------------------------
# usage: swing_load.py RUN_FOLDER PROCESS TEMP VDD ISS

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError, read_table          # noqa: E402
from characterise.swing import STATES_FILE, read_states             # noqa: E402

# -------------------------------------------------------------- constants ---

# the gate load of the library, as in the cells' netlists
LOAD_SIZE  = "w=300n l=700n"

LOAD_DECK     = "swing_load.sp"
LOAD_FILE     = "swing_load.txt"
LOAD_NAMES    = ("v-sweep", "current")
DROP_END      = 0.6                # V
DROP_STEP     = 1e-3               # V
VBP_SPREAD    = 1e-3               # V, between the two states
TOLERANCE     = 0.15               # of the load drop

SUFFIXES      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ------------------------------------------------------------- lone load ---

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def load_deck(process, temp, vdd, vbp):
    return "\n".join([
        f"swing_load: one gate load, sg13_lv_pmos {LOAD_SIZE}, bulk to drain, at {process} {temp:g} C",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f"vvdd  vdd 0   {vdd:g}",
        f"vvbp  vbp 0   {vbp:.9g}",
        "vdrop vdd out 0",
        f"xload out vbp vdd out sg13_lv_pmos {LOAD_SIZE} ng=1 m=1",
        ".option abstol=1e-15",
        ".control",
        f"dc vdrop 0 {DROP_END:g} {DROP_STEP:g}",
        "let current = -i(vdrop)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {LOAD_FILE} current",
        ".endc",
        ".end",
        ""])


def run_ngspice(text, folder, name):
    """Run a deck in the folder with the kit's start-up file; any error fails."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not kit.is_file():
        raise MeasurementError(f"{kit}: no such file (PDK_ROOT)")
    if not shutil.which("ngspice"):
        raise MeasurementError("ngspice is not on PATH")

    # ngspice starts threads of its own whatever OMP_NUM_THREADS says, so the
    # start-up file limits it to one.
    folder = Path(folder)
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / Path(name).with_suffix(".log")).write_text(log)

    errors = [line for line in log.splitlines() if re.search(r"^\s*(error|fatal)\b|aborted|too small", line, re.I)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {folder / name}: {errors[0] if errors else done.returncode}")
    return log


def drop_at_current(drop, current, target):
    """The load drop at which the load current first reaches the target, interpolated in ln(current)."""
    if np.any(np.diff(drop) <= 0) or np.any(np.diff(current) <= 0):
        raise MeasurementError("the load sweep does not rise in both drop and current")
    if not current[0] < target <= current[-1]:
        raise MeasurementError(f"the load passes {current[0]:.3g} to {current[-1]:.3g} A, never {target:.3g} A")
    above = int(np.argmax(current >= target))
    low, high = math.log(current[above - 1]), math.log(current[above])
    return float(drop[above - 1] + (drop[above] - drop[above - 1]) * (math.log(target) - low) / (high - low))


def read_load(path):
    """The sweep without its point at zero drop, where the current is zero within the solver's tolerance."""
    table = read_table(path, LOAD_NAMES)
    if len(table) < 2 or table[0, 0] != 0:
        raise MeasurementError(f"{path}: the load sweep does not start at zero drop")
    return table[1:, 0], table[1:, 1]


# ------------------------------------------------------------- comparison ---

def compare(states, drop):
    """Each state's swing over the load drop at ISS; outside the tolerance fails."""
    ratios = [state.swing / drop for state in states]
    for state, ratio in zip(states, ratios):
        if abs(ratio - 1) > TOLERANCE:
            raise MeasurementError(f"state {state.name}: swing {state.swing * 1e3:.1f} mV is {ratio:.3f} times "
                                   f"the load drop at ISS ({drop * 1e3:.1f} mV), outside 1 +/- {TOLERANCE:g}")
    return ratios


def check_run(folder, process, temp, vdd, iss):
    states = read_states(Path(folder) / STATES_FILE, vdd)
    vbps = [state.vbp for state in states]
    if max(vbps) - min(vbps) > VBP_SPREAD:
        raise MeasurementError(f"VBP differs between the states: {vbps}")

    run_ngspice(load_deck(process, temp, vdd, float(np.mean(vbps))), folder, LOAD_DECK)
    drop = drop_at_current(*read_load(Path(folder) / LOAD_FILE), iss)
    return states, drop, compare(states, drop)


# ------------------------------------------------------------------- main ---

def main(argv):
    if len(argv) != 6:
        print("usage: swing_load.py RUN_FOLDER PROCESS TEMP VDD ISS", file=sys.stderr)
        return 2
    try:
        folder, process = argv[1], argv[2]
        temp, vdd, iss = spice_number(argv[3]), spice_number(argv[4]), spice_number(argv[5])
        states, drop, ratios = check_run(folder, process, temp, vdd, iss)
    except MeasurementError as error:
        print(f"swing_load.py: {error}", file=sys.stderr)
        return 1

    print(f"load drop at ISS {iss:.3g} A: {drop * 1e3:.2f} mV")
    for state, ratio in zip(states, ratios):
        print(f"state {state.name}: swing {state.swing * 1e3:.2f} mV, {ratio:.4f} of the load drop")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
