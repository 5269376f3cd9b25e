# ----------------------------------------------------------------------------
# test_bias.py                     tests of the bias bench measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import bias
from characterise.nfit import MeasurementError
from test_nfit import write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "bias.py"
ISS      = 10e-9
VDD      = 1.2
STEP     = 1e-6                    # s
POINTS   = 2001                    # 0 to 2 ms
FINALS   = {"vbn": 0.125, "vbn0": 0.122, "vbp": 0.929, "vbpl": 1.051}
SETTLES  = {"vbn": 81e-6, "vbn0": 89e-6, "vbp": 33e-6, "vbpl": 52e-6}
DECK     = ROOT / "benches" / "bias.sp"
CELL     = "xbias  iref vswref vbp vbpl vbn vbn0 0 0 vddcell 0 stscl_bias"


# ---------------------------------------------------------------- helpers ---

def wave_table(tail=1.02, ratio=91.0, gate_swing=0.301, keeper_swing=0.302, settles=None, points=POINTS,
               supply=26.2e-9):
    """A bench transient: each line sits at 0 V up to its settle time and at its final value after it."""
    index = np.arange(points)
    time = index * STEP
    vdd = np.minimum(index, 1) * VDD
    lines = [np.where(index <= round((settles or SETTLES)[name] / STEP), 0.0, FINALS[name]) for name in bias.LINES]
    columns = [time, vdd, *lines,
               vdd - gate_swing, vdd - keeper_swing,
               np.full(points, tail * ISS), np.full(points, ISS / ratio), np.minimum(index, 1) * supply]
    return np.column_stack(columns)


def write_run(folder, table=None, **changes):
    table = wave_table(**changes) if table is None else table
    write_table(folder / bias.WAVE_FILE, bias.WAVE_NAMES, table)
    write_log(folder, len(table))
    (folder / bias.DECK_FILE).write_text(DECK.read_text())
    return folder


def rewire(folder, old, new):
    path = folder / bias.DECK_FILE
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


def write_log(folder, rows):
    (folder / bias.LOG_FILE).write_text(f"Initial Transient Solution\n\nNo. of Data Rows : {rows}\n")


def read_run(folder):
    return bias.read_wave(folder / bias.WAVE_FILE, bias.logged_rows(folder / bias.LOG_FILE))


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_ISS": "10n", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD)}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def printed(folder, name):
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)[name]


def failed(folder, message, **changes):
    done = run_post(folder, **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)


# ---------------------------------------------------------------- figures ---

