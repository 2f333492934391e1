# ----------------------------------------------------------------------------
# test_handcases.tcl   cell model and comparator terms against hand values
# ----------------------------------------------------------------------------

lappend auto_path [file join $root cellsizer]
package require cellsizer

# Each device quantity of the hand tables follows one law,
#     c * L^-lambda * exp(alpha VGS - beta VSB) * (p + q VDS),
# which the table joins reproduce exactly: VGS and VSB are joined in log,
# VDS in a line and L in log against log L. Above the saturation voltage gds
# and gdt are joined as reciprocals along VDS, and the laws hold both
# constant along VDS, so that join gives them exactly too. The ss 125 C tables carry a
# current in proportion to VDS, so that every stack solve has a root in its
# bracket. The tt 27 C tables carry a current that does not depend on VDS,
# so that the bias with its mirror has a closed form; their gds and gm are
# columns of their own and not the slopes of that current, to give the
# reset switch a conductance and the mismatch relation a gm/ID of
# 14 e^(-VGS/2).
namespace eval handcases {
    variable folder [file join build tests handcases]
    variable axes {
        l    {0.15 0.5 1 2 4}
        vsb  {0 0.5 1 1.5}
        vds  {0 0.5 1 1.5 2}
        vgs  {0 0.25 0.5 0.75 1 1.25 1.5 1.75 2}
    }

    #                       c        lambda  alpha  beta  p  q
    variable laws [dict create]
    dict set laws ss_125 nmos {
        id                  {0.05     1      5      1     0  1}
        gm                  {0.25     1      5      1     0  1}
        gds                 {0.05     1      5      1     1  0}
        gdt                 {0.05     1      5      1     1  0}
        gmb                 {0.05     1      5      1     0  1}
        vth                 {0.5      0      0      0     1  0}
        vdsat               {0.05     0      1      0.5   1  0.2}
        cgg                 {2       -1      0.2    0     1  0.1}
        cdd                 {0.4      0      0      0.5   1  -0.1}
        isub                {0.0025   1      5      1     0  1}
        gsb                 {0.0001   1      5      1     1  0.5}
    }
    dict set laws ss_125 pmos {
        id                  {0.02     1      5      1     0  1}
        gm                  {0.1      1      5      1     0  1}
        gds                 {0.02     1      5      1     1  0}
        gdt                 {0.02     1      5      1     1  0}
        gmb                 {0.02     1      5      1     0  1}
        vth                 {0.5      0      0      0     1  0}
        vdsat               {0.06     0      1      0.5   1  0.2}
        cgg                 {2.5     -1      0.2    0     1  0.1}
        cdd                 {0.5      0      0      0.5   1  -0.1}
        isub                {0        0      0      0     1  0}
        gsb                 {0        0      0      0     1  0}
    }
    dict set laws tt_27 nmos {
        id                  {0.01     1      5      0     1  0}
        gm                  {0.14     1      4.5    0     1  0}
        gds                 {0.0005   1      5      0     1  0}
        gdt                 {0.0005   1      5      0     1  0}
        gmb                 {0        0      0      0     1  0}
        vth                 {0.5      0      0      0     1  0}
        vdsat               {0.05     0      1      0.5   1  0.2}
        cgg                 {2       -1      0.2    0     1  0.1}
        cdd                 {0.4      0      0      0.5   1  -0.1}
        isub                {0.0005   1      5      0     1  0}
        gsb                 {0.0001   1      5      0     1  -0.4}
    }
    dict set laws tt_27 pmos {
        id                  {0.004    1      5      0     1  0}
        gm                  {0.056    1      4.5    0     1  0}
        gds                 {0.0002   1      5      0     1  0}
        gdt                 {0.0002   1      5      0     1  0}
        gmb                 {0        0      0      0     1  0}
        vth                 {0.5      0      0      0     1  0}
        vdsat               {0.06     0      1      0.5   1  0.2}
        cgg                 {2.5     -1      0.2    0     1  0.1}
        cdd                 {0.5      0      0      0.5   1  -0.1}
        isub                {0        0      0      0     1  0}
        gsb                 {0        0      0      0     1  0}
    }

    variable hot   [dict create process ss temp 125 vdd 1.8]
    variable room  [dict create process tt temp 27 vdd 1.8]
}

# ---------------------------------------------------------------- hand model

proc handcases::law {law l vgs vds vsb} {
    lassign $law c lambda alpha beta p q
    return [expr {$c * double($l) ** (-$lambda) * exp($alpha * $vgs - $beta * $vsb) * ($p + $q * $vds)}]
}

# A quantity of a whole device by hand, with the voltages held at zero or
# above as the tool holds them
proc handcases::hand {point device quantity vgs vds vsb} {
    variable laws
    set corner "[dict get $point process]_[dict get $point temp]"
    set law [dict get $laws $corner [dict get $device type] $quantity]
    set value [law $law [dict get $device l] [expr {max(0.0, $vgs)}] [expr {max(0.0, $vds)}] \
        [expr {max(0.0, $vsb)}]]
    if {$quantity in {vth vdsat}} {
        return $value
    }
    return [expr {[dict get $device w] * $value}]
}

# g_out = gds g / (g + gds + gm + gmb) + gsb (1 - gds / (g + gds + gm + gmb))
proc handcases::stacked {g gm gmb gds gsb} {
    set sum [expr {$g + $gds + $gm + $gmb}]
    return [expr {$gds * $g / $sum + $gsb * (1.0 - $gds / $sum)}]
}

proc handcases::stacked_at {point device g vgs vds vsb} {
    set values {}
    foreach quantity {gm gmb gds gsb} {
        lappend values [hand $point $device $quantity $vgs $vds $vsb]
    }
    return [stacked $g {*}$values]
}

# Widths are held as reals, as the sizing gives them: a current of 16 uA
# over a width of 10 um is 1.6 uA/um and not the 1 of integer division.
proc handcases::device {type w l args} {
    return [dict merge [dict create type $type w [expr {double($w)}] l $l] [dict create {*}$args]]
}

proc handcases::point {process temp vdd} {
    return [dict create process $process temp $temp vdd $vdd]
}

# ---------------------------------------------------------------- checks

proc handcases::close {label got want relative} {
    if {![string is double -strict $got]} {
        error "$label is '$got', not a number"
    }
    if {abs($got - $want) > $relative * abs($want) + 1e-15} {
        error "$label is $got, expected $want within [format %g [expr {$relative * 100}]] %"
    }
}

proc handcases::same {label got want} {
    if {$got ne $want} {
        error "$label is '$got', not '$want'"
    }
}

# ---------------------------------------------------------------- tables

proc handcases::write_tables {} {
    variable folder
    variable axes
    variable laws
    file delete -force $folder
    file mkdir $folder
    dict for {corner types} $laws {
        lassign [split $corner _] process temp
        dict for {type set} $types {
            set lines [list "# cellsizer device table" "# kit      sky130" "# device   $type hand" \
                "# corner   $process" "# temp     $temp" "# width    5" "# delta    0.005"]
            dict for {axis values} $axes {
                lappend lines [format "# %-8s %s" $axis $values]
            }
            lappend lines "# columns  l vsb vds vgs $cellsizer::table::quantities"
            lappend lines "# units    $cellsizer::table::units"
            foreach l [dict get $axes l] {
                foreach vsb [dict get $axes vsb] {
                    foreach vds [dict get $axes vds] {
                        foreach vgs [dict get $axes vgs] {
                            set line [list $l $vsb $vds $vgs]
                            foreach quantity $cellsizer::table::quantities {
                                lappend line [format %.17g [law [dict get $set $quantity] $l $vgs $vds $vsb]]
                            }
                            lappend lines [join $line " "]
                        }
                    }
                }
            }
            test::store [file join $folder ${type}_$corner.tbl] "[join $lines \n]\n"
        }
    }

    # The manifest names the tt 27 C tables alone, so that the budget runs
    # at that point, and the ss 125 C tables are read by name.
    test::store [file join $folder tables.txt] "nmos_tt_27.tbl\npmos_tt_27.tbl\n"
}

proc handcases::use {} {
    variable folder
    cellsizer::unitcell::use sky130 $folder
    set cellsizer::comparator::cache [dict create]
}

handcases::write_tables

# ---------------------------------------------------------------- worst point

test::case "handcases: least and greatest of unequal values in both orders" {
    set a [dict create name a value 2.5]
    set b [dict create name b value -1.0]
    foreach order [list [list $a $b] [list $b $a]] {
        handcases::same "least" [dict get [cellsizer::unitcell::least $order value] name] b
        handcases::same "greatest" [dict get [cellsizer::unitcell::greatest $order value] name] a
        handcases::same "size least" [dict get [cellsizer::size::least $order value] name] b
        handcases::same "size greatest" [dict get [cellsizer::size::greatest $order value] name] a
    }
}

test::case "handcases: equal values give the first entry" {
    set a [dict create name a value 0.3]
    set b [dict create name b value 0.3]
    set c [dict create name c value 0.7]
    handcases::same "least of a b c" [dict get [cellsizer::unitcell::least [list $a $b $c] value] name] a
    handcases::same "least of b a c" [dict get [cellsizer::unitcell::least [list $b $a $c] value] name] b
    handcases::same "greatest of c a" [dict get [cellsizer::unitcell::greatest [list $c $a] value] name] c
    handcases::same "greatest of a b" [dict get [cellsizer::unitcell::greatest [list $a $b] value] name] a
    handcases::same "greatest of b a" [dict get [cellsizer::unitcell::greatest [list $b $a] value] name] b
}

test::case "handcases: an empty list is refused" {
    test::raises "no entries to pick the least value from" {cellsizer::unitcell::least {} value}
    test::raises "no entries to pick the greatest value from" {cellsizer::unitcell::greatest {} value}
}

# ---------------------------------------------------------------- root

# x^3 - 8 rises through 2, exp(-x) - 0.25 falls through ln 4 = 1.3862944
test::case "handcases: root of a rising and a falling function" {
    set rising [list apply {{x} {list [expr {$x ** 3 - 8.0}] [expr {3.0 * $x ** 2}]}}]
    handcases::close "rising with a slope" [cellsizer::unitcell::root $rising 1 0.5 3.0 1e-10] 2.0 1e-9
    set rising [list apply {{x} {list [expr {$x ** 3 - 8.0}] {}}}]
    handcases::close "rising, bisection" [cellsizer::unitcell::root $rising 1 0.5 3.0 1e-10] 2.0 1e-9
    set falling [list apply {{x} {list [expr {exp(-$x) - 0.25}] [expr {-exp(-$x)}]}}]
    handcases::close "falling with a slope" [cellsizer::unitcell::root $falling -1 0.0 3.0 1e-10] \
        1.3862944 1e-7
    set falling [list apply {{x} {list [expr {0.75 - $x / 4.0}] {}}}]
    handcases::close "falling, bisection" [cellsizer::unitcell::root $falling -1 0.0 5.0 1e-10] 3.0 1e-9
}

test::case "handcases: a root at either bound is found there" {
    set rising [list apply {{x} {list [expr {$x - 4.0}] 1.0}}]
    handcases::close "upper bound" [cellsizer::unitcell::root $rising 1 0.0 4.0 1e-8] 4.0 1e-7
    set falling [list apply {{x} {list [expr {1.5 - $x}] -1.0}}]
    handcases::close "lower bound" [cellsizer::unitcell::root $falling -1 1.5 3.0 1e-8] 1.5 1e-7
}

test::case "handcases: no root in the bracket is refused" {
    set rising [list apply {{x} {list [expr {$x - 4.01}] 1.0}}]
    test::raises "no root between 0 and 4" {cellsizer::unitcell::root $rising 1 0.0 4.0 1e-8}
    set rising [list apply {{x} {list [expr {$x + 0.01}] {}}}]
    test::raises "no root between 0 and 4" {cellsizer::unitcell::root $rising 1 0.0 4.0 1e-8}
    set falling [list apply {{x} {list [expr {3.0 - $x}] -1.0}}]
    test::raises "no root between 0 and 2" {cellsizer::unitcell::root $falling -1 0.0 2.0 1e-8}
    set falling [list apply {{x} {list [expr {-0.5 - $x}] -1.0}}]
    test::raises "no root between 0 and 2" {cellsizer::unitcell::root $falling -1 0.0 2.0 1e-8}
}

# ---------------------------------------------------------------- stack level

# gm 100, gmb 20, gds 2, gsb 0.5 uS over 1 uS: sum 123 uS,
# 2 * 1 / 123 + 0.5 * 121 / 123 = 0.5081301 uS
test::case "handcases: output conductance of a stacked device by hand" {
    set device [dict create gm 100.0 gmb 20.0 gds 2.0 gsb 0.5]
    handcases::close "g" [cellsizer::unitcell::level 1.0 $device] 0.50813008 1e-7
    handcases::close "g" [cellsizer::unitcell::level 1.0 $device] [expr {(2.0 + 0.5 * 121.0) / 123.0}] 1e-12

    # gds and gsb swapped: sum 121.5 uS, (0.5 + 2 * 121) / 121.5 = 1.9958848 uS
    set device [dict create gm 100.0 gmb 20.0 gds 0.5 gsb 2.0]
    handcases::close "swapped gds and gsb" [cellsizer::unitcell::level 1.0 $device] 1.9958848 1e-7

    # g below and gds swapped: 1 * 2 / 123 + 0.5 * 122 / 123 = 0.5121951 uS
    set device [dict create gm 100.0 gmb 20.0 gds 1.0 gsb 0.5]
    handcases::close "swapped g and gds" [cellsizer::unitcell::level 2.0 $device] 0.51219512 1e-7

    # gm and gmb apart: 2 / (1 + 2 + 10 + 40) = 0.0377358 uS
    set device [dict create gm 10.0 gmb 40.0 gds 2.0 gsb 0.0]
    handcases::close "gm and gmb" [cellsizer::unitcell::level 1.0 $device] [expr {2.0 / 53.0}] 1e-12
}

# ---------------------------------------------------------------- device values

