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
# is checked there, because the bounds are not evaluated first.
proc cellsizer::unitcell::root {function direction low high {tolerance 1e-7} {start {}}} {
    set bounds [list $low $high]
    if {$start eq {} || $start <= $low || $start >= $high} {
        set start [expr {($low + $high) / 2.0}]
    }
    set x $start
    for {set step 0} {$step < 100} {incr step} {
        lassign [{*}$function $x] f slope
        if {$f == 0.0} {
            return $x
        }
        if {($f > 0) == ($direction > 0)} {
            set high $x
        } else {
            set low $x
        }
        set next {}
        if {$slope ne {} && $slope * $direction > 0} {
            set next [expr {$x - $f / $slope}]
        }
        if {$next eq {} || $next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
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

# V1 of the current source M1 under the cascode M2, for a drain voltage V2
# of M2. Returns v1, the current of M1, the substrate current of M2, which
# leaves V2 for the body, and the conductance seen into V2.
proc cellsizer::unitcell::lower {point cell vbn vcas v2 {start {}}} {
    set m1 [dict get $cell m1]
    set m2 [dict get $cell m2]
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
    return [dict create v1 $v1 current [dict get $a current] sub [dict get $b sub] g $g]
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
    variable guess
    set guess {}
    set v2 [root [list apply {{point cell top gate vbn vcas vout v2} {
        set below [cellsizer::unitcell::lower $point $cell $vbn $vcas $v2 $cellsizer::unitcell::guess]
        set cellsizer::unitcell::guess [dict get $below v1]
        set upper [cellsizer::unitcell::channel $point $top [expr {$gate - $v2}] [expr {$vout - $v2}] $v2]
        list [expr {[dict get $upper current] - [dict get $below current] - [dict get $below sub]}] \
             [expr {-[dict get $upper gm] - [dict get $upper gmb] - [dict get $upper gds] - [dict get $below g]}]
    }} $point $cell $top $gate $vbn $vcas $vout] -1 1e-4 $high 1e-7 $start]

    set below [lower $point $cell $vbn $vcas $v2 $guess]
    set upper [channel $point $top [expr {$gate - $v2}] [expr {$vout - $v2}] $v2]
    set current [expr {[dict get $below current] + [dict get $below sub] + [dict get $upper sub]}]
    set g [level [dict get $below g] $upper]
    if {$g <= 0} {
        error "the cell has no output conductance at [label $point], [format %.3f $vout] V"
    }
    return [dict create v1 [dict get $below v1] v2 $v2 current $current \
        rout [expr {1.0 / $g}] vout $vout]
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
    return [dict create vbn $vbn vcas $vcas v1 $v1]
}
