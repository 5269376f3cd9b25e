#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# load_sweep.py                    gate load size against the mismatch draw
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError  # noqa: E402

# -------------------------------------------------------------- constants ---

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = "signoff/stscl.toml"
ROW         = "mc_fa_swing"
WHERE       = re.compile(r"^tt iss=10n sample (\d+)$")
SIGMAS      = 3.5
BOUND       = 1.0

# Every gate load and its replica take one size, so that VBP, which the
# replica sets, gives each gate the set swing. Each entry names the devices
# of one file whose w and l the sweep sets.
LOADS = {
    "cells/stscl_fa/stscl_fa.cdl":     ("MSL", "MSLN", "MCL", "MCLN"),
    "cells/stscl_buf/stscl_buf.cdl":   ("MLN", "MLP"),
    "cells/stscl_bias/stscl_bias.cdl": ("MGL",),
}
COPIED = ("cells", "benches", "characterise", "signoff")


@dataclass
class Candidate:
    w:       float                 # um
    l:       float                 # um
    values:  tuple = ()            # swing ratio of each sample

    @property
    def area(self):
        return self.w * self.l

    @property
    def name(self):
        return f"w={self.w:g}u l={self.l:g}u"

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))

    @property
    def least(self):
        return float(np.min(self.values))

    @property
    def margin(self):
        return self.mean - SIGMAS * self.sigma

    @property
    def holds(self):
        return self.margin > BOUND


# ---------------------------------------------------------- hand estimate ---

# The threshold spread of one sg13_lv_pmos, sigma(dVT) = AVT/sqrt(W*L), with
# AVT the delvto_mm of the kit's mismatch file, in V*um.
AVT_PMOS    = 0.0022
OUTPUTS     = 4                    # gate loads that carry ISS in some state
MIN_MEAN    = -1.0294              # mean of the least of four standard normals
MIN_SIGMA   = 0.7015               # and its standard deviation


def estimate(nominal, w, l, nn, ut):
    """(mean, sigma) of the least swing ratio of four loads from their threshold spread.

    Each conducting load's drop, and with it the swing, scales by
    exp(dVT/(nn*UT)), so the log of each output's ratio is normal with
    sigma AVT/sqrt(W*L)/(nn*UT), and the sample's ratio is the least of four.
    """
    spread = AVT_PMOS / math.sqrt(w * l) / (nn * ut)
    mean = nominal * math.exp(spread * MIN_MEAN + (spread * MIN_SIGMA) ** 2 / 2)
    return mean, mean * spread * MIN_SIGMA


# ---------------------------------------------------------------- netlists ---

def sized(text, devices, w, l, source):
    """A netlist with the w and l of each named device set, each device found exactly once."""
    lines = text.splitlines(keepends=True)
    for device in devices:
        found = [number for number, line in enumerate(lines) if line.split()[:1] == [device]]
        if len(found) != 1:
            raise MeasurementError(f"{source}: device {device} appears {len(found)} times, not once")
        line = lines[found[0]]
        for key, value in (("w", w), ("l", l)):
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value * 1000:g}n", line)
            if count != 1:
                raise MeasurementError(f"{source}: device {device} has {count} {key}= fields, not one")
        lines[found[0]] = line
    return "".join(lines)


