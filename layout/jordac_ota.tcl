# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jordac_ota.tcl
# Writes build/layout/jordac_ota.gds from the kit's device generators.

# ROWS
# Each device is {name model w l nf strips gates}: one net for each source or drain strip from left
# to right, and one for each gate. A strip on "rail" joins the device's own guard ring on met1,
# which is VSS in the NMOS rows and VDD in the PMOS row. The rings of a row join on a met1 rail
# along their bottom sides.
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

set mirror_row [list \
    [list MBIASN $nfet 20 2 1 {rail IBN} {IBN}] \
    [list MTAIL $nfet 15 2 4 {TAILP rail TAILN rail TAILP} {IBN IBN IBN IBN}] \
    [list MLOADREF $nfet 10 2 1 {rail LOADREF} {IBN}] \
    [list MCMTAIL $nfet 10 2 2 {CMTAILS rail CMTAILR} {IBN IBN}] \
    [list MDETDIODE $nfet 1 2 1 {rail DETMIR} {DETMIR}] \
    [list MKICKSINK $nfet 2 2 1 {KICK rail} {DETMIR}] \
    [list MSINK $nfet 20 2 16 {CASCP rail CASCN rail CASCP rail CASCN rail CASCP rail CASCN rail CASCP rail CASCN rail CASCP} \
        {IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN IBN}] \
    [list MCASDIODE $nfet 1 4 1 {rail VCASN} {VCASN}] \
]

# The input quad is ABBA between two dummies, each half of XMINP and XMINN its own diffusion
# because the two tails are split. The cascodes and the CMFB pair are ABBA in the same way. The
# CMFB pair here and its diodes in the PMOS row stand next to the link columns, which keeps the
# CMGATE wiring to about 40 fF.
set input_row [list \
    [list MCMSENSE $nlvt 4 1 1 {CMTAILS CMGATE} {SENSE}] \
    [list MCMREF $nlvt 4 1 1 {CMREF CMTAILR} {VCM}] \
    [list MDUMMYL $nlvt 20 1 1 {rail rail} {VSS}] \
    [list MINP1 $nlvt 20 1 1 {TAILP STAGEP} {INP}] \
    [list MINN1 $nlvt 20 1 1 {STAGEN TAILN} {INN}] \
    [list MINN2 $nlvt 20 1 1 {TAILN STAGEN} {INN}] \
    [list MINP2 $nlvt 20 1 1 {STAGEP TAILP} {INP}] \
    [list MDUMMYR $nlvt 20 1 1 {rail rail} {VSS}] \
    [list MLOADCASC $nfet 10 0.5 1 {LOADREF LOADBIAS} {VCASN}] \
    [list MCASCP1 $nfet 10 0.5 1 {CASCP OUTP} {VCASN}] \
    [list MCASCN1 $nfet 10 0.5 1 {OUTN CASCN} {VCASN}] \
    [list MCASCN2 $nfet 10 0.5 1 {CASCN OUTN} {VCASN}] \
    [list MCASCP2 $nfet 10 0.5 1 {OUTP CASCP} {VCASN}] \
    [list MKICKP $nfet 1 0.5 1 {rail STAGEP} {KICK}] \
    [list MKICKN $nfet 1 0.5 1 {STAGEN rail} {KICK}] \
]

set pmos_row [list \
    [list MCMDIODE $plvt 1.5 1 1 {rail CMGATE} {CMGATE}] \
    [list MCMREFDIODE $plvt 1.5 1 1 {CMREF rail} {CMREF}] \
    [list MDETTAIL $plvt 1.8 2 1 {rail DETTAIL} {IBP}] \
    [list MDETSENSE $plvt 10 1 1 {TRIP DETTAIL} {SENSE}] \
    [list MDETREF $plvt 10 1 1 {DETTAIL DETMIR} {TRIP}] \
    [list MKICKSRC $plvt 0.9 2 1 {rail KICK} {IBP}] \
    [list MCMLOAD $plvt 2.25 1 2 {STAGEP rail STAGEN} {CMGATE CMGATE}] \
    [list MLOAD $plvt 4.8 2 4 {STAGEP rail STAGEN rail STAGEP} {LOADBIAS LOADBIAS LOADBIAS LOADBIAS}] \
    [list MOUT $plvt 27 1.2 4 {OUTP rail OUTN rail OUTP} {STAGEP STAGEN STAGEN STAGEP}] \
    [list MLOADDIODE $plvt 6 2 1 {rail LOADBIAS} {LOADBIAS}] \
    [list MBIASP1 $plvt 6 2 1 {rail IBP} {IBP}] \
    [list MBIASP2 $plvt 6 2 1 {IBP rail} {IBP}] \
    [list MCASBIAS $plvt 6 2 1 {rail VCASN} {IBP}] \
]

