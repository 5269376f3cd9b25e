# ----------------------------------------------------------------------------
# test_pin_check.py                tests of the LEF pin check
# ----------------------------------------------------------------------------

import copy
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "pin_check.py"
CASES  = ROOT / "tests" / "cases" / "pin"

spec = importlib.util.spec_from_file_location("pin_check", SCRIPT)
pin_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_check)

# kit values of M2.b, M3.a and M3.b in dbu
RULES = {"metal2_space": 210, "metal3_width": 200, "metal3_space": 210}

SLICE = {
    "columns": 24, "rows": 1, "tracks": True, "track_offset": 2,
    "crossed": ("CK", "CKB"),
    "pins": {"A": (12, 3.50), "S": (16, 5.18), "CI": (20, 0.42),
             "CO": (20, 9.66)},
}
MACRO = {
    "columns": 30, "rows": 8, "tracks": True, "crossed": ("CK", "CKB"),
    "crossings": 8, "access": "metal3_right",
    "pins": {"A0": (28, 3.84), "S0": (28, 6.72), "A1": (28, 13.92),
             "S1": (28, 16.80), "CI0": (20, 0.42), "CO7": (20, 80.22)},
}


# ---------------------------------------------------------------- inputs ---

def template_with(**cells):
    """A fresh template module whose table holds only the given cells."""
    template = pin_check.load_template()
    template.CELLS = copy.deepcopy(cells)
    return template


def lef_folder(tmp_path, names=("fa_slice", "stscl_add8")):
    folder = tmp_path / "lef"
    folder.mkdir()
    for name in names:
        shutil.copy(CASES / f"{name}.lef", folder)
    return folder


def committed_folder(tmp_path):
    folder = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new))


def add_obs(path, layer, *rects):
    """Extra OBS rects on one layer, in the order given."""
    lines = "".join(f"      RECT {rect} ;\n" for rect in rects)
    edit(path, "  OBS\n", f"  OBS\n    LAYER {layer} ;\n{lines}")


def results(template, folder, cells=None):
    return {cell: (passed, text) for cell, passed, text
            in pin_check.check(template, folder, RULES, cells)}


def failure(template, folder, cell):
    passed, text = results(template, folder)[cell]
    assert not passed, text
    return text


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# -------------------------------------------------------- committed LEFs ---

def test_committed_lefs_pass():
    done = run()
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout
    template = pin_check.load_template()
    assert len(lines) == len(template.CELLS) + 1
    for cell, line in zip(template.CELLS, lines):
        assert re.match(rf"{cell}\s+pass\s+\d+ pins and tracks$", line), line
    assert lines[-1] == f"pin check: PASS, {len(template.CELLS)} cells"


def test_current_cells_take_their_access_from_the_edges():
    template = pin_check.load_template()
    assert template.pin_access("stscl_fa", "CI") == "bottom"
    assert template.pin_access("stscl_fa", "CO_N") == "top"
    assert template.pin_access("stscl_fa", "A") == "metal2"
    assert template.pin_access("stscl_bias", "IREF") == "metal2"


def test_own_access_comes_before_the_edge_and_the_cell():
    template = template_with(stscl_add8=MACRO)
    template.CELLS["stscl_add8"]["pins"]["CI0"] = (20, 0.42, "metal2")
    assert template.pin_access("stscl_add8", "CI0") == "metal2"
    assert template.pin_access("stscl_add8", "CO7") == "top"
    assert template.pin_access("stscl_add8", "A0") == "metal3_right"


def test_kit_rule_table_gives_the_spacings():
    assert pin_check.read_rules(pin_check.rules_path()) == RULES


def test_metal3_grid_and_column_pitch_are_those_of_the_flow():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    platform = Path(home) / "platforms" / "ihp-sg13g2"
    tracks = (platform / "make_tracks.tcl").read_text()
    metal3 = re.search(r"make_tracks Metal3 .*-y_offset (\S+) -y_pitch (\S+)",
                       tracks)
    template = pin_check.load_template()
    assert float(metal3.group(2)) == template.METAL3_PITCH
    assert float(metal3.group(1)) == template.METAL3_OFFSET
    tech = (platform / "lef" / "sg13g2_tech.lef").read_text()
    metal2 = re.search(r"LAYER Metal2\s.*?PITCH\s+(\S+) ;", tech, flags=re.S)
    assert float(metal2.group(1)) == template.GRID_X
    assert round(template.CELL_HEIGHT / template.METAL3_PITCH, 9) == 21


