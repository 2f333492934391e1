* ----------------------------------------------------------------------------
* change.inc   cell-change testbench body common to both kits
* ----------------------------------------------------------------------------

.param itrim = 32n

* supplies and bias
vdd    vdd    0      {vdd}
ibias  vdd    ibias  4u
vcen   cen    0      {(vout_lo + vdd) / 2}

* settling time, read back by the control block
vtset  tset   0      {tsettle}

* ---------------------------------------------------------------- bench cells

* bias from a 16 uA reference
iunit  vdd    iref   16u
xbias  iref   vbn    vcas   vdd    0      bench_bias

* The cell starts 32 nA below the reference and leaves CBUS at 1.0 us. Its
* trim is reversed while CBUS is empty, so it returns at 1.1 us 32 nA above
* the reference, leaves again at 1.9 us plus T and returns below it at
* 2.0 us plus T. Its data switch gate is the complement of its calibration
* switch gate.
itrim  v1     0      pwl(0 {-itrim} 1.05u {-itrim} 1.051u {itrim} {1.95u+tsettle} {itrim}
+                        {1.951u+tsettle} {-itrim})
xcell  cen    cen    cbus   v1     gp     0      g3     vbn    vcas   0    bench_cell
xref   cref   vdd    vbn    vcas   0      bench_reference
vg3    g3     0      pwl(0 {vdd} 1.0u {vdd} 1.001u 0 1.1u 0 1.101u {vdd} {1.9u+tsettle} {vdd}
+                        {1.901u+tsettle} 0 {2.0u+tsettle} 0 {2.001u+tsettle} {vdd})
egp    gp     0      vdd    g3     1

* ---------------------------------------------------------------- comparator

* reset, released T after each cell change
vcrst  crst   0      pwl(0 {vdd} {1.1u+tsettle} {vdd} {1.101u+tsettle} 0
+                        {1.8u+tsettle} 0 {1.801u+tsettle} {vdd} {2.0u+2*tsettle} {vdd} {2.001u+2*tsettle} 0)

* load
cout   cout   0      10f

xdut   ibias  cbus   cref   crst   cout   vdd    0      icomp

* Time steps of at most 1 ns. At ss, -40 C and 1.62 V on SKY130 the run took
* 10.6 s against 23.4 s with steps of at most 0.5 ns, and gave change_pos_ns
* 73.41 against 73.82, change_neg_ns 163.22 against 163.32 and recover_ns
* 1648.6 against 1648.3 ("seg6 CI time budget").
.tran 0.5n {2.61u + 2 * tsettle} 0 1n

.control
run

* ---------------------------------------------------------------- windows
* Releases, each with the COUT level wanted in its window, and the
* connection of the new cell
let tset     = v(tset)[0]
let release  = vector(2)
let wanted   = vector(2)
let joined   = vector(2)
let release[0] = 1.1005u + tset
let release[1] = 2.0005u + 2 * tset
let wanted[0]  = 1
let wanted[1]  = 0
let joined[0]  = 1.1005u
let joined[1]  = 2.0005u + tset

* ---------------------------------------------------------------- scan
* A decision is the time after which COUT stays on the correct side of
* VDD/2 up to the window end. COUT on the wrong side at the end gives 601.
* Recovery is the time from the connection until CBUS stays within 10 mV
* of its value at the release.
let half     = v(vdd)[0] / 2
let index    = vector(length(time))
let inside   = 0 * time
let decided  = vector(2)
let recover  = 0
let k        = 0
while k lt 2
  let start  = release[k]
  let want   = wanted[k]
  let window = (time ge start) * (time le start + 600n)
  let inside = inside + window
  let wrong  = window * (want * (v(cout) lt half) + (1 - want) * (v(cout) gt half))
  let last   = vecmax(wrong * index)
  let final  = vecmax(window * index)
  let decided[k] = 0
  if last ge final
    let decided[k] = 601
  end
  if last gt 0
    if last lt final
      let decided[k] = (time[last + 1] - start) * 1e9
    end
  end

  let span   = (time ge joined[k]) * (time le start)
  let after  = time ge start
  let settled = vecmin(after * index + (1 - after) * length(time))
  let away   = span * (abs(v(cbus) - v(cbus)[settled]) gt 10m)
  let last   = vecmax(away * index)
  if last gt 0
    let took = (time[last + 1] - joined[k]) * 1e9
    if took gt recover
      let recover = took
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- figures
* CBUS more than a junction drop outside the supplies during a window means
* the comparator did not load the bench, so no figure is printed and the run
* gives no value. CBUS may swing while CRST is high after a cell change.
let low      = vecmin(v(cbus) + (1 - inside) * 1e3)
let high     = vecmax(v(cbus) - (1 - inside) * 1e3)
let sound    = (low gt -0.5) * (high lt v(vdd)[0] + 0.5)
let cpos     = decided[0]
let cneg     = decided[1]
if sound
  echo "change_pos_ns = $&cpos"
  echo "change_neg_ns = $&cneg"
  echo "recover_ns = $&recover"
else
  echo "change: CBUS spans $&low to $&high V in the windows, no figure printed"
end
.endc
