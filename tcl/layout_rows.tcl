# ------------------------------------------------------------------------------
# layout_rows.tcl -- row, track and terminal procedures of the layouts
# ------------------------------------------------------------------------------
# Sourced by each script in layout/. The procedures read the shape table and
# the placement that the script sets up, and the grid and offsets below.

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

# Rings carry first metal on their left side only, so stubs can cross the rest.
set ring {guard 1 botc 0 viagl 100}

proc snap_um {value} {
    expr {round($value * 200) / 200.0}
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0]um [snap_um $y0]um [snap_um $x1]um [snap_um $y1]um
    paint $layer
}

proc row_width {gap items} {
    global bounds
    set width [expr {-$gap}]
    foreach item $items {
        lassign $bounds([lindex $item 0]) x0 y0 x1 y1
        set width [expr {$width + $x1 - $x0 + $gap}]
    }
    return $width
}

proc mos_terminals {name drain gate source bulk cx cy} {
    global shape bounds diff_shift gate_contact
    lassign $shape($name) kind
    set parameters [lrange $shape($name) 2 end]
    set w  [dict get $parameters w]
    set l  [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$cy - $w / 2.0 - [dict get $diff_shift $kind]}]

    set terminals {}
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set net [expr {$stripe % 2 ? $source : $drain}]
        lappend terminals [list bottom [expr {$cx + ($stripe - $nf / 2.0) * $pitch}] \
            [expr {$bottom + 0.2}] $net]
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend terminals [list top [expr {$cx + ($finger - ($nf - 1) / 2.0) * $pitch}] \
            [expr {$bottom + $w + [dict get $gate_contact $kind]}] $gate]
    }
    lassign $bounds($name) x0 y0
    lappend terminals [list bottom [expr {$cx + $x0 + 0.265}] [expr {$cy + $y0 + 0.6}] $bulk]
    return $terminals
}

proc channel_height {channel} {
    global track_count track_pitch channel_gap
    if {![dict exists $track_count $channel]} {
        return 0.0
    }
    expr {$channel_gap + [dict get $track_count $channel] * $track_pitch}
}

proc track_y {channel track} {
    global row_bottom row_top channel_gap track_pitch track_half
    lassign $channel row side
    set offset [expr {$channel_gap + $track * $track_pitch + $track_half}]
    if {$side eq "top"} {
        return [expr {$row_top($row) + $offset}]
    }
    expr {$row_bottom($row) - $offset}
}

# Channel tracks, first fit from the left. Each span is {low high net}, and
# two spans share a track with 0.5 um between them. Returns a dict of net to
# {track low high}, and the track count.
proc pack_tracks {spans} {
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.5 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set tracks $net [list $track $low $high]
    }
    return [list $tracks [llength $ends]]
}

# Row heights, bottom up, with each row's channels below and above it. Sets
# row_bottom and row_top and returns the top edge of the cell.
proc stack_rows {row_count} {
    global row_bottom row_top row_height row_space
    set y 0.0
    for {set row 0} {$row < $row_count} {incr row} {
        set y [expr {$y + [channel_height "$row bottom"]}]
        set row_bottom($row) $y
        set y [expr {$y + $row_height($row)}]
        set row_top($row) $y
        set y [expr {$y + [channel_height "$row top"] + $row_space}]
    }
    return [expr {$y + 1.0}]
}

# First-metal stubs from every terminal to its track, with the vias.
proc draw_stubs {row_count} {
    global row_terminals track_of row_bottom track_half
    for {set row 0} {$row < $row_count} {incr row} {
        foreach terminal $row_terminals($row) {
            lassign $terminal side x y net
            set channel "$row $side"
            lassign [dict get $track_of $channel $net] track
            set ty [track_y $channel $track]
            set y [expr {$y + $row_bottom($row)}]
            if {$side eq "top"} {
                rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + $track_half}]
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$ty - $track_half}] [expr {$x + 0.13}] $y
            }
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        }
    }
}

# ------------------------------------------------------------------------------
# Generator offsets
# ------------------------------------------------------------------------------
# Offsets of the generated geometry from the cell origin, in um. Resistor
# columns step by their width plus 0.48 um.

set res_pitch    {sky130_fd_pr__res_high_po_0p35 0.83 sky130_fd_pr__res_high_po_1p41 1.89}
set res_end      2.05
set diff_shift   {nfet 0.155 pfet 0.18}
set gate_contact {nfet 0.275 pfet 0.32}

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------
# shape(NAME) is {kind generator parameter value ...}, and turn(NAME), where
# it is set, the orientation that getcell takes. Every Magic run names its
# generated cells with the same pseudo-random suffixes, so each is renamed
# after the leaf that owns it. Otherwise the leaves overwrite one another's
# device cells in build/layout, and the top cell reads the wrong ones.

