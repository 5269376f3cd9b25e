# ----------------------------------------------------------------------------
# test_model_z.py                  tests of the stscl_add8 model bench
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from characterise import chain, chain_words as words, model_z
from characterise.nfit import MeasurementError
from test_chain import OPERAND_EDGE, Q_DELAY, Q_EDGE, VDD, clock_knots, held_knots, levels, pair, sampled, td_table
from test_chain import run_script as run_chain_script
from test_nfit import write_table

ROOT       = Path(__file__).resolve().parent.parent
SCRIPT     = ROOT / "characterise" / "model_z.py"
GENERATOR  = ROOT / "characterise" / "chain_words.py"
LATCH      = ROOT / "tests" / "cases" / "stscl_add8_latch.v"
TD         = 400e-9                            # s, A to CO of the held slice
HALF       = words.MODEL_RATIO * TD / 2
GRID       = 1 / 200                           # share of a phase

# Shares of a phase after the start of a bit's evaluation
Z_HOLD     = 1.3                               # Z settles in the hold, as at 10 nA
Z_EVAL     = 0.5                               # Z settles in the evaluation, as at 100 nA
Z_EDGE     = 1 / 50

SAMPLES    = 2 * words.BITS * len(words.MODEL_WORDS)
WORDS      = words.BITS * len(words.MODEL_WORDS)


# ---------------------------------------------------------------- helpers ---

def every_word():
    """(index, word) of every word the bench evaluates, the lead-in word at a negative index."""
    return [(number - len(words.MODEL_LEAD), word)
            for number, word in enumerate(words.all_words(words.MODEL_WORDS, words.MODEL_LEAD))]


def sum_bit(word, bit):
    total, _ = words.result(word)
    return (total >> bit) & 1


def phase_of(bit, index):
    return words.phase(bit, index, words.MODEL_LEAD)


def model_knots(half=HALF, z_delay=Z_HOLD, late=None, wrong=()):
    """Knots of every model_z_wave.txt column of a run at a half-period, and its end.

    Z of each bit reaches each word z_delay phases after its evaluation
    starts; late maps (bit, word) to another delay. The register of each bit
    takes Z at the rise of its own clock, except for (bit, word) in wrong.
    """
    late = late or {}
    end = (words.stop_phase(words.MODEL_WORDS, words.MODEL_LEAD, words.MODEL_TAIL) + words.FIRST_EDGE) * half
    knots = {}
    ck = clock_knots(half, end)
    knots["ck"], knots["ckb"] = ck, (ck[0], [VDD - value for value in ck[1]])
    knots["ha"], knots["ha_n"], knots["hco"], knots["hco_n"] = held_knots(end, TD)

    every = every_word()
    for bit in range(words.BITS):
        for port, shift in (("a", 0), ("b", 1)):
            changes = [(words.phase_start(phase_of(bit, index), half) - words.CHANGE * half,
                        (word[shift] >> bit) & 1, OPERAND_EDGE * half) for index, word in every]
            knots[f"{port}{bit}"], knots[f"{port}_n{bit}"] = pair(levels(changes[1:], changes[0][1]))
    changes = [(words.phase_start(phase_of(0, index), half) - words.CHANGE * half, word[2], OPERAND_EDGE * half)
               for index, word in every]
    knots["ci"], knots["ci_n"] = pair(levels(changes[1:], changes[0][1]))

    for bit in range(words.BITS):
        changes = [(words.phase_start(phase_of(bit, index), half) + late.get((bit, index), z_delay) * half,
                    VDD * sum_bit(word, bit), Z_EDGE * half) for index, word in every]
        knots[f"z{bit}"] = levels(changes[1:], changes[0][1])
        changes = []
        for index, word in every:
            moment = words.phase_start(words.sample_phase(bit, index, words.MODEL_LEAD), half) + Q_DELAY * half
            value = sum_bit(word, bit)
            changes.append((moment, VDD * (1 - value if (bit, index) in wrong else value), Q_EDGE * half))
        knots[f"q{bit}"] = levels(changes, 0.0)
    return knots, end