def test_figures_recovered(tmp_path):
    done = run_post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"tail_error_pct", "keeper_ratio", "swing_error_pct", "settle_us", "supply_nA",
                          "vbn_v", "vbn0_v", "vbp_v", "vbpl_v"}
    assert found["supply_nA"] == pytest.approx(26.2, rel=1e-6)
    assert found["tail_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert found["keeper_ratio"] == pytest.approx(91.0, rel=1e-6)
    assert found["swing_error_pct"] == pytest.approx(100 * 0.002 / 0.3, rel=1e-6)
    assert found["settle_us"] == pytest.approx(89.0, rel=1e-6)
    for name, final in FINALS.items():
        assert found[f"{name}_v"] == pytest.approx(final, rel=1e-6)


def test_measure_by_hand(tmp_path):
    result = bias.measure(read_run(write_run(tmp_path, tail=0.95, ratio=104.0, gate_swing=0.27)), ISS)
    assert result.tail_error_pct == pytest.approx(5.0, rel=1e-7)
    assert result.keeper_ratio == pytest.approx(104.0, rel=1e-7)
    assert result.swing_error_pct == pytest.approx(10.0, rel=1e-6)
    assert result.swings == pytest.approx({"gate": 0.27, "keeper": 0.302}, abs=1e-8)
    assert result.settles == pytest.approx(SETTLES, abs=1e-12)


# ----------------------------------------------------------------- limits ---

@pytest.mark.parametrize("tail, expected", [(1.099, 9.9), (1.101, 10.1), (0.901, 9.9), (0.899, 10.1)])
def test_tail_limit(tmp_path, tail, expected):
    found = printed(write_run(tmp_path, tail=tail), "tail_error_pct")
    assert found == pytest.approx(expected, rel=1e-6)
    assert (found <= 10) == (expected < 10)


@pytest.mark.parametrize("ratio, inside", [(80.0, True), (79.9, False), (125.0, True), (125.1, False)])
def test_keeper_limits(tmp_path, ratio, inside):
    found = printed(write_run(tmp_path, ratio=ratio), "keeper_ratio")
    assert found == pytest.approx(ratio, rel=1e-6)
    assert (80 <= found <= 125) == inside


@pytest.mark.parametrize("swing, expected", [(0.3 * 1.099, 9.9), (0.3 * 1.101, 10.1),
                                             (0.3 * 0.901, 9.9), (0.3 * 0.899, 10.1)])
def test_swing_limit(tmp_path, swing, expected):
    found = printed(write_run(tmp_path, gate_swing=swing, keeper_swing=0.3), "swing_error_pct")
    assert found == pytest.approx(expected, rel=1e-5)
    assert (found <= 10) == (expected < 10)


@pytest.mark.parametrize("settle_us", [499, 501])
def test_settle_limit(tmp_path, settle_us):
    settles = SETTLES | {"vbpl": settle_us * 1e-6}
    found = printed(write_run(tmp_path, settles=settles), "settle_us")
    assert found == pytest.approx(settle_us, abs=1e-6)
    assert (found <= 500) == (settle_us < 500)


# ---------------------------------------------------------- worst picking ---

@pytest.mark.parametrize("gate_swing, keeper_swing, worst", [(0.291, 0.318, "keeper"), (0.318, 0.291, "gate"),
                                                             (0.282, 0.309, "gate"), (0.309, 0.282, "keeper")])
def test_larger_swing_error(tmp_path, gate_swing, keeper_swing, worst):
    result = bias.measure(read_run(write_run(tmp_path, gate_swing=gate_swing, keeper_swing=keeper_swing)), ISS)
    assert result.swing_error_pct == pytest.approx(6.0, rel=1e-6)
    assert abs(result.swings[worst] - 0.3) == pytest.approx(0.018, abs=1e-8)


@pytest.mark.parametrize("latest", bias.LINES)
def test_latest_line(tmp_path, latest):
    others = [name for name in bias.LINES if name != latest]
    settles = dict(zip(others, [300e-6, 100e-6, 200e-6])) | {latest: 400e-6}
    found = printed(write_run(tmp_path, settles=settles), "settle_us")
    assert found == pytest.approx(400, abs=1e-6)


@pytest.mark.parametrize("offset, counted", [(0.019, False), (0.021, True), (-0.019, False), (-0.021, True)])
def test_settle_band(tmp_path, offset, counted):
    table = wave_table()
    column = 2 + bias.LINES.index("vbp")
    table[101:701, column] = FINALS["vbp"] * (1 + offset)
    result = bias.measure(read_run(write_run(tmp_path, table)), ISS)
    assert result.settle_us == pytest.approx(700 if counted else 89, abs=1e-6)


def test_never_outside(tmp_path):
    table = wave_table()
    for name in bias.LINES:
        table[:, 2 + bias.LINES.index(name)] = FINALS[name]
    assert bias.measure(read_run(write_run(tmp_path, table)), ISS).settle_us == 0


# ------------------------------------------------------------- undecided ---

@pytest.mark.parametrize("settle_us, decided", [(1799, True), (1801, False)])
def test_undecided_settle(tmp_path, settle_us, decided):
    folder = write_run(tmp_path, settles=SETTLES | {"vbn0": settle_us * 1e-6})
    if decided:
        assert printed(folder, "settle_us") == pytest.approx(settle_us, abs=1e-6)
    else:
        failed(folder, "undecided")


def test_still_moving_at_end(tmp_path):
    table = wave_table()
    column = 2 + bias.LINES.index("vbp")
    table[:, column] = FINALS["vbp"] * (1 + 0.5 * (1 - table[:, 0] / table[-1, 0]))
    failed(write_run(tmp_path, table), "undecided")


# ----------------------------------------------------------------- inputs ---

def test_missing_wave(tmp_path):
    (write_run(tmp_path) / bias.WAVE_FILE).unlink()
    failed(tmp_path, "no such file")


def test_missing_log(tmp_path):
    (write_run(tmp_path) / bias.LOG_FILE).unlink()
    failed(tmp_path, "no such file")


def test_log_without_count(tmp_path):
    (write_run(tmp_path) / bias.LOG_FILE).write_text("Initial Transient Solution\n")
    failed(tmp_path, "number of data rows")


def test_garbled_value(tmp_path):
    path = write_run(tmp_path) / bias.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, "not numeric")


