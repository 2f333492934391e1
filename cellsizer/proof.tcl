# ----------------------------------------------------------------------------
# proof.tcl   predicted sigma/I against a mismatch run
# ----------------------------------------------------------------------------

namespace eval cellsizer::proof {
    # W and L in um, current in uA and |VDS| in V. The width is the table's
    # own, and neither area is a fit shape of cellsizer::constants.
    variable points {
        nmos  5  2  16  0.4
        pmos  5  1  16  0.6
    }
    variable band    0.25
    variable corner  tt
}

# ---------------------------------------------------------------- judgement

# A predicted figure against a simulated one, within a band of their ratio
proc cellsizer::proof::judge {predicted simulated band {figure sigma/I}} {
    cellsizer::mismatch::positive "predicted $figure" $predicted
    cellsizer::mismatch::positive "simulated $figure" $simulated
    cellsizer::mismatch::positive band $band
    set ratio [expr {double($predicted) / $simulated}]
    return [dict create ratio $ratio pass [expr {abs($ratio - 1.0) <= $band}]]
}

# The gate voltage comes from the table, so a run far from the wanted
# current means a wrong table or a wrong deck, not a mismatch.
proc cellsizer::proof::on_current {type mean wanted} {
    if {abs($mean / (1e-6 * $wanted) - 1.0) > 0.1} {
        error "$type carries [format %.4g [expr {$mean * 1e6}]] uA on average, not $wanted uA"
    }
}

# ---------------------------------------------------------------- comparison

# Every point is predicted from the tables and the constants, then all are
# simulated in one mismatch run. Returns one dict a point.
proc cellsizer::proof::sigma {kit options} {
    variable points
    variable band
    variable corner
    set name [dict get $kit name]
    set count [dict get $options instances]
    cellsizer::instances::enough $count
    set constants [cellsizer::constants::load $name [dict get $options constants]]
    set temp [dict get [cellsizer::kit::corner $kit $corner] temp]

    set results {}
    set groups {}
    foreach {type w l current vds} $points {
        set table [cellsizer::table::load $name $type $corner $temp [dict get $options tables]]
        set density [expr {double($current) / $w}]
        set vgs [cellsizer::table::vgs_for_density $table $density $l 0 $vds]
        set overdrive [expr {2.0 / [cellsizer::table::gmid $table $l 0 $vds $vgs]}]
        set predicted [cellsizer::mismatch::sigma $constants $type $w $l $overdrive]
        lappend results [dict create type $type w $w l $l current $current vds $vds \
            vgs $vgs overdrive $overdrive predicted $predicted]
        lappend groups [dict create type $type w $w l $l vgs $vgs vds $vds count $count]
    }

    set work [file join [dict get $options work] $name]
    set samples [cellsizer::instances::run $kit $corner $groups [dict get $options seed] $work]
    set judged {}
    foreach result $results sample $samples {
        set id [dict get $sample id]
        set mean [cellsizer::instances::mean $id]
        on_current [dict get $result type] $mean [dict get $result current]
        set simulated [expr {[cellsizer::instances::spread $id] / $mean}]
        set verdict [judge [dict get $result predicted] $simulated $band]
        dict set result simulated $simulated
        dict set result count $count
        lappend judged [dict merge $result $verdict]
    }
    return $judged
}

proc cellsizer::proof::report {name results} {
    variable band
    set lines {}
    set failed 0
    foreach result $results {
        dict with result {}
        set text [format "sigma %s %s %g/%g at %g uA: overdrive %.3f V, predicted %.3f %%,\
            simulated %.3f %% (%d instances), ratio %.3f" $name $type $w $l $current \
            $overdrive [expr {100 * $predicted}] [expr {100 * $simulated}] $count $ratio]
        if {$pass} {
            append text ", within the [expr {round(100 * $band)}] % band"
        } else {
            append text ", outside the [expr {round(100 * $band)}] % band"
            incr failed
        }
        lappend lines $text
    }
    return [verdict $lines $failed SIGMA "no point was compared"]
}

# The lines of a report with its last line, PASS only when something was
# compared and nothing failed. Returns the pass flag and the text.
proc cellsizer::proof::verdict {lines failed word empty} {
    if {![llength $lines]} {
        lappend lines $empty
        incr failed
    }
    lappend lines [expr {$failed ? "$word FAIL" : "$word PASS"}]
    return [list [expr {$failed == 0}] [join $lines \n]]
}
