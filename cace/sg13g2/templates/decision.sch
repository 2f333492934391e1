v {xschem version=3.4.5 file_version=1.2}
T {Written by cellsizer/cace.tcl: cellsizer cace sg13g2} 0 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value="* decision testbench of icomp, sg13g2, from benches/decision.sp
.lib CACE\{PDK_ROOT\}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}

.option seed=1
.temp CACE\{temperature\}
.param vdd = CACE\{vdd\}
.include CACE\{root\}/build/netlist/sg13g2/icomp.spice
* ----------------------------------------------------------------------------
* decision.sp   comparator decision after reset, both signs
* ----------------------------------------------------------------------------

* Each reset is released on a falling CRST edge at 1.0005 us and 2.8005 us,
* and the decision window runs 600 ns from there.

.param istep = 32n

* supplies and bias
vdd    vdd    0      \{vdd\}
ibias  vdd    ibias  4u

* cell current into CBUS, reference current out of S
icbus  cbus   0      pwl(0 \{16u+istep/2\} 1.9u \{16u+istep/2\} 1.91u \{16u-istep/2\})
iref   cref   0      pwl(0 \{16u-istep/2\} 1.9u \{16u-istep/2\} 1.91u \{16u+istep/2\})

* reset, released twice
vcrst  crst   0      pwl(0 \{vdd\} 1u \{vdd\} 1.001u 0 1.8u 0 1.801u \{vdd\} 2.8u \{vdd\} 2.801u 0)

* load
cout   cout   0      10f

xdut   ibias  cbus   cref   crst   cout   vdd    0      icomp

.control
tran 0.5n 3.41u

* ---------------------------------------------------------------- scan
* A decision is the time after which COUT stays on the correct side of
* VDD/2 up to the window end. COUT on the wrong side at the end gives 601.
let half   = v(vdd)[0] / 2
let index  = vector(length(time))

let window = (time ge 1.0005u) * (time le 1.6005u)
let wrong  = window * (v(cout) lt half)
let last   = vecmax(wrong * index)
let final  = vecmax(window * index)
let pos    = 0
if last ge final
  let pos = 601
end
if last gt 0
  if last lt final
    let pos = (time[last + 1] - 1.0005u) * 1e9
  end
end

let window = (time ge 2.8005u) * (time le 3.4005u)
let wrong  = window * (v(cout) gt half)
let last   = vecmax(wrong * index)
let final  = vecmax(window * index)
let neg    = 0
if last ge final
  let neg = 601
end
if last gt 0
  if last lt final
    let neg = (time[last + 1] - 2.8005u) * 1e9
  end
end

* ---------------------------------------------------------------- figures
* CBUS more than a junction drop outside the supplies during a window means
* the comparator did not load the bench, so no figure is printed and the run
* gives no value. Only the windows count, as in the cell-change testbench.
let inside = (time ge 1.0005u) * (time le 1.6005u) + (time ge 2.8005u) * (time le 3.4005u)
let low    = vecmin(v(cbus) + (1 - inside) * 1e3)
let high   = vecmax(v(cbus) - (1 - inside) * 1e3)
let sound  = (low gt -0.5) * (high lt v(vdd)[0] + 0.5)
if sound
  echo \\"decide_pos_ns = $&pos\\"
  echo \\"decide_neg_ns = $&neg\\"
  echo \\"cbus_v = $&low\\"
else
  echo \\"decision: CBUS spans $&low to $&high V in the windows, no figure printed\\"
end

* figures for CACE, in s and V
if sound
  let pos_s = pos * 1e-9
  let neg_s = neg * 1e-9
  echo \\"$&pos_s $&neg_s $&low\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc

"}
