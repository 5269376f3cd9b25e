# ----------------------------------------------------------------------------
# test_chain_least.py              tests of the least error-free chain period
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from characterise import chain, chain_least, chain_words as words
from characterise.chain_least import Run
from characterise.nfit import MeasurementError
from characterise.swing_load import run_ngspice
from test_chain import GRID, TD, VDD, chain_table, td_table
from test_nfit import write_table

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "chain_least.py"
DECK     = ROOT / "benches" / "chain_least.sp"

# Two bisections worked by hand from a first ratio of 3, as (ratio, words in
# error) of each run. The first passes at once and halves towards the floor
# of 2; the second grows by 1.5 until it passes.
FALLING  = ((3, 0), (2.5, 0), (2.25, 1), (2.375, 0), (2.3125, 2))
RISING   = ((3, 1), (4.5, 3), (6.75, 0), (5.625, 1), (6.1875, 0))

# Registers that capture the wrong value, in the order a run's errors take them.
WRONG    = ((3, 6), (5, 5), (0, 12))


# ---------------------------------------------------------------- helpers ---

def run_table(ratio, errors):
    """least_wave_K of a run at a data period of ratio*td, with the first errors of WRONG."""
    return chain_table(ratio * TD / 2, names=chain_least.LEAST_NAMES, wrong=list(WRONG[:errors]))


def run_lines(number, ratio, errors):
    return [f"run_ratio_{number} = {ratio:.15g}", f"run_errors_{number} = {errors}"]


