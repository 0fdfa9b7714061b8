# ------------------------------------------------------------------------------
# average.tcl -- time average of a supply current, in uA
# ------------------------------------------------------------------------------
# tclsh benches/average.tcl FILE VECTOR T0 T1 FIGURE [VECTOR T0 T1 FIGURE ...]
# FILE is in the run folder. ngspice counts current into the source's positive
# node, so the supply current is the negated source current.

source [file join [file dirname [info script]] .. tcl measure.tcl]

set arguments [lassign $argv name]
if {$name eq "" || [llength $arguments] == 0 || [llength $arguments] % 4} {
    puts stderr "usage: average.tcl FILE VECTOR T0 T1 FIGURE ..."
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [measure::read_table [file join $folder $name]]
set times [dict get $table [lindex [dict keys $table] 0]]

foreach {vector t0 t1 figure} $arguments {
    if {![dict exists $table $vector]} {
        puts stderr "average.tcl: no vector $vector in $name"
        exit 1
    }
    set mean [measure::average $times [dict get $table $vector] $t0 $t1]
    puts [format "%s = %.6g" $figure [expr {-$mean * 1e6}]]
}
