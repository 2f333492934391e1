* ----------------------------------------------------------------------------
* powerup.inc   bias start-up testbench body common to both kits
* ----------------------------------------------------------------------------

* VDD rises from 0 V in 10 us.
vdd    vdd    0      pwl(0 0 10u {vdd})

* IREF from a PMOS mirror on the same supply, its input rising with VDD
iin    pm     0      pwl(0 0 10u 16u)
xmir   pm     mref   vdd    bench_mirror
vref   mref   iref   0

* outputs at the window centre, rising with VDD
voutp  outp   0      pwl(0 0 10u {(vout_lo + vdd) / 2})
voutn  outn   0      pwl(0 0 10u {(vout_lo + vdd) / 2})

* code 63, and a clock of 2 us that follows VDD
vck    ck     0      pulse(0 1 1u 1n 1n 1u 2u)
bclk   clk    0      v = v(vdd) * v(ck)

xdut   vdd    0      iref   vdd    vdd    vdd    vdd    vdd    vdd    clk    0      0
+      cout   outp   outn   seg6

.control
tran 100n 40u 0 500n

* ---------------------------------------------------------------- figures
* The final current is IOUTP at the end of the run, 30 us after code 63 is
* loaded. A final current more than 2 % from 63 times the IREF of that
* moment means that the bias did not start or started wrong, and gives 41 us.
let index  = vector(length(time))
let last   = length(time) - 1
let final  = -i(voutp)[last]
let units  = final / (63 * i(vref)[last])
let away   = abs(-i(voutp) - final) gt 0.01 * final
let out    = vecmax(away * index)
let took   = 41
if abs(units - 1) le 0.02
  if out lt last
    let took = time[out + 1] * 1e6
  end
end
let final_ma = final * 1e3
echo "powerup_us = $&took"
echo "powerup_final_ma = $&final_ma"
echo "powerup_units = $&units"
.endc
