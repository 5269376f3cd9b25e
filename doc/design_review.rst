Design review findings
======================

The plan of the library was read in a first review, recorded in "Design review
of the architecture, first version", and in a second review of the plan whose
cases were filed against the project. This document keeps the project's own
table of every finding, with the test or run that covers it. A finding whose
part is not built yet says so, and its rule is carried in the reason of the
matching row of signoff/pending.

1. First review
---------------

The findings R1 to R14 of the first review are listed below with their fix and
the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Abutted slices put a 0.44 um VDD strap 0.18 um from the next slice's VSS
       strap, and M1.e asks 0.22 um.
     - Straps inset 0.11 um, giving 0.22 um.
     - stscl_add8, eight fa_slice stacked without flipping under one
       stscl_bias, passes the kit's DRC in ``signoff run``, and so does the
       array stscl_buf_stack2 (two stscl_buf stacked without flipping).
   * - R2
     - high
     - Spines in every leaf cell short VDD to VSS when two cells abut.
     - Leaf cells carry straps only; fa_slice alone draws the spines.
     - fa_slice (stscl_fa, stscl_buf and stscl_s2c side by side, with the
       VDD spine on its left edge and the VSS spine on its right) passes DRC
       and LVS in ``signoff run``, with no net joined by the level above, and
       so does stscl_add8. The array stscl_buf_row2 (two stscl_buf side by
       side, with its own CDL) passes both too.
   * - R3
     - high
     - Stacked slices put every bit's data pins in one Metal2 column.
     - Macro data pins at the right edge with Metal3 stubs.
     - Met. The pin check (``make pincheck``, run by ``make test``)
       reads every committed LEF and the template table. The macro's data
       pins take the access kind metal3_right, which asks for a y on
       OpenROAD's Metal3 tracks (0.48 um pitch at offset 0) and Metal3 free
       from the pin to the macro's right edge, and carry pins touch the
       bottom or top edge. tests/test_pin_check.py runs the check on
       synthetic LEFs of stscl_add8 and fa_slice. A macro pin 0.005 um off
       the Metal3 grid, a Metal3 obstruction to the right of a pin and a
       Metal3 rail 0.005 um inside the free band each fail there, and the
       clean synthetic macro passes. On the committed LEF of stscl_add8 the
       check passes its 48 pins: the forty operand and sum pins of the eight
       bits in the five columns next to the right edge, each stub's last
       Metal3 labelled as part of its pin, CI, CI_N, CK and CKB on the bottom
       edge, and CO, CO_N, IREF and VSWREF on the top edge. It passes the 16
       pins and shifted, crossed tracks of fa_slice too.
   * - R4
     - high
     - Switching the tail gates draws charge from VBN.
     - No bias line is switched; clocked series switches.
     - Open. No bias line is switched, but the lines do not stay within the
       1% asked of them across a clock edge. The hold bench prints
       bias_step_pct, the largest step of VBN, VBP or VBPL from 1 us before
       to 10 us after the edge that starts the hold (times scaled by
       10n/ISS), over the line's value before the edge. With the clocks and
       biases of stscl_fa in the shared channel
       (``signoff sim signoff/stscl.toml hold --at iss=10n,100n``) it was 36%
       at tt and 10 nA, 20% at tt and 100 nA, 70% at ss and 10 nA and 22% at
       ss and 100 nA, each a sag of VBN by 36 to 45 mV. With the clock and
       bias nets on shielded Metal3 rails along the straps and a VSS track
       between the bias and clock tracks, the same command gave 8.5%, 5.3%,
       17.0% and 6.1%, each a sag of VBN by 9.7 to 10.7 mV, with VBP within
       0.8% and VBPL within 0.3%. With the hold bench loaded as the chain
       loads it, eight adders on the bias cell of which two start to
       evaluate at the edge, the same command gave 10.8%, 6.5%, 18.4% and
       6.7%, sags of VBN by 10.5 to 13.5 mV, with VBP within 1.3% and VBPL
       within 1.7%. No row of the specification gates this figure, and no
       decoupling is drawn (R16).
   * - R5
     - high
     - A keeper at ISS/100 against loads sized for ISS cannot hold the swing.
     - Full keeper latch with its own loads at VBPL.
     - stscl_keep and the keepers of stscl_fa are full latches at ISS/100
       with loads at VBPL. In ``signoff run`` on the extracted netlists the
       keep bench held 1.52 times 4·nn·UT at ss and 10 nA (keep_hold) and the
       hold bench held 1.47 times the bound after 100 us at ss and 10 nA
       (fa_hold), the least of both polarities of S and CO. The hold bench
       now also loads S and CO of four more adders with a further stscl_fa
       each, on the opposite and on the same phase, as the chain does. A
       run of the extracted adder with CO loaded that way, reported before
       the clocks left the data channel and not repeated here, held only
       0.58 of the bound at ss and 10 nA. With the loads,
       ``signoff sim signoff/stscl.toml hold --at iss=10n,100n`` held 1.441
       of the bound at ss and 10 nA (a load on the same phase) against 1.462
       unloaded, and no output fell under 1.176 of it at any time in the
       hold; fa_hold is gated on the least of all twelve outputs.
   * - R6
     - high
     - Off-tail leakage at 125 C exceeds the keeper current.
     - Leakage budget of ISS_L/4 at ss; long or stacked tail switch.
     - The hold bench at ss drives the inputs to the opposite state during
       the hold (fa_hold, above). A 150 nm by 130 nm tail switch leaked
       15 pA at ss and 125 C in a schematic run, under the 25 pA budget; a
       long switch leaked more, because a longer lv NMOS has a lower
       threshold here. Output switches on CK were added between the trees
       and the outputs, because charge sharing from the floating tree flipped
       the held carry at ss with the tail switch alone (second review,
       case 4).
   * - R7
     - high
     - An NMOS pair with a PMOS mirror load cannot pull the converter output
       low.
     - Symmetrical OTA first stage.
     - stscl_s2c has a symmetrical OTA first stage whose output O swings
       rail to rail. Its logic check in ``signoff run`` drives A and A_N at
       the STSCL levels on the extracted netlist at tt and ss and finds Z
       within 10% of each rail in every step. The converter bench
       (``signoff sim signoff/stscl.toml s2c --at iss=10n,100n``, the
       measured table of the stscl_s2c datasheet) found Z settled within
       0.01% of VDD of each rail at both corners and both currents.
   * - R8
     - high
     - A plain inverter after a slow edge draws microamps of crowbar current.
     - Current-starved output stage; converter current reported apart.
     - Partly met. The output stage limits each edge to 2.3 and 3.1 times
       ISS (MLP and MLN at tt and 10 nA) and snaps through bypass devices
       gated by a feedback inverter. The converter bench, with each cell on
       its own supply (``make views``, the measured table of the stscl_s2c
       datasheet), measured the converter's own current at 74.5 nA averaged
       over a toggle period of 8 us at tt and 10 nA (10.8 nA static with Z
       low, 20.4 nA with Z high), against 3.2 nA for the register. Its
       energy per output edge is 283 fJ at tt and 10 nA, 1.32 times less
       than a minimum inverter driven by a copy of the same slow edge on O,
       but at ss and 10 nA (ratio 0.90) and at 100 nA (0.59 and 0.28) the
       plain inverter draws less. Most of the edge charge flows in the
       feedback inverter while Y crosses its threshold at the limited
       current, so the converter still draws a few times the current of one
       adder bit when its output toggles every data period. The comparison
       bench against the kit's cells is not built yet.
   * - R9
     - medium
     - No static clock state holds every bit of stscl_add8 in evaluation.
     - Clocked vector sequence with a latch model per bit.
     - The logic check of stscl_add8 in ``signoff run`` drives skewed
       operands by a clocked sequence of vectors, one per clock phase
       (flow/add8_vectors.py), and compares CO and CO_N in every judged
       phase and Z0 to Z7 in the judged phases in which their bit holds, at
       tt and ss, with cells/stscl_add8/stscl_add8.v, a chain of latches
       with bit i transparent while its own clock is high and Zi unknown
       while bit i evaluates. The phases before every bit has evaluated once
       are not judged.
   * - R10
     - high
     - Operands applied to all bits at once mix words in the pipeline.
     - Skewed operands in the chain bench.
     - Built. The chain bench (benches/chain.sp, generated with its words by
       characterise/chain_words.py) applies the operands of bit i of each of
       16 words i half-periods after those of bit 0, and its post script
       fails when an operand does not hold its word over the whole
       evaluation of its bit (tests/test_chain.py). Every sum bit is checked
       at its register and CO at the end of the hold of bit 7.
   * - R11
     - high
     - At a period of 2·td the output has only just crossed zero.
     - Error-free operation gated at 3·td, least period by bisection.
     - Built, and not met. chain_rate is judged on the chain bench at 3·td at
       tt and ss and 10 nA. In the run of ``make datasheets`` on 2026-12-21
       (the stscl_add8 datasheet, section 5) it counted 1 word in error at tt
       and 3 at ss, the words whose carry runs through all or most of the
       chain, so the row stays in signoff/pending (see case 2 of the second
       review). The least error-free period is found by
       characterise/chain_least.py, which runs the chain bench's deck at tt
       at other periods and judges each run with the chain bench's own post
       script, and narrows the bracket between the longest failing and the
       shortest passing period by splitting it into five parts, with four
       runs a round (tests/test_chain_least.py). On the chain run of ``make
       datasheets`` it found the least error-free period at 3.3·td, 1.662
       times 2·td, against 1.14 for the 32-bit chain of the two-phase
       pipelining paper.
   * - R12
     - high
     - Bisections at every corner and current overrun the CI budget.
     - One fixed-period transient per corner; bisection at tt only.
     - Built. ``signoff run`` runs the chain bench once at each corner at
       10 nA. The least-period search runs eight transients of the chain at
       tt only, four at a time, so ``make datasheets`` alone runs it;
       signoff run notes the stretch row chain_least as not measured, and
       the row library:report:chain_least of signoff/pending says why.
       doc/ci_budget.rst, section 6, gives the times.
   * - R13
     - high
     - A pin moved one track stays on grid and passes every other check.
     - Template table read by the pin check; pin_shift fault.
     - Met. The pin check (``make pincheck``, run by ``make test``) compares
       the size, the tracks and every data pin of each committed LEF with
       the template table in pcells/template.py. The fault pin_shift moves
       A_N of stscl_buf one track to the right in the PCell and in the
       committed LEF alike, so the LEF still equals the rebuilt one.
       ``signoff run signoff/stscl.toml --only faults`` caught it: make
       pincheck exited with an error and printed that A_N lies in column 15
       where the template gives column 14.
   * - R14
     - medium
     - ``make`` wrote the LEF over the committed copy before the rebuilt check.
     - Generated views under build/; ``make views`` alone copies them.
     - tests/test_build.py runs ``make`` in a copy of the project and checks
       that the committed lef/ and doc/template.rst are left untouched.