def test_garbled_names(tmp_path):
    path = write_run(tmp_path) / bias.WAVE_FILE
    path.write_text(path.read_text().replace("i(vkeep)", "i(vload)", 1))
    failed(tmp_path, "names line")


@pytest.mark.parametrize("cut", [3, 60])
def test_truncated_line(tmp_path, cut):
    path = write_run(tmp_path) / bias.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    failed(tmp_path, "cut short")


def test_truncated_rows(tmp_path):
    path = write_run(tmp_path) / bias.WAVE_FILE
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-100]))
    failed(tmp_path, "but the log reports 2001")


@pytest.mark.parametrize("column", range(len(bias.WAVE_NAMES)))
def test_nan(tmp_path, column):
    table = wave_table()
    table[1000, column] = math.nan
    failed(write_run(tmp_path, table), "not finite")


@pytest.mark.parametrize("row", [2, 1000, POINTS - 1])
def test_time_falls(tmp_path, row):
    table = wave_table()
    table[[row - 1, row], 0] = table[[row, row - 1], 0]
    failed(write_run(tmp_path, table), "does not rise")


def test_time_repeats(tmp_path):
    table = wave_table()
    table[1000, 0] = table[999, 0]
    failed(write_run(tmp_path, table), "does not rise")


def test_time_not_from_zero(tmp_path):
    failed(write_run(tmp_path, wave_table()[1:]), "not at 0")


@pytest.mark.parametrize("column, message", [(8, "buffer supply current"), (9, "keeper tail current"),
                                             (10, "bias cell supply current")])
def test_current_sense(tmp_path, column, message):
    table = wave_table()
    table[:, column] = -table[:, column]
    failed(write_run(tmp_path, table), message)


def test_line_at_zero(tmp_path):
    table = wave_table()
    table[-1, 2 + bias.LINES.index("vbn0")] = 0.0
    failed(write_run(tmp_path, table), "band is empty")


# ----------------------------------------------------------------- supply ---

def test_supply_read_at_the_end(tmp_path):
    """The current at the end of the run, where the lines have settled, not a mean over the start-up."""
    table = wave_table()
    table[:1500, 10] = 80e-9
    assert bias.measure(read_run(write_run(tmp_path, table)), ISS).supply_na == pytest.approx(26.2, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    (CELL, CELL.replace("vddcell", "vdd"), "vddcell feeds the stscl_bias instances none, not xbias alone"),
    ("VCELL  vddcell 0", "VCELL  vddcell vdd", "vcell is not one voltage source from vddcell to 0"),
    ("VBUF   vdd     vddbuf  0", "VBUF   vddcell vddbuf  0", "VBUF on vddcell, which feeds only stscl_bias"),
    ("let icell = -i(vcell)", "let icell = -i(vdd)", "no line 'let icell = -i(vcell)'"),
])
def test_supply_wired_otherwise(tmp_path, old, new, message):
    failed(rewire(write_run(tmp_path), old, new), message)


def test_missing_deck(tmp_path):
    (write_run(tmp_path) / bias.DECK_FILE).unlink()
    failed(tmp_path, "no such file")


def test_post_prints_each_figure_once(tmp_path):
    done = run_post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert len(names) == len(set(names))


# ------------------------------------------------------------ environment ---

@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_ISS"])
def test_without_environment(tmp_path, name):
    failed(write_run(tmp_path), f"{name} is not set", **{name: None})


@pytest.mark.parametrize("text, message", [("ten", "not a SPICE number"), ("-10n", "not a positive current")])
def test_bad_current_setting(tmp_path, text, message):
    failed(write_run(tmp_path), message, SIGNOFF_ISS=text)


def test_current_setting_plain(tmp_path):
    found = figures(run_post(write_run(tmp_path, ratio=100.0), SIGNOFF_ISS="1e-8").stdout)
    assert found["keeper_ratio"] == pytest.approx(100.0, rel=1e-6)
