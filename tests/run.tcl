#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   project test runner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]

foreach script [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    source $script
}

test::summary
