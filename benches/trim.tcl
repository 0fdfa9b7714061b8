# ------------------------------------------------------------------------------
# trim.tcl -- PTAT and output code search, then TC and line
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]

set root     [pwd]
set folder   $env(SIGNOFF_DIR)
set supply   $env(SIGNOFF_VDD)

set temps      {-40 -20 0 20 40 60 85 105 125}
set supplies   {1.62 1.80 1.98}
set line_temps {-40 27 125}
set target     0.5

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# One ngspice run takes a list of points {ptat trim vdd temp}. The logic supply
# follows VDD, because the trim switch gates sit at the logic level.

proc bit_level {code bit vdd} {
    expr {(($code >> $bit) & 1) ? $vdd : 0}
}

proc simulate {name points} {
    global root folder env

    set lines [list "Corvane trim search, $name" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root design corvane.spice]" \
        ".include [file join $root benches include logic_driver.spice]" \
        "" \
        "VDD  vdd  0 1.8" \
        "VDIG vdig 0 1.8"]
    foreach pin {P3 P2 P1 P0 T2 T1 T0} {
        lappend lines "V$pin [string tolower $pin]_source 0 0"
        lappend lines "XD$pin [string tolower $pin]_source [string tolower $pin] vdig 0 logic_driver"
    }
    lappend lines \
        "XDUT vdd 0 0 p3 p2 p1 p0 t2 t1 t0 vref started corvane" \
        "CL   vref 0 2p" \
        "" \
        ".control"
    set index 0
    foreach point $points {
        lassign $point ptat trim vdd temp
        lappend lines "alter VDD dc = $vdd" "alter VDIG dc = $vdd"
        foreach bit {3 2 1 0} {
            lappend lines "alter VP$bit dc = [bit_level $ptat $bit $vdd]"
        }
        foreach bit {2 1 0} {
            lappend lines "alter VT$bit dc = [bit_level $trim $bit $vdd]"
        }
        lappend lines "set temp = $temp" "op" \
            "echo \"point $index \$&v(vref) \$&v(started)\""
        incr index
    }
    lappend lines ".endc" ".end"

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run
    # Messages go to a file of their own, so that they never split a point line.
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2> $messages} message]
    cd $start
    if {$failed} {
        error "trim: ngspice failed on $name: $message"
    }
    set text [measure::read_text $log trim][measure::read_text $messages trim]
    if {[regexp -line {^.*(Error|error:).*$} $text error_line]} {
        error "trim: ngspice reported on $name: $error_line"
    }

    # points back
    set results [dict create]
    foreach {- number vref started} [regexp -all -inline -line {^point (\d+) (\S+) (\S+)$} $text] {
        set vref    [measure::check_number $vref "trim: VREF of point $number"]
        set started [measure::check_number $started "trim: STARTED of point $number"]
        lassign [lindex $points $number] ptat trim vdd temp
        if {$started < 0.8 * $vdd || $vref < 0.3 || $vref > 0.7} {
            error "trim: $name point $number (PTAT $ptat, output $trim, $vdd V, $temp C)\
                gave VREF $vref V with STARTED at $started V, not the running state"
        }
        dict set results $number $vref
    }
    if {[dict size $results] != [llength $points]} {
        error "trim: $name returned [dict size $results] of [llength $points] points"
    }
    set vrefs {}
    for {set number 0} {$number < [llength $points]} {incr number} {
        lappend vrefs [dict get $results $number]
    }
    return $vrefs
}

# The kit's models need ngspice in its HSA mode, and each run folder carries
# its own start-up file because HOME may be empty.
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel

# ------------------------------------------------------------------------------
# PTAT code by box TC at the corner supply
# ------------------------------------------------------------------------------
set codes {}
set points {}
for {set code 0} {$code < 16} {incr code} {
    lappend codes $code
    foreach temp $temps {
        lappend points [list $code 4 $supply $temp]
    }
}
set vrefs [simulate ptat_search $points]
set tcs {}
foreach code $codes {
    set first [expr {$code * [llength $temps]}]
    set curve [lrange $vrefs $first [expr {$first + [llength $temps] - 1}]]
    lappend tcs [measure::box_tc $temps $curve 20]
}
set ptat [measure::best_code $codes $tcs]
puts [format "ptat_code = %d" $ptat]

# ------------------------------------------------------------------------------
# Output code nearest 0.5 V at 20 C
# ------------------------------------------------------------------------------
set outputs {0 1 2 3 4 5 6 7}
set points {}
foreach trim $outputs {
    lappend points [list $ptat $trim $supply 20]
}
set vrefs [simulate output_search $points]
set trim [measure::nearest_code $outputs $vrefs $target]
puts [format "trim_code = %d" $trim]
puts [format "vref_trimmed_v = %.5f" [lindex $vrefs $trim]]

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
set vrefs [simulate trimmed $points]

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
