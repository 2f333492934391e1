# ----------------------------------------------------------------------------
# test_tables.tcl   device table reader, lookups and kit facts
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval tables_test {
    variable cases  [file join tests cases tables]
    variable folder [file join build tests tables]
    file mkdir $folder
}

proc tables_test::case_path {kit device point} {
    variable cases
    lassign [split $point /] corner temp
    return [file join $cases $kit ${device}_${corner}_$temp.tbl]
}

proc tables_test::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

proc tables_test::write {name lines} {
    variable folder
    set path [file join $folder $name.tbl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A copy of a case table with one line replaced, or removed if text is empty
proc tables_test::garble {name number text} {
    set lines [lines [case_path sky130 nmos tt/27]]
    if {$text eq {}} {
        set lines [lreplace $lines $number-1 $number-1]
    } else {
        set lines [lreplace $lines $number-1 $number-1 $text]
    }
    return [write $name $lines]
}

# A small table whose quantities are set by a formula of the four axes
proc tables_test::synthetic {name axes formula} {
    set lines [list "# cellsizer device table" "# kit      synthetic" \
        "# device   nmos none" "# corner   tt" "# temp     27" "# width    1" "# delta    0.005"]
    foreach axis {l vsb vds vgs} {
        lappend lines "# $axis [dict get $axes $axis]"
    }
    lappend lines "# columns  l vsb vds vgs id gm gds gdt gmb vth vdsat cgg cdd isub gsb"
    lappend lines "# units    um V V V uA/um uS/um uS/um uS/um uS/um V V fF/um fF/um uA/um uS/um"
    foreach l [dict get $axes l] {
        foreach vsb [dict get $axes vsb] {
            foreach vds [dict get $axes vds] {
                set index 0
                foreach vgs [dict get $axes vgs] {
                    set values [apply [list {l vsb vds vgs index} $formula] \
                        $l $vsb $vds $vgs $index]
                    lappend lines "$l $vsb $vds $vgs [join $values { }]"
                    incr index
                }
            }
        }
    }
    return [write $name $lines]
}

# ---------------------------------------------------------------- kit facts

test::case "kits: nokit is refused" {
    test::raises "unknown kit 'nokit'*" {cellsizer::kit::load nokit}
    lassign [test::cli tables nokit] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "cellsizer tables nokit gave status $status: $output"
    }
}

test::case "kits: unknown corner, device and temperature are refused" {
    set kit [cellsizer::kit::load sky130]
    test::raises "*no corner 'xx'*" {cellsizer::kit::corner $kit xx}
    test::raises "*no device 'nfet'*" {cellsizer::kit::device $kit nfet}
    test::raises "*no temperature '85'*" {cellsizer::kit::temp $kit 85}
    test::raises "*no temperature 'hot'*" {cellsizer::kit::temp $kit hot}
    lassign [test::cli table sky130 nmos tt 85] status output
    if {!$status || ![string match "*no temperature '85'*" $output]} {
        error "cellsizer table at 85 C gave status $status: $output"
    }
}

# The corner list of each kit file must equal the one of the locked limits.
test::case "kits: corners equal those of the locked limits" {
    foreach name {sky130 sg13g2} {
        set kit [cellsizer::kit::load $name]
        set handle [open [dict get $kit limits]]
        set text [read $handle]
        close $handle
        set found {}
        foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
            foreach key {name process vdd temp} {
                if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s]+)\"?" $block -> $key]} {
                    error "a corner of [dict get $kit limits] has no $key"
                }
            }
            lappend found $name [list $process [format %.2f $vdd] $temp]
        }
        set expected {}
        dict for {corner facts} [dict get $kit corners] {
            lassign $facts process vdd temp
            lappend expected $corner [list $process [format %.2f $vdd] $temp]
        }
        if {$found ne $expected} {
            error "$name: limits give '$found', the kit file '$expected'"
        }
    }
}

test::case "kits: a kit file without a grid is refused" {
    set saved $cellsizer::kit::folder
    set folder [file join $tables_test::folder kits]
    file mkdir $folder
    set handle [open [file join $folder broken.tcl] w]
    puts $handle "dict set kit name broken"
    close $handle
    set cellsizer::kit::folder $folder
    set status [catch {cellsizer::kit::load broken} message]
    set cellsizer::kit::folder $saved
    if {!$status || ![string match "*broken.tcl: no 'folder' given*" $message]} {
        error "broken kit gave status $status: $message"
    }
}

# ---------------------------------------------------------------- grid

