# ----------------------------------------------------------------------------
# comparator.tcl   current comparator sizing on the tables
# ----------------------------------------------------------------------------

namespace eval cellsizer::comparator {
    variable units       8          ;# mirror units a side, two rows of four pairs
    variable fingers     2          ;# fingers of a mirror unit
    variable cascode_l   1.0        ;# um, M5 and M6
    variable finger_w    6.0        ;# um, widest finger of M5, M6 and MF
    variable mirror_l    {1 1.5 2 4}
    variable follower_l  1.0        ;# um, M1 and M2
    variable follower_i  {0.25 0.5 1 2 4}
    variable bias_device {2.0 2.0}  ;# um, MB and MC
    variable reserve     1.5        ;# settling time over the predicted recovery
    variable gap         100.0      ;# ns, CBUS empty during a cell change
    variable step        0.005      ;# V, largest node step of the decision estimate
    variable window      600.0      ;# ns, decision window
    variable difference  0.032      ;# uA, input step of the decide rows
    variable accuracy    0.01       ;# V, ranks closer than this are equal
    variable inverter_w  8.0        ;# um, widest PMOS of the inverter
    variable plate_sides {4 30}     ;# um, least and largest side of CF
    variable scan_steps  100        ;# frequency steps a decade of the loop scan

    # Gate area of a mirror side, in um2, that of the first comparator. The
    # follower loop and its capacitor were held against ngspice on the
    # segment at this area only.
    variable mirror_area 128.0
    variable cache       [dict create]
}

# ---------------------------------------------------------------- devices

proc cellsizer::comparator::device {type w l {nf 1} {m 1}} {
    return [dict create type $type w $w l $l nf $nf m $m]
}

# Device values with VSB and VDS held inside the tables. A follower or a
# switch near VDD sees a VSB above the last of the tables, and its body
# effect is read at the last.
proc cellsizer::comparator::values {point device quantities vgs vds vsb} {
    set table [cellsizer::unitcell::table $point [dict get $device type]]
    set vsb [expr {min($vsb, [lindex [dict get $table vsb] end])}]
    set vds [expr {min($vds, [lindex [dict get $table vds] end])}]
    return [cellsizer::unitcell::values $point $device $quantities $vgs $vds $vsb]
}

proc cellsizer::comparator::value {point device quantity vgs vds vsb} {
    return [lindex [values $point $device [list $quantity] $vgs $vds $vsb] 0]
}

# VGS magnitude at which a device carries a current in uA
proc cellsizer::comparator::gate {point device current vds {vsb 0}} {
    variable cache
    set key [list [cellsizer::size::point_key $point] $device $current $vds $vsb]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set table [cellsizer::unitcell::table $point [dict get $device type]]
    set vsb [expr {min(max(0.0, $vsb), [lindex [dict get $table vsb] end])}]
    set vds [expr {min(max(0.0, $vds), [lindex [dict get $table vds] end])}]
    set vgs [cellsizer::table::vgs_for_density $table [expr {$current / [dict get $device w]}] \
        [dict get $device l] $vsb $vds]
    dict set cache $key $vgs
    return $vgs
}

proc cellsizer::comparator::vdsat {point device vgs vds {vsb 0}} {
    return [cellsizer::comparator::value $point $device vdsat $vgs $vds $vsb]
}

proc cellsizer::comparator::lengths {kit} {
    set lmin [dict get [cellsizer::kit::device $kit nmos] lmin]
    set result {}
    foreach l [dict get [cellsizer::unitcell::table [cellsizer::size::typical] nmos] l] {
        if {$l >= $lmin - 1e-9} {
            lappend result $l
        }
    }
    return $result
}

# ---------------------------------------------------------------- mirror

# The PMOS mirror device M7 over its cascode M5, with the gate of M7 at VSG
# below VDD, M5 at VCASP and the drain of M5 at vd. Currents in uA.
proc cellsizer::comparator::stack {point m7 m5 vsg vcasp vd} {
    set vdd [dict get $point vdd]
    set high [expr {$vdd - 1e-6}]
    set low  [expr {min($vd + 1e-6, $high - 1e-6)}]
    set d [cellsizer::unitcell::root [list apply {{point m7 m5 vsg vcasp vd d} {
        set vdd [dict get $point vdd]
        lassign [cellsizer::comparator::values $point $m7 {id gds} $vsg [expr {$vdd - $d}] 0] i7 g7
        lassign [cellsizer::comparator::values $point $m5 {id gm gds gmb} [expr {$d - $vcasp}] \
            [expr {$d - $vd}] [expr {$vdd - $d}]] i5 gm5 gds5 gmb5
        list [expr {$i5 - $i7}] [expr {$g7 + $gm5 + $gds5 + $gmb5}]
    }} $point $m7 $m5 $vsg $vcasp $vd] 1 $low $high 1e-7]
    set vsd7 [expr {$vdd - $d}]
    set vsd5 [expr {$d - $vd}]
    set vsg5 [expr {$d - $vcasp}]
    return [dict create current [cellsizer::comparator::value $point $m7 id $vsg $vsd7 0] d $d \
        vsd7 $vsd7 vsd5 $vsd5 \
        room7 [expr {$vsd7 - [vdsat $point $m7 $vsg $vsd7]}] \
        room5 [expr {$vsd5 - [vdsat $point $m5 $vsg5 $vsd5 $vsd7]}]]
}

# Mirror gate and CBUS at one point with the unit current on CBUS, without
# the cascode. The follower input lifts CBUS by the VGS of MF above the
# mirror gate. The diode input takes the gate from CBUS itself.
proc cellsizer::comparator::input {point design current vsd7} {
    set vdd [dict get $point vdd]
    set m7 [dict get $design m7]
    set vsg [gate $point $m7 $current $vsd7]
    set ng [expr {$vdd - $vsg}]
    if {[dict get $design structure] eq "follower"} {
        set mf [dict get $design mf]
        set vgsf [gate $point $mf [dict get $design follower] [expr {$vdd - $ng}] $ng]
        set cbus [expr {$ng + $vgsf}]
    } else {
        set cbus $ng
    }
    return [dict create vsg $vsg ng $ng cbus $cbus]
}

# Full operating point of the input side: mirror gate, CBUS and the stack.
# The VSD of M7 is taken from the stack and the gate solved again, twice.
proc cellsizer::comparator::operate {point design current} {
    set vdd [dict get $point vdd]
    set vcasp [expr {$vdd - [cellsizer::unitcell::diode $point [dict get $design md] \
        [dict get $design bias]]}]
    set vsd7 [expr {0.3 * $vdd}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set in [input $point $design $current $vsd7]
        set side [stack $point [dict get $design m7] [dict get $design m5] [dict get $in vsg] \
            $vcasp [dict get $in cbus]]
        set vsd7 [dict get $side vsd7]
    }
    return [dict merge $in $side [dict create vcasp $vcasp]]
}

# ---------------------------------------------------------------- node S

