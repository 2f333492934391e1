# ----------------------------------------------------------------------------
# test_loop.tcl   follower loop, its capacitor and its proof
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval loop_test {
    variable folder [file join build tests loop]
    variable cases  [file join tests cases tables]
    variable kit    [cellsizer::kit::load sky130]
    variable pi     [expr {acos(-1)}]
    file delete -force $folder
    file mkdir $folder
}

# A loop of the comparator's form in uS and fF, with no cascode pole and no
# output conductance unless given
proc loop_test::loop {args} {
    return [dict merge [dict create gm7 100.0 gmf 10.0 g_gate 10.0 c_gate 1000.0 g_bus 0.0 \
        c_bus 100.0 tau_d 0.0] [dict create {*}$args]]
}

# The crossing of a magnitude that falls with omega, by bisection on a log
# scale, for the hand cases below
proc loop_test::crossing {magnitude} {
    set low 1e-7
    set high 1e3
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$magnitude $middle] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# ---------------------------------------------------------------- loop model

# Without CF the loop is an integrator at CBUS and the pole of VG:
# |T| = gmf gm7 / (w Cb sqrt(g^2 + (w Cg)^2)), which is 1 where
# 1e6 w^4 + 100 w^2 - 100 = 0, w = 0.099751, and the margin is
# 90 - atan(w Cg / g) = 5.725 degrees.
test::case "follower loop without CF: 5.73 degrees at 15.88 MHz, by hand" {
    set u [expr {(-100.0 + sqrt(100.0 ** 2 + 4e8)) / 2e6}]
    set omega [expr {sqrt($u)}]
    test::near "crossing by hand" $omega 0.099751 1e-6
    set want [expr {90.0 - atan($omega * 100.0) * 180.0 / $loop_test::pi}]
    test::near "margin by hand" $want 5.725 1e-3
    set result [cellsizer::comparator::loop_margin [loop_test::loop] 0.0]
    test::near margin [dict get $result margin] $want 0.05
    test::near "crossing, MHz" [dict get $result crossing] [expr {$omega * 1e3 / (2 * $loop_test::pi)}] 0.02
}

# With CF, tau_d 0 and g_bus 0 the loop is
# T = gmf (gm7 - s CF) / (s (g Cb' + CF gm7 + s (Cg' Cb' - CF^2))),
# whose phase is -atan(w CF / gm7) - 90 - atan(w a / b).
test::case "follower loop with CF of 500 fF: margin and crossing of the closed form" {
    set cf 500.0
    set cg [expr {1000.0 + $cf}]
    set cb [expr {100.0 + $cf}]
    set a [expr {$cg * $cb - $cf * $cf}]
    set b [expr {10.0 * $cb + $cf * 100.0}]
    set magnitude [list apply {{cf a b w} {
        expr {10.0 * hypot(100.0, $w * $cf) / ($w * hypot($b, $w * $a))}
    }} $cf $a $b]
    set omega [loop_test::crossing $magnitude]
    set phase [expr {-atan($omega * $cf / 100.0) - $loop_test::pi / 2 - atan($omega * $a / $b)}]
    set want [expr {180.0 + $phase * 180.0 / $loop_test::pi}]
    set result [cellsizer::comparator::loop_margin [loop_test::loop] $cf]
    test::near margin [dict get $result margin] $want 0.05
    test::near "crossing, MHz" [dict get $result crossing] [expr {$omega * 1e3 / (2 * $loop_test::pi)}] 0.01
    if {$want < 60.0 || $want > 85.0} {
        error "the closed form gives $want degrees, not a compensated loop"
    }
}

# The cascode pole adds -atan(w tau_d) and divides the gain by
# sqrt(1 + (w tau_d)^2) in the loop without CF.
test::case "follower loop without CF and a cascode pole of 20 ns: one more pole" {
    set magnitude [list apply {{w} {
        expr {1000.0 / ($w * 100.0 * hypot(10.0, $w * 1000.0) * hypot(1.0, $w * 20.0))}
    }}]
    set omega [loop_test::crossing $magnitude]
    set want [expr {90.0 - (atan($omega * 100.0) + atan($omega * 20.0)) * 180.0 / $loop_test::pi}]
    set result [cellsizer::comparator::loop_margin [loop_test::loop tau_d 20.0] 0.0]
    test::near margin [dict get $result margin] $want 0.05
    if {$want >= 0} {
        error "the hand margin is $want, not below zero"
    }
}

