# ----------------------------------------------------------------------------
# tables.tcl   device table generator
# ----------------------------------------------------------------------------

namespace eval cellsizer::tables {
    variable script [file normalize [file join [file dirname [info script]] cellsizer]]
}

# ---------------------------------------------------------------- grid

proc cellsizer::tables::sweep {start stop step} {
    set count [expr {int(round(double($stop - $start) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %g [expr {$start + $index * $step}]]
    }
    return $values
}

# Every step-th value, and always the last, so the range stays whole
proc cellsizer::tables::decimate {values step} {
    set kept {}
    set last [expr {[llength $values] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        if {$index % $step == 0 || $index == $last} {
            lappend kept [lindex $values $index]
        }
    }
    return $kept
}

proc cellsizer::tables::grid {kit step} {
    if {![string is integer -strict $step] || $step < 1} {
        error "decimation '$step' is not a whole number of 1 or more"
    }
    set grid [dict get $kit grid]
    set result [dict create width [dict get $grid width] delta [dict get $grid delta]]
    foreach axis {l vsb vds} {
        set values {}
        foreach value [dict get $grid $axis] {
            lappend values [format %g $value]
        }
        dict set result $axis [decimate $values $step]
    }
    set sweep {}
    foreach segment [dict get $grid vgs] {
        lappend sweep {*}[sweep {*}$segment]
    }
    foreach low [lrange $sweep 0 end-1] high [lrange $sweep 1 end] {
        if {$high <= $low} {
            error "kit [dict get $kit name]: the VGS segments do not rise at $high"
        }
    }
    dict set result segments [dict get $grid vgs]
    dict set result sweep $sweep
    dict set result vgs [decimate $sweep $step]
    return $result
}

# ---------------------------------------------------------------- deck

proc cellsizer::tables::deck {kit type corner temp grid} {
    set device [cellsizer::kit::device $kit $type]
    set sign   [dict get $device polarity]
    set delta  [dict get $grid delta]
    set width  [dict get $grid width]

    set lines [list "cellsizer table [dict get $kit name] $type $corner $temp"]
    lappend lines [cellsizer::kit::models $kit $corner]
    lappend lines ".temp $temp"

    # The conductance gdt is a difference of two currents 5 mV apart, so the
    # solution must be far tighter than the default relative tolerance.
    lappend lines ".option reltol=1e-7 vntol=1e-12 itl1=200 itl2=100"
    lappend lines ""

    lappend lines "vg  g  0  0"
    lappend lines "vd  d  0  0"
    lappend lines "vx  x  0  [expr {$sign * $delta}]"
    set saves [list v(d)]
    set row 0
    foreach vsb [dict get $grid vsb] {
        lappend lines "vb$row  b$row  0  [expr {-$sign * $vsb}]"
        incr row
    }

    # Each device sits behind its own drain copy, so its whole drain current
    # is a branch current. The twin t sees VDS + delta, and only its drain
    # current and substrate current are kept.
    set parameters [lsort -unique [concat {*}[dict values [dict get $device columns]]]]
    set row 0
    foreach vsb [dict get $grid vsb] {
        set column 0
        foreach length [dict get $grid l] {
            set tag ${column}_$row
            lappend lines ""
            lappend lines "ea$tag  da$tag  0  d  0  1"
            lappend lines "et$tag  dt$tag  x  d  0  1"
            lappend lines [cellsizer::kit::instance $kit $type a$tag da$tag g 0 b$row $width $length]
            lappend lines [cellsizer::kit::instance $kit $type t$tag dt$tag g 0 b$row $width $length]
            lappend saves i(ea$tag) i(et$tag)
            foreach parameter $parameters {
                lappend saves [cellsizer::kit::op $kit $type a$tag $parameter]
            }
            foreach parameter [dict get $device columns isub] {
                lappend saves [cellsizer::kit::op $kit $type t$tag $parameter]
            }
            incr column
        }
        incr row
    }

    set vds {}
    foreach value [dict get $grid vds] {
        lappend vds [expr {$sign * $value}]
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set filetype=binary"
    lappend lines "set appendwrite"
    lappend lines {*}[cellsizer::kit::saves $saves]
    lappend lines "foreach drain $vds"
    lappend lines "  alter vd dc = \$drain"
    foreach segment [dict get $grid segments] {
        lassign $segment start stop step
        lappend lines "  dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]"
        lappend lines "  write table.raw"
    }
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- one table

proc cellsizer::tables::name {type corner temp} {
    return "${type}_${corner}_$temp.tbl"
}

proc cellsizer::tables::one {kit type corner temp options} {
    set step   [dict get $options decimate]
    set out    [dict get $options out]
    set work   [dict get $options work]
    set grid   [grid $kit $step]
    cellsizer::kit::device $kit $type
    cellsizer::kit::corner $kit $corner
    set temp   [cellsizer::kit::temp $kit $temp]

    set folder [file normalize [file join $work [file rootname [name $type $corner $temp]]]]
    cellsizer::kit::ngspice $kit $folder [deck $kit $type $corner $temp $grid]
    file mkdir $out

    set raw [file join $folder table.raw]
    set text [convert $kit $type $corner $temp $grid [cellsizer::raw::read $raw] $options]
    set path [file join $out [name $type $corner $temp]]
    cellsizer::kit::write_file $path.part $text
    file rename -force $path.part $path
    file delete $raw
    return $path
}

# ---------------------------------------------------------------- conversion

proc cellsizer::tables::convert {kit type corner temp grid plots options} {
    set quantities $cellsizer::table::quantities
    set device  [cellsizer::kit::device $kit $type]
    set sign    [dict get $device polarity]
    set width   [dict get $grid width]
    set delta   [dict get $grid delta]
    set sweep   [dict get $grid sweep]
    set columns [dict get $device columns]

    set plots [merge $plots [llength [dict get $grid segments]]]
    if {[llength $plots] != [llength [dict get $grid vds]]} {
        error "ngspice wrote [llength $plots] sweeps, not [llength [dict get $grid vds]]"
    }

    # sweep points kept by the decimation
    set keep {}
    foreach vgs [dict get $grid vgs] {
        lappend keep [lsearch -exact $sweep $vgs]
    }

    # check that every sweep ran whole at its own drain voltage
    set index 0
    foreach vds [dict get $grid vds] plot $plots {
        set vectors [dict get $plot vectors]
        foreach name {v-sweep d} {
            if {![dict exists $vectors $name]} {
                error "sweep at VDS $vds holds no vector $name"
            }
        }
        if {[dict get $plot points] != [llength $sweep]} {
            error "sweep at VDS $vds stopped after [dict get $plot points] of\
                [llength $sweep] points"
        }
        foreach value [dict get $vectors d] {
            if {abs($value - $sign * $vds) > 1e-9} {
                error "sweep $index ran at VDS [expr {$sign * $value}], not $vds"
            }
        }
        foreach value [dict get $vectors v-sweep] vgs $sweep {
            if {abs($value - $sign * $vgs) > 1e-9} {
                error "sweep $index ran at VGS [expr {$sign * $value}], not $vgs"
            }
        }
        incr index
    }

    # header
    set lines {}
    lappend lines "# cellsizer device table"
    lappend lines "# Generated by cellsizer/tables.tcl:\
        cellsizer table [dict get $kit name] $type $corner $temp -decimate [dict get $options decimate]"
    lappend lines "# kit      [dict get $kit name]"
    lappend lines "# device   $type [dict get $device model]"
    lappend lines "# corner   $corner"
    lappend lines "# temp     $temp"
    lappend lines "# width    [format %g $width]"
    lappend lines "# delta    [format %g $delta]"
    foreach axis {l vsb vds vgs} {
        lappend lines [format "# %-8s %s" $axis [dict get $grid $axis]]
    }
    lappend lines "# columns  l vsb vds vgs $quantities"
    lappend lines "# units    $cellsizer::table::units"

    # Currents and conductances are per um of width, capacitances too.
    set scale_i [expr {1e6 / $width}]
    set scale_c [expr {1e15 / $width}]
    set pattern "%s %s %s %s[string repeat { %.6g} [llength $quantities]]"
    set first [llength $lines]
    set vgss [dict get $grid vgs]
    set decimated [expr {[llength $keep] != [llength $sweep]}]
    set column 0
    foreach length [dict get $grid l] {
        set row 0
        foreach vsb [dict get $grid vsb] {
            set tag ${column}_$row
            set names {}
            foreach quantity $cellsizer::kit::columns {
                set parts {}
                foreach parameter [dict get $columns $quantity] {
                    lappend parts [cellsizer::raw::bare \
                        [cellsizer::kit::op $kit $type a$tag $parameter]]
                }
                dict set names $quantity $parts
            }
            # substrate current of the twin, summed like a column
            set twins {}
            foreach parameter [dict get $columns isub] {
                lappend twins [cellsizer::raw::bare [cellsizer::kit::op $kit $type t$tag $parameter]]
            }
            dict set names twin $twins
            foreach vds [dict get $grid vds] plot $plots {
                set vectors [dict get $plot vectors]
                foreach name [list ea$tag et$tag {*}[concat {*}[dict values $names]]] {
                    if {![dict exists $vectors $name]} {
                        error "sweep at VDS $vds holds no vector $name"
                    }
                }
                set main [dict get $vectors ea$tag]
                set twin [dict get $vectors et$tag]
                # Tcl refuses arithmetic on NaN, and Inf is caught once formatted.
                if {[catch {
                    set series(id)  [lmap a $main {expr {-$sign * $a * $scale_i}}]
                    set series(gdt) [lmap a $main b $twin {expr {-$sign * ($b - $a) / $delta * $scale_i}}]
                    foreach quantity [dict keys $names] {
                        set parts [dict get $names $quantity]
                        set sum [dict get $vectors [lindex $parts 0]]
                        foreach part [lrange $parts 1 end] {
                            set sum [lmap a $sum b [dict get $vectors $part] {expr {$a + $b}}]
                        }
                        switch -- $quantity {
                            vth - vdsat { set series($quantity) [lmap a $sum {expr {abs($a)}}] }
                            cgg - cdd   { set series($quantity) [lmap a $sum {expr {$a * $scale_c}}] }
                            isub - twin { set series($quantity) [lmap a $sum {expr {abs($a) * $scale_i}}] }
                            default     { set series($quantity) [lmap a $sum {expr {$a * $scale_i}}] }
                        }
                    }
                    set series(gsb) [lmap a $series(isub) b $series(twin) {expr {($b - $a) / $delta}}]
                }]} {
                    error "a value is not finite at L $length, VSB $vsb, VDS $vds"
                }
                if {$decimated} {
                    foreach quantity $quantities {
                        set series($quantity) [lmap point $keep {lindex $series($quantity) $point}]
                    }
                }
                foreach vgs $vgss a $series(id) b $series(gm) c $series(gds) d $series(gdt) \
                    e $series(gmb) f $series(vth) g $series(vdsat) h $series(cgg) i $series(cdd) \
                    j $series(isub) k $series(gsb) {
                    lappend lines [format $pattern $length $vsb $vds $vgs $a $b $c $d $e $f $g $h $i \
                        $j $k]
                }
            }
            incr row
        }
        incr column
    }

    # A value that is not finite prints as nan or inf, and no other line of
    # the table holds the letter n.
    set bad [lsearch -nocase -glob -start $first $lines *n*]
    if {$bad >= 0} {
        lassign [lindex $lines $bad] length vsb vds vgs
        error "a value is not finite at L $length, VSB $vsb, VDS $vds, VGS $vgs"
    }
    return "[join $lines \n]\n"
}

# The VGS segments of one drain voltage are joined into one plot.
proc cellsizer::tables::merge {plots segments} {
    if {[llength $plots] % $segments} {
        error "ngspice wrote [llength $plots] plots, not a multiple of $segments segments"
    }
    set merged {}
    for {set first 0} {$first < [llength $plots]} {incr first $segments} {
        set group [lrange $plots $first [expr {$first + $segments - 1}]]
        set plot [lindex $group 0]
        set vectors [dict get $plot vectors]
        set points [dict get $plot points]
        foreach other [lrange $group 1 end] {
            set more [dict get $other vectors]
            if {[lsort [dict keys $more]] ne [lsort [dict keys $vectors]]} {
                error "plot [expr {$first + 1}] and its next segment hold different vectors"
            }
            dict for {name values} $more {
                dict lappend vectors $name {*}$values
            }
            incr points [dict get $other points]
        }
        dict set plot vectors $vectors
        dict set plot points $points
        lappend merged $plot
    }
    return $merged
}

# ---------------------------------------------------------------- all tables

# Each table is built by a child process in a run folder of its own, at most
# 'jobs' at a time, and each ngspice run uses one thread.
proc cellsizer::tables::build {kit options} {
    variable script
    set name [dict get $kit name]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs '$jobs' is not a whole number of 1 or more"
    }
    grid $kit [dict get $options decimate]
    cellsizer::kit::pdk_root $kit

    set points [dict get $options points]
    if {$points eq {}} {
        foreach corner [dict keys [dict get $kit corners]] {
            foreach temp [dict get $kit temps] {
                lappend points $corner/$temp
            }
        }
    }
    set queue {}
    foreach type [lsort [dict keys [dict get $kit devices]]] {
        foreach point $points {
            if {![regexp {^([^/]+)/(-?[0-9.]+)$} $point -> corner temp]} {
                error "point '$point' is not CORNER/TEMP"
            }
            cellsizer::kit::corner $kit $corner
            lappend queue [list $type $corner [cellsizer::kit::temp $kit $temp]]
        }
    }

    # An error inside a pipe handler would leave vwait waiting for good, so
    # it ends the command instead.
    interp bgerror {} [list apply {{message options} {
        puts stderr "cellsizer: table pool: $message"
        exit 1
    }}]

    file mkdir [dict get $options out] [dict get $options work]
    variable running [dict create]
    variable failures {}
    variable done 0
    variable output
    array unset output
    set total [llength $queue]
    set listed $queue
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue job]
            lassign $job type corner temp
            set command [list [info nameofexecutable] $script table $name $type $corner $temp \
                -out [dict get $options out] -work [dict get $options work] \
                -decimate [dict get $options decimate]]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            dict set running $channel $job
            set output($channel) {}
            fileevent $channel readable [list cellsizer::tables::collect $channel]
        }
        vwait cellsizer::tables::done
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total tables failed:\n[join $failures \n]"
    }

    set manifest [file join [dict get $options out] tables.txt]
    set command "cellsizer tables $name -decimate [dict get $options decimate]"
    if {[dict get $options points] ne {}} {
        append command " -points [join [dict get $options points] ,]"
    }
    set lines [list "# Generated by cellsizer/tables.tcl: $command"]
    foreach job $listed {
        lappend lines [name {*}$job]
    }
    cellsizer::kit::write_file $manifest "[join $lines \n]\n"
    return $manifest
}

proc cellsizer::tables::collect {channel} {
    variable running
    variable failures
    variable done
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job [join [dict get $running $channel] { }]
    set text [string trim $output($channel)]
    if {[catch {close $channel}]} {
        lappend failures "$job: $text"
    } else {
        puts "table $job: $text"
    }
    dict unset running $channel
    unset output($channel)
    incr done
}
