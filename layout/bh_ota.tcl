# ERROR AMPLIFIER
# Three rows, each of single-finger devices in guard rings that abut: the tail at the bottom, the input
# pair in the middle and the PMOS mirror at the top. The pair (A B B A A B B A) and the mirror (A B B A)
# sit between dummies, so each half has the same centroid. Drains and the tail run on metal3, gates on
# metal2, and the rows are joined by metal4 columns at the sides.
drc off
load bh_ota -silent
units microns

# SIZES
# One finger each: M1 and M2 are four fingers of 5/2, M3 and M4 two of 4/2, the tail four of 1/4.
set pair {type sg13_hv_nmos w 5 l 2}
set mirror {type sg13_hv_pmos w 4 l 2}
set tail {type sg13_hv_nmos w 1 l 4}
set pair_pattern {dummy A B B A A B B A dummy}
set mirror_pattern {dummy A B B A dummy}

proc paint_box {layer left bottom right top} {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A device is centred on (x, y). Its drain column is at x - (l/2 + 0.19), its source at x + (l/2 + 0.19),
# its gate pads just inside the ring, and the ring's inner edge is l/2 + 0.62 and w/2 + 0.51 from the centre.
proc device {name spec x y} {
    set parameters [sg13g2::[dict get $spec type]_defaults]
    dict set parameters w [dict get $spec w]
    dict set parameters l [dict get $spec l]
    dict set parameters nf 1
    dict set parameters guard 1
    set half_l [expr {[dict get $spec l] / 2.0}]
    set half_w [expr {[dict get $spec w] / 2.0}]
    box [expr {$x - $half_l - 0.78}]um [expr {$y - $half_w - 0.67}]um \
        [expr {$x - $half_l - 0.78}]um [expr {$y - $half_w - 0.67}]um
    magic::gencell sg13g2::[dict get $spec type] $name {*}$parameters
    select cell $name
    lassign [box values] left bottom right top
    set dx [expr {$x - ($left + $right) / 2.0}]
    set dy [expr {$y - ($bottom + $top) / 2.0}]
    move e ${dx}um
    move n ${dy}um
}

# Neighbouring rings share their centre line, so their contacts fall on one another.
proc pitch {spec} {
    expr {[dict get $spec l] + 1.40}
}

proc ring_half {spec} {
    expr {[dict get $spec l] / 2.0 + 0.78}
}

# Source, drain or gate tied to the ring by metal1.
proc to_ring {spec x y terminal} {
    set half_l [expr {[dict get $spec l] / 2.0}]
    set half_w [expr {[dict get $spec w] / 2.0}]
    set reach [expr {min($half_w - 0.1, 0.3)}]
    switch $terminal {
        source {paint_box metal1 [expr {$x + $half_l + 0.04}] [expr {$y - $reach}] \
            [expr {$x + $half_l + 0.78}] [expr {$y + $reach}]}
        drain {paint_box metal1 [expr {$x - $half_l - 0.78}] [expr {$y - $reach}] \
            [expr {$x - $half_l - 0.04}] [expr {$y + $reach}]}
        gate {paint_box metal1 [expr {$x - 0.3}] [expr {$y + $half_w + 0.2}] \
            [expr {$x + 0.3}] [expr {$y + $half_w + 0.67}]}
    }
}

# Drain or source column to a metal3 bus at height level.
proc to_bus {spec x level terminal} {
    set offset [expr {[dict get $spec l] / 2.0 + 0.19}]
    set column [expr {$terminal eq "drain" ? $x - $offset : $x + $offset}]
    paint_box via2 [expr {$column - 0.2}] [expr {$level - 0.2}] [expr {$column + 0.2}] [expr {$level + 0.2}]
}

# Gate pad on one side to a metal2 bus at height level.
proc gate_to {spec x y side level} {
    set half_w [expr {[dict get $spec w] / 2.0}]
    if {$side eq "top"} {
        paint_box metal2 [expr {$x - 0.3}] [expr {$y + $half_w + 0.075}] [expr {$x + 0.3}] $level
    } else {
        paint_box metal2 [expr {$x - 0.3}] $level [expr {$x + 0.3}] [expr {$y - $half_w - 0.075}]
    }
}

# ROWS
set tail_y 0.0
set pair_y 9.0
set mirror_y 19.0
set x0 0.0
set pair_pitch [pitch $pair]
set mirror_pitch [pitch $mirror]
set tail_pitch [pitch $tail]
set pair_span [expr {([llength $pair_pattern] - 1) * $pair_pitch}]
set mirror_x0 [expr {$x0 + ($pair_span - ([llength $mirror_pattern] - 1) * $mirror_pitch) / 2.0}]
set tail_x0 [expr {$x0 + ($pair_span - 3 * $tail_pitch) / 2.0}]
set left [expr {$x0 - [ring_half $pair]}]
set right [expr {$x0 + $pair_span + [ring_half $pair]}]

# BUS HEIGHTS
set tail_bus $tail_y
set nbias_bus [expr {$tail_y - 2.0}]
set inn_bus [expr {$pair_y - 4.6}]
set inp_bus [expr {$pair_y + 4.6}]
set pair_tail_bus [expr {$pair_y - 1.4}]
set pair_mir_bus $pair_y
set pair_out_bus [expr {$pair_y + 1.4}]
set mirror_out_bus [expr {$mirror_y - 0.8}]
set mirror_mir_bus [expr {$mirror_y + 0.8}]
set gate_bus [expr {$mirror_y + 4.0}]

# TAIL
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$tail_x0 + $i * $tail_pitch}]
    device xM[expr {5 + $i}] $tail $x $tail_y
    to_ring $tail $x $tail_y source
    to_bus $tail $x $tail_bus drain
    gate_to $tail $x $tail_y bottom [expr {$nbias_bus + 0.25}]
}
paint_box metal2 $left [expr {$nbias_bus - 0.25}] $right [expr {$nbias_bus + 0.25}]
paint_box metal3 [expr {$left - 4.0}] [expr {$tail_bus - 0.25}] \
    [expr {$tail_x0 + 3 * $tail_pitch}] [expr {$tail_bus + 0.25}]

