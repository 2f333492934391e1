# ----------------------------------------------------------------------------
# unitcell.tcl   unit current cell and bias, solved on the tables
# ----------------------------------------------------------------------------

namespace eval cellsizer::unitcell {
    variable trace  0
    variable kit    {}
    variable folder {}
    variable loaded [dict create]
}

# ---------------------------------------------------------------- context

proc cellsizer::unitcell::use {name where} {
    variable kit
    variable folder
    variable loaded
    set kit $name
    set folder $where
    set loaded [dict create]
}

proc cellsizer::unitcell::table {point type} {
    variable kit
    variable folder
    variable loaded
    set key "$type [dict get $point process] [dict get $point temp]"
    if {![dict exists $loaded $key]} {
        dict set loaded $key [cellsizer::table::load $kit $type \
            [dict get $point process] [dict get $point temp] $folder]
    }
    return [dict get $loaded $key]
}

# Process and temperature points of the tables, from their manifest
proc cellsizer::unitcell::available {where} {
    set path [file join $where tables.txt]
    if {![file isfile $path]} {
        error "$path: no table manifest (make tables builds it)"
    }
    set text [cellsizer::kit::read_file $path]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(nmos|pmos)_([a-z]+)_(-?[0-9]+)\.tbl$} [string trim $line] -> type process temp]} {
            dict lappend found "$process $temp" $type
        }
    }
    return $found
}

# Every process corner of the tables at the target temperatures, at both
# supply extremes. The tt and 27 C point is the reference of the mismatch
# relation and must exist as well.
proc cellsizer::unitcell::points {kit targets where} {
    set found [available $where]
    if {![dict exists $found "tt 27"]} {
        error "[file join $where tables.txt]: no tt 27 C tables"
    }
    set points {}
    foreach process [dict keys [dict get $kit corners]] {
        foreach temp [dict get $targets temps] {
            if {![dict exists $found "$process $temp"]} {
                continue
            }
            if {[llength [dict get $found "$process $temp"]] < 2} {
                error "[file join $where tables.txt]: $process $temp C has no table of both devices"
            }
            foreach vdd [dict get $targets supply] {
                lappend points [dict create process $process temp $temp vdd $vdd]
            }
        }
    }
    if {![llength $points]} {
        error "[file join $where tables.txt]: no tables at [join [dict get $targets temps] { and }] C"
    }
    return $points
}

proc cellsizer::unitcell::label {point} {
    set text "[dict get $point process], [dict get $point temp] C"
    if {[dict get $point vdd] > 0} {
        append text [format ", %.2f V" [dict get $point vdd]]
    }
    return $text
}

# Process and temperature points alone, for lines that do not see the supply
proc cellsizer::unitcell::thermal {points} {
    set result {}
    set seen {}
    foreach point $points {
        set key "[dict get $point process] [dict get $point temp]"
        if {$key ni $seen} {
            lappend seen $key
            lappend result $point
        }
    }
    return $result
}

# progress on standard error, when asked for
proc cellsizer::unitcell::note {text} {
    variable trace
    if {$trace} {
        puts stderr $text
    }
}

# ---------------------------------------------------------------- worst point

# The entry with the least value of a key, the first of equals
proc cellsizer::unitcell::least {entries key} {
    if {![llength $entries]} {
        error "no entries to pick the least $key from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] < [dict get $best $key]} {
            set best $entry
        }
    }
    return $best
}

proc cellsizer::unitcell::greatest {entries key} {
    if {![llength $entries]} {
        error "no entries to pick the greatest $key from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] > [dict get $best $key]} {
            set best $entry
        }
    }
    return $best
}

# ---------------------------------------------------------------- device values

# Several quantities of a device at one point. A device is a dict of type,
# w (um, all parts together) and l (um). Currents come back in uA and
# conductances in uS, for the whole width.
proc cellsizer::unitcell::values {point device quantities vgs vds vsb} {
    set table [table $point [dict get $device type]]
    set w [dict get $device w]
    set result {}
    foreach quantity $quantities value [cellsizer::table::values $table $quantities [dict get $device l] \
            [expr {max(0.0, $vsb)}] [expr {max(0.0, $vds)}] [expr {max(0.0, $vgs)}]] {
        if {$quantity ni {vth vdsat}} {
            set value [expr {$w * $value}]
        }
        lappend result $value
    }
    return $result
}

