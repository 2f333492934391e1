# ----------------------------------------------------------------------------
# test_cace.tcl   CACE datasheets, templates and their results
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval cace_test {
    variable folder     [file join build tests cace]
    variable cases      [file join tests cases cace]
    variable band       0.05
    variable summary    [file join $cases sg13g2 unit_short.md]
    variable datasheet  [file join $cases sg13g2 unit_short.yaml]
    file delete -force $folder
    file mkdir $folder

    #         kit     limits file
    variable kits {
        sky130  signoff/seg6_sky130.limits.toml
        sg13g2  signoff/seg6_sg13g2.limits.toml
    }
}

# Every file below a folder, as paths relative to it
proc cace_test::listing {base} {
    set found {}
    foreach path [glob -nocomplain -directory $base *] {
        if {[file isdirectory $path]} {
            foreach inner [listing $path] {
                lappend found [file join [file tail $path] $inner]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

# Files that differ between two folders, or exist in one only
proc cace_test::compare_folders {first second} {
    set names [lsort -unique [concat [listing $first] [listing $second]]]
    set differ {}
    foreach name $names {
        set a [file join $first $name]
        set b [file join $second $name]
        if {![file isfile $a] || ![file isfile $b] || [test::contents $a] ne [test::contents $b]} {
            lappend differ $name
        }
    }
    return $differ
}

# A CACE summary with one figure scaled
proc cace_test::scaled {source target column factor} {
    set rows [cellsizer::cace::summary_rows $source]
    set columns [split [string trim [lindex [split [test::contents $source] \n] 0]] ,]
    set lines [list [join $columns ,]]
    foreach row $rows {
        dict set row $column [expr {[dict get $row $column] * $factor}]
        lappend lines [join [lmap name $columns {dict get $row $name}] ,]
    }
    return [test::store $target "[join $lines \n]\n"]
}

# ---------------------------------------------------------------- refusals

test::case "cace: kit nokit refused, nothing written" {
    set out [file join $cace_test::folder nokit]
    lassign [test::cli cace nokit -out $out] status output
    if {$status == 0} {
        error "nokit was accepted"
    }
    if {![string match "*unknown kit 'nokit'*" $output]} {
        error "message '$output' does not name the kit"
    }
    if {[file exists $out]} {
        error "$out was written"
    }
}

test::case "cace: garbled sizes refused with file and line, nothing written" {
    set garbled [test::edited sizes/sky130.tcl [file join $cace_test::folder garbled.tcl] \
        "dict set sizes unit  M2 " "dict set sizes unit  M2 \{"]
    set out [file join $cace_test::folder garbled]
    lassign [test::cli cace sky130 -sizes $garbled -out $out] status output
    if {$status == 0} {
        error "the garbled sizes were accepted"
    }
    if {![regexp {garbled\.tcl:\d+} $output]} {
        error "message '$output' names no file and line"
    }
    if {[file exists $out]} {
        error "$out was written"
    }
}

test::case "cace: garbled limits file refused with file and line" {
    set path [test::edited signoff/seg6_sky130.limits.toml \
        [file join $cace_test::folder garbled.limits.toml] "max    = 500" "max    = \[500"]
    test::raises "*garbled.limits.toml:*" {
        cellsizer::cace::limits $path
    }
}

# ---------------------------------------------------------------- generated files

test::case "cace: a second run changes no byte" {
    foreach {kit limits} $cace_test::kits {
        set first [file join $cace_test::folder first $kit]
        set second [file join $cace_test::folder second $kit]
        foreach out [list $first $second] {
            lassign [test::cli cace $kit -out $out] status output
            if {$status} {
                error "cellsizer cace $kit: $output"
            }
        }
        set differ [cace_test::compare_folders $first $second]
        if {[llength $differ]} {
            error "$kit: [join $differ {, }] differ between two runs"
        }
    }
}

test::case "cace: committed datasheets and templates equal a fresh run" {
    foreach {kit limits} $cace_test::kits {
        set differ [cace_test::compare_folders [file join cace $kit] \
            [file join $cace_test::folder first $kit]]
        if {[llength $differ]} {
            error "cace/$kit: [join $differ {, }] differ from 'cellsizer cace $kit'"
        }
    }
}

# Without a locale Tcl reads and writes Latin-1, which must not change the
# degree sign of the datasheets nor the reading of CACE's summaries.
test::case "cace: the datasheets and the summary reader do not depend on the locale" {
    set bare [list env -u LANG -u LC_ALL -u LC_CTYPE]
    foreach {kit limits} $cace_test::kits {
        set out [file join $cace_test::folder bare $kit]
        if {[catch {exec {*}$bare [info nameofexecutable] cellsizer/cellsizer cace $kit -out $out} \
                output]} {
            error "cellsizer cace $kit without a locale: $output"
        }
        set differ [cace_test::compare_folders [file join cace $kit] $out]
        if {[llength $differ]} {
            error "cace/$kit: [join $differ {, }] differ without a locale"
        }
    }
    set script {
        lappend auto_path cellsizer
        package require cellsizer
        puts [lindex [cellsizer::cace::statuses [lindex $argv 0] [lindex $argv 1]] 1 2]
    }
    set path [test::store [file join $cace_test::folder bare read.tcl] $script]
    set value [exec {*}$bare [info nameofexecutable] $path $cace_test::datasheet $cace_test::summary]
    if {$value ne "0.760 V"} {
        error "output_tt edge_v reads '$value' without a locale"
    }
}

test::case "cace: every datasheet names its generator in its first lines" {
    foreach {kit limits} $cace_test::kits {
        foreach name [cace_test::listing [file join cace $kit]] {
            if {[file tail $name] eq "spiceinit"} {
                continue
            }
            set head [join [lrange [split [test::contents [file join cace $kit $name]] \n] 0 5] \n]
            if {![string match "*Written by cellsizer/cace.tcl: cellsizer cace $kit*" $head]} {
                error "cace/$kit/$name does not name its generator in its first lines"
            }
        }
    }
}

test::case "cace: datasheets hold the limits and corners of the limits files" {
    foreach {kit limits} $cace_test::kits {
        set loaded [cellsizer::kit::load $kit]
        foreach sheet {icomp icomp_short unit unit_short} {
            cellsizer::cace::check $loaded [file join cace $kit $sheet.yaml] $limits
        }
    }
}

test::case "cace: a datasheet with a limit edited fails the check" {
    set kit [cellsizer::kit::load sky130]
    set copy [test::edited cace/sky130/icomp.yaml [file join $cace_test::folder limit.yaml] \
        "          value: 500" "          value: 600"]
    test::raises "*decide_pos_ns: maximum 600, the limits give 500*" {
        cellsizer::cace::check $kit $copy signoff/seg6_sky130.limits.toml
    }
    set copy [test::edited cace/sky130/unit.yaml [file join $cace_test::folder rout.yaml] \
        "          value: 10\n" "          value: 5\n"]
    test::raises "*rout_min: minimum 5, the limits give 10*" {
        cellsizer::cace::check $kit $copy signoff/seg6_sky130.limits.toml
    }
}

test::case "cace: a datasheet with a temperature dropped fails the check" {
    set kit [cellsizer::kit::load sky130]
    set copy [test::edited cace/sky130/icomp.yaml [file join $cace_test::folder temps.yaml] \
        "enumerate: \[-40, 27, 125\]" "enumerate: \[-40, 125\]"]
    test::raises "*decision: temperature -40, 125, the limits give -40, 27, 125*" {
        cellsizer::cace::check $kit $copy signoff/seg6_sky130.limits.toml
    }
}

# ---------------------------------------------------------------- unit pins

test::case "cace: the pins of each datasheet follow the subcircuit of the built netlist" {
    foreach {kit limits} $cace_test::kits {
        set loaded [cellsizer::kit::load $kit]
        foreach cell {icomp unit} {
            set text [test::contents [file join build netlist $kit $cell.spice]]
            if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> want]} {
                error "$kit: no .subckt line of $cell"
            }
            set found [lmap row [cellsizer::cace::ports $loaded $cell] {lindex $row 0}]
            if {$found ne $want} {
                error "$kit $cell: datasheet pins $found, netlist pins $want"
            }
        }
    }
}

test::case "cace: the unit templates place the cell on the nodes of its own kit" {
    foreach {kit file line} {
        sky130  output.sch  {xnormal  vbn  vcas  vdd  0  0  outp  cen  cen  0  unit}
        sky130  sigma.sch   {xcell200  vbn  vcas  vdd  0  0  o200  cen  cen  0  unit}
        sg13g2  output.sch  {xnormal  vbn  vsa  vba  vdd  0  0  outp  cen  cen  0  unit}
        sg13g2  sigma.sch   {xcell200  vbn  vsa  vba  vdd  0  0  o200  cen  cen  0  unit}
    } {
        set lines [split [test::contents [file join cace $kit templates $file]] \n]
        if {[lsearch -exact $lines $line] < 0} {
            error "cace/$kit/templates/$file holds no '$line'"
        }
    }
}

test::case "cace: a unit pin without a node in the testbenches is refused" {
    set kit [dict replace [cellsizer::kit::load sky130] name nokit]
    set saved $cellsizer::cace::pins
    lappend cellsizer::cace::pins unit nokit VXX inout signal "Stand-in"
    try {
        test::raises "*unit pin VXX of nokit has no node*" {cellsizer::cace::unit_line $kit xnormal outp}
    } finally {
        set cellsizer::cace::pins $saved
    }
}

# The lumped load of VSA comes from unitproof.tcl once it defines it. A
# stand-in takes its place here, and the proc of unitproof.tcl, where there
# is one, is put back afterwards.
test::case "cace: the lumped VSA load follows the bias, and an empty load adds no line" {
    set kit [cellsizer::kit::load sg13g2]
    set sizes [cellsizer::sizes::read sizes/sg13g2.tcl]
    set bias [cellsizer::unitproof::bias $kit $sizes]
    set own [llength [info commands cellsizer::unitproof::load]]
    if {$own} {
        rename cellsizer::unitproof::load cace_test::own_load
    }
    try {
        proc cellsizer::unitproof::load {kit sizes} {
            return {{xload1 vsa 0 standin} {xload2 vsa 0 standin}}
        }
        set lines [cellsizer::cace::unit_head $kit $sizes "output resistance" off 0.50]
        set at [lsearch -exact $lines {xload1 vsa 0 standin}]
        if {$at < 0 || [lrange $lines $at end] ne {{xload1 vsa 0 standin} {xload2 vsa 0 standin}}} {
            error "the load does not close the head: [lrange $lines end-3 end]"
        }
        if {[lrange $lines [expr {$at - 2 - [llength $bias]}] [expr {$at - 3}]] ne $bias} {
            error "the load does not follow the bias"
        }
        proc cellsizer::unitproof::load {kit sizes} {
            return {}
        }
        set lines [cellsizer::cace::unit_head $kit $sizes "output resistance" off 0.50]
        if {[lrange $lines end-[expr {[llength $bias] - 1}] end] ne $bias} {
            error "an empty load changed the head: [lrange $lines end-2 end]"
        }
    } finally {
        rename cellsizer::unitproof::load {}
        if {$own} {
            rename cace_test::own_load cellsizer::unitproof::load
        }
    }
}

# ---------------------------------------------------------------- comparisons

# CACE short-form results at ss, -40 C, 1.62 V against 'signoff sim' and
# against the proof deck of 'cellsizer prove sky130'
namespace eval cace_test {
    variable sky130   [file join $cases sky130]
    variable decision [file join $sky130 decision_ss.csv]
    variable output   [file join $sky130 output_ss.csv]
    variable signoff  [file join $sky130 signoff_decision_ss.txt]
    variable prove    [file join $sky130 prove.txt]
}

proc cace_test::decision_pair {path} {
    variable signoff
    variable band
    cellsizer::cace::hold_decision $path $signoff ss $band
}

proc cace_test::rout_pair {path} {
    variable prove
    variable band
    cellsizer::cace::hold_rout $path $prove sky130 ss -40 1.62 $band
}

test::case "cace: decision times at ss, -40 C, 1.62 V within 5 % of signoff sim" {
    cace_test::decision_pair $cace_test::decision
}

test::case "cace: rout minimum at ss, -40 C, 1.62 V within 5 % of the proof deck" {
    cace_test::rout_pair $cace_test::output
}

test::case "cace: decision times just past 5 % either way fail the comparison" {
    foreach factor {1.0501 0.9499} {
        foreach name {decide_pos decide_neg} {
            set path [cace_test::scaled $cace_test::decision \
                [file join $cace_test::folder decision_$factor.csv] ${name}_ns $factor]
            test::raises "*outside 5 %*" {
                cace_test::decision_pair $path
            }
        }
    }
}

test::case "cace: rout minimum just past 5 % either way fails the comparison" {
    foreach factor {1.0501 0.9499} {
        set path [cace_test::scaled $cace_test::output \
            [file join $cace_test::folder output_$factor.csv] rout_min $factor]
        test::raises "*outside 5 %*" {
            cace_test::rout_pair $path
        }
    }
}

test::case "cace: figures just inside 5 % either way pass the comparison" {
    foreach factor {1.0499 0.9501} {
        set path [cace_test::scaled $cace_test::output \
            [file join $cace_test::folder inside_$factor.csv] rout_min $factor]
        cace_test::rout_pair $path
    }
}

# ---------------------------------------------------------------- summaries

# A committed CACE summary of the SG13G2 unit cell, read against its
# datasheet, and copies with one row dropped, swapped or garbled

test::case "cace: a summary is read result by result, in the order of the datasheet" {
    set statuses [cellsizer::cace::statuses $cace_test::datasheet $cace_test::summary]
    set names [lmap item $statuses {lrange $item 0 1}]
    set want [list {output_tt rout_min} {output_tt edge_v} {output_ss rout_min} {output_ss edge_v} \
        {output_ff rout_min} {output_ff edge_v} {sigma sigma_rel}]
    if {$names ne $want} {
        error "results read: $names"
    }
    lassign [lindex $statuses 0] parameter result value status
    if {$value ne "2.140 MOhm" || $status ne "Fail"} {
        error "output_tt rout_min reads $value, $status"
    }
    lassign [lindex $statuses end] parameter result value status
    if {$status ne "Pass"} {
        error "sigma reads $value, $status"
    }
}

foreach {label old new pattern} {
    "a dropped row"       {| Unit-current sigma/I}  {Unit-current sigma/I}  {*6 results, and the datasheet names 7*}
    "a garbled status"    {Pass}                   {Passt}                 {*status 'Passt*' of sigma sigma_rel}
    "a swapped result"    {| rout_min }             {| edge_v }             {*result edge_v where the datasheet has output_tt rout_min}
    "a missing column"    {| ngspice              | rout_min} {| rout_min} {*9 columns, not 10}
} {
    test::case "cace: a summary with $label fails" {
        set path [test::edited $cace_test::summary \
            [file join $cace_test::folder "summary [string map {{ } _} $label].md"] $old $new]
        test::raises $pattern {cellsizer::cace::statuses $cace_test::datasheet $path}
    }
}

test::case "cace: a missing summary fails" {
    test::raises "*no such CACE summary" {
        cellsizer::cace::statuses $cace_test::datasheet [file join $cace_test::folder absent.md]
    }
}
