# Tests of the startup, nocarrier, network, rx_loop, blocks and carrier pad measurements
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas startup.tcl]
source [file join $root meas nocarrier.tcl]
source [file join $root meas network.tcl]
source [file join $root benches blocks.tcl]
source [file join $root meas pad.tcl]

source [file join $root benches rx_loop.tcl]

proc case_text {name} {
    global root
    file_text [file join $root tests cases $name]
}

set pi [expr {acos(-1)}]

# startup
test startup-1 {ready when the input settles, the gate already switching, peak after en only} -body {
    startup::measure [run_deck startup_gate] 0.8
} -match near -result {
    ready_ns 210 3.5 settled_ns 210 3.5 bias_mv 500 0.5 duty_pct 40.0 0.1
    peak_idd2_ua 1700 2 steady_peak_idd2_ua 500 1
}

test startup-2 {ready when the gate starts after the input has settled} -body {
    startup::measure [run_deck startup_gate {gate_start=100n gate_start=432.5n}] 0.8
} -match near -result {ready_ns 410 3.5 settled_ns 210 3.5 duty_pct 40.0 0.1}

test startup-3 {larger spike late instead of early} -body {
    startup::measure [run_deck startup_gate {{early=1.2m late=0.9m} {early=0.9m late=1.2m}}] 0.8
} -match near -result {peak_idd2_ua 1700 2 steady_peak_idd2_ua 500 1}

test startup-4 {input still drifting with a 10 us time constant never settles} -body {
    set input {(time < settle ? 0.8 : 0.5)}
    startup::measure [run_deck startup_gate [list $input {(0.4 + 0.4 * exp(-time / 10u))}]] 0.8
} -returnCodes error -match glob -result {receiver input *}

test startup-5 {input ringing at 2 MHz, peaking mid-way through the final periods, never settles} -body {
    set input {(time < settle ? 0.8 : 0.5)}
    startup::measure [run_deck startup_gate [list $input {(0.5 + 0.03 * cos(2 * pi * 2e6 * (time - 765.4n)))}]] 0.8
} -returnCodes error -match glob -result {receiver input *}

