# ----------------------------------------------------------------------------
# test_timing.py                   tests of the buffer delay and rate figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from characterise import nfit, timing
from characterise.nfit import MeasurementError
from test_nfit import exponential_sweep, schematic_run, write_sweep, write_table

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "characterise" / "timing.py"
DECK      = ROOT / "benches" / "buf_timing.sp"
CDL       = ROOT / "cells" / "stscl_buf" / "stscl_buf.cdl"
STANDIN   = ROOT / "tests" / "cases" / "swing_bias_standin.cdl"
KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
VDD       = 1.2
ISS       = 10e-9
HALF      = 20e-6
STEP      = HALF / 4000

# The files of the real run that the comparison below reads, copied unchanged
# from the run folder at tt, iss=10n of
#   signoff sim signoff/stscl.toml buf buf_timing --at iss=10n,100n -j 4 --out /tmp/timing/sim_real
# on the extracted netlists of stscl_buf, stscl_nfit and stscl_bias.
REAL_RUN  = ROOT / "tests" / "cases" / "timing_tt_10n"


# ---------------------------------------------------------------- helpers ---

def synthetic(rise=60e-9, fall=50e-9, high=0.3, low=0.3, edges=4, half=HALF, step=STEP):
    """Columns of timing_wave.txt: input edges every half-period, output settling with one pole.

    The output crosses zero exactly rise or fall after each input crossing, and
    settles at +high after a rising edge and at -low after a falling one.
    """
    time = np.arange(0, (edges + 1) * half + step / 2, step)
    ramp = half / 1000
    din = np.full(time.shape, -0.3)
    dout = np.full(time.shape, -low)
    level = -low
    for number in range(1, edges + 1):
        crossing = number * half + 3.5 * ramp
        rising = number % 2 == 1
        sign = 1 if rising else -1
        after = time >= crossing - ramp
        din[after] = sign * 0.3 * np.clip((time[after] - crossing) / ramp, -1, 1)

        target = high if rising else -low
        delay = rise if rising else fall
        constant = delay / math.log2((target - level) / target)
        later = time >= crossing
        dout[later] = target + (level - target) * 2 ** (-(time[later] - crossing) / constant)
        level = target

    supply = ISS * (1 + 0.05 * np.sin(math.pi * time / half))
    middle = VDD - 0.15
    return np.column_stack([time, middle + din / 2, middle - din / 2, middle + dout / 2, middle - dout / 2, supply])


def write_wave(folder, table):
    write_table(Path(folder) / timing.WAVE_FILE, timing.WAVE_NAMES, table)


def deck_log(rise, fall, supply=ISS * 1e9, **changes):
    figures = {"delay_rise_ns": rise * 1e9, "delay_fall_ns": fall * 1e9,
               "delay_ns": (rise + fall) / 2 * 1e9, "supply_na": supply} | changes
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


def kit_deck(folder):
    """The lines of run.sp that name the kit's models."""
    path = Path(folder) / timing.DECK_FILE
    path.write_text(f"* run at tt, 1.2 V, 25 C\n.lib {KIT}/cornerMOSlv.lib mos_tt\n")
    return path


def good_run(folder, rise=60e-9, fall=50e-9, **shape):
    """A run folder as the deck leaves it, with the real run's netlist."""
    folder = Path(folder)
    write_wave(folder, synthetic(rise, fall, **shape))
    (folder / timing.LOG_FILE).write_text(deck_log(rise, fall))
    write_sweep(folder / nfit.SWEEP_FILE, *exponential_sweep(1.4, 25))
    kit_deck(folder)
    shutil.copy(REAL_RUN / "cells.spice", folder / "cells.spice")
    return folder


