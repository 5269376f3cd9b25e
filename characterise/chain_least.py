#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_least.py                   least error-free period of the 8-bit chain
# ----------------------------------------------------------------------------
# usage: chain_least.py CHAIN_RUN --work FOLDER [-j JOBS]
#
# CHAIN_RUN is the tt run folder of the chain bench that signoff sim wrote
# (spec/chain/tt_iss_10n), whose deck, cells and start-up file each run here
# takes with only its data period changed.

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import chain                                                     # noqa: E402
from characterise.nfit import MeasurementError                                     # noqa: E402

# -------------------------------------------------------------- constants ---

DECK_FILE    = "run.sp"
CELLS_FILE   = "cells.spice"
START_FILE   = ".spiceinit"
TITLE        = re.compile(r"\* run at (\S+), ([-+.\deE]+) V, ([-+.\deE]+) C\b")
RATIO_LINE   = re.compile(r"(?m)^\.param ratio  = \S+$")
STEPS_LINE   = re.compile(r"(?m)^\.param steps  = (\d+)$")
STOPPED      = re.compile(r"timestep too small", re.I)

# The search starts above a period of 2*td, which leaves each evaluation
# only td, when its output has just crossed zero, so it is taken as failing.
# Until a run passes, each round tries the next JOBS ratios STEP apart from
# FIRST; then each round splits the bracket between the greatest failing
# and the least passing ratio into JOBS + 1 equal parts.
FLOOR        = 2.0
FIRST        = 3.0
STEP         = 0.75
ROUNDS       = 2

# A transient that ngspice stops with "timestep too small" is run again
# with a step limit of STEPS_MORE more steps a phase, at most RETRIES times.
# A ratio that still stops is undecided: it is listed, counts neither as
# failing nor as passing, and the search goes on with the ratios it has.
STEPS_MORE   = 10
RETRIES      = 2

# The least period that the 32-bit chain of 'Improving the power-delay
# performance of subthreshold source-coupled logic circuits by two-phase
# pipelining' reached, over 2*td (section 4, 14 of the ideal 16).
PAPER_RATIO  = 1.14


class Stopped(MeasurementError):
    pass


@dataclass
class Run:
    ratio:     float               # data period over td, as set
    folder:    Path
    errors:    int                 # words in error; None where undecided
    period:    float               # s, from the clock
    td:        float               # s, of the held slice in this run
    tries:     int                 # transients run, the last of which ended

    @property
    def decided(self):
        return self.errors is not None

    @property
    def period_ratio(self):
        return self.period / (2 * self.td)


# ------------------------------------------------------------------ input ---

def chain_run(folder):
    """(deck text, cells path, start-up path, corner, vdd, temp) of a chain bench run folder."""
    folder = Path(folder).resolve()
    deck, cells = folder / DECK_FILE, folder / CELLS_FILE
    start = folder.parents[2] / "spice" / START_FILE
    for path in (deck, cells, start):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    text = deck.read_text(errors="replace")
    title = TITLE.match(text)
    if not title:
        raise MeasurementError(f"{deck}: the first line does not name the corner, VDD and temperature")
    for pattern, name in ((RATIO_LINE, "ratio"), (STEPS_LINE, "steps")):
        if len(pattern.findall(text)) != 1:
            raise MeasurementError(f"{deck}: '.param {name}' is set {len(pattern.findall(text))} times, not once")
    return text, cells, start, title[1], float(title[2]), float(title[3])


def trial_deck(text, ratio, steps):
    """The chain deck with its data period set to ratio*td and its step limit to a phase over steps."""
    text = RATIO_LINE.sub(f".param ratio  = {ratio:.6g}", text)
    return STEPS_LINE.sub(f".param steps  = {steps}", text)


# -------------------------------------------------------------------- run ---

def simulate(text, cells, start, folder, ratio):
    """Run the deck at one ratio until ngspice ends its transients, and return the tries it took."""
    steps = int(STEPS_LINE.search(text)[1])
    for tries in range(1, RETRIES + 2):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(cells, folder / CELLS_FILE)
        shutil.copy(start, folder / START_FILE)
        (folder / DECK_FILE).write_text(trial_deck(text, ratio, steps))
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        with open(folder / chain.LOG_FILE, "w") as log:
            done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT)
        if not STOPPED.search((folder / chain.LOG_FILE).read_text(errors="replace")):
            if done.returncode != 0:
                raise MeasurementError(f"ngspice exited with {done.returncode} at {ratio:g}*td; see "
                                       f"{folder / chain.LOG_FILE}")
            return tries
        steps += STEPS_MORE
    raise Stopped(f"ngspice stopped with 'timestep too small' at {ratio:g}*td in each of {RETRIES + 1} "
                  f"tries; see {folder / chain.LOG_FILE}")


