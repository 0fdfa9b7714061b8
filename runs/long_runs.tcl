# ------------------------------------------------------------------------------
# long_runs.tcl -- Long verification runs of Corvane, outside CI
# ------------------------------------------------------------------------------
# tclsh runs/long_runs.tcl TARGET [NAME=VALUE ...], from the project's root

set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl cases.tcl]

set settings [dict create \
    jobs         2 \
    signoff      signoff \
    ota_input    {XOTA TAPB} \
    second_stage {corvane_ota w XM10} \
    sigmas       3 \
    offset_mv    "" \
    factor       1 \
    samples      300]

set targets {startup_offsets crossings trimlines slew count mismatch_sources}
set arguments [lassign $argv target]
if {$target ni $targets} {
    puts stderr "usage: long_runs.tcl [join $targets |] \[NAME=VALUE ...\]"
    exit 2
}
foreach argument $arguments {
    if {![regexp {^([a-z_]+)=(.*)$} $argument -> name value] || ![dict exists $settings $name]} {
        puts stderr "long_runs.tcl: unknown setting \"$argument\""
        exit 2
    }
    dict set settings $name $value
}
if {![file isfile [file join $root signoff corvane.toml]]} {
    puts stderr "long_runs.tcl: run from the project's root"
    exit 2
}

set runs      [file join $root build runs]
set sequencer build/seq/corvane_seq_cosim.vvp
set failures  {}

proc setting {name} {
    return [dict get $::settings $name]
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

proc report {line} {
    puts $line
    puts $::summary $line
    flush stdout
}

proc fail {line} {
    lappend ::failures $line
    report "FAIL $line"
}

proc open_summary {name} {
    global runs summary
    file mkdir $runs
    set summary [open [file join $runs $name.summary] w]
    report "$name on commit [commit], [clock format [clock seconds] -format {%Y-%m-%d %H:%M}]"
}

proc commit {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} hash]} {
        return unknown
    }
    if {![catch {exec git -C $::root status --porcelain -- design benches signoff tcl runs} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

proc close_summary {name start} {
    global failures summary
    report [format "%s took %.1f min" $name [expr {([clock seconds] - $start) / 60.0}]]
    if {[llength $failures]} {
        report "$name: [llength $failures] failures"
    } else {
        report "$name: no failures"
    }
    close $summary
    exit [expr {[llength $failures] ? 1 : 0}]
}

# ------------------------------------------------------------------------------
# signoff sim
# ------------------------------------------------------------------------------
# signoff exits 1 when a row is missed, which a long run reports instead of
# stopping. Anything else, or a log that does not end its run, stops the run.

proc signoff_sim {folder log arguments} {
    set command [list [setting signoff] sim {*}$arguments -j [setting jobs]]
    file mkdir [file dirname $log]
    set start [pwd]
    cd $folder
    set status [catch {exec {*}$command > $log 2>@1} message options]
    cd $start
    set text [cases::read_file $log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "signoff sim failed ($message), see $log"
        }
    }
    if {[regexp -line {^SIGNOFF (ERROR|FAIL).*$} $text line]} {
        error "signoff sim: $line, see $log"
    }
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "signoff sim did not finish, see $log"
    }
    return $text
}

# figures of every run, failed runs reported
proc bench_runs {text bench expected} {
    foreach line [cases::failed_runs $text $bench] {
        fail $line
    }
    set runs [cases::figures $text $bench]
    set count [expr {[llength $runs] / 2 + [llength [cases::failed_runs $text $bench]]}]
    if {$count != $expected} {
        error "$bench: $count runs in the log, $expected expected"
    }
    return $runs
}

# A row that the limits hold at named corners alone is judged by signoff sim
# at whatever corner is given, so it is set aside when none of its corners ran.
proc missed_rows {text corners} {
    set limits [cases::read_file [file join $::root signoff corvane.limits.toml]]
    set named [cases::row_corners $limits]
    set met 0
    foreach line [cases::rows $text] {
        if {![regexp {^row (\S+),} $line -> row]} {
            error "garbled row line \"$line\""
        }
        if {[dict exists $named $row]} {
            set own [dict get $named $row]
            set judged 0
            foreach corner $corners {
                if {$corner in $own} {
                    set judged 1
                }
            }
            if {!$judged} {
                report "row $row is held at [join $own {, }] alone, not judged here"
                continue
            }
        }
        if {[string match "*, met *" $line]} {
            incr met
        } else {
            fail $line
        }
    }
    return $met
}

