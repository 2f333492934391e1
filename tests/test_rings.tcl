# ----------------------------------------------------------------------------
# test_rings.tcl   guard ring check on drawn and built layouts
# ----------------------------------------------------------------------------

namespace eval rings {
    variable top     [file normalize [file join [file dirname [info script]] ..]]
    variable script  [file join $top layout check_rings.py]
    variable drawer  [file join $top tests draw_rings.py]
    variable folder  [file join $top build tests rings]
    variable built   [file join $top build layout sky130 icomp.gds]
    variable python  python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
}

proc rings::draw {} {
    variable python
    variable drawer
    variable folder
    file delete -force $folder
    exec $python $drawer $folder 2>@1
}

proc rings::drawn {name} {
    variable folder
    return [file join $folder $name.gds]
}

# Exit status and merged output of the check, -1 when it could not start.
proc rings::run {args} {
    variable python
    variable script
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
        }
    }
    return [list $code $output]
}

# Every glob pattern must match one whole line of the output.
proc rings::expect {status patterns args} {
    lassign [run {*}$args] code output
    if {$code != $status} {
        error "exit status $code, expected $status:\n$output"
    }
    set lines [split $output \n]
    foreach pattern $patterns {
        if {[lsearch -glob $lines $pattern] < 0} {
            error "no line matches '$pattern':\n$output"
        }
    }
    if {$status == 0 && [lsearch -glob $lines FAIL*] >= 0} {
        error "FAIL line with exit status 0:\n$output"
    }
}

proc rings::fails {name patterns} {
    expect 1 [concat $patterns {{RINGS FAIL}}] [drawn $name] icomp
}

# ---------------------------------------------------------------- drawn rings

test::case "rings: draw the test layouts" {
    rings::draw
}

test::case "rings: clean layout passes" {
    rings::expect 0 {
        {substrate ring: closed, encloses 4 of 4 devices, 4 sides contacted, net VSS: pass}
        {n-well ring: closed, encloses 1 of 1 PMOS, 4 sides contacted, net VDD: pass}
        {RINGS PASS}
    } [rings::drawn clean] icomp
}

test::case "rings: grid step gap in the substrate tap" {
    rings::fails tap_gap {{FAIL no closed substrate ring*}}
}

test::case "rings: grid step gap in the n-well tap" {
    rings::fails well_gap {{FAIL no closed n-well ring*}}
}

test::case "rings: grid step gap in the substrate metal1" {
    rings::fails metal_gap {
        {substrate ring: closed, encloses 4 of 4 devices*}
        {FAIL substrate ring: metal1 not closed*}
    }
}

test::case "rings: grid step gap in the substrate li1" {
    rings::fails li1_gap {{FAIL substrate ring: li1 not closed*}}
}

test::case "rings: one nMOS outside the substrate ring" {
    rings::fails nmos_out {
        {FAIL 1 of 5 devices outside the substrate ring: (-2.500, 2.500)}
    }
}

test::case "rings: PMOS outside the n-well ring" {
    rings::fails pmos_out {
        {substrate ring: closed, encloses 5 of 5 devices*}
        {FAIL 1 of 2 PMOS outside the n-well ring: (2.500, 5.000)}
    }
}

# ---------------------------------------------------------------- picks

foreach order {near_first far_first} {
    test::case "rings: two devices outside, $order" [list rings::fails two_out_$order {
        {FAIL 2 of 6 devices outside the substrate ring:*(-7.500, 2.500)*}
        {FAIL 2 of 6 devices outside the substrate ring:*(-2.500, 2.500)*}
    }]
}

foreach order {wide_first core_first} {
    test::case "rings: loop with the most devices is used, $order" [list rings::fails loops_$order {
        {substrate ring: closed, encloses 4 of 5 devices*}
        {substrate ring: other ptap loop at (20.000, 0.000; 40.000, 10.000) encloses 1 of 5*}
        {FAIL 1 of 5 devices outside the substrate ring: (30.500, 5.000)}
    }]
}

# ---------------------------------------------------------------- nets and contacts

test::case "rings: tap strip without a loop" {
    rings::fails strip {{FAIL no closed substrate ring*}}
}

test::case "rings: substrate ring without a label" {
    rings::fails unlabelled {{FAIL substrate ring: not connected to VSS*}}
}

test::case "rings: substrate ring labelled VDD" {
    rings::fails wrong_label {
        {FAIL substrate ring: not connected to VSS*}
        {FAIL substrate ring: shorted to VDD}
    }
}

test::case "rings: metal1 strap between the rings" {
    rings::fails strap {
        {FAIL substrate ring: shorted to VDD}
        {FAIL n-well ring: shorted to VSS}
    }
}

test::case "rings: substrate side without licon" {
    rings::fails no_licon {
        {substrate ring: closed, encloses 4 of 4 devices, 3 of 4 sides contacted*}
        {FAIL substrate ring: side without licon*}
    }
}

test::case "rings: substrate side without mcon" {
    rings::fails no_mcon {{FAIL substrate ring: side without mcon*}}
}

# ---------------------------------------------------------------- inputs

test::case "rings: missing GDS file" {
    rings::fails absent {{FAIL no GDS file*absent.gds}}
}

test::case "rings: garbled GDS file" {
    rings::fails garbled {{FAIL cannot read*garbled.gds*}}
}

test::case "rings: top cell is not icomp" {
    rings::fails other_top {{FAIL no top cell icomp in*(top cells: other)}}
}

test::case "rings: cell without a ring entry" {
    rings::expect 1 {{FAIL no ring table entry for cell nocell*} {RINGS FAIL}} \
        [rings::drawn clean] nocell
}

test::case "rings: tap layer missing" {
    rings::fails no_tap {{FAIL layer tap (65/44) missing*}}
}

test::case "rings: wrong command line" {
    rings::expect 2 {{usage: check_rings.py GDS CELL}} [rings::drawn clean]
}

# ---------------------------------------------------------------- built layout

test::case "rings: built icomp passes" {
    if {![file exists $rings::built]} {
        error "no $rings::built, run make layouts"
    }
    rings::expect 0 {
        {substrate ring: closed*net VSS: pass}
        {n-well ring: closed*net VDD: pass}
        {RINGS PASS}
    } $rings::built icomp
}
