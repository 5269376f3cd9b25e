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
from characterise.swing_load import run_ngspice
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "hold.py"
CELLS    = [ROOT / "cells" / name / f"{name}.cdl" for name in ("stscl_bias", "stscl_keep", "stscl_fa")]
TAIL     = ROOT / "tests" / "cases" / "hold_tail_only.sp"
DECK     = ROOT / "benches" / "hold.sp"
HIGH     = "xhi    up dn up dn up dn shi shi_n cohi cohi_n vbp vbpl vbn vbn0 ck ckb vddhi vss stscl_fa"
LOW      = "xlo    dn up dn up dn up slo slo_n colo colo_n vbp vbpl vbn vbn0 ck ckb vddlo vss stscl_fa"
OPPOSITE = "xlhio  shio shio_n bh bl cohio cohio_n lshio lshio_n lcohio lcohio_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa"
SAME     = "xllos  slos slos_n bh bl colos colos_n lslos lslos_n lcolos lcolos_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa"
VDD      = 1.2
NN       = 1.4
BOUND    = 4 * NN * nfit.thermal_voltage(25)
EVAL     = 1e-6                    # s, CK starts to fall
EDGE     = 1e-9                    # s
FLIP     = 100e-9                  # s, from the edge to the input change
SLOPE    = 10e-9                   # s
STEP     = hold.HOLD_TIME / 4000
COLUMNS  = {name[2:-1]: index for index, name in enumerate(hold.WAVE_NAMES)}
LINES    = {"vbn": 0.35, "vbp": 0.93, "vbpl": 1.10}
EVALUATING = 20.2e-9               # A, each adder's supply current before the hold
COMMON   = VDD - 0.15              # V, the outputs' common mode, which only a jump moves


# ---------------------------------------------------------------- helpers ---

def bump(time, peak, height):
    """A triangular deviation of the given height, 2 ns wide, peaking at peak."""
    return np.interp(time, [peak - EDGE, peak, peak + EDGE], [0, height, 0], left=0, right=0)


def wave_table(held=None, evaluated=0.3, hold_time=hold.HOLD_TIME, evaluation=EVAL, flip=FLIP, steps=None,
               supplies=(220e-12, 210e-12), dips=None, jumps=None):
    """The deck's transient: evaluation up to EVAL, then the clock stops and each output relaxes.

    held maps (adder, output) to the swing at the end of the hold, in the
    sense of the state that the adder evaluated; the rest hold 0.25 V. The
    adders whose bits are 1 1 1 (hi, hio, his) hold S and CO high, and the
    others (lo, loo, los) hold them low. dips maps (adder, output) to (depth,
    time from the edge) of one triangular loss of swing, and jumps to (height,
    time from the edge) of one triangular move of both outputs together. The
    inputs start to change flip after the edge, or never for None. steps maps
    a bias line to (share of its level, time from the edge) of one triangular
    deviation. Each unloaded adder draws EVALUATING until the edge, and its
    current then falls to its value in supplies (hi, lo) with a time constant
    of 5 us.
    """
    held = held or {}
    steps = steps or {}
    dips = dips or {}
    jumps = jumps or {}
    end = evaluation + hold_time
    marks = [evaluation + EDGE] + [evaluation + at + side for _, at in (*steps.values(), *dips.values(),
                                                                         *jumps.values())
                                   for side in (-EDGE, 0, EDGE)]
    if flip is not None:
        marks += [evaluation + flip, evaluation + flip + SLOPE]
    time = np.unique(np.round(np.append(np.arange(0, end + STEP / 2, STEP), marks), 15))
    clock = np.interp(time, [0, evaluation, evaluation + EDGE, end], [VDD, VDD, 0, 0])
    columns = [time, clock, VDD - clock]

    fraction = np.clip((time - evaluation) / hold_time, 0, 1)
    for adder, bits in hold.ADDERS.items():
        for output in ("s", "co"):
            swing = evaluated + (held.get((adder, output), 0.25) - evaluated) * fraction
            depth, at = dips.get((adder, output), (0.0, 0.0))
            swing = swing - bump(time, evaluation + at, depth)
            height, at = jumps.get((adder, output), (0.0, 0.0))
            move = bump(time, evaluation + at, height)
            high, low = COMMON + swing / 2 + move, COMMON - swing / 2 + move
            columns += [high, low] if bits == (1, 1, 1) else [low, high]

    up = np.full(time.shape, VDD)
    if flip is not None:
        up = np.interp(time, [evaluation + flip, evaluation + flip + SLOPE], [VDD, VDD - hold.INPUT_STEP])
    columns += [up, 2 * VDD - hold.INPUT_STEP - up]

    for line, level in LINES.items():
        share, at = steps.get(line, (0.0, 0.0))
        peak = evaluation + at
        columns.append(level + bump(time, peak, share * level))

    after = np.clip(time - evaluation, 0, None)
    for current in supplies:
        columns.append(np.where(time <= evaluation, EVALUATING,
                                current + (EVALUATING - current) * np.exp(-after / 5e-6)))
    return np.column_stack(columns)


