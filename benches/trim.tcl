# ------------------------------------------------------------------------------
# trim.tcl -- PTAT and output code search, then TC and line
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl points.tcl]

set folder   $env(SIGNOFF_DIR)
set supply   $env(SIGNOFF_VDD)

set temps      {-40 -20 0 20 40 60 85 105 125}
set supplies   {1.62 1.80 1.98}
set line_temps {-40 27 125}
set target     0.5

points::prepare $folder

# ------------------------------------------------------------------------------
# PTAT code by box TC at the corner supply
# ------------------------------------------------------------------------------
set ptat [points::best_ptat [list points::simulate trim ptat_search $folder] $temps $supply]
puts [format "ptat_code = %d" $ptat]

# ------------------------------------------------------------------------------
# Output code nearest 0.5 V at 20 C
# ------------------------------------------------------------------------------
lassign [points::best_output [list points::simulate trim output_search $folder] $ptat $supply $target] \
    trim vref_trimmed
puts [format "trim_code = %d" $trim]
puts [format "vref_trimmed_v = %.5f" $vref_trimmed]

# ------------------------------------------------------------------------------
# TC over supplies and line over temperatures
# ------------------------------------------------------------------------------
set grid [lsort -real -unique [concat $temps $line_temps]]
set points {}
foreach vdd $supplies {
    foreach temp $grid {
        lappend points [list $ptat $trim $vdd $temp]
    }
}
set vrefs [points::simulate trim trimmed $folder $points]

# curves kept for the datasheet
set channel [open [file join $folder trimmed.txt] w]
puts $channel "# ptat $ptat trim $trim\n# vdd temp vref"
foreach point $points vref $vrefs {
    lassign $point - - vdd temp
    puts $channel "$vdd $temp $vref"
}
close $channel

set tc_values {}
foreach vdd $supplies {
    set curve {}
    foreach temp $temps {
        lappend curve [lindex $vrefs [lsearch -exact $points [list $ptat $trim $vdd $temp]]]
    }
    lappend tc_values [measure::box_tc $temps $curve 20]
}
set line_values {}
foreach temp $line_temps {
    set values {}
    foreach vdd $supplies {
        lappend values [lindex $vrefs [lsearch -exact $points [list $ptat $trim $vdd $temp]]]
    }
    lappend line_values [expr {1000.0 * [measure::spread $values]}]
}
puts [format "tc_ppm = %.2f" [measure::worst $tc_values]]
puts [format "line_mv = %.3f" [measure::worst $line_values]]
