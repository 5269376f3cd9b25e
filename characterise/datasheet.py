#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py                     measured-figure table of a cell's datasheet
# ----------------------------------------------------------------------------
# usage: datasheet.py CELL REPORT [REPORT ...] [-o OUT.rst] [--corners tt,ss] [--pending FILE]

import argparse
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError       # noqa: E402
from characterise.swing_load import spice_number      # noqa: E402

# -------------------------------------------------------------- constants ---

ROOT        = Path(__file__).resolve().parents[1]
LIMITS      = ROOT / "signoff" / "stscl.limits.toml"
PENDING     = ROOT / "signoff" / "pending"
ISS_POINTS  = ("10n", "100n")
TITLE       = re.compile(r"\* run at ([^,\s]+), ([-+.\deE]+) V, ([-+.\deE]+) C\b")
VALUE       = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER      = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RUN_ERROR   = re.compile(r"(?im)^\s*(?:error|fatal)\b(?!\s*=)|aborted|timestep too small")
POST_ERROR  = re.compile(r"(?m)^(?:\w+\.py: .*|Traceback .*)$")
EXTRACTED   = re.compile(r"(?im)^\*\s*(\S+), extracted by\b")
SUBCIRCUIT  = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
HEADER      = re.compile(r"\*\s*(\S+)\s*$")
HEADER_TEMP = re.compile(r"(?im)^\.temp\s+(\S+)\s*$")
HEADER_VDD  = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")

# A figure that no run gives at a point is shown so, and the pending list
# must then hold a row for it, keyed as pending_key gives.
ABSENT      = "not measured"


class DatasheetError(Exception):
    pass


@dataclass
class Column:
    heading: str
    bench:   str
    figure:  str
    form:    str
    only:    tuple = ()            # ISS points where it applies; empty for all
    plain:   bool  = False         # from the run at the deck's own ISS, which signoff did not set
    corners: tuple = ()            # corners where it applies; empty for all


@dataclass
class Table:
    columns:  list
    per_iss:  bool
    text:     list = field(default_factory=list)
    notes:    list = field(default_factory=list)
    subject:  str  = "figures"     # what the table gives, after "the measured"


RATE_TEXT = [
    "Delay is measured in a chain of three buffers with a fanout of one, from the differential zero",
    "crossing of the input of the middle buffer to that of its output, and is the mean of the rising",
    "and the falling edge. Supply current is that of the middle buffer alone, averaged over whole",
    "periods. Rate is the largest toggle rate at which the output swing still reaches 4·nn·UT. With",
    "td the larger of the two edge delays and VSW the least settled swing of the same run, a full",
    "opposite swing settles as D(t) = VSW·(1 − 2·2^(−t/td)), and the rate is 1/(2·t_min) where",
    "D(t_min) = 4·nn·UT, with nn fitted in the same run.",
]

COUPLING_TEXT = [
    "For each pair of a clock net (CK, CKB or a pulse net made from them) and a data or carry net",
    "of the cell, the extracted capacitance between the two is divided by the data or carry net's",
    "own capacitance, which is the sum of every extracted capacitor on that net. Clock ratio is the",
    "largest of these quotients, and clock and net give the two capacitances of that pair. For each",
    "bias line, the table gives the largest capacitance between a data or carry net and the line,",
    "and that capacitance over the line's own. The figures are read from the extracted netlist,",
    "which is the same at every corner.",
]


def coupling_table(bench):
    return Table(
        [Column("Clock ratio", bench, "clock_ratio",     "{:.4f}"),
         Column("Clock (fF)",  bench, "clock_ff",        "{:.3f}"),
         Column("Net (fF)",    bench, "clock_net_ff",    "{:.3f}"),
         Column("VBP (fF)",    bench, "vbp_data_ff",     "{:.3f}"),
         Column("VBP ratio",   bench, "vbp_data_ratio",  "{:.4f}"),
         Column("VBPL (fF)",   bench, "vbpl_data_ff",    "{:.3f}"),
         Column("VBPL ratio",  bench, "vbpl_data_ratio", "{:.4f}"),
         Column("VBN (fF)",    bench, "vbn_data_ff",     "{:.3f}"),
         Column("VBN ratio",   bench, "vbn_data_ratio",  "{:.4f}"),
         Column("VBN0 (fF)",   bench, "vbn0_data_ff",    "{:.3f}"),
         Column("VBN0 ratio",  bench, "vbn0_data_ratio", "{:.4f}")],
        per_iss=False,
        subject="clock and bias coupling",
        text=COUPLING_TEXT)


