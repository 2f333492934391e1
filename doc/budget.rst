===================
seg6 CI time budget
===================

1. Runs
=======

``.ci/run`` installs what it needs and CACE into ``build/venv`` (``make venv``), builds the netlists,
layouts, tables and constants, starts ``signoff run`` on both configurations side by side, runs
``make test`` (the sizing, the size check and the tests) and ``make cace-short`` beside them, and
then ``make compare``. The figures below come from one run of ``.ci/run`` on a clean clone of
commit 49da9ab, pinned to two cores (``taskset -c 0,1``) with an empty HOME, and from the per-check
seconds that the sign-off runs wrote into their reports. That run ended with exit 0. During its
build phase two sizing runs of the budget below ran on two other cores of the machine.

==========================================  ===========  ==================================================
Phase                                       Wall time    Contents
==========================================  ===========  ==================================================
``make venv``                               43 s         CACE 2.13.0 and its packages from PyPI
``make netlists layouts tables constants``  370 s        what the sign-off runs read and their faults
                                                         rebuild from
``make test``                               1262 s       sizing, size check, tests, beside the sign-off
``make cace-short``                         86 s         14 CACE simulations and their tests, beside the
                                                         sign-off
``signoff run signoff/seg6_sky130.toml``    2905 s       DRC, LVS, extraction, six testbenches, faults
``signoff run signoff/seg6_sg13g2.toml``    569 s        three testbenches on the schematic
``make compare``                            3 s          comparator and segment figures against both runs
Whole run                                   3322 s       limit 60 minutes, target 50 minutes
==========================================  ===========  ==================================================

The whole run took 55.4 minutes and 98.2 minutes of user CPU time, within the limit of 60 minutes
and over the target of 50. The runs of this release, each pinned to two cores:

=========  ==========  ==============================================================================
Commit     Whole run   What changed
=========  ==========  ==============================================================================
9e84401    3275 s      segment schematic and benches; tests, CACE, then both sign-off runs
dc60ac4    3640 s      M3R output stage, power-up final current, cores of the SKY130 run set by memory;
                       103.8 minutes of user CPU time
89368ef    3623 s      sign-off runs started after the builds, tests and CACE beside them; 109.7
                       minutes of user CPU time
49da9ab    3322 s      table lookups kept by point, cell-change testbench at steps of at most 1 ns
8aa5c23    2532 s      regulated SG13G2 cell, its proofs and CACE sheet, SG13G2 units as one
                       instance with m in the tool's decks; 73.6 minutes of user CPU time
0c9f057    1491 s      CF in the SKY130 comparator, T of 1.3 us, the loop proof in the tests and
                       in make compare; 43.3 minutes of user CPU time
=========  ==========  ==============================================================================

The run of commit 0c9f057, pinned to two cores on a clean clone with an empty HOME and nothing else
running on the machine, ended with exit 0 in 24.9 minutes. Its phases took 16 s (``make venv``),
144 s (builds), 754 s (``make test``, 476 cases passed and 6 listed misses, the loop proof on the
segment among them), 36 s (``make cace-short``, 38 passed), 1307 s (SKY130 sign-off: DRC 87 s,
spec 964 s, faults 341 s, six of six caught), 186 s (SG13G2 sign-off) and 24 s (``make compare``,
with the loop proof on the extracted icomp). With T at 1.3 us the cell-change runs simulate 5.2 us
in place of 8.2 us. The builds, whose code is that of commit 8aa5c23, took 144 s against 265 s in
the run of that commit below, so the machine ran faster on this day, and the gain of this commit
alone was not measured apart.

The run of commit 8aa5c23, pinned to two cores on a clean clone with an empty HOME and nothing else
running on the machine, ended with exit 0 in 42.2 minutes. Its phases took 27 s (``make venv``),
265 s (builds), 1206 s (``make test``, 444 cases passed and 5 listed misses), 68 s (``make
cace-short``, 38 passed), 2237 s (SKY130 sign-off: DRC 149 s, spec 1599 s, faults 592 s, six of six
caught) and 308 s (SG13G2 sign-off), and ``make compare`` 2 s. Timed apart on one core, the
SG13G2 sizing took 5 to 7 minutes with the regulated cell, against about 5 before, and its unit
proof 77 to 98 s ("Sizing tool, SKY130 and SG13G2", section 3.7). The sign-off runs took less than in the pinned run of commit bdcec6a (2990 s and
575 s, 3397 s in all). This commit leaves the testbench decks of the SKY130 segment as they were,
and the cause of the difference was not looked into.