# Trip point of an inverter with its input tied to its output
proc cellsizer::comparator::trip {point nmos pmos} {
    variable cache
    set key [list trip [cellsizer::size::point_key $point] $nmos $pmos]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set vdd [dict get $point vdd]
    set v [cellsizer::unitcell::root [list apply {{point nmos pmos v} {
        set vdd [dict get $point vdd]
        lassign [cellsizer::comparator::values $point $nmos {id gm gds} $v $v 0] in gmn gdn
        lassign [cellsizer::comparator::values $point $pmos {id gm gds} [expr {$vdd - $v}] \
            [expr {$vdd - $v}] 0] ip gmp gdp
        list [expr {$in - $ip}] [expr {$gmn + $gdn + $gmp + $gdp}]
    }} $point $nmos $pmos] 1 0.01 [expr {$vdd - 0.01}] 1e-7]
    dict set cache $key $v
    return $v
}

# ---------------------------------------------------------------- search

# Every point with its floor, the lowest CBUS and node S that keep the
# calibration path saturated and the output window met
proc cellsizer::comparator::bounds {points targets floors} {
    set result {}
    set lowest [expr {[dict get $targets vout_lo] + [dict get $targets margin]}]
    foreach point $points {
        set key [cellsizer::size::point_key $point]
        if {![dict exists $floors $key]} {
            error "no calibration floor at [cellsizer::unitcell::label $point]"
        }
        lappend result [dict create point $point floor [dict get $floors $key] lowest $lowest]
    }
    return $result
}

# Margins of CBUS at one point without the cascode gate: above vout_lo,
# above the calibration floor, and the room left for M7 and M5 together
proc cellsizer::comparator::judge_input {bound design current margin} {
    set point [dict get $bound point]
    set vdd [dict get $point vdd]
    set m7 [dict get $design m7]
    set m5 [dict get $design m5]
    set vsd7 [expr {0.3 * $vdd}]
    set in [input $point $design $current $vsd7]
    set sat7 [vdsat $point $m7 [dict get $in vsg] $vsd7]
    set vsg5 [gate $point $m5 $current 0.2 $vsd7]
    set sat5 [vdsat $point $m5 $vsg5 0.2 $vsd7]
    return [bound_margins $bound [dict get $in cbus] $sat7 $sat5 $margin]
}

# Margins of one CBUS voltage: above vout_lo and its margin, above the
# calibration floor, and the room that VDD leaves above the saturation
# voltages of M7 and M5 and one margin. A negative margin is a shortfall.
proc cellsizer::comparator::bound_margins {bound cbus sat7 sat5 margin} {
    set vdd [dict get $bound point vdd]
    return [dict create point [dict get $bound point] cbus $cbus \
        low   [expr {$cbus - [dict get $bound lowest]}] \
        floor [expr {$cbus - [dict get $bound floor]}] \
        room  [expr {$vdd - $cbus - $sat7 - $sat5 - $margin}]]
}

# One number that orders designs: the bounds that keep the comparator
# working (vout_lo and the saturation of the mirror) come first, and the
# calibration floor after them. A negative rank is a shortfall.
proc cellsizer::comparator::rank {hard soft} {
    if {$hard < 0} {
        return [expr {$hard - 10.0}]
    }
    if {$soft < 0} {
        return [expr {max($soft, -9.0) - 1.0}]
    }
    return [expr {min($hard, $soft)}]
}

# The least of each margin over every point
proc cellsizer::comparator::worst_input {bounds design current margin} {
    set entries {}
    foreach bound $bounds {
        lappend entries [judge_input $bound $design $current $margin]
    }
    return [worst $entries]
}

proc cellsizer::comparator::worst {entries} {
    set result [dict create]
    foreach key {low floor room} {
        set least [cellsizer::unitcell::least $entries $key]
        dict set result $key [dict get $least $key]
        dict set result ${key}_at [dict get $least point]
    }
    return $result
}

# Smallest width of a mirror side that meets the offset sigma at L
proc cellsizer::comparator::mirror_width {constants targets l current} {
    set point [cellsizer::size::typical]
    set limit [dict get $targets offset_sigma]
    set low 1.0
    set high 4000.0
    if {[mirror_sigma $constants $point [device pmos $high $l] $current] > $limit} {
        error "no mirror width up to $high um meets the offset sigma at L $l um"
    }
    # A width too narrow for the tables to carry the current counts as short.
    while {$high - $low > 0.01 * $low} {
        set w [expr {sqrt($low * $high)}]
        if {[catch {mirror_sigma $constants $point [device pmos $w $l] $current} sigma] ||
                $sigma > $limit} {
            set low $w
        } else {
            set high $w
        }
    }
    return $high
}

# Offset sigma in nA of two mirror sides from the relation: the difference
# of two devices of one side's area each, so sqrt(2) times one device
proc cellsizer::comparator::mirror_sigma {constants point m7 current} {
    set vsd 0.3
    set vsg [gate $point $m7 $current $vsd]
    lassign [cellsizer::comparator::values $point $m7 {id gm} $vsg $vsd 0] id gm
    set overdrive [expr {2.0 * $id / $gm}]
    set relative [cellsizer::mismatch::sigma $constants pmos [dict get $m7 w] [dict get $m7 l] $overdrive]
    return [expr {sqrt(2.0) * $relative * $current * 1e3}]
}

# Follower MF for each bias of the ladder, from the largest bias down: at
# each bias the width and length of the largest least margin of the bounds.
# The calibration floor is left to the offset of the finished design,
# because a CBUS lifted to the floor of M3A while node S stays below the
# floor of M3R adds to the calibration path error.
proc cellsizer::comparator::followers {kit bounds design current margin} {
    variable follower_i
    variable finger_w
    set wmin [dict get [cellsizer::kit::device $kit nmos] wmin]
    set widths {}
    foreach factor {1 2 4 8 16 32 64 128} {
        set w [expr {$wmin * $factor}]
        if {$w > 16 * $finger_w} {
            break
        }
        lappend widths $w
    }
    set result {}
    foreach bias [lsort -real -decreasing $follower_i] {
        set best {}
        foreach l [lengths $kit] {
            foreach w $widths {
                set candidate [dict merge $design [dict create structure follower \
                    mf [device nmos $w $l] follower $bias]]
                if {[catch {worst_input $bounds $candidate $current $margin} worst]} {
                    continue
                }
                set least [expr {min([dict get $worst low], [dict get $worst room])}]
                if {$best eq {} || $least > [dict get $best least]} {
                    set best [dict create design $candidate least $least]
                }
            }
        }
        if {$best ne {}} {
            lappend result $best
        }
    }
    return $result
}

