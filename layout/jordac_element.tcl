# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jordac_element.tcl
# Writes build/layout/jordac_element.gds, the element switch cell, from the kit's device generators.

# CELL
# The cells abut along x, so the supplies and references cross the whole width. Every device is
# one finger without a guard ring. Edge and rail taps serve the substrate, and the n-well is tapped
# under the VDD rail and across the foot of the driver PMOS.
set width 11.0
set height 34.0
set rail 0.55                                ;# VSS and VDD rails on met1
set edge_tap 0.36
set well_left {1.8 3.0}                      ;# legs of the n-well under the P-plate PMOS
set well_bottom 2.4
set well_middle_bottom 10.5                  ;# driver PMOS above, driver NMOS below
set well_tap_y 10.91                         ;# second n-well tap, for the latch-up distance

# REFERENCE GATES
# One row per reference with its NMOS and PMOS side by side. Sources rise to the reference bus on
# met4 over the row, drains join the plate spine on met1 between the two devices. The N column is
# the mirror image of the P column, and only the gate contacts differ: the P column takes its gates
# from the top contacts and the N column from the bottom ones, so that no two gate stubs share a
# height.
set nmos_x 1.0
set pmos_x 2.4
set spine_x 1.7
set bus_half 1.0
set plate_exit_y 30.0
# {reference row_y nmos_w pmos_w {P gates n p} {N gates n p}}
set rows {
    {VREFN 3.6 4 1 {zero_n zero_p} {one_n one_p}}
    {VCM 11.0 4 8 {park_n park_p} {park_n park_p}}
    {VREFP 24.4 1 16 {one_n one_p} {zero_n zero_p}}
}
array set plate_name {
    P,VREFN {XPLON XPLOP} N,VREFN {XNLON XNLOP}
    P,VCM {XPCMN XPCMP} N,VCM {XNCMN XNCMP}
    P,VREFP {XPHIN XPHIP} N,VREFP {XNHIN XNHIP}
}

# DRIVER
# Two stacks between the columns, A on the left and B on the right, NMOS below the n-well and PMOS
# above. Each device is {name type w l stack y left right gate}, with the nets of its left and
# right strips.
set stack_x(A) 4.35
set stack_x(B) 6.65
set driver {
    {XZNK n 0.42 0.15 A 1.6 VSS zero_n PARK}
    {XZND n 0.42 0.15 A 3.24 VSS zero_n D}
    {XZIN n 0.84 0.15 A 5.09 VSS zero_p zero_n}
    {XKIN n 1 0.15 A 7.23 VSS park_p park_n}
    {XZWK p 1.5 0.25 A 17.9 zero_n zero_stack2 park_n}
    {XZPK p 1.5 0.15 A 20.8 zero_stack1 zero_stack2 PARK}
    {XZPD p 1 0.15 A 23.4 zero_stack1 one_off D}
    {XZWO p 1.5 0.25 A 26.25 VDD one_off one_n}
    {XZIP p 3.3 0.25 A 30.0 VDD zero_p zero_n}
    {XOIN n 1 0.15 B 1.6 one_n VSS one_p}
    {XKN n 0.84 0.15 B 3.74 park_n VSS PARKB}
    {XONK n 0.42 0.3 B 5.59 park_n one_stack2 PARKB}
    {XOND n 0.42 0.15 B 7.23 one_stack1 one_stack2 D}
    {XOWZ n 0.42 0.6 B 9.9 one_stack1 one_p zero_p}
    {XOPK p 0.42 0.15 B 12.3 one_p VDD PARKB}
    {XOPD p 0.42 0.15 B 14.2 one_p VDD D}
    {XOIP p 2.5 0.25 B 18.8 one_n VDD one_p}
    {XKWZ p 2 0.35 B 22.4 park_stack park_n zero_n}
    {XKPK p 2 0.15 B 25.75 park_stack one_off PARKB}
    {XKIP p 4.2 0.25 B 30.2 park_p VDD park_n}
}

# Vertical met3 tracks, one per net. PARK and one_n run over the plate spines, clear of the
# plate exits above them.
array set track {
    zero_p 3.4 zero_n 4.1 D 4.8 PARKB 5.5 park_n 6.2 park_p 6.9 one_p 7.6
    PARK 1.7 one_n 9.3
}

# Pins that reach a track, {device pin offset}: L and R are strips with the via offset from the
# device's centre, T and B the gate contacts.
set to_track {
    {XZNK R 0.05} {XZNK B 0} {XZND T 0} {XZIN R 0} {XZIN T 0} {XKIN R -0.28} {XKIN B 0}
    {XZWK L -0.4} {XZWK T 0} {XZPK B 0} {XZPD B 0} {XZWO B 0} {XZIP R -1.0} {XZIP T 0}
    {XOIN L -0.275} {XOIN T 0} {XKN L 0} {XKN T 0} {XONK B 0} {XOND T 0} {XOWZ R 0} {XOWZ B 0}
    {XOPK B 0} {XOPD L 0} {XOPD T 0} {XOIP L -0.7} {XOIP B 0} {XKWZ R -0.2} {XKWZ B 0}
    {XKPK B 0} {XKIP L -1.2} {XKIP B 0}
}

