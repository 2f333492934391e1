# ----------------------------------------------------------------------------
# lib.tcl   shared Magic drawing helpers for SKY130 cells
# ----------------------------------------------------------------------------

namespace eval lay {
    variable grid     0.005
    variable outdir   ""
    variable devices  [dict create]

    # Rules shared by every cell (um)
    variable rules [dict create]
    dict set rules  m1_pin          0.26    ;# metal1 width under a via1
    dict set rules  via1_size       0.26    ;# via1 as drawn in Magic
    dict set rules  via1_end        0.03    ;# metal end beyond a via1
    dict set rules  via2_size       0.28    ;# via2 as drawn in Magic
    dict set rules  via3_size       0.32    ;# via3 as drawn in Magic
    dict set rules  line_end        0.06    ;# metal3 line beyond its via2
    dict set rules  m3_width        0.40    ;# vertical metal3 line
    dict set rules  m3_pitch        0.80    ;# metal3 line pitch
    dict set rules  stack_pad       0.38    ;# metal2 pad of a via1/via2 stack
    dict set rules  cont_size       0.17    ;# licon and mcon
    dict set rules  cont_inset      0.20    ;# contact row inset at strip ends
    dict set rules  well_over_tap   0.18    ;# n-well enclosure of an n-tap
    dict set rules  track_width     0.32    ;# channel track
    dict set rules  track_pitch     0.50    ;# channel track pitch
    dict set rules  track_end       0.30    ;# track beyond its outer pins
}

proc lay::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# ---------------------------------------------------------------- basics

proc lay::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc lay::um {value} {
    return "[format %.3f [snap $value]]um"
}

# Save the edit cell into the output folder under its own name. Magic renames
# a cell saved through a path, so the save runs from inside the folder.
proc lay::save_cell {name {gds 0}} {
    variable outdir
    set home [pwd]
    cd $outdir
    set failed [catch {
        save $name
        if {$gds} {gds write $name}
    } message]
    cd $home
    if {$failed} {error $message}
}

proc lay::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc lay::init {folder} {
    variable devices
    variable outdir
    set outdir  $folder
    set devices [dict create]
    file mkdir $outdir
    addpath $outdir
}

# ---------------------------------------------------------------- vias

proc lay::via1 {xc yc {height 0}} {
    set half [expr {[rule via1_size] / 2.0}]
    set up   [expr {max($half, $height / 2.0)}]
    rect via1 [expr {$xc - $half}] [expr {$yc - $up}] [expr {$xc + $half}] [expr {$yc + $up}]
}

