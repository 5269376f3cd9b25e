#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# delay.py                         full adder delays, ratios, supply and rate
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                              # noqa: E402
from characterise.deck import deck_lines, instance_nodes                           # noqa: E402
from characterise.fa import analysis_rows, read_counted, read_counted_sweep        # noqa: E402
from characterise.nfit import (SWEEP_FILE, MeasurementError, check_time, corner_number,  # noqa: E402
                               fit_slope, thermal_voltage)
from characterise.supply import check_supply, positive                             # noqa: E402
from characterise.swing_load import spice_number                                   # noqa: E402
from characterise.timing import (edges, gate_area, mean_supply, oxide_capacitance,  # noqa: E402
                                 subcircuit, toggle_rate, wiring)

# -------------------------------------------------------------- constants ---

WAVE_FILE     = "delay_wave.txt"
DECK_FILE     = "run.sp"
CELL          = "stscl_fa"

# The deck runs three copies of the same circuit in one transient, each with
# its own supply and bias: m at the corner supply and ISS, l at VDD2 and ISS,
# d at the corner supply and ten times ISS.
SETUPS        = ("m", "l", "d")
WAVE_NAMES    = ("time", *(f"v({name}{setup})" for setup in SETUPS for name in ("ci", "cin", "co", "con")),
                 "v(sm)", "v(snm)", "ifa")
ANALYSES      = (WAVE_FILE, SWEEP_FILE)
DECADE        = 10
DECADE_ISS    = 10e-9              # A, the lower current of decade_ratio
SECOND_SUPPLY = 0.8                # V
CURRENT_SLACK = 1e-6               # relative

# The carry input comes from a buffer, whose high level sits a few mV under
# its supply; a setup on the wrong supply misses this by 0.28 V or more.
SUPPLY_SLACK  = 0.05               # V

# The adder under test of the m setup has its own supply: net, source,
# instance, cell and wave column.
OWN_SUPPLY    = ("vddfa", "vvddfa", "xdutm", CELL, "ifa")


@dataclass
class Output:
    setup:  str
    name:   str                    # carry or sum
    rise:   object                 # timing.Edge, CI rising
    fall:   object                 # timing.Edge, CI falling
    found:  list                   # every timing.Edge of the run

    @property
    def delay(self):
        return (self.rise.delay + self.fall.delay) / 2

    @property
    def swing(self):
        return (abs(self.rise.settled) + abs(self.fall.settled)) / 2

    @property
    def worst(self):
        return max(self.rise.delay, self.fall.delay)

    @property
    def least(self):
        return min(abs(self.rise.settled), abs(self.fall.settled))


# ------------------------------------------------------------------ input ---

def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    check_time(path, table, 3)
    return table


def deck_current(path):
    """ISS of the m setup: the last value that the run's deck gives the parameter iss."""
    values = [value for words in deck_lines(path) if words[0].lower() == ".param"
              for value in re.findall(r"(?i)(?<![\w.])iss\s*=\s*(\S+)", " ".join(words[1:]))]
    if not values:
        raise MeasurementError(f"{path}: no .param line gives iss")
    try:
        iss = spice_number(values[-1])
    except MeasurementError:
        raise MeasurementError(f"{path}: iss is '{values[-1]}', not a SPICE number") from None
    if not iss > 0:
        raise MeasurementError(f"{path}: iss is '{values[-1]}', not a positive current")
    return iss


def current_setting(deck_path):
    """ISS from the run's deck, which must agree with SIGNOFF_ISS where a row sets it."""
    iss = deck_current(deck_path)
    text = os.environ.get("SIGNOFF_ISS")
    if text is not None:
        try:
            given = spice_number(text)
        except MeasurementError:
            raise MeasurementError(f"SIGNOFF_ISS is '{text}', not a SPICE number") from None
        if abs(given - iss) > CURRENT_SLACK * iss:
            raise MeasurementError(f"SIGNOFF_ISS is '{text}', but the run's deck sets iss to {iss:.6g} A")
    return iss


# ------------------------------------------------------------------ edges ---

def setup_table(table, setup):
    start = 1 + 4 * SETUPS.index(setup)
    return np.column_stack([table[:, 0], table[:, start:start + 4]])


