# ----------------------------------------------------------------------------
# test_swing.py                    tests of the buffer swing measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import nfit, swing, swing_load
from characterise.nfit import MeasurementError
from characterise.swing import State
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "swing.py"
STANDIN  = ROOT / "tests" / "cases" / "swing_bias_standin.cdl"
VDD      = 1.2
LOW      = VDD - 0.3
ISS      = 10e-9


# ---------------------------------------------------------------- helpers ---

def state_rows(low_swing=0.3, high_swing=0.3):
    """Rows of buf_states.txt: sel, A, A_N, Y, Y_N, VBP; each swing in the input's sense."""
    return [[0.0, LOW, VDD, VDD - low_swing, VDD, 0.93],
            [1.0, VDD, LOW, VDD, VDD - high_swing, 0.93]]


def write_states(path, rows):
    write_table(path, swing.STATES_NAMES, rows)
    return path


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def good_run(folder, rows=None):
    write_states(folder / swing.STATES_FILE, rows or state_rows())
    write_sweep(folder / nfit.SWEEP_FILE, *exponential_sweep(1.4, 25))
    return folder


# ------------------------------------------------------------ least swing ---

@pytest.mark.parametrize("low_swing, high_swing, least_select", [(0.25, 0.31, 0), (0.31, 0.25, 1)])
def test_least_state(tmp_path, low_swing, high_swing, least_select):
    states = swing.read_states(write_states(tmp_path / "states.txt", state_rows(low_swing, high_swing)), VDD)
    least = swing.least_swing(states)
    assert least.select == least_select
    assert least.swing == pytest.approx(0.25, abs=1e-8)


def test_ratio_by_hand():
    assert swing.swing_ratio(0.3, 1.4, 25) == pytest.approx(2.08509, rel=1e-5)


def test_inverting_output_is_negative(tmp_path):
    rows = state_rows()
    for row in rows:
        row[3], row[4] = row[4], row[3]
    states = swing.read_states(write_states(tmp_path / "states.txt", rows), VDD)
    assert swing.least_swing(states).swing == pytest.approx(-0.3, abs=1e-8)


# ------------------------------------------------------------- bad states ---

