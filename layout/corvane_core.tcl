# ------------------------------------------------------------------------------
# corvane_core.tcl -- Magic layout of the bandgap core
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane_core.mag and add this run's cells to it.
file delete -force corvane_core.mag

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
array set shape [list \
    mirror  [list pfet sky130_fd_pr__pfet_01v8 w 10  l 16   nf 1  {*}$ring] \
    pair    [list nfet sky130_fd_pr__nfet_01v8 w 10  l 2    nf 12 {*}$ring] \
    edge    [list nfet sky130_fd_pr__nfet_01v8 w 10  l 2    nf 1  {*}$ring] \
    switch  [list nfet sky130_fd_pr__nfet_01v8 w 9   l 0.15 nf 1  {*}$ring] \
    select  [list nfet sky130_fd_pr__nfet_01v8 w 2   l 0.5  nf 1  {*}$ring] \
    invp    [list pfet sky130_fd_pr__pfet_01v8 w 1   l 0.5  nf 1  {*}$ring] \
    invn    [list nfet sky130_fd_pr__nfet_01v8 w 0.5 l 0.5  nf 1  {*}$ring] \
    r1      [list res  sky130_fd_pr__res_high_po_1p41 w 1.41 l 29 nx 44 guard 1 viagl 100] \
    r0      [list res  sky130_fd_pr__res_high_po_1p41 w 1.41 l 29 nx 24 guard 1 viagl 100] \
    r2      [list res  sky130_fd_pr__res_high_po_1p41 w 1.41 l 29 nx 51 guard 1 viagl 100]]

# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------
# A chain is a list of {units from to}. Each group is drawn as parallel units
# that all point the same way, and the next group turns back, so that every
# node sits on one side of the row. Returns {top bottom} for each unit.

proc chain_units {groups} {
    set units {}
    set up 1
    foreach group $groups {
        lassign $group count from to
        for {set index 0} {$index < $count} {incr index} {
            lappend units [expr {$up ? [list $from $to] : [list $to $from]}]
        }
        set up [expr {!$up}]
    }
    return $units
}

proc series {nodes} {
    set groups {}
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        lappend groups [list 1 $from $to]
    }
    return $groups
}

set r1a_nodes [list VA AT1 AT2 AT3 AT4 AT5 AT6 AT7 TAPA AB1 AB2 AB3 AB4 AB5 AB6 \
    AB7 AB8 AB9 AB10 AB11 AB12 VSS]
set r1b_nodes [string map {VA VB AT BT TAPA TAPB AB BB} $r1a_nodes]

set r0_groups [concat [series {VB F1 F2 F3 F4 P4}] \
    {{2 P4 P3a} {1 P3a P3} {2 P3 P2} {4 P2 P1} {8 P1 VN}}]
set r2_groups [concat [series {VSS Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13}] \
    {{8 Q13 T0} {4 T0 T1} {4 T1 T2} {4 T2 T3} {4 T3 T4} {4 T4 T5} {4 T5 T6} {4 T6 T7}}]

# R1A and R1B alternate unit by unit
set dummy {VSS VSS}
set r1_units [list $dummy]
foreach a [chain_units [series $r1a_nodes]] b [chain_units [series $r1b_nodes]] {
    lappend r1_units $a $b
}
lappend r1_units $dummy
set r0_units [list $dummy {*}[chain_units $r0_groups] $dummy]
set r2_units [list $dummy {*}[chain_units $r2_groups] $dummy]

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Rows from the bottom up. A MOS entry is {shape drain gate source bulk tag},
# a resistor entry {shape units}. Tags name the devices that the centroid
# report weighs.

set pair_array {
    {MN21 MN22 MN23}
    {MN24 MN1  MN25}
    {MN26 MN27 MN28}
}

set rows {}

# trim switches, tap select and trim inverters
set row {}
foreach {bit high low} {3 P3a P3 2 P3 P2 1 P2 P1 0 P1 VN} {
    for {set finger 0} {$finger < 4} {incr finger} {
        lappend row [list switch $high PTAT$bit $low VSS {}]
    }
}
foreach {drain gate source} {
    M01 TRIM0B T0   M01 TRIM0 T1   M23 TRIM0B T2   M23 TRIM0 T3
    M45 TRIM0B T4   M45 TRIM0 T5   M67 TRIM0B T6   M67 TRIM0 T7
    M03 TRIM1B M01  M03 TRIM1 M23  M47 TRIM1B M45  M47 TRIM1 M67
    VREF TRIM2B M03 VREF TRIM2 M47
} {
    lappend row [list select $drain $gate $source VSS {}]
}
foreach bit {0 1 2} {
    lappend row [list invn TRIM${bit}B TRIM$bit VSS VSS {}]
}
foreach bit {0 1 2} {
    lappend row [list invp TRIM${bit}B TRIM$bit VDD VDD {}]
}
lappend rows [list 1.5 $row]