def run_post(folder, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice"),
                    "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": str(VDD), "SIGNOFF_ISS": "10n"}
    environment = {key: value for key, value in (environment | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def bound(nn=1.4, temp=25):
    return 4 * nn * nfit.thermal_voltage(temp)


# ---------------------------------------------------------------- delays ---

@pytest.mark.parametrize("rise, fall", [(60e-9, 50e-9), (50e-9, 60e-9)])
def test_known_delays_recovered(rise, fall):
    found = timing.edges(synthetic(rise, fall))
    assert [edge.rising for edge in found] == [True, False, True, False]
    measured_rise, measured_fall = timing.measured_edges(found)
    assert measured_rise.rising and not measured_fall.rising
    assert measured_rise.delay == pytest.approx(rise, rel=1e-3)
    assert measured_fall.delay == pytest.approx(fall, rel=1e-3)
    assert measured_rise.input == pytest.approx(3 * HALF + 3.5 * HALF / 1000, abs=STEP / 100)


@pytest.mark.parametrize("high, low", [(0.31, 0.28), (0.28, 0.31)])
def test_least_swing_either_sense(high, low):
    found = timing.edges(synthetic(high=high, low=low))
    assert timing.least_swing(found) == pytest.approx(0.28, rel=1e-4)


def test_supply_over_whole_periods():
    table = synthetic()
    assert timing.mean_supply(table, timing.edges(table)) == pytest.approx(ISS, rel=1e-4)


def test_swapped_output_fails():
    table = synthetic()
    table[:, [3, 4]] = table[:, [4, 3]]
    with pytest.raises(MeasurementError, match="not in the input's sense"):
        timing.edges(table)


def test_missing_output_edge_fails():
    table = synthetic()
    stuck = table[:, 0] > 2.5 * HALF
    table[stuck, 3], table[stuck, 4] = VDD - 0.3, VDD
    with pytest.raises(MeasurementError, match="no output edge follows the rising input edge"):
        timing.edges(table)


def test_output_glitch_fails():
    table = synthetic()
    spike = (table[:, 0] > 1.5 * HALF) & (table[:, 0] < 1.5 * HALF + 10 * STEP)
    table[spike, 3], table[spike, 4] = table[spike, 4].copy(), table[spike, 3].copy()
    with pytest.raises(MeasurementError, match="not once in the same sense"):
        timing.edges(table)


def test_unsettled_output_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        timing.edges(synthetic(rise=HALF / 8, fall=HALF / 8))


def test_one_edge_of_a_sense_fails():
    with pytest.raises(MeasurementError, match="1 falling input edges"):
        timing.measured_edges(timing.edges(synthetic(edges=3)))


# ------------------------------------------------------------------- rate ---

def test_rate_by_hand():
    swing, delay = 0.3, 59.19e-9
    ratio = bound() / swing
    half = delay * math.log(2 / (1 - ratio)) / math.log(2)
    assert timing.toggle_rate(swing, delay, bound()) == pytest.approx(1 / (2 * half), rel=1e-9)
    assert timing.swing_after(delay, swing, delay) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("margin, reaches", [(0.999, False), (1.001, True)])
def test_rate_limit(margin, reaches):
    swing, delay = 0.3, 60e-9
    half = timing.least_half_period(swing, delay, bound())
    assert (timing.swing_after(half * margin, swing, delay) >= bound()) == reaches


@pytest.mark.parametrize("ratio, defined", [(0.999, False), (1.001, True)])
def test_swing_just_past_the_bound(ratio, defined):
    if defined:
        assert timing.toggle_rate(bound() * ratio, 60e-9, bound()) > 0
    else:
        with pytest.raises(MeasurementError, match="no toggle rate"):
            timing.toggle_rate(bound() * ratio, 60e-9, bound())


@pytest.mark.parametrize("rise, fall", [(60e-9, 50e-9), (50e-9, 60e-9)])
def test_rate_takes_the_slower_edge(tmp_path, rise, fall):
    result = timing.measure(good_run(tmp_path, rise, fall), 25, VDD, ISS, tmp_path / "cells.spice")
    assert result["worst"] == pytest.approx(60e-9, rel=1e-3)
    assert result["rate"] == pytest.approx(timing.toggle_rate(0.3, 60e-9, result["bound"]), rel=1e-3)


# ------------------------------------------------------- deck agreement ---

def test_deck_edges_swapped_fails(tmp_path):
    good_run(tmp_path)
    (tmp_path / timing.LOG_FILE).write_text(deck_log(50e-9, 60e-9))
    with pytest.raises(MeasurementError, match="delay_rise_ns"):
        timing.measure(tmp_path, 25, VDD, ISS, tmp_path / "cells.spice")


def test_deck_supply_disagrees_fails(tmp_path):
    good_run(tmp_path)
    (tmp_path / timing.LOG_FILE).write_text(deck_log(60e-9, 50e-9, supply=10.5))
    with pytest.raises(MeasurementError, match="supply_nA"):
        timing.measure(tmp_path, 25, VDD, ISS, tmp_path / "cells.spice")


@pytest.mark.parametrize("text, words", [
    (deck_log(60e-9, 50e-9, delay_fall_ns=None), "appears 0 times"),
    (deck_log(60e-9, 50e-9) + "delay_ns = 55\n", "appears 2 times"),
    (deck_log(60e-9, 50e-9, supply_na="nan"), "not a finite number"),
    (deck_log(60e-9, 50e-9, delay_ns="5.5e+O1"), "not a finite number"),
])
def test_bad_deck_figures(tmp_path, text, words):
    (tmp_path / timing.LOG_FILE).write_text(text)
    with pytest.raises(MeasurementError, match=words):
        timing.deck_figures(tmp_path / timing.LOG_FILE)


# -------------------------------------------------------------- bad waves ---

@pytest.mark.parametrize("cut", [7, 60])
def test_truncated_wave(tmp_path, cut):
    write_wave(tmp_path, synthetic())
    path = tmp_path / timing.WAVE_FILE
    text = path.read_text()
    path.write_text(text[:len(text) - cut])
    with pytest.raises(MeasurementError, match="cut short"):
        timing.read_wave(path)


def test_wave_cut_at_a_line(tmp_path):
    table = synthetic()
    write_wave(tmp_path, table[table[:, 0] < 3.5 * HALF])
    with pytest.raises(MeasurementError, match="1 falling input edges"):
        timing.measured_edges(timing.edges(timing.read_wave(tmp_path / timing.WAVE_FILE)))


def test_nan_in_wave(tmp_path):
    table = synthetic()
    table[5000, 3] = math.nan
    write_wave(tmp_path, table)
    with pytest.raises(MeasurementError, match="not finite"):
        timing.read_wave(tmp_path / timing.WAVE_FILE)


def test_garbled_wave(tmp_path):
    write_wave(tmp_path, synthetic())
    path = tmp_path / timing.WAVE_FILE
    path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(MeasurementError, match="not numeric"):
        timing.read_wave(path)


def test_wrong_columns(tmp_path):
    write_wave(tmp_path, synthetic())
    path = tmp_path / timing.WAVE_FILE
    path.write_text(path.read_text().replace("v(y_n)", "v(z_n)", 1))
    with pytest.raises(MeasurementError, match="names line"):
        timing.read_wave(path)


def test_time_going_back(tmp_path):
    table = synthetic()
    table[[100, 101], 0] = table[[101, 100], 0]
    write_wave(tmp_path, table)
    with pytest.raises(MeasurementError, match="does not rise"):
        timing.read_wave(tmp_path / timing.WAVE_FILE)


# ---------------------------------------------------------- load capacity ---

def test_schematic_netlist_has_no_load(tmp_path):
    (tmp_path / "cells.spice").write_text(CDL.read_text())
    with pytest.raises(MeasurementError, match="not an extracted one"):
        timing.load_capacitance(tmp_path / "cells.spice", kit_deck(tmp_path))


def test_netlist_without_the_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(MeasurementError, match="0 definitions of stscl_buf"):
        timing.load_capacitance(tmp_path / "cells.spice", kit_deck(tmp_path))


def test_unknown_gate_model(tmp_path):
    text = (REAL_RUN / "cells.spice").read_text().replace("Y_N A cs VSS sg13_lv_nmos", "Y_N A cs VSS nokit_nmos")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasurementError, match="nokit_nmos"):
        timing.load_capacitance(tmp_path / "cells.spice", kit_deck(tmp_path))


@pytest.mark.parametrize("deck, words", [
    ("* run at tt, 1.2 V, 25 C\n", "0 .lib lines"),
    (f"* run\n.lib {KIT}/cornerMOSlv.lib mos_nokit\n", "no section mos_nokit"),
])
def test_oxide_not_found(tmp_path, deck, words):
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasurementError, match=words):
        timing.oxide_capacitance(tmp_path / "run.sp", "sg13g2_lv_nmos")


