# ------------------------------------------------------------------------------
# modes.tcl -- bypass steps, charge recovery and the PD pulse
# ------------------------------------------------------------------------------
# Runs after modes.sp, whose event times are typed in below.

source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [measure::read_table [file join $folder modes.txt]]
set vectors {v(vdd) v(vref) v(xdut.xbody.vraw) v(filter) v(ready) v(started) v(pd) v(kick)}
foreach name $vectors {
    if {![dict exists $table $name]} {
        error "modes.tcl: no $name in modes.txt"
    }
}
set times  [dict get $table [lindex [dict keys $table] 0]]
set vdd    [dict get $table v(vdd)]
set vref   [dict get $table v(vref)]
set vraw   [dict get $table v(xdut.xbody.vraw)]
set filter [dict get $table v(filter)]
set ready  [dict get $table v(ready)]
set pd     [dict get $table v(pd)]
set kick   [dict get $table v(kick)]
set stop   [lindex $times end]

set floor     1.0
set tolerance 0.005
set pd_fall   11e-6
set pd_rise   93e-6
set pd_return 96e-6
set kick_up   62e-6
set kick_down 88e-6
set step_span 2e-6
set empty_v   5e-3

proc falling {values supplies} {
    lmap value $values supply $supplies {expr {$supply - $value}}
}

proc at {values time} {
    global times
    measure::interp $times $values $time
}

# The largest move of VREF from its value at START within SPAN after it
proc largest_move {start span} {
    global times vref
    set before [at $vref $start]
    set moves {}
    foreach time $times value $vref {
        if {$time >= $start && $time <= $start + $span} {
            lappend moves [expr {abs($value - $before)}]
        }
    }
    measure::worst $moves max
}

# ------------------------------------------------------------------------------
# Bypass edges
# ------------------------------------------------------------------------------
# FILTER rises after the first wake-up, after LOWNOISE returns high and after
# the wake-up that follows the PD pulse, and falls twice with LOWNOISE. PD
# clears it before its third rise would have come.
set opens  [measure::rises $times $filter $vdd $floor $pd_fall $stop]
set closes [measure::rises $times [falling $filter $vdd] $vdd $floor $pd_fall $stop]
if {[llength $opens] != 3 || [llength $closes] != 2} {
    error "modes.tcl: FILTER rose [llength $opens] and fell [llength $closes] times, 3 and 2 expected"
}
if {[lindex $opens 1] >= $kick_up || [lindex $closes 1] >= $kick_down || [lindex $opens 2] <= $pd_return} {
    error "modes.tcl: FILTER edges at [join $opens {, }] and [join $closes {, }] s are not where the deck's events put them"
}

# The second close ends the filtered kick's recovery, so its step is mostly
# the kick's remainder. It is printed but left out of the injection figure.
set steps {}
foreach kind {open close open close open} clean {1 1 1 0 1} edge [list [lindex $opens 0] \
        [lindex $closes 0] [lindex $opens 1] [lindex $closes 1] [lindex $opens 2]] {
    set signal [expr {$kind eq "open" ? $filter : [falling $filter $vdd]}]
    set start [measure::edge_start $times $signal $vdd $edge 0.1]
    set step [largest_move $start $step_span]
    if {$clean} {
        lappend steps $step
    }
    set line [format "bypass %-5s at %7.2f us: VREF step %.4f mV" $kind [expr {$start * 1e6}] [expr {$step * 1e3}]]
    if {$kind eq "open"} {
        append line [format ", VREF minus VRAW %.4f mV" [expr {1e3 * ([at $vref $start] - [at $vraw $start])}]]
    }
    if {!$clean} {
        append line ", after the filtered kick"
    }
    puts $line
}
set catchups [lmap edge $opens {
    set start [measure::edge_start $times $filter $vdd $edge 0.1]
    expr {1e3 * abs([at $vref $start] - [at $vraw $start])}
}]

