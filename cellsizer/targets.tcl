# ----------------------------------------------------------------------------
# targets.tcl   sizing targets, read from targets/
# ----------------------------------------------------------------------------

namespace eval cellsizer::targets {
    #              key             unit   count  lowest  highest
    variable table {
                   kit             {}     1      {}      {}
                   unit_current    uA     1      0       1e4
                   reference       uA     1      0       1e4
                   sigma           %      1      0       100
                   rout            MOhm   1      0       1e6
                   vout_lo         V      1      0       5
                   supply          V      2      0       5
                   temps           C      2      -273    400
                   margin          V      1      0       1
                   switch_drop     V      1      0       1
                   cascode_gmid    1/V    1      0       40
                   cal_error       nA     1      0       1e4
                   edge            ns     1      0       1e3
                   skew            {}     1      1       100
                   bias_current    uA     1      0       1e3
                   offset          nA     1      0       1e4
                   offset_sigma    nA     1      0       1e5
                   decide          ns     1      0       1e5
                   cout_load       fF     1      0       1e6
                   follower_margin deg    1      0       90
                   booster_current uA     1      0       1e3
                   v1_match        mV     1      0       1e3
                   phase_margin    deg    1      0       90
                   regulated_gmid  1/V    1      0       40
    }

    # A regulated cell takes the booster keys together, and a plain one none
    variable booster {booster_current v1_match phase_margin regulated_gmid}
    variable keys [dict create]
    foreach {key unit count low high} $table {
        dict set keys $key [list $unit $count $low $high]
    }
    unset key unit count low high
}

# The file is Tcl to the eye, one 'target KEY VALUE ?UNIT?' a line, and is
# read line by line so that every fault names its line.
proc cellsizer::targets::read {path} {
    variable keys
    variable booster
    if {![file isfile $path]} {
        error "$path: no such targets file"
    }
    set text [cellsizer::kit::read_file $path]

    set targets [dict create path $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![info complete $line] || [catch {llength $line} count]} {
            error "$path:$number: not a list of words"
        }
        set words $line
        if {[lindex $words 0] ne "target" || $count < 3 || $count > 4} {
            error "$path:$number: not 'target KEY VALUE ?UNIT?'"
        }
        lassign $words - key value unit
        if {![dict exists $keys $key]} {
            error "$path:$number: unknown key '$key': the keys are [join [dict keys $keys] {, }]"
        }
        if {[dict exists $targets $key]} {
            error "$path:$number: '$key' is given twice"
        }
        lassign [dict get $keys $key] want size low high
        if {$unit ne $want} {
            error "$path:$number: $key takes the unit '$want', not '$unit'"
        }
        if {$key eq "kit"} {
            dict set targets kit $value
            continue
        }
        if {[llength $value] != $size} {
            error "$path:$number: $key takes $size value[expr {$size > 1 ? "s" : ""}]"
        }
        foreach number_value $value {
            if {![string is double -strict $number_value] || [catch {expr {$number_value * 1.0}}]} {
                error "$path:$number: $key '$number_value' is not a number"
            }
            if {$number_value <= $low || $number_value > $high} {
                error "$path:$number: $key $number_value $unit is outside ($low, $high\]"
            }
        }
        if {$size == 2 && [lindex $value 0] >= [lindex $value 1]} {
            error "$path:$number: $key must rise, not '$value'"
        }
        dict set targets $key $value
    }

    foreach key [dict keys $keys] {
        if {![dict exists $targets $key] && $key ni $booster} {
            error "$path: no '$key' given"
        }
    }
    set given [lmap key $booster {expr {[dict exists $targets $key] ? $key : [continue]}}]
    if {[llength $given] && [llength $given] != [llength $booster]} {
        error "$path: a regulated cell needs [join $booster {, }], not [join $given {, }] alone"
    }
    if {[dict get $targets vout_lo] >= [lindex [dict get $targets supply] 0]} {
        error "$path: vout_lo [dict get $targets vout_lo] V is not below the lowest supply"
    }
    return $targets
}

# Targets of a kit, checked against the kit's own facts
proc cellsizer::targets::load {kit path} {
    set targets [read $path]
    set name [dict get $kit name]
    if {[dict get $targets kit] ne $name} {
        error "$path: the targets are for kit '[dict get $targets kit]', not '$name'"
    }
    foreach temp [dict get $targets temps] {
        if {[catch {cellsizer::kit::temp $kit $temp} message]} {
            error "$path: $message"
        }
    }
    return $targets
}
