# network figures: drain impedance and transfer to the load at the carrier and its harmonics
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here efficiency.tcl]
source [file join $here complex.tcl]
source [file join $here report.tcl]

namespace eval network {
    variable carrier 315e6
    variable highest 10
    # relative tolerance on the analysis frequencies
    variable frequency_tolerance 1e-6
}

# Index of each harmonic 1..highest in the frequency vector
proc network::harmonic_points {frequency} {
    variable carrier
    variable highest
    variable frequency_tolerance
    set points {}
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        set wanted [expr {$harmonic * $carrier}]
        set found -1
        set index 0
        foreach value $frequency {
            if {abs([lindex $value 0] - $wanted) <= $frequency_tolerance * $wanted} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            efficiency::fail "the analysis holds no point at [expr {$wanted / 1e6}] MHz"
        }
        lappend points $found
    }
    return $points
}

proc network::measure {path} {
    set run [rawfile::read $path]
    if {![dict get $run complex]} {
        efficiency::fail "$path is not the output of an AC analysis"
    }
    set frequency [rawfile::vector $run frequency]
    set drain [rawfile::vector $run v(xtx.drain)]
    set out [rawfile::vector $run v(out)]
    set current [rawfile::vector $run i(vsense)]

    # impedance and transfer at each harmonic
    set impedance {}
    set transfer {}
    foreach point [harmonic_points $frequency] {
        # the sense source points from the drain back to the test source, so it reads the current negated
        lassign [lindex $current $point] real imaginary
        set injected [list [expr {-$real}] [expr {-$imaginary}]]
        if {[complex::magnitude $injected] < 1e-3} {
            efficiency::fail "the test current is missing at point $point"
        }
        set drain_impedance [complex::divide [lindex $drain $point] $injected]
        # a passive drain has no negative resistance; one here means a reversed current
        if {[lindex $drain_impedance 0] < -1e-6 * [complex::magnitude $drain_impedance]} {
            efficiency::fail "the drain shows a negative resistance at point $point; check the sense source's direction"
        }
        lappend impedance $drain_impedance
        lappend transfer [complex::magnitude [complex::divide [lindex $out $point] $injected]]
    }
    set first [lindex $transfer 0]
    if {$first <= 0} {
        efficiency::fail "no transfer to the load at the carrier"
    }
    set relative {}
    foreach value [lrange $transfer 1 end] {
        if {$value <= 0} {
            efficiency::fail "a harmonic transfer of zero has no level in dB"
        }
        lappend relative [expr {20.0 * log10($value / $first)}]
    }

    # largest transfer from the 4th harmonic up
    set upper_db {}
    set harmonic 4
    foreach level [lrange $relative 2 end] {
        if {$upper_db eq {} || $level > $upper_db} {
            set upper_db $level
            set upper_harmonic $harmonic
        }
        incr harmonic
    }

    return [dict create \
        z_f0_ohm [complex::magnitude [lindex $impedance 0]] \
        z_f0_deg [complex::phase_deg [lindex $impedance 0]] \
        z_2f0_ohm [complex::magnitude [lindex $impedance 1]] \
        z_3f0_ohm [complex::magnitude [lindex $impedance 2]] \
        h2_rel_db [lindex $relative 0] \
        h3_rel_db [lindex $relative 1] \
        h4_10_rel_db $upper_db \
        h4_10_harmonic $upper_harmonic]
}

if {[report::is_main]} {
    report::run network {
        report::print [network::measure [file join [efficiency::corner_dir] network.raw]]
    }
}
