# ----------------------------------------------------------------------------
# sky130.tcl   SKY130 facts for the sizing tool
# ----------------------------------------------------------------------------

dict set kit  name      sky130
dict set kit  folder    sky130A
dict set kit  limits    signoff/seg6_sky130.limits.toml
dict set kit  supply    {1.62 1.98}
dict set kit  temps     {-40 27 125}

# ---------------------------------------------------------------- corners

#                   process  vdd    temp
dict set kit corners tt  {tt  1.80    27}
dict set kit corners ss  {ss  1.62   -40}
dict set kit corners ff  {ff  1.98   125}
dict set kit corners sf  {sf  1.62   -40}
dict set kit corners fs  {fs  1.98   125}

# ---------------------------------------------------------------- models

# The corner section is loaded file by file, as sign-off does, because .lib on
# the whole library costs 6 to 8 s a run against 0.3 s. Only the MOS and
# capacitor files of the section are read. The mismatch section differs in
# its switch alone.
dict set kit models {
.param mc_mm_switch=%MISMATCH%
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include %PDK%/sky130A/libs.tech/combined/continuous/parameters_fet_%CORNER%.spice
.include %PDK%/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include %PDK%/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include %PDK%/sky130A/libs.tech/combined/continuous/models_global.spice
.include %PDK%/sky130A/libs.tech/combined/continuous/models_fet.spice
.include %PDK%/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include %PDK%/sky130A/libs.tech/combined/corners/%CORNER%.spice
}
dict set kit spiceinit {}
dict set kit mismatch  {off 0 on 1}

# ---------------------------------------------------------------- devices

# Sizes are plain numbers in um, because the kit scales by 1e-6. Each table
# column is the sum of the operating-point parameters listed for it.
foreach {type model word} {
    nmos  sky130_fd_pr__nfet_01v8  nfet
    pmos  sky130_fd_pr__pfet_01v8  pfet
} {
    dict set kit devices $type word      $word
    dict set kit devices $type model     $model
    dict set kit devices $type polarity  [expr {$type eq "nmos" ? 1 : -1}]
    dict set kit devices $type lmin      0.15
    dict set kit devices $type wmin      0.42
    dict set kit devices $type instance  "x%NAME% %D% %G% %S% %B% $model w=%W% l=%L%"
    dict set kit devices $type op        "@m.x%NAME%.m$model\[%P%\]"
    dict set kit devices $type columns {
        gm     {gm}
        gds    {gds}
        gmb    {gmbs}
        vth    {vth}
        vdsat  {vdsat}
        cgg    {cgg cgso cgdo cgbo}
        cdd    {cdd cgdo capbd}
        isub   {isub}
    }
}

# The MIM capacitor between metal3 and the capm plate. Its model grows W and
# L by 0.15 um each and takes 2.0 fF/um2 at the nominal corner.
dict set kit capacitor {type mim word mim model sky130_fd_pr__cap_mim_m3_1 density 2.0 grow 0.15}

# ---------------------------------------------------------------- table grid

dict set kit grid  width   5.0
dict set kit grid  delta   0.005
dict set kit grid  l       {0.15 0.2 0.3 0.5 0.7 1 1.5 2 4}
dict set kit grid  vsb     {0 0.3 0.6 0.9 1.2 1.5}
dict set kit grid  vds     {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8
                            0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0}

# VGS runs in segments of start, stop and step, finer where gm/ID changes fast
dict set kit grid  vgs     {{0 1.5 0.025} {1.55 2.0 0.05}}

# ---------------------------------------------------------------- xschem

# The kit's device symbols and the names of their size parameters. Sizes are
# written in um with the unit that the symbol's netlist needs.
#                  symbol                       w   l   nf  m     unit
dict set kit xschem nmos {sky130_fd_pr/nfet_01v8.sym   W   L   nf  mult  {}}
dict set kit xschem pmos {sky130_fd_pr/pfet_01v8.sym   W   L   nf  mult  {}}
dict set kit xschem mim  {sky130_fd_pr/cap_mim_m3_1.sym W   L   {}  MF    {}}

# The kit's mismatch model draws one sample an instance whatever its m, so
# the m units of a device are written as m instances of a vector name.
dict set kit xschem_units instances

# properties that follow the sizes of a drawn device
foreach {type model} {nmos nfet_01v8 pmos pfet_01v8} {
    dict set kit xschem_body $type [string map [list %MODEL% $model] {
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=%MODEL%
spiceprefix=X
}]
}

# cells of the segment drawn by cellsizer/segment.tcl
dict set kit segment {slice array bias decoder seg6}