# M1 10/2 um at ss, 125 C with VGS 1 V, VDS 0.3 V, VSB 0.2 V:
# ID = 10 * 0.05 / 2 * e^4.8 * 0.3 = 9.11328 uA, of which 5 % leaves as ISUB
test::case "handcases: device values on the hand tables" {
    handcases::use
    set point $handcases::hot
    set m1 [handcases::device nmos 10 2]
    lassign [cellsizer::unitcell::values $point $m1 {id gm gds gmb gsb vth vdsat} 1.0 0.3 0.2] \
        id gm gds gmb gsb vth vdsat
    handcases::close "ID" $id 9.113282 1e-6
    handcases::close "ID" $id [expr {0.25 * exp(4.8) * 0.3}] 1e-9
    handcases::close "gm" $gm [expr {5.0 * 0.25 * exp(4.8) * 0.3}] 1e-9
    handcases::close "gds" $gds [expr {0.25 * exp(4.8)}] 1e-9
    handcases::close "gmb" $gmb [expr {0.25 * exp(4.8) * 0.3}] 1e-9
    handcases::close "gsb" $gsb [expr {10 * 0.0001 / 2 * exp(4.8) * (1 + 0.5 * 0.3)}] 1e-9

    # VTH and VDSAT are not scaled by the width
    handcases::close "VTH" $vth 0.5 1e-12
    handcases::close "VDSAT" $vdsat [expr {0.05 * exp(1.0 - 0.1) * (1 + 0.2 * 0.3)}] 1e-9
    handcases::close "drain" [cellsizer::unitcell::drain $point $m1 1.0 0.3 0.2] 9.113282 1e-6

    set channel [cellsizer::unitcell::channel $point $m1 1.0 0.3 0.2]
    handcases::close "channel current" [dict get $channel current] [expr {0.95 * 9.113282}] 1e-6
    handcases::close "substrate current" [dict get $channel sub] [expr {0.05 * 9.113282}] 1e-6
    handcases::close "channel gmb" [dict get $channel gmb] 9.113282 1e-6

    # a negative VDS is read at zero, where this law carries no current
    handcases::close "ID at VDS below zero" [cellsizer::unitcell::drain $point $m1 1.0 -0.2 0.2] 0.0 0
}

# ---------------------------------------------------------------- channel solve

# M1 10/2 um at VBN 1 V and M2 4/0.5 um with V2 0.6 V. For V1 0.3 V the
# channel currents agree where
#     10/2 e^5 0.3 = 4/0.5 e^(5 (VCAS - 0.3) - 0.3) 0.3,
# so VCAS = 0.3 + (ln(5 e^5 0.3 / (8 0.3)) + 0.3) / 5 = 1.2659993 V, and M1
# carries 0.25 e^5 0.3 = 11.13099 uA.
namespace eval handcases {
    variable m1    [device nmos 10 2]
    variable m2    [device nmos 4 0.5]
    variable vbn   1.0
    variable vcas  [expr {0.3 + (log(5.0 * exp(5.0) * 0.3 / (8.0 * 0.3)) + 0.3) / 5.0}]
    variable id1   [expr {0.25 * exp(5.0) * 0.3}]
}

test::case "handcases: V1 where M1 and M2 carry equal channel current" {
    handcases::use
    set point $handcases::hot
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2]
    handcases::close "VCAS" $handcases::vcas 1.2659993 1e-7
    set below [cellsizer::unitcell::lower $point $cell 1.0 $handcases::vcas 0.6]
    handcases::close "V1" [dict get $below v1] 0.3 1e-6
    handcases::close "M1 current" [dict get $below current] [expr {0.95 * 11.13099}] 1e-5
    handcases::close "M2 substrate current" [dict get $below sub] [expr {0.05 * 11.13099}] 1e-5

    # conductance into V2: M2 over M1, whose gds and gsb add
    set vgs2 [expr {$handcases::vcas - 0.3}]
    set g1 [expr {[handcases::hand $point $handcases::m1 gds 1.0 0.3 0] +
                  [handcases::hand $point $handcases::m1 gsb 1.0 0.3 0]}]
    set want [handcases::stacked_at $point $handcases::m2 $g1 $vgs2 0.3 0.3]
    handcases::close "g into V2" [dict get $below g] $want 1e-5
}

# M4 1.7/0.5 um with its gate at VDD 1.8 V carries the channel current of M1
# and the substrate current of M2, 11.13099 / 0.95 uA in all, at V2 0.6 V
# where 1.7 * 0.1 e^(5 * 1.2 - 0.6) (VOUT - 0.6) = 11.13099 / 0.95, so
# VOUT = 0.6 + 11.13099 / (0.95 * 0.17 * e^5.4) = 0.9112941 V.
test::case "handcases: the plain cascode cell at a hand output voltage" {
    handcases::use
    set point $handcases::hot
    set m4 [handcases::device nmos 1.7 0.5]
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2 m4 $m4 m3a $m4]
    set bias [dict create vbn 1.0 vcas $handcases::vcas]
    set id4 [expr {$handcases::id1 / 0.95}]
    set vout [expr {0.6 + $id4 / (0.17 * exp(5.4))}]
    handcases::close "VOUT" $vout 0.9112941 1e-6
    set result [cellsizer::unitcell::cell $point $cell $bias normal $vout]
    handcases::close "V1" [dict get $result v1] 0.3 1e-6
    handcases::close "V2" [dict get $result v2] 0.6 1e-6
    handcases::close "current" [dict get $result current] [expr {$handcases::id1 + 0.05 * $id4}] 1e-5

    # rout = 1 / g of M4 over M2 over M1
    set g1 [expr {[handcases::hand $point $handcases::m1 gds 1.0 0.3 0] +
                  [handcases::hand $point $handcases::m1 gsb 1.0 0.3 0]}]
    set g2 [handcases::stacked_at $point $handcases::m2 $g1 [expr {$handcases::vcas - 0.3}] 0.3 0.3]
    set g4 [handcases::stacked_at $point $m4 $g2 1.2 [expr {$vout - 0.6}] 0.6]
    handcases::close "rout" [dict get $result rout] [expr {1.0 / $g4}] 1e-5
    handcases::close "VOUT returned" [dict get $result vout] $vout 1e-12
}

# M3A 1.2/0.5 um takes V2 to 0.6 V at VOUT = 0.6 + 11.13099 / (0.95 * 0.12 e^5.4)
test::case "handcases: calibration mode takes M3A, normal mode M4" {
    handcases::use
    set point $handcases::hot
    set m4 [handcases::device nmos 1.7 0.5]
    set m3a [handcases::device nmos 1.2 0.5]
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2 m4 $m4 m3a $m3a]
    set bias [dict create vbn 1.0 vcas $handcases::vcas]
    set id4 [expr {$handcases::id1 / 0.95}]
    set vout [expr {0.6 + $id4 / (0.12 * exp(5.4))}]
    set result [cellsizer::unitcell::cell $point $cell $bias calibration $vout]
    handcases::close "V2 in calibration" [dict get $result v2] 0.6 1e-6
    handcases::close "current in calibration" [dict get $result current] \
        [expr {$handcases::id1 + 0.05 * $id4}] 1e-5
    set normal [cellsizer::unitcell::cell $point $cell $bias normal $vout]
    if {abs([dict get $normal v2] - 0.6) < 0.01} {
        error "normal mode gives V2 [dict get $normal v2] V, as M3A would"
    }
    test::raises "no cell mode 'spare'" {cellsizer::unitcell::cell $point $cell $bias spare $vout}
}

# ---------------------------------------------------------------- bias

# A 2/1 um diode at 0.8 V carries 2 * 0.05 e^4 0.8 = 4.367852 uA.
# Two in series with 0.2 V between them: 0.2 e^(6 * 0.2) = VGS - 0.2, so
# VGS = 0.2 (1 + e^1.2) = 0.8640234 V at 0.1 e^(5 VGS) 0.2 uA.
test::case "handcases: gate voltage of a diode and of two in series" {
    handcases::use
    set point $handcases::hot
    set diode [handcases::device nmos 2 1]
    set current [expr {0.1 * exp(4.0) * 0.8}]
    handcases::close "current" $current 4.367852 1e-6
    handcases::close "VGS of one" [cellsizer::unitcell::diode $point $diode $current] 0.8 1e-6
    set vgs [expr {0.2 * (1.0 + exp(1.2))}]
    handcases::close "VGS" $vgs 0.8640234 1e-6
    set current [expr {0.1 * exp(5.0 * $vgs) * 0.2}]
    dict set diode stack 2
    handcases::close "VGS of two" [cellsizer::unitcell::diode $point $diode $current] $vgs 1e-6
}

# The reference unit at VBN 1 V with V1 0.3 V carries 11.13099 uA. Its M2
# sees VDS 0.7 V, so VCAS = 0.3 + (ln(5 e^5 0.3 / (8 0.7)) + 0.3) / 5
# = 1.0965397 V, and a 1 um VCAS diode of width
# 11.13099 / (0.05 e^(5 VCAS) VCAS) gives it.
test::case "handcases: VBN, VCAS and V1 of the bias without its mirror" {
    handcases::use
    set point [handcases::point ss 125 0]
    set vcas [expr {0.3 + (log(5.0 * exp(5.0) * 0.3 / (8.0 * 0.7)) + 0.3) / 5.0}]
    handcases::close "VCAS" $vcas 1.0965397 1e-6
    set w [expr {$handcases::id1 / (0.05 * exp(5.0 * $vcas) * $vcas)}]
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2 mcas [handcases::device nmos $w 1]]
    set bias [cellsizer::unitcell::bias $point $cell $handcases::id1]
    handcases::close "VBN" [dict get $bias vbn] 1.0 1e-6
    handcases::close "VCAS" [dict get $bias vcas] $vcas 1e-6
    handcases::close "V1" [dict get $bias v1] 0.3 1e-6
}

# On the tt 27 C tables the current does not depend on VDS. M1 2.3/2 um
# takes VBN = ln(16 * 2 / 0.023) / 5 = 1.4475994 V for 16 uA. The copy unit
# carries the channel current of M1, 0.95 * 16 = 15.2 uA, which the mirror
# copies exactly, so the 1/1 um diode sits at ln(1520) / 5 = 1.4652931 V
# (ln(1600) / 5 = 1.4755518 V without the mirror), and
# V1 = VCAS - VBN + ln(0.88 * 2 / (0.5 * 2.3)) / 5.
namespace eval handcases {
    variable plain [dict create m1 [device nmos 2.3 2] m2 [device nmos 0.88 0.5] \
        mcas [device nmos 1 1 stack 1] mp [device pmos 10 1]]
}

test::case "handcases: the bias mirror feeds the VCAS diode with the copy current" {
    handcases::use
    set vbn [expr {log(16 * 2 / 0.023) / 5.0}]
    set step [expr {log(0.88 * 2 / (0.5 * 2.3)) / 5.0}]
    handcases::close "VBN" $vbn 1.4475994 1e-6
    foreach {vdd vcas} [list 1.8 [expr {log(1520.0) / 5.0}] 0 [expr {log(1600.0) / 5.0}]] {
        set bias [cellsizer::unitcell::bias [handcases::point tt 27 $vdd] $handcases::plain 16.0]
        handcases::close "VBN at $vdd V" [dict get $bias vbn] $vbn 1e-6
        handcases::close "VCAS at $vdd V" [dict get $bias vcas] $vcas 1e-6
        handcases::close "V1 at $vdd V" [dict get $bias v1] [expr {$vcas - $vbn + $step}] 1e-5
    }
}

# ---------------------------------------------------------------- points

test::case "handcases: the typical point leads the thermal points" {
    set points [list [handcases::point tt 27 1.62] [handcases::point tt 27 1.98] \
        [handcases::point ss 125 1.62] [handcases::point ss 125 1.98]]
    set labels [lmap point [cellsizer::size::thermal $points] {cellsizer::unitcell::label $point}]
    handcases::same "labels" $labels {{tt, 27 C} {tt, 27 C, 1.62 V} {ss, 125 C, 1.62 V}}
    handcases::same "key" [cellsizer::size::point_key [handcases::point ss -40 1.98]] "ss -40 1.98"
}

# ---------------------------------------------------------------- rounding and units

test::case "handcases: widths are rounded up to the step" {
    foreach {value step want} {
        1.234   0.01  1.24
        1.23    0.01  1.23
        0.001   0.01  0.01
        2.0     0.25  2.0
        2.01    0.25  2.25
        7.3     2     8.0
    } {
        handcases::close "up $value by $step" [cellsizer::size::up $value $step] $want 1e-12
    }
    handcases::close "up by the default step" [cellsizer::size::up 3.141] 3.15 1e-12
}

# 13.65 um on 5 um gives 3 units of 4.55 um, 10.001 um in two halves gives
# 2 x 1 units of up(5.0005) = 5.01 um, and 1 um is one unit of its own.
test::case "handcases: devices drawn as units near the width of the tables" {
    foreach {w reference parts width count} {
        13.65   5  1  13.65  3
        20      5  2  20.0   2
        10.001  5  1  10.02  2
        10.001  5  2  10.02  1
        1.0     5  1  1.0    1
        7.4     5  1  7.4    1
        7.6     5  1  7.6    2
    } {
        set device [cellsizer::size::units [handcases::device nmos $w 1] $reference $parts]
        handcases::close "$w um in $parts parts: width" [dict get $device w] $width 1e-12
        handcases::same "$w um in $parts parts: units" [dict get $device m] $count
        handcases::same "$w um in $parts parts: length" [dict get $device l] 1
    }
}

# M1 of 20 um in two halves of 2 units of 5 um, M2 of 7 um in one unit
test::case "handcases: the cell split into units" {
    set cell [dict create m1 [handcases::device nmos 20 2] m2 [handcases::device nmos 7 0.5] \
        m4 [handcases::device nmos 13.65 0.15] m3a [handcases::device nmos 4.4 0.15] \
        mcas [handcases::device nmos 12 1 stack 2] mp [handcases::device pmos 30 1]]
    set split [cellsizer::size::split_cell $cell 5]
    foreach {key width count} {m1 20.0 2 m2 7.0 1 m4 13.65 3 m3a 4.4 1 mcas 12.0 2 mp 30.0 6} {
        handcases::close "$key width" [dict get $split $key w] $width 1e-12
        handcases::same "$key units" [dict get $split $key m] $count
    }
    handcases::same "diode stack" [dict get $split mcas stack] 2
}

