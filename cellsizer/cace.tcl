# ----------------------------------------------------------------------------
# cace.tcl   CACE datasheets and testbench templates
# ----------------------------------------------------------------------------

namespace eval cellsizer::cace {
    variable format     5.2
    variable floor      0.3        ;# V, bottom of the output sweep
    variable step       0.005      ;# V
    variable instances  200
    variable seed       4
    variable short      {tt ss ff}
    variable generator  cellsizer/cace.tcl
    variable modes      {sky130 {set ngbehavior=hsa}}

    # The rows of a cell follow the pin order of its subcircuit on each kit.
    #               cell   kits    port   direction  type
    variable pins {
        icomp  *       IBIAS  inout   signal  "Bias current input, 4 uA sunk"
        icomp  *       CBUS   inout   signal  "Comparator input bus from the selected cell"
        icomp  *       CREF   inout   signal  "Node S, pulled by the reference unit"
        icomp  *       CRST   input   digital "Reset, high during reset"
        icomp  *       COUT   output  digital "Decision, high when the cell current exceeds the reference"
        icomp  *       VDD    inout   power   "Supply"
        icomp  *       VSS    inout   ground  "Ground"
        unit   *       VBN    inout   signal  "Gate of the current source M1"
        unit   sky130  VCAS   inout   signal  "Gate of the cascode M2"
        unit   sg13g2  VSA    inout   signal  "Source and n-well of the booster MA"
        unit   sg13g2  VBA    inout   signal  "Gate of the booster sink MN"
        unit   *       GP     input   digital "Gate of the switch M4 to OUTP"
        unit   *       GN     input   digital "Gate of the switch M5 to OUTN"
        unit   *       G3     input   digital "Gate of the calibration switch M3A"
        unit   *       OUTP   inout   signal  "Positive current output"
        unit   *       OUTN   inout   signal  "Negative current output"
        unit   *       CBUS   inout   signal  "Comparator input bus"
        unit   *       VSS    inout   ground  "Ground"
    }

    # Testbench nodes of the unit pins, in normal mode with OUTN and CBUS at
    # the window centre
    #               port   node
    variable nodes {
        VBN    vbn
        VCAS   vcas
        VSA    vsa
        VBA    vba
        GP     vdd
        GN     0
        G3     0
        OUTP   outp
        OUTN   cen
        CBUS   cen
        VSS    0
    }
}

# ---------------------------------------------------------------- ports

# The pin rows of one cell on a kit, each a list of port, direction, type
# and description
proc cellsizer::cace::ports {kit cell} {
    variable pins
    set name [dict get $kit name]
    set rows {}
    foreach {owner kits port direction type description} $pins {
        if {$owner eq $cell && ($kits eq "*" || $name in $kits)} {
            lappend rows [list $port $direction $type $description]
        }
    }
    if {![llength $rows]} {
        error "no pins of $cell on $name"
    }
    return $rows
}

# One instance line of the unit in normal mode, its nodes in the kit's pin
# order and its output on the given node
proc cellsizer::cace::unit_line {kit instance output} {
    variable nodes
    set words [list $instance]
    foreach row [ports $kit unit] {
        set port [lindex $row 0]
        if {![dict exists $nodes $port]} {
            error "the unit pin $port of [dict get $kit name] has no node in the testbenches"
        }
        lappend words [expr {$port eq "OUTP" ? $output : [dict get $nodes $port]}]
    }
    lappend words unit
    return [join $words "  "]
}

# ---------------------------------------------------------------- limits file

# The limits files use a small part of TOML: arrays of tables, strings,
# numbers, booleans, arrays and inline tables. Anything else is refused with
# its file and line.
proc cellsizer::cace::limits {path} {
    if {![file isfile $path]} {
        error "$path: no such limits file"
    }
    set tables [dict create corner {} spec {}]
    set current {}
    set kind {}
    set number 0
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq {} || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $text -> name]} {
            if {$kind ne {}} {
                dict lappend tables $kind $current
            }
            set kind $name
            set current [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: cannot read '$text'"
        }
        if {[catch {value $value} parsed]} {
            error "$path:$number: $parsed"
        }
        lassign $parsed result rest
        if {[string trim $rest] ne {}} {
            error "$path:$number: '[string trim $rest]' follows the value of $key"
        }
        if {$kind eq {}} {
            dict set tables top $key $result
        } else {
            dict set current $key $result
        }
    }
    if {$kind ne {}} {
        dict lappend tables $kind $current
    }
    return $tables
}

