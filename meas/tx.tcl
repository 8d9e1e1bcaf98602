# tx figures: bits sent right, on/off carrier ratio and off-bit supply current
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here waveform.tcl]
source [file join $here efficiency.tcl]
source [file join $here report.tcl]

namespace eval tx {
    variable carrier 315e6
    variable pattern {1 0 1}
    variable bit_time 1e-6
    # carrier over the middle 500 ns of a bit
    variable periods 157
    variable one_min_dbm -26.0
    variable zero_max_dbm -46.0
}

# Start times of the pattern's bits, from the data edges: a rise, a fall a bit later and
# a rise one more bit later
proc tx::bit_starts {time data vdd} {
    variable bit_time
    set level [expr {0.5 * $vdd}]
    set window [list [lindex $time 0] [lindex $time end]]
    set falls [waveform::crossings $time $data $level fall $window]
    set rises [waveform::crossings $time $data $level rise $window]
    if {[llength $falls] != 1 || [llength $rises] != 2} {
        efficiency::fail "data shows [llength $falls] falling and [llength $rises] rising edges, not the three edges of 1-0-1"
    }
    lassign $rises first third
    set second [lindex $falls 0]
    if {!($first < $second && $second < $third)} {
        efficiency::fail "data edges come in the wrong order for 1-0-1"
    }
    foreach {start end} [list $first $second $second $third] {
        if {abs(($end - $start) - $bit_time) > 0.01 * $bit_time} {
            efficiency::fail "a bit lasts [expr {$end - $start}] s, not $bit_time s"
        }
    }
    return [list $first $second $third]
}

# Carrier power at the load in each bit, in dBm
proc tx::bit_powers {run vdd} {
    variable carrier
    variable pattern
    variable bit_time
    variable periods
    set time [rawfile::time $run]
    set data [rawfile::vector $run v(data)]
    set powers {}
    set windows {}
    set starts [bit_starts $time $data $vdd]
    foreach start $starts bit $pattern {
        set middle [expr {$start + 0.5 * $bit_time}]
        set sent [expr {[waveform::at $time $data $middle] > 0.5 * $vdd}]
        if {$sent != $bit} {
            efficiency::fail "data reads $sent in the bit that should be $bit"
        }
        set window [waveform::centred_periods $time $carrier $periods $middle]
        lappend windows $window
        lappend powers [efficiency::carrier_dbm $run out $carrier $window]
    }
    return [list $powers $windows $starts]
}

# Bits right, and the weakest one against the strongest zero
proc tx::judge {powers} {
    variable pattern
    variable one_min_dbm
    variable zero_max_dbm
    set right 0
    set ones {}
    set zeros {}
    foreach power $powers bit $pattern {
        if {$bit} {
            lappend ones $power
            if {$power > $one_min_dbm} { incr right }
        } else {
            lappend zeros $power
            if {$power < $zero_max_dbm} { incr right }
        }
    }
    set weakest_one [tcl::mathfunc::min {*}$ones]
    set strongest_zero [tcl::mathfunc::max {*}$zeros]

    # A silent one makes the ratio a floor against a floor, which means nothing, so it reads 0 dB.
    set ratio [expr {$weakest_one < $one_min_dbm ? 0.0 : $weakest_one - $strongest_zero}]
    return [dict create bits_ok $right on_off_db $ratio \
        weakest_one_dbm $weakest_one strongest_zero_dbm $strongest_zero]
}

proc tx::measure {path vdd vdd2} {
    variable pattern
    set run [rawfile::read $path]
    lassign [bit_powers $run $vdd] powers windows starts
    set figures [judge $powers]

    # VDD2 current in the zero bit against the ones
    set time [rawfile::time $run]
    set current [rawfile::vector $run i(vvdd2)]
    set on {}
    foreach window $windows bit $pattern {
        set mean [expr {-[waveform::mean $time $current $window]}]
        if {$bit} {
            lappend on $mean
        } else {
            set off $mean
        }
    }
    set on_mean [expr {[tcl::mathop::+ {*}$on] / [llength $on]}]
    if {$on_mean <= 0} {
        efficiency::fail "VDD2 carries no current in the one bits"
    }
    efficiency::supply_power $run vdd2 $vdd2 [lindex $windows 0]
    set window [lindex $windows 1]
    efficiency::check_voltage $run vdd2 $vdd2 $window

    # In the packaged stage the carrier rings the die's ground, and VDD2 carries about
    # 0.6 uA of it in the zero bit. The mean left over is a few pA of either sign at the cold
    # corners, below the solver's accuracy, so the off current is taken by its size.
    set off [expr {abs($off)}]
    dict set figures idd2_on_ua [expr {1e6 * $on_mean}]
    dict set figures idd2_off_ua [expr {1e6 * $off}]
    dict set figures idd2_off_pct [expr {100.0 * $off / $on_mean}]
    dict set figures p_off_uw [expr {1e6 * [efficiency::supply_power $run vdd1 $vdd $window]}]

    # peak VDD2 current from the first bit's start on, which takes in every bit start
    set drawn [lmap value $current {expr {-$value}}]
    dict set figures peak_idd2_ua [expr {1e6 * [waveform::maximum $time $drawn [list [lindex $starts 0] [lindex $time end]]]}]
    return $figures
}

if {[report::is_main]} {
    report::run tx {
        set path [file join [efficiency::corner_dir] tx.raw]
        report::print [tx::measure $path [efficiency::corner_voltage SIGNOFF_VDD] [efficiency::corner_voltage SIGNOFF_VDD2]]
    }
}
