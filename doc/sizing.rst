================================
Sizing tool, SKY130 and SG13G2
================================

1. Device tables
================

1.1 Design
----------

The sizing tool reads every device property from tables of operating points. One table exists for
each kit, device, process corner and temperature. The corners are those of the specification (tt,
ss, ff, sf and fs), and the temperatures are -40, 27 and 125 C, so each kit has 30 tables.
``cellsizer tables KIT`` writes them under ``build/tables/KIT``. They are rebuilt by ``make`` and
are never committed.

Each table comes from one ngspice run in a run folder of its own, on one thread. The run holds one
device of the reference width for every length and source-bulk voltage of the grid, and all of them
share one gate source and one drain source. The drain voltage steps through its grid in a control
loop, and each step sweeps VGS. Each device sits behind its own drain copy, a voltage-controlled
voltage source of unity gain, so that its whole drain current is a branch current. That current
holds the substrate current of impact ionisation and the junction leakage as well as the channel
current.

A twin of each device sees the drain voltage plus 5 mV, and the difference of the two currents gives
the total drain conductance gdt. The operating point's own gds leaves out the substrate current,
which sets the output resistance of the cascode near VDD at -40 C, so the tool takes output
resistance from gdt. The relative tolerance of the runs is 1e-7, because gdt is the difference of
two currents that differ by a few parts in 10^4 or less.

The substrate current isub is read from the operating point and stored beside gds, together with
its derivative gsb along VDS, which is taken from the twin as gdt is. The substrate part of the
drain conductance is thus available on its own, where gdt holds it mixed with the channel part.

SKY130 runs read the files of one corner section directly, as sign-off does, because ``.lib`` on
the whole library costs 6 to 8 s a run. SG13G2 runs read the MOS section of ``cornerMOSlv.lib``,
after ``psp103.osdi`` is loaded from the run folder's ``.spiceinit``. The facts of each kit (device
names, model sections, instance syntax, units, supply range, corners and grid) are kept in
``kits/sky130.tcl`` and ``kits/sg13g2.tcl``.

1.2 Grid
--------

The grid of each kit is listed below. PMOS voltages are given as magnitudes, source-referred like
those of the NMOS devices. VGS is finer below the knee, where gm/ID changes fastest.

=============  ==========================================  ==========================================
Axis           SKY130                                      SG13G2
=============  ==========================================  ==========================================
L (um)         0.15, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 4      0.13, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 4
VSB (V)        0 to 1.5 in steps of 0.3                    0 to 1.0 in steps of 0.2
VDS (V)        0 to 0.4 in 0.05, then to 2.0 in 0.1        0 to 0.4 in 0.05, then to 1.4 in 0.1
VGS (V)        0 to 1.5 in 0.025, then to 2.0 in 0.05      0 to 0.8 in 0.025, then to 1.4 in 0.05
Width (um)     5                                           5
=============  ==========================================  ==========================================

Every value is stored per um of width at the reference width of 5 um, and a device of another width
is scaled by its width. The width effects that this leaves out are given in section 1.6.

1.3 Columns
-----------

Each line of a table holds the four axis values and the eleven quantities below.

=======  ======  ==============================================  =====================  ======================
Column   Unit    Quantity                                        SKY130 parameters      SG13G2 parameters
=======  ======  ==============================================  =====================  ======================
id       uA/um   Drain terminal current                          drain copy current     drain copy current
gm       uS/um   Transconductance                                gm                     gm
gds      uS/um   Output conductance of the operating point       gds                    gds
gdt      uS/um   Total drain conductance over 5 mV of VDS        twin device            twin device
gmb      uS/um   Body transconductance                           gmbs                   gmb
vth      V       Threshold voltage, magnitude                    vth                    vth
vdsat    V       Saturation voltage, magnitude                   vdsat                  vdss
cgg      fF/um   Gate capacitance with overlaps                  cgg, cgso, cgdo, cgbo  cgg, cgsol, cgdol
cdd      fF/um   Drain capacitance with overlap and junction     cdd, cgdo, capbd       cdd, cgdol, cjd
isub     uA/um   Substrate current of impact ionisation          isub                   iavl
gsb      uS/um   Derivative of isub over 5 mV of VDS             isub of twin device    iavl of twin device
=======  ======  ==============================================  =====================  ======================

isub is stored as a magnitude. It is zero at VDS = 0, and exactly zero in the ss tables of the
SKY130 PMOS device at L = 0.5 um, where the model of the ss corner gives no substrate current at the
reference width. Such values are joined linearly (section 1.4).

The capacitance columns are sums of the parameters listed, because the intrinsic cgg and cdd of both
models leave out the overlaps. Each sum was matched against the imaginary part of an AC gate and
drain current at one point (section 1.6). The junction part of cdd is what the models give without
drawn diffusion: the gate-edge sidewall on SKY130, whose instances carry no diffusion area, and the
subcircuit's default diffusion on SG13G2. The diffusion of the layout adds to it.

1.4 Files and reader
--------------------

A table is a text file. Its header lines start with ``#`` and name the generator, the kit, device,
corner and temperature, the width, the twin step, the four axes, the columns and their units. Data
lines follow in the order of L, VSB, VDS and VGS, with VGS running fastest. The reader requires
every header line, the expected columns and units, and rising axes. It checks the field count of
every data line, its axis values against its place in the grid, and every value as a finite number.
A table that is loaded by kit, device, corner and temperature must name the same four in its header.
A fault names the file and, for a data line, the line.

The lookups that the sizing steps use are listed below. A query outside the table is an error and is
never extrapolated.

=================================  ==========================================================
Lookup                             Result
=================================  ==========================================================
``value TABLE Q L VSB VDS VGS``    Quantity Q at the point
``gmid TABLE L VSB VDS VGS``       gm/ID at the point
``vgs_for_gmid``                   VGS for a gm/ID at a given L, VSB and VDS
``density_for_gmid``               Drain current per um of width for a gm/ID
``vgs_for_density``                VGS for a drain current per um of width
=================================  ==========================================================

Between grid points each axis is joined in its own way. Along VGS and VSB the log of the value is
interpolated, because current and conductance change exponentially there in weak and moderate
inversion. Along L the log of the value is interpolated in log L, which follows the power laws of
current, conductance and gate capacitance in L. Along VDS the value itself is interpolated, because
the current rises linearly from zero in the triode region. Two neighbours that are not both positive
are always joined linearly. The inverse lookups follow the same joins, so a VGS found for a gm/ID
gives that gm/ID back exactly.

The output conductances gds and gdt are joined along VDS as reciprocals where the lower VDS
neighbour lies at or above the saturation voltage of the point, and linearly below it. The output
resistance rises about linearly with VDS in saturation, while the conductance falls fastest just
above the knee, so a linear join reads it high there. M1 of the SKY130 unit cell at ss and -40 C
(L = 2.05 um, VDS = 0.168 V between grid values of 0.15 V and 0.2 V) reads gds 11.1 % high with a
linear join and 0.1 % low with the reciprocal one, against ngspice at the reference width.

gm/ID falls again at the bottom of the VGS axis, where leakage sets the current, so
``vgs_for_gmid`` takes the crossing nearest the top of the axis. ``cellsizer op KIT DEVICE CORNER
TEMP -w W -l L -id ID -vds VDS [-vsb VSB]`` prints the operating point of one device at a given
current, read from the built tables.

1.5 Test cases
--------------

Decimated tables of both kits and both devices at tt and 27 C, and at ss and -40 C and 125 C, are
committed under ``tests/cases/tables``. They keep every fourth grid value of each axis and always
the last one, and they are written by the same generator through ``make cases``. The unit tests of
the reader run on them without a simulator. A test writes them again into ``build/tests`` and fails
on any value that differs by more than one part in 10^4 plus 10^-9 in the unit of its column, so
that leakage currents below about 10^-5 uA/um are compared more loosely.

1.6 Checks
----------

The figures below were printed by ``make test`` in ``.ci/run`` on commit 0c0439a, pinned to two
cores. Each check runs on the built tables at tt and 27 C, except the substrate current check, which
runs on those at ss and -40 C.

gm/ID is held against the slope of the stored drain current of the same sweep, taken over 25 mV to
either side of the grid point nearest to gm/ID = 10, at L = 0.5 um, VSB = 0 and VDS = 0.6 V. The
limit is 3 %.

=========  =======  ========  ============  ===========
Kit        Device   VGS (V)   Stored (1/V)  Slope (1/V)
=========  =======  ========  ============  ===========
SKY130     nmos     0.800     10.012        9.932
SKY130     pmos     1.125     10.406        10.348
SG13G2     nmos     0.425     10.350        10.360
SG13G2     pmos     0.525     10.347        10.352
=========  =======  ========  ============  ===========

The columns are also held against a second simulation of one device at the reference width, at the
same grid point with the second VSB of the grid (0.3 V on SKY130, 0.2 V on SG13G2). The source is
lifted by VSB above a grounded body, so the body sense is simulated anew. gm, gmb and gdt come from
the real part of the drain current in an AC run, and cgg and cdd from the imaginary parts of the gate
and drain currents. gds is held against the same AC drain conductance as gdt, because impact
ionisation is negligible at this drain voltage. vth and vdsat are read from the same model
parameters by both runs, so they check only the bookkeeping of the columns. The limits are 0.5 % for
id, vth and vdsat, 1 % for gm and gmb, 2 % for the capacitances and 3 % for gds and gdt. The table
gives the stored figure over the simulated one.