proc generate {name} {
    global shape cell bounds turn leaf_name
    set orientation [expr {[info exists turn($name)] ? $turn($name) : {}}]
    set generator [lindex $shape($name) 1]
    set made [magic::gencell_makecell sky130::$generator {*}[lrange $shape($name) 2 end]]
    set cell($name) ${leaf_name}_[string map {sky130_fd_pr__ {}} $made]
    cellname rename $made $cell($name)
    load corvane_scratch
    getcell $cell($name) {*}$orientation child 0 0 parent 0 0
    set bounds($name) [lmap value [box values] {expr {$value * 0.005}}]
}

proc generate_all {leaf} {
    global shape leaf_name
    set leaf_name $leaf
    load corvane_scratch
    snap internal
    foreach name [array names shape] {
        generate $name
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Every unit of a resistor array is {top bottom}, and the array's ring is VSS.

proc res_terminals {name units cx cy} {
    global shape bounds res_pitch res_end
    set l     [dict get [lrange $shape($name) 2 end] l]
    set pitch [dict get $res_pitch [lindex $shape($name) 1]]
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

# Rows come from the bottom up, each {gap items}, and are centred on one
# vertical axis. A MOS item is {shape drain gate source bulk ?tag?}, a
# resistor item {shape units} and a capacitor item {shape}. A shape with a
# terminal_proc gives its own terminals from its centre. A terminal is
# {side x y net}, with y taken from the row bottom until the channel heights
# are known. Returns the row count.
proc place_rows {rows} {
    global shape bounds cell turn terminal_proc widest placed tagged cap_place
    global row_left row_right row_height row_terminals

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
            if {[info exists terminal_proc($name)]} {
                lappend terminals {*}[$terminal_proc($name) $cx $cy]
            } elseif {[lindex $shape($name) 0] eq "res"} {
                lappend terminals {*}[res_terminals $name [lindex $item 1] $cx $cy]
            } elseif {[lindex $shape($name) 0] eq "cap"} {
                set cap_place($name) [list $row_index $cx $cy]
            } else {
                lassign $item name drain gate source bulk tag
                lappend terminals {*}[mos_terminals $name $drain $gate $source $bulk $cx $cy]
                if {$tag ne ""} {
                    lappend tagged($tag) [list $row_index $cx $cy]
                }
            }
            set orientation [expr {[info exists turn($name)] ? $turn($name) : {}}]
            lappend placed [list $row_index $cell($name) $orientation $cx $cy]
            set x [expr {$x + $x1 - $x0 + $gap}]
            set height [expr {max($height, $y1 - $y0)}]
        }
        set row_right($row_index) [expr {$x - $gap}]
        set row_height($row_index) $height
        set row_terminals($row_index) $terminals
        incr row_index
    }
    return $row_index
}

# Moves one placed row to the left or right edge of the widest row, with its
# terminals, tags and capacitors. Called before assign_tracks.
proc align_row {row side} {
    global widest placed tagged cap_place row_left row_right row_terminals
    set shift [snap_um [expr {$side eq "left" ? -$row_left($row) : $widest - $row_right($row)}]]

    set moved {}
    foreach item $placed {
        lassign $item index child orientation cx cy
        if {$index == $row} {
            set cx [expr {$cx + $shift}]
        }
        lappend moved [list $index $child $orientation $cx $cy]
    }
    set placed $moved

    set terminals {}
    foreach terminal $row_terminals($row) {
        lassign $terminal where x y net
        lappend terminals [list $where [expr {$x + $shift}] $y $net]
    }
    set row_terminals($row) $terminals

    foreach tag [array names tagged] {
        set places {}
        foreach place $tagged($tag) {
            lassign $place index cx cy
            if {$index == $row} {
                set cx [expr {$cx + $shift}]
            }
            lappend places [list $index $cx $cy]
        }
        set tagged($tag) $places
    }
    foreach name [array names cap_place] {
        lassign $cap_place($name) index cx cy
        if {$index == $row} {
            set cap_place($name) [list $index [expr {$cx + $shift}] $cy]
        }
    }

    set row_left($row)  [expr {$row_left($row) + $shift}]
    set row_right($row) [expr {$row_right($row) + $shift}]
}

# ------------------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------------------
# A channel is one side of one row. Nets found in more than one channel, ports
# and probed nets run to a third-metal spine right of the rows, and the nets
# in last take the spines furthest right in any case. A port that no device
# of the cell touches still gets a spine. Nets in left run to the
# left edge instead, and their tracks all end at one x, so that their straps
# have one length.

proc assign_tracks {row_count ports probes {last {}} {left {}}} {
    global row_terminals widest spine_pitch left_edge
    global channel_nets net_channels spine_x spine_nets track_of track_count

    set channel_nets [dict create]
    set net_channels [dict create]
    for {set row 0} {$row < $row_count} {incr row} {
        foreach terminal $row_terminals($row) {
            lassign $terminal side x y net
            dict lappend channel_nets "$row $side" $net $x
            dict set net_channels $net "$row $side" 1
        }
    }
    set left_edge -1.0
    set spine_start [expr {$widest + 2.0}]

    set spine_nets {}
    foreach net [lsort -unique [concat [dict keys $net_channels] $ports]] {
        if {$net in $last || $net in $left} {
            continue
        }
        if {$net in $ports || $net in $probes || [dict size [dict get $net_channels $net]] > 1} {
            lappend spine_nets $net
        }
    }
    lappend spine_nets {*}$last
    set spine_x [dict create]
    set index 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$spine_start + $index * $spine_pitch}]
        incr index
    }

    set left_end -1e9
    dict for {channel pairs} $channel_nets {
        foreach {net x} $pairs {
            if {$net in $left} {
                set left_end [expr {max($left_end, $x + 0.3)}]
            }
        }
    }

    # greedy track assignment, one track for each net in a channel
    set track_of [dict create]
    set track_count [dict create]
    dict for {channel pairs} $channel_nets {
        set spans {}
        foreach net [lsort -unique [dict keys $pairs]] {
            set xs {}
            foreach {name x} $pairs {
                if {$name eq $net} {lappend xs $x}
            }
            set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {$net in $left} {
                set low $left_edge
                set high $left_end
            } elseif {[dict exists $spine_x $net]} {
                set high [expr {[dict get $spine_x $net] + 0.3}]
            }
            lappend spans [list $low $high $net]
        }
        lassign [pack_tracks $spans] tracks count
        dict set track_of $channel $tracks
        dict set track_count $channel $count
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# Opens the cell, places the generated cells, and draws the stubs and tracks.
# Every track of a spine net gets a via to its spine, and the track heights of
# each spine go to spine_span and those of the left nets to left_track.

proc draw_rows {name row_count} {
    global placed row_bottom track_of track_half spine_x spine_span left_track
    load $name
    snap internal
    box values 0 0 0 0
    set spine_span [dict create]

    foreach item $placed {
        lassign $item row child orientation cx cy
        getcell $child {*}$orientation child 0 0 parent [snap_um $cx]um \
            [snap_um [expr {$cy + $row_bottom($row)}]]um
    }

    draw_stubs $row_count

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
            set left_track($net) $ty
        }
    }
}