TABLES = {
    "stscl_buf": (Table(
        [Column("Swing (mV)",          "buf",        "swing_mv",    "{:.1f}"),
         Column("Supply current (nA)", "buf_timing", "supply_na",   "{:.2f}"),
         Column("Delay (ns)",          "buf_timing", "delay_ns",    "{:.4g}"),
         Column("Rate (MHz)",          "buf_timing", "rate_mhz",    "{:.4g}"),
         Column("Swing ratio",         "buf",        "swing_ratio", "{:.3f}")],
        per_iss=True,
        text=RATE_TEXT + ["", "Swing is the least static output swing over both input states, and swing ratio",
                          "is that swing over 4·nn·UT."]),
        coupling_table("coupling_buf")),
    "stscl_nfit": Table(
        [Column("nn", "nfit", "nn", "{:.4f}")],
        per_iss=False,
        text=["nn is the subthreshold slope factor fitted to the gate sweep of the extracted device."]),
    "stscl_bias": Table(
        [Column("Tail error (%)",      "bias", "tail_error_pct",  "{:.2f}"),
         Column("Keeper ratio",        "bias", "keeper_ratio",    "{:.1f}"),
         Column("Swing error (%)",     "bias", "swing_error_pct", "{:.2f}"),
         Column("Settling (us)",       "bias", "settle_us",       "{:.1f}", only=("10n",)),
         Column("Supply current (nA)", "bias", "supply_na",       "{:#.4g}")],
        per_iss=True,
        text=["Tail error is the tail current against ISS, keeper ratio is ISS over the keeper tail",
              "current, swing error is the replica swing against its set point, and settling is the",
              "time for all four bias voltages to come within 2% of their final values after VDD ramps.",
              "Supply current is the current that the bias cell draws from a supply of its own, which",
              "ramps with VDD, at the end of the run. It leaves out IREF, which has its own source, and",
              "the cells that the bias lines feed."],
        notes=["Start-up is measured at 10 nA only."]),
    "stscl_keep": (Table(
        [Column("Held high (mV)",      "keep", "held_mv_q_high", "{:.1f}"),
         Column("Held low (mV)",       "keep", "held_mv_q_low",  "{:.1f}"),
         Column("Hold ratio",          "keep", "hold_ratio",     "{:.3f}"),
         Column("Supply current (nA)", "keep", "supply_na",      "{:#.4g}")],
        per_iss=True,
        text=["Two keepers are placed with their clocks in hold (CK low, CKB high), their bias from a",
              "stscl_bias at ISS and nothing else on Q and Q_N. An initial condition sets one keeper with",
              "Q high and the other with Q low, at VDD and VDD − 0.3 V, and releases both at time zero.",
              "Held high is Q − Q_N of the first keeper and held low is Q_N − Q of the second, each read",
              "100 us after the release. Hold ratio is the lesser of the two over 4·nn·UT, with nn fitted",
              "to the gate sweep of the slope device in the same run and UT the thermal voltage at the",
              "corner temperature. Each keeper has a supply of its own, and supply current is the larger",
              "of the two supply currents, each averaged over the last 10 us of the hold."]),
        coupling_table("coupling_keep")),
    "stscl_fa": (
        Table(
            [Column("Swing (mV)",       "fa",    "swing_mv",       "{:.1f}"),
             Column("Swing ratio",      "fa",    "swing_ratio",    "{:.3f}"),
             Column("Held swing ratio", "hold",  "swing_ratio",    "{:.3f}"),
             Column("Carry delay (ns)", "delay", "carry_delay_ns", "{:.4g}"),
             Column("Sum delay (ns)",   "delay", "sum_delay_ns",   "{:.4g}"),
             Column("Rate (MHz)",       "delay", "rate_mhz",       "{:#.4g}")],
            per_iss=True,
            subject="swings, delays and rates",
            text=["Swing is the least static output swing over the eight input states and both outputs, S and",
                  "CO, with the clock held in evaluation (CK high, CKB low) and the inputs at VDD and",
                  "VDD − 0.3 V. Each output swing is taken in the sense that the logic sets, so an output in",
                  "the wrong sense counts as negative. Swing ratio is that swing over 4·nn·UT, with nn fitted",
                  "to the gate sweep of the slope device in the same run and UT the thermal voltage at the",
                  "corner temperature.",
                  "",
                  "Held swing ratio is measured on six adders, three evaluating A B CI = 1 1 1 and three",
                  "0 0 0 for 1 us·(10 nA/ISS). The clock then stops in hold, and the inputs are driven to the",
                  "opposite state 100 ns·(10 nA/ISS) later. Of each three, one has nothing on its outputs and",
                  "two are loaded as the chain loads them, S on A and CO on CI of a further stscl_fa, whose",
                  "clock runs on the opposite phase (it starts to evaluate at the hold edge) or on the same",
                  "phase (it stops with the adder). Each output is read in the sense that it evaluated, 100 us",
                  "after CK leaves its high level, and the least of the twelve held swings is divided by",
                  "4·nn·UT. The table of held swings below gives the unloaded and the loaded adders apart.",
                  "",
                  "Carry delay is measured with the clock held in evaluation, A high and B low, so CO follows",
                  "CI. CI is driven by a stscl_buf and CO drives the CI input of a second stscl_fa. The delay",
                  "runs from the differential zero crossing of CI to that of CO and is the mean of the rising",
                  "and the falling edge, leaving out the first edge, which starts from the operating point.",
                  "Sum delay is measured on the same adder in the same run. With A high and B low, S is the",
                  "inverse of CI, so the sum delay is that of the path from CI through the bottom level of",
                  "the sum tree. S drives the input of a stscl_buf, as in the bit slice, and the delay runs",
                  "from the zero crossing of CI to that of S, the mean of both edges without the first.",
                  "",
                  "Rate is a single-pole estimate from the measured delays, not a measured toggle. For the",
                  "carry and for the sum, with td the larger of the two edge delays and VSW the lesser",
                  "settled swing of the same two edges, read at 90% of each half-period, a full opposite",
                  "swing settles as D(t) = VSW·(1 − 2·2^(−t/td)). The rate is 1/(2·t_min) where",
                  "D(t_min) = 4·nn·UT, with nn fitted to the gate sweep of the slope device in the same run,",
                  "and the table gives the smaller of the two rates."]),
        Table(
            [Column("Supply current (nA)", "delay", "supply_na",    "{:#.4g}"),
             Column("Held current (nA)",   "hold",  "supply_na",    "{:#.4g}"),
             Column("Decade ratio",        "delay", "decade_ratio", "{:.3f}", only=("10n",), plain=True),
             Column("CL (fF)",             "delay", "cl_ff",        "{:.2f}"),
             Column("Model ratio",         "delay", "model_ratio",  "{:.3f}"),
             Column("Supply ratio",        "delay", "supply_ratio", "{:.3f}")],
            per_iss=True,
            subject="supply currents and delay ratios",
            text=["Supply current is the current that the adder of the carry delay run draws from a supply of",
                  "its own while it evaluates, averaged over one whole period of CI, from one rising edge to",
                  "the next. Held current is measured in the hold run above, where each of the two adders has",
                  "a supply of its own. It is the larger of the two supply currents, each averaged over the",
                  "last 10 us of the hold, when the keepers alone draw current.",
                  "",
                  "Supply ratio is the carry delay at a supply of 0.8 V over that at the corner supply, at the",
                  "same ISS. Decade ratio is the carry delay at 10 nA over that at 100 nA at the corner supply,",
                  "both taken from the run at the bench's own ISS of 10 nA. Model ratio is the carry delay over",
                  "ln2·VSW·CL/ISS, with VSW the mean settled swing of CO, read at 90% of each half-period, and",
                  "CL the mean capacitance of CO and CO_N. CL adds the extracted wiring of the adder on CO and",
                  "of the second adder on CI, with a capacitor to the complement net counted twice, and the",
                  "gate area of the second adder on CI times Cox from the corner's model file."],
            notes=["The decade ratio is measured at 10 nA only."]),
        Table(
            [Column("Unloaded",              "hold", "unloaded_ratio", "{:.3f}"),
             Column("Loaded",                "hold", "loaded_ratio",   "{:.3f}"),
             Column("Least in hold",         "hold", "dip_ratio",      "{:.3f}"),
             Column("Common-mode jump (mV)", "hold", "cm_jump_mv",     "{:+.1f}"),
             Column("Bias step (%)",         "hold", "bias_step_pct",  "{:.1f}")],
            per_iss=True,
            subject="held swings of unloaded and loaded adders",
            text=["Unloaded and loaded give the least held swing ratio of the hold run above, 100 us after",
                  "CK leaves its high level, over the two adders with nothing on their outputs and over the",
                  "four loaded ones. Least in hold is the least swing ratio of any of the twelve outputs at",
                  "any time in the hold. Common-mode jump is the largest move of the mean of an output and",
                  "its complement, with its sign, from its value at the hold edge to 10 us·(10 nA/ISS) after",
                  "it, over all twelve outputs. Bias step is the largest deviation of VBN, VBP or VBPL from",
                  "its level before the edge, from 1 us·(10 nA/ISS) before it to 10 us·(10 nA/ISS) after it,",
                  "as a share of that level."]),
        coupling_table("coupling")),
    "stscl_s2c": (
        Table(
            [Column("Low (%)",          "s2c", "z_low_pct",        "{:z.2f}"),
             Column("High (%)",         "s2c", "z_high_pct",       "{:z.2f}"),
             Column("Rise delay (ns)",  "s2c", "delay_rise_ns",    "{:.1f}"),
             Column("Fall delay (ns)",  "s2c", "delay_fall_ns",    "{:.1f}"),
             Column("Z rise (ns)",      "s2c", "trans_rise_ns",    "{:.3f}"),
             Column("Z fall (ns)",      "s2c", "trans_fall_ns",    "{:.3f}"),
             Column("Transition ratio", "s2c", "transition_ratio", "{:.3f}")],
            per_iss=True,
            subject="levels, delays and Z transitions",
            text=["The converter is driven by a stscl_buf from the same stscl_bias at ISS, and Z drives the D",
                  "pin of one sg13g2_dfrbp_1 with its clock held low and its reset off. The converter, the",
                  "register and a plain inverter each have their own supply. A toggles every 4 us·(10 nA/ISS),",
                  "and the second edge of each sense is measured, because the first starts from the operating",
                  "point.",
                  "",
                  "Low and high give how far Z settles from VSS and from VDD as a share of VDD, read at 90% of",
                  "each half-period, the worst of each. A negative value lies beyond the rail. Delay runs from",
                  "the differential zero crossing of A and A_N to Z at VDD/2, and Z rise and Z fall are the 20",
                  "to 80% transitions of Z at the D pin. Transition ratio is the larger of the two over the D",
                  "pin's max_transition in the kit's Liberty file of the corner."]),
        Table(
            [Column("Supply (nA)",         "s2c", "supply_na",       "{:.1f}"),
             Column("Static low (nA)",     "s2c", "static_low_na",   "{:.1f}"),
             Column("Static high (nA)",    "s2c", "static_high_na",  "{:.1f}"),
             Column("Register (nA)",       "s2c", "reg_supply_na",   "{:.2f}"),
             Column("Energy (fJ)",         "s2c", "energy_fj",       "{:.1f}"),
             Column("Plain inverter (fJ)", "s2c", "plain_energy_fj", "{:.1f}"),
             Column("Energy ratio",        "s2c", "energy_ratio",    "{:.3f}"),
             Column("MLP ratio",           "s2c", "limit_p_ratio",   "{:.3f}"),
             Column("MLN ratio",           "s2c", "limit_n_ratio",   "{:.3f}")],
            per_iss=True,
            subject="supply currents, edge energies and limit ratios",
            text=["Supply is the converter's own supply current averaged over one toggle period, from one",
                  "falling edge of A to the next. Static low and static high are the same current at 90% of",
                  "the half-period after Z has settled low and high. Register is the register's own supply",
                  "current over the same period. Energy is the mean over both edges of VDD times the charge",
                  "drawn by the converter from the input crossing to 90% of the half-period, less the static",
                  "current over that time. Plain inverter is the same for a minimum inverter (sg13_lv_pmos and",
                  "sg13_lv_nmos, each w=0.15u l=0.13u) on its own supply, whose input is a behavioural copy of",
                  "the converter's O and whose output is unloaded. Energy ratio is the plain inverter's energy",
                  "over the converter's. MLP ratio and MLN ratio are the currents of lone copies of the output",
                  "stage's limits over ISS, with their gates on a second stscl_bias at ISS and their drains at",
                  "VDD/2, from the operating point before the transient."])),
    "fa_slice": Table(
        [Column("CO swing (mV)",       "slice", "co_swing_mv",    "{:.1f}"),
         Column("CO swing ratio",      "slice", "co_swing_ratio", "{:.3f}"),
         Column("Carry delay (ns)",    "slice", "co_delay_ns",    "{:.4g}"),
         Column("Sum delay (ns)",      "slice", "sum_delay_ns",   "{:.4g}"),
         Column("Z delay (ns)",        "slice", "z_delay_ns",     "{:.4g}"),
         Column("Supply current (nA)", "slice", "supply_na",      "{:#.4g}"),
         Column("Rate (MHz)",          "slice", "rate_mhz",       "{:#.4g}")],
        per_iss=True,
        subject="swings, delays, supply current and rate",
        text=["The slice is held in evaluation (CK high, CKB low) with its bias from a stscl_bias at ISS.",
              "A stscl_buf drives A, which toggles every 15 us·(10 nA/ISS), with B high and CI low, so CO",
              "follows A and the inner sum S, and with it Z, follows A inverted. CO drives the CI input of",
              "a second fa_slice, also held in evaluation, and Z drives the D pin of one sg13g2_dfrbp_1",
              "with its clock held low and its reset off. The slice has a supply of its own. Every figure",
              "leaves out the first edge of A, which starts from the operating point.",
              "",
              "CO swing is the lesser settled swing of CO over the rising and the falling edge, read at 90%",
              "of each half-period, and CO swing ratio is that swing over 4·nn·UT, with nn fitted to the",
              "gate sweep of the slope device in the same run and UT the thermal voltage at the corner",
              "temperature. Carry delay runs from the differential zero crossing of A to that of CO, and sum",
              "delay from the same crossing to that of S. Each is the mean of the rising and the falling",
              "edge. Z delay runs from the zero crossing of A to Z at VDD/2 and is the larger of the two",
              "edges. Supply current is the current that the slice draws from its own supply, averaged over",
              "one whole period of A, from one rising edge to the next.",
              "",
              "Rate is a single-pole estimate from the measured delays, defined as in the table of stscl_fa,",
              "and not a measured toggle. For the carry and for the sum, with td the larger of the two edge",
              "delays and VSW the lesser settled swing of the same two edges, a full opposite swing settles",
              "as D(t) = VSW·(1 − 2·2^(−t/td)). The rate is 1/(2·t_min) where D(t_min) = 4·nn·UT, and the",
              "table gives the smaller of the two rates. Z does not enter the rate."]),
    "stscl_add8": (Table(
        [Column("Words in error",       "chain",       "errors",           "{:.0f}"),
         Column("Wrong evaluations",    "chain",       "wrong_evaluations", "{:.0f}"),
         Column("Evaluated ratio",      "chain",       "eval_ratio",       "{:.3f}"),
         Column("Hold ratio",           "chain",       "hold_ratio",       "{:.3f}"),
         Column("Held high ratio",      "chain",       "hold_ratio_high",  "{:.3f}"),
         Column("Held low ratio",       "chain",       "hold_ratio_low",   "{:.3f}"),
         Column("td (ns)",              "chain",       "td_running_ns",    "{:.4g}"),
         Column("Period (ns)",          "chain",       "period_ns",        "{:.5g}")],
        per_iss=False,
        subject="words, swings and periods at ISS = 10 nA",
        text=["The chain bench runs 16 words through the macro at a data period of 3·td, each operand",
              "of bit i skewed by i half-periods, and counts at eight sg13g2_dfrbp_1 registers. Each Z",
              "drives 20 fF of wire and the D pin of its register, which samples at the rise of the bit's",
              "own clock, at the end of its hold phase, and is read a fifth of a phase later. CO is read",
              "at the end of the hold of bit 7. td is the mean A to CO delay of a held slice, an fa_slice",
              "outside the macro held in evaluation, fed from the macro's own bias lines and loaded by a",
              "dummy slice. The bench measures it first with the chain's clocks still, sets the period to",
              "3·td and measures it again while the chain runs, and td in the table is that second value.",
              "",
              "Words in error counts the words whose eight registered sum bits or CO differ from the sum.",
              "Wrong evaluations counts the sum and carry outputs inside the macro that end an evaluation",
              "in the wrong sense. Evaluated ratio is the least swing at the end of an evaluation, and",
              "hold ratio the least swing anywhere in a hold phase, each over 4·nn·UT; held high and held",
              "low ratios give the least held swing of outputs at 1 and at 0 apart."]),
        Table(
        [Column("Z transition (ns)",    "chain", "z_transition_ns",   "{:.3g}"),
         Column("Adders and bias (nA)", "chain", "stscl_na",          "{:#.4g}"),
         Column("Converters (nA)",      "chain", "converter_na",      "{:#.4g}"),
         Column("Registers (nA)",       "chain", "register_na",       "{:#.4g}"),
         Column("Bias step (%)",        "chain", "bias_step_pct",     "{:.2f}"),
         Column("Tail charge (%)",      "chain", "tail_charge_pct",   "{:+.2f}")],
        per_iss=False,
        subject="transitions, currents and bias steps at ISS = 10 nA",
        text=["Z transition is the longest 20 to 80% edge of any Z at its register's D pin. The currents",
              "are means over the whole periods of the judged words. The macro and the registers each",
              "have a supply of their own. An STSCL gate draws the same current whatever its data, so",
              "the adders, buffers and bias cell of the macro are measured on copies in the same run, a",
              "stscl_bias and one clocked stscl_fa with its sum buffer on supplies of their own, taken",
              "once and eight times. Converters is the macro's current less that share. Bias step is the",
              "largest deviation of VBN, VBN0, VBP or VBPL after any clock edge from its value at the",
              "edge, over its value with the chain's clocks still. Tail charge is the worst error of the",
              "tail charge over one phase, from VBN by the subthreshold law with nn of the same run."]),
    ),
}


