# ----------------------------------------------------------------------------
# icompproof.tcl   comparator predictions held against the sign-off benches
# ----------------------------------------------------------------------------

namespace eval cellsizer::icompproof {
    variable cbus_band    0.05      ;# V
    variable time_factor  1.5
    variable sigma_band   0.30
}

# ---------------------------------------------------------------- sign-off results

# A point of a results table, such as "ss temp=-40.0 vdd=1.62" or the run
# folder name "ss_temp_-40_vdd_1.62"
proc cellsizer::icompproof::point {text} {
    set text [string map {_ " "} $text]
    if {![regexp {^(\w+) temp=?\s*(-?[0-9.]+) vdd=?\s*([0-9.]+)$} [string map {"temp " temp= "vdd " vdd=} $text] \
            -> process temp vdd]} {
        error "'$text' is not a corner with temp and vdd"
    }
    return [dict create process $process temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
}

# Every row of a sign-off values table: row name to a list of point and value
proc cellsizer::icompproof::values {path} {
    if {![file isfile $path]} {
        error "$path: no values table (signoff run writes it)"
    }
    set lines [split [string trim [cellsizer::kit::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: not the header of a values table"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([a-z_0-9]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value]} {
            error "$path:$number: not five fields"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' is not a number"
        }
        set where [string trim $where \"]
        if {[catch {point $where} at]} {
            set at $where
        }
        dict lappend result $row [list $at $value]
    }
    return $result
}

proc cellsizer::icompproof::row {values name} {
    if {![dict exists $values $name]} {
        error "the values table holds no $name row"
    }
    return [dict get $values $name]
}

# Every value printed under a figure by every run of a bench: a list of
# point and values, one a run. A run folder that names no corner with temp
# and vdd gives a point of its name alone.
proc cellsizer::icompproof::figures {folder bench figure} {
    set runs [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]]
    if {![llength $runs]} {
        error "[file join $folder spec $bench]: no runs of the $bench bench"
    }
    set result {}
    foreach run $runs {
        set path [file join $run run.log]
        if {![file isfile $path]} {
            error "$path: no run log"
        }
        set found {}
        set number 0
        foreach line [split [cellsizer::kit::read_file $path] \n] {
            incr number
            if {[regexp "^$figure = (.*)$" $line -> value]} {
                set value [string trim $value]
                if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
                    error "$path:$number: $figure is '$value', no number"
                }
                lappend found $value
            }
        }
        if {![llength $found]} {
            error "$path: no $figure printed"
        }
        set name [file tail $run]
        if {[catch {point $name} at]} {
            set at [dict create process $name temp {} vdd {}]
        }
        lappend result [list $at $found]
    }
    return $result
}

# The last value of a figure printed by every run of a bench
proc cellsizer::icompproof::logs {folder bench figure} {
    return [lmap entry [figures $folder $bench $figure] {
        list [lindex $entry 0] [lindex $entry 1 end]
    }]
}

# ---------------------------------------------------------------- comparisons

proc cellsizer::icompproof::same {a b} {
    return [expr {[dict get $a process] eq [dict get $b process] &&
                  abs([dict get $a temp] - [dict get $b temp]) < 1e-6 &&
                  abs([dict get $a vdd] - [dict get $b vdd]) < 1e-6}]
}

proc cellsizer::icompproof::label {point} {
    return [format "%s, %g C, %.2f V" [dict get $point process] [dict get $point temp] [dict get $point vdd]]
}

# Predicted CBUS at every point of the predictions against cbus_v at the
# same point. The largest difference decides.
proc cellsizer::icompproof::judge_cbus {rows measured} {
    variable cbus_band
    set worst {}
    foreach row [cellsizer::sizes::pick $rows cbus] {
        set at [dict create process [dict get $row process] temp [dict get $row temp] vdd [dict get $row vdd]]
        set found {}
        foreach entry $measured {
            if {[same [lindex $entry 0] $at]} {
                set found [lindex $entry 1]
            }
        }
        if {$found eq {}} {
            error "cbus_v holds no figure at [label $at]"
        }
        set difference [expr {[dict get $row value] - $found}]
        if {$worst eq {} || abs($difference) > abs([dict get $worst difference])} {
            set worst [dict create difference $difference point $at predicted [dict get $row value] \
                simulated $found]
        }
    }
    set pass [expr {abs([dict get $worst difference]) <= $cbus_band}]
    return [dict merge $worst [dict create pass $pass text [format \
        "CBUS %.3f V predicted against %.3f V at %s, %+.1f mV (band %g mV)" \
        [dict get $worst predicted] [dict get $worst simulated] [label [dict get $worst point]] \
        [expr {1e3 * [dict get $worst difference]}] [expr {1e3 * $cbus_band}]]]]
}

# The greatest predicted time against the greatest measured one, each at its
# own point, within a factor
proc cellsizer::icompproof::judge_time {name rows quantity measured} {
    variable time_factor
    set predicted [cellsizer::unitcell::greatest [lmap row [cellsizer::sizes::pick $rows $quantity] {
        dict create value [dict get $row value] point [dict create process [dict get $row process] \
            temp [dict get $row temp] vdd [dict get $row vdd]]
    }] value]
    set simulated [cellsizer::unitcell::greatest [lmap entry $measured {
        dict create value [lindex $entry 1] point [lindex $entry 0]
    }] value]
    set p [dict get $predicted value]
    set s [dict get $simulated value]
    if {$s <= 0} {
        error "$name: the slowest measured figure is $s ns"
    }
    set ratio [expr {$p / $s}]
    set pass [expr {$ratio <= $time_factor && $ratio >= 1.0 / $time_factor}]
    return [dict create pass $pass ratio $ratio predicted $p simulated $s text [format \
        "%s %.1f ns predicted at %s against %.1f ns at %s, ratio %.3f (within a factor %g)" \
        $name $p [label [dict get $predicted point]] $s [label [dict get $simulated point]] $ratio \
        $time_factor]]
}

proc cellsizer::icompproof::judge_sigma {rows measured} {
    variable sigma_band
    set p [dict get [lindex [cellsizer::sizes::pick $rows offset_sigma] 0] value]
    if {[llength $measured] != 1} {
        error "offset_sigma holds [llength $measured] figures, not 1"
    }
    set s [lindex $measured 0 1]
    set ratio [expr {$p / $s}]
    set pass [expr {abs($ratio - 1.0) <= $sigma_band}]
    return [dict create pass $pass ratio $ratio predicted $p simulated $s text [format \
        "offset sigma %.1f nA predicted against %.1f nA, ratio %.3f (band %g %%)" \
        $p $s $ratio [expr {100 * $sigma_band}]]]
}

# Every comparison of one kit from the prediction rows and the sign-off folder
proc cellsizer::icompproof::compare {rows folder} {
    set values [values [file join $folder spec values.csv]]
    return [dict create \
        cbus     [judge_cbus $rows [row $values cbus_floor]] \
        decision [judge_time "decision time" $rows decide_neg [row $values decide_neg]] \
        recovery [judge_time "recovery" $rows recover [logs $folder change recover_ns]] \
        sigma    [judge_sigma $rows [row $values offset_sigma]]]
}
