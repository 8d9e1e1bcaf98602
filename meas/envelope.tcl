# Carrier envelope, one amplitude for each whole period

namespace eval envelope {}

proc envelope::fail {message} {
    return -code error -errorcode {ENVELOPE} $message
}

# Amplitude of the fundamental in each period of frequency f from t_start on, as a list
# of {t_mid amplitude}. One pass over the samples, because the pattern holds about a
# thousand periods and clipping the run for each would take minutes.
proc envelope::per_period {time values frequency t_start t_end} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        fail "time has [llength $time] points, the signal [llength $values]"
    }
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($t_end - $t_start) * $frequency + 1e-6))}]
    if {$count < 1} {
        fail "$t_start to $t_end holds no whole period"
    }
    set t_stop [expr {$t_start + $count * $period}]
    if {$t_start < [lindex $time 0] || $t_stop > [lindex $time end] * (1 + 1e-12)} {
        fail "periods from $t_start to $t_stop lie outside the run ([lindex $time 0] to [lindex $time end])"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]

    set result {}
    set index 0
    set boundary [expr {$t_start + $period}]
    set real 0.0
    set imaginary 0.0
    set t_a [lindex $time 0]
    set v_a [lindex $values 0]
    foreach t_b [lrange $time 1 end] v_b [lrange $values 1 end] {
        if {$t_b <= $t_a} {
            fail "time does not rise at $t_b"
        }
        set slope [expr {($v_b - $v_a) / ($t_b - $t_a)}]
        set from [expr {max($t_a, $t_start)}]
        while {$from < $t_b && $index < $count} {
            set to [expr {min($t_b, $boundary)}]
            if {$to > $from} {
                # linear piece against exp(-j w t), integrated exactly
                set v_from [expr {$v_a + $slope * ($from - $t_a)}]
                set v_to [expr {$v_a + $slope * ($to - $t_a)}]
                set real [expr {$real + ($v_to * sin($omega * $to) - $v_from * sin($omega * $from)) / $omega
                                + $slope * (cos($omega * $to) - cos($omega * $from)) / ($omega * $omega)}]
                set imaginary [expr {$imaginary + ($v_to * cos($omega * $to) - $v_from * cos($omega * $from)) / $omega
                                     - $slope * (sin($omega * $to) - sin($omega * $from)) / ($omega * $omega)}]
            }
            if {$to < $boundary} {
                break
            }
            lappend result [list [expr {$boundary - 0.5 * $period}] [expr {2.0 * $frequency * hypot($real, $imaginary)}]]
            set real 0.0
            set imaginary 0.0
            incr index
            set from $boundary
            set boundary [expr {$t_start + ($index + 1) * $period}]
        }
        if {$index >= $count} {
            break
        }
        set t_a $t_b
        set v_a $v_b
    }
    if {[llength $result] != $count} {
        fail "the run ends after [llength $result] of $count periods"
    }
    return $result
}
