# ----------------------------------------------------------------------------
# test_size.tcl   targets, cell solver and unit-cell sizing
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval size_test {
    variable folder [file join build tests size]
    variable cases  [file join tests cases tables]
    file delete -force $folder
    file mkdir $folder
}

# A copy of the SKY130 targets with the first line matching each pattern
# replaced, or removed when the text is empty
proc size_test::targets {name args} {
    variable folder
    set handle [open [file join targets sky130.tcl]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach {pattern text} $args {
        set index [lsearch -glob $lines $pattern]
        if {$index < 0} {
            error "no line matches '$pattern'"
        }
        if {$text eq {}} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $text]
        }
    }
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc size_test::line_of {path pattern} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return [expr {[lsearch -glob $lines $pattern] + 1}]
}

# ---------------------------------------------------------------- targets

test::case "targets: both kits load with the specification's figures" {
    foreach {name vout_lo supply} {sky130 0.70 {1.62 1.98} sg13g2 0.50 {1.08 1.32}} {
        set kit [cellsizer::kit::load $name]
        set targets [cellsizer::targets::load $kit [file join targets $name.tcl]]
        test::near "$name vout_lo" [dict get $targets vout_lo] $vout_lo 1e-12
        if {[dict get $targets supply] ne $supply} {
            error "$name supply is [dict get $targets supply]"
        }
        foreach {key value} {unit_current 16 reference 16 sigma 0.8 rout 10 cal_error 8} {
            test::near "$name $key" [dict get $targets $key] $value 1e-12
        }
        if {[dict get $targets temps] ne {-40 125}} {
            error "$name temps are [dict get $targets temps]"
        }
    }
}

test::case "targets: faults name the file and the line" {
    set kit [cellsizer::kit::load sky130]
    set path [size_test::targets unknown {target  sigma*} {target  sigmas  0.8  %}]
    set line [size_test::line_of $path {target  sigmas*}]
    test::raises "*unknown.tcl:$line: unknown key 'sigmas'*" {cellsizer::targets::load $kit $path}
    set path [size_test::targets garbled {target  rout*} [format "target  rout  %s10  MOhm" "\{"]]
    set line [size_test::line_of $path {target  rout*}]
    test::raises "*garbled.tcl:$line: not a list of words" {cellsizer::targets::load $kit $path}
    set path [size_test::targets word {target  rout*} {target  rout  ten  MOhm}]
    test::raises "*word.tcl:$line: rout 'ten' is not a number" {cellsizer::targets::load $kit $path}
    set path [size_test::targets unit {target  rout*} {target  rout  10  kOhm}]
    test::raises "*unit.tcl:$line: rout takes the unit 'MOhm', not 'kOhm'" {cellsizer::targets::load $kit $path}
    set path [size_test::targets nan {target  rout*} {target  rout  NaN  MOhm}]
    test::raises "*nan.tcl:$line: rout 'NaN' is not a number" {cellsizer::targets::load $kit $path}
    set path [size_test::targets twice {target  sigma*} {target  rout  10  MOhm}]
    test::raises "*twice.tcl:*: 'rout' is given twice" {cellsizer::targets::load $kit $path}
    set path [size_test::targets short {target  sigma*} {}]
    test::raises "*short.tcl: no 'sigma' given" {cellsizer::targets::load $kit $path}
    set path [size_test::targets falling {target  supply*} {target  supply  {1.98 1.62}  V}]
    test::raises "*falling.tcl:*: supply must rise*" {cellsizer::targets::load $kit $path}
    set path [size_test::targets count {target  supply*} {target  supply  1.62  V}]
    test::raises "*count.tcl:*: supply takes 2 values" {cellsizer::targets::load $kit $path}
    set path [size_test::targets floor {target  vout_lo*} {target  vout_lo  1.7  V}]
    test::raises "*floor.tcl: vout_lo 1.7 V is not below the lowest supply" {cellsizer::targets::load $kit $path}
    set path [size_test::targets other {target  kit*} {target  kit  sg13g2}]
    test::raises "*the targets are for kit 'sg13g2', not 'sky130'" {cellsizer::targets::load $kit $path}
    set path [size_test::targets hot {target  temps*} {target  temps  {-40 85}  C}]
    test::raises "*hot.tcl: kit sky130 has no temperature '85'*" {cellsizer::targets::load $kit $path}
    test::raises "*nothere.tcl: no such targets file" {
        cellsizer::targets::load $kit [file join $size_test::folder nothere.tcl]
    }
}