@dataclass
class Run:
    bench:   str
    folder:  Path
    corner:  str
    vdd:     float
    temp:    float
    iss:     float
    figures: dict
    log:     Path

    @property
    def plain(self):
        """A run at the corner as it stands, with no condition changed and no mismatch sample."""
        return self.folder.name == self.corner


# ------------------------------------------------------------------ input ---

def read_report(path):
    """(folder, words naming the run, date) of a report.json or a signoff sim folder."""
    path = Path(path)
    if path.is_file():
        try:
            report = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: not a readable JSON report ({error})") from None
        if not isinstance(report, dict) or not {"name", "verdict"} <= report.keys():
            raise DatasheetError(f"{path}: the report has no name or verdict")
        if "spec" in report.get("not_run", []):
            raise DatasheetError(f"{path}: the run left out the spec check, so it simulated no bench")
        words = f"signoff run of configuration {report['name']} (SIGNOFF {report['verdict']})"
        return path.parent, words, file_date(path)
    if path.is_dir():
        if not (path / ".signoff").exists():
            raise DatasheetError(f"{path}: not a folder that signoff wrote")
        if (path / "report.json").exists():
            return read_report(path / "report.json")
        config, _, benches = path.name.partition(".sim.")
        words = f"signoff sim of configuration {config}" if benches else "signoff sim"
        return path, words + ", not a sign-off", None
    raise DatasheetError(f"{path}: no such report or folder")


