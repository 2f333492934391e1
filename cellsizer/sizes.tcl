# ----------------------------------------------------------------------------
# sizes.tcl   sizes and prediction files of the tool
# ----------------------------------------------------------------------------

namespace eval cellsizer::sizes {
    variable sections {unit latch bias logic}
    variable columns  {quantity process temp vdd value unit at}
}

# ---------------------------------------------------------------- sizes file

# The file is Tcl to the eye and is run command by command in a safe
# interpreter, so that every fault names the line where its command starts.
proc cellsizer::sizes::read {path} {
    if {![file isfile $path]} {
        error "$path: no such sizes file"
    }
    set child [interp create -safe]
    $child eval {set sizes [dict create]}
    set lines [dict create]
    set command {}
    set number 0
    foreach line [split [cellsizer::kit::read_file $path] \n] {
        incr number
        if {$command eq {}} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$child eval $command} message]} {
            interp delete $child
            error "$path:$first: $message"
        }
        if {[regexp {^\s*dict\s+set\s+sizes\s+(\S+)\s+(\S+)\s} $command -> section name]} {
            dict set lines "$section $name" $first
        }
        set command {}
    }
    if {[string trim $command] ne {}} {
        catch {$child eval $command} message
        interp delete $child
        error "$path:$first: $message"
    }
    set sizes [$child eval {set sizes}]
    interp delete $child
    dict for {section devices} $sizes {
        dict for {name entry} $devices {
            set at $path
            if {[dict exists $lines "$section $name"]} {
                append at : [dict get $lines "$section $name"]
            }
            if {[llength $entry] != 5} {
                error "$at: $section $name has [llength $entry] fields, not 5"
            }
            lassign $entry type w l nf m
            foreach value [list $w $l $nf $m] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$at: $section $name holds '$value'"
                }
            }
        }
    }
    return $sizes
}

# A device of the tool from a sizes entry: all fingers and units together
proc cellsizer::sizes::device {kit sizes section name} {
    if {![dict exists $sizes $section $name]} {
        error "the sizes hold no $section $name"
    }
    lassign [dict get $sizes $section $name] word w l nf m
    dict for {type part} [cellsizer::kit::parts $kit] {
        if {[dict get $part word] eq $word} {
            return [dict create type $type w [expr {$w * $m}] l $l]
        }
    }
    error "the sizes give $section $name an unknown type '$word'"
}

# The cell of the tool from a sizes file
proc cellsizer::sizes::cell {kit sizes} {
    set cell [dict create]
    set m1 [device $kit $sizes unit M1A]
    dict set m1 w [expr {2.0 * [dict get $m1 w]}]
    dict set cell m1 $m1
    foreach {key section name} {
        m2   unit M2    m4   unit M4    m3a  unit M3A   mlp latch MLP  mln latch MLN
        mcas bias MCAS  mp   bias MP1
    } {
        dict set cell $key [device $kit $sizes $section $name]
    }
    dict set cell mcas stack [expr {[dict exists $sizes bias MCASB] ? 2 : 1}]

    # booster of a regulated cell and its bias
    if {[dict exists $sizes unit MA]} {
        foreach {key section name} {
            ma  unit MA    mn  unit MN    mar bias MAR   mnr bias MNR   msf bias MSF
            mnb bias MNB   mak bias MAK   mgk bias MGK   mps bias MPS   mcx bias MCX
            mcv bias MCV
        } {
            dict set cell $key [device $kit $sizes $section $name]
        }
        dict set cell boosters [boosters]
        dict set cell booster_current 1.0
    }
    return $cell
}

# Boosters on the VSA line: the 63 cells and the calibration reference unit
proc cellsizer::sizes::boosters {} {
    return 64
}

# The sections of a sizes file, each with its ruled title and lines
proc cellsizer::sizes::split_sections {text} {
    set result {}
    set name {}
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^# -{8,} (\S+)$} $line -> title]} {
            if {$name ne {}} {
                lappend result $name [join $lines \n]
            }
            set name $title
            set lines [list $line]
        } elseif {$name ne {}} {
            lappend lines $line
        }
    }
    if {$name ne {}} {
        lappend result $name [join $lines \n]
    }
    return $result
}

# One entry, with the width of one of the device's m units
proc cellsizer::sizes::entry {kit section name device} {
    set word [dict get [cellsizer::kit::parts $kit] [dict get $device type] word]
    set m [expr {[dict exists $device m] ? [dict get $device m] : 1}]
    set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
    return [format "dict set sizes %-5s %-5s {%-5s %6.2f  %5.2f  %-2d  %d}" $section $name $word \
        [expr {[dict get $device w] / $m}] [dict get $device l] $nf $m]
}

proc cellsizer::sizes::title {name} {
    set rule [string repeat - [expr {64 - [string length $name]}]]
    return "# $rule $name"
}

