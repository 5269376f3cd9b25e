# ----------------------------------------------------------------------------
# test_write_lef.py                tests of the block LEF writer
# ----------------------------------------------------------------------------

import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "write_lef.py"

spec = importlib.util.spec_from_file_location("write_lef", SCRIPT)
write_lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_lef)

template = write_lef.load_template()

CELL     = "stscl_buf"
WIDTH    = template.cell_width(CELL)
PORTS    = "output Y, inout VDD, inout VSS"

# layers
M1       = (8, 0)
M1_PIN   = (8, 2)
M1_TEXT  = (8, 25)
M2       = (10, 0)
M2_PIN   = (10, 2)
M2_TEXT  = (10, 25)
M3       = (30, 0)
M3_PIN   = (30, 2)
M3_TEXT  = (30, 25)
BOUNDARY = (189, 0)

# Unlabelled Metal1 wire, an L of 1.5 x 0.2 um and 0.2 x 1.8 um (0.66 um2)
WIRE = ((0.5, 2.0), (2.0, 2.0), (2.0, 2.2), (0.7, 2.2), (0.7, 4.0),
        (0.5, 4.0))
WIRE_AREA = 1.5 * 0.2 + 0.2 * 1.8

# Metal2 beyond each end of the Y pin
Y_OVERHANG = 0.3


# ---------------------------------------------------------------- inputs ---

def dbu(micrometres):
    return round(micrometres / template.DBU)


def box(corners):
    return kdb.Box(*(dbu(value) for value in corners))


class FakeCell:
    """Layout of a small fake cell, drawn shape by shape."""

    def __init__(self, name=CELL, boundary=True, height=None):
        self.layout = kdb.Layout()
        self.layout.dbu = template.DBU
        self.top = self.layout.create_cell(name)
        if boundary:
            self.draw(BOUNDARY, box((0, 0, WIDTH,
                                     height or template.CELL_HEIGHT)))

    def draw(self, layer, shape, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, string, x, y):
        self.draw(layer, kdb.Text(string, dbu(x), dbu(y)))

    def pin(self, name, corners, drawn=M1, pin=M1_PIN, text=M1_TEXT):
        shape = box(corners)
        self.draw(drawn, shape)
        self.draw(pin, shape)
        centre = shape.center()
        self.draw(text, kdb.Text(name, centre.x, centre.y))

    def save(self, path):
        self.layout.write(str(path))
        return path


def standard_cell(**options):
    """prBoundary, VDD and VSS straps, the Y pin and one unlabelled wire."""
    fake = FakeCell(**options)
    for strap in ("VDD", "VSS"):
        fake.pin(strap, template.strap_box(strap, WIDTH))
    x0, y0, x1, y1 = template.pin_box(CELL, "Y")
    fake.draw(M2, box((x0, y0 - Y_OVERHANG, x1, y1 + Y_OVERHANG)))
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.label(M2_TEXT, "Y", (x0 + x1) / 2, (y0 + y1) / 2)
    fake.draw(M1, kdb.Polygon([kdb.Point(dbu(x), dbu(y)) for x, y in WIRE]))
    return fake


def write_verilog(path, ports=PORTS, cell=CELL):
    path.write_text(f"module {cell} ({ports});\nendmodule\n")
    return path


def run(tmp_path, fake, ports=PORTS, cell=CELL):
    gds = fake.save(tmp_path / f"{cell}.gds")
    verilog = write_verilog(tmp_path / f"{cell}.v", ports, cell)
    return write_lef.lef_text(cell, gds, verilog)


# ------------------------------------------------------------ lef reader ---

def parse_lef(text):
    """SIZE, pins and OBS of a one-macro LEF; any other line fails."""
    lef = {"pins": {}, "obs": {}}
    pin = section = layer = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        key = words[0]
        if key not in ("END", "PORT", "OBS", "MACRO", "PIN"):
            assert words[-1] == ";", line
            words = words[:-1]
        if key == "SIZE":
            assert words[2] == "BY"
            lef["size"] = (words[1], words[3])
        elif key == "PIN":
            pin = {"layers": {}}
            lef["pins"][words[1]] = pin
            section = pin["layers"]
        elif key in ("DIRECTION", "USE"):
            pin[key] = words[1]
        elif key == "OBS":
            section = lef["obs"]
        elif key == "LAYER":
            layer = section.setdefault(words[1], [])
        elif key == "RECT":
            layer.append(kdb.Polygon(kdb.Box(*(dbu(float(value))
                                               for value in words[1:5]))))
        elif key == "POLYGON":
            values = [dbu(float(value)) for value in words[1:]]
            layer.append(kdb.Polygon([kdb.Point(x, y) for x, y
                                      in zip(values[0::2], values[1::2])]))
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO",
                     "CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "PORT",
                     "END"):
            lef.setdefault(key, []).append(words[1:])
        else:
            raise AssertionError(f"unparsed LEF line: {line}")
    return lef


