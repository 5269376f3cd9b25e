# ----------------------------------------------------------------------------
# test_chain.py                    tests of the 8-bit chain bench figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import chain, chain_words as words, nfit
from characterise.nfit import MeasurementError
from characterise.swing_load import run_ngspice
from characterise.timing import crossings
from test_nfit import exponential_sweep, write_sweep, write_table

ROOT         = Path(__file__).resolve().parent.parent
SCRIPT       = ROOT / "characterise" / "chain.py"
GENERATOR    = ROOT / "characterise" / "chain_words.py"
VDD          = 1.2
LOW          = VDD - 0.3                       # V, the STSCL low level
NN           = 1.4
TEMP         = 25
BOUND        = 4 * NN * nfit.thermal_voltage(TEMP)
TD           = 400e-9                          # s, A to CO of the held slice
HALF         = chain.PERIOD_RATIO * TD / 2
THALF        = 4e-6                            # s, the held slice's A toggles this often
HELD_EDGE    = THALF / 1000                    # s
SWING        = 0.25                            # V, every output at the end of its evaluation
HELD         = 0.22                            # V, every output at the middle of its hold
LINES        = {"vbn": 0.35, "vbn0": 0.30, "vbp": 0.93, "vbpl": 1.10}
CURRENTS     = {"imacro": 400e-9, "iregs": 5e-9, "ibiascopy": 40e-9, "icopies": 30e-9}

# Shares of a phase
GRID         = 1 / 40
CLOCK_EDGE   = 1 / 1000
OPERAND_EDGE = 1 / 200
SETTLE       = 0.4                             # an output reaches its evaluated swing
Z_DELAY      = 0.3
Z_EDGE       = 1 / 50
Q_DELAY      = 0.02
Q_EDGE       = 1 / 200
BUMP_AT      = 0.25
BUMP_EDGE    = 1 / 1000


# ---------------------------------------------------------------- helpers ---

def judged_and_lead():
    """(index, word) of every word the chain evaluates, lead-in words at negative indices."""
    return [(number - len(words.LEAD), word) for number, word in enumerate(words.all_words())]


