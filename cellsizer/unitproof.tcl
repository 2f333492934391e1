# ----------------------------------------------------------------------------
# unitproof.tcl   sized unit cell held against ngspice
# ----------------------------------------------------------------------------

namespace eval cellsizer::unitproof {
    variable rout_band  0.25
    variable edge_band  0.05       ;# V
    variable cal_band   0.30
    variable cal_floor  2.0        ;# nA
    variable sigma_band 0.25
    variable step       0.005      ;# V, output sweep
    variable floor      0.3        ;# V, bottom of the compliance sweep
    variable low_floor  0.15       ;# V, the same for a regulated cell
    variable v1_band    5.0        ;# mV, V1 of a cell against the reference unit
    variable step_size  0.1        ;# V, output step of the booster loop
    variable step_time  2u         ;# s, its transient

    # A current pulse into X of the replica kicks the loop of VBA, whose
    # ringing after the pulse is judged as the step's.
    variable kick_size  20e-9      ;# A
    variable kick_start 600e-9     ;# s
    variable kick_end   800e-9     ;# s

    # overshoot of a loop of two poles with 45 degrees of phase margin
    variable ring_limit 0.23
}

# ---------------------------------------------------------------- deck

# The instance lines of one sizes entry, one a unit
proc cellsizer::unitproof::units {kit sizes section name drain gate source bulk} {
    if {![dict exists $sizes $section $name]} {
        error "the sizes hold no $section $name"
    }
    lassign [dict get $sizes $section $name] word w l nf m
    set type [dict get [cellsizer::sizes::device $kit $sizes $section $name] type]

    # A kit whose models scale with m takes the units as one instance, as its
    # schematics do.
    if {[dict get $kit xschem_units] eq "m"} {
        set line [cellsizer::kit::instance $kit $type [string tolower $name] $drain $gate $source $bulk $w $l]
        return [list [expr {$m > 1 ? "$line m=$m" : $line}]]
    }
    set lines {}
    for {set index 1} {$index <= $m} {incr index} {
        lappend lines [cellsizer::kit::instance $kit $type [string tolower $name]_$index \
            $drain $gate $source $bulk $w $l]
    }
    return $lines
}

# The bias from the sizes: the reference unit as a low-voltage cascode diode
# that drains the given node, the copy unit and the VCAS diode, on the given
# ground
proc cellsizer::unitproof::bias {kit sizes {diode vbn} {ground 0} {booster 1}} {
    set lines {}
    set entries [list \
        MR1A  r1      vbn   $ground  $ground \
        MR1B  r1      vbn   $ground  $ground \
        MR2   $diode  vcas  r1       $ground \
        MC1A  pd      vbn   $ground  $ground \
        MC1B  pd      vbn   $ground  $ground \
        MP1   pd      pd    vdd      vdd \
        MP2   vcas    pd    vdd      vdd]
    if {[dict exists $sizes bias MCASB]} {
        lappend entries MCAS ncas vcas $ground $ground MCASB vcas vcas ncas $ground
    } else {
        lappend entries MCAS vcas vcas $ground $ground
    }
    foreach {name drain gate source bulk} $entries {
        lappend lines {*}[units $kit $sizes bias $name $drain $gate $source $bulk]
    }

    # booster lines of a regulated cell: VSA from the source MPS, with the
    # follower MAK into MGK, and VBA held by the replica MAR against MNR
    if {$booster && [dict exists $sizes bias MAR]} {
        foreach {name drain gate source bulk} [list \
            MPS  vsa  pd    vdd      vdd \
            MAK  vk   r1    vsa      vsa \
            MGK  vk   vk    $ground  $ground \
            MAR  x    r1    vsa      vsa \
            MNR  x    vba   $ground  $ground \
            MSF  vdd  x     vba      $ground \
            MNB  vba  vba   $ground  $ground \
            MCX  $ground  x    $ground  $ground \
            MCV  $ground  vsa  $ground  $ground] {
            lappend lines {*}[units $kit $sizes bias $name $drain $gate $source $bulk]
        }
    }
    return $lines
}

