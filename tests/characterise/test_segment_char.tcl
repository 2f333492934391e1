# ----------------------------------------------------------------------------
# test_segment_char.tcl   characterisation figures of the segment
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval segment_char {
    variable folder [file join build signoff seg6_sky130_char.sim]
}

proc segment_char::results {{rows {}} {forms {}}} {
    variable folder
    set kit [cellsizer::kit::load sky130]
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    if {$rows eq {}} {
        set rows [cellsizer::sizes::read_predictions [file join sizes sky130_predictions.txt]]
    }
    set constants [cellsizer::constants::load sky130 [file join build constants]]
    set result [cellsizer::segproof::characterise $kit $sizes $rows $folder $constants \
        [file join build tables sky130]]
    if {$forms ne {}} {
        dict set result sigma [cellsizer::segproof::judge_sigma $forms \
            [cellsizer::icompproof::figures $folder mismatch unit_rel]]
    }
    return $result
}

# Prediction rows with the cal_error rows multiplied
proc segment_char::moved {factor} {
    set result {}
    foreach row [cellsizer::sizes::read_predictions [file join sizes sky130_predictions.txt]] {
        if {[dict get $row quantity] eq "cal_error"} {
            dict set row value [expr {$factor * [dict get $row value]}]
        }
        lappend result $row
    }
    return $result
}

foreach kind {sigma cal_error dnl} {
    test::case "characterise sky130: $kind against the characterisation runs" {
        set result [dict get [segment_char::results] $kind]
        puts "      [dict get $result text]"
        if {![dict get $result pass]} {
            error "outside the band"
        }
    }
}

test::miss "characterise sky130: cal_error predictions halved fail" \
    "the 2 nA floor of the band is above most predictions, so halved ones pass"

foreach {factor label} {2.0 "doubled" -1.0 "of the other sign" 0.5 "halved"} {
    test::case "characterise sky130: cal_error predictions $label fail" {
        if {[dict get [segment_char::results [segment_char::moved $factor]] cal_error pass]} {
            error "passed when $label"
        }
    }
}

# The factor-4 fault of the relation moves the thesis form to about 0.52 of
# itself.
test::case "characterise sky130: a thesis form without the factor 4 fails" {
    set kit [cellsizer::kit::load sky130]
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    set rows [cellsizer::sizes::read_predictions [file join sizes sky130_predictions.txt]]
    set constants [cellsizer::constants::load sky130 [file join build constants]]
    set forms [cellsizer::segproof::forms $kit $sizes $rows $constants [file join build tables sky130]]
    dict set forms thesis sigma [expr {0.52 * [dict get $forms thesis sigma]}]
    if {[dict get [segment_char::results {} $forms] sigma pass]} {
        error "passed without the factor 4"
    }
}
