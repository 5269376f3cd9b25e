# ----------------------------------------------------------------------------
# test_chain_least.py              tests of the least error-free period search
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from characterise import chain_least, chain_words as words
from characterise.chain_least import FIRST, FLOOR, RETRIES, ROUNDS, STEP, STEPS_MORE, Run
from characterise.nfit import MeasurementError

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "characterise" / "chain_least.py"
TITLE    = "* run at tt, 1.2 V, 25 C"
TD       = 400e-9                      # s, td of every fake run
WAIT     = 10                          # s, before a fake run gives up on its turn

# Stands in for ngspice on PATH. It counts its tries in a file, records the
# step line of each deck it is given, and stops the first STOPS tries the
# way ngspice does, with its own exit code.
FAKE_NGSPICE = """\
#!/bin/sh
tries=$(( $(cat {counter}) + 1 ))
echo $tries > {counter}
grep '^\\.param steps' "$2" >> {record}
[ -f .spiceinit ] && [ -f cells.spice ] && [ "$OMP_NUM_THREADS" = 1 ] || exit 3
if [ $tries -le {stops} ]; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-22: trouble with node "iref"'
  exit 1
fi
echo 'No. of Data Rows : 100'
exit {code}
"""


# ---------------------------------------------------------------- helpers ---

def run_deck(title=TITLE):
    """The chain deck as signoff sim writes it into a run folder, its title line replaced."""
    return title + "\n" + words.chain_deck().split("\n", 1)[1]


def write_chain_run(root, deck=None, name="tt_iss_10n"):
    """A run folder of the chain bench under root, with its cells and the start-up file."""
    folder = Path(root) / "spec" / "chain" / name
    folder.mkdir(parents=True)
    (folder / chain_least.DECK_FILE).write_text(run_deck() if deck is None else deck)
    (folder / chain_least.CELLS_FILE).write_text("* cells\n")
    start = Path(root) / "spice" / chain_least.START_FILE
    start.parent.mkdir()
    start.write_text("set num_threads=1\n")
    return folder


def edited_deck(old, new):
    """The run deck with one whole line replaced by new lines."""
    text = run_deck()
    assert text.count(f"\n{old}\n") == 1
    return text.replace(f"\n{old}\n", "\n" + "".join(line + "\n" for line in new))


def fake_run(ratio, errors):
    return Run(ratio, Path(f"ratio_{ratio:g}"), errors, ratio * TD, TD, 1)


def runs_of(pairs):
    return [fake_run(ratio, errors) for ratio, errors in pairs]


def ordered_runner(threshold, jobs, descending):
    """A stand-in for run_ratio whose runs of a round end in ascending or descending ratio, and that order.

    A run below threshold*td has words in error, more the shorter its period.
    """
    started, ended = [], []
    barrier = threading.Barrier(jobs, timeout=WAIT)
    turn = threading.Condition()

    def runner(source, work, ratio):
        with turn:
            started.append(ratio)
        barrier.wait()
        with turn:
            order = sorted(started[-jobs:], reverse=descending)
            place = len(started) - jobs + order.index(ratio)
            assert turn.wait_for(lambda: len(ended) == place, timeout=WAIT)
            ended.append(ratio)
            turn.notify_all()
        return fake_run(ratio, 0 if ratio >= threshold else 1 + int((threshold - ratio) * 10))

    return runner, ended


def fake_ngspice(tmp_path, monkeypatch, stops, code=0):
    """Put the fake ngspice first on PATH; (counter file, record of the step lines)."""
    folder = tmp_path / "bin"
    folder.mkdir()
    counter, record = tmp_path / "tries", tmp_path / "steps"
    counter.write_text("0\n")
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(counter=counter, record=record, stops=stops, code=code))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return counter, record


def simulate(tmp_path, ratio=2.5):
    text, cells, start = chain_least.chain_run(write_chain_run(tmp_path))[:3]
    return chain_least.simulate(text, cells, start, tmp_path / "work" / f"ratio_{ratio:g}", ratio)


# ------------------------------------------------------------------ input ---

def test_chain_run_reads_the_corner(tmp_path):
    folder = write_chain_run(tmp_path)
    text, cells, start, corner, vdd, temp = chain_least.chain_run(folder)
    assert text == run_deck()
    assert (corner, vdd, temp) == ("tt", 1.2, 25)
    assert cells == folder / chain_least.CELLS_FILE
    assert start == tmp_path / "spice" / chain_least.START_FILE


@pytest.mark.parametrize("name", ["deck", "cells", "start-up"])
def test_chain_run_fails_on_a_missing_file(tmp_path, name):
    folder = write_chain_run(tmp_path)
    path = {"deck": folder / chain_least.DECK_FILE, "cells": folder / chain_least.CELLS_FILE,
            "start-up": tmp_path / "spice" / chain_least.START_FILE}[name]
    path.unlink()
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: no such file")):
        chain_least.chain_run(folder)


