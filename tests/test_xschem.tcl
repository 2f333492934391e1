# ----------------------------------------------------------------------------
# test_xschem.tcl   sizes into schematics, and the netlist size check
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval xschem_test {
    variable folder [file join build tests xschem]
    file delete -force $folder
    file mkdir $folder
}

# A fresh copy of the committed schematics and symbols of a kit
proc xschem_test::schematics {kit name} {
    variable folder
    set copy [file join $folder $name $kit]
    file delete -force $copy
    file mkdir $copy
    foreach path [glob -directory [file join xschem $kit] *.sch *.sym] {
        file copy $path $copy
    }
    return $copy
}

# Every file of a folder with its bytes
proc xschem_test::snapshot {copy} {
    set files {}
    foreach path [lsort [glob -directory $copy *]] {
        dict set files [file tail $path] [test::contents $path]
    }
    return $files
}

proc xschem_test::netlist {kit cell copy out} {
    set rc [file join $::env(PDK_ROOT) [expr {$kit eq "sky130" ? "sky130A" : "ihp-sg13g2"}] \
        libs.tech xschem xschemrc]
    set setting [expr {$kit eq "sky130" ? "set lvs_netlist 1" : "set top_is_subckt 1"}]
    file mkdir $out [file join $::env(HOME) .xschem]
    exec xschem --rcfile $rc -n -s -q -x --tcl $setting -o $out [file join $copy $cell.sch] 2>@1
    set path [file join $out $cell.spice]
    if {![file size $path]} {
        error "xschem wrote no netlist of $cell"
    }
    return $path
}

# ---------------------------------------------------------------- writer

foreach kit {sky130 sg13g2} {
    test::case "xschem: the committed $kit schematics and symbols hold the sizes" {
        set copy [xschem_test::schematics $kit committed]
        set changed [cellsizer::xschem::write [cellsizer::kit::load $kit] sizes/$kit.tcl $copy \
            "cellsizer xschem $kit"]
        if {[llength $changed]} {
            error "the writer changed [join $changed {, }]: run make schematics"
        }
    }
}

test::case "xschem: a new size is written once, and a second run changes no byte" {
    set kit [cellsizer::kit::load sky130]
    set copy [xschem_test::schematics sky130 twice]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "unit  M2    \{nfet    3.33" "unit  M2    \{nfet    3.50"]
    set changed [cellsizer::xschem::write $kit $sizes $copy "cellsizer xschem sky130"]
    if {[lsort [lmap path $changed {file tail $path}]] ne {slice.sch unit.sch unit.sym}} {
        error "the first run changed [join $changed {, }]"
    }
    set first [xschem_test::snapshot $copy]
    set changed [cellsizer::xschem::write $kit $sizes $copy "cellsizer xschem sky130"]
    if {[llength $changed] || [xschem_test::snapshot $copy] ne $first} {
        error "the second run changed [join $changed {, }]"
    }
    set schematic [test::contents [file join $copy unit.sch]]
    if {![regexp {\{name=M2\nL=0.3\nW=3.5\nnf=1\nmult=1\n} $schematic]} {
        error "unit.sch holds no M2 of 3.5/0.3"
    }
}

