# ----------------------------------------------------------------------------
# test_decoder.tcl   decoder and slice logic check of the segment
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval decoder_test {
    variable folder  [file join build tests decoder]
    variable netlist [file join build netlist sky130 seg6.spice]
    variable tables  {}
    file delete -force $folder
    file mkdir $folder
}

# The tables of the built netlist, simulated once
proc decoder_test::tables {} {
    variable folder
    variable netlist
    variable tables
    if {$tables eq {}} {
        set kit [cellsizer::kit::load sky130]
        set cells [cellsizer::decode::subckts $netlist]
        set tables [dict create cells $cells \
            decoder [cellsizer::decode::decoder_table $kit $cells $netlist [file join $folder decoder]] \
            slice [cellsizer::decode::slice_table $kit $cells $netlist [file join $folder slice]]]
    }
    return $tables
}

# The faults of the built tables with the wiring of an edited netlist
proc decoder_test::judge_copy {name old new} {
    variable folder
    variable netlist
    set path [test::edited $netlist [file join $folder $name.spice] $old $new]
    set cells [cellsizer::decode::subckts $path]
    set tables [tables]
    return [cellsizer::decode::judge [dict get $tables decoder] [dict get $tables slice] \
        [cellsizer::decode::wiring $cells $path]]
}

proc decoder_test::expect {faults pattern} {
    if {![llength $faults]} {
        error "no fault was found"
    }
    if {[lsearch -glob $faults $pattern] < 0} {
        error "no fault matches '$pattern': [lindex $faults 0]"
    }
}

# ---------------------------------------------------------------- clean

test::case "decoder: the built segment turns on its cells in order and selects each" {
    set tables [decoder_test::tables]
    set cells [dict get $tables cells]
    set faults [cellsizer::decode::judge [dict get $tables decoder] [dict get $tables slice] \
        [cellsizer::decode::wiring $cells $decoder_test::netlist]]
    if {[llength $faults]} {
        error "[llength $faults] faults: [lindex $faults 0]"
    }
}

test::case "decoder: the command passes the built segment and refuses nokit" {
    lassign [test::cli decoder sky130 -work [file join $decoder_test::folder command]] status output
    if {$status || ![string match "*pass  every code 0 to 63*" $output]} {
        error "decoder sky130 gave $status: $output"
    }
    lassign [test::cli decoder nokit] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "decoder nokit gave $status: $output"
    }
}

test::case "decoder: the truth tables hold a hand-worked code and slice state" {
    set tables [decoder_test::tables]
    # code 45 is row 5, column 5
    set want [dict create RT4 1 RT5 0 RH5 1 RH4 0 CT4 1 CT5 0 CH5 1 CH6 0]
    dict for {line level} $want {
        if {[dict get $tables decoder 45 $line] != $level} {
            error "$line at code 45 reads [dict get $tables decoder 45 $line], not $level"
        }
    }
    # row reached, column passed, normal mode: on
    if {[dict get $tables slice {0 1 1 0 0}] ne {GP 1 GN 0 G3 0}} {
        error "the on state reads [dict get $tables slice {0 1 1 0 0}]"
    }
    # row and column reached in calibration mode: selected
    if {[dict get $tables slice {0 1 0 1 1}] ne {GP 0 GN 0 G3 1}} {
        error "the selected state reads [dict get $tables slice {0 1 0 1 1}]"
    }
}

# ---------------------------------------------------------------- wiring faults

test::case "decoder: two slices with their column lines swapped are caught" {
    set faults [decoder_test::judge_copy swapped \
        "XS3 CLK CAL RT0 RH0 CT3 CH3" "XS3 CLK CAL RT0 RH0 CT4 CH3"]
    decoder_test::expect $faults "code 4 turns on*"
}

test::case "decoder: a slice on the wrong one-hot line is caught" {
    set faults [decoder_test::judge_copy selection \
        "XS12 CLK CAL RT1 RH1 CT4 CH4" "XS12 CLK CAL RT1 RH1 CT4 CH5"]
    decoder_test::expect $faults "address 12 selects*"
}

test::case "decoder: a slice on a net that no line drives is refused" {
    test::raises "*XS20 input H is on RX2, which no decoder line drives*" {
        decoder_test::judge_copy floating "XS20 CLK CAL RT2 RH2" "XS20 CLK CAL RT2 RX2"
    }
}

test::case "decoder: a slice without its order in its name is refused" {
    test::raises "*slice XSA5 is not named XS*" {
        decoder_test::judge_copy named "XS5 CLK" "XSA5 CLK"
    }
}

test::case "decoder: a missing slice is caught" {
    set faults [decoder_test::judge_copy missing "XS62 CLK" "* XS62 CLK"]
    decoder_test::expect $faults "the slices are *"
}

test::case "decoder: a slice clocked from another net is refused" {
    test::raises "*XS7 input CLK is on CAL, not CLK*" {
        decoder_test::judge_copy clock "XS7 CLK CAL" "XS7 CAL CAL"
    }
}

# ---------------------------------------------------------------- cell faults

