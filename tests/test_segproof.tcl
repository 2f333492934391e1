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

# ---------------------------------------------------------------- matching

# Sample runs whose unit_rel values are 1 plus the given deviations
proc segproof_test::samples {name deviations} {
    set logs {}
    set index 0
    foreach deviation $deviations {
        incr index
        lappend logs tt_sample_$index [format "unit_rel = %.8f\n" [expr {1.0 + $deviation}]]
    }
    return [cellsizer::icompproof::figures [segproof_test::runs $name mismatch $logs] mismatch unit_rel]
}

# Twenty samples at +d and twenty at -d have a sigma/mean of d * sqrt(40/39)
proc segproof_test::spread_of {d} {
    return [expr {$d * sqrt(40.0 / 39.0)}]
}

test::case "segproof: the spread of unit_rel is the sample sigma over the mean" {
    set deviations [concat [lrepeat 20 0.008] [lrepeat 20 -0.008]]
    set spread [cellsizer::segproof::spread unit_rel [segproof_test::samples even $deviations]]
    test::near "sigma/mean" [dict get $spread relative] [segproof_test::spread_of 0.008] 1e-12
    if {[dict get $spread count] != 40} {
        error "counted [dict get $spread count] samples"
    }
}

test::case "segproof: sigma/I just inside and outside 25 % of the thesis form passes and fails" {
    set measured [segproof_test::samples band [concat [lrepeat 20 0.008] [lrepeat 20 -0.008]]]
    set simulated [segproof_test::spread_of 0.008]
    foreach {factor pass} {1.249 1 1.251 0 0.751 1 0.749 0} {
        set forms [dict create thesis [dict create sigma [expr {$factor * $simulated}] overdrive 0.06] \
            gmid [dict create sigma $simulated overdrive 0.12]]
        set result [cellsizer::segproof::judge_sigma $forms $measured]
        if {[dict get $result pass] != $pass} {
            error "factor $factor gave pass [dict get $result pass]: [dict get $result text]"
        }
    }
}

test::case "segproof: the gm/ID form is printed and judges nothing" {
    set measured [segproof_test::samples gmid [concat [lrepeat 20 0.008] [lrepeat 20 -0.008]]]
    set simulated [segproof_test::spread_of 0.008]
    set forms [dict create thesis [dict create sigma $simulated overdrive 0.06] \
        gmid [dict create sigma [expr {3 * $simulated}] overdrive 0.12]]
    set result [cellsizer::segproof::judge_sigma $forms $measured]
    if {![dict get $result pass] || ![string match "*gm/ID form*ratio 3.000*" [dict get $result text]]} {
        error "[dict get $result pass]: [dict get $result text]"
    }
}

test::case "segproof: too few samples, two values a sample and no spread are refused" {
    test::raises "*9 samples, fewer than 10*" {
        cellsizer::segproof::spread unit_rel [segproof_test::samples few [lrepeat 9 0.01]]
    }
    set base [segproof_test::runs twice mismatch [list tt_sample_1 "unit_rel = 1.0\nunit_rel = 1.1\n"]]
    test::raises "*holds 2 values, not 1*" {
        cellsizer::segproof::spread unit_rel [cellsizer::icompproof::figures $base mismatch unit_rel]
    }
    test::raises "*the same in all 12 samples*" {
        cellsizer::segproof::spread unit_rel [segproof_test::samples flat [lrepeat 12 0.0]]
    }
}

test::case "segproof: the thesis form takes VGS - VT and the gm/ID form 2 ID/gm from the table" {
    set kit [cellsizer::kit::load sky130]
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    set rows [cellsizer::sizes::read_predictions [file join sizes sky130_predictions.txt]]
    set constants [cellsizer::constants::load sky130 [file join tests cases constants]]
    set forms [cellsizer::segproof::forms $kit $sizes $rows $constants [file join tests cases tables sky130]]
    set m1 [dict get [cellsizer::sizes::cell $kit $sizes] m1]
    foreach form {thesis gmid} {
        set overdrive [dict get $forms $form overdrive]
        set a_vt [dict get $constants devices nmos a_vt]
        set a_beta [dict get $constants devices nmos a_beta]
        set want [expr {sqrt(($a_beta ** 2 + 4 * $a_vt ** 2 / $overdrive ** 2) /
            (2 * [dict get $m1 w] * [dict get $m1 l]))}]
        test::near "$form sigma/I" [dict get $forms $form sigma] $want 1e-12
    }
    test::near "VGS - VT" [dict get $forms thesis overdrive] \
        [expr {[dict get $forms vgs] - [dict get $forms vth]}] 1e-12
}

