# ------------------------------------------------------------------------------
# test_model.tcl -- Tests of the model fit and the model
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]
source [file join $root tcl model_fit.tcl]
source [file join $root tcl points.tcl]

source [file join $here match.tcl]

# ------------------------------------------------------------------------------
# Reference equation
# ------------------------------------------------------------------------------
# Written out apart from model_fit.tcl and the model, with the R0 and R2 units
# of the core typed in: R0 is 7.375 units at PTAT code 0, 6.375 at 8 and 5.5 at
# 15, and the R2 tap is 14.125 units at output code 4.
proc reference {vgs n line_factor temp r0 r2} {
    set thermal [expr {8.617333e-5 * ($temp + 273.15)}]
    expr {$r2 * ($vgs / 21.0 + $n * $thermal * log(8.0) / $r0) * $line_factor}
}

# VGS = 0.42 - 1.0e-3 dT + 2e-7 dT^2 and n = 1.8 (1 - 2e-4 dT + 1.5e-6 dT^2)
proc sample_vgs {temp} {
    set delta [expr {$temp - 27.0}]
    expr {0.42 - 1.0e-3 * $delta + 2e-7 * $delta * $delta}
}
proc sample_n {temp} {
    set delta [expr {$temp - 27.0}]
    expr {1.8 * (1.0 - 2e-4 * $delta + 1.5e-6 * $delta * $delta)}
}

set fit_temps {-40 45 125}
set low  [lmap t $fit_temps {reference [sample_vgs $t] [sample_n $t] 1 $t 7.375 14.125}]
set high [lmap t $fit_temps {reference [sample_vgs $t] [sample_n $t] 1 $t 5.5 14.125}]

# line of 2e-3/V about 1.8 V at code 8 and 27 C
set supplies {1.62 1.8 1.98}
set line_vrefs [lmap v $supplies {
    reference [sample_vgs 27] [sample_n 27] [expr {1 + 2e-3 * ($v - 1.8)}] 27 6.375 14.125
}]

# ------------------------------------------------------------------------------
# polynomial
# ------------------------------------------------------------------------------

test polynomial-1.1 {parabola recovered from four points} -body {
    set xs {-1 0 2 3}
    model_fit::polynomial $xs [lmap x $xs {expr {1.0 - 2.0 * $x + 0.5 * $x * $x}}] 2
} -match close -result {1.0 -2.0 0.5} -cleanup {unset -nocomplain xs}

test polynomial-1.2 {line through two points, given in either order} -body {
    list {*}[model_fit::polynomial {1 3} {5 1} 1] {*}[model_fit::polynomial {3 1} {1 5} 1]
} -match close -result {7 -2 7 -2}

test polynomial-1.3 {least squares through scattered points} -body {
    model_fit::polynomial {0 1 2 3} {1 2 2 4} 1
} -match close -result {0.9 0.9}

test polynomial-2.1 {too few points} -body {
    model_fit::polynomial {0 1} {1 2} 2
} -returnCodes error -match glob -result {*at least 3 points*}

test polynomial-2.2 {points on one abscissa} -body {
    model_fit::polynomial {2 2 2} {1 2 3} 1
} -returnCodes error -match glob -result {*do not fix*}

test polynomial-2.3 {lists of unequal length} -body {
    model_fit::polynomial {0 1 2} {1 2} 1
} -returnCodes error -match glob -result {*differ in length*}

# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

test fit-1.1 {parameters of the sample equation} -body {
    set parameters [model_fit::fit $fit_temps $low $high $supplies $line_vrefs 1.8]
    lmap name {VGS_27 VGS_SLOPE VGS_CURVE SLOPE_N N_SLOPE N_CURVE VDD_FIT} {dict get $parameters $name}
} -match close -result {0.42 -1.0e-3 2e-7 1.8 -2e-4 1.5e-6 1.8} -cleanup {unset -nocomplain parameters}

# The line term is relative to VREF at the fit supply, 2e-3 / (1 + 0) here.
test fit-1.2 {line term} -body {
    dict get [model_fit::fit $fit_temps $low $high $supplies $line_vrefs 1.8] LINE
} -match close -result 2e-3

test fit-1.3 {line term referred to a low fit supply} -body {
    dict get [model_fit::fit $fit_temps $low $high $supplies $line_vrefs 1.62] LINE
} -match close -result [expr {2e-3 / (1 + 2e-3 * (1.62 - 1.8))}]

