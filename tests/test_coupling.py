# ----------------------------------------------------------------------------
# test_coupling.py                 tests of the clock coupling measurement
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from characterise import coupling
from characterise.swing_load import run_ngspice

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "characterise" / "coupling.py"
LIMITS    = ROOT / "signoff" / "stscl.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
PORTS     = "A A_N Y Y_N VBP VBPL VBN VBN0 CK CKB VDD VSS"

# Every data net and bias line has 10 fF to VSS unless a case says otherwise.
GROUND    = {"A": 10e-15, "A_N": 10e-15, "Y": 10e-15, "Y_N": 10e-15,
             "VBP": 10e-15, "VBPL": 10e-15, "VBN": 10e-15, "VBN0": 10e-15}


# ---------------------------------------------------------------- helpers ---

def netlist(folder, couplings=(), ground=None, ports=PORTS, name="cell.spice"):
    """A flat extracted cell with the couplings given as (node, node, value) and the rest to VSS."""
    ground = GROUND if ground is None else ground
    lines = ["* stscl_buf, extracted by Magic", f".subckt stscl_buf {ports}",
             "X0 Y A cs VSS sg13_lv_nmos w=0.5u l=0.13u"]
    elements = [(net, "VSS", f"{value:.6g}") for net, value in ground.items()] + list(couplings)
    lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(elements)]
    lines += [".ends stscl_buf", ""]
    path = Path(folder) / name
    path.write_text("\n".join(lines))
    return path


def measure(path, environment=None):
    argv = [] if path is None else [str(path)]
    return subprocess.run([sys.executable, str(SCRIPT), *argv], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | (environment or {}))


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def failure(path, environment=None):
    done = measure(path, environment)
    assert done.returncode != 0
    assert "clock_ratio" not in done.stdout
    return done.stderr


def spec_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "coupling.clock_ratio")


# ------------------------------------------------------------ clock ratio ---

# A has 10 fF in all, of which the coupling to CK is the share given.
@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_ratio_on_either_side_of_the_limit(tmp_path, share, passes):
    ground = GROUND | {"A": (1 - share) * 10e-15}
    done = measure(netlist(tmp_path, [("A", "CK", f"{share * 10e-15:.6g}")], ground))
    found = figures(done)
    assert found["clock_ratio"] == pytest.approx(share, abs=1e-5)
    assert found["clock_ff"] == pytest.approx(share * 10, abs=1e-4)
    assert found["clock_net_ff"] == pytest.approx(10, abs=1e-4)
    assert (found["clock_ratio"] <= spec_limit()) == passes
    assert "largest clock coupling: A to CK" in done.stdout


@pytest.mark.parametrize("to_ck, to_ckb, clock", [(1e-15, 2e-15, "CKB"), (2e-15, 1e-15, "CK")])
def test_larger_of_two_clock_nets(tmp_path, to_ck, to_ckb, clock):
    done = measure(netlist(tmp_path, [("A", "CK", to_ck), ("A", "CKB", to_ckb)]))
    found = figures(done)
    assert found["clock_ff"] == pytest.approx(2, abs=1e-4)
    assert found["clock_ratio"] == pytest.approx(2 / 13, abs=1e-5)
    assert f"largest clock coupling: A to {clock}," in done.stdout


# The net that couples more has 40 fF of its own, so the larger ratio wins,
# not the larger capacitance.
@pytest.mark.parametrize("on_a, on_y, large, net", [(1e-15, 3e-15, "Y", "A"), (3e-15, 1e-15, "A", "Y")])
def test_larger_ratio_of_two_data_nets(tmp_path, on_a, on_y, large, net):
    ground = GROUND | {large: 40e-15}
    done = measure(netlist(tmp_path, [("A", "CKB", on_a), ("Y", "CKB", on_y)], ground))
    found = figures(done)
    assert found["clock_ratio"] == pytest.approx(1 / 11, abs=1e-5)
    assert found["clock_ff"] == pytest.approx(1, abs=1e-4)
    assert f"largest clock coupling: {net} to CKB," in done.stdout


