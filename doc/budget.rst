===================
seg6 CI time budget
===================

1. Runs
=======

``.ci/run`` installs what it needs, runs ``make test`` and then ``signoff run`` on both
configurations. The figures below come from one run of ``.ci/run`` on a clean clone of commit
9828d10, pinned to two cores (``taskset -c 0,1``) with an empty HOME, and from the per-check seconds
that the sign-off runs wrote into their reports.

==========================================  ===========  ==================================================
Phase                                       Wall time    Contents
==========================================  ===========  ==================================================
``make test``                               994 s        tables, constants, netlists, layouts, sizing, tests
``signoff run signoff/seg6_sky130.toml``    367 s        DRC, LVS, extraction, decision and offset, faults
``signoff run signoff/seg6_sg13g2.toml``    2 s          no testbench has a cell yet
Whole run                                   1365 s       limit 60 minutes, target 50 minutes
==========================================  ===========  ==================================================

2. Sign-off runs
================

The checks of the SKY130 sign-off took the times below, each as the report gives it, on two cores.

===========  ==========  ====================================================================
Check        Seconds     Contents
===========  ==========  ====================================================================
drc          12.9        Magic and KLayout DRC of icomp
lvs          2.4         netgen LVS of icomp
pex          2.1         extraction of icomp
spec         171.3       decision testbench at 30 points, offset testbench at 20 samples
faults       194.4       mirror_size with its rebuild and decision runs, guard_ring, vt_factor
===========  ==========  ====================================================================

One run of each testbench was timed again on one core from its own run folder of that sign-off
(``ngspice -b run.sp``), model loading included: a decision run (ss, -40 C, 1.62 V) took 8.7 s of
CPU time against its ceiling of 10 s, and an offset run (tt, sample 1) 4.0 s against the ceiling of
20 s of the stretch testbenches.

3. Against the plan
===================

The plan budgets CPU minutes on one core. The lines that have runs so far are compared below. The
other lines belong to testbenches and cells that are not built yet.

==========================================  ===========  ====================================================
Line                                        Plan (min)   Measured
==========================================  ===========  ====================================================
decision                                    5            30 runs of 8.7 s, 4.4 min
Stretch testbenches                         8            offset, 20 runs of 4.0 s, 1.3 min
DRC, LVS and extraction                     10           17.4 s on two cores
Six faults, with their rebuilds             25           three faults, 194.4 s on two cores
SG13G2 sign-off on schematics               10           nothing to run yet
Tables and kit constants                    8            9.0 min, 1.0 min over
Project tests, proofs and CACE              10           sizing 8.3 min and the tests, about 15 min
==========================================  ===========  ====================================================

The tables (278 s and 202 s) and the sizing (207 s and 293 s of ``cellsizer size``) were timed on
one core each with the code of commit 33180b5 ("Sizing tool, SKY130 and SG13G2", sections 1.8 and
3.7). The sizing has no line of its own in the plan and is counted with the project tests. The
tests are not timed apart in CI. Taking the tables (240 s on two cores), the kit constants (about
60 s) and the sizing (293 s, the two kits side by side) from the 994 s of ``make test`` leaves
about 400 s for the netlists, the layouts and the tests, an estimate and not a measurement. Two lines
are over: the tables with the kit constants by 1.0 minute, because of the substrate-current columns
and the longer VSB axis, and the project tests, which with the sizing (8.3 CPU minutes) come to
roughly 15 CPU minutes against 10. The whole run took 22.8 minutes, within the target of 50 minutes
on two cores.
