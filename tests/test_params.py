# ----------------------------------------------------------------------------
# test_params.py                   PCell parameters, ranges and the GUI macro
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))

import library   # noqa: E402
import params    # noqa: E402
import template  # noqa: E402

SIZED = [cell for cell in library.CELLS if library.parameters(cell)]
ENDS  = [(cell, parameter, end) for cell in SIZED for parameter in library.parameters(cell)
         for end in ("low", "high")]
STEP  = 0.01                       # um, just past a range's end


def boundary(layout, top):
    box = top.bbox(layout.layer(189, 0))
    return round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)


# ----------------------------------------------------------------- ranges ---

def test_the_logic_cells_are_sized_by_parameters():
    assert set(SIZED) == {"stscl_buf", "stscl_keep", "stscl_fa"}


@pytest.mark.parametrize("cell, parameter, end", ENDS,
                         ids=[f"{cell}-{parameter.name}-{end}" for cell, parameter, end in ENDS])
def test_a_value_just_past_each_end_is_refused(cell, parameter, end):
    value = parameter.low - STEP if end == "low" else parameter.high + STEP
    with pytest.raises(params.ParameterError, match=f"{parameter.name} = .* lies outside"):
        library.build(cell, **{parameter.name: value})


@pytest.mark.parametrize("cell, parameter, end", ENDS,
                         ids=[f"{cell}-{parameter.name}-{end}" for cell, parameter, end in ENDS])
def test_each_end_of_each_range_draws(cell, parameter, end):
    layout, top = library.build(cell, **{parameter.name: getattr(parameter, end)})
    width, height = boundary(layout, top)
    assert width >= template.cell_width(cell)
    assert height == template.cell_height(cell)


@pytest.mark.parametrize("cell", SIZED)
def test_the_defaults_draw_the_library_cell(cell):
    defaults = {parameter.name: parameter.default for parameter in library.parameters(cell)}
    first, top = library.build(cell)
    second, other = library.build(cell, **defaults)
    for index in first.layer_indexes():
        info = first.get_info(index)
        mine = db.Region(top.begin_shapes_rec(index))
        theirs = db.Region(other.begin_shapes_rec(second.layer(info)))
        assert (mine ^ theirs).is_empty(), f"{cell}: layer {info} differs"


# ---------------------------------------------------------------- refusals ---

@pytest.mark.parametrize("cell", library.CELLS + library.ARRAYS)
def test_an_unknown_parameter_is_refused(cell):
    with pytest.raises(params.ParameterError, match="has no parameter w"):
        library.build(cell, w=-5)


@pytest.mark.parametrize("value", ["wide", None, float("nan"), True])
def test_a_value_that_is_no_number_is_refused(value):
    with pytest.raises(params.ParameterError, match="tree_w is"):
        library.build("stscl_fa", tree_w=value)


def test_placing_through_klayout_checks_the_names_first():
    library.Library()
    layout = db.Layout()
    layout.dbu = template.DBU
    with pytest.raises(params.ParameterError, match="has no parameter load_w"):
        library.place(layout, "stscl_keep", load_w=0.2)
    variant = library.place(layout, "stscl_keep", pair_w=0.4)
    assert boundary(layout, variant)[1] == template.CELL_HEIGHT


def test_a_klayout_variant_out_of_range_draws_nothing():
    library.Library()
    layout = db.Layout()
    layout.dbu = template.DBU
    variant = layout.create_cell("stscl_keep", library.LIBRARY, {"pair_w": 0.9})
    assert variant.bbox().area() == 0


def test_the_build_script_refuses_a_bad_parameter(tmp_path):
    script = ROOT / "pcells" / "build.py"
    for words, message in ((["stscl_fa", "--param", "tree_w=0.9"], "lies outside"),
                           (["stscl_fa", "--param", "w=-5"], "has no parameter w"),
                           (["stscl_fa", "--param", "tree_w"], "not NAME=VALUE"),
                           (["stscl_fa", "stscl_buf", "--param", "tree_w=0.4"], "exactly one")):
        done = subprocess.run([sys.executable, str(script), *words, "-o", str(tmp_path)],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert message in done.stderr


# -------------------------------------------------------------------- GUI ---

def test_the_gui_macro_opens_every_cell_in_batch_mode():
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    done = subprocess.run([klayout, "-b", "-rd", "check=1", "-r", str(ROOT / "pcells" / "open_library.py")],
                          capture_output=True, text=True, cwd=ROOT, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("open_library: ")]
    assert [line.split()[1] for line in lines] == list(library.CELLS)
