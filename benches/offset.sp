icomp offset
* ----------------------------------------------------------------------------
* offset.sp   comparator input offset from a slow ramp
* ----------------------------------------------------------------------------

* The input difference d = I(CBUS) - I(CREF) ramps from -dspan to +dspan and
* back, with the reset held low. The offset is the mean of the two flip
* points, so the lag of each flip behind the ramp cancels.

.param dspan = 800n
.param tramp = 1m

* supplies and bias
vdd    vdd    0      {vdd}
ibias  vdd    ibias  4u

* cell current into CBUS, reference current out of S
icbus  cbus   0      pwl(0 {16u-dspan/2} {tramp} {16u+dspan/2} {2*tramp} {16u-dspan/2})
iref   cref   0      pwl(0 {16u+dspan/2} {tramp} {16u-dspan/2} {2*tramp} {16u+dspan/2})

* reset released
vcrst  crst   0      0

* load
cout   cout   0      10f

xdut   ibias  cbus   cref   crst   cout   vdd    0      icomp

.control
tran 0.1u 2m 0 0.5u

* ---------------------------------------------------------------- scan
* Each flip is placed after the last sample on the old side of VDD/2 in its
* half of the ramp, and interpolated from there to the next sample. tramp and
* dspan repeat the parameters above, which the control block cannot read.
let half   = v(vdd)[0] / 2
let index  = vector(length(time))
let tramp  = 1m
let dspan  = 800n
let final  = length(time) - 1

let rising = time le tramp
let low    = rising * (v(cout) lt half)
let kup    = vecmax(low * index)
let endup  = vecmax(rising * index)
let falling = time gt tramp
let high   = falling * (v(cout) gt half)
let kdown  = vecmax(high * index)

* both sides seen in each half
let sound  = (v(cout)[0] lt half) * (v(cout)[endup] gt half) * (v(cout)[final] lt half)
let sound  = sound * (kup gt 0) * (kup lt endup) * (kdown gt endup) * (kdown lt final)
if sound
  let tup    = time[kup] + (half - v(cout)[kup]) * (time[kup + 1] - time[kup]) / (v(cout)[kup + 1] - v(cout)[kup])
  let tdown  = time[kdown] + (v(cout)[kdown] - half) * (time[kdown + 1] - time[kdown]) / (v(cout)[kdown] - v(cout)[kdown + 1])
  let dup    = (-dspan + 2 * dspan * tup / tramp) * 1e9
  let ddown  = (dspan - 2 * dspan * (tdown - tramp) / tramp) * 1e9
  let offset = (dup + ddown) / 2
  echo "offset: flips at $&dup nA rising and $&ddown nA falling"
  echo "offset_na = $&offset"
else
  echo "offset: COUT did not flip once each way within +-$&dspan A, no figure printed"
end
.endc

.end
