#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py                      clock and bias coupling of an extracted cell
# ----------------------------------------------------------------------------
# usage: coupling.py [NETLIST]     default: the netlist named in SIGNOFF_NETLIST

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError        # noqa: E402
from characterise.swing_load import spice_number       # noqa: E402

# -------------------------------------------------------------- constants ---

# A net is a clock net when its name, or the last part of a flattened
# instance path (x1/EQN becomes x1_EQN), is one of these.
CLOCK_NETS  = ("CK", "CKB", "EQN")
CLOCK_PORTS = ("CK", "CKB")
BIAS_LINES  = ("VBP", "VBPL", "VBN", "VBN0")
SUPPLIES    = ("VDD", "VSS")

PIECE       = re.compile(r"(.+?)__\d+")


@dataclass
class Coupling:
    first:   str                   # the net whose own capacitance is the divisor
    second:  str
    shared:  float                 # F, between the two nets
    own:     float                 # F, every capacitor on the first net

    @property
    def ratio(self):
        return self.shared / self.own


@dataclass
class Cell:
    name:       str
    ports:      list
    capacitors: list               # (net, net, F), each net without its piece number

    def own(self, net):
        """Every capacitor on the net's pieces, leaving out those between two of its own pieces."""
        return sum(value for first, second, value in self.capacitors if (first == net) != (second == net))

    def shared(self, net, other):
        return sum(value for first, second, value in self.capacitors if {first, second} == {net, other})

    def nets(self):
        return sorted({net for first, second, _ in self.capacitors for net in (first, second)})


# ------------------------------------------------------------------ input ---

def net_name(node):
    """The net of a node in upper case, with a piece number of an "rc" extraction taken off."""
    match = PIECE.fullmatch(node)
    return (match[1] if match else node).upper()


def logical_lines(text):
    """(line number, words) of each line, with continuation lines joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise MeasurementError(f"line {number}: a continuation line with no line before it")
            lines[-1][1].extend(words[1:])
        elif words[0].startswith("+"):
            if not lines:
                raise MeasurementError(f"line {number}: a continuation line with no line before it")
            lines[-1][1].extend([words[0][1:], *words[1:]])
        else:
            lines.append((number, words))
    return lines


def capacitor(number, words):
    """(net, net, F) of a line 'Cname node node value'; any other form fails."""
    if len(words) != 4:
        raise MeasurementError(f"line {number}: '{' '.join(words)}' is not a capacitor of two nodes and a value")
    try:
        value = spice_number(words[3])
    except MeasurementError:
        raise MeasurementError(f"line {number}: '{words[3]}' is not a capacitance") from None
    if value < 0:
        raise MeasurementError(f"line {number}: the capacitance {words[3]} is negative")
    return net_name(words[1]), net_name(words[2]), value


def parse_cell(text):
    """The one subcircuit of an extracted netlist with its ports and capacitors."""
    subcircuits, outside = [], []
    inside = None
    for number, words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MeasurementError(f"line {number}: a subcircuit inside {inside.name}")
            if len(words) < 2:
                raise MeasurementError(f"line {number}: a subcircuit with no name")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            inside = Cell(words[1], ports, [])
            subcircuits.append(inside)
        elif keyword == ".ends":
            if not inside:
                raise MeasurementError(f"line {number}: .ends with no subcircuit open")
            inside = None
        elif keyword.startswith("c"):
            if inside:
                inside.capacitors.append(capacitor(number, words))
            else:
                outside.append(number)
    if inside:
        raise MeasurementError(f"subcircuit {inside.name} has no .ends")
    if len(subcircuits) != 1:
        raise MeasurementError(f"{len(subcircuits)} subcircuits, not the one extracted cell")
    if outside:
        raise MeasurementError(f"line {outside[0]}: a capacitor outside the subcircuit")
    cell = subcircuits[0]
    if not cell.capacitors:
        raise MeasurementError(f"subcircuit {cell.name} has no capacitor")
    return cell


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return parse_cell(path.read_text())
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


# ---------------------------------------------------------------- classes ---

def is_clock(net):
    return any(net == name or net.endswith("_" + name) for name in CLOCK_NETS)


def net_classes(cell):
    """(clock nets, data nets, bias lines) of a cell, the data nets and bias lines from its ports."""
    missing = [port for port in CLOCK_PORTS + BIAS_LINES if port not in cell.ports]
    if missing:
        raise MeasurementError(f"subcircuit {cell.name} has no port {', '.join(missing)}")
    clocks = sorted(set(CLOCK_PORTS) | {net for net in cell.nets() if is_clock(net)})
    data = [port for port in cell.ports if port not in BIAS_LINES + SUPPLIES and not is_clock(port)]
    if not data:
        raise MeasurementError(f"subcircuit {cell.name} has no data or carry port")
    for net in data + list(BIAS_LINES):
        if not cell.own(net) > 0:
            raise MeasurementError(f"{net} of {cell.name} has no extracted capacitance")
    return clocks, data, list(BIAS_LINES)


# ---------------------------------------------------------------- figures ---

def largest(couplings):
    """The coupling of the greatest ratio; the first listed of equal ones."""
    return max(couplings, key=lambda one: one.ratio)


def clock_couplings(cell, clocks, data):
    """For each data net, its coupling to the clock net that shares most of its capacitance."""
    return [largest([Coupling(net, clock, cell.shared(net, clock), cell.own(net)) for clock in clocks])
            for net in data]


def bias_couplings(cell, data, lines):
    """For each bias line, its coupling to the data net that shares most of its capacitance."""
    return [largest([Coupling(line, net, cell.shared(line, net), cell.own(line)) for net in data])
            for line in lines]


# ------------------------------------------------------------------- main ---

def main(argv):
    if len(argv) > 2:
        print("usage: coupling.py [NETLIST]", file=sys.stderr)
        return 2
    try:
        path = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise MeasurementError("no netlist given and SIGNOFF_NETLIST is not set")
        cell = read_cell(path)
        clocks, data, lines = net_classes(cell)
        clocked = clock_couplings(cell, clocks, data)
        biased = bias_couplings(cell, data, lines)
    except MeasurementError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"{cell.name}: {len(cell.capacitors)} capacitors from {path}"
          + (f", read at corner {corner}" if corner else ""))
    print(f"clock nets: {' '.join(clocks)}")
    for one in clocked:
        print(f"{one.first}: {one.own * 1e15:.3f} fF, {one.shared * 1e15:.4f} fF of it to {one.second} "
              f"({one.ratio:.4f})")
    for one in biased:
        print(f"{one.first}: {one.own * 1e15:.3f} fF, {one.shared * 1e15:.4f} fF of it to {one.second} "
              f"({one.ratio:.4f})")

    worst = largest(clocked)
    print(f"largest clock coupling: {worst.first} to {worst.second}, {worst.shared * 1e15:.4f} fF "
          f"of {worst.first}'s {worst.own * 1e15:.3f} fF")
    print(f"clock_ratio = {worst.ratio:.6g}")
    print(f"clock_ff = {worst.shared * 1e15:.6g}")
    print(f"clock_net_ff = {worst.own * 1e15:.6g}")
    for one in biased:
        print(f"{one.first.lower()}_data_ff = {one.shared * 1e15:.6g}")
        print(f"{one.first.lower()}_data_ratio = {one.ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
