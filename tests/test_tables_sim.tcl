# ----------------------------------------------------------------------------
# test_tables_sim.tcl   built device tables against ngspice
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval tables_sim {
    variable folder [file join build tests tables_sim]
    variable built  [file join build tables]
    variable cases  [file join tests cases tables]
    variable tool   [file join cellsizer cellsizer]
    variable point  {l 0.5 vds 0.6 gmid 10}

    # substrate current points and the channel current parameter of each model
    variable substrate {
        sky130  {l 0.5   vds 1.8  vgs 0.9  channel id}
        sg13g2  {l 0.13  vds 1.3  vgs 0.6  channel ids}
    }
    file mkdir $folder
}

proc tables_sim::table {kit device corner temp} {
    variable built
    return [cellsizer::table::load $kit $device $corner $temp [file join $built $kit]]
}

# Index on the VGS axis nearest to a gm/ID, with both neighbours 25 mV away
# where asked
proc tables_sim::vgs_index {table l vsb vds gmid {fine 1}} {
    set vgs [cellsizer::table::vgs_for_gmid $table $gmid $l $vsb $vds]
    set axis [dict get $table vgs]
    set best 0
    foreach value $axis {
        if {abs($value - $vgs) < abs([lindex $axis $best] - $vgs)} {
            set best [lsearch -exact $axis $value]
        }
    }
    set below [expr {[lindex $axis $best] - [lindex $axis $best-1]}]
    set above [expr {[lindex $axis $best+1] - [lindex $axis $best]}]
    if {$fine && (abs($below - 0.025) > 1e-9 || abs($above - 0.025) > 1e-9)} {
        error "VGS [lindex $axis $best] is not inside the 25 mV part of the axis"
    }
    return $best
}

