package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas regulation.tcl]
set cases [file join $root tests cases]

# Figures agree within 1%, which still tells a factor of 2 or a lost cycle from the right answer.
customMatch tolerance {apply {{expected actual} {
    expr {abs($actual - $expected) <= 0.01 * abs($expected) + 1e-9}
}}}

# SIGNALS
# Time steps are uneven on purpose, as the simulator's are: each step is between 0.3 and 1.3 of a
# fortieth of a carrier cycle, in a fixed sequence.
set frequency 915e6
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1)}]

proc uneven_times {cycles} {
    global period
    set times {0.0}
    set t 0.0
    set k 0
    while {$t < $cycles * $period} {
        incr k
        set fraction [expr {fmod($k * 0.6180339887, 1.0)}]
        set t [expr {$t + $period / 40.0 * (0.3 + $fraction)}]
        lappend times $t
    }
    return $times
}

# Builds a waveform dict from a time list and one expression per column, in t.
proc make_wave {times expressions} {
    set wave [dict create time $times]
    dict for {name body} $expressions {
        dict set wave $name [lmap t $times {expr $body}]
    }
    return $wave
}

proc write_wave {path wave} {
    set names [dict keys $wave]
    set channel [open $path w]
    puts $channel [join $names " "]
    set length [llength [dict get $wave time]]
    for {set i 0} {$i < $length} {incr i} {
        puts $channel [join [lmap name $names {format %.10e [lindex [dict get $wave $name] $i]}] " "]
    }
    close $channel
}

# A steady output of 1.2 V at 40 uA, pins driven in antiphase at 1.05 V peak with in-phase currents.
proc rf_wave {times args} {
    set columns [dict create \
        v(vout) {1.2} \
        v(rfp) {0.7 + 1.05 * sin(2 * $::pi * $::frequency * $t)} \
        v(rfn) {0.7 - 1.05 * sin(2 * $::pi * $::frequency * $t)} \
        i(vpinp) {2e-4 * sin(2 * $::pi * $::frequency * $t)} \
        i(vpinn) {-2e-4 * sin(2 * $::pi * $::frequency * $t)} \
        i(vload) {40e-6}]
    make_wave $times [dict merge $columns $args]
}

set times [uneven_times 150]