2. Second review
----------------

A second review of the plan filed five cases, found by reading. Each case was
checked by the shortest simulation or calculation that shows it, and the
result is given below. A case whose part is not built yet carries its rule in
the reason of the matching row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 20 35

   * - case
     - failing case
     - status
     - rule and evidence
   * - 1
     - td taken inside the clocked chain, from one bit's carry crossing to the
       next, is half the clock period, so the chain rows pass at any speed.
     - holds for the plan; fixed
     - Neighbouring bits evaluate on opposite phases, so the crossing of bit
       i+1 follows that of bit i by one half-period whatever the gate delay.
       The chain benches take td from a held slice, an fa_slice outside the
       macro held in evaluation, fed from the macro's bias lines and loaded
       by a second slice, from the crossing of A to that of CO, and derive
       the period from it. At tt and 10 nA this td (933.7 ns) lies within 1%
       of the delay bench's carry delay (942.8 ns), a comparison that
       tests/test_chain.py repeats on the committed post logs.
   * - 2
     - At a data period of 3·td a toggling output reaches only about 0.09 V
       in its evaluation phase, below the hold-swing bound.
     - holds; not built yet
     - A schematic run of three stscl_buf in a chain at tt and ISS = 10 nA
       (ideal VBN and VBP, input stepped between the STSCL levels) measured a
       stage delay of 19.7 ns and an output difference of 0.091 V at 1.5·td
       after the input crossing, against 0.088 V from the single-pole model.
       stscl_fa and the macro stscl_add8 are built, without an equaliser
       (R15), but the chain bench is not; chain_hold stays pending with this
       rule, and the period of the chain bench must let the output reach the
       bound (about 3.8·td at tt and 4.9·td at ss by the same model) or the
       stage must be changed, for example by equalising the outputs as
       evaluation starts.
   * - 3
     - No row checks that the CMOS sum outputs follow the data rate into a
       register.
     - fixed
     - chain.errors is counted at eight sg13g2_dfrbp_1 registers of the kit,
       each D pin on a Z with 20 fF of wire, each clocked by the rise of its
       bit's own clock at the end of the hold phase; the post script checks
       that wiring from the run's deck. Z's worst 20 to 80% edge at the D
       pins was 2.04 ns at tt and 2.23 ns at ss, under the D pin's
       max_transition of 2.5 ns in the kit's Liberty files, and the
       converters and registers drew 583 and 112 nA at tt beside 196 nA for
       the adders, buffers and bias cell.
   * - 4
     - At ss and ISS = 10 nA the allowed leakages leave a held swing of about
       0.15 V against 0.19 V, and the ISS/10 keeper fallback breaks
       bias_keeper.
     - held for the plan; fixed
     - Schematic runs of the hold bench at ss and 10 nA flipped the held
       carry with only the tail switched, and a stack of two tail switches
       held 0.96 times the bound. stscl_fa therefore carries NMOS output
       switches on CK between each tree and its outputs, which cut the tree
       and the tail from the outputs in hold, and the ISS/10 keeper is not
       needed. On the extracted netlists fa_hold is 1.44 at ss and 10 nA on
       the loaded hold bench (R5).
   * - 5
     - The starved output inverter of the converter moves the crowbar current
       into the register's D input.
     - fixed
     - stscl_s2c now regenerates on an internal node W, the output of a
       small feedback inverter, and drives Z from W through a separate
       output inverter, so the register's D pin sees a snapped edge. On the
       extracted cell with one sg13g2_dfrbp_1 D pin on Z, the converter
       bench (``make views``, the measured table of the stscl_s2c datasheet)
       measured Z transitions (20 to 80%) of 0.20 to 0.34 ns at tt and 0.42
       to 0.69 ns at ss, at most 0.277 of the D pin's max_transition in the
       kit's Liberty file of the corner, and the register's own current
       apart from the converter's (3.2 nA at tt and 10 nA). The Liberty files lib/stscl_s2c_tt.lib and
       lib/stscl_s2c_ss.lib carry the converter's arcs into four D pins.

