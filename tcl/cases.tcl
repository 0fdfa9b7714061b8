# ------------------------------------------------------------------------------
# cases.tcl -- Tree copies, netlist edits and signoff output for long runs
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval cases {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Tree copies
# ------------------------------------------------------------------------------
# A case is a copy of the project under build/cases, so that an edited netlist
# never reaches the product. The target is emptied first, which is why it must
# lie under build/cases of the root.

proc cases::copy_tree {root target {extras {}}} {
    set root [file normalize $root]
    set target [file normalize $target]
    set cases_folder [file join $root build cases]
    if {[string first $cases_folder/ $target] != 0} {
        error "copy_tree: target \"$target\" is not under $cases_folder"
    }
    if {![file isfile [file join $root Makefile]]} {
        error "copy_tree: \"$root\" holds no Makefile, not a project root"
    }

    file delete -force $target
    file mkdir $target
    foreach entry [glob -nocomplain -tails -directory $root * .ci] {
        if {$entry in {build .git}} {
            continue
        }
        file copy [file join $root $entry] [file join $target $entry]
    }

    # built files the benches need, such as the sequencer
    foreach extra $extras {
        set source [file join $root $extra]
        if {![file isfile $source]} {
            error "copy_tree: \"$source\" is missing, build it first"
        }
        file mkdir [file dirname [file join $target $extra]]
        file copy $source [file join $target $extra]
    }
    return $target
}

proc cases::read_file {path} {
    measure::read_text $path cases
}

proc cases::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# ------------------------------------------------------------------------------
# SPICE statements
# ------------------------------------------------------------------------------
# A statement is its first line and the + lines after it. Names are matched
# without regard to case, as ngspice does, and must occur exactly once in the
# text, so that an edit never lands on a namesake in another subcircuit.

proc cases::find_statement {lines name} {
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -inline -all {\S+} [lindex $lines $index]]
        if {[llength $words] && [string equal -nocase [lindex $words 0] $name]} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        error "no statement $name in the netlist"
    }
    if {[llength $found] > 1} {
        error "statement $name occurs [llength $found] times in the netlist"
    }

    set first [lindex $found 0]
    set last $first
    while {$last + 1 < [llength $lines] && [string match +* [string trimleft [lindex $lines $last+1]]]} {
        incr last
    }
    return [list $first $last]
}

# words of a statement, + marks dropped
proc cases::statement_words {lines first last} {
    set words {}
    foreach line [lrange $lines $first $last] {
        foreach word [regexp -inline -all {\S+} $line] {
            if {$word ne "+"} {
                lappend words [string trimleft $word +]
            }
        }
    }
    return $words
}

proc cases::join_words {words} {
    return [join $words " "]
}

# ------------------------------------------------------------------------------
# Offset source in series with one instance pin
# ------------------------------------------------------------------------------
# The net is cut at the instance alone: the instance gets NET_OFS, and
# VOFS NET_OFS NET {PARAMETER} puts the pin PARAMETER volts above the net.

proc cases::insert_offset {text instance net parameter} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $parameter]} {
        error "insert_offset: \"$parameter\" is not a parameter name"
    }
    set lines [split $text \n]
    lassign [find_statement $lines $instance] first last
    set words [statement_words $lines $first $last]

    # nodes run up to the subcircuit name, which is followed by parameters only
    set end [llength $words]
    while {$end > 1 && [string first = [lindex $words $end-1]] >= 0} {
        incr end -1
    }
    set positions {}
    for {set index 1} {$index < $end - 1} {incr index} {
        if {[string equal -nocase [lindex $words $index] $net]} {
            lappend positions $index
        }
    }
    if {[llength $positions] != 1} {
        error "insert_offset: $instance has [llength $positions] pins on $net, needs exactly one"
    }

    set node ${net}_OFS
    if {[regexp -nocase "(^|\\s)[string map {. \\.} $node](\\s|$)" $text]} {
        error "insert_offset: node $node is already in the netlist"
    }
    lset words [lindex $positions 0] $node
    set statement [list [join_words $words] "VOFS $node $net \{$parameter\}"]
    set lines [lreplace $lines $first $last {*}$statement]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Device scaling
