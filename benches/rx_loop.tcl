# rx_loop: phase margin of the receiver's replica loop, by Middlebrook double injection
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas report.tcl]
source [file join $root meas complex.tcl]
source [file join $root meas spice.tcl]

namespace eval rx_loop {
    variable sweep "dec 40 1k 10G"
    # printed with the figures; it holds no '=', so it is not read as one
    variable netlist_note "rx_loop runs on the leaf schematics, because the extracted core holds no leaf subcircuits"
}

proc rx_loop::fail {message} {
    return -code error $message
}

proc rx_loop::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# The cells with the replica's gates moved from trip to trip_loop, so a source between
# trip and trip_loop opens the loop between the replica's drains and its own gates
proc rx_loop::opened_netlist {text injection} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+stadua_rx\s}]
    if {$start < 0} {
        fail "the netlist holds no stadua_rx"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    set replica {}
    for {set index $start} {$index < $end} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![string match -nocase xm* [lindex $words 0]] || [string tolower [lindex $words 2]] ne "trip"} {
            continue
        }
        # The loop is only opened whole if every gate on trip belongs to the replica
        if {[string tolower [lindex $words 1]] ne "trip"} {
            fail "[lindex $words 0] has its gate on trip but its drain on [lindex $words 1], so the replica loop cannot be opened at its gates"
        }
        lappend replica $index
    }
    if {![llength $replica]} {
        fail "stadua_rx has no device with its drain and gate on trip"
    }
    foreach index $replica {
        set device [regsub {^(\S+\s+\S+\s+)\S+(\s)} [lindex $lines $index] {\1trip_loop\2}]
        lset lines $index $device
    }
    return [join [linsert $lines $end {*}$injection] \n]
}

proc rx_loop::deck {header cells root raw} {
    return [join [list \
        "* rx_loop: receiver replica loop opened at the replica's gates" \
        ".include $header" \
        ".include $cells" \
        ".include $root/circuits/coil.spice" \
        ".include $root/circuits/stadua_core.spice" \
        ".include $root/circuits/pad.spice" \
        ".include $root/circuits/stadua_tx.spice" \
        "Vvdd1 vdd1 0 {vdd}" \
        "Vvdd2 vdd2 0 {vdd2}" \
        "Vcarrier carrier_src 0 0" \
        "Rcarrier carrier_src carrier 50" \
        "Vdata data_src 0 {vdd}" \
        "Rdata data_src data 50" \
        "Ven en_src 0 {vdd}" \
        "Ren en_src en 50" \
        "XTX vdd1 vdd2 0 carrier data en out stadua_tx" \
        "Rload out 0 50" \
        ".save v(xtx.xcore.xrx.trip) v(xtx.xcore.xrx.trip_loop) i(v.xtx.xcore.xrx.vloop)" \
        ".control" \
        "set filetype=ascii" \
        "ac $rx_loop::sweep" \
        "write $raw" \
        ".endc" \
        ".end"] \n]
}

proc rx_loop::simulate {name text} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    return [rawfile::read [spice::run $name]]
}

# Loop gain from the voltage ratio Tv and the current ratio Ti:
# T = (Tv Ti - 1) / (Tv + Ti + 2)
proc rx_loop::loop_gain {voltage_run current_run} {
    set frequency [lmap value [rawfile::vector $voltage_run frequency] {lindex $value 0}]
    set check [lmap value [rawfile::vector $current_run frequency] {lindex $value 0}]
    if {$frequency ne $check} {
        fail "the two injections were swept over different frequencies"
    }
    set gains {}
    foreach driven [rawfile::vector $voltage_run v(xtx.xcore.xrx.trip)] \
            fed [rawfile::vector $voltage_run v(xtx.xcore.xrx.trip_loop)] \
            source [rawfile::vector $current_run i(v.xtx.xcore.xrx.vloop)] {
        # the source's current runs from trip_loop to trip, so the gate side takes -i
        # and the drain side the rest of the unit injection
        set voltage_ratio [complex::divide [complex::negate $driven] $fed]
        set to_feedback [complex::negate $source]
        set to_inverter [complex::add {1 0} $source]
        set current_ratio [complex::divide $to_inverter $to_feedback]
        set numerator [complex::add [complex::multiply $voltage_ratio $current_ratio] {-1 0}]
        set denominator [complex::add [complex::add $voltage_ratio $current_ratio] {2 0}]
        if {[catch {complex::divide $numerator $denominator} gain]} {
            fail "the loop gain has a zero denominator"
        }
        lappend gains $gain
    }
    return [list $frequency $gains]
}

