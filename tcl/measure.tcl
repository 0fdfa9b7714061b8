# ------------------------------------------------------------------------------
# measure.tcl -- Measurement procedures for the Corvane benches
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
# Numbers are matched as plain decimals before conversion, so NaN, Inf, hex
# and Tcl's octal reading of a leading zero are all refused.

proc measure::check_number {value what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
        error "$what: not a number: \"$value\""
    }
    set number [scan $value %g]
    if {abs($number) > 1.7976931348623157e308} {
        error "$what: number out of range: \"$value\""
    }
    return $number
}

proc measure::check_count {values what minimum} {
    if {[catch {llength $values} count]} {
        error "$what: not a list"
    }
    if {$count < $minimum} {
        error "$what: needs at least $minimum values, got $count"
    }
}

proc measure::check_numbers {values what {minimum 1}} {
    check_count $values $what $minimum
    set result {}
    foreach value $values {
        lappend result [check_number $value $what]
    }
    return $result
}

proc measure::check_code {value what} {
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        error "$what: not an integer code: \"$value\""
    }
    return [scan $value %d]
}

# complex values are {re im} pairs
proc measure::check_complexes {values what {minimum 1}} {
    check_count $values $what $minimum
    set result {}
    foreach value $values {
        if {[catch {llength $value} parts] || $parts != 2} {
            error "$what: not a {re im} pair: \"$value\""
        }
        lassign $value real imaginary
        lappend result [list [check_number $real $what] [check_number $imaginary $what]]
    }
    return $result
}

proc measure::check_same_length {what args} {
    set first [llength [lindex $args 0]]
    foreach list [lrange $args 1 end] {
        if {[llength $list] != $first} {
            error "$what: lists differ in length ([join [lmap values $args {llength $values}] {, }])"
        }
    }
}

proc measure::check_ascending {values what} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "$what: not strictly ascending at $previous, $value"
        }
        set previous $value
    }
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::complex_subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {double($br * $br + $bi * $bi)}]
    if {$denominator == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# Magnitude in dB of each complex value
proc measure::magnitude_db {values} {
    set values [check_complexes $values "magnitude_db: values"]
    set result {}
    foreach value $values {
        lassign $value real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "magnitude_db: zero magnitude"
        }
        lappend result [expr {20 * log10($magnitude)}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc measure::read_text {path who} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$who: no readable file \"$path\""
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------
# Written by wrdata with wr_singlescale and wr_vecnames set. The first line
# names the columns and the scale comes first. A complex vector fills two
# adjacent columns under the same name (real, then imaginary), so a real
# vector written twice in a row would read as complex.

proc measure::read_table {path} {
    set text [read_text $path read_table]

    # header
    set lines [split $text \n]
    set header {}
    set first 0
    foreach line $lines {
        incr first
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        error "read_table: \"$path\" is empty"
    }
    if {![catch {check_number [lindex $header 0] header}]} {
        error "read_table: \"$path\" has no vector names (set wr_vecnames)"
    }

    # column groups
    set names {}
    set widths {}
    set column 0
    while {$column < [llength $header]} {
        set name [lindex $header $column]
        if {$name in $names} {
            error "read_table: \"$path\" names $name more than once"
        }
        set width 1
        if {$column > 0 && [lindex $header $column+1] eq $name} {
            set width 2
        }
        lappend names $name
        lappend widths $width
        incr column $width
    }
    set columns [llength $header]

    # rows
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set rows 0
    set line_number $first
    foreach line [lrange $lines $first end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "read_table: \"$path\" line $line_number has [llength $fields] columns, header has $columns"
        }
        set column 0
        foreach name $names width $widths {
            set real [check_number [lindex $fields $column] "read_table: \"$path\" line $line_number"]
            if {$width == 2} {
                # complex as {re im} pairs
                set imaginary [check_number [lindex $fields $column+1] "read_table: \"$path\" line $line_number"]
                dict lappend table $name [list $real $imaginary]
            } else {
                dict lappend table $name $real
            }
            incr column $width
        }
        incr rows
    }
    if {!$rows} {
        error "read_table: \"$path\" has no data rows"
    }
    return $table
}

# ------------------------------------------------------------------------------
# ngspice printouts
# ------------------------------------------------------------------------------
# Written by print with its output sent to a file: one "name = number" line a
# vector of length one. Any other line is an error.

proc measure::read_values {path} {
    set text [read_text $path read_values]

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name number]} {
            error "read_values: \"$path\" line $line_number is not name = number"
        }
        if {[dict exists $values $name]} {
            error "read_values: \"$path\" names $name more than once"
        }
        dict set values $name [check_number $number "read_values: \"$path\" line $line_number"]
    }
    if {![dict size $values]} {
        error "read_values: \"$path\" has no values"
    }
    return $values
}

