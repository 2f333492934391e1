===================
seg6 CI time budget
===================

1. Runs
=======

``.ci/run`` installs what it needs, runs ``make test``, then ``signoff run`` on both configurations
and then ``make compare``. The figures below come from one run of ``.ci/run`` on a clean clone of
commit 109622b, pinned to two cores (``taskset -c 0,1``) with an empty HOME, and from the per-check
seconds that the sign-off runs wrote into their reports. That run ended with exit 1 for one test
alone: the committed SG13G2 predictions named the folder of the checkout that wrote them, which a
clean clone does not share. The next commit writes the table file name without its folder, and
changes no simulation.

==========================================  ===========  ==================================================
Phase                                       Wall time    Contents
==========================================  ===========  ==================================================
``make test``                               962 s        tables, constants, netlists, layouts, sizing, tests
``signoff run signoff/seg6_sky130.toml``    633 s        DRC, LVS, extraction, three testbenches, faults
``signoff run signoff/seg6_sg13g2.toml``    244 s        three testbenches on the schematic
``make compare``                            2 s          comparator predictions against both runs
Whole run                                   1842 s       limit 60 minutes, target 50 minutes
==========================================  ===========  ==================================================

2. Sign-off runs
================

The checks of the two sign-off runs took the times below, each as the report gives it, on two
cores.

===========  ==========  ==========  ===============================================================
Check        SKY130 (s)  SG13G2 (s)  Contents
===========  ==========  ==========  ===============================================================
drc          9.4         --          Magic and KLayout DRC of icomp
lvs          1.6         --          netgen LVS of icomp
pex          1.5         --          extraction of icomp
spec         468.2       242.9       decision and cell-change testbenches at 30 points each, offset
                                     testbench at 20 samples
faults       164.4       --          mirror_size with its rebuild and decision runs, guard_ring,
                                     vt_factor
===========  ==========  ==========  ===============================================================

One run of each testbench was timed again on one core from its own run folder of that sign-off
(``ngspice -b run.sp`` at ss, -40 C and the lowest supply), model loading included.

===============  ==============  ==============  ==============
Testbench        SKY130 (s)      SG13G2 (s)      Ceiling (s)
===============  ==============  ==============  ==============
decision         6.0             4.2             10
cell change      21.7            12.8            none yet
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
Stretch testbenches                         8            offset, 20 runs on each kit
DRC, LVS and extraction                     10           12.5 s on two cores
Six faults, with their rebuilds             25           three faults, 164.4 s on two cores
SG13G2 sign-off on schematics               10           242.9 s on two cores, at most 8.1 CPU minutes
Tables and kit constants                    8            not timed apart in this run
Project tests, proofs and CACE              10           not timed apart in this run
==========================================  ===========  ====================================================

The decision line is over by the cell-change testbench, which the plan counted inside the decision
runs: 13.9 CPU minutes against 5. The sizing now holds the comparator as well, and ``cellsizer size``
took 442 s (SKY130) and 396 s (SG13G2) of wall time with both kits sharing two cores outside CI.
The tables, the constants, the sizing and the tests are not timed apart in CI, and together they
took the 962 s of ``make test``. The whole run took 30.7 minutes, within the target of 50 minutes
on two cores, so the plan's lines are not revised yet.
