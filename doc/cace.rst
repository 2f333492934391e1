============================================
seg6 CACE characterisation of icomp and unit
============================================

1. Datasheets
=============

``cellsizer cace KIT`` writes the CACE datasheets of the comparator ``icomp`` and of the unit cell
``unit`` for one kit, together with their testbench templates, into ``cace/KIT``. The limits, the
corners, the supplies and the temperatures are read from the kit's limits file, and the bias of the
unit-cell testbenches is read from the sizes file. Every file names the command that wrote it in
its first lines, and a second run changes no byte. The command refuses an unknown kit and a
garbled sizes or limits file, with the file and line, before any file is written.

The files of one kit are listed below.

============================  ==========================================================================
File                          Contents
============================  ==========================================================================
``icomp.yaml``                decision times and CBUS at every corner, supply extreme and temperature
``icomp_short.yaml``          the same at tt and the two extreme corners, one parameter a corner
``unit.yaml``                 least output resistance and compliance edge at every corner, supply extreme
                              and the two extreme temperatures, and sigma/I at tt
``unit_short.yaml``           the same at tt and the two extreme corners, and sigma/I
``templates/decision.sch``    the decision testbench of ``benches/decision.sp``
``templates/output.sch``      the output sweep of the proof deck of the sizing tool
``templates/sigma.sch``       200 unit cells on one bias in the kit's mismatch section, seed 4
``templates/spiceinit``       the ngspice start-up of every run
============================  ==========================================================================

The results and their limits are given below. The supplies are 1.62 and 1.98 V on SKY130 and 1.08
and 1.32 V on SG13G2, the corners are tt, ss, ff, sf and fs, and vout_lo is 0.70 V on SKY130 and
0.50 V on SG13G2.

===============  =======================================================  ==========================
Result           Definition                                               Limit
===============  =======================================================  ==========================
decide_pos_ns    decision time for +32 nA after reset                     at most 500 ns
decide_neg_ns    decision time for -32 nA after reset                     at most 500 ns
cbus_v           least CBUS voltage in the two decision windows            at least vout_lo
rout_min         least output resistance from vout_lo to VDD              at least 10 MOhm
edge_v           output voltage below vout_lo at which rout falls to      at most vout_lo
                 10 MOhm
sigma_rel        unit-current sigma/I of 200 cells at the window centre   at most 1.0 %
===============  =======================================================  ==========================

The decision parameters run at -40, 27 and 125 C, and the output parameters at -40 and 125 C, as
the limits file gives for their rows. The output sweep starts at 0.3 V, so an edge below the sweep
reads 0.3 V. The edge is taken as the sizing tool takes it, scanning down from vout_lo, for a cell
that meets 10 MOhm at vout_lo. A cell that is already below 10 MOhm at vout_lo has its edge above
vout_lo, at the first point of the sweep that reaches 10 MOhm, or at VDD where none does, so such a
cell fails the edge limit.

2. Testbenches
==============

CACE 2.13.0 substitutes conditions only in xschem templates, so each template is an xschem
schematic holding the project's deck in one code block. The conditions are written as
``CACE{corner}``, ``CACE{vdd}`` and ``CACE{temperature}``, and the kit's model sections are
included file by file from ``CACE{PDK_ROOT}`` as the project's own decks include them. Each deck
writes its figures in SI units into ``CACE{filename}_CACE{N}.data``. A deck that reaches no figure
(a decision run with CBUS outside the supplies, or a sweep without a finite resistance) writes no
file, and CACE reports the parameter as an error.

The device under test is the netlist of ``make netlists`` (``build/netlist/KIT/icomp.spice`` and
``build/netlist/KIT/unit.spice``), included by path. CACE also captures the schematic again into
``build/cace/KIT/netlist`` before every run, because it always does, but that copy is not
simulated. It would differ on SKY130, where the project writes the netlist with ``lvs_netlist``.

The unit-cell templates place the cell in normal mode on the bias of the proof deck, which on
SG13G2 also holds the booster bias of VSA and VBA and the other 62 cells of the segment lumped on
VSA. The pins are connected in the pin order of the kit's subcircuit, which the datasheets list as
well, to the nodes below.

