# Supply power and efficiencies of the stage

namespace eval efficiency {
    # load of every bench, ohm
    variable load_ohm 50.0
    # a supply's mean voltage must match its corner value this closely, volt
    variable voltage_tolerance 2e-3
}

proc efficiency::fail {message} {
    return -code error -errorcode {EFFICIENCY} $message
}

# Expected supply voltage from the corner's environment
proc efficiency::corner_voltage {variable} {
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
        fail "environment variable $variable is not set to a voltage"
    }
    return $::env($variable)
}

# Voltage vector of a supply node, whose mean must match the corner's value
proc efficiency::check_voltage {run node expected window} {
    variable voltage_tolerance
    set voltage [rawfile::vector $run "v($node)"]
    set mean_voltage [waveform::mean [rawfile::time $run] $voltage $window]
    if {abs($mean_voltage - $expected) > $voltage_tolerance} {
        fail "supply $node sits at [format %.4f $mean_voltage] V, not the corner's $expected V"
    }
    return $voltage
}

# Mean power that one source delivers, with its voltage and current read from the
# same named source (node NODE driven by source vNODE), of either sign
proc efficiency::source_power {run node expected window} {
    set time [rawfile::time $run]
    set voltage [check_voltage $run $node $expected $window]
    set current [rawfile::vector $run "i(v$node)"]

    # ngspice counts a source's current into its positive node, so a supply draws negative
    return [expr {-[waveform::mean $time [waveform::multiply $voltage $current] $window]}]
}

# The same for a supply, which must deliver power
proc efficiency::supply_power {run node expected window} {
    set power [source_power $run $node $expected $window]
    if {$power <= 0} {
        fail "supply $node delivers no power ([format %.3g $power] W)"
    }
    return $power
}

# Power of the carrier alone at the load, in dBm
proc efficiency::carrier_dbm {run node frequency window} {
    set amplitude [load_amplitudes $run $node $frequency 1 $window]
    return [expr {10.0 * log10([carrier_power $amplitude] / 1e-3)}]
}

# Carrier power in the second half of the window against the first, dB, to tell whether the
# output has settled
proc efficiency::settle_db {run node frequency window} {
    lassign $window t_start t_end
    set t_half [expr {$t_start + 0.5 * ($t_end - $t_start)}]
    set early [carrier_dbm $run $node $frequency [list $t_start $t_half]]
    set late [carrier_dbm $run $node $frequency [list $t_half $t_end]]
    return [expr {$late - $early}]
}

# Carrier power at the load and each harmonic up to the 10th in dBc, with the
# largest of the 4th to the 10th and its number
proc efficiency::load_spectrum {run node frequency window} {
    set amplitudes [load_amplitudes $run $node $frequency 10 $window]
    set first [lindex $amplitudes 0]
    set power [carrier_power $first]
    set spectrum [dict create power $power dbm [expr {10.0 * log10($power / 1e-3)}]]

    set upper_dbc {}
    set upper_harmonic {}
    for {set harmonic 2} {$harmonic <= 10} {incr harmonic} {
        set level [expr {20.0 * log10(max([lindex $amplitudes $harmonic-1], 1e-30) / $first)}]
        dict set spectrum h${harmonic}_dbc $level
        if {$harmonic >= 4 && ($upper_dbc eq {} || $level > $upper_dbc)} {
            set upper_dbc $level
            set upper_harmonic $harmonic
        }
    }
    dict set spectrum h4_10_dbc $upper_dbc
    dict set spectrum h4_10_harmonic $upper_harmonic
    return $spectrum
}

proc efficiency::load_amplitudes {run node frequency count window} {
    set time [rawfile::time $run]
    set voltage [rawfile::vector $run "v($node)"]
    set amplitudes [waveform::harmonics $time $voltage $frequency $count $window]
    if {[lindex $amplitudes 0] <= 0} {
        fail "no carrier at $node"
    }
    return $amplitudes
}

proc efficiency::carrier_power {amplitude} {
    variable load_ohm
    return [expr {$amplitude * $amplitude / (2.0 * $load_ohm)}]
}

# Drain and global efficiency in percent, each bounded to (0, 100] and global below drain
proc efficiency::efficiencies {output_power vdd1_power vdd2_power} {
    set drain [expr {100.0 * $output_power / $vdd2_power}]
    set global [expr {100.0 * $output_power / ($vdd1_power + $vdd2_power)}]
    if {$drain <= 0 || $drain > 100} {
        fail "drain efficiency of [format %.1f $drain]% is impossible; check the supply assignment"
    }
    if {$global <= 0 || $global > 100} {
        fail "global efficiency of [format %.1f $global]% is impossible; check the supply assignment"
    }
    if {$global >= $drain} {
        fail "global efficiency [format %.1f $global]% is not below drain efficiency [format %.1f $drain]%"
    }
    return [list $drain $global]
}

# Run folder of the corner under measurement
proc efficiency::corner_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR does not name the run folder"
    }
    return $::env(SIGNOFF_DIR)
}
