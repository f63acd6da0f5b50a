#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# edge.tcl -- pulse bench with the poly resistors' edge capacitance
# ------------------------------------------------------------------

# usage: tclsh benches/edge.tcl CELL, as a sign-off command bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source {checks runner netlist} {
    source [file join $root golden $source.tcl]
}

set figures {error_max error_0v5 error_1v5 error_2v5 overshoot inl idd}

proc fail {message} {
    puts stderr "edge: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

if {[llength $argv] != 1} {
    fail "usage: edge.tcl CELL"
}
set cell [lindex $argv 0]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![golden::checks::number $env(SIGNOFF_VDD) vdd]} {
    fail "SIGNOFF_VDD '$env(SIGNOFF_VDD)' is not a number"
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}

# ------------------------------------------------------------------
# Netlist with the edge capacitors
# ------------------------------------------------------------------

set netlist [slurp $env(SIGNOFF_NETLIST)]
if {[catch {
    set capacitors [golden::netlist::edges $netlist]
    if {[llength $capacitors] == 0} {
        error "no poly resistor in $env(SIGNOFF_NETLIST)"
    }
    set netlist [golden::netlist::insert $netlist $cell $capacitors]
} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

set bench [file join $root benches pulse.spice]
if {[catch {golden::netlist::bench_body [slurp $bench] $figures} body]} {
    fail "$bench: $body"
}

set deck [join [list \
    "Pulse bench with the edge capacitance of the poly resistors" \
    ".include $env(SIGNOFF_HEADER)" \
    $netlist \
    {*}$body \
    ".param vdd=$vdd" \
    ".end"] \n]

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

set golden::runner::progress [open /dev/null w]
set run [dict create name edge folder [file join $env(SIGNOFF_DIR) edge] \
    deck $deck expect $figures seed $seed]
if {[catch {golden::runner::run_all [list $run] -jobs 1 -label edge} results]} {
    fail $results
}
foreach figure $figures {
    puts "$figure = [lindex [dict get $results edge $figure] 0]"
}
