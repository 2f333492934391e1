# ----------------------------------------------------------------------------
# segment.tcl   seg6 schematics drawn from the sizes
# ----------------------------------------------------------------------------

namespace eval cellsizer::segment {
    variable cells    {slice array bias decoder seg6}
    variable count    63
    variable columns  8
    variable marker   cellsizer=segment

    # pin offsets of the kit's MOS symbols
    variable pins {
        nmos  {d {20 -30}  g {-20 0}  s {20 30}   b {20 0}}
        pmos  {d {20 30}   g {-20 0}  s {20 -30}  b {20 0}}
    }
}

# ---------------------------------------------------------------- gates

# A device: its name, the sizes entry it takes, and its drain, gate and
# source. The bulk is VSS for an NMOS and VDD for a PMOS.
proc cellsizer::segment::mos {name section entry drain gate source} {
    return [list $name $section $entry $drain $gate $source]
}

proc cellsizer::segment::inv {name in out {section logic} {nmos LN} {pmos LP}} {
    return [list \
        [mos M${name}N $section $nmos $out $in VSS] \
        [mos M${name}P $section $pmos $out $in VDD]]
}

# A chain of devices in series from the node top to the node bottom
proc cellsizer::segment::stack {name type gates top bottom} {
    set entry [expr {$type eq "N" ? "LN" : "LP"}]
    set devices {}
    set node $top
    set count [llength $gates]
    set index 0
    foreach gate $gates {
        incr index
        set next [expr {$index == $count ? $bottom : "${name}_$type$index"}]
        if {$type eq "N"} {
            lappend devices [mos M$name$type$index logic $entry $node $gate $next]
        } else {
            lappend devices [mos M$name$type$index logic $entry $next $gate $node]
        }
        set node $next
    }
    return $devices
}

proc cellsizer::segment::parallel {name type gates out rail} {
    set entry [expr {$type eq "N" ? "LN" : "LP"}]
    set devices {}
    set index 0
    foreach gate $gates {
        incr index
        lappend devices [mos M$name$type$index logic $entry $out $gate $rail]
    }
    return $devices
}

proc cellsizer::segment::nand {name inputs out} {
    return [concat [stack $name N $inputs $out VSS] [parallel $name P $inputs $out VDD]]
}

proc cellsizer::segment::nor {name inputs out} {
    return [concat [parallel $name N $inputs $out VSS] [stack $name P $inputs $out VDD]]
}

# out = !(a b + c)
proc cellsizer::segment::aoi21 {name a b c out} {
    return [list \
        [mos M${name}N1 logic LN $out $a ${name}_N1] \
        [mos M${name}N2 logic LN ${name}_N1 $b VSS] \
        [mos M${name}N3 logic LN $out $c VSS] \
        [mos M${name}P1 logic LP ${name}_P1 $a VDD] \
        [mos M${name}P2 logic LP ${name}_P1 $b VDD] \
        [mos M${name}P3 logic LP $out $c ${name}_P1]]
}

# out = !((a + b) c)
proc cellsizer::segment::oai21 {name a b c out} {
    return [list \
        [mos M${name}N1 logic LN $out $a ${name}_N1] \
        [mos M${name}N2 logic LN $out $b ${name}_N1] \
        [mos M${name}N3 logic LN ${name}_N1 $c VSS] \
        [mos M${name}P1 logic LP ${name}_P1 $a VDD] \
        [mos M${name}P2 logic LP $out $b ${name}_P1] \
        [mos M${name}P3 logic LP $out $c VDD]]
}

# transmission gate between a and b, on while gn is high and gp low
proc cellsizer::segment::tg {name a b gn gp} {
    return [list \
        [mos M${name}N logic LN $b $gn $a] \
        [mos M${name}P logic LP $b $gp $a]]
}

# ---------------------------------------------------------------- cells