# The mirror leg copies 4 of 16 uA, a quarter of a 10 um mirror of 2 units;
# the decoupling is 4 units of M1 (20 um over 2 x 2 units); the logic takes
# the narrowest devices and a PMOS twice as wide.
test::case "handcases: the segment devices beside the cell" {
    set kit [cellsizer::kit::load sky130]
    set targets [dict create bias_current 4 reference 16]
    set cell [dict create m1 [dict create type nmos w 20.0 l 2.5 m 2] \
        mp [dict create type pmos w 10.0 l 1 m 2]]
    set cell [cellsizer::size::segment $kit $targets $cell]
    handcases::close "MP3 width" [dict get $cell mp3 w] 2.5 1e-12
    handcases::same "MP3 units" [dict get $cell mp3 m] 1
    handcases::close "decap width" [dict get $cell decap w] 20.0 1e-12
    handcases::same "decap length" [dict get $cell decap l] 2.5
    handcases::same "decap units" [dict get $cell decap m] 4
    foreach {key type w l} {ln nmos 0.42 0.15 lp pmos 0.84 0.15 kn nmos 0.42 1.0 kp pmos 0.42 1.0} {
        handcases::same "$key type" [dict get $cell $key type] $type
        handcases::close "$key width" [dict get $cell $key w] $w 1e-12
        handcases::close "$key length" [dict get $cell $key l] $l 1e-12
    }
}

# ---------------------------------------------------------------- headroom

test::case "handcases: a ladder of values in equal ratios" {
    set ladder [cellsizer::size::ladder 1.0 100.0 3]
    foreach got $ladder want {1.0 10.0 100.0} {
        handcases::close "ladder 1 to 100" $got $want 1e-12
    }
    set ladder [cellsizer::size::ladder 2.0 16.0 4]
    foreach got $ladder want {2.0 4.0 8.0 16.0} {
        handcases::close "ladder 2 to 16" $got $want 1e-12
    }
}

# VCAS 0.5, 0.7 and 0.8 V at 1, 10 and 100 uA/um, joined in log density
test::case "handcases: VCAS joined in log density, held at the ends" {
    set densities {1.0 10.0 100.0}
    set row {0.5 0.7 0.8}
    foreach {density want} [list 1.0 0.5 [expr {sqrt(10.0)}] 0.6 10.0 0.7 \
            [expr {10.0 * sqrt(10.0)}] 0.75 100.0 0.8 0.1 0.5 1000.0 0.8 2.0 [expr {0.5 + 0.2 * log10(2.0)}]] {
        handcases::close "VCAS at $density" [cellsizer::size::vcas_at $densities $row $density] $want 1e-12
    }
}

# windows 0.20 to 0.40 V and 0.25 to 0.35 V: V1 0.30 V leaves 0.05 V in the
# second, V1 0.36 V is 0.01 V past its top
test::case "handcases: the least margin in the V1 window, in both orders" {
    set a [dict create point [handcases::point ss -40 1.62] low 0.20 high 0.40]
    set b [dict create point [handcases::point ss 125 1.62] low 0.25 high 0.35]
    foreach {windows v1s process margin side} [list \
            [list $a $b] {0.30 0.30} 125 0.05 high \
            [list $b $a] {0.30 0.30} 125 0.05 high \
            [list $a $b] {0.22 0.30} -40 0.02 low \
            [list $b $a] {0.30 0.22} -40 0.02 low \
            [list $a $b] {0.30 0.36} 125 -0.01 high \
            [list $b $a] {0.26 0.30} 125 0.01 low] {
        set worst [cellsizer::size::judge_window $windows $v1s]
        handcases::close "margin at $v1s" [dict get $worst margin] $margin 1e-9
        handcases::same "process at $v1s" [dict get $worst point process] ss
        handcases::same "temp at $v1s" [dict get $worst point temp] $process
        handcases::same "side at $v1s" [dict get $worst side] $side
    }
    set worst [dict create point [handcases::point ss 125 1.62] margin -0.005]
    handcases::same "text" [cellsizer::size::window_text $worst 0.01] \
        "the V1 window is shut by 0.015 V at ss, 125 C, 1.62 V, with a reserve of 0.01 V"
    handcases::same "text without a reserve" [cellsizer::size::window_text $worst] \
        "the V1 window is shut by 0.005 V at ss, 125 C, 1.62 V"
}

# VCAS rises 0.1 V a decade from 0.1 V at 1 uA/um, so V1 = VCAS - VGS2 sits
# in the middle of a 0.25 to 0.45 V window at 100 uA/um. At 20 uA/um V1 is
# 0.05 + 0.2 + 0.1 log10 2 = 0.2801030 V.
test::case "handcases: the diode density that centres V1" {
    set densities [cellsizer::size::ladder 1.0 1000.0 7]
    set row [lmap density $densities {expr {0.1 + 0.1 * log10($density)}}]
    set window [dict create point [handcases::point ss 125 1.62] low 0.25 high 0.45 vgs2 -0.05]
    set fit [cellsizer::size::fit [list $window] $densities [list $row] 20.0]
    handcases::close "margin at 20 uA/um" [dict get $fit margin] 0.0301030 1e-6
    handcases::same "side at 20 uA/um" [dict get $fit side] low
    handcases::close "V1 at 20 uA/um" [dict get $fit v1] 0.2801030 1e-6
    set best [cellsizer::size::centre [list $window] $densities [list $row]]
    handcases::close "density" [dict get $best density] 100.0 1e-6
    handcases::close "margin" [dict get $best margin] 0.1 1e-6
}

# M1 at 0.8 uA/um, L 2 um and V1 0.3 V: 0.025 e^(5 VGS1) 0.3 = 0.8, so
# VGS1 = 0.9339417 V, VDSAT1 = 0.05 e^VGS1 1.06 = 0.1348595 V. M2 of 4/0.5 um
# at 2 uA/um, VSB 0.3 V, VDS 0.38 V: 0.1 e^(5 VGS2 - 0.3) 0.38 = 2, so
# VGS2 = 0.8526633 V, VDSAT2 = 0.05 e^(VGS2 - 0.15) 1.076 = 0.1086288 V.
test::case "handcases: the V1 window of M1 and M2 by hand" {
    handcases::use
    set targets [dict create margin 0.05 vout_lo 0.7 switch_drop 0.02 unit_current 8]
    set windows [cellsizer::size::windows $targets [list $handcases::hot] 2 0.8 $handcases::m2 {0.3}]
    set window [lindex $windows 0]
    handcases::close "VGS1" [dict get $window vgs1] 0.9339417 1e-6
    handcases::close "VGS2" [dict get $window vgs2] 0.8526633 1e-6
    handcases::close "low" [dict get $window low] [expr {0.1348595 + 0.05}] 1e-6
    handcases::close "high" [dict get $window high] [expr {0.68 - 0.1086288 - 0.05}] 1e-6
}

# The switch at L 0.15 um, V2 0.68 V, 0.02 V across it and its gate at VDD
# carries 0.05 / 0.15 e^(5 (VDD - 0.68) - 0.68) 0.02 uA/um, 0.3713407 at
# 1.62 V, so it is up(1.01 * 16 / 0.3713407) = 43.52 um wide.
test::case "handcases: the switch sized at its weakest point, in both orders" {
    handcases::use
    set kit [cellsizer::kit::load sky130]
    set targets [dict create unit_current 16 switch_drop 0.02 vout_lo 0.7]
    set low [handcases::point ss 125 1.62]
    set high [handcases::point ss 125 1.98]
    foreach points [list [list $low $high] [list $high $low]] {
        set switch [cellsizer::size::switches $kit $targets $points]
        handcases::close "width" [dict get $switch device w] 43.52 1e-12
        handcases::close "length" [dict get $switch device l] 0.15 1e-12
        handcases::close "point" [dict get $switch point vdd] 1.62 1e-12
    }
}

# At L 1 um the top of the table carries 0.01 e^10 = 220.26 uA/um, of which
# 80 % is 176.21 uA/um, or half of that for two in series.
test::case "handcases: the densities of the VCAS diode ladder" {
    handcases::use
    set points [list [handcases::point tt 27 1.62] [handcases::point tt 27 1.98]]
    handcases::close "top by the table" [cellsizer::size::top_density $points 1 100.0 0.42] 176.21173 1e-6
    handcases::close "top of two" [cellsizer::size::top_density $points 1 100.0 0.42 2] \
        [expr {176.21173 / 2}] 1e-6
    handcases::close "top by the width" [cellsizer::size::top_density $points 1 16.0 0.42] \
        [expr {16.0 / 0.42}] 1e-12

    # A 16 uA diode of width 16 / d at L 1 um sits at VGS = ln(d / 0.01) / 5.
    lassign [cellsizer::size::diode_table $points {1 1} 16.0 0.42] densities rows
    handcases::same "count" [llength $densities] 25
    handcases::close "first density" [lindex $densities 0] 0.16 1e-12
    handcases::close "last density" [lindex $densities end] [expr {16.0 / 0.42}] 1e-12
    foreach row $rows {
        foreach index {0 12 24} {
            set density [lindex $densities $index]
            handcases::close "VGS at $density" [lindex $row $index] [expr {log($density / 0.01) / 5.0}] 1e-6
        }
    }
}

# ---------------------------------------------------------------- matching

# (1e-4 + 4 * 25e-6 / 0.04) / (2 * 1e-4) = 13 um2 at 1 % and 0.2 V;
# (1e-4 + 4 * 25e-6 / 0.0625) / (2 * 25e-6) = 34 um2 at 0.5 % and 0.25 V
test::case "handcases: gate area of M1 from the mismatch relation" {
    set constants [dict create devices [dict create nmos [dict create a_vt 5e-3 a_beta 1e-2]]]
    handcases::close "area at 1 %" [cellsizer::size::area $constants [dict create sigma 1.0] 0.2] 13.0 1e-9
    handcases::close "area at 0.5 %" [cellsizer::size::area $constants [dict create sigma 0.5] 0.25] 34.0 1e-9
    set constants [dict create devices [dict create nmos [dict create a_vt 0.0 a_beta 2e-2]]]
    handcases::close "current factor alone" [cellsizer::size::area $constants [dict create sigma 1.0] 0.2] \
        2.0 1e-9
}

# On the tt 27 C tables gm/ID = 14 e^(-VGS/2). At 1 uA/um and L 2 um,
# VGS = ln(200) / 5 = 1.0596635 V and 2 ID / gm = e^(VGS/2) / 7 = 0.2426638 V.
test::case "handcases: the overdrive of the mismatch relation is 2 ID / gm" {
    handcases::use
    handcases::close "overdrive" [cellsizer::size::overdrive_at [handcases::point tt 27 0] 2 1.0 0.3] \
        0.2426638 1e-6
}

# At an overdrive of 2/7 V, gm/ID is 7, VGS = 2 ln 2 and the density is
# 0.01 / L * 2^10 uA/um, so 16 uA take a gate area of 1.5625 L^2 um2.
test::case "handcases: the length of M1 for a gate area" {
    handcases::use
    set targets [dict create unit_current 16]
    set overdrive [expr {2.0 / 7.0}]
    foreach {area want} {1.5625 1.0 6.25 2.0 0.390625 0.5} {
        lassign [cellsizer::size::length_for_area $targets {0.15 4} $overdrive 0.3 $area] l short
        handcases::close "L for $area um2" $l $want 2e-4
        handcases::close "shortfall for $area um2" $short 0 0
    }
    lassign [cellsizer::size::length_for_area $targets {0.15 4} $overdrive 0.3 30.0] l short
    handcases::same "L past the longest" $l {}
    handcases::close "shortfall past the longest" $short 5.0 1e-9
    lassign [cellsizer::size::length_for_area $targets {0.15 4} $overdrive 0.3 0.03] l short
    handcases::close "L below the shortest" $l 0.15 1e-12
}

# ---------------------------------------------------------------- mirror and latch

# The PMOS mirror at gm/ID 7 and L 1 um sits at VSG 2 ln 2 with 0.004 * 2^10
# = 4.096 uA/um, so it is up(16 / 4.096) = 3.91 um wide. There it carries
# 16 / 3.91 uA/um at VSG = ln(16 / 3.91 / 0.004) / 5 = 1.3861025 V, VDSAT is
# 0.06 e^VSG (1 + 0.2 VSD), and the margin VSD - VDSAT - 0.05 V is least at
# 1.62 V: 0.3954927 V with VCAS at 0.9 V and -0.0805119 V at 1.4 V.
test::case "handcases: the bias mirror at its least margin, and refused past it" {
    handcases::use
    set targets [dict create reference 16 margin 0.05 cascode_gmid 7]
    set low [handcases::point tt 27 1.62]
    set high [handcases::point tt 27 1.98]
    set vsg [expr {log(16 / 3.91 / 0.004) / 5.0}]
    handcases::close "VSG" $vsg 1.3861025 1e-7
    foreach {vcas margin device} {0.9 0.3954927 1 1.4 -0.0805119 0} {
        set vsd [expr {1.62 - $vcas}]
        handcases::close "margin by hand" [expr {$vsd - 0.06 * exp($vsg) * (1 + 0.2 * $vsd) - 0.05}] $margin 1e-6
        set biases [dict create]
        foreach point [list $low $high] {
            dict set biases [cellsizer::size::point_key $point] [dict create vcas $vcas]
        }
        foreach points [list [list $low $high] [list $high $low]] {
            set mirror [cellsizer::size::mirror $points $biases $targets {0.5 1 2}]
            handcases::close "margin at VCAS $vcas V" [dict get $mirror worst margin] $margin 1e-6
            handcases::close "VSG at VCAS $vcas V" [dict get $mirror worst vsg] $vsg 1e-6
            handcases::close "worst point at VCAS $vcas V" [dict get $mirror worst point vdd] 1.62 1e-12
            if {$device} {
                handcases::close "width" [dict get $mirror device w] 3.91 1e-9
                handcases::close "length" [dict get $mirror device l] 1 1e-12
                handcases::same "type" [dict get $mirror device type] pmos
            } else {
                handcases::same "device at VCAS $vcas V" [dict get $mirror device] {}
            }
        }
    }
}

