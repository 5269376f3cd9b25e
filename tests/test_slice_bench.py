# ----------------------------------------------------------------------------
# test_slice_bench.py              tests of the bit slice bench figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import nfit, slice as bench, timing
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, write_sweep, write_table

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "characterise" / "slice.py"
DECK      = ROOT / "benches" / "slice.sp"
VDD       = 1.2
ISS       = 10e-9
HALF      = 15e-6                  # s, at 10 nA
RAMP      = HALF / 1000            # s, the edge of A
EDGES     = 3
NN        = 1.4
BOUND     = 4 * NN * nfit.thermal_voltage(25)

# Delays of each edge of A in turn (rising, falling, rising), in s. The
# first edge starts from the operating point and is left out, so it is
# given other values than the third.
CARRY     = (700e-9, 1030e-9, 890e-9)       # A to CO
SUM       = (700e-9, 920e-9, 895e-9)        # A to S
BUFFER    = (150e-9, 225e-9, 205e-9)        # S to Y
Z_DELAY   = (1800e-9, 1890e-9, 2065e-9)     # A to Z at VDD/2
Z_WIDTH   = 2e-9                             # s, Z's ramp from rail to rail
CURRENT   = 60e-9                            # A, the slice between edges


# ---------------------------------------------------------------- helpers ---

def crossing(number):
    """The zero crossing of A's edge of the given number, from 0."""
    return (number + 1) * HALF + RAMP / 2


def time_grid(*extra):
    """A coarse grid with fine steps after every edge and around every Z crossing."""
    pieces = [np.arange(0, (EDGES + 1) * HALF + HALF / 800, HALF / 400)]
    for number in range(EDGES):
        start = crossing(number)
        pieces.append(np.arange(start - RAMP, start + 3 * max(Z_DELAY), 2e-9))
        for delay in (Z_DELAY[number], *extra):
            pieces.append(start + delay + np.linspace(-Z_WIDTH, Z_WIDTH, 41))
    time = np.concatenate(pieces)
    time = time[(time >= 0) & (time <= (EDGES + 1) * HALF)]
    return np.unique([float(f"{moment:.8e}") for moment in time])


def follower(time, delays, high=0.3, low=0.3):
    """A differential output in A's sense: one pole, crossing zero a delay after each edge of A.

    It settles at +high after a rising edge and at -low after a falling one.
    """
    out = np.full(time.shape, -low)
    level = -low
    for number, delay in enumerate(delays):
        target = high if number % 2 == 0 else -low
        constant = delay / math.log2((target - level) / target)
        later = time >= crossing(number)
        out[later] = target + (level - target) * 2 ** (-(time[later] - crossing(number)) / constant)
        level = target
    return out


def input_pair(time, supply=VDD):
    din = np.full(time.shape, -0.3)
    for number in range(EDGES):
        sign = 1 if number % 2 == 0 else -1
        after = time >= crossing(number) - RAMP
        din[after] = sign * 0.3 * np.clip((time[after] - crossing(number)) / (RAMP / 2), -1, 1)
    middle = supply - 0.15
    return middle + din / 2, middle - din / 2


def z_wave(time, delays, low=0.0, high=VDD):
    """Z, the inverse of A: a straight ramp of Z_WIDTH centred a delay after each edge of A."""
    z = np.full(time.shape, high)
    for number, delay in enumerate(delays):
        start, end = (high, low) if number % 2 == 0 else (low, high)
        centre = crossing(number) + delay
        ramp = np.interp(time, [centre - Z_WIDTH / 2, centre + Z_WIDTH / 2], [start, end])
        z = np.where(time >= crossing(number), ramp, z)
    return z


