==============================
seg6 segment schematic, SKY130
==============================

1. Design
=========

``seg6`` is the 6-bit unary segment: 63 unit cells of 16 uA, the calibration reference unit, the
bias, the row-column decoder and the current comparator ``icomp``. On SKY130 it exists as xschem
schematics drawn by the sizing tool from ``sizes/sky130.tcl``. The layout is the next step, so every
row of the specification is held on the schematic netlist in this release. The SG13G2 segment is
drawn with its regulated cells and is not built yet.

The cells of the segment are listed below. The device counts are the entries of each schematic,
and the instances count each unit of a device of m units, as the kit's mismatch model needs
("Sizing tool, SKY130 and SG13G2", section 5.1).

==========  =====================================================================  =======  =========
Cell        Contents                                                               Devices  Instances
==========  =====================================================================  =======  =========
slice       cascode M2, data switches M4 and M5, calibration switch M3A, local     48       51
            decode gate, master-slave latch and three skewed output stages
array       both halves of the 63 cell devices M1, of the IREF unit (MR1), of the  134      398
            calibration reference unit (MQ1) and of the copy unit (MC1), and the
            VCAS diode (MCAS, MCASB)
bias        IREF cascode MR2, reference path MQ2 and M3R with the driver of its    12       36
            gate, PMOS mirror MP1, MP2, comparator bias leg MP3, decoupling of VBN
            (MDN) and VCAS (MDC)
decoder     row and column decoders of three bits each                             200      200
icomp       the comparator ("icomp current comparator")                            23       37
seg6        63 slices, the array, the bias, the decoder and icomp                  0        3884
==========  =====================================================================  =======  =========

The ports of ``seg6`` are those of the plan. IREF is the gate line VBN of every array device, into
which the reference current flows through the cascode MR2.

=========  =========  ==============================================================================
Port       Direction  Function
=========  =========  ==============================================================================
VDD, VSS   supply     1.62 to 1.98 V
IREF       inout      16 uA reference current sunk by the block
D[5:0]     input      code in normal mode, address of the cell under calibration in calibration mode
CLK        input      loads the latches on the rising edge
CAL        input      calibration mode when high
CRST       input      comparator reset when high
COUT       output     high when the selected cell's current exceeds the reference
IOUTP      inout      sinks the current of the cells that are on
IOUTN      inout      sinks the current of the cells that are off
=========  =========  ==============================================================================

2. Cells
========

2.1 Slice
---------

A slice holds the part of a unit cell above M1: the cascode M2 between V1 and V2, the data switches
M4 (to IOUTP) and M5 (to IOUTN) and the calibration switch M3A (to CBUS). M1 of the cell sits in the
array, and V1 is a port. V2 is a port as well, so that a testbench can read it and the cascode-short
fault can join it to V1.

The local gate of cell (r, c) sees the row lines T (row code above r) and H (row code equal to r) of
its row and the column lines CT and CH of its column. An AOI21 gate forms NON, the inverse of
ON = T + H CT, and a NAND3 forms NSC, the inverse of SC = H CH CAL. A master-slave latch of
transmission gates with a local clock inverter loads NON on the rising edge of CLK and holds ON on
its slave node S and NON on SB. GP and GN are driven by NAND2 gates followed by the skewed
inverters of the latch section of the sizes file (PMOS 0.52/0.15, NMOS 0.52/4), so that a rising
switch gate leads the falling one, and G3 by a skewed inverter of NSC.

The switch gates follow from these nodes as listed below. ON and SC never hold together, because
SC needs the column code equal to c and ON with H needs it above c.

=======  =====================  ===========================================================
Gate     Function               State
=======  =====================  ===========================================================
GP       S NSC                  on while the cell is on and not selected
GN       SB NSC                 on while the cell is off and not selected
G3       SC                     on while the cell is selected in calibration mode
=======  =====================  ===========================================================

In normal mode exactly one data switch of every cell is on. In calibration mode the selected cell
has only M3A on, and every other cell keeps the data switch of its thermometer state on, as the
plan requires, so no V2 falls to ground. The selection follows D and CAL at once, while the data
switches follow the clock.

2.2 Array
---------

The array holds every device of the unit size: M1A_k and M1B_k of cell k for k from 0 to 62 with
their drains on V1_k, and the halves of the IREF unit (drain R1), the calibration reference unit
(drain Q1) and the copy unit (drain PD), all with their gates on VBN. The two stacked devices of
the VCAS diode sit in it as well. The dummy positions and the common-centroid placement belong to
the layout.

