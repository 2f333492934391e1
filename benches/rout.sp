seg6 output resistance
* ----------------------------------------------------------------------------
* rout.sp   output resistance of the cell that code 1 turns on
* ----------------------------------------------------------------------------

* The latches are loaded by the clock in a transient, because node sets on
* the 63 latches cost more than the whole run. IOUTP then rises in one ramp
* that passes vout_lo at 100 us and reaches VDD 1 ms later, slowly enough
* that the charge of the output capacitance moves no figure. The ramp has a
* corner of unchanged slope at vout_lo, where the solver places a time step.
* The run is read on a grid of 10 us, so each step of the grid spans 9 to
* 13 mV, and none reaches below vout_lo. Slopes taken between the unequal
* steps of the solver right after a corner gave a few MOhm from currents of
* picoamperes.
.option klu method=gear
.param tramp = 1m
.param tlo = {tramp * 40m / (vdd - vout_lo)}

* supplies and reference
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
voutn  outn   0      {(vout_lo + vdd) / 2}
voutp  outp   0      pwl(0 {vout_lo - 40m} {100u - tlo} {vout_lo - 40m} 100u {vout_lo} {100u + tramp} {vdd})

* code 1, loaded at 0.1 us, in normal mode
vd5    d5     0      0
vd4    d4     0      0
vd3    d3     0      0
vd2    d2     0      0
vd1    d1     0      0
vd0    d0     0      {vdd}
vclk   clk    0      pwl(0 0 0.1u 0 0.101u {vdd})
vcal   cal    0      0
vcrst  crst   0      0

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.control
tran 10u 1.1m 0 10u
linearize v(outp) i(voutp)

* ---------------------------------------------------------------- figures
* The resistance of each step of the grid from vout_lo up is its rise of
* the output voltage over the rise of the current that IOUTP sinks, so no
* slope from below vout_lo enters, and a step where the current rises by no
* more than 1 fA is no candidate for the least. A cell that sinks less than
* half or more than one and a half units at vout_lo, or a sweep with no
* candidate, prints no figure, so the run gives no value.
let index  = vector(length(time))
let last   = length(time) - 1
let pre    = length(time) - 2
let bottom = vecmin((time lt 99.5u) * 1e9 + index)
let unit   = -i(voutp)[bottom]
let v0     = v(outp)[0,$&pre]
let v1     = v(outp)[1,$&last]
let i0     = -i(voutp)[0,$&pre]
let i1     = -i(voutp)[1,$&last]
let t0     = time[0,$&pre]
let inside = (t0 ge 99.5u) * ((i1 - i0) gt 1f)
let any    = vecmax(inside)
let rout   = inside * (v1 - v0) / ((i1 - i0) * inside + 1 - inside) * 1e-6 + (1 - inside) * 1e30
let least  = vecmin(rout)
let steps  = vector(length(rout))
let at     = vecmax((rout le least) * steps)
let where  = (v0[at] + v1[at]) / 2
let sound  = (unit gt 8u) * (unit lt 24u) * any
if sound
  echo "rout_min_mohm = $&least"
  echo "rout_vout_v = $&where"
else
  echo "rout: IOUTP sinks $&unit A at vout_lo, rising steps $&any, no figure printed"
end
.endc

.end