# The switch 4/0.15 um loads the latch with 1.2 * 1.002 e^(0.2 (VDD - 0.68))
# fF, 1.4510966 fF at 1.62 V, and a 1 um PMOS of L 0.15 um drives
# 0.004 / 0.15 e^(5 VDD) uA, 87.852482 uA at 1.62 V. Within 5 ps the PMOS is
# 1.4510966 * 1.62 / (0.005 * 87.852482) = 5.3516451 um, so 5.36 um. The
# NMOS pulls 0.01 / L e^(5 VDD) uA a um, so at skew s it is
# 5.36 * (0.004 / 0.15) L / (s 0.01) um: 1.072 um at L 0.15 um and skew 2.
test::case "handcases: the latch output stage by hand" {
    handcases::use
    set kit [cellsizer::kit::load sky130]
    set switch [handcases::device nmos 4 0.15]
    set low [handcases::point tt 27 1.62]
    set high [handcases::point tt 27 1.98]
    foreach {skew wn ln} {2 1.07 0.15 10 0.71 0.5} {
        set targets [dict create vout_lo 0.7 switch_drop 0.02 edge 0.005 skew $skew]
        foreach points [list [list $low $high] [list $high $low]] {
            set latch [cellsizer::size::latch $kit $points $switch $targets {0.15 0.5}]
            handcases::close "PMOS width" [dict get $latch mlp w] 5.36 1e-12
            handcases::close "PMOS length" [dict get $latch mlp l] 0.15 1e-12
            handcases::close "NMOS width at skew $skew" [dict get $latch mln w] $wn 1e-12
            handcases::close "NMOS length at skew $skew" [dict get $latch mln l] $ln 1e-12
            handcases::close "load" [dict get $latch load] 1.4510966 1e-6
            handcases::close "edge point" [dict get $latch edge_point vdd] 1.62 1e-12
        }
    }
    set targets [dict create vout_lo 0.7 switch_drop 0.02 edge 0.005 skew 20]
    test::raises "the latch NMOS stays below the narrowest device at every length" {
        cellsizer::size::latch $kit [list $low $high] $switch $targets {0.15 0.5}
    }
}

# ---------------------------------------------------------------- calibration

# The cell of the channel solve above, VDD 1.8 V and vout_lo 0.7 V, so the
# window centre is 1.25 V. M3A of width 11.13099 / (0.95 * 0.1 e^5.4 * 0.65)
# holds V2 at 0.6 V there, where its VDSAT is 0.05 e^(1.2 - 0.3) 1.13 V. At
# the floor V1 is 0.302 V, so V2 = 0.302 + 5 e^5 0.302 / (8 e^(5 VCAS - 6 * 0.302))
# and the floor is V2 + 11.2052 / (0.95 * 0.1 W e^(9 - 6 V2)), which sets the
# margin. The cell then carries 0.25 e^5 0.302 / 0.95 uA into CBUS.
proc handcases::calibration {} {
    variable id1
    variable vcas
    set w [expr {$id1 / (0.95 * 0.1 * exp(5.4) * 0.65)}]
    set vdsat [expr {0.05 * exp(1.2 - 0.3) * (1 + 0.2 * 0.65)}]
    set v1 0.302
    set v2 [expr {$v1 + 5.0 * exp(5.0) * $v1 / (8.0 * exp(5.0 * $vcas - 6.0 * $v1))}]
    set current [expr {0.25 * exp(5.0) * $v1}]
    set floor [expr {$v2 + $current / (0.95 * 0.1 * $w * exp(9.0 - 6.0 * $v2))}]
    return [dict create w $w v1 $v1 v2 $v2 floor $floor margin [expr {$floor - 0.6 - $vdsat}] \
        current [expr {$current / 0.95}]]
}

test::case "handcases: cal_error with CBUS at its floor, by hand" {
    handcases::use
    set hand [handcases::calibration]
    set m3a [handcases::device nmos [dict get $hand w] 0.5]
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2 m4 $m3a m3a $m3a]
    set bias [dict create vbn 1.0 vcas $handcases::vcas]
    set targets [dict create vout_lo 0.7 margin [dict get $hand margin]]
    set normal [dict create current 11.0 v2 0.55]
    set result [cellsizer::size::cal_point $handcases::hot $cell $bias $targets $normal]
    handcases::close "floor" [dict get $result floor] [dict get $hand floor] 1e-6
    handcases::close "V2" [dict get $result v2] [dict get $hand v2] 1e-6
    handcases::close "V1" [dict get $result v1] 0.302 1e-6
    set error [expr {1e3 * ([dict get $hand current] - 11.0)}]
    handcases::close "cal_error" [dict get $result error] $error 1e-5
    handcases::close "size" [dict get $result size] [expr {abs($error)}] 1e-5
    handcases::close "normal V2" [dict get $result v2_normal] 0.55 1e-12

    # normal mode at the window centre, with M4 drawn as M3A
    set normal [cellsizer::size::normal_at_centre $handcases::hot $cell $bias $targets]
    handcases::close "V2 at the centre" [dict get $normal v2] 0.6 1e-6
    handcases::close "output at the centre" [dict get $normal vout] 1.25 1e-12
    handcases::close "current at the centre" [dict get $normal current] [expr {$handcases::id1 / 0.95}] 1e-5

    # saturation of M2 in calibration: V2 - V1 - VDSAT2 - margin
    set biases [dict create [cellsizer::size::point_key $handcases::hot] $bias]
    set normal [dict create current 11.0 v2 0.55]
    set results [cellsizer::size::cal_all [list $handcases::hot] $cell $biases $targets [list $normal]]
    set v1 0.302
    set v2 [dict get $hand v2]
    set vdsat2 [expr {0.05 * exp($handcases::vcas - $v1 - 0.5 * $v1) * (1 + 0.2 * ($v2 - $v1))}]
    handcases::close "saturation" [dict get [lindex $results 0] saturation] \
        [expr {$v2 - $v1 - $vdsat2 - [dict get $hand margin]}] 1e-5
}

# ---------------------------------------------------------------- budget lines

# Margins against limits of 0.05 V, 0.02 V, 8 nA and 10 MOhm
test::case "handcases: margins of budget lines in every sense" {
    set targets [dict create margin 0.05 switch_drop 0.02 cal_error 8 rout 10]
    set point [handcases::point ss 125 1.62]
    foreach {key sense value limit margin} {
        margin       min       0.07      0.05   0.02
        margin       min       0.03      0.05   -0.02
        switch_drop  max       0.015     0.02   0.005
        switch_drop  max       0.025     0.02   -0.005
        cal_error    size      -9.0      8      -1.0
        cal_error    size      -7.5      8      0.5
        cal_error    size      7.5       8      0.5
        cal_error    size      9.0       8      -1.0
        rout         min       12.5      10     2.5
        {}           positive  -0.003    0      -0.003
        {}           positive  0.25      0      0.25
    } {
        set line [cellsizer::size::measure "line" $value V $key $sense $point 0.7]
        set judged [lindex [cellsizer::size::judge [list $line] $targets] 0]
        handcases::close "$sense margin of $value" [dict get $judged margin] $margin 1e-9
        handcases::close "$sense limit of $value" [dict get $judged limit] $limit 1e-12
        foreach key {name value unit sense point at} {
            handcases::same "$key kept" [dict get $judged $key] [dict get $line $key]
        }
    }

    # one part in 10^6 inside and past each limit, on both sides of zero
    foreach {key sense value inside} {
        margin       min   0.05   1
        switch_drop  max   0.02   1
        cal_error    size  8      1
        cal_error    size  -8     1
        rout         min   10     1
    } {
        foreach factor {0.999999 1.000001} {
            set line [cellsizer::size::measure "line" [expr {$value * $factor}] V $key $sense $point]
            set margin [dict get [lindex [cellsizer::size::judge [list $line] $targets] 0] margin]
            set past [expr {($sense eq "min") == ($factor < 1)}]
            if {($margin < 0) != $past} {
                error "$sense line at $factor of $value has margin $margin"
            }
        }
    }

    set line [cellsizer::size::measure "floor" 1.3 V {} {} $point]
    set judged [lindex [cellsizer::size::judge [list $line] $targets] 0]
    handcases::same "margin without a limit" [dict get $judged margin] {}
    handcases::same "limit without a limit" [dict get $judged limit] {}
    set line [cellsizer::size::measure "odd" 1.3 V rout above $point]
    test::raises "no sense 'above' of a budget line" {cellsizer::size::judge [list $line] $targets}
}

# ---------------------------------------------------------------- budget

# The budget of a cell on the tt 27 C tables, where every solve has a
# closed form: the bias of the mirror test above, M4 1.5/1 um and M3A
# 1.2/1 um, each taking V2 = VDD - ln(16 / (0.95 * 0.01 W)) / 5 for the 16 uA
# of M1 and the substrate current of M2. The output conductance is mostly the
# gsb of M4, 1.5e-4 e^(5 VGS4) (1 - 0.4 VDS4) uS, which rises as the output
# falls, so rout is least at vout_lo.
namespace eval handcases {
    variable budget {}
    variable design [dict merge $plain [dict create m4 [device nmos 1.5 1] m3a [device nmos 1.2 1] \
        mlp [device pmos 3 0.15] mln [device nmos 1 0.5]]]
    variable targets [dict create kit sky130 unit_current 16 reference 16 sigma 0.8 rout 6.5 \
        vout_lo 0.7 supply {1.62 1.98} temps {-40 27} margin 0.05 switch_drop 0.02 \
        cascode_gmid 7 cal_error 8 edge 0.5 skew 2]
}

proc handcases::budget {} {
    variable budget
    variable design
    variable targets
    variable folder
    if {$budget eq {}} {
        set kit [cellsizer::kit::load sky130]
        set constants [dict create devices [dict create nmos [dict create a_vt 5e-3 a_beta 1e-2]]]
        set budget [cellsizer::size::budget $kit $targets $constants [dict create cell $design] $folder]
    }
    return $budget
}

proc handcases::line {budget name} {
    foreach line [dict get $budget lines] {
        if {[string match "$name*" [dict get $line name]]} {
            return $line
        }
    }
    error "the budget holds no line '$name'"
}

proc handcases::row {budget quantity vdd} {
    foreach row [dict get $budget rows] {
        if {[lindex $row 0] eq $quantity && [lindex $row 3] eq $vdd} {
            return $row
        }
    }
    error "the budget holds no $quantity row at $vdd"
}

proc handcases::check_line {budget name value {vdd {}} {relative 1e-5}} {
    set line [line $budget $name]
    close "$name" [dict get $line value] $value $relative
    if {[dict get $line limit] ne {}} {
        set limit [dict get $line limit]
        set want [switch -- [dict get $line sense] {
            min     {expr {$value - $limit}}
            max     {expr {$limit - $value}}
            size    {expr {$limit - abs($value)}}
        }]
        close "$name margin" [dict get $line margin] $want [expr {max($relative, 1e-9)}]
    }
    if {$vdd ne {}} {
        close "$name point" [dict get $line point vdd] $vdd 1e-12
    }
}

# Values shared by the budget cases, by hand
proc handcases::plain_values {} {
    set vbn    [expr {log(16 * 2 / 0.023) / 5.0}]
    set step   [expr {log(0.88 * 2 / (0.5 * 2.3)) / 5.0}]
    set vcas   [expr {log(1520.0) / 5.0}]
    set vcas_t [expr {log(1600.0) / 5.0}]
    set v1     [expr {$vcas - $vbn + $step}]
    set v1_t   [expr {$vcas_t - $vbn + $step}]
    set vgs4   [expr {log(16 / (0.95 * 0.01 * 1.5)) / 5.0}]
    set vgs3   [expr {log(16 / (0.95 * 0.01 * 1.2)) / 5.0}]
    return [dict create vbn $vbn vcas $vcas vcas_t $vcas_t v1 $v1 v1_t $v1_t vgs4 $vgs4 vgs3 $vgs3]
}

# V1 0.1028041 V and V2 0.2152826 V at 1.62 V, 0.5752826 V at 1.98 V;
# VDSAT1 0.05 e^VBN (1 + 0.2 V1) = 0.2170168 V
test::case "handcases: budget headroom lines by hand" {
    handcases::use
    set budget [handcases::budget]
    set hand [handcases::plain_values]
    dict with hand {}
    handcases::close "V1 by hand" $v1 0.1028041 1e-6
    foreach vdd {1.62 1.98} {
        set v2 [expr {$vdd - $vgs4}]
        handcases::close "V1 row at $vdd V" [lindex [handcases::row $budget v1 $vdd] 4] $v1 1e-5
        handcases::close "V2 row at $vdd V" [lindex [handcases::row $budget v2 $vdd] 4] $v2 1e-5
        handcases::same "V2 row output" [lindex [handcases::row $budget v2 $vdd] 6] 0.7
    }
    handcases::check_line $budget "M1 VDS above" [expr {$v1 - 0.05 * exp($vbn) * (1 + 0.2 * $v1)}]
    handcases::close "VDSAT1" [expr {0.05 * exp($vbn) * (1 + 0.2 * $v1)}] 0.2170168 1e-6

    # The reference unit M2 sees VGS VCAS - V1 = VBN - step at every point,
    # and VDS VBN - V1, least at the typical point with its larger V1.
    set room [expr {$vbn - $v1_t - 0.05 * exp($vcas_t - $v1_t - 0.5 * $v1_t) * (1 + 0.2 * ($vbn - $v1_t))}]
    handcases::check_line $budget "reference unit M2" $room 0

    set v2 [expr {1.62 - $vgs4}]
    handcases::check_line $budget "switch drop" [expr {0.7 - $v2}] 1.62
    set room [expr {$v2 - $v1 - 0.05 * exp($vcas - $v1 - 0.5 * $v1) * (1 + 0.2 * ($v2 - $v1))}]
    handcases::check_line $budget "M2 VDS above its saturation voltage, output" $room 1.62
    handcases::close "line output" [dict get [handcases::line $budget "switch drop"] at] 0.7 1e-12
}

