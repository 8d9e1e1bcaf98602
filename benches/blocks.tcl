# blocks: VDD1 power of each block, from the cw bench with the blocks' supply pins split
#
# The receiver, OOK gate and driver share the core's vdd1 port, so the cw bench can only
# see their sum. Here the cw deck is rewritten with stadua_tx and stadua_core flattened
# and each block fed from its own {vdd} source. Nothing else in the stage changes.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas waveform.tcl]
source [file join $root meas efficiency.tcl]
source [file join $root meas report.tcl]
source [file join $root meas spice.tcl]

namespace eval blocks {
    variable carrier 315e6
    variable periods 64
    # block cell and the name of its own supply
    variable supplies {stadua_rx vdd1_rx stadua_ook vdd1_ook stadua_driver vdd1_driver}
    # levels flattened into the top of the deck
    variable flattened {stadua_tx stadua_core}
    # printed with the figures; it holds no '=', so it is not read as one
    variable netlist_note "blocks runs on the leaf schematics, because the extracted core holds no leaf subcircuits"
}

# Subcircuit definitions: name -> {ports body}
proc blocks::subcircuits {text} {
    set definitions [dict create]
    set name ""
    foreach line [spice::netlist_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    efficiency::fail "subcircuit $name has parameters, which the flattening does not handle"
                }
                lappend ports [string tolower $word]
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            dict set definitions $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    return $definitions
}

# Instance words split into name, nodes, cell and parameters
proc blocks::instance {words} {
    set first_parameter [llength $words]
    foreach index [lsearch -all $words *=*] {
        set first_parameter $index
        break
    }
    set nodes [lrange $words 1 [expr {$first_parameter - 2}]]
    set cell [string tolower [lindex $words [expr {$first_parameter - 1}]]]
    return [list [lindex $words 0] $nodes $cell [lrange $words $first_parameter end]]
}

# Expands an instance of a flattened level into plain lines, naming inner nets and
# instances after its path
proc blocks::expand {definitions words} {
    variable flattened
    lassign [instance $words] name nodes cell parameters
    lassign [dict get $definitions $cell] ports body
    if {[llength $ports] != [llength $nodes]} {
        efficiency::fail "$name connects [llength $nodes] nets to the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set path [string tolower $name]_
    set lines {}
    foreach line $body {
        if {![string match -nocase x* [lindex $line 0]]} {
            efficiency::fail "$cell holds '[join $line]', which is not a subcircuit instance"
        }
        lassign [instance $line] inner_name inner_nodes inner_cell inner_parameters
        set mapped {}
        foreach node $inner_nodes {
            set node [string tolower $node]
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped $path$node
            }
        }
        set words [concat [list $path[string tolower $inner_name]] $mapped [list $inner_cell] $inner_parameters]
        if {$inner_cell in $flattened} {
            lappend lines {*}[expand $definitions $words]
        } else {
            lappend lines $words
        }
    }
    return $lines
}

# The cw deck, flattened, with each block on its own supply
proc blocks::write_deck {path} {
    global root env
    variable supplies
    variable flattened

    set definitions [subcircuits [spice::read_text [file join $root circuits stadua_core.spice]]\n[spice::read_text [file join $root circuits stadua_tx.spice]]]
    set cells [subcircuits [spice::read_text $env(SIGNOFF_NETLIST)]]
    foreach {cell supply} $supplies {
        if {![dict exists $cells $cell]} {
            efficiency::fail "$cell is not in $env(SIGNOFF_NETLIST)"
        }
    }

    set deck [list "* blocks: cw bench with split VDD1" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set found 0
    foreach line [spice::netlist_lines [spice::read_text [file join $root benches cw.sp]]] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include"} {
            set file [string map [list {$ROOT} $root] [lindex $words 1]]
            if {[file rootname [file tail $file]] ni $flattened} {
                lappend deck ".include $file"
            }
        } elseif {[string match -nocase x* $keyword] && [lindex [instance $words] 2] in $flattened} {
            incr found
            foreach expanded [expand $definitions $words] {
                lassign [instance $expanded] name nodes cell parameters
                if {[dict exists $supplies $cell]} {
                    set index [lsearch -exact [lindex [dict get $cells $cell] 0] vdd1]
                    if {$index < 0} {
                        efficiency::fail "$cell in $env(SIGNOFF_NETLIST) has no vdd1 port"
                    }
                    lset expanded [expr {$index + 1}] [dict get $supplies $cell]
                }
                lappend deck [join $expanded]
            }
            foreach {cell supply} $supplies {
                lappend deck "V$supply $supply 0 {vdd}"
            }
        } elseif {$keyword eq ".save"} {
            set saved {v(out) v(vdd1) i(vvdd1) v(vdd2) i(vvdd2)}
            foreach {cell supply} $supplies {
                lappend saved v($supply) i(v$supply)
            }
            lappend deck ".save [join $saved]"
        } elseif {$keyword eq "write"} {
            lappend deck "write blocks.raw"
        } else {
            lappend deck $line
        }
    }
    if {$found != 1} {
        efficiency::fail "cw.sp holds $found instances of the stage, not one"
    }

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc blocks::measure {path vdd vdd2} {
    variable carrier
    variable periods
    variable supplies
    set run [rawfile::read $path]
    set time [rawfile::time $run]
    set window [waveform::last_periods $time $carrier $periods]
    set figures [dict create]
    set total 0.0
    foreach {cell supply} $supplies {
        # The OOK gate only leaks while on, and its mean power has come out a few pW below
        # zero at typical and slow_cold, so it may have either sign and is printed in nW.
        if {$cell eq "stadua_ook"} {
            set power [efficiency::source_power $run $supply $vdd $window]
            dict set figures p_ook_nw [expr {1e9 * $power}]
        } else {
            set power [efficiency::supply_power $run $supply $vdd $window]
            dict set figures p_[string range $cell 7 end]_uw [expr {1e6 * $power}]
        }
        set total [expr {$total + $power}]
    }
    # the shared vdd1 now feeds only the decoupling and pad capacitors
    dict set figures p_vdd1_uw [expr {1e6 * $total}]
    dict set figures p_vdd2_uw [expr {1e6 * [efficiency::supply_power $run vdd2 $vdd2 $window]}]
    dict set figures pout_dbm [efficiency::carrier_dbm $run out $carrier $window]
    return $figures
}

if {[report::is_main]} {
    report::run blocks {
        set folder [efficiency::corner_dir]
        set deck [file join $folder blocks.sp]
        blocks::write_deck $deck
        puts $blocks::netlist_note
        file delete [file join $folder blocks.raw]
        cd $folder
        report::print [blocks::measure [spice::run blocks] \
            [efficiency::corner_voltage SIGNOFF_VDD] [efficiency::corner_voltage SIGNOFF_VDD2]]
    }
}
