#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# test_seq_cosim.tcl -- sequencer timing through d_cosim in ngspice
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set deck          tests/cases/seq_cosim.sp
set vvp           build/seq/corvane_seq_cosim.vvp
set period        1e-6
set window        50e-9
set filter_cycles 8
set limit_s       600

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
        # a max or min measure adds the time of its extreme
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+at\s*=\s*[-+0-9.eE]+)?\s*$} \
                 $line -> name value]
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

# A registered change against clock edge number edge_number after its cause,
# where the first edge after the cause is edge 1. STARTED and LOWNOISE each
# pass two synchroniser flops, so READY lands on edge COUNT + 3, and FILTER on
# edge 3 after LOWNOISE falls and on edge 2 + 8 after it rises.
proc edge_error {signal cause time edge_number} {
    global period window
    set clock [figure clock_edge]
    set phase [expr {($cause - $clock) / $period}]
    set offset [expr {$phase - floor($phase)}]
    if {$offset < 0.1 || $offset > 0.9} {
        error "the cause of $signal at $cause s is too close to a clock edge"
    }
    set first [expr {$clock + ceil($phase) * $period}]
    set expected [expr {$first + ($edge_number - 1) * $period}]
    set late [expr {$time - $expected}]
    if {$late < 0 || $late > $window} {
        return [format "%s at %.4g s, expected %.4g s (%+.3g cycles)" \
                    $signal $time $expected [expr {$late / $period}]]
    }
    return ok
}

proc fall_error {signal cause time} {
    global window
    set delay [expr {$time - $cause}]
    if {$delay < 0 || $delay > $window} {
        return [format "%s fell %.3g s after its cause" $signal $delay]
    }
    return ok
}

# FILTER and READY leave through equal buffers, so their delays cancel.
proc filter_error {ready filter} {
    global period window filter_cycles
    set late [expr {$filter - $ready - $filter_cycles * $period}]
    if {abs($late) > $window} {
        return [format "FILTER rose %.4g s after READY, expected %d cycles" \
                    [expr {$filter - $ready}] $filter_cycles]
    }
    return ok
}

proc low_error {peak} {
    set limit [expr {0.1 * [figure supply]}]
    if {$peak > $limit} {
        return [format "FILTER reached %.3g V with READY low" $peak]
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
                  started_rise_again ready_rise_again
                  filter_rise_8 filter_fall_pd filter_rise_0 filter_fall_started
                  filter_rise_again lownoise_fall filter_fall_lownoise
                  lownoise_rise filter_rise_lownoise
                  supply filter_peak_8 filter_peak_0 filter_peak_again} {
        figure $name
    }
    return ok
} -result ok

test seq_cosim-2.0 {READY timing at COUNT 8} -body {
    edge_error READY [figure started_rise_8] [figure ready_rise_8] 11
} -result ok

test seq_cosim-2.1 {READY timing at COUNT 0} -body {
    edge_error READY [figure started_rise_0] [figure ready_rise_0] 3
} -result ok

test seq_cosim-2.2 {READY rises again after a STARTED dip} -body {
    edge_error READY [figure started_rise_again] [figure ready_rise_again] 3
} -result ok

test seq_cosim-3.0 {READY falls when PD rises} -body {
    fall_error READY [figure pd_rise] [figure ready_fall_pd]
} -result ok

test seq_cosim-3.1 {READY falls when STARTED falls} -body {
    fall_error READY [figure started_fall] [figure ready_fall_started]
} -result ok

test seq_cosim-4.0 {FILTER follows READY at COUNT 8} -body {
    filter_error [figure ready_rise_8] [figure filter_rise_8]
} -result ok

test seq_cosim-4.1 {FILTER follows READY at COUNT 0} -body {
    filter_error [figure ready_rise_0] [figure filter_rise_0]
} -result ok

test seq_cosim-4.2 {FILTER follows READY after a STARTED dip} -body {
    filter_error [figure ready_rise_again] [figure filter_rise_again]
} -result ok

test seq_cosim-4.3 {FILTER stays low while READY is low} -body {
    set errors {}
    foreach name {filter_peak_8 filter_peak_0 filter_peak_again} {
        set result [low_error [figure $name]]
        if {$result ne "ok"} {
            lappend errors "$name: $result"
        }
    }
    expr {[llength $errors] ? [join $errors "; "] : "ok"}
} -result ok

test seq_cosim-5.0 {FILTER falls when PD rises} -body {
    fall_error FILTER [figure pd_rise] [figure filter_fall_pd]
} -result ok

test seq_cosim-5.1 {FILTER falls when STARTED falls} -body {
    fall_error FILTER [figure started_fall] [figure filter_fall_started]
} -result ok

test seq_cosim-5.2 {FILTER falls on the edge after LOWNOISE is synchronised} -body {
    edge_error FILTER [figure lownoise_fall] [figure filter_fall_lownoise] 3
} -result ok

test seq_cosim-5.3 {FILTER rises 8 cycles after LOWNOISE is synchronised} -body {
    edge_error FILTER [figure lownoise_rise] [figure filter_rise_lownoise] \
        [expr {2 + $filter_cycles}]
} -result ok

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0 || $passed == 0}]
