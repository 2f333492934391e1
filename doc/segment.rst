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
            gate, PMOS mirror MP1, MP2, comparator bias leg MP3, decoupling of
            VBN (MDN) and VCAS (MDC)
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

The feedback inverter of each latch (I2 of the master, I4 of the slave) is a weak keeper of the
logic section, 0.42/1.00 um for both types (KN and KP), against 0.42/0.15 and 0.84/0.15 um for the
forward inverters. While the local clock inverter switches, the NMOS of the forward and of the
feedback gate of the slave conduct together, so MB of the master drives S against F2. With feedback
inverters of the forward size, MB dipped far enough in the first runs of the transfer testbench
that F1 flipped the master through T2, and three of the 63 cells took their code one clock late
("seg6 design review", row B5).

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

3.1 Sign-off testbenches
------------------------

The three testbenches of the sign-off are listed below. Each is a ``[[bench]]`` of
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

The full-scale testbench loads code 0 at 0.1 us and code 63 at 1.1 us and reads both output currents
0.9 us after each edge, when they have settled to within 10 nA. fs_ma is printed twice, once for
IOUTP from code 0 to 63 and once for IOUTN from 63 to 0, and the full_scale row holds both. power_mw
is VDD times the supply current and both output currents at code 63, as if both outputs returned to
VDD.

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

3.2 Characterisation testbenches
--------------------------------

