# ----------------------------------------------------------------------------
# table.tcl   device table reader and lookups
# ----------------------------------------------------------------------------

namespace eval cellsizer::table {
    variable axes       {l vsb vds vgs}
    variable quantities {id gm gds gdt gmb vth vdsat cgg cdd isub gsb}
    variable units      {um V V V uA/um uS/um uS/um uS/um uS/um V V fF/um fF/um uA/um uS/um}
    variable header     {kit device corner temp width delta l vsb vds vgs columns units}
    variable cache      [dict create]
    variable folder     [file join build tables]
    # Each table read gets a serial number, and the lookups of a table are
    # kept by it: a sizing run asks for the same point about twice on
    # average. Nothing changes a table after it is read.
    variable serial     0
    variable looked
    array set looked {}
}

# ---------------------------------------------------------------- reading

proc cellsizer::table::read {path} {
    variable axes
    variable quantities
    variable units
    variable header
    if {![file isfile $path]} {
        error "$path: no such table, run 'make tables' to build the tables"
    }
    set text [cellsizer::kit::read_file $path]

    set table [dict create path $path]
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {![string match #* $line]} {
            break
        }
        set words [string range $line 1 end]
        set key [lindex $words 0]
        if {$key in $header} {
            dict set table $key [lrange $words 1 end]
        }
    }
    foreach key $header {
        if {![dict exists $table $key]} {
            error "$path: header has no '$key' line"
        }
    }
    if {[dict get $table columns] ne [concat $axes $quantities]} {
        error "$path: columns are '[dict get $table columns]', not\
            '[concat $axes $quantities]'"
    }
    if {[dict get $table units] ne $units} {
        error "$path: units are '[dict get $table units]', not '$units'"
    }
    foreach axis $axes {
        set values [dict get $table $axis]
        if {[llength $values] < 1} {
            error "$path: axis $axis is empty"
        }
        set previous {}
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: axis $axis holds '$value'"
            }
            if {$previous ne {} && $value <= $previous} {
                error "$path: axis $axis does not rise at $value"
            }
            set previous $value
        }
    }
    foreach key {width delta} {
        set value [dict get $table $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key '$value' is not a positive number"
        }
    }

    # Data lines follow the header in axis order, VGS running fastest, and
    # each must carry the axis values of its place. Values are checked as
    # numbers in bulk, and a line is searched for only when that fails.
    lassign [lmap axis $axes {dict get $table $axis}] ls vsbs vdss vgss
    foreach quantity $quantities {
        set data($quantity) {}
    }
    set fields [expr {[llength $axes] + [llength $quantities]}]
    set first [expr {$number - 1}]
    set number $first
    foreach l $ls {
        foreach vsb $vsbs {
            foreach vds $vdss {
                foreach vgs $vgss {
                    set line [lindex $lines $number]
                    incr number
                    if {[llength $line] != $fields} {
                        error "$path:$number: [llength $line] fields, not $fields"
                    }
                    set values [lassign $line gl gvsb gvds gvgs]
                    if {$gl ne $l || $gvsb ne $vsb || $gvds ne $vds || $gvgs ne $vgs} {
                        foreach want [list $l $vsb $vds $vgs] got [list $gl $gvsb $gvds $gvgs] \
                            axis $axes {
                            if {![string is double -strict $got] || abs($got - $want) > 1e-9} {
                                error "$path:$number: $axis is $got where $want belongs"
                            }
                        }
                    }
                    foreach quantity $quantities value $values {
                        lappend data($quantity) $value
                    }
                }
            }
        }
    }
    set last $number
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] ne ""} {
            error "$path:$number: line beyond the last grid point"
        }
    }
    # NaN and Inf parse as numbers in Tcl, and both hold the letter n.
    set offset [string length [join [lrange $lines 0 [expr {$first - 1}]] \n]]
    foreach letter {n N} {
        set index [string first $letter $text $offset]
        if {$index >= 0} {
            set line [llength [split [string range $text 0 $index] \n]]
            error "$path:$line: a value is not finite"
        }
    }
    foreach quantity $quantities {
        if {[catch {binary format d* $data($quantity)} blob]} {
            set column [expr {4 + [lsearch $quantities $quantity]}]
            for {set number $first} {$number < $last} {incr number} {
                set value [lindex $lines $number $column]
                if {![string is double -strict $value]} {
                    error "$path:[expr {$number + 1}]: $quantity '$value' is not a number"
                }
            }
            error "$path: $quantity holds a value that is not a number"
        }
        dict set table data $quantity $blob
    }
    variable serial
    dict set table serial [incr serial]
    return $table
}