def held_mean(current, evaluation=EVAL):
    """A current that falls as wave_table's do, averaged by hand over the last 10 us of the hold."""
    start, end = 0.9 * hold.HOLD_TIME, hold.HOLD_TIME
    return current + (EVALUATING - current) * 5e-6 * (math.exp(-start / 5e-6) - math.exp(-end / 5e-6)) / (end - start)


def write_log(folder, *counts):
    (Path(folder) / hold.LOG_FILE).write_text("".join(f"No. of Data Rows : {count}\n" for count in counts))


def write_run(folder, table=None, **changes):
    table = wave_table(**changes) if table is None else table
    write_table(folder / hold.WAVE_FILE, hold.WAVE_NAMES, table)
    (folder / hold.DECK_FILE).write_text(DECK.read_text())
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    write_log(folder, len(table), len(gate))
    return folder


def read_wave(folder):
    rows = hold.analysis_rows(folder / hold.LOG_FILE, hold.ANALYSES)
    return hold.read_wave(folder / hold.WAVE_FILE, rows[hold.WAVE_FILE])


def read_run(folder, jump_window=None):
    return hold.held_outputs(read_wave(folder), VDD, jump_window)


def read_inputs(folder):
    table = read_wave(folder)
    pins = hold.deck_pins(folder / hold.DECK_FILE)
    hold.check_pins(pins)
    hold.check_loads(folder / hold.DECK_FILE, pins)
    start, end = hold.hold_window(table, VDD)
    return hold.check_inputs(table, start, end, VDD, pins)


def rewire(folder, line, original=HIGH):
    """The run's deck with one instance line of an adder replaced."""
    path = folder / hold.DECK_FILE
    text = path.read_text()
    assert text.count(original + "\n") == 1
    path.write_text(text.replace(original + "\n", line + "\n"))
    return folder


def read_supplies(folder):
    table = read_wave(folder)
    hold.check_supplies(folder / hold.DECK_FILE)
    _, end = hold.hold_window(table, VDD)
    return hold.held_supplies(table, end)


def read_steps(folder, iss=10e-9):
    table = read_wave(folder)
    start, end = hold.hold_window(table, VDD)
    return hold.bias_steps(table, start, end, hold.evaluation_scale(start, iss))


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ---------------------------------------------------------------- figures ---

def test_held_swings_recovered(tmp_path):
    held = {(adder, output): 0.20 + 0.005 * number
            for number, (adder, output) in enumerate((adder, output) for adder in hold.ADDERS for output in ("s", "co"))}
    start, end, found = read_run(write_run(tmp_path, held=held))
    assert start == pytest.approx(EVAL, abs=1e-15)
    assert end == pytest.approx(EVAL + hold.HOLD_TIME, rel=1e-12)
    assert {(one.adder, one.output): one.held for one in found} == pytest.approx(held, abs=1e-9)
    assert all(one.evaluated == pytest.approx(0.3, abs=1e-9) for one in found)
    assert {(one.adder, one.output): one.least for one in found} == pytest.approx(held, abs=1e-9)