=========  =====  =============  =============  =============  =============  =============
Quantity   Unit   SKY130 nmos    SKY130 pmos    SG13G2 nmos    SG13G2 pmos    Largest gap
=========  =====  =============  =============  =============  =============  =============
id         uA     39.49/39.49    10.34/10.34    46.1/46.1      13.76/13.76    0.0 %
gm         uS     414.6/411.9    107.0/106.4    473.6/473.6    133.0/133.0    0.7 %
gds        uS     5.077/5.045    1.239/1.232    18.63/18.63    1.661/1.661    0.6 %
gmb        uS     76.59/76.10    23.55/23.41    54.16/54.16    23.01/23.01    0.6 %
gdt        uS     5.028/5.045    1.228/1.232    18.60/18.63    1.654/1.661    0.4 %
vth        V      0.694/0.694    1.055/1.055    0.294/0.294    0.3966/0.3966  0.0 %
vdsat      V      0.1555/0.1555  0.174/0.174    0.1785/0.1785  0.1922/0.1922  0.0 %
cgg        fF     15.72/15.66    13.63/13.57    20.78/20.78    22.11/22.12    0.4 %
cdd        fF     1.943/1.944    1.134/1.134    4.572/4.580    3.850/3.850    0.2 %
=========  =====  =============  =============  =============  =============  =============

On SKY130 the stored gm, gmb and gds are those of the intrinsic device, while the AC run sees them
through the 12.9 Ohm source resistance of the model (0.14/W squares of 461 Ohm). With gm + gmb +
gds of 496 uS, that lowers gm by 0.64 %, which is the gap found for the NMOS device. The stored gdt
lies up to 0.4 % below the AC figure, because the twin takes the mean conductance over 5 mV of VDS,
over which the conductance falls.

Points between grid values of every axis are held against the same second simulation. Each lies at
L = 1.25 um or 3 um, half the second VSB of the grid, VDS = 0.65 V and 12.3 mV above the VGS of
gm/ID = 12. The limits are 5 % for id, gm and gdt and 3 % for the capacitances. The largest errors
over both lengths are given below. The gdt column was printed again with the reciprocal join of
section 1.4, which reads gdt up to 0.8 % lower than a linear join at these points, far above the
knee.

=========  =======  ======  ======  ======  ======  ======
Kit        Device   id      gm      gdt     cgg     cdd
=========  =======  ======  ======  ======  ======  ======
SKY130     nmos     -3.4 %  -2.9 %  -1.3 %  +0.1 %  +1.0 %
SKY130     pmos     -1.6 %  -2.4 %  -1.4 %  -0.1 %  +0.9 %
SG13G2     nmos     -1.0 %  -0.8 %  -0.8 %  -0.1 %  +0.1 %
SG13G2     pmos     -1.0 %  -0.8 %  -1.4 %  -0.2 %  +0.1 %
=========  =======  ======  ======  ======  ======  ======

The substrate current is held against a second simulation on the NMOS tables at ss and -40 C,
because impact ionisation grows as the temperature falls. The point is L = 0.5 um, VDS = 1.8 V and
VGS = 0.9 V on SKY130, and L = 0.13 um, VDS = 1.3 V and VGS = 0.6 V on SG13G2, both at VSB = 0. The
second simulation holds one device at the reference width in its own ngspice run, with two copies
10 mV below and above in VDS. isub is held against the terminal drain current less the channel
current of the operating point (id on SKY130, ids on SG13G2), and gsb against the central difference
of the copies' isub. The limits are 3 % for isub and 10 % for gsb. These figures were printed by
``tclsh tests/run.tcl`` on the working tree of e54fdd8. The table gives the stored figure over the
simulated one for the device of 5 um, and the stored gdt for scale.

=========  =====  ==============  ==============
Quantity   Unit   SKY130 nmos     SG13G2 nmos
=========  =====  ==============  ==============
isub       nA     24.60/24.60     1.128/1.128
gsb        nS     144.5/142.8     13.53/13.21
gdt        nS     5120            23580
=========  =====  ==============  ==============

The stored gsb is a difference over the 5 mV above the grid point, and gsb rises steeply with VDS,
so it lies above the central difference by 1.2 % on SKY130 and 2.4 % on SG13G2. At these points gsb
is 2.8 % of gdt on SKY130 and 0.06 % on SG13G2.

Two cases miss their limits and stay listed as misses in the tests. Between the SKY130 NMOS lengths
of 0.2 um and 0.3 um the threshold changes fastest with L, and at L = 0.25 um the interpolated
current is 13.5 % high (VSB = 0, VDS = 0.6 V, VGS = 0.8 V), so short lengths must be taken from the
grid itself. The second case is the width. Every value is stored per um at 5 um, and the
current per um of a SKY130 NMOS device grows with its width, by 3.3 % from 5 um to 6.4 um at
L = 0.5 um. A 12/3 device set to 16 uA by ``cellsizer op`` carries 17.0 uA in ngspice, where the
limit of that case is 5 %. At 5/0.5 the same check gives 16.04 uA. Sizes read from the tables must
therefore be held against simulation of the sized cell.

1.7 Saturation voltage at 16 uA
-------------------------------

The headroom budget needs the saturation voltage of the current source and the cascode at both
temperature extremes. The figures below are read from the tables built on commit 0c0439a by
``cellsizer op`` at ss, for a device of 16 uA. The M1-like device is 8/2 at VSB = 0 (VDS = 0.4 V on SKY130, 0.3 V on
SG13G2), and the M2-like device is 6.4/0.5 at VSB = 0.3 V on SKY130 (VDS = 0.5 V) and 0.2 V on
SG13G2 (VDS = 0.4 V).

=========  ============  ============  ============  =====
Kit        Device        -40 C (V)     125 C (V)     Ratio
=========  ============  ============  ============  =====
SKY130     M1-like 8/2   0.134         0.216         1.61
SKY130     M2-like       0.080         0.135         1.68
SG13G2     M1-like 8/2   0.142         0.229         1.61
SG13G2     M2-like       0.110         0.173         1.57
=========  ============  ============  ============  =====

These confirm the growth of about 1.6 times from -40 C to 125 C at a fixed current, so every
saturation voltage of the budget is taken at 125 C.

1.8 Run time
------------

With the code of commit 33180b5, ``cellsizer tables`` took 278 s of CPU time for SKY130 and 202 s for
SG13G2, each with one job pinned to one core (``taskset``), or 8.0 CPU minutes together. On commit
0c0439a it took 200 s and 123 s. The growth comes from the substrate-current columns and from the
VSB axis, which now reaches 1.5 V on SKY130 and 1.0 V on SG13G2, because the source of a data switch
sits at V2. With the kit constants (section 2.4) this is 9.0 CPU minutes against the line of
8 CPU minutes for tables and kit constants in the CI budget of the architecture, 1.0 minute over.
About a third of the time of a table is spent in Tcl, reading the raw file and writing the table.

2. Mismatch
===========

2.1 Relation
------------

The tool predicts the current mismatch of a device with the relation of section 3.1.4 of "Design of
a calibrated 12-bit current-steering Digital-to-Analog Converter".

    (sigma_I / I)^2 = (1 / (2 W L)) * (A_beta^2 + 4 A_VT^2 / (VGS - VT)^2)

sigma_I / I is the spread of one device, and A_VT and A_beta are Pelgrom's pair constants, the
spread of the difference of two devices times the square root of W L. The term 2 / (VGS - VT) is
the threshold sensitivity gm/ID of a square-law device, so the tool takes the overdrive as
2 ID / gm, read from the device tables at the drain current of the device. This equals VGS - VT in
strong inversion and stays finite near weak inversion, where the M1 of SG13G2 operates and VGS - VT
from the vth column falls to zero. The function ``cellsizer::mismatch::sigma`` refuses an overdrive
at or below zero, a device that the constants do not hold and a missing constant.

The 3-sigma INL of a unary array of 2^N elements follows section 2.3.2 of the same thesis.

    INL = 3 sqrt(2^(N-1)) sigma_u / I_u

It is given in unit currents. ``cellsizer inl SIGMA BITS`` prints it, and ``cellsizer inl 7.3e-3
12`` gives 0.9911, which is 9.9 uA for the thesis's unit element of 10 uA, or 2 LSB of its 12-bit
converter (10-bit accuracy). For seg6, 6 bits at the design target of 0.8 % give 0.136 unit
currents.

2.2 Kit constants
-----------------

``cellsizer constants KIT`` extracts A_VT and A_beta of both devices of a kit from one ngspice run
under the kit's mismatch section at tt and 27 C, where every device instance draws its own
mismatch. The run holds 250 instances of each of three shapes per device, 2/1, 4/2 and 8/4 um (gate
areas of 2, 8 and 32 um2), all in the linear region at a VDS magnitude of 50 mV with the gate at
the nominal supply. The seed is fixed (``.option seed=1``), so the run is repeatable.