# 2 ID / gm = e^(VBN / 2) / 7 = 0.2946078 V at the typical point, and
# sigma/I = sqrt((1e-4 + 4 * 25e-6 / 0.2946078^2) / (2 * 2.3 * 2)) = 1.166636 %
test::case "handcases: budget matching line by hand" {
    handcases::use
    set budget [handcases::budget]
    set hand [handcases::plain_values]
    dict with hand {}
    set overdrive [expr {exp($vbn / 2.0) / 7.0}]
    handcases::close "overdrive by hand" $overdrive 0.2946078 1e-6
    set sigma [expr {100.0 * sqrt((1e-4 + 4.0 * 25e-6 / $overdrive ** 2) / (2.0 * 2.3 * 2.0))}]
    handcases::close "sigma by hand" $sigma 1.166636 1e-6
    handcases::check_line $budget "sigma/I of M1" $sigma 0
    handcases::close "overdrive row" [lindex [handcases::row $budget overdrive -] 4] $overdrive 1e-5
    handcases::close "VGS row" [lindex [handcases::row $budget vgs -] 4] $vbn 1e-6
    handcases::close "VGS row drain" [lindex [handcases::row $budget vgs -] 6] $v1_t 1e-5
}

# Output conductance of the budget cell at one output voltage: gds and gsb of
# M1 under M2 under M4, with every value read from the laws. Below M4 the
# values do not depend on the output, and gsb of M4 falls in a line with its
# VDS, so the output conductance is A + B gsb4.
proc handcases::plain_conductance {vdd vout} {
    variable room
    variable design
    set hand [plain_values]
    dict with hand {}
    set point [dict replace $room vdd $vdd]
    set v2 [expr {$vdd - $vgs4}]
    set m1 [dict get $design m1]
    set g1 [expr {[hand $point $m1 gds $vbn $v1 0] + [hand $point $m1 gsb $vbn $v1 0]}]
    set g2 [stacked_at $point [dict get $design m2] $g1 [expr {$vcas - $v1}] [expr {$v2 - $v1}] $v1]
    return [stacked_at $point [dict get $design m4] $g2 $vgs4 [expr {$vout - $v2}] $v2]
}

# gsb of M4 is 1.5e-4 * 16 / (0.95 * 0.015) (1 - 0.4 VDS4) = 0.1684211 (1 - 0.4 VDS4)
# uS and dominates, so rout is 6.256113 MOhm at 1.98 V and vout_lo. At 1.8 V,
# V2 is 0.3952826 V and rout falls to 6.5 MOhm at 0.6108892 V, where
# A + B gsb4 = 1 / 6.5 uS.
test::case "handcases: budget output resistance and compliance by hand" {
    handcases::use
    set budget [handcases::budget]
    set hand [handcases::plain_values]
    dict with hand {}
    set g [expr {1.5e-4 * 16 / (0.95 * 0.015)}]
    handcases::close "gsb factor" $g 0.1684211 1e-6
    foreach vdd {1.62 1.98} {
        set rout [expr {1.0 / [handcases::plain_conductance $vdd 0.7]}]
        handcases::close "rout row at $vdd V" [lindex [handcases::row $budget rout $vdd] 4] $rout 1e-5
        handcases::close "rout row output at $vdd V" [lindex [handcases::row $budget rout $vdd] 6] 0.7 1e-9
    }
    set rout [expr {1.0 / [handcases::plain_conductance 1.98 0.7]}]
    handcases::close "rout at 1.98 V" $rout 6.256113 1e-6
    handcases::check_line $budget "rout over vout_lo" $rout 1.98

    # A and B from two outputs, since the conductance is a line in VOUT
    set v2 [expr {1.8 - $vgs4}]
    set at_v2 [handcases::plain_conductance 1.8 $v2]
    set slope [expr {([handcases::plain_conductance 1.8 [expr {$v2 + 1.0}]] - $at_v2) / 1.0}]
    set edge [expr {$v2 + (1.0 / 6.5 - $at_v2) / $slope}]
    handcases::close "edge by hand" $edge 0.6108892 1e-6
    set row [handcases::row $budget compliance 1.80]
    handcases::close "compliance edge" [lindex $row 4] $edge 2e-4
    handcases::same "compliance within the scan" [lindex $row 6] -
}

# M3A takes V2 = VDD - 1.4493461 V in calibration as in normal mode M4 its
# own, and both carry 16 / 0.95 uA, so cal_error is zero. The floor is
# V2 + 0.05 e^(1.4493461 - V2 / 2) (1 + 0.2 (centre - V2)) + 0.05 V.
test::case "handcases: budget calibration lines by hand" {
    handcases::use
    set budget [handcases::budget]
    set hand [handcases::plain_values]
    dict with hand {}
    handcases::close "VGS3" $vgs3 1.4493461 1e-6
    foreach vdd {1.62 1.98} {
        set v2 [expr {$vdd - $vgs3}]
        set centre [expr {(0.7 + $vdd) / 2.0}]
        set floor [expr {$v2 + 0.05 * exp($vgs3 - 0.5 * $v2) * (1 + 0.2 * ($centre - $v2)) + 0.05}]
        set row [handcases::row $budget v2cal $vdd]
        handcases::close "V2 in calibration at $vdd V" [lindex $row 4] $v2 1e-5
        handcases::close "floor at $vdd V" [lindex $row 6] $floor 1e-5
        test::near "cal_error at $vdd V" [lindex [handcases::row $budget cal_error $vdd] 4] 0.0 0.01
    }
    set line [handcases::line $budget "cal_error"]
    test::near "cal_error line" [dict get $line value] 0.0 0.01
    test::near "cal_error margin" [dict get $line margin] 8.0 0.01
    set v2 [expr {1.62 - $vgs3}]
    set room [expr {$v2 - $v1 - 0.05 * exp($vcas - $v1 - 0.5 * $v1) * (1 + 0.2 * ($v2 - $v1))}]
    handcases::check_line $budget "M2 VDS above its saturation voltage in calibration" $room 1.62
    set v2 [expr {1.98 - $vgs3}]
    set floor [expr {$v2 + 0.05 * exp($vgs3 - 0.5 * $v2) * (1 + 0.2 * (1.34 - $v2)) + 0.05}]
    handcases::check_line $budget "lowest CBUS" $floor 1.98
}

# The mirror 10/1 um carries 16 uA at VSG = ln(400) / 5 with VSD = VDD - VCAS.
# The switch 1.5/1 um loads the latch with 3 e^(0.2 (VDD - 0.68)) 1.002 fF,
# the PMOS 3/0.15 um drives 0.08 e^(5 VDD) uA and the NMOS 1/0.5 um pulls
# 0.02 e^(5 VDD) uA, so the skew is 4 at every point.
test::case "handcases: budget mirror and latch lines by hand" {
    handcases::use
    set budget [handcases::budget]
    set hand [handcases::plain_values]
    dict with hand {}
    set vsg [expr {log(400.0) / 5.0}]
    set vsd [expr {1.62 - $vcas}]
    handcases::check_line $budget "bias mirror" [expr {$vsd - 0.06 * exp($vsg) * (1 + 0.2 * $vsd)}] 1.62
    set edge [expr {3 * exp(0.2 * (1.62 - 0.68)) * 1.002 * 1.62 / (0.08 * exp(5 * 1.62))}]
    handcases::check_line $budget "switch gate edge" $edge 1.62
    handcases::check_line $budget "latch rise over fall" 4.0
    handcases::same "line count" [llength [dict get $budget lines]] 12
}

# ---------------------------------------------------------------- comparator devices

# A 8/1 um PMOS at ss, 125 C carries 0.16 e^(5 VSG - VSB) VSD uA.
namespace eval handcases {
    variable m7 [device pmos 8 1]
    variable m5 [device pmos 4 1]
}

test::case "handcases: comparator values held inside the tables" {
    handcases::use
    set point $handcases::hot
    set got [cellsizer::comparator::value $point $handcases::m7 id 0.9 2.6 1.8]
    handcases::close "ID read at VSD 2 V and VSB 1.5 V" $got [expr {0.32 * exp(3.0)}] 1e-9
    set got [cellsizer::comparator::value $point $handcases::m7 id 0.9 0.3 0.2]
    handcases::close "ID inside" $got [expr {0.16 * exp(4.3) * 0.3}] 1e-9
    handcases::close "VDSAT" [cellsizer::comparator::vdsat $point $handcases::m7 0.9 0.3 0.2] \
        [expr {0.06 * exp(0.8) * 1.06}] 1e-9
    handcases::close "VDSAT at VSB 0" [cellsizer::comparator::vdsat $point $handcases::m7 0.9 0.3] \
        [expr {0.06 * exp(0.9) * 1.06}] 1e-9
}

# 4 uA at VSD 0.3 V and VSB 0.2 V: VSG = (ln(4 / 0.048) + 0.2) / 5 = 0.9245697 V
test::case "handcases: gate voltage of a comparator device for a current" {
    handcases::use
    set point $handcases::hot
    handcases::close "VSG" [cellsizer::comparator::gate $point $handcases::m7 4.0 0.3 0.2] 0.9245697 1e-6
    handcases::close "VSG again" [cellsizer::comparator::gate $point $handcases::m7 4.0 0.3 0.2] 0.9245697 1e-6
    handcases::close "VSG at VSB 0" [cellsizer::comparator::gate $point $handcases::m7 4.0 0.3] \
        [expr {log(4 / 0.048) / 5.0}] 1e-6
    handcases::close "VSD held at 2 V" [cellsizer::comparator::gate $point $handcases::m7 4.0 2.5 0.0] \
        [expr {log(4 / 0.32) / 5.0}] 1e-6
    handcases::close "VSB held at 0" [cellsizer::comparator::gate $point $handcases::m7 4.0 0.3 -0.1] \
        [expr {log(4 / 0.048) / 5.0}] 1e-6
}

# M7 8/1 um at VSG 0.9 V over M5 4/1 um with the drain at 1 V. For the
# node between them at 1.5 V, M7 carries 0.16 e^4.5 0.3 = 4.320822 uA, and
# M5 the same where 0.08 e^(5 (1.5 - VCASP) - 0.3) 0.5 = 4.320822, so
# VCASP = 1.5 - (ln(4.320822 / 0.04) + 0.3) / 5 = 0.5035357 V.
proc handcases::vcasp {d vd} {
    set current [expr {0.16 * exp(4.5) * (1.8 - $d)}]
    return [expr {$d - (log($current / (0.08 * ($d - $vd))) + (1.8 - $d)) / 5.0}]
}

test::case "handcases: the PMOS mirror device over its cascode" {
    handcases::use
    set vcasp [handcases::vcasp 1.5 1.0]
    handcases::close "VCASP" $vcasp 0.5035357 1e-6
    set side [cellsizer::comparator::stack $handcases::hot $handcases::m7 $handcases::m5 0.9 $vcasp 1.0]
    handcases::close "node" [dict get $side d] 1.5 1e-6
    handcases::close "current" [dict get $side current] 4.320822 1e-5
    handcases::close "VSD of M7" [dict get $side vsd7] 0.3 1e-5
    handcases::close "VSD of M5" [dict get $side vsd5] 0.5 1e-5
    handcases::close "room of M7" [dict get $side room7] [expr {0.3 - 0.06 * exp(0.9) * 1.06}] 1e-5
    handcases::close "room of M5" [dict get $side room5] \
        [expr {0.5 - 0.06 * exp(1.5 - $vcasp - 0.15) * 1.1}] 1e-5
}

# The diode input takes CBUS at the mirror gate, 1.8 V less
# VSG = ln(4 / 0.048) / 5 = 0.8845697 V. The follower MF 2/1 um at 1 uA lifts
# it by VGS = (ln(1 / (0.1 * 0.8845697)) + 0.9154303) / 5.
test::case "handcases: mirror gate and CBUS of both inputs" {
    handcases::use
    set design [dict create structure diode m7 $handcases::m7]
    set in [cellsizer::comparator::input $handcases::hot $design 4.0 0.3]
    set vsg [expr {log(4 / 0.048) / 5.0}]
    handcases::close "VSG" $vsg 0.8845697 1e-7
    handcases::close "VSG of the diode input" [dict get $in vsg] $vsg 1e-6
    handcases::close "gate" [dict get $in ng] [expr {1.8 - $vsg}] 1e-6
    handcases::close "CBUS of the diode input" [dict get $in cbus] [expr {1.8 - $vsg}] 1e-6
    set design [dict create structure follower m7 $handcases::m7 mf [handcases::device nmos 2 1] follower 1.0]
    set in [cellsizer::comparator::input $handcases::hot $design 4.0 0.3]
    set ng [expr {1.8 - $vsg}]
    set vgs [expr {(log(1.0 / (0.1 * $vsg)) + $ng) / 5.0}]
    handcases::close "CBUS of the follower input" [dict get $in cbus] [expr {$ng + $vgs}] 1e-6
    handcases::close "gate of the follower input" [dict get $in ng] $ng 1e-6
}