def wave_table(carry=CARRY, sums=SUM, buffer=BUFFER, z=Z_DELAY, carry_swing=(0.3, 0.3), sum_swing=(0.3, 0.3),
               z_levels=(0.0, VDD), supply=VDD, bump=0.0, current=CURRENT):
    """The deck's transient. The supply current carries a triangle of bump amps, 40 ns wide, at each rising edge."""
    time = time_grid(*z)
    a, a_n = input_pair(time, supply)
    middle = VDD - 0.15
    co = follower(time, carry, *carry_swing)
    s = follower(time, sums, *sum_swing)
    y = follower(time, [first + second for first, second in zip(sums, buffer)])
    drawn = np.full(time.shape, current)
    for number in (0, 2):
        start = crossing(number)
        drawn += bump * np.interp(time, [start, start + 20e-9, start + 40e-9], [0, 1, 0], left=0, right=0)
    return np.column_stack([time, a, a_n, middle + co / 2, middle - co / 2, middle - s / 2, middle + s / 2,
                            middle - y / 2, middle + y / 2, z_wave(time, z, *z_levels), drawn])


def write_log(folder, *counts):
    (Path(folder) / bench.LOG_FILE).write_text("".join(f"No. of Data Rows : {count}\n" for count in counts))


def deck_text(iss_row="10n", old=None, new=None):
    """The committed deck as signoff writes it: a title naming the corner, the row's iss last."""
    text = "* run at tt, 1.2 V, 25 C\n" + DECK.read_text().split("\n", 1)[1]
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text.replace("\n.end\n", f"\n.param iss={iss_row}\n.end\n")


def good_run(folder, table=None, deck=None, **changes):
    folder = Path(folder)
    table = wave_table(**changes) if table is None else table
    write_table(folder / bench.WAVE_FILE, bench.WAVE_NAMES, table)
    gate, current = exponential_sweep(NN, 25)
    write_sweep(folder / nfit.SWEEP_FILE, gate, current)
    write_log(folder, len(table), len(gate))
    (folder / bench.DECK_FILE).write_text(deck or deck_text())
    return folder


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def measured(folder):
    return bench.measure(folder, VDD, 25)


def failed(folder, words, **changes):
    """The post script exits non-zero with the words on stderr and prints no figure."""
    done = run_post(folder, **changes)
    assert done.returncode != 0
    assert words in done.stderr, done.stderr
    assert not figures(done.stdout)


# ---------------------------------------------------------------- figures ---

def test_known_figures_recovered(tmp_path):
    result = measured(good_run(tmp_path))
    outputs, (after_rise, after_fall) = result["outputs"], result["z"]
    assert outputs["carry"].rise.delay == pytest.approx(CARRY[2], rel=2e-3)
    assert outputs["carry"].fall.delay == pytest.approx(CARRY[1], rel=2e-3)
    assert outputs["sum"].rise.delay == pytest.approx(SUM[2], rel=2e-3)
    assert outputs["y"].fall.delay == pytest.approx(SUM[1] + BUFFER[1], rel=2e-3)
    assert after_rise.delay == pytest.approx(Z_DELAY[2], rel=1e-4)
    assert after_fall.delay == pytest.approx(Z_DELAY[1], rel=1e-4)
    assert result["supply"] == pytest.approx(CURRENT, rel=1e-9)
    assert result["fit"].nn == pytest.approx(NN, rel=1e-3)


def test_first_edge_left_out(tmp_path):
    """The first edge of A starts from the operating point, so its delays are not the rising ones."""
    result = measured(good_run(tmp_path))
    assert result["outputs"]["carry"].rise.input == pytest.approx(crossing(2), abs=2e-9)
    assert result["z"][0].input == pytest.approx(crossing(2), abs=2e-9)
    assert result["z"][1].input == pytest.approx(crossing(1), abs=2e-9)


def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"co_swing_mv", "co_swing_ratio", "co_delay_ns", "sum_delay_ns", "z_delay_ns", "supply_na",
                          "nn", "carry_rate_mhz", "sum_rate_mhz", "rate_mhz"}
    assert found["co_delay_ns"] == pytest.approx((CARRY[1] + CARRY[2]) / 2 * 1e9, rel=2e-3)
    assert found["sum_delay_ns"] == pytest.approx((SUM[1] + SUM[2]) / 2 * 1e9, rel=2e-3)
    assert found["z_delay_ns"] == pytest.approx(Z_DELAY[2] * 1e9, rel=1e-4)
    assert found["supply_na"] == pytest.approx(CURRENT * 1e9, rel=1e-4)
    assert found["co_swing_mv"] == pytest.approx(300, rel=1e-3)
    assert found["co_swing_ratio"] == pytest.approx(0.3 / BOUND, rel=1e-3)
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert len(names) == len(set(names))


