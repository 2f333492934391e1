seg6 calibration path on a stand-in
* ----------------------------------------------------------------------------
* calibrate_standin.sp   calibration testbench body on stand-in currents
* ----------------------------------------------------------------------------

* tsettle, the settling time T that the tool states
.include $ROOT/build/benches/sky130/cells.spice

* The stand-in gives the currents of cell 0 and cell 1 in uA as the
* voltages of the nodes c0 and c1.
.control
run
let icell  = v(c0) * 1u
let ispare = v(c1) * 1u
.endc

.include $ROOT/benches/calibrate.inc

.end
