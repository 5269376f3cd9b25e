# ----------------------------------------------------------------------------
# test_load_sweep.py               tests of the gate load sizing sweep
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from characterise import load_sweep, nfit
from characterise.load_sweep import Candidate
from characterise.nfit import MeasurementError

ROW = load_sweep.ROW


# ---------------------------------------------------------------- helpers ---

def spread(mean, sigma, count=300):
    """count values of exactly the given mean and sample standard deviation."""
    base = np.random.default_rng(7).standard_normal(count)
    base = (base - base.mean()) / base.std(ddof=1)
    return tuple(mean + sigma * base)


def write_values(path, values, row=ROW, drop=None, garble=None, twice=None):
    lines = ["row,where,value,unit,netlist", "fa_swing,tt iss=10n,2.06,,schematic"]
    for number, value in enumerate(values, 1):
        if number == drop:
            continue
        text = "x.yz" if number == garble else f"{value:.6f}"
        lines.append(f"{row},tt iss=10n sample {number},{text},,schematic")
        if number == twice:
            lines.append(f"{row},tt iss=10n sample {number},{text},,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ margin ---

@pytest.mark.parametrize("margin, holds", [(0.999, False), (1.001, True)])
def test_mean_less_three_and_a_half_sigma_just_under_and_over(margin, holds):
    sigma = 0.1
    one = Candidate(0.3, 0.6, spread(margin + 3.5 * sigma, sigma))
    assert one.margin == pytest.approx(margin, abs=1e-9)
    assert one.holds == holds


def test_statistics_of_a_draw():
    one = Candidate(0.3, 0.6, (1.0, 2.0, 3.0))
    assert (one.mean, one.sigma, one.least, one.area) == pytest.approx((2.0, 1.0, 1.0, 0.18))


# ------------------------------------------------------------------ choice ---

def test_the_least_area_that_holds_is_chosen_in_either_order():
    small = Candidate(0.15, 0.5, spread(1.3, 0.2))      # margin 0.6, fails
    middle = Candidate(0.3, 0.6, spread(1.8, 0.2))      # margin 1.1, holds
    large = Candidate(0.3, 1.0, spread(1.9, 0.1))       # margin 1.55, holds
    for order in ([small, middle, large], [large, middle, small]):
        assert load_sweep.choose(order) is middle


def test_equal_areas_take_the_shorter_load_in_either_order():
    short = Candidate(0.3, 0.5, spread(2.0, 0.1))
    long = Candidate(0.15, 1.0, spread(2.0, 0.1))
    assert load_sweep.choose([short, long]) is short
    assert load_sweep.choose([long, short]) is short


def test_no_candidate_that_holds_fails():
    with pytest.raises(MeasurementError, match="no candidate holds"):
        load_sweep.choose([Candidate(0.15, 0.13, spread(1.5, 0.3)), Candidate(0.3, 0.3, spread(1.6, 0.2))])


# ------------------------------------------------------------------ values ---

def test_every_sample_is_read(tmp_path):
    values = spread(1.8, 0.2, 30)
    assert load_sweep.read_samples(write_values(tmp_path / "values.csv", values), 30) == pytest.approx(values, abs=1e-6)


@pytest.mark.parametrize("change, message", [({"drop": 17}, "1 of 30 samples are missing, the first 17"),
                                             ({"garble": 3}, "not a number"),
                                             ({"twice": 5}, "sample 5 appears twice")])
def test_a_missing_garbled_or_doubled_sample_fails(tmp_path, change, message):
    path = write_values(tmp_path / "values.csv", spread(1.8, 0.2, 30), **change)
    with pytest.raises(MeasurementError, match=message):
        load_sweep.read_samples(path, 30)


def test_a_sample_past_the_count_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", spread(1.8, 0.2, 31))
    with pytest.raises(MeasurementError, match="sample 31 lies outside"):
        load_sweep.read_samples(path, 30)


def test_a_missing_or_headless_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        load_sweep.read_samples(tmp_path / "none.csv", 30)
    (tmp_path / "values.csv").write_text("sample 1,1.5\n")
    with pytest.raises(MeasurementError, match="header"):
        load_sweep.read_samples(tmp_path / "values.csv", 30)


def test_another_row_is_not_read(tmp_path):
    path = write_values(tmp_path / "values.csv", spread(1.8, 0.2, 30), row="fa_swing")
    with pytest.raises(MeasurementError, match="30 of 30 samples are missing"):
        load_sweep.read_samples(path, 30)


# ---------------------------------------------------------------- netlists ---

NETLIST = """* test
MSL   S     VBP   SP    S     sg13_lv_pmos m=1 w=150n l=130n ng=1
MSLN  S_N   VBP   SPN   S_N   sg13_lv_pmos m=1 w=150n l=130n ng=1
KSL   S     VBPL  VDD   S     sg13_lv_pmos m=1 w=150n l=2u   ng=1
"""


def test_only_the_named_loads_are_sized():
    text = load_sweep.sized(NETLIST, ("MSL", "MSLN"), 0.3, 0.6, "test.cdl")
    lines = text.splitlines()
    assert "w=300n l=600n" in lines[1] and "w=300n l=600n" in lines[2]
    assert lines[3] == NETLIST.splitlines()[3]


@pytest.mark.parametrize("netlist, message", [(NETLIST.replace("MSLN", "MXXX"), "MSLN appears 0 times"),
                                              (NETLIST + NETLIST.splitlines()[1] + "\n", "MSL appears 2 times"),
                                              (NETLIST.replace("l=130n ng=1\nMSLN", "ng=1\nMSLN"), "0 l= fields")])
def test_a_load_that_is_missing_doubled_or_garbled_fails(netlist, message):
    with pytest.raises(MeasurementError, match=message):
        load_sweep.sized(netlist, ("MSL", "MSLN"), 0.3, 0.6, "test.cdl")


def test_every_listed_load_of_the_project_is_sized(tmp_path):
    work = load_sweep.prepare(tmp_path / "copy", 0.3, 0.6)
    for name, devices in load_sweep.LOADS.items():
        for line in (work / name).read_text().splitlines():
            if line.split()[:1] and line.split()[0] in devices:
                assert "w=300n" in line and "l=600n" in line, line


@pytest.mark.parametrize("text", ["0.3x0.6,0.3", "0.3 by 0.6", ""])
def test_a_garbled_candidate_fails(text):
    with pytest.raises(MeasurementError, match="not WxL"):
        load_sweep.parse_candidates(text)


# ---------------------------------------------------------- hand estimate ---

# The 300-sample draws of the sweep, in its committed report, against the
# estimate from the load's threshold spread alone. Tails, pair and replica
# add spread the estimate leaves out, so it runs low, but a factor of 2 in
# either direction fails.
REPORT = Path(__file__).resolve().parent / "cases" / "load_sweep_report.txt"


def report_rows():
    text = REPORT.read_text().splitlines()
    nominal = {(float(w), float(l)): float(value) for _, w, l, value in
               (line.split() for line in text if line.startswith("nominal "))}
    rows = []
    for line in text:
        words = line.split()
        if len(words) == 8 and words[-1] in ("yes", "no"):
            w, l, _, mean, sigma = map(float, words[:5])
            rows.append((w, l, nominal[(w, l)], mean, sigma))
    return rows


def test_the_report_holds_every_candidate():
    assert [(w, l) for w, l, *_ in report_rows()] == [(0.15, 0.13), (0.3, 0.3), (0.3, 0.6), (0.3, 0.7),
                                                      (0.3, 0.8), (0.3, 1.0)]


@pytest.mark.parametrize("w, l, nominal, mean, sigma", report_rows())
def test_draw_against_the_threshold_spread(w, l, nominal, mean, sigma):
    estimate, spread = load_sweep.estimate(nominal, w, l, 1.4152, nfit.thermal_voltage(25))
    assert 0.6 < mean / estimate < 1.6
    assert 0.6 < sigma / spread < 1.6


def test_the_estimate_scales_with_the_load_area():
    """Sixteen times the area gives a quarter of the relative spread."""
    small_mean, small_sigma = load_sweep.estimate(2.0, 0.15, 0.13, 1.4, 0.0257)
    large_mean, large_sigma = load_sweep.estimate(2.0, 0.6, 0.52, 1.4, 0.0257)
    assert (small_sigma / small_mean) / (large_sigma / large_mean) == pytest.approx(4, rel=1e-9)
