# ----------------------------------------------------------------------------
# mismatch.tcl   current mismatch of a device and INL of an array
# ----------------------------------------------------------------------------

namespace eval cellsizer::mismatch {}

proc cellsizer::mismatch::positive {label value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "$label '$value' is not a number above zero"
    }
}

# ---------------------------------------------------------------- relation

# sigma/I of one device from W and L in um, the overdrive in V and the pair
# constants of cellsizer::constants::load. The callers take the overdrive as
# 2 ID/gm, which equals VGS - VT in strong inversion.
proc cellsizer::mismatch::sigma {constants type w l overdrive} {
    if {![dict exists $constants devices $type]} {
        error "the constants hold no device '$type': they hold\
            [join [dict keys [dict get $constants devices]] {, }]"
    }
    set device [dict get $constants devices $type]
    foreach key {a_vt a_beta} {
        if {![dict exists $device $key]} {
            error "the constants of $type hold no $key"
        }
    }
    positive W $w
    positive L $l
    if {![string is double -strict $overdrive]} {
        error "overdrive '$overdrive' is not a number"
    }
    if {$overdrive <= 0} {
        error "overdrive $overdrive V is not above zero"
    }
    set a_vt   [dict get $device a_vt]
    set a_beta [dict get $device a_beta]
    set variance [expr {($a_beta ** 2 + 4.0 * $a_vt ** 2 / $overdrive ** 2) / (2.0 * $w * $l)}]
    return [expr {sqrt($variance)}]
}

# ---------------------------------------------------------------- INL

# 3-sigma INL of a unary array in unit currents, with half of the 2^N
# elements on at mid-scale
proc cellsizer::mismatch::inl {sigma bits} {
    positive sigma/I $sigma
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 30} {
        error "resolution '$bits' is not a whole number of bits from 1 to 30"
    }
    return [expr {3.0 * sqrt(2.0 ** ($bits - 1)) * $sigma}]
}