def follow(columns, setup, name, supply):
    """The edges of one output after CI, leaving out the first, which starts from the operating point."""
    high = float(columns[:, 1:3].max())
    if abs(high - supply) > SUPPLY_SLACK:
        raise MeasurementError(f"setup {setup}: CI reaches {high:.4f} V, not its supply of {supply:g} V")
    try:
        found = edges(columns)
    except MeasurementError as error:
        raise MeasurementError(f"setup {setup}, {name}: {error}") from None

    chosen = {}
    for edge in found[1:]:
        chosen.setdefault(edge.rising, edge)
    for rising in (True, False):
        if rising not in chosen:
            raise MeasurementError(f"setup {setup}: no {'rising' if rising else 'falling'} {name} input edge "
                                   f"after the first one")
    return Output(setup, name, chosen[True], chosen[False], found)


def carry(table, setup, supply):
    return follow(setup_table(table, setup), setup, "carry", supply)


def sum_output(table, supply):
    """The sum edges of the m setup, with S_N in the place of S, since S falls as CI rises."""
    columns = np.column_stack([table[:, 0], table[:, 1:3],
                               table[:, WAVE_NAMES.index("v(snm)")], table[:, WAVE_NAMES.index("v(sm)")]])
    return follow(columns, "m", "sum", supply)


def adder_supply(table, output):
    """The supply current of the m setup's adder, averaged over whole periods of CI."""
    columns = np.column_stack([setup_table(table, "m"), table[:, WAVE_NAMES.index(OWN_SUPPLY[4])]])
    return positive(OWN_SUPPLY[2], mean_supply(columns, output.found))


# ---------------------------------------------------------- load capacity ---

def instances_on(lines, net):
    """(instance, cell, port index) of every subcircuit instance that the net reaches."""
    found = []
    for words in lines:
        if words[0].lower().startswith("x"):
            nodes, cell = instance_nodes(words)
            found += [(words[0], cell, index) for index, node in enumerate(nodes) if node.lower() == net.lower()]
        elif not words[0].startswith(".") and net.lower() in (word.lower() for word in words[1:]):
            raise MeasurementError(f"the deck puts {words[0]} on {net}, which the load model does not count")
    return found


def complement(port):
    return port[:-2] if port.upper().endswith("_N") else port + "_N"


class Netlist:
    """The subcircuits of the extracted netlist, read once each."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasurementError(f"{self.path}: no such file")
        text = self.path.read_text(errors="replace")
        self.names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        self.read = {}

    def __getitem__(self, cell):
        if cell.lower() not in self.read:
            self.read[cell.lower()] = subcircuit(self.path, cell)
        return self.read[cell.lower()]

    def wiring(self, cell, net):
        """(capacitance, count) of the capacitors on a net of a cell and of the subcircuits inside it."""
        ports, body = self[cell]
        count = sum(1 for words in body if words[0].lower().startswith("c")
                    and net.lower() in (word.lower() for word in words[1:3]))
        total = wiring(body, net, complement(net)) if count else 0.0
        for words in body:
            if not words[0].lower().startswith("x"):
                continue
            nodes, inner = instance_nodes(words)
            if inner.lower() not in self.names:
                continue
            inner_ports = self[inner][0]
            for index, node in enumerate(nodes):
                if node.lower() == net.lower():
                    more, found = self.wiring(inner, inner_ports[index])
                    total, count = total + more, count + found
        return total, count

    def holds_capacitors(self, cell):
        return any(words[0].lower().startswith("c") for words in self[cell][1])


def side_load(netlist, deck_path, lines, net):
    """CL of one carry output net: the adder's own wiring, the wiring and gates of every load on it."""
    reached = instances_on(lines, net)
    drivers = [(name, index) for name, cell, index in reached
               if cell.lower() == CELL and netlist[CELL][0][index].upper() in ("CO", "CO_N")]
    if len(drivers) != 1:
        raise MeasurementError(f"{len(drivers)} adder carry outputs drive {net}, not one")

    total, oxide, parts = 0.0, {}, []
    for name, cell, index in reached:
        ports, body = netlist[cell]
        port = ports[index]
        capacitance, count = netlist.wiring(cell, port)
        if not count:
            raise MeasurementError(f"no capacitor touches {port} in {cell}, so the netlist is not an extracted one")
        total += capacitance
        if (name, index) in drivers:
            parts.append(f"{name} {port} wiring")
            continue
        for family, area in gate_area(body, port):
            if family not in oxide:
                oxide[family] = oxide_capacitance(deck_path, family)
            total += area * oxide[family]
        parts.append(f"{name} {port} wiring and gate")
    return total, parts


def carry_load(netlist_path, deck_path, setup="m"):
    """CL of each carry output net of a setup, or None where the adder holds no capacitor at all."""
    netlist = Netlist(netlist_path)
    ports = [name.upper() for name in netlist[CELL][0]]
    for port in ("CI", "CI_N", "CO", "CO_N"):
        if port not in ports:
            raise MeasurementError(f"{netlist_path}: {CELL} has no port {port}")
    if not netlist.holds_capacitors(CELL):
        return None
    lines = deck_lines(deck_path)
    return [side_load(netlist, deck_path, lines, f"{net}{setup}") for net in ("co", "con")]


