# ----------------------------------------------------------------------------
# size.tcl   unit-cell and bias sizing from the targets
# ----------------------------------------------------------------------------

namespace eval cellsizer::size {
    variable diodes_done [dict create]
    variable lead {}
    variable stretches {1.0 1.4 2.0 2.8}

    # V1 is placed from an estimate of the window, which the full solve of
    # the cell at vout_lo can miss by a few millivolts.
    variable reserve 0.01

    # decoupling of VBN and VCAS, in cell device units each
    variable decap_units 4

    # Channel length of the feedback inverters of the latches, in um. While
    # the local clock inverter switches, the forward and the feedback
    # transmission gates of a latch conduct together, and a feedback
    # inverter as strong as the forward one can flip the master.
    variable keeper_length 1.0

    # booster of a regulated cell: MA and MN lengths, the width of MN at that
    # of the tables, the units of the VSA follower MAK, and the
    # boosters on the VSA line (63 cells and the calibration reference unit)
    variable booster_length  2.0
    variable sink_length     4.0
    variable sink_width      5.0
    variable follower_units  16
    variable boosters        64

    # capacitors of X and of VSA, in pF, drawn as NMOS gates at the longest
    # length of the tables, which hold the loop of VBA stable and VSA still
    # while the cells switch
    variable x_capacitance     10.0
    variable line_capacitance  20.0
}

proc cellsizer::size::least {entries key} {
    return [cellsizer::unitcell::least $entries $key]
}

proc cellsizer::size::greatest {entries key} {
    return [cellsizer::unitcell::greatest $entries $key]
}

proc cellsizer::size::up {value {step 0.01}} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

# A device drawn as m units near the width of the tables, because a device
# of another width departs from them (a 13.65 um nfet_01v8 carries 9 % more
# current per um than the 5 um of the tables, three units of 4.55 um 2 %
# less). M1 is split half by half.
proc cellsizer::size::units {device reference {parts 1}} {
    set part [expr {[dict get $device w] / $parts}]
    set count [expr {max(1, round($part / $reference))}]
    set unit [up [expr {$part / $count}]]
    return [dict merge $device [dict create w [expr {$parts * $count * $unit}] m $count]]
}

proc cellsizer::size::split_cell {cell reference} {
    dict set cell m1 [units [dict get $cell m1] $reference 2]
    foreach key {m2 m4 m3a mcas mp msf} {
        if {[dict exists $cell $key]} {
            dict set cell $key [units [dict get $cell $key] $reference]
        }
    }

    # the VSA source in whole units of the bias mirror
    if {[dict exists $cell mps]} {
        set mp [dict get $cell mp]
        set count [expr {int(ceil([dict get $mp m] * [dict get $cell mps_ratio] - 1e-9))}]
        dict set cell mps [dict merge $mp [dict create \
            w [expr {[dict get $mp w] / [dict get $mp m] * $count}] m $count]]
    }
    return $cell
}

# ---------------------------------------------------------------- segment

# Devices of the segment beside the cell: the mirror leg that feeds the
# comparator bias, the decoupling of VBN and VCAS in units of the cell
# device, the logic devices of the decoder, the local gates and the
# latches, and the feedback inverters of the latches.
proc cellsizer::size::segment {kit targets cell} {
    variable decap_units
    variable keeper_length
    set mp [dict get $cell mp]
    set ratio [expr {double([dict get $targets bias_current]) / [dict get $targets reference]}]
    set unit [expr {[dict get $mp w] / [dict get $mp m]}]
    set leg [dict merge $mp [dict create w [expr {[dict get $mp w] * $ratio}]]]
    dict set cell mp3 [units $leg $unit]

    set m1 [dict get $cell m1]
    set m1_unit [expr {[dict get $m1 w] / (2.0 * [dict get $m1 m])}]
    dict set cell decap [dict merge [nmos [expr {$decap_units * $m1_unit}] [dict get $m1 l]] \
        [dict create m $decap_units]]

    set nmos [cellsizer::kit::device $kit nmos]
    set pmos [cellsizer::kit::device $kit pmos]
    dict set cell ln [nmos [dict get $nmos wmin] [dict get $nmos lmin]]
    dict set cell lp [pmos [expr {2.0 * [dict get $pmos wmin]}] [dict get $pmos lmin]]
    dict set cell kn [nmos [dict get $nmos wmin] $keeper_length]
    dict set cell kp [pmos [dict get $pmos wmin] $keeper_length]
    return $cell
}

proc cellsizer::size::nmos {w l} {
    return [dict create type nmos w $w l $l]
}

proc cellsizer::size::pmos {w l} {
    return [dict create type pmos w $w l $l]
}

# The reference point of the mismatch relation
proc cellsizer::size::typical {} {
    return [dict create process tt temp 27 vdd 0]
}

# Process and temperature points of the budget, the typical one first
proc cellsizer::size::thermal {points} {
    return [linsert [cellsizer::unitcell::thermal $points] 0 [typical]]
}

proc cellsizer::size::density {point type l vsb vds density} {
    set table [cellsizer::unitcell::table $point $type]
    return [cellsizer::table::vgs_for_density $table $density $l $vsb $vds]
}

# ---------------------------------------------------------------- switches

# The data switches carry the unit current in triode with their gate at the
# lowest supply, and drop at most switch_drop with the output at vout_lo.
proc cellsizer::size::switches {kit targets points} {
    set current [dict get $targets unit_current]
    set drop    [dict get $targets switch_drop]
    set v2      [expr {[dict get $targets vout_lo] - $drop}]
    set l       [dict get [cellsizer::kit::device $kit nmos] lmin]
    set entries {}
    foreach point $points {
        set table [cellsizer::unitcell::table $point nmos]
        set id [cellsizer::table::value $table id $l $v2 $drop [expr {[dict get $point vdd] - $v2}]]
        lappend entries [dict create point $point density $id]
    }
    set worst [cellsizer::unitcell::least $entries density]
    if {[dict get $worst density] <= 0} {
        error "the switch carries no current at [cellsizer::unitcell::label [dict get $worst point]]"
    }
    # The cell carries slightly more than the unit current where the bias
    # mirror runs high, so the switch is sized for 1 % more.
    set w [up [expr {1.01 * $current / [dict get $worst density]}]]
    return [dict create device [nmos $w $l] point [dict get $worst point]]
}

# ---------------------------------------------------------------- headroom

# VCAS at every point for diodes of a ladder of current densities, so that
# the search below can join them without solving a diode each time. The
# ladder ends at the narrowest device, or below the density that the top of
# the table can carry.
proc cellsizer::size::top_density {points l current wmin {stack 1}} {
    set top [expr {$current / $wmin}]
    foreach point $points {
        set table [cellsizer::unitcell::table $point nmos]
        set vgs [lindex [dict get $table vgs] end]
        set top [expr {min($top, 0.8 / $stack * [cellsizer::table::value $table id $l 0 $vgs $vgs])}]
    }
    return $top
}

# A diode is a length and a count of devices in series.
proc cellsizer::size::diode_table {points diode current wmin} {
    lassign $diode l stack
    set top [top_density $points $l $current $wmin $stack]
    set densities [ladder [expr {$current / 100.0}] $top 25]
    set rows {}
    foreach point $points {
        set row {}
        foreach density $densities {
            set device [dict merge [nmos [expr {$current / $density}] $l] [dict create stack $stack]]
            lappend row [cellsizer::unitcell::diode $point $device $current]
        }
        lappend rows $row
    }
    return [list $densities $rows]
}

proc cellsizer::size::ladder {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * ($high / $low) ** (double($index) / ($count - 1))}]
    }
    return $values
}

