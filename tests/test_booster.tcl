# ----------------------------------------------------------------------------
# test_booster.tcl   regulated cell: loop, step, V1 and targets
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval booster_test {
    variable folder [file join build tests booster]
    variable cases  [file join tests cases tables]
    file delete -force $folder
    file mkdir $folder
}

# A copy of the SG13G2 targets with the lines matching each pattern removed
proc booster_test::targets {name args} {
    variable folder
    set handle [open [file join targets sg13g2.tcl]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach pattern $args {
        set index [lsearch -glob $lines $pattern]
        if {$index < 0} {
            error "no line matches '$pattern'"
        }
        set lines [lreplace $lines $index $index]
    }
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ---------------------------------------------------------------- loop margin

# Two equal poles: |T| = dc / (1 + (w tau)^2) = 1 at w tau = sqrt(dc - 1),
# and the margin is 180 - 2 atan(sqrt(dc - 1)).
test::case "loop margin, two equal poles, dc 5: 53.13 degrees at w tau 2" {
    set loop [cellsizer::unitcell::loop_margin 5.0 1.0 1.0]
    test::near margin [dict get $loop margin] [expr {180.0 - 2.0 * atan(2.0) * 180.0 / acos(-1)}] 1e-6
    test::near "margin by hand" [dict get $loop margin] 53.130 1e-3
    test::near crossing [dict get $loop crossing] 2.0 1e-6
}

test::case "loop margin, two equal poles, dc 2: 90 degrees at w tau 1" {
    set loop [cellsizer::unitcell::loop_margin 2.0 0.5 0.5]
    test::near margin [dict get $loop margin] 90.0 1e-6
    test::near crossing [dict get $loop crossing] 2.0 1e-6
}

# Poles of 1 and 0.1 with dc 10: (1 + u)(1 + 0.01 u) = 100 for u = w^2 gives
# u = 61.081, w = 7.8154, and a phase of 82.71 + 38.01 degrees.
test::case "loop margin, poles of 1 and 0.1 in both orders: 59.28 degrees" {
    set u [expr {(-1.01 + sqrt(1.01 ** 2 + 4 * 0.01 * 99)) / (2 * 0.01)}]
    set omega [expr {sqrt($u)}]
    set want [expr {180.0 - (atan($omega) + atan(0.1 * $omega)) * 180.0 / acos(-1)}]
    test::near "by hand" $want 59.28 0.01
    foreach {tau_1 tau_2} {1.0 0.1 0.1 1.0} {
        set loop [cellsizer::unitcell::loop_margin 10.0 $tau_1 $tau_2]
        test::near "margin ($tau_1, $tau_2)" [dict get $loop margin] $want 1e-6
        test::near "crossing ($tau_1, $tau_2)" [dict get $loop crossing] $omega 1e-6
    }
}

test::case "loop margin, gain below 1: no crossing, 180 degrees" {
    set loop [cellsizer::unitcell::loop_margin 0.9 1.0 1.0]
    test::near margin [dict get $loop margin] 180.0 0
}

test::case "loop margin refuses a garbled or negative input" {
    test::raises {*must be numbers*} {cellsizer::unitcell::loop_margin x 1.0 1.0}
    test::raises {*must be numbers*} {cellsizer::unitcell::loop_margin 5.0 -1.0 1.0}
    test::raises {*must be numbers*} {cellsizer::unitcell::loop_margin 5.0 1.0 {}}
}

# ---------------------------------------------------------------- step

test::case "overshoot of a rising step: 0.2 past a change of 1" {
    set times  {0 50e-9 99e-9 101e-9 150e-9 200e-9 300e-9 400e-9}
    set values {0 0     0     0.5    1.2    0.95   1.01   1.0}
    test::near overshoot [cellsizer::unitproof::overshoot $times $values 100e-9] 0.2 1e-9
}

test::case "overshoot of a falling step: 0.1 past a change of -1" {
    set times  {0 99e-9 101e-9 150e-9 200e-9 400e-9}
    set values {0 0     -0.6   -1.1   -0.98  -1.0}
    test::near overshoot [cellsizer::unitproof::overshoot $times $values 100e-9] 0.1 1e-9
}

test::case "overshoot of a step that settles from one side: 0" {
    set times  {0 99e-9 150e-9 200e-9 400e-9}
    set values {0 0     0.9    0.99   1.0}
    test::near overshoot [cellsizer::unitproof::overshoot $times $values 100e-9] 0.0 0
}

test::case "overshoot ends at its last time: a later kick is not counted" {
    set times  {0 99e-9 150e-9 200e-9 500e-9 600e-9 700e-9}
    set values {0 0     1.1    1.0    1.0    3.0    2.0}
    test::near "until 500 ns" [cellsizer::unitproof::overshoot $times $values 100e-9 500e-9] 0.1 1e-9
    test::near "until the end" [cellsizer::unitproof::overshoot $times $values 100e-9] 0.5 1e-9
}

test::case "overshoot refuses a step without a change, a start or equal lengths" {
    test::raises {*too little to judge*} {
        cellsizer::unitproof::overshoot {0 99e-9 150e-9 400e-9} {0.5 0.5 0.5 0.5} 100e-9
    }
    test::raises {*no point before*} {
        cellsizer::unitproof::overshoot {150e-9 200e-9 400e-9} {0 1 1} 100e-9
    }
    test::raises {*times and*} {
        cellsizer::unitproof::overshoot {0 99e-9 150e-9} {0 1} 100e-9
    }
}

# ---------------------------------------------------------------- judgement

test::case "V1 difference just inside and just past 5 mV, both signs" {
    foreach {value pass} {4.9 1 -4.9 1 5.1 0 -5.1 0} {
        set verdict [cellsizer::unitproof::judge_v1 $value 5.0]
        if {[dict get $verdict pass] != $pass} {
            error "$value mV gives pass [dict get $verdict pass], not $pass"
        }
    }
    test::raises {*not a number*} {cellsizer::unitproof::judge_v1 garbled 5.0}
}

test::case "overshoot just inside and just past 0.23" {
    foreach {value pass} {0.22 1 0.24 0} {
        set verdict [cellsizer::unitproof::judge_ring $value 0.23]
        if {[dict get $verdict pass] != $pass} {
            error "$value gives pass [dict get $verdict pass], not $pass"
        }
    }
    test::raises {*not a number*} {cellsizer::unitproof::judge_ring {} 0.23}
}

# ---------------------------------------------------------------- targets

test::case "booster targets: all four or none" {
    set kit [cellsizer::kit::load sg13g2]
    set targets [cellsizer::targets::load $kit [file join targets sg13g2.tcl]]
    test::near booster_current [dict get $targets booster_current] 1.0 0
    if {![cellsizer::size::regulated $targets]} {
        error "the SG13G2 targets do not give a regulated cell"
    }
    set path [booster_test::targets partial {target  v1_match*}]
    test::raises {*regulated cell needs*} {cellsizer::targets::read $path}
    set path [booster_test::targets none {target  booster_current*} {target  v1_match*} \
        {target  phase_margin*} {target  regulated_gmid*}]
    set plain [cellsizer::targets::read $path]
    if {[cellsizer::size::regulated $plain]} {
        error "targets without booster keys give a regulated cell"
    }
}

# ---------------------------------------------------------------- booster solve

# On the committed decimated tables at tt, 27 C: G2 where MA and MN carry
# the same current, and a gain that matches the slopes of both.
test::case "booster G2: MA and MN carry the same current, gain gm/(gds + gds)" {
    variable ::booster_test::cases
    cellsizer::unitcell::use sg13g2 [file join $::booster_test::cases sg13g2]
    set point [dict create process tt temp 27 vdd 1.2]
    set cell [dict create ma [dict create type pmos w 1.0 l 2.0] mn [dict create type nmos w 2.0 l 4.0]]
    set line [dict create vsa 0.80 vba 0.30]
    set loop [cellsizer::unitcell::booster $point $cell $line 0.22]
    set g2 [dict get $loop g2]
    lassign [cellsizer::unitcell::values $point [dict get $cell ma] {id gm gds} 0.58 [expr {0.80 - $g2}] 0] \
        id_a gm_a gds_a
    lassign [cellsizer::unitcell::values $point [dict get $cell mn] {id gds} 0.30 $g2 0] id_n gds_n
    test::near "MN against MA" [expr {($id_n - $id_a) / $id_a}] 0.0 1e-5
    test::near gain [dict get $loop gain] [expr {$gm_a / ($gds_a + $gds_n)}] 1e-9
    if {$g2 <= 0.0 || $g2 >= 0.80} {
        error "G2 $g2 V lies outside 0 to VSA"
    }

    # a higher V1 lowers VSG of MA, so G2 falls
    set higher [cellsizer::unitcell::booster $point $cell $line 0.23]
    if {[dict get $higher g2] >= $g2} {
        error "G2 does not fall as V1 rises: [dict get $higher g2] against $g2"
    }
    test::near "slope against the gain" [expr {($g2 - [dict get $higher g2]) / 0.01}] \
        [dict get $loop gain] [expr {0.3 * [dict get $loop gain]}]
}

# ---------------------------------------------------------------- regulated cell

# The solved cell against its own device values: V1, G2 and V2 keep every
# node's current in balance, and the output conductance is the cascode sum
# with gm of M2 raised by the booster's gain, under the switch, worked out
# here from the table values at the solution.
test::case "regulated cell: node currents and the output resistance by hand" {
    cellsizer::unitcell::use sg13g2 [file join $::booster_test::cases sg13g2]
    set point [dict create process tt temp 27 vdd 1.2]
    set cell [dict create \
        m1  [dict create type nmos w 20.0 l 2.58] \
        m2  [dict create type nmos w 40.0 l 0.5] \
        m4  [dict create type nmos w 24.8 l 0.13] \
        m3a [dict create type nmos w 24.8 l 0.13] \
        ma  [dict create type pmos w 0.8 l 2.0] \
        mn  [dict create type nmos w 2.0 l 4.0]]
    set bias [dict create vbn 0.31 vcas 0.55 v1 0.22 vsa 0.85 vba 0.30]
    set solved [cellsizer::unitcell::cell $point $cell $bias normal 0.8]
    dict with solved {}

    set a [cellsizer::unitcell::channel $point [dict get $cell m1] 0.31 $v1 0]
    set b [cellsizer::unitcell::channel $point [dict get $cell m2] [expr {$g2 - $v1}] [expr {$v2 - $v1}] $v1]
    set p [cellsizer::unitcell::channel $point [dict get $cell ma] [expr {0.85 - $v1}] [expr {0.85 - $g2}] 0]
    set n [cellsizer::unitcell::channel $point [dict get $cell mn] 0.30 $g2 0]
    set u [cellsizer::unitcell::channel $point [dict get $cell m4] [expr {1.2 - $v2}] [expr {0.8 - $v2}] $v2]
    foreach {label one two} [list V1 $a $b G2 $n $p] {
        test::near "current at $label" [expr {[dict get $one current] - [dict get $two current]}] 0.0 1e-3
    }
    test::near "current at V2" [expr {[dict get $u current] - [dict get $b current] - [dict get $b sub]}] 0.0 1e-3

    set boost [expr {[dict get $p gm] / ([dict get $p gds] + [dict get $n gds])}]
    test::near gain $gain $boost 1e-9
    set g1 [expr {[dict get $a gds] + [dict get $a gsb]}]
    set sum [expr {$g1 + [dict get $b gds] + [dict get $b gm] * (1.0 + $boost) + [dict get $b gmb]}]
    set below [expr {[dict get $b gds] * $g1 / $sum + [dict get $b gsb] * (1.0 - [dict get $b gds] / $sum)}]
    set sum [expr {$below + [dict get $u gds] + [dict get $u gm] + [dict get $u gmb]}]
    set g [expr {[dict get $u gds] * $below / $sum + [dict get $u gsb] * (1.0 - [dict get $u gds] / $sum)}]
    test::near "rout by hand (MOhm)" $rout [expr {1.0 / $g}] [expr {1e-6 * $rout}]

    # the same devices without the booster keep gm of M2 alone, so the
    # regulated cell must lie about (1 + gain) above the plain cascode
    set plain [cellsizer::unitcell::cell $point [dict remove $cell ma mn] $bias normal 0.8]
    set ratio [expr {$rout / [dict get $plain rout]}]
    if {$ratio < 0.5 * (1.0 + $gain) || $ratio > 2.0 * (1.0 + $gain)} {
        error "regulated over plain is [format %.2f $ratio], not near 1 + gain [format %.2f [expr {1 + $gain}]]"
    }
}

# ---------------------------------------------------------------- VSA source

# (64 boosters + the replica + 16 follower units) x 1 uA over 16 uA is
# 81/16 = 5.0625, given in whole numbers as a targets file gives them, and
# twelve mirror units then need 60.75, so 61 units.
test::case "VSA source: 81 booster currents over the reference, 61 units of a 12-unit mirror" {
    set ratio [cellsizer::size::source_ratio [dict create booster_current 1 reference 16]]
    test::near ratio $ratio 5.0625 1e-12
    set cell [dict create \
        m1   [dict create type nmos w 24.2 l 2.49] \
        m2   [dict create type nmos w 30.1 l 0.5] \
        m4   [dict create type nmos w 24.8 l 0.13] \
        m3a  [dict create type nmos w 24.8 l 0.13] \
        mcas [dict create type nmos w 0.94 l 0.5] \
        mp   [dict create type pmos w 60.12 l 0.7] \
        mps  [dict create type pmos w [expr {60.12 * $ratio}] l 0.7] mps_ratio $ratio]
    set split [cellsizer::size::split_cell $cell 5.0]
    test::near "mirror units" [dict get $split mp m] 12 0
    test::near "source units" [dict get $split mps m] 61 0
    test::near "source unit width" [expr {[dict get $split mps w] / 61}] [expr {[dict get $split mp w] / 12}] 1e-9
}
