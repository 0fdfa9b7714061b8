# ------------------------------------------------------------------------------
# trimsweep.tcl -- code search, then TC from a 5 C sweep
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl points.tcl]

set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

set temps  {-40 -20 0 20 40 60 85 105 125}
set target 0.5

# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
# The same search as the trim bench's, so that both benches judge one part.
set ptat [points::best_ptat [list points::numbered trimsweep ptat_search $folder] $temps $supply]
lassign [points::best_output [list points::simulate trimsweep output_search $folder] $ptat $supply $target] \
    trim vref_trimmed
puts [format "ptat_code = %d" $ptat]
puts [format "trim_code = %d" $trim]

# ------------------------------------------------------------------------------
# 5 C sweep at the corner supply
# ------------------------------------------------------------------------------
# A point off the curve shows as a box TC that the search's coarser
# temperatures, taken from the same sweep, do not repeat, and stops the bench.
# Below 10 ppm/C the two may differ by 1 ppm/C. The trim bench's bend check
# is not applied here, because at 5 C the curve's own rise in curvature
# towards 125 C already exceeds it (CI run of commit 93fda04 at ss).
set sweep_temps {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend sweep_temps $temp
}
set sweep [points::simulate trimsweep sweep $folder [lmap temp $sweep_temps {list $ptat $trim $supply $temp}]]

set channel [open [file join $folder sweep.txt] w]
puts $channel "# ptat $ptat trim $trim vdd $supply\n# temp vref"
foreach temp $sweep_temps vref $sweep {
    puts $channel "$temp $vref"
}
close $channel

set coarse [lmap temp $temps {lindex $sweep [lsearch -exact $sweep_temps $temp]}]
set tc_coarse [measure::box_tc $temps $coarse 20]
set tc_sweep [measure::box_tc $sweep_temps $sweep 20]
puts [format "tc_coarse_ppm = %.2f" $tc_coarse]
if {abs($tc_sweep - $tc_coarse) > max(0.1 * $tc_coarse, 1.0)} {
    error "trimsweep: the 5 C sweep gives [format %.2f $tc_sweep] ppm/C against [format %.2f $tc_coarse] ppm/C at the search temperatures"
}
puts [format "tc_sweep_ppm = %.2f" $tc_sweep]
