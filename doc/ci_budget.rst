CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. This document records
the time of every step of ``.ci/run`` and of every bench, so that each later
cell can see what it adds. Every time below was measured on the 8-core
machine of this project, which other runs shared; the runs on 2 cores were
pinned to two of its cores by ``taskset -c 0,1``.

1. Whole run
------------

The first two rows are the earlier runs of ``.ci/run`` on a fresh clone of
main with an empty HOME: the first three cells (stscl_bias, stscl_nfit and
stscl_buf), and then stscl_keep, stscl_fa, their four benches and the two
faults. The rows of 2026-12-21 follow.

* The run at commit 39ee60a is ``CI=true HOME=$(mktemp -d) taskset -c 0,1
  bash .ci/run`` on a fresh clone, timed by ``/usr/bin/time``. It holds the
  Liberty of stscl_s2c, the coupling benches and the hold bench with two
  adders.
* The run at commit a878922 adds the loaded hold bench (six held adders and
  four load adders). Its three steps were timed apart on a fresh clone with an
  empty HOME and ``CI=true``: ``taskset -c 0,1 make all``, ``make pytest`` and
  ``make signoff``, which are the commands that ``make`` and ``make test``
  run in ``.ci/run``.
* The same commit ran ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a fresh
  clone on all 8 cores, timed by ``/usr/bin/time``. pytest runs its tests one
  after another, so it took 617 s there against 662 s on 2 cores, and the
  sign-off checks took 401 s (spec), 117 s (faults), 65 s (logic) and 39 s
  (arcs).

=========================================  ==========  =====  =======
run                                        date        cores  seconds
=========================================  ==========  =====  =======
first three cells                          earlier     2      62
with stscl_keep, stscl_fa and the faults   earlier     2      578
commit 39ee60a, ``.ci/run``                2026-12-21  2      1,754
commit a878922, three steps                2026-12-21  2      2,224
commit a878922, ``.ci/run``                2026-12-21  8      1,354
commit 4a9bd81, ``.ci/run``                2026-12-21  8      1,611
commit 5489984, ``.ci/run``                2026-12-21  2      2,476
commit f83bc58, ``.ci/run``                2026-12-21  2      3,120
commit 43dd246, ``.ci/run``                2026-12-22  2      3,199
=========================================  ==========  =====  =======

The run at a878922 on 2 cores ends 23 minutes inside the limit of 60. The
run at commit 4a9bd81 holds fa_slice, stscl_add8, the pin check and the
fault pin_shift, and ran the same command on 8 cores while a helper's pytest
shared the machine. Its pytest held 1,082 tests in 781 s, and its sign-off
checks took 440 s (spec), 353 s (logic), 184 s (faults) and 62 s (arcs).
The run at commit 5489984, the same cells, was ``CI=true HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`` on a fresh clone and ended 19 minutes inside
the limit. Its pytest took 722 s, and its sign-off checks 1,195 s (spec),
510 s (logic) and 321 s (faults).

2. Steps of the 2-core run
--------------------------

The steps of the run at commit a878922 on 2 cores. ``make all`` installs the
packages, builds the GDS and LEF, extracts the cells and characterises the
Liberty of stscl_s2c at tt and ss. pytest then held 942
tests. Each sign-off check's time is the one that ``signoff run`` printed;
the checks overlap, so their sum (1,558 s) is more than the step's 1,330 s.

=========================================  =======
step                                       seconds
=========================================  =======
make all, with the Liberty of stscl_s2c     232
pytest                                     662
signoff run, whole                         1,330
signoff: lock, original, lef, rebuilt      0
signoff: liberty                           1
signoff: lvs                               6
signoff: pex                               6
signoff: drc (8 cells)                     40
signoff: arcs (stscl_s2c, tt and ss)       78
signoff: logic (5 cells, tt and ss)        99
signoff: spec (every bench, 30 samples)    958
signoff: faults (2)                        370
=========================================  =======

Of the benches that the spec check runs, the delay bench is the largest,
then the mismatch samples of the adder and the hold bench (section 3). The
fault keeper_cut runs the hold bench again on the cut keeper (387 s on one
core).

3. Benches
----------