def test_stages_printed(tmp_path):
    """The Z edge after A rises splits into A to S, S to Y and the rest, Y to Z."""
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    line = re.search(r"(?m)^Z falls (\S+) ns after A rises: A to S (\S+) ns, S to Y (\S+) ns, Y to Z (\S+) ns", done.stdout)
    parts = [float(word) * 1e-9 for word in line.groups()]
    expected = [Z_DELAY[2], SUM[2], BUFFER[2], Z_DELAY[2] - SUM[2] - BUFFER[2]]
    assert parts == pytest.approx(expected, rel=3e-3)


@pytest.mark.parametrize("delays, slower", [(Z_DELAY, "falling"), ((1800e-9, 2065e-9, 1890e-9), "rising")])
def test_slower_z_edge_in_either_order(tmp_path, delays, slower):
    done = run_post(good_run(tmp_path, z=delays))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["z_delay_ns"] == pytest.approx(2065, rel=1e-4)
    assert f"slower Z edge: {slower}" in done.stdout


@pytest.mark.parametrize("swings", [(0.29, 0.31), (0.31, 0.29)])
def test_least_co_swing_in_either_order(tmp_path, swings):
    done = run_post(good_run(tmp_path, carry_swing=swings))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["co_swing_mv"] == pytest.approx(290, rel=1e-3)
    assert found["co_swing_ratio"] == pytest.approx(0.29 / BOUND, rel=1e-3)