# ------------------------------------------------------------ placement ---

def test_pin_one_grid_step_off_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_buf.lef", "RECT 4.220 2.985 4.420 3.825",
         "RECT 4.225 2.985 4.425 3.825")
    found = results(pin_check.load_template(), folder)
    assert found["stscl_buf"] == (False, "pin A: x centre 4.325 um is off "
                                         "the 0.48 um column grid")
    assert all(passed for cell, (passed, _) in found.items()
               if cell != "stscl_buf")


def test_pin_one_track_off_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_buf.lef", "RECT 6.620 2.985 6.820 3.825",
         "RECT 7.100 2.985 7.300 3.825")
    text = failure(pin_check.load_template(), folder, "stscl_buf")
    assert text == ("pin A_N: x centre 7.200 um is column 15, the template "
                    "gives column 14 (6.720 um)")


def test_pin_one_track_up_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 7.580 4.760 7.780 5.600",
         "RECT 7.580 5.240 7.780 6.080")
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert text == "pin S: y centre 5.660 um, the template gives 5.180 um"


def test_pin_of_other_width_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 5.660 3.080 5.860 3.920",
         "RECT 5.650 3.080 5.870 3.920")
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert text.startswith("pin A: Metal2 rect is 0.220 um wide, the "
                           "template gives 0.200 um")


def test_missing_pin_fails(tmp_path):
    folder = committed_folder(tmp_path)
    path = folder / "stscl_keep.lef"
    text = path.read_text()
    start = text.index("  PIN Q_N\n")
    end = text.index("  END Q_N\n") + len("  END Q_N\n")
    path.write_text(text[:start] + text[end:])
    assert failure(pin_check.load_template(), folder, "stscl_keep") == \
        "pin Q_N of the template is missing from the LEF"


def test_pin_not_in_the_table_fails(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=SLICE)
    del template.CELLS["fa_slice"]["pins"]["S"]
    assert failure(template, folder, "fa_slice") == \
        "pin S of the LEF is not in the template table"


def test_pin_with_two_metal2_rects_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "        RECT 5.660 3.080 5.860 3.920 ;\n",
         "        RECT 5.660 3.080 5.860 3.920 ;\n"
         "        RECT 5.660 2.000 5.860 2.500 ;\n")
    assert failure(template_with(fa_slice=SLICE), folder, "fa_slice") == \
        "pin A has 2 Metal2 rects, the template gives one"


# ------------------------------------------------------------------ size ---

def test_wrong_size_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_s2c.lef", "SIZE 33.600 BY 10.080 ;",
         "SIZE 33.120 BY 10.080 ;")
    assert failure(pin_check.load_template(), folder, "stscl_s2c") == \
        "SIZE 33.120 BY 10.080 um, the template gives 33.600 BY 10.080 um"


def test_missing_size_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_s2c.lef", "  SIZE 33.600 BY 10.080 ;\n", "")
    assert failure(pin_check.load_template(), folder, "stscl_s2c") == \
        f"{folder.resolve()}/stscl_s2c.lef gives no SIZE"


# ------------------------------------------------------------- the LEF ---

def test_missing_lef_fails(tmp_path):
    folder = committed_folder(tmp_path)
    (folder / "stscl_fa.lef").unlink()
    found = results(pin_check.load_template(), folder)
    assert found["stscl_fa"] == (False,
                                 f"{folder.resolve()}/stscl_fa.lef is missing")
    assert sum(not passed for passed, _ in found.values()) == 1


def test_unparsed_line_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_buf.lef", "  END A\n",
         "    ANTENNAGATEAREA 0.1 ;\n  END A\n")
    text = failure(pin_check.load_template(), folder, "stscl_buf")
    assert re.fullmatch(r".*/stscl_buf\.lef line 23: cannot parse "
                        r"'ANTENNAGATEAREA 0\.1 ;'", text), text


def test_number_finer_than_the_lef_grid_fails(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_buf.lef", "RECT 4.220 2.985 4.420 3.825",
         "RECT 4.2205 2.985 4.420 3.825")
    assert failure(pin_check.load_template(), folder, "stscl_buf") \
        .endswith("4.2205 is finer than 0.001 um")


