# ----------------------------------------------------------------------------
# test_pictures.py                 tests of the datasheet pictures
# ----------------------------------------------------------------------------

import os
import re
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import render_chain                                                  # noqa: E402
import render_hold                                                   # noqa: E402
import render_layout                                                 # noqa: E402
import test_chain                                                    # noqa: E402
import test_hold                                                     # noqa: E402
import test_keep                                                     # noqa: E402
from characterise import chain, chain_words as words                 # noqa: E402
from test_nfit import exponential_sweep, write_sweep, write_table    # noqa: E402

ROOT       = Path(__file__).resolve().parent.parent
LAYOUT     = ROOT / "doc" / "render_layout.py"
HOLD       = ROOT / "doc" / "render_hold.py"
CHAIN      = ROOT / "doc" / "render_chain.py"
TITLE      = "* run at tt, 1.2 V, 25 C\n.param iss=10n\n"
PNG_START  = b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------- helpers ---

def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == PNG_START, f"{path} is not a PNG file"
    return struct.unpack(">II", data[16:24])


def png_text(path):
    """{keyword: text} of the tEXt chunks, with every chunk's CRC checked."""
    data = Path(path).read_bytes()
    at, found, kinds = 8, {}, []
    while at < len(data):
        length, = struct.unpack(">I", data[at:at + 4])
        kind, body = data[at + 4:at + 8], data[at + 8:at + 8 + length]
        crc, = struct.unpack(">I", data[at + 8 + length:at + 12 + length])
        assert crc == zlib.crc32(kind + body), f"{path}: bad CRC in chunk {kind}"
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            found[key.decode("latin-1")] = value.decode("latin-1")
        kinds.append(kind)
        at += 12 + length
    assert kinds[0] == b"IHDR" and kinds[-1] == b"IEND"
    return found


def small_gds(path, boxes=((0, 0, 10, 5),), tops=1):
    """A GDS with boxes in um on Metal1 (8/0), in each of `tops` top cells."""
    layout = db.Layout()
    metal = layout.layer(8, 0)
    for number in range(tops):
        cell = layout.create_cell(f"nokit_cell{number}")
        for box in boxes:
            cell.shapes(metal).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def kit_lyp():
    return render_layout.kit_properties(None)