# INPUT PAIR
# Dummies at both ends have every terminal on the ring (gnd).
set i 0
foreach role $pair_pattern {
    set x [expr {$x0 + $i * $pair_pitch}]
    incr i
    switch $role {
        dummy {
            device xDN$i $pair $x $pair_y
            foreach terminal {source drain gate} {to_ring $pair $x $pair_y $terminal}
        }
        A {
            device xM1_$i $pair $x $pair_y
            to_bus $pair $x $pair_tail_bus source
            to_bus $pair $x $pair_mir_bus drain
            gate_to $pair $x $pair_y top [expr {$inp_bus - 0.25}]
        }
        B {
            device xM2_$i $pair $x $pair_y
            to_bus $pair $x $pair_tail_bus source
            to_bus $pair $x $pair_out_bus drain
            gate_to $pair $x $pair_y bottom [expr {$inn_bus + 0.25}]
        }
    }
}
paint_box metal2 $left [expr {$inp_bus - 0.25}] $right [expr {$inp_bus + 0.25}]
paint_box metal2 $left [expr {$inn_bus - 0.25}] $right [expr {$inn_bus + 0.25}]
paint_box metal3 [expr {$left - 4.0}] [expr {$pair_tail_bus - 0.25}] $right [expr {$pair_tail_bus + 0.25}]
paint_box metal3 [expr {$left - 2.0}] [expr {$pair_mir_bus - 0.25}] $right [expr {$pair_mir_bus + 0.25}]
paint_box metal3 $left [expr {$pair_out_bus - 0.25}] [expr {$right + 2.0}] [expr {$pair_out_bus + 0.25}]

