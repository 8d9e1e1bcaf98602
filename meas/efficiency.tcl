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

# Fundamental and harmonic amplitudes of the load voltage, as power and dBc
proc efficiency::load_spectrum {run node frequency window} {
    variable load_ohm
    set time [rawfile::time $run]
    set voltage [rawfile::vector $run "v($node)"]
    lassign [waveform::harmonics $time $voltage $frequency 3 $window] first second third
    if {$first <= 0} {
        fail "no carrier at $node"
    }
    set power [expr {$first * $first / (2.0 * $load_ohm)}]
    return [dict create \
        power $power \
        dbm [expr {10.0 * log10($power / 1e-3)}] \
        h2_dbc [expr {20.0 * log10(max($second, 1e-30) / $first)}] \
        h3_dbc [expr {20.0 * log10(max($third, 1e-30) / $first)}]]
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
