CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. This document records
the time of every step of ``.ci/run`` and of every bench, so that each later
cell can see what it adds.

1. Whole run
------------

The following table gives the time of ``.ci/run`` on a fresh clone of main
with an empty HOME. The 2-core figure was taken on the same 8-core machine
with the run pinned to two cores by ``taskset -c 0,1``.

======================================  ========  =======
run                                     cores     seconds
======================================  ========  =======
``bash .ci/run``                        8         59
``taskset -c 0,1 bash .ci/run``         2         62
======================================  ========  =======

2. Steps of the 2-core run
--------------------------

Each sign-off check's time is the one that ``signoff run`` printed in the
2-core run above; pip and ``make all`` were timed again apart on two cores
after it. pytest holds 272 tests, of which the ngspice tests of the
nn fit, swing and timing benches take most of the time.

======================================  =======
step                                    seconds
======================================  =======
pip install (packages present)          1.3
make all (5 GDS, 3 LEF, template)       3.5
pytest                                  33
signoff: lock, lef, rebuilt, original   0
signoff: lvs                            2
signoff: pex                            2
signoff: drc (5 cells)                  12
signoff: logic (3 cells, tt and ss)     18
signoff: spec (benches bias, nfit, buf) 20
======================================  =======

3. Benches
----------

The following table gives the wall time of each bench for all its runs on one
core (``signoff sim signoff/stscl.toml BENCH -j 1``, with ``--at
iss=10n,100n`` where the bench takes ISS), on the extracted netlists.

==========  =====  =======  ========================================
bench       runs   seconds  in CI
==========  =====  =======  ========================================
nfit        2      2.5      yes, row nfit_slope
bias        4      18.1     yes, rows bias_tail to bias_startup
buf         4      7.7      yes, row buf_swing
buf_timing  4      73.3     no: no row uses it; ``make datasheets``
==========  =====  =======  ========================================
