# ----------------------------------------------------------------------------
# test_s2c.py                      tests of the converter bench figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import s2c
from characterise.nfit import MeasurementError
from characterise.swing_load import run_ngspice, spice_number
from test_nfit import write_table

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "characterise" / "s2c.py"
DECK      = ROOT / "benches" / "s2c.sp"
CDL       = ROOT / "cells" / "stscl_s2c" / "stscl_s2c.cdl"
KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
VDD       = 1.2
ISS       = 10e-9
HALF      = 4e-6                   # s, at 10 nA
RAMP      = HALF / 2000            # s, input edge
STEP      = HALF / 400             # s, coarse grid of the synthetic wave
REGISTER  = "xreg    q q_n ck z vddr vddr vss sg13g2_dfrbp_1"

# The files of the real run that the comparisons below read, copied unchanged
# (the logs renamed to .txt) from the run folder at tt, iss=10n of
#   signoff sim signoff/stscl.toml s2c --at iss=10n,100n -j 3 --out build/datasheet/s2c
# and from the same point run again with a four times finer step limit by
#   signoff sim signoff/stscl.toml s2c --corner tt --at iss=10n --at steps=32000 -j 1 --out build/try/fine
# on the extracted netlists.
REAL_RUN  = ROOT / "tests" / "cases" / "s2c_tt_10n"
FINE_RUN  = ROOT / "tests" / "cases" / "s2c_tt_10n_fine"


# ---------------------------------------------------------------- helpers ---