def region(shapes):
    result = kdb.Region()
    for shape in shapes:
        result.insert(shape)
    return result


def gds_region(fake, layer):
    return kdb.Region(fake.top.begin_shapes_rec(
        fake.layout.layer(*layer))).merged()


def pin_region(lef, metal):
    return region(shape for pin in lef["pins"].values()
                  for shape in pin["layers"].get(metal, []))


def um2(area):
    return area * template.DBU ** 2


# ------------------------------------------------------------------ size ---

def test_header_and_macro(tmp_path):
    text = run(tmp_path, standard_cell())
    lef = parse_lef(text)
    assert "Generated by flow/write_lef.py from stscl_buf.gds" in text
    assert ["5.8"] in lef["VERSION"]
    assert lef["MACRO"] == [[CELL]]
    assert lef["CLASS"] == [["BLOCK"]]
    assert lef["ORIGIN"] == [["0", "0"]]
    assert lef["SYMMETRY"] == [["X", "Y"]]
    assert "SITE" not in text
    assert text.rstrip().endswith("END LIBRARY")


def test_size_from_prboundary(tmp_path):
    lef = parse_lef(run(tmp_path, standard_cell(
        height=2 * template.CELL_HEIGHT)))
    assert lef["size"] == (f"{WIDTH:.3f}", f"{2 * template.CELL_HEIGHT:.3f}")


def test_size_from_template_without_prboundary(tmp_path):
    lef = parse_lef(run(tmp_path, standard_cell(boundary=False)))
    assert lef["size"] == (f"{WIDTH:.3f}", f"{template.CELL_HEIGHT:.3f}")


@pytest.mark.parametrize("corners, message", [
    ((0, 0, WIDTH + template.GRID_X, template.CELL_HEIGHT), "wide"),
    ((0, 0, WIDTH, template.CELL_HEIGHT + template.DBU), "multiple"),
    ((template.GRID_X, 0, WIDTH + template.GRID_X, template.CELL_HEIGHT),
     "origin"),
])
def test_size_off_template_fails(tmp_path, corners, message):
    fake = standard_cell(boundary=False)
    fake.draw(BOUNDARY, box(corners))
    with pytest.raises(write_lef.LefError, match=message):
        run(tmp_path, fake)


def test_metal_outside_outline_fails(tmp_path):
    fake = standard_cell()
    fake.draw(M3, box((WIDTH - 0.2, 1.0, WIDTH + template.DBU, 1.2)))
    with pytest.raises(write_lef.LefError, match="outside"):
        run(tmp_path, fake)


# ------------------------------------------------------------------ pins ---

def test_pins(tmp_path):
    lef = parse_lef(run(tmp_path, standard_cell()))
    assert list(lef["pins"]) == ["Y", "VDD", "VSS"]
    expected = {
        "Y":   ("OUTPUT", "SIGNAL", "Metal2", template.pin_box(CELL, "Y")),
        "VDD": ("INOUT",  "POWER",  "Metal1", template.strap_box("VDD", WIDTH)),
        "VSS": ("INOUT",  "GROUND", "Metal1", template.strap_box("VSS", WIDTH)),
    }
    for name, (direction, use, metal, corners) in expected.items():
        pin = lef["pins"][name]
        assert pin["DIRECTION"] == direction
        assert pin["USE"] == use
        assert list(pin["layers"]) == [metal]
        assert pin["layers"][metal] == [kdb.Polygon(box(corners))]


