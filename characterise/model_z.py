#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_z.py                       stscl_add8 Z against its Verilog model
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import chain, chain_words as words                              # noqa: E402
from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.fa import analysis_rows                                          # noqa: E402
from characterise.nfit import MeasurementError, corner_number, run_folder          # noqa: E402
from characterise.timing import agree, deck_figures                                # noqa: E402

# -------------------------------------------------------------- constants ---

ROOT          = Path(__file__).resolve().parents[1]
MODEL         = ROOT / "cells" / "stscl_add8" / "stscl_add8.v"
WAVE_FILE     = "model_z_wave.txt"
WAVE_NAMES    = ("time",) + tuple(words.model_wave_vectors())
ANALYSES      = (chain.TD_FILE, WAVE_FILE)
BENCH_FILE    = "model_z_bench.v"
IMAGE_FILE    = "model_z_bench.vvp"

JUDGED        = words.MODEL_WORDS
LEAD          = words.MODEL_LEAD
RATIO         = words.MODEL_RATIO

# Z is read this share of a phase before the clock edge that ends the
# evaluation or the hold of its bit.
END_MARGIN    = words.END_MARGIN
POINTS        = ("evaluation", "hold")

# Verilog time units in a phase; every event of the schedule falls on one.
UNITS         = 1000

SAMPLE_LINE   = re.compile(r"sample (\d+) (\d+) (evaluation|hold) ([01xz])")
REGISTER_LINE = re.compile(r"register (\d+) (\d+) ([01xz])")
DONE_LINE     = "done"


@dataclass
class Sample:
    bit:    int
    word:   int
    point:  str                    # "evaluation" or "hold", the phase whose end it is read at
    volts:  float                  # the macro's Z
    model:  str                    # the model's Z: "0", "1" or "x"

    @property
    def label(self):
        return f"Z{self.bit} of word {self.word} at the end of its {self.point}"


# --------------------------------------------------------------- schedule ---

def sample_time(bit, word, point):
    """Where Z is read, in phases from t = 0: just before the end of the bit's evaluation or hold of the word."""
    ends = words.phase(bit, word, LEAD) + (1 if point == "evaluation" else 2)
    return ends + words.FIRST_EDGE - END_MARGIN


def units(phases):
    """A time in phases as a whole number of Verilog time units."""
    value = phases * UNITS
    if abs(value - round(value)) > 1e-6:
        raise MeasurementError(f"{phases:g} phases is not a whole number of {UNITS} units a phase")
    return round(value)


def expected_bit(bit, word):
    total, _ = words.result(JUDGED[word])
    return (total >> bit) & 1


# ------------------------------------------------------------------ macro ---

def macro_samples(table, half):
    """The macro's Z in volts at every sample point of every judged word."""
    found = {}
    for word in range(len(JUDGED)):
        for bit in range(words.BITS):
            for point in POINTS:
                moment = sample_time(bit, word, point) * half
                found[bit, word, point] = float(np.interp(moment, table.time, table.v(f"z{bit}")))
    return found


def macro_register_errors(table, vdd, half):
    """(bit, word) of every register of the macro that does not read the word's sum bit."""
    return [(bit, word) for word in range(len(JUDGED)) for bit in range(words.BITS)
            if chain.register_bit(table, bit, word, vdd, half, LEAD) != expected_bit(bit, word)]


# ------------------------------------------------------------------ model ---

def assignments(values):
    return " ".join(f"{name} = 1'b{value};" for name, value in values)


def operand_values(word, bit):
    a, b, carry = word
    values = [(f"A{bit}", (a >> bit) & 1), (f"A_N{bit}", 1 - ((a >> bit) & 1)),
              (f"B{bit}", (b >> bit) & 1), (f"B_N{bit}", 1 - ((b >> bit) & 1))]
    if bit == 0:
        values += [("CI", carry), ("CI_N", 1 - carry)]
    return values


def events():
    """(time, order, statement) of the model bench: clock edges, operand changes, samples and reads."""
    found = []
    every = words.all_words(JUDGED, LEAD)
    for number in range(words.stop_phase(JUDGED, LEAD, words.MODEL_TAIL) + 1):
        high = "CK" if number % 2 == 0 else "CKB"
        low = "CKB" if high == "CK" else "CK"
        found.append((units(words.phase_start(number, 1)), 0, f"{low} = 1'b0; {high} = 1'b1;"))
    for bit in range(words.BITS):
        for index in range(1, len(every)):
            found.append((units(words.change_time(bit, index, LEAD)), 1,
                          assignments(operand_values(every[index], bit))))
    for word in range(len(JUDGED)):
        for bit in range(words.BITS):
            for point in POINTS:
                found.append((units(sample_time(bit, word, point)), 2,
                              f'$display("sample {bit} {word} {point} %b", Z{bit});'))
            found.append((units(words.read_time(bit, word, LEAD)), 2,
                          f'$display("register {bit} {word} %b", Q[{bit}]);'))
    return sorted(found)