# The VCASP diode MD, at every length of the tables and at widths from half
# that of the tables, because a narrow diode reads tens of millivolts off.
# Without node S the diode of the largest least saturation margin of M7
# and M5 wins. With node S known, the diode of the least mirror error from
# the drain difference wins among those that keep M7, M5, M8 and M6
# saturated, because balancing the margins puts M7 and M8 near the edge of
# saturation, where their output conductance is highest.
proc cellsizer::comparator::cascode_diode {kit points design current {nodes {}}} {
    set wmin [expr {[dict get [cellsizer::unitcell::table [cellsizer::size::typical] pmos] width] / 2.0}]
    set best {}
    foreach l [lengths $kit] {
        foreach factor {1 2} {
            set md [device pmos [expr {$wmin * $factor}] $l]
            set candidate [dict merge $design [dict create md $md]]
            set least {}
            set error 0.0
            set failed 0
            foreach point $points {
                if {[catch {operate $point $candidate $current} op]} {
                    set failed 1
                    break
                }
                set room [expr {min([dict get $op room7], [dict get $op room5])}]
                if {$nodes ne {}} {
                    set vd [dict get $nodes [cellsizer::size::point_key $point]]
                    if {[catch {stack $point [dict get $design m7] [dict get $design m5] \
                            [dict get $op vsg] [dict get $op vcasp] $vd} side]} {
                        set failed 1
                        break
                    }
                    set room [expr {min($room, [dict get $side room7], [dict get $side room5])}]
                    set error [expr {max($error, \
                        1e3 * abs([dict get $side current] - [dict get $op current]))}]
                }
                if {$least eq {} || $room < [dict get $least room]} {
                    set least [dict create room $room point $point]
                }
            }
            if {$failed} {
                continue
            }
            set entry [dict merge $least [dict create md $md error $error]]
            if {$best eq {} || [better $entry $best [expr {$nodes ne {}}]]} {
                set best $entry
            }
        }
    }
    if {$best eq {}} {
        error "no VCASP diode of the tables holds the cascode stack at every point"
    }
    return $best
}

# Order of two VCASP diodes, by margin alone or, with node S known, by the
# mirror error among those that keep every device saturated
proc cellsizer::comparator::better {a b by_error} {
    if {!$by_error} {
        return [expr {[dict get $a room] > [dict get $b room]}]
    }
    set fit_a [expr {[dict get $a room] >= 0}]
    set fit_b [expr {[dict get $b room] >= 0}]
    if {$fit_a != $fit_b} {
        return $fit_a
    }
    if {!$fit_a} {
        return [expr {[dict get $a room] > [dict get $b room]}]
    }
    return [expr {[dict get $a error] < [dict get $b error]}]
}

# Inverter M3, M4 of node S: the trip point inside the window at every
# point, and as near to CBUS as the ladder allows. A PMOS of the mirror's
# length can follow the mirror's VSG over the corners. The PMOS is held to
# 8/0.5 um, because a stronger inverter makes the loop through the
# followers oscillate after the release (53.76/0.15 um swung S from 0.7 to
# 1.5 V at ss, -40 C, 1.62 V on SKY130).
proc cellsizer::comparator::inverter {kit bounds cbus tops mirror_l} {
    set wmin [dict get [cellsizer::kit::device $kit nmos] wmin]
    set pmin [dict get [cellsizer::kit::device $kit pmos] wmin]
    variable inverter_w
    set widths {}
    foreach factor {1 2 4 8 16 32 64} {
        if {$pmin * $factor < $inverter_w} {
            lappend widths [expr {$pmin * $factor}]
        }
    }
    lappend widths $inverter_w
    set best {}
    foreach ln [lengths $kit] {
        foreach lp [lsort -unique -real [list 0.5 $mirror_l]] {
            foreach {wn w} [concat {*}[lmap w $widths {list $wmin $w}] \
                    {*}[lmap w $widths {list [expr {2 * $wmin}] $w}]] {
                set nmos [device nmos $wn $ln]
                set pmos [device pmos $w $lp]
                set hard {}
                set distance 0.0
                foreach bound $bounds {
                    set point [dict get $bound point]
                    set key [cellsizer::size::point_key $point]
                    if {[catch {trip $point $nmos $pmos} s]} {
                        set hard -1.0
                        break
                    }
                    set room [expr {min($s - [dict get $bound lowest], [dict get $tops $key] - $s)}]
                    if {$hard eq {} || $room < $hard} {
                        set hard $room
                    }
                    set distance [expr {max($distance, abs($s - [dict get $cbus $key]))}]
                }
                set score [expr {$hard >= 0 ? 1.0 - $distance : $hard - 10.0}]
                if {$best eq {} || $score > [dict get $best score]} {
                    set best [dict create m3 $nmos m4 $pmos score $score hard $hard distance $distance]
                }
            }
        }
    }
    return $best
}

# ---------------------------------------------------------------- sizing

# Comparator sizes from the targets, the constants and the sized unit cell.
# floors holds the calibration floor of CBUS at each point, by point key.
proc cellsizer::comparator::size {kit targets constants floors where cell} {
    variable accuracy
    variable mirror_area
    variable units
    variable fingers
    variable cascode_l
    variable finger_w
    variable mirror_l
    variable cache
    set cache [dict create]
    cellsizer::unitcell::use [dict get $kit name] $where
    set points  [cellsizer::unitcell::points $kit $targets $where]
    set bounds  [bounds $points $targets $floors]
    set current [dict get $targets unit_current]
    set margin  [dict get $targets margin]
    set bias    [dict get $targets bias_current]
    set typical [cellsizer::size::typical]
    set wmin    [dict get [cellsizer::kit::device $kit nmos] wmin]
    set pmin    [dict get [cellsizer::kit::device $kit pmos] wmin]
    set biases  [cellsizer::size::biases $points $cell $current]

    # cascodes at the cascode gm/ID of the unit cell
    set table [cellsizer::unitcell::table $typical pmos]
    set density [cellsizer::table::density_for_gmid $table [dict get $targets cascode_gmid] \
        $cascode_l 0.3 0.3]
    set w5 [expr {$current / $density}]
    set nf5 [expr {max(1, int(ceil($w5 / $finger_w)))}]
    set w5 [cellsizer::size::up $w5 [expr {0.01 * $nf5}]]
    set m5 [device pmos $w5 $cascode_l $nf5]

    # followers at node S, reset switch, output stages and bias copies
    variable follower_l
    variable bias_device
    lassign $bias_device wb lb
    set lmin [dict get [cellsizer::kit::device $kit nmos] lmin]
    set base [dict create m5 $m5 bias $bias \
        m1 [device nmos $wmin $follower_l] m2 [device pmos $pmin $follower_l] \
        mb [device nmos $wb $lb] mc [device nmos $wb $lb]]
    foreach {name type w} [list mrn nmos $wmin mrp pmos $pmin min nmos $wmin mip pmos [expr {2 * $pmin}] \
            mo2n nmos $wmin mo2p pmos [expr {2 * $pmin}] mo3n nmos [expr {2 * $wmin}] \
            mo3p pmos [expr {4 * $pmin}]] {
        dict set base $name [device $type $w $lmin]
    }

    # Mirror sides from the offset sigma, the smallest area first, each no
    # larger than the mirror area whose follower loop is known to settle.
    # The diode input is taken where it keeps every bound, and otherwise the
    # follower input is finished at every bias of the ladder, the largest
    # first, because a larger bias settles CBUS sooner after a cell change.
    set sides {}
    foreach l $mirror_l {
        set side [expr {min([mirror_width $constants $targets $l $current], $mirror_area / $l)}]
        set unit [cellsizer::size::up [expr {$side / $units}] [expr {0.01 * $fingers}]]
        lappend sides [dict create l $l unit $unit area [expr {$unit * $units * $l}]]
    }
    set tried {}
    set finished {}
    foreach side [lsort -real -index 5 $sides] {
        dict with side {}
        set m7 [device pmos [expr {$unit * $units}] $l $fingers $units]

        # The cascode is widened where its lower saturation voltage helps,
        # and a mirror too narrow for the tables at some point is no candidate.
        # Its reason names the table file without the folder, so that the
        # predictions read the same in every checkout.
        set design {}
        set least {}
        foreach factor {1 2 4} {
            set wide [dict merge $m5 [dict create w [expr {$factor * [dict get $m5 w]}] \
                nf [expr {$factor * [dict get $m5 nf]}]]]
            set trial [dict merge $base [dict create structure diode m7 $m7 m5 $wide]]
            if {[catch {worst_input $bounds $trial $current $margin} worst]} {
                set reason $worst
                continue
            }
            set score [expr {min([dict get $worst low], [dict get $worst room])}]
            if {$least eq {} || $score > $least + 1e-9} {
                set design $trial
                set least $score
            }
        }
        if {$design eq {}} {
            regsub {^\S*/([^/]+\.tbl):} $reason {\1:} reason
            lappend tried [dict create l $l area $area rank -100.0 reason $reason]
            continue
        }
        set candidates [list [dict create design $design least $least]]
        if {$least < 0} {
            lappend candidates {*}[followers $kit $bounds $design $current $margin]
        }
        set ready {}
        foreach candidate $candidates {
            if {[dict get $candidate least] >= 0} {
                lappend ready $candidate
            }
        }
        if {![llength $ready]} {
            set ready [list [cellsizer::unitcell::greatest $candidates least]]
        }
        foreach candidate $ready {
            set entry [finish $kit $points $bounds [dict get $candidate design] $current $margin \
                $cell $biases]
            dict set entry l $l
            dict set entry area $area
            lappend tried [dict remove $entry design]
            lappend finished $entry
        }
    }
    if {![llength $finished]} {
        error "no mirror of the lengths [join $mirror_l {, }] um carries the unit current at every point"
    }

    # Among the designs that keep every bound, the least systematic offset
    # wins, counted as in the budget. Offsets within 1 nA are taken as equal,
    # and the order of the search decides among them.
    set kept {}
    foreach entry $finished {
        if {[dict get $entry rank] >= -10.0} {
            lappend kept $entry
        }
    }
    set chosen {}
    if {[llength $kept]} {
        set least [dict get [cellsizer::unitcell::least $kept offset] offset]
        foreach entry $kept {
            if {[dict get $entry offset] <= $least + 1.0} {
                set chosen $entry
                break
            }
        }
    }

    # Ranks closer than the tables' own accuracy (CBUS reads within about
    # 10 mV of ngspice) are taken as equal. Among those the order of the
    # search decides: the smallest mirror, then the largest follower bias.
    if {$chosen eq {}} {
        set top [dict get [cellsizer::unitcell::greatest $finished rank] rank]
        foreach entry $finished {
            if {[dict get $entry rank] >= $top - $accuracy} {
                set chosen $entry
                break
            }
        }
    }

    # CF leaves every bound and offset term alone, so it is sized last.
    set design [dict get $chosen design]
    if {[dict get $design structure] eq "follower"} {
        dict set design cf [compensate $kit $targets $design $points [expr {64 * [bus_load $cell]}]]
    }
    return [dict create design $design tried $tried]
}

