# Printing of figures as 'name = number' for the sign-off

namespace eval report {}

# Formats every figure first, so a failure prints none of them
proc report::print {figures} {
    set lines {}
    dict for {name value} $figures {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            return -code error "figure $name is not a number: $value"
        }
        lappend lines [format "%s = %.4g" $name $value]
    }
    puts [join $lines \n]
}

# Runs a measurement script's body; any error ends the script with exit 1
proc report::run {bench body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$bench: $message"
        if {[info exists ::env(MEAS_DEBUG)]} {
            puts stderr $::errorInfo
        }
        exit 1
    }
}

proc report::is_main {} {
    return [expr {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]}]
}
