# ----------------------------------------------------------------------------
# test_datasheet.py                tests of the datasheet table generator
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from characterise import datasheet

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "characterise" / "datasheet.py"
CASES   = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- helpers ---

def unpack(name, folder):
    """Write out the files of a case, each begun by a '=== PATH' line."""
    folder = Path(folder)
    path, lines = None, []

    def flush():
        if path:
            target = folder / path
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("".join(line + "\n" for line in lines))

    for line in (CASES / name).read_text().splitlines():
        if line.startswith("=== "):
            flush()
            path, lines = line[4:], []
        elif path:
            lines.append(line)
    flush()
    return folder


def sim_folder(tmp_path):
    return unpack("datasheet_sim.txt", tmp_path / "stscl.sim.buf+buf_timing")


def run_folder(tmp_path):
    return unpack("datasheet_run.txt", tmp_path / "stscl")


def cells_folder(tmp_path):
    return unpack("datasheet_cells.txt", tmp_path / "stscl.sim.keep+fa+hold")


def delay_folder(tmp_path):
    return unpack("datasheet_delay.txt", tmp_path / "stscl.sim.delay")


def coupling_folder(tmp_path):
    return unpack("datasheet_coupling.txt", tmp_path / "stscl.sim.coupling+coupling_buf+coupling_keep")


def bias_folder(tmp_path):
    return unpack("datasheet_bias.txt", tmp_path / "stscl.sim.bias")


