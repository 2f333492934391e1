# ----------------------------------------------------------------------------
# raw.tcl   ngspice binary raw file reader
# ----------------------------------------------------------------------------

namespace eval cellsizer::raw {}

# Vector names lose the i( ) and v( ) that ngspice wraps around them, and are
# compared in lower case, because ngspice writes them so.
proc cellsizer::raw::bare {name} {
    set name [string tolower $name]
    while {[regexp {^[iv]\((.*)\)$} $name -> inner]} {
        set name $inner
    }
    return $name
}

# Returns a list of plots, each a dict of plot name, points and vectors. The
# header is read line by line and each binary block in one piece, because
# string searches on a large binary block are slow in Tcl.
proc cellsizer::raw::read {path} {
    if {![file isfile $path]} {
        error "$path: no raw file was written"
    }
    set handle [open $path rb]
    set failed [catch {plots $handle $path} result]
    close $handle
    if {$failed} {
        error $result
    }
    return $result
}

proc cellsizer::raw::plots {handle path} {
    set plots {}
    while {[gets $handle line] >= 0} {
        set number [expr {[llength $plots] + 1}]
        set plot [dict create name {} points -1 count -1]
        set names {}
        set listing 0
        set binary 0
        while 1 {
            if {$line eq "Binary:"} {
                set binary 1
                break
            }
            if {$listing && [string match "\t*" $line]} {
                lappend names [bare [lindex $line 1]]
            } else {
                set listing 0
                switch -regexp -matchvar match -- $line {
                    {^Plotname: (.*)$}      { dict set plot name [lindex $match 1] }
                    {^Flags: (.*)$} {
                        if {[string trim [lindex $match 1]] ne "real"} {
                            error "$path: plot $number has flags '[lindex $match 1]', not real"
                        }
                    }
                    {^No. Variables: (\d+)$} { dict set plot count [lindex $match 1] }
                    {^No. Points: (\d+)$}    { dict set plot points [lindex $match 1] }
                    {^Variables:}            { set listing 1 }
                }
            }
            if {[gets $handle line] < 0} {
                break
            }
        }
        if {!$binary} {
            error "$path: plot $number has no binary section"
        }
        set count [dict get $plot count]
        set points [dict get $plot points]
        if {$count < 1 || $points < 0 || [llength $names] != $count} {
            error "$path: plot $number has a broken header"
        }

        set total [expr {$count * $points}]
        set block [::read $handle [expr {8 * $total}]]
        if {[string length $block] != 8 * $total} {
            error "$path: plot $number is cut short"
        }
        binary scan $block d$total values
        set vectors [dict create]
        set index 0
        foreach name $names {
            set vector {}
            for {set point $index} {$point < $total} {incr point $count} {
                lappend vector [lindex $values $point]
            }
            dict set vectors $name $vector
            incr index
        }
        dict set plot vectors $vectors
        lappend plots $plot
    }
    return $plots
}
