#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_words.py                   skewed words and decks of the chain benches
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# -------------------------------------------------------------- constants ---

BITS   = 8
MASK   = (1 << BITS) - 1

# (A, B, CI) of every judged word. The sums alternate between a value and its
# complement, so every sum bit evaluates from the opposite full swing at
# most words. Words 2 and 4 carry from CI through all eight bits, word 6
# generates at bit 0 and propagates through bits 1 to 7, and the last eight
# sums are of mixed bits.
WORDS = (
    (0x00, 0x00, 0),
    (0xFF, 0x00, 0),
    (0xFF, 0x00, 1),
    (0x55, 0xAA, 0),
    (0x80, 0x7F, 1),
    (0x0F, 0xF0, 0),
    (0x01, 0xFF, 0),
    (0xA5, 0x5A, 0),
    (0x3C, 0x1D, 1),
    (0xE7, 0xBE, 0),
    (0x9B, 0xA0, 1),
    (0x42, 0x81, 0),
    (0xD8, 0xBD, 1),
    (0x13, 0x56, 0),
    (0xF1, 0x1D, 1),
    (0x6E, 0x82, 0),
)

# Evaluated before the first judged word and not judged, so that word 0
# evaluates from the opposite state rather than from the operating point.
LEAD   = ((0xFF, 0x00, 0),)

# (A, B, CI) of the words of the model bench, which compares Z with the
# Verilog model. Every sum bit toggles at every word, and each carry is
# decided in its own bit (none, propagate with no carry, generate, kill), so
# no word waits on a long carry at the least period.
MODEL_WORDS = (
    (0x55, 0xAA, 0),
    (0x00, 0x00, 0),
    (0xFF, 0xFF, 1),
    (0x00, 0x00, 0),
)
MODEL_LEAD  = ((0x00, 0x00, 0),)

# The least error-free data period of the search, 3.3*td as set.
MODEL_RATIO = 3.3

# The chain starts at t = 0 in phase -1 (CKB high), CK first rises at the
# start of phase 0, and phase n lasts from (n + 1)*half to (n + 2)*half.
FIRST_EDGE = 1

# Operands of an evaluation change this share of a phase into the phase
# before it, which is the hold phase of their bit.
CHANGE = 0.5

# Phases after the last register sample, so the last word is read.
TAIL   = 3
MODEL_TAIL = 1

# A register output is read this share of a phase after the clock edge at
# which it samples, before any Z edge of the next phase, and is a logic level
# within RAIL_SHARE of VDD of a rail. CO is read END_MARGIN of a phase before
# the end of the hold of bit 7.
READ_AT    = 0.2
RAIL_SHARE = 0.1
END_MARGIN = 0.01


# --------------------------------------------------------------- schedule ---

def result(word):
    """(sum, carry out) of one (A, B, CI) word."""
    a, b, ci = word
    total = a + b + ci
    return total & MASK, total >> BITS


def phase(bit, word, lead=LEAD):
    """The phase in which a bit evaluates a judged word (negative indices are lead-in words)."""
    return 2 * (word + len(lead)) + bit


def phase_start(number, half):
    """Time at which a phase begins."""
    return (number + FIRST_EDGE) * half


def sample_phase(bit, word, lead=LEAD):
    """The phase at whose start the bit's register samples the word: the end of the bit's hold."""
    return phase(bit, word, lead) + 2


def stop_phase(table=WORDS, lead=LEAD, tail=TAIL):
    """The phase at whose start the run ends."""
    return sample_phase(BITS - 1, len(table) - 1, lead) + tail


def all_words(table=WORDS, lead=LEAD):
    return lead + table


# ------------------------------------------------------------------- deck ---

def level(value):
    return "{vdd}" if value else "{lo}"


def change_time(bit, index, lead=LEAD):
    """Where the operands of a bit take word index of all_words, in phases from t = 0: in the bit's hold before."""
    return phase(bit, index - len(lead), lead) - 1 + CHANGE + FIRST_EDGE


