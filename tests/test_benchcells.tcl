# ----------------------------------------------------------------------------
# test_benchcells.tcl   bench cells written from the sizes
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval benchcells_test {
    variable folder [file join build tests benchcells]
    variable cases  [file join tests cases benchcells]
    file delete -force $folder
    file mkdir $folder

    # entries of each subcircuit, by section
    variable entries {
        bench_bias       {bias {MR1A MR1B MR2 MC1A MC1B MP1 MP2 MCAS MCASB}}
        bench_cell       {unit {M1A M1B M2 M4 M5 M3A}}
        bench_reference  {bias {MQ1A MQ1B MQ2 M3R}}
    }
}

# A copy of the case sizes with the lines that match a pattern replaced,
# or dropped where the replacement is empty
proc benchcells_test::variant {name pattern replacement} {
    variable cases
    variable folder
    set lines {}
    foreach line [split [string trimright [test::contents [file join $cases sizes.tcl]] \n] \n] {
        if {[string match $pattern $line]} {
            if {$replacement ne {}} {
                lappend lines $replacement
            }
        } else {
            lappend lines $line
        }
    }
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Instance count of each entry name in each subcircuit of a written file
proc benchcells_test::counts {path} {
    set counts [dict create]
    set inside {}
    foreach line [split [test::contents $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside $name
            dict set counts $inside [dict create]
        } elseif {[string match .ends* $line]} {
            set inside {}
        } elseif {$inside ne {} && [regexp {^x(\w+?)(_\d+)?\s} $line -> entry index]} {
            # one instance a unit, or one instance of m units
            set units 1
            if {$index eq {} && [regexp {\sm=(\d+)$} $line -> m]} {
                set units $m
            }
            set entry [string toupper $entry]
            set count 0
            if {[dict exists $counts $inside $entry]} {
                set count [dict get $counts $inside $entry]
            }
            dict set counts $inside $entry [expr {$count + $units}]
        }
    }
    return $counts
}

# Writes the cells of a kit and checks every count against the sizes.
proc benchcells_test::check_counts {name sizes_path predictions out} {
    variable entries
    lassign [test::cli cells $name -sizes $sizes_path -predictions $predictions -out $out] status output
    if {$status} {
        error "cells $name failed: $output"
    }
    set sizes [cellsizer::sizes::read $sizes_path]
    set counts [counts $out]
    dict for {subcircuit group} $entries {
        lassign $group section names
        if {![dict exists $counts $subcircuit]} {
            error "$out holds no $subcircuit"
        }
        set want [dict create]
        foreach entry $names {
            if {[dict exists $sizes $section $entry]} {
                dict set want $entry [lindex [dict get $sizes $section $entry] 4]
            }
        }
        set got [dict get $counts $subcircuit]
        if {[lsort -stride 2 $got] ne [lsort -stride 2 $want]} {
            error "$subcircuit holds {$got}, the sizes give {$want}"
        }
    }
}

# The value of the settle row, read apart from the tool
proc benchcells_test::settle_row {path} {
    foreach line [split [test::contents $path] \n] {
        if {[lindex $line 0] eq "settle"} {
            return [lindex $line 4]
        }
    }
    error "$path holds no settle row"
}

proc benchcells_test::tsettle {path} {
    if {![regexp -line {^\.param tsettle = (\S+)$} [test::contents $path] -> value]} {
        error "$path holds no tsettle line"
    }
    return $value
}

# The command must fail with a message matching the pattern and leave no file.
proc benchcells_test::refused {pattern args} {
    variable folder
    set out [file join $folder refused.spice]
    file delete $out
    lassign [test::cli cells {*}$args -out $out] status output
    if {!$status} {
        error "cells [join $args] was not refused"
    }
    if {![string match $pattern $output]} {
        error "message '$output' does not match '$pattern'"
    }
    if {[file exists $out]} {
        error "cells [join $args] wrote $out"
    }
}

proc benchcells_test::line_of {path pattern} {
    set lines [split [test::contents $path] \n]
    return [expr {[lsearch -glob $lines $pattern] + 1}]
}

# ---------------------------------------------------------------- cells

test::case "bench cells: instances of the hand-made sizes equal each m" {
    set out [file join $benchcells_test::folder case.spice]
    benchcells_test::check_counts sky130 [file join $benchcells_test::cases sizes.tcl] \
        [file join $benchcells_test::cases predictions.txt] $out
    set text [test::contents $out]
    if {[regexp -line {^xmcasb_} $text] || ![regexp -line {^xmcas_1 vcas vcas vss vss } $text]} {
        error "MCAS is not drawn as one diode"
    }
}

foreach name {sky130 sg13g2} {
    test::case "bench cells: instances of the committed $name sizes equal each m" \
            [string map [list @K $name] {
        benchcells_test::check_counts @K [file join sizes @K.tcl] \
            [file join sizes @K_predictions.txt] [file join $benchcells_test::folder @K.spice]
    }]
}

test::case "bench cells: the cell brings V1 out and the bias joins IREF to VBN" {
    set out [file join $benchcells_test::folder case.spice]
    set text [test::contents $out]
    foreach pattern {
        {^\.subckt bench_bias iref vbn vcas vdd vss$}
        {^\.subckt bench_cell outp outn cbus v1 gp gn g3 vbn vcas vss$}
        {^\.subckt bench_reference cref g3 vbn vcas vss$}
        {^vjoin\s+iref\s+vbn\s+0$}
        {^xm1a_1 v1 vbn vss vss }
        {^xm3a_7 cbus g3 v2 vss }
        {^xm3r_13 cref g3 q2 vss }
        {^xmp2_15 vcas pd vdd vdd }
    } {
        if {![regexp -line $pattern $text]} {
            error "no line matches '$pattern'"
        }
    }
}

# ---------------------------------------------------------------- settling time

test::case "bench cells: tsettle from the settle row" {
    set out [file join $benchcells_test::folder case.spice]
    test::near tsettle [benchcells_test::tsettle $out] 2.5e-6 1e-15
    foreach name {sky130 sg13g2} {
        set row [benchcells_test::settle_row [file join sizes ${name}_predictions.txt]]
        set written [benchcells_test::tsettle [file join $benchcells_test::folder $name.spice]]
        test::near "$name tsettle" $written [expr {$row * 1e-6}] [expr {1e-6 * $row * 1e-5}]
    }
}

test::case "bench cells: the first lines name the command" {
    set out [file join $benchcells_test::folder sky130.spice]
    set lines [split [test::contents $out] \n]
    if {![string match "* cellsizer cells sky130 -sizes *" [lindex $lines 1]]} {
        error "line 2 is '[lindex $lines 1]'"
    }
}

# ---------------------------------------------------------------- refusals

test::case "bench cells: an unknown kit is refused" {
    benchcells_test::refused "*unknown kit 'nokit'*" nokit
}

test::case "bench cells: an unclosed sizes entry is refused with its file and line" {
    set path [benchcells_test::variant garbled {dict set sizes unit  M2 *} \
        "dict set sizes unit  M2    \{nfet    1.00   0.50  1   2"]
    set line [benchcells_test::line_of $path {dict set sizes unit  M2 *}]
    benchcells_test::refused "*garbled.tcl:$line: missing close-brace*" sky130 -sizes $path
}

test::case "bench cells: a width that is no number is refused with its file and line" {
    set path [benchcells_test::variant field {dict set sizes unit  M4 *} \
        "dict set sizes unit  M4    \{nfet    wide   0.15  1   5\}"]
    set line [benchcells_test::line_of $path {dict set sizes unit  M4 *}]
    benchcells_test::refused "*field.tcl:$line: unit M4 holds 'wide'*" sky130 -sizes $path
}

test::case "bench cells: a missing sizes file is refused" {
    benchcells_test::refused "*nothere.tcl: no such sizes file*" sky130 \
        -sizes [file join $benchcells_test::cases nothere.tcl]
}

test::case "bench cells: a missing entry is refused" {
    benchcells_test::refused "*missing.tcl: the sizes hold no unit M3A*" sky130 \
        -sizes [benchcells_test::variant missing {dict set sizes unit  M3A *} {}]
}

test::case "bench cells: predictions without a settle row are refused" {
    benchcells_test::refused "*nosettle.txt: no settle row*" sky130 \
        -predictions [file join $benchcells_test::cases nosettle.txt]
}