A_VT is the spread of the threshold voltage that the model reports for each instance, times
sqrt(2 W L). A_beta comes from the relative spread of the linear-region current. That spread holds
the threshold with a factor of 1 and the current factor, so the part of each instance's current
that follows its own threshold is removed by a straight-line fit against it, and A_beta is the
spread that remains, times sqrt(2 W L). Neither extraction calls the prediction function. The
constant of a device is the root mean square of its three shapes, because every shape has the same
number of instances.

The constants are written to ``build/constants/KIT.txt`` with the command that made them. The same
files are committed under ``tests/cases/constants``, and a test fails when a build differs from them.
The constants below come from ``cellsizer constants`` on commit b755871.

=========  =======  ==============  ==============
Kit        Device   A_VT (mV um)    A_beta (% um)
=========  =======  ==============  ==============
SKY130     nmos     4.968           0.000
SKY130     pmos     8.200           0.000
SG13G2     nmos     5.587           0.893
SG13G2     pmos     3.075           0.714
=========  =======  ==============  ==============

The SKY130 models carry threshold mismatch only (``sw_mm_vth0`` of each device divided by
sqrt(W L)), so A_beta is zero there. The SG13G2 models draw a threshold shift, a mobility factor and
absolute shifts of W and L (4 nm and 2 nm) for each instance. The shifts of W and L do not scale
with the gate area, and at the fit shapes they raise A_beta from the 0.71 % um (nmos) and 0.47 % um
(pmos) of the mobility term alone to 0.91 and 0.73 % um.

Each shape is held against the kit's own per-instance parameter times sqrt(2), which is the pair
constant that the model draws. On SKY130 the nfet_01v8 multiplies its whole threshold shift,
mismatch included, by a factor of W and L, which is 1.179 at 2/1, 1.057 at 4/2 and 1.004 at 8/4.
The pfet_01v8 adds its mismatch after that factor. On SG13G2 the expected A_beta adds the shifts of
W and L to the mobility term. The table gives the extracted A_VT against the expected one.

=========  =======  ==================  ==================  ==================  ==================
Kit        Device   Kit parameter       2/1 (mV um)         4/2 (mV um)         8/4 (mV um)
=========  =======  ==================  ==================  ==================  ==================
SKY130     nmos     3.356 mV um         5.153 / 5.598       4.984 / 5.018       4.759 / 4.767
SKY130     pmos     5.856 mV um         8.220 / 8.282       8.107 / 8.282       8.273 / 8.282
SG13G2     nmos     3.9 mV um           5.508 / 5.515       5.844 / 5.515       5.401 / 5.515
SG13G2     pmos     2.2 mV um           3.021 / 3.111       3.152 / 3.111       3.048 / 3.111
=========  =======  ==================  ==================  ==================  ==================

The largest gap is -7.9 % (SKY130 nmos 2/1), against a sampling error of 4.5 % for 250 instances.
The test limits are 15 % a shape and 10 % for the fit of a device, whose gaps are -3.3, -1.0, +1.3
and -1.2 % for A_VT and -1.4 and -2.6 % for the SG13G2 A_beta. A constant that lacked the factor
sqrt(2) would miss them by 29 %.

2.3 Prediction against simulation
---------------------------------

``cellsizer sigma KIT`` holds the predicted sigma/I of a 16 uA current source against a mismatch
run of 200 instances at tt and 27 C, with another seed than the fit (``.option seed=2``). The gate
voltage of all instances is the VGS that the tables give for 16 uA, and the run must average within
10 % of 16 uA. The width is the 5 um of the tables, and neither gate area is one of the fit. The
command ends in SIGMA PASS when every point lies within 25 % of the run, and in SIGMA FAIL with a
non-zero exit otherwise. The points and the results of ``cellsizer sigma`` with the code of commit
33180b5 are given below.

=========  =======  ======  ========  =============  ==============  ==============  =======
Kit        Device   W/L     VDS       2 ID/gm        Predicted       200 instances   Ratio
=========  =======  ======  ========  =============  ==============  ==============  =======
SKY130     nmos     5/2     0.4 V     0.232 V        0.957 %         0.940 %         1.018
SKY130     pmos     5/1     0.6 V     0.317 V        1.636 %         1.681 %         0.973
SG13G2     nmos     5/2     0.4 V     0.212 V        1.193 %         1.183 %         1.008
SG13G2     pmos     5/1     0.6 V     0.294 V        0.699 %         0.695 %         1.005
=========  =======  ======  ========  =============  ==============  ==============  =======

The hand calculation of the first row is 2 x 4.968 mV um / 0.232 V / sqrt(2 x 5 x 2 um2) = 0.957 %,
because A_beta is zero on SKY130. The spread of 200 instances is known to about 5 %. With VGS - VT
from the vth column in place of 2 ID/gm, the same points read 1.018, 1.103, 1.112 and 1.072 (commit
b755871), because the devices are not square-law.

The factor-4 fault (``tests/faults/vt_factor.patch``) drops the 4 of the threshold term in the
prediction function alone. On a copy with the patch, ``cellsizer sigma`` gave ratios of 0.509 and
0.487 on SKY130 and 0.525 and 0.576 on SG13G2, all outside the band, and ended in SIGMA FAIL. The
[[fault]] vt_factor of the SKY130 sign-off runs the same command on its fault copy.

2.4 Run time
------------

On one core (``taskset``), ``cellsizer constants`` took 53 s of CPU time for SKY130 and 6.4 s for
SG13G2, and ``cellsizer sigma`` 9.5 s and 3.4 s, with the code of commit b755871. A SKY130 instance
costs about 35 ms and 1 MB to read, because each one carries the kit's model bins, so the SKY130 run
of 1500 instances takes 1.6 GB. With the tables of commit 0c0439a the constants came to 6.4 CPU
minutes, and with those of commit 33180b5 to 9.0 CPU minutes (section 1.8), against the line of 8
CPU minutes for tables and kit constants in the CI budget. The comparison runs in the project tests.

3. Unit cell
============

3.1 Design
----------

The unit cell sinks 16 uA from the output that its switch selects. M1, drawn as two halves of the
array, is the current source, and the cascode M2 holds its drain at V1. The data switches M4 and M5
and the calibration switch M3A meet at V2, the drain of M2. M4 and M5 are driven by the latch
output stage, and M3A by the cell's select logic. M3A has the size of the data switches and takes
its gate to VDD while it conducts, as the matching device M3R in the path of the calibration
reference unit does. V2 in calibration then equals V2 in normal mode wherever the data switch is
saturated at the window centre, and the cell current changes only by what the small difference of
V2 leaves through the output conductance of M1 and M2.

The bias holds VBN and VCAS. IREF flows into the drain of the cascode of the reference unit, whose
M1 gate is tied to that drain (a low-voltage cascode diode), so the reference M1 sees the V1 of the
cells. A copy unit without a cascode feeds the PMOS diode MP1, and MP2 mirrors that current into the
VCAS diode MCAS. Where the length of the tables is too short for the VGS that VCAS needs, MCAS is
two devices in series (MCAS and MCASB in the sizes file). Devices wider than the 5 um of the tables
are drawn as m units near 5 um, because the tables describe that width best.

3.2 Targets
-----------

``targets/sky130.tcl`` and ``targets/sg13g2.tcl`` hold the targets that ``make`` uses, one
``target KEY VALUE UNIT`` a line. The reader names the file and line of every fault: an unknown key,
a key given twice, a wrong unit, a value that is no number or lies outside its range, a missing key,
a supply range that does not rise, a vout_lo at or above the lowest supply, and targets of another
kit or at a temperature that the kit's tables do not hold.

================  ==============  ==============  ==============================================
Key               SKY130          SG13G2          Meaning
================  ==============  ==============  ==============================================
unit_current      16 uA           16 uA           Unit current
reference         16 uA           16 uA           Reference current, copied at a ratio of 1
sigma             0.8 %           0.8 %           Design target of sigma/I of M1
rout              10 MOhm         10 MOhm         Output resistance over vout_lo to VDD
vout_lo           0.70 V          0.50 V          Bottom of the output window
supply            1.62, 1.98 V    1.08, 1.32 V    Supply extremes
temps             -40, 125 C      -40, 125 C      Temperature extremes
margin            50 mV           50 mV           Saturation margin of every device
switch_drop       20 mV           20 mV           Drop of the data switch with the output at vout_lo
cascode_gmid      15 /V           20 /V           gm/ID of M2 at tt and 27 C
cal_error         8 nA            8 nA            Design budget of the cell, half of the 16 nA row
edge              0.5 ns          0.5 ns          Rising edge of a switch gate
skew              2               2               Rise over fall drive of the latch output stage
booster_current   --              1 uA            Current of the booster MA of a regulated cell
v1_match          --              5 mV            V1 of a cell against the reference unit
phase_margin      --              45 deg          Phase margin of the booster loop and of VBA
regulated_gmid    --              24 /V           gm/ID of M2 of a regulated cell at tt and 27 C
================  ==============  ==============  ==============================================

SG13G2 takes a higher gm/ID of M2, because its cascode at 15 /V leaves too little of the 0.48 V
of V2 at 125 C for the window of V1. The regulated cell of SG13G2 (section 3.6) runs M2 at 24 /V,
in weak inversion, because a low VGS of M2 leaves the booster room to stay saturated above G2,
while the comparator cascodes and the bias mirror keep cascode_gmid. The four booster keys are
given together or not at all, and their presence makes the cell a regulated one.

3.3 Method
----------

