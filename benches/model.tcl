# ------------------------------------------------------------------------------
# model.tcl -- fit the real-number model and compare it
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl points.tcl]
source [file join [file dirname [info script]] .. tcl model_fit.tcl]

set root    [pwd]
set folder  $env(SIGNOFF_DIR)
set supply  $env(SIGNOFF_VDD)

set fit_temps   {-40 45 125}
set line_temp   27
set temps       {-40 -20 0 20 40 60 85 105 125}
set target      0.5

# ------------------------------------------------------------------------------
# Fit points
# ------------------------------------------------------------------------------
# Codes 0 and 15 at each fit temperature give the CTAT and PTAT terms apart.
# Code 8 at three supplies gives the line term.
set fit_points {}
foreach temp $fit_temps {
    foreach ptat {0 15} {
        lappend fit_points [list $ptat 4 $supply $temp]
    }
}
set line_supplies [lsort -real -unique [list 1.62 $supply 1.98]]
foreach vdd $line_supplies {
    lappend fit_points [list 8 4 $vdd $line_temp]
}
set fit_vrefs [points::simulate model fit $folder $fit_points]

set low {}
set high {}
foreach temp $fit_temps {
    lappend low  [lindex $fit_vrefs [lsearch -exact $fit_points [list 0 4 $supply $temp]]]
    lappend high [lindex $fit_vrefs [lsearch -exact $fit_points [list 15 4 $supply $temp]]]
}
set line_vrefs {}
foreach vdd $line_supplies {
    lappend line_vrefs [lindex $fit_vrefs [lsearch -exact $fit_points [list 8 4 $vdd $line_temp]]]
}
set parameters [model_fit::fit $fit_temps $low $high $line_supplies $line_vrefs $supply]

# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------
set simulator [file join $folder model_points.vvp]
model_fit::compile $root $simulator $parameters model

proc run_model {name points} {
    global folder simulator
    model_fit::run_points $simulator [file join $folder $name.txt] $points "model: $name"
}

# ------------------------------------------------------------------------------
# Best codes from the model
# ------------------------------------------------------------------------------
set ptat [points::best_ptat [list run_model search] $temps $supply]
set trim [lindex [points::best_output [list run_model output] $ptat $supply $target] 0]

# ------------------------------------------------------------------------------
# Comparison on points the fit did not use
# ------------------------------------------------------------------------------
set points {}
foreach temp $temps {
    lappend points [list $ptat $trim $supply $temp]
}
foreach code {0 15} {
    foreach temp $temps {
        if {$temp ni $fit_temps} {
            lappend points [list $code 4 $supply $temp]
        }
    }
}
set transistors [points::simulate model compare $folder $points]
set model [run_model compare $points]

set errors [lmap measured $transistors modelled $model {expr {1000.0 * abs($modelled - $measured)}}]
set channel [open [file join $folder comparison.txt] w]
puts $channel "# ptat trim vdd temp transistors model error_mv"
foreach point $points measured $transistors modelled $model error $errors {
    puts $channel "$point $measured $modelled [format %.3f $error]"
}
close $channel
# ------------------------------------------------------------------------------
# Wake-up of the transistors for the model's start-up
# ------------------------------------------------------------------------------
# PD falls at 2 us and rises again at 40 us, code 8 and 4, 2 pF load. STARTED
# can fall once shortly after its first rise, and the sequencer counts from its
# last rise, so the model's STARTED is placed there.
set deck [file join $folder wakeup.sp]
set channel [open $deck w]
puts $channel [join [list \
    "Corvane wake-up for the real-number model" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root design corvane.spice]" \
    ".include [file join $root benches include logic_driver.spice]" \
    ".include [file join $root benches include trim_pins.spice]" \
    "" \
    "VDD  vdd  0 $supply" \
    "VDIG vdig 0 $supply" \
    "VPD  pd_source 0 pwl(0 $supply 2u $supply 2.005u 0 40u 0 40.005u $supply)" \
    "XDPD pd_source pd vdig 0 logic_driver" \
    "VFI  filter_source 0 0" \
    "XDFI filter_source filter vdig 0 logic_driver" \
    "XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat=8 trim=4" \
    "XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane" \
    "CL   vref 0 2p" \
    "" \
    ".control" \
    "tran 20n 42u 0 20n" \
    "meas tran t_pd when v(pd)=[expr {$supply / 2}] fall=1" \
    "meas tran t_first when v(started)=[expr {$supply / 2}] rise=1" \
    "meas tran t_started when v(started)=[expr {$supply / 2}] rise=last from=2u to=39.9u" \
    "meas tran t_off when v(pd)=[expr {$supply / 2}] rise=1" \
    "meas tran vref_final find v(vref) at=39.9u" \
    "let outside = abs(v(vref) - vref_final) - 0.005*vref_final" \
    "meas tran t_settle when outside=0 cross=last from=2u to=39.9u" \
    "meas tran vref_started find v(vref) at=\$&t_started" \
    "meas tran t_half when v(vref)=\$&vref_final/2 fall=1 from=40u" \
    "echo \"wake \$&t_pd \$&t_first \$&t_started \$&t_settle \$&vref_started \$&vref_final \$&t_off \$&t_half\"" \
    ".endc" \
    ".end"] \n]
