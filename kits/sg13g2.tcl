# ----------------------------------------------------------------------------
# sg13g2.tcl   SG13G2 facts for the sizing tool
# ----------------------------------------------------------------------------

dict set kit  name      sg13g2
dict set kit  folder    ihp-sg13g2
dict set kit  limits    signoff/seg6_sg13g2.limits.toml
dict set kit  supply    {1.08 1.32}
dict set kit  temps     {-40 27 125}

# ---------------------------------------------------------------- corners

#                   process  vdd    temp
dict set kit corners tt  {tt  1.20    27}
dict set kit corners ss  {ss  1.08   -40}
dict set kit corners ff  {ff  1.32   125}
dict set kit corners sf  {sf  1.08   -40}
dict set kit corners fs  {fs  1.32   125}

# ---------------------------------------------------------------- models

# The MOS models are PSP in OSDI, so psp103.osdi is loaded from the run
# folder's .spiceinit before the corner section is read. Each corner has a
# mismatch section of its own, named with a suffix.
dict set kit models {
.lib %PDK%/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%CORNER%%MISMATCH%
}
dict set kit spiceinit {
osdi %PDK%/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
}
dict set kit mismatch  {off {} on _mismatch}

# ---------------------------------------------------------------- devices

# Sizes carry the unit suffix, because the kit works in metres.
foreach {type model word} {
    nmos  sg13_lv_nmos  nmos
    pmos  sg13_lv_pmos  pmos
} {
    dict set kit devices $type word      $word
    dict set kit devices $type model     $model
    dict set kit devices $type polarity  [expr {$type eq "nmos" ? 1 : -1}]
    dict set kit devices $type lmin      0.13
    dict set kit devices $type wmin      0.15
    dict set kit devices $type instance  "x%NAME% %D% %G% %S% %B% $model w=%W%u l=%L%u ng=1"
    dict set kit devices $type op        "@n.x%NAME%.n$model\[%P%\]"
    dict set kit devices $type columns {
        gm     {gm}
        gds    {gds}
        gmb    {gmb}
        vth    {vth}
        vdsat  {vdss}
        cgg    {cgg cgsol cgdol}
        cdd    {cdd cgdol cjd}
        isub   {iavl}
    }
}

# ---------------------------------------------------------------- table grid

dict set kit grid  width   5.0
dict set kit grid  delta   0.005
dict set kit grid  l       {0.13 0.2 0.3 0.5 0.7 1 1.5 2 4}
dict set kit grid  vsb     {0 0.2 0.4 0.6 0.8 1.0}
dict set kit grid  vds     {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8
                            0.9 1.0 1.1 1.2 1.3 1.4}

# VGS runs in segments of start, stop and step, finer where gm/ID changes fast
dict set kit grid  vgs     {{0 0.8 0.025} {0.85 1.4 0.05}}

# ---------------------------------------------------------------- xschem

# The kit's device symbols and the names of their size parameters. Sizes are
# written in um with the unit that the symbol's netlist needs.
#                  symbol                       w   l   nf  m     unit
dict set kit xschem nmos {sg13g2_pr/sg13_lv_nmos.sym   w   l   ng  m     u}
dict set kit xschem pmos {sg13g2_pr/sg13_lv_pmos.sym   w   l   ng  m     u}

# The kit's mismatch model scales with m, so the units of a device are one
# instance with its m.
dict set kit xschem_units m

# properties that follow the sizes of a drawn device
foreach {type model} {nmos sg13_lv_nmos pmos sg13_lv_pmos} {
    dict set kit xschem_body $type "model=$model\nspiceprefix=X"
}

# The segment of regulated cells is not drawn yet.
dict set kit segment {}
