# Tests of the core bench's gate duty measurement
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas core.tcl]

test core-1 {40% duty at VDD1/2} -body {
    core::measure [run_deck core_gate] 0.8
} -match near -result {duty_pct 40.0 0.05 duty_drift_pct 0 0.05}

test core-2 {30% duty, not the 70% of its low time} -body {
    core::measure [run_deck core_gate {duty=0.4 duty=0.3}] 0.8
} -match near -result {duty_pct 30.0 0.05}

test core-3 {duty rising by 2 points over the window has not settled} -body {
    core::measure [run_deck core_gate {drift=0 drift=0.03}] 0.8
} -returnCodes error -match glob -result {gate duty still drifts: 4*%, then 4*%}

test core-4 {duty falling by 2 points over the window has not settled} -body {
    core::measure [run_deck core_gate {drift=0 drift=-0.03}] 0.8
} -returnCodes error -match glob -result {gate duty still drifts: 3*%, then 3*%}

test core-5 {gate swinging only to a quarter of VDD1} -body {
    core::measure [run_deck core_gate {{v = 0.4 + 0.4 *} {v = 0.1 + 0.1 *}}] 0.8
} -returnCodes error -result {switch gate rises through VDD1/2 0 times in 32 periods}

test core-6 {VDD1 not at the corner's voltage} -body {
    core::measure [run_deck core_gate] 0.75
} -returnCodes error -match glob -result {supply vdd1 sits at 0.8000 V, not the corner's 0.75 V}

test core-7 {truncated raw file} -body {
    core::measure [edited_copy [run_deck core_gate] cut {string range $text 0 [expr {[string length $text] / 2}]}] 0.8
} -returnCodes error -match glob -result {*truncated*}

test core-8 {gate vector missing} -body {
    core::measure [edited_copy [run_deck core_gate] renamed {string map {v(xtx.xcore.gate) v(xtx.xcore.other)} $text}] 0.8
} -returnCodes error -match glob -result {*no vector 'v(xtx.xcore.gate)'*}

test core-9 {the script fails without SIGNOFF_DIR and prints no figure} -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_VDD=0.8 tclsh [file join $root meas core.tcl] 2>@1} output]
    list $status [string match *duty_pct* $output]
} -result {1 0}

file delete -force $scratch
cleanupTests
