# ----------------------------------------------------------------------------
# test_liberty.py                  tests of the stscl_s2c Liberty characteriser
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from characterise import liberty, nfit, timing
from characterise.nfit import MeasurementError
from characterise.swing_load import run_ngspice
from test_nfit import write_table

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
TT        = liberty.Corner("tt", "tt", 1.2, 25.0)
FIXTURE   = liberty.Fixture(["xbias iref vswref VBP VBPL VBN VBN0 CK CKB VDD VSS stscl_bias",
                             "iref VDD iref 10n", "vswref vswref 0 {vdd-0.3}"],
                            10e-9, (0.3, 0.0), {"CK": "0", "CKB": "0"})
LOW, HIGH = 0.9, 1.2
STEP      = 0.2e-9

# The first eight lines of signoff's arcs decks of stscl_s2c, copied unchanged
# from build/signoff/stscl/models/stscl_s2c/CORNER/arcs1-0.sp after
#   signoff run signoff/stscl.toml --only liberty,arcs -v
SIGNOFF_HEADS = {"tt": ROOT / "tests" / "fixtures" / "signoff_arcs_tt_head.sp",
                 "ss": ROOT / "tests" / "fixtures" / "signoff_arcs_ss_head.sp"}


# ---------------------------------------------------------------- helpers ---

