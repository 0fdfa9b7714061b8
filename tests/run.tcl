#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl -- Run every tests/test_*.tcl file and total them
# ------------------------------------------------------------------------------
# Each file runs in its own tclsh. A skipped test is counted as failed, and a
# file that exits non-zero or prints no tcltest summary adds one failure.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {![llength $files]} {
    puts "run.tcl: no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    set status [catch {exec $tclsh $file 2>@1} output options]
    puts $output

    # tcltest summary line
    set summary [regexp -all -inline -line \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {![llength $summary]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    lassign [lrange $summary end-3 end] total file_passed file_skipped file_failed
    incr passed $file_passed
    incr failed [expr {$file_skipped + $file_failed}]
    if {$file_skipped} {
        puts "$name: $file_skipped skipped, counted as failed"
    }
    if {$status && !$file_failed && !$file_skipped} {
        puts "$name: exited with an error after its summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
