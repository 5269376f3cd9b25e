# ----------------------------------------------------------------------------
# test_pcells.py                   PCell library, template and channel router
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))

import draw      # noqa: E402
import library   # noqa: E402
import rows      # noqa: E402
import template  # noqa: E402

PIN = (10, 2)
TEXT = (10, 25)


def labelled_pins(layout, cell):
    shapes = db.Region(cell.shapes(layout.layer(*PIN)))
    found = {}
    for text in cell.shapes(layout.layer(*TEXT)).each():
        if text.is_text():
            point = db.Point(text.text.x, text.text.y)
            boxes = [p.bbox() for p in shapes.each() if p.bbox().contains(point)]
            found[text.text.string] = boxes
    return found


@pytest.fixture(scope="module")
def built():
    return {cell: library.build(cell) for cell in library.CELLS}


# ---------------------------------------------------------------- frames ---

@pytest.mark.parametrize("cell", library.CELLS)
def test_boundary_is_the_template_size(built, cell):
    layout, top = built[cell]
    boundary = top.bbox(layout.layer(189, 0))
    assert boundary == draw.box(0, 0, template.cell_width(cell), template.cell_height(cell))


@pytest.mark.parametrize("cell", library.CELLS)
def test_data_pins_sit_at_their_template_boxes(built, cell):
    layout, top = built[cell]
    found = labelled_pins(layout, top)
    for pin in template.CELLS[cell]["pins"]:
        assert found.get(pin) == [draw.box(*template.pin_box(cell, pin))], pin


@pytest.mark.parametrize("cell", library.CELLS)
def test_tracks_run_the_full_height(built, cell):
    layout, top = built[cell]
    found = labelled_pins(layout, top)
    entry = template.CELLS[cell]
    for track, _ in template.TRACKS:
        if track in entry.get("crossed", ()):
            continue
        if entry["tracks"]:
            box = template.track_box(track, template.cell_height(cell), entry.get("track_offset", 0))
            assert found.get(track) == [draw.box(*box)]
        else:
            assert track not in found


def test_straps_keep_m1e_between_stacked_cells():
    vdd = template.strap_box("VDD", 1.0)
    vss = template.strap_box("VSS", 1.0)
    assert round(template.CELL_HEIGHT - vdd[3] + vss[1], 3) == 0.22


# ------------------------------------------------------------ the library ---

@pytest.mark.parametrize("cell", ["stscl_nfit", "stscl_buf"])
def test_pcell_library_draws_what_the_build_writes(built, cell):
    library.Library()
    layout = db.Layout()
    layout.dbu = template.DBU
    variant = layout.create_cell(cell, library.LIBRARY, {})
    assert variant is not None
    reference, top = built[cell]
    for layer in ((1, 0), (5, 0), (8, 0), (10, 0), (31, 0)):
        mine = db.Region(variant.begin_shapes_rec(layout.layer(*layer)))
        theirs = db.Region(top.begin_shapes_rec(reference.layer(*layer)))
        assert (mine ^ theirs).is_empty(), layer


# ---------------------------------------------------------------- router ---

def bare_rows(channel=(4.20, 5.04)):
    layout = db.Layout()
    layout.dbu = template.DBU
    canvas = draw.Canvas(layout, layout.create_cell("probe"))
    return rows.Rows(canvas, 20.0, 10.08, 2.0, 8.0, channel)


def test_router_keeps_a_lower_stub_two_tracks_under_an_upper_one():
    router = bare_rows(channel=(4.20, 5.46))
    router.stubs = {"low": [(10, 3.0)], "high": [(10, 9.0)]}
    placed = router.route()
    assert placed["high"] - placed["low"] >= 2 * rows.TRACK_PITCH - 1e-9


def test_router_fails_where_the_order_cannot_be_kept():
    router = bare_rows(channel=(4.20, 4.62))
    router.stubs = {"low": [(10, 3.0)], "high": [(10, 9.0)]}
    with pytest.raises(ValueError, match="no track"):
        router.route()


def test_router_fails_on_a_full_channel():
    router = bare_rows(channel=(4.20, 4.20))
    router.stubs = {"a": [(10, 3.0), (14, 3.0)], "b": [(12, 3.0), (16, 3.0)]}
    with pytest.raises(ValueError, match="no track"):
        router.route()


def test_router_shares_a_track_between_nets_two_columns_apart():
    router = bare_rows(channel=(4.20, 4.20))
    router.stubs = {"a": [(10, 3.0), (12, 3.0)], "b": [(14, 3.0), (16, 3.0)]}
    placed = router.route()
    assert placed["a"] == placed["b"]


def test_router_refuses_a_pin_off_the_track_grid():
    router = bare_rows()
    router.stubs = {"a": [(10, 3.0)]}
    router.fix("a", 4.30)
    with pytest.raises(ValueError, match="off the track grid"):
        router.route()


# ------------------------------------------------------- parallel builds ---

def test_builds_side_by_side_do_not_race(tmp_path):
    """The kit's PCell library writes fixed temporary names; four builds at once must all finish."""
    import subprocess
    runs = [subprocess.Popen([sys.executable, str(ROOT / "pcells" / "build.py"), "stscl_nfit",
                              "-o", str(tmp_path / f"run{i}")],
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE) for i in range(4)]
    for run in runs:
        _, error = run.communicate(timeout=600)
        assert run.returncode == 0, error.decode()
    assert len(list(tmp_path.glob("run*/stscl_nfit.gds"))) == 4


def test_router_refuses_a_terminal_pad_in_the_channel():
    router = bare_rows(channel=(4.20, 5.46))
    router.stubs = {"a": [(10, 4.90)], "b": [(12, 3.0)]}
    with pytest.raises(ValueError, match="within"):
        router.route()


def test_router_refuses_a_terminal_pad_just_under_the_channel():
    router = bare_rows(channel=(4.20, 5.46))
    router.stubs = {"a": [(10, 4.20 - 0.48)]}
    with pytest.raises(ValueError, match="within"):
        router.route()


def test_router_takes_a_terminal_pad_clear_of_the_channel():
    router = bare_rows(channel=(4.20, 5.46))
    router.stubs = {"a": [(10, 4.20 - 0.50), (12, 3.0)]}
    assert "a" in router.route()
