# RECTIFIER
# The rfp half (M1 to M4) is drawn at the left and the rfn half (M5 to M8) as its mirror image at the
# right. Each half has its high-side diode in a wide isolated well at the outside, and the mirror stack
# in the middle: the diode M3 in its own small well above the row M1 M2 M1, which shares one centroid.
# Drain buses and port straps are metal3, vrect is metal5 across the top, and the two feeds from a port
# to the far half's M3 or M7 run on metal4 at two heights, where they cross.
drc off
load bh_rect -silent
units microns

proc paint_box {layer left bottom right top} {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# One sg13_hv_nmos of l 0.45, placed by the lower left corner of its guard ring's centre line. The
# generator's cell reaches 0.46 um past that line. Columns of a device are 0.83 um apart, starting
# 0.51 um inside the ring, and gates lie halfway between them.
# Every device has a gate contact on one end only, where the generator puts its p+ ring 0.04 um from
# the bare gate end (pSD.j). set_y_to_guard 0.58 moves the ring 0.36 um further out on both ends.
proc device {name w nf left bottom args} {
    set parameters [sg13g2::sg13_hv_nmos_defaults]
    dict set parameters w $w
    dict set parameters l 0.45
    dict set parameters nf $nf
    dict set parameters guard 1
    dict set parameters set_y_to_guard 0.58
    foreach {key value} $args {dict set parameters $key $value}
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::sg13_hv_nmos $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [expr {$left - ($x0 + 0.46)}]um
    move n [expr {$bottom - ($y0 + 0.46)}]um
    select cell $name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {$x0 + 0.46}] [expr {$y0 + 0.46}] [expr {$x1 - 0.46}] [expr {$y1 - 0.46}]]
}

proc column {ring k} {
    expr {[lindex $ring 0] + 0.51 + 0.83 * $k}
}

proc gate {ring k} {
    expr {[lindex $ring 0] + 0.925 + 0.83 * $k}
}

# Terminal column or gate pad tied to a bus: via2 on a column, metal2 from a pad.
proc column_via {x bottom top} {
    paint_box via2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
}

