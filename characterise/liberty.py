#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# liberty.py                       Liberty and Verilog timing of stscl_s2c
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError, check_time, read_table     # noqa: E402
from characterise.swing_load import run_ngspice, spice_number               # noqa: E402
from characterise.timing import crossings, deck_figures, subcircuit         # noqa: E402

# -------------------------------------------------------------- constants ---

ROOT          = Path(__file__).resolve().parents[1]
GENERATOR     = "characterise/liberty.py"
CONFIG        = ROOT / "signoff" / "stscl.toml"
LIMITS        = ROOT / "signoff" / "stscl.limits.toml"
CELL          = "stscl_s2c"
BIAS_CELL     = "stscl_bias"
DRIVER        = "stscl_buf"
PORTS         = ("A", "A_N", "Z", "VBP", "VBPL", "VBN", "VBN0", "CK", "CKB", "VDD", "VSS")
BIAS_PINS     = ("VBP", "VBPL", "VBN", "VBN0")
CLOCK_PINS    = ("CK", "CKB")
SWING         = 0.3                # V, A and A_N from vdd - 0.3 to vdd
DRIVE_ISS     = (10e-9, 100e-9)    # A, tail currents whose edges the grid covers

# grid
SLEWS_NS      = (10.0, 25.0, 70.0, 200.0, 500.0)
LOAD_PINS     = (1, 2, 3, 4)
REGISTER      = "sg13g2_dfrbp_1"
REGISTER_PIN  = "D"
KIT_LIBERTY   = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
GRID_MATCH    = 1e-6               # relative, for a lookup on a grid point

# The Verilog delays are the tt table's at a grid slew between the
# buffer's falling and rising edges at 10 nA, into one register pin.
VERILOG_SLEW  = 200.0              # ns
VERILOG_LOAD  = 1                  # register pins

# kit models, as signoff's own decks name them
MODEL_FOLDER  = "ihp-sg13g2/libs.tech/ngspice/models"
MODEL_LINES   = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
                 ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
                 ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}"))
MODEL_INCLUDE = "sg13g2_bondpad.lib"

# simulation
OPTIONS       = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.3g}"
ABSTOL_PER_V  = 5e-13              # A per volt of supply

PRINT_STEP    = 1e-9               # s
MAX_STEP      = 20e-9              # s
RAMP_SHARE    = 0.6                # of a straight ramp between 20 % and 80 %

# ngspice starts a second thread even with OMP_NUM_THREADS=1, unless its own
# num_threads is set before the first analysis.
ONE_THREAD    = ("set num_threads=1",)

# Edges are placed where signoff's arcs decks place them, because the delay
# depends on the time since the previous edge while the bias lines settle.
FIRST_START   = 80e-9              # s, before half the ramp
SET_CENTRE    = 4e-6               # s
SET_SLEW      = 20e-9              # s
MEASURED      = 8e-6               # s, before half the ramp
AFTER_EDGE    = 4e-6               # s, after the end of the ramp

# measurement
INPUT_MID     = 0.5
OUTPUT_LOW    = 0.2
OUTPUT_MID    = 0.5
OUTPUT_HIGH   = 0.8
RAIL_SHARE    = 0.1                # of vdd, Z before its edge
END_SHARE     = 0.02               # of vdd, Z at the end of its run
SETTLED_POWER = 0.1                # of the static power, at the end of a run
DRIVE_HALF    = 4e-6               # s at 10 nA, scaled by 10 nA / ISS
DRIVE_DRIFT   = 0.01               # of the swing, between 80 % and 100 % of a half-period
DRIVE_STEPS   = 500                # least steps in a half-period

VARIANTS      = ("op", "set")
WAVE_NAMES    = ("time", "v(a)", "v(a_n)", "v(z)", "i(va)", "i(va_n)", "i(vvdd)", "i(vvss)", "i(vck)", "i(vckb)")
DRIVE_NAMES   = ("time", "v(d)", "v(d_n)", "v(z)")
SUPPLIES      = ("vvdd", "vvss", "vck", "vckb")
STATIC_NAMES  = ("all_high", "all_low", "z_high", "z_low")
IREF_LINE     = re.compile(r"(?i)i\w*\s+vdd\s+iref\s")
NUMBER        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"


@dataclass
class Fixture:
    lines:  list
    iss:    float
    levels: tuple                   # V below vdd of A low and A high
    clocks: dict                    # port: voltage text


@dataclass
class Edge:
    rising: bool
    input:  float                   # s, A at 50 %
    delay:  float                   # s
    slew:   float                   # s


@dataclass
class Point:
    slew:     float                 # s
    load:     float                 # F
    edges:    dict = field(default_factory=dict)      # (variant, rising): Edge
    energy:   dict = field(default_factory=dict)      # rising: J
    charge:   dict = field(default_factory=dict)      # (pin, rising): C


# ---------------------------------------------------------- configuration ---

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_corner(name, limits=LIMITS):
    """The locked corner of that name."""
    found = [entry for entry in read_toml(limits).get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise MeasurementError(f"{limits}: {len(found)} corners named {name}, not one")
    entry = found[0]
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    if missing:
        raise MeasurementError(f"{limits}: corner {name} gives no {', '.join(missing)}")
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))