@pytest.mark.parametrize("unloaded, loaded, worse", [(0.20, 0.22, "lo"), (0.22, 0.20, "loo")])
def test_least_of_loaded_and_unloaded(tmp_path, unloaded, loaded, worse):
    _, _, found = read_run(write_run(tmp_path, held={("lo", "co"): unloaded, ("loo", "co"): loaded}))
    least = hold.least_held(found)
    assert (least.adder, least.output) == (worse, "co")
    assert least.held == pytest.approx(0.20, abs=1e-9)
    assert hold.least_held(hold.of_kind(found, False)).held == pytest.approx(unloaded, abs=1e-9)
    assert hold.least_held(hold.of_kind(found, True)).held == pytest.approx(loaded, abs=1e-9)


@pytest.mark.parametrize("same, opposite, worse", [(0.21, 0.23, "his"), (0.23, 0.21, "hio")])
def test_least_of_the_two_load_phases(tmp_path, same, opposite, worse):
    _, _, found = read_run(write_run(tmp_path, held={("his", "s"): same, ("hio", "s"): opposite}))
    least = hold.least_held(found)
    assert (least.adder, least.output) == (worse, "s")
    assert least.name == f"S of A B CI = 1 1 1, loaded on the {hold.LOADS[worse]} phase"


@pytest.mark.parametrize("first, second, worse", [(0.12, 0.10, "hio"), (0.10, 0.12, "los")])
def test_least_during_the_hold(tmp_path, first, second, worse):
    """A dip that recovers before the end of the hold counts in the least swing during it, not in the held one."""
    dips = {("hio", "co"): (first, 5e-6), ("los", "s"): (second, 20e-6)}
    _, _, found = read_run(write_run(tmp_path, dips=dips))
    dip = hold.least_during(found)
    assert (dip.adder, dip.output) == (worse, {"hio": "co", "los": "s"}[worse])
    held_then = 0.3 + (0.25 - 0.3) * (5e-6 if worse == "hio" else 20e-6) / hold.HOLD_TIME
    assert dip.least == pytest.approx(held_then - 0.12, abs=1e-9)
    assert hold.least_held(found).held == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("rise, fall, largest", [(0.08, -0.06, "hio"), (0.06, -0.08, "his")])
def test_largest_common_mode_jump(tmp_path, rise, fall, largest):
    """The jump of the larger size is picked, whichever its sign, and keeps its sign."""
    jumps = {("hio", "co"): (rise, 1e-6), ("his", "co"): (fall, 2e-6)}
    _, _, found = read_run(write_run(tmp_path, jumps=jumps), jump_window=10e-6)
    jump = hold.largest_jump(found)
    assert (jump.adder, jump.output) == (largest, "co")
    assert jump.jump == pytest.approx(rise if largest == "hio" else fall, abs=1e-9)
    others = [one.jump for one in found if (one.adder, one.output) not in jumps]
    assert others == pytest.approx([0.0] * len(others), abs=1e-9)


@pytest.mark.parametrize("at, counted", [(9.9e-6, True), (10.1e-6, False)])
def test_common_mode_jump_window(tmp_path, at, counted):
    _, _, found = read_run(write_run(tmp_path, jumps={("loo", "s"): (0.05, at)}), jump_window=10e-6)
    assert hold.largest_jump(found).jump == pytest.approx(0.05 if counted else 0.0, abs=1e-9)


def test_common_mode_jump_not_a_swing(tmp_path):
    """Both outputs moving together leave the held swing as it is."""
    _, _, found = read_run(write_run(tmp_path, jumps={("hio", "co"): (0.2, 99.9e-6)}), jump_window=100e-6)
    one = next(one for one in found if (one.adder, one.output) == ("hio", "co"))
    assert one.jump == pytest.approx(0.2, abs=1e-9)
    assert one.least == pytest.approx(0.25, abs=1e-6)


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
    kept = {(adder, output): -0.25 for adder in hold.ADDERS for output in ("s", "co")}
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