# Port spines reach the top edge. A port with no track keeps a stub of 1 um
# at the top edge, which carries its label.
proc draw_spines {ports top_edge} {
    global spine_nets spine_x spine_span spine_half spine_range
    foreach net $spine_nets {
        set sx [dict get $spine_x $net]
        if {[dict exists $spine_span $net]} {
            set ys [dict get $spine_span $net]
        } else {
            set ys [list [expr {$top_edge - 1.0}]]
        }
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {$net in $ports ? $top_edge : max([tcl::mathfunc::max {*}$ys] + 0.3, $low + 1.0)}]
        rect m3 [expr {$sx - $spine_half}] $low [expr {$sx + $spine_half}] $high
        set spine_range($net) [list $low $high]
    }
}

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------
# Ports sit at the cell edge, in the order of the schematic's port list. The
# probed inner nets are labelled on their spines, which a bench reaches as
# xdut.NAME.

proc label_nets {ports probes top_edge {left {}}} {
    global spine_x spine_half spine_range left_edge left_track track_half
    set port_index 1
    foreach net $ports {
        if {$net in $left} {
            set ty $left_track($net)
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
}

proc write_cell {name} {
    select top cell
    lassign [lmap value [box values] {expr {$value * 0.005}}] x0 y0 x1 y1
    puts [format "%s %.2f x %.2f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    cellname delete corvane_scratch
    writeall force
    gds write $name.gds
    quit -noprompt
}


# ------------------------------------------------------------------------------
# Resistor chain
# ------------------------------------------------------------------------------
# Each unit turns back from the one before, so that every node joins two
# neighbouring units on one side of the row. Returns {top bottom} for each unit.
proc series_units {nodes} {
    set units {}
    set up 1
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        lappend units [expr {$up ? [list $from $to] : [list $to $from]}]
        set up [expr {!$up}]
    }
    return $units
}
# ------------------------------------------------------------------------------
# MIM plate bars
# ------------------------------------------------------------------------------
# A row of MIM units centred at X, Y, each plate reached by a fourth-metal stub
# REACH from the centre. The stubs of each plate join on a bar beside the
# array that runs to the plate's spine, where a via takes it down. The script
# sets mim_columns, mim_column (pitch), mim_stub_width and the stub offsets.
proc mim_bars {x y reach top_net top_offset bottom_net bottom_offset} {
    global mim_columns mim_column mim_stub_width spine_x spine_span
    set bar_gap   0.6
    set bar_width 1.5
    foreach {net offset sign} [list $top_net $top_offset 1 $bottom_net $bottom_offset -1] {
        set stub_end [expr {$y + $sign * $reach}]
        set bar_near [expr {$stub_end + $sign * $bar_gap}]
        set bar_far  [expr {$bar_near + $sign * $bar_width}]
        set bar_left 1e9
        for {set column 0} {$column < $mim_columns} {incr column} {
            set centre [expr {$x + ($column - ($mim_columns - 1) / 2.0) * $mim_column}]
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
}
