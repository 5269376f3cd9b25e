# ----------------------------------------------------------------------------
# test_delay.py                    tests of the carry delay figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import delay, nfit, timing
from characterise.nfit import MeasurementError
from characterise.swing_load import spice_number
from test_nfit import exponential_sweep, write_sweep, write_table

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "characterise" / "delay.py"
KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
VDD       = 1.2
ISS       = 10e-9
HALF      = 1e-6                   # s, of the m and l setups at 10 nA
STEP      = HALF / 4000
DELAYS    = {"m": (72e-9, 64e-9), "l": (80e-9, 70e-9), "d": (7.3e-9, 6.5e-9)}
SUMS      = (66e-9, 58e-9)         # s, S after CI rises and after CI falls, m setup
CURRENT   = 20.2e-9                # A, the m setup's adder between edges
NN        = 1.4
BOUND     = 4 * NN * nfit.thermal_voltage(25)
OXIDE     = 3.9 * 8.8541878128e-12 / 2.2404e-9                      # F/m2, tt


# ---------------------------------------------------------------- helpers ---

def setup_columns(time, half, ramp, count, rise, fall, supply, high=0.3, low=0.3):
    """CI, CI_N, CO, CO_N of one setup: CI toggles count times from half on, CO follows with one pole.

    CO crosses zero exactly rise or fall after each CI crossing, and settles
    at +high after a rising edge and at -low after a falling one.
    """
    din = np.full(time.shape, -0.3)
    dout = np.full(time.shape, -low)
    level = -low
    for number in range(1, count + 1):
        crossing = number * half + ramp / 2
        rising = number % 2 == 1
        sign = 1 if rising else -1
        after = time >= crossing - ramp
        din[after] = sign * 0.3 * np.clip((time[after] - crossing) / (ramp / 2), -1, 1)

        target = high if rising else -low
        constant = (rise if rising else fall) / math.log2((target - level) / target)
        later = time >= crossing
        dout[later] = target + (level - target) * 2 ** (-(time[later] - crossing) / constant)
        level = target
    middle = supply - 0.15
    return [middle + din / 2, middle - din / 2, middle + dout / 2, middle - dout / 2]


def time_grid(half, delays):
    """A coarse grid with fine steps around every edge, as a transient with a step limit takes them."""
    ramp = half / 1000
    pieces = [np.arange(0, 4 * half + half / 800, half / 400)]
    for setup in delays:
        setup_half = half / delay.DECADE if setup == "d" else half
        fine = min(ramp / 4, min(delays[setup]) / 100)
        for number in range(1, 4):
            crossing = number * setup_half + ramp / 2
            pieces.append(np.arange(crossing - ramp, crossing + 6 * max(delays[setup]), fine))
    time = np.concatenate(pieces)
    return np.unique([float(f"{moment:.8e}") for moment in time[time <= 4 * half]])


def wave_table(delays=None, supplies=None, swings=None, half=HALF, sums=None, sum_swings=(0.3, 0.3), bump=0.0):
    """The deck's transient: m and l toggle at half, 2*half, 3*half; d ten times faster, then rests.

    S of the m setup falls sums[0] after each rising CI crossing and rises
    sums[1] after each falling one (SUMS scaled with half by default),
    settling at sum_swings (after CI rises, after CI falls). The adder's
    supply current is CURRENT with a triangle of bump amps, 40 ns wide, at
    each rising CI crossing of the m setup.
    """
    sums = sums or tuple(value * half / HALF for value in SUMS)
    delays = DELAYS | (delays or {})
    supplies = {"m": VDD, "l": delay.SECOND_SUPPLY, "d": VDD} | (supplies or {})
    swings = swings or {}
    time = time_grid(half, delays | {"s": sums})
    columns = [time]
    for setup in delay.SETUPS:
        setup_half = half / delay.DECADE if setup == "d" else half
        high, low = swings.get(setup, (0.3, 0.3))
        columns += setup_columns(time, setup_half, half / 1000, 3, *delays[setup], supplies[setup], high, low)
    _, _, follower, complement = setup_columns(time, half, half / 1000, 3, *sums, supplies["m"], *sum_swings)
    current = np.full(time.shape, CURRENT)
    for number in (1, 3):
        crossing = number * half + half / 2000
        current += bump * np.interp(time, [crossing, crossing + 20e-9, crossing + 40e-9], [0, 1, 0], left=0, right=0)
    return np.column_stack(columns + [complement, follower, current])


def write_log(folder, *counts):
    (Path(folder) / delay.LOG_FILE).write_text("".join(f"No. of Data Rows : {count}\n" for count in counts))


def write_slope(folder, nn=NN):
    gate, current = exponential_sweep(nn, 25)
    write_sweep(Path(folder) / nfit.SWEEP_FILE, gate, current)
    return len(gate)


