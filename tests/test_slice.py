# ----------------------------------------------------------------------------
# test_slice.py                    the bit slice and the 8-bit macro
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT / "flow"))

import add8_vectors      # noqa: E402
import assemble_add8     # noqa: E402
import draw              # noqa: E402
import library           # noqa: E402
import template          # noqa: E402

METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)
METAL2_PIN, METAL2_TEXT = (10, 2), (10, 25)


def labels(layout, cell, pin_layer, text_layer):
    """{name: [pin boxes under each of its texts]} of a cell's own shapes."""
    shapes = db.Region(cell.shapes(layout.layer(*pin_layer)))
    found = {}
    for text in cell.shapes(layout.layer(*text_layer)).each():
        if text.is_text():
            point = db.Point(text.text.x, text.text.y)
            found.setdefault(text.text.string, []).extend(
                p.bbox() for p in shapes.each() if p.bbox().contains(point))
    return found


@pytest.fixture(scope="module")
def slice_cell():
    return library.build("fa_slice")


@pytest.fixture(scope="module")
def macro():
    return assemble_add8.assemble()


# ------------------------------------------------------------------ slice ---

def test_slice_clocks_cross_once(slice_cell):
    layout, top = slice_cell
    found = labels(layout, top, METAL2_PIN, METAL2_TEXT)
    offset = template.CELLS["fa_slice"]["track_offset"]
    ck, ckb = template.track_x("CK", offset), template.track_x("CKB", offset)
    height = template.CELL_HEIGHT
    for name, bottom, upper in (("CK", ck, ckb), ("CKB", ckb, ck)):
        boxes = sorted(found[name], key=lambda b: b.bottom)
        assert len(boxes) == 2
        assert boxes[0].bottom == 0 and boxes[0].center().x == draw.um(bottom)
        assert boxes[1].top == draw.um(height) and boxes[1].center().x == draw.um(upper)


def test_slice_clock_nets_stay_apart(slice_cell):
    """No Metal2 of one clock touches the other's pin shapes."""
    layout, top = slice_cell
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    found = labels(layout, top, METAL2_PIN, METAL2_TEXT)
    for name, other in (("CK", "CKB"), ("CKB", "CK")):
        for pin in found[name]:
            piece = metal2.interacting(db.Region(pin))
            for other_pin in found[other]:
                assert piece.interacting(db.Region(other_pin)).is_empty()


def test_slice_spines_carry_the_supplies(slice_cell):
    layout, top = slice_cell
    found = labels(layout, top, METAL1_PIN, METAL1_TEXT)
    width = template.cell_width("fa_slice")
    (vdd,), (vss,) = found["VDD"], found["VSS"]
    assert vdd.left < draw.um(1.0) and vdd.height() == draw.um(template.CELL_HEIGHT)
    assert vss.right > draw.um(width - 1.0) and vss.height() == draw.um(template.CELL_HEIGHT)


def test_slice_leaves_lose_only_their_unused_tracks(slice_cell):
    layout, top = slice_cell
    for child in ("fa_slice_buf", "fa_slice_s2c"):
        found = labels(layout, layout.cell(child), METAL2_PIN, METAL2_TEXT)
        for name in ("CK", "CKB", "VBN0", "VBPL"):
            assert name not in found
        for name in ("VBP", "VBN", "VSS"):
            assert name in found


# ------------------------------------------------------------------ macro ---

def test_macro_pins_sit_at_their_template_boxes(macro):
    layout, top = macro
    found = labels(layout, top, METAL2_PIN, METAL2_TEXT)
    for pin, (column, y) in template.CELLS["stscl_add8"]["pins"].items():
        x = template.column_x(column)
        boxes = found.get(pin)
        assert boxes and len(boxes) == 1, pin
        assert boxes[0].center().x == draw.um(x), pin
        assert boxes[0].bottom <= draw.um(y) <= boxes[0].top, pin


