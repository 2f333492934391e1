# ----------------------------------------------------------------------------
# test_comparator.tcl   comparator bounds, worst points and comparisons
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval comparator_test {
    variable cases   [file join tests cases icomp]
    variable folder  [file join build tests comparator]
    variable bound   [dict create point [dict create process tt temp 27 vdd 1.62] floor 0.90 lowest 0.75]
}

# Rank of one CBUS against the bound above with a calibration floor, with
# 0.2 V and 0.1 V of saturation voltage and a 50 mV margin: the top is 1.27 V.
proc comparator_test::rank_of {cbus {floor 0.90}} {
    variable bound
    dict set bound floor $floor
    set m [cellsizer::comparator::bound_margins $bound $cbus 0.2 0.1 0.05]
    return [cellsizer::comparator::rank [expr {min([dict get $m low], [dict get $m room])}] \
        [dict get $m floor]]
}

proc comparator_test::entry {process low floor room} {
    return [dict create point [dict create process $process temp 27 vdd 1.62] \
        low $low floor $floor room $room]
}

# A copy of the prediction rows with one quantity multiplied
proc comparator_test::moved {rows quantity factor} {
    set result {}
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity} {
            dict set row value [expr {$factor * [dict get $row value]}]
        }
        lappend result $row
    }
    return $result
}

