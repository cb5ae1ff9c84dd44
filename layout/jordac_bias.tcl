# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jordac_bias.tcl
# Writes build/layout/jordac_bias.gds, the beta-multiplier bias, from the kit's device generators.

# DEVICE ROWS
# Every transistor keeps the generator's own tap ring. Neighbours stand 0.7 um apart, ring to
# ring, because abutted rings put their licons edge to edge. The gap still leaves the implants of
# two rings 0.45 um apart, and the pfet row gets one n-well over the whole row.
set pitch 6.3
set p_row_x 3.15
set p_row_y 8.0
set n_row {DUMMY MN1 MN2 M2A M2B M1 M2C M2D MN3 MN4 DUMMY}
set p_row {DUMMY MP1 MP2 M3 M4 MP3 MP4 DUMMY}

# Offsets inside one W = 4 or 8 um, L = 4 um unit, from the generator's origin
set left_strip 0.57
set right_strip 4.86
set ring_right 5.43
set gate_low 0.735
set gate_high 4.695
set n_gate_y 5.06                            ;# upper gate contact of the nfets
set p_gate_y 0.51                            ;# lower gate contact of the pfets

# Met2 buses across each row, from its origin
array set n_bus {VSS 1.2 VR 2.1 IBP 3.0 VP 3.9}
array set p_bus {VDD 1.2 VN 2.1 IBN 3.0}
set vp_track 6.3                             ;# met2 in the gap between the rows
set vn_track 7.1
set track_half 0.15

# START-UP AND RESISTOR
set ms1_x -13.0                              ;# MS1B above MS1A, in one n-well
set ms1b_y 10.95
set ms2_x -8.0
set ms3_x -4.0
set ms1_ring_right 11.43
set ms1_right_strip 10.86
set resistor_x 69.4
set resistor_left 0.91                       ;# terminal contacts at the foot of the snake
set resistor_right 4.42