# ------------------------------------------------------------------------------
# Charge steps
# ------------------------------------------------------------------------------
# Filtered, the kick decays through RF far beyond the window, so its time
# constant is fitted between 2 and 16 us after it and the recovery to 0.1% is
# extrapolated. Wide-band, the recovery is read directly.
set t_kick [lindex [measure::rises $times $kick $vdd $floor [expr {$kick_up - 1e-6}] $stop] 0]
set early [expr {[at $vref [expr {$t_kick + 2e-6}]] - [at $vraw [expr {$t_kick + 2e-6}]]}]
set late  [expr {[at $vref [expr {$t_kick + 16e-6}]] - [at $vraw [expr {$t_kick + 16e-6}]]}]
if {$early <= 0 || $late <= 0 || $late >= $early} {
    error "modes.tcl: the filtered kick left VREF [format %.4f [expr {$early * 1e3}]] and [format %.4f [expr {$late * 1e3}]] mV above VRAW, no decay"
}
set tau [expr {14e-6 / log($early / $late)}]
set band [expr {0.001 * [at $vraw $t_kick]}]
if {$t_kick eq ""} {
    error "modes.tcl: no rising kick after [expr {$kick_up * 1e6}] us"
}
set kick_step [largest_move [expr {$t_kick - 20e-9}] $step_span]
set recovery [expr {$early > $band ? 2e-6 + $tau * log($early / $band) : 2e-6}]
puts [format "charge_step_filtered_mv = %.4f" [expr {$kick_step * 1e3}]]
puts [format "charge_tau_filtered_us = %.2f" [expr {$tau * 1e6}]]
puts [format "charge_recovery_filtered_us = %.1f" [expr {$recovery * 1e6}]]

set t_kick [lindex [measure::rises $times [falling $kick $vdd] $vdd $floor [expr {$kick_down - 1e-6}] $stop] 0]
if {$t_kick eq ""} {
    error "modes.tcl: no falling kick after [expr {$kick_down * 1e6}] us"
}
set kick_step [largest_move [expr {$t_kick - 20e-9}] $step_span]
set final [at $vraw [expr {$pd_rise - 0.5e-6}]]
set recovery [measure::settle_time $times $vref $t_kick [expr {$pd_rise - 0.5e-6}] $final 0.001]
puts [format "charge_step_wideband_mv = %.4f" [expr {$kick_step * 1e3}]]
puts [format "charge_recovery_wideband_us = %.3f" [expr {$recovery * 1e6}]]

# ------------------------------------------------------------------------------
# PD pulse with LOWNOISE held high
# ------------------------------------------------------------------------------
# VREF empties through the closed bypass, and after the pulse READY must not
# rise before VREF is within 0.5% of the core tap's final value.
set empty ""
foreach time $times value $vref {
    if {$time > $pd_rise && $value < $empty_v} {
        set empty $time
        break
    }
}
if {$empty eq "" || $empty > $pd_return} {
    error "modes.tcl: VREF stayed above [expr {$empty_v * 1e3}] mV through the PD pulse"
}
set final [at $vraw [expr {$stop - 0.1e-6}]]
set after_times {}
set after_vref {}
set after_ready {}
set after_vdd {}
foreach time $times v $vref r $ready s $vdd {
    if {$time >= $pd_return} {
        lappend after_times $time
        lappend after_vref $v
        lappend after_ready $r
        lappend after_vdd $s
    }
}
set early_ready [measure::ready_early $after_times $after_vref $after_ready $after_vdd \
    $final $tolerance [expr {0.999 * [lindex $vdd end]}] [expr {0.5 * [lindex $vdd end]}]]
if {$early_ready > 0} {
    error "modes.tcl: READY rose [format %.3f [expr {$early_ready * 1e6}]] us before VREF settled after the PD pulse"
}
puts [format "pd_empty_us = %.3f" [expr {($empty - $pd_rise) * 1e6}]]
puts [format "filter_catchup_mv = %.4f" [measure::worst $catchups max]]
puts [format "filter_step_mv = %.4f" [expr {1e3 * [measure::worst $steps max]}]]