# The other boosters of the segment on VSA, as cells of the unit in normal
# mode with their outputs at the node cen, lumped into one of m times the
# units. A plain cell has none.
proc cellsizer::unitproof::load {kit sizes {count 62}} {
    if {![dict exists $sizes unit MA]} {
        return {}
    }
    set lines [list "* $count more cells on VSA, lumped"]
    foreach {name drain gate source bulk} {
        M1A  v1l   vbn   0    0
        M1B  v1l   vbn   0    0
        M2   v2l   g2l   v1l  0
        M4   cen   vdd   v2l  0
        MA   g2l   v1l   vsa  vsa
        MN   g2l   vba   0    0
    } {
        lassign [dict get $sizes unit $name] word w l nf m
        set type [dict get [cellsizer::sizes::device $kit $sizes unit $name] type]
        lappend lines "[cellsizer::kit::instance $kit $type [string tolower $name]_lumped \
            $drain $gate $source $bulk $w $l] m=[expr {$count * $m}]"
    }
    return $lines
}

# One deck a process corner. The cell is placed twice on one bias, once in
# normal mode with its output swept and once in calibration mode, and each
# supply and temperature of the list is run in turn.
proc cellsizer::unitproof::deck {kit sizes process combos vout_lo} {
    # each combo is a supply, a temperature and the CBUS voltage of calibration
    variable step
    variable floor
    variable low_floor
    variable step_size
    variable step_time
    variable kick_size
    variable kick_start
    variable kick_end
    set kit_name [dict get $kit name]

    set lines [list "cellsizer unit cell $kit_name $process"]
    lappend lines [cellsizer::kit::models $kit $process]
    lappend lines ".option reltol=1e-7 abstol=1e-15 vntol=1e-12 itl1=400 itl2=200"
    lappend lines ""
    set regulated [dict exists $sizes unit MA]
    lappend lines "* unit cell, M1 as two halves"
    if {$regulated} {
        lappend lines ".subckt unit outp outn cbus gp gn g3 vbn vcas vsa vba"
        set devices {
            M1A  v1    vbn   0    0
            M1B  v1    vbn   0    0
            M2   v2    g2    v1   0
            M4   outp  gp    v2   0
            M5   outn  gn    v2   0
            M3A  cbus  g3    v2   0
            MA   g2    v1    vsa  vsa
            MN   g2    vba   0    0
        }
    } else {
        lappend lines ".subckt unit outp outn cbus gp gn g3 vbn vcas"
        set devices {
            M1A  v1    vbn   0    0
            M1B  v1    vbn   0    0
            M2   v2    vcas  v1   0
            M4   outp  gp    v2   0
            M5   outn  gn    v2   0
            M3A  cbus  g3    v2   0
        }
    }
    foreach {name drain gate source bulk} $devices {
        lappend lines {*}[units $kit $sizes unit $name $drain $gate $source $bulk]
    }
    lappend lines ".ends"
    lappend lines ""
    lappend lines "* supplies and reference"
    lappend lines "vdd   vdd  0  1.8"
    lappend lines "iref  vdd  vbn  16u"
    lappend lines "vcen  cen  0  1.2"
    lappend lines ""
    lappend lines "* reference unit, a low-voltage cascode diode, and the VCAS diode"
    lappend lines {*}[bias $kit $sizes]
    lappend lines ""
    lappend lines "* cells in normal and calibration mode"
    if {$regulated} {
        # The step of the output rides on vout, and is 0 V for op and dc.
        lappend lines "vout  outp  ostep  1.2"
        lappend lines "vstep ostep 0  pulse(0 $step_size 100n 1n 1n 10u 20u)"
        lappend lines [format "ikick 0 x pulse(0 %g %g 1n 1n %g 10u)" $kick_size $kick_start \
            [expr {$kick_end - $kick_start - 1e-9}]]
    } else {
        lappend lines "vout  outp  0  1.2"
    }
    lappend lines "vcal  cbc   0  1.2"
    set lines_extra [expr {$regulated ? "  vsa  vba" : ""}]
    lappend lines "xnormal  outp  cen  cen  vdd  0    0    vbn  vcas$lines_extra  unit"
    lappend lines "xcal     cen   cen  cbc  0    0    vdd  vbn  vcas$lines_extra  unit"
    lappend lines {*}[load $kit $sizes]
    lappend lines ""
    lappend lines ".control"
    lappend lines "set filetype=binary"
    lappend lines "set appendwrite"
    set saves "i(vout) i(vcal) v(vbn) v(vcas) v(xnormal.v1) v(xnormal.v2) v(xcal.v2)"
    if {$regulated} {
        append saves " v(r1) v(vsa) v(vba) v(xnormal.g2)"
    }
    lappend lines "save $saves"
    foreach combo $combos {
        lassign $combo vdd temp cbus
        set centre [expr {($vout_lo + $vdd) / 2.0}]
        lappend lines "alter vdd dc = $vdd"
        lappend lines "alter vcen dc = $centre"
        lappend lines "alter vcal dc = $cbus"
        lappend lines "alter vout dc = $centre"
        lappend lines "option temp = $temp"
        lappend lines "op"
        lappend lines "write cell.raw"
        lappend lines "dc vout [expr {$regulated ? $low_floor : $floor}] $vdd $step"
        lappend lines "write cell.raw"
        if {$regulated} {
            lappend lines "tran 1n $step_time 0 1n"
            lappend lines "write cell.raw"
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- figures

# Smallest output resistance over a part of an output sweep, from central
# differences, in MOhm with the current in A
proc cellsizer::unitproof::resistances {volts currents} {
    set result {}
    set last [expr {[llength $volts] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set a [expr {max(0, $index - 1)}]
        set b [expr {min($last, $index + 1)}]
        set dv [expr {[lindex $volts $b] - [lindex $volts $a]}]
        set di [expr {[lindex $currents $b] - [lindex $currents $a]}]
        if {$di <= 0} {
            lappend result Inf
        } else {
            lappend result [expr {$dv / $di * 1e-6}]
        }
    }
    return $result
}

proc cellsizer::unitproof::least_rout {volts routs low high} {
    set best {}
    foreach volt $volts rout $routs {
        if {$volt < $low - 1e-9 || $volt > $high + 1e-9 || $rout eq "Inf"} {
            continue
        }
        if {$best eq {} || $rout < [dict get $best rout]} {
            set best [dict create rout $rout vout $volt]
        }
    }
    if {$best eq {}} {
        error "the sweep holds no point from $low to $high V"
    }
    return $best
}

# Output voltage below vout_lo at which the output resistance falls to the
# target, scanning down from vout_lo as the tool does. Returns the edge and
# whether the sweep ended first.
proc cellsizer::unitproof::edge {volts routs vout_lo target} {
    set start -1
    for {set index 0} {$index < [llength $volts]} {incr index} {
        if {[lindex $volts $index] <= $vout_lo + 1e-9} {
            set start $index
        }
    }
    if {$start < 0} {
        error "the sweep starts above vout_lo"
    }
    set above [lindex $routs $start]
    if {$above ne "Inf" && $above < $target} {
        return [dict create edge [lindex $volts $start] below 0]
    }
    for {set index [expr {$start - 1}]} {$index >= 0} {incr index -1} {
        set rout [lindex $routs $index]
        if {$rout ne "Inf" && $rout < $target} {
            set upper [lindex $routs $index+1]
            set v0 [lindex $volts $index]
            set v1 [lindex $volts $index+1]
            if {$upper eq "Inf"} {
                return [dict create edge $v1 below 0]
            }
            set share [expr {log($target / $rout) / log($upper / $rout)}]
            return [dict create edge [expr {$v0 + $share * ($v1 - $v0)}] below 0]
        }
    }
    return [dict create edge [lindex $volts 0] below 1]
}

# ---------------------------------------------------------------- runs

# Supplies and temperatures of one process corner, each with the CBUS
# voltage at which the tool predicts cal_error there, or the window centre
proc cellsizer::unitproof::combos {targets process kit rows} {
    set pairs {}
    foreach vdd [dict get $targets supply] {
        foreach temp [dict get $targets temps] {
            lappend pairs [list $vdd $temp]
        }
    }
    dict for {name corner} [dict get $kit corners] {
        lassign $corner corner_process vdd temp
        if {$corner_process eq $process && [list $vdd $temp] ni $pairs} {
            lappend pairs [list $vdd $temp]
        }
    }
    set combos {}
    foreach pair $pairs {
        lassign $pair vdd temp
        set cbus [expr {([dict get $targets vout_lo] + $vdd) / 2.0}]
        foreach row $rows {
            if {[dict get $row quantity] eq "cal_error" && [dict get $row process] eq $process &&
                [dict get $row vdd] == $vdd && [dict get $row temp] == $temp} {
                set cbus [dict get $row at]
            }
        }
        lappend combos [list $vdd $temp $cbus]
    }
    return $combos
}

# Runs every process corner and returns one dict a supply and temperature
proc cellsizer::unitproof::simulate {kit sizes targets rows work} {
    set vout_lo [dict get $targets vout_lo]
    set results {}
    foreach process [dict keys [dict get $kit corners]] {
        set combos [combos $targets $process $kit $rows]
        set folder [file normalize [file join $work $process]]
        cellsizer::kit::ngspice $kit $folder [deck $kit $sizes $process $combos $vout_lo]
        set raw [file join $folder cell.raw]
        set plots [cellsizer::raw::read $raw]
        set regulated [dict exists $sizes unit MA]
        set per [expr {$regulated ? 3 : 2}]
        if {[llength $plots] != $per * [llength $combos]} {
            error "the $process run wrote [llength $plots] plots, not [expr {$per * [llength $combos]}]"
        }
        set index 0
        foreach combo $combos {
            lassign $combo vdd temp cbus
            set op [dict get [lindex $plots $index] vectors]
            set sweep [dict get [lindex $plots [expr {$index + 1}]] vectors]
            set booster {}
            if {$regulated} {
                set booster [booster_figures $process $op [dict get [lindex $plots [expr {$index + 2}]] vectors]]
            }
            incr index $per
            foreach name {i(vout) i(vcal) v(vbn) v(vcas) v(xnormal.v1) v(xnormal.v2) v(xcal.v2)} {
                set bare [cellsizer::raw::bare $name]
                if {![dict exists $op $bare]} {
                    error "the $process run holds no vector $name"
                }
            }
            foreach name {v-sweep i(vout)} {
                if {![dict exists $sweep [cellsizer::raw::bare $name]]} {
                    error "the $process sweep holds no vector $name"
                }
            }
            set get [list apply {{vectors name} {
                lindex [dict get $vectors [cellsizer::raw::bare $name]] 0
            }}]
            set normal [expr {-[{*}$get $op i(vout)]}]
            set cal    [expr {-[{*}$get $op i(vcal)]}]
            set volts [dict get $sweep v-sweep]
            set currents [lmap value [dict get $sweep [cellsizer::raw::bare i(vout)]] {expr {-$value}}]
            set routs [resistances $volts $currents]
            lappend results [dict create process $process vdd $vdd temp $temp cbus $cbus \
                cal_error [expr {1e9 * ($cal - $normal)}] normal $normal \
                vbn [{*}$get $op v(vbn)] vcas [{*}$get $op v(vcas)] \
                v1 [{*}$get $op v(xnormal.v1)] v2 [{*}$get $op v(xnormal.v2)] v2cal [{*}$get $op v(xcal.v2)] \
                volts $volts routs $routs {*}$booster]
        }
        file delete $raw
    }
    return $results
}

# V1 of the cell against the reference unit from the operating point, and
# the ringing of G2 after the output step: its overshoot past the final value
# over the whole change
proc cellsizer::unitproof::booster_figures {process op step} {
    foreach name {v(r1) v(xnormal.v1) v(vsa) v(vba) v(xnormal.g2)} {
        if {![dict exists $op [cellsizer::raw::bare $name]]} {
            error "the $process run holds no vector $name"
        }
    }
    foreach name {time v(xnormal.g2) v(vba)} {
        if {![dict exists $step [cellsizer::raw::bare $name]]} {
            error "the $process step holds no vector $name"
        }
    }
    set get [list apply {{vectors name} {
        lindex [dict get $vectors [cellsizer::raw::bare $name]] 0
    }}]
    set match [expr {1e3 * ([{*}$get $op v(xnormal.v1)] - [{*}$get $op v(r1)])}]
    variable kick_start
    variable kick_end
    set times [dict get $step time]
    set ring [overshoot $times [dict get $step [cellsizer::raw::bare v(xnormal.g2)]] 100e-9 $kick_start]
    set held [overshoot $times [dict get $step [cellsizer::raw::bare v(vba)]] $kick_end]
    return [dict create v1_match $match vsa [{*}$get $op v(vsa)] vba [{*}$get $op v(vba)] \
        g2 [{*}$get $op v(xnormal.g2)] ring $ring held $held]
}

# Overshoot of a waveform that steps at a time: its largest excursion past the
# final value, in the direction of the change, over the change
proc cellsizer::unitproof::overshoot {times values at {until Inf}} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "the step holds [llength $times] times and [llength $values] values"
    }
    set before {}
    set final {}
    foreach time $times value $values {
        if {$time < $at} {
            set before $value
        }
        if {$time <= $until} {
            set final $value
        }
    }
    if {$before eq {}} {
        error "the step holds no point before [format %g $at] s"
    }
    set change [expr {$final - $before}]
    if {abs($change) < 1e-7} {
        error "the step moves the waveform by [format %.3g $change] V, too little to judge"
    }
    set sense [expr {$change > 0 ? 1.0 : -1.0}]
    set peak 0.0
    foreach time $times value $values {
        if {$time > $at && $time <= $until} {
            set peak [expr {max($peak, $sense * ($value - $final))}]
        }
    }
    return [expr {$peak / abs($change)}]
}

proc cellsizer::unitproof::find {results process vdd temp} {
    foreach result $results {
        if {[dict get $result process] eq $process && [dict get $result vdd] == $vdd &&
            [dict get $result temp] == $temp} {
            return $result
        }
    }
    error "no simulation at $process, $temp C, $vdd V"
}

# ---------------------------------------------------------------- judgement

proc cellsizer::unitproof::judge_edge {predicted simulated band} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "edge '$value' is not a number"
        }
    }
    set gap [expr {$predicted - $simulated}]
    return [dict create gap $gap pass [expr {abs($gap) <= $band}]]
}