2.3 Bias
--------

IREF flows into VBN through the cascode MR2 on the IREF unit, which forms the low-voltage cascode
diode of the plan. The copy unit drains the PMOS diode MP1 directly, with no cascode, so it conducts
while VCAS is still 0 V. MP2 feeds the VCAS diode, and MP3 feeds IBIAS of the comparator with
4 uA, the bias_current target of the sizing, at a quarter of the width of MP1 (two units of
5.36/0.7 um against nine of 4.76/0.7 um). The calibration reference path is MQ2 on the reference
unit and M3R, which drains CREF, node S of the comparator. The gate of M3R is driven from CAL
through an inverter and an output stage of the slices' kind, so it rises to VDD like G3 of the
selected cell whatever level CAL comes at. MDN and MDC are four units each of the cell device,
with their gates on VBN and VCAS and drain, source and bulk on VSS.

2.4 Decoder
-----------

Each three-bit half (D[5:3] for the rows, D[2:0] for the columns) drives 7 thermometer lines xT0
to xT6, where xTn is high while its code exceeds n, and 8 one-hot lines xH0 to xH7. The
thermometer lines are NOR3, NOR2, AOI21, a buffer of the top bit, OAI21, NAND2 and NAND3 gates
with an inverter each, and every one-hot line is a NOR3 of the bits or their inverses. Slice k
takes the lines of row k / 8 and column k % 8. The thermometer inputs of row 7 and of column 7
would take lines that never rise, so they are held at VSS. Cell 63 would be row 7 and column 7 and
does not exist, so address 63 selects no cell.

2.5 Generator
-------------

``cellsizer xschem sky130`` (``make schematics``) draws ``slice``, ``array``, ``bias``,
``decoder`` and ``seg6`` with their symbols into ``xschem/sky130`` from the sizes file, beside
writing the sizes into the drawn cells ``icomp`` and ``unit``. Each generated file names the
command in a note. The logic devices take the logic section of the sizes file, 0.42/0.15 um NMOS
and 0.84/0.15 um PMOS, the slice devices the unit and latch sections, and the array and bias
devices the unit and bias sections. The comparator bias leg, the decoupling devices and the logic
entries are written by ``cellsizer size`` with the rest of the sizes. The netlist of ``seg6`` is
built by xschem with the project's kit folder on the symbol path, and holds every cell below it.

The size check holds every device of the segment cells against the entry that the generator gives
it, so a schematic edited by hand or a sizes file changed without a new drawing fails ``make
sizes``. A test holds the committed schematics against the generator's output, and a second run
changes no byte.

3. Testbenches
==============

The three testbenches of this step are listed below. Each is a ``[[bench]]`` of
``signoff/seg6_sky130.toml`` on the seg6 netlist and runs at every corner of the specification at
both supply extremes and at -40 C and 125 C, except the power-up testbench, which runs at ss, -40 C
and ff, 125 C.

==============================  =========================  ==================================================
Testbench                       Prints                     Run
==============================  =========================  ==================================================
``benches/fullscale.sp``        fs_ma (twice), power_mw    codes 0 and 63, both outputs at the window centre
``benches/rout.sp``             rout_min_mohm,             code 1, IOUTP from 40 mV below vout_lo to VDD
                                rout_vout_v
``benches/sky130/powerup.sp``   powerup_us,                code 63, VDD from 0 V in 10 us, IREF from a PMOS
                                powerup_final_ma,          mirror on the same supply
                                powerup_units
==============================  =========================  ==================================================

Every testbench loads the latches through the clock in a transient. A node set on the two slave
nodes of each of the 63 latches made each Newton iteration of the segment 8.4 times slower (33.2 s
against 4.0 s of device loading for the same 203 iterations), and a profile showed most of that
time in a loop over every node for each node set. Each point of a DC sweep also took as many
iterations as the operating point itself, 29 for the segment. In one run at fs, -40 C and 1.62 V
the node sets did not even hold: the operating point left the latch of cell 0 off. The operating
point before the first clock edge leaves the latches in any state, and the first edge loads the
code.