# Each cell is a dict of its ports in symbol order, each with its
# direction, its devices and its instances of other cells.
proc cellsizer::segment::slice {sizes} {
    set devices [list \
        [mos M2  unit M2  V2   VCAS V1] \
        [mos M4  unit M4  OUTP GP   V2] \
        [mos M5  unit M5  OUTN GN   V2] \
        [mos M3A unit M3A CBUS G3   V2]]

    # local decode: on below the row code, or on it and below the column code
    lappend devices {*}[inv CK CLK CLKB]
    lappend devices {*}[aoi21 DEC H CT T NON]
    lappend devices {*}[nand SEL {H CH CAL} NSC]

    # master-slave latch, loaded on the rising edge of CLK, with weak
    # feedback inverters
    lappend devices {*}[tg T1 NON M CLKB CLK]
    lappend devices {*}[inv I1 M MB]
    lappend devices {*}[inv I2 MB F1 logic KN KP]
    lappend devices {*}[tg T2 F1 M CLK CLKB]
    lappend devices {*}[tg T3 MB S CLK CLKB]
    lappend devices {*}[inv I3 S SB]
    lappend devices {*}[inv I4 SB F2 logic KN KP]
    lappend devices {*}[tg T4 F2 S CLKB CLK]

    # skewed output stages of the switch gates
    lappend devices {*}[nand XP {S NSC} XP]
    lappend devices {*}[nand XN {SB NSC} XN]
    lappend devices {*}[inv GP XP GP latch MLN MLP]
    lappend devices {*}[inv GN XN GN latch MLN MLP]
    lappend devices {*}[inv G3 NSC G3 latch MLN MLP]

    set ports {
        CLK in  CAL in  T in  H in  CT in  CH in  VCAS in  V1 inout  V2 inout
        OUTP inout  OUTN inout  CBUS inout  VDD inout  VSS inout
    }
    return [dict create ports $ports devices $devices instances {}]
}

proc cellsizer::segment::array {sizes} {
    variable count
    set devices {}
    set ports {VBN in VCAS in R1 inout Q1 inout PD inout}
    for {set index 0} {$index < $count} {incr index} {
        lappend devices [mos M1A_$index unit M1A V1_$index VBN VSS]
        lappend devices [mos M1B_$index unit M1B V1_$index VBN VSS]
        lappend ports V1_$index inout
    }
    foreach {name drain} {MR1A R1 MR1B R1 MQ1A Q1 MQ1B Q1 MC1A PD MC1B PD} {
        lappend devices [mos $name bias $name $drain VBN VSS]
    }
    if {[dict exists $sizes bias MCASB]} {
        lappend devices [mos MCAS bias MCAS NCAS VCAS VSS]
        lappend devices [mos MCASB bias MCASB VCAS VCAS NCAS]
    } else {
        lappend devices [mos MCAS bias MCAS VCAS VCAS VSS]
    }
    lappend ports VSS inout
    return [dict create ports $ports devices $devices instances {}]
}

# M3R takes its gate from an output stage of the slices' kind, so that it
# sees the gate voltage of the selected M3A whatever level CAL comes at.
proc cellsizer::segment::bias {sizes} {
    set devices [list \
        [mos MR2 bias MR2 VBN   VCAS R1] \
        [mos MQ2 bias MQ2 Q2    VCAS Q1] \
        [mos M3R bias M3R CREF  G3R  Q2] \
        [mos MP1 bias MP1 PD    PD   VDD] \
        [mos MP2 bias MP2 VCAS  PD   VDD] \
        [mos MP3 bias MP3 IBIAS PD   VDD] \
        [mos MDN bias MDN VSS   VBN  VSS] \
        [mos MDC bias MDC VSS   VCAS VSS]]
    lappend devices {*}[inv CI CAL CALB]
    lappend devices {*}[inv G3R CALB G3R latch MLN MLP]
    set ports {
        CAL in  VBN inout  VCAS inout  R1 inout  Q1 inout  PD inout  IBIAS inout
        CREF inout  VDD inout  VSS inout
    }
    return [dict create ports $ports devices $devices instances {}]
}

