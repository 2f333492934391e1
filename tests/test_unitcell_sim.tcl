# ----------------------------------------------------------------------------
# test_unitcell_sim.tcl   sized unit cell against ngspice, both kits
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval unit_test {
    variable folder [file join build tests unitcell]
    variable runs   [dict create]
    file delete -force $folder
    file mkdir $folder
}

# The simulations of one kit, run once and kept for the moved predictions
proc unit_test::runs {name} {
    variable folder
    variable runs
    if {![dict exists $runs $name]} {
        set kit [cellsizer::kit::load $name]
        set targets [cellsizer::targets::load $kit [file join targets $name.tcl]]
        set sizes [cellsizer::sizes::read [file join sizes $name.tcl]]
        set rows [cellsizer::sizes::read_predictions [file join sizes ${name}_predictions.txt]]
        set sims [cellsizer::unitproof::simulate $kit $sizes $targets $rows [file join $folder $name cell]]
        set samples [cellsizer::unitproof::mismatch $kit $sizes $rows 200 3 \
            [file join $folder $name mismatch]]
        dict set runs $name [dict create kit $kit targets $targets sizes $sizes rows $rows \
            sims $sims samples $samples]
    }
    return [dict get $runs $name]
}

# The comparisons of the committed predictions are made once, and a moved
# copy is judged for its own kind alone.
proc unit_test::compare {name given {kinds {}}} {
    variable compared
    set run [runs $name]
    set arguments [list [dict get $run kit] [dict get $run targets] [dict get $run sizes] $given \
        [dict get $run sims] [dict get $run samples] [file join build tables $name]]
    if {$kinds eq {}} {
        if {![info exists compared($name)]} {
            set compared($name) [cellsizer::unitproof::compare {*}$arguments]
        }
        return $compared($name)
    }
    return [cellsizer::unitproof::compare {*}$arguments $kinds]
}

# Prediction rows of one quantity changed by a command prefix
proc unit_test::moved {rows quantity change} {
    set result {}
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity} {
            dict set row value [{*}$change [dict get $row value]]
        }
        lappend result $row
    }
    return $result
}

proc unit_test::failed {results kind} {
    set count 0
    foreach result $results {
        if {[dict get $result kind] eq $kind && ![dict get $result pass]} {
            incr count
        }
    }
    return $count
}

# The SKY130 edges lie 15 to 32 mV above the swept ones, so a copy 60 mV
# lower lands inside the band at all three points.
test::miss "unit cell: sky130 compliance prediction moved to 60 mV lower fails" \
    "the clean edges lie 15 to 32 mV above the swept ones, so 60 mV lower lands within 50 mV at all three"

# ---------------------------------------------------------------- built files

foreach name {sky130 sg13g2} {
    test::case "unit cell: the built $name sizes and predictions equal the committed ones" \
        [string map [list @K $name] {
        test::same_numbers [file join sizes @K.tcl] [file join build sizes @K.tcl]
        test::same_numbers [file join sizes @K_predictions.txt] [file join build sizes @K_predictions.txt]
    }]
}

# ---------------------------------------------------------------- proofs

foreach name {sky130 sg13g2} {
    foreach kind {rout compliance cal_error sigma} {
        test::case "unit cell: $name $kind prediction against ngspice" [string map \
                [list @K $name @Q $kind] {
            set run [unit_test::runs @K]
            set results [unit_test::compare @K [dict get $run rows]]
            lassign [cellsizer::unitproof::report @K $results] passed text
            foreach line [split $text \n] {
                if {[string match "@Q *" $line]} {
                    puts "      $line"
                }
            }
            if {[unit_test::failed $results @Q]} {
                error "[unit_test::failed $results @Q] @Q comparisons failed"
            }
        }]
    }
}

# V1 of a regulated cell against the reference unit, and the ringing of its
# booster loop after an output step and of VBA after a kick into X, at the
# points of the compliance edge. V1 of the SG13G2 cell spans -5.4 mV (sf,
# 125 C, 1.08 V) to +4.1 mV (ss, -40 C, 1.08 V) in ngspice, because X of the
# replica follows G2 of the cells with another temperature coefficient.
test::miss "unit cell: sg13g2 v1 of the booster in ngspice" \
    "V1 of a cell lies 5.37 mV below the reference unit at sf, 125 C, 1.08 V, against 5 mV, open item plan:size:unit"
foreach kind {v1 ring held} {
    test::case "unit cell: sg13g2 $kind of the booster in ngspice" [string map [list @Q $kind] {
        set run [unit_test::runs sg13g2]
        set results [unit_test::compare sg13g2 [dict get $run rows]]
        lassign [cellsizer::unitproof::report sg13g2 $results] passed text
        set count 0
        foreach line [split $text \n] {
            if {[string match "@Q *" $line]} {
                puts "      $line"
                incr count
            }
        }
        if {$count != 3} {
            error "$count @Q comparisons, not 3"
        }
        if {[unit_test::failed $results @Q]} {
            error "[unit_test::failed $results @Q] @Q comparisons failed"
        }
    }]
}

