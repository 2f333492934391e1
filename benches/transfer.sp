seg6 transfer characteristic
* ----------------------------------------------------------------------------
* transfer.sp   differential nonlinearity over all 64 codes
* ----------------------------------------------------------------------------

* Code n is loaded by the clock edge at 0.1 us plus n periods of 0.2 us and
* read 10 ns before the next edge. Each bit changes in the middle of the low
* phase of the clock, half way between the falling and the rising edge.
.option klu method=gear rshunt=1e12 trtol=20
.param tcode = 0.2u
.save i(voutp) i(voutn) v(tc)

* supplies and reference
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
voutp  outp   0      {(vout_lo + vdd) / 2}
voutn  outn   0      {(vout_lo + vdd) / 2}

* codes 0 to 63
vd5    d5     0      pulse(0 {vdd} {0.1u + 31.75 * tcode} 1n 1n {32 * tcode - 1n} {64 * tcode})
vd4    d4     0      pulse(0 {vdd} {0.1u + 15.75 * tcode} 1n 1n {16 * tcode - 1n} {32 * tcode})
vd3    d3     0      pulse(0 {vdd} {0.1u + 7.75 * tcode} 1n 1n {8 * tcode - 1n} {16 * tcode})
vd2    d2     0      pulse(0 {vdd} {0.1u + 3.75 * tcode} 1n 1n {4 * tcode - 1n} {8 * tcode})
vd1    d1     0      pulse(0 {vdd} {0.1u + 1.75 * tcode} 1n 1n {2 * tcode - 1n} {4 * tcode})
vd0    d0     0      pulse(0 {vdd} {0.1u + 0.75 * tcode} 1n 1n {tcode - 1n} {2 * tcode})
vclk   clk    0      pulse(0 {vdd} 0.1u 1n 1n {tcode / 2} {tcode})
vcal   cal    0      0
vcrst  crst   0      0

* read back by the control block
vtcode tc     0      {tcode}

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.tran 10n {0.1u + 64 * tcode} 0 50n

.control
run

* ---------------------------------------------------------------- codes
* Each code reads the current that IOUTP sinks, less the current that IOUTN
* sinks, so a cell that moves from one output to the other counts twice and
* the current of the bias, which neither output carries, drops out.
let tcode  = v(tc)[0]
let codes  = vector(64)
let code   = 0
while code lt 64
  let at = 0.1u + (code + 1) * tcode - 10n
  meas tran ip find i(voutp) at=$&at
  meas tran in find i(voutn) at=$&at
  let codes[code] = (in - ip) / 2
  let code = code + 1
end

* ---------------------------------------------------------------- figures
* The LSB is the mean step from code 0 to code 63. Each of the 63 steps is
* printed as the current of the cell that it adds and as its DNL. An LSB
* below half or above one and a half units means that the segment did not
* work, and no figure is printed, so the run gives no value.
let lsb    = (codes[63] - codes[0]) / 63
let lsb_ua = lsb * 1e6
if (lsb gt 8u) * (lsb lt 24u)
  echo "lsb_ua = $&lsb_ua"
  let code = 1
  while code lt 64
    let step    = codes[code] - codes[code - 1]
    let cell_ua = step * 1e6
    let dnl     = abs(step / lsb - 1)
    echo "cell_ua = $&cell_ua"
    echo "dnl_abs_lsb = $&dnl"
    let code = code + 1
  end
else
  echo "transfer: an LSB of $&lsb_ua uA, no figure printed"
end
.endc

.end