# One TOML value from the start of a text: the value and the rest
proc cellsizer::cace::value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"([^"\\]*)"(.*)$} $text -> string rest]} {
                error "unterminated string in '$text'"
            }
            return [list $string $rest]
        }
        \[ {
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\]"} {
                lassign [value $text] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\]"} {
                    error "array without its closing bracket"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        \{ {
            set table [dict create]
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\}"} {
                if {![regexp {^(\w+)\s*=(.*)$} $text -> key text]} {
                    error "inline table entry without a key in '$text'"
                }
                lassign [value $text] item text
                dict set table $key $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\}"} {
                    error "inline table without its closing brace"
                }
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
                return [list [expr {$word eq "true"}] $rest]
            }
            if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)(.*)$} $text -> word rest] &&
                [string is double -strict $word]} {
                return [list $word $rest]
            }
            error "cannot read the value '$text'"
        }
    }
}

# The specification facts that the datasheets hold
proc cellsizer::cace::spec {kit path} {
    set tables [limits $path]
    set corners [dict create]
    set floors {}
    foreach corner [dict get $tables corner] {
        foreach key {name process vdd temp params} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {![dict exists $corner params vout_lo]} {
            error "$path: corner [dict get $corner name] has no vout_lo"
        }
        dict set corners [dict get $corner name] [dict create \
            process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]
        lappend floors [dict get $corner params vout_lo]
    }
    if {![dict size $corners]} {
        error "$path: no corners"
    }
    if {[llength [lsort -unique -real $floors]] != 1} {
        error "$path: the corners give vout_lo [join [lsort -unique -real $floors] {, }], not one value"
    }
    set rows [dict create]
    foreach row [dict get $tables spec] {
        dict set rows [dict get $row name] $row
    }
    set need {
        decide_pos  max  ns    at
        decide_neg  max  ns    at
        rout        min  MOhm  at
        unit_sigma  max  {}    {}
    }
    foreach {name bound unit at} $need {
        if {![dict exists $rows $name]} {
            error "$path: no spec row $name"
        }
        set row [dict get $rows $name]
        if {![dict exists $row $bound]} {
            error "$path: spec row $name has no $bound"
        }
        if {$unit ne {} && [dict get $row unit] ne $unit} {
            error "$path: spec row $name is in '[dict get $row unit]', not '$unit'"
        }
        if {$at ne {}} {
            foreach key {vdd temp} {
                if {![dict exists $row at $key]} {
                    error "$path: spec row $name has no 'at' $key"
                }
            }
        }
    }
    return [dict create corners $corners vout_lo [lindex $floors 0] rows $rows]
}

# ---------------------------------------------------------------- deck text

# Model lines of the kit with the corner and the kit folder left to CACE
proc cellsizer::cace::models {kit mismatch} {
    set map [list %PDK% CACE{PDK_ROOT} %CORNER% CACE{corner} \
        %MISMATCH% [dict get $kit mismatch $mismatch]]
    return [string trim [string map $map [dict get $kit models]]]
}

proc cellsizer::cace::result_line {names} {
    return "echo \"[join [lmap name $names {string cat {$&} $name}] { }]\" >\
        CACE{simpath}/CACE{filename}_CACE{N}.data"
}

# The decision testbench with the kit's models, the conditions and the
# make-built netlist in front, and the figures also written for CACE in
# seconds and volts
proc cellsizer::cace::decision_deck {kit root} {
    set path [file join $root benches decision.sp]
    set text [cellsizer::kit::read_file $path]
    set body [lrange [split [string trimright $text \n] \n] 1 end]
    if {[lindex $body end] ne ".end"} {
        error "$path: the deck does not end in .end"
    }
    set body [lrange $body 0 end-1]
    set at [lsearch -exact $body .endc]
    if {$at < 0} {
        error "$path: the deck has no .endc"
    }
    foreach name {pos neg low sound} {
        if {![llength [lsearch -all -regexp $body "^let $name\\s*="]]} {
            error "$path: the deck sets no vector $name"
        }
    }
    set name [dict get $kit name]
    set lines [list "* decision testbench of icomp, $name, from benches/decision.sp"]
    lappend lines [models $kit off] ""
    lappend lines ".option seed=1"
    lappend lines ".temp CACE{temperature}"
    lappend lines ".param vdd = CACE{vdd}"
    lappend lines ".include CACE{root}/build/netlist/$name/icomp.spice"
    lappend lines {*}[lrange $body 0 $at-1]
    lappend lines "" "* figures for CACE, in s and V"
    lappend lines "if sound"
    lappend lines "  let pos_s = pos * 1e-9"
    lappend lines "  let neg_s = neg * 1e-9"
    lappend lines "  [result_line {pos_s neg_s low}]"
    lappend lines "end"
    lappend lines {*}[lrange $body $at end]
    return [join $lines \n]
}