def write_least(folder, runs=FALLING, printed=None, tables=None):
    """A run folder of the chain_least bench; printed replaces the run lines of each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    still = td_table()
    write_table(folder / chain.TD_FILE, chain.TD_NAMES, still)
    log = [f"No. of Data Rows : {len(still)}", f"td_ns = {TD * 1e9:.7g}"]
    for number, (ratio, errors) in enumerate(runs):
        table = run_table(ratio, errors) if tables is None else tables[number]
        write_table(folder / f"least_wave_{number}", chain_least.LEAST_NAMES, table)
        log.append(f"No. of Data Rows : {len(table)}")
        log += run_lines(number, ratio, errors) if printed is None else printed[number]
    (folder / chain_least.LOG_FILE).write_text("\n".join(log) + "\n")
    return folder


def write_log(folder, lines):
    path = Path(folder) / chain_least.LOG_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_log(runs=FALLING):
    return [line for number, (ratio, errors) in enumerate(runs) for line in run_lines(number, ratio, errors)]


def counted_runs(runs):
    return [Run(number, float(ratio), errors, counted=errors) for number, (ratio, errors) in enumerate(runs)]


def run_script(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# -------------------------------------------------------------- whole run ---

def test_falling_bisection_is_read(tmp_path):
    """Runs at 3, 2.5 and 2.375*td pass: the least is 2.375*td, 1.1875 times 2*td, 950 ns."""
    done = run_script(write_least(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["period_ratio"] == pytest.approx(1.1875, abs=1e-4)
    assert found["period_ns"] == pytest.approx(950, rel=1e-4)
    assert found["td_ns"] == pytest.approx(TD * 1e9, rel=1e-4)


def test_rising_bisection_is_read(tmp_path):
    """Runs fail at 3, 4.5 and 5.625*td and pass at 6.75 and 6.1875*td: the least is 6.1875*td."""
    still, runs, best = chain_least.measure(write_least(tmp_path, RISING), VDD)
    assert still == pytest.approx(TD, rel=1e-4)
    assert [run.counted for run in runs] == [errors for _, errors in RISING]
    assert best.number == 4
    assert best.period_ratio == pytest.approx(6.1875 / 2, rel=1e-4)


def test_a_deck_count_that_differs_from_the_waveform_fails(tmp_path):
    """Run 2 has one register wrong in its waveform, and the deck printed 0."""
    tables = [run_table(ratio, errors) for ratio, errors in FALLING]
    printed = [run_lines(number, ratio, 0 if number == 2 else errors)
               for number, (ratio, errors) in enumerate(FALLING)]
    folder = write_least(tmp_path, printed=printed, tables=tables)
    with pytest.raises(MeasurementError, match="run 2: the deck counted 0 words in error, and the waveform gives 1"):
        chain_least.measure(folder, VDD)
    assert run_script(folder).returncode == 1


def test_a_run_at_another_period_than_its_ratio_fails(tmp_path):
    """Run 1 printed 2.5*td but ran at 2.6*td."""
    tables = [run_table(2.6 if number == 1 else ratio, errors) for number, (ratio, errors) in enumerate(FALLING)]
    with pytest.raises(MeasurementError, match="period of run 1"):
        chain_least.measure(write_least(tmp_path, tables=tables), VDD)


def test_a_missing_run_wave_fails(tmp_path):
    folder = write_least(tmp_path)
    (folder / "least_wave_3").unlink()
    with pytest.raises(MeasurementError, match="least_wave_3: no such file"):
        chain_least.measure(folder, VDD)


# -------------------------------------------------------------- run lines ---

def test_printed_runs_of_a_whole_log(tmp_path):
    runs = chain_least.printed_runs(write_log(tmp_path, ["td_ns = 400", *printed_log()]))
    assert [(run.number, run.ratio, run.errors) for run in runs] == [(number, ratio, errors) for number, (ratio, errors)
                                                                    in enumerate(FALLING)]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "run_errors_2 = number' appears 0 times"),
    (lambda lines: lines + [lines[2]], "run_ratio_1 = number' appears 2 times"),
    (lambda lines: lines[:6] + ["run_ratio_3 = 2.375x"] + lines[7:], "run_ratio_3 is '2.375x'"),
    (lambda lines: lines[:3] + ["run_errors_1 = 0.5"] + lines[4:], "run 1 gives 0.5 errors"),
    (lambda lines: lines + run_lines(5, 2.34375, 0), "run 5 is printed"),
], ids=["missing", "repeated", "garbled", "fraction", "extra"])
def test_printed_runs_fail_on_a_bad_line(tmp_path, change, message):
    path = write_log(tmp_path, change(printed_log()))
    with pytest.raises(MeasurementError, match=re.escape(message)):
        chain_least.printed_runs(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        chain_least.printed_runs(tmp_path / chain_least.LOG_FILE)


# -------------------------------------------------------------- bisection ---

@pytest.mark.parametrize("runs", [FALLING, RISING], ids=["falling", "rising"])
def test_check_sequence_passes_the_hand_sequence(runs):
    chain_least.check_sequence(counted_runs(runs))


@pytest.mark.parametrize("runs, number, ratio", [(FALLING, 2, 2.2), (RISING, 1, 4.0), (FALLING, 0, 2.0),
                                                 (RISING, 4, 6.0)])
def test_check_sequence_fails_a_wrong_ratio(runs, number, ratio):
    changed = counted_runs(runs)
    changed[number].ratio = ratio
    with pytest.raises(MeasurementError, match=f"run {number} ran at"):
        chain_least.check_sequence(changed)


def test_check_sequence_follows_the_count_not_the_printed_errors():
    """Run 0 counted 1 error here though the deck printed 0, so run 1 must have grown to 4.5."""
    changed = counted_runs(FALLING)
    changed[0].counted = 1
    with pytest.raises(MeasurementError, match="run 1 ran at 2.5\\*td, but the bisection gives 4.5\\*td"):
        chain_least.check_sequence(changed)


def test_least_passing_fails_when_no_run_passed():
    runs = counted_runs(((3, 1), (4.5, 2), (6.75, 1), (10.125, 1), (15.1875, 1)))
    with pytest.raises(MeasurementError, match="no run was error-free, up to a data period of 15.19\\*td"):
        chain_least.least_passing(runs)


@pytest.mark.parametrize("runs", [((3, 2), (2.5, 0)), ((2.5, 0), (3, 2)), ((2.5, 0), (2.25, 0), (2.75, 1))],
                         ids=["failing-first", "passing-first", "between"])
def test_least_passing_fails_a_failing_run_above_a_passing_one(runs):
    with pytest.raises(MeasurementError, match="words in error, but run"):
        chain_least.least_passing(counted_runs(runs))


@pytest.mark.parametrize("runs, number", [(((2.5, 0), (2.25, 0)), 1), (((2.25, 0), (2.5, 0)), 0),
                                          (((2.2, 1), (2.5, 0), (2.3, 0)), 2), (((2.3, 0), (2.5, 0), (2.2, 1)), 0)])
def test_least_passing_in_both_orders(runs, number):
    best = chain_least.least_passing(counted_runs(runs))
    assert best.number == number
    assert best.ratio == min(ratio for ratio, errors in runs if errors == 0)


# -------------------------------------------------- deck count on ngspice ---

COUNT_DECK = """\
count: the counting lines of benches/chain_least.sp on synthetic register outputs
.param vdd = {vdd:g}
{parameters}
{sources}
.control
set halfs = "{half:.9g}"
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let nerr = 0
{count}
echo counted_errors = $&nerr
.endc
.end
"""


def pwl_source(name, node, time, values):
    pairs = [f"{moment:.9g} {value:.6g}" for moment, value in zip(time, values)]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"v{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + " )"


def deck_count_block():
    """The lines of the committed deck's bisection loop that count one run's words in error."""
    text = DECK.read_text()
    start = text.index("  let nerr = 0\n") + len("  let nerr = 0\n")
    return text[start:text.index("  echo run_ratio_$run")]


@pytest.mark.parametrize("errors, wrong, flipped", [
    (0, [], []),
    (1, [(3, 6)], []),
    (1, [(5, 5)], []),
    (1, [], [("CO", 9)]),
    (2, [(0, 12)], [("CO", 2)]),
], ids=["ideal", "Q3-high", "Q5-low", "CO", "Q0-and-CO"])
def test_deck_counts_the_words_in_error(tmp_path, errors, wrong, flipped):
    """ngspice runs the committed deck's parameters and counting lines on PWL copies of the outputs.

    Q3 of word 6 (sum 0x00) reads high and Q5 of word 5 (sum 0xFF) low; CO
    of word 9 reads 0 for a carry of 1. Each wrong word counts once, as
    the post script counts it from the same waveform.
    """
    half = 3 * TD / 2
    names = ("time",) + tuple(f"v(q{bit})" for bit in range(words.BITS)) + ("v(co)", "v(co_n)")
    table = chain_table(half, names=names, wrong=wrong, flipped=flipped)
    parameters = [line for line in DECK.read_text().split(".control")[0].splitlines()
                  if line.startswith((".param", ".csparam"))]
    sources = [pwl_source(name[2:-1], name[2:-1], table[:, 0], table[:, column])
               for column, name in enumerate(names) if column]
    deck = COUNT_DECK.format(vdd=VDD, parameters="\n".join(parameters), sources="\n".join(sources), half=half,
                             step=GRID * half, stop=table[-1, 0], count=deck_count_block())
    log = run_ngspice(deck, tmp_path, "count.sp")
    counted = re.findall(r"(?m)^counted_errors = (\S+)\s*$", log)
    assert len(counted) == 1
    assert float(counted[0]) == errors
    assert "not available" not in log