test::case "tables: decimation keeps every step-th value and the last" {
    set values {0 1 2 3 4 5 6 7 8 9}
    if {[cellsizer::tables::decimate $values 4] ne {0 4 8 9}} {
        error "step 4 kept [cellsizer::tables::decimate $values 4]"
    }
    if {[cellsizer::tables::decimate $values 3] ne {0 3 6 9}} {
        error "step 3 kept [cellsizer::tables::decimate $values 3]"
    }
    if {[cellsizer::tables::decimate $values 1] ne $values} {
        error "step 1 dropped values"
    }
    set kit [cellsizer::kit::load sky130]
    test::raises "*not a whole number*" {cellsizer::tables::grid $kit 0}
    test::raises "*not a whole number*" {cellsizer::tables::grid $kit two}
}

test::case "tables: each kit's grid reaches from the shortest L to 4 um" {
    foreach name {sky130 sg13g2} {
        set kit [cellsizer::kit::load $name]
        set grid [cellsizer::tables::grid $kit 1]
        foreach type {nmos pmos} {
            set lmin [dict get [cellsizer::kit::device $kit $type] lmin]
            if {[lindex [dict get $grid l] 0] != $lmin || [lindex [dict get $grid l] end] < 4} {
                error "$name $type: L runs [lindex [dict get $grid l] 0] to\
                    [lindex [dict get $grid l] end]"
            }
        }
        set high [lindex [dict get $kit supply] end]
        foreach axis {vds vgs} {
            if {[lindex [dict get $grid $axis] end] < $high} {
                error "$name: $axis stops at [lindex [dict get $grid $axis] end], below $high V"
            }
        }
    }
}

# ---------------------------------------------------------------- lookups

test::case "tables: a grid point returns the stored value, every case table" {
    foreach kit {sky130 sg13g2} {
        foreach device {nmos pmos} {
            foreach point {tt/27 ss/-40 ss/125} {
                set path [tables_test::case_path $kit $device $point]
                set table [cellsizer::table::read $path]
                set lines [tables_test::lines $path]
                foreach number {20 250 400} {
                    set line [lindex $lines $number]
                    lassign $line l vsb vds vgs
                    foreach quantity $cellsizer::table::quantities stored [lrange $line 4 end] {
                        set got [cellsizer::table::value $table $quantity $l $vsb $vds $vgs]
                        if {$got != $stored} {
                            error "$path line [expr {$number + 1}]: $quantity $got, stored $stored"
                        }
                    }
                }
            }
        }
    }
}

test::case "tables: a query just past each edge fails, and at the edge passes" {
    set table [cellsizer::table::read [tables_test::case_path sky130 nmos tt/27]]
    set inside {l 0.7 vsb 0 vds 0.6 vgs 0.8}
    foreach axis {l vsb vds vgs} {
        set values [dict get $table $axis]
        foreach edge [list [lindex $values 0] [lindex $values end]] \
                past [list [expr {[lindex $values 0] - 1e-6}] [expr {[lindex $values end] + 1e-6}]] {
            set point [dict replace $inside $axis $edge]
            cellsizer::table::value $table id {*}[dict values $point]
            set point [dict replace $inside $axis $past]
            test::raises "*$axis $past is outside the table*" {
                cellsizer::table::value $table id {*}[dict values $point]
            }
        }
    }
}

# Every quantity is exponential in VGS and VSB, linear in VDS and inverse in
# L, so that the joins of each axis must give it exactly anywhere, and a
# swapped axis shows at once.
proc tables_test::formula {l vsb vds vgs} {
    return [expr {exp(8.0 * $vgs - 3.0 * $vsb) * (10.0 * $vds + 1) / $l}]
}

test::case "tables: interpolation is exact on a synthetic table of its own joins" {
    set axes {l {0.5 1 3} vsb {0 0.4} vds {0.1 0.5 0.9} vgs {0.2 0.4 0.6 0.8}}
    set path [tables_test::synthetic joins $axes {
        lrepeat 11 [tables_test::formula $l $vsb $vds $vgs]
    }]
    set table [cellsizer::table::read $path]
    foreach point {{0.5 0 0.1 0.2} {0.73 0.1 0.33 0.47} {2.9 0.4 0.9 0.8} {1 0.2 0.7 0.25}
                   {2 0 0.5 0.4} {1 0 0.9 0.8}} {
        set want [tables_test::formula {*}$point]
        test::near "gm at $point" [cellsizer::table::value $table gm {*}$point] $want \
            [expr {1e-9 * $want}]
        lassign $point l vsb vds
        set column [cellsizer::table::column $table cdd $l $vsb $vds]
        foreach vgs [dict get $axes vgs] got $column {
            set want [tables_test::formula $l $vsb $vds $vgs]
            test::near "cdd column at $l $vsb $vds $vgs" $got $want [expr {1e-9 * $want}]
        }
    }
}