# A case copy needs the sequencer and every layout that the sign-off
# configuration names, because build/ is not copied.
proc built_files {} {
    global root sequencer
    set text [cases::read_file [file join $root signoff corvane.toml]]
    set files [list $sequencer]
    foreach {- layout} [regexp -all -inline -line {^layout\s*=\s*"([^"]+)"} $text] {
        lappend files $layout
    }
    return $files
}

proc range {low high} {
    set values {}
    for {set value $low} {$value <= $high} {incr value} {
        lappend values $value
    }
    return [join $values ,]
}

# ------------------------------------------------------------------------------
# Start-up with a forced OTA offset
# ------------------------------------------------------------------------------

proc offset_sigma {folder} {
    global root
    set corners {tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98}
    set text [signoff_sim $root [file join $folder mismatch.log] [list \
        signoff/corvane.toml mismatch --corner [join $corners ,] \
        --out [file join $folder mismatch]]]
    set worst 0.0
    foreach {label values} [bench_runs $text mismatch [llength $corners]] {
        set sigma [cases::sigma $values tap_offset_mv "mismatch $label"]
        report [format "tap offset sigma %.3f mV at %s" $sigma $label]
        set worst [expr {max($worst, $sigma)}]
    }
    return $worst
}

# The cases of each start-up bench are read from its command line in the
# configuration, so that the check follows any change to them.
proc startup_cases {bench} {
    set text [cases::read_file [file join $::root signoff corvane.toml]]
    set pattern "name *= *\"$bench\"\n\\s*command *= *\"tclsh benches/startup.tcl (\[^\"\]+)\""
    if {![regexp $pattern $text -> names] || ![llength $names]} {
        error "signoff/corvane.toml holds no start-up cases for bench $bench"
    }
    return $names
}

proc run_parameter {run name} {
    set text [cases::read_file [file join $run header.spice]]
    set values [regexp -all -inline -line "^\\.param $name=(\\S+)\$" $text]
    if {![llength $values]} {
        error "$run: no parameter $name in header.spice"
    }
    return [lindex $values end]
}

proc check_startup_run {corner run names} {
    set label [format "%s PTAT %g offset %+.3f mV" \
        $corner [run_parameter $run ptat_code] \
        [expr {1000 * [run_parameter $run ota_offset]}]]
    # a run whose command stopped has no case lines and is already failed
    set log [file join $run command.log]
    if {![file isfile $log]} {
        report "$label: no result"
        return
    }
    set text [cases::read_file $log]
    set cases [regexp -all -inline -line \
        {^(\w+): settled (\S+) us, READY early (\S+) us, peak (\S+) V, STARTED rose (\d+) times$} $text]
    if {[llength $cases] / 6 != [llength $names]} {
        fail "$label: [expr {[llength $cases] / 6}] of [llength $names] cases in command.log"
        return
    }

    set worst 0.0
    set worst_case ""
    set peak 0.0
    set low {}
    set early {}
    set again {}
    foreach {- name settle ready case_peak rises} $cases {
        set settle [measure::check_number $settle "$label $name settling"]
        set ready [measure::check_number $ready "$label $name READY early"]
        set peak [expr {max($peak, [measure::check_number $case_peak "$label $name peak"])}]
        if {$ready > 0} {
            lappend early $name
        }
        if {$rises > 1} {
            lappend again $name
        }
        if {$settle > $worst} {
            set worst $settle
            set worst_case $name
        }
        set table [measure::read_table [file join $run $name $name.txt]]
        foreach vector {v(started) v(vdd)} {
            if {![dict exists $table $vector]} {
                error "$run: no $vector in $name.txt"
            }
        }
        if {[lindex [dict get $table v(started)] end] < 0.5 * [lindex [dict get $table v(vdd)] end]} {
            lappend low $name
        }
    }
    report [format "%-40s settled by %6.2f us (%s), VREF peak %.3f V" $label $worst $worst_case $peak]
    if {[llength $early]} {
        fail "$label: READY early in [join $early {, }]"
    }
    if {[llength $low]} {
        fail "$label: STARTED low at the end of [join $low {, }]"
    }
    if {[llength $again]} {
        fail "$label: STARTED rose more than once in [join $again {, }]"
    }
}