def synthetic(delays=(600e-9, 850e-9), transitions=(0.3e-9, 0.2e-9), lows=(0.0, 0.0), highs=(VDD, VDD),
              statics=(20e-9, 10e-9), charges=(170e-15, 200e-15), plain=(180e-15, 360e-15), slopes=(3.5e6, 1.75e6),
              edges=4):
    """Columns of s2c_wave.txt: A toggles every HALF and every output follows with known figures.

    Pairs give (rising, falling) values. Z crosses VDD/2 exactly a delay after
    each input crossing on a straight ramp whose 20-80% time is the
    transition, between the lows and highs of the first and the second edge of
    each sense. The converter draws statics[0] with Z high and statics[1] with
    Z low, from each input crossing on, with an extra charge in a pulse
    after it. O ramps to the other rail at the slope, the plain inverter's
    output p follows it inverted, and its supply carries its own pulse.
    """
    crossings = [number * HALF + RAMP / 2 for number in range(1, edges + 1)]
    marks = []
    for crossing in crossings:
        marks += [crossing - RAMP / 2, crossing, crossing + RAMP / 2, crossing - 1e-9]
        marks += list(crossing + np.array([100e-9, 101e-9, 300e-9, 301e-9]))
        marks += list(crossing + np.linspace(50e-9, 50e-9 + VDD / min(slopes), 400))
        for delay, transition in zip(delays, transitions):
            marks += list(crossing + delay + np.linspace(-transition, transition, 41))
    time = np.unique(np.round(np.concatenate([np.arange(0, (edges + 1) * HALF + STEP / 2, STEP), marks]), 15))

    din = np.full(time.shape, -0.3)
    z = np.full(time.shape, lows[0])
    o = np.full(time.shape, VDD)
    converter = np.full(time.shape, statics[1])
    inverter = np.full(time.shape, 2e-12)
    register = np.full(time.shape, 0.5e-9)
    for number, crossing in enumerate(crossings):
        rising = number % 2 == 0
        sense = 0 if rising else 1
        sign = 1 if rising else -1
        later = time >= crossing - RAMP / 2
        din[later] = sign * 0.3 * np.clip((time[later] - crossing) / (RAMP / 2), -1, 1)

        low, high = lows[min(number // 2, 1)], highs[min(number // 2, 1)]
        start, end = (low, high) if rising else (high, low)
        span = transitions[sense] / 0.6
        centre = crossing + delays[sense]
        z = np.where(later, np.interp(time, [centre - span / 2, centre + span / 2], [start, end]), z)

        begin = crossing + 50e-9
        swing = [VDD, 0] if rising else [0, VDD]
        o = np.where(later, np.interp(time, [begin, begin + VDD / slopes[sense]], swing), o)

        step = np.interp(time, [crossing - 1e-9, crossing], [0, 1])
        converter = np.where(time >= crossing - 1e-9,
                             statics[1 - sense] + (statics[sense] - statics[1 - sense]) * step, converter)
        converter = converter + pulse(time, crossing + 100e-9, 200e-9, charges[sense])
        inverter = inverter + pulse(time, crossing + 100e-9, 200e-9, plain[sense])
        register = register + pulse(time, crossing + 100e-9, 200e-9, 10e-15)

    p = np.clip(VDD / 2 + 20 * (VDD / 2 - o), 0, VDD)
    middle = VDD - 0.15
    return np.column_stack([time, middle + din / 2, middle - din / 2, z, o, p, converter, register, inverter])


def pulse(time, start, width, charge):
    """A trapezoid of 1 ns ramps holding the charge."""
    height = charge / (width - 1e-9)
    return np.interp(time, [start, start + 1e-9, start + width - 1e-9, start + width], [0, height, height, 0])


def deck_log(rows, **changes):
    figures = {"limit_p_ratio": 2.2, "limit_n_ratio": 2.6,
               "delay_rise_ns": 600, "delay_fall_ns": 850, "trans_rise_ns": 0.3, "trans_fall_ns": 0.2,
               "static_high_na": 20, "static_low_na": 10, "supply_na": 15 + 370e-15 / 2 / HALF * 1e9,
               "reg_supply_na": 0.5 + 20e-15 / 2 / HALF * 1e9,
               "energy_rise_fj": 170 * VDD, "energy_fall_fj": 200 * VDD,
               "plain_rise_fj": 180 * VDD, "plain_fall_fj": 360 * VDD} | changes
    lines = ["No. of Data Rows : 1\n"]
    lines += [f"{name} = {value}\n" for name, value in figures.items() if value is not None]
    return "".join(lines) + f"No. of Data Rows : {rows}\n"


def good_run(folder, table=None, **changes):
    """A run folder as the deck leaves it."""
    folder = Path(folder)
    table = synthetic() if table is None else table
    write_table(folder / s2c.WAVE_FILE, s2c.WAVE_NAMES, table)
    (folder / s2c.LOG_FILE).write_text(deck_log(len(table), **changes))
    (folder / s2c.DECK_FILE).write_text("* run at tt, 1.2 V, 25 C\n" + DECK.read_text().split("\n", 1)[1])
    return folder


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD),
                    "SIGNOFF_PROCESS": "tt", "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text)}


def replace_in(path, old, new):
    text = Path(path).read_text()
    assert text.count(old) == 1
    Path(path).write_text(text.replace(old, new))


# ---------------------------------------------------------------- figures ---

@pytest.mark.parametrize("delays, transitions", [((600e-9, 850e-9), (0.3e-9, 0.2e-9)),
                                                 ((850e-9, 600e-9), (0.2e-9, 0.3e-9))])
def test_known_edges_recovered(delays, transitions):
    found = s2c.edges(synthetic(delays, transitions), VDD)
    assert [edge.rising for edge in found] == [True, False, True, False]
    rise, fall = s2c.measured_edges(found)
    assert rise.input == pytest.approx(3 * HALF + RAMP / 2, abs=1e-12)
    assert (rise.delay, fall.delay) == pytest.approx(delays, rel=1e-6)
    assert (rise.transition, fall.transition) == pytest.approx(transitions, rel=1e-6)
    assert s2c.worst(rise, fall, "delay") == pytest.approx(850e-9, rel=1e-6)
    assert s2c.worst(rise, fall, "transition") == pytest.approx(0.3e-9, rel=1e-6)


def test_known_currents_and_energies():
    table = synthetic()
    found = s2c.edges(table, VDD)
    rise, fall = s2c.measured_edges(found)
    assert (rise.static, fall.static) == pytest.approx((20e-9, 10e-9), rel=1e-9)
    assert (rise.energy, fall.energy) == pytest.approx((170e-15 * VDD, 200e-15 * VDD), rel=1e-6)
    assert (rise.plain_energy, fall.plain_energy) == pytest.approx((180e-15 * VDD, 360e-15 * VDD), rel=1e-6)
    assert (rise.slope, fall.slope) == pytest.approx((3.5e6, 1.75e6), rel=1e-6)
    assert s2c.period_mean(table, "is2c", found) == pytest.approx(15e-9 + 370e-15 / (2 * HALF), rel=1e-4)
    assert s2c.period_mean(table, "ireg", found) == pytest.approx(0.5e-9 + 20e-15 / (2 * HALF), rel=1e-4)


@pytest.mark.parametrize("rail, share, passes", [("low", 0.099, True), ("low", 0.101, False),
                                                 ("high", 0.099, True), ("high", 0.101, False)])
def test_level_against_the_rail(rail, share, passes):
    levels = {"lows": (share * VDD, 0.0)} if rail == "low" else {"highs": (VDD, VDD * (1 - share))}
    low, high = s2c.level_shares(s2c.edges(synthetic(**levels), VDD), VDD)
    assert (low if rail == "low" else high) == pytest.approx(share, rel=1e-9)
    if passes:
        s2c.check_levels(low, high)
    else:
        with pytest.raises(MeasurementError, match=f"from {'VSS' if rail == 'low' else 'VDD'}, more than 10%"):
            s2c.check_levels(low, high)


@pytest.mark.parametrize("lows, worse", [((0.02, 0.05), 0.05), ((0.05, 0.02), 0.05)])
def test_worst_level_either_order(lows, worse):
    found = s2c.edges(synthetic(lows=tuple(share * VDD for share in lows),
                                highs=(VDD * (1 - lows[1]), VDD * (1 - lows[0]))), VDD)
    assert s2c.level_shares(found, VDD) == pytest.approx((worse, worse), rel=1e-9)


def test_z_glitch_fails():
    table = synthetic()
    spike = (table[:, 0] > 3.5 * HALF) & (table[:, 0] < 3.5 * HALF + 3 * STEP)
    table[spike, 3] = 0.0
    with pytest.raises(MeasurementError, match="Z crosses 0.6 V as follows, not once rising"):
        s2c.edges(table, VDD)


def test_z_in_the_wrong_sense_fails():
    table = synthetic()
    table[:, 3] = VDD - table[:, 3]
    with pytest.raises(MeasurementError, match="not in the input's sense"):
        s2c.edges(table, VDD)


def test_plain_inverter_stuck_fails():
    table = synthetic()
    table[:, 5] = 0.0
    with pytest.raises(MeasurementError, match="the plain inverter's output crosses"):
        s2c.edges(table, VDD)


# The last half-period holds 10 nA, which rises from 4.5*HALF on by creep per
# HALF. Between its 80% and 90% points that moves 0.1*creep against an allowed
# 2% of the later value and 10 pA, so the limit lies at a creep of 2.283 nA.
@pytest.mark.parametrize("creep, settles", [(2.2e-9, True), (2.4e-9, False)])
def test_settling_limit(creep, settles):
    table = synthetic()
    late = table[:, 0] > 4.5 * HALF
    table[late, 6] += creep * (table[late, 0] - 4.5 * HALF) / HALF
    if settles:
        s2c.edges(table, VDD)
    else:
        with pytest.raises(MeasurementError, match="converter supply moves .* so it has not settled"):
            s2c.edges(table, VDD)


def test_one_edge_of_a_sense_fails():
    with pytest.raises(MeasurementError, match="1 falling input edges"):
        s2c.measured_edges(s2c.edges(synthetic(edges=3), VDD))


# ----------------------------------------------------------------- inputs ---

def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"z_low_pct", "z_high_pct", "delay_worst_ns", "transition_worst_ns", "transition_ratio",
                          "energy_fj", "plain_energy_fj", "energy_ratio"}
    assert found["delay_worst_ns"] == pytest.approx(850, rel=1e-4)
    assert found["transition_ratio"] == pytest.approx(0.3 / 2.5074, rel=1e-3)
    assert found["energy_fj"] == pytest.approx(185 * VDD, rel=1e-3)
    assert found["energy_ratio"] == pytest.approx(270 / 185, rel=1e-3)