# ----------------------------------------------------------------- inputs ---

def test_inputs_flipped(tmp_path):
    flipped = read_inputs(write_run(tmp_path))
    assert flipped == pytest.approx(EVAL + FLIP + SLOPE, abs=1e-15)


@pytest.mark.parametrize("flip", [-200e-9, -(SLOPE + EDGE)])
def test_inputs_flipped_before_the_hold(tmp_path, flip):
    """Inputs that change before the clock has stopped give each adder the other state to evaluate."""
    with pytest.raises(MeasurementError, match="adder hi evaluated A B CI = 0 0 0, not 1 1 1"):
        read_inputs(write_run(tmp_path, flip=flip))


def test_inputs_evaluated_swapped(tmp_path):
    table = wave_table()
    up, down = COLUMNS["up"], COLUMNS["dn"]
    table[:, [up, down]] = table[:, [down, up]]
    with pytest.raises(MeasurementError, match="adder hi evaluated A B CI = 0 0 0, not 1 1 1"):
        read_inputs(write_run(tmp_path, table))


def test_inputs_never_flip(tmp_path):
    with pytest.raises(MeasurementError, match="do not read the opposite state at the end of the hold"):
        read_inputs(write_run(tmp_path, flip=None))


@pytest.mark.parametrize("share, meets", [(hold.FLIP_SHARE - 0.001, True), (hold.FLIP_SHARE + 0.001, False)])
def test_inputs_flip_late(tmp_path, share, meets):
    folder = write_run(tmp_path, flip=share * hold.HOLD_TIME - SLOPE)
    if meets:
        assert read_inputs(folder) == pytest.approx(EVAL + share * hold.HOLD_TIME, abs=1e-15)
    else:
        with pytest.raises(MeasurementError, match="later than 10 us"):
            read_inputs(folder)


def test_inputs_flip_back_for_a_while(tmp_path):
    table = wave_table()
    back = (table[:, 0] > 50e-6) & (table[:, 0] < 50e-6 + 3 * STEP)
    table[back, COLUMNS["up"]], table[back, COLUMNS["dn"]] = VDD, VDD - hold.INPUT_STEP
    with pytest.raises(MeasurementError, match=r"reach the opposite state at 50\.[0-9]+ us"):
        read_inputs(write_run(tmp_path, table))


@pytest.mark.parametrize("line, message", [
    (HIGH.replace("up dn up", "dn up up", 1), "adder hi evaluated A B CI = 0 1 1, not 1 1 1"),
    (HIGH.replace("up dn up dn up dn", "up dn up dn up up", 1), "adder hi as the hold starts: CI and CI_N"),
    (HIGH.replace("up dn up", "up nb up", 1), "A_N of xhi is on nb, which the wave does not hold"),
    (HIGH.replace("shi_n", "slo_n", 1), "S_N of xhi is on slo_n, not on shi_n"),
    (HIGH.replace("vbpl vbn vbn0", "vbpl vbn0 vbn0", 1), "VBN of xhi is on vbn0, not on the line vbn"),
    (HIGH.replace(" vss stscl_fa", " stscl_fa", 1), "xhi is not an instance of stscl_fa with 18 pins"),
    ("* " + HIGH, "0 instance lines of xhi, not one")])