# ---------------------------------------------------------------- calibration

proc segproof_test::cal {process temp vdd value} {
    return [dict create quantity cal_error process $process temp $temp vdd $vdd value $value unit nA at -]
}

test::case "segproof: cal_error just inside and outside its allowance, either way" {
    # 2 nA allowed below 6.67 nA of prediction, 30 % above it
    set rows [list [segproof_test::cal ss -40 1.62 -1.0] [segproof_test::cal ff 125 1.98 -10.0]]
    set good [list [segproof_test::point ff 125 1.98] -10.0]
    foreach {process temp vdd simulated pass} {
        ss -40 1.62 0.99 1   ss -40 1.62 1.01 0   ss -40 1.62 -2.99 1   ss -40 1.62 -3.01 0
        ff 125 1.98 -12.99 1 ff 125 1.98 -13.01 0 ff 125 1.98 -7.01 1   ff 125 1.98 -6.99 0
    } {
        set other [expr {$process eq "ss" ? $good : [list [segproof_test::point ss -40 1.62] -1.0]}]
        set bad [list [segproof_test::point $process $temp $vdd] $simulated]
        foreach measured [list [list $bad $other] [list $other $bad]] {
            set result [cellsizer::segproof::judge_cal $rows $measured]
            if {[dict get $result pass] != $pass} {
                error "$simulated nA at $process gave pass [dict get $result pass]: [dict get $result text]"
            }
        }
    }
}

test::case "segproof: calibrate points without a prediction are counted apart" {
    set rows [list [segproof_test::cal ss -40 1.62 -1.0]]
    set measured [list [list [segproof_test::point ss -40 1.62] -1.5] \
        [list [dict create process tt_temp_-40 temp {} vdd {}] 40.0]]
    set result [cellsizer::segproof::judge_cal $rows $measured]
    if {![dict get $result pass] || ![string match "*1 points without a prediction*" [dict get $result text]]} {
        error "[dict get $result pass]: [dict get $result text]"
    }
    test::raises "*holds no point that the predictions hold*" {
        cellsizer::segproof::judge_cal $rows [list [list [dict create process tt_temp_-40 temp {} vdd {}] 1.0]]
    }
    test::raises "*holds 2 values, not 1*" {
        cellsizer::segproof::judge_cal $rows [list [list [segproof_test::point ss -40 1.62] {1.0 2.0}]]
    }
}

# ---------------------------------------------------------------- transfer

test::case "segproof: the DNL of the worst code is found again by hand, either way round" {
    set currents [lrepeat 63 16.0]
    lset currents 20 14.4
    set lsb [expr {(62 * 16.0 + 14.4) / 63}]
    set dnls [lmap current $currents {expr {abs($current / $lsb - 1)}}]
    set result [cellsizer::segproof::judge_dnl $currents $dnls 16.0]
    if {![dict get $result pass] || [dict get $result code] != 21} {
        error "[dict get $result pass] at code [dict get $result code]: [dict get $result text]"
    }
    set reversed [lreverse $currents]
    set result [cellsizer::segproof::judge_dnl $reversed [lreverse $dnls] 16.0]
    if {![dict get $result pass] || [dict get $result code] != 43} {
        error "reversed: [dict get $result pass] at code [dict get $result code]"
    }
    foreach {shift pass} {0.00099 1 0.00101 0} {
        set moved $dnls
        lset moved 20 [expr {[lindex $dnls 20] + $shift}]
        if {[dict get [cellsizer::segproof::judge_dnl $currents $moved 16.0] pass] != $pass} {
            error "a printed DNL moved by $shift LSB gave pass [expr {!$pass}]"
        }
    }
}

test::case "segproof: an LSB just past 2 % of the hand unit fails" {
    set currents [lrepeat 63 16.0]
    set dnls [lrepeat 63 0.0]
    foreach {unit pass} {15.69 1 15.68 0 16.32 1 16.33 0} {
        if {[dict get [cellsizer::segproof::judge_dnl $currents $dnls $unit] pass] != $pass} {
            error "a hand unit of $unit uA gave pass [expr {!$pass}]"
        }
    }
}

test::case "segproof: a transfer run with a code missing is refused" {
    test::raises "*62 cell currents and 63 DNL values, not 63 each*" {
        cellsizer::segproof::judge_dnl [lrepeat 62 16.0] [lrepeat 63 0.0] 16.0
    }
}