def test_cut_lef_fails(tmp_path):
    folder = committed_folder(tmp_path)
    path = folder / "stscl_nfit.lef"
    path.write_text(path.read_text().split("  OBS\n")[0])
    assert failure(pin_check.load_template(), folder, "stscl_nfit") \
        .endswith("stscl_nfit.lef ends without END LIBRARY")


def test_lef_of_another_cell_fails(tmp_path):
    folder = committed_folder(tmp_path)
    shutil.copy(folder / "stscl_s2c.lef", folder / "stscl_buf.lef")
    assert failure(pin_check.load_template(), folder, "stscl_buf") \
        .endswith("line 10: MACRO stscl_s2c, the cell is stscl_buf")


def test_lef_without_pins_fails(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    (folder / "fa_slice.lef").write_text(
        "VERSION 5.8 ;\nMACRO fa_slice\n  CLASS BLOCK ;\n"
        "  SIZE 11.520 BY 10.080 ;\nEND fa_slice\nEND LIBRARY\n")
    assert failure(template_with(fa_slice=SLICE), folder, "fa_slice") \
        .endswith("fa_slice.lef has no PIN")


def test_empty_cell_list_fails(tmp_path):
    with pytest.raises(pin_check.CheckError, match="lists no cell"):
        pin_check.check(template_with(), lef_folder(tmp_path), RULES)


def test_cell_with_nothing_to_check_fails(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=dict(SLICE, pins={}, tracks=False))
    assert failure(template, folder, "fa_slice") == \
        "the template gives no data pin and no track"


def test_unknown_access_fails(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=SLICE)
    template.CELLS["fa_slice"]["pins"]["A"] = (12, 3.50, "metal4")
    assert failure(template, folder, "fa_slice") == \
        "the template gives pin A the unknown access 'metal4'"


@pytest.mark.parametrize("place", [(12,), (12, 3.50, "metal2", "top")])
def test_garbled_pin_of_the_table_fails(tmp_path, place):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=SLICE)
    template.CELLS["fa_slice"]["pins"]["A"] = place
    assert failure(template, folder, "fa_slice") == \
        (f"the template gives pin A {place!r}, not (column, y) or "
         f"(column, y, access)")


# -------------------------------------------------------- Metal2 access ---

def test_slice_passes(tmp_path):
    assert results(template_with(fa_slice=SLICE), lef_folder(tmp_path)) == \
        {"fa_slice": (True, "11 pins and tracks")}


def test_obstruction_one_step_inside_the_spacing_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 6.070 5.000 6.270 7.000",
         "RECT 6.065 5.000 6.265 7.000")
    assert failure(template_with(fa_slice=SLICE), folder, "fa_slice") == \
        ("pin A: Metal2 column to the top edge is blocked by OBS RECT "
         "6.065 5.000 6.265 7.000 (line 129)")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_obstruction_above_is_named(tmp_path, order):
    folder = lef_folder(tmp_path)
    near, far = "5.660 4.500 5.860 4.800", "5.700 8.000 5.900 8.500"
    add_obs(folder / "fa_slice.lef", "Metal2", *(near, far)[::order])
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert re.fullmatch(r"pin A: Metal2 column to the top edge is blocked "
                        rf"by OBS RECT {near} \(line \d+\)", text), text


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_obstruction_below_is_named(tmp_path, order):
    folder = lef_folder(tmp_path)
    near, far = "5.500 2.000 5.700 2.900", "5.660 0.000 5.860 1.000"
    add_obs(folder / "fa_slice.lef", "Metal2", *(near, far)[::order])
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert re.fullmatch(r"pin A: Metal2 column to the bottom edge is blocked "
                        rf"by OBS RECT {near} \(line \d+\)", text), text


def test_other_pin_in_the_column_fails(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=SLICE)
    template.CELLS["fa_slice"]["pins"]["S"] = (12, 6.02)
    edit(folder / "fa_slice.lef", "RECT 7.580 4.760 7.780 5.600",
         "RECT 5.660 5.600 5.860 6.440")
    text = failure(template, folder, "fa_slice")
    assert "pin A: Metal2 column to the top edge is blocked by pin S RECT " \
           "5.660 5.600 5.860 6.440" in text
    assert "pin S: Metal2 column to the bottom edge is blocked by pin A " \
           "RECT 5.660 3.080 5.860 3.920" in text


