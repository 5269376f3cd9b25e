#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# timing.py                        buffer delay, toggle rate and load model
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import (SWEEP_FILE, MeasurementError, corner_number, fit_slope,  # noqa: E402
                               read_sweep, read_table, thermal_voltage)
from characterise.swing_load import spice_number                                          # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE       = "timing_wave.txt"
WAVE_NAMES      = ("time", "v(d)", "v(d_n)", "v(y)", "v(y_n)", "idut")
LOG_FILE        = "run.log"
DECK_FILE       = "run.sp"
DECK_FIGURES    = ("delay_rise_ns", "delay_fall_ns", "delay_ns", "supply_na")
CELL            = "stscl_buf"

# The first edge of each sense starts from the operating point, so the
# second one is measured, as the deck's rise=2 and fall=2 do.
MEASURED_EDGE   = 1

# The settled level is read at 90% of each half-period and must not have
# moved since 80% by more than this fraction of the swing.
SETTLE_EARLY    = 0.8
SETTLE_LATE     = 0.9
SETTLE_DRIFT    = 2e-3

# The deck prints its edge times to 7 digits, about 0.02% of a delay.
DELAY_AGREEMENT  = 5e-3
SUPPLY_AGREEMENT = 1e-2

VACUUM          = 8.8541878128e-12   # F/m
GATE_MODELS     = {"sg13_lv_nmos": "sg13g2_lv_nmos"}
PARAMETER_FILE  = "sg13g2_moslv_parm.lib"
NUMBER          = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Edge:
    rising:  bool
    input:   float                 # s, input differential zero crossing
    output:  float                 # s, output differential zero crossing
    settled: float                 # V, output differential late in the half-period

    @property
    def delay(self):
        return self.output - self.input

    @property
    def name(self):
        return "rising" if self.rising else "falling"


# ------------------------------------------------------------------ input ---

def read_wave(path):
    table = read_table(path, WAVE_NAMES)
    if len(table) < 3:
        raise MeasurementError(f"{path}: {len(table)} time points")
    time = table[:, 0]
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: the time column does not rise from 0")
    return table


def deck_figures(path, names=DECK_FIGURES):
    """The figures that the deck printed into its log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(match[2])
    figures = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise MeasurementError(f"{path}: '{name} = number' appears {len(words)} times, not once")
        if not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise MeasurementError(f"{path}: {name} is '{words[0]}', not a finite number")
        figures[name] = float(words[0])
    return figures


# ------------------------------------------------------------------ edges ---

def crossings(time, signal):
    """(time, rising) of every zero crossing, interpolated linearly."""
    above = signal >= 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = signal[index], signal[index + 1]
        fraction = -before / (after - before)
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(after >= 0)))
    return found


def edges(table):
    """Each input edge with the one output edge of the same sense that follows it."""
    time = table[:, 0]
    din, dout = table[:, 1] - table[:, 2], table[:, 3] - table[:, 4]
    inputs, outputs = crossings(time, din), crossings(time, dout)
    if not inputs:
        raise MeasurementError("the input differential never crosses zero")
    if (dout[0] >= 0) != (din[0] >= 0):
        raise MeasurementError("at the start the output differential is not in the input's sense")

    found = []
    for number, (start, rising) in enumerate(inputs):
        end = inputs[number + 1][0] if number + 1 < len(inputs) else float(time[-1])
        inside = [(moment, sense) for moment, sense in outputs if start <= moment < end]
        sense = "rising" if rising else "falling"
        if not inside:
            raise MeasurementError(f"no output edge follows the {sense} input edge at {start * 1e6:.4f} us")
        if len(inside) > 1 or inside[0][1] != rising:
            listed = ", ".join(f"{'rising' if up else 'falling'} at {moment * 1e6:.4f} us" for moment, up in inside)
            raise MeasurementError(f"after the {sense} input edge at {start * 1e6:.4f} us the output crosses "
                                   f"as follows, not once in the same sense: {listed}")

        early = start + SETTLE_EARLY * (end - start)
        late = start + SETTLE_LATE * (end - start)
        if inside[0][0] >= early:
            raise MeasurementError(f"the output edge after the {sense} input edge at {start * 1e6:.4f} us comes "
                                   f"later than {SETTLE_EARLY:.0%} of its half-period")
        level_early, level_late = np.interp([early, late], time, dout)
        if (level_late > 0) != rising:
            raise MeasurementError(f"the output is not {'high' if rising else 'low'} late in the half-period "
                                   f"after {start * 1e6:.4f} us")
        if abs(level_late - level_early) > SETTLE_DRIFT * abs(level_late):
            raise MeasurementError(f"the output still moves by {abs(level_late - level_early) * 1e3:.3f} mV late in the "
                                   f"half-period after {start * 1e6:.4f} us, so it has not settled")
        found.append(Edge(rising, start, inside[0][0], float(level_late)))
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


def least_swing(found):
    return min(abs(edge.settled) for edge in found)


def mean_supply(table, found):
    """The DUT supply current averaged over whole periods, rising edge to rising edge."""
    rises = [edge.input for edge in found if edge.rising]
    if len(rises) < 2:
        raise MeasurementError("fewer than two rising input edges, so no whole period")
    time, current = table[:, 0], table[:, 5]
    inside = (time > rises[0]) & (time < rises[-1])
    points = np.concatenate([[rises[0]], time[inside], [rises[-1]]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (rises[-1] - rises[0]))


def agree(name, ours, deck, tolerance):
    if not abs(ours - deck) <= tolerance * abs(deck):
        raise MeasurementError(f"{name}: the deck printed {deck:.6g} and the waveform gives {ours:.6g}, "
                               f"more than {tolerance:.1%} apart")


# ------------------------------------------------------------------- rate ---

def swing_after(time, swing, delay):
    """Output differential a time after an opposite full swing starts, settling with a single pole."""
    return swing * (1 - 2 * 2 ** (-time / delay))


def least_half_period(swing, delay, bound):
    """The time at which swing_after first reaches the bound."""
    if not swing > bound > 0 or not delay > 0:
        raise MeasurementError(f"the settled swing {swing * 1e3:.2f} mV does not exceed 4*nn*UT = "
                               f"{bound * 1e3:.2f} mV, so no toggle rate reaches it")
    return delay * math.log2(2 / (1 - bound / swing))


def toggle_rate(swing, delay, bound):
    return 1 / (2 * least_half_period(swing, delay, bound))


# ---------------------------------------------------------- load capacity ---

def subcircuit(path, name):
    """The element lines of one .subckt, with its port names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise MeasurementError(f"{path}: {len(starts)} definitions of {name}, not one")
    ports = lines[starts[0]].split()[2:]
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            return ports, body
        if line.strip().startswith("+"):
            raise MeasurementError(f"{path}: a continued line in {name}, which this reader does not join")
        if line.strip() and not line.lstrip().startswith("*"):
            body.append(line.split())
    raise MeasurementError(f"{path}: {name} has no .ends")


