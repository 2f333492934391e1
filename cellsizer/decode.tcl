# ----------------------------------------------------------------------------
# decode.tcl   decoder and slice logic of the segment netlist
# ----------------------------------------------------------------------------

namespace eval cellsizer::decode {
    variable supply  1.8       ;# V
    variable low     0.1       ;# of the supply
    variable high    0.9
    variable period  200e-9    ;# s, one slice input state
    variable step    50e-9     ;# s, one decoder code
    variable codes   64
}

# ---------------------------------------------------------------- netlist

# The subcircuits of a netlist, each with its ports and its instances, an
# instance being its name, its nodes and the cell it places
proc cellsizer::decode::subckts {path} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set joined {}
    set number 0
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        incr number
        if {[string match +* $line] && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } else {
            lappend joined [list $number $line]
        }
    }
    set cells [dict create]
    set cell {}
    foreach item $joined {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*]*} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne {}} {
                error "$path:$number: .subckt inside [lindex $cell 0]"
            }
            set cell [lindex $words 1]
            dict set cells $cell [dict create ports [lrange $words 2 end] instances {}]
            continue
        }
        if {$first eq ".ends"} {
            set cell {}
            continue
        }
        if {$cell eq {} || [string match .* $first]} {
            continue
        }
        if {![string match x* $first]} {
            error "$path:$number: no instance: $line"
        }
        set positional [lsearch -all -inline -not -glob $words *=*]
        dict with cells $cell {
            lappend instances [list [lindex $words 0] [lrange $positional 1 end-1] \
                [lindex $positional end]]
        }
    }
    if {$cell ne {}} {
        error "$path: .subckt $cell is not closed"
    }
    return $cells
}

proc cellsizer::decode::need {cells name path} {
    if {![dict exists $cells $name]} {
        error "$path: no .subckt $name"
    }
    return [dict get $cells $name]
}

# Port to net of one instance, checked against the cell's port count
proc cellsizer::decode::pins {cells instance path} {
    lassign $instance name nodes child
    set ports [dict get [need $cells $child $path] ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$path: $name has [llength $nodes] nodes, and $child [llength $ports] ports"
    }
    set result [dict create]
    foreach port $ports node $nodes {
        dict set result $port $node
    }
    return $result
}

# ---------------------------------------------------------------- levels

# A node voltage as a logic level, or an error for a level in between
proc cellsizer::decode::level {value what} {
    variable supply
    variable low
    variable high
    if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
        error "$what reads '$value', no voltage"
    }
    if {$value <= $low * $supply} {
        return 0
    }
    if {$value >= $high * $supply} {
        return 1
    }
    error [format "%s rests at %.3f V, between the logic levels" $what $value]
}

# ---------------------------------------------------------------- runs

proc cellsizer::decode::deck_head {kit title netlist} {
    variable supply
    return [list $title [cellsizer::kit::models $kit tt] \
        ".include [file normalize $netlist]" \
        ".option klu" \
        "vdd  vdd  0  $supply"]
}

# One run of a deck that writes the raw file of its name, and its one plot
proc cellsizer::decode::run {kit work name lines} {
    cellsizer::kit::ngspice $kit $work "[join $lines \n]\n"
    set plots [cellsizer::raw::read [file join $work $name.raw]]
    if {[llength $plots] != 1} {
        error "the $name run wrote [llength $plots] plots, not 1"
    }
    return [lindex $plots 0]
}

proc cellsizer::decode::vector {plot name} {
    set bare [cellsizer::raw::bare $name]
    if {![dict exists $plot vectors $bare]} {
        error "the run wrote no $name"
    }
    return [dict get $plot vectors $bare]
}

