# core figures: switch gate duty at VDD1/2, and its drift across the window
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here waveform.tcl]
source [file join $here efficiency.tcl]
source [file join $here report.tcl]

namespace eval core {
    variable carrier 315e6
    variable periods 32
    # the duty of the two halves of the window may differ by this much, in points
    variable settled_pct 1.0
}

proc core::measure {path vdd} {
    variable carrier
    variable periods
    variable settled_pct

    set run [rawfile::read $path]
    set time [rawfile::time $run]
    set window [waveform::last_periods $time $carrier $periods]
    lassign $window t_start t_end
    efficiency::check_voltage $run vdd1 $vdd $window

    set gate [rawfile::vector $run v(xtx.xcore.gate)]
    set level [expr {0.5 * $vdd}]
    set rises [llength [waveform::crossings $time $gate $level rise $window]]
    if {$rises < $periods - 1} {
        efficiency::fail "switch gate rises through VDD1/2 $rises times in $periods periods"
    }

    # the receiver's bias must have settled, or the duty still drifts
    set t_half [expr {$t_start + 0.5 * ($t_end - $t_start)}]
    set early [waveform::duty $time $gate $level [list $t_start $t_half]]
    set late [waveform::duty $time $gate $level [list $t_half $t_end]]
    set drift [expr {100.0 * ($late - $early)}]
    if {abs($drift) > $settled_pct} {
        efficiency::fail "gate duty still drifts: [format %.2f [expr {100.0 * $early}]]%, then [format %.2f [expr {100.0 * $late}]]%"
    }

    return [dict create \
        duty_pct [expr {100.0 * [waveform::duty $time $gate $level $window]}] \
        duty_drift_pct $drift]
}

if {[report::is_main]} {
    report::run core {
        set path [file join [efficiency::corner_dir] core.raw]
        report::print [core::measure $path [efficiency::corner_voltage SIGNOFF_VDD]]
    }
}
