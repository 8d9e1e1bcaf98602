# startup figures: time to a settled receiver bias and a switching gate, peak VDD2 current
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here waveform.tcl]
source [file join $here efficiency.tcl]
source [file join $here report.tcl]

namespace eval startup {
    variable carrier 315e6
    # the input's period mean must sit this close to its final bias, volt
    variable bias_tolerance 10e-3
    # the final bias is the input's mean over the last whole periods of the run
    variable final_periods 20
    # and those periods' two halves may differ by this much, volt
    variable drift_tolerance 2e-3
    variable gate_periods 20
    variable rail_fraction 0.1
    variable duty_min 0.35
    variable duty_max 0.45
}

# Mean, minimum, maximum and share above level of each whole period from t0,
# in one pass with the samples split at the period edges
proc startup::periods {time values t0 period level} {
    set count [expr {int(floor(([lindex $time end] - $t0) / $period))}]
    if {$count < 1} {
        efficiency::fail "the run holds no whole carrier period after enable"
    }
    set means {}
    set minima {}
    set maxima {}
    set highs {}
    set index 0
    set last [expr {[llength $time] - 1}]
    while {$index < $last && [lindex $time [expr {$index + 1}]] <= $t0} {
        incr index
    }
    for {set k 0} {$k < $count} {incr k} {
        set t_start [expr {$t0 + $k * $period}]
        set t_end [expr {$t_start + $period}]
        set area 0.0
        set high 0.0
        set low Inf
        set peak -Inf
        while {$index < $last} {
            set t_a [lindex $time $index]
            set t_b [lindex $time [expr {$index + 1}]]
            set v_a [lindex $values $index]
            set v_b [lindex $values [expr {$index + 1}]]
            set slope [expr {($v_b - $v_a) / ($t_b - $t_a)}]

            # the part of this segment inside the period
            set left [expr {max($t_a, $t_start)}]
            set right [expr {min($t_b, $t_end)}]
            if {$right > $left} {
                set v_left [expr {$v_a + $slope * ($left - $t_a)}]
                set v_right [expr {$v_a + $slope * ($right - $t_a)}]
                set area [expr {$area + 0.5 * ($v_left + $v_right) * ($right - $left)}]
                set low [expr {min($low, $v_left, $v_right)}]
                set peak [expr {max($peak, $v_left, $v_right)}]
                if {$v_left > $level && $v_right > $level} {
                    set high [expr {$high + $right - $left}]
                } elseif {($v_left > $level) != ($v_right > $level)} {
                    set t_cross [expr {$left + ($level - $v_left) / $slope}]
                    set high [expr {$high + ($v_left > $level ? $t_cross - $left : $right - $t_cross)}]
                }
            }
            if {$t_b > $t_end} {
                break
            }
            incr index
        }
        lappend means [expr {$area / $period}]
        lappend minima $low
        lappend maxima $peak
        lappend highs [expr {$high / $period}]
    }
    return [list $means $minima $maxima $highs]
}

proc startup::mean_of {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc startup::measure {path vdd} {
    variable carrier
    variable bias_tolerance
    variable final_periods
    variable drift_tolerance
    variable gate_periods
    variable rail_fraction
    variable duty_min
    variable duty_max

    set run [rawfile::read $path]
    set time [rawfile::time $run]
    set period [expr {1.0 / $carrier}]
    set level [expr {0.5 * $vdd}]

    # enable edge
    set en [rawfile::vector $run v(en)]
    set edges [waveform::crossings $time $en $level rise [list [lindex $time 0] [lindex $time end]]]
    if {[llength $edges] != 1} {
        efficiency::fail "en rises through VDD1/2 [llength $edges] times, not once"
    }
    set t_enable [lindex $edges 0]

    # receiver input and its final bias
    set input [rawfile::one_of $run {v(xtx.xcore.xrx.inp) v(xtx.xcore.xrx_inp)}]
    lassign [periods $time $input $t_enable $period $level] input_means
    set count [llength $input_means]
    if {$count < $final_periods + $gate_periods} {
        efficiency::fail "only $count carrier periods after enable"
    }
    set tail [lrange $input_means end-[expr {$final_periods - 1}] end]
    set half [expr {$final_periods / 2}]
    set drift [expr {[mean_of [lrange $tail $half end]] - [mean_of [lrange $tail 0 [expr {$half - 1}]]]}]
    if {abs($drift) > $drift_tolerance} {
        efficiency::fail "receiver input still moves [format %.1f [expr {1e3 * $drift}]] mV over the last $final_periods periods"
    }
    set final_bias [mean_of $tail]

    # first period from which the input stays within tolerance
    set settled $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $input_means $k] - $final_bias) > $bias_tolerance} {
            break
        }
        set settled $k
    }

    # A slow drift or a ringing input can sit near its tail mean for a while and
    # pass the drift check, so we only trust the final bias if the input then
    # holds it for at least as long as it took to get there.
    if {2 * $settled > $count} {
        efficiency::fail "receiver input only holds its final bias from period $settled of $count, so it has not settled"
    }

    # then the first run of periods with a full gate swing and the duty in the window
    set gate [rawfile::vector $run v(xtx.xcore.gate)]
    lassign [periods $time $gate $t_enable $period $level] -> gate_minima gate_maxima gate_highs
    set ready -1
    for {set k $settled} {$k + $gate_periods <= $count} {incr k} {
        set last [expr {$k + $gate_periods - 1}]
        set low [tcl::mathfunc::max {*}[lrange $gate_minima $k $last]]
        set high [tcl::mathfunc::min {*}[lrange $gate_maxima $k $last]]
        set duty [mean_of [lrange $gate_highs $k $last]]
        if {$low <= $rail_fraction * $vdd && $high >= (1.0 - $rail_fraction) * $vdd
                && $duty >= $duty_min && $duty <= $duty_max} {
            set ready $k
            break
        }
    }
    if {$ready < 0} {
        efficiency::fail "the gate never switches rail to rail with its duty in the window for $gate_periods periods after the input settles (period $settled of $count)"
    }

    # VDD2 current after enable, positive when drawn
    set current [rawfile::vector $run i(vvdd2)]
    set drawn [lmap value $current {expr {-$value}}]
    set peak [waveform::maximum $time $drawn [list $t_enable [lindex $time end]]]

    # The choke is the L-section's shunt arm and carries the full RF ripple, so
    # the start-up peak is read against the steady peak of the last periods.
    set steady_window [waveform::last_periods $time $carrier $final_periods]
    set steady_peak [waveform::maximum $time $drawn $steady_window]
    if {[waveform::mean $time $drawn $steady_window] <= 0} {
        efficiency::fail "VDD2 delivers no mean current while the stage switches; check the direction of Vvdd2"
    }

    return [dict create \
        ready_ns [expr {1e9 * $ready * $period}] \
        peak_idd2_ua [expr {1e6 * $peak}] \
        steady_peak_idd2_ua [expr {1e6 * $steady_peak}] \
        bias_mv [expr {1e3 * $final_bias}] \
        settled_ns [expr {1e9 * $settled * $period}] \
        duty_pct [expr {100.0 * [mean_of [lrange $gate_highs $ready [expr {$ready + $gate_periods - 1}]]]}]]
}

if {[report::is_main]} {
    report::run startup {
        set path [file join [efficiency::corner_dir] startup.raw]
        report::print [startup::measure $path [efficiency::corner_voltage SIGNOFF_VDD]]
    }
}
