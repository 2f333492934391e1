seg6 unit mismatch
* ----------------------------------------------------------------------------
* mismatch.sp   one cell against the mean unit of the same sample
* ----------------------------------------------------------------------------

* Codes 31 and 32 are loaded at 0.1 us and 0.6 us and each is read 10 ns
* before the next edge. Code 32 adds cell 31, the last cell of row 3, so
* that every bit of the code changes.
.option klu method=gear rshunt=1e12 trtol=20
.param tcode = 0.5u
.save i(voutp) i(voutn) v(tc)

* supplies and reference
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
voutp  outp   0      {(vout_lo + vdd) / 2}
voutn  outn   0      {(vout_lo + vdd) / 2}

* code 31, then code 32, in normal mode
vd5    d5     0      pwl(0 0 {0.1u + 0.75 * tcode} 0 {0.101u + 0.75 * tcode} {vdd})
vd4    d4     0      pwl(0 {vdd} {0.1u + 0.75 * tcode} {vdd} {0.101u + 0.75 * tcode} 0)
vd3    d3     0      pwl(0 {vdd} {0.1u + 0.75 * tcode} {vdd} {0.101u + 0.75 * tcode} 0)
vd2    d2     0      pwl(0 {vdd} {0.1u + 0.75 * tcode} {vdd} {0.101u + 0.75 * tcode} 0)
vd1    d1     0      pwl(0 {vdd} {0.1u + 0.75 * tcode} {vdd} {0.101u + 0.75 * tcode} 0)
vd0    d0     0      pwl(0 {vdd} {0.1u + 0.75 * tcode} {vdd} {0.101u + 0.75 * tcode} 0)
vclk   clk    0      pulse(0 {vdd} 0.1u 1n 1n {tcode / 2} {tcode})
vcal   cal    0      0
vcrst  crst   0      0

* read back by the control block
vtcode tc     0      {tcode}

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.tran 10n {0.1u + 2 * tcode} 0 50n

.control
run

* ---------------------------------------------------------------- figures
* The cell is the step of half the difference of the output currents, so a
* cell that moves from one output to the other counts once. Every cell
* drives one of the outputs, so their sum over 63 is the mean unit of the
* sample. A mean unit below half or above one and a half units means that
* the segment did not work, and no figure is printed.
let tcode  = v(tc)[0]
let at     = 0.1u + tcode - 10n
meas tran ip0 find i(voutp) at=$&at
meas tran in0 find i(voutn) at=$&at
let at     = 0.1u + 2 * tcode - 10n
meas tran ip1 find i(voutp) at=$&at
meas tran in1 find i(voutn) at=$&at
let cell   = ((in1 - ip1) - (in0 - ip0)) / 2
let mean   = -(ip0 + in0 + ip1 + in1) / 126
let rel    = cell / mean
let cell_ua = cell * 1e6
let mean_ua = mean * 1e6
if (mean gt 8u) * (mean lt 24u)
  echo "unit_rel = $&rel"
  echo "unit_ua = $&cell_ua"
  echo "mean_ua = $&mean_ua"
else
  echo "mismatch: a mean unit of $&mean_ua uA, no figure printed"
end
.endc

.end
