# ----------------------------------------------------------------------------
# stscl_nfit.py                    test NMOS for the subthreshold slope fit
# ----------------------------------------------------------------------------
import template
from draw import Canvas

NAME = "stscl_nfit"
PAIR = {"w": "0.5u", "l": "0.13u", "ng": "1"}


def draw(layout, cell):
    canvas = Canvas(layout, cell)
    width = canvas.frame(NAME, tracks=False)

    # device
    nmos = canvas.device("nmos", 2.0, 6.5, **PAIR)
    source, drain = nmos.pads()[0], nmos.pads()[-1]
    gate = nmos.gates()[0]
    gate_x = (gate[0] + gate[2]) / 2

    # gate contact below the channel, offset away from the source
    contact_x, contact_y = gate_x + 0.2, 5.75
    canvas.rect("GatPoly", gate[0], contact_y, gate[2], gate[1] + 0.01)
    canvas.rect("GatPoly", gate[0], contact_y - 0.065, contact_x, contact_y + 0.065)
    canvas.poly_contact(contact_x, contact_y)

    # pins
    d_x, d_y = canvas.data_pin(NAME, "D")
    g_x, g_y = canvas.data_pin(NAME, "G")
    s_x, s_y = canvas.data_pin(NAME, "S")

    # wiring
    drain_x = (drain[0] + drain[2]) / 2
    source_x = (source[0] + source[2]) / 2
    canvas.wire("Metal1", [(drain_x, drain[3]), (drain_x, 7.2), (d_x, 7.2), (d_x, d_y)])
    canvas.wire("Metal1", [(contact_x, contact_y), (contact_x, 4.48), (g_x, 4.48), (g_x, g_y)])
    canvas.wire("Metal1", [(source_x, source[3]), (source_x, 3.92), (s_x, 3.92), (s_x, s_y)])

    # substrate tap
    tap = canvas.device("ptap1", 0.6, 0.12, w="0.78u", l="0.78u")
    return width