The following table gives the wall time of each bench for all its runs on one
core, ``taskset -c 7 signoff sim signoff/stscl.toml BENCH -j 1`` on the
extracted netlists on 2026-12-21, with ``--at iss=10n,100n`` where the
column says so. The fa run holds the 30 fixed mismatch samples at each ISS of
row mc_fa_swing. The delay bench was timed twice: at the points of its rows,
as ``signoff run`` runs it (it adds runs at the second supply), and at both
ISS values. The chain study is not run by CI; its figure is the wall time
of its schematic run at 4 runs at a time (``signoff sim signoff/stscl.toml
chain4 --schematic --at iss=10n,100n --at vsw=0.30,0.36 -j 4``), with the
processor time beside it. The model bench was timed on 2026-12-22 by
``taskset -c 7 signoff sim signoff/stscl.toml model_z --corner tt --at
iss=10n -j 1``.

==============  ==================  =======  ========================================
bench           runs                seconds  in CI
==============  ==================  =======  ========================================
nfit            2                   3.8      yes, row nfit_slope
bias            4, --at             29.5     yes, rows bias_tail to bias_startup
buf             4, --at             12.5     yes, row buf_swing
keep            4, --at             30.4     yes, row keep_hold
fa              4 and 60 samples,   573.2    yes, rows fa_swing and mc_fa_swing
                --at
hold            4, --at             387.1    yes, row fa_hold, and the fault keeper_cut
delay           rows' points        1,129.6  yes, rows fa_decade, fa_model, fa_supply
delay           4, --at             773.5    no; ``make datasheets``
coupling        2                   2.4      yes, row fa_coupling
coupling_buf    2                   2.3      no; ``make datasheets``
coupling_keep   2                   2.2      no; ``make datasheets``
buf_timing      4, --at             110.0    no; ``make datasheets``
s2c             4, --at             596.8    no; ``make datasheets``
slice           4, --at             1,539.1  no; ``make datasheets``
chain4          8, schematic        488      no; 1,903 s of processor time
model_z         1, tt at 10 nA      460.9    yes, rows add8_model_z and
                                             add8_model_register
==============  ==================  =======  ========================================

The hold bench with its four load adders takes 387 s against 82 s with two
adders (the same command at commit 39ee60a). ``make views``, which runs every
bench of the datasheets on all cores, took 760 s by ``time make views`` at
commit d009373 on 8 cores, while other runs shared the machine. The delay bench simulates three
copies of the extracted adder with its bias cell over three half-periods of
15 us at 10 nA at each of its points. The slice bench simulates two extracted
fa_slice with their driver, bias cell and register over three half-periods of
15 us at 10 nA with 16,000 steps each. It was timed on 2026-12-21 by ``taskset
-c 4 signoff sim signoff/stscl.toml slice --at iss=10n,100n -j 1``, about 385 s
for each of its four runs.

4. Liberty of stscl_s2c
-----------------------

``make all`` characterises stscl_s2c at tt and ss and writes its Verilog
timing. Each corner runs 23 ngspice decks of one thread each, for 20 grid
points, two driving edges and one operating point, with ``LIBJOBS`` decks at
a time (default 2). In the 2-core run at commit a878922 the characteriser
printed 111 s for tt and 97 s for ss, inside the 232 s of ``make all``. The
sign-off checks that judge the result, liberty and arcs, took 1 s and 78 s
(section 2).

The build test (tests/test_build.py) runs ``make all`` in a copy of the
project, so pytest characterises both corners once more; that is inside the
pytest time of section 2.

5. Bit slice, macro and pin check
---------------------------------

fa_slice and stscl_add8 add layout, logic and pin checks but no bench of
``signoff run``. The following times were measured on 2026-12-21 on the
8-core machine, which other runs shared. The assembly, the LEF and the pin
check were timed by ``/usr/bin/time`` on one core. The drc time of the macro
alone is that of ``signoff run`` on a configuration that lists only
stscl_add8, with ``-j 1``. The lvs and logic times are read from the
timestamps of the tool logs of ``signoff run signoff/stscl.toml --only
lock,drc,lvs,pex,lef,original,logic,rebuilt -j 4``, which ran every cell at
once.