# The VCASP diode, the inverter of node S and the diode again with node S
# known, and the rank of the finished design over every point
proc cellsizer::comparator::finish {kit points bounds design current margin cell biases} {
    set m5 [dict get $design m5]
    set diode [cascode_diode $kit $points $design $current]
    dict set design md [dict get $diode md]
    set cbus [dict create]
    set tops [dict create]
    foreach point $points {
        set op [operate $point $design $current]
        set key [cellsizer::size::point_key $point]
        dict set cbus $key [dict get $op cbus]
        set sat7 [vdsat $point [dict get $design m7] [dict get $op vsg] [dict get $op vsd7]]
        set vsg5 [gate $point $m5 $current 0.2 [dict get $op vsd7]]
        set sat5 [vdsat $point $m5 $vsg5 0.2 [dict get $op vsd7]]
        dict set tops $key [expr {[dict get $point vdd] - $sat7 - $sat5 - $margin}]
    }
    set stage [inverter $kit $bounds $cbus $tops [dict get $design m7 l]]
    dict set design m3 [dict get $stage m3]
    dict set design m4 [dict get $stage m4]
    dict set design mo1n [dict get $stage m3]
    dict set design mo1p [dict get $stage m4]
    set nodes [dict create]
    foreach point $points {
        dict set nodes [cellsizer::size::point_key $point] \
            [trip $point [dict get $stage m3] [dict get $stage m4]]
    }
    set diode [cascode_diode $kit $points $design $current $nodes]
    dict set design md [dict get $diode md]

    # follower bias copy, longer or wider than MB by the ratio of the currents
    if {[dict get $design structure] eq "follower"} {
        set wb [dict get $design mb w]
        set lb [dict get $design mb l]
        set ratio [expr {double([dict get $design follower]) / [dict get $design bias]}]
        if {$ratio <= 1.0} {
            dict set design mt [device nmos $wb [cellsizer::size::up [expr {$lb / $ratio}]]]
        } else {
            dict set design mt [device nmos [cellsizer::size::up [expr {$wb * $ratio}]] $lb]
        }
    }

    # The saturation of the mirror and CBUS above vout_lo come first, the
    # calibration floor of CBUS after them. Each stack keeps both devices
    # saturated and one margin between them. Node S is judged in the budget.
    set hard {}
    set soft {}
    set mirror 0.0
    set leak 0.0
    set path 0.0
    foreach bound $bounds {
        set point [dict get $bound point]
        if {[catch {
            set op [operate $point $design $current]
            set side [node $point $design $op $current]
        }]} {
            return [dict create design $design rank -100.0 hard -1.0 soft -1.0 mirror Inf \
                path Inf offset Inf structure [dict get $design structure]]
        }
        set room [expr {min([dict get $op cbus] - [dict get $bound lowest], \
            [dict get $op room7] + [dict get $op room5] - $margin, \
            [dict get $op room7], [dict get $op room5], \
            [dict get $side room8] + [dict get $side room6] - $margin, \
            [dict get $side room8], [dict get $side room6])}]
        set floor [expr {[dict get $op cbus] - [dict get $bound floor]}]
        set mirror [expr {max($mirror, abs([dict get $side mirror]))}]
        set leak [expr {max($leak, abs([dict get $side leak]))}]
        set bias [dict get $biases [cellsizer::size::point_key $point]]
        if {[catch {path_error $point $cell $bias [dict get $op cbus] [dict get $side s]} error]} {
            set error Inf
        }
        set path [expr {max($path, abs($error))}]
        if {$hard eq {} || $room < $hard} {
            set hard $room
        }
        if {$soft eq {} || $floor < $soft} {
            set soft $floor
        }
    }
    set result [dict create design $design rank [rank $hard $soft] hard $hard soft $soft \
        mirror $mirror path $path offset [expr {$mirror + $leak + $path}] \
        structure [dict get $design structure]]
    if {[dict get $design structure] eq "follower"} {
        dict set result follower [dict get $design follower]
    }
    return $result
}

# ---------------------------------------------------------------- sizes entries

