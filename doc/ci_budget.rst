CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. This document records
the time of every step of ``.ci/run`` and of every bench, so that each later
cell can see what it adds.

1. Whole run
------------

The following table gives the time of ``.ci/run`` on a fresh clone of main
with an empty HOME, pinned to two cores of the 8-core machine by ``taskset -c
0,1``. The first row is the run with stscl_bias, stscl_nfit and stscl_buf;
the second adds stscl_keep, stscl_fa, their four benches and the two faults.

================================================  =====  =======
run                                               cores  seconds
================================================  =====  =======
first three cells                                 2      62
with stscl_keep, stscl_fa and the faults          2      578
================================================  =====  =======

2. Steps of the 2-core run
--------------------------

Each sign-off check's time is the one that ``signoff run`` printed in the
second 2-core run above. pytest then held 516 tests; the ngspice tests of the
nn fit, swing, timing, keeper, adder and hold benches take most of its time.
pip and ``make all`` were timed apart on two cores after the first run.

=========================================  =======
step                                       seconds
=========================================  =======
pip install (packages present)             1.3
make all (first three cells)               3.5
pytest                                     123
signoff: lock, lef, rebuilt, original      0
signoff: lvs                               4
signoff: pex                               4
signoff: drc (7 cells)                     17
signoff: logic (5 cells, tt and ss)        53
signoff: spec (every bench, 30 samples)    401
signoff: faults (2)                        42
=========================================  =======

3. Benches
----------

The following table gives the wall time of each bench for all its runs on one
core (``signoff sim signoff/stscl.toml BENCH -j 1``, with ``--at
iss=10n,100n`` where the bench takes ISS and ``--samples 0`` where it has a
mismatch row), on the extracted netlists. The mismatch row of the adder was
timed apart, at tt and 10 nA with 30 samples.

============  =====  =======  ==============================================
bench         runs   seconds  in CI
============  =====  =======  ==============================================
nfit          2      2.5      yes, row nfit_slope
bias          4      18.1     yes, rows bias_tail to bias_startup
buf           4      7.7      yes, row buf_swing
keep          4      15.7     yes, row keep_hold
fa            4      16.0     yes, row fa_swing
fa, mismatch  30     155.7    yes, row mc_fa_swing
hold          4      41.8     yes, row fa_hold
delay         6      563.2    yes, rows fa_decade, fa_model and fa_supply
buf_timing    4      73.3     no: no row uses it; ``make datasheets``
============  =====  =======  ==============================================

The delay bench is the largest, because each run simulates three copies of
the extracted adder with its bias cell over three half-periods of 15 us at
10 nA. It runs in parallel with the others on two cores, and the whole
specification check took 401 s there.

4. Liberty of stscl_s2c
-----------------------

``make all`` characterises stscl_s2c at tt and ss and writes its Verilog
timing. Each corner runs 23 ngspice decks of one thread each, for 20 grid
points, two driving edges and one operating point, with ``LIBJOBS`` decks at a
time. The following table gives the times of ``taskset -c 0,1 make`` with the
default ``LIBJOBS=2``, after ``rm -rf build/lib build/verilog build/liberty``,
on the shared 8-core machine, and the sign-off checks that judge the result
in ``signoff run signoff/stscl.toml --only liberty,arcs,rebuilt -v``, which
was not pinned.

=========================================  =======
step                                       seconds
=========================================  =======
make, Liberty at tt                        98
make, Liberty at ss                        98
make, both corners and the Verilog         198
signoff: liberty                           1
signoff: arcs                              22
=========================================  =======

The build test (tests/test_build.py) runs ``make all`` in a copy of the
project, so pytest characterises both corners once more. Its two tests took
239 s in ``python3 -m pytest -q tests/test_build.py``, not pinned, and the
tests of the characteriser (tests/test_liberty.py) took 11 to 16 s.
