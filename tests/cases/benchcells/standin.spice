* ----------------------------------------------------------------------------
* standin.spice   stand-in bench cells for the testbench scan tests
* ----------------------------------------------------------------------------

.param tsettle = 1e-06

.subckt bench_bias iref vbn vcas vdd vss
riref  iref  vss  10k
rvbn   vbn   vss  1meg
rvcas  vcas  vss  1meg
.ends

.subckt bench_cell outp outn cbus v1 gp gn g3 vbn vcas vss
routp  outp  vss  1meg
routn  outn  vss  1meg
rv1    v1    vss  1meg
.ends

.subckt bench_reference cref g3 vbn vcas vss
rcref  cref  vss  1meg
.ends

* an ideal mirror: out sources the current that in sinks
.subckt bench_mirror in out vdd
vin    vdd   in   0
fout   vdd   out  vin  1
.ends
