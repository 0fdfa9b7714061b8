# ------------------------------------------------------------------------------
# corvane.tcl -- Magic layout of the Corvane hard macro
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl layout_rows.tcl]
set out  [file join $root build layout]
file mkdir $out
cd $out

# Magic would load an old corvane.mag and add this run's cells to it.
file delete -force corvane.mag

# ------------------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------------------
# Each leaf port and the macro net that it joins, in the order of the leaf's
# own port list.

set joins {
    corvane_ota {
        VDD VDD  VSS VSS  INP TAPB  INN TAPA  OUT VG  S1 S1  PDH PDH
        PB PB  NB NB  NS NS
    }
    corvane_core {
        VDD VDD  VSS VSS  VG VG  TAPA TAPA  TAPB TAPB  VREF VRAW
        PTAT3 PTAT3  PTAT2 PTAT2  PTAT1 PTAT1  PTAT0 PTAT0
        TRIM2 TRIM2  TRIM1 TRIM1  TRIM0 TRIM0
    }
    corvane_startup {
        VDD VDD  VSS VSS  VG VG  TAPA TAPA  TAPB TAPB  S1 S1  PB PB
        NB NB  NS NS  SLH SLH  SLB SLB  STARTED STARTED
    }
    corvane_pd {
        VDD VDD  VSS VSS  PD PD  PDH PDH  PDB PDB  SLH SLH  SLB SLB
        VG VG  S1 S1  VRAW VRAW  PB PB  NB NB  NS NS
    }
    corvane_filter {
        VDD VDD  VSS VSS  VRAW VRAW  VREF VREF  FILTER FILTER  SLB SLB
    }
}