# resistor field
lappend rows [list 1.5 [list [list r2 $r2_units]]]
lappend rows [list 1.5 [list [list r1 $r1_units] [list r0 $r0_units]]]

# weak-inversion pair, one dummy finger at each end of every row and one
# turned finger along the bottom and top of the array
lappend rows {1.5 {{rail}}}
foreach units [lreverse $pair_array] {
    set row [list {edge VSS VSS VSS VSS {}}]
    foreach unit $units {
        set net [expr {$unit eq "MN1" ? "VA" : "VN"}]
        lappend row [list pair $net $net VSS VSS $unit]
    }
    lappend row {edge VSS VSS VSS VSS {}}
    lappend rows [list 1.5 $row]
}
lappend rows {1.5 {{rail}}}

# mirrors, abutted so that the wells merge
set row [list {mirror VDD VDD VDD VDD {}}]
foreach branch {A B C C A B B C A} {
    set drain [dict get {A VA B VB C T7} $branch]
    lappend row [list mirror $drain VG VDD VDD $branch]
}
lappend row {mirror VDD VDD VDD VDD {}}
lappend rows [list 0 $row]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

generate_all corvane_core

# The edge rail is one pair finger turned a quarter, as long as a pair row.
lassign $bounds(edge) x0 y0 x1 y1
set rail_w [expr {round(([row_width 1.5 {edge pair pair pair edge}] - ($y1 - $y0 - 10)) * 100) / 100.0}]
set shape(rail) [list nfet sky130_fd_pr__nfet_01v8 w $rail_w l 2 nf 1 {*}$ring]
set turn(rail) 90
set terminal_proc(rail) rail_terminals
generate rail

# Magic turns a cell a quarter clockwise, so (x, y) goes to (y, -x). The drain
# stripe then lies along the top, the source along the bottom and the gate
# contact at the right end. Every terminal is VSS.
proc rail_terminals {cx cy} {
    global shape diff_shift gate_contact
    set w [dict get [lrange $shape(rail) 2 end] w]
    set half_pitch [expr {(2 + 0.29) / 2.0}]
    set gate [expr {$w / 2.0 - [dict get $diff_shift nfet] + [dict get $gate_contact nfet]}]
    list [list top $cx [expr {$cy + $half_pitch}] VSS] \
        [list bottom $cx [expr {$cy - $half_pitch}] VSS] \
        [list top [expr {$cx + $gate}] $cy VSS]
}

set row_count [place_rows $rows]

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# A channel is one side of one row. Nets found in more than one channel, and
# ports, run to a spine; TAPA and TAPB run to the left edge instead.

set ports {VDD VSS VG TAPA TAPB VREF PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0}
set probes {VA VB VN}
set left_nets {TAPA TAPB}

assign_tracks $row_count $ports $probes {} $left_nets
set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

draw_rows corvane_core $row_count
draw_spines $ports $top_edge

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label_nets $ports $probes $top_edge $left_nets

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
# Offsets are taken from the placed cell origins, which are the device centres.

proc centroid {places} {
    global row_bottom
    set sx 0.0
    set sy 0.0
    foreach place $places {
        lassign $place row cx cy
        set sx [expr {$sx + $cx}]
        set sy [expr {$sy + $cy + $row_bottom($row)}]
    }
    set count [llength $places]
    list [expr {$sx / $count}] [expr {$sy / $count}]
}

proc distance {a b} {
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}
}

set units {}
foreach unit [concat {*}$pair_array] {
    if {$unit ne "MN1"} {
        lappend units {*}$tagged($unit)
    }
}
set pair_um [distance [centroid $tagged(MN1)] [centroid $units]]

set mirror_um 0.0
foreach {first second} {A B A C B C} {
    set offset [distance [centroid $tagged($first)] [centroid $tagged($second)]]
    set mirror_um [expr {max($mirror_um, $offset)}]
}

set channel [open corvane_core.centroid w]
foreach {name value} [list pair_um $pair_um mirror_um $mirror_um] {
    puts [format "centroid %s = %.3f" $name $value]
    puts $channel [format "%s = %.3f" $name $value]
}
close $channel

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_cell corvane_core
