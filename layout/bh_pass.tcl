# PASS DEVICE
# One row of devices, each in its own guard ring, under a metal3 channel with one track per net, and the
# Miller and ramp capacitors above. Every drain, source and gate leaves its device upwards on metal2 and
# drops a via2 onto its track. Sources on the ring's own net (gnd, or vrect for PMOS) are tied to the
# ring inside the device. The nulling resistor stands in the gap between the capacitors.
drc off
load bh_pass -silent
units microns

proc paint_box {layer left bottom right top} {
    box ${left}um [expr {min($bottom, $top)}]um ${right}um [expr {max($bottom, $top)}]um
    paint $layer
}

# DEVICES
# name, type, w per finger, l, fingers, net of even columns, odd columns, gate
set nmos_row {
    MB1 nmos 1 4 1 sbd gnd nbias
    MB2 nmos 1 4 1 sbd gnd nbias
    MB3 nmos 1 4 1 sbd gnd nbias
    MFD nmos 5 1 8 vout sbd fb
    MVD nmos 4 1 1 dn1 sbd vref
    MD3 nmos 1 8 1 dn2 gnd nbias
    MD4 nmos 0.5 1 1 dn2 gnd dn2
    MD5 nmos 8 1 4 gnd gate dn2
    MB4 nmos 1 4 1 sbu gnd nbias
    MB5 nmos 1 4 1 sbu gnd nbias
    MB6 nmos 1 4 1 sbu gnd nbias
    MB7 nmos 1 4 1 sbu gnd nbias
    MVU nmos 6 1 2 vout sbu vref
    MFU nmos 2 1 1 up1 sbu fb
    MU3 nmos 1 4 1 up2 gnd nbias
    MU10 nmos 1 4 1 up2 up6 up2
    MU11 nmos 1 4 1 up6 gnd nbias
    MU4 nmos 1 0.5 1 up3 up4 up2
    MU5 nmos 7 1 2 up4 gnd nbias
    MU8 nmos 4 0.5 1 vout up5 up2
    MU9 nmos 7 1 8 up5 gnd nbias
    MQ2 nmos 1 1 1 uq1 gnd uq1
    MQ3 nmos 4 1 1 up3 gnd uq1
}
set pmos_row {
    MQ1 pmos 4 1 1 uq1 fb vref
    MU1 pmos 2 1 1 up1 vrect up1
    MU2 pmos 2 1 1 up2 vrect up1
    MU6 pmos 2 0.5 1 up3 vrect up3
    MU7 pmos 8 0.5 1 gate vrect up3
    MD1 pmos 2 0.5 1 dn1 vrect dn1
    MD2 pmos 2 0.5 1 dn2 vrect dn1
    MP pmos 10 0.5 32 vout vrect gate
}

# TRACKS
# Bottom to top, with widths. The gate is the top track, so that the resistor's line from above
# crosses no device line.
set track_list {vrect 1.2 vout 1.2 nbias 0.5 fb 0.5 vref 0.5 sbd 0.5 sbu 0.5 dn1 0.5 dn2 0.5
    up1 0.5 up2 0.5 up3 0.5 up4 0.5 up5 0.5 up6 0.5 uq1 0.5 gate 0.5}
set channel_bottom 12.6
set y $channel_bottom
foreach {net width} $track_list {
    set track($net) [list [expr {$y + $width / 2.0}] $width]
    set y [expr {$y + $width + 0.4}]
}
set channel_top $y

# Each device's origin is its ring's lower-left centre line. Columns sit at 0.51 + i (l + 0.38), gate
# pads 0.29 to 0.45 under the ring's top centre line, which is w + 1.18 high.
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

proc line_to_track {net x width bottom} {
    global track
    lassign $track($net) level
    set half [expr {$width / 2.0}]
    paint_box metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$level + 0.145}]
    paint_box via2 [expr {$x - 0.1}] [expr {$level - 0.145}] [expr {$x + 0.1}] [expr {$level + 0.145}]
    reach $net $x
}