# Strips joined on met1 beside their stack, {net side {device pin} ...}; VDD and VSS run on to
# their rails.
set links {
    {zero_n R {XZNK R} {XZND R}}
    {VSS L {XZND L} {XZNK L} {XZIN L} {XKIN L}}
    {zero_stack2 R {XZWK R} {XZPK R}}
    {zero_stack1 L {XZPK L} {XZPD L}}
    {one_off R {XZPD R} {XZWO R}}
    {VDD L {XZWO L} {XZIP L}}
    {VSS R {XOIN R} {XKN R}}
    {park_n L {XKN L} {XONK L}}
    {one_stack2 R {XONK R} {XOND R}}
    {one_stack1 L {XOND L} {XOWZ L}}
    {one_p L {XOPK L} {XOPD L}}
    {park_stack L {XKWZ L} {XKPK L}}
    {VDD R {XOPK R} {XOPD R} {XOIP R} {XKIP R}}
}

# one_off crosses between the stacks on met2 at this height
set one_off_y 26.4

set gate_nets {one_p one_n zero_p zero_n park_p park_n}

# Magic's internal unit is 5 nm, the manufacturing grid
proc grid {microns} { return [expr {round($microns / 0.005)}] }

# Every drawn metal shape is also kept with its net. Two nets that touch or crowd each other are
# counted with the DRC errors, since Magic's DRC alone passes a short.
set shapes {}
array set spacing {m1 0.14 m2 0.14 m3 0.3}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    box values [grid $left] [grid $low] [grid $right] [grid $high]
    paint $layer
    if {$net ne "" && [info exists ::spacing($layer)]} {
        lappend ::shapes [list $layer $net $left $low $right $high]
    }
}

proc check_shapes {} {
    set count [llength $::shapes]
    set errors 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other_layer other x3 y3 x4 y4
            if {$other_layer ne $layer || $other eq $net} { continue }
            set dx [expr {max($x3 - $x2, $x1 - $x4)}]
            set dy [expr {max($y3 - $y2, $y1 - $y4)}]
            if {$dx < $::spacing($layer) - 1e-6 && $dy < $::spacing($layer) - 1e-6} {
                puts "CROWDED: $layer $net ($x1 $y1 $x2 $y2) and $other ($x3 $y3 $x4 $y4)"
                incr errors
            }
        }
    }
    return $errors
}

# VIAS
proc strip_via {x y net} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
}

proc gate_via {x y net} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] $net
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] $net
}

proc via2_at {x y net} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}] $net
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}] $net
}

proc via3_at {x y net} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $net
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc stub {net x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] $net
}

