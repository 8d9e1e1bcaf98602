# ngspice runs made by the command benches

namespace eval spice {}

# Runs NAME.sp in the current folder and returns the path of NAME.raw. Fails on an
# exit status, an error in the log, or a missing raw file, because ngspice can write
# a raw file after an aborted analysis.
proc spice::run {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        return -code error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    return [checked_raw $name]
}

proc spice::checked_raw {name} {
    set log [read_text $name.log]
    if {[regexp -line {(?i)^\s*(error|fatal).*|.*singular matrix.*|.*simulation\(s\) aborted.*} $log line]} {
        return -code error "ngspice reports '[string trim $line]' in $name.log"
    }
    if {![file exists $name.raw]} {
        return -code error "ngspice wrote no $name.raw (see $name.log)"
    }
    return [file normalize $name.raw]
}

# Runs several decks of the current folder, at most lanes at a time, one ngspice thread
# each, and returns their raw files in the order given. Every run is let finish, and the
# first failure in that order is raised.
proc spice::run_all {names lanes} {
    variable queue $names
    variable running 0
    variable outcome [dict create]
    variable logs [dict create]
    while {[llength $queue] || $running} {
        while {$running < $lanes && [llength $queue]} {
            set queue [lassign $queue name]
            file delete $name.raw
            set channel [open "|ngspice -b $name.sp 2>@1" r]
            dict set logs $channel [open $name.log w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice::collect $channel $name]
            incr running
        }
        vwait spice::running
    }
    set raws {}
    foreach name $names {
        lassign [dict get $outcome $name] status message
        if {$status == 0} {
            set status [catch {checked_raw $name} message]
        }
        if {$status} {
            return -code error $message
        }
        lappend raws $message
    }
    return $raws
}

proc spice::collect {channel name} {
    variable running
    variable outcome
    variable logs
    set log [dict get $logs $channel]
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set outcome $name [list 1 "ngspice failed on $name.sp: $message (see $name.log)"]
    } else {
        dict set outcome $name [list 0 {}]
    }
    incr running -1
}

# Whole text of a file
proc spice::read_text {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Netlist lines with comments dropped and continuations joined
proc spice::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}