proc cellsizer::unitcell::value {point device quantity vgs vds vsb} {
    return [lindex [values $point $device [list $quantity] $vgs $vds $vsb] 0]
}

proc cellsizer::unitcell::drain {point device vgs vds vsb} {
    return [value $point $device id $vgs $vds $vsb]
}

# Channel current alone, without the substrate current that leaves the drain
# for the body, and its conductances
proc cellsizer::unitcell::channel {point device vgs vds vsb} {
    lassign [values $point $device {id isub gm gds gmb gsb} $vgs $vds $vsb] id isub gm gds gmb gsb
    return [dict create current [expr {$id - $isub}] sub $isub gm $gm gds $gds gmb $gmb gsb $gsb]
}

# ---------------------------------------------------------------- root

# Root of a function that rises (direction 1) or falls (-1) between two
# bounds. The function returns its value and slope. A Newton step that
# leaves the bracket is replaced by bisection, and a root found at a bound
# is checked there, because the bounds are not evaluated first. With the
# guard, a step bisects where two Newton steps in a row left more than half
# of the bracket, because the loops of a regulated cell bend the functions
# enough that plain Newton steps can creep.
proc cellsizer::unitcell::root {function direction low high {tolerance 1e-7} {start {}} {guard 0}} {
    set bounds [list $low $high]
    if {$start eq {} || $start <= $low || $start >= $high} {
        set start [expr {($low + $high) / 2.0}]
    }
    set x $start
    set slow 0
    for {set step 0} {$step < 100} {incr step} {
        set width [expr {$high - $low}]
        lassign [{*}$function $x] f slope
        if {$f == 0.0} {
            return $x
        }
        if {($f > 0) == ($direction > 0)} {
            set high $x
        } else {
            set low $x
        }
        if {$guard && $high - $low > 0.5 * $width} {
            incr slow
        } else {
            set slow 0
        }
        set next {}
        if {$slow < 2 && $slope ne {} && $slope * $direction > 0} {
            set next [expr {$x - $f / $slope}]
        }
        if {$next eq {} || $next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
            set slow 0
        }
        if {abs($next - $x) < $tolerance || $high - $low < $tolerance} {
            foreach bound $bounds {
                if {abs($next - $bound) < 2 * $tolerance} {
                    lassign [{*}$function $bound] f
                    if {$f != 0.0 && (($f > 0) == ($direction > 0)) == ($bound == [lindex $bounds 0])} {
                        error "no root between [format %.4g [lindex $bounds 0]] and\
                            [format %.4g [lindex $bounds 1]]"
                    }
                }
            }
            return $next
        }
        set x $next
    }
    error "no convergence between [format %.4g [lindex $bounds 0]] and [format %.4g [lindex $bounds 1]]"
}

# ---------------------------------------------------------------- stack

# Output conductance of a device stacked on a node of conductance g_below,
# with its gate held. The substrate current leaves the drain for the body
# and is not held back by the stack below.
proc cellsizer::unitcell::level {g_below device} {
    set gds [dict get $device gds]
    set sum [expr {$g_below + $gds + [dict get $device gm] + [dict get $device gmb]}]
    return [expr {$gds * $g_below / $sum + [dict get $device gsb] * (1.0 - $gds / $sum)}]
}

# G2 of a regulated cell, where the booster MA, its gate on V1 and its
# source on VSA, carries the current of its sink MN. Returns g2 and the gain
# of the booster from V1 to G2.
proc cellsizer::unitcell::booster {point cell booster v1 {start {}}} {
    set ma  [dict get $cell ma]
    set mn  [dict get $cell mn]
    set vsa [dict get $booster vsa]
    set vba [dict get $booster vba]
    set vsg [expr {$vsa - $v1}]
    set g2 [root [list apply {{point ma mn vsa vba vsg g2} {
        set a [cellsizer::unitcell::channel $point $ma $vsg [expr {$vsa - $g2}] 0]
        set n [cellsizer::unitcell::channel $point $mn $vba $g2 0]
        list [expr {[dict get $n current] - [dict get $a current]}] \
             [expr {[dict get $n gds] + [dict get $a gds]}]
    }} $point $ma $mn $vsa $vba $vsg] 1 0.0 $vsa 1e-7 $start 1]
    set a [channel $point $ma $vsg [expr {$vsa - $g2}] 0]
    set n [channel $point $mn $vba $g2 0]
    set gain [expr {[dict get $a gm] / ([dict get $a gds] + [dict get $n gds])}]
    return [dict create g2 $g2 gain $gain current [dict get $n current]]
}