# On the tt 27 C tables: the 2/1 um VCASP diode at 4 uA sits at
# ln(500) / 5 = 1.2429216 V below VDD, M7 8/1 um at VSG ln(125) / 5, and M5
# 4/1 um carries 4 uA with its source ln(250) / 5 above VCASP.
test::case "handcases: operating point of the diode input" {
    handcases::use
    set point [handcases::point tt 27 1.8]
    set design [dict create structure diode bias 4.0 md [handcases::device pmos 2 1] \
        m7 [handcases::device pmos 8 1] m5 [handcases::device pmos 4 1]]
    set op [cellsizer::comparator::operate $point $design 4.0]
    set vcasp [expr {1.8 - log(500.0) / 5.0}]
    set vsg [expr {log(125.0) / 5.0}]
    set d [expr {$vcasp + log(250.0) / 5.0}]
    set cbus [expr {1.8 - $vsg}]
    handcases::close "VCASP" [dict get $op vcasp] $vcasp 1e-6
    handcases::close "VSG" [dict get $op vsg] $vsg 1e-6
    handcases::close "CBUS" [dict get $op cbus] $cbus 1e-6
    handcases::close "node" [dict get $op d] $d 1e-6
    handcases::close "current" [dict get $op current] 4.0 1e-6
    handcases::close "VSD of M7" [dict get $op vsd7] [expr {1.8 - $d}] 1e-5
    handcases::close "VSD of M5" [dict get $op vsd5] [expr {$d - $cbus}] 1e-5
    set vsd7 [expr {1.8 - $d}]
    set vsd5 [expr {$d - $cbus}]
    handcases::close "room of M7" [dict get $op room7] \
        [expr {$vsd7 - 0.06 * exp($vsg) * (1 + 0.2 * $vsd7)}] 1e-5
    handcases::close "room of M5" [dict get $op room5] \
        [expr {$vsd5 - 0.06 * exp($d - $vcasp - 0.5 * $vsd7) * (1 + 0.2 * $vsd5)}] 1e-5
}

# ---------------------------------------------------------------- node S

# The inverter 2/1 um and W/1 um trips at 0.8 V where
# 0.1 e^4 0.8 = 0.02 W e^5 1.0, so W = 1.4715178 um.
namespace eval handcases {
    variable m3 [device nmos 2 1]
    variable m4 [device pmos [expr {0.1 * exp(4.0) * 0.8 / (0.02 * exp(5.0))}] 1]
}

test::case "handcases: trip point of the inverter of node S" {
    handcases::use
    handcases::close "PMOS width" [dict get $handcases::m4 w] 1.4715178 1e-6
    handcases::close "trip" [cellsizer::comparator::trip $handcases::hot $handcases::m3 $handcases::m4] 0.8 1e-6
    handcases::close "trip again" [cellsizer::comparator::trip $handcases::hot $handcases::m3 $handcases::m4] \
        0.8 1e-6
}

# Node S at 0.8 V: M1 2/1 um leaks 0.1 e^-0.8 1.0 uA from VDD into S and
# M2 3/1 um 0.06 e^-1.0 0.8 uA out of it, 27.27468 nA in all. At 1.7 V
# the VSB of M1 is read at 1.5 V.
test::case "handcases: leakage of the followers into node S" {
    handcases::use
    set design [dict create m1 [handcases::device nmos 2 1] m2 [handcases::device pmos 3 1]]
    set leak [cellsizer::comparator::leakage $handcases::hot $design 0.8]
    handcases::close "leakage" $leak 27.27468 1e-6
    handcases::close "leakage" $leak [expr {1e3 * (0.1 * exp(-0.8) - 0.06 * exp(-1.0) * 0.8)}] 1e-9
    set leak [cellsizer::comparator::leakage $handcases::hot $design 1.7]
    handcases::close "leakage near VDD" $leak [expr {1e3 * (0.1 * exp(-1.5) * 0.1 - 0.06 * exp(-0.1) * 1.7)}] 1e-9
}

# M8 over M6 drains into S at 0.8 V with its node at 1.5 V, so it carries
# 4.320822 uA against 4 uA on the CBUS side: 320.822 nA of mirror error, and
# the offset is the negative of that and the leakage.
test::case "handcases: mirror error, leakage and offset at node S" {
    handcases::use
    set design [dict create m1 [handcases::device nmos 2 1] m2 [handcases::device pmos 3 1] \
        m3 $handcases::m3 m4 $handcases::m4 m7 $handcases::m7 m5 $handcases::m5]
    set op [dict create vsg 0.9 vcasp [handcases::vcasp 1.5 0.8] current 4.0]
    set side [cellsizer::comparator::node $handcases::hot $design $op 4.0]
    set mirror [expr {1e3 * (0.16 * exp(4.5) * 0.3 - 4.0)}]
    handcases::close "mirror by hand" $mirror 320.822 1e-5
    handcases::close "node S" [dict get $side s] 0.8 1e-6
    handcases::close "mirror error" [dict get $side mirror] $mirror 1e-4
    handcases::close "leakage" [dict get $side leak] 27.27468 1e-6
    handcases::close "offset" [dict get $side offset] [expr {-($mirror + 27.27468)}] 1e-4
    handcases::close "room of M8" [dict get $side room8] [expr {0.3 - 0.06 * exp(0.9) * 1.06}] 1e-5
    set vcasp [dict get $op vcasp]
    handcases::close "room of M6" [dict get $side room6] \
        [expr {0.7 - 0.06 * exp(1.5 - $vcasp - 0.15) * (1 + 0.2 * 0.7)}] 1e-5
}

# The cell of the channel solve with M3A 1.2/0.5 um: V1 at 0.3 V puts V2 at
# 0.6 V and CBUS at 0.6 + 11.13099 / (0.95 * 0.12 e^5.4), V1 at 0.29 V puts
# V2 at 0.29 + 5 e^5 0.29 / (8 e^(5 VCAS - 6 * 0.29)) and node S above it.
# The path error is 1e3 * 0.25 e^5 (0.3 - 0.29) / 0.95 = 390.5609 nA.
test::case "handcases: calibration path error of CBUS against node S" {
    handcases::use
    set m3a [handcases::device nmos 1.2 0.5]
    set cell [dict create m1 $handcases::m1 m2 $handcases::m2 m4 $m3a m3a $m3a]
    set bias [dict create vbn 1.0 vcas $handcases::vcas]
    set cbus [expr {0.6 + $handcases::id1 / (0.95 * 0.12 * exp(5.4))}]
    set v1 0.29
    set v2 [expr {$v1 + 5.0 * exp(5.0) * $v1 / (8.0 * exp(5.0 * $handcases::vcas - 6.0 * $v1))}]
    set s [expr {$v2 + 0.25 * exp(5.0) * $v1 / (0.95 * 0.12 * exp(9.0 - 6.0 * $v2))}]
    set error [cellsizer::comparator::path_error $handcases::hot $cell $bias $cbus $s]
    handcases::close "path error" $error 390.5609 1e-4
    handcases::close "path error" $error [expr {1e3 * 0.25 * exp(5.0) * 0.01 / 0.95}] 1e-4
    set error [cellsizer::comparator::path_error $handcases::hot $cell $bias $s $cbus]
    handcases::close "path error reversed" $error -390.5609 1e-4
}

# ---------------------------------------------------------------- timing

# The devices of node S, X and the output stages, each of its own width, so
# that every term of a sum can be told apart
namespace eval handcases {
    variable stage [dict create \
        m1 [device nmos 0.6 1]    m2 [device pmos 0.9 1]    m3 $m3    m4 $m4    m5 $m5 \
        mrn [device nmos 0.5 0.15]  mrp [device pmos 0.7 0.15] \
        mo1n [device nmos 0.42 0.15] mo1p [device pmos 0.84 0.15] \
        mo2n [device nmos 0.45 0.15] mo2p [device pmos 0.95 0.15] \
        mo3n [device nmos 1.1 0.15]  mo3p [device pmos 2.2 0.15]]
}

proc handcases::cgg {name vgs vds vsb} {
    variable stage
    variable hot
    return [hand $hot [dict get $stage $name] cgg $vgs $vds $vsb]
}

proc handcases::cdd {name vgs vds vsb} {
    variable stage
    variable hot
    return [hand $hot [dict get $stage $name] cdd $vgs $vds $vsb]
}

proc handcases::id {name vgs vds vsb} {
    variable stage
    variable hot
    if {$vds <= 0} {
        return 0.0
    }
    return [hand $hot [dict get $stage $name] id $vgs $vds $vsb]
}

# A current needs a drain voltage, and a gate below its source reads as 0 V.
test::case "handcases: drain current and capacitance of the timing model" {
    handcases::use
    set point $handcases::hot
    set m3 $handcases::m3
    handcases::close "current" [cellsizer::comparator::current $point $m3 0.8 0.9 0.1] \
        [expr {0.1 * exp(4.0 - 0.1) * 0.9}] 1e-9
    handcases::close "current without VDS" [cellsizer::comparator::current $point $m3 0.8 0.0 0.1] 0.0 0
    handcases::close "current at VDS below zero" [cellsizer::comparator::current $point $m3 0.8 -0.3 0.1] 0.0 0
    handcases::close "current at VGS below zero" [cellsizer::comparator::current $point $m3 -0.2 0.9 0.1] \
        [expr {0.1 * exp(-0.1) * 0.9}] 1e-9
    handcases::close "cgg" [cellsizer::comparator::capacitance $point $m3 cgg 0.8 0.9 0.1] \
        [expr {2 * 2 * exp(0.16) * 1.09}] 1e-9
    handcases::close "cdd held at zero" [cellsizer::comparator::capacitance $point $m3 cdd -0.5 -0.9 -0.1] \
        [expr {2 * 0.4}] 1e-9
}

# S and X at 0.8 V, Y1 at half of 1.8 V
test::case "handcases: node capacitances at the reset point" {
    handcases::use
    set design $handcases::stage
    set op [dict create vcasp 0.6]
    lassign [cellsizer::comparator::loads $handcases::hot $design $op 0.8] c_s c_x c_y
    set c_s_hand [expr {[handcases::cdd m5 1.2 1.0 0] + [handcases::cgg m3 0.8 0.8 0] +
                        [handcases::cgg m4 1.0 1.0 0] + [handcases::cdd mrn 1.0 0 0.8] +
                        [handcases::cdd mrp 0.8 0 1.0]}]
    set c_x_hand [expr {[handcases::cdd m3 0.8 0.8 0] + [handcases::cdd m4 1.0 1.0 0] +
                        [handcases::cgg mo1n 0.8 0.8 0] + [handcases::cgg mo1p 1.0 1.0 0] +
                        [handcases::cgg m1 0 1.0 0.8] + [handcases::cgg m2 0 0.8 1.0] +
                        [handcases::cdd mrn 1.0 0 0.8] + [handcases::cdd mrp 0.8 0 1.0]}]
    set c_y_hand [expr {[handcases::cdd mo1n 0.8 0.9 0] + [handcases::cdd mo1p 1.0 0.9 0] +
                        [handcases::cgg mo2n 0.9 0.9 0] + [handcases::cgg mo2p 0.9 0.9 0]}]

    # M5 4/1 um: 4 * 0.5 e^0 (1 - 0.1 * 1.0) = 1.8 fF of the S total
    handcases::close "cdd of M5" [handcases::cdd m5 1.2 1.0 0] 1.8 1e-12
    handcases::close "C of S" $c_s $c_s_hand 1e-9
    handcases::close "C of X" $c_x $c_x_hand 1e-9
    handcases::close "C of Y1" $c_y $c_y_hand 1e-9
}

# S 0.8 V, X 0.9 V, Y1 0.5 V and 32 nA into S
test::case "handcases: node currents with the reset open" {
    handcases::use
    set design $handcases::stage
    lassign [cellsizer::comparator::flows $handcases::hot $design 0.8 0.9 0.5 0.032] i_s i_x i_y
    handcases::close "into S" $i_s [expr {0.032 + [handcases::id m1 0.1 1.0 0.8] - [handcases::id m2 0 0.8 1.0]}] 1e-9
    handcases::close "into X" $i_x [expr {[handcases::id m4 1.0 0.9 0] - [handcases::id m3 0.8 0.9 0]}] 1e-9
    handcases::close "into Y1" $i_y [expr {[handcases::id mo1p 0.9 1.3 0] - [handcases::id mo1n 0.9 0.5 0]}] 1e-9

    # M1 0.6/1 um at VGS 0.1 V: 0.6 * 0.05 e^(0.5 - 0.8) 1.0 = 0.02222455 uA
    handcases::close "M1 into S" [handcases::id m1 0.1 1.0 0.8] 0.02222455 1e-6

    # with Y1 at VDD the PMOS has no drain voltage
    lassign [cellsizer::comparator::flows $handcases::hot $design 0.8 0.9 1.8 -0.032] i_s i_x i_y
    handcases::close "into Y1 at VDD" $i_y [expr {-[handcases::id mo1n 0.9 1.8 0]}] 1e-9
    handcases::close "into S, negative step" $i_s \
        [expr {-0.032 + [handcases::id m1 0.1 1.0 0.8] - [handcases::id m2 0 0.8 1.0]}] 1e-9
}

# Each output stage charges its load through half of VDD with the one device
# that drives it: MO2N then MO3P for a rising Y1, MO2P then MO3N for a falling
# one, and COUT carries the 10 fF of the targets.
test::case "handcases: delay of the two output stages" {
    handcases::use
    set design $handcases::stage
    set c2 [expr {[handcases::cdd mo2n 1.8 0.9 0] + [handcases::cdd mo2p 1.8 0.9 0] +
                  [handcases::cgg mo3n 0.9 0.9 0] + [handcases::cgg mo3p 0.9 0.9 0]}]
    set c3 [expr {10.0 + [handcases::cdd mo3n 1.8 0.9 0] + [handcases::cdd mo3p 1.8 0.9 0]}]
    set rising [expr {$c2 * 0.9 / [handcases::id mo2n 1.8 0.9 0] + $c3 * 0.9 / [handcases::id mo3p 1.8 0.9 0]}]
    set falling [expr {$c2 * 0.9 / [handcases::id mo2p 1.8 0.9 0] + $c3 * 0.9 / [handcases::id mo3n 1.8 0.9 0]}]
    handcases::close "rising" [cellsizer::comparator::outputs $handcases::hot $design 1 10.0] $rising 1e-9
    handcases::close "falling" [cellsizer::comparator::outputs $handcases::hot $design -1 10.0] $falling 1e-9

    # MO2N 0.45/0.15 um at VGS 1.8 V, VDS 0.9 V: 0.45 / 0.15 * 0.05 e^9 0.9 = 1093.9 uA
    handcases::close "MO2N" [handcases::id mo2n 1.8 0.9 0] [expr {3.0 * 0.05 * exp(9.0) * 0.9}] 1e-12
}