test::case "follower loop whose gain stays below 1: 180 degrees" {
    set result [cellsizer::comparator::loop_margin [loop_test::loop g_bus 1000.0] 0.0]
    test::near margin [dict get $result margin] 180.0 0
}

test::case "follower loop: a larger CF gives more margin and a lower crossing" {
    set small [cellsizer::comparator::loop_margin [loop_test::loop] 200.0]
    set large [cellsizer::comparator::loop_margin [loop_test::loop] 400.0]
    if {[dict get $large margin] <= [dict get $small margin]} {
        error "margin [dict get $large margin] at 400 fF against [dict get $small margin] at 200 fF"
    }
    if {[dict get $large crossing] >= [dict get $small crossing]} {
        error "crossing [dict get $large crossing] at 400 fF against [dict get $small crossing] at 200 fF"
    }
}

# ---------------------------------------------------------------- capacitor

# 2.0 fF/um2 on W and L grown by 0.15 um: 14 x 14 um is 2 x 14.15^2 fF.
test::case "capacitor of 14 x 14 um: 400.445 fF, by hand" {
    set cf [cellsizer::comparator::device mim 14.0 14.0]
    test::near capacitance [cellsizer::comparator::plate $loop_test::kit $cf] 400.445 1e-6
}

test::case "capacitor of a type that the kit does not have is refused" {
    test::raises {*has no capacitor 'cap'*} {
        cellsizer::comparator::plate $loop_test::kit [cellsizer::comparator::device cap 10.0 10.0]
    }
    test::raises {*kit sg13g2 has no capacitor*} {
        cellsizer::comparator::plate [cellsizer::kit::load sg13g2] [cellsizer::comparator::device mim 10.0 10.0]
    }
}

# The side whose least margin over the loops first reaches the target wins.
# The margin of the weaker loop is read at sides 13 and 14, and the target
# set just past it either way, with the loops given in both orders.
test::case "CF: the smallest side that meets the margin at every loop, loops in both orders" {
    set weak [loop_test::loop gmf 20.0 g_gate 20.0]
    set strong [loop_test::loop]
    set margins {}
    foreach side {13 14} {
        set cf [cellsizer::comparator::device mim $side $side]
        set weak_margin [dict get [cellsizer::comparator::loop_margin $weak \
            [cellsizer::comparator::plate $loop_test::kit $cf]] margin]
        set strong_margin [dict get [cellsizer::comparator::loop_margin $strong \
            [cellsizer::comparator::plate $loop_test::kit $cf]] margin]
        if {$weak_margin >= $strong_margin} {
            error "the weak loop keeps $weak_margin degrees at side $side, the strong one $strong_margin"
        }
        lappend margins $weak_margin
    }
    lassign $margins at13 at14
    foreach loops [list [list $weak $strong] [list $strong $weak]] {
        foreach {want side} [list [expr {$at14 - 0.01}] 14 [expr {$at14 + 0.01}] 15 \
                [expr {$at13 - 0.01}] 13] {
            set cf [cellsizer::comparator::plate_for $loop_test::kit $loops $want]
            if {[dict get $cf w] != $side || [dict get $cf l] != $side} {
                error "target $want gave [dict get $cf w] x [dict get $cf l] um, not $side"
            }
        }
    }
}

test::case "CF: the largest side where no side meets the margin, and no loop is refused" {
    set cf [cellsizer::comparator::plate_for $loop_test::kit [list [loop_test::loop]] 89.9]
    if {[dict get $cf w] != 30} {
        error "gave [dict get $cf w] um"
    }
    test::raises {*no loop*} {cellsizer::comparator::plate_for $loop_test::kit {} 60.0}
}

# ---------------------------------------------------------------- recovery