# The run's deck, as signoff writes it: models, the deck's own iss, the m
# setup's adder and its load, then the row's iss last where a row sets one.
LOAD = "xloadm hm lm lm hm com conm zsm zsnm zcm zcnm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_fa"
DUT  = "xdutm   hm lm lm hm cim cinm sm snm com conm vbpm vbplm vbnm vbn0m ckm 0 vddfa 0 stscl_fa"
OWN  = "vvddfa  vddfa  0      {vdd}"
LET  = "let ifa = -i(vvddfa)"


def deck_text(iss_row=None, load=LOAD, dut=DUT, own=OWN, let=LET):
    lines = [f"* delay at tt, {VDD:g} V, 25 C",
             f".lib {KIT}/cornerMOSlv.lib mos_tt",
             ".param iss        = 10n",
             ".param iss_decade = {10*iss}",
             ".include cells.spice",
             "vvddm   vddm   0      {vdd}",
             own,
             dut,
             load,
             "xsumm   sm snm ysm ysnm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_buf",
             ".control",
             let,
             "wrdata delay_wave.txt v(com) v(conm) ifa",
             ".endc"]
    if iss_row:
        lines.append(f".param iss={iss_row}")
    return "\n".join(lines + [".end"]) + "\n"


# A small extracted stand-in of the adder: four input gates on each carry
# input pair, a keeper subcircuit on the carry outputs, and capacitors.
NETLIST = """\
.subckt stscl_keep Q Q_N VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 Q_N Q cs VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 Q Q_N cs VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
Ck0 Q VSS 0.2f
Ck1 Q_N VSS 0.3f
Ck2 Q Q_N 0.05f
.ends stscl_keep
.subckt stscl_fa A A_N B B_N CI CI_N S S_N CO CO_N VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 sc1 CI st VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 sc0 CI_N st VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X2 cin CI cx VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X3 cip CI_N cx VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X4 CO VBP cp CO sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u
X5 CO_N VBP cpn CO_N sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u
XKC CO CO_N VBP VBPL VBN VBN0 CK CKB VDD VSS stscl_keep
Cw0 CO VSS 1.0f
Cw1 CO_N VSS 1.2f
Cw2 CO CO_N 0.1f
Cw3 CI VSS 0.4f
Cw4 CI_N VSS 0.5f
Cw5 CI CO 0.02f
Cw6 S VSS 0.7f
.ends stscl_fa
"""
GATE = 2 * 0.5e-6 * 0.13e-6 * OXIDE
HAND = {"CO":   1.0e-15 + 2 * 0.1e-15 + 0.02e-15 + 0.2e-15 + 2 * 0.05e-15 + 0.4e-15 + 0.02e-15 + GATE,
        "CO_N": 1.2e-15 + 2 * 0.1e-15 + 0.3e-15 + 2 * 0.05e-15 + 0.5e-15 + GATE}


def good_run(folder, table=None, iss_row="10n", netlist=NETLIST, **changes):
    folder = Path(folder)
    table = wave_table(**changes) if table is None else table
    write_table(folder / delay.WAVE_FILE, delay.WAVE_NAMES, table)
    write_log(folder, len(table), write_slope(folder))
    (folder / delay.DECK_FILE).write_text(deck_text(iss_row))
    (folder / "cells.spice").write_text(netlist)
    return folder


def rewrite_deck(folder, **changes):
    (Path(folder) / delay.DECK_FILE).write_text(deck_text("10n", **changes))
    return folder


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice"),
                    "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def mean(pair):
    return sum(pair) / 2


def measured(folder):
    return delay.measure(folder, VDD, ISS, Path(folder) / "cells.spice", 25)


# ---------------------------------------------------------------- delays ---

def test_known_delays_recovered(tmp_path):
    carries = measured(good_run(tmp_path))["carries"]
    for setup, (rise, fall) in DELAYS.items():
        assert carries[setup].rise.delay == pytest.approx(rise, rel=2e-3), setup
        assert carries[setup].fall.delay == pytest.approx(fall, rel=2e-3), setup
        assert carries[setup].delay == pytest.approx(mean((rise, fall)), rel=2e-3), setup
        assert carries[setup].swing == pytest.approx(0.3, rel=1e-3), setup


def test_first_edge_left_out(tmp_path):
    """The first CI edge starts from the operating point, so the second rise is measured."""
    table = wave_table()
    carries = measured(good_run(tmp_path, table))["carries"]
    assert carries["m"].rise.input == pytest.approx(3 * HALF + HALF / 2000, abs=STEP)
    assert carries["m"].fall.input == pytest.approx(2 * HALF + HALF / 2000, abs=STEP)
    assert carries["d"].rise.input == pytest.approx(0.3 * HALF + HALF / 2000, abs=STEP)