test::case "targets: values just inside and just past the ranges" {
    set kit [cellsizer::kit::load sky130]
    set path [size_test::targets skew_in {target  skew*} {target  skew  1.0001}]
    cellsizer::targets::load $kit $path
    set path [size_test::targets skew_out {target  skew*} {target  skew  1}]
    test::raises "*skew 1 * is outside (1, 100\]" {cellsizer::targets::load $kit $path}
    set path [size_test::targets zero {target  margin*} {target  margin  0  V}]
    test::raises "*margin 0 V is outside (0, 1\]" {cellsizer::targets::load $kit $path}
}

test::case "size: nokit, a missing targets file and missing tables are refused" {
    lassign [test::cli size nokit targets/sky130.tcl] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "nokit gave $status: $output"
    }
    lassign [test::cli size sky130 targets/nothere.tcl] status output
    if {!$status || ![string match "*targets/nothere.tcl: no such targets file*" $output]} {
        error "a missing targets file gave $status: $output"
    }
    lassign [test::cli size sky130 targets/sky130.tcl -tables $size_test::folder/none] status output
    if {!$status || ![string match "*none/tables.txt: no table manifest*" $output]} {
        error "missing tables gave $status: $output"
    }
    lassign [test::cli size sky130] status output
    if {!$status || ![string match "*needs 2 arguments*" $output]} {
        error "a missing argument gave $status: $output"
    }
}

# ---------------------------------------------------------------- worst point

test::case "size: the least and greatest are picked from unequal values in both orders" {
    set a [dict create name a value 1.5]
    set b [dict create name b value 0.5]
    foreach order [list [list $a $b] [list $b $a]] {
        if {[dict get [cellsizer::unitcell::least $order value] name] ne "b"} {
            error "least of $order is not b"
        }
        if {[dict get [cellsizer::unitcell::greatest $order value] name] ne "a"} {
            error "greatest of $order is not a"
        }
    }
    test::raises "no entries*" {cellsizer::unitcell::least {} value}
}

# ---------------------------------------------------------------- solver

test::case "size: root of rising and falling functions, with and without a slope" {
    set rising [list apply {{x} {list [expr {$x * $x - 2.0}] [expr {2.0 * $x}]}}]
    test::near "Newton root" [cellsizer::unitcell::root $rising 1 0.0 4.0 1e-10] [expr {sqrt(2.0)}] 1e-9
    set falling [list apply {{x} {list [expr {1.0 - $x}] {}}}]
    test::near "bisection root" [cellsizer::unitcell::root $falling -1 0.0 4.0 1e-8] 1.0 1e-7
    set bad [list apply {{x} {list [expr {$x + 1.0}] 1.0}}]
    test::raises "no root between 0 and 4*" {cellsizer::unitcell::root $bad 1 0.0 4.0}
    set wrong [list apply {{x} {list [expr {$x - 1.0}] 1.0}}]
    test::raises "no root between*" {cellsizer::unitcell::root $wrong -1 0.0 4.0}
}

# gds * g / (g + gds + gm + gmb) + gsb (1 - gds / sum) by hand, in uS
test::case "size: cascode output conductance against a hand calculation" {
    set device [dict create gm 100.0 gmb 20.0 gds 2.0 gsb 0.0]
    test::near "channel only" [cellsizer::unitcell::level 0.5 $device] [expr {2.0 * 0.5 / 122.5}] 1e-12
    dict set device gsb 0.01
    test::near "with substrate current" [cellsizer::unitcell::level 0.5 $device] \
        [expr {2.0 * 0.5 / 122.5 + 0.01 * (1.0 - 2.0 / 122.5)}] 1e-12
}

# ---------------------------------------------------------------- budget lines