3. Third review
---------------

The third version of the plan added an equalised start of every evaluation,
loads sized for mismatch, shielded clock tracks, compact trees and the chain's
td and error rules, after a review whose findings R15 to R19 and a finding
from the first extracted cells, R20, are listed below with their status.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R15
     - high
     - An equaliser on CKH and a delayed CKH moves its gates in hold and
       costs held swing.
     - One pulse net EQN from CKE, on one PMOS for each output pair.
     - Studied, not built. The chain study (bench chain4, section 7 of the
       stscl_fa datasheet) runs a schematic chain of four adders with such
       an equaliser at 3·td. Its post script fails when an equaliser pulse
       falls outside its stage's evaluation (tests/test_chain4.py). The
       equalised chain stays under the bound at ss and 10 nA with a gate
       set point of 0.36 V: 0.889 at the end of evaluation and 0.851 in hold
       with the minimum loads, and 0.947 and 0.909 with the loads of R17.
       The equaliser is therefore not added to stscl_fa and the fault that
       drives it in hold is not planted. A trial that drew the equaliser
       inside stscl_fa (section 7.1 of the stscl_fa datasheet) passed every
       row of the adder and caught its fault eq_in_hold by fa_hold, but
       fa_hold at ss and 10 nA fell from 1.441 to 1.097, and the held CO of
       stscl_add8 fell to 0.92 of the bound a microsecond after the hold
       edge at ss and 100 nA, so the trial was reverted.
   * - R16
     - high
     - Decoupling on VBN cannot make a step settle within td/10.
     - No decoupling; shielded clock tracks; steps reported by the chain
       bench.
     - Partly built. No decoupling is drawn. The clock tracks are shielded
       by a VSS track and, inside stscl_fa and stscl_keep, the clocks and
       biases run on separate Metal3 rails with supply rails between them,
       which cut the VBN step of the hold bench from 36 to 45 mV to about
       10 mV (R4). The chain bench reports the largest step of each bias
       line after any clock edge of the judged words, over its value with
       the chain's clocks still, and the worst error of the tail charge over
       one phase. In the run of ``make datasheets`` on 2026-12-21 the
       largest steps were 6.9% at tt and 13.9% at ss, both on VBN0 (VBN
       6.1% and 13.3%, VBP and VBPL under 0.8%), and the tail charge error
       was +4.9% at tt and -4.3% at ss. No line is driven from a lower
       impedance yet; the chain misses its rows for the want of precharge
       first (R11).
   * - R17
     - high
     - Loads sized to the worst of 30 mismatch samples leave no yield
       margin in a macro.
     - Loads sized so that the mean less 3.5 standard deviations of the
       swing ratio stays above 1, from 300 samples.
     - Met. A sweep of the gate load size (characterise/load_sweep.py, the
       fa bench on the schematic with 300 samples at tt and 10 nA) found
       the least area that holds at 0.3 um by 0.7 um: mean 1.819, standard
       deviation 0.223, mean less 3.5 standard deviations 1.040, against
       1.527, 0.502 and -0.228 at the minimum size. The gate loads of
       stscl_fa and stscl_buf and the replica in stscl_bias take that size,
       and mc_fa_swing passes in ``signoff run`` with its least sample at
       1.326 (30 fixed samples on the extracted adder). The departure from
       the minimum size is stated in section 8 of the stscl_fa datasheet,
       with the draw of every candidate.
   * - R18
     - medium
     - A keeper cannot follow a gate set point of 0.40 V at ss and 10 nA.
     - Gate set point at most 0.36 V; keeper replica at most 0.30 V.
     - Studied, not built. The chain study takes its gate set point from
       one bias cell and the keepers' 0.30 V from a second; at 0.36 V the
       equalised chain at ss and 10 nA rose from 0.801 to 0.889 at the end
       of evaluation with the minimum loads, and from 0.859 to 0.947 with
       the loads of R17, still under the bound. stscl_bias keeps one set
       point.
   * - R19
     - medium
     - A chain period derived from a td measured in the same transient, or
       at another corner, does not give 3·td.
     - td from a held slice in a first transient at each corner; the period
       set to 3·td; the run fails outside 3·td ± 5%.
     - The chain study measures td in its own first transient at each
       corner and sets the period from it; its post script fails when the
       clock period lies outside 3·td ± 5% (tests/test_chain4.py, 6% off
       fails and 4% off passes). The chain bench of stscl_add8 does the
       same on a held fa_slice outside the macro, on the macro's own bias
       lines, and measures it again while the chain runs; the period of the
       run of ``make datasheets`` was 3.008·td at tt and 3.019·td at ss, and
       a period 5.1% or 6% off fails (tests/test_chain.py).
   * - R20
     - high
     - The extracted chain of four stuck at CO low: CI and CI_N run beside
       CKB in the channel.
     - No clock beside a data or carry net; shields; row fa_coupling.
     - Met for the coupling. stscl_fa carries its clocks and biases on
       shielded Metal3 rails outside the channel, and fa_coupling is 0.0066
       in ``signoff run`` (CI_N to CK, 0.054 of 8.23 fF), against 0.514
       (CI_N to CKB, 8.04 of 15.62 fF) with the clocks in the channel. The
       coupling of that pair from the bench was compared with an
       AC run of ngspice on the extracted capacitors (tests/test_coupling.py).
       The extracted chain of four is given in section 7 of the stscl_fa
       datasheet.

4. Findings on the built library
--------------------------------

Findings filed against the built cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R21
     - low
     - The model's Zi showed each word from the rise of the bit's clock, a
       phase before the macro at its least period.
     - Zi unknown while bit i evaluates.
     - Met: rows add8_model_z and add8_model_register, both 0 (bench
       model_z).
   * - R22
     - low
     - The documents said that the tails follow IREF everywhere, and gave
       the bias settling times without their load.
     - Both statements limited to the specification's corners and the bias
       bench's load.
     - Documents only.
