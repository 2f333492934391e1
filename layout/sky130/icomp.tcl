# ----------------------------------------------------------------------------
# icomp.tcl   SKY130 layout of the current comparator
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set output_dir  build/layout/sky130
set sizes_file  sizes/sky130.tcl

# ---------------------------------------------------------------- rules

dict set rules  ring_width      0.50   ;# tap width of both rings
dict set rules  ring_gap        0.30   ;# n-well ring to substrate ring
dict set rules  rail_width      0.50   ;# inner tap strips
dict set rules  rail_gap        0.40   ;# inner n-tap strip to the ring tap
dict set rules  rail_via        0.30   ;# rail end to its supply via
dict set rules  rail_overlap    0.10   ;# source or tap drop into a rail
dict set rules  well_step       0.05   ;# margin beyond a well rule
dict set rules  edge_margin     0.60   ;# device to the n-well ring tap
dict set rules  well_inset      0.41   ;# ring tap to the p-tap strip inside it
dict set rules  unit_gap        0.60   ;# between mirror units
dict set rules  cascode_gap     1.20   ;# between M5 and M6
dict set rules  gate_gap        0.40   ;# facing gate pads of the mirror rows
dict set rules  diff_to_tap     0.40   ;# device diffusion to a tap strip
dict set rules  pad_to_tap      0.40   ;# logic gate pad to the p-tap strip
dict set rules  tap_to_well     0.30   ;# p-tap strip to the n-well edge
dict set rules  ndiff_to_well   0.34   ;# nMOS diffusion to the n-well
dict set rules  logic_gap       0.30   ;# between logic device footprints
dict set rules  well_gap        0.60   ;# last nMOS to first pMOS footprint
dict set rules  wrap_space      0.16   ;# gate wrap or drop to device metal
dict set rules  drop_space      0.20   ;# between the two drops of a strapped device
dict set rules  strap_height    1.20   ;# metal2 strap over contact columns
dict set rules  strap_margin    0.10   ;# strap inside the contact columns
dict set rules  strap_space     0.30   ;# between two straps of one device
dict set rules  strap_reach     0.30   ;# strap beyond its last via
dict set rules  channel_floor   0.40   ;# ring tap to the lowest track
dict set rules  channel_gap     0.30   ;# top track to the lowest device metal
dict set rules  line_offset     0.80   ;# VG line beside the VCASP line
dict set rules  cap_to_metal3   1.34   ;# capm to unrelated metal3 (capm.2b_a)
dict set rules  plate_space     0.40   ;# bottom plate to other metal3 (met3.3d)
dict set rules  cap_to_via2     0.20   ;# capm to a via2 beside it
dict set rules  plate_to_ring   0.30   ;# bottom plate below the n-well ring
dict set rules  m4_width        0.40   ;# top plate route
dict set rules  label_width     1.00   ;# supply port labels on the rings
dict set rules  label_half      0.20   ;# half width of a track port label

proc rule {name} {
    global rules
    return [dict get $rules $name]
}

# ---------------------------------------------------------------- netlist

# Logic row, left to right: name, gate, drain, source
set logic_nmos {
    {MB    IBIAS  IBIAS  VSS}
    {MT    IBIAS  VG     VSS}
    {MC    IBIAS  VCASP  VSS}
    {MF    CBUS   VDD    VG}
    {M1    X      VDD    CREF}
    {M3    CREF   X      VSS}
    {MRN   CRST   CREF   X}
    {MIN   CRST   CRSTB  VSS}
    {MO1N  X      Y1     VSS}
    {MO2N  Y1     Y2     VSS}
    {MO3N  Y2     COUT   VSS}
}
set logic_pmos {
    {MD    VCASP  VCASP  VDD}
    {M2    X      VSS    CREF}
    {M4    CREF   X      VDD}
    {MRP   CRSTB  CREF   X}
    {MIP   CRST   CRSTB  VDD}
    {MO1P  X      Y1     VDD}
    {MO2P  Y1     Y2     VDD}
    {MO3P  Y2     COUT   VDD}
}

set port_order {IBIAS CBUS CREF CRST COUT VDD VSS}

# ---------------------------------------------------------------- sizes

proc size_of {name} {
    global sizes
    if {![dict exists $sizes icomp $name]} {
        error "no size for icomp $name in the sizes file"
    }
    lassign [dict get $sizes icomp $name] type width length fingers count
    if {$type ni {nfet pfet mim}} {
        error "icomp $name: unknown device type $type"
    }
    set finger [lay::snap [expr {double($width) / $fingers}]]
    return [list $type $finger $length $fingers $count]
}

proc device_of {name top bottom} {
    lassign [size_of $name] type finger length fingers
    return [lay::device $type $finger $length $fingers $top $bottom]
}