The full-scale testbench loads code 0 at 0.1 us and code 63 at 1.1 us and reads both output
currents 0.9 us after each edge, when they have settled to within 10 nA. fs_ma is printed twice, once for IOUTP from code 0 to 63 and once
for IOUTN from 63 to 0, and the full_scale row holds both. power_mw is VDD times the supply current
and both output currents at code 63, as if both outputs returned to VDD.

The output-resistance testbench loads code 1, which turns on cell 0, and then raises IOUTP in one
ramp that passes vout_lo at 100 us and reaches VDD 1 ms later. At that slope the charge of the
output capacitance adds a nearly constant current, which no difference of the currents sees. The
ramp has a corner of unchanged slope at vout_lo, where the solver places a time step, and the run
is read on a grid of 10 us, so every step of the grid lies inside the window and spans 9 to 13
mV. rout_min_mohm is the least rise of the output voltage over the rise of the IOUTP current among
the steps from vout_lo to VDD, and rout_vout_v is the middle of that step. A step whose current
rises by 1 fA or less is no candidate. A cell that sinks less than 8 or more than 24 uA at vout_lo,
or a ramp with no candidate, prints no figure, so the run gives no value. Slopes taken between the
unequal steps of the solver right after a corner of the ramp gave a few MOhm from currents of
picoamperes, which is why the grid is used. The output resistance rises steeply above vout_lo, so
the first step reads 0.8 to 3.4 % above the slope at vout_lo itself that a DC sweep of 0.5 mV steps
gives ("seg6 design review", row H3).

The power-up testbench raises VDD, the input of the PMOS mirror that makes IREF, and both outputs
from 0 in 10 us, with D held at VDD and a clock of 2 us whose high level follows VDD. The final
current is IOUTP at 40 us. powerup_us is the time after which IOUTP stays within 1 % of it.
powerup_units is the final current over 63 times the IREF of that moment, which the testbench
measures through a 0 V source. A final current more than 2 % from 63 units gives 41 us, the mark of
a bias that did not start or started wrong. While the bias is still off, the V1 and V2 nodes float,
and Newton needed about 30 iterations a time step, so the testbench places 1 TOhm from every node
to ground, which carries 1.6 pA at VDD. The own row powerup holds powerup_us at 20 us or less.

4. Results
==========

The figures below come from ``signoff run signoff/seg6_sky130.toml`` in the CI run of a clean clone
of commit 9e84401, pinned to two cores, on the schematic netlist of the segment at every point of
each row. The driver of M3R and the IREF check of the power-up testbench were added after that
run. M3R is off in normal mode, and a ``signoff sim`` of the power-up testbench on the working tree
with the check gave powerup_units of 1.0002 at ss and 1.0014 at ff, with powerup_us still 10 us.

===========  ======================  ===============================  ================  ======
Row          Limit                   Worst                            Range             Points
===========  ======================  ===============================  ================  ======
full_scale   0.98784 to 1.02816 mA   1.0098 mA (ff, -40 C, 1.98 V)    1.0082 to 1.0098  20
rout         at least 10 MOhm        14.45 MOhm (ff, -40 C, 1.62 V)   14.45 to 24.37    20
powerup      at most 20 us           10 us (ss, -40 C and ff, 125 C)  10                2
power        stretch                 2.2279 mW (ff, 125 C, 1.98 V)    1.7263 to 2.2279  20
===========  ======================  ===============================  ================  ======

Both outputs give the same full scale within 0.14 uA at every point. The least output resistance
lies in the first step of the grid above vout_lo (0.700 to 0.709 V at 1.62 V and 0.700 to 0.713 V
at 1.98 V) at all 20 points, and is lowest at -40 C, where M2 comes near the edge of saturation.
The full-scale current settles within 1 % by the end of the supply ramp at both corners, so the
bias starts with the supply and adds no delay of its own. The power rises at 125 C by up to 5.7 %
above the hand value of section 5.2, which is the leakage of the logic.

A second simulation holds the output-resistance figure at fs, -40 C and 1.62 V, where the
testbench reads 17.46 MOhm over 0.700 to 0.709 V. A transient on the same netlist that loads code 1
and holds IOUTP at 0.7000 V and then at 0.7092 V for 200 us each gives 17.13 MOhm, 1.9 % lower.

5. Own checks
=============

5.1 Decoder
-----------