# Resistors as {name segments length terminals}, segments in series on met1. The sense pair stands
# side by side. Every segment has its own contact heads, which the kit's model counts as about 1 um
# of body, so the short resistors are single segments, and the ten of each sense resistor add 0.9%.
set resistor_row {
    {RDEGEN 1 11.5 {TAILP TAILN}}
    {RZP 1 12 {STAGEP ZEROP}}
    {RZN 1 12 {STAGEN ZERON}}
    {RCMDEGEN 1 25 {CMTAILS CMTAILR}}
    {RSP 10 100 {OUTP SENSE}}
    {RSN 10 100 {OUTN SENSE}}
    {RTRIPTOP 5 100 {VCM TRIP}}
    {RTRIPLOW 6 100 {TRIP VSS}}
}
set resistor_gap 1.6

# MIM units as {name size top bottom}, the top plate first as in the schematic
set miller_size 19
set capacitor_row [list \
    [list CCP $miller_size ZEROP OUTP] \
    {CSP0 5 SENSE OUTP} {CSN0 5 SENSE OUTN} {CSN1 5 SENSE OUTN} {CSP1 5 SENSE OUTP} \
    {CSP2 5 SENSE OUTP} {CSN2 5 SENSE OUTN} {CSN3 5 SENSE OUTN} {CSP3 5 SENSE OUTP} \
    [list CCN $miller_size ZERON OUTN] \
]

# Labelled nets: the ports first, then the inner nets that testbenches read or set
set ports {INP INN OUTP OUTN VCM IBN IBP VDD VSS}
set inner {TAILP TAILN KICK STAGEP STAGEN LOADBIAS CMGATE CMREF SENSE VCASN TRIP}

# ROUTING GRID
# Met2 stubs run vertically from the devices into the channels between rows, met3 tracks run along
# the channels, and one met4 link column for each net on the left joins its tracks.
set track_pitch 0.8
set track_half 0.25
set channel_margin 1.2
set link_pitch 1.0
set link_half 0.25
set stub_half 0.13
set row_gap 1.0                              ;# from a device's ring to the nearest track
set ring_gap 0.4
set well_gap 0.3                             ;# PMOS wells overlap
set gate_via 0.51                            ;# above the gate pad, clear of the bottom ring's met1

