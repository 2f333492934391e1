# ----------------------------------------------------------------------------
# test_segproof.tcl   segment comparisons on hand-written runs
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval segproof_test {
    variable folder [file join build tests segproof]
    file delete -force $folder
    file mkdir $folder
}

# A sign-off folder with one run log a point, each holding the given lines
proc segproof_test::runs {name bench logs} {
    variable folder
    set base [file join $folder $name]
    file delete -force $base
    foreach {point text} $logs {
        test::store [file join $base spec $bench $point run.log] $text
    }
    return $base
}

proc segproof_test::row {quantity process temp vdd value} {
    return [dict create quantity $quantity process $process temp $temp vdd $vdd value $value unit MOhm at 0.70]
}

proc segproof_test::point {process temp vdd} {
    return [dict create process $process temp $temp vdd $vdd]
}

# ---------------------------------------------------------------- hand values

test::case "segproof: full scale by hand is 63 units of IREF on the committed sizes" {
    set kit [cellsizer::kit::load sky130]
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    test::near "full scale" [cellsizer::segproof::hand_fullscale $kit $sizes] 1.008 1e-9
}

test::case "segproof: a cell 10 % narrower moves the hand full scale by 10 %" {
    set kit [cellsizer::kit::load sky130]
    set path [test::edited [file join sizes sky130.tcl] [file join $segproof_test::folder narrow.tcl] \
        "dict set sizes unit  M1A   \{nfet    4.27" "dict set sizes unit  M1A   \{nfet    3.843"]
    test::edited $path $path "dict set sizes unit  M1B   \{nfet    4.27" "dict set sizes unit  M1B   \{nfet    3.843"
    set sizes [cellsizer::sizes::read $path]
    test::near "full scale" [cellsizer::segproof::hand_fullscale $kit $sizes] [expr {0.9 * 1.008}] 1e-9
}

# 16 uA each for IREF, the copy unit and the VCAS leg, 10.72 / 42.84 of the
# copy for the comparator bias, and 1 + 1/8 of that inside the comparator
test::case "segproof: the hand currents and power on the committed sizes" {
    set kit [cellsizer::kit::load sky130]
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    set currents [cellsizer::segproof::hand_currents $kit $sizes]
    set ibias [expr {16e-6 * 10.72 / 42.84}]
    foreach {part want} [list cells 1.008e-3 iref 16e-6 copy 16e-6 vcas 16e-6 ibias $ibias \
            comparator [expr {1.125 * $ibias}]] {
        test::near $part [dict get $currents $part] $want 1e-12
    }
    set total [expr {1.008e-3 + 48e-6 + 2.125 * $ibias}]
    test::near power [cellsizer::segproof::hand_power $kit $sizes 1.62] [expr {1.62 * $total * 1e3}] 1e-9
}

# ---------------------------------------------------------------- run logs

test::case "segproof: every value of a figure is read from every run" {
    set base [segproof_test::runs read fullscale [list \
        ss_temp_-40_vdd_1.62 "fs_ma = 1.001\nfs_ma = 1.002\npower_mw = 1.7\n" \
        ff_temp_125_vdd_1.98 "fs_ma = 1.003\nfs_ma = 1.004\n"]]
    set found [cellsizer::icompproof::figures $base fullscale fs_ma]
    set values [lmap entry $found {lindex $entry 1}]
    if {$values ne {{1.003 1.004} {1.001 1.002}}} {
        error "read $values"
    }
}

test::case "segproof: a missing bench, log or figure and a garbled figure are refused" {
    test::raises "*no runs of the rout bench*" {
        cellsizer::icompproof::figures [file join $segproof_test::folder nothing] rout rout_min_mohm
    }
    set base [segproof_test::runs nolog rout {}]
    file mkdir [file join $base spec rout tt_temp_27_vdd_1.8]
    test::raises "*no run log*" {cellsizer::icompproof::figures $base rout rout_min_mohm}
    set base [segproof_test::runs nofigure rout [list tt_temp_27_vdd_1.8 "rout_vout_v = 0.7\n"]]
    test::raises "*no rout_min_mohm printed*" {cellsizer::icompproof::figures $base rout rout_min_mohm}
    set base [segproof_test::runs garbled rout [list tt_temp_27_vdd_1.8 "rout_min_mohm = 1.2.3\n"]]
    test::raises "*run.log:1: rout_min_mohm is '1.2.3', no number*" {
        cellsizer::icompproof::figures $base rout rout_min_mohm
    }
}

# ---------------------------------------------------------------- rout

test::case "segproof: rout just inside 25 % passes and just outside fails, either way" {
    set rows [list [segproof_test::row rout ss -40 1.62 10.0] [segproof_test::row rout ff 125 1.98 20.0]]
    set good [list [segproof_test::point ff 125 1.98] 20.0]
    foreach {simulated pass} {8.05 1 7.95 0 13.3 1 13.4 0} {
        set bad [list [segproof_test::point ss -40 1.62] $simulated]
        foreach measured [list [list $bad $good] [list $good $bad]] {
            set result [cellsizer::segproof::judge_rout $rows $measured]
            if {[dict get $result pass] != $pass} {
                error "simulated $simulated MOhm gave pass [dict get $result pass]: [dict get $result text]"
            }
        }
    }
}

test::case "segproof: a rout point without a prediction or with two values is refused" {
    set rows [list [segproof_test::row rout ss -40 1.62 10.0]]
    test::raises "*no rout at tt, 27 C, 1.80 V*" {
        cellsizer::segproof::judge_rout $rows [list [list [segproof_test::point tt 27 1.8] 10.0]]
    }
    test::raises "*holds 2 values, not 1*" {
        cellsizer::segproof::judge_rout $rows [list [list [segproof_test::point ss -40 1.62] {10.0 11.0}]]
    }
}

# ---------------------------------------------------------------- hand bands

test::case "segproof: a hand comparison just inside and outside its band, either way" {
    set hand [list apply {{point} {return 1.0}}]
    set far [segproof_test::point ff 125 1.98]
    set near [segproof_test::point ss -40 1.62]
    foreach {value pass} {1.019 1 1.021 0 0.981 1 0.979 0} {
        foreach measured [list [list [list $far [list $value 1.0]] [list $near 1.001]] \
                [list [list $near 1.001] [list $far [list 1.0 $value]]]] {
            set result [cellsizer::segproof::judge_hand "full scale" mA $measured $hand 0.02]
            if {[dict get $result pass] != $pass} {
                error "$value gave pass [dict get $result pass]: [dict get $result text]"
            }
            if {abs([dict get $result simulated] - $value) > 1e-12} {
                error "$value: the farthest figure shown is [dict get $result simulated]"
            }
        }
    }
    test::raises "*power: no figure*" {cellsizer::segproof::judge_hand power mW {} $hand 0.1}
}
