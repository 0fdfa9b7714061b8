# ------------------------------------------------------------------------------
# seq.tcl -- run a sequencer testbench in Icarus
# ------------------------------------------------------------------------------
# tclsh benches/seq.tcl seq_bench|seq_reset, from the project's root. The
# figure is printed only when the run reached the testbench's end marker.

set testbenches {
    seq_bench {
        figure  failures
        sources {rtl/corvane_seq.sv model/corvane_model.sv tests/seq_bench.sv}
    }
    seq_reset {
        figure  unknowns
        sources {rtl/corvane_seq.sv tests/seq_reset.sv}
    }
}

proc stop {message} {
    puts stderr "seq.tcl: $message"
    exit 1
}

proc write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Arguments and tools
# ------------------------------------------------------------------------------

set name [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $testbenches $name]} {
    stop "usage: tclsh benches/seq.tcl [join [dict keys $testbenches] |]"
}
if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    stop "SIGNOFF_DIR is not set to a folder"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}

set root      [pwd]
set folder    [file normalize $env(SIGNOFF_DIR)]
set figure    [dict get $testbenches $name figure]
set simulator [file join $folder $name.vvp]
set sources   {}
foreach source [dict get $testbenches $name sources] {
    if {![file isfile $source]} {
        stop "$source is missing"
    }
    lappend sources [file join $root $source]
}

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

set compile_log [file join $folder $name.compile.log]
file delete -force $simulator
set failed [catch {exec iverilog -g2012 -s $name -o $simulator {*}$sources 2>@1} text]
write_log $compile_log $text
if {$failed || [regexp -nocase -line {error|sorry} $text] || ![file isfile $simulator]} {
    stop "iverilog failed on $name, see $compile_log"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set log [file join $folder $name.log]
cd $folder
set failed [catch {exec vvp -n $simulator 2>@1} text options]
cd $root
write_log $log $text
if {$failed} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        stop "vvp exited with status [lindex $code 2] on $name, see $log"
    }
    stop "vvp failed on $name ([string trim $text]), see $log"
}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

set lines   [split [string trimright $text] \n]
set markers [lsearch -all -regexp $lines "^$name: end of run"]
set figures [lsearch -all -regexp $lines "^\\s*$figure\\s*="]
if {[lsearch -regexp $lines {^(ERROR|FATAL|VVP error)|internal error}] >= 0} {
    stop "vvp reported an error on $name, see $log"
}
if {[llength $markers] != 1} {
    stop "$name printed its end marker [llength $markers] times, see $log"
}
if {[llength $figures] != 1} {
    stop "$name printed [llength $figures] lines of $figure, see $log"
}
set line [lindex $lines [lindex $figures 0]]
if {![regexp "^$figure = (\\d+)\$" $line -> value]} {
    stop "$name printed a malformed figure line \"$line\", see $log"
}
if {[lindex $figures 0] != [llength $lines] - 1 || [lindex $markers 0] > [lindex $figures 0]} {
    stop "$name did not end with its end marker and figure line, see $log"
}

if {$value > 0} {
    puts stderr "seq.tcl: $name counted $value, listed in $log"
}
puts "$figure = $value"
