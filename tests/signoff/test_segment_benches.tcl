# ----------------------------------------------------------------------------
# test_segment_benches.tcl   segment figures against the sign-off run
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval segment_benches {
    variable kits {}
    foreach name [cellsizer::kit::names] {
        if {[llength [dict get [cellsizer::kit::load $name] segment]]} {
            lappend kits $name
        }
    }
}

proc segment_benches::compare {kit {rows {}} {sizes {}}} {
    set loaded [cellsizer::kit::load $kit]
    if {$rows eq {}} {
        set rows [cellsizer::sizes::read_predictions [file join sizes ${kit}_predictions.txt]]
    }
    if {$sizes eq {}} {
        set sizes [cellsizer::sizes::read [file join sizes $kit.tcl]]
    }
    return [cellsizer::segproof::compare $loaded $sizes $rows [file join build signoff seg6_$kit]]
}

# Prediction rows with the rout rows multiplied
proc segment_benches::moved {kit factor} {
    set result {}
    foreach row [cellsizer::sizes::read_predictions [file join sizes ${kit}_predictions.txt]] {
        if {[dict get $row quantity] eq "rout"} {
            dict set row value [expr {$factor * [dict get $row value]}]
        }
        lappend result $row
    }
    return $result
}

foreach kit $segment_benches::kits {
    foreach kind {rout fullscale power} {
        test::case "segment $kit: $kind against the sign-off benches" {
            set result [dict get [segment_benches::compare $kit] $kind]
            puts "      [dict get $result text]"
            if {![dict get $result pass]} {
                error "outside the band"
            }
        }
    }
    foreach {factor label} {2.0 2 0.5 1/2} {
        test::case "segment $kit: rout predictions moved by $label fail" {
            if {[dict get [segment_benches::compare $kit [segment_benches::moved $kit $factor]] rout pass]} {
                error "passed when moved by $label"
            }
        }
    }

    # Cells of twice the width double the hand full scale and nearly double
    # the hand power, and both comparisons must fail.
    test::case "segment $kit: hand values of cells twice as wide fail" {
        set sizes [cellsizer::sizes::read [file join sizes $kit.tcl]]
        foreach name {M1A M1B} {
            lassign [dict get $sizes unit $name] word w l nf m
            dict set sizes unit $name [list $word [expr {2 * $w}] $l $nf $m]
        }
        set result [segment_benches::compare $kit {} $sizes]
        foreach kind {fullscale power} {
            if {[dict get $result $kind pass]} {
                error "$kind passed: [dict get $result $kind text]"
            }
        }
    }
}