# ------------------------------------------------------------------------------
# Scaling w keeps the finger count, so the drain and source areas scale with
# it and each perimeter grows by twice the change in width. Any other
# parameter is scaled alone.

proc cases::format_value {value} {
    return [format %.6g $value]
}

proc cases::device_parameter {words device name} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.*)\$" $word -> value]} {
            if {![string is double -strict $value]} {
                error "scale_devices: $device has $name=$value, not a plain number"
            }
            return $value
        }
    }
    error "scale_devices: $device has no parameter $name"
}

proc cases::set_parameter {words name value} {
    set result {}
    foreach word $words {
        if {[regexp -nocase "^${name}=" $word]} {
            set word $name=[format_value $value]
        }
        lappend result $word
    }
    return $result
}

proc cases::scale_devices {text parameter factor devices} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "scale_devices: factor \"$factor\" is not a positive number"
    }
    if {![llength $devices]} {
        error "scale_devices: no devices named"
    }
    set lines [split $text \n]
    foreach device $devices {
        lassign [find_statement $lines $device] first last
        set words [statement_words $lines $first $last]
        set old [device_parameter $words $device $parameter]
        set new [expr {$old * $factor}]
        if {[string equal -nocase $parameter w]} {
            set values [dict create]
            foreach name {ad as pd ps} {
                dict set values $name [device_parameter $words $device $name]
            }
            foreach name {ad as} {
                set words [set_parameter $words $name [expr {[dict get $values $name] * $factor}]]
            }
            foreach name {pd ps} {
                set words [set_parameter $words $name [expr {[dict get $values $name] + 2 * ($new - $old)}]]
            }
        }
        set words [set_parameter $words $parameter $new]
        set lines [lreplace $lines $first $last [join_words $words]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# signoff sim output
# ------------------------------------------------------------------------------
# A run prints "BENCH CASE: name=value, ..." with CASE the corner and any --at
# values. With samples, each value reads "low..high(sigma S)".

# ------------------------------------------------------------------------------
# Mismatch of one block alone
# ------------------------------------------------------------------------------
# The kit scales every device's mismatch by the parameter mismatch_factor, and
# ngspice looks a parameter up from the subcircuit that places the device
# first, so setting it to zero inside a leaf removes that leaf's mismatch and
# leaves the rest.

proc cases::quiet_mismatch {text} {
    set lines [split $text \n]
    lassign [find_statement $lines .subckt] first last
    if {[regexp -line -nocase {^\s*\.param\s+mismatch_factor\y} $text]} {
        error "quiet_mismatch: the netlist sets mismatch_factor already"
    }
    set lines [linsert $lines [expr {$last + 1}] ".param mismatch_factor=0"]
    return [join $lines \n]
}

# Within one leaf, the devices outside a group are moved onto wrappers of the
# kit's devices that set the parameter to zero. signoff wants every
# subcircuit that a leaf places in the leaf's own file, so the wrappers are
# appended to it.
namespace eval cases {
    variable quiet_models {
        sky130_fd_pr__nfet_01v8   {d g s b} {w l nf ad as pd ps}
        sky130_fd_pr__pfet_01v8   {d g s b} {w l nf ad as pd ps}
        sky130_fd_pr__res_high_po {p n b}   {w l}
    }
}

proc cases::quiet_devices {text keep} {
    variable quiet_models
    if {![llength $keep]} {
        error "quiet_devices: no devices to keep"
    }
    set matched [dict create]
    set result {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set name [lindex $words 0]
        if {[string match -nocase x* $name]} {
            set kept 0
            foreach pattern $keep {
                if {[string match $pattern $name]} {
                    set kept 1
                    dict set matched $pattern 1
                }
            }
            if {!$kept} {
                set model [lsearch -inline -glob $words sky130_fd_pr__*]
                if {$model eq ""} {
                    error "quiet_devices: $name names no kit device on its first line"
                }
                if {$model ni [lmap {known - -} $quiet_models {set known}]} {
                    error "quiet_devices: $name is a $model, which has no quiet wrapper"
                }
                set line [regsub -- "\\m$model\\M" $line [string map {sky130_fd_pr__ quiet_} $model]]
            }
        }
        lappend result $line
    }
    foreach pattern $keep {
        if {![dict exists $matched $pattern]} {
            error "quiet_devices: no device matches $pattern"
        }
    }
    return [join $result \n]
}

proc cases::quiet_wrappers {} {
    variable quiet_models
    set lines {}
    foreach {model pins parameters} $quiet_models {
        set defaults [lmap parameter $parameters {expr {$parameter in {w l nf} ? "$parameter=1" : "$parameter=0"}}]
        set values [lmap parameter $parameters {format "%s={%s}" $parameter $parameter}]
        lappend lines \
            ".subckt [string map {sky130_fd_pr__ quiet_} $model] $pins $defaults" \
            ".param mismatch_factor=0" \
            "XQ $pins $model $values" \
            ".ends"
    }
    return [join $lines \n]
}

proc cases::bench_lines {text bench} {
    return [regexp -all -inline -line "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $text]
}

proc cases::figures {text bench} {
    set result {}
    foreach {line label list} [bench_lines $text $bench] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=} $list]} {
            continue
        }
        set values [dict create]
        foreach item [split $list ,] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S.*)$} $item -> name value]} {
                error "figures: garbled item \"$item\" in \"$line\""
            }
            dict set values $name $value
        }
        lappend result $label $values
    }
    if {![llength $result]} {
        error "figures: no figures of bench $bench"
    }
    return $result
}

