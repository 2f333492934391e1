# ----------------------------------------------------------------------------
# pkgIndex.tcl   package index of the sizing tool
# ----------------------------------------------------------------------------

package ifneeded cellsizer 0.1 [list apply {{dir} {
    foreach part {kit raw tables table instances constants mismatch proof targets unitcell size sizes unitproof benchcells comparator icompproof loopproof xschem segment decode segproof cace} {
        source [file join $dir $part.tcl]
    }
    package provide cellsizer 0.1
}} $dir]
