#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   project test runner
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]

# The tests under tests/signoff read the results of the last sign-off run,
# and run after it.
set folder [file join $root tests]
if {[lindex $argv 0] eq "signoff"} {
    set folder [file join $root tests signoff]
}
foreach script [lsort [glob -nocomplain [file join $folder test_*.tcl]]] {
    source $script
}

test::summary