def level_below(text):
    """The drop below vdd of a level written 'vdd' or 'vdd - X'."""
    match = re.fullmatch(r"\s*vdd\s*(?:-\s*(" + NUMBER.pattern + r"))?\s*", str(text))
    if not match:
        raise MeasurementError(f"level '{text}' is not 'vdd' or 'vdd - number'")
    return float(match[1] or 0)


def read_fixture(config=CONFIG):
    """The bias fixture, input levels and clock voltages of the converter's [[cell]] entry."""
    found = [entry for entry in read_toml(config).get("cell", []) if entry.get("name") == CELL]
    if len(found) != 1:
        raise MeasurementError(f"{config}: {len(found)} [[cell]] entries of {CELL}, not one")
    entry = found[0]
    for key in ("fixture", "levels", "bias"):
        if key not in entry:
            raise MeasurementError(f"{config}: the {CELL} entry has no {key}")

    lines = [line.strip() for line in entry["fixture"].strip().splitlines() if line.strip()]
    currents = [line.split() for line in lines if re.match(IREF_LINE, line)]
    if len(currents) != 1 or len(currents[0]) != 4:
        raise MeasurementError(f"{config}: the {CELL} fixture holds {len(currents)} 'iNAME VDD iref VALUE' lines, not one")

    levels = {}
    for pin in ("A", "A_N"):
        pair = entry["levels"].get(pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise MeasurementError(f"{config}: the {CELL} entry gives no two levels of {pin}")
        levels[pin] = tuple(level_below(text) for text in pair)
    if levels["A"] != levels["A_N"] or not math.isclose(levels["A"][0] - levels["A"][1], SWING):
        raise MeasurementError(f"{config}: the levels of A and A_N are {levels}, not the same {SWING} V swing")

    clocks = {}
    for pin in CLOCK_PINS:
        value = str(entry["bias"].get(pin, ""))
        if not NUMBER.fullmatch(value):
            raise MeasurementError(f"{config}: the {CELL} entry sets {pin} to '{value}', not a voltage")
        clocks[pin] = value
    return Fixture(lines, spice_number(currents[0][3]), levels["A"], clocks)


def model_lines(corner, kit_root=None):
    """The kit's model lines of the corner, as signoff's decks write them."""
    kit_root = Path(kit_root or os.environ.get("PDK_ROOT", "/nonexistent"))
    folder = kit_root / MODEL_FOLDER
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder (PDK_ROOT)")
    names = {"process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt}
    lines = [f".lib {folder / name} {section.format(**names)}" for name, section in MODEL_LINES]
    return lines + [f".include {folder / MODEL_INCLUDE}"]


def group_body(text, start):
    """The text of a Liberty group from just after its opening brace to its closing one."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise MeasurementError("a Liberty group is not closed")


def top_level(body):
    """A group's text with its nested groups blanked out, so that only its own attributes remain."""
    kept, depth = [], 0
    for character in body:
        if character == "}":
            depth -= 1
        kept.append(character if depth == 0 else " ")
        if character == "{":
            depth += 1
    return "".join(kept)


def pin_capacitance(corner, kit_root=None):
    """Capacitance in F of the register's D pin in the kit's Liberty of the corner."""
    kit_root = Path(kit_root or os.environ.get("PDK_ROOT", "/nonexistent"))
    if corner.name not in KIT_LIBERTY:
        raise MeasurementError(f"no kit Liberty is named for corner {corner.name}")
    path = kit_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner.name]
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")

    voltage = re.search(r"(?m)^\s*nom_voltage\s*:\s*(" + NUMBER.pattern + r")\s*;", text)
    temperature = re.search(r"(?m)^\s*nom_temperature\s*:\s*(" + NUMBER.pattern + r")\s*;", text)
    if not voltage or not temperature or float(voltage[1]) != corner.vdd or float(temperature[1]) != corner.temp:
        raise MeasurementError(f"{path}: its nominal voltage and temperature are not {corner.vdd} V and {corner.temp} C")
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(ff|pf)\s*\)", text, re.I)
    if not unit:
        raise MeasurementError(f"{path}: no capacitive_load_unit of 1 ff or 1 pf")

    cell = re.search(rf"\bcell\s*\(\s*\"?{REGISTER}\"?\s*\)\s*\{{", text)
    if not cell:
        raise MeasurementError(f"{path}: no cell {REGISTER}")
    body = group_body(text, cell.end())
    pins = list(re.finditer(rf"\bpin\s*\(\s*\"?{REGISTER_PIN}\"?\s*\)\s*\{{", top_level(body)))
    if len(pins) != 1:
        raise MeasurementError(f"{path}: {REGISTER} has {len(pins)} pins {REGISTER_PIN}, not one")
    value = re.findall(r"(?<![\w])capacitance\s*:\s*(" + NUMBER.pattern + r")\s*;",
                       top_level(group_body(body, pins[0].end())))
    if len(value) != 1:
        raise MeasurementError(f"{path}: pin {REGISTER_PIN} of {REGISTER} gives {len(value)} capacitances, not one")
    return float(value[0]) * (1e-15 if unit[1].lower() == "ff" else 1e-12)