# One "name = number" line among the other lines of a log, as echo writes it.
# The name must appear on exactly one line.

proc measure::figure {text name who} {
    if {![regexp {^\w+$} $name]} {
        error "$who: \"$name\" is not a figure name"
    }
    set pattern [format {^[ \t]*%s[ \t]*=(.*)$} $name]
    set matches [regexp -all -inline -line $pattern $text]
    set count [expr {[llength $matches] / 2}]
    if {$count != 1} {
        error "$who: $name printed $count times, once expected"
    }
    return [check_number [string trim [lindex $matches 1]] "$who: $name"]
}

# ------------------------------------------------------------------------------
# Interpolation and statistics
# ------------------------------------------------------------------------------

proc measure::interp {xs ys x} {
    set xs [check_numbers $xs "interp: xs" 2]
    set ys [check_numbers $ys "interp: ys" 2]
    set x [check_number $x "interp: x"]
    check_same_length interp $xs $ys
    check_ascending $xs "interp: xs"
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interp: $x outside [lindex $xs 0] to [lindex $xs end]"
    }
    set index [lsearch -bisect -real -increasing $xs $x]
    if {$index == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc measure::box_tc {temps values {tref 20}} {
    set temps [check_numbers $temps "box_tc: temps" 3]
    set values [check_numbers $values "box_tc: values" 3]
    set tref [check_number $tref "box_tc: tref"]
    check_same_length box_tc $temps $values

    set order [lsort -real -indices $temps]
    set sorted_temps [lmap index $order {lindex $temps $index}]
    set sorted_values [lmap index $order {lindex $values $index}]
    check_ascending $sorted_temps "box_tc: temps"

    set reference [interp $sorted_temps $sorted_values $tref]
    if {$reference == 0} {
        error "box_tc: value at $tref C is zero"
    }
    set span [expr {[lindex $sorted_temps end] - [lindex $sorted_temps 0]}]
    return [expr {1e6 * [spread $values] / (abs($reference) * $span)}]
}

# Bend of a curve against its bow
# Each inner point is compared with the chord of its two neighbours. A
# parabola whose spread over the whole range is B bends by at most
# 4 B h1 h2 / span^2 there (h1, h2 the gaps to the neighbours), and adding a
# slope only widens the spread, so a smooth curve of that spread stays near
# that bound. The largest ratio of bend to bound is returned. A lone point off
# the curve gives several times the bound.
proc measure::bend_ratio {temps values} {
    set temps [check_numbers $temps "bend_ratio: temps" 3]
    set values [check_numbers $values "bend_ratio: values" 3]
    check_same_length bend_ratio $temps $values
    set order [lsort -real -indices $temps]
    set temps [lmap index $order {lindex $temps $index}]
    set values [lmap index $order {lindex $values $index}]
    check_ascending $temps "bend_ratio: temps"

    set bow [spread $values]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set worst 0.0
    for {set index 1} {$index < [llength $temps] - 1} {incr index} {
        lassign [lrange $temps $index-1 $index+1] t0 t1 t2
        lassign [lrange $values $index-1 $index+1] v0 v1 v2
        set chord [expr {$v0 + ($v2 - $v0) * ($t1 - $t0) / ($t2 - $t0)}]
        set bend [expr {abs($v1 - $chord)}]
        if {$bend == 0} {
            continue
        }
        set bound [expr {4.0 * $bow * ($t1 - $t0) * ($t2 - $t1) / ($span * $span)}]
        set worst [expr {max($worst, $bend / $bound)}]
    }
    return $worst
}

proc measure::spread {values} {
    set values [check_numbers $values "spread: values" 2]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc measure::worst {values {sense max}} {
    set values [check_numbers $values "worst: values"]
    switch -- $sense {
        max     { return [tcl::mathfunc::max {*}$values] }
        min     { return [tcl::mathfunc::min {*}$values] }
        default { error "worst: sense must be max or min, got \"$sense\"" }
    }
}

# Size of the change from a reference, in percent of the reference
proc measure::change_pct {reference value} {
    set reference [check_number $reference "change_pct: reference"]
    set value [check_number $value "change_pct: value"]
    if {$reference == 0} {
        error "change_pct: reference is zero"
    }
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# ------------------------------------------------------------------------------
# Trim code selection
# ------------------------------------------------------------------------------

proc measure::check_codes {codes what} {
    if {[catch {llength $codes} count] || !$count} {
        error "$what: no codes"
    }
    set result [lmap value $codes {check_code $value $what}]
    if {[llength [lsort -unique -integer $result]] != [llength $result]} {
        error "$what: repeated code in \"$result\""
    }
    return $result
}

# exact ties go to the lower code
proc measure::least_code {codes scores} {
    set best_code {}
    set best_score {}
    foreach code $codes score $scores {
        if {$best_code eq {} || $score < $best_score
                || ($score == $best_score && $code < $best_code)} {
            set best_code $code
            set best_score $score
        }
    }
    return $best_code
}

proc measure::best_code {codes figures} {
    set codes [check_codes $codes best_code]
    set figures [check_numbers $figures "best_code: figures"]
    check_same_length best_code $codes $figures
    return [least_code $codes $figures]
}

proc measure::nearest_code {codes values target} {
    set codes [check_codes $codes nearest_code]
    set values [check_numbers $values "nearest_code: values"]
    set target [check_number $target "nearest_code: target"]
    check_same_length nearest_code $codes $values
    return [least_code $codes [lmap value $values {expr {abs($value - $target)}}]]
}

# ------------------------------------------------------------------------------
# Time average
# ------------------------------------------------------------------------------

proc measure::average {times values t0 t1} {
    set times [check_numbers $times "average: times" 2]
    set values [check_numbers $values "average: values" 2]
    set t0 [check_number $t0 "average: t0"]
    set t1 [check_number $t1 "average: t1"]
    check_same_length average $times $values
    check_ascending $times "average: times"
    if {$t1 <= $t0} {
        error "average: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "average: window $t0 to $t1 outside data [lindex $times 0] to [lindex $times end]"
    }

    # window edges and the samples inside
    set points [list [list $t0 [interp $times $values $t0]]]
    foreach time $times value $values {
        if {$time > $t0 && $time < $t1} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $t1 [interp $times $values $t1]]

    set area 0.0
    lassign [lindex $points 0] previous_time previous_value
    foreach point [lrange $points 1 end] {
        lassign $point time value
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($t1 - $t0)}]
}

# ------------------------------------------------------------------------------
# Loop gain (Tian double injection)
# ------------------------------------------------------------------------------
# The loop is broken at node x by a series source Vi whose positive terminal
# is x, and a shunt source Ii that drives current into x (Ii 0 x). Run 1 has
# Vi ac 1 and Ii ac 0, run 2 has Vi ac 0 and Ii ac 1. Each run gives V = v(x)
# and I = i(Vi), the current into the positive terminal of Vi. With the node
# described by its admittances on either side of Vi (y11, y22 on the x and far
# side, y12, y21 across), the two runs give
#   X = 2 (I1 V2 - V1 I2) + V1 + I2 = (y12 + y21) / (y11 + y12 + y21 + y22)
#   T = X / (1 - X)                 = (y12 + y21) / (y11 + y22)
# which is positive and equal to the loaded open-loop gain at DC for negative
# feedback. T does not depend on which side of the break Vi faces.

proc measure::tian_loop_gain {v1 i1 v2 i2} {
    set v1 [check_complexes $v1 "tian_loop_gain: v1"]
    set i1 [check_complexes $i1 "tian_loop_gain: i1"]
    set v2 [check_complexes $v2 "tian_loop_gain: v2"]
    set i2 [check_complexes $i2 "tian_loop_gain: i2"]
    check_same_length tian_loop_gain $v1 $i1 $v2 $i2

    set result {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        set cross [complex_subtract [complex_multiply $b $c] [complex_multiply $a $d]]
        set x [complex_add [complex_add [complex_multiply {2 0} $cross] $a] $d]
        if {[catch {complex_divide $x [complex_subtract {1 0} $x]} gain]} {
            error "tian_loop_gain: X equals 1, loop gain unbounded"
        }
        lappend result $gain
    }
    return $result
}

# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------
# Unwrapped: each step between neighbours is taken as the one of least size,
# so a sweep must be fine enough that no true step exceeds 180 degrees.

proc measure::phase_deg {values} {
    set values [check_complexes $values "phase_deg: values"]
    set phases {}
    set radians 57.29577951308232
    foreach value $values {
        lassign $value real imaginary
        if {$real == 0 && $imaginary == 0} {
            error "phase_deg: zero value has no phase"
        }
        set phase [expr {atan2($imaginary, $real) * $radians}]
        if {[llength $phases]} {
            set step [expr {$phase - [lindex $phases end]}]
            set phase [expr {[lindex $phases end] + $step - 360.0 * round($step / 360.0)}]
        }
        lappend phases $phase
    }
    return $phases
}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
# The sweep must start where the loop gain is still flat. A phase beyond
# +/-90 degrees at the lowest frequency is taken as positive feedback.

proc measure::phase_margin {freqs loop} {
    set freqs [check_numbers $freqs "phase_margin: freqs" 2]
    set loop [check_complexes $loop "phase_margin: loop gain" 2]
    check_same_length phase_margin $freqs $loop
    check_ascending $freqs "phase_margin: freqs"
    if {[lindex $freqs 0] <= 0} {
        error "phase_margin: frequencies must be positive"
    }

    # magnitude and unwrapped phase
    set magnitudes {}
    foreach value $loop {
        lassign $value real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "phase_margin: loop gain is zero"
        }
        lappend magnitudes $magnitude
    }
    set phases [phase_deg $loop]
    if {abs([lindex $phases 0]) > 90} {
        error "phase_margin: phase [format %.1f [lindex $phases 0]] deg at lowest frequency, positive feedback"
    }

    # first fall through unity, in log frequency
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set m0 [lindex $magnitudes $index]
        set m1 [lindex $magnitudes $index+1]
        if {$m0 >= 1 && $m1 < 1} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $freqs $index]
            set f1 [lindex $freqs $index+1]
            set crossover [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set p0 [lindex $phases $index]
            set p1 [lindex $phases $index+1]
            set margin [expr {180.0 + $p0 + ($p1 - $p0) * $fraction}]
            return [dict create margin $margin crossover $crossover]
        }
    }
    error "phase_margin: |T| never falls through 1"
}