def test_missing_wave(tmp_path):
    (good_run(tmp_path) / s2c.WAVE_FILE).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr
    assert not figures(done.stdout)


def test_garbled_wave(tmp_path):
    path = good_run(tmp_path) / s2c.WAVE_FILE
    replace_in(path, "1.20000000e-05 ", "1.2000000Oe-05 ")
    with pytest.raises(MeasurementError, match="not numeric"):
        s2c.measure(tmp_path, VDD)


def test_wave_cut_at_a_line(tmp_path):
    table = synthetic()
    good_run(tmp_path, table)
    write_table(tmp_path / s2c.WAVE_FILE, s2c.WAVE_NAMES, table[table[:, 0] < 3.5 * HALF])
    with pytest.raises(MeasurementError, match="rows, but the log reports"):
        s2c.measure(tmp_path, VDD)


def test_wave_cut_inside_a_line(tmp_path):
    path = good_run(tmp_path) / s2c.WAVE_FILE
    path.write_text(path.read_text()[:-20])
    done = run_post(tmp_path)
    assert done.returncode != 0 and "cut short" in done.stderr


def test_log_without_operating_point(tmp_path):
    good_run(tmp_path)
    replace_in(tmp_path / s2c.LOG_FILE, "No. of Data Rows : 1\n", "")
    with pytest.raises(MeasurementError, match="not 1 for the operating point"):
        s2c.measure(tmp_path, VDD)


