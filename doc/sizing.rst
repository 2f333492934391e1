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
VSB (V)        0 to 1.2 in steps of 0.3                    0 to 0.8 in steps of 0.2
VDS (V)        0 to 0.4 in 0.05, then to 2.0 in 0.1        0 to 0.4 in 0.05, then to 1.4 in 0.1
VGS (V)        0 to 1.5 in 0.025, then to 2.0 in 0.05      0 to 0.8 in 0.025, then to 1.4 in 0.05
Width (um)     5                                           5
=============  ==========================================  ==========================================

Every value is stored per um of width at the reference width of 5 um, and a device of another width
is scaled by its width. The width effects that this leaves out are given in section 1.6.

1.3 Columns
-----------

Each line of a table holds the four axis values and the nine quantities below.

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
=======  ======  ==============================================  =====================  ======================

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
cores. Each check runs on the built tables at tt and 27 C.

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
over both lengths are given below.

=========  =======  ======  ======  ======  ======  ======
Kit        Device   id      gm      gdt     cgg     cdd
=========  =======  ======  ======  ======  ======  ======
SKY130     nmos     -3.4 %  -2.9 %  -1.2 %  +0.1 %  +1.0 %
SKY130     pmos     -1.6 %  -2.4 %  -0.7 %  -0.1 %  +0.9 %
SG13G2     nmos     -1.0 %  -0.8 %  -0.7 %  -0.1 %  +0.1 %
SG13G2     pmos     -1.0 %  -0.8 %  -0.7 %  -0.2 %  +0.1 %
=========  =======  ======  ======  ======  ======  ======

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

On commit 0c0439a, ``cellsizer tables`` took 200 s of CPU time for SKY130 and 123 s for SG13G2, each
with one job pinned to one core (``taskset``), or 5.4 CPU minutes together. This is held against the
line of 8 CPU minutes for the tables and the kit constants in the CI budget of the architecture, and
leaves 2.6 minutes for the constants. About a third of the time of a table is spent in Tcl, reading
the raw file and writing the table.

2. Mismatch
===========

2.1 Relation
------------

The tool predicts the current mismatch of a device with the relation of section 3.1.4 of "Design of
a calibrated 12-bit current-steering Digital-to-Analog Converter".

    (sigma_I / I)^2 = (1 / (2 W L)) * (A_beta^2 + 4 A_VT^2 / (VGS - VT)^2)

sigma_I / I is the spread of one device, and A_VT and A_beta are Pelgrom's pair constants, the
spread of the difference of two devices times the square root of W L. The overdrive VGS - VT is
read from the device tables, VGS at the drain current of the device and VT from the vth column at
that point. The function ``cellsizer::mismatch::sigma`` refuses an overdrive at or below zero, a
device that the constants do not hold and a missing constant.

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
areas of 2, 8 and 32 um2), all in the linear region at |VDS| = 50 mV with the gate at the nominal
supply. The seed is fixed (``.option seed=1``), so the run is repeatable.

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
non-zero exit otherwise. The points and the results of ``cellsizer sigma`` on commit b755871 are
given below.

=========  =======  ======  ========  =============  ==============  ==============  =======
Kit        Device   W/L     |VDS|     Overdrive      Predicted       200 instances   Ratio
=========  =======  ======  ========  =============  ==============  ==============  =======
SKY130     nmos     5/2     0.4 V     0.232 V        0.957 %         0.940 %         1.018
SKY130     pmos     5/1     0.6 V     0.280 V        1.855 %         1.681 %         1.103
SG13G2     nmos     5/2     0.4 V     0.192 V        1.316 %         1.183 %         1.112
SG13G2     pmos     5/1     0.6 V     0.274 V        0.745 %         0.695 %         1.072
=========  =======  ======  ========  =============  ==============  ==============  =======

The hand calculation of the first row is 2 x 4.968 mV um / 0.232 V / sqrt(2 x 5 x 2 um2) = 0.957 %,
because A_beta is zero on SKY130. The spread of 200 instances is known to about 5 %. The
prediction reads high where the device is not square-law, because the relation takes the
threshold sensitivity gm/ID as 2 / (VGS - VT). The tables give gm/ID of 9.42 /V for the SG13G2 nmos
point against 2 / 0.192 V = 10.4 /V, and 6.31 /V for the SKY130 pmos point against 7.14 /V, which
are ratios of 1.10 and 1.13. The error is on the safe side, because it sizes a device larger.

The factor-4 fault (``tests/faults/vt_factor.patch``) drops the 4 of the threshold term in the
prediction function alone. On a copy with the patch, ``cellsizer sigma`` gave ratios of 0.509 and
0.552 on SKY130 and 0.575 and 0.605 on SG13G2, all outside the band, and ended in SIGMA FAIL. The
[[fault]] vt_factor of the SKY130 sign-off runs the same command on its fault copy.

2.4 Run time
------------

On one core (``taskset``), ``cellsizer constants`` took 53 s of CPU time for SKY130 and 6.4 s for
SG13G2, and ``cellsizer sigma`` 9.5 s and 3.4 s, with the code of commit b755871. A SKY130 instance
costs about 35 ms and 1 MB to read, because each one carries the kit's model bins, so the SKY130 run
of 1500 instances takes 1.6 GB. With the tables (section 1.8), the constants come to 6.4 CPU
minutes against the line of 8 CPU minutes for tables and kit constants in the CI budget. The
comparison runs in the project tests.