@pytest.mark.parametrize("deck", [words.chain_deck(), run_deck("* run at tt, 1.2 V"),
                                  ".option klu\n" + run_deck()], ids=["bench-title", "no-temperature", "second-line"])
def test_chain_run_fails_on_a_first_line_without_the_corner(tmp_path, deck):
    with pytest.raises(MeasurementError, match="the first line does not name the corner"):
        chain_least.chain_run(write_chain_run(tmp_path, deck=deck))


@pytest.mark.parametrize("old, new, message", [
    (".param ratio  = 3", [".param ratio  = 3", ".param ratio  = 4"], "'.param ratio' is set 2 times"),
    (".param ratio  = 3", [], "'.param ratio' is set 0 times"),
    (".param steps  = 50", [], "'.param steps' is set 0 times"),
], ids=["ratio-twice", "no-ratio", "no-steps"])
def test_chain_run_fails_unless_the_deck_sets_a_parameter_once(tmp_path, old, new, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        chain_least.chain_run(write_chain_run(tmp_path, deck=edited_deck(old, new)))


def test_trial_deck_changes_only_the_ratio_and_steps_lines():
    text = run_deck()
    before, after = text.split("\n"), chain_least.trial_deck(text, 2.4375, 70).split("\n")
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(".param ratio  = 3", ".param ratio  = 2.4375"), (".param steps  = 50", ".param steps  = 70")]


# ----------------------------------------------------------------- search ---

@pytest.mark.parametrize("jobs", [1, 4])
def test_first_round_steps_up_from_first(jobs):
    assert FIRST == 3 and STEP == 0.75
    assert chain_least.candidates([], jobs) == pytest.approx([3, 3.75, 4.5, 5.25][:jobs])


def test_a_round_without_a_pass_steps_on():
    runs = runs_of(((3, 4), (3.75, 2), (4.5, 1)))
    assert chain_least.candidates(runs, 3) == pytest.approx([5.25, 6, 6.75])


@pytest.mark.parametrize("pairs, jobs, expected", [
    (((3, 0), (3.75, 0), (4.5, 0), (5.25, 0)), 4, [2.2, 2.4, 2.6, 2.8]),
    (((3, 2), (3.75, 1), (4.5, 0), (5.25, 0)), 4, [3.9, 4.05, 4.2, 4.35]),
    (((5.25, 0), (4.5, 0), (3.75, 1), (3, 2)), 3, [3.9375, 4.125, 4.3125]),
], ids=["from-the-floor", "four-jobs", "three-jobs"])
def test_a_round_after_a_pass_splits_the_bracket(pairs, jobs, expected):
    """Into JOBS + 1 equal parts, from FLOOR where no run has failed yet."""
    assert FLOOR == 2
    assert chain_least.candidates(runs_of(pairs), jobs) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("pairs", [((3, 0), (3, 1)), ((3, 0), (3.75, 2)), ((3.75, 1), (3, 0), (4.5, 0))],
                         ids=["at", "above", "between"])
def test_a_pass_at_or_below_a_failing_ratio_fails(pairs):
    with pytest.raises(MeasurementError, match="passes, but one at the longer"):
        chain_least.candidates(runs_of(pairs), 4)


@pytest.mark.parametrize("counts", [(3, 1), (1, 3)], ids=["falling-count", "rising-count"])
@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_least_passing_in_both_orders(counts, reverse):
    pairs = [(2.4, counts[0]), (2.6, counts[1]), (2.8, 0), (3, 0)]
    runs = runs_of(pairs[::-1] if reverse else pairs)
    best = chain_least.least_passing(runs)
    assert best is next(run for run in runs if run.ratio == 2.8)


def test_least_passing_fails_when_no_run_passed():
    runs = runs_of(((3, 2), (3.75, 1), (5.25, 1), (4.5, 3)))
    with pytest.raises(MeasurementError, match="no run was error-free, up to a data period of 5.25\\*td"):
        chain_least.least_passing(runs)


@pytest.mark.parametrize("pairs", [((2.6, 0), (2.8, 2), (3, 0)), ((3, 0), (2.8, 2), (2.6, 0))],
                         ids=["ascending", "descending"])
def test_least_passing_fails_a_failing_run_above_a_passing_one(pairs):
    with pytest.raises(MeasurementError, match="the run at 2.8\\*td has 2 words in error, but the one at the "
                                               "shorter 2.6\\*td has none"):
        chain_least.least_passing(runs_of(pairs))


@pytest.mark.parametrize("jobs, threshold", [(4, 4.1), (4, 2.45), (3, 3.2), (2, 2.9)])
@pytest.mark.parametrize("descending", [False, True], ids=["ascending", "descending"])
def test_search_finds_the_least_passing_ratio(tmp_path, jobs, threshold, descending):
    """The first round brackets the threshold, and each later round divides the bracket by JOBS + 1."""
    runner, ended = ordered_runner(threshold, jobs, descending)
    runs, best = chain_least.search(None, tmp_path, jobs, runner=runner)
    assert len(runs) == len(ended) == ROUNDS * jobs
    for start in range(0, len(ended), jobs):
        assert ended[start:start + jobs] == sorted(ended[start:start + jobs], reverse=descending)

    width = STEP if threshold > FIRST else FIRST - FLOOR
    resolution = width / (jobs + 1) ** (ROUNDS - 1)
    assert best.errors == 0
    assert threshold <= best.ratio < threshold + resolution
    assert all(run.errors for run in runs if run.ratio < best.ratio)


