# ------------------------------------------------------------------------------
# linearity.tcl -- all 128 trim codes from the model
# ------------------------------------------------------------------------------
# The model is fitted at each corner by the model bench, then run in Icarus at
# every PTAT and output code from -40 to 125 C. The result is written to
# doc/linearity.rst.

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl model_fit.tcl]

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  [file join $root build runs linearity]
set corners {tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98}
set signoff [expr {[llength $argv] ? [lindex $argv 0] : "signoff"}]

set temps {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend temps $temp
}
cd $root
file mkdir $folder

# ------------------------------------------------------------------------------
# Fit and run at each corner
# ------------------------------------------------------------------------------
proc read_parameters {path} {
    set parameters [dict create]
    foreach line [split [string trim [measure::read_text $path linearity]] \n] {
        if {[llength $line] != 2} {
            error "linearity: unreadable line \"$line\" in $path"
        }
        lassign $line name value
        dict set parameters $name [measure::check_number $value "linearity: $name"]
    }
    foreach name {VGS_27 VGS_SLOPE VGS_CURVE SLOPE_N N_SLOPE N_CURVE LINE VDD_FIT} {
        if {![dict exists $parameters $name]} {
            error "linearity: $path has no $name"
        }
    }
    return $parameters
}

set results [dict create]
set model_errors [dict create]
foreach corner $corners {
    set out [file join $folder $corner]
    file delete -force $out
    if {[catch {exec $signoff sim signoff/corvane.toml model --corner $corner --out $out \
            > [file join $folder model_$corner.log] 2>@1} message]} {
        error "linearity: the model bench failed at $corner (see [file join $folder model_$corner.log])"
    }
    set found [glob -nocomplain [file join $out spec model * parameters.txt]]
    if {[llength $found] != 1} {
        error "linearity: [llength $found] parameter files under $out, one wanted"
    }
    set parameters [read_parameters [lindex $found 0]]
    set values [measure::read_text [file join $out spec values.csv] linearity]
    if {![regexp -line {^model_error,[^,]*,([^,]+),mV,} $values -> error]} {
        error "linearity: no model_error figure in [file join $out spec values.csv]"
    }
    dict set model_errors $corner [measure::check_number $error "linearity: model error"]
    set supply [dict get $parameters VDD_FIT]

    set simulator [file join $folder $corner.vvp]
    set static [dict filter $parameters key VGS_27 VGS_SLOPE VGS_CURVE SLOPE_N N_SLOPE N_CURVE LINE VDD_FIT]
    model_fit::compile $root $simulator [dict replace $static WAIT_US 20.0] "linearity: $corner"

    set points {}
    for {set ptat 0} {$ptat < 16} {incr ptat} {
        for {set trim 0} {$trim < 8} {incr trim} {
            foreach temp $temps {
                lappend points [list $ptat $trim $supply $temp]
            }
        }
    }
    set vrefs [model_fit::run_points $simulator [file join $folder $corner.txt] $points "linearity: $corner"]

    set index 0
    foreach point $points {
        lassign $point ptat trim - temp
        dict set results $corner $ptat $trim $temp [lindex $vrefs $index]
        incr index
    }
    puts "linearity: $corner done"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc curve {corner ptat trim} {
    global results temps
    lmap temp $temps {dict get $results $corner $ptat $trim $temp}
}

# Output steps in mV over every PTAT code and temperature, and the worst
# differential non-linearity of one code's curve against its own mean step
proc output_steps {corner} {
    global results temps
    set steps {}
    set dnl 0.0
    for {set ptat 0} {$ptat < 16} {incr ptat} {
        foreach temp $temps {
            set curve {}
            for {set trim 1} {$trim < 8} {incr trim} {
                lappend curve [expr {1000.0 * ([dict get $results $corner $ptat $trim $temp]
                    - [dict get $results $corner $ptat [expr {$trim - 1}] $temp])}]
            }
            set mean [expr {[tcl::mathop::+ {*}$curve] / 7.0}]
            foreach step $curve {
                set dnl [expr {max($dnl, abs($step / $mean - 1.0))}]
            }
            lappend steps {*}$curve
        }
    }
    list $steps $dnl
}

# end-to-end slope in uV/C at output code 4
proc slope {corner ptat} {
    set values [curve $corner $ptat 4]
    expr {1e6 * ([lindex $values end] - [lindex $values 0]) / 165.0}
}

set commit [exec git -C $root rev-parse --short HEAD]
set state [expr {[exec git -C $root status --porcelain -- model benches tcl design signoff] eq "" ? "" : ", with uncommitted changes"}]

set lines {}
lappend lines \
    ".. Generated by runs/linearity.tcl (make linearity). Do not edit by hand." \
    "" \
    "===================================" \
    "Corvane trim linearity of the model" \
    "===================================" \
    "" \
    "1. Method" \
    "=========" \
    "" \
    "The model bench fitted the real-number model to the extracted core and OTA at each corner, on commit $commit$state. The model then gave VREF at all 16 PTAT codes and 8 output codes, from -40 to 125 C in steps of 5 C, at the corner supply. The model bench found the model within [join [lmap corner $corners {format "%.2f mV at %s" [dict get $model_errors $corner] $corner}] {, }] of the transistors, so these tables carry that error too." \
    "" \
    "2. Output trim" \
    "==============" \
    "" \
    "The table gives the output trim step over every PTAT code and temperature. The non-linearity is that of each curve against its own mean step. The model's tap table has equal steps of a quarter unit, as drawn, so a non-linearity above rounding would be an error of the model's arithmetic." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Least step (mV)" \
    "     - Largest step (mV)" \
    "     - Worst DNL (LSB)" \
    "     - Monotonic"
foreach corner $corners {
    lassign [output_steps $corner] steps dnl
    set least [measure::worst $steps min]
    lappend lines \
        "   * - $corner" \
        "     - [format %.2f $least]" \
        "     - [format %.2f [measure::worst $steps max]]" \
        "     - [format %.4f $dnl]" \
        "     - [expr {$least > 0 ? "yes" : "no"}]"
}

lappend lines \
    "" \
    "3. PTAT trim" \
    "============" \
    "" \
    "The table gives the box TC referred to 20 C and the end-to-end slope at output code 4 for each PTAT code. A slope that rises with the code at every step makes the PTAT trim monotonic." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - PTAT code"
foreach corner $corners {
    lappend lines "     - $corner TC (ppm/C)" "     - $corner slope (uV/C)"
}
for {set ptat 0} {$ptat < 16} {incr ptat} {
    lappend lines "   * - $ptat"
    foreach corner $corners {
        lappend lines \
            "     - [format %.1f [measure::box_tc $temps [curve $corner $ptat 4] 20]]" \
            "     - [format %.1f [slope $corner $ptat]]"
    }
}

set summary {}
foreach corner $corners {
    set previous ""
    set monotonic yes
    for {set ptat 0} {$ptat < 16} {incr ptat} {
        set value [slope $corner $ptat]
        if {$previous ne "" && $value <= $previous} {
            set monotonic no
        }
        set previous $value
    }
    lappend summary "$corner: $monotonic"
}
lappend lines "" "Slope rising at every PTAT step, by corner: [join $summary {, }]."

set channel [open [file join $root doc linearity.rst] w]
puts $channel [join $lines \n]
close $channel
puts "linearity: wrote doc/linearity.rst"