# Devices of the sizes file in the order of the schematic
proc cellsizer::comparator::entries {design} {
    set names {MB mb MT mt MC mc MD md MF mf CF cf M7 m7 M8 m7 M5 m5 M6 m5 M1 m1 M2 m2 M3 m3
               M4 m4 MRN mrn MRP mrp MIN min MIP mip MO1N mo1n MO1P mo1p MO2N mo2n MO2P mo2p
               MO3N mo3n MO3P mo3p}
    variable finger_w
    set result {}
    foreach {name key} $names {
        if {[dict exists $design $key]} {
            set device [dict get $design $key]
            if {[dict get $device type] in {nmos pmos} && [dict get $device nf] == 1 &&
                    [dict get $device w] > $finger_w} {
                dict set device nf [expr {int(ceil([dict get $device w] / $finger_w))}]
            }
            lappend result $name $device
        }
    }
    return $result
}

# ---------------------------------------------------------------- node S side

# Node S at the trip point, the M8 and M6 stack on it, the mirror error
# against CBUS and the leakage of the followers into S. Offsets are input
# differences I(CBUS) - I(CREF) at which COUT turns, in nA.
proc cellsizer::comparator::node {point design op current} {
    set vdd [dict get $point vdd]
    set s [trip $point [dict get $design m3] [dict get $design m4]]
    set side [stack $point [dict get $design m7] [dict get $design m5] [dict get $op vsg] \
        [dict get $op vcasp] $s]
    set mirror [expr {1e3 * ([dict get $side current] - [dict get $op current])}]
    set leak [leakage $point $design $s]
    return [dict create s $s room8 [dict get $side room7] room6 [dict get $side room5] \
        mirror $mirror leak $leak offset [expr {-($mirror + $leak)}]]
}

# Calibration path error in nA: the cell with its drain at CBUS against the
# reference unit, the same devices, with its drain at node S
proc cellsizer::comparator::path_error {point cell bias cbus s} {
    set a [cellsizer::unitcell::cell $point $cell $bias calibration $cbus]
    set b [cellsizer::unitcell::cell $point $cell $bias calibration $s]
    return [expr {1e3 * ([dict get $a current] - [dict get $b current])}]
}

# Leakage of the followers into node S in nA, with their gates at S as
# after a reset: M1 from VDD into S, less M2 from S to VSS
proc cellsizer::comparator::leakage {point design s} {
    set vdd [dict get $point vdd]
    set into [value $point [dict get $design m1] id 0 [expr {$vdd - $s}] $s]
    set out  [value $point [dict get $design m2] id 0 $s [expr {$vdd - $s}]]
    return [expr {1e3 * ($into - $out)}]
}

# ---------------------------------------------------------------- timing

# Drain current in uA, none without drain voltage and the leakage of VGS 0
# below it
proc cellsizer::comparator::current {point device vgs vds vsb} {
    if {$vds <= 0} {
        return 0.0
    }
    return [value $point $device id [expr {max(0.0, $vgs)}] $vds $vsb]
}

proc cellsizer::comparator::capacitance {point device quantity vgs vds vsb} {
    return [cellsizer::comparator::value $point $device $quantity [expr {max(0.0, $vgs)}] \
        [expr {max(0.0, $vds)}] [expr {max(0.0, $vsb)}]]
}

# Node capacitances in fF at the reset point of node S (S and X at the
# trip point, Y1 at the far rail of its own stage)
proc cellsizer::comparator::loads {point design op s} {
    set vdd [dict get $point vdd]
    set m3 [dict get $design m3]
    set m4 [dict get $design m4]
    set c_s [expr {[capacitance $point [dict get $design m5] cdd [expr {$vdd - [dict get $op vcasp]}] \
                        [expr {$vdd - $s}] 0] \
                 + [capacitance $point $m3 cgg $s $s 0] \
                 + [capacitance $point $m4 cgg [expr {$vdd - $s}] [expr {$vdd - $s}] 0] \
                 + [capacitance $point [dict get $design mrn] cdd [expr {$vdd - $s}] 0 $s] \
                 + [capacitance $point [dict get $design mrp] cdd $s 0 [expr {$vdd - $s}]]}]
    set c_x [expr {[capacitance $point $m3 cdd $s $s 0] \
                 + [capacitance $point $m4 cdd [expr {$vdd - $s}] [expr {$vdd - $s}] 0] \
                 + [capacitance $point [dict get $design mo1n] cgg $s $s 0] \
                 + [capacitance $point [dict get $design mo1p] cgg [expr {$vdd - $s}] [expr {$vdd - $s}] 0] \
                 + [capacitance $point [dict get $design m1] cgg 0 [expr {$vdd - $s}] $s] \
                 + [capacitance $point [dict get $design m2] cgg 0 $s [expr {$vdd - $s}]] \
                 + [capacitance $point [dict get $design mrn] cdd [expr {$vdd - $s}] 0 $s] \
                 + [capacitance $point [dict get $design mrp] cdd $s 0 [expr {$vdd - $s}]]}]
    set half [expr {$vdd / 2.0}]
    set c_y [expr {[capacitance $point [dict get $design mo1n] cdd $s $half 0] \
                 + [capacitance $point [dict get $design mo1p] cdd [expr {$vdd - $s}] $half 0] \
                 + [capacitance $point [dict get $design mo2n] cgg $half $half 0] \
                 + [capacitance $point [dict get $design mo2p] cgg $half $half 0]}]
    return [list $c_s $c_x $c_y]
}

# Node currents in uA into S, X and Y1 with the reset open
proc cellsizer::comparator::flows {point design s x y difference} {
    set vdd [dict get $point vdd]
    set i_s [expr {$difference \
        + [current $point [dict get $design m1] [expr {$x - $s}] [expr {$vdd - $s}] $s] \
        - [current $point [dict get $design m2] [expr {$s - $x}] $s [expr {$vdd - $s}]]}]
    set i_x [expr {[current $point [dict get $design m4] [expr {$vdd - $s}] [expr {$vdd - $x}] 0] \
                 - [current $point [dict get $design m3] $s $x 0]}]
    set i_y [expr {[current $point [dict get $design mo1p] [expr {$vdd - $x}] [expr {$vdd - $y}] 0] \
                 - [current $point [dict get $design mo1n] $x $y 0]}]
    return [list $i_s $i_x $i_y]
}