# The decoder at every code: a dict of code to a dict of output to level.
# The code counts up once in a transient, one code a period, and each code
# is read at the end of its period.
proc cellsizer::decode::decoder_table {kit cells netlist work} {
    variable supply
    variable codes
    variable step
    set ports [dict get [need $cells decoder $netlist] ports]
    set lines [deck_head $kit "decoder truth table" $netlist]
    set bits {}
    set outputs {}
    foreach port $ports {
        if {[regexp {^D\[(\d)\]$} $port -> bit]} {
            lappend bits $bit
            set width [expr {(1 << $bit) * $step}]
            lappend lines [format "vd%d  d%d  0  pulse(0 %g %g 1n 1n %g %g)" $bit $bit $supply \
                $width [expr {$width - 1e-9}] [expr {2 * $width}]]
        } elseif {$port ni {VDD VSS}} {
            lappend outputs $port
        }
    }
    if {[lsort $bits] ne {0 1 2 3 4 5}} {
        error "$netlist: the decoder has the code bits [lsort $bits], not D\[5\] to D\[0\]"
    }
    set nodes [lmap port $ports {
        expr {$port eq "VSS" ? "0" : [string tolower [string map {[ "" ] ""} $port]]}
    }]
    lappend lines "xdec [join $nodes] decoder"
    set vectors [lmap port $outputs {string cat v( [string tolower $port] )}]
    lappend lines ".control" "set filetype=binary"
    lappend lines [format "tran 1n %g 0 5n" [expr {$codes * $step}]]
    lappend lines "write decoder.raw $vectors"
    lappend lines ".endc" ".end"
    set plot [run $kit $work decoder $lines]
    set time [vector $plot time]
    set table [dict create]
    foreach port $outputs vector $vectors {
        set values [vector $plot $vector]
        for {set code 0} {$code < $codes} {incr code} {
            set value [sample $time $values [expr {($code + 0.9) * $step}]]
            dict set table $code $port [level $value "decoder $port at code $code"]
        }
    }
    return $table
}

# The slice at every state of its five logic inputs: a dict of the inputs
# T H CT CH CAL as a list of levels to a dict of GP, GN and G3. Each state is
# loaded by a rising clock edge and read before the next.
proc cellsizer::decode::slice_table {kit cells netlist work} {
    variable supply
    variable period
    set ports [dict get [need $cells slice $netlist] ports]
    set inputs {T H CT CH CAL}
    foreach port [concat $inputs CLK] {
        if {$port ni $ports} {
            error "$netlist: the slice has no port $port"
        }
    }
    set lines [deck_head $kit "slice truth table" $netlist]
    set states [expr {1 << [llength $inputs]}]
    set index 0
    foreach input $inputs {
        set points {0 0}
        for {set state 0} {$state < $states} {incr state} {
            set value [expr {(($state >> $index) & 1) * $supply}]
            set start [expr {$state * $period}]
            lappend points [format %.4g [expr {$start + 1e-9}]] $value \
                [format %.4g [expr {$start + $period}]] $value
        }
        lappend lines "v[string tolower $input]  [string tolower $input]  0  pwl([join $points])"
        incr index
    }
    lappend lines [format "vclk  clk  0  pulse(0 %g %g 1n 1n %g %g)" $supply \
        [expr {$period / 2}] [expr {$period / 4}] $period]
    lappend lines "vcas  vcas  0  1.0" "vv1  v1  0  0.3" "vout  out  0  1.2"
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VSS              { lappend nodes 0 }
            VDD              { lappend nodes vdd }
            OUTP - OUTN - CBUS { lappend nodes out }
            V2               { lappend nodes v2 }
            default          { lappend nodes [string tolower $port] }
        }
    }
    lappend lines "xs [join $nodes] slice"
    set stop [expr {$states * $period}]
    lappend lines ".control" "set filetype=binary"
    lappend lines [format "tran 1n %g 0 2n" $stop]
    lappend lines "write slice.raw v(xs.gp) v(xs.gn) v(xs.g3)"
    lappend lines ".endc" ".end"
    set plot [run $kit $work slice $lines]
    set time [vector $plot time]
    set table [dict create]
    for {set state 0} {$state < $states} {incr state} {
        set key [lmap shift {0 1 2 3 4} {expr {($state >> $shift) & 1}}]
        set at [expr {($state + 0.95) * $period}]
        foreach output {GP GN G3} {
            set value [sample $time [vector $plot v(xs.[string tolower $output])] $at]
            dict set table $key $output [level $value "slice $output after inputs $key"]
        }
    }
    return $table
}

# A waveform at a time, between its two nearest points
proc cellsizer::decode::sample {times values at} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $at < [lindex $times 0] || $at > [lindex $times end]} {
        error "the run does not reach [format %.4g $at] s"
    }
    for {set index 1} {$index <= $last} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $at} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
}

# ---------------------------------------------------------------- wiring

