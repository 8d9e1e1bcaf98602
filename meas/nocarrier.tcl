# nocarrier figures: supply currents of an enabled stage with no carrier
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here waveform.tcl]
source [file join $here efficiency.tcl]
source [file join $here report.tcl]

namespace eval nocarrier {
    # averaging window at the end of the run, s
    variable window_length 500e-9
    # the receiver input may move this much across the window, volt
    variable drift_tolerance 2e-3
}

proc nocarrier::measure {path vdd vdd2} {
    variable window_length
    variable drift_tolerance

    set run [rawfile::read $path]
    set time [rawfile::time $run]
    set t_end [lindex $time end]
    set window [list [expr {$t_end - $window_length}] $t_end]

    # enable edge
    set level [expr {0.5 * $vdd}]
    set edges [waveform::crossings $time [rawfile::vector $run v(en)] $level rise [list [lindex $time 0] $t_end]]
    if {[llength $edges] != 1} {
        efficiency::fail "en rises through VDD1/2 [llength $edges] times, not once"
    }
    set t_enable [lindex $edges 0]
    if {$t_enable >= [lindex $window 0]} {
        efficiency::fail "en rises inside the averaging window"
    }

    # settled input
    # We take the input's spread across the window rather than its two ends,
    # because a ringing input can come back to the same value at both ends.
    set input [rawfile::one_of $run {v(xtx.xcore.xrx.inp) v(xtx.xcore.xrx_inp)}]
    set drift [expr {[waveform::maximum $time $input $window] - [waveform::minimum $time $input $window]}]
    if {abs($drift) > $drift_tolerance} {
        efficiency::fail "receiver input still moves [format %.1f [expr {1e3 * $drift}]] mV over the averaging window"
    }

    # VDD2 current, checked against its own source's voltage
    efficiency::check_voltage $run vdd2 $vdd2 $window
    set current2 [rawfile::vector $run i(vvdd2)]
    set idd2 [expr {-[waveform::mean $time $current2 $window]}]
    set peak2 [waveform::maximum $time [lmap value $current2 {expr {-$value}}] [list $t_enable $t_end]]
    if {$peak2 <= 0} {
        efficiency::fail "VDD2 never draws current after enable; check the direction of Vvdd2"
    }

    set gate [rawfile::vector $run v(xtx.xcore.gate)]
    return [dict create \
        idd2_ua [expr {1e6 * $idd2}] \
        p_vdd1_uw [expr {1e6 * [efficiency::supply_power $run vdd1 $vdd $window]}] \
        peak_idd2_ua [expr {1e6 * $peak2}] \
        gate_max_pct [expr {100.0 * [waveform::maximum $time $gate [list $t_enable $t_end]] / $vdd}] \
        bias_mv [expr {1e3 * [waveform::mean $time $input $window]}]]
}

if {[report::is_main]} {
    report::run nocarrier {
        set path [file join [efficiency::corner_dir] nocarrier.raw]
        report::print [nocarrier::measure $path [efficiency::corner_voltage SIGNOFF_VDD] [efficiency::corner_voltage SIGNOFF_VDD2]]
    }
}
