# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jordac_clkgen.tcl
# Writes build/layout/jordac_clkgen.gds, the two-phase clock generator, from the kit's device generators.

# FLOORPLAN
# Two tiers share the VDD rail and one n-well: below it an NMOS row on a VSS rail and a PMOS row,
# above it a PMOS row and an NMOS row under a second VSS rail. Each column holds the NMOS and PMOS
# of one input, and every device keeps the generator's own tap ring. The input buffer straddles
# the axis at x = 0. Phase 1 lies left of it and phase 2 right of it as its mirror image: the
# NAND, the driver and the first three delay stages run outward in the lower tier, and the last
# two stages come back inward in the upper tier, so each feedback net ends near the axis.
# Columns are listed in the order of the chain as {suffix nfet_w nfet_l pfet_w}.
set buffer_column {I 0.42 0.15 0.84}
set lower_columns {
    {G?B 0.84 0.15 0.84}
    {G?A 0.84 0.15 0.84}
    {O? 1 0.15 2}
    {D?A 0.42 0.15 0.84}
    {D?B 0.42 10 0.84}
    {D?C 0.42 0.15 0.84}
}
set upper_columns {
    {D?D 0.42 10 0.84}
    {D?E 0.42 0.15 0.84}
}

set ring_gap 0.7                             ;# tap to tap, as abutted rings put their licons edge to edge
set well_gap 0.36                            ;# NMOS tap to PMOS tap, 0.18 each side of the well edge
set line_half 0.115                          ;# met1 straps, jogs and vertical lines
set track_half 0.15

# LOWER PMOS ROW
# The slow nodes D?B and D?D fall through 10 um gates into little more than one inverter's gate,
# so every micron of their wiring shows in the gap. Each PMOS therefore sits as low as the well
# rule allows above its own NMOS, and the PMOS over a long gate sits at the end next to the drain.
# The centre columns stand higher to leave room for the met2 tracks.
set centre_p_bottom 2.65
set long_p_offset 4.8                        ;# PMOS centre from the centre of a long NMOS

# TRACKS
# Met2 tracks cross the centre columns between the gate contacts. FB1 and FB2 cross the axis on
# met3 in the upper tier and come down on met2 to the NAND gates. FB2's met3 track lies 0.7 um
# lower, and FB2 rises that much further on met2 from its chain to keep the two nets' metal equal.
array set track {CLOCK 2.46 FEEDBACK 3.0 NAND 3.5}
array set feedback_track {FB1 9.7 FB2 9.0}
set feedback_rise 0.6                        ;# met2 from the chain up to FB1's met3 track

