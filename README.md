# cedar-slice

cedar-slice is a library of subthreshold source-coupled logic (STSCL) cells
for IHP SG13G2. Every gate steers a tail current of a few nanoamps between two
PMOS loads, so its delay is set by the tail current and not by VDD. The tail
current follows the reference current IREF at the two corners of the
specification. At 125 C and ISS = 10 nA on typical and fast transistors, the
keeper tails, and on fast transistors the gate tails too, leak more than their
set currents, so there they do not follow IREF. The first product is an 8-bit
two-phase pipelined ripple-carry adder built from abutted bit slices. The
cells are generated as KLayout PCells from the kit's own devices, and each
cell carries a hand-written CDL netlist, a Verilog model, a block LEF written
from its layout and a datasheet.

## State of the library

Six cells are drawn and characterised, each with its datasheet in
cells/CELL/: stscl_bias, stscl_nfit, stscl_buf, stscl_keep, stscl_fa and
stscl_s2c. The bit slice fa_slice (stscl_fa, stscl_buf on the sum and
stscl_s2c, with crossed clocks and supply spines) and the 8-bit macro
stscl_add8 (eight fa_slice and one stscl_bias, assembled by
flow/assemble_add8.py) are drawn and pass the layout and logic checks. The
bench slice measures fa_slice held in evaluation, and the bench chain runs 16
skewed words through stscl_add8 at a data period of 3·td, counted at kit
registers, so both datasheets give measured tables. The macro does not yet add
every word correctly at that period: its cells carry no precharge, and the
rows chain_rate and chain_hold stay open. The later gates (stscl_and2,
stscl_xor2, stscl_aoxor) and the non-pipelined reference chain are not built.
signoff/pending names every open item with its reason.

Two arrays are built beside the cells. They are test structures that prove
abutment and have no datasheet. stscl_buf_stack2 holds two stscl_buf stacked
without flipping, and stscl_buf_row2 holds two stscl_buf side by side.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed items, and every one of them is on the
pending list with its reason. While that list holds rows, the library is not
signed off.

## Commands

A fresh clone needs two commands, `make` and then `make test`. The first
`make` installs the pinned packages of requirements.txt into the Python that
`PYTHON` names (`python3` by default). It installs them again only when
requirements.txt is newer than the stamp build/requirements.stamp or the stamp
is missing, as after `make clean`. A failed install stops make.

| command | what it does |
|---|---|
| `make` | builds every cell's GDS, LEF and the template document under build/, extracts stscl_s2c, stscl_bias, stscl_buf, stscl_fa and stscl_keep, and characterises the Liberty files and the Verilog timing of stscl_s2c on its extracted netlist (`LIBJOBS=N` sets the ngspice runs at a time, default 2) |
| `make datasheets` | runs every bench with `signoff sim` on the extracted netlists, then the least-period search of the chain (characterise/chain_least.py, four ngspice runs at a time, which `signoff run` does not run), and writes each cell's measured table and pictures under build/doc/ |
| `make views` | runs `make datasheets` first, so it re-runs every bench, and then copies the built LEF files, the template document, the measured tables and pictures, the Liberty files and the Verilog model of stscl_s2c into lef/, doc/, cells/CELL/, lib/ and cells/stscl_s2c/stscl_s2c.v (the only target that writes them) |
| `make test` | runs pytest, then the pin check and then `signoff run signoff/stscl.toml` (pytest runs its tests on one worker a core, at most four, and `TESTJOBS=N` sets the workers) |
| `make pincheck` | checks the size, tracks and data pins of every committed LEF against the template table and the kit's spacing rules |
| `make extract` | writes the extracted netlists with `signoff extract` |

`.ci/run` checks that the tools are on the machine and calls `make` and
`make test`.