# V1 of the current source M1 under the cascode M2, for a drain voltage V2
# of M2. Returns v1, the current of M1, the substrate current of M2, which
# leaves V2 for the body, and the conductance seen into V2. With a booster
# the gate of M2 is G2, and the gain of the booster multiplies gm of M2.
proc cellsizer::unitcell::lower {point cell vbn vcas v2 {start {}} {boost {}}} {
    set m1 [dict get $cell m1]
    set m2 [dict get $cell m2]
    if {$boost eq {}} {
        set high [expr {min($v2, $vcas)}]
        set v1 [root [list apply {{point m1 m2 vbn vcas v2 v1} {
            set a [cellsizer::unitcell::channel $point $m1 $vbn $v1 0]
            set b [cellsizer::unitcell::channel $point $m2 [expr {$vcas - $v1}] [expr {$v2 - $v1}] $v1]
            list [expr {[dict get $a current] - [dict get $b current]}] \
                 [expr {[dict get $a gds] + [dict get $b gm] + [dict get $b gmb] + [dict get $b gds]}]
        }} $point $m1 $m2 $vbn $vcas $v2] 1 0.0 $high 1e-7 $start]
        set a [channel $point $m1 $vbn $v1 0]
        set b [channel $point $m2 [expr {$vcas - $v1}] [expr {$v2 - $v1}] $v1]
        set g [level [expr {[dict get $a gds] + [dict get $a gsb]}] $b]
        return [dict create v1 $v1 current [dict get $a current] sub [dict get $b sub] g $g \
            g2 $vcas gain 0.0]
    }

    variable g2_guess
    set g2_guess {}
    set v1 [root [list apply {{point cell boost vbn v2 v1} {
        set loop [cellsizer::unitcell::booster $point $cell $boost $v1 $cellsizer::unitcell::g2_guess]
        set g2 [dict get $loop g2]
        set cellsizer::unitcell::g2_guess $g2
        set a [cellsizer::unitcell::channel $point [dict get $cell m1] $vbn $v1 0]
        set b [cellsizer::unitcell::channel $point [dict get $cell m2] [expr {$g2 - $v1}] \
            [expr {$v2 - $v1}] $v1]
        list [expr {[dict get $a current] - [dict get $b current]}] \
             [expr {[dict get $a gds] + [dict get $b gm] * (1.0 + [dict get $loop gain]) +
                    [dict get $b gmb] + [dict get $b gds]}]
    }} $point $cell $boost $vbn $v2] 1 0.0 $v2 1e-7 $start 1]
    set loop [booster $point $cell $boost $v1 $g2_guess]
    set g2 [dict get $loop g2]
    set a [channel $point $m1 $vbn $v1 0]
    set b [channel $point $m2 [expr {$g2 - $v1}] [expr {$v2 - $v1}] $v1]
    set boosted [dict replace $b gm [expr {[dict get $b gm] * (1.0 + [dict get $loop gain])}]]
    set g [level [expr {[dict get $a gds] + [dict get $a gsb]}] $boosted]
    return [dict create v1 $v1 current [dict get $a current] sub [dict get $b sub] g $g \
        g2 $g2 gain [dict get $loop gain]]
}

