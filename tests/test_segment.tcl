# ----------------------------------------------------------------------------
# test_segment.tcl   segment schematics drawn from the sizes
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval segment_test {
    variable folder [file join build tests segment]
    file delete -force $folder
    file mkdir $folder
}

# A fresh copy of the committed SKY130 schematics and symbols
proc segment_test::copy {name} {
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach path [glob -directory [file join xschem sky130] *.sch *.sym] {
        file copy $path $copy
    }
    return $copy
}

proc segment_test::devices {cell} {
    set sizes [cellsizer::sizes::read [file join sizes sky130.tcl]]
    return [dict get [cellsizer::segment::cell $sizes $cell] devices]
}

# ---------------------------------------------------------------- generator

test::case "segment: the committed schematics and symbols are those the generator draws" {
    set kit [cellsizer::kit::load sky130]
    set texts [cellsizer::segment::texts $kit [cellsizer::sizes::read sizes/sky130.tcl] \
        [file join xschem sky130] "cellsizer xschem sky130"]
    dict for {path text} $texts {
        if {![file isfile $path] || [test::contents $path] ne $text} {
            error "$path differs from the generator: run make schematics"
        }
    }
    if {[dict size $texts] != 10} {
        error "the generator drew [dict size $texts] files, not 10"
    }
}

test::case "segment: the cells hold the devices the plan names" {
    set counts [dict create]
    foreach cell {slice array bias decoder} {
        dict set counts $cell [llength [segment_test::devices $cell]]
    }
    # slice: M2, M4, M5, M3A and 44 logic devices; array: two halves of 63
    # cells and of the three bias units and the two VCAS diode devices
    set want [dict create slice 48 array [expr {2 * 63 + 6 + 2}] bias 12 decoder 200]
    if {$counts ne $want} {
        error "the cells hold $counts devices, not $want"
    }
    set names [lmap device [segment_test::devices slice] {lindex $device 0}]
    foreach name {M2 M4 M5 M3A MGPP MGPN MGNP MGNN MG3P MG3N} {
        if {$name ni $names} {
            error "the slice holds no $name"
        }
    }
}

test::case "segment: slice k takes the row and column lines of cell k" {
    foreach {index want} {
        0  {T RT0 H RH0 CT CT0 CH CH0}
        7  {T RT0 H RH0 CT VSS CH CH7}
        45 {T RT5 H RH5 CT CT5 CH CH5}
        56 {T VSS H RH7 CT CT0 CH CH0}
        62 {T VSS H RH7 CT CT6 CH CH6}
    } {
        if {[cellsizer::segment::lines $index] ne $want} {
            error "cell $index takes [cellsizer::segment::lines $index], not $want"
        }
    }
}

test::case "segment: a sizes file without the logic entries is refused and writes nothing" {
    set kit [cellsizer::kit::load sky130]
    set copy [segment_test::copy nologic]
    set before [test::contents [file join $copy slice.sch]]
    set sizes [test::edited sizes/sky130.tcl [file join $segment_test::folder nologic.tcl] \
        "dict set sizes logic LN" "# dict set sizes logic LN"]
    test::raises "*the sizes hold no logic LN for device MCKN*" {
        cellsizer::xschem::write $kit $sizes $copy "cellsizer xschem sky130"
    }
    if {[test::contents [file join $copy slice.sch]] ne $before} {
        error "slice.sch was written"
    }
}

test::case "segment: a missing comparator symbol is refused" {
    set kit [cellsizer::kit::load sky130]
    set copy [segment_test::copy nosymbol]
    file delete [file join $copy icomp.sym]
    test::raises "*icomp.sym: no such symbol*" {
        cellsizer::segment::texts $kit [cellsizer::sizes::read sizes/sky130.tcl] $copy "test"
    }
}

test::case "segment: an unknown segment cell is refused" {
    test::raises "*no segment cell 'dac'*" {
        cellsizer::segment::cell [cellsizer::sizes::read sizes/sky130.tcl] dac
    }
}

# ---------------------------------------------------------------- size check

test::case "segment: the size check holds every segment cell of the built netlist" {
    set kit [cellsizer::kit::load sky130]
    set result [cellsizer::xschem::check $kit sizes/sky130.tcl \
        [list [file join build netlist sky130 seg6.spice]]]
    if {[llength [dict get $result faults]]} {
        error [lindex [dict get $result faults] 0]
    }
    foreach cell {seg6 slice array bias decoder icomp} {
        if {$cell ni [dict get $result cells]} {
            error "the check skipped $cell"
        }
    }
}

test::case "segment: a logic device 1 % wide and an array unit 1 % narrow are caught" {
    set kit [cellsizer::kit::load sky130]
    set netlist [file join build netlist sky130 seg6.spice]
    set path [test::edited $netlist [file join $segment_test::folder wide.spice] \
        "XMI3N SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 " \
        "XMI3N SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.4242 "]
    set faults [dict get [cellsizer::xschem::check $kit sizes/sky130.tcl [list $path]] faults]
    if {[lsearch -glob $faults "slice MI3N: total width*"] < 0} {
        error "no fault names slice MI3N: [join $faults {; }]"
    }

    # one unit of a device unlike its others is refused before any band
    set path [test::edited $netlist [file join $segment_test::folder narrow.spice] \
        "L=2.05 W=4.27 nf=1 m=1" "L=2.05 W=4.2273 nf=1 m=1"]
    test::raises "*the instances of M1A_0 differ in type or size*" {
        cellsizer::xschem::check $kit sizes/sky130.tcl [list $path]
    }
}

test::case "segment: a logic entry changed in the sizes fails every slice and decoder device" {
    set kit [cellsizer::kit::load sky130]
    set sizes [test::edited sizes/sky130.tcl [file join $segment_test::folder lp.tcl] \
        "logic LP    \{pfet    0.84" "logic LP    \{pfet    0.90"]
    set faults [dict get [cellsizer::xschem::check $kit $sizes \
        [list [file join build netlist sky130 seg6.spice]]] faults]
    foreach want {"slice MCKP: total width*" "decoder MRI2P: total width*"} {
        if {[lsearch -glob $faults $want] < 0} {
            error "no fault matches '$want'"
        }
    }
}