# The V1 window at each point for M1 at a current density, with M2 fixed,
# and the voltage VGS2 that the bias must add to V1 to give VCAS
proc cellsizer::size::windows {targets points m1_l m1_density m2 guesses} {
    set margin [dict get $targets margin]
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set m2_density [expr {[dict get $targets unit_current] / [dict get $m2 w]}]
    set m2_l [dict get $m2 l]
    set result {}
    foreach point $points v1 $guesses {
        set table [cellsizer::unitcell::table $point nmos]
        set vgs1 [cellsizer::table::vgs_for_density $table $m1_density $m1_l 0 $v1]
        set vdsat1 [cellsizer::table::value $table vdsat $m1_l 0 $v1 $vgs1]
        set vgs2 [cellsizer::table::vgs_for_density $table $m2_density $m2_l $v1 [expr {$v2 - $v1}]]
        set vdsat2 [cellsizer::table::value $table vdsat $m2_l $v1 [expr {$v2 - $v1}] $vgs2]
        lappend result [dict create point $point vgs1 $vgs1 vgs2 $vgs2 \
            low [expr {$vdsat1 + $margin}] high [expr {$v2 - $vdsat2 - $margin}]]
    }
    return $result
}

# V1 from a diode density by joining the diode table in log density
proc cellsizer::size::vcas_at {densities row density} {
    set last [expr {[llength $densities] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set d0 [lindex $densities $index]
        set d1 [lindex $densities $index+1]
        if {$density <= $d1 || $index == $last - 1} {
            set share [expr {log($density / $d0) / log($d1 / $d0)}]
            set share [expr {min(1.0, max(0.0, $share))}]
            return [expr {[lindex $row $index] + $share * ([lindex $row $index+1] - [lindex $row $index])}]
        }
    }
}

# The least margin of V1 in its window over the points, with the side of
# the window that binds
proc cellsizer::size::judge_window {windows v1s} {
    set least Inf
    set worst {}
    foreach window $windows v1 $v1s {
        set below [expr {$v1 - [dict get $window low]}]
        set above [expr {[dict get $window high] - $v1}]
        set margin [expr {min($below, $above)}]
        if {$margin < $least} {
            set least $margin
            set worst [dict create point [dict get $window point] v1 $v1 \
                side [expr {$below < $above ? "low" : "high"}]]
        }
    }
    return [dict merge $worst [dict create margin $least]]
}

proc cellsizer::size::window_text {worst {reserve 0}} {
    set text [format "the V1 window is shut by %.3f V at %s" \
        [expr {$reserve - [dict get $worst margin]}] [cellsizer::unitcell::label [dict get $worst point]]]
    if {$reserve > 0} {
        append text [format ", with a reserve of %g V" $reserve]
    }
    return $text
}

# The least margin of V1 in its window over the points, for one diode
proc cellsizer::size::fit {windows densities rows density} {
    set v1s {}
    foreach window $windows row $rows {
        lappend v1s [expr {[vcas_at $densities $row $density] - [dict get $window vgs2]}]
    }
    return [judge_window $windows $v1s]
}

# The diode density that centres V1 best, by golden section in log density
proc cellsizer::size::centre {windows densities rows} {
    set a [expr {log([lindex $densities 0])}]
    set b [expr {log([lindex $densities end])}]
    set ratio 0.6180339887
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [dict get [fit $windows $densities $rows [expr {exp($c)}]] margin]
    set fd [dict get [fit $windows $densities $rows [expr {exp($d)}]] margin]
    for {set step 0} {$step < 40} {incr step} {
        if {$fc > $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [dict get [fit $windows $densities $rows [expr {exp($c)}]] margin]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [dict get [fit $windows $densities $rows [expr {exp($d)}]] margin]
        }
    }
    set density [expr {exp(($a + $b) / 2.0)}]
    return [dict merge [fit $windows $densities $rows $density] [dict create density $density]]
}

# The largest M1 current density, and so the largest overdrive, for which a
# VCAS diode holds V1 inside its window at every point
proc cellsizer::size::overdrive {targets points m1_l m2 diode} {
    variable reserve
    set current [dict get $targets unit_current]
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set guesses [lrepeat [llength $points] [expr {$v2 / 2.0}]]
    lassign $diode densities rows

    # densities from a 100 um device to two halves of the narrowest
    set low  [expr {log($current / 100.0)}]
    set high [expr {log($current / (2.0 * [dict get $targets half_wmin]))}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set try [list apply {{targets points m1_l m2 guesses densities rows density} {
            set windows [cellsizer::size::windows $targets $points $m1_l $density $m2 $guesses]
            return [dict merge [cellsizer::size::centre $windows $densities $rows] \
                [dict create windows $windows]]
        }} $targets $points $m1_l $m2 $guesses $densities $rows]
        set best [{*}$try [expr {exp($low)}]]
        if {[dict get $best margin] < $reserve} {
            return [dict merge $best [dict create m1_density [expr {exp($low)}] open 0]]
        }
        set a $low
        set b $high
        for {set step 0} {$step < 14} {incr step} {
            set middle [expr {($a + $b) / 2.0}]
            set trial [{*}$try [expr {exp($middle)}]]
            if {[dict get $trial margin] >= $reserve} {
                set a $middle
                set best $trial
            } else {
                set b $middle
            }
        }
        set density [expr {exp($a)}]
        dict set best m1_density $density

        # second pass with V1 taken where the bias puts it
        set guesses {}
        foreach window [dict get $best windows] row $rows {
            lappend guesses [expr {[vcas_at $densities $row [dict get $best density]] -
                                   [dict get $window vgs2]}]
        }
        set low  [expr {$a - 0.7}]
        set high [expr {min($high, $a + 0.7)}]
    }
    dict set best open 1
    dict set best guesses $guesses
    return $best
}

# The shortest VCAS diode whose best width is not below the narrowest device.
# The M1 density found with the first diode barely moves with the diode, so
# longer diodes are first tried at that density alone.
proc cellsizer::size::headroom {targets points m1_l m2 diodes wmin current} {
    variable diodes_done
    variable reserve
    set first {}
    foreach lc $diodes {
        if {![dict exists $diodes_done $lc]} {
            dict set diodes_done $lc [diode_table $points $lc $current $wmin]
        }
        if {$first ne {} && [dict exists $first windows]} {
            lassign [dict get $diodes_done $lc] densities rows
            set trial [centre [dict get $first windows] $densities $rows]
            if {[dict get $trial margin] < $reserve || $current / [dict get $trial density] < $wmin} {
                continue
            }
        }
        set best [overdrive $targets $points $m1_l $m2 [dict get $diodes_done $lc]]
        dict set best diode_l $lc
        if {$first eq {}} {
            set first $best
        }
        if {[dict get $best open] && $current / [dict get $best density] >= $wmin} {
            return $best
        }
    }
    dict set first open 0
    return $first
}

# ---------------------------------------------------------------- matching

# The overdrive of the mismatch relation is taken as 2 ID/gm, which is
# VGS - VT in strong inversion and stays finite where M1 of SG13G2 sits, at
# the edge of weak inversion.
proc cellsizer::size::overdrive_at {point l density vds} {
    set table [cellsizer::unitcell::table $point nmos]
    set vgs [cellsizer::table::vgs_for_density $table $density $l 0 $vds]
    return [expr {2.0 / [cellsizer::table::gmid $table $l 0 $vds $vgs]}]
}

proc cellsizer::size::area {constants targets overdrive} {
    set sigma [expr {[dict get $targets sigma] / 100.0}]
    set device [dict get $constants devices nmos]
    set a_vt   [dict get $device a_vt]
    set a_beta [dict get $device a_beta]
    return [expr {($a_beta ** 2 + 4.0 * $a_vt ** 2 / $overdrive ** 2) / (2.0 * $sigma ** 2)}]
}

# The length at which M1, at a fixed overdrive at the typical point, has a
# gate area of at least 'area'
proc cellsizer::size::length_for_area {targets lengths overdrive vds area} {
    set current [dict get $targets unit_current]
    set point [typical]
    set table [cellsizer::unitcell::table $point nmos]
    set gate [list apply {{table current overdrive vds area l} {
        set density [cellsizer::table::density_for_gmid $table [expr {2.0 / $overdrive}] $l 0 $vds]
        expr {$current / $density * $l - $area}
    }} $table $current $overdrive $vds $area]
    set low [lindex $lengths 0]
    set high [lindex $lengths end]
    if {[{*}$gate $high] < 0} {
        return [list {} [expr {-[{*}$gate $high]}]]
    }
    if {[{*}$gate $low] >= 0} {
        return [list $low 0]
    }
    return [list [cellsizer::unitcell::root $gate 1 $low $high 1e-4] 0]
}

# ---------------------------------------------------------------- output resistance

# Smallest output resistance over vout_lo to VDD at one point, from a scan in
# steps of 0.1 V refined by golden section around the least step
proc cellsizer::size::rout_scan {point cell bias targets} {
    set low  [dict get $targets vout_lo]
    set high [dict get $point vdd]
    set count [expr {max(2, int(ceil(($high - $low) / 0.1)) + 1)}]
    set scan {}
    set start {}
    for {set index 0} {$index < $count} {incr index} {
        set vout [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
        set result [cellsizer::unitcell::cell $point $cell $bias normal $vout $start]
        set start [dict get $result v2]
        lappend scan $result
    }
    set least [cellsizer::unitcell::least $scan rout]
    set index [lsearch -exact $scan $least]
    set a [dict get [lindex $scan [expr {max(0, $index - 1)}]] vout]
    set b [dict get [lindex $scan [expr {min($count - 1, $index + 1)}]] vout]
    set ratio 0.6180339887
    set rout [list apply {{point cell bias vout} {
        dict get [cellsizer::unitcell::cell $point $cell $bias normal $vout] rout
    }} $point $cell $bias]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$rout $c]
    set fd [{*}$rout $d]
    for {set step 0} {$step < 8} {incr step} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$rout $c]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$rout $d]
        }
    }
    set found [cellsizer::unitcell::cell $point $cell $bias normal [expr {($a + $b) / 2.0}]]
    set best [cellsizer::unitcell::least [list $least $found] rout]
    return [dict merge $best [dict create point $point]]
}

