# ----------------------------------------------------------------------------
# test_mismatch.tcl   mismatch relation, INL, constants and their judgement
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval mismatch_test {
    variable cases  [file join tests cases constants]
    variable folder [file join build tests constants]
    file delete -force $folder
    file mkdir $folder
}

# A copy of the committed SKY130 constants with the first line that matches
# each pattern replaced by the given lines
proc mismatch_test::garble {name args} {
    variable cases
    variable folder
    set handle [open [file join $cases sky130.txt]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach {pattern text} $args {
        set index [lsearch -glob $lines $pattern]
        if {$index < 0} {
            error "no line matches '$pattern'"
        }
        set lines [lreplace $lines $index $index {*}$text]
    }
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name sky130.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return [file join $folder $name]
}

# Thresholds spread by +-d in the pattern + - + -, and current factors by
# +-e in the pattern + + - -, which is orthogonal to the first. The current
# falls by k per volt of threshold.
proc mismatch_test::synthetic {count d e k} {
    set vth {}
    set id {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index % 2 ? -$d : $d}]
        set b [expr {$index % 4 < 2 ? $e : -$e}]
        lappend vth [expr {0.5 + $x}]
        lappend id [expr {16e-6 * (1.0 - $k * $x + $b)}]
    }
    return [list $vth $id]
}

set mismatch_test::pair [dict create kit demo areas {} devices [dict create \
    nmos [dict create a_vt 5e-3 a_beta 1e-2] \
    pmos [dict create a_vt 8e-3 a_beta 0.0]]]

# ---------------------------------------------------------------- relation

# (1e-4 + 4 * 25e-6 / 0.0625) / (2 * 5 * 2) = 8.5e-5, so sigma/I = 9.2195e-3
test::case "mismatch: relation by hand at 5/2 and 0.25 V" {
    set sigma [cellsizer::mismatch::sigma $mismatch_test::pair nmos 5 2 0.25]
    test::near "sigma/I" $sigma 9.2195e-3 1e-7
}

# With no current-factor term, sigma/I * overdrive * sqrt(2 W L) / A_VT is
# the factor of the threshold term, which is sqrt(4).
test::case "mismatch: the threshold term carries the factor 4" {
    set sigma [cellsizer::mismatch::sigma $mismatch_test::pair pmos 4 2 0.3]
    test::near "factor" [expr {$sigma * 0.3 * sqrt(16.0) / 8e-3}] 2.0 1e-9
}

test::case "mismatch: sigma/I halves with four times the area" {
    set small [cellsizer::mismatch::sigma $mismatch_test::pair nmos 2 1 0.2]
    set large [cellsizer::mismatch::sigma $mismatch_test::pair nmos 4 2 0.2]
    test::near "ratio" [expr {$small / $large}] 2.0 1e-9
}

test::case "mismatch: overdrive at or below zero is refused" {
    test::raises "overdrive 0 V is not above zero" {
        cellsizer::mismatch::sigma $mismatch_test::pair nmos 5 2 0
    }
    test::raises "overdrive -0.1 V is not above zero" {
        cellsizer::mismatch::sigma $mismatch_test::pair nmos 5 2 -0.1
    }
    test::raises "overdrive 'x' is not a number" {
        cellsizer::mismatch::sigma $mismatch_test::pair nmos 5 2 x
    }
}

test::case "mismatch: unknown device and missing constant are refused" {
    test::raises "the constants hold no device 'nfet'*" {
        cellsizer::mismatch::sigma $mismatch_test::pair nfet 5 2 0.2
    }
    set broken [dict create devices [dict create nmos [dict create a_vt 5e-3]]]
    test::raises "the constants of nmos hold no a_beta" {
        cellsizer::mismatch::sigma $broken nmos 5 2 0.2
    }
    test::raises "W '0' is not a number above zero" {
        cellsizer::mismatch::sigma $mismatch_test::pair nmos 0 2 0.2
    }
    test::raises "L '' is not a number above zero" {
        cellsizer::mismatch::sigma $mismatch_test::pair nmos 5 {} 0.2
    }
}