proc cellsizer::cace::unit_head {kit sizes title mismatch vout_lo} {
    set name [dict get $kit name]
    set lines [list "* $title of unit, $name, from the proof deck of cellsizer/unitproof.tcl"]
    lappend lines [models $kit $mismatch] ""
    lappend lines ".option reltol=1e-7 abstol=1e-15 vntol=1e-12 itl1=400 itl2=200"
    lappend lines ".temp CACE{temperature}"
    lappend lines ".param vdd = CACE{vdd}"
    lappend lines ".param vout_lo = $vout_lo"
    lappend lines ".param centre = {(vout_lo + vdd) / 2}"
    lappend lines ".include CACE{root}/build/netlist/$name/unit.spice"
    lappend lines "" "* supplies and reference"
    lappend lines "vdd   vdd  0    {vdd}"
    lappend lines "iref  vdd  vbn  16u"
    lappend lines "vcen  cen  0    {centre}"
    set ports [lmap row [ports $kit unit] {lindex $row 0}]
    if {"VCAS" in $ports} {
        lappend lines "" "* reference unit, a low-voltage cascode diode, and the VCAS diode"
    } else {
        lappend lines "" "* reference unit and the booster bias of VSA and VBA"
    }
    lappend lines {*}[cellsizer::unitproof::bias $kit $sizes]

    # Call the VSA load only where unitproof.tcl defines it, because it lands
    # there with the booster bias. The name is given whole, since a relative
    # one would be looked up inside this namespace and never found.
    if {[llength [info commands ::cellsizer::unitproof::load]]} {
        set load [::cellsizer::unitproof::load $kit $sizes]
        if {[llength $load]} {
            lappend lines "" "* the other cells of the segment on VSA, lumped"
            lappend lines {*}$load
        }
    }
    return $lines
}

# Output resistance over vout_lo to VDD and the compliance edge, from
# central differences of one output sweep as the proof deck takes them
proc cellsizer::cace::output_deck {kit sizes vout_lo target} {
    variable floor
    variable step
    set lines [unit_head $kit $sizes "output resistance and compliance edge" off $vout_lo]
    lappend lines "" "* cell in normal mode, output swept"
    lappend lines "vout  outp  0  {centre}"
    lappend lines [unit_line $kit xnormal outp]
    lappend lines "" ".control"
    lappend lines "dc vout $floor CACE{vdd} $step"
    lappend lines {
* resistance at every point, central differences inside the sweep
let volts = v(outp)
let amps  = -i(vout)
let last  = length(volts) - 1
let routs = volts * 0
let index = 0
while index le last
  let below = index - 1
  if below lt 0
    let below = 0
  end
  let above = index + 1
  if above gt last
    let above = last
  end
  let dv = volts[above] - volts[below]
  let di = amps[above] - amps[below]
  let routs[index] = 1e30
  if di gt 0
    let routs[index] = dv / di
  end
  let index = index + 1
end

* least resistance from vout_lo to VDD, and the last point at or below vout_lo
let rmin  = 1e30
let start = -1
let index = 0
while index le last
  if volts[index] le VOUTLO + 1e-9
    let start = index
  end
  if volts[index] ge VOUTLO - 1e-9
    if routs[index] lt rmin
      let rmin = routs[index]
    end
  end
  let index = index + 1
end

* edge where the resistance falls to the target, scanning down from vout_lo.
* A cell below the target at vout_lo has its edge above it, at the first
* point that reaches the target, or at VDD where none does.
let edge = volts[0]
let found = 0
if routs[start] lt TARGET
  let found = 1
  let edge  = volts[last]
  let rising = 0
  let index = start + 1
  while index le last
    if rising eq 0
      if routs[index] ge TARGET
        let rising = 1
        let edge   = volts[index]
      end
    end
    let index = index + 1
  end
end
let index = start - 1
while index ge 0
  if found eq 0
    if routs[index] lt TARGET
      let found = 1
      let edge  = volts[index + 1]
      if routs[index + 1] lt 1e29
        let share = ln(TARGET / routs[index]) / ln(routs[index + 1] / routs[index])
        let edge  = volts[index] + share * (volts[index + 1] - volts[index])
      end
    end
  end
  let index = index - 1
end
}
    set lines [split [string map [list VOUTLO $vout_lo TARGET [format %g $target]] [join $lines \n]] \n]
    lappend lines "* figures for CACE, in Ohm and V"
    lappend lines "if rmin lt 1e29"
    lappend lines "  [result_line {rmin edge}]"
    lappend lines "end"
    lappend lines ".endc"
    return [join $lines \n]
}