def bench_text():
    """A Verilog bench that drives the model on the schedule of the deck and prints Z and its registers."""
    inputs = [f"A{bit}, A_N{bit}, B{bit}, B_N{bit}" for bit in range(words.BITS)]
    first = words.all_words(JUDGED, LEAD)[0]
    start = [value for bit in range(words.BITS) for value in operand_values(first, bit)]
    ports = [f".{name}({name})" for bit in range(words.BITS)
             for name in (f"A{bit}", f"A_N{bit}", f"B{bit}", f"B_N{bit}", f"Z{bit}")]
    ports += [".CI(CI)", ".CI_N(CI_N)", ".CO(CO)", ".CO_N(CO_N)", ".CK(CK)", ".CKB(CKB)",
              ".IREF(1'b0)", ".VSWREF(1'b0)", ".VDD(VDD)", ".VSS(VSS)"]
    even = " ".join(f"Q[{bit}] <= Z{bit};" for bit in range(0, words.BITS, 2))
    odd = " ".join(f"Q[{bit}] <= Z{bit};" for bit in range(1, words.BITS, 2))
    lines = [
        "// Generated by characterise/model_z.py for one run; not a project source.",
        "`timescale 1ns/1ns",
        "module model_z_bench;",
        f"    reg {', '.join(inputs)}, CI, CI_N, CK, CKB;",
        f"    wire {', '.join(f'Z{bit}' for bit in range(words.BITS))}, CO, CO_N;",
        "    wire VDD = 1'b1, VSS = 1'b0;",
        f"    reg [{words.BITS - 1}:0] Q;",
        f"    stscl_add8 macro ({', '.join(ports)});",
        f"    always @(posedge CK) begin {even} end",
        f"    always @(posedge CKB) begin {odd} end",
        "    initial begin",
        f"        CK = 1'b0; CKB = 1'b1; {assignments(start)}",
    ]
    now = 0
    for moment, _, statement in events():
        if moment != now:
            lines.append(f"        #{moment - now};")
            now = moment
        lines.append(f"        {statement}")
    lines += [f'        $display("{DONE_LINE}");', "        $finish(0);", "    end", "endmodule", ""]
    return "\n".join(lines)