# Decision time estimate in ns for a step of the input difference in uA
# (positive when the cell exceeds the reference). While CRST is high the
# difference flows through the reset switch into X, which the inverter
# sinks, so X rests off the trip point and Y1 on the wrong side. After the
# release the difference charges S, the inverter drives X and the first
# output stage Y1, and the decision is taken where Y1 crosses the trip point
# of the second stage. The nodes are stepped by at most a few millivolts.
proc cellsizer::comparator::decision {point design op difference load} {
    variable window
    variable step
    set vdd [dict get $point vdd]
    set rest [trip $point [dict get $design m3] [dict get $design m4]]
    lassign [loads $point $design $op $rest] c_s c_x c_y

    # reset point: the switch carries the difference from S to X
    set tg [expr {[value $point [dict get $design mrn] gds [expr {$vdd - $rest}] 0 $rest] \
                + [value $point [dict get $design mrp] gds $rest 0 [expr {$vdd - $rest}]]}]
    set drop [expr {$difference / $tg}]
    set x [cellsizer::unitcell::root [list apply {{point design difference drop x} {
        set vdd [dict get $point vdd]
        set s [expr {$x + $drop}]
        set i [expr {[cellsizer::comparator::current $point [dict get $design m4] [expr {$vdd - $s}] \
                        [expr {$vdd - $x}] 0] \
                   - [cellsizer::comparator::current $point [dict get $design m3] $s $x 0] + $difference}]
        list [expr {-$i}] {}
    }} $point $design $difference $drop] 1 0.01 [expr {$vdd - 0.01}] 1e-7]
    set s [expr {$x + $drop}]
    set y [cellsizer::unitcell::root [list apply {{point design x y} {
        set vdd [dict get $point vdd]
        set i [expr {[cellsizer::comparator::current $point [dict get $design mo1p] [expr {$vdd - $x}] \
                        [expr {$vdd - $y}] 0] \
                   - [cellsizer::comparator::current $point [dict get $design mo1n] $x $y 0]}]
        list [expr {-$i}] {}
    }} $point $design $x] 1 0.0 $vdd 1e-7]
    set threshold [trip $point [dict get $design mo2n] [dict get $design mo2p]]
    set want [expr {$difference > 0 ? 1 : -1}]
    if {($y - $threshold) * $want > 0} {
        return 0.0
    }

    set time 0.0
    while {$time < $window} {
        lassign [flows $point $design $s $x $y $difference] i_s i_x i_y
        set dt 2.0
        foreach i [list $i_s $i_x $i_y] c [list $c_s $c_x $c_y] {
            if {$i != 0} {
                set dt [expr {min($dt, $step * $c / abs($i))}]
            }
        }
        set s [expr {min($vdd, max(0.0, $s + $i_s * $dt / $c_s))}]
        set x [expr {min($vdd, max(0.0, $x + $i_x * $dt / $c_x))}]
        set y [expr {min($vdd, max(0.0, $y + $i_y * $dt / $c_y))}]
        set time [expr {$time + $dt}]
        if {($y - $threshold) * $want > 0} {
            set time [expr {$time + [outputs $point $design $want $load]}]
            return [expr {min($time, $window + 1)}]
        }
    }
    return [expr {$window + 1}]
}

# Delay in ns of the two output stages after Y1 has crossed, each taken as
# its load charged through half the supply by the one device that drives
# it, with its gate at the rail. COUT drives the load of the targets.
proc cellsizer::comparator::outputs {point design want load} {
    set vdd [dict get $point vdd]
    set half [expr {$vdd / 2.0}]
    set c2 [expr {[capacitance $point [dict get $design mo2n] cdd $vdd $half 0] \
                + [capacitance $point [dict get $design mo2p] cdd $vdd $half 0] \
                + [capacitance $point [dict get $design mo3n] cgg $half $half 0] \
                + [capacitance $point [dict get $design mo3p] cgg $half $half 0]}]
    set c3 [expr {$load + [capacitance $point [dict get $design mo3n] cdd $vdd $half 0] \
                        + [capacitance $point [dict get $design mo3p] cdd $vdd $half 0]}]

    # Y1 rising pulls Y2 down and COUT up, and Y1 falling the other way.
    set first  [expr {$want > 0 ? "mo2n" : "mo2p"}]
    set second [expr {$want > 0 ? "mo3p" : "mo3n"}]
    set i2 [current $point [dict get $design $first] $vdd $half 0]
    set i3 [current $point [dict get $design $second] $vdd $half 0]
    return [expr {$c2 * $half / $i2 + $c3 * $half / $i3}]
}

# Recovery of CBUS after a cell change in ns. During the empty 100 ns CBUS
# rises towards VDD and the mirror gate follows it. With the follower input
# the new cell pulls CBUS down at once, and CF pulls the gate down with it,
# but the charge of the gate must still leave through the follower bias:
# CF carries none of it, because CBUS ends one VGS of MF above the gate, as
# it started. The recovery is that charge, the gate capacitance of both
# mirror sides integrated from the gate's place at the unit current up to
# VDD less the VGS of MF, over the current that MT copies. The diode input
# lowers CBUS with the cell current, from the VSG that its own current
# holds at the end of the gap, about n UT C / gap in subthreshold.
proc cellsizer::comparator::recovery {point design op bus} {
    variable gap
    set vdd [dict get $point vdd]
    set m7 [dict get $design m7]
    set vsg [dict get $op vsg]
    if {[dict get $design structure] eq "follower"} {
        set mf [dict get $design mf]
        set bias [dict get $design follower]
        set ng [expr {$vdd - 0.5}]
        for {set pass 0} {$pass < 4} {incr pass} {
            set ng [expr {$vdd - [gate $point $mf $bias [expr {$vdd - $ng}] $ng]}]
        }
        return [expr {[gate_charge $point $design $op $ng] \
            / [follower_bias $point $design [dict get $op ng]]}]
    }
    set gates [expr {2.0 * [capacitance $point $m7 cgg $vsg [dict get $op vsd7] 0]}]
    set load [expr {$gates + $bus + [capacitance $point [dict get $design m5] cdd \
        [expr {[dict get $op d] - [dict get $op vcasp]}] [dict get $op vsd5] [dict get $op vsd7]]}]
    set empty [expr {0.04 * $load / $gap}]
    set low [gate $point $m7 [expr {max($empty, 1e-4)}] [dict get $op vsd7]]
    return [expr {$load * ($vsg - $low) / [dict get $op current]}]
}

# Current in uA that MT copies from the diode MB with its drain at vd. MT
# may be longer than the tables, and is then read at their longest length
# and scaled by the ratio of the lengths, as a long channel would be. At tt,
# 27 C and 1.8 V this reads 0.57 uA for the 2/16 um copy of 4 uA, against
# 0.62 uA in ngspice and 0.5 uA by the ratio of W/L.
proc cellsizer::comparator::follower_bias {point design vd} {
    set mb [dict get $design mb]
    set mt [dict get $design mt]
    set bias [dict get $design bias]
    set vgs [gate $point $mb $bias 1.0]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [gate $point $mb $bias $vgs]
    }
    set longest [lindex [dict get [cellsizer::unitcell::table $point nmos] l] end]
    if {[dict get $mt l] <= $longest} {
        return [value $point $mt id $vgs $vd 0]
    }
    set probe [dict merge $mt [dict create l $longest]]
    return [expr {[value $point $probe id $vgs $vd 0] * $longest / [dict get $mt l]}]
}

# Charge in fC that the mirror gate gives up from a high gate voltage down
# to its place at the unit current: the gates of both sides at the VSD of
# the operating point, by the trapezoid rule in steps of at most 10 mV
proc cellsizer::comparator::gate_charge {point design op high} {
    set vdd [dict get $point vdd]
    set m7 [dict get $design m7]
    set low [dict get $op ng]
    if {$high <= $low} {
        return 0.0
    }
    set steps [expr {max(1, int(ceil(($high - $low) / 0.01)))}]
    set width [expr {($high - $low) / $steps}]
    set charge 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set gate [expr {$low + $index * $width}]
        set weight [expr {$index == 0 || $index == $steps ? 0.5 : 1.0}]
        set cgg [capacitance $point $m7 cgg [expr {$vdd - $gate}] [dict get $op vsd7] 0]
        set charge [expr {$charge + $weight * 2.0 * $cgg * $width}]
    }
    return $charge
}

# ---------------------------------------------------------------- follower loop

