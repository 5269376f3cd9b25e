# ----------------------------------------------------------------------------
# test_fa.py                       tests of the full adder swing measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from characterise import fa, nfit
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "fa.py"
CELLS    = [ROOT / "cells" / name / f"{name}.cdl" for name in ("stscl_bias", "stscl_keep", "stscl_fa")]
VDD      = 1.2
LOW      = VDD - 0.3
NN       = 1.4
BOUND    = 4 * NN * nfit.thermal_voltage(25)
STATES   = [(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)]


# ---------------------------------------------------------------- helpers ---

def pair(bit, swing=0.3):
    """True and complement levels of a pair that the logic sets to bit, with the given swing."""
    return (VDD, VDD - swing) if bit else (VDD - swing, VDD)


def state_rows(swings=None, order=STATES):
    """Rows of fa_states.txt; swings maps (bits, output) to that output's swing in its logic sense."""
    swings = swings or {}
    rows = []
    for select, bits in enumerate(order):
        levels = []
        for bit in bits:
            levels += pair(bit)
        for output in fa.OUTPUTS:
            levels += pair(fa.logic(output, bits), swings.get((bits, output), 0.3))
        rows.append([float(select), *levels])
    return rows


def write_states(path, rows):
    write_table(path, fa.STATES_NAMES, rows)
    return path


def write_log(folder, *counts):
    text = "".join(f"Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNo. of Data Rows : {count}\n"
                   for count in counts)
    (Path(folder) / fa.LOG_FILE).write_text(text)


def good_run(folder, rows=None):
    rows = rows or state_rows()
    write_states(folder / fa.STATES_FILE, rows)
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    write_log(folder, len(rows), len(gate))
    return folder


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def read(path, rows=8):
    return fa.read_states(path, VDD, rows)


# ------------------------------------------------------------------ logic ---

def test_truth_table():
    sums = [fa.logic("s", bits) for bits in STATES]
    carries = [fa.logic("co", bits) for bits in STATES]
    assert sums == [0, 1, 1, 0, 1, 0, 0, 1]
    assert carries == [0, 0, 0, 1, 0, 1, 1, 1]


# ------------------------------------------------------------ least swing ---

@pytest.mark.parametrize("sum_swing, carry_swing, worse", [(0.21, 0.24, "s"), (0.24, 0.21, "co")])
def test_least_output(tmp_path, sum_swing, carry_swing, worse):
    swings = {((1, 0, 1), "s"): sum_swing, ((0, 1, 1), "co"): carry_swing}
    swing, state, output = fa.least_swing(read(write_states(tmp_path / "states.txt", state_rows(swings))))
    assert output == worse
    assert state.bits == ((1, 0, 1) if worse == "s" else (0, 1, 1))
    assert swing == pytest.approx(0.21, abs=1e-8)


@pytest.mark.parametrize("first, second", [(0.22, 0.25), (0.25, 0.22)])
def test_least_state(tmp_path, first, second):
    swings = {((0, 0, 0), "co"): first, ((1, 1, 1), "co"): second}
    swing, state, output = fa.least_swing(read(write_states(tmp_path / "states.txt", state_rows(swings))))
    assert state.bits == ((0, 0, 0) if first < second else (1, 1, 1))
    assert swing == pytest.approx(0.22, abs=1e-8)


def test_states_in_any_order(tmp_path):
    order = list(reversed(STATES))
    states = read(write_states(tmp_path / "states.txt", state_rows(order=order)))
    assert [state.bits for state in states] == STATES


@pytest.mark.parametrize("output", ["s", "co"])
def test_wrong_sense_is_negative(tmp_path, output):
    rows = state_rows()
    column = 7 if output == "s" else 9
    rows[3][column], rows[3][column + 1] = rows[3][column + 1], rows[3][column]
    swing, state, found = fa.least_swing(read(write_states(tmp_path / "states.txt", rows)))
    assert (found, state.bits) == (output, STATES[3])
    assert swing == pytest.approx(-0.3, abs=1e-8)


# ------------------------------------------------------------- bad states ---

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read(tmp_path / "absent.txt")


@pytest.mark.parametrize("drop", [0, 5, 7])
def test_state_missing(tmp_path, drop):
    rows = state_rows()
    del rows[drop]
    bits = " ".join(map(str, STATES[drop]))
    with pytest.raises(MeasurementError, match=f"state A B CI = {bits} is missing"):
        read(write_states(tmp_path / "states.txt", rows), 7)