# Whole-number axis values and queries must not divide as integers.
test::case "tables: whole-number lengths interpolate between their neighbours" {
    set axes {l {1 2 4} vsb {0} vds {1} vgs {0 1}}
    set table [cellsizer::table::read [tables_test::synthetic whole $axes {
        lrepeat 11 [expr {8.0 / $l}]
    }]]
    test::near "id at L 3" [cellsizer::table::value $table id 3 0 1 1] [expr {8.0 / 3}] 1e-9
    test::near "id at L 3.0" [cellsizer::table::value $table id 3.0 0 1 1] [expr {8.0 / 3}] 1e-9
}

# Each point lies off the grid on one axis only, where the two neighbours
# have opposite signs or are both negative.
test::case "tables: values that change sign are joined linearly on every axis" {
    set axes {l {1 3} vsb {0 1} vds {0 1} vgs {0 1}}
    set table [cellsizer::table::read [tables_test::synthetic sign $axes {
        lrepeat 11 [expr {($l - 2.0) + ($vsb - 0.5) + ($vds - 0.5) + ($vgs - 0.5)}]
    }]]
    foreach point {{1.5 0 0 0} {2.5 1 1 0} {1 0.25 1 1} {1 1 0.25 1} {1 1 1 0.25}} {
        lassign $point l vsb vds vgs
        set want [expr {($l - 2.0) + ($vsb - 0.5) + ($vds - 0.5) + ($vgs - 0.5)}]
        test::near "cdd at $point" [cellsizer::table::value $table cdd {*}$point] $want 1e-12
    }
}

# In saturation gds and gdt are joined along VDS as reciprocals, so an output
# resistance linear in VDS comes back exactly. Below the saturation voltage
# (0.08 V here) they are joined as values, as every other quantity is.
test::case "tables: output conductance is joined as a resistance in saturation alone" {
    set axes {l {1} vsb {0} vds {0 0.1 0.3} vgs {0.5 1}}
    set table [cellsizer::table::read [tables_test::synthetic resistance $axes {
        set g [expr {1.0 / (1.0 + 10.0 * $vds)}]
        list 1.0 1.0 $g $g 1.0 0.4 0.08 $g 1.0 0.0 0.0
    }]]
    foreach vds {0.15 0.2 0.27} {
        set want [expr {1.0 / (1.0 + 10.0 * $vds)}]
        foreach quantity {gds gdt} {
            test::near "$quantity at VDS $vds" [cellsizer::table::value $table $quantity 1 0 $vds 0.7] \
                $want 1e-12
        }
        set want [expr {0.5 + ($vds - 0.1) / 0.2 * (0.25 - 0.5)}]
        test::near "cgg at VDS $vds" [cellsizer::table::value $table cgg 1 0 $vds 0.7] $want 1e-12
    }
    test::near "gds at VDS 0.05" [cellsizer::table::value $table gds 1 0 0.05 0.7] 0.75 1e-12
}

# The lookups are kept by the serial number of each read, so a table read
# again from a file that changed gives the new values, and two reads of one
# file give the same values.
test::case "tables: a table read again after its file changed gives its new values" {
    set axes {l {1 2} vsb {0} vds {1} vgs {0 1}}
    set first [cellsizer::table::read [tables_test::synthetic again $axes {lrepeat 11 1.0}]]
    test::near "first read" [cellsizer::table::value $first id 1.5 0 1 0.5] 1.0 1e-12
    set second [cellsizer::table::read [tables_test::synthetic again $axes {lrepeat 11 3.0}]]
    test::near "second read" [cellsizer::table::value $second id 1.5 0 1 0.5] 3.0 1e-12
    test::near "first read again" [cellsizer::table::value $first id 1.5 0 1 0.5] 1.0 1e-12
    set third [cellsizer::table::read [tables_test::synthetic again $axes {lrepeat 11 3.0}]]
    test::near "third read" [cellsizer::table::value $third id 1.5 0 1 0.5] 3.0 1e-12
}

test::case "tables: a table with one value on an axis takes only that value" {
    set axes {l {0.5} vsb {0} vds {0.5} vgs {0.2 0.4}}
    set table [cellsizer::table::read [tables_test::synthetic single $axes {lrepeat 11 1.0}]]
    test::near id [cellsizer::table::value $table id 0.5 0 0.5 0.3] 1.0 1e-12
    test::raises "*vsb 0.01 is outside*" {cellsizer::table::value $table id 0.5 0.01 0.5 0.3}
}

