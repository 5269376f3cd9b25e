# ----------------------------------------------------------------------------
# test_supply.py                   tests of the supply current figures
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from characterise import supply
from characterise.nfit import MeasurementError

ROOT     = Path(__file__).resolve().parent.parent
ISS      = 10e-9


# ---------------------------------------------------------------- helpers ---

def write_deck(folder, *lines, control=("let ia = -i(vvdda)",)):
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(["* supply test deck", *lines, ".control", *control, ".endc", ".end"]) + "\n")
    return path


GOOD = ("vvdd   vdd   0   1.2",
        "vvdda  vdda  0   1.2",
        "xa     in out vdda 0 stscl_buf",
        "xb     out z  vdd  0 stscl_buf")


def check(path):
    supply.check_supply(path, "vdda", "vvdda", "xa", "stscl_buf", "ia")


# ------------------------------------------------------------------- deck ---

def test_own_supply_accepted(tmp_path):
    check(write_deck(tmp_path, *GOOD))


def test_continued_instance_line(tmp_path):
    check(write_deck(tmp_path, *GOOD[:2], "xa     in out", "+ vdda 0 stscl_buf", GOOD[3]))


@pytest.mark.parametrize("lines, message", [
    ((*GOOD[:3], "xb     out z  vdda 0 stscl_buf"), "vdda feeds the stscl_buf instances xa, xb, not xa alone"),
    ((*GOOD[:3], GOOD[3], "ileak  vdda  0   1n"), "ileak on vdda, which feeds only stscl_buf"),
    ((*GOOD[:3], "xc     vdda  z  vdd 0 sg13_lv_nmos w=1u l=1u"), "xc on vdda, which feeds only stscl_buf"),
    ((GOOD[0], "vvdda  vdda  vdd 0", *GOOD[2:]), "vvdda is not one voltage source from vdda to 0"),
    ((GOOD[0], *GOOD[2:]), "vvdda is not one voltage source from vdda to 0"),
    ((*GOOD[:2], "xa     in out vdd 0 stscl_buf", GOOD[3]), "vdda feeds the stscl_buf instances none, not xa alone"),
])
def test_supply_wired_otherwise(tmp_path, lines, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        check(write_deck(tmp_path, *lines))


@pytest.mark.parametrize("control", [(), ("let ia = i(vvdda)",), ("let ib = -i(vvdda)",), ("* let ia = -i(vvdda)",)])
def test_current_column_not_the_negated_source(tmp_path, control):
    with pytest.raises(MeasurementError, match=re.escape("no line 'let ia = -i(vvdda)'")):
        check(write_deck(tmp_path, *GOOD, control=control))


def test_deck_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        check(tmp_path / "run.sp")


# ---------------------------------------------------------------- figures ---

def test_window_mean_by_hand():
    """A ramp from 0 to 4 over 0 to 4 s averages 2.5 from 1 to 4 s, the window ends interpolated."""
    time = np.array([0.0, 2.0, 4.0])
    assert supply.window_mean(time, time.copy(), 1.0, 4.0) == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-1.0, 2.0), (1.0, 4.5), (2.0, 2.0)])
def test_window_outside_the_run(start, end):
    time = np.array([0.0, 2.0, 4.0])
    with pytest.raises(MeasurementError, match="does not lie inside the run"):
        supply.window_mean(time, time.copy(), start, end)


def test_held_current_reads_the_last_tenth():
    time = np.linspace(0, 100e-6, 1001)
    current = np.where(time < 80e-6, 5e-9, 1e-10)
    assert supply.held_current("xa", time, current, 100e-6, 100e-6) == pytest.approx(1e-10, rel=1e-9)


@pytest.mark.parametrize("drift, settled", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_held_current_just_past_the_drift(drift, settled):
    """The last tenth of the hold against the tenth before it, a step between the two."""
    time = np.linspace(0, 100e-6, 1001)
    current = np.where(time <= 90e-6, 1e-10 * (1 + drift), 1e-10)
    current[900] = 1e-10 * (1 + drift / 2)
    if settled:
        assert supply.held_current("xa", time, current, 100e-6, 100e-6) == pytest.approx(1e-10, rel=0.01)
    else:
        with pytest.raises(MeasurementError, match="supply current of xa moves from .* so it has not settled"):
            supply.held_current("xa", time, current, 100e-6, 100e-6)


@pytest.mark.parametrize("currents, name", [({"hi": 1.0, "lo": 2.0}, "lo"), ({"hi": 2.0, "lo": 1.0}, "hi")])
def test_greatest_in_both_orders(currents, name):
    assert supply.greatest(currents) == (name, 2.0)


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_current_not_drawn(current):
    with pytest.raises(MeasurementError, match="not a current drawn from the supply"):
        supply.positive("xa", current)


# ----------------------------------------------- hand calculation, tt 10n ---

# The post logs of the four benches at tt and 10 nA, copied unchanged from
# the run folders spec/BENCH/tt_iss_10n of
#   signoff sim signoff/stscl.toml bias keep hold --at iss=10n,100n --samples 0 -j 2 --out build/final/cells
#   signoff sim signoff/stscl.toml delay -j 2 --out build/final/delay
# on the extracted netlists, each under a line naming its run.
REAL_RUN = ROOT / "tests" / "cases" / "supply_tt_10n"

# Branches of stscl_bias that VDD feeds, in ISS: the ISS copy into the
# mirror (MCT, MCP, MCD), the mirror's tenth into the keeper tails (MCO),
# the gate half replica (MGL, MGP, MGT), the VBP amplifier's tail, half the
# width of a gate tail at its length (MGS), the keeper half replica (MLL,
# MLT) and the VBPL amplifier's tail of keeper tail size (MLS). IREF enters
# through its own pin.
BIAS_BRANCHES = (1, 1 / 10, 1, 1 / 2, 1 / 100, 1 / 100)

# Each comparison accepts 10%, which fails a factor of 2 either way.
CLOSE         = (0.9, 1.1)


def real_figures(bench):
    text = (REAL_RUN / f"{bench}_post_log.txt").read_text()
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_adder_supply_against_bias_currents():
    """Two gate tails and two keeper tails, each as the bias bench measured it at the same point.

    The bias bench prints the size of the tail error and not its sign, so
    the tail lies at either end of that error.
    """
    bias, adder = real_figures("bias"), real_figures("delay")
    error, keeper = bias["tail_error_pct"] / 100, ISS / bias["keeper_ratio"]
    low, high = 2 * ISS * (1 - error) + 2 * keeper, 2 * ISS * (1 + error) + 2 * keeper
    assert CLOSE[0] * low < adder["supply_na"] * 1e-9 < CLOSE[1] * high


def test_held_supply_against_two_keepers():
    """The held adder draws what its two keepers draw, each as the keep bench measured a lone keeper."""
    keeper, held = real_figures("keep"), real_figures("hold")
    assert CLOSE[0] < held["supply_na"] / (2 * keeper["supply_na"]) < CLOSE[1]


def test_keeper_supply_against_the_keeper_tail():
    keeper, bias = real_figures("keep"), real_figures("bias")
    assert CLOSE[0] < keeper["supply_na"] * 1e-9 / (ISS / bias["keeper_ratio"]) < CLOSE[1]


def test_bias_supply_against_its_branches():
    bias = real_figures("bias")
    assert CLOSE[0] < bias["supply_na"] * 1e-9 / (ISS * sum(BIAS_BRANCHES)) < CLOSE[1]
