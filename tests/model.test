# Tests of the model bench's envelope, spectrum and pseudo-random sequence
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas rawfile.tcl]
source [file join $root meas waveform.tcl]
source [file join $root meas efficiency.tcl]
source [file join $root meas envelope.tcl]
source [file join $root meas spectrum.tcl]
# the bench's procs without its main body
set argv0 [info script]
source [file join $root benches model.tcl]

# sampled carrier with a given envelope, 64 points a period
proc carrier_samples {periods shape} {
    set time {}
    set values {}
    set step [expr {1.0 / 315e6 / 64}]
    for {set k 0} {$k <= 64 * $periods} {incr k} {
        set t [expr {$k * $step}]
        lappend time $t
        lappend values [expr {[apply [list t $shape] $t] * sin(2 * acos(-1) * 315e6 * $t + 0.3)}]
    }
    return [list $time $values]
}

test envelope-1 {a steady 0.1 V carrier reads 0.1 V in every period} -body {
    lassign [carrier_samples 8 {expr 0.1}] time values
    set amplitudes {}
    foreach point [envelope::per_period $time $values 315e6 0.0 [lindex $time end]] {
        lappend amplitudes [format %.3f [lindex $point 1]]
    }
    set amplitudes
} -result {0.100 0.100 0.100 0.100 0.100 0.100 0.100 0.100}

test envelope-2 {a step from 0.1 to 0.2 V lands in the right period} -body {
    lassign [carrier_samples 6 {expr {$t < 3.0 / 315e6 ? 0.1 : 0.2}}] time values
    set amplitudes {}
    foreach point [envelope::per_period $time $values 315e6 0.0 [lindex $time end]] {
        lappend amplitudes [format %.3f [lindex $point 1]]
    }
    set amplitudes
} -result {0.100 0.100 0.100 0.200 0.200 0.200}

test envelope-3 {period centres} -body {
    lassign [carrier_samples 2 {expr 0.1}] time values
    set centres {}
    foreach point [envelope::per_period $time $values 315e6 0.0 [lindex $time end]] {
        lappend centres [format %.4f [expr {1e9 * [lindex $point 0]}]]
    }
    set centres
} -result {1.5873 4.7619}

test envelope-4 {periods beyond the run are refused} -body {
    lassign [carrier_samples 2 {expr 0.1}] time values
    envelope::per_period $time $values 315e6 0.0 [expr {3.0 / 315e6}]
} -returnCodes error -match glob -result {*outside the run*}

test envelope-5 {time and signal of different lengths are refused} -body {
    lassign [carrier_samples 2 {expr 0.1}] time values
    envelope::per_period $time [lrange $values 1 end] 315e6 0.0 [lindex $time end]
} -returnCodes error -match glob -result {*points*}

# one-sided spectrum: carrier of 0.1 V at 315 MHz in 1 MHz bins
proc lines {levels} {
    set frequencies {}
    set amplitudes {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend frequencies [expr {315e6 + $k * 1e6}]
        lappend amplitudes [expr {[dict exists $levels $k] ? [dict get $levels $k] : 0.0}]
    }
    return [list $frequencies $amplitudes]
}

proc total {amplitudes} {
    set sum 0.0
    foreach amplitude $amplitudes {
        set sum [expr {$sum + $amplitude * $amplitude / 100.0}]
    }
    return $sum
}

test spectrum-1 {carrier power, strongest sideband and its offset} -body {
    lassign [lines {0 0.1 -1 0.01 1 0.01 3 0.02}] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [total $amplitudes] 10e6
} -match near -result {carrier_dbm -10.0 0.001 sideband_dbc -13.979 0.001 sideband_offset_mhz 3 0}

test spectrum-2 {strongest sideband found below the carrier too} -body {
    lassign [lines {0 0.1 -3 0.02 1 0.01 -1 0.01}] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [total $amplitudes] 10e6
} -match near -result {sideband_dbc -13.979 0.001 sideband_offset_mhz -3 0}

test spectrum-3 {a line beyond the span is not a sideband} -body {
    lassign [lines {0 0.1 15 0.05 2 0.01}] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [total $amplitudes] 10e6
} -match near -result {sideband_dbc -20.0 0.001 sideband_offset_mhz 2 0}

# 98% of the power in the carrier and 1% at +-5 MHz: each edge leaves 1% out, more than 0.5%
test spectrum-4 {occupied bandwidth reaches the outer lines} -body {
    lassign [lines [list 0 0.1 -5 [expr {0.1 * sqrt(1.0 / 98)}] 5 [expr {0.1 * sqrt(1.0 / 98)}]]] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [total $amplitudes] 10e6
} -match near -result {obw_mhz 11 1e-9 carrier_share_pct 98 0.001}

test spectrum-5 {lines of 0.2% each lie outside the occupied band} -body {
    lassign [lines [list 0 0.1 -5 [expr {0.1 * sqrt(0.2 / 99.6)}] 5 [expr {0.1 * sqrt(0.2 / 99.6)}]]] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [total $amplitudes] 10e6
} -match near -result {obw_mhz 1 1e-9}