def check_ports(netlist):
    """The extracted converter has the ports that the decks connect, in their order."""
    ports, _ = subcircuit(netlist, CELL)
    if [port.upper() for port in ports] != list(PORTS):
        raise MeasurementError(f"{netlist}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")


def cell_area(lef):
    """Area in um2 of the cell's LEF SIZE."""
    lef = Path(lef)
    if not lef.is_file():
        raise MeasurementError(f"{lef}: no such file")
    sizes = re.findall(r"(?m)^\s*SIZE\s+(" + NUMBER.pattern + r")\s+BY\s+(" + NUMBER.pattern + r")\s*;",
                       lef.read_text(errors="replace"))
    if len(sizes) != 1:
        raise MeasurementError(f"{lef}: {len(sizes)} SIZE lines, not one")
    return float(sizes[0][0]) * float(sizes[0][1])


# ------------------------------------------------------------------ grid ---

def grid(corner, kit_root=None):
    """Input slews in s and loads in F of the tables."""
    pin = pin_capacitance(corner, kit_root)
    return [slew * 1e-9 for slew in SLEWS_NS], [count * pin for count in LOAD_PINS]


def grid_index(values, wanted, name):
    """The index of a grid value; anything but a grid point is refused."""
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=GRID_MATCH):
            return index
    raise MeasurementError(f"{name} {wanted:.6g} is not a point of the grid {', '.join(f'{value:.6g}' for value in values)}")


def lookup(table, slews, loads, slew, load):
    return table[grid_index(slews, slew, "slew")][grid_index(loads, load, "load")]


def covers(slews, edges):
    """The driving edges lie strictly inside the slew grid."""
    fastest, slowest = min(edges), max(edges)
    if not slews[0] < fastest or not slowest < slews[-1]:
        raise MeasurementError(f"the driving edges run from {fastest * 1e9:.4g} to {slowest * 1e9:.4g} ns, "
                               f"not inside the slew grid {slews[0] * 1e9:g} to {slews[-1] * 1e9:g} ns")
    return fastest, slowest


# ----------------------------------------------------------------- decks ---

def deck_head(title, corner, netlists, kit_root=None):
    return [f"{title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
            *model_lines(corner, kit_root),
            ".option seed=1",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            *[f'.include "{Path(path).resolve()}"' for path in netlists]]


def supplies(corner, fixture):
    return [f"vck ck 0 {fixture.clocks['CK']}",
            f"vckb ckb 0 {fixture.clocks['CKB']}",
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0",
            *fixture.lines]


def ramp_points(start_level, edges, corner, fixture):
    """PWL points of A: edges as (start, full ramp), each to the other level."""
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    level = start_level
    points = [(0.0, level)]
    for start, ramp in edges:
        other = low if level == high else high
        points += [(start, level), (start + ramp, other)]
        level = other
    return points


def pwl(points):
    return " ".join(f"{moment:.10g} {value:.10g}" for moment, value in points)


def complement(points, corner, fixture):
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    return [(moment, low + high - value) for moment, value in points]


@dataclass
class Run:
    name:   str
    rising: bool                    # sense of the measured edge
    set:    bool                    # a set edge of the other sense comes first
    points: list
    load:   float
    stop:   float
    first:  float                   # s, start of the measured edge's ramp
    ramp:   float


def arc_runs(slew, load, corner, fixture):
    """From the operating point and after a set edge, each sense."""
    ramp = slew / RAMP_SHARE
    set_ramp = SET_SLEW / RAMP_SHARE
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    runs = []
    for rising in (True, False):
        sense = "rise" if rising else "fall"
        start_level = low if rising else high
        start = FIRST_START + ramp / 2
        runs.append(Run(f"op_{sense}", rising, False, ramp_points(start_level, [(start, ramp)], corner, fixture),
                        load, start + ramp + AFTER_EDGE, start, ramp))
        start = MEASURED + ramp / 2
        edges = [(SET_CENTRE - set_ramp / 2, set_ramp), (start, ramp)]
        runs.append(Run(f"set_{sense}", rising, True, ramp_points(high if rising else low, edges, corner, fixture),
                        load, start + ramp + AFTER_EDGE, start, ramp))
    return runs