# ------------------------------------------------------------------------------
# Settling and READY
# ------------------------------------------------------------------------------
# A waveform has settled once it stays within tolerance (a fraction) of final
# up to t1. The time returned counts from t0.

proc measure::settle_time {times values t0 t1 final tolerance} {
    set times [check_numbers $times "settle_time: times" 2]
    set values [check_numbers $values "settle_time: values" 2]
    check_same_length settle_time $times $values
    check_ascending $times "settle_time: times"
    set final [check_number $final "settle_time: final"]
    set tolerance [check_number $tolerance "settle_time: tolerance"]
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "settle_time: window $t0 to $t1 is outside the data"
    }
    set band [expr {abs($final) * $tolerance}]
    set last_out ""
    set inside 0
    foreach time $times value $values {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        incr inside
        if {abs($value - $final) > $band} {
            set last_out $time
        }
    }
    if {$inside < 2} {
        error "settle_time: fewer than two samples between $t0 and $t1"
    }
    if {$last_out eq ""} {
        return 0.0
    }
    if {$last_out >= $t1} {
        error "settle_time: still outside the band at $t1"
    }
    return [expr {$last_out - $t0}]
}

# Time during which READY is high while VDD is in range and VREF is outside
# the band, summed over the samples' intervals.

proc measure::ready_early {times vref ready vdd final tolerance vdd_min ready_high} {
    set times [check_numbers $times "ready_early: times" 2]
    set vref [check_numbers $vref "ready_early: vref" 2]
    set ready [check_numbers $ready "ready_early: ready" 2]
    set vdd [check_numbers $vdd "ready_early: vdd" 2]
    check_same_length ready_early $times $vref $ready $vdd
    check_ascending $times "ready_early: times"
    set band [expr {abs($final) * $tolerance}]
    set total 0.0
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        if {[lindex $ready $index] > $ready_high
            && [lindex $vdd $index] >= $vdd_min
            && abs([lindex $vref $index] - $final) > $band} {
            set total [expr {$total + [lindex $times $index+1] - [lindex $times $index]}]
        }
    }
    return $total
}

