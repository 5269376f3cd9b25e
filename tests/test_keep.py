# ----------------------------------------------------------------------------
# test_keep.py                     tests of the keeper hold measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import keep, nfit
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "keep.py"
CELLS    = [ROOT / "cells" / name / f"{name}.cdl" for name in ("stscl_bias", "stscl_keep", "stscl_fa")]
VDD      = 1.2
NN       = 1.4
BOUND    = 4 * NN * nfit.thermal_voltage(25)
POINTS   = 4001                    # 0 to 100 us
DECK     = ROOT / "benches" / "keep.sp"
HIGH     = "xhi    qhi qhi_n vbp vbpl vbn vbn0 ck ckb vddhi vss stscl_keep"
LOW      = "xlo    qlo qlo_n vbp vbpl vbn vbn0 ck ckb vddlo vss stscl_keep"


# ---------------------------------------------------------------- helpers ---

def wave_table(high=0.25, low=0.25, points=POINTS, end=keep.HOLD_TIME, supplies=(100e-12, 110e-12)):
    """Both keepers start at a 0.3 V swing and relax to the given held swings, each in its own sense.

    Each keeper's supply current starts ten times too high and settles to
    its value in supplies with a time constant of 10 us.
    """
    time = np.linspace(0, end, points)
    settle = 1 - np.exp(-time / 10e-6)
    held_high = 0.3 + (high - 0.3) * settle / (1 - math.exp(-keep.HOLD_TIME / 10e-6))
    held_low = 0.3 + (low - 0.3) * settle / (1 - math.exp(-keep.HOLD_TIME / 10e-6))
    currents = [current * (1 + 9 * np.exp(-time / 10e-6)) for current in supplies]
    return np.column_stack([time, np.full(points, VDD), VDD - held_high, VDD - held_low, np.full(points, VDD),
                            *currents])


def write_log(folder, *counts):
    text = "".join(f"No. of Data Rows : {count}\n" for count in counts)
    (Path(folder) / keep.LOG_FILE).write_text(text)


def write_run(folder, table=None, **changes):
    table = wave_table(**changes) if table is None else table
    write_table(folder / keep.WAVE_FILE, keep.WAVE_NAMES, table)
    (folder / keep.DECK_FILE).write_text(DECK.read_text())
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    write_log(folder, len(table), len(gate))
    return folder


def read_supplies(folder):
    rows = keep.analysis_rows(folder / keep.LOG_FILE, keep.ANALYSES)
    keep.check_supplies(folder / keep.DECK_FILE)
    return keep.held_supplies(keep.read_wave(folder / keep.WAVE_FILE, rows[keep.WAVE_FILE]))


def rewire(folder, old, new):
    path = folder / keep.DECK_FILE
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


def held_mean(current):
    """A current that settles as wave_table's do, averaged by hand over the last 10 us of the hold."""
    start, end = 0.9 * keep.HOLD_TIME, keep.HOLD_TIME
    return current * (1 + 9 * 10e-6 * (math.exp(-start / 10e-6) - math.exp(-end / 10e-6)) / (end - start))


def read_run(folder):
    rows = keep.analysis_rows(folder / keep.LOG_FILE, keep.ANALYSES)
    return keep.keepers(keep.read_wave(folder / keep.WAVE_FILE, rows[keep.WAVE_FILE]))


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ---------------------------------------------------------------- figures ---

def test_held_swings_recovered(tmp_path):
    high, low = read_run(write_run(tmp_path, high=0.22, low=0.26))
    assert (high.name, low.name) == ("Q high", "Q low")
    assert high.held == pytest.approx(0.22, abs=1e-9)
    assert low.held == pytest.approx(0.26, abs=1e-9)
    assert high.start == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("high, low, least", [(0.20, 0.24, "Q high"), (0.24, 0.20, "Q low")])
def test_least_polarity(tmp_path, high, low, least):
    found = keep.least_held(read_run(write_run(tmp_path, high=high, low=low)))
    assert found.name == least
    assert found.held == pytest.approx(0.20, abs=1e-9)


