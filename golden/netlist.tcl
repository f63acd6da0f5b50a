# ------------------------------------------------------------------
# netlist.tcl -- channel netlist edits for the tool's own decks
# ------------------------------------------------------------------

package require Tcl 8.6

if {[info commands ::golden::checks::*] eq ""} {
    source [file join [file dirname [file normalize [info script]]] checks.tcl]
}

namespace eval golden::netlist {
    # Poly perimeter capacitance of Magic's sky130A extraction rules
    # (defaultperimeter *poly), in F/m. The kit's res_high_po model carries
    # the area term only, and Magic does not extract a resistor body, so
    # neither sees this edge term.
    variable perimeter 55.27e-12

    # The model's area capacitance covers the strip and its two heads as
    # poly of length l + 2.08 um, and the edge is taken over the same length.
    variable heads 2.08e-6

    variable resistors {^sky130_fd_pr__res_x?high_po}
}

proc golden::netlist::refuse {message} {
    return -code error -errorcode {GOLDEN NETLIST} $message
}

# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------

# Subcircuit name of a netlist, which must hold exactly one
proc golden::netlist::cell {text} {
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text]
    if {[llength $names] != 2} {
        refuse "the netlist holds [expr {[llength $names] / 2}] subcircuits, one expected"
    }
    return [lindex $names 1]
}

# Joins continuation lines, so that every element is one line. A comment
# line between an element and its continuation is kept apart, as ngspice
# reads it.
proc golden::netlist::lines {text} {
    set joined {}
    set last -1
    foreach line [split $text \n] {
        set first [string index [string trimleft $line] 0]
        if {$first eq "+" && $last >= 0} {
            lset joined $last "[lindex $joined $last] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend joined $line
        if {$first ni {* ""}} {
            set last [expr {[llength $joined] - 1}]
        }
    }
    return $joined
}

# Value of a name=value word of an element line, case-insensitive.
proc golden::netlist::parameter {words name} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Edits
# ------------------------------------------------------------------

# The netlist without one instance of the top cell.
proc golden::netlist::without {text instance} {
    set kept {}
    set found 0
    foreach line [lines $text] {
        if {[string equal -nocase [lindex [split [string trim $line]] 0] $instance]} {
            incr found
            continue
        }
        lappend kept $line
    }
    if {$found != 1} {
        refuse "instance $instance found $found times in the netlist, once expected"
    }
    return [join $kept \n]
}

# Two capacitors to the body for every poly resistor strip, half of the
# strip's edge capacitance at each end.
proc golden::netlist::edges {text} {
    variable perimeter
    variable heads
    variable resistors

    set capacitors {}
    set index 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        set model [lindex $words 4]
        if {![regexp -nocase $resistors $model]} continue

        set name [lindex $words 0]
        set length [parameter $words l]
        if {![golden::checks::number $length length]} {
            refuse "resistor $name has no plain length l (found '$length')"
        }
        if {$length <= 0} {
            refuse "resistor $name has length $length"
        }
        lassign [lrange $words 1 3] first second body
        set capacitance [expr {$perimeter * 2 * ($length * 1e-6 + $heads) / 2}]
        set value [format %.5g $capacitance]
        lappend capacitors "cedge[incr index] $first $body $value" "cedge[incr index] $second $body $value"
    }
    return $capacitors
}

# Inserts lines before the .ends of the named subcircuit.
proc golden::netlist::insert {text cell added} {
    set result {}
    set inside 0
    set done 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
        } elseif {$keyword eq ".ends" && $inside} {
            lappend result {*}$added
            set inside 0
            incr done
        }
        lappend result $line
    }
    if {$done != 1} {
        refuse "subcircuit $cell found $done times in the netlist, once expected"
    }
    return [join $result \n]
}

# ------------------------------------------------------------------
# Bench body
# ------------------------------------------------------------------

# A sign-off deck without its title line and .end, with an echo of each
# figure for the runner before the last .endc.
proc golden::netlist::bench_body {text figures} {
    set lines [split [string trimright $text] \n]
    if {![string equal -nocase [string trim [lindex $lines end]] .end]} {
        refuse "the bench does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    set last [lsearch -all -regexp $body {^\s*\.endc\s*$}]
    if {[llength $last] == 0} {
        refuse "the bench has no .endc"
    }
    set echoes {}
    foreach figure $figures {
        lappend echoes "echo golden $figure = \$&$figure"
    }
    return [linsert $body [lindex $last end] {*}$echoes]
}