==========  ==========  =================  ==============================================
Pin         Kit         Node               Driven by
==========  ==========  =================  ==============================================
VBN         both        vbn                reference unit, fed by IREF of 16 uA
VCAS        SKY130      vcas               VCAS diode
VSA         SG13G2      vsa                booster bias
VBA         SG13G2      vba                booster bias
GP          both        vdd                supply (M4 on)
GN, G3      both        0                  ground (M5 and M3A off)
OUTP        both        outp, o1 to o200   output source, swept or at the window centre
OUTN, CBUS  both        cen                window centre
VSS         both        0                  ground
==========  ==========  =================  ==============================================

The start-up file sets one thread a run and the ngspice mode of the sign-off runs, which is the
HSPICE mode (``ngbehavior=hsa``) on SKY130. Without it the decision time at ss, -40 C and 1.62 V
read 40.75 and 41.25 ns and CBUS 0.980 V, against 40.25 and 39.75 ns and 0.994 V with it and in
``signoff sim``.

3. Runs
=======

``make venv`` installs CACE 2.13.0 from PyPI into ``build/venv``. ``make cace`` runs the four
datasheets of both kits whole, and ``make cace-short`` runs the short forms, which ``.ci/run``
calls after ``make test``. Each datasheet is run as shown below.

::

    OMP_NUM_THREADS=1 build/venv/bin/cace cace/KIT/SHEET.yaml -s schematic -j 2 \
        --max-runs 1 --run-path build/cace/KIT/SHEET --no-progress-bar --no-plot

CACE then runs at most two ngspice processes at a time, each on one thread (``CACE_JOBS`` sets
another number). The netlisting of the templates by xschem is not held by that limit and runs in
up to four parameter threads. CACE writes its summary into the run folder, and the make target
copies it to ``build/cace/KIT/SHEET.md`` and the results of each parameter to
``build/cace/KIT/SHEET.results``. CACE exits with 2 when a result misses its limit, and with
another non-zero code when a run fails. A target fails on the latter, and on a missing summary or
result file, after every datasheet has run.

``make cace-short`` then runs the tests under ``tests/cace``. They read CACE's summary of every
short datasheet and fail unless it holds every result of the datasheet, in its order, each with a
status of pass or fail, and unless every result passes. The results that the design is known to
miss are listed misses, and are named in section 4. The same tests hold two figures of the short
run against other runs (section 5).

The CPU times below were measured with ``/usr/bin/time -v`` on ``taskset -c 4,5 make cace`` and
then ``make cace-short`` in a clean clone of commit 23bf716, after ``make netlists`` and ``make
venv``.

=====================  ============  ===========  ===========
Target                 Simulations   CPU time     Wall time
=====================  ============  ===========  ===========
``make cace-short``    14            63.6 s       50.8 s
``make cace``          102           284.8 s      153.0 s
=====================  ============  ===========  ===========

The short form in CI takes 1.1 of the 10 CPU minutes that the plan gives to the project's tests,
proofs and CACE together. The whole run takes 4.7 CPU minutes and is not run in CI.

4. Results
==========

The tables below come from the ``make cace`` run of section 3 on commit 23bf716, but for the
decision rows of both kits, which come from a ``make cace`` run on the tree of this release, with CF
in the SKY130 comparator and no capacitor on CBUS in the testbench. Each figure is the worst over
the datasheet's conditions, with the point where it occurs. Sigma/I is taken at tt only.

SKY130:

==============  ===========  ========================  ==========  ======
Result          Worst        At                        Limit       Status
==============  ===========  ========================  ==========  ======
decide_pos_ns   39.75 ns     ss, -40 C, 1.62 V         500 ns      pass
decide_neg_ns   39.25 ns     ss, -40 C, 1.62 V         500 ns      pass
cbus_v          0.878 V      sf, -40 C, 1.62 V         0.70 V      pass
rout_min        14.25 MOhm   ff, -40 C, 1.62 V         10 MOhm     pass
edge_v          0.535 V      fs, -40 C, 1.62 V         0.70 V      pass
sigma_rel       0.803 %      tt, 27 C, 1.80 V          1.0 %       pass
==============  ===========  ========================  ==========  ======