proc tables_sim::run {name deck spiceinit} {
    variable folder
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run deck.sp] w]
    puts $handle $deck
    close $handle
    set handle [open [file join $run .spiceinit] w]
    puts $handle "set num_threads=1\n$spiceinit"
    close $handle
    set home [pwd]
    cd $run
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $home
    if {$failed} {
        error "ngspice failed on $name: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------- full tables

test::case "tables sim: every table of both kits is built with its own header" {
    foreach name {sky130 sg13g2} {
        set kit [cellsizer::kit::load $name]
        set folder [file join $tables_sim::built $name]
        set handle [open [file join $folder tables.txt]]
        set listed [lrange [split [string trim [read $handle]] \n] 1 end]
        close $handle
        set count 0
        foreach device [lsort [dict keys [dict get $kit devices]]] {
            foreach corner [dict keys [dict get $kit corners]] {
                foreach temp [dict get $kit temps] {
                    set file [cellsizer::tables::name $device $corner $temp]
                    if {$file ni $listed} {
                        error "$name: $file is not listed"
                    }
                    set handle [open [file join $folder $file]]
                    set header {}
                    while {[gets $handle line] >= 0 && [string match #* $line]} {
                        dict set header [lindex $line 1] [lrange $line 2 end]
                    }
                    close $handle
                    foreach {key want} [list kit $name device $device corner $corner temp $temp] {
                        if {[lindex [dict get $header $key] 0] ne $want} {
                            error "$file has $key [dict get $header $key], not $want"
                        }
                    }
                    incr count
                }
            }
        }
        if {$count != 30 || [llength $listed] != 30} {
            error "$name: $count tables checked, [llength $listed] listed, 30 expected"
        }
    }
}

# gm of the operating point against the slope of the stored drain current,
# two points of the same sweep 25 mV to either side
foreach kit {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test::case "tables sim: $kit $device gm/ID against the slope of its own sweep" \
                [string map [list @K $kit @D $device] {
            dict with tables_sim::point {}
            set table [tables_sim::table @K @D tt 27]
            set index [tables_sim::vgs_index $table $l 0 $vds $gmid]
            set axis [dict get $table vgs]
            lassign [lrange $axis $index-1 $index+1] v0 v1 v2
            set i0 [cellsizer::table::value $table id $l 0 $vds $v0]
            set i1 [cellsizer::table::value $table id $l 0 $vds $v1]
            set i2 [cellsizer::table::value $table id $l 0 $vds $v2]
            set slope [expr {($i2 - $i0) / ($v2 - $v0) / $i1}]
            set stored [cellsizer::table::gmid $table $l 0 $vds $v1]
            puts "      gm/ID at VGS $v1: stored [format %.3f $stored],\
                slope [format %.3f $slope] 1/V"
            test::near "gm/ID at VGS $v1" $stored $slope [expr {0.03 * $slope}]
        }]
    }
}

# Without impact ionisation, the drain current difference over 5 mV must
# match the operating point's own gds.
foreach kit {sky130 sg13g2} {
    test::case "tables sim: $kit gdt against gds at a moderate drain voltage" [string map \
            [list @K $kit] {
        dict with tables_sim::point {}
        set table [tables_sim::table @K nmos tt 27]
        set index [tables_sim::vgs_index $table 1 0 $vds $gmid]
        set vgs [lindex [dict get $table vgs] $index]
        set gds [cellsizer::table::value $table gds 1 0 $vds $vgs]
        set gdt [cellsizer::table::value $table gdt 1 0 $vds $vgs]
        test::near "gdt at VGS $vgs" $gdt $gds [expr {0.03 * $gds}]
    }]
}

# ---------------------------------------------------------------- second simulation

# One device at a point, with the source lifted by VSB above a grounded body,
# so that the body sense and every column are simulated anew. gm, gmb and gdt
# come from an AC run, the capacitances from the imaginary parts. vth and
# vdsat are the same model parameters again, so they check the bookkeeping.
proc tables_sim::deck {kit device vsb vds vgs width length} {
    set facts [cellsizer::kit::device $kit $device]
    set sign [dict get $facts polarity]
    set source [expr {$sign * $vsb}]
    set gate [expr {$sign * ($vsb + $vgs)}]
    set drain [expr {$sign * ($vsb + $vds)}]
    set lines [list "table check [dict get $kit name] $device" \
        [cellsizer::kit::models $kit tt] ".temp 27" ""]
    foreach copy {g d b} {
        set acg [expr {$copy eq "g" ? "ac 1" : ""}]
        set acd [expr {$copy eq "d" ? "ac 1" : ""}]
        set acb [expr {$copy eq "b" ? "ac 1" : ""}]
        lappend lines "vs$copy  s$copy  0  dc $source"
        lappend lines "vg$copy  g$copy  0  dc $gate $acg"
        lappend lines "vd$copy  d$copy  0  dc $drain $acd"
        lappend lines "vb$copy  b$copy  0  dc 0 $acb"
        lappend lines [cellsizer::kit::instance $kit $device $copy d$copy g$copy s$copy b$copy \
            $width $length]
    }
    set vth   [cellsizer::kit::op $kit $device g [lindex [dict get $facts columns vth] 0]]
    set vdsat [cellsizer::kit::op $kit $device g [lindex [dict get $facts columns vdsat] 0]]
    lappend lines "" ".control" "op" \
        "let id = abs(i(vdg))" \
        "let vth = abs($vth)" \
        "let vdsat = abs($vdsat)" \
        "echo \"id = \$&id\"" "echo \"vth = \$&vth\"" "echo \"vdsat = \$&vdsat\"" \
        "ac lin 1 1meg 1meg" \
        "let gm = abs(real(i(vdg)))" \
        "let gmb = abs(real(i(vdb)))" \
        "let gdt = abs(real(i(vdd)))" \
        "let cgg = abs(imag(i(vgg))) / (2 * pi * 1e6)" \
        "let cdd = abs(imag(i(vdd))) / (2 * pi * 1e6)" \
        "echo \"gm = \$&gm\"" "echo \"gmb = \$&gmb\"" "echo \"gdt = \$&gdt\"" \
        "echo \"cgg = \$&cgg\"" "echo \"cdd = \$&cdd\"" \
        ".endc" ".end"
    return [join $lines \n]
}

foreach kit {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test::case "tables sim: $kit $device columns against a second simulation" \
                [string map [list @K $kit @D $device] {
            dict with tables_sim::point {}
            set facts [cellsizer::kit::load @K]
            set table [tables_sim::table @K @D tt 27]
            set vsb [lindex [dict get $table vsb] 1]
            set index [tables_sim::vgs_index $table $l $vsb $vds $gmid 0]
            set vgs [lindex [dict get $table vgs] $index]
            set width [dict get $table width]
            set figures [tables_sim::run @K_@D \
                [tables_sim::deck $facts @D $vsb $vds $vgs $width $l] \
                [cellsizer::kit::spiceinit $facts]]
            set report {}
            # Without impact ionisation at this drain voltage, gds is held
            # against the same AC drain conductance as gdt.
            foreach {quantity figure scale tolerance} {
                id id 1e6 0.005  gm gm 1e6 0.01  gds gdt 1e6 0.03  gmb gmb 1e6 0.01
                gdt gdt 1e6 0.03  vth vth 1 0.005  vdsat vdsat 1 0.005
                cgg cgg 1e15 0.02  cdd cdd 1e15 0.02
            } {
                if {![dict exists $figures $figure]} {
                    error "the check deck printed no $figure"
                }
                set simulated [expr {[dict get $figures $figure] * $scale}]
                set stored [cellsizer::table::value $table $quantity $l $vsb $vds $vgs]
                if {$quantity ni {vth vdsat}} {
                    set stored [expr {$stored * $width}]
                }
                lappend report "$quantity [format %.4g $stored]/[format %.4g $simulated]"
                test::near "$quantity at L $l, VSB $vsb, VDS $vds, VGS $vgs" \
                    $stored $simulated [expr {$tolerance * abs($simulated)}]
            }
            puts "      table/simulation: [join $report {, }]"
        }]
    }
}

