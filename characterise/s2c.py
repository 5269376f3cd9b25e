#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# s2c.py                           converter levels, edges, currents and energy
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.deck import deck_lines, instance_nodes                           # noqa: E402
from characterise.delay import DECK_FILE                                           # noqa: E402
from characterise.fa import logged_counts, read_counted                            # noqa: E402
from characterise.nfit import MeasurementError, check_time, corner_number, run_folder  # noqa: E402
from characterise.timing import agree, crossings, deck_figures                     # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE       = "s2c_wave.txt"
WAVE_NAMES      = ("time", "v(d)", "v(d_n)", "v(z)", "v(xdut.o)", "v(p)", "is2c", "ireg", "iplain")
COLUMN          = {name: index for index, name in enumerate(WAVE_NAMES)}

# The deck runs an operating point for the limit copies and then the
# transient, so its log reports one data row and then the transient's rows.
OPERATING_ROWS  = 1

DECK_FIGURES    = ("limit_p_ratio", "limit_n_ratio",
                   "delay_rise_ns", "delay_fall_ns", "trans_rise_ns", "trans_fall_ns",
                   "static_high_na", "static_low_na", "supply_na", "reg_supply_na",
                   "energy_rise_fj", "energy_fall_fj", "plain_rise_fj", "plain_fall_fj")

# Each supply feeds exactly one kind of cell, and the wave column of its
# current is the negated current of its source.
SUPPLIES        = {"vdds": ("vvdds", "stscl_s2c",      "is2c"),
                   "vddr": ("vvddr", "sg13g2_dfrbp_1", "ireg"),
                   "vddi": ("vvddi", "sg13_lv_pmos",   "iplain")}
CONVERTER_PINS  = ("a", "a_n", "z", "vbp", "vbpl", "vbn", "vbn0", "ck", "ckb", "vdd", "vss")
REGISTER_PINS   = ("q", "q_n", "clk", "d", "reset_b", "vdd", "vss")

# The first edge of each sense starts from the operating point, so the
# second one is measured, as the deck's rise=2 and fall=2 do.
MEASURED_EDGE   = 1

# Levels and static currents are read at 90% of each half-period, and the
# current must not have moved since 80% by more than this share of itself.
# The plain inverter's leakage of a few picoamps moves by more as O creeps
# to its rail, so a drift under CURRENT_FLOOR passes too. It shifts an edge
# energy by less than 0.05 fJ over the longest window.
SETTLE_EARLY    = 0.8
SETTLE_LATE     = 0.9
CURRENT_DRIFT   = 0.02
CURRENT_FLOOR   = 10e-12           # A

# Z must settle within this share of VDD from its rail (design review R7).
LEVEL_LIMIT     = 0.10

TRANSITION_LOW  = 0.2              # of VDD
TRANSITION_HIGH = 0.8

# O's slope is read over this span on either side of its level where the
# plain inverter's output crosses VDD/2.
SLOPE_SPAN      = 0.05             # V

# The deck prints its edge times to 7 digits, about 0.002% of a delay at
# 10 nA, and its charges from the same samples as the wave.
DELAY_AGREEMENT  = 5e-3
CURRENT_AGREEMENT = 5e-3
ENERGY_AGREEMENT = 1e-2

LIBERTY_FOLDER  = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
LIBERTY_SPEEDS  = {"tt": "typ", "ss": "slow", "ff": "fast"}
REGISTER        = "sg13g2_dfrbp_1"
NUMBER          = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Edge:
    rising:       bool
    input:        float            # s, input differential zero crossing
    output:       float            # s, Z at VDD/2
    transition:   float            # s, Z from 20% to 80% of VDD or back
    end:          float            # s, 90% of the half-period
    level:        float            # V, Z at the end
    static:       float            # A, converter supply at the end
    energy:       float            # J, converter, less the static current
    plain_energy: float            # J, plain inverter, the same way
    plain_peak:   float            # A, plain inverter supply
    slope:        float            # V/s, |dO/dt| where the plain inverter switches

    @property
    def delay(self):
        return self.output - self.input

    @property
    def name(self):
        return "rising" if self.rising else "falling"