def test_clock_bias_and_metal3_pins(tmp_path):
    fake = standard_cell()
    for name in ("CK", "VBP"):
        fake.pin(name, template.track_box(name), M2, M2_PIN, M2_TEXT)
    fake.pin("CKB", (1.0, 7.0, 1.4, 7.4), M3, M3_PIN, M3_TEXT)
    fake.pin("A", template.pin_box(CELL, "A"), M2, M2_PIN, M2_TEXT)
    lef = parse_lef(run(tmp_path, fake, "input A, input CK, CKB, VBP, "
                                        + PORTS))
    assert lef["pins"]["A"]["DIRECTION"] == "INPUT"
    assert lef["pins"]["A"]["USE"] == "SIGNAL"
    assert lef["pins"]["CK"]["USE"] == "CLOCK"
    assert lef["pins"]["CKB"]["USE"] == "CLOCK"
    assert lef["pins"]["CKB"]["DIRECTION"] == "INPUT"
    assert lef["pins"]["VBP"]["USE"] == "SIGNAL"
    assert lef["pins"]["CK"]["layers"]["Metal2"] == [
        kdb.Polygon(box(template.track_box("CK")))]
    assert list(lef["pins"]["CKB"]["layers"]) == ["Metal3"]


@pytest.mark.parametrize("swapped", [False, True])
def test_each_label_takes_its_own_shape(tmp_path, swapped):
    fake = standard_cell()
    first, second = ("Y_N", "A") if swapped else ("A", "Y_N")
    for shape_of, name in (("A", first), ("Y_N", second)):
        corners = template.pin_box(CELL, shape_of)
        fake.pin(name, corners, M2, M2_PIN, M2_TEXT)
    lef = parse_lef(run(tmp_path, fake, "input A, output Y_N, " + PORTS))
    assert lef["pins"][first]["layers"]["Metal2"] == [
        kdb.Polygon(box(template.pin_box(CELL, "A")))]
    assert lef["pins"][second]["layers"]["Metal2"] == [
        kdb.Polygon(box(template.pin_box(CELL, "Y_N")))]


def test_label_on_pin_edge_is_taken(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "A")
    fake.draw(M2, box((x0, y0, x1, y1)))
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.label(M2_TEXT, "A", x1, y1)
    lef = parse_lef(run(tmp_path, fake, "input A, " + PORTS))
    assert lef["pins"]["A"]["layers"]["Metal2"] == [
        kdb.Polygon(box((x0, y0, x1, y1)))]


# ------------------------------------------------------------------- obs ---

def check_obs_exact(fake, lef):
    for metal, layer in (("Metal1", M1), ("Metal2", M2), ("Metal3", M3)):
        metal_region = gds_region(fake, layer)
        pins = pin_region(lef, metal).merged()
        obs_shapes = lef["obs"].get(metal, [])
        obs = region(obs_shapes)
        assert (obs ^ (metal_region - pins)).is_empty(), metal
        assert (obs - metal_region).is_empty(), metal
        assert (obs & pins).is_empty(), metal
        assert sum(shape.area() for shape in obs_shapes) \
            == obs.merged().area(), metal


def test_obs_is_exactly_the_unlabelled_metal(tmp_path):
    fake = standard_cell()
    lef = parse_lef(run(tmp_path, fake))
    check_obs_exact(fake, lef)
    wire = kdb.Region(kdb.Polygon([kdb.Point(dbu(x), dbu(y))
                                   for x, y in WIRE]))
    assert (region(lef["obs"]["Metal1"]) ^ wire).is_empty()
    x0, y0, x1, y1 = template.pin_box(CELL, "Y")
    overhang = region([box((x0, y0 - Y_OVERHANG, x1, y0)),
                       box((x0, y1, x1, y1 + Y_OVERHANG))])
    assert (region(lef["obs"]["Metal2"]) ^ overhang).is_empty()
    assert "Metal3" not in lef["obs"]


def test_obs_takes_metal_of_subcells(tmp_path):
    fake = standard_cell()
    child = fake.layout.create_cell("lef_child")
    fake.draw(M1, box((0, 0, 0.4, 0.2)), cell=child)
    fake.top.insert(kdb.CellInstArray(child.cell_index(),
                                      kdb.Trans(kdb.Trans.R90, dbu(3.0),
                                                dbu(7.0))))
    fake.top.insert(kdb.CellInstArray(child.cell_index(),
                                      kdb.Trans(dbu(3.0), dbu(8.0))))
    lef = parse_lef(run(tmp_path, fake))
    check_obs_exact(fake, lef)
    expected = region([box((2.8, 7.0, 3.0, 7.4)), box((3.0, 8.0, 3.4, 8.2))])
    assert (expected - region(lef["obs"]["Metal1"])).is_empty()


