# ----------------------------------------------------------------------------
# test_segment_benches.tcl   segment testbench figures on stand-in blocks
# ----------------------------------------------------------------------------

namespace eval segment_scan {
    variable folder [file join build tests segment_scan]
    variable swaps  [dict create build/benches/sky130/cells.spice \
                        tests/cases/benchcells/standin.spice]
    file delete -force $folder
    file mkdir $folder
}

# Runs a testbench with the segment replaced by the given lines, at 1.8 V
# and a vout_lo of 0.70 V
proc segment_scan::run {deck name lines} {
    variable folder
    variable swaps
    set dut [join [concat {".param vdd = 1.8" ".param vout_lo = 0.7" "riref iref 0 10k"} $lines] \n]
    return [test::bench $deck [file join $folder $name.sp] $dut $swaps]
}

proc segment_scan::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key printed: [string range [dict get $figures output] end-300 end]"
    }
    return [dict get $figures $key]
}

proc segment_scan::silent {figures keys} {
    foreach key $keys {
        if {[dict exists $figures $key]} {
            error "$key printed [dict get $figures $key]"
        }
    }
}

# ---------------------------------------------------------------- rout

# IOUTP sinks 16 uA at vout_lo and rises with a slope of 1/low below the
# knee and 1/high above it, the change spread over some 20 mV
proc segment_scan::cell {low high {knee 1.2} {unit 16u}} {
    return [list [format "bout outp 0 i = %s + (v(outp) - 0.7) / %s + 20m * ln(1 + exp((v(outp) - %g) / 20m)) * (1 / %s - 1 / %s)" \
        $unit $low $knee $high $low]]
}

proc segment_scan::rout {name lines} {
    return [run [file join benches rout.sp] rout_$name $lines]
}

test::case "segment scan: rout just past 10 MOhm either way is printed as it is" {
    foreach r {9.9 10.1} {
        set figures [segment_scan::rout r$r [segment_scan::cell ${r}meg ${r}meg]]
        test::near "rout of $r MOhm" [segment_scan::figure $figures rout_min_mohm] $r [expr {0.002 * $r}]
    }
}

# The grid takes the current between the solver's time steps, so a sharp
# knee that falls between them reads low in the step beside it (4.1 MOhm
# where 5 MOhm begins at a sharp knee), and the stand-in's knees are smooth.
test::case "segment scan: the least rout is found below and above the knee" {
    foreach {low high knee want} {20meg 5meg 1.2 5 5meg 20meg 0.9 5} {
        set figures [segment_scan::rout "knee$low" [segment_scan::cell $low $high $knee]]
        test::near "least rout" [segment_scan::figure $figures rout_min_mohm] $want 0.15
        set where [segment_scan::figure $figures rout_vout_v]
        if {$high eq "5meg" && $where < $knee} {
            error "the least of a cell softest above $knee V lies at $where V"
        }
        if {$low eq "5meg" && ($where < 0.7 || $where > $knee)} {
            error "the least of a cell softest below $knee V lies at $where V"
        }
    }
}

test::case "segment scan: a slope below vout_lo is left out" {
    # 1 MOhm below vout_lo and 20 MOhm above it
    set figures [segment_scan::rout below \
        {"bout outp 0 i = 16u + min(v(outp) - 0.7, 0) / 1meg + max(v(outp) - 0.7, 0) / 20meg"}]
    test::near "least rout" [segment_scan::figure $figures rout_min_mohm] 20 0.02
}

test::case "segment scan: a cell of no unit current or of no slope prints no rout" {
    foreach {name lines} [list \
        dead    {"bout outp 0 i = (v(outp) - 0.7) / 20meg"} \
        double  [segment_scan::cell 20meg 20meg 1.2 32u] \
        flat    {"bout outp 0 i = 16u"}] {
        set figures [segment_scan::rout $name $lines]
        segment_scan::silent $figures {rout_min_mohm rout_vout_v}
        if {![string match "*no figure printed*" [dict get $figures output]]} {
            error "$name: the deck gave no reason for printing nothing"
        }
    }
}