# ------------------------------------------------------------------ input ---

def transient_rows(path):
    """The transient's row count, after the operating point's single row."""
    counts = logged_counts(path)
    if len(counts) != 2 or counts[0] != OPERATING_ROWS:
        raise MeasurementError(f"{path}: the log gives the data rows {counts}, not {OPERATING_ROWS} for the "
                               f"operating point and then the transient's")
    return counts[1]


def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    check_time(path, table, 3)
    return table


def control_lines(path):
    """The lines of the deck's control block, split into words."""
    text = Path(path).read_text(errors="replace")
    blocks = re.findall(r"(?ims)^\.control\b(.*?)^\.endc\b", text)
    if len(blocks) != 1:
        raise MeasurementError(f"{path}: {len(blocks)} control blocks, not one")
    return [line.split() for line in blocks[0].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def check_supplies(path):
    """Each measured supply feeds only its own cell, and Z reaches the register's D pin."""
    lines = deck_lines(path)
    for net, (source, cell, column) in SUPPLIES.items():
        reached = [words for words in lines if net in (word.lower() for word in words[1:] if "=" not in word)]
        others = [words[0] for words in reached if words[0].lower() != source
                  and not (words[0].lower().startswith("x") and instance_nodes(words)[1].lower() == cell)]
        if others:
            raise MeasurementError(f"{path}: {', '.join(others)} on {net}, which feeds only {cell}")
        if [words[0].lower() for words in reached].count(source) != 1 or len(reached) < 2:
            raise MeasurementError(f"{path}: {net} is not fed by {source} alone with a {cell} on it")
        wanted = ["let", column, "=", f"-i({source})"]
        if not any([word.lower() for word in words] == wanted for words in control_lines(path)):
            raise MeasurementError(f"{path}: the control block has no line '{' '.join(wanted)}'")

    pins = {}
    for cell, names in (("stscl_s2c", CONVERTER_PINS), (REGISTER, REGISTER_PINS)):
        placed = [instance_nodes(words)[0] for words in lines
                  if words[0].lower().startswith("x") and instance_nodes(words)[1].lower() == cell]
        if len(placed) != 1 or len(placed[0]) != len(names):
            raise MeasurementError(f"{path}: {len(placed)} instances of {cell} with {len(names)} pins, not one")
        pins[cell] = dict(zip(names, (node.lower() for node in placed[0])))
    if pins[REGISTER]["d"] != pins["stscl_s2c"]["z"] or pins["stscl_s2c"]["z"] != "z":
        raise MeasurementError(f"{path}: the register's D pin is on {pins[REGISTER]['d']} and the converter's Z "
                               f"on {pins['stscl_s2c']['z']}, not both on z")
    if (pins["stscl_s2c"]["a"], pins["stscl_s2c"]["a_n"]) != ("d", "d_n"):
        raise MeasurementError(f"{path}: the converter's A and A_N are on {pins['stscl_s2c']['a']} and "
                               f"{pins['stscl_s2c']['a_n']}, not on d and d_n")


# ------------------------------------------------------------------ edges ---

def inside(found, start, end):
    return [(moment, sense) for moment, sense in found if start <= moment < end]


def one_crossing(time, signal, level, start, end, rising, what, where):
    """The one crossing of a level inside a window, in the given sense."""
    found = inside(crossings(time, signal - level), start, end)
    if len(found) != 1 or found[0][1] != rising:
        listed = ", ".join(f"{'rising' if up else 'falling'} at {moment * 1e6:.4f} us" for moment, up in found) or "none"
        raise MeasurementError(f"{where}: {what} crosses {level:.4g} V as follows, not once "
                               f"{'rising' if rising else 'falling'}: {listed}")
    return found[0][0]


def excess_energy(time, current, start, end, static, vdd):
    """VDD times the charge drawn from start to end, less the static current over that time."""
    within = (time > start) & (time < end)
    points = np.concatenate([[start], time[within], [end]])
    values = np.interp(points, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    return vdd * (charge - static * (end - start))


def settled_current(time, current, start, end, what, where):
    early, late = np.interp([start + SETTLE_EARLY * (end - start), start + SETTLE_LATE * (end - start)],
                            time, current)
    if not late > 0 or abs(late - early) > CURRENT_DRIFT * late + CURRENT_FLOOR:
        raise MeasurementError(f"{where}: the {what} supply moves from {early * 1e9:.4g} to {late * 1e9:.4g} nA "
                               f"late in the half-period, so it has not settled")
    return float(late)


def o_slope(time, o, moment, start, end, rising, where):
    """|dO/dt| over SLOPE_SPAN on either side of O's level at a moment."""
    centre = float(np.interp(moment, time, o))
    first = one_crossing(time, o, centre + SLOPE_SPAN, start, end, not rising, "O", where)
    second = one_crossing(time, o, centre - SLOPE_SPAN, start, end, not rising, "O", where)
    return 2 * SLOPE_SPAN / abs(first - second)


def edges(table, vdd):
    """Every input edge with Z's edge, levels, currents and energies in its half-period."""
    time = table[:, 0]
    din = table[:, COLUMN["v(d)"]] - table[:, COLUMN["v(d_n)"]]
    z, o, plain = table[:, COLUMN["v(z)"]], table[:, COLUMN["v(xdut.o)"]], table[:, COLUMN["v(p)"]]
    converter, inverter = table[:, COLUMN["is2c"]], table[:, COLUMN["iplain"]]

    inputs = crossings(time, din)
    if not inputs:
        raise MeasurementError("the input differential never crosses zero")
    if (z[0] > vdd / 2) != (din[0] >= 0):
        raise MeasurementError("at the start Z is not in the input's sense")

    found = []
    for number, (start, rising) in enumerate(inputs):
        end_of_half = inputs[number + 1][0] if number + 1 < len(inputs) else float(time[-1])
        end = start + SETTLE_LATE * (end_of_half - start)
        where = f"after the {'rising' if rising else 'falling'} input edge at {start * 1e6:.4f} us"

        output = one_crossing(time, z, vdd / 2, start, end, rising, "Z", where)
        low = one_crossing(time, z, TRANSITION_LOW * vdd, start, end, rising, "Z", where)
        high = one_crossing(time, z, TRANSITION_HIGH * vdd, start, end, rising, "Z", where)
        switched = one_crossing(time, plain, vdd / 2, start, end, rising, "the plain inverter's output", where)

        static = settled_current(time, converter, start, end_of_half, "converter", where)
        plain_static = settled_current(time, inverter, start, end_of_half, "plain inverter", where)
        window = (time >= start) & (time <= end)
        found.append(Edge(
            rising=rising, input=start, output=output, transition=abs(high - low), end=end,
            level=float(np.interp(end, time, z)), static=static,
            energy=excess_energy(time, converter, start, end, static, vdd),
            plain_energy=excess_energy(time, inverter, start, end, plain_static, vdd),
            plain_peak=float(inverter[window].max()),
            slope=o_slope(time, o, switched, start, end, rising, where)))
    return found


def measured_edges(found):
    """The rising and the falling edge that the deck measures too."""
    chosen = []
    for rising in (True, False):
        same = [edge for edge in found if edge.rising == rising]
        if len(same) <= MEASURED_EDGE:
            raise MeasurementError(f"{len(same)} {'rising' if rising else 'falling'} input edges, "
                                   f"fewer than {MEASURED_EDGE + 1}")
        chosen.append(same[MEASURED_EDGE])
    return chosen


# ---------------------------------------------------------------- figures ---

def level_shares(found, vdd):
    """(low, high): the worst settled distance of Z from VSS and from VDD, as shares of VDD."""
    lows = [edge.level / vdd for edge in found if not edge.rising]
    highs = [(vdd - edge.level) / vdd for edge in found if edge.rising]
    if not lows or not highs:
        raise MeasurementError("Z does not settle at least once in each state")
    return max(lows), max(highs)


def check_levels(low, high):
    for share, rail in ((low, "VSS"), (high, "VDD")):
        if not share <= LEVEL_LIMIT:
            raise MeasurementError(f"Z settles {share:.2%} of VDD from {rail}, more than {LEVEL_LIMIT:.0%}")


def worst(rise, fall, attribute):
    return max(getattr(rise, attribute), getattr(fall, attribute))


def period_mean(table, column, found):
    """A supply current averaged from the first falling input edge to the second."""
    falls = [edge.input for edge in found if not edge.rising]
    if len(falls) < 2:
        raise MeasurementError("fewer than two falling input edges, so no whole period")
    time, current = table[:, 0], table[:, COLUMN[column]]
    within = (time > falls[0]) & (time < falls[1])
    points = np.concatenate([[falls[0]], time[within], [falls[1]]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (falls[1] - falls[0]))


def check_deck(deck, rise, fall, supply, register):
    """The deck's own measures of the same transient agree with the wave's."""
    pairs = [("delay_rise_ns", rise.delay * 1e9, DELAY_AGREEMENT),
             ("delay_fall_ns", fall.delay * 1e9, DELAY_AGREEMENT),
             ("trans_rise_ns", rise.transition * 1e9, DELAY_AGREEMENT),
             ("trans_fall_ns", fall.transition * 1e9, DELAY_AGREEMENT),
             ("static_high_na", rise.static * 1e9, CURRENT_AGREEMENT),
             ("static_low_na", fall.static * 1e9, CURRENT_AGREEMENT),
             ("supply_na", supply * 1e9, CURRENT_AGREEMENT),
             ("reg_supply_na", register * 1e9, CURRENT_AGREEMENT),
             ("energy_rise_fj", rise.energy * 1e15, ENERGY_AGREEMENT),
             ("energy_fall_fj", fall.energy * 1e15, ENERGY_AGREEMENT),
             ("plain_rise_fj", rise.plain_energy * 1e15, ENERGY_AGREEMENT),
             ("plain_fall_fj", fall.plain_energy * 1e15, ENERGY_AGREEMENT)]
    for name, ours, tolerance in pairs:
        agree(name, ours, deck[name], tolerance)
    for name in ("limit_p_ratio", "limit_n_ratio"):
        if not deck[name] > 0:
            raise MeasurementError(f"{name} is {deck[name]:g}, not a positive current ratio")


# ---------------------------------------------------------------- liberty ---

def liberty_path(process, vdd, temp):
    """The kit's standard-cell Liberty file of the corner."""
    if process not in LIBERTY_SPEEDS:
        raise MeasurementError(f"no kit Liberty corner is known for process '{process}'")
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temp:g}".replace("-", "m")
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LIBERTY_FOLDER / \
        f"sg13g2_stdcell_{LIBERTY_SPEEDS[process]}_{volts}V_{degrees}C.lib"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (PDK_ROOT)")
    return path


def liberty_attribute(text, name, path):
    values = re.findall(rf"(?m)^\s*{name}\s*:\s*\"?([^\";]+?)\"?\s*;", text)
    if len(values) != 1:
        raise MeasurementError(f"{path}: {name} is given {len(values)} times, not once")
    return values[0]


def d_max_transition(path):
    """The D pin's max_transition of the register in seconds, for 20-80% thresholds."""
    text = Path(path).read_text(errors="replace")
    header = text.split("cell (", 1)[0]
    if liberty_attribute(header, "time_unit", path) != "1ns":
        raise MeasurementError(f"{path}: the time unit is not 1ns")
    for sense in ("rise", "fall"):
        for name, wanted in ((f"slew_lower_threshold_pct_{sense}", TRANSITION_LOW),
                             (f"slew_upper_threshold_pct_{sense}", TRANSITION_HIGH)):
            value = float(liberty_attribute(header, name, path))
            if not math.isclose(value, 100 * wanted):
                raise MeasurementError(f"{path}: {name} is {value:g}, not {100 * wanted:g}")

    cells = re.split(r"(?m)^\s*cell\s*\(", text)[1:]
    chosen = [body for body in cells if re.match(rf"\s*\"?{REGISTER}\"?\s*\)", body)]
    if len(chosen) != 1:
        raise MeasurementError(f"{path}: {len(chosen)} cells named {REGISTER}, not one")
    pins = re.split(r"(?m)^\s*pin\s*\(", chosen[0])[1:]
    data = [body for body in pins if re.match(r"\s*\"?D\"?\s*\)", body)]
    if len(data) != 1:
        raise MeasurementError(f"{path}: {REGISTER} has {len(data)} pins D, not one")
    values = re.findall(rf"(?m)^\s*max_transition\s*:\s*({NUMBER})\s*;", data[0])
    if len(values) != 1:
        raise MeasurementError(f"{path}: the D pin of {REGISTER} gives max_transition {len(values)} times, not once")
    return float(values[0]) * 1e-9


# ------------------------------------------------------------------- main ---

def measure(folder, vdd):
    folder = Path(folder)
    table = read_wave(folder / WAVE_FILE, transient_rows(folder / LOG_FILE))
    check_supplies(folder / DECK_FILE)
    found = edges(table, vdd)
    rise, fall = measured_edges(found)
    low, high = level_shares(found, vdd)
    check_levels(low, high)
    supply = period_mean(table, "is2c", found)
    register = period_mean(table, "ireg", found)
    deck = deck_figures(folder / LOG_FILE, DECK_FIGURES)
    check_deck(deck, rise, fall, supply, register)
    return dict(edges=found, rise=rise, fall=fall, low=low, high=high, supply=supply, register=register)


def main():
    try:
        folder  = run_folder()
        vdd     = corner_number("SIGNOFF_VDD")
        temp    = corner_number("SIGNOFF_TEMP")
        process = os.environ.get("SIGNOFF_PROCESS")
        if not process:
            raise MeasurementError("SIGNOFF_PROCESS is not set")
        result  = measure(folder, vdd)
        library = liberty_path(process, vdd, temp)
        limit   = d_max_transition(library)
    except MeasurementError as error:
        print(f"s2c.py: {error}", file=sys.stderr)
        return 1

    rise, fall = result["rise"], result["fall"]
    for edge in (rise, fall):
        print(f"{edge.name} edge: input {edge.input * 1e6:.4f} us, Z at VDD/2 {edge.output * 1e6:.4f} us, "
              f"delay {edge.delay * 1e9:.3f} ns, 20-80% {edge.transition * 1e9:.4f} ns, Z settles at "
              f"{edge.level:.4f} V, converter {edge.static * 1e9:.3f} nA static and {edge.energy * 1e15:.2f} fJ")
        print(f"{edge.name} edge, plain inverter: {edge.plain_energy * 1e15:.2f} fJ, peak "
              f"{edge.plain_peak * 1e6:.4f} uA, O slope {edge.slope * 1e-6:.4f} V/us where it switches")
    print(f"D pin max_transition {limit * 1e9:.4f} ns from {library}")
    print(f"z_low_pct = {result['low'] * 100:.3g}")
    print(f"z_high_pct = {result['high'] * 100:.3g}")
    print(f"delay_worst_ns = {worst(rise, fall, 'delay') * 1e9:.5g}")
    print(f"transition_worst_ns = {worst(rise, fall, 'transition') * 1e9:.4g}")
    print(f"transition_ratio = {worst(rise, fall, 'transition') / limit:.4f}")
    energy = (rise.energy + fall.energy) / 2
    plain = (rise.plain_energy + fall.plain_energy) / 2
    print(f"energy_fJ = {energy * 1e15:.4g}")
    print(f"plain_energy_fJ = {plain * 1e15:.4g}")
    print(f"energy_ratio = {plain / energy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
