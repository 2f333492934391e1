# ----------------------------------------------------------------------------
# test_offset_scan.tcl   offset bench scan on modelled comparators
# ----------------------------------------------------------------------------

namespace eval offset_scan {
    variable folder  [file join build tests offset_scan]
    variable span    800.0
    variable ramp    1000.0
}

# Input difference I(CBUS) - I(CREF) in nA at a time in us
proc offset_scan::difference {time} {
    variable span
    variable ramp
    if {$time <= $ramp} {
        return [expr {-$span + 2 * $span * $time / $ramp}]
    }
    return [expr {$span - 2 * $span * ($time - $ramp) / $ramp}]
}

# Time in us of the rising and the falling crossing of a difference in nA
proc offset_scan::times {difference} {
    variable span
    variable ramp
    set rise [expr {($difference + $span) * $ramp / (2 * $span)}]
    return [list $rise [expr {2 * $ramp - $rise}]]
}

# Comparator that switches COUT where the difference, delayed by an RC of
# tau us, crosses a threshold in nA
proc offset_scan::model {threshold {tau 0}} {
    set lines [list \
        ".param vdd = 1.8" \
        "vcbus  cbus   0  dc 1.2" \
        "vcref  cref   0  dc 0.9" \
        "vibias ibias  0  dc 0.8" \
        "bdiff  diff   0  v = (i(vcref) - i(vcbus)) * 1e9"]
    if {$tau > 0} {
        lappend lines "rlag   diff   lag  1k" "clag   lag    0    ${tau}n"
    } else {
        lappend lines "rlag   diff   lag  1"
    }
    lappend lines "bcout  cout   0  v = 0.9 + 0.9 * tanh((v(lag) - $threshold) / 0.05)"
    return [join $lines \n]
}

# COUT from an initial level and a list of toggle times in us
proc offset_scan::wave {start toggles} {
    set level [expr {$start ? 1.8 : 0.0}]
    set points [list 0 $level]
    foreach time $toggles {
        lappend points [format %.4fu $time] $level
        set level [expr {$level > 0 ? 0.0 : 1.8}]
        lappend points [format %.4fu [expr {$time + 0.01}]] $level
    }
    return [join [list \
        ".param vdd = 1.8" \
        "vcbus  cbus   0  dc 1.2" \
        "vcref  cref   0  dc 0.9" \
        "vibias ibias  0  dc 0.8" \
        "vcout  cout   0  pwl([join $points { }])"] \n]
}

# Runs the bench with its comparator replaced by the given lines.
proc offset_scan::run {name dut} {
    variable folder
    set figures [test::bench benches/offset.sp [file join $folder $name.sp] $dut]
    set pattern {offset: flips at (\S+) nA rising and (\S+) nA falling}
    if {[regexp -line $pattern [dict get $figures output] -> rise fall]} {
        dict set figures rising $rise
        dict set figures falling $fall
    }
    return $figures
}

proc offset_scan::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key printed"
    }
    return [dict get $figures $key]
}

proc offset_scan::silent {figures} {
    if {[dict exists $figures offset_na]} {
        error "offset_na printed from a run that found no offset"
    }
}

# ---------------------------------------------------------------- cases

test::case "offset scan: threshold above zero" {
    set f [offset_scan::run above [offset_scan::model 100]]
    test::near offset_na [offset_scan::figure $f offset_na] 100.0 1.0
}

test::case "offset scan: threshold below zero" {
    set f [offset_scan::run below [offset_scan::model -250]]
    test::near offset_na [offset_scan::figure $f offset_na] -250.0 1.0
}

# A comparator 5 us late flips 8 nA after the ramp each way at 1.6 nA/us.
test::case "offset scan: a lag cancels between the two flips" {
    set f [offset_scan::run lag [offset_scan::model 50 5]]
    test::near offset_na [offset_scan::figure $f offset_na] 50.0 1.0
    test::near rising  [offset_scan::figure $f rising]  58.0 1.0
    test::near falling [offset_scan::figure $f falling] 42.0 1.0
}

test::case "offset scan: threshold just inside the span" {
    set f [offset_scan::run inside [offset_scan::model 795]]
    test::near offset_na [offset_scan::figure $f offset_na] 795.0 1.0
}

test::case "offset scan: threshold just past the span" {
    offset_scan::silent [offset_scan::run past [offset_scan::model 805]]
}

test::case "offset scan: threshold just past the negative span" {
    offset_scan::silent [offset_scan::run past_negative [offset_scan::model -805]]
}

test::case "offset scan: COUT never flips" {
    offset_scan::silent [offset_scan::run stuck_low [offset_scan::wave 0 {}]]
    offset_scan::silent [offset_scan::run stuck_high [offset_scan::wave 1 {}]]
}

test::case "offset scan: COUT flips up and stays" {
    set rise [lindex [offset_scan::times 100] 0]
    offset_scan::silent [offset_scan::run latched [offset_scan::wave 0 [list $rise]]]
}

# Each flip is the last crossing of its half, whether a glitch comes before
# or after the first crossing.
test::case "offset scan: glitch before the flips" {
    lassign [offset_scan::times 200] rise fall
    set toggles [list 300 310 $rise 1200 1210 $fall]
    set f [offset_scan::run glitch_before [offset_scan::wave 0 $toggles]]
    test::near rising  [offset_scan::figure $f rising]  200.0 1.0
    test::near falling [offset_scan::figure $f falling] 200.0 1.0
}

test::case "offset scan: glitch after the flips" {
    lassign [offset_scan::times -100] rise fall
    set toggles [list $rise 600 610 $fall 1900 1910]
    set f [offset_scan::run glitch_after [offset_scan::wave 0 $toggles]]
    test::near rising  [offset_scan::figure $f rising]  [offset_scan::difference 610] 1.0
    test::near falling [offset_scan::figure $f falling] [offset_scan::difference 1910] 1.0
}

test::case "offset scan: comparator missing from the deck" {
    offset_scan::silent [offset_scan::run missing ".param vdd = 1.8"]
}