# MIRROR
# Dummies have every terminal on the ring (vrect).
set i 0
foreach role $mirror_pattern {
    set x [expr {$mirror_x0 + $i * $mirror_pitch}]
    incr i
    switch $role {
        dummy {
            device xDP$i $mirror $x $mirror_y
            foreach terminal {source drain gate} {to_ring $mirror $x $mirror_y $terminal}
        }
        A {
            device xM3_$i $mirror $x $mirror_y
            to_ring $mirror $x $mirror_y source
            to_bus $mirror $x $mirror_mir_bus drain
            gate_to $mirror $x $mirror_y top [expr {$gate_bus - 0.25}]
        }
        B {
            device xM4_$i $mirror $x $mirror_y
            to_ring $mirror $x $mirror_y source
            to_bus $mirror $x $mirror_out_bus drain
            gate_to $mirror $x $mirror_y top [expr {$gate_bus - 0.25}]
        }
    }
}
set mirror_right [expr {$mirror_x0 + ([llength $mirror_pattern] - 1) * $mirror_pitch}]
paint_box metal2 [expr {$left - 2.0}] [expr {$gate_bus - 0.25}] $mirror_right [expr {$gate_bus + 0.25}]
paint_box metal3 [expr {$left - 2.0}] [expr {$mirror_mir_bus - 0.25}] $mirror_right [expr {$mirror_mir_bus + 0.25}]
paint_box metal3 [expr {$mirror_x0}] [expr {$mirror_out_bus - 0.25}] [expr {$right + 2.0}] [expr {$mirror_out_bus + 0.25}]

# COLUMNS
# mir at left - 2, tail at left - 4, out at right + 2, each a metal4 strip with via3 to its buses.
proc column {x bottom top levels} {
    paint_box metal4 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    foreach level $levels {
        paint_box via3 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
    }
}
column [expr {$left - 4.0 + 0.3}] $tail_bus $pair_tail_bus [list $tail_bus $pair_tail_bus]
column [expr {$left - 2.0 + 0.3}] $pair_mir_bus $gate_bus [list $pair_mir_bus $mirror_mir_bus]
paint_box via2 [expr {$left - 2.0 + 0.1}] [expr {$gate_bus - 0.2}] [expr {$left - 2.0 + 0.5}] [expr {$gate_bus + 0.2}]
paint_box via3 [expr {$left - 2.0 + 0.1}] [expr {$gate_bus - 0.2}] [expr {$left - 2.0 + 0.5}] [expr {$gate_bus + 0.2}]
column [expr {$right + 2.0 - 0.3}] $pair_out_bus $mirror_out_bus [list $pair_out_bus $mirror_out_bus]

# RINGS
# The two NMOS rows' rings are joined on metal1 at the right-hand end.
set tail_right [expr {$tail_x0 + 3 * $tail_pitch + [ring_half $tail]}]
paint_box metal1 [expr {$tail_right - 0.16}] [expr {$tail_y + 1.01}] $right [expr {$tail_y + 1.17}]
paint_box metal1 [expr {$right - 0.16}] [expr {$tail_y + 1.01}] $right [expr {$pair_y - 3.01}]

# PORTS
proc port_label {name layer left bottom right top number} {
    paint_box $layer $left $bottom $right $top
    label $name c $layer
    port make $number
}
set ring_top [expr {$mirror_y + 2.0 + 0.51}]
port_label vrect metal1 [expr {$mirror_x0 - 0.3}] $ring_top [expr {$mirror_x0 + 0.3}] [expr {$ring_top + 0.16}] 1
set ring_bottom [expr {$tail_y - 0.5 - 0.67}]
port_label gnd metal1 [expr {$tail_x0 - 0.3}] $ring_bottom [expr {$tail_x0 + 0.3}] [expr {$ring_bottom + 0.16}] 2
port_label inp metal2 $left [expr {$inp_bus - 0.25}] [expr {$left + 0.5}] [expr {$inp_bus + 0.25}] 3
port_label inn metal2 $left [expr {$inn_bus - 0.25}] [expr {$left + 0.5}] [expr {$inn_bus + 0.25}] 4
port_label out metal3 [expr {$right + 1.5}] [expr {$pair_out_bus - 0.25}] [expr {$right + 2.0}] [expr {$pair_out_bus + 0.25}] 5
port_label nbias metal2 $left [expr {$nbias_bus - 0.25}] [expr {$left + 0.5}] [expr {$nbias_bus + 0.25}] 6

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)/bh_ota.gds
quit -noprompt