def write_run(folder, half=HALF, log=None, deck=None, **changes):
    """An ideal run folder of the model bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    knots, end = model_knots(half, **changes)
    table = sampled(knots, model_z.WAVE_NAMES, end, GRID * half)
    still = td_table(TD)
    write_table(folder / chain.TD_FILE, chain.TD_NAMES, still)
    write_table(folder / model_z.WAVE_FILE, model_z.WAVE_NAMES, table)
    (folder / chain.DECK_FILE).write_text(words.model_deck() if deck is None else deck)
    lines = [f"No. of Data Rows : {len(still)}", f"td_ns = {TD * 1e9:.7g}", f"period_ns = {2 * half * 1e9:.7g}",
             f"No. of Data Rows : {len(table)}"] if log is None else log
    (folder / chain.LOG_FILE).write_text("\n".join(lines) + "\n")
    return folder


def run_script(folder, *arguments):
    return run_chain_script(folder, SCRIPT, arguments)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def sample(volts, model, point="evaluation"):
    return model_z.Sample(0, 0, point, volts, model)


# ------------------------------------------------------------------- deck ---

def test_generated_deck_is_the_committed_one(tmp_path):
    output = tmp_path / "model_z.sp"
    done = subprocess.run([sys.executable, str(GENERATOR), "--bench", "model_z", "-o", str(output)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes() == (ROOT / "benches" / "model_z.sp").read_bytes()


def test_deck_runs_at_the_least_period_of_the_datasheet():
    text = words.model_deck()
    assert ".param ratio  = 3.3\n" in text
    least = (ROOT / "cells" / "stscl_add8" / "least_period.txt").read_text()
    assert "least error-free period: 3.3*td as set" in least


def test_every_sum_bit_toggles_at_every_word():
    totals = [words.result(word)[0] for word in words.all_words(words.MODEL_WORDS, words.MODEL_LEAD)]
    for before, after in zip(totals, totals[1:]):
        assert before ^ after == words.MASK


def test_deck_ends_one_phase_after_the_last_register_sample():
    phases = re.search(r"(?m)^\.csparam phases = (\d+)$", words.model_deck())
    last = words.sample_phase(words.BITS - 1, len(words.MODEL_WORDS) - 1, words.MODEL_LEAD)
    assert int(phases[1]) == last + 1 + words.FIRST_EDGE


# --------------------------------------------------------------- schedule ---

def test_samples_lie_just_before_the_edges_that_end_evaluation_and_hold():
    start = words.phase_start(phase_of(3, 1), 1)
    assert model_z.sample_time(3, 1, "evaluation") == pytest.approx(start + 1 - words.END_MARGIN)
    assert model_z.sample_time(3, 1, "hold") == pytest.approx(start + 2 - words.END_MARGIN)


def test_a_time_off_the_verilog_grid_fails():
    assert model_z.units(2.5) == 2500
    with pytest.raises(MeasurementError, match="whole number"):
        model_z.units(2.0005)


def test_bench_switches_both_clocks_before_any_process_runs():
    text = model_z.bench_text()
    assert "CKB = 1'b0; CK = 1'b1;" in text and "CK = 1'b0; CKB = 1'b1;" in text
    assert not re.search(r"(?m)^\s*CK = 1'b1;$", text)


# ------------------------------------------------------------------ model ---

def test_the_model_shows_no_word_while_a_bit_evaluates(tmp_path):
    values, _ = model_z.run_model(model_z.MODEL, tmp_path)
    assert {value for (_, _, point), value in values.items() if point == "evaluation"} == {"x"}


def test_the_model_holds_each_word_at_the_end_of_its_hold(tmp_path):
    values, _ = model_z.run_model(model_z.MODEL, tmp_path)
    for (bit, word, point), value in values.items():
        if point == "hold":
            assert value == str(model_z.expected_bit(bit, word)), (bit, word)


def test_a_register_on_the_bits_own_clock_reads_every_word_of_the_model(tmp_path):
    _, registers = model_z.run_model(model_z.MODEL, tmp_path)
    assert len(registers) == WORDS
    assert model_z.register_misses(registers) == []


def test_the_latch_model_shows_each_word_while_its_bit_evaluates(tmp_path):
    """The model before the repair: Z straight from a latch that is open while the bit evaluates."""
    values, registers = model_z.run_model(LATCH, tmp_path)
    for (bit, word, point), value in values.items():
        assert value == str(model_z.expected_bit(bit, word)), (bit, word, point)
    assert model_z.register_misses(registers) == []


# ------------------------------------------------------------- comparison ---

@pytest.mark.parametrize("volts, model, counted", [
    (0.901 * VDD, "1", False),
    (0.899 * VDD, "1", True),
    (0.099 * VDD, "0", False),
    (0.101 * VDD, "0", True),
    (0.0, "1", True),
    (VDD, "0", True),
    (0.5 * VDD, "x", False),
    (0.0, "x", False),
])
def test_a_model_word_counts_where_the_macro_is_not_at_its_rail(volts, model, counted):
    assert bool(model_z.differences([sample(volts, model)], VDD)) == counted


def test_a_floating_model_output_fails():
    with pytest.raises(MeasurementError, match="floating"):
        model_z.combine({(0, 0, "hold"): 1.2}, {(0, 0, "hold"): "z"})


def test_macro_and_model_read_at_other_points_fail():
    with pytest.raises(MeasurementError, match="different points"):
        model_z.combine({(0, 0, "hold"): 1.2}, {(0, 1, "hold"): "1"})


def test_a_register_miss_counts_an_unknown_and_a_wrong_level():
    registers = {(0, 0): "1", (1, 0): "x", (2, 0): "0"}
    assert [model_z.expected_bit(bit, 0) for bit in range(3)] == [1, 1, 1]
    assert model_z.register_misses(registers) == [(1, 0), (2, 0)]


# ---------------------------------------------------------------- parsing ---

def model_output(drop=None, extra=None, after=None):
    lines = [f"sample {bit} {word} {point} 1" for bit in range(words.BITS) for word in range(len(words.MODEL_WORDS))
             for point in model_z.POINTS]
    lines += [f"register {bit} {word} 1" for bit in range(words.BITS) for word in range(len(words.MODEL_WORDS))]
    if drop is not None:
        lines.remove(drop)
    if extra is not None:
        lines.append(extra)
    lines.append(model_z.DONE_LINE)
    if after is not None:
        lines.append(after)
    return "\n".join(lines) + "\n"


def test_whole_model_output_is_read():
    values, registers = model_z.parse_model(model_output())
    assert len(values) == SAMPLES and len(registers) == WORDS


@pytest.mark.parametrize("changes, message", [
    (dict(drop="sample 3 1 hold 1"), "samples of Z"),
    (dict(drop="register 7 3 1"), "register reads"),
    (dict(extra="sample 3 1 hold 0"), "twice"),
    (dict(extra="register 2 0 1"), "twice"),
    (dict(extra="sample 3 1 hold 2"), "no sample"),
    (dict(extra="VCD warning: nothing"), "no sample"),
    (dict(after="sample 9 0 hold 1"), "after"),
])
def test_garbled_model_output_fails(changes, message):
    with pytest.raises(MeasurementError, match=message):
        model_z.parse_model(model_output(**changes))


def test_model_output_without_its_end_fails():
    with pytest.raises(MeasurementError, match="without"):
        model_z.parse_model(model_output().replace(model_z.DONE_LINE + "\n", ""))


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_z.run_model(tmp_path / "none.v", tmp_path)


def test_a_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(model_z.MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(MeasurementError, match="iverilog"):
        model_z.run_model(broken, tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_z.shutil, "which", lambda tool: None)
    with pytest.raises(MeasurementError, match="not on PATH"):
        model_z.run_model(model_z.MODEL, tmp_path)


# ------------------------------------------------------------ whole script ---

def test_model_with_z_settling_in_the_hold_passes(tmp_path):
    done = run_script(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["differences"] == 0
    assert found["register_misses"] == 0
    assert found["macro_register_errors"] == 0
    assert found["samples"] == SAMPLES
    assert found["model_words"] == SAMPLES / 2
    assert found["settled_at_evaluation"] == 0
    assert found["period_ratio"] == pytest.approx(words.MODEL_RATIO, abs=1e-3)


def test_latch_model_differs_at_every_end_of_evaluation_where_z_settles_in_the_hold(tmp_path):
    done = run_script(write_run(tmp_path), "--model", str(LATCH))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["differences"] == SAMPLES / 2
    assert found["register_misses"] == 0
    assert all(f"at the end of its evaluation" in line for line in done.stdout.splitlines()
               if line.startswith("model shows a word"))


def test_latch_model_agrees_where_z_settles_in_the_evaluation(tmp_path):
    done = run_script(write_run(tmp_path, z_delay=Z_EVAL), "--model", str(LATCH))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["differences"] == 0
    assert found["settled_at_evaluation"] == SAMPLES / 2


@pytest.mark.parametrize("start, counted", [(1.96, 0), (1.98, 1)])
def test_z_that_settles_just_after_the_end_of_hold_sample_counts(tmp_path, start, counted):
    """The hold sample lies 0.01 of a phase before the end, and a Z edge takes 0.02 of a phase."""
    done = run_script(write_run(tmp_path, late={(5, 2): start}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["differences"] == counted


def test_a_wrong_register_of_the_macro_is_counted_apart(tmp_path):
    done = run_script(write_run(tmp_path, wrong={(2, 1)}))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["macro_register_errors"] == 1
    assert found["differences"] == 0


def test_a_run_off_the_least_period_fails(tmp_path):
    done = run_script(write_run(tmp_path, half=3.0 * TD / 2))
    assert done.returncode == 1
    assert "outside 3.3*td" in done.stderr


def test_a_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / model_z.WAVE_FILE).unlink()
    done = run_script(folder)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_a_cut_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / model_z.WAVE_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")
    done = run_script(folder)
    assert done.returncode == 1
    assert "rows" in done.stderr


def test_a_log_without_the_period_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / chain.LOG_FILE
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "period_ns" not in line) + "\n")
    done = run_script(folder)
    assert done.returncode == 1
    assert "period_ns" in done.stderr


def test_a_register_on_another_clock_fails(tmp_path):
    deck = words.model_deck().replace("xreg0   q0 q_n0 ck z0", "xreg0   q0 q_n0 ckb z0")
    done = run_script(write_run(tmp_path, deck=deck))
    assert done.returncode == 1
    assert "samples Z0 on CKB" in done.stderr


# ------------------------------------------------------------ committed run ---

def committed_volts():
    """The macro's Z at every sample point, from the post log of the run at tt and 10 nA."""
    text = (ROOT / "tests" / "cases" / "model_z_tt_10n" / "post_log.txt").read_text()
    found = {}
    for bit, word, point, volts in re.findall(r"(?m)^Z(\d) of word (\d+) at the end of its (\w+): macro (\S+) V",
                                              text):
        found[int(bit), int(word), point] = float(volts)
    assert len(found) == SAMPLES
    return found


def test_the_model_shows_no_word_that_the_extracted_macro_does_not(tmp_path):
    values, _ = model_z.run_model(model_z.MODEL, tmp_path)
    assert model_z.differences(model_z.combine(committed_volts(), values), VDD) == []


def test_the_latch_model_shows_words_that_the_extracted_macro_does_not(tmp_path):
    """25 of the 32 ends of evaluation in that run: the macro's Z had settled at the other 7."""
    values, _ = model_z.run_model(LATCH, tmp_path)
    samples = model_z.combine(committed_volts(), values)
    found = model_z.differences(samples, VDD)
    assert len(found) == 25
    assert {one.point for one in found} == {"evaluation"}
    assert len(model_z.settled_at_evaluation(samples, VDD)) == 7