def wave(rising=True, delay=600e-9, slew=0.3e-9, start=100e-9, ramp=50e-9, stop=2e-6, static=(67e-9, 55e-9),
         pulse=0.0, charge=0.0):
    """Columns of an arc run: A ramps at start, Z ramps linearly through 50% delay after A's middle.

    The supply delivers the static power of each state, switching at A's
    middle, and an extra energy `pulse` spread over the Z ramp; va delivers
    `charge` during the A ramp.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    sign = 1 if rising else -1
    a = np.interp(time, [start, start + ramp], [LOW, HIGH] if rising else [HIGH, LOW])
    middle = start + ramp / 2
    full = slew / 0.6
    centre = middle + delay
    z = np.interp(time, [centre - full / 2, centre + full / 2], [0.0, TT.vdd] if rising else [TT.vdd, 0.0])

    before, after = (static[1], static[0]) if rising else (static[0], static[1])
    power = np.where(time < middle, before, after)
    power = power + np.where(np.abs(time - centre) <= full / 2, pulse / full, 0.0)
    current_a = np.where((time >= start) & (time <= start + ramp), -sign * charge / ramp, 0.0)
    zero = np.zeros_like(time)
    columns = [time, a, LOW + HIGH - a, z, current_a, -current_a, -power / TT.vdd, zero, zero, zero]
    return np.column_stack(columns)


def edge_of(table, rising, start=0.0):
    return liberty.measure_edge(table[:, 0], table[:, 1], table[:, 3], rising, TT, FIXTURE, start, table[-1, 0])


def point(op_delay, set_delay, op_slew=0.3e-9, set_slew=0.3e-9):
    found = liberty.Point(10e-9, 1.5e-15)
    for rising in (True, False):
        found.edges[("op", rising)] = liberty.Edge(rising, 0.0, op_delay, op_slew)
        found.edges[("set", rising)] = liberty.Edge(rising, 0.0, set_delay, set_slew)
    return found


def synthetic_library(rise=600e-9, fall=800e-9):
    """A library whose rise and fall delays grow by 1 ns for each slew row and 0.1 ns for each load column."""
    slews = [value * 1e-9 for value in liberty.SLEWS_NS]
    loads = [count * 1.5e-15 for count in liberty.LOAD_PINS]
    points = {}
    for row in range(len(slews)):
        for column in range(len(loads)):
            shift = row * 1e-9 + column * 0.1e-9
            found = liberty.Point(slews[row], loads[column])
            for rising, delay in ((True, rise), (False, fall)):
                for variant in liberty.VARIANTS:
                    found.edges[(variant, rising)] = liberty.Edge(rising, 0.0, delay + shift, 0.3e-9)
                found.energy[rising] = 200e-15
                for pin in ("A", "A_N"):
                    found.charge[(pin, rising)] = 1.2e-15
            points[(row, column)] = found
    drive = {10e-9: {"D rise": 377e-9, "D fall": 153e-9}, 100e-9: {"D rise": 35e-9, "D fall": 17e-9}}
    return liberty.Library(TT, FIXTURE, ["a.spice"], 329.0, slews, loads, points, {"high": 67e-9, "low": 55e-9},
                           drive, 1.0)


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing: run make and signoff extract signoff/stscl.toml first")
    return path


# ------------------------------------------------------------------ grid ---

def test_lookup_refuses_points_past_the_grid():
    slews, loads = liberty.grid(TT)
    rows = [[row * 10 + column for column in range(len(loads))] for row in range(len(slews))]
    assert liberty.lookup(rows, slews, loads, slews[-1], loads[0]) == 40
    assert liberty.lookup(rows, slews, loads, slews[0], loads[-1]) == 3
    for slew, load in ((slews[-1] * 1.0001, loads[0]), (slews[0] * 0.9999, loads[0]),
                       (slews[0], loads[-1] * 1.0001), (slews[0], loads[0] * 0.9999)):
        with pytest.raises(MeasurementError, match="not a point of the grid"):
            liberty.lookup(rows, slews, loads, slew, load)


def test_grid_covers_driving_edges_only_strictly_inside():
    slews = [value * 1e-9 for value in liberty.SLEWS_NS]
    assert liberty.covers(slews, [10.01e-9, 499.9e-9]) == (10.01e-9, 499.9e-9)
    for edges in ([9.99e-9, 200e-9], [20e-9, 500.01e-9], [10e-9, 200e-9]):
        with pytest.raises(MeasurementError, match="not inside the slew grid"):
            liberty.covers(slews, edges)


def test_verilog_delays_refuse_a_point_past_the_grid(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(liberty.liberty_text(synthetic_library(), ["a.spice"]))
    assert liberty.liberty_delays(path, 500.0, 4) == pytest.approx([604.3, 804.3])
    with pytest.raises(MeasurementError, match="not a point of the grid"):
        liberty.liberty_delays(path, 500.01, 1)
    with pytest.raises(MeasurementError, match="not a point of the grid"):
        liberty.liberty_delays(path, 200.0, 5)


# ---------------------------------------------------------------- worsts ---

@pytest.mark.parametrize("op, late", [(700e-9, 600e-9), (600e-9, 700e-9)])
def test_worst_takes_the_greater_delay_and_slew(op, late):
    found = point(op, late, op_slew=op * 1e-3, set_slew=late * 1e-3)
    for rising in (True, False):
        assert liberty.worst(found, "delay", rising) == 700e-9
        assert liberty.worst(found, "slew", rising) == pytest.approx(0.7e-9)


@pytest.mark.parametrize("first, second", [((700e-9, 600e-9), (650e-9, 600e-9)), ((650e-9, 600e-9), (700e-9, 600e-9))])
def test_history_finds_the_largest_difference(first, second):
    library = synthetic_library()
    library.points = {(0, 0): point(*first), (0, 1): point(*second)}
    share, key, _, faster = liberty.history(library)
    assert share == pytest.approx(1 - 600 / 700)
    assert key == ((0, 0) if first[0] == 700e-9 else (0, 1))
    assert faster == "set"


@pytest.mark.parametrize("rise, fall", [(600e-9, 800e-9), (800e-9, 600e-9)])
def test_rise_and_fall_keep_their_tables(tmp_path, rise, fall):
    path = tmp_path / "lib.lib"
    path.write_text(liberty.liberty_text(synthetic_library(rise, fall), ["a.spice"]))
    found = liberty.liberty_delays(path, 200.0, 1)
    assert found == pytest.approx([rise * 1e9 + 3, fall * 1e9 + 3])
    text = liberty.verilog_text("lib.lib", *found)
    assert f"(A => Z) = ({found[0]:.4f}, {found[1]:.4f});" in text


@pytest.mark.parametrize("rise_charge, fall_charge", [(1.2e-15, 1.5e-15), (1.5e-15, 1.2e-15)])
def test_pin_capacitance_keeps_its_senses(rise_charge, fall_charge):
    library = synthetic_library()
    row = min(range(len(library.slews)), key=lambda index: abs(library.slews[index] - liberty.SET_SLEW))
    library.points[(row, 0)].charge = {("A", True): rise_charge, ("A", False): -fall_charge,
                                       ("A_N", True): fall_charge, ("A_N", False): -rise_charge}
    assert liberty.capacitance(library, "A", True) == pytest.approx(rise_charge / 0.3)
    assert liberty.capacitance(library, "A", False) == pytest.approx(fall_charge / 0.3)
    assert liberty.capacitance(library, "A_N", True) == pytest.approx(fall_charge / 0.3)


# ------------------------------------------------------------ measurement ---

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("delay, slew", [(600e-9, 0.3e-9), (850e-9, 0.6e-9)])
def test_known_edge_recovered(rising, delay, slew):
    found = edge_of(wave(rising, delay, slew), rising)
    assert found.rising == rising
    assert found.input == pytest.approx(125e-9, rel=1e-6)
    assert found.delay == pytest.approx(delay, rel=1e-4)
    assert found.slew == pytest.approx(slew, rel=1e-3)


def test_edge_of_the_wrong_sense_fails():
    with pytest.raises(MeasurementError, match="not once rising"):
        edge_of(wave(False), True)


def test_output_that_never_switches_fails():
    table = wave(True)
    table[:, 3] = 0.0
    with pytest.raises(MeasurementError, match="not within 2% of 1.2 V"):
        edge_of(table, True)


def test_output_glitch_before_the_input_edge_fails():
    table = wave(True)
    table[(table[:, 0] > 50e-9) & (table[:, 0] < 60e-9), 3] = 0.5
    with pytest.raises(MeasurementError, match="leaves 0 V before"):
        edge_of(table, True)


def test_output_that_crosses_twice_fails():
    table = wave(True)
    bounce = (table[:, 0] > 1.0e-6) & (table[:, 0] < 1.1e-6)
    table[bounce, 3] = 0.1
    with pytest.raises(MeasurementError, match="times, not once rising"):
        edge_of(table, True)


@pytest.mark.parametrize("static", [(67e-9, 55e-9), (55e-9, 67e-9)])
@pytest.mark.parametrize("rising", [True, False])
def test_excess_energy_recovered(rising, static):
    load = 3e-15
    pulse = 200e-15 + (load * TT.vdd ** 2 if rising else 0.0)
    table = wave(rising, static=static, pulse=pulse)
    found = edge_of(table, rising)
    energy = liberty.excess_energy(table, found, TT, FIXTURE, {"high": static[0], "low": static[1]}, load)
    assert energy == pytest.approx(200e-15, rel=2e-3)


def test_energy_of_an_unsettled_run_fails():
    table = wave(True)
    found = edge_of(table, True)
    with pytest.raises(MeasurementError, match="has not settled"):
        liberty.excess_energy(table, found, TT, FIXTURE, {"high": 80e-9, "low": 55e-9}, 3e-15)


@pytest.mark.parametrize("rising", [True, False])
def test_input_charge_recovered(rising):
    table = wave(rising, charge=1.2e-15)
    sign = 1 if rising else -1
    assert liberty.input_charge(table, "A") == pytest.approx(sign * 1.2e-15, rel=1e-2)
    assert liberty.input_charge(table, "A_N") == pytest.approx(-sign * 1.2e-15, rel=1e-2)


def drive_wave(rise=377e-9, fall=153e-9, half=4e-6, step=1e-9):
    """Columns of a driving run: D rises at half and falls at 2*half, each with one pole; D_N mirrors it."""
    time = np.arange(0, 3 * half + step / 2, step)
    d = np.full(time.shape, LOW)
    for number, constant in ((1, rise / math.log(4)), (2, fall / math.log(4))):
        later = time >= number * half
        target = HIGH if number == 1 else LOW
        d[later] = target + (d[later][0] - target) * np.exp(-(time[later] - number * half) / constant)
    return np.column_stack([time, d, LOW + HIGH - d, np.zeros_like(time)])


@pytest.mark.parametrize("rise, fall", [(377e-9, 153e-9), (153e-9, 377e-9)])
def test_driving_edges_recovered(tmp_path, rise, fall):
    path = tmp_path / "drive.txt"
    write_table(path, liberty.DRIVE_NAMES, drive_wave(rise, fall))
    found = liberty.driving_edges(path, 4e-6)
    assert found["D rise"] == pytest.approx(rise, rel=1e-3)
    assert found["D_N fall"] == pytest.approx(rise, rel=1e-3)
    assert found["D fall"] == pytest.approx(fall, rel=1e-3)
    assert found["D_N rise"] == pytest.approx(fall, rel=1e-3)


def test_driving_edge_that_has_not_settled_fails(tmp_path):
    path = tmp_path / "drive.txt"
    write_table(path, liberty.DRIVE_NAMES, drive_wave(rise=3e-6))
    with pytest.raises(MeasurementError, match="still moves"):
        liberty.driving_edges(path, 4e-6)


# ----------------------------------------------------------------- input ---

def test_waveform_cut_inside_a_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, liberty.WAVE_NAMES, wave())
    path.write_text(path.read_text()[:-7])
    with pytest.raises(MeasurementError, match="cut short"):
        liberty.read_wave(path, liberty.WAVE_NAMES, 2e-6)


def test_waveform_that_ends_before_its_stop_time_fails(tmp_path):
    path = tmp_path / "run.txt"
    table = wave()
    write_table(path, liberty.WAVE_NAMES, table[table[:, 0] < 1.5e-6])
    with pytest.raises(MeasurementError, match="before the run's stop time"):
        liberty.read_wave(path, liberty.WAVE_NAMES, 2e-6)


@pytest.mark.parametrize("damage", ["nan", "1.2.3", "missing"])
def test_garbled_or_missing_waveform_fails(tmp_path, damage):
    path = tmp_path / "run.txt"
    write_table(path, liberty.WAVE_NAMES, wave())
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace(lines[40].split()[3], damage, 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        liberty.read_wave(path, liberty.WAVE_NAMES, 2e-6)


def test_static_figures_read(tmp_path):
    log = tmp_path / "static.log"
    log.write_text("all_high = 6.7e-08\nz_high = 1.19999\nall_low = 5.5e-08\nz_low = 7e-08\n")
    assert liberty.static_states(log, TT) == {"high": 6.7e-08, "low": 5.5e-08}


@pytest.mark.parametrize("text, message", [
    ("all_high = 6.7e-08\nz_high = 1.2\nall_low = 5.5e-08\n", "appears 0 times"),
    ("all_high = 6.7e-08\nz_high = 1.2\nall_low = nan\nz_low = 0\n", "not a finite number"),
    ("all_high = 6.7e-08\nall_high = 6.7e-08\nz_high = 1.2\nall_low = 5.5e-08\nz_low = 0\n", "appears 2 times"),
    ("all_high = 6.7e-08\nz_high = 0.3\nall_low = 5.5e-08\nz_low = 0\n", "not within 10% of 1.2 V"),
    ("all_high = 6.7e-08\nz_high = 1.2\nall_low = -5.5e-08\nz_low = 0\n", "deliver")])
def test_garbled_static_figures_fail(tmp_path, text, message):
    log = tmp_path / "static.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        liberty.static_states(log, TT)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        liberty.run_static(TT, FIXTURE, [netlist], tmp_path / "run")


# ---------------------------------------------------------- configuration ---

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_model_lines_are_those_of_signoff(corner):
    head = SIGNOFF_HEADS[corner].read_text().splitlines()[1:]
    ours = liberty.model_lines(liberty.read_corner(corner), kit_root=KIT)
    assert ours == [line.replace("/opt/pdk", str(KIT)) for line in head]


def test_unknown_corner_and_kit_fail():
    with pytest.raises(MeasurementError, match="0 corners named ff"):
        liberty.read_corner("ff")
    with pytest.raises(MeasurementError, match="no such folder"):
        liberty.model_lines(TT, kit_root=KIT.parent / "nokit")


def test_register_pin_capacitance_from_the_kit():
    assert liberty.pin_capacitance(liberty.read_corner("tt"), KIT) == pytest.approx(1.54954e-15)
    assert liberty.pin_capacitance(liberty.read_corner("ss"), KIT) == pytest.approx(1.46328e-15)


def test_kit_liberty_without_the_pin_capacitance_fails(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    text = (CASES / "liberty_kit_dfrbp.lib").read_text()
    (folder / liberty.KIT_LIBERTY["tt"]).write_text(text)
    assert liberty.pin_capacitance(TT, tmp_path) == pytest.approx(1.5e-15)
    (folder / liberty.KIT_LIBERTY["tt"]).write_text(text.replace("capacitance : 0.0015;", ""))
    with pytest.raises(MeasurementError, match="gives 0 capacitances"):
        liberty.pin_capacitance(TT, tmp_path)
    (folder / liberty.KIT_LIBERTY["tt"]).write_text(text.replace("nom_temperature : 25;", "nom_temperature : 27;"))
    with pytest.raises(MeasurementError, match="not 1.2 V and 25.0 C"):
        liberty.pin_capacitance(TT, tmp_path)


def test_fixture_of_the_configuration():
    fixture = liberty.read_fixture()
    assert fixture.iss == pytest.approx(10e-9)
    assert fixture.levels == (0.3, 0.0)
    assert any(line.endswith("stscl_bias") for line in fixture.lines)


@pytest.mark.parametrize("change, message", [
    (('iref VDD iref 10n\n', ''), "0 'iNAME VDD iref VALUE' lines"),
    (('A = ["vdd - 0.3", "vdd"]', 'A = ["vdd - 0.25", "vdd"]'), "not the same 0.3 V swing"),
    (('CK = "0"', 'CK = "low"'), "not a voltage")])
def test_damaged_fixture_fails(tmp_path, change, message):
    text = (ROOT / "signoff" / "stscl.toml").read_text()
    start = text.index('name    = "stscl_s2c"')
    end = text.index("[[cell]]", start)
    config = tmp_path / "stscl.toml"
    config.write_text(text[:start] + text[start:end].replace(*change, 1) + text[end:])
    with pytest.raises(MeasurementError, match=message):
        liberty.read_fixture(config)


def test_netlist_with_other_port_order_fails(tmp_path):
    text = extracted("stscl_s2c").read_text()
    netlist = tmp_path / "stscl_s2c.spice"
    netlist.write_text(text.replace(".subckt stscl_s2c A A_N Z", ".subckt stscl_s2c A_N A Z", 1))
    with pytest.raises(MeasurementError, match="not A A_N Z"):
        liberty.check_ports(netlist)


def test_lef_with_two_sizes_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  SIZE 32.640 BY 10.080 ;\nEND x\n")
    assert liberty.cell_area(lef) == pytest.approx(329.0112)
    lef.write_text("MACRO x\n  SIZE 32.640 BY 10.080 ;\n  SIZE 1 BY 1 ;\nEND x\n")
    with pytest.raises(MeasurementError, match="2 SIZE lines"):
        liberty.cell_area(lef)


# -------------------------------------------------------- hand calculation ---

def open_netlist(folder):
    """The extracted converter with Y, O and W as ports, so that a DC run can force them."""
    text = extracted("stscl_s2c").read_text()
    text = text.replace(".subckt stscl_s2c A A_N Z VBP VBPL VBN VBN0 CK CKB VDD VSS",
                        ".subckt s2c_open A A_N Z VBP VBPL VBN VBN0 CK CKB VDD VSS y o w", 1)
    text = text.replace(".ends stscl_s2c", ".ends s2c_open", 1)
    path = Path(folder) / "s2c_open.spice"
    path.write_text(text)
    return path


def stage_currents(folder):
    """Y swept with O and W forced: current into Y pulled up through MLP, out of it through MLN, and W."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = liberty.deck_head("output stage", TT, [open_netlist(folder), extracted("stscl_bias")], KIT)
    lines += [*liberty.supplies(TT, FIXTURE), "va a 0 1.2", "va_n a_n 0 0.9", "vsweep sweep 0 0"]
    for name, o, w in (("up", "0", "1.2"), ("down", "1.2", "0"), ("free", "0", None)):
        lines += [f"x{name} a a_n z{name} vbp vbpl vbn vbn0 ck ckb vdd vss y{name} o{name} w{name} s2c_open",
                  f"vo{name} o{name} 0 {o}", f"vy{name} y{name} f{name} 0", f"e{name} f{name} 0 sweep 0 1"]
        if w is not None:
            lines.append(f"vw{name} w{name} 0 {w}")
    lines += [".control", *liberty.ONE_THREAD, "set wr_singlescale", "set wr_vecnames", "dc vsweep 0 1.2 0.01"]
    for name, vector in (("up", "i(vyup)"), ("down", "i(vydown)"), ("free", "v(wfree)")):
        lines.append(f"wrdata {name}.txt {vector}")
    run_ngspice("\n".join(lines + ["quit", ".endc", ".end", ""]), folder, "stage.sp")

    up = nfit.read_table(folder / "up.txt", ("v-sweep", "i(vyup)"))
    down = nfit.read_table(folder / "down.txt", ("v-sweep", "i(vydown)"))
    free = nfit.read_table(folder / "free.txt", ("v-sweep", "v(wfree)"))
    return up[:, 0], up[:, 1], -down[:, 1], free[:, 1]