def pending_file(tmp_path, *rows):
    """A pending list that holds the given rows and nothing else of the library's."""
    path = tmp_path / "pending"
    path.write_text("# a pending list for the test\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


# Figures of one converter run as its deck and its post script print them,
# for tt at 10 nA; the other points scale them as S2C_POINTS gives.
S2C_DECK = {"limit_p_ratio": 2.557, "limit_n_ratio": 3.099, "delay_rise_ns": 615.65, "delay_fall_ns": 846.41,
            "trans_rise_ns": 0.29673, "trans_fall_ns": 0.19439, "static_high_na": 20.437, "static_low_na": 10.805,
            "supply_na": 61.909, "reg_supply_na": 3.1384, "energy_rise_fj": 205.37, "energy_fall_fj": 239.89,
            "plain_rise_fj": 213.93, "plain_fall_fj": 434.03}
S2C_POST = {"z_low_pct": 7.17e-06, "z_high_pct": -1.63e-06, "delay_worst_ns": 846.41, "transition_worst_ns": 0.2967,
            "transition_ratio": 0.1183, "energy_fJ": 222.7, "plain_energy_fJ": 324, "energy_ratio": 1.4551}
S2C_POINTS = {("tt", "10n"): 1, ("tt", "100n"): 2, ("ss", "10n"): 3, ("ss", "100n"): 4}


def s2c_folder(tmp_path):
    """A signoff sim folder of bench s2c at both corners and both tail currents."""
    folder = tmp_path / "stscl.sim.s2c"
    (folder / "spec" / "s2c").mkdir(parents=True)
    (folder / ".signoff").write_text("")
    for (corner, iss), scale in S2C_POINTS.items():
        run = folder / "spec" / "s2c" / f"{corner}_iss_{iss}"
        run.mkdir()
        vdd = "1.2 V, 25 C" if corner == "tt" else "1.08 V, 125 C"
        (run / "run.sp").write_text(f"* run at {corner}, {vdd}\n.param iss={iss}\n")
        (run / "cells.spice").write_text("* stscl_s2c, extracted by Magic\n.subckt stscl_s2c A A_N Z\n.ends\n")
        (run / "post.log.cmd").write_text("cd /work/main && python3 characterise/s2c.py\n")
        (run / "run.log").write_text("".join(f"{name} = {value * scale:.6g}\n" for name, value in S2C_DECK.items()))
        (run / "post.log").write_text("".join(f"{name} = {value * scale:.6g}\n" for name, value in S2C_POST.items()))
    return folder


# Figures of one slice run as its post script prints them, for tt at 10 nA;
# the other points scale them as S2C_POINTS gives.
SLICE_POST = {"co_swing_mV": 295.65, "co_swing_ratio": 2.0328, "co_delay_ns": 961.87, "sum_delay_ns": 907.34,
              "z_delay_ns": 2065.4, "supply_nA": 61.574, "nn": 1.4152, "carry_rate_MHz": 0.24509,
              "sum_rate_MHz": 0.27412, "rate_MHz": 0.24509}


def slice_folder(tmp_path):
    """A signoff sim folder of bench slice at both corners and both tail currents."""
    folder = tmp_path / "stscl.sim.slice"
    (folder / "spec" / "slice").mkdir(parents=True)
    (folder / ".signoff").write_text("")
    for (corner, iss), scale in S2C_POINTS.items():
        run = folder / "spec" / "slice" / f"{corner}_iss_{iss}"
        run.mkdir()
        vdd = "1.2 V, 25 C" if corner == "tt" else "1.08 V, 125 C"
        (run / "run.sp").write_text(f"* run at {corner}, {vdd}\n.param iss={iss}\n.param iss    = 10n\n"
                                    f".param iss={iss}\n")
        (run / "cells.spice").write_text("* fa_slice, extracted by Magic\n.subckt fa_slice A A_N Z\n.ends\n")
        (run / "post.log.cmd").write_text("cd /work/main && python3 characterise/slice.py\n")
        (run / "run.log").write_text("No. of Data Rows : 26052\nNo. of Data Rows : 241\n")
        (run / "post.log").write_text("".join(f"{name} = {value * scale:.6g}\n" for name, value in SLICE_POST.items()))
    return folder


def generate(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT, capture_output=True, text=True)


def table_rows(text, tables=1, which=0):
    """The body rows of one of the simple tables, as lists of cells, which stand two spaces apart at least."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("   ")]
    rules = [number for number, line in enumerate(lines) if set(line) <= {"=", " "}]
    assert len(rules) == 3 * tables, text
    body = lines[rules[3 * which + 1] + 1:rules[3 * which + 2]]
    return [[cell.strip() for cell in line.split("  ") if cell.strip()] for line in body]


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------- tables ---

def test_buffer_table(tmp_path):
    output = tmp_path / "doc" / "stscl_buf_table.rst"
    done = generate("stscl_buf", sim_folder(tmp_path), coupling_folder(tmp_path), "-o", output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert table_rows(text, 2, 0) == [
        ["tt", "10",  "299.8", "10.00", "58.05", "4.315", "2.062"],
        ["tt", "100", "299.9", "99.96", "5.733", "43.85", "2.062"],
        ["ss", "10",  "299.3", "10.00", "60.4",  "3.57",  "1.699"],
        ["ss", "100", "299.6", "99.96", "5.923", "36.6",  "1.701"],
    ]
    caption = next(line for line in text.splitlines() if line.startswith(".. table::"))
    assert "signoff sim of configuration stscl, not a sign-off" in caption
    assert "Bench buf gives swing and swing ratio" in caption
    assert "bench buf_timing gives supply current, delay and rate" in caption
    assert "on extracted netlists." in caption
    assert "D(t_min) = 4·nn·UT" in text
    assert text.startswith(".. Generated by characterise/datasheet.py")


def test_slope_table_from_report(tmp_path):
    folder = run_folder(tmp_path)
    done = generate("stscl_nfit", folder / "report.json")
    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout) == [["tt", "1.4152"], ["ss", "1.2837"]]
    assert "signoff run of configuration stscl (SIGNOFF OPEN)" in done.stdout


def test_corners_asked_for(tmp_path):
    done = generate("stscl_nfit", run_folder(tmp_path) / "report.json", "--corners", "ss")
    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout) == [["ss", "1.2837"]]


def test_schematic_cell_named(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf/ss_iss_100n/cells.spice", "* stscl_bias, extracted by Magic\n", "")
    done = generate("stscl_buf", folder, coupling_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "except stscl_bias, simulated from the schematic" in done.stdout


def test_keeper_table(tmp_path):
    done = generate("stscl_keep", cells_folder(tmp_path), coupling_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout, 2, 0) == [
        ["tt", "10",  "300.5", "299.9", "2.062", "0.1087"],
        ["tt", "100", "297.2", "297.6", "2.044", "1.034"],
        ["ss", "10",  "267.9", "267.4", "1.518", "0.1032"],
        ["ss", "100", "303.7", "303.1", "1.721", "0.9302"],
    ]
    caption = next(line for line in done.stdout.splitlines() if line.startswith(".. table::"))
    assert "signoff sim of configuration stscl, not a sign-off" in caption
    assert "Bench keep gives held high, held low, hold ratio and supply current, on extracted netlists." in caption


def test_bias_table(tmp_path):
    done = generate("stscl_bias", bias_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout) == [
        ["tt", "10",  "1.96", "90.9",  "0.59", "88.7",  "26.07"],
        ["tt", "100", "2.27", "93.7",  "0.61", "--",    "256.4"],
        ["ss", "10",  "0.27", "98.3",  "5.04", "204.8", "25.65"],
        ["ss", "100", "2.59", "106.0", "2.13", "--",    "250.0"],
    ]
    assert ("Bench bias gives tail error, keeper ratio, swing error, settling and supply current, "
            "on extracted netlists.") in done.stdout
    assert "It leaves out IREF, which has its own source" in done.stdout


def test_adder_table(tmp_path):
    output = tmp_path / "doc" / "stscl_fa_table.rst"
    done = generate("stscl_fa", cells_folder(tmp_path), delay_folder(tmp_path), coupling_folder(tmp_path), "-o", output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert table_rows(text, 4, 0) == [
        ["tt", "10",  "297.2", "2.044", "2.057", "943.5", "1612", "0.2655"],
        ["tt", "100", "300.2", "2.064", "2.042", "93.56", "160.2", "2.671"],
        ["ss", "10",  "275.5", "1.564", "1.466", "1028",  "1750", "0.2202"],
        ["ss", "100", "278.4", "1.580", "1.711", "102.3", "175.9", "2.204"],
    ]
    assert table_rows(text, 4, 1) == [
        ["tt", "10",  "20.21", "0.2226", "10.123", "34.34", "1.331", "1.015"],
        ["tt", "100", "202.1", "2.070",  "--",     "34.34", "1.306", "1.022"],
        ["ss", "10",  "20.10", "0.2122", "10.045", "34.27", "1.555", "1.015"],
        ["ss", "100", "201.1", "1.865",  "--",     "34.27", "1.530", "1.023"],
    ]
    assert table_rows(text, 4, 2) == [
        ["tt", "10",  "2.057", "2.069", "1.723", "+59.5",  "10.8"],
        ["tt", "100", "2.055", "2.042", "1.697", "+54.5",  "6.5"],
        ["ss", "10",  "1.479", "1.466", "1.206", "+104.4", "18.4"],
        ["ss", "100", "1.711", "1.724", "1.176", "-98.7",  "6.7"],
    ]
    captions = [line for line in text.splitlines() if line.startswith(".. table::")]
    assert len(captions) == 4
    assert all(caption.count("signoff sim of configuration stscl, not a sign-off") == 2 for caption in captions[:2])
    assert ("Bench hold gives unloaded, loaded, least in hold, common-mode jump and bias step, "
            "on extracted netlists.") in captions[2]
    assert "stscl.sim.keep+fa+hold on " in captions[0] and "stscl.sim.delay on " in captions[0]
    assert ("Bench fa gives swing and swing ratio, bench hold gives held swing ratio, and bench delay "
            "gives carry delay, sum delay and rate, on extracted netlists.") in captions[0]
    assert ("Bench delay gives supply current, decade ratio, CL, model ratio and supply ratio, and bench hold "
            "gives held current, on extracted netlists.") in captions[1]
    assert "The decade ratio is measured at 10 nA only." in text
    assert "from the run at the bench's own ISS of 10 nA" in text
    assert "Rate is a single-pole estimate from the measured delays, not a measured toggle." in text
    assert "the path from CI through the bottom level of\nthe sum tree" in text


def test_converter_tables(tmp_path):
    done = generate("stscl_s2c", s2c_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    text = done.stdout
    lines = [line.strip() for line in text.splitlines() if line.startswith("   ")]
    rules = [number for number, line in enumerate(lines) if set(line) <= {"=", " "}]
    assert len(rules) == 6, text
    first = [line.split() for line in lines[rules[1] + 1:rules[2]]]
    second = [line.split() for line in lines[rules[4] + 1:rules[5]]]
    assert first[0] == ["tt", "10", "0.00", "0.00", "615.6", "846.4", "0.297", "0.194", "0.118"]
    assert first[3] == ["ss", "100", "0.00", "0.00", "2462.6", "3385.6", "1.187", "0.778", "0.473"]
    assert second[0] == ["tt", "10", "61.9", "10.8", "20.4", "3.14", "222.7", "324.0", "1.455", "2.557", "3.099"]
    assert [row[:2] for row in second] == [["tt", "10"], ["tt", "100"], ["ss", "10"], ["ss", "100"]]
    captions = [line for line in text.splitlines() if line.startswith(".. table::")]
    assert len(captions) == 2
    assert "Bench s2c gives low, high, rise delay, fall delay, Z rise, Z fall and transition ratio" in captions[0]
    assert "static low, static high, register, energy, plain inverter, energy ratio, MLP ratio" in captions[1]
    assert "measured levels, delays and Z transitions of stscl_s2c" in text
    assert "measured supply currents, edge energies and limit ratios of stscl_s2c" in text
    assert text.count(".. Generated by characterise/datasheet.py") == 1


def test_converter_figure_missing(tmp_path):
    folder = s2c_folder(tmp_path)
    replace_in(folder / "spec/s2c/ss_iss_10n/run.log", "limit_n_ratio = 9.297\n", "")
    error = failure("stscl_s2c", folder, "--pending", pending_file(tmp_path))
    assert "gives no limit_n_ratio at 10 nA at ss" in error
    assert "no row library:measured:stscl_s2c:s2c.limit_n_ratio" in error


def test_slice_table(tmp_path):
    done = generate("fa_slice", slice_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    rows = table_rows(done.stdout)
    assert rows[0] == ["tt", "10", "295.6", "2.033", "961.9", "907.3", "2065", "61.57", "0.2451"]
    assert rows[3] == ["ss", "100", "1182.6", "8.131", "3847", "3629", "8262", "246.3", "0.9804"]
    assert [row[:2] for row in rows] == [["tt", "10"], ["tt", "100"], ["ss", "10"], ["ss", "100"]]
    caption = [line for line in done.stdout.splitlines() if line.startswith(".. table::")]
    assert len(caption) == 1
    assert ("Bench slice gives CO swing, CO swing ratio, carry delay, sum delay, Z delay, supply current and "
            "rate, on extracted netlists.") in caption[0]
    assert "measured swings, delays, supply current and rate of fa_slice at each corner and tail current." in done.stdout
    assert "Z does not enter the rate." in done.stdout


def test_slice_figure_missing(tmp_path):
    folder = slice_folder(tmp_path)
    replace_in(folder / "spec/slice/ss_iss_10n/post.log", "z_delay_ns = 6196.2\n", "")
    error = failure("fa_slice", folder, "--pending", pending_file(tmp_path))
    assert "gives no z_delay_ns at 10 nA at ss" in error
    assert "no row library:measured:fa_slice:slice.z_delay_ns" in error


def test_slice_failed_post(tmp_path):
    folder = slice_folder(tmp_path)
    (folder / "spec/slice/tt_iss_100n/post.log").write_text("slice.py: Z crosses 0.6 V as follows, not once "
                                                            "falling: none\n")
    assert "the post script failed (slice.py: Z crosses" in failure("fa_slice", folder)


def test_slice_bench_not_given(tmp_path):
    assert "bench slice has no run here" in failure("fa_slice", s2c_folder(tmp_path))


# The second table of each clocked cell, from its command bench.
COUPLING_ROWS = {
    "stscl_fa": ("coupling", [
        ["tt", "0.5144", "8.035", "15.620", "2.374", "0.2237", "11.439", "0.3636", "0.115", "0.0054", "0.408", "0.0231"],
        ["ss", "0.0200", "0.201", "10.050", "0.052", "0.0049", "0.073", "0.0023", "0.011", "0.0005", "0.010", "0.0006"]]),
    "stscl_buf": ("coupling_buf", [
        ["tt", "0.3549", "0.140", "0.394", "0.074", "0.0280", "0.032", "0.0091", "0.094", "0.0220", "0.040", "0.0115"],
        ["ss", "0.0604", "0.070", "1.160", "0.064", "0.0243", "0.029", "0.0083", "0.082", "0.0191", "0.038", "0.0108"]]),
    "stscl_keep": ("coupling_keep", [
        ["tt", "0.0472", "0.231", "4.895", "0.000", "0.0000", "1.221", "0.1587", "0.014", "0.0041", "0.015", "0.0032"],
        ["ss", "0.0064", "0.029", "4.474", "0.003", "0.0015", "0.823", "0.1070", "0.013", "0.0038", "0.018", "0.0038"]]),
}


def clocked_cell_folders(cell, tmp_path):
    if cell == "stscl_buf":
        return [sim_folder(tmp_path), coupling_folder(tmp_path)]
    if cell == "stscl_keep":
        return [cells_folder(tmp_path), coupling_folder(tmp_path)]
    return [cells_folder(tmp_path), delay_folder(tmp_path), coupling_folder(tmp_path)]


@pytest.mark.parametrize("cell", sorted(COUPLING_ROWS))
def test_coupling_table(tmp_path, cell):
    bench, rows = COUPLING_ROWS[cell]
    done = generate(cell, *clocked_cell_folders(cell, tmp_path))
    assert done.returncode == 0, done.stderr
    count = len(datasheet.TABLES[cell])
    assert table_rows(done.stdout, count, count - 1) == rows
    caption = [line for line in done.stdout.splitlines() if line.startswith(".. table::")][count - 1]
    assert "stscl.sim.coupling+coupling_buf+coupling_keep on " in caption
    assert f"Bench {bench} gives clock ratio, clock, net, VBP, VBP ratio, VBPL" in caption
    assert f"measured clock and bias coupling of {cell} at each corner." in done.stdout
    assert "largest of these quotients" in done.stdout


def test_failed_command(tmp_path):
    folder = coupling_folder(tmp_path)
    (folder / "spec/coupling_buf/ss/command.log").write_text("coupling.py: cells.spice: Y_N of stscl_buf has "
                                                               "no extracted capacitance\n")
    assert "the command failed" in failure("stscl_buf", sim_folder(tmp_path), folder)


def test_command_log_missing(tmp_path):
    folder = coupling_folder(tmp_path)
    (folder / "spec/coupling_keep/tt/command.log").unlink()
    assert "command.log: no such file" in failure("stscl_keep", cells_folder(tmp_path), folder)


def test_command_figure_missing(tmp_path):
    folder = coupling_folder(tmp_path)
    replace_in(folder / "spec/coupling/ss/command.log", "vbn0_data_ratio = 0.00056\n", "")
    error = failure("stscl_fa", cells_folder(tmp_path), delay_folder(tmp_path), folder,
                    "--pending", pending_file(tmp_path))
    assert "gives no vbn0_data_ratio" in error


@pytest.mark.parametrize("old, new, message", [
    ("* ss\n",          "",                "does not name the corner"),
    (".temp 125\n",     "",                "0 lines of the form"),
    (".param vdd=1.08", ".param vdd=1.o8", "'1.o8' is not a number"),
])
def test_command_header_garbled(tmp_path, old, new, message):
    folder = coupling_folder(tmp_path)
    replace_in(folder / "spec/coupling_buf/ss/header.spice", old, new)
    assert message in failure("stscl_buf", sim_folder(tmp_path), folder)


# ---------------------------------------------------------------- failures ---

def failure(*argv):
    done = generate(*argv)
    assert done.returncode != 0
    assert not done.stdout
    return done.stderr


def test_missing_figure_without_pending_row(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf_timing/ss_iss_10n/run.log", "delay_ns = 60.4\n", "")
    pending = pending_file(tmp_path, ("library:measured:stscl_buf:buf_timing.supply_na", "another figure"))
    error = failure("stscl_buf", folder, coupling_folder(tmp_path), "--pending", pending)
    assert error == ("datasheet.py: stscl_buf: bench buf_timing gives no delay_ns at 10 nA at ss, and the pending "
                     "list holds no row library:measured:stscl_buf:buf_timing.delay_ns\n")


def test_missing_figure_with_pending_row(tmp_path):
    """A figure that a run does not give reads 'not measured', with the reason of its pending row below."""
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf_timing/ss_iss_10n/run.log", "delay_ns = 60.4\n", "")
    replace_in(folder / "spec/buf_timing/tt_iss_100n/run.log", "delay_ns = 5.733\n", "")
    pending = pending_file(tmp_path, ("library:measured:stscl_buf:buf_timing.delay_ns", "the deck prints no delay"))
    done = generate("stscl_buf", folder, coupling_folder(tmp_path), "--pending", pending)
    assert done.returncode == 0, done.stderr
    rows = table_rows(done.stdout, 2, 0)
    assert [row[4] for row in rows] == ["58.05", "not measured", "not measured", "5.923"]
    assert ("Delay is not measured at 100 nA at tt and at 10 nA at ss (open item "
            "library:measured:stscl_buf:buf_timing.delay_ns: the deck prints no delay).") in done.stdout
    assert "bench buf_timing gives supply current, delay and rate" in done.stdout


def test_figure_never_measured(tmp_path):
    """A column that no run gives is left out of the caption's list of what each bench gives."""
    folder = cells_folder(tmp_path)
    for point in ("tt_iss_10n", "tt_iss_100n", "ss_iss_10n", "ss_iss_100n"):
        path = folder / "spec/keep" / point / "post.log"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "supply_nA" not in line))
    pending = pending_file(tmp_path, ("library:measured:stscl_keep:keep.supply_na", "the keepers share a supply"))
    done = generate("stscl_keep", folder, coupling_folder(tmp_path), "--pending", pending)
    assert done.returncode == 0, done.stderr
    assert [row[5] for row in table_rows(done.stdout, 2, 0)] == ["not measured"] * 4
    assert "Bench keep gives held high, held low and hold ratio, on extracted netlists." in done.stdout
    assert "Supply current is not measured at 10 nA at tt, at 100 nA at tt, at 10 nA at ss and at 100 nA at ss" in done.stdout


