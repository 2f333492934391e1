seg6 calibration path, SKY130
* ----------------------------------------------------------------------------
* calibrate.sp   SKY130 cell current into CBUS and the comparator sign
* ----------------------------------------------------------------------------

* tsettle, the settling time T that the tool states
.include $ROOT/build/benches/sky130/cells.spice

* Steps of at most 1 ns and the default truncation tolerance resolve a
* ringing of CBUS up to tens of MHz, which larger steps damp away.
.option klu method=gear rshunt=1e12

* ---------------------------------------------------------------- currents
* The current of cell 0 is read at its cascode M2. Both other switches of
* the cell are off with their gates at VSS and their sources at V2, so M2
* carries what the switch that is on delivers, to within their leakage.
* Cell 1 stays on IOUTN throughout, and its current is taken off cell 0's at
* every reading, so that a drift of the shared gate lines drops out.
.save v(vdd) v(cout) v(xdut.cbus) v(tset) @m.xdut.xs0.xm2.msky130_fd_pr__nfet_01v8[id]
+     @m.xdut.xs1.xm2.msky130_fd_pr__nfet_01v8[id]

.control
run
let icell  = @m.xdut.xs0.xm2.msky130_fd_pr__nfet_01v8[id]
let ispare = @m.xdut.xs1.xm2.msky130_fd_pr__nfet_01v8[id]
.endc

.include $ROOT/benches/calibrate.inc

.end