proc lay::via2 {xc yc} {
    set half [expr {[rule via2_size] / 2.0}]
    rect via2 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc lay::via3 {xc yc} {
    set half [expr {[rule via3_size] / 2.0}]
    rect via3 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# Metal1 to metal3 at one point. The caller owns the metal1 and metal3.
proc lay::stack13 {xc yc} {
    set half [expr {[rule stack_pad] / 2.0}]
    rect m2 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    via1 $xc $yc
    via2 $xc $yc
}

proc lay::m3_line {xc y0 y1} {
    set half [expr {[rule m3_width] / 2.0}]
    rect m3 [expr {$xc - $half}] $y0 [expr {$xc + $half}] $y1
}

# ---------------------------------------------------------------- taps

# Tap strip along its long side, with one contact row down the middle
proc lay::tap_strip {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set half  [expr {[rule cont_size] / 2.0}]
    set inset [rule cont_inset]
    rect $diff $x0 $y0 $x1 $y1
    rect li    $x0 $y0 $x1 $y1
    rect m1    $x0 $y0 $x1 $y1
    if {($x1 - $x0) >= ($y1 - $y0)} {
        set yc [expr {($y0 + $y1) / 2.0}]
        set box [list [expr {$x0 + $inset}] [expr {$yc - $half}] [expr {$x1 - $inset}] [expr {$yc + $half}]]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        set box [list [expr {$xc - $half}] [expr {$y0 + $inset}] [expr {$xc + $half}] [expr {$y1 - $inset}]]
    }
    rect $cont {*}$box
    rect mcon  {*}$box
}

# Closed tap ring, outer edge given. Contact rows stop short of the corners
# so that no contact region is L-shaped.
proc lay::tap_ring {kind x0 y0 x1 y1 width} {
    set left   [expr {$x0 + $width}]
    set bottom [expr {$y0 + $width}]
    set right  [expr {$x1 - $width}]
    set top    [expr {$y1 - $width}]
    tap_strip $kind $x0 $y0 $x1 $bottom
    tap_strip $kind $x0 $top $x1 $y1
    tap_strip $kind $x0 $bottom $left $top
    tap_strip $kind $right $bottom $x1 $top
    if {$kind eq "n"} {
        set grow [rule well_over_tap]
        rect nwell [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$bottom + $grow}]
        rect nwell [expr {$x0 - $grow}] [expr {$top - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        rect nwell [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$left + $grow}] [expr {$y1 + $grow}]
        rect nwell [expr {$right - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

# ---------------------------------------------------------------- devices

# Rectangles of a saved .mag file, in um, keyed by layer
proc lay::read_mag {path} {
    set scale  0.01
    set layer  ""
    set layers [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                                             [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    return $layers
}

proc lay::bbox {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc lay::touch {first second} {
    lassign $first  ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Merge touching rectangles into the bounding boxes of their groups
proc lay::groups {boxes} {
    set merged {}
    foreach box $boxes {
        set joined [list $box]
        set rest {}
        foreach group $merged {
            set hit 0
            foreach part $group {
                if {[touch $part $box]} {set hit 1; break}
            }
            if {$hit} {
                set joined [concat $joined $group]
            } else {
                lappend rest $group
            }
        }
        set merged [concat $rest [list $joined]]
    }
    set result {}
    foreach group $merged {
        lappend result [bbox $group]
    }
    return $result
}

proc lay::sort_x {boxes} {
    return [lsort -real -index 0 $boxes]
}

# Draw a kit device into a cell of its own and return the rectangles of the
# saved cell
proc lay::generate {model name params} {
    variable outdir
    cellname create $name
    load $name -silent
    sky130::${model}_draw $params
    property library sky130
    property gencell $model
    property parameters $params
    save_cell $name
    return [read_mag [file join $outdir $name.mag]]
}

proc lay::extent {layers} {
    set everything {}
    dict for {layer boxes} $layers {
        if {$layer ni {checkpaint properties labels}} {
            set everything [concat $everything $boxes]
        }
    }
    return [bbox $everything]
}

# Draw one MOSFET through the kit generator (no guard ring) and measure it.
# Returns a dict: cell, bbox, diff, well, cols (metal1 of each diffusion
# contact, left to right, drain first), gtop and gbot (metal1 gate pads).
proc lay::device {type w l nf {topc 1} {botc 1}} {
    variable devices
    set model sky130_fd_pr__${type}_01v8
    set params [dict create w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]
    set params [dict merge [sky130::${model}_defaults] $params]
    set params [sky130::${model}_check $params]
    set name ${model}_[magic::get_gencell_hash $params]
    if {[dict exists $devices $name]} {
        return [dict get $devices $name]
    }

    set layers [generate $model $name $params]
    set diffs {}
    set conts {}
    foreach layer {ndiff pdiff nmos pmos ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {
            set diffs [concat $diffs [dict get $layers $layer]]
        }
        if {$layer in {ndiffc pdiffc} && [dict exists $layers $layer]} {
            set conts [concat $conts [dict get $layers $layer]]
        }
    }
    set diff [bbox $diffs]
    set ymid [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
    set polys [dict get $layers polycont]
    set cols {}
    set gtop {}
    set gbot {}
    foreach metal [groups [dict get $layers metal1]] {
        set kind ""
        foreach cont $conts {
            if {[touch $cont $metal]} {set kind col}
        }
        foreach poly $polys {
            if {[touch $poly $metal]} {set kind gate}
        }
        if {$kind eq "col"} {
            lappend cols $metal
        } elseif {$kind eq "gate"} {
            if {[lindex $metal 1] > $ymid} {lappend gtop $metal} else {lappend gbot $metal}
        }
    }
    set well {}
    if {[dict exists $layers nwell]} {
        set well [bbox [dict get $layers nwell]]
    }
    set geometry [dict create cell $name type $type bbox [extent $layers] \
            diff $diff well $well cols [sort_x $cols] \
            gtop [sort_x $gtop] gbot [sort_x $gbot]]
    if {[llength $cols] != $nf + 1} {
        error "device $name: found [llength $cols] contact columns for nf=$nf"
    }
    dict set devices $name $geometry
    return $geometry
}

# Draw one MiM capacitor through the kit generator and measure it. Returns a
# dict: cell, bbox, cap (capm), plate (metal3 bottom plate) and top (metal4
# top plate on the capm contact).
proc lay::capacitor {w l} {
    variable devices
    set model sky130_fd_pr__cap_mim_m3_1
    set params [dict merge [sky130::${model}_defaults] [dict create w $w l $l]]
    set params [sky130::${model}_check $params]
    if {[dict get $params w] != $w || [dict get $params l] != $l} {
        error "capacitor $w x $l um is outside the range of $model"
    }
    set name ${model}_[magic::get_gencell_hash $params]
    if {[dict exists $devices $name]} {
        return [dict get $devices $name]
    }

    set layers [generate $model $name $params]
    set cap [bbox [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]]]
    set top {}
    foreach metal [groups [dict get $layers metal4]] {
        if {[touch $metal $cap]} {set top $metal}
    }
    set geometry [dict create cell $name bbox [extent $layers] cap $cap \
            plate [bbox [dict get $layers metal3]] top $top]
    dict set devices $name $geometry
    return $geometry
}

proc lay::shift_box {dx dy box} {
    if {$box eq ""} {return ""}
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc lay::flip_box {box} {
    if {$box eq ""} {return ""}
    lassign $box x0 y0 x1 y1
    return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
}

# Apply a box transform to every box and box list of a geometry
proc lay::transform {geometry command} {
    foreach key {bbox diff well cap plate top} {
        if {[dict exists $geometry $key]} {
            dict set geometry $key [{*}$command [dict get $geometry $key]]
        }
    }
    foreach key {cols gtop gbot} {
        if {[dict exists $geometry $key]} {
            set moved {}
            foreach box [dict get $geometry $key] {
                lappend moved [{*}$command $box]
            }
            dict set geometry $key [sort_x $moved]
        }
    }
    return $geometry
}

proc lay::shift {geometry dx dy} {
    return [transform $geometry [list lay::shift_box $dx $dy]]
}

# Geometry of a cell mirrored about its own y axis
proc lay::flip {geometry} {
    return [transform $geometry lay::flip_box]
}

# Place a device with its origin at (x, y) and return the moved geometry.
# A flipped device is mirrored about its own y axis first.
proc lay::place {geometry x y {instance ""} {flipped 0}} {
    set x [snap $x]
    set y [snap $y]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flipped} {
        getcell [dict get $geometry cell] h child 0 0
        set geometry [flip $geometry]
    } else {
        getcell [dict get $geometry cell] child 0 0
    }
    if {$instance ne ""} {
        identify $instance
    }
    select clear
    return [shift $geometry $x $y]
}

proc lay::xc {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc lay::yc {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# ---------------------------------------------------------------- channel

# A channel of horizontal metal2 tracks below a row. Every pin is a vertical
# line that enters from above: kind m1 (via1 at its track) or m3 (via2).
# A pin is a dict {net kind xc ytop}, and spans holds fixed track extents.
proc lay::channel_plan {pins spans {quiet {}}} {
    set extents [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set xc  [dict get $pin xc]
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] x0 x1
            dict set extents $net [list [expr {min($x0, $xc)}] [expr {max($x1, $xc)}]]
        } else {
            dict set extents $net [list $xc $xc]
        }
    }
    set reach [rule track_end]
    set order {}
    dict for {net span} $extents {
        lassign $span x0 x1
        set span [list [expr {$x0 - $reach}] [expr {$x1 + $reach}]]
        if {[dict exists $spans $net]} {
            set span [dict get $spans $net]
        }
        dict set extents $net $span
        lappend order [list $net {*}$span]
    }

    # Quiet nets on their own bottom tracks, shielded above by the fixed spans
    # of the supplies. A reset line beside node S would kick it by tens of mV
    # at every release.
    set first {}
    set fixed {}
    set free {}
    foreach item $order {
        set net [lindex $item 0]
        if {$net in $quiet} {
            lappend first $item
        } elseif {[dict exists $spans $net]} {
            lappend fixed $item
        } else {
            lappend free $item
        }
    }
    set first [lsort -command [list lay::quiet_order $quiet] $first]
    set free [lsort -real -index 1 $free]
    set tracks {}
    set assign [dict create]
    set gap [expr {[rule track_pitch] - [rule track_width]}]
    foreach item [concat $first $fixed $free] {
        lassign $item net x0 x1
        set slot -1
        if {![dict exists $spans $net] && $net ni $quiet} {
            for {set index 0} {$index < [llength $tracks]} {incr index} {
                if {[lindex $tracks $index] + $gap < $x0} {
                    set slot $index
                    break
                }
            }
        }
        if {$slot < 0} {
            lappend tracks $x1
            set slot [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $slot $x1
        }
        dict set assign $net $slot
    }
    return [dict create assign $assign extents $extents count [llength $tracks]]
}

proc lay::quiet_order {quiet a b} {
    return [expr {[lsearch $quiet [lindex $a 0]] - [lsearch $quiet [lindex $b 0]]}]
}

proc lay::track_y {plan y0 net} {
    set slot [dict get $plan assign $net]
    return [expr {$y0 + [rule track_width] / 2.0 + $slot * [rule track_pitch]}]
}

proc lay::channel_draw {plan pins y0} {
    set half [expr {[rule track_width] / 2.0}]
    dict for {net span} [dict get $plan extents] {
        set yc [track_y $plan $y0 $net]
        rect m2 [lindex $span 0] [expr {$yc - $half}] [lindex $span 1] [expr {$yc + $half}]
    }
    set pin_half [expr {[rule m1_pin] / 2.0}]
    foreach pin $pins {
        set net  [dict get $pin net]
        set xc   [dict get $pin xc]
        set ytop [dict get $pin ytop]
        set yc   [track_y $plan $y0 $net]
        if {[dict get $pin kind] eq "m1"} {
            set ybot [expr {$yc - [rule via1_size] / 2.0 - [rule via1_end]}]
            rect m1 [expr {$xc - $pin_half}] $ybot [expr {$xc + $pin_half}] $ytop
            via1 $xc $yc
        } else {
            set ybot [expr {$yc - [rule via2_size] / 2.0 - [rule line_end]}]
            m3_line $xc $ybot $ytop
            via2 $xc $yc
        }
    }
}

# ---------------------------------------------------------------- ports

# Magic dispatches on the bare command name, so port is never called as ::port
proc lay::port_label {name layer box index} {
    box values [um [lindex $box 0]] [um [lindex $box 1]] [um [lindex $box 2]] [um [lindex $box 3]]
    label $name c $layer
    port make $index
}
