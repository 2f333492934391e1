==================
seg6 design review
==================

This document lists the failing cases that were found in reviews of the architecture, each with its
fix and the test or run that covers it. Rows marked not built yet are held in signoff/pending until
their test or run exists.

1. Findings
===========

Rows R1 to R10 were found before any design work by working concrete cases with single-device
operating points from the kits. Rows R11 to R15 were found in the review of the changes after the
first cell, on small ngspice decks of the icomp schematic and an estimated unit cell. Rows S1 to S4
were found later by reading the architecture and the specification, and nothing was simulated for
them. Rows C1 to C4 were found while the comparator sizing was built, on ngspice runs of the sized
comparators. Row C5 was found by a random draw of 10 device faults on the extracted SKY130 icomp,
row C6 by the offset testbench without mismatch on the SG13G2 schematic, and row C7 by a CACE run of
the unit cell. Rows B1 to B4 were found while the SKY130 segment schematic and its testbenches were
built, on ngspice runs of the whole segment, row B5 by the transfer testbench of the segment, and
rows H1 to H4 by one fresh reviewer who read the specification, the architecture and the changes of
that step, and ran reduced decks of the segment netlist. Rows R16 to R18 were found by one fresh
reviewer of the regulated cascode that the plan gave the SG13G2 cell, who read the requirements and
the changed plan. Rows R19 to R26 were found by one fresh reviewer of the bias that closes the loop
on VBA in place of a mirror, who read the requirements and the plan with that change and ran ngspice
decks of one cell with 63 lumped cells on the same bias. Rows G1 to G3 were found while the
regulated SG13G2 cell was built, on the tool's budget and on the unit-cell deck of ``cellsizer prove
sg13g2``. Row F1 was found on the segment by a calibration step at steps of 0.5 ns, and row F2 by a
copy of the calibrate testbench with both outputs at vout_lo. This release builds the comparator
icomp of both kits, laid out and extracted on SKY130 and at schematic level on SG13G2, the unit-cell
schematics of both kits, the SKY130 segment at schematic level, and the device tables, the kit
constants, the mismatch relation, the unit-cell sizing with the regulated SG13G2 cell and its
booster bias, the comparator sizing and the schematic, segment and CACE writers of the tool for both
kits. The runs that exist are those of ``signoff run`` on both configurations (DRC, LVS and
extraction of the SKY130 icomp, the decision and cell-change testbenches at 30 points each, the
offset testbench at 20 mismatch samples and at 20 points without mismatch, the full-scale and
output-resistance testbenches of the segment at 20 points each and its power-up testbench at two,
the mirror-size, cascode-unit, cascode-short and dead-bias faults, and the ring check on the clean
and the guard-ring fault copy), the table, mismatch, sizing, netlist size and decoder checks of
``make test``, ``cellsizer sigma`` on the clean and the factor-4 fault copy, ``cellsizer prove`` on
the sized unit cell of both kits, the CACE datasheets of both kits on the schematic netlists, and
``make compare`` on the sign-off results ("Sizing tool, SKY130 and SG13G2", sections 3 to 5, and
"seg6 segment schematic, SKY130"). Section numbers refer to the architecture. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 31 8 31 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - R1. Headroom was budgeted at -40 C alone. At ss, 1.62 V and 125 C with IOUTP at 0.70 V, M2
       keeps only 10 mV above its saturation voltage and the output resistance falls to 3.4 MOhm
       (0.8 MOhm on SG13G2).
     - high
     - Every budget line is taken at its own worst point, and the bias keeps V1 inside a window
       that is open at both -40 C and 125 C (sections 2, 3 and 7).
     - Partly. ``cellsizer size`` takes every budget line at its own worst point over 20 points a
       kit and places V1 inside its window at both temperatures. A test on the committed reduced ss
       tables, with the two temperatures given in both orders, refuses M1 and M2 sized for 0.25 V
       and 0.15 V of overdrive at -40 C and names the shortfall in volts at ss, 125 C. The sized
       SKY130 cell keeps at least 10 MOhm at all 20 points in the unit-cell proof. The rout row of
       the segment is pending, and the SG13G2 cell misses 10 MOhm ("Sizing tool, SKY130 and
       SG13G2", section 3.6).
   * - R2. A diode-connected PMOS input put CBUS at 0.36 V at 1.62 V, below vout_lo. The selected
       cell then sent 100 nA less to the comparator than to IOUTP, which the decide rows cannot
       see because they drive icomp from ideal sources.
     - high
     - The mirror gate is driven from CBUS through an NMOS source follower, which holds CBUS
       between vout_lo and the saturation limit of M5 and M7. The binding row cal_error (16 nA at
       most) was added (sections 5 and 8).
     - Partly. The project's own row cbus_floor holds cbus_v, the lowest CBUS voltage inside the
       decision windows, at or above vout_lo at all 30 points, on the extracted SKY130 icomp and
       on the SG13G2 schematic. ``make compare`` holds the predicted CBUS of the tool against
       cbus_v at 20 points of each kit within 50 mV, and a copy moved by a factor of 2 fails. The
       SKY130 calibrate testbench gives cal_error of at most 1.65 nA at all 10 points on the
       schematic with both outputs at the window centre, past 16 nA at vout_lo (row F2), with CBUS
       at 0.88 V or more, and runs outside CI (row B2); the row stays pending for that and for the
       layout ("seg6 segment schematic, SKY130", section 4.2).
   * - R3. The CI budget left out runs, one of the six faults and most of the SG13G2 cost, and
       decks that load the whole SKY130 library spent 8 s a run on models. The plan came to about
       142 CPU minutes, or 71 minutes on 2 cores against the 60-minute limit.
     - high
     - The budget was rebuilt with every run and all six faults. Operating-point testbenches
       solve all their points in one run, faults rebuild only the touched cell, the offset
       stretch row takes 20 samples, and decks load only the corner section (section 11).
     - Partly. On one core an offset run took 5.8 s against the 20 s ceiling of the stretch
       testbenches, and a decision run 7.7 s against its 10 s ceiling (first sample and first
       point of the sign-off run on commit e085f74). The whole budget is not measured yet, because
       most testbenches are not built. The run of .ci/run pinned to 2 cores within 50 minutes is
       pending.
   * - R4. The mismatch relation needs Pelgrom pair constants, while a per-instance spread is
       smaller by the square root of 2. The prediction then reads 0.71 of the true sigma/I, and
       M1 gets half the area it needs.
     - medium
     - A_VT and A_beta are pair constants. M1 is sized for 0.8 %, so that a 40-sample estimate
       stays below the 1.0 % row with 99 % probability (section 7).
     - Partly. ``cellsizer constants`` extracts pair constants on both kits, and the extracted
       A_VT of every shape lies within 7.9 % of the kit's per-instance parameter times sqrt(2)
       ("Sizing tool, SKY130 and SG13G2", section 2.2). ``cellsizer sigma`` holds the prediction
       of a 16 uA source against 200 instances within 25 % on both kits for nmos and pmos (ratios
       1.018 to 1.112 with VGS - VT, 0.973 to 1.018 with the overdrive taken as 2 ID/gm), and the
       factor-4 fault moves the ratios to 0.487 to 0.576, which the [[fault]] vt_factor catches. The
       sized M1 of both kits is held against 200 instances of its two halves ("Sizing tool, SKY130
       and SG13G2", section 3.5). The segment's own mismatch run is pending.
   * - R5. Sizes passed as symbol parameters did not reach the netlists, because a placed xschem
       instance keeps its template value. When M1 grows from 4 to 4.4 um, the netlist keeps 4 um
       and LVS fails on SKY130.
     - medium
     - The sizes file is the single source, and the tool writes plain numbers into every device
       instance. A check fails on a netlist size more than 0.5 % off the sizes file (section 7).
     - ``cellsizer xschem`` writes the sizes into the icomp and unit schematics of both kits, and
       ``make sizes`` holds every built netlist against the sizes file ("Sizing tool, SKY130 and
       SG13G2", section 5). ``tests/test_xschem.tcl`` netlists a schematic copy with the width of
       M2 edited by 2 % after writing, and the check fails on it.
   * - R6. The predicted compliance edge had nothing to compare with. On SKY130 at tt the edge is
       near 0.55 V, and the rout testbench starts at 0.70 V.
     - medium
     - A separate compliance sweep from 0.3 V prints the output voltage at which the output
       resistance falls to 10 MOhm (section 8).
     - ``cellsizer prove`` sweeps the output of the sized unit cell from 0.3 V to VDD at tt and the
       two extreme corners on both kits and holds the edge against the prediction within 50 mV.
       A test moves the prediction by 60 mV either way, and each copy must fail. The SKY130 edges
       lie 15 to 32 mV above the swept ones ("Sizing tool, SKY130 and SG13G2", section 3.5), so
       the copy 60 mV lower passes and is a listed miss.
   * - R7. Three inversions made COUT low when the cell exceeds the reference. An oversized M8
       always reads the cell as larger, so a mirror fault named on decide_pos is never caught. A
       fallback taken from a failed measure also voids the run.
     - medium
     - COUT is high when the cell exceeds the reference, and the mirror fault names decide_neg.
       The decision window is 600 ns, and a scan of the COUT vector gives the 601 ns fallback
       (sections 1, 8 and 11).
     - The decide_pos and decide_neg rows on the clean extracted icomp at 30 points, and the
       mirror-size fault (``tests/faults/mirror_size.patch``) caught by decide_neg.
   * - R8. A circuit fault planted in one view could miss its row or break LVS. A width cut in one
       half of a unit gives 0.049 LSB against the 0.05 LSB limit, and a cascode short in a slice
       that code 1 leaves off does not move rout.
     - medium
     - Each circuit fault patches the schematic and the layout generator together, cuts both
       halves of one unit, and shorts the slice that code 1 turns on (section 11).
     - Partly. The cascode-short fault joins V2 of slice 0, the cell that code 1 turns on, to its
       V1 in the segment generator, and the rout row on the schematic reads 0.58 to 0.95 MOhm at
       all 20 points with it (CI run of commit 9e84401). Its layout half, the unit-width fault and
       the extraction of each fault copy are not built yet. The mirror-size fault is caught by
       decide_neg.
   * - R9. Follower leakage at 125 C was missing from the offset budget. At 1.98 V and 125 C a
       short pfet_01v8 follower leaks about 14 nA per um at zero VGS, so one 2.4 um wide reads
       +32 nA as negative.
     - low
     - Followers are drawn at L of 0.5 um or more, and their leakage at the hot, high-supply
       corner is counted in the offset budget (section 5).
     - The followers are drawn at L of 1 um, and the decision testbench runs at 1.98 V and 125 C
       on every corner. The tool counts the follower leakage into node S at every point as a term
       of the offset budget (0.0001 nA on SKY130, 0.51 nA on SG13G2, each at its worst point), and
       a test with a 300/0.15 um follower on the committed ss tables at 125 C must report the
       budget exceeded while a 0.42/1 um one must not ("Sizing tool, SKY130 and SG13G2", section
       4.3).
   * - R10. With the copy unit cascoded by VCAS, nothing conducts at power-up while VCAS is 0 V.
       The bias can rest at zero current, and no DC operating point shows it.
     - low
     - The copy unit that feeds the VCAS diode has no cascode and conducts at VCAS of 0 V
       (section 3).
     - The copy unit drains the PMOS diode directly. The own row powerup holds the power-up
       testbench (VDD from 0 V in 10 us, IREF from a PMOS mirror on the same supply, code 63) on
       the schematic at ss, -40 C and ff, 125 C: IOUTP stays within 1 % of its final value from
       10 us at both, against 20 us. The dead-bias fault cascodes the copy unit by VCAS in the
       generator, and gives 41 us, the mark of a bias that did not start, at both corners (CI run
       of commit 9e84401; "seg6 segment schematic, SKY130", sections 3, 4 and 6). The row waits
       for the extracted segment.
   * - S1. cal_error_na of section 8 is the CBUS current minus the IOUTP current, and the row has
       only a maximum of 16 nA. A cell that loses current into a low CBUS prints a large negative
       value and passes.
     - high
     - cal_error_na is the absolute difference. The calibrate testbench is tested with an error
       just beyond 16 nA in each direction.
     - Partly. The SKY130 calibrate testbench prints the magnitude and, as cal_diff_na, the signed
       difference, and stand-in cases of ``tests/test_segment_benches.tcl`` give 15.9 and 16.1 nA
       of either sign back with their signs and magnitudes, as well as +2 and -3 nA.
   * - S2. The first decision scan printed the first time COUT was correct. With the mirror fault
       (M8 20 % oversized, 3.2 uA surplus into S) and -32 nA, COUT is low at reset release and
       counts as an immediate decision, although it flips wrong later.
     - medium
     - The testbench prints the time after which COUT stays correct to the end of the 600 ns
       window, and 601 ns when COUT is wrong at the end of the window.
     - ``benches/decision.sp`` on the extracted icomp at 30 points, the mirror-size fault caught
       by decide_neg, and ``tests/test_decision_scan.tcl`` (a COUT that is correct at first and then
       flips must give 601 ns).
   * - S3. The offset budget leaves out the drain voltage difference between the selected cell and
       the reference unit, and nothing reads COUT on seg6. At ss and 1.98 V, CBUS sits about
       0.45 V above node S, which at the 10 MOhm allowed by the rout row gives up to 45 nA,
       more than the 32 nA step.
     - medium
     - The term is added to the offset budget. A seg6 check at every corner and supply extreme
       sets the selected cell 32 nA above, then below, the reference and reads COUT.
     - Partly. The comparator sizing counts the term at every point as the calibration path
       error, the cell with its drain at CBUS against the reference unit with its drain at node S:
       20.1 nA on SKY130 and 2.6 nA on the regulated SG13G2 cell, held in plan:size:comparator
       (row C1). On the
       SKY130 segment schematic the calibrate testbench decides both signs within 45.3 ns at all 20
       points (rows cal_pos and cal_neg), outside CI (row B2).
   * - S4. Code 1 turns on cell (0,0) by section 6, while the one-hot address D = 1 selects cell
       (0,1). The calibrate testbench pairs address 1 with code 1, so it compares two different
       cells.
     - medium
     - Addresses 0 to 62 select the cells that codes 1 to 63 add, and address 63 selects none.
       The testbench uses address 0 with code 1, and every address is checked.
     - Partly. The decoder check of ``make test`` holds on the built segment netlist that
       addresses 0 to 62 select the cells that codes 1 to 63 add and that address 63 selects none
       ("seg6 segment schematic, SKY130", section 5.1). The SKY130 calibrate testbench uses
       address 0 with code 1.
   * - R11. The cell-change case breaks the decision bench. An ideal source pulls an empty CBUS to
       -6.9 V and voids the run, and with a real cell CBUS sits near 0 V for 0.8 us, so the
       minimum over the run fails cbus_floor.
     - high
     - cbus_v and the supply-range test are taken inside the decision windows only, and the case is
       driven by a compliance-limited cell built from the sizes file (section 8).
     - The cell-change testbench (``benches/KIT/change.sp``) drives CBUS from a unit cell and its
       bias built from the sizes file, and takes cbus_v and the supply-range test inside the
       decision windows only. It runs at every point of both kits, and the own rows change_pos and
       change_neg hold both decisions within 500 ns after T ("icomp current comparator", sections
       4 and 8). Tests of the scan drive CBUS to -6.9 V and 3.0 V while CRST is high and must
       still get figures, and 10 mV outside the supplies inside a window and must get none.
   * - R12. Output resistance has a second minimum at -40 C near VDD, set by the substrate current
       of M2, which the operating point reports apart from gds. M2 of 2.56/0.20 passes at 125 C
       and falls to 7.6 MOhm at 1.97 V and -40 C.
     - high
     - The tables carry the derivative of the total drain current and the substrate current, and
       the output resistance is predicted and sized over the whole window at both temperatures and
       every supply (sections 2 and 7).
     - The tables hold gdt, and the substrate current isub and its derivative gsb beside gds, held
       against a second simulation at ss and -40 C ("Sizing tool, SKY130 and SG13G2", section
       1.6). The tool
       adds the substrate current of M2 and of the switch outside the cascode and searches each of
       20 points over the whole window. The SKY130 output sweep finds its least output resistance
       at vout_lo at all 20 points, within 25 % of the prediction there. The rout row holds the
       segment schematic at all 20 points from 14.45 MOhm (ff, -40 C, 1.62 V), each in the first
       step above vout_lo, and the prediction reads 0.789 to 0.908 of it (CI run of commit
       9e84401). The row waits for the extracted segment.
   * - R13. The drain-voltage difference between CBUS and node S alone exceeds the 10 nA offset
       budget, and cal_error reaches 22.1 nA at sf, -40 C and 1.62 V with a cell of 2.56/0.20.
     - high
     - The calibration path is cascoded. M3A and a matching device in the reference unit's path
       share a gate voltage and stay saturated, so V2 of the selected cell equals V2 of the
       reference unit (sections 2 and 5).
     - Partly. M3A and M3R take the size of the data switches and their gate to VDD while they
       conduct. The tool predicts cal_error at every point with CBUS at the floor that keeps M3A
       saturated, and the comparator sizing holds CBUS at that floor on SKY130. Node S rests at
       the inverter trip point and misses the floor of M3R on both kits (row C1), so the
       calibration path adds 20.1 nA (SKY130) and 2.6 nA (the regulated SG13G2 cell) to the
       offset budget. The COUT
       sign row and the cal_error row of the segment are pending.
   * - R14. A shorter settling time T cannot be bought with more follower bias, which lifts CBUS and
       squeezes M5 at fs, 125 C and 1.98 V, and fs at -40 C settles slower than ss.
     - medium
     - The tool derives T from the largest follower bias that keeps the margin of M5 and the
       mirror's share of the offset at the slowest corner over all, or uses a pull-down that acts
       only during reset (section 5).
     - The tool finishes the follower input at biases of 4 uA down to 0.25 uA and keeps, among
       the designs that keep every bound, the one of the least predicted systematic offset, the
       largest bias winning among offsets within 1 nA. On SKY130 this is 0.5 uA, where the mirror
       error is 5.9 nA against 29.6 nA at 4 uA. T is 1.5 times the slowest predicted recovery over
       every point, 1.3 us on SKY130 and 0.1 us on SG13G2 ("Sizing tool, SKY130 and SG13G2",
       section 4). The own rows change_pos and change_neg hold the decisions after T at every point
       on both kits, and ``make compare`` holds the predicted recovery against recover_ns of the
       cell-change testbench within a factor of 1.5 (1.18 and 1.28). The pull-down during reset
       is not used.
   * - R15. No row read COUT on the real block, so a 36.6 nA offset would pass, and the cal_error
       points never put tt or ss at 1.98 V.
     - medium
     - The calibrate testbench prints a figure for each sign, held by a row of the project's own at
       both supplies and at -40 C and 125 C on every corner (sections 8 and 11).
     - The SKY130 calibrate testbench with the rows cal_pos and cal_neg at 20 points, 40.3 and
       45.3 ns at most on the schematic, run outside CI (row B2) and pending for the layout.
   * - R16. The cells and the IREF unit took V1 from different circuits. With VSA from a replica
       at a fixed 0.30 V, each cell M1 saw 50 mV more drain voltage than the IREF unit at tt,
       125 C and 1.08 V and carried about 0.45 uA more, so full scale read 1.036 mA.
     - high
     - The replica's gate sits on the drain of the IREF unit's M1, so every cell's booster returns
       its V1 to the IREF unit's V1 (section 3). This release closes that loop on VBA (row R19).
     - Partly. The budget line of ``cellsizer size sg13g2`` for V1 of a cell against the
       reference unit at the three points of the row, and the V1 comparison of ``cellsizer prove
       sg13g2`` at the same points within 5 mV ("Sizing tool, SKY130 and SG13G2", section 3.6).
       The own row v1_match of the fullscale testbench comes with the SG13G2 segment.
   * - R17. The regulated cell's compliance edge is not the edge of saturation of M2. At sf,
       125 C and 1.08 V the output resistance falls to 10 MOhm 60 to 100 mV of V2 below that edge,
       outside the 50 mV band of the plain-cascode rule.
     - medium
     - The tool predicts the output resistance of the regulated cell into the triode region of M2
       and reports the 10 MOhm crossing (section 2.1).
     - The tool solves V1, G2 and V2 together at every output voltage, so G2 rises until MA leaves
       saturation, and ``cellsizer prove sg13g2`` holds the edge against the swept one at tt,
       27 C, sf, 125 C, 1.08 V and ss, -40 C, 1.08 V within 50 mV, with copies moved 60 mV either
       way that must fail.
   * - R18. The SG13G2 cascode-short fault could not run, and its runs had no budget line.
     - medium
     - An SG13G2 entry that patches the schematic alone and fails the rout row on the schematic,
       with a CI budget line (section 11).
     - Not built yet. The entry comes with the SG13G2 segment, held in signoff/pending
       (plan:fault:cascode_short).
   * - R19. The loop that holds VBA oscillated. X, the drain of the replica MAR and its sink MNR,
       is a node of high resistance, and without a capacitor the loop kept -21 to -25 degrees of
       phase margin at all 60 points tried. At tt, 27 C and 1.20 V a kick of 1 nA into X started a
       limit cycle with full scale between 0.02 and 1.57 mA.
     - high
     - X carries a MOS capacitor (MCX) of 10 pF, which gave 60 to 70 degrees with VSA decoupled.
       The tool sizes it and predicts the phase margin of the loop as a budget line.
     - The budget line "VBA loop phase margin" of ``cellsizer size sg13g2``, and a kick of 20 nA
       into X in the unit-cell deck of ``cellsizer prove sg13g2``, whose ringing on VBA must stay
       below the overshoot of a loop of 45 degrees (0.23) at the three points of the edge. The
       tool's model of this loop leaves out VSA and reads higher than the reviewer's runs.
   * - R20. The first sizes of the regulated cell missed two rows: V1 of a cell lay -5.5 mV (tt,
       27 C, 1.20 V) and -14.8 mV (sf, 125 C, 1.08 V) from the reference unit, and at sf, -40 C
       and 1.08 V MA had 0.126 V across it against 0.191 V needed, so the output resistance fell
       to 7.0 MOhm.
     - high
     - The sizes are written by the tool from the regulated model, with MR2 and MQ2 copies of M2
       and M2 in weak inversion (gm/ID of 24 /V), and the search asks MA and the VSA source to
       stay saturated at every point.
     - The committed sizes and the proofs of ``cellsizer prove sg13g2``.
   * - R21. X does not track G2 over temperature, and V1 follows about 0.065 mV for each mV of
       X against G2. A follower MSF left at its first width put X 83 mV above G2 at ss, -40 C and
       1.08 V, and V1 5.5 mV off.
     - medium
     - The tool takes the width and length of MSF that keep X nearest G2 over the process and
       temperature points, and lists the worst difference as a budget line.
     - The budget line "X of the replica against G2". The V1 comparison of ``cellsizer prove``
       holds the result.
   * - R22. The V1 row cannot hold for every cell under mismatch. Over 15 samples of 64 cells the
       spread of V1 was 2.4 to 3.3 mV a cell and the common shift from MAR and MNR -6.9 to
       +1.0 mV, with 5 to 48 cells a sample outside 5 mV.
     - medium
     - The row holds the difference without mismatch. The spread of V1 from MA and MN is a budget
       line as its share of sigma/I.
     - The budget line "V1 spread from MA and MN, as sigma/I of the cell". The mismatch testbench
       of the SG13G2 segment comes with the segment.
   * - R23. VSA dips while the cells switch. A full-scale step dipped VSA by 14 to 18 mV and
       stretched the settling of the output from 42 to 126 ns at tt, and a cell that did not
       switch took 474 ns to come back within 16 nA.
     - medium
     - VSA carries a MOS capacitor (MCV) of 20 pF, which the reviewer found to cut the dip to
       under 1 mV and the settling to 55 to 58 ns.
     - Not covered yet. The settling testbench of the SG13G2 segment comes with the segment.
   * - R24. The headroom of the VSA source MPS and of MA falls below the 50 mV design margin at
       sf, -40 C and ss, -40 C.
     - low
     - Both are budget lines at every point.
     - The budget lines of ``cellsizer size sg13g2``, which miss the margin and are held in
       plan:size:unit.
   * - R25. The loop of VBA needs no start path. With VBA at 0 V the source MPS feeds the
       follower MAK, VSA rises one VSG above the reference V1, and MAR lifts X and VBA.
     - low
     - None needed. The loop depends only on the start of the bias mirror (row R10).
     - The power-up testbench of the SG13G2 segment, which comes with the segment.
   * - R26. The VSA source of the first sizes had fewer units than the tool's own rule, and the
       bias of the line draws about 82 uA, 8 % of full scale.
     - low
     - The tool writes MPS as whole units of the bias mirror for 81 booster currents (61 units of a
       12-unit mirror; a division of whole numbers had given 60 until a case of test_booster held
       it), and the stretch power row counts the current.
     - The committed sizes, and the power row of the SG13G2 segment, which comes with the segment.
   * - G1. The tables read a wide follower far off in weak inversion. MSF of the first sizes was
       one device of 58.17/4 um, and at its bias ngspice gave it 2.27 uA where the 5 um tables
       gave 0.35 uA (tt, 27 C), so X lay 47 mV below the tool's figure.
     - medium
     - MSF is drawn in units near the 5 um of the tables, as M1 and M2 are, and MN takes that
       width.
     - The compliance edges of ``cellsizer prove sg13g2`` within 8 mV, and V1 against the reference
       unit within 1.2 mV of the tool at tt and 0.5 mV at sf, 125 C.
   * - G2. MA and the VSA source cannot both keep 50 mV above saturation. VSA is V1 plus VSG of
       MA, and the fast PMOS corner at -40 C lowers it below G2 plus the saturation voltage of MA
       while the slow PMOS corner at 125 C lifts it toward VDD less that of MPS. At every length
       of M2 one of the two keeps less than 50 mV.
     - medium
     - None in this release. The search asks both for saturation, and the budget lists the
       margins (33 mV for MA at sf, -40 C, 1.08 V, 0.6 mV for MPS at ss, 125 C, 1.08 V).
     - The budget lines of ``cellsizer size sg13g2`` and plan:size:unit.
   * - G3. V1 of a cell spans 9.4 mV over the points of its row. X of the replica follows G2 with
       another temperature coefficient, 43 mV above G2 at ss, -40 C and 63 mV below it at sf,
       125 C in ngspice, and V1 moves about 0.09 mV for each mV, so V1 lies +4.1 and -5.4 mV from
       the reference unit there. The tool places X within 6 mV of ngspice, but reads V1 of the
       reference unit, and with it G2, 5 to 26 mV low, because the VCAS diode is 0.94 um wide,
       below the width of the tables.
     - medium
     - None in this release. A VCAS diode near the width of the tables would place G2 right, and a
       follower whose VGS tracks VGS of M2 would narrow the span; both change the search of the
       bias and need their own runs.
     - The V1 comparison of ``cellsizer prove sg13g2``, a listed miss at sf, 125 C, and
       plan:size:unit.
   * - C1. Node S cannot reach the floor of M3R. The calibration path keeps V2 of the cell and of
       the reference unit equal only while M3A and M3R are saturated, which puts CBUS and node S
       within a threshold voltage of VDD. Node S rests at the trip point of the inverter, which
       moves with the corners unlike the floor: at sf, -40 C and 1.98 V it lies 0.35 V below the
       floor on SKY130, and the path error reaches 20.1 nA against the 10 nA offset budget
       (15.7 nA on the plain SG13G2 cell and 2.6 nA on the regulated one, which also misses the
       floor of M3A by 0.19 V).
     - high
     - None in this release. A gate voltage of M3A and M3R below VDD, or a node S held by a bias
       in place of the trip point, would change the architecture and needs its own review. The
       change rows use a step of 32 nA, as the decide rows and the planned COUT sign check do; at
       16 nA the SG13G2 schematic missed change_neg at 8 of 30 points.
     - The tool's budget lines, held in plan:size:comparator ("Sizing tool, SKY130 and SG13G2",
       section 4.5).
   * - C2. A mirror of twice the area of the first comparator rang. With the mirror sized for the
       128 nA offset sigma target (122/2 um a side) the loop through the follower and the mirror
       gate oscillated after the second reset at ss, -40 C and 1.62 V on the SKY130 schematic
       (node S from 0.2 to 1.5 V, decide_neg 601 ns), and so did 88/2 um.
     - medium
     - The tool holds the gate area of a mirror side to the 128 um2 of the first comparator, on
       which the follower loop and CF of row F1 were held against ngspice, so the offset sigma
       target is not met on SKY130 (151.8 nA predicted).
     - The decide and change rows at every point, and plan:size:comparator.
   * - F1. The follower loop lacked phase margin on the segment's CBUS; a testbench capacitor
       and 20 ns steps hid it.
     - high
     - CF, a MIM capacitor from CBUS to VG, sized for 65 degrees.
     - ``cellsizer loop``; the change and calibrate rows.
   * - F2. cal_error held only at the window centre; at vout_lo the cell sends up to 25.8 nA more
       to CBUS than to IOUTP.
     - high
     - None in this release; the row stays pending.
     - A calibrate run at vout_lo, outside CI.
   * - C3. An inverter of 53.76/0.15 um, which placed node S nearest to CBUS, made the loop of
       the followers oscillate after the release on the SKY130 schematic (S from 0.7 to 1.5 V).
     - medium
     - The tool holds the PMOS of the inverter to 8 um at 0.5 um or the mirror's length.
     - The decide rows at every point.
   * - C4. The calibration switch of an unselected SG13G2 cell leaks. Five 4.96/0.13 um
       sg13_lv_nmos devices leak 44 nA from CBUS at tt, 125 C and 1.08 V, so the 62 unselected
       cells of the segment would put about 2.7 uA on CBUS. A first cell-change testbench with a
       second, unselected cell on CBUS missed change_neg at 125 C for this reason.
     - high
     - None in this release. The unit-cell sizing has no leakage line yet, and the cell-change
       testbench uses one cell, which leaves this out of the recovery case.
     - Not covered yet. The calibrate testbench of the segment and a leakage line of the unit-cell
       sizing are pending (plan:size:unit and the cal_error row).
   * - C5. No row held the systematic offset. Three device faults on the parallel cascode units
       between D7 and CBUS of the extracted icomp (one unit removed, one with L doubled) passed
       both decide rows, and moved the offset at tt, 27 C and 1.8 V without mismatch from
       -2.59 nA to -6.29 nA and -4.59 nA.
     - medium
     - A row of the project's own, offset_sys, holds offset_na without mismatch within the 10 nA
       budget at every corner, both supply extremes and -40 C and 125 C (20 points). A fault
       removes one of the ten fingers of M5 in the layout generator and the schematic.
     - offset_sys on the extracted SKY130 icomp, from -5.79 to -1.79 nA, and the fault
       cascode_unit, which moves it to -29.39 to -20.99 nA and fails the row at all 20 points
       (sign-off run in CI on commit 23bf716).
   * - C6. The SG13G2 comparator misses the systematic offset budget on the schematic. The offset
       testbench without mismatch gives -10.59 nA at ff, 125 C and 1.32 V, and -6.99 to 0.61 nA
       at the other 19 points (sign-off run in CI on commit 23bf716).
     - medium
     - None in this release. The comparator sizing counted 23.1 nA of systematic offset on SG13G2
       with the plain cell and counts 9.998 nA with the regulated cell, against 10 nA (row C1), but
       the testbench figure of the comparator alone is not moved by the cell.
     - The SG13G2 row offset_sys, binding, held in signoff/pending with its figure for the
       schematic until the sizing meets it, and plan:size:comparator.
   * - C7. A SKY130 device of m units in one instance has the mismatch of one unit. The SKY130
       mismatch section draws one sample an instance whatever its m, so 200 unit cells with each
       half of M1 written as one instance of m=3 gave a sigma/I of 1.374 % in a CACE run, against
       0.803 % with three instances ("seg6 CACE characterisation of icomp and unit", section 4),
       and the mismatch testbench of the segment would fail for no fault of the sizes.
     - medium
     - The writer puts a SKY130 device of m units into the schematic as a vector instance of m
       members of one unit each, and the size check counts the members as units. SG13G2 keeps m,
       because its models scale the mismatch with it.
     - The sigma/I of the short CACE run on both kits, and the vector-instance cases of
       ``tests/test_xschem.tcl``.
   * - B1. Node sets cannot hold the latch states of the segment. With a node set on both slave
       nodes of each of the 63 latches, each Newton iteration of the segment took 8.4 times as long
       (33.2 s against 4.0 s of device loading for 203 iterations), every point of a DC sweep took
       the 29 iterations of a whole operating point, and at fs, -40 C and 1.62 V the operating
       point left the latch of cell 0 off despite its node set.
     - medium
     - Every segment testbench loads its codes through the clock in a transient, and the output
       resistance is read from a slow ramp of IOUTP in place of a DC sweep (section 8 asks for
       node sets).
     - The full-scale, output-resistance and power-up testbenches at every point of their rows,
       and a second simulation that holds IOUTP at 0.7000 V and 0.7092 V at fs, -40 C and
       1.62 V (17.13 MOhm against 17.46 MOhm of the testbench).
   * - B2. A run of the whole segment costs more than the plan's ceilings. Loading and expanding
       the kit's models for its 3884 MOS instances takes about 17 s and up to 3.24 GB a run, so a
       full-scale run took 30 s and an output-resistance run 26 s on one core, against 12 s and
       15 s, and the cascode-short fault runs its 20 points one after another. Eight runs at once
       on this machine's 24 GB ended in the kernel's out-of-memory kill, and so did ten segment
       runs of the CI run on record of this release. The CI run of commit 9e84401 took 54.6
       minutes on two cores, over the 50-minute target, and that of commit dc60ac4 60.7 minutes,
       over the limit, before the mismatch, calibrate, transfer and settling testbenches and the
       layout of the segment.
     - high
     - None that meets the plan's table yet. The long fault is listed first, so that the others
       run beside it, and the two sign-off runs go side by side, started once the builds are
       done, with the tests and CACE beside them. ``.ci/run`` gives the SKY130 sign-off run no more
       cores than the free memory holds at 4 GB a run. The sizing keeps its table lookups by point
       and the cell-change testbench takes steps of at most 1 ns, which brought the CI run of
       commit 49da9ab to 55.4 minutes. The transfer, mismatch, calibrate and settling testbenches
       and the unit-width fault add about 137 CPU minutes, which two cores cannot hold within
       60 minutes, so they run outside CI from ``signoff/seg6_sky130_char.toml`` (``make
       characterise``), and their rows stay pending. The plan's CPU table must be revised.
     - The CI time of each release, reported in "seg6 CI time budget", and the row
       plan:budget:characterise of signoff/pending.
   * - B3. While the bias is off at power-up, the V1 and V2 nodes of the cells float, and Newton
       took about 30 iterations a time step, so 12 us of the power-up testbench took 9.4 minutes.
     - low
     - The power-up testbench places 1 TOhm from every node to ground (.option rshunt), which
       carries 1.6 pA at VDD, and the run takes 89 s.
     - The power-up row on the clean segment, and the dead-bias fault, which still rests at
       1.5 nA with the shunts in place and gives 41 us.
   * - B4. The output resistance read between solver points misses the bottom of the window. The
       first testbench took slopes only at time points at or above vout_lo and read 18.87 MOhm at
       fs, -40 C and 1.62 V at 0.713 V, where the swept cell gives about 17 MOhm at 0.700 V. With a
       time point forced at vout_lo, the unequal steps after that corner gave 4.03 MOhm from
       currents of picoamperes.
     - medium
     - The ramp passes vout_lo at a corner of unchanged slope, the run is read on a grid of 10 us
       that holds vout_lo, and each step of the grid above vout_lo gives one slope.
     - ``tests/test_segment_benches.tcl`` on stand-in blocks: 9.9 and 10.1 MOhm read as they
       are, a slope of 1 MOhm below vout_lo is left out, a knee found on either side, and a block
       of no unit current or no slope prints no figure. The second simulation of row B1.
   * - B5. Three cells took their code one clock late. In the first runs of the transfer
       testbench at tt and 1.8 V, cells 52 and 55 (with each bit changing at the falling clock edge)
       and cells 40, 50 and 52 (with each bit changing in the low phase) turned on one edge after
       their code, a DNL of 1 LSB. While the local clock inverter switches, the NMOS of the forward
       and of the feedback gate of the slave conduct together, MB of the master drives S against
       F2, and in the saved waveforms MB dipped until F1 flipped the master through T2 at the
       rising edge. The decoder check, which clocks one slice alone, did not show it.
     - high
     - The feedback inverters of both latches are weak keepers of 0.42/1.00 um for both types,
       the entries KN and KP of the logic section that ``cellsizer size`` writes.
     - A rerun of the same transfer deck on a netlist with the keepers, in which all 63 cells
       stepped within 0.1 uA of 16 uA, and the transfer testbench of ``make characterise``
       (section 3.2 of "seg6 segment schematic, SKY130") at tt, and by ``signoff sim`` at ss,
       -40 C, 1.62 V and ff, 125 C, 1.98 V, where every cell stepped by 16.003 to 16.004 and
       16.022 to 16.023 uA. The decoder check passes with the keepers.
   * - H1. M3R works in triode while the comparator is reset. On a deck of the segment's bias and
       comparator with one selected cell and CRST high, node S sat at 0.62 to 1.21 V, M3R kept 2
       to 100 mV of VDS against 66 to 168 mV of VDSAT at 17 points while M3A was saturated, and the
       cell drew up to 14.4 nA more than the reference unit (sf, -40 C, 1.98 V). The same reviewer
       found that a gate of M3R on the CAL pin follows the driver of CAL, and a CAL 100 mV below
       VDD moved the reference current by up to 4.3 nA.
     - high
     - The gate of M3R is now driven from CAL through an inverter and an output stage of the
       slices' kind, so it sees the gate voltage of the selected M3A whatever level CAL comes at.
       The triode of M3R is row C1, whose fix changes the architecture.
     - plan:size:comparator. The calibrate testbench with its COUT rows decides both signs within
       45.3 ns at all 20 points on the SKY130 schematic, and cal_error stays within 1.65 nA with
       both outputs at the window centre, so the triode of M3R does not show there.
   * - H2. The power-up testbench passed a final current of the wrong size. It required only more
       than half of 63 units, so a code of 32 or a bias settling 40 % low printed a start-up time.
     - medium
     - The testbench measures IREF through a 0 V source and prints 41 us unless the final current
       lies within 2 % of 63 times IREF.
     - ``tests/test_segment_benches.tcl``: a dead bias, 32 units and finals 2.1 % high and low
       give 41 us, and finals 1.9 % high and low settle. The clean segment reads 1.0002 (ss) and
       1.0014 (ff) of 63 units in a ``signoff sim`` of the working tree before the CI run.
   * - H3. The output-resistance testbench reads a little high. Its least lies in the first step
       of 9 to 13 mV above vout_lo, where the resistance rises steeply, and a DC sweep of 0.5 mV on
       a reduced deck of the same bias and cells read 0.8 to 3.4 % lower at vout_lo, and 4.0 % at
       ss, -40 C and 1.62 V (17.36 MOhm against 18.06 MOhm).
     - low
     - None in this release. A grid of 5 us brought the same point to 17.51 MOhm (+0.8 %), but
       made each run about 13 s longer, and the rout row and its fault run 40 times in CI. The
       margin to 10 MOhm is 44 %.
     - A run of the testbench at a tolerance of 1e-4 and the DC sweep agree within 0.2 % over the
       same step of the grid at ss, -40 C and 1.62 V (17.92 and 17.89 MOhm), so the reading is
       the slope of that step.
   * - H4. The switch gates overshoot the rails at every handover. The long NMOS of the skewed
       output stages (0.52/4 um) couples the edge of its input into the switch gate, so GP and
       GN swing from -0.37 to 2.12 V on a slice at tt and 1.8 V, and the reviewer found up to
       0.5 V beyond either rail at other corners, with V2 dipping 0.21 V when calibration mode
       ends at ss.
     - low
     - None in this release. The latch sizing makes the output NMOS long where it would be
       narrower than the kit allows, and a short switching NMOS in series with a long one would
       keep the skew without the coupling.
     - A test of the slice transient, listed as a miss, that holds the gates within 0.3 V of the
       rails.