# Phase margin at the first unity crossing, with the phase unwrapped from the
# lowest frequency
proc rx_loop::margin {frequency gains} {
    set magnitudes {}
    set phases {}
    set previous {}
    set turns 0.0
    foreach gain $gains {
        lappend magnitudes [complex::magnitude $gain]
        set phase [complex::phase_deg $gain]
        if {$previous ne {}} {
            set step [expr {$phase + $turns - $previous}]
            if {$step > 180} { set turns [expr {$turns - 360.0}] }
            if {$step < -180} { set turns [expr {$turns + 360.0}] }
        }
        set previous [expr {$phase + $turns}]
        lappend phases $previous
    }

    # A loop whose gain stays below 1 has no crossover and no margin to print,
    # so it fails here rather than reading as a pass.
    if {[lindex $magnitudes 0] < 1.0} {
        fail "loop gain is [format %.3g [lindex $magnitudes 0]] at [lindex $frequency 0] Hz and never reaches 1, so there is no crossover"
    }
    if {abs([lindex $phases 0]) > 45} {
        fail "loop phase at [lindex $frequency 0] Hz is [format %.1f [lindex $phases 0]] deg, not near 0, so the feedback is not negative there"
    }
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set m_a [lindex $magnitudes [expr {$k - 1}]]
        set m_b [lindex $magnitudes $k]
        if {$m_a >= 1.0 && $m_b < 1.0} {
            set share [expr {log($m_a) / (log($m_a) - log($m_b))}]
            set f_a [lindex $frequency [expr {$k - 1}]]
            set f_b [lindex $frequency $k]
            set p_a [lindex $phases [expr {$k - 1}]]
            set p_b [lindex $phases $k]
            set crossover [expr {$f_a * pow($f_b / $f_a, $share)}]
            set phase [expr {$p_a + $share * ($p_b - $p_a)}]
            return [list [expr {180.0 + $phase}] $crossover [lindex $magnitudes 0]]
        }
    }
    fail "loop gain stays above 1 up to [lindex $frequency end] Hz"
}

if {[report::is_main]} {
    report::run rx_loop {
        set header [rx_loop::environment SIGNOFF_HEADER]
        set netlist [rx_loop::environment SIGNOFF_NETLIST]
        cd [rx_loop::environment SIGNOFF_DIR]
        puts $rx_loop::netlist_note

        set channel [open $netlist r]
        set cells [read $channel]
        close $channel

        # voltage injection, then current injection with the source at 0 V
        set voltage_cells [rx_loop::opened_netlist $cells {"VLOOP trip_loop trip dc 0 ac 1"}]
        set current_cells [rx_loop::opened_netlist $cells {"VLOOP trip_loop trip dc 0" "ILOOP vss trip dc 0 ac 1"}]
        foreach {name text} [list rx_loop_voltage $voltage_cells rx_loop_current $current_cells] {
            set channel [open $name.cells.spice w]
            puts $channel $text
            close $channel
        }
        set voltage_run [rx_loop::simulate rx_loop_voltage [rx_loop::deck $header rx_loop_voltage.cells.spice $root rx_loop_voltage.raw]]
        set current_run [rx_loop::simulate rx_loop_current [rx_loop::deck $header rx_loop_current.cells.spice $root rx_loop_current.raw]]

        lassign [rx_loop::loop_gain $voltage_run $current_run] frequency gains
        lassign [rx_loop::margin $frequency $gains] phase_margin crossover low_gain
        report::print [dict create \
            phase_margin_deg $phase_margin \
            crossover_mhz [expr {1e-6 * $crossover}] \
            low_gain_db [expr {20.0 * log10($low_gain)}]]
    }
}