@pytest.mark.parametrize("rise, fall", [(72e-9, 64e-9), (64e-9, 72e-9)])
def test_edges_in_either_order(tmp_path, rise, fall):
    carries = measured(good_run(tmp_path, delays={"m": (rise, fall)}))["carries"]
    assert carries["m"].rise.delay == pytest.approx(rise, rel=2e-3)
    assert carries["m"].fall.delay == pytest.approx(fall, rel=2e-3)


@pytest.mark.parametrize("setup", delay.SETUPS)
def test_missing_carry_edge(tmp_path, setup):
    table = wave_table()
    start = 1 + 4 * delay.SETUPS.index(setup)
    half = HALF / delay.DECADE if setup == "d" else HALF
    stuck = table[:, 0] > 2.5 * half
    table[stuck, start + 2], table[stuck, start + 3] = VDD - 0.3, VDD
    with pytest.raises(MeasurementError, match=f"setup {setup}, carry: no output edge follows the rising input edge"):
        measured(good_run(tmp_path, table))


@pytest.mark.parametrize("setup", delay.SETUPS)
def test_swapped_carry_output(tmp_path, setup):
    table = wave_table()
    start = 1 + 4 * delay.SETUPS.index(setup)
    table[:, [start + 2, start + 3]] = table[:, [start + 3, start + 2]]
    with pytest.raises(MeasurementError, match=f"setup {setup}, carry: at the start the output differential"):
        measured(good_run(tmp_path, table))


def test_one_edge_only(tmp_path):
    table = wave_table()
    cut = table[:, 0] < 2.99 * HALF
    with pytest.raises(MeasurementError, match="setup m: no rising carry input edge after the first one"):
        measured(good_run(tmp_path, table[cut]))


@pytest.mark.parametrize("setup, supply", [("m", 0.8), ("l", VDD), ("d", 1.08)])
def test_setup_on_the_wrong_supply(tmp_path, setup, supply):
    with pytest.raises(MeasurementError, match=f"setup {setup}: CI reaches"):
        measured(good_run(tmp_path, supplies={setup: supply}))


# ---------------------------------------------------------------- figures ---

def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"carry_delay_ns", "decade_ratio", "supply_ratio", "cl_fF", "model_ratio", "sum_delay_ns",
                          "supply_nA", "nn", "carry_rate_MHz", "sum_rate_MHz", "rate_MHz"}
    assert found["carry_delay_ns"] == pytest.approx(68, rel=2e-3)
    assert found["decade_ratio"] == pytest.approx(68 / 6.9, rel=2e-3)
    assert found["supply_ratio"] == pytest.approx(75 / 68, rel=2e-3)
    load = (HAND["CO"] + HAND["CO_N"]) / 2
    assert found["cl_fF"] == pytest.approx(load * 1e15, abs=1e-4)
    assert found["model_ratio"] == pytest.approx(68e-9 / (math.log(2) * 0.3 * load / ISS), rel=2e-3)


@pytest.mark.parametrize("main, decade, expected", [((70e-9, 70e-9), (7e-9, 7e-9), 10.0),
                                                    ((7e-9, 7e-9), (70e-9, 70e-9), 0.1)])
def test_decade_in_both_orders(tmp_path, main, decade, expected):
    """Swapping the 10 nA and the 100 nA delays turns the ratio over."""
    table = wave_table(delays={"m": main, "l": main, "d": decade}, half=10 * HALF)
    done = run_post(good_run(tmp_path, table))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["decade_ratio"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("ratio", [7.99, 8.01, 12.49, 12.51])
def test_decade_just_past_the_limits(tmp_path, ratio):
    """The d setup's half-period holds at least 20 of its delays here, so that it settles at either limit."""
    table = wave_table(delays={"d": (72e-9 / ratio, 64e-9 / ratio)}, half=2 * HALF)
    done = run_post(good_run(tmp_path, table))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)["decade_ratio"]
    assert printed == pytest.approx(ratio, abs=5e-3)
    assert (8 <= printed <= 12.5) == (8 < ratio < 12.5)