# The diode input: M7 and M8 gates 2 * 8 * 2.5 e^0.18 1.03 = 49.32536 fF,
# 200 fF of bus and 4 * 0.5 e^-0.15 0.95 fF of M5 drain, 250.9607 fF in all.
# The empty bus leaves 0.04 C / 100 ns = 0.1003843 uA in M7, at
# VSG = ln(0.1003843 / 0.048) / 5, and the gate comes back with 4 uA.
test::case "handcases: recovery of CBUS with the diode input" {
    handcases::use
    set design [dict create structure diode m7 $handcases::m7 m5 $handcases::m5]
    set op [dict create vsg 0.9 vsd7 0.3 d 1.5 vcasp 0.5 vsd5 0.5 current 4.0 ng 0.9]
    set load [expr {2 * 8 * 2.5 * exp(0.18) * 1.03 + 200.0 + 4 * 0.5 * exp(-0.15) * 0.95}]
    handcases::close "load" $load 250.9607 1e-6
    set low [expr {log(0.04 * $load / 100.0 / 0.048) / 5.0}]
    set want [expr {$load * (0.9 - $low) / 4.0}]
    handcases::close "recovery" [cellsizer::comparator::recovery $handcases::hot $design $op 200.0] $want 1e-6
}

# The follower input on the tt 27 C tables: MF 2/1 um at 1 uA sits at
# VGS = ln(50) / 5 = 0.7824046 V whatever its drain and source, so the gate
# falls from 1.8 - 0.7824046 V to 0.8 V. Its charge is that of both mirror
# sides, 2 x 8 x 2.5 e^(0.2 VSG) (1 + 0.1 x 0.3) fF/V, integrated over the
# VSG of that swing from 0.7824046 to 1 V, which gives
# (e^0.2 - e^(0.2 x 0.7824046)) / 0.2 times the factor before it. MT 2/8 um
# copies 4 uA of MB 2/2 um at 1/4 of the current density, read at the 4 um
# of the tables and halved: 1 uA.
test::case "handcases: recovery of the mirror gate with the follower input" {
    handcases::use
    set point [handcases::point tt 27 1.8]
    set design [dict create structure follower m7 $handcases::m7 mf [handcases::device nmos 2 1] \
        follower 1.0 bias 4.0 mb [handcases::device nmos 2 2] mt [handcases::device nmos 2 8]]
    set op [dict create vsg 0.9 vsd7 0.3 ng 0.8]
    set vgs [expr {log(50.0) / 5.0}]
    handcases::close "VGS of MF" $vgs 0.7824046 1e-6
    handcases::close "bias of MF" [cellsizer::comparator::follower_bias $point $design 0.8] 1.0 1e-9
    set charge [expr {2 * 8 * 2.5 * 1.03 * (exp(0.2 * 1.0) - exp(0.2 * $vgs)) / 0.2}]
    handcases::close "charge by hand" $charge 10.71495 1e-4
    set got [cellsizer::comparator::recovery $point $design $op 200.0]
    if {abs($got / $charge - 1.0) > 1e-5} {
        error "recovery is $got ns, by hand $charge ns"
    }
}

# ---------------------------------------------------------------- offset sigma

# M7 64/1 um at 16 uA on the tt 27 C tables: VSG = ln(62.5) / 5, overdrive
# 2 ID / gm = e^(VSG / 2) / 7 = 0.2160180 V, sigma/I =
# sqrt((1e-4 + 4 * 64e-6 / 0.2160180^2) / 128) and the offset sigma of the
# two sides sqrt(2) * sigma/I * 16 uA = 149.4798 nA.
test::case "handcases: offset sigma of the mirror from the relation" {
    handcases::use
    set constants [dict create devices [dict create pmos [dict create a_vt 8e-3 a_beta 1e-2]]]
    set point [cellsizer::size::typical]
    set overdrive [expr {exp(log(62.5) / 10.0) / 7.0}]
    handcases::close "overdrive" $overdrive 0.2160180 1e-6
    set relative [expr {sqrt((1e-4 + 4 * 64e-6 / $overdrive ** 2) / 128.0)}]
    set want [expr {sqrt(2.0) * $relative * 16e3}]
    handcases::close "offset sigma by hand" $want 149.4798 1e-6
    set m7 [cellsizer::comparator::device pmos 64.0 1]
    handcases::close "offset sigma" [cellsizer::comparator::mirror_sigma $constants $point $m7 16.0] $want 1e-6
}

# With the current factor alone the offset sigma is a_beta I / sqrt(W L),
# 160 nA / sqrt(W L) at 16 uA, so 20 nA takes W L = 64 um2.
test::case "handcases: the narrowest mirror side for the offset sigma" {
    handcases::use
    set constants [dict create devices [dict create pmos [dict create a_vt 0.0 a_beta 1e-2]]]
    foreach {l want} {1 64.0 2 32.0} {
        set w [cellsizer::comparator::mirror_width $constants [dict create offset_sigma 20.0] $l 16.0]
        handcases::close "width at L $l um" $w [expr {$want * 1.005}] 0.005
    }
    test::raises "no mirror width up to 4000.0 um meets the offset sigma at L 1 um" {
        cellsizer::comparator::mirror_width $constants [dict create offset_sigma 1.0] 1 16.0
    }
}

# ---------------------------------------------------------------- bounds

test::case "handcases: bounds of CBUS from vout_lo, the margin and the floor" {
    set targets [dict create vout_lo 0.7 margin 0.05]
    set low [handcases::point ss 125 1.62]
    set high [handcases::point ss 125 1.98]
    set floors [dict create [cellsizer::size::point_key $low] 0.9 [cellsizer::size::point_key $high] 1.1]
    set bounds [cellsizer::comparator::bounds [list $low $high] $targets $floors]
    foreach bound $bounds floor {0.9 1.1} {
        handcases::close "lowest" [dict get $bound lowest] 0.75 1e-12
        handcases::close "floor" [dict get $bound floor] $floor 1e-12
    }
    test::raises "no calibration floor at ss, 125 C, 1.98 V" {
        cellsizer::comparator::bounds [list $low $high] $targets [dict create [cellsizer::size::point_key $low] 0.9]
    }

    # CBUS 1.0 V with 0.2 and 0.1 V of saturation voltage on 1.62 V
    set margins [cellsizer::comparator::bound_margins [lindex $bounds 0] 1.0 0.2 0.1 0.05]
    handcases::close "above vout_lo" [dict get $margins low] 0.25 1e-9
    handcases::close "above the floor" [dict get $margins floor] 0.1 1e-9
    handcases::close "room" [dict get $margins room] 0.27 1e-9
    handcases::close "CBUS" [dict get $margins cbus] 1.0 1e-12
}

test::case "handcases: rank of a design from its hard and soft margins" {
    foreach {hard soft want} {
        -0.02  0.5    -10.02
        -0.02  -0.5   -10.02
        0.1    -0.3   -1.3
        0.1    -12    -10.0
        0.2    0.1    0.1
        0.1    0.2    0.1
        0.0    0.0    0.0
    } {
        handcases::close "rank of $hard and $soft" [cellsizer::comparator::rank $hard $soft] $want 1e-12
    }
}

# At 1.8 V: VSD7 0.54 V, VSG = ln(4 / (0.16 * 0.54)) / 5, CBUS = 1.8 - VSG,
# VSG5 = (ln(4 / (0.08 * 0.2)) + 0.54) / 5 with 0.2 V across M5
proc handcases::input_margins {vdd floor} {
    set vsd7 [expr {0.3 * $vdd}]
    set vsg [expr {log(4.0 / (0.16 * $vsd7)) / 5.0}]
    set cbus [expr {$vdd - $vsg}]
    set sat7 [expr {0.06 * exp($vsg) * (1 + 0.2 * $vsd7)}]
    set vsg5 [expr {(log(4.0 / (0.08 * 0.2)) + $vsd7) / 5.0}]
    set sat5 [expr {0.06 * exp($vsg5 - 0.5 * $vsd7) * (1 + 0.2 * 0.2)}]
    return [dict create low [expr {$cbus - 0.75}] floor [expr {$cbus - $floor}] \
        room [expr {$vdd - $cbus - $sat7 - $sat5 - 0.05}]]
}

test::case "handcases: margins of the input side at each bound and the least" {
    handcases::use
    set design [dict create structure diode m7 $handcases::m7 m5 $handcases::m5]
    set low [dict create point [handcases::point ss 125 1.62] floor 0.8 lowest 0.75]
    set high [dict create point $handcases::hot floor 1.1 lowest 0.75]
    foreach bound [list $low $high] {
        set vdd [dict get $bound point vdd]
        set want [handcases::input_margins $vdd [dict get $bound floor]]
        set got [cellsizer::comparator::judge_input $bound $design 4.0 0.05]
        foreach key {low floor room} {
            handcases::close "$key at $vdd V" [dict get $got $key] [dict get $want $key] 1e-6
        }
    }
    set a [handcases::input_margins 1.62 0.8]
    set b [handcases::input_margins 1.8 1.1]
    foreach bounds [list [list $low $high] [list $high $low]] {
        set worst [cellsizer::comparator::worst_input $bounds $design 4.0 0.05]
        foreach key {low floor room} {
            set want [expr {min([dict get $a $key], [dict get $b $key])}]
            handcases::close "least $key" [dict get $worst $key] $want 1e-6
        }
        handcases::close "least low at" [dict get $worst low_at vdd] 1.62 1e-12
        handcases::close "least floor at" [dict get $worst floor_at vdd] 1.8 1e-12
    }
}

# By margin alone the larger room wins. With node S known, a diode that keeps
# every device saturated wins over one that does not, then the least error.
test::case "handcases: order of two VCASP diodes" {
    set a [dict create room 0.02 error 5.0]
    set b [dict create room 0.05 error 9.0]
    set c [dict create room -0.01 error 1.0]
    set d [dict create room -0.03 error 0.5]
    foreach {first second by_error want} [list \
            $a $b 0 0  $b $a 0 1 \
            $a $b 1 1  $b $a 1 0 \
            $c $a 1 0  $a $c 1 1 \
            $c $d 1 1  $d $c 1 0 \
            $c $d 0 1  $a $a 1 0] {
        handcases::same "[dict get $first room] before [dict get $second room], by error $by_error" \
            [cellsizer::comparator::better $first $second $by_error] $want
    }
}

# ---------------------------------------------------------------- sizes entries

test::case "handcases: comparator devices wider than a finger are split" {
    set design [dict create \
        m7 [cellsizer::comparator::device pmos 13.0 1 1 8] \
        m5 [cellsizer::comparator::device pmos 6.0 1] \
        mb [cellsizer::comparator::device nmos 20.0 2 2]]
    set entries [cellsizer::comparator::entries $design]
    handcases::same "names" [dict keys $entries] {MB M7 M8 M5 M6}
    foreach {name nf} {MB 2 M7 3 M8 3 M5 1 M6 1} {
        handcases::same "$name fingers" [dict get $entries $name nf] $nf
    }
    handcases::same "M7 units" [dict get $entries M7 m] 8
}

# M3A 4/0.15 um at VDS 0.5 V and VSB 0.5 V: 4 * 0.4 e^-0.25 0.95 = 1.183777 fF
test::case "handcases: drain capacitance of M3A on CBUS" {
    handcases::use
    set cell [dict create m3a [handcases::device nmos 4 0.15]]
    handcases::close "bus load" [cellsizer::comparator::bus_load $cell] 1.183777 1e-6
}

# ---------------------------------------------------------------- comparator budget

# The diode input on the tt 27 C tables beside the budget cell above. The
# PMOS carry 0.004 W / L e^(5 VSG) uA whatever their drain, so M7 100/4 um
# takes VSG = ln(160) / 5 for 16 uA, VCASP sits ln(500) / 5 below VDD, the
# node of M7 and M5 40/1 um ln(100) / 5 above VCASP, and node S trips at
# VDD / 2 + ln(0.8) / 10 between M3 1/1 um and M4 2/1 um. The stack carries
# the same current over either drain, so the mirror error is nil, and the
# followers leak 1e3 (0.01 * 0.5 - 0.004 * 0.6) = 2.6 nA into S.
namespace eval handcases {
    variable icomp [dict merge $stage [dict create structure diode bias 4.0 \
        md [device pmos 2 1] m7 [device pmos 100 4] m5 [device pmos 40 1] \
        m1 [device nmos 0.5 1] m2 [device pmos 0.6 1] m3 [device nmos 1 1] m4 [device pmos 2 1]]]
    variable floors [dict create "tt 27 1.62" 0.6 "tt 27 1.98" 0.9]
    variable comparator {}
}

proc handcases::comparator_budget {} {
    variable comparator
    variable icomp
    variable design
    variable targets
    variable floors
    variable folder
    if {$comparator eq {}} {
        set kit [cellsizer::kit::load sky130]
        set constants [dict create devices [dict create nmos [dict create a_vt 5e-3 a_beta 1e-2] \
            pmos [dict create a_vt 8e-3 a_beta 1e-2]]]
        set limits [dict merge $targets [dict create cout_load 10.0 offset 10.0 offset_sigma 128.0 \
            decide 500.0]]
        set comparator [cellsizer::comparator::budget $kit $limits $constants $icomp $design $floors $folder]
    }
    return $comparator
}

