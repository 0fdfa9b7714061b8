# ------------------------------------------------------------------------------
# wakeup.tcl -- STARTED rises and the release that holds
# ------------------------------------------------------------------------------
# Runs after wakeup.sp. The release fraction is VREF at the last rise of
# STARTED over its final value, because the sequencer counts from that rise.

source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [measure::read_table [file join $folder wakeup.txt]]
foreach name {v(vdd) v(pd) v(vref) v(started) v(filter) v(xdut.xbody.vraw)} {
    if {![dict exists $table $name]} {
        error "wakeup.tcl: no $name in wakeup.txt"
    }
}
set times   [dict get $table [lindex [dict keys $table] 0]]
set vdd     [dict get $table v(vdd)]
set vref    [dict get $table v(vref)]
set started [dict get $table v(started)]

set floor 1.0
set half  [expr {0.5 * [lindex $vdd end]}]
set t_pd  [measure::rising_edge $times [lmap value [dict get $table v(pd)] {expr {-$value}}] -$half]
set rises [measure::rises $times $started $vdd $floor $t_pd [lindex $times end]]
if {![llength $rises]} {
    error "wakeup.tcl: STARTED never rose after PD fell"
}
set final [measure::interp $times $vref [expr {[lindex $times end] - 0.1e-6}]]
set release [expr {[measure::interp $times $vref [lindex $rises end]] / $final}]

puts [format "started_rises = %d" [llength $rises]]
puts [format "release_fraction = %.4f" $release]

# ------------------------------------------------------------------------------
# Filter engagement
# ------------------------------------------------------------------------------
# With LOWNOISE high FILTER must rise once, and VREF must have caught up with
# the core tap when its edge starts, ahead of the charge that the bypass
# injects as it opens. With LOWNOISE low FILTER must never rise.
set lownoise [expr {[info exists env(SIGNOFF_LOWNOISE)] ? int($env(SIGNOFF_LOWNOISE)) : 1}]
set filter   [dict get $table v(filter)]
set vraw     [dict get $table v(xdut.xbody.vraw)]
set engaged  [measure::rises $times $filter $vdd $floor $t_pd [lindex $times end]]
if {!$lownoise} {
    if {[llength $engaged]} {
        error "wakeup.tcl: FILTER rose [llength $engaged] times with LOWNOISE low"
    }
} else {
    if {[llength $engaged] != 1} {
        error "wakeup.tcl: FILTER rose [llength $engaged] times with LOWNOISE high, once expected"
    }
    set t_filter [lindex $engaged 0]
    set t_open [measure::edge_start $times $filter $vdd $t_filter 0.1]
    set gap [expr {[measure::interp $times $vref $t_open] - [measure::interp $times $vraw $t_open]}]
    puts [format "filter_us = %.3f" [expr {($t_filter - $t_pd) * 1e6}]]
    puts [format "filter_catchup_mv = %.4f" [expr {1e3 * abs($gap)}]]
}
