# ------------------------------------------------------------------------------
# plots.tcl -- Datasheet plots from one sign-off run
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots.tcl SPEC_FOLDER RUN_NAME"
    exit 2
}
lassign $argv spec run_name
set scratch [file join $root build plots]
set output  [file join $root doc]

# corner, label, supply
set corners {
    tt_027C_1v80 "tt, 27 C, 1.80 V"  1.80
    ss_n40C_1v62 "ss, -40 C, 1.62 V" 1.62
    ff_125C_1v98 "ff, 125 C, 1.98 V" 1.98
}
set colours  {tt_027C_1v80 #1f4e9c ss_n40C_1v62 #2a9d3c ff_125C_1v98 #c0392b}
set supplies {1.62 1.80 1.98}
set ptat     8
set size_limit 100000

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

proc run_folder {bench name} {
    set folder [file join $::spec $bench $name]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

proc column {table name path} {
    if {![dict exists $table $name]} {
        error "\"$path\" has no column $name (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

proc read_run_table {bench name file} {
    set path [file join [run_folder $bench $name] $file]
    return [list $path [measure::read_table $path]]
}

# Tian's two runs combined as in the loop bench
proc loop_gain {name} {
    lassign [read_run_table loop $name inject_voltage.txt] voltage_path voltage
    lassign [read_run_table loop $name inject_current.txt] current_path current
    set freqs [column $voltage frequency $voltage_path]
    if {$freqs ne [column $current frequency $current_path]} {
        error "$voltage_path and $current_path have different frequencies"
    }
    set loop [measure::tian_loop_gain \
        [column $voltage v(vg) $voltage_path] [column $voltage i(VI) $voltage_path] \
        [column $current v(vg) $current_path] [column $current i(VI) $current_path]]
    return [list $freqs $loop]
}

# "vdd temp vref" lines after a "# ptat P trim T" line
proc read_trimmed {path} {
    set text [measure::read_text $path plots.tcl]
    set codes {}
    set curves [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^#\s*ptat\s+(\S+)\s+trim\s+(\S+)$} $line -> ptat trim]} {
            set codes [list [measure::check_code $ptat "\"$path\" line $line_number"] \
                            [measure::check_code $trim "\"$path\" line $line_number"]]
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "\"$path\" line $line_number is not vdd temp vref"
        }
        lassign [measure::check_numbers $fields "\"$path\" line $line_number"] vdd temp vref
        dict lappend curves [format %.2f $vdd] [list $temp $vref]
    }
    if {![llength $codes]} {
        error "\"$path\" names no PTAT and output code"
    }
    foreach vdd $::supplies {
        if {![dict exists $curves $vdd] || [llength [dict get $curves $vdd]] < 3} {
            error "\"$path\" has fewer than three temperatures at $vdd V"
        }
        measure::check_ascending [lmap point [dict get $curves $vdd] {lindex $point 0}] \
            "\"$path\" temperatures at $vdd V"
    }
    if {[dict size $curves] != [llength $::supplies]} {
        error "\"$path\" has supplies [dict keys $curves], wants $::supplies"
    }
    return [list $codes $curves]
}

# ------------------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------------------
# The terminal is noenhanced because a run name can hold underscores, which
# enhanced text would turn into subscripts.

proc quote {text} {
    return "'[string map {' ''} $text]'"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# columns of equal length into a whitespace table
proc write_data {name args} {
    set path [file join $::scratch $name.dat]
    set lines {}
    for {set index 0} {$index < [llength [lindex $args 0]]} {incr index} {
        lappend lines [join [lmap values $args {format %.8g [lindex $values $index]}] " "]
    }
    write_file $path [join $lines \n]\n
    return $path
}

proc header {name height} {
    return [join [list \
        "set terminal pngcairo size 900,$height font 'DejaVu Sans,10' noenhanced" \
        "set output [quote [file join $::output $name.png]]" \
        "set encoding utf8" \
        "set grid lc rgb '#d0d0d0'" \
        "set key box opaque" \
        "set label 99 [quote "From $::run_name"] at screen 0.01,0.015 left font ',8' tc rgb '#606060'"] \n]\n
}

# Scripts are only run once every plot has read its data, so that a missing
# file leaves the PNGs of an earlier run in place rather than half replaced.
proc queue {name commands} {
    set script [file join $::scratch $name.gp]
    write_file $script $commands
    lappend ::scripts $name $script
}

proc plot {name script} {
    set png [file join $::output $name.png]
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $png]} {
        error "gnuplot wrote no $png"
    }
    set size [file size $png]
    if {$size > $::size_limit} {
        error "$png is $size bytes, over $::size_limit"
    }
    puts [format "plots: %-22s %6.1f kB" doc/$name.png [expr {$size / 1000.0}]]
}

proc log_frequency_axis {} {
    return "set logscale x\nset format x '%.0s%c'\nset xlabel 'Frequency (Hz)'\n"
}

# ------------------------------------------------------------------------------
# VREF after trim
# ------------------------------------------------------------------------------

proc plot_trim {} {
    set series {}
    foreach {corner label supply} $::corners {
        lassign [read_trimmed [file join [run_folder trim $corner] trimmed.txt]] codes curves
        lassign $codes ptat trim
        foreach vdd $::supplies {
            set points [dict get $curves $vdd]
            set path [write_data trim_${corner}_$vdd \
                [lmap point $points {lindex $point 0}] \
                [lmap point $points {expr {1000 * [lindex $point 1]}}]]
            if {$vdd == $supply} {
                lappend series "[quote $path] using 1:2 with linespoints pt 7 ps 0.6 lw 2\
                    lc rgb [quote [dict get $::colours $corner]]\
                    title [quote "$label, PTAT $ptat, output $trim"]"
            } else {
                lappend series "[quote $path] using 1:2 with lines lw 0.8 dt 2\
                    lc rgb [quote [dict get $::colours $corner]] notitle"
            }
        }
    }
    set commands [header vref_trimmed 600]
    append commands \
        "set title 'VREF after trim, at the codes chosen at each corner' . \"\\n\" .\
            'solid at the corner supply, dashed at the other two of 1.62, 1.80 and 1.98 V'\n" \
        "set xlabel 'Temperature (°C)'\n" \
        "set ylabel 'VREF (mV)'\n" \
        "set xrange \[-40:125\]\n" \
        "set xtics 20\n" \
        "set key bottom center\n" \
        "set offsets 0, 0, 0, graph 0.3\n" \
        "set bmargin 5\n" \
        "plot [join $series ", \\\n     "]\n"
    queue vref_trimmed $commands
}

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

proc plot_wakeup {} {
    set name tt_027C_1v80_ptat_code_$::ptat
    lassign [read_run_table wakeup $name wakeup.txt] path table
    set times   [column $table time $path]
    set pd      [column $table v(pd) $path]
    set vref    [column $table v(vref) $path]
    set started [column $table v(started) $path]
    set ready   [column $table v(ready) $path]

    # edges at half the PD high level, which is the logic supply
    set half [expr {[lindex $pd 0] / 2.0}]
    set pd_fall [measure::rising_edge $times [lmap value $pd {expr {-$value}}] -$half]
    set ready_rise [measure::rising_edge $times $ready $half]
    set started_rise [measure::rising_edge $times $started $half]
    set wake [expr {1e6 * ($ready_rise - $pd_fall)}]
    set final [lindex $vref end]

    set us [lmap time $times {expr {1e6 * $time}}]
    set data [write_data wakeup $us [lmap value $vref {expr {1000 * $value}}] $pd $started $ready]
    set ready_us [expr {1e6 * $ready_rise}]
    set started_us [expr {1e6 * $started_rise}]

    set commands [header wakeup 720]
    append commands \
        "set multiplot layout 2,1 title [quote "Wake-up from power-down at tt, 27 C, 1.80 V, PTAT $::ptat, COUNT 8, 2 pF"]\n" \
        "set xrange \[[lindex $us 0]:[lindex $us end]\]\n" \
        "set lmargin 10\n" \
        "set rmargin 4\n" \
        "set arrow 1 from $ready_us, graph 0 to $ready_us, graph 1 nohead dt 2 lw 1.5 lc rgb '#c0392b'\n" \
        "set arrow 2 from $started_us, graph 0 to $started_us, graph 1 nohead dt 3 lw 1 lc rgb '#2a9d3c'\n" \
        "set format x ''\n" \
        "set ylabel 'VREF (mV)'\n" \
        "set key bottom right\n" \
        [format "set label 1 'READY rises at %.2f us, %.2f us after PD falls' at %.6g, graph 0.12 left offset 1,0 tc rgb '#c0392b'\n" \
            $ready_us $wake $ready_us] \
        [format "set label 2 'final VREF %.1f mV' at graph 0.98, graph 0.92 right\n" [expr {1000 * $final}]] \
        "plot [quote $data] using 1:2 with lines lw 2 lc rgb '#1f4e9c' title 'VREF'\n" \
        "unset label 1\n" \
        "unset label 2\n" \
        "set format x '%g'\n" \
        "set xlabel 'Time (us)'\n" \
        "set ylabel 'Logic level (V)'\n" \
        "set yrange \[-0.1:[expr {2.0 * $half + 0.3}]\]\n" \
        "set key top right horizontal\n" \
        "set bmargin 4\n" \
        "plot [quote $data] using 1:3 with lines lw 1.5 lc rgb '#606060' title 'PD', \\\n" \
        "     [quote $data] using 1:4 with lines lw 1.5 lc rgb '#2a9d3c' title 'STARTED', \\\n" \
        "     [quote $data] using 1:5 with lines lw 2 lc rgb '#c0392b' title 'READY'\n" \
        "unset multiplot\n"
    queue wakeup $commands
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

proc plot_loop {} {
    set magnitude_series {}
    set phase_series {}
    foreach {corner label supply} $::corners {
        lassign [loop_gain ${corner}_ptat_code_$::ptat] freqs loop
        set result [measure::phase_margin $freqs $loop]
        set crossover [dict get $result crossover]
        set margin [dict get $result margin]
        set path [write_data loop_$corner $freqs [measure::magnitude_db $loop] [measure::phase_deg $loop]]
        set colour [quote [dict get $::colours $corner]]
        lappend magnitude_series "[quote $path] using 1:2 with lines lw 2 lc rgb $colour\
            title [quote [format "%s: crossover %.0f kHz, margin %.1f°" $label [expr {$crossover / 1e3}] $margin]]"
        lappend phase_series "[quote $path] using 1:3 with lines lw 2 lc rgb $colour notitle"
        set mark [write_data loop_mark_$corner [list $crossover] [list 0] \
            [list [expr {$margin - 180}]]]
        lappend magnitude_series "[quote $mark] using 1:2 with points pt 6 ps 1.5 lc rgb $colour notitle"
        lappend phase_series "[quote $mark] using 1:3 with points pt 6 ps 1.5 lc rgb $colour notitle"
    }
    set title "OTA loop gain at PTAT $::ptat, circles at the crossover"
    set commands [header loop 760]
    append commands \
        "set multiplot layout 2,1 title [quote $title]\n" \
        [log_frequency_axis] \
        "set lmargin 10\n" \
        "set rmargin 4\n" \
        "unset xlabel\n" \
        "set format x ''\n" \
        "set ylabel 'Loop gain (dB)'\n" \
        "set key bottom left Left reverse\n" \
        "set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lw 1 lc rgb '#000000'\n" \
        "plot [join $magnitude_series ", \\\n     "]\n" \
        "unset arrow 1\n" \
        "unset key\n" \
        "set format x '%.0s%c'\n" \
        "set xlabel 'Frequency (Hz)'\n" \
        "set ylabel 'Loop phase (°)'\n" \
        "set bmargin 4\n" \
        "set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead lw 1 lc rgb '#000000'\n" \
        "plot [join $phase_series ", \\\n     "]\n" \
        "unset multiplot\n"
    queue loop $commands
}

# ------------------------------------------------------------------------------
# Supply rejection and noise
# ------------------------------------------------------------------------------

# one curve a corner of a column against frequency, through transform, in the
# dash type and with the title suffix of one mode
proc frequency_series {bench suffix file name transform {dash 1} {mode ""}} {
    set series {}
    foreach {corner label supply} $::corners {
        lassign [read_run_table $bench $corner$suffix $file] path table
        set freqs [column $table frequency $path]
        set values [apply $transform [column $table $name $path]]
        set data [write_data ${bench}_[file rootname $file]_$corner $freqs $values]
        lappend series "[quote $data] using 1:2 with lines lw 2 dt $dash\
            lc rgb [quote [dict get $::colours $corner]] title [quote "$label$mode"]"
    }
    return $series
}

# rejection in dB is minus the gain from VDD to VREF
proc plot_psrr {} {
    set rejection {{values} {
        lmap gain [measure::magnitude_db $values] {expr {-$gain}}
    }}
    set series [concat \
        [frequency_series psrr _ptat_code_$::ptat supply_ripple.txt v(vref) $rejection 1 ", filtered"] \
        [frequency_series psrr _ptat_code_$::ptat supply_ripple_wideband.txt v(vref) $rejection 2 ", wide-band"]]
    set commands [header psrr 560]
    append commands \
        "set title 'Supply rejection at VREF, PTAT $::ptat, 2 pF load'\n" \
        [log_frequency_axis] \
        "set ylabel 'PSRR (dB)'\n" \
        "set key top left\n" \
        "set bmargin 5\n" \
        "plot [join $series ", \\\n     "]\n"
    queue psrr $commands
}

proc plot_noise {} {
    set density {{values} {
        lmap value $values {expr {1e9 * $value}}
    }}
    set series [concat \
        [frequency_series noise "" noise_density.txt onoise_spectrum $density 1 ", filtered"] \
        [frequency_series noise "" noise_density_wideband.txt onoise_spectrum $density 2 ", wide-band"]]
    set commands [header noise 560]
    append commands \
        "set title 'Output noise density at VREF, both modes'\n" \
        [log_frequency_axis] \
        "set logscale y\n" \
        "set ylabel 'Noise density (nV/√Hz)'\n" \
        "set key bottom left\n" \
        "set bmargin 5\n" \
        "plot [join $series ", \\\n     "]\n"
    queue noise $commands
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

puts "plots.tcl: datasheet plots from the sign-off run \"$run_name\" in $spec"
if {![file isdirectory $spec]} {
    fail "no spec folder $spec"
}
file delete -force $scratch
file mkdir $scratch

set scripts {}
if {[catch {
    plot_trim
    plot_wakeup
    plot_loop
    plot_psrr
    plot_noise
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    foreach {name script} $scripts {
        plot $name $script
    }
} message]} {
    fail $message
}
