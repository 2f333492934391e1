# ----------------------------------------------------------------------------
# test_mismatch_sim.tcl   built kit constants and the sigma/I comparison
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval mismatch_sim {
    variable cases  [file join tests cases constants]
    variable built  [file join build constants]
    variable tool   [file join cellsizer cellsizer]

    # per-instance mismatch parameters of the kits' mismatch sections, in um:
    # sw_mm_vth0_* of the SKY130 global models, and *_delvto_mm,
    # *_factuo_mm, *_dw_mm and *_dl_mm of sg13g2_moslv_mismatch.lib
    variable kit_vt {
        sky130 {nmos 3.356e-3 pmos 5.856e-3}
        sg13g2 {nmos 3.9e-3   pmos 2.2e-3}
    }
    variable kit_beta {
        sg13g2 {nmos 5e-3 pmos 3.3e-3}
    }
    variable kit_edge {dw 4e-3 dl 2e-3}
}

# The SKY130 nfet_01v8 scales its whole threshold shift, mismatch included,
# by a factor of W and L. The pfet_01v8 adds its mismatch after that factor.
proc mismatch_sim::geometry {kit type w l} {
    if {$kit ne "sky130" || $type ne "nmos"} {
        return 1.0
    }
    return [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
        * (0.001 * 56 / ($w * $l) + 0.999)}]
}

# expected pair constants of one shape, from the kit parameters
proc mismatch_sim::expected {kit type w l} {
    variable kit_vt
    variable kit_beta
    variable kit_edge
    set scale [expr {sqrt(2.0 * $w * $l)}]
    set a_vt [expr {[dict get $kit_vt $kit $type] * [geometry $kit $type $w $l] * sqrt(2.0)}]
    set a_beta 0.0
    if {[dict exists $kit_beta $kit $type]} {
        set factor [dict get $kit_beta $kit $type]
        set spread [expr {sqrt($factor ** 2 / ($w * $l) + ([dict get $kit_edge dw] / $w) ** 2 \
            + ([dict get $kit_edge dl] / $l) ** 2)}]
        set a_beta [expr {$spread * $scale}]
    }
    return [list $a_vt $a_beta]
}

# ---------------------------------------------------------------- constants

test::case "constants: the built files equal the committed ones" {
    foreach name {sky130 sg13g2} {
        test::same_numbers [cellsizer::constants::path $name $mismatch_sim::cases] \
            [cellsizer::constants::path $name $mismatch_sim::built]
    }
}

# Each shape has 250 instances, so a spread is known to about 4.5 %. The
# limits are 15 % a shape and 10 % for the fit of three shapes.
test::case "constants: A_VT and A_beta against the kit parameters" {
    foreach name {sky130 sg13g2} {
        set constants [cellsizer::constants::load $name $mismatch_sim::built]
        set sums {}
        foreach area [dict get $constants areas] {
            dict with area {}
            lassign [mismatch_sim::expected $name $device $w $l] a_vt_kit a_beta_kit
            test::near "$name $device $w/$l A_VT (mV um)" [expr {1e3 * $a_vt}] \
                [expr {1e3 * $a_vt_kit}] [expr {0.15e3 * $a_vt_kit}]
            if {$a_beta_kit > 0} {
                test::near "$name $device $w/$l A_beta (% um)" [expr {1e2 * $a_beta}] \
                    [expr {1e2 * $a_beta_kit}] [expr {0.15e2 * $a_beta_kit}]
            } elseif {$a_beta > 1e-5} {
                error "$name $device $w/$l has A_beta [expr {1e2 * $a_beta}] % um, and the kit none"
            }
            if {![dict exists $sums $device]} {
                dict set sums $device {vt 0 beta 0 count 0}
            }
            dict with sums $device {
                set vt   [expr {$vt + $a_vt_kit ** 2}]
                set beta [expr {$beta + $a_beta_kit ** 2}]
                incr count
            }
        }
        dict for {device sum} $sums {
            set fit [dict get $constants devices $device]
            set count [dict get $sum count]
            set a_vt_kit [expr {sqrt([dict get $sum vt] / $count)}]
            set a_beta_kit [expr {sqrt([dict get $sum beta] / $count)}]
            test::near "$name $device fit A_VT" [dict get $fit a_vt] $a_vt_kit [expr {0.1 * $a_vt_kit}]
            test::near "$name $device fit A_beta" [dict get $fit a_beta] $a_beta_kit \
                [expr {max(1e-5, 0.1 * $a_beta_kit)}]
        }
    }
}

test::case "constants: a mismatch run never calls the prediction" {
    rename cellsizer::mismatch::sigma saved_sigma
    proc cellsizer::mismatch::sigma {args} {
        error "the prediction was called"
    }
    set failed [catch {
        set kit [cellsizer::kit::load sg13g2]
        cellsizer::constants::extract $kit [dict create instances 100 seed 1 \
            out build/tests/constants/run work build/tests/constants/run]
    } message]
    rename cellsizer::mismatch::sigma {}
    rename saved_sigma cellsizer::mismatch::sigma
    if {$failed} {
        error $message
    }
}

# ---------------------------------------------------------------- comparison

test::case "proof: predicted sigma/I within 25 % of 200 instances on both kits" {
    foreach name {sky130 sg13g2} {
        set status [catch {exec [info nameofexecutable] $mismatch_sim::tool sigma $name 2>@1} output]
        puts [string trim $output]
        set lines [split [string trim $output] \n]
        if {$status || [lindex $lines end] ne "SIGMA PASS"} {
            error "cellsizer sigma $name gave status $status"
        }
        set within [llength [lsearch -all -glob $lines "*within the 25 % band"]]
        if {$within != 2} {
            error "cellsizer sigma $name compared $within points, not 2"
        }
    }
}