def y_capacitance(deck):
    """Wiring on Y and the gates of the feedback inverter, W*L*Cox."""
    _, body = timing.subcircuit(extracted("stscl_s2c"), "stscl_s2c")
    total = timing.wiring(body, "y", "")
    for words in body:
        if words[0].lower().startswith("x") and words[2].lower() == "y":
            family = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}[words[5].lower()]
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            area = liberty.spice_number(values["w"]) * liberty.spice_number(values["l"])
            total += area * timing.oxide_capacitance(deck, family)
    return total


# The two limit currents lie within a factor of 1.4 of each other, so a
# swapped edge moves the hand figure by 10% on the rising edge; the
# tolerance stays under that.
HAND_TOLERANCE = 0.09


def test_output_stage_against_a_hand_calculation(tmp_path):
    """Y moves from its rail to the feedback threshold in C*dV/I, with I the limit of MLP or MLN."""
    sweep, up, down, w = stage_currents(tmp_path / "dc")
    threshold = timing.crossings(sweep, w - sweep)[0][0]

    runs = [run for run in liberty.arc_runs(70e-9, 1.55e-15, TT, FIXTURE) if not run.set]
    for run in runs:
        run.stop = run.first + run.ramp + 1.3e-6
    probes = ("v(xdut.y)",)
    folder = tmp_path / "tran"
    folder.mkdir()
    cells = [extracted("stscl_s2c"), extracted("stscl_bias")]
    run_ngspice(liberty.arc_deck(runs, TT, FIXTURE, cells, KIT, probes), folder, "arcs.sp")
    capacitance = y_capacitance(folder / "arcs.sp")

    times, hands = {}, {}
    for run in runs:
        table = liberty.read_wave(folder / f"{run.name}.txt", liberty.WAVE_NAMES + probes, run.stop)
        time, y = table[:, 0], table[:, -1]
        leave = 0.05 * TT.vdd if run.rising else 0.95 * TT.vdd
        start = liberty.level_crossings(time, y, leave, 0, run.stop)[0][0]
        end = liberty.level_crossings(time, y, threshold, 0, run.stop)[0][0]
        times[run.rising] = end - start

        low, high = sorted((leave, threshold))
        inside = (sweep >= low) & (sweep <= high)
        hands[run.rising] = (sweep, up if run.rising else down, inside, high - low)

    for rising in (True, False):
        sweep_, current, inside, swing = hands[rising]
        hand = capacitance * swing / float(np.mean(current[inside]))
        other = hands[not rising]
        swapped = capacitance * swing / float(np.mean(other[1][other[2]]))
        assert times[rising] == pytest.approx(hand, rel=HAND_TOLERANCE), (rising, times[rising], hand)
        assert abs(times[rising] / swapped - 1) > HAND_TOLERANCE, (rising, times[rising], swapped)


def test_driving_edge_between_ramp_and_single_pole(tmp_path):
    """A buffer's falling output moves no faster than ISS/C and no slower than a linear load's RC."""
    cells = [extracted("stscl_s2c"), extracted("stscl_bias"), extracted("stscl_buf")]
    edges = liberty.run_drive(10e-9, TT, FIXTURE, cells, 1.55e-15, tmp_path, KIT)

    (tmp_path / "models.sp").write_text("\n".join(liberty.model_lines(TT, KIT)) + "\n")
    _, buffer = timing.subcircuit(extracted("stscl_buf"), "stscl_buf")
    _, converter = timing.subcircuit(extracted("stscl_s2c"), "stscl_s2c")
    oxide = timing.oxide_capacitance(tmp_path / "models.sp", "sg13g2_lv_nmos")
    node = timing.wiring(buffer, "Y", "") + timing.wiring(converter, "A", "")
    node += sum(area for _, area in timing.gate_area(converter, "A")) * oxide

    ramp = 0.6 * liberty.SWING * node / 10e-9
    single_pole = math.log(4) * liberty.SWING * node / 10e-9
    assert ramp < edges["D fall"] < single_pole, (edges, ramp, single_pole)
    assert not ramp < edges["D rise"] < single_pole