# ---------------------------------------------------------------- INL

# The thesis example: sigma/I of 7.3e-3, 2^11 unit elements of 10 uA, about
# 9.9 uA of INL. Its LSB is 5 uA, so 9.9 uA is 2 LSB, or 10-bit accuracy.
test::case "inl: the thesis example gives 9.9 uA, about 10 bits" {
    set inl [cellsizer::mismatch::inl 7.3e-3 12]
    test::near "INL (uA)" [expr {$inl * 10.0}] 9.9 0.05
    test::near "bits" [expr {12 - log($inl * 10.0 / 5.0 / 0.5) / log(2)}] 10.0 0.05
}

test::case "inl: the command prints the thesis example" {
    lassign [test::cli inl 7.3e-3 12] status output
    if {$status || ![regexp {^inl = ([0-9.]+) unit currents} $output -> inl]} {
        error "cellsizer inl gave status $status: $output"
    }
    test::near "INL" $inl 0.9911 1e-4
}

test::case "inl: a segment of 6 bits at 0.8 %" {
    test::near "INL" [cellsizer::mismatch::inl 0.008 6] [expr {3 * sqrt(32) * 0.008}] 1e-12
}

test::case "inl: bad sigma and resolution are refused" {
    test::raises "sigma/I '0' is not a number above zero" {cellsizer::mismatch::inl 0 12}
    test::raises "sigma/I '-1e-3' is not*" {cellsizer::mismatch::inl -1e-3 12}
    test::raises "sigma/I '1%' is not*" {cellsizer::mismatch::inl 1% 12}
    test::raises "resolution '0' is not*" {cellsizer::mismatch::inl 1e-3 0}
    test::raises "resolution '1.5' is not*" {cellsizer::mismatch::inl 1e-3 1.5}
    foreach words {{inl} {inl 1e-3} {inl 1e-3 12 4} {inl x 12}} {
        lassign [test::cli {*}$words] status output
        if {!$status} {
            error "cellsizer $words passed: $output"
        }
    }
}

# ---------------------------------------------------------------- extraction

# 8 instances: the sample spread of +-d is d sqrt(8/7), and the residual
# of +-e after the straight-line fit is e sqrt(8/6).
test::case "constants: one shape from synthetic instances" {
    lassign [mismatch_test::synthetic 8 2e-3 3e-3 1.2] vth id
    set shape [cellsizer::constants::shape $vth $id 4 2]
    test::near "A_VT" [dict get $shape a_vt] [expr {2e-3 * sqrt(8.0 / 7) * 4}] 1e-12
    test::near "A_beta" [dict get $shape a_beta] [expr {3e-3 * sqrt(8.0 / 6) * 4}] 1e-12
    test::near "slope" [dict get $shape slope] -1.2 1e-9
}

test::case "constants: no current-factor spread gives A_beta of zero" {
    lassign [mismatch_test::synthetic 8 2e-3 0 1.2] vth id
    test::near "A_beta" [dict get [cellsizer::constants::shape $vth $id 4 2] a_beta] 0 1e-8
}

test::case "constants: a current that rises with the threshold is refused" {
    lassign [mismatch_test::synthetic 8 2e-3 1e-3 -1.2] vth id
    test::raises "*does not fall as its threshold rises" {
        cellsizer::constants::shape $vth $id 4 2
    }
}

test::case "constants: equal thresholds and too few instances are refused" {
    lassign [mismatch_test::synthetic 8 0 1e-3 1.2] vth id
    test::raises "*do not spread" {cellsizer::constants::shape $vth $id 4 2}
    test::raises "a shape needs 3 or more*" {cellsizer::constants::shape {0.5 0.6} {1e-6 2e-6} 4 2}
    test::raises "a shape needs 3 or more*" {cellsizer::constants::shape {0.5 0.6 0.7} {1e-6 2e-6} 4 2}
}

