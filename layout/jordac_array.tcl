# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jordac_array.tcl
# Writes build/layout/jordac_array.gds from the kit's device generators and the floorplan in rtl/jordac_order.svh.

# FLOORPLAN
proc read_floorplan {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regexp {SITE_COLUMNS = (\d+);} $text -> ::columns
    regexp {SITE_ROWS = (\d+);} $text -> ::rows
    regexp {SITE_ELEMENT = \{([^\}]*)\}} $text -> body
    # Concatenations list the top field first.
    set values {}
    foreach {match value} [regexp -all -inline {6'd(\d+)} $body] { lappend values $value }
    set index 0
    foreach value [lreverse $values] {
        set ::site([expr {$index % $::columns}],[expr {$index / $::columns}]) $value
        incr index
    }
    if {$index != $::columns * $::rows} {
        error "SITE_ELEMENT holds $index sites, expected [expr {$::columns * $::rows}]"
    }
    set ::block_rows {}
    set block_columns {}
    for {set row 0} {$row < $::rows} {incr row} {
        for {set column 0} {$column < $::columns} {incr column} {
            set element $::site($column,$row)
            if {$element >= 31 && $element < 36 && [lsearch $::block_rows $row] < 0} { lappend ::block_rows $row }
            if {$element >= 31 && $element < 36 && [lsearch $block_columns $column] < 0} { lappend block_columns $column }
        }
    }
    set block_columns [lsort -integer $block_columns]
    set ::wide_gaps [list [lindex $block_columns 0] [expr {[lindex $block_columns end] + 1}]]

    # thermometer columns come in pairs, and the right column of each is drawn mirrored
    set ::thermo_columns {}
    set ::thermo_rows {}
    for {set row 0} {$row < $::rows} {incr row} {
        for {set column 0} {$column < $::columns} {incr column} {
            if {$::site($column,$row) < 31} {
                if {[lsearch $::thermo_columns $column] < 0} { lappend ::thermo_columns $column }
                if {[lsearch $::thermo_rows $row] < 0} { lappend ::thermo_rows $row }
            }
        }
    }
    set ::thermo_columns [lsort -integer $::thermo_columns]
    set ::thermo_rows [lsort -integer $::thermo_rows]
    set ::mirrored_columns {}
    foreach column $::thermo_columns {
        if {[lsearch $::thermo_columns [expr {$column - 1}]] >= 0 && [lsearch $::mirrored_columns [expr {$column - 1}]] < 0} {
            lappend ::mirrored_columns $column
        } elseif {[lsearch $::thermo_columns [expr {$column + 1}]] < 0} {
            error "thermometer column $column has no partner"
        }
    }

    # The guard dummy below the bridge is left out, so that the LSB node reaches the bridge on met4
    # across the empty site. A met5 strap over that dummy carried about 2.3 fF. A grounded met3 strip
    # on the empty site guards the bridge in its place.
    foreach key [array names ::site] {
        if {$::site($key) == $::BRIDGE} { lassign [split $key ,] bridge_column bridge_row }
    }
    if {$::site($bridge_column,[expr {$bridge_row - 1}]) != $::DUMMY} { error "no guard dummy below the bridge" }
    set ::site($bridge_column,[expr {$bridge_row - 1}]) $::EMPTY
}

set THERMO 31
set BRIDGE 36
set DUMMY 37
set RESET 38
set EMPTY 39                                 ;# a site left without a unit by this script

# UNIT GEOMETRY
# Offsets inside one kit unit of 5 x 5 um, measured from the lower left of its met3 plate with the
# bottom-plate contact strip on the right.
set plate_width 6.86
set plate_height 5.4
set capm_edge 5.2
set pad_low 0.395
set pad_high 5.005
set strip_low 6.36
set strip_high 6.84

# The pitch is the closest that capm.11 allows, 1.34 um from each capm to the next met3 plate in both
# directions. Neighbours that close shield most of each pad's fringe from the substrate.
set pitch_x 8.0
set guard_gap 2.0
set pitch_y 6.6

# Met5 straps over the left of the thermometer columns carry VG. The capm contact fills the whole
# pad, so each pad reaches its strap through a met4 tab and a minimum via4 (Magic draws via4 with its
# metal enclosure) in the row gap above it. Every unit has the same tab, and it is kept small because
# its fringe adds to the LSB node.
set strap_low 0.45
set strap_high 2.05
set tab_low 0.66
set tab_high 1.84
set tab_top 6.28
set via4_low 5.1
set via4_high 6.28
set link_low 5.64                            ;# met4 links in a row gap, 0.3 um above the strips
set skip_width 0.5                           ;# LSB tab across the empty site below the bridge
set skip_entry 1.6                           ;# full tab width below the bridge's plate
set guard_low 2.2                            ;# met3 strip on that site, 3.6 um from each capm
set guard_high 3.2
set guard_notch 0.6                          ;# from the full tab's edge
set shield_low 7.24                          ;# grounded met4 in a column gap, 0.4 um from strip and pad
set shield_high [expr {$pitch_x + $pad_low - 0.4}]

# BOTTOM ROUTING
set track_start 4.85                         ;# feed of block row 1, further rows step left, clear of the tabs
set track_step 0.35
set channel_tracks {6.18 6.48 6.78 7.28}     ;# upper thermometer rows from the middle up, the last under the channel shield
set channel_shield {7.15 7.71}               ;# grounded met4 over the middle of a mirrored pair's gap, 0.31 um from each strip
set port_start 0.6                           ;# ports of a thermometer pair, 1 um apart from the pair's left
set track_half 0.08
set spread_start 7.6                         ;# below the ring the tracks spread to 1 um pitch
set spread_step 1.0
set jog_top -0.6
set jog_step 0.4
set via2_low 5.45                            ;# 0.25 um clear of the capm, inside the plate
set via2_high 5.85
set bus_pitch 0.9
set lsb_bus_top -4.6                         ;# met1 bus of LSB bit 0, bits 1 to 4 below it
set vss_bus {-9.6 -8.8}
set reset_rows_top -3.0                      ;# met1 rows of the reset switch's gate, source and tap
set reset_rows_step 0.45
set rsta_y -13.0
set vcm_y -14.0
set port_y -11.0
set feedback_offset 4.8                      ;# from the top of the array to the bottom of CF's ring
set feedback_rows 4                          ;# CF units in rows of columns 1 to 10

# Magic's internal unit is 5 nm, the manufacturing grid
proc grid {microns} { return [expr {round($microns / 0.005)}] }

# The LSB block's columns stand a little further from their guard columns, whose bottom-plate strips
# would otherwise face the block's pads.
proc xleft {column} {
    set x [expr {$column * $::pitch_x}]
    foreach edge $::wide_gaps { if {$column >= $edge} { set x [expr {$x + $::guard_gap}] } }
    return $x
}
proc ybottom {row} { return [expr {$row * $::pitch_y}] }

# Every shape is drawn in the P half's own coordinates and mirrored about the axis for the N half.
# Inside a mirrored thermometer site it is first mirrored about the centre of the unit.
proc rect {layer x1 y1 x2 y2} {
    if {[info exists ::mirror_x]} {
        lassign [list [expr {2 * $::mirror_x - $x2}] [expr {2 * $::mirror_x - $x1}]] x1 x2
    }
    if {$::half eq "N"} {
        set mirrored [list [expr {2 * $::axis - $x2}] [expr {2 * $::axis - $x1}]]
        lassign $mirrored x1 x2
    }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    if {$::half eq "N"} {
        set mirrored [list [expr {2 * $::axis - $x2}] [expr {2 * $::axis - $x1}]]
        lassign $mirrored x1 x2
    }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    lappend ::ports $name
}

# MIRRORED COLUMNS
# The right column of each thermometer pair is drawn mirrored, with its tabs, strap and feeds, so that
# the bottom-plate strips of a pair face each other across their gap and every VG pad and strap of
# the pair faces a dummy column. The dummies in these columns keep the usual orientation.
proc is_mirrored {column {row -1}} {
    if {[lsearch $::mirrored_columns $column] < 0} { return 0 }
    return [expr {$row < 0 || $::site($column,$row) < $::THERMO}]
}

proc mirror_site {column {row -1}} {
    if {[is_mirrored $column $row]} {
        set ::mirror_x [expr {[xleft $column] + 0.5 * $::plate_width}]
    } else {
        unset -nocomplain ::mirror_x
    }
}

# Both edges of a stretch given from the left of an unmirrored unit
proc column_span {column row low high} {
    set x [xleft $column]
    if {[is_mirrored $column $row]} {
        return [list [expr {$x + $::plate_width - $high}] [expr {$x + $::plate_width - $low}]]
    }
    return [list [expr {$x + $low}] [expr {$x + $high}]]
}

proc place_at {x y name mirrored} {
    if {$::half eq "N"} {
        set x [expr {2 * $::axis - $x - $::plate_width}]
    }
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 5 l 5
    if {($::half eq "N") != $mirrored} {
        select cell $name
        sideways
        select clear
    }
}

proc place_unit {column row} {
    place_at [xleft $column] [ybottom $row] [format "C%s_%d_%d" $::half $column $row] [is_mirrored $column $row]
}

# A tab of the LSB node that runs from the unit at x, y through the empty site above into the next pad.
# It is narrow over the empty site, where it adds only to Cp, and takes the full width from just below
# the plate that it enters, so that its coupling to that plate matches a full tab's.
proc draw_skip_tab {x y} {
    set centre [expr {$x + 0.5 * ($::tab_low + $::tab_high)}]
    set entry [expr {$y + 2 * $::pitch_y - $::skip_entry}]
    rect m4 [expr {$centre - 0.5 * $::skip_width}] [expr {$y + $::tab_top - 0.1}] [expr {$centre + 0.5 * $::skip_width}] $entry
    rect m4 [expr {$x + $::tab_low}] $entry [expr {$x + $::tab_high}] [expr {$y + 2 * $::pitch_y + $::pad_low + 0.5}]
}

# VG on met2 from the bridge's bottom plate up to top, returning the line's centre
proc draw_bridge_vg {x y top} {
    set vg_x [expr {$x + 0.5 * ($::via2_low + $::via2_high)}]
    rect via2 [expr {$x + $::via2_low}] [expr {$y + 4.7}] [expr {$x + $::via2_high}] [expr {$y + 5.1}]
    rect m2 [expr {$vg_x - 0.3}] [expr {$y + 4.6}] [expr {$vg_x + 0.3}] $top
    return $vg_x
}

proc draw_tab {x y {strapped 1}} {
    rect m4 [expr {$x + $::tab_low}] [expr {$y + 4.9}] [expr {$x + $::tab_high}] [expr {$y + $::tab_top}]
    if {$strapped} {
        rect via4 [expr {$x + $::tab_low}] [expr {$y + $::via4_low}] [expr {$x + $::tab_high}] [expr {$y + $::via4_high}]
    }
}

# DUMMIES
# Both plates on VSS: a met4 jumper from pad to strip, strips joined through the row gaps and
# jumpers across the column gaps, so every dummy outside the blocks reaches the ring.
proc is_dummy {column row} {
    if {$column < 0 || $row < 0 || $column >= $::columns || $row >= $::rows} { return 0 }
    return [expr {$::site($column,$row) == $::DUMMY}]
}

proc is_bridge {column row} {
    if {$row >= $::rows} { return 0 }
    return [expr {$::site($column,$row) == $::BRIDGE}]
}

proc is_lsb {column row} {
    return [expr {$::site($column,$row) >= $::THERMO && $::site($column,$row) < $::BRIDGE}]
}

proc draw_dummy {column row} {
    draw_dummy_at [xleft $column] [ybottom $row] [is_dummy $column [expr {$row + 1}]] \
        [expr {[is_dummy [expr {$column + 1}] $row] ? [xleft [expr {$column + 1}]] : ""}]
}

proc draw_dummy_at {x y up right} {
    rect m4 [expr {$x + $::pad_high - 0.1}] [expr {$y + 2.0}] [expr {$x + $::strip_low + 0.1}] [expr {$y + 3.4}]
    if {$up} {
        rect m4 [expr {$x + $::strip_low}] [expr {$y + 5.0}] [expr {$x + $::strip_high}] [expr {$y + $::pitch_y + 0.4}]
    }
    if {$right ne ""} {
        rect m4 [expr {$x + $::strip_high - 0.1}] [expr {$y + 2.0}] [expr {$right + $::pad_low + 0.1}] [expr {$y + 3.4}]
    }
}

# FEEDS
# Each unit of a block takes its own met2 track under its column, down past the ring to the ports.
# A track runs under met3 plates everywhere but in the row gaps, away from every VG strap.
proc track_x {column row} {
    return [expr {[xleft $column] + $::track_start - $::track_step * ($row - 1)}]
}

proc draw_feed {column row bottom} {
    set x [xleft $column]
    set y [ybottom $row]
    set track [track_x $column $row]
    rect via2 [expr {$x + $::via2_low}] [expr {$y + 0.3}] [expr {$x + $::via2_high}] [expr {$y + 0.7}]
    rect m2 [expr {$track - $::track_half}] [expr {$y + 0.25}] [expr {$x + $::via2_high + 0.1}] [expr {$y + 0.75}]

    # Tracks that move right jog in order from the right, those that move left from the left, so none cross
    set spread [expr {$x + $::spread_start - $::spread_step * ($row - 1)}]
    if {$spread > $track} {
        set level [expr {$row - 1}]
    } else {
        set level [expr {8 - $row}]
    }
    set jog [expr {$::jog_top - $::jog_step * $level}]
    rect m2 [expr {$track - $::track_half}] [expr {$jog - $::track_half}] [expr {$track + $::track_half}] [expr {$y + 0.75}]
    rect m2 [expr {min($track, $spread) - $::track_half}] [expr {$jog - $::track_half}] [expr {max($track, $spread) + $::track_half}] [expr {$jog + $::track_half}]
    rect m2 [expr {$spread - $::track_half}] $bottom [expr {$spread + $::track_half}] [expr {$jog + $::track_half}]
    return $spread
}

# The lower half of the thermometer rows take tracks left of their via2, as the block does. The upper
# half, whose tracks cross the most row gaps, run down between the strips of their pair, far from
# the straps, under a plate or the channel shield. They stay out of the open part of the gap, where a
# track picks up 0.03 to 0.05 fF more from VG. A track that moves right below the ring jogs in order
# from the right, one that moves left from the left, so none cross.
proc thermo_track {column row} {
    set middle [expr {([lindex $::thermo_rows 0] + [lindex $::thermo_rows end] + 1) / 2}]
    if {$row < $middle} {
        set offset [expr {$::track_start - $::track_step * ($row - [lindex $::thermo_rows 0])}]
    } else {
        set offset [lindex $::channel_tracks [expr {$row - $middle}]]
    }
    return [lindex [column_span $column $row $offset $offset] 0]
}

proc draw_thermo_feeds {columns side} {
    set feeds {}
    foreach column $columns {
        for {set row 0} {$row < $::rows} {incr row} {
            if {$::site($column,$row) < $::THERMO} {
                lappend feeds [list [thermo_track $column $row] $column $row]
            }
        }
    }
    set feeds [lsort -real -index 0 $feeds]

    # A grounded met2 guard beside the lower feeds, on the strap side, reaches VSS through the
    # bottom plate of the dummy above the column.
    set first [lindex $::thermo_rows 0]
    set last [lindex $::thermo_rows end]
    set middle [expr {($first + $last + 1) / 2}]
    set guard [expr {$::track_start - $::track_step * ($middle - $first)}]
    foreach column $columns {
        if {$::site($column,[expr {$last + 1}]) != $::DUMMY} { error "no dummy above thermometer column $column" }
        lassign [column_span $column $last $guard $guard] guard_x
        set top [ybottom [expr {$last + 1}]]
        rect m2 [expr {$guard_x - $::track_half}] [expr {[ybottom [expr {$first - 1}]] + 0.25}] [expr {$guard_x + $::track_half}] [expr {$top + 0.75}]
        lassign [column_span $column [expr {$last + 1}] $::via2_low $::via2_high] via_left via_right
        rect via2 $via_left [expr {$top + 0.3}] $via_right [expr {$top + 0.7}]
        rect m2 [expr {min($guard_x - $::track_half, $via_left - 0.1)}] [expr {$top + 0.25}] [expr {max($guard_x + $::track_half, $via_right + 0.1)}] [expr {$top + 0.75}]
    }

    set left [xleft [lindex $columns 0]]
    set index 0
    set lefts {}
    set rights {}
    foreach feed $feeds {
        set spreads($index) [expr {$left + $::port_start + $::spread_step * $index}]
        if {$spreads($index) < [lindex $feed 0]} { lappend lefts $index } else { set rights [linsert $rights 0 $index] }
        incr index
    }
    foreach group [list $lefts $rights] {
        set level 0
        foreach index $group {
            set jogs($index) [expr {$::jog_top - $::jog_step * $level}]
            incr level
        }
    }

    set index 0
    foreach feed $feeds {
        lassign $feed track column row
        set y [ybottom $row]
        lassign [column_span $column $row $::via2_low $::via2_high] via_left via_right
        rect via2 $via_left [expr {$y + 0.3}] $via_right [expr {$y + 0.7}]
        rect m2 [expr {min($track - $::track_half, $via_left - 0.1)}] [expr {$y + 0.25}] [expr {max($track + $::track_half, $via_right + 0.1)}] [expr {$y + 0.75}]
        set spread $spreads($index)
        set jog $jogs($index)
        rect m2 [expr {$track - $::track_half}] [expr {$jog - $::track_half}] [expr {$track + $::track_half}] [expr {$y + 0.75}]
        rect m2 [expr {min($track, $spread) - $::track_half}] [expr {$jog - $::track_half}] [expr {max($track, $spread) + $::track_half}] [expr {$jog + $::track_half}]
        rect m2 [expr {$spread - $::track_half}] [expr {$::port_y - 0.5}] [expr {$spread + $::track_half}] [expr {$jog + $::track_half}]
        port_label "$side$::site($column,$row)" m2 [expr {$spread - $::track_half}] [expr {$::port_y - 0.5}] [expr {$spread + $::track_half}] $::port_y
        incr index
    }
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via_stack {x y from to} {
    # Square stack of vias from metal 'from' up to metal 'to', 1.6 um on a side
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
    rect [lindex $layers [expr {$to - 1}]] [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# ONE HALF
proc draw_half {half} {
    set ::half $half
    set side [expr {$half eq "P" ? "BOTP" : "BOTN"}]
    set vg [expr {$half eq "P" ? "VGP" : "VGN"}]
    set top [expr {$::rows * $::pitch_y}]

    for {set column 0} {$column < $::columns} {incr column} {
        for {set row 0} {$row < $::rows} {incr row} {
            if {$::site($column,$row) < $::RESET} { place_unit $column $row }
        }
    }

    # Top plates, columns by their elements
    set lsb_columns {}
    set thermo_columns {}
    for {set column 0} {$column < $::columns} {incr column} {
        for {set row 0} {$row < $::rows} {incr row} {
            set element $::site($column,$row)
            set x [xleft $column]
            set y [ybottom $row]
            mirror_site $column $row
            if {$element < $::THERMO} {
                if {[lsearch $thermo_columns $column] < 0} { lappend thermo_columns $column }
            } elseif {$element < $::BRIDGE} {
                if {[lsearch $lsb_columns $column] < 0} { lappend lsb_columns $column }
            }
            if {$element == $::DUMMY} {
                draw_dummy $column $row
            } elseif {$element < $::RESET} {
                # no tab of the LSB node meets met5
                set strapped [expr {$element < $::THERMO}]
                draw_tab $x $y $strapped
            }
        }
    }
    unset -nocomplain ::mirror_x

    # VG: thermometer straps from below the ring to a bus above it
    set vg_bus_low [expr {$top + 1.2}]
    set vg_bus_high [expr {$vg_bus_low + 1.6}]
    foreach column $thermo_columns {
        lassign [column_span $column -1 $::strap_low $::strap_high] strap_left strap_right
        rect m5 $strap_left [expr {[ybottom 1] - 1.0}] $strap_right $vg_bus_high
    }
    set first [lindex [lsort -integer $thermo_columns] 0]
    set last [lindex [lsort -integer $thermo_columns] end]
    set vg_bus_right [lindex [column_span $last -1 $::strap_low $::strap_high] 1]
    rect m5 [expr {[xleft $first] + $::strap_low}] $vg_bus_low $vg_bus_right $vg_bus_high
    port_label $vg m5 [expr {[xleft $first] + $::strap_low}] $vg_bus_low [expr {[xleft $first] + $::strap_high}] $vg_bus_high

    # LSB node
    # The LSB units and the bridge join on met4 alone: each tab runs on up into the pad of the unit
    # above it, and a link in one row gap joins the columns, so that no met5 lies over the block,
    # because met5 over the array fringes strongly to the substrate. The tab below the bridge crosses
    # the empty guard site. The reset switch sits under the empty site inside the block, where its
    # drain faces the LSB units' own plates rather than grounded dummies.
    set bridge_column -1
    for {set column 0} {$column < $::columns} {incr column} {
        for {set row 0} {$row < $::rows} {incr row} {
            if {$::site($column,$row) == $::BRIDGE} { set bridge_column $column; set bridge_row $row }
        }
    }
    set block_first [lindex $::block_rows 0]
    set block_last [lindex $::block_rows end]
    set ::guard_x [xleft [expr {[lindex [lsort -integer $lsb_columns] 0] - 1}]]
    foreach column $lsb_columns {
        set x [xleft $column]
        for {set row $block_first} {$row <= $block_last} {incr row} {
            set y [ybottom $row]
            if {[is_lsb $column $row] && [is_lsb $column [expr {$row + 1}]]} {
                rect m4 [expr {$x + $::tab_low}] [expr {$y + $::tab_top - 0.1}] [expr {$x + $::tab_high}] [expr {$y + $::pitch_y + $::pad_low + 0.5}]
            } elseif {[is_lsb $column $row] && [is_empty $column [expr {$row + 1}]]} {
                draw_skip_tab $x $y
                if {[is_reset $column [expr {$row + 1}]]} { draw_reset $column [expr {$row + 1}] }
            }
        }
    }
    set lsb_first [lindex [lsort -integer $lsb_columns] 0]
    set lsb_last [lindex [lsort -integer $lsb_columns] end]
    set y [ybottom [expr {$block_last - 1}]]
    rect m4 [expr {[xleft $lsb_first] + $::tab_low}] [expr {$y + $::link_low}] [expr {[xleft $lsb_last] + $::tab_high}] [expr {$y + $::tab_top}]

    # Thermometer columns side by side get a grounded met4 line in their gap, joined to the ring's
    # jumpers at both ends. In the same orientation it lies between the bottom-plate strip of one and
    # the VG pad of the next. Between the two strips of a mirrored pair it covers the upper feeds.
    foreach column $thermo_columns {
        if {[is_mirrored [expr {$column + 1}]]} {
            set x [xleft $column]
            lassign $::channel_shield low high
            rect m4 [expr {$x + $low}] [expr {[ybottom 0] + 2.0}] [expr {$x + $high}] [expr {[ybottom [expr {$block_last + 1}]] + 3.4}]
        } elseif {[lsearch $thermo_columns [expr {$column + 1}]] >= 0} {
            set x [xleft $column]
            rect m4 [expr {$x + $::shield_low}] [expr {[ybottom 0] + 2.0}] [expr {$x + $::shield_high}] [expr {[ybottom [expr {$block_last + 1}]] + 3.4}]
        }
    }

    # Bridge bottom plate: VG comes down on met2 under the ring dummy above it
    set vg_x [draw_bridge_vg [xleft $bridge_column] [ybottom $bridge_row] $vg_bus_high]
    via_stack $vg_x [expr {$vg_bus_low + 0.8}] 2 5
    rect m5 [expr {$vg_x - 0.8}] $vg_bus_low $vg_bus_right $vg_bus_high

    # Bridge guard: a met3 strip across the empty site below the bridge, which keeps VG's plate from
    # the LSB feeds below. It stops short of the LSB tab, whose fringe onto it would add to Cp, and
    # reaches VSS through a via3 and a met4 jumper into the pad of the dummy to its right.
    set x [xleft $bridge_column]
    set y [ybottom [expr {$bridge_row - 1}]]
    set middle [expr {0.5 * ($::guard_low + $::guard_high)}]
    rect m3 [expr {$x + $::tab_high + $::guard_notch}] [expr {$y + $::guard_low}] [expr {$x + $::plate_width}] [expr {$y + $::guard_high}]
    rect via3 [expr {$x + 5.6}] [expr {$y + $middle - 0.3}] [expr {$x + 6.2}] [expr {$y + $middle + 0.3}]
    rect m4 [expr {$x + 5.4}] [expr {$y + $middle - 0.7}] [expr {[xleft [expr {$bridge_column + 1}]] + $::pad_low + 0.1}] [expr {$y + $middle + 0.7}]

    # Feeds and their ports
    for {set bit 0} {$bit < 5} {incr bit} { set bus_y($bit) [expr {$::lsb_bus_top - $bit * $::bus_pitch}] }
    set bus_left [expr {[xleft $lsb_first]}]
    set bus_right [expr {[xleft $lsb_last] + $::spread_start + 0.3}]
    for {set bit 0} {$bit < 5} {incr bit} {
        rect m1 $bus_left [expr {$bus_y($bit) - 0.2}] $bus_right [expr {$bus_y($bit) + 0.2}]
    }
    lassign $::vss_bus vss_low vss_high
    rect m1 [expr {-0.5}] $vss_low $::axis $vss_high
    foreach column $::mirrored_columns {
        draw_thermo_feeds [list [expr {$column - 1}] $column] $side
    }
    for {set column 0} {$column < $::columns} {incr column} {
        for {set row 1} {$row < $::rows - 1} {incr row} {
            set element $::site($column,$row)
            if {$element >= $::THERMO && $element < $::BRIDGE} {
                set bit [expr {$element - $::THERMO}]
                if {[info exists bit_port($bit)]} {
                    set track [draw_feed $column $row [expr {$bus_y($bit) - 0.2}]]
                } else {
                    set track [draw_feed $column $row [expr {$::port_y - 0.5}]]
                    set bit_port($bit) 1
                    port_label "$side$element" m2 [expr {$track - $::track_half}] [expr {$::port_y - 0.5}] [expr {$track + $::track_half}] $::port_y
                }
                via1_at $track $bus_y($bit)
            } elseif {$element == $::DUMMY && ![is_dummy [expr {$column - 1}] $row] && ![is_dummy [expr {$column + 1}] $row]
                      && ![is_dummy $column [expr {$row - 1}]] && ![is_dummy $column [expr {$row + 1}]]} {
                # A spare dummy inside a block reaches VSS like a feed
                draw_dummy $column $row
                set track [draw_feed $column $row [expr {$vss_low}]]
                via1_at $track [expr {0.5 * ($vss_low + $vss_high)}]
            }
        }
    }

    # Ring to VSS through the bottom-left dummy
    set x [xleft 0]
    rect via2 [expr {$x + $::via2_low}] 0.3 [expr {$x + $::via2_high}] 0.7
    rect m2 [expr {$x + $::via2_low - 0.1}] $vss_low [expr {$x + $::via2_high + 0.1}] 0.8
    via1_at [expr {$x + 0.5 * ($::via2_low + $::via2_high)}] [expr {0.5 * ($vss_low + $vss_high)}]
    if {$half eq "P"} {
        port_label VSS m1 -0.5 $vss_low 0.5 $vss_high
    }

    draw_feedback $vg_bus_low
}

# FEEDBACK CAPACITOR
# CF is a block of units at the array's columns and pitch above the VG bus, with its own dummy ring.
# Its top plates reach the bus on met5 straps like the thermometer units. Its bottom plates join on
# met2 under their own plates and leave upwards under the ring, so the output stays far from the LSB
# block. Two met4 lines join its ring to the array's ring at the outer columns.
proc draw_feedback {vg_bus_low} {
    set output [expr {$::half eq "P" ? "OUTN" : "OUTP"}]
    set base [expr {$::rows * $::pitch_y + $::feedback_offset}]
    set last_column [expr {$::columns - 1}]
    set last_row [expr {$::feedback_rows + 1}]
    if {($::columns - 2) * $::feedback_rows != 40} { error "CF must hold 40 units" }
    for {set column 0} {$column <= $last_column} {incr column} {
        for {set row 0} {$row <= $last_row} {incr row} {
            set x [xleft $column]
            set y [expr {$base + $row * $::pitch_y}]
            place_at $x $y [format "F%s_%d_%d" $::half $column $row] 0
            set ring [expr {$column == 0 || $column == $last_column || $row == 0 || $row == $last_row}]
            if {$ring} {
                set up [expr {($column == 0 || $column == $last_column) && $row < $last_row}]
                set right [expr {($row == 0 || $row == $last_row) && $column < $last_column ? [xleft [expr {$column + 1}]] : ""}]
                draw_dummy_at $x $y $up $right
            } else {
                draw_tab $x $y 1
                rect via2 [expr {$x + $::via2_low}] [expr {$y + 0.3}] [expr {$x + $::via2_high}] [expr {$y + 0.7}]
            }
        }
    }

    # top plates to the VG bus
    set strap_top [expr {$base + $::feedback_rows * $::pitch_y + $::via4_high + 0.2}]
    for {set column 1} {$column < $last_column} {incr column} {
        set x [xleft $column]
        rect m5 [expr {$x + $::strap_low}] $vg_bus_low [expr {$x + $::strap_high}] $strap_top
    }

    # bottom plates: a met2 row under each row of units, joined under the last column and led out
    set first_x [expr {[xleft 1] + $::via2_low - 0.1}]
    set last_x [expr {[xleft [expr {$last_column - 1}]] + 0.5 * ($::via2_low + $::via2_high)}]
    for {set row 1} {$row < $last_row} {incr row} {
        set y [expr {$base + $row * $::pitch_y}]
        rect m2 $first_x [expr {$y + 0.25}] [expr {$last_x + 0.3}] [expr {$y + 0.75}]
    }
    set out_top [expr {$base + ($last_row + 1) * $::pitch_y + 1.0}]
    rect m2 [expr {$last_x - 0.3}] [expr {$base + $::pitch_y + 0.25}] [expr {$last_x + 0.3}] $out_top
    port_label $output m2 [expr {$last_x - 0.3}] [expr {$out_top - 0.6}] [expr {$last_x + 0.3}] $out_top

    # ring to the array's ring
    foreach column [list 0 $last_column] {
        set x [xleft $column]
        rect m4 [expr {$x + $::strip_low}] [expr {[ybottom [expr {$::rows - 1}]] + 5.0}] [expr {$x + $::strip_high}] [expr {$base + 1.0}]
    }
}

# LSB NODE RESET
# nfet_01v8 from the kit's generator under the empty site, with a tap ring that carries met1 on its
# top side only. The drain rises through a via stack to the met4 chain, while gate, source and tap
# run down on met1 under the plates, where no other met1 lies, and turn left below the ring to the
# buses beside the block.
proc is_reset {column row} {
    if {$row >= $::rows} { return 0 }
    return [expr {$::site($column,$row) == $::RESET}]
}

proc is_empty {column row} {
    if {$row >= $::rows} { return 0 }
    return [expr {$::site($column,$row) >= $::RESET}]
}

proc draw_reset {column row} {
    set site_x [xleft $column]
    set device_x [expr {$site_x + $::tab_low + 0.59 + 1.2}]
    set device_y [expr {[ybottom $row] + 0.4}]
    if {$::half eq "N"} {
        set origin [expr {2 * $::axis - $device_x - 1.58}]
    } else {
        set origin $device_x
    }
    box values [grid $origin] [grid $device_y] [grid $origin] [grid $device_y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M${::half}RESET w 0.42 l 0.15 nf 1 guard 1 viagt 100
    if {$::half eq "N"} {
        select cell M${::half}RESET
        sideways
        select clear
    }

    # upper gate pad grown to the met1 minimum area
    rect m1 [expr {$device_x + 0.5}] [expr {$device_y + 1.365}] [expr {$device_x + 1.1}] [expr {$device_y + 1.595}]

    # drain up to the chain
    rect m1 [expr {$device_x - 1.6}] [expr {$device_y + 0.785}] [expr {$device_x + 0.685}] [expr {$device_y + 1.205}]
    rect m1 [expr {$device_x - 1.6}] [expr {$device_y + 0.785}] [expr {$device_x - 0.8}] [expr {$device_y + 2.6}]
    via_stack [expr {$device_x - 1.2}] [expr {$device_y + 2.6}] 1 4

    # gate, source and tap down past the ring, then left on their own rows
    set gate_x [expr {$device_x + 0.79}]
    set source_x [expr {$device_x + 2.6}]
    set tap_x [expr {$device_x + 3.8}]
    rect m1 [expr {$device_x + 0.895}] [expr {$device_y + 0.785}] [expr {$source_x + 0.15}] [expr {$device_y + 1.205}]
    rect m1 [expr {$device_x + 0.7}] [expr {$device_y + 1.85}] [expr {$tap_x + 0.15}] [expr {$device_y + 2.15}]
    set feeds [list $gate_x [expr {$device_y + 0.625}] RSTA $source_x [expr {$device_y + 1.205}] VCM $tap_x [expr {$device_y + 2.15}] VSS]
    set level 0
    foreach {line_x line_top name} $feeds {
        set line_y [expr {$::reset_rows_top - $::reset_rows_step * $level}]
        set bus_x [expr {$::guard_x + 2.0 + $level}]
        rect m1 [expr {$line_x - 0.15}] [expr {$line_y - 0.1}] [expr {$line_x + 0.15}] $line_top
        rect m1 [expr {$bus_x - 0.2}] [expr {$line_y - 0.1}] [expr {$line_x + 0.15}] [expr {$line_y + 0.1}]
        via1_at $bus_x $line_y
        set ::reset_feed($name) $bus_x
        incr level
    }

    # m2 down to the buses, which join both halves
    lassign $::vss_bus vss_low vss_high
    set vss_y [expr {0.5 * ($vss_low + $vss_high)}]
    foreach {name bus_y} [list RSTA $::rsta_y VCM $::vcm_y VSS $vss_y] {
        set bus_x $::reset_feed($name)
        set line_y [expr {$::reset_rows_top - $::reset_rows_step * [lsearch {RSTA VCM VSS} $name]}]
        rect m2 [expr {$bus_x - 0.15}] $bus_y [expr {$bus_x + 0.15}] $line_y
        via1_at $bus_x $bus_y
        if {$name ne "VSS"} {
            rect m1 [expr {$bus_x - 0.2}] [expr {$bus_y - 0.2}] $::axis [expr {$bus_y + 0.2}]
            if {$::half eq "P"} {
                port_label $name m1 [expr {$bus_x + 1.0}] [expr {$bus_y - 0.2}] [expr {$bus_x + 2.0}] [expr {$bus_y + 0.2}]
            }
        }
    }
}

# LONE UNITS
# One thermometer unit as drawn in a column, with its tab, via4 and strap, and one unit drawn as the
# bridge is, with its tab unstrapped, the LSB node's tab entering its pad from the empty site below
# and VG's met2 on its bottom plate up to the next row. Each gives the own-plate figure of its kind.
# They stand 30 um apart, beyond the extractor's coupling halo.
proc draw_lone_unit {} {
    set ::half P
    place_unit 0 0
    draw_tab 0 0
    rect m5 $::strap_low 0 $::strap_high $::pitch_y
    box values [grid $::strap_low] [grid 0] [grid $::strap_high] [grid 1.6]
    label TOP c m5

    set x 30.0
    place_at $x 0 CBRIDGE 0
    draw_tab $x 0 0
    draw_skip_tab $x [expr {-2 * $::pitch_y}]
    draw_bridge_vg $x 0 $::pitch_y
    box values [grid [expr {$x + $::tab_low}]] [grid -1.4] [grid [expr {$x + $::tab_high}]] [grid -0.6]
    label BRIDGE c m4
}

# BUILD
set root [file normalize [file join [file dirname [info script]] ..]]
read_floorplan [file join $root rtl jordac_order.svh]
file mkdir [file join $root build layout]

load jordac_array -force
snap internal
set ports {}
set axis [expr {[xleft [expr {$columns - 1}]] + $plate_width + 1.5}]
foreach half {P N} { draw_half $half }

select top cell
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "DRC: [llength $boxes] x $why [lrange $boxes 0 2]"
    incr total [llength $boxes]
}
puts "DRC errors: $total"
gds write [file join $root build layout jordac_array.gds]

# The lone unit is flattened before extraction, as the array is for sign-off.
load jordac_unit -force
draw_lone_unit
select top cell
flatten jordac_unit_flat
load jordac_unit_flat
select top cell
cd [file join $root build layout]
extract do local
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o jordac_unit.spice
quit -noprompt
