===================
seg6 CI time budget
===================

1. Runs
=======

``.ci/run`` installs what it needs, installs CACE into ``build/venv`` (``make venv``), runs ``make
test`` and ``make cace-short``, then ``signoff run`` on both configurations and then ``make
compare``. The figures below come from one run of ``.ci/run`` on a clean clone of commit 23bf716,
pinned to two cores (``taskset -c 0,1``) with an empty HOME, and from the per-check seconds that
the sign-off runs wrote into their reports. That run ended with exit 1 for one test alone: without a
locale, Tcl wrote the degree sign of the CACE datasheets in Latin-1, so they differed from the
committed ones. The next commit writes that sign as an escape and reads CACE's summaries as UTF-8,
and changes no simulation.

==========================================  ===========  ==================================================
Phase                                       Wall time    Contents
==========================================  ===========  ==================================================
``make venv``                               about 33 s   CACE 2.13.0 and its packages from PyPI, not timed
                                                         apart in this run (33 s alone on two cores)
``make test``                               1026 s       tables, constants, netlists, layouts, sizing,
                                                         size check, tests
``make cace-short``                         41 s         14 CACE simulations and their tests
``signoff run signoff/seg6_sky130.toml``    663 s        DRC, LVS, extraction, three testbenches, faults
``signoff run signoff/seg6_sg13g2.toml``    240 s        three testbenches on the schematic
``make compare``                            1 s          comparator predictions against both runs
Whole run                                   2008 s       limit 60 minutes, target 50 minutes
==========================================  ===========  ==================================================

2. Sign-off runs
================

The checks of the two sign-off runs took the times below, each as the report gives it, on two
cores.

===========  ==========  ==========  ===============================================================
Check        SKY130 (s)  SG13G2 (s)  Contents
===========  ==========  ==========  ===============================================================
drc          6           --          Magic and KLayout DRC of icomp
lvs          2           --          netgen LVS of icomp
pex          2           --          extraction of icomp
spec         523         238         decision and cell-change testbenches at 30 points each, offset
                                     testbench at 20 samples and at 20 points without mismatch
faults       139         --          mirror_size and cascode_unit with their rebuilds and runs,
                                     guard_ring, vt_factor
===========  ==========  ==========  ===============================================================

One run of each testbench was timed again on one core from its own run folder of a sign-off run
(``ngspice -b run.sp`` at ss, -40 C and the lowest supply), model loading included. The offset
figure comes from a ``signoff sim`` run in the work tree of eafaf16, and the others from the
sign-off run of commit 109622b.

===============  ==============  ==============  ==============
Testbench        SKY130 (s)      SG13G2 (s)      Ceiling (s)
===============  ==============  ==============  ==============
decision         6.0             4.2             10
cell change      21.7            12.8            none yet
offset           4.5             not timed       none yet
===============  ==============  ==============  ==============

The cell-change testbench of SKY130 runs 2.61 us plus twice T (2.8 us), and is the longest run of
the sign-off.

3. Against the plan
===================

The plan budgets CPU minutes on one core. The lines that have runs so far are compared below. The
other lines belong to testbenches and cells that are not built yet.

==========================================  ===========  ====================================================
Line                                        Plan (min)   Measured
==========================================  ===========  ====================================================
decision                                    5            SKY130, 30 runs of 6.0 s, 3.0 min, and the cell
                                                         change, 30 runs of 21.7 s, 10.9 min
Stretch testbenches                         8            offset, 20 mismatch runs on each kit
Systematic offset (own row)                 none         20 runs of 4.5 s on SKY130, 1.5 min, and 20 runs
                                                         on SG13G2
DRC, LVS and extraction                     10           10 s on two cores
Six faults, with their rebuilds             25           four faults, 139 s on two cores
SG13G2 sign-off on schematics               10           238 s on two cores, at most 7.9 CPU minutes
Tables and kit constants                    8            not timed apart in this run
Project tests, proofs and CACE              10           CACE short form 63.6 CPU seconds; the tests are
                                                         not timed apart in this run
==========================================  ===========  ====================================================

The decision line is over by the cell-change testbench, which the plan counted inside the decision
runs: 13.9 CPU minutes against 5. The systematic-offset row has no line in the plan and adds about
1.5 CPU minutes on SKY130. The CACE short form was timed on its own in a clean clone of commit
23bf716 ("seg6 CACE characterisation of icomp and unit", section 3). The tables, the constants, the
sizing and the tests are not timed apart in CI, and together they took the 1026 s of ``make test``.
The whole run took 33.5 minutes, within the target of 50 minutes on two cores, so the plan's lines
are not revised yet.