``cellsizer size KIT TARGETS`` reads the built tables and constants and takes every budget line at
its own worst point over the process corners of the tables, both supply extremes and both
temperature extremes (20 points a kit). The steps follow.

1. The data switches are sized at the least drain current density over the points, in triode with
   the gate at VDD and the output at vout_lo, for switch_drop at 1 % above the unit current. The
   lowest supply at -40 C binds on both kits.
2. M2 is sized at its gm/ID, for each length of the table grid from the shortest.
3. The overdrive of M1 is the largest for which a VCAS diode holds V1 inside its window at every
   point. The window runs from the saturation voltage of M1 plus the margin to V2 at vout_lo less
   the saturation voltage of M2 and the margin. The diode is the shortest whose width is not below
   the floor, and the window must stay open by a reserve of 10 mV, which covers the estimate of V1
   against the full solve of the cell.
4. The gate area of M1 gives sigma/I of 0.8 % at that overdrive, from the relation of section 2.1
   and the pair constants, and sets the length of M1.
5. The output resistance of the cell is solved over vout_lo to VDD at every point (steps of 0.1 V,
   refined by golden section around the least). A length that misses the target is followed by the
   same length with M1 1.4, 2 and 2.8 times longer, and then by the next length of M2.
6. cal_error is solved at every point with the output at the window centre and CBUS at its floor,
   the lowest voltage that keeps M3A saturated with the margin.
7. The PMOS mirror of the bias is sized at the cascode's gm/ID, and the latch output stage charges
   the on-state gate of a data switch within the edge time at the weakest point. Its NMOS is weaker
   by the skew at every point and is made longer where it would fall below the narrowest width.

M1 and the VCAS diode are held at or above the 5 um of the tables, because a 0.43 um diode reads
57 mV below its simulated VGS at ss and -40 C and a 2.5 um one 16 mV. Where every length shuts the
window, the floor falls to 2.5 um and then to the kit's narrowest device.

Every device is solved from the tables. V1 is found where M1 and the channel current of M2 agree,
and V2 where the top device agrees with both. The substrate current of M2 and of the top device
leaves the drain for the body, so it is added to the output current and not passed through the
stack. The output conductance follows bottom up, each device stacked on the conductance g below it.

    g_out = gds g / (g + gds + gm + gmb) + gsb (1 - gds / (g + gds + gm + gmb))

The bias is solved as built, with the copy unit at the VDS that the PMOS diode leaves it and the
mirror output at the VSD above VCAS. A target that no length meets ends the command with the
shortfall in volts, square micrometres, MOhm or nA and a non-zero exit. With ``-best 1``, which
``make`` uses, the command writes the design of the largest output resistance instead, lists every
line that it misses as UNMET, and exits 0. signoff/pending then holds the miss.

The command writes the unit and bias sections of ``sizes/KIT.tcl``, and the icomp section of
section 4, and keeps every other section of the file. It also writes ``sizes/KIT_predictions.txt``, which lists the budget lines at their
worst points, the lengths tried, and the predicted rows: V1 and V2 at vout_lo at every point, sigma/I
and the overdrive at tt and 27 C, the least output resistance at every point with its output
voltage, the compliance edge at tt and the two extreme corners, and cal_error with V2 in calibration
at every point. Both files name the command that wrote them. ``make`` writes them into
``build/sizes``, a test holds them against the committed ones, and ``make resize`` rewrites the
committed ones.

3.4 Sizes
---------

The sizes below were written by ``cellsizer size KIT targets/KIT.tcl -best 1 -out sizes`` with the
code of commit 33180b5, and the same run made the figures of this section. Widths are given
per unit, and m units of that width are drawn in parallel. M1 is given per half, and the two halves
make one M1. The bias devices not listed copy the cell: the units of the reference unit, the copy
unit and the calibration reference unit are those of M1, their cascodes those of M2, and M3R that
of M3A.

==========  =====================  =====================  ==============================================
Device      SKY130 W/L x m (um)    SG13G2 W/L x m (um)    Set by
==========  =====================  =====================  ==============================================
M1 half     4.27/2.05 x 3          4.99/2.58 x 2          overdrive from the V1 window, area from sigma/I
M2          3.33/0.30              4.68/0.30 x 2          rout (SKY130), best rout (SG13G2)
M4, M5      4.68/0.15 x 2          4.96/0.13 x 5          switch drop at vout_lo
M3A         4.68/0.15 x 2          4.96/0.13 x 5          equal to the data switches
MCAS        5.34/4.00, two series  0.48/0.30              V1 centred in its window
MP1, MP2    4.76/0.70 x 9          5.01/0.70 x 12         gm/ID of the cascode, saturated above VCAS
MLP         0.52/0.15              0.94/0.13              switch gate edge of 0.5 ns
MLN         0.52/4.00              0.15/0.13              rise over fall drive of 2
==========  =====================  =====================  ==============================================

The budget lines of SKY130 are given below, each at its own worst point. A positive margin is met.
The rout line was made again with the reciprocal join of gds (section 1.4), which moved no size.

==============================================  ==========  ========  =========  =========================
Line                                            Value       Limit     Margin     Worst point
==============================================  ==========  ========  =========  =========================
VDS of M1 above vdsat, output at vout_lo        82 mV       50 mV     +32 mV     fs, -40 C, 1.62 V
VDS of the reference cascode above vdsat        145 mV      50 mV     +95 mV     sf, 125 C, 1.62 V
Switch drop, output at vout_lo                  19.8 mV     20 mV     +0.2 mV    ss, -40 C, 1.62 V
VDS of M2 above vdsat, output at vout_lo        261 mV      50 mV     +211 mV    ss, 125 C, 1.98 V
sigma/I of M1 (overdrive 0.122 V)               0.796 %     0.8 %     +0.004 %   tt, 27 C
Least rout over vout_lo to VDD                  12.93 MOhm  10 MOhm   +2.93      ff, -40 C, 1.62 V, 0.70 V
cal_error, CBUS at its floor                    -2.06 nA    8 nA      +5.94 nA   ff, -40 C, 1.62 V
VDS of M2 above vdsat in calibration            401 mV      50 mV     +351 mV    ss, 125 C, 1.62 V
VSD of the bias mirror above vdsat              427 mV      50 mV     +377 mV    fs, 125 C, 1.62 V
Switch gate edge                                0.4996 ns   0.5 ns    +0.4 ps    sf, -40 C, 1.62 V
Latch rise over fall drive                      2.048       2         +0.048     sf, -40 C, 1.62 V
==============================================  ==========  ========  =========  =========================

The same command writes the devices of the segment beside the cell, each by a fixed rule, as listed
below. The committed sizes were rewritten with them by ``cellsizer size`` on the code of this
release, and every other entry and every prediction stayed the same to the byte. KN and KP came
later, and ``make sizing`` with them left the rest of both sizes files and both predictions the
same to the byte.

==========  =====================  =====================  ==============================================
Device      SKY130 W/L x m (um)    SG13G2 W/L x m (um)    Rule
==========  =====================  =====================  ==============================================
MP3         5.36/0.70 x 2          5.01/0.70 x 3          MP1 times bias_current over reference (4 of 16
                                                          uA), in units near the width of MP1
MDN, MDC    4.27/2.05 x 4          4.99/2.58 x 4          four units of the cell device, one gate on VBN
                                                          and one on VCAS
LN          0.42/0.15              0.15/0.13              the kit's narrowest and shortest NMOS
LP          0.84/0.15              0.30/0.13              twice the narrowest PMOS at the shortest length
KN, KP      0.42/1.00              0.15/1.00              the narrowest NMOS and PMOS at 1 um, the weak
                                                          feedback inverters of the latches
==========  =====================  =====================  ==============================================

The search of SKY130 found the V1 window shut with M2 at 0.15 um (by 0.300 V at ff, 125 C) and at
0.20 um (by 0.294 V at ss, 125 C), because the short cascode at its gm/ID has a large saturation
voltage, and L of 0.30 um met every line with M1 at its matching length. The lowest CBUS and node S
that keep M3A saturated is 1.358 V at sf, 125 C and 1.98 V, which the comparator must hold.

3.5 Prediction against simulation
---------------------------------

``cellsizer prove KIT`` builds a unit-cell deck per process corner from the committed sizes, with M1
as its two halves, M2, the on switch in triode and M3A, placed twice on one bias: once in normal
mode with the output swept and once in calibration mode with CBUS at the predicted floor. The bias
is the one of section 3.1, fed with an ideal 16 uA as IREF. Each deck runs both supply extremes at
-40 C and 125 C, and the tt deck also runs 1.8 V at 27 C. The sweep runs from 0.3 V to VDD in 5 mV
steps with a relative tolerance of 1e-7, and the output resistance is the central difference of
the output current. The least output resistance from vout_lo to VDD is compared with the tool's
prediction at the voltage where the sweep finds it (25 %), the compliance edge at tt and the two
extreme corners with the prediction (50 mV), cal_error at its predicted worst point (30 % or 2 nA,
whichever is larger), and sigma/I of M1 with a run of 200 instances of its two halves at tt and
27 C (``.option seed=3``, 25 %). The command ends in PROOF PASS or PROOF FAIL.