proc cellsizer::unitproof::judge_v1 {simulated band} {
    if {![string is double -strict $simulated]} {
        error "V1 difference '$simulated' is not a number"
    }
    return [dict create pass [expr {abs($simulated) <= $band}]]
}

proc cellsizer::unitproof::judge_ring {simulated limit} {
    if {![string is double -strict $simulated]} {
        error "overshoot '$simulated' is not a number"
    }
    return [dict create pass [expr {$simulated <= $limit}]]
}

proc cellsizer::unitproof::judge_cal {predicted simulated band floor} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "cal_error '$value' is not a number"
        }
    }
    set allowed [expr {max($band * abs($predicted), $floor)}]
    set gap [expr {$predicted - $simulated}]
    return [dict create gap $gap allowed $allowed pass [expr {abs($gap) <= $allowed}]]
}

# ---------------------------------------------------------------- proof

# Every comparison of the sized cell: output resistance at the least point
# of each sweep, compliance edge, cal_error at its predicted worst point and
# sigma/I of M1 from a mismatch run. Simulations are passed in, so that a
# test can judge moved predictions against the same runs.
proc cellsizer::unitproof::compare {kit targets sizes rows sims samples tables {kinds {rout compliance cal_error sigma v1}}} {
    variable v1_band
    variable ring_limit
    variable rout_band
    variable edge_band
    variable cal_band
    variable cal_floor
    variable sigma_band
    set vout_lo [dict get $targets vout_lo]
    set current [dict get $targets unit_current]
    set cell [cellsizer::sizes::cell $kit $sizes]
    cellsizer::unitcell::use [dict get $kit name] $tables
    set results {}

    # output resistance, predicted at the voltage of the least simulated
    foreach row [expr {"rout" in $kinds ? [cellsizer::sizes::pick $rows rout] : {}}] {
        dict with row {}
        set sim [find $sims $process $vdd $temp]
        set least [least_rout [dict get $sim volts] [dict get $sim routs] $vout_lo $vdd]
        set point [dict create process $process temp $temp vdd $vdd]
        set bias [cellsizer::unitcell::bias $point $cell $current]
        set predicted [dict get [cellsizer::unitcell::cell $point $cell $bias normal \
            [dict get $least vout]] rout]
        set verdict [cellsizer::proof::judge $predicted [dict get $least rout] $rout_band rout]
        lappend results [dict merge [dict create kind rout process $process temp $temp vdd $vdd \
            vout [dict get $least vout] predicted $predicted simulated [dict get $least rout] \
            least $value least_at $at] $verdict]
    }

    # compliance edge
    foreach row [expr {"compliance" in $kinds ? [cellsizer::sizes::pick $rows compliance] : {}}] {
        dict with row {}
        set sim [find $sims $process $vdd $temp]
        set found [edge [dict get $sim volts] [dict get $sim routs] $vout_lo [dict get $targets rout]]
        if {$at eq "below" || [dict get $found below]} {
            lappend results [dict create kind compliance process $process temp $temp vdd $vdd \
                predicted $value simulated [dict get $found edge] gap {} pass 0 \
                note "the edge lies below the sweep"]
            continue
        }
        set verdict [judge_edge $value [dict get $found edge] $edge_band]
        lappend results [dict merge [dict create kind compliance process $process temp $temp \
            vdd $vdd predicted $value simulated [dict get $found edge]] $verdict]
    }

    # cal_error at its predicted worst point
    if {"cal_error" ni $kinds} {
        set rows_cal {}
    } else {
        set rows_cal [cellsizer::sizes::pick $rows cal_error]
    }
    set worst {}
    foreach row $rows_cal {
        if {$worst eq {} || abs([dict get $row value]) > abs([dict get $worst value])} {
            set worst $row
        }
    }
    if {$worst ne {}} {
        dict with worst {}
        set sim [find $sims $process $vdd $temp]
        set verdict [judge_cal $value [dict get $sim cal_error] $cal_band $cal_floor]
        lappend results [dict merge [dict create kind cal_error process $process temp $temp vdd $vdd \
            predicted $value simulated [dict get $sim cal_error]] $verdict]
    }

    # V1 of a regulated cell against the reference unit, and the ringing of
    # its booster loop after an output step, at the points of the edge
    foreach row [expr {"v1" in $kinds ? [cellsizer::sizes::pick $rows compliance] : {}}] {
        dict with row {}
        set sim [find $sims $process $vdd $temp]
        if {![dict exists $sim v1_match]} {
            continue
        }
        lappend results [dict merge [dict create kind v1 process $process temp $temp vdd $vdd \
            simulated [dict get $sim v1_match]] [judge_v1 [dict get $sim v1_match] $v1_band]]
        lappend results [dict merge [dict create kind ring process $process temp $temp vdd $vdd \
            simulated [dict get $sim ring]] [judge_ring [dict get $sim ring] $ring_limit]]
        lappend results [dict merge [dict create kind held process $process temp $temp vdd $vdd \
            simulated [dict get $sim held]] [judge_ring [dict get $sim held] $ring_limit]]
    }

    # sigma/I of M1
    if {"sigma" ni $kinds} {
        return $results
    }
    set predicted [expr {[dict get [lindex [cellsizer::sizes::pick $rows sigma] 0] value] / 100.0}]
    set mean [cellsizer::instances::mean [dict get $samples id]]
    cellsizer::proof::on_current nmos $mean $current
    set simulated [expr {[cellsizer::instances::spread [dict get $samples id]] / $mean}]
    set verdict [cellsizer::proof::judge $predicted $simulated $sigma_band]
    lappend results [dict merge [dict create kind sigma process tt temp 27 vdd - \
        predicted $predicted simulated $simulated count [llength [dict get $samples id]]] $verdict]
    return $results
}

