# ----------------------------------------------------------------------------
# xschem.tcl   sizes into the xschem cells of a kit
# ----------------------------------------------------------------------------

namespace eval cellsizer::xschem {
    variable marker  cellsizer=written
}

# ---------------------------------------------------------------- values

# A size as the symbol takes it, in um with the kit's unit
proc cellsizer::xschem::number {value unit} {
    set text [format %.6g $value]
    return $text$unit
}

# The instance name and multiplier of a device of m units. A kit whose
# mismatch model draws one sample an instance takes a vector of m members.
proc cellsizer::xschem::units {kit name m} {
    set units [expr {int($m)}]
    if {[dict get $kit xschem_units] eq "instances"} {
        if {$units > 1} {
            return [list "$name\[[expr {$units - 1}]:0\]" 1]
        }
        return [list $name 1]
    }
    return [list $name $units]
}

# The kit's device type of a symbol, or nothing
proc cellsizer::xschem::symbol_type {kit symbol} {
    dict for {type row} [dict get $kit xschem] {
        if {[lindex $row 0] eq $symbol} {
            return $type
        }
    }
    return {}
}

# ---------------------------------------------------------------- schematic

# The lines of one schematic with the sizes of its section written into every
# device, or an error that names the schematic and the device
proc cellsizer::xschem::schematic {kit sizes section path command} {
    variable marker
    set cell [file rootname [file tail $path]]
    set entries [dict get $sizes $section]
    set seen {}
    set result {}
    set note_y {}
    set lines [split [string trimright [cellsizer::kit::read_file $path] \n] \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]

        # the note of an earlier run
        if {[string match "T *" $line] && [string match "*$marker\}" $line]} {
            continue
        }
        if {![regexp {^C \{([^\}]+)\} (\S+ \S+ \S+ \S+) \{(.*)$} $line -> symbol place first]} {
            if {$note_y eq {} && [regexp {^T \{[^\}]*\} \S+ (\S+) } $line -> y]} {
                set note_y [expr {$y + 50}]
            }
            lappend result $line
            continue
        }

        # the whole property block of the instance
        set block $first
        while {![info complete "\{$block"] && $index + 1 < $count} {
            incr index
            append block \n [lindex $lines $index]
        }
        if {![info complete "\{$block"]} {
            error "$path: the instance at '$place' is not closed"
        }
        set type [symbol_type $kit $symbol]
        if {$type eq {}} {
            lappend result "C \{$symbol\} $place \{$block"
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $block -> written]} {
            error "$path: a $symbol at '$place' has no name"
        }
        set name [regsub {\[\d+:\d+\]$} $written {}]
        if {![dict exists $entries $name]} {
            error "$path: device $name has no entry in the $section section of the sizes"
        }
        lassign [dict get $entries $name] word w l nf m
        if {[catch {cellsizer::sizes::device $kit $sizes $section $name} device]} {
            error "$path: $device"
        }
        if {[dict get $device type] ne $type} {
            error "$path: device $name is a $symbol, and its entry is a $word"
        }
        lassign [dict get $kit xschem $type] symbol_name wkey lkey nfkey mkey unit
        lassign [units $kit $name $m] label units
        regsub {(^|\s)name=\S+} $block "\\1name=$label" block
        foreach {key value} [list $wkey [number $w $unit] $lkey [number $l $unit] \
                $nfkey [expr {int($nf)}] $mkey $units] {
            if {$key eq {}} {
                continue
            }
            set pattern "(^|\\s)$key=\[^\\s\}\]*"
            if {![regexp -- $pattern $block]} {
                error "$path: device $name has no $key"
            }
            regsub -- $pattern $block "\\1$key=$value" block
        }
        lappend seen $name
        lappend result "C \{$symbol\} $place \{$block"
    }
    foreach name [dict keys $entries] {
        if {$name ni $seen} {
            error "$path: the sizes entry $section $name has no device in $cell"
        }
    }
    if {$note_y eq {}} {
        set note_y -200
    }
    lappend result "T \{sizes written by $command\} 0 $note_y 0 0 0.3 0.3 \{$marker\}"
    return "[join $result \n]\n"
}

# ---------------------------------------------------------------- symbol