@pytest.mark.parametrize("swing, slowest", [(0.3, "carry"), (0.2, "sum")])
def test_least_rate_in_either_order(tmp_path, swing, slowest):
    """A lesser sum swing makes the sum the slower output."""
    done = run_post(good_run(tmp_path, sum_swing=(swing, swing)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["rate_mhz"] == found[f"{slowest}_rate_mhz"] == min(found["carry_rate_mhz"], found["sum_rate_mhz"])
    assert f"slower output: {slowest}" in done.stdout


def test_rate_by_hand(tmp_path):
    """Each rate from the slower edge and the lesser swing of its output, with one pole."""
    result = measured(good_run(tmp_path, carry_swing=(0.29, 0.31), sum_swing=(0.28, 0.27)))
    carry = 1 / (2 * CARRY[1] * math.log2(2 / (1 - BOUND / 0.29)))
    total = 1 / (2 * SUM[1] * math.log2(2 / (1 - BOUND / 0.27)))
    assert result["rates"]["carry"] == pytest.approx(carry, rel=3e-3)
    assert result["rates"]["sum"] == pytest.approx(total, rel=3e-3)


def test_supply_by_hand(tmp_path):
    """The mean from the first rising edge to the second holds one of the two current triangles."""
    result = measured(good_run(tmp_path, bump=50e-9))
    assert result["supply"] == pytest.approx(CURRENT + 50e-9 * 20e-9 / (2 * HALF), rel=1e-6)


# ----------------------------------------------------------------- limits ---

@pytest.mark.parametrize("offset, passes", [(0.049, True), (0.051, False)])
def test_input_level_just_past_the_slack(tmp_path, offset, passes):
    folder = good_run(tmp_path, supply=VDD - offset)
    if passes:
        measured(folder)
    else:
        with pytest.raises(MeasurementError, match="A reaches 1.1490 V, not the supply of 1.2 V"):
            measured(folder)


@pytest.mark.parametrize("levels, rail", [((0.101 * VDD, VDD), "VSS"), ((0.0, 0.899 * VDD), "VDD")])
def test_z_level_just_past_the_limit(tmp_path, levels, rail):
    with pytest.raises(MeasurementError, match=f"Z settles 10.10% of VDD from {rail}, more than 10%"):
        measured(good_run(tmp_path, z_levels=levels))


@pytest.mark.parametrize("levels", [(0.099 * VDD, VDD), (0.0, 0.901 * VDD)])
def test_z_level_just_inside_the_limit(tmp_path, levels):
    measured(good_run(tmp_path, z_levels=levels))


@pytest.mark.parametrize("share, passes", [(0.899, True), (0.901, False)])
def test_z_edge_just_past_the_window(tmp_path, share, passes):
    """Z must cross VDD/2 before 90% of the half-period of its edge."""
    delays = (Z_DELAY[0], share * HALF, Z_DELAY[2])
    folder = good_run(tmp_path, z=delays)
    if passes:
        assert measured(folder)["z"][1].delay == pytest.approx(share * HALF, rel=1e-6)
    else:
        with pytest.raises(MeasurementError, match="Z crosses 0.6 V as follows, not once rising: none"):
            measured(folder)


@pytest.mark.parametrize("creep, passes", [(0.55e-3, True), (0.65e-3, False)])
def test_carry_drift_just_past_the_limit(tmp_path, creep, passes):
    """CO may move by 0.2% of its level from 80% to 90% of the half-period.

    The falling edge here settles within a few picovolts by then, so the creep
    alone moves it.
    """
    table = wave_table(carry=(700e-9, 500e-9, 890e-9))
    start = crossing(1)
    early, late = start + timing.SETTLE_EARLY * HALF, start + timing.SETTLE_LATE * HALF
    share = np.clip((table[:, 0] - early) / (late - early), 0, 1) * (table[:, 0] < crossing(2) - RAMP)
    table[:, 3] -= creep * share / 2
    table[:, 4] += creep * share / 2
    folder = good_run(tmp_path, table)
    if passes:
        measured(folder)
    else:
        with pytest.raises(MeasurementError, match="carry: the output still moves by 0.6[0-9][0-9] mV"):
            measured(folder)


@pytest.mark.parametrize("ratio, passes", [(1.01, True), (0.99, False)])
def test_carry_swing_just_past_the_bound(tmp_path, ratio, passes):
    folder = good_run(tmp_path, carry_swing=(ratio * BOUND, ratio * BOUND))
    if passes:
        assert measured(folder)["rates"]["carry"] > 0
    else:
        with pytest.raises(MeasurementError, match="does not exceed 4\\*nn\\*UT"):
            measured(folder)


@pytest.mark.parametrize("current", [-CURRENT, 0.0])
def test_supply_not_drawn(tmp_path, current):
    with pytest.raises(MeasurementError, match="supply current of xdut is"):
        measured(good_run(tmp_path, current=current))


# ------------------------------------------------------------ missing edge ---

@pytest.mark.parametrize("columns, name", [((3, 4), "carry"), ((6, 5), "sum"), ((8, 7), "y")])
def test_missing_output_edge(tmp_path, columns, name):
    table = wave_table()
    stuck = table[:, 0] > 2.5 * HALF
    table[stuck, columns[0]], table[stuck, columns[1]] = VDD - 0.3, VDD
    with pytest.raises(MeasurementError, match=f"{name}: no output edge follows the rising input edge"):
        measured(good_run(tmp_path, table))


def test_missing_z_edge(tmp_path):
    table = wave_table()
    table[table[:, 0] > 2.5 * HALF, 9] = VDD
    with pytest.raises(MeasurementError, match="Z crosses 0.6 V as follows, not once falling: none"):
        measured(good_run(tmp_path, table))


def test_z_in_the_sense_of_a(tmp_path):
    table = wave_table()
    table[:, 9] = VDD - table[:, 9]
    with pytest.raises(MeasurementError, match="at the start Z is not the inverse of A"):
        measured(good_run(tmp_path, table))


def test_carry_in_the_wrong_sense(tmp_path):
    table = wave_table()
    table[:, [3, 4]] = table[:, [4, 3]]
    with pytest.raises(MeasurementError, match="carry: at the start the output differential"):
        measured(good_run(tmp_path, table))


def test_one_edge_only(tmp_path):
    table = wave_table()
    with pytest.raises(MeasurementError, match="no rising A edge after the first one"):
        measured(good_run(tmp_path, table[table[:, 0] < 1.9 * HALF]))


# -------------------------------------------------------------- the deck ---

def test_committed_deck_feeds_the_slice_alone(tmp_path):
    measured(good_run(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("vss stscl_nfit", "vss stscl_nfit\ncx vdds 0 1p", "cx on vdds, which feeds only fa_slice"),
    ("ck ckb vdd vss fa_slice", "ck ckb vdds vss fa_slice", "vdds feeds the fa_slice instances xdut, xload"),
    ("let islice = -i(vvdds)", "let islice = i(vvdds)", "no line 'let islice = -i(vvdds)'"),
])
def test_supply_wired_otherwise(tmp_path, old, new, message):
    failed(good_run(tmp_path, deck=deck_text(old=old, new=new)), message)


def test_row_current_against_the_deck(tmp_path):
    failed(good_run(tmp_path, deck=deck_text("100n")), "the run's deck sets iss to 1e-07 A")


# -------------------------------------------------------------- bad input ---

@pytest.mark.parametrize("absent", [bench.WAVE_FILE, bench.LOG_FILE, bench.DECK_FILE, nfit.SWEEP_FILE])
def test_post_without_file(tmp_path, absent):
    (good_run(tmp_path) / absent).unlink()
    failed(tmp_path, "no such file")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_post_without_setting(tmp_path, name):
    failed(good_run(tmp_path), name, **{name: None})


def test_truncated_rows(tmp_path):
    table = wave_table()
    good_run(tmp_path, table[:-300])
    write_log(tmp_path, len(table), len(exponential_sweep(NN, 25)[0]))
    failed(tmp_path, f"{len(table) - 300} rows, but the log reports {len(table)}")


@pytest.mark.parametrize("cut", [6, 100])
def test_truncated_line(tmp_path, cut):
    path = good_run(tmp_path) / bench.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    failed(tmp_path, "cut short")


def test_garbled_value(tmp_path):
    path = good_run(tmp_path) / bench.WAVE_FILE
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, "line 701 is not numeric")


def test_garbled_names(tmp_path):
    path = good_run(tmp_path) / bench.WAVE_FILE
    path.write_text(path.read_text().replace("v(xdut.y_n)", "v(xdut.yn)", 1))
    failed(tmp_path, "names line")


@pytest.mark.parametrize("column", [1, 3, 6, 9, 10])
def test_nan(tmp_path, column):
    table = wave_table()
    table[3000, column] = math.nan
    failed(good_run(tmp_path, table), "not finite")


def test_log_without_the_sweep(tmp_path):
    good_run(tmp_path)
    write_log(tmp_path, len(wave_table()))
    failed(tmp_path, "1 lines give the number of data rows, not 2")


# ------------------------------------------------ comparison with leaves ---

# Post logs of real runs at tt and 10 nA on the extracted netlists, and the
# run log of buf_timing, whose deck prints the buffer's supply current, each
# copied unchanged under a first line that names its command and run folder:
# the slice from
#   signoff sim signoff/stscl.toml slice --at iss=10n,100n -j 3 --out build/datasheet/slice
# and its leaves from
#   signoff sim signoff/stscl.toml fa delay buf_timing s2c --corner tt --at iss=10n --samples 0 -j 2 --out build/try/leaves
REAL_RUN  = ROOT / "tests" / "cases" / "slice_tt_10n"

# The converter's supply is static between edges, at its level for the
# state of Z, and each edge adds its charge over that, which is the s2c
# bench's edge energy over VDD. The slice's period holds one edge of each
# sense, with Z high for about one half-period and low for the other.
SUPPLY_CLOSE = 0.05


def post_log(name, log="post"):
    text = (REAL_RUN / f"{name}_{log}_log.txt").read_text()
    assert text.startswith(f"# {log}.log of 'signoff sim signoff/stscl.toml ")
    return text


def printed(name, log="post"):
    return {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", post_log(name, log))}


def numbers(pattern, name):
    return [float(word) for word in re.search(pattern, post_log(name), re.M).groups()]


def test_supply_against_the_leaves():
    """The slice's supply is the adder's, the buffer's and the converter's, each from its own bench."""
    slice_figures = printed("slice")
    start, end = numbers(r"^supply averaged over whole periods of A, from (\S+) to (\S+) us$", "slice")
    period = (end - start) * 1e-6
    high, rise = numbers(r"^rising edge: .* converter (\S+) nA static and (\S+) fJ$", "s2c")
    low, fall = numbers(r"^falling edge: .* converter (\S+) nA static and (\S+) fJ$", "s2c")
    converter = (high + low) / 2 * 1e-9 + (rise + fall) * 1e-15 / VDD / period
    adder = printed("delay")["supply_na"] * 1e-9
    buffer = printed("buf_timing", "run")["supply_na"] * 1e-9
    hand = adder + buffer + converter
    # 19.426 + 9.779 + 15.606 + 15.736 = 60.547 nA, against 61.574 nA measured
    assert hand == pytest.approx(60.547e-9, rel=1e-4)
    assert slice_figures["supply_na"] * 1e-9 == pytest.approx(hand, rel=SUPPLY_CLOSE)


def test_carry_swing_against_the_adder_bench():
    """The settled CO swing is the static one of the adder in the two states that the bench visits."""
    slice_figures, adder = printed("slice"), printed("fa")
    states = [numbers(rf"^state A B CI = {bits}: S \S+ mV, CO (\S+) mV$", "fa")[0] for bits in ("1 1 0", "0 1 0")]
    assert slice_figures["co_swing_mv"] == pytest.approx(min(states), rel=0.01)
    bound = 4 * adder["nn"] * nfit.thermal_voltage(25)
    assert slice_figures["co_swing_ratio"] == pytest.approx(min(states) * 1e-3 / bound, rel=0.01)


def test_rate_by_hand_from_the_real_run():
    slice_figures = printed("slice")
    rates = {}
    for name, pattern in (("carry", r"^carry at 10 nA: CO rises (\S+) ns after A rises, falls (\S+) ns after A falls, "
                                    r"settled swing (\S+) and (\S+) mV$"),
                          ("sum", r"^sum: S falls (\S+) ns after A rises, rises (\S+) ns after A falls, "
                                  r"settled swing (\S+) and (\S+) mV$")):
        rise, fall, high, low = numbers(pattern, "slice")
        rates[name] = timing.toggle_rate(min(high, low) * 1e-3, max(rise, fall) * 1e-9,
                                         4 * slice_figures["nn"] * nfit.thermal_voltage(25))
        assert slice_figures[f"{name}_rate_mhz"] * 1e6 == pytest.approx(rates[name], rel=1e-3), name
    assert slice_figures["rate_mhz"] * 1e6 == pytest.approx(min(rates.values()), rel=1e-3)


# A enters the carry tree at the bottom and CI on top, so the carry delay
# from A is longer than the delay bench's from CI. The run gives 961.87 ns
# against 806.29 ns, 1.19 times.
CARRY_RATIO = (1.0, 1.5)

# S carries the slice's wiring to the buffer, about twice the wiring of a
# lone adder, so the sum delay from A exceeds the delay bench's from CI.
# The run gives 907.34 ns against 572.38 ns, 1.59 times.
SUM_RATIO   = (1.2, 2.0)


def test_carry_delay_against_the_delay_bench():
    ratio = printed("slice")["co_delay_ns"] / printed("delay")["carry_delay_ns"]
    assert CARRY_RATIO[0] < ratio < CARRY_RATIO[1]


def test_sum_delay_against_the_delay_bench():
    ratio = printed("slice")["sum_delay_ns"] / printed("delay")["sum_delay_ns"]
    assert SUM_RATIO[0] < ratio < SUM_RATIO[1]


# The converter of the slice is driven from Y through the slice's wiring,
# whose edge is slower than that of the converter bench, so each converter
# stage is longer: 965.10 against 896.93 ns for Z falling and 745.53 against
# 637.27 ns for Z rising, 1.08 and 1.17 times. With the edges swapped the
# ratios would be 1.51 and 0.83.
CONVERTER_RATIO = (1.0, 1.3)

# With the sum delay of the delay bench (CI to S), the buffer delay of
# buf_timing and the converter delay of s2c, the leaves give 1530.9 ns for
# Z falling and 1280.2 ns for Z rising, against 2065.4 and 1892.2 ns in the
# slice, 1.35 and 1.48 times, because S and Y carry the slice's wiring.
LEAVES_RATIO = (1.2, 1.7)


def z_edges():
    """{sense of Z: (delay, A to S, S to Y, Y to Z)} in ns, as the slice's post log prints them."""
    pattern = r"^Z {} (\S+) ns after A \w+: A to S (\S+) ns, S to Y (\S+) ns, Y to Z (\S+) ns;"
    return {sense: numbers(pattern.format(sense), "slice") for sense in ("falls", "rises")}


def test_z_delay_is_the_slower_edge():
    found = z_edges()
    assert printed("slice")["z_delay_ns"] == pytest.approx(max(found["falls"][0], found["rises"][0]), rel=1e-4)
    for delay, *parts in found.values():
        assert sum(parts) == pytest.approx(delay, rel=1e-5)


def converter_delays():
    """{sense of Z: delay in ns} of the converter bench, whose Z follows its input."""
    pattern = r"^{} edge: input \S+ us, Z at VDD/2 \S+ us, delay (\S+) ns,"
    return {sense: numbers(pattern.format(edge), "s2c")[0] for sense, edge in (("rises", "rising"), ("falls", "falling"))}


def test_converter_stage_against_the_converter_bench():
    """Z falls after A rises, since S and Y follow A inverted, and the converter's Z then falls too."""
    found, converter = z_edges(), converter_delays()
    assert printed("s2c")["delay_worst_ns"] == pytest.approx(max(converter.values()), rel=1e-4)
    for sense in ("falls", "rises"):
        ratio = found[sense][3] / converter[sense]
        assert CONVERTER_RATIO[0] < ratio < CONVERTER_RATIO[1], sense


def test_z_delay_against_the_leaves():
    found, adder, converter = z_edges(), post_log("delay"), converter_delays()
    sums = re.search(r"(?m)^sum from CI at 10 nA: S falls (\S+) ns after CI rises, rises (\S+) ns after CI falls", adder)
    buffers = numbers(r"^rising edge: .* delay (\S+) ns, settled .*\nfalling edge: .* delay (\S+) ns, settled", "buf_timing")
    hand = {"falls": float(sums[1]) + buffers[1] + converter["falls"],
            "rises": float(sums[2]) + buffers[0] + converter["rises"]}
    assert printed("buf_timing")["delay_worst_ns"] == pytest.approx(max(buffers), rel=1e-3)
    assert hand["falls"] == pytest.approx(1530.9, rel=1e-4)
    for sense in hand:
        assert LEAVES_RATIO[0] < found[sense][0] / hand[sense] < LEAVES_RATIO[1], sense


# ------------------------------------------------ finer step, second run ---

# The same point run again with a four times finer step limit by
#   signoff sim signoff/stscl.toml slice --corner tt --at iss=10n --at steps=64000 -j 1 --out build/try/steps64k
# The delays, swings and rates move by under 0.01% and the supply current by
# 0.16%. With half the committed step count the supply current came out 2%
# low, which the bound on it catches.
FINE_CLOSE = {"co_swing_mv": 1e-3, "co_swing_ratio": 1e-3, "co_delay_ns": 1e-3, "sum_delay_ns": 1e-3,
              "z_delay_ns": 1e-3, "supply_na": 5e-3, "nn": 1e-4, "carry_rate_mhz": 1e-3, "sum_rate_mhz": 1e-3,
              "rate_mhz": 1e-3}


def test_second_simulation_with_finer_steps():
    coarse, fine = printed("slice"), printed("fine")
    assert set(coarse) == set(fine) == set(FINE_CLOSE)
    for name, close in FINE_CLOSE.items():
        assert coarse[name] == pytest.approx(fine[name], rel=close), name
