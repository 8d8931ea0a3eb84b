# Waveform reading and window arithmetic for the RF measurements

namespace eval waveform {}

# READ
# A file from ngspice's wrdata with wr_singlescale and wr_vecnames: a header of vector names, then rows
# of numbers. Every column named in $names must be there, and every row must be complete and numeric.
proc waveform::read {path names} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel

    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "waveform file $path is empty"
    }
    set header [lindex $lines 0]
    if {[string is double -strict [lindex $header 0]]} {
        error "waveform file $path has no header of vector names"
    }
    set width [llength $header]

    set indices {}
    foreach name [concat time $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "waveform file $path has no column $name"
        }
        lappend indices $index
    }

    set columns [lrepeat [llength $indices] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "waveform file $path, line $number: expected $width values, found [llength $line]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $number: '$value' is not a number"
            }
        }
        set position 0
        foreach index $indices {
            lset columns $position end+1 [lindex $line $index]
            incr position
        }
    }

    set time [lindex $columns 0]
    if {[llength $time] < 2} {
        error "waveform file $path holds fewer than two time points"
    }
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "waveform file $path: time does not increase at $t"
        }
        set previous $t
    }

    set result [dict create time $time]
    foreach name $names column [lrange $columns 1 end] {
        dict set result $name $column
    }
    return $result
}

# WINDOW
# The last $cycles carrier cycles, with both ends interpolated onto the exact window edges. Returns a
# dict of time and the named columns.
proc waveform::last_cycles {wave names frequency cycles} {
    if {$frequency <= 0} {
        error "carrier frequency must be positive, got $frequency"
    }
    set time [dict get $wave time]
    set stop [lindex $time end]
    set start [expr {$stop - $cycles / double($frequency)}]
    if {[lindex $time 0] > $start * (1 + 1e-12)} {
        error "waveform spans [expr {($stop - [lindex $time 0]) * $frequency}] cycles, fewer than $cycles"
    }

    set first [lsearch -bisect -real $time $start]
    set result [dict create]
    foreach name [concat time $names] {
        set values [expr {$name eq "time" ? $time : [dict get $wave $name]}]
        set edge [waveform::interpolate $time $values $start $first]
        dict set result $name [concat [list $edge] [lrange $values [expr {$first + 1}] end]]
    }
    return $result
}

proc waveform::interpolate {time values at index} {
    if {$index < 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $time $index]
    if {$t0 == $at || $index == [llength $time] - 1} {
        return [lindex $values $index]
    }
    set t1 [lindex $time [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# MEAN
# Trapezoidal time average, since the simulator's steps are uneven.
proc waveform::mean {time values} {
    set area 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $time end] - [lindex $time 0])}]
}

proc waveform::product {first second} {
    lmap a $first b $second {expr {$a * $b}}
}

# SLICE
# The part of one column between two times, both ends interpolated. Returns a list of times and values.
proc waveform::slice {time values start stop} {
    set first [lsearch -bisect -real $time $start]
    set last [lsearch -bisect -real $time $stop]
    set times [list $start]
    set kept [list [waveform::interpolate $time $values $start $first]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        if {[lindex $time $i] > $start && [lindex $time $i] < $stop} {
            lappend times [lindex $time $i]
            lappend kept [lindex $values $i]
        }
    }
    lappend times $stop
    lappend kept [waveform::interpolate $time $values $stop $last]
    list $times $kept
}

# PEAK TO PEAK ABOUT THE TREND
# The line through the means of the first and the last cycle is removed first, so the slow settling of
# the output is not counted as ripple. A periodic signal has equal cycle means, so its peaks are kept.
proc waveform::ripple {time values frequency} {
    set period [expr {1.0 / $frequency}]
    set start [lindex $time 0]
    set stop [lindex $time end]
    set early [waveform::mean {*}[waveform::slice $time $values $start [expr {$start + $period}]]]
    set late [waveform::mean {*}[waveform::slice $time $values [expr {$stop - $period}] $stop]]
    set slope [expr {($late - $early) / ($stop - $start - $period)}]
    set middle [expr {0.5 * ($start + $stop)}]
    set residual [lmap v $values t $time {expr {$v - $slope * ($t - $middle)}}]
    set sorted [lsort -real $residual]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}