@pytest.mark.parametrize("on_a, on_y, net", [(2e-15, 1e-15, "A"), (1e-15, 2e-15, "Y")])
def test_larger_of_two_data_nets_at_equal_capacitance(tmp_path, on_a, on_y, net):
    done = measure(netlist(tmp_path, [("A", "CK", on_a), ("Y", "CK", on_y)]))
    assert figures(done)["clock_ratio"] == pytest.approx(2 / 12, abs=1e-5)
    assert f"largest clock coupling: {net} to CK," in done.stdout


def test_pieces_of_both_nets_counted(tmp_path):
    pieces = [("A__1", "CKB", "1f"), ("CKB__2", "A", "1f"), ("A__2", "CKB__1", "1f"),
              ("A", "A__1", "5f"), ("A__3", "VSS", "2f")]
    found = figures(measure(netlist(tmp_path, pieces)))
    assert found["clock_ff"] == pytest.approx(3, abs=1e-4)
    assert found["clock_net_ff"] == pytest.approx(15, abs=1e-4)
    assert found["clock_ratio"] == pytest.approx(0.2, abs=1e-5)


def test_pulse_net_is_a_clock(tmp_path):
    done = measure(netlist(tmp_path, [("Y", "x1_eqn", "2f"), ("Y", "CK", "1f")]))
    assert figures(done)["clock_ff"] == pytest.approx(2, abs=1e-4)
    assert "largest clock coupling: Y to X1_EQN," in done.stdout


def test_suffixes_read(tmp_path):
    found = figures(measure(netlist(tmp_path, [("A", "CK", "1.5f"), ("A_N", "CK", "2e-15")])))
    assert found["clock_ff"] == pytest.approx(2, abs=1e-4)
    assert found["clock_ratio"] == pytest.approx(2 / 12, abs=1e-5)
    found = figures(measure(netlist(tmp_path, [("A", "CK", "2.5f"), ("A_N", "CK", "2e-15")])))
    assert found["clock_ff"] == pytest.approx(2.5, abs=1e-4)


def test_keeper_ports_are_its_data_nets(tmp_path):
    ground = {net: 10e-15 for net in ("Q", "Q_N", "VBP", "VBPL", "VBN", "VBN0")}
    path = netlist(tmp_path, [("Q_N", "CKB", "1f")], ground, ports="Q Q_N VBP VBPL VBN VBN0 CK CKB VDD VSS")
    done = measure(path)
    assert figures(done)["clock_ratio"] == pytest.approx(1 / 11, abs=1e-5)
    assert "largest clock coupling: Q_N to CKB," in done.stdout


# -------------------------------------------------------------- bias lines ---

@pytest.mark.parametrize("from_a, from_y, net", [(1e-15, 3e-15, "Y"), (3e-15, 1e-15, "A")])
def test_largest_data_coupling_into_a_bias_line(tmp_path, from_a, from_y, net):
    done = measure(netlist(tmp_path, [("A", "VBN", from_a), ("Y", "VBN", from_y), ("A", "VBP", "0.5f")]))
    found = figures(done)
    assert found["vbn_data_ff"] == pytest.approx(3, abs=1e-4)
    assert found["vbn_data_ratio"] == pytest.approx(3 / 14, abs=1e-5)
    assert found["vbp_data_ff"] == pytest.approx(0.5, abs=1e-4)
    assert found["vbpl_data_ff"] == 0
    assert f"VBN: 14.000 fF, 3.0000 fF of it to {net}" in done.stdout


# ---------------------------------------------------------------- failures ---

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "nothing.spice")


def test_no_netlist_named():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in done.stderr


def test_netlist_from_the_environment(tmp_path):
    path = netlist(tmp_path, [("A", "CK", "1f")])
    assert figures(measure(None, {"SIGNOFF_NETLIST": str(path)}))["clock_ff"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("line, message", [
    ("Cw90 A CK 1.3x",        "is not a capacitance"),
    ("Cw90 A CK",             "is not a capacitor of two nodes and a value"),
    ("Cw90 A CK 1f m=2",      "is not a capacitor of two nodes and a value"),
    ("Cw90 A CK -1f",         "is negative"),
])
def test_garbled_capacitor_fails(tmp_path, line, message):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace(".ends", line + "\n.ends"))
    assert message in failure(path)