# Output voltage below vout_lo at which the output resistance falls to the
# target, or the floor of the scan if it never does
proc cellsizer::size::compliance {point cell bias targets {floor 0.3}} {
    set target [dict get $targets rout]
    set vout [dict get $targets vout_lo]
    set above [cellsizer::unitcell::cell $point $cell $bias normal $vout]
    if {[dict get $above rout] < $target} {
        return [dict create edge $vout point $point below 0]
    }
    set start [dict get $above v2]
    while {$vout > $floor + 1e-9} {
        set next [expr {max($floor, $vout - 0.025)}]
        set result [cellsizer::unitcell::cell $point $cell $bias normal $next $start]
        if {[dict get $result rout] < $target} {
            set edge [cellsizer::unitcell::root [list apply {{point cell bias target vout} {
                list [expr {log([dict get [cellsizer::unitcell::cell $point $cell $bias normal $vout] rout] / $target)}] {}
            }} $point $cell $bias $target] 1 $next $vout 1e-4]
            return [dict create edge $edge point $point below 0]
        }
        set start [dict get $result v2]
        set vout $next
    }
    return [dict create edge $floor point $point below 1]
}

# ---------------------------------------------------------------- calibration

# cal_error at one point: the cell current into CBUS in calibration against
# the current into IOUTP in normal mode with the output at the window centre.
# CBUS is taken at its floor, the lowest voltage that keeps M3A saturated
# with the margin, where M3A holds V2 worst.
proc cellsizer::size::cal_point {point cell bias targets normal} {
    set margin [dict get $targets margin]
    set vdd [dict get $point vdd]
    set centre [expr {([dict get $targets vout_lo] + $vdd) / 2.0}]
    set high [cellsizer::unitcell::cell $point $cell $bias calibration $centre]
    set v2 [dict get $high v2]
    set vdsat [cellsizer::unitcell::value $point [dict get $cell m3a] vdsat [expr {$vdd - $v2}] \
        [expr {$centre - $v2}] $v2]
    set floor [expr {$v2 + $vdsat + $margin}]
    set cal [cellsizer::unitcell::cell $point $cell $bias calibration $floor]
    set error [expr {1e3 * ([dict get $cal current] - [dict get $normal current])}]
    return [dict create point $point error $error size [expr {abs($error)}] floor $floor \
        v2 [dict get $cal v2] v1 [dict get $cal v1] v2_normal [dict get $normal v2]]
}

proc cellsizer::size::normal_at_centre {point cell bias targets} {
    set centre [expr {([dict get $targets vout_lo] + [dict get $point vdd]) / 2.0}]
    return [cellsizer::unitcell::cell $point $cell $bias normal $centre]
}

proc cellsizer::size::point_key {point} {
    return "[dict get $point process] [dict get $point temp] [dict get $point vdd]"
}

# cal_error at every point, with the saturation margin of M2 in calibration
proc cellsizer::size::cal_all {points cell biases targets normals} {
    set margin [dict get $targets margin]
    set results {}
    foreach point $points normal $normals {
        set bias [dict get $biases [point_key $point]]
        set result [cal_point $point $cell $bias $targets $normal]
        set v1 [dict get $result v1]
        set v2 [dict get $result v2]
        set vdsat [cellsizer::unitcell::value $point [dict get $cell m2] vdsat \
            [expr {[dict get $bias vcas] - $v1}] [expr {$v2 - $v1}] $v1]
        dict set result saturation [expr {$v2 - $v1 - $vdsat - $margin}]
        lappend results $result
    }
    return $results
}

# ---------------------------------------------------------------- mirror and latch

# PMOS mirror that feeds the VCAS diode, at the cascode's gm/ID. It must stay
# saturated above VCAS at every point.
proc cellsizer::size::mirror {points biases targets lengths} {
    set current [dict get $targets reference]
    set margin [dict get $targets margin]
    set l [lindex $lengths [expr {[llength $lengths] / 2}]]
    set table [cellsizer::unitcell::table [typical] pmos]
    set density [cellsizer::table::density_for_gmid $table [dict get $targets cascode_gmid] $l 0 0.4]
    set w [up [expr {$current / $density}]]
    set entries {}
    foreach point $points {
        set bias [dict get $biases [point_key $point]]
        set vsd [expr {[dict get $point vdd] - [dict get $bias vcas]}]
        set table [cellsizer::unitcell::table $point pmos]
        set vsg [cellsizer::table::vgs_for_density $table [expr {$current / $w}] $l 0 $vsd]
        set vdsat [cellsizer::table::value $table vdsat $l 0 $vsd $vsg]
        lappend entries [dict create point $point margin [expr {$vsd - $vdsat - $margin}] vsg $vsg]
    }
    set worst [cellsizer::unitcell::least $entries margin]
    if {[dict get $worst margin] < 0} {
        return [dict create device {} worst $worst]
    }
    return [dict create device [pmos $w $l] worst $worst]
}

# Latch output stage: the PMOS charges the switch gate within the edge time,
# and the NMOS is weaker by the skew, so the rising gate leads the falling
# one. An NMOS that would be narrower than the kit allows is made longer.
proc cellsizer::size::latch {kit points switch targets lengths} {
    set lp [dict get [cellsizer::kit::device $kit pmos] lmin]
    set wmin [dict get [cellsizer::kit::device $kit nmos] wmin]
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set edge [dict get $targets edge]
    set skew [dict get $targets skew]
    set needs {}
    foreach point $points {
        set vdd [dict get $point vdd]
        set load [cellsizer::unitcell::value $point $switch cgg [expr {$vdd - $v2}] \
            [dict get $targets switch_drop] $v2]
        set drive [cellsizer::unitcell::value $point [pmos 1.0 $lp] id $vdd [expr {$vdd / 2.0}] 0]
        lappend needs [dict create point $point load $load drive $drive \
            wp [expr {$load * $vdd / ($edge * $drive)}]]
    }
    set worst [cellsizer::unitcell::greatest $needs wp]
    set wp [up [dict get $worst wp]]

    foreach l $lengths {
        set limits {}
        foreach need $needs {
            set point [dict get $need point]
            set vdd [dict get $point vdd]
            set pull [cellsizer::unitcell::value $point [nmos 1.0 $l] id $vdd [expr {$vdd / 2.0}] 0]
            lappend limits [dict merge $need [dict create \
                wn [expr {$wp * [dict get $need drive] / ($skew * $pull)}]]]
        }
        set tight [cellsizer::unitcell::least $limits wn]
        set wn [expr {0.01 * floor([dict get $tight wn] / 0.01 + 1e-9)}]
        if {$wn >= $wmin} {
            return [dict create mlp [pmos $wp $lp] mln [nmos [expr {min($wn, $wp)}] $l] \
                edge_point [dict get $worst point] skew_point [dict get $tight point] \
                load [dict get $worst load]]
        }
    }
    fail "the latch NMOS stays below the narrowest device at every length"
}