proc gate_stub {x from to} {
    paint_box metal2 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

# Column tied to the guard ring beside it by metal1.
proc to_ring {ring x bottom top} {
    lassign $ring left
    if {$x - $left < 1.0} {
        paint_box metal1 $left $bottom [expr {$x + 0.1}] $top
    } else {
        paint_box metal1 [expr {$x - 0.1}] $bottom [lindex $ring 2] $top
    }
}

proc via_stack {x y} {
    foreach layer {via1 via2 via3 via4} {
        paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# ISOLATED WELL
# Drawn as the kit's isolbox: an nwell ring 1.05 um wide with its n+ tap inset 0.24 um, over an
# nBuLay that stops 0.4 um inside the ring's outer edge. The outer edge is the isolbox's l by w.
proc isolation {left bottom right top} {
    paint_box dnwell [expr {$left + 0.4}] [expr {$bottom + 0.4}] [expr {$right - 0.4}] [expr {$top - 0.4}]
    foreach {inset layer} {0 nwell 0.24 nsd} {
        set a [expr {1.05 - $inset}]
        set l [expr {$left + $inset}]
        set b [expr {$bottom + $inset}]
        set r [expr {$right - $inset}]
        set t [expr {$top - $inset}]
        paint_box $layer $l $b $r [expr {$bottom + $a}]
        paint_box $layer $l [expr {$top - $a}] $r $t
        paint_box $layer $l $b [expr {$left + $a}] $t
        paint_box $layer [expr {$right - $a}] $b $r $t
    }
    set l [expr {$left + 0.525}]
    set b [expr {$bottom + 0.525}]
    set r [expr {$right - 0.525}]
    set t [expr {$top - 0.525}]
    paint_box nsc [expr {$l + 0.4}] [expr {$b - 0.085}] [expr {$r - 0.4}] [expr {$b + 0.085}]
    paint_box nsc [expr {$l + 0.4}] [expr {$t - 0.085}] [expr {$r - 0.4}] [expr {$t + 0.085}]
    paint_box nsc [expr {$l - 0.085}] [expr {$b + 0.4}] [expr {$l + 0.085}] [expr {$t - 0.4}]
    paint_box nsc [expr {$r - 0.085}] [expr {$b + 0.4}] [expr {$r + 0.085}] [expr {$t - 0.4}]
    paint_box metal1 [expr {$l - 0.15}] [expr {$b - 0.15}] [expr {$r + 0.15}] [expr {$b + 0.15}]
    paint_box metal1 [expr {$l - 0.15}] [expr {$t - 0.15}] [expr {$r + 0.15}] [expr {$t + 0.15}]
    paint_box metal1 [expr {$l - 0.15}] [expr {$b - 0.15}] [expr {$l + 0.15}] [expr {$t + 0.15}]
    paint_box metal1 [expr {$r - 0.15}] [expr {$b - 0.15}] [expr {$r + 0.15}] [expr {$t + 0.15}]
    return $t
}

# A span from d0 to d1 outwards from the axis, on the side s (-1 left, +1 right).
proc span {s d0 d1} {
    if {$s > 0} {return [list $d0 $d1]}
    return [list [expr {-$d1}] [expr {-$d0}]]
}

# PLAN
# Distances outwards from the axis and heights, in um.
set row_d 1.5            ;# M1 M2 M1, three rings at a 1.85 um pitch, 0 to 4.71 high
set well_d 0.875         ;# M3's well, 6.8 by 8.82, centred over M2
set well_y 5.5
set diode_d 8.675        ;# M4's well, 25.2 by 16.4
set diode_y -2.08
set top_y 14.32
set strap_d 35.0
set feed_y {14.72 15.42 15.82 16.52}   ;# metal4 feeds to the far half's M3 or M7
set vrect_y {16.72 19.22}

# Metal3 buses: the port's drains low, vrect high on M4
set drain_bus {1.0 4.8}
set source_bus {6.0 10.0}

proc half {s port number} {
    global row_d well_d well_y diode_d diode_y top_y strap_d feed_y vrect_y drain_bus source_bus oxide
    lassign $drain_bus drain_low drain_high
    lassign $source_bus source_low source_high

    # MIRROR ROW
    # M1 in two fingers either side of M2. M2's ring is stretched to M1's height so the three rings
    # share their sides, whose contacts then fall on one another.
    set names [expr {$s < 0 ? {M1 M2} : {M5 M6}}]
    lassign $names mirror_out mirror_in
    set rings {}
    foreach {index name w extra} [list 0 ${mirror_out}_1 3 {} 1 $mirror_in 1.5 {set_y_to_guard 1.33} \
            2 ${mirror_out}_2 3 {}] {
        lassign [span $s [expr {$row_d + 1.85 * $index}] [expr {$row_d + 1.85 * ($index + 1)}]] left
        lappend rings [device x$name $w 1 $left 0 topc 1 botc 0 {*}$extra]
    }
    set mb [lindex $rings 1 1]
    set mt [lindex $rings 1 3]
    set xa_bus [expr {$mt + 0.35}]
    set centre [gate [lindex $rings 1] 0]

    # Sources face M2, so the row is symmetric about it. M2's drain is the column nearer the axis.
    foreach index {0 2} {
        set ring [lindex $rings $index]
        set inner [expr {($index == 0) == ($s > 0)}]
        set source [column $ring [expr {$inner ? 1 : 0}]]
        set drain [column $ring [expr {$inner ? 0 : 1}]]
        to_ring $ring $source 1.0 3.0
        column_via $drain 1.0 3.0
        gate_stub [gate $ring 0] [expr {($mb + $mt) / 2.0 + 1.5}] [expr {$xa_bus + 0.3}]
    }
    set ring [lindex $rings 1]
    set pad_top [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0 + 1.02}]
    set drain [column $ring [expr {$s < 0 ? 1 : 0}]]
    set source [column $ring [expr {$s < 0 ? 0 : 1}]]
    to_ring $ring $source 1.4 2.4
    paint_box metal2 [expr {min($drain, $centre) - 0.1}] [expr {$pad_top - 0.29}] \
        [expr {max($drain, $centre) + 0.1}] $pad_top
    paint_box metal2 [expr {$drain - 0.1}] 2.0 [expr {$drain + 0.1}] $pad_top
    gate_stub $centre [expr {$pad_top - 0.2}] [expr {$xa_bus + 0.3}]
    lassign [span $s $row_d [expr {$row_d + 5.55}]] l r
    paint_box metal2 [expr {$l + 0.6}] $xa_bus [expr {$r - 0.6}] [expr {$xa_bus + 0.3}]

    # Each generated cell writes its own ThickGateOx, and the union over three rings of two core
    # heights leaves a hole under TGO.f, so the row gets one rectangle of it.
    foreach value [list [expr {$l - 0.45}] [expr {$mb - 0.45}] [expr {$r + 0.45}] [expr {$mt + 0.45}]] {
        lappend oxide $value
    }

    # MIRROR DIODE
    # M3's source is its middle column, which runs down on metal2 to the gate bus of the row.
    set mirror_diode [expr {$s < 0 ? "M3" : "M7"}]
    lassign [span $s [expr {$well_d + 2.06}] [expr {$well_d + 4.74}]] left
    set ring [device x$mirror_diode 3 2 $left [expr {$well_y + 2.055}] topc 1 botc 0]
    lassign $ring l b r t
    lassign [span $s $well_d [expr {$well_d + 6.8}]] wl wr
    set well_top [isolation $wl $well_y $wr $top_y]
    foreach k {0 2} {
        to_ring $ring [column $ring $k] [expr {$b + 1.0}] [expr {$b + 3.0}]
        column_via [column $ring $k] [expr {$b + 1.0}] [expr {$b + 3.0}]
    }
    paint_box metal2 [expr {[column $ring 1] - 0.1}] $xa_bus [expr {[column $ring 1] + 0.1}] [expr {$b + 1.0}]
    foreach k {0 1} {gate_stub [gate $ring $k] [expr {($b + $t) / 2.0 + 1.5}] [expr {$t + 0.7}]}
    paint_box metal2 [expr {[gate $ring 0] - 0.115}] [expr {$t + 0.3}] [expr {[gate $ring 1] + 0.115}] [expr {$t + 0.7}]
    paint_box via2 [expr {[column $ring 1] - 0.2}] [expr {$t + 0.3}] [expr {[column $ring 1] + 0.2}] [expr {$t + 0.7}]

    # The port reaches M3 from the far side, so its feed is the other half's.
    set feed [expr {$s < 0 ? [lrange $feed_y 2 3] : [lrange $feed_y 0 1]}]
    lassign $feed feed_low feed_high
    paint_box metal3 [expr {$l + 0.31}] [expr {$b + 0.8}] [expr {$r - 0.31}] $feed_high
    paint_box via3 [expr {$l + 0.5}] [expr {$feed_low + 0.1}] [expr {$r - 0.5}] [expr {$feed_high - 0.1}]
    foreach d [list [expr {$well_d + 0.5}] [expr {$well_d + 6.3}]] {
        set x [expr {$s * $d}]
        via_stack $x $well_top
        paint_box metal5 [expr {$x - 0.2}] [expr {$well_top - 0.2}] [expr {$x + 0.2}] [lindex $vrect_y 0]
    }

    # HIGH-SIDE DIODE
    # 24 fingers: even columns are the drain (port), odd ones the source (vrect). Gates leave at the
    # bottom to a metal2 bus that reaches the port strap.
    set diode [expr {$s < 0 ? "M4" : "M8"}]
    lassign [span $s [expr {$diode_d + 2.13}] [expr {$diode_d + 23.07}]] left
    set ring [device x$diode 10 24 $left 0 topc 0 botc 1]
    lassign $ring l b r t
    lassign [span $s $diode_d [expr {$diode_d + 25.2}]] wl wr
    set well_top [isolation $wl $diode_y $wr $top_y]
    to_ring $ring [column $ring 0] 3.0 8.0
    to_ring $ring [column $ring 24] 3.0 8.0
    for {set k 0} {$k <= 24} {incr k} {
        if {$k % 2 == 0} {
            column_via [column $ring $k] [expr {$drain_low + 0.2}] [expr {$drain_high - 0.2}]
        } else {
            column_via [column $ring $k] [expr {$source_low + 0.2}] [expr {$source_high - 0.2}]
        }
    }
    for {set k 0} {$k < 24} {incr k} {gate_stub [gate $ring $k] -0.5 0.7}
    lassign [span $s [expr {$strap_d + 1.5}] [expr {$strap_d + 1.9}]] vl vr
    paint_box metal2 [expr {min($l, $vl) - 0.3}] -0.85 [expr {max($r, $vr) + 0.3}] -0.45
    paint_box via2 $vl -0.85 $vr -0.45

    # vrect from the sources through metal4 to a metal5 plate that joins the bus at the top
    set sl [expr {[column $ring 1] - 0.2}]
    set sr [expr {[column $ring 23] + 0.2}]
    paint_box metal3 $sl $source_low $sr $source_high
    paint_box via3 $sl [expr {$source_low + 0.1}] $sr [expr {$source_high - 0.1}]
    paint_box via4 $sl [expr {$source_low + 0.1}] $sr [expr {$source_high - 0.1}]
    paint_box metal5 $sl $source_low $sr [lindex $vrect_y 1]
    foreach k {4 12 20} {via_stack [column $ring $k] $well_top}

    # PORT STRAP
    # The drain bus runs from the strap over M4 to M1's drains.
    lassign [span $s $strap_d [expr {$strap_d + 3.0}]] pl pr
    set own_feed [expr {$s < 0 ? [lrange $feed_y 0 1] : [lrange $feed_y 2 3]}]
    lassign $own_feed own_low own_high
    paint_box metal3 $pl $diode_y $pr $own_high
    lassign [span $s $row_d [expr {$strap_d + 3.0}]] bl br
    paint_box metal3 $bl $drain_low $br $drain_high
    paint_box via3 [expr {$pl + 0.4}] [expr {$own_low + 0.1}] [expr {$pr - 0.4}] [expr {$own_high - 0.1}]
    lassign [span $s [expr {-$well_d - 4.74}] [expr {$strap_d + 3.0}]] fl fr
    paint_box metal4 $fl $own_low $fr $own_high

    box ${pl}um [expr {$diode_y}]um ${pr}um [expr {$diode_y + 1.0}]um
    label $port c metal3
    port make $number
}

set oxide {}
half -1 rfp 1
half 1 rfn 2
property MASKHINTS_THKOX $oxide

# VRECT AND GROUND
paint_box metal5 [expr {-$strap_d - 3.0}] [lindex $vrect_y 0] [expr {$strap_d + 3.0}] [lindex $vrect_y 1]
box -1.0um [lindex $vrect_y 0]um 1.0um [lindex $vrect_y 1]um
label vrect c metal5
port make 3

# Ground joins the bottom sides of both mirror rows.
paint_box metal1 [expr {-$row_d - 5.63}] -1.2 [expr {$row_d + 5.63}] 0.0
box -1.0um -1.2um 1.0um -0.6um
label gnd c metal1
port make 4

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)/bh_rect.gds
quit -noprompt