def arc_deck(runs, corner, fixture, netlists, kit_root=None, probes=()):
    lines = deck_head("liberty arcs", corner, netlists, kit_root)
    lines += ["xdut a a_n z vbp vbpl vbn vbn0 ck ckb vdd vss stscl_s2c",
              *supplies(corner, fixture),
              f"va a 0 pwl({pwl(runs[0].points)})",
              f"va_n a_n 0 pwl({pwl(complement(runs[0].points, corner, fixture))})",
              f"cload z 0 {runs[0].load:.6g}",
              ".option " + OPTIONS.format(abstol=ABSTOL_PER_V * corner.vdd),
              ".control",
              *ONE_THREAD,
              "set wr_singlescale",
              "set wr_vecnames"]
    vectors = " ".join(WAVE_NAMES[1:] + tuple(probes))
    lines.append(f"save {vectors}")
    for number, run in enumerate(runs):
        if number:
            lines += [f"alter @va[pwl] = [ {pwl(run.points)} ]",
                      f"alter @va_n[pwl] = [ {pwl(complement(run.points, corner, fixture))} ]",
                      f"alter cload = {run.load:.6g}"]
        lines += [f"tran {PRINT_STEP:g} {run.stop:.10g} 0 {MAX_STEP:g}",
                  f"wrdata {run.name}.txt {vectors}",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def static_deck(corner, fixture, netlists, kit_root=None):
    """Both legal input states at the operating point, each in its own copy of the fixture."""
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    lines = deck_head("liberty static", corner, netlists, kit_root)
    for name, a in (("high", high), ("low", low)):
        lines += [f".subckt state_{name}",
                  "xdut a a_n z vbp vbpl vbn vbn0 ck ckb vdd vss stscl_s2c",
                  *supplies(corner, fixture),
                  f"va a 0 {a:.10g}",
                  f"va_n a_n 0 {low + high - a:.10g}",
                  ".ends",
                  f"x{name} state_{name}"]
    lines += [".control", *ONE_THREAD, "op"]
    for name, a in (("high", high), ("low", low)):
        sources = [("vck", fixture.clocks["CK"]), ("vckb", fixture.clocks["CKB"]), ("vvdd", f"{corner.vdd:g}"),
                   ("vvss", "0"), ("va", f"{a:.10g}"), ("va_n", f"{low + high - a:.10g}")]
        total = " ".join(f"- ({value}) * i(v.x{name}.{source})" for source, value in sources)
        lines += [f"let all_{name} = {total}", f"print all_{name}", f"let z_{name} = v(x{name}.z)", f"print z_{name}"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def drive_deck(iss, corner, fixture, netlists, load, kit_root=None):
    """A buffer at the tail current iss drives the converter's inputs, with one register pin on Z.

    The buffer takes its bias from a copy of the fixture of its own. The
    converter's edges step VBP and VBN for some microseconds, and on a
    shared line those steps would move the buffer's settled level, so the
    edge that drives the converter would never settle.
    """
    half = DRIVE_HALF * 10e-9 / iss
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    edge = half / 1000
    bias = [f"{line.split()[0]} VDD iref {iss:.6g}" if re.match(IREF_LINE, line) else line for line in fixture.lines]
    lines = deck_head("liberty driving edges", corner, netlists, kit_root)
    lines += [*supplies(corner, replace(fixture, lines=bias)),
              f"va a 0 pulse({low:.10g} {high:.10g} {half:.6g} {edge:.6g} {edge:.6g} {half - edge:.6g} {2 * half:.6g})",
              f"va_n a_n 0 pulse({high:.10g} {low:.10g} {half:.6g} {edge:.6g} {edge:.6g} {half - edge:.6g} {2 * half:.6g})",
              ".subckt driver a a_n d d_n ck ckb vdd vss",
              *bias,
              "xdrv a a_n d d_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf",
              ".ends",
              "xdriver a a_n d d_n ck ckb vdd vss driver",
              "xdut d d_n z vbp vbpl vbn vbn0 ck ckb vdd vss stscl_s2c",
              f"cload z 0 {load:.6g}",
              ".option " + OPTIONS.format(abstol=ABSTOL_PER_V * corner.vdd),
              ".control",
              *ONE_THREAD,
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {half / 4000:.6g} {3 * half:.6g} 0 {half / DRIVE_STEPS:.6g}",
              f"wrdata drive.txt {' '.join(DRIVE_NAMES[1:])}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), half


# ------------------------------------------------------------ measurement ---

def read_wave(path, names, stop):
    """A waveform file that reaches the run's stop time."""
    table = check_time(path, read_table(path, names), 3)
    if table[-1, 0] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: the waveform ends at {table[-1, 0] * 1e6:.6g} us, before the run's "
                               f"stop time {stop * 1e6:.6g} us, so it was cut short")
    return table


def level_crossings(time, signal, level, start, end):
    inside = (time >= start) & (time <= end)
    return [(moment, rising) for moment, rising in crossings(time[inside], signal[inside] - level)]


def measure_edge(time, a, z, rising, corner, fixture, start, end):
    """Delay and slew of the one Z edge that follows the one A edge within [start, end]."""
    low, high = corner.vdd - fixture.levels[0], corner.vdd - fixture.levels[1]
    sense = "rising" if rising else "falling"
    found = level_crossings(time, a, low + INPUT_MID * (high - low), start, end)
    if len(found) != 1 or found[0][1] != rising:
        raise MeasurementError(f"A crosses its middle {len(found)} times between {start * 1e6:.4g} and "
                               f"{end * 1e6:.4g} us, not once {sense}")
    moment = found[0][0]

    rail, other = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    before = (time >= start) & (time <= moment)
    if np.any(np.abs(z[before] - rail) > RAIL_SHARE * corner.vdd):
        raise MeasurementError(f"Z leaves {rail:g} V before the {sense} A edge at {moment * 1e6:.4f} us")
    if abs(z[np.flatnonzero(time <= end)[-1]] - other) > END_SHARE * corner.vdd:
        raise MeasurementError(f"Z is not within {END_SHARE:.0%} of {other:g} V at {end * 1e6:.4f} us, "
                               f"after the {sense} A edge at {moment * 1e6:.4f} us")

    times = []
    for share in (OUTPUT_LOW, OUTPUT_MID, OUTPUT_HIGH):
        after = level_crossings(time, z, share * corner.vdd, moment, end)
        if len(after) != 1 or after[0][1] != rising:
            raise MeasurementError(f"after the {sense} A edge at {moment * 1e6:.4f} us Z crosses {share:.0%} of "
                                   f"the supply {len(after)} times, not once {sense}")
        times.append(after[0][0])
    return Edge(rising, moment, times[1] - moment, abs(times[2] - times[0]))


def integral(time, values, start, end):
    inside = (time >= start) & (time <= end)
    return float(np.trapezoid(values[inside], time[inside]))


def supply_power(table, corner, fixture):
    """Power that the supply and clock sources deliver."""
    voltages = {"vvdd": corner.vdd, "vvss": 0.0, "vck": spice_number(fixture.clocks["CK"]),
                "vckb": spice_number(fixture.clocks["CKB"])}
    return -sum(voltages[source] * table[:, WAVE_NAMES.index(f"i({source})")] for source in SUPPLIES)


def excess_energy(table, edge, corner, fixture, static, load):
    """Supply energy of an edge from the operating point, less static power and the load's CV2 when Z rises."""
    time = table[:, 0]
    power = supply_power(table, corner, fixture)
    before, after = (static["low"], static["high"]) if edge.rising else (static["high"], static["low"])
    end = time[-1]
    if abs(power[-1] - after) > SETTLED_POWER * after:
        raise MeasurementError(f"the supply power is {power[-1] * 1e9:.4g} nW at the end of the run and "
                               f"{after * 1e9:.4g} nW at the operating point, so the edge has not settled")
    energy = integral(time, power, 0.0, end) - before * edge.input - after * (end - edge.input)
    return energy - (load * corner.vdd ** 2 if edge.rising else 0.0)


def input_charge(table, pin):
    """Charge into a pin over the whole run."""
    return -integral(table[:, 0], table[:, WAVE_NAMES.index(f"i(v{pin.lower()})")], 0.0, table[-1, 0])


def static_states(log, corner):
    """Power of each input state, with Z at its rail."""
    figures = deck_figures(log, STATIC_NAMES)
    for name, rail in (("high", corner.vdd), ("low", 0.0)):
        if abs(figures[f"z_{name}"] - rail) > RAIL_SHARE * corner.vdd:
            raise MeasurementError(f"{log}: with A {name} Z settles at {figures[f'z_{name}']:.4g} V, "
                                   f"not within {RAIL_SHARE:.0%} of {rail:g} V")
        if not figures[f"all_{name}"] > 0:
            raise MeasurementError(f"{log}: the sources deliver {figures[f'all_{name}']:.4g} W with A {name}")
    return {"high": figures["all_high"], "low": figures["all_low"]}


def transition(time, signal, rising, start, end):
    """20 % to 80 % time of one edge between the levels just before it and at the end of its window."""
    drift_start = start - (end - start) * 0.2
    first, last = np.interp([start - 1e-12, end], time, signal)
    settled_first, settled_last = np.interp([drift_start, end - (end - start) * 0.2], time, signal)
    swing = last - first
    if (swing > 0) != rising or abs(swing) < SWING / 2:
        raise MeasurementError(f"the edge at {start * 1e6:.4g} us moves {swing * 1e3:.1f} mV, not "
                               f"{'up' if rising else 'down'} by about {SWING} V")
    if abs(settled_first - first) > DRIVE_DRIFT * abs(swing) or abs(settled_last - last) > DRIVE_DRIFT * abs(swing):
        raise MeasurementError(f"the edge at {start * 1e6:.4g} us starts or ends on a level that still moves")
    times = []
    for share in (OUTPUT_LOW, OUTPUT_HIGH):
        found = level_crossings(time, signal, first + share * swing, start, end)
        if len(found) != 1:
            raise MeasurementError(f"the edge at {start * 1e6:.4g} us crosses {share:.0%} of its swing "
                                   f"{len(found)} times, not once")
        times.append(found[0][0])
    return times[1] - times[0]


def driving_edges(path, half):
    """20-80 % times of D and D_N at the rising and the falling edge of A."""
    table = read_wave(path, DRIVE_NAMES, 3 * half)
    time = table[:, 0]
    found = {}
    for number, rising in ((1, True), (2, False)):
        start, end = number * half, (number + 1) * half
        found[f"D {'rise' if rising else 'fall'}"] = transition(time, table[:, 1], rising, start, end)
        found[f"D_N {'fall' if rising else 'rise'}"] = transition(time, table[:, 2], not rising, start, end)
    return found


# ------------------------------------------------------------------ runs ---

def run_arc(slew, load, corner, fixture, netlists, static, folder, kit_root=None):
    """One grid point: both senses from the operating point and after a set edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = arc_runs(slew, load, corner, fixture)
    run_ngspice(arc_deck(runs, corner, fixture, netlists, kit_root), folder, "arcs.sp")

    point = Point(slew, load)
    for run in runs:
        table = read_wave(folder / f"{run.name}.txt", WAVE_NAMES, run.stop)
        time, a, z = table[:, 0], table[:, 1], table[:, 3]
        if run.set:
            measure_edge(time, a, z, not run.rising, corner, fixture, 0.0, run.first)
        edge = measure_edge(time, a, z, run.rising, corner, fixture, run.first, run.stop)
        point.edges[("set" if run.set else "op", run.rising)] = edge
        if not run.set:
            point.energy[run.rising] = excess_energy(table, edge, corner, fixture, static, load)
            for pin in ("A", "A_N"):
                point.charge[(pin, run.rising == (pin == "A"))] = input_charge(table, pin)
    return point


def run_static(corner, fixture, netlists, folder, kit_root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(static_deck(corner, fixture, netlists, kit_root), folder, "static.sp")
    return static_states(folder / "static.log", corner)


def run_drive(iss, corner, fixture, netlists, load, folder, kit_root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, half = drive_deck(iss, corner, fixture, netlists, load, kit_root)
    run_ngspice(text, folder, "drive.sp")
    return driving_edges(folder / "drive.txt", half)


@dataclass
class Library:
    corner:   Corner
    fixture:  Fixture
    netlists: list
    area:     float
    slews:    list
    loads:    list
    points:   dict                  # (slew index, load index): Point
    static:   dict
    drive:    dict                  # iss: {edge name: s}
    seconds:  float


def characterise(corner, netlists, lef, work, jobs=2, config=CONFIG, kit_root=None):
    started = clock.monotonic()
    fixture = read_fixture(config)
    area = cell_area(lef)
    slews, loads = grid(corner, kit_root)
    work = Path(work)
    cell_netlists = [netlists[CELL], netlists[BIAS_CELL]]

    static = run_static(corner, fixture, cell_netlists, work / "static", kit_root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        drives = {iss: pool.submit(run_drive, iss, corner, fixture, [*cell_netlists, netlists[DRIVER]], loads[0],
                                   work / f"drive_{iss * 1e9:g}n", kit_root) for iss in DRIVE_ISS}
        arcs = {(row, column): pool.submit(run_arc, slew, load, corner, fixture, cell_netlists, static,
                                           work / f"arc_{row}_{column}", kit_root)
                for row, slew in enumerate(slews) for column, load in enumerate(loads)}
        drive = {iss: future.result() for iss, future in drives.items()}
        points = {key: future.result() for key, future in arcs.items()}

    covers(slews, [value for edges in drive.values() for value in edges.values()])
    return Library(corner, fixture, [str(path) for path in cell_netlists], area, slews, loads, points, static,
                   drive, clock.monotonic() - started)


# ---------------------------------------------------------------- tables ---

def worst(point, quantity, rising):
    """The greater delay or slew of the two runs of a sense, from the operating point and after a set edge."""
    return max(getattr(point.edges[(variant, rising)], quantity) for variant in VARIANTS)


def table(library, quantity, rising):
    rows = []
    for row in range(len(library.slews)):
        values = []
        for column in range(len(library.loads)):
            point = library.points[(row, column)]
            values.append(point.energy[rising] if quantity == "energy" else worst(point, quantity, rising))
        rows.append(values)
    return rows


def history(library):
    """The largest share by which one run's delay falls short of the other's, and where."""
    found = None
    for key, point in library.points.items():
        for rising in (True, False):
            delays = [point.edges[(variant, rising)].delay for variant in VARIANTS]
            share = 1 - min(delays) / max(delays)
            if found is None or share > found[0]:
                found = (share, key, rising, VARIANTS[delays.index(min(delays))])
    return found


def capacitance(library, pin, rising):
    """Charge over swing at the lightest load and the grid slew nearest the set edge's."""
    row = min(range(len(library.slews)), key=lambda index: abs(library.slews[index] - SET_SLEW))
    return abs(library.points[(row, 0)].charge[(pin, rising)]) / SWING


# ---------------------------------------------------------------- liberty ---

def numbers(values, scale, digits=5):
    return ", ".join(f"{value * scale:.{digits}g}" for value in values)


def table_group(kind, template, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews, 1e9)}");',
             f'{pad}  index_2 ("{numbers(loads, 1e15)}");',
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number + 1 < len(rows) else " \\"
        lines.append(f'{pad}    "{numbers(row, scale)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def comment_text(library):
    corner, fixture = library.corner, library.fixture
    share, (row, column), rising, faster = history(library)
    drive = " ".join(f"At {iss * 1e9:g} nA " + ", ".join(f"{name.replace(' rise', ' rises').replace(' fall', ' falls')} "
                                                         f"in {value * 1e9:.4g} ns" for name, value in edges.items())
                     + "." for iss, edges in library.drive.items())
    return (f"stscl_s2c at the {corner.name} corner (process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C). "
            f"The converter is biased by the same fixture as in sign-off, a {BIAS_CELL} with an IREF of "
            f"{fixture.iss * 1e9:g} nA and VSWREF at vdd-{SWING:g} V, so every figure holds for a tail current ISS "
            f"of {fixture.iss * 1e9:g} nA. A and A_N are driven as complementary straight ramps between "
            f"vdd-{SWING:g} V and vdd. Each grid point is run from the operating point and again about "
            f"{(MEASURED - SET_CENTRE) * 1e6:g} us after an opposite edge, and the tables hold the greater delay "
            f"and the greater slew of the two runs. The snap of the output stage moves the bias lines, which settle "
            f"over microseconds, so the two delays differ by up to {share * 100:.1f}% "
            f"({'rise' if rising else 'fall'} at {library.slews[row] * 1e9:g} ns and "
            f"{library.loads[column] * 1e15:.4g} fF, shorter {'from the operating point' if faster == 'op' else 'after an edge'}). "
            f"The loads are 1 to 4 D pins of {REGISTER}, as the kit's Liberty of this corner gives them. "
            f"The input slews cover the 20-80% edges of a {DRIVER} output that drives this cell, which were measured "
            f"as follows. {drive} "
            f"Leakage and internal power include the draw of the {BIAS_CELL} fixture, because they are measured with "
            f"it. Internal power is the supply energy of an edge less the static power of each state and, where Z "
            f"rises, less the load's CV2. VBP, VBPL, VBN and VBN0 are bias lines, and CK and CKB pass through the "
            f"cell. None of them carries an arc.")


def liberty_text(library, source):
    corner = library.corner
    name = f"{CELL}_{corner.name}"
    slews, loads = library.slews, library.loads
    high, low = library.static["high"], library.static["low"]
    cap = {(pin, rising): capacitance(library, pin, rising) for pin in ("A", "A_N") for rising in (True, False)}

    lines = ["/* ----------------------------------------------------------------------------",
             f"   {name}.lib{' ' * max(1, 31 - len(name) - 4)}Liberty of the STSCL to CMOS converter",
             "   ----------------------------------------------------------------------------",
             f"   Generated by {GENERATOR} from {' and '.join(source)}.",
             "*/",
             "",
             f"library ({name}) {{",
             f'  comment : "{comment_text(library)}";',
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1nA\";",
             "  leakage_power_unit : \"1nW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  capacitive_load_unit (1, ff);",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  nom_process : 1;",
             f"  nom_voltage : {corner.vdd:g};",
             f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    voltage : {corner.vdd:g};",
             f"    temperature : {corner.temp:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VDD, {corner.vdd:g});",
             "  voltage_map (VSS, 0);",
             "  lu_table_template (delay_template) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews, 1e9)}");',
             f'    index_2 ("{numbers(loads, 1e15)}");',
             "  }",
             "  power_lut_template (energy_template) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews, 1e9)}");',
             f'    index_2 ("{numbers(loads, 1e15)}");',
             "  }",
             f"  cell ({CELL}) {{",
             f"    area : {library.area:.4f};",
             f"    cell_leakage_power : {(high + low) / 2 * 1e9:.5g};",
             "    leakage_power () {",
             '      when : "A & !A_N";',
             f"      value : {high * 1e9:.5g};",
             "    }",
             "    leakage_power () {",
             '      when : "!A & A_N";',
             f"      value : {low * 1e9:.5g};",
             "    }",
             "    pg_pin (VDD) {",
             "      voltage_name : VDD;",
             "      pg_type : primary_power;",
             "    }",
             "    pg_pin (VSS) {",
             "      voltage_name : VSS;",
             "      pg_type : primary_ground;",
             "    }"]
    for pin in ("A", "A_N"):
        rise, fall = cap[(pin, True)], cap[(pin, False)]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {(rise + fall) / 2 * 1e15:.5g};",
                  f"      rise_capacitance : {rise * 1e15:.5g};",
                  f"      fall_capacitance : {fall * 1e15:.5g};",
                  "    }"]
    for pin in BIAS_PINS + CLOCK_PINS:
        role = "bias line" if pin in BIAS_PINS else "clock that passes through"
        lines += [f"    pin ({pin}) {{",
                  f"      /* {role}, no signal of this cell */",
                  "      direction : input;",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  "    }"]
    lines += ["    pin (Z) {",
              "      direction : output;",
              '      function : "A";',
              "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              "      timing () {",
              '        related_pin : "A";',
              "        timing_sense : positive_unate;",
              "        timing_type : combinational;",
              *table_group("cell_rise", "delay_template", slews, loads, table(library, "delay", True), 1e9, 8),
              *table_group("rise_transition", "delay_template", slews, loads, table(library, "slew", True), 1e9, 8),
              *table_group("cell_fall", "delay_template", slews, loads, table(library, "delay", False), 1e9, 8),
              *table_group("fall_transition", "delay_template", slews, loads, table(library, "slew", False), 1e9, 8),
              "      }",
              "      internal_power () {",
              '        related_pin : "A";',
              *table_group("rise_power", "energy_template", slews, loads, table(library, "energy", True), 1e15, 8),
              *table_group("fall_power", "energy_template", slews, loads, table(library, "energy", False), 1e15, 8),
              "      }",
              "    }",
              "  }",
              "}",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------ lib reading ---

def read_index(text, name):
    match = re.search(rf"{name}\s*\(\s*\"([^\"]*)\"\s*\)", text)
    if not match:
        raise MeasurementError(f"no {name}")
    return [float(word) for word in match[1].split(",")]


def read_table_group(text, kind):
    """index_1, index_2 and values of the one table of that kind, in the Liberty's units."""
    found = list(re.finditer(rf"\b{kind}\s*\(\s*\w+\s*\)\s*\{{(.*?)\}}", text, re.S))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} {kind} tables, not one")
    body = found[0][1]
    slews, loads = read_index(body, "index_1"), read_index(body, "index_2")
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not values:
        raise MeasurementError(f"the {kind} table has no values")
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", values[1])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise MeasurementError(f"the {kind} table is not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def liberty_delays(path, slew_ns, load_pins):
    """Rise and fall delay in ns of the tables at a slew in ns and a load of whole register pins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not re.search(r'time_unit\s*:\s*"1ns"', text) or not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)", text):
        raise MeasurementError(f"{path}: the units are not 1ns and 1ff")
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        try:
            slews, loads, rows = read_table_group(text, kind)
            if load_pins not in LOAD_PINS:
                raise MeasurementError(f"a load of {load_pins} register pins is not a point of the grid")
            load = loads[LOAD_PINS.index(load_pins)] if len(loads) == len(LOAD_PINS) else None
            if load is None:
                raise MeasurementError(f"the {kind} table has {len(loads)} loads, not {len(LOAD_PINS)}")
            delays.append(lookup(rows, slews, loads, slew_ns, load))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return delays


# ---------------------------------------------------------------- verilog ---

def verilog_text(library_path, rise, fall):
    return "\n".join([
        "// ----------------------------------------------------------------------------",
        "// stscl_s2c.v                      STSCL to CMOS converter, Z = A",
        "// ----------------------------------------------------------------------------",
        f"// Generated by {GENERATOR} from {library_path}. The delays are the",
        f"// tables' at an input slew of {VERILOG_SLEW:g} ns and a load of {VERILOG_LOAD} {REGISTER} {REGISTER_PIN} pin.",
        "`timescale 1ns / 1ps",
        "module stscl_s2c (",
        "    input  A,",
        "    input  A_N,",
        "    output Z,",
        "    input  VBP,",
        "    input  VBPL,",
        "    input  VBN,",
        "    input  VBN0,",
        "    input  CK,",
        "    input  CKB,",
        "    inout  VDD,",
        "    inout  VSS",
        ");",
        "    assign Z = A;",
        "",
        "    specify",
        f"        (A => Z) = ({rise:.4f}, {fall:.4f});",
        "    endspecify",
        "endmodule",
        ""])


# ------------------------------------------------------------------- main ---

def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command_liberty(args):
    corner = read_corner(args.corner)
    folder = Path(args.netlists)
    netlists = {cell: folder / f"{cell}.spice" for cell in (CELL, BIAS_CELL, DRIVER)}
    for path in netlists.values():
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    check_ports(netlists[CELL])
    library = characterise(corner, netlists, args.lef, args.work, args.jobs)
    write(args.output, liberty_text(library, [relative(netlists[CELL]), relative(netlists[BIAS_CELL])]))
    print(f"{relative(args.output)}: {len(library.points)} grid points at {corner.name} in {library.seconds:.0f} s "
          f"with {args.jobs} ngspice runs at a time")


def command_verilog(args):
    rise, fall = liberty_delays(args.liberty, VERILOG_SLEW, VERILOG_LOAD)
    write(args.output, verilog_text(relative(args.liberty), rise, fall))
    print(f"{relative(args.output)}: (A => Z) = ({rise:.4f}, {fall:.4f}) ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty and Verilog timing of stscl_s2c")
    commands = parser.add_subparsers(dest="command", required=True)
    liberty = commands.add_parser("liberty")
    liberty.add_argument("corner")
    liberty.add_argument("-o", "--output", required=True)
    liberty.add_argument("--netlists", default="build/extracted")
    liberty.add_argument("--lef", default="build/lef/stscl_s2c.lef")
    liberty.add_argument("--work", required=True)
    liberty.add_argument("-j", "--jobs", type=int, default=2)
    verilog = commands.add_parser("verilog")
    verilog.add_argument("liberty")
    verilog.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "liberty":
            if args.jobs < 1:
                raise MeasurementError(f"--jobs is {args.jobs}, not a positive count")
            command_liberty(args)
        else:
            command_verilog(args)
    except MeasurementError as error:
        print(f"liberty.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
