# Runs every tests/*.test file in its own tclsh and sums the results
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $folder *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed skipped file_failed]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
}
foreach file $broken {
    puts "[file tail $file] did not finish"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