# DEVICES
# The generator's cell is symmetric about the device's centre, so the cell is moved until the
# centre of its bounding box sits on (x, y).
proc place {name type w l x y left right gate} {
    set model [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[grid $x] - ($x1 + $x2) / 2}]
    set dy [expr {[grid $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    set ::device($name) [list $type $w $l $x $y $left $right $gate]

    # strips and gate contacts drawn by the generator, for the spacing check
    set strip [expr {$l / 2.0 + 0.145}]
    set half [expr {$w / 2.0}]
    lappend ::shapes [list m1 $left [expr {$x - $strip - 0.115}] [expr {$y - $half}] [expr {$x - $strip + 0.115}] [expr {$y + $half}]]
    lappend ::shapes [list m1 $right [expr {$x + $strip - 0.115}] [expr {$y - $half}] [expr {$x + $strip + 0.115}] [expr {$y + $half}]]
    set pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    foreach end {T B} {
        set pad_y [pin_y $name $end 0]
        lappend ::shapes [list m1 $gate [expr {$x - $pad}] [expr {$pad_y - 0.115}] [expr {$x + $pad}] [expr {$pad_y + 0.115}]]
    }
}

proc pin_x {name pin} {
    lassign $::device($name) type w l x
    switch $pin {
        L { return [expr {$x - $l / 2.0 - 0.145}] }
        R { return [expr {$x + $l / 2.0 + 0.145}] }
        default { return $x }
    }
}

# The gate contact's centre lies 0.275 um past the channel on an nfet and 0.32 um on a pfet
proc pin_y {name pin offset} {
    lassign $::device($name) type w l x y
    set past [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    switch $pin {
        T { return [expr {$y + $past}] }
        B { return [expr {$y - $past}] }
        default { return [expr {$y + $offset}] }
    }
}

proc pin_net {name pin} {
    lassign $::device($name) type w l x y left right gate
    switch $pin {
        L { return $left }
        R { return $right }
        default { return $gate }
    }
}

proc via_on_pin {name pin offset} {
    set x [pin_x $name $pin]
    set y [pin_y $name $pin $offset]
    set net [pin_net $name $pin]
    if {$pin in {L R}} { strip_via $x $y $net } else { gate_via $x $y $net; set ::used($name,$pin) 1 }
    return [list $x $y $net]
}

# A pin's via, its met2 stub to the net's track and the via up to the track
proc reach_track {name pin offset} {
    lassign [via_on_pin $name $pin $offset] x y net
    set to $::track($net)
    stub $net $x $to $y
    via2_at $to $y $net
    lappend ::track_ends($net) $y
}

# BUILD
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
load jordac_element -force
snap internal

# REFERENCE COLUMNS
foreach row $rows {
    lassign $row reference y nmos_w pmos_w p_gates n_gates
    foreach side {P N} {
        lassign $plate_name($side,$reference) nmos pmos
        set gates [expr {$side eq "P" ? $p_gates : $n_gates}]
        set plate BOT$side
        if {$side eq "P"} {
            place $nmos n $nmos_w 0.15 $nmos_x $y $reference $plate [lindex $gates 0]
            place $pmos p $pmos_w 0.15 $pmos_x $y $plate $reference [lindex $gates 1]
        } else {
            place $nmos n $nmos_w 0.15 [expr {$width - $nmos_x}] $y $plate $reference [lindex $gates 0]
            place $pmos p $pmos_w 0.15 [expr {$width - $pmos_x}] $y $reference $plate [lindex $gates 1]
        }

        # sources up to the bus, drains across to the spine
        set drains {}
        foreach member [list $nmos $pmos] {
            set source [expr {[pin_net $member L] eq $reference ? "L" : "R"}]
            set drain [expr {$source eq "L" ? "R" : "L"}]
            lassign [via_on_pin $member $source 0] x
            via2_at $x $y $reference
            via3_at $x $y $reference
            lappend drains [pin_x $member $drain]
        }
        rect m1 [lindex $drains 0] [expr {$y - 0.115}] [lindex $drains 1] [expr {$y + 0.115}] $plate

        # gate contacts to the driver's tracks
        foreach member [list $nmos $pmos] {
            reach_track $member [expr {$side eq "P" ? "T" : "B"}] 0
        }
    }
    rect m4 0 [expr {$y - $bus_half}] $width [expr {$y + $bus_half}]
}

# Plate spines, each leaving through the top edge on met3
foreach {plate x} [list BOTP $spine_x BOTN [expr {$width - $spine_x}]] {
    set low [expr {[lindex $rows 0 1] - 0.115}]
    rect m1 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$plate_exit_y + 0.16}] $plate
    strip_via $x $plate_exit_y $plate
    via2_at $x $plate_exit_y $plate
    rect m3 [expr {$x - 0.2}] $plate_exit_y [expr {$x + 0.2}] $height $plate
}

# DRIVER
foreach entry $driver {
    lassign $entry name type w l stack y left right gate
    place $name $type $w $l $stack_x($stack) $y $left $right $gate
    set stack_of($name) $stack
}
foreach entry $to_track {
    reach_track {*}$entry
}

# Strip links beside the stacks. The link column stands clear of the strip vias of the stack's
# longest channel.
proc link_x {stack side} {
    set longest 0.0
    foreach entry $::driver {
        if {[lindex $entry 4] eq $stack} { set longest [expr {max($longest, [lindex $entry 3])}] }
    }
    set offset [expr {$longest / 2.0 + 0.6}]
    return [expr {$side eq "L" ? $::stack_x($stack) - $offset : $::stack_x($stack) + $offset}]
}

foreach link $links {
    set pins [lassign $link net side]
    set first [lindex $pins 0 0]
    set column [link_x $stack_of($first) $side]
    set ends {}
    foreach pin $pins {
        lassign $pin name strip
        set x [pin_x $name $strip]
        set y [pin_y $name $strip 0]
        rect m1 $x [expr {$y - 0.115}] $column [expr {$y + 0.115}] $net
        lappend ends $y
    }
    set ends [lsort -real $ends]
    set low [expr {[lindex $ends 0] - 0.115}]
    set high [expr {[lindex $ends end] + 0.115}]
    if {$net eq "VSS"} { set low 0 }
    if {$net eq "VDD"} { set high $height }
    rect m1 [expr {$column - 0.115}] $low [expr {$column + 0.115}] $high $net
}

# The generator's gate contact alone is under the met1 minimum area, so every contact without a
# via gets a larger pad.
foreach name [array names device] {
    foreach end {T B} {
        if {[info exists used($name,$end)]} { continue }
        set x [pin_x $name $end]
        set y [pin_y $name $end 0]
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}] [pin_net $name $end]
    }
}

