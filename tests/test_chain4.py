# ----------------------------------------------------------------------------
# test_chain4.py                   tests of the four-adder chain study
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import chain4, nfit
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "chain4.py"
VDD      = 1.2
NN       = 1.4
BOUND    = 4 * NN * nfit.thermal_voltage(25)
TD       = 120e-9
PERIOD   = 3 * TD
HALF     = PERIOD / 2
PERIODS  = 8
STEP     = PERIOD / 200
EDGE     = 100e-12
TEQ      = 0.4e-9
COLUMNS  = {name[2:-1]: index for index, name in enumerate(chain4.WAVE_NAMES)}

# The delay bench's carry delay of the schematic adder at tt and 10 nA, from
#   signoff sim signoff/stscl.toml delay --schematic --corner tt
# and the chain study's td from
#   signoff sim signoff/stscl.toml chain4 --schematic --at iss=10n,100n
# (each line copied from the run's printed figures).
REAL     = ROOT / "tests" / "cases" / "chain4_td.txt"


# ---------------------------------------------------------------- helpers ---

def clock(time, period=PERIOD):
    """CK: low for the first half of each period, high for the second."""
    phase = np.mod(time, period)
    return np.where(phase >= period / 2, VDD, 0.0)


def carry_in(time, period=PERIOD):
    """CI0: low until a quarter phase into the second period, then toggling every period."""
    start = period + period / 8
    count = np.floor((time - start) / period)
    return np.where(time < start, 0, np.mod(count, 2) == 0).astype(int)


def wave_table(swing=0.2, dips=None, period=PERIOD, periods=PERIODS, pulse_shift=0.0, wrong=None, residual=0.0):
    """chain_wave.txt: every output settles at once to swing in its logic sense.

    dips maps (chain, output, stage, bit) to (evaluated, held) swings of that
    output whenever it evaluates to bit. wrong names one (chain, output,
    stage) whose first counted evaluation ends in the wrong sense.
    """
    dips = dips or {}
    time = np.arange(0, periods * period + STEP / 2, STEP)
    ck = clock(time, period)
    bits = carry_in(time, period)
    columns = {"ck": ck, "ckb": VDD - ck,
               "ci0": VDD - 0.3 * (1 - bits), "ci0_n": VDD - 0.3 * bits}
    half = period / 2
    for prefix in ("e", "p"):
        for stage in range(chain4.STAGES):
            # stage k evaluates in phase k of each period counted from CK's rise
            first = half + stage * half
            value = {"co": np.zeros(time.shape), "s": np.zeros(time.shape)}
            for output in ("co", "s"):
                difference = np.zeros(time.shape)
                for number in range(periods + 1):
                    start = first + number * period
                    end = start + half
                    source = start - stage * half
                    bit = int(carry_in(np.array([source + half / 2]), period)[0])
                    if output == "s":
                        bit = 1 - bit
                    evaluated, held = dips.get((prefix, output, stage, bit), (swing, swing))
                    sign = 1 if bit else -1
                    if wrong == (prefix, output, stage) and number == 1:
                        sign = -sign
                    during = (time >= start) & (time < end)
                    after = (time >= end) & (time < end + half)
                    difference[during] = sign * evaluated
                    if prefix == "e":
                        joined = (time >= start) & (time < start + TEQ + 2 * STEP)
                        difference[joined] = residual
                    difference[after] = sign * np.interp(time[after], [end, end + half / 2, end + half],
                                                         [evaluated, held, evaluated])
                value[output] = difference
            carry, total = value["co"], value["s"]
            columns[f"{prefix}c{stage + 1}"] = VDD - np.clip(-carry, 0, None)
            columns[f"{prefix}c{stage + 1}_n"] = VDD - np.clip(carry, 0, None)
            columns[f"{prefix}s{stage}"] = VDD - np.clip(-total, 0, None)
            columns[f"{prefix}s{stage}_n"] = VDD - np.clip(total, 0, None)

    # stage 1 evaluates while CK is low, from the start of each period
    phase = np.mod(time - pulse_shift, period)
    columns["xe1.eqn"] = np.where(phase < TEQ, 0.0, VDD)
    return np.column_stack([time] + [columns[name[2:-1]] for name in chain4.WAVE_NAMES[1:]])