close $channel

set log [file join $folder wakeup.log]
cd $folder
set failed [catch {exec ngspice -b $deck > $log 2> [file join $folder wakeup.err]} message]
cd $root
if {$failed} {
    error "model: ngspice failed on the wake-up: $message"
}
set text [measure::read_text $log model][measure::read_text [file join $folder wakeup.err] model]
if {[regexp -line {^.*(Error|error:).*$} $text error_line]} {
    error "model: ngspice reported on the wake-up: $error_line"
}
if {![regexp -line {^wake (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text - \
        t_pd t_first t_started t_settle vref_started vref_final t_off t_half]} {
    error "model: the wake-up printed no result line"
}
foreach name {t_pd t_first t_started t_settle vref_started vref_final t_off t_half} {
    set $name [measure::check_number [set $name] "model: wake-up $name"]
}
if {$t_first <= $t_pd || $t_started < $t_first || $t_half <= $t_off} {
    error "model: the wake-up events are out of order ($t_pd, $t_first, $t_started, $t_off, $t_half s)"
}
set first_us     [expr {1e6 * ($t_first - $t_pd)}]
set started_us   [expr {1e6 * ($t_started - $t_pd)}]
set release      [expr {$vref_started / $vref_final}]
set settle_us    [expr {1e6 * max(0.0, $t_settle - $t_started)}]
set discharge_ns [expr {1e9 * ($t_half - $t_off) / log(2.0)}]

set fitted [dict create STARTED_US $started_us RELEASE $release SETTLE_US $settle_us \
    DISCHARGE_NS $discharge_ns]
set parameter_file [open [file join $folder parameters.txt] w]
dict for {name value} [dict merge $parameters $fitted] {
    puts $parameter_file "$name $value"
}
close $parameter_file

# ------------------------------------------------------------------------------
# The model's own timing defaults against this fit
# ------------------------------------------------------------------------------
# The defaults are the fit at tt, so the row judges this figure at tt alone.
set defaults [model_fit::defaults $root [file join $folder model_defaults.vvp] model]
set default_differences [model_fit::default_differences $defaults $fitted model]

puts [format "ptat_code = %d" $ptat]
puts [format "trim_code = %d" $trim]
dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
puts [format "first_started_us = %.3f" $first_us]
puts [format "started_us = %.3f" $started_us]
puts [format "release_fraction = %.3f" $release]
puts [format "settle_us = %.3f" $settle_us]
puts [format "discharge_ns = %.1f" $discharge_ns]
dict for {name value} $defaults {
    puts [format "default_%s = %.6g" [string tolower $name] $value]
}
dict for {name difference} $default_differences {
    puts [format "default_%s_pct = %.2f" [string tolower $name] $difference]
}
puts [format "default_error_pct = %.2f" [measure::worst [dict values $default_differences]]]
puts [format "error_mv = %.3f" [measure::worst $errors]]