# runs that printed a message in place of figures
proc cases::failed_runs {text bench} {
    set result {}
    foreach {line label list} [bench_lines $text $bench] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=} $list]} {
            lappend result $line
        }
    }
    return $result
}

# "CORNER name=value ..." as a dictionary with the corner under "corner"
proc cases::label_parts {label} {
    set words [regexp -inline -all {\S+} $label]
    if {![llength $words] || [string first = [lindex $words 0]] >= 0} {
        error "label_parts: no corner in \"$label\""
    }
    set parts [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "label_parts: garbled \"$word\" in \"$label\""
        }
        dict set parts $name $value
    }
    return $parts
}

proc cases::figure {values name what} {
    variable number
    if {![dict exists $values $name]} {
        error "$what: no figure $name"
    }
    set value [dict get $values $name]
    if {![regexp "^$number\$" $value]} {
        error "$what: $name is not a number: \"$value\""
    }
    return [scan $value %g]
}

# one value, or the least and greatest of several that a run printed
proc cases::range {values name what} {
    variable number
    if {![dict exists $values $name]} {
        error "$what: no figure $name"
    }
    set value [dict get $values $name]
    if {[regexp "^$number\$" $value]} {
        return [list [scan $value %g]]
    }
    if {![regexp "^($number)\\.\\.($number)\$" $value -> low high]} {
        error "$what: $name is neither a number nor a range: \"$value\""
    }
    return [list [scan $low %g] [scan $high %g]]
}

proc cases::sigma {values name what} {
    variable number
    if {![dict exists $values $name]} {
        error "$what: no figure $name"
    }
    set value [dict get $values $name]
    if {![regexp "^${number}\\.\\.${number}\\(sigma ($number)\\)\$" $value -> sigma]} {
        error "$what: $name has no sample spread: \"$value\""
    }
    return [scan $sigma %g]
}

# Rows that name their corners, from a limits file. Only the plain one-line
# forms of name and corners are read, which is all the limits file uses.
proc cases::row_corners {text} {
    set result [dict create]
    foreach block [lrange [split [regsub -all -line {^\[\[spec\]\]\s*$} $text \x01] \x01] 1 end] {
        set block [lindex [split [regsub -all -line {^\[.*$} $block \x02] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> name]} {
            error "row_corners: a row without a name"
        }
        if {[regexp -line {^corners\s*=\s*\[(.*)\]\s*$} $block -> list]} {
            set corners [regexp -all -inline {"[^"]+"} $list]
            if {![llength $corners]} {
                error "row_corners: row $name names no corners"
            }
            dict set result $name [lmap corner $corners {string trim $corner \"}]
        }
    }
    return $result
}

# rows as signoff printed them
proc cases::rows {text} {
    return [regexp -all -inline -line {^row .*$} $text]
}