# ---------------------------------------------------------------- figures ---

def model_ratio(delay, swing, load, iss):
    return delay / (math.log(2) * swing * load / iss)


def rates(outputs, bound):
    """{name: toggle rate} of each output, from its slower edge and its lesser settled swing."""
    return {output.name: toggle_rate(output.least, output.worst, bound) for output in outputs}


def least_rate(found):
    """(name, rate) of the slowest output."""
    return min(found.items(), key=lambda item: item[1])


def measure(folder, vdd, iss, netlist, temp):
    folder = Path(folder)
    rows = analysis_rows(folder / LOG_FILE, ANALYSES)
    table = read_wave(folder / WAVE_FILE, rows[WAVE_FILE])
    check_supply(folder / DECK_FILE, *OWN_SUPPLY)
    supplies = {"m": vdd, "l": SECOND_SUPPLY, "d": vdd}
    carries = {setup: carry(table, setup, supplies[setup]) for setup in SETUPS}
    sums = sum_output(table, vdd)
    supply = adder_supply(table, carries["m"])
    sides = carry_load(netlist, folder / DECK_FILE)

    fit = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
    bound = 4 * fit.nn * thermal_voltage(temp)
    return dict(carries=carries, sum=sums, supply=supply, sides=sides, fit=fit, bound=bound,
                rates=rates((carries["m"], sums), bound))


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder or not netlist:
            raise MeasurementError("SIGNOFF_DIR and SIGNOFF_NETLIST must both be set")
        temp = corner_number("SIGNOFF_TEMP")
        vdd = corner_number("SIGNOFF_VDD")
        iss = current_setting(Path(folder) / DECK_FILE)
        result = measure(folder, vdd, iss, netlist, temp)
    except MeasurementError as error:
        print(f"delay.py: {error}", file=sys.stderr)
        return 1

    carries, sums, sides = result["carries"], result["sum"], result["sides"]
    currents = {"m": iss, "l": iss, "d": DECADE * iss}
    for setup, found in carries.items():
        print(f"setup {setup} at {currents[setup] * 1e9:.4g} nA: rise {found.rise.delay * 1e9:.4f} ns, "
              f"fall {found.fall.delay * 1e9:.4f} ns, settled swing {found.swing * 1e3:.2f} mV")
    print(f"sum from CI at {iss * 1e9:.4g} nA: S falls {sums.rise.delay * 1e9:.4f} ns after CI rises, "
          f"rises {sums.fall.delay * 1e9:.4f} ns after CI falls, settled swing {sums.swing * 1e3:.2f} mV")
    main_delay = carries["m"].delay
    print(f"carry_delay_ns = {main_delay * 1e9:.5g}")
    if abs(iss - DECADE_ISS) <= CURRENT_SLACK * DECADE_ISS:
        print(f"decade_ratio = {main_delay / carries['d'].delay:.4f}")
    else:
        print(f"decade ratio not printed: the setups run at {iss * 1e9:.4g} and {DECADE * iss * 1e9:.4g} nA, "
              f"not at {DECADE_ISS * 1e9:g} and {DECADE * DECADE_ISS * 1e9:g} nA")
    print(f"supply_ratio = {carries['l'].delay / main_delay:.4f}")
    if sides is None:
        print(f"model ratio not printed: {CELL} holds no capacitor in {netlist}, so it is not an extracted netlist")
    else:
        load = sum(total for total, _ in sides) / 2
        for net, (total, parts) in zip(("CO", "CO_N"), sides):
            print(f"CL of {net} {total * 1e15:.3f} fF: {', '.join(parts)}")
        print(f"cl_fF = {load * 1e15:.4f}")
        print(f"model_ratio = {model_ratio(main_delay, carries['m'].swing, load, iss):.4f}")

    slowest, rate = least_rate(result["rates"])
    print(f"4*nn*UT {result['bound'] * 1e3:.2f} mV; slower output: {slowest}")
    print(f"sum_delay_ns = {sums.delay * 1e9:.5g}")
    print(f"supply_nA = {result['supply'] * 1e9:.5g}")
    print(f"nn = {result['fit'].nn:.4f}")
    print(f"carry_rate_MHz = {result['rates']['carry'] * 1e-6:.5g}")
    print(f"sum_rate_MHz = {result['rates']['sum'] * 1e-6:.5g}")
    print(f"rate_MHz = {rate * 1e-6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