# The cell at one output voltage, with the top device M4 (normal mode) or
# M3A (calibration mode) conducting, each with its gate at VDD
proc cellsizer::unitcell::cell {point cell bias mode vout {start {}}} {
    set vbn  [dict get $bias vbn]
    set vcas [dict get $bias vcas]
    switch -- $mode {
        normal      { set top [dict get $cell m4];  set gate [dict get $point vdd] }
        calibration { set top [dict get $cell m3a]; set gate [dict get $point vdd] }
        default     { error "no cell mode '$mode'" }
    }

    # The top device is off 0.1 V below its gate, and the table ends at its
    # largest VSB.
    set limit [lindex [dict get [table $point [dict get $top type]] vsb] end]
    set high [expr {min($vout, $gate - 0.1, $limit)}]

    # a regulated cell is solved in its three nodes at once where it can be
    set boost [boost_of $cell $bias]
    if {$boost ne {}} {
        set solved [regulated $point $cell $bias $top $gate $vout $high]
        if {$solved ne {}} {
            return $solved
        }
    }
    variable guess
    set guess {}
    set boost [boost_of $cell $bias]
    set v2 [root [list apply {{point cell top gate vbn vcas vout boost v2} {
        set below [cellsizer::unitcell::lower $point $cell $vbn $vcas $v2 $cellsizer::unitcell::guess $boost]
        set cellsizer::unitcell::guess [dict get $below v1]
        set upper [cellsizer::unitcell::channel $point $top [expr {$gate - $v2}] [expr {$vout - $v2}] $v2]
        list [expr {[dict get $upper current] - [dict get $below current] - [dict get $below sub]}] \
             [expr {-[dict get $upper gm] - [dict get $upper gmb] - [dict get $upper gds] - [dict get $below g]}]
    }} $point $cell $top $gate $vbn $vcas $vout $boost] -1 1e-4 $high 1e-7 $start \
        [expr {$boost ne {}}]]

    set below [lower $point $cell $vbn $vcas $v2 $guess $boost]
    set upper [channel $point $top [expr {$gate - $v2}] [expr {$vout - $v2}] $v2]
    set current [expr {[dict get $below current] + [dict get $below sub] + [dict get $upper sub]}]
    set g [level [dict get $below g] $upper]
    if {$g <= 0} {
        error "the cell has no output conductance at [label $point], [format %.3f $vout] V"
    }
    return [dict create v1 [dict get $below v1] v2 $v2 current $current \
        rout [expr {1.0 / $g}] vout $vout g2 [dict get $below g2] gain [dict get $below gain]]
}