def operand_source(name, node, bit, values, lead=LEAD):
    """A PWL source that applies values[j] to the pin from the hold phase before word j's evaluation."""
    points = [f"0 {level(values[0])}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        change = change_time(bit, index, lead)
        points.append(f"{{{change:g}*half}} {level(values[index - 1])}")
        points.append(f"{{{change:g}*half+edge}} {level(values[index])}")
    return f"{name:<8}{node:<8}0      pwl({' '.join(points)})"


def operand_lines(table=WORDS, lead=LEAD):
    words = all_words(table, lead)
    lines = []
    for bit in range(BITS):
        for port, shift in (("A", 0), ("B", 1)):
            values = [(word[shift] >> bit) & 1 for word in words]
            lines.append(operand_source(f"v{port.lower()}{bit}", f"{port.lower()}{bit}", bit, values, lead))
            lines.append(operand_source(f"v{port.lower()}n{bit}", f"{port.lower()}_n{bit}", bit,
                                        [1 - value for value in values], lead))
    carries = [word[2] for word in words]
    lines.append(operand_source("vci", "ci", 0, carries, lead))
    lines.append(operand_source("vcin", "ci_n", 0, [1 - value for value in carries], lead))
    return lines


def macro_ports():
    ports = []
    for bit in range(BITS):
        ports += [f"a{bit}", f"a_n{bit}", f"b{bit}", f"b_n{bit}", f"z{bit}"]
    return ports + ["ci", "ci_n", "co", "co_n", "ck", "ckb", "iref", "vswref", "vddm", "vss"]


def register_lines():
    lines = []
    for bit in range(BITS):
        clock = "ck" if bit % 2 == 0 else "ckb"
        lines.append(f"cz{bit}     z{bit}     0      {{cwire}}")
        lines.append(f"xreg{bit}   q{bit} q_n{bit} {clock} z{bit} vddq vddq vss sg13g2_dfrbp_1")
    return lines


def pin_nets():
    """Clocks, the held slice, Z, the register outputs and the operands, as both wave files begin."""
    names = ["ck", "ckb", "ha", "ha_n", "hco", "hco_n"]
    names += [f"z{bit}" for bit in range(BITS)] + [f"q{bit}" for bit in range(BITS)]
    names += ["ci", "ci_n"]
    for bit in range(BITS):
        names += [f"a{bit}", f"a_n{bit}", f"b{bit}", f"b_n{bit}"]
    return names


def wave_vectors():
    """The vectors of chain_wave.txt after its time column, in order."""
    names = pin_nets()
    for bit in range(BITS):
        names += [f"xadd.xs{bit}_s", f"xadd.xs{bit}_s_n"]
    for bit in range(1, BITS):
        names += [f"xadd.c{bit}", f"xadd.c_n{bit}"]
    names += ["co", "co_n"]
    names += [f"xadd.{line}" for line in ("vbn", "vbn0", "vbp", "vbpl")]
    return [f"v({name})" for name in names] + ["imacro", "iregs", "ibiascopy", "icopies"]


def model_wave_vectors():
    """The vectors of model_z_wave.txt after its time column, in order."""
    return [f"v({name})" for name in pin_nets()]


def td_vectors():
    return [f"v({name})" for name in ("ha", "ha_n", "hco", "hco_n")] + [f"v(xadd.{line})" for line in
                                                                      ("vbn", "vbn0", "vbp", "vbpl")]


HEAD_CHAIN = """\
chain: 16 skewed words through the 8-bit pipelined adder at a data period of 3*td
* ----------------------------------------------------------------------------
* chain.sp                         8-bit chain at 3*td, counted at registers
* ----------------------------------------------------------------------------

* Generated by characterise/chain_words.py from its word table, as
* python3 characterise/chain_words.py -o benches/chain.sp; edit that file
* and run it again rather than editing this deck.

* td_wave.txt columns: time, then {td_columns}
* chain_wave.txt columns: time, then {wave_columns}
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* The bench runs in two steps, because ngspice fixes a source's timing when
* it reads the deck. The first transient holds the chain's clocks still and
* measures td on the held slice, an fa_slice outside the macro held in
* evaluation, fed from the macro's own bias lines and loaded by a dummy
* slice. The half-period is then set to 1.5*td, the circuit is read again,
* and the chain runs its words while the held slice is measured once more.
"""

HEAD_MODEL = """\
model_z: Z of the 8-bit pipelined adder at its least data period, against its Verilog model
* ----------------------------------------------------------------------------
* model_z.sp                       stscl_add8 Z at its least data period
* ----------------------------------------------------------------------------

* Generated by characterise/chain_words.py from its word table, as
* python3 characterise/chain_words.py --bench model_z -o benches/model_z.sp;
* edit that file and run it again rather than editing this deck.

* td_wave.txt columns: time, then {td_columns}
* model_z_wave.txt columns: time, then {wave_columns}

* The circuit is the chain bench's, with its own words and a data period of
* 3.3*td, the least error-free period that the least-period search found.
* As there, td is measured first with the chain's clocks still.
"""

CIRCUIT = """\
.param iss    = 10n
.param vsw    = 0.30
.param ratio  = {ratio}
.param half   = 1
.param edge   = {{half/200}}
.param cedge  = 1n
.param cwire  = {cwire}
.param cref   = {cref}
.param lo     = {{vdd-vsw}}
.param thalf  = {{4u*10n/iss}}
.param tedge  = {{thalf/1000}}
.param tdmax  = {{thalf/500}}
.param tdstop = {{3*thalf}}
.param steps  = {steps}
.csparam tdmax  = {{tdmax}}
.csparam tdstop = {{tdstop}}
.csparam ratio  = {{ratio}}
.csparam phases = {phases}
.csparam steps  = {{steps}}

* Gear integration with trtol=1 lets the step follow the Z edges at the
* registers' D pins; with the default trtol a step of 11 ns took a whole Z
* edge at once. The keepers run on 100 pA, so abstol is a hundredth of the
* default. With 1 pA ngspice stopped with "timestep too small" during a
* converter edge in twelve of fourteen probe runs at tt; with 10 fA it
* stops less often but not never, and such a run gives no figure. The
* step limit is a fiftieth of a phase: on ten phases of the chain at tt and
* 10 nA the end-of-evaluation swings agreed within 0.5 mV with a limit of a
* two-hundredth, which took 1.5 times as long.
.option method=gear trtol=1 klu abstol=1e-14

* ---------------------------------------------------------------- supplies ---

* The macro, the registers and the two reference copies each have a supply
* of their own, so that each current is read apart. The reference currents
* come from a supply of their own, so no supply current holds them.
vvdd    vdd     0      {{vdd}}
vvddm   vddm    0      {{vdd}}
vvddq   vddq    0      {{vdd}}
vvddb   vddb    0      {{vdd}}
vvddf   vddf    0      {{vdd}}
vvref   vref    0      {{vdd}}
vvss    vss     0      0
vhi     hi      0      {{vdd}}
vlo     lo      0      {{lo}}
vswref  vswref  0      {{vdd-vsw}}

* ------------------------------------------------------------------ chain ---

* Phase n lasts from (n+1)*half to (n+2)*half, CK is high in the even phases
* and CKB in the odd ones, and bit i evaluates in the phases of its parity.
vck     ck      0      pulse(0 {{vdd}} {{half}} {{cedge}} {{cedge}} {{half-cedge}} {{2*half}})
vckb    ckb     0      pulse({{vdd}} 0 {{half}} {{cedge}} {{cedge}} {{half-cedge}} {{2*half}})

iref    vref    iref   {{iss}}
cref    iref    0      {{cref}}
xadd    {macro_ports} stscl_add8

* Operands of bit i for a word change half a phase before the bit evaluates
* it, in the bit's hold phase.
{operands}

* Each Z drives the wire to its register and the register's D pin. The
* register of bit i samples at the rise of the bit's own clock, which ends
* its hold phase; its reset is off.
{registers}

* ------------------------------------------------------------ held slice ---

* The held slice takes the macro's bias lines. Its A toggles every thalf, B
* is high and CI low, so CO follows A. Its carry is loaded by a dummy
* slice.
vhck    hck     0      {{vdd}}
vhckb   hckb    0      0
vhp     hp      0      pulse({{lo}} {{vdd}} {{thalf}} {{tedge}} {{tedge}} {{thalf-tedge}} {{2*thalf}})
vhpn    hpn     0      pulse({{vdd}} {{lo}} {{thalf}} {{tedge}} {{tedge}} {{thalf-tedge}} {{2*thalf}})
xhdrv   hp hpn ha ha_n xadd.vbp xadd.vbpl xadd.vbn xadd.vbn0 hck hckb vdd vss stscl_buf
xheld   ha ha_n hi lo lo hi hco hco_n hz xadd.vbp xadd.vbpl xadd.vbn xadd.vbn0 hck hckb vdd vss fa_slice
xdummy  hi lo lo hi hco hco_n hdco hdco_n hdz xadd.vbp xadd.vbpl xadd.vbn xadd.vbn0 hck hckb vdd vss fa_slice

* ------------------------------------------------------- reference copies ---

* A bias cell on its own supply, and on another supply one adder clocked
* as the even bits are and its sum buffer, fed by that bias cell. An STSCL
* gate draws the same current whatever its data, and over whole periods
* every bit evaluates for half the time, so the bias cell's current and
* eight times the copies' give the macro's adders, buffers and bias apart
* from its converters.
irefb   vref    irefb  {{iss}}
xbcopy  irefb vswref rvbp rvbpl rvbn rvbn0 ck ckb vddb vss stscl_bias
xfcopy  hi lo lo hi lo hi rs rs_n rc rc_n rvbp rvbpl rvbn rvbn0 ck ckb vddf vss stscl_fa
xbufcopy rs rs_n ry ry_n rvbp rvbpl rvbn rvbn0 ck ckb vddf vss stscl_buf

* ----------------------------------------------------------- slope device ---

xn      nd ng ns vdd vss stscl_nfit
vnd     nd      0      {{vdd/2}}
vng     ng      0      0
vns     ns      0      0
.csparam sweep_end = {{vdd}}

"""

CONTROL_TD = """\
.control
set wr_singlescale
set wr_vecnames

* step one: td of the held slice, from A to CO, both edges, chain clocks still
tran $&tdmax $&tdstop 0 $&tdmax
let tdin  = v(ha) - v(ha_n)
let tdout = v(hco) - v(hco_n)
meas tran rise_in  when tdin=0  rise=1
meas tran rise_out when tdout=0 rise=1
meas tran fall_in  when tdin=0  fall=1
meas tran fall_out when tdout=0 fall=1
let td = ((rise_out - rise_in) + (fall_out - fall_in)) / 2
let td_ns = td * 1e9
let half_set = ratio * td / 2
let period_ns = 2 * half_set * 1e9
print td_ns period_ns
wrdata td_wave.txt {td_vectors}

"""

# The second step reads the deck again at the data period that the first set.
CONTROL_PERIOD = """\
alterparam half = $&half_set
reset
let tstop = phases * half_set
let tmax  = half_set / steps
tran $&tmax $&tstop 0 $&tmax
"""

CONTROL_CHAIN = CONTROL_TD + """\
* step two: the chain at the data period ratio*td
""" + CONTROL_PERIOD + """\
let imacro    = -i(vvddm)
let iregs     = -i(vvddq)
let ibiascopy = -i(vvddb)
let icopies   = -i(vvddf)
wrdata chain_wave.txt {wave_vectors}

* slope sweep
* The nfit sweep reaches below 1 pA, so abstol is set lower still.
option abstol=1e-15
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
"""

CONTROL_MODEL = CONTROL_TD + """\
* step two: the words at the data period ratio*td
""" + CONTROL_PERIOD + """\
wrdata model_z_wave.txt {wave_vectors}
.endc
.end
"""

# The wire from each Z to its register, about 100 um of Metal3.
CWIRE  = "20f"

# The output of the reference that feeds IREF and its wire to the pin.
CREF   = "50f"

# Time steps in a phase at most.
STEPS  = 50


def wrap(names, start, width=78, indent="* "):
    """Names joined by commas into comment lines, the first of which already holds start characters."""
    lines, line = [], ""
    used = start
    for name in names:
        word = name + ","
        if used + len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line, used = indent, 0
        line += word + " "
    lines.append(line.rstrip().rstrip(","))
    return "\n".join(lines)


def read_time(bit, word, lead=LEAD):
    """Where a register output is read, in phases from t = 0: just after the edge at which it samples."""
    return sample_phase(bit, word, lead) + FIRST_EDGE + READ_AT


def carry_time(word, lead=LEAD):
    """Where CO is read, in phases from t = 0: just before the end of the hold of bit 7."""
    return phase(BITS - 1, word, lead) + 2 + FIRST_EDGE - END_MARGIN


def circuit(table=WORDS, lead=LEAD, ratio=3, tail=TAIL):
    return CIRCUIT.format(cwire=CWIRE, cref=CREF, steps=STEPS, ratio=f"{ratio:g}",
                          phases=stop_phase(table, lead, tail) + FIRST_EDGE,
                          macro_ports=" ".join(macro_ports()),
                          operands="\n".join(operand_lines(table, lead)),
                          registers="\n".join(register_lines()))


def deck(head, wave_file, waves, body, control):
    """A deck of the two-step form: its head with the columns of both wave files, its circuit and control."""
    return (head.format(td_columns=wrap(td_vectors(), len("* td_wave.txt columns: time, then ")),
                        wave_columns=wrap(waves, len(f"* {wave_file} columns: time, then ")))
            + body
            + control.format(td_vectors=" ".join(td_vectors()), wave_vectors=" ".join(waves)))


def chain_deck():
    return deck(HEAD_CHAIN, "chain_wave.txt", wave_vectors(), circuit(), CONTROL_CHAIN)


def model_deck():
    return deck(HEAD_MODEL, "model_z_wave.txt", model_wave_vectors(),
                circuit(MODEL_WORDS, MODEL_LEAD, MODEL_RATIO, MODEL_TAIL), CONTROL_MODEL)


DECKS = {"chain": chain_deck, "model_z": model_deck}


def main():
    parser = argparse.ArgumentParser(description="write the deck of the chain bench or the model bench")
    parser.add_argument("--bench", choices=sorted(DECKS), default="chain")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.output.write_text(DECKS[arguments.bench]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