namespace eval loop_test {
    cellsizer::unitcell::use sky130 [file join $cases sky130]
    variable point  [dict create process tt temp 27 vdd 1.8]
    variable design [dict create bias 4.0 follower 0.5 \
        m7 [cellsizer::comparator::device pmos 64.0 2.0 2 8] \
        mb [cellsizer::comparator::device nmos 2.0 2.0] \
        mt [cellsizer::comparator::device nmos 2.0 16.0]]
}

# One step of 5 mV: the trapezoid of the gate capacitance of both sides at
# its two ends
test::case "gate charge over 5 mV: the trapezoid of both sides by hand" {
    set op [dict create ng 0.68 vsd7 0.2]
    set m7 [dict get $loop_test::design m7]
    set low [cellsizer::comparator::capacitance $loop_test::point $m7 cgg 1.12 0.2 0]
    set high [cellsizer::comparator::capacitance $loop_test::point $m7 cgg 1.115 0.2 0]
    set want [expr {0.5 * 2.0 * ($low + $high) * 0.005}]
    set charge [cellsizer::comparator::gate_charge $loop_test::point $loop_test::design $op 0.685]
    test::near "charge, fC" $charge $want [expr {1e-9 * $want}]
    test::near "no swing" [cellsizer::comparator::gate_charge $loop_test::point $loop_test::design $op 0.68] 0.0 0
}

# MT of 16 um is read at the 4 um of the tables and scaled by 4/16, and one
# of 2 um is read as it is.
test::case "follower bias: MT beyond the tables is scaled by the ratio of lengths" {
    set design $loop_test::design
    set vgs [cellsizer::comparator::gate $loop_test::point [dict get $design mb] 4.0 1.0]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [cellsizer::comparator::gate $loop_test::point [dict get $design mb] 4.0 $vgs]
    }
    set probe [cellsizer::comparator::device nmos 2.0 4.0]
    set want [expr {[cellsizer::comparator::value $loop_test::point $probe id $vgs 0.68 0] * 4.0 / 16.0}]
    test::near "16 um" [cellsizer::comparator::follower_bias $loop_test::point $design 0.68] $want 1e-9
    dict set design mt [cellsizer::comparator::device nmos 2.0 2.0]
    test::near "2 um, a copy of MB" [cellsizer::comparator::follower_bias $loop_test::point $design 0.68] \
        [cellsizer::comparator::value $loop_test::point [dict get $design mt] id $vgs 0.68 0] 1e-9
}

# ---------------------------------------------------------------- proof

proc loop_test::prediction {process margin crossing} {
    return [dict create point [dict create process $process temp -40 vdd 1.62] margin $margin \
        crossing $crossing]
}

proc loop_test::rows {args} {
    set rows {}
    foreach {quantity process value} $args {
        lappend rows [dict create quantity $quantity process $process temp -40 vdd 1.62 value $value \
            unit - at -]
    }
    return $rows
}

foreach {label margin crossing pass} {
    "margin 9.9 degrees above"     69.9  5.0   1
    "margin 10.1 degrees above"    70.1  5.0   0
    "margin 10.1 degrees below"    49.9  5.0   0
    "crossing 1.39 times"          60.0  6.95  1
    "crossing 1.41 times"          60.0  7.05  0
    "crossing 0.61 times"          60.0  3.05  1
    "crossing 0.59 times"          60.0  2.95  0
} {
    test::case "loop proof: $label the simulation ([expr {$pass ? "passes" : "fails"}])" {
        set result [cellsizer::loopproof::judge [loop_test::prediction ss $margin $crossing] \
            [dict create margin 60.0 crossing 5.0]]
        if {[dict get $result pass] != $pass} {
            error [dict get $result text]
        }
    }
}

test::case "loop proof: the weakest predicted point, in both orders" {
    set weak [loop_test::prediction ss 61.0 5.0]
    set strong [loop_test::prediction ff 64.0 5.0]
    foreach predictions [list [list $weak $strong] [list $strong $weak]] {
        set pick [cellsizer::loopproof::weakest $predictions]
        if {[dict get $pick point process] ne "ss"} {
            error "picked [dict get $pick point process]"
        }
    }
}