# ---------------------------------------------------------------- full scale

# The outputs follow D[0], which goes high with code 63: IOUTP sinks 1 uA at
# code 0 and 1.008 mA at code 63, IOUTN the other way round, and VDD feeds
# 50 uA of bias.
test::case "segment scan: full scale from both outputs and power by hand" {
    set figures [segment_scan::run [file join benches fullscale.sp] fullscale [list \
        "bp  outp  0  i = 1u + 1.007m * v(d0) / 1.8" \
        "bn  outn  0  i = 1.008m - 1.007m * v(d0) / 1.8" \
        "rb  vdd   0  36k"]]
    set values [regexp -all -inline {fs_ma = (\S+)} [dict get $figures output]]
    if {[llength $values] != 4} {
        error "fs_ma was printed [expr {[llength $values] / 2}] times, not twice"
    }
    foreach {whole value} $values {
        test::near fs_ma $value 1.007 1e-6
    }
    # 1.8 V times 50 uA of bias, 16 uA of IREF, 1.008 mA and 1 uA
    test::near power_mw [segment_scan::figure $figures power_mw] [expr {1.8 * 1.075}] 1e-5
}

test::case "segment scan: outputs that fall with the code give a negative full scale" {
    set figures [segment_scan::run [file join benches fullscale.sp] swapped [list \
        "bp  outp  0  i = 1.008m - 1.007m * v(d0) / 1.8" \
        "bn  outn  0  i = 1u + 1.007m * v(d0) / 1.8"]]
    if {[segment_scan::figure $figures fs_ma] >= 0} {
        error "a full scale that falls with the code reads [segment_scan::figure $figures fs_ma] mA"
    }
}

# ---------------------------------------------------------------- power-up

proc segment_scan::powerup {name lines} {
    return [run [file join benches sky130 powerup.sp] powerup_$name $lines]
}

test::case "segment scan: a current that settles from 5 us with 1 us settles near 9.6 us" {
    set figures [segment_scan::powerup settles \
        {"bp outp 0 i = 1.008m * (1 - exp(-max(time - 5u, 0) / 1u))"}]
    test::near powerup_us [segment_scan::figure $figures powerup_us] 9.6 0.6
    test::near powerup_final_ma [segment_scan::figure $figures powerup_final_ma] 1.008 1e-4
}

test::case "segment scan: a step just past and just inside 1 % at 15 us" {
    foreach {level want} {0.989 15 0.991 0} {
        set figures [segment_scan::powerup step$level \
            [list "bp outp 0 i = 1.008m * (1 - (1 - $level) * u(15u - time))"]]
        test::near "powerup at a step from $level" [segment_scan::figure $figures powerup_us] \
            $want 0.6
    }
}

test::case "segment scan: a dead bias, 32 units and a final just past 2 % give 41 us" {
    foreach {name lines} {
        dead      {"bp outp 0 i = 1n"}
        half      {"bp outp 0 i = 0.512m"}
        high      {"bp outp 0 i = 1.0292m"}
        low       {"bp outp 0 i = 0.9868m"}
    } {
        set figures [segment_scan::powerup $name $lines]
        test::near "powerup of a $name bias" [segment_scan::figure $figures powerup_us] 41 1e-9
    }
}

test::case "segment scan: a final just inside 2 % of 63 units of IREF settles" {
    foreach current {1.0272m 0.9888m} {
        set figures [segment_scan::powerup in$current [list "bp outp 0 i = $current"]]
        test::near "powerup at $current" [segment_scan::figure $figures powerup_us] 0 0.6
    }
}

# ---------------------------------------------------------------- transfer

# Stand-in outputs that step up one code a clock period, from the first
# code at the edge at 0.1 us up to code 63. The cell of the given index
# carries the given current, the others 16 uA.
proc segment_scan::steps {tcode index current {first 0}} {
    set code "min($first + floor((time - 0.1u) / $tcode), 63) * u(time - 0.1u)"
    set odd "($current - 16u) * u($code - $index - 0.5)"
    return [list \
        "bp  outp  0  i = 16u * $code + $odd" \
        "bn  outn  0  i = 16u * (63 - $code) + ($current - 16u) - $odd"]
}