proc device {name type w l nf even odd gate x} {
    global track
    set parameters [sg13g2::sg13_hv_${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 1
    dict set parameters viagate 0
    dict set parameters viagb [expr {$nf > 1 ? 100 : 0}]
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::sg13_hv_$type x$name {*}$parameters

    set ring_net [expr {$type eq "nmos" ? "gnd" : "vrect"}]
    set pitch [expr {$l + 0.38}]
    set ring_top [expr {$w + 1.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $odd : $even}]
        set column [expr {$x + 0.51 + $i * $pitch}]
        if {$net eq $ring_net && $nf > 1} {
            paint_box metal2 [expr {$column - 0.1}] 0 [expr {$column + 0.1}] 0.7
        } elseif {$net eq $ring_net} {
            set middle [expr {$ring_top / 2.0}]
            set ring [expr {$i ? $x + 1.02 + $pitch : $x}]
            paint_box metal1 $column [expr {$middle - 0.15}] $ring [expr {$middle + 0.15}]
            paint_box metal2 [expr {$column - 0.1}] 0.2 [expr {$column + 0.1}] 1.0
        }
        if {[info exists track($net)]} {
            line_to_track $net $column 0.2 [expr {$w + 0.5}]
        }
    }

    # Short gate pads at the bottom are drawn 0.7 um long for the metal1 minimum area (M1.d).
    if {$l < 1} {
        for {set i 0} {$i < $nf} {incr i} {
            set middle [expr {$x + 0.7 + $i * $pitch + $l / 2.0}]
            paint_box metal1 [expr {$middle - 0.35}] 0.29 [expr {$middle + 0.35}] 0.45
        }
    }

    # Gate pads joined on metal1, and one via1 on the first pad below its ring.
    set first [expr {$x + 0.7}]
    set last [expr {$x + 0.7 + ($nf - 1) * $pitch + $l}]
    paint_box metal1 [expr {$first + 0.02}] [expr {$ring_top - 0.45}] [expr {$last - 0.02}] [expr {$ring_top - 0.29}]
    set middle [expr {$first + $l / 2.0}]
    paint_box via1 [expr {$middle - 0.105}] [expr {$ring_top - 0.58}] [expr {$middle + 0.105}] [expr {$ring_top - 0.29}]
    line_to_track $gate $middle 0.21 [expr {$ring_top - 0.58}]

    # A foot at the ring's lower-left corner reaches the group's strap.
    paint_box metal1 [expr {$x - 0.08}] -0.7 [expr {$x + 0.3}] 0.0
    return [expr {$x + 1.02 + $nf * $pitch}]
}

# ROW
# Rings are 2 um apart centre line to centre line, and the PMOS group starts 4 um after the NMOS group.
set x 0.0
foreach {name type w l nf even odd gate} $nmos_row {
    set right [device $name $type $w $l $nf $even $odd $gate $x]
    set x [expr {$right + 2.0}]
}
set nmos_right $right
set pmos_left [expr {$x + 2.0}]
set x $pmos_left
set pmos_top 0.0
foreach {name type w l nf even odd gate} $pmos_row {
    set right [device $name $type $w $l $nf $even $odd $gate $x]
    set pmos_top [expr {max($pmos_top, $w + 1.18)}]
    if {$name eq "MP"} {set pass_left $x}
    set x [expr {$right + 2.0}]
}
set pmos_right $right

# One n-well over the PMOS group, and metal1 straps joining the rings of each group below the row.
# The straps stay clear of the rings' lower sides, since a wide line there would sit 0.21 um from the
# long gate pads (M1.e).
paint_box nwell [expr {$pmos_left - 0.77}] -0.77 [expr {$pmos_right + 0.77}] [expr {$pmos_top + 0.77}]
paint_box metal1 -0.08 -1.2 [expr {$nmos_right + 0.08}] -0.6
paint_box metal1 [expr {$pmos_left - 0.08}] -1.2 [expr {$pmos_right + 0.08}] -0.6

# CAPACITORS
# Each is a 2 x 2 array of plates of half the side, since one MIM may not exceed 5625 um2 (MIM.g).
# The generator joins only some plates of an array, so both plate layers are filled across it.
set cap_bottom [expr {$channel_top + 1.0}]
proc capacitor {name side x y} {
    set parameters [sg13g2::cap_cmim_defaults]
    foreach key {w l wmax lmax} {dict set parameters $key [expr {$side / 2.0}]}
    dict set parameters nx 2
    dict set parameters ny 2
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim x$name {*}$parameters
    select cell x$name
    lassign [box values] left bottom right top
    move e [expr {$x - $left}]um
    move n [expr {$y - $bottom}]um
    set right [expr {$x + $right - $left}]
    set top [expr {$y + $top - $bottom}]
    paint_box metal5 $x $y $right $top
    paint_box metal6 [expr {$x + 0.8}] [expr {$y + 1.1}] [expr {$right - 0.8}] [expr {$top - 1.1}]
    return $right
}
set cc_right [capacitor CC 92.8 0 $cap_bottom]
set cr_left [expr {$cc_right + 8.0}]
set cr_right [capacitor CR 73 $cr_left $cap_bottom]

# NULLING RESISTOR
set rz_x [expr {$cc_right + 3.5}]
set rz_bottom [expr {$cap_bottom + 1.0}]
set parameters [sg13g2::rhigh_defaults]
dict set parameters w 1
dict set parameters l 20
dict set parameters bar 0
dict set parameters guard 0
box ${rz_x}um ${rz_bottom}um ${rz_x}um ${rz_bottom}um
magic::gencell sg13g2::rhigh xRZ {*}$parameters
set rz_top [expr {$rz_bottom + 20.86}]
set rz_middle [expr {$rz_x + 0.5}]

# Bottom pad to the gate track.
line_to_track gate $rz_middle 0.3 [expr {$rz_bottom + 0.2}]

# ZC
# Cc's top plate (TopMetal1) and Cr's bottom plate (Metal5) overlap in the gap and meet through
# TopVia1. The resistor's top pad climbs to that Metal5 through via2, via3 and via4.
set band_bottom [expr {$rz_top + 2.0}]
set band_top [expr {$band_bottom + 6.0}]
paint_box metal5 [expr {$cc_right + 2.0}] $band_bottom $cr_left $band_top
paint_box metal6 [expr {$cc_right - 1.2}] $band_bottom [expr {$cr_left - 2.0}] $band_top
paint_box via5 [expr {$cc_right + 2.8}] [expr {$band_bottom + 0.8}] [expr {$cr_left - 2.8}] [expr {$band_top - 0.8}]
paint_box via2 [expr {$rz_middle - 0.43}] [expr {$rz_top - 0.37}] [expr {$rz_middle + 0.43}] $rz_top
paint_box metal3 [expr {$rz_middle - 0.43}] [expr {$rz_top - 0.37}] [expr {$rz_middle + 0.43}] [expr {$band_bottom + 1.0}]
paint_box via3 [expr {$rz_middle - 0.43}] [expr {$band_bottom + 0.2}] [expr {$rz_middle + 0.43}] [expr {$band_bottom + 0.8}]
paint_box via4 [expr {$rz_middle - 0.43}] [expr {$band_bottom + 0.2}] [expr {$rz_middle + 0.43}] [expr {$band_bottom + 0.8}]

# VOUT TO CC
# A Metal5 tab below Cc's bottom plate, reached from the vout track by a metal4 strap.
proc strap {net x top} {
    global track
    lassign $track($net) level width
    set half [expr {$width / 2.0 - 0.1}]
    paint_box metal4 [expr {$x - 1.5}] [expr {$level - $width / 2.0}] [expr {$x + 1.5}] $top
    paint_box via3 [expr {$x - 1.4}] [expr {$level - $half}] [expr {$x + 1.4}] [expr {$level + $half}]
    reach $net [expr {$x - 1.5}]
    reach $net [expr {$x + 1.5}]
}
set vout_x [expr {$cc_right - 18.0}]
paint_box metal5 [expr {$vout_x - 1.5}] [expr {$cap_bottom - 3.0}] [expr {$vout_x + 1.5}] [expr {$cap_bottom + 0.3}]
strap vout $vout_x [expr {$cap_bottom - 0.5}]
paint_box via4 [expr {$vout_x - 1.4}] [expr {$cap_bottom - 2.8}] [expr {$vout_x + 1.4}] [expr {$cap_bottom - 0.7}]

# VRECT TO CR
# A TopMetal1 tab below Cr's top plate lands on a Metal5 island clear of its bottom plate.
set vrect_x [expr {$cr_left + 8.0}]
paint_box metal6 [expr {$vrect_x - 2.0}] [expr {$cap_bottom - 6.0}] [expr {$vrect_x + 2.0}] [expr {$cap_bottom + 2.0}]
paint_box metal5 [expr {$vrect_x - 2.0}] [expr {$cap_bottom - 6.0}] [expr {$vrect_x + 2.0}] [expr {$cap_bottom - 1.5}]
paint_box via5 [expr {$vrect_x - 1.4}] [expr {$cap_bottom - 5.4}] [expr {$vrect_x + 1.4}] [expr {$cap_bottom - 2.1}]
strap vrect $vrect_x [expr {$cap_bottom - 2.0}]
paint_box via4 [expr {$vrect_x - 1.4}] [expr {$cap_bottom - 5.4}] [expr {$vrect_x + 1.4}] [expr {$cap_bottom - 2.1}]

# TRACK METAL
# Each track runs between its outermost lines, and the ports sit at its left end.
proc port_label {name layer left bottom right top number} {
    paint_box $layer $left $bottom $right $top
    label $name c $layer
    port make $number
}
foreach {net width} $track_list {
    lassign $track($net) level
    set xs [lsort -real [dict get $reach $net]]
    set track_left [expr {[lindex $xs 0] - 0.5}]
    paint_box metal3 $track_left [expr {$level - $width / 2.0}] [expr {[lindex $xs end] + 0.5}] [expr {$level + $width / 2.0}]
    set left_end($net) $track_left
}

# PORTS
foreach {net number} {vrect 1 gate 3 vout 4 fb 5 vref 6 nbias 7} {
    lassign $track($net) level width
    port_label $net metal3 $left_end($net) [expr {$level - $width / 2.0}] [expr {$left_end($net) + 0.4}] \
        [expr {$level + $width / 2.0}] $number
}
port_label gnd metal1 -0.08 -1.2 0.5 -0.6 2

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)/bh_pass.gds
quit -noprompt
