# ------------------------------------------------------------------------------
# points.tcl -- VREF operating points of the whole macro
# ------------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval points {}

proc points::bit_level {code bit vdd} {
    expr {(($code >> $bit) & 1) ? $vdd : 0}
}

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------
# One ngspice run takes a list of points {ptat trim vdd temp}, last so that the
# procedure can be called as a command prefix, and returns VREF for each. The
# logic supply follows VDD, because the trim switch gates sit at the logic
# level. Extra lines follow the includes, where a .param overrides the
# header's value.
#
# Each point is the end of a wake-up: an operating point in power-down, which
# converges at once, then PD falls at 1 us and the macro runs to 40 us. An
# operating point of the running macro converged only through ngspice's
# transient fallback, which under the trapezoidal rule stopped ringing or
# halfway through the release (STARTED above VDD, a start-up node below VSS, VREF 0.1 to
# 0.9 mV off the curve), and without gmin stepping it could fail outright.
# The gear method keeps the logic nodes from ringing step to step at the end.
# FILTER is held low, so the bypass keeps VREF on the core tap and the point
# settles within the window. The offset of the filtered output from it is the
# filter_leak row's.

set points::settle_time  40e-6
set points::settle_check 30e-6
set points::settle_limit 5e-6

# Start-up nodes that must sit at a rail in the running state
set points::logic_nodes {v(started) v(xdut.xbody.xstart.run) v(xdut.xbody.xstart.hold) v(xdut.xbody.slh)}
set points::rail_margin 5e-3

# The running state: VREF in range, STARTED high and every start-up logic
# node within its rails. LEVELS holds VREF, then each logic node.
proc points::check_state {who where vdd levels} {
    set expected [expr {[llength $points::logic_nodes] + 1}]
    if {[llength $levels] != $expected} {
        error "$who: $where gave [llength $levels] levels, $expected expected"
    }
    set levels [lmap level $levels {measure::check_number $level "$who: $where"}]
    lassign $levels vref started
    if {$started < 0.8 * $vdd || $vref < 0.3 || $vref > 0.7} {
        error "$who: $where gave VREF $vref V with STARTED at $started V, not the running state"
    }
    foreach node $points::logic_nodes level [lrange $levels 1 end] {
        if {$level < -$points::rail_margin || $level > $vdd + $points::rail_margin} {
            error "$who: $where has $node at $level V, outside its rails"
        }
    }
}

# The operating point that an AC or noise deck echoed as "op_state" with VREF
# and the logic nodes above into its log, checked as above.
proc points::check_op_state {who folder vdd} {
    set text [measure::read_text [file join $folder run.log] $who]
    set lines [regexp -all -inline -line {^op_state .*$} $text]
    if {[llength $lines] != 1} {
        error "$who: [llength $lines] op_state lines in run.log, 1 expected"
    }
    check_state $who "the operating point" $vdd [lrange [lindex $lines 0] 1 end]
}

# A deck that runs the wide-band mode and then the filtered one echoes an
# op_state line and a filter_state line for each: FILTER, the bypass gate,
# VREF, VRAW and any further values. Each point must be the running state in
# the mode it names, and the two must hold the same core tap. Returns a dict
# of mode to the filter_state values.
set points::tap_match 50e-6

proc points::check_mode_states {who folder vdd} {
    set text [measure::read_text [file join $folder run.log] $who]
    set states  [regexp -all -inline -line {^op_state .*$} $text]
    set filters [regexp -all -inline -line {^filter_state .*$} $text]
    if {[llength $states] != 2 || [llength $filters] != 2} {
        error "$who: [llength $states] op_state and [llength $filters] filter_state lines in run.log, 2 of each expected"
    }
    set result [dict create]
    foreach mode {wideband filtered} state $states filter $filters {
        check_state $who "the $mode operating point" $vdd [lrange $state 1 end]
        set levels [lmap value [lrange $filter 1 end] {measure::check_number $value "$who: $mode filter_state"}]
        if {[llength $levels] < 4} {
            error "$who: the $mode filter_state line has [llength $levels] values, at least 4 expected"
        }
        lassign $levels pin gate
        if {$mode eq "filtered"} {
            set right [expr {$pin > 0.95 * $vdd && $gate < 0.05 * $vdd}]
        } else {
            set right [expr {$pin < 0.05 * $vdd && $gate > 0.95 * $vdd}]
        }
        if {!$right} {
            error "$who: the $mode point has FILTER at $pin V and the bypass gate at $gate V"
        }
        dict set result $mode $levels
    }
    set wide [lindex [dict get $result wideband] 3]
    set filtered [lindex [dict get $result filtered] 3]
    if {abs($filtered - $wide) > $points::tap_match} {
        error "$who: the core tap moved from $wide V to $filtered V between the modes"
    }
    return $result
}