test fit-2.1 {PTAT codes 0 and 15 swapped} -body {
    model_fit::fit $fit_temps $high $low $supplies $line_vrefs 1.8
} -returnCodes error -match glob -result {*code 15 is not above code 0*}

test fit-2.2 {no point at the fit supply} -body {
    model_fit::fit $fit_temps $low $high $supplies $line_vrefs 1.7
} -returnCodes error -match glob -result {*no point at the fit supply*}

test fit-2.3 {garbled VREF} -body {
    model_fit::fit $fit_temps [lreplace $low 1 1 0.4x] $high $supplies $line_vrefs 1.8
} -returnCodes error -match glob -result {*not a number*}

test fit-2.4 {a fit temperature missing} -body {
    model_fit::fit $fit_temps [lrange $low 0 1] $high $supplies $line_vrefs 1.8
} -returnCodes error -match glob -result {*at least 3*}

# ------------------------------------------------------------------------------
# read_points
# ------------------------------------------------------------------------------

test read_points-1.1 {points among other lines} -body {
    model_fit::read_points "VCD info\npoint 0 0.4990000\npoint 1 0.5012000\ndone" 2 test
} -match close -result {0.499 0.5012}

test read_points-2.1 {a point missing} -body {
    model_fit::read_points "point 0 0.499\n" 2 test
} -returnCodes error -match glob -result {*2 points wanted, 1 printed*}

test read_points-2.2 {points out of order} -body {
    model_fit::read_points "point 1 0.499\npoint 0 0.5\n" 2 test
} -returnCodes error -match glob -result {*out-of-order*}

test read_points-2.3 {garbled value} -body {
    model_fit::read_points "point 0 nan\n" 1 test
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
# The settled output of the model at the sample parameters, against the
# reference equation, at PTAT codes 0 and 15, output codes 0 and 7, two
# temperatures and two supplies.

proc run_model {points parameters} {
    global root
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base corvane-model-[pid]-[clock clicks]]
    file mkdir $folder
    set simulator [file join $folder model.vvp]
    try {
        model_fit::compile $root $simulator $parameters test
        return [model_fit::run_points $simulator [file join $folder points.txt] $points test]
    } finally {
        file delete -force $folder
    }
}

set sample [dict create VGS_27 0.42 VGS_SLOPE -1.0e-3 VGS_CURVE 2e-7 SLOPE_N 1.8 \
    N_SLOPE -2e-4 N_CURVE 1.5e-6 LINE 2e-3 VDD_FIT 1.8]

test model-1.1 {settled VREF against the reference equation} -body {
    set points {{0 0 1.8 -40} {15 7 1.8 125} {8 4 1.98 27} {15 0 1.62 85}}
    set values [run_model $points $sample]
    set errors {}
    foreach point $points value $values r0 {7.375 5.5 6.375 5.5} r2 {13.125 14.875 14.125 13.125} {
        lassign $point - - vdd temp
        set expected [reference [sample_vgs $temp] [sample_n $temp] \
            [expr {1 + 2e-3 * ($vdd - 1.8)}] $temp $r0 $r2]
        lappend errors [expr {abs($value - $expected) < 2e-6}]
    }
    set errors
} -result {1 1 1 1} -cleanup {unset -nocomplain points values errors}

test model-1.2 {a higher PTAT code gives a higher VREF} -body {
    lassign [run_model {{7 4 1.8 27} {8 4 1.8 27}} $sample] lower higher
    expr {$higher > $lower}
} -result 1 -cleanup {unset -nocomplain lower higher}

# ------------------------------------------------------------------------------
# Start-up and discharge defaults
# ------------------------------------------------------------------------------

set timing_names {STARTED_US RELEASE SETTLE_US DISCHARGE_NS}

test read_defaults-1.1 {defaults among other lines, returned in the order of the names} -body {
    model_fit::read_defaults "default DISCHARGE_NS 62.9\nVCD info\ndefault RELEASE 0.776\ndefault STARTED_US 5.872\ndefault SETTLE_US 5.072\nfinish" \
        $timing_names test
} -result {STARTED_US 5.872 RELEASE 0.776 SETTLE_US 5.072 DISCHARGE_NS 62.9}

test read_defaults-2.1 {a default missing} -body {
    model_fit::read_defaults "default STARTED_US 5.872\ndefault RELEASE 0.776\ndefault SETTLE_US 5.072" \
        $timing_names test
} -returnCodes error -result {test: no default printed for DISCHARGE_NS}

