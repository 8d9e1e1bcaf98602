# Whole-period measurements on piecewise-linear transient waveforms

namespace eval waveform {
    # least points a period of the highest harmonic asked for
    variable points_per_period 10
}

proc waveform::fail {message} {
    return -code error -errorcode {WAVEFORM} $message
}

# Window of n whole periods of frequency f ending at t_end
proc waveform::last_periods {time frequency periods} {
    set t_end [lindex $time end]
    set t_start [expr {$t_end - $periods / double($frequency)}]
    if {$t_start < [lindex $time 0]} {
        fail "the run holds [expr {($t_end - [lindex $time 0]) * $frequency}] periods, not $periods"
    }
    return [list $t_start $t_end]
}

# Window of n whole periods centred on t_mid
proc waveform::centred_periods {time frequency periods t_mid} {
    set half [expr {0.5 * $periods / double($frequency)}]
    set window [list [expr {$t_mid - $half}] [expr {$t_mid + $half}]]
    check_window $time $window
    return $window
}

proc waveform::check_window {time window} {
    lassign $window t_start t_end
    if {$t_start < [lindex $time 0] || $t_end > [lindex $time end] || $t_end <= $t_start} {
        fail "window $t_start to $t_end lies outside the run ([lindex $time 0] to [lindex $time end])"
    }
}

# Samples inside the window, with the ends interpolated
proc waveform::clip {time values window} {
    check_window $time $window
    if {[llength $time] != [llength $values]} {
        fail "time has [llength $time] points, the signal [llength $values]"
    }
    lassign $window t_start t_end
    set clipped_time {}
    set clipped_values {}
    set previous_t {}
    set previous_v {}
    foreach t $time v $values {
        if {$previous_t ne {}} {
            if {$previous_t < $t_start && $t > $t_start} {
                lappend clipped_time $t_start
                lappend clipped_values [expr {$previous_v + ($v - $previous_v) * ($t_start - $previous_t) / ($t - $previous_t)}]
            }
            if {$previous_t < $t_end && $t > $t_end} {
                lappend clipped_time $t_end
                lappend clipped_values [expr {$previous_v + ($v - $previous_v) * ($t_end - $previous_t) / ($t - $previous_t)}]
            }
        }
        if {$t >= $t_start && $t <= $t_end} {
            lappend clipped_time $t
            lappend clipped_values $v
        }
        set previous_t $t
        set previous_v $v
    }
    return [list $clipped_time $clipped_values]
}

proc waveform::mean {time values window} {
    lassign [clip $time $values $window] clipped_time clipped_values
    set area 0.0
    set t_a [lindex $clipped_time 0]
    set v_a [lindex $clipped_values 0]
    foreach t_b [lrange $clipped_time 1 end] v_b [lrange $clipped_values 1 end] {
        set area [expr {$area + 0.5 * ($v_a + $v_b) * ($t_b - $t_a)}]
        set t_a $t_b
        set v_a $v_b
    }
    lassign $window t_start t_end
    return [expr {$area / ($t_end - $t_start)}]
}