def wiring(body, net, partner):
    """Capacitance of the subcircuit's capacitors on a net; one to its complement counts twice."""
    total, count = 0.0, 0
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise MeasurementError(f"capacitor line '{' '.join(words)}' is not NAME NODE NODE VALUE")
        ends = [word.lower() for word in words[1:3]]
        if net.lower() in ends:
            other = ends[1] if ends[0] == net.lower() else ends[0]
            total += spice_number(words[3]) * (2 if other == partner.lower() else 1)
            count += 1
    if not count:
        raise MeasurementError(f"no capacitor touches {net} in {CELL}, so the netlist is not an extracted one")
    return total


def oxide_capacitance(deck_path, family):
    """Cox in F/m2 of a kit device family, from the model files that the run's deck names."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise MeasurementError(f"{deck_path}: no such file")
    named = re.findall(r"(?im)^\.lib\s+(\S*cornerMOSlv\.lib)\s+(\S+)\s*$", deck_path.read_text(errors="replace"))
    if len(named) != 1:
        raise MeasurementError(f"{deck_path}: {len(named)} .lib lines name cornerMOSlv.lib, not one")
    corner_file, section = Path(named[0][0]), named[0][1]
    if not corner_file.is_file():
        raise MeasurementError(f"{corner_file}: no such file")

    text = corner_file.read_text(errors="replace")
    block = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text)
    if not block:
        raise MeasurementError(f"{corner_file}: no section {section}")
    scales = re.findall(rf"(?im)^\s*\.param\s+{family}_toxo\s*=\s*({NUMBER.pattern})\s*$", block[1])
    if len(scales) != 1:
        raise MeasurementError(f"{corner_file}: section {section} sets {family}_toxo {len(scales)} times, not once")

    parameters = corner_file.parent / PARAMETER_FILE
    if not parameters.is_file():
        raise MeasurementError(f"{parameters}: no such file")
    card = re.search(rf"(?ims)^\.model\s+{family}_psp\s+\S+(.*?)(?=^\.model|\Z)", parameters.read_text(errors="replace"))
    if not card:
        raise MeasurementError(f"{parameters}: no model {family}_psp")
    thickness = re.findall(rf"(?i)\btoxo\s*=\s*'({NUMBER.pattern})\*{family}_toxo'", card[1])
    permittivity = re.findall(rf"(?i)\bepsroxo\s*=\s*({NUMBER.pattern})\b", card[1])
    if len(thickness) != 1 or len(permittivity) != 1:
        raise MeasurementError(f"{parameters}: model {family}_psp gives toxo {len(thickness)} and epsroxo "
                               f"{len(permittivity)} times, not once each")
    return float(permittivity[0]) * VACUUM / (float(thickness[0]) * float(scales[0]))


def gate_area(body, net):
    """Summed W*L in m2 of the devices whose gate is the net, with the model of each."""
    found = []
    for words in body:
        if not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            continue
        if words[2].lower() != net.lower():
            continue
        model = words[5]
        if model.lower() not in GATE_MODELS:
            raise MeasurementError(f"the gate on {net} belongs to a {model}, whose oxide this reader does not know")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if not {"w", "l"} <= values.keys():
            raise MeasurementError(f"device {words[0]} on {net} gives no w and l")
        multiple = spice_number(values.get("m", "1"))
        found.append((GATE_MODELS[model.lower()], spice_number(values["w"]) * spice_number(values["l"]) * multiple))
    if not found:
        raise MeasurementError(f"no device gate on {net} in {CELL}")
    return found


def load_capacitance(netlist, deck_path):
    """CL of each DUT output: its wiring, the load buffer's input wiring and the load's gate by W*L*Cox."""
    ports, body = subcircuit(netlist, CELL)
    for port in ("A", "A_N", "Y", "Y_N"):
        if port.lower() not in [name.lower() for name in ports]:
            raise MeasurementError(f"{netlist}: {CELL} has no port {port}")
    oxide = {}
    sides = []
    for output, complement, load_input, load_complement in (("Y", "Y_N", "A", "A_N"), ("Y_N", "Y", "A_N", "A")):
        total = wiring(body, output, complement) + wiring(body, load_input, load_complement)
        for family, area in gate_area(body, load_input):
            if family not in oxide:
                oxide[family] = oxide_capacitance(deck_path, family)
            total += area * oxide[family]
        sides.append(total)
    return sides


# ------------------------------------------------------------------- main ---

def measure(folder, temp, vdd, iss, netlist):
    folder = Path(folder)
    table = read_wave(folder / WAVE_FILE)
    found = edges(table)
    rise, fall = measured_edges(found)
    deck = deck_figures(folder / LOG_FILE)
    agree("delay_rise_ns", rise.delay * 1e9, deck["delay_rise_ns"], DELAY_AGREEMENT)
    agree("delay_fall_ns", fall.delay * 1e9, deck["delay_fall_ns"], DELAY_AGREEMENT)
    agree("supply_nA", mean_supply(table, found) * 1e9, deck["supply_na"], SUPPLY_AGREEMENT)

    fit = fit_slope(*read_sweep(folder / SWEEP_FILE, vdd), temp)
    bound = 4 * fit.nn * thermal_voltage(temp)
    swing = least_swing(found)
    worst = max(rise.delay, fall.delay)
    rate = toggle_rate(swing, worst, bound)

    sides = load_capacitance(netlist, folder / DECK_FILE)
    load = sum(sides) / 2
    mean_delay = (rise.delay + fall.delay) / 2
    mean_swing = (abs(rise.settled) + abs(fall.settled)) / 2
    model = mean_delay / (math.log(2) * mean_swing * load / iss)
    return dict(edges=found, rise=rise, fall=fall, fit=fit, bound=bound, swing=swing, worst=worst,
                rate=rate, sides=sides, load=load, model=model)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        iss = os.environ.get("SIGNOFF_ISS")
        if not folder or not netlist or not iss:
            raise MeasurementError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_ISS must all be set")
        temp = corner_number("SIGNOFF_TEMP")
        vdd = corner_number("SIGNOFF_VDD")
        result = measure(folder, temp, vdd, spice_number(iss), netlist)
    except MeasurementError as error:
        print(f"timing.py: {error}", file=sys.stderr)
        return 1

    for edge in result["edges"]:
        print(f"{edge.name} edge: input {edge.input * 1e6:.4f} us, output {edge.output * 1e6:.4f} us, "
              f"delay {edge.delay * 1e9:.3f} ns, settled {edge.settled * 1e3:.2f} mV")
    print(f"CL of Y {result['sides'][0] * 1e15:.3f} fF, of Y_N {result['sides'][1] * 1e15:.3f} fF; "
          f"4*nn*UT {result['bound'] * 1e3:.2f} mV")
    print(f"swing_settled_mV = {result['swing'] * 1e3:.2f}")
    print(f"delay_worst_ns = {result['worst'] * 1e9:.4g}")
    print(f"cl_fF = {result['load'] * 1e15:.4f}")
    print(f"nn = {result['fit'].nn:.4f}")
    print(f"model_ratio = {result['model']:.4f}")
    print(f"rate_MHz = {result['rate'] * 1e-6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