A run of ``.ci/run`` on a clean clone of commit 1b4d8ed, pinned to two cores, started while the
characterisation of section 4 still ran on six other cores, and later two more runs of the
segment ran there. Its DRC took 451 s against 159 s and its spec check 3422 s against 2072 s, and
it was stopped after 86 minutes during its last faults. Its figures of the segment are used
elsewhere ("seg6 segment schematic, SKY130", section 4.1), and its times are not in the table.

Starting the sign-off runs early alone gained nothing, because the cores were already busy; the
time came back with the CPU time that the two changes of 49da9ab saved (about 11 minutes).

2. Sign-off runs
================

The checks of the two sign-off runs of commit 49da9ab took the times below, each as the report
gives it, on two cores shared by both runs and, until they ended, by the tests and CACE.

===========  ==========  ==========  ===============================================================
Check        SKY130 (s)  SG13G2 (s)  Contents
===========  ==========  ==========  ===============================================================
drc          159         --          Magic and KLayout DRC of icomp, while the SG13G2 run started
lvs          6           --          netgen LVS of icomp
pex          5           --          extraction of icomp
spec         2072        567         decision and cell-change testbenches at 30 points each, offset
                                     testbench at 20 samples and at 20 points without mismatch,
                                     full-scale and output-resistance testbenches of the segment at
                                     20 points each and its power-up testbench at 2
faults       829         --          cascode_short, dead_bias, mirror_size and cascode_unit with
                                     their rebuilds and runs, guard_ring, vt_factor
===========  ==========  ==========  ===============================================================

On two cores sign-off ran two faults at a time and the runs of one fault one after another. The
cascode-short fault runs the 20 points of the rout row, about 10 minutes, so it is listed first and
the other five faults run beside it.

One run of each testbench was timed again on one core from its own run folder of a sign-off run
(``ngspice -b run.sp`` at ss, -40 C and the lowest supply, in the compatibility mode that sign-off's
runs report), model loading included. The runs of the segment were timed two to three times each
from ``signoff sim`` folders of the working tree of this release, with no other simulation on the
machine, and the range is given. The cell change was timed at ss, -40 C and the lowest supply from
the run folders of commit 89368ef with steps of at most 1 ns, beside a CI run on two other cores;
with steps of at most 0.5 ns the same runs took 23.4 s and 8.8 s there. The others come from
earlier releases as before.

===============  ==============  ==============  ==============
Testbench        SKY130 (s)      SG13G2 (s)      Ceiling (s)
===============  ==============  ==============  ==============
decision         6.0             4.2             10
cell change      10.6            4.7             none yet
offset           4.5             not timed       none yet
fullscale        30 to 38        not built       12
rout             26 to 32        not built       15
powerup          89 to 118       not built       none yet
===============  ==============  ==============  ==============

Each run of the segment spends about 17 s loading and expanding the kit's models for its 3884 MOS
instances: each kit MOS device is a subcircuit that carries its model bins, so every instance holds
its own copy. At their peaks a full-scale run at ff, -40 C and 1.62 V held 3.13 GB (3130040 kB of
resident memory) and a power-up run at ff, 125 C and 1.98 V held 3.24 GB (3238480 kB), each timed
with ``/usr/bin/time -v ngspice -b run.sp`` on the netlist of commit 7c67201 beside the start-up
file that sign-off writes. Without that file ngspice runs in no compatibility mode, and the same
full-scale run then took 390 s and 4.0 GB.

Sign-off starts as many simulations at once as it has cores. The CI run on record of this release
lost seven full-scale and three output-resistance runs to the kernel's out-of-memory kill (ngspice
exit code -9), so its spec and faults checks failed. Two segment runs at once, as on two cores,
hold about 6.5 GB, so that machine ran more of them at once than two or had less memory than 24 GB;
its log does not say which. Since then ``.ci/run`` and ``make signoff`` give the SKY130 sign-off
run the cores that ``make sky130-cores`` prints: no more than the free memory holds at 4 GB a run,
after 6 GB kept for what runs beside it (the SG13G2 run, the sizing, the tests and CACE), which is
four cores on a machine of 24 GB. On two cores it changes nothing.

3. Against the plan
===================

The plan budgets CPU minutes on one core. The lines that have runs so far are compared below.

==========================================  ===========  ====================================================
Line                                        Plan (min)   Measured
==========================================  ===========  ====================================================
fullscale                                   4            20 runs of 30 to 38 s, 10 to 13 min
rout                                        5            20 runs of 26 to 32 s, 9 to 11 min, and as many
                                                         again for the cascode-short fault
power-up (own row)                          none         2 runs of 89 to 118 s, 3 to 4 min, and as many
                                                         again for the dead-bias fault
decision                                    5            SKY130, 30 runs of 6.0 s, 3.0 min, and the cell
                                                         change, 30 runs of 10.6 s, 5.3 min