The CI budget records the time of every step (doc/ci_budget.rst, runs of
2026-12-21 and 2026-12-22 on a fresh clone with an empty HOME). With the
chain bench and the model bench, the whole `.ci/run` pinned to 2 cores
(commit 43dd246) took 3,199 s, 53 minutes, of which pytest on its two
workers took 404 s and the spec check of `signoff run` 2,306 s; the chain
bench alone added about 17.5 minutes there (commit f83bc58). Before the
chain bench, on 8 cores, the whole `.ci/run` took 1,611 s with fa_slice,
stscl_add8 and the pin check (commit 4a9bd81). `make views` re-runs every
bench through `make datasheets`; `time make views` took 760 s on 8 cores
before the chain benches, and it was not timed with them. The chain bench
alone took 966 s for both corners at once, and the least-period search
runs eight chain transients, four at a time.

Each datasheet shows a picture of its cell's layout, drawn with the kit's
layer properties, and the datasheets of stscl_fa and stscl_keep show the held
swings of their hold bench at tt and 10 nA. `make datasheets` draws them and
`make views` copies them beside the datasheets. The pictures are committed,
because a reader of the datasheet needs them, and each is at most 960 by 480
pixels and a few tens of kB. Waveform data is never committed.

## The PCells in KLayout

The library's PCells open in the KLayout application with the kit's
technology by

    klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -rm pcells/open_library.py

run from the project's root, after which the library cedar_slice holds every
cell. stscl_fa, stscl_buf and stscl_keep take the device sizes of their
datasheets' parameter tables; a value outside its range draws nothing and
KLayout shows the error. `pcells/build.py CELL --param NAME=VALUE -o FOLDER`
writes such a variant as GDS and refuses an unknown name or a value out of
range. pytest runs the same macro in batch mode (`klayout -b -rd check=1 -r
pcells/open_library.py`), which places every cell once.

## Tools the project needs

The project's sign-off is the `signoff` command that the machine provides. It
runs the kit's DRC, LVS with Magic and netgen, extraction, the LEF, originality,
logic, rebuilt-view and specification checks on the configuration in
signoff/stscl.toml. The project does not write, wrap or test those checks.

The build also needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic,
netgen, KLayout and Icarus Verilog (all on the machine image; the model bench
of stscl_add8 and its tests run its `iverilog` and `vvp`), and Python 3.11 with the pip
packages of requirements.txt (klayout, numpy, pytest and pytest-xdist), which
`make` installs. Every named package was served by its registry, so nothing was
replaced. The tests of the pin check also read the ihp-sg13g2 platform of the
OpenROAD flow under `$FLOW_HOME`, whose Metal3 tracks and Metal2 pitch they
compare with the template table, and `.ci/run` sets `FLOW_HOME` to
/opt/orfs/flow when it is unset.

## Layout

| folder | contents |
|---|---|
| pcells/ | the PCell library, one module per cell, the template table, and the row builder that draws the analog cells |
| cells/CELL/ | CELL.cdl, CELL.v, datasheet.rst, its measured table and its pictures (CELL_layout.png, and CELL_hold.png for stscl_fa and stscl_keep) |
| lef/ | committed block LEF of every cell, written by flow/write_lef.py |
| lib/ | committed Liberty files of stscl_s2c at tt and ss, written by characterise/liberty.py |
| benches/ | ngspice decks of the specification's benches |
| characterise/ | the nn fit, swing, bias and timing measurements, the datasheet table writer and the Liberty characteriser of stscl_s2c |
| flow/ | the LEF writer, the pin check, the generator of stscl_add8 and the printer of its logic vectors |
| signoff/ | stscl.toml, the locked stscl.limits.toml and the pending list |
| tests/ | pytest; tests/cases/ holds own inputs, tests/fixtures/ files taken from signoff's decks, tests/faults/ the deliberate test bugs that `signoff run` plants in a copy |
| doc/ | template.rst, design_review.rst, ci_budget.rst, and the picture scripts render_layout.py and render_hold.py |