The deck of a regulated cell (section 3.6) adds MA and MN to the cell, the booster bias of the
sizes file to the bias, and 62 more cells lumped into one of 62 times the units, in normal mode
with the output at the window centre, so that VSA carries the load of the segment. The sweep then
starts at 0.15 V, because the edge lies below 0.3 V. Each supply and temperature also runs a
transient: the output steps up by 0.1 V at 100 ns, and a current of 20 nA flows into X from 600 to
800 ns. V1 of the normal cell is held against V1 of the reference unit within v1_match, and the
overshoot of G2 after the step and of VBA after the kick against 0.23, the overshoot of a loop of
two poles with 45 degrees of phase margin, each at the three points of the compliance edge. A kit
whose models scale with m gets its units as one instance with m in these decks, as in its
schematics.

The figures below were printed by ``cellsizer prove`` on the committed sizes and predictions, with
the reciprocal join of gds (section 1.4).

============================  ================================  ================================
Comparison                    SKY130                            SG13G2
============================  ================================  ================================
rout, 20 points               ratio 0.887 to 0.933, all pass    ratio 0.982 to 1.046, all pass
Least simulated rout          14.24 MOhm (ff, -40 C, 1.62 V)    1.86 MOhm (ss, 125 C, 1.32 V)
Compliance edge, tt           0.487 / 0.466 V, +21 mV           0.500 / 0.500 V (vout_lo)
Compliance edge, ss, -40 C    0.545 / 0.513 V, +32 mV           0.500 / 0.500 V (vout_lo)
Compliance edge, ff, 125 C    0.530 / 0.514 V, +15 mV           0.500 / 0.500 V (vout_lo)
cal_error at its worst point  -2.06 / -1.85 nA (ff, -40 C)      +19.68 / +18.39 nA (ff, 125 C)
sigma/I of M1                 0.796 / 0.788 %, ratio 1.010      0.797 / 0.767 %, ratio 1.039
============================  ================================  ================================

The SKY130 prediction reads low at every point, by 7 to 11 %. Most of the gap comes from the width
of M2. Every table value is stored per um at 5 um, and at the bias of M2 (3.33/0.30 um) ngspice
gives a 5 um device 23 to 27 % more gds and 8 to 9 % more gm per um than the drawn one, at ss, tt
and ff. At the simulated bias the tables give M2 8 % more current than the drawn device (ss,
-40 C), so the tool solves V1 6 to 8 mV above the simulated one. That lowers gds of M1 and M2 and
takes back part of the gap. The compliance edge carries the same error, and most at ss and -40 C,
where the log of the swept output resistance rises by only 2.3 to 2.7 per volt between 0.50 and
0.60 V. A 7 % error in rout there moves the edge by about 30 mV. Because all three SKY130 edges
read 15 to 32 mV high, a copy of the predictions moved 60 mV lower lands within 50 mV at all three
points, and that case is a listed miss. The SG13G2 cell never reaches 10 MOhm, so both edges sit at vout_lo by
definition and that comparison holds nothing.

Tests apply copies of the committed predictions moved by a factor of 2 (rout, sigma/I and cal_error,
also by a half for rout and sigma/I) and by 60 mV either way (compliance). Each moved copy must fail
its comparison against the same runs.

A hand calculation at SKY130, ss, -40 C and 1.62 V with the output at 0.70 V uses the table values
that the tool solves there (uS): M1 has gds 5.839, M2 gm 271.79, gmb 56.70 and gds 4.680, and the
switch in triode gm 245.70, gmb 29.62 and gds 899.62. The cascode gives
4.680 x 5.839 / (5.839 + 4.680 + 271.79 + 56.70) = 0.08061 uS, and the switch on top
899.62 x 0.08061 / (0.08061 + 899.62 + 245.70 + 29.62) = 0.06172 uS, or 16.20 MOhm. The tool gives
16.203 MOhm, and the sweep 17.36 MOhm. The substrate currents there are below 1e-12 uA and add
nothing.

The terms of that point are compared below, each at its own operating point. The 5 um column is
ngspice at the reference width and the simulated bias, scaled to the drawn width.

===============  ========  ===============  ===============
Term             Tool      ngspice, 5 um    ngspice, drawn
===============  ========  ===============  ===============
V1 (V)           0.1692    0.1631           0.1631
gds of M1 (uS)   5.839     6.590            6.259
gm of M2 (uS)    271.79    300.39           275.14
gmb of M2 (uS)   56.70     62.60            57.99
gds of M2 (uS)   4.680     5.084            4.105
rout (MOhm)      16.20     -                17.36
===============  ========  ===============  ===============

3.6 Regulated cell on SG13G2
----------------------------

3.6.1 Design
~~~~~~~~~~~~

A plain cascode meets no length of M2 on SG13G2 (section 3.6.5), so the SG13G2 cell regulates the
gate of M2. The PMOS booster MA senses V1 at its gate and drives G2, the gate of M2, and the NMOS
sink MN loads it. The source and the n-well of MA sit on the line VSA, and the gate of MN on VBA,
both shared by the 63 cells and the calibration reference unit. The output resistance is about
(1 + A) gm2 ro2 ro1, where A is gm of MA over the sum of gds of MA and MN.

The bias holds the two lines as listed below. VBA is closed on a replica, so that V1 of every cell
returns to V1 of the reference unit whatever VSA is, and VSA only has to keep MA and its source
saturated.

=========  ==============================  ====================================================
Device     Connection                      Function
=========  ==============================  ====================================================
MPS        VSA, gate on the bias mirror    Source of the line, a leg of MP1 for 81 booster
                                           currents
MAK, MGK   follower into a diode           Take the current of the line that the boosters
                                           leave (16 units of MA and MN)
MAR        gate on V1 of the reference     Replica of MA, drain X
           unit, source and well on VSA
MNR        gate on VBA, drain X            Replica of MN
MSF        gate on X, source on VBA        Lifts X one VGS above VBA, near G2 of a cell
MNB        diode on VBA                    Load of MSF (two units of MN)
MCX        gate on X                       10 pF, holds the loop of VBA stable
MCV        gate on VSA                     20 pF, holds VSA while the cells switch
=========  ==============================  ====================================================

VBA settles where MNR sinks what MAR delivers at the VSG of the reference unit. Every cell's MN
then sinks the same current, and its MA can carry it only at the same VSG, within the difference of
X against the cell's G2, which moves the drain voltages of MA and MN. The capacitors are MOS gates
of 5/4 um units at the least gate capacitance over the points.

3.6.2 Method
~~~~~~~~~~~~

``cellsizer size`` takes the cell as regulated when the targets give booster_current, v1_match,
phase_margin and regulated_gmid. M2 is sized at regulated_gmid and the search runs as in section
3.3. For each candidate the booster follows from fixed rules and two searches:

1. MN is 5/4 um, the width and the longest length of the tables.
2. MA is 2 um long, and its width centres VSA, V1 plus VSG of MA at the booster current, between
   its two bounds at every point: MA saturated above G2, which is V1 plus VGS of M2, and the source
   MPS saturated below VDD, each with the margin.
3. MSF takes the width and length, from a ladder of widths at every length of the tables, that
   keep X nearest G2 over the process and temperature points at the lowest supply, and is drawn
   in units near the width of the tables.

The cell is solved in V1, G2 and V2 together by Newton steps on the three node currents, each step
limited to 50 mV and halved until the residual falls, and in nested solves where the steps do not
converge. The output conductance is the cascode sum of section 3.3 with gm of M2 raised by 1 + A,
under the switch. G2 rises as the output falls until MA leaves saturation, so the tool predicts the
output resistance into the triode region of M2 and reports the 10 MOhm crossing as the compliance
edge, at tt, 27 C, 1.20 V, ss, -40 C, 1.08 V and sf, 125 C, 1.08 V, scanning down to 0.15 V. The
bias is solved in VSA and VBA as built.

The booster loop runs from V1 through MA into G2 and back through M2 as a follower into V1. Its
phase margin is taken from two poles, G2 with gds of MA and MN against the gate of M2 and the drains
of MA and MN, and V1 with gm of M2 against the drain of M1 and the gates of MA and M2. The loop of
VBA is taken the same way, from X with MCX and the follower into VBA, which every sink's gate loads.
That model leaves out VSA, and reads higher than runs that break the loop in ngspice (row R19 of
the design review).

A candidate passes when, beyond section 3.3, both loops keep phase_margin and MA and MPS stay
saturated at every point. The margins of 50 mV of MA and MPS meet at no length, because the slow
NMOS and fast PMOS corner at -40 C and the fast NMOS and slow PMOS corner at 125 C pull VSA apart,
and V1 misses its 5 mV at ss, -40 C at every length, so the search does not ask for them and the
budget lists them.

The budget adds these lines to section 3.3, each at its own worst point: MA and MPS above their
saturation voltages, V1 of a cell against the reference unit with the output at the window centre
at the three points of its row and at every point, both phase margins, X against G2, the spread of
V1 from the mismatch of MA and MN as its share of sigma/I, and the output resistance of the plain
cascode of the same devices. The predictions add VSA, VBA, G2, the phase margin of the booster
loop and V1 against the reference unit.

3.6.3 Sizes and budget
~~~~~~~~~~~~~~~~~~~~~~

The sizes below were written by ``cellsizer size sg13g2 targets/sg13g2.tcl -best 1 -out sizes``
with the code of this release, and the same run made the figures of this section. Widths are per
unit, and m units are drawn.