# Row bits D[5:3] and column bits D[2:0], each decoded into 7 thermometer
# lines (xT0 to xT6, high while the code exceeds the line's number) and 8
# one-hot lines (xH0 to xH7).
proc cellsizer::segment::decoder {sizes} {
    set devices {}
    set ports {D[5] in  D[4] in  D[3] in  D[2] in  D[1] in  D[0] in}
    foreach {prefix b2 b1 b0} {R D[5] D[4] D[3] C D[2] D[1] D[0]} {
        lappend devices {*}[inv ${prefix}I2 $b2 ${prefix}N2]
        lappend devices {*}[inv ${prefix}I1 $b1 ${prefix}N1]
        lappend devices {*}[inv ${prefix}I0 $b0 ${prefix}N0]

        # thermometer
        lappend devices {*}[nor   ${prefix}T0X [list $b2 $b1 $b0] ${prefix}T0B]
        lappend devices {*}[nor   ${prefix}T1X [list $b2 $b1] ${prefix}T1B]
        lappend devices {*}[aoi21 ${prefix}T2X $b1 $b0 $b2 ${prefix}T2B]
        lappend devices {*}[oai21 ${prefix}T4X $b1 $b0 $b2 ${prefix}T4B]
        lappend devices {*}[nand  ${prefix}T5X [list $b2 $b1] ${prefix}T5B]
        lappend devices {*}[nand  ${prefix}T6X [list $b2 $b1 $b0] ${prefix}T6B]
        foreach line {0 1 2 4 5 6} {
            lappend devices {*}[inv ${prefix}T$line ${prefix}T${line}B ${prefix}T$line]
        }
        lappend devices {*}[inv ${prefix}T3 ${prefix}N2 ${prefix}T3]

        # one-hot, each line a NOR of the bits that differ from its number
        for {set line 0} {$line < 8} {incr line} {
            set inputs {}
            foreach bit {2 1 0} {
                if {($line >> $bit) & 1} {
                    lappend inputs ${prefix}N$bit
                } else {
                    lappend inputs [set b$bit]
                }
            }
            lappend devices {*}[nor ${prefix}H${line}X $inputs ${prefix}H$line]
        }
    }
    foreach prefix {R C} {
        for {set line 0} {$line < 7} {incr line} {
            lappend ports ${prefix}T$line out
        }
        for {set line 0} {$line < 8} {incr line} {
            lappend ports ${prefix}H$line out
        }
    }
    lappend ports VDD inout VSS inout
    return [dict create ports $ports devices $devices instances {}]
}

# The lines of cell k (row k / 8, column k % 8). The thermometer lines of
# the last row and column would never rise, so those inputs are held low.
proc cellsizer::segment::lines {index} {
    variable columns
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set t [expr {$row < $columns - 1 ? "RT$row" : "VSS"}]
    set ct [expr {$column < $columns - 1 ? "CT$column" : "VSS"}]
    return [list T $t H RH$row CT $ct CH CH$column]
}

proc cellsizer::segment::seg6 {sizes} {
    variable count
    set instances {}
    set pins {VBN IREF VCAS VCAS R1 R1 Q1 Q1 PD PD}
    for {set index 0} {$index < $count} {incr index} {
        lappend pins V1_$index V1_$index
    }
    lappend pins VSS VSS
    lappend instances [list XARRAY array $pins]
    lappend instances [list XBIAS bias {CAL CAL VBN IREF VCAS VCAS R1 R1 Q1 Q1 PD PD
        IBIAS IBIAS CREF CREF VDD VDD VSS VSS}]
    set pins {}
    foreach bit {5 4 3 2 1 0} {
        lappend pins D\[$bit\] D\[$bit\]
    }
    foreach prefix {R C} {
        for {set line 0} {$line < 7} {incr line} {
            lappend pins ${prefix}T$line ${prefix}T$line
        }
        for {set line 0} {$line < 8} {incr line} {
            lappend pins ${prefix}H$line ${prefix}H$line
        }
    }
    lappend pins VDD VDD VSS VSS
    lappend instances [list XDEC decoder $pins]
    lappend instances [list XCOMP icomp {IBIAS IBIAS CBUS CBUS CREF CREF CRST CRST COUT COUT
        VDD VDD VSS VSS}]
    for {set index 0} {$index < $count} {incr index} {
        set pins [concat {CLK CLK CAL CAL} [lines $index] \
            [list VCAS VCAS V1 V1_$index V2 V2_$index OUTP IOUTP OUTN IOUTN CBUS CBUS \
                VDD VDD VSS VSS]]
        lappend instances [list XS$index slice $pins]
    }
    set ports {
        VDD inout  VSS inout  IREF inout  D[5] in  D[4] in  D[3] in  D[2] in  D[1] in
        D[0] in  CLK in  CAL in  CRST in  COUT out  IOUTP inout  IOUTN inout
    }
    return [dict create ports $ports devices {} instances $instances]
}