def td_table(delay=TD):
    """td_wave.txt: CI rises at 1 us and falls at 2 us, CO follows after delay."""
    marks = [moment + side for moment in (1e-6, 2e-6, 1e-6 + delay, 2e-6 + delay) for side in (-1e-12, 1e-12)]
    time = np.unique(np.concatenate([np.arange(0, 3e-6, 10e-9), marks]))
    ci = np.where((time >= 1e-6) & (time < 2e-6), 0.15, -0.15)
    co = np.where((time >= 1e-6 + delay) & (time < 2e-6 + delay), 0.15, -0.15)
    return np.column_stack([time, VDD + ci / 2, VDD - ci / 2, VDD + co / 2, VDD - co / 2])


def write_run(folder, table=None, td=None, printed_td=TD, printed=None, **changes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = wave_table(**changes) if table is None else table
    held = td_table() if td is None else td
    write_table(folder / chain4.TD_FILE, chain4.TD_NAMES, held)
    write_table(folder / chain4.WAVE_FILE, chain4.WAVE_NAMES, table)
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    lines = printed if printed is not None else [f"td_ns = {printed_td * 1e9:.6g}",
                                                  f"period_ns = {3 * printed_td * 1e9:.6g}"]
    log = [f"No. of Data Rows : {len(held)}", *lines, f"No. of Data Rows : {len(table)}",
           f"No. of Data Rows : {len(gate)}"]
    (folder / chain4.LOG_FILE).write_text("\n".join(log) + "\n")
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="25", SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def results(folder):
    table = chain4.read_wave(folder / chain4.WAVE_FILE, chain4.WAVE_NAMES,
                             chain4.analysis_rows(folder / chain4.LOG_FILE, chain4.ANALYSES)[chain4.WAVE_FILE])
    found = chain4.windows(table, VDD)
    return {chain: chain4.swings(table, found, prefix, chain) for chain, prefix in chain4.CHAINS.items()}


# ------------------------------------------------------------------ bound ---

@pytest.mark.parametrize("share, passes", [(0.99, False), (1.01, True)])
def test_swing_just_under_and_over_the_bound(tmp_path, share, passes):
    dip = {("e", "co", 2, 1): (share * BOUND, share * BOUND)}
    result = run_script(write_run(tmp_path, swing=0.25, dips=dip))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["eval_ratio"] == pytest.approx(share, abs=2e-3)
    assert (found["hold_ratio"] >= 1) == passes
    assert found["errors"] == 0


# ---------------------------------------------------------------- polarity ---

@pytest.mark.parametrize("high, low", [(0.16, 0.19), (0.19, 0.16)])
def test_unequal_polarities_in_both_orders(tmp_path, high, low):
    dips = {("e", "s", 1, 1): (high, high), ("e", "s", 1, 0): (low, low)}
    found = figures(run_script(write_run(tmp_path, swing=0.25, dips=dips)).stdout)
    assert found["eval_ratio_high"] == pytest.approx(high / BOUND, rel=1e-3)
    assert found["eval_ratio_low"] == pytest.approx(low / BOUND, rel=1e-3)
    assert found["eval_ratio"] == pytest.approx(min(high, low) / BOUND, rel=1e-3)


@pytest.mark.parametrize("evaluated, held", [(0.20, 0.15), (0.15, 0.20)])
def test_held_and_evaluated_least_are_taken_apart(tmp_path, evaluated, held):
    dips = {("p", "co", 3, 0): (evaluated, held)}
    found = figures(run_script(write_run(tmp_path, swing=0.25, dips=dips)).stdout)
    assert found["plain_eval_ratio_low"] == pytest.approx(evaluated / BOUND, rel=1e-3)
    assert found["plain_hold_ratio_low"] == pytest.approx(min(evaluated, held) / BOUND, rel=1e-3)
    assert found["plain_eval_ratio_high"] == pytest.approx(0.25 / BOUND, rel=1e-3)


def test_the_equalised_chain_is_read_apart_from_the_plain_one(tmp_path):
    dips = {("e", "co", 0, 1): (0.12, 0.12), ("p", "co", 0, 1): (0.18, 0.18)}
    found = figures(run_script(write_run(tmp_path, swing=0.25, dips=dips)).stdout)
    assert found["eval_ratio"] == pytest.approx(0.12 / BOUND, rel=1e-3)
    assert found["plain_eval_ratio"] == pytest.approx(0.18 / BOUND, rel=1e-3)


def test_a_wrong_value_is_counted_as_an_error(tmp_path):
    found = figures(run_script(write_run(tmp_path, wrong=("p", "s", 2))).stdout)
    assert found["plain_errors"] == 1
    assert found["errors"] == 0


def test_every_stage_and_output_is_read(tmp_path):
    found = results(write_run(tmp_path))
    for chain in chain4.CHAINS:
        seen = {(one.output, one.stage, one.bit) for one in found[chain]}
        assert seen == {(output, stage, bit) for output in ("co", "s")
                        for stage in range(chain4.STAGES) for bit in (0, 1)}


# ------------------------------------------------------------------ period ---

@pytest.mark.parametrize("share, passes", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_period_against_three_td(tmp_path, share, passes):
    result = run_script(write_run(tmp_path, td=td_table(TD * share), printed_td=TD * share))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "outside 3*td" in result.stderr


def test_a_printed_td_that_disagrees_with_the_waveform_fails(tmp_path):
    result = run_script(write_run(tmp_path, printed_td=TD * 1.02))
    assert result.returncode != 0
    assert "td_ns" in result.stderr


def test_a_figure_printed_twice_fails(tmp_path):
    lines = [f"td_ns = {TD * 1e9:.6g}", f"td_ns = {TD * 1e9:.6g}", f"period_ns = {3 * TD * 1e9:.6g}"]
    result = run_script(write_run(tmp_path, printed=lines))
    assert result.returncode != 0
    assert "2 times" in result.stderr


# --------------------------------------------------------------- equaliser ---

@pytest.mark.parametrize("residual", [0.0, 0.01])
def test_equaliser_pulse_width_and_join(tmp_path, residual):
    found = figures(run_script(write_run(tmp_path, residual=residual)).stdout)
    assert found["teq_ns"] == pytest.approx(TEQ * 1e9, abs=STEP * 1e9)
    assert found["join_mV"] == pytest.approx(residual * 1e3, abs=1e-3)


def test_an_equaliser_pulse_in_the_hold_fails(tmp_path):
    result = run_script(write_run(tmp_path, pulse_shift=HALF))
    assert result.returncode != 0
    assert "outside its evaluation" in result.stderr


# ------------------------------------------------------------- bad inputs ---

def test_a_truncated_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / chain4.WAVE_FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    result = run_script(folder)
    assert result.returncode != 0
    assert "cut short" in result.stderr or "rows" in result.stderr


def test_a_missing_wave_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / chain4.WAVE_FILE).unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_a_garbled_line_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / chain4.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(folder)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_a_chain_that_stops_before_a_whole_hold_fails(tmp_path):
    result = run_script(write_run(tmp_path, periods=1))
    assert result.returncode != 0


# ----------------------------------------------------------- second source ---

def test_study_td_against_the_delay_bench():
    """The chain study's td agrees with the delay bench's carry delay, as read from both runs."""
    rows = dict(line.split(" = ") for line in REAL.read_text().splitlines() if " = " in line)
    study, bench = float(rows["chain4.td_ns"]), float(rows["delay.carry_delay_ns"])
    assert study == pytest.approx(bench, rel=0.1)