proc handcases::icomp_values {vdd} {
    set vsg   [expr {log(160.0) / 5.0}]
    set vcasp [expr {$vdd - log(500.0) / 5.0}]
    set d     [expr {$vcasp + log(100.0) / 5.0}]
    set cbus  [expr {$vdd - $vsg}]
    set s     [expr {$vdd / 2.0 + log(0.8) / 10.0}]
    set vsd7  [expr {$vdd - $d}]
    set room7 [expr {$vsd7 - 0.06 * exp($vsg) * (1 + 0.2 * $vsd7)}]
    set sat5  [list apply {{d vcasp vsd7 vsd5} {expr {0.06 * exp($d - $vcasp - 0.5 * $vsd7) * (1 + 0.2 * $vsd5)}}}]
    set room5 [expr {$d - $cbus - [{*}$sat5 $d $vcasp $vsd7 [expr {$d - $cbus}]]}]
    set room6 [expr {$d - $s - [{*}$sat5 $d $vcasp $vsd7 [expr {$d - $s}]]}]
    return [dict create vsg $vsg vcasp $vcasp d $d cbus $cbus s $s vsd7 $vsd7 \
        room7 $room7 room5 $room5 room6 $room6]
}

proc handcases::icomp_line {budget name} {
    foreach line [dict get $budget lines] {
        if {[dict get $line name] eq $name} {
            return $line
        }
    }
    error "the comparator budget holds no line '$name'"
}

# VSD of M7 is ln(5) / 5 = 0.3218876 V at every supply.
test::case "handcases: comparator budget bounds of CBUS and node S by hand" {
    handcases::use
    set budget [handcases::comparator_budget]
    set low [handcases::icomp_values 1.62]
    set high [handcases::icomp_values 1.98]
    handcases::close "VSD of M7" [dict get $low vsd7] 0.3218876 1e-6
    foreach vdd {1.62 1.98} values [list $low $high] {
        foreach {quantity key} {cbus cbus node s} {
            set row [lsearch -inline -index 0 [lsearch -all -inline -index 3 [dict get $budget rows] $vdd] $quantity]
            handcases::close "$quantity at $vdd V" [lindex $row 4] [dict get $values $key] 1e-6
        }
    }

    # each line at its own worst point, floors less the 0.05 V margin
    foreach {name key floor limit vdd} {
        "CBUS above vout_lo"                             cbus  {}   margin 1.62
        "CBUS above the edge of saturation of M3A"       cbus  yes  margin {}
        "node S above vout_lo"                           s     {}   margin 1.62
        "node S above the edge of saturation of M3R"     s     yes  margin {}
    } {
        set least {}
        foreach values [list $low $high] supply {1.62 1.98} {
            set base [expr {$floor eq {} ? 0.7 : [dict get $handcases::floors "tt 27 $supply"] - 0.05}]
            set value [expr {[dict get $values $key] - $base}]
            if {$least eq {} || $value < $least} {
                set least $value
                set at $supply
            }
        }
        set line [handcases::icomp_line $budget $name]
        handcases::close $name [dict get $line value] $least 1e-6
        handcases::close "$name margin" [dict get $line margin] [expr {$least - 0.05}] 1e-5
        handcases::close "$name point" [dict get $line point vdd] $at 1e-12
    }

    foreach {name value limit} [list \
            "M7 and M5 VSD above their saturation voltages" \
                [expr {[dict get $low room7] + min([dict get $low room5], [dict get $high room5])}] 0.05 \
            "M7 VSD above its saturation voltage"  [dict get $low room7] 0 \
            "M5 VSD above its saturation voltage"  [expr {min([dict get $low room5], [dict get $high room5])}] 0 \
            "M8 and M6 VSD above their saturation voltages" \
                [expr {[dict get $low room7] + min([dict get $low room6], [dict get $high room6])}] 0.05 \
            "M8 VSD above its saturation voltage"  [dict get $low room7] 0 \
            "M6 VSD above its saturation voltage"  [expr {min([dict get $low room6], [dict get $high room6])}] 0] {
        set line [handcases::icomp_line $budget $name]
        handcases::close $name [dict get $line value] $value 1e-5
        handcases::close "$name limit" [dict get $line limit] $limit 1e-12
        handcases::close "$name margin" [dict get $line margin] [expr {$value - $limit}] 1e-5
    }
}

# The offset terms: no mirror error, 2.6 nA of leakage and a path error of
# nil, since the budget cell carries 16 / 0.95 uA at any output. Their sum
# is held against 10 nA.
test::case "handcases: comparator budget offset terms and their sum by hand" {
    handcases::use
    set budget [handcases::comparator_budget]
    foreach vdd {1.62 1.98} {
        set rows [lsearch -all -inline -index 3 [dict get $budget rows] $vdd]
        handcases::close "mirror row" [lindex [lsearch -inline -index 0 $rows mirror_error] 4] 0.0 0
        handcases::close "leakage row" [lindex [lsearch -inline -index 0 $rows leakage] 4] 2.6 1e-9
        handcases::close "offset row" [lindex [lsearch -inline -index 0 $rows offset] 4] -2.6 1e-9
        test::near "path row" [lindex [lsearch -inline -index 0 $rows path_error] 4] 0.0 0.01
    }
    handcases::close "mirror line" [dict get [handcases::icomp_line $budget \
        "mirror error from the drain difference"] value] 0.0 0
    handcases::close "leakage line" [dict get [handcases::icomp_line $budget \
        "follower leakage into node S"] value] 2.6 1e-9
    set line [handcases::icomp_line $budget "systematic offset, every term at its worst point"]
    test::near "sum" [dict get $line value] 2.6 0.01
    test::near "sum margin" [dict get $line margin] 7.4 0.01
    handcases::close "sum limit" [dict get $line limit] 10.0 1e-12
}

# Offset sigma of M7 100/4 um at VSG ln(160) / 5: overdrive e^(VSG / 2) / 7,
# sqrt(2) 16e3 sqrt((1e-4 + 4 * 64e-6 / overdrive^2) / 800) nA. Recovery
# with the gates 2 * 1000 e^(0.2 VSG) (1 + 0.1 VSD7) fF, 64 cells of M3A
# 1.2/1 um at 1.2 * 0.4 e^-0.25 0.95 fF each, and the drain of M5; settling
# takes 1.5 times the slowest recovery, in steps of 0.1 us.
test::case "handcases: comparator budget offset sigma, recovery and settling by hand" {
    handcases::use
    set budget [handcases::comparator_budget]
    set vsg [expr {log(160.0) / 5.0}]
    set overdrive [expr {exp($vsg / 2.0) / 7.0}]
    set sigma [expr {sqrt(2.0) * 16e3 * sqrt((1e-4 + 4 * 64e-6 / $overdrive ** 2) / 800.0)}]
    set line [handcases::icomp_line $budget "offset sigma of the mirror"]
    handcases::close "offset sigma" [dict get $line value] $sigma 1e-6
    handcases::close "offset sigma margin" [dict get $line margin] [expr {128.0 - $sigma}] 1e-6

    set slowest 0.0
    foreach vdd {1.62 1.98} {
        set values [handcases::icomp_values $vdd]
        dict with values {}
        set vsd5 [expr {$d - $cbus}]
        set load [expr {2 * 1000 * exp(0.2 * $vsg) * (1 + 0.1 * $vsd7) + 64 * 1.2 * 0.4 * exp(-0.25) * 0.95 +
                        40 * 0.5 * exp(-0.5 * $vsd7) * (1 - 0.1 * $vsd5)}]
        set low [expr {log(0.04 * $load / 100.0 * 4 / 0.4) / 5.0}]
        set recover [expr {$load * ($vsg - $low) / 16.0}]
        set row [lsearch -inline -index 0 [lsearch -all -inline -index 3 [dict get $budget rows] $vdd] recover]
        handcases::close "recovery at $vdd V" [lindex $row 4] $recover 1e-5
        set slowest [expr {max($slowest, $recover)}]
    }
    handcases::close "recovery line" [dict get [handcases::icomp_line $budget \
        "recovery of CBUS after a cell change"] value] $slowest 1e-5
    set settle [expr {0.1 * ceil(1.5 * $slowest / 100.0)}]
    handcases::close "settle" [dict get $budget settle] $settle 1e-9
    handcases::close "settle row" [lindex [lsearch -inline -index 0 [dict get $budget rows] settle] 4] $settle 1e-9
}

# ---------------------------------------------------------------- sizes and proofs

# M1 is the two halves M1A and M1B, each 2 units of 2.5 um, so 10 um.
test::case "handcases: devices of the cell from a sizes entry" {
    set kit [cellsizer::kit::load sky130]
    set sizes [dict create \
        unit  [dict create M1A {nfet 2.50 2.00 1 2} M2 {nfet 3.10 0.50 1 1} M4 {nfet 4.55 0.15 1 3} \
                           M3A {nfet 4.40 0.15 1 1}] \
        latch [dict create MLP {pfet 1.20 0.15 1 1} MLN {nfet 0.50 0.50 1 1}] \
        bias  [dict create MCAS {nfet 1.50 4.00 1 3} MCASB {nfet 1.50 4.00 1 3} MP1 {pfet 5.00 1.00 1 4}]]
    set cell [cellsizer::sizes::cell $kit $sizes]
    foreach {key type w l} {
        m1   nmos  10.0   2.00
        m2   nmos  3.1    0.50
        m4   nmos  13.65  0.15
        m3a  nmos  4.4    0.15
        mlp  pmos  1.2    0.15
        mln  nmos  0.5    0.50
        mcas nmos  4.5    4.00
        mp   pmos  20.0   1.00
    } {
        handcases::same "$key type" [dict get $cell $key type] $type
        handcases::close "$key width" [dict get $cell $key w] $w 1e-12
        handcases::close "$key length" [dict get $cell $key l] $l 1e-12
    }
    handcases::same "diode stack" [dict get $cell mcas stack] 2
    dict unset sizes bias MCASB
    handcases::same "single diode" [dict get [cellsizer::sizes::cell $kit $sizes] mcas stack] 1

    # an entry gives the width of one unit
    set line [cellsizer::sizes::entry $kit unit M1A [dict create type nmos w 10.0 l 2 m 4]]
    handcases::same "entry" $line "dict set sizes unit  M1A   {nfet    2.50   2.00  1   4}"
}

# 10 nA more over 0.1 V is 10 MOhm, 30 nA over 0.2 V 6.67 MOhm
test::case "handcases: output resistance and compliance edge of a sweep" {
    set volts {0.5 0.6 0.7 0.8}
    set currents {10.00e-6 10.01e-6 10.03e-6 10.03e-6}
    set routs [cellsizer::unitproof::resistances $volts $currents]
    foreach got [lrange $routs 0 2] want [list 10.0 [expr {20.0 / 3.0}] 10.0] {
        handcases::close "rout" $got $want 1e-6
    }
    handcases::same "flat end" [lindex $routs 3] Inf
    set least [cellsizer::unitproof::least_rout $volts $routs 0.55 0.8]
    handcases::close "least" [dict get $least rout] [expr {20.0 / 3.0}] 1e-6
    handcases::close "least at" [dict get $least vout] 0.6 1e-12

    # 5 MOhm between 4 and 8 MOhm, joined in log: 0.5 + 0.1 log2(1.25)
    set volts {0.3 0.4 0.5 0.6 0.7 0.8}
    set routs {1.0 2.0 4.0 8.0 16.0 32.0}
    set edge [cellsizer::unitproof::edge $volts $routs 0.7 5.0]
    handcases::close "edge" [dict get $edge edge] [expr {0.5 + 0.1 * log(1.25) / log(2.0)}] 1e-9
    handcases::same "edge within" [dict get $edge below] 0
    set edge [cellsizer::unitproof::edge $volts $routs 0.7 20.0]
    handcases::close "edge at vout_lo" [dict get $edge edge] 0.7 1e-12
    set edge [cellsizer::unitproof::edge $volts $routs 0.7 0.5]
    handcases::close "edge at the floor" [dict get $edge edge] 0.3 1e-12
    handcases::same "edge below" [dict get $edge below] 1

    # 30 % of 10 nA allows 3 nA, and 2 nA is the least allowed
    set verdict [cellsizer::unitproof::judge_cal 10.0 12.5 0.3 2.0]
    handcases::close "allowed" [dict get $verdict allowed] 3.0 1e-12
    handcases::close "gap" [dict get $verdict gap] -2.5 1e-12
    set verdict [cellsizer::unitproof::judge_cal -2.0 -0.5 0.3 2.0]
    handcases::close "allowed at the floor" [dict get $verdict allowed] 2.0 1e-12
    handcases::close "gap at the floor" [dict get $verdict gap] -1.5 1e-12
    set verdict [cellsizer::unitproof::judge_edge 0.56 0.52 0.05]
    handcases::close "edge gap" [dict get $verdict gap] 0.04 1e-9
}

# CBUS at the window centre, (0.7 + VDD) / 2, unless the predictions put
# cal_error at a floor of their own
test::case "handcases: supplies, temperatures and CBUS of a proof corner" {
    set kit [cellsizer::kit::load sky130]
    set targets [dict create supply {1.62 1.98} temps {-40 125} vout_lo 0.7]
    set rows [list [dict create quantity cal_error process tt temp 125 vdd 1.98 value 3.0 unit nA at 1.5]]
    set combos [cellsizer::unitproof::combos $targets tt $kit $rows]
    set want {{1.62 -40 1.16} {1.62 125 1.16} {1.98 -40 1.34} {1.98 125 1.5} {1.80 27 1.25}}
    handcases::same "count" [llength $combos] 5
    foreach got $combos expected $want {
        lassign $got vdd temp cbus
        lassign $expected want_vdd want_temp want_cbus
        handcases::close "supply" $vdd $want_vdd 1e-12
        handcases::same "temperature" $temp $want_temp
        handcases::close "CBUS at $vdd V, $temp C" $cbus $want_cbus 1e-12
    }
}

# 3 sqrt(2^2) 0.01 = 0.06 unit currents at 3 bits
test::case "handcases: INL of a small array" {
    handcases::close "3 bits" [cellsizer::mismatch::inl 0.01 3] 0.06 1e-12
    handcases::close "1 bit" [cellsizer::mismatch::inl 0.002 1] 0.006 1e-12
    handcases::close "sigma/I" [cellsizer::mismatch::sigma \
        [dict create devices [dict create nmos [dict create a_vt 0.0 a_beta 0.02]]] nmos 2.0 1.0 0.2] 0.01 1e-12
}
