# Tests of the layout script's own stops and of the LEF it writes beside the GDS
source [file join [file dirname [file normalize [info script]]] support.tcl]

if {[info exists env(PYTHON)]} {
    set python $env(PYTHON)
} elseif {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

# Draws a copy of the script with its text changed; returns the exit status, the output and
# the LEF's text (empty when none was written)
proc draw {name {replacements {}}} {
    global root scratch python
    set folder [file join $scratch $name]
    file mkdir $folder
    set script [file_text [file join $root layout stadua_core.py]]
    set changed [string map $replacements $script]
    if {$replacements ne {} && $changed eq $script} {
        error "no replacement matched the script"
    }
    write_text [file join $folder stadua_core.py] $changed
    set status [catch {exec $python [file join $folder stadua_core.py] [file join $folder core.gds] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set lef [file join $folder core.lef]
    list $status $output [expr {[file exists $lef] ? [file_text $lef] : ""}]
}

test layout-1 {the LEF has every port of the schematic as a pin, in its order} -body {
    lassign [draw as_is] status output lef
    list $status [regexp -all -inline {PIN (\S+)} $lef]
} -result {0 {{PIN vdd1} vdd1 {PIN vss} vss {PIN carrier} carrier {PIN data} data {PIN en} en {PIN drain} drain {PIN trap} trap {PIN out} out {PIN h2} h2 {PIN h3} h3 {PIN vss_carrier} vss_carrier}}

test layout-2 {grounds are GROUND and the core's size matches the GDS} -body {
    lassign [draw as_is] status output lef
    regexp {PIN vss\s+DIRECTION \S+ ;\s+USE (\S+) ;} $lef -> vss_use
    regexp {PIN vss_carrier\s+DIRECTION \S+ ;\s+USE (\S+) ;} $lef -> carrier_use
    regexp {PIN vdd1\s+DIRECTION \S+ ;\s+USE (\S+) ;} $lef -> vdd1_use
    regexp {SIZE (\S+) BY (\S+) ;} $lef -> width height
    list $vss_use $carrier_use $vdd1_use [expr {$width > 50 && $height > 50}]
} -result {GROUND GROUND POWER 1}

test layout-3 {XC1 too small for its vss strap stops the drawing} -body {
    lassign [draw small_xc1 {{"XC1": 37.04} {"XC1": 5.7}}] status output lef
    list $status [string trim $output] $lef
} -result {1 {XC1's vss strap runs past its plate into XC2A's} {}}

test layout-4 {XC1 just large enough for its strap is drawn} -body {
    lindex [draw xc1_at_limit {{"XC1": 37.04} {"XC1": 6.0}}] 0
} -result 0

test layout-5 {a drain plate with fewer vias than its estimate stops the drawing} -body {
    lassign [draw short_drain {{drain_bottom + 6.53} {drain_bottom + 5.0}}] status output
    list $status [string trim $output]
} -result {1 {the drain plate holds 260 vias and 60 TopVia1s, fewer than its estimate}}

test layout-6 {a port without a pin shape writes no LEF} -body {
    lassign [draw no_trap_pin {{port("trap", 6, } {(}}] status output lef
    list $status [string trim $output] $lef
} -result {1 {port trap has no pin shape} {}}

cleanupTests
file delete -force $scratch