# ---------------------------------------------------------------- substrate current

# One device at the corner and temperature of a table, with the body and
# source grounded, and two copies 10 mV below and above in VDS. The
# substrate current is the terminal drain current less the channel current,
# and its slope is the central difference of the two copies' own isub.
proc tables_sim::substrate_deck {kit device corner temp vds vgs width length} {
    variable substrate
    set facts [cellsizer::kit::device $kit $device]
    set sign [dict get $facts polarity]
    set name [dict get $kit name]
    set lines [list "substrate check $name $device" [cellsizer::kit::models $kit $corner] \
        ".temp $temp" "" "vg  g  0  dc [expr {$sign * $vgs}]"]
    foreach copy {c l h} step {0 -0.01 0.01} {
        lappend lines "vd$copy  d$copy  0  dc [expr {$sign * ($vds + $step)}]"
        lappend lines [cellsizer::kit::instance $kit $device $copy d$copy g 0 0 $width $length]
    }
    set parameter [lindex [dict get $facts columns isub] 0]
    set channel [cellsizer::kit::op $kit $device c [dict get $substrate $name channel]]
    set low [cellsizer::kit::op $kit $device l $parameter]
    set high [cellsizer::kit::op $kit $device h $parameter]
    lappend lines "" ".control" "op" \
        "let isub = abs(i(vdc)) - abs($channel)" \
        "let gsb = (abs($high) - abs($low)) / 0.02" \
        "echo \"isub = \$&isub\"" "echo \"gsb = \$&gsb\"" \
        ".endc" ".end"
    return [join $lines \n]
}

