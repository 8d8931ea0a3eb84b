# Regulation after trim: the trim table on transistors at 27 C, the search on the model, then the RF
# steady-state point at the code found, all at the corner and sample that signoff sets. With the
# argument untrimmed it runs the RF point alone at code 8, for the function bench.

set root [pwd]
source [file join $root meas regulation.tcl]

namespace eval trim {
    variable root
    variable folder
    variable target 1.2
    variable supply 1.7
    variable load 40e-6
}
set trim::root $root

proc trim::fail {text} {
    puts stderr "regulation: $text"
    exit 1
}

proc trim::read_text {path} {
    if {![file readable $path]} {
        trim::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc trim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK TEXT
# Includes are expanded here, relative to the project, as signoff does for its own decks.
proc trim::expand {path} {
    variable root
    set lines {}
    foreach line [split [trim::read_text [file join $root $path]] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            lappend lines [trim::expand $name]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    join $lines "\n"
}

proc trim::header {celsius} {
    global env
    set text [trim::read_text $env(SIGNOFF_HEADER)]
    if {$celsius eq ""} {
        return $text
    }
    if {[regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $celsius" text] != 1} {
        trim::fail "the sign-off header has no single .temp line to set to $celsius C"
    }
    return $text
}

# NGSPICE
# A run fails on a non-zero exit and on any error that ngspice reports and then carries on from.
proc trim::simulate {name deck} {
    variable folder
    set path [file join $folder $name.sp]
    trim::write_text $path $deck
    set log [file join $folder $name.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b '$path' > '$log' 2>&1"
    } message]
    set text [trim::read_text $log]
    if {$status} {
        error "$name: ngspice stopped ($message), see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\b|timestep too small|singular matrix|no convergence} $line]} {
            error "$name: '[string trim $line]', see $log"
        }
    }
    return $text
}

proc trim::figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# TRIM TABLE
# The whole circuit at 27 C with the corner's process, from a DC vrect, in the 1.2 V range at 40 uA,
# for every code in one run, so that every code sees the same mismatch draw as the RF point.
proc trim::table {} {
    global env
    variable root
    variable folder
    variable supply
    variable load
    set deck [join [list \
        "Binharv trim table at 27 C" \
        [trim::header 27] \
        ".include $env(SIGNOFF_NETLIST)" \
        [trim::expand spice/bh_reg.spice] \
        [trim::expand spice/binharv.spice] \
        [trim::expand benches/trim_table.inc] \
        ".param supply=$supply iload_trim=$load" \
        ".end"] "\n"]
    if {[catch {trim::simulate trim_table $deck} text]} {
        trim::fail $text
    }
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp {^trim_point (\d+) (\S+)$} [string trim $line] -> code vout]} {
            lappend rows $code $vout
        }
    }
    if {[llength $rows] != 32} {
        trim::fail "trim table: [expr {[llength $rows] / 2}] of 16 codes were printed"
    }
    set lines {}
    foreach {code vout} $rows {
        if {![string is double -strict $vout]} {
            trim::fail "trim table: code $code gave '$vout'"
        }
        lappend lines "$code $vout"
    }
    trim::write_text [file join $folder trim_table.txt] "[join $lines \n]\n"
    return $rows
}

# SEARCH
proc trim::search {} {
    variable root
    variable folder
    variable target
    set sources [lmap name {rtl/bh_trim.sv model/bh_vout_code.sv benches/trim_search.sv} {
        file join $root $name
    }]
    set image [file join $folder trim_search.vvp]
    if {[catch {exec iverilog -g2012 -Ptrim_search.TARGET=$target -o $image {*}$sources} message]} {
        trim::fail "trim search does not compile: $message"
    }
    if {[catch {exec sh -c "cd '$folder' && exec vvp -n '$image'"} text]} {
        trim::fail "trim search failed: $text"
    }
    set result [trim::figures $text]
    if {![dict exists $result trim_code]} {
        trim::fail "trim search printed no code: $text"
    }
    return $result
}

# RF POINT
# ngspice can lose the operating point at one start of vrect and find it at another, so a run that
# fails is repeated in a fresh process from a start 20 mV and then 40 mV lower, three times at most.
proc trim::rf_point {code} {
    global env
    variable folder
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set deck [join [list \
            "Binharv regulation at the trimmed code" \
            [trim::header ""] \
            ".include $env(SIGNOFF_NETLIST)" \
            ".param code=$code start_offset=[expr {-0.02 * ($attempt - 1)}]" \
            [trim::expand spice/bh_reg.spice] \
            [trim::expand spice/binharv.spice] \
            [trim::expand benches/antenna.inc] \
            [trim::expand benches/rf_point.inc] \
            ".end"] "\n"]
        if {![catch {trim::simulate rf_point_$attempt $deck} text]} {
            file copy -force [file join $folder rf_point_$attempt.log] [file join $folder rf_point.log]
            return [dict replace [trim::figures $text] rf_attempts $attempt]
        }
        puts stderr "regulation: attempt $attempt: $text"
    }
    trim::fail "no RF point in three attempts"
}

# MAIN
if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_HEADER)]
        || ![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "usage: signoff runs this bench with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"
    exit 2
}
set trim::folder $env(SIGNOFF_DIR)

# The function bench runs the same RF point at mid-scale, untrimmed.
set untrimmed [expr {[lindex $argv 0] eq "untrimmed"}]
if {$untrimmed} {
    set code 8
} else {
    set table [trim::table]
    set search [trim::search]
    set code [dict get $search trim_code]
    puts "trim_code = $code"
    puts "trim_vout_v = [dict get $search trim_vout_v]"
}

set point [trim::rf_point $code]
foreach name {vout_v vrect_v vrect_drift_mv vout_error_pct vin_pp_seen residual_mv rf_runs tau_us
        rf_attempts} {
    if {![dict exists $point $name]} {
        trim::fail "the RF point printed no $name, see [file join $trim::folder rf_point.log]"
    }
    puts "$name = [dict get $point $name]"
}

if {!$untrimmed} {
    if {[catch {regulation::report $trim::folder} text]} {
        trim::fail $text
    }
    puts $text
}
