# ----------------------------------------------------------------------------
# test_nfit.py                     tests of the nn fit
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import nfit
from characterise.nfit import MeasurementError
from characterise.swing_load import run_ngspice

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "nfit.py"
CELLS    = {"stscl_nfit": ROOT / "cells" / "stscl_nfit" / "stscl_nfit.cdl",
            "stscl_buf":  ROOT / "cells" / "stscl_buf" / "stscl_buf.cdl"}
STEP     = 5e-3


# ---------------------------------------------------------------- helpers ---

def write_table(path, names, rows):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def exponential_sweep(nn, temp, vdd=1.2, start=1e-12):
    gate = np.linspace(0, vdd, round(vdd / STEP) + 1)
    return gate, start * np.exp(gate / (nn * nfit.thermal_voltage(temp)))


def write_sweep(path, gate, current):
    write_table(path, nfit.SWEEP_NAMES, zip(gate, current))
    return path


def schematic_run(deck, folder, process, temp, vdd, params=(), cells=()):
    """Run a bench deck on the schematic netlists at one corner, as signoff would."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = "".join(re.sub(r"(?m)^([Mm])", r"X\1", Path(path).read_text()) for path in [*CELLS.values(), *cells])
    (folder / "cells.spice").write_text(netlist)
    body = Path(deck).read_text().split("\n", 1)[1]
    text = "\n".join([f"* {Path(deck).name} at {process}, {temp:g} C, {vdd:g} V, schematic",
                      f".lib cornerMOSlv.lib mos_{process}",
                      ".include cells.spice",
                      f".temp {temp:g}",
                      f".param vdd={vdd:g} " + " ".join(f"{name}={value}" for name, value in params),
                      body])
    return run_ngspice(text, folder, "run.sp")


def two_point_nn(gate, current, temp, low, high):
    """nn by hand from the two sweep points nearest the two currents."""
    first = int(np.argmin(np.abs(np.log(current / low))))
    second = int(np.argmin(np.abs(np.log(current / high))))
    return (gate[second] - gate[first]) / (nfit.thermal_voltage(temp) * math.log(current[second] / current[first]))


# ------------------------------------------------------------------- fit ---

@pytest.mark.parametrize("nn", [1.3, 1.6])
@pytest.mark.parametrize("temp, vdd", [(25, 1.2), (125, 1.08)])
def test_known_nn_recovered(tmp_path, nn, temp, vdd):
    gate, current = exponential_sweep(nn, temp, vdd)
    fit = nfit.fit_slope(*nfit.read_sweep(write_sweep(tmp_path / "sweep.txt", gate, current), vdd), temp)
    assert fit.nn == pytest.approx(nn, rel=0.01)
    assert fit.points >= nfit.MIN_POINTS


def test_thermal_voltage_at_25c():
    assert nfit.thermal_voltage(25) == pytest.approx(25.6926e-3, rel=1e-5)


def test_wrong_temperature_misses():
    gate, current = exponential_sweep(1.4, 125)
    assert nfit.fit_slope(gate, current, 25).nn == pytest.approx(1.4 * 398.15 / 298.15, rel=1e-3)


# ----------------------------------------------------------- window edges ---

def placed_sweep(index, level):
    """An nn = 1.4 sweep at 25 C whose point at index carries exactly the level."""
    gate, current = exponential_sweep(1.4, 25)
    return gate, current * level / current[index]


@pytest.mark.parametrize("margin, counted", [(1.01, False), (0.99, True)])
def test_upper_edge(margin, counted):
    index = 60
    gate, current = placed_sweep(index, nfit.WINDOW_HIGH * margin)
    current[index + 1:] *= 3
    fit = nfit.fit_slope(gate, current, 25)
    assert fit.gate_high == gate[index if counted else index - 1]
    assert fit.nn == pytest.approx(1.4, rel=1e-6)


@pytest.mark.parametrize("margin, counted", [(0.99, False), (1.01, True)])
def test_lower_edge(margin, counted):
    index = 30
    gate, current = placed_sweep(index, nfit.WINDOW_LOW * margin)
    current[:index] *= 0.3
    fit = nfit.fit_slope(gate, current, 25)
    assert fit.gate_low == gate[index if counted else index + 1]
    assert fit.nn == pytest.approx(1.4, rel=1e-6)


@pytest.mark.parametrize("points, passes", [(10, True), (9, False)])
def test_fewest_points(points, passes):
    ratio = 100 ** (1 / (points - 0.5))
    current = nfit.WINDOW_LOW * ratio ** np.arange(points + 3)
    gate = STEP * np.arange(len(current))
    if passes:
        assert nfit.fit_slope(gate, current, 25).points == points
    else:
        with pytest.raises(MeasurementError, match="fewer than"):
            nfit.fit_slope(gate, current, 25)


@pytest.mark.parametrize("decades, passes", [(1.05, True), (0.95, False)])
def test_least_span(decades, passes):
    current = 5e-10 * 10 ** np.linspace(0, decades, 20)
    gate = STEP * np.arange(len(current))
    if passes:
        nfit.fit_slope(gate, current, 25)
    else:
        with pytest.raises(MeasurementError, match="decades"):
            nfit.fit_slope(gate, current, 25)


@pytest.mark.parametrize("error, passes", [(0.018, True), (0.022, False)])
def test_residual_bound(error, passes):
    gate, current = placed_sweep(50, 1e-9)
    current[50] *= math.exp(error)
    if passes:
        assert nfit.fit_slope(gate, current, 25).residual < nfit.MAX_RESIDUAL
    else:
        with pytest.raises(MeasurementError, match="residual"):
            nfit.fit_slope(gate, current, 25)


# ------------------------------------------------------------ bad sweeps ---

def good_file(tmp_path):
    return write_sweep(tmp_path / "sweep.txt", *exponential_sweep(1.4, 25))


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        nfit.read_sweep(tmp_path / "absent.txt", 1.2)


def test_empty_file(tmp_path):
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(MeasurementError, match="names line"):
        nfit.read_sweep(tmp_path / "sweep.txt", 1.2)


def test_garbled_names(tmp_path):
    path = good_file(tmp_path)
    path.write_text(path.read_text().replace("id", "i(vd)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        nfit.read_sweep(path, 1.2)


def test_garbled_value(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 41 is not numeric"):
        nfit.read_sweep(path, 1.2)


def test_truncated_rows(tmp_path):
    path = good_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n")
    with pytest.raises(MeasurementError, match="ends at"):
        nfit.read_sweep(path, 1.2)


@pytest.mark.parametrize("cut", [3, 10, 20])
def test_truncated_line(tmp_path, cut):
    path = good_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        nfit.read_sweep(path, 1.2)


@pytest.mark.parametrize("cut", [3, 10, 20])
def test_truncated_number(tmp_path, cut):
    path = good_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) - cut] + "\n")
    with pytest.raises(MeasurementError, match="not numeric|holds 1 values"):
        nfit.read_sweep(path, 1.2)


def test_nan(tmp_path):
    gate, current = exponential_sweep(1.4, 25)
    current[100] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        nfit.read_sweep(write_sweep(tmp_path / "sweep.txt", gate, current), 1.2)


def test_falling_current(tmp_path):
    gate, current = exponential_sweep(1.4, 25)
    current[[40, 41]] = current[[41, 40]]
    with pytest.raises(MeasurementError, match="does not rise"):
        nfit.read_sweep(write_sweep(tmp_path / "sweep.txt", gate, current), 1.2)


def test_negative_current(tmp_path):
    gate, current = exponential_sweep(1.4, 25)
    current[0] = -1e-12
    with pytest.raises(MeasurementError, match="not positive"):
        nfit.read_sweep(write_sweep(tmp_path / "sweep.txt", gate, current), 1.2)


def test_uneven_step(tmp_path):
    gate, current = exponential_sweep(1.4, 25)
    gate[50] += STEP / 4
    with pytest.raises(MeasurementError, match="fixed step"):
        nfit.read_sweep(write_sweep(tmp_path / "sweep.txt", gate, current), 1.2)


def test_sweep_to_other_supply(tmp_path):
    with pytest.raises(MeasurementError, match="ends at"):
        nfit.read_sweep(good_file(tmp_path), 1.08)


# ------------------------------------------------------------ post script ---

def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.2"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_nn(tmp_path):
    write_sweep(tmp_path / nfit.SWEEP_FILE, *exponential_sweep(1.3, 25))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^nn = 1\.300\d$", done.stdout)


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_post_without_corner(tmp_path, name):
    write_sweep(tmp_path / nfit.SWEEP_FILE, *exponential_sweep(1.3, 25))
    done = run_post(tmp_path, **{name: None})
    assert done.returncode != 0
    assert name in done.stderr
    assert "nn =" not in done.stdout


def test_post_garbled_temperature(tmp_path):
    write_sweep(tmp_path / nfit.SWEEP_FILE, *exponential_sweep(1.3, 25))
    assert run_post(tmp_path, SIGNOFF_TEMP="hot").returncode != 0


def test_post_without_sweep(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


# ------------------------------------------------ comparison, runs ngspice ---

def test_ngspice_fit_against_two_points(tmp_path):
    """benches/nfit.sp at tt, 1.2 V, 25 C on the schematic: the fit beside a hand calculation."""
    schematic_run(ROOT / "benches" / "nfit.sp", tmp_path, "tt", 25, 1.2)
    gate, current = nfit.read_sweep(tmp_path / nfit.SWEEP_FILE, 1.2)
    fit = nfit.fit_slope(gate, current, 25)
    hand = two_point_nn(gate, current, 25, 300e-12, 3e-9)
    assert fit.nn == pytest.approx(hand, rel=0.03)
    assert 1.0 < fit.nn < 2.0
