# ----------------------------------------------------------------------------
# segproof.tcl   segment figures held against predictions and hand values
# ----------------------------------------------------------------------------

namespace eval cellsizer::segproof {
    variable rout_band   0.25
    variable fs_band     0.02
    variable power_band  0.10
    variable iref        16e-6     ;# A
    variable cells       63
}

# ---------------------------------------------------------------- hand values

proc cellsizer::segproof::ratio {kit sizes section names reference} {
    set area 0.0
    foreach name $names {
        set device [cellsizer::sizes::device $kit $sizes $section $name]
        set area [expr {$area + [dict get $device w] / [dict get $device l]}]
    }
    set base 0.0
    foreach {section name} $reference {
        set device [cellsizer::sizes::device $kit $sizes $section $name]
        set base [expr {$base + [dict get $device w] / [dict get $device l]}]
    }
    return [expr {$area / $base}]
}

# Full scale in mA: 63 cells, each IREF times its W/L over the IREF unit's
proc cellsizer::segproof::hand_fullscale {kit sizes} {
    variable iref
    variable cells
    set unit [ratio $kit $sizes unit {M1A M1B} {bias MR1A bias MR1B}]
    return [expr {$cells * $iref * $unit * 1e3}]
}

# The currents that the bias and the cells draw from VDD, in A, by the W/L
# ratios of their mirrors: the cells, IREF itself, the copy unit, the VCAS
# leg, the comparator bias and its two copies inside the comparator
proc cellsizer::segproof::hand_currents {kit sizes} {
    variable iref
    variable cells
    set unit [expr {$iref * [ratio $kit $sizes unit {M1A M1B} {bias MR1A bias MR1B}]}]
    set copy [expr {$iref * [ratio $kit $sizes bias {MC1A MC1B} {bias MR1A bias MR1B}]}]
    set vcas [expr {$copy * [ratio $kit $sizes bias MP2 {bias MP1}]}]
    set ibias [expr {$copy * [ratio $kit $sizes bias MP3 {bias MP1}]}]
    set inner [expr {$ibias * [ratio $kit $sizes icomp {MC MT} {icomp MB}]}]
    return [dict create cells [expr {$cells * $unit}] iref $iref copy $copy vcas $vcas \
        ibias $ibias comparator $inner]
}

proc cellsizer::segproof::hand_power {kit sizes vdd} {
    set total 0.0
    dict for {part current} [hand_currents $kit $sizes] {
        set total [expr {$total + $current}]
    }
    return [expr {$vdd * $total * 1e3}]
}

# ---------------------------------------------------------------- judgements

proc cellsizer::segproof::label {point} {
    if {[dict get $point temp] eq {}} {
        return [dict get $point process]
    }
    return [cellsizer::icompproof::label $point]
}

# The predicted least rout of each point against the bench's at the same
# point. Every point must lie within the band. The point shown is the
# farthest of those that fail, or of all when none fails.
proc cellsizer::segproof::judge_rout {rows measured} {
    variable rout_band
    set verdicts {}
    foreach entry $measured {
        lassign $entry point values
        set found {}
        foreach row [cellsizer::sizes::pick $rows rout] {
            set at [dict create process [dict get $row process] temp [dict get $row temp] vdd [dict get $row vdd]]
            if {[cellsizer::icompproof::same $at $point]} {
                set found [dict get $row value]
            }
        }
        if {$found eq {}} {
            error "the predictions hold no rout at [label $point]"
        }
        if {[llength $values] != 1} {
            error "rout_min_mohm at [label $point] holds [llength $values] values, not 1"
        }
        set verdict [cellsizer::proof::judge $found [lindex $values 0] $rout_band rout]
        lappend verdicts [dict merge $verdict [dict create off [expr {abs(log([dict get $verdict ratio]))}] \
            point $point predicted $found simulated [lindex $values 0]]]
    }
    if {![llength $verdicts]} {
        error "the rout bench holds no point"
    }
    set failed {}
    foreach verdict $verdicts {
        if {![dict get $verdict pass]} {
            lappend failed $verdict
        }
    }
    set shown [cellsizer::unitcell::greatest [expr {[llength $failed] ? $failed : $verdicts}] off]
    return [dict merge $shown [dict create pass [expr {![llength $failed]}] text [format \
        "rout %.2f MOhm predicted against %.2f MOhm at %s, ratio %.3f, %d of %d points outside %g %%" \
        [dict get $shown predicted] [dict get $shown simulated] [label [dict get $shown point]] \
        [dict get $shown ratio] [llength $failed] [llength $verdicts] [expr {100 * $rout_band}]]]]
}

# Every printed figure of a bench against one hand value a point, within a
# relative band. The figure farthest from its hand value decides.
proc cellsizer::segproof::judge_hand {name unit measured hand band} {
    set worst {}
    foreach entry $measured {
        lassign $entry point values
        set want [{*}$hand $point]
        foreach value $values {
            set error [expr {$value / $want - 1.0}]
            if {$worst eq {} || abs($error) > abs([dict get $worst error])} {
                set worst [dict create error $error point $point hand $want simulated $value]
            }
        }
    }
    if {$worst eq {}} {
        error "$name: no figure"
    }
    set pass [expr {abs([dict get $worst error]) <= $band}]
    return [dict merge $worst [dict create pass $pass text [format \
        "%s %.4f %s against %.4f %s by hand at %s, %+.2f %% (band %g %%)" \
        $name [dict get $worst simulated] $unit [dict get $worst hand] $unit \
        [label [dict get $worst point]] [expr {100 * [dict get $worst error]}] [expr {100 * $band}]]]]
}

# Every comparison of the segment from the predictions, the sizes and the
# sign-off folder
proc cellsizer::segproof::compare {kit sizes rows folder} {
    variable fs_band
    variable power_band
    set fullscale [hand_fullscale $kit $sizes]
    return [dict create \
        rout      [judge_rout $rows [cellsizer::icompproof::figures $folder rout rout_min_mohm]] \
        fullscale [judge_hand "full scale" mA [cellsizer::icompproof::figures $folder fullscale fs_ma] \
            [list apply {{value point} {return $value}} $fullscale] $fs_band] \
        power     [judge_hand "power" mW [cellsizer::icompproof::figures $folder fullscale power_mw] \
            [list apply {{kit sizes point} {
                cellsizer::segproof::hand_power $kit $sizes [dict get $point vdd]
            }} $kit $sizes] $power_band]]
}