==========  =====================  ==========================================================
Device      W/L x m (um)           Set by
==========  =====================  ==========================================================
M1 half     6.05/2.49 x 2          overdrive from the V1 window, area from sigma/I
M2          5.02/0.50 x 6          the shortest length that keeps every line of the search
MA          0.63/2.00              VSA centred between MA and MPS saturated
MN          5.00/4.00              fixed rule, the width of the tables
MSF         5.73/4.00 x 2          X nearest G2 over the points, in units near 5 um
MPS         5.01/0.70 x 61         81 booster currents from the bias mirror
MCX, MCV    5.00/4.00 x 49, x 87   10 pF and 20 pF
==========  =====================  ==========================================================

The budget lines of the regulated cell are given below. A negative margin is missed and held in
signoff/pending (plan:size:unit).

==============================================  ==========  ========  =========  =========================
Line                                            Value       Limit     Margin     Worst point
==============================================  ==========  ========  =========  =========================
Least rout over vout_lo to VDD                  14.64 MOhm  10 MOhm   +4.64      ff, 125 C, 1.08 V, 0.50 V
Rout of the plain cascode, same devices         2.19 MOhm   --        --         sf, 125 C, 1.32 V, 0.50 V
MA VSD above its saturation voltage             33 mV       50 mV     -17 mV     sf, -40 C, 1.08 V
VSA source VSD above its saturation voltage     0.6 mV      50 mV     -49 mV     ss, 125 C, 1.08 V
V1 against the reference unit, row points       8.11 mV     5 mV      -3.11 mV   ss, -40 C, 1.08 V
V1 against the reference unit, every point      9.70 mV     --        --         sf, -40 C, 1.32 V
Booster loop phase margin                       94.3 deg    45 deg    +49.3      fs, -40 C, 1.08 V
VBA loop phase margin                           88.8 deg    45 deg    +43.8      fs, -40 C, 1.32 V
X against G2                                    -71 mV      --        --         ss, 125 C, 1.08 V
V1 spread from MA and MN, as sigma/I            0.215 %     --        --         tt, 27 C
cal_error, CBUS at its floor                    3.28 nA     8 nA      +4.72 nA   ff, 125 C, 1.32 V
VDS of M1 above vdsat, output at vout_lo        3 mV        50 mV     -47 mV     ff, 125 C, 1.08 V
==============================================  ==========  ========  =========  =========================

The predicted compliance edge is 0.314 V at tt, 27 C and 1.20 V, 0.281 V at ss, -40 C and 1.08 V,
and 0.359 V at sf, 125 C and 1.08 V, each below vout_lo. The reference cascode stays 0.17 V below
its saturation voltage (ff, 125 C, 1.08 V), as in the plain cell. The systematic offset of the
comparator falls from 23.1 to 10.0 nA (9.998 nA, within the budget by 2 pA), because the cell's calibration path error falls with its
output conductance. The bias of the VSA line draws 81 booster currents and the 2 uA of MNB, about
8 % of full scale.

The first sizes of the regulated cell drew MN 2 um wide and MSF as one device of 58.17 um. At
those widths the tables, which hold a 5 um device, read the current of MSF 6.4 times low in weak
inversion (0.35 against 2.27 uA at tt, 27 C), so X lay 47 mV below the tool's figure and V1 of the
cells moved by several millivolts. MN now takes the width of the tables and MSF units near it.

3.6.4 Prediction against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were printed by ``cellsizer prove sg13g2`` on the committed sizes and
predictions, with the code of this release.

===============================================  ===========================================
Comparison                                       SG13G2, regulated cell
===============================================  ===========================================
rout, 20 points                                  ratio 0.827 to 1.063, all pass
Least simulated rout                             16.73 MOhm (ff, 125 C, 1.32 V, 0.50 V)
Compliance edge, tt, 27 C, 1.20 V                0.314 / 0.318 V, -4.2 mV
Compliance edge, ss, -40 C, 1.08 V               0.281 / 0.286 V, -5.3 mV
Compliance edge, sf, 125 C, 1.08 V               0.359 / 0.352 V, +7.4 mV
cal_error at its worst point                     +3.28 / +2.05 nA (ff, 125 C, 1.32 V)
V1 against the reference unit, tt, ss, sf        -1.11, +4.06, -5.37 mV, the last a miss
Overshoot of G2 after the output step            0.000 at the three points
Overshoot of VBA after the kick into X           0.067, 0.077, 0.000
sigma/I of M1                                    0.797 / 0.752 %, ratio 1.059
===============================================  ===========================================

The tool reads V1 against the reference unit as +0.06, +8.11 and -4.93 mV at the same points. X
of the replica follows G2 of the cells with another temperature coefficient, in ngspice 43 mV
above G2 at ss, -40 C and 63 mV below it at sf, 125 C, and each millivolt of the difference moves V1
by about 0.09 mV, so the span over the row's points is 9.4 mV. The tool places X within 6 mV of
ngspice at the three points, but reads V1 of the reference unit 16, 26 and 5 mV low there (tt, ss,
sf), because the VCAS diode of 0.94/0.50 um lies below the width of the tables, and G2 with it.
MSF is therefore sized against a G2 that is too low at -40 C, and the 5 mV band leaves no room for
the offset that remains. The case is a listed miss, and plan:size:unit holds it.
Both loops settle without a visible overshoot after the output step. The tool's phase margins of
89 to 94 degrees come from two poles each and are not compared with ngspice beyond the step and
the kick. The compliance copies moved 60 mV either way fail at all three points.

3.6.5 Plain cascode
~~~~~~~~~~~~~~~~~~~

The plain SG13G2 cell met no length of M2. Its window for V1 at 1.08 V is at most a few tens of
millivolts wide at 125 C, and the sg13_lv_nmos devices have a low output resistance near their
saturation voltage. Three attempts were made and recorded, all with the targets of section 3.2 of
that release.

1. M2 at gm/ID of 15 /V, with the overdrive taken as VGS - VT: the least output resistance was 1.95
   to 2.62 MOhm for L of M2 from 0.13 to 0.3 um, and at 0.5 um sigma/I of 0.8 % needed 219 um2 of M1
   at an overdrive of 0.067 V, beyond what L of 4 um gives.
2. M2 at gm/ID of 20 /V, M1 and the diode at any width: the least output resistance grew from 1.95
   to 4.57 MOhm as L of M2 went from 0.13 to 4 um, at tt, -40 C and 1.08 V with the output at
   0.50 V, and M1 at 4 um gave 4.75 MOhm.
3. The floors of section 3.3 with M1 made longer: the floors of 5 um and 2.5 um shut the window on
   every length, and the kit's own floor gave 1.69 to 2.69 MOhm, every length from 0.7 um up
   shutting the window again.

The best of the third attempt, M1 2 x 9.98/2.58 um and M2 9.36/0.30 um, kept 1.94 MOhm (tt, 125 C,
1.32 V) and missed the cal_error budget with 19.7 nA, and its predictions agreed with ngspice within
4.4 % on every point. A scan of plain-cascode sizes from M1 5/2.58 to 160/20 and M2 10/0.3 to 80/4,
with VCAS set for each corner, reached at most 7 MOhm at 125 C. The budget of the regulated cell
keeps the plain cascode of its own devices as a line, 2.19 MOhm.

3.7 Run time
------------

On one core, ``cellsizer size`` took 207 s of CPU time for SKY130 and 293 s for SG13G2, with about
40 s of each spent reading the 30 tables of the kit. ``make`` sizes both kits side by side. The
search alone, counted in a second run while other jobs shared the machine, took 177 s for SKY130 and
343 s for SG13G2. It tried 64 and 383 densities of M1 for the V1 window, each at the 11 process and
temperature points, and solved the output resistance over the window at 20 and 25 points.

With the comparator sized as well, the same command took 466 s on SKY130 and 460 s on SG13G2, each
on one core of its own beside other runs on the machine. The SKY130 run looked up 1,166,108 table
points, of which 525,329 were distinct, so the lookups of each table are now kept by point, under a
serial number that each read of a table gets. The commands then took 311 s and 320 s, and wrote
sizes and predictions equal byte for byte to the committed ones. A case of the table tests reads a
file, writes other values into it, reads it again and wants the new values; keyed without the
serial number it fails.

With the regulated SG13G2 cell of section 3.6, ``cellsizer size sg13g2 targets/sg13g2.tcl -best 1
-out sizes`` took 316 s of wall time on one core of its own, in the run that wrote the committed
sizes. A
solve of the regulated cell takes 4 to 7 ms with the Newton steps in three nodes, against 100 to
220 ms for the nested solve, which is kept for steps that do not converge, and the bias with its two
lines about 0.1 s a point.
``cellsizer prove sg13g2`` took 77 s on the committed sizes, its decks holding the booster bias as
instances with m.

To judge the same candidates by simulation, ngspice would need the operating points of the bias and
the cell at every point for each density of M1, and the sweeps for each complete candidate. Timed
on one core from the decks of ``cellsizer prove``, the operating points of one candidate at every
point take 5.3 s on SKY130 and 5.1 s on SG13G2, and the full decks with the sweeps 9.0 s and 18.8 s.
Scaled to the counts above, simulation would take 64 x 5.3 + 9.0 = 348 s on SKY130 and
383 x 5.1 + 1.25 x 18.8 = 1977 s on SG13G2. The tool takes 0.51 and 0.17 of that time. The gain is
small, because a cell solve of the tool costs about 35 ms of Tcl, while ngspice solves an operating
point of a small deck in a few milliseconds once its models are loaded.