proc target_startup_offsets {} {
    global root runs sequencer
    set start [clock seconds]
    open_summary startup_offsets
    set folder [file join $runs startup_offsets]
    file delete -force $folder

    if {[setting offset_mv] eq ""} {
        set sigma [offset_sigma $folder]
        set offset [expr {[setting sigmas] * $sigma}]
        report [format "offset used %.3f mV, %g times the worst sigma" $offset [setting sigmas]]
    } else {
        set offset [measure::check_number [setting offset_mv] offset_mv]
        report [format "offset used %.3f mV, as given" $offset]
    }
    set volts [format %.6g [expr {$offset / 1000.0}]]

    # copy with the offset source
    lassign [setting ota_input] instance net
    set case [cases::copy_tree $root [file join $root build cases startup_offsets] [built_files]]
    set netlist [file join $case design corvane.spice]
    cases::write_file $netlist [cases::insert_offset [cases::read_file $netlist] $instance $net ota_offset]

    foreach {corner temp} {ss_n40C_1v62 -40 ff_125C_1v98 125} {
        set out [file join $folder $corner]
        set text [signoff_sim $case $out.log [list signoff/corvane.toml startup creep brownout \
            --corner $corner --at temp=$temp --at ptat_code=0,15 \
            --at ota_offset=-$volts,$volts --out $out]]
        foreach bench {startup creep brownout} {
            bench_runs $text $bench 4
            set folders [lsort [glob -nocomplain -type d -directory [file join $out spec $bench] *]]
            if {[llength $folders] != 4} {
                error "$bench at $corner: [llength $folders] run folders, 4 expected"
            }
            foreach run $folders {
                check_startup_run $corner $run [startup_cases $bench]
            }
        }
        report "[missed_rows $text [list $corner]] row results met at $corner"
    }
    close_summary startup_offsets $start
}

# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------

set crossing_corners {
    ff_125C_1v62 ss_n40C_1v62_rlow ss_125C_1v62_rlow
    ff_n40C_1v98_rhigh ff_125C_1v98_rhigh ss_n40C_1v98
}

proc target_crossings {} {
    global root runs crossing_corners
    set start [clock seconds]
    open_summary crossings
    set folder [file join $runs crossings]
    file delete -force $folder

    set text [signoff_sim $root [file join $folder crossings.log] [list \
        runs/long.toml wakeup loop powerdown --corner [join $crossing_corners ,] \
        --out [file join $folder signoff]]]
    set expected [expr {3 * [llength $crossing_corners]}]
    foreach {bench figures} {wakeup {wake_us started_us vref_v} loop {pm_deg crossover_khz} powerdown {ipd_ua}} {
        foreach {label values} [bench_runs $text $bench $expected] {
            set line [format "%-10s %-42s" $bench $label]
            foreach name $figures {
                set shown [lmap value [cases::range $values $name "$bench $label"] {format %.4g $value}]
                append line "  $name [join $shown ..]"
            }
            report $line
        }
    }
    set met [missed_rows $text $crossing_corners]
    report "$met row results met"
    close_summary crossings $start
}

# ------------------------------------------------------------------------------
# Line regulation at the extreme codes
# ------------------------------------------------------------------------------

proc target_trimlines {} {
    global root runs
    set start [clock seconds]
    open_summary trimlines
    set folder [file join $runs trimlines]
    file delete -force $folder

    set text [signoff_sim $root [file join $folder trimlines.log] [list \
        runs/long.toml trimline --corner ss_n40C_1v62,ff_125C_1v98 \
        --at ptat_code=0,15 --at trim_code=0,7 --out [file join $folder signoff]]]
    foreach {label values} [bench_runs $text trimline 8] {
        set what "trimline $label"
        set line [cases::figure $values line_mv $what]
        set started [cases::figure $values started_v $what]
        report [format "%-48s line %.3f mV  VREF %.4f to %.4f V  drift %.1f uV" $label $line \
            [cases::figure $values vref_1v62_v $what] [cases::figure $values vref_1v98_v $what] \
            [cases::figure $values drift_uv $what]]
        if {$started < 0.9 * 1.98} {
            fail "$label: STARTED at $started V, not started"
        }
    }
    close_summary trimlines $start
}

# ------------------------------------------------------------------------------
# Wake-up with the second-stage current scaled
# ------------------------------------------------------------------------------