def ripple(word):
    """(sum, carry out) of every bit of a word, from bit 0."""
    a, b, carry = word
    found = []
    for bit in range(words.BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        found.append((x ^ y ^ carry, (x & y) | (carry & (x ^ y))))
        carry = found[-1][1]
    return found


def levels(changes, initial):
    """Knots of a level that starts at initial and moves to each value at each time over each ramp.

    changes holds (time, value, ramp), in time order.
    """
    times, values, level = [0.0], [initial], initial
    for moment, value, ramp in changes:
        if value == level:
            continue
        times += [moment, moment + ramp]
        values += [level, value]
        level = value
    return times, values


def pair(knots):
    """True and complement knots of a pair at the STSCL levels, from knots of its logic value."""
    times, values = knots
    return ((times, [LOW + 0.3 * value for value in values]),
            (times, [VDD - 0.3 * value for value in values]))


def split(knots):
    """True and complement knots of an output pair from knots of its difference, the high side at VDD."""
    times, values = knots
    return ((times, [VDD - max(-value, 0.0) for value in values]),
            (times, [VDD - max(value, 0.0) for value in values]))


def clock_knots(half, end):
    changes, number = [], 0
    while words.phase_start(number, half) + CLOCK_EDGE * half < end:
        changes.append((words.phase_start(number, half), VDD if number % 2 == 0 else 0.0, CLOCK_EDGE * half))
        number += 1
    return levels(changes, 0.0)


def held_knots(end, delay, held_end=None):
    """ha, ha_n, hco, hco_n: A rises every other THALF from low, CO follows a delay later.

    A stops toggling where CO could not follow it before held_end (end if
    None), so every A edge has its CO edge inside the run.
    """
    last = end if held_end is None else held_end
    inputs, outputs, number = [], [], 1
    while number * THALF + delay + HELD_EDGE < last:
        value = number % 2
        inputs.append((number * THALF, value, HELD_EDGE))
        outputs.append((number * THALF + delay, value, HELD_EDGE))
        number += 1
    return (*pair(levels(inputs, 0)), *pair(levels(outputs, 0)))


def output_knots(bit, carry, half, evaluated, held, flipped):
    """Knots of the difference of the sum (carry False) or carry out of one bit over every word.

    Each evaluation moves from the last level to its swing by SETTLE of the
    phase and holds it to the end; over the hold the swing dips linearly to
    the held value at the middle and comes back by its end.
    """
    name = ("CO" if bit == words.BITS - 1 else f"C{bit + 1}") if carry else f"S{bit}"
    times, values = [], []
    for index, word in judged_and_lead():
        logic = ripple(word)[bit][1 if carry else 0]
        sign = 1 if logic else -1
        if (name, index) in flipped:
            sign = -sign
        top = evaluated.get((name, index), SWING)
        low = held.get((name, index), HELD)
        start = words.phase_start(words.phase(bit, index), half)
        if not times:
            times, values = [0.0], [sign * top]
        times += [start + SETTLE * half, start + half, start + 1.5 * half, start + 2 * half]
        values += [sign * top, sign * top, sign * low, sign * top]
    return times, values


def bump_knots(line, bumps, half):
    """A bias line at its quiet level with rectangular bumps, each (line, phase, height, width share)."""
    quiet = LINES[line]
    times, values = [0.0], [quiet]
    edge = BUMP_EDGE * half
    for name, number, height, width in sorted(bumps, key=lambda bump: bump[1]):
        if name != line:
            continue
        start = words.phase_start(number, half) + BUMP_AT * half
        times += [start, start + edge, start + width * half, start + width * half + edge]
        values += [quiet, quiet + height, quiet + height, quiet]
    return times, values


def chain_knots(half=HALF, end=None, running_td=TD, held_end=None, evaluated=None, held=None, flipped=(),
                wrong=(), stuck=None, late=None, z_edges=None, bumps=(), currents=None):
    """Knots of every chain_wave.txt column of an ideal run at a half-period, and its end.

    evaluated and held map (output name, word) to that output's swings;
    flipped lists (output name, word) that evaluate in the wrong sense.
    wrong lists (bit, word) whose register captures the wrong value, stuck
    maps (bit, word) to the level that the register holds instead, and the
    register of bit late changes one phase after its sample. z_edges maps
    (bit, word) to the ramp of that Z edge in s.
    """
    evaluated, held, stuck, z_edges = evaluated or {}, held or {}, stuck or {}, z_edges or {}
    end = (words.stop_phase() + words.FIRST_EDGE) * half if end is None else end
    knots = {}

    ck = clock_knots(half, end)
    knots["ck"], knots["ckb"] = ck, (ck[0], [VDD - value for value in ck[1]])
    knots["ha"], knots["ha_n"], knots["hco"], knots["hco_n"] = held_knots(end, running_td, held_end)

    # operands
    every = judged_and_lead()
    for bit in range(words.BITS):
        for port, shift in (("a", 0), ("b", 1)):
            changes = [(words.phase_start(words.phase(bit, index), half) - words.CHANGE * half,
                        (word[shift] >> bit) & 1, OPERAND_EDGE * half) for index, word in every]
            knots[f"{port}{bit}"], knots[f"{port}_n{bit}"] = pair(levels(changes[1:], changes[0][1]))
    changes = [(words.phase_start(words.phase(0, index), half) - words.CHANGE * half, word[2], OPERAND_EDGE * half)
               for index, word in every]
    knots["ci"], knots["ci_n"] = pair(levels(changes[1:], changes[0][1]))

    # sums and carries
    for bit in range(words.BITS):
        total = output_knots(bit, False, half, evaluated, held, flipped)
        knots[f"xadd.xs{bit}_s"], knots[f"xadd.xs{bit}_s_n"] = split(total)
        true, complement = carry_nets(bit)
        knots[true], knots[complement] = split(output_knots(bit, True, half, evaluated, held, flipped))

    # converters and registers
    for bit in range(words.BITS):
        values = [(index, ripple(word)[bit][0]) for index, word in every]
        changes = [(words.phase_start(words.phase(bit, index), half) + Z_DELAY * half, VDD * value,
                    z_edges.get((bit, index), Z_EDGE * half)) for index, value in values]
        knots[f"z{bit}"] = levels(changes[1:], changes[0][1])
        changes = []
        for index, value in values:
            moment = words.phase_start(words.sample_phase(bit, index), half) + Q_DELAY * half
            if bit == late:
                moment += half
            level = VDD * (1 - value if (bit, index) in wrong else value)
            changes.append((moment, stuck.get((bit, index), level), Q_EDGE * half))
        knots[f"q{bit}"] = levels(changes, 0.0)

    for line in LINES:
        knots[f"xadd.{line}"] = bump_knots(line, bumps, half)
    for name, value in (currents or CURRENTS).items():
        knots[name] = ([0.0], [value])
    return knots, end


def carry_nets(bit):
    return ("co", "co_n") if bit == words.BITS - 1 else (f"xadd.c{bit + 1}", f"xadd.c_n{bit + 1}")


def column_name(name):
    return name[2:-1] if name.startswith("v(") else name


def sampled(knots, names, end, step):
    """A wrdata table of the named columns on a uniform grid joined with every knot."""
    marks = [moment for times, _ in knots.values() for moment in times]
    grid = np.concatenate([np.arange(0, end + step / 2, step), marks])
    grid = grid[(grid >= 0) & (grid <= end)]
    time = np.unique([float(f"{moment:.8e}") for moment in grid])
    columns = [time]
    for name in names[1:]:
        times, values = knots[column_name(name)]
        columns.append(np.interp(time, times, values))
    return np.column_stack(columns)


def chain_table(half=HALF, names=chain.WAVE_NAMES, **changes):
    knots, end = chain_knots(half, **changes)
    return sampled(knots, names, end, GRID * half)


def td_table(delay=TD):
    """td_wave.txt: the chain's clocks still, A of the held slice rises at THALF and falls at 2*THALF."""
    end = 3 * THALF
    knots = dict(zip(("ha", "ha_n", "hco", "hco_n"), held_knots(end, delay)))
    for line, level in LINES.items():
        knots[f"xadd.{line}"] = ([0.0], [level])
    return sampled(knots, chain.TD_NAMES, end, THALF / 500)


def log_lines(held, table, sweep, printed_td=TD, half=HALF):
    return [f"No. of Data Rows : {len(held)}", f"td_ns = {printed_td * 1e9:.7g}",
            f"period_ns = {2 * half * 1e9:.7g}", f"No. of Data Rows : {len(table)}",
            f"No. of Data Rows : {len(sweep)}"]


def write_run(folder, table=None, still=None, deck=None, log=None, **changes):
    """An ideal run folder of the chain bench, with the changes that chain_knots takes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = chain_table(**changes) if table is None else table
    still = td_table() if still is None else still
    write_table(folder / chain.TD_FILE, chain.TD_NAMES, still)
    write_table(folder / chain.WAVE_FILE, chain.WAVE_NAMES, table)
    gate, current = exponential_sweep(NN, TEMP)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    (folder / chain.DECK_FILE).write_text(words.chain_deck() if deck is None else deck)
    lines = log_lines(still, table, gate) if log is None else log
    (folder / chain.LOG_FILE).write_text("\n".join(lines) + "\n")
    return folder


def measure(folder):
    return chain.measure(folder, TEMP, VDD)


def reported(folder):
    """The figures that chain.py prints for a run folder, read in this process."""
    lines = chain.report(measure(folder), TEMP)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", "\n".join(lines))}


def run_script(folder, script=SCRIPT, arguments=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(TEMP), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def edit_deck(old, new):
    """The generated chain deck with exactly one line replaced, or left out for new None."""
    text = words.chain_deck()
    lines = text.splitlines()
    matches = [number for number, line in enumerate(lines) if line == old]
    assert len(matches) == 1
    if new is None:
        del lines[matches[0]]
    else:
        lines[matches[0]] = new
    return "\n".join(lines) + "\n"


def deck_line(name):
    found = [line for line in words.chain_deck().splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


def tail_error(height, width):
    """Charge error of one phase in percent, by hand, for a rectangular VBN step of a width share."""
    return 100 * width * (math.exp(height / (NN * nfit.thermal_voltage(TEMP))) - 1)


# -------------------------------------------------------------- ideal run ---

def test_ideal_run_has_no_errors_and_the_hand_hold_ratio(tmp_path):
    """Every word right, and hold_ratio = 0.22 V over 4*1.4*25.693 mV = 1.5291 by hand."""
    done = run_script(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["errors"] == 0
    assert found["wrong_evaluations"] == 0
    assert found["nn"] == pytest.approx(NN, abs=1e-4)
    assert found["hold_ratio"] == pytest.approx(0.22 / (4 * 1.4 * 0.0256926), abs=2e-4)
    assert found["hold_ratio"] == pytest.approx(1.5291, abs=2e-4)
    assert found["hold_ratio_high"] == found["hold_ratio_low"] == found["hold_ratio"]
    assert found["eval_ratio"] == pytest.approx(SWING / BOUND, abs=2e-4)
    assert found["period_ratio"] == pytest.approx(3, abs=1e-4)
    assert found["td_still_ns"] == pytest.approx(TD * 1e9, rel=1e-4)
    assert found["td_running_ns"] == pytest.approx(TD * 1e9, rel=1e-4)
    assert found["z_rise_ns"] == pytest.approx(0.6 * Z_EDGE * HALF * 1e9, rel=1e-3)
    assert found["z_fall_ns"] == pytest.approx(0.6 * Z_EDGE * HALF * 1e9, rel=1e-3)
    assert found["bias_step_pct"] == 0
    assert found["tail_charge_pct"] == 0


def test_ideal_run_currents(tmp_path):
    """stscl = 40 nA + 8*30 nA = 280 nA, so the converters take 400 - 280 = 120 nA."""
    found = reported(write_run(tmp_path))
    assert found["macro_nA"] == pytest.approx(400, rel=1e-4)
    assert found["stscl_nA"] == pytest.approx(280, rel=1e-4)
    assert found["converter_nA"] == pytest.approx(120, rel=1e-4)
    assert found["register_nA"] == pytest.approx(5, rel=1e-4)
    assert found["converter_register_nA"] == pytest.approx(125, rel=1e-4)


def test_every_word_is_read_as_its_sum(tmp_path):
    result = measure(write_run(tmp_path))
    assert [word.read for word in result["words"]] == [words.result(word)[0] | words.result(word)[1] << 8
                                                       for word in words.WORDS]
    assert len(result["outputs"]) == 2 * words.BITS * len(words.WORDS)


# ----------------------------------------------------------------- errors ---

@pytest.mark.parametrize("wrong, flipped", [([(0, 4)], []), ([(7, 11)], []), ([], [("CO", 9)])],
                         ids=["Q0", "Q7", "CO"])
def test_one_wrong_word_is_one_error(tmp_path, wrong, flipped):
    result = measure(write_run(tmp_path, wrong=wrong, flipped=flipped))
    wrong_words = [word.index for word in result["words"] if word.wrong]
    assert wrong_words == [wrong[0][1] if wrong else flipped[0][1]]
    assert chain.errors(result["words"]) == 1
    assert reported(tmp_path)["errors"] == 1


@pytest.mark.parametrize("share", [0.5, 0.6, 0.85])
def test_a_register_left_mid_rail_is_an_error(tmp_path, share):
    """Word 5 sums to 0xFF; Q3 stays at share*VDD through its read, so it is undecided."""
    result = measure(write_run(tmp_path, stuck={(3, 5): share * VDD}))
    assert chain.errors(result["words"]) == 1
    assert result["words"][5].undecided == ["Q3"]


def test_a_register_that_samples_half_a_period_late_fails(tmp_path):
    """Q2 changes just after CKB rises, the clock of the odd bits, so each read finds the word before."""
    result = measure(write_run(tmp_path, late=2))
    wrong = [word.index for word in result["words"] if word.wrong]
    assert wrong
    assert all(word.read ^ word.expected == 1 << 2 for word in result["words"] if word.wrong)
    assert {bit for bit, _ in result["strays"]} == {2}
    printed = reported(tmp_path)
    assert printed["errors"] == len(wrong)
    assert printed["stray_changes"] == len(result["strays"])


# ----------------------------------------------------------------- period ---

@pytest.mark.parametrize("share, passes", [(1.06, False), (0.94, False), (1.049, True), (0.951, True),
                                           (1.051, False), (0.949, False)])
def test_check_period_against_three_td(share, passes):
    if passes:
        assert chain.check_period(3 * TD * share, TD) == pytest.approx(3 * share, rel=1e-12)
    else:
        with pytest.raises(MeasurementError, match="outside 3\\*td"):
            chain.check_period(3 * TD * share, TD)


@pytest.mark.parametrize("share", [1.06, 0.94])
def test_a_running_td_six_percent_off_fails(tmp_path, share):
    """The held slice is slower or faster while the chain runs, so the period is 6% off 3*td."""
    done = run_script(write_run(tmp_path, running_td=TD / share))
    assert done.returncode == 1
    assert "outside 3*td" in done.stderr
    assert not figures(done.stdout)


# ------------------------------------------------------------- bad inputs ---

def test_fewer_rows_than_the_log_reports_fails(tmp_path):
    table = chain_table()
    held, gate = td_table(), exponential_sweep(NN, TEMP)[0]
    write_run(tmp_path, table=table[:-10], log=log_lines(held, table, gate))
    with pytest.raises(MeasurementError, match="but the log reports"):
        measure(tmp_path)


def test_a_wave_cut_inside_a_line_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / chain.WAVE_FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="cut short"):
        measure(folder)


def test_a_wave_that_ends_before_the_last_read_fails(tmp_path):
    """The last read, of Q7 for word 15, lies 42.2 phases from t = 0; the run ends at 42."""
    last = words.read_time(words.BITS - 1, len(words.WORDS) - 1)
    assert last == pytest.approx(42.2)
    table = chain_table(end=42 * HALF)
    with pytest.raises(MeasurementError, match="before the last word is read"):
        measure(write_run(tmp_path, table=table))


@pytest.mark.parametrize("name", [chain.TD_FILE, chain.WAVE_FILE, nfit.SWEEP_FILE, chain.DECK_FILE,
                                  chain.LOG_FILE])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        measure(folder)
    done = run_script(folder)
    assert done.returncode == 1 and "no such file" in done.stderr


@pytest.mark.parametrize("name", [chain.TD_FILE, chain.WAVE_FILE])
def test_a_garbled_line_fails(tmp_path, name):
    folder = write_run(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        measure(folder)


def test_a_garbled_printed_figure_fails(tmp_path):
    table, held, gate = chain_table(), td_table(), exponential_sweep(NN, TEMP)[0]
    lines = log_lines(held, table, gate)
    lines[2] = "period_ns = 3.6e-07x"
    with pytest.raises(MeasurementError, match="not a finite number"):
        measure(write_run(tmp_path, table=table, still=held, log=lines))


# ------------------------------------------------------------------ picks ---

@pytest.mark.parametrize("high, low", [(0.16, 0.19), (0.19, 0.16)])
def test_least_held_swing_polarity_apart_in_both_orders(tmp_path, high, low):
    """S0 of word 1 holds a 1 (sum 0xFF) and S0 of word 2 a 0 (sum 0x00)."""
    found = reported(write_run(tmp_path, held={("S0", 1): high, ("S0", 2): low}))
    assert found["hold_ratio_high"] == pytest.approx(high / BOUND, abs=2e-4)
    assert found["hold_ratio_low"] == pytest.approx(low / BOUND, abs=2e-4)
    assert found["hold_ratio"] == pytest.approx(min(high, low) / BOUND, abs=2e-4)
    assert found["eval_ratio"] == pytest.approx(SWING / BOUND, abs=2e-4)


@pytest.mark.parametrize("first, second", [(0.18, 0.21), (0.21, 0.18)])
def test_least_evaluated_swing_in_both_orders(tmp_path, first, second):
    """C4 of word 3 and CO of word 12 each end their evaluation at a swing of their own."""
    found = reported(write_run(tmp_path, evaluated={("C4", 3): first, ("CO", 12): second}))
    assert found["eval_ratio"] == pytest.approx(min(first, second) / BOUND, abs=2e-4)


def test_a_wrong_evaluation_is_counted(tmp_path):
    found = reported(write_run(tmp_path, flipped=[("S5", 7)]))
    assert found["wrong_evaluations"] == 1
    assert found["eval_ratio"] < 0


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_worst_z_transition_in_both_orders(tmp_path, first, second):
    """Z2 rises for word 5 and Z6 for word 3, each over a ramp of its own; 20% to 80% is 0.6 of it."""
    ramp = Z_EDGE * HALF
    found = reported(write_run(tmp_path, z_edges={(2, 5): first * ramp, (6, 3): second * ramp}))
    assert found["z_rise_ns"] == pytest.approx(0.6 * 3 * ramp * 1e9, rel=1e-3)
    assert found["z_fall_ns"] == pytest.approx(0.6 * ramp * 1e9, rel=1e-3)
    assert found["z_transition_ns"] == found["z_rise_ns"]


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_largest_bias_step_of_a_line_in_both_orders(tmp_path, first, second):
    bumps = [("vbn", 10, first, 0.2), ("vbn", 20, second, 0.2)]
    found = reported(write_run(tmp_path, bumps=bumps))
    assert found["bias_step_pct_vbn"] == pytest.approx(100 * 5e-3 / LINES["vbn"], rel=1e-3)
    assert found["bias_step_pct_vbp"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_largest_bias_step_across_lines_in_both_orders(tmp_path, order):
    """3 mV on VBN is 0.857%, more than 5 mV on VBP (0.538%), though the larger in volts."""
    bumps = [("vbn", 10, 3e-3, 0.2), ("vbp", 11, 5e-3, 0.2)]
    found = reported(write_run(tmp_path, bumps=bumps[::-1] if order else bumps))
    assert found["bias_step_pct"] == pytest.approx(100 * 3e-3 / 0.35, rel=1e-3)
    assert found["bias_step_pct_vbp"] == pytest.approx(100 * 5e-3 / 0.93, rel=1e-3)


def test_tail_charge_of_one_step_by_hand(tmp_path):
    """10 mV over a third of phase 12: 100/3*(exp(10 mV/(1.4*UT)) - 1) = 10.68% by hand."""
    found = reported(write_run(tmp_path, bumps=[("vbn", 12, 10e-3, 1 / 3)]))
    assert tail_error(10e-3, 1 / 3) == pytest.approx(10.683, abs=1e-3)
    assert found["tail_charge_pct"] == pytest.approx(tail_error(10e-3, 1 / 3), rel=2e-3)


@pytest.mark.parametrize("first, second, expected", [(8e-3, -10e-3, 7.4725), (-10e-3, 8e-3, 7.4725),
                                                     (8e-3, -12e-3, -8.5101), (-12e-3, 8e-3, -8.5101)])
def test_largest_tail_charge_error_in_both_orders(tmp_path, first, second, expected):
    """Over 0.3 of a phase +8 mV gives +7.47%, -10 mV -7.28% and -12 mV -8.51%; the larger stays with its sign."""
    bumps = [("vbn", 14, first, 0.3), ("vbn", 30, second, 0.3)]
    found = reported(write_run(tmp_path, bumps=bumps))
    assert max(tail_error(first, 0.3), tail_error(second, 0.3), key=abs) == pytest.approx(expected, abs=1e-4)
    assert found["tail_charge_pct"] == pytest.approx(expected, rel=2e-3)


# ------------------------------------------------------------------- deck ---

def test_the_generated_deck_passes_the_deck_checks(tmp_path):
    folder = write_run(tmp_path)
    found = chain.check_registers(folder / chain.DECK_FILE)
    assert sorted(found) == [f"z{bit}" for bit in range(words.BITS)]
    chain.check_held_slice(folder / chain.DECK_FILE)


def test_a_register_on_the_wrong_clock_fails(tmp_path):
    old = deck_line("xreg3")
    write_run(tmp_path, deck=edit_deck(old, old.replace(" ckb ", " ck ")))
    with pytest.raises(MeasurementError, match="samples Z3 on CK, not on CKB"):
        chain.check_registers(tmp_path / chain.DECK_FILE)


def test_a_missing_register_fails(tmp_path):
    write_run(tmp_path, deck=edit_deck(deck_line("xreg5"), None))
    with pytest.raises(MeasurementError, match="no register takes Z5"):
        chain.check_registers(tmp_path / chain.DECK_FILE)
    assert run_script(tmp_path).returncode == 1


@pytest.mark.parametrize("lines", ["rvbp rvbpl rvbn rvbn0", "xadd.vbn xadd.vbn0 xadd.vbp xadd.vbpl"],
                         ids=["copies", "swapped"])
def test_held_slice_on_other_bias_lines_fails(tmp_path, lines):
    old = deck_line("xheld")
    assert old.count("xadd.vbp xadd.vbpl xadd.vbn xadd.vbn0") == 1
    write_run(tmp_path, deck=edit_deck(old, old.replace("xadd.vbp xadd.vbpl xadd.vbn xadd.vbn0", lines)))
    with pytest.raises(MeasurementError, match="not from the macro's own lines"):
        chain.check_held_slice(tmp_path / chain.DECK_FILE)


# ----------------------------------------------------------------- supply ---

@pytest.mark.parametrize("macro", [280e-9, 270e-9], ids=["zero", "negative"])
def test_no_converter_current_fails(tmp_path, macro):
    """The gates and bias cell take 280 nA, so the macro must draw more."""
    folder = write_run(tmp_path, currents=CURRENTS | {"imacro": macro})
    with pytest.raises(MeasurementError, match="no converter current is left"):
        measure(folder)
    done = run_script(folder)
    assert done.returncode == 1 and "no converter current" in done.stderr


# ------------------------------------------------------------------ words ---

def test_committed_deck_equals_the_generator(tmp_path):
    output = tmp_path / "chain.sp"
    done = subprocess.run([sys.executable, str(GENERATOR), "-o", str(output)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes() == (ROOT / "benches" / "chain.sp").read_bytes()


def test_every_sum_bit_toggles_both_ways_between_consecutive_words():
    sums = [words.result(word)[0] for word in words.all_words()]
    for bit in range(words.BITS):
        moves = [((before >> bit) & 1, (after >> bit) & 1) for before, after in zip(sums, sums[1:])]
        assert (0, 1) in moves and (1, 0) in moves, bit


def test_one_word_carries_from_ci_through_all_bits():
    through = [index for index, (a, b, ci) in enumerate(words.WORDS) if ci == 1 and a ^ b == words.MASK]
    assert through
    for index in through:
        assert all(carry == 1 for _, carry in ripple(words.WORDS[index]))


def test_the_hand_ripple_agrees_with_the_word_table():
    for word in words.all_words():
        bits = ripple(word)
        assert sum(total << bit for bit, (total, _) in enumerate(bits)) == words.result(word)[0]
        assert bits[-1][1] == words.result(word)[1]


def test_schedule_of_bit_zero_and_seven():
    """Bit 0 evaluates word 0 in phase 2, samples it at 5 phases from t = 0 and reads it at 5.2; bit 7 in phase 9."""
    assert words.phase(0, 0) == 2 and words.phase(7, 0) == 9
    assert words.phase_start(2, HALF) == 3 * HALF
    assert words.phase_start(words.sample_phase(0, 0), HALF) == 5 * HALF
    assert words.read_time(0, 0) == pytest.approx(5.2)
    assert words.read_time(0, 0) < words.phase_start(words.sample_phase(0, 1), 1)
    assert words.carry_time(0) == pytest.approx(11.99)


# -------------------------------------------------- held slice at the end ---

def test_a_run_that_ends_inside_a_held_delay_is_still_read():
    """The wave ends half a td after the held slice's A falls at 24 us, before its CO follows.

    A toggles at multiples of THALF whatever the data period, so a chain run
    ends like this at some td; the edges that CO has followed still give td.
    """
    end = 6 * THALF + TD / 2
    knots = dict(zip(("ha", "ha_n", "hco", "hco_n"), held_knots(end, TD, held_end=end + TD)))
    table = sampled(knots, ("time", "v(ha)", "v(ha_n)", "v(hco)", "v(hco_n)"), end, THALF / 500)
    assert len(chain.crossings(table[:, 0], table[:, 1] - table[:, 2])) == 6
    assert chain.held_delay(*table.T) == pytest.approx(TD, rel=1e-3)


# ------------------------------------------------- tail charge on ngspice ---

TAIL_DECK = """\
tail_charge: one macro tail device with VBN stepped by 10 mV for a third of a phase
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vq = 0.3
.option abstol=1e-15
xtail  nd     ng     0      0      sg13_lv_nmos w=1u l=2u ng=1 m=1
vnd    nd     0      0.6
vng    ng     0      pwl(0 {{vq}} {on} {{vq}} {up} {{vq+0.01}} {off} {{vq+0.01}} {down} {{vq}})
.control
set wr_singlescale
set wr_vecnames
dc vng 0 1.2 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
meas dc vset when id=10n
alterparam vq = $&vset
reset
tran {step} {stop} 0 {step}
let id = -i(vnd)
wrdata tail_wave.txt v(ng) id
.endc
.end
"""

TAIL_HALF  = 1e-6                  # s
TAIL_PHASE = 20


def test_tail_charge_against_ngspice(tmp_path):
    """ngspice runs the macro's tail device, sg13_lv_nmos w=1u l=2u at tt and 25 C, drain at 0.6 V.

    The deck sweeps the gate from 0 to 1.2 V in 5 mV steps for nn, sets the
    quiet gate to the level that gives 10 nA, and then steps it up by 10 mV
    for the middle third of phase 20 of a chain with a 1 us phase. The
    charge error of the simulated drain current over that phase, against a
    quiet phase, must agree with chain.tail_charge on the simulated gate
    waveform within 25%, and a slope factor off by 2 must not.
    """
    start = words.phase_start(TAIL_PHASE, TAIL_HALF)
    edge = TAIL_HALF / 1000
    on, off = start + TAIL_HALF / 3, start + 2 * TAIL_HALF / 3
    stop = (words.stop_phase() + words.FIRST_EDGE) * TAIL_HALF
    deck = TAIL_DECK.format(on=f"{on:.6g}", up=f"{on + edge:.6g}", off=f"{off - edge:.6g}", down=f"{off:.6g}",
                            step=f"{TAIL_HALF / 200:.6g}", stop=f"{stop:.6g}")
    run_ngspice(deck, tmp_path, "tail.sp")

    fit = nfit.fit_slope(*nfit.read_sweep(tmp_path / "nfit_sweep.txt", VDD), TEMP)
    assert 1.1 < fit.nn < 2
    table = nfit.read_table(tmp_path / "tail_wave.txt", ("time", "v(ng)", "id"))
    time, gate, current = table[:, 0], table[:, 1], table[:, 2]
    quiet = float(gate[0])
    assert float(np.max(gate)) == pytest.approx(quiet + 10e-3, abs=1e-6)

    def charge(begin):
        inside = (time > begin) & (time < begin + TAIL_HALF)
        points = np.concatenate([[begin], time[inside], [begin + TAIL_HALF]])
        values = np.interp(points, time, current)
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))

    still = charge(words.phase_start(TAIL_PHASE - 2, TAIL_HALF))
    assert still / TAIL_HALF == pytest.approx(10e-9, rel=0.05)
    simulated = 100 * (charge(start) / still - 1)

    wave = chain.Wave(table[:, :2], ("time", "v(xadd.vbn)"))
    post = chain.tail_charge(wave, {"vbn": quiet}, fit.nn, TEMP, TAIL_HALF)
    assert 5 < simulated < 20
    assert post == pytest.approx(simulated, rel=0.25)
    for factor in (0.5, 2):
        wrong = chain.tail_charge(wave, {"vbn": quiet}, fit.nn * factor, TEMP, TAIL_HALF)
        assert wrong != pytest.approx(simulated, rel=0.25)


# ------------------------------------------------ lone register on ngspice ---

REGISTER_DECK = """\
register: one sg13g2_dfrbp_1 of the kit, D toggled while its clock is low
.lib cornerMOSlv.lib mos_ss
.temp 125
.include {cells}
vdd    vdd    0      1.08
vclk   clk    0      pwl(0 0 1u 0 1.001u 1.08 2u 1.08 2.001u 0)
vd     d      0      pwl(0 1.08 3u 1.08 3.0001u 0 4u 0 4.0001u 1.08)
cwire  d      0      20f
xreg   q      q_n    clk    d      vdd    vdd    0      sg13g2_dfrbp_1
.control
set wr_singlescale
set wr_vecnames
tran 1n 5u 0 1n
wrdata register_wave.txt v(clk) v(d) v(q)
.endc
.end
"""


def test_a_lone_register_holds_while_its_clock_is_low(tmp_path):
    """ngspice runs the kit's sg13g2_dfrbp_1 at ss and 125 C with gear and trtol=1, as the chain bench does.

    Q takes D at the clock's one rise, and two D edges of 0.1 ns while the
    clock is low, as a converter's Z edge, leave it where it is. This is the
    ground on which stray_changes lists a change off the register's own
    clock in the whole chain rather than taking it for a sample.
    """
    cells = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                 "sg13g2_stdcell.spice")
    assert cells.is_file(), f"{cells}: no such file (PDK_ROOT)"
    deck = REGISTER_DECK.format(cells=cells).replace(".control", ".option method=gear trtol=1\n.control")
    run_ngspice(deck, tmp_path, "register.sp")
    table = nfit.read_table(tmp_path / "register_wave.txt", ("time", "v(clk)", "v(d)", "v(q)"))
    changes = crossings(table[:, 0], table[:, 3] - 0.54)
    assert len(changes) == 1
    assert changes[0][1] and 1.0005e-6 <= changes[0][0] <= 1.01e-6
    assert float(np.min(table[table[:, 0] > 1.1e-6, 3])) > 1.0


# ------------------------------------------------------- the real runs ---

# The post script's output of the chain run of make datasheets at tt and
# 10 nA, under a line naming its run, copied unchanged from the run folder
# spec/chain/tt_iss_10n, and the output of the least-period search on that
# run folder under a line naming its command.
REAL_RUN   = ROOT / "tests" / "cases" / "chain_tt_10n"
DELAY_RUN  = ROOT / "tests" / "cases" / "delay_tt_10n"


def real_figures(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# post.log of 'signoff sim signoff/"), lines[0]
    return figures("\n".join(lines[1:]))


def test_td_against_the_delay_bench():
    """The chain bench's td, A to CO of the held slice with the clocks still, against the delay bench's carry delay.

    Both are the mean of a rising and a falling edge of the extracted adder
    at tt and 10 nA, loaded by a second adder's carry input; the chain
    bench's path starts at A, the delay bench's at CI, so they agree only
    roughly. Within 25% a factor of 2 or a wrong edge of the held slice
    fails.
    """
    chain_td = real_figures(REAL_RUN / "chain_post_log.txt")["td_still_ns"]
    carry = real_figures(DELAY_RUN / "post_log.txt")["carry_delay_ns"]
    assert chain_td == pytest.approx(carry, rel=0.25)
    assert not 2 * chain_td == pytest.approx(carry, rel=0.25)
    assert not chain_td / 2 == pytest.approx(carry, rel=0.25)



def test_least_period_against_the_chain_bench():
    """The search's run at 3*td against the chain bench at 3*td, the same deck at the same period.

    The chain bench's error count at tt must be the search's count at 3*td,
    and the least error-free period must lie above 1.5 times 2*td where that
    count is not zero and at or below it where it is.
    """
    chain_run = real_figures(REAL_RUN / "chain_post_log.txt")
    lines = (REAL_RUN / "least_output.txt").read_text().splitlines()
    assert lines[0].startswith("# output of 'python3 characterise/chain_least.py "), lines[0]
    text = "\n".join(lines[1:])
    least = figures(text)
    first = re.search(r"^3\*td: period [\d.]+ ns, held slice td [\d.]+ ns, (\d+) words in error", text, re.M)
    assert first, text
    assert int(first[1]) == chain_run["errors"]
    if chain_run["errors"]:
        assert least["period_ratio"] > 1.5 * (1 - chain.PERIOD_SLACK)
    else:
        assert least["period_ratio"] <= 1.5 * (1 + chain.PERIOD_SLACK)