transfer                                    2            1 run and 1 for the unit-width fault of
                                                         558 s each, 19 min, outside CI (section 4)
mismatch                                    10           40 runs of 43 s, 29 min, outside CI
calibrate, with the COUT sign row           8            30 runs of up to 136 s, 68 min, outside CI
Stretch testbenches                         8            offset, 20 mismatch runs on each kit; settling,
                                                         3 runs of up to 148 s, 7 min, outside CI
Systematic offset (own row)                 none         20 runs of 4.5 s on SKY130, 1.5 min, and 20 runs
                                                         on SG13G2
DRC, LVS and extraction                     10           icomp only, 170 s on two cores
Six faults, with their rebuilds             25           six faults, 829 s on two cores
SG13G2 sign-off on schematics               10           569 s on two cores beside the SKY130 run
Tables and kit constants                    8            not timed apart in this run
Project tests, proofs and CACE              10           CACE short form 37 s; the tests are not timed
                                                         apart in this run
==========================================  ===========  ====================================================

The full-scale and output-resistance lines are over their ceilings by the model loading of the
segment alone, and the power-up runs and the cell change have no line. The plan's remaining
segment lines (mismatch, calibrate, transfer, settling) hold 15 s a run or less, which a run of the
segment cannot meet, so they must be revised with these figures before their testbenches are built
("seg6 design review", row B2).

4. Characterisation testbenches
===============================

The transfer, mismatch, calibrate and settling testbenches of the segment and the unit-width fault
("seg6 segment schematic, SKY130", sections 3.2 and 6) were run by ``signoff sim`` and ``signoff
run --only faults`` on ``signoff/seg6_sky130_char.toml``, on eight cores of this machine with five
runs at once. One run of each was then timed again from its run folder (``ngspice -b run.sp``,
model loading included) while two to three other segment runs and the project's tests used other
cores, so the figures below are upper bounds for a quiet core. The calibrate run was timed on the
tree of this release, with steps of at most 1 ns and a T of 1.3 us, while CACE ran on other cores,
and the others on the comparator without CF.

===============  =====  ==============  ===========  ================================================
Testbench        Runs   Seconds a run   CPU minutes  Point of the timed run
===============  =====  ==============  ===========  ================================================
transfer         2      558             19           tt, with the run of the unit-width fault
mismatch         40     43              29           tt, sample 1
calibrate        30     163             82           ss, -40 C, 1.62 V, steps of at most 1 ns
settling         3      148             7            ss
Total            75                     137
===============  =====  ==============  ===========  ================================================

The CPU minutes are the runs times the seconds of the timed run. The sign-off runs the calibrate
testbench 30 times: the cal_error row names each corner at its own supply, and cal_pos and cal_neg
name both supply extremes, so 8 of the 30 runs repeat a point under another name. The
characterisation run of the four testbenches on the comparator without CF took 24 minutes and
110 minutes of user CPU time with five runs at once. ``signoff run --only faults`` runs every row of the
configuration again on a clean copy before it runs the fault, and that run took 39 minutes and
122 minutes of user CPU time with four runs at once on six cores, so ``make characterise`` takes
about twice the time of its testbenches.

The CI run of commit 49da9ab used 98.2 minutes of user CPU time in 55.4 minutes on two cores.
With these runs added, two cores would need at least (98.2 + 137) / 2, or 118 minutes, even
with both busy throughout, against the limit of 60. The four testbenches and the fault therefore
run outside CI (``make characterise``), their rows stay in signoff/pending, and the row
plan:budget:characterise holds the gap until the plan's CPU table is revised. Each run of the
segment spends about 17 s loading the models of its 3884 MOS instances, and each Newton iteration
about 25 ms of device evaluation, so the 75 runs cost at least 21 minutes of loading alone.

Three options of ngspice were tried on these testbenches. A truncation tolerance of 20 (``.option
trtol=20``) halved the time points of a calibrate run of the comparator without CF (6088
iterations and 683 points against 3113 and 346). It is used by the transfer, mismatch and settling
testbenches, and on the transfer testbench it read a largest DNL of 8.8e-05 LSB at tt with periods
of 0.2 us, against 1.1e-05 LSB with the default tolerance and periods of 0.5 us. The calibrate
testbench takes the default tolerance and steps of at most 1 ns, which resolve a ringing of CBUS
that the tolerance of 20 with steps of 20 ns damped away. Device bypass (``.option bypass=1``)
cut the time of an iteration by about 30 %, but read cell currents of the transfer testbench up to
1.1 uA off, so no testbench uses it. A shunt of 1 TOhm from every node (``.option rshunt``) took 10
% off a calibrate run.
