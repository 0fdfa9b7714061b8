# ------------------------------------------------------------------------------
# corvane_ota.tcl -- Magic layout of the two-stage Miller OTA
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane_ota.mag and add this run's cells to it.
file delete -force corvane_ota.mag

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
array set shape [list \
    pair      [list pfet sky130_fd_pr__pfet_01v8 w 10 l 4   nf 6 {*}$ring] \
    pair_edge [list pfet sky130_fd_pr__pfet_01v8 w 10 l 4   nf 1 {*}$ring] \
    cut       [list pfet sky130_fd_pr__pfet_01v8 w 1  l 0.5 nf 1 {*}$ring] \
    p8l4      [list pfet sky130_fd_pr__pfet_01v8 w 8  l 4   nf 1 {*}$ring] \
    p16l4     [list pfet sky130_fd_pr__pfet_01v8 w 8  l 4   nf 2 {*}$ring] \
    p32l4     [list pfet sky130_fd_pr__pfet_01v8 w 8  l 4   nf 4 {*}$ring] \
    load      [list pfet sky130_fd_pr__pfet_01v8 w 8  l 8   nf 1 {*}$ring] \
    driver    [list pfet sky130_fd_pr__pfet_01v8 w 12 l 4   nf 4 {*}$ring] \
    sink      [list nfet sky130_fd_pr__nfet_01v8 w 7  l 20  nf 2 {*}$ring] \
    sink_edge [list nfet sky130_fd_pr__nfet_01v8 w 7  l 20  nf 1 {*}$ring] \
    n8l20     [list nfet sky130_fd_pr__nfet_01v8 w 8  l 20  nf 1 {*}$ring] \
    n4l20     [list nfet sky130_fd_pr__nfet_01v8 w 4  l 20  nf 1 {*}$ring] \
    n2l20     [list nfet sky130_fd_pr__nfet_01v8 w 2  l 20  nf 1 {*}$ring] \
    n4l4      [list nfet sky130_fd_pr__nfet_01v8 w 4  l 4   nf 1 {*}$ring] \
    n8l4      [list nfet sky130_fd_pr__nfet_01v8 w 8  l 4   nf 1 {*}$ring] \
    cascode   [list nfet sky130_fd_pr__nfet_01v8 w 10 l 1   nf 2 {*}$ring] \
    casc_edge [list nfet sky130_fd_pr__nfet_01v8 w 10 l 1   nf 1 {*}$ring] \
    sinker    [list nfet sky130_fd_pr__nfet_01v8 w 4  l 4   nf 6 {*}$ring] \
    rb        [list res  sky130_fd_pr__res_high_po_0p35 w 0.35 l 100 nx 15 guard 1 viagl 100] \
    rz        [list res  sky130_fd_pr__res_high_po_1p41 w 1.41 l 29  nx 5  guard 1 viagl 100] \
    miller    [list cap  sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 4]]

# The MIM array brings each column's plates out on fourth-metal stubs that end
# at its top and bottom edges, the top plates' stub 0.99 um left of the column
# centre and the bottom plates' 15.41 um right of it.
set mim_stub_width  0.52
set mim_top_stub    -0.99
set mim_bottom_stub 15.41
set mim_column      33.06
set mim_columns     2

# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------

set dummy {VSS VSS}
set rb_nodes {RB0}
for {set index 1} {$index <= 12} {incr index} {
    lappend rb_nodes RB$index
}
lappend rb_nodes NB
set rb_units [list $dummy {*}[series_units $rb_nodes] $dummy]
set rz_units [list $dummy {*}[series_units {CZ RZ1 RZ2 OUT}] $dummy]

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Rows from the bottom up. A MOS entry is {shape drain gate source bulk}, a
# resistor entry {shape units}. Rows listed in pair_rows share one n-well.

set rows {}

# resistors and the Miller capacitor, which no first-stage wire passes
lappend rows [list 1.5 [list [list rb $rb_units] [list rz $rz_units] {miller}]]

# bias lines
lappend rows {1.5 {
    {n4l20 PT NS ET1 VSS} {n4l20 ET1 NS ET2 VSS} {n4l20 ET2 NS VSS VSS}
    {n2l20 NC NC VSS VSS} {n4l4 NB NB VSS VSS} {n8l4 PB NB VSS VSS}
}}
lappend rows {1.5 {
    {n8l20 NS NS ESA VSS} {n8l20 ESA NS ESB VSS} {n8l20 ESB NS VSS VSS}
}}

# sinks, the two stacks interleaved level by level
foreach level {
    {{F1 E1A} {F2 E2A}}
    {{E2A E2B} {E1A E1B}}
    {{E1B VSS} {E2B VSS}}
} {
    set row [list {sink_edge VSS VSS VSS VSS}]
    foreach ends $level {
        lassign $ends drain source
        lappend row [list sink $drain NS $source VSS]
    }
    lappend row {sink_edge VSS VSS VSS VSS}
    lappend rows [list 1.5 $row]
}

# cascodes and the output sink
lappend rows {1.5 {
    {casc_edge VSS VSS VSS VSS} {cascode D5 NC F1 VSS} {cascode S1 NC F2 VSS}
    {casc_edge VSS VSS VSS VSS} {sinker OUT NB VSS VSS}
}}

# input pair, A B B A over B A A B, abutted so that the wells merge
set pair_rows {}
foreach pattern {{B A A B} {A B B A}} {
    set row [list {pair_edge TAIL TAIL TAIL TAIL}]
    foreach side $pattern {
        lappend row [list pair [dict get {A F1 B F2} $side] \
            [dict get {A INN B INP} $side] TAIL TAIL]
    }
    lappend row {pair_edge TAIL TAIL TAIL TAIL}
    lappend pair_rows [llength $rows]
    lappend rows [list 0 $row]
}

# pMOS from VDD
lappend rows {1.5 {
    {cut RB0 PDH VDD VDD} {p16l4 PB PB VDD VDD} {p16l4 NS PB VDD VDD}
    {p8l4 NC PB VDD VDD} {p8l4 PT PT VDD VDD} {p32l4 TAIL PT VDD VDD}
    {load VDD VDD VDD VDD} {load D5 D5 VDD VDD} {load S1 D5 VDD VDD}
    {load VDD VDD VDD VDD} {driver OUT S1 VDD VDD}
}}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

generate_all corvane_ota
set row_count [place_rows $rows]

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# A channel is one side of one row. Nets found in more than one channel, ports,
# probed nets and the Miller plates run to a spine. The plates take the two
# spines nearest the capacitor.

set ports  {VDD VSS INP INN OUT S1 PDH PB NB NS}
set probes {TAIL F1 F2 D5}
set plates {S1 CZ}

assign_tracks $row_count $ports $probes $plates
set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

draw_rows corvane_ota $row_count

# One n-well over both pair rows and the channel between them, tied to TAIL
# through the pair rings and apart from the VDD well.
set lower [lindex $pair_rows 0]
set upper [lindex $pair_rows end]
rect nwell $row_left($lower) $row_bottom($lower) $row_right($lower) $row_top($upper)

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------
# The top plates (S1) join on a fourth-metal bar above the array and the bottom
# plates (CZ) on one below it, and each bar runs right to its own spine.

lassign $cap_place(miller) row cap_x cap_y
set cap_y [expr {$cap_y + $row_bottom($row)}]
lassign $bounds(miller) x0 y0 x1 y1
set stub_reach [expr {$y1}]

mim_bars $cap_x $cap_y $stub_reach S1 $mim_top_stub CZ $mim_bottom_stub

draw_spines $ports $top_edge

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

label_nets $ports $probes $top_edge
write_cell corvane_ota
