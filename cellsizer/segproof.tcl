# ----------------------------------------------------------------------------
# segproof.tcl   segment figures held against predictions and hand values
# ----------------------------------------------------------------------------

namespace eval cellsizer::segproof {
    variable rout_band   0.25
    variable fs_band     0.02
    variable power_band  0.10
    variable sigma_band  0.25
    variable cal_band    0.30
    variable cal_floor   2.0       ;# nA
    variable dnl_gap     1e-3      ;# LSB
    variable samples     10        ;# fewest for a spread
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

# The predicted value of a quantity at a sign-off point, or nothing where
# the predictions hold none there
proc cellsizer::segproof::predicted {rows quantity point} {
    if {[dict get $point temp] eq {}} {
        return {}
    }
    set found {}
    foreach row [cellsizer::sizes::pick $rows $quantity] {
        set at [dict create process [dict get $row process] temp [dict get $row temp] vdd [dict get $row vdd]]
        if {[cellsizer::icompproof::same $at $point]} {
            set found [dict get $row value]
        }
    }
    return $found
}

# The predicted least rout of each point against the bench's at the same
# point. Every point must lie within the band. The point shown is the
# farthest of those that fail, or of all when none fails.
proc cellsizer::segproof::judge_rout {rows measured} {
    variable rout_band
    set verdicts {}
    foreach entry $measured {
        lassign $entry point values
        set found [predicted $rows rout $point]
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

# ---------------------------------------------------------------- matching

# sigma/I of the cell device at the typical point in both forms of the
# mismatch relation: the thesis form with VGS - VT from the table, and the
# gm/ID form with 2 ID/gm, which the sizing uses. VGS and V1 are the
# predicted ones.
proc cellsizer::segproof::forms {kit sizes rows constants tables} {
    set vgs {}
    foreach row [cellsizer::sizes::pick $rows vgs] {
        if {[dict get $row process] eq "tt"} {
            set vgs [dict get $row value]
            set v1 [dict get $row at]
        }
    }
    if {$vgs eq {}} {
        error "the predictions hold no vgs row at tt"
    }
    set m1 [dict get [cellsizer::sizes::cell $kit $sizes] m1]
    cellsizer::unitcell::use [dict get $kit name] $tables
    set point [dict create process tt temp 27 vdd 0]
    lassign [cellsizer::unitcell::values $point $m1 {id gm vth} $vgs $v1 0] id gm vth
    set thesis [expr {$vgs - $vth}]
    set gmid [expr {2.0 * $id / $gm}]
    set result [dict create vgs $vgs vth $vth]
    foreach {form overdrive} [list thesis $thesis gmid $gmid] {
        dict set result $form [dict create overdrive $overdrive sigma \
            [cellsizer::mismatch::sigma $constants [dict get $m1 type] [dict get $m1 w] [dict get $m1 l] $overdrive]]
    }
    return $result
}

# Mean and sigma/mean of a figure printed once by each sample run
proc cellsizer::segproof::spread {name measured} {
    variable samples
    set values {}
    foreach entry $measured {
        lassign $entry point found
        if {[llength $found] != 1} {
            error "$name at [dict get $point process] holds [llength $found] values, not 1"
        }
        lappend values [lindex $found 0]
    }
    set count [llength $values]
    if {$count < $samples} {
        error "$name holds $count samples, fewer than $samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    if {!($sigma > 0)} {
        error "$name is the same in all $count samples"
    }
    return [dict create mean $mean relative [expr {$sigma / abs($mean)}] count $count]
}

# Both forms against the spread of unit_rel. The thesis form is held within
# the band, and the gm/ID form is printed beside it.
proc cellsizer::segproof::judge_sigma {forms measured} {
    variable sigma_band
    set spread [spread unit_rel $measured]
    set simulated [dict get $spread relative]
    set thesis [dict get $forms thesis sigma]
    set gmid [dict get $forms gmid sigma]
    set verdict [cellsizer::proof::judge $thesis $simulated $sigma_band]
    return [dict merge $verdict [dict create simulated $simulated thesis $thesis gmid $gmid text [format \
        "sigma/I %.3f %% in %d samples, thesis form %.3f %% (ratio %.3f, VGS - VT %.3f V),\
        gm/ID form %.3f %% (ratio %.3f, 2 ID/gm %.3f V), band %g %%" \
        [expr {100 * $simulated}] [dict get $spread count] [expr {100 * $thesis}] \
        [dict get $verdict ratio] [dict get $forms thesis overdrive] [expr {100 * $gmid}] \
        [expr {$gmid / $simulated}] [dict get $forms gmid overdrive] [expr {100 * $sigma_band}]]]]
}

# ---------------------------------------------------------------- calibration

# The predicted cal_error of each point against the calibrate bench's signed
# figure at the same point. Points that the predictions do not hold, such as
# the typical supply, are counted apart. The point farthest outside its
# allowance decides.
proc cellsizer::segproof::judge_cal {rows measured} {
    variable cal_band
    variable cal_floor
    set verdicts {}
    set skipped 0
    foreach entry $measured {
        lassign $entry point values
        set found [predicted $rows cal_error $point]
        if {$found eq {}} {
            incr skipped
            continue
        }
        if {[llength $values] != 1} {
            error "cal_diff_na at [label $point] holds [llength $values] values, not 1"
        }
        set verdict [cellsizer::unitproof::judge_cal $found [lindex $values 0] $cal_band $cal_floor]
        lappend verdicts [dict merge $verdict [dict create point $point predicted $found \
            simulated [lindex $values 0] over [expr {abs([dict get $verdict gap]) - [dict get $verdict allowed]}]]]
    }
    if {![llength $verdicts]} {
        error "the calibrate bench holds no point that the predictions hold"
    }
    set failed [lmap verdict $verdicts {expr {[dict get $verdict pass] ? [continue] : $verdict}}]
    set shown [cellsizer::unitcell::greatest $verdicts over]
    return [dict merge $shown [dict create pass [expr {![llength $failed]}] text [format \
        "cal_error %+.2f nA predicted against %+.2f nA at %s, gap %+.2f nA of %.2f nA allowed,\
        %d of %d points outside, %d points without a prediction" \
        [dict get $shown predicted] [dict get $shown simulated] [label [dict get $shown point]] \
        [dict get $shown gap] [dict get $shown allowed] [llength $failed] [llength $verdicts] $skipped]]]
}

# ---------------------------------------------------------------- transfer

# The DNL of the code with the largest printed DNL, again by hand from the
# printed cell currents, whose mean is the LSB. The hand LSB is also held
# against 63 units of IREF by the sizes, within the full-scale band.
proc cellsizer::segproof::judge_dnl {currents dnls unit} {
    variable dnl_gap
    variable fs_band
    variable cells
    if {[llength $currents] != $cells || [llength $dnls] != $cells} {
        error "the transfer bench printed [llength $currents] cell currents and [llength $dnls] DNL values, not $cells each"
    }
    set lsb [expr {[tcl::mathop::+ {*}$currents] / double($cells)}]
    set code 0
    set worst 0
    foreach dnl $dnls {
        incr code
        if {$dnl > [lindex $dnls $worst]} {
            set worst [expr {$code - 1}]
        }
    }
    set printed [lindex $dnls $worst]
    set hand [expr {abs([lindex $currents $worst] / $lsb - 1.0)}]
    set gap [expr {$printed - $hand}]
    set error [expr {$lsb / $unit - 1.0}]
    set pass [expr {abs($gap) <= $dnl_gap && abs($error) <= $fs_band}]
    return [dict create pass $pass code [expr {$worst + 1}] printed $printed hand $hand lsb $lsb text [format \
        "DNL %.5f LSB printed against %.5f LSB by hand at code %d (gap %g, band %g),\
        LSB %.4f uA against %.4f uA by hand, %+.2f %% (band %g %%)" \
        $printed $hand [expr {$worst + 1}] $gap $dnl_gap $lsb $unit [expr {100 * $error}] [expr {100 * $fs_band}]]]
}

# Every comparison of the segment's sign-off testbenches, from the
# predictions, the sizes and the sign-off folder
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

# Every comparison of the characterisation testbenches, from the
# predictions, the sizes, the kit constants and tables, and their folder
proc cellsizer::segproof::characterise {kit sizes rows folder constants tables} {
    variable cells
    set fullscale [hand_fullscale $kit $sizes]
    set currents [lindex [cellsizer::icompproof::figures $folder transfer cell_ua] 0 1]
    set dnls [lindex [cellsizer::icompproof::figures $folder transfer dnl_abs_lsb] 0 1]
    return [dict create \
        sigma     [judge_sigma [forms $kit $sizes $rows $constants $tables] \
            [cellsizer::icompproof::figures $folder mismatch unit_rel]] \
        cal_error [judge_cal $rows [cellsizer::icompproof::figures $folder calibrate cal_diff_na]] \
        dnl       [judge_dnl $currents $dnls [expr {1e3 * $fullscale / $cells}]]]
}
