v {xschem version=3.4.5 file_version=1.2}
T {Written by cellsizer/cace.tcl: cellsizer cace sg13g2} 0 -160 0 0 0.3 0.3 {}
T {Limits from signoff/seg6_sg13g2.limits.toml, bias from sizes/sg13g2.tcl} 0 -140 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value="* output resistance and compliance edge of unit, sg13g2, from the proof deck of cellsizer/unitproof.tcl
.lib CACE\{PDK_ROOT\}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}

.option reltol=1e-7 abstol=1e-15 vntol=1e-12 itl1=400 itl2=200
.temp CACE\{temperature\}
.param vdd = CACE\{vdd\}
.param vout_lo = 0.50
.param centre = \{(vout_lo + vdd) / 2\}
.include CACE\{root\}/build/netlist/sg13g2/unit.spice

* supplies and reference
vdd   vdd  0    \{vdd\}
iref  vdd  vbn  16u
vcen  cen  0    \{centre\}

* reference unit and the booster bias of VSA and VBA
xmr1a r1 vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=2
xmr1b r1 vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=2
xmr2 vbn vcas r1 0 sg13_lv_nmos w=5.02u l=0.5u ng=1 m=6
xmc1a pd vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=2
xmc1b pd vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=2
xmp1 pd pd vdd vdd sg13_lv_pmos w=5.01u l=0.7u ng=1 m=12
xmp2 vcas pd vdd vdd sg13_lv_pmos w=5.01u l=0.7u ng=1 m=12
xmcas vcas vcas 0 0 sg13_lv_nmos w=0.94u l=0.5u ng=1
xmps vsa pd vdd vdd sg13_lv_pmos w=5.01u l=0.7u ng=1 m=61
xmak vk r1 vsa vsa sg13_lv_pmos w=0.63u l=2u ng=1 m=16
xmgk vk vk 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=16
xmar x r1 vsa vsa sg13_lv_pmos w=0.63u l=2u ng=1
xmnr x vba 0 0 sg13_lv_nmos w=5u l=4u ng=1
xmsf vdd x vba 0 sg13_lv_nmos w=5.73u l=4u ng=1 m=2
xmnb vba vba 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=2
xmcx 0 x 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=49
xmcv 0 vsa 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=87

* the other cells of the segment on VSA, lumped
* 62 more cells on VSA, lumped
xm1a_lumped v1l vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=124
xm1b_lumped v1l vbn 0 0 sg13_lv_nmos w=6.05u l=2.49u ng=1 m=124
xm2_lumped v2l g2l v1l 0 sg13_lv_nmos w=5.02u l=0.5u ng=1 m=372
xm4_lumped cen vdd v2l 0 sg13_lv_nmos w=4.96u l=0.13u ng=1 m=310
xma_lumped g2l v1l vsa vsa sg13_lv_pmos w=0.63u l=2u ng=1 m=62
xmn_lumped g2l vba 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=62

* cell in normal mode, output swept
vout  outp  0  \{centre\}
xnormal  vbn  vsa  vba  vdd  0  0  outp  cen  cen  0  unit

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
  if volts[index] le 0.50 + 1e-9
    let start = index
  end
  if volts[index] ge 0.50 - 1e-9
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
