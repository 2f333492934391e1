================================
icomp current comparator, SKY130
================================

1. Design
=========

icomp compares the current of the selected unit cell with the current of the calibration reference
unit. The cell sinks its current from CBUS, and a cascoded PMOS mirror (M7, M5 and M8, M6) copies it
into node S, where the reference unit sinks its own current. The difference charges S. A
complementary source-follower pair (M1, M2) at S, driven by the inverter M3, M4, gives S a low
impedance once the decision is made. Three output inverters follow the inverter, so COUT is high when
the cell current exceeds the reference.

The mirror gate is not taken from a diode at CBUS. A pfet_01v8 needs about 1.26 V of VSG at 16 uA
at ss and -40 C, which would leave CBUS near 0.36 V at 1.62 V. The gate is driven instead by the
NMOS source follower MF from CBUS, so CBUS settles one follower VGS above the mirror gate:

    V(CBUS) = VDD - VSG(M7) + VGS(MF)

The cascode gate VCASP is set by the diode MD, fed by a copy of IBIAS, so that M7 and M5 both stay
saturated between CBUS and VDD.

While CRST is high, the transmission gate MRN, MRP shorts S to the inverter output, so S starts
every decision at the inverter trip point.

The ports are listed below.

======  ==========  ===============================================================
Port    Direction   Function
======  ==========  ===============================================================
VDD     supply      1.62 to 1.98 V
VSS     supply      ground
IBIAS   input       bias current of 4 uA sunk by the comparator
CBUS    input       current of the selected cell, sunk from this node
CREF    input       node S, current of the reference unit, sunk from this node
CRST    input       reset while high
COUT    output      high when the CBUS current exceeds the CREF current
======  ==========  ===============================================================

2. Sizes
========

The sizes are kept in ``sizes/sky130.tcl``, which the layout generator reads. The schematic holds
the same numbers. Each M7 and M8 unit carries 2 uA. The bias copies are set by the ratios below.

=========  ======================  ====================================================
Branch     Devices                 Current
=========  ======================  ====================================================
Follower   MT against MB           4 uA x (1/8) / (2/2) = 0.5 uA
Cascode    MC against MB           4 uA x (2/2) / (2/2) = 4 uA, into MD (0.42/1)
Mirror     8 M7 units, 8 M8 units  16 uA, 2 uA per unit of 8/2
=========  ======================  ====================================================

The first cut was made by hand and checked with operating points at the corners that bound each
margin. The reasons for the less obvious values follow.

- MF is wide and short (40/0.15) and biased at 0.5 uA, so it works in weak inversion and its VGS is
  as small as the body effect allows. A smaller VGS lowers CBUS at the hot, high-supply corners,
  where M5 would otherwise leave saturation. A cascode out of saturation lets the drains of M7 and
  M8 differ, and the mirror then copies the CBUS current with an error of tens of nA.
- M5 and M6 are 96/1, so their saturation voltage stays near 0.1 V at 125 C.
- MD is 0.42/1 at 4 uA. It places VCASP so that the headroom between CBUS and VDD is shared between
  M7 and M5 at both -40 C and 125 C. The binding case is 125 C and 1.98 V with the fast PMOS.
- The followers M1 and M2 are 0.42/1, so their leakage at 125 C stays far below the 32 nA step.
- The inverter M3, M4 (0.42/4 and 8/0.5) raises the trip point of S toward CBUS, and the first
  output inverter is a copy of it, so COUT changes where S crosses the trip point.

3. Decision time
================

After reset, S must move by about 30 mV before the output inverters switch. The node capacitance of
S is estimated by hand at about 75 fF (the drain of M6 about 20 fF, the gates of M3 and M4 about
50 fF, the followers and the reset switch a few fF). At 32 nA this gives

    t = C x dV / I = 75 fF x 30 mV / 32 nA = 70 ns

which is the same order as the simulated decision times, and well inside the 500 ns limit.

4. Offset
=========

The offset is the input difference I(CBUS) - I(CREF) at which COUT changes state. Its random part is
set by the threshold mismatch between the mirror halves M7 and M8. In the SKY130 model a
pfet_01v8 gets a threshold spread of 5.856 mV um divided by the square root of its gate area, and
no current-factor spread. Each half is 16 fingers of 4/2, or 128 um2, so the two halves differ by

    sigma(dVT) = sqrt(2) x 5.856 mV um / sqrt(128 um2) = 0.732 mV

An M7 finger works at gm/ID = 13.15 /V at tt and 27 C (operating point of the extracted netlist,
and 13.12 /V from the device table at 2 uA in 8/2), so the mirror error and the offset are

    sigma(offset) = 16 uA x 13.15 /V x 0.732 mV = 154 nA

The cascodes M5 and M6 add about 0.4 nA through the output conductance of M7, and the inverter and
the followers act on S as a voltage, which the current balance does not see. The systematic part
comes from the drain voltage difference of the mirror halves and from the leakage of the followers
at 125 C.

5. Layout
=========