# Every line of the budget, each with a limit just reached and just passed
test::case "size: each budget line passes at its limit and fails just past it" {
    set kit [cellsizer::kit::load sky130]
    set targets [cellsizer::targets::load $kit [file join targets sky130.tcl]]
    set point [dict create process ss temp 125 vdd 1.62]
    foreach {name unit key sense value} {
        "M1 VDS above its saturation voltage"     V     margin      min   0.05
        "reference unit M2 VDS above vdsat"       V     margin      min   0.05
        "switch drop"                             V     switch_drop max   0.02
        "M2 VDS above its saturation voltage"     V     margin      min   0.05
        "sigma/I of M1"                           %     sigma       max   0.8
        "rout over vout_lo to VDD"                MOhm  rout        min   10
        "cal_error"                               nA    cal_error   size  -8
        "cal_error"                               nA    cal_error   size  8
        "bias mirror VSD above vdsat"             V     margin      min   0.05
        "switch gate edge"                        ns    edge        max   0.5
        "latch rise over fall drive"              {}    skew        min   2
    } {
        set step [expr {1e-6 * abs($value)}]
        set inside [expr {$sense eq "min" ? $value + $step : ($value > 0 ? $value - $step : $value + $step)}]
        set past   [expr {$sense eq "min" ? $value - $step : ($value > 0 ? $value + $step : $value - $step)}]
        foreach {figure want} [list $value 1 $inside 1 $past 0] {
            set line [cellsizer::size::measure $name $figure $unit $key $sense $point]
            set judged [lindex [cellsizer::size::judge [list $line] $targets] 0]
            set met [expr {[dict get $judged margin] >= 0}]
            if {$met != $want} {
                error "$name at $figure against [dict get $targets $key] is judged $met, not $want"
            }
        }
    }
    set line [cellsizer::size::measure "floor" 1.3 V {} {} $point]
    if {[dict get [lindex [cellsizer::size::judge [list $line] $targets] 0] margin] ne {}} {
        error "a line without a limit has a margin"
    }
    set line [cellsizer::size::measure "odd" 1.3 V rout upward $point]
    test::raises "no sense 'upward'*" {cellsizer::size::judge [list $line] $targets}
}

# ---------------------------------------------------------------- case tables

# The committed tables hold tt at 27 C and ss at -40 C and 125 C, at every
# fourth grid value.
proc size_test::use_cases {name} {
    variable cases
    set kit [cellsizer::kit::load $name]
    set targets [cellsizer::targets::load $kit [file join targets $name.tcl]]
    set folder [file join $cases $name]
    cellsizer::unitcell::use $name $folder
    set points [cellsizer::unitcell::points $kit $targets $folder]
    return [list $kit $targets $points]
}

test::case "size: the case tables give the ss points at both supplies" {
    lassign [size_test::use_cases sky130] kit targets points
    set labels [lmap point $points {cellsizer::unitcell::label $point}]
    if {$labels ne {{ss, -40 C, 1.62 V} {ss, -40 C, 1.98 V} {ss, 125 C, 1.62 V} {ss, 125 C, 1.98 V}}} {
        error "the points are $labels"
    }
}

test::case "size: the switch meets its drop at its worst point, and no narrower one does" {
    lassign [size_test::use_cases sky130] kit targets points
    set switch [cellsizer::size::switches $kit $targets $points]
    set device [dict get $switch device]
    if {[cellsizer::unitcell::label [dict get $switch point]] ne "ss, -40 C, 1.62 V"} {
        error "the switch is sized at [cellsizer::unitcell::label [dict get $switch point]]"
    }
    set point [dict get $switch point]
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set gate [expr {[dict get $point vdd] - $v2}]
    set drop [dict get $targets switch_drop]
    set current [cellsizer::unitcell::drain $point $device $gate $drop $v2]
    if {$current < [dict get $targets unit_current]} {
        error "the switch carries $current uA at a drop of $drop V"
    }
    # sized for 1 % above the unit current
    set wanted [expr {1.01 * [dict get $targets unit_current]}]
    dict set device w [expr {[dict get $device w] - 0.02}]
    set current [cellsizer::unitcell::drain $point $device $gate $drop $v2]
    if {$current >= $wanted} {
        error "a switch 0.02 um narrower still carries $current uA"
    }
}

# The design of the first review, with M1 and M2 at 0.25 V and 0.15 V of
# overdrive at -40 C, leaves M2 too little at 125 C. The window check names
# the shortfall in volts whichever temperature comes first.
test::case "size: the design sized at -40 C alone is refused at 125 C, in both orders" {
    lassign [size_test::use_cases sky130] kit targets points
    set cold [dict create process ss temp -40 vdd 1.62]
    set hot  [dict create process ss temp 125 vdd 1.62]
    set table [cellsizer::unitcell::table $cold nmos]
    set v2 [expr {[dict get $targets vout_lo] - [dict get $targets switch_drop]}]
    set v1 0.35
    foreach {name overdrive l vds} [list m1 0.25 2.0 $v1 m2 0.15 0.7 [expr {$v2 - $v1}]] {
        set vgs [expr {[cellsizer::table::value $table vth $l 0 $vds 0.8] + $overdrive}]
        set per_um($name) [cellsizer::table::value $table id $l 0 $vds $vgs]
    }
    set m2 [cellsizer::size::nmos [expr {16.0 / $per_um(m2)}] 0.7]
    foreach order [list [list $cold $hot] [list $hot $cold]] {
        set windows [cellsizer::size::windows $targets $order 2.0 $per_um(m1) $m2 [list $v1 $v1]]
        set worst [cellsizer::size::judge_window $windows [list $v1 $v1]]
        if {[cellsizer::unitcell::label [dict get $worst point]] ne "ss, 125 C, 1.62 V"} {
            error "the worst point is [cellsizer::unitcell::label [dict get $worst point]]"
        }
        if {[dict get $worst margin] >= 0} {
            error "the window is open by [dict get $worst margin] V"
        }
        set text [cellsizer::size::window_text $worst]
        if {![string match "the V1 window is shut by 0.* V at ss, 125 C, 1.62 V" $text]} {
            error "the shortfall reads '$text'"
        }
    }
}