def parse_model(text):
    """({(bit, word, point): value}, {(bit, word): value}) from the bench's output, every line read."""
    samples, registers, done = {}, {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done:
            raise MeasurementError(f"the model bench prints '{line}' after '{DONE_LINE}'")
        if line == DONE_LINE:
            done = True
        elif match := SAMPLE_LINE.fullmatch(line):
            key = (int(match[1]), int(match[2]), match[3])
            if key in samples:
                raise MeasurementError(f"the model bench prints Z{key[0]} of word {key[1]} at the end of its "
                                       f"{key[2]} twice")
            samples[key] = match[4]
        elif match := REGISTER_LINE.fullmatch(line):
            key = (int(match[1]), int(match[2]))
            if key in registers:
                raise MeasurementError(f"the model bench prints the register of Z{key[0]} for word {key[1]} twice")
            registers[key] = match[3]
        else:
            raise MeasurementError(f"the model bench prints '{line}', which is no sample, register or end")
    if not done:
        raise MeasurementError(f"the model bench ends without '{DONE_LINE}'")
    wanted = {(bit, word, point) for bit in range(words.BITS) for word in range(len(JUDGED)) for point in POINTS}
    if set(samples) != wanted:
        raise MeasurementError(f"the model bench prints {len(samples)} samples of Z, not {len(wanted)}")
    if set(registers) != {(bit, word) for bit, word, _ in wanted}:
        raise MeasurementError(f"the model bench prints {len(registers)} register reads, not "
                               f"{words.BITS * len(JUDGED)}")
    return samples, registers


def run_model(model, folder):
    """The model's Z and registers on the schedule, simulated by Icarus Verilog in the run folder."""
    model, folder = Path(model), Path(folder)
    if not model.is_file():
        raise MeasurementError(f"{model}: no such file")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    (folder / BENCH_FILE).write_text(bench_text())
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / IMAGE_FILE), str(folder / BENCH_FILE),
                            str(model)], capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise MeasurementError(f"iverilog ends with {built.returncode} on {model}: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(folder / IMAGE_FILE)], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasurementError(f"vvp ends with {done.returncode}: {done.stderr.strip()}")
    return parse_model(done.stdout)


# ------------------------------------------------------------- comparison ---

def combine(volts, model):
    """Samples of the macro and the model at the same points."""
    if set(volts) != set(model):
        raise MeasurementError("the macro and the model are read at different points")
    found = []
    for (bit, word, point), value in sorted(volts.items()):
        if model[bit, word, point] == "z":
            raise MeasurementError(f"the model leaves Z{bit} floating at the end of the {point} of word {word}")
        found.append(Sample(bit, word, point, value, model[bit, word, point]))
    return found


def differences(samples, vdd):
    """Samples at which the model shows a word that the macro's Z does not."""
    return [one for one in samples if one.model != "x" and chain.logic_level(one.volts, vdd) != int(one.model)]


def register_misses(registers):
    """(bit, word) of every register on the model's Z that does not read the word's sum bit."""
    return [(bit, word) for (bit, word), value in sorted(registers.items())
            if value != str(expected_bit(bit, word))]


def settled_at_evaluation(samples, vdd):
    """Samples at the end of an evaluation where the macro's Z already shows the word that it evaluates."""
    return [one for one in samples
            if one.point == "evaluation" and chain.logic_level(one.volts, vdd) == expected_bit(one.bit, one.word)]


# ------------------------------------------------------------------- main ---

def measure(folder, vdd, model=MODEL):
    folder = Path(folder)
    rows = analysis_rows(folder / LOG_FILE, ANALYSES)
    printed = deck_figures(folder / LOG_FILE, chain.DECK_FIGURES)
    chain.check_registers(folder / chain.DECK_FILE)
    chain.check_held_slice(folder / chain.DECK_FILE)
    held = chain.read_wave(folder / chain.TD_FILE, chain.TD_NAMES, rows[chain.TD_FILE])
    table = chain.read_wave(folder / WAVE_FILE, WAVE_NAMES, rows[WAVE_FILE])

    first = chain.held_delay(held.time, *(held.v(name) for name in ("ha", "ha_n", "hco", "hco_n")))
    agree("td_ns", first * 1e9, printed["td_ns"], chain.TD_AGREEMENT)
    half = chain.phase_length(table, vdd, JUDGED, LEAD)
    agree("period_ns", 2 * half * 1e9, printed["period_ns"], chain.PERIOD_AGREEMENT)
    again = chain.held_delay(table.time, *(table.v(name) for name in ("ha", "ha_n", "hco", "hco_n")))
    ratio = chain.check_period(2 * half, again, RATIO)
    chain.check_operands(table, half, JUDGED, LEAD)

    values, registers = run_model(model, folder)
    samples = combine(macro_samples(table, half), values)
    return dict(first=first, td=again, half=half, ratio=ratio, samples=samples, registers=registers,
                macro_errors=macro_register_errors(table, vdd, half))


def report(result, vdd):
    lines = [f"td {result['first'] * 1e9:.4f} ns with the chain's clocks still, {result['td'] * 1e9:.4f} ns "
             f"while it runs; data period {2 * result['half'] * 1e9:.4f} ns"]
    for one in result["samples"]:
        lines.append(f"{one.label}: macro {one.volts:.4f} V, model {one.model}")
    for (bit, word), value in sorted(result["registers"].items()):
        lines.append(f"register of Z{bit} for word {word} on the model: {value}, sum bit {expected_bit(bit, word)}")
    for bit, word in result["macro_errors"]:
        lines.append(f"register of Z{bit} for word {word} on the macro: not sum bit {expected_bit(bit, word)}")
    found = differences(result["samples"], vdd)
    lines += [f"model shows a word that the macro does not: {one.label}" for one in found]
    lines += [
        f"differences = {len(found)}",
        f"model_words = {sum(1 for one in result['samples'] if one.model != 'x')}",
        f"samples = {len(result['samples'])}",
        f"settled_at_evaluation = {len(settled_at_evaluation(result['samples'], vdd))}",
        f"register_misses = {len(register_misses(result['registers']))}",
        f"macro_register_errors = {len(result['macro_errors'])}",
        f"td_still_ns = {result['first'] * 1e9:.4f}",
        f"td_running_ns = {result['td'] * 1e9:.4f}",
        f"period_ratio = {result['ratio']:.4f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare Z of the extracted stscl_add8 with its Verilog model")
    parser.add_argument("--model", type=Path, default=MODEL, help="the Verilog model (default: the cell's)")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder()
        vdd = corner_number("SIGNOFF_VDD")
        lines = report(measure(folder, vdd, arguments.model), vdd)
    except MeasurementError as error:
        print(f"model_z.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