def test_obs_of_slanted_metal(tmp_path):
    fake = standard_cell()
    slant = kdb.Polygon([kdb.Point(dbu(x), dbu(y)) for x, y in
                         ((3.0, 3.0), (3.5, 3.0), (3.7, 3.2), (3.0, 3.2))])
    fake.draw(M1, slant)
    text = run(tmp_path, fake)
    assert "POLYGON" in text
    check_obs_exact(fake, parse_lef(text))


def test_metal_under_pin_and_beside_it(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "Y")
    fake.draw(M1, box((x0 - 0.5, y0, x1 + 0.5, y0 + 0.2)))
    lef = parse_lef(run(tmp_path, fake))
    check_obs_exact(fake, lef)


# --------------------------------------------------------- area, twice ---

def test_metal1_area_against_gds_and_hand(tmp_path):
    fake = standard_cell()
    lef = parse_lef(run(tmp_path, fake))
    lef_area = sum(shape.area() for shape in lef["obs"]["Metal1"]) \
        + sum(shape.area() for shape in pin_region(lef, "Metal1").each())

    layout = kdb.Layout()
    layout.read(str(tmp_path / f"{CELL}.gds"))
    metal1 = kdb.Region(layout.cell(CELL).begin_shapes_rec(
        layout.layer(*M1))).merged()
    hand = 2 * WIDTH * template.STRAP_WIDTH + WIRE_AREA

    assert lef_area == metal1.area()
    assert um2(lef_area) == pytest.approx(hand, abs=1e-6)


# --------------------------------------------------------- determinism ---

def test_two_runs_give_the_same_text(tmp_path):
    fake = standard_cell()
    assert run(tmp_path, fake) == run(tmp_path, fake)


def test_shape_order_does_not_change_the_text(tmp_path):
    (tmp_path / "forward").mkdir()
    (tmp_path / "reverse").mkdir()
    forward = run(tmp_path / "forward", standard_cell())

    fake = FakeCell()
    fake.draw(M1, kdb.Polygon([kdb.Point(dbu(x), dbu(y)) for x, y in WIRE]))
    x0, y0, x1, y1 = template.pin_box(CELL, "Y")
    fake.label(M2_TEXT, "Y", (x0 + x1) / 2, (y0 + y1) / 2)
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.draw(M2, box((x0, y0 - Y_OVERHANG, x1, y1 + Y_OVERHANG)))
    for strap in ("VSS", "VDD"):
        fake.pin(strap, template.strap_box(strap, WIDTH))
    assert run(tmp_path / "reverse", fake) == forward


# -------------------------------------------------------------- verilog ---

@pytest.mark.parametrize("source", [
    "module stscl_buf (input wire A, A_N, output Y, inout VDD, VSS);\n"
    "endmodule\n",
    "// model\nmodule stscl_buf (A, A_N, Y, VDD, VSS);\n"
    "  input A, A_N; /* pair */\n  output Y;\n  inout VDD, VSS;\n"
    "endmodule\n",
])
def test_verilog_ports(tmp_path, source):
    path = tmp_path / "model.v"
    path.write_text(source)
    assert write_lef.read_ports(CELL, path) == [
        ("A", "INPUT"), ("A_N", "INPUT"), ("Y", "OUTPUT"),
        ("VDD", "INOUT"), ("VSS", "INOUT")]


@pytest.mark.parametrize("source, message", [
    ("module stscl_buf (input [1:0] A, inout VDD);\nendmodule\n", "bus"),
    ("module stscl_buf (A, input Y);\nendmodule\n", "no direction"),
    ("module stscl_buf (input A, input A);\nendmodule\n", "twice"),
    ("module stscl_buf (input A+, inout VDD);\nendmodule\n", "parse"),
    ("module stscl_nfit (input A);\nendmodule\n", "no module"),
])
def test_verilog_faults(tmp_path, source, message):
    path = tmp_path / "model.v"
    path.write_text(source)
    with pytest.raises(write_lef.LefError, match=message):
        write_lef.read_ports(CELL, path)


# -------------------------------------------------------------- failures ---

def test_missing_gds(tmp_path):
    verilog = write_verilog(tmp_path / "model.v")
    with pytest.raises(write_lef.LefError, match="cannot read GDS"):
        write_lef.lef_text(CELL, tmp_path / "absent.gds", verilog)