def judge(folder, ratio, tries, vdd, temp):
    result = chain.measure(folder, temp, vdd, wanted=ratio)
    return Run(ratio, folder, chain.errors(result["words"]), 2 * result["half"], result["td"], tries)


def run_ratio(source, work, ratio):
    text, cells, start, _, vdd, temp = source
    folder = Path(work) / f"ratio_{ratio:.6g}"
    try:
        tries = simulate(text, cells, start, folder, ratio)
    except Stopped:
        return Run(ratio, folder, None, 0.0, 0.0, RETRIES + 1)
    return judge(folder, ratio, tries, vdd, temp)


# ----------------------------------------------------------------- search ---

def bracket(runs):
    """(greatest failing ratio, least passing ratio) so far; FLOOR and None where no run decides."""
    failing = [run.ratio for run in runs if run.decided and run.errors]
    passing = [run.ratio for run in runs if run.decided and not run.errors]
    return max(failing, default=FLOOR), min(passing, default=None)


def candidates(runs, jobs):
    """The ratios of the next round."""
    low, high = bracket(runs)
    if high is None:
        start = max([FIRST - STEP] + [run.ratio for run in runs])
        return [start + STEP * (number + 1) for number in range(jobs)]
    if high <= low:
        raise MeasurementError(f"a run at {high:g}*td passes, but one at the longer {low:g}*td fails")
    return [low + (high - low) * (number + 1) / (jobs + 1) for number in range(jobs)]


def least_passing(runs):
    """The error-free run of least ratio, with every decided run of a greater ratio error-free too."""
    decided = [run for run in runs if run.decided]
    passing = [run for run in decided if not run.errors]
    if not passing:
        if not decided:
            raise MeasurementError("no run was decided: ngspice stopped in every one")
        greatest = max(decided, key=lambda run: run.ratio)
        raise MeasurementError(f"no run was error-free, up to a data period of {greatest.ratio:.4g}*td")
    best = min(passing, key=lambda run: run.ratio)
    failing = [run for run in decided if run.errors and run.ratio > best.ratio]
    if failing:
        worse = min(failing, key=lambda run: run.ratio)
        raise MeasurementError(f"the run at {worse.ratio:.4g}*td has {worse.errors} words in error, but the one "
                               f"at the shorter {best.ratio:.4g}*td has none")
    return best


def search(source, work, jobs, runner=run_ratio):
    """Every run of the search, round by round, and the least passing one."""
    runs = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for _ in range(ROUNDS):
            ratios = candidates(runs, jobs)
            runs += list(pool.map(lambda ratio: runner(source, work, ratio), ratios))
    return runs, least_passing(runs)


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="least error-free data period of the chain bench's deck")
    parser.add_argument("chain_run", type=Path)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1:
            raise MeasurementError(f"-j {arguments.jobs}: at least one run at a time")
        source = chain_run(arguments.chain_run)
        if source[3] != "tt":
            raise MeasurementError(f"{arguments.chain_run}: a run at {source[3]}, and the search runs at tt only")
        runs, best = search(source, arguments.work, arguments.jobs)
    except MeasurementError as error:
        print(f"chain_least.py: {error}", file=sys.stderr)
        return 1

    print(f"chain_least.py: {len(runs)} runs of {arguments.chain_run / DECK_FILE} in {ROUNDS} rounds of "
          f"{arguments.jobs}, in {arguments.work}")
    for run in sorted(runs, key=lambda run: run.ratio):
        if not run.decided:
            print(f"{run.ratio:.5g}*td: undecided, ngspice stopped with 'timestep too small' in each of {run.tries} "
                  f"tries")
            continue
        print(f"{run.ratio:.5g}*td: period {run.period * 1e9:.4f} ns, held slice td {run.td * 1e9:.4f} ns, "
              f"{run.errors} words in error, {run.tries} {'try' if run.tries == 1 else 'tries'}")
    print(f"least error-free period: {best.ratio:.5g}*td as set, {best.period_ratio:.4f} times 2*td; the two-phase "
          f"pipelining paper's 32-bit chain reached {PAPER_RATIO}")
    print(f"undecided_runs = {sum(1 for run in runs if not run.decided)}")
    print(f"period_ratio = {best.period_ratio:.4f}")
    print(f"period_ns = {best.period * 1e9:.5g}")
    print(f"td_ns = {best.td * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