proc segment_scan::values {figures key} {
    return [lmap {whole value} [regexp -all -inline "$key = (\\S+)" [dict get $figures output]] {set value}]
}

test::case "segment scan: a cell 10 % low gives its DNL at the code that adds it" {
    set figures [segment_scan::run [file join benches transfer.sp] transfer_low \
        [segment_scan::steps 0.2u 20 14.4u]]
    set dnls [segment_scan::values $figures dnl_abs_lsb]
    set cells [segment_scan::values $figures cell_ua]
    if {[llength $dnls] != 63 || [llength $cells] != 63} {
        error "[llength $dnls] DNL values and [llength $cells] cell currents, not 63 each"
    }
    set lsb [expr {(62 * 16.0 + 14.4) / 63}]
    test::near lsb_ua [segment_scan::figure $figures lsb_ua] $lsb 1e-4
    test::near "DNL at code 21" [lindex $dnls 20] [expr {1 - 14.4 / $lsb}] 1e-5
    test::near "DNL at code 22" [lindex $dnls 21] [expr {16 / $lsb - 1}] 1e-5
    test::near "cell 20" [lindex $cells 20] 14.4 1e-4
}

test::case "segment scan: DNL just inside and past 0.05 LSB is printed as it is" {
    # 0.05 LSB above a mean of 16.013 uA lies at 16.80 uA
    foreach current {16.79 16.81} {
        set figures [segment_scan::run [file join benches transfer.sp] transfer_$current \
            [segment_scan::steps 0.2u 40 ${current}u]]
        set lsb [expr {(62 * 16.0 + $current) / 63}]
        test::near "DNL of a cell of $current uA" [lindex [segment_scan::values $figures dnl_abs_lsb] 40] \
            [expr {$current / $lsb - 1}] 1e-5
    }
}

test::case "segment scan: a transfer run whose outputs carry no units prints no DNL" {
    set figures [segment_scan::run [file join benches transfer.sp] transfer_dead \
        {"bp outp 0 i = 1n" "bn outn 0 i = 1n"}]
    segment_scan::silent $figures {dnl_abs_lsb cell_ua lsb_ua}
    if {![string match "*no figure printed*" [dict get $figures output]]} {
        error "the deck gave no reason for printing nothing"
    }
}

# ---------------------------------------------------------------- mismatch

test::case "segment scan: unit_rel is the cell of code 32 over the mean of all 63" {
    foreach current {16.16 15.84} {
        set figures [segment_scan::run [file join benches mismatch.sp] mismatch_$current \
            [segment_scan::steps 0.5u 31 ${current}u 31]]
        set mean [expr {(62 * 16.0 + $current) / 63}]
        test::near "unit_rel of $current uA" [segment_scan::figure $figures unit_rel] \
            [expr {$current / $mean}] 1e-6
        test::near "unit_ua of $current uA" [segment_scan::figure $figures unit_ua] $current 1e-4
    }
}

test::case "segment scan: a mismatch run whose outputs carry no units prints nothing" {
    set figures [segment_scan::run [file join benches mismatch.sp] mismatch_dead \
        {"bp outp 0 i = 1n" "bn outn 0 i = 1n"}]
    segment_scan::silent $figures {unit_rel unit_ua mean_ua}
}

# ---------------------------------------------------------------- settling

