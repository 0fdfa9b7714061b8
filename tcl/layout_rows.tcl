# ------------------------------------------------------------------------------
# layout_rows.tcl -- row, track and terminal procedures of the layouts
# ------------------------------------------------------------------------------
# Sourced by each script in layout/. The procedures read the shape, bounds,
# offset and grid variables that the script sets before it calls them.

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
