# ------------------------------------------------------------------------------
# startup.tcl -- settling after each start-up case, READY watched
# ------------------------------------------------------------------------------
# Each case gives the time from its supply or PD event to VREF within 0.5% of
# the final value. READY high while VDD is in range and VREF is outside that
# band fails the case, which is then printed at 1000 us.

source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [measure::read_table [file join $folder startup.txt]]
foreach name {v(vdd) v(vref) v(ready)} {
    if {![dict exists $table $name]} {
        error "startup.tcl: no $name in startup.txt"
    }
}
set times [dict get $table [lindex [dict keys $table] 0]]
set vdd   [dict get $table v(vdd)]
set vref  [dict get $table v(vref)]
set ready [dict get $table v(ready)]

set tolerance 0.005
set vdd_min   1.62
set final [measure::interp $times $vref 1329e-6]

# name, start of the case, end of its window
set cases {
    fast_ramp    10e-6   60e-6
    dip          74e-6   120e-6
    pd_pulse     123e-6  160e-6
    residual     185e-6  240e-6
    slow_ramp    1265e-6 1329e-6
}
foreach {name start stop} $cases {
    set window_times {}
    set window_vref {}
    set window_ready {}
    set window_vdd {}
    foreach time $times v $vref r $ready s $vdd {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_vref $v
            lappend window_ready $r
            lappend window_vdd $s
        }
    }
    set settle [measure::settle_time $times $vref $start $stop $final $tolerance]
    set early [measure::ready_early $window_times $window_vref $window_ready \
        $window_vdd $final $tolerance [expr {min($vdd_min, 0.999 * [lindex $vdd end])}] \
        [expr {0.5 * [lindex $vdd end]}]]
    puts [format "%s: settled %.2f us, READY early %.3f us" $name [expr {$settle * 1e6}] [expr {$early * 1e6}]]
    puts [format "vref_peak_v = %.4f" [measure::worst $window_vref max]]
    if {$early > 0} {
        set settle 1e-3
    }
    puts [format "startup_us = %.3f" [expr {$settle * 1e6}]]
}