def test_oxide_by_hand(tmp_path):
    (tmp_path / "run.sp").write_text(f".lib {KIT}/cornerMOSlv.lib mos_ss\n")
    # toxo 2.2404 nm, 1.04 times thicker at ss, epsroxo 3.9
    assert timing.oxide_capacitance(tmp_path / "run.sp", "sg13g2_lv_nmos") == pytest.approx(
        3.9 * 8.8541878128e-12 / (2.2404e-9 * 1.04), rel=1e-9)


# ------------------------------------------------------------ post script ---

def test_post_figures(tmp_path):
    done = run_post(good_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"swing_settled_mV", "delay_worst_ns", "cl_fF", "nn", "model_ratio", "rate_MHz"}
    fit = nfit.fit_slope(*nfit.read_sweep(tmp_path / nfit.SWEEP_FILE, VDD), 25)
    assert found["rate_MHz"] == pytest.approx(timing.toggle_rate(0.3, 60e-9, bound(fit.nn)) * 1e-6, rel=1e-3)
    assert found["model_ratio"] == pytest.approx(55e-9 / (math.log(2) * 0.3 * found["cl_fF"] * 1e-15 / ISS), rel=1e-3)


@pytest.mark.parametrize("absent", [timing.WAVE_FILE, timing.LOG_FILE, nfit.SWEEP_FILE, timing.DECK_FILE, "cells.spice"])
def test_post_without_file(tmp_path, absent):
    (good_run(tmp_path) / absent).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("name", ["SIGNOFF_ISS", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_post_without_setting(tmp_path, name):
    done = run_post(good_run(tmp_path), **{name: None})
    assert done.returncode != 0
    assert name in done.stderr


def test_post_swing_below_bound(tmp_path):
    done = run_post(good_run(tmp_path, high=0.14, low=0.14))
    assert done.returncode != 0
    assert "no toggle rate" in done.stderr
    assert not figures(done.stdout)


# ---------------------------------------------------------- deck on ngspice ---

def test_deck_on_schematic(tmp_path):
    """The deck's files are what the post reads; its own delays agree with the waveform's."""
    # The stand-in's ideal loops stall a transient, so each replica node gets 10 pF.
    damped = tmp_path / "standin.cdl"
    damped.write_text(re.sub(r"(?m)^\.ENDS", "CX X VSS 10p\nCREP REP VSS 10p\n.ENDS", STANDIN.read_text()))
    schematic_run(DECK, tmp_path, "tt", 25, VDD, [("iss", "100n")], [damped])
    table = timing.read_wave(tmp_path / timing.WAVE_FILE)
    found = timing.edges(table)
    rise, fall = timing.measured_edges(found)
    deck = timing.deck_figures(tmp_path / "run.log")
    assert rise.delay * 1e9 == pytest.approx(deck["delay_rise_ns"], rel=timing.DELAY_AGREEMENT)
    assert fall.delay * 1e9 == pytest.approx(deck["delay_fall_ns"], rel=timing.DELAY_AGREEMENT)
    assert deck["supply_na"] == pytest.approx(100, rel=0.02)
    assert timing.least_swing(found) == pytest.approx(0.3, abs=0.01)
    with pytest.raises(MeasurementError, match="not an extracted one"):
        timing.load_capacitance(tmp_path / "cells.spice", tmp_path / "run.sp")


# ------------------------------------------------- hand calculation, tt ---

# Capacitors of the extracted stscl_buf on each DUT output net: the DUT's own on
# Y (or Y_N) and the load buffer's on A (or A_N). One between the two nets of a
# pair counts twice, since the nets swing in opposite directions.
HAND_WIRING = {
    "Y":   ["Cw4", "Cw9", "Cw18", "Cw25", "Cw38", "Cw44", "Cw50", "Cw52", "Cw55", "Cw55", "Cw56",
            "Cw0", "Cw0", "Cw1", "Cw2", "Cw3", "Cw4", "Cw5", "Cw6"],
    "Y_N": ["Cw5", "Cw10", "Cw19", "Cw26", "Cw33", "Cw39", "Cw45", "Cw48", "Cw51", "Cw53", "Cw55", "Cw55", "Cw57",
            "Cw0", "Cw0", "Cw7", "Cw8", "Cw9", "Cw10", "Cw11"],
}
# The load's input gate: one sg13_lv_nmos of w=0.5u l=0.13u on each of A and A_N,
# with the kit's tt oxide of toxo = 2.2404 nm and epsroxo = 3.9, about 1.0 fF.
HAND_GATE = 0.5e-6 * 0.13e-6 * 3.9 * 8.8541878128e-12 / 2.2404e-9

# The hand model leaves out the junction and overlap capacitances of the DUT's
# own devices, which lengthen the delay, and takes the whole W*L*Cox for the
# load gate, which weak inversion does not reach. The measured delay must
# therefore lie near the model, within these bounds, which a factor of 2 either
# way or an edge taken from the wrong half-period leaves.
MODEL_LOW  = 0.85
MODEL_HIGH = 1.4


def real_run_figures():
    found = {}
    for name in ("run_log.txt", "post_log.txt"):
        found |= {key.lower(): float(value) for key, value in
                  re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)\s*$", (REAL_RUN / name).read_text())}
    return found


def hand_load():
    text = (REAL_RUN / "cells.spice").read_text()
    body = text[text.index(".subckt stscl_buf"):text.index(".ends stscl_buf")]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(Cw\d+) \S+ \S+ (\S+)$", body)}
    return {net: sum(values[name] for name in names) + HAND_GATE for net, names in HAND_WIRING.items()}


def test_hand_wiring_lists():
    """Every listed capacitor touches the net that it is listed for, on the DUT or the load side."""
    text = (REAL_RUN / "cells.spice").read_text()
    body = text[text.index(".subckt stscl_buf"):text.index(".ends stscl_buf")]
    nodes = {name: {first, second} for name, first, second in re.findall(r"(?m)^(Cw\d+) (\S+) (\S+) \S+$", body)}
    for net, names in HAND_WIRING.items():
        load_input = "A" if net == "Y" else "A_N"
        assert all(net in nodes[name] or load_input in nodes[name] for name in names)
        touching = {name for name, ends in nodes.items() if net in ends or load_input in ends}
        assert touching == set(names)


def test_delay_against_hand_model():
    measured = real_run_figures()
    load = hand_load()
    swing = measured["swing_settled_mv"] * 1e-3
    hand = {net: math.log(2) * swing * capacitance / ISS for net, capacitance in load.items()}
    mean_hand = (hand["Y"] + hand["Y_N"]) / 2

    for edge in ("delay_rise_ns", "delay_fall_ns", "delay_ns"):
        assert MODEL_LOW < measured[edge] * 1e-9 / mean_hand < MODEL_HIGH, edge
    assert measured["cl_ff"] == pytest.approx((load["Y"] + load["Y_N"]) / 2 * 1e15, rel=1e-3)
    assert measured["model_ratio"] == pytest.approx(measured["delay_ns"] * 1e-9 / mean_hand, rel=2e-3)


def test_supply_and_rate_by_hand():
    measured = real_run_figures()
    assert measured["supply_na"] == pytest.approx(ISS * 1e9, rel=0.10)
    worst = max(measured["delay_rise_ns"], measured["delay_fall_ns"]) * 1e-9
    limit = bound(measured["nn"]) / (measured["swing_settled_mv"] * 1e-3)
    half = worst * math.log(2 / (1 - limit)) / math.log(2)
    assert measured["rate_mhz"] == pytest.approx(1 / (2 * half) * 1e-6, rel=2e-3)