# RIPPLE
test ripple-sine "a 3 mV sine on the output gives 6 mV peak to peak" -body {
    set wave [rf_wave $times v(vout) {1.2 + 3e-3 * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] ripple_mv
} -match tolerance -result 6.0

test ripple-trend "a drift of 20 mV across the window is not ripple" -body {
    set wave [rf_wave $times v(vout) {1.2 + 2e5 * $t + 3e-3 * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] ripple_mv
} -match tolerance -result 6.0

test ripple-harmonic "2 mV of carrier and 1 mV of second harmonic, peaks 3 mV and -1.5 mV" -body {
    set wave [rf_wave $times v(vout) \
        {1.2 + 2e-3 * cos(2 * $::pi * $::frequency * $t) + 1e-3 * cos(4 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] ripple_mv
} -match tolerance -result 4.5

test ripple-late-burst "a burst in the last cycles is inside the window" -body {
    set wave [rf_wave $times v(vout) \
        {1.2 + ($t > 145 * $::period ? 8e-3 : 1e-3) * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] ripple_mv
} -match tolerance -result 16.0

test ripple-early-burst "a burst before the last 100 cycles is outside the window" -body {
    set wave [rf_wave $times v(vout) \
        {1.2 + ($t < 45 * $::period ? 8e-3 : 1e-3) * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] ripple_mv
} -match tolerance -result 2.0

test ripple-step-up "a 5 mV step inside the window counts whichever way it goes (up)" -body {
    set wave [rf_wave $times v(vout) {1.2 + ($t > 100 * $::period ? 5e-3 : 0.0)}]
    expr {[dict get [regulation::figures $wave $frequency] ripple_mv] > 2.5}
} -result 1

test ripple-step-down "a 5 mV step inside the window counts whichever way it goes (down)" -body {
    set wave [rf_wave $times v(vout) {1.2 - ($t > 100 * $::period ? 5e-3 : 0.0)}]
    expr {[dict get [regulation::figures $wave $frequency] ripple_mv] > 2.5}
} -result 1

# EFFICIENCY
# Each pin takes 1.05 V x 0.2 mA / 2 = 105 uW, so 48 uW of load gives 48 / 210.
test efficiency-balanced "balanced pins" -body {
    dict get [regulation::figures [rf_wave $times] $frequency] efficiency_pct
} -match tolerance -result [expr {100.0 * 48 / 210}]

test efficiency-unequal-plus "pins unequal, the larger current on rfp" -body {
    set wave [rf_wave $times i(vpinn) {-1e-4 * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] efficiency_pct
} -match tolerance -result [expr {100.0 * 48 / 157.5}]

test efficiency-unequal-minus "pins unequal, the larger current on rfn" -body {
    set wave [rf_wave $times i(vpinp) {1e-4 * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] efficiency_pct
} -match tolerance -result [expr {100.0 * 48 / 157.5}]

test efficiency-reactive "current in quadrature with the pin voltage delivers no power" -body {
    set wave [rf_wave $times \
        i(vpinp) {2e-4 * sin(2 * $::pi * $::frequency * $t) + 5e-3 * cos(2 * $::pi * $::frequency * $t)} \
        i(vpinn) {-2e-4 * sin(2 * $::pi * $::frequency * $t) - 5e-3 * cos(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] efficiency_pct
} -match tolerance -result [expr {100.0 * 48 / 210}]

test efficiency-load-ripple "load power is the mean of the product, not the product of the means" -body {
    set wave [rf_wave $times \
        v(vout) {1.2 + 0.1 * sin(2 * $::pi * $::frequency * $t)} \
        i(vload) {40e-6 + 20e-6 * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave $frequency] load_uw
} -match tolerance -result 49.0

test efficiency-swapped-pin "a pin current of the wrong sign is refused" -body {
    set wave [rf_wave $times i(vpinp) {-2e-4 * sin(2 * $::pi * $::frequency * $t)}]
    regulation::figures $wave $frequency
} -returnCodes error -match glob -result "no RF power enters the pins*"

test efficiency-swapped-load "a load current of the wrong sign is refused" -body {
    regulation::figures [rf_wave $times i(vload) {-40e-6}] $frequency
} -returnCodes error -match glob -result "the load takes no power*"

test window-short "a waveform shorter than 100 cycles is refused" -body {
    regulation::figures [rf_wave [uneven_times 99]] $frequency
} -returnCodes error -match glob -result "*fewer than 100"

test window-frequency "the window follows the carrier frequency" -body {
    set wave [rf_wave $times v(vout) \
        {1.2 + ($t < 45 * $::period ? 8e-3 : 1e-3) * sin(2 * $::pi * $::frequency * $t)}]
    dict get [regulation::figures $wave [expr {$frequency / 2}]] ripple_mv
} -returnCodes error -match glob -result "*fewer than 100"

# FILES
test file-round-trip "a written waveform reads back to the same figures" -body {
    set folder [makeDirectory round_trip]
    write_wave [file join $folder rf_point.wave] \
        [rf_wave $times v(vout) {1.2 + 3e-3 * sin(2 * $::pi * $::frequency * $t)}]
    set channel [open [file join $folder carrier.txt] w]
    puts $channel "carrier_hz 9.15E+08"
    close $channel
    set printed [dict create]
    foreach line [split [regulation::report $folder] "\n"] {
        lassign $line name equals value
        dict set printed $name $value
    }
    lmap {name expected} {ripple_mv 6.0 efficiency_pct 22.857 load_uw 48.0 rf_uw 210.0} {
        expr {abs([dict get $printed $name] / $expected - 1) < 0.01}
    }
} -result {1 1 1 1}

foreach {name message} {
    missing   "*rf_point.wave is missing"
    empty     "*is empty"
    noheader  "*has no header of vector names"
    column    "*has no column i(vload)"
    short     "*line 4: expected 7 values, found 6"
    garbled   "*line 3: '1.2O' is not a number"
    backwards "*time does not increase at*"
} {
    test file-$name "a $name waveform file fails with a clear message" -body {
        regulation::report [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

test file-carrier "a carrier file without its number fails" -body {
    regulation::report [file join $cases carrier]
} -returnCodes error -match glob -result "*does not read 'carrier_hz NUMBER'"

cleanupTests
