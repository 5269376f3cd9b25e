# cedar-slice

cedar-slice is a library of subthreshold source-coupled logic (STSCL) cells for
IHP SG13G2. Every gate steers a tail current of a few nanoamps between two
PMOS loads, so its delay is set by the tail current and not by VDD. The first
product is an 8-bit two-phase pipelined ripple-carry adder built from abutted
bit slices. The cells are generated as KLayout PCells from the kit's own
devices, and each cell carries a hand-written CDL netlist, a Verilog model, a
block LEF written from its layout and a datasheet.

## Commands

| command | what it does |
|---|---|
| `make` | builds every cell's GDS, LEF and the template document under build/, extracts stscl_s2c, stscl_bias, stscl_buf, stscl_fa and stscl_keep, and characterises the Liberty files and the Verilog timing of stscl_s2c on its extracted netlist (`LIBJOBS=N` sets the ngspice runs at a time, default 2) |
| `make datasheets` | runs every bench with `signoff sim` on the extracted netlists and writes each cell's measured table under build/doc/ |
| `make views` | copies the built LEF files, the template document, the measured tables, the Liberty files and the Verilog model of stscl_s2c into lef/, doc/, cells/CELL/measured.rst, lib/ and cells/stscl_s2c/stscl_s2c.v (the only target that writes them) |
| `make test` | runs pytest and then `signoff run signoff/stscl.toml` |
| `make extract` | writes the extracted netlists with `signoff extract` |

`.ci/run` installs what the build needs and calls `make test`.

## Tools the project needs

The project's sign-off is the `signoff` command that the machine provides. It
runs the kit's DRC, LVS with Magic and netgen, extraction, the LEF, originality,
logic, rebuilt-view and specification checks on the configuration in
signoff/stscl.toml. The project does not write, wrap or test those checks.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is listed with its reason in signoff/pending.

The build also needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic,
netgen and KLayout (all on the machine image), and Python 3.11 with the pip
packages klayout, numpy and pytest, which `.ci/run` installs. Every named
package was served by its registry, so nothing was replaced.

## Layout

| folder | contents |
|---|---|
| pcells/ | the PCell library, one module per cell, the template table, and the row builder that draws the analog cells |
| cells/CELL/ | CELL.cdl, CELL.v and datasheet.rst |
| lef/ | committed block LEF of every cell, written by flow/write_lef.py |
| lib/ | committed Liberty files of stscl_s2c at tt and ss, written by characterise/liberty.py |
| benches/ | ngspice decks of the specification's benches |
| characterise/ | the nn fit, swing, bias and timing measurements, the datasheet table writer and the Liberty characteriser of stscl_s2c |
| flow/ | the LEF writer |
| signoff/ | stscl.toml, the locked stscl.limits.toml and the pending list |
| tests/ | pytest; tests/cases/ holds own inputs, tests/fixtures/ files taken from signoff's decks, tests/faults/ the deliberate test bugs that `signoff run` plants in a copy |
| doc/ | template.rst, design_review.rst, ci_budget.rst |