# A copy of each prediction moved by a factor of 2, or by 60 mV for the
# compliance edge, must fail its comparison.
foreach name {sky130 sg13g2} {
    foreach {kind quantity label change} {
        rout        rout        "twice"         {apply {{x} {expr {2.0 * $x}}}}
        rout        rout        "half"          {apply {{x} {expr {0.5 * $x}}}}
        sigma       sigma       "twice"         {apply {{x} {expr {2.0 * $x}}}}
        sigma       sigma       "half"          {apply {{x} {expr {0.5 * $x}}}}
        cal_error   cal_error   "twice"         {apply {{x} {expr {2.0 * $x}}}}
        compliance  compliance  "60 mV higher"  {apply {{x} {expr {$x + 0.06}}}}
        compliance  compliance  "60 mV lower"   {apply {{x} {expr {$x - 0.06}}}}
    } {
        test::case "unit cell: $name $kind prediction moved to $label fails" [string map \
                [list @K $name @Q $quantity @C [list $change] @T $kind] {
            set run [unit_test::runs @K]
            if {"@Q" eq "rout"} {
                # the rout prediction is made anew at the sweep's least point
                set results [unit_test::compare @K [dict get $run rows]]
                set moved {}
                foreach result $results {
                    if {[dict get $result kind] eq "rout"} {
                        set predicted [{*}@C [dict get $result predicted]]
                        set result [dict merge $result [cellsizer::proof::judge $predicted \
                            [dict get $result simulated] $cellsizer::unitproof::rout_band rout]]
                    }
                    lappend moved $result
                }
            } else {
                set moved [unit_test::compare @K [unit_test::moved [dict get $run rows] @Q @C] @T]
            }
            set total 0
            foreach result $moved {
                if {[dict get $result kind] eq "@T"} {
                    incr total
                }
            }
            set failed [unit_test::failed $moved @T]
            if {$failed < $total} {
                error "$failed of $total moved @T comparisons failed"
            }
        }]
    }
}

# ---------------------------------------------------------------- judgement

test::case "unit cell: judgements just inside and just past each band" {
    foreach {predicted simulated pass} {1.2499 1.0 1  1.2501 1.0 0  0.7501 1.0 1  0.7499 1.0 0} {
        if {[dict get [cellsizer::proof::judge $predicted $simulated 0.25 rout] pass] != $pass} {
            error "ratio $predicted / $simulated is not judged $pass"
        }
    }
    foreach {predicted simulated pass} {0.5499 0.5 1  0.5501 0.5 0  0.4501 0.5 1  0.4499 0.5 0} {
        if {[dict get [cellsizer::unitproof::judge_edge $predicted $simulated 0.05] pass] != $pass} {
            error "edge $predicted against $simulated is not judged $pass"
        }
    }
    foreach {predicted simulated pass} {10 12.99 1  10 13.01 0  -10 -7.01 1  -10 -6.99 0
                                        1 2.99 1  1 3.01 0  -1 0.99 1  -1 1.01 0} {
        if {[dict get [cellsizer::unitproof::judge_cal $predicted $simulated 0.3 2.0] pass] != $pass} {
            error "cal_error $predicted against $simulated is not judged $pass"
        }
    }
    test::raises "predicted rout '0' is not a number above zero" {cellsizer::proof::judge 0 1 0.25 rout}
    test::raises "*'x' is not a number" {cellsizer::unitproof::judge_edge x 0.5 0.05}
}

test::case "unit cell: sweep figures from a modelled cell" {
    # 16 uA with 20 MOhm above 0.5 V and 2 MOhm below
    set volts {}
    set currents {}
    for {set index 0} {$index <= 300} {incr index} {
        set volt [expr {0.3 + 0.005 * $index}]
        if {$volt >= 0.5} {
            set current [expr {16e-6 + ($volt - 0.5) / 20e6}]
        } else {
            set current [expr {16e-6 + ($volt - 0.5) / 2e6}]
        }
        lappend volts $volt
        lappend currents $current
    }
    set routs [cellsizer::unitproof::resistances $volts $currents]
    set least [cellsizer::unitproof::least_rout $volts $routs 0.7 1.8]
    test::near "least rout" [dict get $least rout] 20.0 1e-6
    set edge [cellsizer::unitproof::edge $volts $routs 0.7 10.0]
    test::near "edge" [dict get $edge edge] 0.5 0.006
    set edge [cellsizer::unitproof::edge $volts $routs 0.7 1.0]
    if {![dict get $edge below]} {
        error "an edge below the sweep is not reported"
    }
    test::raises "the sweep holds no point*" {cellsizer::unitproof::least_rout $volts $routs 2.0 2.5}
}

test::case "unit cell: garbled prediction and sizes files are refused" {
    set path [file join $unit_test::folder garbled.txt]
    set handle [open $path w]
    puts $handle "rout  ss  -40  1.62  ten  MOhm  0.7"
    close $handle
    test::raises "*garbled.txt:1: value 'ten' is not a number" {cellsizer::sizes::read_predictions $path}
    set handle [open $path w]
    puts $handle "rout  ss  -40  1.62  10  MOhm"
    close $handle
    test::raises "*garbled.txt:1: not 7 fields" {cellsizer::sizes::read_predictions $path}
    test::raises "*nothere.txt: no such prediction file" {
        cellsizer::sizes::read_predictions [file join $unit_test::folder nothere.txt]
    }
    set handle [open $path w]
    puts $handle "dict set sizes unit M2 {nfet 1.0 0.5 1}"
    close $handle
    test::raises "*unit M2 has 4 fields, not 5" {cellsizer::sizes::read $path}
    test::raises "*no rout row" {cellsizer::sizes::pick {{quantity v1}} rout}
}
