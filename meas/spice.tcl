# ngspice runs made by the command benches

namespace eval spice {}

# Runs NAME.sp in the current folder and returns the path of NAME.raw. Fails on an
# exit status, an error in the log, or a missing raw file, because ngspice can write
# a raw file after an aborted analysis.
proc spice::run {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        return -code error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    if {[regexp -line {(?i)^\s*(error|fatal).*|.*singular matrix.*|.*simulation\(s\) aborted.*} $log line]} {
        return -code error "ngspice reports '[string trim $line]' in $name.log"
    }
    if {![file exists $name.raw]} {
        return -code error "ngspice wrote no $name.raw (see $name.log)"
    }
    return [file normalize $name.raw]
}