def test_state_twice(tmp_path):
    rows = state_rows()
    rows[6] = list(rows[2])
    with pytest.raises(MeasurementError, match="A B CI = 0 1 0 appears twice"):
        read(write_states(tmp_path / "states.txt", rows))


@pytest.mark.parametrize("column, offset, passes", [(1, 0.0009, True), (1, 0.0011, False),
                                                    (4, -0.0011, False), (6, 0.0011, False)])
def test_input_levels(tmp_path, column, offset, passes):
    rows = state_rows()
    rows[2][column] += offset
    path = write_states(tmp_path / "states.txt", rows)
    if passes:
        read(path)
    else:
        with pytest.raises(MeasurementError, match="not the STSCL levels"):
            read(path)


def test_garbled_value(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows())
    path.write_text(path.read_text().replace("1.20000000e+00", "1.2O000000e+00", 1))
    with pytest.raises(MeasurementError, match="not numeric"):
        read(path)


def test_garbled_names(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows())
    path.write_text(path.read_text().replace("v(co_n)", "v(con)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        read(path)


@pytest.mark.parametrize("cut", [5, 60])
def test_truncated_line(tmp_path, cut):
    path = write_states(tmp_path / "states.txt", state_rows())
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        read(path)


def test_truncated_rows(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows()[:6])
    with pytest.raises(MeasurementError, match="6 rows, but the log reports 8"):
        read(path)


@pytest.mark.parametrize("column", [8, 10])
def test_nan_output(tmp_path, column):
    rows = state_rows()
    rows[4][column] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        read(write_states(tmp_path / "states.txt", rows))


# -------------------------------------------------------------------- log ---

def test_log_counts(tmp_path):
    good_run(tmp_path)
    assert fa.analysis_rows(tmp_path / fa.LOG_FILE, fa.ANALYSES) == {fa.STATES_FILE: 8, nfit.SWEEP_FILE: 241}


@pytest.mark.parametrize("counts", [(8,), (8, 241, 241), ()])
def test_log_with_other_analyses(tmp_path, counts):
    write_log(good_run(tmp_path), *counts)
    with pytest.raises(MeasurementError, match=f"{len(counts)} lines give the number of data rows, not 2"):
        fa.analysis_rows(tmp_path / fa.LOG_FILE, fa.ANALYSES)


# ------------------------------------------------------------ post script ---

def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path, state_rows({((1, 1, 0), "s"): 0.27})))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"swing_ratio", "swing_mV", "nn"}
    assert found["nn"] == pytest.approx(NN, abs=1e-4)
    assert found["swing_mV"] == pytest.approx(270, abs=0.01)
    assert found["swing_ratio"] == pytest.approx(0.27 / BOUND, abs=1e-4)
    assert "least swing: S at A B CI = 1 1 0" in done.stdout


@pytest.mark.parametrize("ratio, meets", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("output", ["s", "co"])
def test_post_just_past_the_limit(tmp_path, ratio, meets, output):
    done = run_post(good_run(tmp_path, state_rows({((0, 1, 1), output): ratio * BOUND})))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)["swing_ratio"]
    assert printed == pytest.approx(ratio, abs=2e-4)
    assert (printed >= 1.0) == meets


def test_post_wrong_sense(tmp_path):
    rows = state_rows()
    rows[5][9], rows[5][10] = rows[5][10], rows[5][9]
    done = run_post(good_run(tmp_path, rows))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] == pytest.approx(-0.3 / BOUND, abs=1e-4)


@pytest.mark.parametrize("absent", [fa.STATES_FILE, nfit.SWEEP_FILE, fa.LOG_FILE])
def test_post_without_file(tmp_path, absent):
    (good_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


def test_post_sweep_cut_at_a_line(tmp_path):
    path = good_run(tmp_path) / nfit.SWEEP_FILE
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "240 rows, but the log reports 241" in done.stderr
    assert not figures(done.stdout)


def test_post_nan(tmp_path):
    rows = state_rows()
    rows[0][7] = math.nan
    done = run_post(good_run(tmp_path, rows))
    assert done.returncode != 0
    assert "not finite" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_post_without_setting(tmp_path, name):
    done = run_post(good_run(tmp_path), **{name: None})
    assert done.returncode != 0
    assert name in done.stderr
    assert not figures(done.stdout)


# ------------------------------------------------------ deck on ngspice ---

def test_deck_on_schematic(tmp_path):
    """benches/fa.sp at tt, 1.2 V, 25 C, iss 10n on the schematic: the post reads its files, every state is right."""
    schematic_run(ROOT / "benches" / "fa.sp", tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] > 1