# one_off between the stacks
set from [pin_x XZWO R]
set to [pin_x XKPK R]
strip_via $from $one_off_y one_off
strip_via $to $one_off_y one_off
stub one_off $from $to $one_off_y

# Tracks from their lowest to their highest via
foreach net [array names track] {
    set ends [lsort -real $track_ends($net)]
    rect m3 [expr {$track($net) - 0.2}] [expr {[lindex $ends 0] - 0.25}] [expr {$track($net) + 0.2}] [expr {[lindex $ends end] + 0.25}] $net
}

# WELLS AND TAPS
lassign $well_left left right
rect nwell $left $well_bottom $right $height
rect nwell [expr {$width - $right}] $well_bottom [expr {$width - $left}] $height
rect nwell $right $well_middle_bottom [expr {$width - $right}] $height

proc tap_row {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    set across [expr {$x2 - $x1 > $y2 - $y1}]
    set length [expr {$across ? $x2 - $x1 : $y2 - $y1}]
    set count [expr {int(($length - 0.3) / 0.5)}]
    set start [expr {($length - ($count - 1) * 0.5) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        if {$across} {
            set x [expr {$x1 + $start + $k * 0.5}]
            set y [expr {($y1 + $y2) / 2.0}]
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {$y1 + $start + $k * 0.5}]
        }
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# VSS: bottom rail and both edges
tap_row psubdiff psubdiffcont 0 0.05 $width 0.47
tap_row psubdiff psubdiffcont 0 0.47 $edge_tap [expr {$height - 1.1}]
tap_row psubdiff psubdiffcont [expr {$width - $edge_tap}] 0.47 $width [expr {$height - 1.1}]
rect li 0.04 0.09 [expr {$edge_tap - 0.04}] 0.6
rect li [expr {$width - $edge_tap + 0.04}] 0.09 [expr {$width - 0.04}] 0.6
rect m1 0 0 $width $rail VSS
rect m1 0 0 $edge_tap [expr {$height - 0.84}] VSS
rect m1 [expr {$width - $edge_tap}] 0 $width [expr {$height - 0.84}] VSS

# VDD: a tap across the bottom of the driver's n-well, reached from the B stack's VDD column, keeps
# every PMOS within the 15 um latch-up distance of a tap
set tap_left [expr {$right + 0.3}]
set tap_right [expr {$width - $right - 0.4}]
rect nsubdiff $tap_left [expr {$well_tap_y - 0.21}] $tap_right [expr {$well_tap_y + 0.21}]
rect li [expr {$tap_left + 0.04}] [expr {$well_tap_y - 0.17}] [expr {$tap_right - 0.04}] [expr {$well_tap_y + 0.17}]
for {set x [expr {$tap_left + 0.3}]} {$x < $tap_right - 0.2} {set x [expr {$x + 0.5}]} {
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$well_tap_y - 0.085}] [expr {$x + 0.085}] [expr {$well_tap_y + 0.085}]
}
set column [link_x B R]
rect mcon [expr {$column - 0.085}] [expr {$well_tap_y - 0.085}] [expr {$column + 0.085}] [expr {$well_tap_y + 0.085}]
rect m1 [expr {$column - 0.115}] [expr {$well_tap_y - 0.145}] [expr {$column + 0.115}] [pin_y XOPK R 0] VDD

# VDD: top rail over the n-well tap
tap_row nsubdiff nsubdiffcont [expr {$left + 0.25}] [expr {$height - 0.65}] [expr {$width - $left - 0.25}] [expr {$height - 0.23}]
rect m1 0 [expr {$height - 0.7}] $width $height VDD

# LABELS
proc net_label {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

foreach row $rows {
    lassign $row reference y
    net_label $reference m4 [expr {$width / 2.0}] $y
}
net_label BOTP m3 $spine_x [expr {$height - 0.5}]
net_label BOTN m3 [expr {$width - $spine_x}] [expr {$height - 0.5}]
net_label VDD m1 [expr {$width / 2.0}] [expr {$height - 0.35}]
net_label VSS m1 [expr {$width / 2.0}] [expr {$rail / 2.0}]
foreach net [concat D PARK PARKB $gate_nets] {
    set ends [lsort -real $track_ends($net)]
    net_label $net m3 $track($net) [lindex $ends 0]
}

# CHECK AND WRITE
set crowded [check_shapes]
select top cell
drc check
drc catchup
set total $crowded
foreach {why boxes} [drc listall why] {
    puts "DRC: [llength $boxes] x $why [lrange $boxes 0 2]"
    incr total [llength $boxes]
}
puts "DRC errors: $total"
gds write [file join $root build layout jordac_element.gds]
quit -noprompt
