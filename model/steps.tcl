# Output-power steps on the model, with the card that a model run fitted at one corner.
# Usage: tclsh model/steps.tcl RUN_FOLDER VDD VDD2 ...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

namespace eval steps {}

# One level: the tx deck on the model with data held high, VDD2 set by the deck's own header
proc steps::run {folder card vdd vdd2} {
    global root env
    set name [format "step_%03.0f" [expr {1000 * $vdd2}]]
    set header [file join $folder $name.header]
    spice::write_text $header ".param vdd=$vdd\n.param vdd2=$vdd2\n"
    set env(SIGNOFF_HEADER) $header
    model::deck [file join $folder $name.sp] $card model "Vdata data_src 0 {vdd}"

    # the model's compiled code, loaded the way signoff loads it
    set init [file join $folder init]
    file mkdir $init
    spice::write_text [file join $init .spiceinit] "set num_threads=1\nosdi '[file join $root build model stadua_tx.osdi]'\n"
    set env(SPICE_USERINIT_DIR) $init

    set here [pwd]
    cd $folder
    file delete $name.raw
    set status [catch {model::pattern_figures [spice::run $name] $vdd $vdd2} figures]
    cd $here
    if {$status} {
        return -code error $figures
    }
    return [dict remove $figures envelope]
}

if {[report::is_main]} {
    report::run steps {
        if {[llength $argv] < 3} {
            efficiency::fail "usage: steps.tcl RUN_FOLDER VDD VDD2 ..."
        }
        set levels [lassign $argv folder vdd]
        set folder [file normalize $folder]
        set card [file join $folder $fit::card_file]
        if {![file readable $card]} {
            efficiency::fail "no fitted card $card; run the model bench first"
        }
        set output [file join $folder steps]
        file mkdir $output
        foreach vdd2 $levels {
            set figures [steps::run $output $card $vdd $vdd2]
            puts [format "model vdd2=%.3f: pout_dbm=%.2f, de_pct=%.2f, ge_pct=%.2f, p_vdd1_uw=%.2f, p_vdd2_uw=%.2f" \
                $vdd2 [dict get $figures pout_dbm] [dict get $figures de_pct] [dict get $figures ge_pct] \
                [dict get $figures p_vdd1_uw] [dict get $figures p_vdd2_uw]]
        }
    }
}