test::case "xschem: the symbol shows the sizes, and both files name their command" {
    set copy [xschem_test::schematics sg13g2 symbol]
    set sizes [test::edited sizes/sg13g2.tcl [file join $copy .. sizes.tcl] \
        "icomp MD    \{pmos    5.00   1.50" "icomp MD    \{pmos    5.00   2.00"]
    cellsizer::xschem::write [cellsizer::kit::load sg13g2] $sizes $copy "cellsizer xschem sg13g2 -x"
    set symbol [test::contents [file join $copy icomp.sym]]
    foreach want {
        {size_MD="pmos W=5 L=2 nf=1 m=1"}
        {T {MD    pmos 5/2 nf 1 m 1}}
        {size_command="cellsizer xschem sg13g2 -x"}
    } {
        if {[string first $want $symbol] < 0} {
            error "icomp.sym holds no '$want'"
        }
    }
    set schematic [test::contents [file join $copy icomp.sch]]
    if {[string first "T {sizes written by cellsizer xschem sg13g2 -x}" $schematic] < 0} {
        error "icomp.sch does not name the command that wrote it"
    }
    if {![regexp {\{name=MD\nl=2u\nw=5u\nng=1\nm=1\n} $schematic]} {
        error "icomp.sch holds no MD of 5u/2u"
    }
}

# ---------------------------------------------------------------- unit pins

foreach {kit pins} {
    sky130  {VBN VCAS GP GN G3 OUTP OUTN CBUS VSS}
    sg13g2  {VBN VSA VBA GP GN G3 OUTP OUTN CBUS VSS}
} {
    test::case "xschem: the built $kit unit netlist has the pins $pins" {
        set text [test::contents [file join build netlist $kit unit.spice]]
        if {![regexp -line {^\.subckt unit (.*)$} $text -> found]} {
            error "no .subckt line of unit"
        }
        if {$found ne $pins} {
            error "pins $found"
        }
    }
}

test::case "xschem: the SG13G2 booster MA and its sink MN drive the gate of M2" {
    set lines [split [test::contents [file join build netlist sg13g2 unit.spice]] \n]
    foreach want {
        {XM2 V2 G2 V1 VSS sg13_lv_nmos}
        {XMA G2 V1 VSA VSA sg13_lv_pmos}
        {XMN G2 VBA VSS VSS sg13_lv_nmos}
    } {
        if {[lsearch -glob $lines "$want *"] < 0} {
            error "the netlist holds no '$want'"
        }
    }
}

test::case "xschem: a new size of the SG13G2 booster reaches the schematic and the symbol once" {
    set kit [cellsizer::kit::load sg13g2]
    set copy [xschem_test::schematics sg13g2 booster]
    if {![regexp -line {^dict set sizes unit\s+MA\s+\{pmos\s+\S+} [test::contents sizes/sg13g2.tcl] line]} {
        error "sizes/sg13g2.tcl holds no unit MA"
    }
    set sizes [test::edited sizes/sg13g2.tcl [file join $copy .. sizes.tcl] $line [regsub {\S+$} $line 1.37]]
    set changed [cellsizer::xschem::write $kit $sizes $copy "cellsizer xschem sg13g2"]
    if {[lsort [lmap path $changed {file tail $path}]] ne {unit.sch unit.sym}} {
        error "the first run changed [join $changed {, }]"
    }
    set first [xschem_test::snapshot $copy]
    set changed [cellsizer::xschem::write $kit $sizes $copy "cellsizer xschem sg13g2"]
    if {[llength $changed] || [xschem_test::snapshot $copy] ne $first} {
        error "the second run changed [join $changed {, }]"
    }
    if {![regexp {\{name=MA\nl=\S+\nw=1.37u\nng=1\nm=\d+\nmodel=sg13_lv_pmos\n} \
            [test::contents [file join $copy unit.sch]]]} {
        error "unit.sch holds no MA 1.37u wide"
    }
    if {![regexp {size_MA="pmos W=1.37 L=\S+ nf=1 m=\d+"} [test::contents [file join $copy unit.sym]]]} {
        error "unit.sym holds no size_MA 1.37 wide"
    }
}

# ---------------------------------------------------------------- refusals

proc xschem_test::refused {name pattern sizes copy before} {
    test::raises $pattern {
        cellsizer::xschem::write [cellsizer::kit::load sky130] $sizes $copy "cellsizer xschem sky130"
    }
    if {[snapshot $copy] ne $before} {
        error "$name: a refused run wrote files"
    }
}

test::case "xschem: the kit nokit is refused" {
    lassign [test::cli xschem nokit] status output
    if {!$status || ![string match "*unknown kit 'nokit'*" $output]} {
        error "exit $status: $output"
    }
}

test::case "xschem: a garbled sizes file is refused with its line, and nothing is written" {
    set copy [xschem_test::schematics sky130 garbled]
    set before [xschem_test::snapshot $copy]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "unit  M4    \{nfet    4.68" "unit  M4    \{nfet    4.6x8"]
    set number [lsearch -glob [split [test::contents $sizes] \n] "*unit  M4 *"]
    xschem_test::refused garbled "*sizes.tcl:[incr number]: unit M4 holds '4.6x8'" $sizes $copy $before
}

test::case "xschem: a device with no sizes entry is refused, and nothing is written" {
    set copy [xschem_test::schematics sky130 device]
    test::edited [file join $copy unit.sch] [file join $copy unit.sch] \
        "\{name=M2\n" "\{name=M9\n"
    set before [xschem_test::snapshot $copy]
    xschem_test::refused device "*unit.sch: device M9 has no entry in the unit section*" \
        sizes/sky130.tcl $copy $before
}

test::case "xschem: a sizes entry with no device is refused, and nothing is written" {
    set copy [xschem_test::schematics sky130 entry]
    set before [xschem_test::snapshot $copy]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "dict set sizes unit  M2 " "dict set sizes unit  M9    {nfet 1 1 1 1}\ndict set sizes unit  M2 "]
    xschem_test::refused entry "*the sizes entry unit M9 has no device in unit*" $sizes $copy $before
}

test::case "xschem: an entry of the other device type is refused" {
    set copy [xschem_test::schematics sky130 type]
    set before [xschem_test::snapshot $copy]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "unit  M2    \{nfet" "unit  M2    \{pfet"]
    xschem_test::refused type "*device M2 is a sky130_fd_pr/nfet_01v8.sym, and its entry is a pfet" \
        $sizes $copy $before
}