def prepare(work, w, l, root=ROOT):
    """A copy of the project's schematic inputs with every gate load at w by l."""
    if work.exists():
        shutil.rmtree(work)
    for folder in COPIED:
        shutil.copytree(root / folder, work / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name, devices in LOADS.items():
        path = work / name
        path.write_text(sized(path.read_text(), devices, w, l, name))
    return work


# ------------------------------------------------------------------ values ---

def read_samples(path, count):
    """The swing ratio of each of count samples of the row at tt and 10 nA, numbered 1 to count."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: the header is not 'row,where,value,...'")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise MeasurementError(f"{path}: line {number} holds {len(fields)} fields")
        if fields[0] != ROW:
            continue
        match = WHERE.match(fields[1])
        if not match:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} gives '{fields[2]}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} gives a value that is not finite")
        sample = int(match[1])
        if sample in values:
            raise MeasurementError(f"{path}: sample {sample} appears twice")
        values[sample] = value
    missing = [sample for sample in range(1, count + 1) if sample not in values]
    if missing:
        raise MeasurementError(f"{path}: {len(missing)} of {count} samples are missing, the first {missing[0]}")
    extra = sorted(set(values) - set(range(1, count + 1)))
    if extra:
        raise MeasurementError(f"{path}: sample {extra[0]} lies outside 1 to {count}")
    return tuple(values[sample] for sample in range(1, count + 1))


def choose(candidates):
    """The candidate of least area whose mean less SIGMAS standard deviations exceeds the bound."""
    holding = [one for one in candidates if one.holds]
    if not holding:
        best = max(candidates, key=lambda one: one.margin)
        raise MeasurementError(f"no candidate holds: the best, {best.name}, has a mean less {SIGMAS:g} sigma "
                               f"of {best.margin:.4f}")
    return min(holding, key=lambda one: (round(one.area, 6), one.l, one.w))


# ------------------------------------------------------------------- runs ---

def simulate(work, samples, cores, out):
    command = ["signoff", "sim", CONFIG, "fa", "--schematic", "--samples", str(samples),
               "--corner", "tt", "--at", "iss=10n", "-j", str(cores), "--out", str(out)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (Path(out).parent / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    # signoff sim exits non-zero when a row is missed, which is what the
    # sweep measures, so only a missing or incomplete table fails here.
    values = Path(out) / "spec" / "values.csv"
    if not values.is_file():
        raise MeasurementError(f"signoff sim wrote no {values}: {(done.stdout + done.stderr).strip()[-300:]}")
    return values


def report(candidates, chosen, samples):
    widths = (12, 12, 8, 9, 9, 9, 13, 6)
    header = ("load w (um)", "load l (um)", "area", "mean", "sigma", "least", "mean-3.5sigma", "holds")
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    rows = [line(header)]
    for one in candidates:
        rows.append(line((f"{one.w:g}", f"{one.l:g}", f"{one.area:.4f}", f"{one.mean:.4f}", f"{one.sigma:.4f}",
                          f"{one.least:.4f}", f"{one.margin:.4f}", "yes" if one.holds else "no")))
    return "\n".join([f"{samples} samples at tt and ISS = 10 nA; chosen: {chosen.name if chosen else 'none'}",
                      "", rule, rows[0], rule, *rows[1:], rule, ""])


def parse_candidates(text):
    found = []
    for word in text.split(","):
        match = re.fullmatch(r"\s*([0-9.]+)x([0-9.]+)\s*", word)
        if not match:
            raise MeasurementError(f"candidate '{word}' is not WxL in um")
        found.append(Candidate(float(match[1]), float(match[2])))
    return found


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="size the gate loads against the mismatch draw")
    parser.add_argument("--candidates", required=True, help="WxL in um, with commas between them")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--work", default="build/load_sweep")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--reuse", action="store_true",
                        help="take a candidate's earlier run in the work folder where it holds every sample")
    args = parser.parse_args(argv)

    try:
        candidates = parse_candidates(args.candidates)
        for one in candidates:
            folder = Path(args.work).resolve() / f"w{one.w:g}_l{one.l:g}"
            earlier = folder / "sim" / "spec" / "values.csv"
            try:
                if not args.reuse:
                    raise MeasurementError("not reused")
                one.values = read_samples(earlier, args.samples)
            except MeasurementError:
                work = prepare(folder / "project", one.w, one.l)
                one.values = read_samples(simulate(work, args.samples, args.cores, folder / "sim"), args.samples)
            print(f"{one.name}: mean {one.mean:.4f}, sigma {one.sigma:.4f}, least {one.least:.4f}, "
                  f"mean less {SIGMAS:g} sigma {one.margin:.4f}", flush=True)
        try:
            chosen = choose(candidates)
        except MeasurementError as error:
            print(f"load_sweep.py: {error}", file=sys.stderr)
            chosen = None
        Path(args.output).write_text(report(candidates, chosen, args.samples))
    except MeasurementError as error:
        print(f"load_sweep.py: {error}", file=sys.stderr)
        return 1
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