# Unit-current spread of many cells on one bias in the kit's mismatch
# section, each output held at the window centre
proc cellsizer::cace::sigma_deck {kit sizes vout_lo} {
    variable instances
    variable seed
    set lines [unit_head $kit $sizes "unit-current sigma/I" on $vout_lo]
    lappend lines ".option seed=$seed"
    lappend lines "" "* $instances cells in normal mode, each output on a source of its own"
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines "vo$index  o$index  0  {centre}"
        lappend lines [unit_line $kit xcell$index o$index]
    }
    lappend lines "" ".control" "op"
    lappend lines "let amps = vector($instances)"
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines "let amps\[[expr {$index - 1}]\] = -i(vo$index)"
    }
    lappend lines "let average = mean(amps)"
    lappend lines "let spread  = sqrt(mean((amps - average) ^ 2) * $instances / [expr {$instances - 1}])"
    lappend lines "let relative = spread / average"
    lappend lines "" "* figure for CACE, as a ratio"
    lappend lines "if average gt 0"
    lappend lines "  [result_line relative]"
    lappend lines "end"
    lappend lines ".endc"
    return [join $lines \n]
}

# ---------------------------------------------------------------- files

# An xschem testbench holding the deck in one code block. Braces and quotes
# are escaped as xschem saves them, and the netlister would expand an '@'
# or eat a backslash, so a deck holding either is refused.
proc cellsizer::cace::schematic {name header deck} {
    if {[string first @ $deck] >= 0 || [string first \\ $deck] >= 0} {
        error "the $name deck holds an '@' or a backslash, which xschem would change"
    }
    set value [string map [list \{ \\\{ \} \\\} \" \\\\\"] $deck]
    set lines [list "v {xschem version=3.4.5 file_version=1.2}"]
    foreach line $header {
        lappend lines "T {$line} 0 [expr {-160 + 20 * [lsearch -exact $header $line]}] 0 0 0.3 0.3 {}"
    }
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "C {devices/code.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=\"$value\n\"}"
    return "[join $lines \n]\n"
}

# The start-up of the runs, in the ngspice mode of the sign-off runs. On
# SKY130 that is the HSPICE mode, without which the decision times of the
# comparator at ss, -40 C, 1.62 V move by up to 1.5 ns.
proc cellsizer::cace::spiceinit {kit} {
    variable modes
    set lines [list "* ngspice start-up of the CACE runs, one thread a run" \
        "set num_threads=1" "set ng_nomodcheck" "set numdgt=10"]
    if {[dict exists $modes [dict get $kit name]]} {
        lappend lines [dict get $modes [dict get $kit name]]
    }
    foreach line [split [string trim [dict get $kit spiceinit]] \n] {
        if {[string trim $line] ne {}} {
            lappend lines [string map [list %PDK% {$PDK_ROOT}] [string trim $line]]
        }
    }
    return "[join $lines \n]\n"
}

proc cellsizer::cace::yaml_list {values} {
    return "\[[join $values {, }]\]"
}

proc cellsizer::cace::enumerate {indent name unit values} {
    set lines [list "$indent$name:"]
    if {$unit ne {}} {
        lappend lines "$indent  unit: $unit"
    }
    lappend lines "$indent  enumerate: [yaml_list $values]"
    return $lines
}

# One parameter entry: its results with their limits, the template and the
# conditions, each a name with its values
proc cellsizer::cace::parameter {name about template results conditions kit_name} {
    set lines [list "  $name:" "    description: $about" "    spec:"]
    set variables {}
    foreach result $results {
        lassign $result variable display unit bound limit
        lappend variables $variable
        lappend lines "      $variable:" "        display: $display" "        unit: [expr {$unit eq "%" ? "'%'" : $unit}]"
        lappend lines "        $bound:" "          value: $limit"
    }
    lappend lines "    tool:" "      ngspice:"
    lappend lines "        template: $template"
    lappend lines "        format: ascii"
    lappend lines "        suffix: .data"
    lappend lines "        variables: [yaml_list $variables]"
    lappend lines "        spiceinit_path: cace/$kit_name/templates/spiceinit"
    lappend lines "    conditions:"
    foreach {condition values} $conditions {
        set unit [dict get [list corner {} vdd V temperature \u00b0C] $condition]
        lappend lines {*}[enumerate "      " $condition $unit $values]
    }
    return $lines
}

proc cellsizer::cace::datasheet {kit cell about header parameters} {
    variable format
    set name [dict get $kit name]
    lassign [dict get $kit corners tt] process vdd temp
    set lines $header
    lappend lines "" "name: $cell" "description: $about"
    lappend lines "PDK: [dict get $kit folder]" "cace_format: $format"
    lappend lines "" "paths:"
    lappend lines "  root: ../.."
    lappend lines "  schematic: xschem/$name"
    lappend lines "  netlist: build/cace/$name/netlist"
    lappend lines "  templates: cace/$name/templates"
    lappend lines "  runs: build/cace/$name/runs"
    lappend lines "" "pins:"
    foreach row [ports $kit $cell] {
        lassign $row port direction type description
        lappend lines "  $port:" "    description: $description" \
            "    direction: $direction" "    type: $type"
    }
    lappend lines "" "default_conditions:"
    lappend lines "  corner:" "    typical: $process"
    lappend lines "  vdd:" "    unit: V" "    typical: $vdd"
    lappend lines "  temperature:" "    unit: \u00b0C" "    typical: $temp"
    lappend lines "" "parameters:"
    lappend lines {*}$parameters
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- generator

# Every file of one kit as a dict of path below the output folder and text
proc cellsizer::cace::files {kit root sizes_path limits_path command} {
    variable short
    variable generator
    variable instances
    variable seed
    set sizes [cellsizer::sizes::read $sizes_path]
    set facts [spec $kit $limits_path]
    set name [dict get $kit name]
    set corners [dict get $facts corners]
    set vout_lo [dict get $facts vout_lo]
    set rows [dict get $facts rows]
    foreach corner $short {
        if {![dict exists $corners $corner]} {
            error "$limits_path: no corner $corner for the short form"
        }
    }
    set relative [list [file normalize $root]/ {}]
    set sizes_name [string map $relative [file normalize $sizes_path]]
    set limits_name [string map $relative [file normalize $limits_path]]
    set written "Written by $generator: $command"

    # limits
    set pos [dict get $rows decide_pos]
    set neg [dict get $rows decide_neg]
    set rout [dict get $rows rout]
    set sigma [dict get $rows unit_sigma]
    set decision_results [list \
        [list decide_pos_ns "Decision time, +32 nA" ns maximum [dict get $pos max]] \
        [list decide_neg_ns "Decision time, -32 nA" ns maximum [dict get $neg max]] \
        [list cbus_v "Least CBUS voltage in the decision windows" V minimum $vout_lo]]
    set output_results [list \
        [list rout_min "Least output resistance, vout_lo to VDD" MOhm minimum [dict get $rout min]] \
        [list edge_v "Compliance edge, output resistance at [format %g [dict get $rout min]] MOhm" \
            V maximum $vout_lo]]
    set sigma_results [list \
        [list sigma_rel "Unit-current sigma/I, $instances cells, seed $seed" % maximum \
            [format %g [expr {100.0 * [dict get $sigma max]}]]]]

    set all_corners [dict keys $corners]
    set decision_about "Decision time of each sign at +-32 nA after reset, and CBUS"
    set output_about "Output resistance over vout_lo to VDD and the compliance edge"
    set sigma_about "Unit-current mismatch, one fixed-seed run of many cells"
    lassign [dict get $kit corners tt] tt_process tt_vdd tt_temp

    # full and short parameters
    set icomp_full [parameter decision $decision_about decision.sch $decision_results [list \
        corner $all_corners vdd [dict get $pos at vdd] temperature [dict get $pos at temp]] $name]
    set unit_full [parameter output $output_about output.sch $output_results [list \
        corner $all_corners vdd [dict get $rout at vdd] temperature [dict get $rout at temp]] $name]
    set sigma_entry [parameter sigma $sigma_about sigma.sch $sigma_results [list \
        corner $tt_process vdd $tt_vdd temperature $tt_temp] $name]
    lappend unit_full {*}$sigma_entry
    set icomp_short {}
    set unit_short {}
    foreach corner $short {
        set point [list corner [dict get $corners $corner process] \
            vdd [dict get $corners $corner vdd] temperature [dict get $corners $corner temp]]
        lappend icomp_short {*}[parameter decision_$corner "$decision_about, corner $corner" \
            decision.sch $decision_results $point $name]
        lappend unit_short {*}[parameter output_$corner "$output_about, corner $corner" \
            output.sch $output_results $point $name]
    }
    lappend unit_short {*}$sigma_entry

    # datasheets
    set kit_title [dict get {sky130 SKY130 sg13g2 SG13G2} $name]
    set unit_about "Unit current cell of seg6 with M1 as two halves"
    if {"VSA" in [lmap row [ports $kit unit] {lindex $row 0}]} {
        append unit_about " and a regulated cascode"
    }
    set files [dict create]
    foreach {file cell title about parameters} [list \
        icomp.yaml       icomp "comparator"               "Current comparator of the seg6 calibration loop, $kit_title" $icomp_full \
        icomp_short.yaml icomp "comparator, short form"   "Current comparator of the seg6 calibration loop, $kit_title, tt and two extreme corners" $icomp_short \
        unit.yaml        unit  "unit cell"                "$unit_about, $kit_title" $unit_full \
        unit_short.yaml  unit  "unit cell, short form"    "$unit_about, $kit_title, tt and two extreme corners" $unit_short] {
        set header [list \
            "# [string repeat - 76]" \
            [format "# %-16s CACE datasheet of the %s %s" $file $kit_title $title] \
            "# [string repeat - 76]" \
            "" \
            "# $written" \
            "# Limits from $limits_name, bias from $sizes_name"]
        dict set files $file [datasheet $kit $cell $about $header $parameters]
    }

    # templates
    set header [list $written "Limits from $limits_name, bias from $sizes_name"]
    dict set files templates/decision.sch [schematic decision [list $written] [decision_deck $kit $root]]
    dict set files templates/output.sch [schematic output $header \
        [output_deck $kit $sizes $vout_lo [expr {1e6 * [dict get $rout min]}]]]
    dict set files templates/sigma.sch [schematic sigma $header [sigma_deck $kit $sizes $vout_lo]]
    dict set files templates/spiceinit [spiceinit $kit]
    return $files
}

# Builds every text before the first file is written, so that a refusal
# leaves the folder as it was.
proc cellsizer::cace::write {kit root options command} {
    set files [files $kit $root [dict get $options sizes] [dict get $options limits] $command]
    set out [dict get $options out]
    set paths {}
    dict for {name text} $files {
        set path [file join $out $name]
        file mkdir [file dirname $path]
        set handle [open $path w]
        fconfigure $handle -encoding utf-8 -translation lf
        puts -nonewline $handle $text
        close $handle
        lappend paths $path
    }
    return $paths
}

# ---------------------------------------------------------------- check

# The indented subset of YAML that the datasheets use: mappings, scalars
# and flow lists. Returns a nested dict.
proc cellsizer::cace::read_yaml {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set root [dict create]
    set stack [list [list -1 {}]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {} || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^( *)([^:\s][^:]*):(?: (.*))?$} $line -> spaces key value]} {
            error "$path:$number: cannot read '$line'"
        }
        set depth [string length $spaces]
        while {[lindex $stack end 0] >= $depth} {
            set stack [lrange $stack 0 end-1]
        }
        set keys [concat [lindex $stack end 1] [list $key]]
        set value [string trim $value]
        if {$value eq {}} {
            dict set root {*}$keys {}
            lappend stack [list $depth $keys]
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            dict set root {*}$keys [lmap item [split $items ,] {string trim $item}]
        } else {
            dict set root {*}$keys $value
        }
    }
    return $root
}

