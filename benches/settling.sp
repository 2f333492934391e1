seg6 full-scale settling
* ----------------------------------------------------------------------------
* settling.sp   settling of both outputs after a step from code 0 to 63
* ----------------------------------------------------------------------------

* Code 0 is loaded at 0.1 us and code 63 at 0.3 us, and each output returns
* to VDD through 50 Ohm. The final value is taken 500 ns after the step.
.option klu method=gear rshunt=1e12 trtol=20
.param tstep = 0.3u
.save v(outp) v(outn) v(ts)

* supplies and reference
vdd    vdd    0      {vdd}
iref   vdd    iref   16u
rloadp vdd    outp   50
rloadn vdd    outn   50

* code 0, then code 63, in normal mode
vd5    d5     0      pwl(0 0 0.2u 0 0.201u {vdd})
vd4    d4     0      pwl(0 0 0.2u 0 0.201u {vdd})
vd3    d3     0      pwl(0 0 0.2u 0 0.201u {vdd})
vd2    d2     0      pwl(0 0 0.2u 0 0.201u {vdd})
vd1    d1     0      pwl(0 0 0.2u 0 0.201u {vdd})
vd0    d0     0      pwl(0 0 0.2u 0 0.201u {vdd})
vclk   clk    0      pwl(0 0 0.1u 0 0.101u {vdd} 0.2u {vdd} 0.201u 0 {tstep} 0 {tstep + 1n} {vdd})
vcal   cal    0      0
vcrst  crst   0      0

* read back by the control block
vtstep ts     0      {tstep}

xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst
+      cout   outp   outn   seg6

.tran 0.1n {tstep + 500n} 0 0.5n

.control
run

* ---------------------------------------------------------------- figures
* Each output settles when it stays within 0.1 % of its step of its final
* value. The time counts from the middle of the clock edge.
let tstep  = v(ts)[0] + 0.5n
let index  = vector(length(time))
let last   = length(time) - 1
let before = vecmax((time le tstep) * index)
foreach node outp outn
  let wave  = v($node)
  let swing = abs(wave[last] - wave[before])
  let away  = (time gt tstep) * (abs(wave - wave[last]) gt 1m * swing)
  let out   = vecmax(away * index)
  let took  = 0
  if out gt 0
    let took = (time[out + 1] - tstep) * 1e9
  end
  echo "settle_ns = $&took"
end
.endc

.end
