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
