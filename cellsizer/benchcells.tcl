# ----------------------------------------------------------------------------
# benchcells.tcl   bench cells and settling time from the sizes
# ----------------------------------------------------------------------------

namespace eval cellsizer::benchcells {}

# ---------------------------------------------------------------- inputs

# The sizes of a file, refused with the file and the line at fault
proc cellsizer::benchcells::sizes {path} {
    if {![catch {cellsizer::sizes::read $path} sizes]} {
        return $sizes
    }
    if {![file isfile $path] || [regexp {^.*?:\d+: } $sizes]} {
        error $sizes
    }
    set message [string range $sizes [string length "$path: "] end]
    set line [locate $path $message]
    if {$line eq {}} {
        error $sizes
    }
    error "$path:$line: $message"
}

# The line of a sizes file that holds the fault of a message from
# cellsizer::sizes::read, or nothing when it cannot be placed
proc cellsizer::benchcells::locate {path message} {
    set lines [split [cellsizer::kit::read_file $path] \n]

    # an entry with a bad field
    if {[regexp {^(\w+) (\w+) (has|holds) } $message -> section name]} {
        set number 0
        foreach line $lines {
            incr number
            if {[regexp "^\\s*dict\\s+set\\s+sizes\\s+$section\\s+$name\\s" $line]} {
                return $number
            }
        }
        return {}
    }

    # a script error, found command by command
    set child [interp create -safe]
    $child eval {set sizes [dict create]}
    set command {}
    set first 0
    set number 0
    set found {}
    foreach line $lines {
        incr number
        if {$command eq {}} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$child eval $command}]} {
            set found $first
            break
        }
        set command {}
    }
    if {$found eq {} && [string trim $command] ne {}} {
        set found $first
    }
    interp delete $child
    return $found
}

# Settling time in seconds from the one settle row of the predictions
proc cellsizer::benchcells::settle {path} {
    set rows [cellsizer::sizes::read_predictions $path]
    set found {}
    foreach row $rows {
        if {[dict get $row quantity] eq "settle"} {
            lappend found $row
        }
    }
    if {![llength $found]} {
        error "$path: no settle row"
    }
    if {[llength $found] > 1} {
        error "$path: [llength $found] settle rows, not 1"
    }
    set row [lindex $found 0]
    if {[dict get $row unit] ne "us"} {
        error "$path: the settle row is in '[dict get $row unit]', not 'us'"
    }
    set value [dict get $row value]
    if {$value <= 0} {
        error "$path: the settle row holds '$value'"
    }
    return [expr {$value * 1e-6}]
}

# ---------------------------------------------------------------- text

proc cellsizer::benchcells::title {name} {
    return "* [string repeat - [expr {64 - [string length $name]}]] $name"
}

# Instance lines of a list of entries, each name with its drain, gate,
# source and bulk
proc cellsizer::benchcells::devices {kit sizes path section entries} {
    set lines {}
    foreach {name drain gate source bulk} $entries {
        if {[catch {cellsizer::unitproof::units $kit $sizes $section $name \
                $drain $gate $source $bulk} found]} {
            error "$path: $found"
        }
        lappend lines {*}$found
    }
    return $lines
}

proc cellsizer::benchcells::text {kit sizes path tsettle header} {
    set lines $header
    lappend lines "" [format ".param tsettle = %.6g" $tsettle]

    # bias, with IREF joined to the mirror gate through 0 V so that both stay ports
    lappend lines "" [title bias] ""
    lappend lines ".subckt bench_bias iref vbn vcas vdd vss"
    lappend lines "vjoin  iref  vbn  0"
    lappend lines {*}[devices $kit $sizes $path bias {
        MR1A  r1    vbn   vss  vss
        MR1B  r1    vbn   vss  vss
        MR2   iref  vcas  r1   vss
        MC1A  pd    vbn   vss  vss
        MC1B  pd    vbn   vss  vss
        MP1   pd    pd    vdd  vdd
        MP2   vcas  pd    vdd  vdd
    }]
    if {[dict exists $sizes bias MCASB]} {
        lappend lines {*}[devices $kit $sizes $path bias {
            MCAS   ncas  vcas  vss   vss
            MCASB  vcas  vcas  ncas  vss
        }]
    } else {
        lappend lines {*}[devices $kit $sizes $path bias {MCAS vcas vcas vss vss}]
    }
    lappend lines ".ends"

    # cell
    lappend lines "" [title cell] ""
    lappend lines ".subckt bench_cell outp outn cbus v1 gp gn g3 vbn vcas vss"
    lappend lines {*}[devices $kit $sizes $path unit {
        M1A  v1    vbn   vss  vss
        M1B  v1    vbn   vss  vss
        M2   v2    vcas  v1   vss
        M4   outp  gp    v2   vss
        M5   outn  gn    v2   vss
        M3A  cbus  g3    v2   vss
    }]
    lappend lines ".ends"

    # reference path
    lappend lines "" [title reference] ""
    lappend lines ".subckt bench_reference cref g3 vbn vcas vss"
    lappend lines {*}[devices $kit $sizes $path bias {
        MQ1A  q1    vbn   vss  vss
        MQ1B  q1    vbn   vss  vss
        MQ2   q2    vcas  q1   vss
        M3R   cref  g3    q2   vss
    }]
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- writer

# Builds the whole text before the file is opened, so that a refusal
# leaves no file behind.
proc cellsizer::benchcells::write {kit options command} {
    set sizes_path [dict get $options sizes]
    set predictions_path [dict get $options predictions]
    set sizes [sizes $sizes_path]
    set tsettle [settle $predictions_path]
    set header [list \
        "* cellsizer bench cells" \
        "* Generated by cellsizer/benchcells.tcl: $command" \
        "* kit          [dict get $kit name]" \
        "* sizes        $sizes_path" \
        "* predictions  $predictions_path"]
    set text [text $kit $sizes $sizes_path $tsettle $header]

    set path [dict get $options out]
    file mkdir [file dirname $path]
    cellsizer::kit::write_file $path $text
    return $path
}
