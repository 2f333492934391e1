# ----------------------------------------------------------------------------
# test_icomp_benches.tcl   comparator predictions against the sign-off run
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval icomp_benches {
    variable kinds {cbus cbus decision decide_neg recovery recover sigma offset_sigma}
}

# The decision-time estimate leaves out the wiring of the extracted SKY130
# comparator and the charge that the reset switch injects on both kits.
test::miss "icomp sky130: decision prediction against the sign-off benches" \
    "the estimate reads 0.21 of the slowest decide_neg of the extracted comparator"
test::miss "icomp sg13g2: decision prediction against the sign-off benches" \
    "the estimate reads 0.42 of the slowest decide_neg of the schematic"
test::miss "icomp sg13g2: decision prediction moved by 2 fails" \
    "the estimate reads 0.42 of the simulation, so twice it lands inside the band"

# Prediction rows of a kit with one quantity multiplied
proc icomp_benches::moved {rows quantity factor} {
    set result {}
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity} {
            dict set row value [expr {$factor * [dict get $row value]}]
        }
        lappend result $row
    }
    return $result
}

proc icomp_benches::rows {kit} {
    return [cellsizer::sizes::read_predictions [file join sizes ${kit}_predictions.txt]]
}

proc icomp_benches::folder {kit} {
    return [file join build signoff seg6_$kit]
}

foreach kit {sky130 sg13g2} {
    foreach {kind quantity} $icomp_benches::kinds {
        test::case "icomp $kit: $kind prediction against the sign-off benches" {
            set result [dict get [cellsizer::icompproof::compare [icomp_benches::rows $kit] \
                [icomp_benches::folder $kit]] $kind]
            puts "      [dict get $result text]"
            if {![dict get $result pass]} {
                error "outside the band"
            }
        }
        foreach {factor label} {2.0 2 0.5 1/2} {
            test::case "icomp $kit: $kind prediction moved by $label fails" {
                set rows [icomp_benches::moved [icomp_benches::rows $kit] $quantity $factor]
                if {[dict get [cellsizer::icompproof::compare $rows [icomp_benches::folder $kit]] \
                        $kind pass]} {
                    error "passed when moved by $label"
                }
            }
        }
    }
}
