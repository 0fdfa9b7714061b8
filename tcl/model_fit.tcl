# ------------------------------------------------------------------------------
# model_fit.tcl -- parameters of the real-number model
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval model_fit {
    variable k_over_q 8.617333e-5
    variable ln8      2.0794415
    variable r1       21.0
}

# trim tables in resistor units, as drawn
proc model_fit::r0_units {code} {
    expr {5.5 + (15 - $code) / 8.0}
}

proc model_fit::r2_units {code} {
    expr {13.125 + 0.25 * $code}
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
# Polynomial of the given degree in x, by the normal equations. Returns the
# coefficients from the constant term up.
proc model_fit::polynomial {xs ys degree} {
    measure::check_same_length "model fit" $xs $ys
    set size [expr {$degree + 1}]
    if {[llength $xs] < $size} {
        error "model fit: $size coefficients need at least $size points, got [llength $xs]"
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend line $sum
        lappend rows $line
    }

    # Gauss-Jordan with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $pivot]) > abs([lindex $rows $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $rows $best $pivot]) < 1e-300} {
            error "model fit: the points do not fix a polynomial of degree $degree"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $best]
        lset rows $best $swap
        set divisor [lindex $rows $pivot $pivot]
        lset rows $pivot [lmap value [lindex $rows $pivot] {expr {$value / $divisor}}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [lindex $rows $row $pivot]
            lset rows $row [lmap value [lindex $rows $row] base [lindex $rows $pivot] {
                expr {$value - $factor * $base}
            }]
        }
    }
    lmap line $rows {lindex $line end}
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# At each temperature, PTAT codes 0 and 15 at output code 4 give two equations
# in the CTAT current VGS/R1 and the PTAT voltage n VT ln 8, which are solved
# for VGS and n, and each is fitted by a parabola about 27 C.
# The line term is the slope of VREF against VDD, relative to VREF at the fit
# supply.
proc model_fit::fit {temps low high supplies line_vrefs fit_supply} {
    variable k_over_q
    variable ln8
    variable r1

    set temps      [measure::check_numbers $temps "model fit: temperatures" 3]
    set low        [measure::check_numbers $low "model fit: VREF at PTAT code 0" 3]
    set high       [measure::check_numbers $high "model fit: VREF at PTAT code 15" 3]
    set supplies   [measure::check_numbers $supplies "model fit: supplies" 2]
    set line_vrefs [measure::check_numbers $line_vrefs "model fit: VREF against supply" 2]
    measure::check_same_length "model fit: temperature points" $temps $low $high
    measure::check_same_length "model fit: supply points" $supplies $line_vrefs
    set position [lsearch -real $supplies $fit_supply]
    if {$position < 0} {
        error "model fit: no point at the fit supply $fit_supply V"
    }

    set tap   [r2_units 4]
    set small [r0_units 0]
    set large [r0_units 15]
    set offsets {}
    set vgs_values {}
    set n_values {}
    foreach temp $temps v0 $low v15 $high {
        set ptat_voltage [expr {($v15 - $v0) / $tap / (1.0 / $large - 1.0 / $small)}]
        set ctat_current [expr {$v0 / $tap - $ptat_voltage / $small}]
        if {$ptat_voltage <= 0} {
            error "model fit: VREF at code 15 is not above code 0 at $temp C ($v15 against $v0 V)"
        }
        lappend offsets [expr {$temp - 27.0}]
        lappend vgs_values [expr {$r1 * $ctat_current}]
        lappend n_values [expr {$ptat_voltage / ($k_over_q * ($temp + 273.15) * $ln8)}]
    }
    lassign [polynomial $offsets $vgs_values 2] vgs_27 vgs_slope vgs_curve
    lassign [polynomial $offsets $n_values 2] n_27 n_slope n_curve
    lassign [polynomial $supplies $line_vrefs 1] - line_slope

    dict create \
        VGS_27     $vgs_27 \
        VGS_SLOPE  $vgs_slope \
        VGS_CURVE  $vgs_curve \
        SLOPE_N    $n_27 \
        N_SLOPE    [expr {$n_slope / $n_27}] \
        N_CURVE    [expr {$n_curve / $n_27}] \
        LINE       [expr {$line_slope / [lindex $line_vrefs $position]}] \
        VDD_FIT    $fit_supply
}

# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------
# The model is compiled with benches/TOP.sv as its top and the parameters of
# TOP given. benches/model_points.sv, the default top, reads one point
# {ptat trim vdd temp} a line and prints the model's VREF for each.

proc model_fit::compile {root simulator parameters who {top model_points}} {
    set command [list iverilog -g2012 -s $top -o $simulator]
    dict for {name value} $parameters {
        lappend command -P$top.$name=$value
    }
    lappend command [file join $root model corvane_model.sv] [file join $root benches $top.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "$who: iverilog failed: $message"
    }
}

# The points go to path and the run's output beside it, as a .log file.
proc model_fit::run_points {simulator path points who} {
    set channel [open $path w]
    puts $channel [join [lmap point $points {join $point " "}] \n]
    close $channel
    if {[catch {exec vvp -n $simulator +points=$path 2>@1} text]} {
        error "$who: the model run failed: $text"
    }
    set channel [open [file rootname $path].log w]
    puts $channel $text
    close $channel
    return [read_points $text [llength $points] $who]
}

# "point N VREF" lines of a model run, in order, one for each point
proc model_fit::read_points {text count who} {
    set values {}
    set expected 0
    foreach line [split $text \n] {
        if {[string match "point *" $line]} {
            if {[llength $line] != 3 || [lindex $line 1] ne $expected} {
                error "$who: unreadable or out-of-order line \"$line\""
            }
            lappend values [measure::check_number [lindex $line 2] "$who: VREF of point $expected"]
            incr expected
        }
    }
    if {[llength $values] != $count} {
        error "$who: $count points wanted, [llength $values] printed"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Start-up and discharge defaults
# ------------------------------------------------------------------------------
# The model's defaults for these are its fit at tt, 27 C and 1.8 V, which the
# model bench measures again on the transistors.
namespace eval model_fit {
    variable timing_names {STARTED_US RELEASE SETTLE_US DISCHARGE_NS}
}

# benches/model_defaults.sv is compiled with no parameter given and prints the
# default of each timing parameter.
proc model_fit::defaults {root simulator who} {
    variable timing_names
    compile $root $simulator {} "$who: the model's defaults" model_defaults
    if {[catch {exec vvp -n $simulator 2>@1} text]} {
        error "$who: the run of the model's defaults failed: $text"
    }
    read_defaults $text $timing_names $who
}

# "default NAME VALUE" lines, one for each name, as a dict in the order of
# names. A name missing or printed twice, an unknown name or a value that is not
# a number is an error.
proc model_fit::read_defaults {text names who} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "default *" $line]} continue
        if {[llength $line] != 3} {
            error "$who: unreadable line \"$line\""
        }
        lassign $line - name value
        if {$name ni $names} {
            error "$who: unknown default $name"
        }
        if {[dict exists $values $name]} {
            error "$who: default $name printed twice"
        }
        dict set values $name [measure::check_number $value "$who: default $name"]
    }
    set ordered [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$who: no default printed for $name"
        }
        dict set ordered $name [dict get $values $name]
    }
    return $ordered
}

# Size of each default's difference from the fit, in percent of the fit, as a
# dict in the order of the defaults
proc model_fit::default_differences {defaults fitted who} {
    set differences [dict create]
    dict for {name value} $defaults {
        if {![dict exists $fitted $name]} {
            error "$who: no fitted value for $name"
        }
        dict set differences $name [measure::change_pct [dict get $fitted $name] $value]
    }
    return $differences
}
