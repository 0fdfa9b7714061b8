# ------------------------------------------------------------------------------
# corvane_filter.tcl -- Magic layout of the output RC filter
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane_filter.mag and add this run's cells to it.
file delete -force corvane_filter.mag

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
# RF is one array of 86 units, the 84 of the chain and a dummy at each end.
array set shape [list \
    p1     [list pfet sky130_fd_pr__pfet_01v8 w 1    l 0.5  nf 1 {*}$ring] \
    n1     [list nfet sky130_fd_pr__nfet_01v8 w 1    l 0.5  nf 1 {*}$ring] \
    bypass [list nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 {*}$ring] \
    rf     [list res  sky130_fd_pr__res_high_po_0p35 w 0.35 l 100 nx 86 guard 1 viagl 100] \
    cf     [list cap  sky130_fd_pr__cap_mim_m3_1 w 29.5 l 29.5 nx 2 ny 2]]

# The MIM array brings each column's plates out on fourth-metal stubs that end
# at its top and bottom edges. The left edge of the top plates' stub is 0.99 um
# left of the column centre and that of the bottom plates' 15.16 um right of it.
set mim_stub_width  0.52
set mim_top_stub    -0.99
set mim_bottom_stub 15.16
set mim_column      32.56
set mim_columns     2

# ------------------------------------------------------------------------------
# Resistor chain
# ------------------------------------------------------------------------------

set rf_nodes {VRAW}
for {set index 1} {$index <= 83} {incr index} {
    lappend rf_nodes F$index
}
lappend rf_nodes VREF
set dummy {VSS VSS}
set rf_units [list $dummy {*}[series_units $rf_nodes] $dummy]

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Rows from the bottom up, each MOS entry {shape drain gate source bulk}. The
# logic takes the bottom row, moved to the left corner under the VRAW end of
# RF, with the NAND's pMOS outermost. A VDD well next to the VREF end would
# couple supply ripple into VREF past the filter. The MIM array is placed over
# the resistor field.

set rows {}

# NAND and bypass
set logic_row [llength $rows]
lappend rows {1.5 {
    {p1 GB FILTER VDD VDD} {p1 GB SLB VDD VDD}
    {n1 GB FILTER GN VSS} {n1 GN SLB VSS VSS} {bypass VRAW GB VREF VSS}
}}

# resistor field
set field_row [llength $rows]
lappend rows [list 1.5 [list [list rf $rf_units]]]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

generate_all corvane_filter
set row_count [place_rows $rows]
align_row $logic_row left

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------

set ports  {VDD VSS VRAW VREF FILTER SLB}
set probes {GB}

assign_tracks $row_count $ports $probes
set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

draw_rows corvane_filter $row_count

# ------------------------------------------------------------------------------
# CF
# ------------------------------------------------------------------------------
# The array is centred on the resistor field. Its top plates (VREF) join on a
# fourth-metal bar above it and its bottom plates (VSS) on one below it, and
# each bar runs right to its own spine.

set cap_x [snap_um [expr {($row_left($field_row) + $row_right($field_row)) / 2.0}]]
set cap_y [snap_um [expr {($row_bottom($field_row) + $row_top($field_row)) / 2.0}]]
getcell $cell(cf) child 0 0 parent ${cap_x}um ${cap_y}um
set stub_reach [lindex $bounds(cf) 3]

mim_bars $cap_x $cap_y $stub_reach VREF $mim_top_stub VSS $mim_bottom_stub

draw_spines $ports $top_edge

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

label_nets $ports $probes $top_edge
write_cell corvane_filter