test::case "xschem: a MOS entry for the MIM capacitor CF is refused, and nothing is written" {
    set copy [xschem_test::schematics sky130 capacitor]
    set before [xschem_test::snapshot $copy]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "icomp CF    \{mim " "icomp CF    \{nfet"]
    xschem_test::refused capacitor "*device CF is a sky130_fd_pr/cap_mim_m3_1.sym, and its entry is a nfet" \
        $sizes $copy $before
}

test::case "xschem: a new size of CF reaches the schematic once, as W and L with no fingers" {
    set copy [xschem_test::schematics sky130 plate]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "icomp CF    \{mim    14.00  14.00" "icomp CF    \{mim    12.00  15.00"]
    cellsizer::xschem::write [cellsizer::kit::load sky130] $sizes $copy "cellsizer xschem sky130"
    set text [test::contents [file join $copy icomp.sch]]
    if {![regexp {name=CF\nW=12\nL=15\nMF=1\n} $text] || [regexp {name=CF[^\}]*nf=} $text]} {
        error "CF reads [regexp -inline {name=CF[^\}]*} $text]"
    }
    if {[cellsizer::xschem::write [cellsizer::kit::load sky130] $sizes $copy "cellsizer xschem sky130"] ne {}} {
        error "a second run changed files"
    }
}

# ---------------------------------------------------------------- size check

namespace eval xschem_test {
    variable nets [file join $folder netlists]
    file mkdir $nets
}

# The faults of the check on one edited copy of the built unit netlist
proc xschem_test::faults {kit old new} {
    variable nets
    set source [file join build netlist $kit unit.spice]
    set copy [test::edited $source [file join $nets $kit unit.spice] $old $new]
    set result [cellsizer::xschem::check [cellsizer::kit::load $kit] sizes/$kit.tcl [list $copy]]
    return [dict get $result faults]
}

foreach kit {sky130 sg13g2} {
    test::case "size check: the built $kit netlists match the sizes" {
        set netlists [glob -directory [file join build netlist $kit] *.spice]
        set result [cellsizer::xschem::check [cellsizer::kit::load $kit] sizes/$kit.tcl $netlists]
        if {[llength [dict get $result faults]]} {
            error [join [dict get $result faults] \n]
        }
        set want [lsort -unique [concat {icomp unit} [dict get [cellsizer::kit::load $kit] segment]]]
        if {[lsort -unique [dict get $result cells]] ne $want} {
            error "checked [dict get $result cells]"
        }
    }
}

