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
     - The array stscl_buf_stack2 (two stscl_buf stacked without flipping)
       passes the kit's DRC in ``signoff run``. The chain itself is not built
       yet.
   * - R2
     - high
     - Spines in every leaf cell short VDD to VSS when two cells abut.
     - Leaf cells carry straps only; fa_slice alone draws the spines.
     - The array stscl_buf_row2 (two stscl_buf side by side, with its own CDL)
       passes DRC and LVS in ``signoff run``. fa_slice is not built yet.
   * - R3
     - high
     - Stacked slices put every bit's data pins in one Metal2 column.
     - Macro data pins at the right edge with Metal3 stubs.
     - Not built yet: the pin check and stscl_add8 come with the chain.
   * - R4
     - high
     - Switching the tail gates draws charge from VBN.
     - No bias line is switched; clocked series switches.
     - Not built yet: stscl_fa carries the first clocked tail.
   * - R5
     - high
     - A keeper at ISS/100 against loads sized for ISS cannot hold the swing.
     - Full keeper latch with its own loads at VBPL.
     - Not built yet: stscl_keep and the hold bench.
   * - R6
     - high
     - Off-tail leakage at 125 C exceeds the keeper current.
     - Leakage budget of ISS_L/4 at ss; long or stacked tail switch.
     - Not built yet: the hold bench at ss.
   * - R7
     - high
     - An NMOS pair with a PMOS mirror load cannot pull the converter output
       low.
     - Symmetrical OTA first stage.
     - Not built yet: stscl_s2c.
   * - R8
     - high
     - A plain inverter after a slow edge draws microamps of crowbar current.
     - Current-starved output stage; converter current reported apart.
     - Not built yet: stscl_s2c.
   * - R9
     - medium
     - No static clock state holds every bit of stscl_add8 in evaluation.
     - Clocked vector sequence with a latch model per bit.
     - Not built yet: stscl_add8.
   * - R10
     - high
     - Operands applied to all bits at once mix words in the pipeline.
     - Skewed operands in the chain bench.
     - Not built yet: the chain bench.
   * - R11
     - high
     - At a period of 2·td the output has only just crossed zero.
     - Error-free operation gated at 3·td, least period by bisection.
     - Not built yet: the chain bench (see also case 2 of the second review).
   * - R12
     - high
     - Bisections at every corner and current overrun the CI budget.
     - One fixed-period transient per corner; bisection at tt only.
     - Not built yet: the chain benches. doc/ci_budget.rst records every
       check's time from the first full run.
   * - R13
     - high
     - A pin moved one track stays on grid and passes every other check.
     - Template table read by the pin check; pin_shift fault.
     - Not built yet: the pin check. The table exists in pcells/template.py
       and the LEF writer reads it.
   * - R14
     - medium
     - ``make`` wrote the LEF over the committed copy before the rebuilt check.
     - Generated views under build/; ``make views`` alone copies them.
     - tests/test_build.py runs ``make`` in a copy of the project and checks
       that the committed lef/ and doc/template.rst are left untouched.