test spectrum-6 {power missing from the bins is refused} -body {
    lassign [lines {0 0.1}] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315e6 [expr {1.1 * [total $amplitudes]}] 10e6
} -returnCodes error -match glob -result {*of the total power*}

test spectrum-7 {bins that miss the carrier are refused} -body {
    lassign [lines {0 0.1}] frequencies amplitudes
    spectrum::figures $frequencies $amplitudes 315.6e6 [total $amplitudes] 10e6
} -returnCodes error -match glob -result {*carrier*}

# PRBS7 from all ones
test prbs-1 {period of 127 with 64 ones} -body {
    set sequence [model::prbs7 254]
    list [expr {[lrange $sequence 0 126] eq [lrange $sequence 127 end]}] \
        [tcl::mathop::+ {*}[lrange $sequence 0 126]] \
        [expr {[lrange $sequence 0 62] eq [lrange $sequence 63 125]}]
} -result {1 64 0}

test prbs-2 {the first bits} -body {
    join [model::prbs7 16] ""
} -result 0000001000001100

# decks written from tx.sp
proc deck_text {view args} {
    global scratch env
    set env(SIGNOFF_HEADER) /header.spice
    set env(SIGNOFF_NETLIST) /netlist.spice
    set path [file join $scratch $view.sp]
    model::deck $path /fit.model $view {*}$args
    file_text $path
}

test deck-1 {the model's deck holds the fitted model in place of the stage} -body {
    set text [deck_text model]
    list [regexp -line "^NTX vdd1 vdd2 0 carrier data en out $fit::model_name pin=-10\$" $text] \
        [regexp {stadua_core|stadua_tx\.spice|netlist\.spice} $text] [regexp -line {^\.include /fit\.model$} $text] \
        [regexp -line {^write model\.raw$} $text]
} -result {1 0 1 1}

test deck-2 {the transistors' deck keeps the stage and reads the extracted core} -body {
    set text [deck_text transistors]
    list [regexp -line {^XTX vdd1 vdd2 0 carrier data en out stadua_tx$} $text] \
        [regexp -line {^\.include /netlist\.spice$} $text] [regexp {circuits/stadua_core\.spice} $text] \
        [regexp {circuits/stadua_tx\.spice} $text] [regexp {fit\.model} $text]
} -result {1 1 0 1 0}

test deck-3 {a data source and control block given replace the deck's own} -body {
    set text [deck_text model {Vdata data_src 0 0} {{tran 1n 10n} {echo done}}]
    list [regexp -line {^Vdata data_src 0 0$} $text] [regexp {pwl} $text] \
        [regexp {\.control\ntran 1n 10n\necho done\n\.endc} $text]
} -result {1 0 1}

test carrier-1 {input power of the tx deck's carrier} -body {
    format %.2f [model::carrier_dbm "Vcarrier carrier_src 0 sin(0 0.2 315e6)\nRcarrier carrier_src carrier 50"]
} -result -10.00

test carrier-2 {a deck without the carrier's resistance is refused} -body {
    model::carrier_dbm "Vcarrier carrier_src 0 sin(0 0.2 315e6)"
} -returnCodes error -match glob -result {*no carrier*}

# values echoed by a deck
proc logged {text} {
    global scratch
    write_text [file join $scratch echo.log] $text
    set here [pwd]
    cd $scratch
    set status [catch {model::logged_values echo record_amplitude} result]
    cd $here
    list $status $result
}

test logged-1 {echoed values are read with or without quotes} -body {
    list [logged "x\n\"record_amplitude 1 2.5e-3 3\"\n"] [logged "record_amplitude 4\n"]
} -result {{0 {1 2.5e-3 3}} {0 4}}

test logged-2 {a nan among them fails} -body {
    lindex [logged "record_amplitude 1 nan 3\n"] 0
} -result 1

test logged-3 {a missing key fails} -body {
    lindex [logged "record_energy 1\n"] 0
} -result 1

# decks run side by side
proc small_deck {name body} {
    global scratch
    set folder [file join $scratch lanes]
    file mkdir $folder
    write_text [file join $folder $name.sp] "* $name\n$body\n.control\nset filetype=ascii\ntran 1n 10n\nwrite $name.raw\n.endc\n.end\n"
    return $folder
}

proc run_lanes {names lanes} {
    global scratch
    set here [pwd]
    cd [file join $scratch lanes]
    set status [catch {spice::run_all $names $lanes} result]
    cd $here
    list $status $result
}

test lanes-1 {three decks on two lanes come back in the order given} -body {
    foreach {name volts} {first 1 second 2 third 3} {
        small_deck $name "V1 a 0 $volts\nR1 a 0 1k"
    }
    lassign [run_lanes {third first second} 2] status raws
    set levels {}
    foreach raw $raws {
        set run [rawfile::read $raw]
        lappend levels [format %.1f [lindex [rawfile::vector $run v(a)] end]]
    }
    list $status $levels
} -result {0 {3.0 1.0 2.0}}

test lanes-2 {a deck that ngspice cannot run fails the lot, by name} -body {
    small_deck good "V1 a 0 1\nR1 a 0 1k"
    small_deck broken "V1 a 0 1\nX1 a 0 nowhere"
    run_lanes {good broken} 2
} -match glob -result {1 {*broken*}}

cleanupTests
