# Power-up from RF-on with the drawn rectifier: benches/powerup.sp on the whole circuit, with the
# extracted netlist of bh_rect and its wells (build/layout/bh_rect.spice) in place of its schematic.
# The sign-off cannot simulate those wells (bh_rect:spec:rectifier_drop in signoff/pending), so this
# command runs plain ngspice on the corner's header and netlist that signoff sim gives it. The drive
# that gives vin_pp at the pins is first found on this circuit by the RF steady-state point of
# benches/rf_point.inc, since the fit of benches/drive.inc is made on the rectifier's schematic. It
# prints that point's drive and pins, then what benches/powerup.sp prints. The deck's parameters come
# from signoff's --at.

set root [pwd]

proc fail {text} {
    puts stderr "powerup_drawn: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Includes are expanded relative to the project, as signoff does for its own decks.
proc expand {path} {
    global root
    set lines {}
    foreach line [split [read_text [file join $root $path]] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            lappend lines [expand $name]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    join $lines "\n"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "signoff runs this bench with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"
    }
}
set folder $env(SIGNOFF_DIR)

# NETLIST
# The schematic's bh_rect is cut out of the corner's netlist and the extracted one put in its place.
set drawn [read_text [file join $root build layout bh_rect.spice]]
set lines {}
set inside 0
set found 0
foreach line [split [read_text $env(SIGNOFF_NETLIST)] "\n"] {
    if {[regexp -nocase {^\.subckt\s+bh_rect\s} $line]} {
        set inside 1
        set found 1
        lappend lines $drawn
    } elseif {$inside} {
        set inside [expr {![regexp -nocase {^\.ends} $line]}]
    } else {
        lappend lines $line
    }
}
if {!$found || $inside} {
    fail "no complete bh_rect in $env(SIGNOFF_NETLIST)"
}
set cells [join $lines "\n"]

# PARAMETERS
# Each parameter that signoff sets is appended after the deck's own, so that it wins.
set overrides {}
foreach name {vin_pp range12 code iload gated tstop} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists env($key)]} {
        lappend overrides ".param $name=$env($key)"
    }
}

# NGSPICE
# Runs a deck in the run folder and returns its log, with the first error it reported.
proc simulate {name deck} {
    global folder
    write_text [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b $name.sp > '$log' 2>&1"} message]
    set problem ""
    foreach line [split [read_text $log] "\n"] {
        if {[regexp -nocase {^\s*error\M|timestep too small|singular matrix|no convergence} [string trim $line]]} {
            set problem [string trim $line]
            break
        }
    }
    if {$problem eq "" && $status} {
        set problem "ngspice stopped ($message)"
    }
    list [read_text $log] $problem
}

# DRIVE
# The RF point starts at the regulated output with rst_n high and corrects its drive until the pins
# settle at vin_pp. Its own check that reset is still released there does not bear on the drive, so
# that error alone is let pass; any other stops the bench.
set code [expr {[info exists env(SIGNOFF_CODE)] ? $env(SIGNOFF_CODE) : 8}]
set point [join [list \
    "Binharv RF point with the drawn rectifier" \
    [read_text $env(SIGNOFF_HEADER)] \
    $cells \
    ".param code=$code start_offset=0" \
    [expand spice/bh_reg.spice] \
    [expand spice/binharv.spice] \
    [expand benches/antenna.inc] \
    [expand benches/rf_point.inc] \
    {*}[lsearch -all -inline -not -regexp $overrides {^\.param (gated|tstop|code)=}] \
    ".end"] "\n"]
lassign [simulate rf_point $point] text problem
if {$problem ne "" && ![string match "error: reset is asserted at the RF point*" $problem]} {
    fail "RF point: '$problem', see [file join $folder rf_point.log]"
}
set runs [regexp -all -inline -line {^run \d+: emf (\S+) V, pins (\S+) Vpp} $text]
if {[llength $runs] < 3} {
    fail "RF point printed no drive, see [file join $folder rf_point.log]"
}
set emf [lindex $runs end-1]
set pins [lindex $runs end]
if {![string is double -strict $emf] || ![string is double -strict $pins]} {
    fail "RF point printed '$emf' and '$pins', see [file join $folder rf_point.log]"
}
puts "emf_set_v = $emf"
puts "vin_pp_point = $pins"

# POWER-UP
set deck [join [list \
    "Binharv power-up from RF-on with the drawn rectifier" \
    [read_text $env(SIGNOFF_HEADER)] \
    $cells \
    [expand spice/bh_reg.spice] \
    [expand spice/binharv.spice] \
    [join [lrange [split [expand benches/powerup.sp] "\n"] 1 end] "\n"] \
    {*}$overrides \
    ".param emf_set=$emf" \
    ".end"] "\n"]
lassign [simulate powerup $deck] text problem
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
    }
}
if {$problem ne ""} {
    fail "'$problem', see [file join $folder powerup.log]"
}
