# ------------------------------------------------------------------------------
# psrr.tcl -- supply rejection in both modes and at the crossover
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl points.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
points::check_mode_states psrr.tcl $folder $env(SIGNOFF_VDD)
set ripple  [measure::read_table [file join $folder supply_ripple_wideband.txt]]
set filtered [measure::read_table [file join $folder supply_ripple.txt]]
set voltage [measure::read_table [file join $folder inject_voltage.txt]]
set current [measure::read_table [file join $folder inject_current.txt]]

set freqs [dict get $ripple frequency]
foreach table [list $voltage $current $filtered] {
    if {[dict get $table frequency] ne $freqs} {
        error "psrr.tcl: the four runs have different frequencies"
    }
}
# rejection in dB, positive where VREF carries less ripple than VDD
proc rejection {table} {
    lmap gain [measure::magnitude_db [dict get $table v(vref)]] {expr {-$gain}}
}
set wideband [rejection $ripple]
set rejection [rejection $filtered]

# loop crossover
set loop [measure::tian_loop_gain \
    [dict get $voltage v(vg)] [dict get $voltage i(VI)] \
    [dict get $current v(vg)] [dict get $current i(VI)]]
set crossover [dict get [measure::phase_margin $freqs $loop] crossover]

foreach {mode values} [list wideband $wideband filtered $rejection] {
    set prefix [expr {$mode eq "filtered" ? "psrr" : "psrr_wideband"}]
    foreach {name frequency} [list 1k 1e3 100k 1e5 1m 1e6 crossover $crossover] {
        puts [format "%s_%s_db = %.2f" $prefix $name [measure::interp $freqs $values $frequency]]
    }
}
puts [format "crossover_khz = %.2f" [expr {$crossover / 1e3}]]

# The filter's band starts at 100 kHz, where a buck switches.
set buck_band [lmap frequency $freqs value $rejection {
    expr {$frequency >= 1e5 ? $value : [continue]}
}]
puts [format "psrr_filtered_db = %.2f" [measure::worst $buck_band min]]
puts [format "psrr_least_db = %.2f" [measure::worst [concat $wideband $rejection] min]]
