# ----------------------------------------------------------------------------
# lib.tcl   test helpers
# ----------------------------------------------------------------------------

namespace eval test {
    variable passed  0
    variable failed  0
    variable missed  {}
    variable misses  {}
}

# Known misses are kept as cases, reported, and not counted as failures.
proc test::miss {name reason} {
    variable misses
    dict set misses $name $reason
}

proc test::case {name body} {
    variable passed
    variable failed
    variable missed
    variable misses
    set status [catch {uplevel 1 $body} message]
    if {$status == 0} {
        incr passed
        puts "pass  $name"
        if {[dict exists $misses $name]} {
            puts "      listed as a miss, but passed: remove it from the list"
        }
    } elseif {[dict exists $misses $name]} {
        lappend missed $name
        puts "miss  $name: $message ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

proc test::near {label got want tolerance} {
    if {![string is double -strict $got]} {
        error "$label is '$got', not a number"
    }
    if {abs($got - $want) > $tolerance} {
        error "$label is $got, expected $want within $tolerance"
    }
}

# ---------------------------------------------------------------- files

# Files are read and written as bytes, so that a comparison sees every one.
proc test::contents {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

proc test::store {path text} {
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of a file with the first occurrence of a text replaced, which must
# be there
proc test::edited {source target old new} {
    set text [contents $source]
    set at [string first $old $text]
    if {$at < 0} {
        error "$source holds no '$old'"
    }
    return [store $target [string replace $text $at [expr {$at + [string length $old] - 1}] $new]]
}

# The command-line tool with its arguments: exit status and output
proc test::cli {args} {
    set tool [file join cellsizer cellsizer]
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output]
    return [list $status $output]
}

# The body must fail, with a message that matches the glob pattern.
proc test::raises {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error was raised"
    }
    if {![string match $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

# A PWL source text for COUT: an initial level, high or low, and a list of
# toggle times in ns, each edge 0.1 ns long
proc test::wave {start toggles high} {
    set level [expr {$start ? $high : 0.0}]
    set points [list 0 $level]
    foreach time $toggles {
        lappend points [format %.4fn $time] $level
        set level [expr {$level > 0 ? 0.0 : $high}]
        lappend points [format %.4fn [expr {$time + 0.1}]] $level
    }
    return "pwl([join $points { }])"
}

# The text of a deck with every include of a project file read in, and
# the files of swaps read in place of the ones they stand for
proc test::inline {deck swaps} {
    set source [open $deck]
    set text [read $source]
    close $source
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)$} $line -> name]} {
            if {[dict exists $swaps $name]} {
                set name [dict get $swaps $name]
            }
            lappend lines [inline $name $swaps]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Runs a bench deck with its xdut line and the lines that continue it
# replaced by the given lines, and returns the output and every
# "name = value" figure it printed.
proc test::bench {deck path dut {swaps {}}} {
    set lines {}
    set dropping 0
    foreach line [split [inline $deck $swaps] \n] {
        if {[string match xdut* $line]} {
            lappend lines $dut
            set dropping 1
        } elseif {$dropping && [string match +* $line]} {
            continue
        } else {
            set dropping 0
            lappend lines $line
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    set figures [dict create output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# A fresh file must equal the committed one line by line, with numbers
# allowed one part in 10^4 plus 1e-9 apart and every other field exact.
proc test::same_numbers {committed fresh} {
    set texts {}
    foreach path [list $committed $fresh] {
        set handle [open $path]
        lappend texts [split [string trimright [read $handle] \n] \n]
        close $handle
    }
    lassign $texts old new
    if {[llength $old] != [llength $new]} {
        error "$fresh: [llength $new] lines, [llength $old] in $committed"
    }
    set number 0
    foreach a $old b $new {
        incr number
        if {$a eq $b} {
            continue
        }
        if {[string match #* $a] || [llength $a] != [llength $b]} {
            error "$fresh:$number differs: '$b' against '$a'"
        }
        foreach x $a y $b {
            if {$x eq $y} {
                continue
            }
            if {![string is double -strict $x] || ![string is double -strict $y]
                || abs($x - $y) > 1e-4 * max(abs($x), abs($y)) + 1e-9} {
                error "$fresh:$number differs: '$b' against '$a'"
            }
        }
    }
}

proc test::summary {} {
    variable passed
    variable failed
    variable missed
    if {[llength $missed]} {
        puts "listed misses: [join $missed {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