proc comparator_test::copy {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---------------------------------------------------------------- bounds

test::case "comparator: CBUS 1 mV above and below vout_lo with its margin" {
    if {[comparator_test::rank_of 0.751 0.60] < 0} {
        error "CBUS at 0.751 V was refused"
    }
    if {[comparator_test::rank_of 0.749 0.60] > -10} {
        error "CBUS at 0.749 V was not a shortfall of a bound"
    }
}

test::case "comparator: CBUS 1 mV above and below the calibration floor" {
    if {[comparator_test::rank_of 0.901] < 0} {
        error "CBUS at 0.901 V was refused"
    }
    set rank [comparator_test::rank_of 0.899]
    if {$rank >= 0 || $rank <= -10} {
        error "CBUS at 0.899 V gave rank $rank, not a floor shortfall"
    }
}

test::case "comparator: CBUS 1 mV below and above the saturation top" {
    if {[comparator_test::rank_of 1.269] < 0} {
        error "CBUS at 1.269 V was refused"
    }
    if {[comparator_test::rank_of 1.271] > -10} {
        error "CBUS at 1.271 V was not a shortfall of a bound"
    }
}

test::case "comparator: a bound shortfall ranks below any floor shortfall" {
    if {[cellsizer::comparator::rank -0.001 0.5] >= [cellsizer::comparator::rank 0.5 -0.5]} {
        error "a 1 mV bound shortfall ranked above a 0.5 V floor shortfall"
    }
}

test::case "comparator: the least margin of each kind, in both orders" {
    set a [comparator_test::entry ss 0.10 0.02 0.30]
    set b [comparator_test::entry ff 0.20 0.01 0.05]
    foreach entries [list [list $a $b] [list $b $a]] {
        set worst [cellsizer::comparator::worst $entries]
        foreach {key value process} {low 0.10 ss floor 0.01 ff room 0.05 ff} {
            test::near $key [dict get $worst $key] $value 1e-12
            if {[dict get $worst ${key}_at process] ne $process} {
                error "$key picked at [dict get $worst ${key}_at process], not $process"
            }
        }
    }
}

# ---------------------------------------------------------------- comparisons

test::case "comparator: predictions equal to the bench pass" {
    set rows [cellsizer::sizes::read_predictions [file join $comparator_test::cases predictions.txt]]
    dict for {kind result} [cellsizer::icompproof::compare $rows $comparator_test::cases] {
        if {![dict get $result pass]} {
            error "$kind failed: [dict get $result text]"
        }
    }
}

test::case "comparator: every prediction moved by 2 and by 1/2 fails" {
    set rows [cellsizer::sizes::read_predictions [file join $comparator_test::cases predictions.txt]]
    foreach {kind quantity} {cbus cbus decision decide_neg recovery recover sigma offset_sigma} {
        foreach factor {2.0 0.5} {
            set results [cellsizer::icompproof::compare [comparator_test::moved $rows $quantity $factor] \
                $comparator_test::cases]
            if {[dict get $results $kind pass]} {
                error "$kind passed with $quantity moved by $factor"
            }
        }
    }
}

test::case "comparator: CBUS 49 mV off passes and 51 mV off fails" {
    set measured [list [list [dict create process ss temp -40.0 vdd 1.62] 1.000]]
    set row [dict create quantity cbus process ss temp -40 vdd 1.62 value 1.049 unit V at -]
    if {![dict get [cellsizer::icompproof::judge_cbus [list $row] $measured] pass]} {
        error "49 mV failed"
    }
    dict set row value 0.949
    if {[dict get [cellsizer::icompproof::judge_cbus [list $row] $measured] pass]} {
        error "51 mV passed"
    }
}

test::case "comparator: the largest CBUS difference decides, in both orders" {
    set near [dict create quantity cbus process ss temp -40 vdd 1.62 value 1.010 unit V at -]
    set far  [dict create quantity cbus process ff temp 125 vdd 1.98 value 1.440 unit V at -]
    set measured [list [list [dict create process ss temp -40.0 vdd 1.62] 1.000] \
                       [list [dict create process ff temp 125.0 vdd 1.98] 1.500]]
    foreach rows [list [list $near $far] [list $far $near]] {
        set result [cellsizer::icompproof::judge_cbus $rows $measured]
        test::near difference [dict get $result difference] -0.060 1e-9
    }
}

test::case "comparator: time ratios just inside and outside a factor 1.5" {
    set measured [list [list [dict create process ss temp -40.0 vdd 1.62] 100.0]]
    foreach {value pass} {149 1 151 0 67 1 66 0} {
        set row [dict create quantity decide_neg process ss temp -40 vdd 1.62 value $value unit ns at -]
        set result [cellsizer::icompproof::judge_time test [list $row] decide_neg $measured]
        if {[dict get $result pass] != $pass} {
            error "$value ns against 100 ns gave pass [dict get $result pass]"
        }
    }
}

test::case "comparator: the slowest of each side decides, in both orders" {
    set a [dict create quantity recover process ss temp -40 vdd 1.62 value 900 unit ns at -]
    set b [dict create quantity recover process ff temp 125 vdd 1.98 value 300 unit ns at -]
    set one [list [dict create process ss temp -40.0 vdd 1.62] 1000.0]
    set two [list [dict create process ff temp 125.0 vdd 1.98] 200.0]
    foreach rows [list [list $a $b] [list $b $a]] measured [list [list $one $two] [list $two $one]] {
        set result [cellsizer::icompproof::judge_time test $rows recover $measured]
        test::near ratio [dict get $result ratio] 0.9 1e-9
    }
}

test::case "comparator: offset sigma 29 % off passes and 31 % off fails" {
    set measured [list [list tt 100.0]]
    foreach {value pass} {129 1 131 0 71 1 69 0} {
        set row [dict create quantity offset_sigma process tt temp 27 vdd - value $value unit nA at -]
        if {[dict get [cellsizer::icompproof::judge_sigma [list $row] $measured] pass] != $pass} {
            error "$value nA against 100 nA"
        }
    }
}

# ---------------------------------------------------------------- refusals

test::case "comparator: a missing or garbled values table is refused" {
    test::raises "*no values table*" {cellsizer::icompproof::values [file join build nowhere values.csv]}
    set path [comparator_test::copy header.csv "row,where,value\ncbus_floor,tt temp=27 vdd=1.8,1.0\n"]
    test::raises "*header.csv:1: not the header*" {cellsizer::icompproof::values $path}
    set path [comparator_test::copy field.csv \
        "row,where,value,unit,netlist\ncbus_floor,tt temp=27 vdd=1.8,one,V,schematic\n"]
    test::raises "*field.csv:2: value 'one' is not a number*" {cellsizer::icompproof::values $path}
}

test::case "comparator: a run without its figure or a bench without runs is refused" {
    set runs [file join $comparator_test::folder runs]
    file delete -force $runs
    test::raises "*no runs of the change bench*" {cellsizer::icompproof::logs $runs change recover_ns}
    file mkdir [file join $runs spec change tt_temp_27_vdd_1.8]
    test::raises "*no run log*" {cellsizer::icompproof::logs $runs change recover_ns}
    comparator_test::copy [file join runs spec change tt_temp_27_vdd_1.8 run.log] "change_pos_ns = 3\n"
    test::raises "*no recover_ns printed*" {cellsizer::icompproof::logs $runs change recover_ns}
}

test::case "comparator: compare and size refuse nokit, size a garbled sizes file" {
    lassign [test::cli compare nokit] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "compare nokit gave $status: $output"
    }
    lassign [test::cli size sky130 targets/sky130.tcl -base [file join $comparator_test::cases garbled_sizes.tcl] \
        -tables [file join build nowhere]] status output
    if {!$status || ![string match "*garbled_sizes.tcl*" $output]} {
        error "a garbled sizes file gave $status: $output"
    }
}

# ---------------------------------------------------------------- leakage

# The committed case tables hold ss at 125 C, where a pfet_01v8 of L 0.15 um
# leaks about 0.036 nA per um at zero VSG, so 300 um leak past the budget.
test::case "comparator: a leaky follower takes the offset budget, a long one does not" {
    cellsizer::unitcell::use sky130 [file join tests cases tables sky130]
    set point [dict create process ss temp 125 vdd 1.98]
    set targets [dict create offset 10]
    foreach {w l over} {0.42 1.0 0 300 0.15 1} {
        set design [dict create m1 [cellsizer::comparator::device nmos 0.42 1.0] \
            m2 [cellsizer::comparator::device pmos $w $l]]
        set leak [cellsizer::comparator::leakage $point $design 1.2]
        set line [lindex [cellsizer::size::judge [list [cellsizer::size::measure leak \
            [expr {abs($leak)}] nA offset max $point]] $targets] 0]
        if {([dict get $line margin] < 0) != $over} {
            error "$w/$l um leaks $leak nA, margin [dict get $line margin]"
        }
    }
}