test read_defaults-2.2 {a default printed twice} -body {
    model_fit::read_defaults "default RELEASE 0.776\ndefault RELEASE 0.8" $timing_names test
} -returnCodes error -result {test: default RELEASE printed twice}

test read_defaults-2.3 {an unknown name} -body {
    model_fit::read_defaults "default VDD_RUN 1.3" $timing_names test
} -returnCodes error -result {test: unknown default VDD_RUN}

test read_defaults-2.4 {garbled value} -body {
    model_fit::read_defaults "default RELEASE nan" $timing_names test
} -returnCodes error -match glob -result {*not a number*}

test read_defaults-2.5 {a line with a field too many} -body {
    model_fit::read_defaults "default RELEASE 0.776 extra" $timing_names test
} -returnCodes error -match glob -result {*unreadable line*}

test default_differences-1.1 {percent of the fit, either side} -body {
    dict values [model_fit::default_differences {STARTED_US 3.0 RELEASE 0.88} \
        {STARTED_US 6.0 RELEASE 0.8} test]
} -match close -result {50.0 10.0}

test default_differences-2.1 {no fitted value for a default} -body {
    model_fit::default_differences {STARTED_US 3.0 RELEASE 0.5} {STARTED_US 6.0} test
} -returnCodes error -result {test: no fitted value for RELEASE}

test default_differences-2.2 {zero fitted value} -body {
    model_fit::default_differences {SETTLE_US 3.0} {SETTLE_US 0} test
} -returnCodes error -match glob -result {*reference is zero*}

# The model as compiled: one number for each timing name, read from the source
# through Icarus.
test defaults-1.1 {the model's defaults through Icarus} -body {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base corvane-defaults-[pid]-[clock clicks]]
    file mkdir $folder
    set values [model_fit::defaults $root [file join $folder defaults.vvp] test]
    list [dict keys $values] [llength [lmap value [dict values $values] {
        if {$value > 0} {set value} else continue
    }]]
} -result {{STARTED_US RELEASE SETTLE_US DISCHARGE_NS} 4} -cleanup {
    file delete -force $folder
    unset -nocomplain base folder values
}

# ------------------------------------------------------------------------------
# Failed measures in an operating-point run
# ------------------------------------------------------------------------------

test measure_failure-1.1 {gmin stepping notes are no failed measure} -body {
    points::measure_failure "Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
point 0 0.5012 0.5011 1.8 0 0 0 0"
} -result {}

test measure_failure-1.2 {a failed meas is found among other lines} -body {
    points::measure_failure "Warning: Dynamic gmin stepping failed
point 0 0.5012 0.5011 1.8 0 0 0 0
 meas tran vref_earlier find v(vref) at=3e-05 failed!
Note: Simulation executed from .control section"
} -result {meas tran vref_earlier find v(vref) at=3e-05 failed!}

test measure_failure-1.3 {an empty log holds no failure} -body {
    points::measure_failure ""
} -result {}

# ------------------------------------------------------------------------------
# Operating points in both filter modes
# ------------------------------------------------------------------------------
# Each case log is copied to a folder of its own as run.log, as a deck leaves it.
proc mode_states {case} {
    global here
    set folder [file join [tcltest::temporaryDirectory] modes_$case]
    file mkdir $folder
    file copy -force [file join $here cases modes_$case.log] [file join $folder run.log]
    try {
        return [points::check_mode_states test $folder 1.8]
    } finally {
        file delete -force $folder
    }
}

test mode_states-1.1 {wide-band then filtered, each with its values} -body {
    set states [mode_states good]
    list [lindex [dict get $states wideband] 1] [lindex [dict get $states filtered] 2]
} -result {1.8 0.498967}

test mode_states-2.1 {filtered point first} -body {
    mode_states swapped
} -returnCodes error -match glob -result {*wideband point has FILTER at 1.8 V*}

test mode_states-2.2 {core tap moved between the modes} -body {
    mode_states tap_moved
} -returnCodes error -match glob -result {*core tap moved*}

test mode_states-2.3 {one mode only} -body {
    mode_states one
} -returnCodes error -match glob -result {*1 op_state and 1 filter_state lines*}

test mode_states-2.4 {garbled gate level} -body {
    mode_states garbled
} -returnCodes error -match glob -result {*not a number*}

tcltest::cleanupTests