proc target_slew {} {
    global root runs sequencer
    set factor [measure::check_number [setting factor] factor]
    set name [expr {$factor < 1 ? "slowslew" : "fastslew"}]
    set start [clock seconds]
    open_summary $name
    set folder [file join $runs $name]
    file delete -force $folder

    set devices [lassign [setting second_stage] cell parameter]
    set case [cases::copy_tree $root [file join $root build cases $name] [built_files]]
    set netlist [file join $case design $cell.spice]
    cases::write_file $netlist [cases::scale_devices [cases::read_file $netlist] $parameter $factor $devices]
    # The edit is on the schematic, so the copy must not simulate the drawn cell.
    set config [file join $case signoff corvane.toml]
    set pattern "\\\[\\\[cell\\\]\\\]\\s*\\nname\\s*=\\s*\"$cell\"\\s*\\n(?:\\w+\\s*=\\s*\"\[^\"\]*\"\\s*\\n)*"
    set text [cases::read_file $config]
    if {[regsub -- $pattern $text "" text]} {
        cases::write_file $config $text
        report "$cell: simulated as its schematic in this run"
    }

    set lines [split [cases::read_file $netlist] \n]
    foreach device $devices {
        lassign [cases::find_statement $lines $device] first last
        report "$cell: [string trim [cases::join_words [cases::statement_words $lines $first $last]]]"
    }

    set text [signoff_sim $case [file join $folder $name.log] [list \
        signoff/corvane.toml wakeup --corner ss_n40C_1v62 --out [file join $folder signoff]]]
    foreach {label values} [bench_runs $text wakeup 3] {
        set what "wakeup $label"
        report [format "%-36s wake %.2f us  STARTED %.2f us  VREF %.4f V  peak %.3f V" $label \
            [cases::figure $values wake_us $what] [cases::figure $values started_us $what] \
            [cases::figure $values vref_v $what] [cases::figure $values vref_peak_v $what]]
    }
    report "[missed_rows $text ss_n40C_1v62] row results met"
    close_summary $name $start
}

# ------------------------------------------------------------------------------
# Least safe COUNT
# ------------------------------------------------------------------------------

proc target_count {} {
    global root runs
    set start [clock seconds]
    open_summary count
    set folder [file join $runs count]
    file delete -force $folder

    set corners {ss_n40C_1v62 ff_125C_1v98}
    set ptats {0 8 15}
    set counts [split [range 0 15] ,]
    set modes {0 1}
    set text [signoff_sim $root [file join $folder count.log] [list \
        runs/long.toml count --corner [join $corners ,] --at ptat_code=[join $ptats ,] \
        --at count_code=[join $counts ,] --at lownoise=[join $modes ,] --out [file join $folder signoff]]]
    set runs_found [bench_runs $text count \
        [expr {[llength $corners] * [llength $ptats] * [llength $counts] * [llength $modes]}]]

    set errors [dict create]
    foreach {label values} $runs_found {
        set parts [cases::label_parts $label]
        set key [list [dict get $parts corner] [expr {int([dict get $parts lownoise])}] \
            [expr {int([dict get $parts ptat_code])}]]
        dict lappend errors $key [expr {int([dict get $parts count_code])}] \
            [cases::figure $values after_ready_pct "count $label"]
    }
    foreach corner $corners {
        foreach mode $modes {
            set name [expr {$mode ? "LOWNOISE high" : "LOWNOISE low"}]
            set worst 0
            foreach ptat $ptats {
                set pairs [lsort -integer -index 0 -stride 2 [dict get $errors [list $corner $mode $ptat]]]
                set line [format "%-14s %-13s PTAT %2d" $corner $name $ptat]
                foreach {code error} [lrange $pairs 0 3] {
                    append line [format "  COUNT %d %s (%.2f %%)" $code [expr {$error <= 0.5 ? "settled" : "not settled"}] $error]
                }
                if {[catch {measure::least_settled [dict keys $pairs] [dict values $pairs] 0.5} least]} {
                    fail "$corner $name PTAT $ptat: $least"
                    continue
                }
                report "$line  least COUNT $least"
                set worst [expr {max($worst, $least)}]
            }
            report "$corner $name: least safe COUNT $worst"
        }
    }
    close_summary count $start
}

# ------------------------------------------------------------------------------
# Mismatch of each block
# ------------------------------------------------------------------------------
# Every run here is on the schematic, because a leaf's mismatch is switched off
# in its netlist and the drawn cells would be extracted from their layout.

proc schematic_copy {name} {
    global root
    set case [cases::copy_tree $root [file join $root build cases $name] [built_files]]
    set config [file join $case signoff corvane.toml]
    set pattern {\[\[cell\]\]\s*\nname\s*=\s*"[^"]*"\s*\n(?:\w+\s*=\s*"[^"]*"\s*\n)*}
    set text [cases::read_file $config]
    regsub -all -- $pattern $text "" text
    if {[regexp {\[\[cell\]\]} $text]} {
        error "schematic_copy: a \[\[cell\]\] entry of $config was not removed"
    }
    cases::write_file $config $text
    return $case
}