# Magic's internal unit is 5 nm, the manufacturing grid
proc grid {microns} { return [expr {round($microns / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vline {x y1 y2 {layer m1} {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {y x1 x2 {layer m1} {half 0.115}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Jog onto a gate contact, at its height
proc pad_jog {pad x1 x2} {
    lassign $pad low high
    rect m1 $x1 $low $x2 $high
}

proc track {y x1 x2 {layer m2}} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $::track_half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $::track_half}]
}

proc net_label {name x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c m1
}

# DEVICE GEOMETRY
# Read from the generator for one finger with its ring and one gate contact, on top or below.
# Heights are from the bottom of the tap ring: {ring strip_centre contact_low contact_high}.
proc tap_half_x {l} { return [expr {$l / 2.0 + 0.8}] }
proc strip_x {l} { return [expr {$l / 2.0 + 0.145}] }
proc heights {type w contact} {
    set ring [expr {$w + ($type eq "nfet" ? 1.43 : 1.48)}]
    switch $type,$contact {
        nfet,top { return [list $ring [expr {0.56 + $w / 2.0}] [expr {$w + 0.72}] [expr {$w + 0.95}]] }
        nfet,bottom { return [list $ring [expr {0.87 + $w / 2.0}] 0.48 0.71] }
        pfet,top { return [list $ring [expr {0.56 + $w / 2.0}] [expr {$w + 0.765}] [expr {$w + 0.995}]] }
        pfet,bottom { return [list $ring [expr {0.92 + $w / 2.0}] 0.485 0.715] }
    }
}

# Device by ring centre in x and ring bottom in y
proc place_device {name type w l contact x bottom} {
    set corner_x [expr {$x - [tap_half_x $l] + 0.085}]
    set corner_y [expr {$bottom + 0.085}]
    box values [grid $corner_x] [grid $corner_y] [grid $corner_x] [grid $corner_y]
    set contacts [expr {$contact eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 1 {*}$contacts
}

# Source strip to its own ring on li
proc tie_source {x y l sign} {
    set inner [expr {$x + $sign * ([strip_x $l] - 0.085)}]
    set outer [expr {$x + $sign * [tap_half_x $l]}]
    rect li $inner [expr {$y - 0.085}] $outer [expr {$y + 0.085}]
}

# Strip out to x on met1
proc strap {x y l sign to} {
    hline $y [expr {$x + $sign * ([strip_x $l] - 0.115)}] $to
}

# BUILD
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
load jordac_clkgen -force
snap internal

# COLUMN PLACEMENT
# Centres on the phase 2 side; phase 1 takes them mirrored. The upper tier ends flush with the
# lower one at the outside.
set size(I) [lrange $buffer_column 1 end]
set tier(I) lower
set centre(I) [expr {$ring_gap / 2.0 + [tap_half_x 0.15]}]
set centre_x $centre(I)
set previous [tap_half_x 0.15]
foreach column $lower_columns {
    lassign $column suffix nfet_w nfet_l pfet_w
    set half [tap_half_x $nfet_l]
    set centre_x [expr {$centre_x + $previous + $ring_gap + $half}]
    set centre($suffix) $centre_x
    set size($suffix) [list $nfet_w $nfet_l $pfet_w]
    set tier($suffix) lower
    set previous $half
}
set outside [expr {$centre_x + $previous}]
set edge [expr {$outside + $ring_gap}]
set centre_x $outside
set previous 0
foreach column $upper_columns {
    lassign $column suffix nfet_w nfet_l pfet_w
    set half [tap_half_x $nfet_l]
    set centre_x [expr {$centre_x - $previous - $half}]
    set centre($suffix) $centre_x
    set size($suffix) [list $nfet_w $nfet_l $pfet_w]
    set tier($suffix) upper
    set previous [expr {$half + $ring_gap}]
}

# ROWS
# Each lower PMOS ring stands one well gap above its own NMOS, and the tallest sets the VDD rail.
# The upper PMOS rings sit on the rail.
foreach suffix [array names tier] {
    if {$tier($suffix) ne "lower"} { continue }
    lassign $size($suffix) nfet_w nfet_l pfet_w
    set p_bottom($suffix) [expr {[lindex [heights nfet $nfet_w top] 0] + $well_gap}]
    if {$suffix in {I G?B G?A}} { set p_bottom($suffix) $centre_p_bottom }
    set p_top($suffix) [expr {$p_bottom($suffix) + [lindex [heights pfet $pfet_w bottom] 0]}]
}
set rail_y [tcl::mathfunc::max {*}[lmap suffix [array names p_top] {set p_top($suffix)}]]
set upper_p_bottom [expr {$rail_y - 0.1}]
set upper_n_bottom [expr {$upper_p_bottom + [lindex [heights pfet 0.84 top] 0] + $well_gap}]
set upper_rail_y [expr {$upper_n_bottom + [lindex [heights nfet 0.42 bottom] 0]}]

# One column, returned as {nfet_x pfet_x nfet_strip_y pfet_strip_y nfet_pad pfet_pad l}. Side is
# -1 for phase 1 and +1 for phase 2.
proc column {suffix side nfet_name pfet_name} {
    lassign $::size($suffix) nfet_w nfet_l pfet_w
    set x [expr {$side * $::centre($suffix)}]
    if {$::tier($suffix) eq "lower"} {
        set drain $side
        set n_contact top
        set p_contact bottom
        set n_bottom 0
        set p_bottom $::p_bottom($suffix)
    } else {
        set drain [expr {-$side}]
        set n_contact bottom
        set p_contact top
        set n_bottom $::upper_n_bottom
        set p_bottom $::upper_p_bottom
    }
    set p_x [expr {$nfet_l > 1 ? $x + $drain * $::long_p_offset : $x}]
    place_device $nfet_name nfet $nfet_w $nfet_l $n_contact $x $n_bottom
    place_device $pfet_name pfet $pfet_w 0.15 $p_contact $p_x $p_bottom
    lassign [heights nfet $nfet_w $n_contact] n_ring n_strip n_low n_high
    lassign [heights pfet $pfet_w $p_contact] p_ring p_strip p_low p_high

    # Rings to the rails
    if {$::tier($suffix) eq "lower"} {
        mcon_at $x 0.085
        set ring_top [expr {$p_bottom + $p_ring}]
        mcon_at $p_x [expr {$ring_top - 0.085}]
        if {$ring_top < $::rail_y} {
            rect m1 [expr {$p_x - 0.145}] [expr {$ring_top - 0.2}] [expr {$p_x + 0.145}] $::rail_y
        }
        set well_low [expr {$p_bottom - 0.18}]
        set well_high [expr {$::rail_y + 0.18}]
    } else {
        mcon_at $x [expr {$n_bottom + $n_ring - 0.085}]
        mcon_at $p_x [expr {$p_bottom + 0.085}]
        set well_low [expr {$::rail_y - 0.18}]
        set well_high [expr {$p_bottom + $p_ring + 0.18}]
    }

    # Well over the column and half of each gap
    set reach [expr {[tap_half_x $nfet_l] + $::ring_gap / 2.0}]
    rect nwell [expr {$x - $reach}] $well_low [expr {$x + $reach}] $well_high

    set n_pad [list [expr {$n_bottom + $n_low}] [expr {$n_bottom + $n_high}]]
    set p_pad [list [expr {$p_bottom + $p_low}] [expr {$p_bottom + $p_high}]]
    return [list $x $p_x [expr {$n_bottom + $n_strip}] [expr {$p_bottom + $p_strip}] $n_pad $p_pad $nfet_l]
}

# Gap line beside a column
proc gap_x {suffix side sign} {
    set l [lindex $::size($suffix) 1]
    return [expr {$side * $::centre($suffix) + $sign * ([tap_half_x $l] + $::ring_gap / 2.0)}]
}

# Gate line between the two contacts
proc gate_line {place} {
    lassign $place x p_x n_y p_y n_pad p_pad
    set ends [concat $n_pad $p_pad]
    vline $p_x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# Inverter draining into one gap line
proc inverter {place suffix side sign} {
    lassign $place x p_x n_y p_y n_pad p_pad l
    set line [gap_x $suffix $side $sign]
    tie_source $x $n_y $l [expr {-$sign}]
    tie_source $p_x $p_y 0.15 [expr {-$sign}]
    strap $x $n_y $l $sign $line
    strap $p_x $p_y 0.15 $sign $line
    vline $line [expr {min($n_y, $p_y) - $::line_half}] [expr {max($n_y, $p_y) + $::line_half}]
    return $line
}

# Drain line on to the next stage's gates
proc next_stage {line place sign} {
    lassign $place x p_x - - n_pad p_pad l
    if {$l > 1} {
        pad_jog $n_pad $line [expr {$x - $sign * ($l / 2.0 - 0.02)}]
        gate_line $place
    } else {
        pad_jog $n_pad $line $x
        pad_jog $p_pad $line $x
    }
}

# INPUT BUFFER
# XMNI1 and XMPI1 invert CLK right of the axis, XMNI2 and XMPI2 invert CLKB left of it
foreach {side digit output} {1 1 CLKB -1 2 CLKBUF} {
    set buffer [column I $side XMNI$digit XMPI$digit]
    gate_line $buffer
    set buffer_line($output) [inverter $buffer I $side $side]
    set buffer_gate($digit) [lindex $buffer 0]
}
net_label CLK $buffer_gate(1) 2.0

# CLKB to XMNI2's gate and the phase 2 NAND, CLKBUF to the phase 1 NAND
foreach x [list $buffer_line(CLKB) $buffer_gate(2) $centre(G?A) $buffer_line(CLKBUF) -$centre(G?A)] {
    via1_at $x $track(CLOCK)
}
track $track(CLOCK) $buffer_gate(2) $centre(G?A)
track $track(CLOCK) $buffer_line(CLKBUF) -$centre(G?A)

# PHASE SIDES
foreach {side digit} {-1 1 1 2} {
    set name(G?B) [list XMNG${digit}B XMPG${digit}B]
    set name(G?A) [list XMNG${digit}A XMPG${digit}A]
    set name(O?) [list XMNO$digit XMPO$digit]
    foreach stage {A B C D E} { set name(D?$stage) [list XMND$digit$stage XMPD$digit$stage] }
    foreach column [concat $lower_columns $upper_columns] {
        set suffix [lindex $column 0]
        set place($suffix) [column $suffix $side {*}$name($suffix)]
    }

    # NAND: XMNG?A over XMNG?B to VSS, the two PMOS in parallel
    lassign $place(G?B) b_x - b_n b_p - - l
    lassign $place(G?A) a_x - a_n a_p
    gate_line $place(G?B)
    gate_line $place(G?A)
    tie_source $b_x $b_n $l [expr {-$side}]
    tie_source $b_x $b_p 0.15 [expr {-$side}]
    tie_source $a_x $a_p 0.15 $side
    strap $b_x $b_n $l $side [expr {$a_x - $side * ([strip_x $l] - 0.115)}]
    strap $b_x $b_p 0.15 $side [expr {$a_x - $side * ([strip_x 0.15] - 0.115)}]

    # NAND output: the PMOS drains come down one gap and the NMOS drain goes up the next
    set y $track(NAND)
    set pmos_line [gap_x G?B $side $side]
    set nmos_line [gap_x G?A $side $side]
    strap $a_x $a_n $l $side $nmos_line
    vline $pmos_line [expr {$y - 0.2}] [expr {$b_p + $line_half}]
    vline $nmos_line [expr {$a_n - $line_half}] [expr {$y + 0.2}]
    via1_at $pmos_line $y
    via1_at $nmos_line $y
    track $y $pmos_line $nmos_line
    pad_jog [lindex $place(O?) 4] $nmos_line [lindex $place(O?) 0]
    gate_line $place(O?)
    net_label NAND$digit $nmos_line $y

    # Driver and delay chain, outward in the lower tier
    set stages {O? D?A D?B D?C}
    foreach suffix $stages next [lrange $stages 1 end] {
        set line [inverter $place($suffix) $suffix $side $side]
        if {$next ne ""} { next_stage $line $place($next) $side }
    }
    net_label PH$digit [gap_x O? $side $side] [lindex $place(D?A) 3]

    # D?C up over the VDD rail on met2 to the outer end of the long gate above
    set y [lindex $place(D?C) 3]
    lassign [lindex $place(D?D) 4] low high
    set top [expr {($low + $high) / 2.0}]
    via1_at $line $y
    vline $line $y $top m2 0.15
    via1_at $line $top
    next_stage $line $place(D?D) [expr {-$side}]

    # Last two stages, inward in the upper tier
    set line [inverter $place(D?D) D?D $side [expr {-$side}]]
    next_stage $line $place(D?E) [expr {-$side}]
    set feedback [inverter $place(D?E) D?E $side [expr {-$side}]]
    net_label FB$digit $feedback [lindex $place(D?E) 3]

    # Feedback over the axis on met3, then down on met2 to the other side's NAND
    set high $feedback_track(FB$digit)
    set rise [expr {$feedback_rise + $feedback_track(FB1) - $high}]
    set target [expr {-$side * $centre(G?B)}]
    via1_at $feedback [expr {$high - $rise}]
    vline $feedback [expr {$high - $rise}] $high m2 0.15
    via2_at $feedback $high
    track $high $feedback $target m3
    via2_at $target $high
    vline $target $track(FEEDBACK) $high m2 0.15
    via1_at $target $track(FEEDBACK)
}

# RAILS
# The two upper VSS rails come down to the lower one on met1 outside the VDD rail.
set outer_link [expr {$edge + 0.35}]
rect m1 [expr {-$outer_link - 0.115}] -0.25 [expr {$outer_link + 0.115}] 0.3
rect m1 [expr {-$edge}] [expr {$rail_y - 0.3}] $edge [expr {$rail_y + 0.25}]
foreach side {-1 1} {
    set inner [expr {$side * ($centre(D?E) - [tap_half_x 0.15])}]
    set outer [expr {$side * ($outer_link + 0.115)}]
    rect m1 $inner [expr {$upper_rail_y - 0.25}] $outer [expr {$upper_rail_y + 0.3}]
    vline [expr {$side * $outer_link}] -0.25 [expr {$upper_rail_y + 0.3}]
}
net_label VSS 0 0
net_label VDD 0 $rail_y

# CHECK AND WRITE
select top cell
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "DRC: [llength $boxes] x $why [lrange $boxes 0 2]"
    incr total [llength $boxes]
}
puts "DRC errors: $total"
gds write [file join $root build layout jordac_clkgen.gds]
quit -noprompt