proc capacitor_of {name} {
    lassign [size_of $name] type width length fingers count
    if {$type ne "mim" || $fingers != 1 || $count != 1} {
        error "icomp $name must be one mim capacitor (nf = 1, m = 1)"
    }
    return [lay::capacitor $width $length]
}

# ---------------------------------------------------------------- geometry

proc top_of {boxes} {
    return [lindex [lay::bbox $boxes] 3]
}

proc bottom_of {boxes} {
    return [lindex [lay::bbox $boxes] 1]
}

proc corners {xs ys} {
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

proc band_center {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

# Common vertical range of the contact columns of several devices
proc column_range {devices} {
    set low  -1e9
    set high  1e9
    foreach device $devices {
        foreach col [dict get $device cols] {
            set low  [expr {max($low, [lindex $col 1])}]
            set high [expr {min($high, [lindex $col 3])}]
        }
    }
    return [list $low $high]
}

# Lower and upper metal2 band inside a column range
proc straps {range} {
    lassign $range low high
    set margin [rule strap_margin]
    set height [expr {min([rule strap_height], \
            ($high - $low - 2 * $margin - [rule strap_space]) / 2.0)}]
    if {$height < [lay::rule via2_size]} {
        error "contact columns too short for two straps ([format %.2f [expr {$high - $low}]] um)"
    }
    set lower [list [expr {$low + $margin}] [expr {$low + $margin + $height}]]
    set upper [list [expr {$high - $margin - $height}] [expr {$high - $margin}]]
    return [list $lower $upper]
}

proc widen_column {col} {
    set half [expr {[lay::rule m1_pin] / 2.0}]
    set xc [lay::xc $col]
    lay::rect m1 [expr {$xc - $half}] [lindex $col 1] [expr {$xc + $half}] [lindex $col 3]
}

proc strap_via {col band} {
    lay::via1 [lay::xc $col] [band_center $band] [expr {[lindex $band 1] - [lindex $band 0]}]
}

# Outermost drain and source column centres of a device
proc column_ends {device} {
    set ends [dict create drain {} source {}]
    set index 0
    foreach col [dict get $device cols] {
        dict lappend ends [expr {$index % 2 == 0 ? "drain" : "source"}] [lay::xc $col]
        incr index
    }
    dict for {kind centres} $ends {
        dict set ends $kind [list [tcl::mathfunc::min {*}$centres] [tcl::mathfunc::max {*}$centres]]
    }
    return $ends
}

# ---------------------------------------------------------------- logic access

# Every logic device has its gate pads on top, joined by a bar that wraps
# down its left side into the channel. Its contact columns drop straight
# into the channel, unless the generator also put gate pads below them
# (short fingers). Metal2 straps then carry them to two drops on the right.
proc access_of {device} {
    set half  [expr {[lay::rule m1_pin] / 2.0}]
    set space [rule wrap_space]
    set cols  [dict get $device cols]
    set box   [dict get $device bbox]
    set wrap_right [expr {[lay::xc [lindex $cols 0]] - $half - $space}]
    set wrap_left  [expr {$wrap_right - 2 * $half}]
    set last  [expr {[lay::xc [lindex $cols end]] + $half}]
    set left  [expr {min($wrap_left, [lindex $box 0])}]
    set right [expr {max([lindex $box 2], $last)}]
    set access [dict create wrap [list $wrap_left $wrap_right]]
    if {[llength [dict get $device gbot]] > 0} {
        set pads [lay::bbox [concat [dict get $device gtop] [dict get $device gbot]]]
        set inner [expr {max([lindex $pads 2], $last) + $space}]
        set outer [expr {$inner + 2 * $half + [rule drop_space]}]
        dict set access drops [list [expr {$inner + $half}] [expr {$outer + $half}]]
        set right [expr {max($right, $outer + 2 * $half)}]
    }
    dict set access left  $left
    dict set access right $right
    return $access
}

proc logic_pins {device nets} {
    lassign $nets name gate drain source
    set access [access_of $device]
    lassign [dict get $access wrap] wrap_left wrap_right
    set pins [list [dict create net $gate kind m1 xc [expr {($wrap_left + $wrap_right) / 2.0}] \
            ytop [top_of [dict get $device gtop]]]]
    if {[dict exists $access drops]} {
        lassign [straps [column_range [list $device]]] lower upper
        lassign [dict get $access drops] inner outer
        set above [expr {[lay::rule via1_size] / 2.0 + [lay::rule via1_end]}]
        lappend pins [dict create net $source kind m1 xc $inner ytop [expr {[band_center $lower] + $above}]]
        lappend pins [dict create net $drain  kind m1 xc $outer ytop [expr {[band_center $upper] + $above}]]
        return $pins
    }
    set index 0
    foreach col [dict get $device cols] {
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        lappend pins [dict create net $net kind m1 xc [lay::xc $col] ytop [lindex $col 3]]
        incr index
    }
    return $pins
}

proc draw_logic_device {device} {
    set access [access_of $device]
    set wrap_left [lindex [dict get $access wrap] 0]
    foreach side {gtop gbot} {
        set pads [dict get $device $side]
        if {[llength $pads] == 0} continue
        lassign [lay::bbox $pads] - low right high
        lay::rect m1 $wrap_left $low $right $high
    }
    if {![dict exists $access drops]} return

    lassign [straps [column_range [list $device]]] lower upper
    lassign [dict get $access drops] inner outer
    set half  [expr {[lay::rule m1_pin] / 2.0}]
    set reach [rule strap_reach]
    set cols  [dict get $device cols]
    set index 0
    foreach col $cols {
        widen_column $col
        strap_via $col [expr {$index % 2 == 0 ? $upper : $lower}]
        incr index
    }
    lay::rect m2 [expr {[lay::xc [lindex $cols 1]] - $half - $reach}] [lindex $lower 0] \
            [expr {$inner + $half + $reach}] [lindex $lower 1]
    lay::rect m2 [expr {[lay::xc [lindex $cols 0]] - $half - $reach}] [lindex $upper 0] \
            [expr {$outer + $half + $reach}] [lindex $upper 1]
    lay::via1 $inner [band_center $lower]
    lay::via1 $outer [band_center $upper]
}

# ---------------------------------------------------------------- device cells

proc make_cells {} {
    global cell logic logic_nmos logic_pmos

    set cell(cascode_left)  [device_of M5 1 0]
    set cell(cascode_right) [device_of M6 1 0]
    set cell(upper_a)       [device_of M7 0 1]
    set cell(upper_b)       [device_of M8 0 1]
    set cell(lower_a)       [device_of M7 1 0]
    set cell(lower_b)       [device_of M8 1 0]
    set cell(capacitor)     [capacitor_of CF]
    foreach name {M5 M6 M7 M8} {
        if {[lindex [size_of $name] 0] ne "pfet"} {error "icomp $name must be a pfet"}
    }
    set count_a [lindex [size_of M7] 4]
    set count_b [lindex [size_of M8] 4]
    if {$count_a != $count_b || $count_a % 2 != 0} {
        error "M7 and M8 need the same even unit count (m = $count_a, $count_b)"
    }

    set logic {}
    foreach group {nmos pmos} {
        foreach nets [set logic_$group] {
            set name [lindex $nets 0]
            lassign [size_of $name] type - - - count
            if {($group eq "nmos") != ($type eq "nfet")} {
                error "icomp $name sits in the $group part of the logic row but is a $type"
            }
            set device [device_of $name 1 0]
            for {set unit 0} {$unit < $count} {incr unit} {
                set instance [expr {$count > 1 ? "X${name}_$unit" : "X$name"}]
                lappend logic [dict create group $group instance $instance nets $nets device $device]
            }
        }
    }
}

# ---------------------------------------------------------------- floorplan

# Horizontal plan about x = 0
proc plan_columns {} {
    global cell logic floor

    set floor(per_row) [lindex [size_of M7] 4]
    set slot 0
    foreach key {upper_a upper_b lower_a lower_b} {
        lassign [dict get $cell($key) bbox] left - right
        set slot [expr {max($slot, $right - $left)}]
    }
    set step [expr {$slot + [rule unit_gap]}]
    set floor(slot_x) {}
    for {set index 0} {$index < $floor(per_row)} {incr index} {
        lappend floor(slot_x) [lay::snap [expr {($index - ($floor(per_row) - 1) / 2.0) * $step}]]
    }

    set half_gap [expr {[rule cascode_gap] / 2.0}]
    set floor(cascode_left_x)  [expr {-$half_gap - [lindex [dict get $cell(cascode_left) diff] 2]}]
    set floor(cascode_right_x) [expr {$half_gap - [lindex [dict get $cell(cascode_right) diff] 0]}]
    set block_left  [expr {min([lindex $floor(slot_x) 0] - $slot / 2.0, \
            $floor(cascode_left_x) + [lindex [dict get $cell(cascode_left) bbox] 0])}]
    set block_right [expr {max([lindex $floor(slot_x) end] + $slot / 2.0, \
            $floor(cascode_right_x) + [lindex [dict get $cell(cascode_right) bbox] 2])}]

    set floor(x_vcasp) 0.0
    set floor(x_vg)    [rule line_offset]

    # CF over the left half, flipped so that its bottom plate contact faces
    # D7, with the capm clear of the VCASP line
    set line_half [expr {[lay::rule m3_width] / 2.0}]
    set capacitor [lay::flip $cell(capacitor)]
    set edge [expr {$floor(x_vcasp) - $line_half}]
    set floor(cap_x) [lay::snap [expr {min( \
            $edge - [rule cap_to_metal3] - [lindex [dict get $capacitor cap] 2], \
            $edge - [rule plate_space] - [lindex [dict get $capacitor plate] 2])}]]
    set capacitor [lay::shift $capacitor $floor(cap_x) 0]
    set d7_limit [expr {min([lindex [dict get $capacitor cap] 0] - [rule cap_to_metal3], \
            [lindex [dict get $capacitor plate] 0] - [rule plate_space]) - $line_half}]

    # A wide CF pushes D7 out, and D8 follows, so the drains stay mirror images
    set pitch [lay::rule m3_pitch]
    set floor(x_d7)    [lay::snap [expr {min($block_left - $pitch, $d7_limit)}]]
    set floor(x_cbus)  [expr {$floor(x_d7) - $pitch}]
    set floor(x_d8)    [lay::snap [expr {max($block_right + $pitch, -$floor(x_d7))}]]
    set floor(x_cref)  [expr {$floor(x_d8) + $pitch}]

    # Logic row from its p-tap drop at x = 0, then centred
    set pin_width [lay::rule m1_pin]
    set cursor [expr {$pin_width + [rule logic_gap]}]
    set group nmos
    set index 0
    foreach item $logic {
        if {[dict get $item group] ne $group} {
            set cursor [expr {$cursor - [rule logic_gap] + [rule well_gap]}]
            set group [dict get $item group]
        }
        set access [access_of [dict get $item device]]
        set origin [lay::snap [expr {$cursor - [dict get $access left]}]]
        lset logic $index [dict set item x $origin]
        set cursor [expr {$origin + [dict get $access right] + [rule logic_gap]}]
        incr index
    }
    set width [expr {$cursor - [rule logic_gap]}]
    set floor(logic_left) [lay::snap [expr {-$width / 2.0}]]
    set index 0
    foreach item $logic {
        lset logic $index [dict set item x [expr {[dict get $item x] + $floor(logic_left)}]]
        incr index
    }
    set floor(tap_drop_x) [expr {$floor(logic_left) + $pin_width / 2.0}]

    set floor(inner_left)  [lay::snap [expr {min($floor(logic_left) - [rule well_inset], \
            $floor(x_cbus) - $pitch)}]]
    set floor(inner_right) [lay::snap [expr {max($floor(logic_left) + $width + [rule edge_margin], \
            $floor(x_cref) + $pitch)}]]

    set ring [rule ring_width]
    set well [lay::rule well_over_tap]
    set floor(n_ring_x) [list [expr {$floor(inner_left) - $ring}] [expr {$floor(inner_right) + $ring}]]
    set outset [expr {$ring + $well + [rule ring_gap] + $ring}]
    set floor(p_ring_x) [list [expr {$floor(inner_left) - $outset}] [expr {$floor(inner_right) + $outset}]]
    set floor(n_ring_mid) [list [expr {$floor(inner_left) - $ring / 2.0}] \
                                [expr {$floor(inner_right) + $ring / 2.0}]]
    set floor(p_ring_mid) [list [expr {[lindex $floor(p_ring_x) 0] + $ring / 2.0}] \
                                [expr {[lindex $floor(p_ring_x) 1] - $ring / 2.0}]]
}

proc channel_pins {items} {
    global floor
    set pins [list [dict create net VSS kind m1 xc $floor(tap_drop_x) ytop $floor(tap_drop_top)]]
    foreach item $items {
        set pins [concat $pins [logic_pins [dict get $item device] [dict get $item nets]]]
    }
    foreach net {CBUS CREF VCASP VG} {
        set key [string tolower $net]
        lappend pins [dict create net $net kind m3 xc $floor(x_$key) ytop $floor(line_top_$key)]
    }
    return $pins
}

# Vertical plan, bottom up: channel, logic row, p-tap strip, lower n-tap rail,
# lower mirror row, gate bar, upper mirror row, upper rail, cascodes.
proc plan_rows {} {
    global cell logic floor

    # Track order depends only on the columns, so plan it with stand-in heights
    set floor(tap_drop_top) 0
    foreach net {cbus cref vcasp vg} {set floor(line_top_$net) 0}
    set placed {}
    foreach item $logic {
        lappend placed [dict set item device [lay::shift [dict get $item device] [dict get $item x] 0]]
    }
    set reach [expr {[lay::rule via1_size] / 2.0 + 2 * [lay::rule via1_end]}]
    set spans [dict create \
        VDD [list [expr {[lindex $floor(n_ring_mid) 0] - $reach}] [expr {[lindex $floor(n_ring_mid) 1] + $reach}]] \
        VSS [list [expr {[lindex $floor(p_ring_mid) 0] - $reach}] [expr {[lindex $floor(p_ring_mid) 1] + $reach}]]]
    set floor(channel) [lay::channel_plan [channel_pins $placed] $spans {CREF X}]

    set floor(inner_bottom) 0.0
    set floor(y_tracks) [expr {$floor(inner_bottom) + [rule channel_floor]}]
    set tracks [dict get $floor(channel) count]
    set channel_top [expr {$floor(y_tracks) + ($tracks - 1) * [lay::rule track_pitch] \
            + [lay::rule track_width]}]

    set depth 0
    foreach item $logic {
        set device [dict get $item device]
        set low [bottom_of [concat [dict get $device cols] [dict get $device gbot]]]
        set depth [expr {max($depth, [top_of [dict get $device gtop]] - $low)}]
    }
    set floor(y_logic) [lay::snap [expr {$channel_top + [rule channel_gap] + $depth}]]

    set rail [rule rail_width]
    set floor(y_ptap)       [expr {$floor(y_logic) + [rule pad_to_tap]}]
    set floor(y_well)       [expr {$floor(y_ptap) + $rail + [rule tap_to_well]}]
    set floor(y_rail_lower) [expr {$floor(y_well) + [lay::rule well_over_tap] + [rule well_step]}]
    set floor(tap_drop_top) [expr {$floor(y_ptap) + [rule rail_overlap]}]

    set reach 0
    foreach key {lower_a lower_b} {
        set reach [expr {max($reach, [top_of [dict get $cell($key) gtop]] \
                - [lindex [dict get $cell($key) diff] 1])}]
    }
    set floor(y_gate_lower) [lay::snap [expr {$floor(y_rail_lower) + $rail + [rule diff_to_tap] + $reach}]]
    set floor(y_gate_upper) [expr {$floor(y_gate_lower) + [rule gate_gap]}]
    set reach 0
    foreach key {upper_a upper_b} {
        set reach [expr {max($reach, [lindex [dict get $cell($key) diff] 3] \
                - [bottom_of [dict get $cell($key) gbot]])}]
    }
    set floor(y_rail_upper) [lay::snap [expr {$floor(y_gate_upper) + $reach + [rule diff_to_tap]}]]
    set floor(y_cascode) [lay::snap [expr {$floor(y_rail_upper) + $rail + [rule diff_to_tap] \
            - [lindex [dict get $cell(cascode_left) diff] 1]}]]
    set floor(inner_top) [lay::snap [expr {$floor(y_cascode) + max( \
            [lindex [dict get $cell(cascode_left) bbox] 3], \
            [lindex [dict get $cell(cascode_right) bbox] 3]) + [rule edge_margin]}]]

    # CF hangs from the top of the block, which grows when the bottom plate
    # would reach below the lower rail
    lassign [dict get $cell(capacitor) plate] - plate_bottom - plate_top
    set floor(inner_top) [lay::snap [expr {max($floor(inner_top), $floor(y_rail_lower) \
            + $plate_top - $plate_bottom + [rule plate_to_ring])}]]
    set floor(cap_y) [expr {$floor(inner_top) - [rule plate_to_ring] - $plate_top}]

    set ring [rule ring_width]
    set outset [expr {$ring + [lay::rule well_over_tap] + [rule ring_gap] + $ring}]
    set floor(n_ring_y) [list [expr {$floor(inner_bottom) - $ring}] [expr {$floor(inner_top) + $ring}]]
    set floor(p_ring_y) [list [expr {$floor(inner_bottom) - $outset}] [expr {$floor(inner_top) + $outset}]]
}

# ---------------------------------------------------------------- placement

proc place_devices {} {
    global cell logic floor mirror

    set cell(cascode_left)  [lay::place $cell(cascode_left)  $floor(cascode_left_x)  $floor(y_cascode) XM5]
    set cell(cascode_right) [lay::place $cell(cascode_right) $floor(cascode_right_x) $floor(y_cascode) XM6]
    set cell(capacitor)     [lay::place $cell(capacitor) $floor(cap_x) $floor(cap_y) XCF 1]

    # Common-centroid rows. The upper row reads ABAB and the lower row BABA
    # (A is an M7 unit, B an M8 unit).
    set mirror(upper) {}
    set mirror(lower) {}
    set index 0
    foreach x $floor(slot_x) {
        foreach row {upper lower} shift {0 1} {
            set is_a [expr {($index + $shift) % 2 == 0}]
            set device $cell(${row}_[expr {$is_a ? "a" : "b"}])
            set dx [expr {$x - [lay::xc [dict get $device diff]]}]
            if {$row eq "upper"} {
                set dy [expr {$floor(y_gate_upper) - [bottom_of [dict get $device gbot]]}]
            } else {
                set dy [expr {$floor(y_gate_lower) - [top_of [dict get $device gtop]]}]
            }
            set unit [expr {$index / 2 + $shift * $floor(per_row) / 2}]
            set name [expr {$is_a ? "M7" : "M8"}]
            set device [lay::place $device $dx $dy X${name}_$unit]
            lappend mirror($row) [dict create net [expr {$is_a ? "D7" : "D8"}] device $device]
        }
        incr index
    }

    set index 0
    foreach item $logic {
        set device [dict get $item device]
        set y [expr {$floor(y_logic) - [top_of [dict get $device gtop]]}]
        set device [lay::place $device [dict get $item x] $y [dict get $item instance]]
        lset logic $index [dict set item device $device]
        incr index
    }
}

# ---------------------------------------------------------------- rings and taps

proc draw_rings_and_taps {} {
    global logic floor

    set ring [rule ring_width]
    set rail [rule rail_width]
    lay::tap_ring n {*}[corners $floor(n_ring_x) $floor(n_ring_y)] $ring
    lay::tap_ring p {*}[corners $floor(p_ring_x) $floor(p_ring_y)] $ring

    # Inner n-tap rails stay apart from the ring, so it remains one loop
    lay::rect nwell $floor(inner_left) $floor(y_well) $floor(inner_right) $floor(inner_top)
    set left  [expr {$floor(inner_left) + [rule rail_gap]}]
    set right [expr {$floor(inner_right) - [rule rail_gap]}]
    set half  [expr {[lay::rule via1_size] / 2.0}]
    set end   [expr {2 * [lay::rule via1_end]}]
    foreach y [list $floor(y_rail_lower) $floor(y_rail_upper)] {
        lay::tap_strip n $left $y $right [expr {$y + $rail}]
        set yc [expr {$y + $rail / 2.0}]
        foreach ring_x $floor(n_ring_mid) rail_x [list [expr {$left + [rule rail_via]}] [expr {$right - [rule rail_via]}]] {
            lay::rect m2 [expr {min($ring_x, $rail_x) - $half - $end}] [expr {$yc - $half}] \
                    [expr {max($ring_x, $rail_x) + $half + $end}] [expr {$yc + $half}]
            lay::via1 $ring_x $yc
            lay::via1 $rail_x $yc
        }
    }

    # pMOS island of the logic row and the p-tap strip beside it
    set island_left   1e9
    set island_bottom 1e9
    set nmos_right   -1e9
    foreach item $logic {
        set device [dict get $item device]
        if {[dict get $item group] eq "pmos"} {
            set island_left   [expr {min($island_left, [lindex [dict get $device well] 0])}]
            set island_bottom [expr {min($island_bottom, [lindex [dict get $device well] 1])}]
        } else {
            set nmos_right [expr {max($nmos_right, [lindex [dict get $device diff] 2])}]
        }
    }
    if {$island_left - $nmos_right < [rule ndiff_to_well]} {
        error "logic row: the pMOS well is too close to the nMOS diffusion"
    }
    lay::rect nwell $island_left $island_bottom $floor(inner_right) \
            [expr {$floor(y_well) + [lay::rule well_over_tap]}]
    lay::tap_strip p [expr {$floor(inner_left) + [rule well_inset]}] $floor(y_ptap) \
            [expr {$island_left - [rule tap_to_well] - [rule well_step]}] [expr {$floor(y_ptap) + $rail}]
}

# ---------------------------------------------------------------- cascodes

proc draw_cascodes {} {
    global cell floor

    set half  [expr {[lay::rule m1_pin] / 2.0}]
    set reach [rule strap_reach]
    set pair  [list $cell(cascode_left) $cell(cascode_right)]
    lassign [straps [column_range $pair]] source_band drain_band
    set floor(cascode_source) $source_band
    set floor(cascode_drain)  $drain_band
    foreach device $pair {
        set index 0
        foreach col [dict get $device cols] {
            widen_column $col
            strap_via $col [expr {$index % 2 == 0 ? $drain_band : $source_band}]
            incr index
        }
    }

    # M5 straps run left to the D7 and CBUS lines, M6 straps right
    foreach device $pair side {left right} far_source [list $floor(x_d7) $floor(x_d8)] \
            far_drain [list $floor(x_cbus) $floor(x_cref)] {
        set ends [column_ends $device]
        foreach band [list $source_band $drain_band] kind {source drain} far [list $far_source $far_drain] {
            lassign [dict get $ends $kind] first last
            if {$side eq "left"} {
                lay::rect m2 [expr {$far - $reach}] [lindex $band 0] \
                        [expr {$last + $half + $reach}] [lindex $band 1]
            } else {
                lay::rect m2 [expr {$first - $half - $reach}] [lindex $band 0] \
                        [expr {$far + $reach}] [lindex $band 1]
            }
        }
    }
    lay::via2 $floor(x_cbus) [band_center $drain_band]
    lay::via2 $floor(x_cref) [band_center $drain_band]
    set last [lindex [dict get [column_ends $cell(cascode_left)] drain] 1]
    set floor(cbus_strap) [list [expr {$floor(x_cbus) - $reach}] [expr {$last + $half + $reach}]]

    # Gate bar across both, VCASP taken down at the centre
    set bar [lay::bbox [concat [dict get $cell(cascode_left) gtop] [dict get $cell(cascode_right) gtop]]]
    lay::rect m1 {*}$bar
    set y [lay::yc $bar]
    set above [expr {[lay::rule via1_size] / 2.0 + [lay::rule via1_end]}]
    lay::rect m1 [expr {$floor(x_vcasp) - $half}] [expr {$y - $above}] \
            [expr {$floor(x_vcasp) + $half}] [expr {$y + $above}]
    lay::stack13 $floor(x_vcasp) $y

    set top [expr {[lay::rule via2_size] / 2.0 + [lay::rule line_end]}]
    set floor(line_top_cbus)  [expr {[band_center $drain_band] + $top}]
    set floor(line_top_cref)  $floor(line_top_cbus)
    set floor(line_top_vcasp) [expr {$y + $top}]
}

# ---------------------------------------------------------------- mirror

proc draw_mirror {} {
    global floor mirror

    set half  [expr {[lay::rule m1_pin] / 2.0}]
    set reach [rule strap_reach]
    set rail  [rule rail_width]
    foreach row {upper lower} {
        set devices {}
        foreach unit $mirror($row) {lappend devices [dict get $unit device]}
        lassign [straps [column_range $devices]] d8_band d7_band
        set bands($row) [dict create D7 $d7_band D8 $d8_band]
        set drains [dict create D7 {} D8 {}]

        # Drains to their strap, sources to the rail beyond
        foreach unit $mirror($row) {
            set net [dict get $unit net]
            set index 0
            foreach col [dict get $unit device cols] {
                widen_column $col
                set xc [lay::xc $col]
                if {$index % 2 == 0} {
                    strap_via $col [dict get $bands($row) $net]
                    dict lappend drains $net $xc
                } elseif {$row eq "upper"} {
                    lay::rect m1 [expr {$xc - $half}] [lindex $col 3] \
                            [expr {$xc + $half}] [expr {$floor(y_rail_upper) + [rule rail_overlap]}]
                } else {
                    lay::rect m1 [expr {$xc - $half}] [expr {$floor(y_rail_lower) + $rail - [rule rail_overlap]}] \
                            [expr {$xc + $half}] [lindex $col 1]
                }
                incr index
            }
        }
        set band [dict get $bands($row) D7]
        lay::rect m2 [expr {$floor(x_d7) - $reach}] [lindex $band 0] \
                [expr {[tcl::mathfunc::max {*}[dict get $drains D7]] + $half + $reach}] [lindex $band 1]
        set band [dict get $bands($row) D8]
        lay::rect m2 [expr {[tcl::mathfunc::min {*}[dict get $drains D8]] - $half - $reach}] [lindex $band 0] \
                [expr {$floor(x_d8) + $reach}] [lindex $band 1]
    }

    # Shared VG bar between the facing gate pads
    set pads {}
    foreach unit [concat $mirror(upper) $mirror(lower)] {
        set pads [concat $pads [dict get $unit device gtop] [dict get $unit device gbot]]
    }
    set bar [lay::bbox $pads]
    lay::rect m1 {*}$bar
    set floor(y_vg) [lay::yc $bar]
    lay::stack13 $floor(x_vg) $floor(y_vg)
    set top [expr {[lay::rule via2_size] / 2.0 + [lay::rule line_end]}]
    set floor(line_top_vg) [expr {$floor(y_vg) + $top}]

    # D7 on the left and D8 on the right, mirror images
    foreach net {D7 D8} x [list $floor(x_d7) $floor(x_d8)] {
        set low  [band_center [dict get $bands(lower) $net]]
        set high [band_center $floor(cascode_source)]
        lay::m3_line $x [expr {$low - $top}] [expr {$high + $top}]
        lay::via2 $x $low
        lay::via2 $x [band_center [dict get $bands(upper) $net]]
        lay::via2 $x $high
    }
}

# ---------------------------------------------------------------- capacitor

# CF bottom plate down a via2 beside the capm onto the M5 drain strap (CBUS),
# top plate across in metal4 and down a via3 onto the VG line
proc draw_capacitor {} {
    global cell floor

    set plate [dict get $cell(capacitor) plate]
    set half  [expr {[lay::rule via2_size] / 2.0}]
    set x [expr {[lindex [dict get $cell(capacitor) cap] 0] - [rule cap_to_via2] - $half}]
    set y [band_center $floor(cascode_drain)]
    lassign $floor(cbus_strap) strap_left strap_right
    if {$x - $half < max($strap_left, [lindex $plate 0]) || $x + $half > $strap_right
            || $y - $half < [lindex $plate 1] || $y + $half > [lindex $plate 3]} {
        error "CF bottom plate misses the M5 drain strap"
    }
    lay::via2 $x $y

    set width [rule m4_width]
    set half  [expr {$width / 2.0}]
    lassign [dict get $cell(capacitor) top] - low right high
    set y_strap [expr {min(max($floor(y_vg), $low + $half), $high - $half)}]
    lay::rect m4 [expr {$right - $width}] [expr {$y_strap - $half}] \
            [expr {$floor(x_vg) + $half}] [expr {$y_strap + $half}]
    lay::rect m4 [expr {$floor(x_vg) - $half}] [expr {min($floor(y_vg), $y_strap) - $half}] \
            [expr {$floor(x_vg) + $half}] [expr {max($floor(y_vg), $y_strap) + $half}]
    lay::via3 $floor(x_vg) $floor(y_vg)
}

# ---------------------------------------------------------------- channel and ports

proc draw_channel {} {
    global logic floor

    foreach item $logic {
        draw_logic_device [dict get $item device]
    }
    lay::channel_draw $floor(channel) [channel_pins $logic] $floor(y_tracks)
    set y_vdd [lay::track_y $floor(channel) $floor(y_tracks) VDD]
    set y_vss [lay::track_y $floor(channel) $floor(y_tracks) VSS]
    foreach x $floor(n_ring_mid) {lay::via1 $x $y_vdd}
    foreach x $floor(p_ring_mid) {lay::via1 $x $y_vss}
}

proc draw_ports {} {
    global floor port_order

    set ring  [rule ring_width]
    set width [rule label_width]
    set half  [expr {[lay::rule track_width] / 2.0}]
    set index 1
    foreach net $port_order {
        switch $net {
            VDD {
                set left [expr {[lindex $floor(n_ring_x) 0] + $ring}]
                set top  [lindex $floor(n_ring_y) 1]
                lay::port_label VDD metal1 [list $left [expr {$top - $ring}] [expr {$left + $width}] $top] $index
            }
            VSS {
                set left [expr {[lindex $floor(p_ring_x) 0] + $ring}]
                set top  [lindex $floor(p_ring_y) 1]
                lay::port_label VSS metal1 [list $left [expr {$top - $ring}] [expr {$left + $width}] $top] $index
            }
            default {
                set span [dict get $floor(channel) extents $net]
                set x [lay::snap [band_center $span]]
                set y [lay::track_y $floor(channel) $floor(y_tracks) $net]
                set side [rule label_half]
                lay::port_label $net metal2 [list [expr {$x - $side}] [expr {$y - $half}] \
                        [expr {$x + $side}] [expr {$y + $half}]] $index
            }
        }
        incr index
    }
}

# ---------------------------------------------------------------- main

proc build {} {
    global output_dir sizes sizes_file floor

    set sizes [dict create]
    source $sizes_file
    lay::init $output_dir

    make_cells
    cellname create icomp
    load icomp -silent
    plan_columns
    plan_rows
    place_devices
    draw_rings_and_taps
    draw_cascodes
    draw_mirror
    draw_capacitor
    draw_channel
    draw_ports

    select top cell
    lay::save_cell icomp 1
    set width  [expr {[lindex $floor(p_ring_x) 1] - [lindex $floor(p_ring_x) 0]}]
    set height [expr {[lindex $floor(p_ring_y) 1] - [lindex $floor(p_ring_y) 0]}]
    puts [format "icomp: %.2f x %.2f um, %d channel tracks" $width $height \
            [dict get $floor(channel) count]]

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "icomp: Magic DRC errors: $errors"
    return $errors
}

if {[catch {build} result]} {
    puts stderr "icomp: layout generation failed: $result"
    puts stderr $::errorInfo
    exit 1
}
if {$result != 0} {
    puts stderr "icomp: layout written with $result DRC errors"
    exit 1
}
quit -noprompt