# -------------------------------------------------------------------- run ---

@pytest.mark.parametrize("stops", range(RETRIES + 1))
def test_simulate_retries_a_stopped_run_with_more_steps(tmp_path, monkeypatch, stops):
    counter, record = fake_ngspice(tmp_path, monkeypatch, stops)
    assert simulate(tmp_path) == stops + 1
    assert int(counter.read_text()) == stops + 1
    assert record.read_text().splitlines() == [f".param steps  = {words.STEPS + STEPS_MORE * number}"
                                               for number in range(stops + 1)]
    deck = (tmp_path / "work" / "ratio_2.5" / chain_least.DECK_FILE).read_text()
    assert ".param ratio  = 2.5\n" in deck


@pytest.mark.parametrize("stops", [RETRIES + 1, RETRIES + 5])
def test_simulate_gives_up_after_the_last_retry(tmp_path, monkeypatch, stops):
    counter, _ = fake_ngspice(tmp_path, monkeypatch, stops)
    with pytest.raises(MeasurementError, match=f"'timestep too small' at 2.5\\*td in each of {RETRIES + 1} tries"):
        simulate(tmp_path)
    assert int(counter.read_text()) == RETRIES + 1


def test_simulate_fails_on_another_ngspice_error(tmp_path, monkeypatch):
    counter, _ = fake_ngspice(tmp_path, monkeypatch, 0, code=1)
    with pytest.raises(MeasurementError, match="ngspice exited with 1 at 2.5\\*td"):
        simulate(tmp_path)
    assert int(counter.read_text()) == 1


# ------------------------------------------------------------------- main ---

def test_main_refuses_no_jobs(tmp_path, capsys):
    work = tmp_path / "work"
    assert chain_least.main([str(write_chain_run(tmp_path)), "--work", str(work), "-j", "0"]) == 1
    assert "chain_least.py: -j 0: at least one run at a time" in capsys.readouterr().err
    assert not work.exists()


def test_main_refuses_a_run_at_ss(tmp_path, capsys):
    folder = write_chain_run(tmp_path, deck=run_deck("* run at ss, 1.08 V, 125 C"), name="ss_iss_10n")
    work = tmp_path / "work"
    assert chain_least.main([str(folder), "--work", str(work)]) == 1
    assert "a run at ss, and the search runs at tt only" in capsys.readouterr().err
    assert not work.exists()


@pytest.mark.parametrize("name", ["spec/chain/tt_iss_10n", "tt_iss_10n"], ids=["path", "bare-name"])
def test_a_missing_chain_run_fails(tmp_path, name):
    done = subprocess.run([sys.executable, str(SCRIPT), name, "--work", "work"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("chain_least.py: ") and "no such file" in done.stderr, done.stderr
    assert not done.stdout


# ---------------------------------------------------------------- undecided ---

def test_a_run_that_stops_in_every_try_is_undecided(tmp_path, monkeypatch):
    """run_ratio gives a run without a count where simulate gives up, and judges nothing."""
    fake_ngspice(tmp_path, monkeypatch, RETRIES + 1)
    source = chain_least.chain_run(write_chain_run(tmp_path))
    run = chain_least.run_ratio(source, tmp_path / "work", 3.75)
    assert not run.decided and run.errors is None and run.tries == RETRIES + 1


@pytest.mark.parametrize("reverse", [False, True])
def test_undecided_runs_count_neither_way(reverse):
    runs = runs_of([(3.0, 2), (3.5, None), (4.0, 0), (4.5, 0)])
    runs = runs[::-1] if reverse else runs
    assert chain_least.bracket(runs) == (3.0, 4.0)
    assert chain_least.least_passing(runs).ratio == 4.0
    assert chain_least.candidates(runs, 4) == pytest.approx([3.2, 3.4, 3.6, 3.8])


def test_only_undecided_runs_fail():
    with pytest.raises(MeasurementError, match="no run was decided"):
        chain_least.least_passing(runs_of([(3.0, None), (3.75, None)]))


def test_search_goes_on_past_an_undecided_ratio(tmp_path):
    """The ratio 3.75 stops in every try; the search still brackets a threshold of 3.6 with the others."""
    def runner(source, work, ratio):
        return fake_run(ratio, None if abs(ratio - 3.75) < 1e-9 else (0 if ratio >= 3.6 else 1))

    runs, best = chain_least.search(None, tmp_path, 4, runner=runner)
    assert [run.ratio for run in runs if not run.decided] == [3.75]
    assert best.ratio == pytest.approx(3.6)