test::case "tables: an unknown quantity is refused" {
    set table [cellsizer::table::read [tables_test::case_path sky130 nmos tt/27]]
    test::raises "*no quantity 'ids'*" {cellsizer::table::value $table ids 0.7 0 0.6 0.8}
    test::raises "*vgs 'high' is not a number*" {cellsizer::table::value $table id 0.7 0 0.6 high}
}

# ---------------------------------------------------------------- bad tables

test::case "tables: a missing table names the file and make tables" {
    test::raises "*build/tests/tables/absent.tbl: no such table, run 'make tables'*" {
        cellsizer::table::read [file join $tables_test::folder absent.tbl]
    }

    # A folder without the table, and one never built
    set unbuilt [file join $tables_test::folder unbuilt]
    file delete -force $unbuilt
    foreach folder [list $tables_test::folder $unbuilt] {
        lassign [test::cli op sky130 nmos tt 27 -w 1 -l 1 -id 1 -vds 0.5 -tables $folder] \
            status output
        if {!$status || ![string match "*nmos_tt_27.tbl: no such table, run 'make tables'*" \
                $output]} {
            error "cellsizer op without a table in $folder gave status $status: $output"
        }
    }
}

test::case "tables: a garbled number names the file and line" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::garble number 500 [lreplace [lindex $lines 499] 5 5 x7]]
    test::raises "*number.tbl:500: gm 'x7' is not a number" {cellsizer::table::read $path}
    set path [tables_test::garble substrate 510 [lreplace [lindex $lines 509] 13 13 3.1e-O5]]
    test::raises "*substrate.tbl:510: isub '3.1e-O5' is not a number" {cellsizer::table::read $path}
}

test::case "tables: a line with a field missing names the file and line" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::garble short 620 [lrange [lindex $lines 619] 0 end-1]]
    test::raises "*short.tbl:620: 14 fields, not 15" {cellsizer::table::read $path}
}

test::case "tables: a line out of place names the file and line" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::garble place 101 [lindex $lines 101]]
    test::raises "*place.tbl:101: * is * where * belongs" {cellsizer::table::read $path}
}

test::case "tables: a missing line names the file and line" {
    set path [tables_test::garble dropped 700 {}]
    test::raises "*dropped.tbl:700: * is * where * belongs" {cellsizer::table::read $path}
}

test::case "tables: a value that is not finite names the file and line" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::garble nan 600 [lreplace [lindex $lines 599] 6 6 NaN]]
    test::raises "*nan.tbl:600: a value is not finite" {cellsizer::table::read $path}
    set path [tables_test::garble inf 610 [lreplace [lindex $lines 609] 12 12 -Inf]]
    test::raises "*inf.tbl:610: a value is not finite" {cellsizer::table::read $path}
}

test::case "tables: a cut table and a line beyond the grid fail" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::write cut [lrange $lines 0 end-1]]
    test::raises "*cut.tbl:[llength $lines]: 0 fields, not 15" {cellsizer::table::read $path}
    set path [tables_test::write long [concat $lines [list [lindex $lines end]]]]
    test::raises "*long.tbl:[expr {[llength $lines] + 1}]: line beyond the last grid point" {
        cellsizer::table::read $path
    }
}

test::case "tables: a header without an axis or with other columns fails" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set number [lsearch -glob $lines "# vds *"]
    set path [tables_test::write noaxis [lreplace $lines $number $number]]
    test::raises "*noaxis.tbl: header has no 'vds' line" {cellsizer::table::read $path}
    set number [lsearch -glob $lines "# columns *"]
    set path [tables_test::write columns [lreplace $lines $number $number \
        "# columns  l vsb vds vgs id gds gm gdt gmb vth vdsat cgg cdd isub gsb"]]
    test::raises "*columns.tbl: columns are *" {cellsizer::table::read $path}
    set number [lsearch -glob $lines "# vgs *"]
    set path [tables_test::write falling [lreplace $lines $number $number "# vgs 0 0.1 0.1 0.2"]]
    test::raises "*falling.tbl: axis vgs does not rise at 0.1" {cellsizer::table::read $path}
}