def file_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).date().isoformat()


def printed_figures(text, source):
    """{name: value} of the 'name = value' lines; a name printed twice must repeat its value."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        value = float(word) if NUMBER.fullmatch(word) else math.nan
        if name in found and not (found[name] == value or math.isnan(found[name]) and math.isnan(value)):
            raise DatasheetError(f"{source}: {name} is printed as both {found[name]:g} and {value:g}")
        found[name] = value
    return found


def read_run(folder):
    if (folder / "command.log.cmd").is_file():
        return read_command_run(folder)
    deck = folder / "run.sp"
    log = folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    deck_text = deck.read_text(errors="replace")
    title = TITLE.match(deck_text.split("\n", 1)[0])
    if not title:
        raise DatasheetError(f"{deck}: the title line does not name the corner")
    currents = re.findall(r"(?im)^\.param\s+iss\s*=\s*(\S+)\s*$", deck_text)
    iss = spice_number(currents[-1]) if currents else None

    text = log.read_text(errors="replace")
    if error := RUN_ERROR.search(text):
        raise DatasheetError(f"{log}: the simulation failed ({error[0].strip()})")
    figures = printed_figures(text, log)
    if (folder / "post.log.cmd").is_file():
        post = folder / "post.log"
        if not post.is_file():
            raise DatasheetError(f"{post}: no such file, though the run has a post script")
        post_text = post.read_text(errors="replace")
        if error := POST_ERROR.search(post_text):
            raise DatasheetError(f"{post}: the post script failed ({error[0]})")
        for name, value in printed_figures(post_text, post).items():
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{folder}: {name} is {figures[name]:g} in run.log and {value:g} in post.log")
            figures[name] = value
    return Run(folder.parent.name, folder, title[1], float(title[2]), float(title[3]), iss, figures, log)


def header_number(pattern, text, header):
    found = pattern.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{header}: {len(found)} lines of the form {pattern.pattern}, not one")
    try:
        return spice_number(found[0])
    except MeasurementError:
        raise DatasheetError(f"{header}: '{found[0]}' is not a number") from None


def read_command_run(folder):
    """A run of a command bench, whose corner is in the header that signoff wrote for it."""
    header = folder / "header.spice"
    log = folder / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    header_text = header.read_text(errors="replace")
    corner = HEADER.fullmatch(header_text.split("\n", 1)[0])
    if not corner:
        raise DatasheetError(f"{header}: the first line does not name the corner")
    temp = header_number(HEADER_TEMP, header_text, header)
    vdd = header_number(HEADER_VDD, header_text, header)
    currents = re.findall(r"(?im)^\.param\s+iss\s*=\s*(\S+)\s*$", header_text)
    iss = spice_number(currents[-1]) if currents else None

    text = log.read_text(errors="replace")
    if error := POST_ERROR.search(text) or RUN_ERROR.search(text):
        raise DatasheetError(f"{log}: the command failed ({error[0].strip()})")
    return Run(folder.parent.name, folder, corner[1], vdd, temp, iss, printed_figures(text, log), log)


def run_folders(bench):
    """The run folders of a bench, each holding a deck or the command line of a command bench."""
    return sorted({path.parent for name in ("run.sp", "command.log.cmd") for path in bench.glob(f"*/{name}")})


def read_runs(folders, benches):
    """The runs of each bench, all from the one folder that holds it."""
    specs = [folder / "spec" for folder in folders]
    for spec in specs:
        if not spec.is_dir():
            raise DatasheetError(f"{spec}: no such folder")
    runs = []
    for bench in sorted(benches):
        holding = [run_folders(spec / bench) for spec in specs]
        holding = [found for found in holding if found]
        if not holding:
            raise DatasheetError(f"{listed(map(str, specs))}: bench {bench} has no run here. signoff run simulates "
                                 f"only the benches that a specification row uses, and signoff sim only those "
                                 f"that it is given")
        if len(holding) > 1:
            places = listed(str(found[0].parents[1]) for found in holding)
            raise DatasheetError(f"bench {bench} has runs in {places}, and the table takes each bench from one")
        runs += [read_run(folder) for folder in holding[0]]
    return runs


def netlists(runs):
    """The cells that some run simulated from a schematic."""
    plain = set()
    for run in runs:
        path = run.folder / "cells.spice"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        text = path.read_text(errors="replace")
        extracted = {name.lower() for name in EXTRACTED.findall(text)}
        plain |= {name for name in SUBCIRCUIT.findall(text) if name.lower() not in extracted}
    return sorted(plain)


def pending_rows(path):
    """{key: reason} of the open items in a pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def pending_key(cell, column):
    return f"library:measured:{cell}:{column.bench}.{column.figure}"


