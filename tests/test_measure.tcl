# ------------------------------------------------------------------------------
# test_measure.tcl -- Tests of the measurement procedures
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc flatten {list} {
    set result {}
    foreach element $list {
        if {[llength $element] > 1} {
            lappend result {*}[flatten $element]
        } else {
            lappend result $element
        }
    }
    return $result
}

# numbers agree to 1 ppm, nested lists compared flat
proc close_match {expected actual} {
    set expected [flatten $expected]
    set actual [flatten $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch close close_match

proc case {name} {
    return [file join $::cases $name]
}

# Each deck runs in a folder of its own because its wrdata files have fixed
# names. The tables are kept so that a deck runs once.
proc run_deck {deck outputs} {
    if {[info exists ::deck_tables($deck)]} {
        return $::deck_tables($deck)
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base corvane-measure-[pid]-[clock clicks]]
    file mkdir $folder
    set start [pwd]
    try {
        cd $folder
        exec ngspice -b [case $deck] 2>@1
        set tables [lmap output $outputs {measure::read_table $output}]
    } finally {
        cd $start
        file delete -force $folder
    }
    set ::deck_tables($deck) $tables
    return $tables
}

proc loop_gain {deck} {
    lassign [run_deck $deck {inject_voltage.txt inject_current.txt}] voltage current
    set gain [measure::tian_loop_gain \
        [dict get $voltage v(x)] [dict get $voltage i(vi)] \
        [dict get $current v(x)] [dict get $current i(vi)]]
    return [list [dict get $voltage frequency] $gain]
}

# A0 / ((1 + jf/f1) (1 + jf/f2)) on a log grid, f2 of 0 for a single pole
proc pole_loop {gain f1 f2 {start 10} {stop 1e7} {per_decade 50}} {
    set freqs {}
    set loop {}
    set steps [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set f [expr {$start * pow(10.0, double($index) / $per_decade)}]
        set value [list $gain 0.0]
        foreach pole [list $f1 $f2] {
            if {$pole > 0} {
                set value [measure::complex_divide $value [list 1.0 [expr {$f / $pole}]]]
            }
        }
        lappend freqs $f
        lappend loop $value
    }
    return [list $freqs $loop]
}

# ------------------------------------------------------------------------------
# read_values
# ------------------------------------------------------------------------------

test read_values-1.1 {names and values of a printout} -body {
    set values [measure::read_values [case print_values.txt]]
    list [dict keys $values] [dict get $values onoise_total] [dict get $values onoise_total.r1]
} -result {{onoise_total onoise_total.r1 onoise_total.r2} 2.5e-5 -3e-6}

test read_values-1.2 {missing file fails} -body {
    measure::read_values [case no_such_printout.txt]
} -returnCodes error -match glob -result {*no readable file*}

test read_values-1.3 {a line that is not name = number fails} -body {
    measure::read_values [case print_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not name = number*}

test read_values-1.4 {a garbled number fails} -body {
    measure::read_values [case print_bad_number.txt]
} -returnCodes error -match glob -result {*line 1*}

test read_values-1.5 {an empty printout fails} -body {
    measure::read_values [case empty.txt]
} -returnCodes error -match glob -result {*no values*}

# ------------------------------------------------------------------------------
# figure
# ------------------------------------------------------------------------------
# A wake-up log as ngspice writes it: measure results, echoed figures and notes.

set wake_log "Doing analysis at TEMP = 27.000000\nt_pd                =  5.002800e-06\n\
wake_us = 15.0246\nwake_us_peak = 31.5\nstarted_us = -2.1051e0\nNote: Simulation executed"

test figure-1.1 {echoed figure among other lines, sign and exponent kept} -body {
    list [measure::figure $wake_log wake_us test] [measure::figure $wake_log started_us test]
} -match close -result {15.0246 -2.1051}

test figure-1.2 {measure result with spaces around the sign} -body {
    measure::figure $wake_log t_pd test
} -match close -result 5.0028e-6

test figure-2.1 {missing figure fails} -body {
    measure::figure $wake_log ready_us test
} -returnCodes error -match glob -result {*ready_us printed 0 times*}

test figure-2.2 {figure printed twice fails} -body {
    measure::figure "wake_us = 1\nwake_us = 2" wake_us test
} -returnCodes error -match glob -result {*printed 2 times*}

test figure-2.3 {garbled number fails} -body {
    measure::figure "wake_us = 15.0.2" wake_us test
} -returnCodes error -match glob -result {*not a number*}

test figure-2.4 {a value left empty does not take the next line} -body {
    measure::figure "wake_us =\n15.0" wake_us test
} -returnCodes error -match glob -result {*not a number*}

test figure-2.5 {NaN fails} -body {
    measure::figure "wake_us = nan" wake_us test
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------
# rc_ac.txt and divider_dc.txt were written by read_probe.sp. The RC corner
# sits at 1 kHz, where v(out) = 0.5 - 0.5j.

test read_table-1.1 {AC table keeps the scale and vector names} -body {
    dict keys [measure::read_table [case rc_ac.txt]]
} -result {frequency v(out) i(v1)}

test read_table-1.2 {AC scale is real} -body {
    dict get [measure::read_table [case rc_ac.txt]] frequency
} -match close -result {500 1000 1500}

test read_table-1.3 {complex vector as real and imaginary pairs} -body {
    dict get [measure::read_table [case rc_ac.txt]] v(out)
} -match close -result {{0.8 -0.4} {0.5 -0.5} {0.307692308 -0.461538462}}

test read_table-1.4 {complex source current} -body {
    dict get [measure::read_table [case rc_ac.txt]] i(v1)
} -match close -result {{-2e-4 -4e-4} {-5e-4 -5e-4} {-6.92307692e-4 -4.61538462e-4}}

test read_table-1.5 {real DC table} -body {
    set table [measure::read_table [case divider_dc.txt]]
    list [dict get $table v(mid)] [dict get $table i(v2)]
} -match close -result {{0 0.125 0.25 0.375 0.5} {0 -1.25e-4 -2.5e-4 -3.75e-4 -5e-4}} \
  -cleanup {unset -nocomplain table}

test read_table-1.6 {real DC table names} -body {
    dict keys [measure::read_table [case divider_dc.txt]]
} -result {v-sweep v(mid) i(v2)}

test read_table-1.7 {tables written by the installed ngspice} -body {
    lassign [run_deck read_probe.sp {rc_ac.txt divider_dc.txt}] ac dc
    list [dict get $ac v(out)] [dict get $ac i(v1)] [dict get $dc v(mid)]
} -match close -result {
    {{0.8 -0.4} {0.5 -0.5} {0.307692308 -0.461538462}}
    {{-2e-4 -4e-4} {-5e-4 -5e-4} {-6.92307692e-4 -4.61538462e-4}}
    {0 0.125 0.25 0.375 0.5}
} -cleanup {unset -nocomplain ac dc}

test read_table-2.1 {missing file} -body {
    measure::read_table [case no_such_table.txt]
} -returnCodes error -match glob -result {*no readable file*}

test read_table-2.2 {empty file} -body {
    measure::read_table [case empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test read_table-2.3 {header without rows} -body {
    measure::read_table [case header_only.txt]
} -returnCodes error -match glob -result {*no data rows*}

test read_table-2.4 {rows without vector names} -body {
    measure::read_table [case no_names.txt]
} -returnCodes error -match glob -result {*no vector names*}

test read_table-2.5 {garbled number} -body {
    measure::read_table [case bad_number.txt]
} -returnCodes error -match glob -result {*line 3: not a number: "-5.0000O000e-01"}

test read_table-2.6 {NaN in a row} -body {
    measure::read_table [case nan_value.txt]
} -returnCodes error -match glob -result {*line 3: not a number: "nan"}

test read_table-2.7 {row with a column missing} -body {
    measure::read_table [case ragged_row.txt]
} -returnCodes error -match glob -result {*line 3 has 4 columns, header has 5}

# ------------------------------------------------------------------------------
# interp
# ------------------------------------------------------------------------------

test interp-1.1 {inside the second segment} -body {
    measure::interp {0 1 3} {0 10 14} 2
} -match close -result 12

test interp-1.2 {inside the first segment} -body {
    measure::interp {0 1 3} {0 10 14} 0.25
} -match close -result 2.5

test interp-1.3 {on the knots and both ends} -body {
    lmap x {0 1 3} {measure::interp {0 1 3} {0 10 14} $x}
} -match close -result {0 10 14}

test interp-2.1 {below the range} -body {
    measure::interp {0 1 3} {0 10 14} -0.001
} -returnCodes error -match glob -result {*outside*}

test interp-2.2 {above the range} -body {
    measure::interp {0 1 3} {0 10 14} 3.001
} -returnCodes error -match glob -result {*outside*}

test interp-2.3 {xs out of order} -body {
    measure::interp {0 3 1} {0 10 14} 2
} -returnCodes error -match glob -result {*not strictly ascending*}

test interp-2.4 {ragged lists} -body {
    measure::interp {0 1 3} {0 10} 2
} -returnCodes error -match glob -result {*differ in length*}

test interp-2.5 {garbled x} -body {
    measure::interp {0 1 3} {0 10 14} 2x
} -returnCodes error -match glob -result {*not a number*}

test interp-2.6 {empty lists} -body {
    measure::interp {} {} 0
} -returnCodes error -match glob -result {*at least 2*}

# ------------------------------------------------------------------------------
# box_tc
# ------------------------------------------------------------------------------
# The curved case has V(20) = (0.5010 + 0.5020) / 2 = 0.5015 by interpolation,
# so TC = 1e6 * 0.0040 / (0.5015 * 165) = 48.340 ppm/C.

test bend_ratio-1.1 {a parabola centred in the range bends by its bound} -body {
    set temps {-40 -20 0 20 40 60 85 105 125}
    format %.3f [measure::bend_ratio $temps [lmap t $temps {expr {0.5 + 1e-7 * ($t - 42.5) ** 2}}]]
} -result 1.001

test bend_ratio-1.2 {a slope widens the spread and lowers the ratio, a line has none} -body {
    set temps {-40 -20 0 20 40 60 85 105 125}
    list [format %.3f [measure::bend_ratio $temps [lmap t $temps {expr {0.5 + 1e-7 * ($t - 42.5) ** 2 + 2e-5 * $t}}]]] \
         [format %.3f [measure::bend_ratio $temps [lmap t $temps {expr {0.5 + 2e-5 * $t}}]]]
} -result {0.206 0.000}

test bend_ratio-1.3 {one point 0.9 mV off a 3 mV bow, temperatures in either order} -body {
    set temps {-40 -20 0 20 27 40 60 85 105 125}
    set values [lmap t $temps {expr {0.5 + 1e-7 * ($t - 42.5) ** 2 + 1e-6 * $t}}]
    lset values 5 [expr {[lindex $values 5] - 0.0009}]
    list [format %.2f [measure::bend_ratio $temps $values]] \
         [format %.2f [measure::bend_ratio [lreverse $temps] [lreverse $values]]]
} -result {14.56 14.56}

test bend_ratio-2.1 {too few points} -body {
    measure::bend_ratio {0 1} {0.5 0.5}
} -returnCodes error -match glob -result {*at least 3*}

test bend_ratio-2.2 {garbled value} -body {
    measure::bend_ratio {0 1 2} {0.5 nan 0.5}
} -returnCodes error -match glob -result {*not a number*}

test bend_ratio-2.3 {repeated temperature} -body {
    measure::bend_ratio {0 1 1} {0.5 0.6 0.5}
} -returnCodes error -match glob -result {*ascending*}

test box_tc-1.1 {straight line of 50 ppm/C, temperatures shuffled} -body {
    set temps {125 -40 20 85 27}
    measure::box_tc $temps [lmap t $temps {expr {0.5 * (1 + 50e-6 * ($t - 20))}}]
} -match close -result 50 -cleanup {unset -nocomplain temps}

test box_tc-1.2 {curve with V(20) interpolated} -body {
    measure::box_tc {-40 0 40 125} {0.4990 0.5010 0.5020 0.4980}
} -match close -result [expr {1e6 * 0.0040 / (0.5015 * 165)}]

test box_tc-1.3 {curve in reverse order} -body {
    measure::box_tc {125 40 0 -40} {0.4980 0.5020 0.5010 0.4990}
} -match close -result [expr {1e6 * 0.0040 / (0.5015 * 165)}]

test box_tc-1.4 {reference temperature given} -body {
    measure::box_tc {-40 0 40 125} {0.4990 0.5010 0.5020 0.4980} 40
} -match close -result [expr {1e6 * 0.0040 / (0.5020 * 165)}]

test box_tc-2.1 {two points} -body {
    measure::box_tc {-40 125} {0.499 0.501}
} -returnCodes error -match glob -result {*at least 3*}

test box_tc-2.2 {repeated temperature} -body {
    measure::box_tc {-40 27 27 125} {0.499 0.5 0.5 0.501}
} -returnCodes error -match glob -result {*not strictly ascending*}

test box_tc-2.3 {reference outside the range} -body {
    measure::box_tc {27 85 125} {0.499 0.5 0.501}
} -returnCodes error -match glob -result {*outside*}

test box_tc-2.4 {garbled value} -body {
    measure::box_tc {-40 27 125} {0.499 NaN 0.501}
} -returnCodes error -match glob -result {*not a number*}

test box_tc-2.5 {ragged lists} -body {
    measure::box_tc {-40 27 85 125} {0.499 0.5 0.501}
} -returnCodes error -match glob -result {*differ in length*}

# ------------------------------------------------------------------------------
# spread and worst
# ------------------------------------------------------------------------------

test spread-1.1 {max minus min} -body {
    measure::spread {0.3 0.5 0.1}
} -match close -result 0.4

test spread-1.2 {across zero} -body {
    measure::spread {2 -1}
} -match close -result 3

test spread-2.1 {single value} -body {
    measure::spread {0.5}
} -returnCodes error -match glob -result {*at least 2*}

test spread-2.2 {garbled value} -body {
    measure::spread {0.5 0.5.1}
} -returnCodes error -match glob -result {*not a number*}

test worst-1.1 {largest, both orders} -body {
    list [measure::worst {1 5 3}] [measure::worst {5 1 3}] [measure::worst {3 1 5}]
} -match close -result {5 5 5}

test worst-1.2 {smallest, both orders} -body {
    list [measure::worst {1 5 3} min] [measure::worst {5 3 1} min] [measure::worst {-2 -7} min]
} -match close -result {1 1 -7}

test worst-1.3 {two shifts, unequal, both orders} -body {
    list [measure::worst {2.4 0.7}] [measure::worst {0.7 2.4}] \
         [measure::worst {61.5 48.2} min] [measure::worst {48.2 61.5} min]
} -match close -result {2.4 2.4 48.2 48.2}

test change_pct-1.1 {known change, falling and rising by the same amount} -body {
    list [measure::change_pct 0.5 0.49] [measure::change_pct 0.5 0.51] [measure::change_pct 0.5 0.5]
} -match close -result {2 2 0}

test change_pct-1.2 {percent of the reference, not of the value} -body {
    measure::change_pct 0.4 0.5
} -match close -result 25

test change_pct-2.1 {zero reference} -body {
    measure::change_pct 0 0.5
} -returnCodes error -match glob -result {*reference is zero*}

test change_pct-2.2 {garbled value} -body {
    measure::change_pct 0.5 {}
} -returnCodes error -match glob -result {*not a number*}

test worst-2.1 {unknown sense} -body {
    measure::worst {1 5 3} largest
} -returnCodes error -match glob -result {*sense must be max or min*}

test worst-2.2 {no values} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*at least 1*}

test worst-2.3 {garbled value} -body {
    measure::worst {1 inf 3}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# best_code and nearest_code
# ------------------------------------------------------------------------------

test best_code-1.1 {least figure, both orders} -body {
    list [measure::best_code {0 8 15} {30 12 40}] \
         [measure::best_code {15 8 0} {40 12 30}] \
         [measure::best_code {0 15} {5 9}] \
         [measure::best_code {15 0} {9 5}]
} -result {8 8 0 0}

test best_code-1.2 {tie goes to the lower code} -body {
    list [measure::best_code {15 8} {10 10}] [measure::best_code {8 15} {10 10}]
} -result {8 8}

test best_code-2.1 {ragged lists} -body {
    measure::best_code {0 8 15} {30 12}
} -returnCodes error -match glob -result {*differ in length*}

test best_code-2.2 {garbled figure} -body {
    measure::best_code {0 8} {30 --12}
} -returnCodes error -match glob -result {*not a number*}

test best_code-2.3 {code that is not an integer} -body {
    measure::best_code {0 8.5} {30 12}
} -returnCodes error -match glob -result {*not an integer code*}

test best_code-2.4 {repeated code} -body {
    measure::best_code {8 8} {30 12}
} -returnCodes error -match glob -result {*repeated code*}

test best_code-2.5 {no codes} -body {
    measure::best_code {} {}
} -returnCodes error -match glob -result {*no codes*}

test nearest_code-1.1 {nearest above the target, both orders} -body {
    list [measure::nearest_code {3 4 5} {0.485 0.505 0.52} 0.5] \
         [measure::nearest_code {5 4 3} {0.52 0.505 0.485} 0.5]
} -result {4 4}

test nearest_code-1.2 {nearest below the target, both orders} -body {
    list [measure::nearest_code {1 2} {0.495 0.51} 0.5] \
         [measure::nearest_code {2 1} {0.51 0.495} 0.5]
} -result {1 1}

test nearest_code-1.3 {tie goes to the lower code} -body {
    list [measure::nearest_code {6 2} {0.25 0.75} 0.5] \
         [measure::nearest_code {2 6} {0.75 0.25} 0.5]
} -result {2 2}

test nearest_code-2.1 {ragged lists} -body {
    measure::nearest_code {3 4 5} {0.485 0.505} 0.5
} -returnCodes error -match glob -result {*differ in length*}

test nearest_code-2.2 {garbled target} -body {
    measure::nearest_code {3 4} {0.485 0.505} 0.5V
} -returnCodes error -match glob -result {*not a number*}

test nearest_code-2.3 {no values} -body {
    measure::nearest_code {} {} 0.5
} -returnCodes error -match glob -result {*no codes*}

# ------------------------------------------------------------------------------
# average
# ------------------------------------------------------------------------------
# The trapezoid {0 1 3 4} -> {0 2 2 0} has area 6. Over 0.5 to 3.5 the ends
# interpolate to 1, for an area of 0.75 + 4 + 0.75 = 5.5.

test average-1.1 {whole trapezoid} -body {
    measure::average {0 1 3 4} {0 2 2 0} 0 4
} -match close -result 1.5

test average-1.2 {window ends interpolated} -body {
    measure::average {0 1 3 4} {0 2 2 0} 0.5 3.5
} -match close -result [expr {5.5 / 3}]

test average-1.3 {uneven steps weighted by time} -body {
    measure::average {0 0.1 0.2 1.0} {1 1 3 3} 0 1
} -match close -result 2.7

test average-1.4 {window inside one step} -body {
    measure::average {0 10} {0 10} 2 4
} -match close -result 3

test average-2.1 {window past the data} -body {
    measure::average {0 1 3 4} {0 2 2 0} 1 4.5
} -returnCodes error -match glob -result {*outside data*}

test average-2.2 {window before the data} -body {
    measure::average {0 1 3 4} {0 2 2 0} -1 2
} -returnCodes error -match glob -result {*outside data*}

test average-2.3 {empty window} -body {
    measure::average {0 1 3 4} {0 2 2 0} 2 2
} -returnCodes error -match glob -result {*empty window*}

test average-2.4 {window ends swapped} -body {
    measure::average {0 1 3 4} {0 2 2 0} 3 1
} -returnCodes error -match glob -result {*empty window*}

test average-2.5 {ragged lists} -body {
    measure::average {0 1 3 4} {0 2 2} 0 3
} -returnCodes error -match glob -result {*differ in length*}

test average-2.6 {garbled time} -body {
    measure::average {0 1 3 0x4} {0 2 2 0} 0 3
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# net_capacitance
# ------------------------------------------------------------------------------

proc case_text {name} {
    global cases
    measure::read_text [file join $cases $name] test
}

test net_capacitance-1.1 {sums the capacitors that touch each net} -body {
    set totals [measure::net_capacitance [case_text extracted_cells.spice] cell_a {TAPA TAPB}]
    list [dict get $totals TAPA] [dict get $totals TAPB]
} -match close -result {1.25e-14 5.5e-15}

test net_capacitance-1.2 {keeps to the named cell} -body {
    dict get [measure::net_capacitance [case_text extracted_cells.spice] cell_b {OUT TAPA}] OUT
} -match close -result 4e-14

test net_capacitance-1.3 {missing cell fails} -body {
    measure::net_capacitance [case_text extracted_cells.spice] cell_c {TAPA}
} -returnCodes error -match glob -result {*no subcircuit cell_c*}

test net_capacitance-1.4 {garbled value fails} -body {
    measure::net_capacitance [case_text extracted_garbled.spice] cell_a {TAPA}
} -returnCodes error -match glob -result {*value of C1*}

test net_capacitance-1.5 {a cell with no capacitor fails} -body {
    measure::net_capacitance [case_text extracted_no_caps.spice] cell_a {TAPA}
} -returnCodes error -match glob -result {*holds no capacitor*}

# ------------------------------------------------------------------------------
# Magnitude in dB
# ------------------------------------------------------------------------------

test magnitude_db-1.1 {known magnitudes, real and imaginary} -body {
    measure::magnitude_db {{10 0} {0 -0.1} {3 4}}
} -match close -result {20 -20 13.979400087}

test magnitude_db-1.2 {a factor of 2 is 6 dB} -body {
    lassign [measure::magnitude_db {{1 1} {2 2}}] low high
    format %.4f [expr {$high - $low}]
} -result 6.0206

test magnitude_db-1.3 {zero magnitude fails} -body {
    measure::magnitude_db {{1 0} {0 0}}
} -returnCodes error -match glob -result {*zero magnitude*}

test magnitude_db-1.4 {a garbled value fails} -body {
    measure::magnitude_db {{1 0} {x 0}}
} -returnCodes error -match glob -result {*magnitude_db*}

# ------------------------------------------------------------------------------
# tian_loop_gain
# ------------------------------------------------------------------------------
# Runs worked by hand from node admittances. With y11 = 1, y22 = 1, y12 = 0
# and y21 = 8 the runs are V1 = 0.1, I1 = -0.1, V2 = 0.1, I2 = 0.9 and
# T = 8 / 2 = 4. With y22 = j and y21 = 2 instead they are V1 = 0.1 + 0.3j,
# I1 = -0.1 - 0.3j, V2 = 0.3 - 0.1j, I2 = 0.7 + 0.1j and T = 2 / (1 + j).

test tian_loop_gain-1.1 {real runs} -body {
    measure::tian_loop_gain {{0.1 0}} {{-0.1 0}} {{0.1 0}} {{0.9 0}}
} -match close -result {{4 0}}

test tian_loop_gain-1.2 {complex runs, one value a frequency} -body {
    measure::tian_loop_gain {{0.1 0} {0.1 0.3}} {{-0.1 0} {-0.1 -0.3}} \
        {{0.1 0} {0.3 -0.1}} {{0.9 0} {0.7 0.1}}
} -match close -result {{4 0} {1 -1}}

test tian_loop_gain-1.3 {negative feedback deck gives the open loop gain} -body {
    lassign [loop_gain two_pole_loop.sp] freqs gain
    lassign [lindex $gain 0] real imaginary
    set f [lindex $freqs 0]
    set expected [expr {100 / sqrt((1 + ($f / 1591.549) ** 2) * (1 + ($f / 159154.9) ** 2))}]
    list [format %.1f $f] [expr {$real > 0}] [expr {abs(hypot($real, $imaginary) / $expected - 1) < 1e-4}]
} -result {10.0 1 1} -cleanup {unset -nocomplain freqs gain real imaginary f expected}

test tian_loop_gain-2.1 {ragged runs} -body {
    measure::tian_loop_gain {{0.1 0} {0.1 0}} {{-0.1 0}} {{0.1 0}} {{0.9 0}}
} -returnCodes error -match glob -result {*differ in length*}

test tian_loop_gain-2.2 {real number where a pair belongs} -body {
    measure::tian_loop_gain {0.1} {{-0.1 0}} {{0.1 0}} {{0.9 0}}
} -returnCodes error -match glob -result {*not a {re im} pair*}

test tian_loop_gain-2.3 {garbled value} -body {
    measure::tian_loop_gain {{0.1 0}} {{-0.1 0}} {{0.1 j}} {{0.9 0}}
} -returnCodes error -match glob -result {*not a number*}

test tian_loop_gain-2.4 {no values} -body {
    measure::tian_loop_gain {} {} {} {}
} -returnCodes error -match glob -result {*at least 1*}

test tian_loop_gain-2.5 {unbounded gain} -body {
    measure::tian_loop_gain {{1 0}} {{0 0}} {{0 0}} {{0 0}}
} -returnCodes error -match glob -result {*unbounded*}

# ------------------------------------------------------------------------------
# phase_margin
# ------------------------------------------------------------------------------
# The two pole values are those of two_pole_loop.sp (52.558 deg at
# 125112.6 Hz). One pole of gain 10 at 1 kHz crosses at 1 kHz * sqrt(99) =
# 9949.87 Hz with 180 - atan(sqrt(99)) = 95.739 deg.

test phase_margin-1.1 {two poles computed} -body {
    lassign [pole_loop 100 1591.549 159154.9] freqs loop
    set result [measure::phase_margin $freqs $loop]
    list [expr {abs([dict get $result margin] - 52.558) < 0.05}] \
         [expr {abs([dict get $result crossover] / 125112.6 - 1) < 1e-3}]
} -result {1 1} -cleanup {unset -nocomplain freqs loop result}

test phase_margin-1.2 {one pole computed} -body {
    lassign [pole_loop 10 1000 0] freqs loop
    set result [measure::phase_margin $freqs $loop]
    list [format %.2f [dict get $result margin]] [format %.0f [dict get $result crossover]]
} -result {95.74 9950} -cleanup {unset -nocomplain freqs loop result}

test phase_margin-1.3 {two pole deck within half a degree} -body {
    set result [measure::phase_margin {*}[loop_gain two_pole_loop.sp]]
    list [expr {abs([dict get $result margin] - 52.558) < 0.5}] \
         [expr {abs([dict get $result crossover] / 125112.6 - 1) < 5e-3}]
} -result {1 1} -cleanup {unset -nocomplain result}

test phase_margin-2.1 {positive feedback deck} -body {
    measure::phase_margin {*}[loop_gain positive_loop.sp]
} -returnCodes error -match glob -result {*positive feedback*}

test phase_margin-2.2 {positive feedback computed} -body {
    measure::phase_margin {*}[pole_loop -100 1591.549 159154.9]
} -returnCodes error -match glob -result {*positive feedback*}

test phase_margin-2.3 {gain below 1 throughout} -body {
    measure::phase_margin {*}[pole_loop 0.5 1000 1e5]
} -returnCodes error -match glob -result {*never falls through 1*}

test phase_margin-2.4 {gain above 1 throughout} -body {
    measure::phase_margin {*}[pole_loop 1e9 1000 1e5 10 1e5]
} -returnCodes error -match glob -result {*never falls through 1*}

test phase_margin-2.5 {garbled frequency} -body {
    measure::phase_margin {10 1O0 1000} {{10 0} {1 -1} {0.1 -0.1}}
} -returnCodes error -match glob -result {*not a number*}

test phase_margin-2.6 {ragged lists} -body {
    measure::phase_margin {10 100 1000} {{10 0} {1 -1}}
} -returnCodes error -match glob -result {*differ in length*}

test phase_margin-2.7 {frequencies out of order} -body {
    measure::phase_margin {10 1000 100} {{10 0} {1 -1} {0.1 -0.1}}
} -returnCodes error -match glob -result {*not strictly ascending*}


# ------------------------------------------------------------------------------
# settle_time and ready_early
# ------------------------------------------------------------------------------

test settle_time-1.1 {last exit from the band, counted from t0} -body {
    measure::settle_time {0 1 2 3 4 5 6} {0 0.4 0.52 0.49 0.5 0.501 0.5} 1 6 0.5 0.005
} -result 2.0

test settle_time-1.2 {an overshoot counts as much as an undershoot} -body {
    list [measure::settle_time {0 1 2 3 4} {0.5 0.6 0.5 0.5 0.5} 0 4 0.5 0.005] \
         [measure::settle_time {0 1 2 3 4} {0.5 0.4 0.5 0.5 0.5} 0 4 0.5 0.005]
} -result {1.0 1.0}

test settle_time-1.3 {samples before t0 are not judged} -body {
    measure::settle_time {0 1 2 3} {0 0 0.5 0.5} 2 3 0.5 0.005
} -result 0.0

test settle_time-1.4 {tolerance is a fraction of final, not absolute} -body {
    measure::settle_time {0 1 2 3} {0.5 0.52 0.5 0.5} 0 3 0.5 0.05
} -result 0.0

test settle_time-1.5 {never settled fails} -body {
    measure::settle_time {0 1 2 3} {0 0.1 0.2 0.3} 0 3 0.5 0.005
} -returnCodes error -match glob -result {*still outside*}

test settle_time-1.6 {window outside the data fails} -body {
    measure::settle_time {0 1 2 3} {0.5 0.5 0.5 0.5} 1 5 0.5 0.005
} -returnCodes error -match glob -result {*outside the data*}

test settle_time-1.7 {garbled value fails} -body {
    measure::settle_time {0 1 2 3} {0.5 x 0.5 0.5} 0 3 0.5 0.005
} -returnCodes error -match glob -result {*not a number*}

test ready_early-1.1 {READY high with VREF out of band and VDD in range} -body {
    measure::ready_early {0 1 2 3 4} {0.3 0.45 0.5 0.5 0.5} {0 1.8 1.8 1.8 1.8} \
        {1.8 1.8 1.8 1.8 1.8} 0.5 0.005 1.62 0.9
} -result 1.0

test ready_early-1.2 {VDD below range is not counted} -body {
    measure::ready_early {0 1 2 3} {0.3 0.3 0.5 0.5} {1.8 1.8 1.8 1.8} \
        {1.0 1.0 1.8 1.8} 0.5 0.005 1.62 0.9
} -result 0.0

test ready_early-1.3 {READY low is not counted} -body {
    measure::ready_early {0 1 2 3} {0.3 0.3 0.3 0.5} {0 0 0 1.8} \
        {1.8 1.8 1.8 1.8} 0.5 0.005 1.62 0.9
} -result 0.0

test ready_early-1.4 {a high VREF counts as much as a low one} -body {
    list [measure::ready_early {0 2 3} {0.6 0.5 0.5} {1.8 1.8 1.8} {1.8 1.8 1.8} 0.5 0.005 1.62 0.9] \
         [measure::ready_early {0 2 3} {0.4 0.5 0.5} {1.8 1.8 1.8} {1.8 1.8 1.8} 0.5 0.005 1.62 0.9]
} -result {2.0 2.0}

test ready_early-1.5 {unequal lengths fail} -body {
    measure::ready_early {0 1 2} {0.5 0.5} {0 0 0} {1.8 1.8 1.8} 0.5 0.005 1.62 0.9
} -returnCodes error -match glob -result {*differ in length*}

# ------------------------------------------------------------------------------
# edge_start
# ------------------------------------------------------------------------------

test edge_start-1.1 {last low sample before the edge, not the first} -body {
    measure::edge_start {0 1 2 3 4 5} {0 0.1 0 0.1 0.9 1.8} {1.8 1.8 1.8 1.8 1.8 1.8} 5 0.1
} -result 3.0

test edge_start-1.2 {the level follows the supply, and samples after the edge are not judged} -body {
    list [measure::edge_start {0 1 2 3} {0 0.15 0.15 1.8} {1.8 1.8 1.0 1.8} 3 0.1] \
         [measure::edge_start {0 1 2 3 4} {0 1.8 1.8 0 1.8} {1.8 1.8 1.8 1.8 1.8} 2 0.1]
} -result {1.0 0.0}

test edge_start-2.1 {never low before the edge} -body {
    measure::edge_start {0 1 2} {1.8 1.8 1.8} {1.8 1.8 1.8} 2 0.1
} -returnCodes error -match glob -result {*never at or below*}

test edge_start-2.2 {garbled value} -body {
    measure::edge_start {0 1 2} {0 x 1} {1 1 1} 2 0.1
} -returnCodes error -match glob -result {*not a number*}

test edge_start-2.3 {fraction outside 0 to 1} -body {
    measure::edge_start {0 1 2} {0 0 1} {1 1 1} 2 1.5
} -returnCodes error -match glob -result {*not between 0 and 1*}

# ------------------------------------------------------------------------------
# least_settled
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# rises
# ------------------------------------------------------------------------------

test rises-1.1 {a release that falls back and fires again counts twice} -body {
    measure::rises {0 1 2 3 4 5 6} {0 1.8 1.8 0.2 1.7 1.8 1.8} {1.8 1.8 1.8 1.8 1.8 1.8 1.8} 0 0 6
} -result {1.0 4.0}

test rises-1.2 {the threshold follows the supply at each sample} -body {
    list [measure::rises {0 1 2 3} {0 0.6 0.6 0.6} {0 1.0 1.8 1.8} 0 0 3] \
         [measure::rises {0 1 2 3 4} {0 0.4 0.4 0.4 1.0} {0 1.0 0.6 1.0 1.8} 0 0 4]
} -result {1.0 {2.0 4.0}}

test rises-1.3 {high at t0 is no rise, and rises after t1 are not counted} -body {
    list [measure::rises {0 1 2 3} {1.8 1.8 1.8 1.8} {1.8 1.8 1.8 1.8} 0 0 3] \
         [measure::rises {0 1 2 3 4} {0 0 1.8 0 1.8} {1.8 1.8 1.8 1.8 1.8} 0 0 3]
} -result {{} 2.0}

test rises-1.4 {samples before t0 are not judged} -body {
    measure::rises {0 1 2 3 4} {0 1.8 0 0 1.8} {1.8 1.8 1.8 1.8 1.8} 0 2 4
} -result 4.0

test rises-2.1 {window outside the data} -body {
    measure::rises {0 1 2} {0 1 1} {1 1 1} 0 1 5
} -returnCodes error -match glob -result {*outside the data*}

test rises-2.2 {garbled value} -body {
    measure::rises {0 1 2} {0 x 1} {1 1 1} 0 0 2
} -returnCodes error -match glob -result {*not a number*}

test rises-2.3 {ragged lists} -body {
    measure::rises {0 1 2} {0 1 1} {1 1} 0 0 2
} -returnCodes error -match glob -result {*differ in length*}

test rises-1.5 {below the floor the state is forgotten} -body {
    list [measure::rises {0 1 2 3 4 5} {0 0.4 0 0.5 0 1.8} {0 0.5 0.5 0.5 1.8 1.8} 1.0 0 5] \
         [measure::rises {0 1 2 3 4 5} {0 0.4 0 0.5 1.8 1.8} {0 0.5 0.5 0.5 1.8 1.8} 1.0 0 5] \
         [measure::rises {0 1 2 3 4 5} {0 1.8 0 0.5 1.8 1.8} {0 1.8 0.5 0.5 1.8 1.8} 1.0 0 5]
} -result {5.0 {} {}}

test rises-2.4 {garbled floor} -body {
    measure::rises {0 1 2} {0 1 1} {1 1 1} low 0 2
} -returnCodes error -match glob -result {*not a number*}


test least_settled-1.1 {least code settled from there on, codes shuffled} -body {
    measure::least_settled {2 0 3 1} {0.3 7.0 0.01 0.6} 0.5
} -result 2

test least_settled-1.2 {a settled code below an unsettled one does not count} -body {
    measure::least_settled {0 1 2 3} {0.2 0.8 0.1 0.1} 0.5
} -result 2

test least_settled-1.3 {a negative error counts by size} -body {
    measure::least_settled {0 1} {-0.7 -0.4} 0.5
} -result 1

test least_settled-2.1 {highest code unsettled} -body {
    measure::least_settled {0 1 8} {3 2 0.9} 0.5
} -returnCodes error -match glob -result {*not settled even at code 8*}

test least_settled-2.2 {garbled error} -body {
    measure::least_settled {0 1} {0.2 nan} 0.5
} -returnCodes error -match glob -result {*not a number*}

test least_settled-2.3 {ragged lists} -body {
    measure::least_settled {0 1 2} {0.2 0.1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

test least_settled-2.4 {no codes} -body {
    measure::least_settled {} {} 0.5
} -returnCodes error -match glob -result {*no codes*}

tcltest::cleanupTests