The four testbenches below hold the rows dnl, unit_sigma, unit_sigma_abs, cal_error, settling and
the own rows cal_pos and cal_neg on the schematic. Their runs and the unit-width fault take about
137 CPU minutes, which CI cannot hold beside the sign-off within 60 minutes on two cores ("seg6
CI time budget", section 4). They are therefore ``[[bench]]`` entries of
``signoff/seg6_sky130_char.toml``, which CI does not run, and ``make characterise`` runs them with
``signoff sim``, runs the fault with ``signoff run --only faults``, and holds their figures as
section 5.2 describes. Their rows stay in signoff/pending with the figures of that run.

===============================  ==================================  ========================================
Testbench                        Prints                              Run
===============================  ==================================  ========================================
``benches/transfer.sp``          lsb_ua, cell_ua and dnl_abs_lsb     all 64 codes by the clock, 0.2 us a
                                 (63 each)                           code, at tt
``benches/mismatch.sp``          unit_rel, unit_ua, mean_ua          codes 31 and 32 in each of 40 samples
                                                                     at tt
``benches/sky130/calibrate.sp``  cal_error_na, cal_diff_na,          code 1, then address 0 twice, each time
                                 cal_pos_ns, cal_neg_ns,             after an empty bus, both outputs at the
                                 cell_normal_ua, cell_cal_ua,        window centre, at 22 points
                                 cbus_v
``benches/settling.sp``          settle_ns (twice)                   code 0 to 63, 50 Ohm to VDD from each
                                                                     output, at tt, ss and ff
===============================  ==================================  ========================================

The transfer testbench loads code n on the clock edge at 0.1 us plus n periods of 0.2 us, each bit
changing in the middle of the low phase of the clock, and reads both output currents 10 ns before
the next edge. Each code gives half the difference of the IOUTP and IOUTN currents, so a cell that
moves from one output to the other counts once and the bias current, which neither output carries,
drops out. The LSB is the mean step from code 0 to 63, and each of the 63 steps is printed as the
current of the cell it adds (cell_ua) and as its DNL. An LSB below 8 or above 24 uA prints no
figure. A truncation tolerance of 20 (.option trtol) halves the time points of a run, and at tt the
testbench read a largest DNL of 8.8e-05 LSB with it and periods of 0.2 us, against 1.1e-05 LSB with
the default tolerance and periods of 0.5 us. The device bypass of ngspice (.option bypass) was tried
as well, and it read cell currents up to 1.1 uA off, so no testbench of the segment uses it.

The mismatch testbench loads code 31 and then code 32, 0.5 us apart, and reads both outputs before
each next edge. Code 32 adds cell 31, the last cell of row 3, so every bit of the code changes.
unit_rel is the step of half the output difference over the mean unit, which is the sum of both
output currents over 63, because every cell drives one of the outputs. unit_ua is the step itself.
The plan reads codes 0 and 63 for the mean unit, and the sum of the outputs gives the same from the
two codes that the step needs. The unit_sigma row takes sigma over mean of unit_rel from the 40
samples at tt, and the stretch row unit_sigma_abs the same of unit_ua, which keeps the error of the
reference.

The calibrate testbench holds both outputs at the window centre, (vout_lo + VDD) / 2, which is
1.16 V at 1.62 V, 1.25 V at 1.80 V and 1.34 V at 1.98 V, and loads code 1 in normal mode at
0.1 us. At 1.0 us it enters calibration mode with address 63, which selects no cell, and CRST
high, and address 0 selects cell 0 at 1.1 us. CRST falls T after that (1.3 us, the settling time
of the predictions), and a window of 600 ns follows. A current source beside the cell on CBUS
sinks 32 nA, so the comparator sees the cell 32 nA above the reference unit. CRST rises at the end
of the window, address 63 empties the bus again, the source turns to 32 nA the other way, and
address 0 selects cell 0 at 1.9 us plus T for the second window. The other 62 cells keep the code
1 of their latches throughout, so each keeps one data switch on. cal_pos_ns and cal_neg_ns are the
times after which COUT stays correct to the end of each window, or 601 ns, as on the decision
testbench. The testbench takes steps of at most 1 ns with the default truncation tolerance, which
resolve a ringing of CBUS at tens of MHz, and places no capacitor on CBUS.

The current of cell 0 is read at its cascode M2 through the device's drain current, at 0.9 us in
normal mode and at the end of each settling time in calibration mode. Both other switches of the
cell are off with their sources at V2 and their gates at VSS, so M2 carries what the switch that is
on delivers. Cell 1 stays on IOUTN throughout, and its current is taken off cell 0's at each
reading, which removes a drift of the shared gate lines. With device bypass, a run at tt, -40 C and
1.62 V moved the bare calibration reading by 7 nA against a run without it, and the difference by
0.4 pA. cal_diff_na is the mean of both
calibration readings less the normal one, so the source on CBUS drops out, and cal_error_na is its
magnitude. The readings name the devices of the schematic, so the testbench must read the currents
another way on the extracted segment. CBUS more than 0.5 V outside the supplies in a window prints
no figure. The cal_error row takes the corner's own supply at -40 C and 125 C, and cal_pos and
cal_neg both supply extremes, so the testbench covers 22 points. Sign-off names a point at a
corner's own supply apart from the same point named by its supply, so it makes 30 runs, 8 of
which repeat a point.

The settling testbench loads code 0 at 0.1 us and code 63 at 0.3 us, with each output returning to
VDD through 50 Ohm, and prints for each output the time after the edge from which it stays within
0.1 % of its swing of its value 500 ns after the edge.

4. Results
==========

4.1 Sign-off
------------

The figures below come from ``signoff run signoff/seg6_sky130.toml`` in a run of ``.ci/run`` on a
clean clone of commit 1b4d8ed, pinned to two cores, on the schematic netlist of the segment at every
point of each row. That run was stopped during its last faults, after the spec check and the
cascode-short, dead-bias and mirror-size faults had finished ("seg6 CI time budget", section 1).

===========  ======================  ===============================  ================  ======
Row          Limit                   Worst                            Range             Points
===========  ======================  ===============================  ================  ======
full_scale   0.98784 to 1.02816 mA   1.0097 mA (ff, -40 C, 1.98 V)    1.0082 to 1.0097  20
rout         at least 10 MOhm        14.45 MOhm (ff, -40 C, 1.62 V)   14.45 to 24.37    20
powerup      at most 20 us           10 us (ss, -40 C and ff, 125 C)  10                2
power        stretch                 2.2099 mW (ff, 125 C, 1.98 V)    1.7263 to 2.2099  20
===========  ======================  ===============================  ================  ======

Both outputs give the same full scale within 0.09 uA at every point. The least output resistance
lies in the first step of the grid above vout_lo (0.705 V to 0.706 V in the middle of that step)
at all 20 points, and is lowest at -40 C, where M2 comes near the edge of saturation. The
full-scale current settles within 1 % by the end of the supply ramp at both corners, so the bias
starts with the supply and adds no delay of its own. The power rises at 125 C by up to 4.9 % above
the hand value of section 5.2, which is the leakage of the logic. The CI run of commit 9e84401,
before the driver of M3R and the keepers, gave the same output resistance and power-up figures, a
full scale of up to 1.0098 mA and 2.2279 mW of power at ff, 125 C and 1.98 V.

A second simulation holds the output-resistance figure at fs, -40 C and 1.62 V, where the
testbench reads 17.46 MOhm over 0.700 to 0.709 V. A transient on the same netlist that loads code 1
and holds IOUTP at 0.7000 V and then at 0.7092 V for 200 us each gives 17.13 MOhm, 1.9 % lower.

4.2 Characterisation
--------------------

The figures below come from ``signoff sim signoff/seg6_sky130_char.toml`` on the schematic netlist,
run on eight cores of this machine, as ``make characterise`` runs it. The rows cal_error, cal_pos
and cal_neg come from a run of the calibrate testbench alone on the tree of this release, with CF in
the comparator and four runs at once. The other rows come from the run of the transfer, mismatch
and settling testbenches with five runs at once on the segment with the keepers of section 2.1 and
the comparator without CF. Those three testbenches hold the segment in normal mode, where no cell
is selected on CBUS, and were not run again. All rows are met on the schematic as the testbenches
run them, and cal_error only with both outputs at the window centre. A copy of the calibrate
testbench with both outputs at vout_lo, run by ``signoff sim`` at all 30 points on a clone of
commit 2a244e1 with five runs at once, gave cal_error of 4.54 to 25.8 nA at the 10 points of the
row, past 16 nA at ff, -40 C and 125 C, 1.98 V (25.8 and 16.7 nA) and at fs, -40 C, 1.98 V
(23.0 nA), and 15.5 and 11.6 nA at tt, -40 C and 125 C, 1.80 V. Its cal_pos and cal_neg were
40.3 and 45.3 ns at most, as at the window centre.

==============  ======================  ======================================  ====================  =========
Row             Limit                   Worst                                   Range                 Points
==============  ======================  ======================================  ====================  =========
dnl             at most 0.05 LSB        8.8e-05 LSB (tt)                        7.5e-09 to 8.8e-05    63 codes
unit_sigma      at most 1.0 %           0.832 % (tt, 40 samples)                                      40
unit_sigma_abs  stretch                 0.850 % (tt, 40 samples)                                      40
cal_error       at most 16 nA           1.65 nA (sf, -40 C, 1.62 V) with both   0.007 to 1.65 at the  10
                                        outputs at the window centre; 25.8 nA   centre, 4.54 to 25.8
                                        (ff, -40 C, 1.98 V) with both at        at vout_lo
                                        vout_lo
cal_pos         at most 500 ns          40.3 ns (ss, -40 C, 1.62 V)             0 to 40.3             20
cal_neg         at most 500 ns          45.3 ns (ss, -40 C, 1.62 V)             0 to 45.3             20
settling        stretch                 16.0 ns (ss)                            3.2 to 16.0           3
==============  ======================  ======================================  ====================  =========

The 63 cells step by 16.014 to 16.015 uA at tt, so the schematic has no systematic DNL that the
testbench resolves. Two further runs of the transfer testbench by ``signoff sim`` at ss, -40 C and
1.62 V and at ff, 125 C and 1.98 V, the extremes of the latch timing, gave steps of 16.003 to
16.004 uA and 16.022 to 16.023 uA, with every cell on at its own code. The mean unit of the 40
samples is 16.027 uA with a spread of 0.85 %, and unit_rel spans 0.984 to 1.015.

CBUS lies at 0.88 V (sf, -40 C, 1.62 V) to 1.53 V (fs, 125 C, 1.98 V) at the end of each settling
time, with the outputs at the window centre or at vout_lo. V2 of cell 0 follows the node that its
closed switch reaches, the output in normal mode and CBUS in calibration mode, so the output
resistance of the cell turns CBUS less the output into a difference of current. With both outputs
at the window centre, cell 0 delivers 2.04 nA less in calibration mode than in normal mode at ff,
-40 C and 1.62 V, and up to 0.42 nA more at 1.98 V, where CBUS sits higher. With both at vout_lo
(0.70 V), it delivers more in calibration mode at every point. At ff, -40 C and 1.98 V, the
0.61 V from the output to CBUS over 25.8 nA gives 23.6 MOhm, within the 14.45 to 24.37 MOhm that
section 4.1 gives as the least output resistance of its 20 points, as a mean over a range above
vout_lo should lie.

A decision of 0 ns means that COUT was already on the correct side when CRST fell, and stayed
there. The slowest decisions, 32 to 45 ns, come at tt, ss and sf at -40 C and 1.62 V. Each output
settles to 0.1 % within 16 ns of the clock edge at all three corners.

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
rout_min_mohm          the tool's least output resistance at the same point, each     25 %
                       of 20 points
fs_ma                  63 units of IREF, each scaled by the W/L of the cell device    2 %
                       over the IREF unit's, every value of every point
power_mw               VDD times the currents of the cells and the bias, every        10 %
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

After the characterisation runs, ``make characterise`` holds their figures as listed below through
``tests/run.tcl characterise``, and ``cellsizer characterise sky130`` prints the same comparisons.

===============  ================================================================  ================
Figure           Compared with                                                     Band
===============  ================================================================  ================
unit_rel         sigma/I of the cell device by the relation with VGS - VT of the   25 %
                 table (thesis form), over the sigma/mean of the 40 samples; the
                 form with 2 ID/gm, which the sizing uses, is printed beside it
cal_diff_na      the tool's cal_error at the same point, at each of 20 points      30 % or 2 nA
cell_ua          the DNL of the code with the largest printed DNL, again by hand   0.001 LSB
                 from the printed cell currents, whose mean is the LSB; the LSB
                 against 63 units of IREF by the sizes                             2 %
===============  ================================================================  ================

In the characterisation run of section 4.2 every comparison passed. The thesis form gives 0.958 %
with VGS - VT of 0.101 V, 1.151 times the 0.832 % of the samples, and the gm/ID form 0.796 % with
2 ID/gm of 0.122 V, 0.957 times. A 40-sample sigma has a relative error of about 11 %, so the run
does not tell the two forms apart. The predicted cal_error and the testbench agree within 0.02 nA
at ff, -40 C and 1.62 V, where both are largest (-2.06 and -2.04 nA). At 1.98 V the testbench gives
+0.07 to +0.42 nA against -0.06 to -0.97 nA predicted, within the 2 nA floor, and the farthest point
is fs, -40 C, 1.98 V (gap 1.38 nA). The ten runs at the corners' own supplies are counted apart,
because the predictions hold 1.62 and 1.98 V only. The DNL by hand equals the printed one within
1e-6 LSB, and the LSB lies 0.09 % above the hand unit of 16 uA.

A copy of the predictions with cal_error doubled fails at fs, -40 C and 1.62 V, one with cal_error of
the other sign at ff, -40 C and 1.62 V, and a thesis form without the factor 4 (0.52 of itself)
fails the band.
A copy with cal_error halved passes, because the 2 nA floor lies above most predictions, and that
case is a listed miss. The DNL hand check and the sigma spread are held by cases of
``tests/test_segproof.tcl`` on hand-written runs: values just past each band in both orders, too
few samples, two values a sample, and a transfer run with a code missing.

6. Faults
=========

Three faults of the segment are planted as patches of the generator. Each build draws the
schematics again and rebuilds the netlists, and sign-off must find its row failing. The cascode
short and the dead bias are entries of ``signoff/seg6_sky130.toml``, and the unit-width fault of
``signoff/seg6_sky130_char.toml``, which ``make characterise`` runs outside CI.

=============================  =========================================  ==========================
Fault                          Patch                                      Caught by
=============================  =========================================  ==========================
``cascode_short.patch``        V2 of slice 0, the cell that code 1 turns  rout, 0.58 to 0.95 MOhm at
                               on, joined to its V1, so the cell sinks    all 20 points
                               through M1 alone
``dead_bias.patch``            the copy unit drains the PMOS diode        powerup, 41 us at both
                               through a cascode on VCAS                  corners
``unit_width.patch``           both halves of the cell that code 21 adds  dnl, 0.115 LSB at code 21
                               (M1A_20 and M1B_20) 10 % narrower          (tt)
=============================  =========================================  ==========================

The figures of the first two are those of the same CI run, and that of the unit-width fault comes
from ``signoff run signoff/seg6_sky130_char.toml --only faults`` on the tree of this release. By
hand, a cell of 0.9 units against an LSB of (62 + 0.9) / 63 units gives a DNL of -0.0986 LSB. The
run gives 0.115 LSB in magnitude, because the narrow cell carries 14.14 uA against 16.015 uA of the
others, 11.7 % less, which is more than its width alone takes away. With the dead bias, VCAS rested
at 0.17 V and IREF at VDD, and IOUTP carried 1.5 nA at 40 us at ss, -40 C (a run of the power-up
testbench on a generated copy, read by hand). The layout half of the cascode-short fault comes with
the slice layout.

7. Not built yet
================

The layouts of the slice, the array with its dummy ring, the bias, the decoder and the segment are
the next step, so full_scale, rout and powerup stay open for their extracted netlists in
signoff/pending, and the area row has no figure. The rows dnl, unit_sigma, cal_pos and cal_neg are
met on the schematic by the characterisation testbenches, and cal_error with both outputs at the
window centre only (section 4.2). These testbenches run outside CI, so the rows stay open as well
until the plan's CPU table is revised (plan:budget:characterise). The calibrate testbench reads
the cell currents at devices of the schematic, and needs another reading on the extracted segment.
