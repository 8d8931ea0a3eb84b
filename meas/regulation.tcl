# Ripple and efficiency of one RF steady-state point, from the waveform that the deck wrote

source [file join [file dirname [info script]] waveform.tcl]

namespace eval regulation {
    variable columns {v(vout) v(rfp) v(rfn) i(vpinp) i(vpinn) i(vload)}
}

# FIGURES
# Ripple is the output's peak to peak about its trend, in mV. Efficiency is the DC load power over the
# RF power that enters both pins, in percent. Pin currents are positive into the pins.
proc regulation::figures {wave frequency} {
    variable columns
    set window [waveform::last_cycles $wave $columns $frequency 100]
    set time [dict get $window time]

    set load [waveform::mean $time \
        [waveform::product [dict get $window v(vout)] [dict get $window i(vload)]]]
    set plus [waveform::mean $time \
        [waveform::product [dict get $window v(rfp)] [dict get $window i(vpinp)]]]
    set minus [waveform::mean $time \
        [waveform::product [dict get $window v(rfn)] [dict get $window i(vpinn)]]]
    set delivered [expr {$plus + $minus}]
    if {$delivered <= 0} {
        error "no RF power enters the pins ($delivered W), so a pin current has the wrong sign"
    }
    if {$load <= 0} {
        error "the load takes no power ($load W), so the load current has the wrong sign"
    }

    dict create \
        ripple_mv [expr {1e3 * [waveform::ripple $time [dict get $window v(vout)] $frequency]}] \
        efficiency_pct [expr {100.0 * $load / $delivered}] \
        load_uw [expr {1e6 * $load}] \
        rf_uw [expr {1e6 * $delivered}]
}

proc regulation::carrier {path} {
    if {![file exists $path]} {
        error "carrier file $path is missing"
    }
    set channel [open $path r]
    set words [::read $channel]
    close $channel
    if {[llength $words] != 2 || [lindex $words 0] ne "carrier_hz"
            || ![string is double -strict [lindex $words 1]]} {
        error "carrier file $path does not read 'carrier_hz NUMBER'"
    }
    return [lindex $words 1]
}

proc regulation::report {folder} {
    variable columns
    set frequency [regulation::carrier [file join $folder carrier.txt]]
    set wave [waveform::read [file join $folder rf_point.wave] $columns]
    set lines {}
    dict for {name value} [regulation::figures $wave $frequency] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    join $lines "\n"
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] && [llength $argv] == 0} {
        puts stderr "usage: tclsh meas/regulation.tcl \[RUN_FOLDER\] (default \$SIGNOFF_DIR)"
        exit 2
    }
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    if {[catch {regulation::report $folder} text]} {
        puts stderr "regulation: $text"
        exit 1
    }
    puts $text
}