# macro pins, in the order of the subcircuit corvane, with their LEF class
set pins {
    VDD power  VSS ground  PD input  FILTER input  PTAT3 input  PTAT2 input
    PTAT1 input  PTAT0 input  TRIM2 input  TRIM1 input  TRIM0 input
    VREF output  STARTED output
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# Fourth-metal tracks run along a channel above the leaves, one a net, and
# third-metal risers join them to the leaf ports. The supplies take wide
# tracks at the top of the channel.

set leaf_gap       4.0
set channel_margin 2.0
set strap_pitch    1.2
set strap_half     0.25
set supply_pitch   4.0
set supply_half    1.0
set riser_half     0.2
set pin_pitch      6.0
set pin_left       6.0

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# Bounds and port labels are read from the drawn leaves, in um. A port is
# {x y edge}, where a top-edge port is a third-metal spine ending at y and a
# left-edge port a second-metal track starting at x.

proc read_leaf {leaf} {
    global leaf_bounds joins port_at
    load $leaf
    select top cell
    set leaf_bounds($leaf) [lmap value [box values] {expr {$value * 0.005}}]
    lassign $leaf_bounds($leaf) x0 y0 x1 y1
    foreach {port net} [dict get $joins $leaf] {
        if {[catch {findlabel $port}]} {
            error "corvane.tcl: $leaf has no label $port"
        }
        lassign [lmap value [box values] {expr {$value * 0.005}}] lx0 ly0 lx1 ly1
        if {abs($ly1 - $y1) < 0.01} {
            set port_at($leaf,$port) [list [expr {($lx0 + $lx1) / 2.0}] $ly1 top]
        } elseif {abs($lx0 - $x0) < 0.01} {
            set port_at($leaf,$port) [list $lx0 [expr {($ly0 + $ly1) / 2.0}] left]
        } else {
            error "corvane.tcl: $leaf port $port is not on its top or left edge"
        }
    }
}

foreach leaf [dict keys $joins] {
    read_leaf $leaf
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The OTA sits left of the core, so that the core's left-edge taps reach its
# inputs across one gap. The start-up and the power-down stage sit above the
# core, left of the core's port spines, so that those spines rise past them.
# The filter sits right of the core on the bottom edge, as far below the
# supply tracks as the macro allows, and the VREF end of its RF faces the
# macro's right edge.

proc width {leaf} {
    global leaf_bounds
    expr {[lindex $leaf_bounds($leaf) 2] - [lindex $leaf_bounds($leaf) 0]}
}

proc height {leaf} {
    global leaf_bounds
    expr {[lindex $leaf_bounds($leaf) 3] - [lindex $leaf_bounds($leaf) 1]}
}

# origin of each leaf so that its lower left corner lands on (x, y)
proc place {leaf x y} {
    global leaf_bounds origin
    lassign $leaf_bounds($leaf) x0 y0
    set origin($leaf) [list [snap_um [expr {$x - $x0}]] [snap_um [expr {$y - $y0}]]]
}

place corvane_ota 0 0
set core_left [expr {[width corvane_ota] + $leaf_gap}]
place corvane_core $core_left 0
set upper_bottom [expr {[height corvane_core] + $leaf_gap}]
place corvane_startup $core_left $upper_bottom
place corvane_pd [expr {$core_left + [width corvane_startup] + $leaf_gap}] $upper_bottom
place corvane_filter [expr {$core_left + [width corvane_core] + $leaf_gap}] 0

# port position in the macro
proc port_xy {leaf port} {
    global port_at origin
    lassign $port_at($leaf,$port) x y edge
    lassign $origin($leaf) ox oy
    list [expr {$x + $ox}] [expr {$y + $oy}] $edge
}

# the core's spines must rise clear of the upper leaves
set upper_right [expr {$core_left + [width corvane_startup] + $leaf_gap + [width corvane_pd]}]
foreach {port net} [dict get $joins corvane_core] {
    lassign [port_xy corvane_core $port] x y edge
    if {$edge eq "top" && $x - $riser_half < $upper_right + 1.0} {
        error "corvane.tcl: core port $port at x = $x lies under the upper leaves"
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# A connection is {x y edge}. The core's taps leave its left edge on second
# metal and rise in the gap to the OTA, TAPA nearer the core.

set riser_of_left {TAPA 1.2 TAPB 2.2}
foreach leaf [dict keys $joins] {
    foreach {port net} [dict get $joins $leaf] {
        lassign [port_xy $leaf $port] x y edge
        if {$edge eq "left"} {
            set riser [expr {$core_left - [dict get $riser_of_left $net]}]
            dict lappend connections $net [list $riser $y $edge $x]
        } else {
            dict lappend connections $net [list $x $y $edge $x]
        }
    }
}

# pins stand over the left part of the OTA, which has no port spines
set index 0
foreach {net class} $pins {
    dict set pin_x $net [expr {$pin_left + $index * $pin_pitch}]
    incr index
}

# tracks, signals from the bottom and the supplies on top. A port that joins
# nothing else in the macro (PDB) gets no track.
set top_of_leaves 0.0
foreach leaf [dict keys $joins] {
    lassign $origin($leaf) ox oy
    set top_of_leaves [expr {max($top_of_leaves, [lindex $leaf_bounds($leaf) 3] + $oy)}]
}
set y [expr {$top_of_leaves + $channel_margin}]
foreach net [lsort [dict keys $connections]] {
    if {$net in {VDD VSS}} {
        continue
    }
    if {[llength [dict get $connections $net]] == 1 && ![dict exists $pin_x $net]} {
        dict unset connections $net
        continue
    }
    dict set strap_y $net [expr {$y + $strap_half}]
    dict set strap_halves $net $strap_half
    set y [expr {$y + $strap_pitch}]
}
set y [expr {$y + $supply_pitch - $strap_pitch}]
foreach net {VSS VDD} {
    dict set strap_y $net [expr {$y + $supply_half}]
    dict set strap_halves $net $supply_half
    set y [expr {$y + $supply_pitch}]
}
set top_edge [expr {$y + $channel_margin}]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

load corvane
snap internal
box values 0 0 0 0

foreach leaf [dict keys $joins] {
    lassign $origin($leaf) ox oy
    getcell $leaf child 0 0 parent ${ox}um ${oy}um
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

dict for {net points} $connections {
    set ty   [dict get $strap_y $net]
    set half [dict get $strap_halves $net]
    set xs {}
    foreach point $points {
        lassign $point x y edge port_x
        if {$edge eq "left"} {
            rect m2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$port_x + 0.4}] [expr {$y + 0.16}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
            set from [expr {$y - 0.3}]
        } else {
            set from [expr {$y - 0.4}]
        }
        rect m3 [expr {$x - $riser_half}] $from [expr {$x + $riser_half}] [expr {$ty + $half}]
        via3_at $x $ty
        lappend xs $x
    }
    if {[dict exists $pin_x $net]} {
        set x [dict get $pin_x $net]
        set pin_half [expr {$net in {VDD VSS} ? $supply_half : $riser_half}]
        rect m3 [expr {$x - $pin_half}] [expr {$ty - $half}] [expr {$x + $pin_half}] $top_edge
        via3_at $x $ty
        lappend xs $x
    }
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect m4 $low [expr {$ty - $half}] $high [expr {$ty + $half}]
    dict set track_span $net [list $low $high]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Pins sit at the top edge. Every other macro net is labelled on its track,
# so that the extracted netlist names it.

set port_index 1
foreach {net class} $pins {
    set x [dict get $pin_x $net]
    set pin_half [expr {$net in {VDD VSS} ? $supply_half : $riser_half}]
    box values [snap_um [expr {$x - $pin_half}]]um [snap_um [expr {$top_edge - 0.4}]]um \
        [snap_um [expr {$x + $pin_half}]]um [snap_um $top_edge]um
    label $net n metal3
    port make $port_index
    switch $class {
        power   {port use power; port class bidirectional}
        ground  {port use ground; port class bidirectional}
        default {port use signal; port class $class}
    }
    incr port_index
}
dict for {net span} $track_span {
    if {[dict exists $pin_x $net]} {
        continue
    }
    lassign $span low
    set ty [dict get $strap_y $net]
    box values [snap_um [expr {$low + 0.1}]]um [snap_um [expr {$ty - 0.1}]]um \
        [snap_um [expr {$low + 0.3}]]um [snap_um [expr {$ty + 0.1}]]um
    label $net c metal4
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The LEF hides the inside of the macro under obstructions on every layer.

select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x0 y0 x1 y1
puts [format "corvane %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
save corvane
gds write corvane.gds
lef write corvane -hide
quit -noprompt
