# ------------------------------------------------------------------------------
# centroid.tcl -- centroid offsets of the drawn core
# ------------------------------------------------------------------------------
# tclsh benches/centroid.tcl [FILE]
# The layout script writes the file. Any error in reading it exits non-zero,
# so that a missing or garbled file never passes as a zero offset. The offsets
# come from the placement, so the bench refuses a netlist that Magic did not
# extract from the layout, such as the schematic under --schematic.

source [file join [file dirname [info script]] .. tcl measure.tcl]

proc fail {message} {
    puts stderr "centroid.tcl: $message"
    exit 1
}

set path [expr {$argc ? [lindex $argv 0] : "build/layout/corvane_core.centroid"}]

# extracted netlist
if {![info exists env(SIGNOFF_NETLIST)]} {
    fail "SIGNOFF_NETLIST is not set"
}
if {[catch {measure::read_text $env(SIGNOFF_NETLIST) centroid.tcl} netlist]} {
    fail $netlist
}
if {![regexp -line {^\* corvane_core, extracted by Magic$} $netlist]} {
    fail "the netlist holds no corvane_core extracted from the layout"
}

# offsets
if {[catch {measure::read_values $path} values]} {
    fail $values
}
foreach name {pair_um mirror_um} {
    if {![dict exists $values $name]} {
        fail "no $name in $path"
    }
    puts [format "%s = %.4g" $name [dict get $values $name]]
}
