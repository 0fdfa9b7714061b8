# ------------------------------------------------------------------------------
# characteristics.tcl -- Datasheet characteristics table from one sign-off run
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh doc/characteristics.tcl SPEC_FOLDER RUN_NAME \[OUTPUT\]"
    exit 2
}
lassign $argv spec run_name output
if {$output eq ""} {
    set output [file join $root doc characteristics.rst]
}

set typical_corner tt_027C_1v80
set reset_ptat     8
set model_rows     {model_error model_defaults}
set config         [file join $root signoff corvane.toml]
set header         {row where value unit netlist}

proc fail {message} {
    puts stderr "characteristics.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------
# Fields may be quoted, with "" for a quote inside. No field of this file
# spans lines.

proc split_csv {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character ne "\""} {
                append field $character
            } elseif {[string index $line $index+1] eq "\""} {
                append field "\""
                incr index
            } else {
                set quoted 0
                if {$index + 1 < $length && [string index $line $index+1] ne ","} {
                    error "$where: text after a closing quote"
                }
            }
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "$where: unclosed quote"
    }
    lappend fields $field
    return $fields
}

# "CORNER key=value ..., NOTE" into the corner, a dict of the at points and
# the note, which a statistic row adds ("sigma of 30 samples")
proc split_where {where context} {
    regexp {^([^,]*)(?:,\s*(.*))?$} $where -> point note
    set words [regexp -all -inline {\S+} $point]
    if {![llength $words]} {
        error "$context: empty where"
    }
    set at [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "$context: \"$word\" in where is not name=value"
        }
        dict set at $name $value
    }
    return [list [lindex $words 0] $at [string trim $note]]
}

