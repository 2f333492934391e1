v {xschem version=3.4.5 file_version=1.2}
T {Written by cellsizer/cace.tcl: cellsizer cace sky130} 0 -160 0 0 0.3 0.3 {}
T {Limits from signoff/seg6_sky130.limits.toml, bias from sizes/sky130.tcl} 0 -140 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value="* output resistance and compliance edge of unit, sky130, from the proof deck of cellsizer/unitproof.tcl
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_fet_CACE\{corner\}.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_global.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include CACE\{PDK_ROOT\}/sky130A/libs.tech/combined/corners/CACE\{corner\}.spice

.option reltol=1e-7 abstol=1e-15 vntol=1e-12 itl1=400 itl2=200
.temp CACE\{temperature\}
.param vdd = CACE\{vdd\}
.param vout_lo = 0.70
.param centre = \{(vout_lo + vdd) / 2\}
.include CACE\{root\}/build/netlist/sky130/unit.spice

* supplies and reference
vdd   vdd  0    \{vdd\}
iref  vdd  vbn  16u
vcen  cen  0    \{centre\}

* reference unit, a low-voltage cascode diode, and the VCAS diode
xmr1a_1 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1a_2 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1a_3 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_1 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_2 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr1b_3 r1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmr2_1 vbn vcas r1 0 sky130_fd_pr__nfet_01v8 w=3.33 l=0.3
xmc1a_1 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1a_2 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1a_3 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_1 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_2 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmc1b_3 pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.27 l=2.05
xmp1_1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_4 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_5 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_6 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_7 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_8 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp1_9 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_1 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_2 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_3 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_4 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_5 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_6 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_7 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_8 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmp2_9 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.7
xmcas_1 ncas vcas 0 0 sky130_fd_pr__nfet_01v8 w=5.34 l=4
xmcasb_1 vcas vcas ncas 0 sky130_fd_pr__nfet_01v8 w=5.34 l=4

* cell in normal mode, output swept
vout  outp  0  \{centre\}
xnormal  vbn  vcas  vdd  0  0  outp  cen  cen  0  unit

.control
dc vout 0.3 CACE\{vdd\} 0.005

* resistance at every point, central differences inside the sweep
let volts = v(outp)
let amps  = -i(vout)
let last  = length(volts) - 1
let routs = volts * 0
let index = 0
while index le last
  let below = index - 1
  if below lt 0
    let below = 0
  end
  let above = index + 1
  if above gt last
    let above = last
  end
  let dv = volts[above] - volts[below]
  let di = amps[above] - amps[below]
  let routs[index] = 1e30
  if di gt 0
    let routs[index] = dv / di
  end
  let index = index + 1
end

* least resistance from vout_lo to VDD, and the last point at or below vout_lo
let rmin  = 1e30
let start = -1
let index = 0
while index le last
  if volts[index] le 0.70 + 1e-9
    let start = index
  end
  if volts[index] ge 0.70 - 1e-9
    if routs[index] lt rmin
      let rmin = routs[index]
    end
  end
  let index = index + 1
end

* edge where the resistance falls to the target, scanning down from vout_lo.
* A cell below the target at vout_lo has its edge above it, at the first
* point that reaches the target, or at VDD where none does.
let edge = volts[0]
let found = 0
if routs[start] lt 1e+07
  let found = 1
  let edge  = volts[last]
  let rising = 0
  let index = start + 1
  while index le last
    if rising eq 0
      if routs[index] ge 1e+07
        let rising = 1
        let edge   = volts[index]
      end
    end
    let index = index + 1
  end
end
let index = start - 1
while index ge 0
  if found eq 0
    if routs[index] lt 1e+07
      let found = 1
      let edge  = volts[index + 1]
      if routs[index + 1] lt 1e29
        let share = ln(1e+07 / routs[index]) / ln(routs[index + 1] / routs[index])
        let edge  = volts[index] + share * (volts[index + 1] - volts[index])
      end
    end
  end
  let index = index - 1
end

* figures for CACE, in Ohm and V
if rmin lt 1e29
  echo \\"$&rmin $&edge\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