``cellsizer decoder sky130`` (``make decoder``, and a test of ``make test``) holds the decoder and
the slice logic of the built netlist at all 64 codes in both modes. It simulates the decoder
subcircuit with the code counting up once, 50 ns a code, and reads every line at the end of each
code. It simulates one slice through all 32 states of its inputs T, H, CT, CH and CAL, each loaded
by a rising clock edge, and reads GP, GN and G3. Both runs use the tt section at 1.8 V, and a level
between 10 % and 90 % of the supply fails. The wiring of each slice to the decoder lines is read
from the seg6 subcircuit, and the slices must be XS0 to XS62, named by their place in the code
order. The check then requires the following at every code and address.

* In normal mode, code k turns on exactly the cells 0 to k - 1, each with exactly one data switch
  on and its calibration switch off.
* In calibration mode, address a selects cell a alone, with both of its data switches off, and it
  is the cell that code a + 1 adds. Every other cell keeps exactly one data switch on.
* Address 63 selects no cell.

The tests swap the column lines of two slices, move a slice to the wrong one-hot line, float an
input, rename and remove a slice, clock a slice from CAL, stick one decoder line at one code, drive
GP from the wrong gate in a netlist copy and simulate it, and place both data switches on or a data
switch on beside the selected calibration switch. Each must fail, and the built netlist must pass.
A missing or garbled netlist and a level 1 mV past either threshold into the band between them are
refused. A further test holds the switch gates of the slice run within 0.3 V of the rails, and is
a listed miss ("seg6 design review", row H4).

5.2 Predictions and hand values
-------------------------------

After the sign-off run, ``make compare`` holds the segment's figures as listed below, and
``cellsizer compare sky130`` prints the same comparisons.

=====================  =============================================================  ==========
Figure                 Compared with                                                  Band
=====================  =============================================================  ==========
rout_min_mohm          the tool's least output resistance at the same point, each    25 %
                       of 20 points
fs_ma                  63 units of IREF, each scaled by the W/L of the cell device   2 %
                       over the IREF unit's, every value of every point
power_mw               VDD times the currents of the cells and the bias, every       10 %
                       point
=====================  =============================================================  ==========

In the CI run of commit 9e84401 every comparison passed. The tool's least output resistance reads
0.789 (sf, -40 C, 1.62 V) to 0.908 (ss, 125 C, 1.98 V) of the testbench's at the 20 points, low at
every point as on the lone unit cell ("Sizing tool, SKY130 and SG13G2", section 3.5). The full
scale lies 0.02 % to 0.17 % above 1.008 mA, and the power 0.10 % (ss, -40 C, 1.62 V) to 5.70 % (ff,
125 C, 1.98 V) above the hand value.

The hand currents are the 63 cells, IREF, the copy unit, the VCAS leg, the comparator bias and
its two copies inside the comparator (MC and the follower bias MT), each from the W/L ratios of its
mirror. On the committed sizes they are 1008, 16, 16, 16, 4.004 and 4.504 uA, 1064.51 uA in all,
so the hand power is 1.7245 mW at 1.62 V and 2.1077 mW at 1.98 V. The leakage of the logic at
125 C is left out, and the band of 10 % holds it. Copies of the predictions moved by 2 and by 1/2,
and cells twice as wide in the sizes, must fail their comparisons.

6. Faults
=========

Two faults of the segment are planted as patches of the generator. Each build draws the
schematics again and rebuilds the netlists, and sign-off must find its row failing.

=============================  =========================================  ==========================
Fault                          Patch                                      Caught by
=============================  =========================================  ==========================
``cascode_short.patch``        V2 of slice 0, the cell that code 1 turns  rout, 0.58 to 0.95 MOhm at
                               on, joined to its V1, so the cell sinks    all 20 points
                               through M1 alone
``dead_bias.patch``            the copy unit drains the PMOS diode        powerup, 41 us at both
                               through a cascode on VCAS                  corners
=============================  =========================================  ==========================

The figures are those of the same CI run. With the dead bias, VCAS rested at 0.17 V and IREF at
VDD, and IOUTP carried 1.5 nA at 40 us at ss, -40 C (a run of the power-up testbench on a
generated copy, read by hand). The layout half of the cascode-short fault comes with the slice
layout.

7. Not built yet
================

The layouts of the slice, the array with its dummy ring, the bias, the decoder and the segment are
the next step, so full_scale, rout and powerup stay open for their extracted netlists in
signoff/pending, and the area row has no figure. The transfer, mismatch, calibrate and settling
testbenches come with the next issue of the segment.