test::case "decoder: a decoder line stuck at one code is caught" {
    set tables [decoder_test::tables]
    set decoder [dict get $tables decoder]
    dict set decoder 50 RT5 0
    set faults [cellsizer::decode::judge $decoder [dict get $tables slice] \
        [cellsizer::decode::wiring [dict get $tables cells] $decoder_test::netlist]]
    decoder_test::expect $faults "code 50 turns on*"
}

test::case "decoder: a slice with both data switches on is caught in either order" {
    set tables [decoder_test::tables]
    set wiring [cellsizer::decode::wiring [dict get $tables cells] $decoder_test::netlist]
    foreach {key state} {{0 0 0 0 0} {GP 1 GN 1 G3 0} {1 0 0 0 0} {GP 1 GN 1 G3 0}} {
        set slice [dict get $tables slice]
        dict set slice $key $state
        set faults [cellsizer::decode::judge [dict get $tables decoder] $slice $wiring]
        decoder_test::expect $faults "code *: XS* has both data switches on"
    }
}

test::case "decoder: a selected cell that keeps a data switch on is caught" {
    set tables [decoder_test::tables]
    set slice [dict get $tables slice]
    dict set slice {0 1 0 1 1} {GP 0 GN 1 G3 1}
    set faults [cellsizer::decode::judge [dict get $tables decoder] $slice \
        [cellsizer::decode::wiring [dict get $tables cells] $decoder_test::netlist]]
    decoder_test::expect $faults "address *: the selected XS* keeps a data switch on"
}

test::case "decoder: a slice netlist with GP driven from the wrong gate is caught" {
    set kit [cellsizer::kit::load sky130]
    set path [test::edited $decoder_test::netlist [file join $decoder_test::folder gp.spice] \
        "XMGPN GP XP VSS" "XMGPN GP XN VSS"]
    test::edited $path $path "XMGPP GP XP VDD" "XMGPP GP XN VDD"
    set cells [cellsizer::decode::subckts $path]
    set slice [cellsizer::decode::slice_table $kit $cells $path [file join $decoder_test::folder gp]]
    set tables [decoder_test::tables]
    set faults [cellsizer::decode::judge [dict get $tables decoder] $slice \
        [cellsizer::decode::wiring $cells $path]]
    decoder_test::expect $faults "code *: XS* has both data switches *"
}

# ---------------------------------------------------------------- gate swing

# The gate of the long NMOS of each skewed output stage couples the edge of
# its input into the switch gate, which overshoots both rails.
test::miss "decoder: the switch gates of a slice stay within 0.3 V of the rails" \
    "at tt and 1.8 V GP swings from -0.37 to 2.12 V and GN from -0.30 to 2.12 V"

test::case "decoder: the switch gates of a slice stay within 0.3 V of the rails" {
    decoder_test::tables
    set plots [cellsizer::raw::read [file join $decoder_test::folder slice slice.raw]]
    set vectors [dict get [lindex $plots 0] vectors]
    set faults {}
    foreach gate {gp gn g3} {
        set values [dict get $vectors xs.$gate]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$low < -0.3 || $high > 1.8 + 0.3} {
            lappend faults [format "%s from %.3f to %.3f V" [string toupper $gate] $low $high]
        }
    }
    if {[llength $faults]} {
        error [join $faults {, }]
    }
}

# ---------------------------------------------------------------- levels and input

test::case "decoder: levels just past 10 % and 90 % of the supply" {
    foreach {value want} {0.179 0 1.621 1} {
        if {[cellsizer::decode::level $value test] != $want} {
            error "$value V reads [cellsizer::decode::level $value test], not $want"
        }
    }
    foreach value {0.181 1.619 0.9} {
        test::raises "*between the logic levels*" {cellsizer::decode::level $value test}
    }
    test::raises "*no voltage*" {cellsizer::decode::level nan test}
}

test::case "decoder: a missing or garbled netlist is refused" {
    test::raises "*no such netlist*" {cellsizer::decode::subckts [file join build nowhere seg6.spice]}
    set path [test::store [file join $decoder_test::folder open.spice] ".subckt seg6 A B\nXA A B slice\n"]
    test::raises "*.subckt seg6 is not closed*" {cellsizer::decode::subckts $path}
    set path [test::store [file join $decoder_test::folder nested.spice] \
        ".subckt seg6 A\n.subckt slice B\n.ends\n.ends\n"]
    test::raises "*.subckt inside seg6*" {cellsizer::decode::subckts $path}
    set path [test::store [file join $decoder_test::folder resistor.spice] ".subckt seg6 A\nR1 A 0 1k\n.ends\n"]
    test::raises "*no instance: R1 A 0 1k*" {cellsizer::decode::subckts $path}
    set path [test::store [file join $decoder_test::folder empty.spice] ".subckt seg6 A\n.ends\n"]
    test::raises "*seg6 places 0 decoders, not 1*" {
        cellsizer::decode::wiring [cellsizer::decode::subckts $path] $path
    }
    test::raises "*no .subckt seg6*" {
        cellsizer::decode::wiring [dict create] nowhere.spice
    }
}