proc cellsizer::segment::cell {sizes name} {
    variable cells
    if {$name ni $cells} {
        error "no segment cell '$name': the cells are [join $cells {, }]"
    }
    return [$name $sizes]
}

# ---------------------------------------------------------------- sizes

# Every device of a cell with its sizes entry, for the size check
proc cellsizer::segment::expected {sizes name} {
    set result [dict create]
    foreach device [dict get [cell $sizes $name] devices] {
        lassign $device label section entry
        if {![dict exists $sizes $section $entry]} {
            error "the sizes hold no $section $entry for $name $label"
        }
        dict set result $label [dict get $sizes $section $entry]
    }
    return $result
}

# ---------------------------------------------------------------- xschem text

proc cellsizer::segment::label {x y net side} {
    variable serial
    incr serial
    return [format {C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}} \
        $x $y $side $serial $net]
}

proc cellsizer::segment::device_text {kit sizes device x y} {
    variable pins
    lassign $device name section entry drain gate source
    if {![dict exists $sizes $section $entry]} {
        error "the sizes hold no $section $entry for device $name"
    }
    set type [dict get [cellsizer::sizes::device $kit $sizes $section $entry] type]
    set bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    lassign [dict get $sizes $section $entry] word w l nf m
    lassign [dict get $kit xschem $type] symbol wkey lkey nfkey mkey unit
    lassign [cellsizer::xschem::units $kit $name $m] label units
    set lines [list "C \{$symbol\} $x $y 0 0 \{name=$label"]
    lappend lines "$lkey=[cellsizer::xschem::number $l $unit]"
    lappend lines "$wkey=[cellsizer::xschem::number $w $unit]"
    lappend lines "$nfkey=[expr {int($nf)}]"
    lappend lines "$mkey=$units"
    lappend lines {*}[split [string trim [dict get $kit xschem_body $type]] \n]
    lappend lines "\}"
    foreach {pin net side} [list d $drain 1 g $gate 0 s $source 1 b $bulk 1] {
        lassign [dict get $pins $type $pin] dx dy
        lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net $side]
    }
    return $lines
}

# The pins of a symbol: inputs on the left, the others on the right, in
# port order, 20 apart
proc cellsizer::segment::pin_places {ports} {
    set places [dict create]
    set left 0
    set right 0
    foreach {port direction} $ports {
        if {$direction eq "in"} {
            dict set places $port [list -100 [expr {20 * $left}] 0]
            incr left
        } else {
            dict set places $port [list 100 [expr {20 * $right}] 1]
            incr right
        }
    }
    return [dict create places $places height [expr {20 * max($left, $right)}]]
}

# The pins of a drawn symbol, in order, each with its place and the side
# its label takes
proc cellsizer::segment::symbol_pins {path} {
    if {![file isfile $path]} {
        error "$path: no such symbol"
    }
    set ports {}
    set places [dict create]
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)} $line -> x0 y0 x1 y1 pin direction]} {
            set x [expr {round(($x0 + $x1) / 2.0)}]
            set y [expr {round(($y0 + $y1) / 2.0)}]
            lappend ports $pin $direction
            dict set places $pin [list $x $y [expr {$x < 0 ? 0 : 1}]]
        }
    }
    if {![llength $ports]} {
        error "$path: no pins"
    }
    set ys [lmap {pin place} $places {lindex $place 1}]
    set height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    return [dict create ports $ports places $places height $height]
}

proc cellsizer::segment::header {title command} {
    variable marker
    return [list \
        "v \{xschem version=3.4.5 file_version=1.2\}" \
        "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}" \
        "T \{$title\} 0 -300 0 0 0.6 0.6 \{\}" \
        "T \{Generated by cellsizer/segment.tcl: $command\} 0 -220 0 0 0.3 0.3 \{$marker\}"]
}