# M2 of SKY130 is 3.33 um wide and 0.30 um long. Each fault named must be
# reported, and no other.
foreach {label old new fails} {
    "width 1 % wide"       {L=0.3 W=3.33 }   {L=0.3 W=3.3633 }  {{unit M2: total width 3.3633 um*(1.00 %)}}
    "width 1 % narrow"     {L=0.3 W=3.33 }   {L=0.3 W=3.2967 }  {{unit M2: total width 3.2967 um*(1.00 %)}}
    "width 0.6 % wide"     {L=0.3 W=3.33 }   {L=0.3 W=3.35 }    {{unit M2: total width*(0.60 %)}}
    "width 0.4 % wide"     {L=0.3 W=3.33 }   {L=0.3 W=3.3433 }  {}
    "width 0.4 % narrow"   {L=0.3 W=3.33 }   {L=0.3 W=3.3167 }  {}
    "length 1 % long"      {L=0.3 W=3.33 }   {L=0.303 W=3.33 }  {{unit M2: length 0.303 um*}}
    "one finger more"      {W=3.33 nf=1}     {W=3.33 nf=2}      {{unit M2: 2 fingers in the netlist, 1 in the sizes}}
    "one unit more"        {W=3.33 nf=1 m=1} {W=3.33 nf=1 m=2}  {{unit M2: total width 6.66 um*}
                                                                 {unit M2: 2 units in the netlist, 1 in the sizes}}
} {
    test::case "size check: $label" {
        set faults [xschem_test::faults sky130 $old $new]
        if {[llength $faults] != [llength $fails]} {
            error "faults: [join $faults {; }]"
        }
        foreach pattern $fails fault $faults {
            if {![string match $pattern $fault]} {
                error "'$fault' is not '$pattern'"
            }
        }
    }
}

# The faults of the check on one edited copy of the built icomp netlist, whose
# MIM capacitor CF is 14 x 14 um in the committed sizes
proc xschem_test::icomp_faults {old new} {
    variable nets
    set source [file join build netlist sky130 icomp.spice]
    set copy [test::edited $source [file join $nets sky130 icomp.spice] $old $new]
    set result [cellsizer::xschem::check [cellsizer::kit::load sky130] sizes/sky130.tcl [list $copy]]
    return [dict get $result faults]
}

foreach {label old new fails} {
    "capacitor width 1 % wide"    {W=14 L=14 m=1} {W=14.14 L=14 m=1}  {{icomp CF: total width 14.14 um*(1.00 %)}}
    "capacitor width 0.4 % wide"  {W=14 L=14 m=1} {W=14.056 L=14 m=1} {}
    "capacitor width 0.4 % narrow" {W=14 L=14 m=1} {W=13.944 L=14 m=1} {}
    "capacitor length 1 % long"   {W=14 L=14 m=1} {W=14 L=14.14 m=1}  {{icomp CF: length 14.14 um*}}
    "capacitor of two units"      {W=14 L=14 m=1} {W=14 L=14 m=2}     {{icomp CF: total width 28 um*}
                                                                       {icomp CF: 2 units in the netlist, 1 in the sizes}}
} {
    test::case "size check: $label" {
        set faults [xschem_test::icomp_faults $old $new]
        if {[llength $faults] != [llength $fails]} {
            error "faults: [join $faults {; }]"
        }
        foreach pattern $fails fault $faults {
            if {![string match $pattern $fault]} {
                error "'$fault' is not '$pattern'"
            }
        }
    }
}

test::case "size check: a capacitor with three nodes fails" {
    test::raises {*icomp.spice:*: a capacitor needs two nodes*} {
        xschem_test::icomp_faults "XCF VG CBUS sky130" "XCF VG CBUS VSS sky130"
    }
}

test::case "size check: a device missing from the netlist fails" {
    set faults [xschem_test::faults sky130 "XM2 V2 VCAS V1 VSS" "* XM2 V2 VCAS V1 VSS"]
    if {$faults ne {{unit M2: in the sizes, not in the netlist}}} {
        error "faults: [join $faults {; }]"
    }
}

