# ------------------------------------------------------------------------------
# corvane_startup.tcl -- Magic layout of the start-up block
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane_startup.mag and add this run's cells to it.
file delete -force corvane_startup.mag

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
array set shape [list \
    sense     [list pfet sky130_fd_pr__pfet_01v8 w 5   l 16  nf 1 {*}$ring] \
    p1l16     [list pfet sky130_fd_pr__pfet_01v8 w 1   l 16  nf 1 {*}$ring] \
    p1l8      [list pfet sky130_fd_pr__pfet_01v8 w 1   l 8   nf 1 {*}$ring] \
    p1l4      [list pfet sky130_fd_pr__pfet_01v8 w 1   l 4   nf 1 {*}$ring] \
    p2l4      [list pfet sky130_fd_pr__pfet_01v8 w 2   l 4   nf 1 {*}$ring] \
    p6l4      [list pfet sky130_fd_pr__pfet_01v8 w 6   l 4   nf 1 {*}$ring] \
    regulate  [list pfet sky130_fd_pr__pfet_01v8 w 7   l 4   nf 4 {*}$ring] \
    kick      [list pfet sky130_fd_pr__pfet_01v8 w 8   l 1   nf 4 {*}$ring] \
    p2l05     [list pfet sky130_fd_pr__pfet_01v8 w 2   l 0.5 nf 1 {*}$ring] \
    p1l05     [list pfet sky130_fd_pr__pfet_01v8 w 1   l 0.5 nf 1 {*}$ring] \
    n2l4      [list nfet sky130_fd_pr__nfet_01v8 w 2   l 4   nf 1 {*}$ring] \
    n8l4      [list nfet sky130_fd_pr__nfet_01v8 w 8   l 4   nf 1 {*}$ring] \
    n3l20     [list nfet sky130_fd_pr__nfet_01v8 w 3   l 20  nf 1 {*}$ring] \
    sink      [list nfet sky130_fd_pr__nfet_01v8 w 5   l 1   nf 2 {*}$ring] \
    n05l1     [list nfet sky130_fd_pr__nfet_01v8 w 0.5 l 1   nf 1 {*}$ring] \
    n2l05     [list nfet sky130_fd_pr__nfet_01v8 w 2   l 0.5 nf 1 {*}$ring] \
    n1l05     [list nfet sky130_fd_pr__nfet_01v8 w 1   l 0.5 nf 1 {*}$ring] \
    n05l05    [list nfet sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 1 {*}$ring] \
    timer_cap [list nfet sky130_fd_pr__nfet_01v8 w 12  l 12  nf 1 {*}$ring]]

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Rows from the bottom up, each entry {shape drain gate source bulk}. Every row
# is abutted, so that the rings of a row merge and a pMOS row has one n-well.

set rows {}

# VG sink and the sink line copy
lappend rows {0 {
    {sink K1 G VSS VSS} {n05l1 G G VSS VSS}
    {n3l20 DNS NS LA VSS} {n3l20 LA NS LB VSS} {n3l20 LB NS VSS VSS}
}}

# regulation switches, timer and inverters, with the sense mirrors at the
# spine end so that SD and R stay short
lappend rows {0 {
    {n1l05 VG SLB K1 VSS} {n1l05 TAPA HOLD TAPB VSS}
    {n2l05 AL HOLD AK VSS} {n2l05 S1 RUN AL VSS}
    {n05l05 GOB RUN G3 VSS} {n05l05 G3 NSOK VSS VSS} {n05l05 TM GOB VSS VSS}
    {timer_cap VSS TM VSS VSS}
    {n05l05 HOLD TM VSS VSS} {n05l05 HOLDB HOLD VSS VSS}
    {n05l05 STARTED HOLD VSS VSS} {n05l05 DNS STARTED VSS VSS}
    {n05l05 NSOK DNS VSS VSS} {n05l05 RUNB RUN VSS VSS}
    {n8l4 AK SD VSS VSS} {n2l4 G SD VSS VSS} {n2l4 SD SD VSS VSS}
    {n2l4 R SD VSS VSS} {n05l05 RUN R VSS VSS}
}}

# detector pull-ups and the sense device
lappend rows {0 {
    {p1l05 RUNB RUN VDD VDD} {p1l16 RB PB VDD VDD} {p1l05 R RUN RB VDD}
    {p1l4 RC PB VDD VDD} {p1l05 R HOLD RC VDD} {p1l16 R PB VDD VDD}
    {p1l05 R SLB VDD VDD} {p1l05 RUN R VDD VDD} {sense SD VG VDD VDD}
}}

# regulation, VG sink reference, sink line kick and timer source
lappend rows {0 {
    {regulate AS PB VDD VDD} {p2l05 AT HOLDB AS VDD} {p2l05 S1 RUNB AT VDD}
    {p6l4 AW PB VDD VDD} {p1l05 S1 RUN AW VDD}
    {p2l4 GA PB VDD VDD} {p1l05 G HOLDB GA VDD}
    {kick N1 PB VDD VDD} {p1l05 N2 NSOK N1 VDD} {p1l05 NS SLH N2 VDD}
    {p1l8 T1 PB VDD VDD} {p1l05 TM GOB T1 VDD}
}}

# sink line detector, hand-over gate and output inverters
lappend rows {0 {
    {p2l4 LP PB VDD VDD} {p1l05 DNS STARTED LP VDD} {p1l05 DNS SLB VDD VDD}
    {p1l05 NSOK DNS VDD VDD} {p1l05 GOB RUN VDD VDD} {p1l05 GOB NSOK VDD VDD}
    {p1l05 HOLD TM VDD VDD} {p1l05 HOLDB HOLD VDD VDD}
    {p1l05 STARTED HOLD VDD VDD}
}}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

generate_all corvane_startup
set row_count [place_rows $rows]

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# R, the detector's high-impedance node, takes the spine between VDD and VSS,
# away from RUN and SD. NB has no device here, and takes the last spine.

set ports  {VDD VSS VG TAPA TAPB S1 PB NB NS SLH SLB STARTED}
set probes {RUN HOLD SD R}

assign_tracks $row_count $ports $probes {VDD R VSS NB}
set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

draw_rows corvane_startup $row_count
draw_spines $ports $top_edge

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

label_nets $ports $probes $top_edge
write_cell corvane_startup