@pytest.mark.parametrize("changes, words", [
    ({"delay_fall_ns": None}, "'delay_fall_ns = number' appears 0 times"),
    ({"energy_rise_fj": "2.04e+O2"}, "not a finite number"),
])
def test_bad_deck_figures(tmp_path, changes, words):
    good_run(tmp_path, **changes)
    with pytest.raises(MeasurementError, match=words):
        s2c.measure(tmp_path, VDD)


def test_deck_prints_a_figure_twice(tmp_path):
    good_run(tmp_path)
    with (tmp_path / s2c.LOG_FILE).open("a") as log:
        log.write("static_low_na = 10\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "'static_low_na = number' appears 2 times" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("changes, name", [
    ({"delay_rise_ns": 850, "delay_fall_ns": 600}, "delay_rise_ns"),
    ({"static_high_na": 10, "static_low_na": 20}, "static_high_na"),
    ({"plain_rise_fj": 360 * VDD, "plain_fall_fj": 180 * VDD}, "plain_rise_fj"),
    ({"energy_rise_fj": 2 * 170 * VDD}, "energy_rise_fj"),
])
def test_deck_disagrees(tmp_path, changes, name):
    good_run(tmp_path, **changes)
    with pytest.raises(MeasurementError, match=f"{name}: the deck printed"):
        s2c.measure(tmp_path, VDD)


def test_post_without_process(tmp_path):
    done = run_post(good_run(tmp_path), SIGNOFF_PROCESS=None)
    assert done.returncode != 0 and "SIGNOFF_PROCESS" in done.stderr


# --------------------------------------------------------------- supplies ---

def test_deck_supplies_apart():
    s2c.check_supplies(DECK)


@pytest.mark.parametrize("line, words", [
    (REGISTER.replace("vddr vddr", "vddr vdds"), "xreg on vdds, which feeds only stscl_s2c"),
    (REGISTER.replace(" z ", " zz "), "the register's D pin is on zz"),
])
def test_register_moved(tmp_path, line, words):
    path = tmp_path / "run.sp"
    path.write_text(DECK.read_text().replace(REGISTER, line))
    with pytest.raises(MeasurementError, match=words):
        s2c.check_supplies(path)