# 200 instances of the sized M1, each as its two halves, at the gate and
# drain voltages that the tool predicts at the typical point
proc cellsizer::unitproof::mismatch {kit sizes rows count seed work} {
    cellsizer::instances::enough $count
    lassign [dict get $sizes unit M1A] word w l nf m
    set row [lindex [cellsizer::sizes::pick $rows vgs] 0]
    set group [dict create type nmos w $w l $l \
        vgs [dict get $row value] vds [dict get $row at] count $count parts [expr {2 * $m}]]
    return [lindex [cellsizer::instances::run $kit tt [list $group] $seed $work] 0]
}

proc cellsizer::unitproof::report {name results} {
    variable rout_band
    set lines {}
    set failed 0
    foreach result $results {
        set where [cellsizer::unitcell::label [dict create process [dict get $result process] \
            temp [dict get $result temp] vdd [expr {[dict get $result vdd] eq "-" ? 0 : [dict get $result vdd]}]]]
        switch -- [dict get $result kind] {
            rout {
                set text [format "rout %s %s: predicted %.3f MOhm, simulated %.3f MOhm at %.3f V,\
                    ratio %.3f" $name $where [dict get $result predicted] [dict get $result simulated] \
                    [dict get $result vout] [dict get $result ratio]]
            }
            compliance {
                if {[dict get $result gap] eq {}} {
                    set text [format "compliance %s %s: %s" $name $where [dict get $result note]]
                } else {
                    set text [format "compliance %s %s: predicted %.3f V, simulated %.3f V, gap %+.1f mV" \
                        $name $where [dict get $result predicted] [dict get $result simulated] \
                        [expr {1e3 * [dict get $result gap]}]]
                }
            }
            cal_error {
                set text [format "cal_error %s %s: predicted %+.2f nA, simulated %+.2f nA, gap %+.2f nA\
                    of %.2f nA allowed" $name $where [dict get $result predicted] \
                    [dict get $result simulated] [dict get $result gap] [dict get $result allowed]]
            }
            v1 {
                set text [format "v1 %s %s: cell against the reference unit %+.2f mV" $name $where \
                    [dict get $result simulated]]
            }
            ring {
                set text [format "ring %s %s: G2 overshoot after the output step %.3f" $name $where \
                    [dict get $result simulated]]
            }
            held {
                set text [format "held %s %s: VBA overshoot after the kick into X %.3f" $name $where \
                    [dict get $result simulated]]
            }
            sigma {
                set text [format "sigma %s M1 at %s: predicted %.3f %%, simulated %.3f %% (%d instances),\
                    ratio %.3f" $name $where [expr {100 * [dict get $result predicted]}] \
                    [expr {100 * [dict get $result simulated]}] [dict get $result count] \
                    [dict get $result ratio]]
            }
        }
        if {[dict get $result pass]} {
            append text ", pass"
        } else {
            append text ", FAIL"
            incr failed
        }
        lappend lines $text
    }
    return [cellsizer::proof::verdict $lines $failed PROOF "no comparison was made"]
}