# Small-signal values of the follower loop at one point, in uS and fF. The
# mirror gate VG carries the gates of both sides and is driven by MF at the
# current that MT copies. MT itself is left out, because its long channel
# adds a few fF and a conductance far below that of MF. CBUS carries the
# drain of M5, the gate of MF and the bus of every cell's M3A drain. D7, the
# source of M5, is a pole of its own.
proc cellsizer::comparator::loop_values {point design op bus} {
    set vdd  [dict get $point vdd]
    set vsg  [dict get $op vsg]
    set vsd7 [dict get $op vsd7]
    set ng   [dict get $op ng]
    set cbus [dict get $op cbus]
    set d    [dict get $op d]
    lassign [values $point [dict get $design m7] {gm gds cgg cdd} $vsg $vsd7 0] gm7 gds7 cgg7 cdd7
    set mf [dict get $design mf]
    set vgsf [gate $point $mf [follower_bias $point $design $ng] [expr {$vdd - $ng}] $ng]
    lassign [values $point $mf {gm gmb gds cgg} $vgsf [expr {$vdd - $ng}] $ng] gmf gmbf gdsf cggf
    lassign [values $point [dict get $design m5] {gm gmb gds cgg cdd} \
        [expr {$d - [dict get $op vcasp]}] [expr {$d - $cbus}] [expr {$vdd - $d}]] gm5 gmb5 gds5 cgg5 cdd5
    set g_d [expr {$gm5 + $gmb5 + $gds5}]
    return [dict create gm7 $gm7 gmf $gmf \
        g_gate [expr {$gmf + $gmbf + $gdsf}] c_gate [expr {2.0 * $cgg7}] \
        g_bus [expr {$gds7 * $gds5 / $g_d}] c_bus [expr {$cdd5 + $cggf + $bus}] \
        tau_d [expr {($cdd7 + $cgg5) / $g_d}]]
}

# Loop gain at the angular frequency omega (1e9 rad/s), broken at the gate
# of MF, with CF in fF between CBUS and VG:
#
#     T = gmf (gm7 - s CF (1 + s tau_d)) /
#         ((1 + s tau_d) ((g_gate + s Cg) (g_bus + s Cb) - s^2 CF^2) + s CF gm7)
#
# with Cg and Cb the node capacitances with CF added. Returns {re im}.
proc cellsizer::comparator::loop_gain {loop cf omega} {
    dict with loop {}
    set s [list 0.0 $omega]
    set d [complex add {1.0 0.0} [complex scale $s $tau_d]]
    set cg [expr {$c_gate + $cf}]
    set cb [expr {$c_bus + $cf}]
    set num [complex scale [complex add [list $gm7 0.0] \
        [complex scale [complex mul $s $d] [expr {-$cf}]]] $gmf]
    set nodes [complex mul [complex add [list $g_gate 0.0] [complex scale $s $cg]] \
        [complex add [list $g_bus 0.0] [complex scale $s $cb]]]
    set nodes [complex add $nodes [complex scale [complex mul $s $s] [expr {-$cf * $cf}]]]
    set den [complex add [complex mul $d $nodes] [complex scale $s [expr {$cf * $gm7}]]]
    return [complex div $num $den]
}

# Phase margin in degrees and crossing in MHz of the follower loop with CF
# in fF. The phase is followed up from 100 rad/s in small steps, so that it
# unwraps past 180 degrees. A loop whose gain never reaches 1 has 180.
proc cellsizer::comparator::loop_margin {loop cf} {
    variable scan_steps
    set pi [expr {acos(-1)}]
    set omega 1e-7
    set gain [loop_gain $loop $cf $omega]
    set phase [complex arg $gain]
    if {[complex abs $gain] <= 1.0} {
        return [dict create margin 180.0 crossing 0.0 gain [complex abs $gain]]
    }
    set dc [complex abs $gain]
    set factor [expr {10.0 ** (1.0 / $scan_steps)}]
    while {$omega < 1e3} {
        set next [expr {$omega * $factor}]
        set value [loop_gain $loop $cf $next]
        set turn [expr {[complex arg $value] - [complex arg $gain]}]
        set turn [expr {$turn - 2.0 * $pi * round($turn / (2.0 * $pi))}]
        if {[complex abs $value] <= 1.0} {
            set above [expr {log([complex abs $gain])}]
            set below [expr {log([complex abs $value])}]
            set share [expr {$above / ($above - $below)}]
            set phase [expr {$phase + $share * $turn}]
            set crossing [expr {exp(log($omega) + $share * log($factor))}]
            return [dict create margin [expr {180.0 + $phase * 180.0 / $pi}] \
                crossing [expr {$crossing * 1e3 / (2.0 * $pi)}] gain $dc]
        }
        set phase [expr {$phase + $turn}]
        set gain $value
        set omega $next
    }
    error "the follower loop keeps a gain above 1 up to 160 GHz"
}

# Complex numbers as {re im}
proc cellsizer::comparator::complex {operation a {b {}}} {
    lassign $a ar ai
    switch -- $operation {
        add   { lassign $b br bi; return [list [expr {$ar + $br}] [expr {$ai + $bi}]] }
        mul   { lassign $b br bi; return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]] }
        scale { return [list [expr {$ar * $b}] [expr {$ai * $b}]] }
        div   {
            lassign $b br bi
            set size [expr {$br * $br + $bi * $bi}]
            return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
        }
        abs   { return [expr {hypot($ar, $ai)}] }
        arg   { return [expr {atan2($ai, $ar)}] }
    }
    error "no complex operation '$operation'"
}

# Capacitance in fF of a capacitor device of the kit
proc cellsizer::comparator::plate {kit device} {
    set part [cellsizer::kit::capacitor $kit]
    if {[dict get $device type] ne [dict get $part type]} {
        error "kit [dict get $kit name] has no capacitor '[dict get $device type]'"
    }
    set grow [dict get $part grow]
    return [expr {[dict get $part density] * ([dict get $device w] + $grow) \
        * ([dict get $device l] + $grow) * [dict get $device m]}]
}

# CF of a follower input: the smallest square plate of the ladder that gives
# the follower loop its phase margin at every point, or the largest plate
# where none does. The loop values are taken once a point.
proc cellsizer::comparator::compensate {kit targets design points bus} {
    set current [dict get $targets unit_current]
    set loops {}
    foreach point $points {
        lappend loops [loop_values $point $design [operate $point $design $current] $bus]
    }
    return [plate_for $kit $loops [dict get $targets follower_margin]]
}

proc cellsizer::comparator::plate_for {kit loops want} {
    variable plate_sides
    if {![llength $loops]} {
        error "no loop to size CF for"
    }
    set type [dict get [cellsizer::kit::capacitor $kit] type]
    lassign $plate_sides smallest largest
    for {set side $smallest} {$side <= $largest} {incr side} {
        set cf [device $type $side $side]
        set least 180.0
        foreach loop $loops {
            set least [expr {min($least, [dict get [loop_margin $loop [plate $kit $cf]] margin])}]
        }
        if {$least >= $want} {
            break
        }
    }
    return $cf
}

# ---------------------------------------------------------------- budget

