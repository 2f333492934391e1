# ----------------------------------------------------------------------------
# test_change_scan.tcl   cell-change testbench scan on driven waveforms
# ----------------------------------------------------------------------------

namespace eval change_scan {
    variable folder   [file join build tests change_scan]
    variable deck     [file join benches sky130 change.sp]
    variable swaps    [dict create build/benches/sky130/cells.spice \
                           tests/cases/benchcells/standin.spice]
    variable high     1.8

    # releases and cell connections in ns, with the stand-in T of 1 us
    variable release  {2100.5 4000.5}
    variable joined   {1100.5 3000.5}
}

proc change_scan::wave {start toggles} {
    variable high
    return [test::wave $start $toggles $high]
}

# CBUS at 1.2 V with a list of excursions in time order, each a start in
# ns, a level and a length in ns
proc change_scan::cbus {args} {
    set points [list 0 1.2]
    foreach {time level length} $args {
        lappend points [format %.4fn $time] 1.2 [format %.4fn [expr {$time + 1}]] $level
        lappend points [format %.4fn [expr {$time + $length}]] $level
        lappend points [format %.4fn [expr {$time + $length + 1}]] 1.2
    }
    return "pwl([join $points { }])"
}

# Runs the testbench with its comparator replaced by driven nodes.
proc change_scan::run {name cout {cbus "dc 1.2"} {dut {}}} {
    variable folder
    variable deck
    variable swaps
    if {$dut eq {}} {
        set dut [join [list \
            ".param vdd = 1.8" \
            ".param vout_lo = 0.7" \
            "vcout  cout   0  $cout" \
            "vcbus  cbus   0  $cbus" \
            "vcref  cref   0  dc 0.9" \
            "vibias ibias  0  dc 0.8"] \n]
    }
    return [test::bench $deck [file join $folder $name.sp] $dut $swaps]
}

proc change_scan::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key printed"
    }
    return [dict get $figures $key]
}

proc change_scan::decisions {figures want tolerance} {
    foreach key {change_pos_ns change_neg_ns} value $want {
        test::near $key [figure $figures $key] $value $tolerance
    }
}

proc change_scan::silent {figures} {
    foreach key {change_pos_ns change_neg_ns recover_ns} {
        if {[dict exists $figures $key]} {
            error "$key printed from a deck that cannot run"
        }
    }
}

# CBUS out of range: the deck ran and said why it printed nothing
proc change_scan::refused {figures} {
    silent $figures
    if {![string match "*CBUS spans * no figure printed*" [dict get $figures output]]} {
        error "the deck gave no reason for printing nothing"
    }
}

# ---------------------------------------------------------------- decisions

# The window after the first change wants COUT high, after the second low.
lassign $change_scan::release r1 r2
lassign $change_scan::joined j1 j2

test::case "change scan: settles to correct in both windows" {
    set f [change_scan::run settle [change_scan::wave 0 [list [expr {$r1 + 200}] [expr {$r2 + 150}]]]]
    change_scan::decisions $f {200 150} 1.0
}

test::case "change scan: correct from release gives 0" {
    set f [change_scan::run steady [change_scan::wave 1 [list 3000]]]
    change_scan::decisions $f {0 0} 0.01
}

test::case "change scan: correct at release, then flips wrong" {
    set f [change_scan::run flip [change_scan::wave 1 [list [expr {$r1 + 300}] [expr {$r2 + 300}]]]]
    change_scan::decisions $f {601 601} 0.01
}

test::case "change scan: correct 1 ns before and 1 ns after the window ends" {
    set f [change_scan::run late [change_scan::wave 0 [list [expr {$r1 + 599}] [expr {$r2 + 599}]]]]
    change_scan::decisions $f {599 599} 1.0
    set f [change_scan::run missed [change_scan::wave 0 [list [expr {$r1 + 601}] [expr {$r2 + 601}]]]]
    change_scan::decisions $f {601 601} 0.01
}

