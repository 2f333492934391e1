# ----------------------------------------------------------------------------
# instances.tcl   mismatch runs of many device instances
# ----------------------------------------------------------------------------

namespace eval cellsizer::instances {}

# ---------------------------------------------------------------- deck

# Each group is a dict of type, w, l, vgs, vds, count and optional parts,
# with voltages as magnitudes. Every instance has a drain source of its own, so its drain
# current is a branch current, and all instances of a group share one gate
# and one drain voltage.
proc cellsizer::instances::deck {kit corner groups seed} {
    set temp [dict get [cellsizer::kit::corner $kit $corner] temp]
    set lines [list "cellsizer instances [dict get $kit name] $corner"]
    lappend lines ".option seed=$seed"
    lappend lines [cellsizer::kit::models $kit $corner on]
    lappend lines ".temp $temp"
    set saves {}
    set number 0
    foreach group $groups {
        dict with group {}
        set sign [dict get [cellsizer::kit::device $kit $type] polarity]
        lappend lines ""
        lappend lines "vg$number  g$number  0  [expr {$sign * $vgs}]"
        lappend lines "vd$number  d$number  0  [expr {$sign * $vds}]"
        # A device drawn as two halves is two instances on one drain source.
        set parts [expr {[dict exists $group parts] ? [dict get $group parts] : 1}]
        for {set index 0} {$index < $count} {incr index} {
            set name ${number}_$index
            lappend lines "vm$name  d$number  m$name  0"
            lappend lines [cellsizer::kit::instance $kit $type a$name m$name g$number 0 0 $w $l]
            for {set part 1} {$part < $parts} {incr part} {
                lappend lines [cellsizer::kit::instance $kit $type p${part}_$name m$name g$number 0 0 $w $l]
            }
            lappend saves i(vm$name) [cellsizer::kit::op $kit $type a$name vth]
        }
        incr number
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set filetype=binary"
    lappend lines {*}[cellsizer::kit::saves $saves]
    lappend lines "op"
    lappend lines "write instances.raw"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- run

# The floor of a run that a spread is taken from
proc cellsizer::instances::enough {count} {
    if {![string is integer -strict $count] || $count < 10} {
        error "instances '$count' is not a whole number of 10 or more"
    }
}

# Returns one dict a group, with the lists vth (V) and id (A), both as
# magnitudes, in instance order.
proc cellsizer::instances::run {kit corner groups seed folder} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a whole number of 1 or more"
    }
    foreach group $groups {
        foreach key {type w l vgs vds count} {
            if {![dict exists $group $key]} {
                error "an instance group has no $key"
            }
        }
        cellsizer::kit::device $kit [dict get $group type]
        if {![string is integer -strict [dict get $group count]] || [dict get $group count] < 2} {
            error "an instance group needs 2 or more instances"
        }
    }

    set folder [file normalize $folder]
    cellsizer::kit::ngspice $kit $folder [deck $kit $corner $groups $seed]
    set raw [file join $folder instances.raw]
    set result [read_plots $kit $groups [cellsizer::raw::read $raw]]
    file delete $raw
    return $result
}

proc cellsizer::instances::read_plots {kit groups plots} {
    if {[llength $plots] != 1} {
        error "the mismatch run wrote [llength $plots] plots, not 1"
    }
    set vectors [dict get [lindex $plots 0] vectors]
    set result {}
    set number 0
    foreach group $groups {
        set type [dict get $group type]
        set sign [dict get [cellsizer::kit::device $kit $type] polarity]
        set vth {}
        set id {}
        for {set index 0} {$index < [dict get $group count]} {incr index} {
            set name ${number}_$index
            set threshold [cellsizer::raw::bare [cellsizer::kit::op $kit $type a$name vth]]
            foreach vector [list vm$name $threshold] {
                if {![dict exists $vectors $vector]} {
                    error "the mismatch run holds no vector $vector"
                }
            }
            set current [lindex [dict get $vectors vm$name] 0]
            set value [lindex [dict get $vectors $threshold] 0]
            if {![finite $current] || ![finite $value]} {
                error "instance $index of group $number has no finite current or threshold"
            }
            # ngspice gives the current flowing into the drain source, so an
            # NMOS drain current is positive and a PMOS one negative.
            if {$sign * $current <= 0} {
                error "instance $index of group $number carries $current A in the wrong direction"
            }
            lappend id [expr {$sign * $current}]
            lappend vth [expr {abs($value)}]
        }
        lappend result [dict create vth $vth id $id]
        incr number
    }
    return $result
}

# ---------------------------------------------------------------- statistics

# Tcl reads NaN as a double, but refuses arithmetic on it.
proc cellsizer::instances::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

proc cellsizer::instances::mean {values} {
    if {[llength $values] < 1} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# sample standard deviation
proc cellsizer::instances::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs 2 or more values"
    }
    set middle [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $middle) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}