# rows in order of first appearance, each with its entries
proc read_values {path} {
    set text [measure::read_text $path characteristics.tcl]
    set lines [split [string trimright $text \n] \n]
    set names [split_csv [string trimright [lindex $lines 0] \r] "\"$path\" line 1"]
    if {$names ne $::header} {
        error "\"$path\" line 1 is \"[lindex $lines 0]\", not [join $::header ,]"
    }

    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line \r]
        set context "\"$path\" line $line_number"
        if {[string trim $line] eq ""} {
            error "$context is empty"
        }
        set fields [split_csv $line $context]
        if {[llength $fields] != [llength $::header]} {
            error "$context has [llength $fields] fields, not [llength $::header]"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $row]} {
            error "$context: row name \"$row\" is not a name"
        }
        measure::check_number $value $context
        if {![regexp {^[a-z]+$} $netlist]} {
            error "$context: netlist \"$netlist\" is not a word"
        }
        lassign [split_where $where $context] corner at note
        if {[dict exists $rows $row]} {
            set first [lindex [dict get $rows $row] 0]
            if {[dict get $first unit] ne $unit} {
                error "$context: unit \"$unit\" differs from \"[dict get $first unit]\" earlier for $row"
            }
        }
        dict lappend rows $row [dict create corner $corner at $at note $note value $value \
            unit $unit netlist $netlist]
    }
    if {![dict size $rows]} {
        error "\"$path\" has no rows"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Row descriptions
# ------------------------------------------------------------------------------
# The about texts of the [[spec]] tables in the configuration and the file it
# includes. Only plain one-line strings are read.

proc read_abouts {config} {
    set abouts [dict create]
    set files [list $config]
    while {[llength $files]} {
        set files [lassign $files path]
        set name ""
        set in_spec 0
        foreach line [split [measure::read_text $path characteristics.tcl] \n] {
            if {[regexp {^\s*\[} $line]} {
                set in_spec [regexp {^\s*\[\[spec\]\]\s*$} $line]
                set name ""
            } elseif {[regexp {^\s*include\s*=\s*"([^"]*)"} $line -> include]} {
                lappend files [file join $::root $include]
            } elseif {$in_spec && [regexp {^\s*(name|about)\s*=\s*"([^"]*)"} $line -> key text]} {
                if {$key eq "name"} {
                    set name $text
                } elseif {$name eq ""} {
                    error "$path: about before name in a \[\[spec\]\] table"
                } else {
                    # A bar would open a substitution in the table.
                    dict set abouts $name [string map {| \\|} $text]
                }
            }
        }
    }
    return $abouts
}

# ------------------------------------------------------------------------------
# Netlists of the runs
# ------------------------------------------------------------------------------
# signoff marks a row schematic whenever any cell of its bench is a schematic,
# which in this configuration is every row, because the start-up and
# power-down blocks are never drawn. The cells.spice headers of the runs tell
# which cells were extracted, and no cell may be extracted in one run and a
# schematic in another. A bench without cells (seqflow) has a cells.spice that
# names none.

proc cell_netlists {spec} {
    set files [lsort [glob -nocomplain -directory $spec -- */*/cells.spice]]
    if {![llength $files]} {
        error "no run folder under $spec holds a cells.spice, so the netlists are unknown"
    }
    set kinds [dict create]
    foreach path $files {
        set previous ""
        foreach line [split [measure::read_text $path characteristics.tcl] \n] {
            if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
                set kind ""
                if {$previous eq "* $cell, extracted by Magic"} {
                    set kind extracted
                } elseif {$previous eq "* $cell"} {
                    set kind schematic
                }
                if {$kind ne ""} {
                    if {[dict exists $kinds $cell] && [dict get $kinds $cell kind] ne $kind} {
                        error "$cell is [dict get $kinds $cell kind] in [dict get $kinds $cell path] and $kind in $path"
                    }
                    dict set kinds $cell [dict create kind $kind path $path]
                }
            }
            if {[string trim $line] ne ""} {
                set previous [string trim $line]
            }
        }
    }
    if {![dict size $kinds]} {
        error "no cells.spice under $spec names a cell, so the netlists are unknown"
    }
    set extracted {}
    set schematic {}
    dict for {cell entry} $kinds {
        lappend [dict get $entry kind] $cell
    }
    return [list $extracted $schematic]
}

proc source_of {row entries extracted} {
    if {$row in $::model_rows} {
        return model
    }
    set words [lsort -unique [lmap entry $entries {dict get $entry netlist}]]
    if {[llength $words] != 1} {
        error "row $row is measured on more than one kind of netlist ([join $words {, }])"
    }
    switch -- [lindex $words 0] {
        extracted - layout {
            return extracted
        }
        schematic - configured {
            return [expr {[llength $extracted] ? "extracted" : "schematic"}]
        }
        default {
            error "row $row: unknown netlist \"[lindex $words 0]\""
        }
    }
}

# ------------------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------------------

# as printed, unless it carries more than six significant digits
proc shown {value} {
    regexp {^[-+]?0*\.?0*([0-9.]*)} $value -> digits
    if {[string length [string map {. ""} $digits]] > 6} {
        return [format %.6g $value]
    }
    return $value
}

# printed text of the least or greatest value
proc extreme {entries sense} {
    set values [lmap entry $entries {dict get $entry value}]
    set target [measure::worst $values $sense]
    foreach value $values {
        if {$value == $target} {
            return [shown $value]
        }
    }
}

# The typical value is the one at the typical corner. A row run at several
# points there takes the reset PTAT code if it is one of them, and shows the
# span where several values remain.
proc typical {entries} {
    set here [lmap entry $entries {
        if {[dict get $entry corner] ne $::typical_corner} continue
        set entry
    }]
    if {![llength $here]} {
        return -
    }
    if {[llength $here] == 1} {
        return [shown [dict get [lindex $here 0] value]]
    }
    set reset [lmap entry $here {
        if {![dict exists $entry at ptat_code]
                || [dict get $entry at ptat_code] != $::reset_ptat} continue
        set entry
    }]
    if {[llength $reset] == 1} {
        return [shown [dict get [lindex $reset 0] value]]
    }
    if {[llength $reset]} {
        set here $reset
    }
    return "[extreme $here min] to [extreme $here max]"
}

# "ptat_code 0, 8, 15" for each name in the at points, then the notes
proc conditions {entries} {
    set points [dict create]
    set notes {}
    foreach entry $entries {
        dict for {name value} [dict get $entry at] {
            dict lappend points $name $value
        }
        set note [dict get $entry note]
        if {$note ne "" && $note ni $notes} {
            lappend notes $note
        }
    }
    set parts {}
    dict for {name values} $points {
        if {[catch {lsort -real -unique $values} unique]} {
            set unique [lsort -unique $values]
        }
        lappend parts "$name [join $unique {, }]"
    }
    lappend parts {*}$notes
    return [expr {[llength $parts] ? [join $parts " and "] : "-"}]
}

proc corners_of {entries} {
    set names {}
    foreach entry $entries {
        set name [lindex [split [dict get $entry corner] _] 0]
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [join $names ", "]
}

# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

proc list_table {widths headings rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - [expr {$cell eq {} ? {-} : $cell}]"
            set first 0
        }
    }
    return $lines
}

proc heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

puts "characteristics.tcl: characteristics table from the sign-off run \"$run_name\" in $spec"
if {[catch {
    set rows [read_values [file join $spec values.csv]]
    lassign [cell_netlists $spec] extracted schematic
    set abouts [read_abouts $config]

    set analog {}
    set logic {}
    dict for {row entries} $rows {
        set about [expr {[dict exists $abouts $row] ? [dict get $abouts $row] : "-"}]
        if {[string match sequencer_* $row]} {
            foreach entry $entries {
                lappend logic [list $row $about [shown [dict get $entry value]] [dict get $entry unit]]
            }
            continue
        }
        lappend analog [list $row $about [corners_of $entries] [conditions $entries] \
            [extreme $entries min] [typical $entries] [extreme $entries max] \
            [dict get [lindex $entries 0] unit] [source_of $row $entries $extracted]]
    }
    if {![llength $analog]} {
        error "values.csv has no rows besides the sequencer's"
    }
} message]} {
    fail $message
}

set title "Corvane electrical characteristics"
set rule [string repeat = [string length $title]]
set lines [list ".. Generated by doc/characteristics.tcl from $run_name. Do not edit by hand." "" \
    $rule $title $rule "" \
    "The figures below come from one sign-off run ($run_name) at the corners tt (27 C, 1.80 V), ss (-40 C, 1.62 V) and ff (125 C, 1.98 V)."]
if {[llength $extracted] && [llength $schematic]} {
    lappend lines "Figures marked extracted were simulated with [join $extracted { and }] extracted from the drawn layout (capacitance only) and with the schematic of [join $schematic { and }]."
} elseif {[llength $extracted]} {
    lappend lines "Figures marked extracted were simulated with [join $extracted { and }] extracted from the drawn layout (capacitance only)."
} else {
    lappend lines "Every figure was simulated on the schematics."
}
lappend lines "Figures marked model compare the real-number model with the transistors." "" \
    {*}[heading "1. Electrical characteristics" =] \
    "The table below gives each row of the specification with its least and greatest value over the corners and conditions listed. The typical value is the one at tt, 27 C and 1.80 V. A row that runs at several PTAT codes there takes the reset code $reset_ptat. Where several values remain, for instance one at each temperature or one for each way into power-down, the span of those values is given." \
    "" \
    {*}[list_table {12 30 8 12 8 8 8 6 8} \
        {Row Description Corners Conditions Minimum Typical Maximum Unit Source} $analog]
if {[llength $logic]} {
    lappend lines "" {*}[heading "2. Sequencer" =] \
        "The sequencer benches of the same run give these figures." "" \
        {*}[list_table {20 50 15 15} {Row Description Value Unit} $logic]
}

if {[catch {
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
} message]} {
    fail "cannot write $output: $message"
}
puts "characteristics.tcl: wrote $output"
