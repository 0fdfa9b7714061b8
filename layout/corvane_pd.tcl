# ------------------------------------------------------------------------------
# corvane_pd.tcl -- Magic layout of the power-down stage
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane_pd.mag and add this run's cells to it.
file delete -force corvane_pd.mag

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
# XMPU is drawn as two fingers of 2 um, which LVS merges into its w = 4.
array set shape [list \
    chain     [list pfet sky130_fd_pr__pfet_01v8 w 1.2 l 16  nf 1 {*}$ring] \
    p1        [list pfet sky130_fd_pr__pfet_01v8 w 1   l 0.5 nf 1 {*}$ring] \
    p2        [list pfet sky130_fd_pr__pfet_01v8 w 2   l 0.5 nf 1 {*}$ring] \
    pullup    [list pfet sky130_fd_pr__pfet_01v8 w 2   l 0.5 nf 2 {*}$ring] \
    p1l1      [list pfet sky130_fd_pr__pfet_01v8 w 1   l 1   nf 1 {*}$ring] \
    sink      [list nfet sky130_fd_pr__nfet_01v8 w 1   l 16  nf 1 {*}$ring] \
    sink_half [list nfet sky130_fd_pr__nfet_01v8 w 0.5 l 16  nf 1 {*}$ring] \
    n05       [list nfet sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 1 {*}$ring] \
    n1        [list nfet sky130_fd_pr__nfet_01v8 w 1   l 0.5 nf 1 {*}$ring] \
    n1l1      [list nfet sky130_fd_pr__nfet_01v8 w 1   l 1   nf 1 {*}$ring]]

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Rows from the bottom up, each MOS entry {shape drain gate source bulk}. The
# sleep clamps take the top row, so VG and VRAW need only the top channel and
# a short spine to the top edge.

set rows {}

# lockout sinks and the PD buffer's nMOS
lappend rows {1.5 {
    {sink UX NB VSS VSS} {sink UX NB VSS VSS} {n05 PDB PD VSS VSS}
}}
lappend rows {1.5 {
    {sink_half UN NB VSS VSS} {n1 UX UVL UN VSS} {n05 UVL UX VSS VSS}
    {n1 SLH PDB S3 VSS} {n1 S3 UX VSS VSS} {n1 PDH PDB VSS VSS}
}}

# lockout chain and pMOS logic, abutted so that the wells merge
set chain_row [llength $rows]
lappend rows {0 {
    {chain UP1 VSS VDD VDD} {chain UP2 VSS UP1 VDD} {p1 PDB PD VDD VDD}
    {p2 PDH PDB VDD VDD}
}}
lappend rows {0 {
    {chain UP3 VSS UP2 VDD} {chain UX VSS UP3 VDD} {p1 UVL UX VDD VDD}
    {p1 SLH UX VDD VDD}
}}

# sleep and bias line clamps with the SLB driver
lappend rows {1.5 {
    {p1 SLH PDB VDD VDD} {p2 SLB SLH VDD VDD} {pullup VG SLB VDD VDD}
    {p1 S1 SLB VDD VDD} {p1l1 PB PDB VDD VDD} {n1 VRAW SLH VSS VSS}
    {n1l1 NB PDH VSS VSS} {n1l1 NS PDH VSS VSS} {n1 SLB SLH VSS VSS}
}}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

generate_all corvane_pd
set row_count [place_rows $rows]

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------

set ports  {VDD VSS PD PDH PDB SLH SLB VG S1 VRAW PB NB NS}
set probes {UX UVL}

assign_tracks $row_count $ports $probes
set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

draw_rows corvane_pd $row_count

# One n-well over both chain rows and the channel between them
set upper [expr {$chain_row + 1}]
rect nwell $row_left($chain_row) $row_bottom($chain_row) $row_right($chain_row) $row_top($upper)

draw_spines $ports $top_edge

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

label_nets $ports $probes $top_edge
write_cell corvane_pd