proc cellsizer::segment::schematic_text {kit sizes name command cells symbols} {
    variable serial 0
    set cell [dict get $cells $name]
    set lines [header "$name  [dict get {
        slice   {unit-cell slice}
        array   {current-source array}
        bias    {bias}
        decoder {row-column decoder}
        seg6    {6-bit unary segment}
    } $name]" $command]

    # ports
    set y -160
    set index 0
    foreach {port direction} [dict get $cell ports] {
        incr index
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines [format {C {%s} -400 %d 0 0 {name=p%d lab=%s}} $symbol $y $index $port]
        incr y 40
    }

    # devices, eight to a row
    set index 0
    foreach device [dict get $cell devices] {
        set x [expr {240 * ($index % 8)}]
        set y [expr {200 * ($index / 8)}]
        lappend lines {*}[device_text $kit $sizes $device $x $y]
        incr index
    }

    # instances, four to a row, each row below the tallest of the last
    set index 0
    set top [expr {200 * (([llength [dict get $cell devices]] + 7) / 8)}]
    set row_height 0
    foreach instance [dict get $cell instances] {
        lassign $instance label child pins
        set places [dict get $symbols $child]
        if {$index % 4 == 0 && $index > 0} {
            incr top [expr {$row_height + 200}]
            set row_height 0
        }
        set row_height [expr {max($row_height, [dict get $places height])}]
        set x [expr {600 * ($index % 4)}]
        lappend lines [format {C {%s.sym} %d %d 0 0 {name=%s}} $child $x $top $label]
        foreach {pin net} $pins {
            if {![dict exists $places places $pin]} {
                error "$name: $child has no pin $pin"
            }
            lassign [dict get $places places $pin] dx dy side
            lappend lines [label [expr {$x + $dx}] [expr {$top + $dy}] $net $side]
        }
        incr index
    }
    return "[join $lines \n]\n"
}

proc cellsizer::segment::symbol_text {kit sizes name command cells} {
    variable marker
    set cell [dict get $cells $name]
    set places [pin_places [dict get $cell ports]]
    set height [expr {max(20, [dict get $places height])}]
    set lines [list \
        "v \{xschem version=3.4.5 file_version=1.2\}" \
        "G \{\}" \
        "K \{type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "size_command=\"$command\"" \
        "\}" \
        "V \{\}" "S \{\}" "E \{\}" \
        "B 4 -80 -20 80 $height \{\}"]
    foreach {port direction} [dict get $cell ports] {
        lassign [dict get $places places $port] x y side
        set inner [expr {$x < 0 ? -80 : 80}]
        lappend lines "L 4 $x $y $inner $y \{\}"
        lappend lines [format {B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}} \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port $direction]
        if {$x < 0} {
            lappend lines [format {T {%s} -75 %d 0 0 0.2 0.2 {}} $port [expr {$y - 6}]]
        } else {
            lappend lines [format {T {%s} 75 %d 0 1 0.2 0.2 {}} $port [expr {$y - 6}]]
        }
    }
    lappend lines "T \{@symname\} -40 [expr {$height + 10}] 0 0 0.25 0.25 \{\}"
    lappend lines "T \{@name\} -40 [expr {$height + 40}] 0 0 0.2 0.2 \{\}"
    lappend lines "T \{Generated by cellsizer/segment.tcl: $command\} -80 -60 0 0 0.15 0.15 \{$marker\}"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- writer

# The schematic and symbol of every segment cell. Every text is made
# before any file is written, so a refusal writes nothing.
proc cellsizer::segment::texts {kit sizes folder command} {
    variable cells
    set all [dict create]
    set symbols [dict create icomp [symbol_pins [file join $folder icomp.sym]]]
    foreach name $cells {
        set cell [cell $sizes $name]
        dict set all $name $cell
        dict set symbols $name [dict merge [pin_places [dict get $cell ports]] \
            [dict create ports [dict get $cell ports]]]
    }
    set result [dict create]
    foreach name $cells {
        dict set result [file join $folder $name.sch] \
            [schematic_text $kit $sizes $name $command $all $symbols]
        dict set result [file join $folder $name.sym] [symbol_text $kit $sizes $name $command $all]
    }
    return $result
}

proc cellsizer::segment::write {kit sizes_path folder command} {
    set sizes [cellsizer::sizes::read $sizes_path]
    set changed {}
    dict for {path text} [texts $kit $sizes $folder $command] {
        if {![file isfile $path] || [cellsizer::kit::read_file $path] ne $text} {
            cellsizer::kit::write_file $path $text
            lappend changed $path
        }
    }
    return $changed
}