test::case "loop proof: predictions pair margin and crossing, and refuse a lone one" {
    set found [cellsizer::loopproof::predictions [loop_test::rows loop_margin ss 61.0 loop_crossing ss 5.0]]
    if {[llength $found] != 1 || [dict get [lindex $found 0] margin] != 61.0} {
        error "read $found"
    }
    test::raises {*no loop crossing*} {
        cellsizer::loopproof::predictions [loop_test::rows loop_margin ss 61.0 loop_margin ff 62.0 \
            loop_crossing ss 5.0]
    }
    test::raises {*no loop margin*} {
        cellsizer::loopproof::predictions [loop_test::rows loop_margin ss 61.0 loop_crossing ss 5.0 \
            loop_crossing ff 5.0]
    }
    test::raises {*hold no loop_margin*} {
        cellsizer::loopproof::predictions [loop_test::rows loop_crossing ss 5.0]
    }
}

test::case "loop proof: a log without its figures or with a garbled one fails" {
    set path [file join $loop_test::folder ngspice.log]
    test::raises {*no ngspice log*} {cellsizer::loopproof::read_log [file join $loop_test::folder none.log]}
    test::store $path "loop_crossing_mhz = 5.5\n"
    test::raises {*no loop_phase_deg*} {cellsizer::loopproof::read_log $path}
    test::store $path "loop_crossing_mhz = 5.5\nloop_phase_deg = -1x5\n"
    test::raises {*no loop_phase_deg*} {cellsizer::loopproof::read_log $path}
    test::store $path "loop_crossing_mhz = 5.5\nloop_phase_deg = -115.5\n"
    set read [cellsizer::loopproof::read_log $path]
    test::near margin [dict get $read margin] 64.5 1e-9
    test::near crossing [dict get $read crossing] 5.5 0
}

test::case "loop proof: the netlist is broken at the gate of MF alone, and refused without it" {
    set source [file join build netlist sky130 seg6.spice]
    set text [cellsizer::loopproof::broken $loop_test::kit $source]
    if {![regexp -line {^XMF VDD GLOOP VG VSS } $text] || ![regexp -line {^VLOOP GLOOP CBUS 0 AC 1$} $text]} {
        error "no broken gate of MF"
    }
    if {[regexp -all {GLOOP} $text] != 2 || ![regexp -line {^XCF VG CBUS } $text]} {
        error "GLOOP appears [regexp -all {GLOOP} $text] times, or CF moved"
    }
    set copy [test::edited $source [file join $loop_test::folder gate.spice] "XMF VDD CBUS" "XMF VDD VG"]
    test::raises {*no NMOS of icomp has its gate on CBUS*} {cellsizer::loopproof::broken $loop_test::kit $copy}
}

# An icomp of two fingers of MF, as an extracted netlist writes it
test::case "loop proof: a given icomp takes the place of the segment's, and every finger of MF is broken" {
    set source [file join build netlist sky130 seg6.spice]
    set icomp [test::store [file join $loop_test::folder icomp.spice] [join {
        "* icomp, extracted"
        ".subckt icomp IBIAS CBUS CREF CRST COUT VDD VSS"
        "X0 VDD CBUS vg VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.15"
        "X1 vg CBUS VDD VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.15"
        "X2 d7 vcasp CBUS VDD sky130_fd_pr__pfet_01v8 w=5.57 l=1"
        ".ends icomp"} \n]\n]
    set text [cellsizer::loopproof::broken $loop_test::kit $source $icomp]
    if {[regexp -all -line {^X[01] \S+ GLOOP } $text] != 2 || ![regexp -line {^X2 d7 vcasp CBUS } $text]} {
        error "the fingers of MF are not both broken, or M5 moved"
    }
    if {[regexp -line {^XMF } $text] || [regexp -all -nocase -line {^\.subckt icomp } $text] != 1} {
        error "the segment's own icomp is still there"
    }
    test::store $icomp "* nothing\n"
    test::raises {*no subcircuit icomp*} {cellsizer::loopproof::broken $loop_test::kit $source $icomp}
}

# One AC run of the segment at the weakest predicted point, about 25 s
test::case "loop proof: the committed prediction against ngspice on the segment" {
    lassign [test::cli loop sky130 -work [file join $loop_test::folder run]] status output
    puts $output
    if {$status} {
        error "exit $status"
    }
}
