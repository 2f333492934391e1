#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   project test runner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]

# The tests under tests/signoff read the results of the last sign-off run,
# those under tests/cace the last short CACE run, and those under
# tests/characterise the last characterisation runs, and each runs after it.
set folder [file join $root tests]
if {[lindex $argv 0] in {signoff cace characterise}} {
    set folder [file join $root tests [lindex $argv 0]]
}
foreach script [lsort [glob -nocomplain [file join $folder test_*.tcl]]] {
    source $script
}

test::summary
