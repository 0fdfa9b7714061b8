# ------------------------------------------------------------------------------
# test_cases.tcl -- Tests of the netlist edits and signoff output readers
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl cases.tcl]

proc case {name} {
    return [cases::read_file [file join $::cases $name]]
}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[string match "$name *" $line]} {
            return $line
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# find_statement
# ------------------------------------------------------------------------------

test find_statement-1.1 {statement with a continuation line} -body {
    cases::find_statement [split [case offset_top.spice] \n] xamp
} -result {6 7}

test find_statement-2.1 {missing statement} -body {
    cases::find_statement [split [case offset_top.spice] \n] XOTA
} -returnCodes error -match glob -result {*no statement XOTA*}

test find_statement-2.2 {repeated statement} -body {
    cases::find_statement [list "XA 1 2 r" "XA 1 2 r"] XA
} -returnCodes error -match glob -result {*occurs 2 times*}

# ------------------------------------------------------------------------------
# insert_offset
# ------------------------------------------------------------------------------

test insert_offset-1.1 {pin moved to a new node, source after the statement} -body {
    set text [cases::insert_offset [case offset_top.spice] XAMP TAPB ota_offset]
    list [line_of $text XAMP] [line_of $text VOFS] [line_of $text XCORE] [line_of $text CW_TAPB]
} -result {{XAMP VDD VSS TAPB_OFS TAPA OUT BIAS amp gain=2} {VOFS TAPB_OFS TAPB {ota_offset}}\
    {XCORE VDD VSS OUT TAPA TAPB core} {CW_TAPB TAPB VSS 50f}} -cleanup {unset -nocomplain text}

test insert_offset-1.2 {other lines kept} -body {
    set text [cases::insert_offset [case offset_top.spice] XAMP TAPA ota_offset]
    expr {[llength [split $text \n]] == [llength [split [case offset_top.spice] \n]]}
} -result 1 -cleanup {unset -nocomplain text}

test insert_offset-2.1 {net not on the instance} -body {
    cases::insert_offset [case offset_top.spice] XAMP VREF ota_offset
} -returnCodes error -match glob -result {*0 pins on VREF*}

test insert_offset-2.2 {both inputs on the net} -body {
    cases::insert_offset [case offset_tied.spice] XAMP TAPB ota_offset
} -returnCodes error -match glob -result {*2 pins on TAPB*}

test insert_offset-2.3 {missing instance} -body {
    cases::insert_offset [case offset_top.spice] XOTA TAPB ota_offset
} -returnCodes error -match glob -result {*no statement XOTA*}

test insert_offset-2.4 {garbled parameter name} -body {
    cases::insert_offset [case offset_top.spice] XAMP TAPB {ota offset}
} -returnCodes error -match glob -result {*not a parameter name*}

test insert_offset-2.5 {subcircuit name is not a pin} -body {
    cases::insert_offset [case offset_top.spice] XAMP amp ota_offset
} -returnCodes error -match glob -result {*0 pins on amp*}

test insert_offset-2.6 {empty netlist} -body {
    cases::insert_offset "" XAMP TAPB ota_offset
} -returnCodes error -match glob -result {*no statement XAMP*}

# ------------------------------------------------------------------------------
# quiet_mismatch
# ------------------------------------------------------------------------------

test quiet_mismatch-1.1 {parameter placed after the subcircuit line} -body {
    lrange [split [cases::quiet_mismatch [case scale_amp.spice]] \n] 4 6
} -result {{.subckt amp VDD VSS OUT PB} {.param mismatch_factor=0} {XM5 OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6}}

test quiet_mismatch-1.2 {parameter placed after a continued subcircuit line} -body {
    cases::quiet_mismatch ".subckt amp A B\n+ C D\nR1 A B 1k\n.ends amp"
} -result ".subckt amp A B\n+ C D\n.param mismatch_factor=0\nR1 A B 1k\n.ends amp"

test quiet_mismatch-2.1 {no subcircuit} -body {
    cases::quiet_mismatch "R1 A B 1k\n"
} -returnCodes error -match glob -result {*no statement .subckt*}

test quiet_mismatch-2.2 {two subcircuits} -body {
    cases::quiet_mismatch ".subckt a X\n.ends a\n.subckt b X\n.ends b\n"
} -returnCodes error -match glob -result {*occurs 2 times*}

test quiet_mismatch-2.3 {parameter already set} -body {
    cases::quiet_mismatch ".subckt a X\n.param mismatch_factor=0\n.ends a\n"
} -returnCodes error -match glob -result {*already*}

test quiet_devices-1.1 {devices outside the group moved onto wrappers} -body {
    set text [cases::quiet_devices [case scale_amp.spice] {XM6 XM8}]
    list [lindex [line_of $text XM5] 5] [lindex [line_of $text XM6] 5] \
        [lindex [line_of $text XM7] 5] [lindex [line_of $text XM8] 5]
} -result {quiet_nfet_01v8 sky130_fd_pr__pfet_01v8 quiet_pfet_01v8 sky130_fd_pr__pfet_01v8} \
  -cleanup {unset -nocomplain text}

test quiet_devices-1.2 {a glob keeps several devices, continuation kept} -body {
    set text [cases::quiet_devices [case scale_amp.spice] {XM[67]}]
    list [lindex [line_of $text XM5] 5] [lindex [line_of $text XM7] 5] [string match "*+ pd=164.6*" $text]
} -result {quiet_nfet_01v8 sky130_fd_pr__pfet_01v8 1} -cleanup {unset -nocomplain text}

test quiet_devices-2.1 {a pattern that matches nothing} -body {
    cases::quiet_devices [case scale_amp.spice] {XM9}
} -returnCodes error -match glob -result {*no device matches XM9*}

test quiet_devices-2.2 {a device with no wrapper} -body {
    cases::quiet_devices ".subckt a X Y\nXC X Y sky130_fd_pr__cap_mim_m3_1 w=30 l=30\nXR X Y 0 sky130_fd_pr__res_high_po w=1.41 l=29\n.ends a" {XR}
} -returnCodes error -match glob -result {*cap_mim_m3_1, which has no quiet wrapper*}

test quiet_devices-2.3 {nothing to keep} -body {
    cases::quiet_devices [case scale_amp.spice] {}
} -returnCodes error -match glob -result {*no devices to keep*}

test quiet_wrappers-1.1 {wrapper passes every parameter and zeroes the mismatch} -body {
    set lines [split [cases::quiet_wrappers] \n]
    lrange $lines 0 3
} -result {{.subckt quiet_nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0} {.param mismatch_factor=0} {XQ d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={ad} as={as} pd={pd} ps={ps}} .ends} \
  -cleanup {unset -nocomplain lines}

# ------------------------------------------------------------------------------
# scale_devices
# ------------------------------------------------------------------------------
# w 80 to 60 with nf 8: ad and as 23.2 to 17.4, pd and ps 164.6 - 40 = 124.6.

test scale_devices-1.1 {width with areas and perimeters, across a continuation} -body {
    line_of [cases::scale_devices [case scale_amp.spice] w 0.75 XM6] XM6
} -result {XM6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=8 ad=17.4 as=17.4 pd=124.6 ps=124.6}

test scale_devices-1.2 {other devices untouched} -body {
    line_of [cases::scale_devices [case scale_amp.spice] w 1.25 XM6] XM5
} -result {XM5 OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6}

test scale_devices-1.3 {any other parameter alone} -body {
    line_of [cases::scale_devices [case scale_amp.spice] l 2 XM5] XM5
} -result {XM5 OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6}

test scale_devices-2.1 {device without perimeters} -body {
    cases::scale_devices [case scale_amp.spice] w 1.25 XM7
} -returnCodes error -match glob -result {*XM7 has no parameter pd*}

test scale_devices-2.2 {value with a unit} -body {
    cases::scale_devices [case scale_amp.spice] w 1.25 XM8
} -returnCodes error -match glob -result {*not a plain number*}

test scale_devices-2.3 {missing device} -body {
    cases::scale_devices [case scale_amp.spice] w 1.25 XM9
} -returnCodes error -match glob -result {*no statement XM9*}

test scale_devices-2.4 {garbled factor} -body {
    cases::scale_devices [case scale_amp.spice] w 0,75 XM6
} -returnCodes error -match glob -result {*not a positive number*}

test scale_devices-2.5 {no devices} -body {
    cases::scale_devices [case scale_amp.spice] w 0.75 {}
} -returnCodes error -match glob -result {*no devices*}

# ------------------------------------------------------------------------------
# copy_tree
# ------------------------------------------------------------------------------

test copy_tree-1.1 {target outside build/cases is refused} -body {
    cases::copy_tree [file join $here ..] [file join $here cases]
} -returnCodes error -match glob -result {*not under*}

# ------------------------------------------------------------------------------
# signoff output
# ------------------------------------------------------------------------------

test figures-1.1 {runs with figures, failed run left out} -body {
    set runs [cases::figures [case signoff_wakeup.txt] wakeup]
    list [llength $runs] [lindex $runs 0] [cases::figure [lindex $runs 1] wake_us test]
} -result {2 {ss_n40C_1v62 ptat_code=0.0} 15.004} -cleanup {unset -nocomplain runs}

test figures-1.2 {failed run found} -body {
    cases::failed_runs [case signoff_wakeup.txt] wakeup
} -match glob -result {{wakeup ss_n40C_1v62 ptat_code=15.0: ngspice: Error*}}

test figures-1.3 {sample spread} -body {
    lmap {label values} [cases::figures [case signoff_mismatch.txt] mismatch] {
        cases::sigma $values tap_offset_mv test
    }
} -result {0.391 0.42}

test figures-1.4 {rows} -body {
    llength [cases::rows [case signoff_wakeup.txt]]
} -result 2

test figures-2.1 {garbled item} -body {
    cases::figures [case signoff_garbled.txt] wakeup
} -returnCodes error -match glob -result {*garbled item "wake_us"*}

test figures-2.2 {spread with a garbled sigma} -body {
    cases::sigma [lindex [cases::figures [case signoff_garbled.txt] mismatch] 1] vref_v test
} -returnCodes error -match glob -result {*no sample spread*}

test figures-2.3 {single value where a spread belongs} -body {
    cases::sigma [lindex [cases::figures [case signoff_garbled.txt] mismatch] 1] tap_offset_mv test
} -returnCodes error -match glob -result {*no sample spread*}

test figures-2.4 {empty output} -body {
    cases::figures [case empty.txt] wakeup
} -returnCodes error -match glob -result {*no figures of bench wakeup*}

test figures-2.5 {missing figure} -body {
    cases::figure [lindex [cases::figures [case signoff_wakeup.txt] wakeup] 1] pm_deg test
} -returnCodes error -match glob -result {*no figure pm_deg*}

test figures-2.6 {spread where a number belongs} -body {
    cases::figure [lindex [cases::figures [case signoff_mismatch.txt] mismatch] 1] vref_v test
} -returnCodes error -match glob -result {*not a number*}

test figures-2.7 {missing file} -body {
    cases::read_file [file join $cases no_such_output.txt]
} -returnCodes error -match glob -result {*no readable file*}

test range-1.1 {single value and range} -body {
    list [cases::range {a 1.5} a test] [cases::range {a 0.0036497..0.011735} a test]
} -result {1.5 {0.0036497 0.011735}}

test range-2.1 {range with a sigma} -body {
    cases::range [list a {0.49..0.51(sigma 0.003)}] a test
} -returnCodes error -match glob -result {*neither a number nor a range*}

test range-2.2 {garbled range} -body {
    cases::range {a 0.49...0.51} a test
} -returnCodes error -match glob -result {*neither a number nor a range*}

test row_corners-1.1 {rows that name corners} -body {
    cases::row_corners [case limits_rows.toml]
} -result {vref_typical tt_027C_1v80 sequencer_bench {tt_027C_1v80 ss_n40C_1v62}}

test row_corners-1.2 {no rows} -body {
    cases::row_corners ""
} -result {}

test row_corners-2.1 {row without a name} -body {
    cases::row_corners "\[\[spec\]\]\nfigure = \"a.b\"\ncorners = \[\"tt\"\]"
} -returnCodes error -match glob -result {*without a name*}

test row_corners-2.2 {empty corner list} -body {
    cases::row_corners "\[\[spec\]\]\nname = \"a\"\ncorners = \[\]"
} -returnCodes error -match glob -result {*names no corners*}

test label_parts-1.1 {corner and values} -body {
    cases::label_parts {ff_125C_1v98 count_code=3.0 ptat_code=15.0}
} -result {corner ff_125C_1v98 count_code 3.0 ptat_code 15.0}

test label_parts-2.1 {no corner} -body {
    cases::label_parts {ptat_code=15.0}
} -returnCodes error -match glob -result {*no corner*}

test label_parts-2.2 {garbled value} -body {
    cases::label_parts {ff_125C_1v98 ptat_code}
} -returnCodes error -match glob -result {*garbled*}

tcltest::cleanupTests
