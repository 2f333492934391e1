# ----------------------------------------------------------------------------
# test_loop.tcl   follower loop on the segment with the extracted icomp
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

# One AC run of the segment at the weakest predicted point, with the icomp
# that the last sign-off run extracted in place of the schematic's
test::case "loop proof: the committed prediction against the segment with the extracted icomp" {
    set icomp [file join build signoff seg6_sky130 netlists icomp.spice]
    lassign [test::cli loop sky130 -icomp $icomp -work [file join build tests loop_extracted]] status output
    puts $output
    if {$status} {
        error "exit $status"
    }
}