def test_read_at_the_hold_time(tmp_path):
    """A run that goes on after 100 us is read at 100 us, not at its end."""
    table = wave_table(points=2 * POINTS - 1, end=2 * keep.HOLD_TIME, high=0.25)
    later = table[:, 0] > keep.HOLD_TIME
    table[later, 2] = VDD - 0.1
    high, _ = read_run(write_run(tmp_path, table))
    assert high.held == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_flipped_keeper_is_negative(tmp_path, polarity):
    high, low = read_run(write_run(tmp_path, **{polarity: -0.28}))
    flipped = high if polarity == "high" else low
    assert flipped.held == pytest.approx(-0.28, abs=1e-9)
    assert keep.least_held([high, low]) is flipped


@pytest.mark.parametrize("column", [2, 3])
def test_forced_state_not_taken(tmp_path, column):
    table = wave_table()
    table[0, column] = VDD
    with pytest.raises(MeasurementError, match="forced state did not take"):
        read_run(write_run(tmp_path, table))


# -------------------------------------------------------------- bad waves ---

def test_run_shorter_than_the_hold(tmp_path):
    table = wave_table()[:-2]
    with pytest.raises(MeasurementError, match="before the hold time"):
        read_run(write_run(tmp_path, table))


def test_missing_wave(tmp_path):
    write_run(tmp_path)
    (tmp_path / keep.WAVE_FILE).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        read_run(tmp_path)


def test_garbled_value(tmp_path):
    path = write_run(tmp_path) / keep.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e+00", "e+0O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 101 is not numeric"):
        read_run(tmp_path)