test startup-6 {gate with 60% duty is never ready} -body {
    startup::measure [run_deck startup_gate {{pulse(0 0.8} {pulse(0.8 0}}] 0.8
} -returnCodes error -match glob -result {the gate never switches*}

test startup-7 {gate that never starts} -body {
    startup::measure [run_deck startup_gate {gate_start=100n gate_start=1u}] 0.8
} -returnCodes error -match glob -result {the gate never switches*}

test startup-8 {en falling instead of rising} -body {
    startup::measure [run_deck startup_gate {{pwl(0 0 20n 0 25n 0.8)} {pwl(0 0.8 20n 0.8 25n 0)}}] 0.8
} -returnCodes error -result {en rises through VDD1/2 0 times, not once}

test startup-9 {gate not saved} -body {
    startup::measure [run_deck startup_gate {{v(xtx.xcore.gate) i(vvdd2)} i(vvdd2)}] 0.8
} -returnCodes error -match glob -result {*no vector 'v(xtx.xcore.gate)'*}

test startup-11 {input under its extracted name gives the same figures} -body {
    set schematic [startup::measure [run_deck startup_gate] 0.8]
    set extracted [startup::measure [edited_copy [run_deck startup_gate] extracted {
        string map {v(xtx.xcore.xrx.inp) v(xtx.xcore.xrx_inp)} $text
    }] 0.8]
    expr {$schematic eq $extracted}
} -result 1

test startup-12 {input saved under neither name} -body {
    startup::measure [edited_copy [run_deck startup_gate] unnamed {
        string map {v(xtx.xcore.xrx.inp) v(xtx.xcore.other)} $text
    }] 0.8
} -returnCodes error -match glob -result {*holds 0 of the vectors v(xtx.xcore.xrx.inp), v(xtx.xcore.xrx_inp), not one*}

test startup-13 {input saved under both names} -body {
    startup::measure [edited_copy [run_deck startup_gate] both {
        string map {v(xtx.xcore.gate) v(xtx.xcore.xrx_inp)} $text
    }] 0.8
} -returnCodes error -match glob -result {*holds 2 of the vectors*}

test startup-10 {VDD2 source written the other way round} -body {
    startup::measure [run_deck startup_gate {{Vvdd2 vdd2 0 0.25} {Vvdd2 0 vdd2 -0.25}}] 0.8
} -returnCodes error -match glob -result {VDD2 delivers no mean current*}

# nocarrier
test nocarrier-1 {known supply currents, gate level and bias, peak after en only} -body {
    nocarrier::measure [run_deck idle_supplies] 0.8 0.25
} -match near -result {
    idd2_ua 1.0 0.005 p_vdd1_uw 8.0 0.01 peak_idd2_ua 3001 1 gate_max_pct 25.0 0.1 bias_mv 450 0.1
}

test nocarrier-2 {larger spike late instead of early} -body {
    nocarrier::measure [run_deck idle_supplies {{early=3m late=2m} {early=2m late=3m}}] 0.8 0.25
} -match near -result {peak_idd2_ua 3001 1 idd2_ua 1.0 0.005}

test nocarrier-3 {supply voltages swapped in the bench} -body {
    nocarrier::measure [run_deck idle_supplies {{Vvdd1 vdd1 0 0.8} {Vvdd1 vdd1 0 0.25} {Vvdd2 vdd2 0 0.25} {Vvdd2 vdd2 0 0.8}}] 0.8 0.25
} -returnCodes error -result {supply vdd2 sits at 0.8000 V, not the corner's 0.25 V}

test nocarrier-4 {corner voltages given in the wrong order} -body {
    nocarrier::measure [run_deck idle_supplies] 0.25 0.8
} -returnCodes error -result {supply vdd2 sits at 0.2500 V, not the corner's 0.8 V}

test nocarrier-5 {input still moving in the averaging window} -body {
    nocarrier::measure [run_deck idle_supplies {{time < 300n} {time < 900n} {0.35 / 0.3} {0.35 / 0.9}}] 0.8 0.25
} -returnCodes error -match glob -result {receiver input still moves *}

test nocarrier-6 {VDD2 source written the other way round} -body {
    nocarrier::measure [run_deck idle_supplies {{Vvdd2 vdd2 0 0.25} {Vvdd2 0 vdd2 -0.25}}] 0.8 0.25
} -returnCodes error -match glob -result {VDD2 never draws current*}

test nocarrier-7 {input ringing at 2 MHz, a whole number of periods in the window} -body {
    nocarrier::measure [run_deck idle_supplies {{: 0.45} {: 0.45 + 0.02 * sin(2 * pi * 2e6 * time)}}] 0.8 0.25
} -returnCodes error -match glob -result {receiver input still moves *}

test nocarrier-8 {higher gate level early or late, a gate spike before en ignored} -body {
    set gate {pwl(0 0 30n 0 35n 0.2)}
    list \
        [dict get [nocarrier::measure [run_deck idle_supplies [list $gate {pwl(0 0 4n 0 5n 0.8 6n 0 30n 0 35n 0.3 60n 0.3 65n 0.2)}]] 0.8 0.25] gate_max_pct] \
        [dict get [nocarrier::measure [run_deck idle_supplies [list $gate {pwl(0 0 4n 0 5n 0.8 6n 0 30n 0 35n 0.2 600n 0.2 605n 0.3)}]] 0.8 0.25] gate_max_pct]
} -match glob -result {37.5* 37.5*}

test nocarrier-9 {input under its extracted name gives the same figures} -body {
    set schematic [nocarrier::measure [run_deck idle_supplies] 0.8 0.25]
    set extracted [nocarrier::measure [edited_copy [run_deck idle_supplies] extracted {
        string map {v(xtx.xcore.xrx.inp) v(xtx.xcore.xrx_inp)} $text
    }] 0.8 0.25]
    expr {$schematic eq $extracted}
} -result 1

test script-1 {the startup script prints no figure for an input that never settles} -body {
    set folder [file join $scratch script_startup]
    file mkdir $folder
    set input {(time < settle ? 0.8 : 0.5)}
    file copy -force [run_deck startup_gate [list $input {(0.4 + 0.4 * exp(-time / 10u))}]] [file join $folder startup.raw]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=0.8 tclsh [file join $root meas startup.tcl] 2>@1
    } output]
    list $status [regexp {=} $output] [string match {startup: receiver input*} $output]
} -result {1 0 1}

test script-2 {the nocarrier script prints every figure on a good file} -body {
    set folder [file join $scratch script_nocarrier]
    file mkdir $folder
    file copy -force [run_deck idle_supplies] [file join $folder nocarrier.raw]
    exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=0.8 SIGNOFF_VDD2=0.25 tclsh [file join $root meas nocarrier.tcl]
} -result {idd2_ua = 1
p_vdd1_uw = 8
peak_idd2_ua = 3001
gate_max_pct = 25
bias_mv = 450}

# network
proc network_expected {shunt} {
    global pi
    set figures {}
    for {set harmonic 1} {$harmonic <= 10} {incr harmonic} {
        set omega [expr {2 * $pi * 315e6 * $harmonic}]
        set susceptance [expr {$shunt eq "capacitor" ? $omega * 2e-12 : -1.0 / ($omega * 30e-9)}]
        set impedance [complex::divide {1 0} [list [expr {1.0 / 80}] $susceptance]]
        lappend magnitudes [expr {hypot([lindex $impedance 0], [lindex $impedance 1])}]
        lappend phases [expr {atan2([lindex $impedance 1], [lindex $impedance 0]) * 180 / $pi}]
    }
    # the capacitor's transfer falls with frequency and the inductor's rises
    set upper [expr {$shunt eq "capacitor" ? 4 : 10}]
    set first [lindex $magnitudes 0]
    return [list \
        z_f0_ohm $first [expr {1e-3 * $first}] \
        z_f0_deg [lindex $phases 0] 0.05 \
        z_2f0_ohm [lindex $magnitudes 1] [expr {1e-3 * [lindex $magnitudes 1]}] \
        z_3f0_ohm [lindex $magnitudes 2] [expr {1e-3 * [lindex $magnitudes 2]}] \
        h2_rel_db [expr {20 * log10([lindex $magnitudes 1] / $first)}] 0.01 \
        h3_rel_db [expr {20 * log10([lindex $magnitudes 2] / $first)}] 0.01 \
        h4_10_rel_db [expr {20 * log10([lindex $magnitudes $upper-1] / $first)}] 0.01 \
        h4_10_harmonic $upper 0]
}

test network-1 {capacitive drain, phase below zero} -body {
    expr {[dict get [network::measure [run_deck drain_network]] z_f0_deg] < 0}
} -result 1

test network-2 {capacitive drain, figures to 0.1%} -body {
    network::measure [run_deck drain_network]
} -match near -result [network_expected capacitor]

test network-3 {inductive drain, phase above zero} -body {
    network::measure [run_deck drain_network {{C1 drain 0 2p} {L1 drain 0 30n}}]
} -match near -result [network_expected inductor]

test network-4 {a transient raw file} -body {
    network::measure [run_deck startup_gate]
} -returnCodes error -match glob -result {*is not the output of an AC analysis}

test network-5 {sweep without a point at 630 MHz} -body {
    network::measure [run_deck drain_network {{ac lin 10} {ac lin 11}}]
} -returnCodes error -result {the analysis holds no point at 630.0 MHz}

test network-9 {sweep that stops at the 3rd harmonic} -body {
    network::measure [run_deck drain_network {{ac lin 10 315e6 3150e6} {ac lin 3 315e6 945e6}}]
} -returnCodes error -result {the analysis holds no point at 1260.0 MHz}

test network-6 {test current source left at zero} -body {
    network::measure [run_deck drain_network {{dc 0 ac 1} {dc 0 ac 0}}]
} -returnCodes error -match glob -result {the test current is missing*}

test network-7 {sense current not saved} -body {
    network::measure [run_deck drain_network {{ i(vsense)} {}}]
} -returnCodes error -match glob -result {*no vector 'i(vsense)'*}

test network-8 {sense source written backwards} -body {
    network::measure [run_deck drain_network {{Vsense xtx.drain inject 0} {Vsense inject xtx.drain 0}}]
} -returnCodes error -match glob -result {the drain shows a negative resistance*}

# rx_loop on made-up sweeps: the loop T is split into a drain side and a
# gate side with an impedance ratio r = Zo / ZL that is not small, and the
# two injections are built from Tv = a + r and Ti = (1 + a) / r with a = T (1 + r)
proc injection_runs {frequency loop} {
    foreach f $frequency {
        set gain [{*}$loop $f]
        set ratio [list 0.3 [expr {0.2 * $f / 1e6}]]
        set a [complex::multiply $gain [complex::add {1 0} $ratio]]
        set voltage_ratio [complex::add $a $ratio]
        set current_ratio [complex::divide [complex::add {1 0} $a] $ratio]
        set fed [complex::divide {1 0} [complex::add {1 0} $voltage_ratio]]
        lappend trip [complex::negate [complex::multiply $voltage_ratio $fed]]
        lappend trip_loop $fed
        lappend source [complex::negate [complex::divide {1 0} [complex::add {1 0} $current_ratio]]]
        lappend sweep [list $f 0]
    }
    set voltage_run [dict create path voltage.raw complex 1 vectors [dict create \
        frequency $sweep v(xtx.xcore.xrx.trip) $trip v(xtx.xcore.xrx.trip_loop) $trip_loop]]
    set current_run [dict create path current.raw complex 1 vectors [dict create \
        frequency $sweep i(v.xtx.xcore.xrx.vloop) $source]]
    return [list $voltage_run $current_run]
}

# 40 points a decade from 1 kHz, as the bench sweeps
proc sweep {{stop 10e9}} {
    set frequency {}
    for {set k 0} {1e3 * pow(10, $k / 40.0) <= $stop * 1.0001} {incr k} {
        lappend frequency [expr {1e3 * pow(10, $k / 40.0)}]
    }
    return $frequency
}

# Gain over (1 + jf/pole)^count at frequency f
proc pole_gain {gain pole count f} {
    set denominator {1 0}
    for {set k 0} {$k < $count} {incr k} {
        set denominator [complex::multiply $denominator [list 1 [expr {$f / $pole}]]]
    }
    complex::divide [list $gain 0] $denominator
}

test rx-1 {loop gain rebuilt from both injections} -body {
    set frequency [sweep]
    lassign [injection_runs $frequency {pole_gain 100 1e5 1}] voltage_run current_run
    lassign [rx_loop::loop_gain $voltage_run $current_run] -> gains
    set worst 0
    foreach f $frequency gain $gains {
        set expected [pole_gain 100 1e5 1 $f]
        set error [complex::add $gain [complex::negate $expected]]
        set worst [expr {max($worst, hypot([lindex $error 0], [lindex $error 1]) / hypot([lindex $expected 0], [lindex $expected 1]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test rx-2 {single-pole loop of gain 100} -body {
    lassign [injection_runs [sweep] {pole_gain 100 1e5 1}] voltage_run current_run
    lassign [rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]] margin crossover low_gain
    list [near $margin [expr {180 - atan(sqrt(9999.0)) * 180 / $pi}] 0.5] \
        [near $crossover [expr {1e5 * sqrt(9999.0)}] 1e5] [near $low_gain 100 0.01]
} -result {1 1 1}

test rx-3 {three-pole loop past -180 degrees at crossover has a negative margin} -body {
    lassign [injection_runs [sweep] {pole_gain 10 1e6 3}] voltage_run current_run
    set margin [lindex [rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]] 0]
    set expected [expr {180 - 3 * atan(sqrt(pow(10, 2 / 3.0) - 1)) * 180 / $pi}]
    list [expr {$expected < 0}] [near $margin $expected 0.5]
} -result {1 1}

test rx-4 {loop gain below 1 everywhere} -body {
    lassign [injection_runs [sweep] {pole_gain 0.5 1e5 1}] voltage_run current_run
    rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]
} -returnCodes error -match glob -result {loop gain is 0.5 at 1000.0 Hz and never reaches 1*}

test rx-5 {injections swept over different frequencies} -body {
    lassign [injection_runs [sweep] {pole_gain 100 1e5 1}] voltage_run
    lassign [injection_runs [sweep 1e9] {pole_gain 100 1e5 1}] -> current_run
    rx_loop::loop_gain $voltage_run $current_run
} -returnCodes error -result {the two injections were swept over different frequencies}

test rx-6 {positive feedback at low frequency} -body {
    lassign [injection_runs [sweep] {pole_gain -100 1e5 1}] voltage_run current_run
    rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]
} -returnCodes error -match glob -result {*so the feedback is not negative there}

test rx-7 {sweep ending below the crossover} -body {
    lassign [injection_runs [sweep 1e6] {pole_gain 100 1e5 1}] voltage_run current_run
    rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]
} -returnCodes error -match glob -result {loop gain stays above 1 up to *}

# rx_loop on a made-up receiver cell opened and simulated at the bench's hierarchy
proc rx_cell_runs {cells} {
    global scratch
    set index [llength [glob -nocomplain -directory $scratch rx_cells_*]]
    set runs {}
    foreach injection [list {"VLOOP trip_loop trip dc 0 ac 1"} {"VLOOP trip_loop trip dc 0" "ILOOP vss trip dc 0 ac 1"}] {
        set path [write_text [file join $scratch rx_cells_$index[llength $runs].spice] [rx_loop::opened_netlist $cells $injection]]
        lappend runs [rawfile::read [run_deck rx_injection [list CELLS $path]]]
    }
    return $runs
}

# T = gm (Zo || ZL) / (1 + s Rg Cg), with Zo = R / (1 + s R C) at trip and ZL = Rg + 1 / (s Cg)
# the gate network
proc rx_cell_gain {gm f} {
    global pi
    set omega [expr {2 * $pi * $f}]
    set drain [complex::divide {1e5 0} [list 1 [expr {$omega * 1e5 * 1e-12}]]]
    set gate [complex::add {1e3 0} [complex::divide {1 0} [list 0 [expr {$omega * 1e-12}]]]]
    set parallel [complex::divide [complex::multiply $drain $gate] [complex::add $drain $gate]]
    set gate_pole [list 1 [expr {$omega * 1e3 * 1e-12}]]
    complex::divide [complex::multiply [list $gm 0] $parallel] $gate_pole
}

test rx-8 {phase margin of a simulated two-pole loop} -body {
    set frequency [sweep]
    set expected_margin {}
    set previous {}
    foreach f $frequency {
        set gain [rx_cell_gain 1e-3 $f]
        set magnitude [expr {hypot([lindex $gain 0], [lindex $gain 1])}]
        if {$previous ne {} && $previous >= 1 && $magnitude < 1} {
            # refine the crossover by bisection in log frequency
            set low [expr {log($f) - log(10) / 40}]
            set high [expr {log($f)}]
            for {set k 0} {$k < 60} {incr k} {
                set middle [expr {0.5 * ($low + $high)}]
                set g [rx_cell_gain 1e-3 [expr {exp($middle)}]]
                if {hypot([lindex $g 0], [lindex $g 1]) >= 1} { set low $middle } else { set high $middle }
            }
            set g [rx_cell_gain 1e-3 [expr {exp($low)}]]
            set expected_margin [expr {180 + atan2([lindex $g 1], [lindex $g 0]) * 180 / $pi}]
            break
        }
        set previous $magnitude
    }
    lassign [rx_cell_runs [case_text rx_cell.spice]] voltage_run current_run
    lassign [rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]] margin -> low_gain
    list [expr {$expected_margin > 30 && $expected_margin < 80}] [near $margin $expected_margin 0.5] [near $low_gain 100 0.5]
} -result {1 1 1}

test rx-9 {simulated loop with a gain of 0.5} -body {
    lassign [rx_cell_runs [string map {"s 1m" "s 5u"} [case_text rx_cell.spice]]] voltage_run current_run
    rx_loop::margin {*}[rx_loop::loop_gain $voltage_run $current_run]
} -returnCodes error -match glob -result {loop gain is 0.5 at * Hz and never reaches 1*}

test rx-10 {opened netlist moves the replica's gate and adds the source inside stadua_rx} -body {
    set cells [case_text rx_cell.spice]
    set opened [split [rx_loop::opened_netlist $cells {"VLOOP trip_loop trip dc 0 ac 1"}] \n]
    set original [split $cells \n]
    set end [lsearch -regexp $opened {^\.ends stadua_rx}]
    set moved [lsearch $original XMNR*]
    list [expr {[llength $opened] - [llength $original]}] \
        [lindex $opened [expr {$end - 1}]] \
        [lsearch -inline $opened XMNR*] \
        [expr {[lreplace $opened [expr {$end - 1}] [expr {$end - 1}]] eq [lreplace $original $moved $moved [lsearch -inline $opened XMNR*]]}]
} -result {1 {VLOOP trip_loop trip dc 0 ac 1} {XMNR trip trip_loop vss vss transconductor} 1}

test rx-11 {a replica of two devices has both gates moved} -body {
    set cells [string map {"XMNR trip trip vss vss transconductor" "XMNR trip trip vss vss transconductor\nXMPR trip trip vdd1 vdd1 transconductor"} [case_text rx_cell.spice]]
    lsearch -inline -all [split [rx_loop::opened_netlist $cells {"VLOOP trip_loop trip dc 0 ac 1"}] \n] XM*
} -result {{XMNR trip trip_loop vss vss transconductor} {XMPR trip trip_loop vdd1 vdd1 transconductor}}

test rx-12 {netlist without a replica on trip} -body {
    rx_loop::opened_netlist [string map {"XMNR trip trip" "XMNR trip x1"} [case_text rx_cell.spice]] {"VLOOP trip_loop trip dc 0 ac 1"}
} -returnCodes error -result {stadua_rx has no device with its drain and gate on trip}

test rx-13 {another device gated by trip} -body {
    set cells [string map {"Rtrip trip vss 100k" "Rtrip trip vss 100k\nXMNS x1 trip vss vss transconductor"} [case_text rx_cell.spice]]
    rx_loop::opened_netlist $cells {"VLOOP trip_loop trip dc 0 ac 1"}
} -returnCodes error -result {XMNS has its gate on trip but its drain on x1, so the replica loop cannot be opened at its gates}

test rx-14 {netlist without stadua_rx} -body {
    rx_loop::opened_netlist [string map {stadua_rx stadua_tx} [case_text rx_cell.spice]] {"VLOOP trip_loop trip dc 0 ac 1"}
} -returnCodes error -result {the netlist holds no stadua_rx}

# blocks, with made-up core, tx and cells in a copy of the project layout
proc blocks_root {{cells blocks_cells.spice}} {
    global root scratch
    set folder [file join $scratch blocks_[llength [glob -nocomplain -directory $scratch blocks_*]]]
    file mkdir [file join $folder circuits] [file join $folder benches]
    write_text [file join $folder circuits stadua_core.spice] [case_text blocks_core.spice]
    write_text [file join $folder circuits stadua_tx.spice] [case_text blocks_tx.spice]
    write_text [file join $folder circuits coil.spice] [case_text blocks_coil.spice]
    write_text [file join $folder circuits pad.spice] [case_text blocks_pad.spice]
    file copy [file join $root benches cw.sp] [file join $folder benches cw.sp]
    write_text [file join $folder cells.spice] [case_text $cells]
    write_text [file join $folder header.spice] [case_text blocks_header.spice]
    return $folder
}

# Runs write_deck with the project root and the corner's files pointed at the copy
proc write_blocks_deck {folder} {
    global root env
    set saved $root
    set root $folder
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set status [catch {blocks::write_deck [file join $folder blocks.sp]} message options]
    set root $saved
    unset env(SIGNOFF_NETLIST) env(SIGNOFF_HEADER)
    if {$status} {
        return -options $options $message
    }
    return [split [string trimright [file_text [file join $folder blocks.sp]]] \n]
}

test blocks-1 {subcircuits read with their ports and bodies} -body {
    set definitions [blocks::subcircuits [case_text blocks_tx.spice]]
    list [dict keys $definitions] [lindex [dict get $definitions stadua_tx] 0] [llength [lindex [dict get $definitions stadua_tx] 1]]
} -result {stadua_tx {vdd1 vdd2 vss carrier data en out} 6}

test blocks-2 {a subcircuit with parameters} -body {
    blocks::subcircuits [string map {"stadua_tx vdd1 vdd2 vss carrier data en out" "stadua_tx vdd1 vdd2 vss carrier data en out m=1"} [case_text blocks_tx.spice]]
} -returnCodes error -result {subcircuit stadua_tx has parameters, which the flattening does not handle}

test blocks-3 {expand names inner nets after the path and keeps ports and ground} -body {
    set definitions [blocks::subcircuits [case_text blocks_core.spice]\n[case_text blocks_tx.spice]]
    lmap line [blocks::expand $definitions {XTX vdd1 vdd2 0 carrier data en out stadua_tx}] {join $line}
} -result {{xtx_xcore_xrx xtx_vdd1_die xtx_vss_die carrier en xtx_xcore_rx_out stadua_rx} {xtx_xcore_xook xtx_vdd1_die xtx_vss_die xtx_xcore_rx_out data en xtx_xcore_drv_in stadua_ook} {xtx_xcore_xdrv xtx_vdd1_die xtx_vss_die xtx_xcore_drv_in xtx_xcore_gate stadua_driver} {xtx_xcore_xsw xtx_xcore_gate xtx_drain xtx_vss_die stadua_switch} {xtx_xcore_xcdec xtx_vdd1_die xtx_vss_die cap c=6p} {xtx_xcore_xwgate xtx_xcore_gate xtx_vss_die cap c=15f} {xtx_xcore_xpath carrier out xtx_vss_die path} {xtx_xbvdd1 xtx_vdd1_die vdd1 bond} {xtx_xbvss xtx_vss_die 0 bond} {xtx_xpdrain xtx_drain xtx_drain_board xtx_vdd1_die xtx_vss_die pad} {xtx_xlch xtx_drain_board vdd2 coil l=190n} {xtx_xpvdd1 xtx_vdd1_die xtx_vss_die cap c=50f}}

test blocks-4 {an instance with a net too few} -body {
    set definitions [blocks::subcircuits [case_text blocks_core.spice]\n[case_text blocks_tx.spice]]
    blocks::expand $definitions {XTX vdd1 vdd2 0 carrier data en stadua_tx}
} -returnCodes error -result {XTX connects 6 nets to the 7 ports of stadua_tx}

test blocks-5 {a core holding a plain device} -body {
    set core [string map {"XCDEC vdd1 vss cap c=6p" "CDEC vdd1 vss 6p"} [case_text blocks_core.spice]]
    set definitions [blocks::subcircuits $core\n[case_text blocks_tx.spice]]
    blocks::expand $definitions {XTX vdd1 vdd2 0 carrier data en out stadua_tx}
} -returnCodes error -result {stadua_core holds 'CDEC vdd1 vss 6p', which is not a subcircuit instance}

test blocks-6 {each block on its own supply, every other line of the cw bench kept} -body {
    set folder [blocks_root]
    set deck [write_blocks_deck $folder]
    set kept {}
    foreach line [spice::netlist_lines [file_text [file join $root benches cw.sp]]] {
        if {![regexp {^(\.include|XTX|\.save|write)} $line] && [lsearch -exact $deck $line] < 0} {
            lappend kept "lost: $line"
        }
    }
    list $kept \
        [lsearch -inline -all $deck {xtx_xcore_x[rod]* *}] \
        [lsearch -inline -all $deck {Vvdd1_*}] \
        [lsearch -inline -all $deck {*xtx_vdd1_die xtx_vss_die cap*}] \
        [llength [lsearch -all $deck {.include *}]] \
        [lsearch -inline -all $deck {write *}]
} -result {{} {{xtx_xcore_xrx vdd1_rx xtx_vss_die carrier en xtx_xcore_rx_out stadua_rx} {xtx_xcore_xook vdd1_ook xtx_vss_die xtx_xcore_rx_out data en xtx_xcore_drv_in stadua_ook} {xtx_xcore_xdrv vdd1_driver xtx_vss_die xtx_xcore_drv_in xtx_xcore_gate stadua_driver}} {{Vvdd1_rx vdd1_rx 0 {vdd}} {Vvdd1_ook vdd1_ook 0 {vdd}} {Vvdd1_driver vdd1_driver 0 {vdd}}} {{xtx_xcore_xcdec xtx_vdd1_die xtx_vss_die cap c=6p} {xtx_xpvdd1 xtx_vdd1_die xtx_vss_die cap c=50f}} 4 {{write blocks.raw}}}

test blocks-7 {per-block VDD1 power from the simulated split deck} -body {
    set folder [blocks_root]
    write_blocks_deck $folder
    set here [pwd]
    cd $folder
    catch {exec ngspice -b blocks.sp > blocks.log 2>@1}
    cd $here
    blocks::measure [file join $folder blocks.raw] 0.8 0.25
} -match near -result {
    p_rx_uw 8.0 0.01 p_ook_nw 400 0.5 p_driver_uw 40.0 0.05 p_vdd1_uw 48.4 0.05 p_vdd2_uw 62.5 0.1 pout_dbm -10.09 0.01
}

test blocks-8 {a block cell without a vdd1 port} -body {
    set cells [string map {"stadua_ook vdd1 vss" "stadua_ook vdd vss" "R1 vdd1 vss 1.6meg" "R1 vdd vss 1.6meg"} [case_text blocks_cells.spice]]
    set folder [blocks_root]
    write_text [file join $folder cells.spice] $cells
    write_blocks_deck $folder
} -returnCodes error -match glob -result {stadua_ook in * has no vdd1 port}

# carrier pad and its ESD diode to vss
test pad-1 {pad one diode drop below vss and above vdd1, diode peak at the drive's amplitude} -body {
    pad::measure [run_deck pad_esd]
} -match near -result {pad_min_mv -512.3 2 pad_max_mv 1431.4 3 esd_peak_ua 4.0 0.02}

test pad-2 {diodes' saturation currents swapped, so the pad swings further below vss than above vdd1} -body {
    pad::measure [run_deck pad_esd {{is=1e-14} {is=1e-16} {is=1e-16} {is=1e-14}}]
} -match near -result {pad_min_mv -631.4 3 pad_max_mv 1312.3 2 esd_peak_ua 4.0 0.02}

test pad-3 {twice the drive} -body {
    pad::measure [run_deck pad_esd {amplitude=4u amplitude=8u}]
} -match near -result {pad_min_mv -530.2 2 esd_peak_ua 8.0 0.04}

test pad-4 {a run without the diode's current} -body {
    pad::measure [run_deck pad_esd {{ @d.xtx.xpcar.xesdn.diodevss_2kv[id]} {}}]
} -returnCodes error -match glob -result {*no vector 'i(@d.xtx.xpcar.xesdn.diodevss_2kv\[id\])'*}

test pad-5 {a diode of 1 pF takes the whole drive as displacement current and conducts none} -body {
    set figures [pad::measure [run_deck pad_esd {cj=0 cj=1p}]]
    list [expr {abs([dict get $figures esd_peak_ua]) < 0.01}] [expr {[dict get $figures pad_max_mv] - [dict get $figures pad_min_mv] < 20}]
} -result {1 1}

test pad-6 {a run without the diode's displacement current} -body {
    pad::measure [run_deck pad_esd {{ @d.xtx.xpcar.xesdn.diodevss_2kv[capcur]} {}}]
} -returnCodes error -match glob -result {*no vector '@d.xtx.xpcar.xesdn.diodevss_2kv\[capcur\]'*}

test pad-7 {a run cut short in its values} -body {
    pad::measure [edited_copy [run_deck pad_esd] half {string range $text 0 [expr {[string length $text] / 2}]}]
} -returnCodes error -match glob -result {*truncated*}

test netlist-note-1 {the leaf-schematic lines of rx_loop and blocks are no figures} -body {
    list [string first = $rx_loop::netlist_note] [string match "rx_loop runs on the leaf schematics*" $rx_loop::netlist_note] \
        [string first = $blocks::netlist_note] [string match "blocks runs on the leaf schematics*" $blocks::netlist_note]
} -result {-1 1 -1 1}

file delete -force $scratch
cleanupTests