test::case "change scan: the release follows T from the sizes" {
    # A COUT that turns right 100 ns after a release placed by a retyped T
    # of 4 us would be wrong at the releases of the stand-in T of 1 us.
    set f [change_scan::run stand_in [change_scan::wave 0 [list [expr {$r1 + 100}] [expr {$r2 + 100}]]]]
    change_scan::decisions $f {100 100} 1.0
}

# ---------------------------------------------------------------- recovery

test::case "change scan: recovery of the slower change, in both orders" {
    set cbus [change_scan::cbus [expr {$j1 - 50}] 0.0 800 [expr {$j2 - 50}] 0.0 500]
    set f [change_scan::run recover_first [change_scan::wave 1 [list 3000]] $cbus]
    test::near recover_ns [change_scan::figure $f recover_ns] 751 1.0
    set cbus [change_scan::cbus [expr {$j1 - 50}] 0.0 500 [expr {$j2 - 50}] 0.0 900]
    set f [change_scan::run recover_second [change_scan::wave 1 [list 3000]] $cbus]
    test::near recover_ns [change_scan::figure $f recover_ns] 851 1.0
}

test::case "change scan: CBUS 9 mV off counts as settled, 11 mV off does not" {
    set cbus [change_scan::cbus [expr {$j1 + 200}] 1.209 300 [expr {$j2 + 300}] 1.211 100]
    set f [change_scan::run recover_band [change_scan::wave 1 [list 3000]] $cbus]
    test::near recover_ns [change_scan::figure $f recover_ns] 401 1.0
}

test::case "change scan: CBUS that never moves recovers at once" {
    set f [change_scan::run recover_none [change_scan::wave 1 [list 3000]]]
    test::near recover_ns [change_scan::figure $f recover_ns] 0.0 0.01
}

# ---------------------------------------------------------------- CBUS

test::case "change scan: CBUS out of range while CRST is high is not judged" {
    set cbus [change_scan::cbus [expr {$j1 + 10}] -6.9 200 [expr {$j2 + 10}] 3.0 200]
    set f [change_scan::run outside [change_scan::wave 1 [list 3000]] $cbus]
    change_scan::decisions $f {0 0} 0.01
}

test::case "change scan: CBUS 10 mV inside the supply range in a window" {
    set cbus [change_scan::cbus [expr {$r1 + 100}] -0.49 10 [expr {$r2 + 100}] 2.29 10]
    set f [change_scan::run inside [change_scan::wave 1 [list 3000]] $cbus]
    change_scan::decisions $f {0 0} 0.01
}

test::case "change scan: CBUS 10 mV below and above the supply range in a window" {
    set cbus [change_scan::cbus [expr {$r1 + 100}] -0.51 10]
    change_scan::refused [change_scan::run below [change_scan::wave 1 [list 3000]] $cbus]
    set cbus [change_scan::cbus [expr {$r2 + 100}] 2.31 10]
    change_scan::refused [change_scan::run above [change_scan::wave 1 [list 3000]] $cbus]
}

# ---------------------------------------------------------------- faults

test::case "change scan: missing or garbled comparator prints no figure" {
    change_scan::silent [change_scan::run nodut {} {} [join [list \
        ".param vdd = 1.8" \
        ".param vout_lo = 0.7" \
        "xdut ibias cbus cref crst cout vdd 0 missing_icomp"] \n]]
    change_scan::silent [change_scan::run garbled {} {} [join [list \
        ".param vdd = 1.8" \
        ".param vout_lo = 0.7" \
        ".subckt icomp ibias cbus cref crst cout vdd vss" \
        "mbroken cout vss vss vss no_such_model w=1u l=1u" \
        ".ends" \
        "xdut ibias cbus cref crst cout vdd 0 icomp"] \n]]
}

test::case "change scan: each kit deck reads its own cells and the common body" {
    foreach name {sky130 sg13g2} {
        set handle [open [file join benches $name change.sp]]
        set text [read $handle]
        close $handle
        set includes [regexp -all -inline -line {^\.include\s+\S+$} $text]
        set want [list ".include \$ROOT/build/benches/$name/cells.spice" \
            ".include \$ROOT/benches/change.inc"]
        if {$includes ne $want} {
            error "$name deck includes [join $includes {, }]"
        }
    }
}
