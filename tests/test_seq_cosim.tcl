#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# test_seq_cosim.tcl -- sequencer timing through d_cosim in ngspice
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set deck    tests/cases/seq_cosim.sp
set vvp     build/seq/corvane_seq_cosim.vvp
set period  1e-6
set window  50e-9
set limit_s 600

# ------------------------------------------------------------------------------
# Run the deck
# ------------------------------------------------------------------------------

proc run_deck {} {
    global deck vvp limit_s

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file isfile $vvp]} {
        error "$vvp is missing, build it first"
    }

    set command [list ngspice -b $deck]
    if {[auto_execok timeout] ne ""} {
        set command [linsert $command 0 timeout $limit_s]
    }
    if {[catch {exec {*}$command 2>@1} log options]} {
        puts $log
        error "ngspice failed: [dict get $options -errorcode]"
    }

    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|\merror:} $line]} {
            puts $log
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
            puts [format "  %-20s = %s" $name $value]
        }
    }
    return $figures
}

proc figure {name} {
    global figures
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    return [dict get $figures $name]
}

# The first clock edge after STARTED sets the first synchroniser flop and the
# second edge sets the other. READY follows COUNT + 1 edges later.
proc ready_error {started ready count} {
    global period window
    set clock [figure clock_edge]
    set phase [expr {($started - $clock) / $period}]
    set offset [expr {$phase - floor($phase)}]
    if {$offset < 0.1 || $offset > 0.9} {
        error "STARTED at $started s is too close to a clock edge"
    }
    set first [expr {$clock + ceil($phase) * $period}]
    set expected [expr {$first + ($count + 2) * $period}]
    set late [expr {$ready - $expected}]
    if {$late < 0 || $late > $window} {
        return [format "READY at %.4g s, expected %.4g s (%+.3g cycles)" \
                    $ready $expected [expr {$late / $period}]]
    }
    return ok
}

proc fall_error {cause ready} {
    global window
    set delay [expr {$ready - $cause}]
    if {$delay < 0 || $delay > $window} {
        return [format "READY fell %.3g s after its cause" $delay]
    }
    return ok
}

set figures [dict create]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test seq_cosim-1.0 {deck runs and prints its figures} -body {
    set figures [run_deck]
    foreach name {clock_edge started_rise_8 ready_rise_8 pd_rise ready_fall_pd
                  started_rise_0 ready_rise_0 started_fall ready_fall_started
                  started_rise_again ready_rise_again} {
        figure $name
    }
    return ok
} -result ok

test seq_cosim-2.0 {READY timing at COUNT 8} -body {
    ready_error [figure started_rise_8] [figure ready_rise_8] 8
} -result ok

test seq_cosim-2.1 {READY timing at COUNT 0} -body {
    ready_error [figure started_rise_0] [figure ready_rise_0] 0
} -result ok

test seq_cosim-2.2 {READY rises again after a STARTED dip} -body {
    ready_error [figure started_rise_again] [figure ready_rise_again] 0
} -result ok

test seq_cosim-3.0 {READY falls when PD rises} -body {
    fall_error [figure pd_rise] [figure ready_fall_pd]
} -result ok

test seq_cosim-3.1 {READY falls when STARTED falls} -body {
    fall_error [figure started_fall] [figure ready_fall_started]
} -result ok

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0 || $passed == 0}]