# Every limit and condition of a datasheet against the limits file. Returns
# the differences, one a line.
proc cellsizer::cace::differences {kit datasheet limits_path} {
    variable short
    set facts [spec $kit $limits_path]
    set sheet [read_yaml $datasheet]
    set corners [dict get $facts corners]
    set vout_lo [dict get $facts vout_lo]
    set rows [dict get $facts rows]
    set found {}
    if {![dict exists $sheet parameters]} {
        return [list "$datasheet: no parameters"]
    }
    set wanted [dict create \
        decide_pos_ns [list maximum [dict get $rows decide_pos max] decide_pos] \
        decide_neg_ns [list maximum [dict get $rows decide_neg max] decide_neg] \
        cbus_v        [list minimum $vout_lo decide_pos] \
        rout_min      [list minimum [dict get $rows rout min] rout] \
        edge_v        [list maximum $vout_lo rout] \
        sigma_rel     [list maximum [expr {100.0 * [dict get $rows unit_sigma max]}] {}]]
    set seen 0
    dict for {parameter entry} [dict get $sheet parameters] {
        if {![dict exists $entry spec]} {
            lappend found "$parameter: no spec"
            continue
        }
        set row {}
        dict for {result limits} [dict get $entry spec] {
            if {![dict exists $wanted $result]} {
                lappend found "$parameter: unknown result $result"
                continue
            }
            incr seen
            lassign [dict get $wanted $result] bound value row
            if {![dict exists $limits $bound value]} {
                lappend found "$parameter $result: no $bound"
            } elseif {![string is double -strict [dict get $limits $bound value]] ||
                      abs([dict get $limits $bound value] - $value) > 1e-9 * max(1.0, abs($value))} {
                lappend found "$parameter $result: $bound [dict get $limits $bound value], the limits give $value"
            }
        }

        # conditions: every corner at the row's supplies and temperatures,
        # or one corner at its own point in the short form
        set conditions [expr {[dict exists $entry conditions] ? [dict get $entry conditions] : {}}]
        foreach key {corner vdd temperature} {
            if {![dict exists $conditions $key enumerate]} {
                lappend found "$parameter: no $key condition"
                set conditions {}
            }
        }
        if {$conditions eq {}} {
            continue
        }
        set process [dict get $conditions corner enumerate]
        set supplies [dict get $conditions vdd enumerate]
        set temps [dict get $conditions temperature enumerate]
        if {$row eq {}} {
            lassign [dict get $kit corners tt] tt_process tt_vdd tt_temp
            set want [list $tt_process $tt_vdd $tt_temp]
        } elseif {[regexp {_(\w+)$} $parameter -> corner] && $corner in $short} {
            set want [list [dict get $corners $corner process] [dict get $corners $corner vdd] \
                [dict get $corners $corner temp]]
        } else {
            set want [list [lmap name [dict keys $corners] {dict get $corners $name process}] \
                [dict get $rows $row at vdd] [dict get $rows $row at temp]]
        }
        foreach label {corner vdd temperature} got [list $process $supplies $temps] expected $want {
            if {[llength $got] != [llength $expected]} {
                lappend found "$parameter: $label [join $got {, }], the limits give [join $expected {, }]"
                continue
            }
            foreach a $got b $expected {
                if {[string is double -strict $b] ? (![string is double -strict $a] || $a != $b) : $a ne $b} {
                    lappend found "$parameter: $label [join $got {, }], the limits give [join $expected {, }]"
                    break
                }
            }
        }
    }
    if {!$seen} {
        lappend found "$datasheet: no results"
    }
    return $found
}