def run_script(script, *args, environment=None):
    return subprocess.run([sys.executable, str(script), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def hold_folder(tmp_path, held=None, nn="1.4000"):
    """A hold run folder as signoff sim writes it, with run.sp titled by the corner."""
    folder = tmp_path / "spec" / "hold" / "tt_iss_10n"
    folder.mkdir(parents=True)
    test_hold.write_run(folder, held=held)
    (folder / "run.sp").write_text(TITLE)
    (folder / "post.log.cmd").write_text("python3 characterise/hold.py\n")
    (folder / "post.log").write_text("" if nn is None else f"nn = {nn}\n")
    return folder


def keep_folder(tmp_path, high=0.27, low=0.29):
    folder = tmp_path / "spec" / "keep" / "tt_iss_10n"
    folder.mkdir(parents=True)
    test_keep.write_run(folder, high=high, low=low)
    (folder / "run.sp").write_text(TITLE)
    (folder / "post.log.cmd").write_text("python3 characterise/keep.py\n")
    (folder / "post.log").write_text("nn = 1.4000\n")
    return folder


def cut_rows(path, rows):
    lines = Path(path).read_text().splitlines(keepends=True)
    Path(path).write_text("".join(lines[:-rows]))


# ----------------------------------------------------------------- layout ---

def test_small_gds_renders_at_the_asked_size(tmp_path):
    gds = small_gds(tmp_path / "small.gds")
    out = tmp_path / "small.png"
    result = run_script(LAYOUT, gds, "-o", out, "--width", 200, "--height", 120, "--lyp", kit_lyp())
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (200, 120)
    assert png_text(out)["Software"] == "doc/render_layout.py of cedar-slice"
    assert str(gds) in png_text(out)["Comment"]


def test_one_side_given_keeps_the_aspect(tmp_path):
    """A 10 x 5 um cell framed by 0.4 um is 10.8 x 5.8 um, so 216 px wide is 20 px/um."""
    out = tmp_path / "small.png"
    result = run_script(LAYOUT, small_gds(tmp_path / "small.gds"), "-o", out, "--width", 216, "--lyp", kit_lyp())
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (216, round(5.8 * 20) + render_layout.RULER)


@pytest.mark.parametrize("box, size", [
    ((0, 0, 10, 5), (round(10.8 * 440 / 5.8), 480)),     # 10.8 x 5.8 um framed: the height is full
    ((0, 0, 40, 5), (960, round(8.2 * 960 / 43.2) + 40)),  # 43.2 x 8.2 um framed: the width is full
])
def test_no_size_fits_the_largest_box(tmp_path, box, size):
    out = tmp_path / "small.png"
    result = run_script(LAYOUT, small_gds(tmp_path / "small.gds", boxes=(box,)), "-o", out, "--lyp", kit_lyp())
    assert result.returncode == 0, result.stderr
    assert png_size(out) == size


def test_missing_layer_properties_fail(tmp_path):
    out = tmp_path / "small.png"
    missing = tmp_path / "nokit.lyp"
    result = run_script(LAYOUT, small_gds(tmp_path / "small.gds"), "-o", out, "--lyp", missing)
    assert result.returncode == 1
    assert f"{missing}: no such layer-properties file" in result.stderr
    assert not out.exists()


def test_missing_kit_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script(LAYOUT, small_gds(tmp_path / "small.gds"), "-o", tmp_path / "small.png",
                        environment=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr and "sg13g2.lyp" in result.stderr


def test_garbled_layer_properties_fail(tmp_path):
    garbled = tmp_path / "nokit.lyp"
    garbled.write_text("<layer-properties><properties>")
    result = run_script(LAYOUT, small_gds(tmp_path / "small.gds"), "-o", tmp_path / "small.png", "--lyp", garbled)
    assert result.returncode == 1
    assert f"{garbled}: not a readable layer-properties file" in result.stderr


def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "nokit.gds"
    result = run_script(LAYOUT, missing, "-o", tmp_path / "small.png", "--lyp", kit_lyp())
    assert result.returncode == 1
    assert f"{missing}: no such GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run_script(LAYOUT, garbled, "-o", tmp_path / "small.png", "--lyp", kit_lyp())
    assert result.returncode == 1
    assert "not a readable GDS file" in result.stderr


def test_empty_cell_fails(tmp_path):
    with pytest.raises(render_layout.PictureError, match="holds no shapes"):
        render_layout.cell_box(small_gds(tmp_path / "empty.gds", boxes=()))


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(render_layout.PictureError, match="2 top cells"):
        render_layout.cell_box(small_gds(tmp_path / "two.gds", tops=2))


@pytest.mark.parametrize("width, height, fails", [
    (render_layout.MOST_PIXELS, 200, False),
    (render_layout.MOST_PIXELS + 1, 200, True),
    (100, render_layout.RULER + 1, False),
    (100, render_layout.RULER, True),
    (0, 200, True),
])
def test_size_limits(width, height, fails):
    box = db.DBox(0, 0, 10, 5)
    if fails:
        with pytest.raises(render_layout.PictureError):
            render_layout.picture_size(box, width, height)
    else:
        assert render_layout.picture_size(box, width, height)[:2] == (width, height)


# ------------------------------------------------------------------- hold ---

def test_adder_hold_renders(tmp_path):
    out = tmp_path / "hold.png"
    result = run_script(HOLD, "stscl_fa", hold_folder(tmp_path), "-o", out, "--width", 800, "--height", 400)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 400)
    assert png_text(out)["Software"] == "doc/render_hold.py of cedar-slice"


def test_committed_pictures_name_their_generator():
    for path in sorted(ROOT.glob("cells/*/*.png")):
        generator = ("render_hold.py" if path.stem.endswith("_hold") else
                     "render_chain.py" if path.stem.endswith("_chain") else "render_layout.py")
        assert png_text(path)["Software"] == f"doc/{generator} of cedar-slice", path
        assert path.stat().st_size < 60_000, f"{path} is over 60 kB"


def test_adder_traces_in_their_own_sense(tmp_path):
    """Each trace ends at its own adder's held swing, so a swapped output or sense shows."""
    held = {("hi", "s"): 0.21, ("hi", "co"): 0.22, ("lo", "s"): 0.23, ("lo", "co"): 0.24,
            ("hio", "co"): 0.17, ("los", "s"): 0.18}
    plot = render_hold.read_plot("stscl_fa", hold_folder(tmp_path, held))
    ends = {trace.label: round(float(trace.swing[-1]), 6) for trace in plot.traces}
    assert len(ends) == 12
    assert {label: ends[label] for label in ("S, 111", "CO, 111", "S, 000", "CO, 000", "CO, 111, opposite load",
                                             "S, 000, same load", "S, 111, same load")} == {
        "S, 111": 210.0, "CO, 111": 220.0, "S, 000": 230.0, "CO, 000": 240.0, "CO, 111, opposite load": 170.0,
        "S, 000, same load": 180.0, "S, 111, same load": 250.0}
    assert plot.marks[0][0] == pytest.approx(test_hold.EVAL * 1e6)


def test_bound_against_hand_value(tmp_path):
    """4*nn*UT with nn = 1.4 at 25 C: 4 * 1.4 * 25.69 mV = 143.9 mV."""
    assert render_hold.read_plot("stscl_fa", hold_folder(tmp_path)).bound == pytest.approx(143.9, abs=0.1)


def test_keeper_traces_in_their_own_sense(tmp_path):
    plot = render_hold.read_plot("stscl_keep", keep_folder(tmp_path, high=0.27, low=0.29))
    ends = {trace.label: round(float(trace.swing[-1]), 6) for trace in plot.traces}
    assert ends == {"keeper set to Q high": 270.0, "keeper set to Q low": 290.0}
    assert plot.bound == pytest.approx(4 * 1.4 * render_hold.thermal_voltage(25) * 1e3)


@pytest.mark.parametrize("cell, make, wave", [
    ("stscl_fa", hold_folder, "hold_wave.txt"),
    ("stscl_keep", keep_folder, "keep_wave.txt"),
])
def test_truncated_rows_fail(tmp_path, cell, make, wave):
    folder = make(tmp_path)
    cut_rows(folder / wave, 10)
    result = run_script(HOLD, cell, folder, "-o", tmp_path / "hold.png")
    assert result.returncode == 1
    assert f"{wave}: " in result.stderr and "the log reports" in result.stderr
    assert not (tmp_path / "hold.png").exists()


@pytest.mark.parametrize("cell, make, wave", [
    ("stscl_fa", hold_folder, "hold_wave.txt"),
    ("stscl_keep", keep_folder, "keep_wave.txt"),
])
def test_truncated_line_fails(tmp_path, cell, make, wave):
    folder = make(tmp_path)
    path = folder / wave
    path.write_text(path.read_text()[:-40])
    result = run_script(HOLD, cell, folder, "-o", tmp_path / "hold.png")
    assert result.returncode == 1
    assert "cut short" in result.stderr


def test_missing_wave_fails(tmp_path):
    folder = hold_folder(tmp_path)
    (folder / "hold_wave.txt").unlink()
    result = run_script(HOLD, "stscl_fa", folder, "-o", tmp_path / "hold.png")
    assert result.returncode == 1
    assert "hold_wave.txt: no such file" in result.stderr


def test_run_of_another_bench_fails(tmp_path):
    with pytest.raises(render_hold.PictureError, match="a run of bench hold, not of keep"):
        render_hold.read_plot("stscl_keep", hold_folder(tmp_path))


@pytest.mark.parametrize("nn", [None, "nan"])
def test_missing_nn_fails(tmp_path, nn):
    with pytest.raises(render_hold.PictureError, match="no valid nn"):
        render_hold.read_plot("stscl_fa", hold_folder(tmp_path, nn=nn))


@pytest.mark.parametrize("width, height", [(0, 480), (960, render_hold.MOST_PIXELS + 1)])
def test_hold_size_limits(tmp_path, width, height):
    with pytest.raises(render_hold.PictureError, match="outside 1 to"):
        render_hold.render("stscl_fa", hold_folder(tmp_path), tmp_path / "hold.png", width, height)
    assert not (tmp_path / "hold.png").exists()


def test_cell_without_hold_bench_fails(tmp_path):
    with pytest.raises(render_hold.PictureError, match="stscl_buf has no hold picture"):
        render_hold.read_plot("stscl_buf", tmp_path)


# ------------------------------------------------------------------- axes ---

@pytest.mark.parametrize("swing, bound, top", [(300.0, 145.0, 350.0), (100.0, 145.0, 200.0)])
def test_swing_axis_reaches_the_greater_of_swing_and_bound(swing, bound, top):
    trace = render_hold.Trace("nokit", np.array([0.0, 100.0]), np.array([swing, swing]))
    _, (low, high, _) = render_hold.plot_ranges(render_hold.Plot("nokit", [trace], bound))
    assert low == 0.0 and high == top


def test_negative_swing_extends_the_axis_below_zero():
    """-40 to 345 mV takes a step of 100 mV, so the axis starts at -100 mV."""
    trace = render_hold.Trace("nokit", np.array([0.0, 100.0]), np.array([300.0, -40.0]))
    _, (low, _, _) = render_hold.plot_ranges(render_hold.Plot("nokit", [trace], 145.0))
    assert low == -100.0


def test_time_axis_spans_the_run_exactly():
    trace = render_hold.Trace("nokit", np.array([0.0, 101.0]), np.array([300.0, 300.0]))
    (start, end, times), _ = render_hold.plot_ranges(render_hold.Plot("nokit", [trace], 145.0))
    assert (start, end) == (0.0, 101.0) and times == [0, 20, 40, 60, 80, 100]


# ------------------------------------------------------------------- make ---

def test_views_copies_the_pictures_beside_the_datasheets():
    plan = subprocess.run(["make", "-n", "-B", "views"], cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    assert "for cell in stscl_bias stscl_nfit stscl_buf stscl_keep stscl_fa stscl_s2c fa_slice stscl_add8; " \
           "do cp build/doc/${cell}_layout.png cells/$cell/ || exit 1; done" in plan.stdout
    assert "for cell in stscl_bias stscl_nfit stscl_buf stscl_keep stscl_fa stscl_s2c fa_slice stscl_add8; " \
           "do cp build/doc/${cell}_table.rst cells/$cell/measured.rst; done" in plan.stdout
    assert "for cell in stscl_fa stscl_keep; do cp build/doc/${cell}_hold.png cells/$cell/ || exit 1; done" \
           in plan.stdout
    assert "cp build/doc/stscl_add8_chain.png cells/stscl_add8/" in plan.stdout


def test_datasheets_draws_every_picture_and_writes_no_view():
    plan = subprocess.run(["make", "-n", "-B", "datasheets"], cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    for cell in ("stscl_bias", "stscl_nfit", "stscl_buf", "stscl_keep", "stscl_fa", "stscl_s2c", "fa_slice",
                 "stscl_add8"):
        assert f"doc/render_layout.py build/gds/{cell}.gds -o build/doc/{cell}_layout.png" in plan.stdout
    assert "render_hold.py stscl_fa build/datasheet/cells/spec/hold/tt_iss_10n" in plan.stdout
    assert "render_hold.py stscl_keep build/datasheet/cells/spec/keep/tt_iss_10n" in plan.stdout
    assert "render_chain.py build/datasheet/chain/spec/chain/tt_iss_10n -o build/doc/stscl_add8_chain.png" \
           in plan.stdout
    for line in plan.stdout.splitlines():
        writes = re.search(r"-o\s+cells/|\bcp\b.*\scells/", line)
        assert not writes, f"make datasheets writes a committed view: {line}"


def test_datasheets_show_their_pictures():
    for cell in ("stscl_bias", "stscl_nfit", "stscl_buf", "stscl_keep", "stscl_fa", "stscl_s2c", "fa_slice",
                 "stscl_add8"):
        text = (ROOT / "cells" / cell / "datasheet.rst").read_text()
        assert f".. image:: {cell}_layout.png" in text, cell
    for cell in ("stscl_fa", "stscl_keep"):
        assert f".. image:: {cell}_hold.png" in (ROOT / "cells" / cell / "datasheet.rst").read_text(), cell


# ------------------------------------------------------------------ chain ---

def chain_folder(tmp_path, flipped=(), deck=TITLE):
    """A small chain run folder: the clocks over the whole run, the carries sampled around word 2, the rest at VDD."""
    folder = tmp_path / "spec" / "chain" / "tt_iss_10n"
    folder.mkdir(parents=True)
    half, vdd = test_chain.HALF, test_chain.VDD
    end = (words.stop_phase() + words.FIRST_EDGE) * half
    knots = {test_chain.column_name(name): ([0.0], [vdd]) for name in chain.WAVE_NAMES[1:]}

    ck = test_chain.clock_knots(half, end)
    knots["ck"], knots["ckb"] = ck, (ck[0], [vdd - value for value in ck[1]])
    for bit in range(words.BITS):
        true, complement = chain.carry_nets(bit)
        knots[true], knots[complement] = test_chain.split(test_chain.output_knots(bit, True, half, {}, {}, flipped))

    # rows at the clock knots and around word 2
    first = words.phase_start(words.phase(0, 2) - 1, half)
    last = words.phase_start(words.phase(words.BITS - 1, 2) + 3, half)
    grid = np.concatenate([[0.0, end], ck[0], np.linspace(first, last, 111)])
    time = np.unique([float(f"{moment:.8e}") for moment in grid if 0 <= moment <= end])
    table = np.column_stack([time] + [np.interp(time, *knots[test_chain.column_name(name)])
                                      for name in chain.WAVE_NAMES[1:]])

    still = np.zeros((3, len(chain.TD_NAMES)))
    still[:, 0] = [0.0, 1e-9, 2e-9]
    gate, current = exponential_sweep(test_chain.NN, test_chain.TEMP)
    write_table(folder / chain.TD_FILE, chain.TD_NAMES, still)
    write_table(folder / chain.WAVE_FILE, chain.WAVE_NAMES, table)
    write_sweep(folder / "nfit_sweep.txt", gate, current)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text("".join(f"No. of Data Rows : {len(rows)}\n" for rows in (still, table, gate)))
    return folder


def test_chain_renders(tmp_path):
    out = tmp_path / "chain.png"
    result = run_script(CHAIN, chain_folder(tmp_path), "-o", out, "--width", 800, "--height", 400)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 400)
    assert png_text(out)["Software"] == "doc/render_chain.py of cedar-slice"


@pytest.mark.parametrize("name", ["chain_wave.txt", "nfit_sweep.txt", "run.sp", "run.log"])
def test_chain_missing_file_fails(tmp_path, name):
    folder = chain_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(render_chain.PictureError, match=f"{name}: no such file"):
        render_chain.read_plot(folder)


def test_chain_truncated_rows_fail(tmp_path):
    folder = chain_folder(tmp_path)
    cut_rows(folder / "chain_wave.txt", 10)
    result = run_script(CHAIN, folder, "-o", tmp_path / "chain.png")
    assert result.returncode == 1
    assert "chain_wave.txt: " in result.stderr and "the log reports" in result.stderr
    assert not (tmp_path / "chain.png").exists()


def test_chain_carries_in_their_own_sense(tmp_path):
    """Every carry of word 2 is 1 and ends its evaluation at 250 mV, except C3, evaluated the wrong way."""
    plot = render_chain.read_plot(chain_folder(tmp_path, flipped={("C3", 2)}))
    ends = {}
    for trace, phase in zip(plot.traces, plot.phases):
        assert trace.label.split()[0] == phase.evaluates
        ends[trace.label] = round(float(np.interp(phase.end, trace.time, trace.swing)), 6)
    assert ends == {"C1 at 1": 250.0, "C2 at 1": 250.0, "C3 at 1": -250.0, "C4 at 1": 250.0, "C5 at 1": 250.0,
                    "C6 at 1": 250.0, "C7 at 1": 250.0, "CO at 1": 250.0}
    assert [phase.holds for phase in plot.phases] == ["", "C1", "C2", "C3", "C4", "C5", "C6", "C7", "CO"]


def test_chain_bound_against_hand_value(tmp_path):
    """4*nn*UT with nn = 1.4 fitted from the sweep at 25 C: 4 * 1.4 * 25.69 mV = 143.9 mV."""
    assert render_chain.read_plot(chain_folder(tmp_path)).bound == pytest.approx(143.9, abs=0.1)


def test_chain_title_takes_the_iss_of_signoff(tmp_path):
    """signoff sets ISS before and after the deck, whose own default lies between."""
    deck = "* run at tt, 1.2 V, 25 C\n.param iss=100n\n.param iss    = 10n\n.param iss=100n\n"
    plot = render_chain.read_plot(chain_folder(tmp_path, deck=deck))
    assert plot.title.startswith("stscl_add8, chain bench at tt, 1.2 V, 25 C, ISS = 100 nA")