def test_no_subcircuit_fails(tmp_path):
    path = netlist(tmp_path, [("A", "CK", "1f")])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(".")))
    assert "0 subcircuits" in failure(path)


def test_capacitor_outside_the_subcircuit_fails(tmp_path):
    path = netlist(tmp_path, [("A", "CK", "1f")])
    path.write_text(path.read_text() + "Cw99 A CK 1f\n")
    assert "a capacitor outside the subcircuit" in failure(path)


def test_no_capacitor_fails(tmp_path):
    assert "has no capacitor" in failure(netlist(tmp_path, ground={}))


def test_data_net_without_capacitance_fails(tmp_path):
    ground = {net: value for net, value in GROUND.items() if net != "Y_N"}
    assert "Y_N of stscl_buf has no extracted capacitance" in failure(netlist(tmp_path, ground=ground))


def test_missing_clock_port_fails(tmp_path):
    assert "has no port CKB" in failure(netlist(tmp_path, ports=PORTS.replace(" CKB", "")))


# ------------------------------------------------ comparison, runs ngspice ---

# The comparison takes the pair that the measurement names as the adder's
# largest clock coupling. ngspice sees only the extracted capacitors of the
# cell, every net other than the pair held at 0 V, so the current of the 0 V
# source on the data net at a low frequency is that of the capacitance
# between the two nets alone. With the devices in place the redrawn adder's
# pair couples more through device capacitances and conductances than
# through its wiring, which the row does not count.
AC_FREQUENCY = 10e3                # Hz
AC_LEVELS    = {"VDD": 1.2, "CK": 1.2, "VBP": 0.93, "VBPL": 1.1, "VBN": 0.3, "VBN0": 0.2}
AC_SIGNAL    = 1.2                 # V on every other data port
AC_TOLERANCE = 0.02                # of the extracted capacitance
AC_FLOOR     = 0.01e-15            # F, for a pair that hardly couples


def ac_deck(path, data, clock):
    """The capacitors of the extracted cell as a flat deck, each net held by a source."""
    lines = [words for _, words in coupling.logical_lines(Path(path).read_text())]
    capacitors = [words for words in lines if words[0][0] in "cC"]
    nets = sorted({node for words in capacitors for node in words[1:3]})
    sources = []
    for net in nets:
        if net == clock:
            sources.append(f"vhold_{net} {net} 0 dc 0 ac 1")
        else:
            sources.append(f"vhold_{net} {net} 0 0")
    return "\n".join([
        f"coupling_ac: capacitance between {data} and {clock} of the extracted stscl_fa",
        *[" ".join(words) for words in capacitors],
        *sources,
        ".control",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"wrdata coupling_ac.txt i(vhold_{data})",
        ".endc",
        ".end",
        ""])


def test_ac_capacitance_against_the_netlist(tmp_path):
    path = EXTRACTED / "stscl_fa.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing: run make, or signoff extract signoff/stscl.toml stscl_fa")
    cell = coupling.read_cell(path)
    clocks, data, _ = coupling.net_classes(cell)
    worst = coupling.largest(coupling.clock_couplings(cell, clocks, data))
    data_net, clock_net = worst.first, worst.second
    assert not any("__" in name for name in cell.nets()), "the comparison expects a netlist without net pieces"

    run_ngspice(ac_deck(path, data_net, clock_net), tmp_path, "coupling_ac.sp")
    frequency, real, imaginary = np.loadtxt(tmp_path / "coupling_ac.txt")
    current = complex(real, imaginary)
    measured = abs(current) / (2 * math.pi * frequency)
    extracted = cell.shared(data_net, clock_net)

    assert frequency == pytest.approx(AC_FREQUENCY)
    assert math.degrees(math.atan2(current.imag, current.real)) == pytest.approx(90, abs=1)
    assert abs(measured - extracted) <= AC_TOLERANCE * extracted + AC_FLOOR, \
        f"ngspice gives {measured * 1e15:.4f} fF, the netlist {extracted * 1e15:.4f} fF"
