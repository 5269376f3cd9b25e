#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slice.py                         bit slice delays, swing, supply and rate
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.bias import LOG_FILE                                             # noqa: E402
from characterise.delay import SUPPLY_SLACK, Output, current_setting, least_rate, rates  # noqa: E402
from characterise.fa import analysis_rows, read_counted, read_counted_sweep       # noqa: E402
from characterise.nfit import (SWEEP_FILE, MeasurementError, check_time, corner_number,  # noqa: E402
                               fit_slope, run_folder, thermal_voltage)
from characterise.s2c import LEVEL_LIMIT, one_crossing                           # noqa: E402
from characterise.supply import check_supply, positive                            # noqa: E402
from characterise.timing import SETTLE_LATE, edges, mean_supply                   # noqa: E402

# -------------------------------------------------------------- constants ---

WAVE_FILE   = "slice_wave.txt"
WAVE_NAMES  = ("time", "v(a)", "v(a_n)", "v(co)", "v(co_n)", "v(xdut.s)", "v(xdut.s_n)",
               "v(xdut.y)", "v(xdut.y_n)", "v(z)", "islice")
COLUMN      = {name: index for index, name in enumerate(WAVE_NAMES)}
ANALYSES    = (WAVE_FILE, SWEEP_FILE)
DECK_FILE   = "run.sp"
CELL        = "fa_slice"

# The slice under test has its own supply: net, source, instance, cell and
# wave column.
OWN_SUPPLY  = ("vdds", "vvdds", "xdut", CELL, "islice")

# Each differential output as (true, complement) columns in the sense that
# follows A. With B high and CI low, CO follows A, while S and the buffered
# sum Y follow A inverted.
OUTPUTS     = {"carry": ("v(co)", "v(co_n)"),
               "sum":   ("v(xdut.s_n)", "v(xdut.s)"),
               "y":     ("v(xdut.y_n)", "v(xdut.y)")}


@dataclass
class ZEdge:
    rising: bool                   # A rising, so Z falls
    input:  float                  # s, A differential zero crossing
    output: float                  # s, Z at VDD/2
    level:  float                  # V, Z at 90% of the half-period

    @property
    def delay(self):
        return self.output - self.input


# ------------------------------------------------------------------ input ---

def read_wave(path, rows):
    table = read_counted(path, WAVE_NAMES, rows)
    check_time(path, table, 3)
    return table


def columns(table, true, complement):
    """Time, A, A_N and one output pair, in the column order that timing.edges reads."""
    return np.column_stack([table[:, 0], table[:, COLUMN["v(a)"]], table[:, COLUMN["v(a_n)"]],
                            table[:, COLUMN[true]], table[:, COLUMN[complement]]])


# ------------------------------------------------------------------ edges ---

def follow(table, name, supply):
    """The edges of one output after A, leaving out the first, which starts from the operating point."""
    high = float(table[:, [COLUMN["v(a)"], COLUMN["v(a_n)"]]].max())
    if abs(high - supply) > SUPPLY_SLACK:
        raise MeasurementError(f"A reaches {high:.4f} V, not the supply of {supply:g} V")
    try:
        found = edges(columns(table, *OUTPUTS[name]))
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None

    chosen = {}
    for edge in found[1:]:
        chosen.setdefault(edge.rising, edge)
    for rising in (True, False):
        if rising not in chosen:
            raise MeasurementError(f"no {'rising' if rising else 'falling'} A edge after the first one")
    return Output("slice", name, chosen[True], chosen[False], found)


def z_edges(table, found, vdd):
    """Z at VDD/2 after every A edge, in the inverted sense, with its level late in the half-period."""
    time, z = table[:, 0], table[:, COLUMN["v(z)"]]
    if (z[0] > vdd / 2) != found[0].rising:
        raise MeasurementError("at the start Z is not the inverse of A")

    result = []
    for number, edge in enumerate(found):
        end_of_half = found[number + 1].input if number + 1 < len(found) else float(time[-1])
        end = edge.input + SETTLE_LATE * (end_of_half - edge.input)
        where = f"after the {edge.name} A edge at {edge.input * 1e6:.4f} us"
        output = one_crossing(time, z, vdd / 2, edge.input, end, not edge.rising, "Z", where)
        level = float(np.interp(end, time, z))
        distance = level if edge.rising else vdd - level
        if not distance <= LEVEL_LIMIT * vdd:
            rail = "VSS" if edge.rising else "VDD"
            raise MeasurementError(f"{where}: Z settles {distance / vdd:.2%} of VDD from {rail}, "
                                   f"more than {LEVEL_LIMIT:.0%}")
        result.append(ZEdge(edge.rising, edge.input, output, level))
    return result


