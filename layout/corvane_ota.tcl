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
# Rings carry first metal on their left side only, so stubs can cross the rest.

set ring {guard 1 botc 0 viagl 100}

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

# Offsets of the generated geometry from the cell origin, in um
set res_pitch     {rb 0.83 rz 1.89}
set res_end       2.05
set diff_shift    {nfet 0.155 pfet 0.18}
set gate_contact  {nfet 0.275 pfet 0.32}

# The MIM array brings each column's plates out on fourth-metal stubs that end
# at its top and bottom edges, the top plates' stub 0.99 um left of the column
# centre and the bottom plates' 15.41 um right of it.
set mim_stub_width  0.52
set mim_top_stub    -0.99
set mim_bottom_stub 15.41
set mim_column      33.06
set mim_columns     2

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
# Each unit turns back from the one before, so that every node sits on one
# side of the row. Returns {top bottom} for each unit.

proc series_units {nodes} {
    set units {}
    set up 1
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        lappend units [expr {$up ? [list $from $to] : [list $to $from]}]
        set up [expr {!$up}]
    }
    return $units
}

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
# Generated cells
# ------------------------------------------------------------------------------

proc generate {name} {
    global shape cell bounds
    set generator [lindex $shape($name) 1]
    set cell($name) [magic::gencell_makecell sky130::$generator {*}[lrange $shape($name) 2 end]]
    load corvane_scratch
    getcell $cell($name) child 0 0 parent 0 0
    set bounds($name) [lmap value [box values] {expr {$value * 0.005}}]
}

load corvane_scratch
snap internal
foreach name [array names shape] {
    generate $name
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# A terminal is {side x y net}, with y taken from the row bottom until the
# channel heights are known.

proc res_terminals {name units cx cy} {
    global shape bounds res_pitch res_end
    set l     [dict get [lrange $shape($name) 2 end] l]
    set pitch [dict get $res_pitch $name]
    set nx    [llength $units]
    set terminals {}
    set index 0
    foreach unit $units {
        lassign $unit top bottom
        set x [expr {$cx + ($index - ($nx - 1) / 2.0) * $pitch}]
        lappend terminals [list top $x [expr {$cy + $l / 2.0 + $res_end - 0.3}] $top]
        lappend terminals [list bottom $x [expr {$cy - $l / 2.0 - $res_end + 0.3}] $bottom]
        incr index
    }
    lassign $bounds($name) x0 y0
    lappend terminals [list bottom [expr {$cx + $x0 + 0.265}] [expr {$cy + $y0 + 0.6}] VSS]
    return $terminals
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
    set row_left($row_index) $x
    set height 0.0
    set terminals {}
    foreach item $items {
        set name [lindex $item 0]
        lassign $bounds($name) x0 y0 x1 y1
        set cx [expr {$x - $x0}]
        set cy [expr {-$y0}]
        if {[lindex $shape($name) 0] eq "res"} {
            lappend terminals {*}[res_terminals $name [lindex $item 1] $cx $cy]
        } elseif {[lindex $shape($name) 0] eq "cap"} {
            set miller_place [list $row_index $cx $cy]
        } else {
            lassign $item name drain gate source bulk
            lappend terminals {*}[mos_terminals $name $drain $gate $source $bulk $cx $cy]
        }
        lappend placed [list $row_index $cell($name) $cx $cy]
        set x [expr {$x + $x1 - $x0 + $gap}]
        set height [expr {max($height, $y1 - $y0)}]
    }
    set row_right($row_index) [expr {$x - $gap}]
    set row_height($row_index) $height
    set row_terminals($row_index) $terminals
    incr row_index
}
set row_count $row_index

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# A channel is one side of one row. Nets found in more than one channel, ports,
# probed nets and the Miller plates run to a spine. The plates take the two
# spines nearest the capacitor.

set ports  {VDD VSS INP INN OUT S1 PDH PB NB NS}
set probes {TAIL F1 F2 D5}
set plates {S1 CZ}

for {set row 0} {$row < $row_count} {incr row} {
    foreach terminal $row_terminals($row) {
        lassign $terminal side x y net
        dict lappend channel_nets "$row $side" $net $x
        dict set net_channels $net "$row $side" 1
    }
}
set spine_start [expr {$widest + 2.0}]

set spine_nets {}
foreach net [lsort [dict keys $net_channels]] {
    if {$net in $plates} {
        continue
    }
    if {[dict size [dict get $net_channels $net]] > 1 || $net in $ports || $net in $probes} {
        lappend spine_nets $net
    }
}
lappend spine_nets {*}$plates
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$spine_start + $index * $spine_pitch}]
    incr index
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
        if {[dict exists $spine_x $net]} {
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

load corvane_ota
snap internal
box values 0 0 0 0

foreach item $placed {
    lassign $item row name cx cy
    getcell $name child 0 0 parent [snap_um $cx]um [snap_um [expr {$cy + $row_bottom($row)}]]um
}

# One n-well over both pair rows and the channel between them, tied to TAIL
# through the pair rings and apart from the VDD well.
set lower [lindex $pair_rows 0]
set upper [lindex $pair_rows end]
rect nwell $row_left($lower) $row_bottom($lower) $row_right($lower) $row_top($upper)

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
    }
}

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------
# The top plates (S1) join on a fourth-metal bar above the array and the bottom
# plates (CZ) on one below it, and each bar runs right to its own spine.

lassign $miller_place row cap_x cap_y
set cap_y [expr {$cap_y + $row_bottom($row)}]
lassign $bounds(miller) x0 y0 x1 y1
set stub_reach [expr {$y1}]

set bar_gap   0.6
set bar_width 1.5
foreach {net offset sign} [list S1 $mim_top_stub 1 CZ $mim_bottom_stub -1] {
    set stub_end [expr {$cap_y + $sign * $stub_reach}]
    set bar_near [expr {$stub_end + $sign * $bar_gap}]
    set bar_far  [expr {$bar_near + $sign * $bar_width}]
    set bar_left 1e9
    for {set column 0} {$column < $mim_columns} {incr column} {
        set centre [expr {$cap_x + ($column - ($mim_columns - 1) / 2.0) * $mim_column}]
        set sx [expr {$centre + $offset}]
        rect m4 $sx [expr {min($stub_end, $bar_near)}] [expr {$sx + $mim_stub_width}] \
            [expr {max($stub_end, $bar_near)}]
        set bar_left [expr {min($bar_left, $sx)}]
    }
    set spine [dict get $spine_x $net]
    rect m4 $bar_left [expr {min($bar_near, $bar_far)}] [expr {$spine + 0.3}] \
        [expr {max($bar_near, $bar_far)}]
    set bar_y [expr {($bar_near + $bar_far) / 2.0}]
    rect via3 [expr {$spine - 0.16}] [expr {$bar_y - 0.16}] [expr {$spine + 0.16}] [expr {$bar_y + 0.16}]
    dict lappend spine_span $net $bar_y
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
    set sx [dict get $spine_x $net]
    box values [snap_um [expr {$sx - $spine_half}]]um [snap_um [expr {$top_edge - 0.4}]]um \
        [snap_um [expr {$sx + $spine_half}]]um [snap_um $top_edge]um
    label $net n metal3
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
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x0 y0 x1 y1
puts [format "corvane_ota %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

cellname delete corvane_scratch
writeall force
gds write corvane_ota.gds
quit -noprompt
