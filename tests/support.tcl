# Helpers shared by the test files: a scratch folder, deck runs and matching
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Decks in tests/cases are run by ngspice in a scratch folder, with optional text replacements
if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) stadua_[file rootname [file tail $::argv0]]_[pid]]
} else {
    set scratch [file join /tmp stadua_[file rootname [file tail $::argv0]]_[pid]]
}
file delete -force $scratch
file mkdir $scratch
set deck_runs [dict create]

proc run_deck {name {replacements {}}} {
    global root scratch deck_runs
    set key [list $name $replacements]
    if {[dict exists $deck_runs $key]} {
        return [dict get $deck_runs $key]
    }
    set folder [file join $scratch run[dict size $deck_runs]]
    file mkdir $folder
    write_text [file join $folder $name.sp] [string map $replacements [file_text [file join $root tests cases $name.sp]]]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
    cd $here
    set raw [file join $folder $name.raw]
    if {$status || ![file exists $raw]} {
        error "ngspice failed on $name (see [file join $folder $name.log])"
    }
    dict set deck_runs $key $raw
    return $raw
}

# Copy of a raw file with its text changed by a script
proc edited_copy {raw suffix script} {
    write_text [file rootname $raw]_$suffix.raw [apply [list text $script] [file_text $raw]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

customMatch near {apply {{expected actual} {
    foreach {name value tolerance} $expected {
        if {![dict exists $actual $name] || abs([dict get $actual $name] - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