def test_macro_boundary_is_the_template_size(macro):
    layout, top = macro
    boundary = top.bbox(layout.layer(189, 0))
    assert boundary == draw.box(0, 0, template.cell_width("stscl_add8"), template.cell_height("stscl_add8"))


def test_macro_stacks_eight_unflipped_slices_and_one_bias(macro):
    layout, top = macro
    placed = {}
    for instance in top.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance.trans)
    assert sorted(t.disp.y for t in placed["fa_slice"]) == [draw.um(i * template.CELL_HEIGHT) for i in range(8)]
    assert all(t.disp.x == 0 and not t.is_mirror() and t.angle == 0 for t in placed["fa_slice"])
    (bias,) = placed["stscl_add8_bias"]
    assert bias.disp == db.Vector(draw.um(assemble_add8.BIAS_X), draw.um(assemble_add8.BIAS_Y))


def test_macro_edge_pins_lie_on_the_metal3_grid():
    for pin, (column, y) in template.CELLS["stscl_add8"]["pins"].items():
        if pin[0] in "ABZ":
            assert round(y / 0.48, 6) == round(y / 0.48), pin


# ---------------------------------------------------------------- vectors ---

def latch_chain(vectors):
    """The sums and carry out that a chain of phase latches gives for the vectors."""
    inputs, sums, carries, seen = {}, [None] * 8, [None] * 9, []
    for judged, values in vectors:
        inputs.update(values)
        carries[0] = inputs["CI"]
        for bit in range(8):
            if inputs["CK" if bit % 2 == 0 else "CKB"]:
                a, b, c = inputs[f"A{bit}"], inputs[f"B{bit}"], carries[bit]
                if c is None:
                    sums[bit] = carries[bit + 1] = None
                    continue
                sums[bit] = a ^ b ^ c
                carries[bit + 1] = (a & b) | (c & (a ^ b))
        seen.append((judged, list(sums), carries[8]))
    return seen


def test_vectors_give_every_word_in_the_hold_phase_of_bit_7():
    words = add8_vectors.WORDS
    seen = latch_chain(add8_vectors.phases())
    for index, (total, carry) in enumerate(add8_vectors.expected()):
        phase = 2 * index + 8            # bit 7 holds word index in this phase
        _, sums, carry_out = seen[phase]
        assert carry_out == carry
        assert sums[7] == (total >> 7) & 1


def test_vectors_give_each_bit_its_own_word():
    seen = latch_chain(add8_vectors.phases())
    for index, (total, _) in enumerate(add8_vectors.expected()):
        for bit in range(8):
            _, sums, _ = seen[2 * index + bit + 1]
            assert sums[bit] == (total >> bit) & 1, (index, bit)


def test_vectors_change_operands_only_in_their_bit_phase():
    previous = {}
    for phase, (_, values) in enumerate(add8_vectors.phases()):
        for name, value in values.items():
            if name[0] in "AB" and phase > 0 and previous.get(name) != value:
                bit = int(name[-1])
                assert (phase - bit) % 2 == 0, (phase, name)
        previous.update(values)


def test_vectors_are_judged_once_every_bit_has_evaluated():
    judged = [judged for judged, _ in add8_vectors.phases()]
    assert judged[:8] == [False] * 8 and all(judged[8:])


def test_configuration_holds_the_printed_vectors():
    config = tomllib.loads((ROOT / "signoff" / "stscl.toml").read_text())
    (cell,) = [c for c in config["cell"] if c["name"] == "stscl_add8"]
    printed = "\n".join(add8_vectors.toml_lines(add8_vectors.phases()))
    assert cell["vectors"] == tomllib.loads(printed)["vectors"]


def test_vectors_show_every_output_at_both_levels_when_judged():
    seen = latch_chain(add8_vectors.phases())
    judged = [(sums, carry) for flag, sums, carry in seen if flag]
    for bit in range(8):
        assert {sums[bit] for sums, _ in judged} == {0, 1}, bit
    assert {carry for _, carry in judged} == {0, 1}