# A table of the format before the substrate current, with 13 fields a line
test::case "tables: a table without the isub and gsb columns fails" {
    set lines {}
    foreach line [tables_test::lines [tables_test::case_path sky130 nmos tt/27]] {
        if {[string match "# columns *" $line] || [string match "# units *" $line]
                || ![string match #* $line]} {
            set line [join [lrange $line 0 end-2] { }]
        }
        lappend lines $line
    }
    set path [tables_test::write older $lines]
    test::raises "*older.tbl: columns are '* cgg cdd', not '* cdd isub gsb'" {
        cellsizer::table::read $path
    }
}

# ---------------------------------------------------------------- substrate current

# isub must be a magnitude and gsb a finite number on every data line.
proc tables_test::substrate {path} {
    set table [cellsizer::table::read $path]
    set columns [dict get $table columns]
    foreach quantity {isub gsb} {
        set column($quantity) [lsearch -exact $columns $quantity]
        if {$column($quantity) < 0} {
            error "$path: no $quantity column"
        }
    }
    set number 0
    set count 0
    foreach line [tables_test::lines $path] {
        incr number
        if {[string match #* $line]} {
            continue
        }
        set current [lindex $line $column(isub)]
        set slope [lindex $line $column(gsb)]
        if {![string is double -strict $current] || !($current >= 0 && $current < Inf)} {
            error "$path:$number: isub '$current' is not a finite magnitude"
        }
        if {![string is double -strict $slope] || !($slope > -Inf && $slope < Inf)} {
            error "$path:$number: gsb '$slope' is not finite"
        }
        incr count
    }
    return $count
}

test::case "tables: isub is a magnitude and gsb finite in every case table" {
    foreach kit {sky130 sg13g2} {
        foreach device {nmos pmos} {
            foreach point {tt/27 ss/-40 ss/125} {
                set path [tables_test::case_path $kit $device $point]
                if {[tables_test::substrate $path] == 0} {
                    error "$path holds no data line"
                }
            }
        }
    }
}

test::case "tables: a negative isub or a missing gsb names the file and line" {
    set lines [tables_test::lines [tables_test::case_path sky130 nmos tt/27]]
    set path [tables_test::garble negative 520 [lreplace [lindex $lines 519] 13 13 -2e-05]]
    test::raises "*negative.tbl:520: isub '-2e-05' is not a finite magnitude" {
        tables_test::substrate $path
    }
    set path [tables_test::garble nogsb 530 [lrange [lindex $lines 529] 0 end-1]]
    test::raises "*nogsb.tbl:530: 14 fields, not 15" {tables_test::substrate $path}
}

# ---------------------------------------------------------------- inverse lookups

test::case "tables: VGS for a gm/ID gives that gm/ID back" {
    foreach kit {sky130 sg13g2} {
        foreach device {nmos pmos} {
            set table [cellsizer::table::read [tables_test::case_path $kit $device tt/27]]
            set l [lindex [dict get $table l] 1]
            foreach gmid {6 12 18} {
                set vgs [cellsizer::table::vgs_for_gmid $table $gmid $l 0 0.6]
                test::near "$kit $device gm/ID at $gmid" \
                    [cellsizer::table::gmid $table $l 0 0.6 $vgs] $gmid [expr {1e-9 * $gmid}]
                set density [cellsizer::table::value $table id $l 0 0.6 $vgs]
                set back [cellsizer::table::vgs_for_density $table $density $l 0 0.6]
                test::near "$kit $device VGS back at $gmid" $back $vgs 1e-6
            }
        }
    }
}

# At a grid point the inverse lookups must land on the stored line itself.
test::case "tables: inverse lookups at a grid point give the stored line" {
    set path [tables_test::case_path sg13g2 nmos tt/27]
    set table [cellsizer::table::read $path]
    set line [lsearch -inline -glob [tables_test::lines $path] "0.7 0 0.4 0.4 *"]
    lassign $line l vsb vds vgs id gm
    set gmid [expr {$gm / $id}]
    test::near "VGS for gm/ID $gmid" [cellsizer::table::vgs_for_gmid $table $gmid $l $vsb $vds] \
        $vgs 1e-9
    test::near "density for gm/ID $gmid" \
        [cellsizer::table::density_for_gmid $table $gmid $l $vsb $vds] $id [expr {1e-9 * $id}]
    test::near "VGS for $id uA/um" [cellsizer::table::vgs_for_density $table $id $l $vsb $vds] \
        $vgs 1e-9
}

test::case "tables: gm/ID beyond the table fails" {
    set table [cellsizer::table::read [tables_test::case_path sky130 nmos tt/27]]
    test::raises "*gm/ID 90 is above the table's largest*" {
        cellsizer::table::vgs_for_gmid $table 90 0.7 0 0.6
    }
    test::raises "*gm/ID 0.5 is below the table's*at the top VGS*" {
        cellsizer::table::vgs_for_gmid $table 0.5 0.7 0 0.6
    }
    test::raises "*gm/ID '-3' is not a positive number*" {
        cellsizer::table::vgs_for_gmid $table -3 0.7 0 0.6
    }
}

test::case "tables: a current density beyond the table fails" {
    set table [cellsizer::table::read [tables_test::case_path sky130 nmos tt/27]]
    test::raises "*uA/um is above the table's*" {
        cellsizer::table::vgs_for_density $table 1e6 0.7 0 0.6
    }
    test::raises "*uA/um is below the table's*" {
        cellsizer::table::vgs_for_density $table 1e-40 0.7 0 0.6
    }
    test::raises "*density '0' is not a positive number*" {
        cellsizer::table::vgs_for_density $table 0 0.7 0 0.6
    }
}

# gm/ID rises and falls twice along VGS. The crossing nearest the top of VGS
# is the one taken, whichever peak is higher, and the error names the higher.
foreach {order profile} {
    "higher peak low"  {8 25 6 20 4}
    "higher peak high" {8 20 6 25 4}
} {
    test::case "tables: gm/ID crossing nearest the top, $order" [string map [list @P $profile] {
        set profile {@P}
        set axes {l {1} vsb {0} vds {0.5} vgs {0.1 0.2 0.3 0.4 0.5}}
        set table [cellsizer::table::read [tables_test::synthetic "gmid_[join $profile _]" $axes {
            set gm [lindex {@P} $index]
            list 1.0 $gm 0.1 0.1 0.1 0.4 0.1 1 1 0.01 0.1
        }]]
        set vgs [cellsizer::table::vgs_for_gmid $table 10 1 0 0.5]
        if {$vgs < 0.4 || $vgs > 0.5} {
            error "VGS $vgs is not on the top crossing between 0.4 and 0.5"
        }
        test::raises "*above the table's largest, 25,*" {
            cellsizer::table::vgs_for_gmid $table 30 1 0 0.5
        }
    }]
}

# The hand-written table ends each VDS line with a VGS step from positive gm
# to gm at or below zero, where gm is joined linearly and ID in log. At VDS
# 0.05 V the current is level across that step, and at 0.1 V it rises.
proc tables_test::below_zero {vds} {
    variable cases
    set table [cellsizer::table::read [file join $cases handwritten gm_below_zero.tbl]]
    set gms [cellsizer::table::column $table gm 1 0 $vds]
    if {[lindex $gms end-1] <= 0 || [lindex $gms end] > 0} {
        error "gm at VDS $vds runs [lindex $gms end-1] to [lindex $gms end] over the top step"
    }
    foreach gmid {0.02 0.07 0.13} {
        set vgs [cellsizer::table::vgs_for_gmid $table $gmid 1 0 $vds]
        if {$vgs <= 1.6 || $vgs >= 1.8} {
            error "VGS $vgs for gm/ID $gmid lies outside the top step, 1.6 to 1.8 V"
        }
        test::near "gm/ID at VDS $vds, VGS $vgs" [cellsizer::table::gmid $table 1 0 $vds $vgs] \
            $gmid [expr {1e-9 * $gmid}]
    }
}

test::case "tables: gm/ID back across a step where gm falls below zero, level current" {
    tables_test::below_zero 0.05
}

test::case "tables: gm/ID back across a step where gm falls to zero, rising current" {
    tables_test::below_zero 0.1
}

test::case "tables: no current at the top of VGS is named as such" {
    set axes {l {1} vsb {0} vds {0 0.5} vgs {0.1 0.2}}
    set table [cellsizer::table::read [tables_test::synthetic nocurrent $axes {
        list [expr {$vds > 0 ? 1.0 : 0.0}] 10 0.1 0.1 0.1 0.4 0.1 1 1 0.01 0.1
    }]]
    test::raises "*no drain current at the top VGS 0.2*" {
        cellsizer::table::vgs_for_gmid $table 5 1 0 0
    }
}

test::case "tables: a table under another name or with other units fails" {
    set lines [tables_test::lines [tables_test::case_path sky130 pmos tt/27]]
    set folder [file join $tables_test::folder renamed]
    file mkdir $folder
    set handle [open [file join $folder nmos_tt_27.tbl] w]
    puts $handle [join $lines \n]
    close $handle
    test::raises "*nmos_tt_27.tbl: header gives device 'pmos', not 'nmos'" {
        cellsizer::table::load sky130 nmos tt 27 $folder
    }
    set number [lsearch -glob $lines "# units *"]
    set path [tables_test::write units [lreplace $lines $number $number \
        "# units    um V V V A/um uS/um uS/um uS/um uS/um V V fF/um fF/um uA/um uS/um"]]
    test::raises "*units.tbl: units are *" {cellsizer::table::read $path}
}

test::case "tables: VGS segments that do not rise are refused" {
    set kit [cellsizer::kit::load sky130]
    dict set kit grid vgs {{0 1.0 0.5} {1.0 2.0 0.5}}
    test::raises "*VGS segments do not rise at 1*" {cellsizer::tables::grid $kit 1}
}

# ---------------------------------------------------------------- conversion

# ngspice results of one device written as plots by hand. The NMOS drain
# current flows out of its drain copy, so the branch current is negative,
# and the PMOS one is positive; both must come out as a positive density.
# The substrate current is given the polarity sign, although both models
# report it positive, so that the PMOS case tests the magnitude rule.
proc tables_test::plots {kit type grid id gdt isub gsb} {
    set device [cellsizer::kit::device $kit $type]
    set sign [dict get $device polarity]
    set delta [dict get $grid delta]
    set plots {}
    foreach vds [dict get $grid vds] {
        set vectors [dict create v-sweep [lmap v [dict get $grid sweep] {expr {$sign * $v}}]]
        set count [llength [dict get $grid sweep]]
        dict set vectors d [lrepeat $count [expr {$sign * $vds}]]
        dict set vectors ea0_0 [lrepeat $count [expr {-$sign * $id}]]
        dict set vectors et0_0 [lrepeat $count [expr {-$sign * ($id + $gdt * $delta)}]]
        set parameters [lsort -unique [concat {*}[dict values [dict get $device columns]]]]
        foreach parameter $parameters {
            set name [cellsizer::raw::bare [cellsizer::kit::op $kit $type a0_0 $parameter]]
            dict set vectors $name [lrepeat $count 1e-15]
        }
        foreach name {gm gds gmbs gmb} value {3e-5 2e-7 4e-6 4e-6} {
            set name [cellsizer::raw::bare [cellsizer::kit::op $kit $type a0_0 $name]]
            if {[dict exists $vectors $name]} {
                dict set vectors $name [lrepeat $count $value]
            }
        }
        foreach name {vth vdsat vdss} value {-0.45 -0.12 -0.12} {
            set name [cellsizer::raw::bare [cellsizer::kit::op $kit $type a0_0 $name]]
            if {[dict exists $vectors $name]} {
                dict set vectors $name [lrepeat $count $value]
            }
        }
        foreach parameter [dict get $device columns isub] {
            foreach tag {a0_0 t0_0} value [list $isub [expr {$isub + $gsb * $delta}]] {
                set name [cellsizer::raw::bare [cellsizer::kit::op $kit $type $tag $parameter]]
                dict set vectors $name [lrepeat $count [expr {$sign * $value}]]
            }
        }
        lappend plots [dict create name dc points $count vectors $vectors]
    }
    return $plots
}

proc tables_test::small_grid {} {
    return {width 2.0 delta 0.005 l {0.5} vsb {0.3} vds {0.2 0.6} segments {{0.5 0.6 0.1}}
            sweep {0.5 0.6} vgs {0.5 0.6}}
}

foreach {kit type} {sky130 nmos sky130 pmos sg13g2 nmos sg13g2 pmos} {
    test::case "tables: signs and scales of the $kit $type conversion" [string map \
            [list @K $kit @T $type] {
        set facts [cellsizer::kit::load @K]
        set grid [tables_test::small_grid]
        set plots [tables_test::plots $facts @T $grid 10e-6 1e-7 4e-8 1e-6]
        set text [cellsizer::tables::convert $facts @T tt 27 $grid $plots {decimate 1}]
        set path [file join $tables_test::folder convert_@K_@T.tbl]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        set table [cellsizer::table::read $path]
        set cap [llength [dict get [cellsizer::kit::device $facts @T] columns cgg]]
        set drain [llength [dict get [cellsizer::kit::device $facts @T] columns cdd]]
        foreach {quantity want} [list id 5.0 gm 15.0 gds 0.1 gdt 0.05 gmb 2.0 vth 0.45 \
                vdsat 0.12 cgg [expr {0.5 * $cap}] cdd [expr {0.5 * $drain}] \
                isub 0.02 gsb 0.5] {
            test::near $quantity [cellsizer::table::value $table $quantity 0.5 0.3 0.6 0.6] \
                $want [expr {1e-6 * abs($want)}]
        }
    }]
}

proc tables_test::alter {plots index path value} {
    set plot [lindex $plots $index]
    dict set plot {*}$path $value
    return [lreplace $plots $index $index $plot]
}

test::case "tables: conversion refuses short, shifted and broken sweeps" {
    set kit [cellsizer::kit::load sky130]
    set grid [tables_test::small_grid]
    set plots [tables_test::plots $kit nmos $grid 10e-6 1e-7 4e-8 1e-6]
    set convert {cellsizer::tables::convert $kit nmos tt 27 $grid $bad {decimate 1}}
    set bad [lrange $plots 0 0]
    test::raises "*wrote 1 sweeps, not 2*" $convert
    set bad [tables_test::alter $plots 1 {vectors d} {0.65 0.65}]
    test::raises "*sweep 1 ran at VDS 0.65, not 0.6*" $convert
    set bad [tables_test::alter $plots 0 {vectors v-sweep} {0.5 0.7}]
    test::raises "*sweep 0 ran at VGS 0.7, not 0.6*" $convert
    set bad [tables_test::alter $plots 0 points 1]
    test::raises "*stopped after 1 of 2 points*" $convert
    set bad [tables_test::alter $plots 0 {vectors ea0_0} {-1e-5 NaN}]
    test::raises "*not finite at L 0.5, VSB 0.3, VDS 0.2" $convert
    set bad [tables_test::alter $plots 1 {vectors et0_0} {-1e-5 -Inf}]
    test::raises "*not finite at L 0.5, VSB 0.3, VDS 0.6, VGS 0.6" $convert
    set vectors [dict remove [dict get [lindex $plots 0] vectors] et0_0]
    set bad [tables_test::alter $plots 0 vectors $vectors]
    test::raises "*holds no vector et0_0*" $convert
    set twin [cellsizer::raw::bare [cellsizer::kit::op $kit nmos t0_0 isub]]
    set vectors [dict remove [dict get [lindex $plots 1] vectors] $twin]
    set bad [tables_test::alter $plots 1 vectors $vectors]
    test::raises "*sweep at VDS 0.6 holds no vector [string map {[ \\[ ] \\]} $twin]" $convert
}

# ---------------------------------------------------------------- raw files

proc tables_test::raw {name plots {cut 0}} {
    variable folder
    set path [file join $folder $name.raw]
    set handle [open $path wb]
    foreach plot $plots {
        lassign $plot names rows
        puts -nonewline $handle "Title: test\nPlotname: DC transfer characteristic\nFlags: real\n"
        puts -nonewline $handle "No. Variables: [llength $names]\nNo. Points: [llength $rows]\n"
        puts -nonewline $handle "Variables:\n"
        set index 0
        foreach name $names {
            puts -nonewline $handle "\t$index\t$name\tvoltage\n"
            incr index
        }
        puts -nonewline $handle "Binary:\n"
        set data [binary format d* [concat {*}$rows]]
        if {$cut} {
            set data [string range $data 0 end-8]
        }
        puts -nonewline $handle $data
    }
    close $handle
    return $path
}

test::case "raw: two plots are read column by column" {
    set path [tables_test::raw two {
        {{v(v-sweep) v(d) i(ea0_0)} {{0 0.5 -1e-6} {0.1 0.5 -2e-6}}}
        {{v(v-sweep) v(d) i(ea0_0)} {{0 0.6 -3e-6} {0.1 0.6 -4e-6}}}
    }]
    set plots [cellsizer::raw::read $path]
    if {[llength $plots] != 2} {
        error "[llength $plots] plots read"
    }
    set vectors [dict get [lindex $plots 1] vectors]
    foreach name {v-sweep d ea0_0} want {{0 0.1} {0.6 0.6} {-3e-6 -4e-6}} {
        foreach got [dict get $vectors $name] value $want {
            test::near "$name of the second plot" $got $value 1e-15
        }
    }
}

test::case "raw: a missing or cut raw file fails" {
    test::raises "*no raw file was written*" {
        cellsizer::raw::read [file join $tables_test::folder absent.raw]
    }
    set path [tables_test::raw cut {{{v(v-sweep) v(d)} {{0 0.5} {0.1 0.5}}}} 1]
    test::raises "*plot 1 is cut short*" {cellsizer::raw::read $path}
    set path [file join $tables_test::folder text.raw]
    set handle [open $path w]
    puts $handle "Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(d)\tvoltage"
    close $handle
    test::raises "*plot 1 has no binary section*" {cellsizer::raw::read $path}
}

# ---------------------------------------------------------------- command line

test::case "cli: unknown options and missing values are refused" {
    foreach {words pattern} {
        {tables sky130 -job 2}                 "*unknown option '-job'*"
        {tables sky130 -jobs}                  "*option -jobs needs a value*"
        {tables sky130 -jobs 0}                "*jobs '0' is not a whole number*"
        {tables sky130 -points tt-27}          "*point 'tt-27' is not CORNER/TEMP*"
        {table sky130 nmos tt}                 "*needs 4 arguments*"
        {op sky130 nmos tt 27 -w 1 -l 1 -id 1} "*-vds '' is not a number*"
        {shrink sky130}                        "*unknown command 'shrink'*"
    } {
        lassign [test::cli {*}$words] status output
        if {!$status || ![string match $pattern $output]} {
            error "cellsizer $words gave status $status: $output"
        }
    }
}