# A regulated cell at one output voltage by Newton steps in V1, G2 and V2
# together, each step limited to 50 mV and halved until the residual falls.
# Starts from the last solution. Returns nothing where the steps do not
# converge, and the nested solve is then used.
proc cellsizer::unitcell::regulated {point cell bias top gate vout high} {
    variable seed
    set vbn [dict get $bias vbn]
    set vsa [dict get $bias vsa]
    set vba [dict get $bias vba]
    set m1 [dict get $cell m1]
    set m2 [dict get $cell m2]
    set ma [dict get $cell ma]
    set mn [dict get $cell mn]
    if {[info exists seed] && [llength $seed] == 3} {
        lassign $seed v1 g2 v2
    } else {
        set v1 [dict get $bias v1]
        set g2 [expr {$v1 + 0.3}]
        set v2 [expr {$high - 0.01}]
    }
    set v2 [expr {min($v2, $high - 1e-4)}]
    set v1 [expr {min($v1, $v2 - 1e-3)}]
    set g2 [expr {min($g2, $vsa - 1e-3)}]

    set residual [list apply {{point m1 m2 ma mn top gate vout vbn vsa vba v1 g2 v2} {
        set a [cellsizer::unitcell::channel $point $m1 $vbn $v1 0]
        set b [cellsizer::unitcell::channel $point $m2 [expr {$g2 - $v1}] [expr {$v2 - $v1}] $v1]
        set p [cellsizer::unitcell::channel $point $ma [expr {$vsa - $v1}] [expr {$vsa - $g2}] 0]
        set n [cellsizer::unitcell::channel $point $mn $vba $g2 0]
        set u [cellsizer::unitcell::channel $point $top [expr {$gate - $v2}] [expr {$vout - $v2}] $v2]
        list [expr {[dict get $a current] - [dict get $b current]}] \
             [expr {[dict get $n current] - [dict get $p current]}] \
             [expr {[dict get $u current] - [dict get $b current] - [dict get $b sub]}] \
             $a $b $p $n $u
    }} $point $m1 $m2 $ma $mn $top $gate $vout $vbn $vsa $vba]

    set state [{*}$residual $v1 $g2 $v2]
    set norm [expr {abs([lindex $state 0]) + abs([lindex $state 1]) + abs([lindex $state 2])}]
    for {set step 0} {$step < 60} {incr step} {
        lassign $state f1 f2 f3 a b p n u
        set gm2  [dict get $b gm]
        set g2s  [expr {[dict get $b gm] + [dict get $b gmb] + [dict get $b gds]}]
        set j11 [expr {[dict get $a gds] + $g2s}]
        set j12 [expr {-$gm2}]
        set j13 [expr {-[dict get $b gds]}]
        set j21 [dict get $p gm]
        set j22 [expr {[dict get $n gds] + [dict get $p gds]}]
        set j23 0.0
        set j31 $g2s
        set j32 [expr {-$gm2}]
        set j33 [expr {-([dict get $u gm] + [dict get $u gmb] + [dict get $u gds]) - [dict get $b gds]}]
        set det [expr {$j11 * ($j22 * $j33 - $j23 * $j32) - $j12 * ($j21 * $j33 - $j23 * $j31) +
                       $j13 * ($j21 * $j32 - $j22 * $j31)}]
        if {$det == 0.0} {
            return {}
        }
        set d1 [expr {(-$f1 * ($j22 * $j33 - $j23 * $j32) + $j12 * ($f2 * $j33 - $j23 * $f3) -
                       $j13 * ($f2 * $j32 - $j22 * $f3)) / $det}]
        set d2 [expr {($j11 * (-$f2 * $j33 + $j23 * $f3) + $f1 * ($j21 * $j33 - $j23 * $j31) +
                       $j13 * (-$j21 * $f3 + $f2 * $j31)) / $det}]
        set d3 [expr {($j11 * (-$j22 * $f3 + $f2 * $j32) - $j12 * (-$j21 * $f3 + $f2 * $j31) -
                       $f1 * ($j21 * $j32 - $j22 * $j31)) / $det}]
        set largest [expr {max(abs($d1), abs($d2), abs($d3))}]
        if {$largest < 1e-8} {
            break
        }
        set scale [expr {min(1.0, 0.05 / $largest)}]
        set accepted 0
        for {set half 0} {$half < 12} {incr half} {
            set n1 [expr {min(max($v1 + $scale * $d1, 1e-4), $v2 - 1e-4)}]
            set n2 [expr {min(max($g2 + $scale * $d2, 1e-4), $vsa - 1e-4)}]
            set n3 [expr {min(max($v2 + $scale * $d3, $n1 + 1e-4), $high)}]
            set trial [{*}$residual $n1 $n2 $n3]
            set next [expr {abs([lindex $trial 0]) + abs([lindex $trial 1]) + abs([lindex $trial 2])}]
            if {$next < $norm || $largest * $scale < 1e-7} {
                set accepted 1
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {!$accepted} {
            return {}
        }
        set v1 $n1
        set g2 $n2
        set v2 $n3
        set state $trial
        set norm $next
        if {$largest * $scale < 1e-8} {
            break
        }
    }
    # currents in uA: 1 nA over the three nodes
    if {$step >= 60 || $norm > 1e-3} {
        return {}
    }
    set seed [list $v1 $g2 $v2]

    lassign $state f1 f2 f3 a b p n u
    set gain [expr {[dict get $p gm] / ([dict get $p gds] + [dict get $n gds])}]
    set boosted [dict replace $b gm [expr {[dict get $b gm] * (1.0 + $gain)}]]
    set below [level [expr {[dict get $a gds] + [dict get $a gsb]}] $boosted]
    set g [level $below $u]
    if {$g <= 0} {
        error "the cell has no output conductance at [label $point], [format %.3f $vout] V"
    }
    set current [expr {[dict get $a current] + [dict get $b sub] + [dict get $u sub]}]
    return [dict create v1 $v1 v2 $v2 current $current rout [expr {1.0 / $g}] vout $vout \
        g2 $g2 gain $gain]
}

# The booster line voltages of a regulated cell, or nothing for a plain one
proc cellsizer::unitcell::boost_of {cell bias} {
    if {[dict exists $cell ma] && [dict exists $bias vsa]} {
        return [dict create vsa [dict get $bias vsa] vba [dict get $bias vba]]
    }
    return {}
}

# ---------------------------------------------------------------- bias

# Gate voltage of a diode-connected device at a current
# A diode of two devices in series, both gates on the top drain, stands for
# one of twice the length, which the tables do not reach.
proc cellsizer::unitcell::diode {point device current} {
    set table [table $point [dict get $device type]]
    set top [lindex [dict get $table vgs] end]
    if {[dict exists $device stack] && [dict get $device stack] == 2} {
        set pair [dict create m1 $device m2 $device]
        return [root [list apply {{point pair current vgs} {
            set below [cellsizer::unitcell::lower $point $pair $vgs $vgs $vgs]
            list [expr {[dict get $below current] + [dict get $below sub] - $current}] {}
        }} $point $pair $current] 1 0.01 $top 1e-7]
    }
    return [root [list apply {{point device current vgs} {
        lassign [cellsizer::unitcell::values $point $device {id gm gds} $vgs $vgs 0] id gm gds
        list [expr {$id - $current}] [expr {$gm + $gds}]
    }} $point $device $current] 1 0.0 $top 1e-7]
}

# VBN from the reference unit, whose M1 gate is tied to the drain of its
# cascode and fed with the reference current, and VCAS from its diode. With
# the mirror known, the diode takes the current of the copy unit, whose
# drain sits one VSG of the PMOS diode below VDD, through the mirror at its
# own drain voltage. Without it the copy is taken as exact.
proc cellsizer::unitcell::bias {point cell current} {
    set feed $current
    set top [lindex [dict get [table $point [dict get $cell m1 type]] vgs] end]
    set mirror [expr {[dict exists $cell mp] && [dict get $point vdd] > 0}]
    for {set pass 0} {$pass < ($mirror ? 3 : 1)} {incr pass} {
        set vcas [diode $point [dict get $cell mcas] $feed]
        set vbn [root [list apply {{point cell vcas current vbn} {
            set below [cellsizer::unitcell::lower $point $cell $vbn $vcas $vbn]
            list [expr {[dict get $below current] + [dict get $below sub] - $current}] {}
        }} $point $cell $vcas $current] 1 0.01 $top 1e-7]
        if {!$mirror} {
            break
        }
        set mp [dict get $cell mp]
        set copy $current
        for {set step 0} {$step < 3} {incr step} {
            set vsg [diode $point $mp $copy]
            set copy [dict get [channel $point [dict get $cell m1] $vbn \
                [expr {[dict get $point vdd] - $vsg}] 0] current]
        }
        set vsd [expr {[dict get $point vdd] - $vcas}]
        set ratio [expr {[value $point $mp id $vsg $vsd 0] / [value $point $mp id $vsg $vsg 0]}]
        set feed [expr {$copy * $ratio}]
    }
    set v1 [dict get [lower $point $cell $vbn $vcas $vbn] v1]
    set result [dict create vbn $vbn vcas $vcas v1 $v1]
    if {$mirror && [dict exists $cell ma]} {
        set result [dict merge $result [line $point $cell $v1 $vsg]]
    }
    return $result
}

# Gate voltage at which a device carries a current at its drain and source
# voltages
proc cellsizer::unitcell::gate_for {point device current vds vsb} {
    set top [lindex [dict get [table $point [dict get $device type]] vgs] end]

    # a device that leaks the current at a VGS of 0
    if {[value $point $device id 0.0 $vds $vsb] >= $current} {
        return 0.0
    }
    return [root [list apply {{point device current vds vsb vgs} {
        lassign [cellsizer::unitcell::values $point $device {id gm} $vgs $vds $vsb] id gm
        if {$id <= 0} {
            return [list -1.0 {}]
        }
        list [expr {log($id / $current)}] [expr {$gm / $id}]
    }} $point $device $current $vds $vsb] 1 0.0 $top 1e-7]
}

# The booster lines VSA and VBA of a regulated cell. The PMOS source MPS, on
# the gate of the bias mirror, feeds VSA, which the boosters and the replica
# MAR draw from, and the follower MAK into the diode MGK takes the rest.
# VBA is held where the replica MAR, its gate on V1 of the reference unit,
# carries the current of its sink MNR with its drain X near G2. X is VBA
# lifted by the follower MSF, which the diode MNB loads.
proc cellsizer::unitcell::line {point cell v1 vsg} {
    set vdd [dict get $point vdd]
    set balance [list apply {{point cell v1 vsg vdd vsa} {
        set loop [cellsizer::unitcell::replica $point $cell $v1 $vsa]
        set source [cellsizer::unitcell::value $point [dict get $cell mps] id $vsg [expr {$vdd - $vsa}] 0]
        set rest [expr {max(1e-4, $source - ([dict get $cell boosters] + 1) * [dict get $loop ib])}]
        set vk [cellsizer::unitcell::diode $point [dict get $cell mgk] $rest]
        set follower [cellsizer::unitcell::value $point [dict get $cell mak] id \
            [expr {$vsa - $v1}] [expr {$vsa - $vk}] 0]
        expr {$follower - $rest}
    }} $point $cell $v1 $vsg $vdd]
    set vsa [root [list cellsizer::unitcell::sloped $balance 1e-5] 1 $v1 $vdd 1e-6]
    set loop [replica $point $cell $v1 $vsa]
    set source [value $point [dict get $cell mps] id $vsg [expr {$vdd - $vsa}] 0]
    return [dict merge [dict create vsa $vsa source $source vsg $vsg] $loop]
}

# A function's value and its slope by a forward difference, for the root
# above
proc cellsizer::unitcell::sloped {function delta x} {
    set value [{*}$function $x]
    return [list $value [expr {([{*}$function [expr {$x + $delta}]] - $value) / $delta}]]
}

# VBA, X and the booster current for a VSA
proc cellsizer::unitcell::replica {point cell v1 vsa} {
    set vdd [dict get $point vdd]
    set x_of [list apply {{point cell vdd vba} {
        set load [cellsizer::unitcell::value $point [dict get $cell mnb] id $vba $vba 0]
        expr {$vba + [cellsizer::unitcell::gate_for $point [dict get $cell msf] $load [expr {$vdd - $vba}] $vba]}
    }} $point $cell $vdd]
    # X stays below VSA, because it is the drain of MAR
    set held [list apply {{point cell v1 vsa x_of vba} {
        set x [expr {min($vsa, [{*}$x_of $vba])}]
        set sink [cellsizer::unitcell::value $point [dict get $cell mnr] id $vba $x 0]
        set replica [cellsizer::unitcell::value $point [dict get $cell mar] id [expr {$vsa - $v1}] [expr {$vsa - $x}] 0]
        expr {$sink - $replica}
    }} $point $cell $v1 $vsa $x_of]
    set vba [root [list cellsizer::unitcell::sloped $held 1e-5] 1 0.01 \
        [expr {max(0.02, min(0.9, $vsa - 0.01))}] 1e-6]
    set x [expr {min($vsa, [{*}$x_of $vba])}]
    set ib [value $point [dict get $cell mnr] id $vba $x 0]
    return [dict create vba $vba x $x ib $ib]
}

# ---------------------------------------------------------------- booster loop

# Phase margin of the booster loop of a regulated cell at one operating
# point, in degrees. The loop runs from V1 through MA to G2, whose pole is
# set by the output conductance of MA and MN, and back through M2 as a
# follower into V1, whose pole is set by gm of M2 and the capacitance there.
# V2 is held by the switch in triode. Returns 180 where the loop gain stays
# below 1.
proc cellsizer::unitcell::phase_margin {point cell bias solved} {
    set v1  [dict get $solved v1]
    set v2  [dict get $solved v2]
    set g2  [dict get $solved g2]
    set vsa [dict get $bias vsa]
    set vba [dict get $bias vba]
    lassign [values $point [dict get $cell ma] {gm gds cgg cdd} [expr {$vsa - $v1}] [expr {$vsa - $g2}] 0] \
        gm_a gds_a cgg_a cdd_a
    lassign [values $point [dict get $cell mn] {gds cdd} $vba $g2 0] gds_n cdd_n
    lassign [values $point [dict get $cell m2] {gm gmb gds cgg} [expr {$g2 - $v1}] [expr {$v2 - $v1}] $v1] \
        gm_2 gmb_2 gds_2 cgg_2
    lassign [values $point [dict get $cell m1] {gds cdd} [dict get $bias vbn] $v1 0] gds_1 cdd_1

    # conductances in uS and capacitances in fF give rates in 1e9 rad/s
    set gain  [expr {$gm_a / ($gds_a + $gds_n)}]
    set tau_2 [expr {($cgg_2 + $cdd_a + $cdd_n) / ($gds_a + $gds_n)}]
    set g_1   [expr {$gm_2 + $gmb_2 + $gds_2 + $gds_1}]
    set tau_1 [expr {($cdd_1 + $cgg_a + $cgg_2) / $g_1}]
    set dc    [expr {$gain * $gm_2 / $g_1}]
    set loop [loop_margin $dc $tau_1 $tau_2]
    return [dict create margin [dict get $loop margin] crossing [expr {[dict get $loop crossing] * 1e9}] \
        gain $dc]
}

# Phase margin in degrees of a loop of DC gain dc and two poles of time
# constants tau_1 and tau_2, and the angular frequency of its crossing in
# the inverse unit of the time constants
proc cellsizer::unitcell::loop_margin {dc tau_1 tau_2} {
    foreach value [list $dc $tau_1 $tau_2] {
        if {![string is double -strict $value] || $value < 0} {
            error "loop gain and time constants must be numbers of at least 0, not '$value'"
        }
    }
    if {$dc <= 1.0} {
        return [dict create margin 180.0 crossing 0.0]
    }
    set magnitude [list apply {{dc tau_1 tau_2 omega} {
        expr {log($dc / sqrt((1.0 + ($omega * $tau_1) ** 2) * (1.0 + ($omega * $tau_2) ** 2)))}
    }} $dc $tau_1 $tau_2]
    set low 0.0
    set high [expr {$dc / max(1e-30, min($tau_1 + $tau_2, max($tau_1, $tau_2)))}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$magnitude $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {($low + $high) / 2.0}]
    set phase [expr {(atan($omega * $tau_1) + atan($omega * $tau_2)) * 180.0 / acos(-1)}]
    return [dict create margin [expr {180.0 - $phase}] crossing $omega]
}

# Phase margin of the loop that holds VBA, in degrees. X, the drain of the
# replica MAR and its sink MNR, carries the capacitor MCX, and the follower
# MSF drives VBA, which the diode MNB and the gates of every sink load. VSA
# is taken as held by its own capacitor.
proc cellsizer::unitcell::line_margin {point cell bias v1} {
    set vsa [dict get $bias vsa]
    set vba [dict get $bias vba]
    set x   [dict get $bias x]
    set vdd [dict get $point vdd]
    lassign [values $point [dict get $cell mar] {gds cdd} [expr {$vsa - $v1}] [expr {$vsa - $x}] 0] gds_a cdd_a
    lassign [values $point [dict get $cell mnr] {gm gds cdd cgg} $vba $x 0] gm_n gds_n cdd_n cgg_n
    lassign [values $point [dict get $cell msf] {gm gmb gds cgg} [expr {$x - $vba}] [expr {$vdd - $vba}] $vba] \
        gm_f gmb_f gds_f cgg_f
    lassign [values $point [dict get $cell mnb] {gm gds cgg} $vba $vba 0] gm_b gds_b cgg_b
    set cgg_x [value $point [dict get $cell mcx] cgg $x 0.0 0]

    # every sink on VBA: the cells, the calibration reference unit and MNR
    set sinks [expr {[dict get $cell boosters] + 1}]
    set g_x   [expr {$gds_a + $gds_n}]
    set tau_x [expr {($cgg_x + $cdd_a + $cdd_n + $cgg_f) / $g_x}]
    set g_vba [expr {$gm_f + $gmb_f + $gds_f + $gm_b + $gds_b}]
    set tau_vba [expr {($sinks * $cgg_n + $cgg_b) / $g_vba}]
    set dc [expr {$gm_f / $g_vba * $gm_n / $g_x}]
    set loop [loop_margin $dc $tau_x $tau_vba]
    return [dict create margin [dict get $loop margin] crossing [expr {[dict get $loop crossing] * 1e9}] \
        gain $dc]
}