@pytest.mark.parametrize("rise, fall, expected", [(80e-9, 70e-9, 75 / 68), (60e-9, 50e-9, 55 / 68)])
def test_supply_ratio_sense(tmp_path, rise, fall, expected):
    done = run_post(good_run(tmp_path, delays={"l": (rise, fall)}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["supply_ratio"] == pytest.approx(expected, rel=2e-3)


def test_run_without_a_row_current(tmp_path):
    """The fa_decade row sets no iss: the deck's own 10 nA applies and the figures stand."""
    done = run_post(good_run(tmp_path, iss_row=None), SIGNOFF_ISS=None)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["decade_ratio"] == pytest.approx(68 / 6.9, rel=2e-3)


def test_run_at_100na(tmp_path):
    """At iss = 100n the setups run at 100 nA and 1 uA, so no decade ratio is printed."""
    table = wave_table(delays={"m": (7.2e-9, 6.4e-9), "l": (8e-9, 7e-9), "d": (0.73e-9, 0.65e-9)}, half=HALF / 10)
    done = run_post(good_run(tmp_path, table, iss_row="100n"), SIGNOFF_ISS="100n")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert "decade_ratio" not in found
    assert "decade ratio not printed" in done.stdout
    load = (HAND["CO"] + HAND["CO_N"]) / 2
    assert found["model_ratio"] == pytest.approx(6.8e-9 / (math.log(2) * 0.3 * load / 100e-9), rel=2e-3)


def test_row_current_against_the_deck(tmp_path):
    done = run_post(good_run(tmp_path, iss_row="100n"), SIGNOFF_ISS="10n")
    assert done.returncode != 0
    assert "the run's deck sets iss to 1e-07 A" in done.stderr
    assert not figures(done.stdout)


def test_model_ratio_on_the_settled_swing(tmp_path):
    done = run_post(good_run(tmp_path, swings={"m": (0.26, 0.28)}))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["model_ratio"] == pytest.approx(68e-9 / (math.log(2) * 0.27 * found["cl_fF"] * 1e-15 / ISS), rel=2e-3)


# ------------------------------------------------------------- sum delay ---

def test_sum_delays_recovered(tmp_path):
    result = measured(good_run(tmp_path))
    assert result["sum"].rise.delay == pytest.approx(SUMS[0], rel=2e-3)
    assert result["sum"].fall.delay == pytest.approx(SUMS[1], rel=2e-3)
    assert result["sum"].delay == pytest.approx(mean(SUMS), rel=2e-3)
    assert result["carries"]["m"].delay == pytest.approx(mean(DELAYS["m"]), rel=2e-3)


@pytest.mark.parametrize("sums", [(66e-9, 58e-9), (58e-9, 66e-9)])
def test_sum_edges_in_either_order(tmp_path, sums):
    result = measured(good_run(tmp_path, sums=sums))
    assert (result["sum"].rise.delay, result["sum"].fall.delay) == pytest.approx(sums, rel=2e-3)
    assert result["sum"].worst == pytest.approx(max(sums), rel=2e-3)


def test_sum_in_the_carry_sense(tmp_path):
    """S that follows CI itself, not its inverse, is the wrong logic for A high and B low."""
    table = wave_table()
    table[:, [13, 14]] = table[:, [14, 13]]
    with pytest.raises(MeasurementError, match="setup m, sum: at the start the output differential"):
        measured(good_run(tmp_path, table))


def test_missing_sum_edge(tmp_path):
    table = wave_table()
    stuck = table[:, 0] > 2.5 * HALF
    table[stuck, 13], table[stuck, 14] = VDD, VDD - 0.3
    with pytest.raises(MeasurementError, match="setup m, sum: no output edge follows the rising input edge"):
        measured(good_run(tmp_path, table))


# ------------------------------------------------------------------ rate ---

def test_rate_by_hand(tmp_path):
    """Each output's rate from its slower edge and lesser swing, the adder's the smaller of the two."""
    result = measured(good_run(tmp_path, swings={"m": (0.29, 0.31)}, sum_swings=(0.27, 0.28)))
    carry = 1 / (2 * 72e-9 * math.log2(2 / (1 - BOUND / 0.29)))
    total = 1 / (2 * 66e-9 * math.log2(2 / (1 - BOUND / 0.27)))
    assert result["bound"] == pytest.approx(BOUND, rel=1e-3)
    assert result["rates"]["carry"] == pytest.approx(carry, rel=3e-3)
    assert result["rates"]["sum"] == pytest.approx(total, rel=3e-3)


@pytest.mark.parametrize("sums, slowest", [((66e-9, 58e-9), "carry"), ((80e-9, 58e-9), "sum")])
def test_least_rate_in_both_orders(tmp_path, sums, slowest):
    result = measured(good_run(tmp_path, sums=sums))
    name, rate = delay.least_rate(result["rates"])
    assert name == slowest
    assert rate == min(result["rates"].values())


def test_rate_printed_is_the_least(tmp_path):
    done = run_post(good_run(tmp_path, sums=(80e-9, 58e-9)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["rate_MHz"] == found["sum_rate_MHz"] < found["carry_rate_MHz"]
    assert found["rate_MHz"] == pytest.approx(timing.toggle_rate(0.3, 80e-9, BOUND) * 1e-6, rel=3e-3)
    assert "slower output: sum" in done.stdout


def test_sum_swing_under_the_bound(tmp_path):
    with pytest.raises(MeasurementError, match="does not exceed 4\\*nn\\*UT"):
        measured(good_run(tmp_path, sum_swings=(0.99 * BOUND, 0.99 * BOUND)))


# ---------------------------------------------------------------- supply ---

def test_supply_by_hand(tmp_path):
    """The mean over the one whole period of CI, which holds one of the two current triangles."""
    result = measured(good_run(tmp_path, bump=50e-9))
    assert result["supply"] == pytest.approx(CURRENT + 50e-9 * 20e-9 / (2 * HALF), rel=1e-6)


def test_supply_period_is_rise_to_rise(tmp_path):
    """A current step after the third CI crossing lies outside the period and leaves the mean alone."""
    table = wave_table()
    late = table[:, 0] > 3.2 * HALF
    table[late, 15] += 50e-9
    assert measured(good_run(tmp_path, table))["supply"] == pytest.approx(CURRENT, rel=1e-6)


def test_supply_of_the_wrong_sense(tmp_path):
    table = wave_table()
    table[:, 15] *= -1
    with pytest.raises(MeasurementError, match="supply current of xdutm is -20.2 nA"):
        measured(good_run(tmp_path, table))


@pytest.mark.parametrize("changes, message", [
    ({"dut": DUT.replace("vddfa", "vddm")}, "vddfa feeds the stscl_fa instances none, not xdutm alone"),
    ({"load": LOAD.replace("vddm", "vddfa")}, "vddfa feeds the stscl_fa instances xdutm, xloadm, not xdutm alone"),
    ({"own": OWN + "\ncw vddfa 0 1p"}, "cw on vddfa, which feeds only stscl_fa"),
    ({"own": "vvddfa  vddfa  vddm   0"}, "vvddfa is not one voltage source from vddfa to 0"),
    ({"let": "let ifa = i(vvddfa)"}, "the control block has no line 'let ifa = -i(vvddfa)'"),
])
def test_supply_wired_otherwise(tmp_path, changes, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        measured(rewrite_deck(good_run(tmp_path), **changes))


def test_post_prints_each_figure_once(tmp_path):
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert len(names) == len(set(names))


def test_post_supply_wired_otherwise(tmp_path):
    done = run_post(rewrite_deck(good_run(tmp_path), dut=DUT.replace("vddfa", "vddm")))
    assert done.returncode != 0
    assert "vddfa feeds the stscl_fa instances none" in done.stderr
    assert not figures(done.stdout)


# ---------------------------------------------------------- load capacity ---

def test_load_by_hand(tmp_path):
    good_run(tmp_path)
    sides = delay.carry_load(tmp_path / "cells.spice", tmp_path / delay.DECK_FILE)
    assert [total for total, _ in sides] == pytest.approx([HAND["CO"], HAND["CO_N"]], rel=1e-9)
    assert sides[0][1] == ["xdutm CO wiring", "xloadm CI wiring and gate"]


def test_schematic_netlist_prints_no_model(tmp_path):
    schematic = re.sub(r"(?m)^C\w+ .*\n", "", NETLIST)
    done = run_post(good_run(tmp_path, netlist=schematic))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"carry_delay_ns", "decade_ratio", "supply_ratio", "sum_delay_ns", "supply_nA", "nn",
                          "carry_rate_MHz", "sum_rate_MHz", "rate_MHz"}
    assert "model ratio not printed" in done.stdout


def test_carry_net_without_capacitor(tmp_path):
    netlist = re.sub(r"(?m)^Cw[01235] .*\n", "", NETLIST)
    netlist = re.sub(r"(?m)^Ck\d .*\n", "", netlist)
    good_run(tmp_path, netlist=netlist)
    with pytest.raises(MeasurementError, match="no capacitor touches CO in stscl_fa"):
        delay.carry_load(tmp_path / "cells.spice", tmp_path / delay.DECK_FILE)


def test_other_load_counted(tmp_path):
    """A buffer as the load counts its own input gate and wiring."""
    netlist = NETLIST + (".subckt stscl_buf A A_N Y Y_N VBP VBPL VBN VBN0 CK CKB VDD VSS\n"
                         "X0 Y_N A cs VSS sg13_lv_nmos w=1u l=0.13u\nX1 Y A_N cs VSS sg13_lv_nmos w=1u l=0.13u\n"
                         "Cw0 A VSS 0.3f\nCw1 A_N VSS 0.3f\n.ends stscl_buf\n")
    good_run(tmp_path, netlist=netlist)
    (tmp_path / delay.DECK_FILE).write_text(deck_text(
        "10n", "xloadm com conm zm znm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_buf"))
    sides = delay.carry_load(tmp_path / "cells.spice", tmp_path / delay.DECK_FILE)
    own = HAND["CO"] - 0.4e-15 - 0.02e-15 - GATE
    assert sides[0][0] == pytest.approx(own + 0.3e-15 + 1e-6 * 0.13e-6 * OXIDE, rel=1e-9)


def test_extra_capacitor_in_the_deck(tmp_path):
    good_run(tmp_path)
    (tmp_path / delay.DECK_FILE).write_text(deck_text().replace(".control", "cx com 0 10f\n.control"))
    with pytest.raises(MeasurementError, match="the deck puts cx on com"):
        delay.carry_load(tmp_path / "cells.spice", tmp_path / delay.DECK_FILE)


def test_two_drivers(tmp_path):
    good_run(tmp_path)
    (tmp_path / delay.DECK_FILE).write_text(deck_text(
        "10n", "xloadm hm lm lm hm cim cinm zsm zsnm com conm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_fa"))
    with pytest.raises(MeasurementError, match="2 adder carry outputs drive com"):
        delay.carry_load(tmp_path / "cells.spice", tmp_path / delay.DECK_FILE)


@pytest.mark.parametrize("text, words", [
    ("* run\n.param vdd=1.2\n", "no .param line gives iss"),
    ("* run\n.param iss={10*iref}\n", "not a SPICE number"),
    ("* run\n.param iss=-10n\n", "not a positive current"),
])
def test_deck_current_unreadable(tmp_path, text, words):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasurementError, match=words):
        delay.deck_current(tmp_path / "run.sp")


def test_deck_current_last_wins(tmp_path):
    (tmp_path / "run.sp").write_text(deck_text("100n"))
    assert delay.deck_current(tmp_path / "run.sp") == pytest.approx(100e-9)
    (tmp_path / "run.sp").write_text(deck_text(None))
    assert delay.deck_current(tmp_path / "run.sp") == pytest.approx(10e-9)


# -------------------------------------------------------------- bad waves ---

def test_truncated_rows(tmp_path):
    table = wave_table()
    good_run(tmp_path, table[:-500])
    write_log(tmp_path, len(table), write_slope(tmp_path))
    with pytest.raises(MeasurementError, match=f"{len(table) - 500} rows, but the log reports {len(table)}"):
        measured(tmp_path)


@pytest.mark.parametrize("cut", [6, 100])
def test_truncated_line(tmp_path, cut):
    path = good_run(tmp_path) / delay.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        measured(tmp_path)


def test_garbled_value(tmp_path):
    path = good_run(tmp_path) / delay.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e+00", "e+0O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 701 is not numeric"):
        measured(tmp_path)


def test_garbled_names(tmp_path):
    path = good_run(tmp_path) / delay.WAVE_FILE
    path.write_text(path.read_text().replace("v(cod)", "v(co_d)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        measured(tmp_path)


@pytest.mark.parametrize("column", [3, 12, 14, 15])
def test_nan(tmp_path, column):
    table = wave_table()
    table[3000, column] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measured(good_run(tmp_path, table))


def test_log_with_other_analyses(tmp_path):
    good_run(tmp_path)
    write_log(tmp_path, 16001, 241, 8)
    with pytest.raises(MeasurementError, match="3 lines give the number of data rows, not 2"):
        measured(tmp_path)


def test_log_without_the_sweep(tmp_path):
    good_run(tmp_path)
    write_log(tmp_path, len(wave_table()))
    with pytest.raises(MeasurementError, match="1 lines give the number of data rows, not 2"):
        measured(tmp_path)


# ------------------------------------------------------------ post script ---

@pytest.mark.parametrize("absent", [delay.WAVE_FILE, delay.LOG_FILE, delay.DECK_FILE, "cells.spice", nfit.SWEEP_FILE])
def test_post_without_file(tmp_path, absent):
    (good_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_post_without_setting(tmp_path, name):
    done = run_post(good_run(tmp_path), **{name: None})
    assert done.returncode != 0
    assert name in done.stderr
    assert not figures(done.stdout)


def test_post_nan(tmp_path):
    table = wave_table()
    table[-1, 7] = math.nan
    done = run_post(good_run(tmp_path, table))
    assert done.returncode != 0
    assert "not finite" in done.stderr
    assert not figures(done.stdout)


# ------------------------------------------------- hand calculation, tt ---

# The files of a real run that the comparison below reads, copied unchanged
# from the run folder spec/delay/tt_iss_10n of
#   signoff sim signoff/stscl.toml delay --corner tt -j 3 --out /tmp/faposts/sim_delay
# on the extracted netlists: the cells as the run included them, its deck,
# and the post script's output under a line naming the run.
REAL_RUN   = ROOT / "tests" / "cases" / "delay_tt_10n"

# Capacitors of the extracted stscl_fa on each carry output net of the m
# setup: the adder's own on CO (or CO_N) and the load adder's on CI (or
# CI_N). One between the two nets of a pair counts twice.
HAND_WIRING = {
    "CO":   ["Cw7", "Cw41", "Cw73", "Cw104", "Cw134", "Cw161", "Cw185", "Cw212", "Cw234", "Cw234", "Cw235",
             "Cw236", "Cw237", "Cw238", "Cw239", "Cw240", "Cw241", "Cw242", "Cw243", "Cw244", "Cw245", "Cw246",
             "Cw247", "Cw248", "Cw249", "Cw250",
             "Cw3", "Cw37", "Cw69", "Cw100", "Cw131", "Cw131", "Cw132", "Cw133", "Cw134", "Cw135", "Cw136",
             "Cw137", "Cw138", "Cw139", "Cw140", "Cw141", "Cw142", "Cw143", "Cw144", "Cw145", "Cw146", "Cw147",
             "Cw148", "Cw149", "Cw150", "Cw151", "Cw152", "Cw153", "Cw154", "Cw155", "Cw156", "Cw157", "Cw158"],
    "CO_N": ["Cw8", "Cw42", "Cw74", "Cw105", "Cw135", "Cw162", "Cw186", "Cw213", "Cw234", "Cw234", "Cw251",
             "Cw252", "Cw253", "Cw254", "Cw255", "Cw256", "Cw257", "Cw258", "Cw259", "Cw260", "Cw261", "Cw262",
             "Cw263", "Cw264", "Cw265", "Cw266",
             "Cw4", "Cw38", "Cw70", "Cw101", "Cw131", "Cw131", "Cw159", "Cw160", "Cw161", "Cw162", "Cw163",
             "Cw164", "Cw165", "Cw166", "Cw167", "Cw168", "Cw169", "Cw170", "Cw171", "Cw172", "Cw173", "Cw174",
             "Cw175", "Cw176", "Cw177", "Cw178", "Cw179", "Cw180", "Cw181", "Cw182", "Cw183"],
}

# Gates on each output net, each W*L*Cox: the load adder's two input gates
# and the adder's own keeper device whose gate is the net.
HAND_GATES = {"CO":   ["X40", "X3", "X36"],
              "CO_N": ["X42", "X19", "X35"]}

# Diffusions on each output net, each a junction at zero bias with the
# extracted area and perimeter: the drains of the output switch and of the
# keeper device, and the sources of the two PMOS loads whose bulk is the
# output, since their drain junction is shorted.
HAND_DRAINS  = {"CO": ["X2", "X35"], "CO_N": ["X1", "X36"]}
HAND_SOURCES = {"CO": ["X18", "X44"], "CO_N": ["X12", "X7"]}
JUNCTION   = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11, 3e-11),       # F/m2, F/m, F/m at tt
              "sg13_lv_pmos": (0.86306e-3, 3.1915e-11, 2.7474e-11)}

# The model's CL leaves out the keeper gate and the junctions, 4 to 5% of
# the hand sum here. The measured carry delay is about 1.3 times
# ln2*VSW*CL/ISS with the hand sum. In a schematic probe with an ideal step
# on CI the rising output took twice as long as the falling one to reach its
# midpoint, which a single pole does not describe. These bounds hold both
# ratios and fail a factor of 2 either way.
LOAD_LOW   = 0.9
MODEL_LOW  = 1.0
MODEL_HIGH = 1.8


def real_adder():
    """The element lines of the extracted stscl_fa of the real run, by name."""
    text = (REAL_RUN / "cells.spice").read_text()
    body = re.search(r"(?ims)^\.subckt stscl_fa .*?$(.*?)^\.ends", text)[1]
    return {words[0]: words for words in map(str.split, body.splitlines()) if words and words[0][0] in "CX"}


def values(words):
    return {key: spice_number(value) for key, value in (word.lower().split("=", 1) for word in words if "=" in word)}


def hand_load(net):
    adder = real_adder()
    wiring = sum(spice_number(adder[name][3]) for name in HAND_WIRING[net])
    gates = sum(values(adder[name])["w"] * values(adder[name])["l"] * OXIDE for name in HAND_GATES[net])
    junctions = 0.0
    for names, prefix in ((HAND_DRAINS[net], "d"), (HAND_SOURCES[net], "s")):
        for name in names:
            sizes = values(adder[name])
            area, sidewall, gate_edge = JUNCTION[adder[name][5]]
            junctions += area * sizes[f"a{prefix}"] + sidewall * sizes[f"p{prefix}"] + gate_edge * sizes["w"]
    return wiring + gates + junctions


def real_figures():
    text = (REAL_RUN / "post_log.txt").read_text()
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    found |= {f"cl_{net.lower()}": float(value) * 1e-15
              for net, value in re.findall(r"(?m)^CL of (\w+) (\S+) fF:", text)}
    found["swing"] = float(re.search(r"(?m)^setup m at 10 nA: .*settled swing (\S+) mV$", text)[1]) * 1e-3
    return found


def test_hand_lists_are_whole():
    """Every capacitor and device on a carry output net, or on the load's input net, is listed, and no other."""
    adder = real_adder()
    for net, load_input in (("CO", "CI"), ("CO_N", "CI_N")):
        touching = {name for name, words in adder.items() if name[0] == "C" and {net, load_input} & set(words[1:3])}
        assert set(HAND_WIRING[net]) == touching, net

        def devices(node):
            return {name for name, words in adder.items() if name[0] == "X" and node in words[1:5]}

        gates = {node: {name for name in HAND_GATES[net] if adder[name][2] == node} for node in (net, load_input)}
        assert devices(load_input) == gates[load_input], net
        assert devices(net) == gates[net] | set(HAND_DRAINS[net] + HAND_SOURCES[net]), net
        assert gates[net] | gates[load_input] == set(HAND_GATES[net])
        assert all(adder[name][1] == net for name in HAND_DRAINS[net])
        assert all(adder[name][1] == adder[name][4] == net for name in HAND_SOURCES[net])


def test_hand_sum_by_numbers():
    # wiring 35.40 and 29.28 fF, three gates of 1.00 fF and four junctions of 0.63 fF in all on each
    assert hand_load("CO") == pytest.approx(39.03e-15, rel=1e-3)
    assert hand_load("CO_N") == pytest.approx(32.91e-15, rel=1e-3)


def test_model_load_against_hand_sum():
    measured = real_figures()
    for net in ("CO", "CO_N"):
        assert LOAD_LOW < measured[f"cl_{net.lower()}"] / hand_load(net) < 1, net
    assert measured["cl_ff"] * 1e-15 == pytest.approx((measured["cl_co"] + measured["cl_co_n"]) / 2, rel=1e-4)


def test_model_load_by_the_script(tmp_path):
    """The post script's CL from the committed netlist and deck is the printed one."""
    deck = re.sub(r"(?m)^\.lib \S+/cornerMOSlv\.lib", f".lib {KIT}/cornerMOSlv.lib", (REAL_RUN / "run.sp").read_text())
    (tmp_path / "run.sp").write_text(deck)
    sides = delay.carry_load(REAL_RUN / "cells.spice", tmp_path / "run.sp")
    measured = real_figures()
    assert [total for total, _ in sides] == pytest.approx([measured["cl_co"], measured["cl_co_n"]], rel=1e-4)


def test_delay_against_hand_model():
    measured = real_figures()
    load = (hand_load("CO") + hand_load("CO_N")) / 2
    hand = math.log(2) * measured["swing"] * load / ISS
    assert MODEL_LOW < measured["carry_delay_ns"] * 1e-9 / hand < MODEL_HIGH
    model = math.log(2) * measured["swing"] * measured["cl_ff"] * 1e-15 / ISS
    assert measured["model_ratio"] == pytest.approx(measured["carry_delay_ns"] * 1e-9 / model, rel=1e-3)


# ------------------------------------------------- hand calculation, rate ---

# The post log of the delay run at tt and 10 nA with S loaded by the sum
# buffer, the copy that tests/test_supply.py names with its command.
RATE_RUN = ROOT / "tests" / "cases" / "supply_tt_10n" / "delay_post_log.txt"

# The printed swings are the means of both edges, not the lesser one that
# the rate takes, which they exceed by under a millivolt here.
RATE_CLOSE = 0.02


def hand_rate(delay_ns, swing_mv, nn):
    """1/(2*t_min), where an opposite full swing that settles with one pole reaches 4*nn*UT."""
    bound = 4 * nn * nfit.thermal_voltage(25)
    return 1 / (2 * delay_ns * 1e-9 * math.log2(2 / (1 - bound / (swing_mv * 1e-3))))


def test_rate_against_hand_calculation():
    text = RATE_RUN.read_text()
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    carry = re.search(r"(?m)^setup m at 10 nA: rise (\S+) ns, fall (\S+) ns, settled swing (\S+) mV$", text)
    total = re.search(r"(?m)^sum from CI at 10 nA: S falls (\S+) ns after CI rises, rises (\S+) ns after CI falls, "
                      r"settled swing (\S+) mV$", text)
    rates = {}
    for name, match in (("carry", carry), ("sum", total)):
        slower = max(float(match[1]), float(match[2]))
        rates[name] = hand_rate(slower, float(match[3]), found["nn"])
        assert found[f"{name}_rate_mhz"] * 1e6 == pytest.approx(rates[name], rel=RATE_CLOSE), name
    assert found["rate_mhz"] == min(found["carry_rate_mhz"], found["sum_rate_mhz"])
    assert found["sum_delay_ns"] == pytest.approx((float(total[1]) + float(total[2])) / 2, rel=1e-4)
