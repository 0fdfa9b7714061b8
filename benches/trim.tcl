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

# ------------------------------------------------------------------------------
# PTAT code by box TC at the corner supply
# ------------------------------------------------------------------------------
set ptat [points::best_ptat [list points::numbered trim ptat_search $folder] $temps $supply]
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

proc vref_at {vdd temp} {
    global points vrefs ptat trim
    return [lindex $vrefs [lsearch -exact $points [list $ptat $trim $vdd $temp]]]
}

set tc_values {}
set bends {}
foreach vdd $supplies {
    lappend bends [measure::bend_ratio $grid [lmap temp $grid {vref_at $vdd $temp}]]
    lappend tc_values [measure::box_tc $temps [lmap temp $temps {vref_at $vdd $temp}] 20]
    if {$vdd == $supply} {
        set tc_grid [lindex $tc_values end]
    }
}
set line_values {}
foreach temp $line_temps {
    set values [lmap vdd $supplies {vref_at $vdd $temp}]
    lappend line_values [expr {1000.0 * [measure::spread $values]}]
}

# ------------------------------------------------------------------------------
# Smoothness
# ------------------------------------------------------------------------------
# A point off the curve shows as a bend of several times what the curve's own
# bow allows, and stops the bench, because the TC would then not be the
# circuit's. The 5 C sweep at the corner supply is the trimsweep bench's.
set bend [measure::worst $bends]
puts [format "bend_ratio = %.3f" $bend]
if {$bend > 2} {
    error "trim: the trimmed curve bends [format %.1f $bend] times as much as its bow allows"
}

puts [format "tc_grid_ppm = %.2f" $tc_grid]
puts [format "tc_ppm = %.2f" [measure::worst $tc_values]]
puts [format "line_mv = %.3f" [measure::worst $line_values]]
