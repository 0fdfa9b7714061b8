# ------------------------------------------------------------------------------
# wiring.tcl -- extracted wiring capacitance on the taps and the VG line
# ------------------------------------------------------------------------------
# Each net runs through the drawn core and the drawn OTA, so both cells' shares
# are added. A schematic cell holds no capacitor and fails the bench.

source [file join [file dirname [info script]] .. tcl measure.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "wiring.tcl: SIGNOFF_NETLIST is not set"
    exit 1
}
set text [measure::read_text $env(SIGNOFF_NETLIST) wiring.tcl]

set core [measure::net_capacitance $text corvane_core {TAPA TAPB VG}]
set ota  [measure::net_capacitance $text corvane_ota {INN INP OUT}]

set tapa [expr {([dict get $core TAPA] + [dict get $ota INN]) * 1e12}]
set tapb [expr {([dict get $core TAPB] + [dict get $ota INP]) * 1e12}]
set vg   [expr {([dict get $core VG] + [dict get $ota OUT]) * 1e12}]

puts [format "tapa_pf = %.4f" $tapa]
puts [format "tapb_pf = %.4f" $tapb]
puts [format "vg_pf = %.4f" $vg]
puts [format "tap_pf = %.4f" [expr {max($tapa, $tapb)}]]