# The slices of the segment in the order of their names, each with the
# decoder line or the fixed level on each of its logic inputs
proc cellsizer::decode::wiring {cells netlist} {
    set top [need $cells seg6 $netlist]
    set decoder {}
    set slices {}
    foreach instance [dict get $top instances] {
        switch -- [lindex $instance 2] {
            decoder { lappend decoder $instance }
            slice   { lappend slices $instance }
        }
    }
    if {[llength $decoder] != 1} {
        error "$netlist: seg6 places [llength $decoder] decoders, not 1"
    }
    set lines [dict create]
    dict for {port net} [pins $cells [lindex $decoder 0] $netlist] {
        if {$port ni {VDD VSS} && ![string match {D\[*} $port]} {
            dict set lines $net $port
        }
    }
    set result [dict create]
    foreach instance $slices {
        set name [lindex $instance 0]
        if {![regexp {^XS(\d+)$} $name -> index]} {
            error "$netlist: slice $name is not named XS and its place in the code order"
        }
        set pins [pins $cells $instance $netlist]
        set wires [dict create]
        foreach input {T H CT CH} {
            set net [dict get $pins $input]
            if {[dict exists $lines $net]} {
                dict set wires $input [list line [dict get $lines $net]]
            } elseif {$net eq "VSS"} {
                dict set wires $input {level 0}
            } elseif {$net eq "VDD"} {
                dict set wires $input {level 1}
            } else {
                error "$netlist: $name input $input is on $net, which no decoder line drives"
            }
        }
        foreach {input net} {CAL CAL CLK CLK} {
            if {[dict get $pins $input] ne $net} {
                error "$netlist: $name input $input is on [dict get $pins $input], not $net"
            }
        }
        dict set result $index $wires
    }
    return $result
}

# ---------------------------------------------------------------- judgement

# The switch states of every slice at one code and mode
proc cellsizer::decode::states {decoder slice wiring code mode} {
    set result [dict create]
    dict for {index wires} $wiring {
        set key {}
        foreach input {T H CT CH} {
            lassign [dict get $wires $input] kind value
            if {$kind eq "line"} {
                lappend key [dict get $decoder $code $value]
            } else {
                lappend key $value
            }
        }
        lappend key $mode
        dict set result $index [dict get $slice $key]
    }
    return $result
}

# Faults of the code order and the selection, at most a few a code
proc cellsizer::decode::judge {decoder slice wiring} {
    variable codes
    set count [dict size $wiring]
    set faults {}
    set expected [lsort -integer [dict keys $wiring]]
    set want {}
    for {set index 0} {$index < $codes - 1} {incr index} {
        lappend want $index
    }
    if {$expected ne $want} {
        lappend faults "the slices are XS[join $expected {, XS}], not XS0 to XS[expr {$codes - 2}]"
        return $faults
    }
    set previous {}
    for {set code 0} {$code < $codes} {incr code} {
        set normal [states $decoder $slice $wiring $code 0]
        set on {}
        dict for {index switches} $normal {
            dict with switches {
                if {$G3} {
                    lappend faults "code $code: XS$index has its calibration switch on in normal mode"
                }
                if {$GP == $GN} {
                    lappend faults "code $code: XS$index has both data switches [expr {$GP ? "on" : "off"}]"
                } elseif {$GP} {
                    lappend on $index
                }
            }
        }
        set on [lsort -integer $on]
        set first [lrange $want 0 [expr {$code - 1}]]
        if {$on ne $first} {
            lappend faults "code $code turns on [llength $on] cells ([join $on {, }]), not cells 0 to [expr {$code - 1}]"
        }

        # the address selects the cell that the next code adds
        set cal [states $decoder $slice $wiring $code 1]
        set selected {}
        dict for {index switches} $cal {
            dict with switches {
                if {$G3} {
                    lappend selected $index
                    if {$GP || $GN} {
                        lappend faults "address $code: the selected XS$index keeps a data switch on"
                    }
                } elseif {$GP == $GN} {
                    lappend faults "address $code: the unselected XS$index has both data switches [expr {$GP ? "on" : "off"}]"
                }
            }
        }
        if {$code < $codes - 1} {
            set next [dict get [states $decoder $slice $wiring [expr {$code + 1}] 0] $code GP]
            if {$selected ne [list $code] || !$next} {
                lappend faults "address $code selects ([join $selected {, }]), not cell $code, which code [expr {$code + 1}] adds"
            }
        } elseif {[llength $selected]} {
            lappend faults "address $code selects ([join $selected {, }]), not none"
        }
    }
    return $faults
}

# The whole check on a built segment netlist
proc cellsizer::decode::check {kit netlist work} {
    set cells [subckts $netlist]
    set wiring [wiring $cells $netlist]
    set decoder [decoder_table $kit $cells $netlist [file join $work decoder]]
    set slice [slice_table $kit $cells $netlist [file join $work slice]]
    return [judge $decoder $slice $wiring]
}
