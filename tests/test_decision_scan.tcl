# ----------------------------------------------------------------------------
# test_decision_scan.tcl   decision bench scan on driven COUT waveforms
# ----------------------------------------------------------------------------

namespace eval decision_scan {
    variable folder  [file join build tests decision_scan]
    variable release {1000.5 2800.5}
    variable high    1.8
}

proc decision_scan::wave {start toggles} {
    variable high
    return [test::wave $start $toggles $high]
}

# Runs the bench with its comparator replaced by driven nodes.
proc decision_scan::run {name cout {cbus "dc 1.2"} {dut {}}} {
    variable folder
    if {$dut eq {}} {
        set dut [join [list \
            ".param vdd = 1.8" \
            "vcout  cout   0  $cout" \
            "vcbus  cbus   0  $cbus" \
            "vcref  cref   0  dc 0.9" \
            "vibias ibias  0  dc 0.8"] \n]
    }
    return [test::bench benches/decision.sp [file join $folder $name.sp] $dut]
}

proc decision_scan::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key printed"
    }
    return [dict get $figures $key]
}

proc decision_scan::silent {figures} {
    foreach key {decide_pos_ns decide_neg_ns cbus_v} {
        if {[dict exists $figures $key]} {
            error "$key printed from a deck that cannot run"
        }
    }
}

# ---------------------------------------------------------------- cases

# Positive window wants COUT high, negative window wants it low.
lassign $decision_scan::release r1 r2

test::case "decision scan: settles to correct in both windows" {
    set f [decision_scan::run settle [decision_scan::wave 0 [list [expr {$r1 + 200}] [expr {$r2 + 150}]]]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 200.0 1.0
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 150.0 1.0
}

test::case "decision scan: correct from release gives 0" {
    set f [decision_scan::run steady [decision_scan::wave 1 [list 1900]]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 0.0 0.01
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 0.0 0.01
}

test::case "decision scan: correct at release, then flips wrong" {
    set toggles [list [expr {$r1 + 300}] [expr {$r2 + 300}]]
    set f [decision_scan::run flip [decision_scan::wave 1 $toggles]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 601 0.01
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 601 0.01
}

test::case "decision scan: correct 1 ns before the window ends" {
    set toggles [list [expr {$r1 + 599}] [expr {$r2 + 599}]]
    set f [decision_scan::run late [decision_scan::wave 0 $toggles]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 599.0 1.0
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 599.0 1.0
}

test::case "decision scan: correct 1 ns after the window ends" {
    set toggles [list [expr {$r1 + 601}] [expr {$r2 + 601}]]
    set f [decision_scan::run missed [decision_scan::wave 0 $toggles]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 601 0.01
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 601 0.01
}

test::case "decision scan: long then short wrong pulse" {
    set toggles [list [expr {$r1 + 100}] [expr {$r1 + 250}] [expr {$r1 + 300}] \
                      [expr {$r2 + 100}] [expr {$r2 + 250}] [expr {$r2 + 300}]]
    set f [decision_scan::run longshort [decision_scan::wave 0 $toggles]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 300.0 1.0
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 300.0 1.0
}

test::case "decision scan: short then long wrong pulse" {
    set toggles [list [expr {$r1 + 20}] [expr {$r1 + 200}] [expr {$r1 + 350}] \
                      [expr {$r2 + 20}] [expr {$r2 + 200}] [expr {$r2 + 350}]]
    set f [decision_scan::run shortlong [decision_scan::wave 0 $toggles]]
    test::near decide_pos_ns [decision_scan::figure $f decide_pos_ns] 350.0 1.0
    test::near decide_neg_ns [decision_scan::figure $f decide_neg_ns] 350.0 1.0
}

test::case "decision scan: lowest CBUS, deep dip first" {
    set cbus "pwl(0 1.2 1.1u 1.2 1.11u 0.6 1.12u 1.2 2.9u 1.2 2.91u 0.8 2.92u 1.2)"
    set f [decision_scan::run dipfirst [decision_scan::wave 1 [list 1900]] $cbus]
    test::near cbus_v [decision_scan::figure $f cbus_v] 0.6 0.001
}

test::case "decision scan: lowest CBUS, deep dip last" {
    set cbus "pwl(0 1.2 1.1u 1.2 1.11u 0.8 1.12u 1.2 2.9u 1.2 2.91u 0.6 2.92u 1.2)"
    set f [decision_scan::run diplast [decision_scan::wave 1 [list 1900]] $cbus]
    test::near cbus_v [decision_scan::figure $f cbus_v] 0.6 0.001
}

test::case "decision scan: CBUS outside the windows is not judged" {
    set cbus "pwl(0 1.2 500n 1.2 510n -6.9 520n 1.2 1.1u 1.2 1.11u 0.9 1.12u 1.2 2.0u 1.2 2.01u 3.0 2.02u 1.2)"
    set f [decision_scan::run outside [decision_scan::wave 1 [list 1900]] $cbus]
    test::near cbus_v [decision_scan::figure $f cbus_v] 0.9 0.001
}

test::case "decision scan: CBUS 10 mV inside the supply range" {
    set cbus "pwl(0 1.2 1.1u 1.2 1.11u -0.49 1.12u 1.2 2.9u 1.2 2.91u 2.29 2.92u 1.2)"
    set f [decision_scan::run inside [decision_scan::wave 1 [list 1900]] $cbus]
    test::near cbus_v [decision_scan::figure $f cbus_v] -0.49 0.001
}

test::case "decision scan: CBUS 10 mV below the supply range" {
    set cbus "pwl(0 1.2 1.1u 1.2 1.11u -0.51 1.12u 1.2)"
    decision_scan::silent [decision_scan::run below [decision_scan::wave 1 [list 1900]] $cbus]
}

test::case "decision scan: CBUS 10 mV above the supply range" {
    set cbus "pwl(0 1.2 2.9u 1.2 2.91u 2.31 2.92u 1.2)"
    decision_scan::silent [decision_scan::run above [decision_scan::wave 1 [list 1900]] $cbus]
}

test::case "decision scan: missing comparator prints no figure" {
    decision_scan::silent [decision_scan::run nodut {} {} \
        ".param vdd = 1.8\nxdut ibias cbus cref crst cout vdd 0 missing_icomp"]
}

# A body that leaves CBUS open was caught only by the testbench capacitor on
# CBUS, which ran the node far below VSS. Without it ngspice holds the open
# node at -16 uV, inside the supply range, and the scan prints decide_pos_ns
# of 601 ns, which fails its row but is a figure all the same.
test::miss "decision scan: garbled comparator body prints no figure" \
    "an open CBUS without the testbench capacitor rests inside the supply range"

test::case "decision scan: garbled comparator body prints no figure" {
    decision_scan::silent [decision_scan::run garbled {} {} [join [list \
        ".param vdd = 1.8" \
        ".subckt icomp ibias cbus cref crst cout vdd vss" \
        "vbroken cout vss pwl(0 0 1u" \
        ".ends" \
        "xdut ibias cbus cref crst cout vdd 0 icomp"] \n]]
}
