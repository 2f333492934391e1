# ----------------------------------------------------------------------------
# constants.tcl   Pelgrom pair constants from mismatch runs
# ----------------------------------------------------------------------------

namespace eval cellsizer::constants {
    # fit shapes, W and L in um
    variable shapes {
        2  1
        4  2
        8  4
    }
    variable vds     0.05
    variable corner  tt
    variable columns {row device w l instances a_vt a_beta slope}
    variable units   {- - um um - mV_um %_um 1/V}
}

# ---------------------------------------------------------------- one shape

# A_VT is the spread of the threshold itself. The relative current spread in
# the linear region holds the threshold with a factor of 1 and the current
# factor. The part of each instance's current that follows its own threshold
# is removed by a straight-line fit, and A_beta is what remains. Both are
# pair constants, the spread of one instance times sqrt(2 W L).
proc cellsizer::constants::shape {vth id w l} {
    set count [llength $vth]
    if {$count < 3 || [llength $id] != $count} {
        error "a shape needs 3 or more instances, each with a threshold and a current"
    }
    set scale [expr {sqrt(2.0 * $w * $l)}]
    set vth_mean [cellsizer::instances::mean $vth]
    set id_mean  [cellsizer::instances::mean $id]
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    foreach threshold $vth current $id {
        set x [expr {$threshold - $vth_mean}]
        set y [expr {($current - $id_mean) / $id_mean}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set syy [expr {$syy + $y * $y}]
    }
    if {$sxx <= 0} {
        error "the thresholds of a $w/$l shape do not spread"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "the current of a $w/$l shape does not fall as its threshold rises"
    }
    set rest [expr {max(0.0, $syy - $sxy * $sxy / $sxx) / ($count - 2)}]
    return [dict create \
        a_vt    [expr {[cellsizer::instances::spread $vth] * $scale}] \
        a_beta  [expr {sqrt($rest) * $scale}] \
        slope   $slope \
        count   $count]
}

# The fit is the root mean square of the shapes, because each shape has the
# same number of instances and so the same relative sampling error.
proc cellsizer::constants::fit {rows} {
    set result [dict create]
    foreach device [lsort -unique [lmap row $rows {dict get $row device}]] {
        set areas {}
        set a_vt 0.0
        set a_beta 0.0
        set count 0
        foreach row $rows {
            if {[dict get $row device] ne $device} {
                continue
            }
            lappend areas [expr {[dict get $row w] * [dict get $row l]}]
            set a_vt   [expr {$a_vt + [dict get $row a_vt] ** 2}]
            set a_beta [expr {$a_beta + [dict get $row a_beta] ** 2}]
            incr count [dict get $row count]
        }
        if {[llength [lsort -unique -real $areas]] < 3} {
            error "the fit of $device needs 3 or more gate areas"
        }
        set shapes [llength $areas]
        dict set result $device [dict create \
            a_vt    [expr {sqrt($a_vt / $shapes)}] \
            a_beta  [expr {sqrt($a_beta / $shapes)}] \
            count   $count]
    }
    return $result
}

# ---------------------------------------------------------------- run

proc cellsizer::constants::groups {kit count} {
    variable shapes
    variable vds
    variable corner
    set vgs [dict get [cellsizer::kit::corner $kit $corner] vdd]
    set groups {}
    foreach type [lsort [dict keys [dict get $kit devices]]] {
        foreach {w l} $shapes {
            lappend groups [dict create type $type w $w l $l vgs $vgs vds $vds count $count]
        }
    }
    return $groups
}

proc cellsizer::constants::extract {kit options} {
    variable corner
    set count [dict get $options instances]
    set seed  [dict get $options seed]
    cellsizer::instances::enough $count
    set groups [groups $kit $count]
    set work [file join [dict get $options work] [dict get $kit name]]
    set samples [cellsizer::instances::run $kit $corner $groups $seed $work]

    set rows {}
    foreach group $groups sample $samples {
        set row [shape [dict get $sample vth] [dict get $sample id] \
            [dict get $group w] [dict get $group l]]
        dict set row device [dict get $group type]
        dict set row w [dict get $group w]
        dict set row l [dict get $group l]
        lappend rows $row
    }
    set command "cellsizer constants [dict get $kit name] -instances $count -seed $seed"
    set text [format_file $kit $rows [fit $rows] $command]
    file mkdir [dict get $options out]
    set path [file join [dict get $options out] [dict get $kit name].txt]
    cellsizer::kit::write_file $path.part $text
    file rename -force $path.part $path
    return $path
}

# ---------------------------------------------------------------- file

proc cellsizer::constants::format_file {kit rows fits command} {
    variable corner
    variable vds
    variable columns
    variable units
    set facts [cellsizer::kit::corner $kit $corner]
    set lines [list "# cellsizer kit constants"]
    lappend lines "# Generated by cellsizer/constants.tcl: $command"
    lappend lines "# kit      [dict get $kit name]"
    lappend lines "# corner   $corner"
    lappend lines "# temp     [dict get $facts temp]"
    lappend lines "# bias     |VGS| [dict get $facts vdd] V, |VDS| $vds V"
    lappend lines "# columns  $columns"
    lappend lines "# units    $units"
    set pattern "%-5s %-5s %-4s %-4s %5d %8.4f %8.4f %8.3f"
    foreach row $rows {
        lappend lines [format $pattern area [dict get $row device] \
            [dict get $row w] [dict get $row l] [dict get $row count] \
            [expr {1e3 * [dict get $row a_vt]}] [expr {1e2 * [dict get $row a_beta]}] \
            [dict get $row slope]]
    }
    dict for {device fit} $fits {
        lappend lines [format "%-5s %-5s %-4s %-4s %5d %8.4f %8.4f %8s" fit $device - - \
            [dict get $fit count] [expr {1e3 * [dict get $fit a_vt]}] \
            [expr {1e2 * [dict get $fit a_beta]}] -]
    }
    return "[join $lines \n]\n"
}

proc cellsizer::constants::path {name {folder {}}} {
    if {$folder eq {}} {
        set folder [file join [file dirname $cellsizer::kit::folder] build constants]
    }
    return [file join $folder $name.txt]
}

# Returns a dict of kit, areas (one dict a shape) and devices, each device
# with a_vt in V um and a_beta as a fraction times um.
proc cellsizer::constants::load {name {folder {}}} {
    variable columns
    set path [path $name $folder]
    if {![file isfile $path]} {
        error "$path: no constants file (make constants builds it)"
    }
    set text [cellsizer::kit::read_file $path]

    set result [dict create kit {} areas {} devices {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^# kit +(\S+)$} $line -> kit]} {
            dict set result kit $kit
        }
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "$path:$number: [llength $line] fields, not [llength $columns]"
        }
        lassign $line row device w l count a_vt a_beta slope
        foreach value [list $count $a_vt $a_beta] {
            if {![string is double -strict $value] || $value < 0} {
                error "$path:$number: '$value' is not a number of 0 or more"
            }
        }
        set a_vt   [expr {$a_vt * 1e-3}]
        set a_beta [expr {$a_beta * 1e-2}]
        switch -- $row {
            area {
                foreach value [list $w $l $slope] {
                    if {![string is double -strict $value]} {
                        error "$path:$number: '$value' is not a number"
                    }
                }
                dict lappend result areas [dict create device $device w $w l $l \
                    count $count a_vt $a_vt a_beta $a_beta slope $slope]
            }
            fit {
                if {[dict exists $result devices $device]} {
                    error "$path:$number: a second fit of $device"
                }
                dict set result devices $device [dict create a_vt $a_vt a_beta $a_beta]
            }
            default {
                error "$path:$number: unknown row '$row'"
            }
        }
    }
    if {[dict get $result kit] ne $name} {
        error "$path: the file is not one of kit $name"
    }
    if {![dict size [dict get $result devices]]} {
        error "$path: no fit row"
    }
    return $result
}
