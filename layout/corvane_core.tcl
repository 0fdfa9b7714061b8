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
# Rings carry first metal on their left side only, so stubs can cross the rest.

set ring {guard 1 botc 0 viagl 100}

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

# Offsets of the generated geometry from the cell origin, in um
set res_pitch     1.89
set res_end       2.05
set diff_shift    {nfet 0.155 pfet 0.18}
set gate_contact  {nfet 0.275 pfet 0.32}

# ------------------------------------------------------------------------------
# Wiring grid
# ------------------------------------------------------------------------------
# Terminals reach second-metal tracks on first-metal stubs, in a channel above
# and below each row. Spines on third metal join the channels at the right.

set track_pitch  0.56
set track_half   0.16
set channel_gap  0.5
set spine_pitch  0.8
set spine_half   0.2
set row_space    0.6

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
# Generated cells
# ------------------------------------------------------------------------------

proc generate {name} {
    global shape cell bounds turn
    set generator [lindex $shape($name) 1]
    set cell($name) [magic::gencell_makecell sky130::$generator {*}[lrange $shape($name) 2 end]]
    load corvane_scratch
    getcell $cell($name) {*}$turn($name) child 0 0 parent 0 0
    set bounds($name) [lmap value [box values] {expr {$value * 0.005}}]
}

load corvane_scratch
snap internal
foreach name [array names shape] {
    set turn($name) {}
    generate $name
}

# The edge rail is one pair finger turned a quarter, as long as a pair row.
lassign $bounds(edge) x0 y0 x1 y1
set rail_w [expr {round(([row_width 1.5 {edge pair pair pair edge}] - ($y1 - $y0 - 10)) * 100) / 100.0}]
set shape(rail) [list nfet sky130_fd_pr__nfet_01v8 w $rail_w l 2 nf 1 {*}$ring]
set turn(rail) 90
generate rail

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# A terminal is {side x y net}, with y taken from the row bottom until the
# channel heights are known.

proc res_terminals {name units cx cy} {
    global shape bounds res_pitch res_end
    set l  [dict get [lrange $shape($name) 2 end] l]
    set nx [llength $units]
    set terminals {}
    set index 0
    foreach unit $units {
        lassign $unit top bottom
        set x [expr {$cx + ($index - ($nx - 1) / 2.0) * $res_pitch}]
        lappend terminals [list top $x [expr {$cy + $l / 2.0 + $res_end - 0.3}] $top]
        lappend terminals [list bottom $x [expr {$cy - $l / 2.0 - $res_end + 0.3}] $bottom]
        incr index
    }
    lassign $bounds($name) x0 y0
    lappend terminals [list bottom [expr {$cx + $x0 + 0.265}] [expr {$cy + $y0 + 0.6}] VSS]
    return $terminals
}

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

# Rows are centred on one vertical axis.
set widest 0.0
foreach entry $rows {
    set widest [expr {max($widest, [row_width {*}$entry])}]
}

set row_index 0
set placed {}
foreach entry $rows {
    lassign $entry gap items
    set x [snap_um [expr {($widest - [row_width $gap $items]) / 2.0}]]
    set height 0.0
    set terminals {}
    foreach item $items {
        set name [lindex $item 0]
        lassign $bounds($name) x0 y0 x1 y1
        set cx [expr {$x - $x0}]
        set cy [expr {-$y0}]
        if {$name eq "rail"} {
            lappend terminals {*}[rail_terminals $cx $cy]
        } elseif {[lindex $shape($name) 0] eq "res"} {
            lappend terminals {*}[res_terminals $name [lindex $item 1] $cx $cy]
        } else {
            lassign $item name drain gate source bulk tag
            lappend terminals {*}[mos_terminals $name $drain $gate $source $bulk $cx $cy]
            if {$tag ne ""} {
                lappend tagged($tag) [list $row_index $cx $cy]
            }
        }
        lappend placed [list $row_index $cell($name) $turn($name) $cx $cy]
        set x [expr {$x + $x1 - $x0 + $gap}]
        set height [expr {max($height, $y1 - $y0)}]
    }
    set row_height($row_index) $height
    set row_terminals($row_index) $terminals
    incr row_index
}
set row_count $row_index

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# A channel is one side of one row. Nets found in more than one channel, and
# ports, run to a spine; TAPA and TAPB run to the left edge instead.

