# ------------------------------------------------------------------------------
# test_run_times.tcl -- tests of the bench wall-time table
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] doc run_times.tcl]

# A spec folder whose files carry the given times, {bench run file time ...}
proc make_spec {name entries} {
    set spec [file join [tcltest::temporaryDirectory] $name]
    file delete -force $spec
    foreach {bench run file time} $entries {
        set folder [file join $spec $bench $run]
        file mkdir $folder
        set path [file join $folder $file]
        file mkdir [file dirname $path]
        close [open $path w]
        file mtime $path $time
    }
    return $spec
}

test run_times-1.1 {longest run and bench span, longest run listed first} -body {
    set spec [make_spec times_a {
        trim  ss a.sp 1000  trim ss a.log 1300
        trim  tt a.sp 1010  trim tt a.log 1200
        noise tt a.sp 1100  noise tt sub/b.txt 1150
    }]
    set result [run_times::benches $spec]
    file delete -force $spec
    list [dict get $result trim] [dict get $result noise]
} -result {{2 300 300 ss} {1 50 50 tt}}

test run_times-1.2 {longest run listed last} -body {
    set spec [make_spec times_b {
        trim  ss a.sp 1010  trim ss a.log 1200
        trim  tt a.sp 1000  trim tt a.log 1300
    }]
    set result [run_times::benches $spec]
    file delete -force $spec
    dict get $result trim
} -result {2 300 300 tt}

test run_times-1.3 {a link is left out, whatever its time or its target's} -body {
    set spec [make_spec times_e {
        wakeup tt a.sp 1000  wakeup tt a.log 1100
    }]
    set target [file join $spec target.vvp]
    close [open $target w]
    file mtime $target 100
    file link -symbolic [file join $spec wakeup tt cosim.vvp] $target
    set result [run_times::benches $spec]
    file delete -force $spec
    lrange [dict get $result wakeup] 0 2
} -result {1 100 100}

test run_times-2.1 {missing spec folder} -body {
    run_times::benches [file join [tcltest::temporaryDirectory] no_such_spec]
} -returnCodes error -match glob -result {*no spec folder*}

test run_times-2.2 {a bench with no run folders} -body {
    set spec [make_spec times_c {}]
    file mkdir [file join $spec trim]
    try {
        run_times::benches $spec
    } finally {
        file delete -force $spec
    }
} -returnCodes error -match glob -result {*bench trim has no run folders*}

test run_times-2.3 {a run folder with no files} -body {
    set spec [make_spec times_d {}]
    file mkdir [file join $spec trim tt]
    try {
        run_times::benches $spec
    } finally {
        file delete -force $spec
    }
} -returnCodes error -match glob -result {*no files under*}

tcltest::cleanupTests