test::case "size check: a device missing from the sizes fails" {
    set faults [xschem_test::faults sg13g2 "XM2 V2" "XM9 V2"]
    if {[lsort $faults] ne [lsort {{unit M9: in the netlist, not in the sizes}
            {unit M2: in the sizes, not in the netlist}}]} {
        error "faults: [join $faults {; }]"
    }
}

foreach {label kit old new pattern} {
    "a garbled value"         sky130 {L=0.3 W=3.33 } {L=0.3 W=3.3x3 }  {*unit.spice:*: '3.3x3' is no size}
    "a size without its unit" sg13g2 {w=4.96u}       {w=4.96}          {*unit.spice:*: '4.96' lacks the unit u}
    "a cut instance line"     sky130 {XM2 V2 VCAS V1 VSS} {XM2 V2 VCAS VSS} {*unit.spice:*: a MOS needs four nodes*}
    "an unknown model"        sky130 {V1 VSS sky130_fd_pr__nfet_01v8 L=0.3} {V1 VSS nfet_typo L=0.3} {*unknown model 'nfet_typo'}
} {
    test::case "size check: $label fails" {
        test::raises $pattern {xschem_test::faults $kit $old $new}
    }
}

test::case "size check: no netlist at all fails" {
    file mkdir [file join $xschem_test::folder empty]
    lassign [test::cli check sky130 -netlists [file join $xschem_test::folder empty]] status output
    if {!$status || ![string match "*no netlist to check*" $output]} {
        error "exit $status: $output"
    }
}

test::case "size check: a schematic edited after writing is caught" {
    set copy [xschem_test::schematics sky130 edited]
    test::edited [file join $copy unit.sch] [file join $copy unit.sch] \
        "\{name=M2\nL=0.3\nW=3.33\n" "\{name=M2\nL=0.3\nW=3.4\n"
    set netlist [xschem_test::netlist sky130 unit $copy [file join $copy out]]
    lassign [test::cli check sky130 -netlists [file dirname $netlist]] status output
    if {!$status || ![string match "*FAIL  unit M2: total width 3.4 um*" $output]} {
        error "exit $status: $output"
    }
}

# ---------------------------------------------------------------- units

test::case "xschem: a SKY130 device of m units is written as m instances, which the check counts" {
    set copy [xschem_test::schematics sky130 vector]
    set sizes [test::edited sizes/sky130.tcl [file join $copy .. sizes.tcl] \
        "unit  M2    \{nfet    3.33   0.30  1   1\}" "unit  M2    \{nfet    3.33   0.30  1   3\}"]
    cellsizer::xschem::write [cellsizer::kit::load sky130] $sizes $copy "cellsizer xschem sky130"
    set schematic [test::contents [file join $copy unit.sch]]
    if {![regexp {\{name=M2\[2:0\]\nL=0.3\nW=3.33\nnf=1\nmult=1\n} $schematic]} {
        error "unit.sch holds no M2\[2:0\] of one unit each"
    }
    set netlist [xschem_test::netlist sky130 unit $copy [file join $copy out]]
    if {[regexp -all -line {^XM2\[\d\] .* m=1$} [test::contents $netlist]] != 3} {
        error "the netlist holds no three members of M2"
    }
    set result [cellsizer::xschem::check [cellsizer::kit::load sky130] $sizes [list $netlist]]
    if {[llength [dict get $result faults]]} {
        error [join [dict get $result faults] \n]
    }
}

test::case "size check: a member of a vector instance dropped fails" {
    set faults [xschem_test::faults sky130 "XM1A\[0\] V1 VBN VSS VSS" "* XM1A\[0\] V1 VBN VSS VSS"]
    if {[lsort $faults] ne [lsort {{unit M1A: total width 8.54 um in the netlist, 12.81 um in the sizes (33.33 %)}
            {unit M1A: 2 units in the netlist, 3 in the sizes}}]} {
        error "faults: [join $faults {; }]"
    }
}

test::case "size check: members of a vector instance of unequal size fail" {
    test::raises "*unit.spice:*: the instances of M1A differ in type or size" {
        xschem_test::faults sky130 "XM1A\[1\] V1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2.05 W=4.27" \
            "XM1A\[1\] V1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2.05 W=4.3"
    }
}