# The symbol with its size parameters and their text below the box
proc cellsizer::xschem::symbol {kit sizes section path command} {
    variable marker
    set entries [dict get $sizes $section]
    set result {}
    set bottom {}
    set in_block 0
    foreach line [split [string trimright [cellsizer::kit::read_file $path] \n] \n] {
        if {[string match "T *" $line] && [string match "*$marker\}" $line]} {
            continue
        }
        if {[string match "K \{*" $line]} {
            if {[info complete [string range $line 2 end]]} {
                error "$path: the K block must span lines to take the size parameters"
            }
            set in_block 1
        }
        if {$in_block} {
            if {[regexp {^size_\S+=} $line]} {
                continue
            }
            if {$line eq "\}"} {
                lappend result "size_command=\"$command\""
                dict for {name entry} $entries {
                    lassign $entry word w l nf m
                    lappend result [format {size_%s="%s W=%s L=%s nf=%d m=%d"} \
                        $name $word [number $w {}] [number $l {}] $nf $m]
                }
                set in_block 0
            }
        }
        if {[regexp {^B 4 \S+ \S+ \S+ (\S+) } $line -> y]} {
            set bottom $y
        }
        lappend result $line
    }
    if {$in_block} {
        error "$path: the K block is not closed"
    }
    if {$bottom eq {}} {
        error "$path: no outline box on layer 4"
    }
    set y [expr {$bottom + 30}]
    dict for {name entry} $entries {
        lassign $entry word w l nf m
        set text [format {%-5s %s %s/%s nf %d m %d} $name $word [number $w {}] [number $l {}] $nf $m]
        lappend result [format {T {%s} -80 %d 0 0 0.15 0.15 {%s}} $text $y $marker]
        incr y 15
    }
    return "[join $result \n]\n"
}

# ---------------------------------------------------------------- writer

# Every drawn schematic of the folder takes the section of its own name, and
# the segment cells of the kit are drawn anew from the sizes. All files are
# worked out first, so that a refusal writes nothing.
proc cellsizer::xschem::write {kit sizes_path folder command} {
    set sizes [cellsizer::sizes::read $sizes_path]
    set segment [dict get $kit segment]
    set schematics {}
    foreach path [lsort [glob -nocomplain -directory $folder *.sch]] {
        if {[file rootname [file tail $path]] ni $segment} {
            lappend schematics $path
        }
    }
    if {![llength $schematics]} {
        error "$folder: no schematic"
    }
    set texts {}
    foreach path $schematics {
        set section [file rootname [file tail $path]]
        if {![dict exists $sizes $section]} {
            error "$path: the sizes hold no $section section"
        }
        dict set texts $path [schematic $kit $sizes $section $path $command]
        set symbol [file rootname $path].sym
        if {![file isfile $symbol]} {
            error "$symbol: no such symbol"
        }
        dict set texts $symbol [symbol $kit $sizes $section $symbol $command]
    }
    if {[llength $segment]} {
        set texts [dict merge $texts [cellsizer::segment::texts $kit $sizes $folder $command]]
    }
    set changed {}
    dict for {path text} $texts {
        if {![file isfile $path] || [cellsizer::kit::read_file $path] ne $text} {
            cellsizer::kit::write_file $path $text
            lappend changed $path
        }
    }
    return $changed
}

# ---------------------------------------------------------------- size check

# A netlist value in um, or an error for a value that the kit does not write
proc cellsizer::xschem::size_value {path number value unit} {
    if {$unit ne {} && [string match *$unit $value]} {
        set value [string range $value 0 end-[string length $unit]]
    } elseif {$unit ne {}} {
        error "$path:$number: '$value' lacks the unit $unit"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "$path:$number: '$value' is no size"
    }
    return $value
}