def test_current_column_from_another_source(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(DECK.read_text().replace("let ireg   = -i(vvddr)", "let ireg   = -i(vvdd)"))
    with pytest.raises(MeasurementError, match="no line 'let ireg = -i\\(vvddr\\)'"):
        s2c.check_supplies(path)


def test_limit_copies_sized_as_the_cell():
    """The deck's copies of MLP and MLN have the devices and sizes of the cell's own."""
    cell = {words[0]: words[5:] for words in (line.split() for line in CDL.read_text().splitlines())
            if words and words[0] in ("MLP", "MLN")}
    deck = {words[0]: words[5:] for words in (line.split() for line in DECK.read_text().splitlines())
            if words and words[0] in ("xlimp", "xlimn")}
    def sizes(words):
        return {key: spice_number(value) for key, value in (word.split("=") for word in words[1:])
                if key in ("w", "l", "m")}

    for copy, device in (("xlimp", "MLP"), ("xlimn", "MLN")):
        assert deck[copy][0] == cell[device][0]
        assert sizes(deck[copy]) | {"m": 1} == pytest.approx(sizes(cell[device]), rel=1e-9)


# ---------------------------------------------------------------- liberty ---

@pytest.mark.parametrize("process, vdd, temp", [("tt", 1.2, 25), ("ss", 1.08, 125)])
def test_kit_d_pin_limit(process, vdd, temp):
    assert s2c.d_max_transition(s2c.liberty_path(process, vdd, temp)) == pytest.approx(2.5074e-9, rel=1e-9)


def test_unknown_process():
    with pytest.raises(MeasurementError, match="process 'nokit'"):
        s2c.liberty_path("nokit", 1.2, 25)


@pytest.mark.parametrize("old, new, words", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "not 20"),
    ("max_transition : 2.5074;", "", "max_transition 0 times"),
    ('cell ("sg13g2_dfrbp_1")', 'cell ("sg13g2_nokit_1")', "0 cells named sg13g2_dfrbp_1"),
])
def test_liberty_not_as_read(tmp_path, old, new, words):
    path = tmp_path / "cells.lib"
    path.write_text("\n".join([
        "library (cells) {", '  time_unit : "1ns";',
        *(f"  slew_{edge}_threshold_pct_{sense} : {value};"
          for edge, value in (("lower", 20), ("upper", 80)) for sense in ("rise", "fall")),
        '  cell ("sg13g2_dfrbp_1") {', "    pin (D) {", "      max_transition : 2.5074;", "    }", "  }", "}", ""]))
    assert s2c.d_max_transition(path) == pytest.approx(2.5074e-9)
    replace_in(path, old, new)
    with pytest.raises(MeasurementError, match=words):
        s2c.d_max_transition(path)


# ---------------------------------------------------- comparisons, real run ---

def real(name, run=REAL_RUN):
    found = {}
    for file in ("run_log.txt", "post_log.txt"):
        if (run / file).is_file():
            found |= figures((run / file).read_text())
    return found[name]


def o_slopes(run=REAL_RUN):
    """|dO/dt| where the plain inverter switches, for the rising and the falling Z edge, in V/s."""
    text = (run / "post_log.txt").read_text()
    return [float(re.search(rf"(?m)^{sense} edge, plain inverter: .* O slope (\S+) V/us", text)[1]) * 1e6
            for sense in ("rising", "falling")]


def test_static_currents_by_hand():
    """With A low the OTA draws its tail ISS; with A high its mirror MPM adds another ISS."""
    assert real("static_low_na") == pytest.approx(ISS * 1e9, rel=0.15)
    assert real("static_high_na") == pytest.approx(2 * ISS * 1e9, rel=0.15)


def test_mean_supply_by_hand():
    """The period mean is the mean of both static currents and the two edge charges over the period."""
    charges = (real("energy_rise_fj") + real("energy_fall_fj")) * 1e-15 / VDD
    hand = (real("static_high_na") + real("static_low_na")) / 2 * 1e-9 + charges / (2 * HALF)
    assert real("supply_na") * 1e-9 == pytest.approx(hand, rel=0.02)


# The kit's typ Liberty gives sg13g2_dfrbp_1 a cell leakage of 567.01 pW, and
# for its D pin with CLK low and RESET_B high an internal energy of 0.0118294
# pJ rising and 0.00877627 pJ falling at a transition of 0.3294 ns. Leakage
# and the energy of one rising and one falling D edge per period give the
# register's mean current, which must lie within the 1.35 that the Liberty
# energy check of signoff allows.
LEAKAGE     = 567.01e-12           # W
D_ENERGY    = 0.0118294e-12 + 0.00877627e-12   # J


