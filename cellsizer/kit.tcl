# ----------------------------------------------------------------------------
# kit.tcl   kit facts, loaded from kits/
# ----------------------------------------------------------------------------

namespace eval cellsizer::kit {
    variable folder [file normalize [file join [file dirname [info script]] .. kits]]
    variable keys   {name folder limits supply temps corners models spiceinit mismatch devices grid xschem
                     xschem_units xschem_body segment}
    variable device_keys {model word polarity lmin wmin instance op columns}
    variable capacitor_keys {type word model density grow}
    variable columns {gm gds gmb vth vdsat cgg cdd isub}
}

proc cellsizer::kit::names {} {
    variable folder
    set names {}
    foreach path [glob -nocomplain -directory $folder *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

proc cellsizer::kit::load {name} {
    variable folder
    variable keys
    variable device_keys
    variable capacitor_keys
    variable columns
    if {$name ni [names]} {
        error "unknown kit '$name': the kits are [join [names] {, }]"
    }
    set path [file join $folder $name.tcl]
    set kit [dict create]
    if {[catch {source $path} message]} {
        error "$path: $message"
    }
    foreach key $keys {
        if {![dict exists $kit $key]} {
            error "$path: no '$key' given"
        }
    }
    if {[dict exists $kit capacitor]} {
        foreach key $capacitor_keys {
            if {![dict exists $kit capacitor $key]} {
                error "$path: the capacitor has no '$key'"
            }
        }
    }
    dict for {type device} [dict get $kit devices] {
        foreach key $device_keys {
            if {![dict exists $device $key]} {
                error "$path: device $type has no '$key'"
            }
        }
        foreach column $columns {
            if {![dict exists $device columns $column]} {
                error "$path: device $type has no column '$column'"
            }
        }
    }
    return $kit
}

# PDK_ROOT with the kit's folder in it
proc cellsizer::kit::pdk_root {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root $::env(PDK_ROOT)
    set path [file join $root [dict get $kit folder]]
    if {![file isdirectory $path]} {
        error "PDK_ROOT ($root) holds no [dict get $kit folder]"
    }
    return $root
}

proc cellsizer::kit::corner {kit corner} {
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name] has no corner '$corner': the corners are\
            [join [dict keys [dict get $kit corners]] {, }]"
    }
    lassign [dict get $kit corners $corner] process vdd temp
    return [dict create process $process vdd $vdd temp $temp]
}

proc cellsizer::kit::device {kit type} {
    if {![dict exists $kit devices $type]} {
        error "kit [dict get $kit name] has no device '$type': the devices are\
            [join [dict keys [dict get $kit devices]] {, }]"
    }
    return [dict get $kit devices $type]
}

# The capacitor of the kit, a plate of W x L um grown by 'grow' on each side
# at 'density' fF/um2
proc cellsizer::kit::capacitor {kit} {
    if {![dict exists $kit capacitor]} {
        error "kit [dict get $kit name] has no capacitor"
    }
    return [dict get $kit capacitor]
}

# Every device type of the kit with its word and model, the capacitor too
proc cellsizer::kit::parts {kit} {
    set parts [dict get $kit devices]
    if {[dict exists $kit capacitor]} {
        set part [dict get $kit capacitor]
        dict set parts [dict get $part type] $part
    }
    return $parts
}

proc cellsizer::kit::temp {kit temp} {
    foreach known [dict get $kit temps] {
        if {[string is double -strict $temp] && $temp == $known} {
            return $known
        }
    }
    error "kit [dict get $kit name] has no temperature '$temp': the temperatures are\
        [join [dict get $kit temps] {, }] C"
}

# ---------------------------------------------------------------- deck text

# The mismatch sections draw a new value for every device instance.
proc cellsizer::kit::models {kit corner {mismatch off}} {
    set process [dict get [corner $kit $corner] process]
    if {![dict exists $kit mismatch $mismatch]} {
        error "kit [dict get $kit name] has no mismatch setting '$mismatch'"
    }
    set map [list %PDK% [pdk_root $kit] %CORNER% $process \
        %MISMATCH% [dict get $kit mismatch $mismatch]]
    return [string trim [string map $map [dict get $kit models]]]
}

proc cellsizer::kit::spiceinit {kit} {
    set map [list %PDK% [pdk_root $kit]]
    return [string trim [string map $map [dict get $kit spiceinit]]]
}

proc cellsizer::kit::instance {kit type name drain gate source bulk width length} {
    set map [list %NAME% $name %D% $drain %G% $gate %S% $source %B% $bulk \
        %W% [format %g $width] %L% [format %g $length]]
    return [string map $map [dict get [device $kit $type] instance]]
}

proc cellsizer::kit::op {kit type name parameter} {
    set map [list %NAME% [string tolower $name] %P% $parameter]
    return [string map $map [dict get [device $kit $type] op]]
}

# ngspice drops a save line that is too long, and then keeps every node, so
# the vectors are saved 64 to a line.
proc cellsizer::kit::saves {vectors} {
    set lines {}
    for {set first 0} {$first < [llength $vectors]} {incr first 64} {
        lappend lines "save [join [lrange $vectors $first [expr {$first + 63}]] { }]"
    }
    return $lines
}

# ---------------------------------------------------------------- runs

proc cellsizer::kit::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc cellsizer::kit::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One batch run of a deck on one thread, in a run folder emptied first. The
# start-up file takes the kit's lines and any given here.
proc cellsizer::kit::ngspice {kit folder deck {init {}}} {
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder deck.sp] $deck
    set start "set num_threads=1\n[spiceinit $kit]\n"
    if {$init ne {}} {
        append start $init \n
    }
    write_file [file join $folder .spiceinit] $start

    set home [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b -o ngspice.log deck.sp} message]
    cd $home
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
}