proc cellsizer::cace::check {kit datasheet limits_path} {
    set found [differences $kit $datasheet $limits_path]
    if {[llength $found]} {
        error "$datasheet does not hold the limits of $limits_path:\n[join $found \n]"
    }
    return "$datasheet holds the limits of $limits_path"
}

# ---------------------------------------------------------------- results

# The rows of one CACE simulation summary, each a dict of column and value
proc cellsizer::cace::summary_rows {path} {
    if {![file isfile $path]} {
        error "$path: no such CACE result file"
    }
    set lines [split [string trim [cellsizer::kit::read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "$path: no result rows"
    }
    set columns [split [string trim [lindex $lines 0]] ,]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return $rows
}

# One figure of a single-point summary
proc cellsizer::cace::figure {path column} {
    set rows [summary_rows $path]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows, not 1"
    }
    set row [lindex $rows 0]
    if {![dict exists $row $column]} {
        error "$path: no column $column"
    }
    set value [dict get $row $column]
    if {![string is double -strict $value]} {
        error "$path: $column is '$value', not a number"
    }
    return $value
}

# Ratio of a CACE figure to its reference and whether it lies within the band
proc cellsizer::cace::judge {cace reference band} {
    foreach value [list $cace $reference] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "reference $reference is not positive"
    }
    set ratio [expr {double($cace) / $reference}]
    return [dict create ratio $ratio pass [expr {abs($ratio - 1.0) <= $band}]]
}

