# DIVIDER
# Thirteen rhigh bars with their tops in one line, R13 at the left and R1 beside the range switch.
drc off
load bh_div -silent
units microns

set pitch 3.0
set top 40.0
set lengths {R1 35.18 R2 35.18 R3 14.99 R4 20.19 R5 35.18 R6 35.18 R7 35.18 R8 35.18 R9 35.18
    R10 35.18 R11 35.18 R12 35.18 R13 35.18}

# Terminal pads of a bar are 0.86 um wide and 0.37 um tall at each end, on metal1 and metal2.
proc pads {name} {
    select cell $name
    lassign [box values] left bottom right high
    set middle [expr {($left + $right) / 2.0}]
    return [list \
        [list [expr {$middle - 0.43}] [expr {$high - 0.37}] [expr {$middle + 0.43}] $high] \
        [list [expr {$middle - 0.43}] $bottom [expr {$middle + 0.43}] [expr {$bottom + 0.37}]]]
}

proc paint_box {layer corners} {
    lassign $corners left bottom right high
    box ${left}um ${bottom}um ${right}um ${high}um
    paint $layer
}

# A joint covers both pads and the space between them.
proc join_pads {layer first second} {
    lassign $first l1 b1 r1 t1
    lassign $second l2 b2 r2 t2
    paint_box $layer [list [expr {min($l1, $l2)}] [expr {min($b1, $b2)}] \
        [expr {max($r1, $r2)}] [expr {max($t1, $t2)}]]
}

# BARS
set parameters [sg13g2::rhigh_defaults]
dict set parameters w 1
dict set parameters bar 0
dict set parameters guard 0
foreach {name length} $lengths {
    set index [string range $name 1 end]
    set x [expr {(13 - $index) * $pitch}]
    set bottom [expr {$top - $length - 0.86}]
    box ${x}um ${bottom}um ${x}um ${bottom}um
    dict set parameters l $length
    magic::gencell sg13g2::rhigh x$name {*}$parameters
    set pad($name) [pads x$name]
}

# STRING
# Pads alternate between the top and bottom rows: R1 top is vout, R13 bottom is gnd.
foreach {upper lower end} {R1 R2 1 R2 R3 0 R3 R4 1 R4 R5 0 R5 R6 1 R6 R7 0 R7 R8 1 R8 R9 0
        R9 R10 1 R10 R11 0 R11 R12 1 R12 R13 0} {
    join_pads metal2 [lindex $pad($upper) $end] [lindex $pad($lower) $end]
}

# RANGE SWITCH
# One 60 um finger. Its source joins the n-well ring, which is vout, and its drain leaves on metal2
# across the ring to n2, the top joint of R2 and R3.
set switch [sg13g2::sg13_hv_pmos_defaults]
dict set switch w 60
dict set switch l 0.4
dict set switch nf 1
dict set switch guard 1
set x [expr {13 * $pitch + 1.0}]
box ${x}um 0um ${x}um 0um
magic::gencell sg13g2::sg13_hv_pmos xMS {*}$switch
select cell xMS
lassign [box values] left bottom right high
set middle [expr {($left + $right) / 2.0}]
set centre [expr {($bottom + $high) / 2.0}]

paint_box metal1 [list [expr {$middle + 0.26}] [expr {$centre - 1.0}] \
    [expr {$middle + 0.98}] [expr {$centre + 1.0}]]

lassign [lindex $pad(R2) 0] l2 b2 r2 t2
set drain_y 20.0
paint_box metal2 [list [expr {$l2}] [expr {$drain_y - 0.25}] [expr {$middle - 0.29}] [expr {$drain_y + 0.25}]]
paint_box metal2 [list $l2 $drain_y $r2 $t2]

lassign [lindex $pad(R1) 0] l1 b1 r1 t1
paint_box metal1 [list $l1 $b1 [expr {$middle - 0.82}] $t1]

paint_box metal2 [list [expr {$middle - 0.13}] [expr {$centre + 30.1}] [expr {$middle + 0.13}] [expr {$high + 1.5}]]

# The lower gate contact's own metal2 is under the minimum area.
paint_box metal2 [list [expr {$middle - 0.13}] [expr {$centre - 30.9}] [expr {$middle + 0.13}] [expr {$centre - 30.075}]]

# SUBSTRATE TIE
# The bars' bulk is gnd, tied by a strip under the string and joined to R13's bottom pad.
lassign [lindex $pad(R13) 1] l13 b13 r13 t13
set tie_top [expr {$b13 - 2.0}]
box [expr {$l13}]um [expr {$tie_top - 0.3}]um [expr {12 * $pitch + 0.43}]um ${tie_top}um
sg13g2::subconn_draw
paint_box metal1 [list $l13 [expr {$tie_top - 0.3}] $r13 $t13]

# PORTS
proc port_label {name layer corners number} {
    paint_box $layer $corners
    label $name c $layer
    port make $number
}
port_label vout metal1 [lindex $pad(R1) 0] 1
port_label gnd metal1 [list $l13 [expr {$tie_top - 0.3}] $r13 [expr {$tie_top}]] 2
port_label range metal2 [list [expr {$middle - 0.13}] [expr {$high + 1.0}] [expr {$middle + 0.13}] [expr {$high + 1.5}]] 3
port_label fb metal2 [lindex $pad(R4) 0] 4
port_label fpor metal2 [lindex $pad(R3) 1] 5

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)/bh_div.gds
quit -noprompt