# Amplitudes of harmonics 1..count of frequency f over the window, which must
# hold whole periods. Each linear segment is integrated against exp(-jwt) exactly.
proc waveform::harmonics {time values frequency count window} {
    variable points_per_period
    lassign $window t_start t_end
    set periods [expr {($t_end - $t_start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        fail "window holds $periods periods, not a whole number"
    }
    lassign [clip $time $values $window] clipped_time clipped_values

    # The segments are straight, so a coarse step rounds off the highest harmonic
    # (about 3% low at 10 points a period) and the figure would read too good.
    set longest_step 0.0
    foreach t_a [lrange $clipped_time 0 end-1] t_b [lrange $clipped_time 1 end] {
        set longest_step [expr {max($longest_step, $t_b - $t_a)}]
    }
    set shortest_period [expr {1.0 / ($count * $frequency)}]
    if {$longest_step * $points_per_period > $shortest_period * (1 + 1e-9)} {
        fail "a step of [format %.3g $longest_step] s is too long for harmonic $count, which needs $points_per_period points a period"
    }
    set pi 3.14159265358979323846
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set omega [expr {2.0 * $pi * $k * $frequency}]
        set real 0.0
        set imaginary 0.0
        set t_a [lindex $clipped_time 0]
        set v_a [lindex $clipped_values 0]
        foreach t_b [lrange $clipped_time 1 end] v_b [lrange $clipped_values 1 end] {
            set slope [expr {($v_b - $v_a) / ($t_b - $t_a)}]
            # slope part; the value part telescopes and is added below
            set real [expr {$real + $slope * (cos($omega * $t_b) - cos($omega * $t_a)) / ($omega * $omega)}]
            set imaginary [expr {$imaginary - $slope * (sin($omega * $t_b) - sin($omega * $t_a)) / ($omega * $omega)}]
            set t_a $t_b
            set v_a $v_b
        }
        set v_start [lindex $clipped_values 0]
        set v_end [lindex $clipped_values end]
        # (j/w) (v e^{-jwt}) between the ends
        set real [expr {$real + ($v_end * sin($omega * $t_end) - $v_start * sin($omega * $t_start)) / $omega}]
        set imaginary [expr {$imaginary + ($v_end * cos($omega * $t_end) - $v_start * cos($omega * $t_start)) / $omega}]
        set scale [expr {2.0 / ($t_end - $t_start)}]
        lappend amplitudes [expr {$scale * hypot($real, $imaginary)}]
    }
    return $amplitudes
}

# Times at which the signal crosses the level, rising or falling
proc waveform::crossings {time values level direction window} {
    lassign [clip $time $values $window] clipped_time clipped_values
    set found {}
    set t_a [lindex $clipped_time 0]
    set v_a [lindex $clipped_values 0]
    foreach t_b [lrange $clipped_time 1 end] v_b [lrange $clipped_values 1 end] {
        set rising [expr {$v_a < $level && $v_b >= $level}]
        set falling [expr {$v_a > $level && $v_b <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$t_a + ($level - $v_a) * ($t_b - $t_a) / ($v_b - $v_a)}]
        }
        set t_a $t_b
        set v_a $v_b
    }
    return $found
}

# Share of the window during which the signal lies above the level
proc waveform::duty {time values level window} {
    lassign [clip $time $values $window] clipped_time clipped_values
    set high 0.0
    set t_a [lindex $clipped_time 0]
    set v_a [lindex $clipped_values 0]
    foreach t_b [lrange $clipped_time 1 end] v_b [lrange $clipped_values 1 end] {
        set above_a [expr {$v_a > $level}]
        set above_b [expr {$v_b > $level}]
        if {$above_a && $above_b} {
            set high [expr {$high + $t_b - $t_a}]
        } elseif {$above_a != $above_b} {
            set t_cross [expr {$t_a + ($level - $v_a) * ($t_b - $t_a) / ($v_b - $v_a)}]
            set high [expr {$high + ($above_a ? $t_cross - $t_a : $t_b - $t_cross)}]
        }
        set t_a $t_b
        set v_a $v_b
    }
    lassign $window t_start t_end
    return [expr {$high / ($t_end - $t_start)}]
}

# Value of the signal at time t, by linear interpolation
proc waveform::at {time values t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        fail "time $t lies outside the run ([lindex $time 0] to [lindex $time end])"
    }
    set previous_t {}
    foreach t_b $time v_b $values {
        if {$t_b >= $t} {
            if {$previous_t eq {} || $t_b == $t} {
                return $v_b
            }
            return [expr {$previous_v + ($v_b - $previous_v) * ($t - $previous_t) / ($t_b - $previous_t)}]
        }
        set previous_t $t_b
        set previous_v $v_b
    }
    fail "time $t lies beyond the run"
}

proc waveform::minimum {time values window} {
    lassign [clip $time $values $window] -> clipped_values
    return [tcl::mathfunc::min {*}$clipped_values]
}

proc waveform::maximum {time values window} {
    lassign [clip $time $values $window] -> clipped_values
    return [tcl::mathfunc::max {*}$clipped_values]
}

proc waveform::multiply {a b} {
    set product {}
    foreach x $a y $b {
        lappend product [expr {$x * $y}]
    }
    return $product
}