# ---------------------------------------------------------------- references

# The figures of one 'signoff sim' point, from the line that names the bench
# and the corner
proc cellsizer::cace::signoff_figures {path bench corner} {
    set figures [dict create]
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        if {[regexp "^$bench $corner \[^:\]*: (.*)$" $line -> list]} {
            foreach item [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                    error "$path: cannot read '$item'"
                }
                dict set figures $name $value
            }
        }
    }
    if {![dict size $figures]} {
        error "$path: no $bench figures at $corner"
    }
    return $figures
}

# The simulated least output resistance of one 'cellsizer prove' line, in MOhm
proc cellsizer::cace::proof_rout {path kit_name process temp vdd} {
    set where [format "%s, %d C, %.2f V" $process $temp $vdd]
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        if {[string match "rout $kit_name $where:*" $line]} {
            if {![regexp {simulated (\S+) MOhm} $line -> value] || ![string is double -strict $value]} {
                error "$path: cannot read '$line'"
            }
            return $value
        }
    }
    error "$path: no rout line at $where"
}

# A CACE figure against its reference, both in the reference's unit. It
# fails outside the band.
proc cellsizer::cace::hold {label cace reference band} {
    set verdict [judge $cace $reference $band]
    if {![dict get $verdict pass]} {
        error [format "%s: CACE %.6g against %.6g, ratio %.4f, outside %g %%" \
            $label $cace $reference [dict get $verdict ratio] [expr {100 * $band}]]
    }
}