def default_corners():
    try:
        limits = tomllib.loads(LIMITS.read_text())
        return [corner["name"] for corner in limits["corner"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{LIMITS}: no corner names ({error})") from None


# ------------------------------------------------------------------ table ---

def pick(runs, bench, corner, iss, plain=False):
    """The one run of a bench at a corner and, where given, a tail current.

    A run at a tail current that signoff set is never taken for one at the
    deck's own current, nor the other way round, although both name the same ISS.
    """
    chosen = [run for run in runs if run.bench == bench and run.corner == corner
              and (iss is None or run.iss is not None and math.isclose(run.iss, iss, rel_tol=1e-6))
              and (run.plain if plain else iss is None or not run.plain)]
    where = f"{corner}" + (f" iss={iss:g}" if iss is not None else "") + (" with the deck's own ISS" if plain else "")
    if not chosen:
        raise DatasheetError(f"bench {bench} has no run at {where}")
    if len({(run.vdd, run.temp) for run in chosen}) > 1 or iss is not None and len(chosen) > 1:
        folders = ", ".join(run.folder.name for run in chosen)
        raise DatasheetError(f"bench {bench} has {len(chosen)} runs at {where} ({folders}), and the table takes one")
    return chosen


def figure(chosen, column):
    """The one value of a figure in the chosen runs, or None where none of them printed it."""
    values, silent = set(), []
    for run in chosen:
        value = run.figures.get(column.figure)
        if value is None:
            silent.append(run)
            continue
        if not math.isfinite(value):
            raise DatasheetError(f"{run.folder}: {column.figure} is not a finite number")
        values.add(value)
    if silent and values:
        raise DatasheetError(f"{silent[0].folder}: bench {column.bench} printed no {column.figure}, "
                             f"though another run at the same corner did")
    if len(values) > 1:
        raise DatasheetError(f"{column.bench}.{column.figure} differs between runs at one corner: {sorted(values)}")
    return values.pop() if values else None


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def caption_words(heading):
    """The heading without its unit, in lower case except for a word in capitals."""
    return " ".join(word if word.isupper() else word.lower() for word in heading.split(" (")[0].split())


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return [rule, line(header), rule, *map(line, rows), rule]


def table_rows(table, runs, corners):
    """(rows, runs used, {heading: places where no run gave it}, headings given somewhere) of one table."""
    rows, used, missing, given = [], [], {}, set()
    for corner in corners:
        for point in ISS_POINTS if table.per_iss else (None,):
            iss = spice_number(point) if point else None
            cells = [corner] + ([f"{iss * 1e9:g}"] if point else [])
            for column in table.columns:
                if column.only and point not in column.only or column.corners and corner not in column.corners:
                    cells.append("--")
                    continue
                chosen = pick(runs, column.bench, corner, iss, column.plain)
                used += chosen
                value = figure(chosen, column)
                if value is None:
                    missing.setdefault(column.heading, []).append((f"at {iss * 1e9:g} nA " if point else "") + f"at {corner}")
                    cells.append(ABSENT)
                else:
                    given.add(column.heading)
                    cells.append(column.form.format(value))
            rows.append(cells)
    return rows, used, missing, given


def missing_notes(cell, table, missing, pending):
    """A sentence for each column that some run did not give, with the reason of its pending row."""
    notes = []
    for column in table.columns:
        if column.heading not in missing:
            continue
        key = pending_key(cell, column)
        places = listed(missing[column.heading])
        if key not in pending:
            raise DatasheetError(f"{cell}: bench {column.bench} gives no {column.figure} {places}, and the "
                                 f"pending list holds no row {key}")
        notes.append(f"{caption_words(column.heading).capitalize()} is not measured {places} "
                     f"(open item {key}: {pending[key]}).")
    return notes


def caption(cell, table, sources, used, given):
    """The caption naming the runs and benches that one table takes its figures from."""
    named = []
    for folder, words, date in sources:
        taken = [run for run in used if run.folder.is_relative_to(folder)]
        if taken:
            date = date or max(file_date(run.log) for run in taken)
            named.append(f"{words}, in {shown(folder)} on {date}")
    benches = {}
    for column in table.columns:
        if column.heading not in given:
            continue
        benches.setdefault(column.bench, []).append(caption_words(column.heading))
    made = [f"bench {bench} gives {listed(names)}" for bench, names in benches.items()]
    made = ", ".join(made[:-1]) + ", and " + made[-1] if len(made) > 1 else made[0] if made else "no bench gives a figure"
    schematic = netlists(used)
    netlist = "on extracted netlists" + (f" except {listed(schematic)}, simulated from the schematic"
                                         if schematic else "")
    return f"{cell} measured by {', and by '.join(named)}. {made[0].upper()}{made[1:]}, {netlist}."


def write(cell, reports, corners, pending_path=PENDING):
    if cell not in TABLES:
        raise DatasheetError(f"no table is defined for {cell}; there are {', '.join(TABLES)}")
    tables = TABLES[cell] if isinstance(TABLES[cell], tuple) else (TABLES[cell],)
    sources = [read_report(report) for report in reports]
    runs = read_runs([folder for folder, _, _ in sources],
                     {column.bench for table in tables for column in table.columns})

    made = [(table, *table_rows(table, runs, corners)) for table in tables]
    for folder, _, _ in sources:
        if not any(run.folder.is_relative_to(folder) for _, _, used, _, _ in made for run in used):
            raise DatasheetError(f"{folder}: the table takes no figure from this folder")
    pending = pending_rows(pending_path) if any(missing for _, _, _, missing, _ in made) else {}

    place = listed(shown(folder) for folder, _, _ in sources)
    lines = [f".. Generated by characterise/datasheet.py from {place}; do not edit.", ""]
    for table, rows, used, missing, given in made:
        header = ["Corner"] + (["ISS (nA)"] if table.per_iss else []) + [column.heading for column in table.columns]
        notes = table.notes + missing_notes(cell, table, missing, pending)
        lines += table.text + [""]
        lines += [f"The following table gives the measured {table.subject} of {cell} at each corner"
                  + (" and tail current." if table.per_iss else "."), ""]
        lines += [f".. table:: {caption(cell, table, sources, used, given)}", ""]
        lines += ["   " + line for line in rst_table(header, rows)]
        lines += [""] + notes + ([""] if notes else [])
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="measured-figure table of a cell's datasheet")
    parser.add_argument("cell")
    parser.add_argument("reports", nargs="+", metavar="report",
                        help="report.json of a signoff run, or the output folder of a signoff sim; the figures "
                             "are read from the run folders under its spec/, each bench from the one that holds it")
    parser.add_argument("-o", "--output", help="the .rst file to write; standard output if left out")
    parser.add_argument("--corners", help="corner names with commas between them; default: the specification's")
    parser.add_argument("--pending", default=PENDING, help="the pending list that must name each figure a run does "
                                                          "not give; default: signoff/pending")
    args = parser.parse_args(argv)
    try:
        corners = args.corners.split(",") if args.corners else default_corners()
        text = write(args.cell, args.reports, corners, args.pending)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
