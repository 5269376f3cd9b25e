# ----------------------------------------------------------------------------
# stscl_buf.py                     STSCL buffer PCell, Y = A
# ----------------------------------------------------------------------------
import template
from draw import Canvas
from params import Parameter

NAME = "stscl_buf"

# ------------------------------------------------------------ parameters ---

# The defaults are the library cell of the CDL; other values draw a variant
# for study, with no CDL of its own. The devices are placed by hand, so the
# ranges are those whose ends pass the kit's DRC: other pair widths do not.
PARAMETERS = (
    Parameter("tail_l", 2.0,  1.5,  2.0, "um", "length of the tail"),
    Parameter("load_l", 0.7,  0.5,  1.0, "um", "length of the loads"),
)
DEFAULTS = {parameter.name: parameter.default for parameter in PARAMETERS}


def sizes(values):
    """(tail, pair, load) device parameters of the kit's PCells."""
    return ({"w": "1u", "l": f"{values['tail_l']:.3f}u", "ng": "1"},
            {"w": "0.5u", "l": "0.13u", "ng": "1"},
            {"w": "0.3u", "l": f"{values['load_l']:.3f}u", "ng": "1"})

# ------------------------------------------------------------- placement ---

# The tail stays under the tracks, its gate on the VBN track. The pair and
# the loads sit right of the clock tracks and the column kept free after
# them, so that no clock track runs over a data wire of the pair.
TAIL_ORIGIN  = (0.80, 1.40)
PAIR_Y       = 3.00
PAIR_A_X     = 4.68           # mirrored, gate contact on its left
PAIR_AN_X    = 6.36           # turned, gate contact on its right
GATE_REACH   = 0.36           # Activ edge to pair gate contact centre
LOAD_Y       = 9.10           # load origin, source at the top
LOAD_N_X     = 2.21           # Y_N well
LOAD_P_X     = 4.96           # Y well
TAP_Y        = 7.57           # n-tap of a minimum load
WELL_BOTTOM  = 7.15
TAP_CLEAR    = 0.56           # load Activ bottom to the centre of a lower n-tap
Y_N_RUN      = 4.20
Y_RUN        = 4.65


def center(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def draw_load(canvas, x, load_size):
    """A load turned so that its source faces VDD, in its own well, with its n-tap under the drain.

    Returns the device, the x of its tap and drain column and the y of its tap.
    """
    load = canvas.device("pmos", x, LOAD_Y, rotation=270, **load_size)
    pads = sorted(load.pads(), key=lambda b: b[1])
    drain, source = pads[0], pads[-1]
    tap_x = center(drain)[0]
    tap_y = min(TAP_Y, round(load.bbox()[1] - TAP_CLEAR, 3))

    canvas.ntap(tap_x, tap_y, well=False)
    well = load.bbox("NWell")
    canvas.rect("NWell", well[0], tap_y - (TAP_Y - WELL_BOTTOM), well[2], well[3])
    canvas.wire("Metal1", [(tap_x, center(source)[1]), (tap_x, template.CELL_HEIGHT - 0.33)])
    canvas.wire("Metal1", [(tap_x, center(drain)[1]), (tap_x, tap_y)])
    return load, tap_x, tap_y


def draw(layout, cell, **given):
    tail_size, pair_size, load_size = sizes({**DEFAULTS, **given})
    canvas = Canvas(layout, cell)
    width = canvas.frame(NAME)
    vbn_x = template.track_x("VBN")
    vbp_x = template.track_x("VBP")

    # tail with its gate on the VBN track
    tail = canvas.device("nmos", *TAIL_ORIGIN, **tail_size)
    t_source, t_drain = tail.pads()[0], tail.pads()[-1]
    t_gate = tail.gates()[0]
    contact_y = TAIL_ORIGIN[1] - 0.22
    canvas.rect("GatPoly", t_gate[0], contact_y - 0.15, t_gate[2], t_gate[1] + 0.01)
    canvas.poly_contact(vbn_x, contact_y)
    canvas.via1(vbn_x, contact_y, m2=False)
    canvas.wire("Metal1", [(center(t_source)[0], t_source[3]),
                           (center(t_source)[0], template.STRAP_INSET + 0.2)])

    # differential pair
    pair_a = canvas.device("nmos", PAIR_A_X, PAIR_Y, rotation=90, mirror=True, **pair_size)
    pair_an = canvas.device("nmos", PAIR_AN_X, PAIR_Y, rotation=90, **pair_size)
    a_x, a_y = canvas.data_pin(NAME, "A")
    an_x, an_y = canvas.data_pin(NAME, "A_N")
    for pair, x in ((pair_a, a_x), (pair_an, an_x)):
        gate = pair.gates()[0]
        canvas.rect("GatPoly", min(x, gate[0]), gate[1], max(x, gate[2]), gate[3])
        canvas.poly_contact(x, (gate[1] + gate[3]) / 2)

    a_source = sorted(pair_a.pads(), key=lambda b: b[1])[0]
    an_source = sorted(pair_an.pads(), key=lambda b: b[1])[0]
    a_drain = sorted(pair_a.pads(), key=lambda b: b[1])[-1]
    an_drain = sorted(pair_an.pads(), key=lambda b: b[1])[-1]
    join_y = center(a_source)[1]
    join_x = center(a_source)[0]
    canvas.wire("Metal1", [(join_x, join_y), (center(an_source)[0] - 0.1, join_y)])
    canvas.wire("Metal1", [(center(t_drain)[0], t_drain[3]), (center(t_drain)[0], 2.75),
                           (join_x, 2.75), (join_x, join_y)])

    # loads with their gates on one GatPoly line to the VBP track
    load_n, yn_x, yn_tap = draw_load(canvas, LOAD_N_X, load_size)
    load_p, y_x, y_tap = draw_load(canvas, LOAD_P_X, load_size)
    gate_n, gate_p = load_n.gates()[0], load_p.gates()[0]
    canvas.rect("GatPoly", vbp_x, gate_n[1], gate_p[2], gate_n[3])
    gate_y = (gate_n[1] + gate_n[3]) / 2
    canvas.poly_contact(vbp_x, gate_y)
    canvas.via1(vbp_x, gate_y, m2=False)

    # outputs: Y_N on the A side, Y on the A_N side
    yn_pin = canvas.data_pin(NAME, "Y_N")
    y_pin = canvas.data_pin(NAME, "Y")
    canvas.wire("Metal1", [(yn_x, yn_tap), (yn_x, yn_pin[1]), (join_x, yn_pin[1]),
                           (join_x, center(a_drain)[1])])
    drain_x = center(an_drain)[0] - 0.1
    canvas.wire("Metal1", [(y_x, y_tap), (y_x, y_pin[1]), (drain_x, y_pin[1]),
                           (drain_x, center(an_drain)[1])])

    # substrate tap
    canvas.device("ptap1", 5.46, 0.12, w="0.78u", l="0.78u")
    return width