@pytest.mark.parametrize("order", [1, -1])
def test_pin_under_an_obstruction_fails(tmp_path, order):
    folder = lef_folder(tmp_path)
    low, high = "9.500 0.400 9.700 0.600", "9.450 0.700 9.750 0.800"
    add_obs(folder / "fa_slice.lef", "Metal2", *(low, high)[::order])
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert re.fullmatch(rf"pin CI lies under OBS RECT {low} \(line \d+\)",
                        text), text


# ---------------------------------------------------------- edge access ---

def test_edge_pin_one_step_off_the_edge_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 9.500 9.240 9.700 10.080",
         "RECT 9.500 9.235 9.700 10.075")
    assert failure(template_with(fa_slice=SLICE), folder, "fa_slice") == \
        ("pin CO: y centre 9.655 um, the template gives 9.660 um; pin CO: "
         "Metal2 rect ends at y 10.075 um and does not touch the top edge "
         "at 10.080 um")


def test_short_edge_pin_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 9.500 0.000 9.700 0.840",
         "RECT 9.500 0.005 9.700 0.835")
    assert failure(template_with(fa_slice=SLICE), folder, "fa_slice") == \
        ("pin CI: Metal2 rect starts at y 0.005 um and does not touch the "
         "bottom edge")


# ---------------------------------------------------------------- tracks ---