# Magic's internal unit is 5 nm, the manufacturing grid
proc grid {microns} { return [expr {round($microns / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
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

# li of a tap ring or a resistor head up to met2
proc tap_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1_at $x $y
}

proc bus {y x1 x2 {half 0.2}} {
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc m3_riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

proc place_device {name device x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# BUILD
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
load jordac_bias -force
snap internal

# NFET ROW
# M1 sits in the middle with two M2 units on each side and the output mirrors MN1 to MN4 outside
# them, so every group shares one centroid. All gates but the dummies' are VN, joined on the upper
# gate contacts. M1's drain joins its own gate there.
set index 0
foreach role $n_row {
    set x [expr {$index * $pitch}]
    set name [expr {$role eq "DUMMY" ? "DN$index" : "X$role"}]
    place_device $name nfet_01v8 $x 0 w 4 l 4 nf 1 guard 1
    switch -glob $role {
        DUMMY { set nets {VSS VSS} }
        MN*   { set nets {VSS IBP} }
        M2*   { set nets {VR VP} }
        M1    { set nets {VSS VN} }
    }
    lassign $nets left right
    via1_at [expr {$x + $left_strip}] $n_bus($left)
    if {$right ne "VN"} { via1_at [expr {$x + $right_strip}] $n_bus($right) }
    if {$role eq "DUMMY"} {
        rect m1 [expr {$x + 0.455}] 4.76 [expr {$x + $gate_low + 0.025}] 5.175
    } elseif {$role eq "M1"} {
        rect m1 [expr {$x + $gate_high - 0.025}] 4.76 [expr {$x + 4.975}] 5.175
    }
    tap_via $x $n_bus(VSS)
    tap_via [expr {$x + $ring_right}] $n_bus(VSS)
    incr index
}
set n_end [expr {($index - 1) * $pitch}]
rect m1 [expr {$pitch + $gate_low}] 4.945 [expr {$n_end - $pitch + $gate_high}] 5.175

# PFET ROW
# M3 and M4 sit in the middle with the output mirrors MP1 to MP4 off VP two on each side, so the
# output units share the centroid of the pair. Every unit is W = 8 um: halves of M3 and M4 would
# fall in another model bin than MP1 to MP4 and cut IBN by 12%. The gates are VP, joined on the
# lower contacts, where M4's drain joins them too.
set index 0
foreach role $p_row {
    set x [expr {$p_row_x + $index * $pitch}]
    set name [expr {$role eq "DUMMY" ? "DP$index" : "X$role"}]
    place_device $name pfet_01v8 $x $p_row_y w 8 l 4 nf 1 guard 1
    switch -glob $role {
        DUMMY { set nets {VDD VDD} }
        MP*   { set nets {VDD IBN} }
        M3*   { set nets {VDD VN} }
        M4*   { set nets {VDD VP} }
    }
    lassign $nets left right
    via1_at [expr {$x + $left_strip}] [expr {$p_row_y + $p_bus($left)}]
    if {$right ne "VP"} { via1_at [expr {$x + $right_strip}] [expr {$p_row_y + $p_bus($right)}] }
    if {$role eq "DUMMY"} {
        rect m1 [expr {$x + 0.455}] [expr {$p_row_y + 0.395}] [expr {$x + $gate_low + 0.025}] [expr {$p_row_y + 0.86}]
    } elseif {[string match M4* $role]} {
        rect m1 [expr {$x + $gate_high - 0.025}] [expr {$p_row_y + 0.395}] [expr {$x + 4.975}] [expr {$p_row_y + 0.86}]
    }
    tap_via $x [expr {$p_row_y + $p_bus(VDD)}]
    tap_via [expr {$x + $ring_right}] [expr {$p_row_y + $p_bus(VDD)}]
    incr index
}
set p_end [expr {$p_row_x + ($index - 1) * $pitch}]
rect m1 [expr {$p_row_x + $pitch + $gate_low}] [expr {$p_row_y + 0.395}] [expr {$p_end - $pitch + $gate_high}] [expr {$p_row_y + 0.625}]
rect nwell [expr {$p_row_x - 0.265}] [expr {$p_row_y - 0.265}] [expr {$p_end + 5.695}] [expr {$p_row_y + 9.925}]

# RESISTOR
# One snake of four 14.36 um segments. Magic counts each bend as about 0.19 um more, so the
# extracted length comes to the schematic's 58 um with a single pair of heads.
place_device XR1 res_high_po_0p69 $resistor_x 0 l 14.36 nx 4 snake 1 guard 1
tap_via [expr {$resistor_x + $resistor_left}] $n_bus(VR)
tap_via [expr {$resistor_x + $resistor_right}] $n_bus(VSS)
tap_via $resistor_x $n_bus(VSS)

# START-UP
place_device XMS2 nfet_01v8 $ms2_x 0 w 1 l 1 nf 1 guard 1
place_device XMS3 nfet_01v8 $ms3_x 0 w 1 l 1 nf 1 guard 1
place_device XMS1A pfet_01v8 $ms1_x $p_row_y w 0.42 l 10 nf 1 guard 1
place_device XMS1B pfet_01v8 $ms1_x $ms1b_y w 0.42 l 10 nf 1 guard 1
rect nwell [expr {$ms1_x - 0.265}] [expr {$p_row_y - 0.265}] [expr {$ms1_x + 11.695}] [expr {$ms1b_y + 2.345}]
rect li [expr {$ms1_x + 5.0}] [expr {$p_row_y + 2.0}] [expr {$ms1_x + 5.6}] [expr {$ms1b_y + 0.085}]

# MS2 and MS3 sources and rings to VSS
foreach x [list $ms2_x $ms3_x] {
    tap_via $x $n_bus(VSS)
    via1_at [expr {$x + $left_strip}] $n_bus(VSS)
    rect m1 [expr {$x - 0.2}] 1.0 [expr {$x + $left_strip + 0.2}] 1.4
}

# ST: MS2's drain, MS3's gate and MS1B's drain
set st_x [expr {$ms1_x + $ms1_right_strip}]
rect m1 [expr {$ms2_x + 1.745}] 1.3 -4.6 1.7
rect m1 -4.9 1.3 -4.6 3.4
rect m1 -4.9 3.1 [expr {$st_x + 0.2}] 3.4
rect m1 [expr {$ms3_x + 1.0}] 2.0 [expr {$ms3_x + 1.4}] 3.4
via1_at $st_x 3.25
via2_at $st_x 3.25
via1_at $st_x [expr {$ms1b_y + 1.04}]
via2_at $st_x [expr {$ms1b_y + 1.04}]
m3_riser $st_x 3.25 [expr {$ms1b_y + 1.04}]

# SU: MS1A's drain to MS1B's source, round the left of both
rect m1 -14.0 [expr {$p_row_y + 0.85}] [expr {$ms1_x + 0.685}] [expr {$p_row_y + 1.23}]
rect m1 -14.0 [expr {$ms1b_y + 0.85}] [expr {$ms1_x + 0.685}] [expr {$ms1b_y + 1.23}]
rect m1 -14.0 [expr {$p_row_y + 0.85}] -13.7 [expr {$ms1b_y + 1.23}]

# MS1A source and the n-well ring to VDD
set vdd_y [expr {$p_row_y + 1.04}]
via1_at $st_x $vdd_y
tap_via [expr {$ms1_x + $ms1_ring_right}] $vdd_y
rect m1 [expr {$st_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$ms1_x + $ms1_ring_right + 0.2}] [expr {$vdd_y + 0.2}]

# Start-up gates on VN, down to the VN track
rect m1 -7.0 2.0 -6.6 [expr {$p_row_y + 0.5}]
rect m1 -7.0 [expr {$p_row_y + 1.5}] -6.6 [expr {$ms1b_y + 0.5}]
via1_at -6.8 $vn_track

# MS3's drain up to the VP track
rect m1 [expr {$ms3_x + 1.745}] 1.3 -0.7 1.7
rect m1 -1.0 1.3 -0.7 [expr {$vp_track + $track_half}]
via1_at -0.85 $vp_track

# BUSES
set vn_x [expr {5 * $pitch + 2.715}]         ;# over M1, between M4 and MP3
set vp_x [expr {$p_row_x + 2 * $pitch + 2.715}] ;# over MP2, between MN2 and M2A
bus $n_bus(VSS) [expr {$ms2_x - 0.2}] [expr {$resistor_x + $resistor_right + 0.3}]
bus $n_bus(VR) [expr {3 * $pitch + $left_strip - 0.3}] [expr {$resistor_x + $resistor_left + 0.3}]
bus $n_bus(IBP) [expr {$pitch + $right_strip - 0.3}] [expr {9 * $pitch + $right_strip + 0.3}]
bus $n_bus(VP) [expr {$vp_x - 0.3}] [expr {7 * $pitch + $right_strip + 0.3}]
set p_bus_y(VDD) [expr {$p_row_y + $p_bus(VDD)}]
set p_bus_y(VN) [expr {$p_row_y + $p_bus(VN)}]
set p_bus_y(IBN) [expr {$p_row_y + $p_bus(IBN)}]
bus $p_bus_y(VDD) [expr {$st_x - 0.2}] [expr {$p_end + $ring_right + 0.3}]
bus $p_bus_y(VN) [expr {$p_row_x + 3 * $pitch + $right_strip - 0.3}] [expr {$vn_x + 0.3}]
bus $p_bus_y(IBN) [expr {$p_row_x + $pitch + $right_strip - 0.3}] [expr {$p_row_x + 6 * $pitch + $right_strip + 0.3}]
bus $vp_track -1.1 [expr {$vp_x + 0.3}] $track_half
bus $vn_track -7.1 [expr {$vn_x + 0.3}] $track_half

# VN: nfet gates up to the M3 drains, with the track on the way
via1_at $vn_x $n_gate_y
via2_at $vn_x $n_gate_y
via2_at $vn_x $vn_track
via2_at $vn_x $p_bus_y(VN)
m3_riser $vn_x $n_gate_y $p_bus_y(VN)

# VP: M2 drains up to the pfet gates
via2_at $vp_x $n_bus(VP)
via2_at $vp_x $vp_track
via1_at $vp_x [expr {$p_row_y + $p_gate_y}]
via2_at $vp_x [expr {$p_row_y + $p_gate_y}]
m3_riser $vp_x $n_bus(VP) [expr {$p_row_y + $p_gate_y}]

# LABELS
net_label VSS m2 [expr {$ms2_x - 0.2}] [expr {$n_bus(VSS) - 0.2}] [expr {$ms2_x + 0.2}] [expr {$n_bus(VSS) + 0.2}]
net_label VDD m2 [expr {$st_x + 0.3}] [expr {$p_bus_y(VDD) - 0.2}] [expr {$st_x + 0.7}] [expr {$p_bus_y(VDD) + 0.2}]
net_label IBP m2 [expr {9 * $pitch + $right_strip - 0.3}] [expr {$n_bus(IBP) - 0.2}] [expr {9 * $pitch + $right_strip + 0.3}] [expr {$n_bus(IBP) + 0.2}]
net_label IBN m2 [expr {$p_row_x + 6 * $pitch + $right_strip - 0.3}] [expr {$p_bus_y(IBN) - 0.2}] [expr {$p_row_x + 6 * $pitch + $right_strip + 0.3}] [expr {$p_bus_y(IBN) + 0.2}]
net_label VR m2 [expr {$resistor_x - 0.3}] [expr {$n_bus(VR) - 0.2}] [expr {$resistor_x + 0.3}] [expr {$n_bus(VR) + 0.2}]
net_label VP m2 -1.1 [expr {$vp_track - $track_half}] -0.6 [expr {$vp_track + $track_half}]
net_label VN m2 -5.0 [expr {$vn_track - $track_half}] -4.5 [expr {$vn_track + $track_half}]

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
gds write [file join $root build layout jordac_bias.gds]
quit -noprompt