The layout is drawn by ``layout/sky130/icomp.tcl`` from the sizes file. The M7 and M8 units are
placed in two rows, ABABABAB over BABABABA, with the cascodes M5 and M6 above them and the logic
row below. A closed n-well ring of n-tap tied to VDD surrounds every device, and a closed substrate
ring of p-tap tied to VSS surrounds the n-well ring. Both rings carry tap diffusion, contacts,
local interconnect and metal1 on every side.

A ring carries no device, so neither LVS nor the testbenches can see a missing or broken ring. The
ring check ``layout/check_rings.py`` reads the built GDS and fails unless each ring is one closed
loop of tap, li1 and metal1 with licon and mcon on every side, encloses every device it must (every
device for the substrate ring, every PMOS for the n-well ring), and is connected through the
metal stack to the net that carries its supply label and to no other label. A missing file, top
cell or layer is a failure. ``make rings`` runs it on the built icomp.

6. Verification
===============

The decision testbench ``benches/decision.sp`` drives CBUS and CREF from ideal current sources
16 nA above and below 16 uA, releases the reset, and then swaps the two. It prints decide_pos_ns,
decide_neg_ns and cbus_v, the lowest CBUS voltage of the run. A decision is the time after which
COUT stays correct up to the end of the 600 ns window, and 601 ns when COUT is wrong at the end.
When CBUS leaves the supply range by more than 0.5 V at any time, the solution is not physical, and
the testbench prints no figure, so the run gives no value and fails. The testbench runs at every
corner of the specification and at 1.62 V and 1.98 V, at -40, 27 and 125 C, on the extracted
netlist.

The offset testbench ``benches/offset.sp`` holds CRST low and ramps the input difference from
-800 nA to +800 nA in 1 ms and back in another 1 ms. Each flip of COUT is placed after the last
sample on its old side of VDD/2 in its half of the ramp. The testbench prints offset_na, the mean
of the rising and the falling flip, so the lag of COUT behind the ramp (about 5 nA each way)
cancels. It prints no figure when COUT does not flip once each way. The stretch row offset_sigma
takes the sigma of 20 mismatch samples at tt.

Two planted faults are run by sign-off. ``tests/faults/mirror_size.patch`` draws the M8 units 20 %
wider in the sizes file and in the schematic, and must fail the decide_neg row at 601 ns.
``tests/faults/guard_ring.patch`` draws both supply loops in metal1 only, without tap diffusion,
contacts or the n-well of the ring. That layout is still clean in DRC and LVS, and ``make rings``
must fail on it with "no closed substrate ring".

7. Results
==========

The figures below are taken from ``signoff run signoff/seg6_sky130.toml`` on commit 9cd179d, run by
``.ci/run`` on 2 cores. Each holds on the extracted netlist over the 30 points of the decision
testbench.

===================  ==========  ==================  ======================  ======
Figure               Limit       Worst               Where                   Unit
===================  ==========  ==================  ======================  ======
decide_pos           500 max     109.4               ss, -40 C, 1.62 V       ns
decide_neg           500 max     136.4               ss, -40 C, 1.62 V       ns
cbus_v               0.70 min    0.888               sf, -40 C, 1.62 V       V
Area                             2134                                        um2
===================  ==========  ==================  ======================  ======

At 125 C and 1.98 V the decisions take 0 ns (positive) and 23.3 ns (negative) at ss, and 0 ns and
19.0 ns at fs. A positive decision of 0 ns means that COUT was already high when the reset was
released and stayed high to the end of the window. The mirror-size fault gives 601 ns on decide_neg
at all 30 points.

The offset figures below are taken on the extracted netlist with the testbench and layout of commit
e085f74. The stretch row is from ``signoff run signoff/seg6_sky130.toml`` on that commit, the
300-sample figure from ``signoff sim signoff/seg6_sky130.toml offset --corner tt --samples 300``,
and the systematic offset from ``signoff sim signoff/seg6_sky130.toml offset --samples 0 --at
vdd=1.62,1.98 --at temp=-40,27,125`` at every corner.

==============================  ===============  ==================================  ======
Figure                          Value            Where                               Unit
==============================  ===============  ==================================  ======
offset_sigma, 20 samples        185.2            tt, 27 C, 1.8 V                     nA
Offset sigma, 300 samples       162.8            tt, 27 C, 1.8 V                     nA
Offset sigma, hand estimate     154              section 4                           nA
Systematic offset               -1.4 to -9.4     worst at ss, 125 C, 1.98 V          nA
==============================  ===============  ==================================  ======

The 300-sample sigma lies 5.7 % above the hand estimate, against a sampling error of 4.1 % for 300
samples, and the 20-sample sigma 20 % above it, against 16 %. The 300-sample mean is 17.9 nA. The
mean of the two flips reads -9.4 nA at ss, 125 C and 1.98 V, 0.6 nA short of the slow limit. A ramp four times
slower gave -10.05 nA and a DC sweep of CBUS on the same netlist gave -9.98 nA (one-off decks, not
committed). The systematic offset therefore reaches the 10 nA budget of the comparator at that
corner. The guard-ring fault fails ``make rings`` with "no closed substrate ring" and "no closed
n-well ring", and the same check passes on the clean icomp in the same sign-off run.