def test_tracks_without_their_offset_fail(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(fa_slice=dict(SLICE, track_offset=0))
    text = failure(template, folder, "fa_slice")
    assert text.startswith("track VBP: no full-height Metal2 rect 0.20 um "
                           "wide at column 1 (0.480 um)")


def test_swapped_crossing_fails(tmp_path):
    folder = lef_folder(tmp_path)
    path = folder / "fa_slice.lef"
    text = path.read_text()
    swapped = re.sub(r"\bCKB?\b",
                     lambda match: {"CK": "CKB", "CKB": "CK"}[match.group(0)],
                     text)
    path.write_text(swapped)
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert text.split("; ") == [
        "track CK: no Metal2 rect 0.20 um wide at the bottom edge in column "
        "8 (CK's column)",
        "track CK: the bottom edge in column 8 also holds CKB",
        "track CKB: no Metal2 rect 0.20 um wide at the bottom edge in column "
        "9 (CKB's column)",
        "track CKB: the bottom edge in column 9 also holds CK",
        "track CKB: no Metal2 rect 0.20 um wide at the top edge in column 8 "
        "(CK's column)",
        "track CKB: the top edge in column 8 also holds CK",
        "track CK: no Metal2 rect 0.20 um wide at the top edge in column 9 "
        "(CKB's column)",
        "track CK: the top edge in column 9 also holds CKB",
    ]


def test_crossed_tracks_that_run_straight_fail(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "fa_slice.lef", "RECT 3.740 0.000 3.940 4.800",
         "RECT 3.740 0.000 3.940 10.080")
    text = failure(template_with(fa_slice=SLICE), folder, "fa_slice")
    assert text == "track CKB: the top edge in column 8 also holds CK"


def test_uncrossed_clock_tracks_must_run_the_full_height(tmp_path):
    folder = lef_folder(tmp_path)
    slice_ = {key: value for key, value in SLICE.items() if key != "crossed"}
    text = failure(template_with(fa_slice=slice_), folder, "fa_slice")
    assert text == ("track CK: no full-height Metal2 rect 0.20 um wide at "
                    "column 8 (3.840 um); track CKB: no full-height Metal2 "
                    "rect 0.20 um wide at column 9 (4.320 um)")


def test_odd_crossings_in_the_macro_fail(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(stscl_add8=dict(MACRO, crossings=7))
    text = failure(template, folder, "stscl_add8")
    assert text.split("; ")[0] == ("track CKB: no Metal2 rect 0.20 um wide "
                                   "at the top edge in column 6 (CK's "
                                   "column)")


# -------------------------------------------------------- Metal3 access ---

def test_macro_passes(tmp_path):
    assert results(template_with(stscl_add8=MACRO), lef_folder(tmp_path)) == \
        {"stscl_add8": (True, "13 pins and tracks")}


def test_macro_pin_off_the_metal3_grid_fails(tmp_path):
    folder = lef_folder(tmp_path)
    template = template_with(stscl_add8=MACRO)
    template.CELLS["stscl_add8"]["pins"]["S1"] = (28, 16.805)
    edit(folder / "stscl_add8.lef", "RECT 13.340 16.380 13.540 17.220",
         "RECT 13.340 16.385 13.540 17.225")
    assert failure(template, folder, "stscl_add8") == \
        ("pin S1: y 16.805 um of the template is off the Metal3 grid "
         "(pitch 0.48 um, offset 0.00 um)")


def test_rail_one_step_inside_the_metal3_band_fails(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "stscl_add8.lef", "RECT 1.000 4.150 14.400 4.350",
         "RECT 1.000 4.145 14.400 4.345")
    assert failure(template_with(stscl_add8=MACRO), folder, "stscl_add8") == \
        ("pin A0: Metal3 track at y 3.840 um to the right edge is blocked by "
         "OBS RECT 1.000 4.145 14.400 4.345 (line 146)")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_metal3_obstruction_to_the_right_is_named(tmp_path, order):
    folder = lef_folder(tmp_path)
    near, far = "13.600 6.500 13.900 6.700", "14.000 6.900 14.300 7.100"
    add_obs(folder / "stscl_add8.lef", "Metal3", *(near, far)[::order])
    text = failure(template_with(stscl_add8=MACRO), folder, "stscl_add8")
    assert re.fullmatch(r"pin S0: Metal3 track at y 6.720 um to the right "
                        rf"edge is blocked by OBS RECT {near} \(line \d+\)",
                        text), text


def test_metal3_of_another_pin_blocks_the_track(tmp_path):
    folder = lef_folder(tmp_path)
    edit(folder / "stscl_add8.lef", "        RECT 10.000 16.700 13.590 16.900 ;\n",
         "        RECT 10.000 16.700 13.590 16.900 ;\n"
         "        RECT 13.700 14.200 14.400 14.400 ;\n")
    assert failure(template_with(stscl_add8=MACRO), folder, "stscl_add8") == \
        ("pin A1: Metal3 track at y 13.920 um to the right edge is blocked by "
         "pin S1 RECT 13.700 14.200 14.400 14.400 (line 56)")


# ----------------------------------------------------------------- rules ---

def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(pin_check.CheckError, match="cannot read the kit's"):
        pin_check.read_rules(tmp_path / "main_rules.md")


def test_rule_table_without_a_rule_fails(tmp_path):
    path = tmp_path / "main_rules.md"
    path.write_text("|M2.b |5.17. M2.b Min. Metal2 space |0.21 |\n"
                    "|M3.a |5.17. M3.a Min. Metal3 width |0.2 |\n")
    with pytest.raises(pin_check.CheckError, match="gives no rule M3.b"):
        pin_check.read_rules(path)


@pytest.mark.parametrize("value", ["O.21", "inf"])
def test_garbled_rule_value_fails(tmp_path, value):
    path = tmp_path / "main_rules.md"
    path.write_text(f"|M2.b |5.17. M2.b Min. Metal2 space |{value} |\n")
    with pytest.raises(pin_check.CheckError, match=f"'{value}' is no number"):
        pin_check.read_rules(path)


# ------------------------------------------------------------------- cli ---

def test_command_fails_with_a_broken_lef(tmp_path):
    folder = committed_folder(tmp_path)
    edit(folder / "stscl_buf.lef", "RECT 6.620 2.985 6.820 3.825",
         "RECT 7.100 2.985 7.300 3.825")
    done = run("--lef-dir", folder)
    assert done.returncode == 1
    assert re.search(r"^stscl_buf\s+FAIL\s+pin A_N: x centre 7.200 um is "
                     r"column 15", done.stdout, flags=re.M)
    cells = len(pin_check.load_template().CELLS)
    assert done.stdout.splitlines()[-1] == f"pin check: FAIL, 1 of {cells} cells"


def test_command_fails_without_the_kit(tmp_path):
    done = run("--rules", tmp_path / "none.md")
    assert done.returncode == 1
    assert done.stdout.startswith("pin check: FAIL, cannot read the kit's "
                                  "rule table")