def test_inputs_wired_otherwise(tmp_path, line, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_inputs(rewire(write_run(tmp_path), line))


@pytest.mark.parametrize("line, message", [
    (LOW.replace("dn up dn up dn up", "dn up dn up up dn", 1), "adder lo evaluated A B CI = 0 0 1, not 0 0 0"),
    (LOW.replace("colo colo_n", "cohi colo_n", 1), "CO of xlo is on cohi, not on colo")])
def test_inputs_low_adder_wired_otherwise(tmp_path, line, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_inputs(rewire(write_run(tmp_path), line, LOW))


@pytest.mark.parametrize("old, line, message", [
    (OPPOSITE, OPPOSITE.replace(" ckb ck ", " ck ckb ", 1),
     "the load xlhio has CK and CKB on ck and ckb, not on the opposite phase of xhio, ckb and ck"),
    (SAME, SAME.replace(" ck ckb ", " ckb ck ", 1),
     "the load xllos has CK and CKB on ckb and ck, not on the same phase of xlos, ck and ckb"),
    (OPPOSITE, "* " + OPPOSITE, "xhio is to drive one load adder, but its outputs drive none"),
    (OPPOSITE, OPPOSITE.replace("shio shio_n bh bl cohio cohio_n", "cohio cohio_n bh bl shio shio_n", 1),
     "A of the load xlhio is on cohio, not on shio"),
    (SAME, SAME.replace("bh bl", "colos bl", 1), "B of the load xllos is driven by xlos"),
    (SAME, SAME + "\n" + SAME.replace("xllos", "xllos2", 1),
     "xlos is to drive one load adder, but its outputs drive xllos, xllos2"),
    (SAME, SAME + "\n" + SAME.replace("xllos", "xlhi", 1).replace("slos slos_n", "shi shi_n", 1),
     "xhi is to hold unloaded, but its outputs drive xlhi"),
    (SAME, SAME.replace(" vss stscl_fa", " stscl_fa", 1), "xllos is not an instance of stscl_fa with 18 pins")])
def test_loads_wired_otherwise(tmp_path, old, line, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_inputs(rewire(write_run(tmp_path), line, old))


def test_inputs_off_level(tmp_path):
    table = wave_table()
    table[:, COLUMNS["dn"]] -= 0.05
    with pytest.raises(MeasurementError, match="not the STSCL levels"):
        read_inputs(write_run(tmp_path, table))


# ------------------------------------------------------------------- bias ---

def test_bias_steady(tmp_path):
    steps = read_steps(write_run(tmp_path))
    assert [step.line for step in steps] == list(hold.BIAS_LINES)
    assert [step.before for step in steps] == pytest.approx(list(LINES.values()), abs=1e-9)
    assert all(step.percent == 0 for step in steps)


@pytest.mark.parametrize("shares", [(0.003, 0.005, 0.008), (0.003, 0.008, 0.005), (0.005, 0.003, 0.008),
                                    (0.005, 0.008, 0.003), (0.008, 0.003, 0.005), (0.008, 0.005, 0.003)])
def test_bias_worst_line(tmp_path, shares):
    changes = {line: (share, 2e-6) for line, share in zip(LINES, shares)}
    steps = read_steps(write_run(tmp_path, steps=changes))
    worst = hold.worst_step(steps)
    assert worst.line == list(LINES)[shares.index(0.008)]
    assert worst.percent == pytest.approx(0.8, abs=1e-6)
    assert worst.time == pytest.approx(EVAL + 2e-6, abs=1e-15)
    assert [step.percent for step in steps] == pytest.approx([100 * share for share in shares], abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("line", ["vbn", "vbpl"])
def test_bias_sign(tmp_path, sign, line):
    steps = read_steps(write_run(tmp_path, steps={line: (sign * 0.02, 0.5e-6)}))
    worst = hold.worst_step(steps)
    assert worst.line == line
    assert worst.deviation == pytest.approx(sign * 0.02 * LINES[line], abs=1e-9)
    assert worst.percent == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("at, counted", [(-0.9e-6, True), (9.9e-6, True), (10.1e-6, False), (30e-6, False)])
def test_bias_window_at_10n(tmp_path, at, counted):
    steps = read_steps(write_run(tmp_path, steps={"vbp": (0.05, at)}))
    assert hold.worst_step(steps).percent == pytest.approx(5 if counted else 0, abs=1e-6)


@pytest.mark.parametrize("at, counted", [(-0.09e-6, True), (0.99e-6, True), (1.01e-6, False), (5e-6, False)])
def test_bias_window_at_100n(tmp_path, at, counted):
    """At ten times the current the deck evaluates for 100 ns and the window shrinks alike."""
    folder = write_run(tmp_path, evaluation=EVAL / 10, flip=FLIP / 10, steps={"vbn": (-0.05, at)})
    assert hold.worst_step(read_steps(folder, iss=100e-9)).percent == pytest.approx(5 if counted else 0, abs=1e-6)


@pytest.mark.parametrize("at, percent", [(5e-6, 1.5), (50e-6, 0.0)])
def test_bias_reference_before_the_edge(tmp_path, at, percent):
    """A line that settles elsewhere is measured from its level before the edge, not from its final one."""
    table = wave_table()
    table[table[:, 0] >= EVAL + at, COLUMNS["vbp"]] *= 0.985
    line = {step.line: step for step in read_steps(write_run(tmp_path, table))}["vbp"]
    assert line.before == pytest.approx(LINES["vbp"], abs=1e-9)
    assert line.percent == pytest.approx(percent, abs=1e-6)


def test_bias_current_disagrees_with_the_deck(tmp_path):
    with pytest.raises(MeasurementError, match="deck evaluates for 0.1 us"):
        read_steps(write_run(tmp_path), iss=100e-9)


def test_bias_line_at_zero(tmp_path):
    table = wave_table()
    table[:, COLUMNS["vbpl"]] = 0
    with pytest.raises(MeasurementError, match="VBPL is 0 V before the edge"):
        read_steps(write_run(tmp_path, table))


@pytest.mark.parametrize("line", hold.BIAS_LINES)
def test_bias_column_missing(tmp_path, line):
    keep = [index for index, name in enumerate(hold.WAVE_NAMES) if name != f"v({line})"]
    table = wave_table()[:, keep]
    write_run(tmp_path, table)
    write_table(tmp_path / hold.WAVE_FILE, [hold.WAVE_NAMES[index] for index in keep], table)
    with pytest.raises(MeasurementError, match="names line"):
        read_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "names line" in done.stderr
    assert not figures(done.stdout)


# ----------------------------------------------------------------- supply ---

def test_supplies_by_hand(tmp_path):
    """Each adder's current over the last 10 us of the hold, long after the evaluating current has gone."""
    found = read_supplies(write_run(tmp_path, supplies=(200e-12, 230e-12)))
    assert found == pytest.approx({"hi": held_mean(200e-12), "lo": held_mean(230e-12)}, rel=1e-6)
    assert held_mean(200e-12) == pytest.approx(200e-12, rel=1e-6)


@pytest.mark.parametrize("supplies, largest", [((200e-12, 230e-12), "lo"), ((230e-12, 200e-12), "hi")])
def test_largest_supply(tmp_path, supplies, largest):
    found = read_supplies(write_run(tmp_path, supplies=supplies))
    assert hold.greatest(found) == (largest, pytest.approx(held_mean(230e-12), rel=1e-6))


def test_supply_window_ends_100us_after_the_edge(tmp_path):
    """A longer run is averaged up to 100 us after CK leaves its high level, not up to its end."""
    table = wave_table(hold_time=2 * hold.HOLD_TIME)
    table[table[:, 0] > EVAL + hold.HOLD_TIME + STEP, hold.WAVE_NAMES.index("ilo")] = 1e-9
    found = read_supplies(write_run(tmp_path, table))
    assert found["lo"] == pytest.approx(held_mean(210e-12), rel=1e-3)


def test_supply_not_settled(tmp_path):
    table = wave_table()
    column = hold.WAVE_NAMES.index("ilo")
    table[:, column] = 200e-12 * (1 + 3 * table[:, 0] / hold.HOLD_TIME)
    with pytest.raises(MeasurementError, match="supply current of xlo moves from .* so it has not settled"):
        read_supplies(write_run(tmp_path, table))


def test_supply_of_the_wrong_sense(tmp_path):
    table = wave_table()
    table[:, hold.WAVE_NAMES.index("ihi")] *= -1
    with pytest.raises(MeasurementError, match="supply current of xhi is -0.22"):
        read_supplies(write_run(tmp_path, table))


@pytest.mark.parametrize("old, new, message", [
    (HIGH, HIGH.replace("vddhi", "vdd"), "vddhi feeds the stscl_fa instances none, not xhi alone"),
    (LOW, LOW.replace("vddlo", "vddhi"), "vddhi feeds the stscl_fa instances xhi, xlo, not xhi alone"),
    ("vvddlo vddlo  0      {vdd}", "vvddlo vddlo  0      {vdd}\ncx vddlo 0 1f", "cx on vddlo"),
    ("let ilo = -i(vvddlo)", "let ilo = -i(vvdd)", "no line 'let ilo = -i(vvddlo)'"),
])
def test_supply_wired_otherwise(tmp_path, old, new, message):
    folder = write_run(tmp_path)
    path = folder / hold.DECK_FILE
    assert path.read_text().count(old) == 1
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_supplies(folder)


# ------------------------------------------------------------ post script ---

def test_post_prints_each_figure_once(tmp_path):
    done = run_post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert len(names) == len(set(names))


def test_post_supply_wired_otherwise(tmp_path):
    done = run_post(rewire(write_run(tmp_path), HIGH.replace("vddhi", "vdd")))
    assert done.returncode != 0
    assert "vddhi feeds the stscl_fa instances none" in done.stderr
    assert not figures(done.stdout)


def test_post_figures(tmp_path):
    done = run_post(write_run(tmp_path, held={("hi", "co"): 0.19, ("lo", "s"): 0.2}))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"swing_ratio", "swing_mV", "unloaded_ratio", "loaded_ratio", "dip_ratio",
                          "cm_jump_mV", "nn", "bias_step_pct", "supply_nA"}
    assert found["supply_nA"] == pytest.approx(held_mean(220e-12) * 1e9, rel=1e-4)
    assert "largest held supply current: xhi" in done.stdout
    assert found["bias_step_pct"] == 0
    assert found["nn"] == pytest.approx(NN, abs=1e-4)
    assert found["swing_mV"] == pytest.approx(190, abs=0.01)
    assert found["swing_ratio"] == pytest.approx(0.19 / BOUND, abs=1e-4)
    assert found["unloaded_ratio"] == pytest.approx(0.19 / BOUND, abs=1e-4)
    assert found["loaded_ratio"] == pytest.approx(0.25 / BOUND, abs=1e-4)
    assert found["dip_ratio"] == pytest.approx(0.19 / BOUND, abs=1e-4)
    assert found["cm_jump_mV"] == 0
    assert "least held swing: CO of A B CI = 1 1 1, unloaded" in done.stdout


def test_post_loaded_figures(tmp_path):
    """The gated swing is the least of all six adders; the jump is read within 10 us of the edge at 10 nA."""
    done = run_post(write_run(tmp_path, held={("los", "s"): 0.18}, dips={("hio", "co"): (0.2, 3e-6)},
                              jumps={("loo", "co"): (-0.07, 4e-6), ("his", "s"): (0.09, 12e-6)}))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["swing_ratio"] == pytest.approx(0.18 / BOUND, abs=1e-4)
    assert found["loaded_ratio"] == pytest.approx(0.18 / BOUND, abs=1e-4)
    assert found["unloaded_ratio"] == pytest.approx(0.25 / BOUND, abs=1e-4)
    held_then = 0.3 + (0.25 - 0.3) * 3e-6 / hold.HOLD_TIME
    assert found["dip_ratio"] == pytest.approx((held_then - 0.2) / BOUND, abs=1e-4)
    assert found["cm_jump_mV"] == pytest.approx(-70, abs=0.01)
    assert "least held swing: S of A B CI = 0 0 0, loaded on the same phase" in done.stdout
    assert "largest common-mode jump: CO of A B CI = 0 0 0, loaded on the opposite phase" in done.stdout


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


@pytest.mark.parametrize("absent", [hold.WAVE_FILE, nfit.SWEEP_FILE, hold.LOG_FILE, hold.DECK_FILE])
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


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_ISS"])
def test_post_without_setting(tmp_path, name):
    done = run_post(write_run(tmp_path), **{name: None})
    assert done.returncode != 0
    assert name in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("share, meets", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("line, sign", [("vbn", -1), ("vbp", 1)])
def test_post_bias_just_past_one_percent(tmp_path, share, meets, line, sign):
    done = run_post(write_run(tmp_path, steps={line: (sign * share, 0.2e-6)}))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)["bias_step_pct"]
    assert printed == pytest.approx(100 * share, abs=1e-4)
    assert (printed <= 1.0) == meets
    assert f"largest bias step: {line.upper()}" in done.stdout


@pytest.mark.parametrize("changes, message", [({"flip": None}, "opposite state at the end"),
                                              ({"flip": -200e-9}, "adder hi evaluated A B CI = 0 0 0")])
def test_post_inputs(tmp_path, changes, message):
    done = run_post(write_run(tmp_path, **changes))
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)


def test_post_load_wired_otherwise(tmp_path):
    done = run_post(rewire(write_run(tmp_path), "* " + OPPOSITE, OPPOSITE))
    assert done.returncode != 0
    assert "xhio is to drive one load adder, but its outputs drive none" in done.stderr
    assert not figures(done.stdout)


def test_post_wired_otherwise(tmp_path):
    done = run_post(rewire(write_run(tmp_path), HIGH.replace("up dn up dn up dn", "dn up dn up dn up", 1)))
    assert done.returncode != 0
    assert "adder hi evaluated A B CI = 0 0 0, not 1 1 1" in done.stderr
    assert not figures(done.stdout)


def test_post_current_disagrees_with_the_deck(tmp_path):
    done = run_post(write_run(tmp_path), SIGNOFF_ISS="100n")
    assert done.returncode != 0
    assert "deck evaluates" in done.stderr
    assert not figures(done.stdout)


# ------------------------------------------------------ deck on ngspice ---

DIVIDER = """cm_jump_divider: two held nodes kicked together through a coupling capacitor
* Each node holds C_HELD to ground and C_COUPLED to a clock that rises from 0
* to 1.08 V at 1 us; a 100 Gohm leak sets the nodes' level before the edge.
.param c_held = 20f
.param c_coupled = 2f
vclk clk 0 pwl(0 0 1u 0 1.001u 1.08)
vlev lev 0 1.05
rq  q   lev 100g
rqn qn  lev 100g
cq  q   0 {c_held}
cqn qn  0 {c_held}
ccq  q  clk {c_coupled}
ccqn qn clk {c_coupled}
.control
set wr_singlescale
set wr_vecnames
tran 1n 11u 0 1n
wrdata divider_wave.txt v(q) v(qn)
.endc
.end
"""


def test_common_mode_jump_against_a_capacitive_divider(tmp_path):
    """ngspice kicks two held nodes through 2 fF of 22 fF by 1.08 V: C_c/(C_c + C_h)*1.08 V = 98.18 mV by hand.

    The leak takes 2.2 ms to discharge the nodes, so they lose under 0.5% of
    the jump in the 10 us window. A jump of half or twice the size, or of the
    wrong sign, fails.
    """
    run_ngspice(DIVIDER, tmp_path, "divider.sp")
    table = np.loadtxt(tmp_path / "divider_wave.txt", skiprows=1)
    time, common = table[:, 0], (table[:, 1] + table[:, 2]) / 2
    jump = hold.common_mode_jump(time, common, 0.999e-6, 0.999e-6 + 10e-6)
    assert jump == pytest.approx(1.08 * 2 / 22, rel=0.01)

def test_deck_on_schematic(tmp_path):
    """benches/hold.sp at tt, 1.2 V, 25 C, iss 10n on the schematic: the post reads its files and both states hold."""
    schematic_run(ROOT / "benches" / "hold.sp", tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["swing_ratio"] > 1
    assert "bias_step_pct" in found
    assert 0.1 < found["supply_nA"] < 0.4


def test_tail_only_hold_loses_the_state(tmp_path):
    """The hold bench with the main loads left joined to VDD, which the design avoids, reads far below the bound."""
    schematic_run(TAIL, tmp_path, "tt", 25, VDD, [("iss", "10n")], CELLS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["swing_ratio"] < 0.1