def test_missing_keeper_figure(tmp_path):
    folder = cells_folder(tmp_path)
    replace_in(folder / "spec/keep/ss_iss_100n/post.log", "held_mV_q_low = 303.12\n", "")
    assert "gives no held_mv_q_low at 100 nA at ss" in failure("stscl_keep", folder, coupling_folder(tmp_path), "--pending", pending_file(tmp_path))


def test_missing_load(tmp_path):
    delay = delay_folder(tmp_path)
    replace_in(delay / "spec/delay/ss_iss_100n/post.log", "cl_fF = 34.2670\n", "")
    error = failure("stscl_fa", cells_folder(tmp_path), delay, coupling_folder(tmp_path), "--pending", pending_file(tmp_path))
    assert "gives no cl_ff at 100 nA at ss" in error


def test_missing_figure_in_one_of_two_runs(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copytree(folder / "spec/nfit/tt", folder / "spec/nfit/tt_again")
    replace_in(folder / "spec/nfit/tt_again/post.log", "nn = 1.4152\n", "")
    error = failure("stscl_nfit", folder / "report.json")
    assert "tt_again: bench nfit printed no nn, though another run at the same corner did" in error


def test_pending_list_missing(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf_timing/ss_iss_10n/run.log", "delay_ns = 60.4\n", "")
    assert "no such file" in failure("stscl_buf", folder, coupling_folder(tmp_path), "--pending", tmp_path / "nothing")


def test_missing_point(tmp_path):
    folder = sim_folder(tmp_path)
    shutil.rmtree(folder / "spec/buf_timing/ss_iss_100n")
    assert "no run at ss iss=1e-07" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_missing_corner(tmp_path):
    assert "no run at ff" in failure("stscl_nfit", run_folder(tmp_path) / "report.json", "--corners", "tt,ff")


def test_missing_report(tmp_path):
    assert "no such report" in failure("stscl_buf", tmp_path / "nothing" / "report.json")


def test_garbled_report(tmp_path):
    folder = run_folder(tmp_path)
    replace_in(folder / "report.json", '"verdict": "OPEN",', '"verdict": "OPEN"')
    assert "not a readable JSON report" in failure("stscl_nfit", folder / "report.json")


def test_report_without_spec(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["not_run"] = ["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    assert "left out the spec check" in failure("stscl_nfit", folder / "report.json")


def test_bench_not_run(tmp_path):
    assert "bench buf has no run here" in failure("stscl_buf", run_folder(tmp_path) / "report.json")


def test_folder_not_from_signoff(tmp_path):
    folder = sim_folder(tmp_path)
    (folder / ".signoff").unlink()
    assert "not a folder that signoff wrote" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_nan_figure(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf_timing/tt_iss_100n/post.log", "rate_MHz = 43.851", "rate_MHz = nan")
    assert "rate_mhz is not a finite number" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_garbled_figure(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf/tt_iss_10n/post.log", "swing_mV = 299.82", "swing_mV = 299.8.2")
    assert "swing_mv is not a finite number" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_figure_printed_twice(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf/tt_iss_10n/post.log", "nn = 1.4152", "nn = 1.4152\nswing_mV = 280.1")
    assert "printed as both" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_failed_post(tmp_path):
    folder = sim_folder(tmp_path)
    (folder / "spec/buf_timing/tt_iss_10n/post.log").write_text("timing.py: no output edge follows the rising input edge\n")
    assert "the post script failed" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_post_log_missing(tmp_path):
    folder = sim_folder(tmp_path)
    (folder / "spec/buf/ss_iss_10n/post.log").unlink()
    assert "though the run has a post script" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_failed_simulation(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf_timing/tt_iss_10n/run.log", "Circuit: * run",
               "Circuit: * run\ndoAnalyses: TRAN:  Timestep too small; time = 6.1e-08")
    assert "the simulation failed" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_title_without_corner(tmp_path):
    folder = sim_folder(tmp_path)
    replace_in(folder / "spec/buf/tt_iss_10n/run.sp", "* run at tt, 1.2 V, 25 C", "* run")
    assert "does not name the corner" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_two_runs_at_one_point(tmp_path):
    folder = sim_folder(tmp_path)
    shutil.copytree(folder / "spec/buf/tt_iss_10n", folder / "spec/buf/tt_iss_10n_vdd_0.8")
    replace_in(folder / "spec/buf/tt_iss_10n_vdd_0.8/run.sp", "1.2 V", "0.8 V")
    assert "takes one" in failure("stscl_buf", folder, coupling_folder(tmp_path))


def test_bench_in_two_folders(tmp_path):
    again = unpack("datasheet_cells.txt", tmp_path / "again")
    error = failure("stscl_fa", cells_folder(tmp_path), delay_folder(tmp_path), again, coupling_folder(tmp_path))
    assert "bench fa has runs in" in error and "takes each bench from one" in error


def test_folder_that_gives_nothing(tmp_path):
    error = failure("stscl_keep", cells_folder(tmp_path), delay_folder(tmp_path), coupling_folder(tmp_path))
    assert "stscl.sim.delay: the table takes no figure from this folder" in error


def test_unknown_cell(tmp_path):
    assert "no table is defined for stscl_nokit" in failure("stscl_nokit", sim_folder(tmp_path))


def test_bias_start_up_only_at_10n():
    table = datasheet.TABLES["stscl_bias"]
    assert [column.only for column in table.columns] == [(), (), (), ("10n",), ()]
    assert {column.bench for column in table.columns} == {"bias"}


# The figures that the library promises in every measured table where they
# apply: swing, supply current, delay and maximum rate.
PROMISED = {"stscl_bias": {"bias.supply_na"},
            "stscl_keep": {"keep.held_mv_q_high", "keep.held_mv_q_low", "keep.supply_na"},
            "stscl_buf":  {"buf.swing_mv", "buf_timing.supply_na", "buf_timing.delay_ns", "buf_timing.rate_mhz"},
            "stscl_fa":   {"fa.swing_mv", "hold.swing_ratio", "delay.supply_na", "hold.supply_na",
                           "delay.carry_delay_ns", "delay.sum_delay_ns", "delay.rate_mhz"},
            "fa_slice":   {"slice.co_swing_ratio", "slice.co_delay_ns", "slice.z_delay_ns", "slice.supply_na",
                           "slice.rate_mhz"}}


def test_promised_figures_have_columns():
    for cell, figures in PROMISED.items():
        tables = datasheet.TABLES[cell] if isinstance(datasheet.TABLES[cell], tuple) else (datasheet.TABLES[cell],)
        columns = {f"{column.bench}.{column.figure}": column for table in tables for column in table.columns}
        assert figures <= set(columns), cell
        assert all(not columns[name].only for name in figures), cell


# ------------------------------------------------------ kinds of delay run ---

# The decade ratio comes from the run at the deck's own ISS, every other delay
# figure from the run at the ISS that signoff sets. The case prints unlike
# figures in the two, and each kind of run is taken away in turn.

def test_decade_ratio_needs_the_run_at_the_deck_iss(tmp_path):
    delay = delay_folder(tmp_path)
    shutil.rmtree(delay / "spec/delay/ss")
    error = failure("stscl_fa", cells_folder(tmp_path), delay, coupling_folder(tmp_path))
    assert "bench delay has no run at ss iss=1e-08 with the deck's own ISS" in error


def test_carry_delay_needs_the_run_at_a_set_iss(tmp_path):
    delay = delay_folder(tmp_path)
    shutil.rmtree(delay / "spec/delay/tt_iss_10n")
    error = failure("stscl_fa", cells_folder(tmp_path), delay, coupling_folder(tmp_path))
    assert error == "datasheet.py: bench delay has no run at tt iss=1e-08\n"


def test_decade_ratio_at_another_deck_iss(tmp_path):
    delay = delay_folder(tmp_path)
    replace_in(delay / "spec/delay/tt/run.sp", ".param iss        = 10n", ".param iss        = 20n")
    error = failure("stscl_fa", cells_folder(tmp_path), delay, coupling_folder(tmp_path))
    assert "bench delay has no run at tt iss=1e-08 with the deck's own ISS" in error


def test_decade_ratio_not_printed(tmp_path):
    delay = delay_folder(tmp_path)
    replace_in(delay / "spec/delay/tt/post.log", "decade_ratio = 10.1234\n", "")
    error = failure("stscl_fa", cells_folder(tmp_path), delay, coupling_folder(tmp_path), "--pending", pending_file(tmp_path))
    assert "bench delay gives no decade_ratio at 10 nA at tt" in error


def test_adder_bench_not_given(tmp_path):
    assert "bench delay has no run here" in failure("stscl_fa", cells_folder(tmp_path), coupling_folder(tmp_path))



# Figures of the chain runs as the post script prints them, at 10 nA.
CHAIN_POST = {
    "tt": {"errors": 1, "wrong_evaluations": 4, "eval_ratio": -1.084, "hold_ratio": -1.142, "hold_ratio_high": -1.142,
           "hold_ratio_low": -1.036, "td_running_ns": 934.9, "period_ns": 2804.3, "z_transition_ns": 0.412,
           "stscl_nA": 195.6, "converter_nA": 583.2, "register_nA": 112.3, "bias_step_pct": 6.88,
           "tail_charge_pct": 4.94},
    "ss": {"errors": 3, "wrong_evaluations": 25, "eval_ratio": -1.535, "hold_ratio": -1.596, "hold_ratio_high": -1.55,
           "hold_ratio_low": -1.596, "td_running_ns": 1006.1, "period_ns": 3017.9, "z_transition_ns": 0.655,
           "stscl_nA": 185.5, "converter_nA": 276.7, "register_nA": 99.88, "bias_step_pct": 13.94,
           "tail_charge_pct": -4.23},
}


def chain_folder(tmp_path):
    """A signoff sim folder of bench chain at both corners at 10 nA."""
    folder = tmp_path / "stscl.sim.chain"
    (folder / "spec" / "chain").mkdir(parents=True)
    (folder / ".signoff").write_text("")
    for corner, figures in CHAIN_POST.items():
        run = folder / "spec" / "chain" / f"{corner}_iss_10n"
        run.mkdir()
        vdd = "1.2 V, 25 C" if corner == "tt" else "1.08 V, 125 C"
        (run / "run.sp").write_text(f"* run at {corner}, {vdd}\n.param iss=10n\n")
        (run / "cells.spice").write_text("* stscl_add8, extracted by Magic\n.subckt stscl_add8 A0 Z0\n.ends\n")
        (run / "post.log.cmd").write_text("cd /work/main && python3 characterise/chain.py\n")
        (run / "run.log").write_text("No. of Data Rows : 1560\n")
        (run / "post.log").write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))
    return folder


def test_macro_tables(tmp_path):
    done = generate("stscl_add8", chain_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    first, second = table_rows(done.stdout, 2, 0), table_rows(done.stdout, 2, 1)
    assert first[0] == ["tt", "1", "4", "-1.084", "-1.142", "-1.142", "-1.036", "934.9", "2804.3"]
    assert first[1] == ["ss", "3", "25", "-1.535", "-1.596", "-1.550", "-1.596", "1006", "3017.9"]
    assert second[1] == ["ss", "0.655", "185.5", "276.7", "99.88", "13.94", "-4.23"]
    assert "Bench chain gives Z transition, adders and bias, converters, registers, bias step and tail charge" \
           in done.stdout


def test_macro_figure_missing(tmp_path):
    folder = chain_folder(tmp_path)
    replace_in(folder / "spec/chain/ss_iss_10n/post.log", "hold_ratio = -1.596\n", "")
    error = failure("stscl_add8", folder, "--pending", pending_file(tmp_path))
    assert "gives no hold_ratio at ss" in error


@pytest.mark.parametrize("corners", [("tt",), ()])
def test_a_column_of_one_corner(tmp_path, monkeypatch, corners):
    """A column that names its corners gives -- at the others."""
    folder = chain_folder(tmp_path)
    table = datasheet.Table([datasheet.Column("Errors", "chain", "errors", "{:.0f}", corners=corners)], per_iss=False)
    monkeypatch.setitem(datasheet.TABLES, "stscl_add8", table)
    text = datasheet.write("stscl_add8", [folder], ["tt", "ss"])
    rows = table_rows(text)
    assert rows[0] == ["tt", "1"]
    assert rows[1] == ["ss", "--" if corners else "3"]