proc cellsizer::table::path {kit device corner temp {where {}}} {
    variable folder
    if {$where eq {}} {
        set where [file join $folder $kit]
    }
    return [file join $where ${device}_${corner}_$temp.tbl]
}

# Tables are read once and kept.
proc cellsizer::table::load {kit device corner temp {where {}}} {
    variable cache
    set path [path $kit $device $corner $temp $where]
    if {![dict exists $cache $path]} {
        set table [read $path]
        foreach {key want} [list kit $kit device $device corner $corner temp $temp] {
            set got [lindex [dict get $table $key] 0]
            if {$got ne $want && !([string is double -strict $got] && $got == $want)} {
                error "$path: header gives $key '$got', not '$want'"
            }
        }
        dict set cache $path $table
    }
    return [dict get $cache $path]
}

# ---------------------------------------------------------------- lookups

# Position of a value on an axis, as a lower index and a fraction. A value
# outside the axis is an error, never an extrapolation.
proc cellsizer::table::place {table axis value} {
    set values [dict get $table $axis]
    if {![string is double -strict $value]} {
        error "$axis '$value' is not a number"
    }
    set low  [lindex $values 0]
    set high [lindex $values end]
    set slack 1e-9
    if {$value < $low - $slack || $value > $high + $slack} {
        error "[dict get $table path]: $axis $value is outside the table ($low to $high)"
    }
    set last [expr {[llength $values] - 1}]
    if {$last == 0} {
        return {0 0.0}
    }
    set lower 0
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $values $middle] <= $value} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set x0 [lindex $values $lower]
    set x1 [lindex $values $upper]
    set fraction [expr {double($value - $x0) / ($x1 - $x0)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [list $lower $fraction]
}

proc cellsizer::table::at {table quantity index} {
    binary scan [dict get $table data $quantity] "@[expr {$index * 8}]d" value
    return $value
}

# Two neighbouring values joined at a fraction of the way. Along VGS and VSB
# the log of the value is interpolated, because currents and conductances
# change exponentially there below threshold, and along VDS the value itself,
# because the current rises linearly from zero. In saturation the output
# resistance rises about linearly with VDS and its conductance falls fastest
# just above the knee, so gds and gdt are joined there as reciprocals. Values
# that are not both positive are always joined linearly.
proc cellsizer::table::join_two {low high fraction how} {
    if {$fraction <= 0.0} {
        return $low
    }
    if {$fraction >= 1.0} {
        return $high
    }
    if {$how eq "log" && $low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    if {$how eq "reciprocal" && $low > 0 && $high > 0} {
        return [expr {1.0 / (1.0 / $low + $fraction * (1.0 / $high - 1.0 / $low))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# Along L, the log of the value is joined in log L, which follows the power
# laws of current, conductance and gate capacitance in L.
proc cellsizer::table::along_l {table l lower fraction low high} {
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        return [join_two $low $high $fraction line]
    }
    set l0 [lindex [dict get $table l] $lower]
    set l1 [lindex [dict get $table l] $lower+1]
    if {$low > 0 && $high > 0} {
        set share [expr {log(double($l) / $l0) / log(double($l1) / $l0)}]
        return [join_two $low $high $share log]
    }
    return [join_two $low $high $fraction line]
}

# Value at a VGS index, interpolated in VSB and VDS at one L index
proc cellsizer::table::plane {table data index places ivgs {along_vds line}} {
    lassign $places ivsb fvsb ivds fvds
    set nvsb [llength [dict get $table vsb]]
    set nvds [llength [dict get $table vds]]
    set nvgs [llength [dict get $table vgs]]
    set rows {}
    foreach row [list $ivsb [expr {$ivsb + ($fvsb > 0.0)}]] {
        set lines {}
        foreach line [list $ivds [expr {$ivds + ($fvds > 0.0)}]] {
            set base [expr {(($index * $nvsb + $row) * $nvds + $line) * $nvgs + $ivgs}]
            binary scan $data @[expr {$base * 8}]d value
            lappend lines $value
        }
        lappend rows [join_two {*}$lines $fvds $along_vds]
    }
    return [join_two {*}$rows $fvsb log]
}

# Value at a VGS index, interpolated in VSB, VDS and L
proc cellsizer::table::node {table data places lower fraction l ivgs {along_vds line}} {
    if {$fraction <= 0.0} {
        return [plane $table $data $lower $places $ivgs $along_vds]
    }
    set ends {}
    foreach index [list $lower [expr {$lower + 1}]] {
        lappend ends [plane $table $data $index $places $ivgs $along_vds]
    }
    return [along_l $table $l $lower $fraction {*}$ends]
}

# VGS is joined last, so that a value between VGS points follows the same
# join as the inverse lookups. Several quantities at one point share the
# places on the axes.
proc cellsizer::table::values {table names l vsb vds vgs} {
    variable looked
    set key [list [dict get $table serial] $names $l $vsb $vds $vgs]
    if {![info exists looked($key)]} {
        set looked($key) [lookup $table $names $l $vsb $vds $vgs]
    }
    return $looked($key)
}

proc cellsizer::table::lookup {table names l vsb vds vgs} {
    variable quantities
    lassign [place $table l $l] lower fraction
    set places [concat [place $table vsb $vsb] [place $table vds $vds]]
    lassign [place $table vgs $vgs] ivgs fvgs

    # saturation at the lower VDS neighbour
    set saturated 0
    if {[lindex $places 3] > 0.0 && ("gds" in $names || "gdt" in $names)} {
        set vdsat [joined $table vdsat $places $lower $fraction $l $ivgs $fvgs line]
        set saturated [expr {[lindex [dict get $table vds] [lindex $places 2]] >= $vdsat}]
    }

    set result {}
    foreach quantity $names {
        if {$quantity ni $quantities} {
            error "no quantity '$quantity': the quantities are [join $quantities {, }]"
        }
        set along_vds [expr {$saturated && $quantity in {gds gdt} ? "reciprocal" : "line"}]
        lappend result [joined $table $quantity $places $lower $fraction $l $ivgs $fvgs $along_vds]
    }
    return $result
}

# One quantity at a point, from the places on the axes
proc cellsizer::table::joined {table quantity places lower fraction l ivgs fvgs along_vds} {
    set data [dict get $table data $quantity]
    set value [node $table $data $places $lower $fraction $l $ivgs $along_vds]
    if {$fvgs > 0.0} {
        set high [node $table $data $places $lower $fraction $l [expr {$ivgs + 1}] $along_vds]
        set value [join_two $value $high $fvgs log]
    }
    return $value
}

proc cellsizer::table::value {table quantity l vsb vds vgs} {
    return [lindex [values $table [list $quantity] $l $vsb $vds $vgs] 0]
}

# Values at every VGS point of the table, for one L, VSB and VDS
proc cellsizer::table::column {table quantity l vsb vds} {
    lassign [place $table l $l] lower fraction
    set places [concat [place $table vsb $vsb] [place $table vds $vds]]
    set data [dict get $table data $quantity]
    set values {}
    for {set ivgs 0} {$ivgs < [llength [dict get $table vgs]]} {incr ivgs} {
        lappend values [node $table $data $places $lower $fraction $l $ivgs]
    }
    return $values
}

proc cellsizer::table::gmid {table l vsb vds vgs} {
    set id [value $table id $l $vsb $vds $vgs]
    if {$id <= 0} {
        error "[dict get $table path]: no drain current at L $l, VSB $vsb, VDS $vds, VGS $vgs"
    }
    return [expr {[value $table gm $l $vsb $vds $vgs] / $id}]
}

# ---------------------------------------------------------------- inverse lookups

# VGS at which gm/ID reaches a target. The search runs down from the top of
# the VGS axis, because gm/ID falls again at the bottom where leakage sets
# the current.
proc cellsizer::table::vgs_for_gmid {table gmid l vsb vds} {
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "gm/ID '$gmid' is not a positive number"
    }
    set vgss [dict get $table vgs]
    set ids [column $table id $l $vsb $vds]
    set gms [column $table gm $l $vsb $vds]
    if {[lindex $ids end] <= 0} {
        error "[dict get $table path]: no drain current at the top VGS [lindex $vgss end],\
            L $l, VSB $vsb, VDS $vds"
    }
    set best 0.0
    for {set index [expr {[llength $vgss] - 1}]} {$index > 0} {incr index -1} {
        set id1 [lindex $ids $index]
        set gm1 [lindex $gms $index]
        set id0 [lindex $ids $index-1]
        set gm0 [lindex $gms $index-1]
        if {$id0 <= 0 || $id1 <= 0} {
            break
        }
        set ratio1 [expr {$gm1 / $id1}]
        set ratio0 [expr {$gm0 / $id0}]
        set best [expr {max($best, $ratio0, $ratio1)}]
        if {$index == [llength $vgss] - 1 && $ratio1 > $gmid} {
            error "[dict get $table path]: gm/ID $gmid is below the table's\
                [format %.3g $ratio1] at the top VGS [lindex $vgss end]"
        }
        if {$ratio0 >= $gmid && $ratio1 <= $gmid} {
            set v0 [lindex $vgss $index-1]
            set v1 [lindex $vgss $index]
            if {$ratio0 == $ratio1} {
                return $v0
            }

            # The same joins as in value: logarithmic for positive gm and ID.
            # Where gm is not positive at one end, gm is joined in a line and
            # ID still in log, and the share has no closed form, so it is
            # found by 60 halvings.
            if {$gm0 > 0 && $gm1 > 0} {
                set share [expr {log($gmid / $ratio0) / log($ratio1 / $ratio0)}]
            } else {
                set low 0.0
                set high 1.0
                for {set step 0} {$step < 60} {incr step} {
                    set share [expr {($low + $high) / 2.0}]
                    set gm [expr {$gm0 + $share * ($gm1 - $gm0)}]
                    set id [expr {exp(log($id0) + $share * (log($id1) - log($id0)))}]
                    if {$gm / $id >= $gmid} {
                        set low $share
                    } else {
                        set high $share
                    }
                }
                set share [expr {($low + $high) / 2.0}]
            }
            return [expr {$v0 + $share * ($v1 - $v0)}]
        }
    }
    error "[dict get $table path]: gm/ID $gmid is above the table's largest,\
        [format %.3g $best], at L $l, VSB $vsb, VDS $vds"
}

# Drain current per um of width at a target gm/ID
proc cellsizer::table::density_for_gmid {table gmid l vsb vds} {
    set vgs [vgs_for_gmid $table $gmid $l $vsb $vds]
    return [value $table id $l $vsb $vds $vgs]
}

# VGS at which the drain current per um of width reaches a target
proc cellsizer::table::vgs_for_density {table density l vsb vds} {
    if {![string is double -strict $density] || $density <= 0} {
        error "current density '$density' is not a positive number"
    }
    set vgss [dict get $table vgs]
    set ids [column $table id $l $vsb $vds]
    if {$density > [lindex $ids end]} {
        error "[dict get $table path]: [format %.4g $density] uA/um is above the table's\
            [format %.4g [lindex $ids end]] at the top VGS [lindex $vgss end]"
    }
    for {set index [expr {[llength $vgss] - 1}]} {$index > 0} {incr index -1} {
        set id0 [lindex $ids $index-1]
        set id1 [lindex $ids $index]
        if {$id0 <= $density && $density <= $id1} {
            set v0 [lindex $vgss $index-1]
            set v1 [lindex $vgss $index]
            if {$id0 == $id1} {
                return $v0
            }
            if {$id0 > 0} {
                set share [expr {log($density / $id0) / log($id1 / $id0)}]
            } else {
                set share [expr {($density - $id0) / ($id1 - $id0)}]
            }
            return [expr {$v0 + $share * ($v1 - $v0)}]
        }
    }
    error "[dict get $table path]: [format %.4g $density] uA/um is below the table's\
        [format %.4g [lindex $ids 0]] at VGS [lindex $vgss 0]"
}
