# ----------------------------------------------------------------------------
# test_hold.py                     tests of the full adder hold measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import hold, nfit
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "hold.py"
CELLS    = [ROOT / "cells" / name / f"{name}.cdl" for name in ("stscl_bias", "stscl_keep", "stscl_fa")]
TAIL     = ROOT / "tests" / "cases" / "hold_tail_only.sp"
VDD      = 1.2
NN       = 1.4
BOUND    = 4 * NN * nfit.thermal_voltage(25)
EVAL     = 1e-6                    # s, CK starts to fall
EDGE     = 1e-9                    # s
STEP     = hold.HOLD_TIME / 4000
COLUMNS  = {name[2:-1]: index for index, name in enumerate(hold.WAVE_NAMES)}


# ---------------------------------------------------------------- helpers ---

def wave_table(held=None, evaluated=0.3, hold_time=hold.HOLD_TIME):
    """The deck's transient: evaluation up to EVAL, then the clock stops and each output relaxes.

    held maps (adder, output) to the swing at the end of the hold, in the
    sense of the state that the adder evaluated; the rest hold 0.25 V. The adder
    hi evaluates A, B, CI = 1 1 1, so S and CO are high, and lo evaluates 0 0 0.
    """
    held = held or {}
    end = EVAL + hold_time
    time = np.unique(np.round(np.append(np.arange(0, end + STEP / 2, STEP), EVAL + EDGE), 15))
    clock = np.interp(time, [0, EVAL, EVAL + EDGE, end], [VDD, VDD, 0, 0])
    columns = [time, clock, VDD - clock]
    fraction = np.clip((time - EVAL) / hold_time, 0, 1)
    for adder in ("hi", "lo"):
        for output in ("s", "co"):
            swing = evaluated + (held.get((adder, output), 0.25) - evaluated) * fraction
            true, complement = (VDD, VDD - swing) if adder == "hi" else (VDD - swing, VDD)
            columns += [np.broadcast_to(true, time.shape), np.broadcast_to(complement, time.shape)]
    return np.column_stack(columns)


def write_log(folder, *counts):
    (Path(folder) / hold.LOG_FILE).write_text("".join(f"No. of Data Rows : {count}\n" for count in counts))


def write_run(folder, table=None, **changes):
    table = wave_table(**changes) if table is None else table
    write_table(folder / hold.WAVE_FILE, hold.WAVE_NAMES, table)
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    write_log(folder, len(table), len(gate))
    return folder


def read_run(folder):
    rows = hold.analysis_rows(folder / hold.LOG_FILE, hold.ANALYSES)
    return hold.held_outputs(hold.read_wave(folder / hold.WAVE_FILE, rows[hold.WAVE_FILE]), VDD)


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ---------------------------------------------------------------- figures ---

def test_held_swings_recovered(tmp_path):
    held = {("hi", "s"): 0.21, ("hi", "co"): 0.22, ("lo", "s"): 0.23, ("lo", "co"): 0.24}
    start, end, found = read_run(write_run(tmp_path, held=held))
    assert start == pytest.approx(EVAL, abs=1e-15)
    assert end == pytest.approx(EVAL + hold.HOLD_TIME, rel=1e-12)
    assert {(one.adder, one.output): one.held for one in found} == pytest.approx(held, abs=1e-9)
    assert all(one.evaluated == pytest.approx(0.3, abs=1e-9) for one in found)


@pytest.mark.parametrize("sum_swing, carry_swing, worse", [(0.20, 0.22, "s"), (0.22, 0.20, "co")])
def test_least_output(tmp_path, sum_swing, carry_swing, worse):
    _, _, found = read_run(write_run(tmp_path, held={("lo", "s"): sum_swing, ("lo", "co"): carry_swing}))
    least = hold.least_held(found)
    assert (least.adder, least.output) == ("lo", worse)
    assert least.held == pytest.approx(0.20, abs=1e-9)


@pytest.mark.parametrize("high, low, worse", [(0.20, 0.22, "hi"), (0.22, 0.20, "lo")])
def test_least_polarity(tmp_path, high, low, worse):
    _, _, found = read_run(write_run(tmp_path, held={("hi", "co"): high, ("lo", "co"): low}))
    least = hold.least_held(found)
    assert (least.adder, least.output) == (worse, "co")
    assert least.held == pytest.approx(0.20, abs=1e-9)


@pytest.mark.parametrize("adder, output", [("hi", "s"), ("lo", "co")])
def test_flipped_output_is_negative(tmp_path, adder, output):
    _, _, found = read_run(write_run(tmp_path, held={(adder, output): -0.26}))
    least = hold.least_held(found)
    assert (least.adder, least.output) == (adder, output)
    assert least.held == pytest.approx(-0.26, abs=1e-9)


def test_wrong_sense_evaluated(tmp_path):
    """An adder that evaluated the wrong sense and kept it gives a negative held swing."""
    kept = {(adder, output): -0.25 for adder in ("hi", "lo") for output in ("s", "co")}
    _, _, found = read_run(write_run(tmp_path, evaluated=-0.3, held=kept))
    assert all(one.evaluated == pytest.approx(-0.3, abs=1e-9) for one in found)
    assert hold.least_held(found).held == pytest.approx(-0.25, abs=1e-9)


# ------------------------------------------------------------------ clock ---

def test_hold_shorter_than_100us(tmp_path):
    with pytest.raises(MeasurementError, match="less than 100 us"):
        read_run(write_run(tmp_path, hold_time=hold.HOLD_TIME - 4 * STEP))