=============================================  =======
step on stscl_add8                             seconds
=============================================  =======
assembly, ``flow/assemble_add8.py``            1.4
LEF, ``flow/write_lef.py``                     1.4
pin check of every LEF, ``make pincheck``      1.8
drc, the macro alone on one core               38
lvs, extraction and netgen                     15
logic at tt, 23 phases of 1 us                 254
logic at ss, 23 phases of 1 us                 220
=============================================  =======

The logic check of fa_slice runs at ISS = 100 nA with steps of 1 us, 96
steps at each corner. At 10 nA with steps of 6 us the logic check, which it
led, took 231 s, so the check was moved to 100 nA. The logic of the macro is
the largest new item. In the whole ``signoff run signoff/stscl.toml -j 6``
at commit 22d6ce3 the logic check took 352 s, and the whole run 13 min 15 s
(``time``), while other runs shared the machine. The time of ``.ci/run`` with
the slice and the macro is in section 1.

6. Chain benches
----------------

The chain bench runs the extracted stscl_add8 with eight kit registers, a
held slice, its load slice and reference copies of one adder, one buffer and
one bias cell, about 1,200 transistors, over two transients at each corner:
one of 12 us with the chain's clocks still and one of 45 phases of 1.5·td.
The datasheet run of 2026-12-21 (``signoff sim signoff/stscl.toml chain
--at iss=10n --out build/datasheet/chain``, tt and ss at once on the 8-core
machine while other runs shared it) took 966 s of wall time and 1,634 s of
processor time for its two runs, about 13.6 minutes of one core for each.
``signoff run`` runs it at tt and ss for the rows chain_rate and chain_hold,
so it is the largest single bench of the spec check.

The least-period search (characterise/chain_least.py) runs the same deck at
eight data periods, four at a time, and is run by ``make datasheets`` only,
because on 2 cores it alone would take most of the CI budget (section 7).

7. The run with the chain bench
-------------------------------

The run at commit f83bc58 holds the chain bench and pytest with two workers
(pytest-xdist). It was ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`` on a fresh clone in /work/ci_trial, timed by ``/usr/bin/time``,
while four ngspice runs of the least-period search shared the machine on
other cores. It ended with exit 0 and SIGNOFF OPEN after 3,120 s (52
minutes), 8 minutes inside the limit. The following table gives its steps
as the run printed them; the sign-off checks overlap.

=========================================  =======
step                                       seconds
=========================================  =======
pytest, 1,187 tests on 2 workers           439
signoff: drc, lvs, pex (10 cells each)     44
signoff: arcs (stscl_s2c, tt and ss)       57
signoff: logic                             496
signoff: spec, with the chain bench        2,249
signoff: faults (3)                        264
whole ``.ci/run``                          3,120
=========================================  =======

The spec check took 2,249 s against 1,195 s in the run at commit 5489984
(section 1), so the chain bench at tt and ss adds about 17.5 minutes on 2
cores. pytest took 439 s against 722 s there, although it now holds 105
more tests, because it runs on both cores.

8. The run with the model bench
-------------------------------

The run at commit 43dd246 adds the model bench of stscl_add8 (section 3) and
its tests. It was ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
on a fresh clone in /work/ci2, timed by ``/usr/bin/time``, on 2026-12-22. A
timing run of the model bench on another core shared the machine for its
first 8 minutes. It ended with exit 0 and SIGNOFF OPEN after 3,199 s (53
minutes), 6.7 minutes inside the limit. The following table gives its steps
as the run printed them; the sign-off checks overlap.

=========================================  =======
step                                       seconds
=========================================  =======
pytest, 1,254 tests on 2 workers           404
signoff: drc, lvs, pex (10 cells each)     46
signoff: arcs (stscl_s2c, tt and ss)       65
signoff: logic                             481
signoff: spec, with the model bench        2,306
signoff: faults (3)                        279
whole ``.ci/run``                          3,199
=========================================  =======

The spec check took 2,306 s against 2,249 s at commit f83bc58. In this run
the benches started in the order of their rows. The model bench started when
the chain bench at ss ended, ran beside the last 3 minutes of the chain
bench at tt and ended 4 minutes after it (run folders' times, 05:32:28 to
05:39:25), so the spec check grew by much less than the bench's 461 s on one
core.

