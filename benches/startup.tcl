# ------------------------------------------------------------------------------
# startup.tcl -- start-up cases in turn, READY and STARTED watched
# ------------------------------------------------------------------------------
# Each case is a deck of its own under benches/startup, with its own
# sequencer and LOWNOISE high. Its settling is the time from its supply or PD
# event to VREF within 0.5% of the core tap's value at its end, because the
# filtered tail of VREF outlasts the window. READY high after the event while VDD
# is in range and VREF is outside that band fails the case, which is then
# printed at 1000 us. Before the event a running macro sees the supply fall or
# PD rise, where VREF leaves the band a few ns before READY can follow.

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl ngspice.tcl]

set root   [pwd]
set folder $env(SIGNOFF_DIR)

set tolerance 0.005
set vdd_min   1.62
set floor     1.0

# name, start of the window, event
set cases {
    fast_ramp  0       10e-6
    dip        32e-6   46e-6
    pd_pulse   32e-6   35e-6
    residual   32e-6   57e-6
    slow_ramp  0       310e-6
}

# The cases to run are named on the command line, so that two benches can
# share them across workers.
if {![llength $argv]} {
    error "usage: tclsh benches/startup.tcl CASE ..."
}
set known {}
foreach {name start event} $cases {
    dict set known $name [list $start $event]
}
set chosen {}
foreach name $argv {
    if {![dict exists $known $name]} {
        error "startup: no case $name"
    }
    dict set chosen $name [dict get $known $name]
}

# The header sets the supply and the logic level, and the PTAT code and the
# mode where a row asks for them.
set drop {vdd vdig}
if {[info exists env(SIGNOFF_PTAT_CODE)]} {
    lappend drop ptat_code
}
if {[info exists env(SIGNOFF_LOWNOISE)]} {
    lappend drop lownoise
}

# The mode of a case: the row's, or else the deck's own default
proc case_lownoise {deck} {
    global env
    if {[info exists env(SIGNOFF_LOWNOISE)]} {
        return [expr {int($env(SIGNOFF_LOWNOISE))}]
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+lownoise\s*=\s*([01])\s*$} $text -> value]} {
        error "startup: [file tail $deck] sets no lownoise of 0 or 1"
    }
    return $value
}

foreach {name window} $chosen {
    lassign $window start event
    set run [file join $folder $name]
    file mkdir $run
    set deck [file join $root benches startup $name.sp]
    set lownoise [case_lownoise $deck]
    set body [ngspice::deck_body $deck $drop]
    set body [ngspice::link_rtl $run $body $root]
    ngspice::run startup $name $run [list "Corvane start-up, $name" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$body ".end"]

    # ------------------------------------------------------------------------------
    # Waveforms
    # ------------------------------------------------------------------------------
    set table [measure::read_table [file join $run $name.txt]]
    foreach vector {v(vdd) v(vref) v(ready) v(started) v(filter) v(xdut.xbody.vraw)} {
        if {![dict exists $table $vector]} {
            error "startup: no $vector in $name.txt"
        }
    }
    set times   [dict get $table [lindex [dict keys $table] 0]]
    set vdd     [dict get $table v(vdd)]
    set vref    [dict get $table v(vref)]
    set ready   [dict get $table v(ready)]
    set started [dict get $table v(started)]
    set filter  [dict get $table v(filter)]
    set vraw    [dict get $table v(xdut.xbody.vraw)]
    set stop    [lindex $times end]
    set final   [measure::interp $times $vraw [expr {$stop - 0.1e-6}]]

    set after_times {}
    set after_vref {}
    set after_ready {}
    set after_vdd {}
    foreach time $times v $vref r $ready s $vdd {
        if {$time >= $event} {
            lappend after_times $time
            lappend after_vref $v
            lappend after_ready $r
            lappend after_vdd $s
        }
    }

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------
    # A case still outside the band at its end is printed at 1000 us as well.
    if {[catch {measure::settle_time $times $vref $event $stop $final $tolerance} settle]} {
        if {![string match {*still outside the band*} $settle]} {
            error $settle
        }
        puts "$name: VREF still outside the band at the end of the window"
        set settle 1e-3
    }
    set early [measure::ready_early $after_times $after_vref $after_ready $after_vdd \
        $final $tolerance [expr {min($vdd_min, 0.999 * [lindex $vdd end])}] \
        [expr {0.5 * [lindex $vdd end]}]]
    set rises [measure::rises $times $started $vdd $floor $start $stop]
    set peak [measure::worst [lmap time $times value $vref {
        expr {$time >= $start ? $value : [continue]}
    }] max]

    # With LOWNOISE high FILTER must engage after the last release, with VREF
    # caught up. A supply that creeps can release the macro before it reaches
    # its value. With LOWNOISE low FILTER must never rise.
    set engaged [measure::rises $times $filter $vdd $floor $start $stop]
    if {!$lownoise} {
        if {[llength $engaged]} {
            error "startup: FILTER rose [llength $engaged] times with LOWNOISE low in $name"
        }
        set filter_note "LOWNOISE low"
    } else {
        if {![llength $engaged] || ![llength $rises] || [lindex $engaged end] <= [lindex $rises end]} {
            error "startup: FILTER did not rise after the last rise of STARTED in $name"
        }
        set t_filter [lindex $engaged end]
        set t_open [measure::edge_start $times $filter $vdd $t_filter 0.1]
        set catchup [expr {1e3 * abs([measure::interp $times $vref $t_open] - [measure::interp $times $vraw $t_open])}]
        set filter_note [format "FILTER at %.2f us with VREF %.3f mV off" [expr {($t_filter - $event) * 1e6}] $catchup]
    }

    puts [format "%s: settled %.2f us, READY early %.3f us, peak %.4f V, STARTED rose %d times, %s" \
        $name [expr {$settle * 1e6}] [expr {$early * 1e6}] $peak [llength $rises] $filter_note]
    if {$early > 0} {
        set settle 1e-3
    }
    puts [format "startup_us = %.3f" [expr {$settle * 1e6}]]
    puts [format "vref_peak_v = %.4f" $peak]
    puts [format "started_rises = %d" [llength $rises]]
    if {$lownoise} {
        puts [format "filter_catchup_mv = %.4f" $catchup]
    }
}