@pytest.mark.parametrize("kind", ["random", "random_body", "truncated"])
def test_garbled_gds(tmp_path, kind):
    good = standard_cell().save(tmp_path / "good.gds").read_bytes()
    generator = random.Random(7)
    noise = bytes(generator.randrange(256) for _ in range(len(good)))
    garbled = {"random":      noise,
               "random_body": good[:4] + noise[4:],
               "truncated":   good[:len(good) // 2]}[kind]
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(garbled)
    verilog = write_verilog(tmp_path / "model.v")
    with pytest.raises(write_lef.LefError, match="GDS"):
        write_lef.lef_text(CELL, gds, verilog)


def test_missing_verilog(tmp_path):
    gds = standard_cell().save(tmp_path / "cell.gds")
    with pytest.raises(write_lef.LefError, match="Verilog"):
        write_lef.lef_text(CELL, gds, tmp_path / "absent.v")


def test_port_without_pin(tmp_path):
    with pytest.raises(write_lef.LefError, match="port A .* no labelled"):
        run(tmp_path, standard_cell(), "input A, " + PORTS)


def test_label_just_outside_its_pin(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "A")
    fake.draw(M2, box((x0, y0, x1 + 0.1, y1)))
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.label(M2_TEXT, "A", x1 + template.DBU, y1)
    with pytest.raises(write_lef.LefError, match="label A .* no Metal2 pin"):
        run(tmp_path, fake, "input A, " + PORTS)


def test_label_over_another_metal(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "A")
    fake.draw(M2, box((x0, y0, x1, y1)))
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.label(M1_TEXT, "A", (x0 + x1) / 2, (y0 + y1) / 2)
    with pytest.raises(write_lef.LefError, match="no Metal1 pin"):
        run(tmp_path, fake, "input A, " + PORTS)


def test_label_naming_no_port(tmp_path):
    fake = standard_cell()
    fake.pin("Q", template.pin_box(CELL, "A"), M2, M2_PIN, M2_TEXT)
    with pytest.raises(write_lef.LefError, match="label Q .* names no port"):
        run(tmp_path, fake)


def test_two_labels_on_one_shape(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "Y")
    fake.label(M2_TEXT, "Y_N", x0, y0)
    with pytest.raises(write_lef.LefError, match="labels"):
        run(tmp_path, fake, "output Y, output Y_N, inout VDD, inout VSS")


def test_pin_off_drawn_metal(tmp_path):
    fake = standard_cell()
    x0, y0, x1, y1 = template.pin_box(CELL, "A")
    fake.draw(M2_PIN, box((x0, y0, x1, y1)))
    fake.label(M2_TEXT, "A", x0, y0)
    with pytest.raises(write_lef.LefError, match="not covered"):
        run(tmp_path, fake, "input A, " + PORTS)


def test_cell_not_in_template(tmp_path):
    with pytest.raises(write_lef.LefError, match="not in the template"):
        run(tmp_path, standard_cell(name="nokit_cell"), cell="nokit_cell")


def test_cell_not_in_gds(tmp_path):
    gds = standard_cell().save(tmp_path / "cell.gds")
    verilog = write_verilog(tmp_path / "model.v", cell="stscl_nfit")
    with pytest.raises(write_lef.LefError, match="no cell stscl_nfit"):
        write_lef.lef_text("stscl_nfit", gds, verilog)


# ------------------------------------------------------------ command ---

def command(tmp_path, cell, gds, verilog, output):
    return subprocess.run([sys.executable, str(SCRIPT), cell, str(gds),
                           str(verilog), "-o", str(output)],
                          capture_output=True, text=True, cwd=tmp_path)


def test_command_writes_the_file(tmp_path):
    gds = standard_cell().save(tmp_path / f"{CELL}.gds")
    verilog = write_verilog(tmp_path / f"{CELL}.v")
    output = tmp_path / "build" / "lef" / f"{CELL}.lef"
    result = command(tmp_path, CELL, gds, verilog, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == write_lef.lef_text(CELL, gds, verilog)
    assert [path.name for path in output.parent.iterdir()] == [output.name]


def test_command_fails_without_a_file(tmp_path):
    gds = standard_cell().save(tmp_path / f"{CELL}.gds")
    verilog = write_verilog(tmp_path / f"{CELL}.v", "input A, " + PORTS)
    output = tmp_path / f"{CELL}.lef"
    output.write_text("earlier LEF\n")
    result = command(tmp_path, CELL, gds, verilog, output)
    assert result.returncode != 0
    assert "write_lef: error: " in result.stderr
    assert "port A" in result.stderr
    assert not output.exists()
    assert list(tmp_path.glob(f".{CELL}.lef*")) == []