def test_missing_states(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        swing.read_states(tmp_path / "absent.txt", VDD)


@pytest.mark.parametrize("keep", [0, 1])
def test_state_missing(tmp_path, keep):
    path = write_states(tmp_path / "states.txt", [state_rows()[keep]])
    with pytest.raises(MeasurementError, match=f"sel {1 - keep} is missing"):
        swing.read_states(path, VDD)


def test_state_twice(tmp_path):
    path = write_states(tmp_path / "states.txt", [state_rows()[0], state_rows()[0]])
    with pytest.raises(MeasurementError, match="twice"):
        swing.read_states(path, VDD)


def test_garbled_states(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows())
    path.write_text(path.read_text().replace("1.20000000e+00", "1.2O000000e+00", 1))
    with pytest.raises(MeasurementError, match="not numeric"):
        swing.read_states(path, VDD)


def test_garbled_names(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows())
    path.write_text(path.read_text().replace("v(y_n)", "v(yn)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        swing.read_states(path, VDD)


@pytest.mark.parametrize("cut", [5, 40])
def test_truncated_states(tmp_path, cut):
    path = write_states(tmp_path / "states.txt", state_rows())
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        swing.read_states(path, VDD)


def test_truncated_row(tmp_path):
    path = write_states(tmp_path / "states.txt", state_rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasurementError, match="holds 3 values, not 6"):
        swing.read_states(path, VDD)


@pytest.mark.parametrize("column", [3, 4])
def test_nan_output(tmp_path, column):
    rows = state_rows()
    rows[1][column] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        swing.read_states(write_states(tmp_path / "states.txt", rows), VDD)


@pytest.mark.parametrize("level, passes", [(LOW + 0.0009, True), (LOW + 0.0011, False)])
def test_input_level(tmp_path, level, passes):
    rows = state_rows()
    rows[0][1] = level
    path = write_states(tmp_path / "states.txt", rows)
    if passes:
        swing.read_states(path, VDD)
    else:
        with pytest.raises(MeasurementError, match="STSCL levels"):
            swing.read_states(path, VDD)


def test_input_drive_swapped(tmp_path):
    rows = state_rows()
    rows[0][0], rows[1][0] = 1.0, 0.0
    with pytest.raises(MeasurementError, match="A is"):
        swing.read_states(write_states(tmp_path / "states.txt", rows), VDD)


# ------------------------------------------------------------ post script ---

def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path, state_rows(0.28, 0.31)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    fit = nfit.fit_slope(*nfit.read_sweep(tmp_path / nfit.SWEEP_FILE, VDD), 25)
    assert set(found) == {"swing_ratio", "swing_mV", "nn"}
    assert found["nn"] == pytest.approx(fit.nn, abs=1e-4)
    assert found["swing_mV"] == pytest.approx(280, abs=0.01)
    assert found["swing_ratio"] == pytest.approx(0.28 / (4 * fit.nn * nfit.thermal_voltage(25)), rel=1e-3)


@pytest.mark.parametrize("absent", [swing.STATES_FILE, nfit.SWEEP_FILE])
def test_post_without_file(tmp_path, absent):
    (good_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


def test_post_nan(tmp_path):
    rows = state_rows()
    rows[0][3] = math.nan
    done = run_post(good_run(tmp_path, rows))
    assert done.returncode != 0
    assert not figures(done.stdout)


def test_post_without_temperature(tmp_path):
    done = run_post(good_run(tmp_path), SIGNOFF_TEMP=None)
    assert done.returncode != 0
    assert "SIGNOFF_TEMP" in done.stderr


# --------------------------------------------------- load drop comparison ---

def load_sweep():
    """A load that passes ISS at a drop of 0.3 V, rising as drop**1.5."""
    drop = np.arange(1, 601) * 1e-3
    return drop, ISS * (drop / 0.3) ** 1.5


def states_with(swing_value):
    return [State(0, LOW, VDD, VDD - swing_value, VDD, 0.93), State(1, VDD, LOW, VDD, VDD - swing_value, 0.93)]


def test_drop_at_iss():
    assert swing_load.drop_at_current(*load_sweep(), ISS) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("swing_value, passes", [
    (0.300, True), (0.340, True), (0.350, False), (0.260, True), (0.250, False),
    (0.600, False), (0.150, False), (-0.300, False)])
def test_comparison_bounds(swing_value, passes):
    drop = swing_load.drop_at_current(*load_sweep(), ISS)
    if passes:
        swing_load.compare(states_with(swing_value), drop)
    else:
        with pytest.raises(MeasurementError, match="load drop"):
            swing_load.compare(states_with(swing_value), drop)


def test_comparison_one_state_off():
    states = states_with(0.3)
    states[1].y_n = VDD - 0.6
    with pytest.raises(MeasurementError, match="A high"):
        swing_load.compare(states, 0.3)


def test_load_never_reaches_iss():
    drop, current = load_sweep()
    with pytest.raises(MeasurementError, match="never"):
        swing_load.drop_at_current(drop, current / 100, ISS)


def test_load_not_rising():
    drop, current = load_sweep()
    current[300] = current[310]
    with pytest.raises(MeasurementError, match="does not rise"):
        swing_load.drop_at_current(drop, current, ISS)


def test_spice_numbers():
    assert swing_load.spice_number("10n") == pytest.approx(10e-9)
    assert swing_load.spice_number("100n") == pytest.approx(100e-9)
    assert swing_load.spice_number("1.08") == 1.08
    with pytest.raises(MeasurementError):
        swing_load.spice_number("10 nA")


# ------------------------------------------------ comparison, runs ngspice ---

def test_ngspice_swing_against_load(tmp_path):
    """benches/buf.sp at tt, 1.2 V, 25 C, iss 10n on the schematic, ideal bias stand-in: swing beside the load drop."""
    schematic_run(ROOT / "benches" / "buf.sp", tmp_path, "tt", 25, VDD, [("iss", "10n")], [STANDIN])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] > 0

    states, drop, ratios = swing_load.check_run(tmp_path, "tt", 25, VDD, ISS)
    assert all(abs(ratio - 1) <= swing_load.TOLERANCE for ratio in ratios)


def test_ngspice_sweep_as_nfit_bench(tmp_path):
    """The slope sweep of benches/buf.sp against that of benches/nfit.sp, both at tt, 1.2 V, 25 C."""
    schematic_run(ROOT / "benches" / "buf.sp", tmp_path / "buf", "tt", 25, VDD, [("iss", "10n")], [STANDIN])
    schematic_run(ROOT / "benches" / "nfit.sp", tmp_path / "nfit", "tt", 25, VDD)
    gate, current = nfit.read_sweep(tmp_path / "buf" / nfit.SWEEP_FILE, VDD)
    alone_gate, alone_current = nfit.read_sweep(tmp_path / "nfit" / nfit.SWEEP_FILE, VDD)
    assert np.array_equal(gate, alone_gate)
    assert np.allclose(current, alone_current, rtol=1e-6, atol=0)