# Each output moves by 1 mA after the step at 0.3 us with a time constant,
# so it settles to 0.1 % after the constant times ln(1000)
test::case "segment scan: settling of 10 and 20 ns time constants, either output" {
    foreach {taup taun} {10n 20n 20n 10n} {
        set figures [segment_scan::run [file join benches settling.sp] settle_$taup [list \
            "bp  outp  0  i = 1m * (1 - exp(-max(time - 0.3005u, 0) / $taup))" \
            "bn  outn  0  i = 1m * exp(-max(time - 0.3005u, 0) / $taun)"]]
        set values [segment_scan::values $figures settle_ns]
        set want [list [expr {6.9078 * [string trimright $taup n]}] [expr {6.9078 * [string trimright $taun n]}]]
        foreach value $values wanted $want {
            test::near settle_ns $value $wanted 2.0
        }
    }
}

# ---------------------------------------------------------------- calibrate

# A stand-in comparator that holds COUT on the wrong side while CRST is high
# and turns it the given delay after CRST falls, from the sign of the trim
# across 1 MOhm on CBUS, and cell currents in uA on c0 and c1. The stand-in
# cells give a T of 1 us, so CRST falls at 2.1005 us and 3.9005 us.
proc segment_scan::calibrate {name delay {sense "<"} {extra 0.002} {bus 0}} {
    set wrong "(v(xdut.cbus) $sense $bus ? 0 : 1.8)"
    set right "(v(xdut.cbus) $sense $bus ? 1.8 : 0)"
    set since "(time - (time < 3u ? 2.1005u : 3.9005u))"
    set lines [list \
        "rbus  xdut.cbus  base  1meg" \
        "vbase base  0  $bus" \
        "bx    cout  0  v = v(crst) > 0.9 ? $wrong : ($since > $delay ? $right : $wrong)" \
        "bc0   c0    0  v = 16 + $extra * (v(cal) > 0.9 ? 1 : 0)" \
        "bc1   c1    0  v = 16"]
    return [run [file join tests cases benchcells calibrate_standin.sp] calibrate_$name $lines]
}

# A decision reads the first time step after COUT turns, which lies within
# the 5 ns grid for the first 100 ns of a window and within the largest
# step of 20 ns after it.
proc segment_scan::decided {figures delay step} {
    foreach key {cal_pos_ns cal_neg_ns} {
        set value [segment_scan::figure $figures $key]
        if {$value < $delay - 0.01 || $value > $delay + $step + 0.01} {
            error "$key is $value ns for a turn at $delay ns"
        }
    }
}

test::case "segment scan: both signs decided after the delay, cal_error by hand" {
    foreach {extra want} {0.002 2.0 -0.003 -3.0} {
        set figures [segment_scan::calibrate delay$extra 14n < $extra]
        segment_scan::decided $figures 14 5
        test::near cal_diff_na [segment_scan::figure $figures cal_diff_na] $want 1e-3
        test::near cal_error_na [segment_scan::figure $figures cal_error_na] [expr {abs($want)}] 1e-3
    }
}

test::case "segment scan: a comparator that takes the wrong sign gives 601 ns both ways" {
    set figures [segment_scan::calibrate swapped 14n >]
    foreach key {cal_pos_ns cal_neg_ns} {
        test::near $key [segment_scan::figure $figures $key] 601 1e-9
    }
}

test::case "segment scan: decisions just inside and past 500 ns read at most one step late" {
    foreach delay {490 499 501} {
        segment_scan::decided [segment_scan::calibrate late$delay ${delay}n] $delay 20
    }
}

test::case "segment scan: CBUS beyond the supplies in a window prints nothing" {
    set figures [segment_scan::calibrate high 14n < 0.002 3.0]
    segment_scan::silent $figures {cal_error_na cal_diff_na cal_pos_ns cal_neg_ns}
}

test::case "segment scan: cal_error just inside and beyond 16 nA either way is printed as it is" {
    foreach extra {0.0159 0.0161 -0.0159 -0.0161} {
        set figures [segment_scan::calibrate edge$extra 14n < $extra]
        test::near "cal_diff_na of $extra uA" [segment_scan::figure $figures cal_diff_na] \
            [expr {1e3 * $extra}] 1e-3
        test::near "cal_error_na of $extra uA" [segment_scan::figure $figures cal_error_na] \
            [expr {abs(1e3 * $extra)}] 1e-3
    }
}