test::case "constants: the fit is the root mean square of the shapes" {
    set rows {}
    foreach {w l a_vt a_beta} {2 1 3e-3 1e-3  4 2 4e-3 0  8 4 5e-3 2e-3} {
        lappend rows [dict create device nmos w $w l $l a_vt $a_vt a_beta $a_beta count 10]
    }
    set fit [dict get [cellsizer::constants::fit $rows] nmos]
    test::near "A_VT" [dict get $fit a_vt] [expr {sqrt(50e-6 / 3)}] 1e-12
    test::near "A_beta" [dict get $fit a_beta] [expr {sqrt(5e-6 / 3)}] 1e-12
    test::near "count" [dict get $fit count] 30 0
    test::raises "the fit of nmos needs 3 or more gate areas" {
        cellsizer::constants::fit [lrange $rows 0 1]
    }
    # two shapes of one area count once
    set same [lreplace $rows 2 2 [dict create device nmos w 1 l 2 a_vt 5e-3 a_beta 0 count 10]]
    test::raises "*needs 3 or more gate areas" {cellsizer::constants::fit $same}
}

test::case "constants: the extraction never calls the prediction" {
    rename cellsizer::mismatch::sigma saved_sigma
    proc cellsizer::mismatch::sigma {args} {
        error "the prediction was called"
    }
    set failed [catch {
        lassign [mismatch_test::synthetic 8 2e-3 3e-3 1.2] vth id
        set rows {}
        foreach {w l} {2 1 4 2 8 4} {
            set row [cellsizer::constants::shape $vth $id $w $l]
            lappend rows [dict merge $row [dict create device nmos w $w l $l]]
        }
        cellsizer::constants::fit $rows
    } message]
    rename cellsizer::mismatch::sigma {}
    rename saved_sigma cellsizer::mismatch::sigma
    if {$failed} {
        error $message
    }
}

# ---------------------------------------------------------------- raw values

proc mismatch_test::plot {vectors} {
    return [list [dict create name op points 1 vectors $vectors]]
}

test::case "instances: currents and thresholds are read as magnitudes" {
    set kit [cellsizer::kit::load sky130]
    set groups [list [dict create type pmos count 2]]
    set name0 [cellsizer::raw::bare [cellsizer::kit::op $kit pmos a0_0 vth]]
    set name1 [cellsizer::raw::bare [cellsizer::kit::op $kit pmos a0_1 vth]]
    set plots [mismatch_test::plot [dict create vm0_0 -1.6e-5 vm0_1 -1.5e-5 \
        $name0 -0.9 $name1 -0.95]]
    set group [lindex [cellsizer::instances::read_plots $kit $groups $plots] 0]
    if {[dict get $group id] ne {1.6e-5 1.5e-5} || [dict get $group vth] ne {0.9 0.95}} {
        error "read $group"
    }
}

test::case "instances: a garbled run is refused" {
    set kit [cellsizer::kit::load sky130]
    set groups [list [dict create type nmos count 1]]
    set name [cellsizer::raw::bare [cellsizer::kit::op $kit nmos a0_0 vth]]
    test::raises "*holds no vector vm0_0" {
        cellsizer::instances::read_plots $kit $groups [mismatch_test::plot [dict create $name 0.5]]
    }
    test::raises "*holds no vector @m.xa0_0.*" {
        cellsizer::instances::read_plots $kit $groups [mismatch_test::plot [dict create vm0_0 1e-5]]
    }
    test::raises "*no finite current or threshold" {
        cellsizer::instances::read_plots $kit $groups \
            [mismatch_test::plot [dict create vm0_0 NaN $name 0.5]]
    }
    test::raises "*in the wrong direction" {
        cellsizer::instances::read_plots $kit $groups \
            [mismatch_test::plot [dict create vm0_0 -1e-5 $name 0.5]]
    }
    test::raises "the mismatch run wrote 2 plots, not 1" {
        set plots [mismatch_test::plot [dict create vm0_0 1e-5 $name 0.5]]
        cellsizer::instances::read_plots $kit $groups [concat $plots $plots]
    }
}