# Writes the unit and bias sections, and the icomp section when its entries
# are given, and keeps every other section of the file that is there already.
proc cellsizer::sizes::write {kit cell path base command {icomp {}}} {
    variable sections
    set name [dict get $kit name]
    set written $sections
    if {[llength $icomp]} {
        lappend written icomp
    }
    set kept {}
    if {[file isfile $base]} {
        set old [cellsizer::kit::read_file $base]
        foreach {section text} [split_sections $old] {
            if {$section ni $written} {
                lappend kept $text
            }
        }
    }

    set half [dict get $cell m1]
    dict set half w [expr {[dict get $half w] / 2.0}]
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# $name.tcl   device sizes of the [string toupper $name] cells"
    lappend lines "# [string repeat - 76]"
    lappend lines ""
    lappend lines "# Width is the total of one instance over its fingers, in um. An instance of"
    set names [expr {"icomp" in $written ? "unit, latch, bias, logic and icomp" : "unit, latch, bias and logic"}]
    lappend lines "# m units is drawn as m separate devices. The $names"
    lappend lines "# sections are generated by cellsizer/size.tcl: $command"
    lappend lines ""
    lappend lines [title unit]
    lappend lines ""
    lappend lines "#                    name   type    w       l     nf  m"
    foreach {label device} [list M1A $half M1B $half M2 [dict get $cell m2] \
            M4 [dict get $cell m4] M5 [dict get $cell m4] M3A [dict get $cell m3a]] {
        lappend lines [entry $kit unit $label $device]
    }
    if {[dict exists $cell ma]} {
        foreach {label key} {MA ma MN mn} {
            lappend lines [entry $kit unit $label [dict get $cell $key]]
        }
    }
    lappend lines ""
    lappend lines [title latch]
    lappend lines ""
    lappend lines "#                    name   type    w       l     nf  m"
    foreach {label device} [list MLP [dict get $cell mlp] MLN [dict get $cell mln]] {
        lappend lines [entry $kit latch $label $device]
    }
    lappend lines ""
    lappend lines [title bias]
    lappend lines ""
    lappend lines "#                    name   type    w       l     nf  m"
    foreach {label device} [list MR1A $half MR1B $half MR2 [dict get $cell m2] \
            MC1A $half MC1B $half MQ1A $half MQ1B $half MQ2 [dict get $cell m2] \
            M3R [dict get $cell m3a] MCAS [dict get $cell mcas] MP1 [dict get $cell mp] \
            MP2 [dict get $cell mp]] {
        lappend lines [entry $kit bias $label $device]
    }
    if {[dict exists $cell mcas stack] && [dict get $cell mcas stack] == 2} {
        lappend lines [entry $kit bias MCASB [dict get $cell mcas]]
    }
    foreach {label key} {MP3 mp3 MDN decap MDC decap} {
        lappend lines [entry $kit bias $label [dict get $cell $key]]
    }
    if {[dict exists $cell ma]} {
        foreach {label key} {MAR mar MNR mnr MSF msf MNB mnb MAK mak MGK mgk MPS mps MCX mcx MCV mcv} {
            lappend lines [entry $kit bias $label [dict get $cell $key]]
        }
    }
    lappend lines ""
    lappend lines [title logic]
    lappend lines ""
    lappend lines "#                    name   type    w       l     nf  m"
    foreach {label key} {LN ln LP lp KN kn KP kp} {
        lappend lines [entry $kit logic $label [dict get $cell $key]]
    }
    if {[llength $icomp]} {
        lappend lines ""
        lappend lines [title icomp]
        lappend lines ""
        lappend lines "#                    name   type    w       l     nf  m"
        foreach {label device} $icomp {
            lappend lines [entry $kit icomp $label $device]
        }
    }
    foreach text $kept {
        lappend lines "" $text
    }
    cellsizer::kit::write_file $path "[join $lines \n]\n"
    return $path
}

# ---------------------------------------------------------------- predictions

proc cellsizer::sizes::write_predictions {kit budget path command} {
    set lines {}
    lappend lines "# cellsizer predictions"
    lappend lines "# Generated by cellsizer/size.tcl: $command"
    lappend lines "# kit      [dict get $kit name]"
    lappend lines "#"
    lappend lines "# budget lines, each at its own worst point"
    foreach line [dict get $budget lines] {
        lappend lines "#   [cellsizer::size::describe $line]"
    }
    if {[dict exists $budget tried]} {
        lappend lines "#"
        lappend lines "# lengths tried, shortest first"
        foreach text [dict get $budget tried] {
            lappend lines "#   $text"
        }
    }
    if {[dict exists $budget comparator]} {
        lappend lines "#"
        lappend lines "# comparator designs tried, smallest mirror first"
        foreach text [dict get $budget comparator] {
            lappend lines "#   $text"
        }
    }
    if {[dict exists $budget unmet]} {
        foreach text [dict get $budget unmet] {
            lappend lines "# UNMET $text"
        }
    }
    lappend lines "#"
    lappend lines "# quantity    process  temp  vdd    value        unit  at"
    foreach row [dict get $budget rows] {
        lassign $row quantity process temp vdd value unit at
        if {[string is double -strict $at]} {
            set at [format %.4f $at]
        }
        lappend lines [format "%-13s %-8s %-5s %-6s %-12.6g %-5s %s" $quantity $process $temp \
            $vdd $value $unit $at]
    }
    cellsizer::kit::write_file $path "[join $lines \n]\n"
    return $path
}

# Rows of a prediction file, each a dict of the columns
proc cellsizer::sizes::read_predictions {path} {
    variable columns
    if {![file isfile $path]} {
        error "$path: no such prediction file"
    }
    set text [cellsizer::kit::read_file $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $columns]} {
            error "$path:$number: not [llength $columns] fields"
        }
        lassign $line quantity process temp vdd value unit at
        if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
            error "$path:$number: value '$value' is not a number"
        }
        foreach field [list $temp $vdd $at] {
            if {$field ne "-" && $field ne "below" && ![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set row [dict create]
        foreach column $columns field $line {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no prediction rows"
    }
    return $rows
}

# The rows of one quantity, refused if there are none
proc cellsizer::sizes::pick {rows quantity} {
    set found {}
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity} {
            lappend found $row
        }
    }
    if {![llength $found]} {
        error "the predictions hold no $quantity row"
    }
    return $found
}