# First time a waveform rises through a level, interpolated between samples.
# A waveform that starts above the level must fall below it first.

proc measure::rising_edge {times values level} {
    set times [check_numbers $times "rising_edge: times" 2]
    set values [check_numbers $values "rising_edge: values" 2]
    set level [check_number $level "rising_edge: level"]
    check_same_length rising_edge $times $values
    check_ascending $times "rising_edge: times"
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    error "rising_edge: never rises through $level"
}

# ------------------------------------------------------------------------------
# Logic edges against a moving supply
# ------------------------------------------------------------------------------
# A logic node is high above half of the supply at the same sample, as the
# sequencer's input bridge reads it, so that ramps and dips move the threshold.
# Below the floor the logic holds no level, so those samples are skipped and
# the node's state is unknown again after them. The rises are counted from t0
# to t1, and a node that is high at its first judged sample has not risen.
# Each rise is returned as the time of its first sample above.

# The time of the last sample at or before EDGE where a logic signal was at
# most FRACTION of its supply, the start of that edge. A signal never that
# low before EDGE fails.
proc measure::edge_start {times values supplies edge fraction} {
    set times [check_numbers $times "edge_start: times" 2]
    set values [check_numbers $values "edge_start: values" 2]
    set supplies [check_numbers $supplies "edge_start: supplies" 2]
    check_same_length edge_start $times $values $supplies
    check_ascending $times "edge_start: times"
    set edge [check_number $edge "edge_start: edge"]
    set fraction [check_number $fraction "edge_start: fraction"]
    if {$fraction <= 0 || $fraction >= 1} {
        error "edge_start: fraction $fraction is not between 0 and 1"
    }
    set start ""
    foreach time $times value $values supply $supplies {
        if {$time > $edge} {
            break
        }
        if {$value <= $fraction * $supply} {
            set start $time
        }
    }
    if {$start eq ""} {
        error "edge_start: never at or below [expr {$fraction}] of the supply before $edge"
    }
    return $start
}

