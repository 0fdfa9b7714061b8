# ------------------------------------------------------------------------------
# run.tcl -- READY sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# OpenROAD sources this file again to time the routed block. That part comes
# first and ends its session.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Timing and antennas, inside OpenROAD
# ------------------------------------------------------------------------------
if {[llength [info commands read_db]]} {
    if {[catch {
        define_corners slow fast
        foreach corner {slow fast} {
            foreach library $env([string toupper $corner]_LIB_FILES) {
                read_liberty -corner $corner $library
            }
        }
        read_db [file join $env(RESULTS_DIR) 6_final.odb]
        read_sdc [file join $root flow constraint.sdc]
        read_spef [file join $env(RESULTS_DIR) 6_final.spef]
        set_propagated_clock [all_clocks]

        foreach corner {slow fast} {
            puts "slack setup $corner [worst_slack -max -corner $corner]"
            puts "slack hold $corner [worst_slack -min -corner $corner]"
        }
        puts "antennas [check_antennas]"
    } message]} {
        fail $message
    }
    exit 0
}

source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set work    [file join [file normalize $env(SIGNOFF_DIR)] orfs]
set results [file join $work results sky130hd corvane_seq base]
set reports [file join $work reports sky130hd corvane_seq base]
set make    [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                 WORK_HOME=$work NUM_CORES=2]

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
set start [clock seconds]
file delete -force $work
file mkdir $work
if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    fail "the stock flow failed (see [file join $work make.log])"
}
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} settings]} {
    fail "the stock flow did not give its Liberty files: $settings"
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (.+)\$" $settings -> env($name)]} {
        fail "the stock flow did not give $name"
    }
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
# The detailed router writes its report even when it is clean, so an empty
# report counts as no violation and a missing one fails.
if {[catch {measure::read_text [file join $reports 5_route_drc.rpt] run.tcl} text]} {
    fail $text
}
set routing [regexp -all -line {^\s*violation type:} $text]
if {!$routing && [string trim $text] ne ""} {
    fail "no violation could be read from [file join $reports 5_route_drc.rpt]"
}

# ------------------------------------------------------------------------------
# Timing session
# ------------------------------------------------------------------------------
set env(RESULTS_DIR) $results
set log [file join $work timing.log]
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit [file join $root flow run.tcl] >& $log}]} {
    fail "the timing session failed (see $log)"
}
if {[catch {measure::read_text $log run.tcl} text]} {
    fail $text
}

foreach kind {setup hold} {
    set slacks {}
    foreach corner {slow fast} {
        if {![regexp -line "^slack $kind $corner (\\S+)\$" $text -> slack]} {
            fail "no $kind slack at the $corner corner in $log"
        }
        set slack [measure::check_number $slack "$kind slack"]

        # An unconstrained check reads as a huge slack.
        if {abs($slack) > 1000.0} {
            fail "nothing is timed for $kind at the $corner corner"
        }
        lappend slacks $slack
    }
    set worst($kind) [measure::worst $slacks min]
}
if {![regexp -line {^antennas ([0-9]+)$} $text -> antennas]} {
    fail "no antenna count in $log"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "run.tcl: flow and timing took [expr {[clock seconds] - $start}] s"
puts "violations = [expr {$routing + $antennas}]"
puts [format "setup_slack_ns = %.3f" $worst(setup)]
puts [format "hold_slack_ns = %.3f" $worst(hold)]