proc points::simulate {who name folder points {extra {}}} {
    global env
    set root [pwd]

    set lines [list "Corvane operating points, $name" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root design corvane.spice]" \
        ".include [file join $root benches include logic_driver.spice]" \
        {*}$extra \
        ".options method=gear" \
        "" \
        "VDD  vdd  0 1.8" \
        "VDIG vdig 0 1.8" \
        "VPD  pd_source 0 pwl(0 1.8 1u 1.8 1.01u 0)" \
        "XDPD pd_source pd vdig 0 logic_driver" \
        "VFI  filter_source 0 0" \
        "XDFI filter_source filter vdig 0 logic_driver"]
    foreach pin {P3 P2 P1 P0 T2 T1 T0} {
        lappend lines "V$pin [string tolower $pin]_source 0 0"
        lappend lines "XD$pin [string tolower $pin]_source [string tolower $pin] vdig 0 logic_driver"
    }
    lappend lines \
        "XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane" \
        "CL   vref 0 2p" \
        "" \
        ".control"
    set ends {}
    set lets {}
    foreach node [list v(vref) {*}$points::logic_nodes] {
        lappend lets "let level[llength $ends] = $node\[length($node)-1\]"
        lappend ends "\$&level[llength $ends]"
    }
    set index 0
    foreach point $points {
        if {[llength $point] != 4} {
            error "$who: point \"$point\" is not {ptat trim vdd temp}"
        }
        lassign $point ptat trim vdd temp
        lappend lines "alter VDD dc = $vdd" "alter VDIG dc = $vdd"
        foreach bit {3 2 1 0} {
            lappend lines "alter VP$bit dc = [bit_level $ptat $bit $vdd]"
        }
        foreach bit {2 1 0} {
            lappend lines "alter VT$bit dc = [bit_level $trim $bit $vdd]"
        }
        lappend lines "set temp = $temp" \
            "tran 0.1u $points::settle_time 0 1u" \
            "meas tran vref_earlier find v(vref) at=$points::settle_check" {*}$lets \
            "echo \"point $index [lindex $ends 0] \$&vref_earlier [join [lrange $ends 1 end]]\""
        incr index
    }
    lappend lines ".endc" ".end"
    set text [ngspice::run $who $name $folder $lines]
    set failure [measure_failure $text]
    if {$failure ne ""} {
        error "$who: a measure failed on $name: $failure"
    }

    # points back
    set results [dict create]
    foreach line [regexp -all -inline -line {^point \d+ .*$} $text] {
        set levels [lassign $line - number]
        lassign [lindex $points $number] ptat trim vdd temp
        set where "$name point $number (PTAT $ptat, output $trim, $vdd V, $temp C)"
        set earlier [measure::check_number [lindex $levels 1] "$who: $where"]
        set levels [lreplace $levels 1 1]
        check_state $who $where $vdd $levels
        set vref [lindex $levels 0]
        if {abs($vref - $earlier) > $points::settle_limit} {
            error "$who: $where moved [format %.1f [expr {1e6 * ($vref - $earlier)}]] uV in its last 10 us, not settled"
        }
        dict set results $number $vref
    }
    if {[dict size $results] != [llength $points]} {
        error "$who: $name returned [dict size $results] of [llength $points] points"
    }
    set vrefs {}
    for {set number 0} {$number < [llength $points]} {incr number} {
        lappend vrefs [dict get $results $number]
    }
    return $vrefs
}

# The first line of an ngspice log that reports a failed meas, or "". Other
# lines that end in "failed", such as the note that dynamic gmin stepping
# failed before true gmin stepping converged, are no measure's.
proc points::measure_failure {text} {
    if {[regexp -line {^\s*meas\s.*failed!?\s*$} $text line]} {
        return [string trim $line]
    }
    return ""
}

# A command prefix for searches that simulate more than once: each call
# writes its own deck, NAME_1, NAME_2 and so on.
set points::calls [dict create]
proc points::numbered {who name folder points} {
    dict incr points::calls $name
    simulate $who ${name}_[dict get $points::calls $name] $folder $points
}

# ------------------------------------------------------------------------------
# Code searches
# ------------------------------------------------------------------------------
# simulate is a command prefix that takes a list of points and returns VREF
# for each, from the transistors or from the model.

# PTAT code of the least box TC at output code 4
# The PTAT term adds a slope that grows with the code, and the box spread of a
# curve plus a slope is convex in that slope, so the box TC has one minimum
# over the codes. The search starts at the code out of reset with its two
# neighbours and walks downhill one code at a time until a code is no worse
# than both of its neighbours. Each step is one call of simulate.
proc points::best_ptat {simulate temps supply {start 8}} {
    set tcs [dict create]
    set batch [list [expr {$start - 1}] $start [expr {$start + 1}]]
    while {1} {
        set points {}
        foreach code $batch {
            foreach temp $temps {
                lappend points [list $code 4 $supply $temp]
            }
        }
        set vrefs [{*}$simulate $points]
        foreach code $batch {
            set first [expr {[lsearch -exact $batch $code] * [llength $temps]}]
            dict set tcs $code [measure::box_tc $temps \
                [lrange $vrefs $first [expr {$first + [llength $temps] - 1}]] 20]
        }
        set codes [lsort -integer [dict keys $tcs]]
        set best [measure::best_code $codes [lmap code $codes {dict get $tcs $code}]]
        if {$best == [lindex $codes 0] && $best > 0} {
            set batch [list [expr {$best - 1}]]
        } elseif {$best == [lindex $codes end] && $best < 15} {
            set batch [list [expr {$best + 1}]]
        } else {
            return $best
        }
    }
}

# output code nearest the target at 20 C, and its VREF
proc points::best_output {simulate ptat supply target} {
    set outputs {0 1 2 3 4 5 6 7}
    set vrefs [{*}$simulate [lmap trim $outputs {list $ptat $trim $supply 20}]]
    set trim [measure::nearest_code $outputs $vrefs $target]
    return [list $trim [lindex $vrefs $trim]]
}
