# Figures of a one-sided amplitude spectrum about the carrier

namespace eval spectrum {
    variable load_ohm 50.0
}

proc spectrum::fail {message} {
    return -code error -errorcode {SPECTRUM} $message
}

# Carrier power, the strongest other line within span of it, and the bandwidth that holds
# all but 0.5% of the total power on each side, counted in whole bins. The power outside the given bins is not
# known by side, so each edge counts all of it, which can only widen the bandwidth.
proc spectrum::figures {frequencies amplitudes carrier total_power span} {
    variable load_ohm
    set step [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / ([llength $frequencies] - 1)}]
    if {$step <= 0} {
        fail "frequencies do not rise"
    }
    set powers {}
    set in_bins 0.0
    set carrier_index -1
    set nearest {}
    foreach frequency $frequencies amplitude $amplitudes {
        set power [expr {$amplitude * $amplitude / (2.0 * $load_ohm)}]
        lappend powers $power
        set in_bins [expr {$in_bins + $power}]
        if {$nearest eq {} || abs($frequency - $carrier) < $nearest} {
            set nearest [expr {abs($frequency - $carrier)}]
            set carrier_index [expr {[llength $powers] - 1}]
        }
    }
    if {$nearest > 0.5 * $step} {
        fail "no bin within half a bin of the carrier"
    }
    set carrier_power [lindex $powers $carrier_index]
    if {$carrier_power <= 0} {
        fail "no carrier"
    }
    set outside [expr {$total_power - $in_bins}]
    if {$outside > 0.005 * $total_power || $outside < -0.001 * $total_power} {
        fail "the bins hold [format %.4g [expr {100.0 * $in_bins / $total_power}]]% of the total power"
    }
    set outside [expr {max($outside, 0.0)}]

    # strongest line other than the carrier
    set strongest {}
    set offset {}
    foreach frequency $frequencies power $powers {
        set distance [expr {$frequency - $carrier}]
        if {abs($distance) < 0.5 * $step || abs($distance) > $span} {
            continue
        }
        if {$strongest eq {} || $power > $strongest} {
            set strongest $power
            set offset $distance
        }
    }
    if {$strongest eq {}} {
        fail "no bin beside the carrier within [expr {$span / 1e6}] MHz"
    }

    # occupied bandwidth, 0.5% of the total power outside each edge
    set limit [expr {0.005 * $total_power}]
    set sum $outside
    for {set low 0} {$low < [llength $powers]} {incr low} {
        set sum [expr {$sum + [lindex $powers $low]}]
        if {$sum > $limit} {
            break
        }
    }
    set sum $outside
    for {set high [expr {[llength $powers] - 1}]} {$high >= 0} {incr high -1} {
        set sum [expr {$sum + [lindex $powers $high]}]
        if {$sum > $limit} {
            break
        }
    }
    if {$low > $high} {
        fail "the occupied band has no width"
    }
    return [dict create \
        carrier_dbm [expr {10.0 * log10($carrier_power / 1e-3)}] \
        sideband_dbc [expr {10.0 * log10(max($strongest, 1e-300) / $carrier_power)}] \
        sideband_offset_mhz [expr {$offset / 1e6}] \
        obw_mhz [expr {([lindex $frequencies $high] - [lindex $frequencies $low] + $step) / 1e6}] \
        carrier_share_pct [expr {100.0 * $carrier_power / $total_power}]]
}