proc measure::rises {times values supplies floor t0 t1} {
    set times [check_numbers $times "rises: times" 2]
    set values [check_numbers $values "rises: values" 2]
    set supplies [check_numbers $supplies "rises: supplies" 2]
    check_same_length rises $times $values $supplies
    check_ascending $times "rises: times"
    set floor [check_number $floor "rises: floor"]
    set t0 [check_number $t0 "rises: t0"]
    set t1 [check_number $t1 "rises: t1"]
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "rises: window $t0 to $t1 is outside the data"
    }
    set edges {}
    set high ""
    foreach time $times value $values supply $supplies {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        if {$supply < $floor} {
            set high ""
            continue
        }
        set now [expr {$value > 0.5 * $supply}]
        if {$high ne "" && !$high && $now} {
            lappend edges $time
        }
        set high $now
    }
    return $edges
}

# ------------------------------------------------------------------------------
# READY delay
# ------------------------------------------------------------------------------
# The least code from which every higher code tried keeps VREF within
# tolerance (a percentage) of its final value once READY is high.

proc measure::least_settled {codes errors tolerance} {
    set codes [check_codes $codes least_settled]
    set errors [check_numbers $errors "least_settled: errors"]
    set tolerance [check_number $tolerance "least_settled: tolerance"]
    check_same_length least_settled $codes $errors
    set least {}
    foreach entry [lsort -integer -decreasing -index 0 [lmap code $codes error $errors {list $code $error}]] {
        lassign $entry code error
        if {abs($error) > $tolerance} {
            break
        }
        set least $code
    }
    if {$least eq {}} {
        error "least_settled: not settled even at code [lindex [lsort -integer $codes] end]"
    }
    return $least
}

# ------------------------------------------------------------------------------
# Extracted capacitance
# ------------------------------------------------------------------------------
# Sum of the capacitors of one subcircuit of a SPICE text that touch each of
# the given nets, in farads. A capacitor between two of the nets counts for
# both. The subcircuit must exist and hold at least one capacitor.

proc measure::net_capacitance {text cell nets} {
    set inside 0
    set found 0
    set capacitors 0
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {c*} $first]} {
            continue
        }
        if {[llength $words] != 4} {
            error "net_capacitance: capacitor line \"$line\" is not name node node value"
        }
        lassign $words - a b value
        set value [check_number $value "net_capacitance: value of [lindex $words 0]"]
        incr capacitors
        foreach net $nets {
            if {$a eq $net || $b eq $net} {
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    if {!$found} {
        error "net_capacitance: no subcircuit $cell"
    }
    if {!$capacitors} {
        error "net_capacitance: subcircuit $cell holds no capacitor"
    }
    return $totals
}

package provide corvane::measure 1.0