SG13G2:

==============  ===========  ========================  ==========  ======
Result          Worst        At                        Limit       Status
==============  ===========  ========================  ==========  ======
decide_pos_ns   0 ns         every point               500 ns      pass
decide_neg_ns   12.75 ns     ff, 125 C, 1.32 V         500 ns      pass
cbus_v          0.567 V      ss, -40 C, 1.08 V         0.50 V      pass
rout_min        16.74 MOhm   ff, 125 C, 1.32 V         10 MOhm     pass
edge_v          0.334 V      ff, 125 C, 1.32 V         0.50 V      pass
sigma_rel       0.840 %      tt, 27 C, 1.20 V          1.0 %       pass
==============  ===========  ========================  ==========  ======

A decision time of 0 ns means that COUT was already on the correct side when the reset was
released, as in the sign-off testbench. The decision times are those of the schematic netlist,
and the extracted SKY130 comparator is slower (137.3 ns for decide_neg at ss, -40 C, 1.62 V in the
sign-off run of "icomp current comparator", section 8).

The SG13G2 rows of the unit cell are those of the regulated cell ("Sizing tool, SKY130 and
SG13G2", section 3.6) from the short run alone, at tt, 27 C, 1.20 V, ss, -40 C, 1.08 V and ff,
125 C, 1.32 V, with the work tree of this release. The least output resistance there is 27.37,
39.99 and 16.74 MOhm, and the edge 0.318, 0.300 and 0.334 V. At ss the sweep of the datasheet
starts at 0.30 V and the edge lies below it, so 0.300 V is the bottom of the sweep. The unit sheet
of all corners was not run again for this cell. The sigma/I of 0.840 % holds the spread of V1
from MA and MN as well as that of M1, which the tool counts as 0.215 % and 0.797 %.

The SKY130 sigma/I of 0.803 % is that of a netlist with each device of m units written as m
instances. An earlier run in the work tree of eafaf16, with each half of M1 written as one
instance of m=3, read 1.374 %,
because the SKY130 mismatch section draws one sample an instance whatever its m ("Sizing tool,
SKY130 and SG13G2", section 5.1).

5. Comparisons
==============

The CACE figures at ss, -40 C and 1.62 V on SKY130 were compared with the project's own runs at
the same point, as listed below. The decision time was read from
``signoff sim signoff/seg6_sky130.toml decision --corner ss --schematic --at vdd=1.62
--at temp=-40`` on the tree of this release, with CF in the comparator, and the output resistance
from the proof deck of ``cellsizer prove sky130`` in the work tree of eafaf16. The CACE decision
figures come from the ``make cace`` run of this release (section 4).

=====================  ===========  ================  ==============  =======
Figure                 CACE         Reference         Reference run   Ratio
=====================  ===========  ================  ==============  =======
decide_pos_ns          39.75 ns     39.75 ns          signoff sim     1.000
decide_neg_ns          39.25 ns     39.25 ns          signoff sim     1.000
cbus_v                 0.994 V      0.99445 V         signoff sim     1.000
rout_min               17.36 MOhm   17.360 MOhm       proof deck      1.000
edge_v                 0.513 V      0.513 V           proof deck      1.000
=====================  ===========  ================  ==============  =======

``signoff sim`` at sf, -40 C and 1.98 V gave 12.75 and 3.75 ns and 1.2757 V, which the full CACE
run also gives at that point. On SG13G2 the proof deck of the plain cell gave 3.040 MOhm at ss,
-40 C and 1.08 V, as did CACE. The regulated cell was not compared this way.

The output of both reference runs is committed under ``tests/cases/cace/sky130``. The tests under
``tests/cace`` hold the decision times and the least output resistance of every short run within
5 % of those references. The tests of ``tests/test_cace.tcl`` hold the comparison itself on
committed results: copies scaled by 1.0501 and 0.9499 must fail it, and copies scaled by 1.0499 and
0.9501 must pass it.
