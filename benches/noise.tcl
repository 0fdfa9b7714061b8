# ------------------------------------------------------------------------------
# noise.tcl -- VREF noise in both modes and the filter's own figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl points.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vdd    $env(SIGNOFF_VDD)
set text   [measure::read_text [file join $folder run.log] noise.tcl]

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------
set modes  {wideband filtered}
set states [points::check_mode_states noise.tcl $folder $vdd]
lassign [dict get $states filtered] - - - vraw_filtered celsius
if {$celsius eq ""} {
    error "noise.tcl: no temperature on the filtered filter_state line"
}

# DC offset of the filtered output, from the end of the mode sweep, which
# must also hold the bypass open and the same core tap
set leaks [regexp -all -inline -line {^leak_state .*$} $text]
if {[llength $leaks] != 1} {
    error "noise.tcl: [llength $leaks] leak_state lines in run.log, 1 expected"
}
set levels [lmap value [lrange [lindex $leaks 0] 1 end] {measure::check_number $value "noise.tcl: leak_state"}]
if {[llength $levels] != 3} {
    error "noise.tcl: the leak_state line has [llength $levels] values, 3 expected"
}
lassign $levels gate vref vraw
if {$gate > 0.05 * $vdd || abs($vraw - $vraw_filtered) > $points::tap_match} {
    error "noise.tcl: the end of the mode sweep has the bypass gate at $gate V and the core tap at $vraw V"
}
set leak [expr {$vref - $vraw}]

# ------------------------------------------------------------------------------
# Totals and the largest sources
# ------------------------------------------------------------------------------
# A MOS has one total beside its parts, a resistor a head and a body that add
# in power. The filter's resistors are RF alone.
proc device_power {table} {
    set power [dict create]
    dict for {name value} $table {
        if {[regexp {^onoise_total\.m\.(.*)\.msky130_fd_pr__[a-z0-9_]+$} $name -> device]
            || [regexp {^onoise_total_r\.(.*)\.(?:rbody|rhead)$} $name -> device]} {
            set before [expr {[dict exists $power $device] ? [dict get $power $device] : 0.0}]
            dict set power $device [expr {$before + $value * $value}]
        }
    }
    return $power
}

proc read_total {folder file} {
    set table [measure::read_values [file join $folder $file]]
    if {![dict exists $table onoise_total]} {
        error "noise.tcl: no onoise_total in $file"
    }
    return [list $table [measure::check_number [dict get $table onoise_total] "noise.tcl: $file"]]
}

foreach mode $modes file {noise_parts_wideband.txt noise_parts.txt} {
    lassign [read_total $folder $file] table total
    set power [device_power $table]
    if {![dict size $power]} {
        error "noise.tcl: no per-device contributions in $file"
    }
    set sum 0.0
    set filter_power 0.0
    set ranked {}
    dict for {device value} $power {
        set sum [expr {$sum + $value}]
        lappend ranked [list $device $value]
    }
    dict for {name value} $table {
        if {[regexp -nocase {^onoise_total_r\..*\.xfilt\..*\.(?:rbody|rhead)$} $name]} {
            set filter_power [expr {$filter_power + $value * $value}]
        }
    }
    foreach entry [lrange [lsort -real -decreasing -index 1 $ranked] 0 7] {
        lassign $entry device value
        puts [format "%s noise source %-40s %8.2f uVrms %5.1f %%" $mode $device \
            [expr {sqrt($value) * 1e6}] [expr {100.0 * $value / ($total * $total)}]]
    }
    puts [format "%s noise sources account for %.1f %% of the total power" $mode [expr {100.0 * $sum / ($total * $total)}]]
    dict set totals $mode $total
    dict set filter_noise $mode [expr {sqrt($filter_power)}]
}

# ------------------------------------------------------------------------------
# RF against kT/C
# ------------------------------------------------------------------------------
# In the filtered mode RF's noise integrates to nearly kT over the whole
# capacitance on VREF, so a resistor that ngspice left silent shows here.
set cap_pf [measure::figure $text filter_cap_pf noise.tcl]
if {$cap_pf <= 0} {
    error "noise.tcl: a capacitance of $cap_pf pF on VREF"
}
set kelvin [expr {$celsius + 273.15}]
set ktc [expr {sqrt(1.380649e-23 * $kelvin / ($cap_pf * 1e-12))}]
lassign [read_total $folder noise_held.txt] - held

puts [format "filter_cap_pf = %.3f" $cap_pf]
puts [format "ktc_uvrms = %.2f" [expr {$ktc * 1e6}]]
puts [format "rf_noise_uvrms = %.2f" [expr {[dict get $filter_noise filtered] * 1e6}]]
puts [format "held_noise_uvrms = %.2f" [expr {$held * 1e6}]]
puts [format "filter_leak_mv = %.5f" [expr {1e3 * abs($leak)}]]
puts [format "vn_wideband_uvrms = %.2f" [expr {[dict get $totals wideband] * 1e6}]]
puts [format "vn_uvrms = %.2f" [expr {[dict get $totals filtered] * 1e6}]]
