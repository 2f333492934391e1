# ----------------------------------------------------------------------------
# test_cace_run.tcl   results of the last short CACE run
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

namespace eval cace_run {
    variable results [file join build cace]
    variable cases   [file join tests cases cace]
    variable band    0.05
    variable sheets  {icomp_short unit_short}
}

# ---------------------------------------------------------------- limits

foreach kit {sky130 sg13g2} {
    foreach sheet $cace_run::sheets {
        set datasheet [file join cace $kit $sheet.yaml]
        set summary [file join $cace_run::results $kit $sheet.md]
        set title "cace run: [string toupper $kit] $sheet"
        if {[catch {cellsizer::cace::statuses $datasheet $summary} statuses]} {
            test::case "$title summary" {error $statuses}
            continue
        }
        test::case "$title summary" {}
        foreach item $statuses {
            lassign $item parameter result value status
            test::case "$title $parameter $result" {
                if {$status ne "Pass"} {
                    error "$value, $status"
                }
            }
        }
    }
}

# ---------------------------------------------------------------- other runs

# The decision times and the least output resistance at ss, -40 C, 1.62 V
# against 'signoff sim' on the schematic and the proof deck of the tool

test::case "cace run: SKY130 decision times at ss, -40 C, 1.62 V within 5 % of signoff sim" {
    cellsizer::cace::hold_decision \
        [file join $cace_run::results sky130 icomp_short.results decision_ss.csv] \
        [file join $cace_run::cases sky130 signoff_decision_ss.txt] ss $cace_run::band
}

test::case "cace run: SKY130 least output resistance at ss, -40 C, 1.62 V within 5 % of the proof deck" {
    cellsizer::cace::hold_rout \
        [file join $cace_run::results sky130 unit_short.results output_ss.csv] \
        [file join $cace_run::cases sky130 prove.txt] sky130 ss -40 1.62 $cace_run::band
}