def slower(rise, fall):
    """The Z edge with the larger delay."""
    return max((rise, fall), key=lambda edge: edge.delay)


# ---------------------------------------------------------------- figures ---

def measure(folder, vdd, temp):
    folder = Path(folder)
    rows = analysis_rows(folder / LOG_FILE, ANALYSES)
    table = read_wave(folder / WAVE_FILE, rows[WAVE_FILE])
    check_supply(folder / DECK_FILE, *OWN_SUPPLY)

    outputs = {name: follow(table, name, vdd) for name in OUTPUTS}
    carry = outputs["carry"]
    found = z_edges(table, carry.found, vdd)
    after_rise, after_fall = (next(edge for edge in found[1:] if edge.rising == rising) for rising in (True, False))
    current = np.column_stack([columns(table, *OUTPUTS["carry"]), table[:, COLUMN["islice"]]])
    supply = positive(OWN_SUPPLY[2], mean_supply(current, carry.found))

    fit = fit_slope(*read_counted_sweep(folder / SWEEP_FILE, vdd, rows[SWEEP_FILE]), temp)
    bound = 4 * fit.nn * thermal_voltage(temp)
    return dict(outputs=outputs, z=(after_rise, after_fall), supply=supply, fit=fit, bound=bound,
                rates=rates((carry, outputs["sum"]), bound))


def stages(outputs, edge):
    """(A to S, S to Y, Y to Z) in s along the path of one Z edge."""
    pick = "rise" if edge.rising else "fall"
    to_sum = getattr(outputs["sum"], pick).delay
    to_buffer = getattr(outputs["y"], pick).delay
    return to_sum, to_buffer - to_sum, edge.delay - to_buffer


# ------------------------------------------------------------------- main ---

def main():
    try:
        folder = run_folder()
        temp = corner_number("SIGNOFF_TEMP")
        vdd = corner_number("SIGNOFF_VDD")
        iss = current_setting(folder / DECK_FILE)
        result = measure(folder, vdd, temp)
    except MeasurementError as error:
        print(f"slice.py: {error}", file=sys.stderr)
        return 1

    outputs, (after_rise, after_fall) = result["outputs"], result["z"]
    carry, total = outputs["carry"], outputs["sum"]
    figures = {"co_swing_mV": carry.least * 1e3, "co_swing_ratio": carry.least / result["bound"],
               "co_delay_ns": carry.delay * 1e9, "sum_delay_ns": total.delay * 1e9,
               "z_delay_ns": slower(after_rise, after_fall).delay * 1e9, "supply_nA": result["supply"] * 1e9,
               "nn": result["fit"].nn, "carry_rate_MHz": result["rates"]["carry"] * 1e-6,
               "sum_rate_MHz": result["rates"]["sum"] * 1e-6}
    slowest, rate = least_rate(result["rates"])
    figures["rate_MHz"] = rate * 1e-6
    rises = [edge.input for edge in carry.found if edge.rising]

    print(f"carry at {iss * 1e9:.4g} nA: CO rises {carry.rise.delay * 1e9:.4f} ns after A rises, falls "
          f"{carry.fall.delay * 1e9:.4f} ns after A falls, settled swing {carry.rise.settled * 1e3:.2f} and "
          f"{-carry.fall.settled * 1e3:.2f} mV")
    print(f"sum: S falls {total.rise.delay * 1e9:.4f} ns after A rises, rises {total.fall.delay * 1e9:.4f} ns "
          f"after A falls, settled swing {total.rise.settled * 1e3:.2f} and {-total.fall.settled * 1e3:.2f} mV")
    for edge, sense in ((after_rise, "falls"), (after_fall, "rises")):
        parts = stages(outputs, edge)
        print(f"Z {sense} {edge.delay * 1e9:.4f} ns after A {'rises' if edge.rising else 'falls'}: A to S "
              f"{parts[0] * 1e9:.4f} ns, S to Y {parts[1] * 1e9:.4f} ns, Y to Z {parts[2] * 1e9:.4f} ns; "
              f"Z settles at {edge.level:.4f} V")
    print(f"supply averaged over whole periods of A, from {rises[0] * 1e6:.4f} to {rises[-1] * 1e6:.4f} us")
    print(f"4*nn*UT {result['bound'] * 1e3:.2f} mV; slower output: {slowest}; slower Z edge: "
          f"{'falling' if slower(after_rise, after_fall).rising else 'rising'}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
