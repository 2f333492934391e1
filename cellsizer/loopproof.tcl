# ----------------------------------------------------------------------------
# loopproof.tcl   follower loop predictions held against ngspice
# ----------------------------------------------------------------------------

namespace eval cellsizer::loopproof {
    variable margin_band   10.0     ;# deg
    variable crossing_band 0.40     ;# relative
    variable address       31       ;# cell selected on CBUS
    variable break_node    GLOOP    ;# gate of MF once the loop is broken
}

# ---------------------------------------------------------------- predictions

# The prediction of every point, a list of dicts with point, margin and
# crossing, refused where a point lacks one of the two
proc cellsizer::loopproof::predictions {rows} {
    set margins [dict create]
    foreach row [cellsizer::sizes::pick $rows loop_margin] {
        dict set margins [cellsizer::size::point_key $row] [dict get $row value]
    }
    set result {}
    foreach row [cellsizer::sizes::pick $rows loop_crossing] {
        set key [cellsizer::size::point_key $row]
        if {![dict exists $margins $key]} {
            error "the predictions hold a loop crossing at $key and no loop margin"
        }
        lappend result [dict create point [dict create process [dict get $row process] \
            temp [dict get $row temp] vdd [dict get $row vdd]] \
            margin [dict get $margins $key] crossing [dict get $row value]]
        dict unset margins $key
    }
    if {[dict size $margins]} {
        error "the predictions hold a loop margin at [lindex [dict keys $margins] 0] and no loop crossing"
    }
    return $result
}

# The point of the least predicted margin
proc cellsizer::loopproof::weakest {predictions} {
    return [cellsizer::unitcell::least $predictions margin]
}

# ---------------------------------------------------------------- deck

# The segment netlist with the gates of MF in icomp taken off CBUS onto the
# break node, where a source of 0 V DC and 1 V AC drives them from CBUS. MF
# is every NMOS of icomp whose gate is on CBUS, one device in the schematic
# and one a finger in an extracted netlist. Where a netlist of icomp is
# given, its subcircuit takes the place of the segment's own.
proc cellsizer::loopproof::broken {kit netlist {icomp {}}} {
    variable break_node
    set nmos [dict get [cellsizer::kit::device $kit nmos] model]
    set text [cellsizer::kit::read_file $netlist]
    if {$icomp ne {}} {
        set own [subckt $netlist $text]
        set other [subckt $icomp [cellsizer::kit::read_file $icomp]]
        set at [string first $own $text]
        set text [string replace $text $at [expr {$at + [string length $own] - 1}] $other]
    }
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "icomp"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            lappend lines "VLOOP $break_node CBUS 0 AC 1"
            set inside 0
        } elseif {$inside && [string match x* $first] && [lindex $words 2] eq "CBUS" &&
                [lindex $words 5] eq $nmos} {
            set line [join [lreplace $words 2 2 $break_node]]
            incr found
        }
        lappend lines $line
    }
    if {!$found} {
        error "$netlist: no NMOS of icomp has its gate on CBUS"
    }
    return [join $lines \n]
}

# The subcircuit icomp of a netlist text, from its .subckt line to its .ends
proc cellsizer::loopproof::subckt {path text} {
    if {![regexp -nocase -line {^\.subckt\s+icomp\s.*$} $text head]} {
        error "$path: no subcircuit icomp"
    }
    set start [string first $head $text]
    if {![regexp -nocase -indices -line -start $start {^\.ends\M.*$} $text ends]} {
        error "$path: the subcircuit icomp has no .ends"
    }
    return [string range $text $start [lindex $ends 1]]
}

# An AC deck of the segment in calibration mode with the cell of the
# address selected, CRST high and both outputs at vout. It prints the
# crossing in MHz and the phase there in degrees, unwrapped from 1 kHz.
proc cellsizer::loopproof::deck {kit point netlist vout {icomp {}}} {
    variable address
    variable break_node
    set vdd [dict get $point vdd]
    set lines [list "seg6 follower loop gain" [cellsizer::kit::models $kit [dict get $point process]]]
    lappend lines [format ".temp %g" [dict get $point temp]] ".option klu" [broken $kit $netlist $icomp]
    lappend lines "" "* supplies, reference and outputs" \
        "vdd    vdd    0      $vdd" "iref   vdd    iref   16u" \
        "voutp  outp   0      $vout" "voutn  outn   0      $vout" "" "* calibration mode"
    lappend lines "vclk   clk    0      0" "vcal   cal    0      $vdd" "vcrst  crst   0      $vdd"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines [format "vd%d    d%d     0      %s" $bit $bit [expr {($address >> $bit) & 1 ? $vdd : 0}]]
    }
    lappend lines "" "xdut   vdd    0      iref   d5     d4     d3     d2     d1     d0     clk    cal    crst"
    lappend lines "+      cout   outp   outn   seg6"
    lappend lines "" ".control" "op" "ac dec 100 1k 1g" \
        "let gain  = -v(xdut.cbus) / v(xdut.xcomp.[string tolower $break_node])" \
        "let level = db(gain)" "let turn  = 180 / pi * cph(gain)" \
        "meas ac crossing when level=0 fall=1" "meas ac phase find turn at=\$&crossing" \
        "let mhz = crossing / 1e6" "echo \"loop_crossing_mhz = \$&mhz\"" \
        "echo \"loop_phase_deg = \$&phase\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The crossing and margin of a run log, refused where either is missing
proc cellsizer::loopproof::read_log {path} {
    if {![file isfile $path]} {
        error "$path: no ngspice log"
    }
    set text [cellsizer::kit::read_file $path]
    foreach name {loop_crossing_mhz loop_phase_deg} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no $name"
        }
        set $name $value
    }
    return [dict create crossing $loop_crossing_mhz margin [expr {180.0 + $loop_phase_deg}]]
}

# ---------------------------------------------------------------- judge

proc cellsizer::loopproof::judge {predicted simulated} {
    variable margin_band
    variable crossing_band
    set gap [expr {[dict get $predicted margin] - [dict get $simulated margin]}]
    set ratio [expr {[dict get $predicted crossing] / [dict get $simulated crossing]}]
    set pass [expr {abs($gap) <= $margin_band && abs($ratio - 1.0) <= $crossing_band}]
    return [dict create pass $pass gap $gap ratio $ratio text [format \
        "follower loop at %s: margin %.1f deg predicted against %.1f, %+.1f deg (band %g deg),\
        crossing %.2f MHz against %.2f, ratio %.3f (band %g %%)" \
        [cellsizer::unitcell::label [dict get $predicted point]] [dict get $predicted margin] \
        [dict get $simulated margin] $gap $margin_band [dict get $predicted crossing] \
        [dict get $simulated crossing] $ratio [expr {100 * $crossing_band}]]]
}

# Every chosen point run and judged: the weakest predicted point alone, or
# every predicted point
proc cellsizer::loopproof::compare {kit rows netlist vout work {which weakest} {icomp {}}} {
    set predictions [predictions $rows]
    switch -- $which {
        weakest { set chosen [list [weakest $predictions]] }
        all     { set chosen $predictions }
        default { error "no choice of points '$which': weakest or all" }
    }
    set results {}
    foreach predicted $chosen {
        set point [dict get $predicted point]
        set folder [file join $work [format %s_%g_%g [dict get $point process] [dict get $point temp] \
            [dict get $point vdd]]]
        cellsizer::kit::ngspice $kit $folder [deck $kit $point $netlist $vout $icomp] {set ngbehavior=hsa}
        lappend results [judge $predicted [read_log [file join $folder ngspice.log]]]
    }
    return $results
}