test::case "instances: bad seed, count and device are refused before a run" {
    set kit [cellsizer::kit::load sg13g2]
    set group [dict create type nmos w 2 l 1 vgs 1.2 vds 0.05 count 10]
    test::raises "seed '0' is not*" {cellsizer::instances::run $kit tt [list $group] 0 build/tests/x}
    test::raises "*needs 2 or more instances" {
        cellsizer::instances::run $kit tt [list [dict set group count 1]] 1 build/tests/x
    }
    test::raises "*no device 'nfet'*" {
        cellsizer::instances::run $kit tt [list [dict set group type nfet]] 1 build/tests/x
    }
    test::raises "an instance group has no vds" {
        cellsizer::instances::run $kit tt [list [dict remove $group vds]] 1 build/tests/x
    }
}

# ---------------------------------------------------------------- files

test::case "constants: the committed files load" {
    foreach name {sky130 sg13g2} {
        set constants [cellsizer::constants::load $name $mismatch_test::cases]
        if {[lsort [dict keys [dict get $constants devices]]] ne {nmos pmos}} {
            error "$name holds [dict keys [dict get $constants devices]]"
        }
        if {[llength [dict get $constants areas]] != 6} {
            error "$name holds [llength [dict get $constants areas]] shapes"
        }
    }
}