# The MOS devices and capacitors of a netlist, cell by cell, with their
# sizes in um. A part without fingers counts one.
proc cellsizer::xschem::netlist_devices {kit path} {
    set models {}
    set parts [cellsizer::kit::parts $kit]
    dict for {type device} $parts {
        dict set models [dict get $device model] $type
    }
    set text [cellsizer::kit::read_file $path]
    set subckts [regexp -all -inline -line {^\.subckt\s+(\S+)} $text]
    set names [lmap {whole name} $subckts {string tolower $name}]

    # continuation lines joined to their first line
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } else {
            lappend joined [list $number $line]
        }
    }

    set cells {}
    set cell {}
    foreach item $joined {
        lassign $item number line
        set line [string trim $line]
        if {$line eq {} || [string match {[*]*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell {}
            continue
        }
        if {$first eq ".ends"} {
            set cell {}
            continue
        }
        if {[string match .* $first]} {
            continue
        }
        if {![string match {[xm]*} $first]} {
            error "$path:$number: no MOS, capacitor or cell instance: $line"
        }

        # the model is the last word before the parameters
        set positional [lsearch -all -inline -not -glob $words *=*]
        set model [lindex $positional end]
        if {[string tolower $model] in $names} {
            continue
        }
        if {![dict exists $models $model]} {
            error "$path:$number: unknown model '$model'"
        }
        set type [dict get $models $model]
        set mos [dict exists $kit devices $type]
        set nodes [expr {$mos ? 4 : 2}]
        if {[llength $positional] != $nodes + 2 || $cell eq {}} {
            error "$path:$number: [expr {$mos ? "a MOS needs four" : "a capacitor needs two"}] nodes\
                inside a .subckt: $line"
        }
        # every netlist names the instance multiplier m, whatever the symbol calls it
        lassign [dict get $kit xschem $type] symbol wkey lkey nfkey - unit
        set mkey m
        set values {}
        foreach word [lrange $words [llength $positional] end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "$path:$number: '$word' is no parameter"
            }
            dict set values $key $value
        }
        foreach key [list $wkey $lkey $nfkey $mkey] {
            if {$key ne {} && ![dict exists $values $key]} {
                error "$path:$number: [lindex $words 0] has no $key"
            }
        }
        set name [regsub {^[xX]} [lindex $words 0] {}]
        set member [regexp {^(.+)\[\d+\]$} $name -> name]
        set word [dict get $parts $type word]
        set w  [size_value $path $number [dict get $values $wkey] $unit]
        set l  [size_value $path $number [dict get $values $lkey] $unit]
        set nf [expr {$nfkey eq {} ? 1 : [dict get $values $nfkey]}]
        set m  [dict get $values $mkey]
        foreach value [list $nf $m] {
            if {![string is integer -strict $value] || $value < 1} {
                error "$path:$number: '$value' is no count"
            }
        }

        # the instances of a vector name are the units of one device
        if {$member && [dict exists $cells $cell $name]} {
            lassign [dict get $cells $cell $name] word0 w0 l0 nf0 m0
            if {[list $word0 $w0 $l0 $nf0] ne [list $word $w $l $nf]} {
                error "$path:$number: the instances of $name differ in type or size"
            }
            set m [expr {$m0 + $m}]
        } elseif {[dict exists $cells $cell $name]} {
            error "$path:$number: $name is written twice"
        }
        dict set cells $cell $name [list $word $w $l $nf $m]
    }
    return $cells
}

# Every MOS and capacitor of the netlists against its sizes entry: total
# width (w x m) and length within the band, fingers and units exactly
proc cellsizer::xschem::check {kit sizes_path netlists {band 0.005}} {
    set sizes [cellsizer::sizes::read $sizes_path]
    set segment [dict get $kit segment]
    if {![llength $netlists]} {
        error "no netlist to check"
    }
    set faults {}
    set count 0
    set checked {}
    foreach path $netlists {
        dict for {cell devices} [netlist_devices $kit $path] {
            if {$cell in $segment} {
                if {[catch {cellsizer::segment::expected $sizes $cell} entries]} {
                    lappend faults "$cell: $entries"
                    continue
                }
            } elseif {![dict exists $sizes $cell]} {
                lappend faults "$cell: the sizes hold no $cell section"
                continue
            } else {
                set entries [dict get $sizes $cell]
            }
            lappend checked $cell
            dict for {name device} $devices {
                if {![dict exists $entries $name]} {
                    lappend faults "$cell $name: in the netlist, not in the sizes"
                    continue
                }
                incr count
                lassign $device word w l nf m
                lassign [dict get $entries $name] want_word want_w want_l want_nf want_m
                if {$word ne $want_word} {
                    lappend faults "$cell $name: a $word in the netlist, a $want_word in the sizes"
                }
                set total [expr {$w * $m}]
                set want_total [expr {$want_w * $want_m}]
                foreach {label got want} [list "total width" $total $want_total length $l $want_l] {
                    set error [expr {abs($got / $want - 1.0)}]
                    if {$error > $band} {
                        lappend faults [format "%s %s: %s %.6g um in the netlist, %.6g um in the sizes (%.2f %%)" \
                            $cell $name $label $got $want [expr {100.0 * $error}]]
                    }
                }
                foreach {label got want} [list fingers $nf $want_nf units $m $want_m] {
                    if {$got != $want} {
                        lappend faults "$cell $name: $got $label in the netlist, $want in the sizes"
                    }
                }
            }
            dict for {name entry} $entries {
                if {![dict exists $devices $name]} {
                    lappend faults "$cell $name: in the sizes, not in the netlist"
                }
            }
        }
    }
    return [dict create faults $faults count $count cells $checked]
}