proc grid {microns} { return [expr {round($microns / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
    rect m3 [expr {$x - 0.2}] [expr {$y - $::track_half}] [expr {$x + 0.2}] [expr {$y + $::track_half}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# CHANNEL PLAN
# Every net that a channel carries is listed first, on its low side for stubs that rise from the
# row below and on its high side for stubs that fall from above, so that the channel heights are
# known before any row is placed.
proc request {channel side net} {
    if {[lsearch $::channel_nets($channel,$side) $net] < 0} { lappend ::channel_nets($channel,$side) $net }
}

proc track_y {channel side net} {
    set index [lsearch $::channel_nets($channel,$side) $net]
    if {$side eq "low"} {
        return [expr {$::channel_base($channel) + $::row_gap + $index * $::track_pitch}]
    }
    set count [llength $::channel_nets($channel,$side)]
    return [expr {$::channel_top($channel) - $::row_gap - ($count - 1 - $index) * $::track_pitch}]
}

proc channel_height {channel} {
    set count [expr {[llength $::channel_nets($channel,low)] + [llength $::channel_nets($channel,high)]}]
    return [expr {2 * $::row_gap + $count * $::track_pitch + $::channel_margin}]
}

# MOS ROWS
proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc ring_width {l nf} { return [expr {$nf * [finger_pitch $l] + 1.31}] }

proc plan_row {row below above} {
    foreach device $row {
        lassign $device name model w l nf strips gates
        foreach net $strips { if {$net ne "rail"} { request $above low $net } }
        foreach net $gates { request $below high $net }
    }
}

# Neighbours of one size share their ring edge. Others keep a gap, since the kit's rings of
# unequal devices can't overlap between subcells, and on the short rings of small devices the
# contacts of the two rings fall out of step.
proc next_x {x device row} {
    lassign $device name model w l nf
    set index [lsearch -index 0 $row $name]
    set next [lindex $row [expr {$index + 1}]]
    set x [expr {$x + [ring_width $l $nf]}]
    if {$next ne "" && [lrange $next 1 3] eq [list $model $w $l] && $w >= 5} { return [expr {$x - 0.17}] }
    if {[string match *pfet* $model]} { return [expr {$x + $::well_gap}] }
    return [expr {$x + $::ring_gap}]
}

proc place_row {row x0 y0 rail below above} {
    set x $x0
    set first 1
    set shared 0
    foreach device $row {
        lassign $device name model w l nf strips gates
        box values [grid $x] [grid $y0] [grid $x] [grid $y0]
        # In a run of shared rings only every other device carries the ring's met1 and its contacts,
        # whose arrays would fall out of step where two rings overlap.
        set vias [expr {$shared % 2 ? 0 : 100}]
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 topc 0 botc 1 viagt $vias viagb $vias
        select cell $name
        set ring_top [expr {[lindex [select bbox] 3] * 0.005 - 0.18}]
        select clear
        set ring_m1 [expr {$ring_top - 0.085}]
        set pitch [finger_pitch $l]
        set middle [expr {$y0 + 0.81 + $w / 2.0}]

        for {set k 0} {$k <= $nf} {incr k} {
            set strip_x [expr {$x + 0.57 + $k * $pitch}]
            set net [lindex $strips $k]
            if {$net eq "rail"} {
                rect m1 [expr {$strip_x - 0.115}] $middle [expr {$strip_x + 0.115}] [expr {$ring_m1 + 0.1}]
            } else {
                via1_at $strip_x $middle
                lappend ::rises [list $strip_x $net $above $middle]
            }
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gate_x [expr {$x + 0.715 + $l / 2.0 + $k * $pitch}]
            via1_at $gate_x [expr {$y0 + $::gate_via}]
            lappend ::falls [list $gate_x [lindex $gates $k] $below [expr {$y0 + $::gate_via}]]
        }

        # the row's rail reaches its track from the left end of the first ring
        if {$first} {
            rect m1 [expr {$x - 1.0}] [expr {$ring_m1 - 0.115}] [expr {$x + 0.2}] [expr {$ring_m1 + 0.115}]
            via1_at [expr {$x - 0.7}] $ring_m1
            lappend ::rises [list [expr {$x - 0.7}] $rail $above $ring_m1]
            set first 0
        }
        if {![info exists ::row_top($above)] || $ring_top > $::row_top($above)} { set ::row_top($above) $ring_top }
        set next [next_x $x $device $row]
        set shared [expr {$next < $x + [ring_width $l $nf] ? $shared + 1 : 0}]
        set ring_end [expr {$shared ? $next + 0.2 : $x + [ring_width $l $nf] - 0.195}]
        rect m1 [expr {$x + 0.025}] [expr {$ring_m1 - 0.115}] $ring_end [expr {$ring_m1 + 0.115}]
        set x $next
    }
    rect m1 [expr {$x0 - 1.0}] [expr {$y0 - 0.115}] [expr {$x - $::ring_gap}] [expr {$y0 + 0.115}]
}

# RESISTORS
# An even count of segments ends at the bottom. With an odd count the far end leaves the top on
# met2 and falls to the channel beside the ring.
proc resistor_width {segments} { return [expr {0.83 * $segments + 0.82}] }

proc resistor_ends {x segments} {
    set last [expr {$segments % 2 ? $x + [resistor_width $segments] + 0.5 : $x + 0.74 + 0.83 * ($segments - 1)}]
    return [list [expr {$x + 0.74}] $last [expr {$x + 0.74 + 0.83 * ($segments / 2) - 0.415}]]
}

proc plan_resistors {below} {
    set x 0.0
    foreach resistor $::resistor_row {
        lassign $resistor name segments length terminals
        request $below high [lindex $terminals 0]
        request $below high [lindex $terminals 1]
        request $below high VSS
        set x [expr {$x + [resistor_width $segments] + $::resistor_gap}]
    }
    return $x
}

proc place_resistors {x0 y0 below} {
    set x $x0
    foreach resistor $::resistor_row {
        lassign $resistor name segments length terminals
        box values [grid $x] [grid $y0] [grid $x] [grid $y0]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx $segments guard 1 viagb 100
        for {set k 0} {$k < $segments - 1} {incr k} {
            set left [expr {$x + 0.615 + 0.83 * $k}]
            if {$k % 2 == 0} {
                rect m1 $left [expr {$y0 + $length + 3.0}] [expr {$left + 0.83 + 0.25}] [expr {$y0 + $length + 3.4}]
            } else {
                rect m1 $left [expr {$y0 + 1.8}] [expr {$left + 0.83 + 0.25}] [expr {$y0 + 2.2}]
            }
        }
        lassign [resistor_ends $x $segments] first last ring
        via1_at $first [expr {$y0 + 1.0}]
        lappend ::falls [list $first [lindex $terminals 0] $below [expr {$y0 + 1.0}]]
        if {$segments % 2} {
            set top_x [expr {$x + 0.74 + 0.83 * ($segments - 1)}]
            set top_y [expr {$y0 + $length + 3.6}]
            set over [expr {$y0 + $length + 6.0}]
            via1_at $top_x $top_y
            rect m2 [expr {$top_x - $::stub_half}] $top_y [expr {$top_x + $::stub_half}] [expr {$over + $::stub_half}]
            rect m2 [expr {$top_x - $::stub_half}] [expr {$over - $::stub_half}] [expr {$last + $::stub_half}] [expr {$over + $::stub_half}]
            lappend ::falls [list $last [lindex $terminals 1] $below [expr {$over + $::stub_half}]]
        } else {
            via1_at $last [expr {$y0 + 1.0}]
            lappend ::falls [list $last [lindex $terminals 1] $below [expr {$y0 + 1.0}]]
        }
        via1_at $ring $y0
        lappend ::falls [list $ring VSS $below $y0]
        set x [expr {$x + [resistor_width $segments] + $::resistor_gap}]
    }
}

# CAPACITORS
# Both plates reach the channel below on met4 drops, the top plate from its met4 pad and the bottom
# plate from the generator's met4 strip.
proc plan_capacitors {x0 below} {
    set x $x0
    foreach capacitor $::capacitor_row {
        lassign $capacitor name size top bottom
        request $below high $top
        request $below high $bottom
        set x [expr {$x + $size + 1.86 + 1.6}]
    }
}

proc place_capacitors {x0 y0 below} {
    set x $x0
    foreach capacitor $::capacitor_row {
        lassign $capacitor name size top bottom
        box values [grid $x] [grid $y0] [grid $x] [grid $y0]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        lappend ::drops [list [expr {$x + 1.0}] $top $below [expr {$y0 + 1.0}]]
        lappend ::drops [list [expr {$x + $size + 1.6}] $bottom $below [expr {$y0 + 1.0}]]
        set x [expr {$x + $size + 1.86 + 1.6}]
    }
}

# BUILD
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
load jordac_ota -force
snap internal

set channels {C0 C1 C2 C3}
foreach channel $channels { foreach side {low high} { set channel_nets($channel,$side) {} } }
set rises {}
set falls {}
set drops {}

plan_row $mirror_row C0 C1
request C1 low VSS
plan_row $input_row C1 C2
request C2 low VSS
plan_row $pmos_row C2 C3
request C3 low VDD
set resistor_span [plan_resistors C3]
plan_capacitors [expr {$resistor_span + 2.0}] C3

# TRACK ORDER
# Thick met3 couples about 0.1 fF/um to a neighbour at minimum space, so every channel and the link
# columns follow one order in which the halves of a differential net never meet. Where a channel
# carries nothing between them, a grounded track goes in.
set net_order {VSS STAGEP IBN STAGEN VDD OUTP VCASN OUTN IBP CMGATE LOADBIAS CMREF LOADREF SENSE KICK
               DETTAIL DETMIR TRIP ZEROP TAILP ZERON TAILN CASCP INP CASCN INN CMTAILS VCM CMTAILR}
set partners {STAGEP STAGEN OUTP OUTN CMGATE CMREF ZEROP ZERON TAILP TAILN CASCP CASCN INP INN CMTAILS CMTAILR}

proc by_rank {a b} { return [expr {[lsearch $::net_order $a] - [lsearch $::net_order $b]}] }

proc partnered {a b} {
    set index [lsearch $::partners $a]
    if {$index < 0} { return 0 }
    return [expr {[lindex $::partners [expr {$index ^ 1}]] eq $b}]
}

set shields 0
foreach channel $channels {
    foreach side {low high} {
        set ordered {}
        foreach net [lsort -command by_rank $channel_nets($channel,$side)] {
            if {[llength $ordered] && [partnered [lindex $ordered end] $net]} { lappend ordered SHIELD[incr shields] }
            lappend ordered $net
        }
        set channel_nets($channel,$side) $ordered
    }
}

# Rows from the bottom up, each above its channel
foreach {key row} [list mirror $mirror_row input $input_row pmos $pmos_row] {
    set widest 0
    foreach device $row { set widest [expr {max($widest, [lindex $device 2])}] }
    set row_height($key) [expr {$widest + 2.5}]
}
set channel_base(C0) [expr {-[channel_height C0]}]
set channel_top(C0) 0.0
set y_mirror 0.0
set channel_base(C1) [expr {$y_mirror + $row_height(mirror)}]
set channel_top(C1) [expr {$channel_base(C1) + [channel_height C1]}]
set y_input $channel_top(C1)
set channel_base(C2) [expr {$y_input + $row_height(input)}]
set channel_top(C2) [expr {$channel_base(C2) + [channel_height C2]}]
set y_pmos $channel_top(C2)
set channel_base(C3) [expr {$y_pmos + $row_height(pmos)}]
set channel_top(C3) [expr {$channel_base(C3) + [channel_height C3]}]
set y_passive [expr {$channel_top(C3) + 0.3}]

place_row $mirror_row 0.0 $y_mirror VSS C0 C1
place_row $input_row 0.0 $y_input VSS C1 C2
place_row $pmos_row 0.0 $y_pmos VDD C2 C3
place_resistors 0.0 $y_passive C3
place_capacitors [expr {$resistor_span + 2.0}] [expr {$y_passive + 2.0}] C3
foreach {above row below} {C1 mirror C0 C2 input C1 C3 pmos C2} {
    if {$row_top($above) > $channel_base($above) - 0.5} { error "row $row reaches into channel $above" }
}

# STUBS AND TRACKS
set nets {}
foreach channel $channels {
    foreach side {low high} {
        foreach net $channel_nets($channel,$side) {
            if {![string match SHIELD* $net] && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
}
set nets [lsort -command by_rank $nets]
set link_right -3.0
set index 0
foreach net $nets {
    set link_x($net) [expr {$link_right - $index * $link_pitch}]
    incr index
}

proc track_reach {channel side net x} {
    set key $channel,$side,$net
    if {![info exists ::track_right($key)] || $x > $::track_right($key)} { set ::track_right($key) $x }
}

# Strips and rails rise to the low side of the channel above, gates and resistor ends fall to the
# high side of the channel below, and the capacitor plates drop to it on met4.
foreach rise $rises {
    lassign $rise x net channel from
    set y [track_y $channel low $net]
    rect m2 [expr {$x - $stub_half}] $from [expr {$x + $stub_half}] $y
    via2_at $x $y
    track_reach $channel low $net $x
}
foreach fall $falls {
    lassign $fall x net channel from
    set y [track_y $channel high $net]
    rect m2 [expr {$x - $stub_half}] $y [expr {$x + $stub_half}] $from
    via2_at $x $y
    track_reach $channel high $net $x
}
foreach drop $drops {
    lassign $drop x net channel from
    set y [track_y $channel high $net]
    rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $from
    via3_at $x $y
    track_reach $channel high $net $x
}

# tracks and link columns
foreach channel $channels {
    foreach side {low high} {
        set listed $channel_nets($channel,$side)
        foreach net $listed {
            set y [track_y $channel $side $net]
            if {[string match SHIELD* $net]} {
                set index [lsearch $listed $net]
                set right [expr {max($track_right($channel,$side,[lindex $listed [expr {$index - 1}]]),
                                     $track_right($channel,$side,[lindex $listed [expr {$index + 1}]]))}]
                set net VSS
            } elseif {[info exists track_right($channel,$side,$net)]} {
                set right $track_right($channel,$side,$net)
            } else {
                continue
            }
            rect m3 [expr {$link_x($net) - 0.3}] [expr {$y - $track_half}] [expr {$right + 0.3}] [expr {$y + $track_half}]
            via3_at $link_x($net) $y
            lappend link_ends($net) $y
        }
    }
}
foreach net $nets {
    set ends [lsort -real $link_ends($net)]
    rect m4 [expr {$link_x($net) - $link_half}] [expr {[lindex $ends 0] - 0.25}] [expr {$link_x($net) + $link_half}] [expr {[lindex $ends end] + 0.25}]
}

# LABELS
foreach net [concat $ports $inner] {
    if {![info exists link_x($net)]} { error "net $net has no link column" }
    set y [lindex [lsort -real $link_ends($net)] 0]
    box values [grid [expr {$link_x($net) - $link_half}]] [grid [expr {$y - 0.25}]] [grid [expr {$link_x($net) + $link_half}]] [grid [expr {$y + 0.25}]]
    label $net c m4
}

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
gds write [file join $root build layout jordac_ota.gds]
quit -noprompt
