* ----------------------------------------------------------------------------
* calibrate.inc   calibration testbench body common to both kits
* ----------------------------------------------------------------------------

.param itrim = 32n

* supplies and reference, and both outputs at the window centre, where the
* cal_error figure is taken
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
voutp  outp   0      {(vout_lo + vdd) / 2}
voutn  outn   0      {(vout_lo + vdd) / 2}

* ---------------------------------------------------------------- sequence
* Code 1 is loaded in normal mode at 0.1 us and read at 0.9 us. At 1.0 us
* calibration mode starts with address 63, which selects no cell, and CRST
* high. Address 0 selects cell 0 at 1.1 us, CRST falls T later, and the
* window of 600 ns shows COUT with the cell 32 nA above the reference. CRST
* rises at the window end, address 63 empties the bus at 1.8 us plus T, the
* trim turns to 32 nA below the reference, and address 0 selects cell 0 again
* at 1.9 us plus T for the second window.
vd5    d5     0      pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vd4    d4     0      pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vd3    d3     0      pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vd2    d2     0      pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vd1    d1     0      pwl(0 0 1.0u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vd0    d0     0      pwl(0 {vdd} 1.1u {vdd} 1.101u 0 {1.8u+tsettle} 0 {1.801u+tsettle} {vdd}
+                        {1.9u+tsettle} {vdd} {1.901u+tsettle} 0)
vclk   clk    0      pwl(0 0 0.1u 0 0.101u {vdd})
vcal   cal    0      pwl(0 0 1.0u 0 1.001u {vdd})
vcrst  crst   0      pwl(0 {vdd} {1.1u+tsettle} {vdd} {1.101u+tsettle} 0 {1.7u+tsettle} 0
+                        {1.701u+tsettle} {vdd} {1.9u+2*tsettle} {vdd} {1.901u+2*tsettle} 0)

* The trim sinks from CBUS beside the cell, so the comparator sees the cell
* 32 nA above or below the reference unit.
itrim  xdut.cbus 0   pwl(0 0 1.05u 0 1.051u {itrim} {1.85u+tsettle} {itrim}
+                        {1.851u+tsettle} {-itrim})

* read back by the control block
vtset  tset   0      {tsettle}

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.tran 1n {2.5u + 2 * tsettle} 0 1n

.control

* ---------------------------------------------------------------- currents
* Cell 0 against cell 1 in normal mode at 0.9 us, and in calibration mode at
* the end of each settling time, whose mean leaves out the trim. The kit's
* deck runs the transient and names the currents icell and ispare.
let tset     = v(tset)[0]
let apart    = icell - ispare
meas tran inorm find icell at=0.9u
meas tran dnorm find apart at=0.9u
let at       = 1.1u + tset - 10n
meas tran ipos find icell at=$&at
meas tran dpos find apart at=$&at
let at       = 1.9u + 2 * tset - 10n
meas tran ineg find icell at=$&at
meas tran dneg find apart at=$&at
let ical     = (ipos + ineg) / 2
let diff     = ((dpos + dneg) / 2 - dnorm) * 1e9
let error    = abs(diff)
let inorm_ua = inorm * 1e6
let ical_ua  = ical * 1e6

* ---------------------------------------------------------------- windows
let release  = vector(2)
let wanted   = vector(2)
let release[0] = 1.1005u + tset
let release[1] = 1.9005u + 2 * tset
let wanted[0]  = 1
let wanted[1]  = 0

* ---------------------------------------------------------------- scan
* A decision is the time after which COUT stays on the correct side of
* VDD/2 up to the window end. COUT on the wrong side at the end gives 601.
let half     = v(vdd)[0] / 2
let index    = vector(length(time))
let inside   = 0 * time
let decided  = vector(2)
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
  let k = k + 1
end

* ---------------------------------------------------------------- figures
* CBUS more than a junction drop outside the supplies during a window means
* the bus lost its cell, so no figure is printed and the run gives no value.
let low      = vecmin(v(xdut.cbus) + (1 - inside) * 1e3)
let high     = vecmax(v(xdut.cbus) - (1 - inside) * 1e3)
let sound    = (low gt -0.5) * (high lt v(vdd)[0] + 0.5)
let cpos     = decided[0]
let cneg     = decided[1]
if sound
  echo "cal_error_na = $&error"
  echo "cal_diff_na = $&diff"
  echo "cal_pos_ns = $&cpos"
  echo "cal_neg_ns = $&cneg"
  echo "cell_normal_ua = $&inorm_ua"
  echo "cell_cal_ua = $&ical_ua"
  echo "cbus_v = $&low"
else
  echo "calibrate: CBUS spans $&low to $&high V in the windows, no figure printed"
end
.endc