test::case "constants: missing and garbled files are refused" {
    test::raises "*no constants file*" {cellsizer::constants::load sky130 build/tests/none}
    set folder [mismatch_test::garble fields "fit *nmos*" {{fit nmos - - 750 4.9}}]
    test::raises "*sky130.txt:*: 6 fields, not 8" {cellsizer::constants::load sky130 $folder}
    set folder [mismatch_test::garble number "fit *nmos*" {{fit nmos - - 750 4.9x 0 -}}]
    test::raises "*sky130.txt:*: '4.9x' is not a number of 0 or more" {
        cellsizer::constants::load sky130 $folder
    }
    set folder [mismatch_test::garble row "fit *nmos*" {{fits nmos - - 750 4.9 0 -}}]
    test::raises "*sky130.txt:*: unknown row 'fits'" {cellsizer::constants::load sky130 $folder}
    set folder [mismatch_test::garble twice "fit *pmos*" {{fit nmos - - 750 4.9 0 -}}]
    test::raises "*a second fit of nmos" {cellsizer::constants::load sky130 $folder}
    set folder [mismatch_test::garble kit "# kit *" {{# kit      nokit}}]
    test::raises "*is not one of kit sky130" {cellsizer::constants::load sky130 $folder}
    set folder [mismatch_test::garble nofit "fit *nmos*" {} "fit *pmos*" {}]
    test::raises "*no fit row" {cellsizer::constants::load sky130 $folder}
}

# ---------------------------------------------------------------- judgement

test::case "proof: just inside and just past the 25 % band" {
    foreach {predicted pass} {1.2499 1 1.2501 0 0.7501 1 0.7499 0 1.0 1} {
        set verdict [cellsizer::proof::judge $predicted 1.0 0.25]
        if {[dict get $verdict pass] != $pass} {
            error "predicted $predicted against 1.0 gave pass [dict get $verdict pass]"
        }
    }
}

test::case "proof: the run must carry the wanted current within 10 %" {
    foreach mean {17.598e-6 14.402e-6 16e-6} {
        cellsizer::proof::on_current nmos $mean 16
    }
    foreach mean {17.602e-6 14.398e-6} {
        test::raises "nmos carries * uA on average, not 16 uA" {
            cellsizer::proof::on_current nmos $mean 16
        }
    }
}

test::case "proof: fewer than 10 instances are refused" {
    foreach command {constants sigma} {
        lassign [test::cli $command sg13g2 -instances 9] status output
        if {!$status || ![string match "*instances '9' is not*" $output]} {
            error "cellsizer $command -instances 9 gave status $status: $output"
        }
    }
}

test::case "proof: missing and garbled figures are refused" {
    test::raises "predicted sigma/I 'x' is not*" {cellsizer::proof::judge x 1.0 0.25}
    test::raises "simulated sigma/I '0' is not*" {cellsizer::proof::judge 1.0 0 0.25}
    test::raises "simulated sigma/I '' is not*" {cellsizer::proof::judge 1.0 {} 0.25}
}

proc mismatch_test::result {type ratio} {
    return [dict create type $type w 5 l 2 current 16 overdrive 0.2 predicted 0.01 \
        simulated [expr {0.01 / $ratio}] count 200 ratio $ratio pass [expr {abs($ratio - 1) <= 0.25}]]
}

test::case "proof: one point outside fails the report, in either order" {
    set good [mismatch_test::result nmos 1.05]
    set bad  [mismatch_test::result pmos 0.52]
    foreach results [list [list $good $bad] [list $bad $good]] {
        lassign [cellsizer::proof::report demo $results] passed text
        if {$passed || [lindex [split $text \n] end] ne "SIGMA FAIL"} {
            error "the report passed: $text"
        }
        if {![string match "*pmos*outside the 25 % band*" $text]} {
            error "the report does not name the point: $text"
        }
    }
    lassign [cellsizer::proof::report demo [list $good $good]] passed text
    if {!$passed || [lindex [split $text \n] end] ne "SIGMA PASS"} {
        error "the report failed: $text"
    }
    lassign [cellsizer::proof::report demo {}] passed text
    if {$passed} {
        error "an empty report passed"
    }
}

# Neither figure is 0.1, where 100 / x would equal 100 x.
test::case "proof: the report prints the compared figures in percent" {
    set points {nmos 0.00834 0.00791 pmos 0.0123 0.0149}
    set results {}
    foreach {type predicted simulated} $points {
        set verdict [cellsizer::proof::judge $predicted $simulated 0.25]
        lappend results [dict merge [dict create type $type w 5 l 2 current 16 overdrive 0.2 \
            predicted $predicted simulated $simulated count 200] $verdict]
    }
    lassign [cellsizer::proof::report demo $results] passed text
    set lines [lrange [split $text \n] 0 end-1]
    if {[llength $lines] != [llength $results]} {
        error "[llength $lines] point lines for [llength $results] points: $text"
    }

    # Three decimals are printed, so each figure is read within half a unit
    # of the last.
    set tolerance 5.1e-4
    foreach result $results line $lines {
        if {![regexp {^sigma demo (\w+) .*, predicted (\S+) %, simulated (\S+) % \((\d+)\
                instances\), ratio (\S+),} $line -> type predicted simulated count ratio]} {
            error "unreadable report line: $line"
        }
        if {$type ne [dict get $result type] || $count != [dict get $result count]} {
            error "the line of [dict get $result type] reads $type, $count instances: $line"
        }
        foreach {label got want} [list \
                predicted $predicted [expr {100 * [dict get $result predicted]}] \
                simulated $simulated [expr {100 * [dict get $result simulated]}] \
                ratio     $ratio     [dict get $result ratio]] {
            test::near "$type $label" $got $want $tolerance
        }
    }
}

test::case "proof: missing constants and unknown kit fail the command" {
    lassign [test::cli sigma sky130 -constants build/tests/none] status output
    if {!$status || ![string match "*no constants file*" $output]} {
        error "cellsizer sigma gave status $status: $output"
    }
    lassign [test::cli sigma nokit] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "cellsizer sigma nokit gave status $status: $output"
    }
}