4. Comparator
=============

4.1 Design
----------

The comparator icomp ("icomp current comparator", section 1) mirrors the current of CBUS into node
S, where the reference unit sinks its own, and decides on the difference. The tool sizes every
device of it from the tables, the kit constants, the sized unit cell and the targets below, and
writes the icomp section of ``sizes/KIT.tcl`` and the comparator rows of the predictions.

==============  ==============  ==============  ==============================================
Key             SKY130          SG13G2          Meaning
==============  ==============  ==============  ==============================================
bias_current    4 uA            4 uA            IBIAS, copied by MB into MC, MD and MT
offset          10 nA           10 nA           Systematic offset budget of the comparator
offset_sigma    128 nA          128 nA          Offset sigma of the mirror, the unit sigma of 0.8 %
decide          500 ns          500 ns          Decision time of the decide rows
cout_load       10 fF           10 fF           Load that COUT drives
follower_margin 65 deg          65 deg          Phase margin of the follower loop (section 4.4)
==============  ==============  ==============  ==============================================

The offset sigma target follows from the calibration. The offset is common to every cell that the
comparator calibrates, so the trim range that covers the cell spread covers the offset too when its
sigma is no larger than that of a cell.

4.2 Bounds of CBUS and node S
-----------------------------

CBUS must stay at or above vout_lo with the margin, so that the selected cell delivers the same
current to CBUS as to its output, and at or below VDD less the saturation voltages of M7 and M5 and
one margin. Both M7 and M5 must stay saturated. CBUS and node S must also keep M3A of the selected
cell and M3R of the reference unit saturated, which the unit-cell sizing states as the calibration
floor of each point (section 3.3, step 6). The tool takes the floor without its margin as the edge
of saturation and asks for the margin above it. Node S rests at the trip point of the inverter M3,
M4 and must keep M8 and M6 saturated in the same way.

4.3 Method
----------

``cellsizer size KIT TARGETS`` sizes the comparator after the unit cell, over the same 20 points.
The steps follow.

1. The cascodes M5 and M6 take the cascode gm/ID of the unit cell at L of 1 um, and are widened two
   or four times where their lower saturation voltage leaves more room for the stack.
2. For each mirror length of 1, 1.5, 2 and 4 um, a side of the mirror (8 units of 2 fingers) gets
   the least width whose offset sigma meets offset_sigma. The offset sigma is the difference of two
   sides from the relation of section 2.1, sqrt(2) times the sigma/I of one side times the unit
   current, with the overdrive 2 ID/gm at tt and 27 C. The gate area of a side is held to the
   128 um2 of the first comparator, on which the follower loop and CF were held against ngspice.
3. The diode input is taken where CBUS, one VSG of M7 below VDD, keeps vout_lo and the stack bounds
   at every point. Otherwise the follower input is searched: MF at every length of the tables and
   at widths from the kit's narrowest to 96 um, at follower biases of 4, 2, 1, 0.5 and 0.25 uA, and
   at each bias the MF of the largest least margin of those bounds is kept. CBUS is then one VGS of
   MF above the mirror gate, with the body effect at the mirror gate voltage.
4. Each candidate is finished. The diode MD is chosen for VCASP, the inverter M3, M4 for node S,
   and MD again with node S known, now for the least mirror error among the diodes that keep M7,
   M5, M8 and M6 saturated. MT copies IBIAS at the ratio of the follower bias.
5. Among the finished designs that keep every bound, the one of the least systematic offset wins,
   counted as in the budget below. Offsets within 1 nA are taken as equal, and then the smallest
   mirror and the largest follower bias win, because a larger bias settles CBUS sooner after a
   cell change. The calibration floor of CBUS is not a bound of the search: a CBUS lifted to the
   floor of M3A while node S stays below the floor of M3R adds to the calibration path error, which
   the offset counts. Where no design keeps every bound, the one of the largest least margin is
   written, designs within 10 mV of it being taken as equal, because the tables read CBUS within
   about 10 mV of ngspice.
6. The inverter is searched with the NMOS at the kit's narrowest width or twice that at every
   length, and the PMOS at 0.5 um or the mirror's length and widths up to 8 um, for the trip point
   inside the bounds of node S at every point and nearest to CBUS. A stronger inverter made the loop
   of the followers oscillate (section 4.6). The first output inverter copies the inverter, and the
   logic devices are drawn at the kit's narrowest NMOS, twice that for the PMOS and the last stage.
7. A follower input gets CF, the smallest square MIM plate from 4 to 30 um a side whose follower
   loop keeps follower_margin at every point (section 4.4). CF moves no bound or offset term, so it
   is sized after the design is chosen.

Every budget line is then taken at its own worst point. The offset is counted term by term, each at
its own worst point: the mirror error from the drain difference of CBUS and node S through the
cascoded mirror, the leakage of the followers into node S with their gates at S, and the
calibration path error, the current of the cell with its drain at CBUS less that of the reference
unit with its drain at node S, both solved with M3A at VDD. The three magnitudes are added and held
against offset.

4.4 Decision time, follower loop and settling time
--------------------------------------------------

The decision time is estimated by stepping three nodes on the tables. While CRST is high, the input
difference flows through the reset switch into X, which the inverter sinks, so X rests off the trip
point and Y1 on the wrong side. After the release the difference charges node S, the inverter
drives X and X drives Y1 through the first output stage, and the decision falls where Y1 crosses the
trip point of the second stage. The node capacitances are the cgg and cdd of the tables, and the
nodes move by at most 5 mV a step. The two last stages add their load charged through half the
supply by the device that drives it. The estimate leaves out the wiring and the charge that the
reset switch injects.

The follower loop is broken at the gate of MF and solved as a small-signal circuit of three
nodes at the operating point of each point. VG carries the gates of both mirror sides and is driven
by MF, whose gm is read at the current that MT copies from MB. CBUS carries the drain of M5, the
gate of MF and the drains of 64 calibration switches, and D7, the source of M5, forms a pole with
gm of M5. With CF between CBUS and VG the loop gain is

    T(s) = gm_F (gm_7 - s CF (1 + s tau_D)) /
           ((1 + s tau_D) ((g_G + s C_G') (g_B + s C_B') - s^2 CF^2) + s CF gm_7)

where C_G' and C_B' are the node capacitances with CF added, g_G is the conductance of VG through
MF and g_B that of CBUS through the cascoded mirror. The phase is followed up from 100 rad/s in
steps of 1/100 of a decade until the gain falls through 1, and the margin is 180 degrees plus the
phase there. CF is the MIM capacitor of the kit at 2.0 fF/um2 on W and L each grown by 0.15 um.
MT is 16 um long, beyond the 4 um of the tables, so its current is read at 4 um and scaled by the
ratio of the lengths. That reads 0.57 uA at tt, 27 C and 1.8 V against 0.62 uA in ngspice, and the
5 um table reads gm/ID of the 0.15 um MF 9 % below its own finger width, so the model places the
margin 3.1 to 5.4 degrees above ngspice at -40 C and 0.5 to 2.1 degrees above at 125 C, on the
segment with the extracted icomp ("icomp current comparator", section 4.1). The target of 65
degrees holds that error.

After a cell change CBUS is empty for 100 ns, rises towards VDD, and the mirror gate follows it.
With the follower input the new cell pulls CBUS down at once and CF pulls the gate down with it,
but CBUS ends one VGS of MF above the gate, as it started, so CF keeps no charge of the gate, and
all of it leaves through the current that MT copies. The recovery is that charge over that
current, the cgg of both mirror sides at the VSD of the operating point integrated by the
trapezoid rule in steps of at most 10 mV from the gate's place at the unit current up to VDD less
the VGS of MF. The diode input lowers CBUS with the cell current, from the VSG that its own current
holds at the end of the empty 100 ns, about n UT C / 100 ns in weak inversion, with the bus
capacitance of 64 cells' M3A drains added. The settling time T is 1.5 times the slowest recovery
over every point, rounded up to 0.1 us, and at least 0.1 us.

4.5 Results
-----------

The sizes and figures below were written by ``cellsizer size KIT targets/KIT.tcl -best 1`` with the
code of this release, and the committed sizes files hold them. The budget lines are listed at their
own worst points.

=================================================  =============================  =============================
Line                                               SKY130                         SG13G2
=================================================  =============================  =============================
Input                                              follower at 0.5 uA             low-voltage cascode diode
Mirror side                                        8 x 8/2 um                     8 x 4.14/1 um
CBUS above vout_lo                                 0.273 V (sf, -40 C, 1.62 V)    0.063 V (ss, -40 C, 1.08 V)
CBUS above the edge of saturation of M3A           -0.049 V (sf, 125 C, 1.62 V)   -0.191 V (fs, 125 C, 1.08 V)
M7 and M5 above their saturation voltages          0.194 V (fs, 125 C, 1.98 V)    0.017 V (ff, 125 C, 1.32 V)
Node S above the edge of saturation of M3R         -0.353 V (sf, -40 C, 1.98 V)   -0.204 V (fs, 125 C, 1.32 V)
Systematic offset, three terms                     26.1 nA                        10.0 nA
Offset sigma of the mirror                         151.8 nA                       127.9 nA
Decision time estimate                             29.2 ns (ss, -40 C, 1.62 V)    5.4 ns (ff, 125 C, 1.32 V)
CF                                                 14 x 14 um, 400 fF             not used
Phase margin of the follower loop                  65.6 deg (ss, -40 C, 1.98 V)   no follower
Recovery after a cell change                       809 ns (sf, 125 C, 1.62 V)     23.4 ns (ss, 125 C, 1.32 V)
Settling time T                                    1.3 us                         0.1 us
=================================================  =============================  =============================