test::case "size: the gate area of M1 is met at the longest length and refused just past it" {
    lassign [size_test::use_cases sky130] kit targets points
    set lengths {0.15 4}
    set overdrive 0.2
    set table [cellsizer::unitcell::table [cellsizer::size::typical] nmos]
    set long_density [cellsizer::table::density_for_gmid $table [expr {2.0 / $overdrive}] 4 0 0.3]
    set area [expr {16.0 / $long_density * 4}]
    lassign [cellsizer::size::length_for_area $targets $lengths $overdrive 0.3 [expr {$area * 0.9999}]] l short
    if {$l eq {} || $l > 4.0} {
        error "an area just below the longest gives L '$l'"
    }
    lassign [cellsizer::size::length_for_area $targets $lengths $overdrive 0.3 [expr {$area * 1.0001}]] l short
    if {$l ne {} || $short <= 0} {
        error "an area just past the longest gives L '$l' and a shortfall of $short um2"
    }
    test::near "shortfall" $short [expr {$area * 1e-4}] [expr {$area * 1e-6}]
}

test::case "size: a garbled table is refused with its file and line" {
    variable size_test::folder
    set copy [file join $size_test::folder garbled]
    file delete -force $copy
    file copy [file join tests cases tables sky130] $copy
    set path [file join $copy nmos_ss_125.tbl]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set lines [lreplace $lines 40 40 "0.15 0 0 0.1 x"]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [test::cli size sky130 targets/sky130.tcl -tables $copy -constants tests/cases/constants \
        -out [file join $size_test::folder out]] status output
    if {!$status || ![string match "*nmos_ss_125.tbl:41: 5 fields, not 15*" $output]} {
        error "a garbled table gave $status: $output"
    }
}

test::case "size: a target that no length meets names its shortfall" {
    set kit [cellsizer::kit::load sky130]
    set targets [cellsizer::targets::load $kit [file join targets sky130.tcl]]
    set point [dict create process ss temp 125 vdd 1.62]
    set shut [dict create l2 0.5 status shut shut [dict create point $point margin -0.02]]
    test::raises "the V1 window is shut by 0.030 V at ss, 125 C, 1.62 V, with L of M2 at 0.5 um*" {
        cellsizer::size::shortfall $targets [list $shut]
    }
    set short [dict create l2 4 status rout unmet {{rout 1.20 MOhm short of 10 MOhm at ss, 125 C, 1.62 V}}]
    test::raises "rout 1.20 MOhm short of 10 MOhm at ss, 125 C, 1.62 V, with L of M2 at 4 um" {
        cellsizer::size::shortfall $targets [list $shut $short]
    }
    set room [dict create l2 1 status room cal [dict create worst [dict create point $point saturation -0.004]]]
    test::raises "M2 leaves saturation in calibration by 0.004 V at ss, 125 C, 1.62 V*" {
        cellsizer::size::shortfall $targets [list $room]
    }
    test::raises "no length of M2 was tried" {cellsizer::size::shortfall $targets {}}
}

test::case "size: a missing table is refused with its file" {
    set copy [file join $size_test::folder missing]
    file delete -force $copy
    file copy [file join tests cases tables sky130] $copy
    file delete [file join $copy nmos_ss_125.tbl]
    lassign [test::cli size sky130 targets/sky130.tcl -tables $copy -constants tests/cases/constants \
        -out [file join $size_test::folder out]] status output
    if {!$status || ![string match "*nmos_ss_125.tbl: no such table*" $output]} {
        error "a missing table gave $status: $output"
    }
}
