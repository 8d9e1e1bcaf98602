# Reader for ngspice ASCII raw files (set filetype=ascii; write NAME.raw)

namespace eval rawfile {
    namespace export read vector names
}

proc rawfile::fail {path message} {
    return -code error -errorcode {RAWFILE} "raw file $path: $message"
}

proc rawfile::read {path} {
    if {![file exists $path]} {
        fail $path "missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string length $text] == 0} {
        fail $path "empty"
    }

    # header
    set header [dict create]
    set names {}
    set lines [split $text \n]
    set index 0
    set count [llength $lines]
    set body_start -1
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Variables:\s*$} $line]} {
            if {![dict exists $header points] || ![dict exists $header variables]} {
                fail $path "header lacks 'No. Variables' or 'No. Points'"
            }
            for {set k 0} {$k < [dict get $header variables]} {incr k} {
                set entry [lindex $lines $index]
                incr index
                if {![regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $entry -> position name kind]} {
                    fail $path "garbled variable line '$entry'"
                }
                if {$position != $k} {
                    fail $path "variable $name listed at $position, expected $k"
                }
                lappend names [string tolower $name]
            }
            continue
        }
        if {[regexp {^Binary:} $line]} {
            fail $path "binary raw file; the deck must set filetype=ascii"
        }
        if {[regexp {^Values:\s*$} $line]} {
            set body_start $index
            break
        }
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            switch -- $key {
                "Title" { dict set header title $value }
                "Plotname" { dict set header plotname $value }
                "Flags" { dict set header flags [string trim $value] }
                "No. Variables" {
                    if {![string is integer -strict [string trim $value]]} {
                        fail $path "garbled 'No. Variables: $value'"
                    }
                    dict set header variables [string trim $value]
                }
                "No. Points" {
                    if {![string is integer -strict [string trim $value]]} {
                        fail $path "garbled 'No. Points: $value'"
                    }
                    dict set header points [string trim $value]
                }
            }
        }
    }
    if {$body_start < 0} {
        fail $path "no 'Values:' section"
    }
    set variables [dict get $header variables]
    set points [dict get $header points]
    if {[llength $names] != $variables} {
        fail $path "header names [llength $names] of $variables variables"
    }
    if {$points < 2} {
        fail $path "holds $points points"
    }
    set complex [expr {[dict exists $header flags] && [string match *complex* [dict get $header flags]]}]

    # values: each point is its index followed by one value a variable
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $body_start end] " "]]
    set per_point [expr {$variables + 1}]
    set expected [expr {$points * $per_point}]
    if {[llength $tokens] < $expected} {
        set whole [expr {[llength $tokens] / $per_point}]
        fail $path "truncated: $whole of $points points"
    }
    if {[llength $tokens] > $expected} {
        fail $path "[expr {[llength $tokens] - $expected}] values beyond the $points points of its header"
    }
    set columns {}
    for {set k 0} {$k < $variables} {incr k} {
        lappend columns {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set label [lindex $tokens $position]
        incr position
        if {$label ne $point} {
            fail $path "point $point is labelled '$label'"
        }
        for {set k 0} {$k < $variables} {incr k} {
            set token [lindex $tokens $position]
            incr position
            if {$complex} {
                set parts [split $token ,]
                if {[llength $parts] != 2 || ![finite [lindex $parts 0]] || ![finite [lindex $parts 1]]} {
                    fail $path "garbled value '$token' at point $point, [lindex $names $k]"
                }
                lset columns $k end+1 $parts
            } else {
                if {![finite $token]} {
                    fail $path "garbled value '$token' at point $point, [lindex $names $k]"
                }
                lset columns $k end+1 $token
            }
        }
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create path $path header $header names $names vectors $vectors complex $complex]
}

proc rawfile::finite {token} {
    if {![string is double -strict $token]} {
        return 0
    }
    return [expr {![string match -nocase *nan* $token] && ![string match -nocase *inf* $token]}]
}

proc rawfile::names {run} {
    return [dict get $run names]
}

proc rawfile::vector {run name} {
    set key [string tolower $name]
    if {![dict exists $run vectors $key]} {
        fail [dict get $run path] "no vector '$name' (it holds [join [dict get $run names] {, }])"
    }
    return [dict get $run vectors $key]
}

# The one vector that the run holds under any of the given names. A node inside
# the core keeps its hierarchical name on the schematic but is flattened by
# extraction (xrx.inp becomes xrx_inp), so a bench saves both and exactly one
# of them must be found.
proc rawfile::one_of {run names} {
    set found {}
    foreach name $names {
        if {[dict exists $run vectors [string tolower $name]]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        fail [dict get $run path] "holds [llength $found] of the vectors [join $names {, }], not one (it holds [join [dict get $run names] {, }])"
    }
    return [vector $run [lindex $found 0]]
}

# Time axis of a transient, checked to rise strictly
proc rawfile::time {run} {
    set time [vector $run time]
    set previous -Inf
    foreach value $time {
        if {$value <= $previous} {
            fail [dict get $run path] "time does not rise at $value"
        }
        set previous $value
    }
    return $time
}