def test_garbled_names(tmp_path):
    path = write_run(tmp_path) / keep.WAVE_FILE
    path.write_text(path.read_text().replace("v(qlo_n)", "v(qlon)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        read_run(tmp_path)


@pytest.mark.parametrize("cut", [4, 50])
def test_truncated_line(tmp_path, cut):
    path = write_run(tmp_path) / keep.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        read_run(tmp_path)


def test_truncated_rows(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, POINTS + 7, 241)
    with pytest.raises(MeasurementError, match=f"{POINTS} rows, but the log reports {POINTS + 7}"):
        read_run(tmp_path)


@pytest.mark.parametrize("column", [1, 4])
def test_nan(tmp_path, column):
    table = wave_table()
    table[2000, column] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        read_run(write_run(tmp_path, table))


def test_time_going_back(tmp_path):
    table = wave_table()
    table[[10, 11], 0] = table[[11, 10], 0]
    with pytest.raises(MeasurementError, match="does not rise"):
        read_run(write_run(tmp_path, table))


def test_log_without_the_sweep(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, POINTS)
    with pytest.raises(MeasurementError, match="1 lines give the number of data rows, not 2"):
        read_run(tmp_path)


# ---------------------------------------------------------------- supply ---

def test_supplies_by_hand(tmp_path):
    """Each keeper's current over the last 10 us of the hold, after its start-up has decayed."""
    found = read_supplies(write_run(tmp_path, supplies=(100e-12, 130e-12)))
    assert found == pytest.approx({"hi": held_mean(100e-12), "lo": held_mean(130e-12)}, rel=1e-5)
    assert held_mean(100e-12) == pytest.approx(100e-12, rel=1e-3)


@pytest.mark.parametrize("supplies, largest", [((100e-12, 120e-12), "lo"), ((120e-12, 100e-12), "hi")])
def test_largest_supply(tmp_path, supplies, largest):
    found = read_supplies(write_run(tmp_path, supplies=supplies))
    assert keep.greatest(found) == (largest, pytest.approx(held_mean(120e-12), rel=1e-5))


def test_supply_read_before_a_longer_run_ends(tmp_path):
    """A run that goes on after 100 us is averaged up to 100 us, not up to its end."""
    table = wave_table(points=2 * POINTS - 1, end=2 * keep.HOLD_TIME)
    table[table[:, 0] > keep.HOLD_TIME, 5] = 1e-9
    assert read_supplies(write_run(tmp_path, table))["hi"] == pytest.approx(held_mean(100e-12), rel=1e-3)


def test_supply_not_settled(tmp_path):
    table = wave_table()
    table[:, 5] = 100e-12 * (1 + 3 * table[:, 0] / keep.HOLD_TIME)
    with pytest.raises(MeasurementError, match="supply current of xhi moves from .* so it has not settled"):
        read_supplies(write_run(tmp_path, table))


def test_supply_of_the_wrong_sense(tmp_path):
    with pytest.raises(MeasurementError, match=f"supply current of xlo is {-held_mean(110e-12) * 1e9:.6g} nA, not"):
        read_supplies(write_run(tmp_path, supplies=(100e-12, -110e-12)))


@pytest.mark.parametrize("old, new, message", [
    (HIGH, HIGH.replace("vddhi", "vdd"), "vddhi feeds the stscl_keep instances none, not xhi alone"),
    (LOW, LOW.replace("vddlo", "vddhi"), "vddhi feeds the stscl_keep instances xhi, xlo, not xhi alone"),
    ("vvddlo vddlo  0      {vdd}", "vvddlo vddlo  0      {vdd}\ncx vddlo 0 1f", "cx on vddlo"),
    ("let ihi = -i(vvddhi)", "let ihi = i(vvddhi)", "no line 'let ihi = -i(vvddhi)'"),
])
def test_supply_wired_otherwise(tmp_path, old, new, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_supplies(rewire(write_run(tmp_path), old, new))


# ------------------------------------------------------------ post script ---

def test_post_prints_each_figure_once(tmp_path):
    done = run_post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert len(names) == len(set(names))
    assert "largest supply current: xlo" in done.stdout


def test_post_supply_wired_otherwise(tmp_path):
    done = run_post(rewire(write_run(tmp_path), HIGH, HIGH.replace("vddhi", "vdd")))
    assert done.returncode != 0
    assert "vddhi feeds the stscl_keep instances none" in done.stderr
    assert not figures(done.stdout)


def test_post_figures(tmp_path):
    done = run_post(write_run(tmp_path, high=0.23, low=0.21))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"hold_ratio", "held_mV_q_high", "held_mV_q_low", "nn", "supply_nA"}
    assert found["nn"] == pytest.approx(NN, abs=1e-4)
    assert found["supply_nA"] == pytest.approx(held_mean(110e-12) * 1e9, rel=1e-4)
    assert found["held_mV_q_high"] == pytest.approx(230, abs=0.01)
    assert found["held_mV_q_low"] == pytest.approx(210, abs=0.01)
    assert found["hold_ratio"] == pytest.approx(0.21 / BOUND, abs=1e-4)


@pytest.mark.parametrize("ratio, meets", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("polarity", ["high", "low"])
def test_post_just_past_the_limit(tmp_path, ratio, meets, polarity):
    done = run_post(write_run(tmp_path, **{polarity: ratio * BOUND}))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)["hold_ratio"]
    assert printed == pytest.approx(ratio, abs=2e-4)
    assert (printed >= 1.0) == meets


def test_post_flipped(tmp_path):
    done = run_post(write_run(tmp_path, low=-0.2))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["hold_ratio"] == pytest.approx(-0.2 / BOUND, abs=1e-4)


@pytest.mark.parametrize("absent", [keep.WAVE_FILE, nfit.SWEEP_FILE, keep.LOG_FILE, keep.DECK_FILE])
def test_post_without_file(tmp_path, absent):
    (write_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


def test_post_nan(tmp_path):
    table = wave_table()
    table[-1, 3] = math.nan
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
    """benches/keep.sp at tt, 1.2 V, 25 C, iss 10n on the schematic: the post reads its files and both states hold."""
    schematic_run(ROOT / "benches" / "keep.sp", tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["hold_ratio"] > 1
    assert found["held_mV_q_high"] > 0 and found["held_mV_q_low"] > 0
    assert 0.05 < found["supply_nA"] < 0.2