# Every budget line of the comparator at its own worst point, and the rows
# that the proofs hold against the benches. The unit cell and its biases
# give the calibration floor and the path error of CBUS against node S.
proc cellsizer::comparator::budget {kit targets constants design cell floors where} {
    variable reserve
    variable difference
    cellsizer::unitcell::use [dict get $kit name] $where
    set points  [cellsizer::unitcell::points $kit $targets $where]
    set current [dict get $targets unit_current]
    set margin  [dict get $targets margin]
    set vout_lo [dict get $targets vout_lo]
    set biases  [cellsizer::size::biases $points $cell $current]
    set load    [dict get $targets cout_load]
    set bus     [expr {64 * [bus_load $cell]}]
    set entries {}
    set rows {}
    foreach point $points {
        set key [cellsizer::size::point_key $point]
        set floor [expr {[dict get $floors $key] - $margin}]
        set op [operate $point $design $current]
        set side [node $point $design $op $current]
        set cbus [dict get $op cbus]
        set s [dict get $side s]
        set bias [dict get $biases $key]
        set path [path_error $point $cell $bias $cbus $s]
        set positive [decision $point $design $op $difference $load]
        set negative [decision $point $design $op [expr {-$difference}] $load]
        set back [recovery $point $design $op $bus]
        set loop [dict create margin 180.0 crossing 0.0]
        if {[dict exists $design cf]} {
            set loop [loop_margin [loop_values $point $design $op $bus] [plate $kit [dict get $design cf]]]
        }
        lappend entries [dict create point $point loop [dict get $loop margin] \
            cbus_low [expr {$cbus - $vout_lo}] cbus_floor [expr {$cbus - $floor}] \
            room7 [dict get $op room7] room5 [dict get $op room5] \
            stack [expr {[dict get $op room7] + [dict get $op room5]}] \
            s_low [expr {$s - $vout_lo}] s_floor [expr {$s - $floor}] \
            room8 [dict get $side room8] room6 [dict get $side room6] \
            stack_s [expr {[dict get $side room8] + [dict get $side room6]}] \
            mirror [dict get $side mirror] mirror_size [expr {abs([dict get $side mirror])}] \
            leak [dict get $side leak] leak_size [expr {abs([dict get $side leak])}] \
            path $path path_size [expr {abs($path)}] \
            decide [expr {max($positive, $negative)}] recover $back]
        set where [list [dict get $point process] [dict get $point temp] [dict get $point vdd]]
        lappend rows [list cbus {*}$where $cbus V -]
        lappend rows [list node {*}$where $s V -]
        lappend rows [list mirror_error {*}$where [dict get $side mirror] nA -]
        lappend rows [list leakage {*}$where [dict get $side leak] nA -]
        lappend rows [list offset {*}$where [dict get $side offset] nA -]
        lappend rows [list path_error {*}$where $path nA -]
        lappend rows [list decide_pos {*}$where $positive ns -]
        lappend rows [list decide_neg {*}$where $negative ns -]
        lappend rows [list recover {*}$where $back ns -]
        if {[dict exists $design cf]} {
            lappend rows [list loop_margin {*}$where [dict get $loop margin] deg -]
            lappend rows [list loop_crossing {*}$where [dict get $loop crossing] MHz -]
        }
    }

    set lines {}
    foreach {key name limit} {
        cbus_low    "CBUS above vout_lo"                              margin
        cbus_floor  "CBUS above the edge of saturation of M3A"        margin
        stack       "M7 and M5 VSD above their saturation voltages"   margin
        room7       "M7 VSD above its saturation voltage"             {}
        room5       "M5 VSD above its saturation voltage"             {}
        s_low       "node S above vout_lo"                            margin
        s_floor     "node S above the edge of saturation of M3R"      margin
        stack_s     "M8 and M6 VSD above their saturation voltages"   margin
        room8       "M8 VSD above its saturation voltage"             {}
        room6       "M6 VSD above its saturation voltage"             {}
    } {
        set worst [cellsizer::unitcell::least $entries $key]
        lappend lines [cellsizer::size::measure $name [dict get $worst $key] V $limit \
            [expr {$limit eq {} ? "positive" : "min"}] [dict get $worst point]]
    }

    # offset terms, each at its own worst point, and their sum at the point
    # of its largest term
    set total 0.0
    set largest {}
    foreach {key name} {
        mirror "mirror error from the drain difference"
        leak   "follower leakage into node S"
        path   "calibration path, CBUS against node S"
    } {
        set worst [cellsizer::unitcell::greatest $entries ${key}_size]
        lappend lines [cellsizer::size::measure $name [dict get $worst $key] nA {} {} \
            [dict get $worst point]]
        set total [expr {$total + [dict get $worst ${key}_size]}]
        if {$largest eq {} || [dict get $worst ${key}_size] > [dict get $largest size]} {
            set largest [dict create size [dict get $worst ${key}_size] point [dict get $worst point]]
        }
    }
    lappend lines [cellsizer::size::measure "systematic offset, every term at its worst point" \
        $total nA offset max [dict get $largest point]]

    set typical [cellsizer::size::typical]
    set sigma [mirror_sigma $constants $typical [dict get $design m7] $current]
    lappend lines [cellsizer::size::measure "offset sigma of the mirror" $sigma nA offset_sigma max \
        $typical]
    lappend rows [list offset_sigma tt 27 - $sigma nA -]

    set worst [cellsizer::unitcell::greatest $entries decide]
    lappend lines [cellsizer::size::measure "decision time estimate" [dict get $worst decide] ns \
        decide max [dict get $worst point]]

    if {[dict exists $design cf]} {
        set worst [cellsizer::unitcell::least $entries loop]
        lappend lines [cellsizer::size::measure "phase margin of the follower loop" \
            [dict get $worst loop] deg follower_margin min [dict get $worst point]]
    }

    # T from the slowest recovery over every point
    set worst [cellsizer::unitcell::greatest $entries recover]
    lappend lines [cellsizer::size::measure "recovery of CBUS after a cell change" \
        [dict get $worst recover] ns {} {} [dict get $worst point]]
    set settle [expr {max(0.1, 0.1 * ceil($reserve * [dict get $worst recover] / 100.0 - 1e-9))}]
    lappend rows [list settle - - - $settle us -]
    return [dict create lines [cellsizer::size::judge $lines $targets] rows $rows settle $settle]
}

# Drain capacitance in fF that one cell's M3A adds to CBUS
proc cellsizer::comparator::bus_load {cell} {
    set point [cellsizer::size::typical]
    set m3a [dict get $cell m3a]
    return [capacitance $point $m3a cdd 0 0.5 0.5]
}

# One design of the search as text
proc cellsizer::comparator::tried_text {entry} {
    set text [format "mirror L %g um, %.1f um2 a side" [dict get $entry l] [dict get $entry area]]
    if {[dict exists $entry reason]} {
        return "$text: [dict get $entry reason]"
    }
    append text ", [dict get $entry structure] input"
    if {[dict exists $entry follower]} {
        append text [format " at %g uA" [dict get $entry follower]]
    }
    append text [format ": least bound margin %+.3f V, CBUS over the calibration floor %+.3f V,\
        offset %.1f nA (mirror %.1f nA, path %.1f nA)" [dict get $entry hard] [dict get $entry soft] \
        [dict get $entry offset] [dict get $entry mirror] [dict get $entry path]]
    return $text
}