proc mismatch_sigmas {case folder name corners} {
    set text [signoff_sim $case [file join $folder $name.log] [list \
        signoff/corvane.toml mismatch --corner [join $corners ,] \
        --samples [setting samples] --out [file join $folder $name]]]
    set result [dict create]
    foreach {label values} [bench_runs $text mismatch [llength $corners]] {
        # signoff prints one number when every sample gave the same value
        if {[dict exists $values vref_mv] && [string is double -strict [dict get $values vref_mv]]} {
            report "$label $name: every sample gave VREF [dict get $values vref_mv] mV"
            dict set result [lindex $label 0] 0.0
        } else {
            dict set result [lindex $label 0] [cases::sigma $values vref_mv "mismatch $name $label"]
        }
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "mismatch $name: no sigma at $corner"
        }
    }
    return $result
}

# source name, leaf, devices of the leaf that keep their mismatch
set mismatch_sources {
    mirrors           corvane_core    {XMP*}
    pair              corvane_core    {XMN*}
    r0_and_switches   corvane_core    {XR0* XMS*}
    r1_strings        corvane_core    {XR1*}
    r2_and_taps       corvane_core    {XR2* XMT* XMU* XMV* XMIN* XMIP*}
    ota               corvane_ota     {*}
    startup           corvane_startup {*}
    power_down        corvane_pd      {*}
}

# Each device of a leaf must belong to exactly one source.
proc check_sources {case} {
    global mismatch_sources
    set leaves [lsort -unique [lmap {- leaf -} $mismatch_sources {set leaf}]]
    foreach leaf $leaves {
        set text [cases::read_file [file join $case design $leaf.spice]]
        foreach line [split $text \n] {
            set name [lindex [regexp -inline -all {\S+} $line] 0]
            if {![string match -nocase x* $name]} {
                continue
            }
            set owners {}
            foreach {source owner patterns} $mismatch_sources {
                if {$owner eq $leaf && [llength [lmap pattern $patterns {
                        expr {[string match $pattern $name] ? 1 : [continue]}}]]} {
                    lappend owners $source
                }
            }
            if {[llength $owners] != 1} {
                error "mismatch sources: $leaf $name belongs to [llength $owners] sources ($owners)"
            }
        }
    }
    return $leaves
}

proc target_mismatch_sources {} {
    global root runs mismatch_sources
    set start [clock seconds]
    open_summary mismatch_sources
    set folder [file join $runs mismatch_sources]
    file delete -force $folder

    set corners {tt_027C_1v80 ss_n40C_1v62}
    report "[setting samples] samples a run, VREF at PTAT 8 and output code 4, schematic"

    set case [schematic_copy mismatch_whole]
    set leaves [check_sources $case]
    set whole [mismatch_sigmas $case $folder whole $corners]
    foreach corner $corners {
        report [format "%-14s whole macro      sigma %.3f mV" $corner [dict get $whole $corner]]
    }

    set squares [dict create]
    foreach corner $corners {
        dict set squares $corner 0.0
    }
    foreach {source leaf patterns} $mismatch_sources {
        set case [schematic_copy mismatch_$source]
        foreach other $leaves {
            set netlist [file join $case design $other.spice]
            if {$other ne $leaf} {
                cases::write_file $netlist [cases::quiet_mismatch [cases::read_file $netlist]]
            } elseif {$patterns ne "*"} {
                set text [cases::quiet_devices [cases::read_file $netlist] $patterns]
                cases::write_file $netlist "$text\n[cases::quiet_wrappers]\n"
            }
        }
        set sigmas [mismatch_sigmas $case $folder $source $corners]
        foreach corner $corners {
            set sigma [dict get $sigmas $corner]
            dict set squares $corner [expr {[dict get $squares $corner] + $sigma * $sigma}]
            report [format "%-14s %-16s sigma %.3f mV, %5.1f %% of the whole in power" $corner $source $sigma \
                [expr {100.0 * $sigma * $sigma / pow([dict get $whole $corner], 2)}]]
        }
    }
    foreach corner $corners {
        report [format "%-14s root sum of squares of the sources %.3f mV against %.3f mV for the whole" $corner \
            [expr {sqrt([dict get $squares $corner])}] [dict get $whole $corner]]
    }
    close_summary mismatch_sources $start
}

target_$target