proc tables_sim::nearest {axis value} {
    set best [lindex $axis 0]
    foreach candidate $axis {
        if {abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

# Stored isub and gsb of an NMOS table at ss and -40 C against the
# substrate deck. The figures are printed ahead of the limits, so that a
# miss shows both.
proc tables_sim::substrate_check {kit table} {
    variable substrate
    set name [dict get $kit name]
    dict with substrate $name {}
    set vgs [nearest [dict get $table vgs] $vgs]
    set width [dict get $table width]
    set figures [run ${name}_substrate [substrate_deck $kit nmos ss -40 $vds $vgs $width $l] \
        [cellsizer::kit::spiceinit $kit]]
    set report {}
    set checks {}
    foreach {quantity unit tolerance} {isub nA 0.03 gsb nS 0.10} {
        if {![dict exists $figures $quantity]} {
            error "the substrate deck printed no $quantity"
        }
        set simulated [expr {[dict get $figures $quantity] * 1e9}]
        set stored [expr {[cellsizer::table::value $table $quantity $l 0 $vds $vgs] * $width * 1e3}]
        lappend report "$quantity [format %#.4g $stored]/[format %#.4g $simulated] $unit\
            ([format %+.2f [expr {100 * ($stored / $simulated - 1)}]] %)"
        lappend checks $quantity $stored $simulated $tolerance
    }
    set gdt [expr {[cellsizer::table::value $table gdt $l 0 $vds $vgs] * $width * 1e3}]
    lappend report "gdt [format %.4g $gdt] nS"
    puts "      table/simulation at L $l, VDS $vds, VGS $vgs: [join $report {, }]"
    foreach {quantity stored simulated tolerance} $checks {
        if {$simulated <= 0} {
            error "the simulated $quantity is $simulated, so the point shows no impact ionisation"
        }
        test::near "$quantity at L $l, VDS $vds, VGS $vgs" $stored $simulated \
            [expr {$tolerance * $simulated}]
    }
}

foreach kit {sky130 sg13g2} {
    test::case "tables sim: $kit nmos isub and gsb against a second simulation at ss and -40 C" \
            [string map [list @K $kit] {
        tables_sim::substrate_check [cellsizer::kit::load @K] [tables_sim::table @K nmos ss -40]
    }]
}

# Copies of the built table with the checked line garbled, scaled 10 % up
# and without the two columns
test::case "tables sim: the substrate check fails on a garbled, wrong or missing isub" {
    set kit [cellsizer::kit::load sky130]
    set source [cellsizer::table::path sky130 nmos ss -40 [file join $tables_sim::built sky130]]
    set handle [open $source]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    dict with tables_sim::substrate sky130 {}
    set number [lsearch -glob $lines "$l 0 $vds $vgs *"]
    set line [lindex $lines $number]
    set older [lmap text $lines {
        if {[string match #* $text] && ![regexp {^# (columns|units) } $text]} {
            set text
        } else {
            join [lrange $text 0 end-2] { }
        }
    }]
    set folder [file join $tables_sim::folder garbled]
    file mkdir $folder
    foreach {name text pattern} [list \
        word  [lreplace $lines $number $number [lreplace $line 13 13 2.46e-O3]] \
            "*word.tbl:[expr {$number + 1}]: isub '2.46e-O3' is not a number" \
        wrong [lreplace $lines $number $number \
            [lreplace $line 13 13 [format %.6g [expr {1.1 * [lindex $line 13]}]]]] \
            "isub at L $l, VDS $vds, VGS $vgs is *" \
        older $older "*older.tbl: columns are *" \
    ] {
        set path [file join $folder $name.tbl]
        set handle [open $path w]
        puts $handle [join $text \n]
        close $handle
        test::raises $pattern {tables_sim::substrate_check $kit [cellsizer::table::read $path]}
    }
}

# ---------------------------------------------------------------- committed cases

test::case "tables sim: committed case tables equal a fresh decimated run" {
    foreach name {sky130 sg13g2} {
        set out [file join $tables_sim::folder cases $name]
        file delete -force $out
        exec [info nameofexecutable] $tables_sim::tool tables $name -jobs 2 -decimate 4 \
            -points tt/27,ss/-40,ss/125 -out $out -work [file join $tables_sim::folder run $name]
        set committed [lsort [glob -tails -directory [file join $tables_sim::cases $name] *]]
        set fresh [lsort [glob -tails -directory $out *]]
        if {$committed ne $fresh} {
            error "$name: committed '$committed', fresh '$fresh'"
        }
        foreach file $committed {
            test::same_numbers [file join $tables_sim::cases $name $file] [file join $out $file]
        }
    }
}

# ---------------------------------------------------------------- off the grid

# Points between grid values of every axis, held against ngspice. The limits
# hold the interpolation errors measured at these points with some margin.
foreach kit {sky130 sg13g2} {
    foreach device {nmos pmos} {
        foreach l {1.25 3} {
            test::case "tables sim: $kit $device between grid points at L $l" \
                    [string map [list @K $kit @D $device @L $l] {
                set facts [cellsizer::kit::load @K]
                set table [tables_sim::table @K @D tt 27]
                set vsb [expr {[lindex [dict get $table vsb] 1] / 2.0}]
                set vds 0.65
                set vgs [expr {[cellsizer::table::vgs_for_gmid $table 12 @L $vsb $vds] + 0.0123}]
                set width [dict get $table width]
                set figures [tables_sim::run @K_@D_@L \
                    [tables_sim::deck $facts @D $vsb $vds $vgs $width @L] \
                    [cellsizer::kit::spiceinit $facts]]
                set report {}
                foreach {quantity scale tolerance} {
                    id 1e6 0.05  gm 1e6 0.05  gdt 1e6 0.05  cgg 1e15 0.03  cdd 1e15 0.03
                } {
                    set simulated [expr {[dict get $figures $quantity] * $scale}]
                    set stored [expr {$width * [cellsizer::table::value $table $quantity \
                        @L $vsb $vds $vgs]}]
                    lappend report "$quantity [format %+.1f [expr {100 * ($stored / $simulated - 1)}]] %"
                    test::near "$quantity at L @L, VSB $vsb, VDS $vds, VGS $vgs" \
                        $stored $simulated [expr {$tolerance * abs($simulated)}]
                }
                puts "      table against simulation: [join $report {, }]"
            }]
        }
    }
}

# The short SKY130 NMOS lengths change their threshold fastest with L, and
# interpolation between 0.2 and 0.3 um misses the current by more than 5 %.
test::miss "tables sim: sky130 nmos between grid points at L 0.25" \
    "the current is about 13 % high between the grid lengths 0.2 and 0.3 um"
test::case "tables sim: sky130 nmos between grid points at L 0.25" {
    set facts [cellsizer::kit::load sky130]
    set table [tables_sim::table sky130 nmos tt 27]
    set figures [tables_sim::run short [tables_sim::deck $facts nmos 0 0.6 0.8 5.0 0.25] \
        [cellsizer::kit::spiceinit $facts]]
    set simulated [expr {[dict get $figures id] * 1e6}]
    set stored [expr {5.0 * [cellsizer::table::value $table id 0.25 0 0.6 0.8]}]
    puts "      table against simulation: id [format %+.1f [expr {100 * ($stored / $simulated - 1)}]] %"
    test::near "id at L 0.25, VGS 0.8" $stored $simulated [expr {0.05 * $simulated}]
}

# ---------------------------------------------------------------- operating point

# cellsizer op finds VGS for a current. The device is then simulated at
# that VGS, once at the table's width on the L grid and once at another width
# between grid lengths.
test::miss "tables sim: cellsizer op at 12/3 gives 16 uA in ngspice" \
    "the current per um of the SKY130 NMOS grows with width, which a table at 5 um leaves out"
foreach {width length tolerance} {5 0.5 0.01 12 3 0.05} {
    test::case "tables sim: cellsizer op at $width/$length gives 16 uA in ngspice" \
            [string map [list @W $width @L $length @T $tolerance] {
        set facts [cellsizer::kit::load sky130]
        set output [exec [info nameofexecutable] $tables_sim::tool op sky130 nmos tt 27 \
            -w @W -l @L -id 16 -vds 0.5 -vsb 0.3]
        if {![regexp -line {^vgs\s+=\s+(\S+)} $output -> vgs]} {
            error "no vgs printed: $output"
        }
        set figures [tables_sim::run op_@L [tables_sim::deck $facts nmos 0.3 0.5 $vgs @W @L] \
            [cellsizer::kit::spiceinit $facts]]
        set current [expr {[dict get $figures id] * 1e6}]
        puts "      VGS $vgs gives [format %.3f $current] uA in ngspice"
        test::near "current at VGS $vgs" $current 16.0 [expr {@T * 16.0}]
    }]
}

# The width effect alone, at one grid point
test::case "tables sim: sky130 nmos current per um at 6.4 um against the table at 5 um" {
    set facts [cellsizer::kit::load sky130]
    set table [tables_sim::table sky130 nmos tt 27]
    set stored [cellsizer::table::value $table id 0.5 0.3 0.5 0.75]
    set report {}
    foreach width {5 6.4} {
        set figures [tables_sim::run width_$width [tables_sim::deck $facts nmos 0.3 0.5 0.75 \
            $width 0.5] [cellsizer::kit::spiceinit $facts]]
        set density [expr {[dict get $figures id] * 1e6 / $width}]
        lappend report "[format %.2f [expr {100 * ($stored / $density - 1)}]] % at $width um"
        if {$width == 5} {
            test::near "current per um at 5 um" $stored $density [expr {0.001 * $density}]
        }
    }
    puts "      table against simulation: [join $report {, }]"
}

test::case "cli: cellsizer op refuses a current beyond the table" {
    set status [catch {exec [info nameofexecutable] $tables_sim::tool op sky130 nmos ss -40 \
        -w 0.42 -l 4 -id 5000 -vds 0.5} output]
    if {!$status || ![string match "*above the table's*" $output]} {
        error "a current beyond the table gave status $status: $output"
    }
}

# ---------------------------------------------------------------- failed runs

test::case "tables sim: a run without ngspice fails every table" {
    set saved $::env(PATH)
    set ::env(PATH) [file dirname [info nameofexecutable]]
    set status [catch {exec [info nameofexecutable] $tables_sim::tool tables sky130 -jobs 2 \
        -points tt/27 -out [file join $tables_sim::folder nospice] \
        -work [file join $tables_sim::folder nospice run]} output]
    set ::env(PATH) $saved
    if {!$status || ![string match "*2 of 2 tables failed*" $output]} {
        error "a run without ngspice gave status $status: $output"
    }
    if {[glob -nocomplain -directory [file join $tables_sim::folder nospice] *.tbl] ne {}} {
        error "a table was written without ngspice"
    }
}

test::case "tables sim: a model file that cannot be read fails the table" {
    set kit [cellsizer::kit::load sky130]
    dict set kit models ".include %PDK%/sky130A/no_such_models.spice"
    set out [file join $tables_sim::folder nomodels]
    set options [dict create decimate 4 out $out work [file join $out run]]
    test::raises "ngspice failed in *nmos_tt_27*" {cellsizer::tables::one $kit nmos tt 27 $options}
    if {[file exists [file join $out nmos_tt_27.tbl]]} {
        error "a table was written without models"
    }
}