def test_register_current_against_the_kit_liberty():
    text = (KIT / s2c.LIBERTY_FOLDER / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    register = text[text.index("cell (sg13g2_dfrbp_1)"):text.index("cell (sg13g2_dfrbp_2)")]
    assert "cell_leakage_power : 567.01;" in register
    assert '"0.0117986, 0.0117252, 0.011764, 0.0118294,' in register
    assert '"0.00878455, 0.00867643, 0.00867083, 0.00877627,' in register
    hand = LEAKAGE / VDD + D_ENERGY / (VDD * 2 * HALF)
    assert 1 / 1.35 < real("reg_supply_na") * 1e-9 / hand < 1.35


def test_second_simulation_with_finer_steps():
    """The same point run with a four times finer step limit gives the same figures."""
    assert "steps=32000" in (FINE_RUN / "run.sp").read_text()
    for name, tolerance in (("delay_rise_ns", 0.005), ("delay_fall_ns", 0.005), ("trans_rise_ns", 0.1),
                            ("trans_fall_ns", 0.1), ("static_high_na", 0.005), ("static_low_na", 0.005),
                            ("supply_na", 0.02), ("reg_supply_na", 0.02), ("energy_rise_fj", 0.03), ("energy_fall_fj", 0.03),
                            ("plain_rise_fj", 0.03), ("plain_fall_fj", 0.03)):
        assert real(name) == pytest.approx(real(name, FINE_RUN), rel=tolerance), name
    for name in ("z_low_pct", "z_high_pct"):
        assert real(name) == pytest.approx(real(name, FINE_RUN), abs=0.01), name


def inverter_sweep(folder):
    """(input, supply current) of the plain inverter from a DC sweep at tt, 25 C and 1.2 V."""
    run_ngspice("\n".join([
        "plain: supply current of the minimum inverter against its input",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f"vvdd vdd 0 {VDD}",
        "vin  in  0 0",
        "xpp  out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u",
        "xpn  out in 0   0   sg13_lv_nmos w=0.15u l=0.13u",
        ".control",
        f"dc vin 0 {VDD} 1m",
        "let crowbar = -i(vvdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata plain.txt crowbar",
        ".endc",
        ".end", ""]), folder, "plain.sp")
    table = np.loadtxt(Path(folder) / "plain.txt", skiprows=1)
    return table[:, 0], table[:, 1]


# For an input that ramps linearly at slope s through an inverter, crowbar
# current flows while the input lies between the NMOS threshold VTn and
# VDD - |VTp|, for T = (VDD - VTn - |VTp|)/s. Taken as a triangle of height
# Ipeak, it holds the energy
#   E = VDD * Ipeak * T / 2.
# Ipeak and both thresholds come from a DC sweep of the same two devices,
# each threshold where the crowbar current is 100 nA * W/L, and s from the
# slope of O that the post script prints. The current between the thresholds
# is rounder than a triangle, so the measured energy lies a little under the
# estimate. A factor of 2, or the slopes of the two edges swapped (they
# differ by 2), falls outside these bounds.
CROWBAR_LOW  = 0.7
CROWBAR_HIGH = 1.2


def test_plain_energy_against_crowbar_estimate(tmp_path):
    gate, current = inverter_sweep(tmp_path)
    peak = int(np.argmax(current))
    threshold = 100e-9 * 0.15 / 0.13
    on = gate[:peak][current[:peak] < threshold][-1]
    off = gate[peak:][current[peak:] < threshold][0]
    for sense, slope in zip(("rise", "fall"), o_slopes()):
        hand = VDD * current[peak] * (off - on) / slope / 2
        assert CROWBAR_LOW < real(f"plain_{sense}_fj") * 1e-15 / hand < CROWBAR_HIGH, sense


def operating_point(name):
    """A node voltage from the initial transient solution in the real run's log."""
    return float(re.search(rf"(?m)^{name}\s+(\S+)\s*$", (REAL_RUN / "run_log.txt").read_text())[1])


def test_limit_ratios_against_a_second_simulation(tmp_path):
    """Lone limit devices at the bias voltages of the real run pass the currents that the deck printed."""
    run_ngspice("\n".join([
        "limits: MLP and MLN alone at the run's bias voltages",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f"vvdd vdd 0 {VDD}",
        f"vvbp vbp 0 {operating_point('vbpc')}",
        f"vvbn vbn 0 {operating_point('vbnc')}",
        f"vp   dp  0 {VDD / 2}",
        f"vn   dn  0 {VDD / 2}",
        "xp   dp vbp vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xn   dn vbn 0   0   sg13_lv_nmos w=3u l=0.5u",
        ".control",
        "op",
        "let pull_up   = i(vp)",
        "let pull_down = -i(vn)",
        "print pull_up pull_down",
        ".endc",
        ".end", ""]), tmp_path, "limits.sp")
    log = (tmp_path / "limits.log").read_text()
    pull_up = float(re.search(r"(?m)^pull_up\s*=\s*(\S+)", log)[1])
    pull_down = float(re.search(r"(?m)^pull_down\s*=\s*(\S+)", log)[1])
    assert pull_up / ISS == pytest.approx(real("limit_p_ratio"), rel=0.02)
    assert pull_down / ISS == pytest.approx(real("limit_n_ratio"), rel=0.02)
