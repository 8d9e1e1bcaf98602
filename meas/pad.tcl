# carrier pad: its swing and the current of its ESD diode to vss, from a cw run
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here waveform.tcl]
source [file join $here efficiency.tcl]
source [file join $here report.tcl]

namespace eval pad {
    variable carrier 315e6
    variable periods 64
    variable node v(xtx.carrier_pad)
    # The kit's diodevss_2kv is a diode from vss (anode) to the pad, so its current is
    # positive while the pad sits below vss. ngspice's id holds the junction capacitance's
    # current as well, which on the carrier pad is about twenty times the conduction, so
    # capcur is taken off.
    variable diode {i(@d.xtx.xpcar.xesdn.diodevss_2kv[id])}
    variable displacement {@d.xtx.xpcar.xesdn.diodevss_2kv[capcur]}
}

proc pad::measure {path} {
    variable carrier
    variable periods
    variable node
    variable diode
    variable displacement

    set run [rawfile::read $path]
    set time [rawfile::time $run]
    set window [waveform::last_periods $time $carrier $periods]
    set swing [rawfile::vector $run $node]
    set conduction {}
    foreach total [rawfile::vector $run $diode] capacitive [rawfile::vector $run $displacement] {
        lappend conduction [expr {$total - $capacitive}]
    }

    return [dict create \
        pad_min_mv [expr {1e3 * [waveform::minimum $time $swing $window]}] \
        pad_max_mv [expr {1e3 * [waveform::maximum $time $swing $window]}] \
        esd_peak_ua [expr {1e6 * [waveform::maximum $time $conduction $window]}]]
}

if {[report::is_main]} {
    report::run pad {
        if {[llength $::argv] != 1} {
            efficiency::fail "usage: pad.tcl CW_RAW"
        }
        report::print [pad::measure [lindex $::argv 0]]
    }
}