def test_hold_read_at_100us(tmp_path):
    """A longer run is read 100 us after CK leaves its high level, not at its end."""
    table = wave_table(hold_time=2 * hold.HOLD_TIME, held={("hi", "s"): 0.1})
    _, end, found = read_run(write_run(tmp_path, table))
    assert end == pytest.approx(EVAL + hold.HOLD_TIME, rel=1e-12)
    assert found[0].held == pytest.approx(0.3 - 0.2 / 2, abs=1e-6)


def test_clock_glitch(tmp_path):
    table = wave_table()
    glitch = (table[:, 0] > 50e-6) & (table[:, 0] < 50e-6 + 3 * STEP)
    table[glitch, COLUMNS["ck"]] = VDD
    with pytest.raises(MeasurementError, match="CK crosses vdd/2 3 times"):
        read_run(write_run(tmp_path, table))


def test_clock_never_stops(tmp_path):
    table = wave_table()
    table[:, COLUMNS["ck"]] = VDD
    with pytest.raises(MeasurementError, match="CK crosses vdd/2 0 times"):
        read_run(write_run(tmp_path, table))


def test_inverse_clock_stuck(tmp_path):
    table = wave_table()
    table[:, COLUMNS["ckb"]] = 0
    with pytest.raises(MeasurementError, match="CKB crosses vdd/2 0 times"):
        read_run(write_run(tmp_path, table))


def test_clock_never_high(tmp_path):
    table = wave_table()
    table[:, COLUMNS["ck"]] *= 0.9
    with pytest.raises(MeasurementError, match="no adder evaluated"):
        read_run(write_run(tmp_path, table))


# -------------------------------------------------------------- bad waves ---

def test_missing_wave(tmp_path):
    (write_run(tmp_path) / hold.WAVE_FILE).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        read_run(tmp_path)


def test_garbled_value(tmp_path):
    path = write_run(tmp_path) / hold.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e+00", "e+0O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 301 is not numeric"):
        read_run(tmp_path)


def test_garbled_names(tmp_path):
    path = write_run(tmp_path) / hold.WAVE_FILE
    path.write_text(path.read_text().replace("v(cohi)", "v(co_hi)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        read_run(tmp_path)


@pytest.mark.parametrize("cut", [4, 90])
def test_truncated_line(tmp_path, cut):
    path = write_run(tmp_path) / hold.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        read_run(tmp_path)


def test_truncated_rows(tmp_path):
    table = wave_table()
    write_run(tmp_path, table[:-100])
    write_log(tmp_path, len(table), 241)
    with pytest.raises(MeasurementError, match=f"{len(table) - 100} rows, but the log reports {len(table)}"):
        read_run(tmp_path)


@pytest.mark.parametrize("column", ["cohi_n", "slo"])
def test_nan(tmp_path, column):
    table = wave_table()
    table[1000, COLUMNS[column]] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        read_run(write_run(tmp_path, table))


def test_time_going_back(tmp_path):
    table = wave_table()
    table[[20, 21], 0] = table[[21, 20], 0]
    with pytest.raises(MeasurementError, match="does not rise"):
        read_run(write_run(tmp_path, table))


# ------------------------------------------------------------ post script ---

def test_post_figures(tmp_path):
    done = run_post(write_run(tmp_path, held={("hi", "co"): 0.19, ("lo", "s"): 0.2}))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"swing_ratio", "swing_mV", "nn"}
    assert found["nn"] == pytest.approx(NN, abs=1e-4)
    assert found["swing_mV"] == pytest.approx(190, abs=0.01)
    assert found["swing_ratio"] == pytest.approx(0.19 / BOUND, abs=1e-4)
    assert "least held swing: CO of A B CI = 1 1 1" in done.stdout


@pytest.mark.parametrize("ratio, meets", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("adder, output", [("hi", "s"), ("lo", "co")])
def test_post_just_past_the_limit(tmp_path, ratio, meets, adder, output):
    done = run_post(write_run(tmp_path, held={(adder, output): ratio * BOUND}))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)["swing_ratio"]
    assert printed == pytest.approx(ratio, abs=2e-4)
    assert (printed >= 1.0) == meets


def test_post_flipped(tmp_path):
    done = run_post(write_run(tmp_path, held={("lo", "s"): -0.2}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] == pytest.approx(-0.2 / BOUND, abs=1e-4)


@pytest.mark.parametrize("absent", [hold.WAVE_FILE, nfit.SWEEP_FILE, hold.LOG_FILE])
def test_post_without_file(tmp_path, absent):
    (write_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


def test_post_nan(tmp_path):
    table = wave_table()
    table[-1, COLUMNS["colo"]] = math.nan
    done = run_post(write_run(tmp_path, table))
    assert done.returncode != 0
    assert "not finite" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_post_without_setting(tmp_path, name):
    done = run_post(write_run(tmp_path), **{name: None})
    assert done.returncode != 0
    assert name in done.stderr
    assert not figures(done.stdout)


# ------------------------------------------------------ deck on ngspice ---

def test_deck_on_schematic(tmp_path):
    """benches/hold.sp at tt, 1.2 V, 25 C, iss 10n on the schematic: the post reads its files and both states hold."""
    schematic_run(ROOT / "benches" / "hold.sp", tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] > 1


def test_tail_only_hold_loses_the_state(tmp_path):
    """The hold bench with the main loads left joined to VDD, which the design avoids, reads far below the bound."""
    schematic_run(TAIL, tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] < 0.1