set ports {VDD VSS VG TAPA TAPB VREF PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0}
set probes {VA VB VN}
set left_nets {TAPA TAPB}

set right_edge $widest
for {set row 0} {$row < $row_count} {incr row} {
    foreach terminal $row_terminals($row) {
        lassign $terminal side x y net
        dict lappend channel_nets "$row $side" $net $x
        dict set net_channels $net "$row $side" 1
    }
}
set left_edge -1.0
set spine_start [expr {$right_edge + 2.0}]

set spine_nets {}
foreach net [lsort [dict keys $net_channels]] {
    if {$net in $left_nets} {
        continue
    }
    if {[dict size [dict get $net_channels $net]] > 1 || $net in $ports || $net in $probes} {
        dict set spine_x $net [expr {$spine_start + [llength $spine_nets] * $spine_pitch}]
        lappend spine_nets $net
    }
}

# TAPA and TAPB tracks end at the same x, so the two straps have one length.
set tap_end -1e9
dict for {channel pairs} $channel_nets {
    foreach {net x} $pairs {
        if {$net in $left_nets} {
            set tap_end [expr {max($tap_end, $x + 0.3)}]
        }
    }
}

# greedy track assignment, one track for each net in a channel
dict for {channel pairs} $channel_nets {
    set spans {}
    foreach net [lsort -unique [dict keys $pairs]] {
        set xs {}
        foreach {name x} $pairs {
            if {$name eq $net} {lappend xs $x}
        }
        set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$net in $left_nets} {
            set low $left_edge
            set high $tap_end
        } elseif {[dict exists $spine_x $net]} {
            set high [expr {[dict get $spine_x $net] + 0.3}]
        }
        lappend spans [list $low $high $net]
    }
    lassign [pack_tracks $spans] tracks count
    dict set track_of $channel $tracks
    dict set track_count $channel $count
}

set top_edge [stack_rows $row_count]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

load corvane_core
snap internal
box values 0 0 0 0

foreach item $placed {
    lassign $item row name orientation cx cy
    getcell $name {*}$orientation child 0 0 parent [snap_um $cx]um [snap_um [expr {$cy + $row_bottom($row)}]]um
}

draw_stubs $row_count

# tracks, and the span of every spine
dict for {channel nets} $track_of {
    dict for {net placement} $nets {
        lassign $placement track low high
        set ty [track_y $channel $track]
        rect m2 $low [expr {$ty - $track_half}] $high [expr {$ty + $track_half}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
            dict lappend spine_span $net $ty
        }
        if {$net in $left_nets} {
            set tap_track($net) $ty
        }
    }
}

# spines
foreach net $spine_nets {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_span $net]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {$net in $ports ? $top_edge : max([tcl::mathfunc::max {*}$ys] + 0.3, $low + 1.0)}]
    rect m3 [expr {$sx - $spine_half}] $low [expr {$sx + $spine_half}] $high
    set spine_range($net) [list $low $high]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Ports sit at the cell edge. The probed inner nets are labelled on their
# spines, which a bench reaches as xdut.NAME.

set port_index 1
foreach net $ports {
    if {$net in $left_nets} {
        set ty $tap_track($net)
        box values [snap_um $left_edge]um [snap_um [expr {$ty - $track_half}]]um \
            [snap_um [expr {$left_edge + 0.4}]]um [snap_um [expr {$ty + $track_half}]]um
        label $net w metal2
    } else {
        set sx [dict get $spine_x $net]
        box values [snap_um [expr {$sx - $spine_half}]]um [snap_um [expr {$top_edge - 0.4}]]um \
            [snap_um [expr {$sx + $spine_half}]]um [snap_um $top_edge]um
        label $net n metal3
    }
    port make $port_index
    incr port_index
}
foreach net $probes {
    set sx [dict get $spine_x $net]
    lassign $spine_range($net) low high
    set middle [expr {($low + $high) / 2.0}]
    box values [snap_um [expr {$sx - $spine_half}]]um [snap_um [expr {$middle - 0.2}]]um \
        [snap_um [expr {$sx + $spine_half}]]um [snap_um [expr {$middle + 0.2}]]um
    label $net c metal3
}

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

select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x0 y0 x1 y1
puts [format "corvane_core %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

cellname delete corvane_scratch
writeall force
gds write corvane_core.gds
quit -noprompt