Every line that misses its target is written as UNMET in the predictions and held in
signoff/pending (plan:size:comparator). The designs tried on SKY130, with the least bound margin,
the margin of CBUS over the calibration floor and the predicted offset of each, are listed in
``sizes/sky130_predictions.txt``. Of the twelve finished follower designs, those that lift CBUS to
the floor of M3A carry 39 to 50 nA of offset, because node S stays below the floor of M3R and the
mirror is squeezed at the hot corners, while the design of 0.5 uA that leaves CBUS 0.10 V under the
floor at sf, 125 C and 1.62 V carries 26.1 nA.

4.6 Prediction against the sign-off testbenches
-----------------------------------------------

``make compare`` reads the values table and the run logs of the last ``signoff run`` of both kits
and holds four predictions against them, each with copies moved by a factor of 2 and 1/2 that must
fail. The figures below are those of the sign-off runs of section 8 of "icomp current comparator".

===================================  =======================  =======================  ==========
Prediction                           SKY130                   SG13G2                   Band
===================================  =======================  =======================  ==========
CBUS against cbus_v, largest gap     -25.3 mV                 -6.8 mV                  50 mV
Slowest decision against decide_neg  0.213                    0.420                    x 1.5
Slowest recovery against recover_ns  1.183                    1.278                    x 1.5
Offset sigma against offset_sigma    0.944                    0.788                    30 %
===================================  =======================  =======================  ==========

The decision-time estimate misses its band on both kits and stays in as a listed miss. It leaves out
the wiring of the extracted SKY130 netlist and the charge that the reset switch injects at the
release. On SG13G2 the estimate is so far off that a copy moved by a factor of 2 lands inside the
band, which is a listed miss as well.

Two ngspice findings of the comparator without CF bound the search. A mirror side of 122/2 um,
sized for the offset sigma target, rang after the reset at ss, -40 C and 1.62 V on the SKY130
schematic (node S from 0.2 to 1.5 V, decide_neg 601 ns), and so did 88/2 um, while 78/2 um and the
64/2 um of the first comparator settled on the testbench of that time. An inverter PMOS of
53.76/0.15 um, whose loop through the followers at node S the tool does not model, oscillated the
same way. The tool holds the mirror to 128 um2 of gate a side and the inverter PMOS to 8 um. The mirror error of the tables was held once against
ngspice: 78.5 nA predicted against 80 nA simulated with node S at 0.9 V for a 128/1 um mirror at fs,
125 C and 1.98 V.

4.7 Run time
------------

The comparator part took 442 s of wall time for SKY130 and 396 s for SG13G2 in one ``cellsizer
size`` run each, the unit cell included, with both runs sharing two cores. On SKY130 it finishes
twelve follower designs, each with two searches of the VCASP diode and one of the inverter.


5. Schematics and size check
============================

5.1 Writer
----------

The sizes file is the only source of device sizes. ``cellsizer xschem KIT`` (``make schematics``
for both kits) reads ``sizes/KIT.tcl`` and writes plain numbers for W, L, nf and m into every device
instance of every drawn schematic under ``xschem/KIT``. Each drawn schematic takes the section of
its own name, so ``icomp.sch`` takes the icomp section and ``unit.sch`` the unit section. The same
command draws the cells of the segment that the kit file names (slice, array, bias, decoder and
seg6 on SKY130, none yet on SG13G2) anew from the sizes, each device taking the entry that the
generator gives it ("seg6 segment schematic, SKY130", section 2.5). No schematic reads a Tcl
variable or an expression at netlist time, because netgen compares numbers.

The parameter names follow the kit's symbols, which the kit files list.

=========  ===================================  =====  =====  =====  ======  ======
Kit        Symbol                               W      L      nf     m       Unit
=========  ===================================  =====  =====  =====  ======  ======
SKY130     sky130_fd_pr/nfet_01v8, pfet_01v8    W      L      nf     mult    um
SKY130     sky130_fd_pr/cap_mim_m3_1            W      L      none   MF      um
SG13G2     sg13g2_pr/sg13_lv_nmos, lv_pmos      w      l      ng     m       u
=========  ===================================  =====  =====  =====  ======  ======

W is the total width of one instance over its fingers, as in the sizes file. The SKY130 mismatch
model draws one sample an instance whatever its m, so a SKY130 device of m units is written as a
vector instance of m members (``M7[7:0]`` with mult=1), which xschem netlists as m instances of one
unit each. With one instance of m=3 for each half of M1, 200 unit cells in the mismatch section gave
a sigma/I of 1.374 % in place of 0.803 % in CACE runs of the unit datasheet ("seg6 CACE
characterisation of icomp and unit", section 4). The SG13G2 models scale the mismatch with m, so an
SG13G2 device keeps one instance with its m.

The same command writes the sizes of each cell into its symbol as parameters of the symbol block
(``size_M5`` and so on, with ``size_command`` naming the command) and as text below the outline. It
also places a note in the schematic that names the command. The schematic and symbol files are
rewritten only where their text changes, so a second run changes no byte.

The writer refuses the following, and writes nothing on a refusal:

* a kit that the tool does not know (the tests use nokit),
* a garbled sizes file, named with its file and line,
* a device of a schematic with no entry in its section, or an entry with no device,
* a device whose symbol is of the other type than its entry (a pfet entry on an nfet symbol).

5.2 Unit-cell schematic
-----------------------

``xschem/KIT/unit.sch`` holds the analog part of one cell as the segment will place it: M1 as its
two halves M1A and M1B, the cascode M2, the data switches M4 and M5 and the calibration switch M3A.
The latch and the decode gate are placed with the segment.

On SG13G2 the cascode is regulated. The PMOS booster MA senses V1 at its gate and drives the gate
of M2 (node G2), and the NMOS sink MN loads it. MA sits in an n-well of its own on the source line
VSA. The devices of the loop are connected as listed below.

======  ============  ======  ======  ======  ======
Device  Type          Drain   Gate    Source  Bulk
======  ============  ======  ======  ======  ======
MA      sg13_lv_pmos  G2      V1      VSA     VSA
MN      sg13_lv_nmos  G2      VBA     VSS     VSS
M2      sg13_lv_nmos  V2      G2      V1      VSS
======  ============  ======  ======  ======  ======

MA and MN are entries of the unit section of ``sizes/sg13g2.tcl``, so the writer and the size check
treat them like every other device of the cell. The ports of both kits are listed below in the pin
order of the subcircuit, which the CACE datasheets and testbenches follow.

=======  ==========  =========  ====================================================
Port     Kit         Direction  Function
=======  ==========  =========  ====================================================
VBN      both        inout      Gate of M1A and M1B, from the bias
VCAS     SKY130      inout      Gate of the cascode M2, from the bias
VSA      SG13G2      inout      Source and n-well of the booster MA, from the bias
VBA      SG13G2      inout      Gate of the sink MN, from the bias
GP, GN   both        input      Gates of the data switches M4 and M5
G3       both        input      Gate of the calibration switch M3A
OUTP     both        inout      Drain of M4, to IOUTP
OUTN     both        inout      Drain of M5, to IOUTN
CBUS     both        inout      Drain of M3A, the comparator input bus
VSS      both        inout      Sources of M1A and M1B (and of MN on SG13G2), and every NMOS bulk
=======  ==========  =========  ====================================================

5.3 Size check
--------------

``cellsizer check KIT`` (``make sizes``, which ``make test`` runs) reads every netlist under
``build/netlist/KIT`` and holds every MOS and capacitor against its entry in the section named by
its subcircuit. A capacitor has two nodes and no fingers, and counts one finger.
A subcircuit of a segment cell holds its devices against the entries that the generator gives
them, so the slice, the array, the bias and the decoder of the seg6 netlist are checked device by
device against the unit, latch, bias and logic sections.
The members of a vector instance are counted as the units of one device. The total width W x m and L
must lie within 0.5 % of the sizes file, and nf and m must be equal. A device on one side only, a
subcircuit with no section, a value that is no number or lacks the kit's unit, an instance line with
the wrong number of nodes and an unknown model each fail the check.

The cases of ``tests/test_xschem.tcl`` edit a copy of the built unit netlist. A width 1 % wide or
narrow, 0.6 % wide or a length 1 % long fails and names the device, while 0.4 % either way passes.
On a copy of the icomp netlist the capacitor CF 1 % wide or long fails, 0.4 % either way passes, and
a capacitor line with three nodes is refused.
A schematic copy with the width of M2 edited from 3.33 to 3.4 um after writing is netlisted by
xschem, and the check fails on it with the device named.