# ---------------------------------------------------------------- booster

proc cellsizer::size::regulated {targets} {
    return [dict exists $targets booster_current]
}

# The VSA source MPS against the bias mirror MP1: the booster currents of
# the line, the replica and the follower units over the reference current
proc cellsizer::size::source_ratio {targets} {
    variable boosters
    variable follower_units
    return [expr {double($boosters + 1 + $follower_units) * [dict get $targets booster_current] /
        [dict get $targets reference]}]
}

# The booster MA sits at its length with the width that centres VSA, which
# is V1 plus VSG of MA, between its two bounds at every point: MA saturated
# above G2, which is V1 plus VGS of M2 at vout_lo, and the source MPS
# saturated below VDD, each with the margin. V1 drops out of the first. MN,
# the replica MAR and its sink MNR, the follower pair MAK and MGK and the
# diode MNB are units of MA and MN. The follower MSF lifts X above VBA, and
# its width and length are those that keep X nearest G2 over the process and
# temperature points. MPS is a leg of the bias mirror for the booster
# currents of the line and the follower.
proc cellsizer::size::booster {kit targets points biases cell} {
    variable booster_length
    variable sink_length
    variable sink_width
    variable follower_units
    variable boosters
    set ib      [dict get $targets booster_current]
    set margin  [dict get $targets margin]
    set current [dict get $targets unit_current]
    set v2      [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set m2      [dict get $cell m2]
    set mp      [dict get $cell mp]
    set wmin    [dict get [cellsizer::kit::device $kit pmos] wmin]

    # G2, V1 and the saturation voltage of the source at each point
    set places {}
    foreach point $points {
        set v1 [dict get $biases [point_key $point] v1]
        set vgs2 [density $point nmos [dict get $m2 l] $v1 [expr {$v2 - $v1}] \
            [expr {double($current) / [dict get $m2 w]}]]
        set table [cellsizer::unitcell::table $point pmos]
        set vsg [cellsizer::table::vgs_for_density $table [expr {double([dict get $targets reference]) /
            [dict get $mp w]}] [dict get $mp l] 0 0.3]
        set vdsat [cellsizer::table::value $table vdsat [dict get $mp l] 0 0.3 $vsg]
        lappend places [dict create point $point v1 $v1 g2 [expr {$v1 + $vgs2}] source $vdsat]
    }

    # least room of MA and of the source over the points, for a width
    set rooms [list apply {{places ib margin l w} {
        set booster Inf
        set source Inf
        foreach place $places {
            set point [dict get $place point]
            set table [cellsizer::unitcell::table $point pmos]
            set vsd 0.2
            for {set pass 0} {$pass < 3} {incr pass} {
                set vsg [cellsizer::table::vgs_for_density $table [expr {$ib / $w}] $l 0 $vsd]
                set vsa [expr {[dict get $place v1] + $vsg}]
                set vsd [expr {max(0.05, $vsa - [dict get $place g2])}]
            }
            set vdsat [cellsizer::table::value $table vdsat $l 0 $vsd $vsg]
            set booster [expr {min($booster, $vsa - [dict get $place g2] - $vdsat - $margin)}]
            set source [expr {min($source, [dict get $point vdd] - $vsa - [dict get $place source] - $margin)}]
        }
        list $booster $source
    }} $places $ib $margin $booster_length]

    # the narrowest width whose density the tables reach with room to spare
    foreach place $places {
        set table [cellsizer::unitcell::table [dict get $place point] pmos]
        set top [cellsizer::table::value $table id $booster_length 0 0.3 [lindex [dict get $table vgs] end]]
        set wmin [expr {max($wmin, 2.0 * $ib / $top)}]
    }
    set low  [expr {log($wmin)}]
    set high [expr {log(max(50.0, 2.0 * $wmin))}]
    for {set step 0} {$step < 20} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [{*}$rooms [expr {exp($middle)}]] booster source
        if {$booster > $source} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set w [expr {max($wmin, 0.01 * round(exp(($low + $high) / 2.0) / 0.01))}]
    set ma [pmos $w $booster_length]
    set mn [nmos $sink_width $sink_length]

    # follower MSF: X of the replica against G2 over the process and
    # temperature points on the lowest supply, for each length and a ladder
    # of widths
    set thermal {}
    foreach place $places {
        if {[dict get [dict get $place point] vdd] == [lindex [dict get $targets supply] 0]} {
            lappend thermal $place
        }
    }
    set lengths [dict get [cellsizer::unitcell::table [typical] nmos] l]
    set nmin [dict get [cellsizer::kit::device $kit nmos] wmin]
    set best {}
    foreach l [lrange $lengths 1 end] {
        foreach w_shift [ladder $nmin 100.0 25] {
            set shift [nmos $w_shift $l]
            set worst 0.0
            foreach place $thermal {
                set point [dict get $place point]
                set g2 [dict get $place g2]
                set vba [cellsizer::unitcell::gate_for $point $mn $ib $g2 0]
                set load [expr {2.0 * [cellsizer::unitcell::value $point $mn id $vba $vba 0]}]
                set x [expr {$vba + [cellsizer::unitcell::gate_for $point $shift $load \
                    [expr {[dict get $point vdd] - $vba}] $vba]}]
                set worst [expr {max($worst, abs($x - $g2))}]
            }
            if {$best eq {} || $worst < [dict get $best worst]} {
                set best [dict create device $shift worst $worst]
            }
        }
    }
    set msf [dict get $best device]
    dict set msf w [up [dict get $msf w]]

    # capacitors as units of the width and the longest length of the tables,
    # counted at the least gate capacitance over the points
    variable x_capacitance
    variable line_capacitance
    set unit_w [dict get [cellsizer::unitcell::table [typical] nmos] width]
    set unit_l [lindex $lengths end]
    set unit [nmos $unit_w $unit_l]
    set capacitors {}
    foreach {key capacitance voltage} [list mcx $x_capacitance 0.45 mcv $line_capacitance 0.75] {
        set least Inf
        foreach place $thermal {
            set least [expr {min($least, [cellsizer::unitcell::value [dict get $place point] $unit cgg \
                $voltage 0.0 0])}]
        }
        set count [expr {int(ceil(1e3 * $capacitance / $least - 1e-9))}]
        dict set capacitors $key [dict merge $unit [dict create w [expr {$unit_w * $count}] m $count]]
    }

    set ratio [source_ratio $targets]
    set mp [dict get $cell mp]
    set times [list apply {{device count} {
        dict merge $device [dict create w [expr {[dict get $device w] * $count}] m $count]
    }}]
    return [dict create ma $ma mn $mn mar $ma mnr $mn msf $msf {*}$capacitors \
        mnb [{*}$times $mn 2] mak [{*}$times $ma $follower_units] mgk [{*}$times $mn $follower_units] \
        mps [dict merge $mp [dict create w [expr {[dict get $mp w] * $ratio}]]] mps_ratio $ratio \
        boosters $boosters booster_current $ib]
}

# ---------------------------------------------------------------- sizing

proc cellsizer::size::fail {text} {
    return -code error -errorcode {CELLSIZER SHORTFALL} $text
}

proc cellsizer::size::biases {points cell current} {
    set biases [dict create]
    foreach point $points {
        dict set biases [point_key $point] [cellsizer::unitcell::bias $point $cell $current]
    }
    return $biases
}

# One length of M2: headroom, then matching, then output resistance and
# calibration error. A lenient try goes on past a missed rout or cal_error
# line and lists it as unmet.
proc cellsizer::size::try_length {setup l2 stretch lenient} {
    variable lead
    dict with setup {}

    # cascode at its gm/ID, higher in a regulated cell
    set gmid [dict get $targets [expr {[regulated $targets] ? "regulated_gmid" : "cascode_gmid"}]]
    set table [cellsizer::unitcell::table [typical] nmos]
    set density [cellsizer::table::density_for_gmid $table $gmid $l2 0 [expr {$v2 / 2.0}]]
    set m2 [nmos [up [expr {$current / $density}]] $l2]

    # VCAS diode lengths, from the cascode's length up, then two of the
    # longest in series
    set diodes {}
    foreach lc $lengths {
        if {$lc >= $l2 - 1e-9} {
            lappend diodes [list $lc 1]
        }
    }
    lappend diodes [list [lindex $lengths end] 2]

    # overdrive and gate area of M1, repeated until its length settles
    set l1 2.0
    set shut {}
    for {set pass 0} {$pass < 6} {incr pass} {
        set best [headroom $targets $thermal $l1 $m2 $diodes $wmin $current]
        if {![dict get $best open]} {
            set shut $best
            break
        }
        set v1 [lindex [dict get $best guesses] 0]
        set od [overdrive_at [typical] $l1 [dict get $best m1_density] $v1]
        set need [area $constants $targets $od]
        lassign [length_for_area $targets [list $lmin [lindex $lengths end]] $od $v1 $need] l_new short
        if {$l_new eq {}} {
            fail [format "sigma/I of %g %% needs %.1f um2 of M1 at an overdrive of %.3f V,\
                %.1f um2 more than L of %g um gives" [dict get $targets sigma] $need $od \
                $short [lindex $lengths end]]
        }
        set l_new [up $l_new]
        if {abs($l_new - $l1) < 0.005} {
            break
        }
        set l1 $l_new
    }
    if {$shut ne {} && !$lenient} {
        return [dict create l2 $l2 status shut shut $shut]
    }

    # M1 made longer than matching needs, at its largest overdrive there,
    # for the output resistance
    if {$stretch > 1.0} {
        set l1 [up [expr {$l1 * $stretch}]]
        if {$l1 > [lindex $lengths end]} {
            return [dict create l2 $l2 status long]
        }
        set best [headroom $targets $thermal $l1 $m2 $diodes $wmin $current]
        if {![dict get $best open] && !$lenient} {
            return [dict create l2 $l2 status shut shut $best]
        }
    }
    set half [up [expr {$current / [dict get $best m1_density] / 2.0}]]
    set m1 [nmos [expr {2.0 * $half}] $l1]
    lassign [dict get $best diode_l] lc stack
    set mcas [dict merge [nmos [up [expr {$current / [dict get $best density]}]] $lc] \
        [dict create stack $stack]]
    set cell [dict create m1 $m1 m2 $m2 m4 $m4 m3a $m4 mcas $mcas]

    # output resistance at every point, the worst of the last length first
    set biases [biases [concat $thermal $points] $cell $current]
    # bias mirror
    set mirror [mirror $points $biases $targets $lengths]
    if {[dict get $mirror device] eq {}} {
        set worst [dict get $mirror worst]
        fail [format "the bias mirror leaves saturation by %.3f V at %s" \
            [expr {-[dict get $worst margin]}] [cellsizer::unitcell::label [dict get $worst point]]]
    }
    set mp [dict get $mirror device]

    # the bias again, with the copy unit and the mirror that feeds VCAS, and
    # the booster of a regulated cell
    dict set cell mp $mp
    if {[regulated $targets]} {
        set cell [dict merge $cell [booster $kit $targets $points $biases $cell]]
    }
    set biases [biases [concat $thermal $points] $cell $current]

    set scans {}
    set candidate [dict create l2 $l2 l1 $l1 m1 $m1 m2 $m2]
    foreach point [linsert [lsearch -all -inline -not -exact $points $lead] 0 {*}$lead] {
        set scan [rout_scan $point $cell [dict get $biases [point_key $point]] $targets]
        lappend scans $scan
        if {[dict get $scan rout] < [dict get $targets rout] && !$lenient} {
            set lead [list $point]
            break
        }
    }
    set rout [cellsizer::unitcell::least $scans rout]
    dict set candidate rout $rout
    cellsizer::unitcell::note [format "M1 %.2f/%.2f, M2 %.2f/%g: rout %.2f MOhm at %s, %.3f V" \
        [dict get $m1 w] $l1 [dict get $m2 w] $l2 [dict get $rout rout] \
        [cellsizer::unitcell::label [dict get $rout point]] [dict get $rout vout]]
    if {[dict get $rout rout] < [dict get $targets rout]} {
        dict lappend candidate unmet [format "rout %.2f MOhm short of %g MOhm at %s, output %.3f V" \
            [expr {[dict get $targets rout] - [dict get $rout rout]}] [dict get $targets rout] \
            [cellsizer::unitcell::label [dict get $rout point]] [dict get $rout vout]]
        if {!$lenient} {
            return [dict merge $candidate [dict create status rout]]
        }
    }

    # calibration path, M3A as wide as the data switches
    set normals {}
    foreach point $points {
        lappend normals [normal_at_centre $point $cell [dict get $biases [point_key $point]] $targets]
    }
    set results [cal_all $points $cell $biases $targets $normals]
    set saturation [least $results saturation]
    if {[dict get $saturation saturation] < 0} {
        return [dict merge $candidate [dict create status room cal [dict create worst $saturation \
            key saturation]]]
    }
    set cal_worst [greatest $results size]
    dict set candidate cal_worst $cal_worst
    cellsizer::unitcell::note [format "M1 %.2f/%.2f, M2 %.2f/%g: cal_error %.2f nA at %s" \
        [dict get $m1 w] $l1 [dict get $m2 w] $l2 \
        [dict get $cal_worst error] [cellsizer::unitcell::label [dict get $cal_worst point]]]
    if {[dict get $cal_worst size] > [dict get $targets cal_error]} {
        dict lappend candidate unmet [format "cal_error %.2f nA over its %g nA at %s" \
            [expr {[dict get $cal_worst size] - [dict get $targets cal_error]}] \
            [dict get $targets cal_error] [cellsizer::unitcell::label [dict get $cal_worst point]]]
        if {!$lenient} {
            return [dict merge $candidate [dict create status cal]]
        }
    }

    # booster and its bias of a regulated cell: both loops, and MA and the
    # VSA source saturated. The search asks the two devices for saturation
    # alone, because their margins of 50 mV meet at no length on SG13G2 (sf,
    # -40 C against ss, 125 C), and V1 against the reference unit misses its
    # 5 mV at ss, -40 C at every length, so the budget lists both.
    if {[regulated $targets]} {
        set judged [judge [lindex [booster_lines $kit $targets $constants $points $biases $cell] 0] \
            [dict replace $targets margin 0.0]]
        set missed {}
        foreach line $judged {
            if {[dict get $line key] in {margin phase_margin} && [dict get $line margin] < 0} {
                lappend missed [describe $line]
            }
        }
        if {[llength $missed]} {
            cellsizer::unitcell::note [format "M1 %.2f/%.2f, M2 %.2f/%g: %s" [dict get $m1 w] $l1 \
                [dict get $m2 w] $l2 [lindex $missed 0]]
            dict set candidate booster [lindex $missed 0]
            foreach text $missed {
                dict lappend candidate unmet $text
            }
            if {!$lenient} {
                return [dict merge $candidate [dict create status booster]]
            }
        }
    }

    # latch output stage
    set latch [latch $kit $points $m4 $targets $lengths]
    dict set cell mp $mp
    dict set cell mlp [dict get $latch mlp]
    dict set cell mln [dict get $latch mln]
    set status [expr {[dict exists $candidate unmet] ? "unmet" : "pass"}]
    return [dict merge $candidate [dict create status $status cell $cell]]
}

# Headroom, then matching, then output resistance and calibration error, at
# the shortest length of M2 that meets every line. With 'best', a target
# that no length meets gives the design of the largest output resistance,
# with the lines it misses.
proc cellsizer::size::unit {kit targets constants where {best 0}} {
    variable diodes_done
    variable lead
    variable stretches
    set diodes_done [dict create]
    set lead {}
    set name [dict get $kit name]
    cellsizer::unitcell::use $name $where
    set points  [cellsizer::unitcell::points $kit $targets $where]
    set thermal [thermal $points]
    set current [dict get $targets unit_current]
    if {[dict get $targets reference] != $current} {
        fail "the reference of [dict get $targets reference] uA differs from the unit current of\
            $current uA, and the bias copies the reference at a ratio of 1"
    }
    set lmin [dict get [cellsizer::kit::device $kit nmos] lmin]

    # M1 and the VCAS diode set V1, so neither is drawn narrower than the
    # devices of the tables where the window allows. A 0.43 um diode at
    # 16 uA reads 57 mV below its simulated VGS (SKY130, ss, -40 C), a 2.5 um
    # one 16 mV, and a half of M1 at 2.5 um carries 12 % less current than
    # the tables give. Where every length shuts the window, the floor is
    # lowered to half the width of the tables and then to the kit's own.
    set reference [dict get [cellsizer::unitcell::table [typical] nmos] width]
    set narrowest [dict get [cellsizer::kit::device $kit nmos] wmin]
    set lengths {}
    foreach l [dict get [cellsizer::unitcell::table [typical] nmos] l] {
        if {$l >= $lmin - 1e-9} {
            lappend lengths $l
        }
    }
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set m4 [dict get [switches $kit $targets $points] device]

    foreach floor [list $reference [expr {$reference / 2.0}] $narrowest] {
        set wmin [expr {max($narrowest, $floor)}]
        dict set targets half_wmin $wmin
        set diodes_done [dict create]
        set setup [dict create kit $kit targets $targets constants $constants points $points \
            thermal $thermal current $current lmin $lmin wmin $wmin lengths $lengths v2 $v2 m4 $m4]
        set tried {}
        foreach l2 $lengths {
            foreach stretch $stretches {
                set result [try_length $setup $l2 $stretch 0]
                if {[dict get $result status] eq "long"} {
                    break
                }
                lappend tried [dict merge $result [dict create stretch $stretch]]
                if {[dict get $result status] eq "pass"} {
                    return [dict create cell [split_cell [dict get $result cell] $reference] \
                        tried $tried unmet {} floor $wmin]
                }
                if {[dict get $result status] in {shut room}} {
                    break
                }

                # A longer M1 lowers its own conductance alone, which cannot
                # double the output resistance.
                if {[dict exists $result rout] &&
                    [dict get $result rout rout] < 0.5 * [dict get $targets rout]} {
                    break
                }
            }
        }
        set opened 0
        foreach result $tried {
            if {[dict exists $result rout]} {
                set opened 1
            }
        }
        if {$opened} {
            break
        }
        cellsizer::unitcell::note "every length shuts the window with M1 and VCAS diode floors of $wmin um"
    }

    # the largest least rout of the tries whose window was open, or else the
    # least shut window
    set open {}
    set shut {}
    foreach result $tried {
        if {[dict exists $result rout]} {
            lappend open [dict create l2 [dict get $result l2] stretch [dict get $result stretch] \
                rout [dict get $result rout rout]]
        } elseif {[dict exists $result shut]} {
            lappend shut [dict create l2 [dict get $result l2] stretch [dict get $result stretch] \
                margin [dict get $result shut margin]]
        }
    }
    if {$best && [llength $open] + [llength $shut]} {
        if {[llength $open]} {
            set pick [greatest $open rout]
        } else {
            set pick [greatest $shut margin]
        }
        set result [try_length $setup [dict get $pick l2] [dict get $pick stretch] 1]
        if {[dict get $result status] eq "unmet"} {
            return [dict create cell [split_cell [dict get $result cell] $reference] tried $tried \
                unmet [dict get $result unmet] floor $wmin]
        }
        lappend tried $result
    }
    shortfall $targets $tried
}

# One try of the search as text
proc cellsizer::size::tried_text {result} {
    set text [format "L2 %g um" [dict get $result l2]]
    if {[dict exists $result stretch]} {
        append text [format ", M1 stretched %g times" [dict get $result stretch]]
    }
    switch -- [dict get $result status] {
        shut {
            variable reserve
            append text ": " [window_text [dict get $result shut] $reserve]
        }
        room {
            append text ": M2 leaves saturation in calibration"
        }
        default {
            append text [format ": M1 %.2f/%.2f, rout %.2f MOhm at %s, output %.3f V" \
                [dict get $result m1 w] [dict get $result l1] [dict get $result rout rout] \
                [cellsizer::unitcell::label [dict get $result rout point]] [dict get $result rout vout]]
            if {[dict exists $result cal_worst]} {
                append text [format ", cal_error %.2f nA" [dict get $result cal_worst error]]
            }
            if {[dict exists $result booster]} {
                append text ", [string trim [regsub -all {\s+} [dict get $result booster] { }]]"
            }
        }
    }
    return $text
}

# Names the shortfall of the last length tried
proc cellsizer::size::shortfall {targets tried} {
    variable reserve
    if {![llength $tried]} {
        fail "no length of M2 was tried"
    }
    set last [lindex $tried end]
    switch -- [dict get $last status] {
        shut {
            set shut [dict get $last shut]
            fail [format "the V1 window is shut by %.3f V at %s, with L of M2 at %g um and a reserve\
                of %g V" [expr {$reserve - [dict get $shut margin]}] \
                [cellsizer::unitcell::label [dict get $shut point]] [dict get $last l2] $reserve]
        }
        rout - cal - booster {
            fail "[lindex [dict get $last unmet] 0], with L of M2 at [dict get $last l2] um"
        }
        room {
            fail [format "M2 leaves saturation in calibration by %.3f V at %s, with L of M2 at %g um" \
                [expr {-[dict get $last cal worst saturation]}] \
                [cellsizer::unitcell::label [dict get $last cal worst point]] [dict get $last l2]]
        }
    }
    fail "no length of M2 was tried"
}

# ---------------------------------------------------------------- budget

# A budget line as measured: its limit is the target 'key', which the value
# must reach (min) or not pass (max), or whose size must not pass (size). A
# line without a key that must stay above zero has the sense 'positive'.
proc cellsizer::size::measure {name value unit key sense point {at {}}} {
    return [dict create name $name value $value unit $unit key $key sense $sense point $point at $at]
}

# Limits and margins of measured lines. A negative margin is a shortfall.
proc cellsizer::size::judge {lines targets} {
    set result {}
    foreach line $lines {
        set key [dict get $line key]
        set value [dict get $line value]
        if {$key eq {} && [dict get $line sense] eq "positive"} {
            lappend result [dict merge $line [dict create limit 0 margin $value]]
            continue
        }
        if {$key eq {}} {
            lappend result [dict merge $line [dict create limit {} margin {}]]
            continue
        }
        set limit [dict get $targets $key]
        switch -- [dict get $line sense] {
            min     { set margin [expr {$value - $limit}] }
            max     { set margin [expr {$limit - $value}] }
            size    { set margin [expr {$limit - abs($value)}] }
            default { error "no sense '[dict get $line sense]' of a budget line" }
        }
        lappend result [dict merge $line [dict create limit $limit margin $margin]]
    }
    return $result
}

# Every budget line of a design at its own worst point, and the predictions
# that the proofs hold against ngspice. A negative margin is a shortfall.
proc cellsizer::size::budget {kit targets constants design where} {
    cellsizer::unitcell::use [dict get $kit name] $where
    set points  [cellsizer::unitcell::points $kit $targets $where]
    set thermal [thermal $points]
    set current [dict get $targets unit_current]
    set margin  [dict get $targets margin]
    set vout_lo [dict get $targets vout_lo]
    set cell [dict get $design cell]
    set m1 [dict get $cell m1]
    set m2 [dict get $cell m2]
    set m3a [dict get $cell m3a]
    set biases [biases [concat $thermal $points] $cell $current]
    set lines {}
    set rows {}

    # headroom, with the output at vout_lo
    set low {}
    set drops {}
    set highs {}
    foreach point $points {
        set bias [dict get $biases [point_key $point]]
        set result [cellsizer::unitcell::cell $point $cell $bias normal $vout_lo]
        set v1 [dict get $result v1]
        set v2 [dict get $result v2]
        set vdsat1 [cellsizer::unitcell::value $point $m1 vdsat [dict get $bias vbn] $v1 0]
        set vdsat2 [cellsizer::unitcell::value $point $m2 vdsat [expr {[dict get $bias vcas] - $v1}] \
            [expr {$v2 - $v1}] $v1]
        lappend low [dict create point $point room [expr {$v1 - $vdsat1}]]
        lappend drops [dict create point $point drop [expr {$vout_lo - $v2}]]
        lappend highs [dict create point $point room [expr {$v2 - $v1 - $vdsat2}]]
        lappend rows [list v1 [dict get $point process] [dict get $point temp] [dict get $point vdd] \
            $v1 V $vout_lo]
        lappend rows [list v2 [dict get $point process] [dict get $point temp] [dict get $point vdd] \
            $v2 V $vout_lo]
    }
    set worst [least $low room]
    lappend lines [measure "M1 VDS above its saturation voltage, output at vout_lo" \
        [dict get $worst room] V margin min [dict get $worst point] $vout_lo]

    # The cascode of the reference unit sees VBN - V1, which is small where
    # M1 runs near weak inversion.
    set refs {}
    foreach point $thermal {
        set bias [dict get $biases [point_key $point]]
        set v1 [dict get $bias v1]
        set vds [expr {[dict get $bias vbn] - $v1}]
        set vdsat [cellsizer::unitcell::value $point $m2 vdsat [expr {[dict get $bias vcas] - $v1}] $vds $v1]
        lappend refs [dict create point $point room [expr {$vds - $vdsat}]]
    }
    set worst [least $refs room]
    lappend lines [measure "reference unit M2 VDS above its saturation voltage" \
        [dict get $worst room] V margin min [dict get $worst point]]

    set worst [greatest $drops drop]
    lappend lines [measure "switch drop, output at vout_lo" [dict get $worst drop] V switch_drop max \
        [dict get $worst point] $vout_lo]
    set worst [least $highs room]
    lappend lines [measure "M2 VDS above its saturation voltage, output at vout_lo" \
        [dict get $worst room] V margin min [dict get $worst point] $vout_lo]

    # matching at the typical point
    set typical [typical]
    set bias [cellsizer::unitcell::bias $typical $cell $current]
    set vgs [dict get $bias vbn]
    lassign [cellsizer::unitcell::values $typical $m1 {id gm} $vgs [dict get $bias v1] 0] id gm
    set overdrive [expr {2.0 * $id / $gm}]
    set sigma [expr {100.0 * [cellsizer::mismatch::sigma $constants nmos [dict get $m1 w] \
        [dict get $m1 l] $overdrive]}]
    lappend lines [measure "sigma/I of M1, overdrive [format %.3f $overdrive] V" $sigma % sigma max \
        $typical]
    lappend rows [list sigma tt 27 - $sigma % -]
    lappend rows [list overdrive tt 27 - $overdrive V -]
    lappend rows [list vgs tt 27 - $vgs V [dict get $bias v1]]

    # output resistance over the window
    set scans {}
    foreach point $points {
        set scan [rout_scan $point $cell [dict get $biases [point_key $point]] $targets]
        lappend scans $scan
        lappend rows [list rout [dict get $point process] [dict get $point temp] [dict get $point vdd] \
            [dict get $scan rout] MOhm [dict get $scan vout]]
    }
    set worst [least $scans rout]
    lappend lines [measure "rout over vout_lo to VDD" [dict get $worst rout] MOhm rout min \
        [dict get $worst point] [dict get $worst vout]]

    # The plain cascode of the same devices, with M2 on VCAS, was the first
    # attempt of a regulated kit and stays as a figure.
    if {[regulated $targets]} {
        set plain [dict remove $cell ma mn]
        set scans {}
        foreach point $points {
            lappend scans [rout_scan $point $plain [dict get $biases [point_key $point]] $targets]
        }
        set worst [least $scans rout]
        lappend lines [measure "rout of the plain cascode of the same devices" [dict get $worst rout] \
            MOhm {} {} [dict get $worst point] [dict get $worst vout]]
    }

    # compliance edge at the typical and two extreme corners
    foreach point [edge_points $kit $targets] {
        dict with point {}
        if {[catch {cellsizer::unitcell::table $point nmos}]} {
            continue
        }
        set bias [cellsizer::unitcell::bias $point $cell $current]
        # The edge of a regulated cell lies 0.2 to 0.35 V below vout_lo.
        set edge [compliance $point $cell $bias $targets [expr {[regulated $targets] ? 0.15 : 0.3}]]
        lappend rows [list compliance $process $temp $vdd [dict get $edge edge] V \
            [expr {[dict get $edge below] ? "below" : "-"}]]
    }

    if {[regulated $targets]} {
        lassign [booster_lines $kit $targets $constants $points $biases $cell] more booster_rows
        lappend lines {*}$more
        lappend rows {*}$booster_rows
    }

    # calibration path
    set results {}
    foreach point $points {
        set bias [dict get $biases [point_key $point]]
        set normal [normal_at_centre $point $cell $bias $targets]
        set result [cal_point $point $cell $bias $targets $normal]
        set v1 [dict get $result v1]
        set v2 [dict get $result v2]
        set vdsat2 [cellsizer::unitcell::value $point $m2 vdsat [expr {[dict get $bias vcas] - $v1}] \
            [expr {$v2 - $v1}] $v1]
        dict set result room [expr {$v2 - $v1 - $vdsat2}]
        lappend results $result
        lappend rows [list cal_error [dict get $point process] [dict get $point temp] \
            [dict get $point vdd] [dict get $result error] nA [dict get $result floor]]
        lappend rows [list v2cal [dict get $point process] [dict get $point temp] \
            [dict get $point vdd] $v2 V [dict get $result floor]]
    }
    set worst [greatest $results size]
    lappend lines [measure "cal_error, output at the window centre, CBUS at its floor" \
        [dict get $worst error] nA cal_error size [dict get $worst point]]
    set worst [least $results room]
    lappend lines [measure "M2 VDS above its saturation voltage in calibration" [dict get $worst room] \
        V margin min [dict get $worst point]]
    set worst [greatest $results floor]
    lappend lines [measure "lowest CBUS and node S that keep M3A saturated" [dict get $worst floor] V \
        {} {} [dict get $worst point]]

    # bias mirror and latch
    set mp [dict get $cell mp]
    set entries {}
    foreach point $points {
        set bias [dict get $biases [point_key $point]]
        set vsd [expr {[dict get $point vdd] - [dict get $bias vcas]}]
        set table [cellsizer::unitcell::table $point pmos]
        set vsg [cellsizer::table::vgs_for_density $table [expr {double($current) / [dict get $mp w]}] \
            [dict get $mp l] 0 $vsd]
        set vdsat [cellsizer::table::value $table vdsat [dict get $mp l] 0 $vsd $vsg]
        lappend entries [dict create point $point room [expr {$vsd - $vdsat}]]
    }
    set worst [least $entries room]
    lappend lines [measure "bias mirror VSD above its saturation voltage" [dict get $worst room] V \
        margin min [dict get $worst point]]

    set edges {}
    set v2 [expr {$vout_lo - [dict get $targets switch_drop]}]
    foreach point $points {
        set vdd [dict get $point vdd]
        set load [cellsizer::unitcell::value $point [dict get $cell m4] cgg [expr {$vdd - $v2}] \
            [dict get $targets switch_drop] $v2]
        set rise [cellsizer::unitcell::value $point [dict get $cell mlp] id $vdd [expr {$vdd / 2.0}] 0]
        set fall [cellsizer::unitcell::value $point [dict get $cell mln] id $vdd [expr {$vdd / 2.0}] 0]
        lappend edges [dict create point $point edge [expr {$load * $vdd / $rise}] \
            skew [expr {$rise / $fall}]]
    }
    set worst [greatest $edges edge]
    lappend lines [measure "switch gate edge" [dict get $worst edge] ns edge max [dict get $worst point]]
    set worst [least $edges skew]
    lappend lines [measure "latch rise over fall drive" [dict get $worst skew] {} skew min \
        [dict get $worst point]]

    return [dict create lines [judge $lines $targets] rows $rows]
}

# Points of the compliance edge: the typical and the two extreme corners of
# the kit, and for a regulated cell the hot corner of slow NMOS at the lowest
# supply in place of ff, where M2 leaves saturation first
proc cellsizer::size::edge_points {kit targets} {
    set points {}
    foreach name {tt ss ff} {
        if {[dict exists $kit corners $name]} {
            lassign [dict get $kit corners $name] process vdd temp
            lappend points [dict create process $process temp $temp vdd $vdd]
        }
    }
    if {[regulated $targets]} {
        set points [lreplace $points end end [dict create process sf \
            temp [lindex [dict get $targets temps] end] vdd [lindex [dict get $targets supply] 0]]]
    }
    return $points
}

# Budget lines of the booster of a regulated cell, each at its own worst
# point: MA saturated above G2 and the source MPS above VSA with the output at
# vout_lo, V1 of a cell against the reference unit with the output at the
# window centre, the phase margin of the loop at vout_lo, and the spread of
# V1 from the mismatch of MA and MN with its share of sigma/I and full scale
proc cellsizer::size::booster_lines {kit targets constants points biases cell} {
    set vout_lo [dict get $targets vout_lo]
    set current [dict get $targets unit_current]
    set ma [dict get $cell ma]
    set mn [dict get $cell mn]
    set rooms {}
    set sources {}
    set spread {}
    set matches {}
    set margins {}
    set lines_held {}
    set shifts {}
    set rows {}
    foreach point $points {
        set bias [dict get $biases [point_key $point]]
        set vsa [dict get $bias vsa]
        set low [cellsizer::unitcell::cell $point $cell $bias normal $vout_lo]
        set v1 [dict get $low v1]
        set g2 [dict get $low g2]
        set vdsat [cellsizer::unitcell::value $point $ma vdsat [expr {$vsa - $v1}] [expr {$vsa - $g2}] 0]
        lappend rooms [dict create point $point room [expr {$vsa - $g2 - $vdsat}]]
        set vsd [expr {[dict get $point vdd] - $vsa}]
        set vdsat [cellsizer::unitcell::value $point [dict get $cell mps] vdsat [dict get $bias vsg] $vsd 0]
        lappend sources [dict create point $point room [expr {$vsd - $vdsat}]]
        set loop [cellsizer::unitcell::phase_margin $point $cell $bias $low]
        lappend margins [dict create point $point margin [dict get $loop margin]]
        set held [cellsizer::unitcell::line_margin $point $cell $bias [dict get $bias v1]]
        lappend lines_held [dict create point $point margin [dict get $held margin]]
        lappend shifts [dict create point $point shift [expr {[dict get $bias x] - $g2}] \
            size [expr {abs([dict get $bias x] - $g2)}]]

        set centre [normal_at_centre $point $cell $bias $targets]
        set match [expr {1e3 * ([dict get $centre v1] - [dict get $bias v1])}]
        lappend spread [dict create point $point match $match size [expr {abs($match)}]]

        set where [list [dict get $point process] [dict get $point temp] [dict get $point vdd]]
        lappend rows [list vsa {*}$where $vsa V -]
        lappend rows [list vba {*}$where [dict get $bias vba] V -]
        lappend rows [list g2 {*}$where $g2 V $vout_lo]
        lappend rows [list phase {*}$where [dict get $loop margin] deg $vout_lo]
    }
    set lines {}
    set worst [least $rooms room]
    lappend lines [measure "MA VSD above its saturation voltage, output at vout_lo" [dict get $worst room] V \
        margin min [dict get $worst point] $vout_lo]
    set worst [least $sources room]
    lappend lines [measure "VSA source VSD above its saturation voltage" [dict get $worst room] V \
        margin min [dict get $worst point]]
    # V1 is held at the points of its row, and shown at every point
    foreach point [edge_points $kit $targets] {
        set current_bias [cellsizer::unitcell::bias $point $cell $current]
        set centre [normal_at_centre $point $cell $current_bias $targets]
        set match [expr {1e3 * ([dict get $centre v1] - [dict get $current_bias v1])}]
        lappend matches [dict create point $point match $match size [expr {abs($match)}]]
        lappend rows [list v1match [dict get $point process] [dict get $point temp] [dict get $point vdd] \
            $match mV [expr {($vout_lo + [dict get $point vdd]) / 2.0}]]
    }
    set worst [greatest $matches size]
    lappend lines [measure "V1 of a cell against the reference unit, row points" \
        [dict get $worst match] mV v1_match size [dict get $worst point]]
    set worst [greatest $spread size]
    lappend lines [measure "V1 of a cell against the reference unit, every point" \
        [dict get $worst match] mV {} {} [dict get $worst point]]
    set worst [least $margins margin]
    lappend lines [measure "booster loop phase margin, output at vout_lo" [dict get $worst margin] deg \
        phase_margin min [dict get $worst point] $vout_lo]
    set worst [least $lines_held margin]
    lappend lines [measure "VBA loop phase margin" [dict get $worst margin] deg phase_margin min \
        [dict get $worst point]]
    set worst [greatest $shifts size]
    lappend lines [measure "X of the replica against G2, output at vout_lo" [dict get $worst shift] V \
        {} {} [dict get $worst point] $vout_lo]

    # V1 spread at the typical point: the VT spread of MA, and the current
    # spread of MN through gm of MA
    set point [dict replace [typical] vdd [lindex [dict get $targets supply] 0]]
    set bias [cellsizer::unitcell::bias $point $cell $current]
    set centre [normal_at_centre $point $cell $bias $targets]
    set v1 [dict get $centre v1]
    set vsa [dict get $bias vsa]
    lassign [cellsizer::unitcell::values $point $ma {id gm} [expr {$vsa - $v1}] 0.2 0] id_a gm_a
    lassign [cellsizer::unitcell::values $point $mn {id gm} [dict get $bias vba] [dict get $centre g2] 0] id_n gm_n
    set a_vt [dict get $constants devices pmos a_vt]
    set vt_a [expr {$a_vt / sqrt(2.0 * [dict get $ma w] * [dict get $ma l])}]
    set spread_n [cellsizer::mismatch::sigma $constants nmos [dict get $mn w] [dict get $mn l] \
        [expr {2.0 * $id_n / $gm_n}]]
    set spread [expr {sqrt($vt_a ** 2 + ($spread_n * $id_n / $gm_a) ** 2)}]
    set gds_1 [cellsizer::unitcell::value $point [dict get $cell m1] gds [dict get $bias vbn] $v1 0]
    set share [expr {100.0 * $gds_1 * $spread / $current}]
    lappend lines [measure "V1 spread from MA and MN, as sigma/I of the cell" $share % {} {} $point]
    lappend rows [list v1spread tt 27 - [expr {1e3 * $spread}] mV -]
    return [list $lines $rows]
}

# One line of the budget as text
proc cellsizer::size::describe {line} {
    dict with line {}
    set text [format "%-52s %9.4g %-4s" $name $value $unit]
    if {$limit ne {}} {
        append text [format " limit %-6g" $limit]
    } else {
        append text [string repeat " " 13]
    }
    if {$margin ne {}} {
        append text [format " margin %+9.4g" $margin]
    } else {
        append text [string repeat " " 17]
    }
    append text "  at [cellsizer::unitcell::label $point]"
    if {$at ne {}} {
        append text [format ", output %.3f V" $at]
    }
    return $text
}
