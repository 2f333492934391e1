seg6 full-scale current and static power
* ----------------------------------------------------------------------------
* fullscale.sp   full-scale current and static power
* ----------------------------------------------------------------------------

* Codes 0 and 63 are loaded by the clock in one transient, code 0 at 0.1 us
* and code 63 at 1.1 us, and each is read 0.9 us after its edge, when the
* output currents have settled to within 10 nA.
.option klu method=gear

* supplies and reference
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
voutp  outp   0      {(vout_lo + vdd) / 2}
voutn  outn   0      {(vout_lo + vdd) / 2}

* codes, in normal mode
vd5    d5     0      pwl(0 0 1u 0 1.001u {vdd})
vd4    d4     0      pwl(0 0 1u 0 1.001u {vdd})
vd3    d3     0      pwl(0 0 1u 0 1.001u {vdd})
vd2    d2     0      pwl(0 0 1u 0 1.001u {vdd})
vd1    d1     0      pwl(0 0 1u 0 1.001u {vdd})
vd0    d0     0      pwl(0 0 1u 0 1.001u {vdd})
vclk   clk    0      pulse(0 {vdd} 0.1u 1n 1n 0.5u 1u)
vcal   cal    0      0
vcrst  crst   0      0

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.control
tran 50n 2u 0 100n

* ---------------------------------------------------------------- figures
* Both outputs give the full-scale current: IOUTP from code 0 to 63 and
* IOUTN from 63 to 0. The power is VDD times the supply current and the
* output currents at code 63, as if both outputs returned to VDD.
let index  = vector(length(time))
let zero   = vecmax((time le 1u) * index)
let full   = length(time) - 1
let fsp    = (i(voutp)[zero] - i(voutp)[full]) * 1e3
let fsn    = (i(voutn)[full] - i(voutn)[zero]) * 1e3
let power  = -v(vdd)[full] * (i(vdd)[full] + i(voutp)[full] + i(voutn)[full]) * 1e3
echo "fs_ma = $&fsp"
echo "fs_ma = $&fsn"
echo "power_mw = $&power"
.endc

.end