# The decision times of a one-point CACE result against the output of
# 'signoff sim' at the same corner, in ns
proc cellsizer::cace::hold_decision {result reference corner band} {
    set figures [signoff_figures $reference decision $corner]
    foreach name {decide_pos decide_neg} {
        if {![dict exists $figures ${name}_ns]} {
            error "$reference: no ${name}_ns at $corner"
        }
        hold "$name at $corner" [expr {1e9 * [figure $result ${name}_ns]}] \
            [dict get $figures ${name}_ns] $band
    }
}

# The least output resistance of a one-point CACE result against the proof
# deck's at the same point, in MOhm
proc cellsizer::cace::hold_rout {result reference kit_name process temp vdd band} {
    hold "rout at $process, $temp C, $vdd V" [expr {1e-6 * [figure $result rout_min]}] \
        [proof_rout $reference $kit_name $process $temp $vdd] $band
}

# ---------------------------------------------------------------- summaries

# The status of every result of a datasheet, in its order, from CACE's own
# summary of a run. Each is a list of parameter, result, value and Pass or
# Fail. A row that is missing, out of order or of another status fails.
proc cellsizer::cace::statuses {datasheet summary} {
    set sheet [read_yaml $datasheet]
    set expected {}
    dict for {parameter body} [dict get $sheet parameters] {
        foreach result [dict keys [dict get $body spec]] {
            lappend expected [list $parameter $result]
        }
    }
    if {![file isfile $summary]} {
        error "$summary: no such CACE summary"
    }
    # CACE writes UTF-8, whatever the locale of the run
    set handle [open $summary]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    set header 0
    foreach line [split $text \n] {
        incr number
        if {![string match |* $line]} {
            continue
        }
        if {!$header} {
            set header 1
            continue
        }
        if {[regexp {^\|\s*:?-} $line]} {
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field " \u200b"}]
        if {[llength $fields] != 10} {
            error "$summary:$number: [llength $fields] columns, not 10"
        }
        lappend rows [list $number {*}$fields]
    }
    if {[llength $rows] != [llength $expected]} {
        error "$summary: [llength $rows] results, and the datasheet names [llength $expected]"
    }
    set result_list {}
    foreach row $rows pair $expected {
        lassign $row number display tool result min_limit min_value typ_target typ_value max_limit max_value status
        lassign $pair parameter name
        if {$result ne $name} {
            error "$summary:$number: result $result where the datasheet has $parameter $name"
        }
        if {[regexp {^Pass\M} $status]} {
            set status Pass
        } elseif {[regexp {^Fail\M} $status]} {
            set status Fail
        } else {
            error "$summary:$number: status '$status' of $parameter $name"
        }
        set value [expr {$min_value ne {} ? $min_value : $max_value}]
        lappend result_list [list $parameter $name $value $status]
    }
    return $result_list
}
